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

import numpy as np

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

# Base capacitor: cap_cmim from VDD (top plate) to BASE. It raises BASE's share
# of a powered rail's rise, so the array turns on after a smaller rise. The
# extraction with 24 by 24 um took the powered peak at the slow corner from
# 3.455 to 2.586 V with ramp_peak at 42.91 uA, and 30 by 30 um missed
# ramp_peak, so the size is held. It is drawn 28.8 by 20 um, the same area and
# perimeter capacitance, because 24 um does not fit under the resistor block.
BASE_CAP_W_UM = 28.8
BASE_CAP_L_UM = 20.0
BASE_CAP_TARGET_UM = 24.0

# cmim_core of the kit's capacitors_mod.lib at the typical corner
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18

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


def cmim_farads(w_um, l_um):
    """Typical capacitance of a cap_cmim, area and perimeter."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError("cmim width and length must be positive")
    return CMIM_F_PER_UM2 * w_um * l_um + CMIM_F_PER_UM * 2 * (w_um + l_um)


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


def segment_counts(r_ohm, ra_ohm):
    """R's and RA's leg counts of block(r_ohm, ra_ohm), for many R at once."""
    r_ohm = np.atleast_1d(np.asarray(r_ohm, dtype=float))[:, None]
    counts = np.arange(MIN_SEGMENTS, 1025, 2, dtype=float)[None, :]
    if ra_ohm > 0:
        ra_counts = np.maximum(MIN_SEGMENTS, np.ceil(counts * ra_ohm / r_ohm))
        ra_leg = rhigh_length_um(ra_ohm / ra_counts)
    else:
        ra_counts = np.zeros((r_ohm.shape[0], counts.shape[1]))
        ra_leg = ra_counts
    r_leg = rhigh_length_um(r_ohm / counts)
    width = (counts + ra_counts) * LEG_PITCH_UM + 2 * WELL_ENCLOSURE_UM
    height = np.maximum(r_leg, ra_leg) + 2 * HEAD_UM + 2 * WELL_ENCLOSURE_UM + TAP_ROW_UM
    aspect = np.maximum(width, height) / np.minimum(width, height)

    # block() stops at the first leg shorter than two widths
    aspect = np.where(np.cumsum(r_leg < 2 * LEG_WIDTH_UM, axis=1) > 0, np.inf, aspect)
    if np.any(np.isinf(aspect[:, 0])):
        raise ValueError("R is too small for legs of two widths")
    best = np.argmin(aspect, axis=1)
    rows = np.arange(len(best))
    return counts[0, best].astype(int), ra_counts[rows, best].astype(int)


def realisable_blocks(r_low, r_high, ra_ohm, grid=20000, halvings=40):
    """Ranges of R over [r_low, r_high] that share one leg count of R and RA.

    Within a range the block changes only in its leg lengths, so anything
    computed from the drawn block moves smoothly there and steps between ranges."""
    r_low, r_high = sorted((r_low, r_high))
    if not 0 < r_low < r_high:
        raise ValueError("the range needs two distinct positive ends")

    def key(r_ohm):
        r_counts, ra_counts = segment_counts(r_ohm, ra_ohm)
        return r_counts * 100000 + ra_counts

    samples = np.geomspace(r_low, r_high, grid)
    keys = key(samples)
    changes = np.flatnonzero(np.diff(keys))

    # every change of leg count bisected at once
    low, high, below = samples[changes], samples[changes + 1], keys[changes]
    for _ in range(halvings):
        middle = np.sqrt(low * high)
        same = key(middle) == below
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    edges = [r_low, *high.tolist(), r_high]
    return [(first, second) for first, second in zip(edges[:-1], edges[1:]) if second > first]
