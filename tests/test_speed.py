import pytest

from ifacelint import speed
from ifacelint import template as rules

# Written by /usr/bin/time -v around python3 -m ifacelint check on the row of 100 cells
REAL = """\
\tCommand being timed: "python3 -m ifacelint check build/speed/row_100.toml --report build/speed/row_100.json"
\tUser time (seconds): 2.70
\tSystem time (seconds): 0.22
\tPercent of CPU this job got: 100%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:02.93
\tAverage shared text size (kbytes): 0
\tAverage unshared data size (kbytes): 0
\tAverage stack size (kbytes): 0
\tAverage total size (kbytes): 0
\tMaximum resident set size (kbytes): 132592
\tAverage resident set size (kbytes): 0
\tMajor (requiring I/O) page faults: 0
\tMinor (reclaiming a frame) page faults: 42992
\tVoluntary context switches: 19
\tInvoluntary context switches: 20
\tSwaps: 0
\tFile system inputs: 0
\tFile system outputs: 2200
\tSocket messages sent: 0
\tSocket messages received: 0
\tSignals delivered: 0
\tPage size (bytes): 4096
\tExit status: 0
"""
ELAPSED = "\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:02.93\n"
PEAK = "\tMaximum resident set size (kbytes): 132592\n"
SHARE = "\tPercent of CPU this job got: 100%\n"


@pytest.fixture(scope="module")
def widths():
    return speed.site_widths(rules.load())


# /USR/BIN/TIME
def test_real_lines():
    usage = speed.parse_time(REAL)
    assert usage.seconds == pytest.approx(2.93)
    assert usage.peak_kbytes == 132592
    assert usage.peak_mb == pytest.approx(135.7742, abs=1e-4)
    assert usage.cpu_percent == 100


@pytest.mark.parametrize("elapsed, seconds", [("1:47.59", 107.59), ("1:02:03", 3723)])
def test_minutes_and_hours(elapsed, seconds):
    assert speed.parse_time(REAL.replace("0:02.93", elapsed)).seconds == pytest.approx(seconds)


@pytest.mark.parametrize("line", [ELAPSED, PEAK, SHARE])
def test_missing_line(line):
    with pytest.raises(speed.SpeedError):
        speed.parse_time(REAL.replace(line, ""))


@pytest.mark.parametrize("old, new", [
    ("0:02.93", "0:02,93"),
    ("0:02.93", ""),
    ("0:02.93", "0:00.00"),
    ("132592", "132 592"),
    ("132592", "0"),
    ("(kbytes): 132592", "(kbytes) 132592"),
    ("this job got: 100%", "this job got: ?%"),
])
def test_garbled_line(old, new):
    with pytest.raises(speed.SpeedError):
        speed.parse_time(REAL.replace(old, new))


def test_doubled_line():
    with pytest.raises(speed.SpeedError):
        speed.parse_time(REAL + PEAK)


# ROW GENERATOR
@pytest.mark.parametrize("count", [100, 1000])
def test_rows_repeat_with_the_seed(widths, count):
    found = speed.generate(count, widths)
    assert found == speed.generate(count, widths)
    assert speed.cell_count(found) == count
    assert found != speed.generate(count, widths, seed=speed.SEED + 1)


def test_tap_columns(widths):
    found = speed.generate(1000, widths)
    assert len(found) == 10
    for lower, upper in zip(found[0::2], found[1::2]):
        columns = []
        for entries in (lower, upper):
            x, taps = 0, []
            for entry in entries:
                if isinstance(entry, int):
                    x += entry
                    continue
                cell, orient = entry.split()
                assert orient in (speed.LOWER if entries is lower else speed.UPPER)
                if cell == speed.TAP:
                    taps.append(x)
                x += widths[cell]
            assert taps[0] == 0
            assert max(b - a for a, b in zip(taps, taps[1:] + [x])) <= speed.TAP_PITCH
            columns.append(taps)
        assert columns[0] == columns[1]


# RATIO AND GROWTH
def test_ratio_order():
    assert speed.ratio(120.0, 4.0) == pytest.approx(30.0)
    assert speed.ratio(4.0, 120.0) == pytest.approx(1 / 30)


@pytest.mark.parametrize("seconds", [
    {100: 2.0, 1000: 4.0, 10000: 40.0},
    {10000: 40.0, 1000: 4.0, 100: 2.0},
    {1000: 4.0, 10000: 40.0, 100: 2.0},
])
def test_growth_by_cell_count(seconds):
    steps = speed.growth(seconds)
    assert [step[:2] for step in steps] == [(100, 1000), (1000, 10000)]
    assert steps[0][2] == pytest.approx(2.0)
    assert steps[0][3] == pytest.approx(0.30103, abs=1e-5)
    assert steps[1][2] == pytest.approx(10.0)
    assert steps[1][3] == pytest.approx(1.0)


def test_growth_falling_time():
    (small, large, factor, exponent), = speed.growth({1000: 3.0, 100: 6.0})
    assert (small, large) == (100, 1000)
    assert factor == pytest.approx(0.5)
    assert exponent == pytest.approx(-0.30103, abs=1e-5)
