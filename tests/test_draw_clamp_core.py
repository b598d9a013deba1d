# ==============================================================================
# test_draw_clamp_core.py : rail arithmetic, well include and determinism
# ==============================================================================

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import draw_clamp_core as draw  # noqa: E402
from railclamp import design  # noqa: E402
from railclamp.design import block  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / draw.KIT_CELLS
HAS_KIT = KIT.is_file() and shutil.which(os.environ.get("PYTHON_EXE", "")) is not None


# ------------------------------------------------------------------------------
# Line drops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_line_drops_two_taps_in_either_order(order):
    # 1 Ohm/um, taps of 1 A at 1 and 2 um: 2 A over the first um, 1 A over the second
    positions, currents = [1.0, 2.0], [1.0, 1.0]
    drops = draw.line_drops([positions[i] for i in order], [currents[i] for i in order], 1.0)
    expected = [2.0, 3.0]
    assert drops == pytest.approx([expected[i] for i in order])


def test_line_drops_unequal_currents_and_far_feed():
    # fed from 10 um: the tap at 8 um carries both, 3 A over 2 um, then 1 A over 4 um
    drops = draw.line_drops([4.0, 8.0], [1.0, 2.0], 0.5, feed=10.0)
    assert drops == pytest.approx([0.5 * (3 * 2 + 1 * 4), 0.5 * 3 * 2])


