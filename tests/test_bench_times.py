"""Known-answer tests of benches/bench_times.py, the per-bench run time table."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bench_times  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "bench_times.py")
START = 1.8e9


def run_folder(root, relative, seconds, command="run.log.cmd", last="run.log"):
    """A run folder whose command file is written at START and its last file seconds later."""
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    for name, stamp in ((command, START), ("run.sp", START), (last, START + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))
    return folder


def test_spans_summed_by_bench(tmp_path):
    run_folder(tmp_path, "ebemix/spec/loft/tt_sample_1", 60)
    run_folder(tmp_path, "ebemix/spec/loft/tt_sample_2", 120)
    run_folder(tmp_path, "ebemix/spec/model/tt", 300, command="command.log.cmd", last="conv.dat")
    groups = bench_times.collect(str(tmp_path))
    assert sorted(groups[("ebemix", "spec", "loft")]) == pytest.approx([60, 120])
    assert groups[("ebemix", "spec", "model")] == pytest.approx([300])
    lines, total = bench_times.table(groups)
    assert total == pytest.approx(8.0)
    assert "8.0 minutes" in lines[-1]


@pytest.mark.parametrize("first, second", [(60, 600), (600, 60)])
def test_longest_bench_first_in_both_orders(tmp_path, first, second):
    run_folder(tmp_path, "ebemix/spec/conv/tt", first)
    run_folder(tmp_path, "ebemix/spec/ripple/tt", second)
    lines, _ = bench_times.table(bench_times.collect(str(tmp_path)))
    longest = "conv" if first > second else "ripple"
    assert lines[1].split()[2] == longest


def test_fault_runs_grouped_apart_and_its_own_log_skipped(tmp_path):
    run_folder(tmp_path, "ebemix/spec/model/tt", 120, command="command.log.cmd")
    run_folder(tmp_path, "ebemix/faults/width/run/spec/model/tt", 180, command="command.log.cmd")
    run_folder(tmp_path, "ebemix/faults/width", 9999)
    groups = bench_times.collect(str(tmp_path))
    assert groups[("ebemix", "fault width", "model")] == pytest.approx([180])
    assert sum(map(sum, groups.values())) == pytest.approx(300)


def test_missing_or_empty_root_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path / "absent"))
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path))


def test_run_with_nothing_after_its_command_fails(tmp_path):
    run_folder(tmp_path, "ebemix/spec/conv/tt", 0)
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path))


def test_unknown_folder_shape_fails(tmp_path):
    run_folder(tmp_path, "ebemix/other/conv/tt", 30)
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path))


def test_command_exits_non_zero_on_a_missing_folder(tmp_path):
    status = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert status.returncode == 1 and "no such folder" in status.stderr
