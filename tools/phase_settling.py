#!/usr/bin/env python3
"""Switching time of rovphase: settling of the 32 GHz output after each code change of the function run."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from rovstep.benches import PHASE_SLOT_S, PHASE_STATES_CODES, PHASE_WINDOW_S  # noqa: E402
from rovstep.envelope import Envelope, demodulate  # noqa: E402
from rovstep.wrdata import read_table  # noqa: E402

CARRIER_HZ = 32e9


def settling(t, v, tol_db=0.2, tol_deg=2.0):
    """[(slot, label, settling in s)] for every slot after the first, each against its own last ns."""
    envelope = demodulate(t, v, CARRIER_HZ)
    labels = [f"code {code}" for code in PHASE_STATES_CODES] + ["power-down"]
    out = []
    for slot in range(1, len(labels)):
        start, end = slot * PHASE_SLOT_S, (slot + 1) * PHASE_SLOT_S
        final = envelope.level(end - PHASE_WINDOW_S, end)
        inside = (envelope.t_end > start) & (envelope.t_end <= end + 1e-15)
        part = Envelope(CARRIER_HZ, envelope.t_end[inside], envelope.amp[inside])
        time = part.settling_time(start, final.db, tol_db, final.phase_deg, tol_deg)
        out.append((slot, f"{labels[slot - 1]} to {labels[slot]}", time))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True,
                        help="signoff sim output folder of the states bench (its spec/states)")
    args = parser.parse_args(argv)
    for folder in sorted(p for p in args.run.iterdir() if (p / "states.txt").exists()):
        table = read_table(folder / "states.txt", ("time", "v(rf_out)"))
        rows = settling(np.asarray(table.time), np.asarray(table.column(1)))
        slowest = max(rows, key=lambda row: row[2])
        print(f"{folder.name}: slowest {slowest[2] * 1e9:.2f} ns ({slowest[1]})")
        for slot, label, time in rows:
            print(f"  slot {slot:2d} {label:24s} {time * 1e9:5.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
