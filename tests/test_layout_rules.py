# ----------------------------------------------------------------------------
# test_layout_rules.py    Latch-up, wide-metal and route checks on small layouts
# ----------------------------------------------------------------------------

import json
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
    "Via1":       (19, 0),
}

FIGURE = re.compile(r"^(\w+) = (\d+|\d+\.\d{4})$")
FIGURE_NAMES = {"lu_b_violations", "metal_wide_space_violations", "violations"}
ROUTE_FIGURE_NAMES = {"route_paths", "route_violations", "route_worst_ratio"}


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


def parse_figures(stdout, routes=False):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match[1]] = float(match[2]) if "." in match[2] else int(match[2])
    assert set(figures) == FIGURE_NAMES | (ROUTE_FIGURE_NAMES if routes else set())
    assert all(isinstance(value, int) for name, value in figures.items()
               if name != "route_worst_ratio")
    if routes:
        assert isinstance(figures["route_worst_ratio"], float)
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


# ----------------------------------------------------------------------------
# Route resistance
# ----------------------------------------------------------------------------

ROUTE_NOTE = re.compile(r"^route (\S+): ([\d.]+) ohm", re.MULTILINE)
PAIR_NOTE = re.compile(r"^pair (\S+): .* = ([\d.]+) ohm", re.MULTILINE)


def end(metal, *boxes):
    return {"metal": metal, "boxes": [list(box) for box in boxes]}


def path_entry(name, start, stop, current, budget="max_ohm = 100"):
    return (f'[[path]]\nname = "{name}"\nfrom = "{start}"\nto = "{stop}"\n'
            f'current_ma = {current}\n{budget}\n\n')


def write_route_case(folder, shapes, ends, table, cell="TOP"):
    gds = write_gds(folder / "route.gds", shapes)
    if ends is not None:
        (folder / "route.ends.json").write_text(json.dumps({"cell": cell, "ends": ends}))
    routes = folder / "routes.toml"
    routes.write_text(table)
    return gds, routes


def check_routes(capsys, gds, routes):
    status = layout_rules.main([str(gds), "--routes", str(routes)])
    output = capsys.readouterr()
    assert status == 0, output.err
    return parse_figures(output.out, routes=True), output.err


def ohms(messages):
    return {name: float(value) for name, value in ROUTE_NOTE.findall(messages)}


def route_broken(messages):
    return [line.split()[0] for line in messages.splitlines()
            if line.startswith(("R.", "EM."))]


# End boxes 0.2 um long at the ends of a line: the current spreads over each
# box, which adds a third of each box to the run between them.
def line_ends(length, width, y=0.0, box=0.2):
    return (end("Metal2", (0, y, box, y + width)),
            end("Metal2", (length - box, y, length, y + width)))


def line_ohms(length, width, box=0.2):
    return 0.088 * (length - 2 * box + 2 * box / 3) / width


@pytest.mark.parametrize("width", [0.2, 20.0], ids=["narrow", "wide"])
def test_route_straight_line_matches_sheet_resistance(tmp_path, capsys, width):
    west, east = line_ends(50.0, width)
    gds, routes = write_route_case(tmp_path, [("Metal2", (0, 0, 50, width))],
                                   {"west": west, "east": east},
                                   path_entry("line", "west", "east", 0.05))
    figures, messages = check_routes(capsys, gds, routes)
    assert ohms(messages)["line"] == pytest.approx(line_ohms(50.0, width), rel=0.02)
    assert figures["route_paths"] == 1
    assert figures["route_violations"] == 0


def via_case(folder, cuts, current):
    # Metal1 from x = 0 to 20 um and Metal2 from 19 to 40 um, 4 um wide,
    # joined in their overlap by a column of Via1 cuts at the 0.48 um pitch
    width, pitch = 4.0, 0.48
    low = (width - (cuts * pitch - 0.29)) / 2
    shapes = [("Metal1", (0, 0, 20, width)), ("Metal2", (19, 0, 40, width))]
    shapes += [("Via1", (19.405, low + k * pitch, 19.595, low + k * pitch + 0.19))
               for k in range(cuts)]
    ends = {"west": end("Metal1", (0, 0, 0.2, width)),
            "east": end("Metal2", (39.8, 0, 40, width))}
    return write_route_case(folder, shapes, ends,
                            path_entry("step", "west", "east", current))


