# ==============================================================================
# gen_clamp_core.py : types out the clamp core and well netlists
# ==============================================================================
"""Write cells/clamp_core.spice.

The core is drawn, so its rails and the n-well junction under R and RA come from
the layout scripts (cells/clamp_rails.spice, cells/clamp_well.spice) and the
netlist leaves out the estimated wire loads unless --wire-loads asks for them."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp.design import DESIGN, block, rhigh_length_um, rppd_length_um  # noqa: E402

STRING_CELL = ROOT / "cells" / "diode_string.spice"
BODIES = ("substrate", "nwell")

BANNER = "* " + "=" * 78


# ------------------------------------------------------------------------------
# Pieces of the core
# ------------------------------------------------------------------------------
def chain(prefix, start, end, total_ohm, segments, body, why):
    """A resistor of equal rhigh segments from start to end, each with its body on body."""
    length = rhigh_length_um(total_ohm / segments)
    if length <= 0:
        raise ValueError(f"{prefix}: {segments} segments of {total_ohm:g} Ohm are shorter than rhigh's heads")
    name = prefix.lower()
    nodes = [start] + [f"{name}{index}" for index in range(1, segments)] + [end]
    width = len(str(segments)) if segments > 9 else 2
    lines = [f"* {prefix}: {total_ohm / 1e6:g} MOhm in {segments} segments of {length:.2f} um ({why})"]
    for index in range(segments):
        lines.append(f"x{name}{index + 1:0{width}d} {nodes[index]} {nodes[index + 1]} {body} rhigh w=0.5u l={length:.2f}u")
    return lines


def string_devices(n):
    """The string's device lines, as cells/diode_string.spice writes them."""
    if n < 2:
        raise ValueError("the string needs at least two devices")
    nodes = ["TOP"] + [f"mid{index}" for index in range(1, n)] + ["BOT"]
    return [f"xq{index + 1} WELL {nodes[index]} {nodes[index + 1]} VSS npn13G2 Nx=1 le=0.96u we=0.12u"
            for index in range(n)]


def diode_string(n):
    """A diode_string of n devices, for runs that do not use the committed cell."""
    return "\n".join([".subckt diode_string TOP BOT WELL VSS"] + string_devices(n) + [".ends diode_string"]) + "\n"


