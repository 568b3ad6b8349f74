from pathlib import Path

import klayout.db as db
import pytest

from cellgen import tap_dw
from ifacelint import original
from ifacelint import template as rules
from ifacelint.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
EMPTY = ".subckt {cell} VPWR VGND\n.ends\n"


@pytest.fixture(scope="session")
def kit():
    return original.Kit(original.default_kit_gds(), rules.load())


def write_config(tmp_path, cells, schematic=None):
    schematic = schematic or f"{tmp_path}/cells/{{cell}}.spice"
    path = tmp_path / "cells.toml"
    path.write_text(f"[library]\ncells = {cells!r}\n"
                    f"layout = \"{tmp_path}/gds/{{cell}}.gds\"\nschematic = \"{schematic}\"\n")
    return path


def write_cell(tmp_path, name, regions, spice=EMPTY):
    """Writes regions, keyed by (layer, datatype), as cell name in gds/name.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (number, datatype), region in regions.items():
        cell.shapes(layout.layer(number, datatype)).insert(region)
    (tmp_path / "gds").mkdir(exist_ok=True)
    layout.write(str(tmp_path / "gds" / f"{name}.gds"))
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells" / f"{name}.spice").write_text(spice.format(cell=name))


def kit_copy(tmp_path, kit, name, source, transform, moves_boundary=True, changed=None):
    """Writes kit cell source as name, transformed. With changed, one shape on that
    layer is first moved by 5 nm in x."""
    drawn = original.drawn(kit.layout, kit.layout.cell(source), kit.numbers, kit.boundary_layer)
    regions = {}
    for layer, region in drawn.shapes.items():
        if layer == changed:
            first = next(region.each_merged())
            region = region.merged() - db.Region(first) + db.Region(first.moved(5, 0))
        regions[kit.numbers[layer]] = region.transformed(transform)
    boundary = db.Region(drawn.boundary)
    if moves_boundary:
        boundary = boundary.transformed(transform)
    regions[kit.numbers[kit.boundary_layer]] = boundary
    write_cell(tmp_path, name, regions)


def findings(tmp_path, kit, cells, **config):
    config_path = write_config(tmp_path, cells, **config)
    return {finding.cell: finding for finding in original.check(config_path, kit)}


# OUR CELLS
def test_tap_dw_passes(tmp_path, kit):
    cell = tap_dw.build(rules.load())
    (tmp_path / "gds").mkdir()
    cell.write_gds(tmp_path / "gds" / "tap_dw.gds")
    found = findings(tmp_path, kit, ["tap_dw"], schematic=f"{ROOT}/cells/{{cell}}.spice")
    assert found["tap_dw"].verdict == "PASS"
    assert "each of the 5 kit cells" in found["tap_dw"].detail


# KIT COPIES
@pytest.mark.parametrize("source, turn", [(KIT_TAP, turn) for turn in original.ORIENTATIONS]
                         + [(KIT_INVERTER, db.Trans.M45)], ids=str)
def test_moved_and_turned_copy_fails(tmp_path, kit, source, turn):
    kit_copy(tmp_path, kit, "copy", source, db.Trans(db.Vector(1230, -4560)) * turn)
    found = findings(tmp_path, kit, ["copy"])["copy"]
    assert found.verdict == "FAIL"
    assert source in found.detail


def test_shapes_moved_inside_boundary_fail(tmp_path, kit):
    kit_copy(tmp_path, kit, "copy", KIT_TAP, db.Trans(5, 0), moves_boundary=False)
    assert findings(tmp_path, kit, ["copy"])["copy"].verdict == "FAIL"


@pytest.mark.parametrize("source, layer", [(KIT_TAP, "tap"), (KIT_TAP, "li1"), (KIT_TAP, "met1"),
                                           (KIT_INVERTER, "diff"), (KIT_INVERTER, "poly")])
def test_copy_with_one_shape_moved_5nm_passes(tmp_path, kit, source, layer):
    kit_copy(tmp_path, kit, "copy", source, db.Trans(db.Vector(1230, -4560)) * db.Trans.R90,
             changed=layer)
    assert findings(tmp_path, kit, ["copy"])["copy"].verdict == "PASS"


# CELL SELECTION
def test_cells_with_devices_are_left_to_signoff(tmp_path, kit):
    inverter = ".subckt inv A Y VPWR VGND\nXMN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 " \
               "l=0.15\n.ends\n"
    write_cell(tmp_path, "inv", {}, spice=inverter)
    lines, passed = original.run(write_config(tmp_path, ["inv"]), original.default_kit_gds())
    assert passed
    assert lines == ["inv: holds 1 device, judged by signoff's original check",
                     "ORIGINAL PASS: no listed cell is without devices (1 listed), so none was "
                     "compared"]


# INPUTS THAT CANNOT BE CHECKED
@pytest.mark.parametrize("case, message", [("missing GDS", "no such GDS"),
                                           ("other cell", "no cell copy"),
                                           ("no boundary", "no boundary on areaid_sc")])
def test_broken_layout_is_error(tmp_path, kit, case, message):
    drawn = original.drawn(kit.layout, kit.layout.cell(KIT_TAP), kit.numbers, kit.boundary_layer)
    regions = {kit.numbers[layer]: region for layer, region in drawn.shapes.items()}
    if case != "no boundary":
        regions[kit.numbers[kit.boundary_layer]] = db.Region(drawn.boundary)
    write_cell(tmp_path, "copy", regions)
    if case == "missing GDS":
        (tmp_path / "gds" / "copy.gds").unlink()
    elif case == "other cell":
        write_cell(tmp_path, "other", regions)
        (tmp_path / "gds" / "other.gds").rename(tmp_path / "gds" / "copy.gds")
    found = findings(tmp_path, kit, ["copy"])["copy"]
    assert found.verdict == "ERROR" and message in found.detail


@pytest.mark.parametrize("spice", [".subckt copy VPWR VGND\n", ".subckt copy_1 VPWR VGND\n.ends\n",
                                   ".subckt copy VPWR VGND\n= VPWR VGND\n.ends\n",
                                   EMPTY + EMPTY, ""])
def test_garbled_schematic_is_error(tmp_path, kit, spice):
    kit_copy(tmp_path, kit, "copy", KIT_TAP, db.Trans.R0)
    (tmp_path / "cells" / "copy.spice").write_text(spice.format(cell="copy"))
    lines, passed = original.run(write_config(tmp_path, ["copy"]), original.default_kit_gds())
    assert not passed
    assert lines[0].startswith("copy: ERROR")
    assert lines[-1].startswith("ORIGINAL ERROR")


@pytest.mark.parametrize("text", ["[library]\ncells = []\n", "cells = ['tap_dw']\n", "[library\n"])
def test_config_without_cells_is_error(tmp_path, text):
    config = tmp_path / "cells.toml"
    config.write_text(text)
    lines, passed = original.run(config, original.default_kit_gds())
    assert not passed
    assert lines[-1].startswith("ORIGINAL ERROR")


def test_missing_kit_is_error(tmp_path, kit, capsys):
    kit_copy(tmp_path, kit, "copy", KIT_TAP, db.Trans.R0)
    config = write_config(tmp_path, ["copy"])
    assert main(["original", str(config), "--kit-gds", str(tmp_path / "nokit.gds")]) == 1
    assert capsys.readouterr().out.startswith("ORIGINAL ERROR")


# VERDICT
@pytest.mark.parametrize("verdicts, word", [(["PASS", "FAIL"], "FAIL"), (["FAIL", "PASS"], "FAIL"),
                                            (["FAIL", "ERROR"], "ERROR"),
                                            (["ERROR", "FAIL"], "ERROR")])
def test_verdict_takes_the_worst(verdicts, word):
    cells = [original.Finding(f"cell{i}", verdict, "") for i, verdict in enumerate(verdicts)]
    assert original.verdict(cells).startswith(f"ORIGINAL {word}:")


def test_command_fails_on_copy(tmp_path, kit, capsys):
    kit_copy(tmp_path, kit, "copy", KIT_TAP, db.Trans.R180)
    assert main(["original", str(write_config(tmp_path, ["copy"]))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("copy: FAIL, transformed by") and KIT_TAP in lines[0]
    assert lines[-1].startswith("ORIGINAL FAIL")
