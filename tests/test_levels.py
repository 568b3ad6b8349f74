import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ifacelint import levels
from ifacelint.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "levels"
OWN = ROOT / "lib" / "dual_tt_025C_1v80_0v50.lib"
OWN_SS = ROOT / "lib" / "dual_ss_025C_1v62_0v50.lib"
CELLS = {"tap_dw", "inv_lv_x1", "lsup_x1", "isolo_x1", "sky130_fd_sc_hd__buf_1",
         "sky130_fd_sc_hd__dfxtp_1"}


@pytest.fixture(scope="module")
def kit():
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    assert root and pdk, "PDK_ROOT and PDK must name the kit"
    return Path(root, pdk, "libs.ref", "sky130_fd_sc_hd", "lib",
                "sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def libraries(kit):
    return levels.read_libraries([OWN, kit], CELLS)


def judged(case, libraries, stated=None, top=None):
    netlist = levels.read_netlist(CASES / f"{case}.v", top)
    return levels.judge(netlist, libraries,
                        levels.read_levels(CASES / f"{stated or case}.toml", netlist, libraries))


def ran(case, liberty, stated=None, tmp_path=None):
    report = tmp_path / "report.json" if tmp_path else None
    return levels.run(CASES / f"{case}.v", liberty, CASES / f"{stated or case}.toml",
                      report_path=report)


def errors(case, liberty, text, stated=None):
    lines, verdict = ran(case, liberty, stated)
    assert verdict == "ERROR", lines
    assert lines[-1] == "IFACELINT ERROR"
    assert text in lines[-2], lines


def copy_of(tmp_path, name, changes, source=OWN):
    text = source.read_text()
    for old, new in changes:
        if isinstance(old, str):
            assert old in text, old
            text = text.replace(old, new, 1)
        else:
            assert old.search(text), old.pattern
            text = old.sub(new, text)
    path = tmp_path / name
    path.write_text(text)
    return path


def second_library(tmp_path, volts, supply="VDDLT"):
    """Our Liberty with its cells renamed CELL_t and VDDL renamed to supply at volts."""
    return copy_of(tmp_path, f"second_{supply}_{volts}.lib",
                   [('voltage_map ("VDDL", 0.5);', f'voltage_map ("{supply}", {volts});'),
                    (re.compile('"VDDL"'), f'"{supply}"'),
                    (re.compile(r'cell \("(\w+)"\)'), r'cell ("\1_t")')])


# VERDICTS
def test_flop_to_low_port_fails(kit, tmp_path):
    lines, verdict = ran("flop_to_low_port", [OWN, kit], tmp_path=tmp_path)
    assert verdict == "FAIL"
    assert lines == [
        f"{CASES / 'flop_to_low_port.v'}: 1 instance, 3 nets, 3 ports",
        "levels FAIL: 1 on own cells, 0 on kit cells",
        "  levels: net event_out driven by u_ff/Q at 1.800 V (VPWR of sky130_fd_sc_hd__dfxtp_1), "
        "received by port event_out at 0.500 V (stated as VDDL)",
        "IFACELINT FAIL"]
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["verdict"] == "FAIL"
    assert report["rules"]["levels"]["findings"][0]["driver_volts"] == 1.8


def test_shift_up_passes(kit, tmp_path):
    lines, verdict = ran("shift_up", [OWN, kit], tmp_path=tmp_path)
    assert verdict == "PASS"
    assert lines == [f"{CASES / 'shift_up.v'}: 4 instances, 5 nets, 3 ports",
                     "levels PASS: 0 on own cells, 0 on kit cells", "IFACELINT PASS"]
    assert json.loads((tmp_path / "report.json").read_text())["verdict"] == "PASS"


def test_kit_buffer_between_fails_twice(libraries):
    found = judged("kit_between", libraries)
    assert [(f.net, f.driver, f.receiver, f.driver_volts, f.receiver_volts, f.own)
            for f in found] == [("event_n", "u_inv/Y", "u_buf/A", 0.5, 1.8, True),
                                ("n_3", "u_buf/X", "u_ls/A", 1.8, 0.5, True)]
    assert "(input_signal_level VDDL of lsup_x1)" in found[1].detail


def test_isolation_data_pin_passes(libraries):
    assert judged("isolation", libraries) == []


def test_isolation_sleep_fails(libraries):
    [found] = judged("isolation_sleep", libraries)
    assert (found.receiver, found.driver_volts, found.receiver_volts) == ("u_iso/SLEEP", 1.8, 0.5)


@pytest.mark.parametrize("case, driver, receiver, driven, accepted", [
    ("low_into_kit", "u_inv/Y", "u_ff/D", "0.500 V (VDDL of inv_lv_x1)",
     "1.800 V (VPWR of sky130_fd_sc_hd__dfxtp_1)"),
    ("high_into_low", "u_ff/Q", "u_inv/A", "1.800 V (VPWR of sky130_fd_sc_hd__dfxtp_1)",
     "0.500 V (VDDL of inv_lv_x1)")])
def test_unequal_levels_fail_in_both_orders(libraries, case, driver, receiver, driven, accepted):
    [found] = judged(case, libraries)
    assert found.own
    assert f"driven by {driver} at {driven}, received by {receiver} at {accepted}" in found.detail


@pytest.mark.parametrize("volts, passes", [
    (0.5, True), (0.5005, True), (0.4995, True),
    (0.5006, False), (0.4994, False), (0.505, False), (0.495, False)])
def test_level_at_and_off_the_accepted_one(tmp_path, volts, passes):
    found = judged("at_level", levels.read_libraries([OWN, second_library(tmp_path, volts)],
                                                     {"inv_lv_x1", "lsup_x1_t"}))
    if passes:
        assert found == []
    else:
        [finding] = found
        assert (finding.driver_volts, finding.receiver_volts) == (0.5, volts)
        assert f"at {volts:.3f} V (input_signal_level VDDLT of lsup_x1_t)" in finding.detail


def test_levels_apart_by_less_than_a_millivolt_show_four_decimals():
    assert levels.shown(0.5004, 0.4998) == ("0.5004", "0.4998")
    assert levels.shown(0.5, 0.505) == ("0.500", "0.505")


def test_kit_finding_is_listed_and_passes(kit):
    lines, verdict = ran("kit_constant", [OWN, kit])
    assert verdict == "PASS"
    assert lines[1:] == ["levels PASS: 0 on own cells, 1 on kit cells",
                         "  kit levels: u_buf/A of sky130_fd_sc_hd__buf_1 receives the constant "
                         "1'b1, which has no supply", "IFACELINT PASS"]


def test_undriven_net_fails(libraries):
    [found] = judged("undriven", libraries)
    assert found.own and found.detail == "net floating has no driver and is received by u_ls/A"


def test_constant_input_fails(libraries):
    [found] = judged("constant", libraries)
    assert found.own and "u_inv/A of inv_lv_x1 receives the constant 1'b0" in found.detail


# NETLIST
def test_assign_joins_nets(libraries):
    assert judged("alias", libraries) == []


def test_fault_through_an_assign_is_found(libraries):
    [found] = judged("alias", libraries, "alias_low")
    assert found.net == "event_hi (also event_x)"
    assert (found.driver, found.receiver, found.driver_volts) == ("u_ls/X", "port event_hi", 1.8)


def test_bus_bits_take_their_own_levels(libraries):
    assert judged("bus", libraries) == []
    [found] = judged("bus", libraries, "bus_whole")
    assert (found.driver, found.receiver) == ("port data[1]", "u_ff/D")


def test_supply_pins_are_no_signals(libraries):
    assert judged("powered", libraries) == []


def test_top_is_named_when_two_modules_could_be(libraries):
    with pytest.raises(levels.LevelsError, match=r"2 top modules \(low_a, low_b\)"):
        judged("two_tops", libraries, "low_only")
    assert judged("two_tops", libraries, "low_only", top="low_b") == []


@pytest.mark.parametrize("case, stated, text", [
    ("missing", "low_only", "missing.v is missing"),
    ("garbled", "low_only", "yosys cannot read"),
    ("unknown_cell", "low_only", "cell nokit__inv_1 of instance u_inv is in no Liberty"),
    ("two_drivers", "low_only", "net event_n has 2 drivers (u_inv_a/Y, u_inv_b/Y)"),
    ("logic", "low_only", "holds logic that is no library cell ($not at"),
    ("positional", "low_only", "instance u_inv of inv_lv_x1 at"),
    ("wide_pin", "low_only", "pin u_inv/A of inv_lv_x1 is connected to 2 bits")])
def test_netlist_faults_error(case, stated, text):
    errors(case, [OWN], text, stated)


def test_yosys_off_path_errors(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    errors("low_only", [OWN], "yosys is not on PATH")


# LIBERTY
def test_missing_liberty_errors(tmp_path):
    errors("low_only", [tmp_path / "none.lib"], "cannot be read")


@pytest.mark.parametrize("changes, text", [
    ([('voltage_map ("VDDL", 0.5);', 'voltage_map ("VDDL" 0.5;')],
     "does not parse: Error on line 18"),
    ([('      direction : output;\n      function : "!A";', '      direction output;')],
     "does not parse: Error on line 102"),
    ([("  }\n}", "  }\n")], "braces do not close the library")])
def test_garbled_liberty_errors(tmp_path, changes, text):
    errors("low_only", [copy_of(tmp_path, "garbled.lib", changes)], text)


def test_truncated_liberty_errors(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(OWN.read_text()[:20000])
    errors("low_only", [path], "braces do not close the library")


@pytest.mark.parametrize("volts, mixed", [(0.5004, False), (0.5006, True), (0.505, True),
                                          (0.4994, True)])
def test_supply_with_two_voltages_errors(tmp_path, volts, mixed):
    paths = [OWN, second_library(tmp_path, volts, supply="VDDL")]
    if mixed:
        expected = f"supply VDDL is 0.500 V in {OWN} and {volts:.3f} V in {paths[1]}, " \
                   f"so corners were mixed"
        with pytest.raises(levels.LevelsError, match=re.escape(expected)):
            levels.read_libraries(paths, {"inv_lv_x1"})
    else:
        assert levels.read_libraries(paths, {"inv_lv_x1"}).supplies["VDDL"] == 0.5


def test_kit_and_own_of_two_corners_error(kit):
    with pytest.raises(levels.LevelsError, match="supply VPWR is 1.800 V .* and 1.620 V"):
        levels.read_libraries([kit, OWN_SS], set())


def test_pin_without_related_power_pin_errors(tmp_path):
    path = copy_of(tmp_path, "unrelated.lib",
                   [('      function : "!A";\n      related_power_pin : "VDDL";\n',
                     '      function : "!A";\n')])
    errors("low_only", [path], "pin Y of inv_lv_x1 (instance u_inv")


# LEVELS FILE
@pytest.mark.parametrize("stated, text", [
    ("shift_up_no_input", "states no level for port event_in"),
    ("shift_up_unknown_key", "unknown key corner"),
    ("shift_up_unknown_port", "unknown key event_out"),
    ("shift_up_undefined_supply", "port event_in is at VDDX, which no voltage_map defines"),
    ("garbled", "does not parse"),
    ("missing", "cannot be read")])
def test_levels_file_faults_error(libraries, stated, text):
    with pytest.raises(levels.LevelsError, match=text):
        judged("shift_up", libraries, stated)


def test_bit_stated_twice_errors(libraries):
    with pytest.raises(levels.LevelsError, match=r"states port data\[1\] twice"):
        judged("bus", libraries, "bus_twice")


# COMMAND
@pytest.mark.parametrize("case, stated, code", [("low_only", "low_only", 0),
                                                ("constant", "constant", 1),
                                                ("low_only", "garbled", 2)])
def test_exit_codes_and_default_report(monkeypatch, tmp_path, case, stated, code):
    monkeypatch.chdir(tmp_path)
    verdict = ["PASS", "FAIL", "ERROR"][code]
    assert main(["levels", str(CASES / f"{case}.v"), "--liberty", str(OWN),
                 "--levels", str(CASES / f"{stated}.toml")]) == code
    report = json.loads((tmp_path / "build" / "ifacelint" / f"{case}.levels.json").read_text())
    assert report["verdict"] == verdict


def test_command_runs_as_a_module(tmp_path):
    report = tmp_path / "low_only.json"
    done = subprocess.run([sys.executable, "-m", "ifacelint", "levels", str(CASES / "low_only.v"),
                           "--liberty", str(OWN), "--levels", str(CASES / "low_only.toml"),
                           "--report", str(report)],
                          capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "IFACELINT PASS"
    assert json.loads(report.read_text())["top"] == "low_only"
