# ==============================================================================
# test_model.py : leakage model, its fits, solver and R search
# ==============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import design, model, model_bench, netlist  # noqa: E402
from railclamp.model import FitError  # noqa: E402

VT = 0.025
TERMINALS = ["base", "collector", "emitter", "substrate"]


def near(value, rel=1e-3):
    return pytest.approx(value, rel=rel, abs=0)


def device(**changes):
    """Beta of 100 from the ideal terms; every other term chosen so one hand line gives it."""
    fields = dict(vt=VT, is_forward=1e-15, nf=1.0, is_reverse=1e-15, nr=1.0,
                  ibe_ideal=1e-17, nbe_ideal=1.0, ibe_low=1e-14, nbe_low=2.0, gbe=0.0,
                  ibc_ideal=1e-14, nbc_ideal=1.0, ibc_low=0.0, nbc_low=2.0, gbc=0.0,
                  isub=1e-15, nsub=1.0, ics=1e-12, gcs=0.0)
    fields.update(changes)
    return model.Device(**fields)


def at_ratio(ratio, ideality=1.0):
    """The junction voltage at which exp(V / n VT) - 1 equals ratio."""
    return ideality * VT * math.log1p(ratio)


# ------------------------------------------------------------------------------
# One device
# ------------------------------------------------------------------------------
def test_forward_active_device_by_hand():
    # exp(vbe/VT) - 1 = 1e6: It = 1e-15 * 1e6 = 1 nA
    # Ibe = 1e-17 * 1e6 + 1e-14 * (sqrt(1e6 + 1) - 1) = 10 pA + 9.990 pA = 19.990 pA
    # VBC = 0, so no reverse, base-collector or pnp term; well leakage 1 pA at VCS = 1 V
    # IC = 1 nA + 1 pA, IB = 19.990 pA, IE = -(1 nA + 19.990 pA), IS = -1 pA
    vbe = at_ratio(1e6)
    collector, base, emitter, substrate = device().currents(vbe, 0.0, 1.0)
    low = 1e-14 * (math.sqrt(1e6 + 1) - 1)
    assert collector == near(1.001e-9)
    assert base == near(1e-11 + low)
    assert emitter == near(-(1e-9 + 1e-11 + low))
    assert substrate == near(-1e-12)


def test_saturated_device_by_hand():
    # as above, with exp(vbc/VT) - 1 = 1e3 on the base-collector junction:
    # reverse transfer 1 pA, base-collector 10 pA, substrate pnp 1 pA
    # IC = 1 nA - 1 pA - 10 pA + 1 pA = 0.990 nA
    # IB = 19.990 pA + 10 pA + 1 pA = 30.990 pA, IS = -(1 pA + 1 pA)
    vbe, vbc = at_ratio(1e6), at_ratio(1e3)
    collector, base, emitter, substrate = device().currents(vbe, vbc, 1.0)
    low = 1e-14 * (math.sqrt(1e6 + 1) - 1)
    assert collector == near(0.990e-9)
    assert base == near(2.1e-11 + low)
    assert substrate == near(-2e-12)
    assert collector + base + emitter + substrate == pytest.approx(0, abs=1e-24)


def test_substrate_current_follows_the_base_collector_junction_only():
    forward = device().currents(at_ratio(1e6), -0.5, 1.0)[3]
    reverse = device().currents(at_ratio(1e6), at_ratio(1e3), 1.0)[3]
    assert forward == near(-1e-12)
    assert reverse == near(-2e-12)


# ------------------------------------------------------------------------------
# Chain of two
# ------------------------------------------------------------------------------
def ideal_device():
    return device(is_reverse=0.0, ibe_low=0.0, ibc_ideal=0.0, isub=0.0, ics=0.0)


def quiet_array():
    return model.Array(VT, 0.0, 0.0, 1.0, 0.0, 0.0)


