import argparse
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from characterise import compare, isolation, measure, session, shifter
from characterise.compare import Check, CompareError, figure, percent
from characterise.library import LIMITS, ROOT, LibraryError, evaluate, load_corners
from characterise.lsup_compare import LsupCompareError, ports, read_waves
from characterise.ngspice import NgspiceError

CELL = "isolo_x1"
KIT_CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
KIT_SHORT = "lpflow_inputiso0p_1"
CONFIG = "signoff/cells.toml"
FOLDER = ROOT / "build" / "compare_isolo"
LIBERTY = ROOT / "lib" / "dual_tt_025C_1v80_0v50.lib"
LEF = ROOT / "lef" / f"{CELL}.lef"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LIBERTY = KIT_ROOT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_LEF = KIT_ROOT / "lef" / "sky130_fd_sc_hd.lef"
CORNER = "tt"
FUNCTION = "A & !SLEEP"
INPUTS = ("A", "SLEEP")
SPECS = ("isolo_x1_clamp", "isolo_x1_float_current")
JOBS = 3

# COMMON POINT
SLEW = 0.5e-9              # 20 to 80%, the first slew of our table and inside the kit's
LOAD = 3.2e-15             # one inv_lv_x1 input, a load of our table

# BENCH TIMES
# Each input state is held for one window, in which X must settle within 1% of its rail.
# isolo_x1 pulls n1 and X up in subthreshold at 0.5 V, the kit cell within 1 ns.
WINDOWS = {CELL: 4e-6, KIT_CELL: 20e-9}
STEPS_PER_WINDOW = 4000    # largest time step is the window over this

# The input that moves at each step and its new level, from A and SLEEP low. The steps pass
# through every arc of X = A & !SLEEP and every input state.
SEQUENCE = (("A", 1), ("SLEEP", 1), ("SLEEP", 0), ("A", 0), ("SLEEP", 1), ("SLEEP", 0))
WAVES = ("a", "sleep", "x", "iddl", "ipwr", "ia", "isleep")

# The kit's pins tie its wells. VPB goes to VPWR and VNB to VGND, and nothing takes VDDL.
OUR_NETS = {"A": "a", "SLEEP": "sleep", "X": "x", "VDDL": "vddl", "VPWR": "vpwr", "VGND": "0"}
KIT_NETS = {"A": "a", "SLEEP": "sleep", "X": "x", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# LIMITS
DELAY_PCT = 5.0
ENERGY_PCT = 5.0
CAPACITANCE_PCT = 5.0
LEAKAGE_PCT = 5.0
AREA_PCT = 0.01

EDGE_WORDS = {"rise": "rising", "fall": "falling"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
ERRORS = (LsupCompareError, CompareError, measure.MeasureError, NgspiceError, LibraryError, ValueError, OSError)


class IsoCompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: Path
    nets: dict             # port: bench net
    volts: dict            # pin or supply: V
    window: float          # s
    source: str            # where the netlist comes from, for the report


@dataclass(frozen=True)
class Missing:
    reason: str


def duts(corner, netlist, netlist_source, kit_netlist=None):
    ours = {"A": corner.vpwr, "SLEEP": corner.vddl, "X": corner.vddl, "VDDL": corner.vddl, "VPWR": corner.vpwr}
    kit = {"A": corner.vpwr, "SLEEP": corner.vpwr, "X": corner.vpwr, "VDDL": corner.vpwr, "VPWR": corner.vpwr}
    kit_netlist = kit_netlist or ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
    return [
        Dut(CELL, Path(netlist), OUR_NETS, ours, WINDOWS[CELL], netlist_source),
        Dut(KIT_CELL, Path(kit_netlist), KIT_NETS, kit, WINDOWS[KIT_CELL],
            f"extracted by `signoff extract {CONFIG} {KIT_CELL}`"),
    ]


def input_states():
    return [{"A": a, "SLEEP": sleep} for a in (0, 1) for sleep in (0, 1)]


def sequence_states():
    """The input state of each window of the bench, one more than there are steps."""
    state = {pin: 0 for pin in INPUTS}
    found = [dict(state)]
    for pin, level in SEQUENCE:
        state[pin] = level
        found.append(dict(state))
    return found


def output_edge(pin, edge):
    """The edge of X that an edge of pin gives, with the other input at its enabling level."""
    return "rise" if evaluate(FUNCTION, {"A": 1, "SLEEP": 0, pin: int(edge == "rise")}) else "fall"


# DECKS

def instance(dut):
    pins = ports(dut.netlist, dut.name)
    unknown = [pin for pin in pins if pin not in dut.nets]
    if unknown:
        raise IsoCompareError(f"{dut.name} has pins {' '.join(unknown)} that the bench does not wire")
    return f"Xdut {' '.join(dut.nets[pin] for pin in pins)} {dut.name}"


def _pwl(points):
    return "pwl(" + " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in points) + ")"


def source(dut, pin):
    """A straight ramp of the common slew at each step that moves pin."""
    ramp = measure.ramp_time(SLEW)
    volts = dut.volts[pin]
    level = 0
    points = [(0, 0)]
    for index, (moved, new) in enumerate(SEQUENCE):
        if moved != pin:
            continue
        start = (index + 1) * dut.window
        points += [(start, level * volts), (start + ramp, new * volts)]
        level = new
    return _pwl(points)


def common_lines(dut, header):
    return [
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(dut.netlist).resolve()}"',
        f".options gmin={session.GMIN:g} reltol={session.RELTOL:g} trtol={session.TRTOL:g}",
        f"Vddl vddl 0 {dut.volts['VDDL']:.9g}",
        f"Vpwr vpwr 0 {dut.volts['VPWR']:.9g}",
    ]


