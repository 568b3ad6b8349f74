import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "vddl"
SCRIPT = ROOT / "block" / "vddl.tcl"
OWN_LEFS = sorted((ROOT / "lef").glob("*.lef"))
GARBLED_LEF = CASES / "garbled.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"

# DEF units, 1 nm
MET4_PITCH = 920            # sky130_fd_sc_hd.tlef
MET4_OFFSET = 460
MET4_WIDTH = 300
MET4_SPACING = 300
STRAP_WIDTH = 800           # block/vddl.tcl
LANDING = 300               # half side of the met3 landing, and the met2 overhang past the strap
SEARCH = 3                  # tracks tried on either side of the first choice

# The script keeps the strap's centre line this far from another net's met4,
# twice what met4.2 asks; the limit cases below follow the script.
CLEARANCE = 2 * MET4_SPACING + STRAP_WIDTH

REFUSED = 3                 # exit status of the driver when the script raises
TIMEOUT = 60


# CELL VIEWS
@dataclass(frozen=True)
class Cell:
    width: int
    height: int
    bar: tuple | None       # VDDL rectangle in the cell's own frame


def nanometres(text):
    value = Decimal(text) * 1000
    if value != value.to_integral_value():
        pytest.fail(f"{text} um is not a whole nanometre")
    return int(value)


def read_cells(paths):
    cells = {}
    for path in paths:
        for name, body in re.findall(r"(?ms)^MACRO (\S+)$(.*?)^END \1$", path.read_text()):
            size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
            if size is None:
                pytest.fail(f"{path}: {name} has no SIZE")
            pin = re.search(r"(?s)PIN VDDL\b(.*?)END VDDL", body)
            bar = None
            if pin:
                layers = re.findall(r"LAYER (\S+) ;", pin[1])
                rects = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin[1])
                if layers != ["met2"] or len(rects) != 1:
                    pytest.fail(f"{path}: VDDL of {name} is not one met2 rectangle")
                bar = tuple(nanometres(value) for value in rects[0])
            cells[name] = Cell(nanometres(size[1]), nanometres(size[2]), bar)
    if not cells:
        pytest.fail(f"no MACRO found in {', '.join(map(str, paths))}")
    return cells


@pytest.fixture(scope="module")
def cells():
    return read_cells(OWN_LEFS)


def placed_bar(cell, x, y, orient):
    x1, y1, x2, y2 = cell.bar
    if orient not in ("N", "FS", "FN", "S"):
        pytest.fail(f"orientation {orient} is not handled")
    if orient in ("FN", "S"):
        x1, x2 = cell.width - x2, cell.width - x1
    if orient in ("FS", "S"):
        y1, y2 = cell.height - y2, cell.height - y1
    return x + x1, y + y1, x + x2, y + y2


# CASE DEF
@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    x: int
    y: int
    orient: str


COMPONENT = re.compile(r"- (\S+) (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|S|FN|FS) ;")


def component_section(text):
    found = re.search(r"(?ms)^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS$", text)
    if found is None:
        pytest.fail("the case DEF has no COMPONENTS section")
    return found


def read_components(text):
    section = component_section(text)
    components = []
    for line in section[2].splitlines():
        match = COMPONENT.fullmatch(line.strip())
        if match is None:
            pytest.fail(f"unparsed component line: {line!r}")
        name, cell, x, y, orient = match.groups()
        components.append(Component(name, cell, int(x), int(y), orient))
    if len(components) != int(section[1]):
        pytest.fail(f"COMPONENTS says {section[1]}, the section holds {len(components)}")
    return components


def case_def(name, folder, order):
    """The case as written, or with its components listed the other way round."""
    path = CASES / f"{name}.def"
    if order == "listed":
        return path
    text = path.read_text()
    section = component_section(text)
    lines = section[2].splitlines(keepends=True)
    turned = text[:section.start(2)] + "".join(reversed(lines)) + text[section.end(2):]
    path = folder / f"{name}_{order}.def"
    path.write_text(turned)
    return path


def low_side(components, cells):
    found = []
    for component in components:
        if component.cell in cells:
            if cells[component.cell].bar is not None:
                found.append(component)
        elif not component.cell.startswith(KIT_PREFIX):
            pytest.fail(f"{component.name}: {component.cell} is neither ours nor the kit's")
    return found


