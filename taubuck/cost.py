"""CPU seconds and time points of the runs that a sign-off or sim command left behind.

Usage: python3 -m taubuck.cost FOLDER
FOLDER is the spec folder of a run (build/signoff/NAME/spec or build/signoff/NAME.sim.BENCH/spec).
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M)
POINTS = re.compile(r"^Transient timepoints = ([0-9]+)", re.M)


def simulated_us(folder):
    """The last time point of the run's waveform table, in us."""
    waves = folder / "waves.txt"
    if not waves.is_file():
        return None
    with waves.open("rb") as handle:
        handle.seek(max(0, waves.stat().st_size - 4096))
        last = handle.read().decode(errors="replace").strip().splitlines()[-1]
    return float(last.split()[0]) * 1e6


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("*/*/run.log"))
    if not logs:
        print(f"no run.log below {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'run':44s} {'CPU min':>8s} {'points':>8s} {'us':>6s} {'points/us':>9s}")
    for log in logs:
        text = log.read_text(errors="replace")
        cpu = sum(float(value) for value in ANALYSIS.findall(text))
        points = sum(int(value) for value in POINTS.findall(text))
        span = simulated_us(log.parent)
        rate = f"{points / span:9.0f}" if span else f"{'-':>9s}"
        shown = f"{span:6.0f}" if span else f"{'-':>6s}"
        run = f"{log.parent.parent.name}/{log.parent.name}"
        print(f"{run:44s} {cpu / 60:8.2f} {points:8d} {shown} {rate}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
