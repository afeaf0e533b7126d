"""Fitting steps of the model bench on synthetic block runs."""

import math

import numpy as np
import pytest

from conftest import format_dump
from meas import model_fit, model_iip3, model_records
from meas.waveform import MeasurementError

HEADER = """* tt
.param MC_MM_SWITCH=0
.include models.spice
.option seed=1
.temp 27
"""


def test_mismatch_header_sets_switch_and_seed():
    text = model_fit.header_with_mismatch(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17" in text
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_without_seed_line_fails():
    with pytest.raises(MeasurementError):
        model_fit.header_with_mismatch(HEADER.replace(".option seed=1\n", ""), 3)


def sweep_file(path, g1, a2, a3):
    drive = np.arange(-0.06, 0.0601, 0.005)
    sides = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        gate = sign * drive
        sides[side] = g1 * (gate + a2 * gate**2 + a3 * gate**3)
    names = ["v-sweep", "sink_p", "sink_n"]
    header = "".join(f" {name:<15}" for name in names)
    rows = [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack([drive, sides["p"], sides["n"]])]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_transconductor_curve_recovers_polynomial(tmp_path):
    path = tmp_path / "transconductor.dat"
    sweep_file(path, 0.02, 2.4, -0.9)
    curve = model_fit.transconductor_curve(path)
    for side in ("p", "n"):
        g1, a2, a3 = curve[side]
        assert g1 == pytest.approx(0.02, rel=1e-6)
        assert a2 == pytest.approx(2.4, rel=1e-4)
        assert a3 == pytest.approx(-0.9, rel=1e-3)


def test_transconductor_curve_refuses_no_gain(tmp_path):
    path = tmp_path / "transconductor.dat"
    sweep_file(path, -0.02, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        model_fit.transconductor_curve(path)


def test_gate_range_is_the_sweep_on_both_sides(tmp_path):
    path = tmp_path / "transconductor.dat"
    sweep_file(path, 0.02, 2.4, -0.9)
    assert model_fit.gate_range(path) == pytest.approx(0.06, abs=1e-6)

    # an asymmetric sweep reaches no further than its shorter side on one of the gates
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    assert model_fit.gate_range(path) == pytest.approx(0.045, abs=1e-6)


def test_high_pass_corner_from_one_low_point():
    corner, frequency = 7.5e6, 1e6
    ratio = (frequency / corner) / math.sqrt(1 + (frequency / corner) ** 2)
    assert model_fit.high_pass_corner(ratio, frequency) == pytest.approx(corner, rel=1e-9)
    for ratio in (0.0, 1.0, 1.2, float("nan")):
        with pytest.raises(MeasurementError):
            model_fit.high_pass_corner(ratio, frequency)


HELD_DROPS = {"high_tp_p": 5.67e-3, "high_tp_n": 2.5e-6, "high_tn_p": 1.0e-6, "high_tn_n": 5.60e-3,
              "low_tp_p": 3.0e-6, "low_tp_n": 5.66e-3, "low_tn_p": 5.61e-3, "low_tn_n": 2.0e-6}


def test_held_state_follows_the_output_that_carries_each_side():
    states = model_fit.held_state(HELD_DROPS)
    assert states["HELD_HIGH_P"] == pytest.approx((5.67e-3 - 2.5e-6) / (5.67e-3 + 2.5e-6))
    assert states["HELD_HIGH_N"] == pytest.approx((5.60e-3 - 1.0e-6) / (5.60e-3 + 1.0e-6))
    assert states["HELD_LOW_P"] == pytest.approx((3.0e-6 - 5.66e-3) / (3.0e-6 + 5.66e-3))
    assert states["HELD_LOW_N"] == pytest.approx((2.0e-6 - 5.61e-3) / (2.0e-6 + 5.61e-3))

    # swapped outputs swap the signs
    swapped = {name[:-1] + {"p": "n", "n": "p"}[name[-1]]: value for name, value in HELD_DROPS.items()}
    assert model_fit.held_state(swapped)["HELD_HIGH_P"] == pytest.approx(-states["HELD_HIGH_P"])
    with pytest.raises(MeasurementError):
        model_fit.held_state(dict(HELD_DROPS, low_tn_p=0.0, low_tn_n=0.0))
    with pytest.raises(KeyError):
        model_fit.held_state({name: value for name, value in HELD_DROPS.items() if name != "high_tp_n"})


INSTANCE = """* instance
.param trim_code = 4
.param trim0_level = {vdd*(trim_code - 2*floor(trim_code/2))}
"""


def test_instance_takes_another_trim_code():
    text = model_fit.instance_with_trim(INSTANCE, 0)
    assert ".param trim_code = 0" in text and "trim_code = 4" not in text
    assert "trim0_level" in text
    for broken in (INSTANCE.replace(".param trim_code = 4\n", ""), INSTANCE + ".param trim_code = 5\n"):
        with pytest.raises(MeasurementError):
            model_fit.instance_with_trim(broken, 0)


BLOCK = {"r_p": 610.0, "r_n": 610.0, "lo_duty": 0.5, "gate_slope": 9.3e10, "lo_period": 4.08e-10,
         "pair_p": 0.0, "pair_n": 0.0, "pair_p_split": -6.1, "pair_n_split": 6.1}


def test_balanced_pairs_give_no_offset():
    offsets = model_fit.pair_offsets(BLOCK)
    assert offsets["p"] == pytest.approx(0.0, abs=1e-12)
    assert offsets["n"] == pytest.approx(0.0, abs=1e-12)


def test_pair_offset_follows_its_share_and_the_lo_duty():
    # a p pair that takes 0.5 % more of tp at equal gates moves its crossings by share/slope
    block = dict(BLOCK, pair_p=-0.005 * 610.0, lo_duty=0.501)
    offsets = model_fit.pair_offsets(block)
    slope = (6.1 / 610.0 - 0.005) / 2e-3
    expected = 0.002 + 4.0 * (0.005 / slope) / (9.3e10 * 4.08e-10)
    assert offsets["p"] == pytest.approx(expected, rel=1e-6)
    assert offsets["n"] == pytest.approx(0.002, rel=1e-6)


def test_pair_that_does_not_switch_is_refused():
    with pytest.raises(MeasurementError):
        model_fit.pair_offsets(dict(BLOCK, pair_p_split=0.0))


def test_compression_solves_three_levels():
    levels = (2e-4, 4e-4, 8e-4)
    g0, k3, k5 = 0.52, -3e4, -1e10
    gains = [g0 * (1 + 0.75 * k3 * i**2 + 0.625 * k5 * i**4) for i in levels]
    assert model_fit.compression(levels, gains) == pytest.approx((g0, k3, k5), rel=1e-6)


def test_if_network_reads_r_and_c(tmp_path):
    resistance, capacitance, frequency = 580.0, 2.1e-12, model_fit.F_IF
    single = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    impedance = 2 * single
    time = np.arange(0, 80e-9, 5e-12)
    current = 10e-6 * np.sin(2 * math.pi * frequency * time)
    vif = np.abs(impedance) * 10e-6 * np.sin(2 * math.pi * frequency * time + np.angle(impedance))
    path = tmp_path / "zif.dat"
    path.write_text(format_dump(time, {"vif": vif, "v(if_p)": 1.28 + vif / 2, "v(if_n)": 1.28 - vif / 2}))
    _, r_fit, c_fit, levels = model_fit.if_network(path)
    assert r_fit == pytest.approx(resistance, rel=1e-3)
    assert c_fit == pytest.approx(capacitance, rel=1e-3)
    assert levels == pytest.approx([1.28, 1.28], abs=1e-6)
    assert current.max() > 0


def test_third_order_recovers_k3_and_its_sign():
    for k3 in (-3e4, 2e4):
        wanted, upper, product = model_iip3.polynomial_tones(2e-4, k3)
        fitted, shaped = model_iip3.third_order(2e-4, wanted, upper, product)
        assert fitted == pytest.approx(k3, rel=1e-6)
        assert shaped == pytest.approx(abs(wanted), rel=1e-9)


def test_compression_point_interpolates():
    levels = [-40, -20, -10, -5]
    gains = [14.0, 13.9, 13.4, 12.6]
    assert model_records.compression_point(levels, gains) == pytest.approx(-10 + 5 * 0.4 / 0.8)
    assert model_records.compression_point(levels[:2], gains[:2]) is None


# A cubic's describing function compresses as 1 - c A^2, so its gain falls 1 dB where
# c 10^(p/10) = 1 - 10^(-1/20). The 2.5 dB grid of the level table misses that by more than
# 0.1 dB, and the 0.25 dB search must land within 0.05 dB.
def test_compression_search_finds_p1db_on_the_fine_grid():
    p1db = -9.45
    c = (1 - 10 ** (-1 / 20)) / 10 ** (p1db / 10)

    def gain(level):
        return 14.0 + 20 * math.log10(1 - c * 10 ** (level / 10))

    levels = list(model_records.LEVELS)
    coarse = model_records.compression_point(levels, [gain(level) for level in levels])
    fine = model_records.compression_search(gain, levels[0], levels[-1])
    assert abs(coarse - p1db) > 0.1
    assert fine == pytest.approx(p1db, abs=0.05)

    # the search stops at the first grid point past the fall, and finds none without one
    asked = []
    model_records.compression_search(lambda level: asked.append(level) or gain(level), -40.0, -5.0)
    assert asked[-1] == pytest.approx(-9.25) and len(asked) == 124
    assert model_records.compression_search(lambda level: 14.0, -40.0, -5.0) is None


def test_parameter_file_needs_every_parameter(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("VDD = 1.8\nH_IN = 0.5\n")
    with pytest.raises(MeasurementError):
        model_records.read_parameters(path)
    path.write_text("VDD = np.float64(1.8)\n")
    with pytest.raises(MeasurementError):
        model_records.read_parameters(path)


def test_transistor_points_from_simulate_output(tmp_path):
    path = tmp_path / "one_tone.txt"
    path.write_text("# signoff sim runs/model.toml one_tone --corner tt\n"
                    "one_tone tt p_tone_dbm=-25.0: gain_db=14.3, fund_dbv=-17.7\n"
                    "one_tone tt p_tone_dbm=-10.0: gain_db=13.6, fund_dbv=-3.8\n"
                    "Not a sign-off. Schematic of input_network\n")
    assert model_records.transistor_points(path) == [(-25.0, 14.3, -17.7), (-10.0, 13.6, -3.8)]
    path.write_text("one_tone tt p_tone_dbm=-25.0: gain_db=oops, fund_dbv=-17.7\n"
                    "one_tone tt p_tone_dbm=-10.0: gain_db=13.6, fund_dbv=-3.8\n")
    with pytest.raises(MeasurementError):
        model_records.transistor_points(path)


def test_third_order_takes_the_in_phase_part():
    wanted, upper, product = model_iip3.polynomial_tones(2e-4, -3e4)
    turned = product * (1 + 0.3j)
    assert model_iip3.third_order(2e-4, wanted, upper, turned)[0] == pytest.approx(-3e4, rel=1e-6)
    magnitude = model_iip3.third_order(2e-4, wanted, upper, turned, in_phase=False)[0]
    assert magnitude == pytest.approx(-3e4 * abs(1 + 0.3j), rel=2e-3)
