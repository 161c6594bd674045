#!/usr/bin/env python3
"""Figures from the waveforms that the Ebemix benches write with wrdata.

Every tone in the benches is a harmonic of 100 MHz, so a window of whole 10 ns
periods gives exact DFT bins with a rectangular window. Each subcommand reads one
file and prints `name = value` lines; anything it cannot read or measure is an error
with a non-zero exit, never a default figure.
"""
import math
import os
import sys

import numpy as np

import ratings as device_ratings

IF_HZ = 100e6
RF_HZ = 900e6
LO_HZ = 800e6
SUPPLY_TONE_HZ = 10e6
WINDOW_PERIOD_S = 10e-9


class MeasureError(Exception):
    pass


def load(path, columns):
    """Read a wrdata file: pairs of (time, value) columns, one pair a signal."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 16 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and a waveform, "
                           f"got {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def uniform(time, values, start, stop, step):
    """Resample onto a uniform grid over [start, stop)."""
    if start < time[0] - step or stop > time[-1] + step:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s lies outside the run "
                           f"{time[0]:.3e}..{time[-1]:.3e} s")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    return grid, [np.interp(grid, time, value) for value in values]


def tone(grid, signal, frequency):
    """Complex amplitude of one tone over a window of whole periods."""
    span = grid[-1] - grid[0] + (grid[1] - grid[0])
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {span:.4e} s is not whole periods of {frequency:.4e} Hz")
    return 2.0 * np.mean(signal * np.exp(-2j * math.pi * frequency * grid))


def last_window(time, length):
    """Start of a window of the given length that ends on the last whole 10 ns step."""
    stop = math.floor(time[-1] / WINDOW_PERIOD_S + 1e-6) * WINDOW_PERIOD_S
    return stop - length, stop


def conversion_gain(path, window=40e-9, step=1e-12):
    time, (ifp, ifn, rfp, rfn) = load(path, 4)
    start, stop = last_window(time, window)
    grid, (ifp, ifn, rfp, rfn) = uniform(time, [ifp, ifn, rfp, rfn], start, stop, step)
    if_amplitude = abs(tone(grid, ifp - ifn, IF_HZ))
    rf_amplitude = abs(tone(grid, rfp - rfn, RF_HZ))
    if rf_amplitude <= 0 or if_amplitude <= 0:
        raise MeasureError("no RF or no IF tone in the window")
    return {"cg_db": 20 * math.log10(if_amplitude / rf_amplitude),
            "if_mv": 1e3 * if_amplitude, "rf_mv": 1e3 * rf_amplitude}


def lo_feedthrough(path, window=20e-9, step=1e-12):
    time, (ifp, ifn) = load(path, 2)
    start, stop = last_window(time, window)
    grid, (ifp, ifn) = uniform(time, [ifp, ifn], start, stop, step)
    difference = ifp - ifn
    return {"lo_ft_mv": 1e3 * float(np.max(np.abs(difference - np.mean(difference))))}


def sidebands(path, modulation_hz=SUPPLY_TONE_HZ, window=100e-9, step=1e-12):
    """IF over its larger supply sideband, in a run's last window."""
    time, (ifp, ifn) = load(path, 2)
    start, stop = last_window(time, window)
    grid, (ifp, ifn) = uniform(time, [ifp, ifn], start, stop, step)
    return sideband_figures(grid, ifp - ifn, modulation_hz)


def sideband_figures(grid, difference, modulation_hz=SUPPLY_TONE_HZ):
    """IF over its larger supply sideband, split into AM and PM parts.

    With u+ and u- the upper and lower sidebands over the carrier, the AM index is
    |u+ + conj(u-)| and the PM index |u+ - conj(u-)|; each part's sideband is half
    its index.
    """
    carrier = tone(grid, difference, IF_HZ)
    if abs(carrier) == 0:
        raise MeasureError("no IF carrier in the window")
    upper = tone(grid, difference, IF_HZ + modulation_hz) / carrier
    lower = tone(grid, difference, IF_HZ - modulation_hz) / carrier
    am_index = abs(upper + np.conj(lower))
    pm_index = abs(upper - np.conj(lower))
    tiny = 1e-12
    return {"sideband_rej_db": -20 * math.log10(max(abs(upper), abs(lower), tiny)),
            "am_rej_db": -20 * math.log10(max(am_index / 2, tiny)),
            "pm_rej_db": -20 * math.log10(max(pm_index / 2, tiny))}


