import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from characterise import measure, session
from characterise.library import ROOT, load_cells, load_corners

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
SLEW = 5e-9


class FakeSession:
    """Stands in for characterise.ngspice.Session: Y of inv_lv_x1 falls, and reaches VGND only
    from the given transient on."""

    def __init__(self, settling_run):
        self.settling_run = settling_run
        self.stops = []

    def command(self, text):
        if text.startswith("tran "):
            self.stops.append(float(text.split()[2]))
        return []

    def vector(self, name):
        end = 0.0 if len(self.stops) >= self.settling_run else 0.1
        waves = {"time": [0.0, 1e-9, 3e-9, 20e-9], "a": [0.0, 0.0, 0.5, 0.5], "y": [0.5, 0.5, 0.2, end]}
        return waves.get(name, [0.0] * 4)


def run_inverter(settling_run):
    fake = FakeSession(settling_run)
    runner = session.Runner(fake, load_cells()["inv_lv_x1"], load_corners()[0])
    found = runner.transient("A", "Y", {}, "rise", SLEW, 1e-15, session.FIRST_TAIL)
    return fake, runner, found


# WINDOW TRIES

def test_settles_at_last_try():
    fake, runner, found = run_inverter(session.WINDOW_TRIES)
    assert runner.transients == session.WINDOW_TRIES
    assert found["output_edge"] == "fall"
    last_tail = session.FIRST_TAIL * 2 ** (session.WINDOW_TRIES - 1)
    assert fake.stops[-1] == pytest.approx(session.START + measure.ramp_time(SLEW) + last_tail, rel=1e-5)


def test_settles_one_try_late():
    with pytest.raises(session.CharacteriseError, match="not settled"):
        run_inverter(session.WINDOW_TRIES + 1)


def test_settles_at_first_try():
    fake, runner, _ = run_inverter(1)
    assert runner.transients == 1
    assert fake.stops == [pytest.approx(session.START + measure.ramp_time(SLEW) + session.FIRST_TAIL, rel=1e-5)]


# BAD NETLISTS
# Each run loads the kit models at tt and ss, about 7 s.

@pytest.mark.parametrize("netlist, reason", [
    (None, "no extracted netlist"),
    ("inv_lv_x1_garbled.spice", "Mismatch of .subckt ... .ends"),
    ("inv_lv_x1_nfet_w036.spice", "could not find a valid modelname"),
], ids=["missing", "garbled", "nfet_w036"])
def test_bad_netlist_writes_no_views(tmp_path, netlist, reason):
    shutil.copytree(ROOT / "build" / "lef", tmp_path / "lef")
    (tmp_path / "extracted").mkdir()
    if netlist:
        shutil.copy(CASES / netlist, tmp_path / "extracted" / "inv_lv_x1.spice")

    # Views of an earlier run are put in place first; a failed run must not leave them standing.
    for view in ("lib/dual_tt_025C_1v80_0v50.lib", "lib/dual_ss_025C_1v62_0v50.lib", "verilog/inv_lv_x1.v",
                 "verilog/tap_dw.v"):
        (tmp_path / view).parent.mkdir(exist_ok=True)
        (tmp_path / view).write_text("earlier run\n")

    done = subprocess.run([sys.executable, "-m", "characterise", "--no-extract", "--out", str(tmp_path),
                           "inv_lv_x1", "tap_dw"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert reason in done.stderr
    assert "no Liberty or Verilog written" in done.stderr
    assert not list(tmp_path.glob("lib/*.lib"))
    assert not list(tmp_path.glob("verilog/*.v"))


# OUTPUT EDGE RESOLUTION

class SteppedSession:
    """Y of inv_lv_x1 falls in edge_seconds at 10 ns, sampled at the largest step of each tran."""

    def __init__(self, edge_seconds):
        self.edge = edge_seconds
        self.steps = []

    def command(self, text):
        if text.startswith("tran "):
            words = text.split()
            self.steps.append(float(words[4]))
            self.stop = float(words[2])
        return []

    def vector(self, name):
        step = self.steps[-1]
        times = [index * step for index in range(int(self.stop / step) + 1)]
        start = 10e-9

        def y(time):
            if time <= start:
                return 0.5
            if self.edge == 0 or time >= start + self.edge:
                return 0.0
            return 0.5 * (1 - (time - start) / self.edge)

        waves = {"time": times, "a": [0.0 if time < 1e-9 else 0.5 for time in times], "y": [y(time) for time in times]}
        return waves.get(name, [0.0] * len(times))


def resolve(edge_seconds):
    fake = SteppedSession(edge_seconds)
    runner = session.Runner(fake, load_cells()["inv_lv_x1"], load_corners()[0])
    # a 50 ns tail gives a first largest step of 30 ps, two samples on a 0.1 ns edge
    return fake, runner.resolved("A", "Y", {}, "rise", SLEW, 1e-15, 50e-9)


def test_edge_points_counts_inside_samples():
    times = [index * 1e-9 for index in range(11)]
    wave = [0.05 * index for index in range(11)]
    # 20% and 80% of 0.5 V are crossed at 2 ns and 8 ns
    assert measure.edge_points(times, wave, 0.5, "rise") == 5


def test_slow_edge_keeps_first_transient():
    fake, wave = resolve(20e-9)
    assert len(fake.steps) == 1
    assert measure.edge_points(wave["times"], wave["output"], 0.5, "fall") >= session.EDGE_POINTS


def test_fast_edge_runs_again_finer():
    fake, wave = resolve(0.1e-9)
    assert 2 <= len(fake.steps) <= 1 + session.EDGE_TRIES
    assert fake.steps[-1] < fake.steps[0]
    assert measure.edge_points(wave["times"], wave["output"], 0.5, "fall") >= session.EDGE_POINTS


class LateSession(SteppedSession):
    """Samples a 0.1 ns edge at 1 ns until the given transient, and at 10 ps from it on."""

    def __init__(self, fine_run):
        super().__init__(0.1e-9)
        self.fine_run = fine_run

    def command(self, text):
        super().command(text)
        if text.startswith("tran "):
            self.steps[-1] = 1e-11 if len(self.steps) >= self.fine_run else 1e-9
        return []


@pytest.mark.parametrize("fine_run, passes", [(1 + session.EDGE_TRIES, True), (2 + session.EDGE_TRIES, False)])
def test_edge_tries_limit(fine_run, passes):
    fake = LateSession(fine_run)
    runner = session.Runner(fake, load_cells()["inv_lv_x1"], load_corners()[0])
    if passes:
        runner.resolved("A", "Y", {}, "rise", SLEW, 1e-15, 50e-9)
        assert len(fake.steps) == fine_run
    else:
        with pytest.raises(session.CharacteriseError, match="samples on the output edge"):
            runner.resolved("A", "Y", {}, "rise", SLEW, 1e-15, 50e-9)
