import gdstk

from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.check import judge

TEMPLATE = rules.load()
GRID = TEMPLATE.grid
SITE_WIDTH = TEMPLATE.site("unithd")["width"]
HEIGHT = TEMPLATE.site("unithd")["height"]
DOUBLE_HEIGHT = TEMPLATE.site("unithddbl")["height"]
WIDTH = round(10 * SITE_WIDTH, 3)
RAIL = TEMPLATE["rails"]["width"]
PIN_WIDTH = TEMPLATE["pins"]["width"]
CONTACT = TEMPLATE.rule("contact")
IMPLANT = TEMPLATE.rule("implant_enclosure")
MET1_MCON = (TEMPLATE.rule("met1_mcon_enclosure"), TEMPLATE.rule("met1_mcon_end"))
VIA = TEMPLATE.rule("via")
OVERHANG = TEMPLATE["nwell"]["overhang"]
VDDL_Y = TEMPLATE.vddl_y
VDDL_WIDTH = TEMPLATE["vddl"]["width"]

# Layer bands of the single-height cell, and the band each junction layer is drawn in
BANDS = {"nwell": TEMPLATE["nwell"]["single_band"], "nsdm": TEMPLATE["implants"]["ntap_band"],
         "psdm": TEMPLATE["implants"]["ptap_band"], "lvtn": TEMPLATE["implants"]["ptap_band"],
         "hvtp": TEMPLATE["nwell"]["single_band"]}
SINGLE = ("plain_a", "plain_b", "plain_c")
LOW = ("low_a", "low_b")
TIE_X = TEMPLATE.li1_x(6)
PIN_BOX = tuple(round(value, 3) for value in (
    TEMPLATE.li1_x(2) - PIN_WIDTH / 2, TEMPLATE.met1_y(1) - TEMPLATE["pins"]["end_offset"],
    TEMPLATE.li1_x(2) + PIN_WIDTH / 2, TEMPLATE.met1_y(4) + TEMPLATE["pins"]["end_offset"]))


def snap(value):
    return round(value, 4)


def rect(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


class Drawing:
    """Shapes of one cell by template layer name, with its LEF pins and obstructions."""

    def __init__(self, name, width, height, precision=1e-9):
        self.name = name
        self.width = width
        self.height = height
        self.precision = precision
        self.shapes = []            # (layer, points, pin net or None)
        self.texts = []             # (layer, text, point)

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.polygon(layer, rect(x0, y0, x1, y1), net)

    def polygon(self, layer, points, net=None):
        self.shapes.append((layer, [(snap(x), snap(y)) for x, y in points], net))

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1, net)
        self.box(f"{layer}_pin", x0, y0, x1, y1, net)
        self.texts.append((f"{layer}_pin", net, ((x0 + x1) / 2, (y0 + y1) / 2)))

    def remove(self, layer, net=None):
        self.shapes = [shape for shape in self.shapes
                       if not (shape[0] in (layer, f"{layer}_pin") and shape[2] == net)]

    def reshape(self, layer, net, points):
        """Pin net on layer redrawn as one polygon, its text left in place."""
        self.remove(layer, net)
        for name in (layer, f"{layer}_pin"):
            self.polygon(name, points, net)

    def band(self, layer, left, right, low=None, high=None):
        """The layer from left inside one side edge to right inside the other, over its band
        unless low and high are given. A negative margin reaches past the edge."""
        low, high = BANDS[layer] if low is None else (low, high)
        self.box(layer, left, low, self.width - right, high)

    def write_gds(self, folder):
        library = gdstk.Library(unit=1e-6, precision=self.precision)
        cell = library.new_cell(self.name)
        for layer, points, _ in self.shapes:
            number, datatype = TEMPLATE.layer(layer)
            cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
        for layer, text, point in self.texts:
            number, datatype = TEMPLATE.layer(layer)
            cell.add(gdstk.Label(text, point, layer=number, texttype=datatype))
        library.write_gds(folder / f"{self.name}.gds")

    # LEF
    def lef(self):
        site = "unithd" if self.height == HEIGHT else "unithddbl"
        lines = [f"MACRO {self.name}", "  CLASS CORE ;", f"  FOREIGN {self.name} ;",
                 "  ORIGIN 0.000 0.000 ;", f"  SIZE {self.width:.3f} BY {self.height:.3f} ;",
                 "  SYMMETRY X Y ;", f"  SITE {site} ;"]
        nets = []
        for layer, _, net in self.shapes:
            if net and net not in nets and not layer.endswith("_pin"):
                nets.append(net)
        for net in nets:
            use = {"VPWR": "POWER", "VDDL": "POWER", "VGND": "GROUND"}.get(net, "SIGNAL")
            lines += [f"  PIN {net}", f"    DIRECTION {'INOUT' if use != 'SIGNAL' else 'INPUT'} ;",
                      f"    USE {use} ;", "    PORT"]
            lines += self.rects(lambda of: of == net)
            lines += ["    END", f"  END {net}"]
        obstructions = self.rects(lambda of: of is None)
        if obstructions:
            lines += ["  OBS"] + obstructions + ["  END"]
        return lines + [f"END {self.name}", ""]

    def rects(self, wanted):
        """RECT statements of the metal shapes whose pin net wanted(net) picks, by layer."""
        lines = []
        for name in TEMPLATE["lef"]["metals"]:
            found = [points for layer, points, net in self.shapes
                     if layer == name and wanted(net)]
            if found:
                lines.append(f"      LAYER {name} ;")
            for points in found:
                xs, ys = [x for x, _ in points], [y for _, y in points]
                lines.append(f"        RECT {min(xs):.3f} {min(ys):.3f} {max(xs):.3f} "
                             f"{max(ys):.3f} ;")
        return lines


