# ==============================================================================
# draw_railclamp.py : railclamp macro assembled from its drawn blocks
# ==============================================================================
"""Place clamp_core, test_path and rf_diodes from their GDS files in build/layout,
run the top-level VDD and VSS rails and the RTOP strap between them, label the
macro's five pins, and write build/layout/railclamp.gds, the rail include
(cells/clamp_rails.spice) and the well include (cells/railclamp_wells.spice).

Magic extracts no n-well junction, so the junctions of the drawn wells are
parasitics of the drawing like the rail resistance. Every bench places the
well include beside the macro, and the schematic holds neither.

Every block is read as it was drawn: its outline, and the place and metal of
each pin label. A strap leaves a pin straight towards its rail or the
macro's edge, on the pin's own metal or on the first metal above it that is
clear of the block's shapes, and the script stops where no metal is clear."""

import argparse
import datetime
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.draw_clamp_core import (BANNER, CUT_OHM, CUT_SIZE, CUT_SPACE, LAYER, PLOT_LAYERS, add_layers,  # noqa: E402
                                     PULSE_AMP, PULSE_DENSITY_A_PER_UM2, ROW_SPACE, SHEET_OHM, TEXT_DATATYPE,
                                     THICKNESS_UM, TOP_METALS, Plan, cut_rows, rail_resistance, snap)

BLOCKS = ("clamp_core", "test_path", "rf_diodes")
PORTS = {
    "clamp_core": ("VDD", "RTOP", "VSS"),
    "test_path":  ("VDD", "VSS", "TEST", "TPAD", "RTOP"),
    "rf_diodes":  ("RFPAD", "VDD", "VSS"),
}
MACRO_PINS = ("VDD", "VSS", "TEST", "TPAD", "RFPAD")

# n-well junction of each block with a well outside the kit's ESD cells
WELLS = {"clamp_core": "xclamp_well", "test_path": "xtest_well"}
WELL_ABOUT = {"clamp_core": "under R and RA", "test_path": "under P1 and P2"}

# nets that carry the 1 A pulse, by block
PULSE_NETS = {("clamp_core", "VDD"), ("clamp_core", "VSS"),
              ("rf_diodes", "VDD"), ("rf_diodes", "VSS"), ("rf_diodes", "RFPAD")}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The rails are TopMetal1 and TopMetal2 in parallel, 15 um wide like the core's
# buses, so 1 A runs at 1 / (15 um x 5 um) = 0.013 A/um2 against the
# 0.02 A/um2 pulse density of the core (draw_clamp_core.py). Every rail keeps
# 6 um from other wide metal, over TopMetal2's 5 um wide-line space.
RAIL_WIDTH = 15.0
GAP = 6.0
PIN_INSET = 1.0                     # macro pin labels, in from the macro's edge
WIDE_SPACE = 5.0                    # TopMetal2 beside a line over 5 um wide, over a 50 um run

# least distance from a new shape to another net's shape on the same layer:
# the wide-line space below TopMetal1, TM1.b and TM2.b above
CLEARANCE = {"Metal1": 0.6, "Metal2": 0.6, "Metal3": 0.6, "Metal4": 0.6, "Metal5": 0.6,
             "TopMetal1": 1.64, "TopMetal2": 2.0,
             "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}

# metal around a cut, in a stack or a landing (the core's own figures)
ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.1, "TopVia2": 0.5}
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}

EPSILON = 1e-6


class AssemblyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Boxes
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def overlaps(self, other):
        return self.x0 < other.x1 - EPSILON and other.x0 < self.x1 - EPSILON \
            and self.y0 < other.y1 - EPSILON and other.y0 < self.y1 - EPSILON

    def holds(self, x, y):
        return self.x0 - EPSILON <= x <= self.x1 + EPSILON and self.y0 - EPSILON <= y <= self.y1 + EPSILON


def span_box(x0, y0, x1, y1):
    return Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
@dataclass
class Pin:
    net: str
    layer: str
    x: float
    y: float


@dataclass
class Block:
    name: str
    cell: object
    library: object
    outline: Box
    pins: dict
    shapes: dict                        # layer: merged polygons, block frame
    mirrored: bool = False              # turned about the y axis, after reading
    x: float = 0.0
    y: float = 0.0

    @property
    def placed(self):
        return self.outline.moved(self.x, self.y)

    def pin(self, net):
        found = self.pins[net]
        return Pin(net, found.layer, snap(found.x + self.x), snap(found.y + self.y))

    def polygons(self, layer):
        return [polygon.copy().translate(self.x, self.y) for polygon in self.shapes.get(layer, [])]


