# ==============================================================================
# test_rules.py : own layout rule counts on shapes of known answer
# ==============================================================================

import gdstk
import pytest

from railclamp import rules


def layer(name):
    number, datatype = rules.LAYERS[name]
    return {"layer": number, "datatype": datatype}


def text(name, at, net):
    return gdstk.Label(net, at, layer=rules.LAYERS[name][0], texttype=25)


def box(cell, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **layer(name)))


def layout_of(cell):
    return rules.Layout(cell)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def n_plus_and_tie(tie_x, area=(0, 0, 10, 2)):
    cell = gdstk.Cell("lub")
    box(cell, "Activ", *area)
    box(cell, "Activ", tie_x, 0, tie_x + 1, 1)
    box(cell, "pSD", tie_x - 0.2, -0.2, tie_x + 1.2, 1.2)
    return cell


def test_latchup_near_tie_passes():
    # far end of the area 15 um from the tie
    assert rules.latchup_faults(layout_of(n_plus_and_tie(-6))) == 0


def test_latchup_counts_far_part_of_a_touching_area():
    # near end 14 um away, far end 24 um: the kit's own rule passes this
    assert rules.latchup_faults(layout_of(n_plus_and_tie(-15))) == 1


def test_latchup_distance_is_twenty_not_ten_or_forty():
    assert rules.latchup_faults(layout_of(n_plus_and_tie(-9))) == 0
    assert rules.latchup_faults(layout_of(n_plus_and_tie(-31))) == 1


def test_latchup_ignores_n_plus_in_a_well():
    cell = n_plus_and_tie(-40)
    box(cell, "NWell", -1, -1, 11, 3)
    assert rules.latchup_faults(layout_of(cell)) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_counts_only_the_far_area_in_either_order(order):
    cell = gdstk.Cell("two")
    areas = [(2, 0, 4, 2), (40, 0, 42, 2)]
    for area in areas[::-1] if order else areas:
        box(cell, "Activ", *area)
    box(cell, "Activ", 0, 0, 1, 1)
    box(cell, "pSD", -0.2, -0.2, 1.2, 1.2)
    assert rules.latchup_faults(layout_of(cell)) == 1


def test_latchup_with_no_tie_counts_every_area():
    cell = gdstk.Cell("bare")
    box(cell, "Activ", 0, 0, 2, 2)
    box(cell, "Activ", 10, 0, 12, 2)
    assert rules.latchup_faults(layout_of(cell)) == 2


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def two_lines(name, width, gap, length, other_width=None, flip=False):
    cell = gdstk.Cell("lines")
    other_width = width if other_width is None else other_width
    first = (0, 0, width, length)
    second = (width + gap, 0, width + gap + other_width, length)
    if flip:
        first, second = (-width, 0, 0, length), (-width - gap - other_width, 0, -width - gap, length)
    box(cell, name, *first)
    box(cell, name, *second)
    return layout_of(cell)


def test_metal1_wide_lines_too_close():
    assert rules.wide_line_faults(two_lines("Metal1", 0.5, 0.20, 2.0)) == 1


def test_metal1_wide_lines_far_enough():
    assert rules.wide_line_faults(two_lines("Metal1", 0.5, 0.23, 2.0)) == 0


def test_metal1_rule_needs_width_above_0p3():
    assert rules.wide_line_faults(two_lines("Metal1", 0.3, 0.20, 2.0)) == 0


def test_metal1_rule_needs_run_above_1um():
    assert rules.wide_line_faults(two_lines("Metal1", 0.5, 0.20, 0.9)) == 0


@pytest.mark.parametrize("flip", [False, True])
def test_one_wide_line_beside_a_narrow_one_either_side(flip):
    assert rules.wide_line_faults(two_lines("Metal1", 0.5, 0.20, 2.0, other_width=0.16, flip=flip)) == 1


def test_metal2_space_is_0p24():
    assert rules.wide_line_faults(two_lines("Metal2", 0.4, 0.23, 2.0)) == 1
    assert rules.wide_line_faults(two_lines("Metal2", 0.4, 0.25, 2.0)) == 0


def test_metal2_width_threshold_is_0p39():
    assert rules.wide_line_faults(two_lines("Metal2", 0.38, 0.23, 2.0)) == 0


