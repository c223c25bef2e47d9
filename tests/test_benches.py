"""The measures of the signoff testbenches in tb/, run by ngspice on stand-in cells whose output
current is known in closed form, against hand calculations and nutbias.startup."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nutbias.startup import measure

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss iout vbp vbn"


def stand_in(body):
    """A cell of the same ports whose output is one current source; vbp and vbn are tied off by
    1 Gohm so that the hold switches of the startup bench see a DC path."""
    return (f".subckt sbcs_symmetric {PORTS}\n{body}\n"
            "rbp vbp vss 1g\nrbn vbn vss 1g\n.ends\n")


def run_bench(bench, cell, tmp_path, vdd=None, deck=None):
    """Runs tb/BENCH.spice (or the deck text given) with its model and netlist lines swapped for
    the stand-in cell, as signoff swaps them for its own; returns {figure: [values]} of the
    'name = number' lines, and ngspice's output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if deck is None:
        deck = (ROOT / "tb" / f"{bench}.spice").read_text()
    kept = [line for line in deck.splitlines() if not line.lower().startswith((".include", ".lib"))]
    if vdd is not None:
        kept = [f".param vdd={vdd}" if line.startswith(".param vdd=") else line for line in kept]
    kept.insert(1, cell)
    (tmp_path / "run.spice").write_text("\n".join(kept) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M):
        figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, done.stdout


# Output current of 8 nA + 2 nA/V x vdd, into the 1 V load
LINEAR = stand_in("bout vdd iout i = 1e-9 * (8 + 2 * v(vdd))")


def test_line_regulation_by_hand(tmp_path):
    # I(2.2) = 12.4, I(3.3) = 14.6, I(3.6) = 15.2 nA: 100 x 2.8 / (1.4 x 14.6) = 13.699 %/V
    figures, _ = run_bench("line", LINEAR, tmp_path)
    assert figures["regulation"] == [pytest.approx(13.699, rel=1e-4)]


def test_line_regulation_is_a_magnitude(tmp_path):
    falling = stand_in("bout vdd iout i = 1e-9 * (20 - 2 * v(vdd))")
    # I(2.2) = 15.6, I(3.3) = 13.4, I(3.6) = 12.8 nA: 100 x 2.8 / (1.4 x 13.4) = 14.925 %/V
    figures, _ = run_bench("line", falling, tmp_path)
    assert figures["regulation"] == [pytest.approx(14.925, rel=1e-4)]


@pytest.mark.parametrize("vdd, slope", [(2.2, 100 * 2 / 12.4), (3.3, 100 * 2 / 14.6)])
def test_lowvdd_slope_by_hand(tmp_path, vdd, slope):
    figures, _ = run_bench("lowvdd", LINEAR, tmp_path, vdd=vdd)
    assert figures["slope"] == [pytest.approx(slope, rel=1e-4)]
    assert figures["iout"] == [pytest.approx(8 + 2 * vdd, rel=1e-6)]


def test_lowvdd_just_past_the_limit_reads_past_it(tmp_path):
    # 1.01 nA/V on 10 nA at 2.2 V: 10.1 %/V, just past the specification's 10 %/V
    cell = stand_in("bout vdd iout i = 1e-9 * (10 + 1.01 * (v(vdd) - 2.2))")
    figures, _ = run_bench("lowvdd", cell, tmp_path, vdd=2.2)
    assert figures["slope"][0] == pytest.approx(10.1, rel=1e-4)
    assert figures["slope"][0] > 10


def test_tempco_drift_by_hand(tmp_path):
    # 10 nA at 27 C, 0.02 nA/K: 8.66 nA at -40 C, 11.16 nA at 85 C, so 100 x 2.5 / 10 = 25 %
    cell = stand_in("bout vdd iout i = 1e-9 * (10 + 0.02 * (temper - 27))")
    figures, _ = run_bench("tempco", cell, tmp_path)
    assert figures["drift"] == [pytest.approx(25.0, rel=1e-4)]


