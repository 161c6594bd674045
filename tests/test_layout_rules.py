"""The two-rule layout check on small drawn cases."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_cases  # noqa: E402


def check(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(str(folder))
    return folder


@pytest.mark.parametrize("name, rule", [
    ("lu_far", "LU.b"), ("m1_close", "Metal1"), ("m2_huge_close", "Metal2"),
    ("tm2_close", "TopMetal2"),
])
def test_breaking_case_fails(cases, name, rule):
    result = check(cases / (name + ".gds"))
    assert result.returncode == 1, result.stdout
    assert rule + ":" in result.stdout


@pytest.mark.parametrize("name", ["lu_near", "m1_apart", "m2_huge_apart", "tm2_apart"])
def test_keeping_case_passes(cases, name):
    result = check(cases / (name + ".gds"))
    assert result.returncode == 0, result.stdout
    assert "0 violations" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file\n")
    result = check(path)
    assert result.returncode == 2