def test_route_single_cut_adds_a_cut_and_overloads(tmp_path, capsys):
    runs = {}
    for cuts in (1, 8):
        folder = tmp_path / f"cuts{cuts}"
        folder.mkdir()
        runs[cuts] = check_routes(capsys, *via_case(folder, cuts, 0.5))

    single, row = (ohms(runs[cuts][1])["step"] for cuts in (1, 8))
    assert single - row == pytest.approx(9.0 * (1 - 1 / 8), abs=0.5)

    # 0.5 mA against 0.2 mA a cut
    figures, messages = runs[1]
    assert route_broken(messages) == ["EM.cut"]
    assert figures["route_violations"] == 1
    assert figures["route_worst_ratio"] == pytest.approx(2.5, rel=0.01)
    figures, messages = runs[8]
    assert route_broken(messages) == []
    assert figures["route_worst_ratio"] == pytest.approx(0.5 / 8 / 0.2, rel=0.01)


@pytest.mark.parametrize("current, broken", [(1.0, ["EM.line"]), (0.4, [])],
                         ids=["over", "under"])
def test_route_line_current_budget(tmp_path, capsys, current, broken):
    # 0.5 um of Metal2, whose budget is 1 mA/um
    west, east = line_ends(20.0, 0.5)
    gds, routes = write_route_case(tmp_path, [("Metal2", (0, 0, 20, 0.5))],
                                   {"west": west, "east": east},
                                   path_entry("line", "west", "east", current))
    figures, messages = check_routes(capsys, gds, routes)
    assert route_broken(messages) == broken
    assert figures["route_worst_ratio"] == pytest.approx(current / 0.5, rel=0.02)


# Two separate Metal2 lines 1 um wide, compared against 1% of 17.1 ohm
PAIR_CASES = {
    #              first  second  ratio  broken
    "equal":      (40.0,  40.0,   1.0,   []),
    "unequal":    (44.0,  40.0,   1.0,   ["R.pair"]),
    "ratio two":  (80.0,  40.0,   2.0,   []),
}


@pytest.mark.parametrize("first, second, ratio, broken", PAIR_CASES.values(),
                         ids=PAIR_CASES.keys())
def test_route_pair(tmp_path, capsys, first, second, ratio, broken):
    ends = dict(zip(("a.west", "a.east"), line_ends(first, 1.0)))
    ends.update(zip(("b.west", "b.east"), line_ends(second, 1.0, y=5.0)))
    table = ("[resistor]\nR1S = 17.1\n\n"
             + path_entry("a", "a.west", "a.east", 0.01, budget="")
             + path_entry("b", "b.west", "b.east", 0.01, budget="")
             + f'[[pair]]\nname = "match"\npaths = ["a"]\npartners = ["b"]\n'
               f'ratio = {ratio}\nagainst = "R1S"\nfraction = 0.01\n')
    shapes = [("Metal2", (0, 0, first, 1)), ("Metal2", (0, 5, second, 6))]
    figures, messages = check_routes(capsys, *write_route_case(tmp_path, shapes, ends, table))

    # Within 5% of the budget, as the end boxes are a single cell long
    difference = abs(line_ohms(first, 1.0) - ratio * line_ohms(second, 1.0))
    found = {name: float(value) for name, value in PAIR_NOTE.findall(messages)}
    assert found == {"match": pytest.approx(difference, abs=0.05 * 0.171)}
    assert route_broken(messages) == broken
    assert figures["route_violations"] == len(broken)


