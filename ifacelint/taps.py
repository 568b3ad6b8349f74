from dataclasses import dataclass
from pathlib import Path

from ifacelint import check
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.findings import RuleError, crash, plural

TAP_CLASS = "CORE WELLTAP"


@dataclass(frozen=True)
class Reach:
    placement: rows.Placement
    row: int                    # unithd row, counted from the first
    twice: int | None           # twice the distance in nm, None where the row holds no tap
    tap: rows.Placement | None

    @property
    def distance(self):
        return None if self.twice is None else self.twice / 2000

    def line(self):
        if self.tap is None:
            return f"{self.placement.label}, row {self.row}: no tap in the row"
        return f"{self.placement.label}, row {self.row}: centre {self.distance:.3f} um from " \
               f"{self.tap.label}"

    def as_dict(self):
        return {"component": self.placement.name, "cell": self.placement.cell,
                "x": self.placement.x / 1000, "y": self.placement.y / 1000, "row": self.row,
                "own": self.placement.own, "distance": self.distance,
                "tap": self.tap.name if self.tap else None}


def worse(reach):
    """Sort key, worst first: no tap, then the greater distance, then by place."""
    return (reach.twice is not None, -(reach.twice or 0), reach.placement.y, reach.placement.x)


# CELLS AND TAPS
def spans(row, placement):
    box = row.box(placement)
    low, rest = divmod(box.bottom - row.origin[1], row.row_height)
    if rest:
        raise RuleError(f"{placement.label} stands off the unithd rows")
    return range(low, low + -(-box.height() // row.row_height))


def kind(row, placement):
    """"tap" for the LEF class CORE WELLTAP, "judged" for any other cell with diffusion, and
    None for a cell without, such as a fill. The kit's decaps are CORE SPACER but hold MOS
    capacitors, so that the class alone would leave them unjudged."""
    master = row.masters[placement.cell]
    if master.macro is None:
        raise RuleError(f"{placement.label}: no LEF class ({row.lef_error})")
    if master.macro.cls == TAP_CLASS:
        return "tap"
    return None if master.region(row.layer("diff")).is_empty() else "judged"


def reaches(row):
    """The nearest tap of each judged cell in each row that it spans."""
    taps, judged = {}, []
    for placement in row.placements:
        found = kind(row, placement)
        if found == "tap":
            for level in spans(row, placement):
                taps.setdefault(level, []).append(placement)
        elif found == "judged":
            judged.append(placement)
    if not judged:
        raise RuleError("no placed cell needs a tap")

    found = []
    for placement in judged:
        box = row.box(placement)
        centre = box.left + box.right
        for level in spans(row, placement):
            best = None
            for tap in taps.get(level, []):
                edge = row.box(tap)
                twice = max(0, 2 * edge.left - centre, centre - 2 * edge.right)
                if best is None or twice < best.twice:
                    best = Reach(placement, level, twice, tap)
            found.append(best or Reach(placement, level, None, None))
    return found, len({tap.index for level in taps.values() for tap in level})


def worst_by_cell(found):
    """The worse row of each cell, worst cell first."""
    worst = {}
    for reach in found:
        index = reach.placement.index
        if index not in worst or worse(reach) < worse(worst[index]):
            worst[index] = reach
    return sorted(worst.values(), key=worse)


# COMMAND
def limit_nm(distance):
    nm = distance * 1000
    if not nm > 0 or abs(nm - round(nm)) > 1e-6:
        raise RuleError(f"tap distance {distance} um is not a positive whole number of nm")
    return round(nm)


def run(def_path, template_path=rules.DEFAULT, report_path=None, distance=None, library=None,
        tech_lef=None):
    """Printed lines and the verdict: PASS, FAIL or ERROR."""
    report = {"def": str(def_path), "template": str(template_path)}
    try:
        if Path(def_path).suffix.lower() != ".def":
            raise RuleError(f"{def_path}: taps reads a placed DEF")
        template = rules.load(template_path)
        if distance is None:
            distance = template["taps"]["distance"]
        limit = limit_nm(distance)
        row = rows.load(def_path, template, library, tech_lef)
        found, tap_count = reaches(row)
    except (rules.TemplateError, rows.RowError, RuleError) as error:
        return check.finish(report, report_path, [f"taps ERROR: {error}"], "ERROR", str(error))
    except Exception as error:
        error = crash(error)
        return check.finish(report, report_path, [f"taps ERROR: {error}"], "ERROR", error)

    cells = worst_by_cell(found)
    past = [reach for reach in cells if reach.twice is None or reach.twice > 2 * limit]
    worst = cells[0]
    verdict = "FAIL" if past else "PASS"
    if worst.tap:
        shown = f"{worst.distance:.3f} um at {worst.placement.label} in row {worst.row}"
    else:
        shown = f"{worst.placement.label} with no tap in row {worst.row}"
    lines = [f"{def_path}: {plural(len(row.placements), 'cell')}, {plural(tap_count, 'tap')}, "
             f"{plural(len(cells), 'cell')} judged",
             f"taps {verdict}: {plural(len(past), 'cell')} past {limit / 1000:g} um, "
             f"worst {shown}"]
    lines += ["  " + reach.line() for reach in past]
    report.update({"distance": limit / 1000, "taps": tap_count,
                   "worst": worst.as_dict(), "past": [reach.as_dict() for reach in past],
                   "cells": [reach.as_dict() for reach in cells]})
    return check.finish(report, report_path, lines, verdict, None)
