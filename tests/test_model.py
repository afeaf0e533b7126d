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


# Pins to gates. Each pin reaches its gate through the coupling capacitor and the gate bias
# resistor, so the model blocks DC as they do. FITTED is a set like the one that the model bench
# fits at tt, polynomial, quad-side terms and held state included.
FITTED = {
    **NOMINAL, "H_G_P": 0.876, "H_G_N": 0.876, "G1_P": 19.55e-3, "G1_N": 19.56e-3,
    "A2_P": 2.376, "A2_N": 2.378, "A3_P": -0.945, "A3_N": -0.934, "F_HP_P": 7.5e6, "F_HP_N": 7.5e6,
    "V_FIT": 0.06, "G_SW": 0.525, "PHI_SW": -2.33, "K3": -3.33e4, "K5": -1.76e10,
    "EPS_P": 0.001, "EPS_N": 0.001, "I_Q_P": 0.888e-3, "I_Q_N": 0.888e-3,
    "R_IF_P": 583.0, "R_IF_N": 583.0, "C_IF": 2.08e-12,
    "HELD_HIGH_P": 0.999, "HELD_HIGH_N": 0.999, "HELD_LOW_P": -0.999, "HELD_LOW_N": -0.999,
}
A_TONE = math.sqrt(8 * 100 * 1e-3 * 10 ** (-25 / 10))

# ten time constants of a 7.5 MHz corner after time 0
SETTLED = 250e-9


def mean(path, name, start, window):
    wave = waveform.load(path, model_sim.PIN_COLUMNS)
    first, count = wave.window(start, window)
    return float(np.mean(wave.column(name)[first:first + count]))


def edge_current(params):
    """Side current at the edge of the fitted gate range."""
    gate = params["V_FIT"]
    return params["G1_P"] * gate * (1 + gate * (params["A2_P"] + params["A3_P"] * gate))


# The review's case: 0.9 V of common mode on both pins with a -25 dBm tone, which the
# transistors' IF outputs do not notice.
def test_common_mode_on_the_pins_leaves_the_outputs(tmp_path):
    dumps = {}
    for level in (0.0, 0.9):
        dumps[level] = model_sim.run_pins(
            FITTED, tmp_path / str(level), F1=F_LO + 20e6, A1=A_TONE, A2=0.0, H_IN=0.5, V_CM=level,
            T_STOP=SETTLED + WINDOW,
        )
    levels = {level: mean(dump, "vcm", SETTLED, WINDOW) for level, dump in dumps.items()}
    tones = {level: measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6, SETTLED, WINDOW)
             for level, dump in dumps.items()}
    assert abs(levels[0.9] - levels[0.0]) < 0.5e-3
    assert abs(db(tones[0.9] / tones[0.0])) < 0.01

    # while the capacitors charge, the gates go no further than the fitted range
    lowest = waveform.load(dumps[0.9], model_sim.PIN_COLUMNS).column("vcm").min()
    assert lowest > FITTED["VDD"] - FITTED["R_IF_P"] * (FITTED["I_Q_P"] + edge_current(FITTED))


# A common-mode step reaches both outputs alike and decays with the corner's time constant. The
# IF network's own R-C (1.5 ns) lags the decay, which scales it by tau / (tau - R C).
def test_common_mode_step_decays_with_the_corner(tmp_path):
    params = {**NOMINAL, "F_HP_P": 6e6, "F_HP_N": 6e6}
    step, at = 5e-3, 50e-9
    dump = model_sim.run_pins(params, tmp_path, A1=0.0, A2=0.0, V_CM=step, T_CM=at, T_STOP=200e-9)
    wave = waveform.load(dump, model_sim.PIN_COLUMNS)
    before = mean(dump, "vcm", 40e-9, 10e-9)

    tau = 1 / (2 * math.pi * params["F_HP_P"])
    lag = tau / (tau - params["R_IF_P"] * params["C_IF"])
    start = params["R_IF_P"] * params["G1_P"] * params["H_G_P"] * step * lag
    for moment in (70e-9, 100e-9, 130e-9):
        index = int(round(moment / params["DT"]))
        moved = before - wave.column("vcm")[index]
        assert moved == pytest.approx(start * math.exp(-(moment - at) / tau), rel=0.01)


