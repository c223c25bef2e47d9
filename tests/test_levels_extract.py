import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares
from scipy.special import lambertw

from nutbias import acm, extract, sweep
from nutbias.extract import ExtractError, GateFit, SourceFit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PHIT = acm.thermal_voltage(27.0)
NFET, PFET = sweep.NFET, sweep.PFET
SPECIFIC = 10e-9


def acm_current(specific, normalised):
    return specific * extract.forward_level(np.atleast_1d(normalised))


def gate_sweep(n=2.0, vt0=0.9, specific=SPECIFIC):
    vg = np.arange(0.0, 3.5 + 1e-9, 0.005)
    return vg, acm_current(specific, (vg - vt0) / (n * PHIT))


def source_sweeps(n=1.4, vt0=0.9, specific=SPECIFIC, factor=1.4):
    gates = np.arange(0.3, 2.0 + 1e-9, 0.05)
    vs = np.arange(-0.45, 2.0 + 1e-9, 0.002)
    return gates, vs, [acm_current(specific, ((gate - vt0) / n - vs) / (factor * PHIT)) for gate in gates]


def gate_fit(n=2.0, vt0=0.9, specific=SPECIFIC):
    return GateFit(n, vt0, specific, 0.0, 0)


def source_fit(n=1.4, vt0=0.9, specific=SPECIFIC, factor=1.4):
    return SourceFit(n, vt0, specific, factor, 0.0, 0.0, 0.0)


# Level fits on ACM curves of known parameters

@pytest.mark.parametrize("level", [0.03, 0.3, 3.0, 10.0, 30.0, 100.0])
def test_gate_level_recovers_an_acm_curve(level):
    vg, current = gate_sweep()
    found = extract.fit_gate_level(vg, current, level, gate_fit())
    assert (found.n, found.vt0) == pytest.approx((2.0, 0.9), abs=1e-6)
    assert found.i_s == pytest.approx(SPECIFIC, rel=1e-6)
    assert found.worst_error < 1e-6


def test_gate_level_holds_the_threshold_below_ten_and_the_slope_from_ten():
    # a curve of n = 2.2 read with a global n of 2.0: only the band that fits n finds 2.2
    vg, current = gate_sweep(n=2.2)
    low = extract.fit_gate_level(vg, current, 3.0, gate_fit())
    high = extract.fit_gate_level(vg, current, 10.0, gate_fit())
    assert low.n == pytest.approx(2.2, abs=1e-6) and low.vt0 == 0.9
    assert high.n == 2.0 and high.vt0 != pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("level", [0.03, 0.3, 3.0, 10.0, 30.0])
def test_source_level_recovers_acm_curves(level):
    gates, vs, currents = source_sweeps()
    found = extract.read_source_level(gates, vs, currents, level, source_fit())
    assert found.factor == pytest.approx(1.4, abs=1e-6)
    assert found.i_s == pytest.approx(SPECIFIC, rel=1e-6)
    assert found.vg - 1.4 * found.vp == pytest.approx(0.9, abs=1e-6)
    assert found.worst_error < 1e-6
    # the read gate puts the window's centre at VS = 0
    assert acm_current(SPECIFIC, (found.vg - 0.9) / (1.4 * 1.4 * PHIT))[0] == pytest.approx(level * SPECIFIC,
                                                                                          rel=0.01)


def test_source_level_holds_vp_below_ten_and_the_factor_from_ten():
    gates, vs, currents = source_sweeps(factor=1.5)
    low = extract.read_source_level(gates, vs, currents, 0.3, source_fit())
    high = extract.read_source_level(gates, vs, currents, 30.0, source_fit())
    assert low.factor == pytest.approx(1.5, abs=1e-6)
    assert low.vg - 1.4 * low.vp == pytest.approx(0.9, abs=1e-9)
    assert high.factor == 1.4


def test_source_level_reads_between_the_bracketing_gates():
    gates, vs, currents = source_sweeps()
    found = extract.read_source_level(gates, vs, currents, 1.0, source_fit())
    at_zero = [current[np.argmin(np.abs(vs))] for current in currents]
    below = max(index for index, value in enumerate(at_zero) if value <= SPECIFIC)
    assert [curve.vg for curve in found.curves] == pytest.approx([gates[below], gates[below + 1]])
    assert gates[below] < found.vg < gates[below + 1]


@pytest.mark.parametrize("errors", [(0.02, 0.01), (0.01, 0.02)])
def test_source_level_takes_the_worse_curve_in_either_order(monkeypatch, errors):
    gates, vs, currents = source_sweeps()
    original = extract.fit_source_level_curve
    given = iter(errors)

    def rough(*args, **kwargs):
        curve = original(*args, **kwargs)
        curve.worst_error = next(given)
        return curve

    monkeypatch.setattr(extract, "fit_source_level_curve", rough)
    assert extract.read_source_level(gates, vs, currents, 1.0, source_fit()).worst_error == 0.02


# Windows past the sweeps' ends

