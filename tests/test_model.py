"""The SystemVerilog model in Icarus, on parameters with a known answer.

With the gate nodes lossless, hard switching and a flat IF, the double-balanced quad is
a cubic a1 v + a3 v^3 of the pin difference v, with a1 = g1 k and a3 = g3 k^3 / 4,
times a square wave of +-1 at the LO. Its conversion gain is then
(2 / pi) a1 A0 / G_d, and its IIP3 the cubic's, sqrt(4/3 a1/|a3|) on the pins.

A gate node whose capacitance bends as C (1 + a2 v^2) holds q = C (v + a2 v^3 / 3), so its
voltage is v = u - a2 u^3 / 3 to third order in u = q / C: the transconductor then acts
as a cubic of g1 (-a2 / 3) on u, which a2 = -3 g3 / g1 makes the same as g3.
"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import fit  # noqa: E402
import model  # noqa: E402

G1, G3, COUPLING, BUFFER, CONDUCTANCE, NODE = 4e-3, -0.05, 0.8, 0.9, 5e-4, 1e-12


def parameters(folder, g3=G3, drop=None, cap2=0.0):
    scalars = {f"coupling_cap_{index}": COUPLING * NODE for index in range(1, 5)}
    scalars.update({
        "common_conductance": CONDUCTANCE, "common_capacitance": 1e-17,
        "differential_conductance": CONDUCTANCE, "differential_capacitance": 1e-17,
        "buffer_gain": BUFFER, "buffer_pole_hz": 1e13, "load_conductance": CONDUCTANCE,
        "load_quadratic": 0.0, "load_cubic": 0.0, "buffer_cubic": 0.0,
        "vb": 0.45, "vdd": 1.2, "vb_supply_gain": 0.0, "vb_supply_lead_s": 0.0,
        "lo_delay_per_volt": 0.0, "pin_gain": 1.0, "pin_phase": 0.0})
    if drop:
        del scalars[drop]
    tables = {name: np.zeros((fit.TRANSCONDUCTORS, fit.PHASES)) for name in fit.TABLE_COLUMNS}
    first_half = np.arange(fit.PHASES) < fit.PHASES // 2
    for index in range(fit.TRANSCONDUCTORS):
        on = first_half if fit.LO_PHASE[index] == "a" else ~first_half
        tables["capacitance"][index] = NODE
        tables["g1"][index] = G1 * on
        tables["g3"][index] = g3 * on
        tables["cap2"][index] = cap2
    os.makedirs(folder, exist_ok=True)
    fit.write(str(folder), scalars, tables, np.zeros(fit.PHASES))


def test_conversion_gain_of_hard_switching(tmp_path):
    parameters(tmp_path)
    want = 20 * math.log10(2 / math.pi * G1 * COUPLING * BUFFER / CONDUCTANCE)
    assert model.model_gain(str(tmp_path)) == pytest.approx(want, abs=0.05)


def test_intercept_of_the_cubic(tmp_path):
    parameters(tmp_path)
    a1, a3 = G1 * COUPLING, abs(G3) * COUPLING ** 3 / 4
    amplitude = math.sqrt(4 / 3 * a1 / a3)
    want = 10 * math.log10(amplitude ** 2 / (8 * 100) / 1e-3)
    got = model.model_intercept(str(tmp_path))
    assert got["iip3_dbm"] == pytest.approx(want, abs=0.2)


def test_intercept_of_a_bending_gate_node(tmp_path):
    # the node's cubic alone gives the transconductor cubic's intercept; 6 dB below the
    # rows' level, where the node's fifth-order term (a2 u^2 about 0.004) moves it by less
    # than 0.1 dB
    emf = model.TWO_TONE_EMF / 2
    parameters(tmp_path / "cubic", g3=G3)
    parameters(tmp_path / "node", g3=0.0, cap2=-3 * G3 / G1)
    cubic = model.model_intercept(str(tmp_path / "cubic"), emf)["iip3_dbm"]
    node = model.model_intercept(str(tmp_path / "node"), emf)["iip3_dbm"]
    assert node == pytest.approx(cubic, abs=0.2)


def test_a_bending_gate_node_of_the_opposite_sign_cancels_the_cubic(tmp_path):
    # with the sign swapped the two cubics would add, 6 dB more IM3 and 3 dB less IIP3
    parameters(tmp_path / "alone", g3=G3)
    parameters(tmp_path / "both", g3=G3, cap2=3 * G3 / G1)
    alone = model.model_intercept(str(tmp_path / "alone"))["iip3_dbm"]
    both = model.model_intercept(str(tmp_path / "both"))["iip3_dbm"]
    assert both > alone + 10


def test_a_missing_parameter_stops_the_model(tmp_path):
    parameters(tmp_path, drop="buffer_gain")
    with pytest.raises(model.ModelError):
        model.model_gain(str(tmp_path))


def test_a_short_table_stops_the_model(tmp_path):
    parameters(tmp_path)
    (tmp_path / "model_tables.txt").write_text("1.0 2.0\n")
    with pytest.raises(model.ModelError):
        model.model_gain(str(tmp_path))