def test_gate_is_held_to_the_fitted_range(tmp_path):
    params = {**NOMINAL, "A2_P": 2.4, "A2_N": 2.4, "A3_P": -0.9, "A3_N": -0.9, "V_FIT": 0.05}
    dump = model_sim.run_pins(params, tmp_path, A1=0.0, A2=0.0, V_CM=0.9, T_CM=50e-9, T_STOP=400e-9)
    lowest = waveform.load(dump, model_sim.PIN_COLUMNS).column("vcm").min()
    floor = params["VDD"] - params["R_IF_P"] * (params["I_Q_P"] + edge_current(params))
    assert floor - 1e-6 < lowest < floor + 0.1 * params["R_IF_P"] * edge_current(params)
    assert abs(mean(dump, "vcm", 350e-9, 50e-9) - mean(dump, "vcm", 0.0, 50e-9)) < 1e-3


# With the LO never started the quad rests with lo_p low, so side p reaches if_n and side n
# reaches if_p: vif = -R_IF (side_p m_p - side_n m_n) through each output's R-C. A tone on the
# pins then shows the high-pass directly. The window starts late, so that the transient of the
# tone's start through the 6 MHz corner has died away.
HELD = {**NOMINAL, "F_HP_P": 6e6, "F_HP_N": 6e6, "HELD_LOW_P": -0.9, "HELD_LOW_N": -0.9}


@pytest.mark.parametrize("frequency", [1e6, 30e6])
def test_held_quad_passes_the_pins_through_the_high_pass(tmp_path, frequency):
    start, window = 300e-9, 1e-6
    dump = model_sim.run_pins(HELD, tmp_path, F1=frequency, A1=0.02, A2=0.0, H_IN=H_IN, T_LO_STOP=0.0,
                              T_STOP=start + window, T_WRITE=start)
    wanted = measure(dump, model_sim.PIN_COLUMNS, "vif", frequency, start, window)

    ratio = frequency / HELD["F_HP_P"]
    high_pass = ratio / math.sqrt(1 + ratio**2)
    expected = 0.9 * 2 * side_current(HELD, H_IN * 0.02) * high_pass * single_ended(HELD, frequency)
    assert abs(db(wanted / expected)) < 0.05


# LO control. The review's case: the LO held from 150 ns, where the transistors' quad rests in one
# state and converts nothing, so the 20 MHz tone from 200 to 300 ns must go.
def test_lo_held_converts_nothing(tmp_path):
    stimulus = {"F1": F_LO + 20e6, "A1": 0.02, "A2": 0.0, "H_IN": H_IN, "T_STOP": 300e-9}
    running = model_sim.run_pins(NOMINAL, tmp_path / "running", **stimulus)
    held = model_sim.run_pins(NOMINAL, tmp_path / "held", T_LO_STOP=150e-9, **stimulus)

    before = [measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6, START, WINDOW) for dump in (running, held)]
    assert before[1] == pytest.approx(before[0], rel=1e-9)
    after = [measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6, 200e-9, WINDOW) for dump in (running, held)]
    assert after[1] < 1e-3 * after[0]


# lo_p rises at 149.82 ns and falls at 150.02 ns, so the LO rests high after a stop at 150 ns and
# low after one at 150.1 ns. The outputs' DC then shows which side each of them carries:
# vif = -R_IF (I_Q_P m_p - I_Q_N m_n).
@pytest.mark.parametrize("stop, level", [(150.0e-9, "HIGH"), (150.1e-9, "LOW")], ids=["high", "low"])
def test_held_state_routes_each_side(tmp_path, stop, level):
    params = {**NOMINAL, "I_Q_P": 0.7e-3, "I_Q_N": 0.9e-3, "HELD_HIGH_P": 0.8, "HELD_HIGH_N": 0.6,
              "HELD_LOW_P": -0.7, "HELD_LOW_N": -0.5}
    dump = model_sim.run_pins(params, tmp_path, A1=0.0, A2=0.0, T_LO_STOP=stop, T_STOP=300e-9)
    expected = -params["R_IF_P"] * (params["I_Q_P"] * params[f"HELD_{level}_P"]
                                    - params["I_Q_N"] * params[f"HELD_{level}_N"])
    assert mean(dump, "vif", 200e-9, 100e-9) == pytest.approx(expected, abs=1e-6)