def test_gate_window_cut_at_the_sweep_top():
    vg, current = gate_sweep()
    # a sweep that stops between the centre and the top of level 100's window serves it cut there
    keep = current < 250 * SPECIFIC
    fit = extract.fit_gate_level(vg[keep], current[keep], 100.0, gate_fit(), what="gate sweep at level 100")
    assert abs(fit.points - int(np.sum(current[keep] >= 100 * SPECIFIC / math.sqrt(10.0)))) <= 1
    # one that stops short of the centre fails
    keep = current < 99 * SPECIFIC
    with pytest.raises(ExtractError, match=r"level 100: the sweep serves .* less than its centre"):
        extract.fit_gate_level(vg[keep], current[keep], 100.0, gate_fit(), what="gate sweep at level 100")


def test_gate_window_below_the_sweep_start_fails():
    vg, current = gate_sweep()
    keep = vg >= 0.75
    with pytest.raises(ExtractError, match="does not cover the window"):
        extract.fit_gate_level(vg[keep], current[keep], 0.03, gate_fit())


def test_source_window_cut_at_the_start_of_the_source_sweep():
    gates, vs, currents = source_sweeps()
    whole = extract.read_source_level(gates, vs, currents, 30.0, source_fit())
    keep = vs >= -0.05
    cut = extract.read_source_level(gates, vs[keep], [current[keep] for current in currents], 30.0, source_fit())
    assert sum(curve.points for curve in cut.curves) < sum(curve.points for curve in whole.curves)
    # a curve whose sweep starts short of the centre fails (the cut itself: test above)
    with pytest.raises(ExtractError, match=r"level 30: the sweep serves .* less than its centre"):
        extract.read_source_level(gates, vs, [current * (1 - 0.999 * (vs < 0)) for current in currents], 30.0,
                                  source_fit())


def test_source_level_past_the_gates_fails():
    gates, vs, currents = source_sweeps()
    with pytest.raises(ExtractError, match="no two gate voltages bracket the centre 3e-07 A of level 30"):
        extract.read_source_level(gates[:18], vs, currents[:18], 30.0, source_fit())
    with pytest.raises(ExtractError, match="no two gate voltages bracket the centre 3e-10 A of level 0.03"):
        extract.read_source_level(gates[8:], vs, currents[8:], 0.03, source_fit())


@pytest.mark.parametrize("change, message", [
    ("vs", "must rise through 0 V"),
    ("nan", "not a number"),
    ("sense", "sense is wrong"),
    ("order", "does not rise with VG"),
    ("count", "gate voltages but"),
])
def test_bad_source_sweeps_fail(change, message):
    gates, vs, currents = source_sweeps()
    if change == "vs":
        vs = vs + 0.5
    elif change == "nan":
        currents[3][10] = np.nan
    elif change == "sense":
        currents[3] = -currents[3]
    elif change == "order":
        currents[5], currents[6] = currents[6], currents[5]
    else:
        currents = currents[:-1]
    with pytest.raises(ExtractError, match=message):
        extract.read_source_level(gates, vs, currents, 1.0, source_fit())


# Bounds of the bench

def test_window_cut_by_the_sweep_just_inside_and_just_past():
    centre = 0.01 * SPECIFIC
    # the floor cuts the foot: at the centre itself the window keeps its upper half decade
    low, high = extract.level_window(centre, (centre, math.inf))
    assert (low, high) == pytest.approx((centre, centre * math.sqrt(10.0)))
    with pytest.raises(ExtractError, match="less than its centre and half a decade"):
        extract.level_window(centre, (1.001 * centre, math.inf))
    # the sweep's end cuts the top of level 100's window just above the centre
    top = 100 * SPECIFIC
    assert extract.level_window(top, (0.0, top))[1] == pytest.approx(top)
    with pytest.raises(ExtractError, match="less than its centre and half a decade"):
        extract.level_window(top, (0.0, 0.999 * top))
    # both ends at once leave less than half a decade
    with pytest.raises(ExtractError, match="less than its centre and half a decade"):
        extract.level_window(top, (top / 3.0, top * 1.0001))


def level_rows(worst, levels=(0.03, 0.1)):
    rows = []
    for level, value in zip(levels, worst):
        rows.append([NFET, "tt", "27", "gate", "n1l20", "1", "20", f"{level:g}", "2.0", "0.9", "1e-8", "2e-7",
                     "1.0000", f"{value:.4f}"])
    return rows


@pytest.mark.parametrize("worst", [(0.0501, 0.01), (0.01, 0.0501)])
def test_level_bound_just_past_in_either_order(worst):
    level = "0.1" if worst[1] > worst[0] else "0.03"
    with pytest.raises(ExtractError, match=rf"the gate fit at level {level} is off by up to 5.01 %"):
        sweep.check_level_bound("n1l20", level_rows(worst))


@pytest.mark.parametrize("levels", [(3.0, 10.0), (10.0, 3.0)])
def test_level_bound_takes_the_row_furthest_past_its_own_bound(levels):
    # 11.99 % at level 10 is inside its 12 %, 5.01 % at level 3 is past its 5 %
    worst = (0.0501, 0.1199) if levels[0] == 3.0 else (0.1199, 0.0501)
    with pytest.raises(ExtractError, match=r"level 3 is off by up to 5.01 % of the current, over the bound of 5 %"):
        sweep.check_level_bound("n1l20", level_rows(worst, levels))
    past = (0.0499, 0.1201) if levels[0] == 3.0 else (0.1201, 0.0499)
    with pytest.raises(ExtractError, match=r"level 10 is off by up to 12.01 % of the current, over the bound of 12 %"):
        sweep.check_level_bound("n1l20", level_rows(past, levels))


