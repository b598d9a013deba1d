# ==============================================================================
# test_measure.py : leakage, tester and pulse figures from bench output
# ==============================================================================

import locale
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import measure  # noqa: E402
from railclamp.measure import MeasureError  # noqa: E402


def near(value, rel=1e-6):
    """approx without its default absolute floor, which would pass any nanoampere."""
    return pytest.approx(value, rel=rel, abs=0)


# readings of the measure_leakage_rfvdd and measure_tester_complete logs, in A
LEAKAGE = {
    "raw_vss_vdd_t1": 174.0e-9, "raw_vss_vdd_t2": 173.0e-9,
    "raw_vdd_vdd_t1": 150.0e-9, "raw_vdd_vdd_t2": 150.1e-9,
    "raw_vdd_rf_t1": 40.0e-9, "raw_vdd_rf_t2": 40.0e-9,
    "raw_path_r": 90.0e-9, "raw_path_anode": 60.0e-9, "raw_path_topsub": 5.0e-9,
}
TESTER = {
    "raw_cold_well_t1": 100.2e-9, "raw_cold_well_t2": 100.0e-9,
    "raw_cold_total_t1": 180.0e-9, "raw_cold_total_t2": 180.0e-9,
    "raw_cold_tpad_t1": 94.8e-9, "raw_cold_tpad_t2": 95.0e-9,
    "raw_hot_well_t1": 140.0e-9, "raw_hot_well_t2": 140.0e-9,
    "raw_hot_total_t1": 240.1e-9, "raw_hot_total_t2": 240.0e-9,
    "raw_hot_tpad_t1": 125.0e-9, "raw_hot_tpad_t2": 125.0e-9,
}


def changed(base, **readings):
    values = dict(base)
    values.update(readings)
    return values


def pair(name, first, second):
    return {f"{name}_t1": first, f"{name}_t2": second}


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------
def test_raw_values_read_back_from_noisy_logs():
    assert measure.raw_values((CASES / "measure_leakage_rfvdd.log").read_text()) == LEAKAGE
    assert measure.raw_values((CASES / "measure_tester_complete.log").read_text()) == TESTER


@pytest.mark.parametrize("text", ["1.73e-0x7", "nan", "-nan", "inf", "failed"])
def test_raw_values_refuse_garbled_number(text):
    with pytest.raises(MeasureError):
        measure.raw_values(f"raw_vss_vdd_t1      =  1.740000e-07\nraw_vss_vdd_t2      =  {text}\n")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(100e-9, 102e-9), (102e-9, 100e-9), (-100e-9, -102e-9)])
def test_settled_refuses_drift_over_one_percent(first, second):
    with pytest.raises(MeasureError):
        measure.settled(first, second)


@pytest.mark.parametrize("first, second", [(100e-9, 100.5e-9), (100.5e-9, 100e-9)])
def test_settled_keeps_later_reading(first, second):
    assert measure.settled(first, second) == second


@pytest.mark.parametrize("readings", [
    pair("raw_vss_vdd", 170e-9, 173.5e-9), pair("raw_vss_vdd", 177e-9, 173e-9),
    pair("raw_vdd_vdd", 147e-9, 150.1e-9), pair("raw_vdd_vdd", 153.5e-9, 150.1e-9),
    pair("raw_vdd_rf", 36e-9, 40e-9), pair("raw_vdd_rf", 44e-9, 40e-9),
])
def test_leakage_refuses_unsettled_reading(readings):
    with pytest.raises(MeasureError):
        measure.leakage(changed(LEAKAGE, **readings))


@pytest.mark.parametrize("readings", [
    pair("raw_cold_well", 98e-9, 100e-9), pair("raw_hot_total", 250e-9, 240e-9),
    pair("raw_cold_tpad", 92e-9, 95e-9), pair("raw_hot_tpad", 122e-9, 125e-9),
])
def test_tester_refuses_unsettled_reading(readings):
    with pytest.raises(MeasureError):
        measure.tester(changed(TESTER, **readings))


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------
def test_leakage_known_answer():
    figures = measure.leakage(LEAKAGE)
    assert figures["idd_rf_vss_na"] == near(173.0)
    assert figures["idd_rf_vdd_na"] == near(190.1)
    assert figures["idd_na"] == near(190.1)
    assert figures["path_r_na"] == near(90.0)
    assert figures["path_anode_na"] == near(60.0)
    assert figures["path_topsub_na"] == near(5.0)
    assert figures["path_other_na"] == near(23.0)


