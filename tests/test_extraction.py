# ==============================================================================
# test_extraction.py : ESD cells and well junctions added to Magic's netlist
# ==============================================================================

import math
from pathlib import Path

import gdstk
import pytest

from railclamp import extraction
from railclamp.rules import LAYERS

CASES = Path(__file__).parent / "cases"
COMPLETE = (CASES / "extraction_magic_complete.spice").read_text()


def box(cell, name, x0, y0, x1, y1, datatype=None):
    number, plain = LAYERS[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=plain if datatype is None else datatype))


def label(cell, name, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[name][0], texttype=25))


# ------------------------------------------------------------------------------
# Drawing of known answer
# ------------------------------------------------------------------------------
# A stand-in for a kit ESD cell: PAD on a Metal2 pin at the left, the rail
# on a Metal2 pin at the right, the guard ring on a Metal1 pin at the bottom,
# labels on the kit's text layer, and a well of its own that must be skipped.

def esd_cell(name, rail, ring):
    cell = gdstk.Cell(name)
    box(cell, "NWell", 0, 0, 6, 10)
    box(cell, "Activ", 1, 1, 5, 2)
    box(cell, "Metal2", 0, 2, 1, 9)
    box(cell, "Metal2", 0, 2, 1, 9, datatype=2)
    box(cell, "Metal2", 5, 2, 6, 9)
    box(cell, "Metal2", 5, 2, 6, 9, datatype=2)
    box(cell, "Metal1", 0, 0, 6, 0.8)
    box(cell, "Metal1", 0, 0, 6, 0.8, datatype=2)
    for text, x, y in (("PAD", 0.5, 5), (rail, 5.5, 5), (ring, 3, 0.4)):
        cell.add(gdstk.Label(text, (x, y), layer=63, texttype=0))
    return cell


