# ----------------------------------------------------------------------------
# tone.py    Single-tone sweep at 4 GHz and its cubic fit
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post.system import set_parameter
from tools import rfmeasure as rf

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "tone_sweep.sp"

F0 = 4e9
PERIOD = 1 / F0
STEPS_PER_PERIOD = 64

# Settling
# The tone starts from the operating point. The coupling networks settle
# with about 4.5 ns, and the tone runs five of those before the windows.
# The gate bias networks of M1 and M2 (Rg1 with Cg1, Rg2 with Cg2) then
# settle with about 105 ns at ss_cold, too slow to wait for at every level.
# In 150 ns runs at ss_cold they still held about 4% of the compression at
# -33 and -27 dBm after 26 ns, so the cubic term reads that much small and
# IIP3 about 0.16 dB high.
SETTLE = 24e-9
WINDOW_PERIODS = 8
WINDOW = WINDOW_PERIODS * PERIOD

# The two windows must agree. The gate bias alone moves the gain by up to
# 0.002 dB between them at -15 dBm and ss_cold.
SETTLED_DB = 0.005
SETTLED_MARGIN_MV = 1.0
SOURCE_TOLERANCE = 0.01

SIGNALS = ["v(src)", "v(rf_out)", "v(rf_in)", "v(xdut.d1)", "@n.xtw1.nsg13_lv_nmos[vdss]",
           "v(xdut.xcore.xbuffer_s4)", "v(vss_out)", "@n.xtw5.nsg13_lv_nmos[vdss]"]
FAILURE = re.compile(r"error|already run|unknown model|cannot open|unable to|timestep too small",
                     re.IGNORECASE)

# Levels of available power (dBm)
SWEEP_DBM = [-45.0, -42.0, -39.0, -36.0, -33.0, -30.0, -27.0, -24.0, -21.0, -18.0, -15.0]
SHORT_DBM = [-45.0, -39.0, -33.0, -27.0]

# Cubic fit
# A gain difference below GAIN_FLOOR (relative) is not resolved by the runs.
# A range of levels fits while every residual stays within FIT_SHARE of the
# gain change that the fit gives across the range, or within GAIN_FLOOR. In
# 3 dB steps the share is about a sixth of the error that a fifth-order term
# puts into the cubic term, so 1% keeps that error near 6% (0.25 dB of IIP3).
GAIN_FLOOR = 1e-4
FIT_SHARE = 0.01
FIT_LEAST_LEVELS = 3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def start_deck(folder, name, code, level_dbm=-40.0):
    """Write one copy of the template in folder and start ngspice on it."""
    deck = TEMPLATE.read_text().replace("$ROOT", str(ROOT))
    deck = set_parameter(deck, "tone_code", code)
    deck = set_parameter(deck, "tone_dbm", f"{level_dbm:g}")
    deck = set_parameter(deck, "tone_settle", f"{SETTLE:g}")
    deck = set_parameter(deck, "tone_window", f"{WINDOW:g}")
    deck = set_parameter(deck, "tone_tmax", f"{PERIOD / STEPS_PER_PERIOD:g}")
    title, body = deck.split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", body]
    (folder / f"{name}.sp").write_text("\n".join(lines))
    for stale in ("code.txt", "tone.dat"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log_file:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log_file, stderr=subprocess.STDOUT)


