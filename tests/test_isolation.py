import math
import tomllib

import pytest

from characterise import isolation, shifter
from characterise.library import ROOT
from characterise.ngspice import NgspiceError

CASES = ROOT / "tests" / "cases" / "iso_float"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cells.limits.toml").read_text())["spec"]}
EXTRACTED = ROOT / "build" / "extracted" / "isolo_x1.spice"
STEP = isolation.sweep_step(isolation.ISO_FLOAT.read_text())


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return shifter.corner_header("tt", tmp_path_factory.mktemp("header"))[1]


def run(header, netlist, folder, step=None):
    return isolation.iso_float(header, netlist, folder, step)


# WORST PICK

@pytest.mark.parametrize("case", ["early", "late"])
def test_largest_peak_is_picked_in_either_order(header, tmp_path, case):
    figures = run(header, CASES / f"{case}.spice", tmp_path)
    assert figures["isolo_x_frac"] == pytest.approx(0.08, rel=1e-4)
    assert figures["isolo_supply_na"] == pytest.approx(0.7, rel=1e-4)


# LIMITS

def test_just_past_both_limits(header, tmp_path):
    figures = run(header, CASES / "past.spice", tmp_path)
    assert figures["isolo_x_frac"] > LIMITS["isolo_x1_clamp"]["max"]
    assert figures["isolo_supply_na"] > LIMITS["isolo_x1_float_current"]["max"]


def test_just_inside_both_limits(header, tmp_path):
    figures = run(header, CASES / "inside.spice", tmp_path)
    assert figures["isolo_x_frac"] < LIMITS["isolo_x1_clamp"]["max"]
    assert figures["isolo_supply_na"] < LIMITS["isolo_x1_float_current"]["max"]


# SWEEP STEP

def test_sharpest_peak_between_points_within_two_percent(header, tmp_path):
    coarse = run(header, CASES / "cusp.spice", tmp_path / "coarse")["isolo_supply_na"]
    fine = run(header, CASES / "cusp.spice", tmp_path / "fine", STEP / 10)["isolo_supply_na"]
    assert fine == pytest.approx(1.0, rel=2e-3)
    assert 0.98 * fine < coarse < fine
    assert coarse == pytest.approx(math.exp(-STEP / 2 / 0.02569), rel=2e-3)


def test_isolo_x1_largest_current_at_a_tenth_of_the_step(header, tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make"
    coarse = run(header, EXTRACTED, tmp_path / "coarse")["isolo_supply_na"]
    fine = run(header, EXTRACTED, tmp_path / "fine", STEP / 10)["isolo_supply_na"]
    assert coarse == pytest.approx(fine, rel=0.02)


def test_step_of_the_deck():
    assert STEP == pytest.approx(1e-3)


@pytest.mark.parametrize("text", [
    "* two sweeps\n.dc Va 0 {vdd} 1m\n.dc Va 0 {vdd} 2m\n",
    "* no sweep\n.op\n",
    "* garbled step\n.dc Va 0 {vdd} 1x\n",
])
def test_sweep_other_than_one_plain_step_is_an_error(text):
    with pytest.raises(ValueError):
        isolation.sweep_step(text)


# NGSPICE OUTPUT

@pytest.mark.parametrize("text", [
    "isolo_x_frac = 1.2.3 at= 0.5\nisolo_supply_na = 0.1 at= 0.5\n",
    "isolo_x_frac = 1e-6 at= 0.5\n",
    "isolo_x_frac = nan at= 0.5\nisolo_supply_na = 0.1 at= 0.5\n",
    "Error: measure isolo_supply_na failed!\nisolo_x_frac = 1e-6\nisolo_supply_na = 0.1\n",
])
def test_garbled_or_missing_output_is_an_error(text):
    with pytest.raises(NgspiceError):
        shifter.parse_values(text, list(isolation.FIGURES))


def test_deck_without_the_cell_line_is_an_error(header, tmp_path):
    text = isolation.ISO_FLOAT.read_text().replace(isolation.INSTANCE, "Xdut a sleep x vddl vpwr 0 nokit_iso")
    with pytest.raises(ValueError):
        isolation.iso_float_deck(header, CASES / "early.spice", text=text)


def test_missing_netlist_is_an_error(header, tmp_path):
    with pytest.raises(NgspiceError):
        run(header, tmp_path / "missing.spice", tmp_path)
