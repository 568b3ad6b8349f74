import argparse
import importlib
import sys
from pathlib import Path

from cellgen import lef, schematic
from ifacelint import template as rules

CELLS = ["tap_dw", "inv_lv_x1", "lsup_x1", "isolo_x1"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cellgen")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build")
    parser.add_argument("--template", default=str(rules.DEFAULT))
    args = parser.parse_args(argv)

    template = rules.load(args.template)
    out = Path(args.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell '{name}' (cells: {' '.join(CELLS)})")
        cell = importlib.import_module(f"cellgen.{name}").build(template)
        cell.write_gds(out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(lef.write(cell, template, schematic.ports(name)))
        print(f"{name}: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