def test_tempco_takes_the_spread_with_a_peak_inside(tmp_path):
    # A parabola with its top at 27 C: 10 nA there, 10 - 0.0004 x 67^2 = 8.2044 nA at -40 C
    cell = stand_in("bout vdd iout i = 1e-9 * (10 - 0.0004 * (temper - 27) * (temper - 27))")
    figures, _ = run_bench("tempco", cell, tmp_path)
    assert figures["drift"] == [pytest.approx(17.956, rel=1e-4)]


def startup_cell(ramp_points, release_points):
    """A cell whose output follows ramp_points (us, nA) from 0, flat to 4 ms, and
    release_points from 5 ms."""
    points = [(t * 1e-6, i) for t, i in ramp_points]
    points += [(4e-3, ramp_points[-1][1]), (4e-3 + 1e-6, 0.0)]
    points += [(5e-3 + t * 1e-6, i) for t, i in release_points]
    pwl = " ".join(f"{t:.9g} {i * 1e-9:.9g}" for t, i in points)
    return stand_in(f"iout_source vdd iout pwl({pwl})")


def test_startup_single_rise_by_hand(tmp_path):
    # 10 nA reached at 100 us after each event: level 9 nA, crossed at 90 us
    cell = startup_cell([(0, 0), (100, 10)], [(0, 0), (100, 10), (4100, 10)])
    figures, _ = run_bench("startup", cell, tmp_path)
    assert figures["t90_ramp"] == [pytest.approx(90, abs=0.5)]
    assert figures["t90_release"] == [pytest.approx(90, abs=0.5)]
    assert figures["iout_end"] == [pytest.approx(10, rel=1e-3), pytest.approx(10, rel=1e-3)]


def test_startup_takes_the_last_rise_as_nutbias_startup_does(tmp_path):
    # Design review, case 13: a kick through the level at 50 us, a fall to 2 nA, the level
    # regained near 2 ms. The bench's figure must equal nutbias.startup's on the same points.
    kick = [(0, 0), (50, 10), (100, 2), (1900, 2), (2000, 10)]
    cell = startup_cell(kick, [(0, 0), (100, 10), (4100, 10)])
    figures, _ = run_bench("startup", cell, tmp_path)
    times = [t * 1e-6 for t, _ in kick] + [4e-3]
    currents = [i for _, i in kick] + [10.0]
    assert measure(times, currents, 0.0).t90_us == pytest.approx(1987.5)
    assert figures["t90_ramp"] == [pytest.approx(1987.5, abs=1.0)]


def test_startup_that_rests_at_zero_prints_the_window(tmp_path):
    # Started after the ramp, but after the release the output stays at 3 nA, under 4.5 nA
    cell = startup_cell([(0, 0), (100, 10)], [(0, 0), (100, 3), (4100, 3)])
    figures, _ = run_bench("startup", cell, tmp_path)
    assert figures["t90_release"] == [4000]
    assert figures["iout_end"][1] == pytest.approx(3, rel=1e-3)


def test_startup_final_currents_in_both_orders(tmp_path):
    # Unequal finals after the two events, each way round: both are printed under iout_end
    for ramp_final, release_final in ((9.0, 12.0), (12.0, 9.0)):
        cell = startup_cell([(0, 0), (100, ramp_final)],
                            [(0, 0), (100, release_final), (4100, release_final)])
        folder = tmp_path / f"r{ramp_final:g}"
        folder.mkdir()
        figures, _ = run_bench("startup", cell, folder)
        assert figures["iout_end"] == [pytest.approx(ramp_final, rel=1e-3),
                                       pytest.approx(release_final, rel=1e-3)]


