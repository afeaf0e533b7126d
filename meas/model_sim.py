"""Compiling and running the mixer model's testbenches in Icarus Verilog."""

import math
import subprocess
from pathlib import Path

from meas import waveform
from meas.waveform import MeasurementError

MODEL = Path(__file__).resolve().parents[1] / "model"

PARAMETERS = [
    "DT", "VDD", "TRIM_FIT",
    "H_G_P", "H_G_N", "G1_P", "G1_N", "A2_P", "A2_N", "A3_P", "A3_N", "F_HP_P", "F_HP_N",
    "H_G_OFF_P", "H_G_OFF_N", "G1_OFF_P", "G1_OFF_N", "A2_OFF_P", "A2_OFF_N",
    "A3_OFF_P", "A3_OFF_N", "F_HP_OFF_P", "F_HP_OFF_N", "V_FIT",
    "G_SW", "PHI_SW", "K3", "K5", "EPS_P", "EPS_N", "I_Q_P", "I_Q_N",
    "R_IF_P", "R_IF_N", "C_IF", "HELD_HIGH_P", "HELD_HIGH_N", "HELD_LOW_P", "HELD_LOW_N",
]

# tb_quad holds the quad side and IF network alone
QUAD_PARAMETERS = [
    "DT", "VDD", "G_SW", "PHI_SW", "K3", "K5", "EPS_P", "EPS_N", "I_Q_P", "I_Q_N",
    "R_IF_P", "R_IF_N", "C_IF", "HELD_HIGH_P", "HELD_HIGH_N", "HELD_LOW_P", "HELD_LOW_N",
]

INTEGER_PARAMETERS = {"TRIM_FIT", "TRIM", "OUT_EVERY"}

# tb_pins's LO pin modes, given as words
STRING_PARAMETERS = {"LO_N", "LO_P"}

PIN_COLUMNS = ("vif", "vrf", "vsrc", "vcm")
QUAD_COLUMNS = ("vif", "iinj")


class SimulationError(MeasurementError):
    """A failed compile or run, with the tools' own output in log."""

    def __init__(self, source, cause, log=""):
        self.log = log
        super().__init__(source, f"{cause}\n{log.strip()}" if log.strip() else cause)


def _literal(name, value):
    if name in STRING_PARAMETERS:
        if not isinstance(value, str) or not value.isidentifier():
            raise SimulationError(None, f"{name} = {value!r} is not a word")
        return f'"{value}"'
    if name in INTEGER_PARAMETERS:
        if isinstance(value, bool) or int(value) != value:
            raise SimulationError(None, f"{name} = {value!r} is not an integer")
        return str(int(value))
    number = float(value)
    if not math.isfinite(number):
        raise SimulationError(None, f"{name} = {value!r} is not a finite number")
    return repr(number)


def _call(command, cwd, source, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(source, f"{command[0]} is not installed") from None
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(source, f"{what} failed with exit code {result.returncode}", log)
    return log


def _run(bench, keep, columns, params, stimulus, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    both = set(params) & set(stimulus)
    if both:
        raise SimulationError(None, f"{sorted(both)} given both as parameter and as stimulus")
    if "OUT" in params or "OUT" in stimulus:
        raise SimulationError(None, "OUT is chosen here, in the run folder")

    # model parameters the bench lacks are dropped, any other name goes to Icarus
    values = {
        name: value for name, value in {**params, **stimulus}.items()
        if name in keep or name not in PARAMETERS
    }
    dump = folder / f"{bench}.dat"
    program = folder / f"{bench}.vvp"
    overrides = [f"-P{bench}.{name}={_literal(name, value)}" for name, value in values.items()]
    overrides.append(f'-P{bench}.OUT="{dump.name}"')

    if dump.exists():
        dump.unlink()
    sources = [MODEL / "gunradar_mixer.sv", MODEL / f"{bench}.sv"]
    _call(
        ["iverilog", "-g2012", "-o", str(program), "-s", bench, *overrides, *map(str, sources)],
        folder, program, "iverilog",
    )
    log = _call(["vvp", "-n", program.name], folder, dump, "vvp")

    # vvp exits cleanly after $error, so its messages are looked for here
    errors = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise SimulationError(dump, errors[0], log)
    try:
        waveform.load(dump, columns)
    except MeasurementError as error:
        raise SimulationError(dump, error.cause, log) from None
    return dump


def run_pins(params, folder, **stimulus):
    """Run tb_pins in folder and return its dump (time, vif, vrf, vsrc, vcm)."""
    return _run("tb_pins", PARAMETERS, PIN_COLUMNS, params, stimulus, folder)


def run_quad(params, folder, **stimulus):
    """Run tb_quad in folder and return its dump (time, vif, iinj)."""
    return _run("tb_quad", QUAD_PARAMETERS, QUAD_COLUMNS, params, stimulus, folder)
