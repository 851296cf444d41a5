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
RTL_IMAGE = "$ROOT/build/rtl/trim_sar.vvp"

# Make target, image and build time-out of each logic view. The gate-level
# image runs the flow first when the routed netlist is missing.
IMAGES = {
    "rtl": ("rtl", ROOT / "build" / "rtl" / "trim_sar.vvp", 120),
    "gate_level": ("gate-level", ROOT / "build" / "rtl" / "trim_sar_gl.vvp", 1800),
}

EXPECTED = {
    "fuse_load_code": 6,
    "fuse_load_done": 1,
    "search_code_0": 0,
    "search_code_1": 4,
    "search_code_2": 11,
    "search_code_3": 15,
    "search_code_4": 6,
    "readout_code_0": 0,
    "readout_code_1": 4,
    "readout_code_2": 11,
    "readout_code_3": 15,
    "readout_code_4": 6,
    "reset_code": 5,
    "reset_done": 0,
    "fuse_reload_code": 10,
    "fuse_reload_done": 1,
    "unknown_outputs": 0,
    "failures": 0,
}

RESULT_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_deck(folder, image):
    # The include is copied beside the deck with $ROOT filled in, as the
    # sign-off runner does, so the run never touches the source tree.
    include = folder / INCLUDE.name
    text = INCLUDE.read_text()
    assert RTL_IMAGE in text, f"{INCLUDE.name} no longer names {RTL_IMAGE}"
    include.write_text(text.replace(RTL_IMAGE, str(image)).replace("$ROOT", str(ROOT)))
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


@pytest.fixture(scope="module", params=sorted(IMAGES))
def results(request, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("iverilog"), "iverilog is not on PATH"

    target, image, build_timeout = IMAGES[request.param]
    make = subprocess.run(["make", "-C", str(ROOT), target],
                          capture_output=True, text=True, timeout=build_timeout)
    assert make.returncode == 0, make.stdout + make.stderr
    assert image.is_file(), f"{image} was not built"

    code, log, values = run_deck(tmp_path_factory.mktemp(f"trim_sar_cosim_{request.param}"), image)
    assert code == 0, log
    assert "Unable to open" not in log, log
    return values


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_result(results, name):
    assert name in results, f"{name} missing from the deck output"
    assert results[name] == EXPECTED[name]


def test_search_time(results):
    assert 0 < results["max_search_ns"] <= 200