def lef_text(drawings):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    for drawing in drawings:
        lines += drawing.lef()
    return "\n".join(lines + ["END LIBRARY", ""])


# CELLS
def rails(drawing):
    """Supply rails on the row edges, with the nets that the template gives them."""
    nets = TEMPLATE["rails"]["single" if drawing.height == HEIGHT else "double"]
    for net, edges in nets.items():
        for y in edges:
            drawing.pin("met1", net, 0, y - RAIL / 2, drawing.width, y + RAIL / 2)


def square(drawing, layer, x, y, size):
    drawing.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def ntap(drawing, x, low, high, implant=True):
    """An n-tap from low to high with a licon in its middle."""
    drawing.box("tap", x - CONTACT / 2, low, x + CONTACT / 2, high)
    if implant:
        drawing.box("nsdm", x - CONTACT / 2 - IMPLANT, low - IMPLANT, x + CONTACT / 2 + IMPLANT,
                    high + IMPLANT)
    square(drawing, "licon", x, (low + high) / 2, CONTACT)


def strap(drawing, x, low, high, y):
    """li1 from low to high with an mcon at y."""
    drawing.box("li1", x - CONTACT / 2, low, x + CONTACT / 2, high)
    square(drawing, "mcon", x, y, CONTACT)


def single(name="plain_a", precision=1e-9, tie=True):
    """A single-height cell: rails, an n-well tied to VPWR and li1 pin A on its tracks."""
    drawing = Drawing(name, WIDTH, HEIGHT, precision)
    drawing.box("areaid_sc", 0, 0, WIDTH, HEIGHT)
    rails(drawing)
    drawing.band("nwell", -OVERHANG, -OVERHANG)
    drawing.band("nsdm", 0, 0)
    if tie:
        ntap(drawing, TIE_X, 1.9, 2.4, implant=False)
        strap(drawing, TIE_X, 1.9, HEIGHT + CONTACT / 2, HEIGHT)

    drawing.pin("li1", "A", *PIN_BOX)
    return drawing


