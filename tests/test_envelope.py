"""Cycle-by-cycle demodulation of synthetic carriers with known envelopes."""

import math

import numpy as np
import pytest

from rovstep import EnvelopeError
from rovstep.envelope import demodulate, level, settling_time, without_baseband
from synthetic import F_CARRIER, carrier, uniform_time

CYCLE = 1 / F_CARRIER
NS = 1e-9
BAND = 0.2  # dB


def test_cycles_are_whole_and_stamped_at_their_end():
    t = uniform_time(10 * CYCLE)
    env = demodulate(t + 0.3 * CYCLE, carrier(t + 0.3 * CYCLE, 0.37), F_CARRIER)
    # the record spans 0.3 to 10.3 cycles: the whole cycles are 1..10
    assert len(env.t_end) == 9
    assert env.t_end == pytest.approx(np.arange(2, 11) * CYCLE, rel=1e-12)


def test_level_of_known_amplitude_and_phase():
    t = uniform_time(4 * NS)
    v = carrier(t, 0.37, phase_rad=-2.1)
    env = demodulate(t, v, F_CARRIER)
    assert np.abs(env.amp) == pytest.approx(np.full(len(env.amp), 0.37), rel=1e-9)
    assert np.angle(env.amp) == pytest.approx(np.full(len(env.amp), -2.1), abs=1e-9)
    lv = level(t, v, F_CARRIER, 1 * NS, 3 * NS)
    assert lv.amplitude == pytest.approx(0.37, rel=1e-9)  # peak, not RMS
    assert lv.db == pytest.approx(20 * math.log10(0.37), abs=1e-9)
    assert lv.cycles == 64


def test_level_on_non_uniform_samples():
    rng = np.random.default_rng(7)
    nominal = uniform_time(4 * NS, samples_per_cycle=40)
    step = nominal[1]
    t = nominal + rng.uniform(-0.3, 0.3, len(nominal)) * step
    t[0], t[-1] = 0.0, 4 * NS
    lv = level(t, carrier(t, 0.37), F_CARRIER, 1 * NS, 3 * NS)
    assert lv.db == pytest.approx(20 * math.log10(0.37), abs=0.01)


def test_level_on_the_linearized_ngspice_grid():
    """0.5 ps steps: 62.5 samples per cycle, every other cycle boundary between samples."""
    t = np.arange(0, 4001) * 0.5e-12
    lv = level(t, carrier(t, 0.37, phase_rad=0.3), F_CARRIER, 0.3 * NS, 1.7 * NS)
    assert lv.db == pytest.approx(20 * math.log10(0.37), abs=1e-3)


def test_level_uses_only_whole_cycles_inside_the_window():
    t = uniform_time(4 * NS)
    amp = np.where(t < 2 * NS, 0.2, 0.4)
    v = carrier(t, amp)
    start = 2 * NS  # cycle 64 starts here
    assert level(t, v, F_CARRIER, start, start + 2 * CYCLE).cycles == 2
    assert level(t, v, F_CARRIER, start - 0.5 * CYCLE, start + 2.2 * CYCLE).amplitude == (
        pytest.approx(0.4, rel=1e-9))
    with pytest.raises(EnvelopeError, match="holds 1 whole carrier cycle"):
        level(t, v, F_CARRIER, start - 0.5 * CYCLE, start + 1.9 * CYCLE)
    with pytest.raises(EnvelopeError, match="at least 2"):
        level(t, v, F_CARRIER, start, start + 1.5 * CYCLE)


def exponential_envelope(t, t0, tau, sign, start=0.5):
    """1 - start exp(-(t - t0)/tau) (sign -1, from below) or 1 + start exp(...) (sign +1)."""
    return 1 + sign * start * np.exp(-np.clip(t - t0, 0, None) / tau)


