from pathlib import Path

from characterise import vtc_sizing

EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted" / "inv_lv_x1.spice"


def test_extracted_switching_point_by_both_methods():
    # make extract writes the netlist before pytest runs
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make extract first"
    dc, tran = vtc_sizing.compare_methods(EXTRACTED, "tt", 0.5)
    assert 0.24 <= dc <= 0.26
    assert abs(tran - dc) < 0.005
