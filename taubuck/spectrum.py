import argparse
import math
import sys
from pathlib import Path

import numpy as np

HEADER = "# time_s out_v e_vin_j e_vlogic_j e_load_j"
COLUMNS = ("time", "out", "e_vin", "e_vlogic", "e_load")
MIN_SAMPLES = 64
STEP_TOLERANCE = 1e-6     # of the time step
MIN_PERIODS = 2           # of the band's low edge, in the record


class RecordError(ValueError):
    """A record that is missing, malformed or too short for the figure asked of it."""

    def __init__(self, path, reason):
        self.path = path
        self.reason = reason
        super().__init__(f"{path}: {reason}")


class EfficiencyError(ValueError):
    """An efficiency span or energy balance that cannot give a plausible figure."""


def check_time(time, path="record"):
    if time.size < MIN_SAMPLES:
        raise RecordError(path, f"{time.size} samples, fewer than {MIN_SAMPLES}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise RecordError(path, f"time does not increase at sample {index + 1} "
                                f"({time[index]:.9g} s to {time[index + 1]:.9g} s)")
    step = (time[-1] - time[0]) / (time.size - 1)
    error = np.abs(steps - step)
    worst = int(np.argmax(error))
    if error[worst] > STEP_TOLERANCE * step:
        raise RecordError(path, f"time step is not uniform: {steps[worst]:.9g} s at sample "
                                f"{worst + 1} against a mean step of {step:.9g} s")
    return step


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(path, "no such record file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != HEADER:
        raise RecordError(path, f"the first line must be '{HEADER}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise RecordError(path, f"line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(path, f"line {number} holds a field that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(path, f"line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(row)

    if not rows:
        raise RecordError(path, "no samples after the header")
    table = np.array(rows)
    record = {name: table[:, column] for column, name in enumerate(COLUMNS)}
    check_time(record["time"], path)
    return record


def inband_dbv(time, out, low=200.0, high=5000.0):
    """Output content between low and high, in dBV rms."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.shape != out.shape or time.ndim != 1:
        raise ValueError("time and out must be one-dimensional and of the same length")
    if not (0 < low < high):
        raise ValueError(f"the band must have 0 < low < high, not {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(out)):
        raise RecordError("record", "time or output holds a value that is not finite")
    step = check_time(time)
    count = time.size
    span = count * step
    if span < MIN_PERIODS / low:
        raise RecordError("record", f"{span:.6g} s is shorter than {MIN_PERIODS} periods "
                                    f"of {low:g} Hz ({MIN_PERIODS / low:.6g} s)")
    if high > 0.5 / step:
        raise ValueError(f"{high:g} Hz lies above the Nyquist frequency of the record")

    # Periodic Hann window
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((out - out.mean()) * window)

    # One-sided power, normalised by the window's power so that the bins sum to the mean square
    power = np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(count, step)

    # Band edges
    # Every bin within one bin of [low, high] counts. An on-bin tone's Hann main lobe is its own
    # bin and one either side, so a tone exactly at an edge counts whole; content just outside
    # reads high, which is the safe side of a maximum.
    resolution = 1.0 / span
    margin = resolution * (1 + 1e-6)
    inside = (frequency >= low - margin) & (frequency <= high + margin)
    total = float(np.sum(power[inside]))
    if total <= 0:
        raise RecordError("record", f"no output content between {low:g} and {high:g} Hz")
    return 10 * math.log10(total)


def efficiency(record, start, end, capacitance):
    """Energy to the load and the output capacitor over the supply energy, in percent."""
    time = record["time"]
    if not (start < end):
        raise EfficiencyError(f"empty span: start {start:g} s is not before end {end:g} s")
    if start < time[0] or end > time[-1]:
        raise EfficiencyError(f"span {start:g} to {end:g} s lies outside the record "
                              f"({time[0]:g} to {time[-1]:g} s)")
    if capacitance < 0:
        raise EfficiencyError(f"negative capacitance {capacitance:g} F")

    def gain(name):
        first, last = np.interp([start, end], time, record[name])
        return last - first

    energy_vin = gain("e_vin")
    energy_vlogic = gain("e_vlogic")
    energy_load = gain("e_load")
    out_start, out_end = np.interp([start, end], time, record["out"])
    energy_capacitor = 0.5 * capacitance * (out_end ** 2 - out_start ** 2)

    # Sign checks
    # A negative load or supply energy, or an output above the input, means a column is swapped
    # or of the wrong sign in the model, so it raises rather than returning an odd percentage.
    if energy_load < 0:
        raise EfficiencyError(f"the load energy over the span is negative ({energy_load:.4g} J)")
    if energy_vin < 0 or energy_vlogic < 0:
        raise EfficiencyError(f"a supply energy over the span is negative (VIN {energy_vin:.4g} J, "
                              f"VLOGIC {energy_vlogic:.4g} J)")
    energy_in = energy_vin + energy_vlogic
    energy_out = energy_load + energy_capacitor
    if energy_in <= 0:
        raise EfficiencyError("the input energy over the span is not positive")
    if energy_out < 0:
        raise EfficiencyError(f"the output energy over the span is negative ({energy_out:.4g} J)")
    if energy_out > energy_in:
        raise EfficiencyError(f"the output energy {energy_out:.4g} J exceeds the input energy "
                              f"{energy_in:.4g} J")
    return 100.0 * energy_out / energy_in


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taubuck.spectrum")
    parser.add_argument("record")
    parser.add_argument("--low", type=float, default=200.0)
    parser.add_argument("--high", type=float, default=5000.0)
    options = parser.parse_args(argv)
    try:
        record = read_record(options.record)
        content = inband_dbv(record["time"], record["out"], options.low, options.high)
    except ValueError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"inband_dbv = {content:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
