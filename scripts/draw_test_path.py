# ==============================================================================
# draw_test_path.py : test_path layout from the kit's thick-oxide PCells
# ==============================================================================
"""Draw test_path into build/layout/test_path.gds.

P1, P2 and the inverter's PMOS share one n-well tied to VDD by a tap row under
them. The NMOS sits beside the well over its own substrate tie, and Rpd runs
along the bottom of the block. Each MOS and Rpd is one kit PCell, made one at
a time in a child run of $PYTHON_EXE (--device)."""

import argparse
import datetime
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp import netlist  # noqa: E402
from scripts.draw_clamp_core import LAYER, DeviceError, Drawing, kit_device, snap  # noqa: E402

KIT_PCELLS = Path("ihp-sg13g2/libs.tech/klayout/python")
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
SCHEMATIC = ROOT / "cells" / "test_path.spice"
WELLS = ROOT / "cells" / "railclamp_wells.spice"
WELL_INSTANCE = "xtest_well"
CELL = "test_path"

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes as in cells/test_path.spice; the script refuses to draw if they differ.
DEVICES = {
    "xp1":  ("pmosHV", {"w": "2u", "l": "1u", "ng": "1"}),
    "xp2":  ("pmosHV", {"w": "2u", "l": "1u", "ng": "1"}),
    "xpi":  ("pmosHV", {"w": "1u", "l": "1u", "ng": "1"}),
    "xni":  ("nmosHV", {"w": "1u", "l": "2u", "ng": "1"}),
    "xrpd": ("rhigh",  {"w": "0.5u", "l": "34u", "b": "0"}),
}

# PCell frame of a MOS: active from x 0, source/drain Metal1 columns 0.07 um
# in from each end, gate poly from x 0.34 to 0.34 + l, 0.18 um past the active
COLUMN = (0.07, 0.23)
GATE_START = 0.34
GATE_END_CAP = 0.18
CONTACT = 0.16

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Active origins (x, y) of each MOS. The PMOS row and the NMOS share their
# top edge, so every gate pad and track lines up.
ORIGIN = {
    "xp1": (0.0, 0.0),
    "xp2": (3.0, 0.0),
    "xpi": (6.0, 1.0),
    "xni": (11.0, 1.0),
}
ACTIVE_TOP = 2.0

WELL = (-1.0, -2.6, 8.7, 3.0)              # NWell of the three PMOS and the tap
WELL_GATE_OXIDE = (-0.7, -2.3, 8.4, 2.95)  # ThickGateOx over the well's devices and tap
NMOS_GATE_OXIDE = (10.6, 0.4, 14.1, 2.95)

TAP_Y = (-1.9, -1.3)                       # tap rows, N+ in the well and P+ beside it
WELL_TAP_X = (0.0, 7.68)
SUBSTRATE_TAP_X = (10.6, 14.1)

TEST_TRACK = (3.4, 3.7)                    # Metal2
TEST_B_TRACK = (4.2, 4.5)
RTOP_BAR = (-0.95, -0.65)                  # Metal1, P1 drain to P2 drain
PIN_LOW = -5.2                             # RTOP and TPAD leave the block downwards

RPD_Y = -4.25                              # lower edge of Rpd's body, rotated along x
RPD_RIGHT = 31.93                          # right end of the body
TEST_DOWN_X = (-2.50, -2.20)               # Metal2 from the TEST track to Rpd's left head


# ------------------------------------------------------------------------------
# Schematic check
# ------------------------------------------------------------------------------
def schematic_sizes(path=SCHEMATIC):
    """w, l and ng (or b) of every device line of the schematic, by instance name."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        sizes[words[0].lower()] = parameters
    return sizes


def check_schematic(path=SCHEMATIC):
    """Every drawn device with the schematic's w, l and ng; a difference is an error."""
    sizes = schematic_sizes(path)
    for name, (_, parameters) in DEVICES.items():
        if name not in sizes:
            raise ValueError(f"{path.name} has no {name}")
        for key in ("w", "l", "ng"):
            if key in parameters and sizes[name].get(key) != parameters[key]:
                raise ValueError(f"{name}: drawn {key}={parameters[key]}, schematic {key}={sizes[name].get(key)}")


def well_size():
    """Area (um2) and perimeter (um) of the drawn n-well."""
    x0, y0, x1, y1 = WELL
    return (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))


