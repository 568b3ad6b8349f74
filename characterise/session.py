import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from characterise import measure
from characterise.library import ROOT, LibraryError, load_cells, load_corners
from characterise.ngspice import NgspiceError, Session, models_path

# LIMITS
TAIL_FACTOR = 6            # window after the ramp, in delays plus slews of the point before
FIRST_TAIL = 20e-9         # window after the ramp where no point came before
WINDOW_TRIES = 8           # transients of one point, each window twice the last
STEPS_PER_RAMP = 40
STEPS_PER_WINDOW = 2000
EDGE_POINTS = 3            # samples inside the output's 20 to 80% edge
EDGE_TRIES = 3             # transients run again with a finer step
START = 1e-9               # input edge starts here, after a flat stretch

# ngspice's default gmin of 1e-12 S draws about 0.5 pA per node at 0.5 V, as much as the
# devices of inv_lv_x1 leak, so every run uses 1e-15 S.
GMIN = 1e-15

# With ngspice's default reltol and trtol, the sub-ns edge of lsup_x1's X after an 85 ns
# input ramp into 4.6 fF came out 62% slow at tt against a run with a 2 ps step, and
# 1% slow with these.
RELTOL = 1e-4
TRTOL = 1


class CharacteriseError(RuntimeError):
    pass


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise CharacteriseError(f"{netlist} defines no subcircuit {cell}")
    return [word for word in found[1].split() if "=" not in word and word.lower() != "params:"]


