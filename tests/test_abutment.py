import pytest

import cells
from ifacelint.check import judge, summary
from ifacelint.rules import RULES

RULE = "abutment"
GRID = cells.GRID
LIMITS = cells.TEMPLATE.junction_limits
MIN_WIDTH, SPACING, _ = LIMITS["nwell"]
SPACES = {layer: space for layer, (_, space, _) in LIMITS.items()}
GAPS = (round(SPACING - 40 * GRID, 3), round(SPACING - 10 * GRID, 3))


def test_base_cells_pass_every_rule(tmp_path, catalogue_lef):
    row = cells.build(tmp_path, catalogue_lef, [["plain_a", "plain_b", 4, "plain_c"], ["plain_b"],
                                                [6, "low_a", "low_b"]])
    for rule in RULES:
        assert judge(row, rule) == ("PASS", [], None), rule


# RAILS
@pytest.mark.parametrize("short, fails", [(GRID, True), (0, False)])
def test_rail_short_of_the_edge(tmp_path, catalogue_lef, short, fails):
    left = cells.single("plain_a")
    half = cells.RAIL / 2
    left.reshape("met1", "VPWR", cells.rect(0, cells.HEIGHT - half, cells.WIDTH - short,
                                            cells.HEIGHT + half))
    row = cells.build(tmp_path, catalogue_lef, [["plain_a", "plain_b"]], left)
    verdict, found = cells.details(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert found == [f"VPWR rail broken over {short:.3f} um"]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("orient, fails", [("FS", True), ("N", False), ("FN", False)])
def test_rail_nets_by_orientation(tmp_path, catalogue_lef, orient, fails):
    row = cells.build(tmp_path, catalogue_lef, [[f"plain_a {orient}"]])
    verdict, found = cells.details(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert sorted(found) == ["rail carries VGND where the row has VPWR",
                                 "rail carries VPWR where the row has VGND"]
    else:
        assert verdict == "PASS"


# WELLS AND IMPLANTS AT JUNCTIONS
@pytest.mark.parametrize("layer, gap, fails",
                         [(layer, round(space - GRID, 3), True) for layer, space in SPACES.items()]
                         + [(layer, space, False) for layer, space in SPACES.items()]
                         + [(layer, 0, False) for layer in SPACES])
def test_gap_across_the_junction(tmp_path, catalogue_lef, layer, gap, fails):
    verdict, found = cells.findings(cells.gapped(tmp_path, catalogue_lef, layer, [gap]), RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.value, finding.detail) for finding in found] == [
            (layer, pytest.approx(gap), f"gap of {gap:.3f} um across the junction, under the "
                                        f"{SPACES[layer]} um spacing")]
    else:
        assert verdict == "PASS"


AREAS = {layer: area for layer, (_, _, area) in LIMITS.items() if area is not None}
PIECE_HEIGHT = 0.5


@pytest.mark.parametrize("layer, width, fails",
                         [(layer, round(area / PIECE_HEIGHT - GRID, 3), True)
                          for layer, area in AREAS.items()]
                         + [(layer, round(area / PIECE_HEIGHT, 3), False)
                            for layer, area in AREAS.items()])
def test_small_piece_at_the_junction(tmp_path, catalogue_lef, layer, width, fails):
    drawings = []
    for name in cells.SINGLE:
        drawing = cells.single(name)
        drawing.remove(layer)
        drawings.append(drawing)
    low = cells.BANDS[layer][0]
    drawings[1].box(layer, 0, low, width, low + PIECE_HEIGHT)
    row = cells.build(tmp_path, catalogue_lef, [list(cells.SINGLE)], *drawings)
    verdict, found = cells.findings(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.detail) for finding in found] == [
            (layer, f"{width * PIECE_HEIGHT:.4f} um2 at the junction, under the "
                    f"{AREAS[layer]} um2 area")]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("neck, fails", [(round(MIN_WIDTH - GRID, 3), True), (MIN_WIDTH, False)])
def test_nwell_neck_at_the_junction(tmp_path, catalogue_lef, neck, fails):
    drawing = cells.single("plain_a")
    drawing.remove("nwell")
    low, _ = cells.BANDS["nwell"]
    drawing.band("nwell", 1.0, 1.0)
    drawing.box("nwell", 0, low, 1.0, low + neck)
    drawing.box("nwell", cells.WIDTH - 1.0, low, cells.WIDTH, low + neck)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a", "plain_a"]], drawing)
    verdict, found = cells.findings(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.detail) for finding in found] == [
            ("nwell", f"{neck:.3f} um wide at the junction, under the {MIN_WIDTH} um width")]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("gaps", [GAPS, GAPS[::-1]])
