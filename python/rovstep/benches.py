"""Figures of each bench, from the files its deck writes."""

from __future__ import annotations

from pathlib import Path
from typing import Union

import numpy as np

from . import metrics, phase, touchstone
from .envelope import Envelope, Level, demodulate
from .errors import BenchError, EnvelopeError
from .wrdata import read_table

PathLike = Union[str, Path]
Figures = list[tuple[str, Union[float, int]]]

#: Codes of the states run, one per slot: every code once, and each major carry both
#: ways (0 15 0, 1 2 1, 3 4 3, 7 8 7, 11 12 11). Power-down over 0000 and over 0101 follows.
STATES_CODES = (0, 15, 0, 1, 2, 1, 3, 4, 3, 5, 6, 7, 8, 7, 9, 10, 11, 12, 11, 13, 14)
#: Power-down slots at the end of the states run.
STATES_PD_SLOTS = 2
#: Slot length of the states run and its level window (design notes, "Carries merged
#: into the states run").
STATES_SLOT_S = 6e-9
STATES_WINDOW_S = 1e-9
#: Slots of the idle run: codes 0 to 15, then power-down over 0000.
IDLE_SLOTS = 17
#: Slots of rovphase's idle run: codes 0 to 31, then power-down over code 0.
PHASE_IDLE_SLOTS = 33
#: Attenuation against code 0 that the power-down state is judged against, in dB.
PD_ATTENUATION_DB = (touchstone.N_STATES - 1) * touchstone.STEP_DB
#: Source and load resistance of the p1db bench, ohm.
R_PORT = 50.0
#: Relative slack when comparing a record's end with a slot boundary.
_END_RTOL = 1e-6

NS = 1e-9
GHZ = 1e9


def _check_slots(path, t: np.ndarray, n_slots: int, slot_s: float, window_s: float) -> None:
    """Raise unless the record covers ``n_slots`` slots of ``slot_s`` and no further whole slot."""
    if not (slot_s > 0 and 0 < window_s <= slot_s):
        raise BenchError(
            f"window of {window_s / NS:g} ns must be positive and fit in a slot of "
            f"{slot_s / NS:g} ns"
        )
    end = n_slots * slot_s
    slack = _END_RTOL * slot_s
    if t[-1] < end - slack:
        raise BenchError(
            f"{path}: record ends at {t[-1] / NS:.6g} ns, shorter than {n_slots} slots of "
            f"{slot_s / NS:g} ns ({end / NS:g} ns)"
        )
    if t[-1] >= end + slot_s - slack:
        raise BenchError(
            f"{path}: record ends at {t[-1] / NS:.6g} ns and holds more than {n_slots} slots of "
            f"{slot_s / NS:g} ns: the slot length disagrees with the deck"
        )
    if t[0] > slot_s - window_s + slack:
        raise BenchError(f"{path}: record starts at {t[0] / NS:.6g} ns, after the first window")


def _level(envelope: Envelope, t0: float, t1: float, what: str) -> Level:
    """Level of ``envelope`` over ``[t0, t1]``; an envelope error is reported against ``what``."""
    try:
        return envelope.level(t0, t1)
    except EnvelopeError as exc:
        raise BenchError(f"{what}: {exc}") from exc


def _window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float, what: str) -> float:
    """Time average of ``y`` over ``[t0, t1]`` by the trapezoid rule, ends interpolated."""
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 2:
        raise BenchError(
            f"{what}: window {t0 / NS:.6g} to {t1 / NS:.6g} ns holds fewer than 2 samples"
        )
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.interp(tw, t, y)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))


def slot_levels(envelope: Envelope, n_slots: int, slot_s: float, window_s: float,
                source: str) -> list[Level]:
    """Level of each slot over the last ``window_s`` of its ``slot_s``, slot 0 from t = 0."""
    return [
        _level(envelope, (k + 1) * slot_s - window_s, (k + 1) * slot_s, f"{source}: slot {k}")
        for k in range(n_slots)
    ]