def test_very_wide_lines_need_0p6():
    assert rules.wide_line_faults(two_lines("Metal3", 12.0, 0.5, 12.0)) == 1
    assert rules.wide_line_faults(two_lines("Metal3", 12.0, 0.7, 12.0)) == 0
    assert rules.wide_line_faults(two_lines("Metal3", 12.0, 0.5, 9.0)) == 0


def test_topmetal2_needs_5um():
    assert rules.wide_line_faults(two_lines("TopMetal2", 6.0, 4.0, 60.0)) == 1
    assert rules.wide_line_faults(two_lines("TopMetal2", 6.0, 5.5, 60.0)) == 0
    assert rules.wide_line_faults(two_lines("TopMetal2", 6.0, 4.0, 40.0)) == 0


def test_horizontal_lines_count_too():
    cell = gdstk.Cell("rows")
    box(cell, "Metal1", 0, 0, 2, 0.5)
    box(cell, "Metal1", 0, 0.7, 2, 1.2)
    assert rules.wide_line_faults(layout_of(cell)) == 1


def test_lines_offset_along_their_run_need_overlap():
    cell = gdstk.Cell("staggered")
    box(cell, "Metal1", 0, 0, 0.5, 2)
    box(cell, "Metal1", 0.7, 1.5, 1.2, 3.5)
    assert rules.wide_line_faults(layout_of(cell)) == 0


def test_non_manhattan_metal_fails():
    cell = gdstk.Cell("slant")
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], **layer("Metal1")))
    with pytest.raises(rules.LayoutError):
        rules.wide_line_faults(layout_of(cell))


# ------------------------------------------------------------------------------
# Well tap
# ------------------------------------------------------------------------------

def well(contact=True, net="VDD", via=False):
    cell = gdstk.Cell("well")
    box(cell, "NWell", 0, 0, 10, 10)
    box(cell, "Activ", 1, 1, 2, 2)
    if contact:
        box(cell, "Cont", 1.3, 1.3, 1.7, 1.7)
    box(cell, "Metal1", 1, 1, 3, 3)
    if via:
        box(cell, "Via1", 2.3, 2.3, 2.7, 2.7)
        box(cell, "Metal2", 2, 2, 20, 4)
        cell.add(text("Metal2", (19, 3), net))
    else:
        cell.add(text("Metal1", (2.5, 2.5), net))
    if net != "VDD":
        box(cell, "Metal1", 30, 0, 32, 2)
        cell.add(text("Metal1", (31, 1), "VDD"))
    return layout_of(cell)


def test_tapped_well_passes():
    assert rules.well_tap_faults(well()) == 0


def test_tap_reached_through_a_via_passes():
    assert rules.well_tap_faults(well(via=True)) == 0


def ring_well(net="VDD"):
    """A well ring with a tap ring along it, as in a guard ring; the centre is outside both."""
    cell = gdstk.Cell("ring")
    for layer_name, inset in (("NWell", 0.0), ("Activ", 0.5), ("Metal1", 0.5)):
        outer = gdstk.rectangle((inset, inset), (20 - inset, 20 - inset))
        inner = gdstk.rectangle((4 - inset, 4 - inset), (16 + inset, 16 + inset))
        cell.add(*gdstk.boolean(outer, inner, "not", **layer(layer_name)))
    box(cell, "Cont", 1.0, 1.0, 1.16, 1.16)
    cell.add(text("Metal1", (1.5, 1.5), net))
    if net != "VDD":
        box(cell, "Metal1", 30, 0, 32, 2)
        cell.add(text("Metal1", (31, 1), "VDD"))
    return layout_of(cell)


def test_ring_tap_passes():
    assert rules.well_tap_faults(ring_well()) == 0


def test_ring_tap_on_another_net_fails():
    assert rules.well_tap_faults(ring_well(net="VSS")) == 1


def test_uncontacted_tap_fails():
    assert rules.well_tap_faults(well(contact=False)) == 1


def test_tap_on_another_net_fails():
    assert rules.well_tap_faults(well(net="VSS")) == 1


def test_missing_supply_label_fails():
    cell = gdstk.Cell("nolabel")
    box(cell, "NWell", 0, 0, 10, 10)
    with pytest.raises(rules.LayoutError):
        rules.well_tap_faults(layout_of(cell))


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.read(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"HEADER not a stream of GDS records\n\x00\x06\x02\x02")
    with pytest.raises(rules.LayoutError):
        rules.read(garbled)


