"""Known-answer tests of the core's device ratings and their measure.py command."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ratings  # noqa: E402

NETLIST = """\
* cells as a run would include them
.subckt core VDD VSS LO G
XQ VDD VSS LO G K quad
.ends core
.subckt quad VDD VSS LO G K
XMN G LO VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMP G K VDD
+ VDD sg13_lv_pmos w=6u l=0.13u
XC K LO cap_cmim w=5u l=5u
.ends quad
.subckt ebemix VDD VSS LO G
XCORE VDD VSS LO G core
XOTHER G LO VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ebemix
XDUT VDD 0 LO G ebemix
"""


def write_raw(path, vectors, points=50):
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    time = np.linspace(0, 1e-9, points)
    for index in range(points):
        lines.append(f" {index}\t{time[index]:.6e}")
        for name in vectors:
            lines.append(f"\t{vectors[name][index]:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def waveforms(lo_peak=1.3, gate_low=-0.2, gate_high=1.25, kick_low=-0.4, points=50):
    phase = np.linspace(0, 2 * np.pi, points)
    lo = lo_peak * (phase < np.pi)
    gate = np.where(phase < np.pi, gate_low, gate_high)
    return {"v(vdd)": np.full(points, 1.2), "v(lo)": lo, "v(g)": gate,
            "v(xdut.xcore.k)": np.where(phase < np.pi, kick_low, 1.2)}


def rate(tmp_path, vectors):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return ratings.ratings(write_raw(tmp_path / "run.raw", vectors), str(netlist))


def test_known_answer(tmp_path):
    # XMN: gate LO at 1.3 V over its drain G at -0.2 V is 1.5 V; its n+ drain at -0.2 V;
    # XMP: gate K at -0.4 V under its source VDD at 1.2 V is 1.6 V; p+ drain G at
    # 1.25 V is 0.05 V over its n-well at VDD
    figures = rate(tmp_path, waveforms())
    assert figures["oxide_max_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["nplus_min_v"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["pplus_over_nwell_max_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["devices_rated"] == 2


@pytest.mark.parametrize("lo_peak,kick_low,expected", [(1.9, 0.0, 2.1), (1.0, -0.8, 2.0)])
def test_worst_device_in_either_order(tmp_path, lo_peak, kick_low, expected):
    # the worst oxide is XMN's in the first case and XMP's in the second
    figures = rate(tmp_path, waveforms(lo_peak=lo_peak, kick_low=kick_low))
    assert figures["oxide_max_v"] == pytest.approx(expected, abs=1e-6)


def test_device_outside_the_core_is_not_rated(tmp_path):
    # XOTHER sits in ebemix beside the core, so only XMN and XMP are rated
    figures = rate(tmp_path, waveforms())
    assert figures["devices_rated"] == 2


def test_missing_node_fails(tmp_path):
    vectors = waveforms()
    del vectors["v(xdut.xcore.k)"]
    with pytest.raises(ratings.RatingError):
        rate(tmp_path, vectors)


def test_garbled_or_missing_raw_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: test\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                       "\t1\tv(g)\tvoltage\nValues:\n 0\t0\n\tnot-a-number\n")
    with pytest.raises(ratings.RatingError):
        ratings.ratings(str(garbled), str(netlist))
    with pytest.raises(ratings.RatingError):
        ratings.ratings(str(tmp_path / "absent.raw"), str(netlist))


def test_unknown_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("cap_cmim", "mystery_cell"))
    with pytest.raises(ratings.RatingError):
        ratings.ratings(write_raw(tmp_path / "run.raw", waveforms()), str(netlist))


def test_measure_command_reads_the_raw_from_the_run_folder(tmp_path):
    # the raw file is named in the run folder, the netlist by its own path
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    write_raw(run_folder / "ratings.raw", waveforms())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    run = subprocess.run([sys.executable, script, "ratings", "ratings.raw", str(netlist)],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "oxide_max_v = 1.6\n" in run.stdout
    run = subprocess.run([sys.executable, script, "ratings", "absent.raw", str(netlist)],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
