"""The loop of a sized cell: the present design, the weak-inversion limits, the limits of each topology,
offsets, and inputs that must fail."""

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from nutbias import loop, scm
from nutbias.acm import level_voltage, thermal_voltage
from nutbias.design import load
from nutbias.loop import LoopError, solve
from nutbias.params import ParameterError, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "params_tt.csv"


@pytest.fixture(scope="module")
def table():
    return read(TABLE)


@pytest.fixture(scope="module")
def design():
    return load(ROOT / "design" / "sbcs_symmetric.toml")


@pytest.fixture(scope="module")
def simple():
    return load(CASES / "loop_simple.toml")


def variant(design, **edits):
    """design with devices edited (a dict of new fields, segment by name) or dropped (None)."""
    devices = []
    for device in design.devices:
        if device.name not in edits:
            devices.append(device)
        elif edits[device.name] is not None:
            changes = dict(edits[device.name])
            if "segment" in changes:
                changes["segment"] = design.segments[changes["segment"]]
            devices.append(replace(device, **changes))
    return replace(design, devices=tuple(devices))


def nominal_row():
    lines = (ROOT / "data" / "fault_estimates.txt").read_text().splitlines()
    header = lines[2].split()
    fields = next(line.split() for line in lines if line.startswith("nominal "))
    return dict(zip(header, [fields[0]] + [float(field) for field in fields[1:]]))


# Present design

def test_present_design_matches_the_fault_estimates_nominal(design, table):
    row = nominal_row()
    solution = solve(design, table)
    assert solution.core * 1e9 == pytest.approx(row["I_MP1_nA"], abs=5e-4)
    assert solution.output * 1e9 == pytest.approx(row["iout_nA"], abs=5e-4)
    assert solution.vx * 1e3 == pytest.approx(row["VX_mV"], abs=0.05)
    for role, key in (("MN1", "if1"), ("MN2", "if2")):
        assert solution.forward[role] == pytest.approx(row[key], abs=0.005)
    for role, key in (("MN7", "if7"), ("MN8", "if8")):
        assert solution.forward[role] == pytest.approx(row[key], abs=5e-4)


def test_branches_and_nodes_of_the_present_design(design, table):
    solution = solve(design, table)
    currents = solution.currents
    assert currents["MP1"] == solution.core == currents["MN3"]
    assert currents["MN1"] == pytest.approx(currents["MN3"] + currents["MN2"], rel=1e-12)
    assert currents["MN7"] == pytest.approx(currents["MN4"] + currents["MN8"], rel=1e-12)
    assert solution.output == pytest.approx(2 * solution.core, rel=1e-12)
    # MN3 and MN4 equal at equal currents, so X sits on Y
    assert solution.vx == pytest.approx(solution.vy, abs=1e-12)
    assert solution.reverse["MN1"] == pytest.approx(solution.forward["MN2"], rel=1e-12)
    # g1 from (4) at MN1's source: VT0 + n phit F(i_f1) with n1l20's row
    assert solution.voltages["g1"] == pytest.approx(
        0.8880 + 2.0441 * solution.phit * level_voltage(solution.forward["MN1"]), rel=1e-12)


def test_only_phit_follows_temperature(design, table):
    # Every term of the loop is phit times a function of the levels, so with one table the current
    # stays put and VX is PTAT.
    room, cold = solve(design, table, 27.0), solve(design, table, -40.0)
    assert cold.core == pytest.approx(room.core, rel=1e-9)
    assert cold.vx / room.vx == pytest.approx(thermal_voltage(-40.0) / thermal_voltage(27.0), rel=1e-9)


# Weak-inversion limits

def weak_symmetric(design, units_8):
    # alpha1 = 1 + 2 S2/S1 = 3, alpha2 = 1 + 2 units_8/100
    return variant(design, MN1={"series": 1}, MN2={"series": 1},
                   MN7={"segment": "n8l20", "units": 100}, MN8={"segment": "n8l20", "units": units_8})


def test_symmetric_cell_in_weak_inversion_gives_phit_ln_alpha(design, table):
    solution = solve(weak_symmetric(design, 101), table)
    assert max(solution.forward.values()) < 0.05
    assert solution.vx == pytest.approx(solution.phit * math.log(3.0), rel=0.01)


@pytest.mark.parametrize("units_8, alpha_2", [(100, "3"), (99, "2.98")])
def test_symmetric_cell_with_alpha2_at_or_below_alpha1_fails(design, table, units_8, alpha_2):
    with pytest.raises(LoopError, match=f"alpha1 = 3, which must stay below SCM2's alpha2 = {alpha_2}$"):
        solve(weak_symmetric(design, units_8), table)


