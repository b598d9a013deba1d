# ==============================================================================
# design_map.py : leakage, ramp and tester map over n, R, RA and body
# ==============================================================================
"""Map of leakage, supply ramp and tester share over n, R, RA and the body
under R and RA, built from the core generator's own pieces."""

import argparse
import csv
import math
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import kit, ngspice  # noqa: E402
from railclamp.design import BASE_CAP_L_UM, BASE_CAP_W_UM, DESIGN  # noqa: E402
from railclamp import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Axes and rows
# ------------------------------------------------------------------------------
N_VALUES     = (4, 5, 6, 7, 8)
R_VALUES     = (10e6, 12.5e6, 15e6, 17.5e6, 20e6, 22.5e6, 25e6, 27.5e6, 30e6)
RA_FRACTIONS = (1, 1 / 3)
BODIES       = netlist.BODIES
RO_OHM       = DESIGN["ro_ohm"]
MAX_POINTS   = 200

HOT     = "fast_1p32V_125C"
TYPICAL = "typ_1p20V_27C"

# A plain Newton start meets a singular matrix at an R or RA chain node on some
# points, and gmin stepping then converges to the same figures within 0.2%.
# noopiter goes to gmin stepping at once, so a singular matrix in a log stays
# an error.
OPTIONS = ".options method=gear reltol=1e-4 gmin=1e-15 noopiter"

# map column of each limited row
ROWS = {
    "leak_hot":     "leak_hot_na",
    "leak_typ":     "leak_typ_na",
    "ramp_peak":    "ramp_peak_ua",
    "ramp_settled": "ramp_settled_na",
}
RAMP_PEAK_MARGIN = 0.10
READING_AIM      = 0.5
TRACKING_AIM     = 0.5
STRING_WARMING_K = 10

COLUMNS = (["n", "r_mohm", "ra_mohm", "body"] + list(ROWS.values())
           + [f"margin_{row}" for row in ROWS] + ["worst_margin", "reading_over_total", "tracking",
              "hot_r_na", "hot_anode_na", "hot_array_na", "hot_body_na", "hot_topsub_na", "hot_well_v",
              "hot_reading_na", "hot_rf_vss_na", "hot_rf_vdd_na", "status"])


class MapError(RuntimeError):
    pass


