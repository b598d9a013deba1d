# ==============================================================================
# test_unit_bench.py : unit names, deck and figures of the unit bench
# ==============================================================================
from pathlib import Path

import pytest

from railclamp import unit_bench
from railclamp.measure import MeasureError
from railclamp.unit_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def near(value, rel=1e-6):
    return pytest.approx(value, rel=rel)


# ------------------------------------------------------------------------------
# Unit names
# ------------------------------------------------------------------------------

def test_units_are_the_npns_with_the_collector_on_vdd():
    text = (CASES / "unit_bench_extracted.spice").read_text()
    assert unit_bench.array_units(text) == ["x12", "x40", "x9"]


def test_a_unit_moved_off_vdd_is_not_counted():
    text = (CASES / "unit_bench_two_units.spice").read_text()
    assert unit_bench.array_units(text) == ["x12", "x40"]


def test_string_bottom_drives_the_units_base():
    assert unit_bench.string_bottom((CASES / "unit_bench_extracted.spice").read_text()) == "x7"


@pytest.mark.parametrize("old, new", [("X7 WELL mid1 base", "X7 WELL mid1 mid2"),
                                      ("X12 VDD base", "X12 VDD base2"),
                                      ("X41 VSS VSS VSS", "X41 WELL VSS base")])
def test_string_bottom_must_be_one_device_on_one_base(old, new):
    text = (CASES / "unit_bench_extracted.spice").read_text().replace(old, new)
    with pytest.raises(BenchError):
        unit_bench.string_bottom(text)


@pytest.mark.parametrize("name", ["unit_bench_open.spice", "unit_bench_twice.spice"])
def test_broken_netlist_fails(name):
    with pytest.raises(BenchError):
        unit_bench.array_units((CASES / name).read_text())


