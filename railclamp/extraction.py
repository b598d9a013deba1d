# ==============================================================================
# extraction.py : Magic's netlist completed with what it does not extract
# ==============================================================================
"""Complete Magic's netlist of a drawn cell with what Magic does not extract.

Every placed kit ESD cell becomes one instance on the nets that its pins touch
as drawn, and every drawn n-well outside those cells becomes one ddnwpsub from
its tap's net to the substrate, sized from its outline. Nets are traced from
the pins through the metal stack to the labels of the top cell. Every npn13G2
gets its emitter on the metal over it and the count of emitter windows over
it, and every net that only capacitors touch is tied to ground by 1e15 Ohm, as
in signoff's own extractions."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy

from railclamp.rules import LAYERS, STACK, _touching, solid

ESD_CELLS = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
ESD_PINS = ("VDD", "PAD", "VSS")            # the kit model's order
PIN_LAYERS = {8: "Metal1", 10: "Metal2"}     # pin shapes (datatype 2) of the ESD cells
METALS = ["Metal1"] + [above for _, _, above in STACK]
METAL_NUMBERS = {LAYERS[name][0]: name for name in METALS}


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Placement:
    cell: str
    pins: dict                                # pin name: (x, y, metal) in the top cell
    box: tuple                                # x0, y0, x1, y1


@dataclass(frozen=True)
class Well:
    area_um2: float
    perimeter_um: float
    net: str


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------
def _pin_points(cell):
    """Pin name: (x, y, metal) of a kit ESD cell, from its labels over its pin shapes."""
    shapes = {number: cell.get_polygons(layer=number, datatype=2, depth=0) for number in PIN_LAYERS}
    pins = {}
    for label in cell.get_labels(depth=0):
        if label.text not in ESD_PINS:
            continue
        for number, polygons in shapes.items():
            if polygons and any(gdstk.inside([label.origin], [polygon])[0] for polygon in polygons):
                pins[label.text] = (*label.origin, PIN_LAYERS[number])
    missing = [pin for pin in ESD_PINS if pin not in pins]
    if missing:
        raise ExtractionError(f"kit cell {cell.name} has no pin shape under its label {', '.join(missing)}")
    return pins


def _transform(points, reference):
    """Points of a referenced cell in the frame of the cell that places it."""
    points = numpy.array(points, dtype=float).reshape(-1, 2)
    if reference.x_reflection:
        points[:, 1] = -points[:, 1]
    magnification = reference.magnification or 1.0
    cosine, sine = numpy.cos(reference.rotation), numpy.sin(reference.rotation)
    turned = numpy.column_stack((cosine * points[:, 0] - sine * points[:, 1], sine * points[:, 0] + cosine * points[:, 1]))
    return turned * magnification + numpy.array(reference.origin)


def _offsets(reference):
    """The origins of every copy of a reference, arrays included."""
    if reference.repetition.size <= 1:
        return [(0.0, 0.0)]
    return [tuple(offset) for offset in reference.repetition.offsets]


def placements(cell, chain=()):
    """Every kit ESD cell under cell, with its pins and outline in cell's frame."""
    found = []
    for reference in cell.references:
        child = reference.cell
        if isinstance(child, str):
            raise ExtractionError(f"cell {cell.name} places {child}, which the GDS does not hold")
        for dx, dy in _offsets(reference):
            def place(points):
                return _transform(points, reference) + numpy.array((dx, dy))

            if child.name in ESD_CELLS:
                pins = {}
                for pin, (x, y, metal) in _pin_points(child).items():
                    (px, py), = place([(x, y)])
                    pins[pin] = (float(px), float(py), metal)
                (x0, y0), (x1, y1) = child.bounding_box()
                corners = place([(x0, y0), (x1, y1)])
                box = (*corners.min(axis=0), *corners.max(axis=0))
                found.append(Placement(child.name, pins, tuple(float(value) for value in box)))
            else:
                for inner in placements(child, chain + (cell.name,)):
                    pins = {}
                    for pin, (x, y, metal) in inner.pins.items():
                        (px, py), = place([(x, y)])
                        pins[pin] = (float(px), float(py), metal)
                    corners = place([inner.box[:2], inner.box[2:]])
                    found.append(Placement(inner.cell, pins, (*corners.min(axis=0), *corners.max(axis=0))))
    return found


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
class Nets:
    """Metal, cuts and taps of the flattened cell, joined into nets named by the top cell's labels."""

    def __init__(self, cell):
        flat = cell.copy(cell.name + "_flat").flatten()
        merged = {}
        for name, (layer, datatype) in LAYERS.items():
            polygons = flat.get_polygons(layer=layer, datatype=datatype)
            merged[name] = solid(gdstk.boolean(polygons, [], "or")) if polygons else []
        self.layers = merged
        self.offsets, self.shapes = {}, []
        for name in METALS:
            self.offsets[name] = len(self.shapes)
            self.shapes += merged[name]
        self.parent = list(range(len(self.shapes)))
        for cut, lower, upper in STACK:
            cuts = merged[cut]
            for below, above in zip(_touching(cuts, merged[lower]), _touching(cuts, merged[upper])):
                for first in below:
                    for second in above:
                        self._join(self.offsets[lower] + first, self.offsets[upper] + second)

        self.names = {}
        for label in cell.labels:
            metal = METAL_NUMBERS.get(label.layer)
            if metal is None:
                continue
            index = self.shape_at(label.origin, metal)
            if index is None:
                raise ExtractionError(f"label {label.text} at {tuple(label.origin)} lies on no {metal} shape")
            root = self._root(index)
            if self.names.get(root, label.text) != label.text:
                raise ExtractionError(f"labels {self.names[root]} and {label.text} are on one net")
            self.names[root] = label.text
        if not self.names:
            raise ExtractionError(f"cell {cell.name} has no label on metal")
        self.ports = list(dict.fromkeys(self.names.values()))

    def _root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def _join(self, first, second):
        self.parent[self._root(first)] = self._root(second)

    def shape_at(self, point, metal):
        start = self.offsets[metal]
        for index, shape in enumerate(self.layers[metal]):
            if gdstk.inside([point], [shape])[0]:
                return start + index
        return None

    def net_at(self, point, metal):
        """The label of the net under a point on a metal; an unlabelled net is an error."""
        index = self.shape_at(point, metal)
        if index is None:
            raise ExtractionError(f"no {metal} at {tuple(round(value, 3) for value in point)}")
        name = self.names.get(self._root(index))
        if name is None:
            raise ExtractionError(f"the {metal} at {tuple(round(value, 3) for value in point)} reaches no label")
        return name

    def net_of_metal1(self, index):
        name = self.names.get(self._root(self.offsets["Metal1"] + index))
        return name


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
def wells(nets, esd_boxes):
    """Every drawn n-well outside the ESD cells, with the net of its tap."""
    layers = nets.layers
    found = []
    taps = solid(gdstk.boolean(gdstk.boolean(layers["Activ"], layers["NWell"], "and"),
                               layers["pSD"] + layers["nSD.block"], "not"))
    contacts = layers["Cont"]
    tap_of_contact = _touching(contacts, taps)
    metal_of_contact = _touching(contacts, layers["Metal1"])
    boxes = [gdstk.rectangle(box[:2], box[2:]) for box in esd_boxes]
    for well in layers["NWell"]:
        if boxes and not solid(gdstk.boolean([well], boxes, "not")):
            continue
        # a guard ring's centre lies outside it, so a tap is matched by overlap
        inside = {index for index, tap in enumerate(taps) if solid(gdstk.boolean([tap], [well], "and"))}
        names = {nets.net_of_metal1(metal) for taps_hit, metals in zip(tap_of_contact, metal_of_contact)
                 if inside.intersection(taps_hit) for metal in metals}
        if not names:
            (x0, y0), _ = well.bounding_box()
            raise ExtractionError(f"the n-well at ({x0:.3f}, {y0:.3f}) has no contacted tap")
        if None in names or len(names) > 1:
            raise ExtractionError(f"the taps of one n-well reach {sorted(map(str, names))}, not one labelled net")
        found.append(Well(well.area(), float(numpy.sum(numpy.hypot(*numpy.diff(numpy.vstack([well.points, well.points[:1]]), axis=0).T))),
                          names.pop()))
    return found


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def magic_elements(text):
    """Device and capacitor lines of Magic's one subcircuit, continuations joined."""
    lines, joined = [], []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    opened = closed = 0
    for line in joined:
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            opened += 1
        elif word == ".ends":
            closed += 1
        elif word.startswith("."):
            continue
        elif opened == 1 and not closed:
            if not re.match(r"^[A-Za-z]\S*\s+\S+\s+\S+", line):
                raise ExtractionError(f"Magic's netlist has a line that is no element: {line[:60]!r}")
            lines.append(line)
    if opened != 1 or closed != 1:
        raise ExtractionError(f"Magic's netlist has {opened} .subckt and {closed} .ends lines, not one each")
    return lines


