# ==============================================================================
# design_map.py : leakage, ramp and tester map over R, RA and n
# ==============================================================================
"""Sweep the well-bias resistor R, the anode resistor RA and the string length n.

Each point types out its own core (R and RA as 16 rhigh segments, Ro of
20 kOhm, the main array of cells/main_array.spice) around the project's test
path and RF diodes, and runs three simulations: the operating point at
fast_1p32V_125C and at typ_1p20V_27C, split by path, and the 100 ns supply
ramp at fast_1p32V_125C. Failed runs are kept in the table with their error."""

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import kit, ngspice  # noqa: E402
from scripts.gen_clamp_core import rhigh_length_um, rppd_length_um  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
R_VALUES = [10e3, 100e3, 1e6, 3e6, 5e6, 10e6, 20e6, 50e6, 100e6]
RA_FRACTIONS = [0, 0.1, 1 / 3, 1]
N_VALUES = [3, 4, 5, 6]
SEGMENTS = 16
RO_OHM = 20e3
OPTIONS = ".options method=gear reltol=1e-4 gmin=1e-15"
COLUMNS = ["n", "r_mohm", "ra_mohm", "hot_total_na", "hot_r_na", "hot_anode_na", "hot_topsub_na", "hot_array_na",
           "hot_rf_na", "hot_test_na", "hot_well_v", "typ_total_na", "typ_r_na", "typ_anode_na", "typ_array_na",
           "reading_over_total", "ramp_peak_ua", "ramp_1us_na", "status"]


def resistor(name, start, end, ohms, segments):
    if ohms <= 0:
        return [f"v{name} {start} {end} 0"]
    length = rhigh_length_um(ohms / segments)
    nodes = [start] + [f"{name}_{index}" for index in range(1, segments)] + [end]
    return [f"x{name}{index} {nodes[index]} {nodes[index + 1]} VSS rhigh w=0.5u l={length:.3f}u" for index in range(segments)]


def core(n, r_ohm, ra_ohm, segments=SEGMENTS):
    """A clamp core with n string devices, typed out for one map point."""
    lines = [".subckt map_core VDD RTOP VSS", "vprobe_array VDD array_vdd 0", "xarray array_vdd BASE VSS main_array",
             "vprobe_r RTOP r_top 0", "vprobe_ra VDD ra_top 0"]
    nodes = ["ANODE"] + [f"mid{index}" for index in range(1, n)] + ["BASE"]
    for index in range(n):
        lines.append(f"xq{index + 1} WELL {nodes[index]} {nodes[index + 1]} VSS npn13G2 Nx=1 le=0.96u we=0.12u")
    lines += resistor("r", "r_top", "WELL", r_ohm, segments)
    lines += resistor("ra", "ra_top", "ANODE", ra_ohm, segments)
    leg = rppd_length_um(2 * RO_OHM)
    lines += [f"xro1 BASE VSS VSS rppd w=0.5u l={leg:.2f}u", f"xro2 BASE VSS VSS rppd w=0.5u l={leg:.2f}u",
              "xcw_vdd VDD VSS cparasitic c=300f", "xcw_well WELL VSS cparasitic c=20f", "xcw_base BASE VSS cparasitic c=50f",
              ".ends map_core"]
    return "\n".join(lines)


def cells():
    return "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in ("main_array", "test_path", "rf_diodes"))


def top(supply):
    """The macro with a zero-volt source in each block's VDD, so every path is read apart."""
    return f"""
{supply}
vcore vddm vcore_vdd 0
vtest vddm vtest_vdd 0
vrfd  vddm vrf_vdd 0
vss vss 0 0
xcore vcore_vdd rtop vss map_core
xtest vtest_vdd vss test tpad rtop test_path
xrf   rfpad vrf_vdd vss rf_diodes
"""


def operating_point(n, point, temp=None):
    """Leakage split by path, RFPAD at VSS and then at VDD."""
    deck = f"""map operating point
{kit.header(point, temp)}
{cells()}
{core_text}
{top("vsup vddm 0 {vdd}")}
rtest test 0 1k
vtpad tpad 0 0
vrf rfpad 0 0
{OPTIONS}
.control
op
print i(vcore) i(vtest) i(vrfd) i(vrf) i(v.xcore.vprobe_r) i(v.xcore.vprobe_ra) i(v.xcore.vprobe_array) @q.xcore.xq1.qnpn13g2[is] v(xcore.well)
alter vrf dc={point.vdd}
op
let rf_high = i(vrfd) - i(vrf)
print rf_high
.endc
.end
"""
    return deck


def ramp_deck(point):
    return f"""map ramp
{kit.header(point)}
{cells()}
{core_text}
{top("vsup sup 0 pwl(0 0 100n {vdd})" + chr(10) + "rsup sup vddm 10")}
rtest test 0 1g
rtpad tpad 0 1g
rrf rfpad 0 50
{OPTIONS}
.tran 1n 1.2u uic
.control
run
let idd = i(vcore) + i(vtest) + i(vrfd)
meas tran ramp_peak max idd from=0 to=1.1u
meas tran ramp_1us find idd at=1.1u
.endc
.end
"""


