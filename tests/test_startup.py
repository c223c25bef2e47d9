"""The start-up time measurement on short made-up waveforms."""

import math

import pytest

from nutbias.startup import StartupError, measure


def ramp(points):
    """Times in us and currents in nA to the lists that measure takes."""
    return [t * 1e-6 for t, _ in points], [i for _, i in points]


def test_single_rise_by_hand():
    # 0 nA at 0 us to 10 nA at 100 us, then flat: level 9 nA, crossed at 90 us
    times, currents = ramp([(0, 0), (100, 10), (4000, 10)])
    result = measure(times, currents, 0.0)
    assert result.final_na == pytest.approx(10)
    assert result.level_na == pytest.approx(9)
    assert result.t90_us == pytest.approx(90)


def test_kick_then_fall_takes_the_last_crossing():
    # Design review, case 13: a kick passes the level at 50 us, the current falls
    # back to 2 nA and only regains the level near 2 ms
    times, currents = ramp([(0, 0), (50, 10), (100, 2), (1900, 2), (2000, 10), (4000, 10)])
    result = measure(times, currents, 0.0)
    assert result.t90_us == pytest.approx(1987.5)


def test_cell_that_falls_back_to_zero_prints_the_window():
    times, currents = ramp([(0, 0), (50, 10), (100, 0.1), (4000, 0.1)])
    result = measure(times, currents, 0.0)
    assert result.t90_us == 4000
    assert result.final_na == pytest.approx(0.1)


def test_final_just_under_the_floor_level():
    # Final 4.4 nA is under 90 % of the 5 nA floor (4.5 nA): not started
    times, currents = ramp([(0, 0), (10, 4.4), (4000, 4.4)])
    assert measure(times, currents, 0.0).t90_us == 4000


def test_final_just_over_the_floor_level():
    # Final 4.6 nA is over 4.5 nA: the crossing of 4.5 nA counts
    times, currents = ramp([(0, 0), (10, 4.6), (4000, 4.6)])
    result = measure(times, currents, 0.0)
    assert result.level_na == pytest.approx(4.5)
    assert result.t90_us == pytest.approx(10 * 4.5 / 4.6)


def test_crossing_just_inside_and_just_past_the_limit_time():
    # The time is returned as measured; the row's limit of 1000 us is signoff's
    early = measure(*ramp([(0, 0), (999, 0), (1000, 10), (4000, 10)]), 0.0).t90_us
    late = measure(*ramp([(0, 0), (1000, 0), (1001, 10), (4000, 10)]), 0.0).t90_us
    assert early < 1000 < late


def test_second_window_counts_from_its_own_event():
    # Release at 5 ms: the crossing 200 us after it gives 200 us, not 5200 us
    points = [(0, 0), (10, 10), (4000, 10), (4001, 0), (5000, 0), (5200, 10), (9000, 10)]
    times, currents = ramp(points)
    # The rise ends at 5200 us, level 9 nA at 5180 us
    assert measure(times, currents, 5e-3).t90_us == pytest.approx(180)


def test_overshoot_from_above_keeps_the_first_rise():
    # A rise to 100 nA at 1 us that decays to 10 nA never crosses 9 nA upward again
    times, currents = ramp([(0, 0), (1, 100), (500, 10), (4000, 10)])
    assert measure(times, currents, 0.0).t90_us == pytest.approx(0.09)


def test_above_the_level_from_the_event_on():
    times, currents = ramp([(0, 10), (4000, 10)])
    assert measure(times, currents, 0.0).t90_us == 0


@pytest.mark.parametrize("times, currents", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 4e-3], [1.0]),
    ([0.0, 2e-3, 1e-3, 4e-3], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 4e-3], [0.0, math.nan]),
    ([0.0, 4e-3], [0.0, "10"]),
    ([0.0, 3e-3], [0.0, 10.0]),
    ([1e-6, 4e-3], [0.0, 10.0]),
])
def test_garbled_or_short_waveforms_fail(times, currents):
    with pytest.raises(StartupError):
        measure(times, currents, 0.0)
