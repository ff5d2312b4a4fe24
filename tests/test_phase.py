"""rovphase's figures on synthetic Touchstone sets and carrier records with known answers."""

import math

import numpy as np
import pytest
import skrf

from rovstep import BenchError, RovstepError, TouchstoneError
from rovstep.benches import (PHASE_SLOT_S, PHASE_STATES_CODES, PHASE_WINDOW_S, PD_SLOT_S,
                             pd_figures, phase_states_figures, slot_dip_db, wakeup_figures)
from rovstep.envelope import Envelope
from rovstep.phase import N_CODES, phase_figures
from rovstep.touchstone import read_state_set
from synthetic import (F_CARRIER, GRID_HZ, carrier, db_to_mag, ideal_phase_states, shift_s21,
                       uniform_time, write_state_set, write_table)

I32 = 10  # index of 32 GHz on the grid
NS = 1e-9
GHZ = 1e9


def networks(states, order=range(N_CODES)):
    frequency = skrf.Frequency.from_f(GRID_HZ, unit="hz")
    return {code: skrf.Network(frequency=frequency, s=states[code], z0=50) for code in order}


def figures(states, order=range(N_CODES)):
    return dict(phase_figures(networks(states, order)).figures())


# --- small-signal ------------------------------------------------------------------------------


def test_ideal_set_has_no_error():
    f = figures(ideal_phase_states())
    assert f["rms_phase_err_deg"] == pytest.approx(0, abs=1e-9)
    assert f["rms_amp_err_db"] == pytest.approx(0, abs=1e-12)
    assert f["mean_il_db"] == pytest.approx(-20 * math.log10(0.3), abs=1e-12)
    assert f["return_loss_db"] == pytest.approx(15, abs=1e-12)
    for code in (1, 2, 4, 8, 16):
        turn = f[f"step_code{code}_deg"] + 11.25 * code
        assert turn % 360 == pytest.approx(0, abs=1e-9) or turn % 360 == pytest.approx(360)
        assert f[f"error_code{code}_deg"] == pytest.approx(0, abs=1e-9)
        assert f[f"amp_diff_code{code}_db"] == pytest.approx(0, abs=1e-12)


def test_known_phase_errors_at_one_frequency():
    states = ideal_phase_states()
    shift_s21(states, 16, lag_deg=4.0, index=I32)
    shift_s21(states, 7, lag_deg=-3.0, index=I32)
    f = figures(states)
    assert f["rms_phase_err_deg"] == pytest.approx(math.sqrt((16 + 9) / 31), abs=1e-9)
    assert f["rms_phase_err_ghz"] == pytest.approx(32.0)
    assert f["error_code16_deg"] == pytest.approx(-4.0, abs=1e-9)


def test_reference_error_moves_every_code():
    states = ideal_phase_states()
    shift_s21(states, 0, lag_deg=2.0)
    f = figures(states)
    assert f["rms_phase_err_deg"] == pytest.approx(2.0, abs=1e-9)


def test_phase_error_wraps_across_180():
    # code 16's error sits just past 180 deg either way; each reads as about 179.5 deg
    for lag in (179.5, -179.5, 180.5):
        states = ideal_phase_states(ref_deg=175.0)
        shift_s21(states, 16, lag_deg=lag)
        error = figures(states)["error_code16_deg"]
        assert abs(error) == pytest.approx(179.5, abs=1e-9)
        assert -180 < error <= 180


def test_reference_near_180_does_not_wrap_the_errors():
    for ref in (179.9, -179.9, 5.0):
        assert figures(ideal_phase_states(ref_deg=ref))["rms_phase_err_deg"] == pytest.approx(
            0, abs=1e-9)


def test_amplitude_error_against_the_mean():
    states = ideal_phase_states()
    shift_s21(states, 5, extra_db=0.64)
    f = figures(states)
    spread = np.zeros(N_CODES)
    spread[5] = -0.64
    spread -= spread.mean()
    assert f["rms_amp_err_db"] == pytest.approx(math.sqrt(np.mean(spread ** 2)), abs=1e-9)
    assert f["amp_diff_code1_db"] == pytest.approx(0, abs=1e-12)


