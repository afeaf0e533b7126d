"""IIP3 of the fitted model against the transistors' two-tone, at one corner."""

import math
import sys

import numpy as np

from meas import model_fit as fit
from meas import twotone, waveform
from meas.waveform import MeasurementError

F_ONE = fit.F_LO + 20e6
F_TWO = fit.F_LO + 30e6
WINDOW = 100e-9


def polynomial_tones(level, k3):
    """Phasors of j = i + K3 i^3 at f1, f2 and 2 f1 - f2 for two equal tones of current.

    The polynomial has no memory, so stand-in frequencies of 2, 3 and 1 cycles keep the
    phases that the LO carries down to the IF.
    """
    time = np.arange(4096) / 4096
    current = level * (np.sin(2 * np.pi * 2 * time) + np.sin(2 * np.pi * 3 * time))
    shaped = current + k3 * current**3
    spectrum = 2.0 / len(time) * np.fft.rfft(shaped)
    return spectrum[2], spectrum[3], spectrum[1]


def third_order(level, wanted, upper, product, in_phase=True):
    """K3 and the shaped wanted tone that give the injection's IM3 product.

    The model's K3 is real, so it can carry only the in-phase part of the quad side's IM3 ratio
    (the part along the compression of the wanted tone). With in_phase=False it is fitted to
    the ratio's magnitude instead, for comparison.
    """
    measured = product * upper / wanted**2
    probe = -1e4
    one, two, three = polynomial_tones(level, probe)
    reference = (three * two / one**2).real
    k3 = probe * measured.real / reference
    if not in_phase:
        k3 *= abs(measured) / abs(measured.real)
    for _ in range(20):
        one, two, three = polynomial_tones(level, k3)
        ratio = (three * two / one**2).real
        target = measured.real if in_phase else math.copysign(abs(measured), measured.real)
        k3 *= target / ratio
    return k3, abs(one)


def main(argv=None):
    from meas import model_sim

    try:
        folder, header, cells, vdd = fit.corner_run()
    except MeasurementError as error:
        return waveform.fail("model_iip3", error)

    def deck(title, lo, fragment, params=None):
        return fit.compose(title, header, cells, lo, fragment, params)

    try:
        _, ac = fit.run_deck(folder, "ac", deck("ac", "lo_held.inc", "ac.inc"))
        ratios = {"aux_ratio_p": ac["aux_ratio_p"], "aux_ratio_n": ac["aux_ratio_n"]}
        block_folder, block = fit.run_deck(folder, "block", deck("block", "lo.inc", "block.inc", ratios))
        curve = fit.transconductor_curve(block_folder / "transconductor.dat")
        zif_folder, _ = fit.run_deck(folder, "zif", deck("zif", "lo.inc", "zif.inc"))
        network = fit.if_network(zif_folder / "zif.dat")
        impedance = network[0]

        # two tones of current at the two-tone test's tp level
        pins = ac["h_in"] * fit.A_TONE / 2
        level = 0.5 * (ac["g1_p"] * ac["h_g_p"] + ac["g1_n"] * ac["h_g_n"]) * pins
        inject_folder, _ = fit.run_deck(folder, "inject_two",
                                        deck("inject_two", "lo.inc", "inject_two.inc", {"i_inj": level}))
        wave = waveform.load(inject_folder / "inject_two.dat", ("vif",))
        wanted = waveform.tone(wave, "vif", F_ONE - fit.F_LO, fit.START, WINDOW)
        upper = waveform.tone(wave, "vif", F_TWO - fit.F_LO, fit.START, WINDOW)
        product = waveform.tone(wave, "vif", 2 * F_ONE - F_TWO - fit.F_LO, fit.START, WINDOW)
        k3, shaped = third_order(level, wanted, upper, product)
        switching = abs(wanted) / (abs(impedance) * shaped)
        k3_magnitude, shaped_magnitude = third_order(level, wanted, upper, product, in_phase=False)

        # the transistors' two-tone, as the iip3 row measures it
        text = (fit.ROOT / "bench/twotone.sp").read_text()
        includes = "\n".join(f".include {path}" for path in (
            header, cells, fit.ROOT / "netlist/gunradar_mixer.spice",
            fit.ROOT / "bench/instance.inc", fit.ROOT / "bench/supplies.inc"))
        if ".include bench/mixer.inc" not in text:
            raise MeasurementError(None, "bench/twotone.sp no longer includes bench/mixer.inc")
        text = text.replace(".include bench/mixer.inc", includes)
        text = text.replace(".include bench/", f".include {fit.ROOT}/bench/")
        transistor_folder, _ = fit.run_deck(folder, "twotone", text)
        transistors = twotone.measure(transistor_folder / "twotone.dat", fit.F_LO, F_ONE, F_TWO,
                                      fit.START, WINDOW)

        # the model on the same stimulus
        v_fit = fit.gate_range(block_folder / "transconductor.dat")
        params = fit.nominal_parameters(ac, block, curve, network, vdd, switching, k3, 0.0, v_fit)
        dump = model_sim.run_pins(params, folder / "model", F1=F_ONE, A1=fit.A_TONE, F2=F_TWO,
                                  A2=fit.A_TONE, H_IN=ac["h_in"], T_STOP=fit.START + WINDOW, T_WRITE=0.0)
        model = twotone.measure(dump, fit.F_LO, F_ONE, F_TWO, fit.START, WINDOW)
        (folder / "model_params.txt").write_text("".join(
            f"{name} = {float(value)!r}\n" for name, value in {**params, "H_IN": ac["h_in"]}.items()))

        # the same with K3 fitted to the IM3 ratio's magnitude, for comparison only
        params.update({"G_SW": abs(wanted) / (abs(impedance) * shaped_magnitude), "K3": k3_magnitude})
        dump = model_sim.run_pins(params, folder / "model_magnitude", F1=F_ONE, A1=fit.A_TONE, F2=F_TWO,
                                  A2=fit.A_TONE, H_IN=ac["h_in"], T_STOP=fit.START + WINDOW, T_WRITE=0.0)
        magnitude = twotone.measure(dump, fit.F_LO, F_ONE, F_TWO, fit.START, WINDOW)
    except MeasurementError as error:
        return waveform.fail("model_iip3", error)

    print(f"iip3_error_db = {model.iip3_dbm - transistors.iip3_dbm:.4f}")
    print(f"iip3_model_dbm = {model.iip3_dbm:.4f}")
    print(f"iip3_transistor_dbm = {transistors.iip3_dbm:.4f}")
    print(f"gain_model_db = {model.gain_db:.4f}")
    print(f"gain_transistor_db = {transistors.gain_db:.4f}")
    print(f"quad_k3 = {k3:.6g}")
    print(f"iip3_error_magnitude_fit_db = {magnitude.iip3_dbm - transistors.iip3_dbm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
