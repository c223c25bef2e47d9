"""ACM parameters (n, VT0, I_S and the sheet value I_SH) of saturated devices, fitted two ways.

The gate fit sweeps the gate with source and body at ground. The source fit holds the gate at a set
of voltages and sweeps the source, fits relation (4) with a free factor on phit at each gate
voltage, and takes n and VT0 from VP against VG. Both also give local rows over one decade of
current around an inversion level, with one parameter held at the global fit's value. nutbias.sweep
runs the decks for every corner. The older gate-sweep fit (fit_sweep) stays for data/acm_tt.csv,
which it reproduces.
"""

import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw, wrightomega

from nutbias import acm
from nutbias.bench import greatest

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Points below this multiple of the zero-gate current carry leakage and gmin, not channel current
FLOOR_MULTIPLE = 100.0
UPPER_LEVEL = 30.0

# Both fits use the same currents: 1 to 100 nA at W/L = 1/20, scaled with W/L, so every geometry
# of one model is fitted over the same inversion levels (about 0.1 to 10 for the nfet).
WINDOW = (1e-9, 100e-9)
WINDOW_ASPECT = 1.0 / 20.0

# Worst relative current error that a fit may leave over its window, and worst residual of VG
# against VP in the source fit. Past either the run stops.
FIT_BOUND = 0.05
LINE_BOUND = 0.002

MIN_POINTS = 10
MIN_GATES = 6

# A fit of (4) over one decade has only two defined parameters: in weak inversion the slope and
# I_S exp(VP / (k phit)), in strong inversion VP and I_S / k^2. Below this level the threshold (VT0
# or VP) is held at the global fit's value, from it on the slope (n or k).
HOLD_SLOPE_FROM = 10.0

# Two least-squares minima are two solutions when their costs are within a factor of two and
# their parameters differ by more than the printed precision (1e-4 in n, VT0, VP, ln I_S, factor).
SIMILAR_COST = 2.0
SAME_PARAMETER = 1e-4


class ExtractError(Exception):
    pass


@dataclass
class AcmFit:
    n: float
    vt0: float
    i_s: float

    def sheet(self, w, l):
        return self.i_s * l / w


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fit_sweep(vg, current, temp_c=27.0):
    # The window's top is 30 times the first guess of I_S, which rests on gm/ID at the first point
    # above the floor and so on points near 100 pA that ngspice's default tolerances leave loose.
    # That is how I_SH moved by up to 1.4 % with the other devices of a deck. fit_gate uses a
    # window fixed in current instead; this fit stays only to reproduce data/acm_tt.csv.
    vg = np.abs(np.asarray(vg, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    if vg.ndim != 1 or vg.shape != current.shape or len(vg) < 10:
        raise ExtractError("sweep needs two equal columns of at least 10 points")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(current))):
        raise ExtractError("sweep holds a value that is not a number")

    order = np.argsort(vg)
    vg, current = vg[order], current[order]
    if np.any(np.diff(vg) <= 0):
        raise ExtractError("gate voltages repeat")
    phit = thermal_voltage(temp_c)

    ratio = np.gradient(current, vg) / current
    valid = current > FLOOR_MULTIPLE * current[0]
    if valid.sum() < 5:
        raise ExtractError("sweep never rises above the leakage floor")
    n = 1.0 / (phit * ratio[valid].max())

    target = 2.0 / (3.0 * n * phit)
    peak = np.argmax(np.where(valid, ratio, -np.inf))
    after = np.where(valid & (np.arange(len(vg)) > peak) & (ratio < target))[0]
    if len(after) == 0:
        raise ExtractError("sweep ends before the inversion level reaches 3")
    k = after[0]
    share = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    vt0 = vg[k - 1] + share * (vg[k] - vg[k - 1])
    i_s = (current[k - 1] + share * (current[k] - current[k - 1])) / 3.0

    window = valid & (current < UPPER_LEVEL * i_s)
    if window.sum() < 5:
        raise ExtractError("too few points between the leakage floor and i_f = 30")

    def residual(values):
        slope, threshold, log_is = values
        return np.log(np.exp(log_is) * forward_level((vg[window] - threshold) / slope / phit)) \
            - np.log(current[window])

    result = least_squares(residual, [n, vt0, np.log(i_s)])
    if not result.success:
        raise ExtractError(f"ACM fit did not converge: {result.message}")
    n, vt0, log_is = result.x
    return AcmFit(n=n, vt0=vt0, i_s=float(np.exp(log_is)))


