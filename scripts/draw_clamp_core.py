# ==============================================================================
# draw_clamp_core.py : clamp_core layout
# ==============================================================================
"""Draw clamp_core into build/layout/clamp_core.gds. The core's rail resistance
and the junction of its n-well go into the macro's rail and well includes,
which scripts/draw_railclamp.py writes.

The rail and density checks follow from the floorplan numbers alone, so
--check-only runs without the kit. The GDS needs the kit: its fixed npn13G2, rhigh and rppd cells
from sg13g2_pr.gds, and the Nx = 4 npn13G2 and the base capacitor from the kit's
KLayout PCells, which this script makes in child runs of $PYTHON_EXE (--device)."""

import argparse
import datetime
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp.design import (BALLAST_LENGTH_UM, BALLAST_WIDTH_UM, BASE_CAP_L_UM, BASE_CAP_W_UM, DESIGN,  # noqa: E402
                              EMITTERS_PER_UNIT, HEAD_UM, LEG_PITCH_UM, LEG_WIDTH_UM, TAP_ROW_UM, UNITS,
                              WELL_ENCLOSURE_UM, block, rppd_length_um)

DESIGN_R_OHM = DESIGN["r_ohm"]
DESIGN_RA_OHM = DESIGN["ra_ohm"]
RO_LEG_UM = round(rppd_length_um(2 * DESIGN["ro_ohm"]), 2)   # each of two parallel legs, as netlisted
UNIT_NX = EMITTERS_PER_UNIT

KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
KIT_PCELLS = Path("ihp-sg13g2/libs.tech/klayout/python")
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "SalBlock":  (28, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "EXTBlock":  (111, 0),
    "PolyRes":   (128, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# Sheet and cut resistances of the kit's typical interconnect stack
# (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ and RPV).
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
THICKNESS_UM = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49,
                "Metal5": 0.49, "TopMetal1": 2.0, "TopMetal2": 3.0}
CUT_AREA_UM2 = {"Via1": 0.0361, "Via2": 0.0361, "Via3": 0.0361, "Via4": 0.0361,
                "TopVia1": 0.1764, "TopVia2": 0.81}

# Cut sizes, spaces and enclosures of the kit's DRC deck (V1, Vn, TV1, TV2)
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.90}
CUT_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}

# Via1 to Via4 arrays of more than three rows and columns need 0.29 um in one
# direction (V1.b1, Vn.b1); every array here takes it between rows
ROW_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}

# Pulse current density allowed in every metal and cut for 1 A over 100 ns.
# It is a design value of this block, not a kit rule, because the kit's text
# files state no pulse limit. It is a fifth of the usual ESD sizing figure for
# aluminium under a 100 ns pulse (about 0.1 A/um2), since the pulse may start
# at 125 C.
PULSE_DENSITY_A_PER_UM2 = 0.02
PULSE_AMP = 1.0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Every unit cell is the PCell's own frame: bounding box x -3.35 to 8.90,
# y -3.33 to 3.78, emitters on Metal2 at y -0.785 to 0.77, collector on Metal1
# above, base on Metal1 below. Odd rows are mirrored, so two rows share each
# VDD stripe and two each VSS stripe, and VDD meets VSS once a row. The rail
# capacitance charges from the supply during the 100 ns ramp, which is why
# VDD and VSS never run side by side closer than 1 um below TopMetal1.
UNIT_BOX = (-3.35, -3.33, 8.90, 3.78)

# Emitter ballast: one rsil right of every unit, current along x, its width
# along y between the base strap and the mirrored row's ballast. Its
# EXTBlock must keep 0.31 um from every pSD (EXT.c), so the poly keeps
# 0.49 um from the unit's ring and from the next unit's.
RSIL_HEAD = 0.35                     # contact head of the kit's rsil cell
BALLAST_SPACE = 0.49                 # poly to pSD, through the EXTBlock
BALLAST_LOW = -0.80                  # base strap top plus the 0.22 um wide-line space
BALLAST_HIGH = round(BALLAST_LOW + BALLAST_WIDTH_UM, 3)
BALLAST_LEFT = UNIT_BOX[2] + BALLAST_SPACE
BALLAST_RIGHT = BALLAST_LEFT + 2 * RSIL_HEAD + BALLAST_LENGTH_UM
BALLAST_PAD = 1.2                    # via pad of each head, from the far edge of its contact bar
BALLAST_TOP_LIMIT = 4.40             # keeps 0.2 um of poly space to the mirrored row's ballast

ACTIVE_COLUMNS = 8
ACTIVE_ROWS = 12
PITCH_X = round(BALLAST_RIGHT + BALLAST_SPACE - UNIT_BOX[0], 3)
PITCH_Y = 9.0
SPINE_GAP = 2.4
RAIL_GAP = 2.0
BUS_WIDTH = 15.0
STRIPE_INSET = 2.05                  # stripes 4.9 um wide, under the 5 um of the wide TopMetal2 space rule

# unit straps and pads, in a normal row's frame
EMITTER_STRAP = (-0.925, -0.785, 6.475, 0.77)
COLLECTOR_STRAP = (-0.925, 1.02, 6.475, 3.40)     # Metal1
COLLECTOR_METAL2 = (-0.925, 1.55, 6.475, 3.40)    # kept 0.78 um off the emitter strap
BASE_STRAP = (-0.975, -1.42, 6.525, -1.02)
VSS_PAD = (-0.925, -4.50, 6.475, 0.52)            # Metal3 and Metal4
VDD_PAD = (-0.925, 1.55, 6.475, 4.50)
VSS_PAD_TOP = (-3.00, -4.50, 8.55, 0.52)          # Metal5, wide for TopVia1
VDD_PAD_TOP = (-3.00, 1.55, 8.55, 4.50)
EMITTER_VIAS_IN_CELL = 32                         # Via1 of the PCell, 8 a finger

# base capacitor under the resistor block, its Metal5 on the core's bottom edge
MIM_METAL5_ENCLOSURE = 0.6           # MIM.c, as the kit's cmim PCell draws it
BASE_CAP_WELL_GAP = 4.6              # clear of the WELL and ANODE leads at the well's left edge
BASE_FEED_WIDTH = 1.0

STRING_PITCH = 7.2
STRING_Y = -9.5
STRING_SPINE_GAP = 10.9              # q6, leftmost, right of the BASE spine; q1 nearest the resistors