def low(name="low_a", bar_shift=0.0, vpwr_tie=False):
    """A double-height low-side cell: a VDDL bar on met2 and an n-well island tied to it."""
    drawing = Drawing(name, WIDTH, DOUBLE_HEIGHT)
    drawing.box("areaid_sc", 0, 0, WIDTH, DOUBLE_HEIGHT)
    rails(drawing)
    bar = VDDL_Y + bar_shift
    drawing.pin("met2", "VDDL", 0, bar - VDDL_WIDTH / 2, WIDTH, bar + VDDL_WIDTH / 2)
    drawing.band("nwell", -OVERHANG, -OVERHANG, *TEMPLATE["frame"]["island_band"])

    # TIE TO VDDL
    ntap(drawing, TIE_X, 3.75, 4.05)
    strap(drawing, TIE_X, VDDL_Y - CONTACT / 2, 4.05, VDDL_Y)
    enclosure, end = MET1_MCON
    drawing.box("met1", TIE_X - CONTACT / 2 - enclosure, VDDL_Y - CONTACT / 2 - end,
                TIE_X + CONTACT / 2 + enclosure, VDDL_Y + CONTACT / 2 + end)
    square(drawing, "via", TIE_X, VDDL_Y, VIA)

    # SECOND TIE, TO VPWR
    if vpwr_tie:
        x = TEMPLATE.li1_x(3)
        ntap(drawing, x, 2.0, 2.3)
        strap(drawing, x, 2.0, HEIGHT + CONTACT / 2, HEIGHT)
    return drawing


def catalogue():
    """The base drawing of every cell that the shared LEF holds."""
    return [single(name) for name in SINGLE] + [low(name) for name in LOW]


# ROWS
def library(folder, lef, *drawings):
    """GDS of every catalogue cell in folder, the given drawings in place of the base ones."""
    given = {drawing.name for drawing in drawings}
    for drawing in [base for base in catalogue() if base.name not in given] + list(drawings):
        drawing.write_gds(folder)
    return {"name": "synthetic", "own": True, "gds": str(folder / "{cell}.gds"), "lef": str(lef)}


def split(gap):
    """A gap in two parts, the first half rounded down to the grid and the second the rest."""
    step = round(GRID * 1000)
    first = round(gap * 1000) // 2 // step * step / 1000
    return first, snap(gap - first)


def gapped(folder, lef, layer, gaps):
    """Single-height cells in a row whose layer leaves the given gaps at the junctions in turn.

    The cell on the left of a junction takes half of its gap, rounded down to the grid, and the
    cell on the right the rest.
    """
    outer = -OVERHANG if layer == "nwell" else 0.0
    lefts, rights = [outer], []
    for gap in gaps:
        first, second = split(gap)
        rights.append(first)
        lefts.append(second)
    rights.append(outer)

    drawings = []
    for name, left, right in zip(SINGLE, lefts, rights):
        drawing = single(name)
        drawing.remove(layer)
        drawing.band(layer, left, right)
        drawings.append(drawing)
    return build(folder, lef, [[drawing.name for drawing in drawings]], *drawings)


def stacked(folder, lef, lower, upper, orient="N", offset=0):
    """Double-height drawings, lower in row 0 and upper in row 2 above it, the upper one moved
    right by offset sites."""
    top = ([offset] if offset else []) + [f"{upper.name} {orient}"]
    return build(folder, lef, [[lower.name], [round(lower.width / SITE_WIDTH)], top], lower, upper)


def build(folder, lef, spec, *drawings):
    """A row of spec, one list of 'CELL [ORIENT]' or site counts for each row."""
    parsed = [[rows.parse_entry(entry, number) for entry in entries]
              for number, entries in enumerate(spec)]
    return rows.build(TEMPLATE, parsed, [library(folder, lef, *drawings)], rows.DEFAULT_TECH_LEF)


def write_lef(folder, drawings, old=None, new=None):
    text = lef_text(drawings)
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / "cells.lef"
    path.write_text(text)
    return path


def findings(row, rule):
    """Verdict and findings of a rule that ran, each of them on an own cell."""
    verdict, found, error = judge(row, rule)
    assert error is None, error
    assert all(finding.rule == rule and finding.own for finding in found)
    return verdict, found


def details(row, rule):
    verdict, found = findings(row, rule)
    return verdict, [finding.detail for finding in found]


# TEST COPIES
def edited(tmp_path, source, changes, name="case.def"):
    """A copy of a text file with each (old, new) replaced once."""
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def rule_file(tmp_path, old, new):
    """A copy of the rule file with one text replaced everywhere."""
    text = TEMPLATE.path.read_text()
    assert old in text
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new))
    return path