def metal_name(number):
    for name in METALS:
        if LAYER[name][0] == number:
            return name
    return None


def read_block(folder, name, mirror=False):
    """The block's top cell from folder/NAME.gds, with its outline, pins and merged shapes.

    With mirror, everything read is turned about the y axis, as the block will
    be placed."""
    import gdstk

    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise AssemblyError(f"no GDS of {name} at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise AssemblyError(f"{path} is not a readable GDS: {error}") from error
    cell = next((cell for cell in library.cells if cell.name == name), None)
    if cell is None:
        raise AssemblyError(f"{path} holds no cell {name}")
    box = cell.bounding_box()
    if box is None:
        raise AssemblyError(f"{name} in {path} is empty")
    (x0, y0), (x1, y1) = box

    sign = -1.0 if mirror else 1.0
    if mirror:
        x0, x1 = -x1, -x0
    flat = cell.copy(name + "_flat").flatten()
    shapes = {}
    for layer in METALS + VIAS:
        number, datatype = LAYER[layer]
        found = flat.get_polygons(layer=number, datatype=datatype)
        if mirror:
            found = [polygon.mirror((0, -1), (0, 1)) for polygon in found]
        shapes[layer] = gdstk.boolean(found, [], "or") if found else []

    pins = {}
    for label in cell.labels:
        layer = metal_name(label.layer)
        if layer is None or label.text not in PORTS[name]:
            continue
        x, y = sign * label.origin[0], label.origin[1]
        if not any(polygon.contain((x, y)) for polygon in shapes[layer]):
            raise AssemblyError(f"pin {label.text} of {name} is labelled off {layer}")
        if label.text in pins:
            raise AssemblyError(f"pin {label.text} of {name} is labelled more than once")
        pins[label.text] = Pin(label.text, layer, x, y)
    missing = [net for net in PORTS[name] if net not in pins]
    if missing:
        raise AssemblyError(f"{name} has no label on metal for {', '.join(missing)}")
    return Block(name, cell, library, Box(x0, y0, x1, y1), pins, shapes, mirror)


def span(polygons, x, y, along_x):
    """Extent along one axis of the metal through (x, y), as (low, high)."""
    import gdstk

    line = gdstk.rectangle((x - 1e4, y - 1e-3), (x + 1e4, y + 1e-3)) if along_x \
        else gdstk.rectangle((x - 1e-3, y - 1e4), (x + 1e-3, y + 1e4))
    for piece in gdstk.boolean(polygons, [line], "and"):
        (px0, py0), (px1, py1) = piece.bounding_box()
        low, high = (px0, px1) if along_x else (py0, py1)
        if low - EPSILON <= (x if along_x else y) <= high + EPSILON:
            return low, high
    return None


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
@dataclass
class Shape:
    layer: str
    box: Box
    net: str


@dataclass
class Canvas:
    """Top-level shapes, each drawn only once it keeps clear of every other net."""
    blocks: list
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def conflict(self, layer, box, net, allowed=()):
        """The first shape that box on layer would short or crowd, or None."""
        import gdstk

        reach = box.grown(CLEARANCE[layer] - EPSILON)
        for shape in self.shapes:
            if shape.layer == layer and shape.net != net and shape.box.overlaps(reach):
                return f"the top level's {shape.net} on {layer}"
        probe = gdstk.rectangle((reach.x0, reach.y0), (reach.x1, reach.y1))
        for block in self.blocks:
            if not block.placed.grown(CLEARANCE[layer]).overlaps(box):
                continue
            for polygon in block.polygons(layer):
                if any(polygon.contain(point) for point in allowed):
                    continue
                (px0, py0), (px1, py1) = polygon.bounding_box()
                if not Box(px0, py0, px1, py1).overlaps(reach):
                    continue
                if gdstk.boolean([polygon], [probe], "and"):
                    return f"{block.name}'s {layer} near ({px0:.2f}, {py0:.2f})"
        return None

    def add(self, layer, box, net, allowed=()):
        found = self.conflict(layer, box, net, allowed)
        if found:
            raise AssemblyError(f"{net} on {layer} at ({box.x0:.2f}, {box.y0:.2f}, {box.x1:.2f}, {box.y1:.2f}) "
                                f"would touch {found}")
        self.shapes.append(Shape(layer, box, net))

    def cuts(self, layer, box, net, enclosure):
        """A full array of cuts in box; returns how many."""
        size = CUT_SIZE[layer]
        count = 0
        for x in cut_rows(box.x0, box.x1, layer, enclosure):
            for y in cut_rows(box.y0, box.y1, layer, enclosure, rows=True):
                self.add(layer, Box(x, y, snap(x + size), snap(y + size)), net)
                count += 1
        return count

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))


