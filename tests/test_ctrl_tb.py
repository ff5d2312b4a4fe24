"""The control bench through tools/ctrl_tb.py: the RTL, the planted LSB-first fault, and broken runs."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "ctrl_tb.py"
RTL = ROOT / "rtl" / "rovstep_ctrl.sv"
FAULT = ROOT / "tests" / "faults" / "ctrl_lsb_first.patch"
SECTIONS = ("reset", "random", "chain", "window", "mid_frame", "mode", "pd")

spec = importlib.util.spec_from_file_location("ctrl_tb", RUNNER)
ctrl_tb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_tb)


def run_bench(*argv, env=None):
    return subprocess.run([sys.executable, str(RUNNER), *map(str, argv)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def figures_of(done):
    figures = {}
    for line in done.stdout.splitlines():
        name, sep, number = line.partition(" = ")
        assert sep and name and name not in figures, f"malformed output line {line!r}"
        figures[name] = int(number)
    return figures


def test_simulators_on_path():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"{', '.join(missing)} not on PATH, so the control bench can't run"


def test_rtl_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = run_bench(env=env)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert list(figures) == list(ctrl_tb.FIGURES)
    assert figures["failures"] == 0, done.stderr
    assert figures["unknown_after_reset"] == 0
    assert figures["checks"] > 0
    for section in SECTIONS:
        assert figures[f"{section}_checks"] > 0, section
    # the reset test starts from unknown registers, or it proves nothing
    assert figures["unknown_before_reset"] > 0
    assert figures["random_frames"] >= 100
    assert (tmp_path / "sim.log").is_file()


def test_fault_header():
    lines = FAULT.read_text().splitlines()
    assert lines[0].startswith("This is a deliberate test bug")


def test_fault_applies_to_the_tree():
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_lsb_first_fault_caught(tmp_path):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulty = copy / "rtl" / "rovstep_ctrl.sv"
    assert faulty.read_text() != RTL.read_text()

    done = run_bench(faulty, "--out", tmp_path / "run")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["checks"] > 0
    assert figures["failures"] > 0
    assert figures["random_failures"] > 0


# runs that must not pass

def test_no_simulator_on_path(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_bench("--out", tmp_path / "run", env=env)
    assert done.returncode == 1
    assert "iverilog is not on PATH" in done.stderr
    assert done.stdout == ""


def test_rtl_that_does_not_compile(tmp_path):
    broken = tmp_path / "rovstep_ctrl.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    done = run_bench(broken, "--out", tmp_path / "run")
    assert done.returncode == 1
    assert "iverilog exited" in done.stderr
    assert done.stdout == ""


def test_missing_rtl(tmp_path):
    done = run_bench(tmp_path / "none.sv", "--out", tmp_path / "run")
    assert done.returncode == 1
    assert done.stdout == ""


def finished_log(**changed):
    """A finished bench log, each changed figure printed as given, or left out when None."""
    figures = {name: 1 for name in ctrl_tb.FIGURES}
    figures.update(changed)
    lines = [f"{name} = {value}\n" for name, value in figures.items() if value is not None]
    return "".join(lines) + "BENCH PASS\n"


def test_parse_finished_log():
    log = "mismatch at 5 in random, sdi: macro 0 sdo is 1, model 0\n" + finished_log(failures=7)
    assert ctrl_tb.parse(log)["failures"] == 7


@pytest.mark.parametrize("log, message", [
    (finished_log().replace("BENCH PASS\n", ""), "BENCH line"),
    (finished_log() + "BENCH PASS\n", "BENCH line"),
    (finished_log(checks=None), "without printing checks"),
    (finished_log(failures="x"), "can't be parsed"),
    (finished_log(failures=-1), "can't be parsed"),
    (finished_log(failures=0.5), "can't be parsed"),
    (finished_log() + "VCD info: dumpfile\n", "can't be parsed"),
    (finished_log() + "failures = 0\n", "twice"),
    (finished_log(extra=0), "unexpected figures"),
    (finished_log().replace("BENCH PASS\n", "BENCH FAIL: simulation did not finish\n"),
     "did not finish"),
    ("checks = 5\n", "without printing"),
    ("", "without printing"),
])
def test_parse_refuses(log, message):
    with pytest.raises(ctrl_tb.RunError, match=message):
        ctrl_tb.parse(log)
