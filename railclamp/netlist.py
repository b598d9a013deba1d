# ==============================================================================
# netlist.py : clamp core, string and well subcircuits
# ==============================================================================
"""Subcircuit text of the core for any n, R, RA and Ro, shared by the core's
generator, the design map and the model bench."""

import re
from pathlib import Path

from .design import block, cmim_farads, rhigh_length_um, rppd_length_um

ROOT = Path(__file__).resolve().parent.parent
STRING_CELL = ROOT / "cells" / "diode_string.spice"
WELLS_CELL = ROOT / "cells" / "railclamp_wells.spice"
CLAMP_WELL = "xclamp_well"
TEST_WELL = "xtest_well"
BODIES = ("substrate", "nwell")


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


def core(n, r_ohm, ra_ohm, ro_ohm, body, probes=False, wire_loads=True, segments=None, name="clamp_core",
         string="diode_string", array="main_array", anode_short=False, base_cap=None):
    """The clamp core subcircuit for n string devices, R, RA and Ro over the given body.

    R and RA get the segments of design.block unless segments = (R's, RA's) is
    given. With probes, zero-volt sources in the array's supply, at the top of R
    and RA and, over an n-well, in the bodies show each path's current. With
    anode_short and RA = 0, the top base sits on VDD, for sweeps of the trigger.
    base_cap = (w, l) in um adds the cap_cmim from VDD to BASE."""
    if body not in BODIES:
        raise ValueError(f"body must be one of {', '.join(BODIES)}")
    shorted = anode_short and ra_ohm == 0
    if not (ra_ohm > 0 or shorted):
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
              f"xstring ANODE BASE WELL VSS {string}",
              f"xarray  {array_vdd} BASE {array_vss} {array}",
              ""]
    lines += chain("R", r_top, "WELL", r_ohm, segments[0], bulk, "well bias")
    lines.append("")
    if shorted:
        lines += ["* RA shorted", f"vra_short {ra_top} ANODE 0"]
    else:
        lines += chain("RA", ra_top, "ANODE", ra_ohm, segments[1], bulk,
                       "keeps the top junction out of deep saturation at 125 C")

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
    if base_cap is not None:
        width, length = base_cap
        if not (width > 0 and length > 0):
            raise ValueError("the base capacitor needs a positive width and length")
        lines += [
            f"* Cb: {cmim_farads(width, length) * 1e12:.3f} pF from VDD to BASE, so the array turns on after a smaller"
            " rise of a powered rail; a larger one misses ramp_peak",
            f"xcb VDD BASE cap_cmim w={width:g}u l={length:g}u",
            "",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def renamed(text, old, new):
    """A committed cell's text with its subcircuit called new."""
    pattern = re.compile(rf"(?mi)^(\.(?:subckt|ends)\s+){re.escape(old)}\b")
    found, count = pattern.subn(lambda match: match[1] + new, text)
    if count != 2:
        raise ValueError(f"the text holds {count} .subckt and .ends lines of {old}, not two")
    return found


def junctions(path=WELLS_CELL, cell="railclamp_wells"):
    """{instance: words} of every ddnwpsub that the well include's subcircuit places."""
    inside, found = False, {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and "ddnwpsub" in (word.lower() for word in words):
            if keyword in found:
                raise ValueError(f"{Path(path).name}: {words[0]} is placed twice")
            found[keyword] = words
    return found


def junction_size(path=WELLS_CELL, instance=TEST_WELL):
    """(area um2, perimeter um) of one ddnwpsub of the well include, from its ab and pb."""
    found = junctions(path)
    if instance not in found:
        raise ValueError(f"{Path(path).name} has no {instance}")
    words = found[instance]
    values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    try:
        area, perimeter = float(values["ab"]) * 1e12, float(values["pb"]) * 1e6
    except (KeyError, ValueError):
        raise ValueError(f"{Path(path).name}: {words[0]} gives no numeric ab and pb") from None
    if not (area > 0 and perimeter > 0):
        raise ValueError(f"{Path(path).name}: {words[0]} has a size of zero or below")
    return area, perimeter


def wells(r_ohm, ra_ohm, name="railclamp_wells", clamp=True, path=WELLS_CELL):
    """The macro's well include at R and RA: the n-well under R and RA from the
    block's outline (none if clamp is False) and the test path's as drawn."""
    found = junctions(path)
    if TEST_WELL not in found:
        raise ValueError(f"{Path(path).name} has no {TEST_WELL}")
    lines = [f".subckt {name} VDD VSS"]
    if clamp:
        drawn = block(r_ohm, ra_ohm)
        lines.append(f"{CLAMP_WELL} VDD VSS ddnwpsub w={drawn.width_um:.2f}u l={drawn.height_um:.2f}u")
    lines += [" ".join(found[TEST_WELL]), f".ends {name}"]
    return "\n".join(lines) + "\n"
