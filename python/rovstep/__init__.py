"""Post-processing of the rovstep benches."""

from .errors import BenchError, EnvelopeError, RovstepError, TableError, TouchstoneError

__version__ = "0.1.0"

__all__ = [
    "BenchError",
    "EnvelopeError",
    "RovstepError",
    "TableError",
    "TouchstoneError",
    "__version__",
]
