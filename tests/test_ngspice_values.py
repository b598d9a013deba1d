# ==============================================================================
# test_ngspice_values.py : name = value reader of ngspice logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railclamp import ngspice  # noqa: E402

LOG = """
Note: No compatibility mode selected!

Circuit: railclamp pulse

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Node                                   Voltage
----                                   -------
vdd                                       1.32
vvdd#branch                       -1.83e-07

Error: measure  gone  find(AT) : out of interval
No. of Data Rows : 1042
rail_peak_v         =  3.512000e+00 at=  1.200000e-08
idd_avg             =  5.954152e-07 from=  1.000000e-05 to=  3.002000e-05
idd_after_na = 41.5
@q.xdut.xcore.xstring.xq1.qnpn13g2[ic] = 1.250000e-09
@n.xdut.xtest.xp1.nsg13_hv_pmos[ids] = 2.000000e-07
V(WELL) = 6.480000e-01
i(vvdd) = 1.830000e-07
 meas tran gone find idd at=80u failed!
leak_na = failed
cap_ff = 1.730000e+02
cap_ff = 1.690000e+02
Note: Simulation executed from .control section
"""


def test_values_known_log():
    assert ngspice.values(LOG) == {
        "rail_peak_v": 3.512,
        "idd_avg": 5.954152e-07,
        "idd_after_na": 41.5,
        "@q.xdut.xcore.xstring.xq1.qnpn13g2[ic]": 1.25e-09,
        "@n.xdut.xtest.xp1.nsg13_hv_pmos[ids]": 2.0e-07,
        "v(well)": 0.648,
        "i(vvdd)": 1.83e-07,
        "cap_ff": 169.0,
    }


def test_values_keep_last_of_repeated_name():
    assert ngspice.values("cap_ff = 173\ncap_ff = 169\n") == {"cap_ff": 169.0}
    assert ngspice.values("cap_ff = 169\ncap_ff = 173\n") == {"cap_ff": 173.0}


@pytest.mark.parametrize("text", ["", "leak_na = failed\n", "leak_na = 1.73e-0x7\n", "leak_na =\n",
                                  "No. of Data Rows : 1042\n"])
def test_values_ignore_lines_without_number(text):
    assert ngspice.values(text) == {}


def test_values_read_trig_targ_measure():
    log = "tdelay              =  7.500000e-08 targ=  2.008333e-05 trig=  2.000833e-05\n"
    assert ngspice.values(log) == {"tdelay": 7.5e-08}


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_recovered_operating_point_passes_only_when_asked():
    log = (CASES / "ngspice_op_recovered.log").read_text()
    assert ngspice.failed(log)
    assert not ngspice.failed(log, recovered=True)


def test_failed_operating_point_fails_either_way():
    log = (CASES / "ngspice_op_failed.log").read_text()
    assert ngspice.failed(log)
    assert ngspice.failed(log, recovered=True)


def test_singular_matrix_after_the_last_stepping_fails():
    log = (CASES / "ngspice_op_unrecovered.log").read_text()
    assert ngspice.failed(log, recovered=True)


def test_clean_log_passes():
    assert not ngspice.failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nx = 1\n")
    assert not ngspice.failed("x = 1\n", recovered=True)


def test_error_without_singular_matrix_fails_when_recovered():
    assert ngspice.failed("Error: no such vector\n", recovered=True)


# ------------------------------------------------------------------------------
# Operating-point fallbacks
# ------------------------------------------------------------------------------

def test_run_clean_takes_the_first_clean_option(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, timeout, recovered=False):
        tried.append(deck)
        if len(tried) < 3:
            raise ngspice.SimulationError("singular matrix")
        return "done"

    monkeypatch.setattr(ngspice, "run", fake_run)
    assert ngspice.run_clean("title\n.tran 1n 10n\n.end\n", tmp_path) == "done"
    assert tried[0] == "title\n.tran 1n 10n\n.end\n"
    assert tried[1] == "title\n.option noopiter gminsteps=20\n.tran 1n 10n\n.end\n"
    assert tried[2].splitlines()[1] == ".option noopiter"


def test_run_clean_fails_when_every_option_fails(monkeypatch, tmp_path):
    def fake_run(deck, folder, timeout, recovered=False):
        raise ngspice.SimulationError("singular matrix")

    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SimulationError) as failed:
        ngspice.run_clean("title\n.end\n", tmp_path)
    assert str(failed.value).count("singular matrix") == len(ngspice.OPERATING_OPTIONS)
