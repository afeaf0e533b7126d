"""Real-number mixer model in Icarus against closed forms of its own equations."""

import math
import subprocess

import numpy as np
import pytest

from meas import model_sim, twotone, waveform
from meas.model_sim import SimulationError

F_LO = 2.45e9
START = 30e-9
WINDOW = 100e-9
STOP = START + WINDOW
H_IN = 0.5

NOMINAL = {
    "DT": 25e-12, "VDD": 1.8, "TRIM_FIT": 4,
    "H_G_P": 0.876, "H_G_N": 0.876, "G1_P": 19.6e-3, "G1_N": 19.6e-3,
    "A2_P": 0.0, "A2_N": 0.0, "A3_P": 0.0, "A3_N": 0.0,
    "G_SW": 0.55, "PHI_SW": 0.0, "K3": 0.0, "K5": 0.0, "EPS_P": 0.0, "EPS_N": 0.0,
    "I_Q_P": 0.78e-3, "I_Q_N": 0.78e-3, "R_IF_P": 640.0, "R_IF_N": 640.0, "C_IF": 2.3e-12,
}

# the gain terms moved off nominal, to catch one that only works by coincidence
OFFSET = {
    **NOMINAL, "DT": 20e-12, "H_G_P": 0.8, "H_G_N": 0.8, "G1_P": 25e-3, "G1_N": 25e-3, "G_SW": 0.48,
    "PHI_SW": 0.7, "I_Q_P": 1.1e-3, "I_Q_N": 1.1e-3, "R_IF_P": 800.0, "R_IF_N": 800.0,
    "C_IF": 3.1e-12,
}


def single_ended(params, frequency):
    """Magnitude of one IF output's R-C, as the model's current sees it."""
    resistance = params["R_IF_P"]
    return resistance / abs(1 + 2j * math.pi * frequency * resistance * params["C_IF"])


def side_current(params, pins):
    """Peak signal current of one side for a differential pin amplitude."""
    return params["G1_P"] * params["H_G_P"] * pins / 2.0


def measure(path, columns, name, frequency, start=START, window=WINDOW):
    wave = waveform.load(path, columns)
    return waveform.tone_amplitude(wave, name, frequency, start, window)


def db(ratio):
    return 20.0 * math.log10(ratio)


# Conversion gain. Each gate sees half the differential pin voltage, so each
# side carries i = G1 H_G vrf / 2 with opposite signs. The IF difference
# current is m (j_p - j_n) = 2 G_SW cos(theta) G1 H_G vrf, whose difference
# tone is G_SW G1 H_G times the RF amplitude. Each output turns its own current
# into a voltage through the single-ended R_IF || C_IF, so the gain is
# H_G G1 G_SW R_IF / |1 + j w R_IF C_IF|. Against the differential impedance
# Z = 2 R_IF / (1 + j w R_IF C_IF) this is H_G G1 G_SW |Z| / 2.
@pytest.mark.parametrize("params", [NOMINAL, OFFSET], ids=["nominal", "offset"])
def test_gain_matches_closed_form(tmp_path, params):
    dump = model_sim.run_pins(
        params, tmp_path, F1=F_LO + 20e6, A1=0.02, A2=0.0, H_IN=H_IN, T_STOP=STOP,
    )
    wanted = measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6)
    pins = measure(dump, model_sim.PIN_COLUMNS, "vrf", F_LO + 20e6)

    expected = params["H_G_P"] * params["G1_P"] * params["G_SW"] * single_ended(params, 20e6)
    assert abs(db(wanted / pins / expected)) < 0.05


# Third order. With A2, A3 and EPS at zero, j = i + K3 i^3 is exactly cubic,
# so for side tones c1 and c2 the product at 2 f1 - f2 is 3/4 K3 c1^2 c2 and
# the wanted tone is c1 (1 + K3 (3/4 c1^2 + 3/2 c2^2)). Both sides are odd
# images of each other, so each reaches the IF like the gain above, as
# 2 G_SW |Z_se| times its side amplitude. Nothing of second order lands on
# the 10 MHz product because A2 and EPS are zero.
K3 = -1.0e5
EMF = 0.05


