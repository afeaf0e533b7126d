"""Conversion gain and IF amplitude of one RF tone, from a transient dump."""

import argparse
import sys

from meas import waveform
from meas.waveform import MeasurementError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.one_tone", description=__doc__)
    parser.add_argument("--f-rf", type=float, required=True, help="RF tone (Hz)")
    parser.add_argument("--f-if", type=float, required=True, help="IF tone (Hz)")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--window", type=float, required=True, help="window length (s)")
    parser.add_argument("--dir", help="input folder (default: $SIGNOFF_DIR)")
    parser.add_argument("file", help="wrdata dump with time, vif and vrf")
    args = parser.parse_args(argv)

    try:
        path = waveform.signoff_dir(args.dir) / args.file
        wave = waveform.load(path, ("vif", "vrf"))
        wanted = waveform.tone_amplitude(wave, "vif", args.f_if, args.start, args.window)
        pins = waveform.tone_amplitude(wave, "vrf", args.f_rf, args.start, args.window)
        if not (wanted > 0 and pins > 0):
            raise MeasurementError(path, "no IF or RF tone found")
    except MeasurementError as error:
        return waveform.fail("one_tone", error)

    print(f"gain_db = {waveform.db20(wanted / pins):.4f}")
    print(f"fund_dbv = {waveform.db20(wanted):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
