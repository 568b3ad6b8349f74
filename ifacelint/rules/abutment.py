import bisect

import klayout.db as db

from ifacelint.findings import finding, um, um2
from ifacelint.rules import common

RULE = "abutment"
VDDL = "VDDL"


# RAILS
def rail_nets(row):
    """Net of each row edge, by the parity of its index, from the template's single-height rails."""
    nets = {}
    for net, ys in row.template["rails"]["single"].items():
        for y in ys:
            nets[round(y * 1000) // row.row_height % 2] = net
    return nets


def edge_net(row, nets, y):
    return nets[(y - row.origin[1]) // row.row_height % 2]


def rail_edges(row, placement):
    box = row.box(placement)
    base, height = row.origin[1], row.row_height
    return range(base - (base - box.bottom) // height * height, box.top + 1, height)


def rails(row):
    template = row.template
    layer = template["rails"]["layer"]
    half = round(template["rails"]["width"] * 1000) // 2
    metal = row.region(row.layer(layer))
    nets = rail_nets(row)
    found = []

    # CONTINUITY ALONG EACH EDGE
    spans = {}
    for placement in row.placements:
        box = row.box(placement)
        for y in rail_edges(row, placement):
            spans.setdefault(y, db.Region()).insert(db.Box(box.left, y - half, box.right, y + half))
    for y, band in sorted(spans.items()):
        for gap in (band.merged() - metal).each():
            found.append(finding(row, RULE, gap.bbox(), layer,
                                 f"{edge_net(row, nets, y)} rail broken over "
                                 f"{um(gap.bbox().width())} um"))

    # NET OF EACH RAIL
    carried = {}
    for placement in row.placements:
        master = row.masters[placement.cell]
        inverse = row.trans(placement).inverted()
        box = row.box(placement)
        for y in rail_edges(row, placement):
            line = inverse * db.Box(box.left, y - 1, box.right, y + 1)
            key = (placement.cell, line.to_s())
            if key not in carried:
                carried[key] = common.names_over(row, master, layer, line)
            names = carried[key]
            expected = edge_net(row, nets, y)
            if expected not in names:
                on_rail = " and ".join(sorted(names)) or f"no named {layer}"
                found.append(finding(row, RULE, db.Point(box.center().x, y), layer,
                                     f"rail carries {on_rail} where the row has {expected}",
                                     placements=[placement]))
    return found


# WELLS AND IMPLANTS AT JUNCTIONS
def layers(row):
    beside = sorted(row.junctions(), key=lambda junction: junction[2])
    xs = [junction[2] for junction in beside]
    stacked = sorted(row.stacked_junctions(), key=lambda junction: junction[2])
    ys = [junction[2] for junction in stacked]

    # Side by side first, so that a shape at both kinds keeps its side-by-side finding
    def at_junction(bbox):
        for index in range(bisect.bisect_left(xs, bbox.left), bisect.bisect_right(xs, bbox.right)):
            left, right, x, low, high = beside[index]
            if low <= bbox.top and bbox.bottom <= high:
                return left, right
        for index in range(bisect.bisect_left(ys, bbox.bottom), bisect.bisect_right(ys, bbox.top)):
            lower, upper, y, left, right = stacked[index]
            if left <= bbox.right and bbox.left <= right:
                return lower, upper
        return None

    found = []
    for name, (width, space, area) in row.template.junction_limits.items():
        region = row.region(row.layer(name))
        checks = (("gap", space, region.space_check(round(space * 1000))),
                  ("width", width, region.width_check(round(width * 1000))))
        for kind, limit, pairs in checks:
            for pair in pairs.each():
                pair_cells = at_junction(pair.bbox())
                if pair_cells is None:
                    continue
                distance = pair.distance()
                what = (f"gap of {um(distance)} um across the junction, under the {limit} um "
                        f"spacing" if kind == "gap" else
                        f"{um(distance)} um wide at the junction, under the {limit} um width")
                found.append(finding(row, RULE, pair.bbox(), name, what, distance / 1000,
                                     placements=list(pair_cells)))
        if area is None:
            continue
        for piece in region.with_area(0, round(area * 1e6), False).each():
            piece_cells = at_junction(piece.bbox())
            if piece_cells is not None:
                found.append(finding(row, RULE, piece.bbox(), name,
                                     f"{um2(piece.area())} um2 at the junction, under the "
                                     f"{area} um2 area", placements=row.at(piece.bbox())))
    return found


# BOUNDARY LAYER
def boundaries(row):
    found = []
    layer = row.template["boundary"]["layer"]
    for placement, count in common.first_placements(row):
        master = row.masters[placement.cell]
        missing = db.Region(master.footprint) - master.region(row.layer(layer))
        if not missing.is_empty():
            box = row.trans(placement) * missing.bbox()
            found.append(finding(row, RULE, box, layer,
                                 f"areaid.standardc leaves {um2(missing.area())} um2 of the "
                                 f"boundary uncovered{common.instances(count)}",
                                 placements=[placement]))
    return found


# VDDL BARS
def vddl_bars(row):
    """Bars of two low-side cells, those with a met2 shape labelled VDDL, meet across a junction."""
    found = []
    layer = row.template["vddl"]["layer"]
    for left, right, x, low, high in row.junctions():
        bars = [common.named(row, row.masters[p.cell], layer, VDDL) for p in (left, right)]
        if bars[0].is_empty() or bars[1].is_empty():
            continue
        sides = []
        for placement, region, strip in ((left, bars[0], db.Box(x - 1, low, x, high)),
                                         (right, bars[1], db.Box(x, low, x + 1, high))):
            placed = region.transformed(row.trans(placement))
            sides.append(sorted((piece.bbox().bottom, piece.bbox().top)
                                for piece in (placed & db.Region(strip)).each()))
        if not sides[0] or not sides[1]:
            found.append(finding(row, RULE, db.Point(x, (low + high) // 2), layer,
                                 "VDDL bar ends at a junction between two low-side cells",
                                 placements=[left, right]))
        elif sides[0] != sides[1]:
            found.append(finding(row, RULE, db.Point(x, sides[0][0][0]), layer,
                                 f"VDDL bar at y = {um(sides[0][0][0])} to {um(sides[0][0][1])} "
                                 f"meets one at {um(sides[1][0][0])} to {um(sides[1][0][1])}",
                                 placements=[left, right]))
    return found


def check(row):
    return rails(row) + layers(row) + boundaries(row) + vddl_bars(row)
