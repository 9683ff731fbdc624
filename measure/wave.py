"""Read waveforms written by ngspice's wrdata (one time column: `set wr_singlescale`, with
names: `set wr_vecnames`), and sample them at given times."""
import math

import numpy as np

from measure import MeasureError


def read(path, names):
    """Return {'time': array, name: array, ...} for the named columns of a wrdata file.

    Fails on a missing file, a missing column, an unparsed or non-finite value, fewer than two
    points, or time that does not increase."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [h.lower() for h in lines[0]]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first column is {header[:1]}, not time (set wr_vecnames, wr_singlescale)")
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
        columns[name] = header.index(name.lower())
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        try:
            values = [float(w) for w in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    out = {name: data[:, index] for name, index in columns.items()}
    if np.any(np.diff(out["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return out


def sample(t, y, at):
    """Linear interpolation of y(t) at the times `at`; every time must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError(f"a sample time ({at.min():.4g} .. {at.max():.4g} s) lies outside the record "
                           f"({t[0]:.4g} .. {t[-1]:.4g} s)")
    return np.interp(at, t, y)


def mean_over(t, y, start, stop):
    """Time-weighted mean of y over [start, stop] (trapezoids on the simulator's own points)."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:.4g} .. {stop:.4g} s")
    grid, values = window(t, y, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def window(t, y, start, stop):
    """The points of y(t) in [start, stop], with both ends interpolated in."""
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} .. {stop:.4g} s lies outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return grid, np.interp(grid, t, y)
