# ==============================================================================
# unit_bench.py : array unit share during the pulse, extracted core
# ==============================================================================
"""Run the 1 A pulse of the pulse testbench on the extracted macro with every
array unit probed, and print the unit share and the hottest junction.

The extraction numbers its devices afresh, so the units are found in
$SIGNOFF_NETLIST as the npn13G2 instances of clamp_core whose collector is
VDD. The string's collectors are on WELL and the dummies' on VSS. The
string's bottom device is the npn13G2 whose emitter is the units' base.

The bench also prints the base drive at the array's turn-on and on the flat
top: the string's bottom emitter, the MIM capacitor from VDD to BASE and Ro.
What Ro carries beyond the string's and the capacitor's current comes from
inside the array, as Miller current on the edge and avalanche, which the bench
cannot separate."""

import os
import re
import sys
from pathlib import Path

from . import measure, ngspice
from .design import UNITS

ROOT = Path(__file__).resolve().parent.parent
PULSE_DECK = ROOT / "benches" / "pulse.sp"
PROJECT_CELLS = [ROOT / "cells" / name for name in ("railclamp_wells.spice", "railclamp.spice", "clamp_rails.spice")]
MACRO_CELLS = ("clamp_core", "test_path", "rf_diodes")
TABLE = "pulse_units.txt"
TIMEOUT = 1200


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------
def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Port names and instance lines of one subcircuit."""
    ports, body, closed = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if ports is not None:
                raise BenchError(f"{name} is defined twice")
            ports = [field for field in fields[2:] if "=" not in field]
        elif ports is not None and not closed:
            if keyword == ".subckt":
                raise BenchError(f"{name} has no .ends before the next .subckt")
            if keyword == ".ends":
                closed = True
            else:
                body.append(line)
    if ports is None:
        raise BenchError(f"the netlist holds no {name}")
    if not closed:
        raise BenchError(f"{name} has no .ends")
    return ports, body


def transistors(text):
    """(name, collector, base, emitter) of every npn13G2 in clamp_core, and its ports."""
    ports, body = subcircuit(text, "clamp_core")
    found = []
    for line in body:
        fields = line.lower().split()
        if len(fields) >= 6 and fields[5] == "npn13g2":
            found.append(tuple(fields[:4]))
    return [port.lower() for port in ports], found


def array_units(text, supply="VDD"):
    """Instance names of the array units in clamp_core: npn13G2 with the collector on VDD."""
    ports, devices = transistors(text)
    if supply.lower() not in ports:
        raise BenchError(f"clamp_core has no port {supply}")
    units = [name for name, collector, _, _ in devices if collector == supply.lower()]
    if not units:
        raise BenchError("clamp_core holds no npn13G2 with its collector on VDD")
    if len(set(units)) != len(units):
        raise BenchError("two array units share one instance name")
    unnumbered = [unit for unit in units if not re.fullmatch(r"xu?\d+", unit)]
    if unnumbered:
        raise BenchError(f"unit names that the table cannot number: {', '.join(unnumbered[:3])}")
    return units


def string_bottom(text, supply="VDD"):
    """Name of the string device whose emitter drives the units' base."""
    _, devices = transistors(text)
    bases = {base for _, collector, base, _ in devices if collector == supply.lower()}
    if len(bases) != 1:
        raise BenchError(f"the array units sit on {len(bases)} base nets, not one")
    found = [name for name, collector, _, emitter in devices if emitter in bases and collector != supply.lower()]
    if len(found) != 1:
        raise BenchError(f"{len(found)} string devices drive the units' base, not one")
    return found[0]


def base_capacitors(text, supply="VDD"):
    """(name, sign) of every kit MIM capacitor between the supply and the units' base in clamp_core.

    The sign is that of its series resistor's current into the base, which runs
    from the PLUS plate to the MINUS plate."""
    ports, body = subcircuit(text, "clamp_core")
    _, devices = transistors(text)
    bases = {base for _, collector, base, _ in devices if collector == supply.lower()}
    found = []
    for line in body:
        fields = line.lower().split()
        if len(fields) < 4 or fields[3] != "cap_cmim":
            continue
        plus, minus = fields[1:3]
        if {plus, minus} & bases:
            if {plus, minus} != bases | {supply.lower()}:
                raise BenchError(f"the capacitor {fields[0]} on the base does not reach {supply}")
            found.append((fields[0], 1 if minus in bases else -1))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def stimulus(text):
    """The pulse testbench's circuit lines, without its title, includes and control block."""
    lines = text.splitlines()[1:]
    circuit = []
    for line in lines:
        keyword = line.strip().lower()
        if keyword.startswith(".control") or keyword.startswith(".end"):
            break
        if keyword.startswith(".include"):
            continue
        circuit.append(line)
    if not any(line.strip().lower().startswith(".tran") for line in circuit):
        raise BenchError("the pulse testbench has no .tran line")
    if not any(line.strip().lower().startswith("xdut ") for line in circuit):
        raise BenchError("the pulse testbench has no xdut")
    return "\n".join(circuit).strip("\n")