def test_line_drops_refuses_garbled_input():
    with pytest.raises(ValueError):
        draw.line_drops([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(ValueError):
        draw.line_drops([1.0], [-1.0], 1.0)
    with pytest.raises(ValueError):
        draw.line_drops([1.0], [1.0], 0.0)


def test_parallel_top_metals():
    # 1 um of TopMetal1 (0.018) beside 1 um of TopMetal2 (0.011)
    assert draw.parallel_sheet(1.0, draw.TOP_METALS) == pytest.approx(0.018 * 0.011 / 0.029)
    assert draw.parallel_sheet(2.0, draw.TOP_METALS) == pytest.approx(0.018 * 0.011 / 0.029 / 2)


def test_stack_counts_each_cut_level():
    stack = draw.Stack({"Via1": 9, "TopVia1": 2, "TopVia2": 2})
    assert stack.ohms() == pytest.approx(9.0 / 9 + 2.2 / 2 + 1.1 / 2)


def test_array_rows_keep_the_wider_via_space():
    # 1.6 um of room: four cuts at 0.22 um, three at the array's 0.29 um
    assert len(draw.cut_rows(0.0, 1.7, "Via1", 0.05)) == 4
    assert len(draw.cut_rows(0.0, 1.7, "Via1", 0.05, rows=True)) == 3


# ------------------------------------------------------------------------------
# Rail resistance
# ------------------------------------------------------------------------------

class SmallPlan:
    """One active row of two units, one stripe each way, stacks of 1 and 2 Ohm."""

    vdd_stripes = [draw.Stripe(0.0, 1.0, (1,))]
    vss_stripes = [draw.Stripe(-1.0, 0.0, (1,))]
    vdd_pin_y = 10.5
    vss_pin_y = -20.5
    vdd_bus = (100.0, 115.0)
    vss_bus = (-15.0, 0.0)

    def active_rows(self):
        return [1]

    def active_columns(self):
        middle = (draw.EMITTER_STRAP[0] + draw.EMITTER_STRAP[2]) / 2
        return [20.0 - middle, 60.0 - middle]

    def vdd_stack(self):
        return draw.Stack({"Via1": 9})

    def vss_stack(self):
        return draw.Stack({"Via1": 4.5})


def test_rail_resistance_known_answer():
    rails = draw.rail_resistance(SmallPlan())
    bus = draw.parallel_sheet(draw.BUS_WIDTH, draw.TOP_METALS)
    stripe = draw.parallel_sheet(1.0, draw.TOP_METALS)

    # VDD: 1 A down 10 um of bus, then from the right bus at 100 um the unit
    # at 60 um sees 1 A over 40 um and the one at 20 um another 0.5 A over 40 um
    vdd = {20: bus * 10 + stripe * (1.0 * 40 + 0.5 * 40) + 0.5 * 1.0,
           60: bus * 10 + stripe * (1.0 * 40) + 0.5 * 1.0}
    # VSS: 1 A up 20 um of bus, then from the left bus at 0 um
    vss = {20: bus * 20 + stripe * (1.0 * 20) + 0.5 * 2.0,
           60: bus * 20 + stripe * (1.0 * 20 + 0.5 * 40) + 0.5 * 2.0}
    vdd_units, vss_units = list(vdd.values()), list(vss.values())
    assert rails.vdd_ohm == pytest.approx(sum(vdd_units) / 2)
    assert rails.vss_ohm == pytest.approx(sum(vss_units) / 2)
    totals = [vdd[20] + vss[20], vdd[60] + vss[60]]
    assert rails.spread_ohm == pytest.approx(max(totals) - min(totals))


def test_drawn_rails_meet_the_budget_with_margin():
    rails = draw.rail_resistance(draw.Plan())
    assert 0.02 < rails.total_ohm < 0.15
    assert rails.vdd_ohm > 0 and rails.vss_ohm > 0


def test_over_budget_rails_stop_the_script(monkeypatch, capsys):
    assert draw.main(["--check-only"]) == 0
    monkeypatch.setattr(draw, "BUS_WIDTH", 0.05)
    assert draw.main(["--check-only"]) == 1
    assert "exceed the 0.15 Ohm budget" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Well outline
# ------------------------------------------------------------------------------

def test_well_has_the_block_outline():
    outline = block(draw.DESIGN_R_OHM, draw.DESIGN_RA_OHM)
    plan = draw.Plan()
    # the drawn outline sits on the 5 nm grid
    assert plan.well_width * plan.well_height == pytest.approx(outline.width_um * outline.height_um, rel=1e-4)
    # 98.0 by 101.81 um at 15 MOhm, the junction of the macro's well include
    assert plan.well_width * plan.well_height * 1e-12 == pytest.approx(9.9774e-9, rel=1e-3)
    assert 2 * (plan.well_width + plan.well_height) * 1e-6 == pytest.approx(3.9962e-4, rel=1e-3)


def test_base_cap_lies_under_the_block_inside_the_outline():
    plan = draw.Plan()
    x0, y0, x1, y1 = plan.cap_box()
    assert x1 - x0 == pytest.approx(design.BASE_CAP_W_UM) and y1 - y0 == pytest.approx(design.BASE_CAP_L_UM)
    m0, n0, m1, n1 = plan.cap_metal5()
    assert (x0 - m0, y0 - n0, m1 - x1, n1 - y1) == pytest.approx((0.6, 0.6, 0.6, 0.6))
    assert n0 >= plan.bottom - 1e-9 and n1 < plan.well_y
    assert plan.well_x < m0 and m1 < plan.well_x + plan.well_width


def test_base_cap_too_large_stops_the_plan(monkeypatch):
    monkeypatch.setattr(draw, "BASE_CAP_L_UM", 24.0)
    with pytest.raises(ValueError, match="does not fit"):
        draw.Plan()


# ------------------------------------------------------------------------------
# Drawn layout (kit present)
# ------------------------------------------------------------------------------

@pytest.mark.skipif(not HAS_KIT, reason="needs the IHP kit and $PYTHON_EXE")
def test_drawn_well_matches_the_plan_and_gds_repeats(tmp_path):
    gdstk = pytest.importorskip("gdstk")
    from railclamp import rules

    paths = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for path in paths:
        assert draw.main(["--out", str(path)]) == 0
    assert paths[0].read_bytes() == paths[1].read_bytes()

    library = gdstk.read_gds(str(paths[0]))
    top = next(cell for cell in library.top_level() if cell.name == "clamp_core")
    wells = top.get_polygons(layer=31, datatype=0)
    assert len(wells) == 1
    (x0, y0), (x1, y1) = wells[0].bounding_box()
    plan = draw.Plan()
    assert wells[0].area() == pytest.approx(plan.well_width * plan.well_height, rel=1e-6)
    assert 2 * ((x1 - x0) + (y1 - y0)) == pytest.approx(2 * (plan.well_width + plan.well_height), rel=1e-6)

    # one MIM of the design's size on the planned place
    mims = [polygon.bounding_box() for polygon in top.get_polygons(layer=36, datatype=0)]
    assert len(mims) == 1
    (m0, n0), (m1, n1) = mims[0]
    assert (m0, n0, m1, n1) == pytest.approx(plan.cap_box(), abs=1e-3)

    layout = rules.read(paths[0], "clamp_core")
    assert rules.latchup_faults(layout) == 0
    assert rules.wide_line_faults(layout) == 0
    assert rules.well_tap_faults(layout) == 0


# ------------------------------------------------------------------------------
# Emitter ballast
# ------------------------------------------------------------------------------

def test_ballast_body_has_the_designed_size():
    x0, y0, x1, y1 = draw.ballast_body()
    assert x1 - x0 == pytest.approx(design.BALLAST_LENGTH_UM)
    assert y1 - y0 == pytest.approx(design.BALLAST_WIDTH_UM)


def test_ballast_keeps_its_spaces():
    # EXTBlock 0.18 um round the poly and 0.31 um from either unit's pSD
    assert draw.BALLAST_LEFT - draw.UNIT_BOX[2] >= 0.49 - 1e-9
    assert draw.PITCH_X + draw.UNIT_BOX[0] - draw.BALLAST_RIGHT >= 0.49 - 1e-9
    # Metal1 heads 0.22 um over the base strap and from the mirrored row's heads
    assert draw.BALLAST_LOW + 0.02 - draw.BASE_STRAP[3] >= 0.22 - 1e-9
    assert 2 * (draw.PITCH_Y / 2 - (draw.BALLAST_HIGH - 0.02)) >= 0.22 - 1e-9
    # the ground pad stays 0.24 um off the BASE spine beside the middle column
    plan = draw.Plan()
    middle = plan.columns // 2 - 1
    assert plan.spine_x - 0.5 - (plan.unit_x[middle] + draw.ballast_pads()[1][2]) >= 0.24 - 1e-9


def test_vss_stack_crosses_both_ballast_heads():
    stack = draw.Plan().vss_stack()
    head = draw.ballast_head_cuts()
    assert head >= 20
    for key in ("Via1 emitter head", "Via1 ground head", "Via2 ground head"):
        assert stack.cuts[key] == head
    assert stack.metal_ohm == pytest.approx(draw.ballast_strap_ohm())
    assert 0.0 < stack.metal_ohm < 0.5


@pytest.mark.skipif(not HAS_KIT, reason="needs the IHP kit and $PYTHON_EXE")
def test_drawn_ballasts_give_the_designed_ohms(tmp_path):
    gdstk = pytest.importorskip("gdstk")
    path = tmp_path / "core.gds"
    assert draw.main(["--out", str(path)]) == 0
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.top_level() if cell.name == "clamp_core")

    # the RES marker lies over the rsil bodies alone, one a unit
    bodies = [polygon.bounding_box() for polygon in top.get_polygons(layer=24, datatype=0)]
    assert len(bodies) == design.UNITS
    for (x0, y0), (x1, y1) in bodies:
        length, width = x1 - x0, y1 - y0
        assert length == pytest.approx(design.BALLAST_LENGTH_UM, abs=1e-3)
        assert width == pytest.approx(design.BALLAST_WIDTH_UM, abs=1e-3)
        assert design.rsil_ohms(width, length, "bcs", 125.0) == pytest.approx(design.ballast_ohms("bcs", 125.0),
                                                                               rel=1e-3)
    assert len({(round(x0, 3), round(y0, 3)) for (x0, y0), _ in bodies}) == design.UNITS


# ------------------------------------------------------------------------------
# Device step
# ------------------------------------------------------------------------------
# Each fake Python stands for the kit's: it takes the child run's arguments and
# writes a GDS with the named cell, with no cell at all, or nothing.

FAKE_PYTHON = """#!{python}
import sys
import gdstk
out = sys.argv[sys.argv.index("--device-out") + 1]
library = gdstk.Library()
{body}
"""
WRITES_CELL = """cell = library.new_cell("npn13G2_nx4")
cell.add(gdstk.rectangle((0, 0), (1, 1), layer=33))
library.write_gds(out)"""
WRITES_NO_CELL = "library.write_gds(out)"
FAILS = "sys.exit('no PCell library')"


def fake_python(tmp_path, body, name="python"):
    path = tmp_path / name
    path.write_text(FAKE_PYTHON.format(python=sys.executable, body=body))
    path.chmod(0o755)
    return str(path)


def test_device_step_removes_an_empty_gds_and_names_python_exe(tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "DEVICE_DIR", tmp_path / "devices")
    monkeypatch.setenv("PYTHON_EXE", fake_python(tmp_path, WRITES_NO_CELL))
    with pytest.raises(draw.DeviceError, match="PYTHON_EXE"):
        draw.unit_cell_gds(4)
    assert not (tmp_path / "devices" / "npn13G2_nx4.gds").exists()


def test_device_step_fails_when_the_child_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "DEVICE_DIR", tmp_path / "devices")
    monkeypatch.setenv("PYTHON_EXE", fake_python(tmp_path, FAILS))
    with pytest.raises(draw.DeviceError, match="no PCell library"):
        draw.unit_cell_gds(4)
    assert not (tmp_path / "devices" / "npn13G2_nx4.gds").exists()


