import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from characterise import liberty, measure, session
from characterise.library import CELLS, ROOT, LibraryError, evaluate, load_cells, load_corners
from characterise.ngspice import NgspiceError, Session

CELL = "inv_lv_x1"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
WRAPPER = "inv_1_wrap"
CORNER = "tt"
CONFIG = "signoff/cells.toml"
OUT = "build/compare"

# COMMON POINT
SLEW_NS = 5.0
LOAD_FF = 3.2

# Index 2 of the kit's tables is 0.0531 ns and 3.565 fF. That load lies just
# above the common 3.2 fF, so one 2 by 2 table of inv_1 holds both points.
KIT_SLEW_INDEX = 2
KIT_LOAD_INDEX = 2

# LIMITS
SAME_PCT = 0.01            # a simulation against the Liberty it wrote, seven digits
CYCLE_PCT = 3.0
AREA_PCT = 0.01
KIT_FACTOR = 1.5
KIT_LIMITS = ((1 / KIT_FACTOR - 1) * 100, (KIT_FACTOR - 1) * 100)

# The kit's pins tie its wells. VPB goes to VPWR and VNB to VGND, and VDDL is left open.
KIT_NETS = {"A": "A", "Y": "Y", "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR", "VNB": "VGND"}

EDGE_WORDS = {"rise": "rising", "fall": "falling"}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT = re.compile(r"^([0-9.eE+-]+)([fpnumk]?)(s|v|w|f)$", re.I)


class CompareError(RuntimeError):
    pass


# LIBERTY

@dataclass(frozen=True)
class Table:
    slews: tuple           # s
    loads: tuple           # F
    values: tuple          # SI, one row per slew

    def at(self, slew, load):
        return self.values[position(self.slews, slew)][position(self.loads, load)]


@dataclass(frozen=True)
class LibertyCell:
    name: str
    area: float            # um2
    function: str
    supply: str
    volts: float
    leakage: dict          # W per input state
    mean_leakage: float
    capacitance: dict      # F per input edge
    tables: dict
    input_power: dict = field(default_factory=dict)    # internal_power of the input pin: (slews, J)


def position(axis, value):
    """Index of value on a table axis, which it must hit within a relative 1e-5."""
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-5 * abs(value):
            return index
    raise CompareError(f"{value:.6g} is no grid point of {', '.join(f'{point:.6g}' for point in axis)}")


def nearest(axis, value):
    return min(range(len(axis)), key=lambda index: abs(axis[index] - value))


def _scale(text, kind):
    found = UNIT.match(str(text).strip().strip('"').replace(" ", ""))
    if not found or found[3].lower() != kind:
        raise CompareError(f"unit {text!r} is not a unit of {kind}")
    return float(found[1]) * PREFIXES[found[2].lower()]


