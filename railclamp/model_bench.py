# ==============================================================================
# model_bench.py : leakage model against the transistors at one corner
# ==============================================================================
"""Fit the leakage model from block simulations at one corner and set it
beside the whole macro simulated on transistors."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, netlist, ngspice
from .design import DESIGN

ROOT = Path(__file__).resolve().parent.parent
STRING_CELL = ROOT / "cells" / "diode_string.spice"
ARRAY_CELL  = ROOT / "cells" / "main_array.spice"
PROJECT_CELLS = [ROOT / "cells" / "railclamp_wells.spice", ROOT / "cells" / "railclamp.spice"]
TIMEOUT = 900

# block sweeps
GUMMEL_V         = (0.01, 0.65)
SATURATED_V      = (0.01, 0.7)
SATURATED_HIGH_V = 0.9
SWEEP_STEP_V     = 0.01
ARRAY_TOP_V      = 0.4
RHIGH_LENGTHS_UM = (20.0, 100.0)
RPPD_LENGTHS_UM  = (40.0, 120.0)
RESISTOR_DROP_V  = 0.05
WELL_SIZES_UM    = ((100.0, 100.0), (10.0, 1000.0))

# ngspice's gmin where the options leave it out
DEFAULT_GMIN = 1e-12
SPICE_SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "a": 1e-18}

# R away from the design, where the macro is simulated again on a generated
# core with RA and n as designed
OFF_DESIGN_R = {"5meg": 5e6, "60meg": 60e6}

# whole macro readings, 10 us apart, that must agree within 1%
MACRO_READINGS_US = (10.0, 20.0)
SETTLING          = 0.01


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device cards
# ------------------------------------------------------------------------------
def device_cards(path, prefix):
    """Model and parameters of every device line named prefix + number."""
    cards = []
    for line in Path(path).read_text().splitlines():
        if re.match(rf"(?i)^{prefix}\d+\s", line):
            fields = line.split("$")[0].split()
            if len(fields) < 6:
                raise BenchError(f"{path}: device line too short: {line.strip()!r}")
            cards.append(" ".join(fields[5:]))
    if not cards:
        raise BenchError(f"{path}: no {prefix} devices")
    if len(set(cards)) != 1:
        raise BenchError(f"{path}: the {prefix} devices do not share one card")
    return cards[0], len(cards)


def string_card():
    """The string device exactly as the cell writes it, and the device count."""
    return device_cards(STRING_CELL, "xq")


def array_card():
    """One main array unit exactly as the array writes it, and the unit count."""
    return device_cards(ARRAY_CELL, "xu")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def gummel_deck(header, card):
    low, high = GUMMEL_V
    return f"""railclamp model: string device, Gummel sweep with VBC = 0
.include {header}

vgummel gb 0 dc {low}
vgb gb gqb 0
vgc gb gqc 0
vge gqe 0 0
vgs gqs 0 0
xgummel gqc gqb gqe gqs {card}

.control
set wr_vecnames
set wr_singlescale
dc vgummel {low} {high} {SWEEP_STEP_V}
let base      = i(vgb)
let collector = i(vgc)
let emitter   = -i(vge)
let substrate = -i(vgs)
wrdata gummel.txt base collector emitter substrate
.endc
.end
"""


def saturated_deck(header, card):
    low, high = SATURATED_V
    return f"""railclamp model: string device, base-collector forward with VBE = 0
.include {header}

vhigh     sh 0 dc {SATURATED_HIGH_V}
vsb       sh sqb 0
vse       sh sqe 0
vsaturate sh sqc dc {low}
vss       sqs 0 0
xsaturated sqc sqb sqe sqs {card}

.control
set wr_vecnames
set wr_singlescale
dc vsaturate {low} {high} {SWEEP_STEP_V}
let base      = i(vsb)
let collector = i(vsaturate)
let emitter   = i(vse)
let substrate = -i(vss)
wrdata saturated.txt base collector emitter substrate
.endc
.end
"""


def array_deck(header, card):
    return f"""railclamp model: one main array unit with BASE forced
