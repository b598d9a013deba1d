# ==============================================================================
# measure.py : bench figures derived from raw ngspice measures
# ==============================================================================
"""Figures that need more than one ngspice measure.

A bench deck prints its raw readings as 'raw_NAME = value'. The functions here
read them back from the run log, refuse anything missing, garbled or unsettled,
and print the figures that signoff judges as 'name = value'."""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(raw_\w+)\s*=\s*(\S+)")
SETTLING = 0.01


class MeasureError(ValueError):
    pass


def raw_values(text):
    """{name: value} of the raw lines; a raw name with no number is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match[1]} is {value}")
        found[match[1]] = value
    return found


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing " + ", ".join(missing))
    return [values[name] for name in names]


def settled(first, second, tolerance=SETTLING):
    """The later reading, once two readings 10 us apart agree within tolerance."""
    if abs(first - second) > tolerance * max(abs(second), 1e-18):
        raise MeasureError(f"not settled: {first:.4g} then {second:.4g}")
    return second


def leakage(values):
    """Total leakage in nA, the worse of RFPAD at VSS and RFPAD at VDD.

    With RFPAD at VDD the lower RF diode leaks through the RFPAD pin, so that
    pin's current is added to the VDD pin's."""
    rf_at_vss = settled(*need(values, "raw_vss_vdd_t1", "raw_vss_vdd_t2"))
    first, second, pad_first, pad_second = need(values, "raw_vdd_vdd_t1", "raw_vdd_vdd_t2", "raw_vdd_rf_t1", "raw_vdd_rf_t2")
    rf_at_vdd = settled(first + pad_first, second + pad_second)
    figures = {
        "idd_na": max(rf_at_vss, rf_at_vdd) * 1e9,
        "idd_rf_vss_na": rf_at_vss * 1e9,
        "idd_rf_vdd_na": rf_at_vdd * 1e9,
    }
    for key in ("r", "anode", "topsub"):
        (value,) = need(values, f"raw_path_{key}")
        figures[f"path_{key}_na"] = value * 1e9
    figures["path_other_na"] = rf_at_vss * 1e9 - figures["path_r_na"] - figures["path_anode_na"]
    return figures


def tester(values):
    """Tester reading over the well-bias current, over the total, and its tracking."""
    figures = {}
    for state in ("cold", "hot"):
        well = settled(*need(values, f"raw_{state}_well_t1", f"raw_{state}_well_t2"))
        total = settled(*need(values, f"raw_{state}_total_t1", f"raw_{state}_total_t2"))
        reading = settled(*need(values, f"raw_{state}_tpad_t1", f"raw_{state}_tpad_t2"))
        if well <= 0 or total <= 0:
            raise MeasureError(f"{state}: the well-bias current and the total must flow into the macro")
        figures[f"{state}_reading_na"] = reading * 1e9
        figures[f"{state}_total_na"] = total * 1e9
        figures[f"{state}_well_na"] = well * 1e9
    figures["reading_ratio"] = figures["cold_reading_na"] / figures["cold_well_na"]
    figures["reading_over_total"] = figures["cold_reading_na"] / figures["cold_total_na"]
    moved = figures["hot_total_na"] - figures["cold_total_na"]
    if moved <= 0:
        raise MeasureError("the total did not rise with a hotter string")
    figures["tracking"] = (figures["hot_reading_na"] - figures["cold_reading_na"]) / moved
    return figures


BENCHES = {"leakage": leakage, "tester": tester}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        print("usage: python3 -m railclamp.measure {" + ",".join(BENCHES) + "} RUN_LOG", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        figures = BENCHES[argv[0]](raw_values(path.read_text()))
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