def forward_level(normalised_pinch_off):
    """Inversion level from (VP - VS) / phit, the inverse of relation (4)."""
    root = np.real(lambertw(np.exp(np.asarray(normalised_pinch_off, dtype=float) + 1.0)))
    return root * root + 2.0 * root


def pinch_off_term(level):
    """Relation (4): (VP - VS) / phit for an inversion level, acm.level_voltage over an array."""
    return np.vectorize(acm.level_voltage, otypes=[float])(level)


def log_level(normalised_pinch_off):
    """ln i_f from (VP - VS) / phit, the inverse of relation (4), finite for any argument.

    With q = sqrt(1 + i) - 1, (4) reads q + ln q = x + 1, so q is the Wright omega of x + 1,
    ln q = x + 1 - q and i = q (q + 2).
    """
    x = np.asarray(normalised_pinch_off, dtype=float)
    q = np.real(wrightomega(x + 1.0))
    return x + 1.0 - q + np.log(q + 2.0)


def window(w, l):
    """The fit window in A of a W/L geometry."""
    scale = (w / l) / WINDOW_ASPECT
    return WINDOW[0] * scale, WINDOW[1] * scale


def _columns(x, current, what, least=MIN_POINTS):
    """Voltages and currents of one sweep in nfet polarity; the current must be positive."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.ndim != 1 or x.shape != current.shape or len(x) < least:
        raise ExtractError(f"{what}: a sweep needs two equal columns of at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(current))):
        raise ExtractError(f"{what}: the sweep holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise ExtractError(f"{what}: the swept voltage does not rise at every step")
    if np.any(current <= 0):
        raise ExtractError(f"{what}: a current that is not positive, so the sweep's sense is wrong")
    return x, current


def _inside(x, current, span, rising, what):
    """Voltages and ln currents of the points of a sweep inside span, which the sweep must run through
    from end to end: upwards for a gate sweep, downwards for a source sweep."""
    low, high = span
    first, last = current[0], current[-1]
    if not ((first < low and last > high) if rising else (first > high and last < low)):
        raise ExtractError(f"{what}: the sweep runs from {first:.3g} to {last:.3g} A, "
                           f"which does not cover the window {low:.3g} to {high:.3g} A")
    inside = (current >= low) & (current <= high)
    if inside.sum() < MIN_POINTS:
        raise ExtractError(f"{what}: {inside.sum()} points inside the window, fewer than {MIN_POINTS}")
    return x[inside], np.log(current[inside])


def unique_minimum(residual, starts, what):
    """The least-squares minimum of residual, run from every start; two minima of similar cost
    that differ at the printed precision fail, because the fit then has two solutions."""
    found = []
    for start in starts:
        result = least_squares(residual, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                               max_nfev=4000)
        if result.status > 0 and np.all(np.isfinite(result.fun)):
            found.append(result)
    if not found:
        raise ExtractError(f"{what}: no start of the fit converged")
    best = min(found, key=lambda result: result.cost)
    similar = max(best.cost * SIMILAR_COST, 1e-14 * len(best.fun))
    for result in found:
        if result.cost <= similar and np.max(np.abs(result.x - best.x)) > SAME_PARAMETER:
            raise ExtractError(f"{what}: the fit has two solutions of similar cost, "
                               f"{_values(best.x)} (cost {best.cost:.3g}) and "
                               f"{_values(result.x)} (cost {result.cost:.3g})")
    return best


def _values(x):
    return "(" + ", ".join(f"{value:.5g}" for value in x) + ")"


@dataclass
class GateFit:
    n: float
    vt0: float
    i_s: float
    worst_error: float
    points: int


@dataclass
class SourceCurve:
    vg: float
    vp: float
    i_s: float
    factor: float
    worst_error: float
    points: int
    peak: float


@dataclass
class SourceFit:
    n: float
    vt0: float
    i_s: float
    factor: float
    peak: float
    worst_error: float
    line_error: float
    curves: list = field(default_factory=list)


def fit_gate(vg, current, span, temp_c=27.0, what="gate sweep"):
    """n, VT0 and I_S of relation (4) at VS = 0, fitted to ID(VG) over the currents in span."""
    vg, current = _columns(vg, current, what)
    x, y = _inside(vg, current, span, True, what)
    phit = acm.thermal_voltage(temp_c)

    def residual(values):
        slope, threshold, log_specific = values
        return log_specific + log_level((x - threshold) / (slope * phit)) - y

    middle = len(x) // 2
    starts = []
    for slope in (1.3, 1.8, 2.5):
        for threshold in (x[0], x[middle], x[-1]):
            starts.append([slope, threshold, y[middle] - log_level((x[middle] - threshold) / (slope * phit))])
    best = unique_minimum(residual, starts, what)
    slope, threshold, log_specific = best.x
    if not slope > 0:
        raise ExtractError(f"{what}: the fit gives a slope factor of {slope:.4g}")
    worst = float(np.max(np.abs(np.expm1(best.fun))))
    return GateFit(float(slope), float(threshold), float(np.exp(log_specific)), worst, len(x))


def fit_source_curve(vs, current, span, temp_c=27.0, what="source sweep"):
    """VP, I_S and the factor on phit of relation (4), fitted to ID(VS) at one gate voltage over the
    currents in span. The sweep must start above the window and end below it. The weak-inversion
    peak of gms phit / ID is taken where VS >= 0, as in the SCMs."""
    vs, current = _columns(vs, current, what)
    x, y = _inside(vs, current, span, False, what)
    low, high = span
    phit = acm.thermal_voltage(temp_c)

    def residual(values):
        pinch_off, log_specific, factor = values
        return log_specific + log_level((pinch_off - x) / (factor * phit)) - y

    middle = len(x) // 2
    starts = []
    for factor in (0.8, 1.0, 1.4):
        for pinch_off in (x[0], x[middle], x[-1]):
            starts.append([pinch_off, y[middle] - log_level((pinch_off - x[middle]) / (factor * phit)), factor])
    best = unique_minimum(residual, starts, what)
    pinch_off, log_specific, factor = best.x
    if not factor > 0:
        raise ExtractError(f"{what}: the fit gives a factor on phit of {factor:.4g}")
    worst = float(np.max(np.abs(np.expm1(best.fun))))

    # gms phit / ID at VS >= 0 from the window's top down to a hundredth of its foot
    slope_range = (vs >= 0) & (current >= low / 100.0) & (current <= high)
    if not slope_range.any():
        raise ExtractError(f"{what}: no point at VS >= 0 inside the window")
    ratio = -np.gradient(np.log(current), vs) * phit
    peak = float(np.max(ratio[slope_range]))
    return SourceCurve(0.0, float(pinch_off), float(np.exp(log_specific)), float(factor), worst, len(x), peak)


def fit_source(gates, vs, currents, span, temp_c=27.0, what="source sweep"):
    """The source fit of one device: a curve at each gate voltage whose sweep starts above the window, then
    a cubic VG(VP) over the curves, whose value and slope at VP = 0 are VT0 and n. I_S and the factor
    are read at VP = 0 from quadratics in VP. VP must rise with VG and pass through zero."""
    gates = np.asarray(gates, dtype=float)
    if len(gates) != len(currents) or not len(gates):
        raise ExtractError(f"{what}: {len(gates)} gate voltages but {len(currents)} sweeps")
    curves = []
    for gate, current in zip(gates, currents):
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ExtractError(f"{what} at VG = {gate:g} V: a current that is not positive, so the sweep's "
                               "sense is wrong")
        if len(current) and np.isfinite(current[0]) and current[0] <= span[1]:
            continue
        curve = fit_source_curve(vs, current, span, temp_c, f"{what} at VG = {gate:g} V")
        curve.vg = float(gate)
        curves.append(curve)
    if len(curves) < MIN_GATES:
        raise ExtractError(f"{what}: {len(curves)} gate voltages reach the top of the window at VS = 0, "
                           f"fewer than {MIN_GATES}")
    curves.sort(key=lambda curve: curve.vg)
    vg = np.array([curve.vg for curve in curves])
    vp = np.array([curve.vp for curve in curves])
    if np.any(np.diff(vp) <= 0):
        pairs = ", ".join(f"{g:g} V: {p * 1e3:.1f} mV" for g, p in zip(vg, vp))
        raise ExtractError(f"{what}: VP does not rise with VG ({pairs}), so n has more than one value")

    if not vp[0] < 0 < vp[-1]:
        raise ExtractError(f"{what}: VP runs from {1e3 * vp[0]:.1f} to {1e3 * vp[-1]:.1f} mV over the gate "
                           "voltages, so VP = 0 is not among them")
    cubic = np.polyfit(vp, vg, 3)
    line_error = float(np.max(np.abs(np.polyval(cubic, vp) - vg)))
    if np.any(np.polyval(np.polyder(cubic), np.linspace(vp[0], vp[-1], 200)) <= 0):
        raise ExtractError(f"{what}: VG against VP turns over inside the gate voltages")
    n, vt0 = float(cubic[2]), float(cubic[3])
    log_specific = np.polyval(np.polyfit(vp, np.log([curve.i_s for curve in curves]), 2), 0.0)
    factor = float(np.polyval(np.polyfit(vp, [curve.factor for curve in curves], 2), 0.0))
    worst = greatest(curves, lambda curve: curve.worst_error).worst_error
    peak = greatest(curves, lambda curve: curve.peak).peak
    return SourceFit(n, vt0, float(np.exp(log_specific)), factor, peak, worst, line_error, curves)


# Local rows at an inversion level

def level_window(centre, served=(0.0, math.inf), what="level window"):
    """One decade of current in A, centred on centre in ln, cut to the currents that the sweep serves.
    The sweep stops short of the top of level 100's window, where the source would be forward biased
    past the model's reach, and the leakage floor cuts the foot of level 0.01's; a cut window must still
    hold its centre and half a decade."""
    low, high = max(centre / math.sqrt(10.0), served[0]), min(centre * math.sqrt(10.0), served[1])
    if not (low <= centre <= high and high >= low * LEAST_WINDOW):
        raise ExtractError(f"{what}: the sweep serves {served[0]:.3g} to {served[1]:.3g} A, which leaves "
                           f"{low:.3g} to {high:.3g} A of the window around {centre:.3g} A, less than its centre "
                           "and half a decade")
    return low, high


# The least span of a window cut by the sweep's ends: half a decade
LEAST_WINDOW = math.sqrt(10.0)


def holds_slope(level):
    return level >= HOLD_SLOPE_FROM


@dataclass
class LevelCurve:
    vg: float
    vp: float
    i_s: float
    factor: float
    worst_error: float
    points: int


@dataclass
class GateLevel:
    n: float
    vt0: float
    i_s: float
    worst_error: float
    points: int


@dataclass
class SourceLevel:
    vg: float           # where the window's centre sits at VS = 0
    vp: float
    i_s: float
    factor: float
    worst_error: float
    curves: list = field(default_factory=list)


def fit_gate_level(vg, current, level, fit, temp_c=27.0, what="gate sweep", least=0.0):
    """Relation (4) at VS = 0 over one decade of ID(VG) centred on level times the global fit's I_S.
    Below HOLD_SLOPE_FROM VT0 is held at fit.vt0 and n and I_S are fitted, from it n is held at fit.n
    and VT0 and I_S are fitted."""
    vg, current = _columns(vg, current, what)
    served = (least, float(np.nextafter(current[-1], 0.0)))
    x, y = _inside(vg, current, level_window(level * fit.i_s, served, what), True, what)
    phit = acm.thermal_voltage(temp_c)
    middle = len(x) // 2
    if holds_slope(level):
        def residual(values):
            threshold, log_specific = values
            return log_specific + log_level((x - threshold) / (fit.n * phit)) - y
        starts = [[threshold, y[middle] - log_level((x[middle] - threshold) / (fit.n * phit))]
                  for threshold in (x[0], x[middle], x[-1])]
    else:
        def residual(values):
            slope, log_specific = values
            return log_specific + log_level((x - fit.vt0) / (slope * phit)) - y
        starts = [[slope, y[middle] - log_level((x[middle] - fit.vt0) / (slope * phit))]
                  for slope in (1.3, 1.8, 2.5)]
    best = unique_minimum(residual, starts, what)
    worst = float(np.max(np.abs(np.expm1(best.fun))))
    if holds_slope(level):
        threshold, log_specific = best.x
        return GateLevel(float(fit.n), float(threshold), float(np.exp(log_specific)), worst, len(x))
    slope, log_specific = best.x
    if not slope > 0:
        raise ExtractError(f"{what}: the fit gives a slope factor of {slope:.4g}")
    return GateLevel(float(slope), float(fit.vt0), float(np.exp(log_specific)), worst, len(x))


def fit_source_level_curve(vs, current, span, level, pinch_off, factor, temp_c=27.0, what="source sweep"):
    """Relation (4) over the currents in span of ID(VS) at one gate voltage. Below HOLD_SLOPE_FROM VP
    is held at pinch_off and I_S and the factor on phit are fitted, from it the factor is held at
    factor and VP and I_S are fitted."""
    vs, current = _columns(vs, current, what)
    x, y = _inside(vs, current, span, False, what)
    phit = acm.thermal_voltage(temp_c)
    middle = len(x) // 2
    if holds_slope(level):
        def residual(values):
            vp, log_specific = values
            return log_specific + log_level((vp - x) / (factor * phit)) - y
        starts = [[vp, y[middle] - log_level((vp - x[middle]) / (factor * phit))] for vp in (x[0], x[middle], x[-1])]
    else:
        def residual(values):
            slope, log_specific = values
            return log_specific + log_level((pinch_off - x) / (slope * phit)) - y
        starts = [[slope, y[middle] - log_level((pinch_off - x[middle]) / (slope * phit))] for slope in (0.8, 1.2, 1.8)]
    best = unique_minimum(residual, starts, what)
    worst = float(np.max(np.abs(np.expm1(best.fun))))
    if holds_slope(level):
        vp, log_specific = best.x
        return LevelCurve(0.0, float(vp), float(np.exp(log_specific)), float(factor), worst, len(x))
    slope, log_specific = best.x
    if not slope > 0:
        raise ExtractError(f"{what}: the fit gives a factor on phit of {slope:.4g}")
    return LevelCurve(0.0, float(pinch_off), float(np.exp(log_specific)), float(slope), worst, len(x))


def read_source_level(gates, vs, currents, level, fit, temp_c=27.0, what="source sweep", least=0.0):
    """The source row at level, read at VS = 0.

    The window is one decade centred on level times fit.i_s. On each gate curve it lies at some VS;
    the two neighbouring curves whose window centre brackets VS = 0 are fitted with the held value of
    fit (VP = (VG - VT0) / n, or the factor on phit), and their values are interpolated linearly in
    ln of the current at VS = 0, I_S in ln.
    """
    gates = np.asarray(gates, dtype=float)
    vs = np.asarray(vs, dtype=float)
    if len(gates) != len(currents) or len(gates) < 2:
        raise ExtractError(f"{what}: {len(gates)} gate voltages but {len(currents)} sweeps")
    if np.any(np.diff(gates) <= 0):
        raise ExtractError(f"{what}: the gate voltages do not rise")
    if vs.ndim != 1 or not vs[0] < 0 < vs[-1] or np.any(np.diff(vs) <= 0):
        raise ExtractError(f"{what}: the source voltage must rise through 0 V")
    at_zero = []
    for gate, current in zip(gates, currents):
        current = np.asarray(current, dtype=float)
        if current.shape != vs.shape or not np.all(np.isfinite(current)):
            raise ExtractError(f"{what} at VG = {gate:g} V: the sweep holds a value that is not a number")
        if np.any(current <= 0):
            raise ExtractError(f"{what} at VG = {gate:g} V: a current that is not positive, so the sweep's "
                               "sense is wrong")
        at_zero.append(np.interp(0.0, vs, np.log(current)))
    at_zero = np.array(at_zero)
    if np.any(np.diff(at_zero) <= 0):
        raise ExtractError(f"{what}: the current at VS = 0 does not rise with VG")

    centre = level * fit.i_s
    target = math.log(centre)
    if not at_zero[0] <= target < at_zero[-1]:
        raise ExtractError(f"{what}: the current at VS = 0 runs from {math.exp(at_zero[0]):.3g} to "
                           f"{math.exp(at_zero[-1]):.3g} A over VG = {gates[0]:g} to {gates[-1]:g} V, so no two "
                           f"gate voltages bracket the centre {centre:.3g} A of level {level:g}")
    below = int(np.searchsorted(at_zero, target, side="right")) - 1
    share = (target - at_zero[below]) / (at_zero[below + 1] - at_zero[below])
    curves = []
    for index in (below, below + 1):
        where = f"{what} at VG = {gates[index]:g} V, level {level:g}"
        served = (least, float(np.nextafter(np.asarray(currents[index], dtype=float)[0], 0.0)))
        curve = fit_source_level_curve(vs, currents[index], level_window(centre, served, where), level,
                                       (gates[index] - fit.vt0) / fit.n, fit.factor, temp_c, where)
        curve.vg = float(gates[index])
        curves.append(curve)
    low, high = curves

    def between(value_low, value_high):
        return float(value_low + share * (value_high - value_low))

    return SourceLevel(between(low.vg, high.vg), between(low.vp, high.vp),
                       math.exp(between(math.log(low.i_s), math.log(high.i_s))), between(low.factor, high.factor),
                       max(low.worst_error, high.worst_error), curves)


@dataclass
class DrainPoint:
    vds: float
    dibl: float         # mV/V, the fall of VG per volt of drain voltage at constant current
    gds_id: float       # 1/V


def drain_figures(vd, below, middle, above, step, points, what="drain sweep"):
    """DIBL and gds/ID at each drain voltage in points, from ID(VD) at VG - step, VG and VG + step.

    At constant current dVG/dVD = -gds/gm, so DIBL = gds/gm, with gm/ID from the two outer gates
    and gds/ID from the neighbours in VD of the middle one.
    """
    sweeps = []
    for name, current in (("VG - step", below), ("VG", middle), ("VG + step", above)):
        x, current = _columns(vd, current, f"{what} at {name}", 3)
        sweeps.append(np.log(current))
    low, centre, high = sweeps
    found = []
    for vds in points:
        k = _drain_index(x, vds, what)
        gds_id = (centre[k + 1] - centre[k - 1]) / (x[k + 1] - x[k - 1])
        gm_id = (high[k] - low[k]) / (2.0 * step)
        if not gm_id > 0:
            raise ExtractError(f"{what}: gm/ID at VDS = {vds:g} V is {gm_id:.4g}, not positive")
        found.append(DrainPoint(float(vds), float(1e3 * gds_id / gm_id), float(gds_id)))
    return found


def _drain_index(x, vds, what):
    index = np.flatnonzero(np.abs(x - vds) < 1e-9)
    if len(index) != 1 or index[0] in (0, len(x) - 1):
        raise ExtractError(f"{what}: VDS = {vds:g} V is not inside the sweep")
    return int(index[0])


def stack_share(vd, single, stack, vds, what="stack sweep"):
    """gds/ID of a series stack over gds/ID of one segment at vds, each from the neighbours in VD."""
    shares = []
    for name, current in (("one segment", single), ("the stack", stack)):
        x, current = _columns(vd, current, f"{what}, {name}", 3)
        k = _drain_index(x, vds, what)
        shares.append((np.log(current[k + 1]) - np.log(current[k - 1])) / (x[k + 1] - x[k - 1]))
    one, many = shares
    if not one > 0:
        raise ExtractError(f"{what}: gds/ID of one segment at VDS = {vds:g} V is {one:.4g}, not positive")
    return float(many / one)


def current_share(vd, single, stack, vds, series, what="stack sweep"):
    """(one segment's current, series times the stack's current over it) at vds: the share of the current
    that a series-consistent stack would carry that the stack carries at the same gate voltage."""
    x, single = _columns(vd, single, f"{what}, one segment", 3)
    _, stack = _columns(vd, stack, f"{what}, the stack", 3)
    k = _drain_index(x, vds, what)
    return float(single[k]), float(series * stack[k] / single[k])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such sweep table")
    lines = path.read_text().splitlines()
    if not lines:
        raise ExtractError(f"{path}: empty sweep table")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ExtractError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise ExtractError(f"{path}: no data rows")
    return names, np.array(rows)


INSTANCE = re.compile(r"^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)", re.I)


def deck_geometry(deck_text):
    found = {}
    for line in deck_text.splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            found[match.group(1).lower()] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


def run_deck(deck, workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractError("PDK_ROOT is not set")
    text = Path(deck).read_text()
    workdir = Path(workdir)
    local = workdir / Path(deck).name
    local.write_text(text.replace("$PDK_ROOT", pdk_root).replace("$OUTDIR", str(workdir)))
    result = subprocess.run(["ngspice", "-b", local.name], cwd=workdir, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (workdir / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise ExtractError(f"ngspice failed on {deck}; see {workdir / 'ngspice.out'}")
    return text


def extract(deck, out_csv, temp_c=27.0):
    with tempfile.TemporaryDirectory(prefix="nutbias-extract-") as workdir:
        text = run_deck(deck, workdir)
        geometry = deck_geometry(text)
        rows = []
        for table in sorted(Path(workdir).glob("*.txt")):
            names, data = read_table(table)
            for column, name in enumerate(names[1:], start=1):
                match = re.match(r"i\(v(\S+)\)", name)
                if not match or match.group(1) not in geometry:
                    raise ExtractError(f"{table.name}: column {name} names no device of the deck")
                model, w, l = geometry[match.group(1)]
                fit = fit_sweep(data[:, 0], data[:, column], temp_c)
                rows.append((match.group(1), model, w, l, fit))
    if not rows:
        raise ExtractError(f"{deck}: the deck wrote no sweep table")

    partial = Path(str(out_csv) + ".partial")
    with open(partial, "w", newline="") as handle:
        handle.write(f"# generated by nutbias.extract from {deck}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["segment", "model", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a"])
        for name, model, w, l, fit in rows:
            writer.writerow([name, model, w, l, f"{fit.n:.4f}", f"{fit.vt0:.4f}",
                             f"{fit.i_s:.4e}", f"{fit.sheet(w, l):.4e}"])
    os.replace(partial, out_csv)
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nutbias.extract DECK OUT.csv", file=sys.stderr)
        return 2
    try:
        rows = extract(argv[0], argv[1])
    except ExtractError as error:
        print(f"nutbias.extract: {error}", file=sys.stderr)
        return 1
    for name, model, w, l, fit in rows:
        print(f"{name:10s} n={fit.n:.3f} VT0={fit.vt0:.3f} V I_S={fit.i_s:.3e} A "
              f"I_SH={fit.sheet(w, l):.3e} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