# The LO stops at 100 ns with lo_p low and runs again from 200 ns on the same grid of edges. From
# 200 ns the record must be the one of an LO that first starts there, because the stopped time
# is never taken for a period, and once the IF network has settled it must be the one of an LO
# that never stopped.
def test_lo_restart_resumes_conversion(tmp_path):
    stimulus = {"F1": F_LO + 20e6, "A1": 0.02, "A2": 0.0, "H_IN": H_IN, "T_STOP": 350e-9}
    running = waveform.load(model_sim.run_pins(NOMINAL, tmp_path / "running", **stimulus), ("vif",))
    late_start = waveform.load(model_sim.run_pins(NOMINAL, tmp_path / "late", T_LO_STOP=0.0,
                                                  T_LO_RESTART=200e-9, **stimulus), ("vif",))
    restarted = waveform.load(model_sim.run_pins(NOMINAL, tmp_path / "restarted", T_LO_STOP=100e-9,
                                                 T_LO_RESTART=200e-9, **stimulus), ("vif",))
    assert measure(restarted.path, model_sim.PIN_COLUMNS, "vif", 20e6, 150e-9, 50e-9) < 1e-3 * measure(
        running.path, model_sim.PIN_COLUMNS, "vif", 20e6, 150e-9, 50e-9)

    first, count = running.window(200e-9, 50e-9)
    assert np.abs(restarted.column("vif")[first:first + count]
                  - late_start.column("vif")[first:first + count]).max() < 1e-6
    first, count = running.window(250e-9, WINDOW)
    assert np.abs(restarted.column("vif")[first:first + count]
                  - running.column("vif")[first:first + count]).max() < 1e-6


LO_BENCH = """
`timescale 1s/1fs
module tb_lo;
  real rf_p = 0.0, rf_n = 0.0, if_p, if_n;
  logic lo_p, lo_n;
  logic [2:0] trim = 3'd4;
  gunradar_mixer dut (.rf_p(rf_p), .rf_n(rf_n), .lo_p(lo_p), .lo_n(lo_n), .trim(trim),
                      .if_p(if_p), .if_n(if_n));
  initial begin
    #(1e-9) $display("unknown %g", if_p);
    lo_p = 1'b0;
    lo_n = 1'b1;
    #(1e-9) $display("held %g", if_p);
    repeat (20) #(204e-12) begin lo_p = ~lo_p; lo_n = ~lo_n; end
    $display("running %g", if_p);
    $finish;
  end
endmodule
"""


def test_unknown_lo_level_gives_nan_until_driven(tmp_path):
    bench = tmp_path / "tb_lo.sv"
    bench.write_text(LO_BENCH)
    program = tmp_path / "tb_lo.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), "-s", "tb_lo",
         str(model_sim.MODEL / "gunradar_mixer.sv"), str(bench)],
        check=True, capture_output=True,
    )
    log = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    values = dict(line.split(" ", 1) for line in log.splitlines() if line.split(" ")[0] in
                  ("unknown", "held", "running"))
    assert math.isnan(float(values["unknown"]))
    assert math.isfinite(float(values["held"])) and math.isfinite(float(values["running"]))



# LO pins. The transistors need lo_n to be lo_p's complement: at tt with the extracted core, lo_n
# held at vdd left 7.2 dB of conversion gain and lo_n in phase with lo_p -24.7 dB, against 14.3 dB
# with a complementary LO. A sensor chip's simulation must therefore not convert normally with a
# miswired, stuck or floating lo_n. Each fault below starts at 20 ns with a 2.47 GHz tone of
# 0.01 V on each pin and must leave both outputs NaN, with one error message naming the pin, from
# one LO period and the skew allowance after it to the end of the record.
LO_STIMULUS = {"F1": F_LO + 20e6, "A1": 0.02, "A2": 0.0, "H_IN": 1.0, "T_STOP": 150e-9}
LO_FAULT_AT = 20e-9
LO_SKEW = 0.1 / F_LO