def test_device_step_remakes_an_empty_gds_left_by_an_earlier_run(tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "DEVICE_DIR", tmp_path / "devices")
    (tmp_path / "devices").mkdir()
    import gdstk
    gdstk.Library().write_gds(str(tmp_path / "devices" / "npn13G2_nx4.gds"))
    monkeypatch.setenv("PYTHON_EXE", fake_python(tmp_path, WRITES_CELL))
    out = draw.unit_cell_gds(4)
    assert draw.device_shapes(out, "npn13G2_nx4") == 1


def test_device_step_keeps_a_good_gds_without_a_child_run(tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "DEVICE_DIR", tmp_path / "devices")
    monkeypatch.setenv("PYTHON_EXE", fake_python(tmp_path, WRITES_CELL))
    out = draw.unit_cell_gds(4)
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_such_python"))
    assert draw.unit_cell_gds(4) == out


def test_device_step_refuses_a_gds_with_another_cell(tmp_path):
    import gdstk
    library = gdstk.Library()
    library.new_cell("npn13G2_nx2").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "other.gds"))
    assert draw.device_shapes(tmp_path / "other.gds", "npn13G2_nx4") == 0
    assert draw.device_shapes(tmp_path / "missing.gds", "npn13G2_nx4") == 0
    (tmp_path / "garbled.gds").write_bytes(b"not a GDS stream")
    assert draw.device_shapes(tmp_path / "garbled.gds", "npn13G2_nx4") == 0


def test_layout_script_stops_with_a_message_not_a_traceback(tmp_path, monkeypatch, capsys):
    if not KIT.is_file():
        pytest.fail(f"no kit cells at {KIT}")
    monkeypatch.setattr(draw, "DEVICE_DIR", tmp_path / "devices")
    monkeypatch.setenv("PYTHON_EXE", fake_python(tmp_path, WRITES_NO_CELL))
    assert draw.main(["--out", str(tmp_path / "core.gds")]) == 1
    assert "PYTHON_EXE" in capsys.readouterr().err
    assert not (tmp_path / "core.gds").exists()
