"""Measurement code called by the meerkat-drive testbench post-steps."""

from .errors import MeasurementError, RawFileError
from .raw import RawData, read_raw, read_raw_plots

__all__ = ["MeasurementError", "RawData", "RawFileError", "read_raw", "read_raw_plots"]