def test_simple_cell_gives_phit_ln_k(simple, table):
    solution = solve(simple, table)
    assert solution.topology == "simple" and solution.vy == 0.0
    assert max(solution.forward["MN3"], solution.forward["MN4"]) < 0.02
    assert solution.vx == pytest.approx(solution.phit * math.log(8.0), rel=0.005)
    # SCM1 then works at the level (14.a) gives for VX/phit = ln K
    pair = scm.solve_voltage(solution.vx / solution.phit, 4.0)
    assert solution.forward["MN1"] == pytest.approx(pair.forward_1, rel=1e-3)


@pytest.mark.parametrize("units_3, units_4, k", [(1, 1, "1"), (1, 2, "0.5")])
def test_simple_cell_with_k_at_or_below_one_fails(simple, table, units_3, units_4, k):
    cell = variant(simple, MN3={"units": units_3}, MN4={"units": units_4})
    with pytest.raises(LoopError, match=f"K = S3/S4 above one, but K = {k}$"):
        solve(cell, table)


def test_simple_cell_needs_k_above_alpha(simple, table):
    # SCM1 has alpha = 4, so K = 4 gives no running point and K = 5 does
    with pytest.raises(LoopError, match="alpha1 = 4, which must stay below K = 4"):
        solve(variant(simple, MN3={"units": 4}), table)
    solution = solve(variant(simple, MN3={"units": 5}), table)
    assert solution.vx == pytest.approx(solution.phit * math.log(5.0), rel=0.01)


# Offsets

def test_mn3_offset_against_13(design, table):
    # With SCM2 in deep weak inversion (MN7 and MN8 eight times wider) VY holds still, and
    # d ln I / dVT3 = -(13) / n3, since a threshold shift moves MN3's VP by -dVT/n.
    cell = variant(design, MN7={"units": 8}, MN8={"units": 8})
    solution = solve(cell, table)
    assert solution.forward["MN7"] < 0.2
    alpha = solution.forward["MN1"] / solution.reverse["MN1"]
    hand = -scm.sensitivity(solution.forward["MN1"], alpha, solution.phit) / 2.0422
    step = 1e-4
    response = math.log(solve(cell, table, offsets={"MN3": step}).core
                        / solve(cell, table, offsets={"MN3": -step}).core) / (2 * step)
    assert response == pytest.approx(hand, rel=0.3)


def test_mn3_offset_of_the_present_design(design, table):
    # VY moves with the current here (i_f7 = 1.6): the loop is (13) for SCM1 less the same slope
    # for SCM2, 1.1 to 1.5 times (13) alone.
    solution = solve(design, table)
    slope = {}
    for triode, saturated in (("MN1", "MN2"), ("MN7", "MN8")):
        forward, reverse = solution.forward[triode], solution.reverse[triode]
        slope[triode] = (math.sqrt(1 + forward) - math.sqrt(1 + reverse)) / 2
    hand = -1.0 / (2.0422 * solution.phit * (slope["MN1"] - slope["MN7"]))
    step = 1e-4
    response = math.log(solve(design, table, offsets={"MN3": step}).core
                        / solve(design, table, offsets={"MN3": -step}).core) / (2 * step)
    assert response == pytest.approx(hand, rel=1e-3)
    alpha = solution.forward["MN1"] / solution.reverse["MN1"]
    alone = -scm.sensitivity(solution.forward["MN1"], alpha, solution.phit) / 2.0422
    assert 1.1 < response / alone < 1.5


def test_scm_offset_splits_the_pinch_off_voltages(design, table):
    # 1 mV on MN2 lowers its VP by 1 mV / n and X with it, so MN1's drain level rises off i_f2
    solution = solve(design, table, offsets={"MN2": 1e-3})
    shift = 1e-3 / 2.0441 / solution.phit
    assert level_voltage(solution.reverse["MN1"]) == pytest.approx(
        level_voltage(solution.forward["MN2"]) + shift, abs=1e-9)


@pytest.mark.parametrize("offsets, message", [
    ({"MS1": 1e-3}, "MS1 is a start-up device, outside the loop"),
    ({"MX9": 1e-3}, "no core device MX9"),
    ({"MN1": float("nan")}, "offset of MN1 must be a finite number"),
    ({"MN1": "1m"}, "offset of MN1 must be a finite number"),
])
def test_bad_offsets_fail(design, table, offsets, message):
    with pytest.raises(LoopError, match=message):
        solve(design, table, offsets=offsets)


