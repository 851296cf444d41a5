# ----------------------------------------------------------------------------
# model.py    Block fits of the real-number model against transistors
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post import tone
from benches.post.stack import l1_dc_resistance
from tools import rfmeasure as rf

ROOT = Path(__file__).resolve().parents[2]
ANALOG = ROOT / "cells" / "uwb_lna_analog.spice"
INCLUDES = ROOT / "benches" / "include"
MODEL = ROOT / "rtl" / "uwb_lna_model.sv"

F0 = 4e9
I_REF = 1.5e-3
FIT_CODES = (0, 7, 15)
FAILURE = re.compile(r"error|already run|unknown model|cannot open|unable to|singular|timestep too small",
                     re.IGNORECASE)

# Nets that a block run holds. The input stage is driven at rf_in with the
# source open, and the gain stage at d1. A 1 F capacitor from each net to
# its own source is a short at 4 GHz and open at DC, so the operating point
# is never disturbed, and at 1e-30 F the source is out of the circuit.
# The follower is read in the gain stage's run, where d2 keeps its own
# source impedance, because L7 resonates the follower's gate against it. An
# ideal source at d2 read the follower 1.1 dB high.
FORCED = {"input": "rf_in", "gain": "d1"}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def analog_body():
    """Lines of uwb_lna_analog between its .subckt card and .ends.

    The blocks deck places them at the top level, so the stage nets d1 and
    d2 can be driven and probed by name in the extracted core too.
    """
    lines = ANALOG.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().startswith(".subckt uwb_lna_analog")), None)
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise ValueError(f"{ANALOG}: no uwb_lna_analog subcircuit")
    start += 1
    while lines[start].startswith("+"):
        start += 1
    return "\n".join(lines[start:end])


def code_lines(code):
    return [f"set code = {code}", f".include {INCLUDES / 'set_code.ctl'}"]


def deck_head(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {INCLUDES / 'bench_pins.inc'}",
            f".include {INCLUDES / 'supply_leads.inc'}",
            ".csparam vddc={vdd}"]


def ports():
    return ["vs1 s1 0 dc 0 ac 1",
            "rs1 s1 p1 50 noisy=0",
            "cb1 p1 rf_in 100p",
            "rs2 rf_out 0 50"]


def search_lines():
    """The code search, reading the replica sense node at the top level."""
    text = (INCLUDES / "trim_search.ctl").read_text().replace("v(xdut.irep)", "v(irep)")
    return [f"set iref_search = {I_REF}", text]


def driven_vectors(block):
    names = [f"v(f_{block})", f"i(vf_{block})", f"v({FORCED[block]})", "v(d1)", "v(d2)", "v(rf_out)"]
    return list(dict.fromkeys(names))


