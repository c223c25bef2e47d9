import math

import numpy as np
import pytest

from nutbias import acm
from nutbias.acm import LEVEL_RANGE, ACMError

PHIT = 0.02585


def hand_f(level):
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


# Hand values

def test_thermal_voltage_at_27_c():
    assert acm.thermal_voltage(27.0) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-12)
    assert acm.thermal_voltage(27.0) == pytest.approx(0.025865, abs=1e-6)
    assert acm.thermal_voltage(-40.0) / acm.thermal_voltage(27.0) == pytest.approx(233.15 / 300.15)


def test_specific_current_is_sheet_times_w_over_l():
    assert acm.specific_current(182.32e-9, 1.0, 20.0) == pytest.approx(9.116e-9, rel=1e-12)
    assert acm.specific_current(182.32e-9, 8.0, 20.0) == pytest.approx(72.928e-9, rel=1e-12)


def test_level_voltage_at_closed_form_points():
    assert acm.level_voltage(3.0) == 0.0
    assert acm.level_voltage(8.0) == pytest.approx(1.0 + math.log(2.0), abs=1e-14)
    assert acm.level_voltage(15.0) == pytest.approx(2.0 + math.log(3.0), abs=1e-14)
    assert acm.level_voltage(0.21) == pytest.approx(-0.9 + math.log(0.1), abs=1e-13)


def test_level_voltage_matches_the_plain_formula():
    for level in (1e-3, 0.5, 4.39, 17.6, 1e4):
        assert acm.level_voltage(level) == pytest.approx(hand_f(level), rel=1e-12)


def test_pinch_off_voltage():
    assert acm.pinch_off_voltage(1.1, 0.9, 2.0) == pytest.approx(0.1, abs=1e-15)
    assert acm.pinch_off_voltage(0.7, 0.9, 2.0) == pytest.approx(-0.1, abs=1e-15)


def test_drain_current_from_levels():
    assert acm.drain_current(1e-9, 8.0, 3.0) == pytest.approx(5e-9, rel=1e-12)
    assert acm.drain_current(1e-9, 3.0, 8.0) == pytest.approx(-5e-9, rel=1e-12)


def test_drain_current_from_terminal_voltages():
    # VP = 0.1 V; the drain at VP gives i_r = 3, the source phit (1 + ln 2) lower gives i_f = 8
    vs = 0.1 - PHIT * (1.0 + math.log(2.0))
    forward, reverse = acm.levels(1.1, vs, 0.1, 0.9, 2.0, PHIT)
    assert forward == pytest.approx(8.0, rel=1e-9)
    assert reverse == pytest.approx(3.0, rel=1e-9)
    assert acm.drain_current(20e-9, forward, reverse) == pytest.approx(100e-9, rel=1e-9)


def test_source_voltage():
    assert acm.source_voltage(0.1, 3.0, PHIT) == pytest.approx(0.1, abs=1e-15)
    assert acm.source_voltage(0.1, 8.0, PHIT) == pytest.approx(0.1 - PHIT * (1 + math.log(2.0)), abs=1e-15)


def test_saturated_device_from_terminal_voltages():
    forward, reverse = acm.levels(0.9, 0.0, 2.0, 0.9, 2.0, PHIT)
    assert forward == pytest.approx(3.0, rel=1e-9)
    assert acm.drain_current(1e-9, forward, reverse) == pytest.approx(3e-9, rel=1e-9)


# Weak inversion

@pytest.mark.parametrize("level", [1e-12, 1e-9, 1e-6])
def test_weak_inversion_limit(level):
    assert acm.level_voltage(level) == pytest.approx(math.log(level / 2.0) - 1.0, abs=level)


def test_common_gate_pair_in_weak_inversion_gives_phit_ln_k():
    # relation (10): equal currents, S3/S4 = K, one gate; n must drop out
    sheet, current, k = 250e-9, 5e-9, 4.0
    vp = acm.pinch_off_voltage(0.8, 0.9, 2.0)
    level_3 = current / acm.specific_current(sheet, 4000.0, 1.0)
    level_4 = current / acm.specific_current(sheet, 1000.0, 1.0)
    vx = acm.source_voltage(vp, level_3, PHIT)
    vy = acm.source_voltage(vp, level_4, PHIT)
    assert level_4 / level_3 == pytest.approx(k)
    assert vx - vy == pytest.approx(PHIT * math.log(k), rel=1e-5)


