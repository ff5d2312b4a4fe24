"""Sizes the bits and coils on the drawn core over the corners and crossings (see --help)."""

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rovstep import metrics, model, sections  # noqa: E402
from rovstep.coils import Gap, read_gaps  # noqa: E402
from rovstep.touchstone import default_grid  # noqa: E402

CONFIG = "signoff/crossings/crossings.toml"
POINTS = ("tt,ss_hot,ff_cold,ss_cold,ss_bcs_cold,"
          "ff_lowv_hot_bcs,ff_lowv_hot_wcs,ff_wcs_hot,ff_wcs_cold,ss_bcs_hot")
COILS = ("Xl0", "Xl1", "Xl2", "Xl3", "Xl4")

# bounds the search holds while it minimises the worst RMS amplitude error
PHASE_BOUND_DEG = 3.5
RETURN_LOSS_BOUND_DB = 11.5
INSERTION_LOSS_BOUND_DB = 7.2


# Sizes in the schematics and coils in the macro netlist

def set_device(text, device, values):
    """Set parameters of one xschem instance line, such as {"w": "5e-6"} on Ca."""
    pattern = re.compile(r"(\{name=%s )([^}]*)" % re.escape(device))
    match = pattern.search(text)
    if not match:
        raise SystemExit(f"no device {device} in the schematic")
    body = match.group(2)
    for key, value in values.items():
        body, count = re.subn(r"(?<![\w])%s=\S+" % key, f"{key}={value}", body, count=1)
        if count != 1:
            raise SystemExit(f"{device} has no {key}=")
    return text[:match.start(2)] + body + text[match.end(2):]


def apply(copy, changes):
    """Write the changes into the copy: BIT.DEVICE.KEY=VALUE, or COIL=PICOHENRY for Xl0..Xl4.

    KEY 'side' sets w and l of a square capacitor together."""
    by_file = {}
    for name, value in changes.items():
        if name in COILS:
            by_file.setdefault("cells/rovstep.spice", {})[name] = value
            continue
        bit, device, key = name.split(".")
        keys = {"w": value, "l": value} if key == "side" else {key: value}
        # R12 sets both T arms, which stay symmetric
        for part in (("R1", "R2") if device == "R12" else (device,)):
            by_file.setdefault(f"cells/{bit}.sch", {}).setdefault(part, {}).update(keys)
    for relative, edits in by_file.items():
        path = copy / relative
        text = path.read_text()
        if relative.endswith(".spice"):
            for coil, picohenry in edits.items():
                text, count = re.subn(r"^(%s \S+ \S+ coil_q15 l=)\S+" % coil, r"\g<1>%.1fp" % float(picohenry),
                                      text, flags=re.M)
                if count != 1:
                    raise SystemExit(f"no coil {coil} in {relative}")
        else:
            for device, values in edits.items():
                text = set_device(text, device, {k: format_size(v) for k, v in values.items()})
        path.write_text(text)


def format_size(value):
    value = float(value)
    if abs(value) < 1e-3:
        return "%.4gu" % (value * 1e6) if value >= 1e-7 else "%.4g" % value
    return "%g" % value


