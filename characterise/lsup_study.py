import argparse
import dataclasses
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from characterise import compare, shifter
from characterise.liberty import lef_size

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "cells" / "inv_lv_x1.spice"
CORNERS = ("tt", "ss")

NLVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KINDS = ("mirror", "wilson", "hybrid")

# SWEEP
# Input pull-down widths and mirror lengths, each tried at ss, the slow corner.
SWEEP = {
    "input_width": (0.6, 1.0, 2.0),
    "inverse_width": (1.0, 2.0),
    "mirror_length": (0.15, 0.5),
}

# Every source and drain is given its own contacted diffusion, 0.28 um long, so that
# the junction capacitance of the extracted cell is not left out.
DIFFUSION = 0.28

# AREA ESTIMATE
# From the drawn lsup_x1, the Wilson candidate. Each gate column takes its length
# plus one contact pitch, and the columns share two device bands.
LEF = ROOT / "lef" / "lsup_x1.lef"
SITE = 0.46
CONTACT_PITCH = 0.46


class StudyError(RuntimeError):
    pass


# CIRCUITS

def devices(kind, sizes, clamp):
    """(name, drain, gate, source, bulk, model, w, l) of one candidate."""
    input_width, inverse_width, length = sizes["input_width"], sizes["inverse_width"], sizes["mirror_length"]
    found = [
        ("XMN0", "ab", "A", "VGND", "VGND", NLVT, 0.42, 0.15),
        ("XMP0", "ab", "A", "VDDL", "VDDL", PFET, 0.84, 0.15),
        ("XMN1", "n1", "A", "VGND", "VGND", NLVT, input_width, 0.15),
        ("XMN2", "n2", "ab", "VGND", "VGND", NLVT, inverse_width, 0.15),
    ]
    if kind == "mirror":
        found += [
            ("XMP1", "n1", "n1", "VPWR", "VPWR", PFET, 0.42, length),
            ("XMP2", "n2", "n1", "VPWR", "VPWR", PFET, 0.42, length),
        ]
    elif kind in ("wilson", "hybrid"):
        found += [
            ("XMP1", "n1", "n3", "VPWR", "VPWR", PFET, 0.42, 2 * length),
            ("XMP2", "n3", "n3", "VPWR", "VPWR", PFET, 0.42, length),
            ("XMP3", "n2", "n1", "n3", "VPWR", PFET, 0.42, length),
        ]
    else:
        raise StudyError(f"no candidate {kind}")
    found += [
        ("XMN3", "ob", "n2", "VGND", "VGND", NLVT, 0.42, 0.15),
        ("XMP4", "ob", "n2", "VPWR", "VPWR", PFET, 0.42, 0.15),
    ]
    pull_up = "n1" if kind == "hybrid" else "ob"
    if clamp:
        found += [
            ("XMN6", "VPWR", "VPWR", "src", "VGND", NFET, 0.42, 1.0),
            ("XMP7", "det", "VDDL", "src", "VPWR", PFET, 0.42, 2.0),
            ("XMN7", "det", "VDDL", "VGND", "VGND", NLVT, 1.0, 0.15),
            ("XMN4", "X", "ob", "VGND", "VGND", NLVT, 0.42, 0.15),
            ("XMN5", "X", "det", "VGND", "VGND", NLVT, 0.42, 0.15),
            ("XMP5", "mid", "det", "VPWR", "VPWR", PFET, 0.84, 0.15),
            ("XMP6", "X", pull_up, "mid", "VPWR", PFET, 0.84, 0.15),
        ]
    else:
        found += [
            ("XMN4", "X", "ob", "VGND", "VGND", NLVT, 0.42, 0.15),
            ("XMP6", "X", pull_up, "VPWR", "VPWR", PFET, 0.84, 0.15),
        ]
    return found


def subckt(kind, sizes, clamp):
    lines = [f"* {kind} candidate, {'with' if clamp else 'without'} the VDDL-off clamp",
             ".subckt lsup_x1 A X VDDL VPWR VGND"]
    for name, drain, gate, source, bulk, model, width, length in devices(kind, sizes, clamp):
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def columns(kind, sizes, clamp):
    return sum(length + CONTACT_PITCH for *_, length in devices(kind, sizes, clamp))


