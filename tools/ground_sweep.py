"""Reruns the sparams decks of a run with each bit's RF ground estimate scaled (see --help)."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rovstep import RovstepError  # noqa: E402
from rovstep.benches import run_sparams  # noqa: E402
from rovstep.spice import run_ngspice  # noqa: E402
from rovstep.touchstone import N_STATES, state_file_name  # noqa: E402

CORNERS = "tt,ss_hot,ff_cold,ss_cold,ss_bcs_cold"
MACRO_LINE = re.compile(r"^(\.subckt rovstep .*) ground=1$", re.MULTILINE)
FIGURES = ("rms_amp_err_db", "rms_phase_err_deg", "ref_il_db", "return_loss_db")


def prepare(run: Path, out: Path, corner: str, scale: str) -> Path:
    """Copy the run's sparams deck of ``corner`` with the macro's ground parameter set to ``scale``."""
    source = run / "sparams" / corner
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise SystemExit(f"{source / name}: missing; the run holds no sparams at {corner}")
    deck, count = MACRO_LINE.subn(rf"\1 ground={scale}", (source / "run.sp").read_text())
    if count != 1:
        raise SystemExit(f"{source / 'run.sp'}: no rovstep subcircuit with ground=1")
    folder = out / f"{corner}_{scale}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text((source / "cells.spice").read_text())
    return folder


def simulate(folder: Path) -> str:
    """Run one copied deck; return its main figures as one line, or the error."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.parent))
    try:
        run_ngspice(folder, [state_file_name(code) for code in range(N_STATES)], environment)
        figures = dict(run_sparams(folder))
    except RovstepError as exc:
        return f"error: {exc}"
    return ", ".join(f"{name}={figures[name]:.5g}" for name in FIGURES)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/ground/sim/spec",
                        help="run folder (signoff sim --out FOLDER, then spec) whose sparams decks are reused")
    parser.add_argument("--out", default="build/ground/sweep")
    parser.add_argument("--corner", default=CORNERS, help="corners, with commas between them")
    parser.add_argument("--scale", default="0,0.5,1,2", help="ground estimate scales, with commas between them")
    parser.add_argument("-j", type=int, default=3, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    run, out = ROOT / args.run, ROOT / args.out
    points = [(corner, scale) for corner in args.corner.split(",") for scale in args.scale.split(",")]
    folders = [prepare(run, out, corner, scale) for corner, scale in points]

    # The start-up file of the run loads the kit's OSDI models and sets one thread.
    startup = run.parent / "spice" / ".spiceinit"
    if not startup.is_file():
        raise SystemExit(f"{startup}: missing; it comes with the run")
    (out / ".spiceinit").write_text(startup.read_text())

    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(simulate, folders))

    status = 0
    for (corner, scale), result in zip(points, results):
        print(f"sparams {corner} ground={scale}: {result}")
        status |= result.startswith("error: ")
    print(f"Extracted core, decks of {args.run} with the macro's ground scaled; runs in {args.out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
