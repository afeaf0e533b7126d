"""Datasheet generator on small sign-off values and records."""

import argparse
import subprocess
import sys

import pytest

from conftest import CASES, REPO

sys.path.insert(0, str(REPO / "doc"))
import datasheet  # noqa: E402

INPUTS = CASES / "datasheet"
VALUES = (INPUTS / "signoff_run" / "values.csv").read_text()


def arguments(out, signoff):
    return [
        "--signoff-run", str(signoff), "--core-run", str(INPUTS / "core_run"), "--runs", str(INPUTS / "runs"),
        "--gds", str(out / "absent.gds"), "--tables", str(out), "--plots", str(out),
    ]


def generate(out, signoff=INPUTS / "signoff_run"):
    return datasheet.main(arguments(out, signoff))


def table(path):
    """Rows of a generated list-table, each a list of its cells."""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
    assert rows, f"{path.name} holds no table"
    return rows


def row(rows, label):
    found = [cells for cells in rows if cells[0] == label]
    assert len(found) == 1, f"{label!r} is not once in {[cells[0] for cells in rows]}"
    return dict(zip(rows[0], found[0]))


def values_folder(tmp_path, text):
    folder = tmp_path / "signoff_run"
    folder.mkdir()
    (folder / "values.csv").write_text(text)
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheet")
    assert generate(out) == 0
    return out


def test_characteristics_over_the_corners(written):
    rows = table(written / "datasheet_characteristics.rst")
    gain = row(rows, "Conversion gain, 20 MHz IF")
    assert (gain["Min"], gain["Typ (tt)"], gain["Max"]) == ("11.3", "14.3", "15.2")
    assert gain["Limit"] == "≥ 10" and gain["Unit"] == "dB"
    assert gain["Conditions"] == "all five corners"
    iip3 = row(rows, "IIP3, lower IM3 product at 10 MHz")
    assert (iip3["Min"], iip3["Typ (tt)"], iip3["Max"]) == ("1.5", "4.9", "4.9")
    power = row(rows, "Total power, LO buffers included")
    assert power["Conditions"] == "tt" and power["Limit"] == "≤ 17"

    # function_typical is the tt point of function, so it is listed once
    doppler = row(rows, "Zero-Doppler conversion gain")
    assert (doppler["Min"], doppler["Max"]) == ("11.4", "15.1")


def test_model_and_extracted_rows_are_marked(written):
    rows = table(written / "datasheet_characteristics.rst")
    assert row(rows, "Model gain less transistor gain")["Source"] == "model, sign-off run of gunradar_mixer"
    assert row(rows, "IF response at 30 MHz against 1 MHz, core alone")["Source"] == "extracted, sign-off run of mixer_core"
    assert row(rows, "Conversion gain, 20 MHz IF")["Source"] == "extracted core, sign-off run of gunradar_mixer"
    checks = table(written / "datasheet_checks.rst")
    assert row(checks, "Load drop at the IF outputs")["Source"].startswith("extracted,")
    stretch = table(written / "datasheet_stretch.rst")
    assert row(stretch, "IIP2 of the model")["Source"].startswith("model,")
    trim = table(written / "datasheet_trim.rst")
    assert row(trim, "IIP3 at code 4 over code 0, sweep")["Source"] == "schematic, runs/trim_sweep.txt"


def test_sampled_rows_reduced_from_their_samples(written):
    offset = row(table(written / "datasheet_characteristics.rst"), "IF DC offset, sigma")

    # sample standard deviation of 1, 2, 3, 4 and 5 mV
    assert offset["Typ (tt)"] == "1.58"
    assert "sigma of 5 mismatch samples, reduced here" in offset["Conditions"]
    drop = row(table(written / "datasheet_checks.rst"), "Load drop at the more loaded IF output")
    assert (drop["Min"], drop["Typ (tt)"], drop["Max"]) == ("0.52", "0.54", "0.59")
    assert "least and greatest over every sample" in drop["Conditions"]


def test_sampled_row_as_reduced_by_signoff(tmp_path):
    lines = [line for line in VALUES.splitlines() if not line.startswith("if_offset_sigma,")]
    lines.append('if_offset_sigma,"tt, sigma of 30 samples",3.96,mV,schematic')
    out = tmp_path / "out"
    assert generate(out, values_folder(tmp_path, "\n".join(lines) + "\n")) == 0
    offset = row(table(out / "datasheet_characteristics.rst"), "IF DC offset, sigma")
    assert offset["Typ (tt)"] == "3.96"
    assert "sigma of 30 mismatch samples, as reduced by the sign-off run" in offset["Conditions"]