def bars_by_pair(components, cells):
    """Union of the placed VDDL bars of each row pair, keyed by the pair's origin."""
    pairs = {}
    for component in low_side(components, cells):
        bar = placed_bar(cells[component.cell], component.x, component.y, component.orient)
        if component.y in pairs:
            x1, y1, x2, y2 = pairs[component.y]
            assert (bar[1], bar[3]) == (y1, y2), f"the case itself has unaligned bars at y = {component.y}"
            bar = (min(bar[0], x1), y1, max(bar[2], x2), y2)
        pairs[component.y] = bar
    return pairs


# SCRIPT RUN
@dataclass(frozen=True)
class Run:
    status: int
    log: str
    output: Path


def run_script(folder, case, connect=True, obstacles=(), extra_lefs=(), bare_net=False):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH; block/vddl.tcl cannot be run")
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set; the platform's LEFs cannot be found")
    platform = Path(flow) / "platforms" / "sky130hd" / "lef"
    lefs = [platform / "sky130_fd_sc_hd.tlef", platform / "sky130_fd_sc_hd_merged.lef",
            *OWN_LEFS, *extra_lefs]
    for path in [*lefs, case, SCRIPT]:
        if not path.is_file():
            pytest.fail(f"{path} is missing")

    output = folder / "vddl.def"
    lines = [f"read_lef {{{path}}}" for path in lefs]
    lines.append(f"read_def {{{case}}}")
    if connect:
        lines += ["add_global_connection -net VDDL -inst_pattern {.*} -pin_pattern {^VDDL$} -power",
                  "global_connect"]
    if bare_net:
        lines.append("odb::dbNet_create [ord::get_db_block] VDDL")
    if obstacles:
        boxes = " ".join("{" + " ".join(map(str, box)) + "}" for box in obstacles)
        lines += ["set block [ord::get_db_block]",
                  "set met4 [[[ord::get_db] getTech] findLayer met4]",
                  "set vss [odb::dbNet_create $block VSS]",
                  "$vss setSpecial",
                  "$vss setSigType GROUND",
                  "set swire [odb::dbSWire_create $vss ROUTED]",
                  f"foreach box {{{boxes}}} {{",
                  "    odb::dbSBox_create $swire $met4 {*}$box STRIPE",
                  "}"]
    lines += [f"if {{ [catch {{ source {{{SCRIPT}}} }} message] }} {{",
              '    puts "SCRIPT ERROR: $message"',
              f"    exit {REFUSED}",
              "}",
              f"write_def {{{output}}}"]
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")

    try:
        run = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", "run.tcl"], cwd=folder,
                             capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad did not finish {case.name} in {TIMEOUT} s")
    return Run(run.returncode, run.stdout + run.stderr, output)


def drawn(run):
    if run.status != 0 or not run.output.is_file():
        tail = "\n".join(run.log.splitlines()[-5:])
        pytest.fail(f"block/vddl.tcl failed with exit status {run.status}:\n{tail}")
    return run.output.read_text()


def refusal(run):
    messages = [line.removeprefix("SCRIPT ERROR: ") for line in run.log.splitlines()
                if line.startswith("SCRIPT ERROR: ")]
    assert run.status == REFUSED and len(messages) == 1, \
        f"expected one Tcl error from block/vddl.tcl, got exit status {run.status}:\n{run.log[-2000:]}"
    assert not run.output.exists()
    return messages[0]


# WRITTEN DEF
@dataclass(frozen=True)
class Layout:
    die: tuple
    met2: list
    met3: list
    met4: list
    vias: list              # (via, x, y)
    pin: tuple


def statements(text, section):
    found = re.search(rf"(?ms)^{section} \d+ ;\n(.*?)^END {section}$", text)
    if found is None:
        pytest.fail(f"the written DEF has no {section} section")
    return [" ".join(part.split()) for part in found[1].split(";") if part.strip()]


def only_vddl(parts, section):
    vddl = [part for part in parts if part.startswith("- VDDL ")]
    if len(vddl) != 1:
        pytest.fail(f"{section} holds {len(vddl)} statements for VDDL")
    return vddl[0]


