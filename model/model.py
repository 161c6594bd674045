#!/usr/bin/env python3
"""Ebemix model figures at one corner, as a signoff command bench.

The blocks are simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the model's
parameters are fitted from them, the SystemVerilog model runs in Icarus for its
conversion gain and a two-tone test, and a fresh transistor run of the whole mixer
gives the conversion gain that the model is held to. At the corners of the intercept
rows (TRANSISTOR_TWO_TONE_CORNERS) a transistor two-tone with the model's tones, level
and window gives the intercept that the model's is held to. Any failed step exits
non-zero.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import measure  # noqa: E402
import twotone  # noqa: E402

# model runs: a 20 ns settle, then whole 10 ns periods of every tone
SETTLE_PS = 20000
CG_WINDOW_PS = 40000
# both two-tones: 900 and 910 MHz, -25 dBm a tone, the last 100 ns of the run
TWO_TONE_WINDOW_PS = int(round(twotone.WINDOW_S * 1e12))
TWO_TONE_EMF = twotone.TONE_EMF_V
TRANSISTOR_TWO_TONE_CORNERS = ("ss_cold", "fs_cold")
# VB settles from its operating point and leaks into the product bins for about 400 ns
TRANSISTOR_TWO_TONE_STOP = "600n"
SIDEBAND_WINDOW_PS = 100000
SUPPLY_TONE_V = 0.02
CG_EMF = 4.472e-3
DRAIN_OFFSETS = tuple(0.03 * step for step in range(-4, 5))
LOAD_SPAN = 0.15
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|"
                         r"interrupted due to error|unable to open|no such command", re.I | re.M)


class ModelError(Exception):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_CORNER"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"signoff's environment is incomplete: {error}") from None


def write_deck(folder, template, name, tokens):
    """A deck from a template in model/ or benches/, its tokens filled in."""
    text = open(os.path.join(ROOT, template)).read()
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", str(value))
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise ModelError(f"{template}: token {leftover.group(0)} has no value")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(folder, name):
    """One ngspice run in the corner's folder; its log must be free of errors."""
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(log_path, errors="replace").read()
    found = SPICE_ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise ModelError(f"{name}: ngspice failed ({reason}); see {log_path}")
    return text


def block_decks(folder, header, netlist, vdd):
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "VDD": vdd}
    write_deck(folder, "model/running.sp", "running",
               dict(common, VDD_STEP=fit.SUPPLY_STEP, STEP_START=fit.SUPPLY_RAMP[0],
                    STEP_END=fit.SUPPLY_RAMP[1], STOP=fit.STEPPED_WINDOW[1]))
    simulate(folder, "running")
    running = fit.running_waveforms(os.path.join(folder, "running.dat"))[0]

    # drain levels around the running IF nodes' mean
    centre = float(np.mean([running["ifp"], running["ifn"]]))
    levels = [centre + offset for offset in DRAIN_OFFSETS]
    np.savetxt(os.path.join(folder, "levels.txt"), levels)
    step = DRAIN_OFFSETS[1] - DRAIN_OFFSETS[0]
    write_deck(folder, "model/blocks_dc.sp", "blocks_dc",
               dict(common, VD_LOW=f"{levels[0]:.6f}", VD_HIGH=f"{levels[-1] + step / 10:.6f}",
                    VD_STEP=f"{step:.6f}", LOAD_LOW=f"{centre - LOAD_SPAN:.6f}",
                    LOAD_HIGH=f"{centre + LOAD_SPAN:.6f}"))
    simulate(folder, "blocks_dc")
    # the gate node's sweep, with the pull-ups' gates at the running kick level of their
    # on halves (the phases where the gate is more than half way to VB)
    share = np.clip(np.array([running[f"g{index}"] for index in range(1, 5)])
                    / np.mean(running["vb"]), 0, 1)
    kicks = np.array([running[f"k{index}"] for index in range(1, 5)])
    if not np.any(share > 0.5):
        raise ModelError("no gate reaches half way to VB in the running block")
    write_deck(folder, "model/gate_node.sp", "gate_node",
               dict(common, CENTRE=f"{centre:.6f}", KICK=f"{float(np.mean(kicks[share > 0.5])):.6f}",
                    VB_LIST=" ".join(f"{level:.2f}" for level in fit.GATE_SWEEP)))
    simulate(folder, "gate_node")
    write_deck(folder, "model/switches.sp", "switches", common)
    simulate(folder, "switches")
    write_deck(folder, "model/blocks_ac.sp", "blocks_ac", common)
    simulate(folder, "blocks_ac")
    write_deck(folder, "model/buffer.sp", "buffer", common)
    simulate(folder, "buffer")