def test_unnamed_cell_among_two_tops_fails(tmp_path):
    library = gdstk.Library()
    library.add(gdstk.Cell("one"), gdstk.Cell("two"))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(rules.LayoutError):
        rules.read(tmp_path / "two.gds")
    with pytest.raises(rules.LayoutError):
        rules.read(tmp_path / "two.gds", "three")


def test_command_prints_three_counts(tmp_path, capsys):
    library = gdstk.Library()
    cell = gdstk.Cell("top")
    box(cell, "Metal1", 0, 0, 0.5, 2)
    box(cell, "Metal1", 0.7, 0, 1.2, 2)
    library.add(cell)
    library.write_gds(str(tmp_path / "top.gds"))
    assert rules.main([str(tmp_path / "top.gds")]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "lu_b_faults = 0" in printed
    assert "wide_space_faults = 1" in printed
    assert "well_tap_faults = 0" in printed


# ------------------------------------------------------------------------------
# Resistor bodies in the netlist
# ------------------------------------------------------------------------------

NETLIST = """* extracted
.subckt other A B
X9 A B VSS rhigh l=10u w=0.5u
.ends other
.subckt clamp_core VDD RTOP VSS
X0 RTOP n1 VDD rhigh l=110u w=0.5u
X1 n1 WELL {body} rhigh l=110u w=0.5u
X2 BASE VSS VSS rppd l=78.5u w=0.5u
.ends clamp_core
"""


def test_bodies_on_vdd_pass():
    assert rules.body_faults(NETLIST.format(body="VDD"), "clamp_core") == 0


def test_body_on_vss_counts_once_and_other_cells_are_ignored():
    assert rules.body_faults(NETLIST.format(body="VSS"), "clamp_core") == 1


def test_body_check_in_either_order():
    swapped = NETLIST.format(body="VDD").replace("X0 RTOP n1 VDD", "X0 RTOP n1 VSS")
    assert rules.body_faults(swapped, "clamp_core") == 1


def test_netlist_without_the_cell_or_its_resistors_fails():
    with pytest.raises(rules.LayoutError):
        rules.body_faults(NETLIST.format(body="VDD"), "nocell")
    with pytest.raises(rules.LayoutError):
        rules.body_faults(".subckt clamp_core VDD RTOP VSS\nX2 BASE VSS VSS rppd l=1u w=0.5u\n.ends\n", "clamp_core")


def test_garbled_resistor_line_fails():
    with pytest.raises(rules.LayoutError):
        rules.body_faults(".subckt clamp_core VDD RTOP VSS\nX0 RTOP rhigh l=1u\n.ends\n", "clamp_core")


def test_command_adds_body_faults_to_the_tap_count(tmp_path, capsys):
    library = gdstk.Library()
    cell = gdstk.Cell("clamp_core")
    box(cell, "Metal1", 0, 0, 0.5, 2)
    library.add(cell)
    library.write_gds(str(tmp_path / "core.gds"))
    (tmp_path / "core.spice").write_text(NETLIST.format(body="VSS"))
    assert rules.main([str(tmp_path / "core.gds"), "--cell", "clamp_core", "--netlist", str(tmp_path / "core.spice")]) == 0
    assert "well_tap_faults = 1" in capsys.readouterr().out.split("\n")
    assert rules.main([str(tmp_path / "core.gds"), "--cell", "clamp_core", "--netlist", str(tmp_path / "none.spice")]) == 1


def test_command_takes_another_device_and_body(tmp_path, capsys):
    library = gdstk.Library()
    cell = gdstk.Cell("test_path")
    box(cell, "Metal1", 0, 0, 0.5, 2)
    cell.add(text("Metal1", (0.25, 1), "VDD"))
    library.add(cell)
    library.write_gds(str(tmp_path / "test_path.gds"))
    netlist = ".subckt test_path VDD VSS TEST\nX4 TEST VSS {body} rhigh l=34u w=0.5u\n.ends test_path\n"
    for body, faults in (("VSS", 0), ("VDD", 1)):
        (tmp_path / "test_path.spice").write_text(netlist.format(body=body))
        arguments = [str(tmp_path / "test_path.gds"), "--cell", "test_path", "--netlist", str(tmp_path / "test_path.spice"),
                     "--body", "VSS"]
        assert rules.main(arguments) == 0
        assert f"well_tap_faults = {faults}" in capsys.readouterr().out.split("\n")
    (tmp_path / "test_path.spice").write_text(netlist.format(body="VSS"))
    assert rules.main(arguments[:-2] + ["--model", "diodevss_2kv", "--body", "VSS"]) == 1
