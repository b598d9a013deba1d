# ==============================================================================
# test_sweep.py : sweep figures read from signoff's output
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import sweep  # noqa: E402
from railclamp.sweep import SweepError  # noqa: E402
from scripts import dc_trigger, tlp  # noqa: E402

TLP = ["tlp_rail_v", "tlp_rail_a", "rail_flat_v", "rail_peak_v"]


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Summary lines
# ------------------------------------------------------------------------------
def test_summaries_of_a_swept_bench():
    found = sweep.summaries(read("sweep_tlp.txt"), "tlp", TLP)
    assert set(found) == {("typ_1p20V_27C", 3.0), ("typ_1p20V_27C", 54.0)}
    assert found[("typ_1p20V_27C", 3.0)]["tlp_rail_a"] == 0.023726
    assert found[("typ_1p20V_27C", 54.0)]["tlp_rail_v"] == 2.2872
    assert found[("typ_1p20V_27C", 54.0)]["tlp_rail_a"] == 1.0343


def test_summaries_of_a_bench_without_sweep():
    found = sweep.summaries(read("sweep_tlp.txt"), "pulse", ["rail_flat_v"])
    assert found == {("typ_1p20V_27C", None): pytest.approx(
        {"rail_peak_v": 2.3001, "rail_flat_v": 2.2872, "base_peak_v": 1.0, "base_flat_v": 0.98, "pulse_flat_a": 1.0343})}


@pytest.mark.parametrize("case", ["sweep_tlp_garbled.txt", "sweep_tlp_missing.txt", "sweep_tlp_twice.txt",
                                  "sweep_tlp_nan.txt"])
def test_summaries_refuse_a_bad_line(case):
    with pytest.raises(SweepError):
        sweep.summaries(read(case), "tlp", TLP)


def test_summaries_refuse_output_without_the_bench():
    with pytest.raises(SweepError):
        sweep.summaries(read("sweep_tlp.txt"), "dc_trigger", [])
    with pytest.raises(SweepError):
        sweep.summaries("", "tlp", TLP)


def test_complete_names_a_missing_run():
    found = sweep.summaries(read("sweep_tlp.txt"), "tlp", TLP)
    assert sweep.complete(found, ["typ_1p20V_27C"], [3.0, 54.0]) is found
    with pytest.raises(SweepError, match="fast_1p32V_125C 3.0"):
        sweep.complete(found, ["typ_1p20V_27C", "fast_1p32V_125C"], [3.0, 54.0])
    with pytest.raises(SweepError, match="80.1"):
        sweep.complete(found, ["typ_1p20V_27C"], [3.0, 54.0, 80.1])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_columns_of_a_falling_sweep_come_back_rising():
    columns = sweep.columns("v-sweep v(pin)\n-3 2.0\n-6 1.5\n-9 0.5\n", "v-sweep")
    assert columns == {"v-sweep": [-9, -6, -3], "v(pin)": [0.5, 1.5, 2.0]}
    with pytest.raises(SweepError):
        sweep.columns("v-sweep v(pin)\n-3 2.0\n-6 1.5\n-5 0.5\n", "v-sweep")


def test_columns_of_a_dc_table():
    columns = sweep.columns(read("sweep_dc_table.txt"), "v-sweep")
    assert columns["v-sweep"] == [-9, -6, -3]
    assert columns["v(pin)"] == [0.5, 1.5, 2.0]
    assert columns["i(vvdd)"] == [1e-9, 1e-6, 1e-3]


@pytest.mark.parametrize("case", ["sweep_dc_ragged.txt", "sweep_dc_stalled.txt", "sweep_time_table.txt"])
def test_columns_refuse_a_bad_table(case):
    with pytest.raises(SweepError):
        sweep.columns(read(case), "v-sweep")


def test_columns_refuse_garbled_and_empty_text():
    with pytest.raises(SweepError):
        sweep.columns("v-sweep v(pin)\n-9 0.5\n-6 1.5e\n", "v-sweep")
    with pytest.raises(SweepError):
        sweep.columns("", "v-sweep")


def test_run_folder_must_exist(tmp_path):
    (tmp_path / "spec" / "tlp" / "typ_1p20V_27C_line_v_3.0").mkdir(parents=True)
    assert sweep.run_folder(tmp_path, "tlp", "typ_1p20V_27C", "line_v", 3.0).name == "typ_1p20V_27C_line_v_3.0"
    with pytest.raises(SweepError):
        sweep.run_folder(tmp_path, "tlp", "fast_1p32V_125C", "line_v", 3.0)


# ------------------------------------------------------------------------------
# Sweep points and checks
# ------------------------------------------------------------------------------
def test_tlp_line_lands_on_the_pulse_bench_at_one_ampere():
    assert tlp.line_volts(1.0) == 54.0
    assert tlp.line_volts(0.01) == 2.32
    assert tlp.line_volts(1.5) == 80.1


