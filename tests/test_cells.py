"""Device sizes repeated where a schematic or a model block must stand alone."""
import os
import re

ROOT = os.path.join(os.path.dirname(__file__), "..")


def device_line(path, pattern):
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line for line in handle if re.match(pattern, line)]
    assert len(lines) == 1, f"{path}: expected one line matching {pattern}, found {len(lines)}"
    words = lines[0].split()
    return words[5], sorted(words[6:])


def test_replica_and_switching_copy_match_the_quad():
    quad = device_line("cells/quad.sp", r"^XM D G S S ")
    assert quad[0] == "sg13_lv_nmos"
    assert device_line("cells/vb_bias.sp", r"^XMR SENSE VB ") == quad
    assert device_line("benches/switching.sp", r"^XQ QD QG ") == quad


def test_model_switch_copies_match_the_lo_inverter():
    assert device_line("model/switches.sp", r"^XPU ") == device_line("cells/quad.sp", r"^XMP G K ")
    assert device_line("model/switches.sp", r"^XPD ") == device_line("cells/quad.sp", r"^XMN G LO ")


def subcircuit_lines(path, name):
    with open(os.path.join(ROOT, path)) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    start = [k for k, words in enumerate(lines) if words[:2] == [".subckt", name]]
    assert len(start) == 1, f"{path}: no single subcircuit {name}"
    body = lines[start[0] + 1:]
    return [words for words in body[:[k for k, words in enumerate(body)
                                       if words[0] == ".ends"][0]]]


def test_split_deck_is_the_top_level_with_one_supply_a_block():
    supplies = {"VDDL", "VDDK", "VDDB", "VDDQ", "VDDI"}
    with open(os.path.join(ROOT, "benches/split.sp")) as handle:
        deck = [line.split() for line in handle]
    split = sorted(tuple("VDD" if word in supplies else "VSS" if word == "0" else word
                         for word in words)
                   for words in deck if words and words[0][0] in "XC" and words[0] != "CLOAD")
    top = subcircuit_lines("cells/ebemix.sp", "ebemix")
    core = subcircuit_lines("cells/core.sp", "core")
    expected = sorted(tuple(words) for words in top + core if words[0] != "XCORE")
    assert split == expected
    own = {words[0]: words[1] for words in deck if words and words[0] in
           ("XLO", "XQ", "XKA", "XKB", "XBIAS", "XIFB")}
    assert own == {"XLO": "VDDL", "XQ": "VDDQ", "XKA": "VDDK", "XKB": "VDDK",
                   "XBIAS": "VDDB", "XIFB": "VDDI"}
