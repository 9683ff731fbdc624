"""Static transfer figures from code readings: error from the endpoint line, DNL and INL.

The endpoint line runs through the readings of code 0 and the last code (255, or 1023 for the
10-bit: full); one LSB is its slope, (y(full) - y(0)) / full. Readings are differential output
(outp - outn), any unit."""
import numpy as np

from measure import MeasureError

FULL = 255


def _endpoints(codes, values, full=None):
    full = FULL if full is None else full     # read at the call: the module's FULL, unless given
    codes = np.asarray(codes, dtype=int)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size == 0:
        raise MeasureError("codes and readings differ in number, or are empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a reading is not finite")
    if np.any((codes < 0) | (codes > full)):
        raise MeasureError(f"a code lies outside 0..{full}")
    for end in (0, full):
        if not np.any(codes == end):
            raise MeasureError(f"code {end} was not read: no endpoint line")
    zero = float(values[codes == 0].mean())
    top = float(values[codes == full].mean())
    lsb = (top - zero) / full
    if not lsb > 0:
        raise MeasureError(f"the endpoint line does not rise (code 0: {zero:.6g}, code {full}: {top:.6g})")
    return codes, values, zero, lsb


def endpoint_error(codes, values, full=None):
    """Worst |reading - endpoint line| in LSB over all readings; codes may repeat (start and end
    reads of 0 and full), in which case the line runs through their means."""
    codes, values, zero, lsb = _endpoints(codes, values, full)
    error = (values - zero) / lsb - codes
    return float(np.max(np.abs(error))), lsb


def levels(codes, values, lsb, full=None):
    """{code: mean reading's distance from the line through code 0's mean reading with slope lsb,
    in that LSB}: the endpoint line's INL at each code read when lsb is the endpoint line's, the
    distance from the ideal when lsb is the ideal one (full scale / full)."""
    codes, values, zero, _ = _endpoints(codes, values, full)
    if not lsb > 0:
        raise MeasureError(f"the LSB {lsb!r} is not positive")
    return {int(c): float(values[codes == c].mean() - zero) / lsb - int(c) for c in np.unique(codes)}


def step_dnl(codes, values, lsb, full=None):
    """{k: DNL of the step from code k to k + 1, in LSB} for every pair of adjacent codes read
    (mean readings); none read fails."""
    inl = levels(codes, values, lsb, full)
    steps = {k: inl[k + 1] - inl[k] for k in sorted(inl) if k + 1 in inl}
    if not steps:
        raise MeasureError("no two adjacent codes were read: no DNL")
    return steps


def drift(codes, values, lsb):
    """Largest spread between repeated readings of one code, in LSB (start versus end reads)."""
    codes = np.asarray(codes, dtype=int)
    values = np.asarray(values, dtype=float)
    worst = 0.0
    repeated = False
    for code in np.unique(codes):
        picked = values[codes == code]
        if picked.size > 1:
            repeated = True
            worst = max(worst, float((picked.max() - picked.min()) / lsb))
    if not repeated:
        raise MeasureError("no code was read twice: no drift")
    return worst


def dnl_inl(codes, values):
    """DNL and INL (arrays over codes 0..255, in LSB) from one reading of every code."""
    codes = np.asarray(codes, dtype=int)
    if sorted(codes.tolist()) != list(range(FULL + 1)):
        missing = sorted(set(range(FULL + 1)) - set(codes.tolist()))
        raise MeasureError(f"a ramp needs each code 0..255 once (missing {missing[:5]}, {codes.size} readings)")
    codes, values, zero, lsb = _endpoints(codes, values)
    by_code = values[np.argsort(codes)]
    inl = (by_code - zero) / lsb - np.arange(FULL + 1)
    dnl = np.concatenate(([0.0], np.diff(by_code) / lsb - 1.0))
    return dnl, inl
