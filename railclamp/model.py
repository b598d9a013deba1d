# ==============================================================================
# model.py : leakage model of the well-biased diode string
# ==============================================================================
"""The string as a Darlington chain with its collectors on WELL, after the
low-leakage diode string paper ("A low-leakage-current diode string for
power-rail ESD clamps in SiGe BiCMOS", Section III, equations (1) to (20)),
extended by the paths of the macro that do not pass through the string."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .design import block, realisable_blocks, rppd_length_um

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

# fit windows
FLOOR_A        = 1e-16
HIGH_INJECT_A  = 1e-6
MIN_POINTS     = 5
MAX_LOG_ERROR  = 0.25

# The array's collector rise is fitted only where it stands clear of the
# off current, because below that the gmin across its collector junctions
# bends the rise negative at 0 C and colder.
ARRAY_RISE     = 0.2

# solver
SUPPLY_STEPS      = 12
STEP_LIMIT_V      = 0.03
NEWTON_ITERATIONS = 300
JACOBIAN_STEP_V   = 1e-7
SETTLED_V         = 1e-10
CURRENT_SCALE_A   = 1e-9
RESIDUAL_LIMIT    = 1e-6
RESIDUAL_FLOOR_A  = 1e-21


class FitError(ValueError):
    pass


class SolveError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def junction(saturation, ideality, voltage, vt):
    return saturation * np.expm1(np.asarray(voltage, dtype=float) / (ideality * vt))


# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------
def sweep_table(text, names, rows=MIN_POINTS):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale,
    in rising order of the swept value, which is the first column and must
    move one way only."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise FitError(f"the sweep has {max(len(lines) - 1, 0)} rows, fewer than {rows}")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise FitError("the sweep lacks " + ", ".join(missing))
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise FitError("the sweep holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise FitError("the sweep's rows do not match its header")
    if not np.all(np.isfinite(table)):
        raise FitError("the sweep holds a value that is not finite")
    steps = np.diff(table[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError("the swept value turns back")
    table = table[np.argsort(table[:, 0])]
    columns = {"sweep": table[:, 0]}
    for name in names:
        columns[name] = table[:, header.index(name.lower())]
    return columns


# ------------------------------------------------------------------------------
# Exponential fits
# ------------------------------------------------------------------------------
def _window(voltage, current, floor, ceiling):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (voltage > 0) & (current > floor) & (current < ceiling)
    if keep.sum() < MIN_POINTS:
        raise FitError(f"only {int(keep.sum())} points between {floor:.0e} and {ceiling:.0e} A to fit")
    return voltage[keep], current[keep]


def _checked(model, voltage, current, what):
    error = np.abs(np.log(model(voltage) / current))
    if not np.all(np.isfinite(error)) or error.max() > MAX_LOG_ERROR:
        raise FitError(f"{what}: the fit misses the sweep by up to {np.nanmax(error):.2f} in log")


def fit_diode(voltage, current, vt, floor=FLOOR_A, ceiling=HIGH_INJECT_A, what="junction"):
    """Saturation current and ideality of I = Is (exp(V / n VT) - 1)."""
    voltage, current = _window(voltage, current, floor, ceiling)
    slope, offset = np.polyfit(voltage, np.log(current), 1)
    start = [offset, min(max(1 / (slope * vt), 0.6), 4.0)]

    def residual(x):
        return np.log(junction(math.exp(x[0]), x[1], voltage, vt) / current)

    found = least_squares(residual, start, bounds=([-120, 0.5], [0, 5.0]))
    saturation, ideality = math.exp(found.x[0]), found.x[1]
    _checked(lambda v: junction(saturation, ideality, v, vt), voltage, current, what)
    return saturation, ideality


def fit_two_diodes(voltage, current, vt, shunt, floor=FLOOR_A, ceiling=HIGH_INJECT_A, what="junction"):
    """Ideal and low-current terms beside a known shunt,
    I = I1 (exp(V / n1 VT) - 1) + I2 (exp(V / n2 VT) - 1) + G V.

    The shunt G is the gmin that the simulator puts across the junction. It
    sets the base currents of a cold string, so it is given, not fitted."""
    if not shunt >= 0:
        raise FitError(f"{what}: the shunt must be a conductance of zero or more")
    voltage, current = _window(voltage, current, floor, ceiling)
    upper = voltage >= np.median(voltage)
    slope, offset = np.polyfit(voltage[upper], np.log(current[upper]), 1)
    ideal = min(max(1 / (slope * vt), 0.9), 1.5)
    start = [offset, ideal, offset - 6.0, 2.0]

    def model(x, v):
        return junction(math.exp(x[0]), x[1], v, vt) + junction(math.exp(x[2]), x[3], v, vt) + shunt * v

    def residual(x):
        return np.log(model(x, voltage) / current)

    found = least_squares(residual, start, bounds=([-120, 0.8, -120, 1.3], [0, 1.6, 0, 5.0]))
    _checked(lambda v: model(found.x, v), voltage, current, what)
    return math.exp(found.x[0]), found.x[1], math.exp(found.x[2]), found.x[3], shunt


def fit_line(x, y, what="line"):
    """Offset and slope of a straight line through at least two distinct points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError(f"{what}: fewer than two distinct points")
    slope, offset = np.polyfit(x, y, 1)
    return offset, slope


