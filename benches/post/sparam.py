# ----------------------------------------------------------------------------
# sparam.py    S-parameter figures from the sparam bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tools import rfmeasure as rf

BAND = (3.1e9, 4.85e9)
STABILITY = (0.1e9, 20e9)


GROUNDS = ["v(xdut.xcore.xinput_g1)", "v(vss_in)"]


def same_sweep(freq, other, what):
    if len(freq) != len(other) or (abs(freq - other) > 1e-6 * freq).any():
        raise ValueError(f"{what} have different frequencies")


def s_parameters(forward, reverse, extra=()):
    """Two-port S-parameters from port voltages with a 1 V source behind 50 ohm."""
    freq, driven = rf.read_wrdata(forward, ["v(p1)", "v(rf_out)", "v(rf_in)", "v(xdut.d1)", *extra])
    freq_reverse, reversed_ = rf.read_wrdata(reverse, ["v(p1)", "v(rf_out)"])
    same_sweep(freq, freq_reverse, "forward and reverse runs")
    s11 = 2 * driven["v(p1)"] - 1
    s21 = 2 * driven["v(rf_out)"]
    s12 = 2 * reversed_["v(p1)"]
    s22 = 2 * reversed_["v(rf_out)"] - 1
    return freq, s11, s21, s12, s22, driven


def main(folder):
    band = s_parameters(folder / "band_forward.dat", folder / "band_reverse.dat", GROUNDS)
    freq, s11, s21, s12, s22, driven = band
    s21_band = rf.db20(rf.in_band(freq, s21, *BAND, edges=True))
    s11_band = rf.db20(rf.in_band(freq, s11, *BAND, edges=True))
    s22_band = rf.db20(rf.in_band(freq, s22, *BAND, edges=True))
    s12_band = rf.db20(rf.in_band(freq, s12, *BAND, edges=True))

    # Stability over the wide log sweep and the band points together
    wide = s_parameters(folder / "forward.dat", folder / "reverse.dat")
    # The wide sweep must reach both ends of the range
    k_factor, mu_factor = [], []
    for sweep, edges in ((band, False), (wide, True)):
        sweep_freq, *parameters = sweep[:5]
        k_factor.append(rf.in_band(sweep_freq, rf.rollett_k(*parameters), *STABILITY, edges=edges))
        mu_factor.append(rf.in_band(sweep_freq, rf.edwards_sinsky_mu(*parameters), *STABILITY, edges=edges))

    freq_untrimmed, untrimmed = rf.read_wrdata(folder / "untrimmed.dat", ["v(p1)", "v(rf_out)"])
    s11_untrimmed = rf.db20(rf.in_band(freq_untrimmed, 2 * untrimmed["v(p1)"] - 1, *BAND, edges=True))

    print(f"s21_min_db = {rf.worst(s21_band, 'min'):.4f}")
    print(f"s21_ripple_db = {rf.ripple_db(s21_band):.4f}")
    print(f"s11_max_db = {rf.worst(s11_band, 'max'):.4f}")
    print(f"s22_max_db = {rf.worst(s22_band, 'max'):.4f}")
    print(f"s12_max_db = {rf.worst(s12_band, 'max'):.4f}")
    print(f"s11_untrimmed_db = {rf.worst(s11_untrimmed, 'max'):.4f}")
    print(f"k_min = {rf.worst(np.concatenate(k_factor), 'min'):.4f}")
    print(f"mu_min = {rf.worst(np.concatenate(mu_factor), 'min'):.4f}")
    print(f"s21_4g_db = {rf.value_at(freq, rf.db20(s21), 4e9):.4f}")

    # First stage at 4 GHz, ro and the real next stage included
    first_stage_gain = abs(driven["v(xdut.d1)"] / driven["v(rf_in)"])
    input_impedance = 50 * driven["v(p1)"] / (1 - driven["v(p1)"])
    print(f"a1_4g = {rf.value_at(freq, first_stage_gain, 4e9):.3f}")
    print(f"rin_4g_ohm = {rf.value_at(freq, input_impedance.real, 4e9):.2f}")

    # M1's gate and the input ground at 4 GHz
    # g1 is taken against vss_in, where Cg1 returns, and vss_in against the
    # bench ground, where its lead ends.
    vss_in = driven["v(vss_in)"]
    gate_ratio = abs((driven["v(xdut.xcore.xinput_g1)"] - vss_in) / (driven["v(rf_in)"] - vss_in))
    print(f"g1_ratio_4g = {rf.value_at(freq, gate_ratio, 4e9):.4f}")
    print(f"vss_in_ratio_4g = {rf.value_at(freq, abs(vss_in / driven['v(rf_in)']), 4e9):.4f}")

    # L5's peaking
    # The same trimmed run with L5 shorted, at the upper band edge and 4 GHz.
    shorted_freq, shorted = rf.read_wrdata(folder / "band_l5_shorted.dat",
                                           ["v(p1)", "v(rf_out)", "v(rf_in)", "v(xdut.d1)"])
    same_sweep(freq, shorted_freq, "the runs with L5 built and shorted")
    s21_shorted = rf.db20(2 * shorted["v(rf_out)"])
    print(f"s21_4g85_db = {rf.value_at(freq, rf.db20(s21), BAND[1]):.4f}")
    print(f"s21_4g85_l5_shorted_db = {rf.value_at(freq, s21_shorted, BAND[1]):.4f}")
    print(f"s21_min_l5_shorted_db = {rf.worst(rf.in_band(freq, s21_shorted, *BAND, edges=True), 'min'):.4f}")
    print(f"a1_4g_l5_shorted = {rf.value_at(freq, abs(shorted['v(xdut.d1)'] / shorted['v(rf_in)']), 4e9):.3f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
