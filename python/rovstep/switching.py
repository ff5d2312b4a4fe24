"""Settling of the output envelope after each code change (python3 -m rovstep.switching FOLDER ...)."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence, Union

import numpy as np

from .benches import GHZ, NS, STATES_CODES, STATES_SLOT_S, STATES_WINDOW_S
from .envelope import demodulate
from .errors import BenchError, EnvelopeError, RovstepError
from .wrdata import read_table

PathLike = Union[str, Path]

#: Settling band around the final level, dB.
BAND_DB = 0.2

_END_RTOL = 1e-6


@dataclass(frozen=True)
class Change:
    """One code change: the slot it starts, the codes on either side and its settling time (s)."""

    slot: int
    before: int
    after: int
    settling_s: float

    @property
    def settling_ns(self) -> float:
        return self.settling_s / NS


def code_changes(
    t, v, codes: Sequence[int], *, slot_s: float = STATES_SLOT_S, window_s: float = STATES_WINDOW_S,
    carrier_hz: float = 32 * GHZ, band_db: float = BAND_DB, source: str = "record",
) -> list[Change]:
    """Return the settling of every change between consecutive slots of ``codes``.

    Slot ``k`` holds ``codes[k]`` from ``k * slot_s``; its final level is the
    level over its last ``window_s``. The change into slot ``k`` (k >= 1)
    starts at ``k * slot_s`` and ends with the last cycle of slot ``k``
    outside ``band_db`` of that level. A change whose slot never settles
    raises :class:`BenchError`.
    """
    t = np.asarray(t, dtype=float)
    if len(codes) < 2:
        raise BenchError(f"{source}: {len(codes)} code(s) make no change")
    if not (slot_s > 0 and 0 < window_s < slot_s):
        raise BenchError(
            f"window of {window_s / NS:g} ns must be positive and shorter than the "
            f"{slot_s / NS:g} ns slot"
        )
    end = len(codes) * slot_s
    if t[-1] < end * (1 - _END_RTOL):
        raise BenchError(
            f"{source}: record ends at {t[-1] / NS:.6g} ns, before the end of slot "
            f"{len(codes) - 1} at {end / NS:g} ns"
        )

    try:
        envelope = demodulate(t, v, carrier_hz)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: {exc}") from exc

    changes = []
    for slot in range(1, len(codes)):
        start, stop = slot * slot_s, (slot + 1) * slot_s
        what = f"{source}: code {codes[slot - 1]} to {codes[slot]} at {start / NS:g} ns"
        try:
            final = envelope.level(stop - window_s, stop).db
            settling = envelope.within(start, stop).settling_time(start, final, band_db)
        except EnvelopeError as exc:
            raise BenchError(f"{what}: {exc}") from exc
        changes.append(Change(slot, codes[slot - 1], codes[slot], settling))
    return changes


def worst(changes: Sequence[Change]) -> Change:
    """The change that takes longest to settle; the first of equals."""
    if not changes:
        raise BenchError("no code changes to choose from")
    return max(changes, key=lambda change: change.settling_s)


def states_changes(folder: PathLike, **options) -> list[Change]:
    """Read ``states.txt`` (time, v(rf_out)) in ``folder``; return the changes between its code slots.

    The two power-down slots after them are no code change.
    """
    table = read_table(Path(folder) / "states.txt", ("time", "v(rf_out)"))
    return code_changes(table.time, table.column(1), STATES_CODES, source=str(table.path), **options)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rovstep.switching",
        description="Worst settling of the 32 GHz envelope after a code change, from states.txt.",
    )
    parser.add_argument("folders", nargs="+", metavar="FOLDER", help="states run folder")
    parser.add_argument("--band-db", type=float, default=BAND_DB)
    parser.add_argument("--all", action="store_true", help="print every change, not only the worst")
    args = parser.parse_args(argv)

    status = 0
    for folder in args.folders:
        try:
            changes = states_changes(folder, band_db=args.band_db)
        except RovstepError as exc:
            print(f"python3 -m rovstep.switching: {exc}", file=sys.stderr)
            status = 1
            continue
        slowest = worst(changes)
        print(f"{folder}: worst {slowest.settling_ns:.3f} ns, code {slowest.before} to {slowest.after}")
        if args.all:
            for change in changes:
                print(f"  code {change.before:2d} to {change.after:2d}: {change.settling_ns:.3f} ns")
    return status


if __name__ == "__main__":
    sys.exit(main())
