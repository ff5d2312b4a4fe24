"""The macro driven through its serial interface: the bench's schedule, its deck and its figures."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence, Union

import numpy as np

from . import touchstone
from .benches import GHZ, NS, PD_ATTENUATION_DB, Figures, _crossings
from .envelope import Envelope, demodulate
from .errors import BenchError, EnvelopeError, RovstepError
from .wrdata import read_table

PathLike = Union[str, Path]

SCLK_PERIOD_S = 10 * NS
FRAME_BITS = 8
PD_BIT = 3
EDGE_S = 0.05 * NS
#: Reset is held from the start of the run to this time.
RESET_RELEASE_S = 2 * NS
FIRST_FRAME_S = 5 * NS
#: The carrier is on only around each change, because every nanosecond of it costs
#: about a minute with the interface's gates in the run, and the steps of the frames
#: between changes can then grow past the carrier's. For a timed change it is on
#: from LEAD_S before the pin's edge to WINDOW_S after it, and for the others only
#: from LEVEL_ON_S after it, which leaves the ports 0.25 ns to settle.
LEAD_S = 0.3 * NS
WINDOW_S = 6 * NS
LEVEL_ON_S = 5.15 * NS
RAMP_S = 0.1 * NS
#: The settled level of a change is taken over the last FINAL_S of its window.
FINAL_S = 0.5 * NS
BAND_DB = 0.2
#: Largest move of a level: from TIMED_DRIFT_S before the end of a timed window to
#: its end, and within the final window of the others. Half the settling band, because
#: the release out of power-down still creeps 0.084 dB over that span at ss_cold.
DRIFT_DB = BAND_DB / 2
TIMED_DRIFT_S = 1.5 * NS
CARRIER_HZ = 32 * GHZ
AMPLITUDE_V = 0.1
#: Largest distance of a pin's edge from its scheduled time, as the kit's buffer delays it.
EDGE_TOLERANCE_S = 0.5 * NS

#: Frames in order, as (code, power-down bit), each latched as it ends. The first
#: latch leaves reset's power-down for code 0, the reference.
FRAMES = ((0, 0), (10, 0), (5, 1), (5, 0))
#: Latches whose settling is timed: the first, out of power-down, is the slowest
#: change, because all four bits release.
TIMED_LATCHES = (0,)
#: The pd pin is high over this span after the second latch.
PD_PIN_S = (15 * NS, 40 * NS)
#: Reset falls this long after the last latch, half way through the next frame.
RESET_AFTER_S = 40 * NS
RESET_LOW_S = 5 * NS

COLUMNS = ("time", "v(rf_out)", "v(le_pin)", "v(pd_pin)", "v(rst_n_pin)")
RECORD = "serial.txt"


@dataclass(frozen=True)
class Change:
    """One scheduled change of state: its pin edge, the state after it, and whether it is timed."""

    time_s: float
    pin: str
    rising: bool
    code: int
    timed: bool = False


def frame_bits(code: int, pd: int) -> list[int]:
    """The eight bits of a frame, first shifted first: code d3..d0, power-down, three zeros."""
    if not (0 <= code < touchstone.N_STATES and pd in (0, 1)):
        raise BenchError(f"no frame holds code {code} with power-down {pd}")
    word = (code << 4) | (pd << PD_BIT)
    return [(word >> (FRAME_BITS - 1 - bit)) & 1 for bit in range(FRAME_BITS)]


def latch_time(frame: int) -> float:
    """Rising le after frame ``frame`` (0 first), with the falling sclk of its last bit."""
    return FIRST_FRAME_S + (frame + 1) * FRAME_BITS * SCLK_PERIOD_S


def reset_time() -> float:
    return latch_time(len(FRAMES) - 1) + RESET_AFTER_S


def changes() -> list[Change]:
    """Every change the run makes, in time order, with the state it leads to (15 for power-down)."""
    pd_state = touchstone.N_STATES - 1
    result = []
    for index, (code, pd) in enumerate(FRAMES):
        result.append(Change(latch_time(index), "le", True, pd_state if pd else code,
                             index in TIMED_LATCHES))
        if index == 1:
            result.append(Change(latch_time(index) + PD_PIN_S[0], "pd", True, pd_state))
            result.append(Change(latch_time(index) + PD_PIN_S[1], "pd", False, code))
    result.append(Change(reset_time(), "rst_n", False, pd_state))
    times = [change.time_s for change in result]
    if times != sorted(times) or min(np.diff(times)) < LEAD_S + WINDOW_S:
        raise BenchError("the schedule's changes overlap their windows")
    return result


def stop_time() -> float:
    return changes()[-1].time_s + WINDOW_S


def _edges(levels: Sequence[tuple[float, int]], start: int = 0) -> list[tuple[float, int]]:
    """Corner points of a waveform that steps to ``level`` at each ``time``, with EDGE_S edges."""
    points = [(0.0, start)]
    for time, level in levels:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE_S, level)]
    return points


def waveforms() -> dict[str, list[tuple[float, float]]]:
    """The corner points of every source, in seconds and in units of vdd (1 = vdd)."""
    sclk, sdi = [], []
    reset_bits = int(RESET_AFTER_S // SCLK_PERIOD_S)
    bits = [frame_bits(*frame) for frame in FRAMES] + [frame_bits(0, 0)[:reset_bits]]
    time = FIRST_FRAME_S
    for frame in bits:
        for bit in frame:
            sdi.append((time, bit))
            sclk += [(time + SCLK_PERIOD_S / 2, 1), (time + SCLK_PERIOD_S, 0)]
            time += SCLK_PERIOD_S
    le = []
    for index in range(len(FRAMES)):
        le += [(latch_time(index), 1), (latch_time(index) + SCLK_PERIOD_S / 2, 0)]
    pd = [(latch_time(1) + PD_PIN_S[0], 1), (latch_time(1) + PD_PIN_S[1], 0)]
    rst_n = [(RESET_RELEASE_S, 1), (reset_time(), 0), (reset_time() + RESET_LOW_S, 1)]
    gate = []
    for change in changes():
        on = change.time_s - (LEAD_S + RAMP_S if change.timed else RAMP_S - LEVEL_ON_S)
        off = change.time_s + WINDOW_S
        gate += [(on, 0), (on + RAMP_S, 1), (off, 1), (off + RAMP_S, 0)]
    return {
        "sclk": _edges(sclk), "sdi": _edges(sdi), "le": _edges(le), "pd": _edges(pd),
        "rst_n": _edges(rst_n), "rf_gate": [(0.0, 0)] + gate,
    }


def _pwl(name: str, node: str, points: Sequence[tuple[float, float]], scale: str) -> str:
    words = []
    for time, level in points:
        value = "0" if level == 0 else scale if level == 1 else f"{{{level}*{scale.strip('{}')}}}"
        words.append(f"{time / NS:.6g}n {value}")
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


DECK = """\
rovstep driven through rovstep_ctrl, frames at 100 MHz sclk, 32 GHz carrier
* Written by python3 -m rovstep.serial deck from the schedule in python/rovstep/serial.py.