@dataclass(frozen=True)
class Stack:
    """Cut counts of one unit's connection from its device terminal to TopMetal1.

    A key is a cut layer, or a layer and a place ("Via1 emitter head") where
    one connection crosses the same layer twice."""
    cuts: dict
    metal_ohm: float = 0.0

    def ohms(self):
        return self.metal_ohm + sum(CUT_OHM[key.split()[0]] / count for key, count in self.cuts.items())


@dataclass(frozen=True)
class Stripe:
    low: float
    high: float
    rows: tuple                      # active rows that it serves

    @property
    def middle(self):
        return (self.low + self.high) / 2

    @property
    def width(self):
        return self.high - self.low


def grid_count(span, layer, space):
    """Cuts that fit along span at the deck's least size and the given space."""
    return max(0, math.floor((span + space) / (CUT_SIZE[layer] + space) + 1e-9))


def cut_rows(low, high, layer, enclosure, rows=False):
    """Lower edges of the cuts that fit between low and high with the given enclosure."""
    space = (ROW_SPACE if rows else CUT_SPACE)[layer]
    count = grid_count(high - low - 2 * enclosure, layer, space)
    step = CUT_SIZE[layer] + space
    used = count * CUT_SIZE[layer] + (count - 1) * space
    start = low + enclosure + (high - low - 2 * enclosure - used) / 2
    return [snap(start + index * step) for index in range(count)]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def overlap(first, second):
    """The common part of two boxes (x0, y0, x1, y1)."""
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


# ------------------------------------------------------------------------------
# Ballast geometry
# ------------------------------------------------------------------------------
# Boxes in a normal row's frame. The contact bar of the kit's rsil head lies
# 0.07 um in from the head's outer edge and is 0.16 um long, and its Metal1
# covers it by 0.05 um.
def ballast_body():
    return (BALLAST_LEFT + RSIL_HEAD, BALLAST_LOW, BALLAST_RIGHT - RSIL_HEAD, BALLAST_HIGH)


def ballast_pads():
    """Via pads of the emitter head (left) and the ground head (right)."""
    low, high = BALLAST_LOW + 0.02, BALLAST_HIGH - 0.15
    left_edge = BALLAST_LEFT + 0.28
    right_edge = BALLAST_RIGHT - 0.28
    return (left_edge - BALLAST_PAD, low, left_edge, high), (right_edge, low, right_edge + BALLAST_PAD, high)


def ballast_head_cuts():
    x0, y0, x1, y1 = ballast_pads()[0]
    return len(cut_rows(x0, x1, "Via1", 0.05)) * len(cut_rows(y0, y1, "Via1", 0.05, rows=True))


def ballast_strap():
    """Metal3 and Metal4 from the ground head back over the unit's VSS pad."""
    return (VSS_PAD[2] - 1.0, BALLAST_LOW + 0.02, ballast_pads()[1][2], VSS_PAD[3])


