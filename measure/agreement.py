"""The model's INL from a run's own test-mode readings against the same run's ramp (the agreement).

Readings come in the ramp bench's order (benches/stimulus.py): code 0, test indices 0..18, code
255, each as the outp and outn load currents. Test index g steers port g of the model (segment g,
or binary bit g - 15) to outp, every other port and the spare to outn. Each reading sits at its
own output voltage; a port of w units delivers I_sc / (1 + w R_L / Rout) into its 25 ohm side
(model.converter.Converter.transfer), so the ports' own currents are

    P_g     = (ip_g - ip_0) (1 + w_g R_L / Rout)       offset: the outp reading of code 0
    P_spare = in_255 (1 + R_L / Rout)                  at code 255 the spare is alone on outn

and the model builds every code from them with the switching order and weights of the netlists,
gradients off: the structure alone, on this run's own group currents.
"""
import numpy as np

from measure import MeasureError
from model import ModelError
from model.converter import R_LOAD, endpoint_inl_dnl

GROUPS = 19
READINGS = GROUPS + 2


def _block(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (READINGS,):
        raise MeasureError(f"{name}: {values.size} readings, not {READINGS} (code 0, indices 0..18, code 255)")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: a reading is not finite")
    return values


def port_currents(conv, ip, in_, rout_mohm):
    """The ports' own currents (amperes) in the model's port order, from the readings."""
    ip, in_ = _block(ip, "outp readings"), _block(in_, "outn readings")
    if len(conv.ports) != GROUPS + 1:
        raise MeasureError(f"the model has {len(conv.ports)} ports, not {GROUPS} groups and the spare")
    if not rout_mohm > 0:
        raise MeasureError(f"Rout {rout_mohm} Mohm is not positive")
    eps = R_LOAD / (rout_mohm * 1e6)
    groups = (ip[1:GROUPS + 1] - ip[0]) * (1 + conv.weights[:GROUPS] * eps)
    if not np.all(groups > 0):
        raise MeasureError("a test-mode reading does not lie above code 0's")
    spare = in_[-1] * (1 + eps)
    return np.append(groups, spare)


def model_inl(conv, ip, in_, rout_mohm):
    """INL (LSB, codes 0..255) of the differential output the model builds from the readings."""
    try:
        out = conv.transfer(port_currents(conv, ip, in_, rout_mohm), rout_mohm)
        return endpoint_inl_dnl(out)[0]
    except ModelError as error:
        raise MeasureError(f"model: {error}") from None


def inl_difference(model, ramp):
    """Largest |model INL - ramp INL| over the codes."""
    model, ramp = np.asarray(model, dtype=float), np.asarray(ramp, dtype=float)
    if model.shape != ramp.shape or model.size != 256:
        raise MeasureError("the model's and the ramp's INL must both cover codes 0..255")
    return float(np.abs(model - ramp).max())


def segment_spread_pct(conv, ip):
    """sigma / mean (%, n - 1) of the 15 segments' currents read in test mode."""
    ip = _block(ip, "outp readings")
    segments = ip[1:conv.segments + 1] - ip[0]
    return float(100 * segments.std(ddof=1) / segments.mean())