def test_chain_of_two_by_hand():
    # Anode current 10 pA into Q1 (beta 100): Q1's emitter, Q2's base, 1.01 nA;
    # Q2's emitter 102.01 nA into Ro = 1 MOhm, so BASE = 0.10201 V.
    # VBE1 = VT ln(1 + 1e6) = 0.345388 V, VBE2 = VT ln(1 + 1.01e8) = 0.460762 V.
    # RA = 1 MOhm drops 10 uV, so VDD = 10 uV + VBE1 + VBE2 + 0.10201 V.
    # Collectors 1 nA + 101 nA come through R = 1 kOhm, 102 uV below VDD.
    ra, ro, r = 1e6, 1e6, 1e3
    vbe1, vbe2 = at_ratio(1e6), at_ratio(1.01e8)
    vdd = 1e-5 + vbe1 + vbe2 + 0.10201
    voltages = model.solve_chain(vdd, ideal_device(), quiet_array(), r, ra, ro, 2)
    anode, middle, base, well = voltages
    assert (vdd - anode) / ra == near(1e-11)
    assert anode - middle == near(vbe1, 1e-5)
    assert base == near(0.10201)
    assert vdd - well == near(1.02e-4)


def test_chain_of_two_with_a_warm_start_gives_the_same_answer():
    ra, ro, r = 1e6, 1e6, 1e3
    vdd = 1e-5 + at_ratio(1e6) + at_ratio(1.01e8) + 0.10201
    cold = model.solve_chain(vdd, ideal_device(), quiet_array(), r, ra, ro, 2)
    warm = model.solve_chain(vdd, ideal_device(), quiet_array(), r, ra, ro, 2, start=cold + 0.01)
    assert warm == pytest.approx(cold, abs=1e-9)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def synthetic_sweeps(known, high_v=0.9):
    gummel_v = np.arange(0.01, 0.655, 0.01)
    saturated_v = np.arange(0.01, 0.705, 0.01)
    collector, base, emitter, substrate = known.currents(gummel_v, 0.0 * gummel_v, gummel_v)
    gummel = {"sweep": gummel_v, "base": base, "collector": collector, "emitter": emitter, "substrate": substrate}
    collector, base, emitter, substrate = known.currents(0.0 * saturated_v, saturated_v, high_v - saturated_v)
    saturated = {"sweep": saturated_v, "base": base, "collector": collector, "emitter": emitter,
                 "substrate": substrate}
    return gummel, saturated


def test_device_fit_recovers_a_known_device():
    known = device(vt=0.0343, is_forward=5e-13, nf=1.04, is_reverse=4e-13, nr=1.02,
                   ibe_ideal=1e-15, nbe_ideal=1.07, ibe_low=3e-14, nbe_low=2.0, gbe=1e-15,
                   ibc_ideal=8e-15, nbc_ideal=1.15, ibc_low=2e-12, nbc_low=2.0, gbc=1e-15,
                   isub=5e-16, nsub=1.04, ics=8e-11, gcs=0.0)
    gummel, saturated = synthetic_sweeps(known)
    fitted = model.fit_device(gummel, saturated, known.vt, 0.9, 1e-15)
    for name in ("is_forward", "nf", "is_reverse", "nr", "ibe_ideal", "nbe_ideal", "isub", "nsub", "ics"):
        assert getattr(fitted, name) == near(getattr(known, name), 0.02), name
    assert fitted.ibc_ideal == near(known.ibc_ideal, 0.1)


def test_device_fit_follows_the_simulated_sweeps():
    gummel = model.sweep_table((CASES / "model_gummel.txt").read_text(), TERMINALS)
    saturated = model.sweep_table((CASES / "model_saturated.txt").read_text(), TERMINALS)
    vt = model.thermal_voltage(125)
    fitted = model.fit_device(gummel, saturated, vt, 0.9, 1e-15)
    window = (gummel["sweep"] > 0.15) & (gummel["sweep"] < 0.5)
    collector, base, _, _ = fitted.currents(gummel["sweep"][window], 0.0, gummel["sweep"][window])
    assert collector == pytest.approx(gummel["collector"][window], rel=0.1)
    assert base == pytest.approx(gummel["base"][window], rel=0.1)


@pytest.mark.parametrize("case", ["garbled", "missing", "short", "backwards", "ragged"])
def test_a_bad_sweep_is_refused(case):
    with pytest.raises(FitError):
        model.sweep_table((CASES / f"model_gummel_{case}.txt").read_text(), TERMINALS)


def test_an_empty_sweep_is_refused():
    with pytest.raises(FitError):
        model.sweep_table("", TERMINALS)


