import bisect
import os
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ifacelint import deffile
from ifacelint import lef as lefs

# DEF orientations of a placed cell
ORIENTATIONS = {"N": db.Trans.R0, "FN": db.Trans.M90, "S": db.Trans.R180, "FS": db.Trans.M0}

KIT = "sky130_fd_sc_hd"
KIT_ROOT = f"$PDK_ROOT/$PDK/libs.ref/{KIT}"
DEFAULT_LIBRARIES = [
    {"name": "dual", "own": True, "gds": "build/gds/{cell}.gds", "lef": "lef/{cell}.lef"},
    {"name": KIT, "own": False, "prefix": f"{KIT}__",
     "gds": f"{KIT_ROOT}/gds/{KIT}.gds", "lef": f"{KIT_ROOT}/lef/{KIT}.lef"},
]
DEFAULT_TECH_LEF = f"{KIT_ROOT}/techlef/{KIT}__nom.tlef"
ROW_KEYS = {"library", "tech_lef", "row"}
LIBRARY_FILE_KEYS = {"library"}
LIBRARY_KEYS = {"name", "own", "gds", "lef", "prefix"}


class RowError(Exception):
    pass


def expand(text):
    """A path with $VARIABLES, each of which must be set."""
    for name in ("PDK_ROOT", "PDK"):
        if f"${name}" in text and not os.environ.get(name):
            raise RowError(f"{text}: {name} is not set")
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise RowError(f"{text}: unknown variable")
    return Path(expanded)


@lru_cache(maxsize=None)
def read_gds(path, stamp):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RowError(f"{path}: cannot read the GDS ({error})") from None
    return layout


def gds_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RowError(f"{path}: no such GDS")
    return read_gds(str(path.resolve()), path.stat().st_mtime_ns)


# LIBRARIES
@dataclass(frozen=True)
class Library:
    name: str
    own: bool
    gds: str
    lef: str
    prefix: str = ""

    def holds(self, cell):
        return cell.startswith(self.prefix)

    def gds_path(self, cell):
        return expand(self.gds.format(cell=cell))

    def lef_path(self, cell):
        return expand(self.lef.format(cell=cell))


