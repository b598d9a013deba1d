# ==============================================================================
# test_tables_pmos.py : figures of the sg13_hv_pmos table
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp import kit, ngspice  # noqa: E402

SCRIPT = ROOT / "scripts" / "tables_pmos.py"
spec = importlib.util.spec_from_file_location("tables_pmos", SCRIPT)
tables_pmos = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables_pmos)


# ------------------------------------------------------------------------------
# On-resistance
# ------------------------------------------------------------------------------
def test_on_resistance_known_answer():
    assert tables_pmos.on_resistance(0.01, 1e-7) == pytest.approx(100e3, rel=1e-9)
    assert tables_pmos.on_resistance(0.01, 4e-7) == pytest.approx(25e3, rel=1e-9)


@pytest.mark.parametrize("drop, current", [(0.01, -1e-7), (-0.01, 1e-7), (0.01, 0.0), (0.01, math.nan), (math.inf, 1e-7)])
def test_on_resistance_refuses_reversed_or_missing_current(drop, current):
    with pytest.raises(ValueError):
        tables_pmos.on_resistance(drop, current)


# ------------------------------------------------------------------------------
# Off leakage
# ------------------------------------------------------------------------------
def test_off_leakage_known_answer():
    assert tables_pmos.off_leakage(2.5e-11) == 2.5e-11


@pytest.mark.parametrize("current", [-2.5e-11, 0.0, math.nan])
def test_off_leakage_refuses_wrong_sign(current):
    with pytest.raises(ValueError):
        tables_pmos.off_leakage(current)


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------
def test_drain_currents_keep_device_order():
    log = "i(vd1) = 3.0e-07\ni(vd0) = 1.0e-07\n"
    assert tables_pmos.drain_currents(ngspice.values(log), 2) == [1.0e-07, 3.0e-07]
    log = "i(vd0) = 3.0e-07\ni(vd1) = 1.0e-07\n"
    assert tables_pmos.drain_currents(ngspice.values(log), 2) == [3.0e-07, 1.0e-07]


@pytest.mark.parametrize("log", ["i(vd0) = 1.0e-07\n", "i(vd0) = 1.0e-07\ni(vd1) = 3.0e-0x7\n", ""])
def test_drain_currents_fail_on_missing_or_garbled_device(log):
    with pytest.raises(KeyError):
        tables_pmos.drain_currents(ngspice.values(log), 2)


# ------------------------------------------------------------------------------
# Bias of the decks
# ------------------------------------------------------------------------------
def test_decks_bias_drain_below_source(monkeypatch):
    monkeypatch.setattr(tables_pmos.kit, "header", lambda point, temp=None: "")
    point = kit.Corner("check", "tt", 1.2, 27)
    ron = tables_pmos.deck(point, "ron").splitlines()
    assert "vs0 s0 0 1.08" in ron
    assert "vd0 d0 0 1.07" in ron
    assert any(line.startswith("xm0 d0 0 s0 s0 ") for line in ron)
    leak = tables_pmos.deck(point, "leak").splitlines()
    assert "vs0 s0 0 1.32" in leak
    assert "vd0 d0 0 0" in leak
    assert any(line.startswith("xm0 d0 s0 s0 s0 ") for line in leak)
