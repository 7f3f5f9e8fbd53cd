"""Reading the waveform tables that the benches write with wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or malformed."""


def header(path, rename=str.lower):
    """The non-blank lines of a wrdata table and its vector names, which must start with time."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the file is empty")
    names = [rename(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: the first line must name the vectors, starting with time")
    return lines, names


def load(path, required=()):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (lower case, as ngspice wrote it) to a numpy array.
    Raises WaveformError on a missing file, an empty table, a line that does not parse,
    a non-finite value, time that does not increase, or a required vector that is absent.
    """
    path = Path(path)
    lines, names = header(path)
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a vector is named twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: missing vectors {', '.join(missing)}")
    return columns
