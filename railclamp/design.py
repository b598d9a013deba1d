# ==============================================================================
# design.py : design numbers of the clamp macro
# ==============================================================================
"""The netlist generators, the layout script, the design map and the model all
read the design from here.

R and RA are drawn as straight rhigh legs, interleaved in one block, each leg
one netlist segment. The leg count is chosen so that the block is near square,
because the perimeter of the n-well under it adds to the supply-ramp current."""

import math
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
DESIGN = {
    "n":      6,
    "r_ohm":  15e6,
    "ra_ohm": 15e6,
    "ro_ohm": 20e3,
    "body":   "nwell",
}

# main array
UNITS = 96
EMITTERS_PER_UNIT = 4

# Emitter ballast: one rsil a unit, sized at the fast corner (res_bcs, 125 C),
# where the unit share is held. rsil is chosen over rppd because 5 Ohm of rppd
# would take about 20 um of width a unit, and because rsil's +3100 ppm/K lifts
# a hotter unit's ballast. 5.2 um of width carries the mean pulse current at
# the kit's 2 mA/um rating, and the kit's thermal model heats it by 8 K over
# the pulse.
BALLAST_WIDTH_UM = 5.2
BALLAST_LENGTH_UM = 1.75

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# rhigh at w = 0.5 um, typical corner and 27 C (tables/resistors.csv)
RHIGH_OHM_PER_UM = 3238.1
RHIGH_HEADS_OHM = 320.0

# rppd at w = 0.5 um, typical corner and 27 C
RPPD_OHM_PER_UM = 507.8
RPPD_HEADS_OHM = 140.0

# rsil from the kit's card: sheet by res corner, ends in Ohm um each, 0.01 um
# of width gain, one temperature law for body and ends about 27 C
RSIL_SHEET_OHM = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
RSIL_END_OHM_UM = 4.5
RSIL_WIDTH_GAIN_UM = 0.01
RSIL_TC1 = 3100e-6
RSIL_TC2 = 0.3e-6

# drawn geometry
LEG_WIDTH_UM = 0.5
LEG_PITCH_UM = 1.0
HEAD_UM = 0.7
WELL_ENCLOSURE_UM = 1.0
TAP_ROW_UM = 2.0
MIN_SEGMENTS = 16


@dataclass(frozen=True)
class Block:
    r_segments: int
    ra_segments: int
    r_leg_um: float
    ra_leg_um: float
    width_um: float
    height_um: float

    @property
    def well_area_um2(self):
        return self.width_um * self.height_um

    @property
    def well_perimeter_um(self):
        return 2 * (self.width_um + self.height_um)


def rhigh_length_um(ohms):
    return (ohms - RHIGH_HEADS_OHM) / RHIGH_OHM_PER_UM


def rppd_length_um(ohms):
    return (ohms - RPPD_HEADS_OHM) / RPPD_OHM_PER_UM


def rsil_ohms(width_um, length_um, res="typ", temp_c=27.0):
    """rsil resistance with both ends, from the card's figures at one res corner."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError("rsil width and length must be positive")
    rise = temp_c - 27.0
    body = RSIL_SHEET_OHM[res] * length_um / (width_um + RSIL_WIDTH_GAIN_UM)
    return (body + 2 * RSIL_END_OHM_UM / width_um) * (1 + RSIL_TC1 * rise + RSIL_TC2 * rise ** 2)


def ballast_ohms(res="typ", temp_c=27.0):
    return rsil_ohms(BALLAST_WIDTH_UM, BALLAST_LENGTH_UM, res, temp_c)


def outline(r_segments, ra_segments, r_leg_um, ra_leg_um):
    legs = r_segments + ra_segments
    width = legs * LEG_PITCH_UM + 2 * WELL_ENCLOSURE_UM
    height = max(r_leg_um, ra_leg_um) + 2 * HEAD_UM + 2 * WELL_ENCLOSURE_UM + TAP_ROW_UM
    return width, height


def block(r_ohm, ra_ohm):
    """The near-square block for R and RA, with equal segment counts when RA = R.

    RA gets as many legs as keeps its legs no longer than R's, so both share
    one leg length where RA divides R evenly."""
    best = None
    for r_segments in range(MIN_SEGMENTS, 1025, 2):
        ra_segments = max(MIN_SEGMENTS, math.ceil(r_segments * ra_ohm / r_ohm)) if ra_ohm > 0 else 0
        r_leg = rhigh_length_um(r_ohm / r_segments)
        ra_leg = rhigh_length_um(ra_ohm / ra_segments) if ra_segments else 0.0
        if r_leg < 2 * LEG_WIDTH_UM:
            break
        width, height = outline(r_segments, ra_segments, r_leg, ra_leg)
        aspect = max(width, height) / min(width, height)
        if best is None or aspect < best[0]:
            best = (aspect, Block(r_segments, ra_segments, r_leg, ra_leg, width, height))
    return best[1]
