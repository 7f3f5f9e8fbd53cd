"""Time points and wall time of the runs that sign-off or sim commands left behind.

Usage: python3 -m taubuck.cost FOLDER [FOLDER ...]
Each FOLDER is the spec folder of a run (build/signoff/NAME/spec or build/signoff/NAME.sim.BENCH/spec).
Points are split between pulses and quiet time where the run's waveform table has the hs column.
"""

import re
import sys
from pathlib import Path

import numpy as np

from taubuck import measure
from taubuck.waveform import WaveformError, header, load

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
    """One row of figures for a run folder. Points and wall time are None where the log holds no transient."""
    text = (folder / "run.log").read_text(errors="replace")
    points = POINTS.findall(text)
    seconds = ANALYSIS.findall(text)
    row = {"points": sum(int(value) for value in points) if points else None,
           "wall_min": sum(float(value) for value in seconds) / 60 if seconds else None}

    # only a whole-circuit table has hs, and one that has it must load
    waves_path = folder / "waves.txt"
    if not waves_path.is_file() or "hs" not in header(waves_path)[1]:
        return row
    waves = load(waves_path, ("hs",))
    time = waves["time"]
    in_pulses, pulses, outside, quiet = split(time, waves["hs"])
    row |= {"us": 1e6 * time[-1], "pulses": pulses,
            "per_pulse": in_pulses / pulses if pulses else float("nan"),
            "per_quiet_us": outside / (1e6 * quiet) if quiet > 0 else float("nan")}
    return row


def total(rows):
    """The figures of the total line, from (name, row) pairs."""
    timed = [(row["points"], name) for name, row in rows if row["points"] is not None]
    largest = max(timed, key=lambda pair: pair[0], default=None)
    return {"runs": len(rows),
            "points": sum(points for points, _ in timed),
            "largest": largest,
            "whole_circuit": sum(row["points"] for _, row in rows if "us" in row and row["points"] is not None),
            "without_transient": len(rows) - len(timed)}


def runs_below(base):
    """The run.log files of a deck's runs, and of block runs inside a command bench's run."""
    return sorted(base.glob("*/*/run.log")) + sorted(base.glob("*/*/*/run.log"))


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2

    # FIND RUNS
    logs, empty = [], []
    for folder in argv[1:]:
        base = Path(folder)
        found = runs_below(base)
        if not found:
            empty.append(folder)
        configuration = base.resolve().parent.name
        logs += [(f"{configuration}/{log.parent.relative_to(base)}", log) for log in found]
    for folder in empty:
        print(f"cost: no run.log below {folder}", file=sys.stderr)
    if empty:
        return 1

    # MEASURE
    rows = []
    for name, log in logs:
        try:
            rows.append((name, describe(log.parent)))
        except WaveformError as error:
            print(f"cost: {name}: {error}", file=sys.stderr)
            return 1

    # REPORT
    # ngspice's transient analysis time is elapsed time, not CPU time, and it doubles on a busy
    # machine, so cost is judged by points and the time is only shown as wall minutes.
    width = max(len("run"), *(len(name) for name, _ in rows))
    print(f"{'run':{width}s} {'points':>9s} {'wall min':>8s} {'us':>6s} {'pulses':>6s} {'a pulse':>8s} {'a quiet us':>10s}")
    for name, row in rows:
        points = f"{row['points']:9d}" if row["points"] is not None else f"{'-':>9s}"
        wall = f"{row['wall_min']:8.2f}" if row["wall_min"] is not None else f"{'-':>8s}"
        waves = (f"{row['us']:6.1f} {row['pulses']:6d} {row['per_pulse']:8.0f} {row['per_quiet_us']:10.0f}"
                 if "us" in row else f"{'-':>6s} {'-':>6s} {'-':>8s} {'-':>10s}")
        print(f"{name:{width}s} {points} {wall} {waves}")

    figures = total(rows)
    largest = f"{figures['largest'][0]} ({figures['largest'][1]})" if figures["largest"] else "-"
    runs = f"{figures['runs']} run" + "s" * (figures["runs"] != 1)
    line = f"total: {runs}, {figures['points']} points, largest {largest}, whole circuit {figures['whole_circuit']} points"
    if figures["without_transient"]:
        line += f", {figures['without_transient']} without a transient"
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