def cut_count(box, layer, enclosure):
    return len(cut_rows(box.x0, box.x1, layer, enclosure)) * len(cut_rows(box.y0, box.y1, layer, enclosure, rows=True))


# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
@dataclass
class Strap:
    """A straight run from one pin or between two: its box and the metals that it is drawn on."""
    net: str
    box: Box
    layers: tuple
    allowed: tuple                      # pin points whose own metal it may overlap

    @property
    def layer(self):
        return self.layers[0]


def across(block, pin, vertical, limit, beside=()):
    """The strap's extent across its run at the pin: the pin's metal, at most limit wide, centred on the label.

    beside names the block's other pins whose straps run the same way."""
    local = block.pins[pin.net]
    found = span(block.shapes[local.layer], local.x, local.y, along_x=vertical)
    if found is None:
        raise AssemblyError(f"no metal under pin {pin.net} of {block.name}")
    low, high = found
    offset = block.x if vertical else block.y
    low, high = low + offset, high + offset
    middle = pin.x if vertical else pin.y
    low, high = max(low, middle - limit / 2), min(high, middle + limit / 2)

    # on TopMetal2 the strap keeps the wide-line space from a neighbour whose
    # strap runs beside it, since the two lengthen their common run past 50 um
    if local.layer == "TopMetal2":
        points = [(block.pin(net).x, block.pin(net).y) for net in beside]
        for polygon in block.polygons("TopMetal2"):
            if not any(polygon.contain(point) for point in points):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            near, far = (x0, x1) if vertical else (y0, y1)
            if far <= low and low - far < WIDE_SPACE:
                low = far + WIDE_SPACE
            if near >= high and near - high < WIDE_SPACE:
                high = near - WIDE_SPACE
    return snap(low), snap(high)


def stack_box(block, pin, vertical, width):
    """Where a via stack can sit on the pin: its metal across, up to 1 um along the run."""
    local = block.pins[pin.net]
    found = span(block.shapes[local.layer], local.x, local.y, along_x=not vertical)
    low, high = found
    offset = block.y if vertical else block.x
    middle = pin.y if vertical else pin.x
    low, high = max(low + offset, middle - 0.5), min(high + offset, middle + 0.5)
    if vertical:
        return span_box(width[0], low, width[1], high)
    return span_box(low, width[0], high, width[1])


def choose(canvas, ends, box, top_pair=True):
    """The first metal, from the highest pin layer upwards, on which the strap and the stacks at its ends are clear.

    ends holds (block, pin, stack box) for every pin that the strap joins."""
    points = tuple((pin.x, pin.y) for _, pin, _ in ends)
    start = max(METALS.index(pin.layer) for _, pin, _ in ends)
    layers = [layer for layer in METALS[start:] if top_pair or layer not in TOP_METALS]
    reasons = []
    for layer in layers:
        found = canvas.conflict(layer, box, ends[0][1].net, points)
        for block, pin, stack in ends:
            below = METALS[METALS.index(pin.layer):METALS.index(layer)]
            if any(cut_count(stack, VIAS[METALS.index(metal)], ENCLOSURE[VIAS[METALS.index(metal)]]) == 0 for metal in below):
                found = found or f"no room for a via on {block.name}'s pin"
            for metal in below[1:] + ([layer] if below else []):
                found = found or canvas.conflict(metal, stack, pin.net, points)
        if found:
            reasons.append(f"{layer}: {found}")
            continue
        chosen = (layer,)
        if layer in TOP_METALS:
            other = TOP_METALS[1 - TOP_METALS.index(layer)]
            if not canvas.conflict(other, box, ends[0][1].net, points):
                chosen = TOP_METALS
        return Strap(ends[0][1].net, box, chosen, points)
    names = " and ".join(sorted({block.name for block, _, _ in ends}))
    raise AssemblyError(f"{ends[0][1].net} of {names} has no clear metal towards its target ({'; '.join(reasons)})")


