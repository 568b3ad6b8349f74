import klayout.db as db
import networkx as nx

from ifacelint.findings import RuleError, finding, um
from ifacelint.rules import common

RULE = "wells"
VDDL, VPWR = "VDDL", "VPWR"

# Conductors from the n-tap up, and the contact that joins each to the one below
STACK = [("li1", "licon"), ("met1", "mcon"), ("met2", "via")]


class Index:
    """Merged polygons of one layer, found by a point inside them."""

    def __init__(self, name, region):
        self.name = name
        self.polygons = list(region.each())
        self.shapes = db.Shapes()
        self.number = {}
        for index, polygon in enumerate(self.polygons):
            self.shapes.insert(polygon)
            self.number[polygon] = index

    def at(self, point):
        for shape in self.shapes.each_touching(db.Box(point, point)):
            polygon = shape.polygon
            if polygon.inside(point):
                return self.name, self.number[polygon]
        return None


def supply_texts(row):
    """Supply names on each metal, placed: LEF POWER and GROUND pins of the cell they sit in."""
    bodies = set(row.template["nwell"]["body_pins"])
    found = []
    for placement in row.placements:
        master = row.masters[placement.cell]
        supplies = master.supplies - bodies
        trans = row.trans(placement)
        for metal, _ in STACK:
            for text, point in common.texts(row, master, metal):
                if text in supplies:
                    found.append((metal, text, trans * point))
    return found


def graph(row):
    """Wells, n-taps and metal joined through their contacts, with supply names as nodes."""
    if row.lef_error:
        raise RuleError(f"supply names come from the LEF, which could not be read: {row.lef_error}")
    layer = lambda name: row.region(row.layer(name))
    ntap = layer("tap") & layer("nsdm")
    indexes = {"nwell": Index("nwell", layer("nwell")), "ntap": Index("ntap", ntap)}
    for metal, _ in STACK:
        indexes[metal] = Index(metal, layer(metal))

    net = nx.Graph()
    net.add_nodes_from(("nwell", index) for index in range(len(indexes["nwell"].polygons)))
    for index, polygon in enumerate(indexes["ntap"].polygons):
        well = indexes["nwell"].at(polygon.bbox().center())
        if well:
            net.add_edge(well, ("ntap", index))

    below = "ntap"
    for metal, contact in STACK:
        contacts = layer(contact)
        if below == "ntap":
            contacts = contacts.interacting(ntap)
        for polygon in contacts.each():
            centre = polygon.bbox().center()
            low, high = indexes[below].at(centre), indexes[metal].at(centre)
            if low and high:
                net.add_edge(low, high)
        below = metal

    # One node for each text, so that two nets of one name stay apart
    for number, (metal, text, point) in enumerate(supply_texts(row)):
        node = indexes[metal].at(point)
        if node:
            net.add_edge(node, ("supply", text, number))
    return net, indexes["nwell"].polygons


# TIES
def ties(row):
    net, wells = graph(row)
    found = []
    for component in nx.connected_components(net):
        supplies = sorted({node[1] for node in component if node[0] == "supply"})
        for node in component:
            if node[0] != "nwell" or len(supplies) == 1:
                continue
            box = wells[node[1]].bbox()
            if not supplies:
                detail = "n-well tied to no supply"
            elif VDDL in supplies and VPWR in supplies:
                detail = (f"n-well tied to {' and '.join(supplies)}, so a VDDL well is merged "
                          "with or shorted to a VPWR well")
            else:
                detail = f"n-well tied to {' and '.join(supplies)}"
            placements = [p for p in row.at(box)
                          if not (db.Region(row.box(p)) & db.Region(wells[node[1]])).is_empty()]
            found.append(finding(row, RULE, box, "nwell", detail,
                                 placements=placements or row.at(box)))
    return found


# SPACING
def spacing(row):
    space = round(row.template["nwell"]["spacing"] * 1000)
    found = []
    for pair in row.region(row.layer("nwell")).isolated_check(space).each():
        placements = []
        for edge in (pair.first, pair.second):
            for placement in row.at(edge.bbox()):
                if placement not in placements:
                    placements.append(placement)
        distance = pair.distance()
        found.append(finding(row, RULE, pair.bbox(), "nwell",
                             f"n-wells {um(distance)} um apart, under the "
                             f"{row.template['nwell']['spacing']} um spacing",
                             distance / 1000, placements=placements))
    return found


def check(row):
    return ties(row) + spacing(row)
