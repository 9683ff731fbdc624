"""INL and DNL of the outp current from the 19 test-mode readings, zero and full scale.

Test index g (rtl/dac_decoder.sv) steers one group of w_g units to outp and every other group,
with the spare unit, to the dump outn: g = 0..14 is thermometer segment seg[g] (16 units),
g = 15..18 is binary bit bin[g - 15] (1, 2, 4, 8 units); groups and units as netlist/slots.py
reads them from spice/dac_top.sp and spice/dac_array.sp. In normal mode code c steers to outp

    S(c) = {seg[i] : i < c >> 4}  +  {bin[j] : bit j of c set}

Readings are currents into the outp load R_L (amperes): r_g with group g on outp, z at code 0
(the offset: leakage of the off switches, taken as independent of the output voltage), F at
code 255. Each is read at its own output voltage, V = R_L x reading: a segment near 9 mV, full
scale near 150 mV. A unit's current falls by dV / R_out when its output rises by dV, so group g
at output voltage V carries

    I_g(V) = (r_g - z) - w_g (V - R_L r_g) / R_out

and at code c, whose outp voltage is V(c) = R_L I(c),

    I(c) = z + sum_{g in S(c)} I_g(R_L I(c)),

which, linear in I(c), gives (with a = R_L / R_out; a = 0 for R_out = infinity)

    I(c) = [z + sum_S (r_g - z) + a sum_S w_g r_g] / [1 + a sum_S w_g].

DNL and INL are measure/static.py's: the endpoint line through I(0) and I(255), one LSB its
slope (I(255) - I(0)) / 255, INL(c) = (I(c) - I(0)) / LSB - c, DNL(c) = (I(c) - I(c-1)) / LSB - 1
(DNL(0) = 0). For ideal units (r_g = w_g I_u / (1 + a w_g), z = 0) this gives
INL(c) = a c (255 - c) / (1 + a c): 0.20 LSB at mid-scale for R_out = 2 Mohm into 25 ohm.
These are figures of the outp current alone. The ramp bench's DNL and INL are of ip - in, in
which outn's mirror-image bow cancels this even-order term; the same codes' ip readings,
through measure.static.dnl_inl, give the ramp's figure to compare with this one.

A reading set fails, with an exception that names the reading and the reason, when it is
- missing: a test index 0..18, zero, full scale, R_L or R_out without a value;
- garbled: not a number, NaN or infinite (R_out may be infinite), an index outside 0..18 or
  given twice, a group or full-scale reading not above the zero reading, a zero reading below
  -ZERO_SLACK_LSB, R_L or R_out not positive, unit counts that are not 19 positive integers
  summing to 255;
- drifted: the currents moved while the readings were taken, seen two ways. Closure: the
  corrected groups' code 255, I(255), differs from the full-scale reading F by more than
  CLOSURE_LSB (a single reading that moved by more than that, a gain drift through the
  sequence, or an R_out that is not the part's: uncorrected, a 2 Mohm part's sum exceeds F by
  0.76 LSB). Repeats: zero or full scale read again at the end (zero_end, full_end) differs
  from its first reading by more than REPEAT_LSB.
A reading error of 0.1 LSB moves DNL by up to 0.1 LSB, a fifth of the 0.5 LSB limit: a larger
one is a failed measurement, not a figure. The LSB of the checks is (F - z) / 255.

Worst codes are those of the largest |INL| and |DNL|; on a tie, the lowest code."""
import math
from dataclasses import dataclass
from typing import Mapping, Optional

import numpy as np

from measure import MeasureError
from measure.static import FULL, dnl_inl
from netlist import slots

