# ==============================================================================
# test_tables.py : figures behind the device tables
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import tables  # noqa: E402


def near(value, rel=1e-6):
    """approx without its default absolute floor of 1e-12, which would pass any femtoampere."""
    return pytest.approx(value, rel=rel, abs=0)


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------
def test_read_wrdata_columns():
    data = tables.read_wrdata(CASES / "tables_leakage" / "leakage.txt")
    assert data["v-sweep"] == near([1.08, 1.2, 1.32])
    assert data["i(vcl4)"][1] == near(14.4e-12)
    assert data["i(vsl1)"][2] == near(2.64e-12)


@pytest.mark.parametrize("name", ["tables_wrdata_garbled.txt", "tables_wrdata_ragged.txt",
                                  "tables_wrdata_empty.txt"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(ValueError):
        tables.read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(CASES / "tables_no_such_file.txt")


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------
def test_gain_is_collector_over_base():
    assert tables.gain([1e-6, 2e-6], [1e-8, 4e-8]) == near([100, 50])


def test_gain_empty_where_base_current_reverses_or_is_zero():
    result = tables.gain([1e-9, 1e-9, 1e-9], [-1e-11, 0.0, 1e-11])
    assert np.isnan(result[0])
    assert np.isnan(result[1])
    assert result[2] == near(100)


@pytest.mark.parametrize("collector, base", [([1e-6, 2e-6], [1e-8]), ([1e-6, np.nan], [1e-8, 1e-8]), ([], [])])
def test_gain_refuses_bad_input(collector, base):
    with pytest.raises(ValueError):
        tables.gain(collector, base)


# ------------------------------------------------------------------------------
# Sweep span and interpolation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, span", [
    ([2e-17, 1e-17, 3e-16, 4e-15, 5e-14], (1, 5)),
    ([1e-12, 1e-10, 1e-8, 1e-9, 5e-10], (0, 3)),
    ([1e-12, 1e-10, 1e-8, 1e-8, 5e-10], (0, 3)),
    ([5e-10, 1e-9, 1e-8, 1e-10, 1e-12], (0, 3)),
    ([1e-12, 5e-9, 1e-10, 1e-9, 1e-8], (2, 5)),
])
def test_rising_span(values, span):
    assert tables.rising_span(values) == span


@pytest.mark.parametrize("values", [[3.0, 2.0, 1.0], [1e-8, 1e-12, 1e-10, 1e-9], [1.0], [1.0, 1.0, 1.0],
                                    [1.0, float("nan"), 2.0]])
def test_rising_span_refuses(values):
    with pytest.raises(ValueError):
        tables.rising_span(values)


def test_interpolate_exponential():
    vbe = np.arange(0.2, 1.0001, 0.025)
    collector = 1e-16 * np.exp(vbe / 0.026)
    assert tables.interpolate(vbe, collector, [0.33], log_y=True)[0] == near(
        1e-16 * math.exp(0.33 / 0.026), rel=1e-9)
    assert tables.interpolate(collector, vbe, [1e-9, 1e-5], log_x=True) == near(
        [0.026 * math.log(1e-9 / 1e-16), 0.026 * math.log(1e-5 / 1e-16)], rel=1e-9)


def test_interpolate_log_needs_positive_only_around_point():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([-1.0, 1.0, 10.0, 100.0])
    assert tables.interpolate(x, y, [2.5], log_y=True)[0] == near(math.sqrt(1000))
    with pytest.raises(ValueError):
        tables.interpolate(x, y, [0.5], log_y=True)


@pytest.mark.parametrize("x, at", [([1.0, 2.0, 3.0], [3.5]), ([1.0, 2.0, 3.0], [0.5]), ([1.0, 3.0, 2.0], [1.5]),
                                   ([1.0, 2.0, 3.0], [float("nan")])])
def test_interpolate_refuses(x, at):
    with pytest.raises(ValueError):
        tables.interpolate(x, [1.0, 2.0, 3.0], at)


# ------------------------------------------------------------------------------
# Forward and leakage rows
# ------------------------------------------------------------------------------
def test_gummel_rows_from_case():
    npn = script("tables_npn")
    rows = npn.gummel_rows(CASES / "tables_gummel", "hbt_bcs", 125)
    assert len(rows[1]) == len(rows[4]) == 15
    assert [row[3] for row in rows[1][::3]] == list(npn.VBC)
    assert [row[7] for row in rows[1][::3]] == near([1e-15, 2e-15, 3e-15, 4e-15, 5e-15])
    assert all(row[8] == near(50) for row in rows[1])
    assert all(row[8] == near(40) for row in rows[4])
    assert rows[4][2][4:7] == near((0.25, 16e-12, 0.4e-12))


def test_forward_rows_from_case():
    npn = script("tables_npn")
    rows, reach = npn.forward_rows({(1, 0): CASES / "tables_forward"}, "hbt_typ", 27)

    # The case peaks at 3.55 mA, so the last row is 2 mA and nothing past the peak is read.
    assert [row[4] for row in rows] == near(list(npn.TARGETS[npn.TARGETS <= 2e-3]))
    assert reach[1, 0] == near(1e-16 * math.exp(0.78 / 0.025), rel=1e-9)
    first = rows[0]
    assert first[5] == pytest.approx(0.025 * math.log(1e-9 / 1e-16), abs=1e-6)
    assert first[6] == near(1e-11, rel=0.03)
    assert all(row[7] == near(100, rel=0.03) for row in rows)


