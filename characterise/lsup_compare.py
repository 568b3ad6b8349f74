import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from characterise import compare, measure, shifter
from characterise.liberty import lef_size
from characterise.ngspice import models_path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/cells.toml"
CELL = "lsup_x1"
DRIVER = "inv_lv_x1"
KIT_TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
KIT_FOUR = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
KIT_MAG = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
FOLDER = ROOT / "build" / "compare_lsup"
LIBERTY = ROOT / "lib" / "dual_tt_025C_1v80_0v50.lib"

CORNER = "tt"
VPWR = 1.8
VDDL = 0.5
TEMP = 25
GMIN = 1e-15
LOAD = 10e-15

# BENCH TIMES
START = 1e-6               # A rises here
WINDOW = 10e-6             # each input state, as in the vddl_sweep bench
STEP = 1e-9
MAX_STEP = 5e-9
AVERAGE = 1e-6             # static power over the last 1 us of each state

# The kit's pins tie its wells. LOWLVPWR is the low supply, VPB goes to VPWR and VNB to VGND.
KIT_NETS = {"A": "a", "X": "x", "LOWLVPWR": "vddl", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
OUR_NETS = {"A": "a", "X": "x", "VDDL": "vddl", "VPWR": "vpwr", "VGND": "0"}

# The kit's level shifters are searched between the library's VDDL and VPWR.
KIT_RANGE = (0.5, 1.8)
KIT_STEPS = 9              # 2.5 mV

# 8kT/q at 27 C
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LIMIT_VOLTS = 8 * BOLTZMANN * (27 + 273.15) / CHARGE

# Energy of the bench against our Liberty at the nearest slew, within this factor.
ENERGY_FACTOR = 1.5

# Delays of this bench against the sign-off lsup bench, whose driver shares its own
# sources with nothing, within this fraction.
DELAY_TOLERANCE = 0.05


class LsupCompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Dut:
    name: str
    netlist: Path
    nets: dict
    source: str            # where the netlist comes from, for the report


def duts(folder=FOLDER):
    extracted = ROOT / "build" / "extracted"
    return [
        Dut(CELL, extracted / f"{CELL}.spice", OUR_NETS, "extracted by `make extract`"),
        Dut(KIT_TAP, extracted / f"{KIT_TAP}.spice", KIT_NETS, f"extracted by `signoff extract {CONFIG} {KIT_TAP}`"),
        Dut(KIT_FOUR, Path(folder) / "magic" / f"{KIT_FOUR}.spice", KIT_NETS,
            "extracted by Magic from the kit's .mag with the kit's magicrc"),
    ]


# KIT EXTRACTION
# signoff extract stops at lsbuf_lh_isowell_4, because the kit's SPICE netlist ends the X
# pull-downs on a_424_82# where the layout has VGND. That netlist would never pull X low,
# so the cell's own layout is extracted instead, read in place from the PDK.

def extract_kit(cell, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "drc off",
        f"load {KIT_MAG / (cell + '.mag')} -dereference",
        f"extract path {folder}",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        f"ext2spice -p {folder} -o {netlist}",
        "quit -noprompt",
    ]) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "magic.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise LsupCompareError(f"Magic did not extract {cell}, exit code {done.returncode}")
    text, dropped = drop_floating(netlist.read_text())
    netlist.write_text(text)
    return netlist, dropped


def drop_floating(text):
    """Drop the capacitors of nets that reach no device and no port, such as an isolated well.

    Such a net makes ngspice's matrix singular. It couples only in series, so dropping its
    capacitors leaves the cell's own nets as they were.
    """
    lines = text.replace("\n+", " ").splitlines()
    ports, devices = set(), set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
        elif words[0][0] in "Xx":
            devices.update(words[1:5])
    kept, dropped = [], []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and not {words[1], words[2]} <= ports | devices | {"0"}:
            dropped.append(words[0])
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


# DECK

def ports(netlist, cell):
    words = None
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            words = [part for part in parts[2:] if "=" not in part]
    if words is None:
        raise LsupCompareError(f"{netlist} defines no subcircuit {cell}")
    return words