def _turn_deg(phase_deg, reference_deg):
    """Angle from ``reference_deg`` to ``phase_deg``, wrapped to (-180, 180]."""
    return np.angle(np.exp(1j * np.deg2rad(np.asarray(phase_deg) - reference_deg)), deg=True)


# --- sparams -----------------------------------------------------------------------------------


def run_sparams(folder: PathLike) -> Figures:
    """Read ``code_00.s2p`` ... ``code_15.s2p`` in ``folder``; return the small-signal figures."""
    states = touchstone.read_state_set(folder)
    return metrics.sparam_figures(states).figures()


def run_phase_sparams(folder: PathLike) -> Figures:
    """Read the 32 rovphase state files in ``folder``; return its small-signal figures."""
    states = touchstone.read_state_set(folder, n_states=phase.N_CODES)
    return phase.phase_figures(states).figures()


# --- states ------------------------------------------------------------------------------------


def states_figures(
    t, v, *, codes=STATES_CODES, slot_s: float = STATES_SLOT_S, window_s: float = STATES_WINDOW_S,
    carrier_hz: float = 32 * GHZ, source: str = "states record",
) -> Figures:
    """Return the figures of the whole-circuit states run.

    The run holds one slot of ``slot_s`` per entry of ``codes``, which starts
    with code 0 and holds every code, then two power-down slots (over 0000 and
    over 0101).  The level ``L`` of each slot is taken over its last
    ``window_s`` at ``carrier_hz``, and each code is judged in its first slot.
    The error of code k (1..15) is ``(L_0 - L_k) - 0.5 k`` dB, that of each
    power-down slot ``(L_0 - L_pd) - 7.5`` dB: 17 errors in all.

    Figures: ``rms_amp_err_db`` (RMS over the 17 errors), ``pd_error_db``
    (larger absolute error of the two power-down slots) and
    ``worst_state_err_db`` (the error of largest magnitude, signed).
    """
    t = np.asarray(t, dtype=float)
    codes = tuple(int(code) for code in codes)
    if not codes or codes[0] != 0 or sorted(set(codes)) != list(range(touchstone.N_STATES)):
        raise BenchError(f"codes must start with 0 and hold every code 0 to 15, got {codes}")
    slots = len(codes) + STATES_PD_SLOTS
    _check_slots(source, t, slots, slot_s, window_s)
    envelope = demodulate(t, v, carrier_hz)
    levels = np.array([level.db for level in slot_levels(envelope, slots, slot_s, window_s, source)])
    judged = [codes.index(code) for code in range(1, touchstone.N_STATES)]
    judged += list(range(len(codes), slots))
    nominal = np.concatenate(
        (touchstone.STEP_DB * np.arange(1, touchstone.N_STATES), [PD_ATTENUATION_DB] * STATES_PD_SLOTS)
    )
    errors = (levels[0] - levels[judged]) - nominal
    worst = int(np.argmax(np.abs(errors)))
    return [
        ("rms_amp_err_db", float(np.sqrt(np.mean(np.square(errors))))),
        ("pd_error_db", float(np.max(np.abs(errors[touchstone.N_STATES - 1:])))),
        ("worst_state_err_db", float(errors[worst])),
    ]


#: Codes of the rovphase function run, one per slot; power-down over code 0 follows.
PHASE_STATES_CODES = (0, 1, 2, 4, 8, 16, 31, 15, 16, 21, 10, 0)
#: Slot length of the rovphase function run (design notes, "Slot length of the phase shifter").
PHASE_SLOT_S = 5e-9
#: Level window at the end of each rovphase slot.
PHASE_WINDOW_S = 1e-9
#: Code that power-down must read as.
PHASE_PD_CODE = phase.N_CODES - 1