def test_forced_current_must_match():
    dc_trigger.check_forced({"raw_1ua_a": 1.0e-6, "raw_1ma_a": 1.004e-3}, "typ_1p20V_27C")
    with pytest.raises(SweepError):
        dc_trigger.check_forced({"raw_1ua_a": 2.0e-6, "raw_1ma_a": 1.0e-3}, "typ_1p20V_27C")
    with pytest.raises(SweepError):
        dc_trigger.check_forced({"raw_1ua_a": 1.0e-6, "raw_1ma_a": -1.0e-3}, "typ_1p20V_27C")


def test_failed_runs_are_named_with_signoff_reason():
    text = ("dc_trigger typ_1p20V_27C: rail_1ua_v=9.4685\n"
            "dc_trigger fast_1p32V_125C: ngspice: Error: Transient op failed, timestep too small; see run.log\n")
    assert dc_trigger.failures(text, ["fast_1p32V_125C"]) == {"fast_1p32V_125C": "ngspice: Error: Transient op failed"}
    with pytest.raises(SweepError):
        dc_trigger.failures(text, ["slow_1p08V_m40C"])


def test_table_keeps_its_note_and_rows(tmp_path):
    path = tmp_path / "table.csv"
    sweep.write_table(path, "Generated by a test", [{"corner": "fast", "rail_v": "2.1"}, {"corner": "slow", "rail_v": "2.4"}])
    assert path.read_text().splitlines() == ["# Generated by a test", "corner,rail_v", "fast,2.1", "slow,2.4"]


def test_table_refuses_no_rows(tmp_path):
    with pytest.raises(ValueError):
        sweep.write_table(tmp_path / "table.csv", "Generated by a test", [])


def test_corner_rows_keep_each_corner_apart(monkeypatch):
    text = ("pulse_1us_edge typ_1p20V_27C: rail_peak_v=3.6734, trigger_v=3.244\n"
            "pulse_1us_edge slow_1p08V_m40C: rail_peak_v=4.5178, trigger_v=4.0572\n"
            "pulse_1us_edge fast_1p32V_125C: rail_peak_v=2.4608, trigger_v=2.1318\n")
    monkeypatch.setattr(sweep, "simulate", lambda *args, **kwargs: text)
    rows = sweep.corner_rows("config", "pulse_1us_edge", ["trigger_v", "rail_peak_v"], "out")
    assert rows == [{"corner": "typ_1p20V_27C", "trigger_v": "3.244", "rail_peak_v": "3.6734"},
                    {"corner": "slow_1p08V_m40C", "trigger_v": "4.0572", "rail_peak_v": "4.5178"},
                    {"corner": "fast_1p32V_125C", "trigger_v": "2.1318", "rail_peak_v": "2.4608"}]


def test_corner_rows_refuse_a_missing_corner(monkeypatch):
    text = "pulse_1us_edge typ_1p20V_27C: rail_peak_v=3.6734, trigger_v=3.244\n"
    monkeypatch.setattr(sweep, "simulate", lambda *args, **kwargs: text)
    with pytest.raises(SweepError):
        sweep.corner_rows("config", "pulse_1us_edge", ["trigger_v", "rail_peak_v"], "out")


# card range of the DC rail

def test_a_dc_rail_over_the_card_range_is_marked():
    assert sweep.card_range([1.9, 2.4, 1.5]) == "beyond"
    assert sweep.card_range([2.4, 1.9, 1.5]) == "beyond"
    assert sweep.card_range([1.2, 1.99]) == "within"


@pytest.mark.parametrize("rails", [[], ["abc"], [float("nan")]])
def test_a_missing_or_garbled_dc_rail_is_refused(rails):
    with pytest.raises(sweep.SweepError):
        sweep.card_range(rails)


# holding voltage of the TLP curve

@pytest.mark.parametrize("order", [1, -1])
def test_holding_is_the_least_triggered_rail(order):
    points = [(1.4e-6, 2.32), (0.0117, 2.035), (0.0644, 1.872), (0.103, 1.873), (1.03, 2.39)][::order]
    assert tlp.holding(points) == (1.872, 0.0644)


def test_a_pulse_that_never_triggered_is_not_the_hold():
    assert tlp.holding([(1e-6, 1.0), (0.02, 1.6)]) == (1.6, 0.02)


@pytest.mark.parametrize("points", [[(1e-6, 2.3)], [], [(0.02, "abc")]])
def test_no_triggered_or_a_garbled_pulse_is_refused(points):
    with pytest.raises(SweepError):
        tlp.holding(points)
