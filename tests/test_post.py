import numpy as np
import pytest

from taubuck import post

PERIOD = 20e-6
PULSE_GAP = 1e-6


def converter(path, izcd=50e-6, efficiency=0.7, overlap=0):
    """A run with known figures: enable at 1 us, calibration done at 15 us, then bursts of
    three pulses every 20 us, each step 10 mV, the output drooping 30 mV between bursts."""
    time = np.arange(0, 125e-6, 2e-9)
    en = np.where(time > 1e-6, 1.2, 0.0)
    done = np.where(time > 15e-6, 1.2, 0.0)
    hs = np.zeros_like(time)
    sw2g = np.zeros_like(time)
    il = np.zeros_like(time)
    out = np.full_like(time, 0.59)
    for burst in np.arange(20e-6, 125e-6, PERIOD):
        for pulse in range(3):
            start = burst + pulse * PULSE_GAP
            on = (time >= start) & (time < start + 100e-9)
            hs[on] = 1.2
            # the gate falls through half of VIN at start + 440 ns, where the current is izcd
            gate = np.clip((start + 444e-9 - time) / 8e-9, 0, 1) * 3.0
            phase_b = (time >= start + 100e-9) & (time < start + 480e-9)
            sw2g[phase_b] = gate[phase_b]
            il[phase_b] = izcd + 6e3 * (start + 440e-9 - time[phase_b])
        droop = time >= burst
        rise = np.clip((time - burst) / (3 * PULSE_GAP), 0, 1)
        fall = np.clip((time - burst - 3 * PULSE_GAP) / (PERIOD - 3 * PULSE_GAP), 0, 1)
        out = np.where(droop & (time < burst + PERIOD), 0.59 + 0.03 * rise - 0.03 * fall, out)
    columns = {
        "time": time, "out": out, "vref": np.full_like(time, 0.6), "vin": np.full_like(time, 3.0),
        "pin": np.full_like(time, 1e-4), "pout": np.full_like(time, efficiency * 1e-4),
        "il": il, "hs": hs, "sw1g": np.where(hs > 0.6, 0.0, 3.0) if overlap == 0 else np.zeros_like(time), "sw2g": sw2g, "en": en, "done": done,
        "trim0": np.full_like(time, 1.2), "trim1": np.zeros_like(time), "trim2": np.zeros_like(time),
        "trim3": np.full_like(time, 1.2), "trim4": np.zeros_like(time),
    }
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
    return path


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def test_regulation_figures(tmp_path, capsys):
    assert post.main(["post", "regulation", str(converter(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["valley_error_mv"] == pytest.approx([-10.0] * len(found["valley_error_mv"]), abs=0.1)
    assert len(found["valley_error_mv"]) >= 3
    assert found["ripple_mv"] == pytest.approx([30.0], abs=0.2)
    assert found["izcd_ua"] == pytest.approx([50.0] * len(found["izcd_ua"]), abs=1.0)
    assert len(found["izcd_ua"]) == 3 * 6
    assert found["efficiency_pct"] == pytest.approx([70.0], abs=0.5)
    assert found["shoot_through_ns"] == [0.0]


def test_regulation_shoot_through(tmp_path, capsys):
    # SW1's gate held low throughout: every phase B overlaps it
    assert post.main(["post", "regulation", str(converter(tmp_path / "w.txt", overlap=1))]) == 0
    assert figures(capsys)["shoot_through_ns"][0] > 100.0


def test_regulation_izcd_sign(tmp_path, capsys):
    assert post.main(["post", "regulation", str(converter(tmp_path / "w.txt", izcd=-80e-6))]) == 0
    assert figures(capsys)["izcd_ua"][0] == pytest.approx(-80.0, abs=1.0)


def test_startup_figures(tmp_path, capsys):
    assert post.main(["post", "startup", str(converter(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["calibrated_us"] == pytest.approx([14.0], abs=0.01)
    assert found["trim_code"] == [9.0]


def test_garbled_waveform_exits_non_zero(tmp_path, capsys):
    path = converter(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert post.main(["post", "regulation", str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_waveform_exits_non_zero(tmp_path, capsys):
    assert post.main(["post", "regulation", str(tmp_path / "none.txt")]) == 1
    assert post.main(["post", "nobench"]) == 2


def rewrite(path, end=None, iin=None):
    """The run cut at end (s), with an iin column from a function of time added."""
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    if end is not None:
        data = data[data[:, 0] < end]
    if iin is not None:
        data = np.column_stack((data, iin(data[:, 0])))
        names.append("iin")
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_run_with_too_few_bursts_fails(tmp_path, capsys):
    path = rewrite(converter(tmp_path / "w.txt"), end=50e-6)
    assert post.main(["post", "regulation", str(path)]) == 1
    assert "bursts after calibration" in capsys.readouterr().err


def test_idle_averages_fifty_microseconds_after_the_first_pulse(tmp_path, capsys):
    # 3 uA until the first pulse after calibration (20 us), 1 uA for 50 us, then 9 uA
    path = rewrite(converter(tmp_path / "w.txt"),
                   iin=lambda time: np.where(time < 20e-6, 3e-6, np.where(time < 70e-6, 1e-6, 9e-6)))
    assert post.main(["post", "idle", str(path)]) == 0
    assert figures(capsys)["iq_ua"] == pytest.approx([1.0], abs=0.02)


def test_idle_run_too_short_fails(tmp_path, capsys):
    path = rewrite(converter(tmp_path / "w.txt"), end=60e-6, iin=lambda time: np.full(len(time), 1e-6))
    assert post.main(["post", "idle", str(path)]) == 1
    assert "too early" in capsys.readouterr().err


def test_run_that_ends_before_calibration_fails(tmp_path, capsys):
    path = rewrite(converter(tmp_path / "w.txt"), end=12e-6)
    assert post.main(["post", "startup", str(path)]) == 1
    assert "cal_done never rises; the run ends at 12.0 us" in capsys.readouterr().err
