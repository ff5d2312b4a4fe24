"""Reading of ngspice wrdata tables."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence, Union

import numpy as np

from .errors import TableError
from .files import read_text

PathLike = Union[str, Path]


@dataclass(frozen=True)
class Table:
    """A ``wrdata`` table: the names of its columns and its data, one column per name."""

    path: Path
    names: tuple[str, ...]
    data: np.ndarray

    @property
    def time(self) -> np.ndarray:
        """The scale column, in seconds."""
        return self.data[:, 0]

    def column(self, index: int) -> np.ndarray:
        """Return column ``index`` (0 is time)."""
        return self.data[:, index]


def read_table(path: PathLike, columns: Sequence[str]) -> Table:
    """Read a ``wrdata`` table expected to hold ``columns`` (the first being ``time``).

    Checks: the file exists and is text ending in a line break; its first
    line holds exactly ``len(columns)`` names, the first ``time``; every
    other line holds exactly that many finite numbers; there are at least 2
    rows and time increases strictly.

    Raises :class:`TableError` naming the file on any failed check.
    """
    path = Path(path)
    expected = ", ".join(columns)
    text = read_text(path, TableError)
    lines = text.splitlines()

    names = tuple(lines[0].split())
    if len(names) != len(columns):
        raise TableError(
            f"{path}: line 1 holds {len(names)} column name(s), "
            f"expected {len(columns)} ({expected})"
        )
    if names[0].lower() != "time":
        raise TableError(
            f"{path}: line 1: first column is {names[0]!r}, expected 'time' "
            "(the table must be written with wr_vecnames and wr_singlescale)"
        )

    data = _numbers(path, lines, len(columns), f"({expected})", "time")
    return Table(path, names, data)


def _numbers(path: Path, lines: list[str], count: int, what: str, scale: str) -> np.ndarray:
    """Data rows after the header line: ``count`` finite numbers each, scale increasing."""
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != count:
            raise TableError(f"{path}: line {lineno}: {len(tokens)} numbers, expected {count} {what}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise TableError(f"{path}: line {lineno}: {bad!r} is not a number") from None
        if not np.isfinite(row).all():
            raise TableError(f"{path}: line {lineno}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise TableError(f"{path}: {len(rows)} data row(s), at least 2 are needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if not (steps > 0).all():
        i = int(np.argmin(steps > 0))
        raise TableError(f"{path}: line {i + 3}: {scale} does not increase")
    return data


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


@dataclass(frozen=True)
class SweepTable:
    """A ``wrdata`` table of complex vectors from an ``sp`` or ``ac`` sweep."""

    path: Path
    freqs: np.ndarray
    vectors: dict[str, np.ndarray]


def read_sweep_table(path: PathLike, vectors: Sequence[str]) -> SweepTable:
    """Read a ``wrdata`` table of complex ``vectors`` over frequency.

    ngspice writes the scale column ``frequency`` once and each complex
    vector as two columns (real, imaginary) under its name twice.  Checks:
    that header exactly, every row with that many finite numbers, at least 2
    rows, and frequency increasing strictly.

    Raises :class:`TableError` naming the file on any failed check.
    """
    path = Path(path)
    expected = ("frequency",) + tuple(name for name in vectors for _ in range(2))
    text = read_text(path, TableError)
    lines = text.splitlines()

    names = tuple(name.lower() for name in lines[0].split())
    if names != tuple(name.lower() for name in expected):
        raise TableError(
            f"{path}: line 1 names {len(names)} column(s); expected 'frequency' and the complex "
            f"vectors {', '.join(vectors)} (written with wr_vecnames and wr_singlescale)"
        )

    data = _numbers(path, lines, len(expected),
                    "(frequency and real and imaginary parts): the row is cut short or the table "
                    "holds other vectors", "frequency")
    columns = {
        name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(vectors)
    }
    return SweepTable(path, data[:, 0], columns)
