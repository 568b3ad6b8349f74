import math
from pathlib import Path

import pytest

from characterise import shifter
from characterise.ngspice import NgspiceError
from characterise.shifter import RangeError, edges_settle, lowest_vddl, parse_values, worst

ROOT = Path(__file__).resolve().parent.parent
VPWR = 1.8
STEP = shifter.bisection_step(shifter.VDDL_LOW, shifter.VDDL_HIGH, shifter.BISECTION_STEPS)


class Boundary:
    """Shifts at and above a VDDL, and counts its calls."""

    def __init__(self, volts):
        self.volts = volts
        self.calls = []

    def __call__(self, vddl):
        self.calls.append(vddl)
        return vddl >= self.volts


# BISECTION

def test_bisection_upper_end_fails():
    shifts = Boundary(0.6)
    with pytest.raises(RangeError, match="upper end"):
        lowest_vddl(shifts)
    assert shifts.calls == [shifter.VDDL_HIGH]


def test_bisection_lower_end_shifts():
    shifts = Boundary(0.1)
    with pytest.raises(RangeError, match="lower end"):
        lowest_vddl(shifts)
    assert shifts.calls == [shifter.VDDL_HIGH, shifter.VDDL_LOW]


def test_bisection_finds_boundary_in_fixed_steps():
    shifts = Boundary(0.2917)
    found = lowest_vddl(shifts)
    assert 0 <= found - 0.2917 < STEP
    assert len(shifts.calls) == 2 + shifter.BISECTION_STEPS
    assert STEP <= 0.005


def test_bisection_boundary_on_a_step_is_found_exactly():
    boundary = shifter.VDDL_LOW + 83 * STEP
    assert lowest_vddl(Boundary(boundary)) == pytest.approx(boundary, abs=1e-12)


def test_bisection_rejects_bad_range_and_steps():
    with pytest.raises(ValueError):
        lowest_vddl(Boundary(0.3), 0.5, 0.15)
    with pytest.raises(ValueError):
        lowest_vddl(Boundary(0.3), math.nan, 0.5)
    with pytest.raises(ValueError):
        lowest_vddl(Boundary(0.3), steps=0)


# SETTLE CHECK

def test_settle_just_past_high_level():
    assert edges_settle(0.9 * VPWR + 1e-6, 0.0, VPWR)
    assert not edges_settle(0.9 * VPWR - 1e-6, 0.0, VPWR)


def test_settle_just_past_low_level():
    assert edges_settle(VPWR, 0.1 * VPWR - 1e-6, VPWR)
    assert not edges_settle(VPWR, 0.1 * VPWR + 1e-6, VPWR)


def test_settle_nan_raises():
    with pytest.raises(ValueError):
        edges_settle(math.nan, 0.0, VPWR)
    with pytest.raises(ValueError):
        edges_settle(VPWR, math.nan, VPWR)
    with pytest.raises(ValueError):
        edges_settle(VPWR, 0.0, math.nan)


# WORST CASE

def test_worst_in_both_orders():
    assert worst({"x_op_a_low_frac": 0.02, "x_drop_frac": 0.03}) == ("x_drop_frac", 0.03)
    assert worst({"x_drop_frac": 0.03, "x_op_a_low_frac": 0.02}) == ("x_drop_frac", 0.03)
    assert worst({"x_op_a_low_frac": 0.03, "x_drop_frac": 0.02}) == ("x_op_a_low_frac", 0.03)
    assert worst({"x_drop_frac": 0.02, "x_op_a_low_frac": 0.03}) == ("x_op_a_low_frac", 0.03)


def test_worst_nan_or_empty_raises():
    with pytest.raises(ValueError):
        worst({"x_drop_frac": 0.02, "x_op_a_low_frac": math.nan})
    with pytest.raises(ValueError):
        worst({})


# NGSPICE OUTPUT

def test_parse_values():
    text = "x_after_rise        =  1.800000e+00\nx_after_fall = -2.1e-06\nother = 3\n"
    assert parse_values(text, ["x_after_rise", "x_after_fall"]) == {"x_after_rise": 1.8, "x_after_fall": -2.1e-06}


def test_parse_values_with_measure_window():
    text = "delay_rise          =  5.251079e-08 targ=  1.010259e-05 trig=  1.005008e-05\n"
    assert parse_values(text, ["delay_rise"]) == {"delay_rise": 5.251079e-08}


def test_parse_values_garbled_line_raises():
    with pytest.raises(NgspiceError):
        parse_values("x_end = 1.8x3e+00\n", ["x_end"])


def test_parse_values_missing_line_raises():
    with pytest.raises(NgspiceError):
        parse_values("x_after_rise = 1.8\n", ["x_after_rise", "x_after_fall"])


