# ==============================================================================
# draw_rf_diodes.py : rf_diodes layout from the kit's ESD cells
# ==============================================================================
"""Draw rf_diodes into build/layout/rf_diodes.gds.

The kit's diodevdd_2kv (mirrored, on the left) and diodevss_2kv (on the right)
are read from sg13g2_pr.gds at build time, with their PAD pins facing each
other. TopMetal1 and TopMetal2 straps run over the VDD pin, the two PAD pins
and the VSS pin. The diodes' guard rings reach the far straps on Metal3."""

import argparse
import datetime
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.draw_clamp_core import (CUT_AREA_UM2, PULSE_AMP, PULSE_DENSITY_A_PER_UM2, THICKNESS_UM,  # noqa: E402
                                     Drawing, add_layers, cut_rows, snap)

KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
CELL = "rf_diodes"

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
# Pin boxes in each cell's own frame, from its Metal1 and Metal2 pin shapes.
PINS = {
    "diodevdd_2kv": {"PAD": (-2.12, 7.755, 1.48, 29.315), "VDD": (7.34, 3.735, 10.94, 33.335),
                     "VSS": (0.0, 0.0, 9.72, 1.35)},
    "diodevss_2kv": {"PAD": (-2.08, 7.745, 1.52, 29.305), "VSS": (7.38, 3.725, 10.98, 33.325),
                     "VDD": (0.0, 35.7, 9.72, 37.05)},
}
CELL_HEIGHT = 37.05

# Via1 cuts that each cell has between its own Metal1 and Metal2, on the PAD
# and on the rail pin. The kit rates the cells for 2 kV HBM (1.33 A peak), so
# each cut layer stacked above a pin is given at least the same cut area.
KIT_VIA1 = {"PAD": 72, "VDD": 144, "VSS": 144}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# The straps are sized for 1 A at the clamp core's pulse density (0.02 A/um2
# of metal cross-section). The kit's technology LEF states only DC densities
# (15 mA/um on TopMetal1, 16 mA/um on TopMetal2), which do not apply to a
# 100 ns pulse.
STRAP_METALS = ("TopMetal1", "TopMetal2")
STRAP_WIDTH = 10.4
PAD_GAP = 1.0                      # between the two PAD pins, filled on Metal2
LOW, HIGH = -1.5, CELL_HEIGHT + 1.45
BAR = {"VSS": (LOW, 1.25), "VDD": (35.75, HIGH)}

# Left cell mirrored about x = LEFT_X, right cell placed at RIGHT_X
LEFT_X = 17.34
RIGHT_X = snap(LEFT_X + 2.12 + PAD_GAP + 2.08)


def placed(cell, pin):
    """A pin box of a placed cell, in the block's frame."""
    x0, y0, x1, y1 = PINS[cell][pin]
    if cell == "diodevdd_2kv":
        return snap(LEFT_X - x1), y0, snap(LEFT_X - x0), y1
    return snap(RIGHT_X + x0), y0, snap(RIGHT_X + x1), y1


def straps():
    """x extents of the three straps."""
    vdd_pin = placed("diodevdd_2kv", "VDD")
    vss_pin = placed("diodevss_2kv", "VSS")
    pad_left = placed("diodevdd_2kv", "PAD")[0]
    pad_right = placed("diodevss_2kv", "PAD")[2]
    middle = (pad_left + pad_right) / 2
    return {
        "VDD": (snap(vdd_pin[2] - STRAP_WIDTH), vdd_pin[2]),
        "RFPAD": (snap(middle - STRAP_WIDTH / 2), snap(middle + STRAP_WIDTH / 2)),
        "VSS": (vss_pin[0], snap(vss_pin[0] + STRAP_WIDTH)),
    }


def stack_cuts(box):
    """Cuts of each layer that Drawing.stack puts in a box, Metal2 up to TopMetal1."""
    x0, y0, x1, y1 = box
    counts = {}
    for layer, enclosure in (("Via2", 0.05), ("Via3", 0.05), ("Via4", 0.05), ("TopVia1", 0.42)):
        counts[layer] = len(cut_rows(x0, x1, layer, enclosure)) * len(cut_rows(y0, y1, layer, enclosure, rows=True))
    return counts