def bench_deck(dut, header, folder):
    step = dut.window / STEPS_PER_WINDOW
    stop = (len(SEQUENCE) + 1) * dut.window
    return "\n".join([
        f"* {dut.name} through every arc and input state at {CORNER}",
        *common_lines(dut, header),
        f"Va a 0 {source(dut, 'A')}",
        f"Vsleep sleep 0 {source(dut, 'SLEEP')}",
        instance(dut),
        f"Cload x 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        f"wrdata {Path(folder).resolve() / 'waves.txt'} v(a) v(sleep) v(x) i(Vddl) i(Vpwr) i(Va) i(Vsleep)",
        ".endc",
        ".end",
    ]) + "\n"


def static_name(state):
    return f"static_a{state['A']}_sleep{state['SLEEP']}"


def static_deck(dut, header):
    """An operating point in each input state, and the power from VDDL and VPWR there."""
    lines = [
        f"* {dut.name} static power in each input state at {CORNER}",
        *common_lines(dut, header),
        ".param a_level=0 sleep_level=0",
        "Va a 0 {a_level}",
        "Vsleep sleep 0 {sleep_level}",
        instance(dut),
        f"Cload x 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
    ]
    for state in input_states():
        name = static_name(state)
        lines += [
            f"alterparam a_level={state['A'] * dut.volts['A']:.9g}",
            f"alterparam sleep_level={state['SLEEP'] * dut.volts['SLEEP']:.9g}",
            "reset",
            "op",
            f"let {name} = -({dut.volts['VDDL']:.9g} * i(Vddl) + {dut.volts['VPWR']:.9g} * i(Vpwr))",
            f"print {name}",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# FIGURES

def between(times, values, start, end):
    """The samples from start to end, with the wave interpolated at both ends.

    An end within a part in 1e9 past the last sample is taken at it, since ngspice's last time is
    its stop time as printed in the deck.
    """
    if len(times) >= 2 and 0 < end - times[-1] <= 1e-9 * abs(end):
        end = times[-1]
    if len(times) < 2 or not times[0] <= start < end <= times[-1]:
        raise IsoCompareError(f"{start:g} to {end:g} s lies outside the transient")

    def at(moment):
        index = next(index for index, sample in enumerate(times) if sample >= moment)
        if times[index] == moment:
            return values[index]
        share = (moment - times[index - 1]) / (times[index] - times[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    inside = [(sample, value) for sample, value in zip(times, values) if start < sample < end]
    points = [(start, at(start)), *inside, (end, at(end))]
    return [sample for sample, _ in points], [value for _, value in points]


def figures(waves, dut, static):
    """Delay, input capacitance and energy of each arc. static is the power of each input state."""
    times = waves["time"]
    window = dut.window
    x_volts = dut.volts["X"]
    power = [-(dut.volts["VDDL"] * vddl + dut.volts["VPWR"] * vpwr)
             for vddl, vpwr in zip(waves["iddl"], waves["ipwr"])]
    found = sequence_states()

    # SETTLED STATES
    for index, state in enumerate(found):
        end = (index + 1) * window
        level = evaluate(FUNCTION, state) * x_volts
        x_end = between(times, waves["x"], end - window / 2, end)[1][-1]
        if abs(x_end - level) > measure.SETTLE_FRACTION * x_volts:
            raise IsoCompareError(f"{dut.name}: X is {x_end:.4g} V at the end of window {index}, "
                                  f"not within {measure.SETTLE_FRACTION:.0%} of {level:g} V")

    # ARCS
    arcs = {}
    for index, (pin, level) in enumerate(SEQUENCE):
        before, after = found[index], found[index + 1]
        if evaluate(FUNCTION, before) == evaluate(FUNCTION, after):
            continue
        start = (index + 1) * window
        end = start + window
        edge = "rise" if level else "fall"
        out_edge = "rise" if evaluate(FUNCTION, after) else "fall"
        span, x = between(times, waves["x"], start, end)
        wave = between(times, waves[pin.lower()], start, end)[1]
        measure.check_settled(x, x_volts, out_edge, f"{dut.name} X")
        measure.check_settled(wave, dut.volts[pin], edge, f"{dut.name} {pin}")
        if measure.edge_points(span, x, x_volts, out_edge) < session.EDGE_POINTS:
            raise IsoCompareError(f"{dut.name}: fewer than {session.EDGE_POINTS} samples on the X edge after "
                                  f"{pin} {EDGE_WORDS[edge]}, so the bench step is too coarse")
        middle = measure.level(dut.volts[pin], measure.Thresholds().delay_pct)
        switch = measure.crossing(span, wave, middle, edge)
        supplied = measure.integral(*between(times, power, start, end))
        leaked = (static[session.state_key(before)] * (switch - start)
                  + static[session.state_key(after)] * (end - switch))
        charge = -measure.integral(*between(times, waves["i" + pin.lower()], start, end))
        arcs[(pin, edge)] = {
            "output_edge": out_edge,
            "delay": measure.delay(span, wave, x, dut.volts[pin], x_volts, edge, out_edge),
            "energy": supplied - leaked,
            "capacitance": abs(charge) / dut.volts[pin],
        }
    expected = sorted((pin, edge) for pin in INPUTS for edge in measure.EDGES)
    if sorted(arcs) != expected:
        raise IsoCompareError(f"the bench sequence switches X on {sorted(arcs)}, not on {expected}")
    energy = {pin: (arcs[(pin, "rise")]["energy"] + arcs[(pin, "fall")]["energy"]) / 2 for pin in INPUTS}
    return {"arcs": arcs, "energy": energy, "static": dict(static),
            "mean_static": sum(static.values()) / len(static)}


# RUNS

def run_static(dut, header, folder):
    names = [static_name(state) for state in input_states()]
    values = shifter.simulate(static_deck(dut, header), folder, "static", names)
    return {session.state_key(state): values[static_name(state)] for state in input_states()}


def run_bench(dut, header, folder):
    folder = Path(folder).resolve()
    static = run_static(dut, header, folder / "static")
    (folder / "waves.txt").unlink(missing_ok=True)
    shifter.run_ngspice(bench_deck(dut, header, folder), folder, "bench")
    return figures(read_waves(folder / "waves.txt", WAVES), dut, static)


def run_iso_float(dut, header, folder):
    """The sign-off deck as it stands for isolo_x1, and with the kit cell's line in its place."""
    line = instance(dut)
    if dut.name == CELL:
        if line != isolation.INSTANCE:
            raise IsoCompareError(f"{dut.netlist}: {CELL} has ports in another order than the iso_float deck")
        line = None
    return isolation.iso_float(header, dut.netlist, folder, instance=line)


def attempt(function, *arguments):
    """The result of function, or Missing with the reason it failed."""
    try:
        return function(*arguments)
    except (IsoCompareError, *ERRORS) as error:
        return Missing(str(error))


# LIBERTY

def bracket(axis, value, name):
    """The index of the grid point at or below value, kept below the last, and the share of the way to the next."""
    if len(axis) < 2 or not axis[0] <= value <= axis[-1]:
        shown = ", ".join(f"{point:.4g}" for point in axis)
        raise IsoCompareError(f"{name} {value:.4g} lies outside the table axis {shown}")
    index = min(max(index for index, point in enumerate(axis) if point <= value), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(table, slew, load):
    """Bilinear interpolation inside a Liberty table, as a timer reads it."""
    row, down = bracket(table.slews, slew, "slew")
    column, across = bracket(table.loads, load, "load")
    values = table.values
    top = values[row][column] * (1 - across) + values[row][column + 1] * across
    bottom = values[row + 1][column] * (1 - across) + values[row + 1][column + 1] * across
    return top * (1 - down) + bottom * down


def input_energy(arc, slew):
    """The internal_power of the input pin at slew, averaged over its two edges. Our Liberty gives none."""
    if not arc.input_power:
        return 0.0
    if set(arc.input_power) != {"rise_power", "fall_power"}:
        raise IsoCompareError(f"{arc.name}: the input pin has {' and '.join(sorted(arc.input_power))} alone")
    found = []
    for slews, values in arc.input_power.values():
        index, share = bracket(slews, slew, "slew")
        found.append(values[index] * (1 - share) + values[index + 1] * share)
    return sum(found) / 2


def liberty_figures(path, cell, on_grid):
    """Delay, capacitance and energy of each input, and the leakage, at the common point.

    on_grid takes the table's grid point nearest the common point instead.
    """
    found = {"delay": {}, "capacitance": {}, "energy": {}}
    for pin in INPUTS:
        arc = compare.read_liberty(path, cell, pin=pin, output="X", inputs=list(INPUTS))
        if any(evaluate(arc.function, state) != evaluate(FUNCTION, state) for state in input_states()):
            raise IsoCompareError(f"{path} {cell}: X = {arc.function} is not X = {FUNCTION}")
        first = arc.tables["cell_rise"]
        point = (SLEW, LOAD)
        if on_grid:
            point = (first.slews[compare.nearest(first.slews, SLEW)], first.loads[compare.nearest(first.loads, LOAD)])
        tables = {name: interpolate(table, *point) for name, table in arc.tables.items()}
        for edge in measure.EDGES:
            found["delay"][(pin, edge)] = tables[f"cell_{edge}"]
            found["capacitance"][(pin, edge)] = arc.capacitance[edge]
        found["energy"][pin] = (compare.transition_energy(tables["rise_power"], tables["fall_power"], point[1],
                                                          arc.volts) + input_energy(arc, point[0]))
        found.update(area=arc.area, leakage=arc.leakage, mean_leakage=arc.mean_leakage, volts=arc.volts,
                     supply=arc.supply, point=point)
    return found


def lef_area(path, cell):
    width, height = compare.lef_size(path, cell)
    return width * height


def spec_limits(path=LIMITS):
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except tomllib.TOMLDecodeError as error:
        raise IsoCompareError(f"{path}: {error}") from None
    missing = [name for name in SPECS if "max" not in rows.get(name, {})]
    if missing:
        raise IsoCompareError(f"{path} gives no max for {', '.join(missing)}")
    return {name: float(rows[name]["max"]) for name in SPECS}


# SUMMARY

def slowest(arcs):
    """The arc with the largest delay. A tie goes to the first in sorted order."""
    if not arcs:
        raise IsoCompareError("no arcs to pick the slowest from")
    return max(sorted(arcs), key=lambda arc: arcs[arc]["delay"])


def summary(c):
    """Bullets drawn from the figures of both cells, or the reason there are none."""
    bench, areas, iso_float = c["bench"], c["areas"], c["iso_float"]
    missing = [item.reason for item in (*bench.values(), *areas.values(), *iso_float.values())
               if isinstance(item, Missing)]
    if missing:
        return [f"The cells are not summed up, because a figure is missing: {missing[0]}"]
    ours, kit = bench[CELL], bench[KIT_CELL]
    our_arc, kit_arc = slowest(ours["arcs"]), slowest(kit["arcs"])
    lines = []
    for pin in INPUTS:
        ratio = kit["energy"][pin] / ours["energy"][pin]
        words = f"{ratio:.0f} times less" if ratio >= 1 else f"{1 / ratio:.1f} times more"
        lines.append(f"- Through {pin}, {CELL} takes {words} energy per transition than {KIT_SHORT} "
                     f"({figure(ours['energy'][pin] * 1e15)} fJ against {figure(kit['energy'][pin] * 1e15)} fJ).")
    our_delay, kit_delay = ours["arcs"][our_arc]["delay"], kit["arcs"][kit_arc]["delay"]
    lines += [
        f"- Its slowest arc, {arc_words(*our_arc)}, takes {figure(our_delay * 1e9)} ns, "
        f"{our_delay / kit_delay:.0f} times the slowest arc of {KIT_SHORT}, {arc_words(*kit_arc)} at "
        f"{figure(kit_delay * 1e9)} ns.",
        f"- It leaks {figure(ours['mean_static'] * 1e12)} pW on average over the four states, against "
        f"{figure(kit['mean_static'] * 1e12)} pW for {KIT_SHORT}.",
        f"- It takes {areas[CELL] / areas[KIT_CELL]:.1f} times the area of {KIT_SHORT}.",
        f"- With SLEEP asserted and A anywhere from 0 V to VPWR, X of {CELL} rises to at most "
        f"{figure(iso_float[CELL]['isolo_x_frac'], 2)} of VDDL and the cell draws at most "
        f"{figure(iso_float[CELL]['isolo_supply_na'] * 1e3, 2)} pA.",
    ]
    return lines


# CHECKS

def checks(bench, liberty):
    """The bench figures of isolo_x1 against our Liberty. A delay must also lie nearer the same edge."""
    group = f"{CELL} bench against our Liberty"
    found = []
    for pin in INPUTS:
        for edge in measure.EDGES:
            out_edge = bench["arcs"][(pin, edge)]["output_edge"]
            found.append(Check(group, f"delay, {arc_words(pin, edge)}", "ns", 1e9,
                               bench["arcs"][(pin, edge)]["delay"], liberty["delay"][(pin, out_edge)],
                               -DELAY_PCT, DELAY_PCT, liberty["delay"][(pin, OPPOSITE[out_edge])]))
    for pin in INPUTS:
        found.append(Check(group, f"energy per transition, {pin} to X", "fJ", 1e15, bench["energy"][pin],
                           liberty["energy"][pin], -ENERGY_PCT, ENERGY_PCT))
    for pin in INPUTS:
        for edge in measure.EDGES:
            found.append(Check(group, f"input capacitance, {pin} {EDGE_WORDS[edge]}", "fF", 1e15,
                               bench["arcs"][(pin, edge)]["capacitance"], liberty["capacitance"][(pin, edge)],
                               -CAPACITANCE_PCT, CAPACITANCE_PCT))
    for state in input_states():
        key = session.state_key(state)
        found.append(Check(group, f"leakage, {state_words(state)}", "pW", 1e12, bench["static"][key],
                           liberty["leakage"][key], -LEAKAGE_PCT, LEAKAGE_PCT))
    return found


def area_check(name, liberty_area, lef):
    return Check(f"{name}, Liberty against LEF", "area", "um2", 1.0, liberty_area, lef, -AREA_PCT, AREA_PCT)


def widest_gap(ours, theirs):
    """The input state in which two sets of leakage figures differ by the largest factor."""
    if sorted(ours) != sorted(theirs):
        raise IsoCompareError(f"leakage states {sorted(ours)} against {sorted(theirs)}")
    for value in (*ours.values(), *theirs.values()):
        if not math.isfinite(value) or value <= 0:
            raise IsoCompareError(f"leakage {value} W is not a positive number")
    return max(sorted(ours), key=lambda key: max(ours[key] / theirs[key], theirs[key] / ours[key]))


def arc_words(pin, edge):
    return f"{pin} {EDGE_WORDS[edge]} to X {EDGE_WORDS[output_edge(pin, edge)]}"


def state_words(state):
    return " and ".join(f"{pin} {'high' if state[pin] else 'low'}" for pin in INPUTS)


def point_words(point):
    """The grid point of the checks, and what its offset from the common point adds to each difference."""
    if point is None:
        return "."
    words = f", {compare.short(point[0] * 1e9)} ns and {compare.short(point[1] * 1e15)} fF."
    offsets = [name for name, value, common in (("input slew", point[0], SLEW), ("load", point[1], LOAD))
               if abs(value - common) > 1e-6 * common]
    if offsets:
        words += (f" Its {' and '.join(offsets)} {'differ' if len(offsets) > 1 else 'differs'} from the bench's, so "
                  "each difference also holds the effect of that offset.")
    return words


def limit_words(check):
    words = f"within {check.high_pct:g}%"
    return words + ", nearer the same edge" if check.other is not None else words


# REPORT

def write_report(path, c):
    corner = c["corner"]
    ours, kit = c["duts"]
    names = [ours.name, kit.name]
    bench, kit_liberty = c["bench"], c["kit_liberty"]
    point = f"{figure(SLEW * 1e9, 1)} ns and {figure(LOAD * 1e15, 2)} fF"
    lines = [
        f"# {CELL} beside {KIT_CELL}",
        "",
        f"{CELL} is the isolation cell of our low side. It gives X = {FUNCTION} on VDDL = {corner.vddl:g} V and "
        f"holds X low while SLEEP is high. A arrives at VPWR levels, 0 to {corner.vpwr:g} V, and SLEEP and X are "
        f"at VDDL levels. We set it beside the kit's {KIT_CELL}, which gives the same function with every pin on "
        f"VPWR = {corner.vpwr:g} V and VPB and VNB tied to VPWR and VGND. Each cell runs on its own supply at "
        f"{corner.name} and {corner.temp:g} C on the netlist listed below, with the same load of "
        f"{figure(LOAD * 1e15, 2)} fF at X, which is one inv_lv_x1 input, and the same input edges, straight "
        f"ramps of {figure(SLEW * 1e9, 1)} ns from 20% to 80% on both inputs. That slew lies inside the kit's "
        "tables.",
        "",
        "One transient per cell steps A and SLEEP through the four arcs of X and all four input states, holding "
        f"each state for {figure(WINDOWS[CELL] * 1e6, 1)} us on {CELL} and {figure(WINDOWS[KIT_CELL] * 1e9, 2)} ns "
        "on the kit cell. X must settle within 1% of its rail in every window. The sources of A and SLEEP are "
        "ideal, and the energy they deliver is counted for neither cell.",
        "",
        f"This note was written by `{c['command']}` at commit {c['commit']}{c['tree']}. The run took "
        f"{c['seconds']:.0f} s with at most {c['jobs']} ngspice runs at a time, each on one thread.",
        "",
        "| Cell | Netlist |",
        "|---|---|",
        *[f"| {dut.name} | {dut.source} |" for dut in c["duts"]],
        "",
        "## Results",
        "",
        f"| Figure at {point} | {CELL} | {KIT_SHORT} | {KIT_SHORT}, kit Liberty |",
        "|---|---|---|---|",
    ]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    def simulated(pick, scale):
        return ["not produced" if isinstance(bench[name], Missing) else figure(pick(bench[name]) * scale)
                for name in names]

    def tabled(pick, scale):
        return "not read" if isinstance(kit_liberty, Missing) else figure(pick(kit_liberty) * scale)

    row("Supply of X (V)", [f"{ours.volts['X']:g} on VDDL", f"{kit.volts['X']:g} on VPWR",
                            "not read" if isinstance(kit_liberty, Missing)
                            else f"{kit_liberty['volts']:g} on {kit_liberty['supply']}"])
    row("Area (um2)", ["not read" if isinstance(c["areas"][name], Missing) else figure(c["areas"][name])
                       for name in names] + [tabled(lambda found: found["area"], 1)])
    for pin in INPUTS:
        for edge in measure.EDGES:
            out_edge = output_edge(pin, edge)
            row(f"Delay, {arc_words(pin, edge)} (ns)",
                simulated(lambda found: found["arcs"][(pin, edge)]["delay"], 1e9)
                + [tabled(lambda found: found["delay"][(pin, out_edge)], 1e9)])
    for pin in INPUTS:
        for edge in measure.EDGES:
            row(f"Input capacitance of {pin}, {EDGE_WORDS[edge]} (fF)",
                simulated(lambda found: found["arcs"][(pin, edge)]["capacitance"], 1e15)
                + [tabled(lambda found: found["capacitance"][(pin, edge)], 1e15)])
    for state in input_states():
        key = session.state_key(state)
        row(f"Leakage, {state_words(state)} (pW)", simulated(lambda found: found["static"][key], 1e12)
            + [tabled(lambda found: found["leakage"][key], 1e12)])
    row("Leakage, mean of the four states (pW)", simulated(lambda found: found["mean_static"], 1e12)
        + [tabled(lambda found: found["mean_leakage"], 1e12)])
    for pin in INPUTS:
        row(f"Energy per transition, {pin} to X (fJ)", simulated(lambda found: found["energy"][pin], 1e15)
            + [tabled(lambda found: found["energy"][pin], 1e15)])
    lines += [
        "",
        "Delay runs from the input at 50% of its own swing to X at 50% of its supply. Input capacitance is the "
        "charge drawn through the input over one edge, divided by its swing. Leakage is the power from VDDL and "
        "VPWR at an operating point in each state, in a deck with the same netlist and its inputs held, as our "
        f"characteriser takes it, and our runs use gmin = {session.GMIN:g} S. Energy per transition is the supply "
        "energy of one rising and one falling edge of X through that input, averaged, less the leakage over each "
        "window and with the charge of the load included. In Liberty terms it is (rise_power + fall_power)/2 + "
        f"C V2/2. The kit's Liberty figures are interpolated linearly in slew and load at {point}. The kit's "
        "Liberty also gives internal_power on each input pin, and its mean over both edges of the pin is added "
        "to the energy from the tables of X.",
    ]
    if not isinstance(bench[KIT_CELL], Missing) and not isinstance(kit_liberty, Missing):
        key = widest_gap(bench[KIT_CELL]["static"], kit_liberty["leakage"])
        state = dict((pin, int(level)) for pin, level in (item.split("=") for item in key.split(",")))
        lines += [
            "",
            f"Our leakage of the kit cell and the kit's Liberty lie furthest apart with {state_words(state)}, "
            f"{figure(bench[KIT_CELL]['static'][key] * 1e12)} pW against {figure(kit_liberty['leakage'][key] * 1e12)} "
            "pW. We did not look into the gap.",
        ]
    for name in names:
        if isinstance(bench[name], Missing):
            lines += ["", f"The bench of {name} gave no figures: {bench[name].reason}"]
        if isinstance(c["areas"][name], Missing):
            lines += ["", f"The LEF area of {name} could not be read: {c['areas'][name].reason}"]
    if isinstance(kit_liberty, Missing):
        lines += ["", f"The kit's Liberty could not be read: {kit_liberty.reason}"]

    # ISO_FLOAT
    limits = c["limits"]
    lines += [
        "",
        "## A swept with SLEEP asserted",
        "",
        f"The sign-off iso_float bench holds SLEEP at VDDL and sweeps A from 0 V to VPWR in steps of "
        f"{figure(c['iso_step'] * 1e3, 1)} mV. It gives the worst X as a fraction of VDDL and the largest current "
        f"drawn from VDDL and VPWR together. The kit cell takes the place of {CELL} in the same deck with VDDL at "
        f"{corner.vpwr:g} V, so that SLEEP is asserted at its own level and its fraction is of {corner.vpwr:g} V. "
        f"The limits are those of {CELL}.",
        "",
        f"| Figure | {CELL} | {KIT_SHORT} | Limit of {CELL} |",
        "|---|---|---|---|",
    ]
    for name, label, spec in (("isolo_x_frac", "Worst X, of the cell's own supply", "isolo_x1_clamp"),
                              ("isolo_supply_na", "Largest supply current (nA)", "isolo_x1_float_current")):
        found = [c["iso_float"][cell] for cell in names]
        row(label, ["not produced" if isinstance(item, Missing) else figure(item[name]) for item in found]
            + [f"at most {limits[spec]:g}"])
    for name in names:
        if isinstance(c["iso_float"][name], Missing):
            lines += ["", f"The iso_float bench of {name} gave no figures: {c['iso_float'][name].reason}"]

    lines += ["", "## What the comparison shows", "", *summary(c)]

    # CHECKS
    lines += [
        "",
        "## Checks",
        "",
        f"The iso_float figures of {CELL} are simulated again by signoff, and those of the kit cell come from the "
        f"same deck. The other figures of {CELL} are held against our Liberty at its grid point nearest the common "
        f"point{point_words(c['our_point'])} Our characteriser wrote that Liberty from a transient of its own for "
        "each arc and an operating point for each state, so the check catches an edge read the wrong way round, "
        "a factor lost in the energy or the charge, and a window that ends before the cell has settled. Each "
        "delay must also lie nearer the Liberty's delay of the same X edge than that of the other edge. The area "
        "in each Liberty is held against the LEF width times height.",
        "",
        "| Check | Figure | This bench | Second method | Difference | Limit |",
        "|---|---|---|---|---|---|",
    ]
    group = None
    for check in c["checks"]:
        label = check.group if check.group != group else ""
        group = check.group
        lines.append(f"| {label} | {check.figure} ({check.unit}) | {figure(check.first * check.scale, 5)} | "
                     f"{figure(check.second * check.scale, 5)} | {percent(check.difference)} | "
                     f"{limit_words(check)} |")
    for group, what, _ in c["unchecked"]:
        lines.append(f"| {group} | {what} | not run | not run | | |")
    failed = [f"{check.group}, {check.figure}" for check in c["checks"] if not check.passed]
    lines.append("")
    if failed:
        lines.append("These checks are outside their limits: " + "; ".join(failed) + ".")
    for group, what, reason in c["unchecked"]:
        lines.append(f"The check of {group}, {what}, could not run: {reason.rstrip('.')}.")
    if not failed and not c["unchecked"]:
        lines.append("Every check is within its limit.")

    lines += ["", "## Not compared",
        "",
        f"- Corners other than {corner.name}, and the trend over slew and load.",
        "- The energy of an A edge while SLEEP is high, and of a SLEEP edge while A is low.",
        "- Output slew, noise margins and device mismatch.",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def extract(cells):
    done = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise IsoCompareError(f"signoff extract exit code {done.returncode}: {(done.stdout + done.stderr).strip()}")


def tree_words(changed):
    if not changed:
        return ", on a clean tree"
    listed = changed[0] if len(changed) == 1 else f"{', '.join(changed[:-1])} and {changed[-1]}"
    return f", with uncommitted changes to {listed}"


def run(args, command, started):
    """Every simulation and check, and the report. Returns the failures."""
    corner = {corner.name: corner for corner in load_corners()}[CORNER]
    folder = args.folder.resolve()
    extracted = ROOT / "build" / "extracted"
    if args.netlist:
        extract([KIT_CELL])
        netlist = args.netlist.resolve()
        shown = netlist.relative_to(ROOT) if ROOT in netlist.parents else netlist
        netlist_source = f"`{shown}` as it stood"
    else:
        extract([CELL, KIT_CELL])
        netlist = extracted / f"{CELL}.spice"
        netlist_source = f"extracted by `signoff extract {CONFIG} {CELL}`"

    # Copies keep these runs apart from anything that rewrites build/extracted meanwhile.
    copies = {}
    for name, source in ((CELL, netlist), (KIT_CELL, extracted / f"{KIT_CELL}.spice")):
        copies[name] = folder / name / f"{name}.spice"
        copies[name].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, copies[name])
    found = duts(corner, copies[CELL], netlist_source, copies[KIT_CELL])
    headers = {CELL: shifter.corner_header(CORNER, folder / CELL)[1],
               KIT_CELL: shifter.corner_header(CORNER, folder / KIT_CELL, vddl=corner.vpwr)[1]}

    # SIMULATIONS
    jobs = {}
    for dut in found:
        jobs[("bench", dut.name)] = (run_bench, dut, headers[dut.name], folder / dut.name / "bench")
        jobs[("iso_float", dut.name)] = (run_iso_float, dut, headers[dut.name], folder / dut.name / "iso_float")
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(attempt, *job) for key, job in jobs.items()}
    results = {key: future.result() for key, future in futures.items()}
    bench = {dut.name: results[("bench", dut.name)] for dut in found}
    iso_float = {dut.name: results[("iso_float", dut.name)] for dut in found}

    # VIEWS
    ours_liberty = attempt(liberty_figures, args.liberty, CELL, True)
    kit_liberty = attempt(liberty_figures, KIT_LIBERTY, KIT_CELL, False)
    areas = {CELL: attempt(lef_area, args.lef, CELL), KIT_CELL: attempt(lef_area, KIT_LEF, KIT_CELL)}

    # CHECKS
    found_checks, unchecked = [], []
    group = f"{CELL} bench against our Liberty"
    if isinstance(bench[CELL], Missing):
        unchecked.append((group, "every figure", bench[CELL].reason))
    elif isinstance(ours_liberty, Missing):
        unchecked.append((group, "every figure", ours_liberty.reason))
    else:
        found_checks += checks(bench[CELL], ours_liberty)
    for name, liberty_found in ((CELL, ours_liberty), (KIT_CELL, kit_liberty)):
        missing = [item for item in (liberty_found, areas[name]) if isinstance(item, Missing)]
        if missing:
            unchecked.append((f"{name}, Liberty against LEF", "area", missing[0].reason))
        else:
            found_checks.append(area_check(name, liberty_found["area"], areas[name]))

    commit, changed = compare.git_state(args.report)
    our_point = None if isinstance(ours_liberty, Missing) else ours_liberty["point"]
    args.report.parent.mkdir(parents=True, exist_ok=True)
    write_report(args.report.resolve(), {
        "command": command, "commit": commit, "tree": tree_words(changed), "corner": corner, "duts": found,
        "seconds": time.monotonic() - started, "jobs": args.jobs, "bench": bench, "kit_liberty": kit_liberty,
        "areas": areas, "iso_float": iso_float, "iso_step": isolation.sweep_step(isolation.ISO_FLOAT.read_text()),
        "limits": spec_limits(), "our_point": our_point, "checks": found_checks, "unchecked": unchecked,
    })

    failures = [f"{check.group}, {check.figure}: {check.difference:+.2f}% is outside its limit"
                for check in found_checks if not check.passed]
    failures += [f"{group}, {what}: not run, {reason}" for group, what, reason in unchecked]
    for kind, results_of_kind in (("bench", bench), ("iso_float", iso_float)):
        failures += [f"{kind} of {name}: {item.reason}" for name, item in results_of_kind.items()
                     if isinstance(item, Missing)]
    if isinstance(kit_liberty, Missing):
        failures.append(f"kit Liberty: {kit_liberty.reason}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.isolo_compare",
                                     description=f"Compare {CELL} with {KIT_CELL} at {CORNER}.")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / f"{CELL}.md")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--netlist", type=Path, help=f"a netlist of {CELL} taken as it is, instead of extracting it")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help=f"our Liberty that holds {CELL}")
    parser.add_argument("--lef", type=Path, default=LEF)
    parser.add_argument("--jobs", type=int, default=min(JOBS, len(os.sched_getaffinity(0))))
    arguments = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(arguments)
    if not 1 <= args.jobs <= JOBS:
        parser.error(f"--jobs must lie from 1 to {JOBS}")
    command = " ".join(["python3 -m characterise.isolo_compare", shlex.join(arguments)]).strip()
    try:
        failures = run(args, command, time.monotonic())
    except (IsoCompareError, *ERRORS) as error:
        print(f"isolo_compare: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    for failure in failures:
        print(f"isolo_compare: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
