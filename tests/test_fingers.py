"""Merging the single-finger devices of an extracted netlist."""

from pathlib import Path

import pytest

from rovstep.fingers import NetlistError, main, merge, parse_value

CASES = Path(__file__).parent / "cases"
SWITCH = (CASES / "fingers_switch.spice").read_text()


def devices(text):
    """{(model, drain, gate, source): {parameter: value}} of every merged MOS line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            parameters = dict(word.split("=") for word in words[6:])
            values = {key: parse_value(value) if key != "pre_layout" else value
                      for key, value in parameters.items()}
            found[(words[5], words[1], words[2], words[3])] = values
    return found


def test_switch_fingers_sum():
    text, fingers, merged = merge(SWITCH)
    assert (fingers, merged) == (6, 3)
    switch = devices(text)[("sg13_lv_nmos", "in", "g", "out")]
    assert switch["ng"] == 3
    assert switch["w"] == pytest.approx(7.5e-6)
    assert switch["l"] == pytest.approx(0.13e-6)
    # the middle finger is turned round, so its source area counts as drain
    assert switch["ad"] == pytest.approx(1.5e-12)
    assert switch["as"] == pytest.approx(2.1e-12)
    assert switch["pd"] == pytest.approx(9e-6)
    assert switch["ps"] == pytest.approx(13e-6)
    assert switch["pre_layout"] == "0"


def test_pair_in_both_orders():
    text, _, _ = merge(SWITCH)
    pmos = devices(text)[("sg13_lv_pmos", "vdd", "g", "out")]
    assert pmos["ad"] == pytest.approx(1.4e-12)
    assert pmos["as"] == pytest.approx(0.9e-12)

    lines = SWITCH.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("X4"))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    swapped = devices(merge("\n".join(lines) + "\n")[0])[("sg13_lv_pmos", "out", "g", "vdd")]
    assert swapped["ad"] == pytest.approx(0.9e-12)
    assert swapped["as"] == pytest.approx(1.4e-12)
    assert swapped["w"] == pytest.approx(5e-6)


def test_other_lines_kept():
    text, _, _ = merge(SWITCH)
    assert "X6 in vss vss rsil w=1u l=4u b=0" in text.splitlines()
    assert "Cw1 g out 3.1e-16" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"
    single = devices(text)[("sg13_lv_nmos", "out", "vss", "vss")]
    assert single["ng"] == 1 and single["w"] == pytest.approx(2e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".ends cell\n", ""), "cut short"),
    (lambda text: text.replace("w=2u", "w=2x"), "not a number"),
    (lambda text: text.replace(" ps=4u", ""), "lacks ps"),
    (lambda text: text.replace("Cw0 in vss", "garbage in vss"), "not understood"),
    (lambda text: text.replace("w=2u l=0.13u", "w=2u l=0.13u ng=2"), "single fingers"),
    (lambda text: text.replace(" as=0.6p", " as"), "key=value"),
    (lambda text: text.replace("X", "R").replace("sg13", "x"), "no MOS"),
])
def test_garbled_netlist_fails(damage, message):
    with pytest.raises(NetlistError, match=message):
        merge(damage(SWITCH))


def test_command(tmp_path, capsys):
    merged = tmp_path / "merged.spice"
    assert main([str(CASES / "fingers_switch.spice"), str(merged)]) == 0
    assert merged.read_text().startswith("* MOS fingers merged by")
    assert "6 fingers merged into 3 devices" in capsys.readouterr().out


def test_command_refuses_cut_file(tmp_path, capsys):
    cut = tmp_path / "cut.spice"
    cut.write_text(SWITCH[: SWITCH.index("X3")].rstrip("\n"))
    assert main([str(cut), str(tmp_path / "merged.spice")]) == 1
    assert "cut short" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()
