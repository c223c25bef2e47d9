"""The faster search of the running point: the residual over a grid at once and without its checks, the
channels on a window of their grid, the share splines evaluated together, the drain integrals over arrays,
and one running point by hand."""

import copy
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from nutbias import design as designs, loop, params, supply
from nutbias.loop import LoopError
from nutbias.params import ShareCurve

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DATA = ROOT / "data"


@pytest.fixture(scope="module")
def table():
    return params.read(DATA / "g5v0d10v5.csv", "tt", 27.0, levels=DATA / "g5v0d10v5_levels.csv",
                       shares=DATA / "g5v0d10v5_stack_current.csv")


def last_loop(design, table, monkeypatch, offsets=None):
    """The settled loop of a solve, every nfet read at its level, and its running point."""
    loops = []
    original = loop._root

    def kept(design, cell, found, near=None):
        loops.append(found)
        return original(design, cell, found, near)

    monkeypatch.setattr(loop, "_root", kept)
    solution = loop.solve(design, table, 27.0, offsets)
    monkeypatch.setattr(loop, "_root", original)
    return loops[-1], solution.core


# The residual without its checks

@pytest.mark.parametrize("path", [ROOT / "design/sbcs_symmetric.toml", CASES / "size_simple_k4.toml"])
def test_unchecked_residual_is_the_checked_one(path, table, monkeypatch):
    design = designs.load(path)
    found, core = last_loop(design, table, monkeypatch, {"MP2": -2e-3, "MP3": -1e-3})
    assert found.channelled
    grid = np.logspace(math.log10(core / 10), math.log10(core * 10), 301)
    assert np.allclose(found.quick(grid), found.residual(grid), rtol=1e-10, atol=1e-15)
    for point in (core / 3, core, core * 3):
        assert found.quick(point) == pytest.approx(found.residual(point), rel=1e-10, abs=1e-15)


def test_lookup_past_the_window_runs_the_checked_residual(table, monkeypatch):
    design = designs.load(ROOT / "design/sbcs_symmetric.toml")
    found, core = last_loop(design, table, monkeypatch)
    points = np.array([core / 100, core, core * 100])
    wide = found.residual(points)

    # the same channels on windows of eleven points, which hold none of these levels
    monkeypatch.setattr(loop._Channel, "SPAN", 5)
    narrow = copy.copy(found)
    narrow.parts = {role: part if part.channel is None else
                    replace(part, channel=loop._Channel(part.channel.rows, part.channel.ratio, part.channel.share,
                                                        part.channel.one_segment, part.channel.anchor))
                    for role, part in found.parts.items()}
    channels = [part.channel for part in narrow.parts.values() if part.channel is not None]
    assert not any(channel.whole for channel in channels)
    assert np.isnan(narrow.residual(points, quick=True)).any()
    assert np.allclose(narrow.quick(points), wide, rtol=1e-9, atol=1e-15)
    assert any(channel.whole for channel in channels)


def test_level_off_the_whole_grid_fails_in_both(table, monkeypatch):
    design = designs.load(ROOT / "design/sbcs_symmetric.toml")
    found, core = last_loop(design, table, monkeypatch)
    for residual in (found.quick, found.residual):
        with pytest.raises(LoopError, match="outside the channel's grid"):
            residual(np.array([core, core * 1e9]))


# Channels on a window

def rows(factors=(1.5, 1.45, 1.4, 1.35, 1.3), levels=(0.01, 0.1, 1.0, 10.0, 100.0)):
    return tuple(params.Parameters("n1l20", loop.NFET, 1.0, 20.0, 1.43, 0.89, 2e-7, "source", factor, level)
                 for level, factor in zip(levels, factors))


@pytest.mark.parametrize("share", [None, ((math.log(1e-12), math.log(1e-9), math.log(1e-6)), (0.95, 0.8, 0.7))])
def test_window_reads_as_the_whole_grid(share, monkeypatch):
    anchor = (0.4, 1.42)
    window = loop._Channel(rows(), 1.3, share, 1e-8, anchor)
    assert not window.whole and len(window.heads) == 2 * loop._Channel.SPAN + 1
    monkeypatch.setattr(loop._Channel, "SPAN", 10_000)
    whole = loop._Channel(rows(), 1.3, share, 1e-8, anchor)
    assert whole.whole
    for level in (0.05, 0.4, 3.0):
        assert window.head(level) == pytest.approx(whole.head(level), rel=1e-12, abs=1e-12)
        assert window.level(whole.head(level)) == pytest.approx(level, rel=1e-9)
    assert window.plain(0.3) == pytest.approx(whole.plain(0.3), rel=1e-12)
    # a level four decades off widens the window to the whole grid
    assert window.head(1e-4) == pytest.approx(whole.head(1e-4), rel=1e-12, abs=1e-12)
    assert window.whole


def test_channels_built_together_are_those_built_alone():
    share = ((math.log(1e-12), math.log(1e-9), math.log(1e-6)), (0.95, 0.8, 0.7))
    specs = [(rows(), 1.3, share, 1e-8, (0.4, 1.42)), (rows(), 0.7, None, 1e-8, (2.0, 1.38)),
             (rows(), 1.0, share, 3e-9, (1e-9, 1.4))]
    together = loop._Channel.many(specs)
    alone = [loop._Channel(*spec) for spec in specs]
    # the last anchor lies off the grid, so that channel takes the whole grid in both
    assert [channel.whole for channel in together] == [False, False, True]
    for first, second in zip(together, alone):
        assert np.array_equal(first.heads, second.heads)
        assert np.array_equal(first.effective, second.effective)


