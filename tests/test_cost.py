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
