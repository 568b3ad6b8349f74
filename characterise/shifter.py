import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from characterise.library import ROOT, LibraryError, load_corners
from characterise.ngspice import ERROR_LINE, NgspiceError, kit_init_lines, models_path

CELL = "lsup_x1"
DRIVER = "inv_lv_x1"
PORTS = {CELL: ("A", "X", "VDDL", "VPWR", "VGND"), DRIVER: ("A", "Y", "VDDL", "VPWR", "VGND")}

# BENCH CONDITIONS
LSUP_BENCH = ROOT / "benches" / "lsup.sp"
LSUP_FIGURES = ("x_high_frac", "x_low_frac", "delay_rise_ns", "delay_fall_ns", "leak_high_nw", "leak_low_nw")
LOAD_FARADS = 10e-15
EDGE_SECONDS = 1e-9
START_SECONDS = 1e-6       # settled state before the first input edge
WINDOW_SECONDS = 10e-6
STEPS_PER_WINDOW = 5000    # largest time step is the window over this
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

# VDDL SEARCH
VDDL_LOW = 0.15
VDDL_HIGH = 0.5
BISECTION_STEPS = 7        # 0.35 V / 2**7 = 2.7 mV

# POWER-UP AND VDDL DROP
RAMP_SECONDS = 10e-6       # VPWR from 0 V
DROP_SECONDS = 1e-6        # VDDL and A to 0 V
READ_SECONDS = 10e-6       # X is read this long after a ramp ends

VALUE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)")


class RangeError(ValueError):
    pass


# BISECTION

def bisection_step(low, high, steps):
    """The width of the last bracket of a bisection."""
    return (high - low) / 2 ** steps


def lowest_vddl(shifts, low=VDDL_LOW, high=VDDL_HIGH, steps=BISECTION_STEPS):
    """The lowest VDDL in [low, high] at which shifts(vddl) holds, to within bisection_step.

    Both ends are simulated first. A range whose upper end does not shift, or whose lower end
    already does, raises RangeError rather than returning that end.
    """
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high):
        raise ValueError(f"VDDL range {low} V to {high} V is not an increasing pair of voltages")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"bisection steps {steps!r} is not a positive count")

    if not shifts(high):
        raise RangeError(f"the upper end of the VDDL range, {high:g} V, does not shift")
    if shifts(low):
        raise RangeError(f"the lower end of the VDDL range, {low:g} V, already shifts")

    for _ in range(steps):
        middle = (low + high) / 2
        if shifts(middle):
            high = middle
        else:
            low = middle
    return high


# CHECKS

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} is not a finite number")
    return float(value)


def edges_settle(x_after_rise, x_after_fall, vpwr, high=HIGH_FRACTION, low=LOW_FRACTION):
    """Whether X ended a window past high * VPWR after A rose and below low * VPWR after A fell."""
    vpwr = _finite(vpwr, "VPWR")
    if vpwr <= 0:
        raise ValueError(f"VPWR {vpwr} V is not positive")
    if not 0 < low < high < 1:
        raise ValueError(f"settle levels {low} and {high} are not in order inside 0 to 1")
    rise = _finite(x_after_rise, "X after the rising edge")
    fall = _finite(x_after_fall, "X after the falling edge")
    return rise >= high * vpwr and fall <= low * vpwr


def worst(fractions):
    """(name, value) of the largest X/VPWR. A tie goes to the first name in sorted order."""
    if not fractions:
        raise ValueError("no cases to pick the worst from")
    for name, value in fractions.items():
        _finite(value, f"case {name}")
    return max(sorted(fractions.items()), key=lambda item: item[1])


# NGSPICE OUTPUT

