"""Series resistance and inductance of drawn wiring, estimated from its geometry.

Magic extracts capacitance only, so the inductance of the RF line and of each
bit's path to its ground pin is estimated here from what the layout script
drew, and placed in the macro netlist.  Resistance comes from the kit's
typical interconnect technology file, inductance from Grover's straight
rectangular bar and, for the line, from the conformal mapping of a coplanar
line.
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Union

from .errors import RovstepError

PathLike = Union[str, Path]

MU0 = 4e-7 * math.pi  # H/m

#: The kit's typical interconnect technology file, under $PDK_ROOT.
TECHNOLOGY_FILE = Path("ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")


class WiringError(RovstepError):
    """A technology file or a wiring report is missing, garbled or incomplete."""


# Interconnect of the kit

@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float  # um
    sheet: float  # ohm per square
    bottom: float  # um above the bottom of the stack


@dataclass(frozen=True)
class Via:
    name: str
    below: str
    above: str
    ohm_per_cut: float


@dataclass(frozen=True)
class Interconnect:
    conductors: dict
    vias: list  # from the lowest level up

    def via_between(self, below: str, above: str) -> Via:
        for via in self.vias:
            if via.below == below and via.above == above:
                return via
        raise WiringError(f"the technology has no via from {below} to {above}")

    def levels(self, bottom: str, top: str) -> list:
        """The vias of a stack from conductor ``bottom`` up to conductor ``top``."""
        path, layer = [], bottom
        while layer != top:
            upward = [via for via in self.vias if via.below == layer]
            if len(upward) != 1:
                raise WiringError(f"no single via up from {layer} towards {top}")
            path.append(upward[0])
            layer = upward[0].above
        if not path:
            raise WiringError(f"a stack from {bottom} to {top} has no via")
        return path

    def stack_height(self, bottom: str, top: str) -> float:
        """Height of a via stack, from the top of ``bottom`` to the bottom of ``top``, in um."""
        self.levels(bottom, top)
        lower, upper = self.conductors[bottom], self.conductors[top]
        return upper.bottom - (lower.bottom + lower.thickness)


_ITF_ITEM = re.compile(r"^\s*(CONDUCTOR|DIELECTRIC|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")


def read_interconnect(path: PathLike | None = None) -> Interconnect:
    """Read conductors, dielectrics and vias of an interconnect technology file.

    The file lists its layers from the top down.  Dielectrics stack on one
    another, and each conductor sits on the dielectric listed right after it.
    """
    if path is None:
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise WiringError("PDK_ROOT is not set, so the kit's technology file cannot be found")
        path = Path(root) / TECHNOLOGY_FILE
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise WiringError(f"{path}: cannot be read: {exc}") from exc

    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("$") or line.strip().startswith("TECHNOLOGY"):
            continue
        match = _ITF_ITEM.match(line)
        if not match:
            raise WiringError(f"{path}: line {number} not understood: {line.strip()!r}")
        kind, name, body = match.groups()
        fields = {}
        for pair in body.split():
            key, sep, value = pair.partition("=")
            if not sep:
                raise WiringError(f"{path}: line {number}: {pair!r} is no KEY=VALUE pair")
            fields[key] = value
        items.append((number, kind, name, fields))

    def number_of(number, fields, key):
        try:
            value = float(fields[key])
        except (KeyError, ValueError):
            raise WiringError(f"{path}: line {number}: no number for {key}") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"{path}: line {number}: {key} = {value} is out of range")
        return value

    conductors, vias, height = {}, [], 0.0
    for number, kind, name, fields in reversed(items):
        if kind == "DIELECTRIC":
            height += number_of(number, fields, "THICKNESS")
        elif kind == "CONDUCTOR":
            conductors[name] = Conductor(name, number_of(number, fields, "THICKNESS"),
                                         number_of(number, fields, "RPSQ"), height)
        else:
            if "FROM" not in fields or "TO" not in fields:
                raise WiringError(f"{path}: line {number}: via {name} needs FROM and TO")
            vias.append(Via(name, fields["FROM"], fields["TO"], number_of(number, fields, "RPV")))
    for via in vias:
        for layer in (via.below, via.above):
            if layer not in conductors:
                raise WiringError(f"{path}: via {via.name} joins {layer}, which is no conductor")
    if not conductors or not vias:
        raise WiringError(f"{path}: holds no conductors or no vias")
    return Interconnect(conductors, sorted(vias, key=lambda via: conductors[via.below].bottom))


# Inductance

def bar_inductance(length: float, width: float, thickness: float) -> float:
    """Partial self-inductance in H of a straight rectangular bar, sizes in um.

    Grover, Inductance Calculations, the straight rectangular conductor:
    L = 0.2 l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] nH, l in mm.
    """
    if min(length, width, thickness) <= 0:
        raise WiringError(f"a bar of {length} x {width} x {thickness} um has no inductance")
    l_mm = length / 1000
    ratio = (width + thickness) / length
    return 0.2 * l_mm * (math.log(2 / ratio) + 0.5 + 0.2235 * ratio) * 1e-9


def elliptic_k(k: float) -> float:
    """Complete elliptic integral of the first kind, K(k) = pi / (2 AGM(1, k'))."""
    if not 0 <= k < 1:
        raise WiringError(f"modulus {k} is outside [0, 1)")
    a, b = 1.0, math.sqrt(1 - k * k)
    while abs(a - b) > 1e-15 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def coplanar_inductance(width: float, slot: float, thickness: float, ground: float = math.inf) -> float:
    """Inductance per um, in H, of a coplanar line with ground on both sides.

    The zero-thickness conformal mapping gives the capacitance in air
    4 eps0 K(k) / K(k'), with k = a / b for a centre strip of half-width a and
    slots out to b, narrowed by grounds of finite width g (c = b + g).  The
    strip's thickness t adds the two slot walls as parallel plates, 2 eps0 t / s.
    In a quasi-TEM line L = mu0 eps0 / C(air), which does not depend on the
    dielectric.
    """
    if min(width, slot, thickness, ground) <= 0:
        raise WiringError(f"a coplanar line of {width} um in {slot} um slots has no inductance")
    a, b = width / 2, width / 2 + slot
    k = a / b
    if math.isfinite(ground):
        c = b + ground
        k *= math.sqrt((1 - b**2 / c**2) / (1 - a**2 / c**2))
    conformal = 4 * elliptic_k(k) / elliptic_k(math.sqrt(1 - k * k))
    walls = 2 * thickness / slot
    return MU0 / (conformal + walls) * 1e-6


# Ground paths

@dataclass(frozen=True)
class Bar:
    """A flat run of metal; several layers side by side are joined by vias along it."""

    layers: tuple
    length: float
    width: float

    def resistance(self, tech: Interconnect) -> float:
        conductance = sum(self.width / (tech.conductors[layer].sheet * self.length) for layer in self.layers)
        return 1 / conductance

    def inductance(self, tech: Interconnect) -> float:
        # The top layer alone, which leaves out the layers under it and so errs high.
        return bar_inductance(self.length, self.width, tech.conductors[self.layers[0]].thickness)


@dataclass(frozen=True)
class Stack:
    """A via stack, seen as a vertical bar of its height and footprint."""

    bottom: str
    top: str
    width: float
    depth: float
    cuts: tuple  # cuts of each level, from the bottom

    def resistance(self, tech: Interconnect) -> float:
        levels = tech.levels(self.bottom, self.top)
        if len(levels) != len(self.cuts) or min(self.cuts) < 1:
            raise WiringError(f"a stack from {self.bottom} to {self.top} needs cuts on {len(levels)} levels")
        return sum(via.ohm_per_cut / count for via, count in zip(levels, self.cuts))

    def inductance(self, tech: Interconnect) -> float:
        return bar_inductance(tech.stack_height(self.bottom, self.top), self.width, self.depth)


@dataclass(frozen=True)
class GroundPath:
    """One bit's path from its shunt switch source to the edge of its ground pin."""

    bit: str
    net: str
    segments: tuple

    def resistance(self, tech: Interconnect) -> float:
        return sum(segment.resistance(tech) for segment in self.segments)

    def inductance(self, tech: Interconnect) -> float:
        return sum(segment.inductance(tech) for segment in self.segments)


# Report
#
# The layout script writes the drawn geometry and the estimate in these lines,
# and the tests read them back to compare with the macro netlist.

LINE_FORMAT = ("line {layer} {width:.2f} um wide, slots {slot:.2f} um, {thickness:.2f} um thick, "
               "grounds {ground:.2f} um: {value:.4f} pH/um")
WIRE_FORMAT = "wire {name} {nodes}: line {line:.2f} um{stub}: {value:.1f} pH{resistance}"
STUB_FORMAT = ", stub {length:.2f} x {width:.2f} um"
RESISTANCE_FORMAT = ", {value:.4f} ohm"
PATH_FORMAT = "ground {bit} {net}: {resistance:.4f} ohm, {inductance:.2f} pH"
BAR_FORMAT = "  bar {layers} {length:.2f} um long, {width:.2f} um wide: {resistance:.4f} ohm, {inductance:.2f} pH"
STACK_FORMAT = ("  stack {bottom}-{top} {width:.2f} x {depth:.2f} um, cuts {cuts}: "
                "{resistance:.4f} ohm, {inductance:.2f} pH")

_NUMBER = r"([0-9]+(?:\.[0-9]+)?)"
_LINE = re.compile(rf"^line (\w+) {_NUMBER} um wide, slots {_NUMBER} um, {_NUMBER} um thick, "
                   rf"grounds {_NUMBER} um: {_NUMBER} pH/um$")
_WIRE = re.compile(rf"^wire (\w+) (\w+ \w+): line {_NUMBER} um(?:, stub {_NUMBER} x {_NUMBER} um)?: {_NUMBER} pH"
                   rf"(?:, {_NUMBER} ohm)?$")
_PATH = re.compile(rf"^ground (\w+) (\w+): {_NUMBER} ohm, {_NUMBER} pH$")
_BAR = re.compile(rf"^  bar ([\w+]+) {_NUMBER} um long, {_NUMBER} um wide: {_NUMBER} ohm, {_NUMBER} pH$")
_STACK = re.compile(rf"^  stack (\w+)-(\w+) {_NUMBER} x {_NUMBER} um, cuts ([0-9 ]+): {_NUMBER} ohm, {_NUMBER} pH$")


def format_line(layer, width, slot, thickness, ground, per_um) -> str:
    return LINE_FORMAT.format(layer=layer, width=width, slot=slot, thickness=thickness, ground=ground,
                              value=per_um * 1e12)


def format_wire(name, nodes, line, stub, inductance, resistance=None) -> str:
    """``stub`` is (length, width) in um, or None; ``resistance`` in ohm, or None to leave it out."""
    stub_text = STUB_FORMAT.format(length=stub[0], width=stub[1]) if stub else ""
    resistance_text = RESISTANCE_FORMAT.format(value=resistance) if resistance is not None else ""
    return WIRE_FORMAT.format(name=name, nodes=" ".join(nodes), line=line, stub=stub_text,
                              value=inductance * 1e12, resistance=resistance_text)


def wire_inductance(line_length: float, stub, per_um: float, tech: Interconnect, layer: str = "TopMetal2") -> float:
    """The line at ``per_um`` H/um, and a stub to a coil pin as a straight bar."""
    inductance = line_length * per_um
    if stub:
        inductance += bar_inductance(stub[0], stub[1], tech.conductors[layer].thickness)
    return inductance


def wire_resistance(line_length: float, line_width: float, stub, tech: Interconnect,
                    layer: str = "TopMetal2") -> float:
    """DC resistance of a length of line and a stub to a coil pin, both on ``layer``."""
    sheet = tech.conductors[layer].sheet
    resistance = sheet * line_length / line_width if line_length else 0.0
    if stub:
        resistance += sheet * stub[0] / stub[1]
    return resistance


def format_path(path: GroundPath, tech: Interconnect) -> list:
    lines = [PATH_FORMAT.format(bit=path.bit, net=path.net, resistance=path.resistance(tech),
                                inductance=path.inductance(tech) * 1e12)]
    for segment in path.segments:
        values = dict(resistance=segment.resistance(tech), inductance=segment.inductance(tech) * 1e12)
        if isinstance(segment, Bar):
            lines.append(BAR_FORMAT.format(layers="+".join(segment.layers), length=segment.length,
                                           width=segment.width, **values))
        else:
            lines.append(STACK_FORMAT.format(bottom=segment.bottom, top=segment.top, width=segment.width,
                                             depth=segment.depth, cuts=" ".join(map(str, segment.cuts)),
                                             **values))
    return lines


@dataclass(frozen=True)
class Printed:
    """A value as the report printed it, with the decimals it was printed to."""

    text: str

    @property
    def value(self) -> float:
        return float(self.text)

    @property
    def decimals(self) -> int:
        return len(self.text.partition(".")[2])


@dataclass(frozen=True)
class Report:
    line: dict  # layer, width, slot, thickness, ground and the printed pH/um
    wires: dict  # name: (nodes, line um, stub (um, um) or None, printed pH)
    paths: list  # (GroundPath, printed ohm, printed pH, [(printed ohm, printed pH) per segment])
    resistances: dict = field(default_factory=dict)  # name: printed ohm, for the wires that give one


def parse_report(text: str, source: str = "report") -> Report:
    """Read a wiring report; every line must be understood and every part present."""
    line, wires, paths, resistances = None, {}, [], {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{source}: line {number}"
        if not raw.strip():
            continue
        if match := _LINE.match(raw):
            if line is not None:
                raise WiringError(f"{where}: a second line entry")
            layer, *values = match.groups()
            line = dict(layer=layer, width=float(values[0]), slot=float(values[1]),
                        thickness=float(values[2]), ground=float(values[3]), printed=Printed(values[4]))
        elif match := _WIRE.match(raw):
            name, nodes, length, stub_length, stub_width, value, resistance = match.groups()
            if name in wires:
                raise WiringError(f"{where}: {name} twice")
            stub = (float(stub_length), float(stub_width)) if stub_length else None
            wires[name] = (tuple(nodes.split()), float(length), stub, Printed(value))
            if resistance is not None:
                resistances[name] = Printed(resistance)
        elif match := _PATH.match(raw):
            bit, net, resistance, inductance = match.groups()
            current = [bit, net, [], Printed(resistance), Printed(inductance), []]
            paths.append(current)
        elif (match := _BAR.match(raw)) or (match := _STACK.match(raw)):
            if current is None:
                raise WiringError(f"{where}: a segment before any ground path")
            if raw.startswith("  bar"):
                layers, length, width, resistance, inductance = match.groups()
                segment = Bar(tuple(layers.split("+")), float(length), float(width))
            else:
                bottom, top, width, depth, cuts, resistance, inductance = match.groups()
                segment = Stack(bottom, top, float(width), float(depth), tuple(int(c) for c in cuts.split()))
            current[2].append(segment)
            current[5].append((Printed(resistance), Printed(inductance)))
        else:
            raise WiringError(f"{where}: not understood: {raw.strip()!r}")

    if line is None:
        raise WiringError(f"{source}: no line entry")
    if not wires:
        raise WiringError(f"{source}: no wire entries")
    if not paths:
        raise WiringError(f"{source}: no ground paths")
    out = []
    for bit, net, segments, resistance, inductance, printed in paths:
        if not segments:
            raise WiringError(f"{source}: ground path of {bit} has no segments")
        out.append((GroundPath(bit, net, tuple(segments)), resistance, inductance, printed))
    return Report(line, wires, out, resistances)


def read_report(path: PathLike) -> Report:
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise WiringError(f"{path}: cannot be read: {exc}") from exc
    if not text.endswith("\n"):
        raise WiringError(f"{path}: does not end with a line break, it was cut short")
    return parse_report(text, str(path))