def make_copy(copy):
    """The tracked files of this tree in ``copy``, build/ left as it is for incremental builds."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source, target = ROOT / name, copy / name
        if source.is_file():
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


# One evaluation: build, simulate the sections, cascade

def environment(copy):
    return dict(os.environ, PYTHONPATH=str(copy / "python"))


def build(copy):
    result = subprocess.run(["make", "-s", "netlists", "layout", "extracted"], cwd=copy,
                            env=environment(copy), capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"build failed in {copy}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def simulate(copy, points, out, jobs):
    command = ["signoff", "sim", CONFIG, "sections", "--corner", points, "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=copy, env=environment(copy), capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return {point: out / "spec" / "sections" / point / "sections" for point in points.split(",")}


def scaled_gaps(gaps, scales):
    """The gaps with each coil scaled; the drawn wiring stays."""
    out = []
    for gap, scale in zip(gaps, scales):
        elements = tuple(element.__class__(element.name, element.kind,
                                           element.inductance * (scale if element.kind == "coil" else 1.0),
                                           element.nodes) for element in gap.elements)
        out.append(Gap(gap.start, gap.end, elements))
    return out


def figures(section_set, gaps, freqs):
    result = metrics.state_figures(freqs, model.cascade(section_set, gaps, freqs))
    bits = {bit.code: (bit.step_db, bit.phase_deg) for bit in result.bits}
    return {"amp": result.rms_amp_err.value, "phase": result.rms_phase_err.value, "il": result.ref_il_db,
            "rl": result.return_loss.value_db, "bits": bits}


def cost(table):
    worst = max(row["amp"] for row in table.values())
    phase = max(row["phase"] for row in table.values())
    rl = min(row["rl"] for row in table.values())
    il = max(row["il"] for row in table.values())
    penalty = (10 * max(0.0, phase - PHASE_BOUND_DEG) + max(0.0, RETURN_LOSS_BOUND_DB - rl)
               + max(0.0, il - INSERTION_LOSS_BOUND_DB))
    return worst + penalty


def tune_coils(section_sets, gaps, freqs, steps=(0.06, 0.03, 0.015)):
    """Scale the five coils, one at a time, while the cost falls."""
    scales = [1.0] * len(gaps)
    evaluate = lambda s: {p: figures(sets, scaled_gaps(gaps, s), freqs) for p, sets in section_sets.items()}  # noqa: E731
    best = cost(evaluate(scales))
    for step in steps:
        improved = True
        while improved:
            improved = False
            for index, sign in itertools.product(range(len(gaps)), (1, -1)):
                trial = list(scales)
                trial[index] *= 1 + sign * step
                value = cost(evaluate(trial))
                if value < best - 1e-5:
                    best, scales, improved = value, trial, True
    return scales, evaluate(scales)


def report(table, label):
    print(f"== {label}: cost {cost(table):.4f}")
    print("%-16s %7s %7s %6s %6s  %s" % ("point", "amp dB", "ph deg", "IL", "RL", "steps (dB/deg) of 0.5 1 2 4"))
    for point, row in table.items():
        steps = " ".join("%.3f/%+.2f" % row["bits"][code] for code in (1, 2, 4, 8))
        print("%-16s %7.4f %7.3f %6.2f %6.2f  %s" % (point, row["amp"], row["phase"], row["il"], row["rl"], steps))
    sys.stdout.flush()


def evaluate(copy, changes, args, label):
    make_copy(copy)
    apply(copy, changes)
    build(copy)
    out = ROOT / "build" / "size" / "runs" / label
    shutil.rmtree(out, ignore_errors=True)
    folders = simulate(copy, args.points, out, args.jobs)
    freqs = default_grid()
    section_sets = {p: sections.read_sections(folder, freqs) for p, folder in folders.items()}
    gaps = read_gaps(copy / "cells" / "rovstep.spice", sections.CORE_RF_PORTS)
    table = {p: figures(sets, gaps, freqs) for p, sets in section_sets.items()}
    if args.coils:
        scales, table = tune_coils(section_sets, gaps, freqs)
        totals = {}
        for name, gap, scale in zip(COILS, gaps, scales):
            coil = next(e for e in gap.elements if e.kind == "coil")
            totals[name] = round(coil.inductance * scale * 1e12, 1)
        print("coils to place, pH: " + " ".join(f"{k}={v}" for k, v in totals.items()))
        table["_coils"] = totals
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("changes", nargs="*", metavar="BIT.DEVICE.KEY=VALUE",
                        help="sizes to set in a copy of the project (KEY side sets a square capacitor), "
                             "or Xl0..Xl4=PICOHENRY")
    parser.add_argument("--points", default=POINTS)
    parser.add_argument("--coils", action="store_true", help="also scale the five coils for the least cost")
    parser.add_argument("--search", metavar="JSON",
                        help="coordinate search: a file of {change: [relative steps]} around the changes given")
    parser.add_argument("--rounds", type=int, default=2, help="passes of the coordinate search")
    parser.add_argument("--label", default="trial")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args(argv)

    copy = ROOT / "build" / "size" / "copy"
    changes = dict(change.split("=", 1) for change in args.changes)
    table = evaluate(copy, changes, args, args.label)
    coils = table.pop("_coils", None)
    report(table, args.label + " " + " ".join(args.changes))
    if not args.search:
        return 0

    # Each knob is moved by its relative steps while the cost falls; start values come from
    # the changes given or from the schematic.
    steps = json.loads(Path(args.search).read_text())
    best = cost(table)
    for round_index in range(args.rounds):
        for knob, relative in steps.items():
            for factor in relative:
                trial = dict(changes)
                if coils:
                    trial.update({k: str(v) for k, v in coils.items()})
                current = float(trial[knob]) if knob in trial else current_value(copy, knob)
                trial[knob] = repr(current * (1 + factor))
                label = f"{args.label}_{round_index}_{knob}_{factor:+g}"
                result = evaluate(copy, trial, args, label)
                trial_coils = result.pop("_coils", None)
                value = cost(result)
                print(f"{knob} x{1 + factor:.3f}: cost {value:.4f} (best {best:.4f})")
                if value < best - 1e-4:
                    best, changes, table, coils = value, trial, result, trial_coils
                    if coils:
                        changes.update({k: str(v) for k, v in coils.items()})
                    report(table, "kept " + " ".join(f"{k}={v}" for k, v in changes.items()))
                    break
    report(table, "final " + " ".join(f"{k}={v}" for k, v in changes.items()))
    return 0


def current_value(copy, knob):
    if knob in COILS:
        match = re.search(r"^%s \S+ \S+ coil_q15 l=(\S+)p" % knob, (copy / "cells/rovstep.spice").read_text(), re.M)
        return float(match.group(1))
    bit, device, key = knob.split(".")
    device = "R1" if device == "R12" else device
    text = (copy / "cells" / f"{bit}.sch").read_text()
    match = re.search(r"\{name=%s [^}]*?(?<![\w])%s=(\S+)" % (device, "w" if key == "side" else key), text)
    if not match:
        raise SystemExit(f"no {knob}")
    value = match.group(1)
    return float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)


if __name__ == "__main__":
    sys.exit(main())
