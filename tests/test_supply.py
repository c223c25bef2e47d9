"""The supply terms of the symmetric cell: drain and stack lookups and the figures they give."""

import math
from types import SimpleNamespace

import pytest

from nutbias import supply
from nutbias.supply import SupplyError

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
    (lambda r: r[:-1] + [r[-1].replace(",0.3", ",x")], "does not parse"),
    (lambda r: r[:-1] + [r[-1].rsplit(",", 1)[0]], "has 9 fields"),
    (lambda r: r[:-1] + [r[-1].replace(",0.3", ",-0.3")], "must be positive"),
    (lambda r: [row.replace(",tt,", ",ss,") for row in r], "no rows at tt"),
])
def test_garbled_stack_tables_fail(tmp_path, change, message):
    with pytest.raises(SupplyError, match=message):
        supply.stack_rows("tt", 27.0, stack_file(tmp_path, change(rows())))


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
