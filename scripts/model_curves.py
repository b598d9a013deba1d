# ==============================================================================
# model_curves.py : leakage model against R and temperature
# ==============================================================================
"""Plot the leakage model against the design map's schematic points over R,
and against whole-macro schematic simulations over temperature."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import kit, model, model_bench, ngspice  # noqa: E402
from railclamp.design import DESIGN  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAP = ROOT / "map" / "design_map.csv"
SCHEMATIC = ["clamp_core", "diode_string", "main_array", "test_path", "rf_diodes"]
OPTIONS = ".option method=gear reltol=1e-4 gmin=1e-15"

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------
R_PANELS = (("fast_1p32V_125C", 125.0, "leak_hot_na"), ("typ_1p20V_27C", 27.0, "leak_typ_na"))
R_LINE_MOHM = np.linspace(5, 40, 36)
RA_FRACTIONS = (1.0, 1 / 3)
TEMPERATURES = (-40.0, 0.0, 27.0, 60.0, 90.0, 125.0)
CORNERS = ("typ_1p20V_27C", "slow_1p08V_m40C", "fast_1p32V_125C")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def prepare(folder, corner, temp):
    """Header and schematic netlist for one corner and temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(kit.corner(corner), temp) + OPTIONS + "\n")
    netlist = folder / "netlist.spice"
    netlist.write_text("".join(f".include {ROOT / 'cells' / name}.spice\n" for name in SCHEMATIC))
    return header, netlist


def fit_point(work, corner, temp, macro):
    folder = work / f"{corner}_{temp:g}C"
    header, netlist = prepare(folder, corner, temp)
    vdd = kit.corner(corner).vdd
    return model_bench.run(header, netlist, folder, vdd, temp, search=False, macro=macro)


def map_points(corner_column):
    rows = []
    with MAP.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["n"] == "6" and row["body"] == "nwell" and row["status"] == "ok" and row[corner_column]:
            rows.append((float(row["r_mohm"]), float(row["ra_mohm"]), float(row[corner_column])))
    if not rows:
        raise SystemExit(f"{MAP}: no n = 6, n-well points with {corner_column}")
    return rows


def r_curves(work):
    curves = []
    for corner, temp, column in R_PANELS:
        result = fit_point(work / "r", corner, temp, macro=False)
        lines = {}
        for fraction in RA_FRACTIONS:
            lines[fraction] = [model.operate(result.macro, r * 1e6, r * 1e6 * fraction).total_a * 1e9
                               for r in R_LINE_MOHM]
        curves.append((corner, temp, column, lines, map_points(column)))
    return curves


def temperature_points(work):
    """Model and whole-macro leakage at the design point; a point that finds
    no settled operating point keeps its model figure and gets a note."""
    points, notes = [], []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            folder = work / "temperature" / f"{corner}_{temp:g}C"
            header, netlist = prepare(folder, corner, temp)
            point = {"corner": corner, "temp_c": temp, "model_na": math.nan, "transistor_na": math.nan}
            points.append(point)
            try:
                logs = model_bench.simulate(header, netlist, folder, macro=False)
                shunt = model_bench.simulator_gmin(header.read_text())
                fitted = model_bench.fit_macro(folder, logs, kit.corner(corner).vdd, temp, DESIGN["n"], shunt)
                point["model_na"] = model.operate(fitted, DESIGN["r_ohm"], DESIGN["ra_ohm"]).total_a * 1e9
            except (model_bench.BenchError, model.FitError, model.SolveError, ngspice.SimulationError) as error:
                notes.append(f"{corner} at {temp:g} C, model: {brief(error)}")
            try:
                log = model_bench.run_clean(model_bench.macro_deck(header.resolve(), netlist.resolve()), folder / "macro")
                point["transistor_na"] = model_bench.transistor_leakage(log)[0] * 1e9
            except (model_bench.BenchError, ngspice.SimulationError) as error:
                notes.append(f"{corner} at {temp:g} C, transistors: {brief(error)}")
    return points, notes


def brief(error):
    text = str(error).split(";")[0]
    return "no operating point (ngspice failed)" if "ngspice failed" in text else text


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_csv(points, path):
    with path.open("w", newline="") as handle:
        handle.write("# Generated by scripts/model_curves.py: leakage model and whole-macro schematic at"
                     f" R = RA = {DESIGN['r_ohm'] / 1e6:g} MOhm, n = {DESIGN['n']}, empty where no figure was found\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "model_na", "transistor_na", "ratio"])
        for point in points:
            ratio = point["model_na"] / point["transistor_na"]
            writer.writerow([point["corner"], f"{point['temp_c']:g}"]
                            + ["" if math.isnan(value) else f"{value:.4g}"
                               for value in (point["model_na"], point["transistor_na"], ratio)])


def plot(curves, points, notes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4.6))

    # leakage against R
    for axis, (corner, temp, column, lines, map_rows) in zip(axes, curves):
        for index, fraction in enumerate(RA_FRACTIONS):
            label = "RA = R" if fraction == 1 else "RA = R/3"
            axis.plot(R_LINE_MOHM, lines[fraction], color=f"C{index}", label=f"model, {label}")
            chosen = [(r, value) for r, ra, value in map_rows if math.isclose(ra, r * fraction, rel_tol=0.01)]
            axis.plot(*zip(*sorted(chosen)), "o", color=f"C{index}", markersize=4,
                      label=f"design map, {label}")
        axis.set_title(f"{corner}, {temp:g} C", fontsize=9)
        axis.set_xlabel("R (MOhm)")
        axis.set_ylabel("total leakage (nA)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)

    # leakage against temperature
    axis = axes[2]
    for index, corner in enumerate(CORNERS):
        rows = [point for point in points if point["corner"] == corner]
        temps = [point["temp_c"] for point in rows]
        axis.semilogy(temps, [point["model_na"] for point in rows], color=f"C{index}", label=f"model, {corner}")
        axis.semilogy(temps, [point["transistor_na"] for point in rows], "o", color=f"C{index}", markersize=4,
                      label=f"transistors, {corner}")
    axis.set_title(f"R = RA = {DESIGN['r_ohm'] / 1e6:g} MOhm against temperature", fontsize=9)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("total leakage (nA)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)

    caption = ("Model fitted at each corner and temperature from block simulations; points from map/design_map.csv"
               " (schematic, n = 6, n-well) and from whole-macro schematic runs. scripts/model_curves.py")
    if notes:
        caption += "\n" + "\n".join(notes)
    figure.text(0.01, 0.01, caption, fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, 0.06 + 0.025 * len(notes), 1, 1))
    figure.savefig(path, dpi=60)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "model_curves.png")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "model_curves.csv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "model_curves")
    arguments = parser.parse_args()

    curves = r_curves(arguments.work)
    points, notes = temperature_points(arguments.work)
    write_csv(points, arguments.csv)
    plot(curves, points, notes, arguments.plot)
    for note in notes:
        print(f"note: {note}")
    for point in points:
        print(f"{point['corner']} {point['temp_c']:g} C: model {point['model_na']:.4g} nA,"
              f" transistors {point['transistor_na']:.4g} nA")


if __name__ == "__main__":
    main()