def ballast_strap_ohm():
    """The strap's two metals in parallel, from the VSS pad's edge to the ground pad's middle."""
    x0, y0, x1, y1 = ballast_strap()
    squares = ((ballast_pads()[1][0] + x1) / 2 - VSS_PAD[2]) / (y1 - y0)
    return squares / (1 / SHEET_OHM["Metal3"] + 1 / SHEET_OHM["Metal4"])


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
class Plan:
    """Positions of the units, stripes, buses, string, Ro and the resistor block."""

    def __init__(self):
        if ACTIVE_COLUMNS * ACTIVE_ROWS != UNITS:
            raise ValueError(f"{ACTIVE_COLUMNS} by {ACTIVE_ROWS} units, but main_array has {UNITS}")
        if BALLAST_HIGH > BALLAST_TOP_LIMIT:
            raise ValueError(f"a ballast {BALLAST_WIDTH_UM} um wide reaches the mirrored row's")
        self.columns = ACTIVE_COLUMNS + 2
        self.rows = ACTIVE_ROWS + 2
        self.resistors = block(DESIGN_R_OHM, DESIGN_RA_OHM)

        # array: one dummy column and row on every edge
        self.unit_x = [snap(column * PITCH_X + (SPINE_GAP if column > self.columns // 2 - 1 else 0))
                       for column in range(self.columns)]
        self.unit_y = [snap(row * PITCH_Y) for row in range(self.rows)]
        self.array_left = snap(self.unit_x[0] + UNIT_BOX[0])
        self.array_right = snap(self.unit_x[-1] + UNIT_BOX[2])
        middle = self.columns // 2 - 1
        slot_end = BALLAST_RIGHT + BALLAST_SPACE
        self.spine_x = snap((self.unit_x[middle] + slot_end + self.unit_x[middle + 1] + UNIT_BOX[0]) / 2)

        # stripes: VDD between a normal row and the mirrored one above it,
        # VSS between a mirrored row and the normal one above it
        self.vdd_stripes, self.vss_stripes = [], []
        edges = [self.unit_y[0] - PITCH_Y] + self.unit_y + [self.unit_y[-1] + PITCH_Y]
        for index in range(len(edges) - 1):
            below, above = index - 1, index
            served = tuple(row for row in (below, above) if 0 < row < self.rows - 1)
            stripe = Stripe(snap(edges[index] + STRIPE_INSET), snap(edges[index + 1] - STRIPE_INSET), served)
            (self.vss_stripes if index % 2 == 0 else self.vdd_stripes).append(stripe)
        self.tie_rows = [snap((edges[index] + edges[index + 1]) / 2) for index in range(0, len(edges) - 1, 2)]
        self.array_top = self.vss_stripes[-1].high

        # Z feed: VSS bus on the left with its pin at the bottom, VDD bus on
        # the right with its pin at the top, so every unit's path runs one
        # bus length and one row length of equal stripes
        self.vss_bus = (snap(self.array_left - RAIL_GAP - BUS_WIDTH), snap(self.array_left - RAIL_GAP))
        self.vdd_bus = (snap(self.array_right + RAIL_GAP), snap(self.array_right + RAIL_GAP + BUS_WIDTH))

        # resistor block right of the VDD bus, its well from design.block
        self.well_x = snap(self.vdd_bus[1] + 4.0)
        self.well_y = 0.0
        self.well_width = snap(self.resistors.width_um)
        self.well_height = snap(self.resistors.height_um)

        # band under the array: string, a tie row, then Ro
        last = DESIGN["n"] - 1
        self.string_x = [snap(self.spine_x + STRING_SPINE_GAP + (last - index) * STRING_PITCH)
                         for index in range(DESIGN["n"])]
        self.band_tie_y = -14.5
        self.ro_y = (-18.0, -19.0)
        self.ro_right = snap(self.spine_x - 1.6)
        self.ro_left = snap(self.ro_right - RO_LEG_UM)
        self.bottom = -23.0
        self.vss_pin_y = -21.5
        self.vdd_top = self.vdd_stripes[-1].high
        self.vdd_pin_y = snap(self.vdd_top - 2.0)

        # base capacitor: MIM under the resistor block, clear of the well and
        # of the core's outline
        self.cap_x = snap(self.well_x + BASE_CAP_WELL_GAP)
        self.cap_y = snap(self.bottom + MIM_METAL5_ENCLOSURE)
        plate = self.cap_metal5()
        if plate[3] > self.well_y - 1.0 or plate[2] > self.well_x + self.well_width:
            raise ValueError(f"a base capacitor of {BASE_CAP_W_UM} by {BASE_CAP_L_UM} um does not fit under the resistor block")

    def cap_box(self):
        """The MIM layer of the base capacitor."""
        return self.cap_x, self.cap_y, snap(self.cap_x + BASE_CAP_W_UM), snap(self.cap_y + BASE_CAP_L_UM)

    def cap_metal5(self):
        x0, y0, x1, y1 = self.cap_box()
        grow = MIM_METAL5_ENCLOSURE
        return snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow)

    # units ------------------------------------------------------------------
    def units(self):
        """(x, y, mirrored, active) of every unit cell, bottom row first."""
        for row, y in enumerate(self.unit_y):
            for column, x in enumerate(self.unit_x):
                edge = row in (0, self.rows - 1) or column in (0, self.columns - 1)
                yield x, y, row % 2 == 1, not edge

    def active_rows(self):
        return list(range(1, self.rows - 1))

    def active_columns(self):
        return self.unit_x[1:-1]

    # stacks -----------------------------------------------------------------
    def vdd_stack(self):
        x0, y0, x1, y1 = COLLECTOR_METAL2
        across = len(cut_rows(x0, x1, "Via1", 0.05))
        down = len(cut_rows(y0, y1, "Via1", 0.05, rows=True))
        top = overlap(VDD_PAD_TOP, (-1e3, STRIPE_INSET, 1e3, PITCH_Y - STRIPE_INSET))
        return Stack({
            "Via1": across * down,
            "Via2": across * down,
            "Via3": across * down,
            "Via4": across * down,
            "TopVia1": len(self.top_via1_columns()) * len(self.top_via1_rows(top)),
            "TopVia2": self.top_via2_share(self.vdd_stripes),
        })

    def vss_stack(self):
        """Emitter to the VSS stripe, less the ballast itself: the emitter
        strap, both ballast heads, the strap on Metal3 and Metal4 back to the
        unit's VSS pad, and that pad's stack."""
        x0, _, x1, _ = EMITTER_STRAP
        across = len(cut_rows(x0, x1, "Via3", 0.05))
        low_down = len(cut_rows(VSS_PAD[1], VSS_PAD[3], "Via3", 0.05, rows=True))
        head = ballast_head_cuts()
        top = overlap(VSS_PAD_TOP, (-1e3, -PITCH_Y + STRIPE_INSET, 1e3, -STRIPE_INSET))
        return Stack({
            "Via1": EMITTER_VIAS_IN_CELL,
            "Via1 emitter head": head,
            "Via1 ground head": head,
            "Via2 ground head": head,
            "Via3": across * low_down + head,
            "Via4": across * low_down,
            "TopVia1": len(self.top_via1_columns()) * len(self.top_via1_rows(top)),
            "TopVia2": self.top_via2_share(self.vss_stripes),
        }, metal_ohm=ballast_strap_ohm())

    def top_via1_columns(self):
        """Left edges of TopVia1 columns over one unit's Metal5 pad, in the unit's frame."""
        return cut_rows(VSS_PAD_TOP[0], VSS_PAD_TOP[2], "TopVia1", 0.1)

    def top_via1_rows(self, box):
        """TopVia1 rows where a Metal5 pad meets its stripe: 0.1 um of Metal5, 0.42 um of TopMetal1."""
        return cut_rows(box[1] + 0.42, box[3] - 0.42, "TopVia1", 0.0, rows=True)

    def top_via2_columns(self):
        return cut_rows(UNIT_BOX[0] + 0.53, UNIT_BOX[2] - 0.53, "TopVia2", 0.0)

    def top_via2_share(self, stripes):
        """TopVia2 cuts of one unit column in a stripe, shared by the most rows a stripe serves."""
        rows = len(cut_rows(stripes[1].low, stripes[1].high, "TopVia2", 0.5))
        most = max(len(stripe.rows) for stripe in stripes)
        return len(self.top_via2_columns()) * rows // most


# ------------------------------------------------------------------------------
# Rail resistance
# ------------------------------------------------------------------------------
def line_drops(positions, currents, ohm_per_um, feed=0.0):
    """Voltage drop at each tap of a line fed at feed, taps at increasing distance.

    Each segment carries the sum of the currents of the taps beyond it."""
    if len(positions) != len(currents):
        raise ValueError(f"{len(positions)} taps but {len(currents)} currents")
    if any(current < 0 for current in currents) or ohm_per_um <= 0:
        raise ValueError("tap currents and the line's resistance must be positive")
    order = sorted(range(len(positions)), key=lambda index: abs(positions[index] - feed))
    drops = [0.0] * len(positions)
    remaining = sum(currents)
    drop = 0.0
    last = feed
    for index in order:
        drop += remaining * ohm_per_um * abs(positions[index] - last)
        drops[index] = drop
        remaining -= currents[index]
        last = positions[index]
    return drops


def parallel_sheet(width_um, layers):
    """Ohm a um of one stripe of the given width on several metals in parallel."""
    return 1.0 / sum(width_um / SHEET_OHM[layer] for layer in layers)


TOP_METALS = ("TopMetal1", "TopMetal2")


@dataclass(frozen=True)
class Rails:
    vdd_ohm: float
    vss_ohm: float
    spread_ohm: float
    vdd_stack_ohm: float
    vss_stack_ohm: float

    @property
    def total_ohm(self):
        return self.vdd_ohm + self.vss_ohm


def rail_drops(stripes, columns, per_unit, pin_y, feed_x):
    """Drop of every unit (row, column) from the pin, along the bus and its stripe."""
    per_row = per_unit * len(columns)
    bus = parallel_sheet(BUS_WIDTH, TOP_METALS)
    loaded = [stripe for stripe in stripes if stripe.rows]
    bus_drops = line_drops([stripe.middle for stripe in loaded], [per_row * len(stripe.rows) for stripe in loaded],
                           bus, feed=pin_y)
    drops = {}
    for stripe, bus_drop in zip(loaded, bus_drops):
        along = line_drops(columns, [per_unit * len(stripe.rows)] * len(columns),
                           parallel_sheet(stripe.width, TOP_METALS), feed=feed_x)
        for row in stripe.rows:
            for column, drop in enumerate(along):
                drops[row, column] = bus_drop + drop
    return drops


def rail_resistance(plan):
    """Series resistance of each rail from its pin to the array, with 1 A shared evenly.

    Lateral current is taken on TopMetal1 and TopMetal2, and every unit's
    current crosses its whole via stack. The figure is the mean drop over the
    units divided by the pulse current."""
    rows = plan.active_rows()
    unit_middle = (EMITTER_STRAP[0] + EMITTER_STRAP[2]) / 2
    columns = [x + unit_middle for x in plan.active_columns()]
    per_unit = PULSE_AMP / (len(rows) * len(columns))
    vdd = rail_drops(plan.vdd_stripes, columns, per_unit, plan.vdd_pin_y, plan.vdd_bus[0])
    vss = rail_drops(plan.vss_stripes, columns, per_unit, plan.vss_pin_y, plan.vss_bus[1])
    vdd_stack = plan.vdd_stack().ohms()
    vss_stack = plan.vss_stack().ohms()
    vdd_units = [drop + per_unit * vdd_stack for drop in vdd.values()]
    vss_units = [drop + per_unit * vss_stack for drop in vss.values()]
    totals = [vdd[key] + vss[key] for key in vdd]
    return Rails(
        vdd_ohm=sum(vdd_units) / len(vdd_units) / PULSE_AMP,
        vss_ohm=sum(vss_units) / len(vss_units) / PULSE_AMP,
        spread_ohm=(max(totals) - min(totals)) / PULSE_AMP,
        vdd_stack_ohm=vdd_stack,
        vss_stack_ohm=vss_stack,
    )


def density_checks(plan):
    """Pulse current density in A/um2 of the most loaded metal and cut of each rail."""
    units = len(plan.active_rows()) * len(plan.active_columns())
    per_unit = PULSE_AMP / units
    thickness = THICKNESS_UM["TopMetal1"] + THICKNESS_UM["TopMetal2"]
    narrowest = min(stripe.width for stripe in plan.vdd_stripes + plan.vss_stripes)
    found = {
        "bus TopMetal1+2": PULSE_AMP / (BUS_WIDTH * thickness),
        "stripe TopMetal1+2": 2 * per_unit * len(plan.active_columns()) / (narrowest * thickness),
    }
    found["ballast ContBar"] = per_unit / ((BALLAST_WIDTH_UM - 0.14) * 0.16)
    for name, stack in (("VDD", plan.vdd_stack()), ("VSS", plan.vss_stack())):
        for layer, count in stack.cuts.items():
            found[f"{name} {layer}"] = per_unit / (count * CUT_AREA_UM2[layer.split()[0]])
    return found


# ------------------------------------------------------------------------------
# Includes
# ------------------------------------------------------------------------------
BANNER = "* " + "=" * 78


# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
MIM_DEVICE = "cmim"


def mim_cell_name():
    return f"cmim_w{BASE_CAP_W_UM:g}_l{BASE_CAP_L_UM:g}".replace(".", "p")


def make_device(name, pcell, parameters, out):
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


class DeviceError(RuntimeError):
    pass


def device_shapes(out, cell_name):
    """Shape count of cell_name in a device GDS, 0 where the file or the cell is missing or empty."""
    import gdstk

    try:
        library = gdstk.read_gds(str(out))
    except (OSError, RuntimeError):
        return 0
    cell = next((one for one in library.cells if one.name == cell_name), None)
    return len(cell.get_polygons()) if cell is not None else 0


def kit_device(script, device, out, cell_name):
    """A device GDS from a child run of $PYTHON_EXE, kept in build/ only once it holds its cell.

    A Python whose klayout cannot run the kit's PCells exits 0 and writes a GDS
    without cells, so the file is read back and removed when it is empty."""
    if out.is_file() and device_shapes(out, cell_name):
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    run = subprocess.run([python, str(Path(script).resolve()), "--device", str(device), "--device-out", str(out)],
                         capture_output=True, text=True)
    if run.returncode == 0 and device_shapes(out, cell_name):
        return out
    out.unlink(missing_ok=True)
    detail = run.stderr.strip().splitlines()[-1:] or [f"exit {run.returncode}, no {cell_name} in its GDS"]
    raise DeviceError(f"{python} could not make {cell_name} from the kit's PCell ({detail[0]}). "
                      f"Set PYTHON_EXE to a Python whose klayout runs the kit's PCells, such as /opt/eda/bin/python3")


def unit_cell_gds(nx):
    """The Nx = 4 unit from the kit's PCell, made once into build/."""
    return kit_device(__file__, nx, DEVICE_DIR / f"npn13G2_nx{nx}.gds", f"npn13G2_nx{nx}")


def mim_cell_gds():
    """The base capacitor from the kit's cmim PCell, made once into build/ at the design's size."""
    name = mim_cell_name()
    return kit_device(__file__, MIM_DEVICE, DEVICE_DIR / f"{name}.gds", name)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, gdstk, name):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                           (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, enclosure):
        """A full array of cuts inside the box, kept enclosure from its edges."""
        size = CUT_SIZE[layer]
        for x in cut_rows(x0, x1, layer, enclosure):
            for y in cut_rows(y0, y1, layer, enclosure, rows=True):
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.add(self.gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=TEXT_DATATYPE))

    def box_all(self, layers, x0, y0, x1, y1):
        for layer in layers:
            self.box(layer, x0, y0, x1, y1)

    def place(self, cell, x, y, rotation=0.0, mirrored=False):
        self.cell.add(self.gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirrored))

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal pads and full cut arrays from metal bottom up to metal top."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
        vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
        low, high = metals.index(bottom), metals.index(top)
        for index in range(low, high + 1):
            self.box(metals[index], x0, y0, x1, y1)
        for index in range(low, high):
            self.cuts(vias[index], x0, y0, x1, y1, 0.5 if vias[index] == "TopVia2" else 0.42 if vias[index] == "TopVia1" else 0.05)


