import math

import pytest

from characterise import measure
from characterise.measure import MeasureError

NS = 1e-9
VDDL = 0.5
VPWR = 1.8

# WAVES
# A ramps on VDDL from 1 ns to 3 ns and Y falls on VPWR from 2.5 ns to 6.5 ns, both on
# one time grid. Each crosses 20, 50 and 80 % of its own supply at the times below.
TIMES = [0.0, 1 * NS, 2.5 * NS, 3 * NS, 6.5 * NS, 10 * NS]
A_RISE = [0.0, 0.0, 0.375, 0.5, 0.5, 0.5]
Y_FALL = [1.8, 1.8, 1.8, 1.575, 0.0, 0.0]
A_FALL = [VDDL - volts for volts in A_RISE]
Y_RISE = [VPWR - volts for volts in Y_FALL]

A_MID = 2.0 * NS
A_SLEW = 1.2 * NS          # 1.4 ns to 2.6 ns
Y_MID = 4.5 * NS
Y_SLEW = 2.4 * NS          # 3.3 ns to 5.7 ns


def settled_wave(edge, miss):
    """A VPWR wave that ends miss of the swing short of its rail."""
    if edge == "rise":
        return [0.0, 0.9, VPWR * (1 - miss)]
    return [VPWR, 0.9, VPWR * miss]


# DELAY AND SLEW

def test_delay_on_own_supplies():
    assert measure.delay(TIMES, A_RISE, Y_FALL, VDDL, VPWR, "rise", "fall") == \
        pytest.approx(Y_MID - A_MID, abs=1e-12)
    assert measure.delay(TIMES, A_FALL, Y_RISE, VDDL, VPWR, "fall", "rise") == \
        pytest.approx(Y_MID - A_MID, abs=1e-12)


def test_slew_on_own_supply():
    assert measure.slew(TIMES, A_RISE, VDDL, "rise") == pytest.approx(A_SLEW, abs=1e-12)
    assert measure.slew(TIMES, A_FALL, VDDL, "fall") == pytest.approx(A_SLEW, abs=1e-12)
    assert measure.slew(TIMES, Y_FALL, VPWR, "fall") == pytest.approx(Y_SLEW, abs=1e-12)
    assert measure.slew(TIMES, Y_RISE, VPWR, "rise") == pytest.approx(Y_SLEW, abs=1e-12)


def test_delay_swapped_edges_raise():
    with pytest.raises(MeasureError):
        measure.delay(TIMES, A_RISE, Y_FALL, VDDL, VPWR, "fall", "fall")
    with pytest.raises(MeasureError):
        measure.delay(TIMES, A_RISE, Y_FALL, VDDL, VPWR, "rise", "rise")


def test_delay_swapped_supplies():
    with pytest.raises(MeasureError):
        measure.delay(TIMES, A_RISE, Y_FALL, VPWR, VDDL, "rise", "fall")
    output_on_vddl = measure.delay(TIMES, A_RISE, Y_FALL, VDDL, VDDL, "rise", "fall")
    assert abs(output_on_vddl - (Y_MID - A_MID)) > 1 * NS


def test_slew_swapped_edge_raises():
    with pytest.raises(MeasureError):
        measure.slew(TIMES, Y_FALL, VPWR, "rise")
    with pytest.raises(MeasureError):
        measure.slew(TIMES, A_RISE, VDDL, "fall")


def test_slew_swapped_supply():
    with pytest.raises(MeasureError):
        measure.slew(TIMES, A_RISE, VPWR, "rise")
    assert abs(measure.slew(TIMES, Y_FALL, VDDL, "fall") - Y_SLEW) > 1 * NS


def test_ramp_time_of_input_slew():
    assert measure.ramp_time(A_SLEW) == pytest.approx(2 * NS, abs=1e-12)


# SETTLING

def test_settled_on_own_supply():
    measure.check_settled(A_RISE, VDDL, "rise", "A")
    measure.check_settled(Y_FALL, VPWR, "fall", "Y")


def test_settled_on_wrong_supply_raises():
    with pytest.raises(MeasureError):
        measure.check_settled(Y_FALL, VDDL, "fall", "Y")
    with pytest.raises(MeasureError):
        measure.check_settled(A_RISE, VPWR, "rise", "A")


def test_settled_wrong_edge_raises():
    with pytest.raises(MeasureError):
        measure.check_settled(Y_FALL, VPWR, "rise", "Y")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scale, good", [(0.99, True), (1.01, False)])
def test_settle_fraction(edge, scale, good):
    wave = settled_wave(edge, measure.SETTLE_FRACTION * scale)
    if good:
        measure.check_settled(wave, VPWR, edge)
    else:
        with pytest.raises(MeasureError, match="ends at"):
            measure.check_settled(wave, VPWR, edge)


def test_settled_nan_raises():
    with pytest.raises(MeasureError):
        measure.check_settled([VPWR, 0.9, math.nan], VPWR, "fall")


# THRESHOLDS

@pytest.mark.parametrize("lower, middle, upper, good", [
    (20, 50, 80, True),
    (0.001, 50, 99.999, True),
    (0, 50, 80, False),
    (20, 50, 100, False),
    (50, 50, 80, False),
    (20, 80, 80, False),
    (80, 50, 20, False),
])
def test_thresholds_order(lower, middle, upper, good):
    if good:
        measure.Thresholds(delay_pct=middle, slew_lower_pct=lower, slew_upper_pct=upper)
    else:
        with pytest.raises(MeasureError, match="not in order"):
            measure.Thresholds(delay_pct=middle, slew_lower_pct=lower, slew_upper_pct=upper)


# WORST

def test_worst_in_both_orders():
    assert measure.worst([1, 2]) == 2
    assert measure.worst([2, 1]) == 2


def test_worst_by_key_in_both_orders():
    fast, slow = {"delay": 1 * NS}, {"delay": 2 * NS}
    assert measure.worst([fast, slow], key=lambda arc: arc["delay"]) is slow
    assert measure.worst([slow, fast], key=lambda arc: arc["delay"]) is slow


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.nan, 1.0], [math.inf]])
def test_worst_empty_or_nan_raises(values):
    with pytest.raises(MeasureError):
        measure.worst(values)
