"""The self-cascode MOSFET (SCM) of "A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology"
(Section III): relations (7) to (9) at any inversion level and any ratio of the two currents, and the
sensitivity (13). doc/acm.rst derives them.

M1 is the triode device, source at ground, drain at the middle node X. M2 is the saturated device,
source at X. Both share the gate and the body. ratio is ID1/ID2, 2 in our cells, because the
level-shift device feeds X as well.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from nutbias.acm import LEVEL_RANGE, ACMError, level_voltage, level_voltage_of, number


@dataclass(frozen=True)
class SCM:
    forward_1: float     # i_f1, the triode device's forward level
    forward_2: float     # i_f2, the saturated device's forward level, equal to i_r1
    alpha: float         # i_f1 / i_f2
    voltage: float       # VX / phit

    @property
    def reverse_1(self):
        return self.forward_2


def alpha(s1, s2, ratio):
    """(7): i_f1 / i_f2 = 1 + ratio S2/S1, for aspect ratios S1, S2 and ratio = ID1/ID2.

    The aspect ratios stand for the specific currents when both devices share one sheet current.
    Where their segments differ (MN7 and MN8 of the first sizing), pass I_S1 and I_S2 instead.
    """
    for name, value in (("S1", s1), ("S2", s2), ("ratio", ratio)):
        _positive(name, value)
    return 1.0 + ratio * s2 / s1


def aspect_ratio_2(s1, alpha_value, ratio):
    """S2 from S1 for a given alpha, the inverse of alpha()."""
    _check_alpha(alpha_value)
    _positive("S1", s1)
    _positive("ratio", ratio)
    return (alpha_value - 1.0) * s1 / ratio


def voltage(forward_1, alpha_value):
    """(8) and (9): VX/phit = F(i_f1) - F(i_f1/alpha), with both devices at one pinch-off voltage."""
    _check_alpha(alpha_value)
    return level_voltage(forward_1) - level_voltage(forward_1 / alpha_value)


def voltage_from_levels(forward, reverse, factor=1.0):
    """(8) and (9) from both levels: VX/phit = factor (F(i_f1) - F(i_r1)), with i_r1 = i_f2 and the
    source sweep's factor on phit (1 for gate-sweep rows). The levels may be arrays."""
    _positive("factor", factor)
    return factor * (level_voltage_of(forward) - level_voltage_of(reverse))


def solve_current(current_2, specific_2, alpha_value):
    """The SCM at the current ID2 of the saturated device: i_f2 = ID2/I_S2 and i_f1 = alpha i_f2."""
    _positive("current", current_2)
    _positive("specific current", specific_2)
    forward_2 = current_2 / specific_2
    forward_1 = alpha_value * forward_2
    return SCM(forward_1, forward_2, alpha_value, voltage(forward_1, alpha_value))


def solve_voltage(normalised, alpha_value):
    """The SCM whose VX/phit is normalised: i_f1 from (8) and (9), found by brentq.

    VX/phit rises with i_f1 from ln(alpha) in weak inversion, relation (11), so a voltage at or
    below that limit has no solution.
    """
    _check_alpha(alpha_value)
    normalised = number("VX/phit", normalised)
    floor = math.log(alpha_value)
    if normalised <= floor:
        raise ACMError(f"VX/phit = {normalised!r} is at or below the weak-inversion limit "
                       f"ln(alpha) = {floor:.6g}, so no level gives it")
    low = math.log(LEVEL_RANGE[0] * alpha_value) + 1e-9
    high = math.log(LEVEL_RANGE[1]) - 1e-9
    function = lambda log_level: voltage(math.exp(log_level), alpha_value) - normalised  # noqa: E731
    if function(low) > 0 or function(high) < 0:
        raise ACMError(f"VX/phit = {normalised:g} needs i_f1 outside {LEVEL_RANGE[0] * alpha_value:g} "
                       f"to {LEVEL_RANGE[1]:g}")
    forward_1 = math.exp(brentq(function, low, high, xtol=1e-14, rtol=1e-14))
    return SCM(forward_1, forward_1 / alpha_value, alpha_value, normalised)


def weak_inversion_voltage(alpha_value):
    """(11): VX/phit tends to ln(alpha) = ln(1 + ratio S2/S1) in weak inversion."""
    _check_alpha(alpha_value)
    return math.log(alpha_value)


def sensitivity(forward_1, alpha_value, phit):
    """(13): (1/I) dI/dVX in 1/V, at fixed sizes, with I proportional to i_f1.

    d(VX/phit)/d(ln i_f1) = i_f1/(2(sqrt(1 + i_f1) - 1)) - (i_f1/alpha)/(2(sqrt(1 + i_f1/alpha) - 1)).
    """
    _check_alpha(alpha_value)
    _positive("phit", phit)
    slope = _log_slope(forward_1) - _log_slope(forward_1 / alpha_value)
    return 1.0 / (phit * slope)


def _log_slope(level):
    """i dF/di = i / (2 (sqrt(1 + i) - 1)) = (sqrt(1 + i) + 1) / 2."""
    level_voltage(level)
    return (math.sqrt(1.0 + level) + 1.0) / 2.0


def _positive(name, value):
    if number(name, value) <= 0:
        raise ACMError(f"{name} must be positive, not {value!r}")


def _check_alpha(alpha_value):
    if number("alpha", alpha_value) <= 1:
        raise ACMError(f"alpha {alpha_value!r} must be above one")
