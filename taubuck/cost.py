"""CPU time and time points of the runs that a sign-off or sim command left behind.

Usage: python3 -m taubuck.cost FOLDER
FOLDER is the spec folder of a run (build/signoff/NAME/spec or build/signoff/NAME.sim.BENCH/spec).
Points are split between pulses and quiet time where the run's waveform table has the hs column.
"""

import re
import sys
from pathlib import Path

import numpy as np

from taubuck import measure
from taubuck.waveform import WaveformError, load

ANALYSIS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M)
POINTS = re.compile(r"^Transient timepoints = ([0-9]+)", re.M)
PULSE_SPAN = 0.8e-6       # a pulse's phases A, B and the damping edge fit in this span
LOGIC_THRESHOLD = 0.5


def split(time, hs):
    """Accepted points inside pulses, the pulse count, points outside them and the quiet time."""
    starts = measure.crossings(time, hs, LOGIC_THRESHOLD, "rise")
    inside = np.zeros(time.size, dtype=bool)
    busy = 0.0
    for start in starts:
        inside |= (time >= start) & (time < start + PULSE_SPAN)
    covered = np.sort(starts)
    if covered.size:
        ends = np.minimum(covered + PULSE_SPAN, time[-1])
        merged_end = -np.inf
        for start, end in zip(covered, ends):
            busy += max(0.0, end - max(start, merged_end))
            merged_end = max(merged_end, end)
    quiet = time[-1] - time[0] - busy
    return int(np.count_nonzero(inside)), starts.size, int(np.count_nonzero(~inside)), quiet


def describe(folder):
    """One row of figures for a run folder, or None when its log holds no transient."""
    text = (folder / "run.log").read_text(errors="replace")
    cpu = sum(float(value) for value in ANALYSIS.findall(text))
    attempts = sum(int(value) for value in POINTS.findall(text))
    row = {"cpu_min": cpu / 60, "points": attempts}
    try:
        waves = load(folder / "waves.txt", ("hs",))
    except WaveformError:
        return row
    time = waves["time"]
    in_pulses, pulses, outside, quiet = split(time, waves["hs"])
    row |= {"us": 1e6 * time[-1], "pulses": pulses,
            "per_pulse": in_pulses / pulses if pulses else float("nan"),
            "per_quiet_us": outside / (1e6 * quiet) if quiet > 0 else float("nan")}
    return row


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    # a deck's run, or a block run inside a command bench's run
    base = Path(argv[1])
    logs = sorted(base.glob("*/*/run.log")) + sorted(base.glob("*/*/*/run.log"))
    if not logs:
        print(f"no run.log below {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'run':44s} {'CPU min':>8s} {'points':>8s} {'us':>6s} {'pulses':>6s} {'a pulse':>8s} {'a quiet us':>10s}")
    for log in logs:
        row = describe(log.parent)
        run = str(log.parent.relative_to(base))
        extra = (f"{row['us']:6.1f} {row['pulses']:6d} {row['per_pulse']:8.0f} {row['per_quiet_us']:10.0f}"
                 if "us" in row else f"{'-':>6s} {'-':>6s} {'-':>8s} {'-':>10s}")
        print(f"{run:44s} {row['cpu_min']:8.2f} {row['points']:8d} {extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
