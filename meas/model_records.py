"""Long records of the fitted model: level sweep, IF response and the model's speed."""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meas import doppler, model_fit, model_sim, twotone, waveform
from meas.waveform import MeasurementError

F_LO = model_fit.F_LO
F_ONE = F_LO + 20e6
F_TWO = F_LO + 30e6
START = model_fit.START
WINDOW = model_fit.WINDOW_MIXER
LEVELS = np.arange(-40.0, -4.9, 2.5)
P1DB_STEP = 0.25
RESPONSE = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6, 30e6)
PARAMETER = re.compile(r"^(\w+) = (\S+)$")


def read_parameters(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = PARAMETER.match(line.strip())
        if not match:
            raise MeasurementError(path, f"line {number} is not 'NAME = value'")
        try:
            params[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(path, f"line {number} value is not a number") from None
    for name in model_sim.PARAMETERS + ["H_IN"]:
        if name not in params and name not in ("DT", "TRIM_FIT"):
            raise MeasurementError(path, f"parameter {name} missing")
    h_in = params.pop("H_IN")
    return params, h_in


def emf(p_dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (p_dbm / 10))


def level_sweep(params, folder, h_in):
    rows = []
    for p_dbm in LEVELS:
        dump = model_sim.run_pins(params, folder, F1=F_ONE, A1=emf(p_dbm), F2=F_TWO, A2=emf(p_dbm),
                                  H_IN=h_in, T_STOP=START + WINDOW, T_WRITE=0.0)
        wave = waveform.load(dump, ("vif",))
        fund = waveform.tone_amplitude(wave, "vif", F_ONE - F_LO, START, WINDOW)
        product = waveform.tone_amplitude(wave, "vif", 2 * F_ONE - F_TWO - F_LO, START, WINDOW)
        dump = model_sim.run_pins(params, folder, F1=F_ONE, A1=emf(p_dbm), A2=0.0,
                                  H_IN=h_in, T_STOP=START + WINDOW, T_WRITE=0.0)
        gain = model_fit.tone_gain(dump, F_ONE)
        single = waveform.tone_amplitude(waveform.load(dump, ("vif",)), "vif", F_ONE - F_LO, START, WINDOW)
        rows.append((p_dbm, gain, waveform.db20(fund), waveform.db20(product), waveform.db20(single)))
    return rows


def compression_point(levels, gains):
    """Input level where the one-tone gain has fallen 1 dB below its value at the lowest level."""
    target = gains[0] - 1.0
    for index in range(1, len(levels)):
        if gains[index] <= target:
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return None


def compression_search(gain_at, start, stop, step=P1DB_STEP):
    """compression_point on a grid of step from start to stop, run until the gain has fallen 1 dB."""
    count = int(round((stop - start) / step)) + 1
    levels, gains = [], []
    for level in start + step * np.arange(count):
        levels.append(float(level))
        gains.append(gain_at(float(level)))
        if gains[-1] <= gains[0] - 1.0:
            break
    return compression_point(levels, gains)


def one_tone_gain(params, folder, h_in, p_dbm):
    dump = model_sim.run_pins(params, folder, F1=F_ONE, A1=emf(p_dbm), A2=0.0, H_IN=h_in,
                              T_STOP=START + WINDOW, T_WRITE=0.0)
    return model_fit.tone_gain(dump, F_ONE)


def response(params, folder, h_in):
    rows = []
    amplitude = emf(-25.0)
    for offset in RESPONSE:
        window = max(WINDOW, 1.0 / offset)
        dump = model_sim.run_pins(params, folder, F1=F_LO + offset, A1=amplitude, A2=0.0, H_IN=h_in,
                                  T_STOP=START + window, T_WRITE=START, OUT_EVERY=8)
        wave = waveform.load(dump, ("vif",))
        output = waveform.tone_amplitude(wave, "vif", offset, START, window)
        rows.append((offset, waveform.db20(output / (h_in * amplitude))))

    # zero Doppler by the four-phase method of the doppler bench
    paths = []
    for phase in doppler.PHASES:
        dump = model_sim.run_pins(params, folder, F1=F_LO, A1=amplitude, PH1=float(phase), A2=0.0,
                                  H_IN=h_in, T_STOP=40.1e-9, T_WRITE=0.0)
        kept = dump.with_name(f"doppler_{int(phase):03d}.dat")
        dump.replace(kept)
        paths.append(kept)
    dc_gain = doppler.measure(paths, F_LO, 20e-9, 49).dc_gain_db
    return rows, dc_gain


def write_table(path, command, comments, columns, rows, figures):
    lines = [f"# {command}"] + [f"# {text}" for text in comments]
    lines += [f"{name} = {value:.4f}" for name, value in figures.items() if value is not None]
    if columns:
        lines.append(" ".join(columns))
        lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def speed(params, folder, h_in, transistor_deck):
    """Wall time of the model and of ngspice for the same one-tone record."""
    begin = time.perf_counter()
    model_sim.run_pins(params, folder, F1=F_ONE, A1=emf(-25.0), A2=0.0, H_IN=h_in,
                       T_STOP=START + WINDOW, T_WRITE=0.0)
    model_seconds = time.perf_counter() - begin
    deck = Path(transistor_deck)
    begin = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    transistor_seconds = time.perf_counter() - begin
    if result.returncode != 0:
        raise MeasurementError(deck, f"ngspice exited with status {result.returncode}")
    return model_seconds, transistor_seconds


SIM_LINE = re.compile(r"^one_tone (\S+) p_tone_dbm=(\S+): (.*)$")


def transistor_points(path):
    """Rows of the one_tone bench's output from the sign-off command's simulate verb."""
    rows = []
    for line in Path(path).read_text().splitlines():
        match = SIM_LINE.match(line.strip())
        if not match:
            continue
        figures = dict(item.split("=") for item in match.group(3).split(", "))
        try:
            rows.append((float(match.group(2)), float(figures["gain_db"]), float(figures["fund_dbv"])))
        except (KeyError, ValueError):
            raise MeasurementError(path, f"unparsed line '{line}'") from None
    if len(rows) < 2:
        raise MeasurementError(path, "fewer than two one_tone results")
    return sorted(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model_records", description=__doc__)
    parser.add_argument("record", choices=("level", "response", "speed", "transistors"))
    parser.add_argument("--fit", help="run folder of the model bench at one corner")
    parser.add_argument("--sim-output", help="output of the one_tone sweep (transistors)")
    parser.add_argument("--out", required=True, help="record file to write")
    parser.add_argument("--work", help="folder for the model runs")
    args = parser.parse_args(argv)

    if args.record == "transistors":
        try:
            rows = transistor_points(args.sim_output)
        except MeasurementError as error:
            return waveform.fail("model_records", error)
        command = Path(args.sim_output).read_text().splitlines()[0].lstrip("# ")
        p1db = compression_point([row[0] for row in rows], [row[1] for row in rows])
        write_table(args.out, command,
                    ["transistors, extracted core, tt; one tone at LO + 20 MHz; IF amplitude in dBV peak",
                     "p1db_dbm: gain 1 dB below its value at the lowest level"],
                    ("p_in_dbm", "gain_one_tone_db", "fund_one_tone_dbv"), rows, {"p1db_dbm": p1db})
        return 0
    if not (args.fit and args.work):
        parser.error("--fit and --work are needed for the model records")

    fit = Path(args.fit)
    command = "python3 -m meas.model_records " + " ".join(argv if argv is not None else sys.argv[1:])
    source = f"model parameters from {fit / 'model_params.txt'}"
    try:
        params, h_in = read_parameters(fit / "model_params.txt")
        work = Path(args.work)
        if args.record == "level":
            rows = level_sweep(params, work, h_in)
            p1db = compression_search(lambda level: one_tone_gain(params, work, h_in, level),
                                      LEVELS[0], LEVELS[-1])
            dump = model_sim.run_pins(params, work, F1=F_ONE, A1=emf(-25.0), F2=F_TWO, A2=emf(-25.0),
                                      H_IN=h_in, T_STOP=START + WINDOW, T_WRITE=0.0)
            iip3 = twotone.measure(dump, F_LO, F_ONE, F_TWO, START, WINDOW).iip3_dbm
            write_table(args.out, command,
                        [source, "model; two tones at LO + 20 and 30 MHz and one tone at LO + 20 MHz, "
                         "levels per tone in dBm available from 100 ohm; IF amplitudes in dBV peak",
                         f"p1db_dbm: one-tone gain 1 dB below its value at -40 dBm, from one-tone runs "
                         f"{P1DB_STEP} dB apart; iip3_dbm at -25 dBm"],
                        ("p_in_dbm", "gain_one_tone_db", "fund_dbv", "im3_dbv", "fund_one_tone_dbv"), rows,
                        {"iip3_dbm": iip3, "p1db_dbm": p1db})
            if p1db is None:
                print("model_records: gain never fell by 1 dB over the sweep", file=sys.stderr)
        elif args.record == "response":
            rows, dc_gain = response(params, work, h_in)
            write_table(args.out, command,
                        [source, "model; one -25 dBm tone at LO + f_if_hz, gain from the pins to the IF "
                         "tone; dc_gain_db from four RF phases at the LO frequency"],
                        ("f_if_hz", "gain_db"), rows, {"dc_gain_db": dc_gain})
        else:
            deck = fit / "mixer" / "mixer.sp"
            model_seconds, transistor_seconds = speed(params, work, h_in, deck)
            write_table(args.out, command,
                        [source, f"wall seconds of one 130 ns record, one tone at LO + 20 MHz: the model "
                         f"compiled and run in Icarus, and ngspice on {deck} (the model bench's whole-mixer run)"],
                        (), [], {"model_s": model_seconds, "transistor_s": transistor_seconds,
                                 "ratio": transistor_seconds / model_seconds})
    except MeasurementError as error:
        return waveform.fail("model_records", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
