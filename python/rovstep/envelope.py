"""Cycle-by-cycle I/Q demodulation of a sampled carrier."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import EnvelopeError

#: Fraction of a carrier period within which a time counts as on a cycle boundary.
_BOUNDARY_TOL = 1e-6


@dataclass(frozen=True)
class Level:
    """Mean peak amplitude over whole cycles of a window, in volts and in dB (re 1 V).

    ``phase_deg`` is the angle of the mean complex amplitude, referred to t = 0.
    """

    amplitude: float
    db: float
    cycles: int
    phase_deg: float


@dataclass(frozen=True)
class Envelope:
    """Complex amplitude of each whole carrier cycle of a sampled record.

    ``t_end[i]`` is the end of cycle ``i`` in seconds and ``amp[i]`` its
    complex amplitude in volts (peak), phase referred to t = 0.
    """

    freq_hz: float
    t_end: np.ndarray
    amp: np.ndarray

    @property
    def period(self) -> float:
        """Carrier period in seconds."""
        return 1.0 / self.freq_hz

    @property
    def t_start(self) -> np.ndarray:
        """Start of each cycle in seconds."""
        return self.t_end - self.period

    def within(self, t0: float, t1: float) -> "Envelope":
        """The cycles that end after ``t0`` and by ``t1``."""
        tol = _BOUNDARY_TOL * self.period
        keep = (self.t_end > t0 + tol) & (self.t_end <= t1 + tol)
        return Envelope(self.freq_hz, self.t_end[keep], self.amp[keep])

    def level(self, t0: float, t1: float) -> Level:
        """Return the mean of |amplitude| over the whole cycles inside ``[t0, t1]``.

        Raises :class:`EnvelopeError` if the window holds fewer than 2 whole
        cycles or no carrier at all.
        """
        tol = _BOUNDARY_TOL * self.period
        inside = (self.t_start >= t0 - tol) & (self.t_end <= t1 + tol)
        count = int(np.count_nonzero(inside))
        if count < 2:
            raise EnvelopeError(
                f"window {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns holds {count} whole carrier "
                f"cycle(s) of {self.freq_hz / 1e9:g} GHz; at least 2 are needed"
            )
        amplitude = float(np.mean(np.abs(self.amp[inside])))
        if not amplitude > 0:
            raise EnvelopeError(
                f"window {t0 * 1e9:.6g} to {t1 * 1e9:.6g} ns holds no carrier, "
                "its level is undefined"
            )
        phase = float(np.angle(np.mean(self.amp[inside]), deg=True))
        return Level(amplitude, 20 * np.log10(amplitude), count, phase)

    def settling_time(self, t_start: float, final_db: float, tol_db: float = 0.2,
                      final_phase_deg: float | None = None, tol_deg: float = 2.0) -> float:
        """Return the settling time in seconds after ``t_start``.

        It is the end of the last cycle ending after ``t_start`` whose level
        lies more than ``tol_db`` from ``final_db`` (dB re 1 V peak), or, when
        ``final_phase_deg`` is given, whose phase lies more than ``tol_deg``
        from it, minus ``t_start``; 0 if no such cycle exists.  A cycle that
        straddles ``t_start`` counts as after it.

        Raises :class:`EnvelopeError` if no cycle ends after ``t_start`` or
        if the last cycle of the record is still outside the band (the
        envelope never settles).
        """
        if not tol_db > 0:
            raise EnvelopeError(f"settling band must be positive, got {tol_db} dB")
        after = self.t_end > t_start + _BOUNDARY_TOL * self.period
        if not after.any():
            raise EnvelopeError(f"no whole carrier cycle ends after {t_start * 1e9:.6g} ns")
        t_end = self.t_end[after]
        if final_phase_deg is not None and not tol_deg > 0:
            raise EnvelopeError(f"phase band must be positive, got {tol_deg} deg")
        amp = self.amp[after]
        with np.errstate(divide="ignore"):
            deviation = np.abs(20 * np.log10(np.abs(amp)) - final_db)
        settled = deviation <= tol_db
        if final_phase_deg is not None:
            turn = np.abs(np.angle(amp * np.exp(-1j * np.deg2rad(final_phase_deg)), deg=True))
            settled &= turn <= tol_deg
        outside = np.flatnonzero(~settled)
        if len(outside) == 0:
            return 0.0
        if outside[-1] == len(t_end) - 1:
            band = f"{tol_db:g} dB of {final_db:.4g} dB"
            if final_phase_deg is not None:
                band += f" and {tol_deg:g} deg of {final_phase_deg:.4g} deg"
            raise EnvelopeError(
                f"envelope never settles within {band}: the last cycle, ending at "
                f"{t_end[-1] * 1e9:.6g} ns, is {deviation[-1]:.4g} dB away"
                + (f" and {turn[-1]:.4g} deg off" if final_phase_deg is not None else "")
            )
        return float(t_end[outside[-1]] - t_start)


def _check_samples(t: np.ndarray, v: np.ndarray) -> None:
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise EnvelopeError("time and voltage must be 1-D arrays of equal length")
    if len(t) < 2:
        raise EnvelopeError("at least 2 samples are needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise EnvelopeError("samples must be finite")
    if not (np.diff(t) > 0).all():
        raise EnvelopeError("time must increase strictly")


def demodulate(t, v, freq_hz: float) -> Envelope:
    """Demodulate ``v(t)`` at carrier ``freq_hz`` into one complex amplitude per whole cycle.

    Cycles are ``[n/f, (n+1)/f]`` for every integer ``n`` whose cycle lies
    wholly inside the record; each is time-stamped at its end.  See the
    module docstring for the integration method.  A record shorter than one
    cycle gives an empty envelope.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_samples(t, v)
    if not (np.isfinite(freq_hz) and freq_hz > 0):
        raise EnvelopeError(f"carrier frequency must be positive, got {freq_hz}")
    first = int(np.ceil(t[0] * freq_hz - _BOUNDARY_TOL))
    last = int(np.floor(t[-1] * freq_hz + _BOUNDARY_TOL))
    if last <= first:
        return Envelope(float(freq_hz), np.empty(0), np.empty(0, dtype=complex))
    bounds = np.clip(np.arange(first, last + 1) / freq_hz, t[0], t[-1])
    t_all = np.union1d(t, bounds)
    v_all = np.interp(t_all, t, v)
    y = v_all * np.exp(-2j * np.pi * freq_hz * t_all)
    steps = 0.5 * (y[1:] + y[:-1]) * np.diff(t_all)
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    at = np.searchsorted(t_all, bounds)
    amp = 2 * (cumulative[at[1:]] - cumulative[at[:-1]]) / np.diff(bounds)
    return Envelope(float(freq_hz), bounds[1:].copy(), amp)