def test_mean_insertion_loss_of_all_codes():
    states = ideal_phase_states()
    for code in range(N_CODES):
        shift_s21(states, code, extra_db=0.1 * code)
    expected = -20 * math.log10(0.3) + 0.1 * np.mean(np.arange(N_CODES))
    assert figures(states)["mean_il_db"] == pytest.approx(expected, abs=1e-9)


def test_worst_return_loss_over_codes_and_ports():
    states = ideal_phase_states()
    states[23][3, 1, 1] = db_to_mag(-9.5)
    f = figures(states)
    assert f["return_loss_db"] == pytest.approx(9.5, abs=1e-9)
    assert f["return_loss_ghz"] == pytest.approx(31.3)


def test_codes_in_either_order(tmp_path):
    states = ideal_phase_states()
    shift_s21(states, 9, lag_deg=5.0)
    forward = write_state_set(tmp_path / "forward", states)
    backward = write_state_set(tmp_path / "backward", states, order=reversed(range(N_CODES)))
    a = dict(phase_figures(read_state_set(forward, n_states=N_CODES)).figures())
    b = dict(phase_figures(read_state_set(backward, n_states=N_CODES)).figures())
    assert a == b
    assert a["rms_phase_err_deg"] == pytest.approx(5 / math.sqrt(31), abs=1e-9)


def test_sixteen_states_are_not_a_phase_set(tmp_path):
    folder = write_state_set(tmp_path, ideal_phase_states(), order=range(16))
    with pytest.raises(TouchstoneError, match="missing state file"):
        read_state_set(folder, n_states=N_CODES)
    with pytest.raises(RovstepError, match="codes 0 to 31"):
        phase_figures(networks(ideal_phase_states(), order=range(16)))


def test_truncated_file_fails(tmp_path):
    folder = write_state_set(tmp_path, ideal_phase_states())
    path = folder / "code_17.s2p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(TouchstoneError, match="code_17.s2p.*truncated"):
        read_state_set(folder, n_states=N_CODES)


def test_garbled_file_fails(tmp_path):
    folder = write_state_set(tmp_path, ideal_phase_states())
    path = folder / "code_30.s2p"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(TouchstoneError, match="code_30.s2p.*not a number"):
        read_state_set(folder, n_states=N_CODES)


def test_state_past_the_last_code_fails(tmp_path):
    folder = write_state_set(tmp_path, ideal_phase_states())
    (folder / "code_32.s2p").write_text((folder / "code_00.s2p").read_text())
    with pytest.raises(TouchstoneError, match="code_32.s2p: unexpected state file"):
        read_state_set(folder, n_states=N_CODES)


def test_cli_reads_a_phase_set(tmp_path, cli):
    states = ideal_phase_states()
    shift_s21(states, 31, lag_deg=6.0)
    folder = write_state_set(tmp_path, states)
    result = cli("sparams", "--macro", "rovphase", folder)
    assert result.status == 0, result.err
    assert result.figures["rms_phase_err_deg"] == pytest.approx(6 / math.sqrt(31), abs=1e-9)
    assert cli("sparams", folder).status == 1  # 32 files are no rovstep set


# --- function run, pd and wake-up ----------------------------------------------------------------


