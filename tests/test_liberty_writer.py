import copy
import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from characterise import liberty, verilog
from characterise.library import ROOT, load_cells, load_corners
from characterise.liberty import LibertyError
from characterise.verilog import VerilogError

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
RESULT = json.loads((CASES / "inv_lv_x1_tt.json").read_text())
COMMITTED = ROOT / "lib" / "dual_tt_025C_1v80_0v50.lib"
LEF = ROOT / "lef" / "inv_lv_x1.lef"

# SIDE STATES
# Each side is the worse at one of the two points, so the pick must go point by point.
SLEEP_LOW = {"side": {"SLEEP": 0}, "delay": [[1e-9, 4e-9]], "slew": [[10e-9, 40e-9]], "energy": [[1e-15, 4e-15]]}
SLEEP_HIGH = {"side": {"SLEEP": 1}, "delay": [[2e-9, 3e-9]], "slew": [[20e-9, 30e-9]], "energy": [[2e-15, 3e-15]]}


def write_inverter(tmp_path, result):
    cell = load_cells(CASES / "cells.toml")["inv_lv_x1"]
    path = tmp_path / "lib" / "dual_tt_025C_1v80_0v50.lib"
    text = liberty.write(path, load_corners()[0], {cell.name: cell}, {cell.name: result}, {cell.name: 25.024})
    return path, text


def pin_figure(text, name):
    return float(re.search(rf"\b{name} : ([^;]+);", text)[1])


# WORST SIDE

@pytest.mark.parametrize("arcs", [[SLEEP_LOW, SLEEP_HIGH], [SLEEP_HIGH, SLEEP_LOW]])
def test_worst_side_brings_its_slew_and_energy(arcs):
    assert liberty.worst_side(arcs) == {
        "delay": [[2e-9, 4e-9]],
        "slew": [[20e-9, 40e-9]],
        "energy": [[2e-15, 4e-15]],
    }


def test_worst_side_empty_raises():
    with pytest.raises(LibertyError):
        liberty.worst_side([])


def test_worst_side_nan_raises():
    broken = {**SLEEP_HIGH, "delay": [[math.nan, 3e-9]]}
    with pytest.raises(ValueError):
        liberty.worst_side([SLEEP_LOW, broken])


def test_worst_side_shapes_differ_raises():
    with pytest.raises(LibertyError, match="different sizes"):
        liberty.worst_side([SLEEP_LOW, {**SLEEP_HIGH, "delay": [[2e-9]]}])


# WRITER

@pytest.mark.parametrize("rise, fall", [(3.3e-15, 3.1e-15), (3.1e-15, 3.3e-15)])
def test_capacitance_is_larger_edge(tmp_path, rise, fall):
    result = copy.deepcopy(RESULT)
    for arc in result["arcs"]:
        arc["capacitance"][1][1] = rise if arc["input_edge"] == "rise" else fall
    _, text = write_inverter(tmp_path, result)
    assert pin_figure(text, "capacitance") == pytest.approx(3.3e-3)
    assert pin_figure(text, "rise_capacitance") == pytest.approx(rise * 1e12)
    assert pin_figure(text, "fall_capacitance") == pytest.approx(fall * 1e12)


def test_tables_follow_output_edge(tmp_path):
    path, _ = write_inverter(tmp_path, RESULT)
    falling_input = next(arc for arc in RESULT["arcs"] if arc["input_edge"] == "fall")
    value, slew, load, row, column = verilog.table_entry(path, "inv_lv_x1", "Y", "A", "cell_rise")
    assert value == pytest.approx(falling_input["delay"][1][1] * 1e9)
    assert (slew, load, row, column) == (85.0, pytest.approx(0.0032), 1, 1)


def test_nan_figure_raises(tmp_path):
    result = copy.deepcopy(RESULT)
    result["arcs"][0]["slew"][0][1] = math.nan
    with pytest.raises(LibertyError, match="non-finite"):
        write_inverter(tmp_path, result)


def test_result_of_other_corner_raises(tmp_path):
    with pytest.raises(LibertyError, match="is of inv_lv_x1 at ss"):
        write_inverter(tmp_path, {**RESULT, "corner": "ss"})


def test_missing_result_raises(tmp_path):
    cell = load_cells(CASES / "cells.toml")["inv_lv_x1"]
    with pytest.raises(LibertyError, match="no characterisation result"):
        liberty.write(tmp_path / "none.lib", load_corners()[0], {cell.name: cell}, {}, {cell.name: 25.024})
    assert not (tmp_path / "none.lib").exists()