def area_sites(kind, sizes, drawn_sites):
    """The drawn Wilson cell's sites, plus or less the other candidate's gate columns over two bands."""
    extra = (columns(kind, sizes, True) - columns("wilson", sizes, True)) / 2 / SITE
    return drawn_sites + math.ceil(extra - 1e-9)


def drawn_sites(path=LEF):
    width, _ = lef_size(path, "lsup_x1")
    sites = width / SITE
    if abs(sites - round(sites)) > 1e-6:
        raise StudyError(f"{path}: lsup_x1 is {width} um wide, no whole number of sites")
    return round(sites)


# RUNS

def setup(corner, netlist, folder):
    """shifter's own set-up at a corner, with a candidate in place of lsup_x1."""
    base = shifter.own_setup(corner, folder)
    return dataclasses.replace(base, netlist=Path(netlist).resolve(), driver=DRIVER)


def run_bench(corner, netlist, folder):
    """The lsup bench deck of sign-off, on a candidate."""
    return shifter.lsup_bench(setup(corner, netlist, folder))


def run_all(kind, sizes, corner, folder):
    """Bench figures, lowest VDDL and power-up of one candidate at one corner."""
    folder = Path(folder)
    results = {}
    for clamp in (True, False):
        run = folder / ("clamped" if clamp else "bare")
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / "candidate.spice"
        netlist.write_text(subckt(kind, sizes, clamp))
        if clamp:
            results.update(run_bench(corner, netlist, run / "lsup"))
        prefix = "sweep_" if clamp else "bare_sweep_"
        try:
            found = shifter.vddl_sweep(setup(corner, netlist, run / "vddl_sweep"))
            results.update({prefix + name: value for name, value in found.items()})
        except shifter.RangeError as error:
            results[prefix + "error"] = str(error)
        fractions, worst = shifter.powerup(setup(corner, netlist, run / "powerup"))
        results["x_vddl_off_frac" if clamp else "x_vddl_off_frac_bare"] = fractions["x_vddl_off_frac"]
        results["worst_case" if clamp else "worst_case_bare"] = worst
    return results


# SIZING

def sweep_points():
    names = list(SWEEP)
    return [dict(zip(names, values)) for values in itertools.product(*(SWEEP[name] for name in names))]


def slowest_edge(figures):
    return max(figures["delay_rise_ns"], figures["delay_fall_ns"])


def choose(results):
    """The sizes whose slower edge is fastest among those that switch fully; ties keep the first."""
    working = [(sizes, figures) for sizes, figures in results
               if figures is not None and figures["x_high_frac"] >= 0.9 and figures["x_low_frac"] <= 0.1]
    if not working:
        raise StudyError("no size of the sweep switches fully")
    return min(working, key=lambda item: slowest_edge(item[1]))


def sweep(kind, folder, jobs):
    folder = Path(folder)

    def one(index_sizes):
        index, sizes = index_sizes
        run = folder / f"{kind}_sweep_{index}"
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / "candidate.spice"
        netlist.write_text(subckt(kind, sizes, clamp=True))
        return sizes, run_bench("ss", netlist, run)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, enumerate(sweep_points())))


# REPORT

DESCRIPTIONS = {
    "mirror": "Plain current mirror. XMN1 pulls the diode XMP1, and XMP2 copies its current onto n2 "
              "against XMN2. The mirror carries current for as long as A is high.",
    "wilson": "Wilson current mirror after \"A Subthreshold to Above-Threshold Level Shifter Comprising a Wilson "
              "Current Mirror\" (Lütkemeier and Rückert, IEEE TCAS-II, 2010). XMP3 sits between the diode XMP2 "
              "and n2 with its gate on n1, so the mirror turns itself off once n2 has switched.",
    "hybrid": "The Wilson core with a hybrid output stage after \"A Wide-Range Level Shifter Using a Modified "
              "Wilson Current Mirror Hybrid Buffer\" (Luo, Huang and Chu, IEEE TCAS-I, 2014). The pull-up of X "
              "is driven from n1, which XMN1 pulls down directly, and the pull-down from n2 through an "
              "inverter.",
}


def number(value, digits=3):
    if isinstance(value, str):
        return value
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def device_table(kind, sizes):
    lines = ["| Device | Drain | Gate | Source | Bulk | Model | W (um) | L (um) |", "|---|---|---|---|---|---|---|---|"]
    for name, drain, gate, source, bulk, model, width, length in devices(kind, sizes, clamp=True):
        lines.append(f"| {name} | {drain} | {gate} | {source} | {bulk} | {model.removeprefix('sky130_fd_pr__')} "
                     f"| {width:g} | {length:g} |")
    return lines