def deck(dut, vddl, folder):
    driver = ROOT / "build" / "extracted" / f"{DRIVER}.spice"
    for path in (driver, dut.netlist):
        if not Path(path).is_file():
            raise LsupCompareError(f"no netlist {path}")
    pins = ports(dut.netlist, dut.name)
    unknown = [pin for pin in pins if pin not in dut.nets]
    if unknown:
        raise LsupCompareError(f"{dut.name} has pins {' '.join(unknown)} that the bench does not wire")
    fall = START + WINDOW
    end = START + 2 * WINDOW
    return "\n".join([
        f"* {dut.name} on the lsup_x1 bench at VDDL = {vddl:g} V",
        f".lib {models_path()} {CORNER}",
        f".temp {TEMP}",
        f".options gmin={GMIN:g}",
        f".include {driver}",
        f".include {Path(dut.netlist).resolve()}",
        f"Vddl_drive vddl_drive 0 {vddl:g}",
        f"Vpwr_drive vpwr_drive 0 {VPWR:g}",
        f"Vddl vddl 0 {vddl:g}",
        f"Vpwr vpwr 0 {VPWR:g}",
        f"Vin in 0 pwl(0 {vddl:g} {START:g} {vddl:g} {START + STEP:g} 0 {fall:g} 0 {fall + STEP:g} {vddl:g})",
        f"Xdrive in a vddl_drive vpwr_drive 0 {DRIVER}",
        f"Xdut {' '.join(dut.nets[pin] for pin in pins)} {dut.name}",
        f"Cload x 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g} {end:g} 0 {MAX_STEP:g}",
        f"wrdata {folder / 'waves.txt'} v(a) v(x) i(Vpwr) i(Vddl)",
        ".endc",
        ".end",
    ]) + "\n"


