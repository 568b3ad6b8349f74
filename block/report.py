import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RESULTS = Path("build/block/results/sky130hd/aon_bridge/base")
CORNERS = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80", "dual_tt_025C_1v80_0v50", "25 C for both"),
    "ss": ("sky130_fd_sc_hd__ss_100C_1v60", "dual_ss_025C_1v62_0v50",
           "100 C for the kit's cells, 25 C for ours"),
}
OWN = ("tap_dw", "inv_lv_x1", "lsup_x1", "isolo_x1")
FILLERS = ("sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__decap_")
THROUGH = {"u_event_up/X": "lsup_x1", "u_cmd_iso/X": "isolo_x1"}
PATH_ROW = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+) \((\S+)\)$")


class ReportError(Exception):
    pass


# STA OUTPUT
def worst_slacks(text):
    """Worst setup and hold slack in ns, from report_worst_slack."""
    found = []
    for kind in ("max", "min"):
        match = re.findall(rf"^worst slack {kind} (-?[0-9.]+)$", text, re.M)
        if len(match) != 1:
            raise ReportError(f"STA output holds {len(match)} 'worst slack {kind}' lines, not 1")
        found.append(float(match[0]))
    return tuple(found)


def path_through(text, pin):
    """The first path report with capacitance and slew columns that passes pin."""
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: ") or "      Cap      Slew" not in block:
            continue
        rows = [row for row in map(PATH_ROW.match, block.splitlines()) if row]
        index = next((i for i, row in enumerate(rows) if row.group(6) == pin), None)
        if index is None:
            continue
        arrival = re.search(r"^\s+(-?[0-9.]+)\s+data arrival time$", block, re.M)
        slack = re.search(r"^\s+(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)$", block, re.M)
        if arrival is None or slack is None:
            raise ReportError(f"the path through {pin} has no arrival or slack line")
        if index == 0:
            raise ReportError(f"the path through {pin} shows no input before it")
        row = rows[index]
        return {"start": block.splitlines()[0][len("Startpoint: "):].strip(),
                "load_pf": float(row.group(1)), "slew_ns": float(row.group(2)),
                "delay_ns": float(row.group(3)), "edge": "rise" if row.group(5) == "^" else "fall",
                "input_slew_ns": float(rows[index - 1].group(2)),
                "arrival_ns": float(arrival.group(1)), "slack_ns": float(slack.group(1))}
    raise ReportError(f"no path report with capacitance and slew passes {pin}")


