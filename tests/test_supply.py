"""The supply terms of the symmetric cell: drain and stack lookups and the figures they give."""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from nutbias import design as designs, params, supply
from nutbias.supply import SupplyError

ROOT = Path(__file__).resolve().parent.parent
PAIRS = ROOT / "tests" / "cases" / "stack_pairs_tt27.csv"

DRAIN = {"s": {(0.1, 0.5): (2.0, 0.02), (0.1, 1.5): (1.0, 0.01), (10.0, 0.5): (4.0, 0.04),
               (10.0, 1.5): (3.0, 0.03)}}
HEADER = "model,corner,temp_c,segment,w_um,l_um,series,level,vds_v,share"


def test_drain_value_between_rows():
    assert supply.drain_value(DRAIN, "s", 0.1, 1.0, 0) == pytest.approx(1.5e-3)
    # halfway in ln(level) between 0.1 and 10
    assert supply.drain_value(DRAIN, "s", 1.0, 0.5, 1) == pytest.approx(0.03)
    assert supply.drain_value(DRAIN, "s", 10.0, 1.5, 1) == pytest.approx(0.03)


@pytest.mark.parametrize("level, vds, message", [(0.099, 1.0, "ln of the level"), (10.1, 1.0, "ln of the level"),
                                                 (1.0, 0.49, "VDS of"), (1.0, 1.51, "VDS of")])
def test_drain_value_just_outside_fails(level, vds, message):
    with pytest.raises(SupplyError, match=message):
        supply.drain_value(DRAIN, "s", level, vds, 0)


def test_drain_value_of_a_missing_segment_fails():
    with pytest.raises(SupplyError, match="no drain rows of t"):
        supply.drain_value(DRAIN, "t", 1.0, 1.0, 0)


def stack_file(tmp_path, rows, header=HEADER):
    path = tmp_path / "stack.csv"
    path.write_text("\n".join(["# made up", header] + rows) + "\n")
    return path


def rows(share_2=0.6, share_4=0.3):
    found = []
    for series, share in ((2, share_2), (4, share_4)):
        for level in (0.1, 1.0):
            for vds in (0.5, 1.5):
                found.append(f"nfet,tt,27,s,8,20,{series},{level:g},{vds:g},{share}")
    return found


def test_stack_share_between_counts(tmp_path):
    table = supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows()))
    assert supply.stack_share(table, "s", 1, 0.5, 1.0) == 1.0
    assert supply.stack_share(table, "s", 2, 0.5, 1.0) == pytest.approx(0.6)
    assert supply.stack_share(table, "s", 4, 0.1, 0.5) == pytest.approx(0.3)
    # three segments: 0.6 + (0.3 - 0.6) ln(3/2) / ln(2)
    assert supply.stack_share(table, "s", 3, 0.5, 1.0) == pytest.approx(0.6 - 0.3 * math.log(1.5) / math.log(2))


@pytest.mark.parametrize("series, level, vds", [(5, 0.5, 1.0), (2, 0.099, 1.0), (2, 1.01, 1.0), (2, 0.5, 1.6)])
def test_stack_share_just_outside_fails(tmp_path, series, level, vds):
    table = supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows()))
    with pytest.raises(SupplyError, match="outside the table"):
        supply.stack_share(table, "s", series, level, vds)


@pytest.mark.parametrize("change, message", [
    (lambda r: r[:-1] + [r[-1].replace(",0.3", ",x")], "row 9 does not parse"),
    (lambda r: r[:1] + [r[1].replace(",8,", ",eight,")] + r[2:], "row 3 does not parse"),
    (lambda r: r[:-1] + [r[-1].rsplit(",", 1)[0]], "row 9 has 9 fields"),
    (lambda r: r[:-1] + [r[-1] + ",1"], "row 9 has 11 fields"),
    (lambda r: [row.replace(",tt,", ",ss,") for row in r], "no rows at tt"),
])
def test_garbled_stack_tables_fail(tmp_path, change, message):
    with pytest.raises(SupplyError, match=message):
        supply.stack_rows("tt", 27.0, stack_file(tmp_path, change(rows())))


