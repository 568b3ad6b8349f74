import math
from dataclasses import replace
from pathlib import Path

import pytest

from characterise import isolo_compare, session, shifter
from characterise.compare import CompareError
from characterise.isolo_compare import CELL, IsoCompareError, Missing
from characterise.library import load_corners
from characterise.lsup_compare import LsupCompareError
from characterise.ngspice import NgspiceError

CORNER = {corner.name: corner for corner in load_corners()}["tt"]
VPWR = CORNER.vpwr
VDDL = CORNER.vddl
WINDOW = 1e-6
STEP = WINDOW / 2000
EDGE = 20e-9               # input ramps and supply and input pulses
STATIC = {"A=0,SLEEP=0": 2e-12, "A=0,SLEEP=1": 3e-12, "A=1,SLEEP=0": 4e-12, "A=1,SLEEP=1": 5e-12}
ARCS = [("A", "rise"), ("SLEEP", "rise"), ("SLEEP", "fall"), ("A", "fall")]


def dut(tmp_path=None, window=WINDOW):
    netlist = tmp_path / f"{CELL}.spice" if tmp_path else Path(f"{CELL}.spice")
    return replace(isolo_compare.duts(CORNER, netlist, "stand-in")[0], window=window)


# SYNTHETIC BENCH WAVES

def ramp(time, start, width, low, high):
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def triangle(time, start, area):
    """A triangle of the given area over 2 EDGE from start."""
    peak = area / EDGE
    if not start < time < start + 2 * EDGE:
        return 0.0
    return peak * (1 - abs(time - start - EDGE) / EDGE)


def synthetic(delays, energies, charges, static, x_scale=1.0, x_width=10e-9):
    """Waves of the bench sequence. X follows each arc by its delay, 50% to 50%.

    VDDL delivers the static power of each state, switched at the input's 50% point, and energies[arc]
    more after its edge. The input source delivers charges[arc] on its edge.
    """
    volts = {"A": VPWR, "SLEEP": VDDL}
    states = isolo_compare.sequence_states()
    outputs = [isolo_compare.evaluate(isolo_compare.FUNCTION, state) for state in states]
    steps = []
    for index, (pin, new) in enumerate(isolo_compare.SEQUENCE):
        keys = (session.state_key(states[index]), session.state_key(states[index + 1]))
        arc = (pin, "rise" if new else "fall") if outputs[index] != outputs[index + 1] else None
        steps.append(((index + 1) * WINDOW, pin, new - states[index][pin], keys, arc,
                      outputs[index + 1] - outputs[index]))
    count = int(round(len(states) * WINDOW / STEP))
    waves = {name: [] for name in isolo_compare.WAVES}
    waves["time"] = [index * STEP for index in range(count + 1)]
    for time in waves["time"]:
        level = {pin: 0.0 for pin in volts}
        current = {pin: 0.0 for pin in volts}
        x = 0.0
        power = static[session.state_key(states[0])]
        for start, pin, change, (before, after), arc, x_change in steps:
            level[pin] += ramp(time, start, EDGE, 0, change * volts[pin])
            if time >= start + EDGE / 2:
                power += static[after] - static[before]
            if arc is None:
                continue
            middle = start + EDGE / 2 + delays[arc]
            x += ramp(time, middle - x_width / 2, x_width, 0, x_change * VDDL * x_scale)
            power += triangle(time, start, energies[arc])
            current[pin] -= change * triangle(time, start, charges[arc])
        waves["a"].append(level["A"])
        waves["sleep"].append(level["SLEEP"])
        waves["x"].append(x)
        waves["iddl"].append(-power / VDDL)
        waves["ipwr"].append(0.0)
        waves["ia"].append(current["A"])
        waves["isleep"].append(current["SLEEP"])
    return waves


DELAYS = {("A", "rise"): 50e-9, ("A", "fall"): 90e-9, ("SLEEP", "rise"): 30e-9, ("SLEEP", "fall"): 130e-9}
ENERGIES = {("A", "rise"): 1e-15, ("A", "fall"): 3e-15, ("SLEEP", "rise"): 5e-15, ("SLEEP", "fall"): 9e-15}
CHARGES = {("A", "rise"): 3.6e-15, ("A", "fall"): 3.4e-15, ("SLEEP", "rise"): 0.8e-15, ("SLEEP", "fall"): 0.7e-15}

