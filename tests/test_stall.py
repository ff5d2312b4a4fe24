"""The stall guard of the flow's steps, and the flow's synthesis without a terminal."""

import importlib.util
import os
import sys
from pathlib import Path

import pytest

from rovstep.stall import StallError, run_step

ROOT = Path(__file__).resolve().parent.parent

# A step that sleeps without a word on its first runs, then finishes.
STALLS_FIRST = """
import pathlib, sys, time
marker = pathlib.Path(sys.argv[1])
runs = int(marker.read_text()) if marker.exists() else 0
marker.write_text(str(runs + 1))
if runs < int(sys.argv[2]):
    time.sleep(600)
print("done")
"""


def guarded(tmp_path, script, *argv, polls=4, reruns=2):
    command = [sys.executable, "-c", script, *map(str, argv)]
    return run_step(command, tmp_path / "step.log", tmp_path, os.environ, "the test step",
                    polls=polls, interval=0.1, reruns=reruns)


def test_step_that_stalls_once_is_rerun_and_passes(tmp_path):
    marker = tmp_path / "runs"
    assert guarded(tmp_path, STALLS_FIRST, marker, 1) == (0, 1)
    assert marker.read_text() == "2"
    assert (tmp_path / "step.log").read_text() == "done\n"
    assert (tmp_path / "step.log.stalled1").exists()


def test_step_that_always_stalls_fails_clearly(tmp_path):
    marker = tmp_path / "runs"
    with pytest.raises(StallError, match=r"the test step stalled on all 3 runs .*4 polls"):
        guarded(tmp_path, STALLS_FIRST, marker, 99)
    assert marker.read_text() == "3"


def test_step_with_no_reruns_left_fails_at_its_first_stall(tmp_path):
    marker = tmp_path / "runs"
    with pytest.raises(StallError, match="stalled on all 1 runs"):
        guarded(tmp_path, STALLS_FIRST, marker, 1, reruns=0)
    assert marker.read_text() == "1"


def test_silent_step_that_computes_is_left_alone(tmp_path):
    busy = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass\n"
    assert guarded(tmp_path, busy) == (0, 0)


def test_idle_step_that_writes_is_left_alone(tmp_path):
    writes = "import time\nfor line in range(15):\n    print(line, flush=True)\n    time.sleep(0.1)\n"
    assert guarded(tmp_path, writes) == (0, 0)


def test_idle_step_whose_watched_folder_grows_is_left_alone(tmp_path):
    folder = tmp_path / "logs"
    folder.mkdir()
    grows = ("import pathlib, sys, time\nlog = pathlib.Path(sys.argv[1]) / 'tool.log'\n"
             "for line in range(15):\n    log.write_text(log.read_text() + 'x' if log.exists() else 'x')\n"
             "    time.sleep(0.1)\n")
    command = [sys.executable, "-c", grows, str(folder)]
    assert run_step(command, tmp_path / "step.log", tmp_path, os.environ, "the test step",
                    watch=[folder], polls=4, interval=0.1) == (0, 0)


def test_failing_step_returns_its_status_without_a_rerun(tmp_path):
    assert guarded(tmp_path, "import sys\nsys.exit(3)") == (3, 0)


def test_synthesis_without_terminal_from_a_long_folder(tmp_path, monkeypatch):
    # Without TERM, Yosys's ABC stalled for good when TMPDIR was the run folder's
    # own, so the run folder here is as long as the sign-off runner's.
    spec = importlib.util.spec_from_file_location("ctrl_flow", ROOT / "tools" / "ctrl_flow.py")
    ctrl_flow = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ctrl_flow)
    folder = tmp_path / ("signoff_run_folder_of_a_long_name_" * 3) / "ctrl_flow" / "tt"
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(folder / "tmp"))
    values, reruns = ctrl_flow.run_flow(folder, steps=("synth",))
    assert reruns == 0
    assert (Path(values["RESULTS_DIR"]) / "1_synth.odb").is_file()
