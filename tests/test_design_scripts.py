# ==============================================================================
# test_design_scripts.py : netlist generators and the design map's pick
# ==============================================================================
import re
from pathlib import Path

import pytest

from railclamp import design
from railclamp import netlist
from scripts import design_map, gen_main_array


# rhigh and rppd lengths

def test_rhigh_length_known_answer():
    assert design.rhigh_length_um(3238.1 * 100 + 320) == pytest.approx(100, rel=1e-6)


def test_rppd_length_known_answer():
    assert design.rppd_length_um(507.8 * 40 + 140) == pytest.approx(40, rel=1e-6)


# main array

def test_main_array_is_separate_instances():
    text = gen_main_array.netlist(units=96)
    units = re.findall(r"(?m)^xu(\d+) VDD BASE E(\d+) VSS npn13G2 Nx=4 ", text)
    assert len(units) == 96
    assert len({unit for unit, _ in units}) == 96
    assert all(unit == emitter for unit, emitter in units)
    assert not re.search(r"(?i)\bm\s*=", text)


def test_every_unit_has_one_ballast_of_the_design_size():
    text = gen_main_array.netlist(units=96)
    ballasts = re.findall(r"(?m)^xb(\d+) E(\d+) VSS VSS rsil w=([\d.]+)u l=([\d.]+)u", text)
    assert [(index, emitter) for index, emitter, _, _ in ballasts] == [(f"{n:03d}", f"{n:03d}") for n in range(1, 97)]
    assert {(float(w), float(l)) for _, _, w, l in ballasts} == {(design.BALLAST_WIDTH_UM, design.BALLAST_LENGTH_UM)}
    emitters = re.findall(r"(?m)^\S+ .*\bE(\d+)\b", text)
    assert all(emitters.count(emitter) == 2 for emitter in set(emitters))


def test_rsil_known_answer():
    # 5 by 2 um: 7 * 2 / 5.01 in the body and 4.5 / 5 at each end, typical at 27 C
    assert design.rsil_ohms(5.0, 2.0) == pytest.approx(7.0 * 2 / 5.01 + 1.8, rel=1e-9)
    # res_bcs at 125 C: 6.02 Ohm/sq, both parts up by 1 + 3.1e-3 * 98 + 0.3e-6 * 98^2
    assert design.rsil_ohms(5.0, 2.0, "bcs", 125.0) == pytest.approx((6.02 * 2 / 5.01 + 1.8) * 1.3066812, rel=1e-6)
    with pytest.raises(ValueError):
        design.rsil_ohms(0.0, 2.0)


def test_ballast_is_about_five_ohms_at_the_fast_corner():
    # ngspice gave 4.522 Ohm for 5.2 by 1.5 um at res_bcs and 125 C
    assert design.rsil_ohms(5.2, 1.5, "bcs", 125.0) == pytest.approx(4.522, rel=2e-3)
    assert 4.5 < design.ballast_ohms("bcs", 125.0) < 5.5
    assert design.ballast_ohms("wcs", -40.0) < design.ballast_ohms() < design.ballast_ohms("bcs", 125.0)


# clamp core

def test_clamp_core_segments_sum_to_r_and_ra():
    text = netlist.core(6, 10e6, 10e6 / 3, 20e3, "substrate", segments=(16, 16))
    r_lengths = [float(length) for length in re.findall(r"(?m)^xr\d\d .* l=([\d.]+)u", text)]
    ra_lengths = [float(length) for length in re.findall(r"(?m)^xra\d\d .* l=([\d.]+)u", text)]
    assert len(r_lengths) == 16 and len(ra_lengths) == 16
    total = sum(design.RHIGH_OHM_PER_UM * length + design.RHIGH_HEADS_OHM for length in r_lengths)
    assert total == pytest.approx(10e6, rel=1e-3)
    total = sum(design.RHIGH_OHM_PER_UM * length + design.RHIGH_HEADS_OHM for length in ra_lengths)
    assert total == pytest.approx(10e6 / 3, rel=1e-3)


def test_clamp_core_ro_legs_end_on_vss():
    text = netlist.core(6, 10e6, 1e6, 20e3, "substrate", segments=(16, 16))
    assert re.findall(r"(?m)^xro\d (\S+) (\S+) VSS rppd", text) == [("BASE", "VSS"), ("BASE", "VSS")]


def test_clamp_core_refuses_zero_ra():
    with pytest.raises(ValueError):
        netlist.core(6, 10e6, 0, 20e3, "substrate", segments=(16, 16))