def stretched_resistor(gdstk, kit, kind, length, name, width=0.5):
    """The kit's fixed rhigh, rppd or rsil cell with its body stretched to
    length and width.

    Implant, salicide-block and EXTBlock layers are left out here and drawn
    once over a whole group of legs, so neighbours at 1 um pitch do not leave
    slivers between their implants."""
    source = kit[kind]
    body = {"rhigh": 0.96, "rppd": 0.5, "rsil": 0.5}[kind]
    shared = {LAYER[layer] for layer in ("nSD", "pSD", "SalBlock", "EXTBlock")}
    cell = gdstk.Cell(name)
    for polygon in source.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in shared or polygon.datatype != 0:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shift = length - body
        y0 = y0 + shift if y0 > body / 2 else y0
        y1 = y1 + shift if y1 > body / 2 else y1
        x0 = x0 + width - 0.5 if x0 > 0.25 else x0
        x1 = x1 + width - 0.5 if x1 > 0.25 else x1
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=polygon.layer, datatype=polygon.datatype))
    return cell


# resistor-leg frame: body x 0 to 0.5, y 0 to length; heads' Metal1 pads
# 0.15 to 0.41 beyond each end (the kit cell's own)
PAD_LOW, PAD_HIGH = 0.15, 0.41


def draw(plan, out):
    import gdstk

    library = gdstk.Library("railclamp")
    kit_library = gdstk.read_gds(str(Path(os.environ["PDK_ROOT"]) / KIT_CELLS))
    kit = {cell.name: cell for cell in kit_library.cells}
    string_cell = kit["npn13G2"]
    unit_library = gdstk.read_gds(str(unit_cell_gds(UNIT_NX)))
    unit_cell = next(cell for cell in unit_library.cells if cell.name == f"npn13G2_nx{UNIT_NX}")
    resistors = plan.resistors
    leg = resistors.r_leg_um
    rhigh_cell = stretched_resistor(gdstk, kit, "rhigh", snap(leg), "rhigh_leg")
    rppd_cell = stretched_resistor(gdstk, kit, "rppd", RO_LEG_UM, "rppd_leg")
    rsil_cell = stretched_resistor(gdstk, kit, "rsil", BALLAST_LENGTH_UM, "rsil_ballast", width=BALLAST_WIDTH_UM)
    mim_library = gdstk.read_gds(str(mim_cell_gds()))
    mim_cell = next(cell for cell in mim_library.cells if cell.name == mim_cell_name())
    top = Drawing(gdstk, "clamp_core")

    draw_array(top, plan, unit_cell, rsil_cell)
    draw_buses(top, plan)
    draw_resistor_block(top, plan, rhigh_cell)
    draw_string(top, plan, string_cell)
    draw_ro(top, plan, rppd_cell)
    draw_base_cap(top, plan, mim_cell)

    for cell in [top.cell, unit_cell, rhigh_cell, rppd_cell, rsil_cell, mim_cell, string_cell] + string_cell.dependencies(True):
        if cell not in library.cells:
            library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    # a fixed header date keeps the GDS identical from run to run
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    return top.cell