# Round trips

@pytest.mark.parametrize("level", np.logspace(-12, 4, 33))
def test_inversion_level_inverts_level_voltage(level):
    assert acm.inversion_level(acm.level_voltage(level)) == pytest.approx(level, rel=1e-9)


@pytest.mark.parametrize("normalised", [-30.0, -3.0, 0.0, 1.0 + math.log(2.0), 50.0])
def test_level_voltage_inverts_inversion_level(normalised):
    assert acm.level_voltage(acm.inversion_level(normalised)) == pytest.approx(normalised, abs=1e-9)


@pytest.mark.parametrize("vg", [0.3, 0.9, 1.7])
def test_gate_voltage_inverts_pinch_off_voltage(vg):
    vp = acm.pinch_off_voltage(vg, 0.9, 2.04)
    assert acm.gate_voltage(vp, 0.9, 2.04) == pytest.approx(vg, abs=1e-14)
    assert acm.pinch_off_voltage(acm.gate_voltage(vp, 0.9, 2.04), 0.9, 2.04) == pytest.approx(vp, abs=1e-14)


def test_levels_invert_source_voltage():
    vp = acm.pinch_off_voltage(1.2, 0.9, 1.9)
    vs = acm.source_voltage(vp, 12.0, PHIT)
    vd = acm.source_voltage(vp, 0.05, PHIT)
    forward, reverse = acm.levels(1.2, vs, vd, 0.9, 1.9, PHIT)
    assert (forward, reverse) == (pytest.approx(12.0, rel=1e-9), pytest.approx(0.05, rel=1e-9))


# Limits

def test_levels_at_the_range_ends_pass():
    acm.level_voltage(LEVEL_RANGE[0])
    acm.level_voltage(LEVEL_RANGE[1])
    acm.drain_current(1e-9, LEVEL_RANGE[1], LEVEL_RANGE[0])


@pytest.mark.parametrize("level", [LEVEL_RANGE[0] * (1 - 1e-9), LEVEL_RANGE[1] * (1 + 1e-9), 0.0, -1.0])
def test_level_outside_range_fails(level):
    with pytest.raises(ACMError):
        acm.level_voltage(level)
    with pytest.raises(ACMError):
        acm.drain_current(1e-9, level, 1.0)
    with pytest.raises(ACMError):
        acm.drain_current(1e-9, 1.0, level)


def test_voltage_outside_level_range_fails():
    with pytest.raises(ACMError):
        acm.inversion_level(math.log(LEVEL_RANGE[0] / 2.0) - 1.0 - 1e-6)
    with pytest.raises(ACMError):
        acm.inversion_level(hand_f(LEVEL_RANGE[1]) + 1e-6)


@pytest.mark.parametrize("sheet, w, l", [(0.0, 1.0, 20.0), (-1e-7, 1.0, 20.0), (1e-7, 0.0, 20.0),
                                         (1e-7, -1.0, 20.0), (1e-7, 1.0, 0.0), (1e-7, 1.0, -20.0)])
def test_non_positive_sheet_current_w_or_l_fails(sheet, w, l):
    with pytest.raises(ACMError):
        acm.specific_current(sheet, w, l)


@pytest.mark.parametrize("n", [0.0, -2.0])
def test_non_positive_slope_factor_fails(n):
    with pytest.raises(ACMError):
        acm.pinch_off_voltage(1.1, 0.9, n)
    with pytest.raises(ACMError):
        acm.gate_voltage(0.1, 0.9, n)
    with pytest.raises(ACMError):
        acm.levels(1.1, 0.0, 0.1, 0.9, n, PHIT)


def test_non_positive_specific_current_fails():
    for specific in (0.0, -1e-9):
        with pytest.raises(ACMError):
            acm.drain_current(specific, 8.0, 3.0)


@pytest.mark.parametrize("phit", [0.0, -PHIT])
def test_non_positive_phit_fails_in_levels(phit):
    with pytest.raises(ACMError):
        acm.levels(1.1, 0.0, 0.1, 0.9, 2.0, phit)


