# ----------------------------------------------------------------------------
# trim.py    Trim error from the trim bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post.stack import I_REF, l1_dc_resistance
from tools import rfmeasure as rf

SEARCH_VDD = 1.2
SIGNALS = ["v(vdd)", "v(rf_in)", "v(done)", "v(code0)", "v(code1)", "v(code2)",
           "v(code3)", "v(trim_en)"]

# Averaging window at the end of the run, and the drift allowed over the
# 200 ns before it
WINDOW = 20e-9
DRIFT_SPAN = 200e-9
DRIFT_PCT = 0.5


def main(folder):
    time, data = rf.read_wrdata(folder / "trim.dat", SIGNALS)
    end = time[-1]
    last = time >= end - WINDOW
    vdd = float(np.mean(data["v(vdd)"][last]))
    half = 0.5 * vdd

    # Search outcome
    # The code must be found at 1.2 V, so done has to rise before the step.
    if data["v(done)"][-1] < half or data["v(trim_en)"][-1] > half:
        raise ValueError("the search did not finish")
    done_time = rf.edge_time(time, data["v(done)"], half)
    if abs(np.interp(done_time, time, data["v(vdd)"]) - SEARCH_VDD) > 1e-3:
        raise ValueError(f"done rose at {1e9 * done_time:.1f} ns, off the 1.2 V search supply")
    code = rf.pin_code(data, -1, vdd)

    # Stack current, settled
    settled = rf.settled_mean(time, data["v(rf_in)"] / l1_dc_resistance(), end, WINDOW, DRIFT_SPAN, DRIFT_PCT)

    print(f"trim_code = {code}")
    print(f"i_stage_ma = {1e3 * settled:.5f}")
    print(f"error_pct = {rf.trim_error_pct(settled, I_REF):.4f}")
    print(f"signed_error_pct = {rf.trim_error_pct(settled, I_REF, signed=True):.4f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