# ------------------------------------------------------------------------------
# Main array
# ------------------------------------------------------------------------------
def local(x, y, mirrored, box):
    """A box given in a normal row's frame, placed at a unit origin."""
    x0, y0, x1, y1 = box
    if mirrored:
        y0, y1 = -y1, -y0
    return x + x0, y + y0, x + x1, y + y1


def draw_array(top, plan, unit_cell, rsil_cell):
    for x, y, mirrored, active in plan.units():
        top.place(unit_cell, x, y, mirrored=mirrored)

        # VSS pad up to the stripe, over the emitter strap
        top.box_all(("Metal3", "Metal4"), *local(x, y, mirrored, VSS_PAD))
        top.box("Metal5", *local(x, y, mirrored, VSS_PAD_TOP))
        for via in ("Via3", "Via4"):
            top.cuts(via, *local(x, y, mirrored, VSS_PAD), 0.05)
        stripe = (-1e3, -PITCH_Y + STRIPE_INSET, 1e3, -STRIPE_INSET)
        draw_top_via1(top, plan, x, y, mirrored, overlap(VSS_PAD_TOP, stripe))

        if not active:
            # dummy: emitter straight to the VSS pad, and collector, base and
            # emitter tied together beside the last finger
            emitter = (EMITTER_STRAP[0], EMITTER_STRAP[1], EMITTER_STRAP[2], VSS_PAD[3])
            top.cuts("Via2", *local(x, y, mirrored, emitter), 0.05)
            top.box("Metal1", *local(x, y, mirrored, (6.40, -1.26, 6.90, 1.46)))
            top.box("Metal2", *local(x, y, mirrored, (6.40, EMITTER_STRAP[1], 6.90, EMITTER_STRAP[3])))
            top.cuts("Via1", *local(x, y, mirrored, (6.40, -0.70, 6.90, 0.70)), 0.05)
            continue

        # collector up to the VDD stripe
        top.box("Metal1", *local(x, y, mirrored, COLLECTOR_STRAP))
        top.box("Metal2", *local(x, y, mirrored, COLLECTOR_METAL2))
        top.box_all(("Metal3", "Metal4"), *local(x, y, mirrored, VDD_PAD))
        top.box("Metal5", *local(x, y, mirrored, VDD_PAD_TOP))
        for via in ("Via1", "Via2", "Via3", "Via4"):
            top.cuts(via, *local(x, y, mirrored, COLLECTOR_METAL2), 0.05)
        stripe = (-1e3, STRIPE_INSET, 1e3, PITCH_Y - STRIPE_INSET)
        draw_top_via1(top, plan, x, y, mirrored, overlap(VDD_PAD_TOP, stripe))

        draw_ballast(top, x, y, mirrored, rsil_cell)

    # TopMetal stripes, VSS from the left bus and VDD to the right bus, each
    # TopMetal1 and TopMetal2 pair tied by its own TopVia2 array
    for stripe in plan.vss_stripes:
        top.box_all(TOP_METALS, plan.vss_bus[0], stripe.low, plan.array_right, stripe.high)
        draw_top_via2(top, plan, stripe)
    for stripe in plan.vdd_stripes:
        top.box_all(TOP_METALS, plan.array_left, stripe.low, plan.vdd_bus[1], stripe.high)
        draw_top_via2(top, plan, stripe)

    # BASE: one strap along each row, all joined by a spine in the middle
    # column gap, so both halves of every row see the same strap
    first, last = plan.active_columns()[0], plan.active_columns()[-1]
    for row in plan.active_rows():
        y, mirrored = plan.unit_y[row], row % 2 == 1
        strap = local(first, y, mirrored, BASE_STRAP)
        top.box("Metal1", strap[0], strap[1], last + BASE_STRAP[2], strap[3])
        top.cuts("Via1", plan.spine_x - 0.5, strap[1], plan.spine_x + 0.5, strap[3], 0.05)
    highest = local(0, plan.unit_y[plan.active_rows()[-1]], plan.active_rows()[-1] % 2 == 1, BASE_STRAP)
    top.box("Metal2", plan.spine_x - 0.5, plan.ro_y[1] - 0.5, plan.spine_x + 0.5, highest[3])

    # substrate ties between the bases of two rows, on a Metal3 line that
    # joins the VSS pads of both
    for y in plan.tie_rows:
        draw_tie_row(top, y - 0.3, y + 0.3, plan.array_left, plan.array_right)
        top.box("Metal3", plan.array_left, y - 0.3, plan.array_right, y + 0.3)
        for x in plan.unit_x:
            for offset in (0.0, 3.0, 6.0):
                top.cuts("Via1", x + offset - 0.4, y - 0.25, x + offset + 0.4, y + 0.25, 0.05)
                top.cuts("Via2", x + offset - 0.4, y - 0.25, x + offset + 0.4, y + 0.25, 0.05)
                top.box("Metal2", x + offset - 0.4, y - 0.25, x + offset + 0.4, y + 0.25)


