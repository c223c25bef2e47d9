import math
from pathlib import Path

import pytest

from nutbias import landing
from nutbias.landing import BAND, Candidate, Landing, factors, following, scale, shapes, symmetric_shape
from nutbias.topology import SizingError

ROOT = Path(__file__).resolve().parents[1]
STEPS = [(3, 1), (2, 1), (1, 1), (1, 2), (1, 3), (1, 4)]
START = STEPS.index((1, 1))


def stub(power, constant=1e-8):
    """An output that goes as the aspect ratio to power, with a call count."""
    calls = []

    def output(step, width):
        calls.append((step, width))
        units, series = step
        return constant * (units * width / series) ** power

    return output, calls


def landed(steps, index, width, power, constant=1e-8):
    units, series = steps[index]
    return constant * (units * width / series) ** power


# The scale of SCM1

def test_first_plan_three_times_off_lands():
    output, calls = stub(1.3)
    target = 1e-8 / 3
    index, width, value, power, passes = scale(output, target, STEPS, START)
    assert abs(value / target - 1) <= landing.TOLERANCE
    assert value == pytest.approx(landed(STEPS, index, width, 1.3))
    assert BAND[0] <= width <= BAND[1]
    assert power == pytest.approx(1.3, rel=1e-6)
    assert passes == len(set(calls))


def proportional(power, target, width=1.0, passes=8):
    """Widths of a pass that scales the width by the output's error, as if the output were linear in it."""
    widths = [width]
    for _ in range(passes):
        widths.append(widths[-1] * target / (1e-8 * widths[-1] ** power))
    return widths


def test_steep_output_converges_where_a_proportional_pass_diverges():
    target = 1e-8 * 1.5 ** 2.4
    errors = [abs(math.log(1e-8 * width ** 2.4 / target)) for width in proportional(2.4, target)]
    assert errors[-1] > 10 * errors[0]
    output, _ = stub(2.4)
    index, width, value, _, _ = scale(output, target, STEPS, START)
    assert STEPS[index] == (1, 1)
    assert width == pytest.approx(1.5, abs=landing.GRID)
    assert abs(value / target - 1) <= landing.TOLERANCE


@pytest.mark.parametrize("factor, sense", [(5.0, "units"), (0.2, "series")])
def test_scale_moves_the_right_way(factor, sense):
    output, _ = stub(1.2)
    target = 1e-8 * factor
    index, width, value, _, _ = scale(output, target, STEPS, START)
    units, series = STEPS[index]
    assert (units > 1) if sense == "units" else (series > 1)
    assert abs(value / target - 1) <= landing.TOLERANCE
    # the fewest segments that hold the width in the band
    assert (units, series) == ((2, 1) if sense == "units" else (1, 4))


def test_request_below_the_band_fails():
    output, _ = stub(1.2)
    shortest = landed(STEPS, len(STEPS) - 1, BAND[0], 1.2)
    with pytest.raises(SizingError, match=r"W = 0\.\d+ um with 4 times its stacks in series, the longest .* below "
                                          r"the band of 1 to 2 um"):
        scale(output, 0.9 * shortest, STEPS, START)
    index, width, value, _, _ = scale(output, 1.02 * shortest, STEPS, START)
    assert STEPS[index] == (1, 4) and abs(value / (1.02 * shortest) - 1) <= landing.TOLERANCE


def test_request_above_the_band_fails():
    output, _ = stub(1.2)
    largest = landed(STEPS, 0, BAND[1], 1.2)
    with pytest.raises(SizingError, match="with 3 times its units, above the band"):
        scale(output, 1.1 * largest, STEPS, START)


def test_output_that_falls_with_the_width_fails():
    with pytest.raises(SizingError, match="does not rise with SCM1's width"):
        scale(lambda step, width: 1e-8 / width, 2e-8, STEPS, START)


@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan])
def test_output_that_is_not_positive_fails(bad):
    with pytest.raises(SizingError, match="the model gives an output of"):
        scale(lambda step, width: bad, 1e-8, STEPS, START)


def test_factors_stop_at_the_longest_table_stack():
    # MN1 of 2 x 3 and MN2 of 1 x 5: a stack table of 20 holds four times five in series, not five
    found = factors((2, 3, 1, 5), 20)
    assert found[-1] == (1, 4)
    assert (1, 5) not in found and found[-2] == (1, 3)
    assert factors((2, 3, 1, 5), 19)[-1] == (1, 3)
    assert found[0][1] == 1 and found[0][0] * 6 <= landing.MAX_SEGMENTS < (found[0][0] + 1) * 6


# The free ratio

def test_shapes_hold_each_ratio_once_with_the_fewest_segments():
    found = shapes()
    ratios = [shape[4] for shape in found]
    assert ratios == sorted(ratios) and len(set(round(r, 9) for r in ratios)) == len(ratios)
    assert symmetric_shape(3.0)[:4] == (1, 1, 1, 1)
    assert symmetric_shape(4.0)[4] == pytest.approx(1.5)
    assert symmetric_shape(5.0)[:4] == (1, 1, 2, 1)


def candidates(keys):
    return [Candidate(key, (1, 1, 1, 1), {}, (0,)) for key in keys]


def landing_at(level):
    return Landing(None, 1e-8, _Solution(level), 1.0)


class _Solution:
    def __init__(self, level):
        self.forward = {"MN1": level}


