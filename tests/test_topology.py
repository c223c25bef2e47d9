import math
from pathlib import Path

import pytest

from nutbias import params, topology
from nutbias.params import Parameters, Table
from nutbias.topology import NFET, PFET, SizingError, Widths

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = params.read(CASES / "params_tt.csv")
EXTRACTED = params.read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0, "gate")
PHIT = 0.025864925786


def row(segment, model, w, l, n=2.0, vt0=0.9, sheet=200e-9):
    return Parameters(segment, model, w, l, n, vt0, sheet)


def first_sizing(**changes):
    choices = dict(triode_7_series=1)
    choices.update(changes)
    return topology.symmetric(TABLE, 5e-9, 2, 4.0, 17.6, **choices)


# (14.a) to (14.c) against hand values

def test_simple_levels_hand():
    # F(10) - ln 4 = 0.770446, and F(i) = y inverts to i = W^2 + 2W with W = W0(exp(y + 1))
    forward_2, alpha = topology.simple_levels(10.0, 4.0)
    assert forward_2 == pytest.approx(4.85579, rel=1e-5)
    assert alpha == pytest.approx(2.05940, rel=1e-5)


def test_scm_ratio_and_aspects_hand():
    assert topology.scm_ratio(4.0) == pytest.approx(1.5)
    assert topology.scm_ratio(4.0, ratio=1.0) == pytest.approx(3.0)
    # 10 nA / (182.32 nA x 13.2) and 5 nA / (182.32 nA x 4.4)
    s1, s2 = topology.scm_aspects(5e-9, 182.32e-9, 17.6, 4.0)
    assert s1 == pytest.approx(4.15520e-3, rel=1e-5)
    assert s2 == pytest.approx(6.23280e-3, rel=1e-5)
    assert s2 / s1 == pytest.approx(topology.scm_ratio(4.0))


def test_scm2_first_sizing_hand():
    # VX/phit = F(17.551) - F(4.388) = 2.90353, drive = 10 nA / (182.32 nA / 20) = 1.09697
    forward_8 = topology.scm2_saturated_level(2.903529, 1.0969724)
    assert forward_8 == pytest.approx(0.0823906, rel=1e-4)
    # F(1.1794) - F(0.0824) by hand: -1.265472 + 4.168924
    assert topology.scm2_from_triode_level(2.903452, 1.1794) == pytest.approx(0.0824, rel=1e-4)


def test_saturation_voltage_hand():
    assert topology.saturation_voltage(0.0, PHIT) == pytest.approx(4 * PHIT)
    assert topology.saturation_voltage(3.0, PHIT) == pytest.approx(5 * PHIT)


# Weak-inversion limits

def test_level_shift_tends_to_ln_k():
    # (10): VX = phit ln K once MN3 and MN4 are deep in weak inversion
    assert topology.level_shift_voltage(1e-6, 4.0) == pytest.approx(math.log(4.0), rel=1e-5)
    assert topology.level_shift_voltage(0.1, 4.0) > math.log(4.0) + 0.01


def test_scm2_tends_to_ln_alpha7():
    # (11): with i_f7 - i_f8 tiny, VY/phit = ln(alpha7) gives i_f8 = drive / (alpha7 - 1)
    drive = 1e-7
    forward_8 = topology.scm2_saturated_level(math.log(11.0), drive)
    assert forward_8 == pytest.approx(drive / 10.0, rel=1e-4)


def test_symmetric_vy_above_weak_limit():
    # MN7 near i_f7 = 1 lifts VY above phit ln(alpha7)
    sizing = first_sizing()
    weak = PHIT * math.log(sizing.levels["alpha7"])
    assert 5e-3 < sizing.voltage_y - weak < 8e-3


# Round trips

def test_simple_levels_round_trip():
    from nutbias.acm import level_voltage
    forward_2, _ = topology.simple_levels(25.0, 3.0)
    assert level_voltage(25.0) - level_voltage(forward_2) == pytest.approx(math.log(3.0), rel=1e-10)


