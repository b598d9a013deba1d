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
    text = unit_bench.deck(Path("/h/header.spice"), Path("/n/netlist.spice"), ["x12", "x9"],
                           (ROOT / "benches" / "pulse.sp").read_text())
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/netlist.spice"]
    for unit in ("x12", "x9"):
        probe = f"@q.xdut.xcore.{unit}.qnpn13g2[ic] xdut.xcore.{unit}.t"
        assert f"save {probe}" in lines
        assert f"set units = ( $units {probe} )" in lines
    assert "wrdata pulse_units.txt $units" in lines
    assert not any(line.startswith(".include ../") for line in lines)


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


@pytest.mark.parametrize("currents, hog", [
    ({"x12": 0.010, "x40": 0.016, "x9": 0.010}, 40),
    ({"x12": 0.016, "x40": 0.010, "x9": 0.010}, 12),
])
def test_figures_known_answer_in_both_orders(currents, hog):
    found = unit_bench.figures("rail_peak_v = 2.150\n", table(currents), 3)
    assert found["unit_share"] == near(0.016 / 0.012)
    assert found["unit_share_low"] == near(0.010 / 0.012)
    assert found["unit_hog"] == hog
    assert found["unit_mean_ma"] == near(12.0)
    assert found["rail_peak_v"] == near(2.15)
    assert found["unit_tj_hot_c"] == near(175.0)


def test_figures_need_the_rail_peak():
    with pytest.raises(BenchError):
        unit_bench.figures("rail_peak_v = failed\n", table({"x1": 0.01, "x2": 0.01}), 2)


def test_figures_need_every_unit():
    with pytest.raises(MeasureError):
        unit_bench.figures("rail_peak_v = 2.1\n", table({"x1": 0.01, "x2": 0.01}), 3)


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