def phase_states_figures(
    t, v, *, codes=PHASE_STATES_CODES, slot_s: float = PHASE_SLOT_S,
    window_s: float = PHASE_WINDOW_S, carrier_hz: float = 32 * GHZ, settle_db: float = 0.2,
    settle_deg: float = 2.0, source: str = "states record",
) -> Figures:
    """Return the figures of the rovphase function run.

    The run holds one slot of ``slot_s`` per entry of ``codes``, then one slot
    of power-down over code 0, which must read as code 31.  Each slot's phase
    and level are taken by I/Q demodulation over the whole carrier cycles of
    its last ``window_s``.  The error of each slot after the first is its
    phase against the first slot's (code ``codes[0]``) less the ideal
    -11.25 deg per code of difference, wrapped to (-180, 180].

    Figures: ``rms_phase_err_deg`` (RMS over those errors), ``pd_error_deg``
    (the power-down slot's error, unsigned), ``worst_slot_err_deg`` (the error
    of largest magnitude, signed), ``rms_amp_err_db`` (RMS of every slot's
    level less the mean level of the slots), ``pd_error_db`` (distance of
    the power-down level from that of the code 31 slot, when the run holds one),
    ``settle_ns`` (the longest time from a slot's start, where its code
    changes, to its last cycle outside ``settle_deg`` and ``settle_db`` of the
    slot's own level), ``settle_slot`` (that slot) and ``dip_db`` (the deepest
    cycle below its slot's level after a change).
    """
    t = np.asarray(t, dtype=float)
    codes = tuple(int(code) for code in codes)
    if len(codes) < 1 or not all(0 <= code < phase.N_CODES for code in codes):
        raise BenchError(f"codes must lie in 0..{phase.N_CODES - 1}, got {codes}")
    ideal = np.array(codes + (PHASE_PD_CODE,))
    _check_slots(source, t, len(ideal), slot_s, window_s)
    envelope = demodulate(t, v, carrier_hz)
    levels = slot_levels(envelope, len(ideal), slot_s, window_s, source)
    phases = np.array([level.phase_deg for level in levels])
    db = np.array([level.db for level in levels])
    lag = phase.STEP_DEG * (ideal[1:] - ideal[0])
    errors = _turn_deg(phases[1:] - lag, phases[0])
    worst = int(np.argmax(np.abs(errors)))
    figures: Figures = [
        ("rms_phase_err_deg", float(np.sqrt(np.mean(np.square(errors))))),
        ("pd_error_deg", float(abs(errors[-1]))),
        ("worst_slot_err_deg", float(errors[worst])),
        ("rms_amp_err_db", float(np.sqrt(np.mean(np.square(db - np.mean(db)))))),
    ]
    if PHASE_PD_CODE in codes:
        figures.append(("pd_error_db", float(abs(db[-1] - db[codes.index(PHASE_PD_CODE)]))))
    settle = [slot_settling(envelope, k, slot_s, levels[k], settle_db, settle_deg, source)
              for k in range(1, len(ideal))]
    slowest = int(np.argmax(settle))
    dips = [slot_dip_db(envelope, k, slot_s, levels[k]) for k in range(1, len(ideal))]
    figures += [("settle_ns", settle[slowest] / NS), ("settle_slot", slowest + 1),
                ("dip_db", float(max(dips)))]
    return figures


def slot_settling(envelope: Envelope, k: int, slot_s: float, final: Level, tol_db: float,
                  tol_deg: float, source: str) -> float:
    """Seconds from slot ``k``'s start to its last cycle outside the bands around ``final``."""
    try:
        return envelope.within(k * slot_s, (k + 1) * slot_s).settling_time(
            k * slot_s, final.db, tol_db, final_phase_deg=final.phase_deg, tol_deg=tol_deg)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: slot {k} does not settle within its own slot: {exc}") from exc


def slot_dip_db(envelope: Envelope, k: int, slot_s: float, final: Level) -> float:
    """How far the weakest cycle of slot ``k`` lies below ``final``, in dB."""
    cycles = envelope.within(k * slot_s, (k + 1) * slot_s)
    with np.errstate(divide="ignore"):
        return float(final.db - 20 * np.log10(np.min(np.abs(cycles.amp))))


def run_phase_states(folder: PathLike, **options) -> Figures:
    """Read ``states.txt`` (time, v(rf_out)) in ``folder``; return :func:`phase_states_figures`."""
    table = read_table(Path(folder) / "states.txt", ("time", "v(rf_out)"))
    return phase_states_figures(table.time, table.column(1), source=str(table.path), **options)