def read_waves(path, names=("a", "x", "ipwr", "iddl")):
    """wrdata columns, a time and a value for each vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LsupCompareError(f"cannot read {path}: {error}") from None
    if not rows:
        raise LsupCompareError(f"{path} is empty")
    waves = {"time": []}
    waves.update({name: [] for name in names})
    for row in rows:
        if len(row) != 2 * len(names):
            raise LsupCompareError(f"{path}: a row of {len(row)} columns, expected {2 * len(names)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise LsupCompareError(f"{path}: a row that is not numbers: {' '.join(row)}") from None
        waves["time"].append(numbers[0])
        for index, name in enumerate(names):
            waves[name].append(numbers[2 * index + 1])
    return waves


def simulate(dut, vddl, folder):
    folder = Path(folder).resolve()
    (folder / "waves.txt").unlink(missing_ok=True)
    shifter.run_ngspice(deck(dut, vddl, folder), folder, "bench")
    return read_waves(folder / "waves.txt")


# FIGURES

def average(times, values, start, end):
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(inside) < 2:
        raise LsupCompareError(f"fewer than two points from {start:g} to {end:g} s")
    span = inside[-1][0] - inside[0][0]
    return measure.integral([time for time, _ in inside], [value for _, value in inside]) / span


def value_at(times, values, time):
    """The last sample at or before time."""
    before = [value for sample, value in zip(times, values) if sample <= time]
    if not before:
        raise LsupCompareError(f"no sample at or before {time:g} s")
    return before[-1]


def figures(waves, vddl):
    """Levels, delays, static power and energy per transition of one bench run."""
    times = waves["time"]
    fall = START + WINDOW
    end = START + 2 * WINDOW
    power = [-(VPWR * current_pwr + vddl * current_ddl)
             for current_pwr, current_ddl in zip(waves["ipwr"], waves["iddl"])]
    high = value_at(times, waves["x"], fall)
    low = waves["x"][-1]
    found = {
        "x_high_frac": high / VPWR,
        "x_low_frac": low / VPWR,
        "leak_high_w": average(times, power, fall - AVERAGE, fall),
        "leak_low_w": average(times, power, end - AVERAGE, end),
    }
    found["shifts"] = shifter.edges_settle(high, low, VPWR)
    if not found["shifts"]:
        return found
    middle_in, middle_out = vddl / 2, VPWR / 2
    a_rise = measure.crossing(times, waves["a"], middle_in, "rise")
    a_fall = measure.crossing(times, waves["a"], middle_in, "fall", after=a_rise)
    found["delay_rise_s"] = measure.crossing(times, waves["x"], middle_out, "rise", after=START) - a_rise
    found["delay_fall_s"] = measure.crossing(times, waves["x"], middle_out, "fall", after=fall) - a_fall
    found["slew_a_rise_s"] = measure.slew(times, waves["a"], vddl, "rise")
    rising = [(time, value) for time, value in zip(times, power) if START <= time <= fall]
    falling = [(time, value) for time, value in zip(times, power) if fall <= time <= end]
    rise_energy = measure.integral(*zip(*rising)) - found["leak_high_w"] * (fall - START)
    fall_energy = measure.integral(*zip(*falling)) - found["leak_low_w"] * (end - fall)
    found["energy_j"] = (rise_energy + fall_energy) / 2
    return found


def lowest_shift(dut, folder, low, high, steps):
    """Lowest VDDL in low..high at which dut shifts, and the figures of the run there."""
    folder = Path(folder)
    runs = {}

    def shifts(vddl):
        runs[vddl] = figures(simulate(dut, vddl, folder / f"{vddl:.4f}"), vddl)
        return runs[vddl]["shifts"]

    found = shifter.lowest_vddl(shifts, low, high, steps)
    return found, runs[found]


# LIBERTY CHECK

def liberty_energy(slew, path=LIBERTY):
    """Energy per transition of lsup_x1 from our Liberty at the table slew nearest to slew, at the bench load."""
    cell = compare.read_liberty(path, CELL, pin="A", output="X")
    rise, fall = cell.tables["rise_power"], cell.tables["fall_power"]
    row = compare.nearest(rise.slews, slew)
    column = compare.position(rise.loads, LOAD)
    slew_used = rise.slews[row]
    energy = compare.transition_energy(rise.values[row][column], fall.values[row][column], LOAD, VPWR)
    return energy, slew_used


def check_energy(bench, liberty):
    """The Liberty's energy per transition must lie within ENERGY_FACTOR of the bench's."""
    for value in (bench, liberty):
        if not math.isfinite(value) or value <= 0:
            raise LsupCompareError(f"energy per transition {value} J is not a positive number")
    if not 1 / ENERGY_FACTOR <= liberty / bench <= ENERGY_FACTOR:
        raise LsupCompareError(f"energy per transition {bench:.4g} J on the bench against {liberty:.4g} J "
                               f"from the Liberty, beyond a factor of {ENERGY_FACTOR:g}")


def lsup_bench_delays(folder):
    """Delays of the extracted lsup_x1 on the sign-off lsup bench at tt, in s."""
    found = shifter.lsup_bench(shifter.own_setup(CORNER, folder, schematic=False),
                               ["delay_rise_ns", "delay_fall_ns"])
    return {"delay_rise_s": found["delay_rise_ns"] * 1e-9, "delay_fall_s": found["delay_fall_ns"] * 1e-9}


def check_delays(ours, bench):
    """Each delay of this bench must lie within DELAY_TOLERANCE of the lsup bench's."""
    for name in ("delay_rise_s", "delay_fall_s"):
        for value in (ours[name], bench[name]):
            if not math.isfinite(value) or value <= 0:
                raise LsupCompareError(f"{name} {value} s is not a positive time")
        if abs(ours[name] / bench[name] - 1) > DELAY_TOLERANCE:
            raise LsupCompareError(f"{name} {ours[name]:.4g} s here against {bench[name]:.4g} s on the lsup bench, "
                                   f"beyond {DELAY_TOLERANCE:.0%}")


def common_vddl(lowest):
    """The VDDL at which every kit cell shifts, the largest of their lowest values."""
    if not lowest:
        raise LsupCompareError("no kit cell to compare")
    for name, value in lowest.items():
        if not math.isfinite(value):
            raise LsupCompareError(f"{name}: lowest VDDL {value}")
    return max(lowest.values())


# REPORT

def cell_area(dut):
    path = ROOT / "lef" / f"{CELL}.lef" if dut.name == CELL else KIT_LEF
    width, height = lef_size(path, dut.name)
    return width * height


def column(found):
    if not found["shifts"]:
        return {"rise": "no shift", "fall": "no shift", "energy": "no shift"}
    return {
        "rise": compare.figure(found["delay_rise_s"] * 1e9),
        "fall": compare.figure(found["delay_fall_s"] * 1e9),
        "energy": compare.figure(found["energy_j"] * 1e15),
    }


