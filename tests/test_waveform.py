"""Loader checks and coherent measurements on small dumps."""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, format_dump
from meas import waveform
from meas.waveform import MeasurementError

COLUMNS = ("vif", "vrf", "vsrc")


def write(tmp_path, text, name="wave.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def small_dump(rows=2001, step=1e-12):
    time = np.arange(rows) * step
    return format_dump(time, {
        "vif": 0.3 + 0.2 * np.cos(2 * np.pi * 5e9 * time + 0.4),
        "vrf": 0.7 * np.cos(2 * np.pi * 1e9 * time - 1.0) + 0.1 * np.cos(2 * np.pi * 3e9 * time),
        "vsrc": np.sin(2 * np.pi * 1e9 * time),
    })


# ngspice wrdata layout

def check_ngspice_case(path):
    wave = waveform.load(path, COLUMNS)
    assert wave.step == pytest.approx(10e-12)

    # linearize interpolates between internal steps, so tones read a little low
    assert waveform.tone_amplitude(wave, "vsrc", 1e9, 1e-9, 2e-9) == pytest.approx(1.0, rel=2e-3)
    assert waveform.tone_amplitude(wave, "vrf", 1e9, 1e-9, 2e-9) == pytest.approx(0.5, rel=2e-3)
    assert waveform.tone_amplitude(wave, "vif", 2e9, 1e-9, 3e-9) == pytest.approx(0.05, rel=5e-3)
    assert waveform.cycle_mean(wave, "vif", 1e9, 0.5e-9, 3) == pytest.approx(0.125, abs=1e-6)


def test_stored_ngspice_case():
    check_ngspice_case(CASES / "ngspice_wrdata.dat")


def test_fresh_ngspice_case(tmp_path):
    shutil.copy(CASES / "ngspice_wrdata.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "ngspice_wrdata.cir"], cwd=tmp_path,
                   capture_output=True, check=True, timeout=60)
    check_ngspice_case(tmp_path / "ngspice_wrdata.dat")


# coherent tone and DC

def test_tone_phasor(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    phasor = waveform.tone(wave, "vrf", 1e9, 0.0, 1e-9)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(-1.0, abs=1e-6)
    assert waveform.tone_amplitude(wave, "vrf", 3e9, 0.5e-9, 1e-9) == pytest.approx(0.1, rel=1e-5)
    assert waveform.tone_amplitude(wave, "vsrc", 1e9, 0.0, 2e-9) == pytest.approx(1.0, rel=1e-6)


def test_cycle_mean(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    assert waveform.cycle_mean(wave, "vif", 5e9, 0.1e-9, 7) == pytest.approx(0.3, abs=1e-8)
    assert waveform.cycle_mean(wave, "vif", 1e9, 0.0, 2) == pytest.approx(0.3, abs=1e-8)


def test_start_between_samples(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    assert wave.window(10.5e-12, 1e-9) == (11, 1000)


def test_non_coherent_frequency_fails(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    with pytest.raises(MeasurementError, match="not coherent"):
        waveform.tone_amplitude(wave, "vrf", 1.1e9, 0.0, 1e-9)


def test_window_past_end_fails(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    with pytest.raises(MeasurementError, match="truncated"):
        waveform.tone_amplitude(wave, "vrf", 1e9, 1.5e-9, 1e-9)


def test_window_to_last_sample_passes(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    assert wave.window(1e-9, 1e-9) == (1000, 1000)


def test_window_before_first_sample_fails(tmp_path):
    time = 1e-9 + np.arange(2001) * 1e-12
    path = write(tmp_path, format_dump(time, {"vif": time, "vrf": time, "vsrc": time}))
    wave = waveform.load(path, COLUMNS)
    with pytest.raises(MeasurementError, match="before the first sample"):
        wave.window(0.5e-9, 1e-9)


def test_window_not_whole_steps_fails(tmp_path):
    wave = waveform.load(write(tmp_path, small_dump()), COLUMNS)
    with pytest.raises(MeasurementError, match="whole number"):
        wave.window(0.0, 1000.5e-12)


# loader checks

def test_uneven_step_fails(tmp_path):
    lines = small_dump().splitlines(keepends=True)
    del lines[700]
    with pytest.raises(MeasurementError, match="not uniform"):
        waveform.load(write(tmp_path, "".join(lines)), COLUMNS)


def test_header_without_time_fails(tmp_path):
    text = small_dump().replace("time", "t", 1)
    with pytest.raises(MeasurementError, match="time"):
        waveform.load(write(tmp_path, text), COLUMNS)


def test_duplicate_column_fails(tmp_path):
    text = small_dump().replace("vsrc", "vrf", 1)
    with pytest.raises(MeasurementError, match="more than once"):
        waveform.load(write(tmp_path, text), ("vrf",))


def test_extra_field_fails(tmp_path):
    lines = small_dump().splitlines(keepends=True)
    lines[500] = lines[500].rstrip() + " 1.0\n"
    with pytest.raises(MeasurementError, match="line 501 has 5 fields"):
        waveform.load(write(tmp_path, "".join(lines)), COLUMNS)


@pytest.mark.parametrize("text", ["", " time vif vrf vsrc\n", " time vif vrf vsrc\n 0 1 2 3\n"])
def test_empty_dump_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        waveform.load(write(tmp_path, text), COLUMNS)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(MeasurementError, match="cannot read"):
        waveform.load(path, COLUMNS)


# input folder

def test_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        waveform.signoff_dir(None)
    assert waveform.signoff_dir(str(tmp_path)) == tmp_path

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveform.signoff_dir(None) == tmp_path
    other = tmp_path / "other"
    other.mkdir()
    assert waveform.signoff_dir(str(other)) == other
    with pytest.raises(MeasurementError, match="does not exist"):
        waveform.signoff_dir(str(tmp_path / "absent"))

