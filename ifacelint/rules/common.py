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


def texts(row, master, metal):
    """Texts on the label and pin layers of one metal, in the cell's coordinates."""
    template = row.template
    found = []
    for suffix in ("_label", "_pin"):
        if metal + suffix in template["layers"]:
            found += master.texts(template.layer(metal + suffix))
    return found


def labelled(row, master, metal, purpose=""):
    """Polygons of one metal's drawn layer, or of its pin layer with purpose "_pin", each with
    the names of the metal's texts on it."""
    key = ("labelled", metal + purpose)
    if key not in master.regions:
        polygons = list(master.region(row.template.layer(metal + purpose)).each())
        names = [set() for _ in polygons]
        for text, point in texts(row, master, metal):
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
