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