def finish_deck(folder, name, process):
    """Wait for one run and return its CPU seconds.

    The child is reaped with wait4, which returns its own CPU time.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log_path = folder / f"{name}.log"
    if process.returncode != 0:
        raise ValueError(f"{name} ngspice exited with {process.returncode}, see {log_path.name}")
    for line in log_path.read_text().splitlines():
        if FAILURE.search(line):
            raise ValueError(f"{name} log: {line.strip()}")
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, code, level_dbm=-40.0):
    """Run one copy of the template in folder and return its CPU seconds."""
    return finish_deck(folder, name, start_deck(folder, name, code, level_dbm))


def search_code(folder):
    """Code found by the operating-point search, and the CPU seconds it took."""
    cpu = run_deck(folder, "search", -1)
    code = rf.read_values(folder / "code.txt", ["trim_code"])["trim_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise ValueError(f"the search ended on code {code}")
    return int(code), cpu


# ----------------------------------------------------------------------------
# Figures of one level
# ----------------------------------------------------------------------------

def harmonics(time, values, start, orders=(1, 3)):
    """Complex amplitudes of harmonics of F0 over one window from start.

    The samples are put on a grid of STEPS_PER_PERIOD points a period, as
    rfmeasure.tone_amplitude does for the fundamental, and every harmonic is
    taken from that one grid.
    """
    count = WINDOW_PERIODS * STEPS_PER_PERIOD
    grid = start + np.arange(count) * (PERIOD / STEPS_PER_PERIOD)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise ValueError(f"window from {start:g} s is outside the data")
    samples = np.interp(grid, time, values)
    return [2.0 / count * np.sum(samples * np.exp(-2j * np.pi * order * F0 * grid))
            for order in orders]


def window_figures(time, data, start):
    source, = harmonics(time, data["v(src)"], start, orders=(1,))
    output, third = harmonics(time, data["v(rf_out)"], start)
    inside = (time >= start) & (time <= start + WINDOW)
    vds = data["v(xdut.d1)"][inside] - data["v(rf_in)"][inside]
    vdsat = data["@n.xtw1.nsg13_lv_nmos[vdss]"][inside]
    sink_vds = data["v(xdut.xcore.xbuffer_s4)"][inside] - data["v(vss_out)"][inside]
    sink_vdsat = data["@n.xtw5.nsg13_lv_nmos[vdss]"][inside]
    return {
        "source": source,
        "gain": 2 * output / source,
        "h3_dbc": float(rf.db20(third / output)),
        "margin_mv": float(1000 * np.min(vds - vdsat)),
        "m5_margin_mv": float(1000 * np.min(sink_vds - sink_vdsat)),
    }


def read_level(path, level_dbm):
    """Figures of the last window, once it agrees with the one before."""
    time, data = rf.read_wrdata(path, SIGNALS)
    first = window_figures(time, data, SETTLE)
    last = window_figures(time, data, SETTLE + WINDOW)

    expected = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    if abs(abs(last["source"]) / expected - 1) > SOURCE_TOLERANCE:
        raise ValueError(f"{level_dbm:g} dBm: source tone is {abs(last['source']):.5g} V, "
                         f"not {expected:.5g} V")
    drift = float(rf.db20(last["gain"] / first["gain"]))
    if abs(drift) > SETTLED_DB:
        raise ValueError(f"{level_dbm:g} dBm: gain still moving by {drift:.4f} dB")
    if abs(last["margin_mv"] - first["margin_mv"]) > SETTLED_MARGIN_MV:
        raise ValueError(f"{level_dbm:g} dBm: M1 margin still moving ({first['margin_mv']:.1f} "
                         f"to {last['margin_mv']:.1f} mV)")
    return last


def level_name(level_dbm):
    return f"tone_{'m' if level_dbm < 0 else 'p'}{abs(level_dbm):g}dbm"


def run_sweep(folder, levels_dbm, code=None, parallel=False):
    """Trim, or take code, then run one tone a level in its own ngspice process.

    With parallel set, every level runs at once in a folder of its own.
    """
    folder = Path(folder)
    search_cpu = 0.0
    if code is None:
        code, search_cpu = search_code(folder)

    places = {}
    for level in levels_dbm:
        name = level_name(level)
        place = folder / name if parallel else folder
        place.mkdir(exist_ok=True)
        places[level] = (name, place)

    cpu = {}
    if parallel:
        started = {level: start_deck(place, name, code, level) for level, (name, place) in places.items()}
        try:
            for level, (name, place) in places.items():
                cpu[level] = finish_deck(place, name, started[level])
                (place / "tone.dat").replace(place / f"{name}.dat")
        finally:
            for process in started.values():
                if process.returncode is None:
                    process.kill()
                    process.wait()
    else:
        for level, (name, place) in places.items():
            cpu[level] = run_deck(place, name, code, level)
            (place / "tone.dat").replace(place / f"{name}.dat")

    rows = []
    for level, (name, place) in places.items():
        figures = read_level(place / f"{name}.dat", level)
        rows.append({"level_dbm": float(level), "gain": complex(figures["gain"]),
                     "h3_dbc": figures["h3_dbc"], "margin_mv": figures["margin_mv"],
                     "m5_margin_mv": figures["m5_margin_mv"], "cpu_s": cpu[level]})
    return {"code": code, "search_cpu_s": search_cpu, "rows": rows}


def run_short(folder, code=None):
    """The short set, for a fit at every corner, its levels run at once."""
    return run_sweep(folder, SHORT_DBM, code, parallel=True)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# For y = a1 x + a3 x^3 a tone of amplitude A comes out as
# a1 A (1 + 3/4 (a3/a1) A^2). Two tones of amplitude A give third-order
# products as large as the tones where A^2 = 4/3 |a1/a3|, the IIP3
# amplitude, so the gain is |G0| (1 - A^2 / A_IIP3^2) for a compressing a3.
# The input amplitude is proportional to the source voltage, so
# A^2 / A_IIP3^2 equals P / P_IIP3 with both as available power. With
# |G(P)| = |G0| (1 + c P) and P in mW, P_IIP3 = 1 / |c| mW, and
# IIP3 = -10 log10 |c| dBm. The constant between them is 0 dB for this
# voltage-gain form (3.01 dB if c were fitted to the power gain), and the
# 1 dB compression point of the same cubic sits 9.64 dB below IIP3.

def line_fit(power_mw, magnitude):
    """|G| = g0 (1 + c P) by least squares, with residuals relative to g0."""
    design = np.column_stack([np.ones_like(power_mw), power_mw])
    (g0, slope), *_ = np.linalg.lstsq(design, magnitude, rcond=None)
    if g0 <= 0:
        raise ValueError("the fitted small-signal gain is not positive")
    cubic = slope / g0
    residual = magnitude / g0 - (1 + cubic * power_mw)
    return g0, cubic, float(np.max(np.abs(residual)))


def fit_cubic(levels_dbm, gains, floor=GAIN_FLOOR):
    """Cubic term of the gain, fitted from the lowest level up while it holds.

    The lowest FIT_LEAST_LEVELS levels are fitted first, and the next level
    joins while every residual stays within FIT_SHARE of the gain change
    that the fit gives across its range (or within floor). The fit holds
    when it spans at least FIT_LEAST_LEVELS levels and that change is at
    least 10 floors, so the cubic term is resolved.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    magnitude = np.abs(np.asarray(gains, dtype=complex))
    if levels.shape != magnitude.shape:
        raise ValueError("levels and gains differ in length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(magnitude))):
        raise ValueError("NaN or infinite level or gain")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    power = 10 ** (levels / 10)

    result = {"cubic_per_mw": None, "iip3_dbm": None, "residual": None, "holds": False,
              "levels_used": 0, "top_dbm": None}
    if levels.size < FIT_LEAST_LEVELS:
        return result

    for count in range(FIT_LEAST_LEVELS, levels.size + 1):
        g0, cubic, residual = line_fit(power[:count], magnitude[:count])
        change = abs(cubic) * (power[count - 1] - power[0])
        within = residual <= max(FIT_SHARE * change, floor)
        if not within and count > FIT_LEAST_LEVELS:
            break
        result.update(cubic_per_mw=float(cubic), residual=residual, levels_used=count,
                      top_dbm=float(levels[count - 1]),
                      holds=bool(within and change >= 10 * floor),
                      iip3_dbm=float(-10 * math.log10(abs(cubic))) if cubic != 0 else None)
        if not within:
            break
    return result


def p1db_dbm(levels_dbm, gains):
    """Level where the gain is first 1 dB below the gain at the lowest level.

    Interpolated linearly in dB between the two levels around it, and None
    where the sweep does not reach it.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    drop = rf.db20(np.asarray(gains, dtype=complex))
    drop = drop - drop[0]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    for index in range(1, levels.size):
        if drop[index] <= -1:
            low, high = drop[index - 1], drop[index]
            share = (-1 - low) / (high - low)
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return None


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def print_sweep(sweep):
    rows = sweep["rows"]
    levels = [row["level_dbm"] for row in rows]
    gains = [row["gain"] for row in rows]
    fit = fit_cubic(levels, gains)
    p1db = p1db_dbm(levels, gains)

    print("level_dbm    gain_db  phase_deg   h3_dbc  margin_mv  m5_margin_mv    cpu_s")
    for row in rows:
        print(f"{row['level_dbm']:9.1f} {rf.db20(row['gain']):10.4f} "
              f"{math.degrees(np.angle(row['gain'])):10.2f} {row['h3_dbc']:8.1f} "
              f"{row['margin_mv']:10.2f} {row['m5_margin_mv']:13.2f} {row['cpu_s']:8.1f}")
    print(f"search: code {sweep['code']}, {sweep['search_cpu_s']:.1f} s CPU")
    if fit["levels_used"]:
        print(f"fit: {levels[0]:g} to {fit['top_dbm']:g} dBm, {fit['levels_used']} levels, "
              f"residual {fit['residual']:.2e}, {'holds' if fit['holds'] else 'does not hold'}")
    if not fit["holds"]:
        raise ValueError("the cubic fit does not hold over the lowest levels")

    print(f"p1db_dbm = {p1db:.3f}" if p1db is not None else "p1db_dbm: missing, not reached")
    print(f"iip3_dbm = {fit['iip3_dbm']:.3f}")
    print(f"cubic_per_mw = {fit['cubic_per_mw']:.4f}")
    print(f"margin_min_mv = {min(row['margin_mv'] for row in rows):.2f}")
    print(f"m5_margin_min_mv = {min(row['m5_margin_mv'] for row in rows):.2f}")
    print(f"trim_code = {sweep['code']}")


def main():
    parser = argparse.ArgumentParser(description="Single-tone sweep at 4 GHz")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--sweep", action="store_true", help="levels from -45 to -15 dBm")
    choice.add_argument("--short", action="store_true", help="the short set of levels")
    parser.add_argument("--code", type=int, help="trim code, searched when not given")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    levels = SWEEP_DBM if arguments.sweep else SHORT_DBM
    print_sweep(run_sweep(folder, levels, arguments.code))


if __name__ == "__main__":
    main()