def cell_string_devices(path=STRING_CELL):
    """Device count of the committed string cell."""
    found = re.findall(r"(?mi)^xq\d+\s", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no string devices")
    return len(found)


def core(n, r_ohm, ra_ohm, ro_ohm, body, probes=False, wire_loads=True, segments=None, name="clamp_core"):
    """The clamp core subcircuit for n string devices, R, RA and Ro over the given body.

    R and RA get the segments of design.block unless segments = (R's, RA's) is
    given. With probes, zero-volt sources in the array's supply, at the top of R
    and RA and, over an n-well, in the bodies show each path's current."""
    if body not in BODIES:
        raise ValueError(f"body must be one of {', '.join(BODIES)}")
    if not ra_ohm > 0:
        raise ValueError("the design keeps an anode resistor, so RA must be positive")
    if not (r_ohm > 0 and ro_ohm > 0):
        raise ValueError("R and Ro must be positive")
    if segments is None:
        drawn = block(r_ohm, ra_ohm)
        segments = (drawn.r_segments, drawn.ra_segments)
    bulk = "VDD" if body == "nwell" else "VSS"
    array_vdd, array_vss = ("VDD_ARRAY", "VSS_ARRAY") if wire_loads else ("VDD", "VSS")
    r_top, ra_top = "RTOP", "VDD"

    lines = [f".subckt {name} VDD RTOP VSS", ""]
    if probes:
        lines += ["* path probes",
                  "vprobe_array VDD VDD_PROBE 0",
                  "vprobe_r     RTOP RTOP_PROBE 0",
                  "vprobe_ra    VDD VDD_RA 0"]
        if body == "nwell":
            lines.append("vprobe_body  VDD BODY 0")
            bulk = "BODY"
        lines.append("")
        r_top, ra_top = "RTOP_PROBE", "VDD_RA"
        if wire_loads:
            array_vdd = "VDD_ARRAY"
        else:
            array_vdd = "VDD_PROBE"

    lines += ["* trigger string and main array",
              "xstring ANODE BASE WELL VSS diode_string",
              f"xarray  {array_vdd} BASE {array_vss} main_array",
              ""]
    lines += chain("R", r_top, "WELL", r_ohm, segments[0], bulk, "well bias")
    lines.append("")
    lines += chain("RA", ra_top, "ANODE", ra_ohm, segments[1], bulk, "keeps the top junction out of deep saturation at 125 C")

    leg = rppd_length_um(2 * ro_ohm)
    lines += [
        "",
        f"* Ro: {ro_ohm / 1e3:g} kOhm as two parallel rppd legs, so one open contact leaves the array held off",
        f"xro1 BASE VSS VSS rppd w=0.5u l={leg:.2f}u",
        f"xro2 BASE VSS VSS rppd w=0.5u l={leg:.2f}u",
        "",
    ]
    if wire_loads:
        supply = "VDD_PROBE" if probes else "VDD"
        lines += [
            "* estimated wire loads until the core is drawn",
            f"xrw_vdd  {supply} VDD_ARRAY Rparasitic R=0.075 $ VDD rail to the array, half of the 0.15 Ohm budget",
            "xrw_vss  VSS_ARRAY VSS Rparasitic R=0.075 $ VSS rail from the array, the other half",
            "xcw_vdd  VDD   VSS cparasitic c=300f $ rails and straps over the array",
            "xcw_well WELL  VSS cparasitic c=20f  $ WELL strap along the string",
            "xcw_base BASE  VSS cparasitic c=50f  $ BASE strap over the array",
            "",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def well(r_ohm, ra_ohm, name="clamp_well"):
    """The n-well under R and RA as one ddnwpsub junction of the block's outline."""
    drawn = block(r_ohm, ra_ohm)
    return "\n".join([
        f".subckt {name} VDD VSS",
        f"xw VDD VSS ddnwpsub w={drawn.width_um:.2f}u l={drawn.height_um:.2f}u",
        f".ends {name}",
    ]) + "\n"


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------
def netlist(n, r_ohm, ra_ohm, ro_ohm, body, wire_loads=True):
    """cells/clamp_core.spice for the design; the string itself is the committed cell."""
    found = cell_string_devices()
    if found != n:
        raise ValueError(f"the design has {n} string devices but {STRING_CELL.name} has {found}")
    notes = [
        "* R and RA are chains of equal rhigh segments, one a drawn leg, because the",
        "* rhigh model puts half of its body capacitance at each end and one long",
        "* instance would hide the distributed charging tail after a supply ramp.",
    ]
    if body == "nwell":
        notes += [
            "* Their bodies are on VDD, over one n-well tied to VDD. The well's junction",
            "* to the substrate is in clamp_well, outside this cell, because the layout's",
            "* extraction has no n-well junction device.",
        ]
    lines = [BANNER, "* clamp_core.spice : diode-string-triggered npn clamp core", BANNER,
             "* Generated by scripts/gen_clamp_core.py; edit the script, not this file."] + notes + [""]
    return "\n".join(lines) + core(n, r_ohm, ra_ohm, ro_ohm, body, wire_loads=wire_loads)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="cells/clamp_core.spice")
    loads = parser.add_mutually_exclusive_group()
    loads.add_argument("--wire-loads", action="store_true", help="add the estimated wire loads of the undrawn core")
    loads.add_argument("--no-wire-loads", action="store_true", help="leave out the estimated wire loads (the default)")
    arguments = parser.parse_args()
    Path(arguments.out).write_text(netlist(**DESIGN, wire_loads=arguments.wire_loads))


if __name__ == "__main__":
    main()