def run_sta(corner, results):
    environment = dict(os.environ, CORNER=corner, RESULTS=str(results))
    done = subprocess.run(["sta", "-exit", "-no_init", "block/sta.tcl"], env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0 or "Error" in done.stdout or "Warning" in done.stdout:
        raise ReportError(f"sta at {corner} ended with code {done.returncode}:\n"
                          f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def violations(timing):
    """Every negative slack, worst first."""
    found = []
    for corner, figures in timing.items():
        setup, hold = figures["worst"]
        found += [(setup, f"{corner} setup"), (hold, f"{corner} hold")]
        found += [(path["slack_ns"], f"{corner} through {pin}") for pin, path in figures.items()
                  if pin != "worst"]
    return [f"{where} slack {slack:.3f} ns" for slack, where in sorted(found) if slack < 0]


# DATABASE FIGURES
def odb_figures(odb):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "figures.json"
        done = subprocess.run(["openroad", "-python", "-exit", "block/figures.py", str(odb), str(out)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not out.is_file():
            raise ReportError(f"openroad could not read {odb}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return json.loads(out.read_text())


def utilisation(figures):
    """Area of every cell but fill and decap over the core area, in percent."""
    x1, y1, x2, y2 = figures["core_um"]
    placed = sum(entry["area_um2"] for name, entry in figures["cells"].items()
                 if not name.startswith(FILLERS))
    return 100 * placed / ((x2 - x1) * (y2 - y1))


# REPORT
def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if commit.returncode != 0 or dirty.returncode != 0:
        raise ReportError("not in a git work tree")
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write(figures, timing, flow_seconds, cores):
    x1, y1, x2, y2 = figures["core_um"]
    lines = ["# aon_bridge", "",
             f"Made by `python3 block/report.py` at commit {git_state()}, from the flow run of `make block` "
             f"in build/block ({flow_seconds} s on {cores} cores).", "",
             "## Cells", "",
             "| Cell | Count | Area (um2) |", "|---|---|---|"]
    own = [name for name in figures["cells"] if name in OWN]
    kit = sorted(name for name in figures["cells"] if name not in OWN)
    for name in sorted(own) + kit:
        entry = figures["cells"][name]
        lines.append(f"| {name} | {entry['count']} | {entry['area_um2']:.2f} |")
    lines += ["", f"The core is {x2 - x1:.2f} um by {y2 - y1:.2f} um. Cells other than fill and decap "
              f"take {utilisation(figures):.1f}% of it.", "",
              "## VDDL", "",
              "The met2 wire runs over the VDDL bars of a row pair and the met4 strap from the die's "
              "bottom edge, where the VDDL pin is, up to the highest wire.", "",
              "| Layer | At (um) | From (um) | To (um) | Length (um) |", "|---|---|---|---|---|"]
    for wire in sorted(figures["vddl"], key=lambda w: (w["layer"], w["y1"], w["x1"])):
        if wire["layer"] == "met2":
            lines.append(f"| met2 | y = {(wire['y1'] + wire['y2']) / 2:.3f} | x = {wire['x1']:.3f} | "
                         f"x = {wire['x2']:.3f} | {wire['x2'] - wire['x1']:.3f} |")
        elif wire["layer"] == "met4":
            lines.append(f"| met4 | x = {(wire['x1'] + wire['x2']) / 2:.3f} | y = {wire['y1']:.3f} | "
                         f"y = {wire['y2']:.3f} | {wire['y2'] - wire['y1']:.3f} |")
    lines += ["", "## Timing", "",
              "| Corner | Libraries | Temperature | Worst setup slack (ns) | Worst hold slack (ns) |",
              "|---|---|---|---|---|"]
    for corner, (kit_lib, own_lib, temperature) in CORNERS.items():
        setup, hold = timing[corner]["worst"]
        lines.append(f"| {corner} | {kit_lib}, {own_lib} | {temperature} | {setup:.3f} | {hold:.3f} |")
    lines += ["", "| Corner | Through | From | Edge | Cell delay (ns) | Arrival (ns) | Slack (ns) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for pin, cell in THROUGH.items():
            path = timing[corner][pin]
            lines.append(f"| {corner} | {cell} ({pin}) | {path['start']} | {path['edge']} | "
                         f"{path['delay_ns']:.3f} | {path['arrival_ns']:.3f} | {path['slack_ns']:.3f} |")
    return "\n".join(lines) + "\n"


def flow_time(times):
    entries = [line.split() for line in Path(times).read_text().splitlines() if line.startswith("block ")]
    if not entries:
        raise ReportError(f"{times} holds no block time")
    return int(entries[-1][1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/report.py")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--times", default="build/times.txt")
    parser.add_argument("--out", default="reports/aon_bridge.md")
    args = parser.parse_args(argv)
    try:
        results = Path(args.results)
        figures = odb_figures(results / "6_final.odb")
        timing = {}
        for corner in CORNERS:
            text = run_sta(corner, results)
            timing[corner] = {"worst": worst_slacks(text)}
            for pin in THROUGH:
                timing[corner][pin] = path_through(text, pin)
        report = write(figures, timing, flow_time(args.times), len(os.sched_getaffinity(0)))
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(report)
    print(report)
    late = violations(timing)
    for line in late:
        print(f"report: {line}", file=sys.stderr)
    return 1 if late else 0


if __name__ == "__main__":
    sys.exit(main())
