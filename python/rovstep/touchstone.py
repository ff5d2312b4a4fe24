"""Strict reading of the state Touchstone files."""

from __future__ import annotations

import re
from pathlib import Path
from typing import Union

import numpy as np
import skrf

from .errors import TouchstoneError
from .files import read_text

PathLike = Union[str, Path]

#: Number of attenuator states; code 0 is the reference state.
N_STATES = 16
#: Nominal attenuation added by each code step, in dB.
STEP_DB = 0.5
#: Relative tolerance when comparing frequencies with the expected grid.
FREQ_RTOL = 1e-9
#: Option line tokens written by ngspice ``wrs2p`` (compared case-insensitively).
OPTION_TOKENS = ("hz", "s", "ri", "r", "50")
#: Numbers on one data row of a 2-port version 1 file: frequency and 4 complex values.
ROW_NUMBERS = 9

_STATE_NAME = re.compile(r"code_(\d\d)\.s2p")


def default_grid() -> np.ndarray:
    """Return the expected frequency grid in Hz: 31 to 33 GHz, 0.1 GHz apart (21 points)."""
    return (310 + np.arange(21)) * 1e8


def state_file_name(code: int) -> str:
    """Return the file name of state ``code`` (``code_07.s2p`` for 7)."""
    return f"code_{code:02d}.s2p"