.include {header}

vasupply as 0 {{vdd}}
vac      as aqc 0
vabase   ab 0 dc {ARRAY_TOP_V}
vab      ab aqb 0
xunit    aqc aqb 0 0 {card}

.control
set wr_vecnames
set wr_singlescale
dc vabase {ARRAY_TOP_V} 0 -{SWEEP_STEP_V}
let collector = i(vac)
let base      = i(vab)
wrdata array.txt collector base
.endc
.end
"""


def side_deck(header, netlist):
    (short_rhigh, long_rhigh), (short_rppd, long_rppd) = RHIGH_LENGTHS_UM, RPPD_LENGTHS_UM
    (w1, l1), (w2, l2) = WELL_SIZES_UM
    drop = RESISTOR_DROP_V
    return f"""railclamp model: resistors, n-well, test path and RF diodes
.include {header}
.include {netlist}

* rhigh at two lengths, body on VDD as drawn
vrbody rbody 0 {{vdd}}
vrh1a  rh1a 0 {{vdd-0.3}}
vrh1b  rh1b 0 {{vdd-0.3-{drop}}}
xrh1   rh1a rh1b rbody rhigh w=0.5u l={short_rhigh}u
vrh2a  rh2a 0 {{vdd-0.3}}
vrh2b  rh2b 0 {{vdd-0.3-{drop}}}
xrh2   rh2a rh2b rbody rhigh w=0.5u l={long_rhigh}u

* rppd at two lengths, body on VSS as drawn
vrp1 rp1 0 {drop}
xrp1 rp1 0 0 rppd w=0.5u l={short_rppd}u
vrp2 rp2 0 {drop}
xrp2 rp2 0 0 rppd w=0.5u l={long_rppd}u

* n-well junction at two shapes
vw1 wv1 0 {{vdd}}
xw1 wv1 0 ddnwpsub w={w1}u l={l1}u
vw2 wv2 0 {{vdd}}
xw2 wv2 0 ddnwpsub w={w2}u l={l2}u

* test path with TEST low and TPAD at VSS, RTOP held just below VDD
vtps  tps 0 {{vdd}}
vtpp  tps tpvdd 0
vdrop tps tprtop dc 1m
vtpt  tptest 0 0
vtpd  tptpad 0 0
xtp   tpvdd 0 tptest tptpad tprtop test_path

* RF diodes with RFPAD at VSS
vrfs  rfvdd 0 {{vdd}}
vrfp  rfpad 0 0
xrf   rfpad rfvdd 0 rf_diodes

.control
set wr_vecnames
set wr_singlescale
op
let rhigh_short_a = -i(vrh1a)
let rhigh_long_a  = -i(vrh2a)
let rppd_short_a  = -i(vrp1)
let rppd_long_a   = -i(vrp2)
let well_square_a = -i(vw1)
let well_strip_a  = -i(vw2)
let rf_diodes_a   = -i(vrfs)
print rhigh_short_a
print rhigh_long_a
print rppd_short_a
print rppd_long_a
print well_square_a
print well_strip_a
print rf_diodes_a

