"""Errors raised by the meerkat measurement code."""


class RawFileError(ValueError):
    """An ngspice raw file that cannot be read in full."""

    def __init__(self, path, fault):
        self.path = str(path)
        self.fault = fault
        super().__init__(f"{self.path}: {fault}")


class MeasurementError(ValueError):
    """A figure that cannot be taken from the data given."""