def draw_stack(canvas, strap, pin, stack):
    """Metals and cuts from the pin's layer up to the strap's, inside the pin."""
    low, high = METALS.index(pin.layer), METALS.index(strap.layer)
    for index in range(low, high):
        metal, via = METALS[index], VIAS[index]
        if index > low:
            canvas.add(metal, stack, strap.net, strap.allowed)
        canvas.cuts(via, stack, strap.net, ENCLOSURE[via])
    if high > low:
        canvas.add(strap.layer, stack, strap.net, strap.allowed)


def draw_strap(canvas, strap, via_box=None):
    for layer in strap.layers:
        canvas.add(layer, strap.box, strap.net, strap.allowed)
    if len(strap.layers) == 2 and via_box is not None and via_box.width > 2 and via_box.height > 2:
        canvas.cuts("TopVia2", via_box, strap.net, ENCLOSURE["TopVia2"])


def via_region(block, pin, strap, towards):
    """The part of a top-metal strap beyond the block's own metal, for its TopVia2 array."""
    local = block.pins[pin.net]
    vertical = towards in ("up", "down")
    low, high = span(block.shapes[local.layer], local.x, local.y, along_x=not vertical)
    offset = block.y if vertical else block.x
    low, high = low + offset, high + offset
    margin = CLEARANCE["TopVia2"] - ENCLOSURE["TopVia2"] + 0.1
    box = strap.box
    if towards == "up":
        return Box(box.x0, high + margin, box.x1, box.y1)
    if towards == "down":
        return Box(box.x0, box.y0, box.x1, low - margin)
    if towards == "right":
        return Box(high + margin, box.y0, box.x1, box.y1)
    return Box(box.x0, box.y0, low - margin, box.y1)


def landing(canvas, strap, rail):
    """Cuts from a lower strap up to a TopMetal1 and TopMetal2 rail, where the strap runs under it."""
    box = strap.box
    if box.width < box.height:
        inside = Box(box.x0, max(box.y0, rail.y0 + 0.5), box.x1, min(box.y1, rail.y1 - 0.5))
    else:
        inside = Box(max(box.x0, rail.x0 + 0.5), box.y0, min(box.x1, rail.x1 - 0.5), box.y1)
    low = METALS.index(strap.layer)
    for index in range(low, METALS.index("TopMetal1")):
        metal, via = METALS[index], VIAS[index]
        if index > low:
            canvas.add(metal, inside, strap.net)
        if canvas.cuts(via, inside, strap.net, ENCLOSURE[via]) == 0:
            raise AssemblyError(f"the {strap.net} strap on {strap.layer} is too narrow for {via} under its rail")


# ------------------------------------------------------------------------------
# Rail resistance
# ------------------------------------------------------------------------------
def strap_ohms(length_um, width_um, cuts):
    """A TopMetal1 and TopMetal2 run fed on TopMetal2, its TopMetal1 reached through cuts at the feed.

    The two metals are taken as tied at the far end, as the core's arrays tie
    them, so the run is TopMetal2 beside TopMetal1 in series with the cuts."""
    if length_um < 0 or width_um <= 0 or cuts < 0:
        raise ValueError("a run needs a length, a width and a cut count that are not negative")
    upper = SHEET_OHM["TopMetal2"] * length_um / width_um
    if cuts == 0:
        return upper
    lower = SHEET_OHM["TopMetal1"] * length_um / width_um + CUT_OHM["TopVia2"] / cuts
    return upper * lower / (upper + lower)


@dataclass(frozen=True)
class TopRail:
    length_um: float
    width_um: float
    cuts: int

    @property
    def ohms(self):
        return strap_ohms(self.length_um, self.width_um, self.cuts)


def pin_cuts(canvas, net, square):
    """TopVia2 cuts of net wholly inside square."""
    return sum(1 for shape in canvas.shapes if shape.layer == "TopVia2" and shape.net == net
               and square.holds(shape.box.x0, shape.box.y0) and square.holds(shape.box.x1, shape.box.y1))


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------
@dataclass
class Assembly:
    blocks: dict
    canvas: Canvas
    outline: Box
    vdd_rail: Box
    vss_rail: Box
    pins: dict                          # macro pin: (layer, x, y)
    top_vdd: TopRail
    top_vss: TopRail
    density: dict


