import pytest

import cells
from ifacelint.check import judge, summary

RULE = "wells"
GRID = cells.GRID
SPACING = cells.TEMPLATE["nwell"]["spacing"]
GAPS = (round(SPACING - 40 * GRID, 3), round(SPACING - 10 * GRID, 3))


# SPACING
@pytest.mark.parametrize("gap, fails", [(round(SPACING - GRID, 3), True), (SPACING, False)])
def test_separate_wells_apart(tmp_path, catalogue_lef, gap, fails):
    verdict, found = cells.findings(cells.gapped(tmp_path, catalogue_lef, "nwell", [gap]), RULE)
    if fails:
        assert verdict == "FAIL"
        assert [(finding.detail, finding.value) for finding in found] == [
            (f"n-wells {gap:.3f} um apart, under the {SPACING} um spacing", pytest.approx(gap))]
        assert sorted(found[0].cells) == ["plain_a at (0.000, 0.000)",
                                          f"plain_b at ({cells.WIDTH:.3f}, 0.000)"]
    else:
        assert verdict == "PASS"


@pytest.mark.parametrize("gaps", [GAPS, GAPS[::-1]])
def test_closest_wells_come_first(tmp_path, catalogue_lef, gaps):
    verdict, found, error = judge(cells.gapped(tmp_path, catalogue_lef, "nwell", gaps), RULE)
    assert verdict == "FAIL"
    assert [finding.value for finding in found] == [pytest.approx(min(gaps)),
                                                    pytest.approx(max(gaps))]
    assert summary(RULE, verdict, found, error).endswith(f"closest {min(gaps):.3f} um")


# TIES
@pytest.mark.parametrize("drawing, message", [
    (cells.single("plain_a", tie=False), "n-well tied to no supply"),
    (cells.low("low_a", vpwr_tie=True),
     "n-well tied to VDDL and VPWR, so a VDDL well is merged with or shorted to a VPWR well"),
    (cells.single("plain_a"), None),
    (cells.low("low_a"), None)], ids=["no tie", "two supplies", "VPWR", "VDDL"])
def test_well_tied_to_one_supply(tmp_path, catalogue_lef, drawing, message):
    row = cells.build(tmp_path, catalogue_lef, [[drawing.name]], drawing)
    verdict, found = cells.findings(row, RULE)
    if message:
        assert verdict == "FAIL"
        assert [(finding.layer, finding.detail) for finding in found] == [("nwell", message)]
    else:
        assert verdict == "PASS"