def test_clamp_core_nwell_bodies_on_vdd():
    text = netlist.core(6, 20e6, 20e6, 20e3, "nwell", segments=(16, 16))
    bodies = re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)
    assert len(bodies) == 32 and set(bodies) == {"VDD"}
    text = netlist.core(6, 20e6, 20e6, 20e3, "substrate", segments=(16, 16))
    assert set(re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)) == {"VSS"}


def test_clamp_core_refuses_unknown_body():
    with pytest.raises(ValueError):
        netlist.core(6, 20e6, 20e6, 20e3, "pwell", segments=(16, 16))


# base capacitor

def test_cmim_known_answer():
    # 24 by 24 um: 576 um2 at 1.5 fF/um2 and 96 um of edge at 0.04 fF/um
    assert design.cmim_farads(24.0, 24.0) == pytest.approx(867.84e-15, rel=1e-9)
    assert design.cmim_farads(10.0, 1.0) == pytest.approx(design.cmim_farads(1.0, 10.0), rel=1e-12)


def test_cmim_refuses_a_missing_side():
    with pytest.raises(ValueError):
        design.cmim_farads(0.0, 20.0)
    with pytest.raises(ValueError):
        design.cmim_farads(28.8, -1.0)


def test_drawn_base_cap_equals_the_square():
    drawn = design.cmim_farads(design.BASE_CAP_W_UM, design.BASE_CAP_L_UM)
    square = design.cmim_farads(design.BASE_CAP_TARGET_UM, design.BASE_CAP_TARGET_UM)
    assert drawn == pytest.approx(square, rel=1e-4)


def test_clamp_core_base_cap_from_vdd_to_base():
    text = netlist.core(6, 20e6, 20e6, 20e3, "nwell", segments=(16, 16), base_cap=(28.8, 20.0))
    assert re.findall(r"(?m)^xcb (\S+) (\S+) cap_cmim w=(\S+) l=(\S+)$", text) == [("VDD", "BASE", "28.8u", "20u")]
    assert "0.868 pF" in text
    assert "cap_cmim" not in netlist.core(6, 20e6, 20e6, 20e3, "nwell", segments=(16, 16))


@pytest.mark.parametrize("size", [(0.0, 20.0), (28.8, -1.0)])
def test_clamp_core_refuses_a_base_cap_without_size(size):
    with pytest.raises(ValueError):
        netlist.core(6, 20e6, 20e6, 20e3, "nwell", segments=(16, 16), base_cap=size)


def test_committed_core_has_the_design_base_cap():
    found = devices((CELLS / "clamp_core.spice").read_text())["xcb"]
    assert found == ("cap_cmim", (f"w={design.BASE_CAP_W_UM:g}u", f"l={design.BASE_CAP_L_UM:g}u"))


# ------------------------------------------------------------------------------
# Design map
# ------------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
LIMIT = {"leak_hot": 200, "leak_typ": 2, "ramp_peak": 50, "ramp_settled": 200}


def map_row(hot, typ, peak, settled, status="ok", reading=0.5):
    return {"n": 6, "r_mohm": 20.0, "ra_mohm": 20.0, "body": "nwell", "leak_hot_na": hot, "leak_typ_na": typ,
            "ramp_peak_ua": peak, "ramp_settled_na": settled, "reading_over_total": reading, "status": status}


def devices(text):
    """{instance: (model, parameters)} of the subcircuit calls, nodes left out."""
    found = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not re.match(r"(?i)x\w+\s", line):
            continue
        words = line.split()
        parameters = tuple(word for word in words[1:] if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        found[words[0]] = (model, parameters)
    return found


# netlist of one point

def test_map_design_point_is_the_committed_core_with_wire_loads():
    point = design.DESIGN
    found = devices(design_map.macro(point["n"], point["r_ohm"], point["ra_ohm"], point["body"]))
    loads = {name: found.pop(name) for name in list(found) if name.startswith(("xrw_", "xcw_"))}
    clamp_well, test_well = found.pop("xclamp_well"), found.pop("xtest_well")
    committed = devices((CELLS / "clamp_core.spice").read_text()) | devices((CELLS / "diode_string.spice").read_text())
    assert found == committed
    assert loads["xrw_vdd"] == ("Rparasitic", ("R=0.075",)) and loads["xrw_vss"] == ("Rparasitic", ("R=0.075",))
    drawn = design.block(point["r_ohm"], point["ra_ohm"])
    assert clamp_well == ("ddnwpsub", (f"w={drawn.width_um:.2f}u", f"l={drawn.height_um:.2f}u"))
    assert test_well == devices((CELLS / "railclamp_wells.spice").read_text())["xtest_well"]


def test_map_string_has_n_devices():
    text = design_map.macro(5, 10e6, 10e6 / 3, "substrate")
    assert len(re.findall(r"(?m)^xq\d+ WELL ", text)) == 5
    assert "xq1 WELL TOP mid1" in text and "xq5 WELL mid4 BOT" in text


def test_map_substrate_body_has_no_well_junction():
    text = design_map.macro(6, 20e6, 20e6, "substrate")
    assert "xclamp_well" not in text
    assert len(re.findall(r"(?m)^xtest_well VDD VSS ddnwpsub ", text)) == 1
    assert set(re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)) == {"VSS"}
    assert ".subckt railclamp_wells VDD VSS" in text


