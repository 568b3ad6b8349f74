import re
from pathlib import Path

import klayout.db as db

from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint import check
from ifacelint.check import judge
from ifacelint.rules import lef as lef_rule

TEMPLATE = rules.load()
ROW = rows.load("tests/cases/ifacelint/kit.toml", TEMPLATE)
PIN_EDGE = re.compile(r"pin (\S+) (left|right|bottom|top) edge at (\S+) um is (-?\d+) nm from its place")
PIN_SHAPE = re.compile(r"pin (\S+) differs from the GDS pin shapes")


def findings(rule):
    verdict, found, error = judge(ROW, rule)
    assert verdict == "PASS", error
    assert not any(finding.own for finding in found)
    return found


def master(finding):
    return ROW.masters[finding.cells[0].split()[0]]


def pin_kind(finding):
    """How the LEF pin and the GDS pin shapes of the finding's net and layer differ."""
    cell = master(finding)
    name = PIN_SHAPE.match(finding.detail).group(1)
    lef_shapes = lef_rule.region(cell.macro.pins[name].shapes, finding.layer).merged()
    gds_shapes = lef_rule.gds_pins(ROW, cell, finding.layer).get(name, db.Region())
    if lef_shapes.is_empty() or gds_shapes.is_empty():
        return "layer"
    if finding.layer not in TEMPLATE["layers"]:
        return "substrate"
    drawn = cell.region(TEMPLATE.layer(finding.layer)).interacting(gds_shapes)
    if (gds_shapes - lef_shapes).is_empty() and (lef_shapes ^ drawn).is_empty():
        return "marker"
    return "other"


# KIT ROWS
def test_no_abutment_or_well_finding():
    assert findings("abutment") == []
    assert findings("wells") == []


def test_grid_findings_are_kit_pins_off_our_tracks():
    found = findings("grid")
    assert found
    for finding in found:
        match = PIN_EDGE.match(finding.detail)
        assert match and finding.layer == "li1", finding.line()
        assert int(match.group(4)) != 0


def test_lef_findings_are_symmetry_and_pin_marking():
    kinds = {}
    for finding in findings("lef"):
        if finding.detail.startswith("SYMMETRY X Y R90 where the rule file gives X Y"):
            kind = "symmetry"
        elif PIN_SHAPE.match(finding.detail):
            kind = pin_kind(finding)
        else:
            kind = "other"
        kinds.setdefault(kind, []).append(finding.line())
    assert "other" not in kinds, kinds.get("other")
    assert set(kinds) == {"symmetry", "marker", "layer", "substrate"}


# README EXAMPLE
def test_readme_shows_the_example_output():
    lines, verdict = check.run("tests/cases/ifacelint/example.toml")
    readme = Path("README.md").read_text()
    assert verdict == "PASS"
    assert "\n".join(lines) in readme


# KIT CELLS AT THEIR VGND EDGE
def test_kit_cells_meet_the_edge_table():
    """Every single-height sky130_fd_sc_hd cell follows the template's VGND edge, so that it
    may sit above or below any of our cells."""
    layout = db.Layout()
    layout.read(str(rows.expand(rows.DEFAULT_LIBRARIES[1]["gds"])))
    edges = TEMPLATE["edges"]
    layers = {name: layout.find_layer(*TEMPLATE.layer(name))
              for name in list(edges["band"]) + list(edges["keepout"])}
    boundary = layout.find_layer(*TEMPLATE.layer(TEMPLATE["boundary"]["layer"]))
    height = round(TEMPLATE.site("unithd")["height"] * 1000)
    judged, departures = 0, []
    for cell in layout.each_cell():
        box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
        if not cell.name.startswith(rows.KIT) or box.empty() or box.height() != height:
            continue
        judged += 1
        shapes = {name: db.Region(cell.begin_shapes_rec(index)).merged()
                  for name, index in layers.items() if index is not None}
        for name, reach in edges["band"].items():
            strip = db.Region(db.Box(box.left, -round(reach * 1000), box.right,
                                     round(reach * 1000)))
            if not (strip - shapes.get(name, db.Region())).is_empty():
                departures.append(f"{cell.name}: {name} band")
        for name, keep in edges["keepout"].items():
            near = db.Region(db.Box(box.left - 1000, -round(keep * 1000) + 1, box.right + 1000,
                                    round(keep * 1000) - 1))
            if not (near & shapes.get(name, db.Region())).is_empty():
                departures.append(f"{cell.name}: {name} within {keep} um")
    assert judged > 400
    assert departures == []
