import json
from pathlib import Path

from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.findings import RuleError, crash
from ifacelint.rules import RULES


def judge(row, rule):
    """Verdict, findings and error text of one rule."""
    try:
        found = RULES[rule](row)
    except RuleError as error:
        return "ERROR", [], str(error)
    except Exception as error:
        return "ERROR", [], crash(error)
    # A corner seen from two junctions gives the same finding twice
    found = list(dict.fromkeys(found))
    found.sort(key=lambda f: (not f.own, f.value is None, f.value or 0, f.y, f.x, f.detail))
    return ("FAIL" if any(f.own for f in found) else "PASS"), found, None


def summary(rule, verdict, found, error):
    if verdict == "ERROR":
        return f"{rule} ERROR: {error}"
    own = [f for f in found if f.own]
    line = f"{rule} {verdict}: {len(own)} on own cells, {len(found) - len(own)} on kit cells"
    measured = [f.value for f in own if f.value is not None]
    if measured:
        line += f", closest {min(measured):.3f} um"
    return line


def run(row_path, template_path=rules.DEFAULT, report_path=None, library=None, tech_lef=None):
    """Printed lines and the overall verdict: PASS, FAIL or ERROR. library and tech_lef replace
    the default libraries of a DEF."""
    report = {"row": str(row_path), "template": str(template_path), "rules": {}}
    try:
        template = rules.load(template_path)
        row = rows.load(row_path, template, library, tech_lef)
    except (rules.TemplateError, rows.RowError) as error:
        lines = [f"{rule} ERROR: {error}" for rule in RULES] + ["IFACELINT ERROR"]
        report["rules"] = {rule: {"verdict": "ERROR", "error": str(error), "findings": []}
                           for rule in RULES}
        report["verdict"] = "ERROR"
        write(report, report_path)
        return lines, "ERROR"

    count = len(row.placements)
    lines = [f"{row_path}: {count} {'cell' if count == 1 else 'cells'}, "
             f"{len({p.row for p in row.placements})} rows"]
    verdicts = []
    for rule in RULES:
        verdict, found, error = judge(row, rule)
        verdicts.append(verdict)
        lines.append(summary(rule, verdict, found, error))
        lines += ["  " + f.line() if f.own else "  kit " + f.line() for f in found]
        report["rules"][rule] = {"verdict": verdict, "error": error,
                                 "findings": [f.as_dict() for f in found]}
    overall = "ERROR" if "ERROR" in verdicts else "FAIL" if "FAIL" in verdicts else "PASS"
    report["placements"] = [{"cell": p.cell, "orient": p.orient, "x": p.x / 1000, "y": p.y / 1000,
                             "row": p.row, "own": p.own, "name": p.name} for p in row.placements]
    report["verdict"] = overall
    write(report, report_path)
    return lines + [f"IFACELINT {overall}"], overall


def write(report, path):
    if path is None:
        return
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1) + "\n")


def finish(report, path, lines, verdict, error):
    """Writes the report with its verdict and ends the printed lines with it."""
    report["verdict"], report["error"] = verdict, error
    write(report, path)
    return lines + [f"IFACELINT {verdict}"], verdict