SPLIT = slots.read(16)                        # spice/dac_top.sp and spice/dac_array.sp
SEGMENTS = len(SPLIT.segments)                # indices 0..14: seg[0..14]
BITS = len(SPLIT.bits)                        # indices 15..18: bin[0..3]
GROUPS = SEGMENTS + BITS                      # test indices 0..18
UNITS = SPLIT.group_units                     # units per group, by test index
CLOSURE_LSB = 0.1                             # |I(255) - F| allowed, LSB
REPEAT_LSB = 0.1                              # |zero_end - zero|, |full_end - full| allowed, LSB
ZERO_SLACK_LSB = 0.01                         # the zero reading may lie this far below 0, LSB


class ProdTestError(MeasureError):
    """A reading set from which no INL or DNL may be taken."""


class MissingReading(ProdTestError):
    """A reading without a value."""


class GarbledReading(ProdTestError):
    """A reading that can't be a current of this converter (or a bad parameter)."""


class DriftedReading(ProdTestError):
    """Readings that disagree with each other beyond the stated tolerance."""


@dataclass(frozen=True)
class Readings:
    """Test-mode readings of one part. groups: {test index: outp current} or a sequence of
    (index, current) pairs (a repeated index is garbled); currents in A, resistances in ohm."""
    groups: object
    zero: object
    full: object
    rload: object
    rout: object
    units: tuple = UNITS
    zero_end: object = None
    full_end: object = None


@dataclass(frozen=True)
class Result:
    currents: np.ndarray      # I(c), c = 0..255, A
    dnl: np.ndarray           # LSB, DNL[0] = 0
    inl: np.ndarray           # LSB
    lsb: float                # A, slope of the endpoint line of I(c)
    closure_lsb: float        # (I(255) - F) / LSB_F, signed
    repeat_lsb: Optional[float]   # largest end-versus-start difference of zero or full, LSB_F

    @property
    def inl_worst(self):
        return worst(self.inl)

    @property
    def dnl_worst(self):
        return worst(self.dnl)


def groups_on(code):
    """Test indices of the groups that code steers to outp."""
    if not 0 <= code <= FULL:
        raise ValueError(f"code {code} outside 0..{FULL}")
    return tuple(range(code >> BITS)) + tuple(SEGMENTS + j for j in range(BITS) if code >> j & 1)


def worst(values):
    """(code, signed value) of the largest |value|; the lowest code on a tie."""
    code = int(np.argmax(np.abs(values)))
    return code, float(values[code])