def test_route_window_leaves_out_a_parallel_branch(tmp_path, capsys):
    # A Metal2 line with a loop above it; the window keeps only stubs of the
    # loop, which carry no current, so the line alone is left
    shapes = [("Metal2", (0, 0, 30, 1)), ("Metal2", (0, 1, 1, 6)),
              ("Metal2", (29, 1, 30, 6)), ("Metal2", (0, 5, 30, 6))]
    west, east = line_ends(30.0, 1.0)
    table = (path_entry("loop", "west", "east", 0.1)
             + path_entry("line", "west", "east", 0.1).replace(
                 "max_ohm", "window = [-1, -1, 31, 2.5]\nmax_ohm"))
    figures, messages = check_routes(
        capsys, *write_route_case(tmp_path, shapes, {"west": west, "east": east}, table))
    found = ohms(messages)
    assert found["line"] == pytest.approx(line_ohms(30.0, 1.0), rel=0.02)
    assert found["loop"] < 0.9 * found["line"]
    assert figures["route_paths"] == 2


LINE = [("Metal2", (0, 0, 20, 1))]
LINE_ENDS = dict(zip(("west", "east"), line_ends(20.0, 1.0)))
LINE_TABLE = path_entry("line", "west", "east", 0.1)

BROKEN_ENDS = {
    "to end missing":      (LINE, {"west": LINE_ENDS["west"]}, "TOP",
                            "no end east"),
    "ends not connected":  (LINE + [("Metal2", (0, 5, 20, 6))],
                            {"west": LINE_ENDS["west"],
                             "east": end("Metal2", (19.8, 5, 20, 6))}, "TOP",
                            "not connected"),
    "no ends file":        (LINE, None, "TOP", "no ends file"),
    "ends of another cell": (LINE, LINE_ENDS, "OTHER", "cell OTHER"),
    "end on no metal":     (LINE, {"west": LINE_ENDS["west"],
                                   "east": end("Metal2", (25, 0, 26, 1))}, "TOP",
                            "on no Metal2"),
}


def refused(capsys, gds, routes):
    status = layout_rules.main([str(gds), "--routes", str(routes)])
    output = capsys.readouterr()
    assert status != 0
    assert output.out == ""
    return output.err


@pytest.mark.parametrize("shapes, ends, cell, message", BROKEN_ENDS.values(),
                         ids=BROKEN_ENDS.keys())
def test_route_broken_ends_fail(tmp_path, capsys, shapes, ends, cell, message):
    gds, routes = write_route_case(tmp_path, shapes, ends, LINE_TABLE, cell=cell)
    assert message in refused(capsys, gds, routes)


BAD_TABLES = {
    "unknown key":       (path_entry("line", "west", "east", 0.1,
                                     budget='against = "R1S"\nfracton = 0.02'),
                          "unknown key fracton"),
    "unknown section":   (LINE_TABLE + "[resistors]\nR1S = 17.1\n",
                          "unknown key resistors"),
    "no budget":         (path_entry("line", "west", "east", 0.1, budget=""),
                          "no budget"),
    "unknown pair path": (LINE_TABLE + '[[pair]]\nname = "match"\npaths = ["line"]\n'
                                       'partners = ["lane"]\nmax_ohm = 1\n',
                          "no path named lane"),
    "unknown resistor":  (path_entry("line", "west", "east", 0.1,
                                     budget='against = "R9"\nfraction = 0.02'),
                          "no resistor R9"),
    "no paths":          ("[resistor]\nR1S = 17.1\n", "no [[path]]"),
    "unparsed":          ("[[path]\n", "unparsed"),
}


@pytest.mark.parametrize("table, message", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_route_table_refused(tmp_path, capsys, table, message):
    gds, routes = write_route_case(tmp_path, LINE, LINE_ENDS, table)
    assert message in refused(capsys, gds, routes)


def test_script_route_figures_parse(tmp_path):
    shapes = NPLUS + tie(30) + LINE
    gds, routes = write_route_case(tmp_path, shapes, LINE_ENDS, LINE_TABLE)
    result = run_script(gds, "--routes", routes)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, routes=True)
    assert figures["lu_b_violations"] == 1
    assert figures["violations"] == 1
    assert figures["route_paths"] == 1
    assert figures["route_violations"] == 0
    assert ohms(result.stderr)["line"] == pytest.approx(line_ohms(20.0, 1.0), rel=0.02)
