"""The running-point model at every corner and temperature of the committed tables."""

import math
from pathlib import Path

import pytest

from nutbias import design as designs, params, predict, running, supply, sweep
from nutbias.loop import LoopError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sbcs_symmetric.toml"


def output(design_path, corner, temp, vdd=3.3, levels=ROOT / running.LEVEL_TABLE):
    """The output current and solution at vdd as nutbias predict finds them."""
    design = designs.load(design_path)
    table = params.read(ROOT / running.PARAMS, corner, temp, levels=levels, shares=ROOT / running.SHARE_TABLE)
    drains = supply.drain_rows(corner, temp, ROOT / supply.DRAIN)
    stacks = supply.stack_rows(corner, temp, ROOT / supply.STACK)
    return supply.output_at(design, table, temp, drains, stacks, vdd)


@pytest.mark.parametrize("temp", sweep.TEMPERATURES)
@pytest.mark.parametrize("corner", sweep.CORNERS)
def test_drawn_cell_has_a_current_at_every_place(corner, temp):
    current, _ = output(DESIGN, corner, temp)
    assert math.isfinite(current) and current > 0


def test_cell_with_mp1_doubled_needs_the_levels_below_0p01(tmp_path):
    name, text = predict.mirror_copy(DESIGN.read_text(), "MP1")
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
