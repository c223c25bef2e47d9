import math
from pathlib import Path

import pytest

from nutbias import params, scm, topology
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


def test_stack_exact():
    exact = topology.stack(1 / 240, TABLE, NFET, 1.0)
    assert (exact.series, exact.units, exact.error) == (12, 1, pytest.approx(0.0, abs=1e-12))
    wide = topology.stack(0.8, TABLE, NFET, 8.0)
    assert (wide.series, wide.units) == (1, 2)


# Matched groups in whole units of one segment

def test_group_shares_the_segment_that_single_stacks_would_split():
    # Alone, S = 1 takes one 1/1 segment and S = 1/240 twelve 1/20 ones. As a group both take the
    # 1/20 segment (12 + 20 segments) rather than 240 + 1 of the 1/1 one.
    rows = (Parameters("l20", NFET, 1.0, 20.0, 2.0, 0.9, 2e-7), Parameters("l1", NFET, 1.0, 1.0, 2.0, 0.9, 2e-7))
    table = Table(Path("made-up"), rows)
    assert topology.stack(1.0, table, NFET, 1.0).row.segment == "l1"
    assert topology.stack(1 / 240, table, NFET, 1.0).row.segment == "l20"
    for order in ((1 / 240, 1.0), (1.0, 1 / 240)):
        stacks = topology.group(order, table, NFET, 1.0)
        assert {stack.row.segment for stack in stacks} == {"l20"}
        assert sorted((stack.series, stack.units) for stack in stacks) == [(1, 20), (12, 1)]


@pytest.mark.parametrize("ratio, units, series", [(6.49, 6, 1), (6.51, 7, 1), (1 / 2.49, 1, 2), (1 / 2.51, 1, 3),
                                                  (1.0, 1, 1)])
def test_whole_units_round_at_the_half_unit(ratio, units, series):
    base = topology.stack(1 / 20, TABLE, NFET, 1.0)
    rounded = topology.whole_units(base, ratio)
    assert (rounded.row, rounded.units, rounded.series) == (base.row, units, series)
    assert rounded.ideal == pytest.approx(ratio / 20)


def test_whole_units_of_a_stacked_base():
    # One unit of the base is its series stack, so units are added in parallel stacks of three
    base = topology.Stack(TABLE.segment("n1l20"), 3, 2, 1.0, 20.0, 2 / 60)
    rounded = topology.whole_units(base, 2.2)
    assert (rounded.units, rounded.series) == (4, 3)


def scm2_rounded(units):
    """The first sizing's devices with MN7 one 1/20 segment and MN8 units of them; S8/S7 = 6.657 asked."""
    sizing = first_sizing()
    devices = dict(sizing.devices)
    devices["MN7"] = topology.Stack(TABLE.segment("n1l20"), 1, 1, 1.0, 20.0, 1 / 20)
    devices["MN8"] = topology.Stack(TABLE.segment("n1l20"), 1, units, 1.0, 20.0, sizing.devices["MN8"].ideal)
    return sizing, devices


def test_unrounded_scm2_runs_at_the_request():
    # The loop of the sized cell with MN8 at its ideal, fractional unit count settles on the request
    sizing, devices = scm2_rounded(6.657)
    ideal = sizing.devices["MN8"].ideal / sizing.devices["MN7"].aspect
    assert ideal == pytest.approx(6.657, abs=5e-4)
    devices["MN8"] = topology.Stack(TABLE.segment("n1l20"), 1, ideal, 1.0, 20.0, sizing.devices["MN8"].ideal)
    assert topology.loop_current(devices, 5e-9, PHIT) == pytest.approx(5e-9, rel=1e-9)


def test_rounding_move_has_the_sign_of_the_rounding():
    # Rounding S8/S7 = 6.657 up to 7 lifts VY, so SCM1 must give more VX and the current rises; down
    # to 6 it falls
    _, up = scm2_rounded(7)
    _, down = scm2_rounded(6)
    assert topology.loop_current(up, 5e-9, PHIT) > 5e-9 > topology.loop_current(down, 5e-9, PHIT)


