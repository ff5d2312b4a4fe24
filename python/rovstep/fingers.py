"""Merge the single-finger MOS devices of an extracted netlist back into multi-finger devices.

Magic writes one device per gate finger. With capacitance-only extraction every finger of
one transistor sits on the same four nets, so the fingers are summed into one device with
ng fingers, the total width and the summed junction areas and perimeters, which is how the
schematic states it. Every other line, the wiring capacitors included, is kept as it is.

Usage: python3 -m rovstep.fingers EXTRACTED MERGED
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .errors import RovstepError
from .files import read_text

PROG = "python3 -m rovstep.fingers"

#: MOS models of the kit whose fingers are merged.
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
#: Instance parameters that add up over the fingers.
SUMMED = ("w", "ad", "as", "pd", "ps")

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
_ELEMENT = re.compile(r"^[XxCcRr]\S*$")


class NetlistError(RovstepError):
    """An extracted netlist is missing, truncated or garbled."""


def parse_value(text: str) -> float:
    """Value of a SPICE number such as ``2.5u`` or ``4.3898e-16``."""
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * _SCALE[match.group(2)]


def format_value(value: float, unit: str) -> str:
    """``value`` in the unit prefix ``unit`` (u or p), to six significant digits."""
    return f"{value / _SCALE[unit]:.6g}{unit}"


@dataclass
class Finger:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    others: dict


@dataclass
class Device:
    """Fingers on one gate, bulk, pair of diffusion nets and length."""

    name: str
    first: Finger
    fingers: list = field(default_factory=list)

    def add(self, finger: Finger) -> None:
        values = dict(finger.values)
        if finger.drain != self.first.drain:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        self.fingers.append(values)

    def line(self) -> str:
        first = self.first
        total = {key: sum(values[key] for values in self.fingers) for key in SUMMED}
        words = [self.name, first.drain, first.gate, first.source, first.bulk, first.model,
                 f"w={format_value(total['w'], 'u')}", f"l={format_value(first.values['l'], 'u')}",
                 f"ng={len(self.fingers)}"]
        words += [f"{key}={format_value(total[key], 'p' if key in ('ad', 'as') else 'u')}"
                  for key in ("ad", "as", "pd", "ps")]
        words += [f"{key}={value}" for key, value in first.others.items()]
        return " ".join(words)


def _finger(words: list[str], where: str) -> Finger:
    """A MOS line split in words: name, four nets, model and key=value parameters."""
    if len(words) < 6:
        raise NetlistError(f"{where}: MOS line has fewer than four nets and a model")
    drain, gate, source, bulk, model = words[1:6]
    values, others = {}, {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep or not key or not text:
            raise NetlistError(f"{where}: {word!r} is not a key=value parameter")
        if key in values or key in others:
            raise NetlistError(f"{where}: parameter {key} given twice")
        if key in SUMMED or key == "l":
            values[key] = parse_value(text)
        elif key in ("ng", "m", "nf"):
            if parse_value(text) != 1:
                raise NetlistError(f"{where}: {key}={text}, but only single fingers are merged")
        else:
            others[key] = text
    missing = [key for key in SUMMED + ("l",) if key not in values]
    if missing:
        raise NetlistError(f"{where}: MOS line lacks {', '.join(missing)}")
    return Finger(drain, gate, source, bulk, model, values, others)


def merge(text: str, source: str = "netlist") -> tuple[str, int, int]:
    """Return the merged netlist, the number of MOS fingers read and of devices written."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source}: continuation lines are not expected in Magic's netlist")

    out: list[str] = []
    devices: dict[tuple, Device] = {}
    inside = False
    fingers = merged = 0
    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt inside a subcircuit")
            inside = True
            out.append(line)
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            out.extend(device.line() for device in devices.values())
            merged += len(devices)
            devices.clear()
            inside = False
            out.append(line)
            continue
        if keyword == ".end":
            out.append(line)
            continue
        if not inside or not _ELEMENT.match(words[0]):
            raise NetlistError(f"{where}: line not understood: {line.strip()!r}")
        if keyword.startswith("x") and len(words) > 5 and words[5] in MOS_MODELS:
            finger = _finger(words, where)
            diffusion = tuple(sorted((finger.drain, finger.source)))
            key = (finger.model, finger.gate, finger.bulk, diffusion, finger.values["l"],
                   tuple(sorted(finger.others.items())))
            if key not in devices:
                devices[key] = Device(f"XM{len(devices)}_{words[0]}", finger)
            devices[key].add(finger)
            fingers += 1
            continue
        out.append(line)

    if inside:
        raise NetlistError(f"{source}: no .ends, the netlist was cut short")
    if fingers == 0:
        raise NetlistError(f"{source}: no MOS device found")
    return "\n".join(out) + "\n", fingers, merged


def main(argv: Sequence[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 2:
        print(f"usage: {PROG} EXTRACTED MERGED", file=sys.stderr)
        return 2
    extracted, merged_path = Path(args[0]), Path(args[1])
    try:
        text = read_text(extracted, NetlistError)
        merged, fingers, devices = merge(text, str(extracted))
    except RovstepError as exc:
        print(f"{PROG}: error: {exc}", file=sys.stderr)
        return 1
    header = f"* MOS fingers merged by {PROG} from {extracted}: {fingers} fingers into {devices} devices\n"
    merged_path.write_text(header + merged, encoding="ascii")
    print(f"{merged_path}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