def parse_values(text, names):
    """{name: value} for each asked name, from ngspice's "name = value" lines.

    An error line, a missing or repeated name, or a value that is not a finite number raises
    NgspiceError.
    """
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise NgspiceError(f"ngspice reported: {'; '.join(errors[:3])}")

    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise NgspiceError(f"ngspice printed {name} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise NgspiceError(f"unparsed ngspice output line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"non-finite value in ngspice output line: {line.strip()!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_ngspice(deck, folder, name):
    """Run a deck in batch mode on one thread in folder, keeping NAME.sp and NAME.log there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # signoff hands a command its own start-up file. Run by hand, the kit's takes its place.
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("\n".join(kit_init_lines() + ["set num_threads=1"]) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors[:3] or text.splitlines()[-3:])
        raise NgspiceError(f"ngspice on {folder / name}.sp, exit code {done.returncode}: {detail}")
    return text


def simulate(deck, folder, name, names):
    return parse_values(run_ngspice(deck, folder, name), names)


# SET-UP

@dataclass(frozen=True)
class Setup:
    header: Path           # models, temperature and parameters
    netlist: Path          # holds lsup_x1
    driver: Path           # holds inv_lv_x1, or None where the netlist does
    vpwr: float
    vddl: float
    folder: Path

    def includes(self):
        files = [self.header, self.netlist] + ([self.driver] if self.driver else [])
        return [f'.include "{path}"' for path in files]


def subckt_ports(text, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text.replace("\n+", " "))
    if not found:
        return None
    return tuple(word.upper() for word in found[1].split() if "=" not in word and word.lower() != "params:")


def check_ports(text, cell, expected, where):
    ports = subckt_ports(text, cell)
    if ports is None:
        raise ValueError(f"{where} defines no subcircuit {cell}")
    if ports != tuple(expected):
        raise ValueError(f"{where}: {cell} has ports {' '.join(ports)}, not {' '.join(expected)}")


def _check_ports(text, cell, where):
    check_ports(text, cell, PORTS[cell], where)


def driver_netlist(netlist, root=ROOT):
    """The file to include for inv_lv_x1 beside a netlist of lsup_x1, or None where the netlist holds it.

    signoff's netlist for a command bench with cell = "lsup_x1" holds lsup_x1 alone. The driver is
    then taken in the same kind, build/extracted/inv_lv_x1.spice from signoff extract beside an
    extracted lsup_x1, and cells/inv_lv_x1.spice beside the schematic.
    """
    text = Path(netlist).read_text()
    _check_ports(text, CELL, netlist)
    if subckt_ports(text, DRIVER) is not None:
        _check_ports(text, DRIVER, netlist)
        return None
    if re.search(rf"(?im)^\*\s*{CELL}, extracted by ", text):
        path = Path(root) / "build" / "extracted" / f"{DRIVER}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run signoff extract signoff/cells.toml {DRIVER}")
    else:
        path = Path(root) / "cells" / f"{DRIVER}.spice"
    _check_ports(path.read_text(), DRIVER, path)
    return path


def _number(environ, name):
    try:
        return float(environ[name])
    except (KeyError, ValueError):
        raise ValueError(f"{name} is not set to a number") from None


def signoff_environment(environ=os.environ):
    """Header, netlist, folder, VPWR and VDDL that signoff hands a command bench."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environ.get(name):
            raise ValueError(f"{name} is not set; outside signoff, give --corner")
    header, netlist, folder = (Path(environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    return header, netlist, folder, _number(environ, "SIGNOFF_VDD"), _number(environ, "SIGNOFF_VDDL")


def signoff_setup(environ=os.environ, root=ROOT):
    """The set-up that signoff hands a command bench."""
    header, netlist, folder, vpwr, vddl = signoff_environment(environ)
    return Setup(header, netlist, driver_netlist(netlist, root), vpwr, vddl, folder)


def kit_section(process):
    """The cards of a process section of the kit's combined models, with whole include paths.

    ngspice takes several seconds over .lib on this file, against well under one for the same
    includes written out, as signoff's own header does.
    """
    path = models_path()
    found = re.search(rf"(?ms)^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", path.read_text())
    if not found:
        raise ValueError(f"{path} has no section {process}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f'.include "{path.parent / words[1].strip(chr(34) + chr(39))}"')
        elif words[0].lower() == ".lib":
            raise ValueError(f"{path}: section {process} calls another section: {line.strip()}")
        else:
            lines.append(line.strip())
    return lines


def corner_header(corner_name, folder, vddl=None):
    """Models, temperature and parameters of a corner of signoff/cells.limits.toml, as signoff's header.

    vddl replaces the corner's VDDL, for a kit cell run on its own supply.
    """
    corners = {corner.name: corner for corner in load_corners()}
    if corner_name not in corners:
        raise ValueError(f"corner {corner_name!r} is not one of {', '.join(corners)}")
    corner = corners[corner_name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}", *kit_section(corner.process), f".temp {corner.temp:g}",
                                 f".param vdd={corner.vpwr:g}",
                                 f".param vddl={corner.vddl if vddl is None else vddl:g}"]) + "\n")
    return corner, header


def own_setup(corner_name, folder, schematic=True, root=ROOT):
    """A set-up like signoff's for a corner of signoff/cells.limits.toml, for runs by hand and tests."""
    corner, header = corner_header(corner_name, folder)
    folder = Path(folder)
    if schematic:
        netlist = Path(root) / "cells" / f"{CELL}.spice"
    else:
        netlist = Path(root) / "build" / "extracted" / f"{CELL}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} is missing: run signoff extract signoff/cells.toml {CELL}")
    return Setup(header, netlist, driver_netlist(netlist, root), corner.vpwr, corner.vddl, folder)


