import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ifacelint import template as rules

LAYERS = ["diff", "tap", "poly", "li1", "met1"]
ORIENTATIONS = [db.Trans.R0, db.Trans.R90, db.Trans.R180, db.Trans.R270,
                db.Trans.M0, db.Trans.M45, db.Trans.M90, db.Trans.M135]
KIT_LIBRARY = "sky130_fd_sc_hd"


class OriginalError(Exception):
    pass


@dataclass
class Drawn:
    name: str
    boundary: db.Box
    shapes: dict


@dataclass(frozen=True)
class Finding:
    cell: str
    verdict: str       # PASS, FAIL, ERROR, or DEVICES for a cell that signoff judges
    detail: str

    def __str__(self):
        if self.verdict == "DEVICES":
            return f"{self.cell}: {self.detail}"
        return f"{self.cell}: {self.verdict}, {self.detail}"


def default_kit_gds():
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not pdk:
        return None
    return Path(root) / pdk / "libs.ref" / KIT_LIBRARY / "gds" / f"{KIT_LIBRARY}.gds"


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise OriginalError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OriginalError(f"{path}: cannot read the GDS ({error})") from None
    return layout


def layer_numbers(template):
    return {name: template.layer(name) for name in LAYERS + [template["boundary"]["layer"]]}


def drawn(layout, cell, numbers, boundary_layer, scale=1.0):
    """Boundary box and flattened regions of one cell, scaled to the kit's database unit."""
    magnify = db.ICplxTrans(scale)
    regions = {}
    for name, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.transformed(magnify)
    boundary = regions.pop(boundary_layer).bbox()
    if boundary.empty():
        number, datatype = numbers[boundary_layer]
        raise OriginalError(f"{cell.name} has no boundary on {boundary_layer} "
                            f"({number}/{datatype})")
    return Drawn(cell.name, boundary, regions)


