"""The carry figures on synthetic records with a known rise."""

import numpy as np
import pytest

from rovstep import BenchError
from rovstep.benches import STATES_CODES
from rovstep.carry import MAJOR_CODES, code_rises, largest
from rovstep.envelope import demodulate
from synthetic import F_CARRIER, carrier, uniform_time, write_table

NS = 1e-9
SLOT_NS = 6.0
TAU_NS = 0.3
LONG = ",".join(map(str, STATES_CODES))
NAMES = ["carry_rise_db", "carry_rise_from_code", "carry_rise_to_code", "carry_settling_ns", "carry_video_mv"]


def level(code):
    return 0.25 * 10 ** (-0.5 * code / 20)


def carry_record(bumps=(), codes=STATES_CODES, taus=None, phase_rad=0.7):
    """Slot k settles to code k's level from the level before it; bumps maps a slot to a rise in
    dB above the higher of its two levels, held flat from 0.5 to 1.0 ns after the change."""
    bumps = dict(bumps)
    t = uniform_time(len(codes) * SLOT_NS * NS)
    slot = np.minimum((t // (SLOT_NS * NS)).astype(int), len(codes) - 1)
    into = t - slot * SLOT_NS * NS
    levels = np.array([level(code) for code in codes])
    before = levels[np.maximum(slot - 1, 0)]
    tau = (np.full(len(codes), TAU_NS) if taus is None else np.asarray(taus))[slot] * NS
    amp = levels[slot] + (before - levels[slot]) * np.exp(-into / tau)
    for bumped, rise_db in bumps.items():
        top = max(levels[bumped - 1], levels[bumped]) * 10 ** (rise_db / 20)
        hold = (slot == bumped) & (into >= 0.5 * NS) & (into <= 1.0 * NS)
        amp = np.where(hold, top, amp)
    return t, carrier(t, amp, phase_rad)


def write_carry(folder, *args, **options):
    folder.mkdir(exist_ok=True)
    t, v = carry_record(*args, **options)
    return write_table(folder / "carry.txt", ["time", "v(rf_out)"], [t, v])


@pytest.mark.parametrize(("slot", "before", "after"), [(12, 7, 8), (13, 8, 7)])
def test_known_rise_either_way_round(cli, tmp_path, slot, before, after):
    # Slot 12 releases toward code 8's lower level, slot 13 toward code 7's higher one. Taken
    # against the lower level the rise would read 1.3 dB, doubled 1.6 dB.
    write_carry(tmp_path, {slot: 0.8})
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status == 0, result.err
    figures = result.figures
    assert list(figures) == NAMES
    assert figures["carry_rise_db"] == pytest.approx(0.8, abs=0.005)
    assert (figures["carry_rise_from_code"], figures["carry_rise_to_code"]) == (before, after)


@pytest.mark.parametrize("rises", [(0.4, 0.7), (0.7, 0.4)])
def test_largest_of_two_rises_in_either_order(rises):
    # Slot 7 is 3 to 4, slot 2 is 15 to 0.
    t, v = carry_record({7: rises[0], 2: rises[1]})
    found = code_rises(t, v)
    assert [(rise.before, rise.after) for rise in found] == list(zip(STATES_CODES, STATES_CODES[1:]))
    assert found[6].rise_db == pytest.approx(rises[0], abs=0.005)
    assert found[1].rise_db == pytest.approx(rises[1], abs=0.005)
    worst = largest(found)
    assert worst.rise_db == pytest.approx(0.7, abs=0.005)
    assert (worst.before, worst.after) == ((3, 4) if rises[0] > rises[1] else (15, 0))


def test_gate_kick_is_no_rise():
    # A baseband kick 2.5 ns into the code 0 slot after 15 to 0, 0.1 V at its peak against the
    # 0.25 V carrier, as gate charge pushed into the line gives at the output.
    t, v = carry_record(phase_rad=4.71)
    start = 2 * SLOT_NS * NS
    since = np.clip(t - start - 2.5 * NS, 0, None)
    v = v - 0.3 * (np.exp(-since / 0.4e-9) - np.exp(-since / 0.15e-9))
    cycles = demodulate(t, v, F_CARRIER)
    after = (cycles.t_end > start) & (cycles.t_end <= start + SLOT_NS * NS)
    assert 20 * np.log10(np.abs(cycles.amp[after]).max() / level(0)) > 0.3
    assert code_rises(t, v)[1].rise_db < 0.05


@pytest.mark.parametrize("sign", [1, -1])
def test_video_feedthrough(cli, tmp_path, sign):
    # 12 mV of baseband held through the 3 to 4 slot, and 5 mV of the other sign in the next one
    t, v = carry_record()
    slot = np.minimum((t // (SLOT_NS * NS)).astype(int), len(STATES_CODES) - 1)
    v = v + sign * (0.012 * (slot == 4) - 0.005 * (slot == 5))
    write_table(tmp_path / "carry.txt", ["time", "v(rf_out)"], [t, v])
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status == 0, result.err
    assert result.figures["carry_video_mv"] == pytest.approx(12.0, abs=0.3)


def test_clean_changes_rise_by_nothing(cli, tmp_path):
    write_carry(tmp_path)
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status == 0, result.err
    assert abs(result.figures["carry_rise_db"]) < 0.02
    # 0 to 15 falls by 7.5 dB and needs the longest to enter the 0.2 dB band
    expected = TAU_NS * np.log((1 - 10 ** (-7.5 / 20)) / (10 ** (-7.5 / 20) * (10 ** (0.2 / 20) - 1)))
    assert result.figures["carry_settling_ns"] == pytest.approx(expected, abs=0.04)


def test_unsettled_slot_fails(cli, tmp_path):
    taus = np.full(len(STATES_CODES), TAU_NS)
    taus[1] = 3.0
    write_carry(tmp_path, taus=taus)
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "code 0 to 15" in result.err and "never settles" in result.err


def test_short_record_fails(cli, tmp_path):
    write_carry(tmp_path, codes=STATES_CODES[:-1])
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "carry.txt" in result.err and "shorter than 21 slots" in result.err


def test_no_change_is_an_error():
    t, v = carry_record(codes=STATES_CODES[:1])
    with pytest.raises(BenchError, match="make no change"):
        code_rises(t, v, STATES_CODES[:1])


def test_missing_cut_and_garbled_files_fail(cli, tmp_path):
    result = cli("carry", tmp_path)
    assert result.status != 0 and result.out == "" and "carry.txt" in result.err

    path = write_carry(tmp_path)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:5000]) + "\n" + lines[5000][:20])
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "does not end with a line break" in result.err

    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status != 0 and result.out == ""
    assert "carry.txt: line 3001" in result.err and "not a number" in result.err


@pytest.mark.parametrize(("slot", "before", "after"), [(1, 7, 8), (2, 8, 7)])
def test_major_carry_run_either_way_round(cli, tmp_path, slot, before, after):
    write_carry(tmp_path, {slot: 0.5}, codes=MAJOR_CODES)
    result = cli("carry", "--codes", "7,8,7", tmp_path)
    assert result.status == 0, result.err
    assert result.figures["carry_rise_db"] == pytest.approx(0.5, abs=0.005)
    assert (result.figures["carry_rise_from_code"], result.figures["carry_rise_to_code"]) == (before, after)


def test_codes_must_match_the_record(cli, tmp_path):
    # The short run read with the long run's codes is too short, and the long run read with
    # the short run's codes (the default) holds more slots than it names.
    write_carry(tmp_path, codes=MAJOR_CODES)
    result = cli("carry", "--codes", LONG, tmp_path)
    assert result.status != 0 and "shorter than 21 slots" in result.err
    write_carry(tmp_path)
    result = cli("carry", tmp_path)
    assert result.status != 0 and "holds more than 3 slots" in result.err


@pytest.mark.parametrize("codes", ["7", "7,16,7", "7,,8", "seven,8"])
def test_bad_code_lists_are_refused(cli, tmp_path, codes):
    write_carry(tmp_path, codes=MAJOR_CODES)
    result = cli("carry", "--codes", codes, tmp_path)
    assert result.status != 0 and result.out == ""
