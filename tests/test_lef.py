import os
from pathlib import Path

import pytest

from ifacelint import lef

REPO = Path(__file__).resolve().parent.parent
BASE = Path(__file__).resolve().parent / "cases" / "lef" / "base.lef"


@pytest.fixture(scope="module")
def kit():
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    assert root and pdk, "PDK_ROOT and PDK must name the kit"
    return Path(root, pdk, "libs.ref", "sky130_fd_sc_hd")


@pytest.fixture(scope="module")
def tech(kit):
    return kit / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def derived(tmp_path, old, new, source=BASE, name="case.lef"):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def copied(tmp_path, name="case.lef"):
    path = tmp_path / name
    path.write_text(BASE.read_text())
    return path


# GOOD CASES
def test_base(tech):
    macro = lef.read([BASE], tech)["case_x1"]
    assert (macro.cls, macro.site, macro.symmetry) == ("CORE", "unithd", ("X", "Y"))
    assert macro.size == (1380, 2720) and macro.origin == (0, 0)
    assert list(macro.pins) == ["A", "Y", "VPWR", "VGND"]
    assert macro.pins["Y"].shapes == (("li1", (965, 255, 1295, 885)),
                                      ("li1", (965, 1785, 1295, 2465)))
    assert macro.obstructions[0] == ("li1", (0, -85, 1380, 85))


def test_our_lefs(tech):
    macros = lef.read([REPO / "lef" / "inv_lv_x1.lef", REPO / "lef" / "tap_dw.lef"], tech)
    inverter = macros["inv_lv_x1"]
    assert (inverter.cls, inverter.site, inverter.symmetry) == ("CORE", "unithddbl", ("X", "Y"))
    assert inverter.size == (4600, 5440)
    assert inverter.pins["A"] == lef.Pin("A", "INPUT", "SIGNAL",
                                         (("li1", (1525, 425, 1695, 1955)),))
    assert inverter.pins["VGND"].shapes == (("met1", (0, -240, 4600, 240)),
                                            ("met1", (0, 5200, 4600, 5680)))
    assert macros["tap_dw"].cls == "CORE WELLTAP"


def test_kit(kit, tech):
    macros = lef.read([kit / "lef" / "sky130_fd_sc_hd.lef"], tech)
    assert len(macros) == 437
    tap = macros["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"]
    assert (tap.cls, tap.site, tap.symmetry) == ("CORE WELLTAP", "unithddbl", ("X", "Y", "R90"))


def test_unknown_site_reads_as_none(tmp_path, tech):
    path = derived(tmp_path, "SITE unithd ;", "SITE nosite ;")
    assert lef.read([path], tech)["case_x1"].site is None


def test_missing_site_and_symmetry(tmp_path, tech):
    path = derived(tmp_path, "  SYMMETRY X Y ;\n  SITE unithd ;\n", "")
    macro = lef.read([path], tech)["case_x1"]
    assert (macro.site, macro.symmetry) == (None, ())


def test_cache_follows_mtime(tmp_path, tech):
    path = copied(tmp_path)
    assert lef.read([path], tech)["case_x1"].size == (1380, 2720)
    stamp = path.stat().st_mtime_ns
    path.write_text(path.read_text().replace("SIZE 1.380", "SIZE 1.840"))
    os.utime(path, ns=(stamp + 10**9, stamp + 10**9))
    assert lef.read([path], tech)["case_x1"].size == (1840, 2720)


