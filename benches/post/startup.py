# ----------------------------------------------------------------------------
# startup.py    Start-up ratio from the startup bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post.stack import I_NOM, l1_dc_resistance
from tools import rfmeasure as rf

RAMP_READ = 5e-6
FORCED_READ = 9e-6


def main(folder):
    time, vectors = rf.read_wrdata(folder / "startup.dat", ["v(rf_r)", "v(rf_f)"])
    ramp = rf.value_at(time, vectors["v(rf_r)"], RAMP_READ) / l1_dc_resistance() / I_NOM
    forced = rf.value_at(time, vectors["v(rf_f)"], FORCED_READ) / l1_dc_resistance() / I_NOM
    print(f"ramp_ratio = {ramp:.4f}")
    print(f"forced_ratio = {forced:.4f}")
    print(f"bias_ratio = {rf.farthest_from([ramp, forced], 1.0):.4f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