def without_baseband(t, v, freq_hz: float) -> np.ndarray:
    """Return ``v`` less its mean over the carrier period centred on each sample.

    A whole period of the carrier averages to zero, so the moving mean is the
    baseband alone, exactly so where the baseband is linear over a period.
    Within one cycle a baseband ramp of size d reads as d / pi of carrier
    amplitude, so a kick at the output from the switches' gate charge would
    read as carrier. Within half a period of either end of the record the
    period is moved inside the record.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_samples(t, v)
    if not (np.isfinite(freq_hz) and freq_hz > 0):
        raise EnvelopeError(f"carrier frequency must be positive, got {freq_hz}")
    period = 1.0 / freq_hz
    if t[-1] - t[0] < period:
        raise EnvelopeError(
            f"record of {(t[-1] - t[0]) * 1e9:.6g} ns is shorter than one carrier period"
        )
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    start = np.clip(t - period / 2, t[0], t[-1] - period)
    mean = (np.interp(start + period, t, area) - np.interp(start, t, area)) / period
    return v - mean


def level(t, v, freq_hz: float, t0: float, t1: float) -> Level:
    """Return the level of ``v(t)`` at carrier ``freq_hz`` over the whole cycles in ``[t0, t1]``."""
    return demodulate(t, v, freq_hz).level(t0, t1)


def settling_time(
    t, v, freq_hz: float, t_start: float, final_db: float, tol_db: float = 0.2
) -> float:
    """Return the settling time of ``v(t)`` after ``t_start`` to ``tol_db`` of ``final_db``."""
    return demodulate(t, v, freq_hz).settling_time(t_start, final_db, tol_db)
