"""Small-signal figures of synthetic 16-state sets with known answers."""

import math

import numpy as np
import pytest
import skrf

from rovstep import RovstepError
from rovstep.metrics import (
    amplitude_error_db,
    phase_error_deg,
    sparam_figures,
    stack_states,
    worst_return_loss,
)
from rovstep.touchstone import read_state_set
from synthetic import GRID_HZ, db_to_mag, ideal_states, shift_s21, write_state_set

I32 = 10  # index of 32 GHz on the grid


def networks(states, order=range(16)):
    """{code: skrf.Network} built in the given order."""
    return {code: skrf.Network(frequency=skrf.Frequency.from_f(GRID_HZ, unit="hz"), s=states[code],
                               z0=50) for code in order}


def figures(states, order=range(16)):
    return dict(sparam_figures(networks(states, order)).figures())


def test_ideal_set_has_no_error():
    states = ideal_states()
    f = figures(states)
    assert f["rms_amp_err_db"] == pytest.approx(0, abs=1e-12)
    assert f["rms_phase_err_deg"] == pytest.approx(0, abs=1e-10)
    ref = states[0][I32, 1, 0]
    assert f["ref_il_db"] == pytest.approx(-20 * math.log10(abs(ref)), abs=1e-12)
    assert f["ref_il_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-12)
    assert f["return_loss_db"] == pytest.approx(20, abs=1e-12)
    for code in (1, 2, 4, 8):
        assert f[f"step_code{code}_db"] == pytest.approx(0.5 * code, abs=1e-12)
        assert f[f"phase_code{code}_deg"] == pytest.approx(0, abs=1e-10)


def test_figure_names_and_order():
    names = [name for name, _ in sparam_figures(networks(ideal_states())).figures()]
    assert names == [
        "rms_amp_err_db", "rms_amp_err_ghz", "rms_phase_err_deg", "rms_phase_err_ghz",
        "ref_il_db", "return_loss_db", "return_loss_ghz",
        "step_code1_db", "phase_code1_deg", "step_code2_db", "phase_code2_deg",
        "step_code4_db", "phase_code4_deg", "step_code8_db", "phase_code8_deg",
    ]


def test_one_state_off_by_known_db():
    states = ideal_states()
    shift_s21(states, 5, extra_db=0.3)
    f = figures(states)
    assert f["rms_amp_err_db"] == pytest.approx(math.sqrt(0.09 / 15), rel=1e-9)
    assert f["rms_phase_err_deg"] == pytest.approx(0, abs=1e-10)
    _, s = stack_states(networks(states))
    err = amplitude_error_db(s)
    assert err[4] == pytest.approx(np.full(21, 0.3), abs=1e-12)  # code 5, more loss: positive
    assert np.abs(np.delete(err, 4, axis=0)).max() < 1e-12


def test_bit_step_carries_its_sign():
    states = ideal_states()
    shift_s21(states, 1, extra_db=0.3)
    shift_s21(states, 4, extra_db=-0.2, lag_deg=3)
    f = figures(states)
    assert f["step_code1_db"] == pytest.approx(0.8, abs=1e-12)
    assert f["step_code4_db"] == pytest.approx(1.8, abs=1e-12)
    assert f["phase_code4_deg"] == pytest.approx(-3, abs=1e-10)
    assert f["step_code2_db"] == pytest.approx(1.0, abs=1e-12)
    assert f["step_code8_db"] == pytest.approx(4.0, abs=1e-12)


def test_one_bit_lagging_known_phase():
    states = ideal_states()
    for code in range(16):
        if code & 2:
            shift_s21(states, code, lag_deg=6)
    f = figures(states)
    assert f["rms_phase_err_deg"] == pytest.approx(math.sqrt(8 * 36 / 15), rel=1e-9)
    assert f["rms_amp_err_db"] == pytest.approx(0, abs=1e-12)
    assert f["phase_code2_deg"] == pytest.approx(-6, abs=1e-10)
    assert f["phase_code1_deg"] == pytest.approx(0, abs=1e-10)
    assert f["step_code2_db"] == pytest.approx(1.0, abs=1e-12)


def test_phase_error_wraps_to_180():
    states = ideal_states()
    shift_s21(states, 3, lag_deg=190)  # same as leading 170 degrees
    _, s = stack_states(networks(states))
    assert phase_error_deg(s)[2] == pytest.approx(np.full(21, 170), abs=1e-9)


def test_error_at_one_frequency_is_found_there():
    states = ideal_states()
    shift_s21(states, 9, extra_db=0.4, index=13)
    shift_s21(states, 6, lag_deg=-5, index=4)
    f = figures(states)
    assert f["rms_amp_err_db"] == pytest.approx(math.sqrt(0.16 / 15), rel=1e-9)
    assert f["rms_amp_err_ghz"] == pytest.approx(32.3, abs=1e-9)
    assert f["rms_phase_err_deg"] == pytest.approx(math.sqrt(25 / 15), rel=1e-9)
    assert f["rms_phase_err_ghz"] == pytest.approx(31.4, abs=1e-9)


@pytest.mark.parametrize(("big", "small"), [(15, 3), (3, 15)])
def test_worst_frequency_picked_whatever_its_place(big, small):
    states = ideal_states()
    shift_s21(states, 9, extra_db=0.5, lag_deg=4, index=big)
    shift_s21(states, 9, extra_db=0.3, lag_deg=2, index=small)
    f = figures(states)
    assert f["rms_amp_err_db"] == pytest.approx(math.sqrt(0.25 / 15), rel=1e-9)
    assert f["rms_amp_err_ghz"] == pytest.approx(GRID_HZ[big] / 1e9, abs=1e-9)
    assert f["rms_phase_err_deg"] == pytest.approx(math.sqrt(16 / 15), rel=1e-9)
    assert f["rms_phase_err_ghz"] == pytest.approx(GRID_HZ[big] / 1e9, abs=1e-9)


@pytest.mark.parametrize(
    ("worst", "other"),
    [((3, 2, 4), (12, 1, 17)), ((12, 1, 17), (3, 2, 4)), ((0, 2, 20), (15, 1, 0))],
)
def test_worst_return_loss_picked_whatever_its_place(worst, other):
    states = ideal_states()
    for (code, port, index), gamma in ((worst, 0.5), (other, 0.4)):
        states[code][index, port - 1, port - 1] = gamma
    _, s = stack_states(networks(states))
    rl = worst_return_loss(s, GRID_HZ)
    assert rl.value_db == pytest.approx(-20 * math.log10(0.5), abs=1e-12)
    assert (rl.code, rl.port) == worst[:2]
    assert rl.freq_hz == pytest.approx(GRID_HZ[worst[2]], rel=1e-12)
    f = figures(states, order=reversed(range(16)))
    assert f["return_loss_db"] == pytest.approx(6.0206, abs=1e-4)
    assert f["return_loss_ghz"] == pytest.approx(GRID_HZ[worst[2]] / 1e9, abs=1e-9)


def test_order_of_states_does_not_matter(tmp_path):
    states = ideal_states()
    shift_s21(states, 5, extra_db=0.3, lag_deg=2)
    shift_s21(states, 12, extra_db=-0.1, lag_deg=-4, index=slice(8, 12))
    shift_s21(states, 12, lag_deg=-1, index=9)  # no tie: the worst phase is at 31.9 GHz
    states[7][6, 1, 1] = 0.3
    forward = figures(states)
    assert forward["rms_phase_err_ghz"] == pytest.approx(31.9, abs=1e-9)
    assert figures(states, order=reversed(range(16))) == forward
    on_disk = sparam_figures(read_state_set(write_state_set(tmp_path / "rev", states,
                                                            order=reversed(range(16)))))
    for name, value in on_disk.figures():
        assert value == pytest.approx(forward[name], rel=1e-9, abs=1e-9), name


def test_incomplete_state_set_fails():
    nets = networks(ideal_states())
    del nets[4]
    with pytest.raises(RovstepError, match=r"missing \[4\]"):
        sparam_figures(nets)


def test_reference_loss_is_taken_at_the_32_ghz_point():
    states = ideal_states()
    states[0][I32, 1, 0] = db_to_mag(-6.0)
    states[0][I32 + 1, 1, 0] = db_to_mag(-9.0)
    assert figures(states)["ref_il_db"] == pytest.approx(6.0, abs=1e-12)
