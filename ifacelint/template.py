import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "template" / "sky130_dual.toml"

REQUIRED = {
    "grid": ["manufacturing"],
    "site": ["unithd", "unithddbl"],
    "rails": ["layer", "width", "li1_width", "mcon_pitch", "single", "double"],
    "tracks": ["li1_x_offset", "li1_x_pitch", "met1_y_offset", "met1_y_pitch",
               "met2_y_offset", "met2_y_pitch"],
    "pins": ["layer", "width", "end_offset", "edge_keepout"],
    "boundary": ["layer"],
    "vddl": ["layer", "track", "width"],
    "nwell": ["single_band", "double_band", "overhang", "spacing", "min_width", "body_pins"],
    "implants": ["ptap_band", "ntap_band"],
    "edges": ["band", "keepout"],
    "frame": ["tap_edge", "tap_width", "tap_well_enclosure", "ntap_band", "island_band"],
    "devices": ["low_side", "high_side", "length", "nfet_min_w", "spec_nfet_min_w"],
    "layers": [],
    "drawing": [],
    "threshold": ["layers", "width", "space", "area"],
    "lef": ["symmetry", "classes", "metals"],
    "areas": [],
    "pinaccess": ["conflicts", "seed", "cores"],
    "taps": ["distance"],
}

# SPECIFICATION LIMITS
SPEC_NFET_MIN_W = 0.36


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    data: dict
    path: Path

    def __getitem__(self, key):
        return self.data[key]

    @property
    def grid(self):
        return self.data["grid"]["manufacturing"]

    def site(self, name):
        return self.data["site"][name]

    def layer(self, name):
        try:
            number, datatype = self.data["layers"][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no layer '{name}' in [layers]") from None
        return number, datatype

    def rule(self, name):
        try:
            return self.data["drawing"][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no rule '{name}' in [drawing]") from None

    def area(self, name):
        try:
            return self.data["areas"][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no area '{name}' in [areas]") from None

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    # TRACKS
    def li1_x(self, index):
        tracks = self.data["tracks"]
        return self.snap(tracks["li1_x_offset"] + index * tracks["li1_x_pitch"])

    def met1_y(self, index):
        tracks = self.data["tracks"]
        return self.snap(tracks["met1_y_offset"] + index * tracks["met1_y_pitch"])

    def met2_y(self, index):
        tracks = self.data["tracks"]
        return self.snap(tracks["met2_y_offset"] + index * tracks["met2_y_pitch"])

    @property
    def vddl_y(self):
        return self.met2_y(self.data["vddl"]["track"])

    # DERIVED FRAME
    @property
    def frame_well_edge(self):
        frame = self.data["frame"]
        return self.snap(frame["tap_edge"] + frame["tap_width"] + frame["tap_well_enclosure"])

    # JUNCTION LIMITS
    @property
    def junction_limits(self):
        """Width and space in um, and area in um2 or None, of each well and implant layer."""
        nwell, drawing, threshold = self.data["nwell"], self.data["drawing"], self.data["threshold"]
        limits = {"nwell": (nwell["min_width"], nwell["spacing"], None)}
        for name in ("nsdm", "psdm"):
            limits[name] = (drawing["implant_width"], drawing["implant_space"], self.area(name))
        for name in threshold["layers"]:
            limits[name] = (threshold["width"], threshold["space"], threshold["area"])
        return limits

    @property
    def island_margin(self):
        return self.snap(self.frame_well_edge + self.data["nwell"]["spacing"])


def steps_of(value, grid):
    return round(value / grid)


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _lengths(section, prefix=""):
    for key, value in section.items():
        name = f"{prefix}{key}"
        if isinstance(value, bool):
            continue
        if isinstance(value, (int, float)):
            yield name, value
        elif isinstance(value, list) and all(isinstance(v, (int, float)) for v in value):
            for i, v in enumerate(value):
                yield f"{name}[{i}]", v
        elif isinstance(value, dict):
            yield from _lengths(value, f"{name}.")


def _check(data, path):
    for section, keys in REQUIRED.items():
        if section not in data:
            raise TemplateError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in data[section]:
                raise TemplateError(f"{path}: [{section}] has no '{key}'")

    grid = data["grid"]["manufacturing"]
    if not isinstance(grid, (int, float)) or not grid > 0:
        raise TemplateError(f"{path}: manufacturing grid must be a positive number")

    # LENGTHS ON GRID
    for section in ("site", "rails", "tracks", "pins", "vddl", "nwell", "implants", "edges",
                    "frame", "drawing", "threshold"):
        for name, value in _lengths(data[section], f"{section}."):
            if name in ("vddl.track",):
                continue
            if not math.isfinite(value) or value < 0:
                raise TemplateError(f"{path}: {name} = {value} is not a non-negative length")
            if not _on_grid(value, grid):
                raise TemplateError(f"{path}: {name} = {value} is off the {grid} um grid")
    for name, value in _lengths(data["areas"], "areas."):
        if not math.isfinite(value) or value <= 0:
            raise TemplateError(f"{path}: {name} = {value} is not a positive area")
    devices = data["devices"]
    for key in ("length", "nfet_min_w", "spec_nfet_min_w"):
        if not _on_grid(devices[key], grid):
            raise TemplateError(f"{path}: devices.{key} = {devices[key]} is off the {grid} um grid")

    # SOLVER COUNTS
    # A conflict limit of 0 leaves a verdict only to presolve
    for key, least in (("conflicts", 0), ("seed", 0), ("cores", 1)):
        value = data["pinaccess"][key]
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise TemplateError(f"{path}: pinaccess.{key} = {value!r} is not a whole count "
                                f"of at least {least}")

    # TAP DISTANCE
    distance = data["taps"]["distance"]
    if isinstance(distance, bool) or not isinstance(distance, (int, float)) \
            or not math.isfinite(distance) or distance <= 0 or not _on_grid(distance, grid):
        raise TemplateError(f"{path}: taps.distance = {distance!r} is not a positive length on "
                            f"the {grid} um grid")

    # THRESHOLD LAYERS
    for name in data["threshold"]["layers"]:
        if name not in data["layers"]:
            raise TemplateError(f"{path}: threshold layer '{name}' is not in [layers]")

    # VGND EDGES
    # A band must be as wide as its layer and a keep-out half the layer's spacing
    limits = Template(data, path).junction_limits
    edges = data["edges"]
    if set(edges["band"]) & set(edges["keepout"]):
        raise TemplateError(f"{path}: a layer has both a band and a keep-out at the VGND edges")
    for kind, index, what in (("band", 0, "width"), ("keepout", 1, "spacing")):
        for name, value in edges[kind].items():
            if name not in limits:
                raise TemplateError(f"{path}: edges.{kind} layer '{name}' is not a well or "
                                    f"implant layer")
            if 2 * steps_of(value, grid) < steps_of(limits[name][index], grid):
                raise TemplateError(f"{path}: edges.{kind}.{name} = {value} is under half the "
                                    f"{limits[name][index]} um {what}")

    # LEF
    lef = data["lef"]
    if not all(isinstance(value, str) for value in lef["symmetry"] + lef["classes"]):
        raise TemplateError(f"{path}: lef.symmetry and lef.classes must be lists of words")
    for name in lef["metals"]:
        if name not in data["layers"] or f"{name}_pin" not in data["layers"]:
            raise TemplateError(f"{path}: lef metal '{name}' needs {name} and {name}_pin in "
                                f"[layers]")

    # SITES
    single, double = data["site"]["unithd"], data["site"]["unithddbl"]
    for name, site in (("unithd", single), ("unithddbl", double)):
        if "width" not in site or "height" not in site:
            raise TemplateError(f"{path}: site {name} needs width and height")
    if single["width"] != double["width"]:
        raise TemplateError(f"{path}: unithd and unithddbl must have the same width")
    if not math.isclose(double["height"], 2 * single["height"], abs_tol=grid / 10):
        raise TemplateError(f"{path}: unithddbl height {double['height']} is not twice "
                            f"unithd height {single['height']}")

    # RAILS AT ROW EDGES
    rails = data["rails"]
    for name, site in (("single", single), ("double", double)):
        placed = sorted(y for ys in rails[name].values() for y in ys)
        if not placed or placed[0] != 0 or placed[-1] != site["height"]:
            raise TemplateError(f"{path}: {name} rails must sit on both row edges")

    # DEVICES
    if devices["spec_nfet_min_w"] != SPEC_NFET_MIN_W:
        raise TemplateError(f"{path}: spec_nfet_min_w must be the specification's "
                            f"{SPEC_NFET_MIN_W} um")
    if devices["nfet_min_w"] < devices["spec_nfet_min_w"]:
        raise TemplateError(f"{path}: nfet_min_w {devices['nfet_min_w']} is below the "
                            f"specification's {devices['spec_nfet_min_w']} um")
    for side in ("low_side", "high_side"):
        if set(devices[side]) != {"nfet", "pfet"}:
            raise TemplateError(f"{path}: devices.{side} must name exactly nfet and pfet")

    # WELLS
    nwell = data["nwell"]
    steps = lambda value: round(value / grid)
    for band in ("single_band", "double_band"):
        low, high = nwell[band]
        if steps(high) - steps(low) < steps(nwell["min_width"]):
            raise TemplateError(f"{path}: nwell.{band} is narrower than min_width")

    # VDDL TRACK INSIDE THE ISLAND
    low, high = data["frame"]["island_band"]
    track = data["vddl"]["track"]
    if not isinstance(track, int) or isinstance(track, bool):
        raise TemplateError(f"{path}: vddl.track must be a whole track index")
    tracks = data["tracks"]
    centre = steps(tracks["met2_y_offset"]) + track * steps(tracks["met2_y_pitch"])
    half = steps(data["vddl"]["width"]) / 2
    if centre - half < steps(low) or centre + half > steps(high):
        raise TemplateError(f"{path}: VDDL bar at y = {centre * grid:.3f} leaves the island "
                            f"band {low} to {high}")


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read the rule file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: garbled rule file: {error}") from None
    _check(data, path)
    return Template(data, path)
