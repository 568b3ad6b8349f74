import json
import subprocess
import sys
from pathlib import Path

import pytest

import cells

from ifacelint import taps
from ifacelint import template as rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "def"
BLOCK = ROOT / "tests" / "fixtures" / "block"
TEMPLATE = rules.load()


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """The default libraries name our cells by paths from the top of the repository."""
    monkeypatch.chdir(ROOT)


def variant(tmp_path, source, changes):
    return cells.edited(tmp_path, CASES / source, changes)


def test_the_limit_is_the_rule_files():
    assert TEMPLATE["taps"]["distance"] == 15


# AT AND PAST THE LIMIT
# tap_dw at x = 0 ends at 0.46 um, and an inverter of 1.38 um at 14.77 um has
# its centre 15.0 um from it
@pytest.mark.parametrize("name, verdict, distance", [("taps_within", "PASS", "15.000"),
                                                     ("taps_past", "FAIL", "15.005")])
def test_a_cell_at_and_just_past_the_distance(tmp_path, name, verdict, distance):
    lines, found = taps.run(CASES / f"{name}.def", report_path=tmp_path / "report.json")
    x = "14.770" if verdict == "PASS" else "14.775"
    cell = f"u_far (sky130_fd_sc_hd__inv_1) at ({x}, 0.000)"
    assert found == verdict
    assert lines[0] == f"{CASES / name}.def: 2 cells, 1 tap, 1 cell judged"
    assert lines[1] == f"taps {verdict}: {int(verdict == 'FAIL')} " \
                       f"{'cell' if verdict == 'FAIL' else 'cells'} past 15 um, worst {distance} " \
                       f"um at {cell} in row 0"
    if verdict == "FAIL":
        assert lines[2] == f"  {cell}, row 0: centre 15.005 um from tap (tap_dw) at " \
                           f"(0.000, 0.000)"
    assert lines[-1] == f"IFACELINT {verdict}"
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["verdict"] == verdict and report["distance"] == 15
    assert report["worst"]["distance"] == float(distance) and report["worst"]["tap"] == "tap"


# WORST FIRST
@pytest.mark.parametrize("reverse", [False, True], ids=["near first", "far first"])
def test_two_cells_past_the_distance_worst_first(tmp_path, reverse):
    path = CASES / "taps_two_past.def"
    if reverse:
        near = "    - u_near sky130_fd_sc_hd__inv_1 + PLACED ( 15770 0 ) N ;\n"
        far = "    - u_far sky130_fd_sc_hd__inv_1 + PLACED ( 16770 2720 ) FS ;\n"
        path = variant(tmp_path, "taps_two_past.def", [(near + far, far + near)])
    lines, verdict = taps.run(path)
    assert verdict == "FAIL"
    assert lines[1:4] == [
        "taps FAIL: 2 cells past 15 um, worst 17.000 um at u_far (sky130_fd_sc_hd__inv_1) at "
        "(16.770, 2.720) in row 1",
        "  u_far (sky130_fd_sc_hd__inv_1) at (16.770, 2.720), row 1: centre 17.000 um from tap_1 "
        "(tap_dw) at (0.000, 2.720)",
        "  u_near (sky130_fd_sc_hd__inv_1) at (15.770, 0.000), row 0: centre 16.000 um from tap_0 "
        "(tap_dw) at (0.000, 0.000)"]


@pytest.mark.parametrize("distance, past", [(17, []), (16.995, ["u_far"]), (16, ["u_far"]),
                                            (15.995, ["u_far", "u_near"])])
def test_the_distance_option(tmp_path, distance, past):
    lines, verdict = taps.run(CASES / "taps_two_past.def", distance=distance,
                              report_path=tmp_path / "report.json")
    assert verdict == ("FAIL" if past else "PASS")
    report = json.loads((tmp_path / "report.json").read_text())
    assert [reach["component"] for reach in report["past"]] == past
    assert report["worst"]["component"] == "u_far"


# ROWS WITHOUT A TAP
def test_a_row_with_no_tap(tmp_path):
    lines, verdict = taps.run(CASES / "taps_no_tap.def")
    assert verdict == "FAIL"
    assert lines[1:4] == [
        "taps FAIL: 2 cells past 15 um, worst u_alone (sky130_fd_sc_hd__inv_1) at "
        "(0.920, 2.720) with no tap in row 1",
        "  u_alone (sky130_fd_sc_hd__inv_1) at (0.920, 2.720), row 1: no tap in the row",
        "  u_past (sky130_fd_sc_hd__inv_1) at (15.770, 0.000), row 0: centre 16.000 um from "
        "tap_0 (tap_dw) at (0.000, 0.000)"]


def test_a_double_height_cell_needs_a_tap_in_both_rows():
    lines, verdict = taps.run(CASES / "taps_double.def")
    assert verdict == "FAIL"
    assert lines[2:] == ["  u_low (inv_lv_x1) at (0.460, 0.000), row 1: no tap in the row",
                         "IFACELINT FAIL"]


