import datetime
import math
from dataclasses import dataclass, field

import gdstk

FIXED_STAMP = datetime.datetime(2000, 1, 1)


def nm(value):
    return int(round(value * 1000))


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str | None = None
    pin: bool = False


@dataclass
class Cell:
    template: object
    name: str
    sites: int
    site: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pin_directions: dict = field(default_factory=dict)

    def __post_init__(self):
        site = self.template.site(self.site)
        self.width = nm(site["width"]) * self.sites
        self.height = nm(site["height"])
        self.kind = "double" if self.site == "unithddbl" else "single"

    # RULES IN NM
    def rule(self, name):
        return nm(self.template.rule(name))

    def value(self, section, key):
        return nm(self.template[section][key])

    def rect(self, layer, x0, y0, x1, y1, net=None, pin=False):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0},{x1},{y1}")
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append(Shape(layer, box, net, pin))
        return box

    def mirror_x(self, x):
        return self.width - x

    # CONTACTS
    def contact_column(self, layer, x, y0, y1, net=None):
        """Squares of one contact layer centred on x, filling y0..y1 at minimum pitch."""
        return [self.rect(layer, x - half, low, x + half, high, net)
                for low, high, half in self._contact_line(layer, y0, y1, f"x={x}")]

    def contact_row(self, layer, y, x0, x1, net=None):
        """Squares of one contact layer centred on y, filling x0..x1 at minimum pitch."""
        return [self.rect(layer, low, y - half, high, y + half, net)
                for low, high, half in self._contact_line(layer, x0, x1, f"y={y}")]

    def _contact_line(self, layer, start, end, where):
        size, space = self.rule("contact"), self.rule("contact_space")
        if layer == "mcon":
            size = self.rule("mcon")
        count = (end - start + space) // (size + space)
        if count < 1:
            raise ValueError(f"{self.name}: no room for {layer} at {where} from {start} to {end}")
        used = count * size + (count - 1) * space
        first = start + (end - start - used) // 2
        first -= first % 5
        return [(first + i * (size + space), first + i * (size + space) + size, size // 2) for i in range(count)]

    # MOS ROW
    def mos(self, columns, gates, y0, width, nets, length=None, vertical=False):
        """Diffusion with gates between contact columns.

        columns: x centres of the source and drain contact columns, in order.
        gates: x centres of the gates, one between each pair of columns.
        nets: net of each column.
        length: gate length in nm, one for all gates or one per gate; the
        template's length by default.
        vertical: the device is turned by 90 degrees, so that columns and gates
        are y centres, y0 is the left edge of the diffusion and the gates run
        horizontally.
        Returns the diffusion box.
        """
        contact = self.rule("contact")
        end = self.rule("diff_contact_enclosure")
        if length is None:
            length = nm(self.template["devices"]["length"])
        lengths = length if isinstance(length, (list, tuple)) else [length] * len(gates)
        if len(lengths) != len(gates):
            raise ValueError(f"{self.name}: {len(gates)} gates but {len(lengths)} lengths")
        rect = self.rect
        if vertical:
            rect = lambda layer, x0, y0, x1, y1, net=None: self.rect(layer, y0, x0, y1, x1, net)
        x0 = columns[0] - contact // 2 - end
        x1 = columns[-1] + contact // 2 + end
        box = rect("diff", x0, y0, x1, y0 + width)
        for gate, gate_length in zip(gates, lengths):
            rect("poly", gate - gate_length // 2, y0 - self.rule("poly_endcap"),
                 gate + gate_length - gate_length // 2, y0 + width + self.rule("poly_endcap"))
        margin = self.rule("diff_contact_end")
        for x, net in zip(columns, nets):
            if net is None:
                continue
            if vertical:
                self.contact_row("licon", x, y0 + margin, y0 + width - margin, net)
            else:
                self.contact_column("licon", x, y0 + margin, y0 + width - margin, net)
        return box

    # TAPS
    def tap(self, x0, y0, x1, y1, net):
        self.rect("tap", x0, y0, x1, y1)
        end = self.rule("tap_contact_end")
        return self.contact_column("licon", (x0 + x1) // 2, y0 + end, y1 - end, net)

    # PINS AND LABELS
    def pin(self, name, layer, x0, y0, x1, y1, direction="INOUT"):
        box = self.rect(layer, x0, y0, x1, y1, net=name, pin=True)
        self.rect(f"{layer}_pin", x0, y0, x1, y1, net=name)
        self.labels.append((f"{layer}_pin", name, ((x0 + x1) // 2, (y0 + y1) // 2)))
        self.pin_directions[name] = direction
        return box

    def boundary(self):
        self.rect(self.template["boundary"]["layer"], 0, 0, self.width, self.height)

    # RAILS
    def rails(self, li1_spans=None):
        """met1 rails with their li1 rails and mcons.

        li1_spans maps a rail net to the x spans of its li1 rail; a net that is
        not named gets li1 across the whole width.
        """
        rails = self.template["rails"]
        half = nm(rails["width"]) // 2
        li_half = nm(rails["li1_width"]) // 2
        pitch = nm(rails["mcon_pitch"])
        mcon = self.rule("mcon")
        li1_spans = li1_spans or {}
        for net, ys in rails[self.kind].items():
            for y in map(nm, ys):
                self.pin(net, "met1", 0, y - half, self.width, y + half)
                for x0, x1 in li1_spans.get(net, [(0, self.width)]):
                    self.rect("li1", x0, y - li_half, x1, y + li_half, net)
                    x = pitch // 2
                    while x < self.width:
                        if x0 <= x - mcon // 2 and x + mcon // 2 <= x1:
                            self.rect("mcon", x - mcon // 2, y - li_half, x + mcon // 2,
                                      y + li_half, net)
                        x += pitch

    # OUTPUT
    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            number, datatype = self.template.layer(shape.layer)
            x0, y0, x1, y1 = shape.box
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for layer, text, (x, y) in self.labels:
            number, datatype = self.template.layer(layer)
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number,
                                 texttype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        library.write_gds(str(path), timestamp=FIXED_STAMP)


class Router:
    """Pads, vias and wires on top of a Cell, in nm."""

    def __init__(self, cell, template):
        self.cell = cell
        self.template = template
        rule = cell.rule
        self.contact = rule("contact")
        self.li_end = rule("li1_contact_end")
        self.mcon = rule("mcon")
        self.m1_side = rule("met1_mcon_enclosure")
        self.m1_end = rule("met1_mcon_end")
        self.half_li = nm(template["pins"]["width"]) // 2

    # POLY CONTACT
    def poly_pad(self, x, y, net, li_along="y"):
        """Poly pad with its licon, npc and li1, centred on x, y."""
        cell, half = self.cell, self.contact // 2
        enclosure, end = cell.rule("poly_contact_enclosure"), cell.rule("poly_contact_end")
        cell.rect("poly", x - half - enclosure, y - half - end, x + half + enclosure,
                  y + half + end)
        cell.rect("licon", x - half, y - half, x + half, y + half, net)
        npc = half + cell.rule("npc_enclosure")
        cell.rect("npc", x - npc, y - npc, x + npc, y + npc)
        self.li_over(x, y, net, li_along)

    def li_over(self, x, y, net, along="y"):
        half, end = self.contact // 2, self.li_end
        if along == "y":
            self.cell.rect("li1", x - half, y - half - end, x + half, y + half + end, net)
        else:
            self.cell.rect("li1", x - half - end, y - half, x + half + end, y + half, net)

    # LI1 AND MET1
    def li(self, x0, y0, x1, y1, net):
        """li1 path of pin width from one centre point to another, straight or L."""
        half = self.half_li
        if x0 != x1 and y0 != y1:
            self.li(x0, y0, x1, y0, net)
            self.li(x1, y0, x1, y1, net)
            return
        self.cell.rect("li1", min(x0, x1) - half, min(y0, y1) - half,
                       max(x0, x1) + half, max(y0, y1) + half, net)

    def mcon_at(self, x, y, net, along="x"):
        """mcon with a met1 landing that is longer along the given axis."""
        half = self.mcon // 2
        self.cell.rect("mcon", x - half, y - half, x + half, y + half, net)
        side, end = (self.m1_end, self.m1_side) if along == "x" else (self.m1_side, self.m1_end)
        self.cell.rect("met1", x - half - side, y - half - end, x + half + side, y + half + end,
                       net)

    def m1(self, x0, y0, x1, y1, net, width=140):
        half = width // 2
        if x0 != x1 and y0 != y1:
            self.m1(x0, y0, x1, y0, net, width)
            self.m1(x1, y0, x1, y1, net, width)
            return
        self.cell.rect("met1", min(x0, x1) - half, min(y0, y1) - half,
                       max(x0, x1) + half, max(y0, y1) + half, net)

    def vddl_via(self, x, bar_y):
        """mcon, met1 pad of the smallest area and via up to the VDDL bar."""
        cell = self.cell
        via_half = cell.rule("via") // 2
        pad_x = via_half + cell.rule("met1_via_enclosure")
        grid = nm(self.template.grid)
        half_height = math.ceil(self.template.area("met1") * 1e6 / (4 * pad_x) / grid) * grid
        pad_y = max(via_half + cell.rule("met1_via_end"), half_height)
        half = self.mcon // 2
        cell.rect("mcon", x - half, bar_y - half, x + half, bar_y + half, "VDDL")
        cell.rect("met1", x - pad_x, bar_y - pad_y, x + pad_x, bar_y + pad_y, "VDDL")
        cell.rect("via", x - via_half, bar_y - via_half, x + via_half, bar_y + via_half, "VDDL")


def device(cell, *args, **kwargs):
    """Cell.mos with li1 over each contact column or row."""
    first = len(cell.shapes)
    box = cell.mos(*args, **kwargs)
    vertical = kwargs.get("vertical", False)
    end = cell.rule("li1_contact_end")
    groups = {}
    for shape in cell.shapes[first:]:
        if shape.layer == "licon":
            x0, y0, x1, y1 = shape.box
            key = ((y0 + y1) // 2 if vertical else (x0 + x1) // 2, shape.net)
            groups.setdefault(key, []).append(shape.box)
    for (_, net), boxes in groups.items():
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        if vertical:
            cell.rect("li1", x0 - end, y0, x1 + end, y1, net)
        else:
            cell.rect("li1", x0, y0 - end, x1, y1 + end, net)
    return box
