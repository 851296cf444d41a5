# ----------------------------------------------------------------------------
# test_flow_reports.py    Report parsing of the flow bench
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from benches.post import flow

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_route_takes_last_iteration():
    assert flow.parse_route_log(read("flow_route.log")) == 0


@pytest.mark.parametrize("name, message", [
    ("flow_route_unfinished.log", "did not complete"),
    ("flow_route_unparsable.log", "unparsable"),
])
def test_route_failures(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route_log(read(name))


def test_route_without_count():
    with pytest.raises(flow.FlowError, match="no DRT-0199"):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_sta_figures():
    figures = flow.parse_sta_log(read("flow_sta_slow.log"))
    assert figures["setup_slack"] == pytest.approx(3.21697, abs=1e-5)
    assert figures["hold_slack"] == pytest.approx(0.35193, abs=1e-5)
    assert (figures["max_slew"], figures["max_capacitance"], figures["max_fanout"]) == (0, 0, 0)


@pytest.mark.parametrize("name, message", [
    ("flow_sta_no_fanout.log", "no max_fanout"),
    ("flow_sta_unparsable.log", "unparsable"),
    ("flow_sta_unconstrained.log", "no path is timed"),
])
def test_sta_failures(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_sta_log(read(name))


@pytest.mark.parametrize("line", [
    "flow_sta max_slew 2.5",
    "flow_sta max_slew",
    "flow_sta hold_slak 1e-10",
    "flow_sta setup_slack 1e-9 ns",
])
def test_sta_unparsable_lines(line):
    with pytest.raises(flow.FlowError, match="unparsable"):
        flow.parse_sta_log(read("flow_sta_slow.log") + line + "\n")


def test_sta_repeated_figure():
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.parse_sta_log(read("flow_sta_slow.log") + "flow_sta max_fanout 0\n")


def test_sta_tool_error():
    with pytest.raises(flow.FlowError, match="ERROR"):
        flow.parse_sta_log("[ERROR STA-0346] read_spef failed\n" + read("flow_sta_slow.log"))


# ----------------------------------------------------------------------------
# Netlist bench
# ----------------------------------------------------------------------------

def test_logic_output():
    assert flow.parse_logic_output("failures = 3\ncodes_checked = 16\nunknown_outputs = 0\n") == 3
    assert flow.parse_logic_output("failures = 0\ncodes_checked = 14\nunknown_outputs = 1\n") == 3


@pytest.mark.parametrize("text", [
    "codes_checked = 16\n",
    "failures = many\n",
    "failures = 0\nfailures = 0\n",
])
def test_logic_output_failures(text):
    with pytest.raises(flow.FlowError):
        flow.parse_logic_output(text)


# ----------------------------------------------------------------------------
# Fresh results
# ----------------------------------------------------------------------------

@pytest.fixture
def flow_tree(tmp_path, monkeypatch):
    source = tmp_path / "trim_sar.sv"
    result = tmp_path / "6_final.odb"
    for path in (source, result):
        path.write_text("x\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "SOURCES", [source])
    for name in ("NETLIST", "ODB", "SPEF", "ROUTE_LOG"):
        monkeypatch.setattr(flow, name, result)
    return source, result


def test_fresh_results(flow_tree):
    source, result = flow_tree
    os.utime(source, (1000, 1000))
    os.utime(result, (2000, 2000))
    flow.check_fresh()


def test_stale_results(flow_tree):
    source, result = flow_tree
    os.utime(source, (2000, 2000))
    os.utime(result, (1000, 1000))
    with pytest.raises(flow.FlowError, match="older than trim_sar.sv"):
        flow.check_fresh()


def test_missing_results(flow_tree, monkeypatch):
    monkeypatch.setattr(flow, "SPEF", flow_tree[1].with_name("6_final.spef"))
    with pytest.raises(flow.FlowError, match="missing flow result 6_final.spef"):
        flow.check_fresh()