# Designs and tables that don't fit

@pytest.mark.parametrize("edits, message", [
    ({"MN7": None}, "no MN7"),
    ({"MP1": None}, "no MP1"),
    ({"MPO": None}, "no MPO"),
    ({"MN4": {"units": 2}}, "MN3 and MN4 of one size"),
    ({"MN1": {"body": "x"}}, "MN1 .MN1. has its body on x"),
    ({"MP3": {"segment": "n8l20"}}, "MP3 .MP3. is a sky130_fd_pr__nfet_g5v0d10v5"),
    ({"MS1": {"name": "MX1"}}, "MX1 is not a core device"),
])
def test_design_that_does_not_fit_fails(design, table, edits, message):
    with pytest.raises(LoopError, match=message):
        solve(variant(design, **edits), table)


def test_two_output_devices_fail(design, table):
    extra = replace(next(device for device in design.devices if device.name == "MPO"), name="MPO2")
    with pytest.raises(LoopError, match="MPO, MPO2 all fit MPO"):
        solve(replace(design, devices=design.devices + (extra,)), table)


@pytest.mark.parametrize("topology", ["simple", "cascode", None])
def test_wrong_topology_fails(design, table, topology):
    cell = dict(design.data["cell"])
    if topology is None:
        del cell["topology"]
    else:
        cell["topology"] = topology
    message = "needs MN4's source at vss" if topology == "simple" else "topology is"
    with pytest.raises(LoopError, match=message):
        solve(replace(design, data={**design.data, "cell": cell}), table)


def test_missing_table_row_fails(design):
    with pytest.raises(LoopError, match="MN1: segment n1l20: .*W = 1 um lies outside .* widths of L = 20 um"):
        solve(design, read(CASES / "acm_no_n1l20.csv"))


def test_table_row_of_another_geometry_fails(design, table):
    rows = tuple(replace(row, w=4.0) if row.segment == "n8l20" else row for row in table.rows)
    with pytest.raises(LoopError, match="segment n8l20 is .* 8/20 in the design but .* 4/20"):
        solve(design, replace(table, rows=rows))


@pytest.mark.parametrize("name, message", [
    ("acm_garbled.csv", "could not convert"),
    ("acm_short_row.csv", "7 fields"),
    ("no_such_table.csv", "No such file"),
])
def test_missing_or_garbled_table_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        read(CASES / name)


# The root search

def test_root_just_inside_the_bracket_is_found():
    low, high = loop.BRACKET
    root = high / 1.02
    assert loop.single_root(lambda x: math.log(x / root), low, high) == pytest.approx(root, rel=1e-9)


def test_root_just_past_the_bracket_fails():
    low, high = loop.BRACKET
    with pytest.raises(LoopError, match="0 roots"):
        loop.single_root(lambda x: math.log(x / (high * 1.02)), low, high)


@pytest.mark.parametrize("first, second", [(-10.0, -7.0), (-9.95, -7.05)])
def test_two_roots_fail(first, second):
    # on grid points and between them
    with pytest.raises(LoopError, match="2 roots"):
        loop.single_root(lambda x: (math.log10(x) - first) * (math.log10(x) - second), 1e-12, 1e-5)


def test_scm_devices_take_the_source_rows_of_a_per_corner_table(design):
    roles = read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0)
    source = read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0, "source")
    gate = read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0, "gate")
    mixed, all_source, all_gate = (solve(design, table) for table in (roles, source, gate))
    for role in ("MN1", "MN2", "MN7", "MN8"):
        assert mixed.specific[role] == all_source.specific[role] != all_gate.specific[role]
    for role in ("MP1", "MN3", "MN4"):
        assert mixed.specific[role] == all_gate.specific[role] != all_source.specific[role]