def test_level_bound_just_inside():
    sweep.check_level_bound("n1l20", level_rows((0.0499, 0.05)))
    sweep.check_level_bound("n1l20", level_rows((0.0499, 0.12), (3.0, 30.0)))


# Rows left out at the lowest level

def test_lowest_level_row_past_its_bound_is_left_out():
    rows = level_rows((0.0501, 0.0499, 0.0499), (0.003, 0.01, 0.03))
    kept, left = sweep.judge_levels("n1l20", rows)
    assert kept == rows[1:]
    assert len(left) == 1 and sweep.left_key(left[0]) == (NFET, "tt", "27", "gate", "n1l20", "0.003")
    assert "off by up to 5.01 % of the current, over the bound of 5 %" in left[0][-1]
    assert sweep.judge_levels("n1l20", level_rows((0.0499, 0.0499), (0.003, 0.01))) == (
        level_rows((0.0499, 0.0499), (0.003, 0.01)), [])


def test_row_past_its_bound_above_the_lowest_level_stops_the_run():
    with pytest.raises(ExtractError, match="level 0.01 is off by up to 5.01 %"):
        sweep.judge_levels("n1l20", level_rows((0.01, 0.0501), (0.003, 0.01)))


@pytest.mark.parametrize("level", [0.003, 0.01])
def test_row_that_the_reader_refuses_is_left_out_at_the_lowest_level_alone(level):
    rows = level_rows((0.01, 0.01), (0.003, 0.01))
    index = 0 if level == 0.003 else 1
    rows[index][8] = "4.0100"
    if level == 0.003:
        kept, left = sweep.judge_levels("n1l20", rows)
        assert kept == rows[1:] and "n = 4.01 is outside 1 to 4" in left[0][-1]
    else:
        with pytest.raises(ExtractError, match="level 0.01: the reader would refuse it: n = 4.01 is outside"):
            sweep.judge_levels("n1l20", rows)


GEOMETRY = sweep.Geometry("n1l20", NFET, 1.0, 20.0)
POINT = sweep.Point("tt", 27.0, Path("header.spice"))


def test_lowest_level_under_the_leakage_floor_is_left_out():
    tables = sweep.Tables()
    never = lambda: pytest.fail("the fit ran")  # noqa: E731
    # the centre, 0.003 times 10 nA or 30 pA, lies just under a floor of 30.03 pA
    assert sweep.edge_fit(tables, GEOMETRY, POINT, "gate", 0.003, 1e-8, 3.003e-11, never) is None
    assert sweep.left_key(tables.left[0]) == (NFET, "tt", "27", "gate", "n1l20", "0.003")
    assert "lies below 100 times the current at zero gate voltage" in tables.left[0][-1]
    # just above the floor the fit runs, and above the lowest level the floor is the fit's own to judge
    assert sweep.edge_fit(tables, GEOMETRY, POINT, "gate", 0.003, 1e-8, 2.997e-11, lambda: "fit") == "fit"
    assert sweep.edge_fit(tables, GEOMETRY, POINT, "gate", 0.01, 1e-8, 1e-9, lambda: "fit") == "fit"
    assert len(tables.left) == 1


def test_failed_fit_is_left_out_at_the_lowest_level_alone():
    def failing():
        raise ExtractError("source sweep: no two gate voltages bracket the centre")
    tables = sweep.Tables()
    assert sweep.edge_fit(tables, GEOMETRY, POINT, "source", 0.003, 1e-8, 0.0, failing) is None
    assert tables.left[0][-1] == "source sweep: no two gate voltages bracket the centre"
    with pytest.raises(ExtractError, match="bracket"):
        sweep.edge_fit(tables, GEOMETRY, POINT, "source", 0.01, 1e-8, 0.0, failing)


def test_source_gates_on_the_leakage_floor_are_dropped():
    gates, vs, currents = source_sweeps()
    kept_gates, kept = sweep.rising_gates(gates, vs, currents)
    assert list(kept_gates) == list(gates) and kept == currents
    # the first three gates read the same floor at VS = 0, so the third is the last that does not rise
    floor = [np.full_like(vs, 1e-15) for _ in range(3)]
    kept_gates, kept = sweep.rising_gates(np.concatenate([[0.15, 0.2, 0.25], gates]), vs, floor + currents)
    assert list(kept_gates) == [0.25] + list(gates) and kept[0] is floor[2] and kept[1:] == currents


def test_segments_shorter_than_the_grid_get_no_level_rows():
    keys = sweep.expected_keys(subset=False)["levels"]
    segments = {key[4] for key in keys}
    assert "n2l0p5" not in segments and {"n1l20", "n8l20", "p8l5", "n2l2", "n6p3l20"} <= segments
    assert len(keys) == 15 * 51 * 2 * len(sweep.LEVELS)


# Hand fit of a kit sweep, n1l20 at tt and 27 C.
# tests/cases/levels_n1l20_tt27_gate.txt and levels_n1l20_tt27_source.txt are the bench's own sweeps of
# `nutbias extract -j 6` (build/extract/full/spec/extract/tt_temp_27.0/n1l20/sweep), the source sweep cut
# to the gates that bracket levels 0.3 and 30 and to VS up to 0.5 V by
#   python tests/cases/levels_cut.py build/extract/full/spec/extract/tt_temp_27.0/n1l20/sweep tests/cases

