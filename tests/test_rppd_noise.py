# ----------------------------------------------------------------------------
# test_rppd_noise.py    rppd thermal noise seen by .noise
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "rppd_noise.sp"
BOLTZMANN = 1.380649e-23


def test_rppd_gives_4ktr_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(DECK, tmp_path / DECK.name)

    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parents[2])))
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"(?m)^Error", log), log

    resistance = float(re.search(r"(?m)^r_rppd = (\S+)", log).group(1))
    density = float(re.search(r"(?m)^vn\[1\] = (\S+)", log).group(1))
    assert 800 < resistance < 1300
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    assert abs(density / expected - 1) < 0.02
