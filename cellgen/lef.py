ROUTING = ("li1", "met1", "met2")
USE = {"VPWR": "POWER", "VDDL": "POWER", "VGND": "GROUND"}
CLASS = {"tap_dw": "CORE WELLTAP"}


def _um(value):
    return f"{value / 1000:.3f}"


def _rect(box):
    return "RECT " + " ".join(_um(v) for v in box) + " ;"


def _layers(shapes):
    lines = []
    for layer in ROUTING:
        boxes = sorted(dict.fromkeys(s.box for s in shapes if s.layer == layer))
        if boxes:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(box)}" for box in boxes]
    return lines


def write(cell, template, order):
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {CLASS.get(cell.name, 'CORE')} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {cell.site} ;",
    ]
    if sorted(order) != sorted(cell.pin_directions):
        raise ValueError(f"{cell.name}: schematic ports {order} differ from the layout's "
                         f"pins {sorted(cell.pin_directions)}")
    for name in order:
        shapes = [s for s in cell.shapes if s.pin and s.net == name]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {cell.pin_directions[name]} ;",
                  f"    USE {USE.get(name, 'SIGNAL')} ;"]
        if name in USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"] + _layers(shapes) + ["    END", f"  END {name}"]
    obstructions = _layers([s for s in cell.shapes if not s.pin])
    if obstructions:
        lines += ["  OBS"] + [line[2:] for line in obstructions] + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