SEGMENT = re.compile(r"(met[1-5]) (\d+) \+ SHAPE STRIPE((?: \( -?\d+ (?:-?\d+|\*) \))+)(?: (\w+))?")
PIN = re.compile(r"- VDDL \+ NET VDDL \+ DIRECTION INOUT \+ USE POWER \+ PORT \+ LAYER met4 "
                 r"\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) \+ FIXED \( (-?\d+) (-?\d+) \) N")


def segment_shape(segment):
    match = SEGMENT.fullmatch(segment)
    if match is None:
        pytest.fail(f"unparsed VDDL segment: {segment!r}")
    layer, width, points, via = match.groups()
    width = int(width)
    corners, previous = [], None
    for x, y in re.findall(r"\( (\S+) (\S+) \)", points):
        if y == "*":
            if previous is None:
                pytest.fail(f"a first point with * in {segment!r}")
            y = previous[1]
        previous = (int(x), int(y))
        corners.append(previous)

    if via:
        if len(corners) != 1:
            pytest.fail(f"via {via} at {len(corners)} points")
        return "via", (via, *corners[0])
    if len(corners) != 2 or width % 2:
        pytest.fail(f"not a two-point wire of even width: {segment!r}")
    (x1, y1), (x2, y2) = corners
    half = width // 2
    if y1 == y2:
        return layer, (min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    if x1 == x2:
        return layer, (x1 - half, min(y1, y2), x1 + half, max(y1, y2))
    pytest.fail(f"a diagonal wire: {segment!r}")


def read_layout(text):
    die = re.search(r"(?m)^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text)
    if die is None:
        pytest.fail("the written DEF has no DIEAREA")

    net = only_vddl(statements(text, "SPECIALNETS"), "SPECIALNETS")
    if " + ROUTED " not in net:
        pytest.fail("VDDL has no routing")
    head, routed = net.split(" + ROUTED ", 1)
    assert head == "- VDDL ( PIN VDDL ) ( * VDDL ) + USE POWER"
    shapes = {"met2": [], "met3": [], "met4": [], "via": []}
    for segment in routed.split(" NEW "):
        kind, shape = segment_shape(segment)
        if kind not in shapes:
            pytest.fail(f"VDDL has a wire on {kind}")
        shapes[kind].append(shape)

    pin = PIN.fullmatch(only_vddl(statements(text, "PINS"), "PINS"))
    if pin is None:
        pytest.fail("unparsed VDDL block pin")
    x1, y1, x2, y2, x, y = map(int, pin.groups())
    return Layout(tuple(map(int, die.groups())), sorted(shapes["met2"]), sorted(shapes["met3"]),
                  shapes["met4"], sorted(shapes["via"]), (x + x1, y + y1, x + x2, y + y2))


def strap_x(layout):
    assert len(layout.met4) == 1, f"VDDL has {len(layout.met4)} met4 shapes"
    x1, _, x2, _ = layout.met4[0]
    assert x2 - x1 == STRAP_WIDTH
    x = (x1 + x2) // 2
    assert (x - MET4_OFFSET) % MET4_PITCH == 0, f"strap at x = {x} is off the met4 tracks"
    return x


def expected_wires(bars, x):
    """The bars of each row pair, stretched over the strap as the script does."""
    return sorted((min(x1, x - LANDING), y1, max(x2, x + LANDING), y2)
                  for x1, y1, x2, y2 in bars.values())


def check_drawing(case, text, cells):
    """Wires, via stacks, strap and pin of a run that drew; returns the strap's x and the bars."""
    layout = read_layout(text)
    bars = bars_by_pair(read_components(case.read_text()), cells)
    x = strap_x(layout)

    assert layout.met2 == expected_wires(bars, x)
    centres = sorted((y1 + y2) // 2 for _, y1, _, y2 in bars.values())
    assert layout.vias == sorted([("M2M3_PR_R", x, y) for y in centres]
                                 + [("M3M4_PR", x, y) for y in centres])
    assert layout.met3 == [(x - LANDING, y - LANDING, x + LANDING, y + LANDING) for y in centres]

    bottom = layout.die[1]
    half = STRAP_WIDTH // 2
    assert layout.met4[0] == (x - half, bottom, x + half, centres[-1] + LANDING)
    assert layout.pin == (x - half, bottom, x + half, bottom + STRAP_WIDTH)
    return x, bars


# WIRES
@pytest.fixture(scope="module", params=["listed", "reversed"])
def pairs(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"pairs_{request.param}")
    case = case_def("pairs", folder, request.param)
    return case, drawn(run_script(folder, case))


def test_each_wire_lies_on_its_own_bar(pairs, cells):
    case, text = pairs
    components = {component.name: component for component in read_components(case.read_text())}
    assert [components[name].orient for name in ("low_0", "low_1", "low_2")] == ["N", "FS", "S"]

    _, bars = check_drawing(case, text, cells)
    wires = {y1: (y1, y2) for _, y1, _, y2 in read_layout(text).met2}
    for name in ("low_0", "low_1", "low_2"):
        component = components[name]
        bar = placed_bar(cells[component.cell], component.x, component.y, component.orient)
        assert wires.get(bar[1]) == (bar[1], bar[3]), f"no wire on the bar of {name}"

    # 3.45 um above the pair's origin upright, 1.99 um flipped
    assert {origin: (y1 + y2) // 2 - origin for origin, (_, y1, _, y2) in bars.items()} == \
        {0: 3450, 5440: 1990, 10880: 1990}


@pytest.fixture(scope="module")
def lone(tmp_path_factory):
    case = CASES / "alone.def"
    return case, drawn(run_script(tmp_path_factory.mktemp("alone"), case))


def test_lone_cell_wire_spans_its_bar(lone, cells):
    case, text = lone
    check_drawing(case, text, cells)
    (cell,) = low_side(read_components(case.read_text()), cells)
    bar = placed_bar(cells[cell.cell], cell.x, cell.y, cell.orient)
    assert read_layout(text).met2 == [bar]


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("name", ["abutted_two", "abutted_three"])
def test_abutted_cells_share_one_wire(name, order, tmp_path, cells):
    case = case_def(name, tmp_path, order)
    text = drawn(run_script(tmp_path, case))
    check_drawing(case, text, cells)

    row = sorted(low_side(read_components(case.read_text()), cells), key=lambda cell: cell.x)
    assert len({cell.y for cell in row}) == 1
    for left, right in zip(row, row[1:]):
        assert right.x == left.x + cells[left.cell].width, f"{left.name} and {right.name} do not abut"

    (wire,) = read_layout(text).met2
    first, last = row[0], row[-1]
    assert (wire[0], wire[2]) == (first.x, last.x + cells[last.cell].width)
    assert wire[2] - wire[0] == sum(cells[cell.cell].width for cell in row)


# STRAP AND PIN
def test_strap_runs_from_bottom_edge_to_highest_wire(pairs, cells):
    case, text = pairs
    layout = read_layout(text)
    x, bars = check_drawing(case, text, cells)

    # the lowest pair's first cell carries the strap when every track is free
    lowest = min(bars)
    first = min((cell for cell in low_side(read_components(case.read_text()), cells)
                 if cell.y == lowest), key=lambda cell: cell.x)
    half = STRAP_WIDTH // 2
    assert first.x <= x - half and x + half <= first.x + cells[first.cell].width

    _, bottom, _, top = layout.met4[0]
    assert bottom == layout.die[1]
    assert top >= max(y2 for _, _, _, y2 in bars.values())
    assert layout.pin[1] == bottom and (layout.pin[0], layout.pin[2]) == (x - half, x + half)
    for _, y1, _, y2 in bars.values():
        centre = (y1 + y2) // 2
        assert ("M2M3_PR_R", x, centre) in layout.vias
        assert ("M3M4_PR", x, centre) in layout.vias


@pytest.fixture(scope="module")
def lone_strap(lone, cells):
    case, text = lone
    x, _ = check_drawing(case, text, cells)
    return x


def die_of(case):
    return tuple(map(int, re.search(r"DIEAREA \( (\S+) (\S+) \) \( (\S+) (\S+) \)",
                                    case.read_text()).groups()))


def test_every_track_taken_fails(tmp_path):
    case = CASES / "alone.def"
    x1, y1, x2, y2 = die_of(case)
    half = MET4_WIDTH // 2
    stripes = [(track - half, y1, track + half, y2)
               for track in range(x1 + MET4_OFFSET, x2, MET4_PITCH)]
    message = refusal(run_script(tmp_path, case, obstacles=stripes))
    assert re.fullmatch(r"VDDL: no free met4 track near x = \d+\.\d{3} um for the strap", message)


# A VSS wire covers one side of the die up to a distance from the first choice
# of the strap. At the limit the last track of the search stays free; 5 nm
# further it is taken too, and the script must give up.
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("past", [0, 5])
def test_strap_search_ends_at_third_track(side, past, tmp_path, cells, lone_strap):
    case = CASES / "alone.def"
    x1, y1, x2, y2 = die_of(case)
    reach = SEARCH * MET4_PITCH - CLEARANCE + past
    if side == "left":
        obstacle, expected = (x1, y1, lone_strap + reach, y2), lone_strap + SEARCH * MET4_PITCH
    else:
        obstacle, expected = (lone_strap - reach, y1, x2, y2), lone_strap - SEARCH * MET4_PITCH
    run = run_script(tmp_path, case, obstacles=[obstacle])

    if past:
        assert re.fullmatch(rf"VDDL: no free met4 track near x = {lone_strap / 1000:.3f} um for the strap",
                            refusal(run))
    else:
        x, _ = check_drawing(case, drawn(run), cells)
        assert x == expected


def test_strap_stays_inside_the_die(tmp_path):
    text = (CASES / "alone.def").read_text()
    text = text.replace("    - tap_0 tap_dw + PLACED ( 0 5440 ) N ;\n", "")
    text = text.replace("COMPONENTS 3 ;", "COMPONENTS 2 ;")
    text = text.replace("low_0 inv_lv_x1 + PLACED ( 13800 5440 ) N", "low_0 inv_lv_x1 + PLACED ( 0 5440 ) N")
    case = tmp_path / "edge.def"
    case.write_text(text)
    x1, y1, x2, y2 = die_of(case)

    # Every track inside the die is blocked, and the one at x = -0.46 um stays free.
    obstacle = (CLEARANCE - MET4_OFFSET, y1, x2, y2)
    message = refusal(run_script(tmp_path, case, obstacles=[obstacle]))
    assert message == "VDDL: no free met4 track near x = 2.300 um for the strap"


# REFUSALS
@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_bars_that_do_not_line_up_fail(order, tmp_path, cells):
    case = case_def("mixed", tmp_path, order)
    orients = {cell.orient for cell in low_side(read_components(case.read_text()), cells)}
    assert orients == {"N", "FS"}
    message = refusal(run_script(tmp_path, case))
    assert re.fullmatch(r"VDDL: the VDDL bars of (low_0 and low_1|low_1 and low_0) do not line up "
                        r"in the row pair at y = 0.000 um", message)


def test_no_low_side_instance_fails(tmp_path, cells):
    case = CASES / "kit_only.def"
    assert not low_side(read_components(case.read_text()), cells)
    assert refusal(run_script(tmp_path, case)) == "VDDL: no instance has a VDDL pin"


def test_no_vddl_net_fails(tmp_path):
    message = refusal(run_script(tmp_path, CASES / "alone.def", connect=False))
    assert message.startswith("VDDL: no VDDL net")


def test_pins_off_the_vddl_net_fail(tmp_path):
    message = refusal(run_script(tmp_path, CASES / "alone.def", connect=False, bare_net=True))
    assert re.fullmatch(r"VDDL: \S+: pin VDDL is not on the VDDL net", message)


@pytest.mark.parametrize("name", ["garbled_split", "garbled_met1"])
def test_garbled_vddl_pin_fails(name, tmp_path):
    message = refusal(run_script(tmp_path, CASES / f"{name}.def", extra_lefs=[GARBLED_LEF]))
    assert message == "VDDL: low_0: VDDL is not a single met2 shape"


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="openroad is not on PATH"):
        run_script(tmp_path, CASES / "alone.def")


def test_missing_platform_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match="FLOW_HOME is not set"):
        run_script(tmp_path, CASES / "alone.def")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="sky130_fd_sc_hd.tlef is missing"):
        run_script(tmp_path, CASES / "alone.def")
