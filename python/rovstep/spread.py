"""Mismatch spread of the cascade model and its Monte Carlo yield.

Each section in each state gets a sigma of its transmission in dB and in
degrees at every frequency, from transistor mismatch samples of the
sections, and each section a correlation of those four deviations (both
states, amplitude and phase).  A model sample scales S21 and S12 of every
section and state by a normal draw with those sigmas and that correlation,
held across frequency, and cascades the line for the 16 codes.  Sections
are drawn independently of each other.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence, Union

import numpy as np

from . import metrics
from .coils import Gap
from .errors import RovstepError
from .model import cascade
from .sections import SECTIONS, STATES, SectionSet
from .touchstone import N_STATES

PathLike = Union[str, Path]

#: Model samples cascaded at once, to bound memory.
CHUNK = 1000


@dataclass(frozen=True)
class Sigma:
    """Standard deviation of one section's transmission over the mismatch samples."""

    db: np.ndarray
    deg: np.ndarray


def keys() -> list[tuple[str, str]]:
    """Every (section, state), in the order the draws are taken."""
    return [(section.name, state) for section in SECTIONS for state in STATES]


@dataclass(frozen=True)
class Spread:
    """Sigmas per section and state, and per section the correlation of its deviations.

    ``correlation[section]`` is 4 x 4 over (ref dB, ref deg, att dB, att deg).
    """

    sigma: dict[tuple[str, str], Sigma]
    correlation: dict[str, np.ndarray]


def _deviations(samples: Sequence[SectionSet], key: tuple[str, str]) -> tuple[np.ndarray, np.ndarray]:
    """Deviation of |S21| in dB and of its phase in degrees from the sample mean: (K, n_freq) each."""
    s21 = np.stack([sample[key][:, 1, 0] for sample in samples])
    mean = s21.mean(axis=0)
    db = 20 * np.log10(np.abs(s21))
    return db - db.mean(axis=0), np.angle(s21 / mean, deg=True)


def estimate(samples: Sequence[SectionSet]) -> Spread:
    """Sigmas and correlations of transistor mismatch samples of the sections."""
    if len(samples) < 3:
        raise RovstepError(f"{len(samples)} mismatch sample(s), at least 3 are needed for a spread")
    sigma, correlation = {}, {}
    for section in SECTIONS:
        scores = []
        for state in STATES:
            db, deg = _deviations(samples, (section.name, state))
            value = Sigma(db=np.std(db, axis=0, ddof=1), deg=np.std(deg, axis=0, ddof=1))
            sigma[(section.name, state)] = value
            for deviation, width in ((db, value.db), (deg, value.deg)):
                scores.append(np.divide(deviation, width, out=np.zeros_like(deviation), where=width > 0))
        pooled = np.stack([score.reshape(-1) for score in scores])
        matrix = np.corrcoef(pooled) if np.all(pooled.std(axis=1) > 0) else np.eye(len(scores))
        correlation[section.name] = np.nan_to_num(matrix, nan=0.0)
    return Spread(sigma, correlation)


def _square_root(matrix: np.ndarray) -> np.ndarray:
    """A factor F with F F^T = ``matrix``, eigenvalues below zero (sampling noise) clipped."""
    values, vectors = np.linalg.eigh((matrix + matrix.T) / 2)
    return vectors * np.sqrt(np.clip(values, 0.0, None))


def draw(nominal: SectionSet, spread: Spread, count: int, rng: np.random.Generator) -> SectionSet:
    """Return ``count`` model samples of every section: S of shape (count, n_freq, 2, 2)."""
    out = {}
    for section in SECTIONS:
        scores = rng.standard_normal((count, 2 * len(STATES))) @ _square_root(
            spread.correlation[section.name]).T
        for k, state in enumerate(STATES):
            key = (section.name, state)
            amplitude, phase = scores[:, 2 * k, None], scores[:, 2 * k + 1, None]
            sigma = spread.sigma[key]
            factor = 10 ** (amplitude * sigma.db / 20) * np.exp(1j * np.deg2rad(phase * sigma.deg))
            s = np.repeat(nominal[key][None], count, axis=0)
            s[..., 1, 0] *= factor
            s[..., 0, 1] *= factor
            out[key] = s
    return out


