import argparse
import copy
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from characterise import compare
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.rules import RULES

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "speed"
REPORT = ROOT / "reports" / "ifacelint_speed.md"
COMMAND = "python3 -m ifacelint.speed"
TIME = "/usr/bin/time"

SEED = 20261220
SIZES = (100, 1000, 10000)
DRC_SIZE = 1000
CELLS_PER_ROW = 100

# CELL MIX
# Weights of a random pick. tap_dw is never picked, it stands in the tap columns. The kit's
# tapvpwrvgnd_1 is left out: tap_dw is the tap of these rows, and a kit tap between two of
# our cells leaves implant strips under their area (plan:kit_tap_strips).
KIT = rows.KIT + "__"
KIT_MIX = {KIT + name: weight for name, weight in (
    ("inv_1", 4), ("nand2_1", 4), ("mux2_1", 2), ("dfxtp_1", 2), ("fa_1", 1),
    ("fill_1", 1), ("fill_2", 1), ("fill_4", 1), ("fill_8", 1))}
FILLS = [KIT + name for name in ("fill_1", "fill_2", "fill_4", "fill_8")]
OWN_MIX = {"inv_lv_x1": 2, "isolo_x1": 1, "lsup_x1": 1}
TAP = "tap_dw"

# TAP COLUMNS
# Both rows of a pair take tap_dw at the same x, 30 sites or 13.8 um apart, within the
# 14 um that a block's tap insertion allows.
TAP_PITCH = 30
ATTEMPTS = 20

# Even rows are N or FN and odd rows FS or S, so that each rail meets its own net.
LOWER = ("N", "FN")
UPPER = ("FS", "S")

# THE DECK
DECK = Path("libs.tech/klayout/drc/sky130A.lydrc")
FEOL_LINE = 46
MARKERS_SHOWN = 10


class SpeedError(Exception):
    pass


# ROWS
def site_widths(template):
    """Width in sites of each cell that the rows use, from its LEF as the check reads it."""
    row = rows.Row(template, rows.libraries(rows.DEFAULT_LIBRARIES), rows.DEFAULT_TECH_LEF)
    row.load([TAP, *KIT_MIX, *OWN_MIX])
    if row.lef_error:
        raise SpeedError(f"LEF: {row.lef_error}")
    widths = {}
    for name, master in row.masters.items():
        box = master.footprint
        height = 2 if name in OWN_MIX else 1
        if box.width() % row.site_width or box.height() != height * row.row_height:
            raise SpeedError(f"{name}: {box.width()} by {box.height()} nm is not {height} row(s) "
                             "of whole sites")
        widths[name] = box.width() // row.site_width
    return widths


