"""Small-signal figures of the 32 phase-shifter states (rovphase)."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping

import numpy as np
import skrf

from .metrics import (CENTRE_HZ, Figures, ReturnLoss, Worst, grid_index, insertion_loss_db,
                      phase_error_deg, stack_states, worst_return_loss, worst_rms)

#: Number of phase-shifter states; code 0 is the reference state.
N_CODES = 32
#: Ideal shift of one code, degrees (a lag).
STEP_DEG = -11.25
#: Codes of the five bits (11.25, 22.5, 45, 90 and 180 deg).
BIT_CODES = (1, 2, 4, 8, 16)


@dataclass(frozen=True)
class BitShift:
    """One bit's phase step against code 0 and its error, and its amplitude difference, at 32 GHz."""

    code: int
    step_deg: float
    error_deg: float
    amp_diff_db: float


@dataclass(frozen=True)
class PhaseFigures:
    """All small-signal figures of the 32 states."""

    rms_phase_err: Worst
    rms_amp_err: Worst
    mean_il_db: float
    return_loss: ReturnLoss
    bits: tuple[BitShift, ...]

    def figures(self) -> Figures:
        """Return the figures as ``(name, value)`` pairs in print order; frequencies in GHz."""
        out: Figures = [
            ("rms_phase_err_deg", self.rms_phase_err.value),
            ("rms_phase_err_ghz", self.rms_phase_err.freq_hz / 1e9),
            ("rms_amp_err_db", self.rms_amp_err.value),
            ("rms_amp_err_ghz", self.rms_amp_err.freq_hz / 1e9),
            ("mean_il_db", self.mean_il_db),
            ("return_loss_db", self.return_loss.value_db),
            ("return_loss_ghz", self.return_loss.freq_hz / 1e9),
        ]
        for bit in self.bits:
            out.append((f"step_code{bit.code}_deg", bit.step_deg))
            out.append((f"error_code{bit.code}_deg", bit.error_deg))
            out.append((f"amp_diff_code{bit.code}_db", bit.amp_diff_db))
        return out


def amplitude_spread_db(s: np.ndarray) -> np.ndarray:
    """Return each code's |S21| in dB less the mean over the codes, shape (codes, n_freq)."""
    gain = -insertion_loss_db(s)
    return gain - np.mean(gain, axis=0)


def bit_shifts(s: np.ndarray, freqs_hz: np.ndarray, at_hz: float = CENTRE_HZ) -> tuple[BitShift, ...]:
    """Return each bit's step angle(S21_k / S21_0), its error and |S21_k| / |S21_0| in dB."""
    i = grid_index(freqs_hz, at_hz)
    s21 = s[:, i, 1, 0]
    gain = -insertion_loss_db(s)[:, i]
    errors = phase_error_deg(s, STEP_DEG)[:, i]
    return tuple(
        BitShift(code, float(np.angle(s21[code] / s21[0], deg=True)), float(errors[code - 1]),
                 float(gain[code] - gain[0]))
        for code in BIT_CODES
    )


def state_figures(freqs: np.ndarray, s: np.ndarray, at_hz: float = CENTRE_HZ) -> PhaseFigures:
    """Compute every small-signal figure of S of shape (32, n_freq, 2, 2) in code order."""
    i = grid_index(freqs, at_hz)
    return PhaseFigures(
        rms_phase_err=worst_rms(phase_error_deg(s, STEP_DEG), freqs),
        rms_amp_err=worst_rms(amplitude_spread_db(s), freqs),
        mean_il_db=float(np.mean(insertion_loss_db(s)[:, i])),
        return_loss=worst_return_loss(s, freqs),
        bits=bit_shifts(s, freqs, at_hz),
    )


def phase_figures(states: Mapping[int, skrf.Network], at_hz: float = CENTRE_HZ) -> PhaseFigures:
    """Compute every small-signal figure of a 32-state set ``{code: Network}``."""
    freqs, s = stack_states(states, N_CODES)
    return state_figures(freqs, s, at_hz)