def deck(cell, corner, netlist):
    ports = subckt_ports(netlist, cell.name)
    expected = set(cell.pins) | {"VPWR", "VDDL", "VGND"}
    if set(ports) != expected:
        raise CharacteriseError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, "
                                f"expected {' '.join(sorted(expected))}")
    lines = [
        f"* {cell.name} characterisation at {corner.name}",
        f".lib {models_path()} {corner.process}",
        f".temp {corner.temp:g}",
        f".options gmin={GMIN:g} reltol={RELTOL:g} trtol={TRTOL:g}",
        f".include {Path(netlist).resolve()}",
        ".param load=1e-15 tend=2e-9 " + " ".join(f"{pin.lower()}_v0=0 {pin.lower()}_v1=0" for pin in cell.inputs),
    ]
    for supply in ("VPWR", "VDDL", "VGND"):
        lines.append(f"V{supply.lower()} {supply.lower()} 0 {corner.volts(supply):g}")
    for pin in cell.inputs:
        node = pin.lower()
        lines.append(f"V{node} {node} 0 pwl(0 {{{node}_v0}} {START:g} {{{node}_v0}} {{tend}} {{{node}_v1}})")
    for pin in cell.outputs:
        lines.append(f"C{pin.lower()} {pin.lower()} 0 {{load}}")
    lines.append(f"Xdut {' '.join(port.lower() for port in ports)} {cell.name}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, session, cell, corner):
        self.session = session
        self.cell = cell
        self.corner = corner
        self.transients = 0

    def volts(self, pin):
        return self.corner.volts(self.cell.pins[pin])

    def _inputs(self, start, end):
        for pin in self.cell.inputs:
            self.session.command(f"alterparam {pin.lower()}_v0={start[pin] * self.volts(pin):.6g}")
            self.session.command(f"alterparam {pin.lower()}_v1={end[pin] * self.volts(pin):.6g}")

    def _currents(self):
        return {supply: self.session.vector(f"v{supply.lower()}#branch") for supply in ("VPWR", "VDDL")}

    # LEAKAGE
    def leakage(self, state):
        """Static power from VPWR and VDDL together for one input state, in W."""
        self._inputs(state, state)
        self.session.command("reset")
        self.session.command("op")
        power = {supply: -self.corner.volts(supply) * current[0] for supply, current in self._currents().items()}
        self.session.command("destroy all")
        return power

    # TRANSIENTS
    def transient(self, pin, output, side, edge, slew, load, tail, max_step=None):
        """One input edge into one load. The window doubles until the output has settled."""
        ramp = measure.ramp_time(slew)
        low, high = (0, 1) if edge == "rise" else (1, 0)
        start, end = {**side, pin: low}, {**side, pin: high}
        self._inputs(start, end)
        self.session.command(f"alterparam tend={START + ramp:.6g}")
        self.session.command(f"alterparam load={load:.6g}")
        self.session.command("reset")
        expected = "rise" if self.cell.evaluate(output, end) else "fall"
        for _ in range(WINDOW_TRIES):
            stop = START + ramp + tail
            step = min(ramp / STEPS_PER_RAMP, stop / STEPS_PER_WINDOW, max_step or math.inf)
            self.session.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
            self.transients += 1
            times = self.session.vector("time")
            wave = self.session.vector(output.lower())
            measure.check_start(wave, self.volts(output), expected, output)
            try:
                measure.check_end(wave, self.volts(output), expected, output)
            except measure.MeasureError:
                self.session.command("destroy all")
                tail *= 2
                continue
            found = {
                "times": times,
                "input": self.session.vector(pin.lower()),
                "output": wave,
                "source": self.session.vector(f"v{pin.lower()}#branch"),
                "currents": self._currents(),
                "start": start,
                "end": end,
                "output_edge": expected,
            }
            self.session.command("destroy all")
            return found
        raise CharacteriseError(f"{self.cell.name} {pin} {edge} to {output} at slew {slew:.3g} s, "
                                f"load {load:.3g} F: not settled after {WINDOW_TRIES} windows")

    def resolved(self, pin, output, side, edge, slew, load, tail):
        """A transient whose output edge holds EDGE_POINTS samples. Each try runs again with a
        largest step of a sixth of the edge that the last one measured, in the window that settled."""
        wave = self.transient(pin, output, side, edge, slew, load, tail)
        output_volts, out_edge = self.volts(output), wave["output_edge"]
        settled = wave["times"][-1] - START - measure.ramp_time(slew)
        for tries in range(EDGE_TRIES + 1):
            if measure.edge_points(wave["times"], wave["output"], output_volts, out_edge) >= EDGE_POINTS:
                return wave
            if tries == EDGE_TRIES:
                break
            out_slew = measure.slew(wave["times"], wave["output"], output_volts, out_edge)
            wave = self.transient(pin, output, side, edge, slew, load, settled,
                                  max_step=out_slew / (2 * EDGE_POINTS))
        raise CharacteriseError(f"{self.cell.name} {pin} {edge} to {output} at slew {slew:.3g} s, load "
                                f"{load:.3g} F: fewer than {EDGE_POINTS} samples on the output edge after "
                                f"{EDGE_TRIES} finer runs")

    def point(self, pin, output, side, edge, slew, load, tail, leakage):
        wave = self.resolved(pin, output, side, edge, slew, load, tail)
        times = wave["times"]
        input_volts, output_volts = self.volts(pin), self.volts(output)
        measure.check_settled(wave["input"], input_volts, edge, pin)
        out_edge = wave["output_edge"]
        delay = measure.delay(times, wave["input"], wave["output"], input_volts, output_volts, edge, out_edge)
        out_slew = measure.slew(times, wave["output"], output_volts, out_edge)
        switch = measure.crossing(times, wave["input"], measure.level(input_volts, measure.Thresholds().delay_pct), edge)
        volts = {supply: self.corner.volts(supply) for supply in ("VPWR", "VDDL")}
        before = sum(leakage[state_key(wave["start"])].values())
        after = sum(leakage[state_key(wave["end"])].values())
        load_energy = load * output_volts ** 2 if out_edge == "rise" else 0.0
        energy = measure.internal_energy(times, wave["currents"], volts, switch, before, after, load_energy)
        charge = -measure.integral(times, wave["source"])
        return {
            "delay": delay,
            "slew": out_slew,
            "energy": energy,
            "capacitance": abs(charge) / input_volts,
            "output_edge": out_edge,
        }

    def table(self, pin, output, side, edge, leakage):
        slews = [value * 1e-9 for value in self.cell.slews_ns]
        loads = [value * 1e-15 for value in self.cell.loads_ff]
        rows = []
        tail = FIRST_TAIL
        for slew in slews:
            row = []
            for index, load in enumerate(loads):
                found = self.point(pin, output, side, edge, slew, load, tail, leakage)
                row.append(found)
                growth = loads[index + 1] / load if index + 1 < len(loads) else 1.0
                tail = max(TAIL_FACTOR * (abs(found["delay"]) + found["slew"]) * growth, FIRST_TAIL)
            rows.append(row)
            tail = max(TAIL_FACTOR * (abs(row[0]["delay"]) + row[0]["slew"]), FIRST_TAIL)
        return rows


def state_key(state):
    return ",".join(f"{pin}={value}" for pin, value in sorted(state.items()))


def characterise(cell, corner, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}")
    text = deck(cell, corner, netlist)
    (folder / "deck.sp").write_text(text)
    session = Session()
    try:
        session.command(f"source {folder.resolve() / 'deck.sp'}")
        runner = Runner(session, cell, corner)
        leakage = {state_key(state): runner.leakage(state) for state in cell.states()}
        arcs = []
        for pin, output, side, edge, out_edge in cell.arcs():
            rows = runner.table(pin, output, side, edge, leakage)
            arcs.append({
                "input": pin,
                "output": output,
                "side": side,
                "input_edge": edge,
                "output_edge": out_edge,
                "delay": [[point["delay"] for point in row] for row in rows],
                "slew": [[point["slew"] for point in row] for row in rows],
                "energy": [[point["energy"] for point in row] for row in rows],
                "capacitance": [[point["capacitance"] for point in row] for row in rows],
            })
        result = {
            "cell": cell.name,
            "corner": corner.name,
            "slews_ns": list(cell.slews_ns),
            "loads_ff": list(cell.loads_ff),
            "leakage": [{"state": state, "power": leakage[state_key(state)]} for state in cell.states()],
            "arcs": arcs,
            "transients": runner.transients,
        }
    finally:
        (folder / "ngspice.txt").write_text("\n".join(session.lines) + "\n")
    for value in _numbers(result):
        if not math.isfinite(value):
            raise CharacteriseError(f"{cell.name} at {corner.name}: a non-finite figure")
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def _numbers(value):
    if isinstance(value, bool):
        return
    if isinstance(value, (int, float)):
        yield float(value)
    elif isinstance(value, dict):
        for item in value.values():
            yield from _numbers(item)
    elif isinstance(value, list):
        for item in value:
            yield from _numbers(item)


def run_in_process(cell, corner, netlist, folder, cells=None):
    """One cell at one corner in its own process, so that each holds one libngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    arguments = [sys.executable, "-m", "characterise.session", cell, corner, "--netlist", str(netlist),
                 "--folder", str(folder)]
    if cells:
        arguments += ["--cells", str(cells)]
    done = subprocess.run(arguments, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True)
    (folder / "session.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not result.is_file():
        detail = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        raise CharacteriseError(f"{cell} at {corner}: {detail}")
    return json.loads(result.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise.session")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--cells", default=None)
    parser.add_argument("--limits", default=None)
    args = parser.parse_args(argv)
    try:
        cells = load_cells(args.cells) if args.cells else load_cells()
        corners = {corner.name: corner for corner in (load_corners(args.limits) if args.limits else load_corners())}
        if args.cell not in cells or cells[args.cell].physical:
            raise CharacteriseError(f"no cell {args.cell} with signal pins in the cell list")
        if args.corner not in corners:
            raise CharacteriseError(f"no corner {args.corner}")
        result = characterise(cells[args.cell], corners[args.corner], args.netlist, args.folder)
    except (CharacteriseError, LibraryError, NgspiceError, measure.MeasureError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"{args.cell} at {args.corner}: {result['transients']} transients")
    return 0


if __name__ == "__main__":
    sys.exit(main())
