# ==============================================================================
# rules.py : own count of latch-up, wide-line and well-tap faults
# ==============================================================================
"""Count, on a drawn GDS, the places that break three of the kit's layout rules.

The kit's deck checks LU.b only for an N+ area that reaches no grown tie at
all; this count holds every part of the area to the 20 um. The wide-line count
takes facing edges of two separate shapes on one layer, Manhattan only, so a
notch inside one shape is left to the kit's own spacing rules."""

import argparse
import sys
from pathlib import Path

import gdstk
import numpy

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# cut layer, metal below, metal above
STACK = [
    ("Via1", "Metal1", "Metal2"),
    ("Via2", "Metal2", "Metal3"),
    ("Via3", "Metal3", "Metal4"),
    ("Via4", "Metal4", "Metal5"),
    ("TopVia1", "Metal5", "TopMetal1"),
    ("TopVia2", "TopMetal1", "TopMetal2"),
]

LATCHUP_TIE_UM = 20.0

# layer, width above, parallel run above, least space (um)
WIDE_LINE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

EPSILON = 1e-6


class LayoutError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Layout:
    """The flattened top cell, its shapes by layer and its labels."""

    def __init__(self, cell):
        flat = cell.copy(cell.name + "_flat").flatten()
        self.shapes = {}
        for name, (layer, datatype) in LAYERS.items():
            found = flat.get_polygons(layer=layer, datatype=datatype)
            self.shapes[name] = gdstk.boolean(found, [], "or") if found else []
        self.labels = [(label.text, label.layer, tuple(label.origin)) for label in flat.labels]

    def __getitem__(self, name):
        return self.shapes[name]


def read(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path} is not a readable GDS: {error}") from error
    tops = library.top_level()
    if cell_name is None:
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one")
        return Layout(tops[0])
    for cell in library.cells:
        if cell.name == cell_name:
            return Layout(cell)
    raise LayoutError(f"no cell {cell_name} in {path}")


