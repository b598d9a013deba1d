# ==============================================================================
# trigger_map.py : string trigger against leakage over n and RA
# ==============================================================================
"""DC trigger, leakage and the 1 us-edge pulse over the string length n and
the anode resistor RA at the design's R, on the schematic with the core
generator's estimated wire loads."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import kit, netlist, ngspice, sweep  # noqa: E402
from railclamp.design import DESIGN  # noqa: E402
from scripts import design_map  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------
N_VALUES  = (2, 3, 4, 6)
RA_VALUES = (0.0, 30e3, 300e3, 3e6, DESIGN["ra_ohm"])
R_OHM     = DESIGN["r_ohm"]

HOT     = "fast_1p32V_125C"
TYPICAL = "typ_1p20V_27C"
SLOW    = "slow_1p08V_m40C"
DC_CORNERS = {"slow": SLOW, "typ": TYPICAL}

# DC rail figures, forced current as a power of ten
DC_POINTS = {"100ua": -4, "1ma": -3, "10ma": -2}

# The DC figures come from a current raised slowly from zero in a transient,
# 100 us a decade. At slow_1p08V_m40C no DC operating point converges (source
# and gmin stepping fail), and at the typical corner the ramp reads the DC
# sweep's rail within 0.1% (n = 6, RA = 0). It starts from the unpowered
# state, which needs no operating point.
RAMP_FROM    = -9
RAMP_TO      = -1.7
RAMP_SECONDS = 730e-6
RAMP_STEP    = 0.5e-6

# The DC figures run without self-heating, since they dissipate at most about
# 0.1 W over 96 units, a few kelvin, and a cold string's thermal nodes took
# NaN in the DC operating points that were tried first.
DC_SELFT = 0

# points of the 1 us-edge pulse besides the design
PULSE_BEST = 2

COLUMNS = (["n", "ra_kohm", "leak_hot_na", "leak_typ_na"]
           + [f"dc_{corner}_{point}_v" for corner in DC_CORNERS for point in DC_POINTS]
           + [f"dc_{corner}_card" for corner in DC_CORNERS]
           + ["pulse_1us_slow_peak_v", "status"])


# Each run is tried under these options in turn. The uic start of the ramp can
# meet a timestep too small at its first point, and the pulse a singular
# matrix at a resistor node, under one integration and not another.
RETRY_OPTIONS = ("", "rshunt=1e20", "method=trap")


class TriggerMapError(RuntimeError):
    pass


def run(deck, folder):
    """Log of the first of RETRY_OPTIONS under which the deck runs cleanly."""
    title, rest = deck.split("\n", 1)
    failures = []
    for index, options in enumerate(RETRY_OPTIONS):
        text = f"{title}\n.options {options}\n{rest}" if options else deck
        try:
            return ngspice.run(text, Path(folder) / f"try{index}")
        except ngspice.SimulationError as error:
            failures.append(f"[{options or 'defaults'}] {error}")
    raise ngspice.SimulationError("; ".join(failures))


# ------------------------------------------------------------------------------
# Netlist and decks
# ------------------------------------------------------------------------------
def macro(n, ra_ohm, selft=None):
    """The macro for one point; RA = 0 puts the top base on VDD. selft, where
    given, is set on every npn13G2 of the string and the array."""
    core = netlist.core(n, R_OHM, ra_ohm, DESIGN["ro_ohm"], DESIGN["body"], wire_loads=True, anode_short=True)
    devices = "\n".join([netlist.diode_string(n), (ROOT / "cells" / "main_array.spice").read_text()])
    if selft is not None:
        devices = re.sub(r"(?mi)^(x\S+\s.*\bnpn13G2\b[^$\n]*?)\s*(\$.*)?$",
                         lambda match: f"{match[1]} selft={selft}" + (f" {match[2]}" if match[2] else ""), devices)
    parts = [devices, core, netlist.wells(R_OHM, ra_ohm)]
    parts += [f".include {ROOT / 'cells' / name}.spice\n" for name in ("test_path", "rf_diodes", "railclamp")]
    return "\n".join(parts)


UNPOWERED = """rtest  test  0 100k
rtpad  tpad  0 1g
rrfpad rfpad 0 50
xdut   pin 0 test tpad rfpad railclamp
xwells pin 0 railclamp_wells"""


def dc_deck(text, point):
    measures = "\n".join(f"meas tran rail_{name}_v find v(pin) when v(decade)={power}"
                         for name, power in DC_POINTS.items())
    return f"""trigger map: current forced into the unpowered rail
{kit.header(point)}
{text}

* 10 to the power v(decade) amperes into VDD
vdecade decade 0 pwl(0 {RAMP_FROM} {RAMP_SECONDS:g} {RAMP_TO})
bforce  0 pin i = pow(10, v(decade))
{UNPOWERED}

{design_map.OPTIONS}

