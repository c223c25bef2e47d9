import doctest
import math
from pathlib import Path

import numpy as np
import pytest

from nutbias import acm, params, scm
from nutbias.acm import LEVEL_RANGE, ACMError

PHIT = 0.02585
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def hand_f(level):
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


def hand_sensitivity(forward_1, alpha_value, phit):
    return 2.0 / (phit * (math.sqrt(1.0 + forward_1) - math.sqrt(1.0 + forward_1 / alpha_value)))


# Hand values

def test_alpha_for_a_current_ratio_of_two():
    assert scm.alpha(1.0, 1.5, 2.0) == 4.0
    assert scm.alpha(1.5, 1.0, 2.0) == pytest.approx(1.0 + 2.0 / 1.5)
    assert scm.alpha(1.0, 1.5, 1.0) == 2.5


def test_levels_satisfy_the_drain_currents():
    # (5) and (6): ID2 = I_S2 i_f2 and ID1 = I_S1 (i_f1 - i_r1) with i_r1 = i_f2
    specific_1, specific_2 = 0.76e-9, 1.14e-9
    alpha_value = scm.alpha(specific_1, specific_2, 2.0)
    pair = scm.solve_current(5e-9, specific_2, alpha_value)
    assert pair.reverse_1 == pair.forward_2
    assert acm.drain_current(specific_2, pair.forward_2, LEVEL_RANGE[0]) == pytest.approx(5e-9, rel=1e-9)
    assert acm.drain_current(specific_1, pair.forward_1, pair.reverse_1) == pytest.approx(10e-9, rel=1e-12)


def test_voltage_at_closed_form_points():
    # F(8) - F(3) = 1 + ln 2, F(15) - F(3) = 2 + ln 3
    assert scm.voltage(8.0, 8.0 / 3.0) == pytest.approx(1.0 + math.log(2.0), abs=1e-13)
    assert scm.voltage(15.0, 5.0) == pytest.approx(2.0 + math.log(3.0), abs=1e-13)


def test_voltage_is_the_source_of_the_saturated_device():
    # (8) puts VP at phit F(i_f1) above ground, (9) puts X phit F(i_f2) below VP
    vp = PHIT * acm.level_voltage(17.6)
    vx = acm.source_voltage(vp, 17.6 / 4.0, PHIT)
    assert vx == pytest.approx(PHIT * scm.voltage(17.6, 4.0), rel=1e-12)
    assert vx > 0


def test_voltage_from_levels():
    # F(8) - F(3) = 1 + ln 2, times the factor; swapped levels give the opposite sign
    assert scm.voltage_from_levels(8.0, 3.0, 1.4) == pytest.approx(1.4 * (1 + math.log(2)), rel=1e-12)
    assert scm.voltage_from_levels(17.55, 17.55 / 4) == pytest.approx(scm.voltage(17.55, 4.0), rel=1e-12)
    assert scm.voltage_from_levels(3.0, 8.0) < 0
    with pytest.raises(ACMError):
        scm.voltage_from_levels(8.0, 3.0, 0.0)


def test_first_sizing():
    sheet = params.read(CASES / "params_tt.csv").segment("n1l20").sheet
    specific_1 = acm.specific_current(sheet, 1.0, 240.0)
    specific_2 = acm.specific_current(sheet, 1.0, 160.0)
    alpha_value = scm.alpha(1.0 / 240.0, 1.0 / 160.0, 2.0)
    pair = scm.solve_current(5e-9, specific_2, alpha_value)

    assert sheet == 182.32e-9
    assert specific_1 == pytest.approx(0.7597e-9, rel=1e-4)
    assert specific_2 == pytest.approx(1.1395e-9, rel=1e-4)
    assert alpha_value == pytest.approx(4.0, rel=1e-12)
    assert pair.forward_2 == pytest.approx(5.0 / 1.1395, rel=1e-4)
    assert pair.forward_1 == pytest.approx(4.0 * 5.0 / 1.1395, rel=1e-4)

    hand = PHIT * (hand_f(4.0 * 5.0 / 1.1395) - hand_f(5.0 / 1.1395))
    assert PHIT * pair.voltage == pytest.approx(hand, rel=1e-9)
    assert PHIT * pair.voltage == pytest.approx(75.1e-3, abs=0.05e-3)
    assert scm.sensitivity(pair.forward_1, alpha_value, PHIT) == pytest.approx(38.95, abs=0.05)


@pytest.mark.parametrize("forward_1, alpha_value, percent_per_mv", [(5.0, 3.0, 9.5), (30.0, 3.0, 3.4),
                                                                    (30.0, 10.0, 2.2), (17.6, 4.0, 3.9)])
def test_sensitivity_of_the_plan(forward_1, alpha_value, percent_per_mv):
    value = scm.sensitivity(forward_1, alpha_value, PHIT)
    assert value == pytest.approx(hand_sensitivity(forward_1, alpha_value, PHIT), rel=1e-12)
    assert round(value / 10.0, 1) == percent_per_mv


