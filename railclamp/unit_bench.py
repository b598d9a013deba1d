# ==============================================================================
# unit_bench.py : array unit share during the pulse, extracted core
# ==============================================================================
"""Run the 1 A pulse of the pulse testbench on the extracted macro with every
array unit probed, and print the unit share and the hottest junction.

The extraction numbers its devices afresh, so the units are found in
$SIGNOFF_NETLIST as the npn13G2 instances of clamp_core whose collector is
VDD. The string's collectors are on WELL and the dummies' on VSS."""

import os
import re
import sys
from pathlib import Path

from . import measure, ngspice
from .design import UNITS

ROOT = Path(__file__).resolve().parent.parent
PULSE_DECK = ROOT / "benches" / "pulse.sp"
PROJECT_CELLS = [ROOT / "cells" / name for name in ("clamp_well.spice", "railclamp.spice", "clamp_rails.spice")]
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


def array_units(text, supply="VDD"):
    """Instance names of the array units in clamp_core: npn13G2 with the collector on VDD."""
    ports, body = subcircuit(text, "clamp_core")
    if supply.lower() not in (port.lower() for port in ports):
        raise BenchError(f"clamp_core has no port {supply}")
    units = []
    for line in body:
        fields = line.split()
        if len(fields) >= 6 and fields[5].lower() == "npn13g2" and fields[1].lower() == supply.lower():
            units.append(fields[0].lower())
    if not units:
        raise BenchError("clamp_core holds no npn13G2 with its collector on VDD")
    if len(set(units)) != len(units):
        raise BenchError("two array units share one instance name")
    unnumbered = [unit for unit in units if not re.fullmatch(r"xu?\d+", unit)]
    if unnumbered:
        raise BenchError(f"unit names that the table cannot number: {', '.join(unnumbered[:3])}")
    return units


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


def deck(header, netlist, units, pulse_text):
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in PROJECT_CELLS]
    probes = [f"@q.xdut.xcore.{unit}.qnpn13g2[ic] xdut.xcore.{unit}.t" for unit in units]
    lines = ["railclamp unit share: the 1 A pulse with every array unit probed, extracted core"]
    lines += includes + ["", stimulus(pulse_text), "", "* ambient temperature for the table",
                         "bambient ambient 0 v = temper", "", ".control", "save v(pin) v(ambient)"]
    lines += [f"save {probe}" for probe in probes]
    lines += ["run", "meas tran rail_peak_v max v(pin) from=0 to=130n", "set wr_singlescale", "set wr_vecnames",
              "set units = ( v(ambient) )"]
    lines += [f"set units = ( $units {probe} )" for probe in probes]
    lines += [f"wrdata {TABLE} $units", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(log, table_text, units):
    values = ngspice.values(log)
    if "rail_peak_v" not in values:
        raise BenchError("the run printed no rail_peak_v")
    found = measure.pulse(measure.wrdata_table(table_text), units)
    found["rail_peak_v"] = values["rail_peak_v"]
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
        if not header.is_file():
            raise BenchError(f"{header} does not exist")
        run_folder = folder / "units"
        log = ngspice.run(deck(header, netlist, units, PULSE_DECK.read_text()), run_folder, TIMEOUT)
        found = figures(log, (run_folder / TABLE).read_text(), len(units))
    except (BenchError, measure.MeasureError, ngspice.SimulationError, OSError, UnicodeDecodeError) as error:
        print(f"unit bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