.control
tran {RAMP_STEP:g} {RAMP_SECONDS:g} uic
{measures}
.endc
.end
"""


def pulse_deck(text, point):
    return f"""trigger map: 1 A pulse with 1 us edges into the unpowered rail
{kit.header(point)}
{text}

* 50 Ohm line charged to 54 V, 1 us edges
vline line 0 pwl(0 0 1u 54 1.1u 54 2.1u 0)
rline line pin 50
{UNPOWERED}

.options method=gear reltol=1e-3 gmin=1e-15
.tran 0.2n 1.1u

.control
save v(pin)
run
meas tran rail_peak_v max v(pin) from=0 to=1.1u
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def best_triggers(rows, count=PULSE_BEST):
    """The points with the lowest DC rail at 100 uA at the slow corner, where
    the string's trigger sets in; a point without that figure is not ranked."""
    ranked = []
    for row in rows:
        value = row.get("dc_slow_100ua_v")
        if isinstance(value, float) and math.isfinite(value):
            ranked.append((value, row["n"], row["ra_kohm"]))
    if len(ranked) < count:
        raise TriggerMapError(f"only {len(ranked)} points have a DC trigger figure")
    ranked.sort()
    return [(n, ra_kohm) for _, n, ra_kohm in ranked[:count]]


def run_point(arguments):
    n, ra_ohm, folder = arguments
    folder = Path(folder)
    row = {"n": n, "ra_kohm": ra_ohm / 1e3}
    notes = []
    text = macro(n, ra_ohm)
    cold = macro(n, ra_ohm, selft=DC_SELFT)
    try:
        for column, corner in (("leak_hot_na", HOT), ("leak_typ_na", TYPICAL)):
            log = run(design_map.typical_deck(text, kit.corner(corner)), folder / corner)
            row[column] = design_map.typical_figures(design_map.checked(log, corner))["leak_typ_na"]
    except (ngspice.SimulationError, design_map.MapError) as error:
        notes.append(f"leakage: {error}")
    for short, corner in DC_CORNERS.items():
        try:
            log = run(dc_deck(cold, kit.corner(corner)), folder / f"dc_{short}")
            found = design_map.readings(log, [f"rail_{name}_v" for name in DC_POINTS])
            for name in DC_POINTS:
                row[f"dc_{short}_{name}_v"] = found[f"rail_{name}_v"]
            row[f"dc_{short}_card"] = sweep.card_range(found.values())
        except (ngspice.SimulationError, design_map.MapError, sweep.SweepError) as error:
            notes.append(f"dc {short}: {error}")
    row["status"] = "; ".join(notes) if notes else "ok"
    return row


def run_pulse(arguments):
    n, ra_ohm, folder = arguments
    try:
        log = run(pulse_deck(macro(n, ra_ohm), kit.corner(SLOW)), Path(folder) / "pulse_1us")
        return design_map.readings(log, ["rail_peak_v"])["rail_peak_v"], None
    except (ngspice.SimulationError, design_map.MapError) as error:
        return None, f"pulse: {error}"


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by scripts/trigger_map.py (make trigger-map) from the schematic with estimated wire"
                     f" loads, R = {R_OHM / 1e6:g} MOhm. leak_hot at {HOT}, leak_typ at {TYPICAL}, DC rail with"
                     f" 100 uA, 1 mA and 10 mA forced at {SLOW} and {TYPICAL} (current raised from zero over 100 us a decade,"
                     f" no self-heating), rail peak with 1 us edges at {SLOW}."
                     f" dc_*_card is 'beyond' where a DC rail passes the card's {sweep.CARD_VCE_MAX_V:g} V Vce range.\n")
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="map/trigger_map.csv")
    parser.add_argument("--work", default="build/trigger_map")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    work = Path(arguments.work)

    def folder(n, ra_ohm):
        return work / f"n{n}_ra{ra_ohm / 1e3:g}k"

    points = [(n, ra_ohm, folder(n, ra_ohm)) for n in N_VALUES for ra_ohm in RA_VALUES]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = list(pool.map(run_point, points))

        chosen = best_triggers(rows) + [(DESIGN["n"], DESIGN["ra_ohm"] / 1e3)]
        by_point = {(row["n"], row["ra_kohm"]): row for row in rows}
        pulses = [(n, ra_kohm * 1e3, folder(n, ra_kohm * 1e3)) for n, ra_kohm in dict.fromkeys(chosen)]
        for (n, ra_ohm, _), (peak, note) in zip(pulses, pool.map(run_pulse, pulses)):
            row = by_point[(n, ra_ohm / 1e3)]
            if peak is None:
                row["status"] = note if row["status"] == "ok" else f"{row['status']}; {note}"
            else:
                row["pulse_1us_slow_peak_v"] = peak

    write(rows, Path(arguments.out))
    for row in rows:
        print({key: row.get(key) for key in COLUMNS})


if __name__ == "__main__":
    main()