def densities():
    """Pulse density (A/um2) of each strap, and the worst ratio of kit cut area to stacked cut area."""
    thickness = sum(THICKNESS_UM[layer] for layer in STRAP_METALS)
    found = {}
    for net, (x0, x1) in straps().items():
        found[f"{net} strap"] = PULSE_AMP / ((x1 - x0) * thickness)
    for cell, pin in (("diodevdd_2kv", "PAD"), ("diodevss_2kv", "PAD"), ("diodevdd_2kv", "VDD"), ("diodevss_2kv", "VSS")):
        kit_area = KIT_VIA1[pin] * CUT_AREA_UM2["Via1"]
        for layer, count in stack_cuts(placed(cell, pin)).items():
            found[f"{cell} {pin} {layer} share"] = kit_area / (count * CUT_AREA_UM2[layer]) if count else math.inf
    return found


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(out):
    import gdstk

    kit_library = gdstk.read_gds(str(Path(os.environ["PDK_ROOT"]) / KIT_CELLS))
    kit = {cell.name: cell for cell in kit_library.cells}
    library = gdstk.Library("railclamp")
    top = Drawing(gdstk, CELL)

    # cells, PAD pins facing
    top.place(kit["diodevdd_2kv"], LEFT_X, 0.0, rotation=math.pi, mirrored=True)
    top.place(kit["diodevss_2kv"], RIGHT_X, 0.0)
    left_pad, right_pad = placed("diodevdd_2kv", "PAD"), placed("diodevss_2kv", "PAD")
    top.box("Metal2", left_pad[2], max(left_pad[1], right_pad[1]), right_pad[0], min(left_pad[3], right_pad[3]))

    # pin stacks up to TopMetal1
    for cell, pin in (("diodevdd_2kv", "PAD"), ("diodevss_2kv", "PAD"), ("diodevdd_2kv", "VDD"), ("diodevss_2kv", "VSS")):
        top.stack("Metal2", "TopMetal1", *placed(cell, pin))

    # straps on TopMetal1 and TopMetal2
    for net, (x0, x1) in straps().items():
        top.box_all(STRAP_METALS, x0, LOW, x1, HIGH)
        top.cuts("TopVia2", x0, LOW, x1, HIGH, 0.5)
        top.label("TopMetal2", net, (x0 + x1) / 2, CELL_HEIGHT / 2)

    # guard rings: diodevdd's VSS ring and diodevss's VDD ring to the far straps on Metal3
    for cell, net in (("diodevdd_2kv", "VSS"), ("diodevss_2kv", "VDD")):
        x0, y0, x1, y1 = placed(cell, net)
        bar_low, bar_high = BAR[net]
        top.stack("Metal1", "Metal3", x0 + 0.1, y0 + 0.05, x1 - 0.1, y1 - 0.05)
        strap = straps()[net]
        left, right = min(strap[0], x0) + 0.1, max(strap[1], x1) - 0.1
        top.box("Metal3", left, bar_low, right, bar_high)
        top.stack("Metal3", "TopMetal1", strap[0] + 0.1, bar_low, strap[1] - 0.1, bar_high)

    library.add(top.cell, kit["diodevdd_2kv"], kit["diodevss_2kv"])
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed header date keeps the GDS identical from run to run
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    return top.cell


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
PLOT_LAYERS = [
    ("NWell", "#c8e6c9"), ("Activ", "#66bb6a"), ("GatPoly", "#e53935"), ("PolyRes", "#c62828"), ("Metal1", "#1e88e5"),
    ("Metal2", "#8e24aa"), ("Metal3", "#fb8c00"), ("TopMetal2", "#546e7a"),
]


def plot_cell(gds, name, png, figure_size=(6, 5.5), columns=4):
    """A PNG of one drawn block, flattened, a few layers deep."""
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == name)
    figure, axes = pyplot.subplots(figsize=figure_size, dpi=110)
    add_layers(axes, cell, PLOT_LAYERS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name} as drawn by make layout-plot ({gds.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), fontsize=7, ncol=columns, frameon=False)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": None})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw rf_diodes from the kit's ESD cells.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "rf_diodes.gds")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the drawn layout")
    arguments = parser.parse_args(argv)

    found = densities()
    straps_worst = max(value for key, value in found.items() if key.endswith("strap"))
    cuts_worst = max(value for key, value in found.items() if key.endswith("share"))
    if straps_worst > PULSE_DENSITY_A_PER_UM2 or cuts_worst > 1.0:
        print(f"draw_rf_diodes: strap density {straps_worst:.4f} A/um2 (at most {PULSE_DENSITY_A_PER_UM2}),"
              f" kit cut area over stacked cut area {cuts_worst:.3f} (at most 1)", file=sys.stderr)
        return 1
    cell = draw(arguments.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"block_um = {x1 - x0:.2f} x {y1 - y0:.2f}")
    print(f"strap_density_worst = {straps_worst:.4f} A/um2")
    print(f"kit_cut_share_worst = {cuts_worst:.3f}")
    if arguments.plot:
        plot_cell(arguments.out, CELL, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
