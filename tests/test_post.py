import numpy as np
import pytest

from taubuck import post

PERIOD = 20e-6
PULSE_GAP = 1e-6


def converter(path, izcd=50e-6, efficiency=0.7, overlap=0, precharge=0.59, end=125e-6, steps=(), dips=None):
    """A run with known figures: enable at 1 us, calibration done at 15 us, then bursts of
    three pulses every 20 us, each step 10 mV, the output drooping 30 mV between bursts.
    OUT holds its precharge for the first microsecond. steps are (time, current) of the load
    step source, each with a 1 us edge; dips maps a burst's start to a change of its valley (V)."""
    time = np.arange(0, end, 2e-9)
    en = np.where(time > 1e-6, 1.2, 0.0)
    done = np.where(time > 15e-6, 1.2, 0.0)
    hs = np.zeros_like(time)
    sw2g = np.zeros_like(time)
    il = np.zeros_like(time)
    out = np.full_like(time, 0.59)
    for burst in np.arange(20e-6, end, PERIOD):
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
    for burst, change in (dips or {}).items():
        out = np.where((time > burst - 2.1e-6) & (time < burst + 0.6e-6), out + change, out)
    out = np.where(time < 1e-6, precharge, out)
    istep = np.zeros_like(time)
    level = 0.0
    for start, current in steps:
        istep = np.where(time >= start, level + (current - level) * np.clip((time - start) / 1e-6, 0, 1), istep)
        level = current
    columns = {
        "time": time, "out": out, "vref": np.full_like(time, 0.6), "vin": np.full_like(time, 3.0),
        "pin": np.full_like(time, 1e-4), "pout": np.full_like(time, efficiency * 1e-4),
        "il": il, "hs": hs, "sw1g": np.where(hs > 0.6, 0.0, 3.0) if overlap == 0 else np.zeros_like(time), "sw2g": sw2g, "en": en, "done": done,
        "istep": istep, "trim0": np.full_like(time, 1.2), "trim1": np.zeros_like(time), "trim2": np.zeros_like(time),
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
    assert post.main(["post", "startup", str(converter(tmp_path / "w.txt", precharge=0.5, izcd=-30e-6))]) == 0
    found = figures(capsys)
    assert found["calibrated_us"] == pytest.approx([14.0], abs=0.01)
    assert found["trim_code"] == [9.0]
    assert found["izcd_ua"] == pytest.approx([-30.0] * 18, abs=1.0)
    assert "valley_error_mv" not in found


def test_startup_without_a_pulse_after_calibration_fails(tmp_path, capsys):
    path = rewrite(converter(tmp_path / "w.txt", precharge=0.5), end=19e-6)
    assert post.main(["post", "startup", str(path)]) == 1
    assert "no pulse after calibration" in capsys.readouterr().err


# LOAD STEPS
# Bursts every 20 us from 20 us; the resistor's bursts are those at 20, 40 and 60 us, the first
# level's at 80 and 100 us, and the second level's at 120, 140 and 160 us.
STEPS = ((65e-6, 58e-6), (105e-6, -52e-6))


def stepped(path, dips=None, steps=STEPS, end=165e-6):
    return converter(path, end=end, steps=steps, dips=dips)


def test_load_steps_leave_the_resistor_figures(tmp_path, capsys):
    assert post.main(["post", "regulation", str(stepped(tmp_path / "w.txt", dips={40e-6: -0.02}))]) == 0
    found = figures(capsys)
    # the resistor's valleys are those of 40 and 60 us, the steps' are not among them
    assert found["valley_error_mv"] == pytest.approx([-30.0, -10.0], abs=0.1)
    assert found["ripple_mv"] == pytest.approx([50.0], abs=0.2)
    assert len(found["izcd_ua"]) == 3 * 3
    assert found["bursts"] == [1.0]
    assert found["step1_valley_error_mv"] == pytest.approx([-10.0, -10.0], abs=0.1)
    assert found["step2_valley_error_mv"] == pytest.approx([-10.0] * 3, abs=0.1)
    assert found["valley_steps_error_mv"] == pytest.approx([-10.0], abs=0.1)


@pytest.mark.parametrize("dips, worst", [
    ({80e-6: -0.004, 140e-6: 0.026}, 16.0),
    ({80e-6: 0.026, 140e-6: -0.004}, 16.0),
    ({100e-6: -0.006, 160e-6: -0.003}, -16.0),
    ({100e-6: -0.003, 160e-6: -0.006}, -16.0),
])
def test_load_steps_worst_valley_keeps_its_sign(tmp_path, capsys, dips, worst):
    assert post.main(["post", "regulation", str(stepped(tmp_path / "w.txt", dips=dips))]) == 0
    assert figures(capsys)["valley_steps_error_mv"] == pytest.approx([worst], abs=0.1)


def test_load_step_level_with_one_burst_fails(tmp_path, capsys):
    path = stepped(tmp_path / "w.txt", end=125e-6)
    assert post.main(["post", "regulation", str(path)]) == 1
    assert "1 bursts after load step 2" in capsys.readouterr().err


def test_single_load_step_fails(tmp_path, capsys):
    path = stepped(tmp_path / "w.txt", steps=STEPS[:1])
    assert post.main(["post", "regulation", str(path)]) == 1
    assert "1 load steps where 2 are needed" in capsys.readouterr().err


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
    assert "2 bursts into the resistor after calibration" in capsys.readouterr().err


def test_run_that_ends_before_calibration_fails(tmp_path, capsys):
    path = rewrite(converter(tmp_path / "w.txt", precharge=0.5), end=12e-6)
    assert post.main(["post", "startup", str(path)]) == 1
    assert "cal_done never rises; the run ends at 12.0 us" in capsys.readouterr().err


def write_columns(path, columns):
    """A waveform file with one column for each entry, in order."""
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="", fmt="%.9e")
    return path


