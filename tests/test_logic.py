import os
import subprocess
import sys
from pathlib import Path

import pytest

from taubuck import logic

CASES = Path(__file__).parent / "cases"


def bench(case, figures=("unknown_outputs",)):
    return logic.Bench(case, (str(CASES / f"{case}.sv"),), "logic_case", figures)


def test_complete_bench_passes_its_figure(tmp_path, capsys):
    assert logic.run([bench("logic_complete")], tmp_path) == 0
    assert capsys.readouterr().out == "unknown_outputs = 3\n"
    assert (tmp_path / "logic_complete.log").is_file()


@pytest.mark.parametrize("case, reason", [
    ("logic_does_not_compile", "iverilog exited"),
    ("logic_without_figure", "no figure unknown_outputs"),
    ("logic_ends_early", "ended before its last line"),
    ("logic_fatal", "vvp exited with 1"),
])
def test_failed_bench_fails_the_runner(tmp_path, capsys, case, reason):
    assert logic.run([bench(case)], tmp_path) != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert reason in printed.err


def test_missing_second_figure_fails(tmp_path, capsys):
    assert logic.run([bench("logic_complete", ("unknown_outputs", "failures"))], tmp_path) != 0
    assert "no figure failures" in capsys.readouterr().err


def test_unexpected_figure_fails(tmp_path, capsys):
    assert logic.run([bench("logic_complete", ("failures",))], tmp_path) != 0
    assert "unexpected figure" in capsys.readouterr().err


def test_missing_source_fails(tmp_path, capsys):
    assert logic.run([bench("logic_absent")], tmp_path) != 0
    assert "no source" in capsys.readouterr().err


def test_one_failed_bench_fails_the_whole_run(tmp_path, capsys):
    assert logic.run([bench("logic_complete"), bench("logic_ends_early")], tmp_path) != 0
    assert capsys.readouterr().out == "unknown_outputs = 3\n"


def test_reset_bench_runs_outside_the_source_tree(tmp_path):
    ran = subprocess.run([sys.executable, "-m", "taubuck.logic"], cwd=tmp_path, capture_output=True,
                         text=True, env={"PATH": os.environ["PATH"], "PYTHONPATH": str(logic.ROOT)})
    assert ran.returncode == 0, ran.stderr
    assert ran.stdout.startswith("unknown_outputs = ")
    assert (tmp_path / "reset.vvp").is_file()


def calibration_bench():
    return next(bench for bench in logic.BENCHES if bench.name == "calibration")


def test_calibration_bench_has_no_failure(tmp_path, capsys):
    assert logic.run([calibration_bench()], tmp_path) == 0
    printed = capsys.readouterr().out
    assert "failures = 0\n" in printed
    assert "checks = " in printed


def test_planted_vote_fault_fails_the_calibration_bench(tmp_path, capsys):
    copy = tmp_path / "project"
    bench = calibration_bench()
    for source in bench.sources:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        (copy / source).write_text((logic.ROOT / source).read_text())
    patch = logic.ROOT / "tests" / "faults" / "cal_ctrl_majority_at_two_votes.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)

    planted = logic.Bench(bench.name, tuple(str(copy / source) for source in bench.sources), bench.top,
                          bench.figures)
    assert logic.run([planted], tmp_path / "run") == 0
    failures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split(" = ")[1]) > 0
