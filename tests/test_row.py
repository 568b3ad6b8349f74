import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cells
from ifacelint import check
from ifacelint import template as rules
from ifacelint.rules import RULES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ifacelint"
ERRORS = CASES / "errors"
EXAMPLE = CASES / "example.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """Row files name our cells by paths from the top of the repository."""
    monkeypatch.chdir(ROOT)


def row_file(tmp_path, library, *entries_of_rows):
    lines = ["[[library]]"] + [f"{key} = {json.dumps(value)}" for key, value in library.items()]
    for entries in entries_of_rows:
        lines += ["", "[[row]]", f"cells = {json.dumps(entries)}"]
    path = tmp_path / "row.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def errors_on_every_rule(row_path, message, template=rules.DEFAULT, report=None):
    lines, verdict = check.run(row_path, template, report)
    assert verdict == "ERROR"
    assert [line.split(" ERROR: ")[0] for line in lines[:-1]] == list(RULES)
    assert all(message in line for line in lines[:-1]), lines[0]
    assert lines[-1] == "IFACELINT ERROR"


# ROW MODEL
def test_cells_placed_in_rows(tmp_path, catalogue_lef):
    row = cells.build(tmp_path, catalogue_lef, [["plain_a", "plain_b FN", 2, "plain_c"],
                                                ["plain_a"]])
    site, width, height = (round(value * 1000) for value in
                           (cells.SITE_WIDTH, cells.WIDTH, cells.HEIGHT))
    placements = row.placements
    assert [(p.cell, p.orient, p.x, p.y, p.row) for p in placements] == [
        ("plain_a", "N", 0, 0, 0), ("plain_b", "FN", width, 0, 0),
        ("plain_c", "N", 2 * width + 2 * site, 0, 0), ("plain_a", "FS", 0, height, 1)]
    assert [(row.box(p).left, row.box(p).bottom) for p in placements] == \
        [(p.x, p.y) for p in placements]
    assert row.junctions() == [(placements[0], placements[1], width, 0, height)]


@pytest.mark.parametrize("entries", [["plain_a", 3, "plain_b"], ["plain_b", 3, "plain_a"]])
def test_nearest_placement_to_a_spot_outside_every_cell(tmp_path, catalogue_lef, entries):
    row = cells.build(tmp_path, catalogue_lef, [entries])
    first, second = row.placements
    gap_left = row.box(first).right
    spot = db.Box(gap_left + 100, 0, gap_left + 100, 0)
    assert row.at(spot) == [first]
    spot = db.Box(row.box(second).left - 100, 0, row.box(second).left - 100, 0)
    assert row.at(spot) == [second]


# ROW FILES THAT CANNOT BE CHECKED
@pytest.mark.parametrize("name, message", [
    ("none.toml", "cannot read the row file (No such file or directory)"),
    ("garbled.toml", "garbled row file"),
    ("unknown_key.toml", "unknown keys ['techlef']"),
    ("unknown_orientation.toml", "row 0: unknown orientation 'XX' in 'inv_lv_x1 XX'"),
    ("stacked_orientation.toml", "row 2: unknown orientation 'XF' in 'lsup_x1 XF'"),
    ("unknown_cell.toml", "nokit__inv_1: no library holds it"),
    ("missing_gds.toml", "build/nogds/tap_dw.gds: no such GDS"),
    ("missing_cell.toml", "build/gds/tap_dw.gds: no cell inv_lv_x1")])
def test_row_file_is_error(name, message):
    errors_on_every_rule(ERRORS / name, message)


@pytest.mark.parametrize("entry, message", [
    (0, "an empty span needs at least one site, not 0"),
    (-2, "an empty span needs at least one site, not -2"),
    (1.5, "1.5 is neither a cell nor a count of sites"),
    (True, "True is neither a cell nor a count of sites")],
    ids=["zero", "negative", "float", "bool"])
def test_entry_is_error(tmp_path, entry, message):
    path = tmp_path / "row.toml"
    path.write_text(f'[[row]]\ncells = ["tap_dw", {json.dumps(entry)}, "tap_dw"]\n')
    errors_on_every_rule(path, f"row 0: {message}")


def test_garbled_gds_is_error(tmp_path):
    (tmp_path / "inv_lv_x1.gds").write_text("inv_lv_x1\n")
    library = {"name": "dual", "own": True, "gds": str(tmp_path / "{cell}.gds"),
               "lef": "lef/{cell}.lef"}
    errors_on_every_rule(row_file(tmp_path, library, ["inv_lv_x1"]), "cannot read the GDS")


def test_overlap_is_error(tmp_path, catalogue_lef):
    path = row_file(tmp_path, cells.library(tmp_path, catalogue_lef), ["low_a"], ["plain_a"])
    errors_on_every_rule(path, "row 1: plain_a at x = 0.000 overlaps low_a at (0.000, 0.000) in "
                               "row 1")


def test_missing_rule_file_is_error(tmp_path):
    errors_on_every_rule(EXAMPLE, "cannot read the rule file", template=tmp_path / "none.toml")


def test_garbled_rule_file_is_error(tmp_path):
    template = tmp_path / "rules.toml"
    template.write_text(rules.DEFAULT.read_text().replace("[grid]", "[grid", 1))
    errors_on_every_rule(EXAMPLE, "garbled rule file", template=template)


def test_kit_without_pdk_root_is_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    errors_on_every_rule(EXAMPLE, "PDK_ROOT is not set")


# REPORT
def test_report_holds_the_verdicts(tmp_path, catalogue_lef):
    library = cells.library(tmp_path, catalogue_lef, cells.single("plain_a", tie=False))
    path = row_file(tmp_path, library, ["plain_b", 4, "plain_a"])
    lines, verdict = check.run(path, report_path=tmp_path / "report.json")
    report = json.loads((tmp_path / "report.json").read_text())
    x = round(cells.WIDTH + 4 * cells.SITE_WIDTH, 3)
    assert verdict == report["verdict"] == "FAIL"
    assert lines[-1] == "IFACELINT FAIL"
    assert {rule: found["verdict"] for rule, found in report["rules"].items()} == \
        {"abutment": "PASS", "grid": "PASS", "wells": "FAIL", "lef": "PASS"}
    assert [(found["cells"], found["own"], found["detail"])
            for found in report["rules"]["wells"]["findings"]] == \
        [([f"plain_a at ({x:.3f}, 0.000)"], True, "n-well tied to no supply")]
    assert [(p["cell"], p["orient"], p["x"], p["own"]) for p in report["placements"]] == [
        ("plain_b", "N", 0, True), ("plain_a", "N", x, True)]


def test_report_of_error(tmp_path):
    errors_on_every_rule(ERRORS / "garbled.toml", "garbled", report=tmp_path / "report.json")
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["verdict"] == "ERROR"
    assert [found["verdict"] for found in report["rules"].values()] == ["ERROR"] * len(RULES)


# COMMAND
@pytest.mark.parametrize("row, options, code", [
    (ERRORS / "unknown_orientation.toml", [], 2),
    (ERRORS / "none.toml", [], 2),
    (EXAMPLE, ["--template", str(ERRORS / "none.toml")], 2),
    (EXAMPLE, [], 0)], ids=["orientation", "no row file", "no rule file", "example"])
def test_command_exit_code(tmp_path, row, options, code):
    report = tmp_path / "report.json"
    run = subprocess.run([sys.executable, "-m", "ifacelint", "check", str(row.relative_to(ROOT)),
                          "--report", str(report), *options], capture_output=True, text=True)
    verdict = {0: "PASS", 2: "ERROR"}[code]
    assert run.returncode == code, run.stderr
    assert run.stdout.splitlines()[-1] == f"IFACELINT {verdict}"
    assert json.loads(report.read_text())["verdict"] == verdict
