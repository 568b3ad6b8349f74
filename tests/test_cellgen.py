import pytest

from cellgen import __main__ as cellgen
from cellgen import inv_lv_x1, lef, schematic
from cellgen.draw import Cell, nm
from ifacelint import template as rules


def test_builds_are_identical(tmp_path):
    for run in ("first", "second"):
        assert cellgen.main(["--out", str(tmp_path / run)]) == 0
    for view in ("gds/tap_dw.gds", "gds/inv_lv_x1.gds", "lef/tap_dw.lef", "lef/inv_lv_x1.lef"):
        assert (tmp_path / "first" / view).read_bytes() == (tmp_path / "second" / view).read_bytes()


def test_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        cellgen.main(["--out", str(tmp_path), "nokit_inv"])


def test_garbled_template(tmp_path):
    bad = tmp_path / "rules.toml"
    bad.write_text("[grid\n")
    with pytest.raises(rules.TemplateError):
        cellgen.main(["--out", str(tmp_path), "--template", str(bad)])


def test_island_keeps_margin():
    template = rules.load()
    cell = inv_lv_x1.build(template)
    wells = sorted(s.box for s in cell.shapes if s.layer == "nwell")
    island = [box for box in wells if box[0] > 0 and box[2] < cell.width]
    assert len(island) == 1
    x0, _, x1, _ = island[0]
    margin = nm(template.island_margin)
    assert x0 >= margin and cell.width - x1 >= margin
    frame_edges = [box[2] for box in wells if box[0] < 0] + \
                  [cell.width - box[0] for box in wells if box[2] > cell.width]
    assert frame_edges == [nm(template.frame_well_edge)] * 2


def test_vddl_bar_on_its_track():
    template = rules.load()
    cell = inv_lv_x1.build(template)
    bars = [s.box for s in cell.shapes if s.layer == "met2" and s.pin]
    assert bars == [(0, nm(template.vddl_y - template["vddl"]["width"] / 2), cell.width,
                     nm(template.vddl_y + template["vddl"]["width"] / 2))]


def test_fingers_follow_schematic():
    widths = schematic.device_widths("inv_lv_x1")
    cell = inv_lv_x1.build(rules.load())
    diffs = sorted(s.box for s in cell.shapes if s.layer == "diff")
    heights = sorted(box[3] - box[1] for box in diffs)
    assert heights == sorted([nm(widths["XMP0"]), nm(widths["XMN0"])])


def test_lef_needs_schematic_ports():
    template = rules.load()
    cell = inv_lv_x1.build(template)
    with pytest.raises(ValueError, match="differ from the layout"):
        lef.write(cell, template, ["A", "Y", "VPWR", "VGND"])


def test_contact_column_without_room():
    cell = Cell(rules.load(), "probe", 1, "unithd")
    with pytest.raises(ValueError, match="no room"):
        cell.contact_column("licon", 230, 0, 100)