@pytest.mark.parametrize("at_vss, at_vdd, at_rf, worst", [
    (200e-9, 150e-9, 10e-9, 200.0),
    (170e-9, 150e-9, 40e-9, 190.0),
    (100e-9, 180e-9, 10e-9, 190.0),
])
def test_leakage_picks_worse_rfpad_case(at_vss, at_vdd, at_rf, worst):
    values = changed(LEAKAGE, **pair("raw_vss_vdd", at_vss, at_vss), **pair("raw_vdd_vdd", at_vdd, at_vdd),
                     **pair("raw_vdd_rf", at_rf, at_rf))
    assert measure.leakage(values)["idd_na"] == near(worst)


@pytest.mark.parametrize("name", sorted(LEAKAGE))
def test_leakage_refuses_missing_reading(name):
    values = dict(LEAKAGE)
    del values[name]
    with pytest.raises(MeasureError):
        measure.leakage(values)


PIN_READINGS = [name for name in sorted(LEAKAGE) if not name.startswith("raw_path")]


def test_pin_leakage_known_answer_without_inner_paths():
    values = {name: LEAKAGE[name] for name in PIN_READINGS}
    figures = measure.pin_leakage(values)
    assert figures == {"idd_na": near(190.1), "idd_rf_vss_na": near(173.0), "idd_rf_vdd_na": near(190.1)}


@pytest.mark.parametrize("at_vss, at_vdd, at_rf, worst", [(200e-9, 150e-9, 10e-9, 200.0), (100e-9, 180e-9, 10e-9, 190.0)])
def test_pin_leakage_picks_worse_rfpad_case(at_vss, at_vdd, at_rf, worst):
    values = changed({name: LEAKAGE[name] for name in PIN_READINGS}, **pair("raw_vss_vdd", at_vss, at_vss),
                     **pair("raw_vdd_vdd", at_vdd, at_vdd), **pair("raw_vdd_rf", at_rf, at_rf))
    assert measure.pin_leakage(values)["idd_na"] == near(worst)


@pytest.mark.parametrize("name", PIN_READINGS)
def test_pin_leakage_refuses_missing_reading(name):
    values = {other: LEAKAGE[other] for other in PIN_READINGS if other != name}
    with pytest.raises(MeasureError):
        measure.pin_leakage(values)


def test_pin_leakage_refuses_unsettled_reading():
    with pytest.raises(MeasureError):
        measure.pin_leakage(changed(LEAKAGE, **pair("raw_vss_vdd", 170e-9, 173.5e-9)))


# ------------------------------------------------------------------------------
# Tester
# ------------------------------------------------------------------------------
def test_tester_known_answer():
    figures = measure.tester(TESTER)
    assert figures["cold_reading_na"] == near(95.0)
    assert figures["cold_well_na"] == near(100.0)
    assert figures["hot_total_na"] == near(240.0)
    assert figures["reading_ratio"] == near(0.95)
    assert figures["reading_over_total"] == near(95.0 / 180.0)
    assert figures["tracking"] == near(0.5)


@pytest.mark.parametrize("hot_total", [180e-9, 170e-9])
def test_tester_refuses_total_that_did_not_rise(hot_total):
    with pytest.raises(MeasureError):
        measure.tester(changed(TESTER, **pair("raw_hot_total", hot_total, hot_total)))


@pytest.mark.parametrize("readings", [
    pair("raw_cold_well", 0.0, 0.0), pair("raw_cold_well", -100e-9, -100e-9),
    pair("raw_hot_well", -140e-9, -140e-9), pair("raw_cold_total", -180e-9, -180e-9),
])
def test_tester_refuses_current_out_of_macro(readings):
    with pytest.raises(MeasureError):
        measure.tester(changed(TESTER, **readings))


@pytest.mark.parametrize("name", sorted(TESTER))
def test_tester_refuses_missing_reading(name):
    values = dict(TESTER)
    del values[name]
    with pytest.raises(MeasureError):
        measure.tester(values)


# ------------------------------------------------------------------------------
# Array units during the pulse
# ------------------------------------------------------------------------------
# measure_pulse_complete: unit 2 ramps from 8 to 14 mA over the flat top and
# averages 10.25 mA; at 110 ns unit 2 is hottest, unit 3 at 100 ns, unit 1 at 120 ns.
PULSE_MEAN_MA = (10.0 + 10.25 + 16.0) / 3