def test_a_sweep_without_current_cannot_be_fitted():
    gummel = model.sweep_table((CASES / "model_gummel.txt").read_text(), TERMINALS)
    saturated = model.sweep_table((CASES / "model_saturated.txt").read_text(), TERMINALS)
    gummel["collector"] = -gummel["substrate"]
    with pytest.raises(FitError):
        model.fit_device(gummel, saturated, model.thermal_voltage(125), 0.9, 1e-15)


def test_a_sweep_the_fit_cannot_follow_is_refused():
    voltage = np.arange(0.01, 0.6, 0.01)
    current = 1e-12 * (1 + 50 * np.sin(40 * voltage) ** 2)
    with pytest.raises(FitError):
        model.fit_diode(voltage, current, VT)


def test_well_densities_from_two_shapes():
    # 2 fA/um2 and 3 fA/um: 100 x 100 um gives 20 pA + 1.2 pA, 10 x 1000 um 20 pA + 6.06 pA
    per_area, per_perimeter = model.fit_well([1e4, 1e4], [400, 2020], [21.2e-12, 26.06e-12])
    assert per_area == near(2e-15)
    assert per_perimeter == near(3e-15)
    with pytest.raises(FitError):
        model.fit_well([1e4, 4e4], [400, 1600], [1e-12, 4e-12])


def test_resistor_from_two_lengths():
    # 2000 Ohm/um and 300 Ohm of heads: 20 um gives 40.3 kOhm, 100 um 200.3 kOhm
    fitted = model.fit_resistor((20.0, 100.0), [40.3e3, 200.3e3], "rhigh")
    assert fitted.ohm_per_um == near(2000)
    assert fitted.heads_ohm == near(300)
    with pytest.raises(FitError):
        model.fit_resistor((20.0, 100.0), [200.3e3, 40.3e3], "rhigh")


def test_array_base_share_keeps_its_sign():
    voltage = np.arange(0.0, 0.405, 0.01)
    extra = 2e-10 * np.expm1(voltage / (1.04 * 0.0343))
    for share in (-1.6e-3, 1.6e-3):
        sweep = {"sweep": voltage, "collector": 22.8e-9 + extra, "base": -0.75e-9 + share * extra}
        fitted = model.fit_array(sweep, 0.0343)
        assert fitted.collector_off == near(22.8e-9)
        assert fitted.base_off == near(-0.75e-9)
        assert fitted.base_share == near(share, 0.01)


# ------------------------------------------------------------------------------
# R search
# ------------------------------------------------------------------------------
def bowl(r_ohm):
    """a/R + b R with its least value at 20 MOhm."""
    return 1.0 / r_ohm + r_ohm / (20e6) ** 2


def log_pieces(low, high, count):
    edges = np.geomspace(low, high, count + 1)
    return list(zip(edges[:-1], edges[1:]))