def table_row(name, method, level=None, corner="tt", temp="27"):
    if level is None:
        rows, index = sweep._read_rows(ROOT / "data" / "g5v0d10v5.csv", sweep.COLUMNS), None
    else:
        rows = sweep._read_rows(ROOT / "data" / "g5v0d10v5_levels.csv", sweep.LEVEL_COLUMNS)
    for row in rows:
        if (row[1], row[2], row[3], row[4]) == (corner, temp, method, name) and (level is None or row[7] == level):
            return row
    pytest.fail(f"no {method} row of {name} at {corner}, {temp} C, level {level}")


def ln_level(x):
    q = np.real(lambertw(np.exp(x + 1.0)))
    return np.log(q * q + 2 * q)


def kit_sweeps():
    _, gate = extract.read_table(CASES / "levels_n1l20_tt27_gate.txt")
    _, source = extract.read_table(CASES / "levels_n1l20_tt27_source.txt")
    gate = np.column_stack([gate[:, 0], -gate[:, 1]])
    gates = np.unique(np.round(source[:, 2], 6))
    curves = [source[np.abs(source[:, 2] - value) < 1e-6] for value in gates]
    return gate, gates, curves[0][:, 0], [-curve[:, 1] for curve in curves]


def hand_gate(vg, current, centre, n, vt0, hold_slope):
    keep = (current >= centre / math.sqrt(10)) & (current <= centre * math.sqrt(10))
    x, y = vg[keep], np.log(current[keep])
    if hold_slope:
        model = lambda p: p[1] + ln_level((x - p[0]) / (n * PHIT)) - y  # noqa: E731
        start = [vt0, np.log(centre)]
    else:
        model = lambda p: p[1] + ln_level((x - vt0) / (p[0] * PHIT)) - y  # noqa: E731
        start = [n, np.log(centre)]
    return least_squares(model, start, method="lm", xtol=1e-14, ftol=1e-14).x


def hand_source(gates, vs, currents, centre, fit, hold_slope):
    at_zero = [np.interp(0.0, vs, np.log(current)) for current in currents]
    below = max(index for index, value in enumerate(at_zero) if value <= np.log(centre))
    values = []
    for index in (below, below + 1):
        current = currents[index]
        keep = (current >= centre / math.sqrt(10)) & (current <= centre * math.sqrt(10))
        x, y = vs[keep], np.log(current[keep])
        vp = (gates[index] - fit.vt0) / fit.n
        if hold_slope:
            model = lambda p: p[1] + ln_level((p[0] - x) / (fit.factor * PHIT)) - y  # noqa: E731
            vp, log_specific = least_squares(model, [vp, np.log(centre)], method="lm", xtol=1e-14, ftol=1e-14).x
            factor = fit.factor
        else:
            model = lambda p: p[1] + ln_level((vp - x) / (p[0] * PHIT)) - y  # noqa: E731
            factor, log_specific = least_squares(model, [1.4, np.log(centre)], method="lm", xtol=1e-14,
                                                 ftol=1e-14).x
        values.append(np.array([gates[index], vp, log_specific, factor]))
    share = (np.log(centre) - at_zero[below]) / (at_zero[below + 1] - at_zero[below])
    return values[0] + share * (values[1] - values[0])


@pytest.mark.parametrize("level", ["0.3", "30"])
def test_hand_fit_of_a_kit_gate_sweep_agrees_with_the_level_row(level):
    gate, _, _, _ = kit_sweeps()
    row = table_row("n1l20", "gate")
    fit = GateFit(float(row[7]), float(row[8]), float(row[9]), 0.0, 0)
    found = extract.fit_gate_level(gate[:, 0], gate[:, 1], float(level), fit)
    hold_slope = float(level) >= 10
    value, log_specific = hand_gate(gate[:, 0], gate[:, 1], float(level) * fit.i_s, fit.n, fit.vt0, hold_slope)
    assert math.exp(log_specific) == pytest.approx(found.i_s, rel=1e-5)
    assert (found.vt0 if hold_slope else found.n) == pytest.approx(value, abs=1e-5)

    # against the committed row, whose global values were not rounded
    committed = table_row("n1l20", "gate", level)
    assert float(committed[10]) == pytest.approx(found.i_s, rel=1e-3)
    assert float(committed[8]) == pytest.approx(found.n, abs=1e-3)
    assert float(committed[9]) == pytest.approx(found.vt0, abs=1e-3)