def run_model(folder, name, emf_first, emf_second, window_ps, supply=0.0,
              tables="model_tables.txt"):
    """One Icarus run of the model; returns time, IF difference and RF pin difference."""
    folder = os.path.abspath(folder)
    executable = os.path.join(folder, "model.vvp")
    if not os.path.isfile(executable):
        status = subprocess.run(
            ["iverilog", "-g2012", "-o", executable, os.path.join(HERE, "ebemix.sv"),
             os.path.join(HERE, "ebemix_bench.sv")], capture_output=True, text=True)
        if status.returncode != 0:
            raise ModelError(f"iverilog failed: {status.stderr.strip()}")
    out = os.path.join(folder, name + ".txt")
    arguments = ["vvp", "-n", executable, f"+scalars={folder}/model_scalars.txt",
                 f"+tables={folder}/{tables}", f"+out={out}", f"+start={SETTLE_PS}",
                 f"+stop={SETTLE_PS + window_ps}", f"+emf1={emf_first:.9e}",
                 f"+emf2={emf_second:.9e}", f"+supply={supply:.9e}"]
    status = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        log.write(status.stdout + status.stderr)
    if status.returncode != 0 or "FATAL" in status.stdout + status.stderr:
        raise ModelError(f"model run {name} failed; see {folder}/{name}.log")
    data = fit.read_table(out, 3)
    if data.shape[0] != window_ps:
        raise ModelError(f"model run {name} wrote {data.shape[0]} samples, not {window_ps}")
    return data[:, 0], data[:, 1], data[:, 2]


def model_gain(folder, name="model_cg", tables="model_tables.txt"):
    time, output, pins = run_model(folder, name, CG_EMF, 0.0, CG_WINDOW_PS, tables=tables)
    grid = time - time[0]
    return 20 * math.log10(abs(measure.tone(grid, output, measure.IF_HZ))
                           / abs(measure.tone(grid, pins, measure.RF_HZ)))


def model_intercept(folder, emf=TWO_TONE_EMF):
    time, output, _ = run_model(folder, "model_twotone", emf, emf, TWO_TONE_WINDOW_PS)
    return twotone.intercept(time - time[0], output, twotone.IF_LOW_HZ, twotone.IF_HIGH_HZ,
                             twotone.available_dbm(emf))


def model_sidebands(folder):
    """The supply tone's sidebands on the model's IF, as the ripple bench applies it."""
    time, output, _ = run_model(folder, "model_ripple", CG_EMF, 0.0, SIDEBAND_WINDOW_PS,
                                supply=SUPPLY_TONE_V)
    return measure.sideband_figures(time - time[0], output)


def transistor_run(folder, header, netlist, name, title, elements, control):
    """A whole-mixer deck on transistors, written to the corner's folder and run.

    The deck has the run's header and netlist, the cells and the bench stimulus, the
    supply, then the given element lines and control lines (single-threaded).
    """
    lines = [
        title,
        f".include {header}", f".include {netlist}",
        f".include {ROOT}/cells/core.sp", f".include {ROOT}/cells/ebemix.sp",
        f".include {ROOT}/benches/stimulus.sp",
        "VDD VDD 0 {vdd}",
        *elements,
        ".control", "set num_threads=1", *control, ".endc", ".end"]
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    simulate(folder, name)