def test_forward_rows_leave_no_gain_where_base_current_reverses():
    npn = script("tables_npn")
    rows, _ = npn.forward_rows({(4, 0): CASES / "tables_forward_reversed"}, "hbt_bcs", 125)
    by_current = {row[4]: row for row in rows}

    # The case's base current is (Ic - 0.5 nA) / 100 - 10 pA, so it flows out of the base below 1.5 nA.
    assert by_current[1e-9][6] == near(-5e-12, rel=0.01)
    assert np.isnan(by_current[1e-9][7])
    assert by_current[2e-9][7] == near(400, rel=0.01)
    assert by_current[1e-6][7] == near(1e-6 / (9.995e-9 - 1e-11), rel=0.01)


def test_forward_table_writes_no_gain_as_empty_cell(tmp_path):
    npn = script("tables_npn")
    path = tmp_path / "forward.csv"
    rows = [("hbt_bcs", 125, 4, 0, 1e-9, 0.2083, -4.866e-12, float("nan")),
            ("hbt_bcs", 125, 4, 0, 1e-8, 0.3001, 5e-11, 200.0)]
    npn.write_csv(path, npn.NO_GAIN, ("library", "temp_c", "nx", "selft", "ic_a", "vbe_v", "ib_a", "gain"),
                  ("%s", "%g", "%d", "%d", "%.3g", "%.4f", "%.4g", "%.4g"), rows)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "empty where Ib is zero or flows out of the base" in lines[0]
    assert lines[2] == "hbt_bcs,125,4,0,1e-09,0.2083,-4.866e-12,"
    assert lines[3] == "hbt_bcs,125,4,0,1e-08,0.3001,5e-11,200"


def test_leakage_rows_from_case():
    npn = script("tables_npn")
    rows = npn.leakage_rows(CASES / "tables_leakage", "hbt_typ", 125)
    assert [(row[2], row[3]) for row in rows] == [(1, 1.2), (4, 1.2), (1, 1.32), (4, 1.32)]
    assert rows[3][4:] == near((15.84e-12, 5.28e-12, 4e-15, 10.56e-12))


def test_leakage_rows_refuses_missing_supply():
    npn = script("tables_npn")
    with pytest.raises(ValueError):
        npn.leakage_rows(CASES / "tables_leakage_short", "hbt_typ", 125)


# ------------------------------------------------------------------------------
# Resistor fits
# ------------------------------------------------------------------------------
def test_sheet_resistance_line():
    lengths = [10, 20, 50, 100, 200]
    resistances = [3000 * length + 2 * 160 for length in lengths]
    fit = tables.sheet_resistance(lengths, resistances, 0.5)
    assert fit["per_length"] == near(3000)
    assert fit["sheet"] == near(1500)
    assert fit["end"] == near(160)
    assert fit["error"] < 1e-9

    reverse = tables.sheet_resistance(lengths[::-1], resistances[::-1], 0.5)
    assert reverse["end"] == near(160)


@pytest.mark.parametrize("lengths, resistances, width", [
    ([10, 20], [2e4, 1e4], 0.5),
    ([10], [3e4], 0.5),
    ([10, 10], [3e4, 3e4], 0.5),
    ([10, 20], [3e4, -6e4], 0.5),
    ([10, 20], [3e4, 6e4], 0.0),
    ([10, 20], [3e4, float("nan")], 0.5),
])
def test_sheet_resistance_refuses(lengths, resistances, width):
    with pytest.raises(ValueError):
        tables.sheet_resistance(lengths, resistances, width)


def test_capacitance_from_current():
    current = 2 * math.pi * 1e3 * 10e-15
    assert tables.capacitance(1e3, current) == near(10e-15)
    with pytest.raises(ValueError):
        tables.capacitance(1e3, -current)
    with pytest.raises(ValueError):
        tables.capacitance(0.0, current)


def test_capacitance_per_resistance():
    lengths = np.array([10.0, 20.0, 50.0, 100.0, 200.0])
    capacitances = 0.1e-15 * lengths + 2e-15
    resistances = 3000 * lengths + 320
    assert tables.capacitance_per_resistance(lengths, capacitances, resistances) * 1e21 == near(100 / 3)
    with pytest.raises(ValueError):
        tables.capacitance_per_resistance(lengths, capacitances[::-1], resistances)


def resistor_figures(res, device="rhigh"):
    found = {}
    for index, length in enumerate(res.LENGTHS):
        found[f"dc_{device}{index}"] = -res.DRIVE / (3000 * length + 320)
        found[f"ac_{device}{index}"] = -2 * math.pi * res.FREQUENCY * (0.1e-15 * length + 2e-15)
    return found


def test_resistor_fit_from_source_currents():
    res = script("tables_res")
    sheet, per_um, per_ohm = res.fit(resistor_figures(res), "rhigh")
    assert sheet["sheet"] == near(3000 * res.WIDTH)
    assert sheet["end"] == near(160)
    assert per_um == near(0.1e-15)
    assert per_ohm * 1e21 == near(100 / 3)


def test_resistor_fit_refuses_missing_or_flipped_figure():
    res = script("tables_res")
    found = resistor_figures(res)
    del found["ac_rhigh2"]
    with pytest.raises(ValueError):
        res.fit(found, "rhigh")

    found = resistor_figures(res)
    found["ac_rhigh0"] = -found["ac_rhigh0"]
    with pytest.raises(ValueError):
        res.fit(found, "rhigh")