@dataclass(frozen=True)
class Window:
    node: str                                 # Magic's node of the window
    net: str                                  # net of the metal over it
    device: str                               # device region under it


def emitter_windows(text):
    """Every emitter window of extract_magic.tcl's list: node|metal net|device."""
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split("|")
        if len(fields) != 3 or any(len(field.split()) != 1 for field in fields):
            raise ExtractionError(f"the emitter list has a line that names no one node, net and device: {line[:60]!r}")
        node, net, device = (field.strip() for field in fields)
        if device == "-":
            raise ExtractionError(f"the emitter window of node {node} lies over no device")
        if node == "-":
            raise ExtractionError(f"an emitter window of device {device} has no node in Magic's extraction")
        found.append(Window(node, net, device))

    nets, devices = {}, {}
    for window in found:
        if nets.setdefault(window.node, window.net) != window.net:
            raise ExtractionError(f"emitter {window.node} lies under two nets")
        if devices.setdefault(window.node, window.device) != window.device:
            raise ExtractionError(f"emitter {window.node} lies over two devices")
    return found


def _model_index(words):
    return max(index for index, word in enumerate(words) if "=" not in word)


def join_emitters(elements, windows):
    """Magic's elements with every npn13G2 emitter on its metal's net and its window count as nx.

    Magic's le and we are dropped: it exchanges them, and the model's
    equations scale with nx alone."""
    nets = {window.node: window.net for window in windows}
    device_of = {window.node: window.device for window in windows}
    counts = {}
    for window in windows:
        counts[window.device] = counts.get(window.device, 0) + 1

    owners, joined = {}, []
    for line in elements:
        words = line.split()
        model = _model_index(words)
        if words[model].lower() == "npn13g2":
            if model < 5:
                raise ExtractionError(f"Magic's npn13g2 {words[0]} has fewer than four terminals")
            emitter = words[3]
            if emitter not in device_of:
                raise ExtractionError(f"the emitter {emitter} of {words[0]} lies under no listed window")
            device = device_of[emitter]
            if device in owners:
                raise ExtractionError(f"{owners[device]} and {words[0]} have their emitters over one device {device}")
            owners[device] = words[0]
            words = words[:model + 1] + [f"nx={counts[device]}"]
        joined.append(" ".join(nets.get(word, word) for word in words))

    alone = sorted(set(counts) - set(owners))
    if alone:
        raise ExtractionError(f"the emitter windows of device {alone[0]} lie over no npn13g2 of Magic's "
                              f"({len(alone)} such devices)")
    return joined