def transistor_gain(folder, header, netlist):
    transistor_run(folder, header, netlist, "conv",
                   "Ebemix conversion gain, a fresh run for the model's agreement",
                   [".save v(IFP) v(IFN) v(RFP) v(RFN)"],
                   ["tran 1p 240n 0 10p", "wrdata conv.dat v(IFP) v(IFN) v(RFP) v(RFN)"])
    return measure.conversion_gain(os.path.join(folder, "conv.dat"))["cg_db"]


def transistor_intercept(folder, header, netlist, emf=TWO_TONE_EMF):
    """The whole mixer's two-tone on transistors, as benches/twotone.sp runs it."""
    transistor_run(
        folder, header, netlist, "twotone",
        "Ebemix two-tone intercept, a fresh run for the model's intercept",
        ["* both EMFs as node voltages, to check that the level set below is the one run",
         "VEMF EMF 0 {rf_emf}", "VEMF2 EMF2 0 {rf2_emf}",
         ".save v(IFP) v(IFN) v(EMF) v(EMF2)"],
        [f"alterparam rf_emf = {emf:.6g}", f"alterparam rf2_emf = {emf:.6g}", "reset",
         f"tran 1p {TRANSISTOR_TWO_TONE_STOP} 0 10p",
         "wrdata twotone.dat v(IFP) v(IFN)",
         "let emf = v(EMF)[0]", "let emf2 = v(EMF2)[0]",
         "echo $&emf $&emf2 > twotone_emf.txt"])
    levels = measure.read_values(os.path.join(folder, "twotone_emf.txt"), 2)
    if any(abs(level - emf) > 1e-9 for level in levels):
        raise ModelError(f"the transistor two-tone ran at {levels} V, not {emf} V a tone")
    return twotone.analyse_wave(os.path.join(folder, "twotone.dat"), emf)


def main():
    try:
        folder, header, netlist, vdd, corner = environment()
        block_decks(folder, header, netlist, vdd)
        scalars, tables, feedthrough = fit.parameters(folder, vdd)
        fit.write(folder, scalars, tables, feedthrough)
        gain = model_gain(folder)

        # the same model with the gate nodes never pinned by their switches, so the gate
        # carries k_c v_rf throughout and holds no RF sample
        for name in ("rate", "rate_supply", "switch2", "switch3"):
            tables[name][:] = 0.0
        fit.write(folder, scalars, tables, feedthrough, "model_tables_unpinned.txt")
        unpinned = model_gain(folder, "model_cg_unpinned", "model_tables_unpinned.txt")
        linearity = model_intercept(folder)
        sidebands = model_sidebands(folder)
        reference = transistor_gain(folder, header, netlist)
        transistors = (transistor_intercept(folder, header, netlist)
                       if corner in TRANSISTOR_TWO_TONE_CORNERS else None)
    except (ModelError, fit.FitError, measure.MeasureError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    figures = {"iip3_dbm": linearity["iip3_dbm"], "cg_err_db": abs(gain - reference),
               "cg_model_db": gain, "cg_transistor_db": reference,
               "held_sample_db": gain - unpinned,
               "im3_low_dbc": linearity["im3_low_dbc"], "im3_high_dbc": linearity["im3_high_dbc"],
               "sideband_rej_db": sidebands["sideband_rej_db"], "am_rej_db": sidebands["am_rej_db"],
               "pm_rej_db": sidebands["pm_rej_db"]}
    if transistors is not None:
        figures.update({"iip3_transistor_dbm": transistors["iip3_dbm"],
                        "iip3_err_db": linearity["iip3_dbm"] - transistors["iip3_dbm"],
                        "im3_transistor_low_dbc": transistors["im3_low_dbc"],
                        "im3_transistor_high_dbc": transistors["im3_high_dbc"]})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
