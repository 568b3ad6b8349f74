import argparse
import re
import sys
from pathlib import Path

from characterise import shifter
from characterise.library import ROOT
from characterise.ngspice import NgspiceError

CELL = "isolo_x1"
ISO_FLOAT = ROOT / "benches" / "iso_float.sp"
FIGURES = ("isolo_x_frac", "isolo_supply_na")
INSTANCE = f"Xdut a sleep x vddl vpwr 0 {CELL}"
SWEEP = re.compile(r"(?im)^\.dc\s+Va\s+0\s+\{vdd\}\s+(\S+)\s*$")
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6}


# ISO_FLOAT BENCH

def sweep_step(text):
    """The step of A in volts, from the deck's one .dc line."""
    found = SWEEP.findall(text)
    if len(found) != 1:
        raise ValueError(f"the iso_float deck holds {len(found)} sweeps of Va from 0 to {{vdd}}, not one")
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mu]?)", found[0].lower())
    if not match:
        raise ValueError(f"the iso_float sweep step {found[0]!r} is not a number")
    return float(match[1]) * SUFFIXES[match[2]]


def iso_float_deck(header, netlist, step=None, instance=None, text=None):
    """The sign-off iso_float deck with a header and a netlist, and optionally another step or cell.

    instance replaces the line of isolo_x1, for a kit cell in the same bench.
    """
    text = ISO_FLOAT.read_text() if text is None else text
    lines = text.splitlines()
    if INSTANCE not in lines:
        raise ValueError(f"the iso_float deck has no line '{INSTANCE}'")
    sweep_step(text)
    body = [instance if line == INSTANCE and instance else line for line in lines[1:]]
    deck = "\n".join([f"* iso_float bench on {Path(netlist).name}", f'.include "{header}"',
                      f'.include "{netlist}"', *body]) + "\n"
    if step is not None:
        deck = SWEEP.sub(f".dc Va 0 {{vdd}} {step:.6g}", deck)
    return deck


def iso_float(header, netlist, folder, step=None, instance=None, names=FIGURES):
    deck = iso_float_deck(header, netlist, step, instance)
    return shifter.simulate(deck, folder, "iso_float", list(names))


# BY HAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="The iso_float bench of isolo_x1 outside signoff.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", action="store_true", help="the netlist of signoff extract")
    parser.add_argument("--tenth", action="store_true", help="a tenth of the deck's step")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "isolation")
    args = parser.parse_args(argv)

    folder = args.dir / args.corner
    netlist = ROOT / ("build/extracted" if args.extracted else "cells") / f"{CELL}.spice"
    try:
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} is missing")
        _, header = shifter.corner_header(args.corner, folder)
        step = sweep_step(ISO_FLOAT.read_text()) / 10 if args.tenth else None
        figures = iso_float(header, netlist, folder, step)
    except (NgspiceError, ValueError, OSError) as error:
        print(f"iso_float: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