def _cell_text(text, cell, path):
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not start:
        raise CompareError(f"{path} holds no cell {cell}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():index + 1]
    raise CompareError(f"{path}: cell {cell} is not closed")


def _attribute(group, name, where):
    try:
        value = group[name]
    except (KeyError, IndexError):
        value = None
    if value is None:
        raise CompareError(f"{where} has no {name}")
    return value


def _word(value):
    return str(value).strip().strip('"')


def _floats(value):
    text = value[0] if isinstance(value, list) else value
    return [float(word) for word in _word(text).replace(",", " ").split()]


def _state(when, inputs, where):
    state = {}
    for term in _word(when).replace(" ", "").split("&"):
        pin = term.lstrip("!")
        if pin not in inputs or pin in state:
            raise CompareError(f"{where}: leakage state {when} is not one value per input")
        state[pin] = 0 if term.startswith("!") else 1
    if set(state) != set(inputs):
        raise CompareError(f"{where}: leakage state {when} does not name every input")
    return session.state_key(state)


def _template_of(table, templates, where):
    """The table itself where it holds its index, else the template that it names."""
    if table["index_1"] is not None:
        return table
    name = _word(table.args[0]) if table.args else ""
    if name not in templates:
        raise CompareError(f"{where} {table.group_name}: no template {name!r}")
    return templates[name]


def read_liberty(path, cell, pin="A", output="Y", inputs=None):
    """The figures of one arc of a cell, in SI units. inputs names every input of the cell, pin alone by default."""
    try:
        return _read_liberty(path, cell, pin, output, inputs or [pin])
    except (ValueError, TypeError) as error:
        raise CompareError(f"{path} {cell}: {error}") from None


def _read_liberty(path, cell, pin, output, inputs):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    if not first:
        raise CompareError(f"{path} holds no cell")

    # Only the header and the one cell are parsed, since the kit's file runs to 13 MB.
    try:
        library = parse_liberty(text[:first.start()] + _cell_text(text, cell, path) + "\n}\n")
    except CompareError:
        raise
    except Exception as error:
        raise CompareError(f"{path} does not parse: {error}") from None
    where = f"{path} {cell}"

    # UNITS
    time = _scale(_attribute(library, "time_unit", path), "s")
    load_unit = _attribute(library, "capacitive_load_unit", path)
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise CompareError(f"{path}: capacitive_load_unit is {load_unit!r}")
    farad = float(load_unit[0]) * _scale(f"1{_word(load_unit[1])}", "f")
    watt = _scale(_attribute(library, "leakage_power_unit", path), "w")
    volt = _scale(_attribute(library, "voltage_unit", path), "v")
    joule = volt * farad

    thresholds = measure.Thresholds()
    expected = {"input_threshold_pct_rise": thresholds.delay_pct, "output_threshold_pct_fall": thresholds.delay_pct,
                "slew_lower_threshold_pct_rise": thresholds.slew_lower_pct,
                "slew_upper_threshold_pct_fall": thresholds.slew_upper_pct}
    for name, value in expected.items():
        if float(_attribute(library, name, path)) != value:
            raise CompareError(f"{path}: {name} is not {value:g}, so its tables measure something else")
    maps = {_word(item.value[0]): float(item.value[1]) * volt for item in library.attributes
            if item.name == "voltage_map"}

    # CELL
    found = library.get_groups("cell")
    if len(found) != 1:
        raise CompareError(f"{where} was not found once")
    found = found[0]
    pins = {_word(group.args[0]): group for group in found.get_groups("pin")}
    if pin not in pins or output not in pins:
        raise CompareError(f"{where} lacks pin {pin} or {output}")
    supply = _word(_attribute(pins[output], "related_power_pin", where))
    if supply in maps:
        volts = maps[supply]
    else:
        volts = float(_attribute(library, "nom_voltage", path)) * volt

    # LEAKAGE
    leakage = {}
    for group in found.get_groups("leakage_power"):
        leakage[_state(_attribute(group, "when", where), inputs, where)] = \
            float(_attribute(group, "value", where)) * watt
    if len(leakage) != 2 ** len(inputs):
        raise CompareError(f"{where} has {len(leakage)} leakage states, not {2 ** len(inputs)}")

    # TABLES
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            templates.setdefault(_word(group.args[0]), group)
    groups = [group for group in pins[output].get_groups("timing")
              if _word(_attribute(group, "related_pin", where)) == pin]
    groups += [group for group in pins[output].get_groups("internal_power")
               if _word(_attribute(group, "related_pin", where)) == pin]
    tables = {}
    for group in groups:
        for table in group.groups:
            if table.group_name not in FIGURES:
                continue
            source = _template_of(table, templates, where)
            slews = [value * time for value in _floats(_attribute(source, "index_1", where))]
            loads = [value * farad for value in _floats(_attribute(source, "index_2", where))]
            scale = joule if table.group_name.endswith("_power") else time
            rows = table.get_array("values")
            if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                raise CompareError(f"{where} {table.group_name} is not {len(slews)} by {len(loads)}")
            tables[table.group_name] = Table(tuple(slews), tuple(loads),
                                             tuple(tuple(float(value) * scale for value in row) for row in rows))
    missing = [name for name in FIGURES if name not in tables]
    if missing:
        raise CompareError(f"{where} {pin} to {output} lacks {', '.join(missing)}")

    capacitance = {edge: float(_attribute(pins[pin], f"{edge}_capacitance", where)) * farad for edge in measure.EDGES}

    # INPUT PIN POWER
    input_power = {}
    for group in pins[pin].get_groups("internal_power"):
        for table in group.groups:
            if table.group_name not in ("rise_power", "fall_power"):
                continue
            if table.group_name in input_power:
                raise CompareError(f"{where} pin {pin} has more than one {table.group_name}")
            source = _template_of(table, templates, f"{where} pin {pin}")
            slews = [value * time for value in _floats(_attribute(source, "index_1", where))]
            rows = table.get_array("values")
            if len(rows) != 1 or len(rows[0]) != len(slews):
                raise CompareError(f"{where} pin {pin} {table.group_name} is not one row of {len(slews)}")
            input_power[table.group_name] = (tuple(slews), tuple(float(value) * joule for value in rows[0]))
    return LibertyCell(
        name=cell,
        area=float(_attribute(found, "area", where)),
        function=_word(_attribute(pins[output], "function", where)),
        supply=supply,
        volts=volts,
        leakage=leakage,
        mean_leakage=float(_attribute(found, "cell_leakage_power", where)) * watt,
        capacitance=capacitance,
        tables=tables,
        input_power=input_power,
    )


def liberty_figures(cell, slew, load):
    figures = {name: table.at(slew, load) for name, table in cell.tables.items()}
    for edge in measure.EDGES:
        figures[f"{edge}_capacitance"] = cell.capacitance[edge]
    return figures


def lef_size(path, cell):
    try:
        return liberty.lef_size(path, cell)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


# ENERGY

def transition_energy(rise_power, fall_power, load, volts):
    """Supply energy of one rising and one falling output edge, averaged, with the load's CV2."""
    energy = (rise_power + fall_power) / 2 + load * volts ** 2 / 2
    if not math.isfinite(energy):
        raise measure.MeasureError(f"energy per transition from {rise_power}, {fall_power}, {load} and {volts}")
    return energy


def cycle_energy(times, input_wave, input_volts, currents, volts, leakage_low, leakage_high):
    """Half the supply energy of one input pulse, less the leakage of each input state over its time."""
    if not currents:
        raise measure.MeasureError("no supply currents")
    for power in (leakage_low, leakage_high):
        if not math.isfinite(power):
            raise measure.MeasureError(f"leakage {power} W is not finite")
    middle = measure.level(input_volts, measure.Thresholds().delay_pct)
    rise = measure.crossing(times, input_wave, middle, "rise")
    fall = measure.crossing(times, input_wave, middle, "fall", after=rise)
    supplied = measure.supply_energy(times, currents, volts)
    leaked = leakage_low * (rise - times[0] + times[-1] - fall) + leakage_high * (fall - rise)
    return {"supplied": supplied, "leaked": leaked, "energy": (supplied - leaked) / 2, "rise": rise, "fall": fall}


def difference(first, second):
    """first against second, in percent of second."""
    if second == 0 or not (math.isfinite(first) and math.isfinite(second)):
        raise measure.MeasureError(f"no percentage of {first} against {second}")
    return (first - second) / abs(second) * 100


# FULL CYCLE

def cycle_deck(cell, corner, netlist):
    """The session's deck, with the input pulsed high and back low."""
    text = session.deck(cell, corner, netlist)
    node = cell.inputs[0].lower()
    edge = f"V{node} {node} 0 pwl(0 {{{node}_v0}} {session.START:g} {{{node}_v0}} {{tend}} {{{node}_v1}})\n"
    if text.count(edge) != 1:
        raise CompareError(f"the session deck no longer drives {node} by one ramp")
    pulse = (f".param fall_start=4e-9 fall_end=5e-9\n"
             f"V{node} {node} 0 pwl(0 {{{node}_v0}} {session.START:g} {{{node}_v0}} {{tend}} {{{node}_v1}} "
             f"{{fall_start}} {{{node}_v1}} {{fall_end}} {{{node}_v0}})\n")
    return text.replace(edge, pulse)


def run_cycle(folder):
    """One transient in which the input rises and then falls, run in this process."""
    folder = Path(folder)
    job = json.loads((folder / "job.json").read_text())
    cell = load_cells(job["cells"])[job["cell"]]
    corner = {corner.name: corner for corner in load_corners()}[job["corner"]]
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise CompareError(f"{cell.name}: a full cycle needs one input and one output")
    pin, output = cell.inputs[0], next(iter(cell.outputs))
    node = pin.lower()
    input_volts = corner.volts(cell.pins[pin])
    output_volts = corner.volts(cell.pins[output])
    if cell.evaluate(output, {pin: 0}) == cell.evaluate(output, {pin: 1}):
        raise CompareError(f"{cell.name}: {pin} does not switch {output}")
    first = "rise" if cell.evaluate(output, {pin: 1}) else "fall"
    second = "fall" if first == "rise" else "rise"
    ramp = measure.ramp_time(job["slew"])
    holds = list(job["holds"])
    deck = folder / "deck.sp"
    deck.write_text(cycle_deck(cell, corner, job["netlist"]))

    ngspice = Session()
    transients = 0
    try:
        ngspice.command(f"source {deck.resolve()}")
        runner = session.Runner(ngspice, cell, corner)
        leakage_low = sum(runner.leakage({pin: 0}).values())
        leakage_high = sum(runner.leakage({pin: 1}).values())
        ngspice.command(f"alterparam {node}_v0=0")
        ngspice.command(f"alterparam {node}_v1={input_volts:.6g}")
        ngspice.command(f"alterparam load={job['load']:.6g}")
        for _ in range(session.WINDOW_TRIES):
            fall_start = session.START + ramp + holds[0]
            stop = fall_start + ramp + holds[1]
            ngspice.command(f"alterparam tend={session.START + ramp:.6g}")
            ngspice.command(f"alterparam fall_start={fall_start:.6g}")
            ngspice.command(f"alterparam fall_end={fall_start + ramp:.6g}")
            ngspice.command("reset")
            step = min(ramp / session.STEPS_PER_RAMP, stop / session.STEPS_PER_WINDOW)
            ngspice.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
            transients += 1
            times = ngspice.vector("time")
            wave = ngspice.vector(output.lower())
            split = sum(1 for time in times if time <= fall_start)
            try:
                measure.check_settled(wave[:split], output_volts, first, output)
                measure.check_settled(wave[split - 1:], output_volts, second, output)
            except measure.MeasureError:
                ngspice.command("destroy all")
                holds = [2 * hold for hold in holds]
                continue
            input_wave = ngspice.vector(node)
            currents = {supply: ngspice.vector(f"v{supply.lower()}#branch") for supply in ("VPWR", "VDDL")}
            ngspice.command("destroy all")
            break
        else:
            raise CompareError(f"{cell.name}: output not settled after {session.WINDOW_TRIES} windows")
    finally:
        (folder / "ngspice.txt").write_text("\n".join(ngspice.lines) + "\n")

    measure.check_settled(input_wave[:split], input_volts, "rise", pin)
    measure.check_settled(input_wave[split - 1:], input_volts, "fall", pin)
    volts = {supply: corner.volts(supply) for supply in currents}
    found = cycle_energy(times, input_wave, input_volts, currents, volts, leakage_low, leakage_high)
    result = {"cell": cell.name, "slew": job["slew"], "load": job["load"], "holds": holds,
              "leakage": {"low": leakage_low, "high": leakage_high}, "transients": transients, **found}
    (folder / "cycle.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# RUNS

def _subprocess(arguments, folder, log):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        detail = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise CompareError(f"{' '.join(arguments)}: {detail}")


def run_session(cell, cells, netlist, folder):
    return session.run_in_process(cell, CORNER, netlist, folder, cells)


def run_cycle_process(job, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cycle.json").unlink(missing_ok=True)
    (folder / "job.json").write_text(json.dumps(job, indent=1) + "\n")
    _subprocess(["characterise.compare", "--cycle", str(folder)], folder, "cycle.txt")
    return json.loads((folder / "cycle.json").read_text())


def parallel(jobs):
    """Run each (function, arguments) in its own thread. Every session is its own process."""
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, arguments) in jobs.items()}
    failures, results = [], {}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (CompareError, session.CharacteriseError, OSError, ValueError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise CompareError("; ".join(failures))
    return results


def wrapper(source, path):
    """A subcircuit with the session's ports around the kit's inverter."""
    ports = session.subckt_ports(source, KIT_CELL)
    if sorted(ports) != sorted(KIT_NETS):
        raise CompareError(f"{source}: {KIT_CELL} has ports {' '.join(ports)}, "
                           f"expected {' '.join(sorted(KIT_NETS))}")
    lines = [
        f"* {KIT_CELL} with VPB on VPWR and VNB on VGND",
        f".include {Path(source).resolve()}",
        f".subckt {WRAPPER} A Y VDDL VPWR VGND",
        f"Xkit {' '.join(KIT_NETS[port] for port in ports)} {KIT_CELL}",
        f".ends {WRAPPER}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def simulated(result, slew_ns, load_ff):
    """Liberty-named figures of a session result at one of its grid points, in SI units."""
    row = position(result["slews_ns"], slew_ns)
    column = position(result["loads_ff"], load_ff)
    figures = {}
    for arc in result["arcs"]:
        output_edge = arc["output_edge"]
        figures[f"cell_{output_edge}"] = arc["delay"][row][column]
        figures[f"{output_edge}_transition"] = arc["slew"][row][column]
        figures[f"{output_edge}_power"] = arc["energy"][row][column]
        figures[f"{arc['input_edge']}_capacitance"] = arc["capacitance"][row][column]
    missing = [name for name in (*FIGURES, "rise_capacitance", "fall_capacitance") if name not in figures]
    if missing:
        raise CompareError(f"{result['cell']} result lacks {', '.join(missing)}")
    return figures


def simulated_leakage(result):
    return {session.state_key(entry["state"]): sum(entry["power"].values()) for entry in result["leakage"]}


def git_state(report):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CompareError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = []
    for line in git("status", "--porcelain", "--untracked-files=all").splitlines():
        path = line[3:].split(" -> ")[-1].strip('"')
        if report is None or (ROOT / path).resolve() != Path(report).resolve():
            changed.append(path)
    return commit, changed


# REPORT

def figure(value, digits=4):
    """value to digits significant figures, without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def short(value, digits=4):
    return f"{value:.{digits}g}"


def percent(value, decimals=2):
    text = f"{value:+.{decimals}f}%"
    return text[1:] if float(text[:-1]) == 0 else text


@dataclass
class Check:
    group: str
    figure: str
    unit: str
    scale: float
    first: float
    second: float
    low_pct: float
    high_pct: float
    other: float = None        # the second method's opposite edge

    @property
    def difference(self):
        return difference(self.first, self.second)

    @property
    def passed(self):
        if not self.low_pct <= self.difference <= self.high_pct:
            return False
        return self.other is None or abs(self.first - self.second) < abs(self.first - self.other)


def kit_checks(group, ours, kit):
    opposite = {"rise": "fall", "fall": "rise"}
    rows = []
    for kind, label in (("cell", "delay, Y {}"), ("transition", "slew, Y {}")):
        for edge in ("fall", "rise"):
            name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
            other = f"cell_{opposite[edge]}" if kind == "cell" else f"{opposite[edge]}_transition"
            rows.append(Check(group, label.format(EDGE_WORDS[edge]), "ns", 1e9, ours[name], kit[name],
                              *KIT_LIMITS, kit[other]))
    return rows


def write_report(context):
    c = context
    lv, kit = c["lv"], c["kit"]
    corner = c["corner"]
    thresholds = measure.Thresholds()
    common = f"{short(SLEW_NS)} ns and {short(LOAD_FF)} fF"
    kit_near = f"{short(c['kit_near'][0] * 1e9)} ns and {short(c['kit_near'][1] * 1e15)} fF"
    kit_point = f"{short(c['kit_point'][0] * 1e9, 3)} ns and {short(c['kit_point'][1] * 1e15)} fF"
    width, height = c["lv_size"]
    if c["changed"]:
        names = c["changed"]
        listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        tree = f", with uncommitted changes to {listed}"
    else:
        tree = ", on a clean tree"

    lines = [
        f"# {CELL} beside {KIT_CELL}",
        "",
        f"{CELL} is the low-side inverter of our dual-supply library. It gives Y = {lv['function']} from "
        f"VDDL = {corner.vddl:g} V, where its pfet conducts in subthreshold, and it is drawn double height, "
        f"{width:.2f} um by {height:.2f} um, so that it abuts sky130_fd_sc_hd cells in their rows. We set it "
        f"beside the kit's smallest inverter, {KIT_CELL}, which runs on VPWR = {corner.vpwr:g} V. Each cell runs "
        f"on its own supply into the same load, at {corner.name} and {corner.temp:g} C. Both were simulated by "
        f"our own characteriser on extracted netlists, at an input slew of {short(SLEW_NS)} ns "
        f"({thresholds.slew_lower_pct:g}% to {thresholds.slew_upper_pct:g}%, straight ramp) and a load of "
        f"{short(LOAD_FF)} fF, which is one {CELL} input. The netlist of {CELL} is the one that `make extract` "
        f"left in the build folder. The kit cell is extracted afresh by `signoff extract {CONFIG} {KIT_CELL}` and "
        "run inside a wrapper that ties VPB to VPWR and VNB to VGND. The kit's tables stop at "
        f"{short(c['kit_slews'][-1] * 1e9)} ns, so its Liberty figures are given at its nearest grid point, and "
        "our method is checked against them at a point inside its tables.",
        "",
        f"This note was written by `{c['command']}` at commit {c['commit']}{tree}.",
        "",
        "## Results",
        "",
        f"| Figure at {common} | {CELL} | {KIT_CELL} | kit Liberty at {kit_near} |",
        "|---|---|---|---|",
    ]

    def row(label, ours, theirs, liberty):
        lines.append(f"| {label} | {ours} | {theirs} | {liberty} |")

    row("Supply (V)", f"{lv['volts']:g} on {lv['supply']}", f"{kit['volts']:g} on {kit['supply']}",
        f"{c['kit_liberty'].volts:g} on {c['kit_liberty'].supply}")
    row("Area (um2)", figure(c["lv_liberty"].area), figure(c["kit_liberty"].area), figure(c["kit_liberty"].area))
    for name, label, scale in (("cell_fall", "Delay, A rising to Y falling (ns)", 1e9),
                               ("cell_rise", "Delay, A falling to Y rising (ns)", 1e9),
                               ("fall_transition", "Slew, Y falling (ns)", 1e9),
                               ("rise_transition", "Slew, Y rising (ns)", 1e9),
                               ("rise_capacitance", "Input capacitance of A, rising (fF)", 1e15),
                               ("fall_capacitance", "Input capacitance of A, falling (fF)", 1e15)):
        row(label, figure(lv["common"][name] * scale), figure(kit["common"][name] * scale),
            figure(c["kit_near_figures"][name] * scale))
    for key, label in (("A=0", "Leakage, A low (pW)"), ("A=1", "Leakage, A high (pW)")):
        row(label, figure(lv["leakage"][key] * 1e12), figure(kit["leakage"][key] * 1e12),
            figure(c["kit_liberty"].leakage[key] * 1e12))
    row("Leakage, mean of both states (pW)", figure(lv["mean_leakage"] * 1e12), figure(kit["mean_leakage"] * 1e12),
        figure(c["kit_liberty"].mean_leakage * 1e12))
    row("Energy per transition (fJ)", figure(lv["energy"] * 1e15), figure(kit["energy"] * 1e15),
        figure(c["kit_near_energy"] * 1e15))

    lines += [
        "",
        f"Delay runs from the input at {thresholds.delay_pct:g}% of its supply to the output at "
        f"{thresholds.delay_pct:g}% of its supply, and slew from {thresholds.slew_lower_pct:g}% to "
        f"{thresholds.slew_upper_pct:g}%. Input capacitance is the charge drawn through A over one edge, divided "
        "by the supply. Energy per transition is the supply energy of one rising and one falling output edge, "
        "averaged, with the CV2 of the load and without leakage. In Liberty terms it is "
        "(rise_power + fall_power)/2 + C V2/2. This holds for both libraries, although the kit takes half of the "
        "load's CV2 out of each of its rise and fall entries and we take all of it out of the rising entry. Leakage "
        f"is the power from VPWR and VDDL in each input state, and our runs use gmin = {session.GMIN:g} S, since "
        f"the default gmin draws about as much current as {CELL} leaks. Area is read from the Liberty files.",
    ]
    if kit["common"]["cell_fall"] < 0 or kit["common"]["cell_rise"] < 0:
        lines += [
            "",
            f"The delay of {KIT_CELL} with A rising is negative at {short(SLEW_NS)} ns, because its output "
            f"crosses {thresholds.delay_pct:g}% before its slow input does.",
        ]

    # CHECKS
    checks = c["checks"]
    lines += [
        "",
        "## Checks",
        "",
        "In each check the first method is our simulation and the second the figure it is held against, except "
        "for area, where the Liberty figure is held against the LEF.",
        "",
        "| Check | Figure | First method | Second method | Difference |",
        "|---|---|---|---|---|",
    ]
    group = None
    for check in checks:
        label = check.group if check.group != group else ""
        group = check.group
        digits = 7 if check.high_pct <= SAME_PCT else 5
        lines.append(f"| {label} | {check.figure} ({check.unit}) | {figure(check.first * check.scale, digits)} | "
                     f"{figure(check.second * check.scale, digits)} | {percent(check.difference)} |")
    middle = c["lv_middle"]
    lines += [
        "",
        f"{CELL} was run through the same session that wrote our Liberty, on its whole table, and its entries "
        f"must agree within {SAME_PCT:g}%. Capacitance is compared at the middle of the table "
        f"({short(middle[0])} ns and {short(middle[1])} fF), where our Liberty takes it. {KIT_CELL} was run at "
        f"{kit_point}, a grid point of the kit's tables, once on the extracted netlist and once on the kit's "
        f"schematic netlist. Each figure must lie within a factor of {KIT_FACTOR:g} of the kit's, and each edge "
        "nearer the kit's same edge than its other edge. The limit is loose, since the kit's tables were made "
        "with other tools, but it still catches a factor of 2 or a swapped edge in our method. The full-cycle "
        "energy is one transient in "
        "which A rises and then falls. Its whole supply energy, less the leakage of each input state over its "
        f"part of the window, is halved, and it must agree with the table figure within {CYCLE_PCT:g}%. Area "
        f"must equal the LEF width times height within {AREA_PCT:g}%.",
        "",
    ]
    failed = [check for check in checks if not check.passed]
    if failed:
        lines.append("These checks are outside their limits: " +
                     ", ".join(f"{check.group}, {check.figure}" for check in failed) + ".")
    else:
        lines.append("Every check is within its limit.")

    # MEANING
    lv_delay = max(lv["common"]["cell_rise"], lv["common"]["cell_fall"])
    kit_delay = max(kit["common"]["cell_rise"], kit["common"]["cell_fall"])
    lv_product = lv["energy"] * lv_delay
    kit_product = kit["energy"] * kit_delay
    if lv_product > kit_product:
        verdict = f"so {CELL} saves energy per operation but not energy-delay product."
    else:
        verdict = f"so {CELL} saves both energy and energy-delay product."
    edges = [c["kit_simulated"][f"{edge}_transition"] for edge in measure.EDGES]
    timing = ("delay", "slew")
    extracted = [check for check in checks if check.group == c["kit_group"] and check.figure.startswith(timing)]
    schematic = [check for check in checks if check.group == c["schematic_group"]]
    worst = max(extracted, key=lambda check: abs(check.difference))
    after = next(check for check in schematic if check.figure == worst.figure)
    spread = max(abs(check.difference) for check in schematic)
    if spread < abs(worst.difference):
        cause = (f"On the kit's schematic netlist, which has no junction areas or wiring capacitance, every delay "
                 f"and slew lies within {spread:.0f}% of the kit's, so most of that gap comes with extraction. "
                 "The rest lies between the device models and tools of the two characterisations.")
    else:
        cause = (f"On the kit's schematic netlist it is {percent(after.difference, 0)}, so the gap does not come "
                 "from extraction.")
    lines += [
        "",
        "## What the comparison shows",
        "",
        f"- At the common point {CELL} takes {kit['energy'] / lv['energy']:.0f} times less energy per transition "
        f"than {KIT_CELL} ({figure(lv['energy'] * 1e15, 3)} fJ against {figure(kit['energy'] * 1e15, 3)} fJ), and "
        f"it is {lv_delay / kit_delay:.0f} times slower on its slower edge ({figure(lv_delay * 1e9, 3)} ns against "
        f"{figure(kit_delay * 1e9, 3)} ns). Taken on the slower edge, the energy-delay product is "
        f"{figure(lv_product * 1e24, 3)} fJ ns for {CELL} and {figure(kit_product * 1e24, 3)} fJ ns for "
        f"{KIT_CELL}, {verdict}",
        f"- A {short(SLEW_NS)} ns input edge is slow for {KIT_CELL}. Driven at {kit_point}, its output edges last "
        f"{min(edges) * 1e12:.0f} ps to {max(edges) * 1e12:.0f} ps and its energy per transition is "
        f"{figure(c['kit_point_energy'] * 1e15, 3)} fJ, so much of its energy at the common point is "
        "short-circuit current.",
        f"- The cells serve different supplies. {CELL} takes and gives VDDL levels and {KIT_CELL} VPWR levels, so "
        "neither stands in for the other, and a signal that passes between them needs a level shifter.",
        f"- {CELL} takes {c['lv_liberty'].area / c['kit_liberty'].area:.1f} times the area of {KIT_CELL}, as it is "
        "double height and carries a VPWR frame well on each side edge.",
        f"- {CELL} leaks {figure(lv['mean_leakage'] * 1e12, 3)} pW on average, against "
        f"{figure(kit['mean_leakage'] * 1e12, 3)} pW for {KIT_CELL} in our runs and "
        f"{figure(c['kit_liberty'].mean_leakage * 1e12, 3)} pW in the kit's Liberty. We did not look into the "
        f"gap on {KIT_CELL}.",
        f"- Against the kit's tables, our figures for {KIT_CELL} are furthest apart on {worst.figure}, by "
        f"{percent(worst.difference, 0)}. {cause}",
        "",
        "## Not compared",
        "",
        f"- Corners other than {corner.name} at {corner.temp:g} C, and the kit's larger inverters.",
        "- The trend over input slew and load. Each figure is taken at one grid point.",
        "- The energy drawn through the input pin, which neither cell's energy per transition counts.",
        "- Noise margins, the transfer curve of the kit cell and device mismatch.",
        "- Other device models. Both cells were run on the kit's combined models, and the kit's tables were not "
        "rerun on any other set.",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.compare",
                                     description=f"Compare {CELL} with {KIT_CELL} at {CORNER}.")
    parser.add_argument("--report", type=Path, help="write the note here (default: print it)")
    parser.add_argument("--out", type=Path, default=Path(OUT))
    parser.add_argument("--no-extract", action="store_true",
                        help=f"use build/extracted/{KIT_CELL}.spice as it stands")
    parser.add_argument("--cycle", type=Path, help="run the full-cycle transient of FOLDER/job.json in this process")
    arguments = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(arguments)

    if args.cycle:
        try:
            result = run_cycle(args.cycle)
        except (CompareError, LibraryError, NgspiceError, session.CharacteriseError, measure.MeasureError,
                OSError, KeyError) as error:
            print(f"compare: cycle in {args.cycle}: {error}", file=sys.stderr)
            return 1
        print(f"{result['cell']}: {result['transients']} transients")
        return 0

    try:
        text, failed = compare(args, "python3 -m characterise.compare " + shlex.join(arguments))
    except (CompareError, LibraryError, NgspiceError, session.CharacteriseError, measure.MeasureError,
            OSError, KeyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
        print(f"wrote {args.report}")
    else:
        print(text, end="")
    for check in failed:
        print(f"compare: {check.group}, {check.figure}: {check.difference:+.2f}% is outside its limit",
              file=sys.stderr)
    return 1 if failed else 0


def compare(args, command):
    commit, changed = git_state(args.report)
    corner = {corner.name: corner for corner in load_corners()}[CORNER]
    cell = load_cells()[CELL]
    if SLEW_NS not in cell.slews_ns or LOAD_FF not in cell.loads_ff:
        raise CompareError(f"{short(SLEW_NS)} ns and {short(LOAD_FF)} fF is no grid point of {CELL}'s table")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CompareError("PDK_ROOT is not set")
    kit_root = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    kit_name = f"sky130_fd_sc_hd__{corner.process}_{corner.temp:03.0f}C_{corner.vpwr:.2f}".replace(".", "v")

    # VIEWS
    lv_liberty = read_liberty(ROOT / "lib" / f"{corner.library_name}.lib", CELL)
    kit_liberty = read_liberty(kit_root / "lib" / f"{kit_name}.lib", KIT_CELL)
    for state in ({"A": 0}, {"A": 1}):
        if evaluate(kit_liberty.function, state) != cell.evaluate("Y", state):
            raise CompareError(f"{KIT_CELL} Y = {kit_liberty.function} is not {CELL}'s Y = {cell.outputs['Y']}")
    lv_size = lef_size(ROOT / "lef" / f"{CELL}.lef", CELL)
    kit_size = lef_size(kit_root / "lef" / "sky130_fd_sc_hd.lef", KIT_CELL)
    kit_slews = kit_liberty.tables["cell_rise"].slews
    kit_loads = kit_liberty.tables["cell_rise"].loads
    kit_point = (kit_slews[KIT_SLEW_INDEX], kit_loads[KIT_LOAD_INDEX])
    kit_near = (kit_slews[nearest(kit_slews, SLEW_NS * 1e-9)], kit_loads[nearest(kit_loads, LOAD_FF * 1e-15)])

    # NETLISTS
    out = args.out.resolve()
    if not args.no_extract:
        done = subprocess.run(["signoff", "extract", CONFIG, KIT_CELL], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise CompareError(f"signoff extract exit code {done.returncode}: {(done.stdout + done.stderr).strip()}")
    folders = {name: out / name for name in ("inv_lv_x1", "inv_1", "inv_1_schematic")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

    # Copies keep these runs apart from anything that rewrites build/extracted meanwhile.
    lv_netlist = folders["inv_lv_x1"] / f"{CELL}.spice"
    shutil.copyfile(ROOT / "build" / "extracted" / f"{CELL}.spice", lv_netlist)
    kit_netlist = folders["inv_1"] / f"{KIT_CELL}.spice"
    shutil.copyfile(ROOT / "build" / "extracted" / f"{KIT_CELL}.spice", kit_netlist)
    wrapper(kit_netlist, folders["inv_1"] / f"{WRAPPER}.spice")
    wrapper(kit_root / "spice" / "sky130_fd_sc_hd.spice", folders["inv_1_schematic"] / f"{WRAPPER}.spice")
    slews = sorted({SLEW_NS, kit_point[0] * 1e9})
    loads = sorted({LOAD_FF, kit_point[1] * 1e15})
    kit_cells = out / "inv_1_cells.toml"
    kit_cells.write_text("\n".join([
        f"[{WRAPPER}]",
        f"about = \"{KIT_CELL} with VPB on VPWR and VNB on VGND\"",
        "pins = {A = \"VPWR\", Y = \"VPWR\"}",
        f"outputs = {{Y = \"{cell.outputs['Y']}\"}}",
        f"slews_ns = [{', '.join(f'{value:.9g}' for value in slews)}]",
        f"loads_ff = [{', '.join(f'{value:.9g}' for value in loads)}]",
    ]) + "\n")
    wrapped = load_cells(kit_cells)[WRAPPER]

    # SESSIONS
    results = parallel({
        "inv_lv_x1": (run_session, (CELL, CELLS, lv_netlist, folders["inv_lv_x1"] / "session")),
        "inv_1": (run_session, (WRAPPER, kit_cells, folders["inv_1"] / f"{WRAPPER}.spice",
                                folders["inv_1"] / "session")),
        "inv_1_schematic": (run_session, (WRAPPER, kit_cells, folders["inv_1_schematic"] / f"{WRAPPER}.spice",
                                          folders["inv_1_schematic"] / "session")),
    })
    lv_common = simulated(results["inv_lv_x1"], SLEW_NS, LOAD_FF)
    kit_common = simulated(results["inv_1"], SLEW_NS, LOAD_FF)

    # FULL CYCLES
    def job(name, cells, netlist, figures):
        first = "rise" if cell.evaluate("Y", {"A": 1}) else "fall"
        second = "fall" if first == "rise" else "rise"
        holds = [max(session.TAIL_FACTOR * (abs(figures[f"cell_{edge}"]) + figures[f"{edge}_transition"]),
                     session.FIRST_TAIL) for edge in (first, second)]
        return {"cell": name, "cells": str(cells), "corner": CORNER, "netlist": str(netlist),
                "slew": SLEW_NS * 1e-9, "load": LOAD_FF * 1e-15, "holds": holds}

    lv_job = job(CELL, CELLS, lv_netlist, lv_common)
    kit_job = job(WRAPPER, kit_cells, folders["inv_1"] / f"{WRAPPER}.spice", kit_common)
    cycles = parallel({
        "inv_lv_x1": (run_cycle_process, (lv_job, folders["inv_lv_x1"] / "cycle")),
        "inv_1": (run_cycle_process, (kit_job, folders["inv_1"] / "cycle")),
    })

    # FIGURES
    load = LOAD_FF * 1e-15

    def summary(result, common, liberty_cell, supply):
        leakage = simulated_leakage(result)
        volts = corner.volts(supply)
        return {
            "function": liberty_cell.function,
            "supply": supply,
            "volts": volts,
            "common": common,
            "leakage": leakage,
            "mean_leakage": sum(leakage.values()) / len(leakage),
            "energy": transition_energy(common["rise_power"], common["fall_power"], load, volts),
        }

    lv = summary(results["inv_lv_x1"], lv_common, lv_liberty, cell.pins["Y"])
    kit = summary(results["inv_1"], kit_common, kit_liberty, wrapped.pins["Y"])
    kit_near_figures = liberty_figures(kit_liberty, *kit_near)
    kit_near_energy = transition_energy(kit_near_figures["rise_power"], kit_near_figures["fall_power"],
                                        kit_near[1], kit_liberty.volts)
    kit_simulated = simulated(results["inv_1"], kit_point[0] * 1e9, kit_point[1] * 1e15)
    schematic_simulated = simulated(results["inv_1_schematic"], kit_point[0] * 1e9, kit_point[1] * 1e15)
    kit_tabled = liberty_figures(kit_liberty, *kit_point)
    kit_point_energy = transition_energy(kit_simulated["rise_power"], kit_simulated["fall_power"], kit_point[1],
                                         kit["volts"])
    kit_tabled_energy = transition_energy(kit_tabled["rise_power"], kit_tabled["fall_power"], kit_point[1],
                                          kit_liberty.volts)

    # CHECKS
    lv_tabled = liberty_figures(lv_liberty, SLEW_NS * 1e-9, LOAD_FF * 1e-15)
    middle = (cell.slews_ns[len(cell.slews_ns) // 2], cell.loads_ff[len(cell.loads_ff) // 2])
    lv_middle = simulated(results["inv_lv_x1"], *middle)
    own = f"{CELL}, simulated against our Liberty"
    kit_group = f"{KIT_CELL} extracted, simulated against the kit's Liberty"
    schematic_group = f"{KIT_CELL} schematic, simulated against the kit's Liberty"
    checks = []
    for name, label, unit, scale in (("cell_fall", "delay, Y falling", "ns", 1e9),
                                     ("cell_rise", "delay, Y rising", "ns", 1e9),
                                     ("fall_transition", "slew, Y falling", "ns", 1e9),
                                     ("rise_transition", "slew, Y rising", "ns", 1e9),
                                     ("fall_power", "internal energy, Y falling", "fJ", 1e15),
                                     ("rise_power", "internal energy, Y rising", "fJ", 1e15)):
        checks.append(Check(own, label, unit, scale, lv_common[name], lv_tabled[name], -SAME_PCT, SAME_PCT))
    for edge in ("rise", "fall"):
        checks.append(Check(own, f"input capacitance, A {EDGE_WORDS[edge]}", "fF", 1e15,
                            lv_middle[f"{edge}_capacitance"],
                            lv_liberty.capacitance[edge], -SAME_PCT, SAME_PCT))
    for key, label in (("A=0", "leakage, A low"), ("A=1", "leakage, A high")):
        checks.append(Check(own, label, "pW", 1e12, lv["leakage"][key], lv_liberty.leakage[key], -SAME_PCT, SAME_PCT))
    checks += kit_checks(kit_group, kit_simulated, kit_tabled)
    for edge in ("rise", "fall"):
        checks.append(Check(kit_group, f"input capacitance, A {EDGE_WORDS[edge]}", "fF", 1e15,
                            kit_simulated[f"{edge}_capacitance"], kit_liberty.capacitance[edge], *KIT_LIMITS))
    checks.append(Check(kit_group, "energy per transition", "fJ", 1e15, kit_point_energy, kit_tabled_energy,
                        *KIT_LIMITS))
    checks += kit_checks(schematic_group, schematic_simulated, kit_tabled)
    for name, figures, cycle in ((CELL, lv, cycles["inv_lv_x1"]), (KIT_CELL, kit, cycles["inv_1"])):
        checks.append(Check(f"{name}, table figure against full cycle", "energy per transition", "fJ", 1e15,
                            figures["energy"], cycle["energy"], -CYCLE_PCT, CYCLE_PCT))
    for name, liberty_cell, size in ((CELL, lv_liberty, lv_size), (KIT_CELL, kit_liberty, kit_size)):
        checks.append(Check(f"{name}, Liberty against LEF", "area", "um2", 1.0, liberty_cell.area,
                            size[0] * size[1], -AREA_PCT, AREA_PCT))

    text = write_report({
        "command": command, "commit": commit, "changed": changed, "corner": corner,
        "lv": lv, "kit": kit, "lv_liberty": lv_liberty, "kit_liberty": kit_liberty, "lv_size": lv_size,
        "kit_slews": kit_slews, "kit_near": kit_near, "kit_point": kit_point,
        "kit_near_figures": kit_near_figures, "kit_near_energy": kit_near_energy,
        "kit_point_energy": kit_point_energy, "kit_simulated": kit_simulated, "lv_middle": middle,
        "checks": checks,
        "kit_group": kit_group, "schematic_group": schematic_group,
    })
    return text, [check for check in checks if not check.passed]


if __name__ == "__main__":
    sys.exit(main())
