"""Two-tone gain, IIP3 and trim figures on synthesized dumps with known answers."""

import math

import numpy as np
import pytest

from conftest import format_dump
from meas import trim, twotone
from meas.waveform import MeasurementError

F_LO = 2.45e9
F1 = 2.47e9
F2 = 2.48e9
START = 30e-9
WINDOW = 100e-9
STOP = 130e-9
STEP = 1e-12

EMF = 0.02
A1 = 5.0
TOLERANCE_DB = 0.2

TONES = ["--f-lo", F_LO, "--f1", F1, "--f2", F2, "--start", START, "--window", WINDOW]

# unequal IF gains and IM3 products
GAIN_20MHZ = 5.0
GAIN_30MHZ = 3.0
IM3_10MHZ = 0.1e-3
IM3_40MHZ = 0.2e-3

# Worked by hand from the amplitudes above. The source offers
# 10 log10(0.02**2 / 800 / 1e-3) = -33.010 dBm per tone and the pins see 10 mV, so the
# 20 MHz tone is 50 mV, the gain is 20 log10(5) = 13.979 dB and the IIP3 is
# -33.010 + 20 log10(50 mV / 0.1 mV) / 2 = -6.021 dBm. The 30 MHz tone would give
# 9.542 dB and -8.239 dBm, the 40 MHz product -9.031 dBm, both together -11.249 dBm.
UNEQUAL_ANSWER = {"gain_db": 13.979, "iip3_dbm": -6.021, "pin_dbm": -33.010}
UNEQUAL_TOLERANCE_DB = 0.05


def cubic_for(iip3_pins):
    """a3 that puts the input-referred IIP3 amplitude at the pins on iip3_pins."""
    return -4.0 / 3.0 * A1 / iip3_pins**2


def expected_iip3_dbm(a3):
    pins = math.sqrt(4.0 / 3.0 * abs(A1 / a3))
    emf = 2.0 * pins
    return 10.0 * math.log10(emf**2 / (8.0 * 100.0) / 1e-3)


def synthesize(a3, f1=F1, f2=F2, stop=STOP):
    time = np.arange(round(stop / STEP) + 1) * STEP
    vsrc = EMF * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    vrf = vsrc / 2.0

    # downconverted input at the pins, with arbitrary IF phases
    if_1 = abs(f1 - F_LO)
    if_2 = abs(f2 - F_LO)
    x = EMF / 2.0 * (np.cos(2 * np.pi * if_1 * time + 0.7) + np.cos(2 * np.pi * if_2 * time - 2.1))
    vif = A1 * x + a3 * x**3

    # offset and LO feedthrough fall outside every coherent bin
    vif += 0.04 + 0.01 * np.cos(2 * np.pi * 2 * F_LO * time)
    return format_dump(time, {"vif": vif, "vrf": vrf, "vsrc": vsrc})


def synthesize_unequal():
    time = np.arange(round(STOP / STEP) + 1) * STEP
    vsrc = EMF * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    pins = EMF / 2.0

    # each IM3 product is its own tone, so the lower and upper levels can differ
    vif = (
        GAIN_20MHZ * pins * np.cos(2 * np.pi * 20e6 * time + 0.7)
        + GAIN_30MHZ * pins * np.cos(2 * np.pi * 30e6 * time - 2.1)
        + IM3_10MHZ * np.cos(2 * np.pi * 10e6 * time + 1.3)
        + IM3_40MHZ * np.cos(2 * np.pi * 40e6 * time - 0.4)
        + 0.04
        + 0.01 * np.cos(2 * np.pi * 2 * F_LO * time)
    )
    return format_dump(time, {"vif": vif, "vrf": vsrc / 2.0, "vsrc": vsrc})


def unequal_misses(values):
    """Figures that miss the hand-worked answer for the unequal dump."""
    return [
        name for name, known in UNEQUAL_ANSWER.items()
        if not abs(values[name] - known) <= UNEQUAL_TOLERANCE_DB
    ]


@pytest.fixture(scope="module")
def base_text():
    return synthesize(cubic_for(0.5))


@pytest.fixture(scope="module")
def low_text():
    return synthesize(cubic_for(0.25))


@pytest.fixture(scope="module")
def unequal_text():
    return synthesize_unequal()


@pytest.fixture
def base_file(tmp_path, base_text):
    path = tmp_path / "twotone.dat"
    path.write_text(base_text)
    return path


def measure(path, f1=F1, f2=F2, window=WINDOW):
    return twotone.measure(path, F_LO, f1, f2, START, window)


# known answers

