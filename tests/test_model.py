"""Cascade model: known networks through the chain, section files, coil netlists, spread."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rovstep import RovstepError, TableError, TouchstoneError, command, metrics, model, sections, spread
from rovstep.coils import Element, Gap, NetlistError, read_gaps, spice_number
from rovstep.sections import SECTIONS, STATES
from rovstep.touchstone import read_touchstone, write_touchstone
from synthetic import GRID_HZ, db_to_mag, write_table

CASES = Path(__file__).resolve().parent / "cases"
STEPS = {"bit_2db": 2.0, "bit_1db": 1.0, "bit_0p5db": 0.5, "bit_4db": 4.0}
OMEGA = 2 * np.pi * GRID_HZ


def matched(s21):
    """A matched reciprocal 2-port of transmission ``s21`` (one value per frequency)."""
    s = np.zeros((len(GRID_HZ), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = s21
    return s


def pads(ref_db, extra_db=None):
    """Matched pads: each section loses ref_db in its reference state and its step more."""
    extra_db = extra_db or {}
    out = {}
    for section in SECTIONS:
        loss = ref_db[section.name]
        out[(section.name, "ref")] = matched(np.full(len(GRID_HZ), db_to_mag(-loss)))
        att = loss + STEPS[section.name] + extra_db.get(section.name, 0.0)
        out[(section.name, "att")] = matched(np.full(len(GRID_HZ), db_to_mag(-att)))
    return out


def open_gaps():
    return [Gap(f"a{k}", f"b{k}", ()) for k in range(5)]


REF_DB = {"bit_2db": 1.0, "bit_1db": 1.5, "bit_0p5db": 0.7, "bit_4db": 2.0}


# --- cascade --------------------------------------------------------------------------------------


def test_pads_cascade_to_the_sum_of_their_losses():
    s = model.cascade(pads(REF_DB), open_gaps(), GRID_HZ)
    loss = metrics.insertion_loss_db(s)
    for code in range(16):
        assert loss[code] == pytest.approx(np.full(21, 5.2 + 0.5 * code), abs=1e-9)
    figures = metrics.state_figures(GRID_HZ, s)
    assert figures.rms_amp_err.value == pytest.approx(0.0, abs=1e-9)
    assert figures.ref_il_db == pytest.approx(5.2, abs=1e-9)
    assert [bit.step_db for bit in figures.bits] == pytest.approx([0.5, 1.0, 2.0, 4.0], abs=1e-9)


def test_a_step_error_of_one_section_gives_its_rms():
    s = model.cascade(pads(REF_DB, {"bit_4db": 0.3}), open_gaps(), GRID_HZ)
    figures = metrics.state_figures(GRID_HZ, s)
    assert figures.rms_amp_err.value == pytest.approx(math.sqrt(8 * 0.09 / 15), rel=1e-9)
    assert figures.bits[3].step_db == pytest.approx(4.3, abs=1e-9)
    assert figures.bits[0].step_db == pytest.approx(0.5, abs=1e-9)


def test_a_coil_of_known_l_and_q_gives_its_analytic_s21():
    through = pads({name: 0.0 for name in REF_DB})
    for section in SECTIONS:
        through[(section.name, "att")] = through[(section.name, "ref")]
    gaps = open_gaps()
    gaps[2] = Gap("l2a", "l2b", (Element("Xl2", "coil", 200e-12, ("l2a", "l2b")),))
    s21 = model.cascade(through, gaps, GRID_HZ)[0, :, 1, 0]
    z = 1j * OMEGA * 200e-12 + 2 * np.pi * 32e9 * 200e-12 / 15
    assert s21 == pytest.approx(2 * 50 / (2 * 50 + z), rel=1e-12)
    assert abs(s21[10]) == pytest.approx(0.9068, abs=1e-4)  # 40.2 ohm reactance, 2.68 ohm loss


def test_wiring_is_a_lossless_inductance():
    through = pads({name: 0.0 for name in REF_DB})
    gaps = open_gaps()
    gaps[0] = Gap("rf_in", "rfi", (Element("Lwire0", "wire", 10e-12, ("w0", "rfi")),))
    s21 = model.cascade(through, gaps, GRID_HZ)[0, :, 1, 0]
    assert s21 == pytest.approx(100 / (100 + 1j * OMEGA * 10e-12), rel=1e-12)


def test_a_lossless_line_of_known_delay_gives_its_phase():
    delays = {"bit_2db": 1e-12, "bit_1db": 2e-12, "bit_0p5db": 3e-12, "bit_4db": 4e-12}
    lines = {}
    for section in SECTIONS:
        tau = delays[section.name]
        lines[(section.name, "ref")] = matched(np.exp(-1j * OMEGA * tau))
        extra = 0.5e-12 if section.name == "bit_4db" else 0.0
        lines[(section.name, "att")] = matched(np.exp(-1j * OMEGA * (tau + extra)))
    s = model.cascade(lines, open_gaps(), GRID_HZ)
    assert np.angle(s[0, :, 1, 0]) == pytest.approx(np.angle(np.exp(-1j * OMEGA * 10e-12)), abs=1e-9)
    assert np.abs(s[:, :, 1, 0]) == pytest.approx(np.ones((16, 21)), abs=1e-12)
    figures = metrics.state_figures(GRID_HZ, s)
    lag_deg = np.degrees(2 * np.pi * 33e9 * 0.5e-12)
    assert figures.rms_phase_err.value == pytest.approx(math.sqrt(8 / 15) * lag_deg, rel=1e-9)
    assert figures.rms_phase_err.freq_hz == pytest.approx(33e9)


def test_abcd_and_s_convert_both_ways():
    rng = np.random.default_rng(3)
    s = 0.3 * (rng.standard_normal((21, 2, 2)) + 1j * rng.standard_normal((21, 2, 2)))
    assert model.s_from_abcd(model.abcd_from_s(s)) == pytest.approx(s, abs=1e-12)


def test_a_missing_section_state_fails():
    sets = pads(REF_DB)
    del sets[("bit_1db", "att")]
    with pytest.raises(RovstepError, match="bit_1db/att"):
        model.cascade(sets, open_gaps(), GRID_HZ)


# --- section files ------------------------------------------------------------------------------


def unequal_sections():
    rng = np.random.default_rng(7)
    out = {}
    for section in SECTIONS:
        for state in STATES:
            s = 0.2 * (rng.standard_normal((21, 2, 2)) + 1j * rng.standard_normal((21, 2, 2)))
            s[:, 1, 0] += 0.7
            s[:, 0, 1] += 0.6
            out[(section.name, state)] = s
    return out


def write_sections(folder, sets, order):
    folder.mkdir(parents=True, exist_ok=True)
    for key in order:
        write_touchstone(folder / sections.file_name(*key), GRID_HZ, sets[key], "test section")
    return folder


def test_sections_read_the_same_in_both_orders(tmp_path):
    sets = unequal_sections()
    keys = list(sets)
    forward = sections.read_sections(write_sections(tmp_path / "forward", sets, keys))
    backward = sections.read_sections(write_sections(tmp_path / "backward", sets, keys[::-1]))
    for key in keys:
        assert forward[key] == pytest.approx(sets[key], abs=1e-11)
        assert backward[key] == pytest.approx(sets[key], abs=1e-11)
    reversed_dict = {key: sets[key] for key in keys[::-1]}
    assert model.cascade(reversed_dict, open_gaps(), GRID_HZ) == pytest.approx(
        model.cascade(sets, open_gaps(), GRID_HZ), abs=1e-12)


def test_sections_are_placed_by_name_not_by_order():
    sets = pads(REF_DB)
    swapped = dict(sets)
    swapped[("bit_2db", "att")], swapped[("bit_4db", "att")] = sets[("bit_4db", "att")], sets[("bit_2db", "att")]
    figures = metrics.state_figures(GRID_HZ, model.cascade(swapped, open_gaps(), GRID_HZ))
    steps = [bit.step_db for bit in figures.bits]
    assert steps == pytest.approx([0.5, 1.0, 5.0, 1.0], abs=1e-9)  # (2 + 4) - 1 and (1 + 2) - 2 dB


@pytest.mark.parametrize("case", ["truncated_rows.s2p", "non_number.s2p", "cut_mid_number.s2p"])
def test_a_truncated_or_garbled_section_file_fails(tmp_path, case):
    folder = write_sections(tmp_path / "run", pads(REF_DB), list(pads(REF_DB)))
    shutil.copy(CASES / case, folder / "bit_4db_att.s2p")
    with pytest.raises(TouchstoneError, match="bit_4db_att.s2p"):
        command.model_states(folder, CASES / "macro_coils.spice")


def test_a_missing_section_file_fails(tmp_path):
    folder = write_sections(tmp_path / "run", pads(REF_DB), list(pads(REF_DB)))
    (folder / "bit_0p5db_ref.s2p").unlink()
    with pytest.raises(TouchstoneError, match="bit_0p5db_ref.s2p"):
        sections.read_sections(folder)


def eight_port_table(path, cross=1e-4, cut=False):
    """An sp table of 8 ports: port k couples to its section partner by 0.1 k, elsewhere by ``cross``."""
    names, columns = ["frequency"], [GRID_HZ]
    partner = {1: 2, 2: 1, 3: 4, 4: 3, 5: 6, 6: 5, 7: 8, 8: 7}
    for name in sections.vector_names():
        i, j = (int(x) for x in name.split("_")[1:])
        value = 0.05 * i if i == j else (0.1 * max(i, j) if partner[i] == j else cross)
        names += [name, name]
        columns += [np.full(21, value), np.full(21, -value / 2)]
    write_table(path, names, columns)
    if cut:
        text = path.read_text().splitlines()
        text[-1] = " ".join(text[-1].split()[:40])
        path.write_text("\n".join(text) + "\n")
    return path


def test_an_eight_port_table_splits_into_sections(tmp_path):
    table = eight_port_table(tmp_path / "sections_1.txt")
    coupling = sections.split_table(table, "att", tmp_path)
    assert coupling == pytest.approx(20 * math.log10(abs(1e-4 - 0.5e-4j)), abs=1e-9)
    bit = read_touchstone(tmp_path / "bit_0p5db_att.s2p").s
    assert bit[0, 0, 0] == pytest.approx(0.25 - 0.125j)  # S_5_5
    assert bit[0, 1, 0] == pytest.approx(0.6 - 0.3j)  # S_6_5
    assert bit[0, 1, 1] == pytest.approx(0.3 - 0.15j)  # S_6_6


def test_a_cut_eight_port_table_fails(tmp_path):
    table = eight_port_table(tmp_path / "sections_0.txt", cut=True)
    with pytest.raises(TableError, match="sections_0.txt: line 22: 40 numbers"):
        sections.split_table(table, "ref", tmp_path)


# --- coil netlist -------------------------------------------------------------------------------


def test_the_gaps_of_a_known_macro():
    gaps = read_gaps(CASES / "macro_coils.spice", sections.CORE_RF_PORTS)
    summary = [[(e.name, e.kind, e.inductance) for e in gap.elements] for gap in gaps]
    assert summary == [
        [("Xl0", "coil", pytest.approx(100e-12)), ("Lwire0", "wire", pytest.approx(10e-12))],
        [("Xl1", "coil", pytest.approx(200e-12))],
        [("Lwire2a", "wire", pytest.approx(5e-12)), ("Xl2", "coil", pytest.approx(150e-12))],
        [("Xl3", "coil", pytest.approx(250e-12))],
        [("Xl4", "coil", pytest.approx(120e-12))],
    ]
    assert [(gap.start, gap.end) for gap in gaps] == [
        ("rf_in", "rfi"), ("l1a", "l1b"), ("l2a", "l2b"), ("l3a", "l3b"), ("rfo", "rf_out")]


def test_a_second_ground_network_fails(tmp_path):
    text = (CASES / "macro_coils.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xground"))
    (tmp_path / "macro.spice").write_text(text.replace(line, line + "\n" + line.replace("Xground", "Xground2")))
    with pytest.raises(NetlistError, match="2 rf_ground"):
        read_gaps(tmp_path / "macro.spice", sections.CORE_RF_PORTS)


def test_a_branch_on_a_gap_fails():
    with pytest.raises(NetlistError, match="mid"):
        read_gaps(CASES / "macro_branch.spice", sections.CORE_RF_PORTS)


def test_the_project_macro_reads():
    root = Path(__file__).resolve().parents[1]
    gaps = read_gaps(root / command.MACRO, sections.CORE_RF_PORTS)
    coils = [sum(e.inductance for e in gap.elements if e.kind == "coil") for gap in gaps]
    assert all(50e-12 < value < 400e-12 for value in coils)


@pytest.mark.parametrize("text, value", [("163p", 163e-12), ("0.2n", 0.2e-9), ("9.2e-12", 9.2e-12),
                                         ("1meg", 1e6), ("2k", 2e3), ("5pH", 5e-12)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_a_bad_spice_number_fails():
    with pytest.raises(NetlistError):
        spice_number("p12")


# --- spread -------------------------------------------------------------------------------------


def shifted_samples(shifts):
    """Samples of the pads, S21 and S12 of every section and state moved by (dB, deg) pairs."""
    base = pads(REF_DB)
    samples = []
    for shift_db, shift_deg in shifts:
        factor = db_to_mag(shift_db) * np.exp(1j * np.deg2rad(shift_deg))
        samples.append({key: s * np.array([[1, factor], [factor, 1]]) for key, s in base.items()})
    return samples


def test_sigmas_and_correlation_of_known_samples():
    spread_ = spread.estimate(shifted_samples(((-0.1, -2.0), (0.0, 0.0), (0.1, 2.0))))
    for value in spread_.sigma.values():
        assert value.db == pytest.approx(np.full(21, 0.1), rel=1e-9)
        assert value.deg == pytest.approx(np.full(21, 2.0), rel=1e-6)
    for matrix in spread_.correlation.values():
        assert matrix == pytest.approx(np.ones((4, 4)), abs=1e-6)


def test_zero_spread_keeps_the_nominal_and_draws_repeat():
    nominal = pads(REF_DB, {"bit_1db": 0.2})
    zero = spread.Spread({key: spread.Sigma(np.zeros(21), np.zeros(21)) for key in spread.keys()},
                         {section.name: np.eye(4) for section in SECTIONS})
    amplitude, phase = spread.monte_carlo(nominal, zero, open_gaps(), GRID_HZ, 5, seed=1)
    assert amplitude == pytest.approx(np.full(5, math.sqrt(8 * 0.04 / 15)), rel=1e-9)
    assert phase == pytest.approx(np.zeros(5), abs=1e-9)

    some = spread.Spread({key: spread.Sigma(np.full(21, 0.05), np.full(21, 1.0)) for key in spread.keys()},
                         {section.name: np.eye(4) for section in SECTIONS})
    first = spread.monte_carlo(nominal, some, open_gaps(), GRID_HZ, 1500, seed=4)
    again = spread.monte_carlo(nominal, some, open_gaps(), GRID_HZ, 1500, seed=4)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert np.std(first[1]) > 0.1


def test_states_that_move_together_leave_the_steps_alone():
    nominal = pads(REF_DB, {"bit_1db": 0.2})
    together = spread.estimate(shifted_samples(((-0.1, -2.0), (0.05, 0.5), (0.1, 2.0), (0.0, 1.0))))
    amplitude, phase = spread.monte_carlo(nominal, together, open_gaps(), GRID_HZ, 200, seed=2)
    assert amplitude == pytest.approx(np.full(200, math.sqrt(8 * 0.04 / 15)), rel=1e-6)
    assert phase == pytest.approx(np.zeros(200), abs=1e-4)

    apart = spread.Spread(together.sigma, {section.name: np.eye(4) for section in SECTIONS})
    amplitude, _ = spread.monte_carlo(nominal, apart, open_gaps(), GRID_HZ, 200, seed=2)
    assert np.std(amplitude) > 0.01


def test_two_samples_give_no_spread():
    with pytest.raises(RovstepError, match="at least 3"):
        spread.estimate([pads(REF_DB)] * 2)


def test_histogram_counts_every_value():
    values = np.linspace(0.1, 0.4, 101)
    bins = spread.histogram(values, bins=10)
    assert sum(count for _, _, count in bins) == 101
    assert bins[0][0] == pytest.approx(0.1) and bins[-1][1] == pytest.approx(0.4)


def test_sample_folders_must_be_numbered_from_one(tmp_path):
    for k in (1, 2, 4):
        (tmp_path / f"tt_sample_{k}").mkdir()
    with pytest.raises(RovstepError, match="not numbered"):
        spread.sample_folders(tmp_path, "tt")


def test_model_command_outside_signoff_fails(cli, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    result = cli("model")
    assert result.status == 1
    assert "SIGNOFF_DIR is not set" in result.err