def _number(name, value):
    if value is None:
        raise MissingReading(f"{name}: no value")
    if isinstance(value, bool):
        raise GarbledReading(f"{name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise GarbledReading(f"{name}: {value!r} is not a number") from None
    if math.isnan(number):
        raise GarbledReading(f"{name}: NaN")
    return number


def _finite(name, value):
    number = _number(name, value)
    if not math.isfinite(number):
        raise GarbledReading(f"{name}: {number} is not finite")
    return number


def _units(units):
    units = tuple(units)
    if (len(units) != GROUPS or any(isinstance(w, bool) or not isinstance(w, (int, np.integer)) or w < 1
                                    for w in units) or sum(units) != FULL):
        raise GarbledReading(f"units per group: {units!r} is not {GROUPS} positive integers summing to {FULL}")
    return units


def _groups(groups):
    """{index: current} from a mapping or (index, current) pairs; garbled or missing fails."""
    pairs = list(groups.items()) if isinstance(groups, Mapping) else list(groups)
    seen = {}
    for pair in pairs:
        try:
            index, value = pair
        except (TypeError, ValueError):
            raise GarbledReading(f"group reading {pair!r} is not an (index, current) pair") from None
        if isinstance(index, bool) or not isinstance(index, (int, np.integer)) or not 0 <= index < GROUPS:
            raise GarbledReading(f"test index {index!r} is not one of 0..{GROUPS - 1}")
        if int(index) in seen:
            raise GarbledReading(f"test index {index} read twice")
        seen[int(index)] = _finite(f"test index {index}", value)
    missing = [g for g in range(GROUPS) if g not in seen]
    if missing:
        raise MissingReading(f"test index {', '.join(map(str, missing))}: no reading")
    return seen


def code_currents(groups, zero, rload, rout, units=UNITS):
    """I(c) for c = 0..255 (A) by superposition of the groups, each corrected to its code's
    output voltage: I(c) = [z + sum_S (r_g - z) + a sum_S w_g r_g] / [1 + a sum_S w_g],
    a = rload / rout. groups: {test index: r_g}, checked readings."""
    a = rload / rout                          # 0 for rout = inf
    r = np.array([groups[g] for g in range(GROUPS)])
    w = np.array(units, dtype=float)
    on = np.array([[g in groups_on(c) for g in range(GROUPS)] for c in range(FULL + 1)], dtype=float)
    return (zero + on @ (r - zero) + a * on @ (w * r)) / (1 + a * on @ w)


def evaluate(readings, closure_lsb=CLOSURE_LSB, repeat_lsb=REPEAT_LSB):
    """Result (code currents, DNL, INL, checks) of one part's Readings; raises MissingReading,
    GarbledReading or DriftedReading (all ProdTestError, a MeasureError) instead."""
    units = _units(readings.units)
    groups = _groups(readings.groups)
    zero = _finite("zero", readings.zero)
    full = _finite("full", readings.full)
    rload = _finite("rload", readings.rload)
    rout = _number("rout", readings.rout)
    if not rload > 0:
        raise GarbledReading(f"rload: {rload} ohm is not positive")
    if not rout > 0:
        raise GarbledReading(f"rout: {rout} ohm is not positive")
    if not full > zero:
        raise GarbledReading(f"full: {full:.6g} A is not above the zero reading {zero:.6g} A")
    lsb_f = (full - zero) / FULL              # the checks' LSB, from the readings themselves
    if zero < -ZERO_SLACK_LSB * lsb_f:
        raise GarbledReading(f"zero: {zero:.6g} A is negative ({zero / lsb_f:.3g} LSB); "
                             f"off switches only source current")
    for g, value in groups.items():
        if not value > zero:
            raise GarbledReading(f"test index {g}: {value:.6g} A is not above the zero reading {zero:.6g} A")

    repeats = []
    for name, start, end in (("zero", zero, readings.zero_end), ("full", full, readings.full_end)):
        if end is not None:
            repeats.append((name, abs(_finite(f"{name}_end", end) - start) / lsb_f))
    for name, moved in repeats:
        if moved > repeat_lsb:
            raise DriftedReading(f"{name} read again at the end moved {moved:.3g} LSB (tolerance {repeat_lsb} LSB)")

    currents = code_currents(groups, zero, rload, rout, units)
    closure = (currents[FULL] - full) / lsb_f
    if abs(closure) > closure_lsb:
        raise DriftedReading(f"the corrected groups sum to {closure:+.3g} LSB off the full-scale reading "
                             f"(tolerance {closure_lsb} LSB; rout {rout:.4g} ohm)")
    dnl, inl = dnl_inl(range(FULL + 1), currents)
    lsb = (currents[FULL] - currents[0]) / FULL
    return Result(currents, dnl, inl, float(lsb), float(closure),
                  max(m for _, m in repeats) if repeats else None)


def figures(result):
    """The printed figures: |INL| and |DNL| maxima (LSB), their codes and signed values, checks."""
    inl_code, inl_value = result.inl_worst
    dnl_code, dnl_value = result.dnl_worst
    out = {"inl_lsb": abs(inl_value), "inl_worst_code": inl_code, "inl_at_worst_lsb": inl_value,
           "dnl_lsb": abs(dnl_value), "dnl_worst_code": dnl_code, "dnl_at_worst_lsb": dnl_value,
           "closure_lsb": result.closure_lsb, "lsb_ua": result.lsb * 1e6}
    if result.repeat_lsb is not None:
        out["repeat_lsb"] = result.repeat_lsb
    return out
