"""Fit of the real-number mixer model from block runs, and its comparison with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import waveform
from meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^fit: (\S+) = (\S+)\s*$")


class FitError(MeasurementError):
    pass


def compose(title, header, cells, lo, fragment, params=None, vectors=None, instance=None):
    """Deck text: corner header, cells, top level, the instance, the LO, then one fragment.

    params become .param lines for the netlist, vectors .csparam lines for the control block.
    instance replaces bench/instance.inc, for a run at another trim code.
    """
    lines = [f"gunradar mixer model fit: {title}",
             f".include {header}",
             f".include {cells}",
             f".include {ROOT / 'netlist/gunradar_mixer.spice'}",
             f".include {instance or ROOT / 'bench/instance.inc'}",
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

# trim code 0 turns the aux devices off; the benches' own code is the fitted one
TRIM_OFF = 0
INJECTIONS = ("one", "two", "three")


def header_with_mismatch(text, seed):
    """The corner header with the kit's mismatch on and its own seed."""
    switch, seeded = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", switch)
    if seeded != 1 or count != 1:
        raise FitError(None, "header has no single MC_MM_SWITCH and seed line to set")
    return text


def instance_with_trim(text, code):
    """The benches' instance include with another trim code."""
    text, count = re.subn(r"(?im)^\.param\s+trim_code\s*=\s*\S+", f".param trim_code = {code}", text)
    if count != 1:
        raise FitError(None, "instance include has no single .param trim_code line to set")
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


def gate_range(path):
    """Largest gate excursion about the operating point that the sweep covers on both sides."""
    wave = waveform.load(path, ("sink_p", "sink_n"), scale="v-sweep")
    drive = wave.data[:, 0]
    reach = min(float(drive.max()), -float(drive.min()))
    if not reach > 0:
        raise FitError(path, f"sweep from {drive.min():g} to {drive.max():g} V does not span the operating point")
    return reach


def high_pass_corner(ratio, frequency):
    """Corner of a first-order high-pass that passes ratio of its top gain at frequency."""
    if not 0 < ratio < 1:
        raise FitError(None, f"low-frequency transfer {ratio:g} of the 2.45 GHz one is no high-pass")
    return frequency * math.sqrt(1.0 - ratio**2) / ratio


def held_state(ac):
    """Switching function of each side while lo_p rests high and low, from the held-LO drops."""
    states = {}
    for level in ("high", "low"):
        for side, other in (("p", "n"), ("n", "p")):
            own = ac[f"{level}_t{side}_{side}"]
            away = ac[f"{level}_t{side}_{other}"]
            if not abs(own + away) > 0:
                raise FitError(None, f"no IF output moves under the t{side} current with lo_p {level}")
            states[f"HELD_{level.upper()}_{side.upper()}"] = (own - away) / (own + away)
    return states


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


def switching_gains(folders, levels, impedance):
    """V_IF / (Z_IF I_tp) at each injected level, as complex numbers."""
    gains = []
    for folder, level in zip(folders, levels):
        path = Path(folder) / "inject.dat"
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


def transconductor_terms(ac, curve, suffix=""):
    """Gate transfer, g1, g2/g1, g3/g1 and high-pass corner of each side, named for the model."""
    terms = {}
    for side in ("p", "n"):
        key = side.upper()
        terms[f"H_G{suffix}_{key}"] = ac[f"h_g_{side}"]
        terms[f"G1{suffix}_{key}"] = ac[f"g1_{side}"]
        terms[f"A2{suffix}_{key}"] = curve[side][1]
        terms[f"A3{suffix}_{key}"] = curve[side][2]
        terms[f"F_HP{suffix}_{key}"] = high_pass_corner(ac[f"hp_ratio_{side}"], ac["hp_frequency"])
    return terms


def nominal_parameters(ac, block, curve, network, vdd, switching, k3, k5, v_fit, off=None):
    """The model's parameters at the fitted trim code.

    off holds the ac run and the curve at trim code 0, whose transconductor terms the model
    takes at that code; the quad side and IF network are the fitted code's at both.
    """
    impedance, resistance, capacitance, if_levels = network
    drop = vdd - 0.5 * (if_levels[0] + if_levels[1])
    offsets = pair_offsets(block)
    params = {"VDD": vdd, **transconductor_terms(ac, curve)}
    if off is not None:
        params.update(transconductor_terms(*off, suffix="_OFF"))
    params.update({
        "V_FIT": v_fit,
        "G_SW": switching, "PHI_SW": 0.0,
        "K3": k3, "K5": k5,
        "EPS_P": offsets["p"], "EPS_N": offsets["n"],
        "I_Q_P": drop / resistance, "I_Q_N": drop / resistance,
        "R_IF_P": resistance, "R_IF_N": resistance,
        "C_IF": capacitance,
        **held_state(ac),
    })
    return params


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
    parser.add_argument("--workers", type=int, default=3,
                        help="ngspice runs at once, one thread each (default 3)")
    parser.add_argument("--gain-only", action="store_true",
                        help="fit at the chosen trim code and print the model's gain alone, "
                             "with no draws and no whole-mixer run")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    from meas import model_sim

    try:
        folder, header, cells, vdd = corner_run()
    except MeasurementError as error:
        return waveform.fail("model_fit", error)

    # Every ngspice run goes through one pool. Its results are read in a fixed order, so the
    # figures do not depend on the number of workers.
    pool = ThreadPoolExecutor(max_workers=args.workers)
    try:
        result = fit(args, model_sim, pool, folder, header, cells, vdd)
    except MeasurementError as error:
        pool.shutdown(cancel_futures=True)
        return waveform.fail("model_fit", error)
    pool.shutdown()

    if args.gain_only:
        params, gain, chain_error = result
        print(f"gain_db = {gain:.4f}")
        print(f"chain_error_db = {chain_error:.4f}")
        return 0

    params, gain, chain_error, transistor_gain, iip2, offsets, h_in = result
    (folder / "model_params.txt").write_text(
        "".join(f"{name} = {float(value)!r}\n" for name, value in {**params, "H_IN": h_in}.items()))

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


