# ==============================================================================
# tables_diodes.py : RF pad diode leakage, capacitance and drop
# ==============================================================================
"""Simulate the kit's ESD diode cells used on RFPAD and write their table."""

import argparse
import cmath
import csv
import io
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp import kit, ngspice  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
CORNERS   = ("slow_1p08V_m40C", "typ_1p20V_27C", "fast_1p32V_125C")
REVERSE_V = (1.2, 1.32)
FORWARD_A = (1e-3, 1e-2, 1e-1, 1.0)
FREQUENCY = 100e6
PAD_OHMS  = 50
AC_PARTS  = ("current_real", "current_imag", "voltage_real", "voltage_imag")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def figures(log, names):
    """The named 'name = number' values of a log; a missing or non-finite one is an error."""
    found = ngspice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    broken = [name for name in names if not math.isfinite(found[name])]
    if broken:
        raise ValueError(f"ngspice printed no number for {', '.join(broken)}")
    return {name: found[name] for name in names}


def capacitance_ff(current, voltage, frequency):
    """Capacitance of a node from the AC current into it and its AC voltage."""
    if not (frequency > 0 and voltage != 0 and cmath.isfinite(current) and cmath.isfinite(voltage)):
        raise ValueError("capacitance needs a finite current, a non-zero voltage and a positive frequency")
    farads = (current / voltage).imag / (2 * math.pi * frequency)
    if farads <= 0:
        raise ValueError(f"the node admittance is not capacitive ({farads:.3e} F); check the sense direction")
    return farads * 1e15


def worse(first, second):
    """The larger of two leakage currents, each drawn from the supply and so not negative."""
    for value in (first, second):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"a leakage current must be finite and not negative, got {value!r}")
    return max(first, second)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def amperes(value):
    return f"{value:g} A" if value >= 1 else f"{value * 1e3:g} mA"