def draw_ballast(top, x, y, mirrored, rsil_cell):
    """The unit's rsil from its emitter strap to its VSS pad."""
    body = local(x, y, mirrored, ballast_body())
    top.place(rsil_cell, body[2], body[1], rotation=math.pi / 2)
    poly = local(x, y, mirrored, (BALLAST_LEFT, BALLAST_LOW, BALLAST_RIGHT, BALLAST_HIGH))
    top.box("EXTBlock", poly[0] - 0.18, poly[1] - 0.18, poly[2] + 0.18, poly[3] + 0.18)

    # emitter strap on Metal2 out to the left head
    emitter_pad, ground_pad = ballast_pads()
    top.box("Metal2", *local(x, y, mirrored, (EMITTER_STRAP[2] - 0.5, EMITTER_STRAP[1], emitter_pad[2], EMITTER_STRAP[3])))
    top.box_all(("Metal1", "Metal2"), *local(x, y, mirrored, emitter_pad))
    top.cuts("Via1", *local(x, y, mirrored, emitter_pad), 0.05)

    # right head up to Metal4, then back to the VSS pad
    top.box_all(("Metal1", "Metal2", "Metal3", "Metal4"), *local(x, y, mirrored, ground_pad))
    for via in ("Via1", "Via2", "Via3"):
        top.cuts(via, *local(x, y, mirrored, ground_pad), 0.05)
    top.box_all(("Metal3", "Metal4"), *local(x, y, mirrored, ballast_strap()))


def draw_top_via1(top, plan, x, y, mirrored, box):
    for column in plan.top_via1_columns():
        for row in plan.top_via1_rows(box):
            top.box("TopVia1", *local(x, y, mirrored, (column, row, column + 0.42, row + 0.42)))


def draw_top_via2(top, plan, stripe):
    rows = cut_rows(stripe.low, stripe.high, "TopVia2", 0.5)
    for x in plan.unit_x:
        for column in plan.top_via2_columns():
            for row in rows:
                top.box("TopVia2", x + column, row, x + column + 0.9, row + 0.9)


def draw_tie_row(top, y0, y1, x0, x1):
    """A contacted P+ row with Metal1 over it."""
    top.box("Activ", x0, y0, x1, y1)
    top.box("pSD", x0 - 0.2, y0 - 0.3, x1 + 0.2, y1 + 0.3)
    top.box("Metal1", x0, y0 + 0.05, x1, y1 - 0.05)
    step = 0.36
    middle = (y0 + y1) / 2
    for index in range(math.floor((x1 - x0 - 0.14) / step)):
        cx = x0 + 0.14 + index * step
        top.box("Cont", cx, middle - 0.08, cx + 0.16, middle + 0.08)


# ------------------------------------------------------------------------------
# Buses and pins
# ------------------------------------------------------------------------------
def draw_buses(top, plan):
    buses = ((plan.vss_bus, plan.bottom, plan.array_top), (plan.vdd_bus, plan.well_y, plan.vdd_top))
    for (x0, x1), low, high in buses:
        top.box_all(TOP_METALS, x0, low, x1, high)
        top.cuts("TopVia2", x0, low, x1, high, 0.5)
    top.label("TopMetal2", "VDD", sum(plan.vdd_bus) / 2, plan.vdd_pin_y)
    top.label("TopMetal2", "VSS", sum(plan.vss_bus) / 2, plan.vss_pin_y)


# ------------------------------------------------------------------------------
# R and RA
# ------------------------------------------------------------------------------
def leg_x(plan, slot):
    """Left edge of leg slot; slot 0 is rightmost, so R's and RA's far ends face the string."""
    legs = plan.resistors.r_segments + plan.resistors.ra_segments
    return snap(plan.well_x + WELL_ENCLOSURE_UM + (legs - 1 - slot) * LEG_PITCH_UM + (LEG_PITCH_UM - LEG_WIDTH_UM) / 2)