#: Slot length of the rovphase pd run: code 31, then power-down over code 0.
PD_SLOT_S = 5e-9


def pd_figures(t, v, *, slot_s: float = PD_SLOT_S, window_s: float = PHASE_WINDOW_S,
               carrier_hz: float = 32 * GHZ, source: str = "pd record") -> Figures:
    """Return the figures of the rovphase power-down run.

    The run is two slots of ``slot_s``: code 31 from its pins, then code 0
    with power-down asserted.  Figures: ``pd_error_deg`` and ``pd_error_db``,
    the distance of the power-down slot's phase and level from code 31's.
    """
    t = np.asarray(t, dtype=float)
    _check_slots(source, t, 2, slot_s, window_s)
    code31, held = slot_levels(demodulate(t, v, carrier_hz), 2, slot_s, window_s, source)
    return [
        ("pd_error_deg", float(abs(_turn_deg(held.phase_deg, code31.phase_deg)))),
        ("pd_error_db", float(abs(held.db - code31.db))),
    ]


def run_pd(folder: PathLike, **options) -> Figures:
    """Read ``pd.txt`` (time, v(rf_out)) in ``folder`` and return :func:`pd_figures`."""
    table = read_table(Path(folder) / "pd.txt", ("time", "v(rf_out)"))
    return pd_figures(table.time, table.column(1), source=str(table.path), **options)


# --- wakeup ------------------------------------------------------------------------------------


def _crossings(t: np.ndarray, pd: np.ndarray, half: float, rising: bool) -> np.ndarray:
    """Times where ``pd`` crosses ``half`` upward (or downward), linearly interpolated."""
    if rising:
        i = np.flatnonzero((pd[:-1] < half) & (pd[1:] >= half))
    else:
        i = np.flatnonzero((pd[:-1] >= half) & (pd[1:] < half))
    return t[i] + (half - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])


def release_time(t: np.ndarray, pd: np.ndarray, source: str = "wakeup record",
                 name: str = "v(pd_src)") -> float:
    """Return the first falling crossing of ``pd`` through half its maximum, linearly interpolated.

    ``name`` is the column name used in messages.
    """
    t = np.asarray(t, dtype=float)
    pd = np.asarray(pd, dtype=float)
    top = float(np.max(pd))
    if not top > 0:
        raise BenchError(f"{source}: {name} never rises above 0 V: no power-down pulse")
    falling = _crossings(t, pd, top / 2, rising=False)
    if len(falling) == 0:
        raise BenchError(
            f"{source}: {name} never falls through half its maximum ({top / 2:.4g} V): "
            "power-down is never released"
        )
    return float(falling[0])


def assertion_time(t: np.ndarray, pd: np.ndarray, released: float, source: str = "wakeup record",
                   name: str = "v(pd_src)") -> float:
    """Return the last rising crossing of ``pd`` through half its maximum before ``released``."""
    t = np.asarray(t, dtype=float)
    pd = np.asarray(pd, dtype=float)
    rising = _crossings(t, pd, float(np.max(pd)) / 2, rising=True)
    rising = rising[rising < released]
    if len(rising) == 0:
        raise BenchError(
            f"{source}: {name} is high from the start: the run holds no code 15 before power-down"
        )
    return float(rising[-1])


