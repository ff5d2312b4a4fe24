"""Settling after code changes, on synthetic records with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from rovstep import BenchError, TableError
from rovstep.benches import STATES_CODES, STATES_SLOT_S
from rovstep.switching import code_changes, main, states_changes, worst
from synthetic import F_CARRIER, carrier, uniform_time, write_table

NS = 1e-9
CYCLE = 1 / F_CARRIER
SLOT = 4 * NS
WINDOW = 1 * NS
BAND = 0.2
CASES = Path(__file__).resolve().parent / "cases"


def stepped_record(codes, taus, slot_s=SLOT):
    """Slot k holds code k at 0.25 V less 0.5 dB a code, reached from the level before with time constant taus[k]."""
    t = uniform_time(len(codes) * slot_s)
    levels = 0.25 * 10 ** (-0.5 * np.asarray(codes) / 20)
    slot = np.minimum((t // slot_s).astype(int), len(codes) - 1)
    start = slot * slot_s
    before = levels[np.maximum(slot - 1, 0)]
    tau = np.asarray(taus, dtype=float)[slot]
    amp = levels[slot] + (before - levels[slot]) * np.exp(-(t - start) / tau)
    return t, carrier(t, amp)


def expected_settling(code_before, code_after, tau):
    """Time for the exponential from one level to the next to enter the band for good."""
    ratio = 10 ** (-0.5 * (code_before - code_after) / 20) - 1
    edge = 10 ** (BAND / 20) - 1 if ratio > 0 else 1 - 10 ** (-BAND / 20)
    return tau * math.log(abs(ratio) / edge)


@pytest.mark.parametrize("tau", [0.15 * NS, 0.4 * NS])
def test_known_settling_is_returned(tau):
    codes = [0, 6]
    t, v = stepped_record(codes, [tau, tau])
    (change,) = code_changes(t, v, codes, slot_s=SLOT, window_s=WINDOW)
    assert (change.before, change.after) == (0, 6)
    assert change.settling_s == pytest.approx(expected_settling(0, 6, tau), abs=CYCLE)


@pytest.mark.parametrize("codes", [[0, 15, 3, 12, 7], [7, 12, 3, 15, 0]])
def test_worst_change_in_either_order(codes):
    # The slowest change is into the code 3 slot, once from above and once from below.
    taus = [0.2 * NS if code != 3 else 0.5 * NS for code in codes]
    t, v = stepped_record(codes, taus)
    changes = code_changes(t, v, codes, slot_s=SLOT, window_s=WINDOW)
    assert [(change.before, change.after) for change in changes] == list(zip(codes, codes[1:]))
    slowest = worst(changes)
    assert slowest.after == 3
    assert slowest.settling_s == pytest.approx(
        expected_settling(slowest.before, 3, 0.5 * NS), abs=CYCLE)
    others = [change.settling_s for change in changes if change is not slowest]
    assert max(others) < slowest.settling_s


def test_states_record_from_a_folder(tmp_path):
    codes = list(STATES_CODES)
    t, v = stepped_record(codes, [0.3 * NS] * len(codes), slot_s=STATES_SLOT_S)
    write_table(tmp_path / "states.txt", ["time", "v(rf_out)"], [t, v])
    changes = states_changes(tmp_path)
    assert [(change.before, change.after) for change in changes] == list(zip(codes, codes[1:]))
    slowest = worst(changes)
    # the 7.5 dB fall from 0 to 15 takes longest to enter the band
    assert (slowest.before, slowest.after) == (0, 15)
    assert slowest.settling_s == pytest.approx(expected_settling(0, 15, 0.3 * NS), abs=CYCLE)


def test_unsettled_slot_is_an_error():
    codes = [0, 10]
    t, v = stepped_record(codes, [2 * NS, 2 * NS])
    with pytest.raises(BenchError, match="code 0 to 10 at 4 ns.*never settles"):
        code_changes(t, v, codes, slot_s=SLOT, window_s=3 * NS)


def test_short_record_is_an_error():
    codes = [0, 4, 8]
    t, v = stepped_record(codes[:2], [0.2 * NS] * 2)
    with pytest.raises(BenchError, match="before the end of slot 2"):
        code_changes(t, v, codes, slot_s=SLOT, window_s=WINDOW)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(TableError, match=r"states\.txt: cannot be read"):
        states_changes(tmp_path)


@pytest.mark.parametrize(("case", "message"), [
    ("states_garbled", r"line 8: '4\.1516226443e-O7' is not a number"),
    ("states_cut", "does not end with a line break"),
])
def test_garbled_file_is_an_error(case, message):
    with pytest.raises(TableError, match=message):
        states_changes(CASES / case)


def test_command_line_reports_the_failed_folder(tmp_path, capsys):
    assert main([str(CASES / "states_cut")]) == 1
    assert "states_cut/states.txt" in capsys.readouterr().err
