import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    shapes: tuple       # ((layer, (x0, y0, x1, y1)), ...) in nm, sorted


@dataclass(frozen=True)
class Macro:
    name: str
    cls: str            # odb's CORE_WELLTAP comes back as CORE WELLTAP
    site: str | None
    symmetry: tuple
    size: tuple         # nm
    origin: tuple       # nm
    pins: dict
    obstructions: tuple
    path: str


@dataclass(frozen=True)
class _Tech:
    layers: frozenset
    sites: frozenset
    units: int


# STATEMENTS
NAME = r'[^\s;#"]+'
NUMBER = r"-?\d+(?:\.\d+)?"
AXIS = r"(?:X|Y|R90)"
GEOMETRY = {
    "LAYER": rf"LAYER ({NAME}) ;",
    "RECT": rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;",
    "END": r"END",
}

# Only the statements that the kit's sky130_fd_sc_hd.lef and our lef/*.lef hold.
# POLYGON is not among them; odb keeps one as a polygon and also splits it into boxes.
GRAMMAR = {
    "LIBRARY": {
        "VERSION": rf"VERSION {NUMBER} ;",
        "NOWIREEXTENSIONATPIN": r"NOWIREEXTENSIONATPIN ON ;",
        "BUSBITCHARS": r'BUSBITCHARS "\[\]" ;',
        "DIVIDERCHAR": r'DIVIDERCHAR "/" ;',
        "MACRO": rf"MACRO ({NAME})",
        "END": r"END LIBRARY",
    },
    "MACRO": {
        "CLASS": r"CLASS (CORE(?: WELLTAP| SPACER| ANTENNACELL)?) ;",
        "FOREIGN": rf"FOREIGN {NAME} ;",
        "ORIGIN": rf"ORIGIN ({NUMBER}) ({NUMBER}) ;",
        "SIZE": rf"SIZE ({NUMBER}) BY ({NUMBER}) ;",
        "SYMMETRY": rf"SYMMETRY ({AXIS}(?: {AXIS}){{0,2}}) ;",
        "SITE": rf"SITE ({NAME}) ;",
        "PIN": rf"PIN ({NAME})",
        "OBS": r"OBS",
        "END": rf"END ({NAME})",
    },
    "PIN": {
        "DIRECTION": r"DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU) ;",
        "USE": r"USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG) ;",
        "SHAPE": r"SHAPE ABUTMENT ;",
        "ANTENNAGATEAREA": rf"ANTENNAGATEAREA {NUMBER} ;",
        "ANTENNADIFFAREA": rf"ANTENNADIFFAREA {NUMBER} ;",
        "PORT": r"PORT",
        "END": rf"END ({NAME})",
    },
    "PORT": GEOMETRY,
    "OBS": GEOMETRY,
}
BLOCKS = {"MACRO", "PIN", "PORT", "OBS", "END"}

TECH_TOP = {
    "VERSION": rf"VERSION {NUMBER} ;",
    "BUSBITCHARS": r'BUSBITCHARS "\[\]" ;',
    "DIVIDERCHAR": r'DIVIDERCHAR "/" ;',
    "MANUFACTURINGGRID": rf"MANUFACTURINGGRID {NUMBER} ;",
    "USEMINSPACING": r"USEMINSPACING OBS (?:ON|OFF) ;",
    "UNITS": r"UNITS",
    "PROPERTYDEFINITIONS": r"PROPERTYDEFINITIONS",
    "LAYER": rf"LAYER ({NAME})",
    "SITE": rf"SITE ({NAME})",
    "VIA": rf"VIA ({NAME})(?: DEFAULT)?",
    "VIARULE": rf"VIARULE ({NAME})(?: GENERATE)?",
    "END": r"END LIBRARY",
}

COMMENT = re.compile(r"(^|\s)#.*")
OBSOLETE_PIN_EXTENSION = ("[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN "
                          "statement is obsolete")
MARKER = "ifacelint-lef"