def wakeup_figures(
    t, v, pd, *, window_s: float = 2 * NS, carrier_hz: float = 32 * GHZ, tol_db: float = 0.2,
    tol_deg: float | None = None, source: str = "wakeup record", pd_name: str = "v(pd_src)",
) -> Figures:
    """Return the figures of the wake-up run.

    The run starts in code 15 with the power-down pin low, raises ``pd``
    (the pulse source of that pin) as the code pins fall to 0000, and later
    releases it. Both edges are taken where ``pd`` crosses half its maximum.
    The code 15 level is the level over ``window_s`` before ``pd`` rises,
    the held level that over ``window_s`` before release, and the final
    level that over the last ``window_s`` of the record.

    Figures: ``held_drop_db`` (final - held level), ``held_error_db``, the
    distance of the held level from the code 15 level, and ``wake_ns``, the
    settling time after release to within ``tol_db`` of the final level, ns.

    With ``tol_deg`` (rovphase, whose run holds code 31 before power-down)
    the settling also waits for the phase to stay within ``tol_deg`` of the
    final window's, and ``held_error_deg`` gives the held phase against that
    of the code before power-down.
    """
    t = np.asarray(t, dtype=float)
    if not window_s > 0:
        raise BenchError(f"window must be positive, got {window_s / NS:g} ns")
    released = release_time(t, pd, source, pd_name)
    asserted = assertion_time(t, pd, released, source, pd_name)
    if asserted - window_s < t[0]:
        raise BenchError(
            f"{source}: power-down at {asserted / NS:.6g} ns leaves less than {window_s / NS:g} ns "
            "of code 15 before it"
        )
    if released - asserted < window_s:
        raise BenchError(
            f"{source}: power-down is held {(released - asserted) / NS:.6g} ns, less than the "
            f"{window_s / NS:g} ns held window"
        )
    if t[-1] - window_s < released:
        raise BenchError(
            f"{source}: record ends {(t[-1] - released) / NS:.6g} ns after release, "
            f"less than the {window_s / NS:g} ns final window"
        )
    envelope = demodulate(t, v, carrier_hz)
    before = _level(envelope, asserted - window_s, asserted, f"{source}: code 15 window")
    held = _level(envelope, released - window_s, released, f"{source}: held window")
    final = _level(envelope, t[-1] - window_s, t[-1], f"{source}: final window")
    phase_band = {} if tol_deg is None else {"final_phase_deg": final.phase_deg, "tol_deg": tol_deg}
    try:
        wake = envelope.settling_time(released, final.db, tol_db, **phase_band)
    except EnvelopeError as exc:
        raise BenchError(f"{source}: {exc}") from exc
    figures: Figures = [
        ("held_drop_db", float(final.db - held.db)),
        ("held_error_db", float(abs(held.db - before.db))),
    ]
    if tol_deg is not None:
        figures.append(("held_error_deg", float(abs(_turn_deg(held.phase_deg, before.phase_deg)))))
    return figures + [("wake_ns", wake / NS)]


def run_wakeup(folder: PathLike, **options) -> Figures:
    """Read ``wakeup.txt`` (time, v(rf_out), v(pd_src)) in ``folder``; see wakeup_figures."""
    table = read_table(Path(folder) / "wakeup.txt", ("time", "v(rf_out)", "v(pd_src)"))
    return wakeup_figures(
        table.time, table.column(1), table.column(2), source=str(table.path),
        pd_name=table.names[2], **options
    )


# --- idle --------------------------------------------------------------------------------------


def idle_figures(
    t, idd, *, slot_s: float = 25 * NS, window_s: float = 5 * NS, slots: int = IDLE_SLOTS,
    source: str = "idle record",
) -> Figures:
    """Return the figures of the static-current run.

    The run is ``slots`` slots of ``slot_s`` (rovstep: codes 0 to 15, then
    power-down; rovphase: codes 0 to 31, then power-down); the supply current
    ``idd`` (A, positive when drawn) is averaged over the last ``window_s`` of
    each slot.

    Figures: ``idd_max_ua`` (largest of the averages, uA) and
    ``idd_max_slot`` (its slot index, from 0).
    """
    t = np.asarray(t, dtype=float)
    idd = np.asarray(idd, dtype=float)
    _check_slots(source, t, slots, slot_s, window_s)
    means = np.array([
        _window_mean(t, idd, (k + 1) * slot_s - window_s, (k + 1) * slot_s, f"{source}: slot {k}")
        for k in range(slots)
    ])
    worst = int(np.argmax(means))
    return [("idd_max_ua", float(means[worst] * 1e6)), ("idd_max_slot", worst)]


def run_idle(folder: PathLike, **options) -> Figures:
    """Read ``idle.txt`` (time, idd) in ``folder`` and return :func:`idle_figures`."""
    table = read_table(Path(folder) / "idle.txt", ("time", "idd"))
    return idle_figures(table.time, table.column(1), source=str(table.path), **options)