# Static power of some nW makes the leakage over a window as large as the energy of an edge.
LEAKY = {"A=0,SLEEP=0": 2e-9, "A=0,SLEEP=1": 3e-9, "A=1,SLEEP=0": 4e-9, "A=1,SLEEP=1": 5e-9}


def swapped(values):
    """Each pin's two edges exchanged."""
    return {(pin, edge): values[(pin, "fall" if edge == "rise" else "rise")] for pin, edge in values}


@pytest.mark.parametrize("delays, energies, charges", [
    (DELAYS, ENERGIES, CHARGES),
    (swapped(DELAYS), swapped(ENERGIES), swapped(CHARGES)),
])
def test_figures_read_each_arc_in_either_order(delays, energies, charges):
    found = isolo_compare.figures(synthetic(delays, energies, charges, LEAKY), dut(), LEAKY)
    volts = {"A": VPWR, "SLEEP": VDDL}
    for arc in ARCS:
        assert found["arcs"][arc]["delay"] == pytest.approx(delays[arc], rel=1e-6, abs=0)
        assert found["arcs"][arc]["energy"] == pytest.approx(energies[arc], rel=1e-3, abs=0)
        assert found["arcs"][arc]["capacitance"] == pytest.approx(charges[arc] / volts[arc[0]], rel=1e-6, abs=0)
    mean = (energies[("A", "rise")] + energies[("A", "fall")]) / 2
    assert found["energy"]["A"] == pytest.approx(mean, rel=1e-3, abs=0)
    assert found["mean_static"] == pytest.approx(3.5e-9, rel=1e-9, abs=0)


def test_figures_output_edges():
    found = isolo_compare.figures(synthetic(DELAYS, ENERGIES, CHARGES, LEAKY), dut(), LEAKY)
    edges = {arc: found["arcs"][arc]["output_edge"] for arc in ARCS}
    assert edges == {("A", "rise"): "rise", ("A", "fall"): "fall", ("SLEEP", "rise"): "fall",
                     ("SLEEP", "fall"): "rise"}


@pytest.mark.parametrize("scale, settles", [(0.9905, True), (0.9895, False)])
def test_figures_x_just_past_the_settle_limit(scale, settles):
    waves = synthetic(DELAYS, ENERGIES, CHARGES, LEAKY, x_scale=scale)
    if settles:
        isolo_compare.figures(waves, dut(), LEAKY)
    else:
        with pytest.raises(IsoCompareError, match="end of window"):
            isolo_compare.figures(waves, dut(), LEAKY)


def test_figures_coarse_edge_raises():
    waves = synthetic(DELAYS, ENERGIES, CHARGES, LEAKY, x_width=2 * STEP)
    with pytest.raises(IsoCompareError, match="samples"):
        isolo_compare.figures(waves, dut(), LEAKY)


def test_figures_short_wave_raises():
    waves = synthetic(DELAYS, ENERGIES, CHARGES, LEAKY)
    cut = len(waves["time"]) // 2
    with pytest.raises(IsoCompareError, match="outside"):
        isolo_compare.figures({name: values[:cut] for name, values in waves.items()}, dut(), LEAKY)


