import importlib.util
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import cells
from ortools.sat.python import cp_model

from ifacelint import pinaccess
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.findings import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinaccess"
TEMPLATE = rules.load()
LIMIT = pinaccess.limits(TEMPLATE)
KIT = {"name": "sky130_fd_sc_hd", "own": False, "prefix": "sky130_fd_sc_hd__",
       "gds": "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
       "lef": "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"}


def load_cells():
    spec = importlib.util.spec_from_file_location("testcells", CASES / "testcells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


testcells = load_cells()


def libraries(folder):
    return [{"name": "own", "own": True, "prefix": "pa_", "gds": f"{folder}/{{cell}}.gds",
             "lef": f"{folder}/{{cell}}.lef"},
            {"name": "kit_side", "own": False, "prefix": "kitpa_", "gds": f"{folder}/{{cell}}.gds",
             "lef": f"{folder}/{{cell}}.lef"}, KIT]


def row_of(folder, cells, *entries, template=TEMPLATE):
    """A row of the given cells, written to folder, and entries 'CELL [ORIENT]' in turn."""
    testcells.write(folder, cells)
    parsed = [[rows.parse_entry(entry, 0) for entry in entries]]
    return rows.build(template, parsed, libraries(folder), rows.DEFAULT_TECH_LEF)


def cell(name, sites=3, rails=True):
    drawn = testcells.Cell(name, sites)
    if rails:
        drawn.rails()
    return drawn


def li1(drawn, pin, x0, y0, x1, y1):
    drawn.box("li1", (x0, y0, x1, y1), pin)


def labels(result, core):
    return sorted(f"{result.pins[p].placement.cell}.{result.pins[p].name}" for p in core)


def cores(result):
    return sorted(labels(result, core) for core in result.cores)


def shrunk(name="pa_pair"):
    drawn = testcells.pair()
    drawn.name = name
    drawn.shapes = [shape for shape in drawn.shapes if shape[2] != "A"]
    drawn.strip("A", 1, 3, 3)
    return drawn


def blocked(name):
    drawn = testcells.blocked()
    drawn.name = name
    return drawn


# LIMITS FROM THE RULE FILE
def test_pad_and_mcon_are_the_kits_l1m1_via():
    text = rows.expand(rows.DEFAULT_TECH_LEF).read_text()
    via = re.search(r"VIA L1M1_PR DEFAULT(.*?)END L1M1_PR", text, re.S).group(1)
    rects = dict(re.findall(r"LAYER (\w+) ;\s+RECT ([-\d. ]+) ;", via))
    assert rects["met1"].split() == [f"{-LIMIT.pad_x / 1000:.3f}", f"{-LIMIT.pad_y / 1000:.3f}",
                                     f"{LIMIT.pad_x / 1000:.3f}", f"{LIMIT.pad_y / 1000:.3f}"]
    assert rects["li1"].split() == [f"{-LIMIT.half / 1000:.3f}"] * 2 + \
        [f"{LIMIT.half / 1000:.3f}"] * 2
    assert (LIMIT.space, LIMIT.pad_x, LIMIT.pad_y, LIMIT.half) == (140, 145, 115, 85)


@pytest.mark.parametrize("low, high, found", [(510, 510, [510]), (511, 849, []),
                                              (509, 851, [510, 850]), (-200, 200, [-170, 170])])
def test_tracks(low, high, found):
    assert pinaccess.tracks(low, high, 170, 340) == found


# PAD SPACING
# Two pins of one li1 rectangle each, one access point apiece. Their pads stand
# dx - 0.29 um apart side by side, and corner to corner where dy is a track.
@pytest.mark.parametrize("dx, dy, conflict", [(0.43, 0, False), (0.425, 0, True),
                                              (0.38, 0.34, False), (0.375, 0.34, True)])
def test_pads_at_the_met1_spacing(tmp_path, dx, dy, conflict):
    drawn = cell("pa_space", 4)
    x, y = 0.69, TEMPLATE.met1_y(3)
    li1(drawn, "P", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    li1(drawn, "Q", x + dx - 0.085, y + dy - 0.085, x + dx + 0.085, y + dy + 0.085)
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_space"), TEMPLATE)
    assert [(c.x, c.y) for c in result.candidates] == \
        [(690, 1190), (round((x + dx) * 1000), round((y + dy) * 1000))]
    assert len(result.conflicts) == int(conflict)
    assert cores(result) == ([["pa_space.P", "pa_space.Q"]] if conflict else [])


# MCON INSIDE ITS PIN
@pytest.mark.parametrize("edge, fits", [(0.085, True), (0.08, False)])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_mcon_inside_its_pin(tmp_path, edge, fits, side):
    x, y = 0.69, TEMPLATE.met1_y(3)
    box = [x - 0.085, y - 0.085, x + 0.085, y + 0.085]
    # The centre of a narrowed pin moves, so narrowing is on the y sides only and
    # the x sides move the pin off the track by 0.005 um
    if side == "bottom":
        box[1] = y - edge
    elif side == "top":
        box[3] = y + edge
    elif not fits:
        shift = 0.005 if side == "right" else -0.005
        box = [box[0] + shift, box[1], box[2] + shift, box[3]]
    drawn = cell("pa_fit")
    li1(drawn, "P", *box)
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_fit"), TEMPLATE)
    if side in ("left", "right") and not fits:
        # off the track, the centre point still fits
        assert [(c.x, c.y) for c in result.candidates] == [(690 + round(shift * 1000), 1190)]
        return
    assert len(result.candidates) == int(fits)
    assert cores(result) == ([] if fits else [["pa_fit.P"]])


def test_a_pin_narrower_than_an_mcon_has_no_access_point(tmp_path):
    drawn = cell("pa_thin")
    li1(drawn, "P", 0.61, 0.425, 0.775, 1.955)
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_thin"), TEMPLATE)
    assert result.candidates == [] and cores(result) == [["pa_thin.P"]]


# PAD TO A RAIL
# Track 1 at y = 0.51 puts the pad's lower edge at 0.395 um, so a VGND rail up
# to 0.255 um is at the met1 spacing and one up to 0.26 um is 0.005 um closer.
@pytest.mark.parametrize("rail_top, clear", [(0.255, True), (0.26, False)])
def test_pad_to_a_rail(tmp_path, rail_top, clear):
    drawn = cell("pa_rail", rails=False)
    drawn.box("areaid_sc", (0, 0, drawn.width, 2.72))
    drawn.box("met1", (0, -0.24, drawn.width, rail_top), "VGND")
    drawn.box("met1", (0, 2.48, drawn.width, 2.96), "VPWR")
    drawn.strip("P", 1, 1, 1)
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_rail"), TEMPLATE)
    assert len(result.candidates) == int(clear)


@pytest.mark.parametrize("gap, clear", [(0.14, True), (0.135, False)])
def test_pad_to_an_obstruction_and_another_pin(tmp_path, gap, clear):
    x, y = 0.69, TEMPLATE.met1_y(3)
    for kind in ("obstruction", "pin"):
        drawn = cell(f"pa_{kind}")
        drawn.strip("P", 1, 3, 3)
        drawn.box("met1", (x + 0.145 + gap, y - 0.2, x + 0.145 + gap + 0.14, y + 0.2),
                  None if kind == "obstruction" else "M")
        result = pinaccess.solve(row_of(tmp_path, [drawn], f"pa_{kind}"), TEMPLATE)
        points = [(c.x, c.y) for c in result.candidates if result.pins[c.pin].name == "P"]
        assert points == ([(690, 1190)] if clear else []), kind


def test_a_pins_own_met1_never_blocks_it(tmp_path):
    drawn = cell("pa_own")
    drawn.strip("P", 1, 3, 3)
    drawn.box("met1", (0.5, 1.1, 0.9, 1.3), "P")
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_own"), TEMPLATE)
    assert sorted((c.x, c.y) for c in result.candidates) == [(690, 1190)]


# MET1 PINS
def test_a_met1_pin_is_reached_where_the_pad_fits_inside_it(tmp_path):
    drawn = cell("pa_metal")
    y = TEMPLATE.met1_y(3)
    drawn.box("met1", (0.545, y - 0.115, 0.835, y + 0.115), "P")
    drawn.box("met1", (0.55, y - 0.115 + 0.68, 0.835, y + 0.115 + 0.68), "Q")
    result = pinaccess.solve(row_of(tmp_path, [drawn], "pa_metal"), TEMPLATE)
    assert [(result.pins[c.pin].name, c.x, c.y) for c in result.candidates] == [("P", 690, 1190)]
    assert cores(result) == [["pa_metal.Q"]]


# HAND COUNT
# inv_lv_x1 alone, and flipped: every met1 track whose mcon fits in the pin, at
# the pin's li1 track, where the pad clears the rails and the VDDL via.
def hand_count(macro, flip):
    tracks = [0.17 + 0.34 * index for index in range(16)]
    blocks = [box for name, box in macro.obstructions if name == "met1"]
    blocks += [box for pin in macro.pins.values() if pin.use != "SIGNAL"
               for name, box in pin.shapes if name == "met1"]
    points = {}
    for pin in macro.pins.values():
        if pin.use != "SIGNAL":
            continue
        (_, (x0, y0, x1, y1)), = pin.shapes
        x = (x0 + x1) / 2000
        found = []
        for y in tracks:
            if not (y0 / 1000 <= y - 0.085 and y + 0.085 <= y1 / 1000):
                continue
            pad = (x - 0.145, y - 0.115, x + 0.145, y + 0.115)
            if any(max(0, b[0] / 1000 - pad[2], pad[0] - b[2] / 1000) ** 2
                   + max(0, b[1] / 1000 - pad[3], pad[1] - b[3] / 1000) ** 2 < 0.14 ** 2 - 1e-9
                   for b in blocks):
                continue
            found.append((round(4.6 - x if flip else x, 3), round(y, 3)))
        points[pin.name] = found
    return points


@pytest.mark.parametrize("orient", ["N", "FN"])
def test_access_points_against_a_hand_count(orient):
    row = rows.build(TEMPLATE, [[("inv_lv_x1", orient, 0)]])
    result = pinaccess.solve(row, TEMPLATE)
    found = {}
    for candidate in result.candidates:
        found.setdefault(result.pins[candidate.pin].name, []).append(
            (candidate.x / 1000, candidate.y / 1000))
    expected = hand_count(row.masters["inv_lv_x1"].macro, orient == "FN")
    assert {name: len(points) for name, points in expected.items()} == {"A": 5, "Y": 6}
    assert {name: sorted(points) for name, points in found.items()} == \
        {name: sorted(points) for name, points in expected.items()}


# MIRRORED CELLS
# Each of these kit cells has a pin rectangle whose centre falls between two
# grid points, which must be snapped alike in a cell mirrored in x.
@pytest.mark.parametrize("cell", ["a21oi_1", "and2_1", "dfrtp_1"])
def test_a_mirrored_cell_keeps_its_access_points(cell):
    name = f"sky130_fd_sc_hd__{cell}"
    row = rows.build(TEMPLATE, [[(name, "N", 0), (None, None, 2), (name, "FN", 0)]])
    result = pinaccess.solve(row, TEMPLATE)
    width = row.masters[name].macro.size[0]
    points = {"N": set(), "FN": set()}
    for candidate in result.candidates:
        placement = result.pins[candidate.pin].placement
        x = candidate.x - placement.x
        points[placement.orient].add((result.pins[candidate.pin].name,
                                      x if placement.orient == "N" else width - x, candidate.y))
    assert points["N"] == points["FN"] and len(points["N"]) > 10


def test_each_conflicting_pair_is_counted_once():
    row = rows.load(CASES / "acceptance.toml", TEMPLATE)
    pairs = pinaccess.solve(row, TEMPLATE).conflicts
    assert len(pairs) == len(set(pairs)) == len({tuple(sorted(pair)) for pair in pairs})


# CORES
def test_the_unshrunk_pair_solves_and_the_shrunk_one_names_both_pins(tmp_path):
    result = pinaccess.solve(row_of(tmp_path, [testcells.pair()], "pa_pair"), TEMPLATE)
    assert result.cores == [] and len(result.chosen) == 2
    result = pinaccess.solve(row_of(tmp_path, [shrunk()], "pa_pair"), TEMPLATE)
    assert cores(result) == [["pa_pair.A", "pa_pair.B"]]


@pytest.mark.parametrize("order", [("pa_pair", "pa_blocked"), ("pa_blocked", "pa_pair")])
def test_cores_of_unequal_sizes_in_both_orders(tmp_path, order):
    row = row_of(tmp_path, [shrunk(), blocked("pa_blocked")], "sky130_fd_sc_hd__inv_1", *order,
                 "sky130_fd_sc_hd__nand2_1")
    result = pinaccess.solve(row, TEMPLATE)
    assert cores(result) == [["pa_blocked.Z"], ["pa_pair.A", "pa_pair.B"]]
    assert len(result.chosen) == len(result.pins) - 3


# IR-3: a kit pin with no access point beside two of ours that share their only one
@pytest.mark.parametrize("order", [("pa_pair", "kitpa_blocked"), ("kitpa_blocked", "pa_pair")])
def test_a_kit_core_never_hides_one_of_ours(tmp_path, order):
    testcells.write(tmp_path, [shrunk(), blocked("kitpa_blocked")])
    path = tmp_path / "row.toml"
    path.write_text("\n".join(
        [f"[[library]]\n" + "".join(f'{key} = {json.dumps(value)}\n' for key, value in entry.items())
         for entry in libraries(tmp_path)]
        + [f"[[row]]\ncells = {json.dumps(list(order))}\n"]))
    lines, verdict = pinaccess.run(path, report_path=tmp_path / "report.json")
    assert verdict == "FAIL"
    core = [line for line in lines if line.startswith("  core 1 of 2 pins: pa_pair")]
    assert len(core) == 1 and " pin A at " in core[0] and " pin B at " in core[0]
    assert [line for line in lines if line.startswith("  kit core 2 of 1 pin: kitpa_blocked")]
    report = json.loads((tmp_path / "report.json").read_text())
    assert [(core["own"], [pin["pin"] for pin in core["pins"]]) for core in report["cores"]] in \
        ([(True, ["A", "B"]), (False, ["Z"])], [(False, ["Z"]), (True, ["A", "B"])])


def test_a_kit_core_alone_passes(tmp_path):
    result = pinaccess.solve(row_of(tmp_path, [blocked("kitpa_blocked")], "kitpa_blocked"),
                             TEMPLATE)
    assert cores(result) == [["kitpa_blocked.Z"]] and result.own_cores() == []


@pytest.mark.parametrize("limit", [1, 2])
def test_cores_beyond_the_limit_give_error(tmp_path, limit):
    data = tomllib.loads(TEMPLATE.path.read_text())
    data["pinaccess"]["cores"] = limit
    template = rules.Template(data, TEMPLATE.path)
    row = row_of(tmp_path, [shrunk(), blocked("pa_blocked")], "pa_pair", "pa_blocked",
                 template=template)
    if limit == 2:
        assert len(pinaccess.solve(row, template).cores) == 2
        return
    with pytest.raises(RuleError, match="more than 1 cores"):
        pinaccess.solve(row, template)


# SEARCH AND THE CONFLICT LIMIT
def test_the_dense_row_needs_search():
    row = rows.load(CASES / "dense_100.toml", TEMPLATE)
    result = pinaccess.Result(*build(row))
    solvers = pinaccess.Solvers(result, LIMIT)
    solvers.model.AddAssumptions(solvers.guards)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.stop_after_presolve = True
    assert solver.Solve(solvers.model) == cp_model.UNKNOWN


def build(row):
    pins, shapes, blocks = pinaccess.collect(row, TEMPLATE)
    found = []
    for pin, boxes in zip(pins, shapes):
        found += pinaccess.candidates(pin, boxes, blocks, LIMIT)
    return pins, found, pinaccess.conflicts(pins, found, LIMIT)


@pytest.mark.parametrize("conflicts, verdict", [(0, "ERROR"), (1, "PASS")])
def test_the_conflict_limit(tmp_path, conflicts, verdict):
    text = TEMPLATE.path.read_text().replace("conflicts = 100000", f"conflicts = {conflicts}")
    (tmp_path / "rules.toml").write_text(text)
    lines, found = pinaccess.run(CASES / "dense_100.toml", tmp_path / "rules.toml")
    assert found == verdict, lines
    if verdict == "ERROR":
        assert lines[0] == f"pinaccess ERROR: CP-SAT gave UNKNOWN at the limit of 0 conflicts " \
                           f"on {len(build(rows.load(CASES / 'dense_100.toml', TEMPLATE))[0])} pins"


def test_the_same_row_gives_the_same_choice():
    row = rows.load(CASES / "dense_100.toml", TEMPLATE)
    assert pinaccess.solve(row, TEMPLATE).chosen == pinaccess.solve(row, TEMPLATE).chosen


# SECOND SOLVER
def test_z3_disagreeing_gives_error(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ifacelint", copy / "ifacelint")
    shutil.copytree(ROOT / "template", copy / "template")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "z3_without_conflicts.patch")],
                   cwd=copy, check=True)
    testcells.write(tmp_path / "cells", [shrunk()])
    path = tmp_path / "row.toml"
    entry = libraries(tmp_path / "cells")[0]
    path.write_text("[[library]]\n" + "".join(f"{key} = {json.dumps(value)}\n"
                                              for key, value in entry.items())
                    + '[[row]]\ncells = ["pa_pair"]\n')
    done = subprocess.run([sys.executable, "-m", "ifacelint", "pinaccess", str(path),
                           "--report", str(tmp_path / "report.json")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        "pinaccess ERROR: CP-SAT and z3 disagree on the whole row: CP-SAT infeasible",
        "IFACELINT ERROR"]


# MISSING AND GARBLED INPUTS
def test_error_lines(tmp_path, capsys):
    missing = tmp_path / "missing.toml"
    code = pinaccess_main(["pinaccess", str(missing), "--report", str(tmp_path / "r.json")])
    out = capsys.readouterr().out.splitlines()
    assert code == 2 and out[-1] == "IFACELINT ERROR"
    assert out[0].startswith("pinaccess ERROR: ") and "cannot read the row file" in out[0]
    assert json.loads((tmp_path / "r.json").read_text())["verdict"] == "ERROR"


def pinaccess_main(argv):
    from ifacelint.__main__ import main
    return main(argv)


def rule_file(tmp_path, old, new):
    return cells.rule_file(tmp_path, old, new)


ERRORS = [
    ("row", "garbled", "[[row]\ncells = [", "garbled row file"),
    ("row", "unknown cell", '[[row]]\ncells = ["nokit__inv_1"]\n', "nokit__inv_1.gds: no such GDS"),
    ("row", "no LEF", None, "no LEF macro"),
    ("row", "garbled LEF", ("USE SIGNAL", "USEE SIGNAL"), "no LEF macro"),
    ("row", "no tech LEF", None, "no LEF macro"),
    ("rules", "missing", None, "cannot read the rule file"),
    ("rules", "no section", ("[pinaccess]\nconflicts = 100000\nseed = 1\ncores = 50\n", ""),
     "section [pinaccess] is missing"),
    ("rules", "negative limit", ("conflicts = 100000", "conflicts = -1"),
     "pinaccess.conflicts = -1 is not a whole count of at least 0"),
    ("rules", "word limit", ("conflicts = 100000", 'conflicts = "many"'),
     "pinaccess.conflicts = 'many' is not a whole count"),
    ("rules", "no cores", ("cores = 50", "cores = 0"),
     "pinaccess.cores = 0 is not a whole count of at least 1"),
    ("rules", "no mcon rule", ("mcon = 0.17                      # ct.1\n", ""),
     "no rule 'mcon' in [drawing]"),
]


@pytest.mark.parametrize("kind, name, change, says", ERRORS, ids=[e[1] for e in ERRORS])
def test_missing_and_garbled_inputs(tmp_path, kind, name, change, says):
    row, template = CASES / "pair.toml", TEMPLATE.path
    testcells.write(ROOT / "build" / "testcells")
    if kind == "row" and "LEF" in name:
        testcells.write(tmp_path, [testcells.pair()])
        lef = tmp_path / "pa_pair.lef"
        if name == "no LEF":
            lef.unlink()
        elif change:
            lef.write_text(lef.read_text().replace(*change))
        row = tmp_path / "row.toml"
        entry = libraries(tmp_path)[0]
        tech = f'tech_lef = "{tmp_path}/missing.tlef"\n' if name == "no tech LEF" else ""
        row.write_text(tech + "[[library]]\n" + "".join(f"{key} = {json.dumps(value)}\n"
                                                        for key, value in entry.items())
                       + '[[row]]\ncells = ["pa_pair"]\n')
    elif kind == "row":
        row = tmp_path / "row.toml"
        row.write_text(change)
    elif change is None:
        template = tmp_path / "missing_rules.toml"
    else:
        template = rule_file(tmp_path, *change)
    lines, verdict = pinaccess.run(row, template, tmp_path / "report.json")
    assert verdict == "ERROR" and lines[-1] == "IFACELINT ERROR"
    assert says in lines[0], lines[0]
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["verdict"] == "ERROR" and says in report["error"]


def test_a_pin_without_li1_or_met1_gives_error(tmp_path):
    drawn = cell("pa_met2")
    drawn.box("met2", (0.5, 1.0, 0.9, 1.4), "P")
    drawn.lef = lambda: testcells.Cell.lef(drawn).replace(
        "    PORT\n    END", "    PORT\n    LAYER met2 ;\n      RECT 0.500 1.000 0.900 1.400 ;\n    END")
    with pytest.raises(RuleError, match="pin P: no li1 or met1 shape"):
        pinaccess.solve(row_of(tmp_path, [drawn], "pa_met2"), TEMPLATE)
