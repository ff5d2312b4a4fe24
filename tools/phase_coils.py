#!/usr/bin/env python3
"""Size rovphase's line coils on the cascade of its sections (benches/phase_sections.sp)."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from rovstep.model import (Z0, abcd_from_s, coil_impedance, s_from_abcd,  # noqa: E402
                           series_abcd, wire_impedance)
from rovstep.phase import N_CODES, state_figures  # noqa: E402
from rovstep.touchstone import default_grid  # noqa: E402
from rovstep.wrdata import read_sweep_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ss_bcs_cold")
COILS = ("l0", "l1", "l2", "l3", "l4", "l5")
#: Wiring in series with each line coil, as in cells/rovphase.spice.
WIRES = {"l0": 4.0e-12, "l1": 13.2e-12, "l2": 12.9e-12, "l3": 13.2e-12, "l4": 8.4e-12,
         "l5": 0.8e-12}
#: Sections in line order: (columns of sections_N.txt, control bit).
SECTIONS = (("S_1_1 S_2_1 S_1_2 S_2_2", 1), ("S_3_3 S_4_3 S_3_4 S_4_4", 4),
            ("S_5_5", 0), ("S_6_6 S_7_6 S_6_7 S_7_7", 3), ("S_8_8 S_9_8 S_8_9 S_9_9", 2))
#: Names of the sections, as --order takes them.
BITS = ("22.5", "180", "11.25", "90", "45")
#: Every vector that phase_sections.sp writes, in its order.
VECTORS = tuple(name for names, _ in SECTIONS for name in names.split())


def read_sections(folder: Path):
    """{state: [section S, each (n_freq, 2, 2) or (n_freq,) for the shunt]} and the grid."""
    out = {}
    for state in (0, 1):
        table = read_sweep_table(folder / f"sections_{state}.txt", VECTORS)
        if len(table.freqs) != len(default_grid()) or not np.allclose(table.freqs, default_grid(),
                                                                      rtol=1e-9):
            raise SystemExit(f"{table.path}: frequencies differ from the 31-33 GHz grid of 21 points")
        sections = []
        for names, _ in SECTIONS:
            names = names.split()
            if len(names) == 1:
                sections.append(table.vectors[names[0]])
            else:
                s = np.empty((len(table.freqs), 2, 2), dtype=complex)
                s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (table.vectors[n] for n in names)
                sections.append(s)
        out[state] = sections
    return table.freqs, out


def shunt(y):
    """ABCD of a shunt admittance ``y`` (one per frequency)."""
    m = np.zeros((len(y), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def coil(freqs, value, wire):
    """ABCD of one line coil of Q 15 with its wiring in series."""
    return series_abcd(coil_impedance(value, freqs) + wire_impedance(wire, freqs))


def cascade(freqs, sections, values, order=range(len(SECTIONS)), dropped=()):
    """S of the 32 codes, shape (32, n_freq, 2, 2), for line coil ``values`` in henry.

    ``order`` lists the sections in line order (indices into SECTIONS); a coil
    named in ``dropped`` is left out together with its wiring, so its two
    neighbours meet at one node.
    """
    coils = [coil(freqs, 0.0, 0.0) if name in dropped else coil(freqs, values[name], WIRES[name])
             for name in COILS]
    blocks = {}
    for state in (0, 1):
        blocks[state] = []
        for (names, _), s in zip(SECTIONS, sections[state]):
            if len(names.split()) == 1:
                # one port at the node, joined to the line as a shunt
                blocks[state].append(shunt((1 - s) / (1 + s) / Z0))
            else:
                blocks[state].append(abcd_from_s(s))
    out = []
    for code in range(N_CODES):
        m = coils[0]
        for k, index in enumerate(order):
            m = m @ blocks[(code >> SECTIONS[index][1]) & 1][index] @ coils[k + 1]
        out.append(s_from_abcd(m))
    return np.stack(out)


def figures(freqs, sections, values, order=range(len(SECTIONS)), dropped=()):
    return dict(state_figures(freqs, cascade(freqs, sections, values, order, dropped)).figures())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True,
                        help="signoff sim output folder of the sections bench (its spec/sections)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--start", default="127.3,259.9,177.9,182.9,331.2,224.5", help="l0..l5 in pH")
    parser.add_argument("--iterations", type=int, default=0, help="Nelder-Mead iterations (0: evaluate only)")
    parser.add_argument("--order", default=",".join(BITS),
                        help="bits in line order; each takes the DC return and wiring of its own section")
    parser.add_argument("--drop", default="", help="line coils left out, for example l0,l5")
    parser.add_argument("--max-phase", type=float, default=2.5, help="RMS phase error above which the fit pays, deg")
    parser.add_argument("--min-return-loss", type=float, default=12, help="return loss below which the fit pays, dB")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    data = {corner: read_sections(args.run / corner) for corner in corners}
    start = np.array([float(x) for x in args.start.split(",")])
    order = [BITS.index(name) for name in args.order.split(",")]
    if sorted(order) != list(range(len(BITS))):
        raise SystemExit(f"--order must name each of {', '.join(BITS)} once")
    dropped = tuple(name for name in args.drop.split(",") if name)
    unknown = set(dropped) - set(COILS)
    if unknown:
        raise SystemExit(f"--drop names no line coil: {', '.join(sorted(unknown))}")

    def evaluate(x):
        values = dict(zip(COILS, np.abs(x) * 1e-12))
        return {corner: figures(freqs, sections, values, order, dropped)
                for corner, (freqs, sections) in data.items()}

    def cost(x):
        table = evaluate(x)
        phase = max(f["rms_phase_err_deg"] for f in table.values())
        amp = max(f["rms_amp_err_db"] for f in table.values())
        match = min(f["return_loss_db"] for f in table.values())
        loss = max(f["mean_il_db"] for f in table.values())
        lsb = max(abs(f["amp_diff_code1_db"]) for f in table.values())
        return (loss + max(0, phase - args.max_phase) + 4 * max(0, amp - 0.35)
                + 2 * max(0, args.min_return_loss - match) + 4 * max(0, lsb - 0.2))

    best = start
    if args.iterations:
        result = minimize(cost, start, method="Nelder-Mead",
                          options={"maxiter": args.iterations, "xatol": 1, "fatol": 1e-3})
        best = np.abs(result.x)
    print("coils_ph = " + ",".join(f"{x:.1f}" for x in best))
    for corner, f in evaluate(best).items():
        print(corner, " ".join(f"{k}={f[k]:.3f}" for k in (
            "rms_phase_err_deg", "rms_amp_err_db", "mean_il_db", "return_loss_db",
            "error_code1_deg", "error_code2_deg", "error_code4_deg", "error_code8_deg",
            "error_code16_deg", "amp_diff_code1_db", "amp_diff_code2_db")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