def test_tool_plan_from_the_extracted_table_runs_at_its_target(tmp_path):
    # A second computation of the same cell: the first plan of nutbias size puts SCM1 and SCM2 at VX = VY
    # for 5 nA with the source rows and their factor on phit, rounds SCM2 to whole units (S8/S7 = 6.548
    # to 6.5, -0.88 %) and solves its own loop again, and the loop of that design must find that current.
    # Leaving the factor out of either side moves it by tens of percent.
    from nutbias import params, size, topology
    from nutbias.design import load
    table = params.read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0)
    plan = topology.symmetric(table, 5e-9, 2, 4.0, 17.6, triode_7_series=1)
    out = tmp_path / "plan.toml"
    out.write_text(size.design_text(plan, "plan", "test"))
    solution = solve(load(out), table, 27.0)
    assert plan.levels["current"] == pytest.approx(4.956e-9, rel=1e-3)
    assert solution.core == pytest.approx(plan.levels["current"], rel=2e-4)
    assert table.for_role("MN1").segment("n1l20").phit_factor == pytest.approx(1.3876)
    assert solution.vx == pytest.approx(0.1031, abs=0.0005)


# Devices read at their own levels

DATA = ROOT / "data" / "g5v0d10v5.csv"
LADDER = (0.0001, 0.001, 0.01, 0.1, 1.0, 10.0, 100.0)


def ladder_file(tmp_path, sheet_slope=0.0, levels=LADDER, name="levels.csv", segments=None):
    """Every tt 27 C row of the main table repeated at levels, its sheet current times
    level**sheet_slope (for the segments named, or all), so that a slope of zero gives the main table's
    rows at every level."""
    lines = DATA.read_text().splitlines()
    header = [line for line in lines if not line.startswith("#")][0].split(",")
    rows = ["# flat ladder made by tests/test_loop.py",
            "model,corner,temp_c,method,segment,w_um,l_um,level,n,vt0_v,is_a,ish_a,phit_factor,worst_error"]
    for line in lines:
        fields = line.split(",")
        if len(fields) != len(header) or fields[1:3] != ["tt", "27"]:
            continue
        row = dict(zip(header, fields))
        for level in levels:
            scale = level ** sheet_slope if segments is None or row["segment"] in segments else 1.0
            rows.append(",".join([row["model"], "tt", "27", row["method"], row["segment"], row["w_um"], row["l_um"],
                                  f"{level:g}", row["n"], row["vt0_v"], f"{float(row['is_a']) * scale:.6e}",
                                  f"{float(row['ish_a']) * scale:.6e}", row["phit_factor"], "0.01"]))
    path = tmp_path / name
    path.write_text("\n".join(rows) + "\n")
    return path


def device(design, name):
    return next(item for item in design.devices if item.name == name)


def test_flat_ladder_reads_each_device_at_the_middle_of_its_span(tmp_path, simple):
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path))
    solution = solve(simple, table, 27.0)
    assert set(solution.levels) == {"MP1", "MN1", "MN2", "MN3", "MN4"}
    # SCM1 spans i_f1 at vss to i_r1 at X, so both of its devices read at sqrt(i_f1 i_r1); the flat
    # ladder keeps every local level nominal
    middle = math.sqrt(solution.forward["MN1"] * solution.reverse["MN1"])
    assert solution.levels["MN1"] == pytest.approx(middle, rel=1e-6)
    assert solution.levels["MN2"] == pytest.approx(middle, rel=1e-6)
    # MN3 and MN4 share their gate: one level between MN3's at X and MN4's at vss
    assert solution.levels["MN3"] == pytest.approx(solution.levels["MN4"], rel=1e-6)
    assert solution.forward["MN3"] < solution.levels["MN3"] < solution.forward["MN4"]
    assert solution.levels["MP1"] == pytest.approx(solution.forward["MP1"], rel=1e-6)


def test_pair_of_the_simple_cell_takes_the_source_factor(tmp_path, simple):
    # In weak inversion VX = k phit ln K with the source rows' factor of MN3 and MN4
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path))
    solution = solve(simple, table, 27.0)
    factor = table.scm.segment("n8l20").phit_factor
    ratio = (loop.aspect(device(simple, "MN3")) / loop.aspect(device(simple, "MN4"))
             * solution.currents["MN4"] / solution.currents["MN3"])
    assert factor > 1.2
    assert solution.vx == pytest.approx(factor * solution.phit * math.log(ratio), rel=0.03)


def test_sheet_current_read_at_the_level_moves_the_output(tmp_path, simple):
    flat = solve(simple, read(DATA, "tt", 27.0, levels=ladder_file(tmp_path)), 27.0)
    falling = solve(simple, read(DATA, "tt", 27.0, levels=ladder_file(tmp_path, -0.1, name="falling.csv",
                                                                     segments=("n1l20",))), 27.0)
    # VX of the simple cell is set by the pair, so SCM1 holds its levels and its current follows its
    # sheet current, read at SCM1's level
    scale = falling.levels["MN1"] ** -0.1
    assert abs(scale - 1) > 0.05
    assert falling.output / flat.output == pytest.approx(scale, rel=0.01)