def supply_tone(path, modulation_hz=SUPPLY_TONE_HZ, window=100e-9, step=1e-12):
    """Amplitude of the supply tone on one node, VB in the ripple bench."""
    time, (node,) = load(path, 1)
    start, stop = last_window(time, window)
    grid, (node,) = uniform(time, [node], start, stop, step)
    return {"vb_tone_mv": 1e3 * abs(tone(grid, node, modulation_hz))}


# vb_bias makes the IF buffer's PBIAS, so toning either of the two alone moves the
# buffer's current sources against their reference, which the mixer's one supply never
# does; the two are one path in the sum
SPLIT_PATHS = ("lo_path", "loads", "bias_and_buffer")
SPLIT_AGREEMENT_DB = 0.5


def supply_split(bench_path, *cases):
    """Sidebands of each supply path beside the ripple bench's.

    Each case is LABEL=FILE, a split run with the tone on the supplies of one path, and
    the case 'all' has every supply toned. The split counts only when 'all' agrees with
    the bench within SPLIT_AGREEMENT_DB in its total, AM and PM parts. One tone drives
    every path, so the paths are summed in phase, by their larger sidebands.
    """
    bench = sidebands(bench_path)
    runs = {}
    for case in cases:
        label, equals, path = case.partition("=")
        if not equals or not label or not path or label in runs:
            raise MeasureError(f"split case {case!r} is not LABEL=FILE with a new label")
        runs[label] = sidebands(path)
    missing = [label for label in ("all",) + SPLIT_PATHS if label not in runs]
    if missing:
        raise MeasureError("split: no run for " + ", ".join(missing))

    figures = {f"bench_{name}": value for name, value in bench.items()}
    for label, run in runs.items():
        figures.update({f"{label}_{name}": value for name, value in run.items()})
    agreement = max(abs(runs["all"][name] - bench[name]) for name in bench)
    figures["all_against_bench_db"] = agreement
    in_phase = sum(10 ** (-runs[label]["sideband_rej_db"] / 20) for label in SPLIT_PATHS)
    figures["paths_in_phase_db"] = -20 * math.log10(in_phase)
    if agreement > SPLIT_AGREEMENT_DB:
        raise MeasureError(f"split: the all-toned case differs from the ripple bench by "
                           f"{agreement:.2f} dB, more than {SPLIT_AGREEMENT_DB} dB, so the "
                           f"split does not count")
    return figures


def gain_slope(nominal_path, step_path, bias_path):
    """Conversion gain against VB from two runs at two trim codes."""
    nominal = conversion_gain(nominal_path)["cg_db"]
    stepped = conversion_gain(step_path)["cg_db"]
    vb_nominal, vb_step = read_values(bias_path, 2)
    change = vb_step - vb_nominal
    if abs(change) < 1e-3:
        raise MeasureError(f"{bias_path}: VB moved {1e3 * change:.3g} mV, too little for a slope")
    return {"cg_vb_slope_db_per_v": (stepped - nominal) / change,
            "vb_trim_step_mv": 1e3 * change}


def settle_time(starts, values, final, inside, t90):
    """Time from t90 until every later window is inside the band; 0 if always."""
    outside = [start for start, value in zip(starts, values) if not inside(value, final)]
    if not outside:
        return 0.0
    return max(0.0, outside[-1] + WINDOW_PERIOD_S - t90)


