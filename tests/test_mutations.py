"""Planted twotone.py bugs that the unequal-tone known answer must catch."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, REPO, figures
from test_twotone import TONES, synthesize_unequal, unequal_misses

MUTATIONS = CASES / "mutations"

# figures each planted bug throws off
EXPECTED_MISSES = {
    "wanted_tone_30mhz.patch": ["gain_db", "iip3_dbm"],
    "im3_upper_product.patch": ["iip3_dbm"],
    "both_swapped.patch": ["gain_db", "iip3_dbm"],
}


@pytest.fixture(scope="module")
def unequal_dump(tmp_path_factory):
    path = tmp_path_factory.mktemp("unequal") / "twotone.dat"
    path.write_text(synthesize_unequal())
    return path


def copy_meas(root):
    shutil.copytree(REPO / "meas", root / "meas", ignore=shutil.ignore_patterns("__pycache__"))


def run_copy(root, dump):
    """Figures printed by the meas/ copy under root."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(root)
    done = subprocess.run(
        [sys.executable, "-m", "meas.twotone", *map(str, TONES), "--dir", dump.parent, dump.name],
        cwd=root, env=environment, capture_output=True, text=True, timeout=60,
    )

    # A crash or a refused input is not a caught bug, so it fails the test here.
    if done.returncode != 0:
        pytest.fail(f"meas copy exited with {done.returncode}:\n{done.stderr}")
    values = figures(done.stdout)
    assert set(values) == {"gain_db", "iip3_dbm", "im3_dbc", "pin_dbm"}, done.stdout
    return values


def test_every_patch_is_listed():
    assert sorted(path.name for path in MUTATIONS.glob("*.patch")) == sorted(EXPECTED_MISSES)


def test_unpatched_copy_gives_answer(tmp_path, unequal_dump):
    copy_meas(tmp_path)
    assert unequal_misses(run_copy(tmp_path, unequal_dump)) == []


@pytest.mark.parametrize("name", sorted(EXPECTED_MISSES))
def test_mutation_is_caught(tmp_path, unequal_dump, name):
    copy_meas(tmp_path)
    done = subprocess.run(
        ["patch", "-p1", "-d", tmp_path, "--batch", "--forward", "--fuzz=0",
         "--no-backup-if-mismatch", "-i", MUTATIONS / name],
        capture_output=True, text=True, timeout=60,
    )
    assert done.returncode == 0, f"{name} does not apply:\n{done.stdout}{done.stderr}"
    assert (tmp_path / "meas" / "twotone.py").read_text() != (REPO / "meas" / "twotone.py").read_text()

    values = run_copy(tmp_path, unequal_dump)
    assert unequal_misses(values) == EXPECTED_MISSES[name], values