def place(blocks):
    """Core at its own origin, test_path under it with RTOP below the core's RTOP, rf_diodes to its right."""
    core, test, rf = blocks["clamp_core"], blocks["test_path"], blocks["rf_diodes"]
    vdd_rail_top = snap(core.placed.y0 - GAP)
    row_top = snap(vdd_rail_top - RAIL_WIDTH - GAP)
    test.x = snap(core.pin("RTOP").x - test.pins["RTOP"].x)
    test.y = snap(row_top - test.outline.y1)
    rf.x = snap(test.placed.x1 + GAP - rf.outline.x0)
    rf.y = snap(row_top - rf.outline.y1)
    for first, second in ((core, test), (core, rf), (test, rf)):
        if first.placed.grown(GAP / 2).overlaps(second.placed):
            raise AssemblyError(f"{first.name} and {second.name} overlap")
    vss_rail_top = snap(min(test.placed.y0, rf.placed.y0) - GAP)
    return vdd_rail_top, vss_rail_top


def assemble(folder):
    blocks = {name: read_block(folder, name) for name in BLOCKS}

    # rf_diodes is turned so that its VSS faces the VSS rail that comes from
    # the left, and RFPAD leaves downwards past the rail's end
    rf = blocks["rf_diodes"]
    if rf.pins["VSS"].x > rf.pins["RFPAD"].x:
        blocks["rf_diodes"] = read_block(folder, "rf_diodes", mirror=True)
    core, test, rf = blocks["clamp_core"], blocks["test_path"], blocks["rf_diodes"]
    canvas = Canvas(list(blocks.values()))
    vdd_rail_top, vss_rail_top = place(blocks)
    vdd_rail_bottom = snap(vdd_rail_top - RAIL_WIDTH)
    vss_rail_bottom = snap(vss_rail_top - RAIL_WIDTH)
    right = snap(max(block.placed.x1 for block in blocks.values()))
    straps = {}

    # one strap from a pin to its rail or the macro's edge, drawn at once so
    # that every later strap keeps clear of it
    def lead(block, net, towards, end, top_pair=True, beside=()):
        pin = block.pin(net)
        vertical = towards in ("up", "down")
        width = across(block, pin, vertical, RAIL_WIDTH, beside)
        start = pin.y if vertical else pin.x
        box = span_box(width[0], start, width[1], end) if vertical else span_box(start, width[0], end, width[1])
        stack = stack_box(block, pin, vertical, width)
        strap = choose(canvas, [(block, pin, stack)], box, top_pair)
        draw_stack(canvas, strap, pin, stack)
        draw_strap(canvas, strap, clear_of_rails(via_region(block, pin, strap, towards), towards))
        straps[block.name, net, towards] = strap
        return strap

    # a strap's TopVia2 array stops short of the rail that it joins, which
    # has its own
    bands = ((vdd_rail_bottom, vdd_rail_top), (vss_rail_bottom, vss_rail_top))

    def clear_of_rails(box, towards):
        for low, high in bands:
            if box.y0 < high and low < box.y1:
                box = Box(box.x0, high + 0.1, box.x1, box.y1) if towards == "down" else Box(box.x0, box.y0, box.x1, low - 0.1)
        return box

    # core: VDD up to the macro's pin and down to the VDD rail, VSS down
    core_up = lead(core, "VDD", "up", core.placed.y1)
    lead(core, "VDD", "down", vdd_rail_bottom)
    core_vss = lead(core, "VSS", "down", vss_rail_bottom)
    for key in (("clamp_core", "VDD", "up"), ("clamp_core", "VDD", "down"), ("clamp_core", "VSS", "down")):
        if straps[key].layers != TOP_METALS:
            raise AssemblyError(f"the core's {key[1]} leaves on {straps[key].layer} alone, not on both top metals")

    # RTOP, core to test_path, on one metal clear of both
    core_rtop, test_rtop = core.pin("RTOP"), test.pin("RTOP")
    upper, lower = across(core, core_rtop, True, 1.0), across(test, test_rtop, True, 1.0)
    width = (max(upper[0], lower[0]), min(upper[1], lower[1]))
    if width[1] - width[0] < MIN_WIDTH["Metal3"]:
        raise AssemblyError("the RTOP pins of clamp_core and test_path do not line up")
    ends = [(core, core_rtop, stack_box(core, core_rtop, True, width)),
            (test, test_rtop, stack_box(test, test_rtop, True, width))]
    rtop = choose(canvas, ends, span_box(width[0], test_rtop.y, width[1], core_rtop.y), top_pair=False)
    for _, pin, stack in ends:
        draw_stack(canvas, rtop, pin, stack)
    draw_strap(canvas, rtop)

    # the other blocks' pins; signals pass under the VSS rail, so they stay
    # below TopMetal1
    for block, net, towards, end in [
        (test, "VDD", "up", vdd_rail_top - 0.5),
        (test, "VSS", "down", vss_rail_bottom + 0.5),
        (test, "TEST", "down", vss_rail_bottom),
        (test, "TPAD", "down", vss_rail_bottom),
        (rf, "VDD", "up", vdd_rail_top - 0.5),
        (rf, "VSS", "down", vss_rail_bottom + 0.5),
        (rf, "RFPAD", "down", vss_rail_bottom),
    ]:
        beside = [other for other in ("VSS", "RFPAD") if block is rf and towards == "down" and other != net]
        lead(block, net, towards, end, top_pair=net not in ("TEST", "TPAD"), beside=beside)

    # rails, each as far as its last feed, then the landings of lower straps
    # under them
    def reach(net):
        return snap(max(strap.box.x1 for (_, found, _), strap in straps.items() if found == net))

    rails = {"VDD": span_box(straps["clamp_core", "VDD", "down"].box.x0, vdd_rail_bottom, reach("VDD"), vdd_rail_top),
             "VSS": span_box(core_vss.box.x0, vss_rail_bottom, reach("VSS"), vss_rail_top)}
    for net, rail in rails.items():
        for layer in TOP_METALS:
            canvas.add(layer, rail, net)
        canvas.cuts("TopVia2", rail, net, ENCLOSURE["TopVia2"])
    for (name, net, _), strap in straps.items():
        if name != "clamp_core" and net in rails and strap.layer not in TOP_METALS:
            landing(canvas, strap, rails[net])

    # macro pins: VDD at the top over the core's bus, the others at the bottom
    outline = Box(min(core.placed.x0, rails["VSS"].x0), vss_rail_bottom,
                  max([right] + [rail.x1 for rail in rails.values()]), core.placed.y1)
    middle = lambda box: snap((box.x0 + box.x1) / 2)  # noqa: E731
    pins = {
        "VDD": ("TopMetal2", middle(core_up.box), snap(outline.y1 - PIN_INSET)),
        "VSS": ("TopMetal2", middle(core_vss.box), snap(outline.y0 + PIN_INSET)),
    }
    for block, net in (("test_path", "TEST"), ("test_path", "TPAD"), ("rf_diodes", "RFPAD")):
        strap = straps[block, net, "down"]
        pins[net] = (strap.layers[-1], middle(strap.box), snap(outline.y0 + PIN_INSET))
    for net, (layer, x, y) in pins.items():
        canvas.label(layer, net, x, y)

    # top-level part of the core's supply path, each macro pin to the core's
    top_vdd = TopRail(snap(pins["VDD"][2] - core.pin("VDD").y), core_up.box.width,
                      pin_cuts(canvas, "VDD", Box(core_up.box.x0, outline.y1 - core_up.box.width, core_up.box.x1, outline.y1)))
    top_vss = TopRail(snap(core.pin("VSS").y - pins["VSS"][2]), core_vss.box.width,
                      pin_cuts(canvas, "VSS", Box(core_vss.box.x0, outline.y0, core_vss.box.x1, outline.y0 + core_vss.box.width)))

    # pulse density in every strap that carries 1 A, and in the rails
    density = {}
    for (name, net, towards), strap in straps.items():
        if (name, net) in PULSE_NETS:
            width = strap.box.width if towards in ("up", "down") else strap.box.height
            density[f"{name} {net} {towards}"] = PULSE_AMP / (width * sum(THICKNESS_UM[layer] for layer in strap.layers))
    density["rails"] = PULSE_AMP / (RAIL_WIDTH * sum(THICKNESS_UM[layer] for layer in TOP_METALS))

    return Assembly(blocks, canvas, outline, rails["VDD"], rails["VSS"], pins, top_vdd, top_vss, density)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_gds(assembly, out):
    import gdstk

    library = gdstk.Library("railclamp")
    top = gdstk.Cell("railclamp")
    names = {"railclamp"}
    for block in assembly.blocks.values():
        for cell in [block.cell] + block.cell.dependencies(True):
            if cell.name in names:
                if cell is block.cell:
                    raise AssemblyError(f"a cell of another block is named {cell.name}")
                # a subcell name that two blocks use: the later one is renamed,
                # and its references follow it
                cell.name = f"{block.name}_{cell.name}"
            names.add(cell.name)
            library.add(cell)
        # a turn of 180 degrees after the x reflection mirrors about the y axis
        turn = math.pi if block.mirrored else 0.0
        top.add(gdstk.Reference(block.cell, (block.x, block.y), rotation=turn, x_reflection=block.mirrored))
    for shape in assembly.canvas.shapes:
        number, datatype = LAYER[shape.layer]
        box = shape.box
        top.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
    for layer, text, x, y in assembly.canvas.labels:
        top.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=TEXT_DATATYPE))
    library.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed header date keeps the GDS identical from run to run
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    return top


