import traceback
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

SHOWN_CELLS = 3


class RuleError(Exception):
    """A rule that cannot run, which gives ERROR."""


def crash(error):
    """Error text of an unexpected exception, with the file and line that raised it."""
    frame = traceback.extract_tb(error.__traceback__)[-1]
    return f"crash: {type(error).__name__}: {error} ({Path(frame.filename).name}:{frame.lineno})"


@dataclass(frozen=True)
class Finding:
    rule: str
    cells: tuple               # placement labels
    own: bool                  # a cell of an own library is among them
    layer: str
    x: float                   # um, in the row's coordinates
    y: float
    detail: str
    value: float | None = None # um, the figure that a worst or closest pick compares

    def line(self):
        cells = ", ".join(self.cells[:SHOWN_CELLS])
        if len(self.cells) > SHOWN_CELLS:
            cells += f" and {len(self.cells) - SHOWN_CELLS} more"
        return f"{self.rule}: {cells or 'no cell'}, {self.layer} at ({self.x:.3f}, {self.y:.3f}): " \
               f"{self.detail}"

    def as_dict(self):
        found = asdict(self)
        found["cells"] = list(self.cells)
        return found


def finding(row, rule, where, layer, detail, value=None, placements=None):
    """A finding at the centre of a box or point, on the placements there unless given."""
    box = db.Box(where, where) if isinstance(where, db.Point) else where
    if placements is None:
        placements = row.at(box)
    centre = box.center()
    return Finding(rule, tuple(p.label for p in placements), any(p.own for p in placements),
                   layer, centre.x / 1000, centre.y / 1000, detail, value)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def um(value):
    return f"{value / 1000:.3f}"


def um2(area):
    return f"{area / 1e6:.4f}"
