import math

import numpy as np
import pytest

from taubuck import spectrum
from taubuck.spectrum import EfficiencyError, RecordError

STEP = 0.2e-6
LENGTH = 40e-3


def tone(frequency, rms, length=LENGTH, step=STEP, offset=0.6):
    time = np.arange(round(length / step)) * step
    return time, offset + rms * math.sqrt(2) * np.sin(2 * np.pi * frequency * time + 0.3)


def write_record(path, rows, header=spectrum.HEADER):
    lines = [header] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_rows(count=200, step=1e-6, out=0.6):
    """A record drawing 10 mW from VIN and 1 mW from VLOGIC, and giving 7.7 mW to the load."""
    time = np.arange(count) * step
    return np.column_stack([time, np.full(count, out), 10e-3 * time, 1e-3 * time, 7.7e-3 * time])


# IN-BAND CONTENT
def test_one_millivolt_at_one_kilohertz_is_minus_sixty_dbv():
    time, out = tone(1000, 1e-3)
    assert spectrum.inband_dbv(time, out) == pytest.approx(-60.0, abs=0.1)


def test_off_bin_tone_inside_the_band():
    time, out = tone(1012.5, 1e-3)
    assert spectrum.inband_dbv(time, out) == pytest.approx(-60.0, abs=0.1)


def test_tones_outside_the_band_are_far_below():
    # 1 V rms at 50 Hz and at 20 kHz must read at least 120 dB down
    for frequency in (50, 20e3):
        time, out = tone(frequency, 1.0, step=1e-6)
        assert spectrum.inband_dbv(time, out) < -120


def test_out_of_band_tone_does_not_mask_an_inband_one():
    time, out = tone(20e3, 0.1, step=1e-6)
    out += 1e-3 * math.sqrt(2) * np.sin(2 * np.pi * 2000 * time)
    assert spectrum.inband_dbv(time, out) == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("frequency", [200, 5000])
def test_tone_at_a_band_edge_counts(frequency):
    time, out = tone(frequency, 1e-3, step=1e-6)
    assert spectrum.inband_dbv(time, out) == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize("frequency", [100, 5100])
def test_tone_four_bins_outside_an_edge_does_not_count(frequency):
    # 25 Hz bins over 40 ms
    time, out = tone(frequency, 1e-3, step=1e-6)
    assert spectrum.inband_dbv(time, out) < -160


def test_twice_the_amplitude_adds_six_decibels():
    time, out = tone(1000, 1e-3, step=1e-6)
    _, double = tone(1000, 2e-3, step=1e-6)
    gain = spectrum.inband_dbv(time, double) - spectrum.inband_dbv(time, out)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_dc_offset_and_sign_change_nothing():
    time, out = tone(1000, 1e-3, step=1e-6, offset=0.0)
    reference = spectrum.inband_dbv(time, out)
    assert spectrum.inband_dbv(time, out + 0.6) == pytest.approx(reference, abs=1e-6)
    assert spectrum.inband_dbv(time, -out) == pytest.approx(reference, abs=1e-9)


def test_shorter_record_gives_the_same_answer():
    time, out = tone(1000, 1e-3, length=10e-3, step=1e-6)
    assert spectrum.inband_dbv(time, out) == pytest.approx(-60.0, abs=0.1)


def test_record_shorter_than_two_low_periods_raises():
    time, out = tone(1000, 1e-3, length=9e-3, step=1e-6)
    with pytest.raises(RecordError, match="shorter than 2 periods"):
        spectrum.inband_dbv(time, out)


def test_flat_output_raises():
    time = np.arange(20000) * 1e-6
    with pytest.raises(RecordError, match="no output content"):
        spectrum.inband_dbv(time, np.full(time.size, 0.6))