def table(title, runs, names, areas):
    lines = [f"| {title} | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    columns = [column(runs[name]) for name in names]
    rows = [
        ("X at the end of the A-high window, of VPWR", [compare.figure(runs[name]["x_high_frac"], 3) for name in names]),
        ("X at the end of the A-low window, of VPWR", [compare.figure(runs[name]["x_low_frac"], 3) for name in names]),
        ("delay, A rising (ns)", [entry["rise"] for entry in columns]),
        ("delay, A falling (ns)", [entry["fall"] for entry in columns]),
        ("static power, A high (nW)", [compare.figure(runs[name]["leak_high_w"] * 1e9) for name in names]),
        ("static power, A low (nW)", [compare.figure(runs[name]["leak_low_w"] * 1e9) for name in names]),
        ("energy per transition (fJ)", [entry["energy"] for entry in columns]),
        ("area (um2)", [compare.figure(areas[name]) for name in names]),
    ]
    for label, values in rows:
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return lines


def write_report(path, context):
    c = context
    names = [CELL, KIT_TAP, KIT_FOUR]
    short = {CELL: CELL, KIT_TAP: "lsbuf_lh_isowell_tap_1", KIT_FOUR: "lsbuf_lh_isowell_4"}
    headers = [short[name] for name in names]

    def rows(runs):
        return table("Figure", {short[name]: runs[name] for name in names}, headers,
                     {short[name]: c["areas"][name] for name in names})

    lines = [
        f"# {CELL} beside the kit's level shifters",
        "",
        f"{CELL} is compared with {KIT_TAP} and {KIT_FOUR} on one bench at tt, {TEMP} C and VPWR = {VPWR:g} V. "
        f"An inv_lv_x1 on the same VDDL drives A, and X carries {compare.figure(LOAD * 1e15)} fF. A rises at "
        f"{compare.figure(START * 1e6)} us and falls {compare.figure(WINDOW * 1e6)} us later, and the cell must "
        "settle past 90% and 10% of VPWR within each window, as in the vddl_sweep bench. A cell that does not is "
        "marked \"no shift\" and given no delay or energy. Static power is the supply power of the cell alone "
        "over the last 1 us of each state, and energy per transition is the mean over both edges of the supply "
        "energy in each window less that static power, with the charge of the load included.",
        "",
        f"The static power of {CELL} is still falling at the end of each window, because its mirror turns "
        "off slowly. The lsup bench takes it from operating points instead, and signs off the settled figures.",
        "",
        f"This report was written by `python3 -m characterise.lsup_compare --report {path.relative_to(ROOT)}` "
        f"at commit {c['commit']}.",
        "",
        "| Cell | Netlist |",
        "|---|---|",
    ]
    for dut in c["duts"]:
        lines.append(f"| {dut.name} | {dut.source} |")
    if c["dropped"]:
        lines += ["", f"Magic's netlist of {KIT_FOUR} holds an isolated n-well net with no device on it. Its "
                  f"{len(c['dropped'])} capacitors were dropped, because the floating net makes ngspice's matrix "
                  "singular."]
    lines += [
        "",
        f"## At VDDL = {VDDL:g} V",
        "",
        *rows(c["low"]),
        "",
        f"## At VDDL = {compare.figure(c['common'])} V",
        "",
        "This is the lowest VDDL at which both kit cells still shift, the larger of the two values below, each "
        f"found by a bisection of {KIT_STEPS} steps between {KIT_RANGE[0]:g} and {KIT_RANGE[1]:g} V with both "
        "ends simulated first.",
        "",
        "| Cell | Lowest VDDL at tt (V) |",
        "|---|---|",
        f"| {KIT_TAP} | {compare.figure(c['kit_lowest'][KIT_TAP])} |",
        f"| {KIT_FOUR} | {compare.figure(c['kit_lowest'][KIT_FOUR])} |",
        "",
        *rows(c["common_runs"]),
        "",
        "## Lowest VDDL",
        "",
        f"| Corner | Lowest VDDL of {CELL} (V) | 8kT/q at 27 C (V) |",
        "|---|---|---|",
    ]
    for corner, value in c["own_lowest"].items():
        lines.append(f"| {corner} | {compare.figure(value)} | {compare.figure(LIMIT_VOLTS)} |")
    lines += [
        "",
        f"The lowest VDDL of {CELL} comes from the vddl_sweep bench on the extracted netlist. 8kT/q is printed "
        "for comparison only and is no pass mark.",
        "",
        "## Checks of the method",
        "",
        f"The energy per transition of {CELL} at VDDL = {VDDL:g} V is compared with our Liberty at the table slew "
        f"nearest the bench's own A edge, {compare.figure(c['bench_slew'] * 1e9)} ns (20 to 80%), which is "
        f"{compare.figure(c['liberty_slew'] * 1e9)} ns, at the bench load. The Liberty figure is the mean of "
        "rise_power and fall_power plus half the load's CV2. It must lie within a factor of "
        f"{ENERGY_FACTOR:g} of the bench's.",
        "",
        "| Figure | Bench | Liberty | Difference |",
        "|---|---|---|---|",
        f"| energy per transition (fJ) | {compare.figure(c['bench_energy'] * 1e15)} | "
        f"{compare.figure(c['liberty_energy'] * 1e15)} | "
        f"{compare.percent(compare.difference(c['liberty_energy'], c['bench_energy']))} |",
        "",
        f"The delays of {CELL} at VDDL = {VDDL:g} V are compared with the sign-off lsup bench (`benches/lsup.sp`) "
        f"on the same extracted netlists at tt, a second simulation with its own deck. Each must lie within "
        f"{DELAY_TOLERANCE:.0%} of it.",
        "",
        "| Figure | This bench | lsup bench | Difference |",
        "|---|---|---|---|",
    ]
    for label, name in (("delay, A rising (ns)", "delay_rise_s"), ("delay, A falling (ns)", "delay_fall_s")):
        ours, theirs = c["low"][CELL][name], c["lsup_delays"][name]
        lines.append(f"| {label} | {compare.figure(ours * 1e9)} | {compare.figure(theirs * 1e9)} | "
                     f"{compare.percent(compare.difference(ours, theirs))} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.lsup_compare")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / f"{CELL}.md")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    try:
        done = subprocess.run(["signoff", "extract", CONFIG, DRIVER, KIT_TAP], cwd=ROOT, capture_output=True,
                              text=True)
        if done.returncode != 0:
            raise LsupCompareError(f"signoff extract: {(done.stdout + done.stderr).strip()}")
        _, dropped = extract_kit(KIT_FOUR, folder / "magic")
        found = duts(folder)
        by_name = {dut.name: dut for dut in found}
        areas = {dut.name: cell_area(dut) for dut in found}

        with ThreadPoolExecutor(args.jobs) as pool:
            low = dict(zip(by_name, pool.map(
                lambda dut: figures(simulate(dut, VDDL, folder / dut.name / "low"), VDDL), found)))
            kit = [KIT_TAP, KIT_FOUR]
            lowest = dict(zip(kit, pool.map(
                lambda name: lowest_shift(by_name[name], folder / name / "search", *KIT_RANGE, KIT_STEPS), kit)))
            common = common_vddl({name: value for name, (value, _) in lowest.items()})
            common_runs = dict(zip(by_name, pool.map(
                lambda dut: figures(simulate(dut, common, folder / dut.name / "common"), common), found)))

            def own(corner):
                setup = shifter.own_setup(corner, folder / "vddl_sweep" / corner, schematic=False)
                return shifter.vddl_sweep(setup)["vddl_min_v"]

            own_lowest = dict(zip(("tt", "ss"), pool.map(own, ("tt", "ss"))))

        ours = low[CELL]
        if not ours["shifts"]:
            raise LsupCompareError(f"{CELL} does not shift at VDDL = {VDDL:g} V on the bench")
        liberty, liberty_slew = liberty_energy(ours["slew_a_rise_s"])
        bench = ours["energy_j"]
        check_energy(bench, liberty)
        lsup_delays = lsup_bench_delays(folder / "lsup_bench")
        check_delays(ours, lsup_delays)
        commit, changed = compare.git_state(args.report)
        if changed:
            commit += " with changes to " + ", ".join(changed)
        write_report(args.report.resolve(), {
            "commit": commit, "duts": found, "dropped": dropped, "areas": areas, "low": low,
            "kit_lowest": {name: value for name, (value, _) in lowest.items()}, "common": common,
            "common_runs": common_runs, "own_lowest": own_lowest, "bench_slew": ours["slew_a_rise_s"],
            "liberty_slew": liberty_slew, "bench_energy": bench, "liberty_energy": liberty,
            "lsup_delays": lsup_delays,
        })
    except (LsupCompareError, compare.CompareError, measure.MeasureError, shifter.NgspiceError, ValueError,
            OSError) as error:
        print(f"lsup_compare: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
