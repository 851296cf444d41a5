# ----------------------------------------------------------------------------
# logic.py    Icarus benches of trim_sar against the model
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "rtl" / "uwb_lna_model.sv"
TESTBENCH = ROOT / "tests" / "logic" / "trim_sar_tb.sv"
RESET_TESTBENCH = ROOT / "tests" / "logic" / "trim_sar_reset_tb.sv"
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

RESULT = re.compile(r"^(\w+) = (-?\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")

# Lines each bench may print, beside its results
ALLOWED = {
    "trim_sar_tb": re.compile(r"^FAIL: .+$"),
    "trim_sar_reset_tb": re.compile(r"^UNKNOWN: .+$"),
}
RESULTS = {
    "trim_sar_tb": ("failures", "codes_checked"),
    "trim_sar_reset_tb": ("unknown_outputs",),
}


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def require(path):
    if not path.is_file():
        raise FileNotFoundError(f"missing file: {path}")
    return path


def cell_models(folder):
    """Kit cell models in a form that Icarus reads.

    Icarus 13 stops at 'ifnone' before an edge-sensitive path, so those
    paths are dropped from a copy. Every path of the kit's models has zero
    delay, so the function is unchanged.
    """
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    kit = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    text = require(kit / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bifnone\s+\(\s*(?:posedge|negedge)\b[^;]*;", "", text)
    copy = folder / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return [copy, require(kit / "sg13g2_udp.v")]


def design_sources(folder, netlist):
    if netlist is None:
        return [require(RTL)]
    return [require(netlist)] + cell_models(folder)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{top} does not compile, see {folder / (top + '.compile.log')}:\n"
                           + compile_run.stdout + compile_run.stderr)

    # The benches end themselves, trim_sar_tb by a watchdog in simulated time.
    sim_run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = sim_run.stdout + sim_run.stderr
    (folder / f"{top}.log").write_text(log)
    if sim_run.returncode != 0:
        raise RuntimeError(f"{top} exited with {sim_run.returncode}:\n{log}")
    return parse_log(top, log)


def parse_log(top, log):
    results = {}
    reports = 0
    finished = False
    for line in log.splitlines():
        line = line.strip()
        match = RESULT.match(line)
        if match and match.group(1) in RESULTS[top]:
            if match.group(1) in results:
                raise ValueError(f"{top}: {match.group(1)} printed twice")
            results[match.group(1)] = int(match.group(2))
        elif ALLOWED[top].match(line):
            reports += 1
        elif line == f"end of {top}":
            finished = True
        elif line and not FINISH.match(line):
            raise ValueError(f"{top}: unparsed line: {line}")

    for name in RESULTS[top]:
        if name not in results:
            raise ValueError(f"{top}: no line '{name} = N'")
    if not finished:
        raise ValueError(f"{top}: the bench did not reach its end")

    # Each failure and each unknown bit prints one line of its own.
    counted = results["failures" if top == "trim_sar_tb" else "unknown_outputs"]
    if counted != reports:
        raise ValueError(f"{top}: {counted} counted against {reports} lines reported")
    return results


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Icarus benches of trim_sar")
    parser.add_argument("--netlist", type=Path,
                        help="gate-level netlist of trim_sar in place of the RTL")
    parser.add_argument("--out", type=Path, help="work folder")
    args = parser.parse_args()

    if args.out is not None:
        folder = args.out
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool}")

    netlist = args.netlist.resolve() if args.netlist is not None else None
    design = design_sources(folder, netlist)
    results = run_bench(folder, "trim_sar_tb", [require(TESTBENCH)] + design + [require(MODEL)])
    results.update(run_bench(folder, "trim_sar_reset_tb", [require(RESET_TESTBENCH)] + design))

    print(f"failures = {results['failures']}")
    print(f"codes_checked = {results['codes_checked']}")
    print(f"unknown_outputs = {results['unknown_outputs']}")


if __name__ == "__main__":
    sys.exit(main())