def deck(point):
    """One deck of small independent circuits: op for leakage and drop, ac for capacitance."""
    half = point.vdd / 2
    lines = ["RF pad diode table", kit.header(point).rstrip(), f".include {ROOT}/cells/rf_diodes.spice",
             "* Shunt and tolerance far below the junction currents, which are femtoamperes at 27 C.",
             ".options gmin=1e-21 abstol=1e-21", ""]
    printed = []

    # reverse leakage of each cell, pad and substrate diode apart
    for volts in REVERSE_V:
        name = tag(volts)
        lines += [f"vup_dd_{name} up_dd_{name} 0 {volts}",
                  f"vup_pad_{name} up_pad_{name} 0 0",
                  f"vup_ss_{name} up_ss_{name} 0 0",
                  f"xup_{name} up_dd_{name} up_pad_{name} up_ss_{name} diodevdd_2kv",
                  f"vdn_dd_{name} dn_dd_{name} 0 {volts}",
                  f"vdn_pad_{name} dn_pad_{name} 0 {volts}",
                  f"vdn_ss_{name} dn_ss_{name} 0 0",
                  f"xdn_{name} dn_dd_{name} dn_pad_{name} dn_ss_{name} diodevss_2kv"]
        printed += [(f"upper_pad_leakage_{name}", f"i(vup_pad_{name})"),
                    (f"upper_substrate_leakage_{name}", f"i(vup_ss_{name})"),
                    (f"lower_pad_leakage_{name}", f"-i(vdn_pad_{name})")]

    # pair leakage with RFPAD at VSS and at VDD
    lines += [f"vpl_dd pl_dd 0 {point.vdd}", "vpl_pad pl_pad 0 0", "xpl pl_pad pl_dd 0 rf_diodes",
              f"vph_dd ph_dd 0 {point.vdd}", "xph ph_dd ph_dd 0 rf_diodes"]
    printed += [("pair_leakage_pad_low", "-i(vpl_dd)"), ("pair_leakage_pad_high", "-i(vph_dd)")]

    # forward drop, pad diode only
    for amps in FORWARD_A:
        name = tag(amps)
        lines += [f"ifu_{name} 0 fu_pad_{name} {amps}", f"xfu_{name} 0 fu_pad_{name} 0 diodevdd_2kv",
                  f"ifd_{name} fd_pad_{name} 0 {amps}", f"xfd_{name} 0 fd_pad_{name} 0 diodevss_2kv"]
        printed += [(f"upper_forward_{name}", f"v(fu_pad_{name})"), (f"lower_forward_{name}", f"-v(fd_pad_{name})")]

    # capacitance at half the supply through 50 Ohm
    sensed = []
    for label, cell in (("upper", "diodevdd_2kv"), ("lower", "diodevss_2kv"), ("pair", "rf_diodes")):
        pins = f"c{label}_pad c{label}_dd 0" if cell == "rf_diodes" else f"c{label}_dd c{label}_pad 0"
        lines += [f"vc{label}_dd c{label}_dd 0 {point.vdd}",
                  f"vc{label}_src c{label}_src 0 dc {half} ac 1",
                  f"rc{label} c{label}_src c{label}_sense {PAD_OHMS}",
                  f"vc{label}_sense c{label}_sense c{label}_pad 0",
                  f"xc{label} {pins} {cell}"]
        sensed.append(label)

    control = [".control", "op"]
    control += [f"let {name} = {expression}" for name, expression in printed]
    control += [f"print {name}" for name, _ in printed]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for label in sensed:
        control += [f"let {label}_current_real = real(i(vc{label}_sense))",
                    f"let {label}_current_imag = imag(i(vc{label}_sense))",
                    f"let {label}_voltage_real = real(v(c{label}_pad))",
                    f"let {label}_voltage_imag = imag(v(c{label}_pad))"]
        control += [f"print {label}_{part}" for part in AC_PARTS]
    control += [".endc", ".end"]
    names = [name for name, _ in printed]
    names += [f"{label}_{part}" for label in sensed for part in AC_PARTS]
    return "\n".join(lines + [""] + control) + "\n", names


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def rows(point, found):
    """Table rows of one corner from the figures of its run."""
    common = {"corner": point.name, "temp_c": f"{point.temp:g}"}
    out = []

    def add(device, figure, condition, value, unit):
        out.append(common | {"device": device, "figure": figure, "condition": condition,
                             "value": f"{value:.4g}", "unit": unit})

    for volts in REVERSE_V:
        name = tag(volts)
        condition = f"{volts:.2f} V reverse"
        add("diodevdd_2kv", "pad_leakage", condition, found[f"upper_pad_leakage_{name}"] * 1e9, "nA")
        add("diodevss_2kv", "pad_leakage", condition, found[f"lower_pad_leakage_{name}"] * 1e9, "nA")
        add("dsub_2kv", "substrate_leakage", f"{volts:.2f} V VDD to VSS, one cell",
            found[f"upper_substrate_leakage_{name}"] * 1e9, "nA")

    pair = worse(found["pair_leakage_pad_low"], found["pair_leakage_pad_high"])
    add("rf_diodes", "pair_leakage", f"{point.vdd:.2f} V, worse of RFPAD at VSS and at VDD", pair * 1e9, "nA")

    half = point.vdd / 2
    for label, device in (("upper", "diodevdd_2kv"), ("lower", "diodevss_2kv"), ("pair", "rf_diodes")):
        current = complex(found[f"{label}_current_real"], found[f"{label}_current_imag"])
        voltage = complex(found[f"{label}_voltage_real"], found[f"{label}_voltage_imag"])
        extra = ", schematic without wiring" if device == "rf_diodes" else ""
        add(device, "pad_capacitance", f"pad at {half:.2f} V, VDD at {point.vdd:.2f} V{extra}",
            capacitance_ff(current, voltage, FREQUENCY), "fF")

    for amps in FORWARD_A:
        name = tag(amps)
        condition = f"{amperes(amps)} forward, DC without self-heating"
        add("diodevdd_2kv", "forward_voltage", condition, found[f"upper_forward_{name}"], "V")
        add("diodevss_2kv", "forward_voltage", condition, found[f"lower_forward_{name}"], "V")
    return out


def table(folder):
    collected = []
    for name in CORNERS:
        point = kit.corner(name)
        text, names = deck(point)
        log = ngspice.run(text, Path(folder) / name)
        collected += rows(point, figures(log, names))

    buffer = io.StringIO()
    buffer.write("# generated by scripts/tables_diodes.py\n")
    fields = ["device", "figure", "condition", "corner", "temp_c", "value", "unit"]
    writer = csv.DictWriter(buffer, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(collected)
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables/rf_diodes.csv")
    parser.add_argument("--runs", default="build/tables/rf_diodes", help="folder for the ngspice runs")
    arguments = parser.parse_args()
    text = table(arguments.runs)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