# ODB SCRIPT
SCRIPT = r'''
import json
import sys

import odb


def boxes(shapes):
    return [[box.getTechLayer().getName() if box.getTechLayer() else None,
             box.xMin(), box.yMin(), box.xMax(), box.yMax()] for box in shapes]


output, tech, *cells = sys.argv[1:]
database = odb.dbDatabase.create()
print("MARKER reading", tech, flush=True)
odb.read_lef(database, tech)
if database.getTech() is None:
    sys.exit(f"odb made no technology from {tech}")

files = []
for path in cells:
    print("MARKER reading", path, flush=True)
    library = odb.read_lef(database, path)
    if library is None:
        sys.exit(f"odb made no library from {path}")
    macros = []
    for master in library.getMasters():
        site = master.getSite()
        macros.append({
            "name": master.getName(),
            "type": master.getType(),
            "site": site.getName() if site else None,
            "symmetry": [master.getSymmetryX(), master.getSymmetryY(), master.getSymmetryR90()],
            "size": [master.getWidth(), master.getHeight()],
            "origin": list(master.getOrigin()),
            "pins": [{"name": term.getName(), "direction": term.getIoType(),
                      "use": term.getSigType(),
                      "shapes": [box for pin in term.getMPins()
                                 for box in boxes(pin.getGeometry())]}
                     for term in master.getMTerms()],
            "obstructions": boxes(master.getObstructions()),
        })
    files.append(macros)

with open(output, "w") as stream:
    json.dump({"units": database.getTech().getDbUnitsPerMicron(), "files": files}, stream)
print("MARKER done", flush=True)
'''.replace("MARKER", MARKER)

_CACHE = {}


