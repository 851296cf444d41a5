# ----------------------------------------------------------------------------
# test_block_cases.py    Block decks of bias, DAC and comparator
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECKS = sorted(path.name for pattern in ("bias_*.sp", "dac_*.sp", "cmp_*.sp") for path in CASES.glob(pattern))


@pytest.fixture(scope="module")
def spice_init(tmp_path_factory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = tmp_path_factory.mktemp("spiceinit")
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    return folder


@pytest.mark.parametrize("deck", DECKS)
def test_block_deck(deck, spice_init):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(spice_init))
    run = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True,
                         timeout=300, env=environment)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert not re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log), log[-3000:]
    assert not re.search(r"(?m)\bFAIL\b", log), "\n".join(line for line in log.splitlines() if "FAIL" in line)
    counts = [float(value) for value in re.findall(r"(?m)^\s*\w*errors\s*=\s*(\S+)", log)]
    assert all(count == 0 for count in counts), counts
    assert re.search(r"(?m)RESULT|errors\s*=", log), "the deck printed no result"
