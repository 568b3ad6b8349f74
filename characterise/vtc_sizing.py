import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

from cellgen.inv_lv_x1 import max_finger
from characterise.ngspice import ERROR_LINE, NgspiceError, kit_init_lines, models_path
from ifacelint import template as rules

ROOT = Path(__file__).resolve().parents[1]
CELL = "inv_lv_x1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
PORTS = ("A", "Y", "VDDL", "VPWR", "VGND")
CORNERS = ("tt", "ss", "ff", "sf", "fs")

PFET_WIDTH_UM = 0.42
WIDTH_STEP_UM = 0.01
DC_POINTS = 1000          # sweep steps from 0 to VDDL
RAMP_SECONDS = 10e-3
RAMP_STEP_SECONDS = 1e-6

TAG = "vtc_"
POINT_LINE = re.compile(r"vtc_point (\d+\.\d+) (\S+)")
METHOD_LINE = re.compile(r"vtc_method (dc|tran) (\S+)")


def load_template(path=rules.DEFAULT):
    return rules.load(path)


# WIDTHS

def finger_widths(template, maximum):
    """The nfet finger widths of the sweep, from the template's smallest nfet up to maximum."""
    grid = template["grid"]["manufacturing"]
    minimum = template["devices"]["nfet_min_w"]
    steps = (maximum - minimum) / WIDTH_STEP_UM
    if steps < -1e-9:
        raise ValueError(f"largest finger {maximum} um is below the smallest nfet {minimum} um")
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"largest finger {maximum} um is not {minimum} um plus whole {WIDTH_STEP_UM} um steps")
    widths = [round(minimum + index * WIDTH_STEP_UM, 6) for index in range(round(steps) + 1)]
    for width in widths:
        if abs(width / grid - round(width / grid)) > 1e-6:
            raise ValueError(f"finger width {width} um is off the {grid} um grid")
    return widths


# NETLISTS

def inverter_subckt(template, finger_width):
    """The schematic of inv_lv_x1. finger_width is a number, or a parameter such as {wf} for a sweep."""
    devices = template["devices"]["low_side"]
    length = template["devices"]["length"]
    width = finger_width if isinstance(finger_width, str) else f"{finger_width:g}"
    return "\n".join([
        f".subckt {CELL} {' '.join(PORTS)}",
        f"XMN0 Y A VGND VGND {devices['nfet']} w={width} l={length:g}",
        f"XMN1 Y A VGND VGND {devices['nfet']} w={width} l={length:g}",
        f"XMP0 Y A VDDL VDDL {devices['pfet']} w={PFET_WIDTH_UM:g} l={length:g}",
        ".ends",
        "",
    ])