# SUPPLY PINS
# signoff's liberty check passes any pg_type on VDDL, so the writer's choice is held here.

@pytest.mark.parametrize("supply, related, kind", [
    ("VGND", {"VDDL"}, "primary_ground"),
    ("VDDL", {"VDDL"}, "primary_power"),
    ("VPWR", {"VDDL"}, "nwell"),
    ("VPWR", {"VDDL", "VPWR"}, "primary_power"),
    ("VDDL", {"VPWR"}, "nwell"),
])
def test_pg_type(supply, related, kind):
    assert liberty.pg_type(supply, related) == kind


def test_written_pg_pins(tmp_path):
    _, text = write_inverter(tmp_path, RESULT)
    found = dict(re.findall(r'pg_pin \("(\w+)"\) \{\s*voltage_name : "\w+";\s*pg_type : "(\w+)";', text))
    assert found == {"VDDL": "primary_power", "VPWR": "nwell", "VGND": "primary_ground"}


# LEF AREA

def test_lef_area():
    assert liberty.lef_area(LEF, "inv_lv_x1") == pytest.approx(4.6 * 5.44)


def test_lef_missing_raises(tmp_path):
    with pytest.raises(LibertyError, match="no LEF"):
        liberty.lef_area(tmp_path / "inv_lv_x1.lef", "inv_lv_x1")


def test_lef_without_size_raises(tmp_path):
    lef = tmp_path / "inv_lv_x1.lef"
    lef.write_text(re.sub(r"(?m)^\s*SIZE .*\n", "", LEF.read_text()))
    with pytest.raises(LibertyError, match="gives no SIZE"):
        liberty.lef_area(lef, "inv_lv_x1")


def test_lef_size_of_next_macro_raises(tmp_path):
    lef = tmp_path / "both.lef"
    without = re.sub(r"(?m)^\s*SIZE .*\n", "", LEF.read_text())
    lef.write_text(without + (ROOT / "lef" / "tap_dw.lef").read_text())
    with pytest.raises(LibertyError, match="gives no SIZE"):
        liberty.lef_area(lef, "inv_lv_x1")


# COMMITTED LIBERTY