.include ../cells/rovstep.spice
.include ../cells/coil_q15.spice
.include ../build/ctrl/rovstep_ctrl.spice

* supplies
vddmacro vdd 0 {{vdd}}
vddbuf vdd_buf 0 {{vdd}}

* RF ports, the carrier on only around each change
brf rf_source 0 v = {amplitude:g} * v(rf_gate) * sin(2 * pi * {carrier:g} * time)
rsource rf_source rf_in 50
rload rf_out 0 50
{gate}

xdut rf_in rf_out bank_d0 bank_d1 bank_d2 bank_d3 bank_pd vdd 0 rovstep
xctrl sclk_pin sdi_pin le_pin sdo rst_n_pin mode_pin d0_pin d1_pin d2_pin d3_pin pd_pin
+ bank_d0 bank_d1 bank_d2 bank_d3 bank_pd vdd 0 rovstep_ctrl
csdo sdo 0 5f

* serial pins through the kit's buffers
{sources}
vmode mode_in 0 {{vdd}}
vd0 d0_in 0 0
vd1 d1_in 0 0
vd2 d2_in 0 0
vd3 d3_in 0 0
{buffers}

* The carrier runs at the step that the tolerance allows, up to the maximum
* step, so this run keeps reltol 1e-4 where the sign-off's 1e-3 read the
* latch settling 2.9 ns late at tt.
.options reltol=1e-4

.save v(rf_out) v(le_pin) v(pd_pin) v(rst_n_pin)
.tran {step:g}p {stop:g}n 0 {max_step:g}p

.control
run
set wr_singlescale
set wr_vecnames
rusage all
wrdata {record} v(rf_out) v(le_pin) v(pd_pin) v(rst_n_pin)
.endc

.end
"""

PINS = ("sclk", "sdi", "le", "rst_n", "pd", "mode", "d0", "d1", "d2", "d3")


def deck(max_step_ps: float = 50.0) -> str:
    """The bench's deck, from the schedule above."""
    shapes = waveforms()
    gate = _pwl("vrf_gate", "rf_gate", shapes.pop("rf_gate"), "1")
    sources = "\n".join(_pwl(f"v{pin}", f"{pin}_in", points, "{vdd}") for pin, points in shapes.items())
    buffers = "\n".join(f"xbuf_{pin} {pin}_pin {pin}_in vdd_buf 0 sg13g2_buf_1" for pin in PINS)
    return DECK.format(
        amplitude=AMPLITUDE_V, carrier=CARRIER_HZ, gate=gate, sources=sources, buffers=buffers,
        step=0.5, stop=stop_time() / NS, max_step=max_step_ps, record=RECORD,
    )


