"""g1 and g3 of the main and aux devices at their bias, one DC sweep per trim code."""

import argparse
import sys

import numpy as np

from meas import waveform
from meas.waveform import MeasurementError

# fit a quintic over +-40 mV, so the cubic term is not bent by the fifth order
FIT_HALF_WIDTH = 0.04
FIT_ORDER = 5


def taylor(path):
    """Taylor coefficients of the main and aux drain currents about zero offset."""
    sweep = waveform.load(path, ["main", "aux"], scale="v-sweep")
    offset = sweep.column("v-sweep")
    inside = np.abs(offset) <= FIT_HALF_WIDTH + 1e-9
    if offset.min() > -FIT_HALF_WIDTH + 1e-6 or offset.max() < FIT_HALF_WIDTH - 1e-6:
        raise MeasurementError(path, f"sweep does not cover +-{FIT_HALF_WIDTH:g} V")
    result = {}
    for name in ("main", "aux"):
        coefficients = np.polynomial.polynomial.polyfit(
            offset[inside], sweep.column(name)[inside], FIT_ORDER
        )
        result[name] = coefficients
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.gsweep", description=__doc__)
    parser.add_argument("--dir", help="folder of the dumps (default: $SIGNOFF_DIR)")
    parser.add_argument("sweeps", nargs="+", help="gm_<code>.dat, in trim code order from 0")
    args = parser.parse_args(argv)

    try:
        folder = waveform.signoff_dir(args.dir)
        fits = [taylor(folder / name) for name in args.sweeps]
    except MeasurementError as error:
        return waveform.fail("gsweep", error)

    main_fit = fits[0]["main"]
    print(f"main_g1_ms = {main_fit[1] * 1e3:.4f}")
    print(f"main_g3_ma_v3 = {main_fit[3] * 1e3:.4f}")
    totals = []
    for code, fit in enumerate(fits):
        aux_g3 = fit["aux"][3] * 1e3
        total = (fit["main"][3] + fit["aux"][3]) * 1e3
        totals.append(abs(total))
        print(f"aux_g1_ms_code{code} = {fit['aux'][1] * 1e3:.4f}")
        print(f"aux_g3_ma_v3_code{code} = {aux_g3:.4f}")
        print(f"sum_g3_ma_v3_code{code} = {total:.4f}")
    print(f"cancel_code = {int(np.argmin(totals))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
