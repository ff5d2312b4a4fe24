"""The command benches: sections alone, and the model beside the whole macro."""

from __future__ import annotations

from pathlib import Path
from typing import Union

import numpy as np

from . import metrics, model, sections, spread
from .coils import read_gaps
from .spice import Setting, run_deck
from .touchstone import N_STATES, default_grid, read_state_set, state_file_name

PathLike = Union[str, Path]
Figures = list[tuple[str, float]]

#: The whole macro is simulated with the sparams bench's own deck.
WHOLE_DECK = "benches/sparams.sp"
#: The macro netlist that places the coils and the wiring.
MACRO = "cells/rovstep.spice"


def simulate_sections(setting: Setting, root: PathLike = ".") -> tuple[Path, float]:
    """Run the sections deck in both states and split it into section files.

    Returns the folder of the eight section files and the largest coupling
    between different sections, in dB.
    """
    folder = setting.folder / "sections"
    tables = [sections.table_name(state) for state in sections.STATES]
    run_deck(Path(root) / sections.DECK, setting, folder, tables)
    coupling = max(
        sections.split_table(folder / sections.table_name(state), state, folder)
        for state in sections.STATES
    )
    return folder, coupling


def run_sections(setting: Setting, root: PathLike = ".") -> Figures:
    """The sections bench: each section's loss, step and phase step at 32 GHz."""
    folder, coupling = simulate_sections(setting, root)
    return sections.section_figures(sections.read_sections(folder)) + [
        ("section_coupling_db", coupling)
    ]


def model_states(section_folder: PathLike, macro: PathLike = MACRO) -> np.ndarray:
    """The model's S of the 16 codes from a folder of section files and the macro's coils."""
    freqs = default_grid()
    gaps = read_gaps(macro, sections.CORE_RF_PORTS)
    return model.cascade(sections.read_sections(section_folder, freqs), gaps, freqs)


def run_model(setting: Setting, root: PathLike = ".") -> Figures:
    """The model bench: the cascade of the sections beside the whole macro, same corner."""
    root = Path(root)
    freqs = default_grid()
    section_folder, coupling = simulate_sections(setting, root)
    cascaded = metrics.state_figures(freqs, model_states(section_folder, root / MACRO))

    whole_folder = setting.folder / "whole"
    run_deck(root / WHOLE_DECK, setting, whole_folder, [state_file_name(c) for c in range(N_STATES)])
    whole = metrics.sparam_figures(read_state_set(whole_folder, freqs))

    out: Figures = [
        ("model_rms_amp_err_db", cascaded.rms_amp_err.value),
        ("whole_rms_amp_err_db", whole.rms_amp_err.value),
        ("agreement_db", abs(cascaded.rms_amp_err.value - whole.rms_amp_err.value)),
        ("model_rms_phase_err_deg", cascaded.rms_phase_err.value),
        ("whole_rms_phase_err_deg", whole.rms_phase_err.value),
        ("model_ref_il_db", cascaded.ref_il_db),
        ("model_return_loss_db", cascaded.return_loss.value_db),
    ]
    for bit in cascaded.bits:
        out.append((f"model_step_code{bit.code}_db", bit.step_db))
        out.append((f"model_phase_code{bit.code}_deg", bit.phase_deg))
    out.append(("section_coupling_db", coupling))
    return out


def run_yield(corner: str, nominal: PathLike, mismatch: PathLike, whole: PathLike | None,
              draws: int, seed: int, macro: PathLike = MACRO) -> tuple[Figures, list[str]]:
    """One corner's yield record from sections runs (nominal and mismatch) of signoff sim.

    Each run folder holds its section files in sections/, as the sections
    bench leaves them; ``whole`` holds sparams runs of the macro with mismatch.
    """
    freqs = default_grid()
    gaps = read_gaps(macro, sections.CORE_RF_PORTS)
    centre = sections.read_sections(Path(nominal) / corner / "sections", freqs)
    samples = [sections.read_sections(folder / "sections", freqs)
               for folder in spread.sample_folders(mismatch, corner)]
    transistors = []
    if whole is not None:
        transistors = [metrics.sparam_figures(read_state_set(folder, freqs)).rms_amp_err.value
                       for folder in spread.sample_folders(whole, corner)]
    return spread.yield_record(centre, samples, gaps, freqs, draws, seed, transistors)
