# ==============================================================================
# test_design_scripts.py : netlist generators and the design map's pick
# ==============================================================================
import re

import pytest

from scripts import design_map, gen_clamp_core, gen_main_array


def map_row(ra_mohm, hot, typ, settled, status="ok"):
    return {"n": 4, "r_mohm": 10.0, "ra_mohm": ra_mohm, "hot_total_na": hot, "typ_total_na": typ,
            "ramp_1us_na": settled, "status": status}


# rhigh and rppd lengths

def test_rhigh_length_known_answer():
    assert gen_clamp_core.rhigh_length_um(3238.1 * 100 + 320) == pytest.approx(100, rel=1e-6)


def test_rppd_length_known_answer():
    assert gen_clamp_core.rppd_length_um(507.8 * 40 + 140) == pytest.approx(40, rel=1e-6)


# main array

def test_main_array_is_separate_instances():
    text = gen_main_array.netlist(units=96)
    units = re.findall(r"(?m)^xu(\d+) VDD BASE VSS VSS npn13G2 Nx=4 ", text)
    assert len(units) == 96
    assert len(set(units)) == 96
    assert not re.search(r"(?i)\bm\s*=", text)


# clamp core

def test_clamp_core_segments_sum_to_r_and_ra():
    text = gen_clamp_core.core(6, 10e6, 10e6 / 3, 20e3, "substrate", segments=(16, 16))
    r_lengths = [float(length) for length in re.findall(r"(?m)^xr\d\d .* l=([\d.]+)u", text)]
    ra_lengths = [float(length) for length in re.findall(r"(?m)^xra\d\d .* l=([\d.]+)u", text)]
    assert len(r_lengths) == 16 and len(ra_lengths) == 16
    total = sum(gen_clamp_core.RHIGH_OHM_PER_UM * length + gen_clamp_core.RHIGH_HEADS_OHM for length in r_lengths)
    assert total == pytest.approx(10e6, rel=1e-3)
    total = sum(gen_clamp_core.RHIGH_OHM_PER_UM * length + gen_clamp_core.RHIGH_HEADS_OHM for length in ra_lengths)
    assert total == pytest.approx(10e6 / 3, rel=1e-3)


def test_clamp_core_ro_legs_end_on_vss():
    text = gen_clamp_core.core(6, 10e6, 1e6, 20e3, "substrate", segments=(16, 16))
    assert re.findall(r"(?m)^xro\d (\S+) (\S+) VSS rppd", text) == [("BASE", "VSS"), ("BASE", "VSS")]


def test_clamp_core_refuses_zero_ra():
    with pytest.raises(ValueError):
        gen_clamp_core.core(6, 10e6, 0, 20e3, "substrate", segments=(16, 16))


def test_clamp_core_nwell_bodies_on_vdd():
    text = gen_clamp_core.core(6, 20e6, 20e6, 20e3, "nwell", segments=(16, 16))
    bodies = re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)
    assert len(bodies) == 32 and set(bodies) == {"VDD"}
    text = gen_clamp_core.core(6, 20e6, 20e6, 20e3, "substrate", segments=(16, 16))
    assert set(re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)) == {"VSS"}


def test_clamp_core_refuses_unknown_body():
    with pytest.raises(ValueError):
        gen_clamp_core.core(6, 20e6, 20e6, 20e3, "pwell", segments=(16, 16))


def test_map_core_chain_has_n_devices():
    text = design_map.core(5, 10e6, 1e6)
    assert len(re.findall(r"(?m)^xq\d+ WELL ", text)) == 5
    assert "xq1 WELL ANODE mid1" in text and "xq5 WELL mid4 BASE" in text


# the map's best RA, both orders

def test_best_fraction_picks_largest_worst_margin_both_orders():
    good = map_row(10 / 3, 170, 1.5, 160)
    poor = map_row(10, 150, 1.5, 254)
    assert design_map.best_fraction([good, poor]) == pytest.approx(1 / 3)
    assert design_map.best_fraction([poor, good]) == pytest.approx(1 / 3)


def test_best_fraction_weighs_typical_leakage():
    tight = map_row(1, 120, 1.99, 120)
    loose = map_row(10 / 3, 150, 1.5, 150)
    assert design_map.best_fraction([tight, loose]) == pytest.approx(1 / 3)
    assert design_map.best_fraction([loose, tight]) == pytest.approx(1 / 3)


def test_best_fraction_skips_failed_points():
    failed = map_row(10, 1, 0.1, 1, status="failed: ngspice")
    good = map_row(1, 170, 1.5, 160)
    assert design_map.best_fraction([failed, good]) == pytest.approx(0.1)


def test_best_fraction_with_no_good_point_fails():
    with pytest.raises(ValueError):
        design_map.best_fraction([map_row(1, 1, 1, 1, status="failed: ngspice")])
