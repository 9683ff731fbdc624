"""Clock edges: the launching edge is the clk falling 50% crossing at the macro pin."""
import numpy as np

from measure import MeasureError


def midlevel(v):
    """50% level of a two-level waveform: halfway between the medians of its high and low parts."""
    v = np.asarray(v, dtype=float)
    split = 0.5 * (v.max() + v.min())
    high, low = v[v > split], v[v < split]
    if high.size == 0 or low.size == 0 or v.max() - v.min() < 1e-3:
        raise MeasureError("the clock does not toggle")
    return 0.5 * (float(np.median(high)) + float(np.median(low)))


def crossings(t, v, level, falling=True):
    """Times at which v crosses `level` downward (falling) or upward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if falling:
        hits = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    else:
        hits = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    return t[hits] - v[hits] * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])


def launching_edges(t, clk, period, tolerance=0.1):
    """clk falling 50% crossings at the macro pin; fails unless they are evenly spaced by `period`
    (within tolerance x period), so a missing or extra edge can't shift the code reads."""
    edges = crossings(t, clk, midlevel(clk), falling=True)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} falling clock edge(s) found")
    gaps = np.diff(edges)
    bad = np.nonzero(np.abs(gaps - period) > tolerance * period)[0]
    if bad.size:
        raise MeasureError(f"falling clock edges {bad[0]} and {bad[0] + 1} are {gaps[bad[0]] * 1e9:.3f} ns apart, "
                           f"not {period * 1e9:.3f} ns")
    return edges
