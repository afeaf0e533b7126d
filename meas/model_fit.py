"""Fit of the real-number mixer model from block runs, and its comparison with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import waveform
from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^fit: (\S+) = (\S+)\s*$")


class FitError(MeasurementError):
    pass


def compose(title, header, cells, lo, fragment, params=None, vectors=None):
    """Deck text: corner header, cells, top level, the instance, the LO, then one fragment.

    params become .param lines for the netlist, vectors .csparam lines for the control block.
    """
    lines = [f"gunradar mixer model fit: {title}",
             f".include {header}",
             f".include {cells}",
             f".include {ROOT / 'netlist/gunradar_mixer.spice'}",
             f".include {ROOT / 'bench/instance.inc'}",
             f".include {ROOT / 'bench/supplies.inc'}",
             f".include {ROOT / 'bench' / lo}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name} = {value!r}")
    for name, value in (vectors or {}).items():
        lines.append(f".csparam {name} = {value!r}")
    lines += [f".include {ROOT / 'bench/model' / fragment}", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, text):
    """Run one deck in its own folder and return the figures it echoed."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(deck, f"ngspice exited with status {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\b(Error|ERROR)\b", line):
            raise FitError(deck, f"ngspice reported: {line.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("fit: "):
            continue
        match = FIGURE.match(line)
        if not match:
            raise FitError(deck, f"unparsed line '{line}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FitError(deck, f"value in '{line}' is not a number") from None
    return folder, figures


# stimulus of the gain comparison and of the draws
F_LO = 2.45e9
F_IF = 20e6
P_TONE_DBM = -25.0
A_TONE = math.sqrt(8 * 100 * 1e-3 * 10 ** (P_TONE_DBM / 10))
START = 30e-9
WINDOW_IF = 50e-9
WINDOW_MIXER = 100e-9

# IIP2 tones: the second-order product at 5 MHz lies on no IM3 product (15 and 30 MHz)
F_IIP2 = (20e6, 25e6)
WINDOW_IIP2 = 200e-9
SEEDS = range(1, 31)


def header_with_mismatch(text, seed):
    """The corner header with the kit's mismatch on and its own seed."""
    switch, seeded = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", switch)
    if seeded != 1 or count != 1:
        raise FitError(None, "header has no single MC_MM_SWITCH and seed line to set")
    return text


def transconductor_curve(path):
    """g1, g2/g1 and g3/g1 of each side from the held-tp sweep of its main gate."""
    wave = waveform.load(path, ("sink_p", "sink_n"), scale="v-sweep")
    drive = wave.data[:, 0]
    sides = {}
    for side, sign in (("p", 1.0), ("n", -1.0)):
        current = wave.column(f"sink_{side}")
        gate = sign * drive
        coefficients = np.polynomial.polynomial.polyfit(gate, current - np.interp(0.0, drive, current), 5)
        g1, g2, g3 = coefficients[1:4]
        if not g1 > 0:
            raise FitError(path, f"side {side} has no positive transconductance ({g1:g} S)")
        sides[side] = (g1, g2 / g1, g3 / g1)
    return sides


def pair_offsets(block):
    """Mean of each pair's switching function, from the LO duty and the pairs' balance."""
    r_p, r_n = block["r_p"], block["r_n"]
    mean = 0.5 * (r_p + r_n)
    skew = 0.5 * (r_p - r_n)
    lo = 2.0 * block["lo_duty"] - 1.0
    swing = block["gate_slope"] * block["lo_period"]
    if not swing > 0:
        raise FitError(None, f"LO gate slope {block['gate_slope']:g} V/s is not positive")
    offsets = {}
    for side, sign in (("p", -1.0), ("n", 1.0)):
        share = sign * (block[f"pair_{side}"] + skew) / mean
        split = sign * (block[f"pair_{side}_split"] + skew) / mean
        slope = (split - share) / 2e-3
        if not slope > 0:
            raise FitError(None, f"pair {side} share does not rise with its gate ({slope:g}/V)")
        # the crossing moves by share/slope volts, so each edge moves by that over the gate slope
        offsets[side] = lo + 4.0 * (share / slope) / swing
    return offsets


def if_network(path):
    """Single-ended R and C of the IF output, and each output's load drop, from the 20 MHz probe."""
    wave = waveform.load(path, ("vif", "v(if_p)", "v(if_n)"))
    impedance = waveform.tone(wave, "vif", F_IF, START, WINDOW_IF) / 10e-6
    # the probe's sine starts at zero, so its own phasor is -j times its amplitude
    impedance = impedance / -1j
    admittance = 1.0 / (0.5 * impedance)
    resistance = 1.0 / admittance.real
    capacitance = admittance.imag / (2 * math.pi * F_IF)
    if not (resistance > 0 and capacitance > 0):
        raise FitError(path, f"IF impedance {impedance:g} ohm is not an R-C")
    first, count = wave.window(START, WINDOW_IF)
    levels = [float(np.mean(wave.column(name)[first:first + count])) for name in ("v(if_p)", "v(if_n)")]
    return impedance, resistance, capacitance, levels


def switching_gains(folder, levels, impedance):
    """V_IF / (Z_IF I_tp) at each injected level, as complex numbers."""
    gains = []
    for name, level in zip(("one", "two", "three"), levels):
        path = folder / f"inject_{name}.dat"
        wave = waveform.load(path, ("vif",))
        voltage = waveform.tone(wave, "vif", F_IF, START, WINDOW_IF)
        gains.append(voltage / (impedance * level * -1j))
    return gains


def compression(levels, gains):
    """G0, K3 and K5 of j = i + K3 i^3 + K5 i^5 from the one-tone gain at three levels."""
    magnitudes = np.abs(gains)
    matrix = np.array([[1.0, 0.75 * level**2, 0.625 * level**4] for level in levels])
    g0, g0_k3, g0_k5 = np.linalg.solve(matrix, magnitudes)
    return g0, g0_k3 / g0, g0_k5 / g0


def tone_gain(path, f_rf):
    wave = waveform.load(path, ("vif", "vrf"))
    wanted = waveform.tone_amplitude(wave, "vif", F_IF, START, WINDOW_MIXER)
    pins = waveform.tone_amplitude(wave, "vrf", f_rf, START, WINDOW_MIXER)
    if not (wanted > 0 and pins > 0):
        raise FitError(path, "no IF or RF tone found")
    return waveform.db20(wanted / pins)


def nominal_parameters(ac, block, curve, network, vdd, switching, k3, k5):
    impedance, resistance, capacitance, if_levels = network
    drop = vdd - 0.5 * (if_levels[0] + if_levels[1])
    offsets = pair_offsets(block)
    return {
        "VDD": vdd,
        "H_G_P": ac["h_g_p"], "H_G_N": ac["h_g_n"],
        "G1_P": ac["g1_p"], "G1_N": ac["g1_n"],
        "A2_P": curve["p"][1], "A2_N": curve["n"][1],
        "A3_P": curve["p"][2], "A3_N": curve["n"][2],
        "G_SW": switching, "PHI_SW": 0.0,
        "K3": k3, "K5": k5,
        "EPS_P": offsets["p"], "EPS_N": offsets["n"],
        "I_Q_P": drop / resistance, "I_Q_N": drop / resistance,
        "R_IF_P": resistance, "R_IF_N": resistance,
        "C_IF": capacitance,
    }


def drawn_parameters(nominal, nominal_block, nominal_curve, block, curve):
    """The nominal set moved by one sample's block runs."""
    draw = dict(nominal)
    mean = 0.5 * (nominal_block["r_p"] + nominal_block["r_n"])
    offsets = pair_offsets(block)
    for side in ("p", "n"):
        key = side.upper()
        draw[f"G1_{key}"] = nominal[f"G1_{key}"] * curve[side][0] / nominal_curve[side][0]
        draw[f"A2_{key}"] = curve[side][1]
        draw[f"A3_{key}"] = curve[side][2]
        draw[f"R_IF_{key}"] = nominal[f"R_IF_{key}"] * block[f"r_{side}"] / mean
        draw[f"EPS_{key}"] = offsets[side]
    return draw


def model_gain(model_sim, params, folder, h_in):
    path = model_sim.run_pins(params, folder, F1=F_LO + F_IF, A1=A_TONE, A2=0.0, H_IN=h_in,
                              T_STOP=START + WINDOW_MIXER, T_WRITE=0.0)
    return tone_gain(path, F_LO + F_IF)


def chain_gain(model_sim, params, folder, level):
    """V_IF / I_tp of the fitted quad side and IF network, as the injection measures it."""
    path = model_sim.run_quad(params, folder, I_INJ=level, F_INJ=F_LO + F_IF,
                              T_STOP=START + WINDOW_IF, T_WRITE=0.0)
    wave = waveform.load(path, ("vif",))
    return waveform.tone(wave, "vif", F_IF, START, WINDOW_IF) / (level * -1j)


def second_order(model_sim, params, folder, h_in):
    """IIP2 and IF offset of one parameter set."""
    path = model_sim.run_pins(params, folder, F1=F_LO + F_IIP2[0], A1=A_TONE, F2=F_LO + F_IIP2[1],
                              A2=A_TONE, H_IN=h_in, T_STOP=START + WINDOW_IIP2, T_WRITE=0.0)
    wave = waveform.load(path, ("vif",))
    wanted = waveform.tone_amplitude(wave, "vif", F_IIP2[0], START, WINDOW_IIP2)
    product = waveform.tone_amplitude(wave, "vif", F_IIP2[1] - F_IIP2[0], START, WINDOW_IIP2)
    first, count = wave.window(START, WINDOW_IIP2)
    offset = float(np.mean(wave.column("vif")[first:first + count]))
    if not (wanted > 0 and product > 0):
        raise FitError(path, "no wanted tone or second-order product found")
    return P_TONE_DBM + waveform.db20(wanted / product), offset


def corner_run():
    """Run folder, corner header, cells and supply that the sign-off command hands a command bench."""
    try:
        return (waveform.signoff_dir(None), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise MeasurementError(None, f"environment variable {missing} is not set") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model_fit", description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="mismatch draws of the block runs (default 30)")
    args = parser.parse_args(argv)

    from meas import model_sim

    try:
        folder, header, cells, vdd = corner_run()
    except MeasurementError as error:
        return waveform.fail("model_fit", error)

    def deck(title, lo, fragment, params=None, corner=header):
        return compose(title, corner, cells, lo, fragment, params)

    try:
        # pins to gates and short-circuit transconductance
        _, ac = run_deck(folder, "ac", deck("ac", "lo_held.inc", "ac.inc"))

        # transconductor curve, loads, quad pairs and LO edges
        block_folder, block = run_deck(folder, "block",
                                       deck("block", "lo.inc", "block.inc", {"aux_ratio_p": ac["aux_ratio_p"], "aux_ratio_n": ac["aux_ratio_n"]}))
        curve = transconductor_curve(block_folder / "transconductor.dat")

        # IF output impedance with the LO running
        zif_folder, _ = run_deck(folder, "zif", deck("zif", "lo.inc", "zif.inc"))
        network = if_network(zif_folder / "zif.dat")

        # switching gain at the test's tp current and at larger levels up to the quad current
        pins = ac["h_in"] * A_TONE / 2
        test_level = 0.5 * (ac["g1_p"] * ac["h_g_p"] + ac["g1_n"] * ac["h_g_n"]) * pins
        quad = (vdd - 0.5 * sum(network[3])) / (0.5 * (block["r_p"] + block["r_n"]))
        levels = (test_level, 0.5 * (test_level + quad), quad)
        vectors = {f"inject_{name}": level for name, level in zip(("one", "two", "three"), levels)}
        inject_folder, _ = run_deck(folder, "inject", compose("inject", header, cells, "lo.inc", "inject.inc",
                                                              vectors=vectors))
        gains = switching_gains(inject_folder, levels, network[0])

        # the whole mixer, for comparison only
        mixer_folder, _ = run_deck(folder, "mixer", deck("mixer", "lo.inc", "mixer.inc"))
        transistor_gain = tone_gain(mixer_folder / "mixer.dat", F_LO + F_IF)

        params = nominal_parameters(ac, block, curve, network, vdd, *compression(levels, gains))

        # switching phase from the chain run at zero phase, then the chain check
        model_folder = folder / "model"
        model_folder.mkdir(exist_ok=True)
        idle = chain_gain(model_sim, params, model_folder, test_level) / network[0]
        params["PHI_SW"] = float(np.angle(idle) - np.angle(gains[0]))
        chain = chain_gain(model_sim, params, model_folder, test_level)
        measured = gains[0] * network[0]
        chain_error = waveform.db20(abs(chain) / abs(measured))
        if abs(chain_error) > 0.05:
            raise FitError(model_folder, f"fitted chain gives V_IF/I_tp {chain_error:+.3f} dB off the injection")

        gain = model_gain(model_sim, params, model_folder, ac["h_in"])

        # mismatch draws from the block runs, each with its own parameter set
        iip2 = []
        offsets = []
        for seed in list(SEEDS)[:args.seeds]:
            corner = folder / f"header_seed{seed}.spice"
            corner.write_text(header_with_mismatch(header.read_text(), seed))
            seed_folder, seed_block = run_deck(
                folder, f"block_seed{seed}",
                deck("block", "lo.inc", "block.inc", {"aux_ratio_p": ac["aux_ratio_p"], "aux_ratio_n": ac["aux_ratio_n"]}, corner))
            seed_curve = transconductor_curve(seed_folder / "transconductor.dat")
            draw = drawn_parameters(params, block, curve, seed_block, seed_curve)
            draw_iip2, draw_offset = second_order(model_sim, draw, seed_folder, ac["h_in"])
            iip2.append(draw_iip2)
            offsets.append(draw_offset)
    except MeasurementError as error:
        return waveform.fail("model_fit", error)

    (folder / "model_params.txt").write_text(
        "".join(f"{name} = {float(value)!r}\n" for name, value in {**params, "H_IN": ac["h_in"]}.items()))

    print(f"gain_error_db = {gain - transistor_gain:.4f}")
    print(f"gain_db = {gain:.4f}")
    print(f"transistor_gain_db = {transistor_gain:.4f}")
    print(f"chain_error_db = {chain_error:.4f}")
    print(f"offset_sigma_mv = {1e3 * float(np.std(offsets)):.4f}")
    print(f"iip2_dbm = {min(iip2):.4f}")
    print(f"g1_ms = {1e3 * 0.5 * (params['G1_P'] + params['G1_N']):.4f}")
    print(f"switching_gain = {params['G_SW']:.4f}")
    print(f"if_resistance_ohm = {params['R_IF_P']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
