"""Shared fixtures of the rovstep tests."""

from dataclasses import dataclass

import pytest

from rovstep.cli import main


@dataclass
class CliResult:
    status: int
    out: str
    err: str

    @property
    def figures(self) -> dict:
        """The printed ``name = number`` lines as {name: float}; every line must parse."""
        figures = {}
        for line in self.out.splitlines():
            name, sep, number = line.partition(" = ")
            assert sep and name and name not in figures, f"malformed output line {line!r}"
            figures[name] = float(number)
        return figures


@pytest.fixture
def cli(capsys):
    """Run ``python3 -m rovstep`` in-process: cli(*argv) -> CliResult."""

    def run(*argv) -> CliResult:
        try:
            status = main([str(arg) for arg in argv])
        except SystemExit as exc:  # argparse usage errors
            status = exc.code
        captured = capsys.readouterr()
        return CliResult(status, captured.out, captured.err)

    return run
