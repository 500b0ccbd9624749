# ==============================================================================
# wrdata.py  reader for ngspice wrdata tables
# ==============================================================================
"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from what the bench wrote."""


def read(path, names):
    """Columns of a wrdata table by vector name, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table; the bench did not write it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header = [word.lower() for word in lines[0].split()]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
        columns[name] = header.index(name.lower())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: table[:, index] for name, index in columns.items()}


def drop_repeated_times(columns):
    """The table without rows that repeat the previous time point, which ngspice writes at some breakpoints."""
    time = columns["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time scale runs backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {name: values[keep] for name, values in columns.items()}


def strictly_rising(time, where):
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{where}: the scale does not rise steadily")