def test_map_nwell_body_has_block_sized_junction():
    drawn = design.block(30e6, 10e6)
    text = design_map.macro(6, 30e6, 10e6, "nwell")
    assert f"ddnwpsub w={drawn.width_um:.2f}u l={drawn.height_um:.2f}u" in text
    assert drawn.width_um * drawn.height_um == pytest.approx(drawn.well_area_um2)
    assert set(re.findall(r"(?m)^xra?\d+ \S+ \S+ (\S+) rhigh", text)) == {"BODY"}


def test_map_warms_every_string_device():
    deck = design_map.operating_deck("", design_map.kit.Corner("fast", "ff", 1.32, 125), 7)
    warmed = re.findall(r"xstring\.xq(\d)\.qnpn13g2\[dtemp\] = 10", deck)
    assert warmed == [str(index) for index in range(1, 8)]


# limits

def test_map_limits_from_the_locked_table():
    assert design_map.limits() == LIMIT


def test_map_limits_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "leak_hot"\nmax = 200\n')
    with pytest.raises(design_map.MapError):
        design_map.limits(path)


def test_map_limits_garbled_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]\nname = "leak_hot"\n')
    with pytest.raises(ValueError):
        design_map.limits(path)


# reading the logs

def test_map_operating_figures_known_answer():
    found = design_map.operating_figures((CASES / "map_operating_complete.log").read_text(), "nwell")
    assert found["leak_hot_na"] == pytest.approx(104)
    assert found["hot_rf_vss_na"] == pytest.approx(100)
    assert found["reading_over_total"] == pytest.approx(0.4)
    assert found["tracking"] == pytest.approx(0.6)
    assert found["hot_r_na"] == pytest.approx(50)
    assert found["hot_body_na"] == pytest.approx(3e-6)


def test_map_hot_leakage_takes_the_worse_rf_case_both_orders():
    text = (CASES / "map_operating_complete.log").read_text()
    swapped = text.replace("cold_total = 1.0000000000e-07", "cold_total = 1.0800000000e-07")
    assert design_map.operating_figures(text, "nwell")["leak_hot_na"] == pytest.approx(104)
    assert design_map.operating_figures(swapped, "nwell")["leak_hot_na"] == pytest.approx(108)


def test_map_typical_takes_the_worse_rf_case_both_orders():
    first = design_map.typical_figures("typ_rf_low = 1.3e-09\ntyp_rf_high = 1.2e-09\n")
    second = design_map.typical_figures("typ_rf_low = 1.2e-09\ntyp_rf_high = 1.3e-09\n")
    assert first["leak_typ_na"] == pytest.approx(1.3)
    assert second["leak_typ_na"] == pytest.approx(1.3)


def test_map_ramp_figures_known_answer():
    found = design_map.ramp_figures((CASES / "map_ramp_complete.log").read_text())
    assert found == pytest.approx({"ramp_peak_ua": 36.5, "ramp_settled_na": 125.3})


@pytest.mark.parametrize("case", ["map_operating_truncated.log", "map_operating_garbled.log",
                                  "map_operating_cooler.log"])
def test_map_operating_bad_log_fails(case):
    with pytest.raises(design_map.MapError):
        design_map.operating_figures((CASES / case).read_text(), "nwell")


def test_map_operating_needs_the_body_probe_over_a_well():
    text = "\n".join(line for line in (CASES / "map_operating_complete.log").read_text().splitlines()
                     if "vprobe_body" not in line)
    assert design_map.operating_figures(text, "substrate")["leak_hot_na"] == pytest.approx(104)
    with pytest.raises(design_map.MapError):
        design_map.operating_figures(text, "nwell")


def test_map_ramp_nan_fails():
    with pytest.raises(design_map.MapError):
        design_map.ramp_figures((CASES / "map_ramp_nan.log").read_text())


def test_map_transient_fallback_fails():
    with pytest.raises(design_map.MapError):
        design_map.checked((CASES / "map_operating_fallback.log").read_text(), "fast")
    text = (CASES / "map_operating_complete.log").read_text()
    assert design_map.checked(text, "fast") == text


# margins and the choice

