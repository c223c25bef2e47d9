import re

import numpy as np
import pytest

from nutbias.extract import (ExtractError, fit_sweep, forward_level, pinch_off_term, read_table,
                             thermal_voltage)

PHIT = thermal_voltage(27.0)


def acm_curve(n=2.0, vt0=0.9, i_s=50e-9, floor=2e-12, step=0.005):
    vg = np.arange(0.0, 2.0 + step / 2, step)
    return vg, i_s * forward_level((vg - vt0) / n / PHIT) + floor


def test_pinch_off_equals_source_at_level_three():
    # relation (4) by hand: sqrt(4) - 2 + ln(sqrt(4) - 1) = 0
    assert pinch_off_term(3.0) == pytest.approx(0.0, abs=1e-12)
    assert pinch_off_term(0.01) == pytest.approx(np.sqrt(1.01) - 2 + np.log(np.sqrt(1.01) - 1))


def test_forward_level_round_trip():
    levels = np.array([1e-4, 0.1, 1.0, 3.0, 30.0, 300.0])
    assert forward_level(pinch_off_term(levels)) == pytest.approx(levels, rel=1e-9)


def test_fit_recovers_acm_values():
    vg, current = acm_curve(n=1.9, vt0=0.85, i_s=40e-9)
    fit = fit_sweep(vg, current)
    assert fit.n == pytest.approx(1.9, rel=0.01)
    assert fit.vt0 == pytest.approx(0.85, abs=0.005)
    assert fit.i_s == pytest.approx(40e-9, rel=0.02)
    assert fit.sheet(w=2.0, l=20.0) == pytest.approx(400e-9, rel=0.02)


def test_fit_scales_with_current():
    vg, current = acm_curve(i_s=20e-9)
    _, doubled = acm_curve(i_s=40e-9)
    assert fit_sweep(vg, doubled).i_s / fit_sweep(vg, current).i_s == pytest.approx(2.0, rel=0.02)


def test_fit_does_not_depend_on_sweep_direction():
    vg, current = acm_curve()
    forward = fit_sweep(vg, current)
    backward = fit_sweep(vg[::-1], current[::-1])
    assert (backward.n, backward.vt0, backward.i_s) == pytest.approx((forward.n, forward.vt0, forward.i_s))


def test_fit_takes_pmos_signs():
    vg, current = acm_curve()
    fit = fit_sweep(-vg, -current)
    assert fit.vt0 == pytest.approx(0.9, abs=0.005)


def test_sweep_that_stops_in_weak_inversion_fails():
    vg, current = acm_curve(vt0=1.8)
    with pytest.raises(ExtractError, match="reaches 3"):
        fit_sweep(vg[vg < 1.6], current[vg < 1.6])


def test_sweep_under_the_floor_fails():
    vg = np.linspace(0, 2, 100)
    with pytest.raises(ExtractError, match="leakage floor"):
        fit_sweep(vg, np.full_like(vg, 2e-12))


@pytest.mark.parametrize("change", ["nan", "length", "short", "repeat"])
def test_bad_sweeps_fail(change):
    vg, current = acm_curve()
    if change == "nan":
        current[50] = np.nan
    elif change == "length":
        current = current[:-1]
    elif change == "short":
        vg, current = vg[:5], current[:5]
    else:
        vg[10] = vg[11]
    with pytest.raises(ExtractError):
        fit_sweep(vg, current)