def test_rounding_move_by_hand():
    # In weak inversion VY moves by phit ln((1 + 2 r)/(1 + 2 r0)), 1.21 mV for 6.657 -> 7, and the
    # full relations give 1.215 mV with MN7 near i_f7 = 1.2. Per unit of ln I, SCM1 lifts VX by
    # 1/(13) = 25.7 mV and SCM2 lifts VY by phit (sqrt(1 + i_f7) - sqrt(1 + i_f8))/2 = 5.6 mV, so the
    # loop moves by about exp(1.215/(25.7 - 5.6)) - 1 = +6.2 %.
    sizing, devices = scm2_rounded(7)
    weak = PHIT * math.log((1 + 2 * 7) / (1 + 2 * 6.657))
    assert 1e3 * weak == pytest.approx(1.21, abs=0.01)
    rise = topology.scm2_voltage(5e-9, devices["MN7"], devices["MN8"], PHIT) - sizing.voltage_x
    assert rise == pytest.approx(1.215e-3, abs=0.002e-3)
    forward_8 = 5e-9 / devices["MN8"].specific
    forward_7 = forward_8 + 2 * 5e-9 / devices["MN7"].specific
    scm1 = 1.0 / scm.sensitivity(sizing.levels["if1"], sizing.levels["alpha"], PHIT)
    scm2 = PHIT * (math.sqrt(1 + forward_7) - math.sqrt(1 + forward_8)) / 2
    assert (1e3 * scm1, 1e3 * scm2) == (pytest.approx(25.7, abs=0.1), pytest.approx(5.64, abs=0.01))
    hand = math.exp(rise / (scm1 - scm2)) - 1
    running = topology.loop_current(devices, 5e-9, PHIT)
    assert running / 5e-9 - 1 == pytest.approx(hand, abs=0.002)
    assert running / 5e-9 - 1 == pytest.approx(0.0616, abs=0.0005)


def test_scm2_split_lands_within_the_tolerance():
    # One MN7 segment leaves MN8 at 7 units and the loop 6.2 % high, two copies of two in series leave
    # 13 units (6.5) and still miss 2 %, three copies of three in series give 20 units (6.667), +0.17 %
    sizing = first_sizing()
    assert (sizing.devices["MN7"].units, sizing.devices["MN7"].series) == (3, 3)
    assert (sizing.devices["MN8"].units, sizing.devices["MN8"].series) == (20, 3)
    assert sizing.devices["MN7"].aspect == pytest.approx(1 / 20)
    assert sizing.levels["current"] / 5e-9 - 1 == pytest.approx(0.0017, abs=0.0002)
    assert not sizing.notes[0].startswith("warning")
    # at alpha 6 the first rounding lands within 2 % (13.17 to 13, -1.37 %) and MN7 stays one segment
    near = topology.symmetric(TABLE, 5e-9, 2, 6.0, 17.6, triode_7_series=1)
    assert (near.devices["MN7"].units, near.devices["MN8"].units) == (1, 13)
    assert "-1.37 % from the unrounded point" in near.notes[0]


def test_triode_candidates_stay_short_and_near_the_aspect():
    # MN7 asked at 1/16: eight 1/2 segments, k copies of k times them up to 10 in series, and with a
    # free MN7 every length of the 1 um rows with up to four units within 10 % of 1/16
    base = topology.stack(1 / 16, EXTRACTED.for_role("MN7"), NFET, 1.0)
    assert (base.row.segment, base.series, base.units) == ("n1l2", 8, 1)
    given = topology.triode_candidates(base, EXTRACTED.for_role("MN7"), free=False)
    assert [(stack.series, stack.units) for stack in given] == [(8, 1)]
    free = topology.triode_candidates(base, EXTRACTED.for_role("MN7"), free=True)
    assert all(stack.series <= topology.MAX_TRIODE_SERIES for stack in free)
    assert all(abs(stack.aspect * 16 - 1) <= topology.TRIODE_TOLERANCE for stack in free)
    shapes = {(stack.row.segment, stack.series, stack.units) for stack in free}
    assert {("n1l20", 3, 4), ("n1l5", 3, 1), ("n1l10", 5, 3)} <= shapes
    assert ("n1l2", 16, 2) not in shapes and ("n1l5", 4, 1) not in shapes
    # a given MN7 longer than the cap stays a candidate on its own
    long = topology.Stack(base.row, 12, 1, 1.0, 2.0, 1 / 24)
    assert [(stack.series, stack.units) for stack in
            topology.triode_candidates(long, EXTRACTED.for_role("MN7"), free=False)] == [(12, 1)]