@pytest.mark.parametrize("level", ["0.3", "30"])
def test_hand_fit_of_kit_source_sweeps_agrees_with_the_level_row(level):
    _, gates, vs, currents = kit_sweeps()
    row = table_row("n1l20", "source")
    fit = SourceFit(float(row[7]), float(row[8]), float(row[9]), float(row[11]), 0.0, 0.0, 0.0)
    hold_slope = float(level) >= 10
    found = extract.read_source_level(gates, vs, currents, float(level), fit)
    vg, vp, log_specific, factor = hand_source(gates, vs, currents, float(level) * fit.i_s, fit, hold_slope)
    assert (found.vg, found.vp) == pytest.approx((vg, vp), abs=1e-5)
    assert found.i_s == pytest.approx(math.exp(log_specific), rel=1e-5)
    assert found.factor == pytest.approx(factor, abs=1e-5)

    committed = table_row("n1l20", "source", level)
    assert float(committed[10]) == pytest.approx(found.i_s, rel=1e-3)
    assert float(committed[12]) == pytest.approx(found.factor, abs=1e-3)
    assert float(committed[9]) == pytest.approx(found.vg - fit.n * found.vp, abs=1e-3)


def test_kit_levels_differ_from_the_global_row():
    # what the level rows are for: I_S at level 30 and the weak-inversion factor are far from the global fit
    source = table_row("n1l20", "source")
    assert float(table_row("n1l20", "source", "30")[10]) / float(source[9]) < 0.8
    assert float(table_row("n1l20", "source", "0.03")[12]) > float(source[11]) + 0.05


# Decks of the drain table and the stacks

def test_drain_deck_puts_each_stack_in_series_from_drain_to_ground():
    deck = sweep.drain_deck(sweep.Geometry("p8l5", PFET, 8.0, 5.0), "header.spice", [1.0, 1.2])
    lines = deck.splitlines()
    assert "vsense1 d one 0" in lines
    assert f"xone one g 0 0 {PFET} w=8 l=5" in lines
    for series in sweep.SERIES:
        chain = [line.split() for line in lines if line.startswith(f"xs{series}_")]
        assert len(chain) == series
        assert chain[0][1] == f"top{series}" and chain[-1][3] == "0"
        assert all(above[3] == below[1] for above, below in zip(chain, chain[1:]))
        assert all(fields[2] == "g" and fields[4] == "0" for fields in chain)
    assert sum(line.startswith("dc vdrain") for line in lines) == 2 * len(sweep.DRAIN_POINTS)
    assert "wrdata drain1_4.txt i(vsense1) i(vsense2) i(vsense3)" in deck
    assert "gmin=1e-18" in deck


def test_stack_check_deck_is_a_chain_of_one_subcircuit():
    deck = sweep.stack_check_deck(sweep.Geometry("n8l20", NFET, 8.0, 20.0), "header.spice", 0.7, 1.5, (2, 7))
    lines = deck.splitlines()
    assert "vdrain d 0 1.49" in lines and "alter vdrain dc = 1.51" in lines
    assert [line for line in lines if line.startswith("xc2_")] == ["xc2_0 c2_0 g c2_1 segment", "xc2_1 c2_1 g 0 segment"]
    assert len([line for line in lines if line.startswith("xc7_")]) == 7


def printed_stack_check(one=(1.0e-8, 1.0002e-8), two=(5.0e-9, 5.0000551e-9), seven=(1.4e-9, 1.40003e-9)):
    lines = []
    for index in range(2):
        lines += [f"i(vchain1) = {one[index]:.15e}", f"i(vchain2) = {two[index]:.15e}",
                  f"i(vchain7) = {seven[index]:.15e}"]
    return "\n".join(lines) + "\n"


def test_stack_check_output_gives_the_shares():
    shares = sweep.read_stack_check(printed_stack_check(), (2, 7), 1.0)
    one = math.log(1.0002e-8 / 1.0e-8)
    assert shares == pytest.approx([math.log(5.0000551e-9 / 5.0e-9) / one, math.log(1.40003e-9 / 1.4e-9) / one],
                                   rel=1e-6)
    negative = printed_stack_check().replace("= ", "= -")
    assert sweep.read_stack_check(negative, (2, 7), -1.0) == pytest.approx(shares)


@pytest.mark.parametrize("output, message", [
    (printed_stack_check().replace("i(vchain7) = 1.4", "i(vchain7) = x1.4"), "x1.4.* is not a number"),
    ("\n".join(printed_stack_check().splitlines()[:-1]), r"expected two positive currents of i\(vchain7\)"),
    (printed_stack_check(one=(1e-8, 1e-8)), "does not rise with VDS"),
    ("", r"expected two positive currents of i\(vchain1\)"),
])
def test_bad_stack_check_output_fails(output, message):
    with pytest.raises(ExtractError, match=message):
        sweep.read_stack_check(output, (2, 7), 1.0)


def check_row(share, second, figure="drain"):
    return [NFET, "ss", "-40", "n8l20", "2", "0.1", "1.5" if figure == "drain" else "2", figure, share, second]


@pytest.mark.parametrize("second", ["0.5504", "0.5396"])
def test_stack_check_just_inside_passes(second):
    assert sweep.judge_stack_checks([check_row("0.5450", second)]) == []


@pytest.mark.parametrize("rows", [[check_row("0.5450", "0.5506"), check_row("0.5450", "0.5450")],
                                  [check_row("0.5450", "0.5450"), check_row("0.5450", "0.5394")]])
def test_stack_check_just_past_fails_in_either_order(rows):
    problems = sweep.judge_stack_checks(rows)
    assert len(problems) == 1 and "more than 1 % apart" in problems[0]


def test_stack_check_catches_one_over_n():
    assert sweep.judge_stack_checks([check_row("0.5000", "0.5450")])
    assert sweep.judge_stack_checks([]) == ["the bench gave no second simulation of the stacks"]


