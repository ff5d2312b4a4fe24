"""The core's four sections, each a 2-port between its coil ports, in both states."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Union

import numpy as np

from .errors import BenchError
from .metrics import CENTRE_HZ, grid_index
from .touchstone import default_grid, read_touchstone, write_touchstone
from .wrdata import read_sweep_table

PathLike = Union[str, Path]

#: RF ports of rovstep_core in the order of its port list; sections.sp numbers its 50 ohm ports so.
CORE_RF_PORTS = ("rfi", "rfo", "l1a", "l1b", "l2a", "l2b", "l3a", "l3b")
#: Port numbers of the sections deck, along the line from rf_in.
LINE_PORTS = ("rfi", "l1a", "l1b", "l2a", "l2b", "l3a", "l3b", "rfo")


@dataclass(frozen=True)
class Section:
    """One bit between two coil ports; ``control`` is its bit of the code (d0 is 0.5 dB)."""

    name: str
    control: int
    port_in: str
    port_out: str


#: The bits along the line from rf_in.
SECTIONS = (
    Section("bit_2db", 2, "rfi", "l1a"),
    Section("bit_1db", 1, "l1b", "l2a"),
    Section("bit_0p5db", 0, "l2b", "l3a"),
    Section("bit_4db", 3, "l3b", "rfo"),
)
#: States of a section: its bit low (reference) or high (attenuating).
STATES = ("ref", "att")
#: Deck run once per state, every bit at that state.
DECK = "benches/sections.sp"

SectionSet = dict[tuple[str, str], np.ndarray]


def table_name(state: str) -> str:
    """Return the wrdata table that sections.sp writes for ``state``."""
    return f"sections_{STATES.index(state)}.txt"


def file_name(section: str, state: str) -> str:
    """Return the Touchstone file of one section in one state (``bit_4db_att.s2p``)."""
    return f"{section}_{state}.s2p"


def vector_names() -> list[str]:
    """Return S_i_j of the 8-port in the order sections.sp writes them (column by column)."""
    count = len(LINE_PORTS)
    return [f"S_{i}_{j}" for j in range(1, count + 1) for i in range(1, count + 1)]


def split_table(table_path: PathLike, state: str, folder: PathLike,
                freqs_hz: np.ndarray | None = None) -> float:
    """Write each section's 2-port of one 8-port table into ``folder``.

    Returns the largest transmission between ports of different sections in
    dB, the coupling that the cascade leaves out.
    """
    expected = default_grid() if freqs_hz is None else np.asarray(freqs_hz, dtype=float)
    table = read_sweep_table(table_path, vector_names())
    if len(table.freqs) != len(expected) or not np.allclose(table.freqs, expected, rtol=1e-9):
        raise BenchError(f"{table_path}: frequencies differ from the 31-33 GHz grid of 21 points")

    def s(i: str, j: str) -> np.ndarray:
        return table.vectors[f"S_{LINE_PORTS.index(i) + 1}_{LINE_PORTS.index(j) + 1}"]

    for section in SECTIONS:
        two_port = np.empty((len(expected), 2, 2), dtype=complex)
        ports = (section.port_in, section.port_out)
        for a, i in enumerate(ports):
            for b, j in enumerate(ports):
                two_port[:, a, b] = s(i, j)
        write_touchstone(Path(folder) / file_name(section.name, state), expected, two_port,
                         f"{section.name} in state {state}, from {Path(table_path).name}")

    owner = {port: k for k, sec in enumerate(SECTIONS) for port in (sec.port_in, sec.port_out)}
    coupling = max(
        float(np.max(np.abs(s(i, j)))) for i in LINE_PORTS for j in LINE_PORTS
        if owner[i] != owner[j]
    )
    return 20 * np.log10(max(coupling, 1e-30))


def read_sections(folder: PathLike, freqs_hz: np.ndarray | None = None) -> SectionSet:
    """Read the eight section files of ``folder``: {(section, state): S of shape (n, 2, 2)}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    out: SectionSet = {}
    for section in SECTIONS:
        for state in STATES:
            network = read_touchstone(folder / file_name(section.name, state), freqs_hz)
            out[(section.name, state)] = np.asarray(network.s, dtype=complex)
    return out


def section_figures(sections: SectionSet, freqs_hz: np.ndarray | None = None,
                    at_hz: float = CENTRE_HZ) -> list[tuple[str, float]]:
    """Loss in the reference state, step and phase step of each section at ``at_hz``."""
    freqs = default_grid() if freqs_hz is None else np.asarray(freqs_hz, dtype=float)
    i = grid_index(freqs, at_hz)
    out = []
    for section in SECTIONS:
        ref = sections[(section.name, "ref")][i, 1, 0]
        att = sections[(section.name, "att")][i, 1, 0]
        out.append((f"{section.name}_ref_il_db", float(-20 * np.log10(abs(ref)))))
        out.append((f"{section.name}_step_db", float(20 * np.log10(abs(ref / att)))))
        out.append((f"{section.name}_phase_deg", float(np.angle(att / ref, deg=True))))
    return out
