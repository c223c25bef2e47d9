"""Mismatch of the output current: Pelgrom's sigma, the loop sensitivities against hand calculations,
the total and the largest contributors."""

import math
from pathlib import Path

import pytest

from nutbias import mismatch
from nutbias.acm import thermal_voltage
from nutbias.design import load
from nutbias.loop import solve
from nutbias.mismatch import MismatchError, Term
from nutbias.params import read

ROOT = Path(__file__).resolve().parent.parent
N_PFET = 1.9261


@pytest.fixture(scope="module")
def design():
    return load(ROOT / "design" / "sbcs_symmetric.toml")


@pytest.fixture(scope="module")
def table():
    return read(ROOT / "tests" / "cases" / "params_tt.csv")


@pytest.fixture(scope="module")
def room(design, table):
    return mismatch.analyse(design, table, 27.0)


def device(design, name):
    return next(one for one in design.devices if one.name == name)


def test_sigma_of_a_stack_is_that_of_its_whole_area(design):
    # MN1: twelve 1/20 segments, 8.2 mV um / sqrt(1 x 240 um2); MPO: two 8/40 units of the pfet
    assert mismatch.sigma_vt(device(design, "MN1")) == pytest.approx(8.2e-3 / math.sqrt(240.0), rel=1e-12)
    assert mismatch.sigma_vt(device(design, "MPO")) == pytest.approx(12e-3 / math.sqrt(640.0), rel=1e-12)
    assert mismatch.sigma_vt(device(design, "MN1")) * 1e3 == pytest.approx(0.529, abs=5e-4)


def test_output_mirror_by_hand(design, table, room):
    # MPO sets only the output: d ln I / dVT = -1/(n phit) times d ln i / dF = 2/(1 + sqrt(1 + i))
    solution = solve(design, table)
    level = solution.forward["MPO"]
    hand = -2.0 / (N_PFET * solution.phit * (1.0 + math.sqrt(1.0 + level)))
    term = next(term for term in room.terms if term.device == "MPO")
    assert term.sensitivity == pytest.approx(hand, rel=1e-5)
    # and 11 % under the weak-inversion -1/(n phit) at i = 0.56
    assert level == pytest.approx(0.564, abs=0.001)
    assert term.sensitivity * N_PFET * solution.phit == pytest.approx(-0.889, abs=0.001)


def test_mirror_into_mn4_by_hand(design, table, room):
    # MP2's shift moves I4 by u = d ln I4 / dVT at a fixed core current. That lifts VY through MN7
    # (i_f7 rises by I4 u / I_S7) and the VX - VY asked by MN4 by phit (1 + sqrt(1 + i4)) / 2 u.
    # The loop answers with the slope of VX - VY against ln I, phit times the two SCMs' (13) slopes.
    solution = solve(design, table)
    phit, forward, reverse, currents = solution.phit, solution.forward, solution.reverse, solution.currents
    u = -2.0 / (N_PFET * phit * (1.0 + math.sqrt(1.0 + forward["MP2"])))
    lift_y = phit / (2.0 * (math.sqrt(1.0 + forward["MN7"]) - 1.0)) * currents["MN4"] / solution.specific["MN7"] * u
    lift_pair = phit * (1.0 + math.sqrt(1.0 + forward["MN4"])) / 2.0 * u

    def slope(triode):
        return (math.sqrt(1.0 + forward[triode]) - math.sqrt(1.0 + reverse[triode])) / 2.0

    hand = (lift_y + lift_pair) / (phit * (slope("MN1") - slope("MN7")))
    term = next(term for term in room.terms if term.device == "MP2")
    assert term.sensitivity == pytest.approx(hand, rel=1e-4)
    assert term.sensitivity == pytest.approx(-25.5, abs=0.05)


def test_cold_sensitivities_grow_as_one_over_phit(design, table, room):
    cold = mismatch.analyse(design, table, -40.0)
    ratio = thermal_voltage(27.0) / thermal_voltage(-40.0)
    for warm, chill in zip(room.terms, cold.terms):
        assert chill.sensitivity == pytest.approx(warm.sensitivity * ratio, rel=1e-4)
    assert cold.total == pytest.approx(room.total * ratio, rel=1e-4)


def test_total_is_the_root_sum_of_squares(room):
    assert len(room.terms) == 11
    assert room.total == pytest.approx(math.sqrt(sum(term.contribution ** 2 for term in room.terms)), rel=1e-12)
    for term in room.terms:
        assert term.contribution == pytest.approx(abs(term.sensitivity) * term.sigma_vt, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributors_in_both_orders(order):
    terms = [Term(name, name, 1e-3, 1.0, value) for name, value in
             (("MA", 0.010), ("MB", 0.030), ("MC", 0.020), ("MD", 0.0301))][::order]
    assert [term.device for term in mismatch.largest(terms, 3)] == ["MD", "MB", "MC"]
    assert [term.device for term in mismatch.largest(terms, 1)] == ["MD"]


def test_device_without_a_pelgrom_coefficient_fails(design):
    with pytest.raises(MismatchError, match="MS5: no Pelgrom coefficient for sky130_fd_pr__nfet_05v0_nvt"):
        mismatch.sigma_vt(device(design, "MS5"))


@pytest.mark.parametrize("step", [0.0, -1e-4])
def test_step_must_be_positive(design, table, step):
    with pytest.raises(MismatchError, match="must be positive"):
        mismatch.sensitivity(design, table, "MN3", 27.0, step)