def test_scm2_round_trip():
    forward_8 = topology.scm2_from_triode_level(2.5, 0.8)
    assert topology.scm2_saturated_level(2.5, 0.8 - forward_8) == pytest.approx(forward_8, rel=1e-9)


def test_stack_exact_and_free_width_round_trip():
    exact = topology.stack(1 / 240, TABLE, NFET, 1.0)
    assert (exact.series, exact.units, exact.error) == (12, 1, pytest.approx(0.0, abs=1e-12))
    wide = topology.stack(0.8, TABLE, NFET, 8.0)
    assert (wide.series, wide.units) == (1, 2)
    free = topology.free_width(0.2375, TABLE, NFET, 20.0)
    assert (free.width, free.units, free.row.segment) == (pytest.approx(4.75), 1, "n6p3l20")


# First sizing of doc/sizing.rst

def test_first_sizing_reproduced():
    sizing = first_sizing()
    shapes = {name: (stack.row.segment, stack.series, stack.units) for name, stack in sizing.devices.items()}
    assert shapes["MN1"] == ("n1l20", 12, 1)
    assert shapes["MN2"] == ("n1l20", 8, 1)
    assert shapes["MN3"] == shapes["MN4"] == ("n8l20", 2, 1)
    for mirror in ("MP1", "MP2", "MP3", "MP4"):
        assert shapes[mirror] == ("p8l20", 2, 1)
    assert shapes["MPO"] == ("p8l20", 2, 2)
    assert shapes["MN7"] == ("n1l20", 1, 1)
    assert sizing.devices["MN8"].width == pytest.approx(4.75, abs=0.01)
    assert sizing.voltage_x == pytest.approx(75.10e-3, abs=0.01e-3)
    assert sizing.voltage_y == pytest.approx(sizing.voltage_x, abs=0.01e-3)
    assert sizing.levels["if7"] == pytest.approx(1.1794, abs=1e-3)
    assert sizing.levels["if8"] == pytest.approx(0.0824, abs=1e-3)
    # i_f7 - i_f8 is 2I/I_S7, not the hand calculation's 1.16 - 0.08
    assert sizing.levels["if7"] - sizing.levels["if8"] == pytest.approx(1.09697, rel=1e-4)
    # the two SCM2 devices have different sheet currents, so 1 + 2 S8/S7 is not i_f7/i_f8
    assert sizing.levels["alpha7_aspect"] == pytest.approx(10.5)
    assert sizing.levels["alpha7"] == pytest.approx(14.31, abs=0.01)


def test_first_sizing_with_chosen_if7():
    sizing = first_sizing(triode_7_series=None, forward_7=1.0)
    assert sizing.devices["MN7"].series == 1
    assert sizing.levels["if7"] == pytest.approx(1.1794, abs=1e-3)


def test_simple_cell():
    sizing = topology.simple(TABLE, 5e-9, 2, 4.0, 10.0)
    assert "MN7" not in sizing.devices and "MP4" not in sizing.devices
    assert sizing.levels["k"] == pytest.approx(4.0)
    assert sizing.voltage_x == pytest.approx(PHIT * math.log(4.0))
    assert sizing.levels["current"] == pytest.approx(5e-9, rel=topology.CURRENT_TOLERANCE)
    assert sizing.devices["MN3"].aspect == pytest.approx(4 * sizing.devices["MN4"].aspect)


def test_simple_k_realised_exactly_for_half_whole():
    sizing = topology.simple(TABLE, 5e-9, 2, 2.5, 10.0)
    assert sizing.levels["k"] == pytest.approx(2.5)


# (12.a) and (12.b)

def test_vdd_min_hand():
    pfet = TABLE.segment("p8l20")
    nfet = TABLE.segment("n1l20")
    supply = topology.vdd_min(PHIT, pfet, 0.33, nfet, 17.6, 0.1, 0.0751)
    # 1.1145 + 1.9261 phit F(0.33) + phit (sqrt(1.1) + 3) + 75.1 mV
    assert supply.branches["MP1 and MN3"] == pytest.approx(1.15870, abs=1e-4)
    # phit (sqrt(1.33) + 3) + 0.888 + 2.0441 phit F(17.6)
    assert supply.branches["MP3 and SCM1"] == pytest.approx(1.18103, abs=1e-4)
    assert supply.binding == "MP3 and SCM1"
    assert supply.value == pytest.approx(1.18103, abs=1e-4)
    assert supply.first_order == pytest.approx(1.3145)