@pytest.mark.parametrize(("sign", "tau"), [(-1, 1.0 * NS), (+1, 0.7 * NS), (-1, 2.0 * NS)])
def test_settling_time_of_known_exponential(sign, tau):
    t0 = 2 * NS
    t = uniform_time(t0 + 14 * tau)
    v = carrier(t, exponential_envelope(t, t0, tau, sign))
    edge = 10 ** (sign * BAND / 20)  # band edge on the side the envelope comes from
    expected = tau * math.log(0.5 / abs(edge - 1))
    got = settling_time(t, v, F_CARRIER, t0, 0.0, BAND)
    assert got == pytest.approx(expected, abs=CYCLE)


def test_settling_time_is_the_last_exit_from_the_band():
    t0, tau = 2 * NS, 0.5 * NS
    t = uniform_time(12 * NS)
    amp = exponential_envelope(t, t0, tau, -1)
    bump = (t >= 6 * NS) & (t < 6.5 * NS)
    amp[bump] *= 10 ** (0.4 / 20)  # leaves the band again for 0.5 ns
    got = settling_time(t, carrier(t, amp), F_CARRIER, t0, 0.0, BAND)
    assert got == pytest.approx(4.5 * NS, abs=CYCLE)


def test_settling_time_zero_when_never_out_of_band():
    t = uniform_time(4 * NS)
    v = carrier(t, 0.5 * 10 ** (0.1 / 20))
    assert settling_time(t, v, F_CARRIER, 1 * NS, 20 * math.log10(0.5), BAND) == 0.0


def test_settling_time_counts_only_after_the_start():
    t0, tau = 2 * NS, 1 * NS
    t = uniform_time(t0 + 14 * tau)
    v = carrier(t, exponential_envelope(t, t0, tau, -1))
    expected = tau * math.log(0.5 / (1 - 10 ** (-BAND / 20)))
    # starting the clock 1 ns later shortens the settling time by 1 ns
    got = settling_time(t, v, F_CARRIER, t0 + 1 * NS, 0.0, BAND)
    assert got == pytest.approx(expected - 1 * NS, abs=CYCLE)


def test_never_settling_is_an_error():
    t0, tau = 2 * NS, 3 * NS
    t = uniform_time(6 * NS)
    v = carrier(t, exponential_envelope(t, t0, tau, -1))
    with pytest.raises(EnvelopeError, match="never settles"):
        settling_time(t, v, F_CARRIER, t0, 0.0, BAND)


def test_bad_samples_are_errors():
    t = uniform_time(1 * NS)
    v = carrier(t, 1.0)
    with pytest.raises(EnvelopeError, match="increase"):
        demodulate(t[::-1], v, F_CARRIER)
    v[5] = np.nan
    with pytest.raises(EnvelopeError, match="finite"):
        demodulate(t, v, F_CARRIER)


def test_baseband_ramp_is_taken_out_and_the_carrier_kept():
    t = uniform_time(4 * NS)
    wave = carrier(t, 0.25, phase_rad=1.1)
    ramp = 0.08 * t / (4 * NS)
    cleaned = without_baseband(t, wave + ramp, F_CARRIER)
    inside = (t >= CYCLE / 2) & (t <= t[-1] - CYCLE / 2)
    assert cleaned[inside] == pytest.approx(wave[inside], abs=1e-9)
    # near the ends the period is moved inside, off by at most the slope over half a period
    assert np.abs(cleaned - wave).max() == pytest.approx(0.08 / 128 / 2, rel=1e-6)
    # the ramp alone reads as about ramp per cycle / pi of carrier
    leak = np.abs(demodulate(t, ramp, F_CARRIER).amp)
    assert leak == pytest.approx(np.full(len(leak), 0.08 / 128 / math.pi), rel=0.02)
    amplitude = np.abs(demodulate(t, cleaned, F_CARRIER).amp)
    assert amplitude[1:-1] == pytest.approx(np.full(len(leak) - 2, 0.25), rel=1e-9)


def test_baseband_of_a_record_shorter_than_a_period_is_an_error():
    t = uniform_time(0.5 * CYCLE)
    with pytest.raises(EnvelopeError, match="shorter than one carrier period"):
        without_baseband(t, carrier(t, 0.25), F_CARRIER)
