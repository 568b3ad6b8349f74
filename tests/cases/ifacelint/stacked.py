"""Writes stacked.toml: python3 tests/cases/ifacelint/stacked.py > tests/cases/ifacelint/stacked.toml"""
import itertools
import json
import os
import re
import sys

DOUBLE = ["inv_lv_x1", "lsup_x1", "isolo_x1"]
SITES = {"inv_lv_x1": 10, "lsup_x1": 16, "isolo_x1": 11}
ORIENTS = ["N", "FS", "FN", "S"]
KIT = "sky130_fd_sc_hd__"
POOL = ["inv_1", "nand2_1", "dfxtp_1", "nor2_1", "decap_3", "conb_1", "mux2_1", "diode_2",
        "a21oi_1", "buf_1", "o21ai_0", "xor2_1", "clkbuf_1", "lpflow_isobufsrc_1", "dlxtp_1",
        "einvp_1", "fill_2"]
GAP = 4                    # empty sites between the column and the kit bands
SHIFT = 5                  # sites between stacked cells of the second column, in turn


def kit_sites():
    path = os.path.expandvars(f"$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    text = open(path).read()
    sizes = dict(re.findall(r"MACRO sky130_fd_sc_hd__(\w+)\s.*?SIZE ([\d.]+) BY", text, re.S))
    return {name: round(float(width) / 0.46) for name, width in sizes.items()}


def column():
    """Every ordered pair of (cell, orientation) once, one above the other (an Euler circuit)."""
    nodes = list(itertools.product(DOUBLE, ORIENTS))
    left = {node: list(nodes) for node in nodes}
    path, stack = [], [nodes[0]]
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def kit_row(width, start, sites):
    """Kit cells filling width sites, a tap first, then the pool in turn from start."""
    cells, room, turn = ["tapvpwrvgnd_1"], width - 1, start
    while room:
        fits = [name for name in POOL[turn:] + POOL[:turn] if sites[name] <= room]
        name = fits[0] if fits else "fill_1"
        cells.append(name)
        room -= sites[name]
        turn = (POOL.index(name) + 1) % len(POOL) if name in POOL else turn
    return [KIT + name for name in cells], turn


def entry_sites(entry, sites):
    name = entry.split()[0]
    return SITES[name] if name in SITES else sites[name.removeprefix(KIT)]


def main():
    sites = kit_sites()
    stack = column()
    widest = max(SITES.values())
    rows = [[] for _ in range(2 * len(stack))]

    # OWN CELLS STACKED
    for index, (cell, orient) in enumerate(stack):
        rows[2 * index] += [f"{cell} {orient}", widest - SITES[cell] + GAP]
        rows[2 * index + 1] += [widest + GAP]

    # KIT CELLS ABOVE AND BELOW
    # Each band is a kit row, a flipped kit row and one cell of ours, so that
    # the kit row of the next band lies on top of it.
    turn, band = 0, 0
    for cell, orient in itertools.product(DOUBLE, ORIENTS):
        width = SITES[cell]
        above, turn = kit_row(width, turn, sites)
        below, turn = kit_row(width, turn, sites)
        rows[4 * band] += above
        rows[4 * band + 1] += below
        rows[4 * band + 2] += [f"{cell} {orient}"]
        band += 1
    top, _ = kit_row(widest, turn, sites)
    rows[4 * band] += top

    # OWN CELLS STACKED AT OFFSETS
    # The second column moves each cell by SHIFT sites more than the one below,
    # modulo 11, so that stacked cells meet 5 sites to the right or 6 to the left.
    start = 2 * (widest + GAP)
    for index, (cell, orient) in enumerate(stack):
        entries = rows[2 * index]
        used = sum(entry if isinstance(entry, int) else entry_sites(entry, sites) for entry in entries)
        entries += [start + SHIFT * index % 11 - used, f"{cell} {orient}"]

    print("# Written by tests/cases/ifacelint/stacked.py. Left, every ordered pair of our")
    print("# double-height cells in every orientation, stacked one above the other; in the")
    print("# middle, each of them in each orientation under and over rows of")
    print("# sky130_fd_sc_hd cells; right, the pairs of the left column again at offsets.")
    for entries in rows:
        while len(entries) > 1 and isinstance(entries[-1], int):
            entries.pop()
        print("\n[[row]]")
        print(f"cells = {json.dumps(entries)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