# figures

def _edge(t, v, change: Change, source: str) -> float:
    top = float(np.max(v))
    if not top > 0:
        raise BenchError(f"{source}: v({change.pin}) never rises above 0 V")
    found = _crossings(t, v, top / 2, change.rising)
    near = found[np.abs(found - change.time_s) <= EDGE_TOLERANCE_S]
    if len(near) != 1:
        raise BenchError(
            f"{source}: v({change.pin}) has {len(near)} {'rising' if change.rising else 'falling'} "
            f"edge(s) within {EDGE_TOLERANCE_S / NS:g} ns of {change.time_s / NS:g} ns, expected 1"
        )
    return float(near[0])


def serial_figures(t, v, pins: dict, *, source: str = "serial record") -> Figures:
    """Return the figures of the serial run.

    Each change's level is the level over the last FINAL_S of its window, and
    the first change (the first latch, into code 0) is the reference. The
    error of every other change is ``(L_0 - L) - 0.5 code`` dB, power-down
    judged against code 15. A timed change's settling runs from the pin's edge
    at half its swing to the end of the last carrier cycle outside BAND_DB of
    its new level, and must end before the final window. Every pin edge must
    lie within EDGE_TOLERANCE_S of its scheduled time, and no level may move
    more than DRIFT_DB (see TIMED_DRIFT_S).

    Figures: ``rms_error_db`` (RMS over the errors), ``worst_error_db``
    (signed), ``latch_settle_ns`` (worst over the timed latches) and
    ``changes`` (how many levels were measured).
    """
    t = np.asarray(t, dtype=float)
    schedule = changes()
    if t[-1] < schedule[-1].time_s + WINDOW_S * (1 - 1e-6):
        raise BenchError(
            f"{source}: record ends at {t[-1] / NS:.6g} ns, before the last window ends at "
            f"{(schedule[-1].time_s + WINDOW_S) / NS:g} ns"
        )
    try:
        envelope = demodulate(t, v, CARRIER_HZ)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: {exc}") from exc

    levels, settles = [], []
    tol = 1e-6 * envelope.period
    for change in schedule:
        edge = _edge(t, pins[change.pin], change, source)
        stop = change.time_s + WINDOW_S
        what = f"{source}: {change.pin} at {change.time_s / NS:g} ns to code {change.code}"
        try:
            final = envelope.level(stop - FINAL_S, stop).db
            if change.timed:
                earlier = stop - TIMED_DRIFT_S
                drift = final - envelope.level(earlier - FINAL_S, earlier).db
            else:
                drift = final - envelope.level(stop - FINAL_S, stop - FINAL_S / 2).db
            if change.timed:
                keep = (envelope.t_end > edge + tol) & (envelope.t_end <= stop + tol)
                window = Envelope(envelope.freq_hz, envelope.t_end[keep], envelope.amp[keep])
                settles.append(window.settling_time(edge, final, BAND_DB))
        except EnvelopeError as exc:
            raise BenchError(f"{what}: {exc}") from exc
        if abs(drift) > DRIFT_DB:
            raise BenchError(f"{what}: the level still moves {drift:+.3f} dB over its window")
        if change.timed and settles[-1] > WINDOW_S - FINAL_S:
            raise BenchError(f"{what}: it settles only in its final window, "
                             f"{settles[-1] / NS:.3f} ns after the edge")
        levels.append((change.code, final))

    reference_code, reference = levels[0]
    if reference_code != 0 or not settles:
        raise BenchError(f"{source}: the schedule needs code 0 first and a timed latch")
    errors = []
    for code, level in levels[1:]:
        nominal = PD_ATTENUATION_DB if code == touchstone.N_STATES - 1 else code * touchstone.STEP_DB
        errors.append((reference - level) - nominal)
    errors = np.array(errors)
    worst = int(np.argmax(np.abs(errors)))
    return [
        ("rms_error_db", float(np.sqrt(np.mean(np.square(errors))))),
        ("worst_error_db", float(errors[worst])),
        ("latch_settle_ns", max(settles) / NS),
        ("changes", len(levels)),
    ]


def run_serial(folder: PathLike) -> Figures:
    """Read the serial record in ``folder`` and return :func:`serial_figures`."""
    table = read_table(Path(folder) / RECORD, COLUMNS)
    pins = {"le": table.column(2), "pd": table.column(3), "rst_n": table.column(4)}
    return serial_figures(table.time, table.column(1), pins, source=str(table.path))


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rovstep.serial",
                                     description="Write the serial bench's deck.")
    parser.add_argument("what", choices=["deck"])
    parser.add_argument("--max-step-ps", type=float, default=50.0)
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(deck(args.max_step_ps))
    except RovstepError as exc:
        print(f"python3 -m rovstep.serial: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
