"""Reading of the text files that the benches write."""

from __future__ import annotations

from pathlib import Path

from .errors import RovstepError


def read_text(path: Path, error: type[RovstepError]) -> str:
    """Return the whole of an ASCII file that must end with a line break, else raise ``error``."""
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as exc:
        raise error(f"{path}: not a text file ({exc.reason} at byte {exc.start})") from exc
    except OSError as exc:
        raise error(f"{path}: cannot be read: {exc.strerror or exc}") from exc
    if not text:
        raise error(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise error(f"{path}: file does not end with a line break, it was cut short")
    return text
