"""Budget of one sizing: supply current, VDDmin, node charge times and their limit, area, and bad inputs."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from nutbias import budget
from nutbias.acm import level_voltage
from nutbias.budget import BudgetError, Charge
from nutbias.design import load
from nutbias.loop import solve
from nutbias.params import read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "params_tt.csv"
LIMIT = 0.4e-3


@pytest.fixture(scope="module")
def design():
    return load(ROOT / "design" / "sbcs_symmetric.toml")


@pytest.fixture(scope="module")
def table():
    return read(TABLE)


@pytest.fixture(scope="module")
def result(design, table):
    return budget.budget(design, table, check=False)


def with_target(design, **target):
    return replace(design, data={**design.data, "target": {**design.data["target"], **target}})


def test_supply_is_the_branches_and_the_startup_allowance(result):
    assert result.startup == 5e-9 and not result.startup_given
    core = result.core
    assert set(result.branches) == {"MP1", "MP2", "MP3", "MP4", "MPO"}
    # four unity branches and the output of gain two
    assert result.supply == pytest.approx(6 * core + 5e-9, rel=1e-12)
    assert result.output * 1e9 == pytest.approx(17.1506, abs=5e-4)


def test_startup_current_from_the_design_file(design, table):
    solution = budget.budget(with_target(design, startup_current=2e-9), table, check=False)
    assert solution.startup == 2e-9 and solution.startup_given
    assert solution.supply == pytest.approx(6 * solution.core + 2e-9, rel=1e-12)


@pytest.mark.parametrize("value", ["2n", -1e-9, float("inf"), True])
def test_garbled_startup_current_fails(design, table, value):
    with pytest.raises(BudgetError, match="startup_current must be a current"):
        budget.budget(with_target(design, startup_current=value), table, check=False)


def test_vdd_min_by_hand_and_its_highest_stack(design, table):
    # At 27 C the g1 stack is the highest, at -40 C that of MP1 and MN3, so the pick is tried both ways.
    for temp, winner in ((27.0, "MP3, MN2, MN1"), (-40.0, "MP1, MN3")):
        solution = solve(design, table, temp)
        phit = solution.phit
        volts, stacks = budget.vdd_min(solution)
        assert stacks[0].name == winner and volts == stacks[0].voltage
        assert volts == max(stack.voltage for stack in stacks)
        by_name = {stack.name: stack.voltage for stack in stacks}
        assert set(by_name) == {"MP1, MN3", "MP3, MN2, MN1", "MP2, MN4", "MP4, MN8, MN7"}
        mirror = phit * (math.sqrt(1 + solution.forward["MP3"]) + 3)
        g1 = 0.8880 + 2.0441 * phit * level_voltage(solution.forward["MN1"])
        assert by_name["MP3, MN2, MN1"] == pytest.approx(mirror + g1, rel=1e-12)
        vsg = 1.1145 + 1.9261 * phit * level_voltage(solution.forward["MP1"])
        mn3 = phit * (math.sqrt(1 + solution.forward["MN3"]) + 3)
        assert by_name["MP1, MN3"] == pytest.approx(vsg + mn3 + solution.vx, rel=1e-12)
    # 4 phit in weak inversion
    assert budget.saturation_voltage(1e-9, 0.025) == pytest.approx(0.1, rel=1e-6)


def test_charge_time_of_vbp_by_hand(result, design, table):
    # Six pfet stacks of 8 um by 40 um and the start-up copies MS7 (1 um by 20 um) and MS9 (1 um by
    # 80 um) on vbp, 3.45e-11/11.75 nm of oxide, and the nfet capacitor MS12 (8 um by 20 um),
    # 3.45e-11/11.6 nm, discharged by MN3's current
    cold = solve(design, table, -40.0)
    capacitance = (3.45e-11 / 1.175e-8 * (6 * 8 * 40 + 20 + 80) * 1e-12
                   + 3.45e-11 / 1.16e-8 * 8 * 20 * 1e-12)
    vbp = result.charges["vbp"]
    assert vbp.capacitance == pytest.approx(capacitance, rel=1e-12)
    # MS1 (n2l2: n 2.1227, VT0 0.9139 V, I_SH 292.13 nA) with its gate at 2.2 V: VP/phit = 30.16 at
    # -40 C, so sqrt(1 + i) = 28.84 from (4) and i = 831, about 243 uA
    pull = budget.startup_pull(design, table, cold.phit)
    assert pull == pytest.approx(242.5e-6, rel=2e-3)
    assert vbp.current == pytest.approx(cold.core + pull, rel=1e-12)
    assert vbp.time == pytest.approx(capacitance * cold.vsg / (cold.core + pull), rel=1e-12)
    # MN3 alone would take 771.0 us with these gates
    assert capacitance * cold.vsg / cold.core * 1e6 == pytest.approx(771.0, abs=0.05)
    # vbn carries MN3, MN4 and the gates of MS2 and MS15
    vbn = result.charges["vbn"]
    assert vbn.capacitance == pytest.approx(3.45e-11 / 1.16e-8 * (2 * 320 + 1 + 80) * 1e-12, rel=1e-12)
    assert result.charges["x"].time == 0.0 and result.charges["y"].time == 0.0


def test_design_without_startup_is_rejected_on_vbp(design, table):
    # Without MS1 only MN3's current discharges the six pfet gates on vbp
    bare = replace(design, devices=tuple(device for device in design.devices if not device.name.startswith("MS")))
    with pytest.raises(BudgetError, match=r"node vbp takes C dV / I = 678.4 us to charge, over the limit of 400 us"):
        budget.budget(bare, table)


def test_present_design_passes_with_vbn_slowest(result):
    worst = budget.check_charge_times(result.charges)
    assert worst.node == "vbn" and worst.time * 1e6 == pytest.approx(224.8, abs=0.05)


def charges(first, second):
    return {"g1": Charge("g1", 1e-12, 1.0, 1e-9, first), "g2": Charge("g2", 1e-12, 1.0, 1e-9, second)}


@pytest.mark.parametrize("first, second, worst", [(0.2e-3, LIMIT * 0.999, "g2"), (LIMIT * 0.999, 0.2e-3, "g1")])
def test_node_just_under_the_limit_passes(first, second, worst):
    assert budget.check_charge_times(charges(first, second)).node == worst


@pytest.mark.parametrize("first, second, worst", [(0.2e-3, LIMIT * 1.001, "g2"), (LIMIT * 1.001, 0.2e-3, "g1")])
def test_node_just_past_the_limit_fails(first, second, worst):
    with pytest.raises(BudgetError, match=f"node {worst} takes C dV / I = 400.4 us .* limit of 400 us "
                                          r"\(40% of the 1 ms start-up limit\)"):
        budget.check_charge_times(charges(first, second))


def test_no_charge_times_fail():
    with pytest.raises(BudgetError, match="no node charge times"):
        budget.check_charge_times({})


def test_layout_factor_from_the_present_layout(design, result):
    assert budget.gate_area(design) == pytest.approx(3988.0, abs=1e-9)
    assert budget.LAYOUT_FACTOR == pytest.approx(budget.LAYOUT_AREA / budget.gate_area(design), abs=5e-4)
    assert result.area == pytest.approx(39402.2, rel=1e-4)


def test_mismatch_at_both_temperatures(result):
    assert set(result.mismatch) == {-40.0, 27.0}
    assert result.mismatch[-40.0].total > result.mismatch[27.0].total


def test_simple_cell_has_no_scm2_nodes(table):
    simple = budget.budget(load(CASES / "loop_simple.toml"), table, check=False)
    assert set(simple.charges) == {"vbp", "vbn", "g1", "x"}
    assert {stack.name for stack in simple.vdd_min[27.0][1]} == {"MP1, MN3", "MP3, MN2, MN1", "MP2, MN4"}
    assert simple.supply == pytest.approx(5 * simple.core + 5e-9, rel=1e-12)


def test_gate_of_an_unknown_model_fails(design):
    device = replace(design.devices[0], segment=replace(design.devices[0].segment, model="sky130_fd_pr__nfet_01v8"))
    with pytest.raises(BudgetError, match="no oxide thickness for sky130_fd_pr__nfet_01v8"):
        budget.gate_capacitance(device)


def test_command_prints_the_budget_and_fails_past_the_limit(capsys):
    assert budget.main([str(CASES / "budget_no_startup.toml"), str(TABLE)]) == 1
    out, err = capsys.readouterr()
    assert "sigma/mean at -40 C" in out and "node vbp takes" in err
    # the present cell, whose start-up device pulls vbp down, passes
    assert budget.main([str(ROOT / "design" / "sbcs_symmetric.toml"), str(TABLE)]) == 0
    out, err = capsys.readouterr()
    assert "vbn     224.8 us" in out and err == ""


@pytest.mark.parametrize("name", ["acm_garbled.csv", "no_such_table.csv"])
def test_command_with_a_bad_table_fails(capsys, name):
    assert budget.main([str(ROOT / "design" / "sbcs_symmetric.toml"), str(CASES / name)]) == 1
    assert capsys.readouterr().err.startswith("budget: ")