# EDGES

@dataclass(frozen=True)
class Edges:
    vddl: float
    window: float
    x_after_rise: float    # V, one window after the input step that raises A
    x_after_fall: float
    delay_rise: float = None
    delay_fall: float = None


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points) + ")"


def _tran(read, window):
    """A transient past the last read time, since ngspice finds nothing at exactly its end."""
    largest = window / STEPS_PER_WINDOW
    return f"tran {largest / 20:.6g} {read + 10 * largest:.9g} 0 {largest:.6g}"


def edges_deck(setup, vddl, window=WINDOW_SECONDS, delays=False):
    """A rises at START_SECONDS and falls one window later. X is read at the end of each window."""
    rise = START_SECONDS
    fall = rise + window
    stop = fall + window
    source = _pwl([(0, vddl), (rise, vddl), (rise + EDGE_SECONDS, 0), (fall, 0), (fall + EDGE_SECONDS, vddl)])
    lines = [
        f"* {CELL} edges at VDDL = {vddl:.6g} V, {window * 1e6:g} us window",
        *setup.includes(),
        f"Xdrive in a vddl vpwr 0 {DRIVER}",
        f"Xdut a x vddl vpwr 0 {CELL}",
        f"Cload x 0 {LOAD_FARADS:g}",
        f"Vddl vddl 0 {vddl:.9g}",
        f"Vpwr vpwr 0 {setup.vpwr:.9g}",
        f"Vin in 0 {source}",
        ".control",
        "set num_threads=1",
        _tran(stop, window),
        f"meas tran x_after_rise find v(x) at={fall:.9g}",
        f"meas tran x_after_fall find v(x) at={stop:.9g}",
    ]
    if delays:
        lines += [
            f"meas tran delay_rise trig v(a) val={vddl / 2:.9g} rise=1 targ v(x) val={setup.vpwr / 2:.9g} rise=1",
            f"meas tran delay_fall trig v(a) val={vddl / 2:.9g} fall=1 targ v(x) val={setup.vpwr / 2:.9g} fall=1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_edges(setup, vddl, window=WINDOW_SECONDS, delays=False):
    names = ["x_after_rise", "x_after_fall"] + ["delay_rise", "delay_fall"] * delays
    name = f"edges_{vddl * 1e3:.2f}mV_{window * 1e6:g}us"
    values = simulate(edges_deck(setup, vddl, window, delays), setup.folder, name, names)
    return Edges(vddl, window, values["x_after_rise"], values["x_after_fall"],
                 values.get("delay_rise"), values.get("delay_fall"))


def shifter(setup, window=WINDOW_SECONDS, log=None):
    """A callable that says whether lsup_x1 shifts at a given VDDL, for lowest_vddl."""

    def shifts(vddl):
        edges = simulate_edges(setup, vddl, window)
        settles = edges_settle(edges.x_after_rise, edges.x_after_fall, setup.vpwr)
        if log:
            log(f"VDDL {vddl:.4f} V: X {edges.x_after_rise:.4f} V after the rise, {edges.x_after_fall:.4f} V "
                f"after the fall, {'shifts' if settles else 'does not shift'}")
        return settles

    return shifts


def vddl_sweep(setup, log=None):
    """The lowest VDDL that shifts, with the delays there."""
    found = lowest_vddl(shifter(setup, WINDOW_SECONDS, log))
    edges = simulate_edges(setup, found, WINDOW_SECONDS, delays=True)
    if not edges_settle(edges.x_after_rise, edges.x_after_fall, setup.vpwr):
        raise NgspiceError(f"VDDL {found:.4f} V shifted in the search but not when run again with delays")
    return {
        "vddl_min_v": found,
        "vddl_step_mv": bisection_step(VDDL_LOW, VDDL_HIGH, BISECTION_STEPS) * 1e3,
        "window_us": WINDOW_SECONDS * 1e6,
        "delay_rise_ns": edges.delay_rise * 1e9,
        "delay_fall_ns": edges.delay_fall * 1e9,
    }


# LSUP BENCH

def lsup_bench(setup, names=LSUP_FIGURES):
    """The sign-off lsup deck run outside signoff, with the set-up's models and netlists."""
    body = LSUP_BENCH.read_text().splitlines()[1:]
    deck = "\n".join([f"* lsup bench on {setup.netlist.name}", *setup.includes(), *body]) + "\n"
    return simulate(deck, setup.folder, "lsup", list(names))


# POWER-UP AND VDDL DROP

def _case_deck(setup, title, devices, control):
    lines = [f"* {CELL} {title}", *setup.includes(), f"Xdut a x vddl vpwr 0 {CELL}",
             f"Cload x 0 {LOAD_FARADS:g}", *devices, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _held_a(level):
    return [f"Va a 0 {level:.9g}"]


def operating_point_deck(setup, a_volts):
    """VPWR on, VDDL at 0 V and A held, solved as an operating point."""
    devices = ["Vddl vddl 0 0", f"Vpwr vpwr 0 {setup.vpwr:.9g}", *_held_a(a_volts)]
    return _case_deck(setup, f"with VDDL at 0 V and A at {a_volts:g} V, operating point", devices,
                      ["op", "let x_end = v(x)", "print x_end"])


def ramp_deck(setup, a_volts):
    """VPWR ramps from 0 V with VDDL at 0 V and A held, and X is read READ_SECONDS after the ramp."""
    stop = RAMP_SECONDS + READ_SECONDS
    devices = ["Vddl vddl 0 0", f"Vpwr vpwr 0 {_pwl([(0, 0), (RAMP_SECONDS, setup.vpwr)])}", *_held_a(a_volts)]
    return _case_deck(setup, f"with VDDL at 0 V and A at {a_volts:g} V, VPWR ramp", devices,
                      [_tran(stop, stop), f"meas tran x_end find v(x) at={stop:.9g}"])


def drop_deck(setup, driven):
    """A and X high, then VDDL falls to 0 V over DROP_SECONDS, and X is read READ_SECONDS later.

    A follows VDDL from a source, or with driven, from an inv_lv_x1 on the falling VDDL.
    """
    start = START_SECONDS
    low = start + DROP_SECONDS
    stop = low + READ_SECONDS
    supply = _pwl([(0, setup.vddl), (start, setup.vddl), (low, 0)])
    if driven:
        inputs = [f"Xdrive 0 a vddl vpwr 0 {DRIVER}"]
    else:
        inputs = [f"Va a 0 {supply}"]
    devices = [f"Vddl vddl 0 {supply}", f"Vpwr vpwr 0 {setup.vpwr:.9g}", *inputs]
    title = "VDDL drop with A from " + ("inv_lv_x1" if driven else "a source")
    return _case_deck(setup, title, devices, [
        _tran(stop, stop),
        f"meas tran x_start find v(x) at={start:.9g}",
        f"meas tran x_end find v(x) at={stop:.9g}",
    ])


def powerup(setup):
    """X/VPWR of every case, and x_vddl_off_frac, the worst of them."""
    cases = {
        "x_op_a_low_frac": (operating_point_deck(setup, 0.0), False),
        "x_op_a_high_frac": (operating_point_deck(setup, setup.vddl), False),
        "x_ramp_a_low_frac": (ramp_deck(setup, 0.0), False),
        "x_ramp_a_high_frac": (ramp_deck(setup, setup.vddl), False),
        "x_drop_frac": (drop_deck(setup, driven=False), True),
        "x_drop_driven_frac": (drop_deck(setup, driven=True), True),
    }
    fractions = {}
    for name, (deck, drop) in cases.items():
        values = simulate(deck, setup.folder, name.removesuffix("_frac"), ["x_start", "x_end"] if drop else ["x_end"])

        # A drop that does not start from X high tests nothing, so it is an error.
        if drop and values["x_start"] < HIGH_FRACTION * setup.vpwr:
            raise NgspiceError(f"{name}: X is {values['x_start']:.4f} V before VDDL falls, not high")
        fractions[name] = values["x_end"] / setup.vpwr
    name, value = worst(fractions)
    return fractions | {"x_vddl_off_frac": value}, name


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Command benches of {CELL}. Under signoff the set-up "
                                     "comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.")
    parser.add_argument("bench", choices=("vddl_sweep", "powerup"))
    parser.add_argument("--corner", help="run by hand at a corner of signoff/cells.limits.toml")
    parser.add_argument("--extracted", action="store_true", help="with --corner, the netlists of signoff extract")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "shifter", help="with --corner, the working folder")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            setup = own_setup(args.corner, args.dir / args.bench / args.corner, schematic=not args.extracted)
        else:
            setup = signoff_setup()
        if args.bench == "vddl_sweep":
            figures = vddl_sweep(setup, log=print)
        else:
            figures, name = powerup(setup)
            print(f"worst case: {name}")
    except (NgspiceError, LibraryError, ValueError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