def worst_errors(s: np.ndarray, freqs_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Worst-frequency RMS amplitude (dB) and phase (deg) errors of each sample.

    ``s`` has shape (16, count, n_freq, 2, 2); the sparams bench's formulas are
    applied to every sample.
    """
    codes, count, n = s.shape[:3]
    if codes != N_STATES:
        raise RovstepError(f"{codes} codes, expected {N_STATES}")
    flat = s.reshape(codes, count * n, 2, 2)
    amplitude = metrics.rms_over_states(metrics.amplitude_error_db(flat).reshape(-1, count, n))
    phase = metrics.rms_over_states(metrics.phase_error_deg(flat).reshape(-1, count, n))
    return amplitude.max(axis=1), phase.max(axis=1)


def monte_carlo(nominal: SectionSet, spread: Spread, gaps: Sequence[Gap],
                freqs_hz: np.ndarray, count: int, seed: int) -> tuple[np.ndarray, np.ndarray]:
    """RMS amplitude and phase errors of ``count`` model samples drawn with ``seed``."""
    if count < 1:
        raise RovstepError("the number of model samples must be positive")
    rng = np.random.default_rng(seed)
    amplitude, phase = [], []
    for start in range(0, count, CHUNK):
        chunk = draw(nominal, spread, min(CHUNK, count - start), rng)
        a, p = worst_errors(cascade(chunk, gaps, freqs_hz), freqs_hz)
        amplitude.append(a)
        phase.append(p)
    return np.concatenate(amplitude), np.concatenate(phase)


def sample_folders(folder: PathLike, corner: str) -> list[Path]:
    """Run folders ``CORNER_sample_N`` of a signoff output folder, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RovstepError(f"{folder}: no such folder")
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    found = sorted(
        (int(match.group(1)), entry) for entry in folder.iterdir()
        if (match := pattern.fullmatch(entry.name))
    )
    if not found:
        raise RovstepError(f"{folder}: no mismatch samples of corner {corner}")
    numbers = [n for n, _ in found]
    if numbers != list(range(1, len(numbers) + 1)):
        raise RovstepError(f"{folder}: samples of {corner} are not numbered 1 to {len(numbers)}")
    return [entry for _, entry in found]


def histogram(values: np.ndarray, bins: int = 30) -> list[tuple[float, float, int]]:
    """Equal bins from the smallest to the largest value: (low, high, count)."""
    low, high = float(np.min(values)), float(np.max(values))
    if not high > low:
        high = low + max(abs(low), 1.0) * 1e-6
    counts, edges = np.histogram(values, bins=bins, range=(low, high))
    return [(float(edges[k]), float(edges[k + 1]), int(counts[k])) for k in range(bins)]


#: Limits the yield is counted against: RMS amplitude error (dB) and RMS phase error (deg),
#: and the low-voltage bar on amplitude at ss_cold.
AMP_LIMIT_DB = 0.6
PHASE_LIMIT_DEG = 7.0
LOWV_LIMIT_DB = 0.7


def _stats(name: str, unit: str, values: np.ndarray) -> list[tuple[str, float]]:
    return [
        (f"{name}_mean_{unit}", float(np.mean(values))),
        (f"{name}_sigma_{unit}", float(np.std(values, ddof=1))),
        (f"{name}_p99_{unit}", float(np.percentile(values, 99))),
        (f"{name}_max_{unit}", float(np.max(values))),
    ]


def yield_record(nominal: SectionSet, samples: Sequence[SectionSet], gaps: Sequence[Gap],
                 freqs_hz: np.ndarray, count: int, seed: int,
                 transistors: Sequence[float] = ()) -> tuple[list[tuple[str, float]], list[str]]:
    """Figures and histogram lines of one corner's yield record.

    ``transistors`` are the RMS amplitude errors of whole-macro mismatch
    samples at the same corner, printed beside the model's spread.
    """
    spread = estimate(samples)
    centre = metrics.grid_index(freqs_hz, metrics.CENTRE_HZ)
    amplitude, phase = monte_carlo(nominal, spread, gaps, freqs_hz, count, seed)
    nominal_amp, nominal_phase = worst_errors(cascade({k: v[None] for k, v in nominal.items()},
                                                      gaps, freqs_hz), freqs_hz)

    figures: list[tuple[str, float]] = [
        ("transistor_samples", len(samples)),
        ("model_samples", count),
        ("seed", seed),
        ("nominal_rms_amp_err_db", float(nominal_amp[0])),
        ("nominal_rms_phase_err_deg", float(nominal_phase[0])),
    ]
    figures += _stats("rms_amp_err", "db", amplitude)
    figures += _stats("rms_phase_err", "deg", phase)
    figures += [
        ("yield_amp", float(np.mean(amplitude <= AMP_LIMIT_DB))),
        ("yield_phase", float(np.mean(phase <= PHASE_LIMIT_DEG))),
        ("yield", float(np.mean((amplitude <= AMP_LIMIT_DB) & (phase <= PHASE_LIMIT_DEG)))),
        ("yield_amp_lowv", float(np.mean(amplitude <= LOWV_LIMIT_DB))),
    ]
    if len(transistors):
        figures += [("whole_samples", len(transistors))]
        figures += _stats("whole_rms_amp_err", "db", np.asarray(transistors, dtype=float))
    for key in keys():
        figures.append((f"{key[0]}_{key[1]}_sigma_db", float(spread.sigma[key].db[centre])))
        figures.append((f"{key[0]}_{key[1]}_sigma_deg", float(spread.sigma[key].deg[centre])))
    for section in SECTIONS:
        figures.append((f"{section.name}_ref_att_correlation_db",
                        float(spread.correlation[section.name][0, 2])))

    lines = [f"histogram rms_amp_err_db {low:.6f} {high:.6f} {n}"
             for low, high, n in histogram(amplitude)]
    lines += [f"histogram rms_phase_err_deg {low:.6f} {high:.6f} {n}"
              for low, high, n in histogram(phase)]
    return figures, lines