def quotas(count):
    """Cells of each pair of rows, about CELLS_PER_ROW to a row."""
    number = max(1, round(count / (2 * CELLS_PER_ROW)))
    found = [count // number + (index < count % number) for index in range(number)]
    if min(found) < 2:
        raise SpeedError(f"{count} cells do not give each pair of rows its two taps")
    return found


@dataclass
class Line:
    """One row as it is generated, with its end in sites."""
    orients: tuple
    entries: list = field(default_factory=list)
    x: int = 0
    cells: int = 0

    def add(self, chooser, cell, width):
        self.entries.append(f"{cell} {chooser.choice(self.orients)}")
        self.x += width
        self.cells += 1

    def skip(self, width):
        self.entries.append(width)
        self.x += width


def pick(chooser, mix, widths, room):
    fitting = [name for name in mix if widths[name] <= room]
    return chooser.choices(fitting, [mix[name] for name in fitting])[0]


def place_double(chooser, lower, upper, cell, widths):
    """Fills the shorter row up to the longer, then places the cell in the lower row and
    leaves its width empty in the upper one."""
    for line in (lower, upper):
        while line.x < max(lower.x, upper.x):
            fill = chooser.choice([name for name in FILLS
                                   if line.x + widths[name] <= max(lower.x, upper.x)])
            line.add(chooser, fill, widths[fill])
    lower.add(chooser, cell, widths[cell])
    upper.skip(widths[cell])


def segment(chooser, lower, upper, widths):
    """Copies of both rows with a tap column and random cells up to the next column, where
    the shorter row takes each next cell."""
    lower, upper = copy.deepcopy(lower), copy.deepcopy(upper)
    for line in (lower, upper):
        line.add(chooser, TAP, widths[TAP])

    # Both rows end the segment together. A double-height cell with a neighbour in one of its
    # rows and none in the other leaves an n-well under nwell.1 at that side.
    end = lower.x - widths[TAP] + TAP_PITCH
    while min(lower.x, upper.x) < end:
        line = upper if upper.x < lower.x else lower
        cell = pick(chooser, KIT_MIX | OWN_MIX, widths, end - line.x)
        if cell in OWN_MIX and max(lower.x, upper.x) + widths[cell] <= end:
            place_double(chooser, lower, upper, cell, widths)
            continue
        if cell in OWN_MIX:
            cell = pick(chooser, KIT_MIX, widths, end - line.x)
        line.add(chooser, cell, widths[cell])
    return lower, upper


def last_segment(chooser, lower, upper, count, widths):
    """Copies of both rows with a tap column and count cells in all, the rest fills."""
    lower, upper = copy.deepcopy(lower), copy.deepcopy(upper)
    for line in (lower, upper):
        line.add(chooser, TAP, widths[TAP])
    fills = count - 2
    for line, number in ((lower, fills - fills // 2), (upper, fills // 2)):
        room = TAP_PITCH - widths[TAP]
        for index in range(number):
            fill = pick(chooser, {name: 1 for name in FILLS}, widths, room - (number - index - 1))
            line.add(chooser, fill, widths[fill])
            room -= widths[fill]
    return lower, upper


def pair(chooser, quota, widths):
    """Entries of a lower and an upper row with quota cells between them, in segments from
    one tap column to the next. A random segment is drawn again where it would leave one
    cell, which no tap column holds, or more than the quota. After ATTEMPTS draws the rest
    goes into a last segment of fills."""
    lower, upper = Line(LOWER), Line(UPPER)
    remaining = quota
    while remaining:
        for _ in range(ATTEMPTS):
            trial = segment(chooser, lower, upper, widths)
            cells = sum(line.cells for line in trial) - lower.cells - upper.cells
            if cells == remaining or cells <= remaining - 2:
                break
        else:
            if remaining > 2 * TAP_PITCH:
                raise SpeedError(f"no segment of {ATTEMPTS} draws fits {remaining} cells")
            trial = last_segment(chooser, lower, upper, remaining, widths)
            cells = remaining
        lower, upper = trial
        remaining -= cells
    return [lower.entries, upper.entries]


def generate(count, widths, seed=SEED):
    """Pairs of rows with count cells in all. The double-height cells stand in the lower row
    of a pair, and the upper row leaves their width empty."""
    chooser = random.Random(f"{seed} {count}")
    found = []
    for quota in quotas(count):
        found += pair(chooser, quota, widths)
    return found


def cell_count(found):
    return sum(isinstance(entry, str) for entries in found for entry in entries)


def row_text(found, seed, count):
    lines = [f"# {count} cells from {COMMAND}, seed {seed}"]
    for entries in found:
        lines += ["", "[[row]]", "cells = ["]
        for start in range(0, len(entries), 6):
            shown = ", ".join(json.dumps(entry) for entry in entries[start:start + 6])
            lines.append(f"  {shown},")
        lines.append("]")
    return "\n".join(lines) + "\n"


def row_facts(found, widths):
    cells = [entry.split()[0] for entries in found for entry in entries if isinstance(entry, str)]
    width = max(sum(widths[entry.split()[0]] if isinstance(entry, str) else entry
                    for entry in entries) for entries in found)
    return {"rows": len(found), "own": sum(cell in OWN_MIX or cell == TAP for cell in cells),
            "double": sum(cell in OWN_MIX for cell in cells), "width_sites": width}


# MEASUREMENT
@dataclass(frozen=True)
class Usage:
    seconds: float
    peak_kbytes: int
    cpu_percent: int

    @property
    def peak_mb(self):
        return self.peak_kbytes * 1024 / 1e6


def parse_time(text):
    """Elapsed time, peak resident set and CPU share from the output of /usr/bin/time -v."""
    def field(label):
        found = [line.split(": ", 1)[1].strip() for line in text.splitlines()
                 if line.strip().startswith(label + ": ")]
        if len(found) != 1:
            raise SpeedError(f"/usr/bin/time output holds {len(found)} lines '{label}', not one")
        return found[0]

    elapsed = field("Elapsed (wall clock) time (h:mm:ss or m:ss)")
    match = re.fullmatch(r"(?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", elapsed)
    if not match:
        raise SpeedError(f"garbled elapsed time '{elapsed}'")
    hours, minutes, seconds = match.groups()
    seconds = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)

    peak = field("Maximum resident set size (kbytes)")
    if not re.fullmatch(r"\d+", peak):
        raise SpeedError(f"garbled peak resident set '{peak}'")
    share = field("Percent of CPU this job got")
    if not re.fullmatch(r"\d+%", share):
        raise SpeedError(f"garbled CPU share '{share}'")

    # A zero is no measurement of a command that read a layout
    if seconds <= 0 or int(peak) <= 0:
        raise SpeedError(f"zero in /usr/bin/time output: {elapsed} elapsed, {peak} kbytes")
    return Usage(seconds, int(peak), int(share[:-1]))


def timed(command, name):
    """Exit code, usage and output of a command under /usr/bin/time -v, run from the root."""
    usage = FOLDER / f"{name}.time"
    log = FOLDER / f"{name}.log"
    usage.unlink(missing_ok=True)
    if not Path(TIME).is_file():
        raise SpeedError(f"{TIME} is missing")
    with log.open("w") as out:
        done = subprocess.run([TIME, "-v", "-o", str(usage), *command], cwd=ROOT, stdout=out,
                              stderr=subprocess.STDOUT)
    if not usage.is_file():
        raise SpeedError(f"{' '.join(command)}: {TIME} wrote no {usage.name}")
    return done.returncode, parse_time(usage.read_text()), log.read_text()


def ratio(deck, lint):
    return deck / lint


def growth(seconds):
    """(cells, cells, time factor, exponent) from each size to the next larger, with
    seconds by cell count."""
    sizes = sorted(seconds)
    steps = []
    for small, large in zip(sizes, sizes[1:]):
        factor = seconds[large] / seconds[small]
        steps.append((small, large, factor, math.log(factor) / math.log(large / small)))
    return steps


# IFACELINT
def check_row(path, count):
    """Usage, verdict lines and failures of python3 -m ifacelint check on one row file."""
    report = path.with_suffix(".json")
    report.unlink(missing_ok=True)
    command = ["python3", "-m", "ifacelint", "check", relative(path), "--report", relative(report)]
    code, usage, output = timed(command, f"check_{count}")
    lines = [line for line in output.splitlines()
             if line.split(" ", 1)[0] in (*RULES, "IFACELINT") or line.startswith(relative(path))]
    failures = []
    if code != 0:
        failures.append(f"{count} cells: ifacelint exit code {code}, not 0")
    for rule in RULES:
        if sum(line.startswith(f"{rule} ") for line in lines) != 1:
            failures.append(f"{count} cells: no single verdict line of {rule}")
    try:
        result = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        failures.append(f"{count} cells: no JSON report to read ({error})")
        return usage, lines, failures
    if len(result.get("placements", [])) != count:
        failures.append(f"{count} cells: ifacelint placed {len(result.get('placements', []))}")
    for rule in RULES:
        verdict = result["rules"].get(rule, {})
        own = [f for f in verdict.get("findings", []) if f["own"]]
        if verdict.get("verdict") != "PASS" or own:
            failures.append(f"{count} cells: {rule} {verdict.get('verdict')} with {len(own)} "
                            "findings on own cells")
    if result.get("verdict") != "PASS":
        failures.append(f"{count} cells: IFACELINT {result.get('verdict')}")
    return usage, lines, failures


# DRC DECK
def deck_copy(source, target):
    """The kit's deck with its FEOL switch on, and the facts of it that the note gives."""
    if not source.is_file():
        raise SpeedError(f"{source}: no such deck")
    lines = source.read_text().splitlines(keepends=True)
    switch = re.compile(r"FEOL\s*=\s*false\b")
    found = [index for index, line in enumerate(lines) if switch.match(line)]
    if found != [FEOL_LINE - 1]:
        raise SpeedError(f"{source}: 'FEOL = false' is on lines {[i + 1 for i in found]}, "
                         f"not on line {FEOL_LINE} alone")
    lines[FEOL_LINE - 1] = lines[FEOL_LINE - 1].replace("false", "true", 1)
    text = "".join(lines)

    facts = {}
    for name, pattern in (("beol", r"^BEOL\s*=\s*(\w+)"), ("offgrid", r"^OFFGRID\s*=\s*(\w+)"),
                          ("threads", r"^threads\((\d+)\)"), ("deep", r"^(deep)\s*$")):
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise SpeedError(f"{source}: {len(values)} settings of {name}, not one")
        facts[name] = values[0]
    for needed in ("source($input)", "$report)"):
        if needed not in text:
            raise SpeedError(f"{source}: the deck no longer holds {needed}")
    target.write_text(text)
    return facts


def violations(path):
    """Top cell, rule descriptions and markers of a lyrdb report. A marker is its rule, its
    cell, its multiplicity and the box around its first value in um."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SpeedError(f"{relative(path)}: cannot read the DRC report ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise SpeedError(f"{relative(path)}: no report database with items")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in root.iter("category") if category.find("name") is not None}
    markers = []
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        value = item.findtext("values/value") or ""
        points = re.findall(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", value)
        if not rule or not points:
            raise SpeedError(f"{relative(path)}: an item without a rule or a place")
        xs, ys = [float(x) for x, _ in points], [float(y) for _, y in points]
        markers.append((rule, (item.findtext("cell") or "").strip("'"),
                        int(item.findtext("multiplicity") or 1),
                        (min(xs), min(ys), max(xs), max(ys))))
    return root.findtext("top-cell"), descriptions, markers


def run_deck(row_path, gds, template):
    """Usage, facts and markers of the kit's deck, with FEOL on, on the GDS of a row file."""
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise SpeedError("PDK_ROOT and PDK must be set")
    if shutil.which("klayout") is None:
        raise SpeedError("no klayout on the PATH")

    # GDS OF THE ROW
    row = rows.load(row_path, template)
    instances = row.top.child_instances()
    if instances != DRC_SIZE:
        raise SpeedError(f"{relative(row_path)}: the row holds {instances} instances")
    tops = [cell.name for cell in row.layout.top_cells()]
    if tops != [row.top.name]:
        raise SpeedError(f"the row's layout has top cells {tops}, not {row.top.name} alone")
    row.layout.write(str(gds))

    # DECK RUN
    deck = FOLDER / DECK.name
    facts = deck_copy(Path(pdk_root) / pdk / DECK, deck)
    report = gds.with_name(gds.stem + "_drc.lyrdb")
    report.unlink(missing_ok=True)

    # KLayout takes a relative report path from build/speed/, not from the working folder,
    # and exits with 0 where it cannot write the report, so the paths go in whole.
    shown = ["klayout", "-b", "-r", relative(deck), "-rd", f"input={relative(gds)}",
             "-rd", f"report={relative(report)}"]
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"]
    code, usage, output = timed(command, f"drc_{DRC_SIZE}")
    log = f"build/speed/drc_{DRC_SIZE}.log"
    if code != 0:
        raise SpeedError(f"{' '.join(shown)}: exit code {code}, see {log}")
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    if errors:
        raise SpeedError(f"{' '.join(shown)}: {errors[0]}, see {log}")
    if "FEOL section" not in output:
        raise SpeedError(f"{' '.join(shown)}: no FEOL section in {log}")
    if not report.is_file():
        raise SpeedError(f"the deck wrote no {relative(report)}")
    top, descriptions, markers = violations(report)
    if top != row.top.name:
        raise SpeedError(f"{relative(report)} is of top cell {top}, not {row.top.name}")

    # RULES AND PLACES
    counts = Counter()
    for rule, _, multiplicity, _ in markers:
        counts[rule] += multiplicity
    places = []
    for rule, cell, multiplicity, box in markers[:MARKERS_SHOWN]:
        if cell == row.top.name:
            found = row.at(db.Box(*(round(value * 1000) for value in box)))
            cells = ", ".join(placement.label for placement in found)
        else:
            cells = f"in {cell}, {multiplicity} times"
        places.append((rule, box, cells))
    return {"command": " ".join(shown), "usage": usage, "items": len(markers),
            "counts": {rule: (counts[rule], descriptions.get(rule, "")) for rule in sorted(counts)},
            "places": places, **facts,
            "sections": [name for name in ("FEOL", "BEOL", "OFFGRID-ANGLES")
                         if f"{name} section" in output]}


# REPORT
def relative(path):
    return str(Path(path).resolve().relative_to(ROOT))


def machine():
    done = subprocess.run(["nproc"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip().isdigit():
        raise SpeedError(f"nproc: {done.stderr.strip() or done.stdout.strip()}")
    lines = Path("/proc/cpuinfo").read_text().splitlines()
    models = {line.split(":", 1)[1].strip() for line in lines if line.startswith("model name")}
    if len(models) != 1:
        raise SpeedError(f"/proc/cpuinfo names {len(models)} CPU models")
    return int(done.stdout), models.pop()


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def git_state():
    commit, changed = compare.git_state(REPORT)
    if not changed:
        return commit, "on a clean tree"
    return commit, f"with uncommitted changes to {listed(changed)}"


def number(value):
    return f"{value:,}"


def write_report(path, c):
    checks, deck = c["checks"], c["deck"]
    drc = deck["usage"]
    processors, model = c["machine"]
    lines = [
        "# ifacelint speed",
        "",
        "We timed `python3 -m ifacelint check` on rows of 100, 1,000 and 10,000 abutted cells, "
        "and the kit's KLayout DRC deck on the row of 1,000, one after the other on the same "
        f"machine in one run. The rows are generated with the fixed seed {c['seed']} and stand "
        f"in pairs of about {CELLS_PER_ROW} cells a row. The lower row of a pair mixes "
        "sky130_fd_sc_hd cells (inv_1, nand2_1, mux2_1, dfxtp_1, fa_1 and fill_1 to fill_8) "
        "with our double-height inv_lv_x1, isolo_x1 and lsup_x1, and the upper row leaves their "
        "width empty. The kit's tapvpwrvgnd_1 is left out, because a kit tap between two of our "
        "cells leaves nsdm and psdm pieces under their area, a miss that signoff/pending lists "
        "as plan:kit_tap_strips. Both rows of a pair take tap_dw in the same columns, which "
        f"start each row and lie {TAP_PITCH} sites ({TAP_PITCH * 0.46:.1f} um) apart. "
        "A pair ends in a last column with fill cells after it "
        "where its count calls for them. The row files are in `build/speed/`.",
        "",
        f"This note was written by `{c['command']}` at commit {c['commit']}, {c['tree']}. The "
        f"machine has {processors} processors by `nproc`, which /proc/cpuinfo names "
        f"{model}. The one-minute load average was {c['load'][0]:.2f} before the first run and "
        f"{c['load'][1]:.2f} after the last.",
        "",
        "| Cells | Rows | Widest row (um) | Own cells | Own double-height cells |",
        "|---|---|---|---|---|",
    ]
    for count in SIZES:
        facts = c["rows"][count]
        lines.append(f"| {number(count)} | {facts['rows']} | {facts['width_sites'] * 0.46:.2f} | "
                     f"{number(facts['own'])} | {number(facts['double'])} |")

    # RESULTS
    lines += ["", "## Results", "",
              "| Cells | Tool | Elapsed (s) | Peak (MB) | CPU (%) |", "|---|---|---|---|---|"]
    for count in SIZES:
        lines.append(f"| {number(count)} | `ifacelint check` | {checks[count].seconds:.2f} | "
                     f"{checks[count].peak_mb:.0f} | {checks[count].cpu_percent} |")
    lines.append(f"| {number(DRC_SIZE)} | sky130A.lydrc with FEOL | {drc.seconds:.2f} | "
                 f"{drc.peak_mb:.0f} | {drc.cpu_percent} |")
    lines += [
        "",
        f"At {number(DRC_SIZE)} cells the deck took "
        f"{ratio(drc.seconds, checks[DRC_SIZE].seconds):.1f} times as long as ifacelint. Peak is "
        "the largest resident set in units of 10^6 bytes, and CPU is the time on all cores over "
        "the elapsed time.",
        "",
        "| ifacelint from (cells) | to (cells) | Time factor | Exponent |",
        "|---|---|---|---|",
    ]
    for small, large, factor, exponent in growth({count: checks[count].seconds for count in SIZES}):
        lines.append(f"| {number(small)} | {number(large)} | {factor:.2f} | {exponent:.2f} |")
    lines += [
        "",
        "The exponent is the slope of log time over log cells, so 1 would be linear growth. Each "
        "ifacelint time is the whole command, with the start of Python and the reads of the kit's "
        "GDS and of every LEF, so that fixed part weighs most in the smallest row.",
        "",
        "## ifacelint verdicts",
        "",
        "We expected PASS from every rule with no finding on our own cells. Kit findings are "
        "counted in each line and listed in the JSON report beside each row file.",
        "",
        "```",
    ]
    for count in SIZES:
        lines += c["verdicts"][count]
    lines += ["```", ""]
    if c["failures"]:
        lines += ["These rows missed what we expected.", ""] + [f"- {f}" for f in c["failures"]]
    else:
        lines.append("Every row gave what we expected.")

    # DRC DECK
    lines += [
        "",
        "## DRC deck",
        "",
        f"The deck is `$PDK_ROOT/$PDK/{DECK}`. It reads the layout named by `$input` through "
        "`source` and writes its markers as a report database to the file named by `$report`. "
        f"Line {FEOL_LINE} of its text sets FEOL to false and no command-line variable reaches it, "
        f"so we ran a copy, `build/speed/{DECK.name}`, that differs on that line alone. BEOL is "
        f"{deck['beol']} and OFFGRID {deck['offgrid']} as shipped, and the log shows the "
        f"{listed(deck['sections'])} sections run. The deck runs in deep mode, on the hierarchy, "
        f"and sets `threads({deck['threads']})`. It got {drc.cpu_percent}% of a core over its run. "
        "Its input is the layout that `ifacelint.row` builds, `Row.layout` with the top cell "
        f"`ROW` and one instance of each cell's copy per placement, written to "
        f"`build/speed/row_{DRC_SIZE}.gds`. We ran",
        "",
        "```",
        deck["command"],
        "```",
        "",
        "with each path given whole, since KLayout takes a relative report path from "
        "`build/speed/` and still exits with 0 where it cannot write the report.",
        "",
    ]
    total = sum(count for count, _ in deck["counts"].values())
    if total:
        lines += [f"It gave {number(total)} {'marker' if total == 1 else 'markers'}, which we list "
                  "here and did not look into.", "",
                  "| Rule | Markers | Description |", "|---|---|---|"]
        for rule, (count, description) in deck["counts"].items():
            lines.append(f"| {rule} | {number(count)} | {description} |")
        shown = len(deck["places"])
        where = ("The marker lies" if deck["items"] == 1 else "The markers lie"
                 if shown == deck["items"] else f"The first {shown} markers lie")
        touch = "it touches" if deck["items"] == 1 else "each touches"
        lines += ["", f"{where} as follows, with the placements whose footprint {touch}.", "",
                  "| Rule | Marker box (um) | Placements |", "|---|---|---|"]
        for rule, box, cells in deck["places"]:
            lines.append(f"| {rule} | ({box[0]:.3f}, {box[1]:.3f}) to ({box[2]:.3f}, {box[3]:.3f}) "
                         f"| {cells} |")
    else:
        lines.append("It gave no marker.")

    lines += [
        "",
        "## What was measured",
        "",
        "Each command ran once under `/usr/bin/time -v`, with no repeat and no warm-up, so the "
        "state of the file cache and any other load on the machine are in the figures. We did "
        "not run the deck on the rows of 100 and 10,000 cells or with FEOL off, and we did not "
        "set its threads or those of ifacelint. The deck checks every rule of the kit over the "
        "whole layout, while ifacelint checks the four rules of our template, so the ratio "
        "compares two different jobs on one layout and is no measure of either tool's engine.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifacelint.speed",
                                     description="Time ifacelint check and the kit's DRC deck.")
    parser.parse_args(argv)
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        template = rules.load(rules.DEFAULT)
        widths = site_widths(template)
        paths, facts = {}, {}
        for count in SIZES:
            found = generate(count, widths)
            if cell_count(found) != count:
                raise SpeedError(f"the generator gave {cell_count(found)} cells, not {count}")
            paths[count] = FOLDER / f"row_{count}.toml"
            paths[count].write_text(row_text(found, SEED, count))
            facts[count] = row_facts(found, widths)

        # RUNS
        commit, tree = git_state()
        processors = machine()
        load_before = os.getloadavg()[0]
        checks, verdicts, failures = {}, {}, []
        for count in SIZES:
            print(f"ifacelint check on {count} cells", flush=True)
            checks[count], verdicts[count], missed = check_row(paths[count], count)
            failures += missed
        print(f"DRC deck on {DRC_SIZE} cells", flush=True)
        deck = run_deck(paths[DRC_SIZE], FOLDER / f"row_{DRC_SIZE}.gds", template)
        load_after = os.getloadavg()[0]

        write_report(REPORT, {
            "command": COMMAND, "commit": commit, "tree": tree, "seed": SEED, "machine": processors,
            "load": (load_before, load_after), "rows": facts, "checks": checks,
            "verdicts": verdicts, "failures": failures, "deck": deck,
        })
    except (SpeedError, compare.CompareError, rows.RowError, rules.TemplateError) as error:
        print(f"ifacelint.speed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(REPORT)}")
    for failure in failures:
        print(f"ifacelint.speed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
