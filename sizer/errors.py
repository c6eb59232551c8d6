# ==============================================================================
# errors.py
# Error classes of the sizer
# ==============================================================================


class SizerError(Exception):
    """A request or a table that the sizer can't serve."""


class TableError(SizerError):
    """A table that is missing, truncated or corrupt."""


class CornerError(TableError):
    """A table or fit made at another corner than the one asked for."""


class RangeError(SizerError):
    """A query outside the range of the tables."""


class SimulationError(SizerError):
    """An ngspice run that failed or wrote no usable result."""