@pytest.mark.parametrize("order", [1, -1])
def test_search_finds_the_bottom_of_a_known_curve(order):
    found = model.search_minimum(bowl, log_pieces(1e5, 1e9, 60)[::order])
    assert found.interior
    assert found.r_ohm == near(20e6, 1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_search_returns_the_edge_where_there_is_no_minimum(order):
    pieces = log_pieces(1e5, 1e9, 60)[::order]
    falling = model.search_minimum(lambda r: 1 / r, pieces)
    rising = model.search_minimum(lambda r: r, pieces)
    assert not falling.interior and falling.r_ohm == near(1e9, 1e-9)
    assert not rising.interior and rising.r_ohm == near(1e5, 1e-9)
    assert "edge" in falling.note


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_lowest_step_away_from_any_grid_point(order):
    # A staircase over 400 ranges: flat steps that follow the bowl, with one
    # step 8% under its neighbours at 28.7 MOhm. That step lies halfway between
    # two points of a 49-point grid and beyond the neighbours of the grid point
    # nearest the bowl's bottom at 20 MOhm.
    pieces = log_pieces(1e5, 1e9, 400)
    dip = next(index for index, (low, high) in enumerate(pieces) if low <= 28.7e6 < high)

    def stepped(r_ohm):
        index = next(index for index, (low, high) in enumerate(pieces) if low <= r_ohm <= high)
        value = bowl(math.sqrt(pieces[index][0] * pieces[index][1]))
        return value * (0.92 if index == dip else 1.0)

    grid = np.geomspace(1e5, 1e9, 49)
    assert not any(pieces[dip][0] <= r <= pieces[dip][1] for r in grid)
    found = model.search_minimum(stepped, pieces[::order])
    assert found.interior
    assert pieces[dip][0] <= found.r_ohm <= pieces[dip][1]


def test_search_refuses_an_empty_range():
    with pytest.raises(ValueError):
        model.search_minimum(bowl, [(1e6, 1e6)])
    with pytest.raises(ValueError):
        model.search_minimum(bowl, [])


def test_realisable_blocks_hold_one_leg_count_each():
    pieces = design.realisable_blocks(30e6, 10e6, 15e6)
    assert pieces[0][0] == 10e6 and pieces[-1][1] == 30e6
    assert all(first[1] == second[0] for first, second in zip(pieces[:-1], pieces[1:]))
    counts = set()
    for low, high in pieces:
        inner = design.block(low * (1 + 1e-9), 15e6), design.block(high * (1 - 1e-9), 15e6)
        assert (inner[0].r_segments, inner[0].ra_segments) == (inner[1].r_segments, inner[1].ra_segments)
        counts.add((inner[0].r_segments, inner[0].ra_segments))
    assert len(counts) == len(pieces) > 2


def test_vectorised_leg_counts_agree_with_the_block():
    values = np.geomspace(2e6, 200e6, 37)
    r_counts, ra_counts = design.segment_counts(values, 15e6)
    for r_ohm, r_count, ra_count in zip(values, r_counts, ra_counts):
        drawn = design.block(r_ohm, 15e6)
        assert (drawn.r_segments, drawn.ra_segments) == (r_count, ra_count)


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------
HEADER = """* typ_1p20V_27C temp=125.0
.lib /kit/cornerHBT.lib hbt_typ
.option seed=1 method=gear reltol=1e-4 gmin=1e-15
.temp 125.0
"""


def test_gmin_is_read_from_the_header_options():
    assert model_bench.simulator_gmin(HEADER) == near(1e-15, 1e-12)
    assert model_bench.simulator_gmin(HEADER.replace("gmin=1e-15", "gmin=2.5f")) == near(2.5e-15, 1e-12)
    later = HEADER + ".options gmin=3e-14\n"
    assert model_bench.simulator_gmin(later) == near(3e-14, 1e-12)


def test_gmin_defaults_to_ngspice_own_without_the_option():
    assert model_bench.simulator_gmin(HEADER.replace(" gmin=1e-15", "")) == near(1e-12, 1e-12)
    assert model_bench.simulator_gmin("* gmin=1e-15 in a comment\n") == near(1e-12, 1e-12)


@pytest.mark.parametrize("value", ["abc", "-1e-15", "0"])
def test_a_garbled_gmin_is_refused(value):
    with pytest.raises(model_bench.BenchError):
        model_bench.simulator_gmin(HEADER.replace("gmin=1e-15", f"gmin={value}"))


def test_the_known_shunt_is_kept_and_the_junction_terms_recovered():
    # I = 1e-15 (exp(V / 1.05 VT) - 1) + 3e-14 (exp(V / 2 VT) - 1) + G V with G = 4e-15 S
    voltage = np.arange(0.01, 0.6, 0.01)
    current = (1e-15 * np.expm1(voltage / (1.05 * VT)) + 3e-14 * np.expm1(voltage / (2 * VT)) + 4e-15 * voltage)
    ideal, n_ideal, low, n_low, shunt = model.fit_two_diodes(voltage, current, VT, 4e-15)
    assert shunt == 4e-15
    assert ideal == near(1e-15, 0.02) and n_ideal == near(1.05, 0.01)
    assert low == near(3e-14, 0.05) and n_low == near(2.0, 0.02)
    with pytest.raises(FitError):
        model.fit_two_diodes(voltage, current, VT, -1e-15)


def test_off_design_macro_renames_the_core_cells():
    text = model_bench.off_design_cells(5e6, "5meg")
    for name in ("diode_string_5meg", "main_array_5meg", "clamp_core_5meg", "railclamp_wells_5meg", "railclamp_5meg"):
        assert f".subckt {name} " in text
    assert ".subckt diode_string " not in text and ".subckt main_array " not in text
    assert "xstring ANODE BASE WELL VSS diode_string_5meg" in text
    assert "R: 5 MOhm" in text and "RA: 15 MOhm" in text


def test_renaming_a_text_without_its_cell_is_refused():
    with pytest.raises(ValueError):
        netlist.renamed(".subckt other A B\n.ends other\n", "main_array", "main_array_x")


def test_string_card_is_read_from_the_cell():
    card, count = model_bench.string_card()
    assert card.startswith("npn13G2 Nx=1")
    assert count == 6


def test_string_cell_with_two_cards_is_refused():
    with pytest.raises(model_bench.BenchError):
        model_bench.device_cards(CASES / "model_string_mixed.spice", "xq")
    with pytest.raises(model_bench.BenchError):
        model_bench.device_cards(CASES / "model_string_mixed.spice", "xu")


def test_unsettled_or_missing_macro_readings_are_refused():
    log = (CASES / "model_macro_unsettled.log").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_leakage(log)
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_leakage(log.replace("macro_well_v", "macro_wellv"))


def test_settled_macro_readings_are_taken():
    log = (CASES / "model_macro_unsettled.log").read_text().replace("1.193247e-07", "1.293247e-07")
    total, well, base = model_bench.transistor_leakage(log)
    assert total == near(1.293246e-07, 1e-6)
    assert well == near(0.6390288, 1e-6)
    assert base == near(1.659459e-03, 1e-6)


def test_operating_point_adds_every_path():
    point = model.Operating(np.zeros(3), 1e-9, 2e-9, 4e-9, 8e-9, 0.5e-9, 16e-9)
    assert point.total_a == near(31e-9, 1e-9)
    assert replace(point, side_a=0.0).total_a == near(15e-9, 1e-9)


# ------------------------------------------------------------------------------
# Well junctions
# ------------------------------------------------------------------------------

WELLS = """.subckt railclamp_wells VDD VSS
xclamp_well VDD VSS ddnwpsub ab=9.977380e-09 pb=3.996200e-04
xtest_well  VDD VSS ddnwpsub ab=5.432000e-11 pb=3.060000e-05
.ends railclamp_wells
.subckt other VDD VSS
xtest_well VDD VSS ddnwpsub ab=1e-9 pb=1e-4
.ends other
"""


def test_test_path_well_read_alone_from_the_include(tmp_path):
    path = tmp_path / "railclamp_wells.spice"
    path.write_text(WELLS)
    area, perimeter = model_bench.test_path_well(path)
    assert area == pytest.approx(54.32)
    assert perimeter == pytest.approx(30.6)


def test_committed_include_holds_the_test_path_well():
    assert model_bench.test_path_well() == pytest.approx((54.32, 30.6))


@pytest.mark.parametrize("broken", ["ab=5.432000e-11 pb=", "ab=-5.432000e-11 pb=3.060000e-05", "pb=3.060000e-05"])
def test_garbled_test_path_well_fails(tmp_path, broken):
    path = tmp_path / "railclamp_wells.spice"
    path.write_text(WELLS.replace("ab=5.432000e-11 pb=3.060000e-05", broken))
    with pytest.raises(model_bench.BenchError):
        model_bench.test_path_well(path)


def test_missing_test_path_well_fails(tmp_path):
    path = tmp_path / "railclamp_wells.spice"
    path.write_text(WELLS.replace("xtest_well  VDD", "xother_well VDD"))
    with pytest.raises(model_bench.BenchError, match="no xtest_well"):
        model_bench.test_path_well(path)


def test_off_design_wells_keep_their_own_clamp_well_and_the_drawn_test_well():
    text = model_bench.off_design_cells(60e6, "60meg")
    body = text[text.index(".subckt railclamp_wells_60meg VDD VSS"):text.index(".ends railclamp_wells_60meg")]
    drawn = design.block(60e6, model_bench.DESIGN["ra_ohm"])
    assert f"xclamp_well VDD VSS ddnwpsub w={drawn.width_um:.2f}u l={drawn.height_um:.2f}u" in body
    assert "xtest_well VDD VSS ddnwpsub ab=5.432000e-11 pb=3.060000e-05" in body
    # the 60 MOhm block's well is larger than the drawn one
    assert drawn.width_um * drawn.height_um > 9977.38
