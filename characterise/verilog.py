import math
from pathlib import Path

from liberty.parser import parse_liberty

from characterise.library import SUPPLIES


class VerilogError(ValueError):
    pass


def _read(path):
    try:
        return parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise VerilogError(f"no Liberty {path}") from None
    except Exception as error:
        raise VerilogError(f"{path} does not parse: {error}") from None


def _group(parent, kind, name=None):
    for group in parent.groups:
        if group.group_name == kind and (name is None or (group.args and str(group.args[0]).strip('"') == name)):
            return group
    return None


def _floats(text):
    return [float(word) for word in str(text).strip('"').replace(",", " ").split()]


def table_entry(liberty_path, cell, pin, related, kind):
    """(value in ns, slew in ns, load in pF, row, column) of the middle entry of one timing table."""
    library = _read(liberty_path)
    found = _group(library, "cell", cell)
    if found is None:
        raise VerilogError(f"{liberty_path} holds no cell {cell}")
    output = _group(found, "pin", pin)
    if output is None:
        raise VerilogError(f"{cell} has no pin {pin} in {liberty_path}")
    for timing in output.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != related:
            continue
        table = _group(timing, kind)
        if table is None:
            raise VerilogError(f"{cell} {related} to {pin} has no {kind} table")
        template = _group(library, "lu_table_template", str(table.args[0]).strip('"'))
        if template is None:
            raise VerilogError(f"{cell} {related} to {pin}: no template {table.args[0]}")
        slews = _floats(template["index_1"][0] if isinstance(template["index_1"], list) else template["index_1"])
        loads = _floats(template["index_2"][0] if isinstance(template["index_2"], list) else template["index_2"])
        values = table.get_array("values")
        row, column = len(slews) // 2, len(loads) // 2
        if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
            raise VerilogError(f"{cell} {related} to {pin} {kind}: table is not {len(slews)} by {len(loads)}")
        value = float(values[row][column])
        if not math.isfinite(value) or value <= 0:
            raise VerilogError(f"{cell} {related} to {pin} {kind}: entry {value} is not a positive delay")
        return value, slews[row], loads[column], row, column
    raise VerilogError(f"{cell} has no timing from {related} to {pin}")


def _expression(function):
    return function.replace("!", "~")


def write(path, cell, liberty_path, corner):
    about = cell.about or cell.name
    source = f" with delays from the {corner.name} Liberty" if cell.outputs else ""
    lines = [f"// {about}, written by python3 -m characterise{source}.",
             "`timescale 1ns / 1ps", "", f"module {cell.name} ("]
    supplies = ["VPWR", "VGND"] if cell.physical else list(SUPPLIES)
    ports = [f"    inout {supply}" for supply in supplies]
    signals = [f"    {'output' if pin in cell.outputs else 'input'} {pin}" for pin in cell.pins]
    lines.append("`ifdef USE_POWER_PINS")
    lines.append(",\n".join(ports) + ("," if signals else ""))
    lines.append("`endif")
    if signals:
        lines.append(",\n".join(signals))
    lines += [");", ""]

    for output, function in cell.outputs.items():
        lines.append(f"    assign {output} = {_expression(function)};")
    if cell.outputs:
        lines += ["", "    specify"]
        for output in cell.outputs:
            for pin in cell.inputs:
                if pin not in function_pins(cell.outputs[output]):
                    continue
                rise = table_entry(liberty_path, cell.name, output, pin, "cell_rise")
                fall = table_entry(liberty_path, cell.name, output, pin, "cell_fall")
                lines.append(f"        // cell_rise and cell_fall [{rise[3]}][{rise[4]}], "
                             f"at {rise[1]:g} ns input slew and {rise[2]:g} pF load")
                lines.append(f"        ({pin} => {output}) = ({rise[0]:g}, {fall[0]:g});")
        lines.append("    endspecify")
        lines.append("")
    lines.append("endmodule")
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def function_pins(function):
    text = function
    for symbol in "!&|()":
        text = text.replace(symbol, " ")
    return set(text.split())
