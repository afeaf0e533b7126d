"""Zero-Doppler conversion gain from four RF phases at the LO frequency."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from meas import waveform
from meas.waveform import MeasurementError

PHASES = (0, 90, 180, 270)
COLUMNS = ("vif", "vrf")
AMPLITUDE_SPREAD = 0.02

# The RF phase steps are checked because a swapped pair of files changes the
# magnitude without any other sign. LO leakage back to the pins shifts the
# measured phase a little, so the limit is loose.
PHASE_TOLERANCE_DEG = 10.0


@dataclass
class Doppler:
    dc_gain_db: float
    dc_volts: tuple
    rf_amplitude: float


def _phase_error(measured, expected):
    return abs((measured - expected + 180.0) % 360.0 - 180.0)


def measure(paths, f_lo, start, cycles):
    """Paths in the order 0, 90, 180 and 270 degrees."""
    if len(paths) != len(PHASES):
        raise MeasurementError(None, f"expected {len(PHASES)} files, got {len(paths)}")
    if not f_lo > 0:
        raise MeasurementError(None, f"--f-lo {f_lo:g} Hz is not positive")

    waves = [waveform.load(path, COLUMNS) for path in paths]

    # a copied or stale dump must not pass as a fresh phase
    for later in range(len(waves)):
        for earlier in range(later):
            if np.array_equal(waves[later].data, waves[earlier].data):
                raise MeasurementError(
                    waves[later].path,
                    f"same data as {waves[earlier].path} (stale or duplicated run)",
                )

    window = cycles / f_lo
    dc = [waveform.cycle_mean(wave, "vif", f_lo, start, cycles) for wave in waves]
    rf = [waveform.tone(wave, "vrf", f_lo, start, window) for wave in waves]

    amplitudes = [abs(phasor) for phasor in rf]
    if not min(amplitudes) > 0:
        raise MeasurementError(paths[int(np.argmin(amplitudes))], "no RF tone at the LO frequency")
    spread = max(amplitudes) / min(amplitudes) - 1.0
    if spread > AMPLITUDE_SPREAD:
        listed = ", ".join(f"{value * 1e3:.3f}" for value in amplitudes)
        raise MeasurementError(
            paths[int(np.argmax(amplitudes))],
            f"RF amplitudes differ by {spread * 100:.1f} % ({listed} mV), limit "
            f"{AMPLITUDE_SPREAD * 100:g} %",
        )

    # either rotation sense is fine, the magnitude does not depend on it
    steps = [math.degrees(np.angle(phasor / rf[0])) for phasor in rf]
    sense = 1.0 if _phase_error(steps[1], 90.0) <= _phase_error(steps[1], -90.0) else -1.0
    for path, phase, step in zip(paths, PHASES, steps):
        if _phase_error(step, sense * phase) > PHASE_TOLERANCE_DEG:
            raise MeasurementError(
                path,
                f"RF phase is {step:.1f} deg from the first file, expected "
                f"{sense * phase:g} deg (files out of order?)",
            )

    in_phase = (dc[0] - dc[2]) / 2.0
    quadrature = (dc[1] - dc[3]) / 2.0
    magnitude = math.hypot(in_phase, quadrature)
    rf_amplitude = float(np.mean(amplitudes))
    if not magnitude > 0:
        raise MeasurementError(paths[0], "IF DC does not change with the RF phase")

    return Doppler(
        dc_gain_db=waveform.db20(magnitude / rf_amplitude),
        dc_volts=tuple(dc),
        rf_amplitude=rf_amplitude,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.doppler", description=__doc__)
    parser.add_argument("--f-lo", type=float, required=True, help="LO and RF frequency (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--cycles", type=int, required=True, help="whole LO periods to average")
    parser.add_argument("--dir", help="input folder (default: $SIGNOFF_DIR)")
    parser.add_argument("files", nargs=4, help="dumps at 0, 90, 180 and 270 degrees")
    args = parser.parse_args(argv)

    try:
        folder = waveform.signoff_dir(args.dir)
        result = measure([folder / name for name in args.files], args.f_lo, args.start, args.cycles)
    except MeasurementError as error:
        return waveform.fail("doppler", error)

    print(f"dc_gain_db = {result.dc_gain_db:.4f}")
    for phase, volts in zip(PHASES, result.dc_volts):
        print(f"v{phase:03d}_mv = {volts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