dc vdrop 0.5m 2m 0.25m
let into_r = -i(vdrop)
let pin    = i(vtpp)
wrdata test_path.txt into_r pin
.endc
.end
"""


def off_design_cells(r_ohm, tag):
    """railclamp_TAG and railclamp_wells_TAG: the top level with a generated core
    at R, RA and n as designed, and the wells with that core's n-well.

    The core's own subcircuits are renamed, so they never meet the cells of the
    netlist under test, which keeps test_path and rf_diodes. The test path's
    junction is the drawn one."""
    string, array = f"diode_string_{tag}", f"main_array_{tag}"
    core = netlist.core(string_card()[1], r_ohm, DESIGN["ra_ohm"], DESIGN["ro_ohm"], DESIGN["body"], wire_loads=False,
                        name=f"clamp_core_{tag}", string=string, array=array)
    top = netlist.renamed(TOP_LEVEL.read_text(), "railclamp", f"railclamp_{tag}")
    top, count = re.subn(r"(?mi)^(x\S+\s[^$\n]*?\s)(clamp_core)\b", lambda match: f"{match[1]}{match[2]}_{tag}", top)
    if count != 1:
        raise BenchError(f"{TOP_LEVEL.name}: {count} instances of clamp_core, not one")
    try:
        wells = netlist.wells(r_ohm, DESIGN["ra_ohm"], name=f"railclamp_wells_{tag}", path=WELLS)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    return "\n".join([
        netlist.renamed(STRING_CELL.read_text(), "diode_string", string),
        netlist.renamed(ARRAY_CELL.read_text(), "main_array", array),
        core,
        wells,
        top,
    ]) + "\n"


def macro_deck(header, netlist_path, tag=None):
    """Whole-macro leakage of the design, or with tag of the macro at OFF_DESIGN_R[tag]."""
    first, second = MACRO_READINGS_US
    cells = "\n".join(f".include {path}" for path in PROJECT_CELLS)
    top, wells = "railclamp", "railclamp_wells"
    if tag is not None:
        cells += "\n" + off_design_cells(OFF_DESIGN_R[tag], tag)
        top, wells = f"railclamp_{tag}", f"railclamp_wells_{tag}"
    return f"""railclamp model: whole-macro leakage on transistors
.include {header}
.include {netlist_path}
{cells}

* supply through 1 kOhm, TEST low, TPAD and RFPAD at VSS
vsup  sup 0 {{vdd}}
rsup  sup vddp 1k
vvdd  vddp vdd 0
vvss  vss 0 0
vtest tdrv 0 0
rtest tdrv test 1k
vtpad tpad 0 0
vrf   rfpad 0 0
xdut  vdd vss test tpad rfpad {top}
xwells vdd vss {wells}

.tran 100n {second}u

.control
save i(vvdd) v(xdut.xcore.well) v(xdut.xcore.base)
run
meas tran macro_idd_t1 find i(vvdd) at={first}u
meas tran macro_idd_t2 find i(vvdd) at={second}u
meas tran macro_well_v find v(xdut.xcore.well) at={second}u
meas tran macro_base_v find v(xdut.xcore.base) at={second}u
.endc
.end
"""


# ------------------------------------------------------------------------------
# Well junctions
# ------------------------------------------------------------------------------
TOP_LEVEL = ROOT / "cells" / "railclamp.spice"
WELLS = ROOT / "cells" / "railclamp_wells.spice"


def test_path_well(path=WELLS):
    """(area um2, perimeter um) of the test path's junction in the well include.

    The n-well under R and RA is fitted with the resistor block, so only the
    test path's junction is read here."""
    try:
        return netlist.junction_size(path, netlist.TEST_WELL)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("the log lacks " + ", ".join(missing))
    found = [values[name] for name in names]
    if not all(np.isfinite(found)):
        raise BenchError("a reading is not finite: " + ", ".join(names))
    return found


def spice_number(text):
    match = re.fullmatch(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)


def simulator_gmin(header_text):
    """gmin of the last .option line that sets it, else ngspice's default."""
    found = DEFAULT_GMIN
    for line in header_text.splitlines():
        if re.match(r"(?i)^\s*\.options?\b", line):
            for value in re.findall(r"(?i)\bgmin\s*=\s*(\S+)", line):
                found = spice_number(value)
    if not found > 0:
        raise BenchError(f"gmin of {found:g} S in the options")
    return found


