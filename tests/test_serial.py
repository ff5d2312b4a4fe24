"""The serial bench's schedule, deck and figures, on synthetic records with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from rovstep import BenchError, TableError, serial
from rovstep.cli import main
from synthetic import F_CARRIER, carrier, uniform_time, write_table

NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PIN_DELAY = 0.08 * NS
TAU = 0.4 * NS
BAND = 0.2


def nominal_db(code):
    return -0.5 * code


def record(offsets=None, tau=TAU, stop=None):
    """The bench's record for a macro whose level after each change is its code's, plus an offset (dB)."""
    offsets = offsets or {}
    stop = serial.stop_time() if stop is None else stop
    t = uniform_time(stop)
    shapes = serial.waveforms()

    def wave(points):
        times = np.array([p[0] for p in points]) + PIN_DELAY
        return VDD * np.interp(t, times, [p[1] for p in points])

    gate = np.interp(t, [p[0] for p in shapes["rf_gate"]], [p[1] for p in shapes["rf_gate"]])
    level = np.full_like(t, nominal_db(15))
    for index, change in enumerate(serial.changes()):
        edge = change.time_s + PIN_DELAY
        target = nominal_db(change.code) + offsets.get(index, 0.0)
        after = t >= edge
        before = level[np.argmax(after) - 1]
        level[after] = target + (before - target) * np.exp(-(t[after] - edge) / tau)
    amplitude = 0.05 * 10 ** (level / 20) * gate
    pins = {"le": wave(shapes["le"]), "pd": wave(shapes["pd"]), "rst_n": wave(shapes["rst_n"])}
    return t, carrier(t, amplitude), pins


def figures(*args, **kwargs):
    return dict(serial.serial_figures(*args, **kwargs))


def expected_settling(before_db, after_db, tau=TAU):
    """The record's level relaxes in dB, so it enters the band at tau ln(step / band)."""
    return tau * math.log(abs(before_db - after_db) / BAND)


def test_frame_is_code_first_then_power_down():
    assert serial.frame_bits(10, 0) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert serial.frame_bits(5, 1) == [0, 1, 0, 1, 1, 0, 0, 0]
    with pytest.raises(BenchError):
        serial.frame_bits(16, 0)


def test_schedule_holds_every_kind_of_change():
    kinds = [(change.pin, change.code) for change in serial.changes()]
    assert kinds[0] == ("le", 0)
    assert ("pd", 15) in kinds and ("rst_n", 15) in kinds
    assert {code for pin, code in kinds if pin == "le"} >= {5, 10, 15}
    assert [change.code for change in serial.changes() if change.timed] == [0]


def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "serial.sp").read_text() == serial.deck()


def test_ideal_macro_has_no_error_and_known_settling():
    result = figures(*record())
    assert result["rms_error_db"] == pytest.approx(0, abs=2e-3)
    assert result["changes"] == len(serial.changes())
    # the timed latch is power-down to code 0, 7.5 dB
    assert result["latch_settle_ns"] == pytest.approx(expected_settling(-7.5, 0) / NS, abs=0.05)


def test_level_offsets_give_their_rms():
    offsets = {1: 0.3, 4: -0.4}
    result = figures(*record(offsets))
    errors = np.zeros(len(serial.changes()) - 1)
    errors[0], errors[3] = -0.3, 0.4
    assert result["rms_error_db"] == pytest.approx(math.sqrt(np.mean(errors ** 2)), abs=3e-3)
    assert result["worst_error_db"] == pytest.approx(0.4, abs=3e-3)


def test_offset_reference_moves_every_error():
    result = figures(*record({0: 0.2}))
    assert result["rms_error_db"] == pytest.approx(0.2, abs=3e-3)


def test_short_record_is_an_error():
    with pytest.raises(BenchError, match="before the last window"):
        figures(*record(stop=serial.stop_time() - 2 * NS))


def test_missing_latch_edge_is_an_error():
    t, v, pins = record()
    pins["le"] = np.zeros_like(t)
    with pytest.raises(BenchError, match="le"):
        figures(t, v, pins)


def test_late_latch_edge_is_an_error():
    t, v, pins = record()
    pins["le"] = np.interp(t - 1 * NS, t, pins["le"])
    with pytest.raises(BenchError, match="edge"):
        figures(t, v, pins)


def test_unsettled_change_is_an_error():
    with pytest.raises(BenchError, match="still moves"):
        figures(*record(tau=3 * NS))


def test_change_settling_in_its_final_window_is_an_error():
    with pytest.raises(BenchError, match="final window|still moves"):
        figures(*record(tau=1.9 * NS))


def test_command_line_reads_the_record(tmp_path, capsys):
    t, v, pins = record()
    write_table(tmp_path / serial.RECORD, serial.COLUMNS, [t, v, pins["le"], pins["pd"], pins["rst_n"]])
    assert main(["serial", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "rms_error_db = " in printed and "latch_settle_ns = " in printed


def test_command_line_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / serial.RECORD).write_text("time v(rf_out)\n0 1\n")
    assert main(["serial", str(tmp_path)]) == 1
    assert "serial" in capsys.readouterr().err
