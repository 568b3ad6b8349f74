import re
from dataclasses import dataclass, field
from pathlib import Path

ORIENTATIONS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
CELL_ORIENTATIONS = ("N", "FN", "S", "FS")
STATUSES = ("PLACED", "FIXED", "FIRM", "COVER")
SOURCES = ("NETLIST", "DIST", "USER", "TIMING", "TEST")
USES = ("SIGNAL", "POWER", "GROUND", "CLOCK", "TIEOFF", "ANALOG", "SCAN", "RESET")
WIRES = ("ROUTED", "FIXED", "COVER", "NOSHIELD")

SIMPLE = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY", "TRACKS",
          "GCELLGRID", "HISTORY", "COMPONENTMASKSHIFT")
SKIPPED = ("VIAS", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES", "BLOCKAGES",
           "SLOTS", "FILLS", "SPECIALNETS", "SCANCHAINS", "GROUPS", "STYLES")
CLOSED = {"PROPERTYDEFINITIONS": "END PROPERTYDEFINITIONS", "BEGINEXT": "ENDEXT"}

TOKEN = re.compile(r'"[^"\n]*"|[^\s"]+|"')
INTEGER = re.compile(r"-?\d+")


class DefError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int                      # nm
    y: int
    orient: str
    count: int
    step: int                   # nm
    line: int


@dataclass(frozen=True)
class Component:
    name: str
    cell: str
    status: str
    x: int                      # nm, lower left of the placed footprint
    y: int
    orient: str
    line: int


@dataclass
class Design:
    path: Path
    name: str = None
    units: int = None           # database units per micron
    die: list = None            # corner points, nm
    rows: list = field(default_factory=list)
    components: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)   # net: [(component, pin), ...], block pins left out


# TOKENS
def tokens(text):
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            word = match.group()
            if word.startswith("#"):
                break
            if word == '"':
                raise DefError(f"line {number}: unclosed quote")
            yield word, number