@pytest.mark.parametrize("rows", [[check_row("1.057", "1.0677", "current"), check_row("1.057", "1.057", "current")],
                                  [check_row("1.057", "1.057", "current"), check_row("1.057", "1.0463", "current")]])
def test_current_check_just_past_fails_in_either_order(rows):
    problems = sweep.judge_stack_checks(rows)
    assert len(problems) == 1 and "current share 1.057" in problems[0]


@pytest.mark.parametrize("second", ["1.0675", "1.0465"])
def test_current_check_just_inside_passes(second):
    assert sweep.judge_stack_checks([check_row("1.057", second, "current")]) == []


def test_current_check_output_gives_the_shares_at_the_middle():
    # one segment 10 and 10.02 nA, two in series 5.2 and 5.21 nA, seven 1.6 and 1.601 nA
    shares = sweep.read_current_check(printed_stack_check((1.0e-8, 1.002e-8), (5.2e-9, 5.21e-9), (1.6e-9, 1.601e-9)),
                                      (2, 7), 1.0)
    one = math.sqrt(1.0e-8 * 1.002e-8)
    assert shares == pytest.approx([2 * math.sqrt(5.2e-9 * 5.21e-9) / one, 7 * math.sqrt(1.6e-9 * 1.601e-9) / one])
    assert shares[0] == pytest.approx(1.04, abs=2e-3) and shares[1] == pytest.approx(1.12, abs=2e-3)


@pytest.mark.parametrize("output, message", [
    (printed_stack_check().replace("i(vchain7) = 1.4", "i(vchain7) = x1.4"), "x1.4.* is not a number"),
    ("\n".join(printed_stack_check().splitlines()[:-1]), r"expected two positive currents of i\(vchain7\)"),
    (printed_stack_check().replace("i(vchain2) = 5", "i(vchain2) = -5"), r"expected two positive currents of i\(vchain2\)"),
    ("", r"expected two positive currents of i\(vchain1\)"),
])
def test_bad_current_check_output_fails(output, message):
    with pytest.raises(ExtractError, match=message):
        sweep.read_current_check(output, (2, 7), 1.0)


def test_current_share_is_read_at_the_drain_point_by_hand():
    vd = np.array([1.99, 2.0, 2.01])
    one, share = extract.current_share(vd, np.array([1e-8, 1.1e-8, 1.2e-8]), np.array([1e-9, 1.43e-9, 2e-9]), 2.0, 7)
    assert one == pytest.approx(1.1e-8) and share == pytest.approx(7 * 1.43 / 11)
    with pytest.raises(ExtractError, match="not inside the sweep"):
        extract.current_share(vd, np.array([1e-8, 1.1e-8, 1.2e-8]), np.array([1e-9, 1.43e-9, 2e-9]), 1.5, 7)
    with pytest.raises(ExtractError, match="not positive"):
        extract.current_share(vd, np.array([1e-8, 1.1e-8, 1.2e-8]), np.array([1e-9, -1.43e-9, 2e-9]), 2.0, 7)


def test_global_source_fit_keeps_its_first_span():
    gates = list(np.arange(0.3, 2.0 + 1e-9, 0.05))
    vs = np.arange(-0.45, 2.0 + 1e-9, 0.002)
    currents = [np.full_like(vs, gate) for gate in gates]
    kept_gates, kept_vs, kept = sweep.global_source_span(gates, vs, currents, NFET)
    assert kept_gates[0] == pytest.approx(0.5) and kept_gates[-1] == pytest.approx(2.0) and len(kept_gates) == 31
    assert kept_vs[0] == pytest.approx(-0.3) and len(kept_vs) == len(vs) - 75
    assert all(len(current) == len(kept_vs) for current in kept)


# Bench output read by collect()

def fake_outputs(folder_root):
    """A complete subset bench output, one folder a corner point, with made-up numbers."""
    keys = sweep.expected_keys(subset=True)
    numbers = {"rows": ["1", "20", "1.4", "0.9", "1e-8", "2e-7", "1.3", "0.9", "0.03"],
               "levels": ["1", "20", "1.4", "0.9", "1e-8", "2e-7", "1.3", "0.03"],
               "drain": ["1", "20", "0.7", "0.5", "0.01"],
               "stack": ["1", "20", "0.5"],
               "current": ["1", "20", "1e-9", "0.9"],
               "checks": ["0.5", "0.5"]}
    folders = {}
    for name, (file_name, columns) in sweep.OUTPUTS.items():
        for key in sorted(keys[name]):
            folder = folder_root / f"{key[1]}_{key[2]}"
            row = [None] * len(columns)
            for index, value in zip(sweep.KEYS[name], key):
                row[index] = value
            fill = iter(numbers[name])
            row = [value if value is not None else next(fill) for value in row]
            folders.setdefault(folder, {}).setdefault(name, []).append(row)
    for folder, tables in folders.items():
        folder.mkdir(parents=True, exist_ok=True)
        for name, rows in tables.items():
            file_name, columns = sweep.OUTPUTS[name]
            (folder / file_name).write_text(sweep._csv(rows, columns))
        (folder / sweep.LEFT_FILE).write_text(sweep._csv([], sweep.LEFT_COLUMNS))
    return sorted(folders)


