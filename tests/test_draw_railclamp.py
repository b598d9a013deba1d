# ==============================================================================
# test_draw_railclamp.py : placement, pins and top-level rail arithmetic
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

gdstk = pytest.importorskip("gdstk")

from scripts import draw_railclamp as draw  # noqa: E402
from scripts.draw_clamp_core import LAYER  # noqa: E402
from railclamp.rules import LAYERS, STACK  # noqa: E402


# ------------------------------------------------------------------------------
# Stand-in blocks
# ------------------------------------------------------------------------------
# Small GDS files with the blocks' names, outlines and pins, each pin on its
# own metal, so the placement and the straps run without the kit.

def rectangle(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=25))


def well(cell, x0, y0, x1, y1):
    """An n-well with one contacted N+ tap in its lower left corner, under the cell's Metal1."""
    for layer, box in (("NWell", (x0, y0, x1, y1)), ("Activ", (x0 + 1, y0 + 1, x0 + 2, y0 + 2)),
                       ("Cont", (x0 + 1.42, y0 + 1.42, x0 + 1.58, y0 + 1.58))):
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))


def via_stack(cell, x, y, top):
    """One cut a level from Metal1 up to top, with a pad on each metal between."""
    for cut, _, upper in STACK:
        number, datatype = LAYERS[cut]
        cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=number, datatype=datatype))
        if upper == top:
            return
        rectangle(cell, upper, x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def write(folder, cell):
    library = gdstk.Library("standin")
    library.add(cell)
    library.write_gds(str(folder / f"{cell.name}.gds"))


def core_standin():
    cell = gdstk.Cell("clamp_core")
    rectangle(cell, "Metal1", 0, 0, 100, 60)         # the outline, under everything
    for layer in ("TopMetal1", "TopMetal2"):
        rectangle(cell, layer, 0, 0, 15, 60)          # VSS bus
        rectangle(cell, layer, 70, 10, 85, 55)        # VDD bus
    label(cell, "TopMetal2", "VSS", 7.5, 2.0)
    label(cell, "TopMetal2", "VDD", 77.5, 53.0)
    well(cell, 20, 20, 40, 40)                        # tapped through the outline's Metal1
    via_stack(cell, 77.5, 30.0, "TopMetal2")          # outline's Metal1 up to the VDD bus
    rectangle(cell, "Metal2", 95, 2, 96, 3)           # RTOP pad and its lead
    rectangle(cell, "Metal2", 95.35, 3, 95.65, 20)
    label(cell, "Metal2", "RTOP", 95.5, 2.5)
    return cell


def path_standin():
    cell = gdstk.Cell("test_path")
    rectangle(cell, "Metal1", 0, 0, 20, 8)
    rectangle(cell, "Metal2", 0, 6, 20, 6.3)          # a track over the whole block
    pads = {"VDD": (1, 4, 2, 4.5), "VSS": (15, 4, 16, 4.5), "TEST": (3, 0, 3.3, 3),
            "TPAD": (6, 0, 6.3, 2), "RTOP": (9, 0, 9.3, 2)}
    for net, (x0, y0, x1, y1) in pads.items():
        rectangle(cell, "Metal2", x0, y0, x1, y1)
        label(cell, "Metal2", net, (x0 + x1) / 2, y0 + 0.2)
    well(cell, 10, 2, 14, 5)                          # tapped through the outline's Metal1
    via_stack(cell, 1.5, 4.25, "Metal2")              # outline's Metal1 up to the VDD pad
    return cell


def rf_standin(rfpad_width=10.4, gap=5.0):
    # three straps across the block, VDD, RFPAD and VSS from the left, as the
    # drawn block has them
    cell = gdstk.Cell("rf_diodes")
    pad = 10.4 + gap
    vss = pad + rfpad_width + gap
    rectangle(cell, "Metal1", 0, 0, vss + 10.4, 40)
    for layer in ("TopMetal1", "TopMetal2"):
        rectangle(cell, layer, 0, 0, 10.4, 40)
        rectangle(cell, layer, pad, 0, pad + rfpad_width, 40)
        rectangle(cell, layer, vss, 0, vss + 10.4, 40)
    label(cell, "TopMetal2", "VDD", 5.2, 20)
    label(cell, "TopMetal2", "RFPAD", pad + rfpad_width / 2, 20)
    label(cell, "TopMetal2", "VSS", vss + 5.2, 20)
    return cell


@pytest.fixture
def blocks(tmp_path):
    for cell in (core_standin(), path_standin(), rf_standin()):
        write(tmp_path, cell)
    return tmp_path


# ------------------------------------------------------------------------------
# Placement and pins
# ------------------------------------------------------------------------------

def test_blocks_do_not_overlap_and_rtop_lines_up(blocks):
    assembly = draw.assemble(blocks)
    placed = [block.placed for block in assembly.blocks.values()]
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            assert not first.grown(draw.GAP / 2).overlaps(second)
    core, test = assembly.blocks["clamp_core"], assembly.blocks["test_path"]
    assert core.pin("RTOP").x == pytest.approx(test.pin("RTOP").x)
    # the core at its own origin, test_path below the VDD rail, 6 um clear
    assert (core.x, core.y) == (0.0, 0.0)
    assert test.placed.y1 == pytest.approx(0.0 - draw.GAP - draw.RAIL_WIDTH - draw.GAP)
    assert assembly.vdd_rail.y1 == pytest.approx(-draw.GAP)


def test_every_pin_labelled_once_on_top_cell_metal(blocks, tmp_path):
    out = tmp_path / "out" / "railclamp.gds"
    assert draw.main(["--blocks", str(blocks), "--out", str(out), "--cells", str(tmp_path / "cells")]) == 0
    library = gdstk.read_gds(str(out))
    top = next(cell for cell in library.top_level() if cell.name == "railclamp")
    texts = [label.text for label in top.labels]
    assert sorted(texts) == sorted(draw.MACRO_PINS)
    for label in top.labels:
        own = [polygon for polygon in top.polygons if polygon.layer == label.layer and polygon.contain(label.origin)]
        assert own, f"{label.text} is not on a metal shape of the top cell"
        assert draw.metal_name(label.layer) is not None


def test_supply_pins_sit_on_the_core_buses_at_the_edges(blocks):
    assembly = draw.assemble(blocks)
    outline = assembly.outline
    layer, x, y = assembly.pins["VDD"]
    assert (layer, x) == ("TopMetal2", pytest.approx(77.5)) and y == pytest.approx(outline.y1 - draw.PIN_INSET)
    layer, x, y = assembly.pins["VSS"]
    assert (layer, x) == ("TopMetal2", pytest.approx(7.5)) and y == pytest.approx(outline.y0 + draw.PIN_INSET)
    # TEST and TPAD leave downwards on their own Metal2, VDD upwards on Metal3
    # over the stand-in's Metal2 track
    assert assembly.pins["TEST"][0] == "Metal2" and assembly.pins["TPAD"][0] == "Metal2"
    assert any(shape.net == "VDD" and shape.layer == "Metal3" for shape in assembly.canvas.shapes)
    assert not any(shape.net == "VDD" and shape.layer == "Metal2" for shape in assembly.canvas.shapes)
    # rf_diodes is mirrored so that VSS meets its rail first, and RFPAD leaves
    # downwards past the rail's end
    rf = assembly.blocks["rf_diodes"]
    assert rf.mirrored and rf.pin("VSS").x < rf.pin("RFPAD").x < rf.pin("VDD").x
    layer, x, y = assembly.pins["RFPAD"]
    assert (layer, x, y) == ("TopMetal2", pytest.approx(rf.pin("RFPAD").x), pytest.approx(outline.y0 + draw.PIN_INSET))
    assert assembly.vss_rail.x1 < x - 5.2 - 2.0


def test_no_two_nets_share_a_metal_shape(blocks):
    assembly = draw.assemble(blocks)
    shapes = assembly.canvas.shapes
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.layer == second.layer and first.net != second.net:
                assert not first.box.overlaps(second.box), (first, second)


def test_rail_density_under_the_pulse_limit(blocks):
    assembly = draw.assemble(blocks)
    # 15 um of TopMetal1 and TopMetal2, 5 um thick together, at 1 A
    assert assembly.density["rails"] == pytest.approx(1.0 / 75.0)
    assert max(assembly.density.values()) <= draw.PULSE_DENSITY_A_PER_UM2


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_block_gds_fails(blocks, tmp_path, capsys):
    (blocks / "rf_diodes.gds").unlink()
    with pytest.raises(draw.AssemblyError, match="no GDS of rf_diodes"):
        draw.assemble(blocks)
    assert draw.main(["--blocks", str(blocks), "--out", str(tmp_path / "x.gds"), "--cells", str(tmp_path / "c")]) == 1
    assert not (tmp_path / "x.gds").exists() and not (tmp_path / "c" / "clamp_rails.spice").exists()


def test_garbled_block_gds_fails(blocks):
    (blocks / "test_path.gds").write_bytes(b"not a stream file")
    with pytest.raises(draw.AssemblyError):
        draw.assemble(blocks)


def test_missing_pin_label_fails(blocks):
    cell = path_standin()
    cell.remove(*[item for item in cell.labels if item.text == "TPAD"])
    write(blocks, cell)
    with pytest.raises(draw.AssemblyError, match="TPAD"):
        draw.assemble(blocks)


def test_pin_off_metal_fails(blocks):
    cell = path_standin()
    label(cell, "Metal3", "VDD", 1.5, 4.2)
    write(blocks, cell)
    with pytest.raises(draw.AssemblyError, match="off Metal3"):
        draw.assemble(blocks)


def test_blocked_pin_fails(blocks):
    # Metal2 to TopMetal2 over test_path's VDD pad: no metal is clear upwards
    cell = path_standin()
    for layer in draw.METALS[2:]:
        rectangle(cell, layer, 0, 4.8, 20, 5.5)
    write(blocks, cell)
    with pytest.raises(draw.AssemblyError, match="no clear metal"):
        draw.assemble(blocks)


def test_straps_keep_the_wide_line_space_beside_each_other(blocks):
    # 4.76 um apart inside the block, as drawn: the two downward straps step
    # back to 5 um, so their common run past 50 um keeps the TopMetal2 space
    write(blocks, rf_standin(gap=4.76))
    assembly = draw.assemble(blocks)
    boxes = {shape.net: shape.box for shape in assembly.canvas.shapes
             if shape.layer == "TopMetal2" and shape.net in ("RFPAD", "VSS") and shape.box.y1 <= assembly.blocks["rf_diodes"].placed.y1
             and shape.box.height > 20}
    rf = assembly.blocks["rf_diodes"]
    assert rf.pin("VSS").x < rf.pin("RFPAD").x
    assert boxes["RFPAD"].x0 - boxes["VSS"].x1 == pytest.approx(4.76 + 2 * 0.24)
    assert boxes["RFPAD"].width == pytest.approx(10.4 - 0.24)


def test_narrow_pulse_strap_fails(blocks, tmp_path, capsys):
    write(blocks, rf_standin(rfpad_width=2.0))
    assert draw.main(["--blocks", str(blocks), "--out", str(tmp_path / "x.gds"), "--cells", str(tmp_path / "c")]) == 1
    # 2 um of TopMetal1 and TopMetal2 carry 1 A at 0.1 A/um2
    assert "pulse density 0.100 A/um2 in rf_diodes RFPAD down" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Rail resistance
# ------------------------------------------------------------------------------

def test_strap_ohms_known_answer():
    # 100 um by 10 um: TopMetal2 0.11 Ohm, TopMetal1 0.18 Ohm, 49 cuts 0.02245 Ohm
    upper, lower = 0.11, 0.18 + 1.1 / 49
    assert draw.strap_ohms(100.0, 10.0, 49) == pytest.approx(upper * lower / (upper + lower), rel=1e-9)
    assert draw.strap_ohms(100.0, 10.0, 49) == pytest.approx(0.071273, rel=1e-4)


def test_strap_ohms_without_cuts_is_topmetal2_alone():
    assert draw.strap_ohms(30.0, 15.0, 0) == pytest.approx(0.011 * 2)


def test_strap_ohms_grows_with_length_and_falls_with_width():
    assert draw.strap_ohms(20.0, 15.0, 20) > draw.strap_ohms(10.0, 15.0, 20)
    assert draw.strap_ohms(10.0, 30.0, 20) < draw.strap_ohms(10.0, 15.0, 20)


def test_strap_ohms_refuses_garbled_input():
    with pytest.raises(ValueError):
        draw.strap_ohms(-1.0, 15.0, 4)
    with pytest.raises(ValueError):
        draw.strap_ohms(10.0, 0.0, 4)


def test_top_rails_from_the_stand_in(blocks):
    assembly = draw.assemble(blocks)
    # VDD: pin 1 um under the core's top at 60 um, the core's pin at 53 um
    assert assembly.top_vdd.length_um == pytest.approx(60.0 - 1.0 - 53.0)
    assert assembly.top_vdd.width_um == pytest.approx(15.0)
    # VSS: the core's pin at 2 um, the macro's 1 um over the macro's bottom
    assert assembly.top_vss.length_um == pytest.approx(2.0 - (assembly.outline.y0 + 1.0))
    assert assembly.top_vss.cuts > 0


def test_rails_include_adds_top_and_core_in_series(blocks):
    assembly = draw.assemble(blocks)
    plan = draw.Plan()
    text = draw.rails_netlist(assembly, plan)
    values = dict(re.findall(r"^(xr\w+) .* R=(\S+)$", text, re.M))
    core = draw.rail_resistance(plan)
    assert float(values["xrvdd_top"]) == pytest.approx(assembly.top_vdd.ohms, abs=1e-4)
    assert float(values["xrvss_top"]) == pytest.approx(assembly.top_vss.ohms, abs=1e-4)
    assert float(values["xrvdd_core"]) == pytest.approx(core.vdd_ohm, abs=1e-4)
    assert float(values["xrvss_core"]) == pytest.approx(core.vss_ohm, abs=1e-4)
    assert ".subckt clamp_rails VDDPIN VDD VSSPIN VSS" in text
    assert re.search(r"^xrvdd_top\s+VDDPIN\s+vdd_core\s", text, re.M)
    assert re.search(r"^xrvdd_core\s+vdd_core\s+VDD\s", text, re.M)
    assert re.search(r"^xrvss_core\s+VSS\s+vss_core\s", text, re.M)
    assert re.search(r"^xrvss_top\s+vss_core\s+VSSPIN\s", text, re.M)


def test_gds_and_include_repeat(blocks, tmp_path):
    outputs = []
    for name in ("first", "second"):
        out, cells = tmp_path / name / "railclamp.gds", tmp_path / name / "cells"
        assert draw.main(["--blocks", str(blocks), "--out", str(out), "--cells", str(cells)]) == 0
        outputs.append((out.read_bytes(), (cells / "clamp_rails.spice").read_text(),
                        (cells / "railclamp_wells.spice").read_text()))
    assert outputs[0] == outputs[1]


# ------------------------------------------------------------------------------
# Well include
# ------------------------------------------------------------------------------

def junctions(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines())
            if len(words) > 3 and words[3] == "ddnwpsub"}