def check_well_junction(path=WELLS):
    """The junction of this block in the macro's well include must be the drawn well's."""
    found = netlist.junction_size(path, WELL_INSTANCE)
    area, perimeter = well_size()
    if not all(math.isclose(a, b, rel_tol=1e-3) for a, b in zip(found, (area, perimeter))):
        raise ValueError(f"{Path(path).name}: {WELL_INSTANCE} has {found[0]:.3f} um2 and {found[1]:.3f} um,"
                         f" the drawn well {area:.3f} um2 and {perimeter:.3f} um")


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
def make_device(pcell, parameters, name, out):
    """Run in the kit's Python: one PCell into its own GDS."""
    pcells = Path(os.environ["PDK_ROOT"]) / KIT_PCELLS
    sys.path[:0] = [str(pcells), str(pcells / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    cell.name = name
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)


def device_gds(name):
    """One device of DEVICES, made once into build/."""
    pcell, parameters = DEVICES[name]
    cell_name = f"{CELL}_{name[1:]}"
    out = DEVICE_DIR / f"{cell_name}.gds"
    stamp = out.with_suffix(".json")
    wanted = json.dumps([pcell, parameters], sort_keys=True)
    if not stamp.is_file() or stamp.read_text() != wanted:
        out.unlink(missing_ok=True)
    stamp.unlink(missing_ok=True)
    kit_device(__file__, name, out, cell_name)
    stamp.write_text(wanted)
    return out, cell_name


def load_device(gdstk, name):
    path, cell_name = device_gds(name)
    library = gdstk.read_gds(str(path))
    return next(cell for cell in library.cells if cell.name == cell_name)


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------
def length_um(name):
    return float(DEVICES[name][1]["l"].rstrip("u"))


def width_um(name):
    return float(DEVICES[name][1]["w"].rstrip("u"))


def columns(name):
    """Centres of the source/drain columns of a MOS, left then right."""
    x, _ = ORIGIN[name]
    right = 2 * GATE_START + length_um(name)
    middle = (COLUMN[0] + COLUMN[1]) / 2
    return x + middle, x + right - middle


def gate_centre(name):
    x, _ = ORIGIN[name]
    return x + GATE_START + length_um(name) / 2


def contact_row(top, x0, x1, y):
    """Contacts at 0.36 um pitch along a row, centred on y."""
    step = 0.36
    count = int((x1 - x0 - 0.16) / step) + 1
    start = (x0 + x1) / 2 - (count - 1) * step / 2
    for index in range(count):
        cx = start + index * step
        top.box("Cont", cx - CONTACT / 2, y - CONTACT / 2, cx + CONTACT / 2, y + CONTACT / 2)


def via1(top, x, y):
    top.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def column_pad(top, x, y):
    """A Metal1 pad 0.3 by 0.5 um on a source/drain column, with one Via1."""
    top.box("Metal1", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    top.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    via1(top, x, y)


def gate_contact(top, name, track):
    """Poly pad above the gate, contacted, with a Metal1 riser to a Metal2 track."""
    x = gate_centre(name)
    poly_top = ACTIVE_TOP + GATE_END_CAP
    x0 = ORIGIN[name][0] + GATE_START
    top.box("GatPoly", x0, poly_top - 0.05, x0 + length_um(name), poly_top + 0.6)
    top.box("Cont", x - CONTACT / 2, poly_top + 0.22, x + CONTACT / 2, poly_top + 0.38)
    top.box("Metal1", x - 0.23, poly_top + 0.17, x + 0.23, poly_top + 0.43)
    top.box("Metal1", x - 0.15, poly_top + 0.17, x + 0.15, track[1])
    top.box("Metal2", x - 0.15, track[0], x + 0.15, track[1])
    via1(top, x, sum(track) / 2)


def tap_row(top, x0, x1, substrate):
    y0, y1 = TAP_Y
    top.box("Activ", x0, y0, x1, y1)
    if substrate:
        top.box("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    top.box("Metal1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    contact_row(top, x0 + 0.05, x1 - 0.05, (y0 + y1) / 2)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def draw(out):
    import gdstk

    check_schematic()
    check_well_junction()
    library = gdstk.Library("railclamp")
    top = Drawing(gdstk, CELL)
    cells = {name: load_device(gdstk, name) for name in DEVICES}

    # wells, thick oxide and taps
    top.box("NWell", *WELL)
    top.box("ThickGateOx", *WELL_GATE_OXIDE)
    top.box("ThickGateOx", *NMOS_GATE_OXIDE)
    tap_row(top, *WELL_TAP_X, substrate=False)
    tap_row(top, *SUBSTRATE_TAP_X, substrate=True)

    # MOS devices
    for name, (x, y) in ORIGIN.items():
        top.place(cells[name], x, y)

    # VDD: P1 and the inverter PMOS sources down to the well tap
    for name in ("xp1", "xpi"):
        left, _ = columns(name)
        top.box("Metal1", left - 0.08, TAP_Y[1] - 0.05, left + 0.08, ORIGIN[name][1] + 0.1)

    # VSS: NMOS source down to the substrate tap
    left, _ = columns("xni")
    top.box("Metal1", left - 0.08, TAP_Y[1] - 0.05, left + 0.08, ORIGIN["xni"][1] + 0.1)

    # RTOP: P1 and P2 drains joined under the row, out on Metal2
    p1_drain = columns("xp1")[1]
    p2_drain = columns("xp2")[0]
    for x in (p1_drain, p2_drain):
        top.box("Metal1", x - 0.08, RTOP_BAR[0], x + 0.08, 0.1)
    top.box("Metal1", p1_drain - 0.08, RTOP_BAR[0], p2_drain + 0.08, RTOP_BAR[1])
    rtop_x = (p1_drain + p2_drain) / 2
    top.box("Metal1", rtop_x - 0.15, RTOP_BAR[0], rtop_x + 0.15, RTOP_BAR[1])
    top.box("Metal2", rtop_x - 0.15, PIN_LOW, rtop_x + 0.15, RTOP_BAR[1])
    via1(top, rtop_x, sum(RTOP_BAR) / 2)

    # TPAD: P2 source out on Metal2
    tpad_x = columns("xp2")[1]
    top.box("Metal1", tpad_x - 0.08, -0.6, tpad_x + 0.08, 0.1)
    column_pad(top, tpad_x, -0.7)
    top.box("Metal2", tpad_x - 0.15, PIN_LOW, tpad_x + 0.15, -0.7)

    # TEST and TEST_B tracks
    for name in ("xp1", "xpi", "xni"):
        gate_contact(top, name, TEST_TRACK)
    gate_contact(top, "xp2", TEST_B_TRACK)
    top.box("Metal2", TEST_DOWN_X[0], TEST_TRACK[0], gate_centre("xni") + 0.15, TEST_TRACK[1])
    test_b_right = columns("xni")[1]
    top.box("Metal2", gate_centre("xp2") - 0.15, TEST_B_TRACK[0], test_b_right + 0.15, TEST_B_TRACK[1])
    for name in ("xpi", "xni"):
        drain = columns(name)[1]
        top.box("Metal1", drain - 0.08, ACTIVE_TOP - 0.1, drain + 0.08, TEST_B_TRACK[0])
        top.box("Metal1", drain - 0.15, TEST_B_TRACK[0], drain + 0.15, TEST_B_TRACK[1])
        via1(top, drain, sum(TEST_B_TRACK) / 2)

    # Rpd along the bottom, rotated so the body runs from right - l to right
    rpd_length = length_um("xrpd")
    top.place(cells["xrpd"], RPD_RIGHT, RPD_Y, rotation=3.141592653589793 / 2)
    head_low, head_high = 0.15, 0.41            # the PCell's Metal1 heads beyond each end
    left_head = (RPD_RIGHT - rpd_length - head_high, RPD_RIGHT - rpd_length - head_low)
    right_head = (RPD_RIGHT + head_low, RPD_RIGHT + head_high)
    middle_y = RPD_Y + 0.25

    # TEST down to Rpd's left head
    top.box("Metal2", TEST_DOWN_X[0], middle_y - 0.2, TEST_DOWN_X[1], TEST_TRACK[1])
    top.box("Metal1", left_head[0], middle_y - 0.2, left_head[1], middle_y + 0.2)
    via1(top, sum(left_head) / 2, middle_y)

    # VSS from the substrate tap along the tap row to Rpd's right head
    top.box("Metal1", SUBSTRATE_TAP_X[1] - 0.5, TAP_Y[0] + 0.05, right_head[1] + 0.1, TAP_Y[1] - 0.05)
    top.box("Metal1", right_head[0] - 0.1, middle_y - 0.23, right_head[1] + 0.1, TAP_Y[1] - 0.05)

    # pins on Metal2
    vdd_x = WELL_TAP_X[0] + 0.6
    vss_x = SUBSTRATE_TAP_X[0] + 1.0
    for x in (vdd_x, vss_x):
        top.box("Metal2", x - 0.4, TAP_Y[0] + 0.05, x + 0.4, TAP_Y[1] - 0.05)
        via1(top, x, sum(TAP_Y) / 2)
    top.label("Metal2", "VDD", vdd_x, sum(TAP_Y) / 2)
    top.label("Metal2", "VSS", vss_x, sum(TAP_Y) / 2)
    top.label("Metal2", "TEST", sum(TEST_DOWN_X) / 2, 0.0)
    top.label("Metal2", "TPAD", tpad_x, PIN_LOW + 0.2)
    top.label("Metal2", "RTOP", rtop_x, PIN_LOW + 0.2)

    for cell in [top.cell] + list(cells.values()):
        library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed header date keeps the GDS identical from run to run
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    return top.cell


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
def plot(gds, png):
    from scripts.draw_rf_diodes import PLOT_LAYERS, plot_cell
    plot_cell(gds, CELL, png, figure_size=(8, 3.6), columns=len(PLOT_LAYERS))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw test_path from the kit's PCells.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "test_path.gds")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the drawn layout")
    parser.add_argument("--device", help=argparse.SUPPRESS)
    parser.add_argument("--device-out", type=Path, help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    if arguments.device:
        pcell, parameters = DEVICES[arguments.device]
        make_device(pcell, parameters, f"{CELL}_{arguments.device[1:]}", arguments.device_out)
        return 0

    try:
        cell = draw(arguments.out)
    except (ValueError, DeviceError) as error:
        print(f"draw_test_path: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = cell.bounding_box()
    area, perimeter = well_size()
    print(f"block_um = {x1 - x0:.2f} x {y1 - y0:.2f}")
    print(f"well_area_um2 = {area:.3f}")
    print(f"well_perimeter_um = {perimeter:.3f}")
    if arguments.plot:
        plot(arguments.out, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
