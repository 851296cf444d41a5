# ----------------------------------------------------------------------------
# test_post_rf.py    Known-answer tests of the sparam, noise, headroom and startup posts
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


from benches.post import headroom, noise, sparam, startup


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def write_complex(path, scale_name, scale, vectors):
    """wrdata layout with wr_singlescale and wr_vecnames, complex as two columns."""
    header = [scale_name]
    columns = [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header += [name]
            columns += [values]
    lines = [" ".join(header)] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# sparam: a series resistor between the ports
# ----------------------------------------------------------------------------
# With 1 V behind 50 ohm and 50 ohm at the far port, V1 = (R + 50)/(R + 100)
# and V2 = 50/(R + 100), so S11 = R/(R + 100), S21 = 100/(R + 100) and K = 1.

FREQ = np.geomspace(1e8, 2e10, 93)

# The linear band sweep as ngspice sums it, so the last point can land a
# fraction of a hertz off 4.85 GHz
BAND_FREQ = 3.1e9 + np.cumsum(np.r_[0.0, np.full(175, 1e7)])


def write_ports(folder, s11, s21, s12, s22, band_freq=BAND_FREQ):
    """Port voltages that give these S-parameters, each port driven in turn.

    Each argument is a function of frequency, evaluated on both sweeps.
    """
    for prefix, freq in (("", FREQ), ("band_", band_freq)):
        a, b, c, d = (np.broadcast_to(s(freq), freq.shape) for s in (s11, s21, s12, s22))
        vectors = {"v(p1)": (1 + a) / 2 + 0j, "v(rf_out)": b / 2 + 0j,
                   "v(rf_in)": (1 + a) / 2 + 0j, "v(xdut.d1)": (1 + a) / 2 + 0j}
        if prefix:
            # vss_in at a tenth of rf_in, g1 a twentieth of the way from it
            vss_in = vectors["v(rf_in)"] / 10
            write_complex(folder / "band_l5_shorted.dat", "frequency", freq,
                          {**vectors, "v(rf_out)": b / 4 + 0j})
            vectors.update({"v(xdut.xcore.xinput_g1)": vss_in + (vectors["v(rf_in)"] - vss_in) / 20,
                            "v(vss_in)": vss_in})
        write_complex(folder / f"{prefix}forward.dat", "frequency", freq, vectors)
        write_complex(folder / f"{prefix}reverse.dat", "frequency", freq,
                      {"v(p1)": c / 2 + 0j, "v(rf_out)": (1 + d) / 2 + 0j})
    a, b = s11(band_freq), s21(band_freq)
    write_complex(folder / "untrimmed.dat", "frequency", band_freq,
                  {"v(p1)": np.broadcast_to((1 + a) / 2 + 0j, band_freq.shape),
                   "v(rf_out)": np.broadcast_to(b / 2 + 0j, band_freq.shape)})


def series_resistor(folder, resistance, band_freq=BAND_FREQ):
    s11 = lambda freq: resistance(freq) / (resistance(freq) + 100)
    s21 = lambda freq: 100 / (resistance(freq) + 100)
    write_ports(folder, s11, s21, s21, s11, band_freq)


def test_sparam_series_resistor(tmp_path, capsys):
    series_resistor(tmp_path, lambda freq: 50 + 50 * freq / 1e9)
    sparam.main(tmp_path)
    values = printed(capsys)
    s21_low = 20 * math.log10(100 / (50 + 50 * 3.1 + 100))
    s21_high = 20 * math.log10(100 / (50 + 50 * 4.85 + 100))
    assert values["s21_min_db"] == pytest.approx(s21_high, abs=1e-3)
    assert values["s21_ripple_db"] == pytest.approx(s21_low - s21_high, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10((50 + 50 * 4.85) / (50 + 50 * 4.85 + 100)), abs=1e-3)
    assert values["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert values["mu_min"] == pytest.approx(1.0, abs=1e-6)
    assert values["rin_4g_ohm"] == pytest.approx(50 + 50 * 4 + 50, rel=1e-3)
    assert values["g1_ratio_4g"] == pytest.approx(0.05, abs=1e-6)
    assert values["vss_in_ratio_4g"] == pytest.approx(0.1, abs=1e-6)
    assert values["s21_4g85_l5_shorted_db"] == pytest.approx(s21_high - 20 * math.log10(2), abs=1e-3)
    assert values["s21_4g85_db"] == pytest.approx(s21_high, abs=1e-3)


def test_sparam_forward_and_reverse_not_swapped(tmp_path, capsys):
    # An amplifier with 20 dB forward and -20 dB reverse, near matched.
    constant = lambda value: (lambda freq: np.full_like(freq, value))
    write_ports(tmp_path, constant(0.01), constant(10.0), constant(0.1), constant(0.01))
    sparam.main(tmp_path)
    values = printed(capsys)
    delta = 0.01 * 0.01 - 10 * 0.1
    assert values["s21_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert values["s11_max_db"] == pytest.approx(-40.0, abs=1e-6)
    assert values["k_min"] == pytest.approx((1 - 2 * 0.01 ** 2 + delta ** 2) / (2 * 10 * 0.1), abs=1e-6)
    assert values["mu_min"] == pytest.approx((1 - 0.01 ** 2) / (abs(0.01 - delta * 0.01) + 10 * 0.1), abs=1e-4)


def test_sparam_output_match_and_isolation(tmp_path, capsys):
    # S22 and S12 are each unequal to their mirror terms, so a swap shows.
    constant = lambda value: (lambda freq: np.full_like(freq, value))
    write_ports(tmp_path, constant(0.02), constant(10.0), constant(0.05), constant(0.4))
    sparam.main(tmp_path)
    values = printed(capsys)
    assert values["s22_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)
    assert values["s12_max_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-6)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)


def test_sparam_band_edges_judged(tmp_path, capsys):
    # S11 peaks at the upper band edge, between the points of a log sweep.
    s11 = lambda freq: np.where(np.abs(freq - 4.85e9) < 2e6, 0.5, 0.01)
    constant = lambda value: (lambda freq: np.full_like(freq, value))
    write_ports(tmp_path, s11, constant(10.0), constant(0.01), constant(0.01))
    sparam.main(tmp_path)
    assert printed(capsys)["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("band_freq", [BAND_FREQ[1:], BAND_FREQ[:-1]])
def test_sparam_refuses_band_without_an_edge(tmp_path, band_freq):
    series_resistor(tmp_path, lambda freq: np.full_like(freq, 50.0), band_freq)
    with pytest.raises(ValueError, match="band edge"):
        sparam.main(tmp_path)


def test_sparam_rejects_missing_and_garbled(tmp_path):
    series_resistor(tmp_path, lambda freq: np.full_like(freq, 50.0))
    (tmp_path / "reverse.dat").unlink()
    with pytest.raises(ValueError):
        sparam.main(tmp_path)
    series_resistor(tmp_path, lambda freq: np.full_like(freq, 50.0))
    text = (tmp_path / "band_forward.dat").read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    (tmp_path / "band_forward.dat").write_text("\n".join(text))
    with pytest.raises(ValueError):
        sparam.main(tmp_path)


# ----------------------------------------------------------------------------
# noise: F = 2 and F = 4 in the band
# ----------------------------------------------------------------------------

def test_noise_known_factor(tmp_path, capsys):
    freq = np.linspace(3.1e9, 4.85e9, 8)
    factor = np.where(freq < 4e9, 2.0, 4.0)
    density = np.sqrt(4 * BOLTZMANN * 290 * 50 * (factor - 1))
    write_complex(tmp_path / "noise.dat", "frequency", freq, {"inoise_spectrum": density})
    noise.main(tmp_path)
    values = printed(capsys)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(4), abs=1e-3)
    assert values["nf_min_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_noise_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        noise.main(tmp_path)


# ----------------------------------------------------------------------------
# headroom: the least margin of M1 and M2, in both orders, and the sink's
# ----------------------------------------------------------------------------

def write_headroom(folder, m1, m2, feed_code15=0.25, m5=(0.40, 0.25)):
    stack = {"vds_m1": m1[0], "vdsat_m1": m1[1], "vds_m2": m2[0], "vdsat_m2": m2[1],
             "vds_feed": 0.25, "vdsat_feed": 0.1, "x_volts": 0.4, "vds_m5": m5[0], "vdsat_m5": m5[1]}
    (folder / "headroom.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in stack.items()))
    for code in (0, 15):
        ends = {name: stack[name] for name in headroom.ENDS}
        if code == 15:
            ends["vds_feed"] = feed_code15
        (folder / f"headroom_code{code}.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in ends.items()))


@pytest.mark.parametrize("m1, m2", [((0.30, 0.20), (0.50, 0.20)), ((0.50, 0.20), (0.30, 0.20))])
def test_headroom_least_margin(tmp_path, capsys, m1, m2):
    write_headroom(tmp_path, m1, m2)
    headroom.main(tmp_path)
    values = printed(capsys)
    assert values["margin_mv"] == pytest.approx(100.0)
    assert values["feed_margin_mv"] == pytest.approx(150.0)


def test_headroom_feed_judged_at_range_end(tmp_path, capsys):
    write_headroom(tmp_path, (0.3, 0.2), (0.5, 0.2), feed_code15=0.08)
    headroom.main(tmp_path)
    assert printed(capsys)["feed_margin_mv"] == pytest.approx(-20.0)


@pytest.mark.parametrize("m5, margin", [((0.40, 0.25), 150.0), ((0.20, 0.25), -50.0)])
def test_headroom_sink_margin(tmp_path, capsys, m5, margin):
    write_headroom(tmp_path, (0.3, 0.2), (0.5, 0.2), m5=m5)
    headroom.main(tmp_path)
    values = printed(capsys)
    assert values["m5_margin_mv"] == pytest.approx(margin)
    assert values["margin_mv"] == pytest.approx(100.0)


def test_headroom_rejects_missing_file(tmp_path):
    write_headroom(tmp_path, (0.3, 0.2), (0.5, 0.2))
    (tmp_path / "headroom_code15.txt").unlink()
    with pytest.raises(ValueError):
        headroom.main(tmp_path)


# ----------------------------------------------------------------------------
# startup: the ratio farther from 1, in both orders
# ----------------------------------------------------------------------------

def write_startup(folder, ramp, forced):
    time = np.linspace(0, 10e-6, 1001)
    level = startup.I_NOM * startup.l1_dc_resistance()
    write_complex(folder / "startup.dat", "time", time,
                  {"v(rf_r)": np.where(time > 2e-6, ramp * level, 0.0),
                   "v(rf_f)": np.where(time > 5e-6, forced * level, 0.0)})


@pytest.mark.parametrize("ramp, forced, worst", [(1.0, 0.2, 0.2), (0.2, 1.0, 0.2), (1.1, 1.4, 1.4)])
def test_startup_worse_ratio(tmp_path, capsys, ramp, forced, worst):
    write_startup(tmp_path, ramp, forced)
    startup.main(tmp_path)
    assert printed(capsys)["bias_ratio"] == pytest.approx(worst, abs=1e-4)


def test_startup_reads_late_enough(tmp_path, capsys):
    # A forced copy that only starts at 9.5 us has not started at its read time.
    time = np.linspace(0, 10e-6, 1001)
    level = startup.I_NOM * startup.l1_dc_resistance()
    write_complex(tmp_path / "startup.dat", "time", time,
                  {"v(rf_r)": np.full_like(time, level), "v(rf_f)": np.where(time > 9.5e-6, level, 0.0)})
    startup.main(tmp_path)
    assert printed(capsys)["bias_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_startup_rejects_missing_vector(tmp_path):
    time = np.linspace(0, 10e-6, 11)
    write_complex(tmp_path / "startup.dat", "time", time, {"v(rf_r)": time})
    with pytest.raises(ValueError):
        startup.main(tmp_path)


# ----------------------------------------------------------------------------
# L1 DC resistance against the coil's DC ratio
# ----------------------------------------------------------------------------

def test_l1_dc_resistance_follows_the_run(monkeypatch):
    from benches.post import stack
    for name in ("SIGNOFF_COIL_DC_RATIO", "SIGNOFF_coil_dc_ratio"):
        monkeypatch.delenv(name, raising=False)
    assert stack.l1_dc_resistance() == pytest.approx(stack.R_L1)
    monkeypatch.setenv("SIGNOFF_COIL_DC_RATIO", "0.5")
    assert stack.l1_dc_resistance() == pytest.approx(0.5 * stack.R_L1)