def test_gain_and_iip3(base_file):
    result = measure(base_file)
    assert result.gain_db == pytest.approx(20 * math.log10(A1), abs=TOLERANCE_DB)
    assert result.iip3_dbm == pytest.approx(expected_iip3_dbm(cubic_for(0.5)), abs=TOLERANCE_DB)
    assert result.pin_dbm == pytest.approx(10 * math.log10(EMF**2 / 800 / 1e-3), abs=0.01)


def test_stronger_cubic_lowers_iip3(tmp_path, low_text):
    path = tmp_path / "low.dat"
    path.write_text(low_text)
    result = measure(path)
    expected = expected_iip3_dbm(cubic_for(0.25))
    assert expected == pytest.approx(expected_iip3_dbm(cubic_for(0.5)) - 6.02, abs=0.01)
    assert result.iip3_dbm == pytest.approx(expected, abs=TOLERANCE_DB)
    assert result.gain_db == pytest.approx(20 * math.log10(A1), abs=TOLERANCE_DB)


def test_tone_order_does_not_matter(base_file):
    forward = measure(base_file)
    swapped = measure(base_file, f1=F2, f2=F1)
    assert swapped.gain_db == pytest.approx(forward.gain_db, abs=1e-9)
    assert swapped.iip3_dbm == pytest.approx(forward.iip3_dbm, abs=1e-9)


def test_tones_below_lo(tmp_path):
    path = tmp_path / "low_side.dat"
    path.write_text(synthesize(cubic_for(0.5), f1=2.42e9, f2=2.43e9))
    result = measure(path, f1=2.42e9, f2=2.43e9)
    assert result.gain_db == pytest.approx(20 * math.log10(A1), abs=TOLERANCE_DB)
    assert result.iip3_dbm == pytest.approx(expected_iip3_dbm(cubic_for(0.5)), abs=TOLERANCE_DB)


def test_unequal_answer_by_hand():
    pin_dbm = 10 * math.log10(EMF**2 / 800 / 1e-3)
    wanted = GAIN_20MHZ * EMF / 2
    assert UNEQUAL_ANSWER["pin_dbm"] == pytest.approx(pin_dbm, abs=1e-3)
    assert UNEQUAL_ANSWER["gain_db"] == pytest.approx(20 * math.log10(GAIN_20MHZ), abs=1e-3)
    iip3 = pin_dbm + 10 * math.log10(wanted / IM3_10MHZ)
    assert UNEQUAL_ANSWER["iip3_dbm"] == pytest.approx(iip3, abs=1e-3)

    # the wrong tone or product must land far outside the tolerance
    wrong = GAIN_30MHZ * EMF / 2
    assert abs(20 * math.log10(GAIN_30MHZ / GAIN_20MHZ)) > 10 * UNEQUAL_TOLERANCE_DB
    for tone, product in ((wrong, IM3_10MHZ), (wanted, IM3_40MHZ), (wrong, IM3_40MHZ)):
        misread = pin_dbm + 10 * math.log10(tone / product)
        assert abs(misread - iip3) > 10 * UNEQUAL_TOLERANCE_DB


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_unequal_tones(tmp_path, unequal_text, f1, f2):
    path = tmp_path / "unequal.dat"
    path.write_text(unequal_text)
    result = measure(path, f1=f1, f2=f2)
    assert result.gain_db == pytest.approx(UNEQUAL_ANSWER["gain_db"], abs=UNEQUAL_TOLERANCE_DB)
    assert result.iip3_dbm == pytest.approx(UNEQUAL_ANSWER["iip3_dbm"], abs=UNEQUAL_TOLERANCE_DB)
    assert result.pin_dbm == pytest.approx(UNEQUAL_ANSWER["pin_dbm"], abs=UNEQUAL_TOLERANCE_DB)
    assert unequal_misses(vars(result)) == []


def test_tone_plan():
    tones = twotone.plan(F_LO, F2, F1)
    assert (tones.f_low, tones.if_low, tones.im3) == pytest.approx((F1, 20e6, 10e6))
    with pytest.raises(MeasurementError, match="no two distinct IFs"):
        twotone.plan(F_LO, 2.47e9, 2.43e9)
    with pytest.raises(MeasurementError, match="falls on DC"):
        twotone.plan(F_LO, 2.47e9, 2.49e9)


# broken inputs

def test_truncated_file_fails(tmp_path, base_text):
    path = tmp_path / "short.dat"
    lines = base_text.splitlines(keepends=True)
    path.write_text("".join(lines[:125001]))
    with pytest.raises(MeasurementError, match="truncated"):
        measure(path)


def test_file_cut_inside_a_line_fails(tmp_path, base_text):
    path = tmp_path / "cut.dat"
    lines = base_text.splitlines(keepends=True)
    path.write_text("".join(lines[:70000]) + lines[70000][:20])
    with pytest.raises(MeasurementError, match="fields"):
        measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        measure(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path, base_text):
    path = tmp_path / "nocol.dat"
    path.write_text(base_text.replace("vsrc", "vout", 1))
    with pytest.raises(MeasurementError, match="'vsrc' missing"):
        measure(path)


