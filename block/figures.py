import json
import sys

import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
unit = block.getDefUnits()
core = block.getCoreArea()

# CELLS
cells = {}
for inst in block.getInsts():
    master = inst.getMaster()
    entry = cells.setdefault(master.getName(), {"count": 0, "area_um2": 0.0})
    entry["count"] += 1
    entry["area_um2"] += master.getWidth() * master.getHeight() / unit ** 2

# VDDL
wires = []
net = block.findNet("VDDL")
if net is not None:
    for swire in net.getSWires():
        for box in swire.getWires():
            if box.isVia():
                continue
            wires.append({"layer": box.getTechLayer().getName(),
                          "x1": box.xMin() / unit, "y1": box.yMin() / unit,
                          "x2": box.xMax() / unit, "y2": box.yMax() / unit})

with open(sys.argv[2], "w") as out:
    json.dump({"core_um": [core.xMin() / unit, core.yMin() / unit, core.xMax() / unit, core.yMax() / unit],
               "cells": cells, "vddl": wires}, out, indent=1)