def fit(args, model_sim, pool, folder, header, cells, vdd):
    full = not args.gain_only

    def deck(title, lo, fragment, params=None, corner=header, instance=None):
        return compose(title, corner, cells, lo, fragment, params, instance=instance)

    def ratios(ac):
        return {"aux_ratio_p": ac["aux_ratio_p"], "aux_ratio_n": ac["aux_ratio_n"]}

    # pins to gates, short-circuit transconductance and held state, at both fitted codes
    ac_run = pool.submit(run_deck, folder, "ac", deck("ac", "lo_held.inc", "ac.inc"))
    if full:
        instance_off = folder / "instance_off.inc"
        instance_off.write_text(instance_with_trim((ROOT / "bench/instance.inc").read_text(), TRIM_OFF))
        ac_off_run = pool.submit(run_deck, folder, "ac_off",
                                 deck("ac_off", "lo_held.inc", "ac.inc", instance=instance_off))
    _, ac = ac_run.result()

    # IF output impedance with the LO running, and the transconductor curve, loads, quad pairs
    # and LO edges
    zif_run = pool.submit(run_deck, folder, "zif", deck("zif", "lo.inc", "zif.inc"))
    block_run = pool.submit(run_deck, folder, "block", deck("block", "lo.inc", "block.inc", ratios(ac)))
    if full:
        mixer_run = pool.submit(run_deck, folder, "mixer", deck("mixer", "lo.inc", "mixer.inc"))
        _, ac_off = ac_off_run.result()
        block_off_run = pool.submit(run_deck, folder, "block_off",
                                    deck("block_off", "lo.inc", "block.inc", ratios(ac_off),
                                         instance=instance_off))
    block_folder, block = block_run.result()
    zif_folder, _ = zif_run.result()
    curve = transconductor_curve(block_folder / "transconductor.dat")
    network = if_network(zif_folder / "zif.dat")

    # switching gain at the test's tp current and at larger levels up to the quad current, one
    # run for each level
    pins = ac["h_in"] * A_TONE / 2
    test_level = 0.5 * (ac["g1_p"] * ac["h_g_p"] + ac["g1_n"] * ac["h_g_n"]) * pins
    quad = (vdd - 0.5 * sum(network[3])) / (0.5 * (block["r_p"] + block["r_n"]))
    levels = (test_level, 0.5 * (test_level + quad), quad)
    inject_runs = [pool.submit(run_deck, folder, f"inject_{name}",
                               deck(f"inject_{name}", "lo.inc", "inject.inc", {"i_inj": level}))
                   for name, level in zip(INJECTIONS, levels)]

    # mismatch draws of the block runs, each with its own seed
    draw_runs = []
    if full:
        for seed in list(SEEDS)[:args.seeds]:
            corner = folder / f"header_seed{seed}.spice"
            corner.write_text(header_with_mismatch(header.read_text(), seed))
            draw_runs.append(pool.submit(run_deck, folder, f"block_seed{seed}",
                                         deck("block", "lo.inc", "block.inc", ratios(ac), corner)))

    gains = switching_gains([run.result()[0] for run in inject_runs], levels, network[0])
    off = None
    if full:
        block_off_folder, _ = block_off_run.result()
        off = (ac_off, transconductor_curve(block_off_folder / "transconductor.dat"))
    v_fit = gate_range(block_folder / "transconductor.dat")
    params = nominal_parameters(ac, block, curve, network, vdd, *compression(levels, gains), v_fit, off)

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
    if not full:
        return params, gain, chain_error

    # each draw's parameter set on the IIP2 two-tone, in seed order while the pool runs on
    iip2 = []
    offsets = []
    for run in draw_runs:
        seed_folder, seed_block = run.result()
        seed_curve = transconductor_curve(seed_folder / "transconductor.dat")
        draw = drawn_parameters(params, block, curve, seed_block, seed_curve)
        draw_iip2, draw_offset = second_order(model_sim, draw, seed_folder, ac["h_in"])
        iip2.append(draw_iip2)
        offsets.append(draw_offset)
    if not iip2:
        raise FitError(folder, "no mismatch draws to measure")

    # the whole mixer, for comparison only
    mixer_folder, _ = mixer_run.result()
    transistor_gain = tone_gain(mixer_folder / "mixer.dat", F_LO + F_IF)
    return params, gain, chain_error, transistor_gain, iip2, offsets, ac["h_in"]


if __name__ == "__main__":
    sys.exit(main())