def _parse(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Parse ``path`` strictly; return frequencies (Hz) and S-parameters of shape (n, 2, 2)."""
    text = read_text(path, TouchstoneError)

    option_seen = False
    rows: list[list[float]] = []
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option_seen:
                raise TouchstoneError(f"{path}: line {lineno}: a second option line")
            if rows:
                raise TouchstoneError(f"{path}: line {lineno}: option line after the data")
            tokens = tuple(token.lower() for token in line[1:].split())
            if tokens != OPTION_TOKENS:
                raise TouchstoneError(
                    f"{path}: line {lineno}: option line {line!r} is not '# Hz S RI R 50'"
                )
            option_seen = True
            continue
        if line.startswith("["):
            raise TouchstoneError(
                f"{path}: line {lineno}: keyword {line.split()[0]!r}: only Touchstone version 1 "
                "files are read"
            )
        if not option_seen:
            raise TouchstoneError(f"{path}: line {lineno}: data before the option line")
        tokens = line.split()
        if len(tokens) != ROW_NUMBERS:
            raise TouchstoneError(
                f"{path}: line {lineno}: {len(tokens)} numbers, expected {ROW_NUMBERS} "
                "(frequency and 4 complex S-parameters of a 2-port): the row is cut short "
                "or the file is not a 2-port file"
            )
        values = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise TouchstoneError(
                    f"{path}: line {lineno}: {token!r} is not a number"
                ) from None
            if not np.isfinite(value):
                raise TouchstoneError(f"{path}: line {lineno}: {token!r} is not finite")
            values.append(value)
        rows.append(values)

    if not option_seen:
        raise TouchstoneError(f"{path}: no option line '# Hz S RI R 50'")
    if not rows:
        raise TouchstoneError(f"{path}: no data rows")

    data = np.array(rows)
    freqs = data[:, 0]
    pairs = data[:, 1::2] + 1j * data[:, 2::2]  # S11, S21, S12, S22
    s = np.empty((len(rows), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[:, 0]
    s[:, 1, 0] = pairs[:, 1]
    s[:, 0, 1] = pairs[:, 2]
    s[:, 1, 1] = pairs[:, 3]
    return freqs, s


def _check_grid(path: Path, freqs: np.ndarray, expected: np.ndarray) -> None:
    """Raise unless ``freqs`` equals ``expected`` point by point within :data:`FREQ_RTOL`."""
    if len(freqs) != len(expected):
        raise TouchstoneError(
            f"{path}: {len(freqs)} frequency rows, expected {len(expected)} "
            f"({expected[0] / 1e9:g} to {expected[-1] / 1e9:g} GHz): "
            "the file is truncated or holds another sweep"
        )
    close = np.isclose(freqs, expected, rtol=FREQ_RTOL, atol=0.0)
    if not close.all():
        i = int(np.argmin(close))
        raise TouchstoneError(
            f"{path}: data row {i + 1}: frequency {freqs[i]:.9g} Hz, expected {expected[i]:.9g} Hz"
        )


def read_touchstone(path: PathLike, freqs_hz: np.ndarray | None = None) -> skrf.Network:
    """Read one 2-port Touchstone file and check it strictly.

    Parameters
    ----------
    path:
        A ``.s2p`` file in the ngspice ``wrs2p`` format (``# Hz S RI R 50``).
    freqs_hz:
        The expected frequency grid in Hz; default :func:`default_grid`.

    Returns
    -------
    skrf.Network
        The network as read by scikit-rf, checked against the strict parse.

    Raises
    ------
    TouchstoneError
        If the file is missing, not a 2-port file, truncated or garbled, if a
        value is not finite, or if the frequency grid differs from the
        expected one.  The message names the file.
    """
    path = Path(path)
    expected = default_grid() if freqs_hz is None else np.asarray(freqs_hz, dtype=float)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(
            f"{path}: not a 2-port Touchstone file (extension {path.suffix!r}, expected '.s2p')"
        )
    freqs, s = _parse(path)
    _check_grid(path, freqs, expected)

    network = skrf.Network()
    try:
        network.read_touchstone(str(path))
    except Exception as exc:  # scikit-rf raises many kinds; report all the same way
        raise TouchstoneError(f"{path}: scikit-rf cannot read it: {exc}") from exc
    if network.nports != 2:
        raise TouchstoneError(f"{path}: scikit-rf reads {network.nports} ports, expected 2")
    if network.f.shape != freqs.shape or not np.allclose(network.f, freqs, rtol=1e-12, atol=0.0):
        raise TouchstoneError(f"{path}: scikit-rf reads other frequencies than the file holds")
    if not np.allclose(network.s, s, rtol=1e-12, atol=1e-15):
        raise TouchstoneError(f"{path}: scikit-rf reads other S-parameters than the file holds")
    if not np.allclose(network.z0, 50.0, rtol=0.0, atol=1e-12):
        raise TouchstoneError(f"{path}: scikit-rf reads a reference impedance other than 50 ohm")
    return network


def write_touchstone(path: PathLike, freqs_hz: np.ndarray, s: np.ndarray, title: str) -> Path:
    """Write a 2-port Touchstone version 1 file in the layout of ngspice ``wrs2p``.

    ``s`` has shape (n, 2, 2); rows hold S11, S21, S12, S22 as real and
    imaginary parts.  ``title`` goes into the first comment line.
    """
    path = Path(path)
    freqs_hz = np.asarray(freqs_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(freqs_hz), 2, 2):
        raise TouchstoneError(f"{path}: S of shape {s.shape} is not {len(freqs_hz)} 2-port rows")
    if not np.isfinite(s).all():
        raise TouchstoneError(f"{path}: S-parameters are not finite")
    lines = [f"!{title}", "# Hz S RI R 50"]
    for f, m in zip(freqs_hz, s):
        values = [f]
        for z in (m[0, 0], m[1, 0], m[0, 1], m[1, 1]):
            values += [z.real, z.imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def read_state_set(folder: PathLike, freqs_hz: np.ndarray | None = None,
                   n_states: int = N_STATES) -> dict[int, skrf.Network]:
    """Read the state files ``code_00.s2p`` ... of ``folder``, one per code below ``n_states``.

    Each file is keyed by the code parsed from its name, never by the order in
    which the folder lists it.  Other files in the folder are not state files
    and are left alone, but any name starting with ``code_`` must be one of
    the state names.  rovstep has 16 states, rovphase 32.

    Returns
    -------
    dict
        ``{code: skrf.Network}`` for codes 0 to ``n_states - 1``, in code order.

    Raises
    ------
    TouchstoneError
        If the folder is missing, a state file is missing, a ``code_*`` file
        is not one of the state names, or any file fails
        :func:`read_touchstone`.  The message names the file.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise TouchstoneError(f"{folder}: no such folder")
    found: dict[int, Path] = {}
    for entry in folder.iterdir():
        if not entry.name.lower().startswith("code_"):
            continue
        match = _STATE_NAME.fullmatch(entry.name)
        if match is None or int(match.group(1)) >= n_states:
            raise TouchstoneError(
                f"{entry}: unexpected state file; the states are {state_file_name(0)} to "
                f"{state_file_name(n_states - 1)}"
            )
        found[int(match.group(1))] = entry
    missing = [state_file_name(code) for code in range(n_states) if code not in found]
    if missing:
        raise TouchstoneError(f"{folder}: missing state file(s) {', '.join(missing)}")
    return {code: read_touchstone(found[code], freqs_hz) for code in range(n_states)}
