"""Plots the 16 states of one sparams run (python3 tools/plot_states.py RUN_FOLDER OUT.png TITLE)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rovstep import metrics
from rovstep.touchstone import read_state_set

folder, out, title = sys.argv[1:4]
freqs, s = metrics.stack_states(read_state_set(folder))
ghz = freqs / 1e9
loss = metrics.insertion_loss_db(s)
amplitude = metrics.amplitude_error_db(s)
phase = metrics.phase_error_deg(s)

figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 7), sharex=True)
for code in range(16):
    top.plot(ghz, loss[code] - loss[0], lw=1)
top.set_ylabel("attenuation (dB)")
top.set_title(title, fontsize=9)

for errors, axis, unit in ((amplitude, middle, "amplitude error (dB)"), (phase, bottom, "phase error (deg)")):
    for code_errors in errors:
        axis.plot(ghz, code_errors, lw=0.8, color="0.6")
    axis.plot(ghz, metrics.rms_over_states(errors), lw=2, color="k", label="RMS of 15 states")
    axis.set_ylabel(unit)
    axis.legend(fontsize=8, loc="best")
bottom.set_xlabel("frequency (GHz)")
for axis in (top, middle, bottom):
    axis.grid(alpha=0.3)

figure.tight_layout()
figure.savefig(out, dpi=90)