def test_levels_that_do_not_settle_fail(tmp_path, simple, monkeypatch):
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path, -0.1, segments=("n1l20",)))
    monkeypatch.setattr(loop, "LEVEL_PASSES", 2)
    with pytest.raises(LoopError, match="did not settle within 2 passes"):
        solve(simple, table, 27.0)


@pytest.mark.parametrize("ratio, halved", [(0.49, False), (0.51, True)])
def test_passes_that_stop_halving_their_move_take_half_steps(tmp_path, simple, monkeypatch, ratio, halved):
    # On a flat ladder every read gives the same rows, so the passes follow a made-up map of the levels:
    # each pass asks for the target times (read / target) ** -ratio, which flips the error and shrinks it
    # by ratio. Full steps then move by ratio times the move before, and past one half the rest take half
    # steps, which land on the target at once for a ratio near one half.
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path))
    target = solve(simple, table, 27.0).levels
    reads = []
    read_rows = loop._read

    def recorded(design, table, globals_, levels):
        reads.append(dict(levels))
        return read_rows(design, table, globals_, levels)

    def asked(cell, loop_, core, globals_):
        if not reads:
            return {role: 1.5 * level for role, level in target.items()}
        return {role: level * (reads[-1][role] / level) ** -ratio for role, level in target.items()}

    monkeypatch.setattr(loop, "_read", recorded)
    monkeypatch.setattr(loop, "_levels", asked)
    solution = solve(simple, table, 27.0)
    assert solution.levels["MN1"] == pytest.approx(target["MN1"], rel=1e-5)
    first, second, third = (reads[k]["MN1"] / target["MN1"] for k in range(3))
    assert first == pytest.approx(1.5) and second == pytest.approx(1.5 ** -ratio)
    if halved:
        assert third == pytest.approx(math.sqrt(second * second ** -ratio))
    else:
        assert third == pytest.approx(second ** -ratio)


def test_level_outside_the_ladder_fails(tmp_path, simple):
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path, levels=(1.0, 10.0, 100.0)))
    with pytest.raises(LoopError, match=r"M[NP]\d: .* is outside the (gate|source) rows. levels 1 to 100"):
        solve(simple, table, 27.0)


def test_level_table_needs_both_methods(tmp_path, simple):
    table = read(DATA, "tt", 27.0, "source", levels=ladder_file(tmp_path))
    with pytest.raises(LoopError, match="needs both the gate and the source rows"):
        solve(simple, table, 27.0)


def test_threshold_gap_between_scm_segments_moves_vy_by_hand(tmp_path, design):
    # MN8 with a VT0 higher by 10 mV: at the shared gate MN7's pinch-off sits about 10 mV / n above MN8's
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path))
    solution = solve(design, table, 27.0)
    cell = solution.cell
    reads = loop._read(design, table, loop._global_rows(cell, table), solution.levels)
    settled = loop._Loop(cell, table, solution.phit, {}, reads)
    one, two = settled.parts["MN7"], settled.parts["MN8"]
    currents, phit, gap = solution.currents, solution.phit, 0.01
    raised = replace(two, vt0=two.vt0 + gap)
    forward_8 = currents["MN8"] / two.specific
    vy_low = settled._scm_apart(currents["MN7"], one, two, forward_8)[0]
    vy_high = settled._scm_apart(currents["MN7"], one, raised, forward_8)[0]
    # by hand: f7 phit F(i_r7) = f8 phit F(i_f8) + VP7 - VP8, i_f7 = i_r7 + I7/I_S7
    head = two.factor * phit * level_voltage(forward_8)
    apart = (two.vt0 + gap - one.vt0) / one.n + (vy_high + head) * (two.n / one.n - 1.0)
    reverse_7 = loop.inversion_level((head + apart) / (one.factor * phit))
    forward_7 = reverse_7 + currents["MN7"] / one.specific
    by_hand = one.factor * phit * (level_voltage(forward_7) - level_voltage(reverse_7))
    assert vy_high == pytest.approx(by_hand, rel=1e-6)
    # a weaker MN8 carries its current at a lower VY: about 10 mV / n less in weak inversion
    assert vy_low - vy_high == pytest.approx(gap / one.n, rel=0.25)