def startup(path, reference=None, step=1e-12):
    """Windowed VB and IF amplitude after a VDD ramp.

    The file holds VDD, VB, IFP and IFN. The final value of each is its last 10 ns
    window. A reference file, from a run started in steady state, gives the VB and
    IF amplitude that the ramped run must reach.
    """
    time, (vdd, vb, ifp, ifn) = load(path, 4)
    vdd_final = vdd[-1]
    above = np.nonzero(vdd >= 0.9 * vdd_final)[0]
    if vdd_final <= 0 or len(above) == 0:
        raise MeasureError("VDD never reaches 90 % of its final value")
    t90 = float(time[above[0]])
    count = int(math.floor(time[-1] / WINDOW_PERIOD_S + 1e-6))
    starts, vb_means, if_amplitudes = [], [], []
    for index in range(count):
        start = index * WINDOW_PERIOD_S
        grid, (vb_window, ifp_window, ifn_window) = uniform(
            time, [vb, ifp, ifn], start, start + WINDOW_PERIOD_S, step)
        starts.append(start)
        vb_means.append(float(np.mean(vb_window)))
        if_amplitudes.append(abs(tone(grid, ifp_window - ifn_window, IF_HZ)))
    if count < 3 or vb_means[-1] <= 0 or if_amplitudes[-1] <= 0:
        raise MeasureError("start-up run too short or VB or IF absent at its end")
    vb_final, if_final = vb_means[-1], if_amplitudes[-1]
    after = [v for s, v in zip(starts, vb_means) if s >= t90]
    grid, (vb_last,) = uniform(time, [vb], starts[-1], starts[-1] + WINDOW_PERIOD_S, step)
    figures = {
        "vb_settle_ns": 1e9 * settle_time(
            starts, vb_means, vb_final, lambda v, f: abs(v - f) <= 0.01 * f, t90),
        "vb_overshoot_pct": max(0.0, 100 * (max(after) - vb_final) / vb_final),
        "if_settle_ns": 1e9 * settle_time(
            starts, if_amplitudes, if_final,
            lambda a, f: a > 0 and abs(20 * math.log10(a / f)) <= 1.0, t90),
        "vb_final_v": vb_final,
        "vb_ripple_mv": 1e3 * float(np.max(vb_last) - np.min(vb_last)),
    }
    if reference is not None:
        ref_time, (ref_vb, ref_ifp, ref_ifn) = load(reference, 3)
        start, stop = last_window(ref_time, WINDOW_PERIOD_S)
        grid, (ref_vb, ref_ifp, ref_ifn) = uniform(
            ref_time, [ref_vb, ref_ifp, ref_ifn], start, stop, step)
        ref_vb_mean = float(np.mean(ref_vb))
        ref_if = abs(tone(grid, ref_ifp - ref_ifn, IF_HZ))
        if ref_vb_mean <= 0 or ref_if <= 0:
            raise MeasureError("reference run has no VB or no IF")
        figures["vb_final_err_pct"] = 100 * abs(vb_final - ref_vb_mean) / ref_vb_mean
        figures["if_final_err_db"] = abs(20 * math.log10(if_final / ref_if))
    return figures


