"""The command line: sparams bench, folder selection, errors and the module entry point."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import rovstep
from synthetic import ideal_states, shift_s21, write_state_set

SPARAMS_NAMES = [
    "rms_amp_err_db", "rms_amp_err_ghz", "rms_phase_err_deg", "rms_phase_err_ghz",
    "ref_il_db", "return_loss_db", "return_loss_ghz",
    "step_code1_db", "phase_code1_deg", "step_code2_db", "phase_code2_deg",
    "step_code4_db", "phase_code4_deg", "step_code8_db", "phase_code8_deg",
]


@pytest.fixture
def state_folder(tmp_path):
    states = ideal_states()
    shift_s21(states, 5, extra_db=0.3)
    shift_s21(states, 5, extra_db=0.1, index=2)
    shift_s21(states, 10, lag_deg=6, index=17)
    return write_state_set(tmp_path / "run", states, order=reversed(range(16)))


def check_sparams(figures):
    assert list(figures) == SPARAMS_NAMES
    assert figures["rms_amp_err_db"] == pytest.approx(math.sqrt(0.16 / 15), rel=1e-9)
    assert figures["rms_amp_err_ghz"] == pytest.approx(31.2, abs=1e-9)
    assert figures["rms_phase_err_deg"] == pytest.approx(math.sqrt(36 / 15), rel=1e-9)
    assert figures["rms_phase_err_ghz"] == pytest.approx(32.7, abs=1e-9)
    assert figures["ref_il_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-9)
    assert figures["return_loss_db"] == pytest.approx(20.0, abs=1e-9)
    assert figures["step_code8_db"] == pytest.approx(4.0, abs=1e-9)


def test_sparams(cli, state_folder):
    result = cli("sparams", state_folder)
    assert result.status == 0, result.err
    assert result.err == ""
    check_sparams(result.figures)


def test_folder_from_signoff_dir(cli, state_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(state_folder))
    result = cli("sparams")
    assert result.status == 0, result.err
    check_sparams(result.figures)


def test_no_folder_at_all(cli, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = cli("sparams")
    assert result.status != 0
    assert result.out == ""
    assert "SIGNOFF_DIR" in result.err


def test_missing_state_fails_naming_it(cli, state_folder):
    (state_folder / "code_07.s2p").unlink()
    result = cli("sparams", state_folder)
    assert result.status != 0
    assert result.out == ""
    assert "code_07.s2p" in result.err


def test_garbled_state_fails_naming_it(cli, state_folder):
    path = state_folder / "code_13.s2p"
    path.write_text(path.read_text().replace("e+10", "e+1O", 1))
    result = cli("sparams", state_folder)
    assert result.status != 0
    assert result.out == ""
    assert "code_13.s2p" in result.err and "is not a number" in result.err


def test_missing_folder(cli, tmp_path):
    result = cli("states", tmp_path / "absent")
    assert result.status != 0 and result.out == ""
    assert "absent" in result.err


def test_usage_errors(cli, tmp_path):
    assert cli("noise", tmp_path).status == 2
    assert cli().status == 2
    assert cli("states", "--slot-ns", "-3", tmp_path).status == 2


def test_module_entry_point(state_folder):
    package_root = Path(rovstep.__file__).resolve().parent.parent
    env = dict(os.environ, PYTHONPATH=str(package_root))
    env.pop("SIGNOFF_DIR", None)
    ok = subprocess.run([sys.executable, "-m", "rovstep", "sparams", str(state_folder)],
                        capture_output=True, text=True, env=env, timeout=60)
    assert ok.returncode == 0, ok.stderr
    lines = ok.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == SPARAMS_NAMES
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
    (state_folder / "code_00.s2p").unlink()
    bad = subprocess.run([sys.executable, "-m", "rovstep", "sparams", str(state_folder)],
                         capture_output=True, text=True, env=env, timeout=60)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "code_00.s2p" in bad.stderr
