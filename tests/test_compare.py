import math

import pytest

from characterise import compare
from characterise.compare import CompareError
from characterise.measure import MeasureError

LIBERTY = """library ("small") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template ("two") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("0.001, 0.002");
  }
  power_lut_template ("two") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("0.001, 0.002");
  }
  cell ("inv_small") {
    area : 2.5;
    cell_leakage_power : 3;
    leakage_power () {
      when : "!A";
      value : 2;
    }
    leakage_power () {
      when : "A";
      value : 4;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0018;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        cell_rise ("two") {
          values ("1, 2", "3, 4");
        }
        cell_fall ("two") {
          index_1 ("1, 2");
          index_2 ("0.001, 0.002");
          values ("5, 6", "7, 8");
        }
        rise_transition ("two") {
          values ("0.5, 0.6", "0.7, 0.8");
        }
        fall_transition ("two") {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("two") {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power ("two") {
          values ("-0.01, -0.02", "-0.03, -0.04");
        }
      }
    }
  }
}
"""


def pulse():
    """Input high from 1.5 to 6.5 at its midpoints. Each edge draws a triangle of charge, 1 and then 0.5, from VPWR."""
    times = [index * 0.25 for index in range(41)]

    def input_at(time):
        return min(max(time - 1, 0), 1) if time < 6 else max(1 - (time - 6), 0)

    def triangle(time, middle, height):
        return -height * max(0.0, 1 - abs(time - middle) / 0.5)

    vpwr = [-0.5 + triangle(time, 2.0, 2.0) + triangle(time, 7.0, 1.0) for time in times]
    vddl = [-0.2] * len(times)
    return times, [input_at(time) for time in times], {"VPWR": vpwr, "VDDL": vddl}


# FULL CYCLE

def test_cycle_energy_known_answer():
    times, wave, currents = pulse()
    found = compare.cycle_energy(times, wave, 1.0, currents, {"VPWR": 2.0, "VDDL": 0.5}, 0.2, 0.4)
    assert found["rise"] == pytest.approx(1.5)
    assert found["fall"] == pytest.approx(6.5)
    assert found["supplied"] == pytest.approx(2.0 * (5.0 + 1.0 + 0.5) + 0.5 * 2.0)
    assert found["leaked"] == pytest.approx(0.2 * 5.0 + 0.4 * 5.0)
    assert found["energy"] == pytest.approx((14.0 - 3.0) / 2)


def test_cycle_energy_input_that_never_falls_raises():
    times, wave, currents = pulse()
    with pytest.raises(MeasureError):
        compare.cycle_energy(times, [min(value, 1.0) for value in wave[:24]] + [1.0] * 17, 1.0, currents,
                             {"VPWR": 2.0, "VDDL": 0.5}, 0.2, 0.4)


def test_cycle_energy_garbled_current_raises():
    times, wave, currents = pulse()
    currents["VPWR"][10] = math.nan
    with pytest.raises(MeasureError):
        compare.cycle_energy(times, wave, 1.0, currents, {"VPWR": 2.0, "VDDL": 0.5}, 0.2, 0.4)


def test_cycle_energy_supply_without_voltage_raises():
    times, wave, currents = pulse()
    with pytest.raises(MeasureError):
        compare.cycle_energy(times, wave, 1.0, currents, {"VPWR": 2.0}, 0.2, 0.4)


def test_transition_energy_adds_half_the_load():
    assert compare.transition_energy(0.6e-15, -0.02e-15, 3.2e-15, 0.5) == pytest.approx(0.69e-15)
    with pytest.raises(MeasureError):
        compare.transition_energy(math.nan, 0.0, 3.2e-15, 0.5)


# LIBERTY

