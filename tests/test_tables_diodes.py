# ==============================================================================
# test_tables_diodes.py : figures of the RF pad diode table
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from railclamp import kit  # noqa: E402

SCRIPT = ROOT / "scripts" / "tables_diodes.py"
spec = importlib.util.spec_from_file_location("tables_diodes", SCRIPT)
tables_diodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables_diodes)

OMEGA = 2 * math.pi * tables_diodes.FREQUENCY


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------
def test_capacitance_known_answer():
    assert tables_diodes.capacitance_ff(1j * OMEGA * 100e-15, 1.0, tables_diodes.FREQUENCY) == pytest.approx(100, rel=1e-9)
    assert tables_diodes.capacitance_ff(1j * OMEGA * 50e-15, 1.0, tables_diodes.FREQUENCY) == pytest.approx(50, rel=1e-9)


def test_capacitance_uses_the_pad_voltage_not_the_source():
    voltage = 0.8 - 0.3j
    current = 1j * OMEGA * 40e-15 * voltage + 2e-6 * voltage
    assert tables_diodes.capacitance_ff(current, voltage, tables_diodes.FREQUENCY) == pytest.approx(40, rel=1e-9)


@pytest.mark.parametrize("current, voltage, frequency", [
    (-1j * OMEGA * 100e-15, 1.0, 100e6),
    (1j * OMEGA * 100e-15, 0.0, 100e6),
    (1j * OMEGA * 100e-15, 1.0, 0.0),
    (complex(math.nan, 1e-5), 1.0, 100e6),
])
def test_capacitance_refuses_reversed_or_missing_input(current, voltage, frequency):
    with pytest.raises(ValueError):
        tables_diodes.capacitance_ff(current, voltage, frequency)


# ------------------------------------------------------------------------------
# Worse leakage
# ------------------------------------------------------------------------------
def test_worse_in_both_orders():
    assert tables_diodes.worse(2e-9, 5e-9) == 5e-9
    assert tables_diodes.worse(5e-9, 2e-9) == 5e-9


@pytest.mark.parametrize("first, second", [(-1e-12, 2e-9), (2e-9, -1e-12), (math.nan, 2e-9), (2e-9, math.inf)])
def test_worse_refuses_reversed_or_missing_current(first, second):
    with pytest.raises(ValueError):
        tables_diodes.worse(first, second)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
NAMES = ["upper_pad_leakage_1p2", "pair_leakage_pad_low", "upper_current_imag"]


def test_figures_of_a_complete_log():
    found = tables_diodes.figures((CASES / "rf_diodes_complete.log").read_text(), NAMES)
    assert found == {"upper_pad_leakage_1p2": 1.719e-17, "pair_leakage_pad_low": 7.652e-14, "upper_current_imag": 1.55e-05}


@pytest.mark.parametrize("case", ["rf_diodes_truncated.log", "rf_diodes_garbled.log"])
def test_figures_refuse_a_broken_log(case):
    with pytest.raises(ValueError):
        tables_diodes.figures((CASES / case).read_text(), NAMES)


def test_figures_refuse_an_empty_log():
    with pytest.raises(ValueError):
        tables_diodes.figures("", NAMES)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def synthetic(names, low, high):
    found = {name: 1e-12 for name in names}
    found["pair_leakage_pad_low"] = low
    found["pair_leakage_pad_high"] = high
    for label in ("upper", "lower", "pair"):
        found.update({f"{label}_current_real": 0.0, f"{label}_current_imag": OMEGA * 25e-15,
                      f"{label}_voltage_real": 1.0, f"{label}_voltage_imag": 0.0})
    found["upper_forward_1"] = 9.35
    return found


def pick(rows, device, figure, start=""):
    chosen = [row for row in rows if row["device"] == device and row["figure"] == figure
              and row["condition"].startswith(start)]
    assert len(chosen) == 1
    return float(chosen[0]["value"]), chosen[0]["unit"]


@pytest.mark.parametrize("low, high", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_rows_scale_and_pick(low, high):
    point = kit.corner("fast_1p32V_125C")
    _, names = tables_diodes.deck(point)
    rows = tables_diodes.rows(point, synthetic(names, low, high))
    assert pick(rows, "rf_diodes", "pair_leakage") == (5.0, "nA")
    assert pick(rows, "diodevdd_2kv", "pad_capacitance") == (pytest.approx(25.0, rel=1e-3), "fF")
    assert pick(rows, "diodevdd_2kv", "forward_voltage", "1 A") == (9.35, "V")
    assert pick(rows, "dsub_2kv", "substrate_leakage", "1.32 V") == (pytest.approx(1e-3), "nA")
