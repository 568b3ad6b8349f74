import pytest

import cells
from ifacelint.check import judge

RULE = "lef"
TEMPLATE = cells.TEMPLATE
GRID = cells.GRID
SIZE = f"SIZE {cells.WIDTH:.3f} BY {cells.HEIGHT:.3f} ;"
X0, Y0, X1, Y1 = cells.PIN_BOX
PIN = f"RECT {X0:.3f} {Y0:.3f} {X1:.3f} {Y1:.3f} ;"
MOVED_PIN = f"RECT {X0 + GRID:.3f} {Y0:.3f} {X1 + GRID:.3f} {Y1:.3f} ;"


def with_lef(tmp_path, old, new):
    lef = cells.write_lef(tmp_path, [cells.single("plain_a")], old, new)
    return cells.build(tmp_path, lef, [["plain_a"]])


def test_base_cell_passes(tmp_path, catalogue_lef):
    assert cells.details(cells.build(tmp_path, catalogue_lef, [["plain_a"]]), RULE) == ("PASS", [])


# HEADER AND PINS
@pytest.mark.parametrize("old, new, message", [
    (SIZE, f"SIZE {cells.WIDTH + GRID:.3f} BY {cells.HEIGHT:.3f} ;",
     f"SIZE {cells.WIDTH + GRID:.3f} BY {cells.HEIGHT:.3f} differs from the boundary"),
    ("SITE unithd ;", "SITE unithddbl ;",
     f"SITE unithddbl where the rule file gives unithd for a height of {cells.HEIGHT:.3f} um"),
    ("CLASS CORE ;", "CLASS CORE ANTENNACELL ;",
     f"CLASS CORE ANTENNACELL is not one of {', '.join(TEMPLATE['lef']['classes'])}"),
    ("SYMMETRY X Y ;", "SYMMETRY X ;",
     f"SYMMETRY X where the rule file gives {' '.join(TEMPLATE['lef']['symmetry'])}")],
    ids=["size", "site", "class", "symmetry"])
def test_header_differs(tmp_path, old, new, message):
    verdict, found = cells.details(with_lef(tmp_path, old, new), RULE)
    assert verdict == "FAIL"
    assert len(found) == 1 and found[0].startswith(message)


def test_pin_off_its_gds_shape(tmp_path):
    verdict, found = cells.details(with_lef(tmp_path, PIN, MOVED_PIN), RULE)
    sliver = round(GRID * 1000) * round((Y1 - Y0) * 1000) / 1e6
    assert verdict == "FAIL"
    assert found.count(f"pin A differs from the GDS pin shapes over {sliver:.4f} um2") == 2


def test_gds_pin_without_lef_pin(tmp_path, catalogue_lef):
    drawing = cells.single("plain_a")
    x = TEMPLATE.li1_x(4)
    drawing.pin("li1", "B", x - cells.PIN_WIDTH / 2, Y0, x + cells.PIN_WIDTH / 2, Y1)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    assert verdict == "FAIL"
    assert "GDS pin B is no LEF pin" in found


def test_li1_under_no_pin_or_obstruction(tmp_path, catalogue_lef):
    drawing = cells.single("plain_a")
    x = TEMPLATE.li1_x(8)
    drawing.box("li1", x - cells.PIN_WIDTH / 2, 0.5, x + cells.PIN_WIDTH / 2, 1.0)
    row = cells.build(tmp_path, catalogue_lef, [["plain_a"]], drawing)
    verdict, found = cells.details(row, RULE)
    assert verdict == "FAIL"
    assert found == [f"{cells.PIN_WIDTH * 0.5:.4f} um2 of li1 is under no pin or obstruction"]


# LEF THAT CANNOT BE CHECKED
def test_garbled_lef_is_error(tmp_path):
    row = with_lef(tmp_path, "USE SIGNAL ;", "USEE SIGNAL ;")
    verdict, found, error = judge(row, RULE)
    assert (verdict, found) == ("ERROR", [])
    assert "unknown keyword USEE inside PIN" in error
    verdict, found, error = judge(row, "wells")
    assert (verdict, found) == ("ERROR", [])
    assert error.startswith("supply names come from the LEF, which could not be read")


def test_pin_on_unknown_layer_is_error(tmp_path):
    row = with_lef(tmp_path, f"LAYER li1 ;\n        {PIN}", f"LAYER met3 ;\n        {PIN}")
    assert judge(row, RULE) == ("ERROR", [], "LEF layer met3 has no met3_pin in the rule file's "
                                             "[layers]")