def test_records_fill_trim_and_model_tables(written):
    trim = table(written / "datasheet_trim.rst")
    assert row(trim, "IIP3 at code 4 over code 0, sweep")["Value"] == "-0.25"
    assert row(trim, "Best code of the sweep (code 7) over code 0")["Value"] == "0.25"
    model = row(table(written / "datasheet_model.rst"), "ss_hot")
    assert model["Gain error, sign-off (dB)"] == "-0.21"
    assert model["IIP3 error, record (dB)"] == "-0.4"
    assert model["Transistor IIP3, record (dBm)"] == "1.5"
    figures = table(written / "datasheet_model_figures.rst")
    assert figures[1][:3] == ["IIP3, two-tone at LO+20 and LO+30 MHz", "5", "dBm"]


def test_missing_record_reads_not_recorded_yet(written):
    speed = (written / "datasheet_speed.rst").read_text()
    assert "not recorded yet (tests/cases/datasheet/runs/model_speed.txt)" in speed
    transistors = [cells for cells in table(written / "datasheet_model_figures.rst")
                   if cells[3].endswith("model_level_transistors.txt")]
    assert transistors and transistors[0][1].startswith("not recorded yet")
    for name in ("response", "trim", "level", "corners"):
        size = (written / f"datasheet_{name}.png").stat().st_size
        assert 0 < size < 60_000, f"datasheet_{name}.png is {size} bytes"


def test_missing_values_exit_non_zero(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, str(REPO / "doc" / "datasheet.py"), *arguments(out, empty)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "values.csv" in done.stderr
    assert "not recorded yet" in (out / "datasheet_characteristics.rst").read_text()


@pytest.mark.parametrize("line", [
    "conversion_gain,tt,fourteen,dB,schematic",
    "conversion_gain,tt,14.3,dB",
    "conversion_gain,tt,nan,dB,schematic",
    "conversion_gain,nocorner,14.3,dB,schematic",
    ",tt,14.3,dB,schematic",
])
def test_garbled_values_fail(tmp_path, capsys, line):
    assert generate(tmp_path / "out", values_folder(tmp_path, VALUES + line + "\n")) == 1
    assert "values.csv:46" in capsys.readouterr().err


def test_garbled_values_exit_non_zero(tmp_path):
    folder = values_folder(tmp_path, VALUES.replace("row,where,value", "row;where;value"))
    done = subprocess.run([sys.executable, str(REPO / "doc" / "datasheet.py"), *arguments(tmp_path / "out", folder)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "header" in done.stderr


def test_corner_figure_takes_the_model_gain_of_every_corner(tmp_path):
    folder = values_folder(tmp_path, VALUES)
    gains = {"tt": 14.27, "ss_hot": 12.41, "ss_cold": 13.05, "ff_cold": 15.18, "ff_hot": 11.39}
    for corner, gain in gains.items():
        log = folder / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"gain_error_db = -0.04\ngain_db = {gain}\ntransistor_gain_db = 14.31\n")
    options = argparse.Namespace(
        signoff_run=folder, core_run=INPUTS / "core_run", config=REPO / "signoff/gunradar_mixer.toml",
        core_config=REPO / "signoff/mixer_core.toml", runs=INPUTS / "runs", gds=tmp_path / "absent.gds",
        tables=tmp_path / "out", plots=tmp_path / "out")
    sheet = datasheet.Datasheet(options)
    assert sheet.model_gains() == (gains, [])

    # a corner whose log lacks the figure is named on the plot, never drawn as a number
    (folder / "model" / "ss_cold" / "command.log").write_text("gain_error_db = -0.04\ngain_db = nan\n")
    (folder / "model" / "ff_cold" / "command.log").unlink()
    drawn, missing = sheet.model_gains()
    assert set(drawn) == {"tt", "ss_hot", "ff_hot"} and missing == ["ss_cold", "ff_cold"]
    assert generate(tmp_path / "out", folder) == 0
    assert (tmp_path / "out" / "datasheet_corners.png").stat().st_size > 0
