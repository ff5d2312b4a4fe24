"""Rise of the output envelope above both settled levels during each code change."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence, Union

import numpy as np

from .benches import (GHZ, NS, STATES_CODES, STATES_SLOT_S, STATES_WINDOW_S, Figures, _check_slots,
                      _level, states_figures)
from .envelope import demodulate, without_baseband
from .errors import BenchError, EnvelopeError
from .switching import code_changes
from .wrdata import read_table

PathLike = Union[str, Path]

#: Codes of the short carry run (bench carry_major): the 7 to 8 carry and back.
MAJOR_CODES = (7, 8, 7)
SLOT_S = STATES_SLOT_S
WINDOW_S = STATES_WINDOW_S

_BOUNDARY_TOL = 1e-6


@dataclass(frozen=True)
class Rise:
    """One code change: the slot it starts, the codes on either side and its rise (dB)."""

    slot: int
    before: int
    after: int
    rise_db: float


def code_rises(
    t, v, codes: Sequence[int] = STATES_CODES, *, slot_s: float = SLOT_S, window_s: float = WINDOW_S,
    carrier_hz: float = 32 * GHZ, source: str = "carry record",
) -> list[Rise]:
    """Return the rise of every change between consecutive slots of ``codes``.

    Slot ``k`` holds ``codes[k]`` from ``k * slot_s``, and its level is the
    level over its last ``window_s``. The rise of the change into slot ``k``
    is the largest cycle amplitude from ``k * slot_s`` to the end of the
    slot, in dB, less the higher of the levels of slots ``k - 1`` and ``k``.
    The baseband is taken out of ``v`` before it is demodulated, so that the
    kick of gate charge at each change does not count as carrier.
    """
    t = np.asarray(t, dtype=float)
    if len(codes) < 2:
        raise BenchError(f"{source}: {len(codes)} code(s) make no change")
    _check_slots(source, t, len(codes), slot_s, window_s)
    try:
        envelope = demodulate(t, without_baseband(t, v, carrier_hz), carrier_hz)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: {exc}") from exc

    levels = [
        _level(envelope, (slot + 1) * slot_s - window_s, (slot + 1) * slot_s,
               f"{source}: slot {slot} (code {code})").db
        for slot, code in enumerate(codes)
    ]

    rises = []
    tol = _BOUNDARY_TOL * envelope.period
    for slot in range(1, len(codes)):
        start, stop = slot * slot_s, (slot + 1) * slot_s
        inside = (envelope.t_end > start + tol) & (envelope.t_end <= stop + tol)
        peak = float(np.max(np.abs(envelope.amp[inside]), initial=0.0))
        if not peak > 0:
            raise BenchError(f"{source}: no carrier after the change at {start / NS:g} ns")
        rise = 20 * np.log10(peak) - max(levels[slot - 1], levels[slot])
        rises.append(Rise(slot, codes[slot - 1], codes[slot], float(rise)))
    return rises


def largest(rises: Sequence[Rise]) -> Rise:
    """The change with the largest rise; the first of equals."""
    if not rises:
        raise BenchError("no code changes to choose from")
    return max(rises, key=lambda rise: rise.rise_db)


def carry_figures(t, v, codes: Sequence[int] = STATES_CODES, *, slot_s: float = SLOT_S,
                  window_s: float = WINDOW_S, carrier_hz: float = 32 * GHZ,
                  source: str = "carry record") -> Figures:
    """Return the largest rise with the codes of its change, the slowest settling and the
    largest baseband at the output.

    The settling (to 0.2 dB of each slot's level, as in the switching time)
    is printed so that the slot length can be judged against it. A slot that
    never settles is an error, because its level would then be no settled
    level. The baseband is the gate charge that the changes push into the
    line (video feedthrough), which the rise leaves out.
    """
    options = dict(slot_s=slot_s, window_s=window_s, carrier_hz=carrier_hz, source=source)
    worst = largest(code_rises(t, v, codes, **options))
    try:
        carrier = without_baseband(t, v, carrier_hz)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: {exc}") from exc
    settling = max(change.settling_s for change in code_changes(t, carrier, codes, **options))
    video = float(np.max(np.abs(np.asarray(v, dtype=float) - carrier)))
    return [
        ("carry_rise_db", worst.rise_db),
        ("carry_rise_from_code", worst.before),
        ("carry_rise_to_code", worst.after),
        ("carry_settling_ns", settling / NS),
        ("carry_video_mv", video * 1e3),
    ]


def run_carry(folder: PathLike, codes: Sequence[int] = MAJOR_CODES, **options) -> Figures:
    """Read ``carry.txt`` (time, v(rf_out)) in ``folder`` and return :func:`carry_figures`."""
    table = read_table(Path(folder) / "carry.txt", ("time", "v(rf_out)"))
    return carry_figures(table.time, table.column(1), codes, source=str(table.path), **options)


def code_slots(t, v, codes: Sequence[int] = STATES_CODES, slot_s: float = SLOT_S):
    """The part of a states record that holds its code slots, before power-down."""
    end = np.searchsorted(t, len(codes) * slot_s * (1 + _BOUNDARY_TOL), side="right")
    return np.asarray(t)[:end], np.asarray(v)[:end]


def run_states(folder: PathLike, *, slot_s: float = SLOT_S, window_s: float = WINDOW_S,
               carrier_hz: float = 32 * GHZ) -> Figures:
    """Read ``states.txt`` in ``folder``; return :func:`states_figures` and the carries of its code slots."""
    table = read_table(Path(folder) / "states.txt", ("time", "v(rf_out)"))
    options = dict(slot_s=slot_s, window_s=window_s, carrier_hz=carrier_hz, source=str(table.path))
    figures = states_figures(table.time, table.column(1), codes=STATES_CODES, **options)
    t, v = code_slots(table.time, table.column(1), STATES_CODES, slot_s)
    return figures + carry_figures(t, v, STATES_CODES, **options)
