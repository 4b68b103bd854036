import math

import numpy as np


class MeasureError(ValueError):
    """A wave file or a measurement that cannot give a trusted figure."""


def finite_figures(compute):
    """Figures from compute(), with numpy's floating-point warnings raised; any value not finite fails."""
    with np.errstate(divide="raise", invalid="raise", over="raise"):
        figures = compute()
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return figures


def read_wrdata(path, ncols):
    """Columns of an ngspice wrdata file (single scale, names on the first line)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if len(names) != ncols:
        raise MeasureError(f"{path}: {len(names)} column names, expected {ncols}")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncols:
            raise MeasureError(f"{path} line {number}: {len(fields)} values, expected {ncols}")
        try:
            row = [float(v) for v in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number row: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path} line {number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows).T
    back = np.flatnonzero(np.diff(data[0]) <= 0)
    if back.size:
        raise MeasureError(f"{path}: time does not increase after data row {back[0] + 1}")
    return names, data
