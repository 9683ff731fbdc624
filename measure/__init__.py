"""Measurements of the converter's benches: waveform reading, edges, DNL/INL, settling, glitch.

Product code with its own tests (tests/test_measure_*.py). Every function raises
MeasureError on a missing, garbled or out-of-range input: a figure that can't be measured is
never printed as a pass or a zero.
"""


class MeasureError(Exception):
    """A waveform or a code sequence that can't be measured."""
