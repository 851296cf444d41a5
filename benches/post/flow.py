# ----------------------------------------------------------------------------
# flow.py    Timing, violations and netlist bench of routed trim_sar
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "trim_sar" / "base"
ROUTE_LOG = WORK / "logs" / "ihp-sg13g2" / "trim_sar" / "base" / "5_2_route.log"
NETLIST = WORK / "trim_sar_final.v"
ODB = RESULTS / "6_final.odb"
SPEF = RESULTS / "6_final.spef"
SDC = ROOT / "flow" / "constraint.sdc"
SOURCES = [ROOT / "rtl" / "trim_sar.sv", *sorted((ROOT / "flow").iterdir())]

LIBRARIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBRARIES / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBRARIES / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

LOGIC = ROOT / "benches" / "post" / "logic.py"

STA_KEYS = ("setup_slack", "hold_slack", "max_slew", "max_capacitance", "max_fanout")

# OpenSTA gives a slack of 1e30 s where no path is constrained.
SLACK_LIMIT_NS = 1000


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")


def parse_route_log(text):
    """DRC count of the last detailed-routing iteration."""
    found = None
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = ROUTE_LINE.search(line)
            if not match:
                raise FlowError(f"route log: unparsable line '{line.strip()}'")
            found = int(match.group(1))
    if found is None:
        raise FlowError("route log: no DRT-0199 violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("route log: detailed routing did not complete")
    return found


STA_LINE = re.compile(r"^flow_sta (\w+) (\S+)$")


def parse_sta_log(text):
    """Slacks in ns and violation counts from one corner's STA session."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error") or "Signal 11" in line:
            raise FlowError(f"sta log: {line.strip()}")
        if not line.startswith("flow_sta "):
            continue
        match = STA_LINE.match(line.strip())
        if not match or match.group(1) not in STA_KEYS:
            raise FlowError(f"sta log: unparsable line '{line.strip()}'")
        key, text = match.groups()
        try:
            value = float(text) * 1e9 if key.endswith("slack") else int(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"sta log: unparsable line '{line.strip()}'")
        if key.endswith("slack") and not abs(value) < SLACK_LIMIT_NS:
            raise FlowError(f"sta log: {key} of {text} s, so no path is timed")
        if key in figures:
            raise FlowError(f"sta log: {key} given twice")
        figures[key] = value
    missing = [key for key in STA_KEYS if key not in figures]
    if missing:
        raise FlowError(f"sta log: no {', '.join(missing)}")
    return figures


LOGIC_LINE = re.compile(r"^(failures|codes_checked|unknown_outputs) = (\d+)$")
LOGIC_CODES = 16


def parse_logic_output(text):
    """Failures of the logic bench on the netlist.

    Unknown outputs and every code of the sixteen that went unchecked count
    as failures too.
    """
    counts = {}
    for line in text.splitlines():
        if line.startswith(("failures", "codes_checked", "unknown_outputs")):
            match = LOGIC_LINE.match(line.strip())
            if not match:
                raise FlowError(f"logic bench: unparsable line '{line.strip()}'")
            if match.group(1) in counts:
                raise FlowError(f"logic bench: {match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
    missing = [name for name in ("failures", "codes_checked", "unknown_outputs") if name not in counts]
    if missing:
        raise FlowError(f"logic bench: no {', '.join(missing)}")
    unchecked = max(0, LOGIC_CODES - counts["codes_checked"])
    return counts["failures"] + counts["unknown_outputs"] + unchecked


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The fanout count crashes openroad (signal 11) in a session that has not
# yet run a fanout report, so the report is run ahead of the counts. The
# SPEF is read before the SDC, so the port budgets see the built tree, and
# again after it, because a load that the SDC sets is timed wrongly until
# the parasitics are read again.
STA_SCRIPT = """\
read_liberty {library}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "flow_sta setup_slack [sta::worst_slack_cmd max]"
puts "flow_sta hold_slack [sta::worst_slack_cmd min]"
puts "flow_sta max_slew [sta::max_slew_violation_count]"
puts "flow_sta max_capacitance [sta::max_capacitance_violation_count]"
puts "flow_sta max_fanout [sta::max_fanout_violation_count]"
"""


def check_fresh():
    outputs = [NETLIST, ODB, SPEF, ROUTE_LOG]
    for path in outputs:
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"missing flow result {path.relative_to(ROOT)}: run make flow")
    newest = max(SOURCES, key=lambda path: path.stat().st_mtime)
    for path in outputs:
        if path.stat().st_mtime < newest.stat().st_mtime:
            raise FlowError(f"{path.relative_to(ROOT)} is older than {newest.relative_to(ROOT)}: run make flow")


def run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"{name} exited with {result.returncode}, see {name}.log")
    return log


def time_corner(folder, corner):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(library=CORNERS[corner], odb=ODB, spef=SPEF, sdc=SDC))
    log = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script.name],
              folder, f"sta_{corner}")
    return parse_sta_log(log)


def run_netlist_bench(folder):
    log = run([sys.executable, str(LOGIC), "--netlist", str(NETLIST), "--out", str(folder / "netlist_logic")],
              folder, "netlist_logic")
    return parse_logic_output(log)


def main(folder):
    check_fresh()
    drc = parse_route_log(ROUTE_LOG.read_text())
    corners = {corner: time_corner(folder, corner) for corner in CORNERS}
    electrical = max(sum(figures[key] for key in ("max_slew", "max_capacitance", "max_fanout"))
                     for figures in corners.values())
    failures = run_netlist_bench(folder)

    print(f"setup_slack_ns = {min(figures['setup_slack'] for figures in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack'] for figures in corners.values()):.4f}")
    print(f"violations = {drc + electrical}")
    print(f"netlist_failures = {failures}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except FlowError as error:
        sys.exit(f"flow: {error}")