def test_sensitivity_against_a_numerical_derivative():
    # (13) from (8) and (9): at fixed sizes I is proportional to i_f1
    alpha_value, vx, step = 4.0, 2.9, 1e-5
    up = scm.solve_voltage(vx + step, alpha_value).forward_1
    down = scm.solve_voltage(vx - step, alpha_value).forward_1
    numerical = math.log(up / down) / (2.0 * step * PHIT)
    forward_1 = scm.solve_voltage(vx, alpha_value).forward_1
    assert scm.sensitivity(forward_1, alpha_value, PHIT) == pytest.approx(numerical, rel=1e-6)


def test_sensitivity_scales_as_one_over_phit():
    assert scm.sensitivity(17.6, 4.0, PHIT / 2.0) == pytest.approx(2.0 * scm.sensitivity(17.6, 4.0, PHIT))


# Weak and strong inversion

@pytest.mark.parametrize("alpha_value", [1.5, 4.0, 10.0])
def test_weak_inversion_voltage_is_ln_alpha(alpha_value):
    assert scm.weak_inversion_voltage(alpha_value) == pytest.approx(math.log(alpha_value), rel=1e-15)
    assert scm.voltage(1e-6 * alpha_value, alpha_value) == pytest.approx(math.log(alpha_value), abs=1e-5)


def test_weak_inversion_voltage_from_sizes():
    # (11) for SCM2 of the first sizing: MN7 1/20, MN8 4.75/20, a ratio of two
    alpha_value = scm.alpha(1.0 / 20.0, 4.75 / 20.0, 2.0)
    assert scm.weak_inversion_voltage(alpha_value) == pytest.approx(math.log(10.5), rel=1e-12)


def test_voltage_rises_from_ln_alpha():
    values = [scm.voltage(level, 4.0) for level in np.logspace(-8, 4, 25)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))
    assert values[0] > math.log(4.0)


def test_sensitivity_grows_without_bound_in_weak_inversion():
    # the current no longer sets VX, so the slope of VX/phit against ln i_f1 tends to (i_f1 - i_f2)/4
    for forward_1 in (1e-3, 1e-6):
        value = scm.sensitivity(forward_1, 4.0, PHIT)
        assert value * PHIT * (forward_1 - forward_1 / 4.0) / 4.0 == pytest.approx(1.0, rel=forward_1)
    assert scm.sensitivity(1e-6, 4.0, PHIT) > 1e7


def test_sensitivity_falls_as_one_over_root_level_in_strong_inversion():
    for forward_1 in (1e3, 1e4):
        limit = 2.0 / (PHIT * math.sqrt(forward_1) * (1.0 - 1.0 / math.sqrt(4.0)))
        assert scm.sensitivity(forward_1, 4.0, PHIT) == pytest.approx(limit, rel=2.0 / math.sqrt(forward_1))


# Round trips

@pytest.mark.parametrize("current", [1e-12, 1e-10, 5e-9, 1e-7, 1e-5])
@pytest.mark.parametrize("alpha_value", [1.01, 4.0, 10.0])
def test_solve_voltage_inverts_solve_current(current, alpha_value):
    pair = scm.solve_current(current, 1.14e-9, alpha_value)
    again = scm.solve_voltage(pair.voltage, alpha_value)
    assert again.forward_1 == pytest.approx(pair.forward_1, rel=1e-6)
    assert again.forward_2 == pytest.approx(pair.forward_2, rel=1e-6)
    assert again.reverse_1 == again.forward_2


@pytest.mark.parametrize("normalised", [1.3863, 1.5, 2.9, 10.0, 100.0])
def test_solve_current_inverts_solve_voltage(normalised):
    pair = scm.solve_voltage(normalised, 4.0)
    again = scm.solve_current(pair.forward_2 * 1e-9, 1e-9, 4.0)
    assert again.voltage == pytest.approx(normalised, rel=1e-9)


def test_aspect_ratio_2_inverts_alpha():
    assert scm.aspect_ratio_2(1.0 / 240.0, 4.0, 2.0) == pytest.approx(1.0 / 160.0, rel=1e-12)
    assert scm.alpha(0.3, scm.aspect_ratio_2(0.3, 7.0, 2.0), 2.0) == pytest.approx(7.0, rel=1e-12)


# Limits

@pytest.mark.parametrize("alpha_value", [1.0, 1.0 - 1e-9, 0.0, -4.0])
def test_alpha_at_or_below_one_fails(alpha_value):
    for call in (lambda: scm.voltage(10.0, alpha_value),
                 lambda: scm.solve_current(5e-9, 1e-9, alpha_value),
                 lambda: scm.solve_voltage(2.0, alpha_value),
                 lambda: scm.weak_inversion_voltage(alpha_value),
                 lambda: scm.sensitivity(10.0, alpha_value, PHIT),
                 lambda: scm.aspect_ratio_2(1.0, alpha_value, 2.0)):
        with pytest.raises(ACMError):
            call()