def test_read_table(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" v-sweep i(va) i(vb)\n 0.0 1e-12 2e-12\n 0.1 3e-12 4e-12\n")
    names, data = read_table(table)
    assert names == ["v-sweep", "i(va)", "i(vb)"]
    assert data.shape == (2, 3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep i(va)\n", "no data rows"),
    (" v-sweep i(va)\n 0.0 1e-12 5\n", "expected 2 columns"),
    (" v-sweep i(va)\n 0.0 one\n", "not a number"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    table = tmp_path / "sweep.txt"
    table.write_text(text)
    with pytest.raises(ExtractError, match=message):
        read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ExtractError, match="no such"):
        read_table(tmp_path / "absent.txt")


# Per-corner extraction: both fits, the sweeps and the tables

import os
import shutil
import subprocess
from pathlib import Path

from scipy.optimize import least_squares
from scipy.special import lambertw

from nutbias import acm, extract, sweep
from nutbias.extract import fit_gate, fit_source, fit_source_curve, unique_minimum, window

ROOT = Path(__file__).resolve().parent.parent
NFET, PFET = sweep.NFET, sweep.PFET
SHEET, W, L = 240e-9, 8.0, 20.0
SPECIFIC = SHEET * W / L


def acm_current(specific, normalised):
    """I_S i_f with i_f from relation (4), one point at a time through nutbias.acm."""
    return specific * np.array([acm.inversion_level(value) for value in np.atleast_1d(normalised)])


def gate_sweep(n=1.9, vt0=0.85, specific=SPECIFIC):
    vg = np.arange(0.0, 2.5 + 1e-9, 0.005)
    return vg, acm_current(specific, (vg - vt0) / (n * PHIT))


def source_sweeps(n=1.4, vt0=0.9, specific=SPECIFIC, factor=1.3, gates=np.arange(0.5, 2.0 + 1e-9, 0.1)):
    vs = np.arange(-0.3, 2.0 + 1e-9, 0.002)
    return gates, vs, [acm_current(specific, ((gate - vt0) / n - vs) / (factor * PHIT)) for gate in gates]


def test_log_level_inverts_relation_4():
    levels = np.array([1e-8, 0.1, 3.0, 17.6, 1e3])
    assert np.exp(extract.log_level(pinch_off_term(levels))) == pytest.approx(levels, rel=1e-9)
    assert np.all(np.isfinite(extract.log_level(np.array([-5000.0, 5000.0]))))


def test_window_scales_with_aspect_ratio():
    assert window(1.0, 20.0) == pytest.approx((1e-9, 100e-9))
    assert window(8.0, 20.0) == pytest.approx((8e-9, 800e-9))
    assert window(16.0, 1.0) == pytest.approx((320e-9, 32e-6))


def test_gate_fit_recovers_synthetic_acm_curve():
    vg, current = gate_sweep()
    fit = fit_gate(vg, current, window(W, L))
    assert fit.n == pytest.approx(1.9, rel=0.01)
    assert fit.vt0 == pytest.approx(0.85, rel=0.01)
    assert fit.i_s * L / W == pytest.approx(SHEET, rel=0.01)
    assert fit.worst_error < 1e-6


def test_source_fit_recovers_synthetic_acm_curves():
    gates, vs, currents = source_sweeps()
    fit = fit_source(gates, vs, currents, window(W, L))
    assert fit.n == pytest.approx(1.4, rel=0.01)
    assert fit.vt0 == pytest.approx(0.9, rel=0.01)
    assert fit.i_s * L / W == pytest.approx(SHEET, rel=0.01)
    assert fit.factor == pytest.approx(1.3, rel=0.01)
    assert fit.worst_error < 1e-6
    # in weak inversion gms phit / ID tends to 1/factor
    assert fit.peak == pytest.approx(1 / 1.3, rel=0.01)


def test_source_fit_of_doubled_current_doubles_specific_current():
    gates, vs, currents = source_sweeps()
    single = fit_source(gates, vs, currents, window(W, L))
    double = fit_source(gates, vs, [2 * current for current in currents], window(W, L))
    assert double.i_s / single.i_s == pytest.approx(2.0, rel=0.01)


def test_swapped_sense_fails():
    # a current of the other sign, as from the drain and source sense swapped
    gates, vs, currents = source_sweeps()
    with pytest.raises(ExtractError, match="sense"):
        fit_source(gates, vs, [-current for current in currents], window(W, L))
    vg, current = gate_sweep()
    with pytest.raises(ExtractError, match="sense"):
        fit_gate(vg, -current, window(W, L))


def test_swept_drain_in_place_of_source_fails():
    # a saturated drain barely moves the current, so the sweep never crosses the window
    vd = np.arange(-0.3, 2.0 + 1e-9, 0.002)
    current = 300e-9 * (1 + 0.01 * vd)
    with pytest.raises(ExtractError, match="does not cover the window"):
        fit_source_curve(vd, current, window(W, L))


def test_vp_that_does_not_rise_with_vg_fails():
    gates, vs, currents = source_sweeps()
    currents[8], currents[9] = currents[9], currents[8]
    with pytest.raises(ExtractError, match="VP does not rise with VG"):
        fit_source(gates, vs, currents, window(W, L))


def test_vp_zero_outside_the_gates_fails():
    gates, vs, currents = source_sweeps(vt0=0.3)
    with pytest.raises(ExtractError, match="VP = 0 is not among them"):
        fit_source(gates, vs, currents, window(W, L))


def test_too_few_gates_fail():
    # only 0.6 to 1.0 V reach the window's top at VS = -0.3 V
    gates, vs, currents = source_sweeps(gates=np.arange(0.5, 1.0 + 1e-9, 0.1))
    with pytest.raises(ExtractError, match="5 gate voltages reach the top of the window at VS = 0, fewer than 6"):
        fit_source(gates, vs, currents, window(W, L))


def test_two_minima_of_similar_cost_fail():
    with pytest.raises(ExtractError, match="two solutions"):
        unique_minimum(lambda x: [x[0] ** 2 - 1.0, 0.0], [[-2.0], [2.0]], "two roots")
    found = unique_minimum(lambda x: [x[0] - 1.0, 0.0], [[-2.0], [2.0]], "one root")
    assert found.x[0] == pytest.approx(1.0)


@pytest.mark.parametrize("amplitudes", [(0.02, 0.01), (0.01, 0.02)])
def test_worst_curve_is_taken_in_either_order(amplitudes):
    gates, vs, currents = source_sweeps()
    for index, amplitude in zip((6, 10), amplitudes):
        currents[index] = currents[index] * (1 + amplitude * np.sin(vs * 40))
    fit = fit_source(gates, vs, currents, window(W, L))
    worst = {round(curve.vg, 6): curve.worst_error for curve in fit.curves}
    rough = round(gates[6 if amplitudes[0] > amplitudes[1] else 10], 6)
    assert worst[rough] > 0.015 and fit.worst_error == worst[rough]


def good_fits(gate_error=0.01, source_error=0.01, line_error=0.0005):
    gate = extract.GateFit(1.9, 0.85, SPECIFIC, gate_error, 40)
    source = extract.SourceFit(1.4, 0.9, SPECIFIC, 1.3, 0.8, source_error, line_error)
    return gate, source


@pytest.mark.parametrize("kind", ["gate", "source", "line"])
def test_fit_just_past_its_bound_stops_the_run(kind):
    over = {"gate": {"gate_error": 0.0501}, "source": {"source_error": 0.0501},
            "line": {"line_error": 0.00201}}[kind]
    with pytest.raises(ExtractError, match=r"n8l20 \(W = 8 um, L = 20 um\) at ss, -40 C.*over the bound"):
        sweep.check_bounds("nfet n8l20 (W = 8 um, L = 20 um) at ss, -40 C", *good_fits(**over))


def test_fit_just_inside_its_bounds_passes():
    sweep.check_bounds("n8l20", *good_fits(0.0499, 0.0499, 0.00199))


def test_drain_figures_by_hand():
    # ID = I0 exp(VG / 0.05) (1 + 0.02 VD): gm/ID = 20 /V, gds/ID = 0.02 / (1 + 0.02 VD)
    vd = np.arange(0.4, 2.6 + 1e-9, 0.01)
    step = 0.002
    sweeps = [1e-9 * np.exp(offset / 0.05) * (1 + 0.02 * vd) for offset in (-step, 0.0, step)]
    found = extract.drain_figures(vd, *sweeps, step, (0.5, 2.5))
    assert found[0].gds_id == pytest.approx(0.02 / 1.01, rel=1e-3)
    assert found[1].gds_id == pytest.approx(0.02 / 1.05, rel=1e-3)
    assert found[0].dibl == pytest.approx(1e3 * 0.02 / 1.01 / 20, rel=1e-3)


def test_drain_point_outside_the_sweep_fails():
    vd = np.arange(0.4, 2.6 + 1e-9, 0.01)
    current = 1e-9 * (1 + 0.02 * vd)
    with pytest.raises(ExtractError, match="VDS = 2.6 V is not inside"):
        extract.drain_figures(vd, current, current, current, 0.002, (2.6,))


# Grid and decks

def test_grid_holds_the_design_segments():
    geometries = sweep.grid()
    names = [geometry.segment for geometry in geometries]
    assert len(geometries) == 27 + 25
    assert len(set(names)) == len(names)
    for name in ("n1l20", "n8l20", "n6p3l20", "n2l2", "n2l0p5", "p8l20", "p2l2", "n16l1", "p1l1"):
        assert name in names
    assert [geometry.model for geometry in geometries] == [NFET] * 27 + [PFET] * 25


def test_grid_subset():
    assert [geometry.segment for geometry in sweep.grid(subset=True)] == ["n8l20", "n2l2", "p8l20", "p2l2"]
    assert sweep.corner_points(subset=True) == [("tt", -40.0), ("tt", 85.0), ("ss", -40.0), ("ss", 85.0)]


def test_geometry_named_twice_fails(tmp_path):
    design = tmp_path / "two.toml"
    design.write_text(f'[segment.a]\nmodel = "{NFET}"\nw = 1.0\nl = 20.0\n'
                      f'[segment.b]\nmodel = "{NFET}"\nw = 1.0\nl = 20.0\n')
    with pytest.raises(ExtractError, match="named both a and b"):
        sweep.grid([design])


def test_segment_past_the_kit_bins_fails(tmp_path):
    design = tmp_path / "long.toml"
    design.write_text(f'[segment.n1l40]\nmodel = "{NFET}"\nw = 1.0\nl = 40.0\n')
    with pytest.raises(ExtractError, match="outside the kit's bins"):
        sweep.grid([design])


def test_nokit_model_fails(tmp_path):
    with pytest.raises(ExtractError, match="model nokit is not one of"):
        sweep.segment_name("nokit", 1.0, 20.0)
    point = sweep.Point("tt", 27.0, tmp_path / "header.spice")
    with pytest.raises(ExtractError, match="model nokit is not one of"):
        sweep.characterise(sweep.Geometry("nokit1l20", "nokit", 1.0, 20.0), point, tmp_path)


def test_decks_take_pfet_voltages_negative():
    pfet = sweep.sweep_deck(sweep.Geometry("p8l20", PFET, 8.0, 20.0), "header.spice")
    assert "vdrain d s -2" in pfet
    assert "dc vsource 0.45 -2 -0.002 vgate -0.3 -2.2 -0.05" in pfet
    nfet = sweep.drain_deck(sweep.Geometry("n8l20", NFET, 8.0, 20.0), "header.spice", [0.7])
    assert "dc vdrain 0.49 0.515 0.01 vgate 0.698 0.703 0.002" in nfet
    assert "dc vdrain 2.49 2.515 0.01 vgate 0.698 0.703 0.002" in nfet
    pfet = sweep.drain_deck(sweep.Geometry("p8l20", PFET, 8.0, 20.0), "header.spice", [0.9])
    assert "dc vdrain -1.49 -1.515 -0.01 vgate -0.898 -0.903 -0.002" in pfet


# ngspice output that can't be read, through characterise with a stand-in for ngspice

def fake_ngspice(monkeypatch, files):
    def run(deck, folder, limit):
        for name, text in files.items():
            (Path(folder) / name).write_text(text)
        return ""
    monkeypatch.setattr(sweep, "run_ngspice", run)


@pytest.mark.parametrize("files, message", [
    ({}, "gate.txt: no such sweep table"),
    ({"gate.txt": " v-sweep i(vdrain)\n 0.0 abc\n"}, "not a number"),
    ({"gate.txt": " v-sweep i(vdrain)\n"}, "no data rows"),
    ({"gate.txt": " v-sweep i(vdrain)\n 0.0 -1e-12\n 0.005 -2e-12\n"}, "2 points, expected 701"),
    ({"gate.txt": " v-sweep i(vsource)\n 0.0 -1e-12\n"}, "expected v-sweep i"),
])
def test_bad_ngspice_output_fails_naming_the_point(monkeypatch, tmp_path, files, message):
    fake_ngspice(monkeypatch, files)
    point = sweep.Point("ss", -40.0, tmp_path / "header.spice")
    with pytest.raises(ExtractError) as error:
        sweep.characterise(sweep.Geometry("n8l20", NFET, 8.0, 20.0), point, tmp_path)
    assert "n8l20 (W = 8 um, L = 20 um) at ss, -40 C" in str(error.value)
    assert message in str(error.value)


def test_nested_sweep_of_the_wrong_shape_fails():
    data = np.zeros((10, 3))
    with pytest.raises(ExtractError, match="not a whole number of sweeps"):
        sweep.split_blocks(data, 3, 3, "source.txt")
    with pytest.raises(ExtractError, match="2 sweeps, expected 3"):
        sweep.split_blocks(np.zeros((10, 3)), 5, 3, "source.txt")
    moving = np.zeros((6, 3))
    moving[1, 2] = 0.1
    with pytest.raises(ExtractError, match="gate voltage moves"):
        sweep.split_blocks(moving, 3, 2, "source.txt")


# The CI subset comparison

def committed(rows, tmp_path):
    paths = {"rows": tmp_path / "table.csv"}
    sweep.write({"rows": rows}, "test", paths)
    return paths


def test_comparison_passes_equal_rows_and_fails_a_doubled_sheet_current(tmp_path):
    rows = sweep._read_rows(ROOT / "data" / "g5v0d10v5.csv", sweep.COLUMNS)[:4]
    paths = committed(rows, tmp_path)
    assert sweep.compare({"rows": rows}, paths) == []
    doubled = [row[:] for row in rows]
    doubled[1][10] = f"{2 * float(rows[1][10]):.4e}"
    problems = sweep.compare({"rows": doubled}, paths)
    assert len(problems) == 1 and "ish_a" in problems[0]


def test_comparison_fails_a_missing_row(tmp_path):
    rows = sweep._read_rows(ROOT / "data" / "g5v0d10v5.csv", sweep.COLUMNS)[:4]
    paths = committed(rows[:3], tmp_path)
    assert "no row" in sweep.compare({"rows": rows}, paths)[0]


def test_committed_tables_say_how_they_were_made():
    for name in ("g5v0d10v5.csv", "g5v0d10v5_levels.csv", "g5v0d10v5_drain.csv", "g5v0d10v5_stack.csv"):
        first = (ROOT / "data" / name).read_text().splitlines()[0]
        assert first.startswith("# generated by nutbias extract")


# Against ngspice, outside the extraction code

def kit_deck(body, tmp_path, corner="tt", temp=27.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"kit deck\n.lib {lib} {corner}\n.temp {temp}\n{sweep.OPTIONS}\n{body}\n.end\n"
    (tmp_path / "run.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def table_row(segment, method, corner="tt", temp="27"):
    for row in sweep._read_rows(ROOT / "data" / "g5v0d10v5.csv", sweep.COLUMNS):
        if (row[1], row[2], row[3], row[4]) == (corner, temp, method, segment):
            return {name: row[index] for index, name in enumerate(sweep.COLUMNS)}
    pytest.fail(f"no {method} row of {segment} at {corner}, {temp} C")


def test_table_reproduces_a_simulated_current_by_hand(tmp_path):
    # n8l20 at tt and 27 C, at VG = 0.95 V with the source at 0 and at 0.05 V
    out = kit_deck("vg g 0 0.95\nvs s 0 0\nvd d s 2.0\n"
                   "xm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20\n"
                   ".control\nset numdgt=12\nop\nlet id0 = -i(vd)\nprint id0\nalter vs 0.05\nop\n"
                   "let id1 = -i(vd)\nprint id1\n.endc", tmp_path)
    simulated = [float(re.search(rf"^{name} = (\S+)", out, re.M).group(1)) for name in ("id0", "id1")]
    gate, source = table_row("n8l20", "gate"), table_row("n8l20", "source")

    # gate row: i_f = F^-1(VP / phit), VP = (VG - VT0) / n
    level = acm.inversion_level((0.95 - float(gate["vt0_v"])) / float(gate["n"]) / PHIT)
    assert float(gate["is_a"]) * level == pytest.approx(simulated[0], rel=0.05)

    # source row: i_f = F^-1((VP - VS) / (factor phit))
    factor = float(source["phit_factor"])
    for vs, current in zip((0.0, 0.05), simulated):
        vp = (0.95 - float(source["vt0_v"])) / float(source["n"])
        level = acm.inversion_level((vp - vs) / (factor * PHIT))
        assert float(source["is_a"]) * level == pytest.approx(current, rel=0.05)


def test_independent_fit_agrees_with_the_table(tmp_path):
    # n8l20 at tt and 27 C: gate sweep and source sweeps simulated here and fitted with plain scipy
    out_gate = tmp_path / "gate"
    out_gate.mkdir()
    body = ("vg g 0 0\nvs s 0 0\nvd d s 2.0\nxm d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20\n"
            ".control\nset wr_singlescale\ndc vg 0 2.5 0.005\nwrdata gate.txt i(vd)\n"
            "dc vs -0.3 2.0 0.002 vg 0.5 2.0 0.05\nwrdata source.txt i(vd)\n.endc")
    kit_deck(body, tmp_path)
    low, high = 8e-9, 800e-9
    phit = acm.thermal_voltage(27.0)

    def ln_level(x):
        q = np.real(lambertw(np.exp(x + 1.0)))
        return np.log(q * q + 2 * q)

    vg, current = np.loadtxt(tmp_path / "gate.txt").T
    current = -current
    keep = (current >= low) & (current <= high)
    fit = least_squares(lambda p: p[2] + ln_level((vg[keep] - p[1]) / (p[0] * phit)) - np.log(current[keep]),
                        [2.0, 0.9, np.log(1e-7)], method="lm").x
    gate = table_row("n8l20", "gate")
    assert fit[0] == pytest.approx(float(gate["n"]), abs=2e-4)
    assert fit[1] == pytest.approx(float(gate["vt0_v"]), abs=2e-4)
    assert np.exp(fit[2]) == pytest.approx(float(gate["is_a"]), rel=2e-4)

    data = np.loadtxt(tmp_path / "source.txt").reshape(31, -1, 2)
    points = []
    for gate_voltage, (vs, current) in zip(np.arange(0.5, 2.025, 0.05), data.transpose(0, 2, 1)):
        current = -current
        if current[0] < high:
            continue
        keep = (current >= low) & (current <= high)
        vp, ln_is, factor = least_squares(
            lambda p: p[1] + ln_level((p[0] - vs[keep]) / (p[2] * phit)) - np.log(current[keep]),
            [vs[keep].mean(), np.log(1e-7), 1.2], method="lm").x
        points.append((vp, gate_voltage, ln_is, factor))
    vp, gates, ln_is, factors = np.array(points).T
    cubic = np.polyfit(vp, gates, 3)
    source = table_row("n8l20", "source")
    assert cubic[2] == pytest.approx(float(source["n"]), abs=1e-3)
    assert cubic[3] == pytest.approx(float(source["vt0_v"]), abs=2e-4)
    assert np.exp(np.polyval(np.polyfit(vp, ln_is, 2), 0)) == pytest.approx(float(source["is_a"]), rel=1e-3)
    assert np.polyval(np.polyfit(vp, factors, 2), 0) == pytest.approx(float(source["phit_factor"]), abs=2e-4)


def test_shared_deck_gives_the_single_device_rows(tmp_path):
    # The 1.4 % shift of I_SH in the first sizing's decks: five devices on one gate give the same
    # printed fits as each device in its own deck, now that the window is fixed in current and the
    # tolerances are tight.
    shapes = [("n8l20", 8.0, 20.0), ("n1l20", 1.0, 20.0), ("n6p3l20", 6.3, 20.0), ("n2l2", 2.0, 2.0),
              ("n2l0p5", 2.0, 0.5)]
    lines = ["vg g 0 0"]
    for index, (_, w, l) in enumerate(shapes):
        lines += [f"vd{index} d{index} 0 2.0", f"xm{index} d{index} g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}"]
    columns = " ".join(f"i(vd{index})" for index in range(len(shapes)))
    kit_deck("\n".join(lines) + f"\n.control\nset wr_singlescale\ndc vg 0 2.5 0.005\nwrdata shared.txt {columns}\n"
             ".endc", tmp_path)
    shared = -np.loadtxt(tmp_path / "shared.txt")
    for index, (segment, w, l) in enumerate(shapes):
        alone = tmp_path / segment
        alone.mkdir()
        kit_deck(f"vg g 0 0\nvd d 0 2.0\nxm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}\n"
                 ".control\nset wr_singlescale\ndc vg 0 2.5 0.005\nwrdata alone.txt i(vd)\n.endc", alone)
        single = -np.loadtxt(alone / "alone.txt")
        fits = [fit_gate(-single[:, 0], single[:, 1], window(w, l)),
                fit_gate(-shared[:, 0], shared[:, 1 + index], window(w, l))]
        printed = [f"{fit.n:.4f} {fit.vt0:.4f} {fit.i_s:.4e}" for fit in fits]
        assert printed[0] == printed[1], segment
