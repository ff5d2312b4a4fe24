"""The series coils and wiring of the macro, read from its netlist."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Union

from .errors import RovstepError
from .files import read_text

PathLike = Union[str, Path]

#: Subcircuit of a lumped interstage coil; its one parameter is l.
COIL_CELL = "coil_q15"
#: Instance of the core in the macro.
CORE_CELL = "rovstep_core"
#: The bits' RF grounds to vss; it lies on no gap of the line, and the sections hold it.
GROUND_CELL = "rf_ground"

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


class NetlistError(RovstepError):
    """The macro netlist is missing or does not hold the coil chain the model expects."""


@dataclass(frozen=True)
class Element:
    """A series element of a gap: a coil (Q 15 model) or plain wiring inductance, in henry."""

    name: str
    kind: str  # "coil" or "wire"
    inductance: float
    nodes: tuple[str, str]


@dataclass(frozen=True)
class Gap:
    """The series elements between two nodes, in order from ``start`` to ``end``."""

    start: str
    end: str
    elements: tuple[Element, ...]


def spice_number(text: str) -> float:
    """Return the value of a SPICE number such as ``163p`` or ``9.2e-12``."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def _subckt(path: Path, name: str) -> tuple[list[str], list[str]]:
    """Return the port list and the element lines of subcircuit ``name``."""
    lines, ports, body, inside = [], None, [], False
    for raw in read_text(path, NetlistError).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports, inside = [t for t in tokens[2:] if "=" not in t], True
        elif head == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise NetlistError(f"{path}: no complete subcircuit {name}")


def read_elements(path: PathLike, macro: str = "rovstep") -> tuple[list[str], list[str], list[Element]]:
    """Return the macro's ports, the core's nodes and every series element of ``macro``.

    Only the core instance, one rf_ground instance, coil_q15 instances and inductors may appear.
    """
    path = Path(path)
    ports, body = _subckt(path, macro)
    core, grounds, elements = None, 0, []
    for line in body:
        tokens = line.split()
        name = tokens[0]
        kind = name[0].lower()
        if kind == "x":
            cell = next((t for t in reversed(tokens[1:]) if "=" not in t), "")
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            if cell == CORE_CELL:
                core = [t for t in tokens[1:-1] if "=" not in t]
            elif cell == GROUND_CELL:
                grounds += 1
            elif cell == COIL_CELL:
                if len(tokens) < 4 or "l" not in params:
                    raise NetlistError(f"{path}: {name}: a coil needs two nodes and l=")
                elements.append(Element(name, "coil", spice_number(params["l"]), (tokens[1], tokens[2])))
            else:
                raise NetlistError(f"{path}: {name}: cell {cell!r} is neither the core nor a coil")
        elif kind == "l":
            if len(tokens) != 4:
                raise NetlistError(f"{path}: {name}: an inductor needs two nodes and a value")
            elements.append(Element(name, "wire", spice_number(tokens[3]), (tokens[1], tokens[2])))
        else:
            raise NetlistError(f"{path}: {name}: the model knows no element of this kind")
    if core is None:
        raise NetlistError(f"{path}: {macro} holds no {CORE_CELL} instance")
    if grounds > 1:
        raise NetlistError(f"{path}: {macro} holds {grounds} {GROUND_CELL} instances")
    return ports, core, elements


def chain(elements: list[Element], start: str, end: str) -> Gap:
    """Return the series path of ``elements`` from node ``start`` to node ``end``.

    Every inner node must join exactly two elements; a branch, a dead end or a
    loop is an error.
    """
    path, node, used = [], start, set()
    while node != end:
        touching = [e for e in elements if node in e.nodes and e.name not in used]
        if len(touching) != 1:
            found = ", ".join(e.name for e in touching) or "nothing"
            raise NetlistError(f"from {start} to {end}: node {node} joins {found}, not one series element")
        element = touching[0]
        used.add(element.name)
        path.append(element)
        node = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
        inner = [e for e in elements if node in e.nodes]
        if node != end and len(inner) != 2:
            raise NetlistError(f"from {start} to {end}: node {node} is not a plain series node")
    return Gap(start, end, tuple(path))


def read_gaps(path: PathLike, core_ports: tuple[str, ...], macro: str = "rovstep") -> list[Gap]:
    """Return the five gaps of the line: rf_in to the first section, between sections, to rf_out.

    ``core_ports`` names the core's RF ports in the order of its port list;
    the macro's first two ports are its RF input and output.
    """
    ports, core, elements = read_elements(path, macro)
    if len(core) < len(core_ports):
        raise NetlistError(f"{path}: the {CORE_CELL} instance has too few nodes")
    node = dict(zip(core_ports, core))
    ends = [(ports[0], node["rfi"]), (node["l1a"], node["l1b"]), (node["l2a"], node["l2b"]),
            (node["l3a"], node["l3b"]), (node["rfo"], ports[1])]
    gaps = [chain(elements, start, end) for start, end in ends]
    used = {e.name for gap in gaps for e in gap.elements}
    left = [e.name for e in elements if e.name not in used]
    if left:
        raise NetlistError(f"{path}: {', '.join(left)} lie on no gap of the line")
    return gaps
