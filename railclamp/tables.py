# ==============================================================================
# tables.py : figures for the device tables
# ==============================================================================
"""Readers and fits behind the npn13G2 and resistor tables."""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _finite(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays):
        raise ValueError("arrays differ in length")
    if arrays[0].size == 0:
        raise ValueError("no values")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("non-finite value")
    return arrays


def gain(collector, base):
    """Ic/Ib of the terminal currents, point by point.

    Where the base current is zero or flows out of the base (collector-base
    leakage at 125 C outgrows the injected base current) the ratio is no gain,
    so those points are NaN and the tables leave them empty."""
    collector, base = _finite(collector, base)
    result = np.full(collector.shape, np.nan)
    np.divide(collector, base, out=result, where=base > 0)
    return result


def rising_span(values):
    """Start and stop of the strictly rising stretch that ends at the peak.

    Currents at the simulator's floor (about 1e-17 A) jitter, and a device
    driven past its peak saturates, so a sweep is read only between its last
    step that does not rise and its first maximum."""
    (values,) = _finite(values)
    if values.size < 2:
        raise ValueError("a sweep needs two points")
    stop = int(np.argmax(values)) + 1
    falls = np.flatnonzero(np.diff(values[:stop]) <= 0)
    start = int(falls[-1]) + 1 if falls.size else 0
    if stop - start < 2:
        raise ValueError("the sweep does not rise into its peak")
    return start, stop


def interpolate(x, y, at, log_x=False, log_y=False):
    """y at the points at, piecewise linear in log or linear axes.

    x must rise strictly and hold every point of at, because a table row read
    past the sweep would be invented. A log y axis needs positive y only on
    the segments that hold the points."""
    x, y = _finite(x, y)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly over at least two points")
    if not np.all(np.isfinite(at)) or at.min() < x[0] or at.max() > x[-1]:
        raise ValueError(f"points outside {x[0]:.4g} to {x[-1]:.4g}")
    if log_x:
        if x[0] <= 0:
            raise ValueError("log axis needs positive x")
        x, at = np.log(x), np.log(at)
    if log_y:
        right = np.clip(np.searchsorted(x, at), 1, x.size - 1)
        if np.any(y[right - 1] <= 0) or np.any(y[right] <= 0):
            raise ValueError("log axis needs positive y around every point")
        return np.exp(np.interp(at, x, np.log(np.where(y > 0, y, 1.0))))
    return np.interp(at, x, y)


def line_fit(x, y):
    """Slope, intercept and the largest residual of a least-squares line."""
    x, y = _finite(x, y)
    if x.size < 2 or np.ptp(x) == 0:
        raise ValueError("a line needs two distinct x")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.max(np.abs(y - (slope * x + intercept)))
    return float(slope), float(intercept), float(residual)


def sheet_resistance(lengths, resistances, width):
    """Ohm per unit length, Ohm per drawn square and the resistance of one end.

    The fit is R = slope * L + 2 * end, so the intercept holds both heads."""
    if not width > 0:
        raise ValueError("width must be positive")
    lengths, resistances = _finite(lengths, resistances)
    if np.any(resistances <= 0) or np.any(lengths <= 0):
        raise ValueError("lengths and resistances must be positive")
    slope, intercept, residual = line_fit(lengths, resistances)
    if slope <= 0:
        raise ValueError("resistance falls with length")
    return {
        "per_length": slope,
        "sheet": slope * width,
        "end": intercept / 2,
        "error": float(np.max(residual / resistances)),
    }


def capacitance(frequency, current, voltage=1.0):
    """Capacitance from the imaginary part of the AC current into a node."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(voltage) and voltage > 0):
        raise ValueError("frequency and voltage must be positive")
    (current,) = _finite(current)
    farads = current / (2 * math.pi * frequency * voltage)
    if np.any(farads <= 0):
        raise ValueError("capacitive current must lead the voltage; check the current's sign")
    return farads


def capacitance_per_resistance(lengths, capacitances, resistances):
    """Body capacitance per Ohm from the slopes of C and R against length."""
    lengths, capacitances, resistances = _finite(lengths, capacitances, resistances)
    per_length_c = line_fit(lengths, capacitances)[0]
    per_length_r = line_fit(lengths, resistances)[0]
    if per_length_c <= 0 or per_length_r <= 0:
        raise ValueError("capacitance and resistance must grow with length")
    return per_length_c / per_length_r