def limits(path=kit.LIMITS):
    """The max of each map row in the locked limits."""
    table = tomllib.loads(Path(path).read_text())
    found = {spec["name"]: spec.get("max") for spec in table.get("spec", []) if spec["name"] in ROWS}
    missing = [row for row in ROWS if found.get(row) is None]
    if missing:
        raise MapError(f"{path}: no max for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Netlist of one point
# ------------------------------------------------------------------------------
def macro(n, r_ohm, ra_ohm, body, segments=None):
    """Core, string and well from the generator, the rest from cells/.

    segments = (R's, RA's) overrides the legs of the drawn block."""
    core = netlist.core(n, r_ohm, ra_ohm, RO_OHM, body, probes=True, wire_loads=True, segments=segments,
                        base_cap=(BASE_CAP_W_UM, BASE_CAP_L_UM))
    parts = [netlist.diode_string(n), core, netlist.wells(r_ohm, ra_ohm, clamp=body == "nwell")]
    parts += [f".include {ROOT / 'cells' / name}.spice\n" for name in ("main_array", "test_path", "rf_diodes", "railclamp")]
    return "\n".join(parts)


RF_PAD = """vrf    rfdrv 0 0
rrf    rfdrv rfp 50
vrfp   rfp rfpad 0

xdut   vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells"""


def supply(vdd):
    return f"""vsup  sup 0 {vdd}
rsup  sup vddp 1k
vvdd  vddp vdd 0
vvss  vss 0 0"""


def operating_deck(netlist, point, n):
    """Leakage split by path with RFPAD at VSS and at VDD, the tester reading,
    then total and reading again with the string devices warmer."""
    vdd = point.vdd
    warm = "\n".join(f"alter @q.xdut.xcore.xstring.xq{index}.qnpn13g2[dtemp] = {STRING_WARMING_K}"
                     for index in range(1, n + 1))
    paths = ("print i(v.xdut.xcore.vprobe_r) i(v.xdut.xcore.vprobe_ra) i(v.xdut.xcore.vprobe_array)"
             " @q.xdut.xcore.xstring.xq1.qnpn13g2[is] v(xdut.xcore.well)")
    return f"""map operating points
{kit.header(point)}
{netlist}

* supply through 1 kOhm, currents read in the macro's pins
{supply(vdd)}

* TEST low, TPAD at VSS through 100 Ohm, RFPAD at VSS through 50 Ohm
vtest  tdrv 0 0
rtest  tdrv test 1k
vtpdrv tpdrv 0 0
rtpdrv tpdrv tpp 100
vtpad  tpp tpad 0
{RF_PAD}

{OPTIONS}

.control
* RFPAD at VSS
op
let cold_total = i(vvdd)
print cold_total
{paths}
{"print i(v.xdut.xcore.vprobe_body)" if "vprobe_body" in netlist else ""}

* RFPAD at VDD
alter vrf dc = {vdd}
op
let rf_high_total = i(vvdd) + i(vrfp)
print rf_high_total
alter vrf dc = 0

* tester reading
alter vtest dc = {vdd}
alter vtpdrv dc = {vdd}
op
let cold_reading = i(vtpad)
print cold_reading

* string warmer
{warm}
alter vtest dc = 0
alter vtpdrv dc = 0
op
let warm_total = i(vvdd)
print warm_total
alter vtest dc = {vdd}
alter vtpdrv dc = {vdd}
op
let warm_reading = i(vtpad)
print warm_reading
.endc
.end
"""


def typical_deck(netlist, point):
    vdd = point.vdd
    return f"""map typical leakage
{kit.header(point)}
{netlist}

{supply(vdd)}
vtest tdrv 0 0
rtest tdrv test 1k
vtpad tpad 0 0
{RF_PAD}

{OPTIONS}

.control
op
let typ_rf_low = i(vvdd)
print typ_rf_low
alter vrf dc = {vdd}
op
let typ_rf_high = i(vvdd) + i(vrfp)
print typ_rf_high
.endc
.end
"""


def ramp_deck(netlist, point):
    return f"""map ramp
{kit.header(point)}
{netlist}

vsup  sup 0 pwl(0 0 100n {point.vdd})
rsup  sup vddp 10
vvdd  vddp vdd 0
vvss  vss 0 0

* TEST on its own pull-down, TPAD unbonded, RFPAD to VSS through 50 Ohm
rtest  test  0 1g
rtpad  tpad  0 1g
rrfpad rfpad 0 50

xdut   vdd vss test tpad rfpad railclamp
xwells vdd vss railclamp_wells

{OPTIONS}
.tran 1n 1.2u uic

.control
save i(vvdd)
run
meas tran ramp_peak max i(vvdd) from=0 to=1.1u
meas tran ramp_settled find i(vvdd) at=1.1u
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading the logs
# ------------------------------------------------------------------------------
def readings(log, names):
    """{name: value} of the last 'name = value' line of each name.

    A name that is missing or not a finite number fails the run."""
    found = {}
    for name in names:
        pattern = re.compile(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)")
        matches = pattern.findall(log)
        if not matches:
            raise MapError(f"no {name} in the log")
        try:
            value = float(matches[-1])
        except ValueError:
            raise MapError(f"{name} is not a number: {matches[-1]!r}") from None
        if not math.isfinite(value):
            raise MapError(f"{name} is {matches[-1]}")
        found[name] = value
    return found


def checked(log, label):
    if re.search(r"(?i)transient op", log):
        raise MapError(f"{label} operating point fell back to a transient")
    return log


def operating_figures(log, body):
    names = ["cold_total", "rf_high_total", "cold_reading", "warm_total", "warm_reading",
             "i(v.xdut.xcore.vprobe_r)", "i(v.xdut.xcore.vprobe_ra)", "i(v.xdut.xcore.vprobe_array)",
             "@q.xdut.xcore.xstring.xq1.qnpn13g2[is]", "v(xdut.xcore.well)"]
    if body == "nwell":
        names.append("i(v.xdut.xcore.vprobe_body)")
    found = readings(log, names)
    moved = found["warm_total"] - found["cold_total"]
    if not moved > 0:
        raise MapError("the total did not rise with a warmer string")
    if not found["cold_total"] > 0:
        raise MapError("the total does not flow into the macro")
    row = {
        "leak_hot_na":        max(found["cold_total"], found["rf_high_total"]) * 1e9,
        "hot_rf_vss_na":      found["cold_total"] * 1e9,
        "hot_rf_vdd_na":      found["rf_high_total"] * 1e9,
        "hot_reading_na":     found["cold_reading"] * 1e9,
        "reading_over_total": found["cold_reading"] / found["cold_total"],
        "tracking":           (found["warm_reading"] - found["cold_reading"]) / moved,
        "hot_r_na":           found["i(v.xdut.xcore.vprobe_r)"] * 1e9,
        "hot_anode_na":       found["i(v.xdut.xcore.vprobe_ra)"] * 1e9,
        "hot_array_na":       found["i(v.xdut.xcore.vprobe_array)"] * 1e9,
        "hot_topsub_na":      found["@q.xdut.xcore.xstring.xq1.qnpn13g2[is]"] * 1e9,
        "hot_well_v":         found["v(xdut.xcore.well)"],
    }
    if body == "nwell":
        row["hot_body_na"] = found["i(v.xdut.xcore.vprobe_body)"] * 1e9
    return row


def typical_figures(log):
    found = readings(log, ["typ_rf_low", "typ_rf_high"])
    return {"leak_typ_na": max(found.values()) * 1e9}


def ramp_figures(log):
    found = readings(log, ["ramp_peak", "ramp_settled"])
    return {"ramp_peak_ua": found["ramp_peak"] * 1e6, "ramp_settled_na": found["ramp_settled"] * 1e9}


# ------------------------------------------------------------------------------
# Margins and the choice
# ------------------------------------------------------------------------------
def margins(row, limit):
    """(limit - value) / limit of every row, and the worst of them."""
    found = {}
    for name, column in ROWS.items():
        value = row.get(column)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MapError(f"{name}: no figure")
        found[f"margin_{name}"] = (limit[name] - value) / limit[name]
    found["worst_margin"] = min(found.values())
    return found


def ranked(rows, limit, reading_aim=None):
    """Points that ran and keep 10% on the ramp peak, largest worst-case margin first.

    With reading_aim, only points whose reading over total reaches it."""
    candidates = []
    for row in rows:
        if row.get("status") != "ok":
            continue
        found = margins(row, limit)
        if found["margin_ramp_peak"] < RAMP_PEAK_MARGIN:
            continue
        if reading_aim is not None:
            reading = row.get("reading_over_total")
            if not isinstance(reading, (int, float)) or not math.isfinite(reading):
                raise MapError("reading over total: no figure")
            if reading < reading_aim:
                continue
        candidates.append((found["worst_margin"], row))
    if not candidates:
        raise MapError("no point runs and keeps the ramp-peak margin"
                       + ("" if reading_aim is None else f" with a reading over total of {reading_aim:g}"))
    candidates.sort(key=lambda candidate: candidate[0], reverse=True)
    return [row for _, row in candidates]


def choose(rows, limit):
    return ranked(rows, limit)[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def points():
    found = [(n, r_ohm, r_ohm * fraction, body)
             for body in BODIES for n in N_VALUES for r_ohm in R_VALUES for fraction in RA_FRACTIONS]
    if len(found) > MAX_POINTS:
        raise MapError(f"{len(found)} points, more than {MAX_POINTS}")
    return found


def folder_name(n, r_ohm, ra_ohm, body):
    return f"{body}_n{n}_r{r_ohm / 1e6:g}_ra{ra_ohm / 1e6:.3g}"


def run_point(arguments):
    n, r_ohm, ra_ohm, body, folder = arguments
    row = {"n": n, "r_mohm": r_ohm / 1e6, "ra_mohm": ra_ohm / 1e6, "body": body}
    limit = limits()
    try:
        netlist = macro(n, r_ohm, ra_ohm, body)
        hot, typical = kit.corner(HOT), kit.corner(TYPICAL)
        log = ngspice.run(operating_deck(netlist, hot, n), Path(folder) / "hot")
        row.update(operating_figures(checked(log, HOT), body))
        log = ngspice.run(typical_deck(netlist, typical), Path(folder) / "typical")
        row.update(typical_figures(checked(log, TYPICAL)))
        row.update(ramp_figures(ngspice.run(ramp_deck(netlist, hot), Path(folder) / "ramp")))
        row.update(margins(row, limit))
        row["status"] = "ok"
    except (ngspice.SimulationError, MapError, ValueError, OSError) as error:
        row["status"] = f"failed: {error}"
    return row


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by scripts/design_map.py from the schematic at {HOT} (leak_typ at {TYPICAL}),"
                     " with the core generator's estimated wire loads.\n")
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def plot(rows, path, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    units = {"leak_hot": "nA", "leak_typ": "nA, 27 C", "ramp_peak": "uA", "ramp_settled": "nA, 1 us after"}
    panels = [(column, limit[name], f"{name} ({units[name]})") for name, column in ROWS.items()]
    panels += [("reading_over_total", READING_AIM, "reading over total, 125 C"), ("tracking", TRACKING_AIM, "tracking, 125 C")]
    figure, axes = plt.subplots(2, 3, figsize=(13, 8))
    axes = axes.flatten()
    colors = {n: f"C{index}" for index, n in enumerate(N_VALUES)}
    groups = {}
    for row in rows:
        if row.get("status") == "ok":
            fraction = round(row["ra_mohm"] / row["r_mohm"], 2)
            groups.setdefault((row["body"], row["n"], fraction), []).append(row)
    for (body, n, fraction), members in sorted(groups.items()):
        members.sort(key=lambda row: row["r_mohm"])
        style = {"color": colors.get(n, "k"), "linestyle": "-" if body == "nwell" else ":",
                 "marker": "o" if fraction == 1 else "s", "markersize": 3, "linewidth": 1}
        for axis, (column, _, _) in zip(axes, panels):
            axis.plot([row["r_mohm"] for row in members], [row[column] for row in members],
                      label=f"{body}, n = {n}, RA/R = {fraction:g}", **style)
    for axis, (column, value, title) in zip(axes, panels):
        axis.axhline(value, color="k", linestyle="--", linewidth=1)
        axis.set_xlabel("R (MOhm)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=7)
    figure.suptitle(f"Design map, schematic, {HOT} (leak_typ at {TYPICAL}), scripts/design_map.py", fontsize=9)
    figure.tight_layout(rect=(0, 0.1, 1, 0.97))
    figure.savefig(path, dpi=70)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="map/design_map.csv")
    parser.add_argument("--plot", default="map/design_map.png")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/map")
    arguments = parser.parse_args()
    work = Path(arguments.work)
    limit = limits()

    jobs = [(n, r_ohm, ra_ohm, body, work / folder_name(n, r_ohm, ra_ohm, body)) for n, r_ohm, ra_ohm, body in points()]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(run_point, jobs))

    write(rows, Path(arguments.out))
    plot(rows, Path(arguments.plot), limit)
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows)} points, {len(failed)} failed")
    best = ranked(rows, limit)
    labelled = list(zip(("chosen", "runner-up"), best))
    try:
        labelled.append((f"best with reading over total of {READING_AIM:g}", ranked(rows, limit, READING_AIM)[0]))
    except MapError as error:
        print(error)
    for label, row in labelled:
        print(f"{label}: " + ", ".join(f"{key} = {row.get(key)}" for key in COLUMNS if key in row))


if __name__ == "__main__":
    main()