# --- p1db --------------------------------------------------------------------------------------


def p1db_figures(
    t, v_src, v_out, *, step_s: float = 1 * NS, carrier_hz: float = 32 * GHZ,
    source: str = "p1db record",
) -> Figures:
    """Return the figures of the compression run.

    ``v_src`` is the open-circuit EMF of a 50 ohm source whose amplitude
    steps up once per ``step_s`` from t = 0; the levels of each whole step
    are taken over its last half.  Available input power
    ``Pin = 10 log10((A_src/2)^2 / (2*50) / 1e-3)`` dBm, output power
    ``Pout = 10 log10(A_out^2 / (2*50) / 1e-3)`` dBm, gain ``Pout - Pin``.
    The input 1 dB compression point is the input power where the gain has
    fallen 1 dB below that of the first step, interpolated linearly between
    the two steps around it.  A partial step at the end of the record is not
    used.

    Figures: ``ip1db_dbm`` and ``gain_db`` (small-signal gain, first step).
    Raises :class:`BenchError` if the gain never falls by 1 dB.
    """
    t = np.asarray(t, dtype=float)
    if not step_s > 0:
        raise BenchError(f"step must be positive, got {step_s / NS:g} ns")
    n_steps = int(np.floor(t[-1] / step_s + _END_RTOL))
    if n_steps < 2:
        raise BenchError(
            f"{source}: record ends at {t[-1] / NS:.6g} ns, fewer than 2 steps of "
            f"{step_s / NS:g} ns"
        )
    if t[0] > step_s / 2 + _END_RTOL * step_s:
        raise BenchError(f"{source}: record starts at {t[0] / NS:.6g} ns, after the first window")
    p_in, p_out = power_steps(t, v_src, v_out, n_steps, step_s, carrier_hz, source)
    if not (np.diff(p_in) > 0).all():
        k = int(np.argmin(np.diff(p_in) > 0)) + 1
        raise BenchError(f"{source}: v(src) does not step up at step {k}")
    gain = p_out - p_in
    target = gain[0] - 1.0
    below = np.flatnonzero(gain[1:] <= target)
    if len(below) == 0:
        raise BenchError(
            f"{source}: gain never falls by 1 dB within the sweep (up to {p_in[-1]:.2f} dBm input, "
            f"gain {gain[-1] - gain[0]:+.3f} dB from the first step)"
        )
    k = int(below[0]) + 1
    ip1db = p_in[k - 1] + (target - gain[k - 1]) * (p_in[k] - p_in[k - 1]) / (gain[k] - gain[k - 1])
    return [("ip1db_dbm", float(ip1db)), ("gain_db", float(gain[0]))]


def power_steps(t, v_src, v_out, n_steps: int, step_s: float, carrier_hz: float,
                source: str) -> tuple[np.ndarray, np.ndarray]:
    """Available input and output power (dBm) of each step, over its last half."""
    env_src = demodulate(t, v_src, carrier_hz)
    env_out = demodulate(t, v_out, carrier_hz)
    p_in = np.empty(n_steps)
    p_out = np.empty(n_steps)
    for k in range(n_steps):
        t0, t1 = (k + 0.5) * step_s, (k + 1) * step_s
        a_src = _level(env_src, t0, t1, f"{source}: step {k}, v(src)").amplitude
        a_out = _level(env_out, t0, t1, f"{source}: step {k}, v(rf_out)").amplitude
        p_in[k] = 10 * np.log10((a_src / 2) ** 2 / (2 * R_PORT) / 1e-3)
        p_out[k] = 10 * np.log10(a_out ** 2 / (2 * R_PORT) / 1e-3)
    return p_in, p_out


def run_p1db(folder: PathLike, **options) -> Figures:
    """Read ``p1db.txt`` (time, v(src), v(rf_out)) in ``folder``; return :func:`p1db_figures`."""
    table = read_table(Path(folder) / "p1db.txt", ("time", "v(src)", "v(rf_out)"))
    return p1db_figures(
        table.time, table.column(1), table.column(2), source=str(table.path), **options
    )
