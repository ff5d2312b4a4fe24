"""Small-signal figures of the 16 attenuator states."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping

import numpy as np
import skrf

from .errors import RovstepError
from .touchstone import FREQ_RTOL, N_STATES, STEP_DB

#: Frequency of the single-frequency figures, in Hz.
CENTRE_HZ = 32e9
#: Codes of the four bits (0.5, 1, 2 and 4 dB).
BIT_CODES = (1, 2, 4, 8)

Figures = list[tuple[str, float]]


@dataclass(frozen=True)
class Worst:
    """A worst value and the frequency (Hz) where it occurs."""

    value: float
    freq_hz: float


@dataclass(frozen=True)
class ReturnLoss:
    """The smallest return loss (dB) and where it occurs."""

    value_db: float
    code: int
    port: int
    freq_hz: float


@dataclass(frozen=True)
class BitStep:
    """Step (dB) and insertion-phase difference (degrees) of one bit against code 0."""

    code: int
    step_db: float
    phase_deg: float


@dataclass(frozen=True)
class SParamFigures:
    """All small-signal figures of a state set."""

    rms_amp_err: Worst
    rms_phase_err: Worst
    ref_il_db: float
    return_loss: ReturnLoss
    bits: tuple[BitStep, ...]

    def figures(self) -> Figures:
        """Return the figures as ``(name, value)`` pairs in print order; frequencies in GHz."""
        out: Figures = [
            ("rms_amp_err_db", self.rms_amp_err.value),
            ("rms_amp_err_ghz", self.rms_amp_err.freq_hz / 1e9),
            ("rms_phase_err_deg", self.rms_phase_err.value),
            ("rms_phase_err_ghz", self.rms_phase_err.freq_hz / 1e9),
            ("ref_il_db", self.ref_il_db),
            ("return_loss_db", self.return_loss.value_db),
            ("return_loss_ghz", self.return_loss.freq_hz / 1e9),
        ]
        for bit in self.bits:
            out.append((f"step_code{bit.code}_db", bit.step_db))
            out.append((f"phase_code{bit.code}_deg", bit.phase_deg))
        return out


def stack_states(states: Mapping[int, skrf.Network],
                 n_states: int = N_STATES) -> tuple[np.ndarray, np.ndarray]:
    """Return the common frequency grid (Hz) and S of shape (n_states, n_freq, 2, 2) in code order.

    Raises :class:`RovstepError` unless ``states`` holds exactly the codes 0
    to ``n_states - 1``, each a 2-port on the same frequency grid.
    """
    codes = set(states)
    if codes != set(range(n_states)):
        missing = sorted(set(range(n_states)) - codes)
        extra = sorted(codes - set(range(n_states)), key=repr)
        raise RovstepError(
            f"state set must hold codes 0 to {n_states - 1}; missing {missing}, extra {extra}")
    freqs = np.asarray(states[0].f, dtype=float)
    s = []
    for code in range(n_states):
        network = states[code]
        if network.nports != 2:
            raise RovstepError(f"state {code}: {network.nports} ports, expected 2")
        if network.f.shape != freqs.shape or not np.allclose(
            network.f, freqs, rtol=FREQ_RTOL, atol=0.0
        ):
            raise RovstepError(f"state {code}: frequency grid differs from that of state 0")
        s.append(np.asarray(network.s, dtype=complex))
    s_all = np.stack(s)
    if not np.isfinite(s_all).all():
        raise RovstepError("state set holds non-finite S-parameters")
    return freqs, s_all


def _db20(x: np.ndarray, what: str) -> np.ndarray:
    """Return 20 log10|x|, raising if any magnitude is zero."""
    mag = np.abs(x)
    if (mag <= 0).any():
        raise RovstepError(f"{what} is zero, its level in dB is undefined")
    return 20 * np.log10(mag)


def insertion_loss_db(s: np.ndarray) -> np.ndarray:
    """Return -20 log10|S21| of shape (states, n_freq)."""
    return -_db20(s[:, :, 1, 0], "S21")


def amplitude_error_db(s: np.ndarray) -> np.ndarray:
    """Return the amplitude error of codes 1..15, shape (15, n_freq), in dB."""
    il = insertion_loss_db(s)
    codes = np.arange(1, N_STATES)[:, None]
    return (il[1:] - il[0]) - STEP_DB * codes


def phase_error_deg(s: np.ndarray, step_deg: float = 0.0) -> np.ndarray:
    """Return each code's insertion phase against code 0 less its ideal, in degrees.

    Code k ideally shifts by ``step_deg * k`` (0 for the attenuator, -11.25 for
    the phase shifter's lag); the error is wrapped to (-180, 180].  Shape
    (states - 1, n_freq), codes 1 and up.
    """
    s21 = s[:, :, 1, 0]
    codes = np.arange(1, len(s21))[:, None]
    return np.angle(s21[1:] / s21[0] * np.exp(-1j * np.deg2rad(step_deg) * codes), deg=True)


def rms_over_states(errors: np.ndarray) -> np.ndarray:
    """Return the RMS over the states (axis 0): sqrt(sum of squares / number of states)."""
    return np.sqrt(np.mean(np.square(errors), axis=0))


def worst_rms(errors: np.ndarray, freqs_hz: np.ndarray) -> Worst:
    """Return the largest per-frequency RMS of ``errors`` (states x frequencies) and where."""
    rms = rms_over_states(errors)
    i = int(np.argmax(rms))
    return Worst(float(rms[i]), float(freqs_hz[i]))


def worst_return_loss(s: np.ndarray, freqs_hz: np.ndarray) -> ReturnLoss:
    """Return the smallest of -20 log10|S11| and -20 log10|S22| over states, ports, frequencies."""
    gamma = np.stack([s[:, :, 0, 0], s[:, :, 1, 1]], axis=1)  # (states, port, n_freq)
    mag = np.abs(gamma)
    with np.errstate(divide="ignore"):
        rl = -20 * np.log10(mag)  # a perfect match gives +inf, never the smallest unless all are
    code, port, i = np.unravel_index(int(np.argmin(rl)), rl.shape)
    return ReturnLoss(float(rl[code, port, i]), int(code), int(port) + 1, float(freqs_hz[i]))


def grid_index(freqs_hz: np.ndarray, at_hz: float) -> int:
    """Return the index of the grid point equal to ``at_hz`` (no interpolation)."""
    hits = np.flatnonzero(np.isclose(freqs_hz, at_hz, rtol=FREQ_RTOL, atol=0.0))
    if len(hits) != 1:
        raise RovstepError(f"{at_hz / 1e9:g} GHz is not a point of the frequency grid")
    return int(hits[0])


def bit_steps(s: np.ndarray, freqs_hz: np.ndarray, at_hz: float = CENTRE_HZ) -> tuple[BitStep, ...]:
    """Return step (IL_k - IL_0, dB) and angle(S21_k / S21_0) (degrees) of codes 1, 2, 4, 8."""
    i = grid_index(freqs_hz, at_hz)
    il = insertion_loss_db(s)[:, i]
    s21 = s[:, i, 1, 0]
    return tuple(
        BitStep(code, float(il[code] - il[0]), float(np.angle(s21[code] / s21[0], deg=True)))
        for code in BIT_CODES
    )


def state_figures(freqs: np.ndarray, s: np.ndarray, at_hz: float = CENTRE_HZ) -> SParamFigures:
    """Compute every small-signal figure of S of shape (16, n_freq, 2, 2) in code order."""
    i = grid_index(freqs, at_hz)
    return SParamFigures(
        rms_amp_err=worst_rms(amplitude_error_db(s), freqs),
        rms_phase_err=worst_rms(phase_error_deg(s), freqs),
        ref_il_db=float(insertion_loss_db(s)[0, i]),
        return_loss=worst_return_loss(s, freqs),
        bits=bit_steps(s, freqs, at_hz),
    )


def sparam_figures(states: Mapping[int, skrf.Network], at_hz: float = CENTRE_HZ) -> SParamFigures:
    """Compute every small-signal figure of a 16-state set ``{code: Network}``."""
    freqs, s = stack_states(states)
    return state_figures(freqs, s, at_hz)