@pytest.mark.parametrize("order", [1, -1])
def test_following_goes_between_the_bracketing_landings(order):
    keys = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0][::order]
    found = candidates(keys)
    low, high = keys.index(2.0), keys.index(5.0)
    # running level twice the plan's: the asked 7 lies at plan level 3.5, between 2 and 5
    tried = {low: landing_at(4.0), high: landing_at(10.0)}
    chosen = following(found, tried, 7.0)
    assert found[chosen].key in (3.0, 4.0)
    assert abs(math.log(found[chosen].key) - math.log(3.5)) <= abs(math.log(3.5 / 4.0)) + 1e-12


def test_following_corrects_a_single_landing():
    found = candidates([1.0, 2.0, 4.0, 8.0])
    # the landed candidate at plan level 8 runs at 16, so the asked 4 wants plan level 2
    assert following(found, {3: landing_at(16.0)}, 4.0) == 1


def test_following_skips_refused_and_stops_when_nothing_is_left():
    found = candidates([1.0, 2.0, 3.0])
    assert following(found, {1: None}, 3.0) == 2
    assert following(found, {0: landing_at(2.0), 1: landing_at(4.0), 2: None}, 3.0) is None


# Tables

@pytest.mark.parametrize("what, words", [("params", "No such file"), ("levels", "No such file"),
                                         ("drain", "No such file"), ("stack", "No such file")])
def test_missing_table_fails(what, words, tmp_path):
    paths = {"params": ROOT / "data/g5v0d10v5.csv", "levels": ROOT / "data/g5v0d10v5_levels.csv",
             "shares": ROOT / "data/g5v0d10v5_stack_current.csv", "drain": ROOT / "data/g5v0d10v5_drain.csv",
             "stack": ROOT / "data/g5v0d10v5_stack.csv"}
    paths[what] = tmp_path / "none.csv"
    with pytest.raises(SizingError, match=f"can't read its tables: .*{words}"):
        landing.Model.read(str, paths["params"], "tt", 27.0, paths["levels"], paths["shares"], paths["drain"],
                           paths["stack"])


def test_garbled_level_table_fails(tmp_path):
    garbled = tmp_path / "levels.csv"
    garbled.write_text("model,corner\nnot,a table\n")
    with pytest.raises(SizingError, match="can't read its tables"):
        landing.Model.read(str, ROOT / "data/g5v0d10v5.csv", "tt", 27.0, garbled,
                           ROOT / "data/g5v0d10v5_stack_current.csv", ROOT / "data/g5v0d10v5_drain.csv",
                           ROOT / "data/g5v0d10v5_stack.csv")


# The landed running point by hand

def test_landed_running_point_by_hand():
    # The committed simple cell, landed at tt and 27 C: MN2 carries the core current I = I_S2 i_f2 with
    # I_S2 = I_SH W/L of its read row times its units over its series, MN1 carries 2I = I_S1 (i_f1 - i_r1),
    # and the output is two mirror units of I times the drain terms, a few percent
    import tomllib
    from nutbias import design, params, supply
    path = ROOT / "tests/cases/size_simple_k4.toml"
    landed = tomllib.loads(path.read_text())["landing"]
    cell = design.load(path)
    table = params.read(ROOT / "data/g5v0d10v5.csv", "tt", 27.0, levels=ROOT / "data/g5v0d10v5_levels.csv",
                        shares=ROOT / "data/g5v0d10v5_stack_current.csv")
    output, solution = supply.output_at(cell, table, 27.0, supply.drain_rows("tt", 27.0), supply.stack_rows("tt", 27.0),
                                        3.3)
    assert output == pytest.approx(landed["predicted_output"], rel=1e-5)
    assert abs(output / 10e-9 - 1) <= landing.TOLERANCE
    devices = {device.name: device for device in cell.devices}
    one, two = devices["MN1"], devices["MN2"]
    assert one.segment.w == landed["scm1_width"]
    # MN2 takes MP3's copy of the core current, which the drain terms move by a few percent
    core = solution.forward["MN2"] * solution.specific["MN2"]
    assert core == pytest.approx(solution.currents["MN2"], rel=1e-6)
    assert core == pytest.approx(solution.core, rel=0.03)
    assert 4.5e-9 < core < 5.5e-9
    drive = solution.specific["MN1"] * (solution.forward["MN1"] - solution.reverse["MN1"])
    assert drive == pytest.approx(solution.core + core, rel=1e-4)
    ratio = (one.units / one.series) / (two.units / two.series)
    assert solution.specific["MN1"] / solution.specific["MN2"] == pytest.approx(ratio, rel=0.05)
    assert 1.0 < output / (2 * solution.core) < 1.1


# The convergence test and the held range

def result_at(output):
    return landing.Result(Landing(None, output, None, 1.0), 10e-9, None, 0, 0.0)


@pytest.mark.parametrize("output, passes", [(10.19e-9, True), (10.21e-9, False), (9.81e-9, True),
                                            (9.79e-9, False), (math.nan, False)])
def test_landing_check_at_two_percent(output, passes):
    if passes:
        landing.check(result_at(output))
    else:
        with pytest.raises(SizingError, match="the landing missed"):
            landing.check(result_at(output))


@pytest.mark.parametrize("topology, level, warns", [("symmetric", 5.49, True), ("symmetric", 5.51, False),
                                                    ("simple", 2.99, True), ("simple", 3.01, False)])
def test_held_warning_just_either_side(topology, level, warns):
    text = landing.held_warning(topology, level)
    assert (text is not None) is warns
    if warns:
        assert text.startswith(f"warning: the landing puts MN1 at i_f1 = {level:.3g}")


def test_scale_stops_after_its_passes(monkeypatch):
    monkeypatch.setattr(landing, "MOST_PASSES", 2)
    output, _ = stub(1.2)
    with pytest.raises(SizingError, match="did not bracket .* within 2 passes"):
        scale(output, 1e-8 * 1.9 ** 1.2, STEPS, START)
