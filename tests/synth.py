"""Synthetic converter waveforms with known answers, for the measurement tests.

The clock has a 30% high time, so falling and rising edges are not half a period apart and a
measurement that used the wrong edge reads the wrong time. Each code's differential current
moves to its level `delay` after its launching edge (pin falling edge j + 1 for code j)."""
import numpy as np

from benches import stimulus as stim

UNIT = 23.53e-6
DT = 10e-12
CLK_SKEW = 0.075e-9        # pin edges lag the source by this much (mid-way between grid points)


def clock(t, high=0.3, vdd=1.2):
    """Square clock: rising at k x period + skew, falling after `high` of the period, 50 ps edges."""
    phase = np.mod(t - CLK_SKEW, stim.PERIOD) / stim.PERIOD
    return np.where(phase < high, vdd, 0.0)


def falling_edges(n, high=0.3):
    # the falling step lies midway between two grid points, where linear interpolation puts its 50% crossing
    return np.array([CLK_SKEW + (k + high) * stim.PERIOD for k in range(n)])


def record(codes, level, delay=0.6e-9, high=0.3, extra=None, total=255 * UNIT, by_position=None):
    """Waveform dict: time, clkpin, ip, in. level(code) gives the differential current; ip and in
    split the total array current `total` around it. by_position(j) overrides level where it
    gives a number (test-mode readings)."""
    n = len(codes)
    stop = falling_edges(n + 1, high)[-1] + 5.1e-9
    t = np.arange(0.0, stop, DT)
    launch = falling_edges(n + 1, high)[1:]

    def value(j, code):
        own = by_position(j) if by_position is not None else None
        return level(code) if own is None else own

    diff = np.full(t.shape, value(0, codes[0]))
    for j, code in enumerate(codes):
        diff = np.where(t >= launch[j] + delay, value(j, code), diff)
    if extra is not None:
        diff = diff + extra(t, launch)
    return {"time": t, "clkpin": clock(t, high), "ip": (total + diff) / 2, "in": (total - diff) / 2}, launch