def test_garbled_row_at_another_corner_fails_the_whole_table(tmp_path):
    with pytest.raises(SupplyError, match="row 10 does not parse"):
        supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows() + ["nfet,ss,27,s,8,20,2,0.1,0.5,O.6"]))


# Segment t repeats s, rows 10 to 17, with its last row (4 in series, level 1, VDS 1.5 V) changed
@pytest.mark.parametrize("bad", [",-0.3", ",0", ",nan"])
def test_refused_stack_row_refuses_its_stack_when_it_is_read(tmp_path, bad):
    other = [row.replace(",s,", ",t,") for row in rows()]
    table = supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows() + other[:-1] + [other[-1].replace(",0.3", bad)]))
    assert supply.stack_share(table, "s", 4, 0.1, 0.5) == pytest.approx(0.3)
    assert supply.stack_share(table, "t", 2, 0.5, 1.0) == pytest.approx(0.6)
    for series in (3, 4):
        with pytest.raises(SupplyError, match=r"stack.csv: row 17 \(t at tt and 27 C\): the share must be positive"):
            supply.stack_share(table, "t", series, 0.5, 1.0)
    assert supply.stack_share(table, "t", 1, 0.5, 1.0) == 1.0


def test_row_of_no_whole_series_count_refuses_its_segment(tmp_path):
    other = [row.replace(",s,", ",t,") for row in rows()]
    other[-1] = other[-1].replace(",4,", ",4.5,")
    table = supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows() + other))
    assert supply.stack_share(table, "s", 2, 0.5, 1.0) == pytest.approx(0.6)
    with pytest.raises(SupplyError, match=r"row 17 \(t at tt and 27 C\): the series count must be a whole number"):
        supply.stack_share(table, "t", 2, 0.5, 1.0)


@pytest.mark.parametrize("kept, message", [
    (lambda other: other[:2] + other[3:], "t has no row of 2 in series at level 1 and VDS 0.5 V at tt and 27 C"),
    (lambda other: other[:4], "t has no row of 4 in series at level 0.1 and VDS 0.5 V at tt and 27 C"),
], ids=["one point", "one count"])
def test_stack_with_a_hole_in_the_grid_is_refused_when_it_is_read(tmp_path, kept, message):
    other = [row.replace(",s,", ",t,") for row in rows()]
    table = supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows() + kept(other)))
    assert supply.stack_share(table, "s", 3, 0.5, 1.0) == pytest.approx(0.6 - 0.3 * math.log(1.5) / math.log(2))
    with pytest.raises(SupplyError, match=message):
        supply.stack_share(table, "t", 3, 0.5, 1.0)


# The drawn cell at tt and 27 C reads n8l20 (MN3) and p8l20 (the mirrors) in pairs, never n16l20

@pytest.fixture(scope="module")
def cell_inputs():
    design = designs.load(ROOT / "design" / "sbcs_symmetric.toml")
    table = params.read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0, levels=ROOT / "data" / "g5v0d10v5_levels.csv",
                        shares=ROOT / "data" / "g5v0d10v5_stack_current.csv")
    drains = supply.drain_rows("tt", 27.0, ROOT / "data" / "g5v0d10v5_drain.csv")
    clean = supply.stack_rows("tt", 27.0, PAIRS)
    return design, table, drains, supply.output_at(design, table, 27.0, drains, clean, 3.3)[0]


