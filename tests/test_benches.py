"""The states, wakeup, idle and p1db benches on synthetic ngspice tables with known answers."""

import math

import numpy as np
import pytest

from rovstep import BenchError
from rovstep.benches import STATES_CODES, states_figures
from rovstep.wrdata import read_table
from synthetic import F_CARRIER, carrier, uniform_time, write_table

NS = 1e-9
CYCLE = 1 / F_CARRIER
PD_DB = 7.5


# --- states ------------------------------------------------------------------------------------


def slot_of_samples(n_samples, per_slot, slots):
    """Slot index of each sample; a sample on a slot boundary ends the earlier slot."""
    i = np.arange(n_samples)
    return np.clip((i + per_slot - 1) // per_slot - 1, 0, slots - 1)


def write_states(folder, attenuation_db, slot_ns=6.0, settle_ns=3.0, slots=len(STATES_CODES) + 2,
                 bumps=()):
    """states.txt: slot k settles from the level before it to attenuation_db[k] below 0.25 V with a
    time constant of a tenth of settle_ns, and is exact after settle_ns. bumps maps a slot to a rise
    in dB above the higher of its two levels, held from 0.2 to 0.4 ns after the change."""
    folder.mkdir(exist_ok=True)
    per_slot = round(slot_ns * NS * F_CARRIER * 16)
    t = uniform_time(slots * slot_ns * NS, samples_per_cycle=16)
    slot = slot_of_samples(len(t), per_slot, slots)
    into_ns = (np.arange(len(t)) - slot * per_slot) * (slot_ns / per_slot)
    levels = 0.25 * 10 ** (-np.asarray(attenuation_db, dtype=float) / 20)
    target, before = levels[slot], levels[np.maximum(slot - 1, 0)]
    amp = np.where(into_ns < settle_ns,
                   target + (before - target) * np.exp(-into_ns / (settle_ns / 10)), target)
    for bumped, rise_db in dict(bumps).items():
        top = max(levels[bumped - 1], levels[bumped]) * 10 ** (rise_db / 20)
        amp = np.where((slot == bumped) & (into_ns >= 0.2) & (into_ns <= 0.4), top, amp)
    return write_table(folder / "states.txt", ["time", "v(rf_out)"], [t, carrier(t, amp, 0.6)])


def nominal_attenuation():
    """The slots of STATES_CODES, then power-down over 0000 and over 0101."""
    return np.concatenate((0.5 * np.array(STATES_CODES, dtype=float), [PD_DB, PD_DB]))


def first_slot(code):
    return STATES_CODES.index(code)


PD_SLOTS = (len(STATES_CODES), len(STATES_CODES) + 1)
CARRY_NAMES = ["carry_rise_db", "carry_rise_from_code", "carry_rise_to_code", "carry_settling_ns",
               "carry_video_mv"]


def test_states_one_slot_off(cli, tmp_path):
    attenuation = nominal_attenuation()
    attenuation[first_slot(6)] += 0.2
    attenuation[2] += 0.3  # code 0 again, after 15: judged as a carry only
    write_states(tmp_path, attenuation)
    result = cli("states", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert list(figures) == ["rms_amp_err_db", "pd_error_db", "worst_state_err_db"] + CARRY_NAMES
    assert figures["rms_amp_err_db"] == pytest.approx(math.sqrt(0.04 / 17), abs=1e-6)
    assert figures["pd_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["worst_state_err_db"] == pytest.approx(0.2, abs=1e-6)


def test_states_power_down_errors(cli, tmp_path):
    attenuation = nominal_attenuation()
    attenuation[first_slot(3)] += 0.2
    attenuation[PD_SLOTS[1]] -= 0.3  # power-down over code 0101 attenuates 7.2 dB
    attenuation[PD_SLOTS[0]] += 0.1  # power-down over code 0000 attenuates 7.6 dB
    attenuation[first_slot(15)] += 0.1  # code 15 attenuates 7.6 dB
    write_states(tmp_path, attenuation, slot_ns=3.0, settle_ns=1.0)
    result = cli("states", "--slot-ns", 3, "--window-ns", 1.5, tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    expected = math.sqrt((0.04 + 0.09 + 0.01 + 0.01) / 17)
    assert figures["rms_amp_err_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["pd_error_db"] == pytest.approx(0.3, abs=1e-6)
    assert figures["worst_state_err_db"] == pytest.approx(-0.3, abs=1e-6)


def test_states_reference_error_moves_every_slot(cli, tmp_path):
    attenuation = nominal_attenuation()
    attenuation[1:] += 0.1  # the reference is 0.1 dB too loud against all others
    write_states(tmp_path, attenuation, slot_ns=3.0, settle_ns=1.0)
    result = cli("states", "--slot-ns", 3, "--window-ns", 1, "--carrier-ghz", 32, tmp_path)
    assert result.status == 0, result.err
    assert result.figures["rms_amp_err_db"] == pytest.approx(0.1, abs=1e-6)
    assert result.figures["worst_state_err_db"] == pytest.approx(0.1, abs=1e-6)


def test_states_window_too_long_sees_the_transient(tmp_path):
    write_states(tmp_path, nominal_attenuation(), slot_ns=3.0, settle_ns=1.0)
    table = read_table(tmp_path / "states.txt", ("time", "v(rf_out)"))
    good = dict(states_figures(table.time, table.column(1), slot_s=3 * NS, window_s=2 * NS))
    assert good["rms_amp_err_db"] == pytest.approx(0.0, abs=1e-6)
    whole = dict(states_figures(table.time, table.column(1), slot_s=3 * NS, window_s=3 * NS))
    assert whole["rms_amp_err_db"] > 0.05


@pytest.mark.parametrize(("slot", "before", "after"), [(12, 7, 8), (13, 8, 7), (1, 0, 15)])
def test_states_carries_from_the_same_run(cli, tmp_path, slot, before, after):
    write_states(tmp_path, nominal_attenuation(), bumps={slot: 0.8, 4: 0.5})
    figures = cli("states", tmp_path).figures
    assert figures["carry_rise_db"] == pytest.approx(0.8, abs=0.005)
    assert (figures["carry_rise_from_code"], figures["carry_rise_to_code"]) == (before, after)
    assert figures["rms_amp_err_db"] == pytest.approx(0.0, abs=1e-6)


def test_states_clean_carries_rise_by_nothing(cli, tmp_path):
    write_states(tmp_path, nominal_attenuation())
    assert abs(cli("states", tmp_path).figures["carry_rise_db"]) < 0.02


def test_states_codes_must_hold_every_code(tmp_path):
    write_states(tmp_path, nominal_attenuation())
    table = read_table(tmp_path / "states.txt", ("time", "v(rf_out)"))
    codes = list(STATES_CODES)
    codes[9] = 4  # no code 5
    with pytest.raises(BenchError, match="every code 0 to 15"):
        states_figures(table.time, table.column(1), codes=codes)


def test_states_short_file_fails(cli, tmp_path):
    write_states(tmp_path, nominal_attenuation()[:-1], slot_ns=3.0, settle_ns=1.0,
                 slots=len(STATES_CODES) + 1)
    result = cli("states", "--slot-ns", 3, "--window-ns", 1, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "states.txt" in result.err and "shorter than 23 slots" in result.err


def test_states_slot_length_mismatch_fails(cli, tmp_path):
    write_states(tmp_path, nominal_attenuation(), slot_ns=3.0, settle_ns=1.0)
    result = cli("states", "--slot-ns", 2, "--window-ns", 1, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "more than 23 slots" in result.err


def test_states_missing_and_garbled_files_fail(cli, tmp_path):
    result = cli("states", tmp_path)
    assert result.status != 0 and result.out == "" and "states.txt" in result.err
    path = write_states(tmp_path, nominal_attenuation(), slot_ns=3.0, settle_ns=1.0)
    lines = path.read_text().split("\n")
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = cli("states", "--slot-ns", 3, "--window-ns", 1, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "states.txt: line 1001" in result.err and "not a number" in result.err
    path.write_text("\n".join(lines[:1000]) + "\n" + lines[1001][:20])
    result = cli("states", "--slot-ns", 3, "--window-ns", 1, tmp_path)
    assert result.status != 0 and "does not end with a line break" in result.err


def test_states_table_without_names_fails(cli, tmp_path):
    path = write_states(tmp_path, nominal_attenuation(), slot_ns=3.0, settle_ns=1.0)
    path.write_text(path.read_text().split("\n", 1)[1])
    result = cli("states", "--slot-ns", 3, "--window-ns", 1, tmp_path)
    assert result.status != 0 and "expected 'time'" in result.err


# --- wakeup ------------------------------------------------------------------------------------

RELEASE_NS = 20.025  # the pd_src ramp from 1.2 V to 0 V between 20.0 and 20.05 ns crosses 0.6 V
ASSERT_NS = 3.025  # and the ramp up between 3.0 and 3.05 ns


def write_wakeup(folder, held_db=-PD_DB, code15_db=None, tau_ns=0.8, stop_ns=None,
                 pd_starts_high=False):
    """wakeup.txt: code 15 at code15_db (held_db unless given) until pd rises at 3 ns (or pd high
    from 0), held_db until pd falls at 20 ns, then the output settles from held_db to 0.3 V
    with tau_ns; by default the record lasts 16 tau after release."""
    folder.mkdir(exist_ok=True)
    if stop_ns is None:  # 16 tau after release, rounded up to whole carrier cycles
        stop_ns = math.ceil((RELEASE_NS + 16 * tau_ns) * F_CARRIER * NS) / (F_CARRIER * NS)
    t = uniform_time(stop_ns * NS)
    low = 1.2 if pd_starts_high else 0.0
    corners = np.array([0, 3.0, 3.05, 20.0, 20.05, stop_ns]) * NS
    pd = np.interp(t, corners, [low, low, 1.2, 1.2, 0, 0])
    start = 1 - 10 ** (held_db / 20)
    after = np.clip(t - RELEASE_NS * NS, 0, None)
    amp = 0.3 * (1 - start * np.exp(-after / (tau_ns * NS)))
    if code15_db is not None:
        amp = np.where(t < ASSERT_NS * NS, 0.3 * 10 ** (code15_db / 20), amp)
    return write_table(folder / "wakeup.txt", ["time", "v(rf_out)", "v(pd_src)"],
                       [t, carrier(t, amp, 1.1), pd])


def expected_wake_ns(held_db, tau_ns):
    start = 1 - 10 ** (held_db / 20)
    edge = 1 - 10 ** (-0.2 / 20) if start > 0 else 10 ** (0.2 / 20) - 1
    return tau_ns * math.log(abs(start) / edge)


@pytest.mark.parametrize(("held_db", "tau_ns"), [(-PD_DB, 0.8), (-7.0, 1.6), (-8.2, 0.4)])
def test_wakeup_known_settling(cli, tmp_path, held_db, tau_ns):
    write_wakeup(tmp_path, held_db=held_db, tau_ns=tau_ns)
    result = cli("wakeup", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert list(figures) == ["held_drop_db", "held_error_db", "wake_ns"]
    assert figures["held_drop_db"] == pytest.approx(-held_db, abs=1e-3)
    assert figures["held_error_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx(expected_wake_ns(held_db, tau_ns), abs=CYCLE / NS)


# A 4 dB slice that misses pd holds code 7 (3.5 dB) against code 15's 7.5 dB; a 0.5 dB slice
# that misses it holds 7.0 dB, and code 15 at 7.0 dB with pd at 7.5 dB reads the same.
@pytest.mark.parametrize(("held_db", "code15_db", "error_db"),
                         [(-3.5, -PD_DB, 4.0), (-7.0, -PD_DB, 0.5), (-PD_DB, -7.0, 0.5)])
def test_wakeup_held_level_against_code_15(cli, tmp_path, held_db, code15_db, error_db):
    write_wakeup(tmp_path, held_db=held_db, code15_db=code15_db)
    result = cli("wakeup", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["held_error_db"] == pytest.approx(error_db, abs=1e-3)
    assert result.figures["held_drop_db"] == pytest.approx(-held_db, abs=1e-3)
    assert result.figures["wake_ns"] == pytest.approx(expected_wake_ns(held_db, 0.8), abs=CYCLE / NS)


def test_wakeup_without_code_15_fails(cli, tmp_path):
    write_wakeup(tmp_path, pd_starts_high=True)
    result = cli("wakeup", tmp_path)
    assert result.status != 0 and result.out == ""
    assert "holds no code 15 before power-down" in result.err


def test_wakeup_never_settling_fails(cli, tmp_path):
    write_wakeup(tmp_path, tau_ns=4.0, stop_ns=28.0)
    result = cli("wakeup", tmp_path)
    assert result.status != 0 and result.out == ""
    assert "never settles" in result.err


def test_wakeup_never_released_fails(cli, tmp_path):
    path = write_wakeup(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] = np.where(data[:, 0] > 0.55 * NS, 1.2, data[:, 2])
    write_table(path, ["time", "v(rf_out)", "v(pd_src)"], data.T)
    result = cli("wakeup", tmp_path)
    assert result.status != 0 and "never released" in result.err


def test_wakeup_missing_column_fails(cli, tmp_path):
    path = write_wakeup(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    write_table(path, ["time", "v(rf_out)"], data[:, :2].T)
    result = cli("wakeup", tmp_path)
    assert result.status != 0
    assert "wakeup.txt: line 1 holds 2 column name(s), expected 3" in result.err


# --- idle --------------------------------------------------------------------------------------


def write_idle(folder, window_ua, slot_ns=25.0, slots=17):
    """idle.txt every 50 ps: 50 nA except the given slots, which draw window_ua[k] uA over
    their last 8 ns; slot 3 starts with a 10 uA transient, slot 5 draws 20 uA from 14 to
    19.5 ns, just before its 5 ns window."""
    folder.mkdir(exist_ok=True)
    per = round(slot_ns / 0.05)  # samples per slot
    t = np.arange(slots * per + 1) * 0.05 * NS
    idd = np.full(len(t), 50e-9)
    idd[3 * per + 1:3 * per + 200] = 10e-6
    idd[5 * per + 280:5 * per + 391] = 20e-6
    for k, ua in window_ua.items():
        idd[k * per + 340:(k + 1) * per + 1] = ua * 1e-6
    return write_table(folder / "idle.txt", ["time", "idd"], [t, idd])


@pytest.mark.parametrize(("levels", "slot", "ua"), [
    ({4: 0.6, 12: 0.9, 1: -5.0}, 12, 0.9),
    ({4: 0.9, 12: 0.6, 1: -5.0}, 4, 0.9),
    ({16: 0.8, 0: 0.7}, 16, 0.8),
    ({0: 0.8, 16: 0.7}, 0, 0.8),
])
def test_idle_highest_slot(cli, tmp_path, levels, slot, ua):
    write_idle(tmp_path, levels)
    result = cli("idle", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert list(figures) == ["idd_max_ua", "idd_max_slot"]
    assert figures["idd_max_ua"] == pytest.approx(ua, abs=1e-9)
    assert figures["idd_max_slot"] == slot
    assert result.out.splitlines()[1] == f"idd_max_slot = {slot}"


def test_idle_window_option(cli, tmp_path):
    write_idle(tmp_path, {})
    assert cli("idle", tmp_path).figures["idd_max_ua"] == pytest.approx(0.05, abs=1e-9)
    # a 10 ns window reaches back into the 20 uA before the window of slot 5
    figures = cli("idle", "--window-ns", 10, tmp_path).figures
    assert figures["idd_max_slot"] == 5
    # 20 uA over 4.5 ns, one 50 ps sample interval falling to 50 nA, then 5.45 ns at 50 nA
    expected = (20 * 4.5 + 0.05 * (20 + 0.05) / 2 + 0.05 * 5.45) / 10
    assert figures["idd_max_ua"] == pytest.approx(expected, rel=1e-9)


def test_idle_short_file_fails(cli, tmp_path):
    write_idle(tmp_path, {}, slots=16)
    result = cli("idle", tmp_path)
    assert result.status != 0 and result.out == ""
    assert "idle.txt" in result.err and "shorter than 17 slots" in result.err


def test_idle_garbled_file_fails(cli, tmp_path):
    path = write_idle(tmp_path, {})
    lines = path.read_text().split("\n")
    lines[20] = lines[20] + " 1.0"
    path.write_text("\n".join(lines))
    result = cli("idle", tmp_path)
    assert result.status != 0 and "idle.txt: line 21: 3 numbers, expected 2" in result.err


# --- p1db --------------------------------------------------------------------------------------

GAIN = 10 ** (-3.2 / 20)


def emf_for(pin_dbm):
    """Source EMF amplitude for an available input power (dBm) from 50 ohm."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))


def soft_limit(a_in, a_sat):
    """Output amplitude of a soft limiter for input amplitude a_in."""
    return GAIN * a_in / np.sqrt(1 + (GAIN * a_in / a_sat) ** 2)


def write_p1db(folder, pins, a_sat, step_ns=1.0):
    folder.mkdir(exist_ok=True)
    t = uniform_time(len(pins) * step_ns * NS, samples_per_cycle=16)
    step = slot_of_samples(len(t), round(step_ns * NS * F_CARRIER * 16), len(pins))
    emf = emf_for(np.asarray(pins))[step]
    out = soft_limit(emf / 2, a_sat)
    phase = 0.4 + 0.02 * step  # some AM-PM, ignored by the measurement
    return write_table(folder / "p1db.txt", ["time", "v(src)", "v(rf_out)"],
                       [t, carrier(t, emf, 0.0), carrier(t, out, phase)])


def gain_db(pin_dbm, a_sat):
    a_in = emf_for(pin_dbm) / 2
    return 20 * np.log10(soft_limit(a_in, a_sat) / a_in)


def test_p1db_soft_limiter(cli, tmp_path):
    pins = np.arange(-10.0, 14.0)  # 24 steps of 1 dB
    a_sat = 0.6
    write_p1db(tmp_path, pins, a_sat)
    result = cli("p1db", tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert list(figures) == ["ip1db_dbm", "gain_db"]
    gains = gain_db(pins, a_sat)
    assert figures["gain_db"] == pytest.approx(gains[0], abs=1e-6)
    assert figures["gain_db"] == pytest.approx(-3.2, abs=0.1)  # -3.2 dB less 0.06 dB
    # the same linear interpolation done here on the exact curve
    k = int(np.flatnonzero(gains <= gains[0] - 1)[0])
    expected = pins[k - 1] + (gains[0] - 1 - gains[k - 1]) / (gains[k] - gains[k - 1])
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=1e-4)
    # and close to the exact 1 dB point of the curve: (G a / a_sat)^2 = 10^0.1 - 1 minus ~0.017 dB
    lo, hi = -10.0, 14.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain_db(mid, a_sat) > gains[0] - 1 else (lo, mid)
    assert figures["ip1db_dbm"] == pytest.approx(lo, abs=0.05)


def test_p1db_step_option(cli, tmp_path):
    pins = np.arange(0.0, 14.0, 2.0)
    write_p1db(tmp_path, pins, 0.6, step_ns=2.0)
    result = cli("p1db", "--step-ns", 2, tmp_path)
    assert result.status == 0, result.err
    gains = gain_db(pins, 0.6)
    k = int(np.flatnonzero(gains <= gains[0] - 1)[0])
    expected = pins[k - 1] + 2 * (gains[0] - 1 - gains[k - 1]) / (gains[k] - gains[k - 1])
    assert result.figures["ip1db_dbm"] == pytest.approx(expected, abs=1e-4)


def test_p1db_without_compression_fails(cli, tmp_path):
    write_p1db(tmp_path, np.arange(-10.0, 14.0), a_sat=50.0)
    result = cli("p1db", tmp_path)
    assert result.status != 0 and result.out == ""
    assert "never falls by 1 dB" in result.err


def test_p1db_missing_file_fails(cli, tmp_path):
    result = cli("p1db", tmp_path)
    assert result.status != 0 and result.out == "" and "p1db.txt" in result.err


# --- every table bench -------------------------------------------------------------------------

TABLES = {
    "states": ("states.txt", ["time", "v(rf_out)"]),
    "wakeup": ("wakeup.txt", ["time", "v(rf_out)", "v(pd_src)"]),
    "idle": ("idle.txt", ["time", "idd"]),
    "p1db": ("p1db.txt", ["time", "v(src)", "v(rf_out)"]),
}


@pytest.mark.parametrize("bench", sorted(TABLES))
def test_missing_table_fails_naming_it(cli, tmp_path, bench):
    name, _ = TABLES[bench]
    result = cli(bench, tmp_path)
    assert result.status != 0 and result.out == ""
    assert name in result.err and "cannot be read" in result.err


@pytest.mark.parametrize("bench", sorted(TABLES))
@pytest.mark.parametrize(("bad", "message"), [
    ("1.0e-12x", "'1.0e-12x' is not a number"),
    ("inf", "not finite"),
    ("", "numbers, expected"),
])
def test_garbled_table_fails_naming_it(cli, tmp_path, bench, bad, message):
    name, columns = TABLES[bench]
    t = np.arange(200) * 1e-12
    path = write_table(tmp_path / name, columns, [t] + [np.sin(t * 2e11)] * (len(columns) - 1))
    lines = path.read_text().split("\n")
    tokens = lines[50].split()
    tokens[-1] = bad
    lines[50] = " ".join(tokens)
    path.write_text("\n".join(lines))
    result = cli(bench, tmp_path)
    assert result.status != 0 and result.out == ""
    assert f"{name}: line 51" in result.err and message in result.err
