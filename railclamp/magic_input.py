# ==============================================================================
# magic_input.py : flat GDS and emitter windows for Magic
# ==============================================================================
"""Flatten a drawn cell for Magic's extraction and list its npn13G2 emitter windows.

Magic derives a resistor from layers that lie in one cell, and the drawn
resistor legs take their implants and EXTBlock from the cell that places
them, so Magic reads the cell flat. Only the top cell's labels are kept,
because a label inside a block would name a net of the macro.

Magic's npn13G2 emitter terminal has no contact to the Metal1 over it, so the
windows are listed for extract_magic.tcl, which names the net of that Magic
node and of the Metal1 over it. Each window carries the device that it lies
over, the kit's TRANS region around it, so the completion can count a device's
emitters. The kit's fixed npn13G2 cell draws its window twice, so windows are
taken once a box."""

import argparse
import sys
from pathlib import Path

import gdstk

EMITTER_WINDOW = (33, 0)                    # EmWind
DEVICE_MARKER = (26, 0)                     # TRANS, one region a bipolar device
NO_DEVICE = "-"


class FlattenError(RuntimeError):
    pass


def flatten(gds, cell_name):
    """The cell flattened into one cell of its own name, the labels of its top level only."""
    library = gdstk.read_gds(str(gds))
    cell = next((one for one in library.cells if one.name == cell_name), None)
    if cell is None:
        raise FlattenError(f"no cell {cell_name} in {gds}")
    labels = [label.copy() for label in cell.labels]
    flat = cell.copy(cell_name).flatten()
    for label in list(flat.labels):
        flat.remove(label)
    flat.add(*labels)
    if not flat.polygons:
        raise FlattenError(f"cell {cell_name} in {gds} holds no shapes")
    out = gdstk.Library(library.name, unit=library.unit, precision=library.precision)
    out.add(flat)
    return out, flat


def windows(flat):
    """(box in um, device) of every distinct emitter window; device is NO_DEVICE off every TRANS region."""
    markers = flat.get_polygons(layer=DEVICE_MARKER[0], datatype=DEVICE_MARKER[1])
    regions = gdstk.boolean(markers, [], "or") if markers else []
    regions.sort(key=lambda region: tuple(region.bounding_box()[0][::-1]))
    boxes = set()
    for polygon in flat.get_polygons(layer=EMITTER_WINDOW[0], datatype=EMITTER_WINDOW[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.add(tuple(round(value, 4) for value in (x0, y0, x1, y1)))

    found = []
    for box in sorted(boxes):
        corners = [(box[0], box[1]), (box[2], box[1]), (box[2], box[3]), (box[0], box[3])]
        owners = [index for index, region in enumerate(regions) if all(gdstk.inside(corners, [region]))]
        found.append((box, f"d{owners[0] + 1}" if owners else NO_DEVICE))
    return found


def listing(flat):
    """Lines for extract_magic.tcl: the top cell's label texts, then the emitter windows."""
    names = sorted({label.text for label in flat.labels})
    lines = [f"label {name}" for name in names]
    lines += [f"emitter {x0:.4f} {y0:.4f} {x1:.4f} {y1:.4f} {device}" for (x0, y0, x1, y1), device in windows(flat)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flatten a drawn cell for Magic and list its emitter windows.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path, help="flat GDS")
    parser.add_argument("windows", type=Path, help="labels and emitter windows for extract_magic.tcl")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.gds.is_file():
            raise FlattenError(f"no file {arguments.gds}")
        library, flat = flatten(arguments.gds, arguments.cell)
    except (RuntimeError, OSError) as error:
        print(f"magic_input: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(arguments.out))
    arguments.windows.write_text(listing(flat))
    return 0


if __name__ == "__main__":
    sys.exit(main())