# RECORD FILES
def test_record_round_trip_and_main(tmp_path, capsys):
    time, out = tone(1000, 1e-3, length=20e-3, step=1e-6)
    zeros = np.zeros(time.size)
    path = write_record(tmp_path / "record.txt", np.column_stack([time, out, zeros, zeros, zeros]))
    record = spectrum.read_record(path)
    assert set(record) == {"time", "out", "e_vin", "e_vlogic", "e_load"}
    assert record["out"] == pytest.approx(out, abs=1e-12)

    assert spectrum.main([str(path)]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("inband_dbv = ")
    assert float(printed.split("=")[1]) == pytest.approx(-60.0, abs=0.1)


def test_main_fails_on_a_bad_record(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such record file" in capsys.readouterr().err


def test_missing_file_raises(tmp_path):
    with pytest.raises(RecordError, match="no such record file") as caught:
        spectrum.read_record(tmp_path / "absent.txt")
    assert "absent.txt" in str(caught.value)


@pytest.mark.parametrize("header", ["# time out e_vin e_vlogic e_load", "0 0.6 0 0 0", ""])
def test_wrong_header_raises(tmp_path, header):
    path = write_record(tmp_path / "record.txt", ramp_rows(), header=header)
    with pytest.raises(RecordError, match="first line"):
        spectrum.read_record(path)


@pytest.mark.parametrize("bad, reason", [
    ("1e-4 0.6 0 0", "has 4 fields, expected 5"),
    ("1e-4 0.6 0 0 0 0", "has 6 fields, expected 5"),
    ("1e-4 0.6 0 zero 0", "not a number"),
    ("1e-4 nan 0 0 0", "not finite"),
    ("1e-4 0.6 inf 0 0", "not finite"),
    ("", "has 0 fields"),
])
def test_malformed_line_raises(tmp_path, bad, reason):
    path = write_record(tmp_path / "record.txt", ramp_rows())
    lines = path.read_text().splitlines()
    lines[50] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=reason) as caught:
        spectrum.read_record(path)
    assert "line 51" in str(caught.value)


def test_non_uniform_time_raises(tmp_path):
    rows = ramp_rows()
    rows[100, 0] += 0.01e-6
    with pytest.raises(RecordError, match="not uniform"):
        spectrum.read_record(write_record(tmp_path / "record.txt", rows))


def test_time_going_back_raises(tmp_path):
    rows = ramp_rows()
    rows[100, 0] = rows[98, 0]
    with pytest.raises(RecordError, match="does not increase"):
        spectrum.read_record(write_record(tmp_path / "record.txt", rows))


def test_too_few_samples_raises(tmp_path):
    with pytest.raises(RecordError, match="fewer than"):
        spectrum.read_record(write_record(tmp_path / "record.txt", ramp_rows(count=10)))
    with pytest.raises(RecordError, match="no samples"):
        spectrum.read_record(write_record(tmp_path / "record.txt", ramp_rows(count=0)))


# EFFICIENCY
def test_efficiency_of_known_energies():
    record = dict(zip(spectrum.COLUMNS, ramp_rows().T))
    # 1.1 uJ in and 0.77 uJ out over 100 us
    assert spectrum.efficiency(record, 20e-6, 120e-6, 10e-9) == pytest.approx(70.0)


def test_efficiency_seventy_percent_without_logic_energy():
    rows = ramp_rows()
    rows[:, 3] = 0
    rows[:, 4] = 7e-3 * rows[:, 0]
    record = dict(zip(spectrum.COLUMNS, rows.T))
    # 1 uJ in, 0.7 uJ out between 50 and 150 us
    assert spectrum.efficiency(record, 50e-6, 150e-6, 0.0) == pytest.approx(70.0)


def test_efficiency_counts_the_capacitor_energy():
    rows = ramp_rows()
    rows[:, 3] = 0
    rows[:, 4] = 6e-3 * rows[:, 0]
    rows[:, 1] = 0.5 + 1e3 * rows[:, 0]
    record = dict(zip(spectrum.COLUMNS, rows.T))
    # 1 uJ in, 0.6 uJ to the load and 0.11 uJ into 2 uF as OUT rises from 0.5 to 0.6 V
    assert spectrum.efficiency(record, 0.0, 100e-6, 2e-6) == pytest.approx(71.0)
    assert spectrum.efficiency(record, 0.0, 100e-6, 0.0) == pytest.approx(60.0)


def test_efficiency_interpolates_between_samples():
    record = dict(zip(spectrum.COLUMNS, ramp_rows().T))
    assert spectrum.efficiency(record, 20.5e-6, 120.25e-6, 0.0) == pytest.approx(70.0)


def test_efficiency_rejects_a_load_energy_of_the_wrong_sign():
    rows = ramp_rows()
    rows[:, 4] *= -1
    with pytest.raises(EfficiencyError, match="load energy"):
        spectrum.efficiency(dict(zip(spectrum.COLUMNS, rows.T)), 20e-6, 120e-6, 0.0)


def test_efficiency_rejects_vin_swapped_with_the_load():
    rows = ramp_rows()
    rows[:, [2, 4]] = rows[:, [4, 2]]
    rows[:, 3] = 0
    with pytest.raises(EfficiencyError, match="exceeds the input energy"):
        spectrum.efficiency(dict(zip(spectrum.COLUMNS, rows.T)), 20e-6, 120e-6, 0.0)


def test_efficiency_rejects_a_negative_supply_energy():
    rows = ramp_rows()
    rows[:, 2] *= -1
    with pytest.raises(EfficiencyError, match="supply energy"):
        spectrum.efficiency(dict(zip(spectrum.COLUMNS, rows.T)), 20e-6, 120e-6, 0.0)


@pytest.mark.parametrize("start, end, reason", [
    (120e-6, 20e-6, "empty span"),
    (50e-6, 50e-6, "empty span"),
    (-1e-6, 20e-6, "outside the record"),
    (20e-6, 1e-3, "outside the record"),
])
def test_efficiency_rejects_a_bad_span(start, end, reason):
    record = dict(zip(spectrum.COLUMNS, ramp_rows().T))
    with pytest.raises(EfficiencyError, match=reason):
        spectrum.efficiency(record, start, end, 0.0)


def test_efficiency_rejects_no_input_energy():
    rows = ramp_rows()
    rows[:, 2:] = 0
    with pytest.raises(EfficiencyError, match="not positive"):
        spectrum.efficiency(dict(zip(spectrum.COLUMNS, rows.T)), 20e-6, 120e-6, 0.0)
