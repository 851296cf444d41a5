# ----------------------------------------------------------------------------
# test_rfmeasure.py    Known-answer tests of the measurement library
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import rfmeasure as rf  # noqa: E402

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

AC_FILE = """\
 frequency       v(out)          v(out)          v(in)          
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.00000000e+00 
 1.00000000e+07  9.96067682e-01 -6.25847783e-02  2.00000000e+00 

"""

TRAN_FILE = """\
 time            v(out)          v(in)          
 0.00000000e+00  0.00000000e+00  1.00000000e+00 
 1.00000000e-13  6.28255664e-08  6.28318489e-04 
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_complex_and_real(tmp_path):
    scale, vectors = rf.read_wrdata(write(tmp_path, AC_FILE), ["v(out)", "v(in)"])
    assert scale == pytest.approx([1e6, 1e7])
    assert vectors["v(out)"] == pytest.approx(
        [0.999960523 - 6.28293727e-3j, 0.996067682 - 6.25847783e-2j])
    assert np.iscomplexobj(vectors["v(out)"])
    assert not np.iscomplexobj(vectors["v(in)"])
    assert vectors["v(in)"] == pytest.approx([1.0, 2.0])


def test_read_real_pair(tmp_path):
    scale, vectors = rf.read_wrdata(write(tmp_path, TRAN_FILE), ["v(out)", "v(in)"])
    assert scale == pytest.approx([0.0, 1e-13])
    assert vectors["v(in)"] == pytest.approx([1.0, 6.28318489e-4])
    assert vectors["v(out)"] == pytest.approx([0.0, 6.28255664e-8])


@pytest.mark.parametrize("text, names", [
    ("", ["v(out)"]),
    ("\n\n", ["v(out)"]),
    (" time v(out)\n", ["v(out)"]),
    (" time v(out)\n 0 1\n 1\n", ["v(out)"]),
    (" time v(out)\n 0 1 2\n", ["v(out)"]),
    (" time v(out)\n 0 1\n 1 abc\n", ["v(out)"]),
    (" time v(out)\n 0 1\n 1 nan\n", ["v(out)"]),
    (" time v(out)\n 0 1\n time v(out)\n 1 2\n", ["v(out)"]),
    (" time v(out)\n 0 1\n", ["v(in)"]),
    (" time v(out) v(in)\n 0 1 2\n", ["v(out)"]),
    ("0 1\n1 2\n", ["v(out)"]),
])
def test_read_rejects_garbled(tmp_path, text, names):
    with pytest.raises(ValueError):
        rf.read_wrdata(write(tmp_path, text), names)


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        rf.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# ----------------------------------------------------------------------------
# Levels and picks
# ----------------------------------------------------------------------------

def test_db20():
    assert rf.db20(10.0) == pytest.approx(20.0)
    assert rf.db20(-0.1) == pytest.approx(-20.0)
    assert rf.db20(3 + 4j) == pytest.approx(20 * math.log10(5))


@pytest.mark.parametrize("values", [[1.0, -2.0, 0.5], [0.5, -2.0, 1.0]])
def test_ripple(values):
    assert rf.ripple_db(values) == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0], [2.0, -1.0, 3.0]])
def test_worst_both_orders(values):
    assert rf.worst(values, "min") == -1.0
    assert rf.worst(values, "max") == 3.0


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        rf.worst([1.0, 2.0], "mean")
    with pytest.raises(ValueError):
        rf.worst([], "min")
    with pytest.raises(ValueError):
        rf.worst([1.0, float("nan")], "max")


def test_in_band_includes_both_ends():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    values = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    assert list(rf.in_band(freq, values, 2e9, 4e9)) == [20.0, 30.0, 40.0]


def test_in_band_edges_within_a_hertz():
    freq = np.array([3.1e9 - 0.4, 4e9, 4.85e9 - 0.4])
    assert len(rf.in_band(freq, freq, 3.1e9, 4.85e9, edges=True)) == 3
    with pytest.raises(ValueError, match="band edge"):
        rf.in_band(freq[1:], freq[1:], 3.1e9, 4.85e9, edges=True)
    with pytest.raises(ValueError, match="band edge"):
        rf.in_band(freq[:-1], freq[:-1], 3.1e9, 4.85e9, edges=True)


def test_in_band_rejects_empty_band():
    with pytest.raises(ValueError):
        rf.in_band([1e9, 5e9], [1.0, 2.0], 2e9, 4e9)
    with pytest.raises(ValueError):
        rf.in_band([1e9, 5e9], [1.0], 0.0, 6e9)


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def test_rollett_k_by_hand():
    # D = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025) / (2 x 0.2)
    assert rf.rollett_k(0.5, 2.0, 0.1, 0.5) == pytest.approx(1.25625)


def test_rollett_k_matched_attenuator():
    # D = -0.25, K = (1 + 0.0625) / (2 x 0.25)
    assert rf.rollett_k(0.0, 0.5, 0.5, 0.0) == pytest.approx(2.125)


def test_rollett_k_complex_vector():
    s11 = np.array([0.3 + 0.4j, 0.0])
    s22 = np.array([0.5j, 0.0])
    s21 = np.array([2.0, 0.5])
    s12 = np.array([0.1j, 0.5])
    # D = -0.2 - 0.05j, K = (1 - 0.25 - 0.25 + 0.0425) / (2 x 0.2)
    assert rf.rollett_k(s11, s21, s12, s22) == pytest.approx([1.35625, 2.125])


def test_mu_by_hand():
    # Matched attenuator: mu = 1 / |S12 S21|
    assert rf.edwards_sinsky_mu(0.0, 0.5, 0.5, 0.0) == pytest.approx(4.0)
    # Series 50 ohm between 50 ohm ports is lossy but on the edge, mu = 1
    assert rf.edwards_sinsky_mu(1 / 3, 2 / 3, 2 / 3, 1 / 3) == pytest.approx(1.0)


def test_mu_below_one_for_gain_with_feedback():
    assert rf.edwards_sinsky_mu(0.5, 5.0, 0.2, 0.5) < 1.0


def test_noise_figure_equal_source_noise():
    # Amplifier noise equal to that of the 50 ohm source doubles the noise
    vn = math.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    assert rf.noise_figure_db(vn) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert rf.noise_figure_db(vn) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_scales_with_source():
    vn = math.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    assert rf.noise_figure_db(vn, rs=100.0) == pytest.approx(10 * math.log10(1.5))
    assert rf.noise_figure_db(vn, t0=580.0) == pytest.approx(10 * math.log10(1.5))
    assert rf.noise_figure_db([0.0, vn]) == pytest.approx([0.0, 10 * math.log10(2)])


def test_noise_figure_rejects_bad_density():
    with pytest.raises(ValueError):
        rf.noise_figure_db(-1e-9)
    with pytest.raises(ValueError):
        rf.noise_figure_db(float("nan"))


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

F0 = 4e9


def nonuniform_tone(amplitude, phase, periods=12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=periods * 200) / (200 * F0)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = (0.1 + amplitude * np.cos(2 * np.pi * F0 * t + phase)
         + 0.05 * np.cos(2 * np.pi * 3 * F0 * t))
    return t, v


@pytest.mark.parametrize("phase", [0.7, -0.7, 2.5])
def test_tone_amplitude_and_phase(phase):
    t, v = nonuniform_tone(0.3, phase)
    tone = rf.tone_amplitude(t, v, F0, t_start=2 / F0, n_periods=8)
    assert abs(tone) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(tone) == pytest.approx(phase, abs=2e-3)


def test_tone_gain_ratio():
    t, v_in = nonuniform_tone(0.01, 0.2)
    _, v_out = nonuniform_tone(0.063, 1.2)
    gain = (rf.tone_amplitude(t, v_out, F0, 2 / F0, 8)
            / rf.tone_amplitude(t, v_in, F0, 2 / F0, 8))
    assert rf.db20(gain) == pytest.approx(20 * math.log10(6.3), abs=0.02)
    assert np.angle(gain) == pytest.approx(1.0, abs=2e-3)


def test_tone_window_outside_data():
    t, v = nonuniform_tone(0.3, 0.0, periods=4)
    with pytest.raises(ValueError):
        rf.tone_amplitude(t, v, F0, t_start=1 / F0, n_periods=4)
    with pytest.raises(ValueError):
        rf.tone_amplitude(t, v, F0, t_start=-1e-12, n_periods=1)


def test_tone_rejects_unordered_time():
    with pytest.raises(ValueError):
        rf.tone_amplitude([0.0, 2e-9, 1e-9, 3e-9], [0, 1, 0, 1], 1e9, 0.0, 1)


TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_edge_time_rising_and_falling():
    assert rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25) == pytest.approx(0.25)
    assert rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25, rising=False) == pytest.approx(1.75)


def test_edge_time_after():
    assert rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25, after=1.0) == pytest.approx(2.25)
    assert rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25, after=0.2) == pytest.approx(0.25)
    assert rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25, rising=False,
                        after=2.0) == pytest.approx(3.75)


def test_edge_time_without_crossing():
    with pytest.raises(ValueError):
        rf.edge_time(TRIANGLE_T, TRIANGLE_V, 1.5)
    with pytest.raises(ValueError):
        rf.edge_time(TRIANGLE_T, TRIANGLE_V, 0.25, after=3.5)


# ----------------------------------------------------------------------------
# Bias figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("i_stage", [3.03e-3, 2.97e-3])
def test_trim_error_both_sides(i_stage):
    assert rf.trim_error_pct(i_stage, 1.5e-3) == pytest.approx(1.0)


def test_trim_error_ratio():
    assert rf.trim_error_pct(3.03e-3, 3.0e-3, ratio=1.0) == pytest.approx(1.0)
    assert rf.trim_error_pct(3.0e-3, 3.0e-3) == pytest.approx(50.0)


def test_trim_error_rejects_zero_reference():
    with pytest.raises(ValueError):
        rf.trim_error_pct(3e-3, 0.0)


@pytest.mark.parametrize("pairs", [
    [(0.30, 0.10), (0.25, 0.20), (-0.40, -0.15)],
    [(-0.40, -0.15), (0.25, 0.20), (0.30, 0.10)],
])
def test_vds_margin_least_both_orders(pairs):
    assert rf.vds_margin_mv(pairs) == pytest.approx(50.0)


def test_vds_margin_triode_is_negative():
    assert rf.vds_margin_mv([(0.30, 0.10), (-0.10, -0.15)]) == pytest.approx(-50.0)
    assert rf.vds_margin_mv([(0.05, 0.12), (0.30, 0.10)]) == pytest.approx(-70.0)


def test_vds_margin_rejects_bad_input():
    with pytest.raises(ValueError):
        rf.vds_margin_mv([])
    with pytest.raises(ValueError):
        rf.vds_margin_mv([(float("nan"), 0.1)])


# ----------------------------------------------------------------------------
# value_at
# ----------------------------------------------------------------------------

def test_value_at_interpolates_between_points():
    freq = np.array([1e9, 3e9, 5e9])
    values = np.array([10.0, 20.0, 0.0])
    assert rf.value_at(freq, values, 4e9) == pytest.approx(10.0)
    assert rf.value_at(freq, values, 2e9) == pytest.approx(15.0)


def test_value_at_rejects_outside_and_garbled():
    freq = np.array([1e9, 3e9])
    with pytest.raises(ValueError):
        rf.value_at(freq, np.array([1.0, 2.0]), 4e9)
    with pytest.raises(ValueError):
        rf.value_at(freq, np.array([1.0, np.nan]), 2e9)
    with pytest.raises(ValueError):
        rf.value_at(np.array([3e9, 1e9]), np.array([1.0, 2.0]), 2e9)


# ----------------------------------------------------------------------------
# read_values
# ----------------------------------------------------------------------------

def test_read_values_known_file(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("vds_m1 = 3.250000e-01\nvdsat_m1 = 1.800000e-01\n\n")
    assert rf.read_values(path, ["vdsat_m1", "vds_m1"]) == {"vdsat_m1": 0.18, "vds_m1": 0.325}


@pytest.mark.parametrize("text", [
    "vds_m1 = 0.3\n",                       # missing name
    "vds_m1 = 0.3\nvdsat_m1 = abc\n",       # garbled number
    "vds_m1 = 0.3\nvdsat_m1 = nan\n",       # not finite
    "vds_m1 = 0.3\nvds_m1 = 0.4\nvdsat_m1 = 0.1\n",   # twice
    "vds_m1 0.3\nvdsat_m1 = 0.1\n",         # no equals sign
])
def test_read_values_rejects(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rf.read_values(path, ["vds_m1", "vdsat_m1"])


def test_read_values_missing_file(tmp_path):
    with pytest.raises(ValueError):
        rf.read_values(tmp_path / "absent.txt", ["vds_m1"])


# ----------------------------------------------------------------------------
# farthest_from
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.9, 1.3], [1.3, 0.9]])
def test_farthest_from_either_order(values):
    assert rf.farthest_from(values, 1.0) == pytest.approx(1.3)


def test_farthest_from_below():
    assert rf.farthest_from([1.05, 0.2], 1.0) == pytest.approx(0.2)
    assert rf.farthest_from([0.2, 1.05], 1.0) == pytest.approx(0.2)


def test_farthest_from_rejects_garbled():
    with pytest.raises(ValueError):
        rf.farthest_from([1.0, float("nan")], 1.0)
    with pytest.raises(ValueError):
        rf.farthest_from([], 1.0)


def test_trim_error_signed_keeps_direction():
    assert rf.trim_error_pct(3.15e-3, 1.5e-3, signed=True) == pytest.approx(5.0)
    assert rf.trim_error_pct(2.85e-3, 1.5e-3, signed=True) == pytest.approx(-5.0)
    assert rf.trim_error_pct(2.85e-3, 1.5e-3) == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# pin_code and settled_mean
# ----------------------------------------------------------------------------

def test_pin_code_reads_pins():
    data = {f"v(code{bit})": np.array([0.0, 1.08 * ((11 >> bit) & 1)]) for bit in range(4)}
    assert rf.pin_code(data, -1, 1.08) == 11
    assert rf.pin_code(data, 0, 1.08) == 0


def test_pin_code_msb_is_code3():
    data = {f"v(code{bit})": np.array([1.2 * (bit == 3)]) for bit in range(4)}
    assert rf.pin_code(data, 0, 1.2) == 8


def test_pin_code_rejects_mid_supply():
    data = {f"v(code{bit})": np.array([0.6]) for bit in range(4)}
    with pytest.raises(ValueError):
        rf.pin_code(data, 0, 1.2)


def test_settled_mean_of_a_flat_tail():
    t = np.linspace(0, 1e-6, 1001)
    v = 3e-3 * (1 - np.exp(-t / 20e-9))
    assert rf.settled_mean(t, v, 1e-6, 20e-9, 200e-9, 0.5) == pytest.approx(3e-3, rel=1e-6)


def test_settled_mean_rejects_a_moving_value():
    t = np.linspace(0, 1e-6, 1001)
    v = 3e-3 * (1 - np.exp(-t / 300e-9))
    with pytest.raises(ValueError):
        rf.settled_mean(t, v, 1e-6, 20e-9, 200e-9, 0.5)


def test_settled_mean_rejects_empty_windows():
    t = np.linspace(0, 1e-7, 11)
    with pytest.raises(ValueError):
        rf.settled_mean(t, t, 1e-6, 20e-9, 200e-9, 0.5)