def third_order_run(tmp_path, params):
    return model_sim.run_pins(
        params, tmp_path, F1=F_LO + 20e6, A1=EMF, PH1=30.0, F2=F_LO + 30e6, A2=EMF, PH2=-50.0,
        H_IN=H_IN, T_STOP=STOP, T_WRITE=START,
    )


@pytest.mark.parametrize("k3", [K3, -3.0 * K3], ids=["compressive", "expansive"])
def test_third_order_product_matches_describing_function(tmp_path, k3):
    params = {**NOMINAL, "K3": k3}
    dump = third_order_run(tmp_path, params)

    side = side_current(params, H_IN * EMF)
    scale = 2.0 * params["G_SW"]
    product = scale * single_ended(params, 10e6) * 0.75 * abs(k3) * side**3
    wanted = scale * single_ended(params, 20e6) * side * abs(1.0 + k3 * 2.25 * side**2)

    assert abs(db(measure(dump, model_sim.PIN_COLUMNS, "vif", 10e6) / product)) < 0.2
    assert abs(db(measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6) / wanted)) < 0.05

    # the transistor benches' two-tone measurement reads the model's dump alike
    result = twotone.measure(dump, F_LO, F_LO + 20e6, F_LO + 30e6, START, WINDOW)
    available = twotone.available_power_dbm(EMF)
    assert abs(result.iip3_dbm - (available + db(wanted / product) / 2.0)) < 0.1


# Second order. The baseband part of each side's current, G1 A2 u1 u2 at
# f2 - f1 with u = H_G vrf / 2 per tone, reaches the IF through the mean of
# its pair's switching function. The IF difference current at 7 MHz is
# therefore (EPS_P G1_P A2_P - EPS_N G1_N A2_N) u1 u2, seen by the single-ended
# R_IF || C_IF. The window is 1 us, so that 20, 27 and 7 MHz are all coherent.
SECOND_WINDOW = 1e-6
EMF_1 = 0.04
EMF_2 = 0.03


def second_order_run(tmp_path, params):
    return model_sim.run_pins(
        params, tmp_path, F1=F_LO + 20e6, A1=EMF_1, PH1=10.0, F2=F_LO + 27e6, A2=EMF_2, PH2=75.0,
        H_IN=H_IN, T_STOP=START + SECOND_WINDOW, T_WRITE=START,
    )


def second_order_product(params):
    gate_1 = params["H_G_P"] * H_IN * EMF_1 / 2.0
    gate_2 = params["H_G_P"] * H_IN * EMF_2 / 2.0
    current = (
        params["EPS_P"] * params["G1_P"] * params["A2_P"]
        - params["EPS_N"] * params["G1_N"] * params["A2_N"]
    )
    return abs(current) * gate_1 * gate_2 * single_ended(params, 7e6)


@pytest.mark.parametrize(
    "mismatch",
    [
        {"A2_P": 3.0, "A2_N": 3.0, "EPS_P": 0.04, "EPS_N": -0.02},
        {"A2_P": 4.0, "A2_N": 1.0, "EPS_P": 0.05, "EPS_N": 0.05},
        {"A2_P": 1.0, "A2_N": 4.0, "EPS_P": 0.05, "EPS_N": 0.05},
    ],
    ids=["switching", "transconductor", "transconductor_swapped"],
)
def test_second_order_product_matches_closed_form(tmp_path, mismatch):
    params = {**NOMINAL, **mismatch}
    dump = second_order_run(tmp_path, params)
    product = measure(dump, model_sim.PIN_COLUMNS, "vif", 7e6, START, SECOND_WINDOW)
    assert abs(db(product / second_order_product(params))) < 0.5


