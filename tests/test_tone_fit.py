# ----------------------------------------------------------------------------
# test_tone_fit.py    Known-answer tests of the single-tone fit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.post import tone

SWEEP = np.arange(-45.0, -14.0, 3.0)
FINE = np.arange(-45.0, -14.0, 1.0)
IIP3_DBM = -9.0
G0 = 5.0


def cubic_gains(levels, iip3_dbm=IIP3_DBM, fifth_per_mw2=0.0):
    """Gain of y = a1 x + a3 x^3 (+ a5 x^5) for a tone of available power P."""
    power = 10 ** (np.asarray(levels) / 10)
    cubic = -10 ** (-iip3_dbm / 10)
    return G0 * (1 + cubic * power + fifth_per_mw2 * power ** 2) * np.exp(0.3j)


# ----------------------------------------------------------------------------
# Cubic fit
# ----------------------------------------------------------------------------

def test_pure_cubic_gives_its_iip3():
    fit = tone.fit_cubic(SWEEP, cubic_gains(SWEEP))
    assert fit["holds"]
    assert fit["levels_used"] == SWEEP.size
    assert fit["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=1e-9)
    assert fit["cubic_per_mw"] == pytest.approx(-10 ** (-IIP3_DBM / 10), rel=1e-9)
    assert fit["residual"] < 1e-12


def test_expanding_cubic_keeps_its_sign():
    gains = G0 * (1 + 2.0 * 10 ** (SWEEP / 10))
    fit = tone.fit_cubic(SWEEP, gains)
    assert fit["holds"]
    assert fit["cubic_per_mw"] == pytest.approx(2.0, rel=1e-9)
    assert fit["iip3_dbm"] == pytest.approx(-10 * math.log10(2.0), abs=1e-9)


def test_fifth_order_stops_the_fit_below_the_top():
    gains = cubic_gains(SWEEP, fifth_per_mw2=-40.0)
    fit = tone.fit_cubic(SWEEP, gains)
    assert fit["holds"]
    assert fit["top_dbm"] < SWEEP[-1]
    assert fit["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.3)


def test_unresolved_gains_do_not_hold():
    rng = np.random.default_rng(7)
    gains = G0 * (1 + 1e-3 * rng.standard_normal(SWEEP.size))
    assert not tone.fit_cubic(SWEEP, gains)["holds"]


def test_compression_below_the_floor_does_not_hold():
    levels = SWEEP[:4]
    fit = tone.fit_cubic(levels, cubic_gains(levels, iip3_dbm=10.0))
    assert not fit["holds"]


def test_too_few_levels_do_not_hold():
    fit = tone.fit_cubic(SWEEP[:2], cubic_gains(SWEEP[:2]))
    assert not fit["holds"]
    assert fit["iip3_dbm"] is None


def test_falling_levels_are_refused():
    with pytest.raises(ValueError):
        tone.fit_cubic(SWEEP[::-1], cubic_gains(SWEEP[::-1]))


# ----------------------------------------------------------------------------
# 1 dB compression
# ----------------------------------------------------------------------------

def test_p1db_of_a_cubic_sits_below_iip3():
    # 1 - P/P_IIP3 = 10^(-1/20) puts P1dB 9.64 dB below IIP3.
    expected = IIP3_DBM + 10 * math.log10(1 - 10 ** (-1 / 20))
    assert tone.p1db_dbm(FINE, cubic_gains(FINE)) == pytest.approx(expected, abs=0.05)


def test_p1db_not_reached_is_missing():
    levels = SWEEP[SWEEP <= -30]
    assert tone.p1db_dbm(levels, cubic_gains(levels)) is None


# ----------------------------------------------------------------------------
# One level from a written run
# ----------------------------------------------------------------------------

def write_level(path, level_dbm, a1=5.0, a3=-40.0, drift=0.0):
    step = tone.PERIOD / tone.STEPS_PER_PERIOD
    time = tone.SETTLE + np.arange(2 * tone.WINDOW_PERIODS * tone.STEPS_PER_PERIOD + 1) * step
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    source = amplitude * np.sin(2 * np.pi * tone.F0 * time)
    inner = source / 2
    output = (a1 * (1 + drift * (time - time[0]) / tone.WINDOW)) * inner + a3 * inner ** 3
    drain = 0.3 + 0.01 * np.cos(2 * np.pi * tone.F0 * time)
    sink = 0.4 + output / 2
    columns = [time, source, output, np.full_like(time, 0.02), drain, np.full_like(time, 0.2),
               sink, np.full_like(time, 0.005), np.full_like(time, 0.25)]
    names = ["time"] + tone.SIGNALS
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return amplitude / 2


def test_level_known_answer(tmp_path):
    path = tmp_path / "tone.dat"
    inner = write_level(path, -20.0)
    figures = tone.read_level(path, -20.0)
    fundamental = 5.0 * inner - 30.0 * inner ** 3
    assert abs(figures["gain"]) == pytest.approx(fundamental / inner, rel=1e-5)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(10.0 * inner ** 3 / fundamental), abs=0.01)
    assert figures["margin_mv"] == pytest.approx(70.0, abs=0.01)
    peak = 5.0 * inner - 40.0 * inner ** 3
    assert figures["m5_margin_mv"] == pytest.approx(1000 * (0.4 - peak / 2 - 0.005 - 0.25), abs=0.01)


def test_level_still_moving_is_refused(tmp_path):
    path = tmp_path / "tone.dat"
    write_level(path, -20.0, drift=0.002)
    with pytest.raises(ValueError):
        tone.read_level(path, -20.0)
