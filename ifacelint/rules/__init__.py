from ifacelint.rules import abutment, grid, lef, wells

RULES = {"abutment": abutment.check, "grid": grid.check, "wells": wells.check, "lef": lef.check}
