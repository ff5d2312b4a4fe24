"""Estimates of drawn wiring: the formulas, the technology file, the layout's report and the macro."""

import math
import os
import re
from pathlib import Path

import pytest

from rovstep import wiring
from rovstep.wiring import Bar, GroundPath, Stack, WiringError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
REPORT = ROOT / "build" / "gds" / "rovstep_core_wiring.txt"
MACRO = ROOT / "cells" / "rovstep.spice"
PH = 1e-12


# --- formulas ------------------------------------------------------------------------------------


def test_a_thin_strap_is_about_a_picohenry_per_micron():
    # 1 um by 0.42 um, 100 um long: 0.2 * 0.1 * (ln(200 / 1.42) + 0.5 + 0.2235 * 0.0142) nH
    assert wiring.bar_inductance(100, 1.0, 0.42) == pytest.approx(109.0e-12, rel=2e-3)


def test_a_bar_grows_faster_than_its_length_and_shrinks_with_its_width():
    short, long = wiring.bar_inductance(50, 1, 1), wiring.bar_inductance(100, 1, 1)
    assert long > 2 * short
    assert wiring.bar_inductance(100, 10, 1) < wiring.bar_inductance(100, 1, 1)


def test_elliptic_integral():
    assert wiring.elliptic_k(0) == pytest.approx(math.pi / 2, rel=1e-12)
    assert wiring.elliptic_k(2 ** -0.5) == pytest.approx(1.8540746773013719, rel=1e-12)


def test_a_coplanar_line_with_equal_moduli_is_mu0_over_4():
    # W / (W + 2 S) = 1 / sqrt(2) makes K(k) = K(k'), so C(air) = 4 eps0 and L = mu0 / 4
    slot = (2 ** 0.5 - 1) / 2 * 10
    assert wiring.coplanar_inductance(10, slot, 1e-9) == pytest.approx(math.pi * 1e-7 * 1e-6, rel=1e-6)
    # walls as thick as the slot is wide add 2 eps0 to the 4 eps0
    assert wiring.coplanar_inductance(10, slot, slot) == pytest.approx(4 * math.pi / 6 * 1e-7 * 1e-6, rel=1e-6)


def test_narrow_grounds_raise_the_inductance():
    wide = wiring.coplanar_inductance(6, 3, 3)
    narrow = wiring.coplanar_inductance(6, 3, 3, ground=6)
    assert wide < narrow < 1.1 * wide


@pytest.mark.parametrize("args", [(0, 1, 1), (10, 0, 1), (10, 1, -1)])
def test_a_bar_without_size_fails(args):
    with pytest.raises(WiringError):
        wiring.bar_inductance(*args)


# --- technology file -----------------------------------------------------------------------------


def test_a_small_technology_file():
    tech = wiring.read_interconnect(CASES / "interconnect.itf")
    assert tech.conductors["Middle"].sheet == 0.1
    # Lower sits on base (1.0) and Middle on oxMiddle: 1.0 - 0.5 between them
    assert tech.stack_height("Lower", "Middle") == pytest.approx(0.5)
    # Lower's top at 1.0 + 0.5, Upper on oxUpper at 1.0 + 1.0 + 5.0
    assert tech.stack_height("Lower", "Upper") == pytest.approx(7.0 - 1.5)
    stack = Stack("Lower", "Upper", 2.0, 1.0, (10, 2))
    assert stack.resistance(tech) == pytest.approx(10 / 10 + 2.0 / 2)


def test_a_stack_with_the_wrong_number_of_levels_fails():
    tech = wiring.read_interconnect(CASES / "interconnect.itf")
    with pytest.raises(WiringError, match="2 levels"):
        Stack("Lower", "Upper", 2.0, 1.0, (10,)).resistance(tech)


def test_the_kit_technology_file():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    tech = wiring.read_interconnect()
    assert tech.stack_height("Metal1", "TopMetal2") == pytest.approx(9.73)
    assert tech.conductors["TopMetal2"].sheet == pytest.approx(0.011)
    assert tech.via_between("Metal1", "Metal2").ohm_per_cut == pytest.approx(9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("RPSQ=0.1 }", "RPSQ=low }", 1),
    lambda text: text.replace("VIA Top ", "VIAS Top ", 1),
    lambda text: text.replace("FROM=Middle", "FROM=Nowhere", 1),
])
def test_a_garbled_technology_file_fails(tmp_path, change):
    path = tmp_path / "bad.itf"
    path.write_text(change((CASES / "interconnect.itf").read_text()))
    with pytest.raises(WiringError):
        wiring.read_interconnect(path)


def test_a_missing_technology_file_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot be read"):
        wiring.read_interconnect(tmp_path / "none.itf")


# --- report --------------------------------------------------------------------------------------


