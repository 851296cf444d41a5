# ----------------------------------------------------------------------------
# test_layout_rules.py    Latch-up and wide-metal checks on small layouts
# ----------------------------------------------------------------------------

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"

sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402

# Layer numbers as in the kit layer properties (sg13g2.lyp), written out
# here rather than taken from the script, so a wrong number there fails
LAYERS = {
    "Activ":      (1, 0),
    "Cont":       (6, 0),
    "pSD":        (14, 0),
    "IND":        (27, 0),
    "NWell":      (31, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "Metal3":     (30, 0),
    "Metal4":     (50, 0),
    "Metal5":     (67, 0),
    "TopMetal2":  (134, 0),
}

FIGURE = re.compile(r"^(\w+) = (\d+)$")
FIGURE_NAMES = {"lu_b_violations", "metal_wide_space_violations", "violations"}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def write_gds(path, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match[1]] = int(match[2])
    assert set(figures) == FIGURE_NAMES
    assert figures["violations"] == (figures["lu_b_violations"]
                                     + figures["metal_wide_space_violations"])
    return figures


def check(capsys, path):
    status = layout_rules.main([str(path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    return parse_figures(output.out), output.err


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, timeout=60, cwd=ROOT)


def broken_rules(messages):
    return {line.split()[0] for line in messages.splitlines()}


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

NPLUS = [("Activ", (0, 0, 5, 2))]


def tie(x, contact=True):
    shapes = [("Activ", (x, 0, x + 1, 2)),
              ("pSD",   (x - 0.2, -0.2, x + 1.2, 2.2))]
    if contact:
        shapes.append(("Cont", (x + 0.42, 0.92, x + 0.58, 1.08)))
    return shapes


LU_CASES = {
    "clean":          (NPLUS + tie(15),                                0),
    "far":            (NPLUS + tie(30),                                1),
    "far end":        ([("Activ", (0, 0, 40, 2))] + tie(42),           1),
    "no contact":     (NPLUS + tie(15, contact=False),                 0),
    "nplus in well":  (NPLUS + [("NWell", (-1, -1, 6, 3))] + tie(40),  0),
    "tie in well":    (NPLUS + tie(10) + [("NWell", (9, -1, 12, 3))],  1),
}


@pytest.mark.parametrize("shapes, expected", LU_CASES.values(),
                         ids=LU_CASES.keys())
def test_lu_b(tmp_path, capsys, shapes, expected):
    figures, messages = check(capsys, write_gds(tmp_path / "lu.gds", shapes))
    assert figures["lu_b_violations"] == expected
    assert figures["metal_wide_space_violations"] == 0
    assert broken_rules(messages) == ({"LU.b"} if expected else set())


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

# A wide line from x = 0 to 100 um is drawn with a narrow line above it,
# which sets the parallel run by its length.
WIDE_CASES = [
    #  layer        wide  narrow   gap    run   broken
    ("Metal1",      1.0,   0.2,   0.20,  10.0, {"M1.e"}),
    ("Metal1",      1.0,   0.2,   0.22,  10.0, set()),
    ("Metal1",      0.3,   0.2,   0.20,  10.0, set()),
    ("Metal1",      1.0,   0.2,   0.20,   1.0, set()),
    ("Metal1",      1.0,   0.2,   0.20,   1.1, {"M1.e"}),
    ("Metal1",     11.0,   1.0,   0.50,  20.0, {"M1.f"}),
    ("Metal1",     11.0,   1.0,   0.60,  20.0, set()),
    ("Metal1",     11.0,   1.0,   0.20,  20.0, {"M1.e", "M1.f"}),
    *[(f"Metal{n}", 1.0,   0.2,   0.22,  10.0, {f"M{n}.e"}) for n in range(2, 6)],
    *[(f"Metal{n}", 1.0,   0.2,   0.24,  10.0, set()) for n in range(2, 6)],
    *[(f"Metal{n}", 11.0,  1.0,   0.50,  20.0, {f"M{n}.f"}) for n in range(2, 6)],
    *[(f"Metal{n}", 11.0,  1.0,   0.60,  20.0, set()) for n in range(2, 6)],
    ("Metal2",      0.39,  0.2,   0.22,  10.0, set()),
    ("Metal3",     10.0,   1.0,   0.50,  20.0, set()),
    ("Metal4",     11.0,   1.0,   0.50,  10.0, set()),
    ("TopMetal2",   6.0,   2.0,   4.00,  60.0, {"TM2.bR"}),
    ("TopMetal2",   6.0,   2.0,   5.00,  60.0, set()),
    ("TopMetal2",   5.0,   2.0,   4.00,  60.0, set()),
    ("TopMetal2",   6.0,   2.0,   4.00,  50.0, set()),
]


def case_id(case):
    layer, wide, narrow, gap, run, _ = case
    return f"{layer}-w{wide:g}-n{narrow:g}-s{gap:g}-r{run:g}"


def line_pair(layer, wide, narrow, gap, run, wide_first=True):
    lines = [(layer, (0, 0, 100, wide)),
             (layer, (0, wide + gap, run, wide + gap + narrow))]
    return lines if wide_first else lines[::-1]


@pytest.mark.parametrize("wide_first", [True, False],
                         ids=["wide first", "wide second"])
@pytest.mark.parametrize("case", WIDE_CASES, ids=map(case_id, WIDE_CASES))
def test_wide_space(tmp_path, capsys, case, wide_first):
    *geometry, broken = case
    shapes = line_pair(*geometry, wide_first=wide_first)
    figures, messages = check(capsys, write_gds(tmp_path / "m.gds", shapes))
    assert figures["metal_wide_space_violations"] == len(broken)
    assert figures["lu_b_violations"] == 0
    assert broken_rules(messages) == broken


def test_two_wide_lines_facing(tmp_path, capsys):
    shapes = [("Metal2", (0, 0, 20, 2)), ("Metal2", (0, 2.2, 20, 4))]
    figures, messages = check(capsys, write_gds(tmp_path / "m.gds", shapes))
    assert figures["metal_wide_space_violations"] == 1
    assert broken_rules(messages) == {"M2.e"}


def test_topmetal2_inductor_exempt(tmp_path, capsys):
    shapes = line_pair("TopMetal2", 6.0, 2.0, 4.0, 60.0)
    shapes.append(("IND", (-10, -10, 110, 20)))
    figures, _ = check(capsys, write_gds(tmp_path / "m.gds", shapes))
    assert figures["violations"] == 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_script_counts(tmp_path):
    shapes = NPLUS + tie(30) + line_pair("Metal1", 1.0, 0.2, 0.2, 10.0)
    result = run_script(write_gds(tmp_path / "both.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == {
        "lu_b_violations": 1,
        "metal_wide_space_violations": 1,
        "violations": 2,
    }


def test_script_clean(tmp_path):
    shapes = NPLUS + tie(15) + line_pair("Metal1", 1.0, 0.2, 0.22, 10.0)
    result = run_script(write_gds(tmp_path / "clean.gds", shapes), "TOP")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["violations"] == 0


def test_script_netlist_of_the_same_cell(tmp_path):
    shapes = NPLUS + tie(15)
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt TOP a b\nr1 a b 1\n.ends TOP\n")
    result = run_script(write_gds(tmp_path / "top.gds", shapes), "TOP", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["violations"] == 0


@pytest.mark.parametrize("text", [None, ".subckt OTHER a b\n.ends OTHER\n"], ids=["missing", "other cell"])
def test_script_refuses_foreign_netlist(tmp_path, text):
    netlist = tmp_path / "other.spice"
    if text is not None:
        netlist.write_text(text)
    result = run_script(write_gds(tmp_path / "top.gds", NPLUS + tie(15)), "TOP", "--netlist", netlist)
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert result.stderr.strip()


def truncated(path):
    data = write_gds(path, NPLUS + tie(15)).read_bytes()
    path.write_bytes(data[:-4])
    return path


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("make, extra", [
    (lambda path: path,                       []),
    (garbled,                                 []),
    (truncated,                               []),
    (empty,                                   []),
    (lambda path: write_gds(path, NPLUS),     ["NOCELL"]),
], ids=["missing", "garbled", "truncated", "empty", "unknown cell"])
def test_script_fails(tmp_path, make, extra):
    result = run_script(make(tmp_path / "bad.gds"), *extra)
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert result.stderr.strip()
