# ==============================================================================
# test_trigger.py : Miller turn-on figures from pulse waveforms
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import measure, trigger  # noqa: E402
from railclamp.measure import MeasureError  # noqa: E402
from scripts import powered_peak  # noqa: E402


def table(name):
    return measure.wrdata_table((CASES / name).read_text())


def near(value):
    return pytest.approx(value, rel=1e-9, abs=1e-12)


# ------------------------------------------------------------------------------
# Turn-on
# ------------------------------------------------------------------------------
def test_powered_turn_on_is_read_from_the_start_of_the_pulse():
    figures = trigger.turn_on(table("trigger_powered.txt"), 1e-9, 4e-9)
    assert figures == {
        "rail_start_v": near(1.0), "on_ns": near(2.4), "rail_on_v": near(3.4), "rise_on_v": near(2.4),
        "base_on_v": near(0.72), "base_ratio": near(0.3), "macro_on_ma": near(2.0),
        "line_on_ma": near(150.0), "supply_on_ma": near(148.0),
    }


def test_unpowered_turn_on_skips_ripple_and_has_no_supply():
    figures = trigger.turn_on(table("trigger_unpowered.txt"), 0.0, 10e-9)
    assert "supply_on_ma" not in figures
    assert figures["on_ns"] == near(0.6)
    assert figures["rise_on_v"] == near(2.4)
    assert figures["base_ratio"] == near(0.35)
    assert figures["macro_on_ma"] == near(20.0)
    assert figures["line_on_ma"] == near(20.0)


@pytest.mark.parametrize("name, rail, time_ns", [
    ("trigger_unpowered.txt", 2.4, 0.6),
    ("trigger_higher_first.txt", 3.0, 1.0),
])
def test_the_first_peak_is_taken_whether_the_later_one_is_higher_or_lower(name, rail, time_ns):
    figures = trigger.turn_on(table(name), 0.0, 10e-9)
    assert figures["rail_on_v"] == near(rail)
    assert figures["on_ns"] == near(time_ns)


def test_a_start_at_the_peak_of_a_later_sample_moves_the_rise():
    columns = table("trigger_powered.txt")
    figures = trigger.turn_on(columns, 2e-9, 4e-9)
    assert figures["rail_start_v"] == near(2.0)
    assert figures["rise_on_v"] == near(1.4)
    assert figures["base_ratio"] == near((0.72 - 0.3) / 1.4)


def test_first_peak_needs_a_real_fall():
    time = [0.0, 1.0, 2.0, 3.0]
    assert trigger.first_peak(time, [0.0, 2.0, 1.99, 1.0], 0.0, 2.0) == 1
    assert trigger.first_peak(time, [0.0, 2.0, 1.995, 1.0], 0.0, 2.0, drop=0.01) == 1
    with pytest.raises(MeasureError):
        trigger.first_peak(time, [0.0, 2.0, 1.995, 1.999], 0.0, 2.0)
    with pytest.raises(ValueError):
        trigger.first_peak(time, [0.0, 2.0, 1.0, 1.0], 0.0, 2.0, drop=0.0)


def test_a_peak_after_the_edge_is_not_a_turn_on():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    rail = [0.0, 2.0, 2.5, 2.45, 2.4]
    assert trigger.first_peak(time, rail, 0.0, 3.0) == 2
    with pytest.raises(MeasureError):
        trigger.first_peak(time, rail, 0.0, 2.0)
    with pytest.raises(MeasureError):
        trigger.turn_on(table("trigger_unpowered.txt"), 0.0, 0.5e-9)


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["trigger_no_peak.txt", "trigger_falling.txt", "trigger_missing_base.txt"])
def test_turn_on_refuses_a_rail_without_a_rising_peak_or_base(name):
    with pytest.raises(MeasureError):
        trigger.turn_on(table(name), 0.0, 10e-9)


@pytest.mark.parametrize("name", ["trigger_garbled.txt", "trigger_nan.txt"])
def test_a_garbled_table_is_refused(name):
    with pytest.raises(MeasureError):
        table(name)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (4e-9, 5e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_turn_on_refuses_an_edge_outside_the_run(start, stop):
    with pytest.raises(MeasureError):
        trigger.turn_on(table("trigger_powered.txt"), start, stop)


def test_turn_on_refuses_a_short_column():
    columns = table("trigger_powered.txt")
    columns["v(xdut.xcore.base)"] = columns["v(xdut.xcore.base)"][:-1]
    with pytest.raises(MeasureError):
        trigger.turn_on(columns, 1e-9, 4e-9)


# ------------------------------------------------------------------------------
# Curve and table row
# ------------------------------------------------------------------------------
def test_rise_curve_runs_from_the_start_to_the_turn_on():
    curve = trigger.rise_curve(table("trigger_powered.txt"), 1e-9, 3.4e-9)
    assert curve[0] == (near(0.0), near(0.0))
    assert curve[-1] == (near(2.4), near(0.72))
    assert len(curve) == 6


def test_row_leaves_the_missing_supply_empty():
    figures = trigger.turn_on(table("trigger_unpowered.txt"), 0.0, 10e-9)
    figures.update(rail_peak_v=2.5, rail_flat_v=2.45)
    found = powered_peak.row("unpowered", "slow_1p08V_m40C", figures)
    assert found["supply_on_ma"] == ""
    assert found["rail_start_v"] == "0"
    assert found["rise_on_v"] == "2.4"
    assert found["base_ratio"] == "0.35"
    assert list(found) == ["case", "corner", *powered_peak.COLUMNS]


def test_row_keeps_small_figures_that_are_not_the_solver_zero():
    found = powered_peak.row("powered", "slow_1p08V_m40C", {"rail_start_v": -3e-117, "macro_on_ma": 2e-9,
                                                             "base_ratio": -0.35})
    assert (found["rail_start_v"], found["macro_on_ma"], found["base_ratio"]) == ("0", "2e-09", "-0.35")


def test_a_rail_without_a_peak_is_no_turn_on_and_the_row_says_so():
    with pytest.raises(trigger.NoTurnOn):
        trigger.turn_on(table("trigger_no_peak.txt"), 0.0, 3e-9)
    found = powered_peak.row("unpowered", "slow_1p08V_m40C", {"rail_start_v": 0.0, "rail_peak_v": 2.49})
    assert found["turn_on"] == "no peak on the edge"
    assert (found["rail_on_v"], found["base_ratio"], found["rail_peak_v"]) == ("", "", "2.49")


def test_a_row_with_a_turn_on_says_peak():
    figures = trigger.turn_on(table("trigger_unpowered.txt"), 0.0, 10e-9)
    assert powered_peak.row("unpowered", "slow_1p08V_m40C", figures)["turn_on"] == "peak"


def test_a_garbled_table_is_not_taken_for_a_rail_without_a_peak():
    with pytest.raises(MeasureError) as caught:
        trigger.turn_on(table("trigger_nan.txt"), 0.0, 3e-9)
    assert not isinstance(caught.value, trigger.NoTurnOn)