def test_wells_include_sizes_each_drawn_well(blocks):
    text = draw.wells_netlist(draw.block_wells(draw.assemble(blocks)))
    # 20 by 20 um in the core, 4 by 3 um in the test path
    assert junctions(text) == {
        "xclamp_well": ["VDD", "VSS", "ddnwpsub", "ab=4.000000e-10", "pb=8.000000e-05"],
        "xtest_well": ["VDD", "VSS", "ddnwpsub", "ab=1.200000e-11", "pb=1.400000e-05"],
    }
    assert ".subckt railclamp_wells VDD VSS" in text
    assert text.startswith("* Generated by scripts/draw_railclamp.py")


def test_block_without_its_well_fails(tmp_path, capsys):
    core = core_standin()
    core.remove(*[polygon for polygon in core.polygons if (polygon.layer, polygon.datatype) == LAYERS["NWell"]])
    for cell in (core, path_standin(), rf_standin()):
        write(tmp_path, cell)
    cells = tmp_path / "cells"
    assert draw.main(["--blocks", str(tmp_path), "--out", str(tmp_path / "x.gds"), "--cells", str(cells)]) == 1
    assert "clamp_core holds 0 n-wells" in capsys.readouterr().err
    assert not (cells / "railclamp_wells.spice").exists()


def test_well_in_a_block_without_one_fails(tmp_path):
    rf = rf_standin()
    well(rf, 20, 2, 24, 6)
    for cell in (core_standin(), path_standin(), rf):
        write(tmp_path, cell)
    with pytest.raises(draw.AssemblyError, match="rf_diodes"):
        draw.block_wells(draw.assemble(tmp_path))


def test_well_tied_off_vdd_fails(tmp_path):
    path = path_standin()
    path.remove(*[polygon for polygon in path.polygons if (polygon.layer, polygon.datatype) == LAYERS["Via1"]])
    for cell in (core_standin(), path, rf_standin()):
        write(tmp_path, cell)
    with pytest.raises(draw.AssemblyError, match="test_path"):
        draw.block_wells(draw.assemble(tmp_path))