def blocks_deck():
    lines = deck_head("UWB LNA model blocks")
    lines.append(analog_body())
    lines += ports()
    for block, net in FORCED.items():
        lines.append(f"vf_{block} f_{block} 0 dc 0 ac 0")
        lines.append(f"cf_{block} f_{block} {net} 1e-30")

    # A noise run of one point makes no integrated plot, so the spectrum
    # stays the current plot for wrdata.
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += search_lines()
    for code in FIT_CODES:
        lines += code_lines(code)
        lines += ["op",
                  "let drop = v(rf_in) - v(vss_in)",
                  f"print drop > op_{code}.txt",
                  "ac lin 1 4e9 4e9",
                  f"wrdata whole_{code}.dat v(s1) v(rf_in) v(d1) v(d2) v(rf_out)"]
        for block, net in FORCED.items():
            lines += [f"alter cf_{block} c=1", f"alter vf_{block} ac=1", "alter vs1 ac=0"]
            if block == "input":
                lines.append("alter rs1 r=1e12")
            lines += ["ac lin 1 4e9 4e9",
                      f"wrdata {block}_{code}.dat " + " ".join(driven_vectors(block))]
            lines += [f"alter cf_{block} c=1e-30", f"alter vf_{block} ac=0", "alter vs1 ac=1"]
            if block == "input":
                lines.append("alter rs1 r=50")
        lines += ["noise v(d1) vs1 lin 1 4e9 4e9",
                  f"wrdata noise_d1_{code}.dat onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def circuit_deck(code):
    """Whole circuit at the given code, as the sparam bench drives it."""
    lines = deck_head("UWB LNA whole circuit at the trimmed code")
    lines.insert(1, f".include {ANALOG}")
    lines.append("xdut vdd vss vss_in vss_out rf_in rf_out iref clk code0 code1 code2 code3 trim_en cmp"
                 " uwb_lna_analog")
    lines += ports()
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += code_lines(code)
    lines += ["ac lin 1 4e9 4e9", "wrdata circuit.dat v(s1) v(p1) v(rf_out)",
              "noise v(rf_out) vs1 lin 1 4e9 4e9", "wrdata circuit_noise.dat inoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"{name} log: {line.strip()}")
    return log


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def single(path, names):
    freq, data = rf.read_wrdata(path, names)
    if len(freq) != 1 or abs(freq[0] - F0) > 1e-3 * F0:
        raise ValueError(f"{path}: expected one point at 4 GHz")
    return {name: values[0] for name, values in data.items()}


def block_figures(folder, code):
    """I_S and the block figures of one code, from the blocks run."""
    drop = rf.read_values(folder / f"op_{code}.txt", ["drop"])["drop"]
    whole = single(folder / f"whole_{code}.dat", ["v(s1)", "v(rf_in)", "v(d1)", "v(d2)", "v(rf_out)"])
    driven = {}
    for block in FORCED:
        driven[block] = single(folder / f"{block}_{code}.dat", driven_vectors(block))
    noise_d1 = single(folder / f"noise_d1_{code}.dat", ["onoise_spectrum"])["onoise_spectrum"]

    source = driven["input"]
    figures = {
        "i_stage": drop / l1_dc_resistance(),
        "z_in": -source["v(rf_in)"] / source["i(vf_input)"],
        "a1": whole["v(d1)"] / whole["v(rf_in)"],
        "a2": driven["gain"]["v(d2)"] / driven["gain"]["v(d1)"],
        "a3": driven["gain"]["v(rf_out)"] / driven["gain"]["v(d2)"],
        "n_d1": abs(noise_d1) ** 2,
    }
    return figures


def fit_quadratic(currents, values, i_mid):
    """Coefficients x0, x1, x2 of x0 + x1 u + x2 u^2, u = (I - i_mid) / i_mid."""
    u = (np.asarray(currents) - i_mid) / i_mid
    matrix = np.vander(u, 3, increasing=True)
    return np.linalg.solve(matrix, np.asarray(values))


def model_parameters(blocks):
    currents = [blocks[code]["i_stage"] for code in FIT_CODES]
    step, zero = np.polyfit(FIT_CODES, currents, 1)
    i_mid = float(np.mean(currents))
    parameters = {"I_STAGE_ZERO": zero, "I_STAGE_STEP": step, "I_MID": i_mid}
    for name, key in (("Z_IN", "z_in"), ("A1", "a1"), ("A2", "a2"), ("A3", "a3")):
        coefficients = fit_quadratic(currents, [blocks[code][key] for code in FIT_CODES], i_mid)
        for order, value in enumerate(coefficients):
            parameters[f"{name}_RE_{order}"] = value.real
            parameters[f"{name}_IM_{order}"] = value.imag
    coefficients = fit_quadratic(currents, [blocks[code]["n_d1"] for code in FIT_CODES], i_mid)
    for order, value in enumerate(coefficients):
        parameters[f"N_D1_{order}"] = value
    return parameters


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

MODEL_OUTPUTS = ("i_stage", "s21_db", "s11_db", "nf_db", "iip3_dbm")


def run_model(folder, parameters, code):
    overrides = ",\n        ".join(f".{name}({value:.9e})" for name, value in parameters.items())
    top = "\n".join([
        "`timescale 1ns / 1ps",
        "module model_top;",
        "    logic [3:0] code;",
        "    real i_ref, vdd;",
        "    real i_stage, i_replica, v_irep, v_iref, s21_db, s11_db, nf_db, iip3_dbm;",
        "    logic cmp;",
        f"    uwb_lna_model #(\n        {overrides}\n    ) model (.*);",
        "    initial begin",
        f"        #1 code = 4'd{code};",
        f"        i_ref = {I_REF:.6e};",
        "        vdd = 1.2;",
        "        #1;",
        *[f'        $display("{name} = %.6e", {name});' for name in MODEL_OUTPUTS],
        "        $finish;",
        "    end",
        "endmodule", ""])
    (folder / "model_top.sv").write_text(top)
    image = folder / "model_top.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_top",
                               str(MODEL), str(folder / "model_top.sv")],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise ValueError(f"model compile failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError("model run failed, see model.log")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in MODEL_OUTPUTS if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ValueError(f"model printed no finite {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trimmed_code(log):
    codes = re.findall(r"^trim_code\s*=\s*(\S+)", log, re.MULTILINE)
    if len(codes) != 1:
        raise ValueError(f"blocks run printed {len(codes)} trim codes, expected one")
    return int(round(float(codes[0])))


def main(folder):
    log = run(folder, "blocks", blocks_deck())
    code = trimmed_code(log)
    blocks = {fit_code: block_figures(folder, fit_code) for fit_code in FIT_CODES}
    parameters = model_parameters(blocks)

    run(folder, "circuit", circuit_deck(code))
    circuit = single(folder / "circuit.dat", ["v(s1)", "v(p1)", "v(rf_out)"])
    s21_circuit = rf.db20(2 * circuit["v(rf_out)"] / circuit["v(s1)"])
    s11_circuit = rf.db20(2 * circuit["v(p1)"] / circuit["v(s1)"] - 1)
    noise = single(folder / "circuit_noise.dat", ["inoise_spectrum"])["inoise_spectrum"]
    nf_circuit = float(rf.noise_figure_db(abs(noise)))

    # Cubic term from the short tone sweep at the trimmed code
    sweep_folder = folder / "tone"
    sweep_folder.mkdir(exist_ok=True)
    sweep = tone.run_short(sweep_folder, code)
    levels = [row["level_dbm"] for row in sweep["rows"]]
    fit = tone.fit_cubic(levels, [row["gain"] for row in sweep["rows"]])
    if not fit["holds"]:
        raise ValueError(f"the cubic fit does not hold over {levels} dBm")
    parameters["CUBIC_PER_MW"] = fit["cubic_per_mw"]

    model = run_model(folder, parameters, code)
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6e}")
    print(f"trim_code = {code}")
    print(f"i_stage_model_ma = {1e3 * model['i_stage']:.5f}")
    print(f"s21_model_db = {model['s21_db']:.4f}")
    print(f"s21_circuit_db = {s21_circuit:.4f}")
    print(f"s21_error_db = {abs(model['s21_db'] - s21_circuit):.4f}")
    print(f"s11_model_db = {model['s11_db']:.4f}")
    print(f"s11_circuit_db = {s11_circuit:.4f}")
    print(f"nf_model_db = {model['nf_db']:.4f}")
    print(f"nf_circuit_db = {nf_circuit:.4f}")
    print(f"iip3_dbm = {model['iip3_dbm']:.3f}")
    print(f"cubic_per_mw = {fit['cubic_per_mw']:.5f}")
    print(f"cubic_top_dbm = {fit['top_dbm']:g}")
    print(f"margin_min_mv = {min(row['margin_mv'] for row in sweep['rows']):.2f}")


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