def solid(polygons):
    return [polygon for polygon in polygons if polygon.area() > EPSILON]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup_faults(layout, reach_um=LATCHUP_TIE_UM):
    """N+ areas outside a well with some part farther than reach_um from every tie.

    N+ is Activ without pSD or the nSD block; a tie is Activ with pSD. Both
    count only where there is P-well, that is outside NWell and the P-well block."""
    wells = layout["NWell"] + layout["PWell.block"]
    n_plus = gdstk.boolean(layout["Activ"], layout["pSD"] + layout["nSD.block"], "not")
    n_plus = solid(gdstk.boolean(n_plus, wells, "not"))
    ties = solid(gdstk.boolean(gdstk.boolean(layout["Activ"], layout["pSD"], "and"), wells, "not"))
    reach = gdstk.offset(ties, reach_um, join="round", tolerance=0.005) if ties else []
    return sum(1 for area in n_plus if solid(gdstk.boolean([area], reach, "not")))


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def edges(polygon):
    """Vertical and horizontal edges as rows of (position, low, high, outward sign)."""
    points = polygon.points
    following = numpy.roll(points, -1, axis=0)
    turn = 1.0 if _signed_area(points) > 0 else -1.0
    vertical, horizontal = [], []
    for (x0, y0), (x1, y1) in zip(points, following):
        if abs(x1 - x0) < EPSILON and abs(y1 - y0) < EPSILON:
            continue
        if abs(x1 - x0) < EPSILON:
            # counter-clockwise, the inside lies to the left of each edge
            outward = 1.0 if y1 > y0 else -1.0
            vertical.append((x0, min(y0, y1), max(y0, y1), outward * turn))
        elif abs(y1 - y0) < EPSILON:
            outward = -1.0 if x1 > x0 else 1.0
            horizontal.append((y0, min(x0, x1), max(x0, x1), outward * turn))
        else:
            raise LayoutError(f"edge ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
    return numpy.array(vertical).reshape(-1, 4), numpy.array(horizontal).reshape(-1, 4)


def _signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(numpy.dot(x, numpy.roll(y, -1)) - numpy.dot(y, numpy.roll(x, -1)))


def _facing(wide, other, space_um, run_um):
    """True where an edge of wide faces an edge of other closer than space_um over more than run_um."""
    for mine, theirs in zip(wide, other):
        if not len(mine) or not len(theirs):
            continue
        outward = mine[:, 3][:, None]
        gap = (theirs[:, 0][None, :] - mine[:, 0][:, None]) * outward
        opposed = theirs[:, 3][None, :] == -outward
        run = numpy.minimum(mine[:, 2][:, None], theirs[:, 2][None, :]) - numpy.maximum(mine[:, 1][:, None], theirs[:, 1][None, :])
        if numpy.any(opposed & (gap > EPSILON) & (gap < space_um - EPSILON) & (run > run_um + EPSILON)):
            return True
    return False


def wide_line_faults(layout, rules=WIDE_LINE_RULES):
    """Pairs of separate shapes that break a wide-line spacing rule, summed over the rules."""
    count = 0
    for layer, width_um, run_um, space_um in rules:
        shapes = solid(layout[layer])
        outlines = [edges(shape) for shape in shapes]
        boxes = numpy.array([numpy.ravel(shape.bounding_box()) for shape in shapes]).reshape(-1, 4)
        pairs = set()
        for index, shape in enumerate(shapes):
            opened = gdstk.offset([shape], -width_um / 2, join="miter", tolerance=0.001)
            if not solid(opened):
                continue
            opened = solid(gdstk.offset(opened, width_um / 2, join="miter", tolerance=0.001))
            x0, y0, x1, y1 = boxes[index]
            near = numpy.nonzero((boxes[:, 0] < x1 + space_um) & (boxes[:, 2] > x0 - space_um)
                                 & (boxes[:, 1] < y1 + space_um) & (boxes[:, 3] > y0 - space_um))[0]
            wide = [edges(part) for part in opened]
            for other in near:
                if other != index and any(_facing(part, outlines[other], space_um, run_um) for part in wide):
                    pairs.add(frozenset((index, int(other))))
        count += len(pairs)
    return count


# ------------------------------------------------------------------------------
# Well tap
# ------------------------------------------------------------------------------

def _touching(cuts, shapes):
    """For every cut, the indices of the shapes that hold its centre."""
    if not cuts or not shapes:
        return [[] for _ in cuts]
    centres = numpy.array([cut.points.mean(axis=0) for cut in cuts])
    found = [[] for _ in cuts]
    for index, shape in enumerate(shapes):
        (x0, y0), (x1, y1) = shape.bounding_box()
        near = numpy.nonzero((centres[:, 0] >= x0) & (centres[:, 0] <= x1) & (centres[:, 1] >= y0) & (centres[:, 1] <= y1))[0]
        if len(near):
            inside = gdstk.inside(centres[near], [shape])
            for cut, hit in zip(near, inside):
                if hit:
                    found[cut].append(index)
    return found


def well_tap_faults(layout, net="VDD"):
    """n-wells with no contacted N+ tap on the net labelled net."""
    wells = solid(layout["NWell"])
    if not wells:
        return 0
    taps = solid(gdstk.boolean(gdstk.boolean(layout["Activ"], layout["NWell"], "and"),
                               layout["pSD"] + layout["nSD.block"], "not"))
    metals = ["Metal1"] + [above for _, _, above in STACK]
    offsets, shapes = {}, []
    for name in metals:
        offsets[name] = len(shapes)
        shapes += solid(layout[name])
    tap_base = len(shapes)
    shapes += taps

    parent = list(range(len(shapes)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[root(first)] = root(second)

    metal1 = solid(layout["Metal1"])
    contacts = solid(layout["Cont"])
    for below, above in zip(_touching(contacts, taps), _touching(contacts, metal1)):
        for tap in below:
            for wire in above:
                join(tap_base + tap, offsets["Metal1"] + wire)
    for cut_layer, lower, upper in STACK:
        cuts = solid(layout[cut_layer])
        for below, above in zip(_touching(cuts, solid(layout[lower])), _touching(cuts, solid(layout[upper]))):
            for first in below:
                for second in above:
                    join(offsets[lower] + first, offsets[upper] + second)

    numbers = {LAYERS[name][0]: name for name in metals}
    supply = set()
    for text, layer, origin in layout.labels:
        if text != net or layer not in numbers:
            continue
        name = numbers[layer]
        held = gdstk.inside([origin], solid(layout[name]))
        if not held[0]:
            continue
        for index, shape in enumerate(solid(layout[name])):
            if gdstk.inside([origin], [shape])[0]:
                supply.add(root(offsets[name] + index))
    if not supply:
        raise LayoutError(f"no label {net} on a metal shape")

    missing = 0
    for well in wells:
        tied = False
        for index, tap in enumerate(taps):
            if solid(gdstk.boolean([tap], [well], "and")) and root(tap_base + index) in supply:
                tied = True
                break
        missing += not tied
    return missing


# ------------------------------------------------------------------------------
# Device bodies in the extracted netlist
# ------------------------------------------------------------------------------
# The drawn tap proves a contact to the well, the extraction proves that it
# reaches VDD: every rhigh body of the cell must be on VDD. Other blocks name
# their own device and net (test_path's Rpd lies on the substrate, VSS).

def body_faults(text, cell, model="rhigh", body="VDD"):
    inside = False
    found = 0
    faults = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise LayoutError("a .subckt line names no cell")
            inside = words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2 or nodes[-1].lower() != model:
            continue
        if len(nodes) != 4:
            raise LayoutError(f"{model} instance {words[0]} has {len(nodes) - 1} nodes, not 3")
        found += 1
        if nodes[2] != body:
            faults += 1
    if not found:
        raise LayoutError(f"no {model} instance in cell {cell} of the netlist")
    return faults


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Count LU.b, wide-line spacing and well-tap faults on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="the cell's extracted netlist, whose device bodies are checked")
    parser.add_argument("--model", default="rhigh", help="device whose third node is the body (default rhigh)")
    parser.add_argument("--body", default="VDD", help="net that every such body must be on (default VDD)")
    arguments = parser.parse_args(argv)
    try:
        layout = read(arguments.gds, arguments.cell)
        taps = well_tap_faults(layout)
        if arguments.netlist:
            path = Path(arguments.netlist)
            if not arguments.cell:
                raise LayoutError("a netlist is read only for a named cell")
            if not path.is_file():
                raise LayoutError(f"no netlist at {path}")
            taps += body_faults(path.read_text(errors="replace"), arguments.cell, arguments.model, arguments.body)
        figures = {
            "lu_b_faults": latchup_faults(layout),
            "wide_space_faults": wide_line_faults(layout),
            "well_tap_faults": taps,
        }
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
