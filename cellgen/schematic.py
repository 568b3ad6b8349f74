import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def ports(cell):
    """Port names of a cell's schematic, in .subckt order."""
    path = ROOT / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path}: no subcircuit {cell}")


def device_widths(cell):
    """Width in um of each X device of a cell's schematic, by instance name."""
    path = ROOT / "cells" / f"{cell}.spice"
    widths = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            match = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
            if not match:
                raise ValueError(f"{path}: {words[0]} has no w=")
            widths[words[0]] = float(match.group(1))
    if not widths:
        raise ValueError(f"{path}: no devices in subcircuit {cell}")
    return widths