def _text(path, kind):
    try:
        return Path(path).read_bytes().decode("ascii")
    except OSError as error:
        raise LefError(f"{path}: cannot read the {kind} ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise LefError(f"{path}: the {kind} is not ASCII (byte {error.start})") from None


def _statements(text):
    for number, line in enumerate(text.splitlines(), 1):
        words = COMMENT.sub("", line).split()
        if words:
            yield number, words


def _match(table, block, words, where):
    keyword, line = words[0], " ".join(words)
    if keyword not in table:
        raise LefError(f"{where}: unknown keyword {keyword} inside {block}")
    match = re.fullmatch(table[keyword], line)
    if match:
        return match
    if keyword not in BLOCKS and words[-1] != ";":
        raise LefError(f"{where}: {keyword} statement does not end with ';'")
    raise LefError(f"{where}: garbled {keyword} statement '{line}'")


def _on_grid(text, units, where):
    steps = Decimal(text) * units
    if steps != steps.to_integral_value():
        raise LefError(f"{where}: {text} is off the database grid of 1/{units} um")
    return int(steps)


# TECH LEF PASS
def _check_tech(path):
    """Layer and site names and database units of a tech LEF.

    Only the top level is checked; odb reads the inside of each block.
    """
    layers, sites, units = set(), set(), None
    closing, ended = None, False
    for number, words in _statements(_text(path, "tech LEF")):
        where = f"{path}:{number}"
        if ended:
            raise LefError(f"{where}: statement after END LIBRARY")
        if closing:
            line = " ".join(words)
            if line == f"END {closing}":
                closing = None
            elif closing == "UNITS" and words[0] == "DATABASE":
                found = re.fullmatch(r"DATABASE MICRONS (\d+) ;", line)
                if not found or int(found[1]) == 0:
                    raise LefError(f"{where}: garbled DATABASE statement '{line}'")
                units = int(found[1])
            continue

        match = _match(TECH_TOP, "the tech LEF", words, where)
        keyword = words[0]
        if keyword == "END":
            ended = True
        elif keyword in ("UNITS", "PROPERTYDEFINITIONS"):
            closing = keyword
        elif keyword in ("LAYER", "SITE", "VIA", "VIARULE"):
            closing = match[1]
            if keyword == "LAYER":
                layers.add(match[1])
            elif keyword == "SITE":
                sites.add(match[1])

    if closing:
        raise LefError(f"{path}: the tech LEF ends inside {closing}")
    if not ended:
        raise LefError(f"{path}: the tech LEF has no END LIBRARY")
    if units is None:
        raise LefError(f"{path}: the tech LEF has no DATABASE MICRONS")
    if not layers:
        raise LefError(f"{path}: the tech LEF defines no LAYER")
    return _Tech(frozenset(layers), frozenset(sites), units)


# CELL LEF PASS
def _close(frame, ended, required, where):
    """END of a MACRO or PIN block, which must name the block and follow its required statements."""
    block, name = frame["block"], frame["name"]
    if ended != name:
        raise LefError(f"{where}: END {ended} closes {block} {name}")
    for statement in required:
        if statement not in frame["seen"]:
            raise LefError(f"{where}: {block} {name} has no {statement}")


def _check_cells(path, tech):
    """Macros of a cell LEF with their pins in LEF order, and the warnings odb may give for it."""
    macros, expected = {}, set()
    frames = [{"block": "LIBRARY", "name": None, "seen": {}}]
    layer, ended = None, False
    for number, words in _statements(_text(path, "LEF")):
        where = f"{path}:{number}"
        if ended:
            raise LefError(f"{where}: statement after END LIBRARY")
        frame = frames[-1]
        block, name, seen = frame["block"], frame["name"], frame["seen"]
        match = _match(GRAMMAR[block], block, words, where)
        keyword = words[0]
        if keyword not in BLOCKS and block not in ("PORT", "OBS"):
            if keyword in seen:
                raise LefError(f"{where}: {keyword} is given twice in {block} "
                               f"{name or ''}".rstrip())
            seen[keyword] = match

        # LIBRARY
        if block == "LIBRARY":
            if keyword == "NOWIREEXTENSIONATPIN":
                expected.add(OBSOLETE_PIN_EXTENSION)
            elif keyword == "MACRO":
                if match[1] in macros:
                    raise LefError(f"{where}: MACRO {match[1]} is defined twice "
                                   f"(first at line {macros[match[1]]['line']})")
                macros[match[1]] = {"line": number, "pins": [], "obstructions": False}
                frames.append({"block": "MACRO", "name": match[1], "seen": {}})
            elif keyword == "END":
                ended = True

        # MACRO
        elif block == "MACRO":
            macro = macros[name]
            if keyword in ("ORIGIN", "SIZE"):
                values = [_on_grid(value, tech.units, where) for value in match.groups()]
                if keyword == "SIZE" and min(values) <= 0:
                    raise LefError(f"{where}: SIZE of {name} is not positive")
            elif keyword == "SYMMETRY":
                axes = match[1].split()
                if len(set(axes)) != len(axes):
                    raise LefError(f"{where}: SYMMETRY names an axis twice")
            elif keyword == "SITE" and match[1] not in tech.sites:
                expected.add(f"[WARNING ODB-0186] macro {name} references unknown site {match[1]}")
            elif keyword == "PIN":
                if match[1] in macro["pins"]:
                    raise LefError(f"{where}: PIN {match[1]} is defined twice in {name}")
                macro["pins"].append(match[1])
                frames.append({"block": "PIN", "name": match[1], "seen": {}})
            elif keyword == "OBS":
                if macro["obstructions"]:
                    raise LefError(f"{where}: second OBS in {name}")
                macro["obstructions"] = True
                frames.append({"block": "OBS", "name": None, "seen": {}})
                layer = None
            elif keyword == "END":
                _close(frame, match[1], ("CLASS", "SIZE"), where)
                macro["class"] = seen["CLASS"][1]
                frames.pop()

        # PIN
        elif block == "PIN":
            if keyword == "PORT":
                seen["PORT"] = match
                frames.append({"block": "PORT", "name": None, "seen": {}})
                layer = None
            elif keyword == "END":
                _close(frame, match[1], ("DIRECTION", "USE", "PORT"), where)
                frames.pop()

        # PORT AND OBS
        elif keyword == "LAYER":
            if layer and not layer[1]:
                raise LefError(f"{where}: LAYER {layer[0]} holds no RECT")
            if match[1] not in tech.layers:
                raise LefError(f"{where}: layer {match[1]} is not in the tech LEF")
            layer = [match[1], 0]
        elif keyword == "RECT":
            if not layer:
                raise LefError(f"{where}: RECT before any LAYER in {block}")
            x0, y0, x1, y1 = (_on_grid(value, tech.units, where) for value in match.groups())
            if x0 == x1 or y0 == y1:
                raise LefError(f"{where}: RECT has no area")
            layer[1] += 1
        else:
            if not layer or not layer[1]:
                raise LefError(f"{where}: {block} holds no shape")
            frames.pop()

    if len(frames) > 1:
        raise LefError(f"{path}: the LEF ends inside {frames[-1]['block']} "
                       f"{frames[-1]['name'] or ''}".rstrip())
    if not ended:
        raise LefError(f"{path}: the LEF has no END LIBRARY")
    if not macros:
        raise LefError(f"{path}: the LEF holds no MACRO")
    return macros, expected


# ODB RUN
def _run_odb(cells, tech, expected):
    """Units and macros of each cell LEF as odb reads them after the tech LEF.

    Every warning or error odb prints fails the read, except the obsolescence
    warning for the kit's NOWIREEXTENSIONATPIN and ODB-0186 for an unknown site,
    and only in a file where the statement pass saw the statement that draws them.
    """
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LefError("openroad is not on PATH; the LEF cannot be read")

    with tempfile.TemporaryDirectory(prefix="ifacelint-lef-") as folder:
        script, output = Path(folder) / "read_lef.py", Path(folder) / "macros.json"
        script.write_text(SCRIPT)
        run = subprocess.run([openroad, "-no_init", "-no_splash", "-python", str(script),
                              str(output), str(tech), *map(str, cells)],
                             capture_output=True, text=True, errors="replace")

        # MESSAGES BY FILE
        reading, problems, done = None, [], False
        allowed = set()
        for line in run.stdout.splitlines():
            if line.startswith(f"{MARKER} reading "):
                reading = line.removeprefix(f"{MARKER} reading ")
                allowed = expected.get(reading, set())
            elif line == f"{MARKER} done":
                done = True
            elif line.startswith(("[WARNING", "[ERROR")):
                if line in allowed or (OBSOLETE_PIN_EXTENSION in allowed
                                       and line.startswith(OBSOLETE_PIN_EXTENSION)):
                    continue
                problems.append((reading or str(tech), line))
        if problems:
            reading, line = problems[0]
            more = f" and {len(problems) - 1} more" if len(problems) > 1 else ""
            raise LefError(f"{reading}: odb says {line}{more}")
        if run.returncode != 0 or not done:
            tail = run.stderr.strip().splitlines()[-1:] or ["no message"]
            raise LefError(f"{reading or tech}: openroad exited with {run.returncode} while "
                           f"reading it: {tail[0]}")

        try:
            return json.loads(output.read_text())
        except (OSError, ValueError) as error:
            raise LefError(f"openroad wrote no readable result for {tech}: {error}") from None


def _nm(value, units, where):
    nm, remainder = divmod(value * 1000, units)
    if remainder:
        raise LefError(f"{where}: {value} database units is not a whole nanometre")
    return nm


def _shapes(boxes, units, where):
    shapes = []
    for layer, *corners in boxes:
        if layer is None:
            raise LefError(f"{where}: odb returned a shape without a layer")
        shapes.append((layer, tuple(_nm(value, units, where) for value in corners)))
    return tuple(sorted(shapes))


def _macro(found, checked, units, path):
    where = f"{path}: {found['name']}"
    pins = {term["name"]: term for term in found["pins"]}
    if sorted(pins) != sorted(checked["pins"]):
        raise LefError(f"{where}: odb read pins {sorted(pins)}, the statement pass "
                       f"{sorted(checked['pins'])}")
    cls = found["type"].replace("_", " ")
    if cls != checked["class"]:
        raise LefError(f"{where}: odb read CLASS {cls}, the statement pass {checked['class']}")

    return Macro(
        name=found["name"],
        cls=cls,
        site=found["site"],
        symmetry=tuple(axis for axis, on in zip(("X", "Y", "R90"), found["symmetry"]) if on),
        size=tuple(_nm(value, units, where) for value in found["size"]),
        origin=tuple(_nm(value, units, where) for value in found["origin"]),
        pins={name: Pin(name, pins[name]["direction"], pins[name]["use"],
                        _shapes(pins[name]["shapes"], units, f"{where} {name}"))
              for name in checked["pins"]},
        obstructions=_shapes(found["obstructions"], units, where),
        path=str(path),
    )


def _stamp(path, kind):
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise LefError(f"{path}: cannot read the {kind} ({error.strerror})") from None
    return str(path.resolve()), status.st_mtime_ns, status.st_size


# READ
def read(paths, tech_lef):
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    if not paths:
        raise LefError("no cell LEF given")
    key = (tuple(_stamp(path, "LEF") for path in paths), _stamp(tech_lef, "tech LEF"))
    if key in _CACHE:
        return dict(_CACHE[key])

    cells = [Path(stamp[0]) for stamp in key[0]]
    tech = _check_tech(Path(key[1][0]))
    checked, expected, defined = [], {}, {}
    for path in cells:
        macros, expected[str(path)] = _check_cells(path, tech)
        for name in macros:
            if name in defined:
                raise LefError(f"{path}:{macros[name]['line']}: MACRO {name} is defined "
                               f"before in {defined[name]}")
            defined[name] = path
        checked.append(macros)

    result = _run_odb(cells, Path(key[1][0]), expected)
    units, files = result["units"], result["files"]
    if len(files) != len(cells):
        raise LefError(f"odb returned {len(files)} files for {len(cells)} cell LEFs")
    macros = {}
    for path, read_macros, checked_macros in zip(cells, files, checked):
        names = [macro["name"] for macro in read_macros]
        if sorted(names) != sorted(checked_macros):
            raise LefError(f"{path}: odb read macros {sorted(names)}, the statement pass "
                           f"{sorted(checked_macros)}")
        for macro in read_macros:
            macros[macro["name"]] = _macro(macro, checked_macros[macro["name"]], units, path)

    _CACHE[key] = macros
    return dict(macros)
