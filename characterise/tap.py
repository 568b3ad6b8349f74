import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from characterise.library import ROOT, LibraryError
from characterise.ngspice import NgspiceError
from characterise.shifter import Setup, check_ports, corner_header, parse_values, run_ngspice, signoff_environment
from ifacelint import template as rules

CELL = "tap_dw"
PORTS = ("VPWR", "VGND")
GDS = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"

# The combined models name the n-well to substrate junction pd2nw. It is the kit's nwdiode,
# with the densities of the ps2nw model in libs.tech/ngspice.
DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"


class WellError(ValueError):
    pass


# N-WELL IN THE GDS

def well_size(gds, cell, template=None):
    """(area in um2, perimeter in um) of the merged n-well of a cell and its subcells.

    The whole drawn well is counted, the overhang past the side edges included, as for a cell
    alone at the end of a row. In a row the overhangs merge with the neighbours' wells, so this
    overstates the cell's share of the junction.
    """
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 -m cellgen --out build {cell}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path} does not read as a layout: {error}") from None
    if not layout.has_cell(cell):
        raise WellError(f"{path} holds no cell {cell}")

    number, datatype = (template or rules.load()).layer("nwell")
    index = layout.find_layer(number, datatype)
    well = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index))
    well.merge()
    if well.is_empty():
        raise WellError(f"{path}: {cell} draws no n-well on {number}/{datatype}")
    return well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu


# SET-UP

def signoff_setup(environ=os.environ):
    """The set-up that signoff hands a command bench."""
    header, netlist, folder, vpwr, vddl = signoff_environment(environ)
    return Setup(header, netlist, None, vpwr, vddl, folder)


def own_setup(corner_name, folder):
    """A set-up like signoff's with the netlist of signoff extract, for runs by hand and tests."""
    corner, header = corner_header(corner_name, folder)
    netlist = EXTRACTED / f"{CELL}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing: run signoff extract signoff/cells.toml {CELL}")
    return Setup(header, netlist, None, corner.vpwr, corner.vddl, Path(folder))


# SUPPLY CURRENT

def leakage_deck(setup, cell, area, perimeter):
    # ngspice puts gmin (1 pS) across every junction. At VPWR that carries about 1.8 pA against the
    # junction's 0.01 fA, so gmin is set to 0.
    # The kit's models set scale = 1u, so area is given in um2 and perim in um.
    lines = [
        f"* {cell} supply current with its n-well junction",
        *setup.includes(),
        f"Xcell vpwr 0 {cell}",
        f"Xwell 0 vpwr {DIODE} area={area:.6g} perim={perimeter:.6g}",
        f"Vpwr vpwr 0 {setup.vpwr:.9g}",
        ".option gmin=0",
        ".control",
        "set num_threads=1",
        "op",
        "let leak_na = -i(Vpwr) * 1e9",
        "print leak_na",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_leak(text):
    leak = parse_values(text, ["leak_na"])["leak_na"]
    if leak <= 0:
        raise NgspiceError(f"supply current {leak:g} nA is not positive, so the well junction is missing or reversed")
    return leak


def leakage(setup, cell, gds):
    """Supply current of a cell from VPWR to VGND with its n-well junction, and the well's size."""
    check_ports(Path(setup.netlist).read_text(), cell, PORTS, setup.netlist)
    area, perimeter = well_size(gds, cell)
    text = run_ngspice(leakage_deck(setup, cell, area, perimeter), setup.folder, f"{cell}_leak")
    return {"leak_na": read_leak(text), "well_area_um2": area, "well_perimeter_um": perimeter}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Supply current of {CELL} with its n-well junction. Under signoff "
                                     "the set-up comes from SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.")
    parser.add_argument("--corner", help="run by hand at a corner of signoff/cells.limits.toml")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "tap", help="with --corner, the working folder")
    args = parser.parse_args(argv)

    try:
        setup = own_setup(args.corner, args.dir / args.corner) if args.corner else signoff_setup()
        figures = leakage(setup, CELL, GDS / f"{CELL}.gds")
    except (NgspiceError, LibraryError, rules.TemplateError, ValueError, OSError) as error:
        print(f"tap: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"tap_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