def pairs_with(tmp_path, segment, share):
    """The pairs case with the share of segment's row at level 0.01 and VDS 1.5 V replaced."""
    lines = PAIRS.read_text().splitlines()
    hits = [index for index, line in enumerate(lines) if f",{segment}," in line and line.endswith(",2,0.01,1.5," +
                                                                                                  line.split(",")[-1])]
    assert len(hits) == 1
    fields = lines[hits[0]].split(",")
    lines[hits[0]] = ",".join(fields[:-1] + [share])
    path = tmp_path / "stack.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cell_is_served_past_a_refused_row_of_a_segment_it_does_not_use(tmp_path, cell_inputs):
    design, table, drains, clean = cell_inputs
    assert math.isfinite(clean) and clean > 0
    stacks = supply.stack_rows("tt", 27.0, pairs_with(tmp_path, "n16l20", "0"))
    assert set(stacks.refused) == {("n16l20", 2)}
    assert supply.output_at(design, table, 27.0, drains, stacks, 3.3)[0] == clean


def test_cell_fails_on_a_refused_row_of_a_segment_it_uses(tmp_path, cell_inputs):
    design, table, drains, _ = cell_inputs
    stacks = supply.stack_rows("tt", 27.0, pairs_with(tmp_path, "n8l20", "0"))
    with pytest.raises(SupplyError, match=r"stack.csv: row 3 \(n8l20 at tt and 27 C\): the share must be positive"):
        supply.output_at(design, table, 27.0, drains, stacks, 3.3)


def test_stack_one_past_the_table_fails_naming_it():
    stacks = supply.stack_rows("tt", 27.0, PAIRS)
    assert supply.stack_share(stacks, "n8l20", 2, 0.1, 1.5) == pytest.approx(0.5455)
    with pytest.raises(SupplyError, match="a stack of 3 n8l20 is outside the table's counts 1 to 2 in .*stack_pairs"):
        supply.stack_share(stacks, "n8l20", 3, 0.1, 1.5)


# Drain rows

DRAIN_HEADER = "model,corner,temp_c,segment,w_um,l_um,level,vg_v,vds_v,dibl_mv_per_v,gds_per_id"


def drain_file(tmp_path, lines, header=DRAIN_HEADER):
    path = tmp_path / "drain.csv"
    path.write_text("\n".join(["# made up", header] + lines) + "\n")
    return path


# Two segments at levels 0.1 and 10 and VDS 0.5 and 1.5 V, DIBL falling from 8.5 to 4.5 mV/V in VDS at both
DRAIN_LINES = [f"m,tt,27,{segment},1,1,{level},0.8,{vds},{dibl},0.1" for segment in "st" for level in (0.1, 10)
               for vds, dibl in ((0.5, 8.5), (1.5, 4.5))]


@pytest.mark.parametrize("lines, header, message", [
    (DRAIN_LINES, DRAIN_HEADER.replace("vg_v", "vgs_v"), "not a table of"),
    (DRAIN_LINES[:-1] + [DRAIN_LINES[-1] + ",1"], DRAIN_HEADER, "row 9 has 12 fields"),
    (DRAIN_LINES[:-1] + [DRAIN_LINES[-1].rsplit(",", 1)[0]], DRAIN_HEADER, "row 9 has 10 fields"),
    (DRAIN_LINES[:-1] + [DRAIN_LINES[-1].replace(",4.5,", ",4.5.1,")], DRAIN_HEADER, "row 9 does not parse"),
])
def test_garbled_drain_tables_fail(tmp_path, lines, header, message):
    with pytest.raises(SupplyError, match=message):
        supply.drain_rows("tt", 27.0, drain_file(tmp_path, lines, header))


@pytest.mark.parametrize("bad, message", [
    (lambda line: line.replace(",10,", ",0,", 1), "the level must be positive"),
    (lambda line: line.replace(",4.5,", ",inf,"), "VDS, DIBL and gds/ID must be numbers"),
])
def test_refused_drain_row_refuses_its_segment_when_it_is_read(tmp_path, bad, message):
    table = supply.drain_rows("tt", 27.0, drain_file(tmp_path, DRAIN_LINES[:-1] + [bad(DRAIN_LINES[-1])]))
    assert supply.drain_value(table, "s", 1.0, 1.0, 0) == pytest.approx(6.5e-3)
    with pytest.raises(SupplyError, match=rf"drain.csv: row 9 \(t at tt and 27 C\): {message}"):
        supply.drain_value(table, "t", 0.1, 1.0, 0)