def test_parse_values_nan_raises():
    with pytest.raises(NgspiceError):
        parse_values("x_end = nan\n", ["x_end"])


def test_parse_values_error_line_raises():
    text = "x_end = 1.8\nError: measure  x_start  find(AT) : out of interval\n"
    with pytest.raises(NgspiceError):
        parse_values(text, ["x_end"])


def test_parse_values_repeated_name_raises():
    with pytest.raises(NgspiceError):
        parse_values("x_end = 1.8\nx_end = 0.1\n", ["x_end"])


# DRIVER NETLIST

LSUP = ".subckt lsup_x1 A X VDDL VPWR VGND\n.ends\n"
INV = ".subckt inv_lv_x1 A Y VDDL VPWR VGND\n.ends\n"


def test_driver_beside_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* lsup_x1\n" + LSUP)
    assert shifter.driver_netlist(netlist) == ROOT / "cells" / "inv_lv_x1.spice"


def test_driver_beside_extracted(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    driver = tmp_path / "build" / "extracted" / "inv_lv_x1.spice"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* lsup_x1, extracted by Magic\n" + LSUP)
    with pytest.raises(FileNotFoundError):
        shifter.driver_netlist(netlist, tmp_path)
    driver.write_text("* inv_lv_x1, extracted by Magic\n" + INV)
    assert shifter.driver_netlist(netlist, tmp_path) == driver


def test_driver_in_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LSUP + INV)
    assert shifter.driver_netlist(netlist) is None


def test_netlist_with_other_ports_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lsup_x1 A X VPWR VDDL VGND\n.ends\n")
    with pytest.raises(ValueError):
        shifter.driver_netlist(netlist)


# SECOND SIMULATIONS

def test_lowest_vddl_against_longer_window(tmp_path):
    setup = shifter.own_setup("tt", tmp_path)
    found = shifter.vddl_sweep(setup)["vddl_min_v"]

    longer = shifter.simulate_edges(setup, found, 2 * shifter.WINDOW_SECONDS)
    assert edges_settle(longer.x_after_rise, longer.x_after_fall, setup.vpwr)

    below = shifter.simulate_edges(setup, found - STEP, shifter.WINDOW_SECONDS)
    assert not edges_settle(below.x_after_rise, below.x_after_fall, setup.vpwr)


def metered(schematic):
    """lsup_x1 with a 0 V source in series with every device terminal on VPWR or VDDL.

    Returns the netlist and, for each source, the supply that it meters.
    """
    lines, meters = [], {}
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            for index in range(1, 5):
                if words[index] in ("VPWR", "VDDL"):
                    name = f"Vm{len(meters)}"
                    meters[name] = words[index]
                    lines.append(f"{name} {words[index]} m{len(meters)} 0")
                    words[index] = f"m{len(meters)}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", meters


def test_static_power_against_device_currents(tmp_path):
    setup = shifter.own_setup("tt", tmp_path)
    leak = shifter.lsup_bench(setup, ["leak_high_nw", "leak_low_nw"])

    # lsup_x1 alone at operating points, each device's supply current metered
    netlist, meters = metered(ROOT / "cells" / "lsup_x1.spice")
    assert set(meters.values()) == {"VPWR", "VDDL"}
    (tmp_path / "metered.spice").write_text(netlist)
    volts = {"VPWR": setup.vpwr, "VDDL": setup.vddl}
    power = " + ".join(f"{volts[supply]} * i(v.xdut.{name.lower()})" for name, supply in meters.items())
    deck = "\n".join([
        "* lsup_x1 supply power as the sum of its device currents",
        f'.include "{setup.header}"',
        f'.include "{tmp_path / "metered.spice"}"',
        "Xdut a x vddl vpwr 0 lsup_x1",
        f"Vddl vddl 0 {setup.vddl}",
        f"Vpwr vpwr 0 {setup.vpwr}",
        f"Va a 0 {setup.vddl}",
        ".option gmin=1e-15",
        ".control",
        "op",
        f"let devices_high_nw = ({power}) * 1e9",
        "print devices_high_nw",
        "alter Va 0",
        "op",
        f"let devices_low_nw = ({power}) * 1e9",
        "print devices_low_nw",
        ".endc",
        ".end",
    ]) + "\n"
    devices = shifter.simulate(deck, tmp_path, "devices", ["devices_high_nw", "devices_low_nw"])

    assert devices["devices_high_nw"] > 0 and devices["devices_low_nw"] > 0
    assert leak["leak_high_nw"] == pytest.approx(devices["devices_high_nw"], rel=0.10)
    assert leak["leak_low_nw"] == pytest.approx(devices["devices_low_nw"], rel=0.10)
