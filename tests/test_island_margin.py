import klayout.db as db
import pytest

from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.check import judge

TEMPLATE = rules.load()
MARGIN = round(TEMPLATE.island_margin * 1000)
SPACING = TEMPLATE["nwell"]["spacing"]


def island_at(tmp_path, left):
    """inv_lv_x1 with the left edge of its VDDL island moved to x = left nm."""
    layout = db.Layout()
    layout.read("build/gds/inv_lv_x1.gds")
    cell = layout.cell("inv_lv_x1")
    nwell = layout.find_layer(*TEMPLATE.layer("nwell"))
    width = cell.bbox().width()
    islands = [shape for shape in cell.shapes(nwell).each()
               if shape.bbox().left > MARGIN // 2 and shape.bbox().right < width - MARGIN // 2]
    assert len(islands) == 1
    box = islands[0].bbox()
    assert box.left >= MARGIN
    islands[0].box = db.Box(left, box.bottom, box.right, box.top)
    layout.write(str(tmp_path / "inv_lv_x1.gds"))
    library = {"name": "dual", "own": True, "gds": str(tmp_path / "{cell}.gds"),
               "lef": "lef/{cell}.lef"}
    return rows.build(TEMPLATE, [[("inv_lv_x1", "N", 0)]], [library])


@pytest.mark.parametrize("inside, fails", [(5, True), (0, False)])
def test_island_inside_the_margin(tmp_path, inside, fails):
    verdict, found, error = judge(island_at(tmp_path, MARGIN - inside), "wells")
    assert error is None
    assert (verdict == "FAIL") == fails
    if fails:
        assert [f.value for f in found if f.own] == [pytest.approx(SPACING - inside / 1000)]
        assert "apart, under the 1.27 um spacing" in found[0].detail
