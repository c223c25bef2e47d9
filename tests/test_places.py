"""The running-point model at every corner and temperature of the committed tables."""

import functools
import math
from pathlib import Path

import pytest

from nutbias import design as designs, params, predict, running, supply, sweep
from nutbias.loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sbcs_symmetric.toml"
# The drawn cell with one unit each of MN7 and MN8, whose copy with MP1 doubled reads MN3 below level
# 0.01 on its way to the running point
FIRST = ROOT / "tests" / "cases" / "check_cells" / "sbcs_symmetric.toml"


@functools.lru_cache(maxsize=None)
def tables(corner, temp, levels):
    table = params.read(ROOT / running.PARAMS, corner, temp, levels=levels, shares=ROOT / running.SHARE_TABLE)
    return table, supply.drain_rows(corner, temp, ROOT / supply.DRAIN), supply.stack_rows(corner, temp,
                                                                                         ROOT / supply.STACK)


def output(design_path, corner, temp, vdd=3.3, levels=ROOT / running.LEVEL_TABLE):
    """The output current and solution at vdd as nutbias predict finds them."""
    table, drains, stacks = tables(corner, temp, levels)
    return supply.output_at(designs.load(design_path), table, temp, drains, stacks, vdd)


@pytest.mark.parametrize("temp", sweep.TEMPERATURES)
@pytest.mark.parametrize("corner", sweep.CORNERS)
def test_drawn_cell_has_a_current_at_every_place(corner, temp):
    current, _ = output(DESIGN, corner, temp)
    assert math.isfinite(current) and current > 0


def test_cell_with_mp1_doubled_needs_the_levels_below_0p01(tmp_path):
    name, text = predict.mirror_copy(FIRST.read_text(), "MP1")
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    current, _ = output(path, "tt", 27.0)
    assert math.isfinite(current) and current > 0

    # on its way to the running point the loop reads MN3 below the ladder's former foot
    lines = (ROOT / running.LEVEL_TABLE).read_text().splitlines()
    cut = tmp_path / "levels.csv"
    cut.write_text("\n".join(line for line in lines if ",0.003," not in line) + "\n")
    with pytest.raises(LoopError, match=r"MN3: .*n8l20 at level 0.009.* is outside the source rows' levels 0.01 to 100"):
        output(path, "tt", 27.0, levels=cut)


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """The prediction check's three symmetric cells, landed as the check lands them."""
    import os
    folder = tmp_path_factory.mktemp("landed")
    chosen = [point for point in predict.points() if point.topology == "symmetric"]
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        return [path for path, _ in predict.size_points(chosen, folder)]
    finally:
        os.chdir(here)


@pytest.mark.parametrize("temp", sweep.TEMPERATURES)
@pytest.mark.parametrize("corner", sweep.CORNERS)
def test_landed_symmetric_cells_have_a_current_at_every_place(landed, corner, temp):
    assert [path.stem for path in landed] == ["symmetric_if3", "symmetric_if10", "symmetric_if30"]
    for path in landed:
        current, _ = output(path, corner, temp)
        assert math.isfinite(current) and current > 0, path.stem
