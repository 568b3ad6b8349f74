import math
import re

import klayout.db as db
import pytest

from characterise import tap
from characterise.library import load_corners
from characterise.ngspice import NgspiceError, models_path

BOLTZMANN_VOLTS = 8.617333262e-5    # k/q, V/K
KELVIN = 273.15


def write_gds(path, layer, box):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tap.CELL)
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def diode_parameters():
    """The plain numbers of the kit's n-well diode model."""
    text = (models_path().parent / "continuous" / "models_diodes.spice").read_text()
    found = re.search(rf"(?ms)^\.subckt\s+{tap.DIODE}\b(.*?)^\.ends\s+{tap.DIODE}\b", text)
    assert found, f"the kit's models hold no {tap.DIODE}"
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", found[1])}


def hand_leak_na(parameters, area, perimeter, vpwr, celsius):
    """Area and sidewall saturation currents at the corner's temperature, reverse biased at VPWR.

    ngspice scales each with its own emission coefficient, and the sidewall's (ns) is 1 where the
    model gives none.
    """
    temp, nominal = celsius + KELVIN, parameters["tref"] + KELVIN
    thermal = BOLTZMANN_VOLTS * temp

    def scaled(density, emission):
        exponent = (temp / nominal - 1) * parameters["eg"] / (emission * thermal)
        exponent += parameters["xti"] / emission * math.log(temp / nominal)
        return density * math.exp(exponent) * (1 - math.exp(-vpwr / (emission * thermal)))

    area_amps = scaled(parameters["js"], parameters["n"]) * area
    sidewall_amps = scaled(parameters["jsw"], parameters.get("ns", 1.0)) * perimeter
    return (area_amps + sidewall_amps) * 1e9


# WELL SIZE

def test_box_well_area_and_perimeter(tmp_path):
    gds = write_gds(tmp_path / "well.gds", (64, 20), (0, 0, 1, 2))
    area, perimeter = tap.well_size(gds, tap.CELL)
    assert area == pytest.approx(2.0)
    assert perimeter == pytest.approx(6.0)


def test_gds_without_nwell_fails(tmp_path):
    gds = write_gds(tmp_path / "bare.gds", (65, 20), (0, 0, 1, 2))
    with pytest.raises(tap.WellError, match="no n-well"):
        tap.well_size(gds, tap.CELL)


# NGSPICE OUTPUT

@pytest.mark.parametrize("text", ["leak_na = 1.3e-08nA\n", "leak_na = 0.000000e+00\n", "Circuit: tap\n"])
def test_garbled_zero_or_missing_leak_fails(text):
    with pytest.raises(NgspiceError):
        tap.read_leak(text)


# HAND CALCULATION

def test_tap_leak_matches_hand_calculation_at_tt(tmp_path):
    gds = tap.GDS / f"{tap.CELL}.gds"
    assert gds.is_file(), f"{gds} is missing: run make views first"
    corner = next(corner for corner in load_corners() if corner.name == "tt")
    figures = tap.leakage(tap.own_setup("tt", tmp_path), tap.CELL, gds)

    expected = hand_leak_na(diode_parameters(), figures["well_area_um2"], figures["well_perimeter_um"],
                            corner.vpwr, corner.temp)
    assert figures["leak_na"] == pytest.approx(expected, rel=0.01)
