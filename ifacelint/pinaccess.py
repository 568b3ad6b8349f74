from collections import Counter
from dataclasses import dataclass, field, replace

import klayout.db as db
import z3
from ortools.sat.python import cp_model

from ifacelint import check
from ifacelint import row as rows
from ifacelint import template as rules
from ifacelint.findings import RuleError, crash, plural

SUPPLY_USES = ("POWER", "GROUND")
MIRRORED = ("FN", "S")          # orientations that mirror a cell in x
BUCKET = 2000                   # nm, side of a square of the spatial index


@dataclass(frozen=True)
class Pin:
    index: int
    placement: rows.Placement
    name: str
    net: str
    box: db.Box                 # li1 extent in the row, nm

    @property
    def own(self):
        return self.placement.own

    @property
    def label(self):
        centre = self.box.center()
        return f"{self.placement.label} pin {self.name} at " \
               f"({centre.x / 1000:.3f}, {centre.y / 1000:.3f})"


@dataclass(frozen=True)
class Candidate:
    pin: int
    x: int                      # mcon centre, nm
    y: int


@dataclass
class Result:
    pins: list
    candidates: list
    conflicts: list             # (candidate, candidate) index pairs
    cores: list = field(default_factory=list)          # lists of pin indexes
    chosen: dict = field(default_factory=dict)         # pin index: candidate index
    solves: int = 0
    conflicts_used: int = 0     # CP-SAT conflicts over every solve
    z3_checks: int = 0

    def __post_init__(self):
        self.counts = Counter(candidate.pin for candidate in self.candidates)

    def count(self, pin):
        return self.counts[pin]

    def own_cores(self):
        return [core for core in self.cores if any(self.pins[p].own for p in core)]


# LIMITS
@dataclass(frozen=True)
class Limits:
    grid: int                   # nm
    half: int                   # half of the mcon with its li1 enclosure
    pad_x: int                  # half sizes of the met1 landing pad
    pad_y: int
    space: int                  # met1 spacing
    li1_x: tuple                # offset and pitch of the li1 tracks
    met1_y: tuple
    conflicts: int
    seed: int
    cores: int


def nm(value):
    return round(value * 1000)


def limits(template):
    """Every length from the rule file: ct.1, ct.4, m1.4, m1.5 and m1.2."""
    rule = template.rule
    try:
        solver = template["pinaccess"]
        tracks = template["tracks"]
    except KeyError as error:
        raise RuleError(f"{template.path}: no {error} in the rule file") from None
    mcon = nm(rule("mcon"))
    return Limits(
        grid=nm(template.grid),
        half=mcon // 2 + nm(rule("li1_mcon_enclosure")),
        # The pad runs along the met1 track, as the kit's L1M1_PR
        pad_x=mcon // 2 + nm(rule("met1_mcon_end")),
        pad_y=mcon // 2 + nm(rule("met1_mcon_enclosure")),
        space=nm(rule("met1_space")),
        li1_x=(nm(tracks["li1_x_offset"]), nm(tracks["li1_x_pitch"])),
        met1_y=(nm(tracks["met1_y_offset"]), nm(tracks["met1_y_pitch"])),
        conflicts=solver["conflicts"], seed=solver["seed"], cores=solver["cores"])