def draw_resistor_block(top, plan, rhigh_cell):
    resistors = plan.resistors
    legs = resistors.r_segments + resistors.ra_segments
    length = snap(resistors.r_leg_um)
    x0, y0 = plan.well_x, plan.well_y
    x1, y1 = snap(x0 + plan.well_width), snap(y0 + plan.well_height)
    body_low = snap(y0 + WELL_ENCLOSURE_UM + TAP_ROW_UM + HEAD_UM)
    body_high = snap(body_low + length)

    # one n-well for both resistors, tied to VDD by the tap row under the legs
    top.box("NWell", x0, y0, x1, y1)
    tap = (x0 + 1.4, y0 + 1.4, x1 - 1.4, y0 + 2.2)
    top.box("Activ", *tap)
    top.box("Metal1", tap[0], tap[1] + 0.05, tap[2], tap[3] - 0.05)
    for index in range(math.floor((tap[2] - tap[0] - 0.14) / 0.36)):
        cx = tap[0] + 0.14 + index * 0.36
        top.box("Cont", cx, tap[1] + 0.32, cx + 0.16, tap[1] + 0.48)

    # R on even slots and RA on odd ones, interleaved so that they track
    left = leg_x(plan, legs - 1)
    right = leg_x(plan, 0) + LEG_WIDTH_UM
    for layer in ("pSD", "nSD", "EXTBlock"):
        top.box(layer, left - 0.2, body_low - 0.61, right + 0.2, body_high + 0.61)
    top.box("SalBlock", left - 0.2, body_low, right + 0.2, body_high)
    for slot in range(legs):
        top.place(rhigh_cell, leg_x(plan, slot), body_low)

    # R turns on Metal1 bars outside the pads, RA on Metal2 bars over the pads
    def pad(slot, end):
        x = leg_x(plan, slot)
        if end == "top":
            return x + 0.02, body_high + PAD_LOW, x + 0.48, body_high + PAD_HIGH
        return x + 0.02, body_low - PAD_HIGH, x + 0.48, body_low - PAD_LOW

    for chain, first, count in (("R", 0, resistors.r_segments), ("RA", 1, resistors.ra_segments)):
        slots = [first + 2 * index for index in range(count)]
        for index in range(count - 1):
            end = "top" if index % 2 == 0 else "bottom"
            a, b = pad(slots[index], end), pad(slots[index + 1], end)
            if chain == "R":
                outer = (max(a[3], b[3]) + 0.2, max(a[3], b[3]) + 0.5) if end == "top" else (min(a[1], b[1]) - 0.5, min(a[1], b[1]) - 0.2)
                for p in (a, b):
                    top.box("Metal1", p[0], min(p[1], outer[0]), p[2], max(p[3], outer[1]))
                top.box("Metal1", min(a[0], b[0]), outer[0], max(a[2], b[2]), outer[1])
            else:
                for p in (a, b):
                    top.box("Via1", p[0] + 0.135, p[1] + 0.035, p[0] + 0.325, p[1] + 0.225)
                top.box("Metal2", min(a[0], b[0]), a[1] - 0.02, max(a[2], b[2]), a[3] + 0.02)

    # ends: RA's first leg on the tap row (VDD), the others out on Metal2
    vdd_pad = pad(1, "bottom")
    top.box("Metal1", vdd_pad[0], tap[1] + 0.05, vdd_pad[2], vdd_pad[3])
    outer_ends = {0: "RTOP", legs - 2: "WELL", legs - 1: "ANODE"}
    for slot, net in outer_ends.items():
        p = pad(slot, "bottom")
        top.box("Via1", p[0] + 0.135, p[1] + 0.035, p[0] + 0.325, p[1] + 0.225)
        xm = (p[0] + p[2]) / 2
        low = {"RTOP": y0 - 3.0, "WELL": STRING_Y + 1.5, "ANODE": STRING_Y - 1.9}[net]
        top.box("Metal2", xm - 0.15, low, xm + 0.15, p[3])
    rtop = pad(0, "bottom")
    top.box("Metal2", rtop[0] - 0.2, y0 - 3.6, rtop[2] + 0.2, y0 - 2.6)
    top.label("Metal2", "RTOP", (rtop[0] + rtop[2]) / 2, y0 - 3.1)

    # tap row to the VDD bus on Metal3, its stack clear of the WELL and ANODE leads
    top.stack("Metal1", "Metal3", tap[0] + 2.5, tap[1] + 0.05, tap[0] + 5.5, tap[3] - 0.05)
    top.box("Metal3", plan.vdd_bus[0] + 1.0, tap[1] + 0.05, tap[0] + 5.5, tap[3] - 0.05)
    top.stack("Metal3", "TopMetal1", plan.vdd_bus[0] + 1.0, tap[1] - 0.6, plan.vdd_bus[0] + 4.0, tap[3] + 0.6)


# ------------------------------------------------------------------------------
# Trigger string
# ------------------------------------------------------------------------------
def draw_string(top, plan, string_cell):
    xs, y = plan.string_x, STRING_Y
    for x in xs:
        top.place(string_cell, x, y)

        # base pads widened down for the incoming Metal2/Metal3
        top.box("Metal1", x - 0.975, y - 1.9, x + 0.975, y - 1.02)

    # WELL: one strap over all collectors, fed from the resistor block on Metal3
    top.box("Metal1", xs[-1] - 0.925, y + 1.01, xs[0] + 0.925, y + 2.2)
    for x in xs:
        top.stack("Metal1", "Metal3", x - 0.6, y + 1.5, x + 0.6, y + 2.1)
    well_x = leg_x(plan, plan.resistors.r_segments + plan.resistors.ra_segments - 2) + 0.25
    top.box("Metal3", xs[-1] - 0.6, y + 1.5, well_x + 0.3, y + 2.1)
    top.cuts("Via2", well_x - 0.15, y + 1.5, well_x + 0.15, y + 2.1, 0.05)
    top.box("Metal2", well_x - 0.15, y + 1.5, well_x + 0.15, y + 2.1)

    # each emitter to the next device's base, q1 on the right
    for index, x in enumerate(xs):
        top.box("Metal3", x - 0.9, y - 1.9, x - 0.3, y + 0.7)
        top.cuts("Via2", x - 0.9, y - 0.7, x - 0.3, y + 0.7, 0.05)
        if index + 1 < len(xs):
            following = xs[index + 1]
            top.box("Metal3", following + 0.3, y - 1.9, x - 0.3, y - 1.3)
            top.stack("Metal1", "Metal3", following + 0.3, y - 1.9, following + 0.9, y - 1.3)

    # q1's base from RA (ANODE) on Metal2
    anode_x = leg_x(plan, plan.resistors.r_segments + plan.resistors.ra_segments - 1) + 0.25
    top.stack("Metal1", "Metal2", xs[0] + 0.3, y - 1.9, xs[0] + 0.9, y - 1.3)
    top.box("Metal2", xs[0] + 0.3, y - 1.9, anode_x + 0.15, y - 1.3)

    # q6's emitter (BASE) to the spine
    top.box("Metal3", plan.spine_x - 0.5, y - 1.9, xs[-1] - 0.3, y - 1.3)
    top.cuts("Via2", plan.spine_x - 0.5, y - 1.9, plan.spine_x + 0.5, y - 1.3, 0.05)

    # ties under the string, on Metal1 to the VSS bus
    tie = (plan.band_tie_y - 0.3, plan.band_tie_y + 0.3)
    draw_tie_row(top, tie[0], tie[1], plan.vss_bus[0] + 1.0, xs[0] + 3.0)
    top.stack("Metal1", "TopMetal1", plan.vss_bus[0] + 1.0, tie[0] - 0.7, plan.vss_bus[0] + 4.0, tie[1] + 0.7)


