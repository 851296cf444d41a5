# ----------------------------------------------------------------------------
# test_trim_sar_cosim.py    trim_sar searches co-simulated in ngspice
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "trim_sar_cosim.sp"
INCLUDE = ROOT / "benches" / "include" / "trim_sar_cosim.inc"
VVP = ROOT / "build" / "rtl" / "trim_sar.vvp"

EXPECTED = {
    "fuse_load_code": 5,
    "fuse_load_done": 1,
    "search_code_0": 0,
    "search_code_1": 4,
    "search_code_2": 9,
    "search_code_3": 15,
    "search_code_4": 6,
    "reset_code": 8,
    "reset_done": 0,
    "fuse_reload_code": 10,
    "fuse_reload_done": 1,
    "unknown_outputs": 0,
    "failures": 0,
}

RESULT_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_deck(folder):
    # The include is copied beside the deck with $ROOT filled in, as the
    # sign-off runner does, so the run never touches the source tree.
    include = folder / INCLUDE.name
    include.write_text(INCLUDE.read_text().replace("$ROOT", str(ROOT)))
    deck = folder / DECK.name
    text = DECK.read_text().replace(
        "$ROOT/benches/include/" + INCLUDE.name, INCLUDE.name)
    deck.write_text(text.replace("$ROOT", str(ROOT)))

    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder,
        capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    results = {}
    for line in log.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match:
            results[match.group(1)] = float(match.group(2))
    return run.returncode, log, results


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("iverilog"), "iverilog is not on PATH"

    make = subprocess.run(["make", "-C", str(ROOT), "rtl"],
                          capture_output=True, text=True, timeout=120)
    assert make.returncode == 0, make.stdout + make.stderr
    assert VVP.is_file(), f"{VVP} was not built"

    code, log, values = run_deck(tmp_path_factory.mktemp("trim_sar_cosim"))
    assert code == 0, log
    assert "Unable to open" not in log, log
    return values


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_result(results, name):
    assert name in results, f"{name} missing from the deck output"
    assert results[name] == EXPECTED[name]


def test_search_time(results):
    assert 0 < results["max_search_ns"] <= 200