def tracks(low, high, offset, pitch):
    """Track positions from low to high, both included."""
    first = -(-(low - offset) // pitch)
    return [offset + index * pitch for index in range(first, (high - offset) // pitch + 1)]


def gap_under(a, b, space):
    """True where two boxes (x0, y0, x1, y1) stand closer than space, corner to corner."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy < space * space


class Index:
    """Boxes by the squares of a grid that they touch."""

    def __init__(self):
        self.squares = {}

    def add(self, box, item):
        entry = (box, item)
        for key in self.keys(box):
            self.squares.setdefault(key, []).append(entry)

    def near(self, box):
        seen = set()
        for key in self.keys(box):
            for entry in self.squares.get(key, []):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    @staticmethod
    def keys(box):
        for i in range(box[0] // BUCKET, box[2] // BUCKET + 1):
            for j in range(box[1] // BUCKET, box[3] // BUCKET + 1):
                yield i, j


# CANDIDATES
def shapes(row, placement, entries, layer):
    trans = row.trans(placement)
    return [trans * db.Box(*box) for name, box in entries if name == layer]


def collect(row, template):
    """Signal pins with their li1 and met1 shapes, and the met1 shapes that block a pad, by net.
    A pin takes its net from the DEF where a DEF net connects it, and is a net of its own
    otherwise."""
    li1, met1 = template["pins"]["layer"], template["rails"]["layer"]
    pins, pin_shapes, blocks = [], [], Index()
    for placement in row.placements:
        macro = row.masters[placement.cell].macro
        if macro is None:
            raise RuleError(f"{placement.label}: no LEF macro ({row.lef_error})")
        for name, pin in sorted(macro.pins.items()):
            signal = pin.use not in SUPPLY_USES
            net = f"{placement.index}/{name}" if signal else f"{placement.index}/supply"
            if signal and (placement.index, name) in row.nets:
                net = f"net {row.nets[(placement.index, name)]}"
            for box in shapes(row, placement, pin.shapes, met1):
                blocks.add((box.left, box.bottom, box.right, box.top), net)
            if not signal:
                continue
            # An mcon lands on li1, and a pad of met1 lies inside a met1 pin
            boxes = {"mcon": shapes(row, placement, pin.shapes, li1),
                     "pad": shapes(row, placement, pin.shapes, met1)}
            if not boxes["mcon"] and not boxes["pad"]:
                raise RuleError(f"{placement.label} pin {name}: no {li1} or {met1} shape")
            extent = db.Box()
            for box in boxes["mcon"] + boxes["pad"]:
                extent += box
            pins.append(Pin(len(pins), placement, name, net, extent))
            pin_shapes.append(boxes)
        for box in shapes(row, placement, macro.obstructions, met1):
            blocks.add((box.left, box.bottom, box.right, box.top), None)
    return pins, pin_shapes, blocks


def inside(box, boxes):
    if any(b.contains(box.p1) and b.contains(box.p2) for b in boxes):
        return True
    return (db.Region(box) - db.Region(boxes)).is_empty()


def candidates(pin, layers, blocks, limit):
    """Access points of one pin on a met1 track, at an li1 track or a rectangle's centre. On
    li1 an mcon with its li1 enclosure lies inside the pin, and on met1 the whole pad, which
    keeps the met1 spacing to every other net."""
    found = {}
    for kind, boxes in layers.items():
        if not boxes:
            continue
        half = (limit.half, limit.half) if kind == "mcon" else (limit.pad_x, limit.pad_y)
        extent = db.Box()
        for box in boxes:
            extent += box
        ys = tracks(extent.bottom + half[1], extent.top - half[1], *limit.met1_y)
        xs = set(tracks(extent.left + half[0], extent.right - half[0], *limit.li1_x))
        # A centre between grid points is snapped down in the cell's own coordinates,
        # so that a cell mirrored in x keeps the same points
        step = 2 * limit.grid
        for box in boxes:
            twice = box.left + box.right
            if pin.placement.orient in MIRRORED:
                xs.add(-(-twice // step) * limit.grid)
            else:
                xs.add(twice // step * limit.grid)
        for y in ys:
            for x in sorted(xs):
                if (x, y) in found:
                    continue
                if not inside(db.Box(x - half[0], y - half[1], x + half[0], y + half[1]), boxes):
                    continue
                pad = (x - limit.pad_x, y - limit.pad_y, x + limit.pad_x, y + limit.pad_y)
                if any(net != pin.net and gap_under(pad, box, limit.space)
                       for box, net in blocks.near(grown(pad, limit.space))):
                    continue
                found[(x, y)] = Candidate(pin.index, x, y)
    return [found[point] for point in sorted(found, key=lambda point: (point[1], point[0]))]


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def conflicts(pins, found, limit):
    """Pairs of candidates of different nets whose pads stand closer than the met1 spacing.
    Pads that keep m1.2 hold their mcons at least 0.2 um apart, over ct.2."""
    index = Index()
    pairs = []
    for number, candidate in enumerate(found):
        pad = (candidate.x - limit.pad_x, candidate.y - limit.pad_y,
               candidate.x + limit.pad_x, candidate.y + limit.pad_y)
        net = pins[candidate.pin].net
        for other_pad, other in index.near(grown(pad, limit.space)):
            if pins[found[other].pin].net != net and gap_under(pad, other_pad, limit.space):
                pairs.append((other, number))
        index.add(pad, number)
    return pairs


# SOLVERS
class Solvers:
    """One CP-SAT and one z3 model of the same row, each pin guarded by an assumption."""

    def __init__(self, result, limit):
        self.result, self.limit = result, limit
        by_pin = [[] for _ in result.pins]
        for number, candidate in enumerate(result.candidates):
            by_pin[candidate.pin].append(number)

        self.model = cp_model.CpModel()
        self.chosen = [self.model.NewBoolVar(f"c{n}") for n in range(len(result.candidates))]
        self.guards = [self.model.NewBoolVar(f"p{n}") for n in range(len(result.pins))]
        for pin, numbers in enumerate(by_pin):
            if numbers:
                self.model.Add(sum(self.chosen[n] for n in numbers) == 1) \
                    .OnlyEnforceIf(self.guards[pin])
            else:
                self.model.AddBoolOr([self.guards[pin].Not()])
        for a, b in result.conflicts:
            self.model.AddBoolOr([self.chosen[a].Not(), self.chosen[b].Not()])

        # A context of its own, so that no earlier row in the process steers z3
        context = z3.Context()
        self.z3 = z3.Solver(ctx=context)
        self.z3.set("random_seed", limit.seed)
        self.z3.set("max_conflicts", limit.conflicts)
        z3_chosen = [z3.Bool(f"c{n}", context) for n in range(len(result.candidates))]
        self.z3_guards = [z3.Bool(f"p{n}", context) for n in range(len(result.pins))]
        for pin, numbers in enumerate(by_pin):
            if numbers:
                self.z3.add(z3.Implies(self.z3_guards[pin],
                                       z3.PbEq([(z3_chosen[n], 1) for n in numbers], 1)))
            else:
                self.z3.add(z3.Not(self.z3_guards[pin]))
        for a, b in result.conflicts:
            self.z3.add(z3.Or(z3.Not(z3_chosen[a]), z3.Not(z3_chosen[b])))

    def solve(self, pins):
        """CP-SAT on the given pins: True and the choice, or False and a core."""
        self.model.ClearAssumptions()
        self.model.AddAssumptions([self.guards[p] for p in sorted(pins)])
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = self.limit.seed
        solver.parameters.max_number_of_conflicts = self.limit.conflicts
        status = solver.Solve(self.model)
        self.result.solves += 1
        self.result.conflicts_used += solver.NumConflicts()
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return True, {candidate.pin: n for n, candidate in enumerate(self.result.candidates)
                          if candidate.pin in pins and solver.BooleanValue(self.chosen[n])}
        if status == cp_model.INFEASIBLE:
            guards = {self.guards[p].Index(): p for p in pins}
            return False, sorted(guards[i] for i in solver.SufficientAssumptionsForInfeasibility())
        raise RuleError(f"CP-SAT gave {solver.StatusName(status)} at the limit of "
                        f"{self.limit.conflicts} conflicts on {len(pins)} pins")

    def second(self, pins):
        """z3's verdict on the given pins: True where satisfiable."""
        verdict = self.z3.check([self.z3_guards[p] for p in sorted(pins)])
        self.result.z3_checks += 1
        if verdict == z3.unknown:
            raise RuleError(f"z3 gave unknown on {len(pins)} pins ({self.z3.reason_unknown()})")
        return verdict == z3.sat


def minimal(solvers, core):
    """Drops each pin of a core in turn and keeps it only where the rest is feasible."""
    core = list(core)
    for pin in list(core):
        if pin not in core:
            continue
        rest = [p for p in core if p != pin]
        feasible, smaller = solvers.solve(rest)
        if not feasible:
            core = smaller
    return sorted(core)


def check_choice(result, chosen, pins):
    """The CP-SAT choice against the constraints, apart from either solver."""
    if set(chosen) != set(pins):
        raise RuleError(f"CP-SAT chose no access point for {len(set(pins) - set(chosen))} pins")
    used = set(chosen.values())
    for a, b in result.conflicts:
        if a in used and b in used:
            raise RuleError(f"CP-SAT chose conflicting access points {a} and {b}")


def solve(row, template):
    # Tracks count from the lower left of the first row, which a DEF places off the origin
    limit = limits(template)
    limit = replace(limit, li1_x=(limit.li1_x[0] + row.origin[0], limit.li1_x[1]),
                    met1_y=(limit.met1_y[0] + row.origin[1], limit.met1_y[1]))
    pins, pin_shapes, blocks = collect(row, template)
    found = []
    for pin, boxes in zip(pins, pin_shapes):
        found += candidates(pin, boxes, blocks, limit)
    result = Result(pins, found, conflicts(pins, found, limit))
    solvers = Solvers(result, limit)

    # CORES
    active = set(range(len(pins)))
    feasible, answer = solvers.solve(active)
    if solvers.second(active) != feasible:
        raise RuleError(f"CP-SAT and z3 disagree on the whole row: CP-SAT "
                        f"{'feasible' if feasible else 'infeasible'}")
    while not feasible:
        if len(result.cores) == limit.cores:
            raise RuleError(f"more than {limit.cores} cores; the rest is not judged")
        if not answer:
            raise RuleError("CP-SAT found the row infeasible with no pin in its core")
        core = minimal(solvers, answer)
        if solvers.second(core):
            raise RuleError(f"z3 finds core {len(result.cores) + 1} "
                            f"({', '.join(pins[p].label for p in core)}) satisfiable")
        result.cores.append(core)
        active -= set(core)
        feasible, answer = solvers.solve(active)
    if result.cores and not solvers.second(active):
        raise RuleError("CP-SAT and z3 disagree on the row without its cores: CP-SAT feasible")
    check_choice(result, answer, active)
    result.chosen = answer
    return result


# REPORT
def core_line(result, number, core):
    pins = [result.pins[p] for p in core]
    text = "; ".join(f"{pin.label} with {plural(result.count(pin.index), 'access point')}"
                     for pin in pins)
    return f"core {number} of {plural(len(pins), 'pin')}: {text}"


def report_dict(result):
    pins = []
    for pin in result.pins:
        centre = pin.box.center()
        pins.append({"cell": pin.placement.cell, "orient": pin.placement.orient,
                     "cell_x": pin.placement.x / 1000, "cell_y": pin.placement.y / 1000,
                     "placement": pin.placement.index, "component": pin.placement.name,
                     "net": pin.net.removeprefix("net ") if pin.net.startswith("net ") else None,
                     "own": pin.own, "pin": pin.name,
                     "x": centre.x / 1000, "y": centre.y / 1000,
                     "access_points": result.count(pin.index)})
    cores = [{"own": any(result.pins[p].own for p in core),
              "pins": [pins[p] for p in core]} for core in result.cores]
    return {"pins": pins, "candidates": len(result.candidates),
            "conflict_pairs": len(result.conflicts), "cores": cores,
            "solver": {"solves": result.solves, "conflicts": result.conflicts_used,
                       "z3_checks": result.z3_checks}}


def run(row_path, template_path=rules.DEFAULT, report_path=None, library=None, tech_lef=None):
    """Printed lines and the verdict: PASS, FAIL or ERROR."""
    report = {"row": str(row_path), "template": str(template_path)}
    try:
        template = rules.load(template_path)
        row = rows.load(row_path, template, library, tech_lef)
        result = solve(row, template)
    except (rules.TemplateError, rows.RowError, RuleError) as error:
        return check.finish(report, report_path, [f"pinaccess ERROR: {error}"], "ERROR",
                            str(error))
    except Exception as error:
        error = crash(error)
        return check.finish(report, report_path, [f"pinaccess ERROR: {error}"], "ERROR", error)

    report.update(report_dict(result))
    count = len(row.placements)
    lines = [f"{row_path}: {count} {'cell' if count == 1 else 'cells'}, "
             f"{len(result.pins)} signal pins, {len(result.candidates)} access points, "
             f"{len(result.conflicts)} conflicting pairs"]
    own = result.own_cores()
    verdict = "FAIL" if own else "PASS"
    lines.append(f"pinaccess {verdict}: {plural(len(own), 'core')} on own cells, "
                 f"{len(result.cores) - len(own)} on kit cells; CP-SAT used "
                 f"{plural(result.conflicts_used, 'conflict')} in "
                 f"{plural(result.solves, 'solve')}, z3 agreed in "
                 f"{plural(result.z3_checks, 'check')}")
    kit = [core for core in result.cores if core not in own]
    for number, core in enumerate(own + kit, 1):
        lines.append(("  " if core in own else "  kit ") + core_line(result, number, core))
    return check.finish(report, report_path, lines, verdict, None)