@pytest.mark.parametrize("vt0p, vt0n, binding, first", [
    (1.5, 0.6, "MP1 and MN3", 1.7),
    (0.6, 1.5, "MP3 and SCM1", 1.7),
])
def test_vdd_min_both_orders(vt0p, vt0n, binding, first):
    pfet = row("p", PFET, 8, 20, n=1.9, vt0=vt0p)
    nfet = row("n", NFET, 1, 20, n=2.0, vt0=vt0n)
    supply = topology.vdd_min(PHIT, pfet, 0.33, nfet, 17.6, 0.1, 0.075)
    assert supply.binding == binding
    assert supply.first_order == pytest.approx(first)


# Choices of segment

@pytest.mark.parametrize("order", [1, -1])
def test_stack_picks_closest_length_in_both_orders(order):
    rows = (row("n1l20", NFET, 1, 20), row("n1l10", NFET, 1, 10))[::order]
    table = Table(Path("made-up"), rows)
    assert topology.stack(1 / 30, table, NFET, 1.0).row.segment == "n1l10"
    # 1/40 is exact with either length, and the longer segment wins the tie
    assert topology.stack(1 / 40, table, NFET, 1.0).row.segment == "n1l20"


# Limits

def test_alpha_limit():
    with pytest.raises(SizingError, match="alpha must be above one"):
        topology.symmetric(TABLE, 5e-9, 2, 1.0, 17.6, triode_7_series=1)
    with pytest.raises(SizingError, match="alpha must be above one"):
        topology.scm_ratio(0.999)
    assert topology.scm_ratio(1.001) == pytest.approx(0.0005)


def test_k_limit():
    with pytest.raises(SizingError, match="K must be above one"):
        topology.simple(TABLE, 5e-9, 2, 1.0, 10.0)
    with pytest.raises(SizingError, match="K must be above one"):
        topology.simple_levels(10.0, 0.5)
    topology.simple_levels(10.0, 1.001)


@pytest.mark.parametrize("forward_1", [0.999, 100.01])
def test_forward_1_limit(forward_1):
    with pytest.raises(SizingError, match=r"i_f1 = .* outside its design range 1 to 100"):
        topology.symmetric(TABLE, 5e-9, 2, 4.0, forward_1, triode_7_series=1)


def test_forward_1_at_limits():
    topology.simple_levels(1.0, 2.0)
    topology.simple_levels(100.0, 2.0)


def test_forward_7_limit():
    with pytest.raises(SizingError, match=r"i_f7 = 2.01 is outside"):
        first_sizing(triode_7_series=None, forward_7=2.01)
    # a long MN7 pushes the realised i_f7 past 2
    with pytest.raises(SizingError, match=r"i_f7 = .* is outside its design range"):
        first_sizing(triode_7_series=2)


@pytest.mark.parametrize("changes, words", [
    (dict(mirror_level=3.01), "mirror level = 3.01 is outside"),
    (dict(shift_level=1.01), "MN3 and MN4 level = 1.01 is outside"),
    (dict(shift_level=0.0), "MN3 and MN4 level must be a positive number"),
    (dict(triode_7_series=0), "MN7 needs a whole number"),
    (dict(forward_7=1.0), "choose either i_f7 or the MN7 stack"),
])
def test_other_limits(changes, words):
    with pytest.raises(SizingError, match=words):
        first_sizing(**changes)


@pytest.mark.parametrize("current", [0.0, -5e-9, float("nan")])
def test_current_limit(current):
    with pytest.raises(SizingError, match="current must be a positive number"):
        topology.symmetric(TABLE, current, 2, 4.0, 17.6, triode_7_series=1)


