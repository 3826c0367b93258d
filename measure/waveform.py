"""Reading of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or lacks a wanted vector."""


def read_columns(path, wanted):
    """Return {"scale": first column, name: array} for each wanted vector of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} in the header {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    table = np.array(rows)
    return {"scale": table[:, 0], **{name: table[:, names.index(name.lower())] for name in wanted}}


def read_wrdata(path, wanted):
    """Return {name: array} for the time column and each wanted vector of a wrdata file."""
    columns = read_columns(path, ["time", *wanted])
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {"time": time, **{name: columns[name] for name in wanted}}