def fit_macro(folder, logs, vdd, temp_c, n, shunt):
    folder = Path(folder)
    vt = model.thermal_voltage(temp_c)
    table = lambda name, columns: model.sweep_table((folder / name).read_text(), columns)
    terminals = ["base", "collector", "emitter", "substrate"]
    gummel = table("gummel/gummel.txt", terminals)
    saturated = table("saturated/saturated.txt", terminals)
    device = model.fit_device(gummel, saturated, vt, SATURATED_HIGH_V, shunt)

    # one unit simulated, the array's currents scaled by its unit count
    unit = table("array/array.txt", ["collector", "base"])
    units = array_card()[1]
    sweep = {"sweep": unit["sweep"], "collector": units * unit["collector"], "base": units * unit["base"]}
    array = model.fit_array(sweep, vt)

    values = ngspice.values(logs["side"])
    rhigh_short, rhigh_long, rppd_short, rppd_long = need(
        values, "rhigh_short_a", "rhigh_long_a", "rppd_short_a", "rppd_long_a")
    drop = RESISTOR_DROP_V
    rhigh = model.fit_resistor(RHIGH_LENGTHS_UM, [drop / rhigh_short, drop / rhigh_long], "rhigh")
    rppd = model.fit_resistor(RPPD_LENGTHS_UM, [drop / rppd_short, drop / rppd_long], "rppd")

    square, strip = need(values, "well_square_a", "well_strip_a")
    areas = [w * l for w, l in WELL_SIZES_UM]
    perimeters = [2 * (w + l) for w, l in WELL_SIZES_UM]
    per_um2, per_um = model.fit_well(areas, perimeters, [square, strip])

    test = table("side/test_path.txt", ["into_r", "pin"])
    _, conductance = model.fit_line(test["sweep"], test["into_r"], "P1 on-resistance")
    if conductance <= 0:
        raise BenchError("P1 does not feed RTOP with TEST low")
    test_path = float(np.mean(test["pin"] - test["into_r"]))

    # the test path's PMOS well is in the well include, so its junction is added here
    area, perimeter = test_path_well()
    test_path += per_um2 * area + per_um * perimeter
    (rf,) = need(values, "rf_diodes_a")
    return model.Macro(vdd, device, array, rhigh, rppd, 1 / conductance, per_um2, per_um, test_path, rf, n,
                       DESIGN["ro_ohm"])


def transistor_leakage(log):
    values = ngspice.values(log)
    first, second, well, base = need(values, "macro_idd_t1", "macro_idd_t2", "macro_well_v", "macro_base_v")
    if abs(first - second) > SETTLING * max(abs(second), 1e-18):
        raise BenchError(f"the macro has not settled: {first:.4g} then {second:.4g} A")
    return second, well, base


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Result:
    macro:       model.Macro
    design:      model.Operating
    minimum:     model.Minimum
    transistor:  float
    well_v:      float
    base_v:      float
    off_design:  dict


def run_clean(deck, folder, recovered=False):
    return ngspice.run_clean(deck, folder, TIMEOUT, recovered)


