#!/usr/bin/env python3
# ==============================================================================
# tables_npn.py : npn13G2 Gummel, forward and leakage tables
# ==============================================================================
"""Write the npn13G2 tables that size the string and the main array."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from railclamp import kit, ngspice, tables  # noqa: E402

RUN_FOLDER = Path("build/tables/npn")

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# Corner libraries and temperatures, as (limits corner, temperature)
RUNS = [
    ("typ_1p20V_27C",   -40),
    ("typ_1p20V_27C",    27),
    ("typ_1p20V_27C",   125),
    ("fast_1p32V_125C", 125),
    ("slow_1p08V_m40C", -40),
]

EMITTERS = (1, 4)
VBC = (-0.5, 0.0, 0.3, 0.5, 0.7)
GUMMEL_SWEEP = (0.2, 1.0, 0.025)
FORWARD_SWEEP = (0.1, 1.6, 0.002)
FORWARD_VCE = 1.0
LEAKAGE_SWEEP = (1.08, 1.32, 0.12)
LEAKAGE_VC = (1.2, 1.32)
TARGETS = np.array([scale * 10.0 ** exponent for exponent in range(-9, -2) for scale in (1, 2, 5)] + [1e-2])

# The default gmin of 1e-12 S across every junction adds about 3.6 pA a device
# at 1.2 V, some 500 times the card's own collector leakage at 27 C, so it is lowered.
GMIN = 1e-18

NO_GAIN = "gain is Ic/Ib of the terminal currents, empty where Ib is zero or flows out of the base"
REVERSED_COLLECTOR = "negative where Ic flows out of the collector (Vbc forward)"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(point, temp):
    lines = ["npn13G2 isothermal tables", kit.header(point, temp=temp), f".option gmin={GMIN}", ""]

    lines += ["* Gummel, collector held Vbc below the base",
              "Vbg bg 0 0.2", "Vbcg bcg 0 0", "Bcg cg 0 V = v(bg) - v(bcg)"]
    for nx in EMITTERS:
        lines += [f"Vcg{nx} cg cg{nx} 0", f"Vbg{nx} bg bg{nx} 0", f"Vsg{nx} sg{nx} 0 0",
                  f"Xg{nx} cg{nx} bg{nx} 0 sg{nx} npn13G2 Nx={nx} selft=0"]

    lines += ["", "* forward active, Vce fixed", "Vbf bf 0 0.6", f"Vcf cf 0 {FORWARD_VCE}"]
    for nx in EMITTERS:
        lines += [f"Vcf{nx} cf cf{nx} 0", f"Vbf{nx} bf bf{nx} 0", f"Xf{nx} cf{nx} bf{nx} 0 0 npn13G2 Nx={nx} selft=0"]

    lines += ["", "* collector to substrate, base and emitter grounded", "Vcl cl 0 1.2"]
    for nx in EMITTERS:
        lines += [f"Vcl{nx} cl cl{nx} 0", f"Vbl{nx} bl{nx} 0 0", f"Vel{nx} el{nx} 0 0", f"Vsl{nx} sl{nx} 0 0",
                  f"Xl{nx} cl{nx} bl{nx} el{nx} sl{nx} npn13G2 Nx={nx} selft=0"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    gummel = " ".join(f"i(vcg{nx}) i(vbg{nx}) i(vsg{nx})" for nx in EMITTERS)
    for index, vbc in enumerate(VBC):
        lines += [f"alter vbcg dc = {vbc}", "dc vbg {} {} {}".format(*GUMMEL_SWEEP),
                  f"wrdata gummel{index}.txt {gummel}"]
    forward = " ".join(f"i(vcf{nx}) i(vbf{nx})" for nx in EMITTERS)
    lines += ["dc vbf {} {} {}".format(*FORWARD_SWEEP), f"wrdata forward.txt {forward}"]
    leakage = " ".join(f"i(vcl{nx}) i(vbl{nx}) i(vel{nx}) i(vsl{nx})" for nx in EMITTERS)
    lines += ["dc vcl {} {} {}".format(*LEAKAGE_SWEEP), f"wrdata leakage.txt {leakage}", ".endc", ".end", ""]
    return "\n".join(lines)


def heated_deck(point, temp, nx):
    """One self-heated device alone in its own run.

    An npn13G2 with selft=0 that shares a run with a selft=1 instance takes on
    that instance's heated parameters, so the two are never mixed."""
    lines = ["npn13G2 self-heated forward table", kit.header(point, temp=temp), f".option gmin={GMIN}", "",
             "Vbf bf 0 0.6", f"Vcf cf 0 {FORWARD_VCE}",
             f"Vcf{nx} cf cf{nx} 0", f"Vbf{nx} bf bf{nx} 0", f"Xf{nx} cf{nx} bf{nx} 0 0 npn13G2 Nx={nx} selft=1"]

    # Start the thermal node at zero rise. Without it the card's temperature
    # limiter takes NaN in the first iteration at 125 C.
    lines += [f".nodeset v(xf{nx}.t)=0"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc vbf {} {} {}".format(*FORWARD_SWEEP), f"wrdata forward.txt i(vcf{nx}) i(vbf{nx})",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Tables from one run
# ------------------------------------------------------------------------------
def gummel_rows(folder, library, temp):
    rows = {nx: [] for nx in EMITTERS}
    for index, vbc in enumerate(VBC):
        data = tables.read_wrdata(folder / f"gummel{index}.txt")
        vbe = data["v-sweep"]
        for nx in EMITTERS:
            collector = data[f"i(vcg{nx})"]
            base = data[f"i(vbg{nx})"]
            substrate = data[f"i(vsg{nx})"]
            ratio = tables.gain(collector, base)
            for point in zip(vbe, collector, base, substrate, ratio):
                rows[nx].append((library, temp, nx, vbc) + point)
    return rows


def forward_rows(folders, library, temp):
    """Rows at the target currents; folders maps (nx, selft) to its run."""
    rows, reach = [], {}
    for (nx, selft), folder in folders.items():
        data = tables.read_wrdata(folder / "forward.txt")
        vbe = data["v-sweep"]

        # Past its peak the collector current falls as the device saturates at Vce = 1 V.
        start, stop = tables.rising_span(data[f"i(vcf{nx})"])
        collector = data[f"i(vcf{nx})"][start:stop]
        base = data[f"i(vbf{nx})"][start:stop]

        inside = TARGETS[(TARGETS >= collector[0]) & (TARGETS <= collector[-1])]
        reach[nx, selft] = collector[-1]
        at_vbe = tables.interpolate(collector, vbe[start:stop], inside, log_x=True)
        at_base = tables.interpolate(collector, base, inside, log_x=True)
        ratio = tables.gain(inside, at_base)
        for target, volts, current, value in zip(inside, at_vbe, at_base, ratio):
            rows.append((library, temp, nx, selft, target, volts, current, value))
    return rows, reach


def leakage_rows(folder, library, temp):
    data = tables.read_wrdata(folder / "leakage.txt")
    rows = []
    for vc in LEAKAGE_VC:
        match = np.flatnonzero(np.isclose(data["v-sweep"], vc, atol=1e-6))
        if match.size != 1:
            raise ValueError(f"{folder}: no leakage point at {vc} V")
        step = match[0]
        for nx in EMITTERS:
            rows.append((library, temp, nx, vc) + tuple(
                data[f"i({name}{nx})"][step] for name in ("vcl", "vbl", "vel", "vsl")))
    return rows


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write_csv(path, comment, columns, formats, rows):
    text = [f"# {comment}", ",".join(columns)]
    for row in rows:
        text.append(",".join("" if isinstance(value, float) and np.isnan(value) else format_ % value
                             for format_, value in zip(formats, row)))
    Path(path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out-dir", type=Path, default=Path("tables"))
    options = parser.parse_args()
    options.out_dir.mkdir(parents=True, exist_ok=True)

    gummel = {nx: [] for nx in EMITTERS}
    forward, leakage, reach = [], [], {}
    libraries = []
    for name, temp in RUNS:
        point = kit.corner(name)
        library = f"hbt_{point.hbt}"
        libraries.append(library)
        folder = RUN_FOLDER / f"{library}_{temp}C"
        ngspice.run(deck(point, temp), folder)
        folders = {(nx, 0): folder for nx in EMITTERS}
        for nx in EMITTERS:
            folders[nx, 1] = RUN_FOLDER / f"{library}_{temp}C_heated_nx{nx}"
            ngspice.run(heated_deck(point, temp, nx), folders[nx, 1])

        for nx, rows in gummel_rows(folder, library, temp).items():
            gummel[nx] += rows
        rows, reached = forward_rows(folders, library, temp)
        forward += rows
        reach.update({(library, temp) + key: value for key, value in reached.items()})
        leakage += leakage_rows(folder, library, temp)

    source = "generated by scripts/tables_npn.py from cornerHBT.lib {} of the SG13G2 ngspice models".format(
        ", ".join(dict.fromkeys(libraries)))
    for nx in EMITTERS:
        write_csv(options.out_dir / f"npn13g2_gummel_nx{nx}.csv",
                  f"{source}; selft=0, gmin={GMIN:g}; currents into c and b, out of bn; {NO_GAIN}, {REVERSED_COLLECTOR}",
                  ("library", "temp_c", "nx", "vbc_v", "vbe_v", "ic_a", "ib_a", "isub_a", "gain"),
                  ("%s", "%g", "%d", "%g", "%.3f", "%.4g", "%.4g", "%.4g", "%.4g"), gummel[nx])
    write_csv(options.out_dir / "npn13g2_forward.csv",
              f"{source}; Vce={FORWARD_VCE:g} V, gmin={GMIN:g}; Vbe and Ib interpolated at each Ic; {NO_GAIN}",
              ("library", "temp_c", "nx", "selft", "ic_a", "vbe_v", "ib_a", "gain"),
              ("%s", "%g", "%d", "%d", "%.3g", "%.4f", "%.4g", "%.4g"), forward)
    write_csv(options.out_dir / "npn13g2_leakage.csv",
              f"{source}; selft=0, gmin={GMIN:g}; b, e and bn at 0 V; floor about 1e-17 A",
              ("library", "temp_c", "nx", "vc_v", "ic_in_a", "ib_out_a", "ie_out_a", "isub_out_a"),
              ("%s", "%g", "%d", "%g", "%.4g", "%.4g", "%.4g", "%.4g"), leakage)

    summary(gummel, forward, leakage, reach)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
def summary(gummel, forward, leakage, reach):
    print("string device Nx = 1, Vbc = 0, Ic at Vbe = 0.33 V")
    for library, temp in (("hbt_typ", 27), ("hbt_typ", 125), ("hbt_bcs", 125)):
        rows = [row for row in gummel[1] if row[0] == library and row[1] == temp and row[3] == 0.0]
        vbe = np.array([row[4] for row in rows])
        collector = np.array([row[5] for row in rows])
        value = tables.interpolate(vbe, collector, [0.33], log_y=True)[0]
        print(f"  {library:8s} {temp:4d} C   {value:.3g} A")

    print("gain at Vce = 1 V, selft = 0")
    for library, temp in (("hbt_wcs", -40), ("hbt_typ", 27), ("hbt_bcs", 125)):
        for nx in EMITTERS:
            picked = {row[4]: row[7] for row in forward
                      if row[0] == library and row[1] == temp and row[2] == nx and row[3] == 0}
            cells = [f"{picked[current]:6.1f}" if current in picked and np.isfinite(picked[current]) else "  none"
                     for current in (1e-9, 1e-5, 1e-3)]
            print(f"  {library:8s} {temp:4d} C  Nx = {nx}   1 nA: {cells[0]}   10 uA: {cells[1]}   1 mA: {cells[2]}")

    print("Vbe at 10 mA, Vce = 1 V (selft = 0 / 1)")
    for library, temp in (("hbt_wcs", -40), ("hbt_typ", 27), ("hbt_bcs", 125)):
        for nx in EMITTERS:
            cells = []
            for selft in (0, 1):
                picked = [row[5] for row in forward if row[0] == library and row[1] == temp
                          and row[2] == nx and row[3] == selft and row[4] == 1e-2]
                top = reach[library, temp, nx, selft]
                cells.append(f"{picked[0]:.3f} V" if picked else f"not reached (peak {top * 1e3:.1f} mA)")
            print(f"  {library:8s} {temp:4d} C  Nx = {nx}   {cells[0]} / {cells[1]}")

    print("collector leakage at 1.32 V, base and emitter at 0 (into c / out of bn)")
    for row in leakage:
        if row[3] == 1.32 and row[1] in (27, 125):
            print(f"  {row[0]:8s} {row[1]:4g} C  Nx = {row[2]}   {row[4]:.3g} A / {row[7]:.3g} A")


if __name__ == "__main__":
    main()
