"""Gate-level netlists written as SPICE subcircuits of the kit's cells."""

import json

import pytest

from rovstep.gates import NetlistError, cell_ports, main, subcircuit

LIBRARY = """\
* two cells
.subckt cell_inv Y A VDD VSS
XN0 Y A VSS VSS nmos w=1u l=0.13u
.ends
.subckt cell_dff Q CLK D
+ RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None, netnames=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    netnames = netnames or {"a": {"hide_name": 0, "bits": [2]}, "y": {"hide_name": 0, "bits": [3]},
                            "$abc$1": {"hide_name": 1, "bits": [4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}}


def inverter(a, y, name="$abc$7"):
    return {name: {"type": "cell_inv", "connections": {"A": [a], "Y": [y]}}}


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return cell_ports(path)


def test_port_order_joins_continuation_lines(library):
    assert library["cell_dff"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_two_inverters_in_the_kit_order(library):
    cells = {**inverter(2, 4), **inverter(4, 3, "$abc$8")}
    text = subcircuit(netlist(cells), "top", library)
    assert text.splitlines() == [
        ".subckt top a y vdd vss",
        "xg1 n4 a vdd vss cell_inv",
        "xg2 y n4 vdd vss cell_inv",
        ".ends top",
    ]


def test_constant_bits_tie_to_the_supplies(library):
    text = subcircuit(netlist(inverter("1", 3)), "top", library)
    assert "xg1 y vdd vdd vss cell_inv" in text


@pytest.mark.parametrize("cells, message", [
    ({"$1": {"type": "cell_nand", "connections": {"A": [2], "Y": [3]}}}, "not in the kit"),
    ({"$1": {"type": "cell_inv", "connections": {"A": [2]}}}, "not connected"),
    ({"$1": {"type": "cell_inv", "connections": {"A": [2], "Y": [3], "B": [4]}}}, "lacks"),
    ({"$1": {"type": "cell_inv", "connections": {"A": ["x"], "Y": [3]}}}, "neither a net"),
    ({}, "no cells"),
])
def test_broken_netlists_are_refused(library, cells, message):
    with pytest.raises(NetlistError, match=message):
        subcircuit(netlist(cells), "top", library)


def test_bus_port_is_refused(library):
    ports = {"a": {"direction": "input", "bits": [2, 5]}, "y": {"direction": "output", "bits": [3]}}
    with pytest.raises(NetlistError, match="bus"):
        subcircuit(netlist(inverter(2, 3), ports=ports), "top", library)


def test_missing_module_is_refused(library):
    with pytest.raises(NetlistError, match="no module"):
        subcircuit(netlist(inverter(2, 3)), "other", library)


def test_library_without_subcircuits_is_refused(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no .subckt"):
        cell_ports(path)


def test_command_line_writes_the_file_and_fails_on_bad_json(tmp_path, capsys):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(netlist(inverter(2, 3))))
    out = tmp_path / "top.spice"
    assert main([str(good), str(library), str(out), "--top", "top"]) == 0
    assert out.read_text().splitlines()[1] == ".subckt top a y vdd vss"
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    assert main([str(bad), str(library), str(out), "--top", "top"]) == 1
    assert "bad.json" in capsys.readouterr().err