def rails_netlist(assembly, plan):
    core = rail_resistance(plan)
    vdd, vss = assembly.top_vdd, assembly.top_vss
    lines = [
        "* Generated by scripts/draw_railclamp.py from the drawn rails; edit the script, not this file.",
        BANNER,
        "* clamp_rails.spice : drawn rail resistance in series with the macro",
        BANNER,
        "* Top level, from the macro's pins to the core's: TopMetal1 and TopMetal2 in",
        f"* parallel, fed on TopMetal2. VDD {vdd.length_um:.2f} um of a {vdd.width_um:.2f} um run with {vdd.cuts}"
        " TopVia2 cuts at the pin,",
        f"* VSS {vss.length_um:.2f} um of {vss.width_um:.2f} um with {vss.cuts} cuts.",
        f"* Core, from its pins: mean drop over the {len(plan.active_rows()) * len(plan.active_columns())} units"
        " with 1 A shared evenly, lateral",
        f"* current on TopMetal1 and TopMetal2 only. Unit stacks: VDD {core.vdd_stack_ohm:.3f} Ohm,"
        f" VSS {core.vss_stack_ohm:.3f} Ohm.",
        f"* The units' VDD plus VSS drops differ by at most {1000 * core.spread_ohm:.1f} mV at 1 A.",
        ".subckt clamp_rails VDDPIN VDD VSSPIN VSS",
        f"xrvdd_top  VDDPIN   vdd_core Rparasitic R={vdd.ohms:.4f}",
        f"xrvdd_core vdd_core VDD      Rparasitic R={core.vdd_ohm:.4f}",
        f"xrvss_core VSS      vss_core Rparasitic R={core.vss_ohm:.4f}",
        f"xrvss_top  vss_core VSSPIN   Rparasitic R={vss.ohms:.4f}",
        ".ends clamp_rails",
    ]
    return "\n".join(lines) + "\n"