def test_collect_takes_a_complete_subset_output(tmp_path):
    folders = fake_outputs(tmp_path)
    tables = sweep.collect(folders, subset=True)
    assert len(tables["levels"]) == 4 * 4 * 2 * len(sweep.LEVELS)
    kept = [(level, vds) for level in sweep.DRAIN_LEVELS for vds in sweep.DRAIN_POINTS
            if level in sweep.STACK_LEVELS and vds in sweep.STACK_POINTS or level in sweep.STACK_CHECK["levels"]]
    assert len(tables["stack"]) == 4 * 4 * len(kept) * len(sweep.SERIES)
    assert len(tables["current"]) == 4 * 4 * len(sweep.DRAIN_LEVELS) * len(sweep.SERIES)
    assert len(tables["checks"]) == 4 * 4 * 2 * len(sweep.check_points())


@pytest.mark.parametrize("file_name", ["levels.csv", "drain.csv", "stack.csv", "current.csv", "stack_check.csv"])
@pytest.mark.parametrize("change, message", [
    ("missing file", "missing"),
    ("missing column", "not a table of"),
    ("garbled column", "not a table of"),
    ("missing row", "lacks rows"),
    ("row twice", "stands twice"),
    ("short row", "wrong length"),
    ("garbled value", "is not a number"),
    ("garbled key", "lacks rows"),
])
def test_collect_fails_a_bad_bench_output(tmp_path, file_name, change, message):
    folders = fake_outputs(tmp_path)
    path = folders[0] / file_name
    lines = path.read_text().splitlines()
    if change == "missing file":
        path.unlink()
    else:
        if change == "missing column":
            lines = [",".join(line.split(",")[:-1]) for line in lines]
        elif change == "garbled column":
            lines[0] = lines[0].replace("segment", "segmnet")
        elif change == "missing row":
            del lines[3]
        elif change == "row twice":
            lines.append(lines[3])
        elif change == "short row":
            lines[3] = ",".join(lines[3].split(",")[:-1])
        elif change == "garbled value":
            fields = lines[3].split(",")
            fields[-1] = "0.5.1"
            lines[3] = ",".join(fields)
        else:
            lines[3] = lines[3].replace(",1.5,", ",1.55,") if ",1.5," in lines[3] else lines[3].replace(",0.5,",
                                                                                                          ",0.55,", 1)
            lines[3] = lines[3].replace(",n8l20,", ",n8l21,").replace(",n2l2,", ",n2l3,")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractError, match=message):
        sweep.collect(folders, subset=True)


def left_out(folder, name, index):
    """Moves row index of a bench output table to the folder's rows left out."""
    file_name, columns = sweep.OUTPUTS[name]
    lines = (folder / file_name).read_text().splitlines()
    row = lines.pop(index).split(",")
    (folder / file_name).write_text("\n".join(lines) + "\n")
    left = sweep.left_row(name, row, "the share must be positive (printed 0)")
    (folder / sweep.LEFT_FILE).write_text(sweep._csv([left], sweep.LEFT_COLUMNS))
    return row, left


@pytest.mark.parametrize("name", ["stack", "levels"])
def test_collect_takes_a_row_left_out_as_given(tmp_path, name):
    folders = fake_outputs(tmp_path)
    row, left = left_out(folders[0], name, 5)
    tables = sweep.collect(folders, subset=True)
    assert tables["left"] == [left]
    assert sweep.left_key(left) == tuple(row[index] for index in sweep.KEYS[name])
    assert sweep.stand_in(left)[sweep.SEGMENT_COLUMN[name]] == row[sweep.SEGMENT_COLUMN[name]]


def test_collect_fails_a_row_both_given_and_left_out(tmp_path):
    folders = fake_outputs(tmp_path)
    row, left = left_out(folders[0], "stack", 5)
    with open(folders[0] / "stack.csv", "a") as handle:
        handle.write(",".join(row) + "\n")
    with pytest.raises(ExtractError, match="stands twice"):
        sweep.collect(folders, subset=True)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("table,model\n", "not a table of"),
    (",".join(sweep.LEFT_COLUMNS) + "\nstack,m,tt,27,,s,2,0.01,1.5\n", "not a levels or stack row"),
    (",".join(sweep.LEFT_COLUMNS) + "\ndrain,m,tt,27,,s,,0.01,1.5,why\n", "not a levels or stack row"),
    (",".join(sweep.LEFT_COLUMNS) + "\nstack,m,tt,27,,s,2,0.01,1.5,\n", "not a levels or stack row"),
], ids=["missing", "header", "short row", "other table", "no reason"])
def test_collect_fails_a_bad_file_of_rows_left_out(tmp_path, text, message):
    folders = fake_outputs(tmp_path)
    path = folders[0] / sweep.LEFT_FILE
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(ExtractError, match=message):
        sweep.collect(folders, subset=True)


