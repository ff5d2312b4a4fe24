"""Command line of the bench post-processing: python3 -m rovstep BENCH [FOLDER]."""

from __future__ import annotations

import argparse
import math
import os
import sys
from typing import Sequence

from . import benches, carry, command, serial, touchstone
from .errors import RovstepError
from .spice import Setting

PROG = "python3 -m rovstep"
MACROS = ("rovstep", "rovphase")
#: Phase band of rovphase's wake-up, degrees.
WAKE_PHASE_DEG = 2.0
FOLDER_VARIABLE = "SIGNOFF_DIR"


def _positive(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def _codes(text: str) -> tuple[int, ...]:
    try:
        codes = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of codes") from None
    if len(codes) < 2 or not all(0 <= code < touchstone.N_STATES for code in codes):
        raise argparse.ArgumentTypeError(
            f"{text!r} must hold at least two codes from 0 to {touchstone.N_STATES - 1}")
    return codes


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog=PROG,
        description="Compute the figures of a rovstep bench from the files its ngspice deck wrote.",
    )
    sub = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name: str, summary: str) -> argparse.ArgumentParser:
        p = sub.add_parser(name, help=summary, description=summary)
        p.add_argument(
            "folder", nargs="?", metavar="FOLDER",
            help=f"folder holding the bench output (default: ${FOLDER_VARIABLE})",
        )
        return p

    def option(p, flag, default, unit, what):
        shown = f" (default {default:g})" if default is not None else " (default: the macro's own)"
        p.add_argument(flag, type=_positive, default=default, metavar=unit.upper(),
                       help=f"{what} in {unit}{shown}")

    def macro(p):
        p.add_argument("--macro", choices=MACROS, default=MACROS[0],
                       help=f"the macro whose run it is (default {MACROS[0]})")

    p = bench("sparams", "RMS amplitude and phase error, insertion and return loss, bit steps "
                         "from the state files code_00.s2p and on (16 for rovstep, 32 for rovphase)")
    macro(p)
    p = bench("states", "RMS error of the stepped codes and power-down from states.txt "
                        "(rovstep: amplitude over the 16 codes, and the rise over its carries; "
                        "rovphase: phase over its function run)")
    macro(p)
    option(p, "--slot-ns", None, "ns", "slot length")
    option(p, "--window-ns", None, "ns", "level window at the end of each slot")
    option(p, "--carrier-ghz", 32.0, "GHz", "carrier frequency")
    p = bench("pd", "rovphase: power-down's phase and level against code 31 from pd.txt")
    option(p, "--slot-ns", benches.PD_SLOT_S / benches.NS, "ns", "slot length")
    option(p, "--window-ns", benches.PHASE_WINDOW_S / benches.NS, "ns", "level window")
    option(p, "--carrier-ghz", 32.0, "GHz", "carrier frequency")
    p = bench("wakeup", "held power-down level and wake-up time from wakeup.txt")
    macro(p)
    option(p, "--window-ns", 2.0, "ns", "held and final level windows")
    option(p, "--carrier-ghz", 32.0, "GHz", "carrier frequency")
    p = bench("idle", "largest static supply current from idle.txt")
    macro(p)
    option(p, "--slot-ns", 25.0, "ns", "slot length")
    option(p, "--window-ns", 5.0, "ns", "averaging window at the end of each slot")
    p = bench("carry", "largest rise of the output envelope above both codes' levels during a code "
                       "change, from carry.txt")
    p.add_argument("--codes", type=_codes, default=carry.MAJOR_CODES, metavar="K,K,...",
                   help="code of each slot, as the deck steps them (default "
                        + ",".join(map(str, carry.MAJOR_CODES)) + ")")
    option(p, "--slot-ns", carry.SLOT_S / benches.NS, "ns", "slot length")
    option(p, "--window-ns", carry.WINDOW_S / benches.NS, "ns", "level window at the end of each slot")
    option(p, "--carrier-ghz", 32.0, "GHz", "carrier frequency")
    p = bench("p1db", "input 1 dB compression point and small-signal gain from p1db.txt")
    option(p, "--step-ns", 1.0, "ns", "length of each input power step")
    option(p, "--carrier-ghz", 32.0, "GHz", "carrier frequency")
    bench("serial", "level error and settling after each change made through the serial "
                    "interface, from serial.txt")

    # command benches: they simulate, so they take signoff's header and netlist
    for name, summary in (
        ("sections", "simulate the core's sections in both states; print each one's step at 32 GHz"),
        ("model", "simulate the sections and the whole macro; print the cascade model's figures "
                  "and its agreement with the macro"),
    ):
        sub.add_parser(name, help=summary, description=summary + " (run by signoff, which sets "
                       "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    summary = "Monte Carlo yield of the cascade model at one corner, from sections runs"
    p = sub.add_parser("yield", help=summary, description=summary)
    p.add_argument("--corner", required=True, help="corner name, as in the run folders")
    p.add_argument("--nominal", required=True, metavar="FOLDER",
                   help="signoff output folder (spec/sections) of the nominal sections run")
    p.add_argument("--mismatch", required=True, metavar="FOLDER",
                   help="signoff output folder (spec/sections) of the mismatch sections runs")
    p.add_argument("--whole", metavar="FOLDER",
                   help="signoff output folder (spec/sparams) of whole-macro mismatch runs")
    p.add_argument("--draws", type=int, default=10000, help="model samples (default 10000)")
    p.add_argument("--seed", type=int, default=1, help="seed of the model samples (default 1)")
    p.add_argument("--macro", default=command.MACRO, help=f"macro netlist (default {command.MACRO})")
    return parser


def compute(args: argparse.Namespace, folder: str) -> benches.Figures:
    """Run the bench named by ``args.bench`` on ``folder`` and return its figures."""
    ns, ghz = benches.NS, benches.GHZ
    phase = getattr(args, "macro", None) == "rovphase"
    if args.bench == "sparams":
        return benches.run_phase_sparams(folder) if phase else benches.run_sparams(folder)
    if args.bench == "states":
        run, slot, window = ((benches.run_phase_states, benches.PHASE_SLOT_S, benches.PHASE_WINDOW_S)
                             if phase else (carry.run_states, benches.STATES_SLOT_S, benches.STATES_WINDOW_S))
        if args.slot_ns is not None:
            slot = args.slot_ns * ns
        if args.window_ns is not None:
            window = args.window_ns * ns
        return run(folder, slot_s=slot, window_s=window, carrier_hz=args.carrier_ghz * ghz)
    if args.bench == "pd":
        return benches.run_pd(folder, slot_s=args.slot_ns * ns, window_s=args.window_ns * ns,
                              carrier_hz=args.carrier_ghz * ghz)
    if args.bench == "wakeup":
        band = {"tol_deg": WAKE_PHASE_DEG} if phase else {}
        return benches.run_wakeup(folder, window_s=args.window_ns * ns,
                                  carrier_hz=args.carrier_ghz * ghz, **band)
    if args.bench == "idle":
        slots = benches.PHASE_IDLE_SLOTS if phase else benches.IDLE_SLOTS
        return benches.run_idle(folder, slot_s=args.slot_ns * ns, window_s=args.window_ns * ns,
                                slots=slots)
    if args.bench == "carry":
        return carry.run_carry(folder, args.codes, slot_s=args.slot_ns * ns,
                               window_s=args.window_ns * ns, carrier_hz=args.carrier_ghz * ghz)
    if args.bench == "p1db":
        return benches.run_p1db(folder, step_s=args.step_ns * ns, carrier_hz=args.carrier_ghz * ghz)
    if args.bench == "serial":
        return serial.run_serial(folder)
    raise RovstepError(f"unknown bench {args.bench!r}")


def format_figures(figures: benches.Figures) -> str:
    """Return the figures as ``name = number`` lines; raise if a value is not a finite number."""
    lines = []
    for name, value in figures:
        if isinstance(value, int) and not isinstance(value, bool):
            lines.append(f"{name} = {value}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise RovstepError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


def _text(args: argparse.Namespace) -> str:
    """The printed output of the bench or command named by ``args.bench``."""
    if args.bench == "yield":
        figures, lines = command.run_yield(args.corner, args.nominal, args.mismatch, args.whole,
                                           args.draws, args.seed, args.macro)
        return format_figures(figures) + "\n".join(lines) + "\n"
    if args.bench in ("sections", "model"):
        run = command.run_sections if args.bench == "sections" else command.run_model
        return format_figures(run(Setting.from_environment()))

    folder = args.folder or os.environ.get(FOLDER_VARIABLE, "")
    if not folder:
        raise RovstepError(f"no FOLDER given and {FOLDER_VARIABLE} is not set")
    if not os.path.isdir(folder):
        raise RovstepError(f"{folder}: no such folder")
    return format_figures(compute(args, folder))


def main(argv: Sequence[str] | None = None) -> int:
    """Run the command line; return the exit status."""
    args = _parser().parse_args(argv)
    try:
        text = _text(args)
    except (RovstepError, OSError) as exc:
        print(f"{PROG} {args.bench}: error: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0