def float_ties(lines, ports):
    """A 1e15 Ohm tie to ground for every net that only capacitors touch.

    ngspice's operating point is singular on a net held by capacitors alone,
    and at the fast corner the transient's start fails on one."""
    held, capacitive = set(ports), []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        if words[0][0] in "Cc":
            capacitive += words[1:3]
        elif words[0][0] in "Xx":
            held.update(words[1:_model_index(words)])
        else:
            held.update(words[1:3])
    floating = sorted(set(capacitive) - held - {"0"})
    return [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(floating)]


def complete(gds, cell_name, magic_text, add_wells=True, substrate="VSS", emitters=None):
    """The cell's netlist: Magic's elements, the ESD cells and the well junctions."""
    library = gdstk.read_gds(str(gds))
    cell = next((one for one in library.cells if one.name == cell_name), None)
    if cell is None:
        raise ExtractionError(f"no cell {cell_name} in {gds}")
    elements = magic_elements(magic_text)
    if emitters is not None:
        elements = join_emitters(elements, emitter_windows(emitters))
    nets = Nets(cell)
    placed = placements(cell)

    body = list(elements)
    for index, placement in enumerate(sorted(placed, key=lambda one: (one.cell, one.box)), start=1):
        pins = [nets.net_at(placement.pins[pin][:2], placement.pins[pin][2]) for pin in ESD_PINS]
        body.append(f"x{placement.cell}_{index} {' '.join(pins)} {placement.cell}")
    if add_wells:
        if substrate not in nets.ports:
            raise ExtractionError(f"the substrate net {substrate} is no label of {cell_name}")
        for index, well in enumerate(wells(nets, [one.box for one in placed]), start=1):
            body.append(f"xnwell_{index} {well.net} {substrate} ddnwpsub ab={well.area_um2 * 1e-12:.6e} pb={well.perimeter_um * 1e-6:.6e}")
    body += float_ties(body, nets.ports)

    added = "the kit ESD cells" + (" and n-well junctions" if add_wells else "")
    lines = [f"* {cell_name}: Magic's netlist with {added} added by railclamp.extraction.",
             "* Every npn13g2 carries nx, the count of emitter windows over it, in place of Magic's le and we.",
             "* Every net that only capacitors touch is tied to ground through 1e15 Ohm (Rfloat).",
             f".subckt {cell_name} {' '.join(nets.ports)}"]
    lines += body
    lines.append(f".ends {cell_name}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the kit ESD cells and n-well junctions to Magic's netlist.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("magic", type=Path, help="Magic's netlist of the cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--no-wells", action="store_true", help="leave the n-well junctions to the layout script's well include")
    parser.add_argument("--substrate", default="VSS", help="net of the substrate (default VSS)")
    parser.add_argument("--emitters", type=Path, help="emitter nodes and their metal nets from extract_magic.tcl")
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.gds, arguments.magic) + ((arguments.emitters,) if arguments.emitters else ()):
            if not path.is_file():
                raise ExtractionError(f"no file {path}")
        emitters = arguments.emitters.read_text(errors="replace") if arguments.emitters else None
        text = complete(arguments.gds, arguments.cell, arguments.magic.read_text(errors="replace"),
                        add_wells=not arguments.no_wells, substrate=arguments.substrate, emitters=emitters)
    except (ExtractionError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