def run_lo(folder, **lo):
    """tb_pins under an LO condition: its rows as an array, and the error lines of its log."""
    try:
        model_sim.run_pins(NOMINAL, folder, **{**LO_STIMULUS, **lo})
        errors = []
    except SimulationError as error:
        errors = [line for line in error.log.splitlines() if line.startswith(("ERROR", "FATAL"))]
    rows = np.genfromtxt(folder / "tb_pins.dat", names=True)
    return rows, errors


def gain_from_the_pins(rows, start, window):
    """IF tone at 20 MHz over the pins' tone, from a dump's rows."""
    first = int(round(start / NOMINAL["DT"]))
    count = int(round(window / NOMINAL["DT"]))
    time = rows["time"][first:first + count]

    def amplitude(column, frequency):
        values = rows[column][first:first + count]
        return 2.0 * abs(np.mean(values * np.exp(-2j * math.pi * frequency * time)))

    return amplitude("vif", 20e6) / amplitude("vrf", F_LO + 20e6)


FAULT = {"T_LO_FAULT": LO_FAULT_AT}
APART = "lo_n has not been the complement of lo_p"


@pytest.mark.parametrize(
    "lo, cause",
    [
        ({**FAULT, "LO_N": "high"}, APART),
        ({**FAULT, "LO_N": "low"}, APART),
        ({**FAULT, "LO_N": "in_phase"}, APART),
        ({**FAULT, "LO_N": "x"}, "LO pin lo_n is x"),
        ({**FAULT, "LO_N": "z"}, "LO pin lo_n is z"),
        ({**FAULT, "LO_P": "x"}, "LO pin lo_p is x"),
        ({**FAULT, "LO_P": "x", "LO_N": "high"}, "LO pin lo_p is x"),
        # lo_n late on lo_p by more than the skew allowance, from the start
        ({"T_LO_FAULT": 0.0, "LO_N_DELAY": 2.5 * LO_SKEW}, APART),
        # the LO rests with lo_p high after a stop at 150 ns, and lo_n goes high too at 160 ns
        ({"T_LO_STOP": 150e-9, "T_LO_FAULT": 160e-9, "LO_N": "high", "T_STOP": 250e-9}, APART),
    ],
    ids=["lo_n_high", "lo_n_low", "lo_n_in_phase", "lo_n_x", "lo_n_z", "lo_p_x", "lo_p_x_lo_n_high",
         "lo_n_late", "stopped_both_high"],
)
def test_lo_pin_fault_gives_nan_and_an_error(tmp_path, lo, cause):
    rows, errors = run_lo(tmp_path, **lo)
    before = rows["vif"][rows["time"] < lo["T_LO_FAULT"]]
    after = rows["vif"][rows["time"] >= lo["T_LO_FAULT"] + 1.0 / F_LO + LO_SKEW]
    assert np.all(np.isfinite(before))
    assert len(after) > 0 and np.all(np.isnan(after))
    assert len(errors) == 1 and cause in errors[0] and "NaN" in errors[0]


# Once a fault on the LO pins ends and the LO runs on, complementary again, the model converts
# again: after one LO period and the skew allowance the outputs are finite, and the gain over the
# last 50 ns is the fitted one, as with a clean LO.
@pytest.mark.parametrize("lo", [{"LO_N": "high"}, {"LO_N": "x"}, {"LO_P": "x"}],
                         ids=["lo_n_high", "lo_n_x", "lo_p_x"])
def test_lo_pin_fault_ends_when_the_pins_are_mended(tmp_path, lo):
    mend = 40e-9
    rows, errors = run_lo(tmp_path, **FAULT, T_LO_MEND=mend, **lo)
    assert len(errors) == 1
    during = rows["vif"][(rows["time"] >= LO_FAULT_AT + 1.0 / F_LO + LO_SKEW) & (rows["time"] < mend)]
    after = rows["vif"][rows["time"] >= mend + 1.0 / F_LO + LO_SKEW]
    assert len(during) > 0 and np.all(np.isnan(during))
    assert len(after) > 0 and np.all(np.isfinite(after))
    expected = NOMINAL["H_G_P"] * NOMINAL["G1_P"] * NOMINAL["G_SW"] * single_ended(NOMINAL, 20e6)
    assert abs(db(gain_from_the_pins(rows, 100e-9, 50e-9) / expected)) < 0.05