CUTS = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def stack(cell, x, y, low, high):
    """Pads and one cut a level at (x, y), from metal low up to metal high."""
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        box(cell, metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for cut, below, _ in CUTS[METALS.index(low):METALS.index(high)]:
        box(cell, cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def well_with_tap(cell, x0, y0, x1, y1, net_y):
    """An n-well with one contacted N+ tap, its Metal1 run down to y = net_y."""
    box(cell, "NWell", x0, y0, x1, y1)
    box(cell, "Activ", x0 + 1, y0 + 1, x0 + 2, y0 + 2)
    box(cell, "Cont", x0 + 1.42, y0 + 1.42, x0 + 1.58, y0 + 1.58)
    box(cell, "Metal1", x0 + 1, net_y, x0 + 2, y0 + 2)


def block(tap_on_vdd=True, second_tap=True):
    """Two VDD diodes (one turned by 180 degrees), one VSS diode and two wells.

    RFPAD runs on Metal3, VDD on Metal4 and VSS on Metal5, each reaching the
    pins through its own cut stacks."""
    library = gdstk.Library("test")
    vdd_cell = esd_cell("diodevdd_2kv", "VDD", "VSS")
    vss_cell = esd_cell("diodevss_2kv", "VSS", "VDD")
    top = gdstk.Cell("block")
    top.add(gdstk.Reference(vdd_cell, (0, 0)))
    top.add(gdstk.Reference(vss_cell, (10, 0)))
    # turned copy: PAD pin x 33 to 34, rail pin x 28 to 29 (y 21 to 28), ring y 29.2 to 30
    top.add(gdstk.Reference(vdd_cell, (34, 30), rotation=math.pi))

    # RFPAD
    for x, y in ((0.5, 5.5), (10.5, 5.5), (33.5, 24)):
        stack(top, x, y, "Metal2", "Metal3")
    box(top, "Metal3", 0, 5, 34, 6)
    box(top, "Metal3", 33, 5, 34, 25)

    # VDD
    stack(top, 5.5, 8, "Metal2", "Metal4")
    stack(top, 13, 0.4, "Metal1", "Metal4")
    stack(top, 28.5, 27, "Metal2", "Metal4")
    box(top, "Metal4", 5.2, 0.1, 5.8, 8.3)
    box(top, "Metal4", 5.2, 0.1, 40, 0.7)
    box(top, "Metal4", 39, 0.1, 40, 27.3)
    box(top, "Metal4", 28.2, 26.7, 40, 27.3)

    # VSS
    stack(top, 3, 0.4, "Metal1", "Metal5")
    stack(top, 15.5, 8, "Metal2", "Metal5")
    stack(top, 31, 29.6, "Metal1", "Metal5")
    box(top, "Metal5", 2.7, -1, 3.3, 0.7)
    box(top, "Metal5", 2.7, -1, 52, -0.4)
    box(top, "Metal5", 15.2, -1, 15.8, 8.3)
    box(top, "Metal5", 51.4, -1, 52, 29.9)
    box(top, "Metal5", 30.7, 29.3, 52, 29.9)

    # wells: 10 by 4 um tied to VDD, 3 by 3 um tied to RTOP
    well_with_tap(top, 40, 12, 50, 16, 10 if tap_on_vdd else 13)
    stack(top, 41.5, 10.5, "Metal1", "Metal4")
    box(top, "Metal4", 39, 10.2, 42, 10.8)
    if second_tap:
        well_with_tap(top, 55, 0, 58, 3, -3)
    else:
        box(top, "NWell", 55, 0, 58, 3)
    box(top, "Metal1", 55, -4, 57, -3)
    box(top, "Metal1", 51, 19, 53, 21)

    label(top, "Metal3", "RFPAD", 20, 5.5)
    label(top, "Metal4", "VDD", 39.5, 10)
    label(top, "Metal5", "VSS", 45, -0.7)
    label(top, "Metal1", "RTOP", 56, -3.5)
    label(top, "Metal1", "TEST", 52, 20)
    library.add(top, vdd_cell, vss_cell)
    return library


def write(tmp_path, library):
    path = tmp_path / "block.gds"
    library.write_gds(str(path))
    return path


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_esd_cells_on_their_drawn_nets(tmp_path):
    text = extraction.complete(write(tmp_path, block()), "block", COMPLETE)
    esd = [words for words in instances(text) if words[-1].startswith("diode")]
    assert sorted(words[1:] for words in esd) == [
        ["VDD", "RFPAD", "VSS", "diodevdd_2kv"],
        ["VDD", "RFPAD", "VSS", "diodevdd_2kv"],
        ["VDD", "RFPAD", "VSS", "diodevss_2kv"],
    ]


def test_wells_sized_and_tied_to_their_taps(tmp_path):
    text = extraction.complete(write(tmp_path, block()), "block", COMPLETE)
    wells = sorted((words[1], words[2], words[4], words[5]) for words in instances(text) if words[3] == "ddnwpsub")
    assert wells == [("RTOP", "VSS", "ab=9.000000e-12", "pb=1.200000e-05"),
                     ("VDD", "VSS", "ab=4.000000e-11", "pb=2.800000e-05")]


def test_magic_elements_kept_and_ports_from_labels(tmp_path):
    text = extraction.complete(write(tmp_path, block()), "block", COMPLETE)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt block RFPAD VDD VSS RTOP TEST"
    assert "C2 VDD VSS 3.0f" in lines
    assert lines[-1] == ".ends block"


def test_wells_left_out_on_request(tmp_path):
    text = extraction.complete(write(tmp_path, block()), "block", COMPLETE, add_wells=False)
    assert not [words for words in instances(text) if words[3] == "ddnwpsub"]
    assert len([words for words in instances(text) if words[-1].startswith("diode")]) == 3


def test_well_on_an_unlabelled_net_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="not one labelled net"):
        extraction.complete(write(tmp_path, block(tap_on_vdd=False)), "block", COMPLETE)


def test_well_without_tap_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no contacted tap"):
        extraction.complete(write(tmp_path, block(second_tap=False)), "block", COMPLETE)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["extraction_magic_garbled.spice", "extraction_magic_truncated.spice"])