def test_closest_gap_comes_first(tmp_path, catalogue_lef, gaps):
    verdict, found, error = judge(cells.gapped(tmp_path, catalogue_lef, "nwell", gaps), RULE)
    assert verdict == "FAIL"
    assert [finding.value for finding in found] == [pytest.approx(min(gaps)),
                                                    pytest.approx(max(gaps))]
    assert summary(RULE, verdict, found, error) == (f"{RULE} FAIL: 2 on own cells, 0 on kit cells, "
                                                    f"closest {min(gaps):.3f} um")


# WELLS AND IMPLANTS ABOVE AND BELOW
def labels(row):
    return tuple(placement.label for placement in row.placements)


def judged_once(row, fails, layer, value, detail):
    """One finding on both stacked cells where the case fails, none where it passes."""
    verdict, found = cells.findings(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.value, finding.detail, finding.cells)
                for finding in found] == [(layer, pytest.approx(value), detail, labels(row))]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("layer, gap, fails", [(layer, round(SPACES[layer] - GRID, 3), True)
                                               for layer in ("lvtn", "hvtp")]
                         + [(layer, SPACES[layer], False) for layer in ("lvtn", "hvtp")])
def test_gap_across_a_stacked_junction(tmp_path, catalogue_lef, layer, gap, fails):
    first, second = cells.split(gap)
    lower, upper = cells.low("low_a"), cells.low("low_b")
    lower.band(layer, 0, 0, 4.0, cells.DOUBLE_HEIGHT - first)
    upper.band(layer, 0, 0, second, 1.5)
    row = cells.stacked(tmp_path, catalogue_lef, lower, upper)
    judged_once(row, fails, layer, gap, f"gap of {gap:.3f} um across the junction, under the "
                                        f"{SPACES[layer]} um spacing")


# Bottom and top margins of the lvtn pieces on the left and right of each cell. Stacked with
# the upper cell in FS, both orders give the same gaps, as each is the other's mirror image.
MARGINS = {"low_a": ((0.03, 0.10), (0.09, 0.14)), "low_b": ((0.02, 0.08), (0.12, 0.05))}
PIECES = ((0, 2.0), (2.6, cells.WIDTH))


def margined(name):
    drawing = cells.low(name)
    for (left, right), (bottom, top) in zip(PIECES, MARGINS[name]):
        drawing.box("lvtn", left, bottom, right, cells.DOUBLE_HEIGHT - top)
    return drawing


@pytest.mark.parametrize("lower, upper", [("low_a", "low_b"), ("low_b", "low_a")])
@pytest.mark.parametrize("orient", ["N", "FS"])
def test_stacked_gaps_by_order_and_orientation(tmp_path, catalogue_lef, lower, upper, orient):
    row = cells.stacked(tmp_path, catalogue_lef, margined(lower), margined(upper), orient)
    facing = 0 if orient == "N" else 1
    gaps = sorted(round(below[1] + above[facing], 3)
                  for below, above in zip(MARGINS[lower], MARGINS[upper]))
    assert gaps[0] < gaps[1]

    verdict, found, error = judge(row, RULE)
    assert verdict == "FAIL"
    assert [(finding.value, finding.detail, finding.cells) for finding in found] == [
        (pytest.approx(gap), f"gap of {gap:.3f} um across the junction, under the "
                             f"{SPACES['lvtn']} um spacing", labels(row)) for gap in gaps]
    assert summary(RULE, verdict, found, error) == (f"{RULE} FAIL: 2 on own cells, 0 on kit cells, "
                                                    f"closest {gaps[0]:.3f} um")


@pytest.mark.parametrize("width, fails", [(round(AREAS["lvtn"] / PIECE_HEIGHT - GRID, 3), True),
                                          (round(AREAS["lvtn"] / PIECE_HEIGHT, 3), False)])