@pytest.mark.parametrize("text", [
    "",
    "+ VDD base e VSS npn13g2 nx=4\n",
    ".subckt clamp_core VDD RTOP VSS\nX1 VSS VSS VSS VSS npn13g2 nx=4\n.ends clamp_core\n",
    ".subckt clamp_core VCC RTOP VSS\nX1 VCC b e VSS npn13g2 nx=4\n.ends clamp_core\n",
    ".subckt clamp_core VDD RTOP VSS\nXarray_u1 VDD b e VSS npn13g2 nx=4\n.ends clamp_core\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        unit_bench.array_units(text)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_stimulus_is_the_pulse_testbench():
    circuit = unit_bench.stimulus((ROOT / "benches" / "pulse.sp").read_text())
    assert "vline line 0 pwl(0 0 10n 54 110n 54 120n 0)" in circuit
    assert "xrails vddpin vdd vsspin vss clamp_rails" in circuit
    assert ".tran 0.05n 200n" in circuit
    assert ".include" not in circuit
    assert "meas" not in circuit


@pytest.mark.parametrize("text", [
    "title\nxdut vdd vss test tpad rfpad railclamp\n.control\n.endc\n.end\n",
    "title\n.tran 1n 10n\n.end\n",
])
def test_stimulus_needs_the_pulse_and_the_macro(text):
    with pytest.raises(BenchError):
        unit_bench.stimulus(text)


def test_deck_probes_every_unit_and_includes_the_extraction():
    text = unit_bench.deck(Path("/h/header.spice"), Path("/n/netlist.spice"), ["x12", "x9"], "x7",
                           (ROOT / "benches" / "pulse.sp").read_text())
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/netlist.spice"]
    for unit in ("x12", "x9"):
        probe = f"@q.xdut.xcore.{unit}.qnpn13g2[ic] xdut.xcore.{unit}.t"
        assert f"save {probe} @q.xdut.xcore.{unit}.qnpn13g2[ib]" in lines
        assert f"set units = ( $units {probe} )" in lines
        assert f"let i_base = i_base + @q.xdut.xcore.{unit}.qnpn13g2[ib]" in lines
    assert "wrdata pulse_units.txt $units" in lines
    assert "let i_string = -@q.xdut.xcore.x7.qnpn13g2[ie]" in lines
    assert "let i_cap = 0 * v(pin)" in lines
    assert "let i_ro = i_string + i_cap - i_base" in lines
    assert not any(line.startswith(".include ../") for line in lines)


@pytest.mark.parametrize("capacitors, added", [
    ([("x5", 1)], "let i_cap = i_cap + @r.xdut.xcore.x5.r1[i]"),
    ([("x5", -1)], "let i_cap = i_cap - @r.xdut.xcore.x5.r1[i]"),
])
def test_deck_adds_the_base_capacitor_current_with_its_sign(capacitors, added):
    text = unit_bench.deck(Path("/h/header.spice"), Path("/n/netlist.spice"), ["x12"], "x7",
                           (ROOT / "benches" / "pulse.sp").read_text(), capacitors)
    lines = text.splitlines()
    assert added in lines
    assert any(line.startswith("save v(pin)") and line.endswith("@r.xdut.xcore.x5.r1[i]") for line in lines)
    assert lines.index(added) < lines.index("let i_ro = i_string + i_cap - i_base")


# ------------------------------------------------------------------------------
# Base capacitor
# ------------------------------------------------------------------------------

def test_base_capacitor_found_with_its_plates_either_way():
    text = (CASES / "unit_bench_extracted.spice").read_text()
    assert unit_bench.base_capacitors(text) == [("x5", 1)]
    assert unit_bench.base_capacitors(text.replace("X5 VDD base cap_cmim", "X5 base VDD cap_cmim")) == [("x5", -1)]


def test_no_base_capacitor_gives_none():
    text = (CASES / "unit_bench_extracted.spice").read_text()
    assert unit_bench.base_capacitors(text.replace("X5 VDD base cap_cmim", "X5 VDD VSS cap_cmim")) == []


def test_base_capacitor_off_the_supply_fails():
    text = (CASES / "unit_bench_extracted.spice").read_text().replace("X5 VDD base cap_cmim", "X5 VSS base cap_cmim")
    with pytest.raises(BenchError, match="does not reach VDD"):
        unit_bench.base_capacitors(text)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def table(currents, rise=50.0, ambient=125.0):
    """wrdata text with extracted unit names and steady currents (A)."""
    names = ["time", "v(ambient)"]
    for unit in currents:
        names += [f"@q.xdut.xcore.{unit}.qnpn13g2[ic]", f"xdut.xcore.{unit}.t"]
    lines = [" ".join(names)]
    for moment in (0.0, 50e-9, 100e-9, 150e-9, 200e-9):
        row = [moment, ambient]
        for current in currents.values():
            row += [current, rise]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


LOG = """rail_peak_v = 2.150
raw_on_string = 1.5e-07
raw_on_cap = 3.0e-04
raw_on_ro = 4.8e-05
raw_flat_string = 2.0e-07
raw_flat_cap = 1.0e-08
raw_flat_ro = 4.0e-05
"""


@pytest.mark.parametrize("currents, hog", [
    ({"x12": 0.010, "x40": 0.016, "x9": 0.010}, 40),
    ({"x12": 0.016, "x40": 0.010, "x9": 0.010}, 12),
])
def test_figures_known_answer_in_both_orders(currents, hog):
    found = unit_bench.figures(LOG, table(currents), 3)
    assert found["unit_share"] == near(0.016 / 0.012)
    assert found["unit_share_low"] == near(0.010 / 0.012)
    assert found["unit_hog"] == hog
    assert found["unit_mean_ma"] == near(12.0)
    assert found["rail_peak_v"] == near(2.15)
    assert found["unit_tj_hot_c"] == near(175.0)
    assert found["on_string_ua"] == near(0.15)
    assert found["on_string_share"] == near(1.5e-7 / 4.8e-5)
    assert found["flat_ro_ua"] == near(40.0)
    assert found["flat_string_share"] == near(0.005)
    assert found["on_cap_ua"] == near(300.0)
    assert found["flat_cap_ua"] == near(0.01)


@pytest.mark.parametrize("log", [
    LOG.replace("rail_peak_v = 2.150", "rail_peak_v = failed"),
    LOG.replace("raw_flat_ro = 4.0e-05\n", ""),
    LOG.replace("raw_on_cap = 3.0e-04\n", ""),
    LOG.replace("raw_on_ro = 4.8e-05", "raw_on_ro = -4.8e-05"),
])
def test_figures_need_every_reading(log):
    with pytest.raises(BenchError):
        unit_bench.figures(log, table({"x1": 0.01, "x2": 0.01}), 2)


def test_figures_need_every_unit():
    with pytest.raises(MeasureError):
        unit_bench.figures(LOG, table({"x1": 0.01, "x2": 0.01}), 3)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_main_fails_without_the_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert unit_bench.main() == 1
    assert capsys.readouterr().err.startswith("unit bench: SIGNOFF_HEADER")


def test_main_fails_on_a_short_array_before_simulating(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "unit_bench_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unit_bench.main() == 1
    assert "3 array units in the extraction, not 96" in capsys.readouterr().err
    assert not (tmp_path / "units").exists()