def test_between_interpolates_both_ends():
    times, values = isolo_compare.between([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 0.5, 2.25)
    assert times == [0.5, 1.0, 2.0, 2.25]
    assert values == pytest.approx([5.0, 10.0, 20.0, 22.5], rel=1e-9, abs=0)


@pytest.mark.parametrize("start, end", [(-0.1, 1.0), (1.0, 3.1), (2.0, 1.0)])
def test_between_outside_raises(start, end):
    with pytest.raises(IsoCompareError):
        isolo_compare.between([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], start, end)


# WAVE FILES AND NGSPICE OUTPUT

@pytest.mark.parametrize("text", ["", "0 1 0 2 0 3\n", "0 1 0 2 0 3 0 4 0 5 0 6 0 x\n"])
def test_garbled_wave_file_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(LsupCompareError):
        isolo_compare.read_waves(path, isolo_compare.WAVES)


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(LsupCompareError):
        isolo_compare.read_waves(tmp_path / "waves.txt", isolo_compare.WAVES)


@pytest.mark.parametrize("text", [
    "static_a0_sleep0 = 1e-12\nstatic_a0_sleep1 = 1e-12\nstatic_a1_sleep0 = 1e-12\n",
    "static_a0_sleep0 = nan\nstatic_a0_sleep1 = 1e-12\nstatic_a1_sleep0 = 1e-12\nstatic_a1_sleep1 = 1e-12\n",
    "Error: no such vector vddl#branch\nstatic_a0_sleep0 = 1e-12\n",
])
def test_garbled_operating_point_output_raises(text):
    names = [isolo_compare.static_name(state) for state in isolo_compare.input_states()]
    with pytest.raises(NgspiceError):
        shifter.parse_values(text, names)


# STAND-IN NETLISTS

STAND_IN = """* stand-in for isolo_x1 with X = A & !SLEEP behind 10 kohm and 1 pF
.subckt isolo_x1 A SLEEP X VDDL VPWR VGND
Bx n VGND v=v(VDDL)*(v(A)>0.9)*(v(SLEEP)<0.25)
Rx n X 10k
Cx X VGND 1p
Ca A VGND 2f
Cs SLEEP VGND 1f
Rl VDDL VGND 1g
Rp VPWR VGND 2g
.ends
"""


@pytest.fixture
def stand_in(tmp_path):
    (tmp_path / f"{CELL}.spice").write_text(STAND_IN)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.temp 25\n")
    return dut(tmp_path, window=200e-9), header


def test_stand_in_through_ngspice(stand_in, tmp_path):
    cell, header = stand_in
    found = isolo_compare.run_bench(cell, header, tmp_path / "bench")
    delay = 10e3 * (1e-12 + isolo_compare.LOAD) * math.log(2)
    for arc in ARCS:
        assert found["arcs"][arc]["delay"] == pytest.approx(delay, rel=0.01, abs=0)
    assert found["arcs"][("A", "rise")]["capacitance"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert found["arcs"][("SLEEP", "fall")]["capacitance"] == pytest.approx(1e-15, rel=1e-3, abs=0)
    for value in found["static"].values():
        assert value == pytest.approx(VDDL ** 2 / 1e9 + VPWR ** 2 / 2e9, rel=1e-3, abs=0)


def test_stand_in_iso_float_deck_line(stand_in):
    cell, _ = stand_in
    assert isolo_compare.instance(cell) == isolo_compare.isolation.INSTANCE


def test_netlist_in_another_port_order_raises(stand_in, tmp_path):
    cell, header = stand_in
    cell.netlist.write_text(STAND_IN.replace("A SLEEP X VDDL", "SLEEP A X VDDL"))
    with pytest.raises(IsoCompareError, match="order"):
        isolo_compare.run_iso_float(cell, header, tmp_path / "iso_float")


def test_netlist_with_an_unwired_pin_raises(stand_in):
    cell, _ = stand_in
    cell.netlist.write_text(STAND_IN.replace("VPWR VGND\n", "VPWR VGND VNOKIT\n", 1))
    with pytest.raises(IsoCompareError, match="VNOKIT"):
        isolo_compare.instance(cell)


def test_netlist_without_the_cell_raises(stand_in):
    cell, _ = stand_in
    cell.netlist.write_text(STAND_IN.replace(".subckt isolo_x1", ".subckt nokit_iso"))
    with pytest.raises(LsupCompareError):
        isolo_compare.instance(cell)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        isolo_compare.instance(dut(tmp_path))


# LIBERTY

LIBERTY = """library ("small") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  voltage_map ("VDDL", 0.5);
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template ("two") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.45, 0.65");
    index_2 ("0.0032, 0.0058");
  }
  cell ("isolo_x1") {
    area : 25.024;
    cell_leakage_power : 0.0035;
    leakage_power () { when : "!A&!SLEEP"; value : 0.002; }
    leakage_power () { when : "!A&SLEEP"; value : 0.003; }
    leakage_power () { when : "A&!SLEEP"; value : 0.004; }
    leakage_power () { when : "A&SLEEP"; value : 0.005; }
    pin ("A") {
      direction : input;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0015;
    }
    pin ("SLEEP") {
      direction : input;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0013;
    }
    pin ("X") {
      direction : output;
      function : "A & !SLEEP";
      related_power_pin : "VDDL";
      timing () {
        related_pin : "A";
        cell_rise ("two") { values ("100, 110", "120, 130"); }
        cell_fall ("two") { values ("200, 210", "220, 230"); }
        rise_transition ("two") { values ("1, 1", "1, 1"); }
        fall_transition ("two") { values ("1, 1", "1, 1"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("two") { values ("0.001, 0.002", "0.003, 0.004"); }
        fall_power ("two") { values ("0.0001, 0.0002", "0.0003, 0.0004"); }
      }
      timing () {
        related_pin : "SLEEP";
        cell_rise ("two") { values ("300, 310", "320, 330"); }
        cell_fall ("two") { values ("400, 410", "420, 430"); }
        rise_transition ("two") { values ("1, 1", "1, 1"); }
        fall_transition ("two") { values ("1, 1", "1, 1"); }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("two") { values ("0.005, 0.006", "0.007, 0.008"); }
        fall_power ("two") { values ("0.0005, 0.0006", "0.0007, 0.0008"); }
      }
    }
  }
}
"""

SLEEP_POWER = """      internal_power () {
        rise_power ("one") { index_1 ("0.45, 0.65"); values ("0.002, 0.004"); }
        fall_power ("one") { index_1 ("0.45, 0.65"); values ("0.006, 0.010"); }
      }
      rise_capacitance : 0.0014;"""


def liberty(tmp_path, text=LIBERTY):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def test_liberty_on_the_nearest_grid_point(tmp_path):
    found = isolo_compare.liberty_figures(liberty(tmp_path), CELL, on_grid=True)
    assert found["point"] == pytest.approx((0.45e-9, 3.2e-15), rel=1e-9, abs=0)
    assert found["delay"][("A", "rise")] == pytest.approx(100e-9, rel=1e-9, abs=0)
    assert found["delay"][("SLEEP", "fall")] == pytest.approx(400e-9, rel=1e-9, abs=0)
    assert found["capacitance"][("SLEEP", "fall")] == pytest.approx(1.3e-15, rel=1e-9, abs=0)
    assert found["leakage"]["A=1,SLEEP=0"] == pytest.approx(4e-12, rel=1e-9, abs=0)
    load = 3.2e-15 * VDDL ** 2 / 2
    assert found["energy"]["A"] == pytest.approx((1e-15 + 0.1e-15) / 2 + load, rel=1e-9, abs=0)
    assert found["energy"]["SLEEP"] == pytest.approx((5e-15 + 0.5e-15) / 2 + load, rel=1e-9, abs=0)


def test_liberty_interpolated_with_input_pin_power(tmp_path):
    found = isolo_compare.liberty_figures(liberty(tmp_path, LIBERTY.replace(
        "      rise_capacitance : 0.0014;", SLEEP_POWER)), CELL, on_grid=False)
    assert found["delay"][("A", "rise")] == pytest.approx(105e-9, rel=1e-9, abs=0)
    load = 3.2e-15 * VDDL ** 2 / 2
    pin_power = (2.5e-15 + 7e-15) / 2
    assert found["energy"]["SLEEP"] == pytest.approx((5.5e-15 + 0.55e-15) / 2 + load + pin_power, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new", [
    ('function : "A & !SLEEP"', 'function : "A & SLEEP"'),
    ('    leakage_power () { when : "A&SLEEP"; value : 0.005; }\n', ""),
    ('cell_fall ("two") { values ("400, 410", "420, 430"); }', ""),
    ('values ("0.001, 0.002", "0.003, 0.004")', 'values ("0.001, 0.002")'),
    ("      rise_capacitance : 0.0014;", SLEEP_POWER.replace('rise_power ("one")', 'fall_power ("one")', 1)),
    ("      rise_capacitance : 0.0014;", SLEEP_POWER.replace('values ("0.002, 0.004")', 'values ("0.002")')),
    ('cell ("isolo_x1")', 'cell ("nokit_iso")'),
])
def test_garbled_liberty_raises(tmp_path, old, new):
    assert old in LIBERTY or old in SLEEP_POWER
    with pytest.raises((IsoCompareError, CompareError)):
        isolo_compare.liberty_figures(liberty(tmp_path, LIBERTY.replace(old, new, 1)), CELL, on_grid=False)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(CompareError):
        isolo_compare.liberty_figures(tmp_path / "none.lib", CELL, on_grid=True)
    assert isinstance(isolo_compare.attempt(isolo_compare.liberty_figures, tmp_path / "none.lib", CELL, True),
                      Missing)


def test_common_point_outside_the_table_raises(tmp_path):
    with pytest.raises(IsoCompareError, match="outside"):
        isolo_compare.liberty_figures(liberty(tmp_path, LIBERTY.replace("0.0032, 0.0058", "0.0040, 0.0058")),
                                      CELL, on_grid=False)


# PICKS

@pytest.mark.parametrize("value, index, share", [(1.0, 0, 0.0), (2.5, 1, 0.5), (4.0, 2, 1.0), (3.0, 2, 0.0)])
def test_bracket(value, index, share):
    assert isolo_compare.bracket((1.0, 2.0, 3.0, 4.0), value, "slew") == (index, pytest.approx(share, rel=1e-9, abs=0))


@pytest.mark.parametrize("axis, nearer", [((0.3, 0.55), 0.55), ((0.45, 0.8), 0.45)])
def test_nearest_grid_point_either_side(tmp_path, axis, nearer):
    text = LIBERTY.replace('index_1 ("0.45, 0.65")', f'index_1 ("{axis[0]:g}, {axis[1]:g}")', 1)
    found = isolo_compare.liberty_figures(liberty(tmp_path, text), CELL, on_grid=True)
    assert found["point"][0] == pytest.approx(nearer * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("ours, theirs", [
    ({"A=0": 1.0, "A=1": 2.0}, {"A=0": 1.1, "A=1": 7.0}),
    ({"A=0": 1.0, "A=1": 7.0}, {"A=0": 1.1, "A=1": 2.0}),
])
def test_widest_gap_in_either_direction(ours, theirs):
    assert isolo_compare.widest_gap(ours, theirs) == "A=1"


@pytest.mark.parametrize("ours", [{"A=0": 0.0, "A=1": 1.0}, {"A=0": math.nan, "A=1": 1.0}, {"A=0": 1.0}])
def test_widest_gap_bad_input_raises(ours):
    with pytest.raises(IsoCompareError):
        isolo_compare.widest_gap(ours, {"A=0": 1.0, "A=1": 1.0})


@pytest.mark.parametrize("first, second", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_slowest_arc_in_either_order(first, second):
    arcs = {("A", "rise"): {"delay": first}, ("SLEEP", "fall"): {"delay": second}}
    assert isolo_compare.slowest(arcs) == (("A", "rise") if first > second else ("SLEEP", "fall"))


def summed_up(our_energy, kit_energy):
    def cell(energy, delays):
        return {"energy": {"A": energy, "SLEEP": energy}, "mean_static": 2e-12,
                "arcs": {arc: {"delay": delay} for arc, delay in zip(ARCS, delays)}}

    kit = isolo_compare.KIT_CELL
    return isolo_compare.summary({
        "bench": {CELL: cell(our_energy, [100e-9, 240e-9, 180e-9, 130e-9]),
                  kit: cell(kit_energy, [0.2e-9, 0.3e-9, 0.4e-9, 0.1e-9])},
        "areas": {CELL: 27.5, kit: 7.5},
        "iso_float": {CELL: {"isolo_x_frac": 1e-6, "isolo_supply_na": 0.006},
                      kit: {"isolo_x_frac": 1e-9, "isolo_supply_na": 0.004}},
    })


def test_summary_in_either_order():
    text = "\n".join(summed_up(1e-15, 15e-15))
    assert "takes 15 times less energy" in text
    assert "SLEEP rising to X falling, takes 240.0 ns, 600 times the slowest arc" in text
    assert "SLEEP falling to X rising at 0.4000 ns" in text
    assert "takes 2.0 times more energy" in "\n".join(summed_up(2e-15, 1e-15))


# CHECK LIMITS

def tabled():
    liberty_figures = {
        "delay": {(pin, edge): value for (pin, edge), value in
                  {("A", "rise"): 100e-9, ("A", "fall"): 120e-9, ("SLEEP", "rise"): 150e-9,
                   ("SLEEP", "fall"): 105e-9}.items()},
        "energy": {"A": 1e-15, "SLEEP": 1.3e-15},
        "capacitance": {arc: 1.5e-15 for arc in ARCS},
        "leakage": dict(STATIC),
    }
    bench = {
        "arcs": {arc: {"output_edge": isolo_compare.output_edge(*arc),
                       "delay": liberty_figures["delay"][(arc[0], isolo_compare.output_edge(*arc))],
                       "capacitance": 1.5e-15} for arc in ARCS},
        "energy": dict(liberty_figures["energy"]),
        "static": dict(STATIC),
    }
    return bench, liberty_figures


def failed(bench, liberty_figures):
    return [check.figure for check in isolo_compare.checks(bench, liberty_figures) if not check.passed]


def test_equal_figures_pass():
    assert failed(*tabled()) == []


@pytest.mark.parametrize("kind, limit", [
    ("delay", isolo_compare.DELAY_PCT),
    ("energy", isolo_compare.ENERGY_PCT),
    ("capacitance", isolo_compare.CAPACITANCE_PCT),
    ("leakage", isolo_compare.LEAKAGE_PCT),
])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_each_check_just_past_its_limit(kind, limit, sign, past):
    bench, liberty_figures = tabled()
    factor = 1 + sign * limit / 100 * (1.001 if past else 0.999)
    if kind == "delay":
        bench["arcs"][("SLEEP", "rise")]["delay"] *= factor
    elif kind == "energy":
        bench["energy"]["SLEEP"] *= factor
    elif kind == "capacitance":
        bench["arcs"][("A", "fall")]["capacitance"] *= factor
    else:
        bench["static"]["A=1,SLEEP=1"] *= factor
    assert len(failed(bench, liberty_figures)) == int(past)


@pytest.mark.parametrize("delay, passes", [(102.4e-9, True), (102.6e-9, False)])
def test_delay_nearer_the_other_edge_fails(delay, passes):
    bench, liberty_figures = tabled()
    liberty_figures["delay"][("A", "fall")] = 105e-9
    bench["arcs"][("A", "fall")]["delay"] = 105e-9
    bench["arcs"][("A", "rise")]["delay"] = delay
    assert (failed(bench, liberty_figures) == []) == passes


@pytest.mark.parametrize("area, passes", [(25.024 * 1.000099, True), (25.024 * 1.000101, False)])
def test_area_just_past_its_limit(area, passes):
    assert isolo_compare.area_check(CELL, area, 25.024).passed == passes


# REPORT

def test_report_says_what_was_not_produced(tmp_path):
    cell = dut(tmp_path)
    kit = replace(isolo_compare.duts(CORNER, cell.netlist, "")[1], source="stand-in")
    reason = "ngspice on bench.sp, exit code 1: singular matrix"
    path = tmp_path / "report.md"
    isolo_compare.write_report(path, {
        "command": "python3 -m characterise.isolo_compare", "commit": "0000000", "tree": ", on a clean tree",
        "corner": CORNER, "duts": [cell, kit], "seconds": 1.0, "jobs": 3,
        "bench": {CELL: Missing(reason), kit.name: Missing(reason)}, "kit_liberty": Missing("no file"),
        "areas": {CELL: Missing("no LEF"), kit.name: 7.5072},
        "iso_float": {CELL: Missing(reason), kit.name: {"isolo_x_frac": 1e-9, "isolo_supply_na": 0.004}},
        "iso_step": 1e-3, "limits": {"isolo_x1_clamp": 0.1, "isolo_x1_float_current": 1.0}, "our_point": None,
        "checks": [], "unchecked": [(f"{CELL} bench against our Liberty", "every figure", reason)],
    })
    text = path.read_text()
    assert text.count("not produced") >= 10 and "not read" in text
    assert f"The bench of {CELL} gave no figures: {reason}" in text
    assert f"The check of {CELL} bench against our Liberty, every figure, could not run: {reason}" in text
    assert "Every check is within its limit" not in text
    assert "| 0 |" not in text and "0.000 " not in text


@pytest.mark.parametrize("point, words", [
    ((0.5e-9, 3.2e-15), ", 0.5 ns and 3.2 fF."),
    ((5e-9, 3.2e-15), ", 5 ns and 3.2 fF. Its input slew differs from the bench's"),
    ((5e-9, 5.8e-15), ", 5 ns and 5.8 fF. Its input slew and load differ from the bench's"),
])
def test_point_words(point, words):
    assert isolo_compare.point_words(point).startswith(words)


def test_spec_limits_without_a_max_raise(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "isolo_x1_clamp"\nmax = 0.1\n')
    with pytest.raises(IsoCompareError, match="isolo_x1_float_current"):
        isolo_compare.spec_limits(path)