def test_matched_sides_give_no_second_order_product(tmp_path):
    params = {
        **NOMINAL, "A2_P": 3.0, "A2_N": 3.0, "A3_P": -20.0, "A3_N": -20.0,
        "EPS_P": 0.05, "EPS_N": 0.05, "K3": K3,
    }
    dump = second_order_run(tmp_path, params)
    product = measure(dump, model_sim.PIN_COLUMNS, "vif", 7e6, START, SECOND_WINDOW)
    for frequency in (20e6, 27e6):
        wanted = measure(dump, model_sim.PIN_COLUMNS, "vif", frequency, START, SECOND_WINDOW)
        assert db(wanted / product) > 80.0


# Quad side alone. Injecting +-I_INJ into the two sides gives an IF difference
# current of 2 G_SW I_INJ at the difference tone, which the single-ended
# network turns into G_SW |Z| I_INJ with the differential Z = 2 R_IF || C_IF.
# At a large current the describing function of j = i + K3 i^3 + K5 i^5
# scales this by 1 + 3/4 K3 I^2 + 5/8 K5 I^4.
@pytest.mark.parametrize("params", [NOMINAL, OFFSET], ids=["nominal", "offset"])
def test_quad_side_switching_gain(tmp_path, params):
    params = {**params, "K3": K3, "K5": 2.0e10}
    dump = model_sim.run_quad(params, tmp_path, F_INJ=F_LO + 20e6, I_INJ=10e-6, T_STOP=STOP)
    ratio = measure(dump, model_sim.QUAD_COLUMNS, "vif", 20e6) / measure(
        dump, model_sim.QUAD_COLUMNS, "iinj", F_LO + 20e6
    )
    assert abs(db(ratio / (params["G_SW"] * 2.0 * single_ended(params, 20e6)))) < 0.05


def test_quad_side_compression(tmp_path):
    # a quad current above the swing keeps the sides from cutting off
    current = 1.0e-3
    params = {**NOMINAL, "K3": K3, "K5": 2.0e10, "I_Q_P": 2.0e-3, "I_Q_N": 2.0e-3}
    dump = model_sim.run_quad(params, tmp_path, F_INJ=F_LO + 20e6, I_INJ=current, T_STOP=STOP)
    ratio = measure(dump, model_sim.QUAD_COLUMNS, "vif", 20e6) / current

    describing = 1.0 + 0.75 * K3 * current**2 + 0.625 * params["K5"] * current**4
    expected = params["G_SW"] * 2.0 * single_ended(params, 20e6) * describing
    assert abs(db(ratio / expected)) < 0.05
    assert abs(db(describing)) > 0.5


# trim
def test_unfitted_trim_code_gives_nan_and_raises(tmp_path):
    with pytest.raises(SimulationError) as caught:
        model_sim.run_pins(NOMINAL, tmp_path, F1=F_LO + 20e6, TRIM=5, T_STOP=1e-9)
    assert "trim code 5 differs from the fitted code 4" in str(caught.value)

    vif = np.loadtxt(tmp_path / "tb_pins.dat", skiprows=1, ndmin=2)[:, 1]
    assert np.isnan(vif).all()


TRIM_BENCH = """
`timescale 1s/1fs
module tb_trim;
  real rf_p = 0.0, rf_n = 0.0, if_p, if_n;
  logic lo_p = 1'b0, lo_n = 1'b1;
  logic [2:0] trim = 3'd4;
  gunradar_mixer dut (.rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .trim(trim),
                      .if_p(if_p), .if_n(if_n));
  always #(204e-12) begin lo_p = ~lo_p; lo_n = ~lo_n; end
  initial begin
    #(1e-9) $display("before %g", if_p);
    trim = 3'd6;
    #(1e-9) $display("during %g", if_p);
    trim = 3'd2;
    #(1e-9) $display("during %g", if_p);
    trim = 3'd4;
    #(1e-9) $display("after %g", if_p);
    $finish;
  end
endmodule
"""


