from pathlib import Path

import pytest

from characterise import library
from characterise.library import LibraryError, evaluate, load_cells, load_corners

CELLS = Path(__file__).resolve().parent / "cases" / "characterise" / "cells.toml"
CELLS_TEXT = CELLS.read_text()
LIMITS_TEXT = library.LIMITS.read_text()


def written(tmp_path, text, name="cells.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def cells_or_fail(tmp_path, text, message):
    path = written(tmp_path, text)
    if message is None:
        return load_cells(path)
    with pytest.raises(LibraryError, match=message):
        load_cells(path)


# CELLS

def test_case_cells_load():
    cells = load_cells(CELLS)
    assert cells["tap_dw"].physical
    assert cells["inv_lv_x1"].inputs == ["A"]
    assert cells["inv_lv_x1"].slews_ns == (5.0, 85.0)
    assert cells["clamp_x1"].inputs == ["A", "SLEEP"]


def test_project_cells_load():
    cells = load_cells()
    assert cells["inv_lv_x1"].pins == {"A": "VDDL", "Y": "VDDL"}
    assert len(cells["inv_lv_x1"].slews_ns) == len(cells["inv_lv_x1"].loads_ff) == 7


@pytest.mark.parametrize("points, message", [
    ("[5, 5.001]", None),
    ("[0.001, 85]", None),
    ("[5]", "two or more points"),
    ("[]", "two or more points"),
    ("[0, 85]", "not a positive number"),
    ("[-5, 85]", "not a positive number"),
    ("[5, 5]", "does not rise strictly"),
    ("[85, 5]", "does not rise strictly"),
])
def test_index_points(tmp_path, points, message):
    text = changed(CELLS_TEXT, "slews_ns = [5, 85]", f"slews_ns = {points}")
    cells_or_fail(tmp_path, text, message)


def test_index_boolean_raises(tmp_path):
    text = changed(CELLS_TEXT, "loads_ff = [0.5, 3.2]", "loads_ff = [true, 3.2]")
    cells_or_fail(tmp_path, text, "not a positive number")


def test_unknown_key(tmp_path):
    text = changed(CELLS_TEXT, "slews_ns = [5, 85]", "slew_ns = [5, 85]")
    cells_or_fail(tmp_path, text, r"unknown keys \['slew_ns'\] or lacks \['slews_ns'\]")


@pytest.mark.parametrize("enable", ["X", "B"])
def test_isolation_enable_must_be_an_input(tmp_path, enable):
    text = changed(CELLS_TEXT, 'isolation_enable = "SLEEP"', f'isolation_enable = "{enable}"')
    cells_or_fail(tmp_path, text, f"isolation_enable '{enable}' is no input")


def test_isolation_enable_read():
    assert load_cells(CELLS)["iso_x1"].isolation_enable == "SLEEP"
    assert load_cells(CELLS)["clamp_x1"].isolation_enable == ""


def test_physical_cell_with_pins(tmp_path):
    text = changed(CELLS_TEXT, "physical = true", 'physical = true\npins = {A = "VPWR"}')
    cells_or_fail(tmp_path, text, "physical cell tap_dw")


@pytest.mark.parametrize("supply, message", [
    ("VPWR", None),
    ("VGND", "on 'VGND', not VPWR or VDDL"),
    ("VDD", "on 'VDD', not VPWR or VDDL"),
])
def test_pin_supply(tmp_path, supply, message):
    text = changed(CELLS_TEXT, 'pins = {A = "VDDL", Y', f'pins = {{A = "{supply}", Y')
    cells_or_fail(tmp_path, text, message)


@pytest.mark.parametrize("before, after, message", [
    ('pins = {A = "VDDL", Y = "VDDL"}', 'pins = ["A", "Y"]', "pins and outputs must be tables"),
    ('outputs = {Y = "!A"}', "outputs = {Y = 1}", "has function 1, not a string"),
])
def test_wrong_types(tmp_path, before, after, message):
    cells_or_fail(tmp_path, changed(CELLS_TEXT, before, after), message)


def test_output_not_in_pins(tmp_path):
    text = changed(CELLS_TEXT, 'outputs = {Y = "!A"}', 'outputs = {Z = "!A"}')
    cells_or_fail(tmp_path, text, "output Z has no supply in pins")


def test_function_names_no_input(tmp_path):
    text = changed(CELLS_TEXT, 'outputs = {Y = "!A"}', 'outputs = {Y = "!B"}')
    cells_or_fail(tmp_path, text, "names B, which is no input")


def test_function_names_its_output(tmp_path):
    text = changed(CELLS_TEXT, 'outputs = {Y = "!A"}', 'outputs = {Y = "!Y"}')
    cells_or_fail(tmp_path, text, "names Y, which is no input")


@pytest.mark.parametrize("function", ["!A&", "A&&SLEEP", "(A"])
def test_function_does_not_parse(tmp_path, function):
    text = changed(CELLS_TEXT, 'outputs = {X = "A&!SLEEP"}', f'outputs = {{X = "{function}"}}')
    cells_or_fail(tmp_path, text, "does not parse")


def test_function_that_never_switches(tmp_path):
    text = changed(CELLS_TEXT, 'outputs = {X = "A&!SLEEP"}', 'outputs = {X = "A&!A"}')
    cells_or_fail(tmp_path, text, "no input of clamp_x1 switches an output")


def test_garbled_cells_file(tmp_path):
    cells_or_fail(tmp_path, changed(CELLS_TEXT, "[inv_lv_x1]", "[inv_lv_x1"), "does not parse")


def test_missing_cells_file(tmp_path):
    with pytest.raises(LibraryError, match="is missing"):
        load_cells(tmp_path / "absent.toml")


# CORNERS

def test_project_corners():
    names = [corner.library_name for corner in load_corners()]
    assert names == ["dual_tt_025C_1v80_0v50", "dual_ss_025C_1v62_0v50"]


def test_corner_volts():
    corner = load_corners()[0]
    assert (corner.volts("VPWR"), corner.volts("VDDL"), corner.volts("VGND")) == (1.8, 0.5, 0.0)
    with pytest.raises(LibraryError):
        corner.volts("VDD")


def test_corner_missing_vddl(tmp_path):
    text = changed(LIMITS_TEXT, "params = {vddl = 0.5}", "params = {}")
    with pytest.raises(LibraryError, match="params.vddl"):
        load_corners(written(tmp_path, text, "limits.toml"))


def test_corner_unknown_process(tmp_path):
    text = changed(LIMITS_TEXT, 'process = "ss"', 'process = "nokit"')
    with pytest.raises(LibraryError, match="corner ss has process 'nokit'"):
        load_corners(written(tmp_path, text, "limits.toml"))


def test_no_corner(tmp_path):
    with pytest.raises(LibraryError, match="defines no corner"):
        load_corners(written(tmp_path, 'kind = "cells"\n', "limits.toml"))


# FUNCTIONS AND ARCS

def test_evaluate_clamp():
    table = {(a, sleep): evaluate("A&!SLEEP", {"A": a, "SLEEP": sleep}) for a in (0, 1) for sleep in (0, 1)}
    assert table == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}


def test_evaluate_grouping():
    assert evaluate("!(A|B)&C", {"A": 0, "B": 0, "C": 1}) == 1
    assert evaluate("!(A|B)&C", {"A": 0, "B": 1, "C": 1}) == 0


def test_evaluate_other_operators_raise():
    with pytest.raises(LibraryError, match="other than"):
        evaluate("A+B", {"A": 0, "B": 1})


def test_inverter_arcs():
    assert load_cells(CELLS)["inv_lv_x1"].arcs() == [
        ("A", "Y", {}, "rise", "fall"),
        ("A", "Y", {}, "fall", "rise"),
    ]


def test_clamp_arcs():
    assert load_cells(CELLS)["clamp_x1"].arcs() == [
        ("A", "X", {"SLEEP": 0}, "rise", "rise"),
        ("A", "X", {"SLEEP": 0}, "fall", "fall"),
        ("SLEEP", "X", {"A": 1}, "rise", "fall"),
        ("SLEEP", "X", {"A": 1}, "fall", "rise"),
    ]
