import json
import re
import shutil
import subprocess
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import asdict, dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ifacelint import check
from ifacelint.findings import crash, plural

KIT_PREFIX = "sky130_fd_sc_hd__"
TOLERANCE_UV = 500          # levels within 0.5 mV are equal
YOSYS_SECONDS = 600
SHOWN = 5                   # names listed in one message

CELL_START = re.compile(r'(?m)^[ \t]*cell[ \t]*\([ \t]*"?([^"()\s]+)"?[ \t]*\)[ \t]*\{')
QUOTED = re.compile(r'"[^"]*"|/\*.*?\*/', re.S)
TOKENS = re.compile(r'"[^"]*"|/\*.*?\*/|[{}]', re.S)
VOLT_UNIT = re.compile(r"(\d+(?:\.\d*)?)\s*(m?)V")
BIT_KEY = re.compile(r"(.+)\[(-?\d+)\]")


class LevelsError(Exception):
    """The rule cannot run, which gives ERROR."""


def listed(names):
    names = list(names)
    text = ", ".join(names[:SHOWN])
    if len(names) > SHOWN:
        text += f" and {len(names) - SHOWN} more"
    return text


def microvolts(volts):
    return round(volts * 1e6)


def same_level(first, second):
    return abs(microvolts(first) - microvolts(second)) <= TOLERANCE_UV


def shown(first, second):
    """Both levels in volts, with a fourth decimal where three would read the same."""
    digits = 3 if f"{first:.3f}" != f"{second:.3f}" else 4
    return f"{first:.{digits}f}", f"{second:.{digits}f}"


# NETLIST
@dataclass(frozen=True)
class PortBit:
    name: str                   # name[3] for a bus bit
    port: str
    direction: str
    bit: object                 # yosys bit number, or a constant "0", "1", "x", "z"


@dataclass
class Netlist:
    path: str
    top: str
    ports: list                 # PortBit
    instances: dict             # name: (cell, {pin: [bits]})
    names: dict                 # bit: public net names

    def net(self, bit):
        names = self.names.get(bit)
        if not names:
            return f"${bit}"
        if len(names) == 1:
            return names[0]
        return f"{names[0]} (also {listed(names[1:])})"

    def port_names(self):
        return list(dict.fromkeys(port.port for port in self.ports))

    def net_count(self):
        bits = {port.bit for port in self.ports}
        for _, connections in self.instances.values():
            bits.update(bit for pins in connections.values() for bit in pins)
        return len({bit for bit in bits if isinstance(bit, int)})


def bit_names(name, entry):
    width = len(entry["bits"])
    offset = entry.get("offset", 0)
    if width == 1 and offset == 0:
        return [name]
    if entry.get("upto"):
        return [f"{name}[{offset + width - 1 - index}]" for index in range(width)]
    return [f"{name}[{offset + index}]" for index in range(width)]


