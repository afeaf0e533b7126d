"""Record reader of the docs' table generator."""

import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "doc"))
import tables  # noqa: E402

RECORD = """# signoff sim CONFIG headroom --corner tt,ss_cold --samples 30 (extracted core)
headroom tt: load_drop_v=0.51, load_drop_side_v=0.52, tp_v=0.81
headroom ss_cold: load_drop_v=0.53, load_drop_side_v=0.54, tp_v=0.6
headroom tt mismatch: load_drop_v=0.49..0.55(sigma 0.011), load_drop_side_v=0.5..0.57(sigma 0.012)
row load_drop, met: 0.53 V (at most 0.6) at ss_cold
# signoff sim CONFIG headroom --corner tt --samples 0 --schematic
headroom tt: load_drop_v=0.512, load_drop_side_v=0.512, tp_v=0.81
level tt p_tone_dbm=-35.0 trim_code=4.0: gain_db=15.0, iip3_dbm=4.2e+00
Not a sign-off.
"""


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_values_by_corner_command_and_sweep(tmp_path):
    runs = tables.read_record(write(tmp_path, RECORD))
    assert tables.pick(runs, "headroom", "ss_cold", "load_drop_v") == 0.53
    assert tables.pick(runs, "headroom", "tt", "load_drop_v", command="--schematic") == 0.512
    assert tables.pick(runs, "headroom", "tt", "load_drop_v", command="extracted") == 0.51
    spread = tables.pick(runs, "headroom", "tt", "load_drop_side_v", mismatch=True)
    assert spread == {"min": 0.5, "max": 0.57, "sigma": 0.012}
    level = [run for run in runs if run.bench == "level"][0]
    assert level.at == {"p_tone_dbm": "-35.0", "trim_code": "4.0"}
    assert level.values["iip3_dbm"] == 4.2


def test_missing_figure_stops(tmp_path):
    runs = tables.read_record(write(tmp_path, RECORD))
    with pytest.raises(tables.RecordError):
        tables.pick(runs, "headroom", "ff_hot", "load_drop_v")
    with pytest.raises(tables.RecordError):
        tables.pick(runs, "headroom", "ss_cold", "load_drop_side_v", mismatch=True)


@pytest.mark.parametrize("line", [
    "headroom tt load_drop_v=0.51",
    "headroom tt: load_drop_v=0.51, tp_v=n/a",
    "headroom tt: load_drop_v 0.51",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(tables.RecordError):
        tables.read_record(write(tmp_path, "# command\n" + line + "\n"))


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(tables.RecordError):
        tables.read_record(tmp_path / "absent.txt")
    with pytest.raises(tables.RecordError):
        tables.read_record(write(tmp_path, "# command only\n"))