@pytest.mark.parametrize("garbage", ["nan", "-inf", "1.0e-0x3", "overflow"])
def test_garbled_value_fails(tmp_path, base_text, garbage):
    lines = base_text.splitlines(keepends=True)
    fields = lines[60000].split()
    fields[2] = garbage
    lines[60000] = " ".join(fields) + "\n"
    path = tmp_path / "garbled.dat"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 60001"):
        measure(path)


def test_non_coherent_window_fails(base_file):
    with pytest.raises(MeasurementError, match="not coherent"):
        measure(base_file, window=99.5e-9)


# trim

@pytest.fixture
def trim_files(tmp_path, base_text, low_text):
    chosen = tmp_path / "trim_chosen.dat"
    off = tmp_path / "trim_off.dat"
    chosen.write_text(base_text)
    off.write_text(low_text)
    return chosen, off


def test_trim_gain(trim_files):
    chosen, off = trim_files
    known = expected_iip3_dbm(cubic_for(0.5)) - expected_iip3_dbm(cubic_for(0.25))
    iip3_chosen, iip3_off, gain = trim.measure(chosen, off, F_LO, F1, F2, START, WINDOW)
    assert gain == pytest.approx(known, abs=TOLERANCE_DB)
    assert gain == pytest.approx(iip3_chosen - iip3_off)

    _, _, reversed_gain = trim.measure(off, chosen, F_LO, F1, F2, START, WINDOW)
    assert reversed_gain == pytest.approx(-known, abs=TOLERANCE_DB)


# command line

def test_cli_prints_figures(base_file, run_tool, parse_figures):
    done = run_tool("twotone", *TONES, "--dir", base_file.parent, base_file.name)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("gain_db = ")
    assert lines[1].startswith("iip3_dbm = ")
    values = parse_figures(done.stdout)
    assert set(values) == {"gain_db", "iip3_dbm", "im3_dbc", "pin_dbm"}
    assert values["gain_db"] == pytest.approx(20 * math.log10(A1), abs=TOLERANCE_DB)
    assert values["iip3_dbm"] == pytest.approx(expected_iip3_dbm(cubic_for(0.5)), abs=TOLERANCE_DB)
    assert values["iip3_dbm"] == pytest.approx(values["pin_dbm"] + values["im3_dbc"] / 2, abs=1e-3)


def test_cli_reads_signoff_dir(base_file, run_tool, parse_figures):
    done = run_tool("twotone", *TONES, base_file.name, env={"SIGNOFF_DIR": str(base_file.parent)})
    assert done.returncode == 0, done.stderr
    assert "iip3_dbm" in parse_figures(done.stdout)


def test_cli_without_folder_fails(base_file, run_tool):
    done = run_tool("twotone", *TONES, base_file.name)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "SIGNOFF_DIR" in done.stderr


def test_cli_truncated_file_fails(tmp_path, base_text, run_tool):
    path = tmp_path / "twotone.dat"
    path.write_text("".join(base_text.splitlines(keepends=True)[:100001]))
    done = run_tool("twotone", *TONES, "--dir", tmp_path, path.name)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "twotone.dat" in done.stderr and "truncated" in done.stderr


def test_cli_missing_file_fails(tmp_path, run_tool):
    done = run_tool("twotone", *TONES, "--dir", tmp_path, "twotone.dat")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "twotone.dat" in done.stderr


def test_cli_trim(trim_files, run_tool, parse_figures):
    chosen, off = trim_files
    known = expected_iip3_dbm(cubic_for(0.5)) - expected_iip3_dbm(cubic_for(0.25))
    done = run_tool("trim", *TONES, "--dir", chosen.parent, chosen.name, off.name)
    assert done.returncode == 0, done.stderr
    values = parse_figures(done.stdout)
    assert list(values) == ["iip3_chosen_dbm", "iip3_off_dbm", "iip3_gain_db"]
    assert values["iip3_gain_db"] == pytest.approx(known, abs=TOLERANCE_DB)

    done = run_tool("trim", *TONES, "--dir", chosen.parent, off.name, chosen.name)
    assert parse_figures(done.stdout)["iip3_gain_db"] == pytest.approx(-known, abs=TOLERANCE_DB)


def test_cli_trim_missing_file_prints_nothing(trim_files, run_tool):
    chosen, _ = trim_files
    done = run_tool("trim", *TONES, "--dir", chosen.parent, chosen.name, "absent.dat")
    assert done.returncode == 2
    assert done.stdout == ""
    assert "absent.dat" in done.stderr
