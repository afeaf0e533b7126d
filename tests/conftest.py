"""Shared helpers for the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


def format_dump(time, columns):
    """Text in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    header = "".join(f" {name:<15}" for name in names)
    table = np.column_stack([time, *columns.values()])
    rows = [" ".join(f"{value: .8e}" for value in row) + " " for row in table]
    return header + "\n" + "\n".join(rows) + "\n"


@pytest.fixture
def run_tool():
    """Run python3 -m meas.<tool> and return the finished process."""

    def run(tool, *args, env=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        environment["PYTHONPATH"] = str(REPO)
        environment.update(env or {})
        return subprocess.run(
            [sys.executable, "-m", f"meas.{tool}", *map(str, args)],
            cwd=REPO, env=environment, capture_output=True, text=True, timeout=60,
        )

    return run


def figures(stdout):
    """Parse 'name = value' lines, failing on anything else."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"unexpected output line {line!r}"
        result[name] = float(value)
    return result


@pytest.fixture
def parse_figures():
    return figures