def read_values(path, count):
    """Exactly `count` finite numbers in a text file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    words = open(path).read().split()
    try:
        values = [float(word) for word in words] if len(words) == count else []
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: expected {count} number(s)")
    return values


def read_value(path):
    """One number alone in a text file."""
    return read_values(path, 1)[0]


def crossings(grid, signal, level, rising):
    """Times where the signal crosses the level in one direction, interpolated."""
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return grid[index] + fraction * (grid[index + 1] - grid[index])


def gate_edges(grid, lo, gate, vb, vdd):
    """Median gate rise and fall after the LO edges, and the gate's shortfall.

    A gate is on while its LO inverter's input is low. The rise ends when the gate
    reaches VB - 10 mV; a gate that never gets there before the next LO edge counts
    the whole half period. The fall ends when the gate is below 50 mV.
    """
    falling = crossings(grid, lo, vdd / 2, rising=False)
    rising = crossings(grid, lo, vdd / 2, rising=True)
    if len(falling) < 2 or len(rising) < 2:
        raise MeasureError("the LO does not switch in the window")
    rises, falls, peaks = [], [], []
    for start in falling:
        later = rising[rising > start]
        if len(later) == 0:
            continue
        on = (grid >= start) & (grid < later[0])
        reached = np.nonzero(gate[on] >= vb - 0.01)[0]
        rises.append((grid[on][reached[0]] if len(reached) else later[0]) - start)
        peaks.append(float(np.max(gate[on])))
    for start in rising:
        later = falling[falling > start]
        if len(later) == 0:
            continue
        off = (grid >= start) & (grid < later[0])
        reached = np.nonzero(gate[off] <= 0.05)[0]
        falls.append((grid[off][reached[0]] if len(reached) else later[0]) - start)
    if not rises or not falls:
        raise MeasureError("no whole LO half period in the window")
    return (float(np.median(rises)), float(np.median(falls)),
            vb - float(np.median(peaks)))


def switching(gates_path, transfer_path, bias_path, step=1e-12):
    """Switching term: the LO fundamental of the differential gm(t) over 2 gm0.

    gm(t) is the quad's DC transconductance along the running gate waveforms of M1
    and M3 (both driven from RFP into opposite IF nodes), gm0 its value at VB. An
    ideal square wave between gm0 and 0 gives 2/pi. The gate file holds G1, G3, the
    LO inverters' input LOA, VDD, the kicked node K1 and VB; the bias file holds VB.
    """
    time, (gate_1, gate_3, lo, vdd, _, _) = load(gates_path, 6)
    gate_sweep, (drain,) = load(transfer_path, 1)
    vb = read_value(bias_path)
    transconductance = np.gradient(drain, gate_sweep)
    gm0 = float(np.interp(vb, gate_sweep, transconductance))
    if gm0 <= 0:
        raise MeasureError("no transconductance at VB")
    start, stop = last_window(time, WINDOW_PERIOD_S)
    grid, (gate_1, gate_3, lo, vdd) = uniform(time, [gate_1, gate_3, lo, vdd], start, stop, step)
    differential = (np.interp(gate_1, gate_sweep, transconductance)
                    - np.interp(gate_3, gate_sweep, transconductance))
    factor = abs(tone(grid, differential, LO_HZ)) / (2 * gm0)
    if factor <= 0:
        raise MeasureError("the gates do not switch")
    rise, fall, shortfall = gate_edges(grid, lo, gate_1, vb, float(np.mean(vdd)))
    return {"switching_db": 20 * math.log10(factor), "gm0_ms": 1e3 * gm0,
            "gate_rise_ps": 1e12 * rise, "gate_fall_ps": 1e12 * fall,
            "gate_shortfall_mv": 1e3 * shortfall}


def gate_timing(path, step=1e-12):
    """Edge times, release times and plateau of G1 over the last 10 ns window.

    Edges are G1's crossings of VB/2. The release is the instant at which the kicked
    node K1, rising back from its lowest point after each kick, has recovered half of
    that kick; from then on the pull-up is weak. The plateau is G1's mean over the
    third quarter of each on interval, less VB's mean.
    """
    time, (gate, _, _, _, kick, vb) = load(path, 6)
    start, stop = last_window(time, WINDOW_PERIOD_S)
    grid, (gate, kick, vb) = uniform(time, [gate, kick, vb], start, stop, step)
    level = float(np.mean(vb))
    rising = crossings(grid, gate, level / 2, rising=True)
    falling = crossings(grid, gate, level / 2, rising=False)
    releases, plateau = [], []
    for up in rising:
        later = falling[falling > up]
        earlier = falling[falling < up]
        if len(later) == 0 or len(earlier) == 0:
            continue
        # the kick starts at the LO edge, before G crosses VB/2, so look from the
        # middle of the off interval
        search = (grid >= (earlier[-1] + up) / 2) & (grid < later[0])
        low_index = int(np.argmin(np.where(search, kick, np.inf)))
        depth = kick[low_index]
        if depth >= 0:
            raise MeasureError(f"{path}: the kicked node does not go below VSS")
        recovered = crossings(grid, kick, depth / 2, rising=True)
        recovered = recovered[(recovered > grid[low_index]) & (recovered < later[0])]
        if len(recovered) == 0:
            raise MeasureError(f"{path}: the kick does not decay within the on interval")
        releases.append(float(recovered[0]))
        span = later[0] - up
        held = (grid >= up + 0.5 * span) & (grid < up + 0.75 * span)
        plateau.append(float(np.mean(gate[held])) - level)
    if len(rising) < 2 or len(falling) < 2 or not releases:
        raise MeasureError(f"{path}: the gate does not switch in the window")
    return rising, falling, np.array(releases), float(np.mean(plateau))


def matched_shift(low, high, tolerance=200e-12):
    """Mean shift of each event in `low` to its nearest event in `high`."""
    if len(low) == 0 or len(high) == 0:
        raise MeasureError("no events to compare")
    shifts = []
    for event in low:
        nearest = high[np.argmin(np.abs(high - event))]
        if abs(nearest - event) > tolerance:
            raise MeasureError(f"no matching event within {tolerance:.1e} s of {event:.4e} s")
        shifts.append(nearest - event)
    return float(np.mean(shifts))


def supply_shifts(low_path, high_path):
    """Gate timing moved by the supply step between two runs of the same LO.

    The edge shift is the mean over rising and falling edges, the phase-modulation
    figure; release and plateau shifts drive the amplitude part.
    """
    low_rising, low_falling, low_release, low_plateau = gate_timing(low_path)
    high_rising, high_falling, high_release, high_plateau = gate_timing(high_path)
    edge = (matched_shift(low_rising, high_rising) + matched_shift(low_falling, high_falling)) / 2
    return {"edge_shift_ps": 1e12 * edge,
            "release_shift_ps": 1e12 * matched_shift(low_release, high_release),
            "plateau_shift_mv": 1e3 * (high_plateau - low_plateau),
            "plateau_mv": 1e3 * low_plateau}


NOISE_SUM_TOLERANCE = 0.01
NOISE_TOP_COUNT = 3
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def noise_powers(path):
    """Output noise power of each device in one noise plot, and the plot's total.

    The noise bench prints the plot with print all, one `name = value` line a vector,
    in V/sqrt(Hz). A device's own vector is onoise_<instance>; the generators inside it
    follow as onoise_<instance>_<generator>, some of them twice under one name, and are
    left out because the device's vector already holds them.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such noise file")
    vectors = {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            if not line.strip():
                continue
            # generator names of OSDI devices may hold spaces (nr1_body 1/f noise)
            name, equals, text = line.rpartition("=")
            name = name.strip()
            try:
                value = float(text) if equals and name else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: not a noise vector: {line.strip()!r}")
            vectors.setdefault(name, []).append(value)

    for name in ("frequency", "onoise_spectrum"):
        if len(vectors.get(name, [])) != 1:
            raise MeasureError(f"{path}: expected {name} exactly once")
    unexpected = [name for name in vectors if not name.startswith(("onoise_", "inoise_"))
                  and name != "frequency"]
    if unexpected:
        raise MeasureError(f"{path}: not a noise vector: {unexpected[0]}")

    instances = {name[len("onoise_"):] for name in vectors
                 if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for instance in instances:
        cuts = [index for index, letter in enumerate(instance) if letter == "_"]
        if any(instance[:index] in instances for index in cuts):
            continue
        if any(letter.isspace() for letter in instance):
            raise MeasureError(f"{path}: {instance!r} is neither a device nor one of its generators")
        values = vectors["onoise_" + instance]
        if len(values) != 1:
            raise MeasureError(f"{path}: device {instance} is listed {len(values)} times")
        devices[instance] = values[0] ** 2
    if not devices:
        raise MeasureError(f"{path}: no device contributions")
    return devices, vectors["onoise_spectrum"][0] ** 2


def read_netlists(paths):
    """Instances of every subcircuit, and of the top level, as {name: (nets, model)}.

    Elements other than subcircuit instances are kept by name with no model, so a noise
    vector of a resistor drawn in a cell can be found too.
    """
    if not paths:
        raise MeasureError("no netlist to name the noise contributors")
    cells, top = {}, {}
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such netlist")
        cards = []
        with open(path) as lines:
            for number, line in enumerate(lines, 1):
                words = []
                for word in line.lower().split():
                    if word.startswith(("$", ";")):
                        break
                    words.append(word)
                if not words or words[0].startswith("*"):
                    continue
                if words[0].startswith("+"):
                    if not cards:
                        raise MeasureError(f"{path}:{number}: a continuation of no line")
                    words[0] = words[0][1:]
                    cards[-1][1].extend(word for word in words if word)
                else:
                    cards.append((number, words))

        cell = None
        for number, words in cards:
            where = f"{path}:{number}"
            if words[0] == ".subckt":
                if cell is not None or len(words) < 2:
                    raise MeasureError(f"{where}: a .subckt inside another or without a name")
                if words[1] in cells:
                    raise MeasureError(f"{where}: subcircuit {words[1]} is defined twice")
                cell = words[1]
                cells[cell] = {}
            elif words[0] == ".ends":
                if cell is None or words[1:] not in ([], [cell]):
                    raise MeasureError(f"{where}: an .ends that closes no open subcircuit")
                cell = None
            elif words[0].startswith("."):
                continue
            else:
                body = top if cell is None else cells[cell]
                name, nets, model = netlist_element(words, where)
                if name in body:
                    raise MeasureError(f"{where}: {name} is listed twice in "
                                       f"{cell or 'the top level'}")
                body[name] = (nets, model)
        if cell is not None:
            raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    return cells, top


def netlist_element(words, where):
    name = words[0]
    if not name[0].isalpha():
        raise MeasureError(f"{where}: not a netlist line: {' '.join(words)!r}")
    if name[0] != "x":
        if len(words) < 3:
            raise MeasureError(f"{where}: {name} needs two nodes")
        return name, words[1:3], None
    nodes = []
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            if not all("=" in rest and not rest.startswith("=") for rest in words[index:]):
                raise MeasureError(f"{where}: {name} has a word among its parameters")
            break
        nodes.append(word)
    if len(nodes) < 2:
        raise MeasureError(f"{where}: {name} needs nets and a subcircuit")
    nets, model = nodes[:-1], nodes[-1]
    if model in MOS_MODELS and len(nets) != 4:
        raise MeasureError(f"{where}: {name} is a {model} with {len(nets)} terminals, not four")
    return name, nets, model


def noise_instance(name, cells, top):
    """The cell path, cell body and instance that a device's noise vector belongs to.

    ngspice names a device in a subcircuit <letter>.<instance path>.<element>; the PDK
    wraps its transistors and resistors in subcircuits, so the vector of a transistor
    ends in the wrapper's own element (n.xcore.xq.x104.nsg13_lv_pmos). A device of the
    bench's own top level, with no path, gives None.
    """
    parts = name.split(".")
    if len(parts) == 1:
        return None
    if len(parts) < 3 or len(parts[0]) != 1 or not all(parts):
        raise MeasureError(f"{name}: not the noise vector of a device in a subcircuit")
    path, element = parts[1:-1], parts[-1]
    body, cell = top, "the top level"
    for depth, instance in enumerate(path):
        if instance not in body:
            raise MeasureError(f"{name}: the netlists hold no {instance} in {cell}")
        model = body[instance][1]
        if model in cells:
            body, cell = cells[model], model
        elif depth == len(path) - 1:
            return ".".join(path[:depth]), body, instance
        else:
            raise MeasureError(f"{name}: {instance} in {cell} is no subcircuit of the netlists")
    if element not in body:
        raise MeasureError(f"{name}: the netlists hold no {element} in {cell}")
    return ".".join(path), body, element


def finger_key(nets, model):
    drain, gate, source, bulk = nets
    if drain == bulk or (source != bulk and drain < source):
        drain, source = source, drain
    return model, drain, gate, source, bulk


def noise_groups(powers, netlists):
    """Device powers summed over the parallel fingers of each transistor.

    Transistors of one subcircuit with the same model and nets (drain and source either
    way round) are the fingers of one device, which the layout extraction lists one
    instance a finger. A device of two or more fingers is named by its path, model and
    nets; any other device keeps the name of its own vector.
    """
    cells, top = read_netlists(netlists)
    groups, members, sizes = {}, {}, {}
    for name, power in powers.items():
        found = noise_instance(name, cells, top)
        label = name
        if found is not None:
            path, body, instance = found
            nets, model = body[instance]
            if model in MOS_MODELS:
                key = finger_key(nets, model)
                fingers = [other for other, (other_nets, other_model) in body.items()
                           if other_model in MOS_MODELS
                           and finger_key(other_nets, other_model) == key]
                if len(fingers) > 1:
                    model, drain, gate, source, bulk = key
                    well = "" if bulk == source else f" b={bulk}"
                    label = (f"{path or 'top'} {model} d={drain} g={gate} s={source}{well} "
                             f"({len(fingers)} fingers)")
                    members.setdefault(label, set()).add(instance)
                    sizes[label] = len(fingers)
        groups[label] = groups.get(label, 0.0) + power
    for label, found in members.items():
        if len(found) != sizes[label]:
            raise MeasureError(f"the noise files list {len(found)} of the fingers of {label}")
    return groups


def noise_contributors(states, netlists):
    """Devices by their share of the output noise power, in percent, largest first.

    Powers are summed over the state files, as the bench sums the total, and over the
    fingers of each device found in the netlists. The devices must account for the
    total within NOISE_SUM_TOLERANCE. Equal shares are ordered by name, so the ranking
    does not depend on the file's order.
    """
    powers, total = {}, 0.0
    for path in states:
        devices, state_total = noise_powers(path)
        if powers and set(devices) != set(powers):
            raise MeasureError(f"{path}: lists other devices than {states[0]}")
        for instance, power in devices.items():
            powers[instance] = powers.get(instance, 0.0) + power
        total += state_total
    if not states or total <= 0:
        raise MeasureError("no output noise")
    listed = sum(powers.values())
    if abs(listed - total) > NOISE_SUM_TOLERANCE * total:
        raise MeasureError(f"the devices add up to {listed:.4e} V^2/Hz of output noise, "
                           f"not the total of {total:.4e} V^2/Hz")
    ranked = sorted(noise_groups(powers, netlists).items(), key=lambda item: (-item[1], item[0]))
    return [(device, 100 * power / total) for device, power in ranked]


def noise_top(state_a, state_b, *netlists):
    """The largest contributors' shares as figures; their names go on their own lines."""
    ranked = noise_contributors((state_a, state_b), netlists)
    if len(ranked) < NOISE_TOP_COUNT:
        raise MeasureError(f"fewer than {NOISE_TOP_COUNT} noise contributors")
    figures = {}
    for place, (device, share) in enumerate(ranked[:NOISE_TOP_COUNT], 1):
        print(f"noise contributor {place}: {device}")
        figures[f"noise_top{place}_pct"] = share
    return figures


# each command: its function, and how many leading arguments are files in the run
# folder (None: all of them); later arguments are paths from the project's root
COMMANDS = {
    "conv": (conversion_gain, None),
    "loft": (lo_feedthrough, None),
    "ripple": (sidebands, None),
    "split": (supply_split, 0),
    "tone": (supply_tone, None),
    "slope": (gain_slope, None),
    "startup": (startup, None),
    "switching": (switching, None),
    "shifts": (supply_shifts, None),
    "ratings": (device_ratings.ratings, 1),
    "contributors": (noise_top, 2),
}


def main(argv):
    if len(argv) < 3 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} FILE [FILE ...]", file=sys.stderr)
        return 2
    function, in_folder = COMMANDS[argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = argv[2:]
    count = len(names) if in_folder is None else in_folder
    paths = [os.path.join(folder, name) for name in names[:count]] + names[count:]
    try:
        figures = function(*paths)
    except (MeasureError, device_ratings.RatingError) as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