def run_yosys(netlist, top, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise LevelsError("yosys is not on PATH, so the netlist cannot be read")

    # The Liberty files are kept from yosys on purpose. With read_liberty it
    # resizes a bus connected to a one-bit pin and maps positional connections
    # by Liberty pin order, with no more than a warning.
    raw, flat = folder / "raw.json", folder / "flat.json"
    script = folder / "read.ys"
    script.write_text(f'read_verilog "{netlist}"\n'
                      f'write_json "{raw}"\n'
                      f'hierarchy {"-top " + top if top else "-auto-top"}\n'
                      f'flatten -noscopeinfo\n'
                      f'write_json "{flat}"\n')
    try:
        done = subprocess.run([yosys, "-q", "-s", str(script)], capture_output=True, text=True,
                              timeout=YOSYS_SECONDS)
    except subprocess.TimeoutExpired:
        raise LevelsError(f"yosys did not read {netlist} within {YOSYS_SECONDS} s") from None
    if done.returncode != 0:
        said = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        errors = [line for line in said if "ERROR" in line]
        reason = (errors or said or [f"exit code {done.returncode}"])[0]
        raise LevelsError(f"yosys cannot read the netlist: {reason}")
    return json.loads(raw.read_text()), json.loads(flat.read_text())


def read_netlist(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LevelsError(f"netlist {path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        raw, flat = run_yosys(path.resolve(), top, Path(folder))

    # TOP MODULE
    defined = raw.get("modules", {})
    if not defined:
        raise LevelsError(f"netlist {path} defines no module")
    instanced = {cell["type"] for module in defined.values() for cell in module["cells"].values()}
    tops = sorted(set(defined) - instanced)
    if top is None and len(tops) != 1:
        raise LevelsError(f"netlist {path} has {len(tops)} top modules ({listed(tops)}), "
                          f"so --top must name one")
    chosen = [name for name, module in flat["modules"].items()
              if int(module.get("attributes", {}).get("top", "0"), 2)]
    if len(chosen) != 1 or (top is None and chosen != tops):
        raise LevelsError(f"yosys chose top module {listed(chosen) or 'none'} of {path}, "
                          f"not {top or tops[0]}")
    module = flat["modules"][chosen[0]]

    # PORTS
    ports = []
    for name, entry in module["ports"].items():
        named = bit_names(name, module["netnames"].get(name, entry))
        if len(named) != len(entry["bits"]):
            raise LevelsError(f"port {name} of {path} has {len(entry['bits'])} bits "
                              f"but its net has {len(named)}")
        ports += [PortBit(bit_name, name, entry["direction"], bit)
                  for bit_name, bit in zip(named, entry["bits"])]

    # INSTANCES
    instances = {}
    for name, cell in module["cells"].items():
        where = cell.get("attributes", {}).get("src", str(path))
        if cell["type"].startswith("$"):
            raise LevelsError(f"netlist {path} holds logic that is no library cell "
                              f"({cell['type']} at {where})")
        positional = [pin for pin in cell["connections"] if pin.startswith("$")]
        if positional:
            raise LevelsError(f"instance {name} of {cell['type']} at {where} is connected by "
                              f"position, and only named connections are read")
        instances[name] = (cell["type"], cell["connections"])

    # NET NAMES
    names = defaultdict(list)
    for name, entry in module["netnames"].items():
        if entry["hide_name"]:
            continue
        for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
            if isinstance(bit, int):
                names[bit].append(bit_name)
    for bit in names:
        names[bit].sort(key=lambda name: (name.count("."), name))
    return Netlist(str(path), chosen[0], ports, instances, dict(names))


# LIBERTY
@dataclass(frozen=True)
class Pin:
    name: str
    direction: str | None
    related_power: str | None
    input_level: str | None


@dataclass
class Cell:
    name: str
    path: str                   # Liberty file that holds it
    pins: dict                  # name: Pin
    pg_pins: dict               # name: voltage_name or None
    supplies: dict              # voltage_map of its library, in volts

    @property
    def own(self):
        return not self.name.startswith(KIT_PREFIX)


@dataclass
class Libraries:
    paths: list
    cells: dict                 # name: Cell
    supplies: dict              # voltage_map name: volts, over every file


def word(value):
    return str(value).strip().strip('"')


def liberty_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LevelsError(f"Liberty {path} cannot be read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LevelsError(f"Liberty {path} is not text") from None

    # Only a few cells are parsed, so a cheap check of the whole file comes first.
    bare = QUOTED.sub("", text)
    if not re.match(r"\s*library\s*\(", bare):
        raise LevelsError(f"Liberty {path} does not begin with a library group")
    if bare.count("{") != bare.count("}") or not bare.rstrip().endswith("}"):
        raise LevelsError(f"Liberty {path} is garbled: its braces do not close the library")
    return text


def cell_text(text, start, path, cell):
    depth = 0
    for token in TOKENS.finditer(text, start):
        if token[0] == "{":
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                return text[start:token.end()]
    raise LevelsError(f"Liberty {path}: cell {cell} is not closed")


def voltage_maps(library, path):
    unit = library["voltage_unit"]
    found = VOLT_UNIT.fullmatch(word(unit)) if unit is not None else None
    if not found:
        raise LevelsError(f"Liberty {path} gives no voltage_unit in V or mV")
    scale = float(found[1]) * (1e-3 if found[2] else 1.0)
    maps = {}
    for item in library.attributes:
        if item.name != "voltage_map":
            continue
        try:
            name, volts = word(item.value[0]), float(item.value[1]) * scale
        except (TypeError, ValueError, IndexError):
            raise LevelsError(f"Liberty {path}: voltage_map {item.value!r} is not a name "
                              f"and a voltage") from None
        if name in maps and not same_level(maps[name], volts):
            raise LevelsError(f"Liberty {path} maps {name} to {maps[name]:.3f} V "
                              f"and to {volts:.3f} V")
        maps[name] = volts
    if not maps:
        raise LevelsError(f"Liberty {path} has no voltage_map")
    return maps


def read_cell(group, path, supplies):
    name = word(group.args[0])
    if group.get_groups("bus") or group.get_groups("bundle"):
        raise LevelsError(f"Liberty {path}: cell {name} has bus pins, which are not read")
    pins = {}
    for pin in group.get_groups("pin"):
        for pin_name in pin.args:
            pins[word(pin_name)] = Pin(word(pin_name),
                                       *(None if pin[key] is None else word(pin[key])
                                         for key in ("direction", "related_power_pin",
                                                     "input_signal_level")))
    pg_pins = {word(pin_name): None if pin["voltage_name"] is None else word(pin["voltage_name"])
               for pin in group.get_groups("pg_pin") for pin_name in pin.args}
    return Cell(name, str(path), pins, pg_pins, supplies)


def read_libraries(paths, cells):
    """The voltage maps of every file and the named cells that they hold."""
    found, supplies, origin = {}, {}, {}
    for path in paths:
        text = liberty_text(path)
        starts = defaultdict(list)
        for match in CELL_START.finditer(text):
            starts[match[1]].append(match.start())
        if not starts:
            raise LevelsError(f"Liberty {path} holds no cell")

        # Only the header and the cells that the netlist uses are parsed, since
        # the kit's file takes 20 s as a whole.
        end = min(start for places in starts.values() for start in places)
        pieces = ["\n", text[:end]]
        for cell in sorted(set(cells) & set(starts), key=lambda cell: starts[cell][0]):
            if len(starts[cell]) > 1:
                raise LevelsError(f"Liberty {path} holds cell {cell} {len(starts[cell])} times")

            # Blank lines stand in for the cells left out, and one more in front
            # makes up for the parser counting lines from 0, so that its line
            # numbers are those of the file.
            start = starts[cell][0]
            pieces.append("\n" * text.count("\n", end, start))
            pieces.append(cell_text(text, start, path, cell))
            end = start + len(pieces[-1])
        try:
            library = parse_liberty("".join(pieces) + "\n}\n")
        except Exception as error:
            reason = (str(error).strip() or type(error).__name__).splitlines()[0]
            raise LevelsError(f"Liberty {path} does not parse: {reason}") from None

        # SUPPLIES
        maps = voltage_maps(library, path)
        for name, volts in maps.items():
            if name in supplies and not same_level(supplies[name], volts):
                raise LevelsError(f"supply {name} is {supplies[name]:.3f} V in {origin[name]} "
                                  f"and {volts:.3f} V in {path}, so corners were mixed")
            supplies.setdefault(name, volts)
            origin.setdefault(name, str(path))

        # CELLS
        for group in library.get_groups("cell"):
            cell = read_cell(group, path, maps)
            if cell.name in found:
                raise LevelsError(f"cell {cell.name} is in both {found[cell.name].path} "
                                  f"and {path}")
            found[cell.name] = cell
    return Libraries([str(path) for path in paths], found, supplies)


# LEVELS FILE
def read_levels(path, netlist, libraries):
    """The stated supply of every port bit."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LevelsError(f"levels file {path} cannot be read: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LevelsError(f"levels file {path} does not parse: {error}") from None
    unknown = sorted(set(data) - {"ports"})
    if unknown:
        raise LevelsError(f"levels file {path} has unknown key {listed(unknown)}")
    ports = data.get("ports")
    if not isinstance(ports, dict):
        raise LevelsError(f"levels file {path} has no [ports] table")

    by_port = defaultdict(list)
    for port in netlist.ports:
        by_port[port.port].append(port.name)
    stated = {}
    for key, supply in ports.items():
        if not isinstance(supply, str):
            raise LevelsError(f"levels file {path}: port {key} is {supply!r}, not a supply name")
        if supply not in libraries.supplies:
            raise LevelsError(f"levels file {path}: port {key} is at {supply}, "
                              f"which no voltage_map defines")
        bus = BIT_KEY.fullmatch(key)
        if key in by_port:
            bits = by_port[key]
        elif bus and key in by_port.get(bus[1], []):
            bits = [key]
        else:
            raise LevelsError(f"levels file {path}: unknown key {key}, "
                              f"which is no port or port bit of {netlist.top}")
        for bit in bits:
            if bit in stated:
                raise LevelsError(f"levels file {path} states port {bit} twice")
            stated[bit] = supply
    missing = [port.name for port in netlist.ports if port.name not in stated]
    if missing:
        raise LevelsError(f"levels file {path} states no level for port {listed(missing)}")
    return stated


# RULE
@dataclass(frozen=True)
class Level:
    volts: float
    source: str


@dataclass(frozen=True)
class End:
    label: str                  # u_ls/A or port event_in
    own: bool
    cell: Cell | None = None
    pin: Pin | None = None
    instance: str = ""
    stated: str = ""            # supply of a port


@dataclass(frozen=True)
class Finding:
    net: str
    driver: str
    receiver: str
    own: bool
    detail: str
    driver_volts: float | None = None
    receiver_volts: float | None = None

    def line(self):
        return f"levels: {self.detail}"

    def as_dict(self):
        found = asdict(self)
        found["rule"] = "levels"
        return found


def supply_level(end):
    cell, pin = end.cell, end.pin
    where = f"pin {pin.name} of {cell.name} (instance {end.instance}, {cell.path})"
    if pin.related_power is None:
        raise LevelsError(f"{where} has no related_power_pin")
    if pin.related_power not in cell.pg_pins:
        raise LevelsError(f"{where} names related_power_pin {pin.related_power}, "
                          f"which is no pg_pin of the cell")
    voltage = cell.pg_pins[pin.related_power]
    if voltage is None:
        raise LevelsError(f"pg_pin {pin.related_power} of {cell.name} ({cell.path}) "
                          f"has no voltage_name")
    if voltage not in cell.supplies:
        raise LevelsError(f"pg_pin {pin.related_power} of {cell.name} has voltage_name "
                          f"{voltage}, which the voltage_map of {cell.path} does not define")
    source = f"{voltage} of {cell.name}"
    if voltage != pin.related_power:
        source = f"{voltage} on pg_pin {pin.related_power} of {cell.name}"
    return Level(cell.supplies[voltage], source)


def driven_level(end, supplies):
    if end.cell is None:
        return Level(supplies[end.stated], f"stated as {end.stated}")
    return supply_level(end)


def accepted_level(end, supplies):
    if end.cell is None:
        return Level(supplies[end.stated], f"stated as {end.stated}")
    level = end.pin.input_level
    if level is None:
        return supply_level(end)
    if level not in end.cell.supplies:
        raise LevelsError(f"pin {end.pin.name} of {end.cell.name} has input_signal_level {level}, "
                          f"which the voltage_map of {end.cell.path} does not define")
    return Level(end.cell.supplies[level], f"input_signal_level {level} of {end.cell.name}")


def constant(bit):
    return f"1'b{bit}"


def judge(netlist, libraries, stated):
    """Findings of the level rule, own ones first."""
    drivers, receivers = defaultdict(list), defaultdict(list)
    found = []

    # CELL PINS
    for instance, (cell_name, connections) in sorted(netlist.instances.items()):
        cell = libraries.cells.get(cell_name)
        if cell is None:
            raise LevelsError(f"cell {cell_name} of instance {instance} is in no Liberty "
                              f"({listed(libraries.paths)})")
        unknown = sorted(set(connections) - set(cell.pins) - set(cell.pg_pins))
        if unknown:
            raise LevelsError(f"instance {instance} connects {listed(unknown)}, "
                              f"but {cell_name} has no pin or pg_pin of that name")
        for pin in sorted(cell.pins.values(), key=lambda pin: pin.name):
            bits = connections.get(pin.name, [])
            end = End(f"{instance}/{pin.name}", cell.own, cell, pin, instance)
            if len(bits) > 1:
                raise LevelsError(f"pin {end.label} of {cell_name} is connected to "
                                  f"{len(bits)} bits")
            if pin.direction is None:
                raise LevelsError(f"pin {pin.name} of {cell_name} ({cell.path}) has no direction")
            if pin.direction not in ("input", "output"):
                if bits:
                    raise LevelsError(f"pin {pin.name} of {cell_name} has direction "
                                      f"{pin.direction}, which the rule cannot judge")
                continue
            if pin.direction == "output":
                if bits and isinstance(bits[0], int):
                    drivers[bits[0]].append(end)
                elif bits:
                    found.append(Finding("", end.label, "", end.own,
                                         f"{end.label} of {cell_name} drives the constant "
                                         f"{constant(bits[0])}"))
                continue
            if not bits:
                found.append(Finding("", "", end.label, end.own,
                                     f"{end.label} of {cell_name} is not connected, "
                                     f"so it has no driver"))
            elif isinstance(bits[0], int):
                receivers[bits[0]].append(end)
            else:
                found.append(Finding("", "", end.label, end.own,
                                     f"{end.label} of {cell_name} receives the constant "
                                     f"{constant(bits[0])}, which has no supply"))

    # PORTS
    inout = []
    for port in netlist.ports:
        end = End(f"port {port.name}", True, stated=stated[port.name])
        if port.direction == "input":
            drivers[port.bit].append(end)
        elif port.direction == "output" and isinstance(port.bit, int):
            receivers[port.bit].append(end)
        elif port.direction == "output":
            found.append(Finding("", "", end.label, True,
                                 f"{end.label} receives the constant {constant(port.bit)}, "
                                 f"which has no supply"))
        else:
            inout.append(port)
    for port in inout:
        if drivers[port.bit] or receivers[port.bit]:
            raise LevelsError(f"port {port.name} is inout and carries signal pins, "
                              f"which the rule cannot judge")

    # NETS
    for bit in sorted(set(drivers) | set(receivers), key=lambda bit: (netlist.net(bit), bit)):
        net, sources, sinks = netlist.net(bit), drivers[bit], receivers[bit]
        if len(sources) > 1:
            raise LevelsError(f"net {net} has {len(sources)} drivers "
                              f"({listed(sorted(end.label for end in sources))})")
        if not sinks:
            continue
        if not sources:
            labels = sorted(end.label for end in sinks)
            found.append(Finding(net, "", ", ".join(labels), any(end.own for end in sinks),
                                 f"net {net} has no driver and is received by {listed(labels)}"))
            continue
        source = sources[0]
        driven = driven_level(source, libraries.supplies)
        for sink in sorted(sinks, key=lambda end: end.label):
            accepted = accepted_level(sink, libraries.supplies)
            if same_level(driven.volts, accepted.volts):
                continue
            given, taken = shown(driven.volts, accepted.volts)
            found.append(Finding(net, source.label, sink.label, source.own or sink.own,
                                 f"net {net} driven by {source.label} at {given} V "
                                 f"({driven.source}), received by {sink.label} at "
                                 f"{taken} V ({accepted.source})",
                                 driven.volts, accepted.volts))
    found.sort(key=lambda f: (not f.own, f.net, f.receiver, f.driver, f.detail))
    return found


# COMMAND
def run(netlist_path, liberty_paths, levels_path, top=None, report_path=None):
    """Printed lines and the verdict: PASS, FAIL or ERROR."""
    report = {"netlist": str(netlist_path), "liberty": [str(path) for path in liberty_paths],
              "levels": str(levels_path), "top": top}
    lines = []
    try:
        netlist = read_netlist(netlist_path, top)
        report.update(top=netlist.top, instances=len(netlist.instances),
                      nets=netlist.net_count(), ports=len(netlist.port_names()))
        lines.append(f"{netlist_path}: {plural(report['instances'], 'instance')}, "
                     f"{plural(report['nets'], 'net')}, {plural(report['ports'], 'port')}")
        cells = {cell for cell, _ in netlist.instances.values()}
        libraries = read_libraries(liberty_paths, cells)
        found = judge(netlist, libraries, read_levels(levels_path, netlist, libraries))
    except LevelsError as error:
        return finish(report, report_path, lines + [f"levels ERROR: {error}"], "ERROR",
                      str(error), [])
    except Exception as error:
        error = crash(error)
        return finish(report, report_path, lines + [f"levels ERROR: {error}"], "ERROR", error, [])

    own = [f for f in found if f.own]
    verdict = "FAIL" if own else "PASS"
    lines.append(f"levels {verdict}: {len(own)} on own cells, {len(found) - len(own)} on kit cells")
    lines += ["  " + f.line() if f.own else "  kit " + f.line() for f in found]
    return finish(report, report_path, lines, verdict, None, found)


def finish(report, path, lines, verdict, error, found):
    report["rules"] = {"levels": {"verdict": verdict, "error": error,
                                  "findings": [f.as_dict() for f in found]}}
    return check.finish(report, path, lines, verdict, error)
