"""Four layout builds started together, each in its own copy of the project."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPIES = 4


def project_copy(destination: Path) -> Path:
    """The tracked files of this tree, as the faults check copies them, without build/."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def test_four_layout_builds_at_once(tmp_path):
    for tool in ("make", "xschem", "klayout"):
        assert shutil.which(tool), f"{tool} is not installed"
    copies = [project_copy(tmp_path / f"copy{index}") for index in range(COPIES)]

    # the netlists first, so that the four KLayout runs start within the same second
    for copy in copies:
        subprocess.run(["make", "-s", "netlists"], cwd=copy, check=True, capture_output=True)
    builds = [subprocess.Popen(["make", "-s", "layout"], cwd=copy, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True) for copy in copies]
    logs = [build.communicate(timeout=600)[0] for build in builds]

    failed = [(copy.name, build.returncode, log[-2000:]) for copy, build, log in zip(copies, builds, logs)
              if build.returncode != 0 or not (copy / "build/gds/rovstep_core.gds").stat().st_size]
    assert not failed, failed
