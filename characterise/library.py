import ast
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "characterise" / "cells.toml"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
SUPPLIES = ("VDDL", "VPWR", "VGND")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vpwr: float
    vddl: float
    temp: float

    def volts(self, supply):
        try:
            return {"VPWR": self.vpwr, "VDDL": self.vddl, "VGND": 0.0}[supply]
        except KeyError:
            raise LibraryError(f"no voltage for supply {supply}") from None

    @property
    def library_name(self):
        """dual_tt_025C_1v80_0v50"""
        temp = f"n{-self.temp:03.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        return f"dual_{self.name}_{temp}C_{_volts_word(self.vpwr)}_{_volts_word(self.vddl)}"


def _volts_word(volts):
    return f"{volts:.2f}".replace(".", "v")


@dataclass(frozen=True)
class Cell:
    name: str
    physical: bool = False
    about: str = ""
    pins: dict = field(default_factory=dict)          # signal pin: supply
    outputs: dict = field(default_factory=dict)       # output pin: function
    slews_ns: tuple = ()
    loads_ff: tuple = ()
    isolation_enable: str = ""                        # enable pin of an isolation cell

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin not in self.outputs]

    def evaluate(self, output, state):
        return evaluate(self.outputs[output], state)

    def arcs(self):
        """(input, output, side state, input edge, output edge) for each switching input edge."""
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                others = [other for other in self.inputs if other != pin]
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    low = self.evaluate(output, {**side, pin: 0})
                    high = self.evaluate(output, {**side, pin: 1})
                    if low == high:
                        continue
                    rising = "rise" if high > low else "fall"
                    falling = "fall" if rising == "rise" else "rise"
                    found.append((pin, output, side, "rise", rising))
                    found.append((pin, output, side, "fall", falling))
        return found

    def states(self):
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]


# FUNCTIONS

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def evaluate(function, state):
    """Value (0 or 1) of a Liberty function of ! & | and parentheses for the given pin values."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").strip()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise LibraryError(f"function {function!r} does not parse") from None

    def value(node):
        if isinstance(node, ast.BoolOp):
            results = [value(item) for item in node.values]
            return all(results) if isinstance(node.op, ast.And) else any(results)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Not):
            return not value(node.operand)
        if isinstance(node, ast.Name):
            if node.id not in state:
                raise LibraryError(f"function {function!r} names {node.id}, which is no input")
            return bool(state[node.id])
        raise LibraryError(f"function {function!r} holds something other than ! & | and pins")

    return int(value(tree.body))


# LOADING

def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path} does not parse: {error}") from None


def _index(values, what, name):
    if not isinstance(values, list) or len(values) < 2:
        raise LibraryError(f"{name}: {what} needs two or more points")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LibraryError(f"{name}: {what} holds {value!r}, not a positive number")
    if any(after <= before for before, after in zip(values, values[1:])):
        raise LibraryError(f"{name}: {what} does not rise strictly")
    return tuple(float(value) for value in values)


def load_cells(path=CELLS):
    cells = {}
    for name, data in _read(path).items():
        if not isinstance(data, dict):
            raise LibraryError(f"{path}: {name} is not a table")
        about = data.get("about", "")
        if not isinstance(about, str):
            raise LibraryError(f"{path}: {name} about is not a string")
        if data.get("physical"):
            unknown = set(data) - {"physical", "about"}
            if unknown:
                raise LibraryError(f"{path}: physical cell {name} has keys {sorted(unknown)}")
            cells[name] = Cell(name, physical=True, about=about)
            continue
        unknown = set(data) - {"pins", "outputs", "slews_ns", "loads_ff", "about", "isolation_enable"}
        missing = {"pins", "outputs", "slews_ns", "loads_ff"} - set(data)
        if unknown or missing:
            raise LibraryError(f"{path}: {name} has unknown keys {sorted(unknown)} or lacks {sorted(missing)}")
        pins, outputs = data["pins"], data["outputs"]
        if not isinstance(pins, dict) or not isinstance(outputs, dict):
            raise LibraryError(f"{path}: {name} pins and outputs must be tables")
        for output, function in outputs.items():
            if not isinstance(function, str):
                raise LibraryError(f"{path}: {name} output {output} has function {function!r}, not a string")
        for pin, supply in pins.items():
            if supply not in SUPPLIES or supply == "VGND":
                raise LibraryError(f"{path}: {name} pin {pin} is on {supply!r}, not VPWR or VDDL")
        for output in outputs:
            if output not in pins:
                raise LibraryError(f"{path}: {name} output {output} has no supply in pins")
        cell = Cell(name, about=about, pins=dict(pins), outputs=dict(outputs),
                    slews_ns=_index(data["slews_ns"], "slews_ns", name),
                    loads_ff=_index(data["loads_ff"], "loads_ff", name),
                    isolation_enable=data.get("isolation_enable", ""))
        if not cell.inputs:
            raise LibraryError(f"{path}: {name} has no input")
        if "isolation_enable" in data and cell.isolation_enable not in cell.inputs:
            raise LibraryError(f"{path}: {name} isolation_enable {cell.isolation_enable!r} is no input")
        for output in outputs:
            for state in cell.states():
                cell.evaluate(output, state)
        if not cell.arcs():
            raise LibraryError(f"{path}: no input of {name} switches an output")
        cells[name] = cell
    return cells


def load_corners(path=LIMITS):
    data = _read(path)
    corners = []
    for entry in data.get("corner", []):
        try:
            process = entry["process"]
            corner = Corner(entry["name"], process, float(entry["vdd"]), float(entry["params"]["vddl"]),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LibraryError(f"{path}: a corner lacks name, process, vdd, temp or params.vddl ({error})") from None
        if process not in PROCESSES:
            raise LibraryError(f"{path}: corner {corner.name} has process {process!r}")
        corners.append(corner)
    if not corners:
        raise LibraryError(f"{path} defines no corner")
    return corners
