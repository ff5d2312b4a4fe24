"""Running one step of a tool flow, ended and rerun when it stalls."""

from __future__ import annotations

import os
import signal
import subprocess
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from .errors import RovstepError

#: Polls of a step with no CPU time and no output before it counts as stalled.
STALL_POLLS = 24
#: Seconds between polls.
POLL_INTERVAL = 5.0
#: Reruns of a stalled step before the flow gives up.
RERUNS = 2


class StallError(RovstepError):
    """A step stalled on every run it was given."""


def session_ticks(session: int) -> int:
    """CPU clock ticks of every live process in a session, with their reaped children."""
    total = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        # The command name sits in parentheses and may hold spaces.
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[3]) == session:
            total += sum(int(field) for field in fields[11:15])
    return total


def output_size(paths: Iterable[Path]) -> int:
    """Bytes in the given files, and in every file under the given folders."""
    size = 0
    for path in paths:
        path = Path(path)
        files = path.rglob("*") if path.is_dir() else [path]
        for item in files:
            try:
                size += item.stat().st_size if item.is_file() else 0
            except OSError:
                continue
    return size


def end_session(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_once(command: Sequence[str], log: Path, cwd: Path, env: Mapping[str, str],
             watch: Sequence[Path], polls: int, interval: float):
    """Return code of one run, or None when it stalled and was ended."""
    with open(log, "w") as stream:
        process = subprocess.Popen(list(command), cwd=cwd, env=dict(env), stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
    last = None
    idle = 0
    try:
        while True:
            try:
                return process.wait(timeout=interval)
            except subprocess.TimeoutExpired:
                pass
            now = (session_ticks(process.pid), output_size([log, *watch]))
            idle = idle + 1 if now == last else 0
            last = now
            if idle >= polls:
                end_session(process)
                return None
    except BaseException:
        end_session(process)
        raise


def run_step(command: Sequence[str], log: Path, cwd: Path, env: Mapping[str, str], what: str,
             watch: Sequence[Path] = (), polls: int = STALL_POLLS,
             interval: float = POLL_INTERVAL, reruns: int = RERUNS):
    """Run a step to its end; return (return code, reruns taken).

    A run whose processes use no CPU and whose log (and the files under
    ``watch``) do not grow over ``polls`` polls in a row is ended and started
    again, at most ``reruns`` times.
    """
    log = Path(log)
    for attempt in range(reruns + 1):
        code = run_once(command, log, Path(cwd), env, [Path(path) for path in watch], polls, interval)
        if code is not None:
            return code, attempt
        log.rename(log.with_name(f"{log.name}.stalled{attempt + 1}"))
    raise StallError(f"{what} stalled on all {reruns + 1} runs (no CPU time and no output over "
                     f"{polls} polls {interval:g} s apart); logs {log}.stalled1 to .stalled{reruns + 1}")
