import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ifacelint import lef
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.check import judge
from ifacelint.rules import RULES

TEMPLATE = rules.load()
OWN = ["tap_dw", "inv_lv_x1", "lsup_x1", "isolo_x1"]
KIT = "sky130_fd_sc_hd__"
NEIGHBOURS = [("inv_1", "nand2_1"), ("dfxtp_1", "fa_1"), ("mux2_1", "tapvpwrvgnd_1"),
              ("lpflow_lsbuf_lh_isowell_tap_1", "fill_2")]
UPPER = {"N": "FS", "FN": "S"}


def macros():
    paths = [f"lef/{cell}.lef" for cell in OWN]
    return lef.read(paths, rows.expand(rows.DEFAULT_TECH_LEF))


SIZES = {name: macro.size for name, macro in macros().items()}
ROW_HEIGHT = round(TEMPLATE.site("unithd")["height"] * 1000)
SITE = round(TEMPLATE.site("unithd")["width"] * 1000)


def double(cell):
    return SIZES[cell][1] > ROW_HEIGHT


def row_pair(entries):
    """The lower row as given and, beside a double-height cell, the upper row of the others."""
    lower = [(cell, orient, 0) for cell, orient in entries]
    heights = {double(cell) for cell, _ in entries if cell in SIZES}
    if heights != {True, False} and not any(cell not in SIZES for cell, _ in entries):
        return [lower]
    upper = []
    for cell, orient in entries:
        if cell in SIZES and double(cell):
            upper.append((None, None, SIZES[cell][0] // SITE))
        elif cell.startswith(KIT) and cell.endswith("isowell_tap_1"):
            upper.append((None, None, 14))
        else:
            upper.append((cell, UPPER[orient], 0))
    return [lower, upper]


def own_findings(spec):
    row = rows.build(TEMPLATE, spec)
    found = {}
    for rule in RULES:
        verdict, findings, error = judge(row, rule)
        assert verdict != "ERROR", error
        own = [finding.line() for finding in findings if finding.own]
        if own:
            found[rule] = own
    return found


# EVERY CELL ALONE
@pytest.mark.parametrize("cell, orient", [(cell, orient) for cell in OWN
                                          for orient in ("N", "FN") + (("FS", "S") if double(cell)
                                                                        else ())])
def test_alone(cell, orient):
    assert own_findings([[(cell, orient, 0)]]) == {}


# EVERY PAIR IN BOTH ORDERS AND FLIPS
PAIRS = [(a, b, oa, ob) for a, b in itertools.product(OWN, OWN)
         for oa, ob in itertools.product(("N", "FN"), repeat=2)]
PAIRS += [(a, b, oa, ob) for a, b in itertools.product(OWN[1:], OWN[1:])
          for oa, ob in itertools.product(("FS", "S"), repeat=2)]


@pytest.mark.parametrize("left, right, left_orient, right_orient", PAIRS)
def test_pair(left, right, left_orient, right_orient):
    if left_orient in ("FS", "S"):
        spec = [[(left, left_orient, 0), (right, right_orient, 0)]]
    else:
        spec = row_pair([(left, left_orient), (right, right_orient)])
    assert own_findings(spec) == {}


# LISTED MISS
# A kit tapvpwrvgnd_1 between two of our cells keeps its psdm strip about VPWR as
# a piece of 0.175 um2, under psd.10b, because none of our cells carries that
# strip. Its nsdm strip about VGND merges with the nsdm band of our cells. The
# rows stay in with the miss that they show, which signoff/pending lists.
KIT_TAP_MISS = re.compile(r"abutment: .*sky130_fd_sc_hd__tapvpwrvgnd_1 .*, psdm at "
                          r"\(.*\): 0\.1748 um2 at the junction, under the 0\.265 um2 area$")


# BETWEEN KIT CELLS AND TAPS
@pytest.mark.parametrize("cell, orient, neighbours",
                         [(cell, orient, pair) for cell in OWN for orient in ("N", "FN")
                          for pair in NEIGHBOURS])
def test_between_kit_cells(cell, orient, neighbours):
    left, right = (KIT + name for name in neighbours)
    spec = row_pair([("tap_dw", "N"), (left, "N"), (cell, orient), (right, "N"), ("tap_dw", "N")])
    found = own_findings(spec)
    if right.endswith("tapvpwrvgnd_1"):
        missed = found.pop("abutment", [])
        assert missed and all(KIT_TAP_MISS.match(line) for line in missed), missed
    assert found == {}


# TAPS IN A CHECKERBOARD
def test_taps_in_a_checkerboard_among_kit_cells():
    fill = KIT + "inv_1"
    spec = [[(fill, "N", 0), ("tap_dw", "N", 0), (fill, "N", 0)],
            [(fill, "FS", 0), (KIT + "fill_1", "FS", 0), ("tap_dw", "FS", 0), (fill, "FS", 0)]]
    assert own_findings(spec) == {}


# STACKED ABOVE AND BELOW
STACKED = Path("tests/cases/ifacelint/stacked.toml")


def test_stacked_rows_are_current():
    written = subprocess.run([sys.executable, "tests/cases/ifacelint/stacked.py"], check=True,
                             capture_output=True, text=True).stdout
    assert written == STACKED.read_text()


@pytest.mark.parametrize("path", [STACKED, Path("tests/cases/ifacelint/stacked_fault.toml")])
def test_stacked_rows(path):
    row = rows.load(path, TEMPLATE)
    for rule in RULES:
        verdict, findings, error = judge(row, rule)
        assert verdict == "PASS", error
        assert not any(finding.own for finding in findings), rule
        if rule in ("abutment", "wells"):
            assert findings == [], rule
