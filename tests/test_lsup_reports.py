import math

import pytest

from characterise import lsup_compare, lsup_study
from characterise.lsup_compare import LsupCompareError
from characterise.lsup_study import StudyError

VPWR = lsup_compare.VPWR
VDDL = lsup_compare.VDDL
START = lsup_compare.START
FALL = START + lsup_compare.WINDOW
END = START + 2 * lsup_compare.WINDOW
STEP = 1e-9


# SYNTHETIC BENCH WAVES

def ramp(time, start, width, low, high):
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def waves(rise_delay=50e-9, fall_delay=70e-9, x_high=VPWR, pulse_watts=0.0):
    """A ramps over 100 ns at each edge and X follows after the given delays.

    VPWR delivers 1 nW all along, and pulse_watts more for 100 ns after each A edge.
    """
    times = [index * 10e-9 for index in range(int(END / 10e-9) + 1)]
    a = [ramp(t, START, 100e-9, 0, VDDL) - ramp(t, FALL, 100e-9, 0, VDDL) for t in times]
    x = [ramp(t, START + 50e-9 + rise_delay - 5e-9, 10e-9, 0, x_high)
         - ramp(t, FALL + 50e-9 + fall_delay - 5e-9, 10e-9, 0, x_high) for t in times]
    power = [1e-9 + (pulse_watts if START <= t < START + 100e-9 or FALL <= t < FALL + 100e-9 else 0.0)
             for t in times]
    return {"time": times, "a": a, "x": x, "ipwr": [-watts / VPWR for watts in power], "iddl": [0.0] * len(times)}


def test_figures_delays_and_levels():
    found = lsup_compare.figures(waves(), VDDL)
    assert found["shifts"]
    assert found["delay_rise_s"] == pytest.approx(50e-9, abs=1e-12)
    assert found["delay_fall_s"] == pytest.approx(70e-9, abs=1e-12)
    assert found["x_high_frac"] == pytest.approx(1.0)
    assert found["x_low_frac"] == pytest.approx(0.0)


def test_figures_edges_not_swapped():
    found = lsup_compare.figures(waves(rise_delay=30e-9, fall_delay=90e-9), VDDL)
    assert found["delay_rise_s"] == pytest.approx(30e-9, abs=1e-12)
    assert found["delay_fall_s"] == pytest.approx(90e-9, abs=1e-12)


def test_figures_static_power_and_energy():
    found = lsup_compare.figures(waves(pulse_watts=1e-6), VDDL)
    assert found["leak_high_w"] == pytest.approx(1e-9)
    assert found["leak_low_w"] == pytest.approx(1e-9)
    # 1 uW for 100 ns at each edge, less the static power
    assert found["energy_j"] == pytest.approx(1e-13, rel=0.02)


def test_figures_no_shift_has_no_delay():
    found = lsup_compare.figures(waves(x_high=0.5 * VPWR), VDDL)
    assert not found["shifts"]
    assert "delay_rise_s" not in found and "energy_j" not in found


@pytest.mark.parametrize("fraction, shifts", [(0.899, False), (0.901, True)])
def test_figures_just_past_high_level(fraction, shifts):
    assert lsup_compare.figures(waves(x_high=fraction * VPWR), VDDL)["shifts"] == shifts


def test_average_needs_two_points():
    with pytest.raises(LsupCompareError):
        lsup_compare.average([0.0, 1.0], [1.0, 1.0], 0.2, 0.3)


def test_value_before_first_sample_raises():
    with pytest.raises(LsupCompareError):
        lsup_compare.value_at([1.0, 2.0], [0.0, 1.0], 0.5)


# WAVE FILES

def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0 0.1 0 0.2 0 -1e-9 0 0\n 1e-9 0.3 1e-9 0.4 1e-9 -2e-9 1e-9 0\n")
    found = lsup_compare.read_waves(path)
    assert found["time"] == [0.0, 1e-9]
    assert found["x"] == [0.2, 0.4]
    assert found["ipwr"] == [-1e-9, -2e-9]


