import bisect
import importlib.util
import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures/block"

spec = importlib.util.spec_from_file_location("block_report", ROOT / "block/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


@pytest.fixture(scope="module")
def sta_text():
    return (FIXTURES / "sta_tt.txt").read_text()


# STA OUTPUT
def test_worst_slacks(sta_text):
    assert report.worst_slacks(sta_text) == (15.016, 0.097)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_worst_slack_fails(sta_text, kind):
    text = re.sub(rf"^worst slack {kind} .*$", "", sta_text, flags=re.M)
    with pytest.raises(report.ReportError, match=f"0 'worst slack {kind}' lines"):
        report.worst_slacks(text)


def test_repeated_worst_slack_fails(sta_text):
    with pytest.raises(report.ReportError, match="2 'worst slack max' lines"):
        report.worst_slacks(sta_text + "worst slack max 1.000\n")


def test_path_through_lsup(sta_text):
    path = report.path_through(sta_text, "u_event_up/X")
    assert path == {"start": "event_in (input port)", "load_pf": 0.0035, "slew_ns": 0.588,
                    "delay_ns": 153.2903, "edge": "fall", "input_slew_ns": 20.4295,
                    "arrival_ns": 334.6168, "slack_ns": 1665.1111}


def test_path_through_absent_pin_fails(sta_text):
    with pytest.raises(report.ReportError, match="no path report"):
        report.path_through(sta_text, "u_nothing/X")


def test_path_without_slack_fails(sta_text):
    text = re.sub(r"^\s+-?[0-9.]+\s+slack \((MET|VIOLATED)\)$", "", sta_text, flags=re.M)
    with pytest.raises(report.ReportError, match="no arrival or slack"):
        report.path_through(text, "u_event_up/X")


# SECOND CALCULATIONS
def table(cell_group, name):
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for group in timing.get_groups(name):
                index_1 = [float(v) for v in str(group["index_1"][0]).strip('"').split(",")] \
                    if "index_1" in group else None
                values = [[float(v) for v in str(row).strip('"').split(",")] for row in group["values"]]
                return index_1, values
    raise AssertionError(f"no {name}")


def interpolate(index_1, index_2, values, slew, load):
    i = min(max(bisect.bisect_right(index_1, slew) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, load) - 1, 0), len(index_2) - 2)
    s = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    t = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - s) * (1 - t) * values[i][j] + s * (1 - t) * values[i + 1][j]
            + (1 - s) * t * values[i][j + 1] + s * t * values[i + 1][j + 1])


def test_lsup_delay_against_liberty(sta_text):
    path = report.path_through(sta_text, "u_event_up/X")
    library = parse_liberty((ROOT / "lib/dual_tt_025C_1v80_0v50.lib").read_text())
    template = next(group for group in library.get_groups("lu_table_template")
                    if group.args[0] == "lsup_x1_7x7")
    index_1 = [float(v) for v in str(template["index_1"][0]).strip('"').split(",")]
    index_2 = [float(v) for v in str(template["index_2"][0]).strip('"').split(",")]
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "lsup_x1")
    delays = {edge: interpolate(index_1, index_2, table(cell, f"cell_{edge}")[1],
                                path["input_slew_ns"], path["load_pf"]) for edge in ("rise", "fall")}
    assert path["delay_ns"] == pytest.approx(delays[path["edge"]], rel=0.01)
    assert abs(delays["rise"] - delays["fall"]) > 0.05 * delays["fall"]


def test_utilisation_against_the_flow():
    figures = json.loads((FIXTURES / "figures.json").read_text())
    x1, y1, x2, y2 = figures["core_um"]
    area = float(re.findall(r"^Design area ([0-9.]+) um\^2", (FIXTURES / "6_report.log").read_text(),
                            re.M)[-1])
    assert report.utilisation(figures) == pytest.approx(100 * area / ((x2 - x1) * (y2 - y1)), abs=0.2)


def test_flow_time_takes_the_last_run(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("views 1\nblock 97\ncheck 3\nblock 88\n")
    assert report.flow_time(times) == 88


def test_flow_time_without_a_run_fails(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("views 1\n")
    with pytest.raises(report.ReportError, match="no block time"):
        report.flow_time(times)


# SLACK GATE
def timing_with(setup_tt, hold_ss):
    path = {"slack_ns": 5.0}
    return {"tt": {"worst": (setup_tt, 1.0), "u_event_up/X": path},
            "ss": {"worst": (2.0, hold_ss), "u_event_up/X": path}}


def test_slack_just_met_passes():
    assert report.violations(timing_with(0.0, 0.0)) == []


def test_slack_just_negative_fails():
    assert report.violations(timing_with(-0.001, 0.0)) == ["tt setup slack -0.001 ns"]


@pytest.mark.parametrize("setup, hold", [(-0.2, -0.1), (-0.1, -0.2)])
def test_worst_slack_comes_first(setup, hold):
    found = report.violations(timing_with(setup, hold))
    assert found[0].endswith(f"slack {min(setup, hold):.3f} ns")
    assert len(found) == 2
