"""The ACM relations (1) to (4) of "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology"
(Section II), in SI units. doc/acm.rst derives them."""

from __future__ import annotations

import math

import numpy as np
from scipy.special import wrightomega

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Inversion levels that the relations are used for: deep weak inversion up to strong inversion.
# The low end reaches the reverse level of a drain saturated by several volts.
LEVEL_RANGE = (1e-250, 1e5)


class ACMError(ValueError):
    """An argument outside the range where a relation holds, or a root that can't be found."""


def number(name, value):
    """value as a float, or ACMError when it is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ACMError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def thermal_voltage(temp_c):
    """phit = kT/q in V at temp_c in degrees C."""
    kelvin = number("temperature", temp_c) + KELVIN
    if not kelvin > 0:
        raise ACMError(f"temperature {temp_c} C is at or below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def specific_current(sheet_current, w, l):
    """(2): I_S = I_SH W/L, with the sheet specific current I_SH in A."""
    for name, value in (("sheet current", sheet_current), ("w", w), ("l", l)):
        if number(name, value) <= 0:
            raise ACMError(f"{name} must be positive, not {value!r}")
    return sheet_current * w / l


def _bound(level):
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(level / (root + 1.0))


_LIMITS = (_bound(LEVEL_RANGE[0]), _bound(LEVEL_RANGE[1]))


def level_voltage(level):
    """(4): (VP - VS)/phit, or (VP - VD)/phit, for the forward, or reverse, inversion level.

    F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1). For a small level the difference
    sqrt(1 + i) - 1 is taken as i / (sqrt(1 + i) + 1), which keeps its digits.
    """
    _check_level(level)
    return _level_voltage(level)


def _level_voltage(level):
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(level / (root + 1.0))


def inversion_level(normalised):
    """The inverse of level_voltage: the level i with F(i) = normalised, (VP - VS)/phit.

    With q = sqrt(1 + i) - 1, (4) reads q + ln q = x + 1, so q is the Wright omega of x + 1 and
    i = q (q + 2), which holds to the last digits and is fifty times faster than a root search.
    """
    normalised = number("(VP - VS)/phit", normalised)
    if not _LIMITS[0] <= normalised <= _LIMITS[1]:
        raise ACMError(f"(VP - VS)/phit = {normalised:g} gives a level outside "
                       f"{LEVEL_RANGE[0]:g} to {LEVEL_RANGE[1]:g}")
    root = float(wrightomega(normalised + 1.0).real)
    level = root * (root + 2.0)
    return min(max(level, LEVEL_RANGE[0]), LEVEL_RANGE[1])


def level_voltages(levels):
    """level_voltage of every element of an array, which must all lie inside LEVEL_RANGE."""
    levels = np.asarray(levels, dtype=float)
    inside = (levels >= LEVEL_RANGE[0]) & (levels <= LEVEL_RANGE[1])
    if not inside.all():
        raise ACMError(f"inversion level {float(levels[~inside].flat[0])!r} is outside {LEVEL_RANGE[0]:g} to "
                       f"{LEVEL_RANGE[1]:g}")
    roots = np.sqrt(1.0 + levels)
    return roots - 2.0 + np.log(levels / (roots + 1.0))


def level_voltage_of(level):
    """level_voltage of a level, or level_voltages of an array of levels."""
    return level_voltages(level) if isinstance(level, np.ndarray) else level_voltage(level)


def inversion_levels(normalised):
    """inversion_level of every element of an array."""
    normalised = np.asarray(normalised, dtype=float)
    if not np.isfinite(normalised).all():
        bad = float(normalised[~np.isfinite(normalised)].flat[0])
        raise ACMError(f"(VP - VS)/phit must be a finite number, not {bad!r}")
    inside = (normalised >= _LIMITS[0]) & (normalised <= _LIMITS[1])
    if not inside.all():
        raise ACMError(f"(VP - VS)/phit = {float(normalised[~inside].flat[0]):g} gives a level outside "
                       f"{LEVEL_RANGE[0]:g} to {LEVEL_RANGE[1]:g}")
    roots = wrightomega(normalised + 1.0).real
    return np.clip(roots * (roots + 2.0), LEVEL_RANGE[0], LEVEL_RANGE[1])


def inversion_level_of(normalised):
    """inversion_level of a number, or inversion_levels of an array."""
    return inversion_levels(normalised) if isinstance(normalised, np.ndarray) else inversion_level(normalised)


def pinch_off_voltage(vg, vt0, n):
    """VP = (VG - VT0)/n, the linear approximation that goes with (4)."""
    return (number("VG", vg) - number("VT0", vt0)) / _slope_factor(n)


def gate_voltage(vp, vt0, n):
    """The inverse of pinch_off_voltage."""
    return number("VT0", vt0) + _slope_factor(n) * number("VP", vp)


def levels(vg, vs, vd, vt0, n, phit):
    """Forward and reverse inversion levels from the terminal voltages, all referred to the body."""
    vp = pinch_off_voltage(vg, vt0, n)
    phit = _thermal(phit)
    return (inversion_level((vp - number("VS", vs)) / phit),
            inversion_level((vp - number("VD", vd)) / phit))


def drain_current(specific, forward, reverse):
    """(1): ID = IF - IR = I_S (i_f - i_r)."""
    _check_level(forward)
    _check_level(reverse)
    if number("specific current", specific) <= 0:
        raise ACMError(f"specific current {specific!r} must be positive")
    return specific * (forward - reverse)


def source_voltage(vp, level, phit):
    """VS (or VD) at which the forward (or reverse) level is level, from (4)."""
    return number("VP", vp) - _thermal(phit) * level_voltage(level)


def _slope_factor(n):
    if number("slope factor", n) <= 0:
        raise ACMError(f"slope factor {n!r} must be positive")
    return float(n)


def _thermal(phit):
    if number("phit", phit) <= 0:
        raise ACMError(f"phit {phit!r} must be positive")
    return float(phit)


def _check_level(level):
    if isinstance(level, bool) or not (isinstance(level, (int, float))
                                       and LEVEL_RANGE[0] <= level <= LEVEL_RANGE[1]):
        raise ACMError(f"inversion level {level!r} is outside {LEVEL_RANGE[0]:g} to {LEVEL_RANGE[1]:g}")
