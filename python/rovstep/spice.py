"""ngspice runs of the command benches, on the netlists and header that signoff supplies."""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence, Union

from .errors import BenchError

PathLike = Union[str, Path]

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Setting:
    """Where a command bench runs: its folder, the corner header and the cells' netlist."""

    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environ: Mapping[str, str] = os.environ) -> "Setting":
        """Read SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST; raise unless all name files."""
        paths = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = environ.get(name, "")
            if not value:
                raise BenchError(f"{name} is not set: run this command as a signoff bench")
            paths[name] = Path(value)
        if not paths["SIGNOFF_DIR"].is_dir():
            raise BenchError(f"{paths['SIGNOFF_DIR']}: no such folder")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[name].is_file():
                raise BenchError(f"{name}: {paths[name]} is not a file")
        return cls(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])


def compose(deck: PathLike, setting: Setting) -> str:
    """Return ``deck`` with the header and netlist included after its title line.

    The deck's own ``.include`` lines are kept, each resolved against the
    deck's folder, so the deck runs from any folder.
    """
    deck = Path(deck)
    try:
        lines = deck.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise BenchError(f"{deck}: cannot be read: {exc}") from exc
    if not lines or not lines[0].strip():
        raise BenchError(f"{deck}: no title line")

    body = []
    for line in lines[1:]:
        match = _INCLUDE.match(line)
        if match:
            target = (deck.parent / match.group(1)).resolve()
            if not target.is_file():
                raise BenchError(f"{deck}: included file {match.group(1)} does not exist")
            line = f".include {target}"
        body.append(line)
    head = [lines[0], f".include {setting.header.resolve()}", f".include {setting.netlist.resolve()}"]
    return "\n".join(head + body) + "\n"


def run_deck(deck: PathLike, setting: Setting, folder: PathLike, outputs: Sequence[str]) -> Path:
    """Run ``deck`` composed with ``setting`` in ``folder``; return the folder.

    Each call writes run.sp and run.log in ``folder``; see :func:`run_ngspice`.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, setting), encoding="ascii")
    return run_ngspice(folder, outputs)


def run_ngspice(folder: PathLike, outputs: Sequence[str],
                environment: Mapping[str, str] | None = None) -> Path:
    """Run ``folder``/run.sp in ngspice, logging to run.log; return the folder.

    The run must end with status 0, print no error, and leave every file
    named in ``outputs``; otherwise :class:`BenchError` names the log.
    """
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / "run.log"
    with open(log, "w", encoding="ascii", errors="replace") as stream:
        status = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, env=None if environment is None else dict(environment),
        ).returncode
    if status != 0:
        raise BenchError(f"{log}: ngspice ended with status {status}")
    text = log.read_text(encoding="ascii", errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{log}: ngspice reports {errors[0].strip()!r}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"{log}: the run left no {', '.join(missing)}")
    return folder
