import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from characterise import liberty, measure, session, verilog
from characterise.library import ROOT, LibraryError, load_cells, load_corners

CONFIG = "signoff/cells.toml"


def cores():
    return len(os.sched_getaffinity(0))


def extract(cells, config):
    done = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff extract exit code {done.returncode}: {(done.stdout + done.stderr).strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already in OUT/extracted")
    args = parser.parse_args(argv)

    try:
        cells = load_cells()
        corners = load_corners()
    except LibraryError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    names = args.cells or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        parser.error(f"unknown cells {' '.join(unknown)} (cells: {' '.join(cells)})")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    chosen = {name: cells[name] for name in names}
    out = Path(args.out).resolve()

    for corner in corners:
        (out / "lib" / f"{corner.library_name}.lib").unlink(missing_ok=True)
    for name in names:
        (out / "verilog" / f"{name}.v").unlink(missing_ok=True)

    try:
        if not args.no_extract:
            # physical cells too, whose netlists the tap bench reads
            extract(names, args.config)
        runs = [(cell, corner) for cell in chosen.values() if not cell.physical for corner in corners]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {(cell.name, corner.name): pool.submit(
                session.run_in_process, cell.name, corner.name, out / "extracted" / f"{cell.name}.spice",
                out / "characterise" / cell.name / corner.name) for cell, corner in runs}
        failures = []
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except RuntimeError as error:
                failures.append(str(error))
        if failures:
            for failure in failures:
                print(f"characterise: {failure}", file=sys.stderr)
            print("characterise: no Liberty or Verilog written", file=sys.stderr)
            return 1

        areas = {name: liberty.lef_area(out / "lef" / f"{name}.lef", name) for name in chosen}
        written = []
        for corner in corners:
            path = out / "lib" / f"{corner.library_name}.lib"
            per_cell = {name: results[(name, corner.name)] for name in chosen if (name, corner.name) in results}
            liberty.write(path, corner, chosen, per_cell, areas)
            written.append(path)
        for name, cell in chosen.items():
            path = out / "verilog" / f"{name}.v"
            verilog.write(path, cell, written[0], corners[0])
            written.append(path)
    except (RuntimeError, OSError, LibraryError, liberty.LibertyError, measure.MeasureError,
            verilog.VerilogError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(out.parent) if out.parent in path.parents else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
