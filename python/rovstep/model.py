"""Cascade model of the attenuator: the core's sections between the coils, for all 16 codes.

Each section and each gap of the line is an ABCD matrix between 50 ohm
ports.  A code picks each section's state from its bit, the chain is
multiplied from rf_in to rf_out, and the product is turned back into S.
"""

from __future__ import annotations

from typing import Sequence

import numpy as np

from . import metrics
from .coils import Gap
from .errors import RovstepError
from .sections import SECTIONS, SectionSet
from .touchstone import N_STATES

Z0 = 50.0
#: The coil model: Q of 15 at 32 GHz, its loss a series resistor fixed at that Q.
COIL_Q = 15.0
COIL_Q_HZ = 32e9


def abcd_from_s(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    """ABCD of 2-port S-parameters (..., 2, 2) referred to ``z0`` on both ports."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if (np.abs(s21) == 0).any():
        raise RovstepError("S21 is zero, the section has no ABCD matrix")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_from_abcd(m: np.ndarray, z0: float = Z0) -> np.ndarray:
    """S-parameters referred to ``z0`` of ABCD matrices (..., 2, 2)."""
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / den
    s12 = 2 * (a * d - b * c) / den
    s21 = 2 / den
    s22 = (-a + b / z0 - c * z0 + d) / den
    return np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)


def series_abcd(z: np.ndarray) -> np.ndarray:
    """ABCD of a series impedance ``z`` (one per frequency)."""
    z = np.asarray(z, dtype=complex)
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def coil_impedance(inductance: float, freqs_hz: np.ndarray) -> np.ndarray:
    """jwL + R, with R = 2 pi 32 GHz L / 15 as in the coil_q15 cell."""
    w = 2 * np.pi * np.asarray(freqs_hz, dtype=float)
    return 1j * w * inductance + 2 * np.pi * COIL_Q_HZ * inductance / COIL_Q


def wire_impedance(inductance: float, freqs_hz: np.ndarray) -> np.ndarray:
    """jwL of the drawn line, lossless."""
    return 1j * 2 * np.pi * np.asarray(freqs_hz, dtype=float) * inductance


def gap_abcd(gap: Gap, freqs_hz: np.ndarray) -> np.ndarray:
    """ABCD of a gap: its coils and wiring in series."""
    z = np.zeros(len(freqs_hz), dtype=complex)
    for element in gap.elements:
        impedance = coil_impedance if element.kind == "coil" else wire_impedance
        z = z + impedance(element.inductance, freqs_hz)
    return series_abcd(z)


def cascade(sections: SectionSet, gaps: Sequence[Gap], freqs_hz: np.ndarray) -> np.ndarray:
    """S of the 16 codes, shape (16, ..., n_freq, 2, 2).

    ``sections`` maps (section, state) to S of shape (..., n_freq, 2, 2);
    leading axes (Monte Carlo samples) broadcast.  The line is gap 0,
    section 0, gap 1, ... section 3, gap 4.
    """
    if len(gaps) != len(SECTIONS) + 1:
        raise RovstepError(f"{len(gaps)} gaps, the line has {len(SECTIONS) + 1}")
    missing = [f"{s.name}/{state}" for s in SECTIONS for state in ("ref", "att")
               if (s.name, state) not in sections]
    if missing:
        raise RovstepError(f"no S-parameters for section {', '.join(missing)}")
    blocks = {key: abcd_from_s(s) for key, s in sections.items()}
    links = [gap_abcd(gap, freqs_hz) for gap in gaps]

    codes = []
    for code in range(N_STATES):
        chain = links[0]
        for section, link in zip(SECTIONS, links[1:]):
            state = "att" if (code >> section.control) & 1 else "ref"
            chain = chain @ blocks[(section.name, state)] @ link
        codes.append(s_from_abcd(chain))
    return np.stack(codes)