def test_settled_loop_whose_wide_search_moves_the_root_fails(tmp_path, simple, monkeypatch):
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path))
    original, calls = loop.single_root, []

    def moved(function, low, high, points=loop.GRID_POINTS, vector=False):
        root = original(function, low, high, points, vector)
        calls.append(points)
        # only the wide search that follows a settled pass's near search is moved
        settled = len(calls) > 1 and calls[-2] == loop.NEAR_POINTS and points == loop.GRID_POINTS
        return 2.0 * root if settled else root

    monkeypatch.setattr(loop, "single_root", moved)
    with pytest.raises(LoopError, match="the settled loop has its running point at .* away from the last pass"):
        solve(simple, table, 27.0)


# The factor on phit integrated along the channel

def channel_rows(factors, levels=(0.01, 0.1, 1.0, 10.0, 100.0)):
    from nutbias.params import Parameters
    return [Parameters("n1l20", loop.NFET, 1.0, 20.0, 1.43, 0.89, 2e-7, "source", factor, level)
            for level, factor in zip(levels, factors)]


def test_channel_of_one_factor_is_f_times_relation_4():
    channel = loop._Channel(channel_rows([1.4] * 5), 1.0)
    for level in (0.02, 0.3, 3.0, 40.0):
        assert channel.head(level) == pytest.approx(1.4 * level_voltage(level), rel=5e-5, abs=1e-4)
        assert channel.level(channel.head(level)) == pytest.approx(level, rel=1e-6)
    assert channel.head(3.0) == pytest.approx(0.0, abs=1e-9)


def test_channel_integrates_a_factor_that_moves_with_the_level():
    # f falls linearly in ln(level) from 1.5 at 0.01 to 1.3 at 100; by quadrature, integral of f dF from 3
    from scipy.integrate import quad
    levels = (0.01, 0.1, 1.0, 10.0, 100.0)
    factor = lambda i: 1.5 - 0.2 * (math.log(i) - math.log(0.01)) / (math.log(100.0) - math.log(0.01))  # noqa: E731
    channel = loop._Channel(channel_rows([factor(level) for level in levels], levels), 1.0)
    for level in (0.05, 0.5, 20.0):
        by_hand = quad(lambda x: factor(math.exp(x)) * 0.5 * (1 + math.sqrt(1 + math.exp(x))), math.log(3.0),
                       math.log(level))[0]
        assert channel.head(level) == pytest.approx(by_hand, abs=2e-4)
    # As the current of a span of levels (0.05 s, 0.2 s) grows, its voltage moves with the factors at the
    # ends, f(i) i dF/di, by hand
    step = 1e-3
    span = lambda scale: channel.head(0.2 * scale) - channel.head(0.05 * scale)  # noqa: E731
    moved = (span(math.exp(step)) - span(math.exp(-step))) / (2 * step)
    ends = sum(sign * factor(i) * 0.5 * (1 + math.sqrt(1 + i)) for sign, i in ((1, 0.2), (-1, 0.05)))
    assert moved == pytest.approx(ends, abs=5e-4)
    assert moved == pytest.approx(0.0203, abs=1e-3)


def test_channel_off_its_grid_fails():
    channel = loop._Channel(channel_rows([1.4] * 5), 1.0)
    with pytest.raises(LoopError, match="outside the channel's grid"):
        channel.head(1e-9)
    with pytest.raises(LoopError, match="outside the channel's grid"):
        channel.level(1e6)


def test_anchored_channel_holds_the_row_at_its_level():
    levels = (0.01, 0.1, 1.0, 10.0, 100.0)
    rows = channel_rows([1.5, 1.45, 1.4, 1.35, 1.3], levels)
    for local in (0.037, 0.5, 7.3):
        channel = loop._Channel(rows, 1.3, anchor=(local, 1.37))
        assert channel.head(local) == pytest.approx(1.37 * level_voltage(local), rel=1e-12, abs=1e-12)


def test_anchored_channel_of_one_factor_is_f_times_relation_4():
    channel = loop._Channel(channel_rows([1.4] * 5), 1.0, anchor=(0.5, 1.4))
    assert channel.head(0.5) == pytest.approx(1.4 * level_voltage(0.5), rel=1e-12)
    for level in (0.02, 0.3, 3.0, 40.0):
        assert channel.head(level) == pytest.approx(1.4 * level_voltage(level), rel=5e-5, abs=1e-4)
        assert channel.level(channel.head(level)) == pytest.approx(level, rel=1e-6)


# Stacks read with their current share