def unit_table(flat, rise=None, ambient=27.0):
    """wrdata text of units with a steady collector current (A) and thermal rise (K)."""
    rise = rise or [50.0] * len(flat)
    names = ["time", "v(ambient)"]
    for unit in range(1, len(flat) + 1):
        names += [f"@q.xdut.xcore.xarray.xu{unit:03d}.qnpn13g2[ic]", f"xdut.xcore.xarray.xu{unit:03d}.t"]
    lines = [" ".join(names)]
    for moment in (0.0, 40e-9, 80e-9, 120e-9, 200e-9):
        row = [moment, ambient]
        for current, heat in zip(flat, rise):
            row += [current, heat]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def pulse_of(text):
    return measure.pulse(measure.wrdata_table(text))


def test_pulse_known_answer():
    figures = pulse_of((CASES / "measure_pulse_complete.txt").read_text())
    assert figures["unit_mean_ma"] == near(PULSE_MEAN_MA)
    assert figures["unit_share"] == near(16.0 / PULSE_MEAN_MA)
    assert figures["unit_share_low"] == near(10.0 / PULSE_MEAN_MA)
    assert figures["unit_hog"] == 3
    assert figures["unit_tj_hot_c"] == near(197.0)
    assert figures["unit_rise_share"] == near(72.0 / 71.0)
    assert figures["unit_hot"] == 2


def test_window_mean_and_interpolation():
    time = [0.0, 60e-9, 70e-9, 100e-9, 120e-9]
    values = [50.0, 8.0, 8.0, 14.0, 50.0]
    assert measure.window_mean(time, values, 60e-9, 100e-9) == near(10.25)
    assert measure.window_mean(time, values, 65e-9, 85e-9) == near(9.125)
    assert measure.at_time(time, values, 110e-9) == near(32.0)
    with pytest.raises(MeasureError):
        measure.at_time(time, values, 130e-9)


@pytest.mark.parametrize("hog", [0, 95])
def test_pulse_finds_hog_at_either_end(hog):
    flat = [0.010] * 96
    flat[hog] = 0.013
    rise = [60.0] * 96
    rise[95 - hog] = 75.0
    figures = pulse_of(unit_table(flat, rise, ambient=125.0))
    mean = (95 * 0.010 + 0.013) / 96
    assert figures["unit_share"] == near(0.013 / mean)
    assert figures["unit_share_low"] == near(0.010 / mean)
    assert figures["unit_hog"] == hog + 1
    assert figures["unit_tj_hot_c"] == near(200.0)
    assert figures["unit_rise_share"] == near(75.0 / ((95 * 60.0 + 75.0) / 96))
    assert figures["unit_hot"] == 96 - hog


@pytest.mark.parametrize("flat", [[0.012, 0.008], [0.008, 0.012]])
def test_pulse_share_in_both_orders(flat):
    figures = pulse_of(unit_table(flat))
    assert figures["unit_share"] == near(1.2)
    assert figures["unit_share_low"] == near(0.8)
    assert figures["unit_hog"] == flat.index(0.012) + 1


def test_pulse_ambient_enters_junction_temperature():
    figures = pulse_of(unit_table([0.010, 0.010], [40.0, 45.0], ambient=-40.0))
    assert figures["unit_tj_hot_c"] == near(5.0)


