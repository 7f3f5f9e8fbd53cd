import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/cal_ctrl.sv",)
END_MARKER = "bench complete"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


@dataclass(frozen=True)
class Bench:
    name: str
    sources: tuple       # relative to the project's root, or absolute
    top: str
    figures: tuple


# Each bench prints its figures as "name = number" and then END_MARKER as its last line.
BENCHES = (
    Bench("reset", RTL + ("benches/logic/cal_ctrl_reset_tb.sv",), "cal_ctrl_reset_tb",
          ("unknown_outputs",)),
    Bench("calibration", RTL + ("model/taubuck_model.sv", "benches/logic/cal_ctrl_model_tb.sv"),
          "cal_ctrl_model_tb", ("failures", "known_misses", "checks")),
)


class BenchError(Exception):
    """A bench that did not compile, crashed, ended early or left out a figure."""


def work_folder():
    """$SIGNOFF_DIR, else the working folder, unless that lies in the source tree outside build/."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    here = Path.cwd().resolve()
    if here == ROOT or (ROOT in here.parents and (ROOT / "build") not in (here, *here.parents)):
        return ROOT / "build" / "logic"
    return here


def figures_of(bench, lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        figure, text = match.groups()
        if figure not in bench.figures:
            raise BenchError(f"{bench.name}: unexpected figure line {line.strip()!r}")
        if figure in found:
            raise BenchError(f"{bench.name}: figure {figure} printed twice")
        try:
            float(text)
        except ValueError:
            raise BenchError(f"{bench.name}: figure {figure} is not a number: {text!r}") from None
        found[figure] = line.strip()
    missing = [figure for figure in bench.figures if figure not in found]
    if missing:
        raise BenchError(f"{bench.name}: no figure {', '.join(missing)}")
    return found


def run_bench(bench, folder):
    """Compile and run one bench in folder; returns its figure lines by name."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(source if Path(source).is_absolute() else ROOT / source) for source in bench.sources]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"{bench.name}: no source {', '.join(missing)}")
    program = folder / f"{bench.name}.vvp"
    program.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", bench.top, *sources],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"{bench.name}: iverilog exited with {compiled.returncode}")

    # -n turns a $stop into a $finish, so a bench never waits at the interactive prompt
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{bench.name}.log").write_text(ran.stdout + ran.stderr)
    lines = ran.stdout.splitlines()
    for line in lines:
        if not FIGURE.match(line.strip()):
            print(f"{bench.name}: {line}", file=sys.stderr)
    sys.stderr.write(ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {ran.returncode}")

    # vvp reports "$finish called" after the bench's own last line
    own = [line for line in lines if line.strip() and "$finish called" not in line]
    if not own or own[-1].strip() != END_MARKER:
        raise BenchError(f"{bench.name}: the bench ended before its last line '{END_MARKER}'")
    return figures_of(bench, own)


def run(benches, folder):
    """Run every bench in turn and print the figures; the exit status of the whole."""
    status = 0
    for bench in benches:
        try:
            found = run_bench(bench, folder)
        except (BenchError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        for figure in bench.figures:
            print(found[figure])
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taubuck.logic")
    parser.add_argument("--out", type=Path, help="folder for the compiled benches and logs")
    options = parser.parse_args(argv)
    folder = options.out.resolve() if options.out else work_folder()
    return run(BENCHES, folder)


if __name__ == "__main__":
    sys.exit(main())