def dropped(path, sw1_off=10.012e-6, sw2_pulse=None, en_falls=True):
    """EN high from 1 us and low from 10 us, SW1 on until sw1_off, OUT peaking at 0.62 V."""
    time = np.arange(0, 14e-6, 1e-9)
    en = np.where((time > 1e-6) & ((time < 10e-6) | (not en_falls)), 1.2, 0.0)
    sw1g = np.where((time > 9e-6) & (time < sw1_off), 0.0, 3.0)
    sw2g = np.zeros_like(time)
    if sw2_pulse is not None:
        sw2g[(time > sw2_pulse) & (time < sw2_pulse + 10e-9)] = 3.0
    out = 0.6 + 0.02 * np.exp(-((time - 10.2e-6) / 0.1e-6) ** 2)
    columns = {"time": time, "out": out, "vin": np.full_like(time, 3.0), "en": en, "sw1g": sw1g, "sw2g": sw2g}
    return write_columns(path, columns)


def test_en_drop_figures(tmp_path, capsys):
    assert post.main(["post", "en_drop", str(dropped(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["en_off_ns"] == pytest.approx([12.0], abs=1.5)
    assert found["out_peak_v"] == pytest.approx([0.62], abs=1e-3)


def test_en_drop_catches_a_late_turn_on(tmp_path, capsys):
    # SW2 on again 2 us after EN fell: the figure is the last moment a switch was on
    assert post.main(["post", "en_drop", str(dropped(tmp_path / "w.txt", sw2_pulse=12e-6))]) == 0
    assert figures(capsys)["en_off_ns"] == pytest.approx([2010.0], abs=1.5)


def test_en_drop_switch_already_off(tmp_path, capsys):
    assert post.main(["post", "en_drop", str(dropped(tmp_path / "w.txt", sw1_off=9.5e-6))]) == 0
    assert figures(capsys)["en_off_ns"] == [0.0]


def test_en_drop_without_a_drop_fails(tmp_path, capsys):
    assert post.main(["post", "en_drop", str(dropped(tmp_path / "w.txt", en_falls=False))]) == 1
    assert "en never crosses" in capsys.readouterr().err


def test_startup_without_its_precharge_fails(tmp_path, capsys):
    # OUT at 0.43 V when the run starts, as after a transient operating point that dropped .ic
    path = converter(tmp_path / "w.txt", precharge=0.43)
    assert post.main(["post", "startup", str(path)]) == 1
    assert "not at the 0.5 V precharge" in capsys.readouterr().err


def test_low_precharge_figures_and_precharge_check(tmp_path, capsys):
    assert post.main(["post", "low_precharge", str(converter(tmp_path / "w.txt", precharge=0.3))]) == 0
    assert figures(capsys)["trim_code"] == [9.0]
    assert post.main(["post", "low_precharge", str(converter(tmp_path / "w.txt", precharge=0.5))]) == 1
    assert "not at the 0.3 V precharge" in capsys.readouterr().err


def test_restart_peak_during_calibration(tmp_path, capsys):
    # OUT held at 0.6 V until a 20 mV bump at 8 us, inside calibration (1 to 15 us); the larger
    # swing of the bursts after calibration must not count
    path = converter(tmp_path / "w.txt", precharge=0.6)
    data = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    time = data[:, 0]
    bump = 0.02 * np.exp(-((time - 8e-6) / 0.3e-6) ** 2)
    data[:, names.index("out")] = np.where(time < 15.5e-6, 0.6 + bump, 0.7)
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
    assert post.main(["post", "restart", str(path)]) == 0
    found = figures(capsys)
    assert found["out_peak_v"] == pytest.approx([0.62], abs=1e-3)
    assert found["calibrated_us"] == pytest.approx([14.0], abs=0.01)


def stuck_run(path, stuck_at=5e-6):
    """A pulse at 6 us with SW2 on from 6.1 to 9.1 us, the current falling to -13 mA and OUT
    dropping by 0.2 V from 0.6 V, after the detector is held at stuck_at."""
    time = np.arange(0, 12e-6, 1e-9)
    hs = np.where((time > 6e-6) & (time < 6.1e-6), 1.2, 0.0)
    sw2g = np.where((time > 6.1e-6) & (time < 9.1e-6), 3.0, 0.0)
    il = np.where(sw2g > 0, 2e-3 - 15e-3 * (time - 6.1e-6) / 3e-6, 0.0)
    out = 0.6 - 0.2 * np.clip((time - 7e-6) / 2.1e-6, 0, 1)
    stuck = np.where(time > stuck_at, 1.0, 0.0)
    columns = {"time": time, "out": out, "vin": np.full_like(time, 3.0), "il": il, "hs": hs, "sw2g": sw2g, "stuck": stuck}
    return write_columns(path, columns)


def test_detector_stuck_figures(tmp_path, capsys):
    assert post.main(["post", "detector_stuck", str(stuck_run(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["sw2_on_us"] == pytest.approx([3.0], abs=0.01)
    assert found["il_min_ma"] == pytest.approx([-13.0], abs=0.05)
    assert found["out_drop_mv"] == pytest.approx([200.0], abs=1.0)


def test_detector_stuck_without_a_later_pulse_fails(tmp_path, capsys):
    assert post.main(["post", "detector_stuck", str(stuck_run(tmp_path / "w.txt", stuck_at=7e-6))]) == 1
    assert "no pulse after the detector is held low" in capsys.readouterr().err


def powered(path, release=8e-6, sw2_early=False, done_early=False):
    """VLOGIC ramps to 1.2 V over 10 us, en_i rises at release, a pulse starts at 11 us."""
    time = np.arange(0, 12e-6, 1e-9)
    vlogic = 1.2 * np.clip(time / 10e-6, 0, 1)
    en_i = np.where(time > release, vlogic, 0.0)
    hs = np.where((time > 11e-6) & (time < 11.1e-6), 1.2, 0.0)
    sw2g = np.where(sw2_early & (time > 3e-6) & (time < 3.05e-6), 3.0, 0.0)
    done = np.where(done_early, vlogic, 0.0)
    columns = {"time": time, "vlogic": vlogic, "vin": np.full_like(time, 3.0), "en_i": en_i, "hs": hs,
               "sw1g": np.full_like(time, 3.0), "sw2g": sw2g, "done": done}
    return write_columns(path, columns)


def test_por_figures(tmp_path, capsys):
    assert post.main(["post", "por", str(powered(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["release_v"] == pytest.approx([0.96], abs=2e-3)
    assert found["switch_on_ns"] == [0.0]
    assert found["done_at_first_pulse"] == [0.0]


def test_por_catches_early_switching_and_a_done_state(tmp_path, capsys):
    assert post.main(["post", "por", str(powered(tmp_path / "w.txt", sw2_early=True, done_early=True))]) == 0
    found = figures(capsys)
    assert found["switch_on_ns"] == pytest.approx([50.0], abs=1.5)
    assert found["done_at_first_pulse"] == [1.0]


IDLE_PERIOD = 100e-6


def idling(path, load_off=30e-6, bursts=3, step=1.2e-3, columns=None):
    """A run with known idle figures: enable at 1 us, calibration done at 15 us, the load off at
    load_off, then single pulses every 100 us from 40 us. VIN draws 3 uA with the load on and
    0.3 uA without, plus a 30 pC triangle over the first microsecond of each no-load pulse,
    0.6 uA in all.
    OUT starts at the 0.5 V precharge, steps up by step over each pulse and drains at 12 mV/ms."""
    time = np.arange(0, 40e-6 + bursts * IDLE_PERIOD - 50e-6, 10e-9)
    en = np.where(time > 1e-6, 1.2, 0.0)
    done = np.where(time > 15e-6, 1.2, 0.0)
    free = 40e-6 + IDLE_PERIOD * np.arange(bursts)
    pulses = [16e-6, 17e-6, 18e-6, 19e-6, 25e-6, *free]
    hs = np.zeros_like(time)
    for start in pulses:
        hs[(time >= start) & (time < start + 100e-9)] = 1.2
    since = time[:, None] - free[None, :]
    charge = 60e-6 * np.clip(1 - np.abs(since - 0.5e-6) / 0.5e-6, 0, None).sum(axis=1)
    iin = np.where(time <= load_off, 3e-6, 0.3e-6 + charge)
    rise = np.clip(since / 1e-6, 0, 1).sum(axis=1)
    out = np.where(time < 30e-6, 0.5 + 0.1 * time / 30e-6, 0.6 - 12.0 * (time - 30e-6) + step * rise)
    table = {"time": time, "out": out, "iin": iin, "iload": np.where(time <= load_off, 150e-6, 0.0),
             "hs": hs, "sw2g": np.zeros_like(time), "vin": np.full_like(time, 3.0), "en": en, "done": done}
    return write_columns(path, {name: table[name] for name in columns or table})


def test_idle_figures(tmp_path, capsys):
    assert post.main(["post", "idle", str(idling(tmp_path / "w.txt"))]) == 0
    found = figures(capsys)
    assert found["iq_ua"] == pytest.approx([0.6], abs=0.002)
    assert found["idle_periods"] == [2.0]
    assert found["idle_period_us"] == pytest.approx([100.0], abs=0.02)
    assert found["iq_balance_ua"] == pytest.approx([0.6], abs=0.005)
    assert found["balance_period_us"] == pytest.approx([100.0], abs=0.5)
    assert found["iq_quiet_ua"] == pytest.approx([0.3], abs=1e-4)
    assert found["load_off_us"] == pytest.approx([30.0], abs=0.01)
    assert found["idle_burst_us"] == pytest.approx([40.0, 140.0, 240.0], abs=0.01)


def test_idle_balance_follows_the_output_step(tmp_path, capsys):
    # a step twice as large needs twice the period to drain, so the burst's 30 pC spread over
    # 200 us: 0.45 uA by balance, while the whole periods still give 0.6 uA
    assert post.main(["post", "idle", str(idling(tmp_path / "w.txt", step=2.4e-3))]) == 0
    found = figures(capsys)
    assert found["iq_ua"] == pytest.approx([0.6], abs=0.002)
    assert found["iq_balance_ua"] == pytest.approx([0.45], abs=0.005)
    assert found["balance_period_us"] == pytest.approx([200.0], abs=1.0)


def test_idle_run_too_short_fails(tmp_path, capsys):
    assert post.main(["post", "idle", str(idling(tmp_path / "w.txt", bursts=1))]) == 1
    assert "1 no-load bursts where two are needed" in capsys.readouterr().err


def test_idle_load_that_stays_on_fails(tmp_path, capsys):
    assert post.main(["post", "idle", str(idling(tmp_path / "w.txt", load_off=1.0))]) == 1
    assert "the load never comes off; the run ends at 290.0 us" in capsys.readouterr().err


def test_idle_load_off_before_calibration_fails(tmp_path, capsys):
    assert post.main(["post", "idle", str(idling(tmp_path / "w.txt", load_off=10e-6))]) == 1
    assert "before cal_done" in capsys.readouterr().err


def test_idle_record_without_load_or_output_fails(tmp_path, capsys):
    # the table of the deck before the load column was added
    path = idling(tmp_path / "w.txt", columns=("time", "iin", "hs", "sw2g", "vin", "en", "done"))
    assert post.main(["post", "idle", str(path)]) == 1
    assert "missing vectors out, iload" in capsys.readouterr().err


def test_idle_truncated_record_fails(tmp_path, capsys):
    path = idling(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]))
    assert post.main(["post", "idle", str(path)]) == 1
    assert "7 fields where 9 were named" in capsys.readouterr().err


def test_idle_flat_output_fails(tmp_path, capsys):
    path = idling(tmp_path / "w.txt")
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = np.where(data[:, 0] < 1e-6, 0.5, 0.6)
    np.savetxt(path, data, header="time out iin iload hs sw2g vin en done", comments="", fmt="%.9e")
    assert post.main(["post", "idle", str(path)]) == 1
    assert "OUT does not fall after the burst at 40.0 us" in capsys.readouterr().err
