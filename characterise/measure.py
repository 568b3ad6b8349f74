import math
from dataclasses import dataclass

EDGES = ("rise", "fall")

# LIMITS
SETTLE_FRACTION = 0.01     # of the swing, at the end of a transient


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    delay_pct: float = 50.0
    slew_lower_pct: float = 20.0
    slew_upper_pct: float = 80.0

    def __post_init__(self):
        if not 0 < self.slew_lower_pct < self.delay_pct < self.slew_upper_pct < 100:
            raise MeasureError(f"thresholds {self.slew_lower_pct}, {self.delay_pct} and "
                               f"{self.slew_upper_pct} % are not in order inside 0 to 100 %")

    @property
    def slew_span(self):
        return (self.slew_upper_pct - self.slew_lower_pct) / 100


def _check_wave(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError(f"a waveform of {len(times)} points")
    for time, value in zip(times, values):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"non-finite point ({time}, {value})")
    for before, after in zip(times, times[1:]):
        if after < before:
            raise MeasureError("time runs backwards")


def _check_supply(supply):
    if not math.isfinite(supply) or supply <= 0:
        raise MeasureError(f"supply {supply} V is not a positive voltage")


def crossing(times, values, level, edge, after=None):
    """First time at or after `after` where the waveform crosses level in the direction of edge."""
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is not rise or fall")
    _check_wave(times, values)
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if after is not None and t1 < after:
            continue
        v0, v1 = sign * (values[index - 1] - level), sign * (values[index] - level)
        if v0 < 0 <= v1:
            time = t0 + (t1 - t0) * (-v0) / (v1 - v0)
            if after is None or time >= after:
                return time
    raise MeasureError(f"no {edge} through {level:.4g} V")


def level(supply, pct):
    _check_supply(supply)
    return supply * pct / 100


def _rails(supply, edge):
    _check_supply(supply)
    if edge not in EDGES:
        raise MeasureError(f"edge {edge!r} is not rise or fall")
    return ((0.0, supply) if edge == "rise" else (supply, 0.0)), SETTLE_FRACTION * supply


def check_start(values, supply, edge, what="output"):
    (start, _), tolerance = _rails(supply, edge)
    if not values:
        raise MeasureError(f"{what} has no points")
    if not abs(values[0] - start) <= tolerance:
        raise MeasureError(f"{what} starts at {values[0]:.4g} V, not within {tolerance:.3g} V of {start:g} V")


def check_end(values, supply, edge, what="output"):
    (_, end), tolerance = _rails(supply, edge)
    if not values:
        raise MeasureError(f"{what} has no points")
    if not abs(values[-1] - end) <= tolerance:
        raise MeasureError(f"{what} ends at {values[-1]:.4g} V, not within {tolerance:.3g} V of {end:g} V")


def check_settled(values, supply, edge, what="output"):
    """The waveform must start at one rail and end within SETTLE_FRACTION of the other."""
    check_start(values, supply, edge, what)
    check_end(values, supply, edge, what)


def delay(times, input_wave, output_wave, input_supply, output_supply, input_edge, output_edge,
          thresholds=Thresholds()):
    """Input at delay_pct of its own supply to output at delay_pct of its own supply."""
    start = crossing(times, input_wave, level(input_supply, thresholds.delay_pct), input_edge)
    end = crossing(times, output_wave, level(output_supply, thresholds.delay_pct), output_edge)
    return end - start


def slew(times, wave, supply, edge, thresholds=Thresholds()):
    """Time between the lower and upper slew thresholds of the pin's own supply."""
    low = level(supply, thresholds.slew_lower_pct)
    high = level(supply, thresholds.slew_upper_pct)
    if edge == "rise":
        first = crossing(times, wave, low, "rise")
        return crossing(times, wave, high, "rise", after=first) - first
    first = crossing(times, wave, high, "fall")
    return crossing(times, wave, low, "fall", after=first) - first


def edge_points(times, wave, supply, edge, thresholds=Thresholds()):
    """Samples strictly between the lower and upper slew crossings of one edge."""
    low = level(supply, thresholds.slew_lower_pct)
    high = level(supply, thresholds.slew_upper_pct)
    first, second = (low, high) if edge == "rise" else (high, low)
    start = crossing(times, wave, first, edge)
    end = crossing(times, wave, second, edge, after=start)
    return sum(1 for time in times if start < time < end)


def ramp_time(slew_value, thresholds=Thresholds()):
    """0 to 100 % time of a straight ramp with the given slew between the slew thresholds."""
    if not math.isfinite(slew_value) or slew_value <= 0:
        raise MeasureError(f"slew {slew_value} is not a positive time")
    return slew_value / thresholds.slew_span


def integral(times, values):
    _check_wave(times, values)
    return sum((times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2
               for index in range(1, len(times)))


def supply_energy(times, currents, volts):
    """Energy delivered by the supplies. currents are ngspice branch currents, negative when delivering."""
    if set(currents) != set(volts):
        raise MeasureError(f"currents of {sorted(currents)} against voltages of {sorted(volts)}")
    return sum(-volts[name] * integral(times, currents[name]) for name in currents)


def internal_energy(times, currents, volts, switch_time, leakage_before, leakage_after, load_energy):
    """Supply energy less leakage before and after switch_time and less the energy that charges the load."""
    if not times[0] <= switch_time <= times[-1]:
        raise MeasureError(f"switch at {switch_time:.4g} s lies outside the transient")
    leakage = leakage_before * (switch_time - times[0]) + leakage_after * (times[-1] - switch_time)
    return supply_energy(times, currents, volts) - leakage - load_energy


def worst(values, key=None):
    """The largest of the values. Ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    for value in values:
        number = value if key is None else key(value)
        if not math.isfinite(number):
            raise MeasureError(f"non-finite value {number}")
    return max(values, key=key)