def committed_middle(kind):
    """Middle entry of a table in the committed file, read straight from its text."""
    block = re.search(rf'{kind} \("inv_lv_x1_\d+x\d+"\) \{{\s*values \((.*?)\);', COMMITTED.read_text(), re.S)[1]
    rows = [[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]
    return rows[len(rows) // 2][len(rows[0]) // 2]


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_committed_middle_entry(kind):
    cell = load_cells()["inv_lv_x1"]
    middle = len(cell.slews_ns) // 2, len(cell.loads_ff) // 2
    value, slew, load, row, column = verilog.table_entry(COMMITTED, "inv_lv_x1", "Y", "A", kind)
    assert value == committed_middle(kind)
    assert (row, column) == middle
    assert slew == cell.slews_ns[middle[0]]
    assert load == pytest.approx(cell.loads_ff[middle[1]] * 1e-3)


# DEFAULT MAX TRANSITION
@pytest.mark.parametrize("ends", [(570.0, 1500.0), (1500.0, 570.0)])
def test_default_max_transition_is_shortest_table(ends):
    cells = load_cells(CASES / "cells.toml")
    first, second = (dataclasses.replace(cells[name], slews_ns=(5.0, end))
                     for name, end in zip(("inv_lv_x1", "shift_x1"), ends))
    assert liberty.max_transition({"tap_dw": cells["tap_dw"], first.name: first,
                                   second.name: second}) == 570.0


def test_default_max_transition_without_tables_raises():
    cells = load_cells(CASES / "cells.toml")
    with pytest.raises(LibertyError, match="no cell with timing tables"):
        liberty.max_transition({"tap_dw": cells["tap_dw"]})


@pytest.mark.parametrize("name", ["dual_tt_025C_1v80_0v50.lib", "dual_ss_025C_1v62_0v50.lib"])
def test_committed_default_max_transition(name):
    text = (ROOT / "lib" / name).read_text()
    ends = [max(float(word) for word in index.split(","))
            for index in re.findall(r'lu_table_template \("[^"]+"\) \{[^}]*?index_1 \("([^"]+)"\)', text)]
    assert ends
    assert pin_figure(text, "default_max_transition") == min(ends)


def test_committed_missing_cell_raises():
    with pytest.raises(VerilogError, match="holds no cell nokit_inv"):
        verilog.table_entry(COMMITTED, "nokit_inv", "Y", "A", "cell_rise")


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(VerilogError, match="no Liberty"):
        verilog.table_entry(tmp_path / "dual_tt_025C_1v80_0v50.lib", "inv_lv_x1", "Y", "A", "cell_rise")


# LEVEL SHIFTERS

def shifter(input_supply, output_supply, extra=None):
    from characterise.library import Cell
    pins = {"A": input_supply, "X": output_supply, **(extra or {})}
    return Cell("shifter", pins=pins, outputs={"X": "A"}, slews_ns=(1.0, 2.0), loads_ff=(1.0, 2.0))


@pytest.mark.parametrize("input_supply, output_supply, kind", [
    ("VDDL", "VPWR", "LH"),
    ("VPWR", "VDDL", "HL"),
    ("VDDL", "VDDL", None),
    ("VPWR", "VPWR", None),
])
def test_shift_type(input_supply, output_supply, kind):
    assert liberty.shift_type(shifter(input_supply, output_supply)) == kind


def test_shift_type_mixed_inputs_raises():
    with pytest.raises(LibertyError, match="mixes"):
        liberty.shift_type(shifter("VDDL", "VPWR", {"B": "VPWR"}))


def test_inverter_is_no_level_shifter(tmp_path):
    _, text = write_inverter(tmp_path, RESULT)
    assert "is_level_shifter" not in text
    assert "input_signal_level" not in text


def test_written_level_shifter(tmp_path):
    cell = load_cells(CASES / "cells.toml")["shift_x1"]
    result = copy.deepcopy(RESULT)
    result["cell"] = cell.name
    for arc in result["arcs"]:
        arc["output"] = "X"
        arc["output_edge"] = arc["input_edge"]
    text = liberty.write(tmp_path / "shift.lib", load_corners()[0], {cell.name: cell}, {cell.name: result},
                         {cell.name: 35.0})
    assert "is_level_shifter : true;" in text
    assert "level_shifter_type : LH;" in text
    pin_a = re.search(r'pin \("A"\) \{(.*?)\n    \}', text, re.S)[1]
    assert 'input_signal_level : "VDDL";' in pin_a
    assert 'related_power_pin : "VDDL";' in pin_a
    pin_x = re.search(r'pin \("X"\) \{(.*?)\n    \}', text, re.S)[1]
    assert 'related_power_pin : "VPWR";' in pin_x
    assert 'related_ground_pin : "VGND";' in pin_x
    assert "timing_sense : positive_unate;" in text


# ISOLATION CELLS

def isolation_result(cell):
    result = copy.deepcopy(RESULT)
    result["cell"] = cell.name
    leak = result["leakage"][0]["power"]
    result["leakage"] = [{"state": state, "power": dict(leak)} for state in cell.states()]
    arcs = []
    for pin, output, side, input_edge, output_edge in cell.arcs():
        arc = copy.deepcopy(RESULT["arcs"][0 if input_edge == "rise" else 1])
        arc.update(input=pin, output=output, side=side, input_edge=input_edge, output_edge=output_edge)
        arcs.append(arc)
    result["arcs"] = arcs
    return result


def pin_text(text, pin):
    return re.search(rf'pin \("{pin}"\) \{{(.*?)\n    \}}', text, re.S)[1]


def test_written_isolation_cell(tmp_path):
    cell = load_cells(CASES / "cells.toml")["iso_x1"]
    text = liberty.write(tmp_path / "iso.lib", load_corners()[0], {cell.name: cell},
                         {cell.name: isolation_result(cell)}, {cell.name: 30.0})
    assert "is_isolation_cell : true;" in text
    assert "is_level_shifter" not in text
    pin_a, pin_sleep, pin_x = (pin_text(text, pin) for pin in ("A", "SLEEP", "X"))
    assert 'related_power_pin : "VPWR";' in pin_a
    assert 'input_signal_level : "VPWR";' in pin_a
    assert "isolation_cell_data_pin : true;" in pin_a
    assert "isolation_cell_enable_pin" not in pin_a
    assert 'related_power_pin : "VDDL";' in pin_sleep
    assert "isolation_cell_enable_pin : true;" in pin_sleep
    assert "isolation_cell_data_pin" not in pin_sleep
    assert 'related_power_pin : "VDDL";' in pin_x
    for pin in (pin_a, pin_sleep, pin_x):
        assert 'related_ground_pin : "VGND";' in pin


def test_isolation_is_no_level_shift():
    cell = load_cells(CASES / "cells.toml")["iso_x1"]
    assert liberty.shift_type(cell) is None