# The complementary LO keeps the fitted gain, also with lo_n a little late on lo_p.
@pytest.mark.parametrize("delay", [0.0, 0.5 * LO_SKEW], ids=["aligned", "skewed"])
def test_complementary_lo_keeps_the_gain(tmp_path, delay):
    rows, errors = run_lo(tmp_path, LO_N_DELAY=delay)
    assert errors == [] and np.all(np.isfinite(rows["vif"]))
    expected = NOMINAL["H_G_P"] * NOMINAL["G1_P"] * NOMINAL["G_SW"] * single_ended(NOMINAL, 20e6)
    assert abs(db(gain_from_the_pins(rows, 100e-9, 50e-9) / expected)) < 0.05


# trim
# Code 0 has its own fitted transconductor terms, and a code that was not fitted takes each term
# in proportion to its aux current, code / TRIM_FIT of the way from code 0 to the fitted code.
CODE_OFF = {**NOMINAL, "H_G_OFF_P": 0.85, "H_G_OFF_N": 0.85, "G1_OFF_P": 16.0e-3, "G1_OFF_N": 16.0e-3}


def blended(params, name, code):
    weight = code / params["TRIM_FIT"]
    return params[f"{name}_OFF_P"] + weight * (params[f"{name}_P"] - params[f"{name}_OFF_P"])


@pytest.mark.parametrize("code", [0, 2, 4, 7])
def test_gain_follows_the_trim_code(tmp_path, code):
    dump = model_sim.run_pins(
        CODE_OFF, tmp_path, F1=F_LO + 20e6, A1=0.02, A2=0.0, H_IN=H_IN, T_STOP=STOP, TRIM=code,
    )
    wanted = measure(dump, model_sim.PIN_COLUMNS, "vif", 20e6)
    pins = measure(dump, model_sim.PIN_COLUMNS, "vrf", F_LO + 20e6)

    expected = (blended(CODE_OFF, "H_G", code) * blended(CODE_OFF, "G1", code)
                * CODE_OFF["G_SW"] * single_ended(CODE_OFF, 20e6))
    assert abs(db(wanted / pins / expected)) < 0.05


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
    trim = 3'bx10;
    #(1e-9) $display("unknown %g", if_p);
    trim = 3'b0z1;
    #(1e-9) $display("unknown %g", if_p);
    trim = 3'd0;
    #(1e-9) $display("known %g", if_p);
    trim = 3'd6;
    #(1e-9) $display("known %g", if_p);
    trim = 3'd4;
    #(1e-9) $display("after %g", if_p);
    $finish;
  end
endmodule
"""


def test_unknown_trim_code_gives_nan_and_the_known_codes_return(tmp_path):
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
        if label in ("before", "unknown", "known", "after"):
            values.setdefault(label, []).append(float(value))
    assert len(values["unknown"]) == 2 and len(values["known"]) == 2
    assert all(math.isnan(value) for value in values["unknown"])
    assert all(math.isfinite(value) for value in values["before"] + values["known"] + values["after"])
    assert abs(values["after"][0] - values["before"][0]) < 1e-6

    # an error for each unknown code, a warning for the code that was not fitted, nothing for 0
    errors = [line for line in log.splitlines() if line.startswith("ERROR")]
    warnings = [line for line in log.splitlines() if line.startswith("WARNING")]
    assert len(errors) == 2
    assert "trim code x10 is unknown" in errors[0]
    assert "trim code 0z1 is unknown" in errors[1]
    assert len(warnings) == 1 and "trim code 6 is not fitted" in warnings[0]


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
    # a transconductance this large overflows both IF states, and inf - inf reaches vif
    params = {**NOMINAL, "G1_P": 1e308, "G1_N": 1e308}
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