@pytest.mark.parametrize("phit", [0.0, -PHIT])
def test_non_positive_phit_fails_in_source_voltage(phit):
    with pytest.raises(ACMError):
        acm.source_voltage(0.1, 8.0, phit)


def test_temperature_at_absolute_zero_fails():
    acm.thermal_voltage(-273.14)
    for temp_c in (-273.15, -300.0):
        with pytest.raises(ACMError):
            acm.thermal_voltage(temp_c)


# Garbled input

NAN = float("nan")


@pytest.mark.parametrize("call", [
    pytest.param(lambda: acm.thermal_voltage("27"), id="thermal_voltage-str"),
    pytest.param(lambda: acm.thermal_voltage(NAN), id="thermal_voltage-nan"),
    pytest.param(lambda: acm.specific_current("1e-7", 1.0, 20.0), id="specific_current-str"),
    pytest.param(lambda: acm.specific_current(1e-7, NAN, 20.0), id="specific_current-nan"),
    pytest.param(lambda: acm.level_voltage("3"), id="level_voltage-str"),
    pytest.param(lambda: acm.level_voltage(NAN), id="level_voltage-nan"),
    pytest.param(lambda: acm.inversion_level("0"), id="inversion_level-str"),
    pytest.param(lambda: acm.inversion_level(NAN), id="inversion_level-nan"),
    pytest.param(lambda: acm.pinch_off_voltage("1.1", 0.9, 2.0), id="pinch_off_voltage-str"),
    pytest.param(lambda: acm.pinch_off_voltage(1.1, 0.9, "2"), id="pinch_off_voltage-str-n"),
    pytest.param(lambda: acm.pinch_off_voltage(NAN, 0.9, 2.0), id="pinch_off_voltage-nan"),
    pytest.param(lambda: acm.pinch_off_voltage(1.1, NAN, 2.0),
                 id="pinch_off_voltage-nan-vt0"),
    pytest.param(lambda: acm.pinch_off_voltage(1.1, 0.9, NAN), id="pinch_off_voltage-nan-n"),
    pytest.param(lambda: acm.gate_voltage(NAN, 0.9, 2.0), id="gate_voltage-nan"),
    pytest.param(lambda: acm.levels(1.1, NAN, 0.1, 0.9, 2.0, PHIT), id="levels-nan"),
    pytest.param(lambda: acm.levels(1.1, "0", 0.1, 0.9, 2.0, PHIT), id="levels-str"),
    pytest.param(lambda: acm.drain_current("1e-9", 8.0, 3.0), id="drain_current-str"),
    pytest.param(lambda: acm.drain_current(NAN, 8.0, 3.0), id="drain_current-nan"),
    pytest.param(lambda: acm.drain_current(1e-9, NAN, 3.0), id="drain_current-nan-level"),
    pytest.param(lambda: acm.source_voltage(NAN, 8.0, PHIT), id="source_voltage-nan"),
    pytest.param(lambda: acm.source_voltage(0.1, "8", PHIT), id="source_voltage-str"),
])
def test_garbled_input_fails(call):
    with pytest.raises(ACMError):
        call()


# Arrays of levels, as the loop's search reads them

def test_arrays_of_levels_are_the_single_ones():
    levels = np.array([1e-9, 3e-3, 0.5, 7.0, 3e3])
    heads = acm.level_voltages(levels)
    assert heads.tolist() == [acm.level_voltage(float(level)) for level in levels]
    assert acm.inversion_levels(heads).tolist() == [acm.inversion_level(float(head)) for head in heads]
    grid = np.stack([heads, heads + 0.2])
    assert acm.inversion_levels(grid).shape == (2, 5)


@pytest.mark.parametrize("call", [
    pytest.param(lambda: acm.level_voltages(np.array([0.5, LEVEL_RANGE[1] * 1.001])), id="level-past-the-top"),
    pytest.param(lambda: acm.level_voltages(np.array([0.0, 0.5])), id="level-zero"),
    pytest.param(lambda: acm.level_voltages(np.array([0.5, NAN])), id="level-nan"),
    pytest.param(lambda: acm.inversion_levels(np.array([0.0, NAN])), id="head-nan"),
    pytest.param(lambda: acm.inversion_levels(np.array([0.0, 1e6])), id="head-past-the-top"),
])
def test_arrays_outside_the_range_fail(call):
    with pytest.raises(ACMError):
        call()