def subckt_ports(netlist):
    """The port order of inv_lv_x1 as a netlist file defines it."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    if not found:
        raise ValueError(f"{netlist} defines no subcircuit {CELL}")
    ports = [word for word in found[1].split() if "=" not in word and word.lower() != "params:"]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise ValueError(f"{netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


def _instance(ports):
    nodes = {"A": "a", "Y": "y", "VDDL": "vddl", "VPWR": "vpwr", "VGND": "0"}
    return f"Xdut {' '.join(nodes[port.upper()] for port in ports)} {CELL}"


def _header(title, corner, temp):
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return [f"* {title}", f".lib {models_path()} {corner}", f".temp {temp:g}"]


def _supplies(vddl, vdd):
    return [f"Vddl vddl 0 {vddl:g}", f"Vpwr vpwr 0 {vdd:g}"]


# NGSPICE

def run_ngspice(deck):
    """Run one deck in batch mode on one thread and return its output. Any error raises NgspiceError."""
    init = kit_init_lines()
    with tempfile.TemporaryDirectory(prefix="vtc_") as folder:
        Path(folder, ".spiceinit").write_text("\n".join(init + ["set num_threads=1"]) + "\n")
        Path(folder, "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise NgspiceError(f"ngspice exit code {done.returncode}: " + "; ".join(errors[:3] or text.splitlines()[-3:]))
    return text


def _tagged(text, pattern):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise NgspiceError(f"ngspice reported: {line.strip()}")

    found = []
    for line in text.splitlines():
        if not line.startswith(TAG):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise NgspiceError(f"unparsed ngspice output line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NgspiceError(f"unparsed ngspice output line: {line!r}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"non-finite value in ngspice output line: {line!r}")
        found.append((match[1], value))
    return found


def parse_sweep(text, widths):
    """(wf, switching point) for every width of the sweep, in the order run."""
    points = [(float(width), value) for width, value in _tagged(text, POINT_LINE)]
    if [round(width, 6) for width, _ in points] != [round(width, 6) for width in widths]:
        ran = " ".join(f"{width:g}" for width, _ in points) or "none"
        raise NgspiceError(f"switching points measured for widths {ran}, expected {len(widths)} from {widths[0]:g}")
    return points


def parse_methods(text):
    """The switching point by DC sweep and by input ramp."""
    found = _tagged(text, METHOD_LINE)
    names = [name for name, _ in found]
    if sorted(names) != ["dc", "tran"]:
        raise NgspiceError(f"expected one dc and one tran switching point, found {names or 'none'}")
    values = dict(found)
    return values["dc"], values["tran"]


# SWEEP

def sweep(template, widths, corner="tt", vddl=0.5, vdd=1.8, temp=25.0):
    """DC switching point of the schematic for each finger width, all in one ngspice session."""
    step = vddl / DC_POINTS
    words = " ".join(f"{width:.3f}" for width in widths)
    deck = [
        *_header(f"{CELL} switching point against nfet finger width", corner, temp),
        f".param wf={widths[0]:g}",
        inverter_subckt(template, "{wf}"),
        _instance(PORTS),
        *_supplies(vddl, vdd),
        "Va a 0 0",
        ".control",
        "set num_threads=1",
        f"foreach width {words}",
        "alterparam wf=$width",
        "reset",
        f"dc Va 0 {vddl:g} {step:g}",
        "meas dc switch find v(a) when v(y)=v(a)",
        'echo "vtc_point $width $&switch"',
        "end",
        ".endc",
        ".end",
    ]
    return parse_sweep(run_ngspice("\n".join(deck) + "\n"), widths)


def pick(points, vddl):
    """The (wf, switching point) closest to VDDL/2. A tie goes to the smaller width."""
    points = list(points)
    if not points:
        raise ValueError("no sweep points to pick from")
    if not math.isfinite(vddl) or vddl <= 0:
        raise ValueError(f"VDDL {vddl} V is not a positive number")
    for width, switch in points:
        if not (math.isfinite(width) and math.isfinite(switch)):
            raise ValueError(f"sweep point ({width}, {switch}) is not finite")
    target = vddl / 2

    # Distances are rounded to 1 nV so that points equally far from VDDL/2 tie despite float error.
    return min(points, key=lambda point: (round(abs(point[1] - target), 9), point[0]))


# SECOND METHOD

def compare_methods(netlist, corner="tt", vddl=0.5, vdd=1.8, temp=25.0):
    """Switching point of inv_lv_x1 in a netlist file by DC sweep and by a slow input ramp, in one session.

    The ramp crossing lags the DC one while the output charges (3 mV at tt and 13 mV at ss with a
    100 us ramp), so the ramp takes 10 ms.
    """
    netlist = Path(netlist).resolve()
    ports = subckt_ports(netlist)
    step = vddl / DC_POINTS
    deck = [
        *_header(f"{CELL} switching point by DC sweep and by input ramp", corner, temp),
        f".include {netlist}",
        _instance(ports),
        *_supplies(vddl, vdd),
        f"Va a 0 dc 0 pwl(0 0 {RAMP_SECONDS:g} {vddl:g})",
        ".control",
        "set num_threads=1",
        f"dc Va 0 {vddl:g} {step:g}",
        "meas dc switch_dc find v(a) when v(y)=v(a)",
        'echo "vtc_method dc $&switch_dc"',
        f"tran {RAMP_STEP_SECONDS:g} {RAMP_SECONDS:g} 0 {RAMP_STEP_SECONDS:g}",
        "meas tran switch_tran find v(a) when v(y)=v(a)",
        'echo "vtc_method tran $&switch_tran"',
        ".endc",
        ".end",
    ]
    return parse_methods(run_ngspice("\n".join(deck) + "\n"))


# REPORT

def write_report(path, template, points, best, checks, corner, vddl, temp, command):
    length = template["devices"]["length"]
    nfet_min = template["devices"]["nfet_min_w"]
    lines = [
        f"# {CELL} sizing",
        "",
        f"{CELL} is sized by the symmetric-VTC method of \"Low-Power 1-bit CMOS Full Adder Using Subthreshold "
        f"Conduction Region\" (section 5), which chooses the P/N width ratio that puts the switching point "
        f"(Vout = Vin on the DC transfer curve) at VDDL/2. The pfet is held at W = {PFET_WIDTH_UM:g} um and the "
        f"nfet is drawn as two parallel fingers of width wf, all at L = {length:g} um. We swept wf from "
        f"{nfet_min:g} um to {points[-1][0]:g} um in {WIDTH_STEP_UM:g} um steps on the schematic at "
        f"VDDL = {vddl:g} V, {corner}, {temp:g} C, and kept the width whose switching point lies closest to "
        f"{vddl / 2 * 1000:g} mV.",
        "",
        f"This note was written by `{command}`.",
        "",
        f"## Sweep ({corner})",
        "",
        "| wf (um) | Wn (um) | P/N | Switching point (mV) | |",
        "|---|---|---|---|---|",
    ]
    for width, switch in points:
        mark = "picked" if (width, switch) == best else ""
        lines.append(f"| {width:.2f} | {2 * width:.2f} | {PFET_WIDTH_UM / (2 * width):.3f} | {switch * 1000:.1f} | {mark} |")
    widths = sorted(width for width, _ in points)
    if best[0] in (widths[0], widths[-1]):
        lines += [
            "",
            f"Note that the pick lies at the end of the sweep (wf = {best[0]:.2f} um), where the switching "
            f"point is still {abs(best[1] - vddl / 2) * 1000:.1f} mV from VDDL/2.",
        ]
    lines += [
        "",
        "## Picked size",
        "",
        f"The schematic with wf = {best[0]:.2f} um was run again by DC sweep and by an input ramp from 0 to "
        f"VDDL over {RAMP_SECONDS * 1e3:g} ms with a fixed {RAMP_STEP_SECONDS * 1e6:g} us step. The ramp "
        "figure is the input voltage where v(y) crosses v(a).",
        "",
        "| Corner | DC sweep (mV) | Input ramp (mV) | Ramp less DC (mV) |",
        "|---|---|---|---|",
    ]
    for name, (dc, tran) in checks.items():
        lines.append(f"| {name} | {dc * 1000:.1f} | {tran * 1000:.1f} | {(tran - dc) * 1000:.2f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Size the nfet fingers of {CELL} for a switching point at VDDL/2.")
    parser.add_argument("--max-width", type=float, help="largest nfet finger in um "
                        "(default: the widest that the layout holds)")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--confirm", choices=CORNERS, action="append", default=[],
                        help="another corner at which the picked size is run by both methods")
    parser.add_argument("--vddl", type=float, default=0.5)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--schematic", type=Path, help=f"write the picked {CELL} subcircuit here")
    parser.add_argument("--report", type=Path, help="write the sizing note here")
    args = parser.parse_args(argv)

    template = load_template()
    widths = finger_widths(template, args.max_width or max_finger(template))
    points = sweep(template, widths, args.corner, args.vddl, args.vdd, args.temp)
    best = pick(points, args.vddl)
    print(f"picked wf = {best[0]:.2f} um (Wn = {2 * best[0]:.2f} um), switching point {best[1] * 1000:.1f} mV "
          f"at {args.corner}, VDDL = {args.vddl:g} V, {args.temp:g} C")

    with tempfile.TemporaryDirectory(prefix="vtc_") as folder:
        netlist = args.schematic or Path(folder, f"{CELL}.spice")
        written = f"* written by python3 characterise/vtc_sizing.py --schematic {netlist}\n" \
            if args.schematic else ""
        netlist.write_text(written + inverter_subckt(template, best[0]))
        checks = {}
        for corner in dict.fromkeys([args.corner, *args.confirm]):
            checks[corner] = compare_methods(netlist, corner, args.vddl, args.vdd, args.temp)
            print(f"{corner}: DC sweep {checks[corner][0] * 1000:.2f} mV, input ramp {checks[corner][1] * 1000:.2f} mV")

    if args.report:
        command = "python3 characterise/vtc_sizing.py " + shlex.join(argv if argv is not None else sys.argv[1:])
        write_report(args.report, template, points, best, checks, args.corner, args.vddl, args.temp, command.strip())


if __name__ == "__main__":
    main()