def test_map_margins_known_answer():
    found = design_map.margins(map_row(100, 1.5, 40, 150), LIMIT)
    assert found["margin_leak_hot"] == pytest.approx(0.5)
    assert found["margin_leak_typ"] == pytest.approx(0.25)
    assert found["margin_ramp_peak"] == pytest.approx(0.2)
    assert found["margin_ramp_settled"] == pytest.approx(0.25)
    assert found["worst_margin"] == pytest.approx(0.2)


def test_map_margin_over_the_limit_is_negative():
    assert design_map.margins(map_row(100, 1.5, 40, 300), LIMIT)["worst_margin"] == pytest.approx(-0.5)


def test_map_margins_missing_figure_fails():
    row = map_row(100, 1.5, 40, 150)
    del row["ramp_settled_na"]
    with pytest.raises(design_map.MapError):
        design_map.margins(row, LIMIT)
    with pytest.raises(design_map.MapError):
        design_map.margins(map_row(100, float("nan"), 40, 150), LIMIT)


def test_map_choice_largest_worst_margin_both_orders():
    tight_typ = map_row(100, 1.8, 30, 120)
    balanced = map_row(120, 1.4, 35, 125)
    assert design_map.choose([tight_typ, balanced], LIMIT) is balanced
    assert design_map.choose([balanced, tight_typ], LIMIT) is balanced
    assert design_map.ranked([tight_typ, balanced], LIMIT) == [balanced, tight_typ]


def test_map_choice_keeps_ten_percent_on_the_ramp_peak_both_orders():
    thin_peak = map_row(20, 0.2, 46, 20)
    typical_bound = map_row(20, 1.9, 20, 20)
    assert design_map.choose([thin_peak, typical_bound], LIMIT) is typical_bound
    assert design_map.choose([typical_bound, thin_peak], LIMIT) is typical_bound


def test_map_choice_with_reading_aim_both_orders():
    low_reading = map_row(100, 1.2, 30, 120, reading=0.46)
    high_reading = map_row(120, 1.4, 35, 125, reading=0.59)
    assert design_map.choose([low_reading, high_reading], LIMIT) is low_reading
    assert design_map.ranked([low_reading, high_reading], LIMIT, 0.5) == [high_reading]
    assert design_map.ranked([high_reading, low_reading], LIMIT, 0.5) == [high_reading]


def test_map_choice_skips_failed_points():
    failed = {"n": 6, "r_mohm": 20.0, "ra_mohm": 20.0, "body": "nwell", "status": "failed: ngspice"}
    good = map_row(120, 1.4, 35, 125)
    assert design_map.choose([failed, good], LIMIT) is good


def test_map_choice_with_no_good_point_fails():
    with pytest.raises(design_map.MapError):
        design_map.choose([map_row(20, 0.2, 46, 20)], LIMIT)
    with pytest.raises(design_map.MapError):
        design_map.choose([], LIMIT)


def test_map_choice_garbled_row_fails():
    with pytest.raises(design_map.MapError):
        design_map.choose([map_row(120, 1.4, None, 125)], LIMIT)


def test_map_grid_holds_the_design_and_stays_in_count():
    point = design.DESIGN
    found = design_map.points()
    assert (point["n"], point["r_ohm"], point["ra_ohm"], point["body"]) in found
    assert len(found) == len(set(found)) <= design_map.MAX_POINTS


# ------------------------------------------------------------------------------
# Well include at any R
# ------------------------------------------------------------------------------

def test_wells_keep_the_drawn_test_well_and_size_the_clamp_well():
    drawn = design.block(30e6, 10e6)
    text = netlist.wells(30e6, 10e6, name="railclamp_wells_x")
    assert text.splitlines() == [
        ".subckt railclamp_wells_x VDD VSS",
        f"xclamp_well VDD VSS ddnwpsub w={drawn.width_um:.2f}u l={drawn.height_um:.2f}u",
        "xtest_well VDD VSS ddnwpsub ab=5.432000e-11 pb=3.060000e-05",
        ".ends railclamp_wells_x",
    ]
    assert "xclamp_well" not in netlist.wells(30e6, 10e6, clamp=False)


@pytest.mark.parametrize("change", [lambda text: text.replace("xtest_well ", "xother_well "),
                                    lambda text: text.replace(".ends", "xtest_well VDD VSS ddnwpsub ab=1e-12 pb=1e-6\n.ends")])
def test_wells_refuse_a_missing_or_doubled_test_well(tmp_path, change):
    path = tmp_path / "railclamp_wells.spice"
    path.write_text(change((CELLS / "railclamp_wells.spice").read_text()))
    with pytest.raises(ValueError, match="xtest_well"):
        netlist.wells(15e6, 15e6, path=path)