# Outputs that follow the supply (10 nA at 3.3 V) or the load voltage (10 nA at 1.0 V). After an
# interruption either one returns with its own 10 us ramp, so t90_return is the time at which that
# ramp reaches 90 % of 10 nA, counted from the start of the return.
FOLLOWS_SUPPLY = stand_in("bout vdd iout i = 1e-9 * 10 * v(vdd) / 3.3")
FOLLOWS_LOAD = stand_in("bout vdd iout i = 1e-9 * 10 * v(iout)")
RETURN_PARAMS = ".param vdd=3.3 toff=100u vlow=0 tfall=1u running=0"


def return_deck(toff, vlow, tfall, running=0, vdd=3.3):
    deck = (ROOT / "tb" / "startup_return.spice").read_text()
    assert RETURN_PARAMS in deck, "the parameter line of tb/startup_return.spice has changed"
    return deck.replace(RETURN_PARAMS, f".param vdd={vdd} toff={toff} vlow={vlow} tfall={tfall} "
                                       f"running={running}")


@pytest.mark.parametrize("cell, toff, vlow, tfall, t90", [
    # supply from 0 V: 0.9 x 3.3 V is reached 9 us into the ramp
    (FOLLOWS_SUPPLY, "100u", 0, "1u", 9.0),
    # supply from 0.5 V: (0.9 x 3.3 - 0.5) / 2.8 x 10 us; a return counted from the end of a 1 us
    # fall, or from the start of the fall, would read 99 us more or 100 us less
    (FOLLOWS_SUPPLY, "1m", 0.5, "100u", 8.8214),
    # load from 0.5 V to 1.0 V: 0.9 V is reached 8 us into the ramp
    (FOLLOWS_LOAD, "3m", 0.5, "1u", 8.0),
    # load from 0 V, as the supply goes to 0 V: 9 us
    (FOLLOWS_LOAD, "300u", 0, "100u", 9.0),
])
def test_startup_return_counts_from_the_return(tmp_path, cell, toff, vlow, tfall, t90):
    figures, _ = run_bench("startup_return", cell, tmp_path, deck=return_deck(toff, vlow, tfall))
    assert figures["t90_return"] == [pytest.approx(t90, abs=0.3)]
    assert figures["iout_end"] == [pytest.approx(10, rel=1e-3)]


def test_startup_return_takes_the_last_rise(tmp_path):
    # Design review, case 13, on the return: with toff = 100 us and a 1 us fall the return starts at
    # 1.101 ms. The output kicks through 9 nA at once, falls to 2 nA, and regains 10 nA from 2.0 to
    # 2.1 ms, so the last rise through 9 nA is at 2.0875 ms, 986.5 us after the return; the first
    # crossing would read about 4 us.
    pwl = "0 0 10u 10n 1.001m 10n 1.002m 0 1.101m 0 1.106m 10n 1.2m 2n 2.0m 2n 2.1m 10n 6m 10n"
    cell = stand_in(f"iout_source vdd iout pwl({pwl})")
    figures, _ = run_bench("startup_return", cell, tmp_path, deck=return_deck("100u", 0, "1u"))
    assert figures["t90_return"] == [pytest.approx(986.5, abs=1.0)]
    assert figures["iout_end"] == [pytest.approx(10, rel=1e-3)]


def test_startup_return_that_rests_under_the_level_prints_the_window(tmp_path):
    # An output that returns only to 4 nA (under the 4.5 nA floor of the level) reads 4000 us
    cell = stand_in("bout vdd iout i = 1e-9 * 4 * v(vdd) / 3.3")
    figures, _ = run_bench("startup_return", cell, tmp_path, deck=return_deck("1m", 0, "1u"))
    assert figures["t90_return"] == [4000]
    assert figures["iout_end"] == [pytest.approx(4, rel=1e-3)]


# An output of 10 nA x v(n) / vdd, where n follows the supply through 2 ms of RC. From the 10 us
# ramp at time 0 (running=0, the ramp's midpoint at 5 us) n reaches vdd x (1 - exp(-0.994 / 2)) =
# 0.3917 vdd just before the fall at 1 ms, so iout_before is 3.917 nA. With running=1 the operating
# point at time 0 already holds n at vdd, and iout_before is 10 nA.
FOLLOWS_SLOWLY = stand_in("rslow vdd n 2g\ncslow n vss 1p\nbout vdd iout i = 1e-9 * 10 * v(n) / 2.2")