def block_wells(assembly):
    """{block: Well} of the one drawn n-well of each block in WELLS, from its own GDS."""
    from railclamp import extraction

    found = {}
    for name, block in assembly.blocks.items():
        try:
            nets = extraction.Nets(block.cell)
            wells = extraction.wells(nets, [placed.box for placed in extraction.placements(block.cell)])
        except extraction.ExtractionError as error:
            raise AssemblyError(f"{name}: {error}") from None
        if name not in WELLS:
            if wells:
                raise AssemblyError(f"{name} holds {len(wells)} n-wells outside the kit's ESD cells, and none is expected")
            continue
        if len(wells) != 1:
            raise AssemblyError(f"{name} holds {len(wells)} n-wells outside the kit's ESD cells, not one")
        if wells[0].net != "VDD":
            raise AssemblyError(f"the n-well of {name} is tied to {wells[0].net}, not to VDD")
        found[name] = wells[0]
    missing = [name for name in WELLS if name not in found]
    if missing:
        raise AssemblyError(f"no block {', '.join(missing)} in the assembly")
    return found


def wells_netlist(wells):
    lines = [
        "* Generated by scripts/draw_railclamp.py from the drawn n-wells; edit the script, not this file.",
        BANNER,
        "* railclamp_wells.spice : n-well junctions of the drawn macro",
        BANNER,
        "* Every n-well outside the kit's ESD cells, from its drawn outline, to the",
        "* substrate on VSS. Each bench places it beside the macro.",
    ]
    for name, instance in WELLS.items():
        well = wells[name]
        lines.append(f"* {instance}: {name}, {WELL_ABOUT[name]}, {well.area_um2:.3f} um2, {well.perimeter_um:.3f} um.")
    lines.append(".subckt railclamp_wells VDD VSS")
    for name, instance in WELLS.items():
        well = wells[name]
        lines.append(f"{instance:<11} VDD VSS ddnwpsub ab={well.area_um2 * 1e-12:.6e} pb={well.perimeter_um * 1e-6:.6e}")
    lines.append(".ends railclamp_wells")
    return "\n".join(lines) + "\n"


