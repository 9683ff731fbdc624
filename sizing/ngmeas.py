"""One measurement from an ngspice run's `name = value` lines, read strictly."""
import math


def measured(found, key):
    """The value of one measurement from {name: [value text, ...]}; raises ValueError when it is
    missing, reported twice, unparsed or not finite."""
    texts = found.get(key)
    if not texts:
        raise ValueError(f"measurement {key} is missing from the run")
    if len(texts) > 1:
        raise ValueError(f"measurement {key} is reported {len(texts)} times: {texts}")
    try:
        value = float(texts[0])
    except ValueError:
        raise ValueError(f"measurement {key} = {texts[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"measurement {key} = {texts[0]!r} is not a finite number")
    return value
