import math

import pytest

from cellgen import __main__ as cellgen
from cellgen import frame, inv_lv_x1, isolo_x1, lef, lsup_x1, schematic, tap_dw
from cellgen.draw import Cell, nm
from ifacelint import template as rules


def test_builds_are_identical(tmp_path):
    for run in ("first", "second"):
        assert cellgen.main(["--out", str(tmp_path / run)]) == 0
    for view in ("gds/tap_dw.gds", "gds/inv_lv_x1.gds", "gds/lsup_x1.gds", "gds/isolo_x1.gds",
                 "lef/tap_dw.lef", "lef/inv_lv_x1.lef", "lef/lsup_x1.lef", "lef/isolo_x1.lef"):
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


@pytest.mark.parametrize("module", [inv_lv_x1, lsup_x1, isolo_x1])
def test_vddl_bar_on_its_track(module):
    template = rules.load()
    cell = module.build(template)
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


def test_mos_needs_one_length_per_gate():
    cell = Cell(rules.load(), "probe", 4, "unithd")
    with pytest.raises(ValueError, match="2 gates but 1 lengths"):
        cell.mos([230, 690, 1150], [460, 920], 300, 420, ["a", "b", "c"], length=[150])


def gate_boxes(cell):
    """Poly over diffusion, one box per drawn gate."""
    diffs = [s.box for s in cell.shapes if s.layer == "diff"]
    gates = set()
    for poly in (s.box for s in cell.shapes if s.layer == "poly"):
        for diff in diffs:
            box = (max(poly[0], diff[0]), max(poly[1], diff[1]),
                   min(poly[2], diff[2]), min(poly[3], diff[3]))
            if box[0] < box[2] and box[1] < box[3]:
                gates.add(box)
    return gates


def test_lsup_width_is_its_sites():
    template = rules.load()
    cell = lsup_x1.build(template)
    assert cell.width == nm(template.site("unithddbl")["width"]) * lsup_x1.SITES
    boundary = [s.box for s in cell.shapes if s.layer == "areaid_sc"]
    assert boundary == [(0, 0, cell.width, cell.height)]


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] \
        and inner[3] <= outer[3]


@pytest.mark.parametrize("module", [lsup_x1, isolo_x1])
def test_island_keeps_spacing(module):
    template = rules.load()
    cell = module.build(template)
    taps = [s.box for s in cell.shapes if s.layer == "tap"]
    vddl_tap = [s.box for s in cell.shapes if s.layer == "licon" and s.net == "VDDL"
                and any(inside(s.box, tap) for tap in taps)]
    wells = [s.box for s in cell.shapes if s.layer == "nwell"]
    island = [well for well in wells if inside(vddl_tap[0], well)]
    assert len(vddl_tap) == 1 and len(island) == 1
    spacing = nm(template["nwell"]["spacing"])
    for well in wells:
        if well != island[0]:
            dx = max(0, well[0] - island[0][2], island[0][0] - well[2])
            dy = max(0, well[1] - island[0][3], island[0][1] - well[3])
            assert math.hypot(dx, dy) >= spacing


def test_lsup_gate_lengths_and_lvtn():
    cell = lsup_x1.build(rules.load())
    sizes = {box: tuple(sorted((box[2] - box[0], box[3] - box[1]))) for box in gate_boxes(cell)}
    assert {(420, 2000), (420, 1000), (300, 420)} <= set(sizes.values())
    plain = [box for box, size in sizes.items() if size == (420, 1000)]
    assert len(plain) == 1
    x0, y0, x1, y1 = plain[0]
    for box in (s.box for s in cell.shapes if s.layer == "lvtn"):
        assert box[2] <= x0 or x1 <= box[0] or box[3] <= y0 or y1 <= box[1]


def test_isolo_width_is_its_sites():
    template = rules.load()
    cell = isolo_x1.build(template)
    assert cell.width == nm(template.site("unithddbl")["width"]) * isolo_x1.SITES
    boundary = [s.box for s in cell.shapes if s.layer == "areaid_sc"]
    assert boundary == [(0, 0, cell.width, cell.height)]