@pytest.mark.parametrize("text", [
    "",
    unit_table([0.010]),
    unit_table([-0.010, -0.010]),
    unit_table([0.010, 0.010], [0.0, 0.0]),
    unit_table([0.010, 0.010]).replace("v(ambient)", "v(other)"),
    unit_table([0.010, 0.010]).replace("xu002.t", "xu003.t"),
    unit_table([0.010, 0.010]).replace("time", "v-sweep"),
    unit_table([0.010, 0.010]).replace("8.000000000e-08", "nan", 1),
    unit_table([0.010, 0.010]).replace("8.000000000e-08", "3.000000000e-08", 1),
    "\n".join(unit_table([0.010, 0.010]).splitlines()[:3]) + "\n",
])
def test_pulse_refuses_bad_table(text):
    with pytest.raises(MeasureError):
        pulse_of(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_main_prints_leakage_figures(capsys):
    assert measure.main(["leakage", str(CASES / "measure_leakage_rfvdd.log")]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["idd_na"] == near(190.1)
    assert figures["path_other_na"] == near(23.0)


def test_main_prints_tester_figures(capsys):
    assert measure.main(["tester", str(CASES / "measure_tester_complete.log")]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["reading_ratio"] == near(0.95)
    assert figures["reading_over_total"] == near(0.527778)
    assert figures["tracking"] == near(0.5)


@pytest.mark.parametrize("bench, name", [
    ("leakage", "measure_leakage_missing.log"), ("leakage", "measure_leakage_garbled.log"),
    ("leakage", "measure_leakage_nan.log"), ("leakage", "measure_leakage_failed.log"),
    ("leakage", "measure_leakage_empty.log"), ("leakage", "measure_no_such_file.log"),
    ("tester", "measure_tester_missing.log"), ("tester", "measure_tester_nan.log"),
    ("tester", "measure_leakage_rfvdd.log"), ("pin_leakage", "measure_leakage_garbled.log"),
    ("pin_leakage", "measure_leakage_empty.log"),
])
def test_main_fails_quietly_on_bad_log(capsys, bench, name):
    assert measure.main([bench, str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"measure {bench}: ")


def test_main_prints_pulse_figures(capsys):
    assert measure.main(["pulse", str(CASES / "measure_pulse_complete.txt")]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["unit_share"] == near(16.0 / PULSE_MEAN_MA, rel=1e-5)
    assert figures["unit_tj_hot_c"] == near(197.0)


@pytest.mark.parametrize("name", [
    "measure_pulse_garbled.txt", "measure_pulse_truncated.txt", "measure_pulse_no_thermal.txt",
    "measure_pulse_no_such_file.txt", "measure_leakage_rfvdd.log",
])
def test_main_fails_quietly_on_bad_pulse_table(capsys, name):
    assert measure.main(["pulse", str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure pulse: ")


@pytest.mark.parametrize("argv", [[], ["leakage"], ["surge", "run.log"], ["leakage", "run.log", "extra"]])
def test_main_usage_errors(capsys, argv):
    assert measure.main(argv) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench, name, code", [
    ("tester", "measure_tester_complete.log", 0),
    ("leakage", "measure_leakage_missing.log", 1),
    ("leakage", "measure_leakage_binary.log", 1),
    ("pulse", "measure_pulse_complete.txt", 0),
    ("pulse", "measure_pulse_garbled.txt", 1),
    ("pulse", "measure_pulse_no_such_file.txt", 1),
])
def test_module_exit_status(bench, name, code):
    done = subprocess.run([sys.executable, "-m", "railclamp.measure", bench, str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == code
    expected = {"tester": "reading_ratio = 0.95\n", "pulse": "unit_hog = 3\n"}[bench] if code == 0 else ""
    assert (expected in done.stdout) if code == 0 else (done.stdout == "")


# A byte that is not UTF-8 must end as a refused input, not a traceback.
@pytest.mark.skipif(locale.getpreferredencoding(False).lower().replace("-", "") != "utf8",
                    reason="the stray byte decodes under a non-UTF-8 locale")
def test_main_returns_one_on_undecodable_log(capsys):
    assert measure.main(["leakage", str(CASES / "measure_leakage_binary.log")]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Extracted unit names and the unit count
# ------------------------------------------------------------------------------

def extracted(text):
    """The same table under the extraction's names, x158 for xarray.xu001 and so on."""
    for unit in range(1, 10):
        text = text.replace(f"xarray.xu{unit:03d}.", f"x{157 + unit}.")
    return text


def test_pulse_reads_extracted_names_alike():
    table = unit_table([0.010, 0.016, 0.010])
    schematic = pulse_of(table)
    renamed = pulse_of(extracted(table))
    assert renamed["unit_share"] == near(schematic["unit_share"])
    assert renamed["unit_share"] == near(0.016 / 0.012)
    assert renamed["unit_hog"] == 159


def test_string_device_is_not_taken_for_a_unit():
    table = unit_table([0.010, 0.016]).replace("xarray.xu002.qnpn13g2[ic]", "xstring_xq2.qnpn13g2[ic]")
    with pytest.raises(measure.MeasureError):
        pulse_of(table)


def test_unit_count_must_match(tmp_path, capsys):
    path = tmp_path / "units.txt"
    path.write_text(extracted(unit_table([0.010, 0.016, 0.010])))
    assert measure.main(["pulse", str(path), "--units", "3"]) == 0
    capsys.readouterr()
    assert measure.main(["pulse", str(path), "--units", "4"]) == 1
    assert "3 units in the table, not 4" in capsys.readouterr().err
    assert measure.main(["pulse", str(path), "--units", "x"]) == 2
