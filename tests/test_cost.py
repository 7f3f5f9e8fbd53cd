import numpy as np
import pytest

from taubuck import cost


def test_split_counts_pulses_and_quiet_time():
    # 1 ns points for 10 us, pulses starting at 2 and 6 us: 800 points each, 8.4 us quiet
    time = np.arange(0, 10e-6 + 0.5e-9, 1e-9)
    hs = np.where(((time > 2e-6) & (time < 2.1e-6)) | ((time > 6e-6) & (time < 6.1e-6)), 1.2, 0.0)
    inside, pulses, outside, quiet = cost.split(time, hs)
    assert pulses == 2
    assert inside == pytest.approx(1600, abs=2)
    assert outside == time.size - inside
    assert quiet == pytest.approx(8.4e-6, rel=1e-3)


def test_split_merges_overlapping_pulses():
    # two pulses 0.5 us apart share part of their spans: 1.3 us busy, not 1.6 us
    time = np.arange(0, 5e-6 + 0.5e-9, 1e-9)
    hs = np.where(((time > 1e-6) & (time < 1.1e-6)) | ((time > 1.5e-6) & (time < 1.6e-6)), 1.2, 0.0)
    _, pulses, _, quiet = cost.split(time, hs)
    assert pulses == 2
    assert quiet == pytest.approx(5e-6 - 1.3e-6, rel=1e-3)


def test_missing_log_folder_fails(tmp_path, capsys):
    assert cost.main(["cost", str(tmp_path)]) == 1
    assert "no run.log" in capsys.readouterr().err


def spec_run(base, name, points=(), seconds=(), pulses=None):
    """A run folder as signoff leaves it: its log, and a waveform table with hs where pulses are given."""
    folder = base / "spec" / name
    folder.mkdir(parents=True)
    lines = [f"Transient analysis time = {value}" for value in seconds]
    lines += [f"Transient timepoints = {value}" for value in points]
    (folder / "run.log").write_text("\n".join(["Circuit: run", *lines, ""]))
    if pulses is not None:
        # 10 ns points for 20 us, a 0.1 us pulse at each given start
        time = np.arange(0, 20e-6 + 5e-9, 10e-9)
        hs = np.zeros_like(time)
        for start in pulses:
            hs[(time > start) & (time < start + 0.1e-6)] = 1.2
        np.savetxt(folder / "waves.txt", np.column_stack([time, hs]), header="time hs", comments="", fmt="%.9e")
    return base / "spec"


def total_line(capsys):
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1].startswith("total: ")
    return printed[-1]


def test_total_counts_every_run_of_every_folder(tmp_path, capsys):
    taubuck = spec_run(tmp_path / "taubuck", "regulation/tt", points=[3000, 500], seconds=[30, 90], pulses=[2e-6, 12e-6])
    spec_run(tmp_path / "taubuck", "startup/tt", points=[2000], seconds=[6])
    zcd = spec_run(tmp_path / "zcd", "zcd/ff_hot", points=[700], seconds=[3])
    assert cost.main(["cost", str(taubuck), str(zcd)]) == 0
    printed = capsys.readouterr().out
    rows = {line.split()[0]: line.split()[1:] for line in printed.splitlines()[1:-1]}
    # the two transients of one log add up, points and wall time alike
    assert rows["taubuck/regulation/tt"][:2] == ["3500", "2.00"]
    assert rows["taubuck/regulation/tt"][3] == "2"
    assert rows["zcd/zcd/ff_hot"][:2] == ["700", "0.05"]
    assert printed.splitlines()[-1] == ("total: 3 runs, 6200 points, largest 3500 (taubuck/regulation/tt), "
                                        "whole circuit 3500 points")


@pytest.mark.parametrize("first, second, largest", [
    (4000, 1000, "taubuck/a/tt"),
    (1000, 4000, "taubuck/b/tt"),
])
def test_largest_run_in_either_order(tmp_path, capsys, first, second, largest):
    spec_run(tmp_path / "taubuck", "a/tt", points=[first], seconds=[1])
    spec_run(tmp_path / "taubuck", "b/tt", points=[second], seconds=[1])
    assert cost.main(["cost", str(tmp_path / "taubuck" / "spec")]) == 0
    assert f"largest 4000 ({largest})" in total_line(capsys)


@pytest.mark.parametrize("order", [("zcd", "latch"), ("latch", "zcd")])
def test_largest_run_across_folders_in_either_order(tmp_path, capsys, order):
    spec_run(tmp_path / "zcd", "zcd/tt", points=[900], seconds=[1])
    spec_run(tmp_path / "latch", "latch/tt", points=[200], seconds=[1])
    assert cost.main(["cost", *(str(tmp_path / name / "spec") for name in order)]) == 0
    line = total_line(capsys)
    assert "2 runs, 1100 points, largest 900 (zcd/zcd/tt)" in line
    assert "whole circuit 0 points" in line


def test_whole_circuit_counts_only_runs_with_a_waveform_table(tmp_path, capsys):
    spec_run(tmp_path / "taubuck", "startup/tt", points=[5000], seconds=[1])
    spec_run(tmp_path / "taubuck", "regulation/tt", points=[1200], seconds=[1], pulses=[5e-6])
    assert cost.main(["cost", str(tmp_path / "taubuck" / "spec")]) == 0
    assert "whole circuit 1200 points" in total_line(capsys)


def test_block_run_inside_a_command_bench_is_counted(tmp_path, capsys):
    spec_run(tmp_path / "taubuck", "agreement/tt/pulse", points=[800], seconds=[1])
    assert cost.main(["cost", str(tmp_path / "taubuck" / "spec")]) == 0
    assert "total: 1 run, 800 points, largest 800 (taubuck/agreement/tt/pulse)" in total_line(capsys)


def test_log_without_a_transient_is_listed_apart(tmp_path, capsys):
    # a command bench's own log holds no transient: it shows no figures and adds no points
    spec_run(tmp_path / "taubuck", "logic/tt")
    spec_run(tmp_path / "taubuck", "regulation/tt", points=[600], seconds=[1])
    assert cost.main(["cost", str(tmp_path / "taubuck" / "spec")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split()[:3] == ["taubuck/logic/tt", "-", "-"]
    assert printed[-1] == ("total: 2 runs, 600 points, largest 600 (taubuck/regulation/tt), "
                           "whole circuit 0 points, 1 without a transient")


def test_garbled_waveform_table_fails(tmp_path, capsys):
    spec = spec_run(tmp_path / "taubuck", "regulation/tt", points=[600], seconds=[1], pulses=[5e-6])
    (spec / "regulation" / "tt" / "waves.txt").write_text("time hs\n0 0\n1e-9 high\n")
    assert cost.main(["cost", str(spec)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert cost.main(["cost", str(tmp_path / "absent")]) == 1
    assert "no run.log below" in capsys.readouterr().err


def test_one_empty_folder_fails_the_whole_report(tmp_path, capsys):
    spec = spec_run(tmp_path / "taubuck", "regulation/tt", points=[600], seconds=[1])
    assert cost.main(["cost", str(spec), str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert f"no run.log below {tmp_path}" in printed.err


def test_no_folder_is_a_usage_error(capsys):
    assert cost.main(["cost"]) == 2
    assert "Usage" in capsys.readouterr().err