def test_trim_code_returning_to_the_fitted_one_restores_the_outputs(tmp_path):
    bench = tmp_path / "tb_trim.sv"
    bench.write_text(TRIM_BENCH)
    program = tmp_path / "tb_trim.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), "-s", "tb_trim",
         str(model_sim.MODEL / "gunradar_mixer.sv"), str(bench)],
        check=True, capture_output=True,
    )
    log = subprocess.run(
        ["vvp", "-n", str(program)], check=True, capture_output=True, text=True
    ).stdout

    values = {}
    for line in log.splitlines():
        label, _, value = line.partition(" ")
        if label in ("before", "during", "after"):
            values.setdefault(label, []).append(float(value))
    assert all(math.isfinite(value) for value in values["before"] + values["after"])
    assert all(math.isnan(value) for value in values["during"])
    assert len(values["during"]) == 2
    assert abs(values["after"][0] - values["before"][0]) < 1e-6

    # one message for each unfitted code applied, none on the return
    messages = [line for line in log.splitlines() if line.startswith("ERROR")]
    assert len(messages) == 2
    assert "trim code 6 differs from the fitted code 4" in messages[0]
    assert "trim code 2 differs from the fitted code 4" in messages[1]


# failed runs
def test_unknown_parameter_fails_the_compile(tmp_path):
    with pytest.raises(SimulationError) as caught:
        model_sim.run_pins({**NOMINAL, "G1": 19.6e-3}, tmp_path, T_STOP=1e-9)
    assert "iverilog failed" in str(caught.value)
    assert "G1" in caught.value.log


def test_unknown_stimulus_fails_the_compile_of_the_quad_bench(tmp_path):
    with pytest.raises(SimulationError):
        model_sim.run_quad(NOMINAL, tmp_path, F1=F_LO, T_STOP=1e-9)


def test_nan_at_the_fitted_trim_code_raises(tmp_path):
    # a gate swing this large overflows the cubic, and inf - inf reaches vif
    params = {**NOMINAL, "H_G_P": 1e300, "A3_P": 1.0, "A3_N": 1.0}
    with pytest.raises(SimulationError) as caught:
        model_sim.run_pins(params, tmp_path, F1=F_LO + 20e6, T_STOP=1e-9)
    assert "not finite" in str(caught.value)


def test_non_finite_parameter_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        model_sim.run_pins({**NOMINAL, "K3": float("nan")}, tmp_path, T_STOP=1e-9)


def test_step_off_the_femtosecond_grid_is_refused(tmp_path):
    with pytest.raises(SimulationError) as caught:
        model_sim.run_pins({**NOMINAL, "DT": 25.0004e-12}, tmp_path, T_STOP=1e-9)
    assert "femtoseconds" in str(caught.value)


# Past the polynomial's turning point the signal current is held at the turn,
# and a side whose current would reverse is cut off, so a drive far beyond the
# quad current gives a bounded IF tone. With K5 = 0 the turn is 1/sqrt(-3 K3).
def test_quad_side_holds_past_the_turn(tmp_path):
    params = {**NOMINAL, "K3": -3.0e4, "K5": 0.0}
    turn = (1.0 / (3.0e4 * 3.0)) ** 0.5
    tones = []
    for current in (2.0 * turn, 20.0 * turn):
        dump = model_sim.run_quad(params, tmp_path, F_INJ=F_LO + 20e6, I_INJ=current, T_STOP=STOP)
        tones.append(measure(dump, model_sim.QUAD_COLUMNS, "vif", 20e6))
    peak = turn * (1.0 - 3.0e4 * turn**2) + params["I_Q_P"]
    bound = 2.0 * params["G_SW"] * 2.0 * single_ended(params, 20e6) * peak
    assert max(tones) < bound
    assert abs(db(tones[1] / tones[0])) < 3.0