def stepped_record(slot_phases_deg, slot_db, slot_s, settle_s=1.5 * NS):
    """A carrier that holds each slot's phase and level after a wrong one (40 deg off, 6 dB low)
    for ``settle_s``, one time or one per slot."""
    slots = len(slot_phases_deg)
    t = uniform_time(slots * slot_s, samples_per_cycle=16)
    # a sample on a slot boundary still belongs to the slot it ends
    slot = np.clip(np.ceil(np.round(t / slot_s, 9)).astype(int) - 1, 0, slots - 1)
    into = t - slot * slot_s
    phase = np.deg2rad(np.asarray(slot_phases_deg, dtype=float)[slot])
    amp = 0.08 * db_to_mag(np.asarray(slot_db, dtype=float)[slot])
    wrong = into < np.broadcast_to(np.asarray(settle_s, dtype=float), (slots,))[slot]
    phase = np.where(wrong, phase + 0.7, phase)
    amp = np.where(wrong, 0.5 * amp, amp)
    return t, carrier(t, amp, phase)


def ideal_slot_phases(codes, offset_deg=-35.0):
    return [offset_deg - 11.25 * code for code in codes]


def test_function_run_without_error():
    codes = PHASE_STATES_CODES + (31,)
    t, v = stepped_record(ideal_slot_phases(codes), [0.0] * len(codes), PHASE_SLOT_S)
    f = dict(phase_states_figures(t, v))
    assert f["rms_phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert f["pd_error_deg"] == pytest.approx(0, abs=1e-6)
    assert f["rms_amp_err_db"] == pytest.approx(0, abs=1e-6)
    assert f["pd_error_db"] == pytest.approx(0, abs=1e-6)


def test_function_run_with_known_errors():
    codes = PHASE_STATES_CODES + (31,)
    phases = ideal_slot_phases(codes)
    phases[5] += 3.0          # code 16
    phases[-1] += 11.25       # power-down reads as code 30
    db = [0.0] * len(codes)
    db[-1] = 0.4
    t, v = stepped_record(phases, db, PHASE_SLOT_S)
    f = dict(phase_states_figures(t, v))
    n = len(codes) - 1
    assert f["rms_phase_err_deg"] == pytest.approx(math.sqrt((9 + 11.25 ** 2) / n), abs=1e-4)
    assert f["pd_error_deg"] == pytest.approx(11.25, abs=1e-4)
    assert f["worst_slot_err_deg"] == pytest.approx(11.25, abs=1e-4)
    assert f["pd_error_db"] == pytest.approx(0.4, abs=1e-6)


def test_function_run_wraps_the_slot_phase():
    codes = PHASE_STATES_CODES + (31,)
    phases = ideal_slot_phases(codes, offset_deg=178.0)
    t, v = stepped_record(phases, [0.0] * len(codes), PHASE_SLOT_S)
    assert dict(phase_states_figures(t, v))["rms_phase_err_deg"] == pytest.approx(0, abs=1e-6)


def test_function_run_settling_and_dip():
    codes = PHASE_STATES_CODES + (31,)
    settle = [1.0 * NS] * len(codes)
    settle[0] = 4.5 * NS      # the first slot starts the run and is no change
    settle[9] = 3.125 * NS    # code 21, 100 carrier cycles
    t, v = stepped_record(ideal_slot_phases(codes), [0.0] * len(codes), PHASE_SLOT_S, settle)
    f = dict(phase_states_figures(t, v))
    assert f["settle_ns"] == pytest.approx(3.125, abs=1e-6)
    assert f["settle_slot"] == 9
    # the first cycle of each slot also mixes in the last sample of the slot before
    assert 20 * math.log10(2) - 1e-6 <= f["dip_db"] < 9.0
    wide = dict(phase_states_figures(t, v, settle_db=7.0, settle_deg=45.0))
    assert wide["settle_ns"] <= 0.03125 + 1e-6  # the first cycle of a slot at most


def test_slot_dip_against_the_slot_level():
    period = 1 / (32 * GHZ)
    t_end = period * np.arange(1, 321)
    amp = np.full(320, 0.1 + 0j)
    amp[163] = 0.025           # slot 1, a quarter of its level
    amp[10] = 0.001            # slot 0 is not looked at
    envelope = Envelope(32 * GHZ, t_end, amp)
    level = envelope.level(9 * NS, 10 * NS)
    assert slot_dip_db(envelope, 1, 5 * NS, level) == pytest.approx(20 * math.log10(4), abs=1e-9)


def test_function_run_slot_that_never_settles_fails():
    codes = PHASE_STATES_CODES + (31,)
    settle = [1.0 * NS] * len(codes)
    settle[4] = PHASE_SLOT_S - 0.5 * NS
    t, v = stepped_record(ideal_slot_phases(codes), [0.0] * len(codes), PHASE_SLOT_S, settle)
    with pytest.raises(BenchError, match="slot 4 does not settle"):
        phase_states_figures(t, v)


def test_function_run_with_the_wrong_slot_length_fails():
    codes = PHASE_STATES_CODES + (31,)
    t, v = stepped_record(ideal_slot_phases(codes), [0.0] * len(codes), PHASE_SLOT_S)
    with pytest.raises(BenchError, match="more than 13 slots"):
        phase_states_figures(t, v, slot_s=PHASE_SLOT_S / 2)
    with pytest.raises(BenchError, match="shorter than 13 slots"):
        phase_states_figures(t, v, slot_s=PHASE_SLOT_S * 1.5)


def test_power_down_run():
    t, v = stepped_record([20.0, 20.0 - 11.25], [0.0, -0.3], PD_SLOT_S)
    f = dict(pd_figures(t, v))
    assert f["pd_error_deg"] == pytest.approx(11.25, abs=1e-6)
    assert f["pd_error_db"] == pytest.approx(0.3, abs=1e-6)


def test_cli_function_and_pd(tmp_path, cli):
    codes = PHASE_STATES_CODES + (31,)
    t, v = stepped_record(ideal_slot_phases(codes), [0.0] * len(codes), PHASE_SLOT_S)
    write_table(tmp_path / "states.txt", ["time", "v(rf_out)"], [t, v])
    result = cli("states", "--macro", "rovphase", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["rms_phase_err_deg"] == pytest.approx(0, abs=1e-6)
    t, v = stepped_record([0.0, 2.0], [0.0, 0.0], PD_SLOT_S)
    write_table(tmp_path / "pd.txt", ["time", "v(rf_out)"], [t, v])
    result = cli("pd", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["pd_error_deg"] == pytest.approx(2.0, abs=1e-6)


def wakeup_record(held_turn_deg, final_turn_deg, late_turn_ns):
    """Code 31 to 3 ns, power-down 3 to 6 ns, then code 0; the phase lags until late_turn_ns."""
    t = uniform_time(18 * NS, samples_per_cycle=16)
    phase = np.full_like(t, 10.0)
    phase[(t >= 3 * NS) & (t < 6 * NS)] += held_turn_deg
    after = t >= 6 * NS
    phase[after] = 10.0 + 11.25 + final_turn_deg
    phase[after & (t < late_turn_ns * NS)] += 5.0
    v = carrier(t, np.full_like(t, 0.05), np.deg2rad(phase))
    pd = np.where((t >= 3 * NS) & (t < 6 * NS), 1.2, 0.0)
    return t, v, pd


def test_wakeup_waits_for_the_phase():
    t, v, pd = wakeup_record(0.0, 0.0, late_turn_ns=9.0)
    f = dict(wakeup_figures(t, v, pd, tol_deg=2.0))
    assert f["held_error_deg"] == pytest.approx(0, abs=1e-6)
    assert f["wake_ns"] == pytest.approx(3.0, abs=1 / F_CARRIER / NS + 1e-6)
    assert dict(wakeup_figures(t, v, pd))["wake_ns"] == pytest.approx(0, abs=1 / F_CARRIER / NS)


def test_wakeup_reports_a_held_state_off_code_31():
    t, v, pd = wakeup_record(-11.25, 0.0, late_turn_ns=6.0)
    f = dict(wakeup_figures(t, v, pd, tol_deg=2.0))
    assert f["held_error_deg"] == pytest.approx(11.25, abs=1e-6)
