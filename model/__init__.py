"""The converter's model: unit currents from block figures, static transfer, yield, spectrum."""


class ModelError(Exception):
    """A block figure, a netlist or a draw that the model can't use."""