# GARBLED CASES
GARBLED = {
    # odb aborts on these with ODB-0219 (LEFPARS-1)
    "use_keyword": ("USE SIGNAL ;", "USEE SIGNAL ;", "unknown keyword USEE inside PIN"),
    "symmetry_keyword": ("SYMMETRY X Y ;", "SYMETRY X Y ;", "unknown keyword SYMETRY inside MACRO"),
    "direction_value": ("DIRECTION INPUT ;", "DIRECTION INPT ;", "garbled DIRECTION"),
    "class_value": ("CLASS CORE ;", "CLASS CORES ;", "garbled CLASS"),
    "use_value": ("USE SIGNAL ;", "USE SIGNALS ;", "garbled USE"),
    "size_three": ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720 BY 3 ;", "garbled SIZE"),
    "rect_three": ("RECT 0.085 0.995 0.415 1.325 ;", "RECT 0.085 0.995 0.415 ;", "garbled RECT"),
    "end_other_pin": ("  END A\n", "  END B\n", "END B closes PIN A"),
    "keyword_in_macro": ("  SITE unithd ;\n", "  SITE unithd ;\n  FROB 1 ;\n", "FROB inside MACRO"),
    "keyword_in_pin": ("    SHAPE ABUTMENT ;\n", "    SHAPE ABUTMENT ;\n    FROB 1 ;\n",
                       "FROB inside PIN"),
    "keyword_in_port": ("        RECT 0.085", "        FROB 1 ;\n        RECT 0.085",
                        "FROB inside PORT"),
    "keyword_in_obs": ("\n      RECT 0.000 -0.085", "\n      FROB 1 ;\n      RECT 0.000 -0.085",
                       "FROB inside OBS"),
    "use_without_semicolon": ("USE SIGNAL ;", "USE SIGNAL", "USE statement does not end with ';'"),
    "site_without_semicolon": ("SITE unithd ;", "SITE unithd", "SITE statement does not end"),
    "layer_without_semicolon": ("LAYER li1 ;\n        RECT 0.085", "LAYER li1\n        RECT 0.085",
                                "LAYER statement does not end"),
    "rect_without_semicolon": ("RECT 0.085 0.995 0.415 1.325 ;", "RECT 0.085 0.995 0.415 1.325",
                               "RECT statement does not end"),
    # odb reads these without a word or with a warning only
    "layer_unknown": ("LAYER li1 ;\n        RECT 0.085", "LAYER li9 ;\n        RECT 0.085",
                      "layer li9 is not in the tech LEF"),
    "pin_without_use": ("    USE SIGNAL ;\n    ANTENNAGATEAREA", "    ANTENNAGATEAREA",
                        "PIN A has no USE"),
    "pin_without_direction": ("    DIRECTION INPUT ;\n", "", "PIN A has no DIRECTION"),
    "lower_case": ("USE SIGNAL ;", "use signal ;", "unknown keyword use"),
    "off_database_grid": ("RECT 0.085 0.995", "RECT 0.0855 0.995", "off the database grid"),
    "use_twice": ("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    USE CLOCK ;\n",
                  "USE is given twice"),
    "port_empty": ("      LAYER li1 ;\n        RECT 0.085 0.995 0.415 1.325 ;\n", "",
                   "PORT holds no shape"),
    "macro_twice_in_file": ("\nEND LIBRARY", "\nMACRO case_x1\n  CLASS CORE ;\n"
                            "  SIZE 0.460 BY 2.720 ;\nEND case_x1\n\nEND LIBRARY",
                            "MACRO case_x1 is defined twice"),
    "no_end_library": ("END LIBRARY\n", "", "no END LIBRARY"),
    "polygon": ("RECT 0.085 0.995 0.415 1.325 ;", "POLYGON 0.085 0.995 0.415 0.995 0.415 1.325 ;",
                "unknown keyword POLYGON inside PORT"),
}


@pytest.mark.parametrize("old, new, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled(tmp_path, tech, old, new, message):
    path = derived(tmp_path, old, new)
    with pytest.raises(lef.LefError, match=rf"case\.lef(:\d+)?: .*{message}"):
        lef.read([path], tech)


def test_cut_short(tmp_path, tech):
    path = tmp_path / "case.lef"
    path.write_text(BASE.read_text().split("  PIN Y\n")[0])
    with pytest.raises(lef.LefError, match="ends inside MACRO case_x1"):
        lef.read([path], tech)


def test_macro_in_two_files(tmp_path, tech):
    other = copied(tmp_path, "other.lef")
    with pytest.raises(lef.LefError, match="other.lef:4: MACRO case_x1 is defined before in"):
        lef.read([BASE, other], tech)


def test_missing_files(tmp_path, tech):
    with pytest.raises(lef.LefError, match="none.lef: cannot read the LEF"):
        lef.read([tmp_path / "none.lef"], tech)
    with pytest.raises(lef.LefError, match="none.tlef: cannot read the tech LEF"):
        lef.read([BASE], tmp_path / "none.tlef")


def test_no_cell_lef(tech):
    with pytest.raises(lef.LefError, match="no cell LEF"):
        lef.read([], tech)


# ODB FAILURES
def test_tech_odb_refuses(tmp_path, tech):
    garbled = derived(tmp_path, "TYPE ROUTING ;", "TYPE ROUTNG ;", source=tech, name="garbled.tlef")
    with pytest.raises(lef.LefError, match=r"garbled\.tlef: odb says .*LEFPARS-1.* at line \d+"):
        lef.read([BASE], garbled)


def test_tech_odb_warns(tmp_path, tech):
    twice = derived(tmp_path, "END met2\n", "END met2\n\nLAYER met2\n  TYPE ROUTING ;\nEND met2\n",
                    source=tech, name="twice.tlef")
    with pytest.raises(lef.LefError, match=r"ODB-0180\] duplicate LAYER \(met2\)"):
        lef.read([BASE], twice)


def test_openroad_missing(tmp_path, tech, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lef.LefError, match="openroad is not on PATH"):
        lef.read([copied(tmp_path)], tech)
