#!/usr/bin/env python3
"""Size rovphase's line coils on the cascade of its sections (benches/phase_sections.sp)."""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from rovstep.phase import N_CODES, state_figures  # noqa: E402

Z0 = 50.0
OMEGA_Q = 2 * math.pi * 32e9 / 15
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ss_bcs_cold")
COILS = ("l0", "l1", "l2", "l3", "l4", "l5")
#: Wiring in series with each line coil, as in cells/rovphase.spice.
WIRES = {"l0": 7.4e-12, "l1": 17.3e-12, "l2": 12.2e-12, "l3": 13.5e-12, "l4": 23.7e-12,
         "l5": 12.5e-12}
#: Sections in line order: (columns of sections_N.txt, control bit).
SECTIONS = (("S_1_1 S_2_1 S_1_2 S_2_2", 1), ("S_3_3 S_4_3 S_3_4 S_4_4", 4),
            ("S_5_5", 0), ("S_6_6 S_7_6 S_6_7 S_7_7", 3), ("S_8_8 S_9_8 S_8_9 S_9_9", 2))


def read_sections(folder: Path):
    """{state: [section S, each (n_freq, 2, 2) or (n_freq,) for the shunt]} and the grid."""
    out = {}
    for state in (0, 1):
        path = folder / f"sections_{state}.txt"
        columns = path.read_text().splitlines()[0].split()[1:]
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(columns) + 1 or data.shape[0] != 21:
            raise SystemExit(f"{path}: {data.shape} does not match its {len(columns)} columns")
        freqs = data[:, 0]
        values = [data[:, i] for i in range(1, len(columns) + 1)]
        complex_of = {}
        for k in range(0, len(columns), 2):
            complex_of[columns[k]] = values[k] + 1j * values[k + 1]
        sections = []
        for names, _ in SECTIONS:
            names = names.split()
            if len(names) == 1:
                sections.append(complex_of[names[0]])
            else:
                s = np.empty((len(freqs), 2, 2), dtype=complex)
                s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (complex_of[n] for n in names)
                sections.append(s)
        out[state] = sections
    return freqs, out


def abcd_of_s(s):
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)


def s_of_abcd(m):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    den = a + b / Z0 + c * Z0 + d
    s = np.empty_like(m)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / den
    return s


def series(z):
    m = np.zeros((len(z), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def shunt(y):
    m = np.zeros((len(y), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def coil(freqs, value, wire):
    return series(2j * math.pi * freqs * (value + wire) + OMEGA_Q * value)


def cascade(freqs, sections, values):
    """S of the 32 codes, shape (32, n_freq, 2, 2), for line coil ``values`` in henry."""
    coils = [coil(freqs, values[name], WIRES[name]) for name in COILS]
    blocks = {}
    for state in (0, 1):
        blocks[state] = []
        for (names, _), s in zip(SECTIONS, sections[state]):
            if len(names.split()) == 1:
                # one port at the node, joined to the line as a shunt
                blocks[state].append(shunt((1 - s) / (1 + s) / Z0))
            else:
                blocks[state].append(abcd_of_s(s))
    out = []
    for code in range(N_CODES):
        m = coils[0]
        for k, (_, bit) in enumerate(SECTIONS):
            m = m @ blocks[(code >> bit) & 1][k] @ coils[k + 1]
        out.append(s_of_abcd(m))
    return np.stack(out)


def figures(freqs, sections, values):
    return dict(state_figures(freqs, cascade(freqs, sections, values)).figures())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True,
                        help="signoff sim output folder of the sections bench (its spec/sections)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--start", default="118.6,247.9,117.8,175.1,350.8,199.8", help="l0..l5 in pH")
    parser.add_argument("--iterations", type=int, default=0, help="Nelder-Mead iterations (0: evaluate only)")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    data = {corner: read_sections(args.run / corner) for corner in corners}
    start = np.array([float(x) for x in args.start.split(",")])

    def evaluate(x):
        values = dict(zip(COILS, np.abs(x) * 1e-12))
        return {corner: figures(freqs, sections, values) for corner, (freqs, sections) in data.items()}

    def cost(x):
        table = evaluate(x)
        phase = max(f["rms_phase_err_deg"] for f in table.values())
        amp = max(f["rms_amp_err_db"] for f in table.values())
        match = min(f["return_loss_db"] for f in table.values())
        loss = max(f["mean_il_db"] for f in table.values())
        return phase + 4 * max(0, amp - 0.45) + 2 * max(0, 10 - match) + 10 * max(0, loss - 11.8)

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
