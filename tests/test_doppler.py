"""Zero-Doppler DC gain on synthesized four-phase dumps."""

import math

import numpy as np
import pytest

from conftest import format_dump
from meas import doppler
from meas.waveform import MeasurementError

F_LO = 2.45e9
START = 20e-9
CYCLES = 49
STOP = 40e-9
STEP = 1e-12

RF_AMPLITUDE = 0.1
GAIN = 5.0
OFFSET = 0.03
NAMES = [f"doppler_{phase:03d}.dat" for phase in doppler.PHASES]


def synthesize(phase_deg, target_deg, rf_amplitude=RF_AMPLITUDE, stop=STOP):
    time = np.arange(round(stop / STEP) + 1) * STEP
    phase = math.radians(phase_deg)
    vrf = rf_amplitude * np.cos(2 * np.pi * F_LO * time + phase)

    # LO ripple averages out only over whole LO cycles
    dc = OFFSET + GAIN * RF_AMPLITUDE * math.cos(phase - math.radians(target_deg))
    vif = (dc + 0.2 * np.cos(2 * np.pi * 2 * F_LO * time + 0.3)
           + 0.05 * np.cos(2 * np.pi * F_LO * time - 1.1))
    return format_dump(time, {"vif": vif, "vrf": vrf})


@pytest.fixture(scope="module")
def texts():
    return [synthesize(phase, 45.0) for phase in doppler.PHASES]


def write_set(folder, texts):
    paths = []
    for name, text in zip(NAMES, texts):
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths


def measure(paths):
    return doppler.measure(paths, F_LO, START, CYCLES)


# known answers

def test_45_degree_target(tmp_path, texts):
    result = measure(write_set(tmp_path, texts))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(GAIN), abs=0.05)

    expected = [OFFSET + GAIN * RF_AMPLITUDE * math.cos(math.radians(phase - 45.0))
                for phase in doppler.PHASES]
    assert result.dc_volts == pytest.approx(expected, abs=1e-6)

    # the largest single phase would read 3 dB low here
    largest = max(abs(volts - OFFSET) for volts in result.dc_volts)
    assert 20 * math.log10(largest / RF_AMPLITUDE) < result.dc_gain_db - 2.9


def test_other_target_phase(tmp_path):
    texts = [synthesize(phase, 200.0) for phase in doppler.PHASES]
    result = measure(write_set(tmp_path, texts))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(GAIN), abs=0.05)


def test_small_amplitude_spread_passes(tmp_path, texts):
    texts = list(texts)
    texts[2] = synthesize(180, 45.0, rf_amplitude=RF_AMPLITUDE * 1.01)
    result = measure(write_set(tmp_path, texts))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(GAIN), abs=0.1)


# broken inputs

def test_duplicated_file_fails(tmp_path, texts):
    texts = list(texts)
    texts[3] = texts[1]
    with pytest.raises(MeasurementError, match="same data as .*doppler_090"):
        measure(write_set(tmp_path, texts))


def test_truncated_file_fails(tmp_path, texts):
    texts = list(texts)
    texts[2] = "".join(texts[2].splitlines(keepends=True)[:35001])
    with pytest.raises(MeasurementError, match="doppler_180.*truncated"):
        measure(write_set(tmp_path, texts))


def test_unequal_rf_amplitudes_fail(tmp_path, texts):
    texts = list(texts)
    texts[1] = synthesize(90, 45.0, rf_amplitude=RF_AMPLITUDE * 1.03)
    with pytest.raises(MeasurementError, match="RF amplitudes differ"):
        measure(write_set(tmp_path, texts))


def test_files_out_of_order_fail(tmp_path, texts):
    paths = write_set(tmp_path, texts)
    paths[1], paths[2] = paths[2], paths[1]
    with pytest.raises(MeasurementError, match="RF phase"):
        measure(paths)


def test_missing_file_fails(tmp_path, texts):
    paths = write_set(tmp_path, texts)
    paths[0].unlink()
    with pytest.raises(MeasurementError, match="doppler_000.*not found"):
        measure(paths)


def test_garbled_value_fails(tmp_path, texts):
    texts = list(texts)
    lines = texts[0].splitlines(keepends=True)
    lines[30000] = lines[30000].replace("e", "x", 1)
    texts[0] = "".join(lines)
    with pytest.raises(MeasurementError, match="line 30001"):
        measure(write_set(tmp_path, texts))


# command line

def test_cli_prints_figures(tmp_path, texts, run_tool, parse_figures):
    write_set(tmp_path, texts)
    done = run_tool("doppler", "--f-lo", F_LO, "--start", START, "--cycles", CYCLES,
                    "--dir", tmp_path, *NAMES)
    assert done.returncode == 0, done.stderr
    values = parse_figures(done.stdout)
    assert list(values) == ["dc_gain_db", "v000_mv", "v090_mv", "v180_mv", "v270_mv"]
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)
    expected = OFFSET + GAIN * RF_AMPLITUDE * math.cos(math.radians(90 - 45))
    assert values["v090_mv"] == pytest.approx(expected * 1e3, abs=1e-3)


def test_cli_duplicate_prints_nothing(tmp_path, texts, run_tool):
    texts = list(texts)
    texts[3] = texts[1]
    write_set(tmp_path, texts)
    done = run_tool("doppler", "--f-lo", F_LO, "--start", START, "--cycles", CYCLES,
                    *NAMES, env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 2
    assert done.stdout == ""
    assert "doppler_270.dat" in done.stderr


def test_cli_needs_four_files(tmp_path, texts, run_tool):
    write_set(tmp_path, texts)
    done = run_tool("doppler", "--f-lo", F_LO, "--start", START, "--cycles", CYCLES,
                    "--dir", tmp_path, *NAMES[:3])
    assert done.returncode == 2
    assert done.stdout == ""