def simulate(header, netlist, folder, macro=True):
    """Logs of the block decks, and of the whole macro unless macro is False.
    At most two ngspice runs go at once, the long macro run first."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    decks = {"macro": macro_deck(header, netlist)} if macro else {}
    if macro:
        decks.update({f"macro_{tag}": macro_deck(header, netlist, tag) for tag in OFF_DESIGN_R})
    card, _ = string_card()
    decks["gummel"] = gummel_deck(header, card)
    decks["saturated"] = saturated_deck(header, card)
    decks["array"] = array_deck(header, array_card()[0])
    decks["side"] = side_deck(header, netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        # The macro's operating point with the extracted blocks meets a singular
        # matrix under every option and recovers by gmin stepping. Its figure is
        # taken after 20 us of transient and must agree with the one 10 us
        # earlier, so a recovered start is accepted in the macro runs and
        # nowhere else.
        runs = {name: pool.submit(run_clean, deck, folder / name, name.startswith("macro")) for name, deck in decks.items()}
        return {name: run.result() for name, run in runs.items()}


def run(header, netlist, folder, vdd, temp_c, search=True, macro=True):
    logs = simulate(header, netlist, folder, macro)
    shunt = simulator_gmin(Path(header).read_text())
    fitted = fit_macro(folder, logs, vdd, temp_c, string_card()[1], shunt)
    design = model.operate(fitted, DESIGN["r_ohm"], DESIGN["ra_ohm"])
    minimum = model.minimum_leakage_r(fitted, DESIGN["ra_ohm"]) if search else None
    transistor, well, base = transistor_leakage(logs["macro"]) if macro else (math.nan,) * 3
    off_design = {}
    if macro:
        for tag, r_ohm in OFF_DESIGN_R.items():
            off_design[tag] = (model.operate(fitted, r_ohm, DESIGN["ra_ohm"]).total_a,
                               transistor_leakage(logs[f"macro_{tag}"])[0])
    return Result(fitted, design, minimum, transistor, well, base, off_design)


def figures(result):
    device, macro, design = result.macro.device, result.macro, result.design
    r, ra, ro = macro.resistors(DESIGN["r_ohm"], DESIGN["ra_ohm"])
    found = {
        "leak_ratio":          design.total_a / result.transistor,
        "leak_model_na":       design.total_a * 1e9,
        "leak_transistor_na":  result.transistor * 1e9,
        "model_r_path_na":     design.r_a * 1e9,
        "model_anode_na":      design.anode_a * 1e9,
        "model_array_na":      design.array_a * 1e9,
        "model_well_na":       design.well_a * 1e9,
        "model_topsub_na":     design.topsub_a * 1e9,
        "model_side_na":       design.side_a * 1e9,
        "model_well_v":        design.well_v,
        "transistor_well_v":   result.well_v,
        "model_base_mv":       design.base_v * 1e3,
        "transistor_base_mv":  result.base_v * 1e3,
        "fit_is_forward_a":    device.is_forward,
        "fit_nf":              device.nf,
        "fit_is_reverse_a":    device.is_reverse,
        "fit_nr":              device.nr,
        "fit_ibe_ideal_a":     device.ibe_ideal,
        "fit_nbe_ideal":       device.nbe_ideal,
        "fit_ibe_low_a":       device.ibe_low,
        "fit_nbe_low":         device.nbe_low,
        "fit_gbe_fs":          device.gbe * 1e15,
        "fit_ibc_ideal_a":     device.ibc_ideal,
        "fit_nbc_ideal":       device.nbc_ideal,
        "fit_ibc_low_a":       device.ibc_low,
        "fit_nbc_low":         device.nbc_low,
        "fit_gbc_fs":          device.gbc * 1e15,
        "fit_isub_a":          device.isub,
        "fit_nsub":            device.nsub,
        "fit_ics_a":           device.ics,
        "fit_r_mohm":          r / 1e6,
        "fit_ra_mohm":         ra / 1e6,
        "fit_ro_kohm":         ro / 1e3,
        "fit_p1_kohm":         macro.p1_ohm / 1e3,
        "fit_array_off_na":    macro.array.collector_off * 1e9,
        "fit_array_base_share": macro.array.base_share,
        "fit_well_pa_per_um2": macro.well_per_um2 * 1e12,
        "fit_well_pa_per_um":  macro.well_per_um * 1e12,
    }
    for tag, (modelled, simulated) in result.off_design.items():
        found[f"leak_ratio_{tag}"] = modelled / simulated
        found[f"leak_model_{tag}_na"] = modelled * 1e9
        found[f"leak_transistor_{tag}_na"] = simulated * 1e9
    if result.minimum is not None:
        found["r_min_mohm"] = result.minimum.r_ohm / 1e6
        found["r_min_interior"] = 1.0 if result.minimum.interior else 0.0
        found["r_ratio"] = DESIGN["r_ohm"] / result.minimum.r_ohm
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        text = netlist.read_text()
        for cell in ("clamp_core", "test_path", "rf_diodes"):
            if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", text):
                raise BenchError(f"{netlist} holds no {cell}")
        result = run(header, netlist, folder, vdd, temp_c)
    except (BenchError, model.FitError, model.SolveError, ngspice.SimulationError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"model: {result.minimum.note}")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
