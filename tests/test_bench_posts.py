# ----------------------------------------------------------------------------
# test_bench_posts.py    Known-answer tests of the trim and system posts
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
R_L1 = 2 * math.pi * 4e9 * 3.4e-9 / 10


from benches.post import system, trim


# ----------------------------------------------------------------------------
# Trim post
# ----------------------------------------------------------------------------

def write_trim(folder, i_stage, code, vdd=1.32, done_ns=130.0, drift=0.0):
    time = np.linspace(0.0, 1200e-9, 1201)
    supply = np.interp(time, [0, 140e-9, 150e-9, 1200e-9], [1.2, 1.2, vdd, vdd])
    done = np.where(time >= done_ns * 1e-9, vdd, 0.0)
    rf_in = i_stage * R_L1 * (1 + drift * (time - time[-1]) / 200e-9)
    columns = [time, supply, rf_in, done]
    columns += [np.full_like(time, vdd * ((code >> bit) & 1)) for bit in range(4)]
    columns += [np.zeros_like(time)]
    names = ["time"] + trim.SIGNALS
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns)]
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")


def test_trim_known_answer(tmp_path, capsys):
    write_trim(tmp_path, 3.15e-3, 9)
    trim.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["trim_code"]) == 9
    assert float(printed["i_stage_ma"]) == pytest.approx(3.15, rel=1e-4)
    assert float(printed["error_pct"]) == pytest.approx(5.0, abs=1e-3)


def test_trim_error_is_absolute(tmp_path, capsys):
    write_trim(tmp_path, 2.85e-3, 4)
    trim.main(tmp_path)
    assert "error_pct = 5.0000" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    {"done_ns": 145.0},
    {"done_ns": 2000.0},
    {"drift": 0.01},
])
def test_trim_rejects_bad_runs(tmp_path, change):
    write_trim(tmp_path, 3.0e-3, 8, **change)
    with pytest.raises(ValueError):
        trim.main(tmp_path)


# ----------------------------------------------------------------------------
# System post helpers
# ----------------------------------------------------------------------------

def test_set_parameter_once():
    text = "t\n.param system_phase=1\n.param fuse_code=0\n"
    text = system.set_parameter(text, "fuse_code", 13)
    assert ".param fuse_code=13\n" in text
    assert ".param system_phase=1\n" in text


@pytest.mark.parametrize("text", ["t\n", "t\n.param fuse_code=0\n.param fuse_code=1\n"])
def test_set_parameter_rejects_missing_or_repeated(text):
    with pytest.raises(ValueError):
        system.set_parameter(text, "fuse_code", 3)