core_text = ""


def run_point(arguments):
    global core_text
    n, r_ohm, ra_ohm, folder = arguments
    core_text = core(n, r_ohm, ra_ohm)
    row = {"n": n, "r_mohm": r_ohm / 1e6, "ra_mohm": ra_ohm / 1e6, "status": "ok"}
    try:
        for label, point in (("hot", kit.corner("fast_1p32V_125C")), ("typ", kit.corner("typ_1p20V_27C"))):
            log = ngspice.run(operating_point(n, point), Path(folder) / label)
            if "Transient op" in log or "transient op" in log:
                raise ngspice.SimulationError(f"{label} operating point fell back to a transient")
            found = ngspice.values(log)
            core_na = found["i(vcore)"] * 1e9
            test_na = found["i(vtest)"] * 1e9
            rf_low = found["i(vrfd)"] * 1e9
            rf_high = found["rf_high"] * 1e9
            rf_na = max(rf_low, rf_high)
            row[f"{label}_total_na"] = core_na + test_na + rf_na
            row[f"{label}_r_na"] = found["i(v.xcore.vprobe_r)"] * 1e9
            row[f"{label}_anode_na"] = found["i(v.xcore.vprobe_ra)"] * 1e9
            row[f"{label}_array_na"] = found["i(v.xcore.vprobe_array)"] * 1e9
            if label == "hot":
                row["hot_topsub_na"] = found["@q.xcore.xq1.qnpn13g2[is]"] * 1e9
                row["hot_rf_na"] = rf_na
                row["hot_test_na"] = test_na - row["hot_r_na"]
                row["hot_well_v"] = found["v(xcore.well)"]
                row["reading_over_total"] = row["hot_r_na"] / row["hot_total_na"]
        found = ngspice.values(ngspice.run(ramp_deck(kit.corner("fast_1p32V_125C")), Path(folder) / "ramp"))
        row["ramp_peak_ua"] = found["ramp_peak"] * 1e6
        row["ramp_1us_na"] = found["ramp_1us"] * 1e9
    except (ngspice.SimulationError, KeyError, OSError) as error:
        row["status"] = f"failed: {error}"
    return row


def points():
    for r_ohm in R_VALUES:
        for fraction in RA_FRACTIONS:
            yield 4, r_ohm, r_ohm * fraction


def best_fraction(rows):
    """The RA fraction of n = 4 whose worst margin over the three rows is largest."""
    def margin(row):
        return min(200 - row["hot_total_na"], (2 - row["typ_total_na"]) * 100, 200 - row["ramp_1us_na"])
    good = [row for row in rows if row["status"] == "ok"]
    best = max(good, key=margin)
    return best["ra_mohm"] / best["r_mohm"] if best["r_mohm"] else 0


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# Generated by scripts/design_map.py from schematic simulations (kit corner libraries).\n")
        writer = csv.DictWriter(handle, COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    limits = (("hot_total_na", 200, "leakage, fast 1.32 V 125 C (nA)"), ("typ_total_na", 2, "leakage, typical 1.2 V 27 C (nA)"),
              ("ramp_1us_na", 200, "current 1 us after ramp, fast (nA)"))
    groups = {}
    for row in rows:
        if row["status"] == "ok" and row["r_mohm"] > 0:
            ratio = row["ra_mohm"] / row["r_mohm"]
            groups.setdefault((row["n"], round(ratio, 3)), []).append(row)
    for (n, ratio), members in sorted(groups.items()):
        members.sort(key=lambda row: row["r_mohm"])
        for axis, (key, _, _) in zip(axes, limits):
            axis.plot([row["r_mohm"] for row in members], [row[key] for row in members], marker="o", markersize=3,
                      label=f"n={n}, RA/R={ratio:.2g}")
    for axis, (key, limit, title) in zip(axes, limits):
        axis.axhline(limit, color="k", linestyle="--", linewidth=1)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("R (MOhm, nominal)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("Design map, schematic, scripts/design_map.py", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="map/design_map.csv")
    parser.add_argument("--plot", default="map/design_map.png")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/map")
    arguments = parser.parse_args()
    work = Path(arguments.work)

    jobs = [(n, r, ra, work / f"n{n}_r{r:g}_ra{ra:g}") for n, r, ra in points()]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(run_point, jobs))
    fraction = best_fraction(rows)
    jobs = [(n, r, r * fraction, work / f"n{n}_r{r:g}_ra{r * fraction:g}") for n in N_VALUES if n != 4 for r in R_VALUES]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        rows += list(pool.map(run_point, jobs))

    write(rows, Path(arguments.out))
    plot(rows, Path(arguments.plot))
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows)} points, {len(failed)} failed; best RA/R for n = 4: {fraction:.3g}")


if __name__ == "__main__":
    main()