# ------------------------------------------------------------------------------
# Ro
# ------------------------------------------------------------------------------
def draw_ro(top, plan, rppd_cell):
    # two legs along x, body from ro_left to ro_right; a leg cell rotated by
    # 90 degrees puts its body at x -length to 0 and y 0 to 0.5
    left, right = plan.ro_left, plan.ro_right
    rows = [snap(y) for y in plan.ro_y]
    for y in rows:
        top.place(rppd_cell, right, y - 0.25, rotation=math.pi / 2)
    low, high = min(rows) - 0.25, max(rows) + 0.25
    top.box("pSD", left - 0.61, low - 0.18, right + 0.61, high + 0.18)
    top.box("EXTBlock", left - 0.61, low - 0.2, right + 0.61, high + 0.2)
    top.box("SalBlock", left, low - 0.2, right, high + 0.2)

    # heads joined: BASE on the right to the spine, VSS on the left to the bus
    top.box("Metal1", right + PAD_LOW, low + 0.02, right + PAD_HIGH, high - 0.02)
    top.box("Metal1", right + PAD_LOW, low + 0.02, plan.spine_x + 0.5, low + 0.42)
    top.stack("Metal1", "Metal2", plan.spine_x - 0.5, low + 0.02, plan.spine_x + 0.5, low + 0.42)
    top.box("Metal1", left - PAD_HIGH, low + 0.02, left - PAD_LOW, high - 0.02)
    top.box("Metal1", plan.vss_bus[0] + 1.0, low + 0.02, left - PAD_LOW, low + 0.42)
    top.stack("Metal1", "TopMetal1", plan.vss_bus[0] + 1.0, low - 1.6, plan.vss_bus[0] + 4.0, low + 0.42)


# ------------------------------------------------------------------------------
# Base capacitor
# ------------------------------------------------------------------------------
def draw_base_cap(top, plan, mim_cell):
    x0, y0 = plan.cap_box()[:2]
    top.place(mim_cell, x0, y0)

    # top plate: TopMetal1 over the whole MIM, joined to the bottom of the VDD
    # bus. It covers the MIM with margin, because TopMetal1 that ends beside
    # a MIM edge must keep 0.6 um from it (MIM.e).
    plate = plan.cap_metal5()
    top.box("TopMetal1", plan.vdd_bus[0], plan.bottom, plate[2], plate[3])
    top.box("TopMetal1", plan.vdd_bus[0], plan.bottom, plan.vdd_bus[1], plan.well_y)

    # bottom plate: Metal5 from the BASE spine along the core's bottom edge
    feed = (y0, y0 + BASE_FEED_WIDTH)
    spine = (plan.spine_x - 0.5, plan.spine_x + 0.5)
    top.box("Metal2", spine[0], feed[0], spine[1], plan.ro_y[1] - 0.5)
    top.stack("Metal2", "Metal5", spine[0], feed[0], spine[1], feed[1])
    top.box("Metal5", spine[0], feed[0], plate[0] + 1.0, feed[1])


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------
PLOT_LAYERS = [
    ("NWell", "#c8e6c9"), ("Activ", "#66bb6a"), ("GatPoly", "#e53935"), ("PolyRes", "#c62828"), ("Metal1", "#1e88e5"),
    ("Metal2", "#8e24aa"), ("Metal3", "#fb8c00"), ("MIM", "#00897b"), ("TopMetal2", "#546e7a"),
]


def add_layers(axes, cell, layers=PLOT_LAYERS):
    """One translucent collection a layer of the cell, TopMetal2 the faintest."""
    from matplotlib.collections import PolyCollection

    for name, colour in layers:
        number, datatype = LAYER[name]
        polygons = cell.get_polygons(layer=number, datatype=datatype)
        alpha = 0.25 if name == "TopMetal2" else 0.6
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolor=colour,
                                           edgecolor="none", alpha=alpha, label=name))


def plot(gds, png):
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.top_level() if cell.name == "clamp_core")
    figure, axes = pyplot.subplots(figsize=(8, 5.0), dpi=110)
    add_layers(axes, cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"clamp_core as drawn by make layout-plot ({gds.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um)", fontsize=9)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), fontsize=7, ncol=len(PLOT_LAYERS), frameon=False)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": None})


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def report(plan):
    rails = rail_resistance(plan)
    print(f"rail_vdd_ohm = {rails.vdd_ohm:.4f}")
    print(f"rail_vss_ohm = {rails.vss_ohm:.4f}")
    print(f"rail_total_ohm = {rails.total_ohm:.4f}")
    print(f"unit_spread_mv = {1000 * rails.spread_ohm:.2f}")
    worst = max(density_checks(plan).items(), key=lambda item: item[1])
    print(f"pulse_density_worst = {worst[1]:.4f} A/um2 ({worst[0]})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw clamp_core.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "clamp_core.gds")
    parser.add_argument("--check-only", action="store_true", help="check the rails and the pulse density, draw nothing")
    parser.add_argument("--plot", type=Path, help="also write a PNG of the drawn layout")
    parser.add_argument("--device", help=argparse.SUPPRESS)
    parser.add_argument("--device-out", type=Path, help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    if arguments.device:
        if arguments.device == MIM_DEVICE:
            size = {"w": f"{BASE_CAP_W_UM:g}u", "l": f"{BASE_CAP_L_UM:g}u"}
            make_device(mim_cell_name(), "cmim", size, arguments.device_out)
        else:
            nx = int(arguments.device)
            make_device(f"npn13G2_nx{nx}", "npn13G2", {"Nx": nx}, arguments.device_out)
        return 0

    plan = Plan()
    rails = rail_resistance(plan)
    if rails.total_ohm > 0.15:
        print(f"draw_clamp_core: rails {rails.total_ohm:.4f} Ohm exceed the 0.15 Ohm budget", file=sys.stderr)
        return 1
    worst = max(density_checks(plan).values())
    if worst > PULSE_DENSITY_A_PER_UM2:
        print(f"draw_clamp_core: pulse density {worst:.3f} A/um2 exceeds {PULSE_DENSITY_A_PER_UM2}", file=sys.stderr)
        return 1
    report(plan)
    if not arguments.check_only:
        try:
            draw(plan, arguments.out)
        except DeviceError as error:
            print(f"draw_clamp_core: {error}", file=sys.stderr)
            return 1
        if arguments.plot:
            plot(arguments.out, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