# READER
# Our own reader rather than odb's. odb takes a COMPONENTS or NETS count that
# disagrees with the entries that follow without a word, needs the LEF of every
# master loaded before it reads a placement, and aborts the whole process on a
# syntax error. Only rows, placements and connections are needed here, and any
# statement of those sections that does not parse fails the read. The other
# sections are passed over by their structure, with their entries counted.
class Reader:
    def __init__(self, path, text):
        self.path = path
        try:
            self.words = list(tokens(text))
        except DefError as error:
            raise DefError(f"{path}: {error}") from None
        self.position = 0
        self.design = Design(path)
        self.components = set()

    def where(self, line):
        return f"{self.path}:{line}"

    def next(self, inside):
        if self.position == len(self.words):
            raise DefError(f"{self.path}: the DEF ends inside {inside}")
        word = self.words[self.position]
        self.position += 1
        return word

    def statement(self, inside):
        """Words with their lines up to the closing ';'."""
        found = []
        while True:
            word, line = self.next(inside)
            if word == ";":
                return found
            found.append((word, line))

    def nm(self, word, line):
        if not INTEGER.fullmatch(word):
            raise DefError(f"{self.where(line)}: '{word}' is not a whole number of database units")
        if self.design.units is None:
            raise DefError(f"{self.where(line)}: a coordinate before UNITS")
        value, remainder = divmod(int(word) * 1000, self.design.units)
        if remainder:
            raise DefError(f"{self.where(line)}: {word} is not a whole nanometre at "
                           f"{self.design.units} units per micron")
        return value

    # DESIGN
    def read(self):
        seen = set()
        while True:
            word, line = self.next("the design")
            if word == "END":
                closing, line = self.next("END DESIGN")
                if closing != "DESIGN":
                    raise DefError(f"{self.where(line)}: END {closing} outside its section")
                break
            if word in seen and word not in ("ROW", "TRACKS", "GCELLGRID", "HISTORY"):
                raise DefError(f"{self.where(line)}: a second {word}")
            seen.add(word)
            if word == "UNITS":
                self.units(line)
            elif word == "DIEAREA":
                self.die(line)
            elif word == "ROW":
                self.row(line)
            elif word == "COMPONENTS":
                self.section(word, line, self.component)
            elif word == "NETS":
                self.section(word, line, self.net)
            elif word in SKIPPED:
                self.section(word, line, None)
            elif word in CLOSED:
                self.closed(word)
            elif word in SIMPLE:
                words = self.statement(word)
                if word == "DESIGN":
                    if len(words) != 1:
                        raise DefError(f"{self.where(line)}: garbled DESIGN statement")
                    self.design.name = words[0][0]
            else:
                raise DefError(f"{self.where(line)}: unknown statement {word}")
        if self.position != len(self.words):
            word, line = self.words[self.position]
            raise DefError(f"{self.where(line)}: '{word}' after END DESIGN")

        for needed in ("UNITS", "DIEAREA", "ROW", "COMPONENTS", "NETS"):
            if needed not in seen:
                raise DefError(f"{self.path}: the DEF has no {needed}")
        for net, pins in self.design.nets.items():
            for component, pin in pins:
                if component not in self.components:
                    raise DefError(f"{self.path}: net {net} connects ( {component} {pin} ), "
                                   f"and COMPONENTS holds no {component}")
        return self.design

    def units(self, line):
        words = [word for word, _ in self.statement("UNITS")]
        if len(words) != 3 or words[:2] != ["DISTANCE", "MICRONS"] \
                or not words[2].isdigit() or int(words[2]) == 0:
            raise DefError(f"{self.where(line)}: garbled UNITS statement '{' '.join(words)}'")
        self.design.units = int(words[2])

    def points(self, words, line, inside):
        """( x y ) pairs in nm."""
        found = []
        for start in range(0, len(words), 4):
            group = [word for word, _ in words[start:start + 4]]
            if len(group) != 4 or group[0] != "(" or group[3] != ")":
                raise DefError(f"{self.where(line)}: garbled point in {inside}: "
                               f"'{' '.join(group)}'")
            found.append((self.nm(group[1], line), self.nm(group[2], line)))
        return found

    def die(self, line):
        corners = self.points(self.statement("DIEAREA"), line, "DIEAREA")
        if len(corners) == 2:
            (x0, y0), (x1, y1) = corners
            corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
        if len(corners) < 3:
            raise DefError(f"{self.where(line)}: DIEAREA needs two corners or a polygon")
        self.design.die = corners

    # ROWS
    def row(self, line):
        words = [word for word, _ in self.statement("ROW")]
        garbled = DefError(f"{self.where(line)}: garbled ROW statement '{' '.join(words)}'")
        if len(words) < 5 or words[4] not in ORIENTATIONS:
            raise garbled
        name, site = words[0], words[1]
        x, y = self.nm(words[2], line), self.nm(words[3], line)
        count, step, rest = 1, 0, words[5:]
        if rest[:1] == ["DO"]:
            if len(rest) < 4 or rest[2] != "BY" or not rest[1].isdigit() or not rest[3].isdigit():
                raise garbled
            if int(rest[3]) != 1:
                raise DefError(f"{self.where(line)}: ROW {name} is {rest[3]} sites high, and only "
                               f"rows one site high are read")
            count, rest = int(rest[1]), rest[4:]
            if rest[:1] == ["STEP"]:
                if len(rest) < 3:
                    raise garbled
                step, rise = self.nm(rest[1], line), self.nm(rest[2], line)
                if rise != 0:
                    raise DefError(f"{self.where(line)}: ROW {name} steps {rest[2]} in y")
                rest = rest[3:]
        while rest:
            if rest[:2] != ["+", "PROPERTY"] or len(rest) < 4:
                raise garbled
            rest = rest[4:]
        self.design.rows.append(Row(name, site, x, y, words[4], count, step, line))

    # SECTIONS
    def section(self, keyword, line, parse):
        declared = self.statement(keyword)
        if len(declared) != 1 or not declared[0][0].isdigit():
            raise DefError(f"{self.where(line)}: garbled {keyword} count")
        count = 0
        while True:
            word, entry_line = self.next(keyword)
            if word == "END":
                closing, end_line = self.next(keyword)
                if closing != keyword:
                    raise DefError(f"{self.where(end_line)}: END {closing} inside {keyword}")
                break
            if word != "-":
                raise DefError(f"{self.where(entry_line)}: '{word}' where an entry of {keyword} "
                               f"starts with '-'")
            body = self.statement(f"{keyword} entry")
            if parse:
                parse(body, entry_line)
            count += 1
        if count != int(declared[0][0]):
            raise DefError(f"{self.where(line)}: {keyword} {declared[0][0]} holds "
                           f"{count} {'entry' if count == 1 else 'entries'}")

    def closed(self, keyword):
        """A block passed over up to its closing words."""
        ending = CLOSED[keyword].split()
        while True:
            word, _ = self.next(keyword)
            following = self.words[self.position:self.position + len(ending) - 1]
            if word == ending[0] and [word for word, _ in following] == ending[1:]:
                self.position += len(ending) - 1
                return

    @staticmethod
    def options(words):
        """Words after the first '+', split into groups at each '+'."""
        groups = []
        for word, line in words:
            if word == "+":
                groups.append([])
            else:
                groups[-1].append((word, line))
        return groups

    # COMPONENTS
    def component(self, body, line):
        words = [word for word, _ in body]
        if len(words) < 2 or "+" in words[:2] or (len(words) > 2 and words[2] != "+"):
            raise DefError(f"{self.where(line)}: garbled component '- {' '.join(words)}'")
        name, cell = words[:2]
        if name in self.components:
            raise DefError(f"{self.where(line)}: component {name} is given twice")
        location = None
        for group in self.options(body[2:]):
            option = [word for word, _ in group]
            keyword = option[0] if option else ""
            if keyword in STATUSES:
                if location is not None:
                    raise DefError(f"{self.where(line)}: component {name} is placed twice")
                if len(option) != 6 or option[1] != "(" or option[4] != ")" \
                        or option[5] not in ORIENTATIONS:
                    raise DefError(f"{self.where(line)}: garbled location of component {name}: "
                                   f"'+ {' '.join(option)}'")
                if option[5] not in CELL_ORIENTATIONS:
                    raise DefError(f"{self.where(line)}: component {name} is placed {option[5]}, "
                                   f"where a row cell takes {', '.join(CELL_ORIENTATIONS)}")
                location = (keyword, self.nm(option[2], line), self.nm(option[3], line), option[5])
            elif keyword == "UNPLACED":
                raise DefError(f"{self.where(line)}: component {name} is not placed")
            elif keyword == "SOURCE" and len(option) == 2 and option[1] in SOURCES:
                continue
            elif keyword == "WEIGHT" and len(option) == 2 and option[1].isdigit():
                continue
            else:
                raise DefError(f"{self.where(line)}: garbled option of component {name}: "
                               f"'+ {' '.join(option)}'")
        if location is None:
            raise DefError(f"{self.where(line)}: component {name} has no location")
        self.components.add(name)
        self.design.components.append(Component(name, cell, *location, line))

    # NETS
    def net(self, body, line):
        words = [word for word, _ in body]
        if not words or words[0] in ("(", ")", "+"):
            raise DefError(f"{self.where(line)}: garbled net '- {' '.join(words)}'")
        name = words[0]
        if name in self.design.nets:
            raise DefError(f"{self.where(line)}: net {name} is given twice")
        pins, position = [], 1
        while position < len(words) and words[position] == "(":
            group = words[position:position + 4]
            if len(group) != 4 or group[3] != ")" or "(" in group[1:3] or ")" in group[1:3]:
                raise DefError(f"{self.where(line)}: garbled connection of net {name}: "
                               f"'{' '.join(words[position:position + 4])}'")
            if group[1] == "*":
                raise DefError(f"{self.where(line)}: net {name} connects every component "
                               f"( * {group[2]} ), which is read only in SPECIALNETS")
            if group[1] != "PIN":
                if (group[1], group[2]) in pins:
                    raise DefError(f"{self.where(line)}: net {name} connects ( {group[1]} "
                                   f"{group[2]} ) twice")
                pins.append((group[1], group[2]))
            position += 4
        if position < len(words) and words[position] != "+":
            raise DefError(f"{self.where(line)}: garbled net {name} at '{words[position]}'")
        for group in self.options(body[position:]):
            option = [word for word, _ in group]
            keyword = option[0] if option else ""
            if keyword == "USE" and len(option) == 2 and option[1] in USES:
                continue
            if keyword == "SOURCE" and len(option) == 2 and option[1] in SOURCES:
                continue
            if keyword == "WEIGHT" and len(option) == 2 and option[1].isdigit():
                continue
            if keyword == "NONDEFAULTRULE" and len(option) == 2:
                continue
            if keyword in WIRES:
                self.wire(name, group[1:], line)
                continue
            raise DefError(f"{self.where(line)}: garbled option of net {name}: "
                           f"'+ {' '.join(option)}'")
        self.design.nets[name] = pins

    def wire(self, net, words, line):
        """Routed wires are not read, but every point of them must parse."""
        position = 0
        while position < len(words):
            word, at = words[position]
            if word == ")":
                raise DefError(f"{self.where(at)}: stray ')' in the wires of net {net}")
            if word != "(":
                position += 1
                continue
            closing = next((index for index in range(position + 1, len(words))
                            if words[index][0] in ("(", ")")), None)
            if closing is None or words[closing][0] != ")":
                raise DefError(f"{self.where(at)}: unclosed point in the wires of net {net}")
            values = [value for value, _ in words[position + 1:closing]]
            if not 2 <= len(values) <= 4 or not all(value == "*" or INTEGER.fullmatch(value)
                                                    for value in values):
                raise DefError(f"{self.where(at)}: garbled point ( {' '.join(values)} ) in the "
                               f"wires of net {net}")
            position = closing + 1


def read(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except OSError as error:
        raise DefError(f"{path}: cannot read the DEF ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DefError(f"{path}: the DEF is not ASCII (byte {error.start})") from None
    return Reader(path, text).read()
