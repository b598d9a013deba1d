# ==============================================================================
# measure.py : bench figures derived from raw ngspice measures
# ==============================================================================
"""Figures that need more than one ngspice measure.

A bench deck prints its raw readings as 'raw_NAME = value', or writes a table
with wrdata. The functions here read them back from the run folder, refuse
anything missing, garbled or unsettled, and print the figures that signoff
judges as 'name = value'."""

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


def pin_leakage(values):
    """Total leakage in nA from the pins alone, the worse of RFPAD at VSS and RFPAD at VDD.

    With RFPAD at VDD the lower RF diode leaks through the RFPAD pin, so that
    pin's current is added to the VDD pin's."""
    rf_at_vss = settled(*need(values, "raw_vss_vdd_t1", "raw_vss_vdd_t2"))
    first, second, pad_first, pad_second = need(values, "raw_vdd_vdd_t1", "raw_vdd_vdd_t2", "raw_vdd_rf_t1", "raw_vdd_rf_t2")
    rf_at_vdd = settled(first + pad_first, second + pad_second)
    return {
        "idd_na": max(rf_at_vss, rf_at_vdd) * 1e9,
        "idd_rf_vss_na": rf_at_vss * 1e9,
        "idd_rf_vdd_na": rf_at_vdd * 1e9,
    }


def leakage(values):
    """The pins' total leakage and its split by path with RFPAD at VSS."""
    figures = pin_leakage(values)
    for key in ("r", "anode", "topsub"):
        (value,) = need(values, f"raw_path_{key}")
        figures[f"path_{key}_na"] = value * 1e9
    figures["path_other_na"] = figures["idd_rf_vss_na"] - figures["path_r_na"] - figures["path_anode_na"]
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


# ------------------------------------------------------------------------------
# Array units during the pulse
# ------------------------------------------------------------------------------
# xarray.xu001 in the schematic, x158 in the extraction
UNIT_CURRENT = re.compile(r"^@q\.\S*\.xu?(\d+)\.qnpn13g2\[ic\]$")
UNIT_THERMAL = re.compile(r"^(?:v\()?\S*\.xu?(\d+)\.t\)?$")
AMBIENT = ("v(ambient)", "ambient")
FLAT_FROM = 60e-9
FLAT_TO = 100e-9
HOT_AT = 110e-9


def wrdata_columns(text, scale="time"):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale,
    whose first column is the scale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the table has fewer than two rows")
    names = lines[0].split()
    if names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"the table's header is not {scale} and unique vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"line {number} has {len(fields)} values for {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"line {number} holds a value that is not finite")
        rows.append(row)
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def wrdata_table(text):
    """Columns of a transient's wrdata file; time must not run backwards."""
    columns = wrdata_columns(text)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time runs backwards")
    return columns


def at_time(time, values, moment):
    """Linear interpolation of a column at one moment inside the run."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.3g} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            start, end = time[index - 1], time[index]
            if end == start:
                return values[index]
            weight = (moment - start) / (end - start)
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


def window_mean(time, values, start, end):
    """Time average between two moments by the trapezoid rule."""
    points = [(start, at_time(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, at_time(time, values, end)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (end - start)


def unit_columns(columns, pattern):
    found = {}
    for name in columns:
        match = pattern.match(name)
        if match:
            found[int(match[1])] = columns[name]
    return found


def pulse(columns, units=None):
    """Largest unit current over the mean of all units on the flat top, and the
    hottest junction at the end of it with its rise over the mean rise. The
    kit's area mismatch scales a unit's current and its heat path alike, so a
    unit that only has more area is no hotter; one that hogs is."""
    currents = unit_columns(columns, UNIT_CURRENT)
    thermal = unit_columns(columns, UNIT_THERMAL)
    if len(currents) < 2:
        raise MeasureError("fewer than two unit collector currents")
    if units is not None and len(currents) != units:
        raise MeasureError(f"{len(currents)} units in the table, not {units}")
    if set(currents) != set(thermal):
        raise MeasureError("the units with a collector current and with a thermal node differ")
    ambient = next((columns[name] for name in AMBIENT if name in columns), None)
    if ambient is None:
        raise MeasureError("missing the ambient temperature")
    time = columns["time"]

    flat = {unit: window_mean(time, column, FLAT_FROM, FLAT_TO) for unit, column in currents.items()}
    mean = sum(flat.values()) / len(flat)
    if mean <= 0:
        raise MeasureError("the units carry no collector current on the flat top")
    hog = max(flat, key=flat.get)
    low = min(flat, key=flat.get)

    rise = {unit: at_time(time, column, HOT_AT) for unit, column in thermal.items()}
    mean_rise = sum(rise.values()) / len(rise)
    if mean_rise <= 0:
        raise MeasureError("the units did not heat during the pulse")
    hot = max(rise, key=rise.get)
    return {
        "unit_share": flat[hog] / mean,
        "unit_share_low": flat[low] / mean,
        "unit_hog": hog,
        "unit_mean_ma": mean * 1e3,
        "unit_tj_hot_c": at_time(time, ambient, HOT_AT) + rise[hot],
        "unit_rise_share": rise[hot] / mean_rise,
        "unit_hot": hot,
    }


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
BENCHES = {"leakage": leakage, "pin_leakage": pin_leakage, "tester": tester, "pulse": pulse}
READERS = {"leakage": raw_values, "pin_leakage": raw_values, "tester": raw_values, "pulse": wrdata_table}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    units = None
    if argv[0:1] == ["pulse"] and len(argv) == 4 and argv[2] == "--units" and argv[3].isdigit():
        units = int(argv[3])
        argv = argv[:2]
    if len(argv) != 2 or argv[0] not in BENCHES:
        print("usage: python3 -m railclamp.measure {" + ",".join(BENCHES) + "} FILE [--units N for pulse]", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        table = READERS[argv[0]](path.read_text())
        figures = pulse(table, units) if argv[0] == "pulse" else BENCHES[argv[0]](table)
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