@pytest.mark.parametrize("gain", [0, 2.5])
def test_gain_limit(gain):
    with pytest.raises(SizingError, match="output gain must be a whole number"):
        topology.simple(TABLE, 5e-9, gain, 4.0, 10.0)


def test_segment_longer_than_20um():
    with pytest.raises(SizingError, match="L = 20.01 um is longer than 20 um"):
        topology.stack(0.01, TABLE, NFET, 1.0, length=20.01)
    with pytest.raises(SizingError, match="L = 20.01 um is longer than 20 um"):
        topology.free_width(0.1, TABLE, NFET, 20.01)
    table = params.read(CASES / "params_long_segment.csv")
    with pytest.raises(SizingError, match="L = 20.2 um is longer than 20 um"):
        topology.stack(0.01, table, NFET, 1.0)
    assert topology.stack(0.05, TABLE, NFET, 1.0, length=20.0).series == 1


def test_width_not_in_table():
    with pytest.raises(SizingError, match="no sky130_fd_pr__nfet_g5v0d10v5 segment of W = 3 um"):
        first_sizing(widths=Widths(scm1=3.0))


def test_free_width_tolerance():
    # I_SH linear in 1/W between n1l20 and n6p3l20 is 1.95 % under the 6.3 um row at 4.65 um
    # and 2.04 % under it at 4.60 um
    assert topology.free_width(4.65 / 20, TABLE, NFET, 20.0).row.segment == "n6p3l20"
    with pytest.raises(SizingError, match="W = 4.6 um: I_SH of the nearest row n6p3l20"):
        topology.free_width(4.60 / 20, TABLE, NFET, 20.0)
    with pytest.raises(SizingError, match="nearest row n1l20"):
        topology.free_width(2.0 / 20, TABLE, NFET, 20.0)


def test_free_width_outside_rows():
    with pytest.raises(SizingError, match="W = 0.5 um lies outside"):
        topology.free_width(0.5 / 20, TABLE, NFET, 20.0)


def test_free_width_above_widest_row_splits_into_units():
    free = topology.free_width(15.0 / 20, TABLE, NFET, 20.0)
    assert (free.units, free.width, free.row.segment) == (2, pytest.approx(7.5), "n8l20")


def test_too_many_segments():
    # The table's 2 um nfet rows are 0.5 and 2 um long, so SCM1 of 2 um segments is a long stack of
    # 2 um segments: 400 of them at i_f1 = 18.25 and 401 at 18.3.
    inside = topology.symmetric(TABLE, 5e-9, 2, 4.0, 18.25, triode_7_series=1, widths=Widths(scm1=2.0))
    assert (inside.devices["MN1"].row.segment, inside.devices["MN1"].series) == ("n2l2", 400)
    with pytest.raises(SizingError, match="needs 401 segments .* more than 400"):
        topology.symmetric(TABLE, 5e-9, 2, 4.0, 18.3, triode_7_series=1, widths=Widths(scm1=2.0))


def test_stack_takes_the_fewest_segments_within_tolerance():
    # S = 1/240 of 1 um segments: twelve 20 um segments, never hundreds of short ones
    best = topology.stack(1 / 240, EXTRACTED, NFET, 1.0)
    assert (best.row.l, best.series, best.units) == (20.0, 12, 1)


def test_stack_tolerance_just_inside_and_just_past():
    # Two rows of one width and sheet current, 1/20 and 1/1. Two 20 um segments give S = 0.025. Asked
    # 4.9 % below that, they are close enough and win on count; asked 5.1 % below, the 1 um segments
    # (42 of them, nearer) win.
    rows = (Parameters("l20", NFET, 1.0, 20.0, 2.0, 0.9, 2e-7), Parameters("l1", NFET, 1.0, 1.0, 2.0, 0.9, 2e-7))
    table = Table(Path("made-up"), rows)
    inside = topology.stack(0.025 / 1.049, table, NFET, 1.0)
    assert (inside.row.segment, inside.series) == ("l20", 2)
    past = topology.stack(0.025 / 1.051, table, NFET, 1.0)
    assert (past.row.segment, past.series) == ("l1", 42)
