# ==============================================================================
# trigger.py : Miller turn-on of the array from a pulse waveform
# ==============================================================================
"""The array is triggered by Miller current, so BASE follows a fixed share of
the rail's rise until the array conducts. The array's turn-on is taken as the
rail's first peak on the line's rising edge, where the array's current first
overtakes the line's and the rail stops following the line. Where the array
catches the rail without such a peak, the rail peaks only at the end of the
edge, and the turn-on cannot be read from the waveform."""

import math

from .measure import MeasureError, at_time

# A fall of 10 mV below the running maximum confirms a peak, so the solver's
# ripple on the rising edge is not taken for one.
PEAK_DROP_V = 0.01

RAIL = "v(pin)"
BASE = "v(xdut.xcore.base)"
MACRO = "i(vvdd)"
LINE = "i(vline)"
SUPPLY = "i(vsup)"


class NoTurnOn(MeasureError):
    """The rail shows no peak on the edge, so the turn-on cannot be read."""


def need_columns(columns, *names):
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise MeasureError("the table lacks " + ", ".join(missing))
    lengths = {len(columns[name]) for name in ("time", *names)}
    if len(lengths) != 1:
        raise MeasureError("the columns differ in length")
    for name in ("time", *names):
        if not all(math.isfinite(value) for value in columns[name]):
            raise MeasureError(f"{name} holds a value that is not finite")


def first_peak(time, rail, start, stop, drop=PEAK_DROP_V):
    """Index of the rail's first maximum between start and stop that the rail
    then falls from by at least drop."""
    if drop <= 0:
        raise ValueError("drop must be positive")
    best = None
    for index, moment in enumerate(time):
        if moment < start:
            continue
        if best is None or rail[index] > rail[best]:
            if moment >= stop:
                break
            best = index
        elif rail[best] - rail[index] >= drop:
            return best
    raise NoTurnOn(f"the rail does not fall {drop * 1e3:g} mV from a peak between {start:.3g} and {stop:.3g} s")


def turn_on(columns, start, stop):
    """Figures of the array's turn-on in a pulse whose line starts to rise at
    start and ends its edge at stop (s).

    The rail's rise and BASE's rise are taken from their values at start. The
    currents are positive into the macro, out of the line into the pin, and out
    of the pin into the supply where the table has one."""
    need_columns(columns, RAIL, BASE, MACRO, LINE)
    time = columns["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the edge from {start:.3g} to {stop:.3g} s does not lie inside the run")

    rail_start = at_time(time, columns[RAIL], start)
    base_start = at_time(time, columns[BASE], start)
    index = first_peak(time, columns[RAIL], start, stop)
    rise = columns[RAIL][index] - rail_start
    if rise <= 0:
        raise MeasureError("the rail peaks below its start")
    base_rise = columns[BASE][index] - base_start

    figures = {
        "rail_start_v": rail_start,
        "on_ns": (time[index] - start) * 1e9,
        "rail_on_v": columns[RAIL][index],
        "rise_on_v": rise,
        "base_on_v": columns[BASE][index],
        "base_ratio": base_rise / rise,
        "macro_on_ma": columns[MACRO][index] * 1e3,
        "line_on_ma": -columns[LINE][index] * 1e3,
    }
    if SUPPLY in columns:
        need_columns(columns, SUPPLY)
        figures["supply_on_ma"] = columns[SUPPLY][index] * 1e3
    return figures


def rise_curve(columns, start, stop):
    """(rail's rise, BASE) from start to stop, for the plot."""
    need_columns(columns, RAIL, BASE)
    time = columns["time"]
    rail_start = at_time(time, columns[RAIL], start)
    return [(rail - rail_start, base)
            for moment, rail, base in zip(time, columns[RAIL], columns[BASE]) if start <= moment <= stop]