def test_written_table_names_its_rows_left_out_and_the_check_compares_them(tmp_path):
    folders = fake_outputs(tmp_path)
    row, left = left_out(folders[0], "stack", 5)
    tables = sweep.collect(folders, subset=True)
    paths = {"stack": tmp_path / "stack.csv"}
    sweep.write(tables, "nutbias extract", paths)
    lines = paths["stack"].read_text().splitlines()
    assert lines[1] == f"# left out: {sweep.describe_left(left)}"
    assert "the stack row of" in lines[1] and "the share must be positive (printed 0)" in lines[1]
    assert sweep.compare(tables, paths) == []
    # a table that still holds the row differs from a run that leaves it out
    paths["stack"].write_text("\n".join(lines + [",".join(row)]) + "\n")
    problems = sweep.compare(tables, paths)
    assert len(problems) == 1 and "left out here, the table holds it" in problems[0]


def test_collect_of_the_full_run_needs_no_stack_check(tmp_path):
    folders = fake_outputs(tmp_path)
    for folder in folders:
        (folder / "stack_check.csv").unlink()
    with pytest.raises(ExtractError, match="lacks rows"):
        # the subset's folders hold the subset only, so the full grid's rows are missing
        sweep.collect(folders, subset=False)


def test_stack_check_would_catch_one_over_n_at_every_subset_point_of_level_10():
    rows = sweep._read_rows(ROOT / "data" / "g5v0d10v5_stack.csv", sweep.STACK_COLUMNS)
    subset = {geometry.segment for geometry in sweep.grid(subset=True)}
    points = {(corner, f"{temp:g}") for corner, temp in sweep.corner_points(subset=True)}
    checks = [[row[0], row[1], row[2], row[3], row[6], row[7], row[8], "drain", row[9], f"{1 / int(row[6]):.4g}"]
              for row in rows if row[3] in subset and (row[1], row[2]) in points and row[7] == "10"
              and row[8] == "1.5" and row[6] in ("2", "7")]
    assert len(checks) == 4 * 4 * 2
    assert len(sweep.judge_stack_checks(checks)) == len(checks)


def test_current_check_would_catch_a_series_consistent_stack_at_every_subset_point_of_level_10():
    rows = sweep._read_rows(ROOT / "data" / "g5v0d10v5_stack_current.csv", sweep.CURRENT_COLUMNS)
    subset = {geometry.segment for geometry in sweep.grid(subset=True)}
    points = {(corner, f"{temp:g}") for corner, temp in sweep.corner_points(subset=True)}
    checks = [[row[0], row[1], row[2], row[3], row[6], row[7], "2", "current", "1", row[9]]
              for row in rows if row[3] in subset and (row[1], row[2]) in points and row[7] == "10"
              and row[6] in ("2", "7")]
    assert len(checks) == 4 * 4 * 2
    assert len(sweep.judge_stack_checks(checks)) == len(checks)


def test_level_gate_is_rounded_to_a_microvolt():
    fit = extract.GateFit(1.5, 0.9000004, 1e-7, 0.01, 100)
    phit = acm.thermal_voltage(27.0)
    assert sweep.level_gate(fit, phit, 3.0) == 0.9
    exact = 0.9000004 + 1.5 * phit * acm.level_voltage(0.1)
    assert sweep.level_gate(fit, phit, 0.1) == pytest.approx(exact, abs=5e-7)
    assert sweep.level_gate(fit, phit, 0.1) == round(sweep.level_gate(fit, phit, 0.1), 6)
    # a fit that moves by 1e-11 V from one process to another leaves the gate as it was
    moved = extract.GateFit(1.5, 0.9000004 + 1e-11, 1e-7, 0.01, 100)
    assert sweep.level_gate(moved, phit, 0.1) == sweep.level_gate(fit, phit, 0.1)


def current_rows(count="7"):
    # a share that falls as 1.2 - 0.1 ln(I / 1 nA) against one segment's current, on five currents
    return [[NFET, "tt", "27", "n8l20", "8", "20", count, f"{level:g}", f"{1e-9 * level:.4e}",
             f"{1.2 - 0.1 * math.log(level):.4g}"] for level in (0.01, 0.1, 1.0, 10.0, 100.0)]


def test_table_share_reads_the_spline_between_the_rows():
    # a straight line in ln(current) is its own natural spline
    assert sweep.table_share(current_rows(), 7, 3e-9) == pytest.approx(1.2 - 0.1 * math.log(3.0), abs=1e-4)
    assert sweep.table_share(current_rows(), 7, 1e-9) == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("rows, count, one, message", [
    (current_rows(), 7, 1e-7 * (1 + 1e-6), "outside the stack current rows of 7"),
    (current_rows(), 7, 1e-11 * (1 - 1e-6), "outside the stack current rows of 7"),
    (current_rows(), 2, 1e-9, "stack current rows of 2 in series: a share curve needs two or more points"),
    (current_rows()[:1], 7, 1e-11, "a share curve needs two or more points"),
])
def test_table_share_outside_or_without_rows_fails(rows, count, one, message):
    with pytest.raises(ExtractError, match=message):
        sweep.table_share(rows, count, one)


def test_current_check_gives_one_segment_current_at_the_middle():
    one, shares = sweep.read_current_check(printed_stack_check((1.0e-8, 1.002e-8), (5.2e-9, 5.21e-9),
                                                               (1.6e-9, 1.601e-9)), (2, 7), 1.0, with_current=True)
    assert one == pytest.approx(math.sqrt(1.0e-8 * 1.002e-8)) and len(shares) == 2