def report(assembly, plan):
    core = rail_resistance(plan)
    outline = assembly.outline
    print(f"macro_um = {outline.width:.2f} x {outline.height:.2f}")
    print(f"macro_area_um2 = {outline.width * outline.height:.0f}")
    print(f"macro_box = {outline.x0:.2f} {outline.y0:.2f} {outline.x1:.2f} {outline.y1:.2f}")
    for name, block in assembly.blocks.items():
        placed = block.placed
        print(f"block {name:<10} = {placed.x0:.2f} {placed.y0:.2f} {placed.x1:.2f} {placed.y1:.2f}")
    for net in MACRO_PINS:
        layer, x, y = assembly.pins[net]
        print(f"pin {net:<5} = {layer} {x:.2f} {y:.2f}")
    print(f"rail_vdd_ohm = {assembly.top_vdd.ohms:.4f} top + {core.vdd_ohm:.4f} core")
    print(f"rail_vss_ohm = {assembly.top_vss.ohms:.4f} top + {core.vss_ohm:.4f} core")
    worst = max(assembly.density.items(), key=lambda item: item[1])
    print(f"pulse_density_worst = {worst[1]:.4f} A/um2 ({worst[0]})")


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def plot(gds, png, assembly):
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.patches import Rectangle

    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == "railclamp")
    figure, axes = pyplot.subplots(figsize=(8, 7.0), dpi=110)
    add_layers(axes, cell)
    for name, block in assembly.blocks.items():
        box = block.placed
        axes.add_patch(Rectangle((box.x0, box.y0), box.width, box.height, fill=False, linestyle="--", linewidth=0.7))
        axes.annotate(name, (box.x0, box.y1), xytext=(2, 2), textcoords="offset points", fontsize=7)
    for net, (_, x, y) in assembly.pins.items():
        axes.plot([x], [y], marker="o", markersize=3, color="black")
        axes.annotate(net, (x, y), xytext=(3, 3), textcoords="offset points", fontsize=7, weight="bold")
    outline = assembly.outline
    axes.set_xlim(outline.x0 - 4, outline.x1 + 4)
    axes.set_ylim(outline.y0 - 4, outline.y1 + 4)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"railclamp as drawn by make layout-plot ({gds.name}, {outline.width:.1f} x {outline.height:.1f} um)",
                   fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=7, ncol=len(PLOT_LAYERS), frameon=False)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": None})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Assemble railclamp from its drawn blocks.")
    parser.add_argument("--blocks", type=Path, default=ROOT / "build" / "layout", help="folder of the blocks' GDS")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "railclamp.gds")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="folder for the rail and well includes")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the assembled macro")
    arguments = parser.parse_args(argv)

    try:
        assembly = assemble(arguments.blocks)
        worst = max(assembly.density.items(), key=lambda item: item[1])
        if worst[1] > PULSE_DENSITY_A_PER_UM2:
            raise AssemblyError(f"pulse density {worst[1]:.3f} A/um2 in {worst[0]} exceeds {PULSE_DENSITY_A_PER_UM2}")
        wells = block_wells(assembly)
        write_gds(assembly, arguments.out)
    except AssemblyError as error:
        print(f"draw_railclamp: {error}", file=sys.stderr)
        return 1
    plan = Plan()
    arguments.cells.mkdir(parents=True, exist_ok=True)
    (arguments.cells / "clamp_rails.spice").write_text(rails_netlist(assembly, plan))
    (arguments.cells / "railclamp_wells.spice").write_text(wells_netlist(wells))
    report(assembly, plan)
    if arguments.plot:
        plot(arguments.out, arguments.plot, assembly)
    return 0


if __name__ == "__main__":
    sys.exit(main())
