import klayout.db as db


def first_placements(row):
    """First placement of each cell, with the number of its placements."""
    first, count = {}, {}
    for placement in row.placements:
        first.setdefault(placement.cell, placement)
        count[placement.cell] = count.get(placement.cell, 0) + 1
    return [(placement, count[name]) for name, placement in first.items()]


def instances(count):
    if count < 2:
        return ""
    return f" (and {count - 1} more {'instance' if count == 2 else 'instances'})"


def labelled(row, master, metal):
    """Drawn polygons of one metal with the names of the texts on its label and pin layers."""
    key = ("labelled", metal)
    if key not in master.regions:
        template = row.template
        polygons = list(master.region(template.layer(metal)).each())
        names = [set() for _ in polygons]
        for suffix in ("_label", "_pin"):
            if metal + suffix not in template["layers"]:
                continue
            for text, point in master.texts(template.layer(metal + suffix)):
                for index, polygon in enumerate(polygons):
                    if polygon.inside(point):
                        names[index].add(text)
        master.regions[key] = list(zip(polygons, names))
    return master.regions[key]


def names_over(row, master, metal, box):
    """Names of the labelled polygons of one metal that a box in the cell's coordinates touches."""
    region = db.Region(box)
    names = set()
    for polygon, found in labelled(row, master, metal):
        if found and not db.Region(polygon).interacting(region).is_empty():
            names |= found
    return names


def named(row, master, metal, net):
    return db.Region([polygon for polygon, names in labelled(row, master, metal) if net in names])
