"""Builds and runs the rovstep_ctrl bench in Icarus and prints its figures (see --help)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "rovstep_ctrl_tb.sv"
TOP = "rovstep_ctrl_tb"
RTL = "rtl/rovstep_ctrl.sv"
FOLDER_VARIABLE = "SIGNOFF_DIR"
SECTIONS = ("reset", "random", "chain", "window", "mid_frame", "mode", "pd")
FIGURES = tuple(f"{section}_{count}" for section in SECTIONS for count in ("checks", "failures")) + (
    "random_frames", "sclk_cycles", "le_pulses",
    "checks", "failures", "unknown_before_reset", "unknown_after_reset",
)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\d+)$")
VERDICT = re.compile(r"^BENCH (PASS|FAIL)$")
NOTES = ("mismatch ",)


class RunError(Exception):
    pass


def parse(text):
    """Figures of the bench's log as {name: int}; raise on any line it can't account for."""
    figures = {}
    verdicts = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(NOTES):
            continue
        if "did not finish" in line:
            raise RunError(f"line {number}: {line}")
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise RunError(f"line {number}: {name} printed twice")
            figures[name] = int(value)
            continue
        if VERDICT.match(line):
            verdicts.append(line)
            continue
        raise RunError(f"line {number} can't be parsed: {line!r}")

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError("the simulation ended without printing " + ", ".join(missing))
    unknown = [name for name in figures if name not in FIGURES]
    if unknown:
        raise RunError("unexpected figures " + ", ".join(unknown))
    if len(verdicts) != 1 or text.rstrip().splitlines()[-1] != verdicts[0]:
        raise RunError("the simulation did not end on its BENCH line")
    return figures


def run(command, log, cwd):
    """Run command in cwd, keep its output in log and return its stdout."""
    done = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log.write_text("$ " + " ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-10:]
        raise RunError(f"{command[0]} exited with status {done.returncode} (see {log}):\n"
                       + "\n".join(tail))
    if done.stderr.strip():
        sys.stderr.write(done.stderr)
    return done.stdout


def simulate(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    if not rtl.is_file():
        raise RunError(f"{rtl}: no such file")
    folder.mkdir(parents=True, exist_ok=True)

    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), str(BENCH), str(rtl)],
        folder / "compile.log", folder)
    out = run(["vvp", "-n", str(image)], folder / "sim.log", folder)

    for line in out.splitlines():
        if line.startswith(NOTES):
            print(line, file=sys.stderr)
    return parse(out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compile and run tb/rovstep_ctrl_tb.sv with Icarus on an RTL file and print "
                    "its figures as name = number lines. Mismatches counted by the bench are "
                    "figures, not errors; the exit status is 1 only when the bench could not "
                    "be built or run to its end.")
    parser.add_argument("rtl", nargs="?", default=str(ROOT / RTL),
                        help=f"RTL of rovstep_ctrl (default {RTL})")
    parser.add_argument("--out", metavar="FOLDER",
                        help=f"run folder (default ${FOLDER_VARIABLE} when set, else build/tb)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get(FOLDER_VARIABLE) or str(ROOT / "build" / "tb")

    try:
        figures = simulate(Path(args.rtl).resolve(), Path(folder).resolve())
    except RunError as exc:
        print(f"ctrl_tb: {exc}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