@pytest.mark.parametrize("reverse", [False, True])
def test_scm2_pick_does_not_follow_the_candidate_order(reverse):
    # Of MN7 as one, two and three copies of one 1/20 segment, only three copies land within 2 %
    # (+6.2, more than 2 and +0.17 %); the pick is the same whichever comes first
    sizing = first_sizing()
    base = topology.Stack(TABLE.segment("n1l20"), 1, 1, 1.0, 20.0, 1 / 20)
    candidates = topology.triode_candidates(base, TABLE, free=False)[:3]
    if reverse:
        candidates.reverse()
    normalised = sizing.voltage_x / (PHIT * base.row.phit_factor)
    saturated, triode, running, _, _ = topology._scm2_units(candidates, normalised, 5e-9, sizing.devices, PHIT)
    assert (triode.units, triode.series, saturated.units) == (3, 3, 20)
    assert running / 5e-9 - 1 == pytest.approx(0.0017, abs=0.0002)
    # with only the first two, neither lands and the closer one, two copies, wins in either order
    two = [candidate for candidate in candidates if candidate.units < 3]
    _, triode, running, _, _ = topology._scm2_units(two, normalised, 5e-9, sizing.devices, PHIT)
    assert triode.units == 2 and abs(running / 5e-9 - 1) < 0.0616


def test_scm2_rounding_past_the_tolerance_is_flagged():
    # At alpha 3 and i_f1 = 3, 1.469 rounds to 1.5 at every split and the loop runs 8 % high
    sizing = topology.symmetric(TABLE, 5e-9, 2, 3.0, 3.0, forward_7=1.0)
    assert sizing.notes[0].startswith("warning: SCM2 in whole units: S8/S7 = 1.469 asked, 1.5 drawn")
    assert sizing.levels["current"] / 5e-9 - 1 == pytest.approx(0.0805, abs=0.001)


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
    # MN8 is no longer a 4.75 um segment of the 6.3 um row but twenty stacks of three of MN7's 1/20
    # segments, and MN7 three such stacks
    assert shapes["MN7"] == ("n1l20", 3, 3)
    assert shapes["MN8"] == ("n1l20", 3, 20)
    assert sizing.voltage_x == pytest.approx(75.10e-3, abs=0.01e-3)
    # i_f7 - i_f8 is 2I/I_S7, not the hand calculation's 1.16 - 0.08
    assert sizing.levels["if7"] - sizing.levels["if8"] == pytest.approx(1.09697, rel=1e-4)
    assert sizing.levels["if8"] == pytest.approx(5e-9 * 3 / (1.8232e-7 * 20 / 20), rel=1e-4)
    # one sheet current in SCM2, so 1 + 2 S8/S7 is i_f7/i_f8
    assert sizing.levels["alpha7_aspect"] == pytest.approx(1 + 2 * 20 / 3)
    assert sizing.levels["alpha7"] == pytest.approx(1 + 2 * 20 / 3)


def test_first_sizing_with_chosen_if7():
    sizing = first_sizing(triode_7_series=None, forward_7=1.0)
    assert sizing.devices["MN7"].aspect == pytest.approx(1 / 20)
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
    table = params.read(CASES / "params_long_segment.csv")
    with pytest.raises(SizingError, match="L = 20.2 um is longer than 20 um"):
        topology.stack(0.01, table, NFET, 1.0)
    assert topology.stack(0.05, TABLE, NFET, 1.0, length=20.0).series == 1


def test_width_between_rows_too_curved_to_read():
    # 3 um lies between the 1 and 6.3 um rows of L = 20 um, whose I_SH differ by 40 %
    with pytest.raises(SizingError, match="W = 3 um between n1l20 and n6p3l20: I_SH read linear in 1/W and in W "
                                          "differs by 12.64 %, over 2 %"):
        first_sizing(widths=Widths(scm1=3.0))


def test_width_outside_rows():
    with pytest.raises(SizingError, match="W = 0.5 um lies outside the sky130_fd_pr__nfet_g5v0d10v5 widths of "
                                          "L = 20 um"):
        first_sizing(widths=Widths(scm1=0.5))


def test_width_between_rows_is_shared_by_its_group():
    # At ff and 85 C the sizer once refused MN8 at 2.83 um; a shared SCM1 segment of that width is now
    # read between the 2 and 4 um rows and taken by both MN1 and MN2
    table = params.read(ROOT / "data" / "g5v0d10v5.csv", "ff", 85.0)
    sizing = topology.symmetric(table, 5e-9, 2, 3.0, 10.0, forward_7=1.0, widths=Widths(scm1=2.83))
    one, two = sizing.devices["MN1"], sizing.devices["MN2"]
    assert one.row is two.row and one.row.segment == "n2p83l20" and one.free
    assert one.row.between == ("n2l20", "n4l20")
    assert any("MN1 and its partner use n2p83l20, read in 1/W between n2l20 and n4l20" in note
               for note in sizing.notes)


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
