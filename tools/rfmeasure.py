# ----------------------------------------------------------------------------
# rfmeasure.py    Figures of the benches from ngspice wrdata files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
EDGE_HZ = 1.0


# ----------------------------------------------------------------------------
# Raw data
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one scale column.

    The deck must set wr_singlescale and wr_vecnames before wrdata, so the
    file starts with one header line (the scale name, then one name for each
    real vector or the same name twice for a complex vector, as real and
    imaginary columns) followed by rows of numbers. Blank lines are skipped.
    A file holding more than one plot (a second header) is rejected.

    names lists the vectors in the order given to wrdata. The result is
    (scale, vectors), where vectors maps each name to a float array or, for
    a complex vector, a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if not rows:
        raise ValueError(f"{path}: header without data")

    # Column layout from the header
    columns = {}
    position = 1
    for name in names:
        if position >= len(header) or header[position] != name:
            raise ValueError(f"{path}: expected vector {name} in column "
                             f"{position + 1} of the header {header}")
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        columns[name] = (position, width)
        position += width
    if position != len(header):
        raise ValueError(f"{path}: header {header} has columns beyond {names}")

    # Numbers
    table = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {index + 2} has {len(fields)} "
                             f"columns, the header has {len(header)}")
        try:
            table[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {index + 2} is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")

    scale = table[:, 0]
    vectors = {}
    for name, (start, width) in columns.items():
        if width == 2:
            vectors[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            vectors[name] = table[:, start]
    return scale, vectors


# ----------------------------------------------------------------------------
# Levels and picks
# ----------------------------------------------------------------------------

def read_values(path, names):
    """Read the lines 'name = number' that ngspice's print writes to a file.

    Every name asked for must appear exactly once with a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = [part.strip() for part in line.split("=")]
        if len(parts) != 2 or not parts[0]:
            raise ValueError(f"{path}: unreadable line {line!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise ValueError(f"{path}: {parts[0]} has no number") from None
        if parts[0] in found:
            raise ValueError(f"{path}: {parts[0]} appears twice")
        found[parts[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise ValueError(f"{path}: {', '.join(bad)} not finite")
    return {name: found[name] for name in names}


def db20(x):
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def ripple_db(db_values):
    """Peak-to-peak spread of a response in dB."""
    db_values = _finite_array(db_values)
    return float(np.max(db_values) - np.min(db_values))


def worst(values, kind):
    """Least ("min") or greatest ("max") of several values."""
    values = _finite_array(values)
    if kind == "min":
        return float(np.min(values))
    if kind == "max":
        return float(np.max(values))
    raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")


def farthest_from(values, centre):
    """The value farthest from centre, for rows bounded on both sides."""
    values = _finite_array(values)
    return float(values[np.argmax(np.abs(values - centre))])


def in_band(freq, values, f_low, f_high, edges=False):
    """Values whose frequency lies in [f_low, f_high], both ends included.

    A point within 1 Hz of an end counts as on it, because a linear sweep
    sums its step and can land a fraction of a hertz short. With edges set,
    a sweep that has no point on either end is refused.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.shape != values.shape:
        raise ValueError("freq and values differ in length")
    inside = (freq >= f_low - EDGE_HZ) & (freq <= f_high + EDGE_HZ)
    if not np.any(inside):
        raise ValueError(f"no point between {f_low:g} and {f_high:g} Hz")
    if edges:
        for edge in (f_low, f_high):
            if not np.any(np.abs(freq - edge) <= EDGE_HZ):
                raise ValueError(f"the sweep has no point at the band edge {edge:g} Hz")
    return values[inside]


def value_at(freq, values, f0):
    """Value at f0, linear in frequency between the two nearest points."""
    freq = _finite_array(freq)
    values = _finite_array(values)
    if freq.shape != values.shape:
        raise ValueError("freq and values differ in length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must increase")
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{f0:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(f0, freq, values))


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def rollett_k(s11, s21, s12, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21."""
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    return numerator / (2.0 * np.abs(s12 * s21))


def edwards_sinsky_mu(s11, s21, s12, s22):
    """mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21.

    The two-port is unconditionally stable where mu exceeds 1.
    """
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(inoise_density, rs=50.0, t0=290.0):
    """NF = 10 log10(1 + vn^2 / (4 k T0 Rs)).

    vn is the input-referred noise voltage density (V/sqrt(Hz)) from .noise,
    with the source resistor made noiseless in the bench, so that vn holds
    the amplifier's noise alone.
    """
    vn = np.asarray(inoise_density, dtype=float)
    if np.any(vn < 0) or not np.all(np.isfinite(vn)):
        raise ValueError("noise density must be finite and not negative")
    factor = 1.0 + vn ** 2 / (4.0 * BOLTZMANN * t0 * rs)
    return 10.0 * np.log10(factor)


# ----------------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------------

def tone_amplitude(t, v, f0, t_start, n_periods, points_per_period=64):
    """Complex amplitude of the f0 component over n_periods from t_start.

    The samples are first put on a uniform grid by linear interpolation.
    For v = A cos(2 pi f0 t + phi) the result is A exp(j phi), with the phase
    taken from t = 0, so the ratio of two tones gives gain and phase.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be equal arrays of two or more points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if n_periods < 1 or points_per_period < 8:
        raise ValueError("need at least one period of 8 or more points")

    period = 1.0 / f0
    t_stop = t_start + n_periods * period
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is outside the "
                         f"data ({t[0]:g} to {t[-1]:g} s)")

    count = n_periods * points_per_period
    grid = t_start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, t, v)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def edge_time(t, v, level, rising=True, after=0.0):
    """First time at or after `after` where v crosses level in the given sense."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be equal arrays of two or more points")

    before, later = v[:-1], v[1:]
    if rising:
        crossing = (before < level) & (later >= level)
    else:
        crossing = (before > level) & (later <= level)
    for index in np.flatnonzero(crossing):
        fraction = (level - before[index]) / (later[index] - before[index])
        time = t[index] + fraction * (t[index + 1] - t[index])
        if time >= after:
            return float(time)
    sense = "rising" if rising else "falling"
    raise ValueError(f"no {sense} crossing of {level:g} after {after:g} s")


def pin_code(data, index, vdd, bits=4):
    """Binary code on the pins code0 (LSB) upwards at one sample.

    A pin within 30% of vdd around mid-supply is neither low nor high, which
    is an error rather than a guess.
    """
    code = 0
    for bit in range(bits):
        level = data[f"v(code{bit})"][index]
        if abs(level - 0.5 * vdd) < 0.3 * vdd:
            raise ValueError(f"code{bit} is at {level:.3f} V, neither low nor high")
        code += int(level > 0.5 * vdd) << bit
    return code


def settled_mean(t, v, t_end, window, span, tolerance_pct):
    """Mean of v over the window before t_end, once it has stopped moving.

    The mean over the same window span seconds earlier must agree within
    tolerance_pct of the last one, otherwise the value is still settling.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    last = (t >= t_end - window) & (t <= t_end)
    earlier = (t >= t_end - span - window) & (t <= t_end - span)
    if not last.any() or not earlier.any():
        raise ValueError("the windows hold no samples")
    now, before = float(np.mean(v[last])), float(np.mean(v[earlier]))
    if abs(now - before) > tolerance_pct / 100 * abs(now):
        raise ValueError(f"still moving ({before:.6g} to {now:.6g})")
    return now


# ----------------------------------------------------------------------------
# Bias figures
# ----------------------------------------------------------------------------

def trim_error_pct(i_stage, i_ref, ratio=2.0, signed=False):
    """100 |I_S - ratio I_REF| / (ratio I_REF), or with its sign kept."""
    target = ratio * i_ref
    if target == 0 or not math.isfinite(target) or not math.isfinite(i_stage):
        raise ValueError("currents must be finite and the target not zero")
    error = 100.0 * (i_stage - target) / abs(target)
    return error if signed else abs(error)


def vds_margin_mv(pairs):
    """Least saturation margin in mV over (vds, vdsat) pairs of several devices.

    An nMOS gives vds - vdsat. A pMOS, reported with negative vds and vdsat,
    gives vdsat - vds, so a reversed or triode device is negative either way.
    """
    margins = []
    for vds, vdsat in pairs:
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise ValueError("vds and vdsat must be finite")
        margin = vdsat - vds if vdsat < 0 else vds - vdsat
        margins.append(1000.0 * margin)
    if not margins:
        raise ValueError("no device given")
    return min(margins)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def _finite_array(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values given")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value")
    return values
