"""The converters' netlists read once for the model, the measurements and the production test."""


class NetlistError(ValueError):
    """A netlist that is missing, or that can't be read as the converter's."""