# KIT
class Kit:
    """The kit's cells by boundary size, with their regions read when first compared.

    The kit's GDS holds no prBoundary (235/4), and its tap and fill cells have no
    236/0 either, so the kit's outline is read from areaid_sc (81/4), the template's
    boundary layer, which every kit cell holds.
    """

    def __init__(self, path, template):
        self.path = Path(path)
        self.layout = read_gds(self.path)
        self.numbers = layer_numbers(template)
        self.boundary_layer = template["boundary"]["layer"]
        self.sizes = {}
        self.cells = {}
        number, datatype = self.numbers[self.boundary_layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            raise OriginalError(f"{self.path}: no shape on the boundary layer {number}/{datatype}")
        for cell in self.layout.each_cell():
            box = db.Region(cell.begin_shapes_rec(index)).bbox()
            if box.empty():
                raise OriginalError(f"{self.path}: kit cell {cell.name} has no boundary on "
                                    f"{number}/{datatype}")
            self.sizes.setdefault((box.width(), box.height()), []).append(cell.name)

    @property
    def dbu(self):
        return self.layout.dbu

    def of_size(self, width, height):
        for name in self.sizes.get((width, height), []):
            if name not in self.cells:
                self.cells[name] = drawn(self.layout, self.layout.cell(name), self.numbers,
                                         self.boundary_layer)
            yield self.cells[name]


# COMPARISON
def extent(shapes):
    box = db.Box()
    for region in shapes.values():
        box += region.bbox()
    return box


def equal_kit_cell(cell, kit):
    """Kit cell and orientation that the cell equals on every compared layer, or None.

    Two sets of shapes that are equal after some translation are equal after the one
    that lines up their bounding boxes, which also catches shapes moved inside an
    unmoved boundary. The boundaries are lined up only where the layers are empty.
    """
    for turn in ORIENTATIONS:
        boundary = turn * cell.boundary
        shapes = {name: region.transformed(turn) for name, region in cell.shapes.items()}
        box = extent(shapes)
        for other in kit.of_size(boundary.width(), boundary.height()):
            if box.empty():
                shift = other.boundary.p1 - boundary.p1
            else:
                shift = extent(other.shapes).p1 - box.p1
            if all((shapes[name].moved(shift) ^ other.shapes[name]).is_empty() for name in LAYERS):
                return other.name, str(turn).split()[0]
    return None


def compare(cell, layout_path, kit):
    layout = read_gds(layout_path)
    top = layout.cell(cell)
    if top is None:
        raise OriginalError(f"{layout_path}: no cell {cell}")
    ours = drawn(layout, top, kit.numbers, kit.boundary_layer, layout.dbu / kit.dbu)

    match = equal_kit_cell(ours, kit)
    if match:
        return Finding(cell, "FAIL", f"transformed by {match[1]} and moved it equals {match[0]} "
                                     f"in {', '.join(LAYERS[:-1])} and {LAYERS[-1]}")
    width, height = ours.boundary.width(), ours.boundary.height()
    size = f"{width * kit.dbu:.3f} x {height * kit.dbu:.3f} um"
    count = len(set(kit.sizes.get((width, height), []) + kit.sizes.get((height, width), [])))
    if not count:
        return Finding(cell, "PASS", f"no kit cell has its size ({size}), turned or not")
    return Finding(cell, "PASS", f"differs from each of the {count} kit cells of its size "
                                 f"({size}) in all {len(ORIENTATIONS)} orientations")


# SCHEMATIC
def device_count(path, cell):
    """Element lines in the subcircuit of the cell. Any line that is not SPICE is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OriginalError(f"{path}: cannot read the schematic ({error.strerror})") from None

    current, found, count = None, 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*+$":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise OriginalError(f"{path}:{number}: garbled .subckt line")
            current = words[1]
            found += current == cell
        elif keyword == ".ends":
            if current is None:
                raise OriginalError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif keyword[0] == ".":
            continue
        elif keyword[0].isalpha():
            count += current == cell
        else:
            raise OriginalError(f"{path}:{number}: not a SPICE line: {line.strip()}")
    if current is not None:
        raise OriginalError(f"{path}: subcircuit {current} has no .ends")
    if found != 1:
        raise OriginalError(f"{path}: {found} subcircuits named {cell}, expected one")
    return count


# CONFIGURATION
def library_cells(config_path):
    """Each cell of the signoff configuration with its layout and schematic path."""
    config_path = Path(config_path)
    try:
        data = tomllib.loads(config_path.read_text())
    except OSError as error:
        raise OriginalError(f"{config_path}: cannot read the configuration "
                            f"({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise OriginalError(f"{config_path}: garbled configuration: {error}") from None

    library = data.get("library")
    if not isinstance(library, dict):
        raise OriginalError(f"{config_path}: no [library] section")
    listed = library.get("cells", [])
    own = {entry.get("name"): entry for entry in data.get("cell", []) if isinstance(entry, dict)}
    if not isinstance(listed, list):
        raise OriginalError(f"{config_path}: [library] cells is not a list")
    names = listed + [name for name in own if name not in listed]
    if not names:
        raise OriginalError(f"{config_path}: [library] has no cells")
    if not all(isinstance(name, str) and name for name in names):
        raise OriginalError(f"{config_path}: a cell has no name")

    cells = []
    for name in names:
        paths = []
        for key in ("layout", "schematic"):
            pattern = own.get(name, {}).get(key, library.get(key))
            if not isinstance(pattern, str) or not pattern:
                raise OriginalError(f"{config_path}: no {key} for {name}")
            paths.append(Path(pattern.format(cell=name)))
        cells.append((name, *paths))
    return cells


# RUN
def check(config_path, kit):
    findings = []
    for name, layout, schematic in library_cells(config_path):
        try:
            count = device_count(schematic, name)
            if count:
                devices = "1 device" if count == 1 else f"{count} devices"
                findings.append(Finding(name, "DEVICES", f"holds {devices}, judged by "
                                                         "signoff's original check"))
            else:
                findings.append(compare(name, layout, kit))
        except OriginalError as error:
            findings.append(Finding(name, "ERROR", str(error)))
    return findings


def verdict(findings):
    judged = [finding.verdict for finding in findings if finding.verdict != "DEVICES"]
    if not judged:
        return (f"ORIGINAL PASS: no listed cell is without devices ({len(findings)} listed), "
                "so none was compared")
    word = "ERROR" if "ERROR" in judged else "FAIL" if "FAIL" in judged else "PASS"
    return (f"ORIGINAL {word}: {judged.count('PASS')} passed, {judged.count('FAIL')} failed, "
            f"{judged.count('ERROR')} not checked of the cells without devices")


def run(config_path, kit_gds):
    """Printed lines and whether every cell passed."""
    try:
        template = rules.load()
        if kit_gds is None:
            raise OriginalError("no kit GDS given, and PDK_ROOT or PDK is not set")
        findings = check(config_path, Kit(kit_gds, template))
    except (OriginalError, rules.TemplateError) as error:
        return [f"ORIGINAL ERROR: {error}"], False
    last = verdict(findings)
    return [str(finding) for finding in findings] + [last], last.startswith("ORIGINAL PASS")
