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


def test_bench_runs_outside_the_source_tree(tmp_path, monkeypatch, capsys):
    # sources named from the project's root, run from a folder elsewhere: the work lands there
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    relative = logic.Bench("logic_complete", ("tests/cases/logic_complete.sv",), "logic_case", ("unknown_outputs",))
    monkeypatch.setattr(logic, "BENCHES", (relative,))
    assert logic.main([]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 3\n"
    assert (tmp_path / "logic_complete.vvp").is_file()
    assert (tmp_path / "logic_complete.log").is_file()


def test_work_folder_inside_the_source_tree_is_build(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(logic.ROOT / "tests")
    assert logic.work_folder() == logic.ROOT / "build" / "logic"
    monkeypatch.chdir(logic.ROOT)
    assert logic.work_folder() == logic.ROOT / "build" / "logic"


def test_work_folder_follows_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(logic.ROOT)
    assert logic.work_folder() == tmp_path / "run"
