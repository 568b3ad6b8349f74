import pytest

import cells

RULE = "grid"
GRID = cells.GRID
WIDTH, HEIGHT = cells.WIDTH, cells.HEIGHT
HEIGHTS = ", ".join(f"{site['height']:.3f}" for site in cells.TEMPLATE["site"].values())


# VERTICES
@pytest.mark.parametrize("off, fails", [(GRID / 2, True), (0, False)])
def test_vertex_off_the_grid(tmp_path, catalogue_lef, off, fails):
    drawing = cells.single("plain_a", precision=1e-10)
    drawing.remove("nwell")
    low, high = cells.BANDS["nwell"]
    drawing.band("nwell", -cells.OVERHANG, -cells.OVERHANG, low, high + off)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    if fails:
        assert verdict == "FAIL"
        assert found and all(f"{high + off:.4f}) in the cell is off the {GRID} um grid" in detail
                             for detail in found)
    else:
        assert verdict == "PASS"


# BOUNDARY
@pytest.mark.parametrize("box, message", [
    ((0, 0, WIDTH + GRID, HEIGHT), f"width {WIDTH + GRID:.3f} um is not a whole number of "
                                   f"{cells.SITE_WIDTH:.3f} um sites"),
    ((0, 0, WIDTH, HEIGHT + GRID), f"height {HEIGHT + GRID:.3f} um is no site height "
                                   f"({HEIGHTS} um)"),
    ((GRID, 0, WIDTH + GRID, HEIGHT), f"boundary starts at ({GRID:.3f}, 0.000), not at the origin"),
    ((0, 0, WIDTH, HEIGHT), None)], ids=["width", "height", "origin", "on sites"])
def test_boundary(tmp_path, catalogue_lef, box, message):
    drawing = cells.single("plain_a")
    drawing.remove("areaid_sc")
    drawing.box("areaid_sc", *box)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    if message:
        assert verdict == "FAIL"
        assert found == [message]
    else:
        assert verdict == "PASS"


# SIGNAL PINS
@pytest.mark.parametrize("dx, dy, sides", [(GRID, 0, ("left", "right")),
                                           (0, GRID, ("bottom", "top")),
                                           (0, 0, ())], ids=["x", "y", "on tracks"])
def test_pin_off_its_tracks(tmp_path, catalogue_lef, dx, dy, sides):
    drawing = cells.single("plain_a")
    x0, y0, x1, y1 = cells.PIN_BOX
    drawing.reshape("li1", "A", cells.rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    edges = {"left": x0 + dx, "right": x1 + dx, "bottom": y0 + dy, "top": y1 + dy}
    assert verdict == ("FAIL" if sides else "PASS")
    assert sorted(found) == sorted(f"pin A {side} edge at {edges[side]:.3f} um is "
                                   f"{round(GRID * 1000)} nm from its place by the tracks"
                                   for side in sides)


def test_pin_not_one_rectangle(tmp_path, catalogue_lef):
    drawing = cells.single("plain_a")
    x0, y0, x1, y1 = cells.PIN_BOX
    foot = x1 + 2 * cells.PIN_WIDTH
    drawing.reshape("li1", "A", [(x0, y0), (foot, y0), (foot, y0 + cells.PIN_WIDTH),
                                 (x1, y0 + cells.PIN_WIDTH), (x1, y1), (x0, y1)])
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    assert verdict == "FAIL"
    assert found == ["pin A is not one rectangle"]
