"""Two-tone conversion gain and IIP3 from a transient dump."""

import argparse
import math
import sys
from dataclasses import dataclass

from meas import waveform
from meas.waveform import MeasurementError

SOURCE_OHMS = 100.0
COLUMNS = ("vif", "vrf", "vsrc")


@dataclass
class TonePlan:
    f_low: float
    f_high: float
    if_low: float
    if_high: float
    im3: float


@dataclass
class TwoTone:
    gain_db: float
    iip3_dbm: float
    im3_dbc: float
    pin_dbm: float


def plan(f_lo, f1, f2):
    """Pick the tone with the smaller IF and place its IM3 product."""
    for label, value in (("--f-lo", f_lo), ("--f1", f1), ("--f2", f2)):
        if not value > 0:
            raise MeasurementError(None, f"{label} {value:g} Hz is not positive")

    if_1 = abs(f1 - f_lo)
    if_2 = abs(f2 - f_lo)
    (f_low, if_low), (f_high, if_high) = sorted(((f1, if_1), (f2, if_2)), key=lambda tone: tone[1])
    im3 = abs(2.0 * if_low - if_high)

    # a product that lands on DC or on a tone cannot be told apart from it
    resolution = 1e-9 * f_lo
    if if_low < resolution or if_high - if_low < resolution:
        raise MeasurementError(None, f"tones at {f1:g} and {f2:g} Hz give no two distinct IFs")
    if im3 < resolution or min(abs(im3 - if_low), abs(im3 - if_high)) < resolution:
        raise MeasurementError(None, f"IM3 product at {im3:g} Hz falls on DC or on a tone")
    return TonePlan(f_low, f_high, if_low, if_high, im3)


def available_power_dbm(emf_peak):
    return 10.0 * math.log10(emf_peak**2 / (8.0 * SOURCE_OHMS) / 1e-3)


def measure(path, f_lo, f1, f2, start, window):
    tones = plan(f_lo, f1, f2)
    wave = waveform.load(path, COLUMNS)

    # leakage from any tone would bias the small IM3 bin
    for frequency in (f_lo, tones.f_low, tones.f_high, tones.if_low, tones.if_high, tones.im3):
        waveform.check_coherent(frequency, window, path)

    source = waveform.tone_amplitude(wave, "vsrc", tones.f_low, start, window)
    pins = waveform.tone_amplitude(wave, "vrf", tones.f_low, start, window)
    wanted = waveform.tone_amplitude(wave, "vif", tones.if_low, start, window)
    product = waveform.tone_amplitude(wave, "vif", tones.im3, start, window)

    for label, value in (("vsrc", source), ("vrf", pins), ("vif", wanted)):
        if not value > 0:
            raise MeasurementError(path, f"no {label} tone found")
    if not product > 0:
        raise MeasurementError(path, f"no IM3 product at {tones.im3:g} Hz")

    pin_dbm = available_power_dbm(source)
    im3_dbc = waveform.db20(wanted / product)
    return TwoTone(
        gain_db=waveform.db20(wanted / pins),
        iip3_dbm=pin_dbm + im3_dbc / 2.0,
        im3_dbc=im3_dbc,
        pin_dbm=pin_dbm,
    )


def add_tone_arguments(parser):
    parser.add_argument("--f-lo", type=float, required=True, help="LO frequency (Hz)")
    parser.add_argument("--f1", type=float, required=True, help="first RF tone (Hz)")
    parser.add_argument("--f2", type=float, required=True, help="second RF tone (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--window", type=float, required=True, help="window length (s)")
    parser.add_argument("--dir", help="input folder (default: $SIGNOFF_DIR)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.twotone", description=__doc__)
    add_tone_arguments(parser)
    parser.add_argument("file", help="wrdata dump with time, vif, vrf and vsrc")
    args = parser.parse_args(argv)

    try:
        folder = waveform.signoff_dir(args.dir)
        result = measure(folder / args.file, args.f_lo, args.f1, args.f2, args.start, args.window)
    except MeasurementError as error:
        return waveform.fail("twotone", error)

    print(f"gain_db = {result.gain_db:.4f}")
    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"im3_dbc = {result.im3_dbc:.4f}")
    print(f"pin_dbm = {result.pin_dbm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