# ------------------------------------------------------------------------------
# String device
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One string device at one temperature, substrate on VSS."""
    vt:          float
    is_forward:  float
    nf:          float
    is_reverse:  float
    nr:          float
    ibe_ideal:   float
    nbe_ideal:   float
    ibe_low:     float
    nbe_low:     float
    gbe:         float
    ibc_ideal:   float
    nbc_ideal:   float
    ibc_low:     float
    nbc_low:     float
    gbc:         float
    isub:        float
    nsub:        float
    ics:         float
    gcs:         float

    def currents(self, vbe, vbc, vcs):
        """Collector, base, emitter and substrate currents, each into its terminal."""
        vt = self.vt
        transfer = junction(self.is_forward, self.nf, vbe, vt) - junction(self.is_reverse, self.nr, vbc, vt)
        base_emitter = (junction(self.ibe_ideal, self.nbe_ideal, vbe, vt) + junction(self.ibe_low, self.nbe_low, vbe, vt)
                        + self.gbe * np.asarray(vbe, dtype=float))
        base_collector = (junction(self.ibc_ideal, self.nbc_ideal, vbc, vt) + junction(self.ibc_low, self.nbc_low, vbc, vt)
                          + self.gbc * np.asarray(vbc, dtype=float))
        parasitic_pnp = junction(self.isub, self.nsub, vbc, vt)
        well_substrate = -junction(self.ics, 1.0, -np.asarray(vcs, dtype=float), vt) + self.gcs * vcs

        collector = transfer - base_collector + well_substrate
        base = base_emitter + base_collector + parasitic_pnp
        emitter = -(transfer + base_emitter)
        substrate = -(parasitic_pnp + well_substrate)
        return collector, base, emitter, substrate


def fit_device(gummel, saturated, vt, high_v, shunt):
    """The string device from its Gummel sweep (VBC = 0) and its saturated sweep,
    with the simulator's gmin as the shunt across each base junction.

    Both tables hold the terminal currents into the device as base, collector,
    emitter and substrate. In the saturated sweep base and emitter sit at high_v
    and the collector falls from it, so the base-collector junction is swept
    forward with VBE = 0."""
    vbe = gummel["sweep"]
    transfer = gummel["collector"] + gummel["substrate"]
    is_forward, nf = fit_diode(vbe, transfer, vt, what="forward transfer current")
    ibe = fit_two_diodes(vbe, gummel["base"], vt, shunt, what="base-emitter base current")

    leaking = vbe > 6 * vt
    ics, gcs = fit_line(vbe[leaking], -gummel["substrate"][leaking], what="collector-substrate leakage")

    vbc = saturated["sweep"]
    vcs = high_v - vbc
    is_reverse, nr = fit_diode(vbc, saturated["emitter"], vt, what="reverse transfer current")
    well_substrate = ics * -np.expm1(-vcs / vt) + gcs * vcs
    pnp = -saturated["substrate"] - well_substrate
    isub, nsub = fit_diode(vbc, pnp, vt, floor=max(FLOOR_A, 0.05 * ics), what="substrate pnp current")
    base_collector = saturated["base"] - junction(isub, nsub, vbc, vt)
    ibc = fit_two_diodes(vbc, base_collector, vt, shunt, what="base-collector base current")
    return Device(vt, is_forward, nf, is_reverse, nr, *ibe, *ibc, isub, nsub, ics, gcs)


# ------------------------------------------------------------------------------
# Main array
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Array:
    """The main array's VDD and BASE currents as the string lifts BASE.

    The base current is its reverse leakage plus a fixed share of the extra
    collector current. Weak avalanche at VCB = VDD makes that share negative
    at 125 C, so it is fitted as a signed number and not as a beta."""
    vt:             float
    collector_off:  float
    collector_sat:  float
    collector_n:    float
    base_off:       float
    base_share:     float

    def collector(self, vbase):
        return self.collector_off + junction(self.collector_sat, self.collector_n, vbase, self.vt)

    def base(self, vbase):
        return self.base_off + self.base_share * junction(self.collector_sat, self.collector_n, vbase, self.vt)


def fit_array(sweep, vt, base_window_v=0.25):
    voltage, collector, base = sweep["sweep"], sweep["collector"], sweep["base"]
    zero = int(np.argmin(np.abs(voltage)))
    if abs(voltage[zero]) > 1e-6:
        raise FitError("array: the sweep does not reach 0 V")
    collector_off, base_off = collector[zero], base[zero]
    rise = collector - collector_off
    saturation, ideality = fit_diode(voltage, rise, vt, floor=max(FLOOR_A, ARRAY_RISE * abs(collector_off)),
                                     ceiling=1e-3, what="array collector current")
    window = voltage <= base_window_v
    extra = junction(saturation, ideality, voltage[window], vt)
    if not np.any(extra > 0):
        raise FitError("array: no collector rise within the base window")
    share = float(np.dot(extra, base[window] - base_off) / np.dot(extra, extra))
    return Array(vt, collector_off, saturation, ideality, base_off, share)


# ------------------------------------------------------------------------------
# Resistors and side paths
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Resistor:
    ohm_per_um:  float
    heads_ohm:   float

    def ohm(self, length_um):
        return self.ohm_per_um * length_um + self.heads_ohm


def fit_resistor(lengths_um, ohms, what):
    if len(set(lengths_um)) < 2 or min(ohms) <= 0:
        raise FitError(f"{what}: two lengths with positive resistance are needed")
    heads, per_um = fit_line(lengths_um, ohms, what)
    if per_um <= 0:
        raise FitError(f"{what}: resistance does not grow with length")
    return Resistor(per_um, heads)


def fit_well(areas_um2, perimeters_um, currents):
    """Area and perimeter current densities of the n-well junction from two sizes."""
    system = np.array([[areas_um2[0], perimeters_um[0]], [areas_um2[1], perimeters_um[1]]])
    if abs(np.linalg.det(system)) < 1e-9 * abs(system).max() ** 2:
        raise FitError("the two well sizes have the same shape, so area and perimeter cannot be split")
    per_area, per_perimeter = np.linalg.solve(system, np.asarray(currents, dtype=float))
    return per_area, per_perimeter


# ------------------------------------------------------------------------------
# Macro at one corner and temperature
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Macro:
    vdd:              float
    device:           Device
    array:            Array
    rhigh:            Resistor
    rppd:             Resistor
    p1_ohm:           float
    well_per_um2:     float
    well_per_um:      float
    test_path_a:      float
    rf_diodes_a:      float
    n:                int   = 6
    ro_ohm:           float = 20e3

    def resistors(self, r_ohm, ra_ohm):
        """R with P1 in series, RA and Ro at the corner, for the drawn R and RA."""
        drawn = block(r_ohm, ra_ohm)
        r = drawn.r_segments * self.rhigh.ohm(drawn.r_leg_um) + self.p1_ohm
        ra = drawn.ra_segments * self.rhigh.ohm(drawn.ra_leg_um)
        ro = self.rppd.ohm(rppd_length_um(2 * self.ro_ohm)) / 2
        return r, ra, ro

    def well_junction(self, r_ohm, ra_ohm):
        drawn = block(r_ohm, ra_ohm)
        return self.well_per_um2 * drawn.well_area_um2 + self.well_per_um * drawn.well_perimeter_um


@dataclass(frozen=True)
class Operating:
    voltages:     np.ndarray
    anode_a:      float
    r_a:          float
    array_a:      float
    well_a:       float
    topsub_a:     float
    side_a:       float

    @property
    def total_a(self):
        return self.anode_a + self.r_a + self.array_a + self.well_a + self.side_a

    @property
    def well_v(self):
        return self.voltages[-1]

    @property
    def base_v(self):
        return self.voltages[-2]


# ------------------------------------------------------------------------------
# Chain equations
# ------------------------------------------------------------------------------
# Unknowns: ANODE, the n - 1 mid nodes, BASE, WELL. Device k has its base on
# node k - 1 and its emitter on node k.

def chain_currents(voltages, vdd, device, array, r, ra, ro, n):
    """Current into each node, and the sum of the magnitudes that meet there."""
    nodes = voltages[:n + 1]
    well = voltages[n + 1]
    vbe = nodes[:-1] - nodes[1:]
    vbc = nodes[:-1] - well
    collector, base, emitter, _ = device.currents(vbe, vbc, np.full(n, well))
    into_anode = (vdd - nodes[0]) / ra
    array_base = array.base(nodes[n])
    into_well = (vdd - well) / r

    currents = np.empty(n + 2)
    scales = np.empty(n + 2)

    # ANODE, mid nodes, BASE
    currents[0] = into_anode - base[0]
    scales[0] = abs(into_anode) + abs(base[0])
    currents[1:n] = -emitter[:-1] - base[1:]
    scales[1:n] = np.abs(emitter[:-1]) + np.abs(base[1:])
    currents[n] = -emitter[-1] - array_base - nodes[n] / ro
    scales[n] = abs(emitter[-1]) + abs(array_base) + abs(nodes[n] / ro)

    # WELL
    currents[n + 1] = into_well - collector.sum()
    scales[n + 1] = abs(into_well) + np.abs(collector).sum()
    return currents, scales


def newton(function, start, step_limit=STEP_LIMIT_V, iterations=NEWTON_ITERATIONS):
    """Newton's method on node voltages with every step cut to step_limit, as a
    circuit simulator limits its junction steps; None if it does not settle."""
    voltages = np.array(start, dtype=float)
    for _ in range(iterations):
        currents = function(voltages)
        jacobian = np.empty((len(voltages), len(voltages)))
        for k in range(len(voltages)):
            nudged = voltages.copy()
            nudged[k] += JACOBIAN_STEP_V
            jacobian[:, k] = (function(nudged) - currents) / JACOBIAN_STEP_V
        step = np.linalg.lstsq(jacobian, -currents, rcond=None)[0]
        if not np.all(np.isfinite(step)):
            return None
        largest = np.abs(step).max()
        if largest > step_limit:
            step *= step_limit / largest
        voltages = voltages + step
        if largest < SETTLED_V:
            return voltages
    return None


def solve_chain(vdd, device, array, r, ra, ro, n, start=None):
    """Node voltages of the chain, from a start or by a continuation in supply."""
    def settled(voltages, supply):
        if voltages is None:
            return False
        currents, scales = chain_currents(voltages, supply, device, array, r, ra, ro, n)
        return bool(np.all(np.abs(currents) <= RESIDUAL_LIMIT * scales + RESIDUAL_FLOOR_A))

    def function(supply):
        return lambda voltages: chain_currents(voltages, supply, device, array, r, ra, ro, n)[0] / CURRENT_SCALE_A

    if start is not None:
        found = newton(function(vdd), start)
        if settled(found, vdd):
            return found
    voltages = None
    for supply in np.linspace(vdd / SUPPLY_STEPS, vdd, SUPPLY_STEPS):
        if voltages is None:
            voltages = np.append(np.linspace(supply, 0, n + 1), supply / 2)
        voltages = newton(function(supply), voltages)
        if not settled(voltages, supply):
            raise SolveError(f"the chain has no solution at {supply:.3f} V (R {r:.4g}, RA {ra:.4g} Ohm)")
    return voltages


def operate(macro, r_ohm, ra_ohm, start=None):
    """Leakage paths of the macro for a drawn R and RA."""
    r, ra, ro = macro.resistors(r_ohm, ra_ohm)
    voltages = solve_chain(macro.vdd, macro.device, macro.array, r, ra, ro, macro.n, start)
    nodes, well = voltages[:macro.n + 1], voltages[-1]
    top = macro.device.currents(nodes[0] - nodes[1], nodes[0] - well, well)
    return Operating(
        voltages=voltages,
        anode_a=(macro.vdd - nodes[0]) / ra,
        r_a=(macro.vdd - well) / r,
        array_a=float(macro.array.collector(nodes[-1])),
        well_a=macro.well_junction(r_ohm, ra_ohm),
        topsub_a=float(-top[3]),
        side_a=macro.test_path_a + macro.rf_diodes_a,
    )


# ------------------------------------------------------------------------------
# Minimum-leakage R
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Minimum:
    r_ohm:     float
    leak_a:    float
    interior:  bool

    @property
    def note(self):
        if self.interior:
            return f"minimum at {self.r_ohm / 1e6:.4g} MOhm"
        return f"no interior minimum, so the range's edge {self.r_ohm / 1e6:.4g} MOhm is returned"


def search_minimum(leakage, pieces, refined=3):
    """Smallest leakage(R) over ranges of R in each of which it is smooth.

    The drawn block quantises its legs, so leakage steps between ranges and a
    search between neighbours of a coarse grid can stop on a step. Every range
    is evaluated at its middle, and the lowest few are minimised within."""
    pieces = sorted((min(piece), max(piece)) for piece in pieces)
    if not pieces or any(not 0 < low < high for low, high in pieces):
        raise ValueError("the search needs ranges with two distinct positive ends")
    middles = [math.sqrt(low * high) for low, high in pieces]
    values = np.array([leakage(r) for r in middles])
    candidates = [(float(values[index]), middles[index]) for index in range(len(pieces))]

    for index in np.argsort(values, kind="stable")[:refined]:
        low, high = pieces[index]
        found = minimize_scalar(lambda x: leakage(math.exp(x)), method="bounded",
                                bounds=(math.log(low), math.log(high)), options={"xatol": 1e-6})
        candidates.append((float(found.fun), math.exp(found.x)))

    # the range's own ends, so a falling or rising curve returns its edge
    edges = (pieces[0][0], pieces[-1][1])
    candidates += [(leakage(edge), edge) for edge in edges]
    value, r_ohm = min(candidates)
    interior = not (r_ohm <= pieces[0][1] or r_ohm >= pieces[-1][0])
    return Minimum(r_ohm, value, interior)


def minimum_leakage_r(macro, ra_ohm=15e6, low=1e5, high=1e9):
    """Drawn R of least total leakage with RA and n as designed, over every
    realisable resistor block between low and high."""
    last = {}

    # each solve starts from the one before, which the ranges keep close
    def leakage(r_ohm):
        point = operate(macro, r_ohm, ra_ohm, last.get("voltages"))
        last["voltages"] = point.voltages
        return point.total_a

    return search_minimum(leakage, realisable_blocks(low, high, ra_ohm))
