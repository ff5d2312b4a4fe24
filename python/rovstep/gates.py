"""SPICE subcircuit of a gate-level netlist, from Yosys's JSON and the kit's cell netlists."""

from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path
from typing import Mapping, Sequence, Union

from .errors import RovstepError

PathLike = Union[str, Path]

SUPPLY_PINS = ("VDD", "VSS")
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class NetlistError(RovstepError):
    """A gate-level netlist or a cell library can't be turned into a SPICE subcircuit."""


def cell_ports(library: PathLike) -> dict[str, list[str]]:
    """Return the port order of every subcircuit in a SPICE library, continuation lines joined."""
    path = Path(library)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = {}
    for line in lines:
        match = _SUBCKT.match(line)
        if match:
            ports[match.group(1)] = [word for word in match.group(2).split() if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt in the library")
    return ports


def _label(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def _net_names(module: Mapping) -> dict[int, str]:
    """Name each bit after the first visible net that holds it, or n<bit> if only Yosys named it."""
    names: dict[int, str] = {}
    ranked = sorted(module.get("netnames", {}).items(),
                    key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, entry in ranked:
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            if entry.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                names[bit] = _label(name if len(bits) == 1 else f"{name}_{index}")
    return names


def subcircuit(netlist: Mapping, top: str, ports: Mapping[str, Sequence[str]]) -> str:
    """Return the SPICE subcircuit of module ``top`` of a Yosys JSON netlist.

    The subcircuit's pins are the module's ports in their order, then vdd and vss.
    Constant bits are tied to the supplies.
    """
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]
    names = _net_names(module)

    def net(bit) -> str:
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, int) and bit in names:
            return names[bit]
        raise NetlistError(f"{top}: bit {bit!r} is neither a net nor a constant")

    pins = []
    for name, port in module.get("ports", {}).items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"{top}: port {name} is a bus; only single-bit ports are served")
        if names.get(port["bits"][0]) != name:
            raise NetlistError(f"{top}: port {name} shares its net with another port")
        pins.append(name)
    if not pins:
        raise NetlistError(f"{top}: the module has no ports")

    lines = [f".subckt {top} {' '.join(pins)} vdd vss"]
    for number, (instance, cell) in enumerate(sorted(module.get("cells", {}).items()), 1):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"{top}: cell {kind} of {instance} is not in the kit's SPICE library")
        connections = cell["connections"]
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_NETS[pin])
                continue
            if pin not in connections or len(connections[pin]) != 1:
                raise NetlistError(f"{top}: pin {pin} of {instance} ({kind}) is not connected")
            nodes.append(net(connections[pin][0]))
        extra = set(connections) - set(ports[kind])
        if extra:
            raise NetlistError(f"{top}: {instance} ({kind}) has pins {sorted(extra)} that the cell lacks")
        label = f"g{number}" if instance.startswith("$") else _label(instance)
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    if len(lines) == 1:
        raise NetlistError(f"{top}: the module holds no cells")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rovstep.gates",
        description="Write a Yosys JSON gate-level netlist as a SPICE subcircuit of the kit's cells.",
    )
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("library", help="the kit's standard-cell SPICE library, for the port order")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to write")
    args = parser.parse_args(argv)
    try:
        try:
            netlist = json.loads(Path(args.netlist).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise NetlistError(f"{args.netlist}: {error}") from None
        text = subcircuit(netlist, args.top, cell_ports(args.library))
    except RovstepError as error:
        print(f"rovstep.gates: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(
        f"* {args.top}, written by python3 -m rovstep.gates from {Path(args.netlist).name}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