def deck(header, netlist, units, bottom, pulse_text, capacitors=()):
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in PROJECT_CELLS]
    device = "@q.xdut.xcore.{}.qnpn13g2[{}]".format
    plate = "@r.xdut.xcore.{}.r1[i]".format
    probes = [f"{device(unit, 'ic')} xdut.xcore.{unit}.t" for unit in units]
    lines = ["railclamp unit share: the 1 A pulse with every array unit probed, extracted core"]
    lines += includes + ["", stimulus(pulse_text), "", "* ambient temperature for the table",
                         "bambient ambient 0 v = temper", "", ".control",
                         " ".join([f"save v(pin) v(ambient) {device(bottom, 'ie')}"]
                                  + [plate(name) for name, _ in capacitors])]
    lines += [f"save {probe} {device(unit, 'ib')}" for unit, probe in zip(units, probes)]
    lines += ["run", "meas tran rail_peak_v max v(pin) from=0 to=130n", "",
              "* one table for the unit figures",
              "set wr_singlescale", "set wr_vecnames", "set units = ( v(ambient) )"]
    lines += [f"set units = ( $units {probe} )" for probe in probes]
    lines += [f"wrdata {TABLE} $units", "", "* base drive of the units",
              f"let i_string = -{device(bottom, 'ie')}", "let i_array = 0 * v(pin)", "let i_base = 0 * v(pin)"]
    for unit in units:
        lines += [f"let i_array = i_array + {device(unit, 'ic')}", f"let i_base = i_base + {device(unit, 'ib')}"]
    lines += ["let i_cap = 0 * v(pin)"]
    lines += [f"let i_cap = i_cap {'+' if sign > 0 else '-'} {plate(name)}" for name, sign in capacitors]
    lines += ["let i_ro = i_string + i_cap - i_base",
              "meas tran t_on when i_array=0.1 rise=1",
              "meas tran raw_on_string find i_string at=t_on",
              "meas tran raw_on_cap find i_cap at=t_on",
              "meas tran raw_on_ro find i_ro at=t_on",
              "meas tran raw_flat_string avg i_string from=60n to=100n",
              "meas tran raw_flat_cap avg i_cap from=60n to=100n",
              "meas tran raw_flat_ro avg i_ro from=60n to=100n",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(log, table_text, units):
    values = ngspice.values(log)
    names = ["rail_peak_v", "raw_on_string", "raw_on_cap", "raw_on_ro", "raw_flat_string", "raw_flat_cap",
             "raw_flat_ro"]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("the run printed no " + ", ".join(missing))
    if values["raw_on_ro"] <= 0 or values["raw_flat_ro"] <= 0:
        raise BenchError("Ro carries no current into VSS during the pulse")
    found = measure.pulse(measure.wrdata_table(table_text), units)
    found["rail_peak_v"] = values["rail_peak_v"]
    found["on_string_ua"] = values["raw_on_string"] * 1e6
    found["on_cap_ua"] = values["raw_on_cap"] * 1e6
    found["on_ro_ua"] = values["raw_on_ro"] * 1e6
    found["on_string_share"] = values["raw_on_string"] / values["raw_on_ro"]
    found["flat_string_ua"] = values["raw_flat_string"] * 1e6
    found["flat_cap_ua"] = values["raw_flat_cap"] * 1e6
    found["flat_ro_ua"] = values["raw_flat_ro"] * 1e6
    found["flat_string_share"] = values["raw_flat_string"] / values["raw_flat_ro"]
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        text = netlist.read_text()
        for cell in MACRO_CELLS:
            subcircuit(text, cell)
        units = array_units(text)
        if len(units) != UNITS:
            raise BenchError(f"{len(units)} array units in the extraction, not {UNITS}")
        bottom = string_bottom(text)
        capacitors = base_capacitors(text)
        if not header.is_file():
            raise BenchError(f"{header} does not exist")
        run_folder = folder / "units"
        log = ngspice.run_clean(deck(header, netlist, units, bottom, PULSE_DECK.read_text(), capacitors),
                                run_folder, TIMEOUT)
        found = figures(log, (run_folder / TABLE).read_text(), len(units))
    except (BenchError, measure.MeasureError, ngspice.SimulationError, OSError, UnicodeDecodeError) as error:
        print(f"unit bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
