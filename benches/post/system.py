# ----------------------------------------------------------------------------
# system.py    Search time, gain and power of the whole circuit
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post.stack import l1_dc_resistance
from tools import rfmeasure as rf

F0 = 4e9
TONE_START = 4.0e-6
TONE_PERIODS = 12
SOURCE_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)

# Settling of I_S before the tone, compared over the 200 ns ahead of it
SETTLE_WINDOW = 20e-9
SETTLE_SPAN = 200e-9
SETTLE_PCT = 0.5

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "system.sp"
COSIM = ROOT / "benches" / "include" / "trim_sar_cosim.inc"
LOGIC = ROOT / "build" / "rtl" / "trim_sar_gl.vvp"
SEARCH_VDD = 1.2

# Readout of the found code on code_out, one bit a clock from the done edge
CLOCK_PERIOD = 20e-9
READOUT_FROM = 2e-9
READOUT_TO = 10.5e-9

SEARCH_SIGNALS = ["v(vdd)", "v(start)", "v(done)", "v(trim_en)",
                  "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code_out)"]
TONE_SIGNALS = ["v(vdd)", "v(src)", "v(rf_out)", "v(rf_in)", "i(vsup)", "v(done)",
                "v(trim_en)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
FAILURE = re.compile(r"error|already run|unknown model|cannot open|unable to", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------

def check_finished(data, index, vdd, what):
    if data["v(done)"][index] < 0.5 * vdd or data["v(trim_en)"][index] > 0.5 * vdd:
        raise ValueError(f"{what}: done is low or trim_en high")


def read_serial_code(time, level, done_edge, vdd, bits=4):
    """Code shifted out on code_out, MSB first, from the edge that raised done.

    Bit k is read over the samples from READOUT_FROM to READOUT_TO after the
    k-th clock edge from done. The transient ends at the last falling edge, so
    the window of the last bit is cut short there and still holds its sample.
    """
    code = 0
    for bit in range(bits):
        start = done_edge + bit * CLOCK_PERIOD
        window = (time >= start + READOUT_FROM) & (time <= start + READOUT_TO)
        if not window.any():
            raise ValueError(f"readout bit {bits - 1 - bit}: no samples from "
                             f"{1e9 * (start + READOUT_FROM):.2f} ns")
        samples = level[window]
        if np.any(np.abs(samples - 0.5 * vdd) < 0.3 * vdd):
            raise ValueError(f"readout bit {bits - 1 - bit}: code_out is neither low nor high")
        high = samples > 0.5 * vdd
        if high.any() and not high.all():
            raise ValueError(f"readout bit {bits - 1 - bit}: code_out changes within the bit")
        code = (code << 1) | int(high[0])
    return code


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def set_parameter(text, name, value):
    pattern = re.compile(rf"^\.param {name}=\S+$", re.MULTILINE)
    text, count = pattern.subn(f".param {name}={value}", text)
    if count != 1:
        raise ValueError(f"the deck holds {count} lines '.param {name}=...', expected one")
    return text


def run_phase(folder, phase, code=0):
    """Run one phase of benches/system.sp behind the corner header and cells.

    The logic is the routed netlist's image from make gate-level. It is linked
    into the run folder and named relative to it, because ngspice lowers the
    case of a path in sim_args.
    """
    if not LOGIC.is_file():
        raise ValueError(f"missing {LOGIC.relative_to(ROOT)}: run make gate-level")
    logic = folder / LOGIC.name
    logic.unlink(missing_ok=True)
    logic.symlink_to(LOGIC)

    logic_lines = COSIM.read_text().replace("$ROOT/build/rtl/trim_sar.vvp", f"./{LOGIC.name}")
    if logic_lines == COSIM.read_text():
        raise ValueError(f"{COSIM.name} no longer names build/rtl/trim_sar.vvp")
    deck = TEMPLATE.read_text().replace(f".include $ROOT/{COSIM.relative_to(ROOT)}", logic_lines)
    deck = deck.replace("$ROOT", str(ROOT))
    deck = set_parameter(deck, "system_phase", phase)
    deck = set_parameter(deck, "fuse_code", code)
    title, body = deck.split("\n", 1)
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body]
    if phase == 1:
        # The search runs at 1.2 V whatever the corner; the last .param wins.
        lines.insert(-1, ".param vdd=1.2")
    name = f"phase{phase}"
    (folder / f"{name}.sp").write_text("\n".join(lines))
    for stale in ("search.dat", "tone.dat"):
        (folder / stale).unlink(missing_ok=True)

    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=1800)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise ValueError(f"{name} ngspice exited with {run.returncode}, see {name}.log")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"{name} log: {line.strip()}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Search at 27 C and 1.2 V
    run_phase(folder, 1)
    time, search = rf.read_wrdata(folder / "search.dat", SEARCH_SIGNALS)
    check_finished(search, -1, SEARCH_VDD, "search")
    code = rf.pin_code(search, -1, SEARCH_VDD)
    start_edge = rf.edge_time(time, search["v(start)"], 0.5 * SEARCH_VDD)
    done_edge = rf.edge_time(time, search["v(done)"], 0.5 * SEARCH_VDD, after=start_edge)
    readout = read_serial_code(time, search["v(code_out)"], done_edge, SEARCH_VDD)
    if readout != code:
        raise ValueError(f"code_out reads code {readout}, the pins hold {code}")

    # Tone at the corner, code from the fuses
    run_phase(folder, 2, code)
    time, tone = rf.read_wrdata(folder / "tone.dat", TONE_SIGNALS)
    at_tone = int(np.searchsorted(time, TONE_START))
    check_finished(tone, at_tone, vdd, "fuse load")
    check_finished(tone, -1, vdd, "fuse load")
    for index in (at_tone, -1):
        if rf.pin_code(tone, index, vdd) != code:
            raise ValueError(f"fuse load gives code {rf.pin_code(tone, index, vdd)}, not {code}")

    before = rf.settled_mean(time[:at_tone], tone["v(rf_in)"][:at_tone] / l1_dc_resistance(),
                             TONE_START, SETTLE_WINDOW, SETTLE_SPAN, SETTLE_PCT)

    window_start = time[-1] - TONE_PERIODS / F0
    v_source = rf.tone_amplitude(time, tone["v(src)"], F0, window_start, TONE_PERIODS)
    v_out = rf.tone_amplitude(time, tone["v(rf_out)"], F0, window_start, TONE_PERIODS)
    if abs(abs(v_source) / SOURCE_AMPLITUDE - 1) > 0.01:
        raise ValueError(f"source tone is {abs(v_source):.4g} V, not {SOURCE_AMPLITUDE:.4g} V")

    window = time >= window_start
    power = float(np.mean(-tone["v(vdd)"][window] * tone["i(vsup)"][window]))

    print(f"trim_code = {code}")
    print(f"readout_code = {readout}")
    print(f"i_stage_ma = {1e3 * before:.5f}")
    print(f"trim_ns = {1e9 * (done_edge - start_edge):.3f}")
    print(f"gain_db = {rf.db20(2 * v_out / v_source):.4f}")
    print(f"power_mw = {1e3 * power:.4f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
