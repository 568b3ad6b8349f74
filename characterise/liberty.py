import math
import re
from pathlib import Path

from characterise import measure
from characterise.library import SUPPLIES

# UNITS
NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9

THRESHOLDS = measure.Thresholds()


class LibertyError(ValueError):
    pass


def lef_size(path, cell):
    """Width and height in um from the SIZE statement of one MACRO."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"no LEF {path} for {cell}") from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    found = macro and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1])
    if not found:
        raise LibertyError(f"{path} gives no SIZE for {cell}")
    return float(found[1]), float(found[2])


def lef_area(path, cell):
    """Width times height of a cell's LEF, in um2."""
    width, height = lef_size(path, cell)
    return round(width * height, 6)


def _number(value):
    if not math.isfinite(value):
        raise LibertyError(f"non-finite figure {value}")
    return f"{value:.7g}"


def _row(values, scale):
    return ", ".join(_number(value * scale) for value in values)


def _table(kind, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{"]
    body = [f"\"{_row(row, scale)}\"" for row in rows]
    joiner = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({joiner.join(body)});")
    lines.append(f"{pad}}}")
    return lines


def worst_side(arcs):
    """Per table point, the side state of the largest delay. arcs share input, output and edge."""
    if not arcs:
        raise LibertyError("no arc to pick from")
    shape = (len(arcs[0]["delay"]), len(arcs[0]["delay"][0]))
    for arc in arcs:
        if (len(arc["delay"]), len(arc["delay"][0])) != shape:
            raise LibertyError("side states with tables of different sizes")
    picked = {name: [[None] * shape[1] for _ in range(shape[0])] for name in ("delay", "slew", "energy")}
    for row in range(shape[0]):
        for column in range(shape[1]):
            chosen = measure.worst(arcs, key=lambda arc: arc["delay"][row][column])
            for name in picked:
                picked[name][row][column] = chosen[name][row][column]
    return picked


def _group(arcs):
    grouped = {}
    for arc in arcs:
        grouped.setdefault((arc["input"], arc["output"], arc["input_edge"]), []).append(arc)
    return grouped


def _sense(cell, pin, output):
    senses = {arc[4] == arc[3] for arc in cell.arcs() if arc[0] == pin and arc[1] == output}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def _when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in sorted(state.items()))


def write(path, corner, cells, results, areas):
    """One Liberty library for one corner. results maps each non-physical cell to its session result."""
    name = corner.library_name
    condition = name.removeprefix("dual_")
    lines = [
        f"library (\"{name}\") {{",
        "  delay_model : \"table_lookup\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  leakage_power_unit : \"1nW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  capacitive_load_unit (1, \"pf\");",
        "  nom_process : 1;",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  nom_voltage : {_number(corner.vpwr)};",
        f"  operating_conditions (\"{condition}\") {{",
        "    process : 1;",
        f"    temperature : {_number(corner.temp)};",
        f"    voltage : {_number(corner.vpwr)};",
        "  }",
        f"  default_operating_conditions : \"{condition}\";",
    ]
    for supply in SUPPLIES:
        lines.append(f"  voltage_map (\"{supply}\", {_number(corner.volts(supply))});")
    lines += [
        f"  input_threshold_pct_rise : {_number(THRESHOLDS.delay_pct)};",
        f"  input_threshold_pct_fall : {_number(THRESHOLDS.delay_pct)};",
        f"  output_threshold_pct_rise : {_number(THRESHOLDS.delay_pct)};",
        f"  output_threshold_pct_fall : {_number(THRESHOLDS.delay_pct)};",
        f"  slew_lower_threshold_pct_rise : {_number(THRESHOLDS.slew_lower_pct)};",
        f"  slew_lower_threshold_pct_fall : {_number(THRESHOLDS.slew_lower_pct)};",
        f"  slew_upper_threshold_pct_rise : {_number(THRESHOLDS.slew_upper_pct)};",
        f"  slew_upper_threshold_pct_fall : {_number(THRESHOLDS.slew_upper_pct)};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {_number(max_transition(cells))};",
    ]

    # TEMPLATES
    shapes = {}
    for cell in cells.values():
        if cell.physical:
            continue
        key = (cell.slews_ns, cell.loads_ff)
        if key not in shapes:
            shapes[key] = f"{cell.name}_{len(cell.slews_ns)}x{len(cell.loads_ff)}"
            index_1 = ", ".join(_number(value) for value in cell.slews_ns)
            index_2 = ", ".join(_number(value * 1e-15 * PF) for value in cell.loads_ff)
            for group, first, second in (("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                                         ("power_lut_template", "input_transition_time",
                                          "total_output_net_capacitance")):
                lines += [
                    f"  {group} (\"{shapes[key]}\") {{",
                    f"    variable_1 : {first};",
                    f"    variable_2 : {second};",
                    f"    index_1 (\"{index_1}\");",
                    f"    index_2 (\"{index_2}\");",
                    "  }",
                ]

    for cell in cells.values():
        lines += _cell(cell, corner, results.get(cell.name), areas[cell.name], shapes)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def max_transition(cells):
    """The least of the cells' largest slew indexes, in ns.

    STA applies the default to every pin without its own max_transition, the
    outputs among them, so no net may be slower than the shortest table reaches.
    """
    ends = [cell.slews_ns[-1] for cell in cells.values() if not cell.physical]
    if not ends:
        raise LibertyError("no cell with timing tables to take default_max_transition from")
    return min(ends)


def pg_type(supply, related):
    """VGND is the ground. A supply that no signal pin relates to only biases the frame wells."""
    if supply == "VGND":
        return "primary_ground"
    return "primary_power" if supply in related else "nwell"


def shift_type(cell):
    """LH for a cell whose inputs are on VDDL and outputs on VPWR, HL for the reverse, else None.

    An isolation cell is declared as such alone, whatever the levels of its pins.
    """
    if cell.isolation_enable:
        return None
    inputs = {cell.pins[pin] for pin in cell.inputs}
    outputs = {cell.pins[pin] for pin in cell.outputs}
    if inputs == outputs:
        return None
    if len(inputs) > 1 or len(outputs) > 1:
        raise LibertyError(f"{cell.name} mixes supplies among its inputs or among its outputs")
    return "LH" if (inputs, outputs) == ({"VDDL"}, {"VPWR"}) else "HL"


def _isolation_lines(cell, pin):
    if not cell.isolation_enable:
        return []
    if pin == cell.isolation_enable:
        return ["      isolation_cell_enable_pin : true;"]
    return [f"      input_signal_level : \"{cell.pins[pin]}\";", "      isolation_cell_data_pin : true;"]


def _pg_pins(supplies, related):
    lines = []
    for supply in supplies:
        kind = pg_type(supply, related)
        lines += [f"    pg_pin (\"{supply}\") {{", f"      voltage_name : \"{supply}\";",
                  f"      pg_type : \"{kind}\";"]
        if kind == "nwell":
            lines.append("      physical_connection : \"device_layer\";")
        lines.append("    }")
    return lines


def _cell(cell, corner, result, area, shapes):
    lines = [f"  cell (\"{cell.name}\") {{", f"    area : {_number(area)};"]
    if cell.physical:
        return lines + ["    dont_touch : true;", "    dont_use : true;",
                        *_pg_pins(["VPWR", "VGND"], {"VPWR"}), "  }"]
    if result is None:
        raise LibertyError(f"no characterisation result for {cell.name} at {corner.name}")
    if result["corner"] != corner.name or result["cell"] != cell.name:
        raise LibertyError(f"the result for {cell.name} at {corner.name} is of {result['cell']} at {result['corner']}")
    if tuple(result["slews_ns"]) != cell.slews_ns or tuple(result["loads_ff"]) != cell.loads_ff:
        raise LibertyError(f"the result for {cell.name} at {corner.name} has other index points")
    template = shapes[(cell.slews_ns, cell.loads_ff)]
    shift = shift_type(cell)
    if shift:
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {shift};"]
    if cell.isolation_enable:
        lines.append("    is_isolation_cell : true;")
    lines += _pg_pins(SUPPLIES, set(cell.pins.values()))

    # LEAKAGE
    states = result["leakage"]
    if len(states) != len(cell.states()):
        raise LibertyError(f"{cell.name} has {len(states)} leakage states, expected {len(cell.states())}")
    totals = []
    for entry in states:
        total = sum(entry["power"].values())
        totals.append(total)
        lines += ["    leakage_power () {", f"      when : \"{_when(entry['state'])}\";",
                  f"      value : {_number(total * NW)};", "    }"]
    lines.append(f"    cell_leakage_power : {_number(sum(totals) / len(totals) * NW)};")

    # INPUTS
    arcs = result["arcs"]
    middle = (len(cell.slews_ns) // 2, len(cell.loads_ff) // 2)
    for pin in cell.inputs:
        edges = {}
        for arc in arcs:
            if arc["input"] == pin:
                edges.setdefault(arc["input_edge"], []).append(arc["capacitance"][middle[0]][middle[1]])
        if set(edges) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name} pin {pin} lacks a rising or falling capacitance")
        rise, fall = max(edges["rise"]), max(edges["fall"])
        lines += [
            f"    pin (\"{pin}\") {{",
            "      direction : input;",
            f"      related_power_pin : \"{cell.pins[pin]}\";",
            "      related_ground_pin : \"VGND\";",
            *([f"      input_signal_level : \"{cell.pins[pin]}\";", "      level_shifter_data_pin : true;"]
              if shift else []),
            *_isolation_lines(cell, pin),
            f"      capacitance : {_number(measure.worst([rise, fall]) * PF)};",
            f"      rise_capacitance : {_number(rise * PF)};",
            f"      fall_capacitance : {_number(fall * PF)};",
            f"      max_transition : {_number(cell.slews_ns[-1])};",
            "    }",
        ]

    # OUTPUTS
    grouped = _group(arcs)
    for output, function in cell.outputs.items():
        lines += [
            f"    pin (\"{output}\") {{",
            "      direction : output;",
            f"      function : \"{function}\";",
            f"      related_power_pin : \"{cell.pins[output]}\";",
            "      related_ground_pin : \"VGND\";",
            f"      max_capacitance : {_number(cell.loads_ff[-1] * 1e-15 * PF)};",
        ]
        for pin in cell.inputs:
            tables = {}
            for edge in ("rise", "fall"):
                group = grouped.get((pin, output, edge))
                if group:
                    tables[group[0]["output_edge"]] = worst_side(group)
            if not tables:
                continue
            if set(tables) != {"rise", "fall"}:
                raise LibertyError(f"{cell.name} {pin} to {output} switches {output} one way only")
            lines += ["      timing () {", f"        related_pin : \"{pin}\";",
                      f"        timing_sense : {_sense(cell, pin, output)};", "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                lines += _table(f"cell_{edge}", template, tables[edge]["delay"], NS, 8)
                lines += _table(f"{edge}_transition", template, tables[edge]["slew"], NS, 8)
            lines.append("      }")
            lines += ["      internal_power () {", f"        related_pin : \"{pin}\";",
                      f"        related_pg_pin : \"{cell.pins[output]}\";"]
            for edge in ("rise", "fall"):
                lines += _table(f"{edge}_power", template, tables[edge]["energy"], PJ, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines
