import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import cells

from ifacelint import check, pinaccess
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.rules import RULES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "def"
BLOCK = ROOT / "tests" / "fixtures" / "block"
TEMPLATE = rules.load()
KIT = {"name": "sky130_fd_sc_hd", "own": False, "prefix": "sky130_fd_sc_hd__",
       "gds": "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
       "lef": "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"}

# The row file of equivalent.def: a low-side cell between taps, and a kit
# inverter beside its upper half
EQUIVALENT = [["tap_dw", "inv_lv_x1", "tap_dw"], ["tap_dw", 10, "sky130_fd_sc_hd__inv_1"]]
FLIPPED = [["tap_dw FN", "inv_lv_x1 FN", "tap_dw FN"],
           ["tap_dw S", 10, "sky130_fd_sc_hd__inv_1 S"]]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """The default libraries name our cells by paths from the top of the repository."""
    monkeypatch.chdir(ROOT)


def load_cells():
    spec = importlib.util.spec_from_file_location(
        "testcells", ROOT / "tests" / "cases" / "pinaccess" / "testcells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


testcells = load_cells()


def from_row_file(entries):
    parsed = [[rows.parse_entry(entry, number) for entry in row]
              for number, row in enumerate(entries)]
    return rows.build(TEMPLATE, parsed)


def placements(row, dx=0, dy=0):
    return [(p.cell, p.orient, p.x + dx, p.y + dy, p.row, p.own) for p in row.placements]


def own_lines(lines):
    return [line for line in lines if line.startswith("  ") and not line.startswith("  kit ")]


def variant(tmp_path, changes, source=CASES / "equivalent.def"):
    return cells.edited(tmp_path, source, changes)


def library_file(tmp_path, folder):
    entry = {"name": "testcells", "own": True, "prefix": "pa_", "gds": f"{folder}/{{cell}}.gds",
             "lef": f"{folder}/{{cell}}.lef"}
    text = ""
    for table in (entry, KIT):
        text += "[[library]]\n" + "".join(f"{key} = {json.dumps(value)}\n"
                                          for key, value in table.items())
    path = tmp_path / "libraries.toml"
    path.write_text(text)
    return path


# PLACEMENTS AGAINST THE ROW FILE
@pytest.mark.parametrize("name, entries", [("equivalent", EQUIVALENT), ("flipped", FLIPPED)])
def test_placements_match_the_row_file(name, entries):
    placed = rows.load(CASES / f"{name}.def", TEMPLATE)
    assert placements(placed) == placements(from_row_file(entries))
    assert [p.name for p in placed.placements] == ["tap_0", "u_low", "tap_2", "tap_1", "u_kit"]
    assert placed.origin == (0, 0)
    assert placed.nets == {(1, "Y"): "low_out", (4, "A"): "low_out"}


def test_rows_count_from_the_first_unithd_row():
    placed = rows.load(CASES / "origin.def", TEMPLATE)
    assert placed.origin == (2530, 2720)
    assert placements(placed) == placements(from_row_file(EQUIVALENT), 2530, 2720)
    assert [p.row for p in placed.placements] == [0, 0, 0, 1, 1]


# VERDICTS
# origin.def starts half a site right and one row up. Counted from y = 0, its
# first row would be odd, with VPWR where its rails carry VGND, and every cell
# would stand off the site grid.
@pytest.mark.parametrize("name", ["equivalent", "flipped", "origin"])
def test_a_legal_placement_passes(name):
    lines, verdict = check.run(CASES / f"{name}.def")
    assert verdict == "PASS", lines
    assert own_lines(lines) == []
    lines, verdict = pinaccess.run(CASES / f"{name}.def")
    assert verdict == "PASS", lines
    assert lines[0].endswith("5 cells, 4 signal pins, 21 access points, 0 conflicting pairs")


@pytest.mark.parametrize("name, message", [
    ("none.def", "none.def: cannot read the DEF (No such file or directory)"),
    ("garbled.def", "garbled.def:12: garbled location of component u_low: '+ FIXED ( 460 0 N'"),
    ("unknown_cell.def", "build/gds/nokit__inv_1.gds: no such GDS")])
def test_an_unreadable_def_is_error(tmp_path, name, message):
    lines, verdict = check.run(CASES / name, report_path=tmp_path / "report.json")
    assert verdict == "ERROR" and lines[-1] == "IFACELINT ERROR"
    assert [line.split(" ERROR: ")[0] for line in lines[:-1]] == list(RULES)
    assert all(message in line for line in lines[:-1]), lines[0]
    assert json.loads((tmp_path / "report.json").read_text())["verdict"] == "ERROR"
    lines, verdict = pinaccess.run(CASES / name)
    assert verdict == "ERROR" and message in lines[0]


# STRICT READING
ROW_0 = "ROW ROW_0 unithd 0 0 N DO 14 BY 1 STEP 460 0 ;\n"
ROW_1 = "ROW ROW_1 unithd 0 2720 FS DO 14 BY 1 STEP 460 0 ;\n"
KIT_LINE = "    - u_kit sky130_fd_sc_hd__inv_1 + PLACED ( 5060 2720 ) FS ;\n"
NET_LINE = "    - low_out ( u_low Y ) ( u_kit A ) + USE SIGNAL ;\n"
STRICT = [
    ("count of components", [("COMPONENTS 5 ;", "COMPONENTS 6 ;")], "COMPONENTS 6 holds 5 entries"),
    ("count of nets", [("NETS 1 ;", "NETS 2 ;")], "NETS 2 holds 1 entry"),
    ("no END DESIGN", [("END DESIGN\n", "")], "the DEF ends inside the design"),
    ("after END DESIGN", [("END DESIGN\n", "END DESIGN\nEND\n")], "'END' after END DESIGN"),
    ("unknown statement", [(ROW_0, ROW_0 + "BLOCKS 1 ;\n")], "unknown statement BLOCKS"),
    ("no UNITS", [("UNITS DISTANCE MICRONS 1000 ;\n", "")], "a coordinate before UNITS"),
    ("no NETS", [("NETS 1 ;\n" + NET_LINE + "END NETS\n", "")], "the DEF has no NETS"),
    ("half a nanometre", [("MICRONS 1000", "MICRONS 2000"), ("( 460 0 )", "( 921 0 )")],
     "921 is not a whole nanometre at 2000 units per micron"),
    ("rotated", [("( 5060 2720 ) FS", "( 5060 2720 ) E")],
     "component u_kit is placed E, where a row cell takes N, FN, S, FS"),
    ("unplaced", [("+ PLACED ( 5060 2720 ) FS", "+ UNPLACED")], "component u_kit is not placed"),
    ("no location", [("+ PLACED ( 5060 2720 ) FS", "+ SOURCE NETLIST")],
     "component u_kit has no location"),
    ("unknown option", [("( 5060 2720 ) FS ;", "( 5060 2720 ) FS + HALO 1 1 1 1 ;")],
     "garbled option of component u_kit: '+ HALO 1 1 1 1'"),
    ("no semicolon", [("( 460 0 ) N ;", "( 460 0 ) N")], "garbled location of component u_low"),
    ("component twice", [(KIT_LINE, KIT_LINE.replace("5060", "5520") + KIT_LINE)],
     "component u_kit is given twice"),
    ("net twice", [(NET_LINE, NET_LINE + NET_LINE), ("NETS 1 ;", "NETS 2 ;")],
     "net low_out is given twice"),
    ("garbled connection", [("( u_kit A )", "( u_kit A")], "garbled"),
    ("every component", [("( u_kit A )", "( * A )")], "which is read only in SPECIALNETS"),
    ("garbled wire", [("+ USE SIGNAL ;", "+ USE SIGNAL + ROUTED met1 ( 100 x ) ;")],
     "garbled point ( 100 x ) in the wires of net low_out"),
    ("unknown component", [("( u_kit A )", "( u_gone A )")],
     "net low_out connects ( u_gone A ), and COMPONENTS holds no u_gone"),
    ("unknown pin", [("( u_kit A )", "( u_kit Q )")],
     "net low_out connects u_kit (sky130_fd_sc_hd__inv_1) at (5.060, 2.720) pin Q, which its "
     "LEF does not hold"),
    ("pin on two nets", [(NET_LINE, NET_LINE + "    - other ( u_kit A ) ;\n"),
                         ("NETS 1 ;", "NETS 2 ;")],
     "u_kit (sky130_fd_sc_hd__inv_1) at (5.060, 2.720) pin A is on nets low_out and other"),
    ("no unithd row", [(ROW_0, ""), (ROW_1, "")], "no ROW of site unithd"),
    ("unknown site", [("unithddbl", "nokit_site")],
     "ROW ROW_2 has site nokit_site, which the rule file does not define"),
    ("first row FS", [(ROW_0, ROW_0.replace(" N ", " FS ")), (ROW_1, ROW_1.replace(" FS ", " N "))],
     "ROW ROW_0 is FS where N is due"),
    ("row off the grid", [(ROW_1, ROW_1.replace(" 2720 ", " 2725 "))],
     "ROW ROW_1 at (0.000, 2.725) is off the site grid"),
    ("overlap", [("( 5060 0 ) N", "( 4600 0 ) N")],
     "tap_2 (tap_dw) at (4.600, 0.000) overlaps u_low (inv_lv_x1) at (0.460, 0.000) in row 0"),
    ("outside the die", [("( 6440 5440 )", "( 6000 5440 )")],
     "u_kit (sky130_fd_sc_hd__inv_1) at (5.060, 2.720) reaches outside the DIEAREA"),
]


@pytest.mark.parametrize("case, changes, message", STRICT, ids=[case[0] for case in STRICT])
def test_a_def_that_does_not_parse_is_error(tmp_path, case, changes, message):
    path = variant(tmp_path, changes)
    with pytest.raises(rows.RowError) as raised:
        rows.load(path, TEMPLATE)
    assert message in str(raised.value)
    lines, verdict = check.run(path)
    assert verdict == "ERROR" and all(message in line for line in lines[:-1])


def test_sections_passed_over_keep_their_count(tmp_path):
    text = "PINS 1 ;\n    - low_in + NET low_in + DIRECTION INPUT + USE SIGNAL ;\nEND PINS\n"
    properties = "PROPERTYDEFINITIONS\n    DESIGN flow STRING ;\nEND PROPERTYDEFINITIONS\n"
    path = variant(tmp_path, [("COMPONENTS 5 ;", text + "COMPONENTS 5 ;"),
                              ("DIEAREA", properties + "DIEAREA")])
    assert len(rows.load(path, TEMPLATE).placements) == 5
    path = variant(tmp_path, [("COMPONENTS 5 ;", text.replace("PINS 1", "PINS 2")
                               + "COMPONENTS 5 ;")])
    with pytest.raises(rows.RowError, match="PINS 2 holds 1 entry"):
        rows.load(path, TEMPLATE)


# LIBRARIES
def test_library_options_are_for_a_def_only(tmp_path):
    path = library_file(tmp_path, tmp_path)
    lines, verdict = check.run(ROOT / "tests" / "cases" / "ifacelint" / "example.toml",
                               library=path)
    assert verdict == "ERROR" and "--library and --tech-lef are for a DEF only" in lines[0]


@pytest.mark.parametrize("text, message", [
    ("[[library]\n", "garbled library file"),
    ('name = "dual"\n', "unknown keys ['name']"),
    ("", "no [[library]] tables")], ids=["garbled", "unknown key", "empty"])
def test_a_bad_library_file_is_error(tmp_path, text, message):
    path = tmp_path / "libraries.toml"
    path.write_text(text)
    lines, verdict = pinaccess.run(CASES / "equivalent.def", library=path)
    assert verdict == "ERROR" and message in lines[0]


def test_a_missing_tech_lef_is_error(tmp_path):
    lines, verdict = check.run(CASES / "equivalent.def", tech_lef=str(tmp_path / "none.tlef"))
    assert verdict == "ERROR" and "lef ERROR" in lines[-2] and "none.tlef" in lines[-2]


# PIN ACCESS BY NET
# pa_pair with pin A shrunk to one met1 track: A and B then each have one
# access point, whose pads stand 0.11 um apart, under m1.2.
def shrunk_pair():
    drawn = testcells.pair()
    drawn.shapes = [shape for shape in drawn.shapes if shape[2] != "A"]
    drawn.strip("A", 1, 3, 3)
    return drawn


@pytest.mark.parametrize("name, verdict, cores", [
    ("pair_one_net", "PASS", []), ("pair_two_nets", "FAIL", [["A", "B"]])])
def test_pins_of_one_net_do_not_conflict(tmp_path, name, verdict, cores):
    testcells.write(tmp_path, [shrunk_pair()])
    library = library_file(tmp_path, tmp_path)
    row = rows.load(CASES / f"{name}.def", TEMPLATE, library)
    result = pinaccess.solve(row, TEMPLATE)
    assert [(result.pins[c.pin].name, c.x, c.y) for c in result.candidates] == \
        [("A", 690, 1190), ("B", 690, 1530)]
    assert len(result.conflicts) == (0 if verdict == "PASS" else 1)
    assert [sorted(result.pins[p].name for p in core) for core in result.cores] == cores
    lines, found = pinaccess.run(CASES / f"{name}.def", library=library,
                                 report_path=tmp_path / "report.json")
    assert found == verdict, lines
    if cores:
        assert re.fullmatch(r"  core 1 of 2 pins: u_pair \(pa_pair\) at \(0\.000, 0\.000\) pin A "
                            r".* with 1 access point; u_pair .* pin B .* with 1 access point",
                            lines[2]), lines[2]
    report = json.loads((tmp_path / "report.json").read_text())
    nets = {"pair_one_net": ["shared", "shared"], "pair_two_nets": ["first", "second"]}[name]
    assert [pin["net"] for pin in report["pins"]] == nets


# P of pa_left reaches one met1 track, where its pad stands 0.135 um from the
# met1 pin Q of pa_right, under m1.2. Only another net's metal blocks it.
def metal_cells():
    left = testcells.Cell("pa_left", 3)
    left.rails()
    left.strip("P", 2, 3, 3)
    right = testcells.Cell("pa_right", 3)
    right.rails()
    y = TEMPLATE.met1_y(3)
    right.box("met1", (0.05, y - 0.2, 0.45, y + 0.2), "Q")
    return [left, right]


@pytest.mark.parametrize("name, points", [("metal_one_net", 1), ("metal_two_nets", 0)])
def test_a_pins_own_net_never_blocks_it(tmp_path, name, points):
    testcells.write(tmp_path, metal_cells())
    row = rows.load(CASES / f"{name}.def", TEMPLATE, library_file(tmp_path, tmp_path))
    result = pinaccess.solve(row, TEMPLATE)
    found = [(c.x, c.y) for c in result.candidates if result.pins[c.pin].name == "P"]
    assert found == [(1150, 1190)] * points
    assert [[result.pins[p].name for p in core] for core in result.cores] == \
        ([] if points else [["P"]])


# THE BLOCK
# Both samples of aon_bridge, as OpenROAD-flow-scripts wrote them: after detailed
# placement with the VDDL wire, and routed and filled.
def test_the_routed_block_passes():
    lines, verdict = check.run(BLOCK / "6_final.def")
    assert verdict == "PASS" and own_lines(lines) == [], lines
    assert lines[0].endswith("6_final.def: 189 cells, 13 rows")


# Listed miss. 3_place.def is not filled yet. Where two tap_dw stand above each
# other across a VGND edge with empty sites beside both, their nsdm bands merge
# into a piece of 0.175 um2, under nsd.10a, as two of the kit's tapvpwrvgnd_1
# do. The wells of tap_dw and of a kit cell one or two empty sites away stand
# 0.08 to 1.0 um apart, under nwell.2a. The fill cells of 6_final.def close both.
PLACED_MISS = [
    re.compile(r"  abutment: \S+ \(tap_dw\) at .*, \S+ \(tap_dw\) at .*, nsdm at .*: 0\.1748 um2 "
               r"at the junction, under the 0\.265 um2 area"),
    re.compile(r"  wells: \S+ \(tap_dw\) at .*, nwell at .*: n-wells (0\.080|0\.540|1\.000) um "
               r"apart, under the 1\.27 um spacing")]


@pytest.mark.xfail(strict=True, reason="3_place.def is not filled: stacked tap_dw pairs with "
                                       "empty sites beside them leave nsdm under nsd.10a, and "
                                       "tap_dw wells stand under nwell.2a from kit wells")
def test_the_placed_block_passes():
    lines, verdict = check.run(BLOCK / "3_place.def")
    assert verdict == "PASS", own_lines(lines)


def test_the_placed_block_gives_only_the_listed_miss():
    lines, verdict = check.run(BLOCK / "3_place.def")
    own = own_lines(lines)
    assert verdict == "FAIL"
    assert [sum(bool(pattern.fullmatch(line)) for line in own) for pattern in PLACED_MISS] == \
        [11, 6]
    assert len(own) == 17
    assert [line for line in lines if " FAIL: " in line or " PASS: " in line] == [
        "abutment FAIL: 11 on own cells, 0 on kit cells",
        "grid PASS: 0 on own cells, 80 on kit cells",
        "wells FAIL: 6 on own cells, 2 on kit cells, closest 0.080 um",
        "lef PASS: 0 on own cells, 73 on kit cells"]


@pytest.mark.parametrize("name, counts", [
    ("3_place", "61 cells, 74 signal pins, 509 access points, 32 conflicting pairs"),
    ("6_final", "189 cells, 80 signal pins, 575 access points, 10 conflicting pairs")])
def test_pin_access_on_the_block(name, counts):
    lines, verdict = pinaccess.run(BLOCK / f"{name}.def")
    assert verdict == "PASS", lines
    assert lines[0].endswith(counts)
    assert lines[1].startswith("pinaccess PASS: 0 cores on own cells, 0 on kit cells")


# COMMAND
@pytest.mark.parametrize("command, path, code", [
    ("check", CASES / "origin.def", 0), ("pinaccess", CASES / "origin.def", 0),
    ("check", CASES / "garbled.def", 2), ("pinaccess", CASES / "none.def", 2)])
def test_command_exit_code(tmp_path, command, path, code):
    run = subprocess.run([sys.executable, "-m", "ifacelint", command, str(path.relative_to(ROOT)),
                          "--report", str(tmp_path / "report.json")], capture_output=True,
                         text=True)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == f"IFACELINT {'PASS' if code == 0 else 'ERROR'}"