def test_a_report_reads_back():
    report = wiring.read_report(CASES / "wiring_report.txt")
    assert report.line["width"] == 6.0 and report.line["printed"].value == 0.2547
    assert report.wires["Lwire1a"] == (("l1a", "w1a"), 10.0, (9.0, 3.0), wiring.Printed("5.2"))
    assert report.wires["Lwire0"][2] is None
    path, resistance, inductance, segments = report.paths[0]
    assert (path.bit, path.net, resistance.value, inductance.decimals) == ("bit_4db", "gnd3", 0.5, 2)
    assert path.segments[1] == Stack("Metal1", "TopMetal2", 10.0, 3.0, (100, 100, 100, 100, 20, 5))
    assert path.segments[2] == Bar(("TopMetal2",), 20.0, 20.0)


def test_a_formatted_path_reads_back_with_its_values():
    tech = wiring.read_interconnect()
    path = GroundPath("bit_2db", "gnd2", (Bar(("Metal1",), 0.78, 6.28),
                                          Stack("Metal1", "TopMetal2", 6.28, 3.0, (78, 78, 78, 78, 18, 3)),
                                          Bar(("TopMetal2",), 13.76, 16.75)))
    line = wiring.format_line("TopMetal2", 5.94, 3.0, 3.0, 6.0, wiring.coplanar_inductance(5.94, 3, 3, 6))
    wire = wiring.format_wire("Lwire0", ("w0", "rfi"), 14.89, None, 3.8e-12)
    text = "\n".join([line, wire] + wiring.format_path(path, tech)) + "\n"
    report = wiring.parse_report(text)
    read, resistance, inductance, _ = report.paths[0]
    assert read == path
    assert resistance.value == pytest.approx(path.resistance(tech), abs=1e-4)
    assert inductance.value == pytest.approx(path.inductance(tech) / PH, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("wire Lwire0", "wires Lwire0"), "not understood"),
    (lambda text: text.replace("0.5000 ohm, 5.00 pH", "0.5000 ohm, five pH"), "not understood"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("line")) + "\n", "no line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(("ground", "  "))) + "\n",
     "no ground paths"),
    (lambda text: text.rstrip("\n"), "cut short"),
    (lambda text: text.replace("ground bit_4db gnd3: 0.5000 ohm, 5.00 pH\n", ""), "before any ground path"),
])
def test_a_garbled_report_fails(tmp_path, change, message):
    path = tmp_path / "report.txt"
    path.write_text(change((CASES / "wiring_report.txt").read_text()))
    with pytest.raises(WiringError, match=message):
        wiring.read_report(path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(WiringError, match="cannot be read"):
        wiring.read_report(tmp_path / "none.txt")


# --- the drawn layout against the macro ----------------------------------------------------------


def ground_value(words):
    """(nodes, value) of an Rground or Lground line, written as scale times its value."""
    value = " ".join(words[3:])
    match = re.fullmatch(r"\{max\(scale\*([0-9.]+)(p?), [0-9.e-]+\)\}", value)
    assert match, f"{words[0]}: {value} is not written as scale times a value"
    return tuple(words[1:3]), float(match.group(1)) * (PH if match.group(2) else 1)


def macro_values(text):
    """{element: value} of the macro's wiring inductors and its rf_ground elements, in ohm and H."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"Lwire\w+", words[0]):
            values[words[0]] = (tuple(words[1:3]), float(words[3].rstrip("p")) * PH)
        elif words and re.fullmatch(r"[RL]ground\d", words[0]):
            values[words[0]] = ground_value(words)
    return values


def within_print(value, printed):
    return abs(value - printed.value) <= 0.5 * 10 ** -printed.decimals + 1e-12


def drawn(report_path, macro_path, read_macro):
    """The kit's interconnect, the layout's wiring report and the macro's values."""
    assert report_path.is_file(), f"{report_path} is missing: run make layout"
    return wiring.read_interconnect(), wiring.read_report(report_path), read_macro(macro_path.read_text())


def test_the_macro_carries_the_drawn_estimate():
    tech, report, macro = drawn(REPORT, MACRO, macro_values)

    # the estimate recomputed from the printed geometry gives the printed values
    line = report.line
    per_um = wiring.coplanar_inductance(line["width"], line["slot"], line["thickness"], line["ground"])
    assert within_print(per_um / PH, line["printed"])
    for name, (nodes, length, stub, printed) in report.wires.items():
        inductance = wiring.wire_inductance(length, stub, line["printed"].value * PH, tech)
        assert within_print(inductance / PH, printed), name
        assert macro[name] == (nodes, pytest.approx(printed.value * PH, rel=1e-9, abs=0)), name
    assert len(report.wires) == 8

    nets = {}
    for path, resistance, inductance, segments in report.paths:
        assert within_print(path.resistance(tech), resistance), path.bit
        assert within_print(path.inductance(tech) / PH, inductance), path.bit
        for segment, (segment_ohm, segment_ph) in zip(path.segments, segments):
            assert within_print(segment.resistance(tech), segment_ohm), path.bit
            assert within_print(segment.inductance(tech) / PH, segment_ph), path.bit
        nets[path.net] = (resistance.value, inductance.value * PH)
    assert sorted(nets) == ["gnd0", "gnd1", "gnd2", "gnd3"]

    # each gndK reaches vss through its R and then its L
    for net, (resistance, inductance) in nets.items():
        index = net[-1]
        (r_nodes, r_value), (l_nodes, l_value) = macro[f"Rground{index}"], macro[f"Lground{index}"]
        assert r_nodes[0] == net and r_nodes[1] == l_nodes[0] and l_nodes[1] == "vss"
        assert r_value == pytest.approx(resistance, rel=1e-9, abs=0)
        assert l_value == pytest.approx(inductance, rel=1e-9, abs=0)


# --- the drawn phase shifter against its macro ----------------------------------------------------

PHASE_REPORT = ROOT / "build" / "gds" / "rovphase_core_wiring.txt"
PHASE_MACRO = ROOT / "cells" / "rovphase.spice"


def test_a_wire_reads_back_with_its_resistance():
    tech = wiring.read_interconnect()
    resistance = wiring.wire_resistance(20.0, 5.94, (9.0, 3.0), tech)
    assert resistance == pytest.approx(0.011 * (20.0 / 5.94 + 9.0 / 3.0), rel=1e-9)
    line = wiring.format_line("TopMetal2", 5.94, 3.0, 3.0, 6.0, wiring.coplanar_inductance(5.94, 3, 3, 6))
    wire = wiring.format_wire("Lwire1a", ("l1a", "w1a"), 20.0, (9.0, 3.0), 7.4e-12, resistance)
    path = wiring.format_path(GroundPath("bit_45deg_XMsla", "gnd2", (Bar(("TopMetal2",), 5.0, 5.0),)), tech)
    report = wiring.parse_report("\n".join([line, wire] + path) + "\n")
    assert report.wires["Lwire1a"][2] == (9.0, 3.0)
    assert report.resistances["Lwire1a"].value == pytest.approx(resistance, abs=5e-5)


def test_a_wire_without_a_resistance_gives_none():
    report = wiring.read_report(CASES / "wiring_report.txt")
    assert report.resistances == {}


def phase_macro_values(text):
    """{element: (nodes, value)} of the macro's Lwire, Rwire, Rground and Lground elements."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"[LR]wire\w+", words[0]):
            number = words[3]
            values[words[0]] = (tuple(words[1:3]), float(number.rstrip("p")) * (PH if number.endswith("p") else 1))
        elif words and re.fullmatch(r"[RL]ground\d", words[0]):
            values[words[0]] = ground_value(words)
    return values


def test_the_phase_macro_carries_the_drawn_estimate():
    tech, report, macro = drawn(PHASE_REPORT, PHASE_MACRO, phase_macro_values)

    # each wire is its L then its R, from the report's first node to its second
    line = report.line
    for name, (nodes, length, stub, printed) in report.wires.items():
        inductance = wiring.wire_inductance(length, stub, line["printed"].value * PH, tech)
        assert within_print(inductance / PH, printed), name
        # the lengths are printed to 0.01 um, so the recomputed R may move by their rounding
        spans = [wiring.wire_resistance(max(0.0, length + d) if length else 0.0, line["width"],
                                        (stub[0] + d, stub[1]) if stub else None, tech)
                 for d in (-0.005, 0.005)]
        half = 0.5 * 10 ** -report.resistances[name].decimals + 1e-12
        assert min(spans) - half <= report.resistances[name].value <= max(spans) + half, name
        suffix = name[len("Lwire"):]
        (l_nodes, l_value), (r_nodes, r_value) = macro[name], macro["Rwire" + suffix]
        assert (l_nodes[0], r_nodes[1]) == nodes and l_nodes[1] == r_nodes[0], name
        assert l_value == pytest.approx(printed.value * PH, rel=1e-9, abs=0), name
        assert r_value == pytest.approx(report.resistances[name].value, rel=1e-9, abs=0), name
    assert len(report.wires) == 10 + 9

    # each gndK reaches vss through the R and L of its worst path
    worst = {}
    for path, resistance, inductance, segments in report.paths:
        assert within_print(path.resistance(tech), resistance), path.bit
        assert within_print(path.inductance(tech) / PH, inductance), path.bit
        if path.net not in worst or inductance.value > worst[path.net][1].value:
            worst[path.net] = (resistance, inductance)
    assert sorted(worst) == ["gnd0", "gnd1", "gnd2", "gnd3", "gnd4"]
    for net, (resistance, inductance) in worst.items():
        index = net[-1]
        (r_nodes, r_value), (l_nodes, l_value) = macro[f"Rground{index}"], macro[f"Lground{index}"]
        assert r_nodes[0] == net and r_nodes[1] == l_nodes[0] and l_nodes[1] == "vss"
        assert r_value == pytest.approx(resistance.value, rel=1e-9, abs=0), net
        assert l_value == pytest.approx(inductance.value * PH, rel=1e-9, abs=0), net
