"""Makes the datasheet plots in doc/img from a sign-off run folder (see --help)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from rovstep import carry, metrics, switching  # noqa: E402
from rovstep.benches import (GHZ, NS, STATES_CODES, STATES_SLOT_S, STATES_WINDOW_S,  # noqa: E402
                             power_steps, release_time)
from rovstep.envelope import demodulate, without_baseband  # noqa: E402
from rovstep.touchstone import read_state_set  # noqa: E402
from rovstep.wrdata import read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ss_bcs_cold")
COLOURS = {"tt": "k", "ss_hot": "tab:red", "ff_cold": "tab:blue", "ss_cold": "tab:purple",
           "ss_bcs_cold": "tab:orange"}
CARRIER = 32 * GHZ
#: Slot of the states run that the code 7 to 8 change starts; code 8 to 7 follows it.
MAJOR_SLOT = STATES_CODES.index(8)
DPI = 90
SIGNOFF = "extracted core, signoff run signoff/rovstep.toml"


def states_of(folder):
    freqs, s = metrics.stack_states(read_state_set(folder))
    return freqs / GHZ, s


def finish(figure, out, name, source=SIGNOFF):
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def limit(axis, value, label):
    axis.axhline(value, color="0.3", lw=0.8, ls="--")
    axis.annotate(label, (1.0, value), xycoords=("axes fraction", "data"), ha="right",
                  va="bottom", fontsize=7, color="0.3")


# attenuation of the 16 states
def plot_attenuation(run, out):
    ghz, s = states_of(run / "sparams" / "tt")
    loss = metrics.insertion_loss_db(s)
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    for code in range(16):
        left.plot(ghz, loss[code], lw=0.9)
        right.plot(ghz, loss[code] - loss[0], lw=0.9)
    left.set_ylabel("insertion loss (dB)")
    right.set_ylabel("attenuation against code 0 (dB)")
    for axis in (left, right):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    left.set_title("16 codes, tt", fontsize=9)
    right.set_title("relative attenuation, tt", fontsize=9)
    finish(figure, out, "datasheet_attenuation.png")


# RMS amplitude and phase error per corner
def plot_errors(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner in CORNERS:
        ghz, s = states_of(run / "sparams" / corner)
        amplitude = metrics.rms_over_states(metrics.amplitude_error_db(s))
        phase = metrics.rms_over_states(metrics.phase_error_deg(s))
        top.plot(ghz, amplitude, color=COLOURS[corner], label=corner)
        bottom.plot(ghz, phase, color=COLOURS[corner], label=corner)
    limit(top, 0.6, "limit 0.6 dB")
    limit(bottom, 7, "limit 7 deg")
    limit(bottom, 4, "stretch 4 deg")
    top.set_ylabel("RMS amplitude error (dB)")
    bottom.set_ylabel("RMS phase error (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_ylim(0, 0.7)
    bottom.set_ylim(0, 8)
    top.legend(fontsize=7, ncol=3, loc="upper left")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    finish(figure, out, "datasheet_errors.png")


# worst return loss over the 16 codes, per port and corner
def plot_return_loss(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for corner in CORNERS:
        ghz, s = states_of(run / "sparams" / corner)
        for port, axis in enumerate(axes):
            worst = np.min(-20 * np.log10(np.abs(s[:, :, port, port])), axis=0)
            axis.plot(ghz, worst, color=COLOURS[corner], label=corner)
    for port, axis in enumerate(axes):
        limit(axis, 8, "limit 8 dB")
        axis.set_title(("input (S11)", "output (S22)")[port] + ", worst of 16 codes", fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("return loss (dB)")
    axes[0].set_ylim(0, 25)
    axes[1].legend(fontsize=7, ncol=3, loc="lower left")
    finish(figure, out, "datasheet_return_loss.png")


def envelope_db(table, column=1):
    envelope = demodulate(table.time, table.column(column), CARRIER)
    return envelope, 20 * np.log10(np.abs(envelope.amp))


# wake-up after power-down release, DC- and AC-coupled ports
def plot_wakeup(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    for bench, axis in zip(("wakeup", "wakeup_ac"), axes):
        for corner in CORNERS:
            table = read_table(run / bench / corner / "wakeup.txt", ("time", "v(rf_out)", "v(pd_in)"))
            released = release_time(table.time, table.column(2), str(table.path), table.names[2])
            envelope, level = envelope_db(table)
            final = envelope.level(table.time[-1] - 2 * NS, table.time[-1]).db
            axis.plot((envelope.t_end - released) / NS, level - final, color=COLOURS[corner],
                      lw=0.9, label=corner)
        axis.axhspan(-0.2, 0.2, color="0.85")
        axis.set_xlim(-2, 6)
        axis.set_xlabel("time from pd release (ns)")
        axis.set_title("ports DC-coupled" if bench == "wakeup" else "ports through 0.5 pF", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(-9, 1.5)
    axes[0].set_ylabel("32 GHz output against final (dB)")
    axes[1].legend(fontsize=7, loc="lower right")
    finish(figure, out, "datasheet_wakeup.png")


# compression of the reference state at tt
def plot_compression(run, out):
    table = read_table(run / "p1db" / "tt" / "p1db.txt", ("time", "v(src)", "v(rf_out)"))
    steps = int(np.floor(table.time[-1] / NS + 1e-6))
    p_in, p_out = power_steps(table.time, table.column(1), table.column(2), steps, NS, CARRIER,
                              str(table.path))
    gain = p_out - p_in

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    left.plot(p_in, p_out, "k.-", ms=3)
    left.plot(p_in, p_in + gain[0], color="0.6", ls="--", lw=0.8, label="small-signal")
    left.set_ylabel("output power (dBm)")
    left.legend(fontsize=7)
    right.plot(p_in, gain - gain[0], "k.-", ms=3)
    right.axhline(-1, color="0.3", lw=0.8, ls="--")
    right.set_ylabel("gain change (dB)")
    for axis in (left, right):
        axis.set_xlabel("available input power (dBm)")
        axis.grid(alpha=0.3)
    right.set_title("code 0, 32 GHz, tt", fontsize=9)
    finish(figure, out, "datasheet_compression.png")


# the 7 to 8 code change of the states run at every corner
def plot_switching(run, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    slot = STATES_SLOT_S
    summary = {}
    for corner in CORNERS:
        folder = run / "states" / corner
        changes = switching.states_changes(folder)
        summary[corner] = switching.worst(changes)
        table = read_table(folder / "states.txt", ("time", "v(rf_out)"))
        envelope, level = envelope_db(table)
        change = MAJOR_SLOT * slot
        final = envelope.level(change + slot - STATES_WINDOW_S, change + slot).db
        near = (envelope.t_end > change - 1 * NS) & (envelope.t_end < change + 4 * NS)
        axis.plot((envelope.t_end[near] - change) / NS, level[near] - final, color=COLOURS[corner],
                  lw=0.9, label=corner)
    axis.axhspan(-0.2, 0.2, color="0.85")
    axis.set_xlabel("time from the control edge, code 7 to 8 (ns)")
    axis.set_ylabel("32 GHz output against final (dB)")
    axis.set_ylim(-4.5, 1.0)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    axis.grid(alpha=0.3)
    finish(figure, out, "datasheet_switching.png")
    return summary


# the 7 to 8 carry both ways in the states run, against the higher of the two codes' levels
def plot_carry(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), sharey=True)
    slot, window = carry.SLOT_S, carry.WINDOW_S
    summary = {}
    for corner in CORNERS:
        table = read_table(run / "states" / corner / "states.txt", ("time", "v(rf_out)"))
        time, v = carry.code_slots(table.time, table.column(1))
        summary[corner] = carry.largest(carry.code_rises(time, v))
        envelope = demodulate(time, without_baseband(time, v, CARRIER), CARRIER)
        level = 20 * np.log10(np.maximum(np.abs(envelope.amp), 1e-12))
        for axis, index in zip(axes, (MAJOR_SLOT, MAJOR_SLOT + 1)):
            start = index * slot
            higher = max(envelope.level(start - window, start).db, envelope.level(start + slot - window, start + slot).db)
            near = (envelope.t_end > start - 1 * NS) & (envelope.t_end < start + 4 * NS)
            axis.plot((envelope.t_end[near] - start) / NS, level[near] - higher, color=COLOURS[corner],
                      lw=0.9, label=corner)
    for axis, title in zip(axes, ("code 7 to 8", "code 8 to 7")):
        limit(axis, 0.3, "0.3 dB")
        axis.set_xlabel(f"time from the control edge, {title} (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("32 GHz output against the higher code (dB)")
    axes[0].set_ylim(-5, 1)
    axes[1].legend(fontsize=7, loc="lower right")
    finish(figure, out, "datasheet_carry.png")
    return summary


# RMS phase error with and without the correction branches
def plot_correction(run, uncorrected, out):
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    summary = {}
    for corner in CORNERS:
        ghz, s = states_of(run / "sparams" / corner)
        with_branch = metrics.rms_over_states(metrics.phase_error_deg(s))
        _, s_open = states_of(uncorrected / corner)
        without = metrics.rms_over_states(metrics.phase_error_deg(s_open))
        axis.plot(ghz, with_branch, color=COLOURS[corner], label=corner)
        axis.plot(ghz, without, color=COLOURS[corner], ls="--", lw=0.9)
        summary[corner] = (with_branch.max(), without.max())
    limit(axis, 7, "limit 7 deg")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("RMS phase error (deg)")
    axis.set_ylim(0, 17)
    axis.legend(fontsize=7, ncol=3, loc="upper left", bbox_to_anchor=(0.01, 0.74),
                title="solid with, dashed without", title_fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, out, "datasheet_correction.png",
           SIGNOFF + "; without: tools/uncorrected.py on the same decks")
    return summary


def read_histogram(path, name):
    """Bins (low, high, count) of one histogram in a runs/yield record."""
    bins = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and words[:2] == ["histogram", name]:
            bins.append((float(words[2]), float(words[3]), int(words[4])))
    if not bins:
        raise SystemExit(f"{path}: no histogram {name}; make yield")
    return bins


# the model's Monte Carlo spread per corner
def plot_yield(records, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for corner in CORNERS:
        path = records / f"{corner}.txt"
        for axis, name in ((left, "rms_amp_err_db"), (right, "rms_phase_err_deg")):
            bins = read_histogram(path, name)
            edges = [low for low, _, _ in bins] + [bins[-1][1]]
            axis.stairs([count for _, _, count in bins], edges, color=COLOURS[corner], label=corner)
    left.axvline(0.6, color="0.3", lw=0.8, ls="--")
    right.axvline(7, color="0.3", lw=0.8, ls="--")
    left.set_xlabel("RMS amplitude error (dB), limit 0.6")
    right.set_xlabel("RMS phase error (deg), limit 7")
    left.set_ylabel("model samples of 10,000")
    left.set_xlim(0, 0.65)
    right.set_xlim(0, 7.5)
    right.legend(fontsize=7, loc="upper left")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    finish(figure, out, "datasheet_yield.png", "model, make yield (runs/yield), sections of the extracted core")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rovstep/spec", help="sign-off run folder")
    parser.add_argument("--uncorrected", default="build/datasheet/uncorrected",
                        help="output folder of tools/uncorrected.py")
    parser.add_argument("--yield-records", default="runs/yield", help="folder of the make yield records")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    run, uncorrected, out = (ROOT / path for path in (args.run, args.uncorrected, args.out))
    for corner in CORNERS:
        if not (uncorrected / corner / "code_00.s2p").is_file():
            raise SystemExit(f"{uncorrected / corner}: no sparams run without correction; make uncorrected")
    out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update({"font.size": 8, "lines.linewidth": 1.2})

    plot_attenuation(run, out)
    plot_errors(run, out)
    plot_return_loss(run, out)
    plot_wakeup(run, out)
    plot_compression(run, out)
    switching_times = plot_switching(run, out)
    rises = plot_carry(run, out)
    phase = plot_correction(run, uncorrected, out)
    plot_yield(ROOT / args.yield_records, out)

    print("corner       switching (ns)  code change  carry rise (dB)  change    RMS phase with / without (deg)")
    for corner in CORNERS:
        change, rise = switching_times[corner], rises[corner]
        print(f"{corner:12s} {change.settling_ns:14.3f}  {change.before:>4d} to {change.after:<4d}"
              f"  {rise.rise_db:15.3f}  {rise.before:>2d} to {rise.after:<2d}"
              f"  {phase[corner][0]:.2f} / {phase[corner][1]:.2f}")


if __name__ == "__main__":
    main()