def libraries(entries):
    found = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise RowError("a [[library]] entry is not a table")
        unknown = set(entry) - LIBRARY_KEYS
        if unknown:
            raise RowError(f"library {entry.get('name')}: unknown keys {sorted(unknown)}")
        for key in ("name", "gds", "lef"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise RowError(f"library {entry.get('name')}: no {key}")
        if not isinstance(entry.get("own"), bool):
            raise RowError(f"library {entry['name']}: own must be true or false")
        if not isinstance(entry.get("prefix", ""), str):
            raise RowError(f"library {entry['name']}: prefix must be a string")
        found.append(Library(entry["name"], entry["own"], entry["gds"], entry["lef"],
                             entry.get("prefix", "")))
    if not found:
        raise RowError("no library")
    # Longest prefix first, so that the library without one takes the rest
    return sorted(found, key=lambda library: -len(library.prefix))


# CELLS
@dataclass
class Master:
    name: str
    library: Library
    cell: db.Cell               # copy in the row's layout
    source: db.Layout           # the GDS as read, in its own database unit
    source_cell: db.Cell
    macro: object = None        # lef.Macro, None where the LEF could not be read
    footprint: db.Box = None
    regions: dict = field(default_factory=dict)

    def region(self, layer):
        """Flattened, merged shapes of one layer in the cell's own coordinates."""
        if layer not in self.regions:
            layout = self.cell.layout()
            index = layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def texts(self, layer):
        layout = self.cell.layout()
        index = layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shapes.trans() * shape.text
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
        return found

    @property
    def own(self):
        return self.library.own

    @property
    def supplies(self):
        if self.macro is None:
            return set()
        return {pin.name for pin in self.macro.pins.values() if pin.use in ("POWER", "GROUND")}


@dataclass(frozen=True)
class Placement:
    index: int
    cell: str
    orient: str
    x: int                      # lower left of the footprint, nm
    y: int
    row: int
    own: bool
    name: str = ""              # DEF component

    @property
    def label(self):
        where = f"at ({self.x / 1000:.3f}, {self.y / 1000:.3f})"
        return f"{self.name} ({self.cell}) {where}" if self.name else f"{self.cell} {where}"


# ROW
class Row:
    """Cells abutted at their footprints, in one layout with one instance each."""

    def __init__(self, template, libraries, tech_lef):
        self.template = template
        self.libraries = libraries
        self.tech_lef = tech_lef
        self.row_height = round(template.site("unithd")["height"] * 1000)
        self.site_width = round(template.site("unithd")["width"] * 1000)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ROW")
        self.masters = {}
        self.placements = []
        self.lef_error = None
        self.regions = {}
        self.origin = (0, 0)    # lower left of the first row, nm
        self.nets = {}          # (placement index, pin): DEF net

    # MASTERS
    def library_of(self, cell):
        for library in self.libraries:
            if library.holds(cell):
                return library
        raise RowError(f"{cell}: no library holds it")

    def load(self, names):
        """Reads the GDS of each cell and then every LEF in one go."""
        for name in names:
            if name in self.masters:
                continue
            library = self.library_of(name)
            source = gds_layout(library.gds_path(name))
            source_cell = source.cell(name)
            if source_cell is None:
                raise RowError(f"{library.gds_path(name)}: no cell {name}")
            copy = self.layout.create_cell(name)
            copy.copy_tree(source_cell)
            self.masters[name] = Master(name, library, copy, source, source_cell)

        paths = sorted({str(master.library.lef_path(name)) for name, master in self.masters.items()})
        try:
            macros = lefs.read(paths, expand(self.tech_lef))
        except lefs.LefError as error:
            self.lef_error = str(error)
            macros = {}
        for name, master in self.masters.items():
            master.macro = macros.get(name)
            if master.macro is None and self.lef_error is None:
                self.lef_error = f"{name}: no MACRO in {master.library.lef_path(name)}"
            master.footprint = self.footprint(master)

    def footprint(self, master):
        """The LEF's SIZE at its ORIGIN, or the boundary layer where the LEF could not be read."""
        if master.macro is not None:
            width, height = master.macro.size
            x, y = master.macro.origin
            return db.Box(-x, -y, width - x, height - y)
        box = master.region(self.template.layer(self.template["boundary"]["layer"])).bbox()
        if box.empty():
            raise RowError(f"{master.name}: no LEF and no boundary to place it by")
        return box

    # PLACEMENT
    def trans(self, placement):
        turn = ORIENTATIONS[placement.orient]
        box = turn * self.masters[placement.cell].footprint
        return db.Trans(placement.x - box.left, placement.y - box.bottom) * turn

    def box(self, placement):
        return self.trans(placement) * self.masters[placement.cell].footprint

    def place(self, cell, orient, x, y, name=""):
        if orient not in ORIENTATIONS:
            raise RowError(f"{cell}: unknown orientation '{orient}' "
                           f"(one of {' '.join(ORIENTATIONS)})")
        master = self.masters[cell]
        placement = Placement(len(self.placements), cell, orient, x, y,
                              (y - self.origin[1]) // self.row_height, master.own, name)
        self.placements.append(placement)
        self.top.insert(db.CellInstArray(master.cell.cell_index(), self.trans(placement)))
        self.regions.clear()
        return placement

    # GEOMETRY
    def region(self, layer):
        """Flattened, merged shapes of one (number, datatype) layer over the whole row."""
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def layer(self, name):
        return self.template.layer(name)

    def junctions(self):
        """Side-by-side junctions: left and right placement, x and the shared y span, in nm."""
        by_left = {}
        for placement in self.placements:
            by_left.setdefault(self.box(placement).left, []).append(placement)
        found = []
        for left in self.placements:
            box = self.box(left)
            for right in by_left.get(box.right, []):
                other = self.box(right)
                low, high = max(box.bottom, other.bottom), min(box.top, other.top)
                if high > low:
                    found.append((left, right, box.right, low, high))
        return found

    def stacked_junctions(self):
        """Junctions above and below: lower and upper placement, y and the shared x span, in nm.
        Footprints that meet only at a corner share no span and make no junction."""
        boxes = [(self.box(placement), placement) for placement in self.placements]
        by_bottom = {}
        for box, placement in sorted(boxes, key=lambda entry: entry[0].left):
            by_bottom.setdefault(box.bottom, []).append((box.left, box.right, placement))
        rights = {y: [right for _, right, _ in above] for y, above in by_bottom.items()}

        # Cells that share a bottom share a row, where build() lets none overlap, so that in
        # order of left edge their right edges rise too and can be bisected.
        found = []
        for box, lower in boxes:
            above = by_bottom.get(box.top, [])
            first = bisect.bisect_right(rights.get(box.top, []), box.left)
            for left, right, upper in above[first:]:
                if left >= box.right:
                    break
                found.append((lower, upper, box.top, max(left, box.left), min(right, box.right)))
        return found

    def at(self, box):
        """Placements whose footprint touches a box, or the nearest where none does."""
        touching = [p for p in self.placements if self.box(p).touches(box)]
        if touching or not self.placements:
            return touching
        centre = box.center()
        return [min(self.placements, key=lambda p: self.box(p).center().sq_distance(centre))]


# ROW FILE
def parse_entry(entry, row):
    """A cell name with an optional orientation, or a count of empty sites."""
    if isinstance(entry, bool):
        raise RowError(f"row {row}: {entry!r} is neither a cell nor a count of sites")
    if isinstance(entry, int):
        if entry < 1:
            raise RowError(f"row {row}: an empty span needs at least one site, not {entry}")
        return None, None, entry
    if not isinstance(entry, str):
        raise RowError(f"row {row}: {entry!r} is neither a cell nor a count of sites")
    words = entry.split()
    if len(words) not in (1, 2):
        raise RowError(f"row {row}: '{entry}' is not 'CELL' or 'CELL ORIENT'")
    orient = words[1] if len(words) == 2 else None
    if orient is not None and orient not in ORIENTATIONS:
        raise RowError(f"row {row}: unknown orientation '{orient}' in '{entry}' "
                       f"(one of {' '.join(ORIENTATIONS)})")
    return words[0], orient, 0


def read_rows(data, source):
    rows = data.get("row")
    if not isinstance(rows, list) or not rows:
        raise RowError(f"{source}: no [[row]]")
    parsed = []
    for number, row in enumerate(rows):
        if not isinstance(row, dict) or set(row) != {"cells"}:
            raise RowError(f"{source}: row {number} must hold exactly 'cells'")
        cells = row["cells"]
        if not isinstance(cells, list) or not cells:
            raise RowError(f"{source}: row {number} has no cells")
        parsed.append([parse_entry(entry, number) for entry in cells])
    return parsed


def build(template, rows, library_entries=None, tech_lef=None):
    """A Row from parsed rows: lists of (cell, orientation or None, empty sites)."""
    row = Row(template, libraries(library_entries or DEFAULT_LIBRARIES),
              tech_lef or DEFAULT_TECH_LEF)
    row.load([cell for entries in rows for cell, _, _ in entries if cell])

    taken = {}
    for number, entries in enumerate(rows):
        x = 0
        default = "N" if number % 2 == 0 else "FS"
        for cell, orient, empty in entries:
            if cell is None:
                x += empty * row.site_width
                continue
            footprint = row.masters[cell].footprint
            spans = max(1, -(-footprint.height() // row.row_height))
            for level in range(number, number + spans):
                for left, right, other in taken.get(level, []):
                    if x < right and left < x + footprint.width():
                        raise RowError(f"row {number}: {cell} at x = {x / 1000:.3f} overlaps "
                                       f"{other} in row {level}")
            placement = row.place(cell, orient or default, x, number * row.row_height)
            for level in range(number, number + spans):
                taken.setdefault(level, []).append((x, x + footprint.width(), placement.label))
            x += footprint.width()
    return row


def read_toml(path, kind, keys):
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RowError(f"{path}: cannot read the {kind} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: garbled {kind}: {error}") from None
    unknown = set(data) - keys
    if unknown:
        raise RowError(f"{path}: unknown keys {sorted(unknown)}")
    return data


def read_libraries(path):
    """The [[library]] tables of a library file, which replace the defaults for a DEF."""
    path = Path(path)
    data = read_toml(path, "library file", LIBRARY_FILE_KEYS)
    entries = data.get("library")
    if not isinstance(entries, list) or not entries:
        raise RowError(f"{path}: no [[library]] tables")
    return entries


def load(path, template, library=None, tech_lef=None):
    """A Row from a row file, or from a placed DEF where the path ends in .def."""
    path = Path(path)
    if path.suffix.lower() == ".def":
        entries = read_libraries(library) if library is not None else None
        return load_def(path, template, entries, tech_lef)
    if library is not None or tech_lef is not None:
        raise RowError(f"{path}: a row file names its own libraries and tech LEF, so "
                       f"--library and --tech-lef are for a DEF only")
    data = read_toml(path, "row file", ROW_KEYS)
    tech_lef = data.get("tech_lef")
    if tech_lef is not None and not isinstance(tech_lef, str):
        raise RowError(f"{path}: tech_lef must be a path")
    entries = data.get("library")
    if entries is not None and not isinstance(entries, list):
        raise RowError(f"{path}: library must be a list of [[library]] tables")
    return build(template, read_rows(data, path), entries, tech_lef)


# PLACED DEF
def def_origin(row, design):
    """Lower left of the lowest unithd row. Every row must start on its site grid, and the
    unithd rows must alternate N and FS upwards from it, as the rows of a row file do."""
    first = None
    for found in design.rows:
        if found.site not in row.template["site"]:
            raise RowError(f"{design.path}:{found.line}: ROW {found.name} has site {found.site}, "
                           f"which the rule file does not define")
        if found.site == "unithd" and (first is None or (found.y, found.x) < (first.y, first.x)):
            first = found
    if first is None:
        raise RowError(f"{design.path}: no ROW of site unithd")

    for found in design.rows:
        where = f"{design.path}:{found.line}: ROW {found.name}"
        offset = found.y - first.y
        if offset % row.row_height or (found.x - first.x) % row.site_width:
            raise RowError(f"{where} at ({found.x / 1000:.3f}, {found.y / 1000:.3f}) is off the "
                           f"site grid of the lowest unithd row at ({first.x / 1000:.3f}, "
                           f"{first.y / 1000:.3f})")
        expected = "N" if offset // row.row_height % 2 == 0 else "FS"
        if found.site == "unithd" and found.orient != expected:
            raise RowError(f"{where} is {found.orient} where {expected} is due, since unithd rows "
                           f"alternate N and FS upwards from N at y = {first.y / 1000:.3f}")
    return first.x, first.y


def def_overlaps(row, path):
    """Footprints that share a unithd row must not overlap."""
    spans = {}
    for placement in row.placements:
        box = row.box(placement)
        low = (box.bottom - row.origin[1]) // row.row_height
        high = -(-(box.top - row.origin[1]) // row.row_height)
        for level in range(low, high):
            spans.setdefault(level, []).append((box.left, box.right, placement))
    for level, found in sorted(spans.items()):
        found.sort(key=lambda span: (span[0], span[1]))
        for (_, right, first), (left, _, second) in zip(found, found[1:]):
            if left < right:
                raise RowError(f"{path}: {second.label} overlaps {first.label} in row {level}")


def def_nets(row, design):
    """Net of each connected pin, by placement index and pin name."""
    by_name = {placement.name: placement for placement in row.placements}
    nets = {}
    for net, pins in design.nets.items():
        for component, pin in pins:
            placement = by_name[component]
            macro = row.masters[placement.cell].macro
            if macro is not None and pin not in macro.pins:
                raise RowError(f"{design.path}: net {net} connects {placement.label} pin {pin}, "
                               f"which its LEF does not hold")
            key = (placement.index, pin)
            if key in nets:
                raise RowError(f"{design.path}: {placement.label} pin {pin} is on nets "
                               f"{nets[key]} and {net}")
            nets[key] = net
    return nets


def build_def(template, design, library_entries=None, tech_lef=None):
    """A Row of the placements of a DEF, each at its location and orientation."""
    row = Row(template, libraries(library_entries or DEFAULT_LIBRARIES),
              tech_lef or DEFAULT_TECH_LEF)
    row.origin = def_origin(row, design)
    if not design.components:
        raise RowError(f"{design.path}: COMPONENTS holds no cell")
    row.load(list(dict.fromkeys(component.cell for component in design.components)))

    die = db.Region(db.Polygon([db.Point(x, y) for x, y in design.die]))
    for component in design.components:
        placement = row.place(component.cell, component.orient, component.x, component.y,
                              component.name)
        if not (db.Region(row.box(placement)) - die).is_empty():
            raise RowError(f"{design.path}:{component.line}: {placement.label} reaches outside "
                           f"the DIEAREA")
    def_overlaps(row, design.path)
    row.nets = def_nets(row, design)
    return row


def load_def(path, template, library_entries=None, tech_lef=None):
    try:
        design = deffile.read(path)
    except deffile.DefError as error:
        raise RowError(str(error)) from None
    return build_def(template, design, library_entries, tech_lef)