def test_read_liberty_in_si_units(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    cell = compare.read_liberty(path, "inv_small")
    assert cell.area == 2.5
    assert cell.supply == "VPWR" and cell.volts == pytest.approx(1.8)
    assert cell.leakage == {"A=0": pytest.approx(2e-9), "A=1": pytest.approx(4e-9)}
    assert cell.mean_leakage == pytest.approx(3e-9)
    assert cell.capacitance == {"rise": pytest.approx(2e-15), "fall": pytest.approx(1.8e-15)}
    assert cell.tables["cell_rise"].at(2e-9, 1e-15) == pytest.approx(3e-9)
    assert cell.tables["cell_fall"].at(1e-9, 2e-15) == pytest.approx(6e-9)
    assert cell.tables["fall_power"].at(2e-9, 2e-15) == pytest.approx(-0.04e-12)


def test_read_liberty_off_grid_point_raises(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    with pytest.raises(CompareError):
        compare.read_liberty(path, "inv_small").tables["cell_rise"].at(1.5e-9, 1e-15)


@pytest.mark.parametrize("old, new", [
    ('cell ("inv_small")', 'cell ("inv_other")'),
    ('values ("5, 6", "7, 8");\n        }\n', 'values ("5, 6", "7, 8");\n'),
    ('"1ns"', '"1 furlong"'),
    ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 40"),
    ('values ("1, 2", "3, 4")', 'values ("1, 2")'),
    ('when : "A";', 'when : "B";'),
    ('index_2 ("0.001, 0.002");\n          values', 'index_2 ("0.001, 0.0x2");\n          values'),
])
def test_read_liberty_garbled_raises(tmp_path, old, new):
    path = tmp_path / "garbled.lib"
    assert old in LIBERTY
    path.write_text(LIBERTY.replace(old, new, 1))
    with pytest.raises(CompareError):
        compare.read_liberty(path, "inv_small")


def test_read_liberty_truncated_raises(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(LIBERTY[:LIBERTY.index("internal_power")])
    with pytest.raises(CompareError, match="not closed"):
        compare.read_liberty(path, "inv_small")


def test_read_liberty_missing_file_raises(tmp_path):
    with pytest.raises(CompareError):
        compare.read_liberty(tmp_path / "none.lib", "inv_small")


# NETLISTS

def test_wrapper_follows_the_kit_port_order(tmp_path):
    source = tmp_path / "kit.spice"
    source.write_text(f".subckt {compare.KIT_CELL} Y VPB A VNB VGND\n+ VPWR\n.ends\n")
    compare.wrapper(source, tmp_path / "wrap.spice")
    text = (tmp_path / "wrap.spice").read_text()
    assert f".subckt {compare.WRAPPER} A Y VDDL VPWR VGND" in text
    assert f"Xkit Y VPWR A VGND VGND VPWR {compare.KIT_CELL}" in text


def test_wrapper_with_an_unknown_port_raises(tmp_path):
    source = tmp_path / "kit.spice"
    source.write_text(f".subckt {compare.KIT_CELL} A Y VPWR VGND VPB VNB KAPWR\n.ends\n")
    with pytest.raises(CompareError):
        compare.wrapper(source, tmp_path / "wrap.spice")


def test_lef_size_keeps_to_its_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO inv_12\n  SIZE 9.0 BY 2.72 ;\nEND inv_12\n"
                    "MACRO inv_1\n  CLASS CORE ;\nEND inv_1\n"
                    "MACRO inv_2\n  SIZE 1.84 BY 2.72 ;\nEND inv_2\n")
    assert compare.lef_size(path, "inv_12") == (9.0, 2.72)
    with pytest.raises(CompareError):
        compare.lef_size(path, "inv_1")


# CHECKS

def test_kit_check_catches_a_swapped_edge():
    rise, fall = 56.6e-12, 41.1e-12
    assert compare.kit_checks("kit", {"cell_rise": 60e-12, "cell_fall": 40e-12, "rise_transition": 40e-12,
                                      "fall_transition": 25e-12},
                              {"cell_rise": rise, "cell_fall": fall, "rise_transition": 40e-12,
                               "fall_transition": 25e-12})[1].passed
    swapped = compare.kit_checks("kit", {"cell_rise": 42e-12, "cell_fall": 57e-12, "rise_transition": 40e-12,
                                         "fall_transition": 25e-12},
                                 {"cell_rise": rise, "cell_fall": fall, "rise_transition": 40e-12,
                                  "fall_transition": 25e-12})
    assert [check.figure for check in swapped if not check.passed] == ["delay, Y falling", "delay, Y rising"]