def test_isolo_pins_on_tracks():
    template = rules.load()
    cell = isolo_x1.build(template)
    half = nm(template["pins"]["width"]) // 2
    end = nm(template["pins"]["end_offset"])
    tracks = {nm(template.li1_x(i)) for i in range(isolo_x1.SITES)}
    met1 = [s.box for s in cell.shapes if s.layer == "met1"]
    for name in ("A", "SLEEP", "X"):
        boxes = [s.box for s in cell.shapes if s.pin and s.net == name]
        assert len(boxes) == 1
        x0, y0, x1, y1 = boxes[0]
        assert x1 - x0 == 2 * half and (x0 + x1) // 2 in tracks
        assert (y0 + end, y1 - end) == tuple(nm(template.met1_y(j)) for j in isolo_x1.PIN_SPAN)
        assert not any(box[0] < x1 and x0 < box[2] and box[1] < y1 and y0 < box[3] for box in met1)


def test_isolo_gates_follow_schematic():
    template = rules.load()
    widths = schematic.device_widths("isolo_x1")
    cell = isolo_x1.build(template)
    gates = gate_boxes(cell)
    length = nm(template["devices"]["length"])
    assert sorted((box[2] - box[0], box[3] - box[1]) for box in gates) == \
        sorted((length, nm(width)) for width in widths.values())
    lvtn = [s.box for s in cell.shapes if s.layer == "lvtn"]
    covered = [box for box in gates if any(inside(box, area) for area in lvtn)]
    assert len(covered) == sum(name.startswith("XMN") for name in widths)


def test_isolo_poly_contacts_clear_pdiff():
    cell = isolo_x1.build(rules.load())
    npc = [s.box for s in cell.shapes if s.layer == "npc"]
    contacts = [s.box for s in cell.shapes if s.layer == "licon"
                and any(inside(s.box, area) for area in npc)]
    psdm = [s.box for s in cell.shapes if s.layer == "psdm"]
    pdiff = [s.box for s in cell.shapes if s.layer == "diff"
             and any(inside(s.box, area) for area in psdm)]
    assert len(contacts) == 6 and len(pdiff) == 2
    for contact in contacts:
        for diff in pdiff:
            dx = max(0, diff[0] - contact[2], contact[0] - diff[2])
            dy = max(0, diff[1] - contact[3], contact[1] - diff[3])
            assert math.hypot(dx, dy) >= cell.rule("poly_contact_pdiff_space")


# VGND EDGES
@pytest.mark.parametrize("module", [inv_lv_x1, lsup_x1, isolo_x1])
def test_cells_keep_the_vgnd_edges(module):
    template = rules.load()
    frame.check_edges(module.build(template), template)


def test_tap_keeps_the_vgnd_edges():
    template = rules.load()
    frame.check_edges(tap_dw.build(template), template)


def edge_cell(template):
    cell = Cell(template, "edge_x1", 4, "unithddbl")
    frame.edge_bands(cell, template)
    return cell


@pytest.mark.parametrize("layer", ["psdm", "lvtn", "hvtp"])
@pytest.mark.parametrize("top, fails", [(False, True), (True, True), (None, False)])
def test_keepout_just_past_the_limit(layer, top, fails):
    template = rules.load()
    cell = edge_cell(template)
    keep = nm(template["edges"]["keepout"][layer])
    low = keep - 5 if top is False else keep
    high = cell.height - keep + 5 if top else cell.height - keep
    cell.rect(layer, 500, low, 1000, high)
    if fails:
        with pytest.raises(ValueError, match=f"{layer} at y = .* within"):
            frame.check_edges(cell, template)
    else:
        frame.check_edges(cell, template)


@pytest.mark.parametrize("short", [(5, 0), (0, 5), (0, 0)])
def test_band_short_of_the_width(short):
    template = rules.load()
    cell = Cell(template, "edge_x1", 4, "unithddbl")
    reach = nm(template["edges"]["band"]["nsdm"])
    left, right = short
    for y in (0, cell.height):
        cell.rect("nsdm", left, y - reach, cell.width - right, y + reach)
    if short != (0, 0):
        with pytest.raises(ValueError, match="nsdm does not cover the whole width"):
            frame.check_edges(cell, template)
    else:
        frame.check_edges(cell, template)
