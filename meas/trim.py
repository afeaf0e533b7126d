"""IIP3 at the chosen trim code against trim code 0."""

import argparse
import sys

from meas import twotone, waveform
from meas.waveform import MeasurementError


def measure(chosen, off, f_lo, f1, f2, start, window):
    """IIP3 of both dumps in dBm and the improvement in dB."""
    iip3_chosen = twotone.measure(chosen, f_lo, f1, f2, start, window).iip3_dbm
    iip3_off = twotone.measure(off, f_lo, f1, f2, start, window).iip3_dbm
    return iip3_chosen, iip3_off, iip3_chosen - iip3_off


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.trim", description=__doc__)
    twotone.add_tone_arguments(parser)
    parser.add_argument("chosen", help="two-tone dump at the chosen trim code")
    parser.add_argument("off", help="two-tone dump at trim code 0")
    args = parser.parse_args(argv)

    try:
        folder = waveform.signoff_dir(args.dir)
        chosen, off, gain = measure(
            folder / args.chosen, folder / args.off,
            args.f_lo, args.f1, args.f2, args.start, args.window,
        )
    except MeasurementError as error:
        return waveform.fail("trim", error)

    print(f"iip3_chosen_dbm = {chosen:.4f}")
    print(f"iip3_off_dbm = {off:.4f}")
    print(f"iip3_gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
