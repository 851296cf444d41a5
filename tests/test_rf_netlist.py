# ----------------------------------------------------------------------------
# test_rf_netlist.py    RF model copy and route resistance on small netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rf_netlist.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "tools"))

import rf_netlist  # noqa: E402

LINE_FINGERS = {"M1": 4}
ROLE_FINGERS = {"M1": 2, "M2": 2, "M4": 2, "M5": 2}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def line_resistance(path):
    netlist = rf_netlist.Netlist(path)
    fingers = rf_netlist.transistor_fingers(netlist, LINE_FINGERS)
    return rf_netlist.route_resistance(netlist, "d1", fingers)


# ----------------------------------------------------------------------------
# Route resistance
# ----------------------------------------------------------------------------

def test_line_fed_from_one_end():
    # Segment k of the 1 ohm line carries (5 - k) / 4 of the current
    assert line_resistance(CASES / "rf_line.spice") == pytest.approx(30 / 16)


def test_line_fed_from_both_ends(tmp_path):
    # Half the current enters at each end and none crosses the middle
    # segment, so the line reads 10/16 ohm, a third of one end's value.
    path = variant(tmp_path, "rf_line.spice", "X4 d1 cc1_out", "X4 d1__n5 cc1_out")
    one_end = line_resistance(CASES / "rf_line.spice")
    both_ends = line_resistance(path)
    assert both_ends == pytest.approx(10 / 16)
    assert one_end / both_ends == pytest.approx(3)


def test_capacitor_units_share_the_current():
    netlist = rf_netlist.Netlist(CASES / "rf_roles.spice")
    fingers = rf_netlist.transistor_fingers(netlist, ROLE_FINGERS)
    assert rf_netlist.route_resistance(netlist, "g1", fingers) == pytest.approx(1)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("X2 d1__n3 xinput_g1", "X2 xinput_g1 d1__n3", "M1 .* 3 fingers, not 4"),
    ("X4 d1 cc1_out", "X4 d1 x", "no Cc1"),
    ("vss d1 rf_in", "vss rf_in", "d1 is no port"),
    ("Rw2 d1__n2 d1__n3 1\n", "", "d1 is open"),
], ids=["swapped finger", "capacitor on the wrong net", "missing port", "open net"])
def test_broken_line_fails(tmp_path, old, new, message):
    path = variant(tmp_path, "rf_line.spice", old, new)
    with pytest.raises(rf_netlist.NetlistError, match=message):
        line_resistance(path)


# Garbled lines and their messages
GARBLED = [
    ("Rw3 d1__n3 d1__n4 1",          "Rw3 d1__n3 d1__n4",          "14: a resistor"),
    ("Rw3 d1__n3 d1__n4 1",          "Rw3 d1__n3 d1__n4 1k",       "14: unreadable"),
    ("xinput_g1 d1__n4 vss",         "xinput_g1 d1__n4",           "9: sg13_lv_nmos"),
    ("cap_cmim l=38.9u",             "cap_cmim l 38.9u",           "10: parameters"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_line_fails(tmp_path, old, new, message):
    path = variant(tmp_path, "rf_line.spice", old, new)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--report"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"rf_line.spice:{message}" in result.stderr


def test_unknown_element_fails(tmp_path):
    path = variant(tmp_path, "rf_line.spice",
                   "Cw0 d1__n1 vss 1e-15", "L0 d1__n1 vss 1n")
    with pytest.raises(rf_netlist.NetlistError, match="unparsed line"):
        rf_netlist.Netlist(path)


# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def test_rfmode_on_rf_fingers_only():
    netlist = rf_netlist.Netlist(CASES / "rf_roles.spice")
    fingers = rf_netlist.transistor_fingers(netlist, ROLE_FINGERS)
    lines = rf_netlist.with_rfmode(netlist, fingers)
    marked = {line.split()[0] for line in lines if "rfmode=1" in line}
    assert marked == {"X0", "X1", "X4", "X5", "X8", "X9", "X10", "X11"}
    assert len(lines) == len(netlist.lines)


def test_scaled_copy():
    netlist = rf_netlist.Netlist(CASES / "rf_line.spice")
    lines = rf_netlist.scaled(netlist, netlist.lines, {"d1": 0.01})
    values = {line.split()[0]: float(line.split()[3])
              for line in lines if line.startswith("Rw")}
    assert values["Rw0"] == pytest.approx(0.01)
    assert values["Rw5"] == pytest.approx(0.5)

    lines = rf_netlist.scaled(netlist, netlist.lines, {"all": 0.01})
    changed = [line for line in lines if line.startswith("Rw5")]
    assert changed == ["Rw5 rf_in rf_in__n1 0.005"]


def test_scaling_a_net_without_resistors_fails():
    netlist = rf_netlist.Netlist(CASES / "rf_line.spice")
    with pytest.raises(rf_netlist.NetlistError, match="no resistor on xbuffer_s4"):
        rf_netlist.scaled(netlist, netlist.lines, {"s4": 0.01})