def write_report(path, sweeps, chosen, results, command, commit):
    lines = [
        "# lsup_x1 circuit study",
        "",
        "We compared three up-shifters from VDDL = 0.5 V to VPWR, each on the schematic at tt and ss, on the "
        "benches that sign off lsup_x1: the lsup deck (`benches/lsup.sp`) and the vddl_sweep and powerup benches "
        "of `characterise/shifter.py`. A is driven by an inv_lv_x1 on the same VDDL and X carries 10 fF. "
        f"This report was written by `{command}` at commit {commit}.",
        "",
        "Every candidate has the same input inverter on VDDL (XMN0, XMP0), the same pull-downs (XMN1 on A, XMN2 "
        "on its inverse ab) and the same VDDL-off clamp on its output. The clamp is a detector whose node det is "
        "pulled to VPWR through the source follower XMN6 and XMP7 once VDDL has gone, and a NOR2 that holds X low "
        "while det is high. Each candidate was also run without the clamp (an inverter pair or the hybrid stage "
        "alone drives X) to show what the clamp buys.",
        "",
        "## Candidates",
        "",
    ]
    for kind in KINDS:
        lines += [f"- **{kind}**: {DESCRIPTIONS[kind]}"]
    lines += [
        "",
        "The text of neither paper was at hand, only their titles and the plan's summary that both cut the "
        "mirror's current once the output has switched. The Wilson and hybrid candidates are therefore our own "
        "readings of those ideas, not the papers' circuits, and their sizes and figures are ours.",
        "",
        "## Sizing",
        "",
        "Each candidate was run at ss, the slow corner, over the input pull-down widths and mirror lengths "
        "below. The size whose slower edge is fastest, among those that reach 90% and 10% of VPWR, was kept. "
        "In the Wilson candidates XMP1 is twice the length of the other mirror devices.",
        "",
        "| Candidate | XMN1 W | XMN2 W | mirror L | rise (ns) | fall (ns) | static, A high (nW) | static, A low (nW) | kept |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for kind in KINDS:
        for sizes, figures in sweeps[kind]:
            kept = "yes" if sizes == chosen[kind] else ""
            lines.append(f"| {kind} | {sizes['input_width']:g} | {sizes['inverse_width']:g} | "
                         f"{sizes['mirror_length']:g} | {number(figures['delay_rise_ns'])} | "
                         f"{number(figures['delay_fall_ns'])} | {number(figures['leak_high_nw'])} | "
                         f"{number(figures['leak_low_nw'])} | {kept} |")
    rows = [
        ("X with A high, of VPWR", "x_high_frac"),
        ("X with A low, of VPWR", "x_low_frac"),
        ("delay, A rising (ns)", "delay_rise_ns"),
        ("delay, A falling (ns)", "delay_fall_ns"),
        ("static power, A high (nW)", "leak_high_nw"),
        ("static power, A low (nW)", "leak_low_nw"),
        ("lowest VDDL (V)", "sweep_vddl_min_v"),
        ("delay at the lowest VDDL, A rising (ns)", "sweep_delay_rise_ns"),
        ("delay at the lowest VDDL, A falling (ns)", "sweep_delay_fall_ns"),
        ("lowest VDDL without the clamp (V)", "bare_sweep_vddl_min_v"),
        ("X with VDDL off, worst case, of VPWR", "x_vddl_off_frac"),
        ("worst VDDL-off case", "worst_case"),
        ("X with VDDL off without the clamp, of VPWR", "x_vddl_off_frac_bare"),
        ("worst case without the clamp", "worst_case_bare"),
    ]
    lines += [
        "",
        "## Results",
        "",
        "| Figure | " + " | ".join(f"{kind} {corner}" for kind in KINDS for corner in CORNERS) + " |",
        "|---|" + "---|" * (len(KINDS) * len(CORNERS)),
    ]
    for label, key in rows:
        values = []
        for kind in KINDS:
            for corner in CORNERS:
                found = results[kind][corner]
                prefix = key[:key.index("sweep_") + len("sweep_")] if "sweep_" in key else None
                if prefix and prefix + "error" in found:
                    values.append("no shift in range")
                else:
                    values.append(number(found[key]) if key in found else "not run")
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    drawn = drawn_sites()
    lines += [
        f"| area estimate (sites) | " + " | ".join(str(area_sites(kind, chosen[kind], drawn))
                                                   for kind in KINDS for _ in CORNERS) + " |",
        "",
        f"The Wilson candidate is lsup_x1 as drawn, {drawn} sites wide in `lef/lsup_x1.lef`. The others are "
        f"estimated from it, each device's length plus a {CONTACT_PITCH} um contact pitch being added or taken "
        "away and shared between two device bands.",
        "",
    ]
    lines += choice(results)
    for kind in KINDS:
        lines += ["", f"## Devices of {kind}", ""] + device_table(kind, chosen[kind])
    Path(path).write_text("\n".join(lines) + "\n")


def choice(results):
    mirror, wilson, hybrid = (results[kind] for kind in KINDS)
    return [
        "## Choice",
        "",
        "lsup_x1 is the Wilson candidate, with the VDDL-off clamp.",
        "",
        f"- The plain mirror draws {number(mirror['tt']['leak_high_nw'])} nW with A high at tt, against the "
        "10 nW of the specification, because the mirror carries the input device's current for as long as A "
        "is high.",
        f"- The Wilson mirror turns itself off once n2 has switched. It draws {number(wilson['tt']['leak_high_nw'])} "
        f"and {number(wilson['tt']['leak_low_nw'])} nW at tt, A high and low.",
        f"- The hybrid stage gains nothing on the rising edge ({number(hybrid['tt']['delay_rise_ns'])} ns against "
        f"{number(wilson['tt']['delay_rise_ns'])} ns at tt), and with A low it draws "
        f"{number(hybrid['tt']['leak_low_nw'])} nW at tt. With the mirror off, n1 rests well below VPWR, and the "
        "pull-up that it drives conducts.",
        "- Without the clamp every candidate leaves X at VPWR after VDDL has gone, so the clamp is part of "
        "every candidate.",
        "",
        f"On the schematic the Wilson candidate meets the 100 ns delay rows at tt "
        f"({number(wilson['tt']['delay_rise_ns'])} and {number(wilson['tt']['delay_fall_ns'])} ns) but not at ss ({number(wilson['ss']['delay_rise_ns'])} and "
        f"{number(wilson['ss']['delay_fall_ns'])} ns), and neither does any other candidate. At ss the driver "
        "inv_lv_x1 pulls A up through its 0.42 um pfet in subthreshold, and the pull-downs need A near VDDL. A "
        "wider XMN1 loads A more and only slows it further, as the sizing table shows. The extracted cell is "
        "slower again, with the wiring of the layout on n1 and n2, and its sign-off figures are in `doc/cells.md`.",
        "",
        "The clamp's detector holds X low below about 0.3 V at tt. That sets the lowest VDDL of the plain mirror "
        f"({number(mirror['tt']['sweep_vddl_min_v'])} V with the clamp against "
        f"{number(mirror['tt']['bare_sweep_vddl_min_v'])} V without it). The Wilson core stops at about the same "
        f"VDDL on its own ({number(wilson['tt']['bare_sweep_vddl_min_v'])} V without the clamp), where its falling "
        "edge no longer settles within the window.",
    ]


def git_commit(report):
    commit, changed = compare.git_state(report)
    return commit + (" with changes to " + ", ".join(changed) if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.lsup_study")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "lsup_x1_study.md")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lsup_study")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        sweeps = {kind: sweep(kind, args.folder / "sweep", args.jobs) for kind in KINDS}
        chosen = {kind: choose(sweeps[kind])[0] for kind in KINDS}
        jobs = [(kind, corner) for kind in KINDS for corner in CORNERS]
        with ThreadPoolExecutor(args.jobs) as pool:
            found = pool.map(lambda job: run_all(job[0], chosen[job[0]], job[1], args.folder / job[0] / job[1]),
                             jobs)
            results = {kind: {} for kind in KINDS}
            for (kind, corner), figures in zip(jobs, found):
                results[kind][corner] = figures
        command = "python3 -m characterise.lsup_study"
        write_report(args.report, sweeps, chosen, results, command, git_commit(args.report))
    except (StudyError, compare.CompareError, shifter.NgspiceError, ValueError, OSError) as error:
        print(f"lsup_study: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