# Share curves

def test_share_curves_evaluated_together_are_scipys():
    curves = [ShareCurve((-27.0, -24.0, -20.0, -16.0), (0.97, 0.9, 0.75, 0.72)),
              ShareCurve((-26.0, -21.0, -15.0), (1.0, 0.85, 0.8))]
    x = np.linspace(-30.0, -12.0, 401)
    currents = np.stack([x, x + 0.37])
    currents[0, :4] = curves[0].currents
    currents[1, -3:] = curves[1].currents
    found = ShareCurve.evaluate(curves, currents)
    for row, curve in enumerate(curves):
        assert np.array_equal(found[row], curve(currents[row]))


@pytest.mark.parametrize("end, steady", [(0.53, True), (0.52, False)])
def test_steady_share_just_either_side_of_the_bound(end, steady):
    # a straight share from 1 to end over one unit of ln current falls fastest at its end, (end - 1)/end:
    # -0.887 just inside the bound of -0.9, -0.923 just past it
    curve = ShareCurve((0.0, 1.0), (1.0, end))
    assert curve.steady() is steady
    # past the bound the channel takes the whole grid, where the effective level still rises
    channel = loop._Channel(rows(), 1.0, curve, math.exp(-math.log(1e-8) + 0.5), (0.3, 1.4))
    assert channel.whole is not steady


def test_share_curve_of_a_falling_spline_is_not_steady():
    curve = ShareCurve((0.0, 0.5), (1.0, 0.5))
    assert not curve.steady()
    assert CubicSpline((0.0, 0.5), (1.0, 0.5))(0.5) == 0.5


# Drain integrals over arrays

DRAIN = {"s": {(0.1, 0.5): (2.0, 0.02), (0.1, 1.5): (1.0, 0.01), (10.0, 0.5): (4.0, 0.04),
               (10.0, 1.5): (3.0, 0.03)}}


@pytest.mark.parametrize("column", [0, 1])
def test_drain_values_over_an_array_are_the_single_ones(column):
    vds = np.array([0.5, 0.73, 1.0, 1.5])
    found = supply.drain_value(DRAIN, "s", 0.7, vds, column)
    for value, one in zip(found, vds):
        assert value == pytest.approx(supply.drain_value(DRAIN, "s", 0.7, float(one), column), rel=1e-12)


def test_drain_values_past_the_table_fail_as_a_single_one():
    with pytest.raises(supply.SupplyError, match="VDS of 1.51 is outside the table's 0.5 to 1.5"):
        supply.drain_value(DRAIN, "s", 1.0, np.array([0.9, 1.2, 1.51, 1.6]), 0)
    with pytest.raises(supply.SupplyError, match="ln of the level"):
        supply.drain_value(DRAIN, "s", 10.1, np.array([0.9, 1.2]), 0)


def test_stack_shares_over_an_array_are_the_single_ones(tmp_path):
    lines = ["model,corner,temp_c,segment,w_um,l_um,series,level,vds_v,share"]
    for series, share in ((2, 0.6), (4, 0.3)):
        for level in (0.1, 1.0):
            for vds in (0.5, 1.5):
                lines.append(f"nfet,tt,27,s,8,20,{series},{level:g},{vds:g},{share + 0.01 * vds - 0.02 * level}")
    path = tmp_path / "stack.csv"
    path.write_text("\n".join(lines) + "\n")
    stacks = supply.stack_rows("tt", 27.0, path)
    vds = np.array([0.5, 0.8, 1.5])
    for series in (2, 3, 4):
        found = supply.stack_share(stacks, "s", series, 0.4, vds)
        for value, one in zip(found, vds):
            assert value == pytest.approx(supply.stack_share(stacks, "s", series, 0.4, float(one)), rel=1e-12)


# One running point by hand

def test_simple_cell_running_point_by_hand():
    # The simple cell with the first sizing's rows: every device at its own row and VP, MN3 and MN4 share
    # their gate, so phit (F(I/S4) - F(I/S3)) = VX = phit (F(i_f1) - F(i_r1)), with i_r1 = i_f2 = I/S2 of
    # MN2 and i_f1 = i_r1 + 2I/S1, since MN1 carries MN3's and MN2's currents
    design = designs.load(CASES / "loop_simple.toml")
    solution = loop.solve(design, params.read(CASES / "params_tt.csv"), 27.0)

    def relation_4(level):
        root = math.sqrt(1 + level)
        return root - 2 + math.log(root - 1)

    sheet_n8, sheet_n1 = 2.5674e-07, 1.8232e-07
    s3, s4 = sheet_n8 * 8 / 20 * 8, sheet_n8 * 8 / 20
    s1, s2 = sheet_n1 * 1 / 20 / 12, sheet_n1 * 1 / 20 / 8

    def loop_equation(current):
        reverse = current / s2
        return (relation_4(current / s4) - relation_4(current / s3)
                - (relation_4(reverse + 2 * current / s1) - relation_4(reverse)))

    by_hand = brentq(loop_equation, 1e-12, 1e-6, xtol=1e-20, rtol=1e-13)
    assert solution.core == pytest.approx(by_hand, rel=1e-6)
    assert by_hand == pytest.approx(1.637e-9, rel=1e-3)
    # the output mirror is two units of MP1's one
    assert solution.output == pytest.approx(2 * by_hand, rel=1e-6)