@pytest.mark.parametrize("running, before", [(0, 10 * (1 - math.exp(-0.994 / 2))), (1, 10.0)])
def test_startup_return_from_the_running_point(tmp_path, running, before):
    deck = return_deck("1.2m", 0.8, "1u", running=running, vdd=2.2)
    figures, _ = run_bench("startup_return", FOLLOWS_SLOWLY, tmp_path, deck=deck)
    assert figures["iout_before"] == [pytest.approx(before, rel=2e-3)]


def test_startup_return_from_the_zero_state_shows_before_the_fall(tmp_path):
    # A cell whose operating point at vdd is the zero state: nothing flows before the fall, and
    # the output only appears 1.1 ms after the return at 2.201 ms (10 nA from 3.301 ms, through 9 nA
    # at 3.3009 ms: 1099.9 us)
    cell = stand_in("iout_source vdd iout pwl(0 0 3.3m 0 3.301m 10n 10m 10n)")
    deck = return_deck("1.2m", 0.8, "1u", running=1, vdd=2.2)
    figures, _ = run_bench("startup_return", cell, tmp_path, deck=deck)
    assert figures["iout_before"] == [pytest.approx(0, abs=1e-3)]
    assert figures["t90_return"] == [pytest.approx(1099.9, abs=0.5)]


# iout_before is read at 0.999 ms, 1 us before the fall starts. An output that steps from 10 nA to
# 0 half a microsecond before that point reads 0, and one that steps half a microsecond after it
# still reads 10 nA, so a reading taken after the fall has begun, or well before it, fails here.
@pytest.mark.parametrize("start, end, before", [("0.9985m", "0.99851m", 0.0),
                                                 ("0.9995m", "0.99951m", 10.0)])
def test_startup_return_reads_just_before_the_fall(tmp_path, start, end, before):
    cell = stand_in(f"iout_source vdd iout pwl(0 10n {start} 10n {end} 0 10m 0)")
    deck = return_deck("1.2m", 0.8, "1u", running=1, vdd=2.2)
    figures, _ = run_bench("startup_return", cell, tmp_path, deck=deck)
    assert figures["iout_before"] == [pytest.approx(before, abs=0.05)]


def test_line_sweep_off_its_points_prints_no_figure(tmp_path):
    # A deck whose sweep misses 3.6 V must leave the figure out, which signoff then fails
    deck = (ROOT / "tb" / "line.spice").read_text().replace("dc vsupply 2.2 3.6 0.1",
                                                              "dc vsupply 2.2 3.5 0.1")
    figures, out = run_bench("line", LINEAR, tmp_path, deck=deck)
    assert "regulation" not in figures
    assert "line: the sweep does not hold" in out


# Listed miss, not a pass: found by a run of the supply interruption bench at a dip to 1.4 V, where
# the output of the cell never falls under 90 % of its final value. The last upward crossing after
# the return then does not exist and the measure finds nothing: the deck prints 4000 us and signoff
# voids the run, where the figure should read 0 us. No row of the specification dips that little
# (the highest level of a row's dip is 0.8 V), so no row is affected. The deck is left as it is.
@pytest.mark.xfail(strict=True, reason="listed miss: a dip that the output rides through voids the "
                                       "run instead of reading 0 us")
def test_startup_return_through_a_shallow_dip_reads_zero(tmp_path):
    cell = stand_in("bout vdd iout i = 10n")
    figures, out = run_bench("startup_return", cell, tmp_path,
                             deck=return_deck("1.2m", 1.4, "1u", running=1, vdd=2.2))
    assert "error" not in out.lower()
    assert figures["t90_return"] == [0]