@pytest.mark.parametrize("text", ["", "0 0.1 0 0.2\n", "0 0.1 0 0.2 0 nope 0 0\n"])
def test_read_waves_garbled_raises(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(LsupCompareError):
        lsup_compare.read_waves(path)


def test_read_waves_missing_raises(tmp_path):
    with pytest.raises(LsupCompareError):
        lsup_compare.read_waves(tmp_path / "waves.txt")


# KIT NETLIST

def test_drop_floating_keeps_device_and_port_nets():
    text = "\n".join([
        ".subckt cell A X VPWR VGND",
        "X0 X A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "C0 X VPWR 0.1f",
        "C1 A w_n38_261# 0.02f",
        "C2 a_1# 0 0.01f",
        ".ends",
    ])
    kept, dropped = lsup_compare.drop_floating(text)
    assert dropped == ["C1", "C2"]
    assert "C0 X VPWR" in kept and "X0 X A" in kept


# PICKS AND LIMITS

@pytest.mark.parametrize("lowest", [{"tap": 0.71, "four": 0.83}, {"four": 0.83, "tap": 0.71}])
def test_common_vddl_is_largest(lowest):
    assert lsup_compare.common_vddl(lowest) == 0.83


@pytest.mark.parametrize("lowest", [{}, {"tap": math.nan, "four": 0.8}])
def test_common_vddl_bad_input_raises(lowest):
    with pytest.raises(LsupCompareError):
        lsup_compare.common_vddl(lowest)


@pytest.mark.parametrize("ratio, passes", [
    (lsup_compare.ENERGY_FACTOR * 0.999, True),
    (lsup_compare.ENERGY_FACTOR * 1.001, False),
    (1 / lsup_compare.ENERGY_FACTOR * 1.001, True),
    (1 / lsup_compare.ENERGY_FACTOR * 0.999, False),
])
def test_energy_factor(ratio, passes):
    if passes:
        lsup_compare.check_energy(100e-15, ratio * 100e-15)
    else:
        with pytest.raises(LsupCompareError):
            lsup_compare.check_energy(100e-15, ratio * 100e-15)


@pytest.mark.parametrize("bench, liberty", [(math.nan, 1e-13), (1e-13, -1e-13), (0.0, 1e-13)])
def test_energy_bad_input_raises(bench, liberty):
    with pytest.raises(LsupCompareError):
        lsup_compare.check_energy(bench, liberty)


# STUDY

SLOW = {"x_high_frac": 1.0, "x_low_frac": 0.0, "delay_rise_ns": 200.0, "delay_fall_ns": 100.0}
FAST = {"x_high_frac": 1.0, "x_low_frac": 0.0, "delay_rise_ns": 90.0, "delay_fall_ns": 150.0}
STUCK = {"x_high_frac": 0.85, "x_low_frac": 0.0, "delay_rise_ns": 10.0, "delay_fall_ns": 10.0}


@pytest.mark.parametrize("results", [[("slow", SLOW), ("fast", FAST)], [("fast", FAST), ("slow", SLOW)]])
def test_choose_fastest_slower_edge(results):
    assert lsup_study.choose(results)[0] == "fast"


def test_choose_skips_sizes_that_do_not_switch():
    assert lsup_study.choose([("stuck", STUCK), ("slow", SLOW)])[0] == "slow"


def test_choose_none_switching_raises():
    with pytest.raises(StudyError):
        lsup_study.choose([("stuck", STUCK)])


def test_candidate_subckt():
    sizes = lsup_study.sweep_points()[0]
    clamped = lsup_study.subckt("wilson", sizes, clamp=True)
    bare = lsup_study.subckt("wilson", sizes, clamp=False)
    assert ".subckt lsup_x1 A X VDDL VPWR VGND" in clamped
    assert "XMN7 det VDDL VGND" in clamped and "det" not in bare


def test_unknown_candidate_raises():
    with pytest.raises(StudyError):
        lsup_study.devices("nokind", lsup_study.sweep_points()[0], clamp=True)


def test_area_estimate_against_drawn_cell():
    sizes = lsup_study.sweep_points()[0]
    assert lsup_study.area_sites("wilson", sizes, 16) == 16
    # XMP3 alone, 0.61 um over two bands, is less than a site
    assert lsup_study.area_sites("mirror", sizes, 16) == 16


def test_drawn_sites_off_grid_raises(tmp_path):
    lef = tmp_path / "lsup_x1.lef"
    lef.write_text("MACRO lsup_x1\n  SIZE 7.30 BY 5.44 ;\nEND lsup_x1\n")
    with pytest.raises(StudyError):
        lsup_study.drawn_sites(lef)


# DELAYS AGAINST THE LSUP BENCH

BENCH_DELAYS = {"delay_rise_s": 100e-9, "delay_fall_s": 140e-9}


@pytest.mark.parametrize("name", ["delay_rise_s", "delay_fall_s"])
@pytest.mark.parametrize("factor, passes", [
    (1 + lsup_compare.DELAY_TOLERANCE * 0.99, True),
    (1 + lsup_compare.DELAY_TOLERANCE * 1.01, False),
    (1 - lsup_compare.DELAY_TOLERANCE * 0.99, True),
    (1 - lsup_compare.DELAY_TOLERANCE * 1.01, False),
])
def test_delay_tolerance(name, factor, passes):
    ours = dict(BENCH_DELAYS)
    ours[name] *= factor
    if passes:
        lsup_compare.check_delays(ours, BENCH_DELAYS)
    else:
        with pytest.raises(LsupCompareError):
            lsup_compare.check_delays(ours, BENCH_DELAYS)


def test_swapped_edges_fail():
    swapped = {"delay_rise_s": BENCH_DELAYS["delay_fall_s"], "delay_fall_s": BENCH_DELAYS["delay_rise_s"]}
    with pytest.raises(LsupCompareError):
        lsup_compare.check_delays(swapped, BENCH_DELAYS)


def test_delay_nan_raises():
    with pytest.raises(LsupCompareError):
        lsup_compare.check_delays({"delay_rise_s": math.nan, "delay_fall_s": 1e-7}, BENCH_DELAYS)