def test_stack_table_without_its_share_column_fails(tmp_path):
    with pytest.raises(SupplyError, match="not a table of"):
        supply.stack_rows("tt", 27.0, stack_file(tmp_path, rows(), HEADER.replace(",share", "")))
    with pytest.raises(SupplyError, match="No such file"):
        supply.stack_rows("tt", 27.0, tmp_path / "none.csv")


def test_supply_figures_of_a_constant_slope_by_hand():
    # d ln I / d vdd = 5 %/V everywhere: I(V) = exp(0.05 (V - 2.2))
    line, steep = supply.supply_figures(lambda vdd: math.exp(0.05 * (vdd - 2.2)))
    assert line == pytest.approx(100 * (math.exp(0.07) - 1) / (1.4 * math.exp(0.055)), rel=1e-9)
    assert steep == pytest.approx(100 * (math.exp(0.0025) - math.exp(-0.0025)) / 0.1, rel=1e-9)


def flat_drain(dibl=2.0, gds=0.03):
    points = {(level, vds): (dibl, gds) for level in (0.01, 10.0) for vds in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5)}
    return {segment: dict(points) for segment in ("p", "n")}


def stand_in(series=1):
    part = lambda name, segment: SimpleNamespace(name=name, series=series,  # noqa: E731
                                                 segment=SimpleNamespace(name=segment))
    devices = {"MP1": part("MP1", "p"), "MP2": part("MP2", "p"), "MP3": part("MP3", "p"), "MP4": part("MP4", "p"),
               "MPO": part("MPO", "p"), "MN3": part("MN3", "n"), "MN4": part("MN4", "n")}
    return SimpleNamespace(cell=SimpleNamespace(devices=devices), forward={role: 0.3 for role in devices},
                           voltages={"vbn": 0.8, "g1": 1.0, "g2": 0.7}, vsg=1.2, vx=0.06, vy=0.05)


def test_drain_offsets_by_hand():
    offsets, gain = supply.drain_offsets(stand_in(), flat_drain(), None, 3.3)
    # 2 mV/V of DIBL along each drain's path past its partner's
    assert offsets["MP2"] == pytest.approx(-2e-3 * ((3.3 - 0.8) - 1.2), rel=1e-9)
    assert offsets["MP3"] == pytest.approx(-2e-3 * ((3.3 - 1.0) - 1.2), rel=1e-9)
    assert offsets["MP4"] == pytest.approx(-2e-3 * ((3.3 - 0.7) - 1.2), rel=1e-9)
    assert offsets["MN3"] == pytest.approx(-2e-3 * ((3.3 - 1.2 - 0.06) - (0.8 - 0.05)), rel=1e-9)
    # the output mirror at 1.0 V against MP1 at its own VSG
    assert gain == pytest.approx(math.exp(0.03 * ((3.3 - 1.0) - 1.2)), rel=1e-9)


def test_drain_offsets_of_a_stack_without_a_table_take_one_nth():
    single, _ = supply.drain_offsets(stand_in(1), flat_drain(), None, 3.3)
    stacked, _ = supply.drain_offsets(stand_in(4), flat_drain(), None, 3.3)
    assert stacked["MP2"] == pytest.approx(single["MP2"] / 4, rel=1e-9)


def test_drain_offsets_past_the_table_fail():
    with pytest.raises(SupplyError, match="VDS of"):
        supply.drain_offsets(stand_in(), flat_drain(), None, 4.5)


def test_supply_figures_solve_each_supply_once():
    asked = []

    def current(vdd):
        asked.append(vdd)
        return math.exp(0.05 * (vdd - 2.2))

    supply.supply_figures(current)
    # 2.2 V stands in both the line and the slope points
    assert sorted(asked) == [2.15, 2.2, 2.25, 3.3, 3.6]
