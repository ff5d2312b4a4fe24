"""Errors of the rovstep post-processing."""


class RovstepError(ValueError):
    """Base class of every error raised by the rovstep post-processing."""


class TouchstoneError(RovstepError):
    """A Touchstone file or a folder of state files is missing, truncated or garbled."""


class TableError(RovstepError):
    """An ngspice ``wrdata`` table is missing, truncated or garbled."""


class EnvelopeError(RovstepError):
    """A sampled carrier does not allow the requested envelope measurement."""


class BenchError(RovstepError):
    """A bench record was read but its figures cannot be computed or a bench check failed."""