def test_garbled_netlist_fails(tmp_path, case, capsys):
    gds = write(tmp_path, block())
    status = extraction.main([str(gds), "block", str(CASES / case), str(tmp_path / "out.spice")])
    assert status == 1
    assert "extraction:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    gds = write(tmp_path, block())
    assert extraction.main([str(gds), "block", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_missing_cell_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="no cell"):
        extraction.complete(write(tmp_path, block()), "other", COMPLETE)


def test_command_line_writes_the_netlist(tmp_path):
    gds = write(tmp_path, block())
    out = tmp_path / "out.spice"
    assert extraction.main([str(gds), "block", str(CASES / "extraction_magic_complete.spice"), str(out)]) == 0
    assert out.read_text().count("ddnwpsub") == 2


# ------------------------------------------------------------------------------
# npn13G2 emitters and counts
# ------------------------------------------------------------------------------
# Magic leaves each emitter window on a node of its own and names one of a
# device's windows as its emitter; extract_magic.tcl lists every window's
# node, the net of the metal over it and the device region under it.

ELEMENTS = ["X0 VDD base a_10_20# VSS npn13g2 le=70n we=0.9u",
            "X1 VDD base a_30_20# VSS npn13g2 le=70n we=0.9u",
            "X2 base VSS VSS rppd l=78.5u w=0.5u",
            "C0 a_10_20# base 0.1f",
            "C1 a_14_20# base 0.1f"]

# a drawn Nx = 4 unit (d1) beside an Nx = 1 device (d2)
WINDOWS = ("a_10_20#|VSS|d1\na_12_20#|VSS|d1\na_14_20#|VSS|d1\na_16_20#|VSS|d1\n"
           "a_30_20#|mid|d2\n")


def test_emitters_joined_and_counted():
    joined = extraction.join_emitters(ELEMENTS, extraction.emitter_windows(WINDOWS))
    assert joined[0] == "X0 VDD base VSS VSS npn13g2 nx=4"
    assert joined[1] == "X1 VDD base mid VSS npn13g2 nx=1"
    assert joined[2] == ELEMENTS[2]
    assert joined[3:] == ["C0 VSS base 0.1f", "C1 VSS base 0.1f"]


def test_counts_follow_the_device_in_either_order():
    swapped = [ELEMENTS[1], ELEMENTS[0]] + ELEMENTS[2:]
    listing = "a_30_20#|mid|d1\na_10_20#|VSS|d2\na_12_20#|VSS|d2\na_14_20#|VSS|d2\na_16_20#|VSS|d2\n"
    joined = extraction.join_emitters(swapped, extraction.emitter_windows(listing))
    assert joined[0] == "X1 VDD base mid VSS npn13g2 nx=1"
    assert joined[1] == "X0 VDD base VSS VSS npn13g2 nx=4"


def test_device_with_no_window_fails():
    with pytest.raises(extraction.ExtractionError, match="a_30_20#"):
        extraction.join_emitters(ELEMENTS, extraction.emitter_windows("a_10_20#|VSS|d1\n"))


def test_window_over_no_device_fails():
    with pytest.raises(extraction.ExtractionError, match="over no device"):
        extraction.emitter_windows(WINDOWS + "a_50_20#|VSS|-\n")


def test_device_region_without_magic_device_fails():
    with pytest.raises(extraction.ExtractionError, match="d3"):
        extraction.join_emitters(ELEMENTS, extraction.emitter_windows(WINDOWS + "a_50_20#|VSS|d3\n"))


def test_two_devices_over_one_region_fail():
    listing = WINDOWS.replace("a_30_20#|mid|d2", "a_30_20#|mid|d1")
    with pytest.raises(extraction.ExtractionError, match="over one device d1"):
        extraction.join_emitters(ELEMENTS, extraction.emitter_windows(listing))


def test_window_without_node_fails():
    with pytest.raises(extraction.ExtractionError, match="no node"):
        extraction.emitter_windows(WINDOWS + "-|VSS|d2\n")


@pytest.mark.parametrize("listing", ["a_10_20#||d1\n", "a_10_20#|VSS mid|d1\n", "a_10_20#|VSS\n",
                                     "a_10_20#|VSS|d1\na_10_20#|mid|d1\n", "a_10_20#|VSS|d1\na_10_20#|VSS|d2\n",
                                     "garbled\n"])
def test_emitter_list_garbled_fails(listing):
    with pytest.raises(extraction.ExtractionError):
        extraction.emitter_windows(listing)


# ------------------------------------------------------------------------------
# Nets held by capacitors alone
# ------------------------------------------------------------------------------

def test_capacitor_only_nets_tied_once():
    lines = ["X0 VDD base a_1_1# VSS npn13g2 nx=1",
             "C0 a_5_5# VSS 1f",
             "C1 a_5_5# a_7_7# 1f",
             "C2 base a_7_7# 1f",
             "C3 TEST VSS 1f",
             "xdiode_1 VDD RFPAD VSS diodevdd_2kv"]
    assert extraction.float_ties(lines, ["VDD", "VSS", "TEST", "RFPAD"]) == [
        "Rfloat0 a_5_5# 0 1e15", "Rfloat1 a_7_7# 0 1e15"]


def test_completed_block_ties_its_floating_net(tmp_path):
    magic = COMPLETE.replace("C1 RFPAD VSS 2.25f", "C1 RFPAD VSS 2.25f\nC9 a_3_3# VSS 0.5f")
    text = extraction.complete(write(tmp_path, block()), "block", magic)
    assert [line for line in text.splitlines() if line.startswith("Rfloat")] == ["Rfloat0 a_3_3# 0 1e15"]
    plain = extraction.complete(write(tmp_path, block()), "block", COMPLETE)
    assert not [line for line in plain.splitlines() if line.startswith("Rfloat")]