def test_alpha_just_above_one_passes():
    alpha_value = 1.0 + 1e-9
    assert scm.voltage(10.0, alpha_value) == pytest.approx(1e-9 * (math.sqrt(11.0) + 1.0) / 2.0, rel=1e-3)
    assert scm.weak_inversion_voltage(alpha_value) == pytest.approx(1e-9, rel=1e-6)
    assert scm.sensitivity(10.0, alpha_value, PHIT) > 0


@pytest.mark.parametrize("offset", [0.0, -1e-9, -1.0])
def test_voltage_at_or_below_ln_alpha_fails(offset):
    with pytest.raises(ACMError):
        scm.solve_voltage(math.log(4.0) + offset, 4.0)


def test_voltage_just_above_ln_alpha_passes():
    pair = scm.solve_voltage(math.log(4.0) + 1e-6, 4.0)
    assert pair.forward_1 == pytest.approx(4e-6 / 3.0 * 4.0, rel=1e-3)


def test_levels_outside_range_fail():
    with pytest.raises(ACMError):
        scm.voltage(LEVEL_RANGE[1] * 1.001, 4.0)
    with pytest.raises(ACMError):
        scm.voltage(LEVEL_RANGE[0] * 3.999, 4.0)
    with pytest.raises(ACMError):
        scm.solve_current(1e-3, 1e-9, 4.0)
    with pytest.raises(ACMError):
        scm.solve_voltage(scm.voltage(LEVEL_RANGE[1], 4.0) + 1e-6, 4.0)
    with pytest.raises(ACMError):
        scm.sensitivity(LEVEL_RANGE[1] * 1.001, 4.0, PHIT)


@pytest.mark.parametrize("s1, s2, ratio", [(0.0, 1.0, 2.0), (-1.0, 1.0, 2.0), (1.0, 0.0, 2.0),
                                           (1.0, -1.0, 2.0), (1.0, 1.0, 0.0), (1.0, 1.0, -2.0)])
def test_non_positive_sizes_or_ratio_fail(s1, s2, ratio):
    with pytest.raises(ACMError):
        scm.alpha(s1, s2, ratio)


@pytest.mark.parametrize("s1, ratio", [(0.0, 2.0), (-1.0, 2.0), (1.0, 0.0), (1.0, -2.0)])
def test_aspect_ratio_2_non_positive_fails(s1, ratio):
    with pytest.raises(ACMError):
        scm.aspect_ratio_2(s1, 4.0, ratio)


@pytest.mark.parametrize("current, specific", [(0.0, 1e-9), (-5e-9, 1e-9), (5e-9, 0.0), (5e-9, -1e-9)])
def test_non_positive_current_fails(current, specific):
    with pytest.raises(ACMError):
        scm.solve_current(current, specific, 4.0)


@pytest.mark.parametrize("phit", [0.0, -PHIT])
def test_non_positive_phit_fails(phit):
    with pytest.raises(ACMError):
        scm.sensitivity(17.6, 4.0, phit)


# Garbled input

NAN = float("nan")


@pytest.mark.parametrize("call", [
    pytest.param(lambda: scm.alpha("1", 1.5, 2.0), id="alpha-str"),
    pytest.param(lambda: scm.alpha(1.0, NAN, 2.0), id="alpha-nan"),
    pytest.param(lambda: scm.aspect_ratio_2("1", 4.0, 2.0), id="aspect_ratio_2-str"),
    pytest.param(lambda: scm.aspect_ratio_2(1.0, NAN, 2.0), id="aspect_ratio_2-nan"),
    pytest.param(lambda: scm.voltage("10", 4.0), id="voltage-str"),
    pytest.param(lambda: scm.voltage(NAN, 4.0), id="voltage-nan"),
    pytest.param(lambda: scm.solve_current("5e-9", 1e-9, 4.0), id="solve_current-str"),
    pytest.param(lambda: scm.solve_current(NAN, 1e-9, 4.0), id="solve_current-nan"),
    pytest.param(lambda: scm.solve_voltage("2.9", 4.0), id="solve_voltage-str"),
    pytest.param(lambda: scm.solve_voltage(NAN, 4.0), id="solve_voltage-nan"),
    pytest.param(lambda: scm.weak_inversion_voltage("4"), id="weak_inversion_voltage-str"),
    pytest.param(lambda: scm.sensitivity(17.6, 4.0, "0.026"), id="sensitivity-str"),
    pytest.param(lambda: scm.sensitivity(17.6, 4.0, NAN), id="sensitivity-nan"),
    pytest.param(lambda: scm.sensitivity(NAN, 4.0, PHIT), id="sensitivity-nan-level"),
])
def test_garbled_input_fails(call):
    with pytest.raises(ACMError):
        call()


def test_sessions_of_the_acm_notes():
    result = doctest.testfile(str(ROOT / "doc" / "acm.rst"), module_relative=False)
    assert result.attempted >= 10
    assert result.failed == 0