def flat_share(share, currents=(1e-12, 1e-4)):
    """A share curve as StackCurrents.curve gives it, one share at every current."""
    return tuple(math.log(current) for current in currents), tuple(share for _ in currents)


@pytest.mark.parametrize("share", [0.9, 1.2])
def test_constant_share_scales_the_levels(share):
    rows = channel_rows([1.5, 1.45, 1.4, 1.35, 1.3])
    plain = loop._Channel(rows, 1.0)
    stack = loop._Channel(rows, 1.0, flat_share(share), 1e-8)
    for level in (0.02, 0.3, 3.0, 40.0):
        assert stack.plain(share * level) == pytest.approx(level, rel=1e-9)
    # on the points of the channel's grid the heads are the plain channel's own
    for point in (300, 700, 1000):
        effective = math.exp(loop._Channel.GRID[point])
        assert stack.head(effective) == pytest.approx(plain.head(effective / share), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("level", [0.02, 0.3, 3.0, 40.0])
def test_constant_share_scales_the_levels_between_grid_points(level):
    rows = channel_rows([1.5, 1.45, 1.4, 1.35, 1.3])
    plain = loop._Channel(rows, 1.0)
    stack = loop._Channel(rows, 1.0, flat_share(0.9), 1e-8)
    assert stack.head(0.9 * level) == pytest.approx(plain.head(level), rel=1e-9, abs=1e-12)


def test_share_that_falls_faster_than_the_level_rises_fails():
    # From 1 to 0.5 across a span of ln(current): over 0.5 the share falls at up to twice the rate of
    # the level, over 1.25 at no more than 0.8 of it
    rows = channel_rows([1.4] * 5)
    start = math.log(1e-8)
    loop._Channel(rows, 1.0, ((start, start + 1.25), (1.0, 0.5)), 1e-8)
    with pytest.raises(LoopError, match="falls faster than its level rises"):
        loop._Channel(rows, 1.0, ((start, start + 0.5), (1.0, 0.5)), 1e-8)


def test_inside_the_stack_current_table():
    # one segment carries 10 nA at level 1, so the table spans the levels 0.1 to 10
    channel = loop._Channel(channel_rows([1.4] * 5), 1.0, flat_share(0.9, (1e-9, 1e-7)), 1e-8)
    for level in (0.1, 1.0, 10.0):
        assert channel.inside(0.9 * level)
    for level in (0.1 * (1 - 1e-6), 10.0 * (1 + 1e-6), 0.05, 20.0):
        assert not channel.inside(0.9 * level)
    assert loop._Channel(channel_rows([1.4] * 5), 1.0).inside(1e4)


CURRENT_HEADER = "model,corner,temp_c,segment,w_um,l_um,series,level,id_a,share"


def share_file(tmp_path, segments, currents=(1e-12, 1e-4), counts=(2, 16), share=1.0, name="shares.csv"):
    """A stack current table at tt and 27 C: for each segment (name, W) and count, one share at every
    current. The level column is the current over 10 nA and is not read by the loop."""
    rows = ["# made up by tests/test_loop.py", CURRENT_HEADER]
    for segment, width in segments:
        for count in counts:
            rows += [f"{loop.NFET},tt,27,{segment},{width:g},20,{count},{current / 1e-8:.6g},{current:.6e},{share:g}"
                     for current in currents]
    path = tmp_path / name
    path.write_text("\n".join(rows) + "\n")
    return path


SEGMENTS = (("n1l20", 1.0), ("n8l20", 8.0), ("n6p3l20", 6.3))


# The main table and the ladders below are the committed per-corner table's tt 27 C rows (ladder_file)

@pytest.mark.parametrize("name", ["simple", "design"])
def test_stack_shares_of_one_leave_the_loop_alone(tmp_path, request, name):
    cell = request.getfixturevalue(name)
    ladder = ladder_file(tmp_path)
    alone = solve(cell, read(DATA, "tt", 27.0, levels=ladder), 27.0)
    shared = solve(cell, read(DATA, "tt", 27.0, levels=ladder, shares=share_file(tmp_path, SEGMENTS)), 27.0)
    assert shared.output == pytest.approx(alone.output, rel=1e-9)
    assert shared.vx == pytest.approx(alone.vx, rel=1e-9)
    for role, level in alone.levels.items():
        assert shared.levels[role] == pytest.approx(level, rel=1e-9)


@pytest.mark.parametrize("low, high, outside", [(0.99, 1.01, False), (0.99, 0.99, True), (1.01, 1.01, True)])
def test_stack_that_runs_outside_the_share_table_fails(tmp_path, simple, low, high, outside):
    # MN1 and MN2 of the simple cell are stacks of n1l20. The table's ends are set from the lowest and the
    # highest current of one segment at their running levels (MN1's forward and reverse ends, MN2's own),
    # which a share of one leaves where they are without the table.
    ladder = ladder_file(tmp_path)
    solution = solve(simple, read(DATA, "tt", 27.0, levels=ladder), 27.0)
    ends = []
    for role, levels in (("MN1", (solution.forward["MN1"], solution.reverse["MN1"])),
                         ("MN2", (solution.forward["MN2"],))):
        device = device_of(simple, role)
        ends += [level * solution.specific[role] * device.series / device.units for level in levels]
    shares = share_file(tmp_path, SEGMENTS[:1], (low * min(ends), high * max(ends)))
    table = read(DATA, "tt", 27.0, levels=ladder, shares=shares)
    if outside:
        with pytest.raises(LoopError, match=r"simple.*: MN[12]: its level .* lies outside the stack current table"):
            solve(simple, table, 27.0)
    else:
        assert solve(simple, table, 27.0).output == pytest.approx(solution.output, rel=1e-9)


def device_of(design, role):
    return next(item for item in design.devices if item.name == role)


@pytest.mark.parametrize("counts, segments, message", [
    ((2, 8), SEGMENTS, "MN1: .* a stack of 12 segments of n1l20 is outside the table's counts 1 to 8"),
    ((2, 16), SEGMENTS[1:], "MN[12]: .* no stack current rows of n1l20 at tt and 27 C"),
])
def test_stack_past_the_share_table_counts_fails(tmp_path, simple, counts, segments, message):
    # MN3 and MN4 of the simple cell are single segments and need no rows
    shares = share_file(tmp_path, segments, counts=counts)
    table = read(DATA, "tt", 27.0, levels=ladder_file(tmp_path), shares=shares)
    with pytest.raises(LoopError, match=message):
        solve(simple, table, 27.0)


def test_width_between_rows_reads_in_one_over_w(design, tmp_path):
    # MN1 and MN2 of the drawn cell on a 1.5 um segment: the model takes the 1 and 2 um rows in 1/W
    # (a third of the way from the 2 um row), and a segment renamed at a row's own width takes that row
    from nutbias import params
    table = params.read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0)
    text = design.path.read_text()
    wide = text.replace('[segment.n1l20]\nmodel = "sky130_fd_pr__nfet_g5v0d10v5"\nw = 1.0',
                        '[segment.n1l20]\nmodel = "sky130_fd_pr__nfet_g5v0d10v5"\nw = 1.5').replace("n1l20", "n1p5l20")
    assert wide != text
    path = tmp_path / "wide.toml"
    path.write_text(wide)
    solution = solve(load(path), table, 27.0)
    low, high = (table.for_role("MN1").segment(name) for name in ("n1l20", "n2l20"))
    sheet = high.sheet + (1 / 1.5 - 1 / 2) / (1 - 1 / 2) * (low.sheet - high.sheet)
    one = next(device for device in load(path).devices if device.name == "MN2")
    assert solution.specific["MN2"] == pytest.approx(sheet * 1.5 * one.units / (20 * one.series), rel=1e-9)


def test_width_between_rows_too_far_apart_fails(design, tmp_path):
    from nutbias import params
    table = params.read(ROOT / "data" / "g5v0d10v5.csv", "tt", 27.0)
    text = design.path.read_text().replace('[segment.n8l20]\nmodel = "sky130_fd_pr__nfet_g5v0d10v5"\nw = 8.0',
                                           '[segment.n8l20]\nmodel = "sky130_fd_pr__nfet_g5v0d10v5"\nw = 5.0')
    text = text.replace("n8l20", "n5l20")
    path = tmp_path / "far.toml"
    path.write_text(text)
    # 5 um lies between the 4 um row and the 6.3 um row, 1.58 times apart, and reads
    solve(load(path), table, 27.0)
    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(line for line in (ROOT / "data" / "g5v0d10v5.csv").read_text().splitlines()
                             if ",n4l20," not in line and ",n6p3l20," not in line) + "\n")
    with pytest.raises(LoopError, match=r"segment n5l20 of W = 5 um lies between rows n2l20 and n8l20 .* more than 2 times apart"):
        solve(load(path), params.read(cut, "tt", 27.0), 27.0)
