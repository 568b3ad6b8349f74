import math

import pytest

from characterise import vtc_sizing
from characterise.vtc_sizing import NgspiceError, pick

VDDL = 0.5


# PICK

def test_pick_closest_in_either_order():
    points = [(0.78, 0.2531), (0.80, 0.2512), (0.82, 0.2497)]
    assert pick(points, VDDL) == (0.82, 0.2497)
    assert pick(list(reversed(points)), VDDL) == (0.82, 0.2497)


def test_pick_tie_goes_to_smaller_width():
    points = [(0.60, 0.26), (0.50, 0.24)]
    assert pick(points, VDDL) == (0.50, 0.24)
    assert pick(list(reversed(points)), VDDL) == (0.50, 0.24)


def test_pick_just_past_tie_goes_to_closer():
    points = [(0.50, 0.24), (0.60, 0.2599)]
    assert pick(points, VDDL) == (0.60, 0.2599)


def test_pick_empty_raises():
    with pytest.raises(ValueError):
        pick([], VDDL)


def test_pick_nan_raises():
    with pytest.raises(ValueError):
        pick([(0.50, 0.25), (0.60, math.nan)], VDDL)


# WIDTHS

def test_finger_widths_cover_the_sweep():
    template = vtc_sizing.load_template()
    widths = vtc_sizing.finger_widths(template, 0.86)
    assert widths[0] == template["devices"]["nfet_min_w"]
    assert widths[-1] == 0.86
    assert len(widths) == 45


def test_finger_widths_below_smallest_nfet_raises():
    template = vtc_sizing.load_template()
    with pytest.raises(ValueError):
        vtc_sizing.finger_widths(template, template["devices"]["nfet_min_w"] - 0.01)


def test_finger_widths_between_steps_raises():
    with pytest.raises(ValueError):
        vtc_sizing.finger_widths(vtc_sizing.load_template(), 0.865)


# PARSER

def test_parse_sweep():
    text = "No. of Data Rows : 1001\nvtc_point 0.420 0.271224\nvtc_point 0.430 0.270637\n"
    assert vtc_sizing.parse_sweep(text, [0.42, 0.43]) == [(0.42, 0.271224), (0.43, 0.270637)]


def test_parse_sweep_garbled_line_raises():
    with pytest.raises(NgspiceError):
        vtc_sizing.parse_sweep("vtc_point 0.420 0.27x1224\n", [0.42])


def test_parse_sweep_garbled_width_raises():
    with pytest.raises(NgspiceError):
        vtc_sizing.parse_sweep("vtc_point 0.4x0 0.271224\n", [0.42])


def test_parse_sweep_missing_point_raises():
    with pytest.raises(NgspiceError):
        vtc_sizing.parse_sweep("vtc_point 0.420 0.271224\n", [0.42, 0.43])


def test_parse_sweep_failed_measure_raises():
    text = ("Error: measure  switch  find(AT) : out of interval\n"
            " meas dc switch find v(a) when v(y)=v(a) failed!\nvtc_point 0.420 \n")
    with pytest.raises(NgspiceError):
        vtc_sizing.parse_sweep(text, [0.42])


def test_parse_methods_missing_tran_raises():
    with pytest.raises(NgspiceError):
        vtc_sizing.parse_methods("vtc_method dc 0.254327\n")


# NGSPICE RUNS

def test_absent_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        vtc_sizing.compare_methods(tmp_path / "absent.spice")


def test_bad_model_name_raises(tmp_path):
    netlist = tmp_path / "inv_lv_x1.spice"
    netlist.write_text(vtc_sizing.SCHEMATIC.read_text().replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"))
    with pytest.raises(NgspiceError):
        vtc_sizing.compare_methods(netlist)


def test_schematic_switching_point_by_both_methods():
    dc, tran = vtc_sizing.compare_methods(vtc_sizing.SCHEMATIC, "tt", VDDL)
    assert 0.24 <= dc <= 0.26
    assert abs(tran - dc) < 0.005
