import klayout.db as db

from ifacelint.findings import RuleError, finding, um, um2
from ifacelint.rules import common

RULE = "lef"


def layer_of(template, name, purpose=""):
    key = name + purpose
    if key not in template["layers"]:
        raise RuleError(f"LEF layer {name} has no {key} in the rule file's [layers]")
    return template.layer(key)


def region(shapes, layer):
    return db.Region([db.Box(*box) for name, box in shapes if name == layer])


# HEADER
def header(row, placement, count):
    template = row.template
    master = row.masters[placement.cell]
    macro = master.macro
    where = row.box(placement)
    boundary = master.region(template.layer(template["boundary"]["layer"])).bbox()
    sites = {round(site["height"] * 1000): name for name, site in template["site"].items()}
    problems = []
    if macro.origin != (0, 0):
        problems.append(f"ORIGIN {um(macro.origin[0])} {um(macro.origin[1])} is not 0 0")
    if boundary != db.Box(0, 0, *macro.size):
        problems.append(f"SIZE {um(macro.size[0])} BY {um(macro.size[1])} differs from the "
                        f"boundary {boundary.to_s() if not boundary.empty() else 'that is missing'}")
    expected = sites.get(macro.size[1])
    if macro.site != expected:
        problems.append(f"SITE {macro.site} where the rule file gives {expected} for a height of "
                        f"{um(macro.size[1])} um")
    if macro.cls not in template["lef"]["classes"]:
        problems.append(f"CLASS {macro.cls} is not one of {', '.join(template['lef']['classes'])}")
    if list(macro.symmetry) != template["lef"]["symmetry"]:
        problems.append(f"SYMMETRY {' '.join(macro.symmetry) or 'none'} where the rule file gives "
                        f"{' '.join(template['lef']['symmetry'])}")
    return [finding(row, RULE, where, "macro", problem + common.instances(count),
                    placements=[placement]) for problem in problems]


# PINS
def gds_pins(row, master, metal):
    """GDS pin shapes of one metal by net: pin-purpose polygons with the net's text on them."""
    layer_of(row.template, metal, "_pin")
    pins = {}
    for polygon, names in common.labelled(row, master, metal, "_pin"):
        for name in names:
            pins.setdefault(name, db.Region()).insert(polygon)
    return {net: shapes.merged() for net, shapes in pins.items()}


def pins(row, placement, count):
    template = row.template
    master = row.masters[placement.cell]
    macro = master.macro
    trans = row.trans(placement)
    layers = {layer for pin in macro.pins.values() for layer, _ in pin.shapes}
    found = []
    for metal in sorted(layers | set(template["lef"]["metals"])):
        drawn = gds_pins(row, master, metal)
        for name, pin in macro.pins.items():
            lef_shapes = region(pin.shapes, metal).merged()
            gds_shapes = drawn.get(name, db.Region())
            for piece in (lef_shapes ^ gds_shapes).each():
                found.append(finding(row, RULE, trans * piece.bbox(), metal,
                                     f"pin {name} differs from the GDS pin shapes over "
                                     f"{um2(piece.area())} um2{common.instances(count)}",
                                     placements=[placement]))
        for name in sorted(set(drawn) - set(macro.pins)):
            found.append(finding(row, RULE, trans * drawn[name].bbox(), metal,
                                 f"GDS pin {name} is no LEF pin{common.instances(count)}",
                                 placements=[placement]))
    return found


# METAL UNDER PINS AND OBSTRUCTIONS
def covered(row, placement, count):
    template = row.template
    master = row.masters[placement.cell]
    macro = master.macro
    trans = row.trans(placement)
    found = []
    for metal in template["lef"]["metals"]:
        cover = region(macro.obstructions, metal)
        for pin in macro.pins.values():
            cover += region(pin.shapes, metal)
        bare = master.region(layer_of(template, metal)) - cover
        for piece in bare.each():
            found.append(finding(row, RULE, trans * piece.bbox(), metal,
                                 f"{um2(piece.area())} um2 of {metal} is under no pin or "
                                 f"obstruction{common.instances(count)}", placements=[placement]))
    return found


def check(row):
    if row.lef_error:
        raise RuleError(row.lef_error)
    found = []
    for placement, count in common.first_placements(row):
        found += header(row, placement, count) + pins(row, placement, count) \
            + covered(row, placement, count)
    return found