def test_small_piece_at_a_stacked_junction(tmp_path, catalogue_lef, width, fails):
    upper = cells.low("low_b")
    upper.box("lvtn", 1.0, 0, 1.0 + width, PIECE_HEIGHT)
    row = cells.stacked(tmp_path, catalogue_lef, cells.low("low_a"), upper)
    verdict, found = cells.findings(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.detail, finding.cells) for finding in found] == [
            ("lvtn", f"{width * PIECE_HEIGHT:.4f} um2 at the junction, under the "
                     f"{AREAS['lvtn']} um2 area", labels(row))]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("neck, fails", [(round(LIMITS["hvtp"][0] - GRID, 3), True),
                                         (LIMITS["hvtp"][0], False)])
def test_hvtp_neck_across_a_stacked_junction(tmp_path, catalogue_lef, neck, fails):
    lower, upper = cells.low("low_a"), cells.low("low_b")
    top = cells.DOUBLE_HEIGHT
    lower.band("hvtp", 0, 0, top - 2.0, top - 1.0)
    lower.box("hvtp", 2.0, top - 1.0, 2.0 + neck, top)
    upper.box("hvtp", 2.0, 0, 2.0 + neck, 1.0)
    upper.band("hvtp", 0, 0, 1.0, 2.0)
    row = cells.stacked(tmp_path, catalogue_lef, lower, upper)
    judged_once(row, fails, "hvtp", neck, f"{neck:.3f} um wide at the junction, under the "
                                          f"{LIMITS['hvtp'][0]} um width")


@pytest.mark.parametrize("offset, fails", [(10, False), (9, True)], ids=["corner", "one site"])
def test_corner_touch_is_no_junction(tmp_path, catalogue_lef, offset, fails):
    """The bands end 0.1 um short of the shared edge on either side, so that at a corner they
    leave a gap of 0.2 um over a single point."""
    lower, upper = cells.low("low_a"), cells.low("low_b")
    lower.band("lvtn", 0, 0, 4.0, cells.DOUBLE_HEIGHT - 0.1)
    upper.band("lvtn", 0, 0, 0.1, 1.5)
    row = cells.stacked(tmp_path, catalogue_lef, lower, upper, offset=offset)
    verdict, found = cells.findings(row, RULE)
    assert bool(row.stacked_junctions()) == fails
    assert not row.junctions()
    if fails:
        assert verdict == "FAIL"
        assert [(finding.value, finding.cells) for finding in found] == [
            (pytest.approx(0.2), labels(row))]
    else:
        assert verdict == "PASS"


# BOUNDARY LAYER
@pytest.mark.parametrize("short, fails", [(GRID, True), (0, False)])
def test_boundary_layer_short_of_the_edge(tmp_path, catalogue_lef, short, fails):
    drawing = cells.single("plain_a")
    drawing.remove("areaid_sc")
    drawing.box("areaid_sc", 0, 0, cells.WIDTH - short, cells.HEIGHT)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a", "plain_b"]], drawing)
    verdict, found = cells.details(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert found == [f"areaid.standardc leaves {short * cells.HEIGHT:.4f} um2 of the boundary "
                         "uncovered"]
    else:
        assert verdict == "PASS"


# VDDL BARS
@pytest.mark.parametrize("shift, fails", [(GRID, True), (0, False)])
def test_vddl_bars_meet(tmp_path, catalogue_lef, shift, fails):
    right = cells.low("low_b", bar_shift=shift)
    row = cells.build(tmp_path, catalogue_lef, [["low_a", "low_b"]], right)
    verdict, found = cells.details(row, RULE)
    low, high = cells.VDDL_Y - cells.VDDL_WIDTH / 2, cells.VDDL_Y + cells.VDDL_WIDTH / 2
    if fails:
        assert verdict == "FAIL"
        assert found == [f"VDDL bar at y = {low:.3f} to {high:.3f} meets one at "
                         f"{low + shift:.3f} to {high + shift:.3f}"]
    else:
        assert verdict == "PASS"


def test_vddl_bars_judged_without_lef(tmp_path):
    """The bars are found by their GDS labels, so an unread LEF cannot turn the check into a pass."""
    lef = cells.write_lef(tmp_path, [cells.low("low_a"), cells.low("low_b")], "USE GROUND ;",
                          "USEE GROUND ;")
    row = cells.build(tmp_path, lef, [["low_a", "low_b"]], cells.low("low_b", bar_shift=GRID))
    assert row.lef_error
    assert judge(row, RULE)[0] == "FAIL"
