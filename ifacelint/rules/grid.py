from fractions import Fraction

import klayout.db as db

from ifacelint.findings import RuleError, finding, um
from ifacelint.rules import common

RULE = "grid"


def layer_name(template, info):
    for name, (number, datatype) in template["layers"].items():
        if (number, datatype) == (info.layer, info.datatype):
            return name
    return f"{info.layer}/{info.datatype}"


# VERTICES
def vertices(row, placement, count):
    """Vertices off the manufacturing grid, read in the GDS's own database unit."""
    master = row.masters[placement.cell]
    source, cell = master.source, master.source_cell
    step = Fraction(str(row.template.grid)) / Fraction(str(source.dbu))
    if step.denominator != 1:
        raise RuleError(f"{placement.cell}: database unit {source.dbu} um does not divide the "
                        f"{row.template.grid} um grid")
    scale = db.CplxTrans(source.dbu * 1000)
    found = []
    for index in source.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        region.merged_semantics = False
        for marker in region.grid_check(int(step), int(step)).each():
            point = scale * marker.first.p1
            where = row.trans(placement) * db.Point(round(point.x), round(point.y))
            found.append(finding(row, RULE, where, layer_name(row.template, source.get_info(index)),
                                 f"vertex at ({point.x / 1000:.4f}, {point.y / 1000:.4f}) in the "
                                 f"cell is off the {row.template.grid} um grid"
                                 f"{common.instances(count)}", placements=[placement]))
    return found


# BOUNDARY AND SITE
def boundary(row, placement, count):
    template = row.template
    master = row.masters[placement.cell]
    layer = template["boundary"]["layer"]
    box = master.region(template.layer(layer)).bbox()
    heights = {round(site["height"] * 1000) for site in template["site"].values()}
    where = row.box(placement)
    found = []
    if box.empty():
        return [finding(row, RULE, where, layer, f"no boundary on {layer}{common.instances(count)}",
                        placements=[placement])]
    problems = []
    if (box.left, box.bottom) != (0, 0):
        problems.append(f"boundary starts at ({um(box.left)}, {um(box.bottom)}), not at the origin")
    if box.width() % row.site_width:
        problems.append(f"width {um(box.width())} um is not a whole number of "
                        f"{um(row.site_width)} um sites")
    if box.height() not in heights:
        problems.append(f"height {um(box.height())} um is no site height "
                        f"({', '.join(um(h) for h in sorted(heights))} um)")
    for problem in problems:
        found.append(finding(row, RULE, where, layer, problem + common.instances(count),
                             placements=[placement]))
    return found


def origins(row):
    found = []
    for placement in row.placements:
        x, y = placement.x - row.origin[0], placement.y - row.origin[1]
        if x % row.site_width or y % row.row_height:
            found.append(finding(row, RULE, db.Point(placement.x, placement.y),
                                 row.template["boundary"]["layer"],
                                 "placed off the site grid", placements=[placement]))
    return found


# SIGNAL PINS
def offset(value, origin, pitch):
    """Signed distance in nm from the nearest allowed value origin + k * pitch."""
    distance = (value - origin) % pitch
    return distance if distance <= pitch // 2 else distance - pitch


def pins(row, placement, count):
    template = row.template
    master = row.masters[placement.cell]
    layer = template["pins"]["layer"]
    tracks = template["tracks"]
    nm = lambda value: round(value * 1000)
    half, end = nm(template["pins"]["width"]) // 2, nm(template["pins"]["end_offset"])
    x_origin, x_pitch = nm(tracks["li1_x_offset"]), nm(tracks["li1_x_pitch"])
    y_origin, y_pitch = nm(tracks["met1_y_offset"]), nm(tracks["met1_y_pitch"])
    supplies = master.supplies

    found = []
    for polygon, labels in common.labelled(row, master, layer, "_pin"):
        names = sorted(labels - supplies)
        if not names:
            continue
        name = "/".join(names)
        box = polygon.bbox()
        trans = row.trans(placement)
        if not polygon.is_box():
            found.append(finding(row, RULE, trans * box, layer,
                                 f"pin {name} is not one rectangle{common.instances(count)}",
                                 placements=[placement]))
            continue
        edges = (("left", box.left, x_origin - half, x_pitch, db.Point(box.left, box.center().y)),
                 ("right", box.right, x_origin + half, x_pitch, db.Point(box.right, box.center().y)),
                 ("bottom", box.bottom, y_origin - end, y_pitch, db.Point(box.center().x, box.bottom)),
                 ("top", box.top, y_origin + end, y_pitch, db.Point(box.center().x, box.top)))
        for side, value, origin, pitch, point in edges:
            distance = offset(value, origin, pitch)
            if distance:
                found.append(finding(row, RULE, trans * point, layer,
                                     f"pin {name} {side} edge at {um(value)} um is {distance} nm "
                                     f"from its place by the tracks{common.instances(count)}",
                                     placements=[placement]))
    return found


def check(row):
    found = origins(row)
    for placement, count in common.first_placements(row):
        found += vertices(row, placement, count) + boundary(row, placement, count) \
            + pins(row, placement, count)
    return found
