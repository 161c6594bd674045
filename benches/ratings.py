"""Device ratings of the core block's thin-oxide transistors over a running LO cycle.

The core block is cells/core.sp: the quad and its two kick drivers. The LO buffer's
devices are outside it and are not rated here.

The switching bench writes every node voltage of its last 10 ns to an ASCII raw file.
Here the core is flattened from the netlists that the run used, so the same code
serves a schematic quad and an extracted one, and each sg13_lv device's terminal
voltages give three figures:
  oxide_max_v             largest |V_GS|, |V_GD| or |V_GB| of any device
  nplus_min_v             lowest n+ source or drain against the p-substrate (VSS)
  pplus_over_nwell_max_v  highest p+ source or drain against its own n-well
"""
import os
import sys

import numpy as np

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh"}
CORE_PATH = "xdut.xcore"


class RatingError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, keyed by lower-case name."""
    if not os.path.isfile(path):
        raise RatingError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RatingError(f"{path}: not an ASCII raw file") from None
    names = [lines[first + k].split()[1].lower() for k in range(count)]
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise RatingError(f"{path}: expected {points} points of {count} values")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise RatingError(f"{path}: holds a value that is not a number") from None
    if points < 2 or not np.all(np.isfinite(table)):
        raise RatingError(f"{path}: too few points or a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_subcircuits(paths):
    """Subcircuit definitions, as {name: (ports, [instance words])}, and top lines."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        if not os.path.isfile(path):
            raise RatingError(f"{path}: no such netlist")
        with open(path) as handle:
            joined = []
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and joined:
                    joined[-1] += " " + line[1:]
                else:
                    joined.append(line)
        for line in joined:
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif words[0][0] == "x":
                (subcircuits[current][1] if current else top).append(words)
    return subcircuits, top


def instance_parts(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return words[0], nodes[:-1], nodes[-1]


def flatten(subcircuits, name, path, nets, found):
    """Collect (path, type, d, g, s, b) of every sg13_lv device below one instance."""
    ports, body = subcircuits[name]
    if len(ports) != len(nets):
        raise RatingError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))
    for words in body:
        instance, nodes, model = instance_parts(words)
        resolved = [n if n == "0" else mapping.get(n, f"{path}.{n}") for n in nodes]
        if model in DEVICES:
            if len(resolved) != 4:
                raise RatingError(f"{path}.{instance}: a transistor needs four terminals")
            found.append((f"{path}.{instance}", DEVICES[model], *resolved))
        elif model in subcircuits:
            flatten(subcircuits, model, f"{path}.{instance}", resolved, found)
        elif model in PASSIVES:
            continue
        else:
            raise RatingError(f"{path}.{instance}: unknown subcircuit {model}")
    return found


def core_devices(netlists):
    """Every transistor of the core, with its terminals as ngspice vector names."""
    subcircuits, top = read_subcircuits(netlists)
    found = []
    for words in top:
        instance, nodes, model = instance_parts(words)
        if model in subcircuits:
            flatten(subcircuits, model, instance, nodes, found)
    devices = [d for d in found if d[0].startswith(CORE_PATH + ".")]
    if not devices:
        raise RatingError("no transistor found in the core")
    return devices


def voltage(vectors, node, length):
    if node in ("0", "vss"):
        return np.zeros(length)
    key = f"v({node})"
    if key not in vectors:
        raise RatingError(f"the raw file has no {key}")
    return vectors[key]


def ratings(raw_path, *netlists):
    vectors = read_raw(raw_path)
    length = len(vectors["time"]) if "time" in vectors else None
    if length is None:
        raise RatingError(f"{raw_path}: no time vector")
    oxide, nplus, pplus = [], [], []
    for name, kind, *terminals in core_devices(netlists):
        drain, gate, source, bulk = (voltage(vectors, n, length) for n in terminals)
        for other in (drain, source, bulk):
            oxide.append((float(np.max(np.abs(gate - other))), name))
        if kind == "n":
            nplus.append((float(min(np.min(drain - bulk), np.min(source - bulk))), name))
        else:
            pplus.append((float(max(np.max(drain - bulk), np.max(source - bulk))), name))
    if not nplus or not pplus:
        raise RatingError("the core needs both NMOS and PMOS devices to be rated")
    worst_oxide, worst_nplus, worst_pplus = max(oxide), min(nplus), max(pplus)
    print(f"worst oxide {worst_oxide[1]}, worst n+ {worst_nplus[1]}, worst p+ {worst_pplus[1]}",
          file=sys.stderr)
    return {"oxide_max_v": worst_oxide[0], "nplus_min_v": worst_nplus[0],
            "pplus_over_nwell_max_v": worst_pplus[0], "devices_rated": float(len(oxide) // 3)}