# WHICH CELLS ARE TAPS AND WHICH ARE JUDGED
# The kit's tapvpwrvgnd_1 is CORE WELLTAP and counts as a tap. fill_1 has no
# diffusion and is not judged. decap_3 is CORE SPACER but holds diffusion, so
# it is judged.
def test_taps_fills_and_decaps(tmp_path):
    lines, verdict = taps.run(CASES / "taps_kinds.def", report_path=tmp_path / "report.json")
    assert lines[0].endswith("5 cells, 3 taps, 1 cell judged")
    assert verdict == "FAIL"
    assert lines[2] == "  u_decap (sky130_fd_sc_hd__decap_3) at (19.320, 2.720), row 1: centre " \
                       "19.550 um from tap_1 (tap_dw) at (0.000, 2.720)"
    report = json.loads((tmp_path / "report.json").read_text())
    assert [reach["component"] for reach in report["cells"]] == ["u_decap"]


# INPUTS THAT CANNOT BE JUDGED
def no_cell_to_judge(tmp_path):
    return variant(tmp_path, "taps_within.def",
                   [("u_far sky130_fd_sc_hd__inv_1", "u_far sky130_fd_sc_hd__fill_1")])


def off_the_rows(tmp_path):
    return variant(tmp_path, "taps_within.def", [("( 20700 2720 )", "( 20700 5440 )"),
                                                 ("( 14770 0 )", "( 14770 100 )")])


ERRORS = [
    ("missing", lambda tmp_path: CASES / "none.def", {},
     "none.def: cannot read the DEF (No such file or directory)"),
    ("garbled", lambda tmp_path: CASES / "garbled.def", {},
     "garbled.def:12: garbled location of component u_low"),
    ("unknown cell", lambda tmp_path: CASES / "unknown_cell.def", {},
     "build/gds/nokit__inv_1.gds: no such GDS"),
    ("row file", lambda tmp_path: ROOT / "tests" / "cases" / "ifacelint" / "example.toml", {},
     "example.toml: taps reads a placed DEF"),
    ("no cell to judge", no_cell_to_judge, {}, "no placed cell needs a tap"),
    ("off the rows", off_the_rows, {},
     "u_far (sky130_fd_sc_hd__inv_1) at (14.770, 0.100) stands off the unithd rows"),
    ("no tech LEF", lambda tmp_path: CASES / "taps_within.def",
     {"tech_lef": "none.tlef"}, "no LEF class"),
    ("negative distance", lambda tmp_path: CASES / "taps_within.def", {"distance": -1},
     "tap distance -1 um is not a positive whole number of nm"),
    ("distance under a nanometre", lambda tmp_path: CASES / "taps_within.def",
     {"distance": 15.0004}, "tap distance 15.0004 um is not a positive whole number of nm"),
]


@pytest.mark.parametrize("case, path, options, message", ERRORS, ids=[e[0] for e in ERRORS])
def test_an_input_that_cannot_be_judged_is_error(tmp_path, case, path, options, message):
    lines, verdict = taps.run(path(tmp_path), report_path=tmp_path / "report.json", **options)
    assert verdict == "ERROR"
    assert len(lines) == 2 and lines[0].startswith("taps ERROR: ") and message in lines[0], lines
    assert lines[1] == "IFACELINT ERROR"
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["verdict"] == "ERROR" and message in report["error"]


@pytest.mark.parametrize("old, new, message", [
    ("[taps]\ndistance = 15\n", "", "section [taps] is missing"),
    ("distance = 15\n", "distance = 0\n", "taps.distance = 0 is not a positive length"),
    ("distance = 15\n", 'distance = "far"\n', "taps.distance = 'far' is not a positive length"),
    ("distance = 15\n", "distance = 15.0001\n",
     "taps.distance = 15.0001 is not a positive length")],
    ids=["no section", "zero", "word", "off the grid"])
def test_a_bad_rule_file_is_error(tmp_path, old, new, message):
    lines, verdict = taps.run(CASES / "taps_within.def", cells.rule_file(tmp_path, old, new))
    assert verdict == "ERROR" and message in lines[0], lines[0]


# THE BLOCK
# The low-side cells stand beside the left endcaps. u_event_inv1 has its centre
# 16.56 um from the core's edge, 11.96 um from the endcap's right edge.
@pytest.mark.parametrize("name, counts", [("3_place", "61 cells, 40 taps, 21 cells judged"),
                                          ("6_final", "189 cells, 40 taps, 24 cells judged")])
def test_the_block(name, counts):
    lines, verdict = taps.run(BLOCK / f"{name}.def")
    assert lines == [f"{BLOCK / name}.def: {counts}",
                     "taps PASS: 0 cells past 15 um, worst 11.960 um at u_event_inv1 (inv_lv_x1) "
                     "at (14.260, 5.440) in row 0",
                     "IFACELINT PASS"]


# COMMAND
@pytest.mark.parametrize("name, options, code", [
    ("taps_within.def", [], 0), ("taps_past.def", [], 1), ("taps_within.def",
                                                           ["--distance", "14.995"], 1),
    ("garbled.def", [], 2), ("none.def", [], 2)])
def test_command_exit_code(tmp_path, name, options, code):
    run = subprocess.run([sys.executable, "-m", "ifacelint", "taps",
                          str((CASES / name).relative_to(ROOT)), "--report",
                          str(tmp_path / "report.json"), *options],
                         capture_output=True, text=True)
    verdict = {0: "PASS", 1: "FAIL", 2: "ERROR"}[code]
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == f"IFACELINT {verdict}"
    assert json.loads((tmp_path / "report.json").read_text())["verdict"] == verdict
