"""The prediction check's measures and judgement (nutbias/predict.py, nutbias/predictbench.py)."""

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from nutbias import predict, predictbench, supply
from nutbias.bench import BenchError
from nutbias.predict import PredictError, Point, Row

ROOT = Path(__file__).resolve().parent.parent


def row(error, cell="c", figure="current", place="tt27"):
    return Row(cell, place, figure, 100.0 * (1.0 + error), 100.0)


# Limit

@pytest.mark.parametrize("predicted, miss", [(124.9, False), (125.1, True), (75.1, False), (74.9, True)])
def test_limit_both_signs(predicted, miss):
    assert predict.is_miss(predicted, 100.0) is miss
    assert Row("c", "tt27", "current", predicted, 100.0).miss is miss


def test_zero_or_nan_simulation_is_undecided():
    with pytest.raises(PredictError, match="undecided"):
        predict.relative_error(1.0, 0.0)
    with pytest.raises(PredictError, match="not finite"):
        predict.relative_error(1.0, math.nan)


def test_missing_prediction_is_a_miss():
    missing = Row("c", "tt27", "current", None, 10.0)
    assert missing.miss and missing.error == math.inf


# Worst and median

def test_worst_in_both_orders():
    small, large = row(0.10, "small"), row(-0.30, "large")
    assert predict.worst([small, large]).cell == "large"
    assert predict.worst([large, small]).cell == "large"


def test_median_in_both_orders():
    assert predict.median([0.1, 0.3, 0.2]) == pytest.approx(0.2)
    assert predict.median([0.3, 0.1, 0.2]) == pytest.approx(0.2)
    assert predict.median([0.4, 0.1]) == pytest.approx(0.25)
    assert predict.median([0.1, 0.4]) == pytest.approx(0.25)
    with pytest.raises(PredictError):
        predict.median([])


def test_table_puts_misses_first_within_each_place_and_summarises():
    rows = [row(0.05, "a"), row(0.40, "b"), row(-0.10, "c", "vddmin"), row(0.01, "d", place="ff85"),
            row(-0.50, "e", place="ff85")]
    lines = predict.table(rows, ("tt27", "ff85"), ["a test run"])
    body = [line.split() for line in lines if line.startswith(("MISS", "ok"))]
    assert [(fields[0], fields[1], fields[2]) for fields in body] == [
        ("MISS", "tt27", "b"), ("ok", "tt27", "a"), ("ok", "tt27", "c"), ("MISS", "ff85", "e"), ("ok", "ff85", "d")]
    summary = {tuple(line.split()[:2]): line.split() for line in lines if line.split()[1:2] == ["current"]}
    assert summary["tt27", "current"][2:7] == ["2", "1", "22.5%", "+40.0%", "b"]
    assert summary["ff85", "current"][2:7] == ["2", "1", "25.5%", "-50.0%", "e"]
    assert "--places tt27,ff85" in lines[0] and "a test run" in lines[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_median_and_worst_per_place_in_both_orders(reverse):
    # tt27: 10 %, 30 %, -20 % (worst at b); ss-40: -60 %, 5 % (worst at d); the worst of all is at ss-40
    rows = [row(0.10, "a"), row(0.30, "b"), row(-0.20, "c"), row(-0.60, "d", place="ss-40"),
            row(0.05, "e", place="ss-40")]
    if reverse:
        rows.reverse()
    lines = predict.table(rows, ("tt27", "ss-40"), ["a test run"])
    summary = {line.split()[0]: line.split() for line in lines if line.split()[1:2] == ["current"]}
    assert summary["tt27"][2:7] == ["3", "1", "20.0%", "+30.0%", "b"]
    assert summary["ss-40"][2:7] == ["2", "1", "32.5%", "-60.0%", "d"]


# Keys, listed and unlisted misses

def test_keys_carry_the_place():
    assert row(0.1, "symmetric_if10", "slope", "sf-40").key == "predict:symmetric_if10@sf-40:slope"
    assert predict.parse_key("predict:symmetric_if10@sf-40:slope") == ("symmetric_if10", "sf-40", "slope")
    assert predict.parse_key("predict:simple_k2_if3@tt27:current") == ("simple_k2_if3", "tt27", "current")


@pytest.mark.parametrize("key", ["predict:symmetric_if10:slope", "predict:symmetric_if10@:slope",
                                 "predict:symmetric_if10@ss27:slope", "predict:symmetric_if10@tt27:area",
                                 "predict:symmetric_if10@tt27", "predict:@tt27:current"])
def test_key_without_a_known_place_or_figure_fails(key):
    with pytest.raises(PredictError, match="predict:CELL@PLACE:FIGURE"):
        predict.parse_key(key)


def test_unlisted_miss_fails_and_listed_miss_passes():
    miss = row(0.30, "a")
    assert any("unlisted miss predict:a@tt27:current" in text for text in predict.judge([miss], {}))
    assert predict.judge([miss], {"predict:a@tt27:current": "why"}) == []


def test_listed_row_that_no_longer_misses_fails():
    failures = predict.judge([row(0.10, "a")], {"predict:a@tt27:current": "why"})
    assert len(failures) == 1 and "no longer misses" in failures[0]


def test_listed_row_outside_the_check_fails():
    failures = predict.judge([row(0.10, "a")], {"predict:gone@tt27:current": "why"})
    assert len(failures) == 1 and "not a point of the check" in failures[0]


def test_judge_per_place():
    rows = [row(0.30, "a"), row(0.30, "a", place="ss-40"), row(0.10, "a", place="ff85")]
    # the row of tt27 does not cover the same miss at ss-40
    failures = predict.judge(rows, {"predict:a@tt27:current": "why"})
    assert len(failures) == 1 and "unlisted miss predict:a@ss-40:current" in failures[0]
    listed = {"predict:a@tt27:current": "why", "predict:a@ss-40:current": "why"}
    assert predict.judge(rows, listed) == []
    # a listed row at a place that ran but holds no such miss fails
    failures = predict.judge(rows, dict(listed, **{"predict:a@ff85:current": "why"}))
    assert len(failures) == 1 and "predict:a@ff85:current" in failures[0] and "no longer misses" in failures[0]
    failures = predict.judge(rows, dict(listed, **{"predict:a@sf-40:current": "why"}))
    assert len(failures) == 1 and "predict:a@sf-40:current" in failures[0] and "not a point" in failures[0]


def test_judge_leaves_the_rows_of_places_that_did_not_run():
    listed = {"predict:a@tt27:current": "why", "predict:a@ss-40:current": "why", "predict:b@ff85:line": "why"}
    assert predict.judge([row(0.30, "a")], listed, ("tt27",)) == []
    failures = predict.judge([row(0.30, "a")], listed, ("tt27", "ss-40"))
    assert len(failures) == 1 and "predict:a@ss-40:current" in failures[0]


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("predict:a@ss-40:current   predicted 1 nA, simulated 2 nA\nmc500  later\n")
    assert predict.listed_rows(pending) == {"predict:a@ss-40:current": "predicted 1 nA, simulated 2 nA"}
    pending.write_text("predict:a:current   predicted 1 nA, simulated 2 nA\n")
    with pytest.raises(PredictError, match="line 1.*predict:CELL@PLACE:FIGURE"):
        predict.listed_rows(pending)
    pending.write_text("predict:a@tt27:current   one\npredict:a@tt27:current   two\n")
    with pytest.raises(PredictError, match="line 2.*twice"):
        predict.listed_rows(pending)
    with pytest.raises(PredictError):
        predict.listed_rows(tmp_path / "none")


# Places

def test_places_option():
    assert predict.chosen_places(None) == ("tt27", "ss-40", "sf-40", "ff85")
    assert predict.chosen_places("tt27") == ("tt27",)
    assert predict.chosen_places("ff85,tt27") == ("tt27", "ff85")
    for text in ("tt", "tt27,tt27", "", "tt27,", "ss-40,ff-40"):
        with pytest.raises(PredictError, match="places"):
            predict.chosen_places(text)


def test_bad_places_option_fails(capsys):
    assert predict.main(["check", "--places", "tt"]) == 1
    assert "predict-check: FAIL: places 'tt'" in capsys.readouterr().err


def test_one_signoff_call_for_each_temperature():
    calls = predict.sim_calls(("tt27",))
    assert len(calls) == 1
    command, folder, chosen = calls[0]
    assert command[command.index("--corner") + 1] == "tt" and "temp=27" in command and "vdd=3.3" in command
    assert chosen == {"tt27": ("tt", 27.0)}
    calls = predict.sim_calls(("tt27", "ss-40", "sf-40", "ff85"))
    corners = [(command[command.index("--corner") + 1], command[command.index("--at") + 1]) for command, _, _ in calls]
    assert corners == [("tt", "temp=27"), ("ss,sf", "temp=-40"), ("ff", "temp=85")]
    assert len({folder for _, folder, _ in calls}) == 3
    assert predict.run_folder(calls[1][1], "sf", -40.0).name == "sf_temp_-40.0_vdd_3.3"


def test_points_and_their_places():
    chosen = {point.name: point.places for point in predict.points()}
    assert set(predict.EVERY_PLACE) <= set(chosen)
    assert sum("tt27" in places for places in chosen.values()) == 12
    for place in ("ss-40", "sf-40", "ff85"):
        assert sorted(name for name, places in chosen.items() if place in places) == sorted(predict.EVERY_PLACE)


# Knee, line and slope

def sweep(function, start=0.6, stop=3.6, step=0.01):
    count = round((stop - start) / step)
    supplies = [round(start + k * step, 6) for k in range(count + 1)]
    return supplies, [function(v) for v in supplies]


def test_knee_of_a_clipped_line():
    # 10 nA plus 2 %/V, falling linearly to zero from 1.505 V down to 1.0 V
    def current(v):
        line = 10e-9 * (1 + 0.02 * (v - 3.3))
        return line if v >= 1.505 else line * max(0.0, (v - 1.0) / 0.505)
    supplies, currents = sweep(current)
    # within 10 % while (v - 1)/0.505 >= 0.9, that is down to 1.4545 V, so 1.46 V on the grid
    assert predict.knee(supplies, currents) == pytest.approx(1.46)


def test_knee_below_the_sweep_fails():
    supplies, currents = sweep(lambda v: 10e-9 * (1 + 0.02 * v))
    with pytest.raises(PredictError, match="knee search failed"):
        predict.knee(supplies, currents)


def test_knee_with_a_bent_fit_range_fails():
    supplies, currents = sweep(lambda v: 10e-9 if v < 3.0 else 20e-9)
    with pytest.raises(PredictError, match="knee search failed"):
        predict.knee(supplies, currents)


def test_line_and_slope_as_the_benches_define_them():
    supplies, currents = sweep(lambda v: 10e-9 * (1 + 0.05 * (v - 2.2)))
    # 100 |I(3.6) - I(2.2)| / (1.4 I(3.3)) and 100 |I(2.25) - I(2.15)| / (0.1 I(2.2))
    assert predict.line_regulation(supplies, currents) == pytest.approx(100 * 0.07 / (1.4 * 1.055))
    assert predict.slope_2v2(supplies, currents) == pytest.approx(5.0)


# Garbled inputs

def test_sweep_file_missing_or_garbled(tmp_path):
    with pytest.raises(PredictError):
        predict.read_sweep(tmp_path / "none.txt")
    path = tmp_path / "sweep.txt"
    path.write_text("3.6 1e-8\n3.5 nan\n")
    with pytest.raises(PredictError):
        predict.read_sweep(path)
    path.write_text("\n".join(f"{v} 1e-8 2e-8" for v in range(20)))
    with pytest.raises(PredictError, match="not a supply and a current"):
        predict.read_sweep(path)
    path.write_text("3.6 1e-8\n3.5 x\n")
    with pytest.raises(PredictError, match="does not parse"):
        predict.read_sweep(path)


def header(folder, corner="tt", temp="27"):
    """A corner header as signoff writes it, with an empty fet parameter file of the corner."""
    fets = Path(folder) / f"parameters_fet_{corner}.spice"
    fets.write_text("* stand-in\n")
    path = Path(folder) / "header.spice"
    path.write_text(f"* a point\n.param mc_mm_switch=0\n.include {fets}\n.option seed=1\n.temp {temp}\n"
                    ".param vdd=3.3\n")
    return path


def test_bench_output_missing_or_garbled(tmp_path):
    header(tmp_path)
    cells = [("a", "op")]
    good = "a__iout = 10\na__temp = 27\noffset_mv = 1\n"
    assert predict.simulated(good, tmp_path, cells, "tt27")["a"]["current"] == 10
    with pytest.raises(PredictError, match="no figure a__iout"):
        predict.simulated("a__temp = 27\noffset_mv = 1\n", tmp_path, cells, "tt27")
    with pytest.raises(PredictError, match="not a figure"):
        predict.simulated(good + "Error: something\n", tmp_path, cells, "tt27")
    with pytest.raises(PredictError, match="does not parse"):
        predict.simulated(good.replace("= 10", "= 1o"), tmp_path, cells, "tt27")
    with pytest.raises(PredictError, match="not 27 C"):
        predict.simulated(good.replace("= 27", "= 85"), tmp_path, cells, "tt27")
    with pytest.raises(PredictError, match="sweep.txt"):
        predict.simulated("a__iout = 10\na__temp = 27\na__iout_offset = 9\noffset_mv = 1\n", tmp_path,
                          [("a", "full")], "tt27")


def test_run_at_another_temperature_or_corner_fails(tmp_path):
    cells = [("a", "op")]
    cold = "a__iout = 10\na__temp = -40\noffset_mv = 1\n"
    header(tmp_path, "ss", "-40")
    assert predict.simulated(cold, tmp_path, cells, "ss-40")["a"]["current"] == 10
    # the cell reports 27 C in a run of ss-40
    with pytest.raises(PredictError, match="a at ss-40 ran at 27 C, not -40 C"):
        predict.simulated(cold.replace("-40", "27"), tmp_path, cells, "ss-40")
    # the header of the run sets sf, or 27 C
    header(tmp_path, "sf", "-40")
    with pytest.raises(PredictError, match=r"the run of ss-40 ran at sf-40 \(sf, -40 C\)"):
        predict.simulated(cold, tmp_path, cells, "ss-40")
    header(tmp_path, "ss", "27")
    with pytest.raises(PredictError, match="ss, 27 C is not a place"):
        predict.simulated(cold, tmp_path, cells, "ss-40")


def test_run_header_missing_or_garbled(tmp_path):
    cells = [("a", "op")]
    good = "a__iout = 10\na__temp = 27\noffset_mv = 1\n"
    with pytest.raises(PredictError, match="header.spice"):
        predict.simulated(good, tmp_path, cells, "tt27")
    path = header(tmp_path)
    path.write_text(path.read_text() + ".temp 85\n")
    with pytest.raises(PredictError, match=r".temp lines \['27', '85'\]"):
        predict.simulated(good, tmp_path, cells, "tt27")
    header(tmp_path, "ff")
    path.write_text(path.read_text() + f".include {tmp_path / 'parameters_fet_tt.spice'}\n")
    with pytest.raises(PredictError, match=r"corners \['ff', 'tt'\]"):
        predict.simulated(good, tmp_path, cells, "tt27")


def test_cell_printed_at_a_place_it_is_not_listed_for_fails(tmp_path):
    header(tmp_path, "ff", "85")
    printed = "a__iout = 10\na__temp = 85\nb__iout = 9\nb__temp = 85\noffset_mv = 1\n"
    with pytest.raises(PredictError, match="unknown figure b__iout"):
        predict.simulated(printed, tmp_path, [("a", "op")], "ff85")


def test_cells_list_garbled(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("a full x.spice tt27,ff85\n")
    assert predictbench.read_cells(path) == [("a", "full", "x.spice", ("tt27", "ff85"))]
    for line in ("a full\n", "a full x.spice\n", "a full x.spice tt27,ff-85\n", "a full x.spice tt27,tt27\n",
                 "a full x.spice tt27,\n"):
        path.write_text(line)
        with pytest.raises(BenchError, match="line 1"):
            predictbench.read_cells(path)
    with pytest.raises(BenchError):
        predictbench.read_cells(tmp_path / "none.txt")


# Sizing

def test_a_point_the_tool_cannot_size_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    # Two 1/20 segments in series for MN7 put i_f7 past its design range of 2
    point = Point("refused", "symmetric", ("--topology", "symmetric", "--alpha", "4", "--if1", "3",
                                           "--mn7-series", "2"))
    with pytest.raises(PredictError, match="the tool can't size this point .*i_f7 = .* is outside its design range"):
        predict.size_point(point, tmp_path)


def test_points_size_in_parallel(tmp_path, monkeypatch):
    # Two of the twelve points, one of each topology; the prediction check sizes all twelve
    monkeypatch.chdir(ROOT)
    chosen = [point for point in predict.points() if point.name in ("simple_k4_if10", "symmetric_if30")]
    found = predict.size_points(chosen, tmp_path, lambda point: ("tt27",))
    assert [path.stem for path, _ in found] == ["simple_k4_if10", "symmetric_if30"]
    for _, predicted in found:
        assert abs(predicted["tt27"]["current"] / predict.request() - 1) <= predict.LIMITS["landing"]


def test_mirror_copy_doubles_one_device():
    text = (ROOT / "design/sbcs_symmetric.toml").read_text()
    name, copy = predict.mirror_copy(text, "MP3")
    assert name == "sbcs_symmetric_mp3x2"
    before = text.split('name = "MP3"')[1].split("[[device]]")[0]
    after = copy.split('name = "MP3"')[1].split("[[device]]")[0]
    units = int(before.split("units = ")[1].split()[0])
    assert f"units = {2 * units}" in after
    assert copy.count("units = ") == text.count("units = ")
    with pytest.raises(PredictError):
        predict.mirror_copy(text, "MP9")


def test_drain_rows_of_one_corner_and_temperature(tmp_path):
    path = tmp_path / "drain.csv"
    columns = "model,corner,temp_c,segment,w_um,l_um,level,vg_v,vds_v,dibl_mv_per_v,gds_per_id\n"
    path.write_text("# generated\n" + columns + "m,tt,27,s,1,1,0.1,0.8,0.5,8.5,0.19\nm,ss,-40,s,1,1,0.1,0.9,0.5,7.5,0.17\n")
    assert supply.drain_rows("ss", -40.0, path) == {"s": {(0.1, 0.5): (7.5, 0.17)}}
    assert supply.drain_rows("tt", 27.0, path) == {"s": {(0.1, 0.5): (8.5, 0.19)}}
    with pytest.raises(supply.SupplyError, match="no rows at ff and 85 C"):
        supply.drain_rows("ff", 85.0, path)
    path.write_text(columns + "m,tt,27,s,1,1,0.1,0.8,0.5,x,0.19\n")
    with pytest.raises(supply.SupplyError, match="row 2 does not parse"):
        supply.drain_rows("tt", 27.0, path)
    with pytest.raises(supply.SupplyError):
        supply.drain_rows("tt", 27.0, tmp_path / "none.csv")


# The simulated sensitivity against a hand calculation

def test_offset_sensitivity_by_hand():
    # 10 nA falling to 9.5 nA when X drops by 1 mV: ln(10/9.5) / 1 mV = 5.129 %/mV
    assert predict.offset_sensitivity(10.0, 9.5) == pytest.approx(5.1293, abs=1e-4)
    with pytest.raises(PredictError):
        predict.offset_sensitivity(10.0, 0.0)


STAND_IN = """* stand-in: MN3 passes 1 nA exp((V(g) - V(s))/50 mV), and the output mirrors it twice
.subckt standin vdd vss iout vbp vbn
vx x vss 0.1
vgate vbn vss 0.4
rtop vdd vbp 1
vsense vbp drain 0
XMN3_S1 drain vbn x vss expfet
fout vdd iout vsense 2
.ends
.subckt expfet d g s b
bchannel d s i = 1n * exp((v(g) - v(s)) / 0.05)
.ends
"""


def test_bench_sensitivity_on_a_stand_in(tmp_path):
    """The bench's two operating points on a cell whose hand sensitivity is 1/50 mV = 2 %/mV."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STAND_IN)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    figures = predictbench.simulate(header, "standin", "full", netlist, tmp_path / "run")
    # 2 exp((0.4 - 0.1)/0.05) nA at the operating point
    assert figures["fig_iout"] == pytest.approx(2 * math.exp(6.0), rel=1e-4)
    assert predict.offset_sensitivity(figures["fig_iout"], figures["fig_iout_offset"]) == pytest.approx(2.0, rel=1e-3)
    supplies, currents = predict.read_sweep(tmp_path / "run" / predictbench.SWEEP_FILE)
    assert supplies[0] == pytest.approx(0.6) and supplies[-1] == pytest.approx(3.6) and len(supplies) == 301


def test_offset_netlist_needs_mn3_on_x():
    with pytest.raises(BenchError, match="no MN3 segment"):
        predictbench.with_offset(STAND_IN.replace("x vss expfet", "y vss expfet"), "standin")


def bench_environment(monkeypatch, run, netlist, corner, temp):
    for name, value in {"SIGNOFF_HEADER": run / "header.spice", "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": run,
                        "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}.items():
        monkeypatch.setenv(name, str(value))


def test_bench_runs_the_cells_of_its_place_only(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STAND_IN)
    cells = tmp_path / "cells.txt"
    cells.write_text(f"cold op {netlist} tt27,ss-40\nwarm op {netlist} tt27,ff85\n"
                     "drawn op $SIGNOFF_NETLIST tt27\n")
    run = tmp_path / "run"
    run.mkdir()
    header(run, "ss", "-40")
    bench_environment(monkeypatch, run, netlist, "ss", "-40")
    predictbench.bench(cells)
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["cold__iout", "cold__temp", "offset_mv"]
    assert sorted(path.name for path in run.iterdir() if path.is_dir()) == ["cold"]
    figures = predict.simulated(out, run, [("cold", "op")], "ss-40")
    assert figures["cold"]["current"] == pytest.approx(2 * math.exp(6.0), rel=1e-4)
    # a cell of tt27 only, asked for at ss-40, finds no figures of its own
    with pytest.raises(PredictError, match="no figure warm__iout"):
        predict.simulated(out, run, [("cold", "op"), ("warm", "op")], "ss-40")


def test_bench_refuses_a_place_that_its_header_does_not_set(tmp_path, monkeypatch):
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STAND_IN)
    cells = tmp_path / "cells.txt"
    cells.write_text(f"cold full {netlist} tt27,ss-40\n")
    run = tmp_path / "run"
    run.mkdir()
    header(run, "ss", "-40")
    bench_environment(monkeypatch, run, netlist, "sf", "-40")
    with pytest.raises(BenchError, match="sets ss, -40 C, not the place sf-40"):
        predictbench.bench(cells)
    bench_environment(monkeypatch, run, netlist, "ss", "27")
    with pytest.raises(BenchError, match="ss, 27 C is not a place"):
        predictbench.bench(cells)
    header(run, "ss", "27")
    bench_environment(monkeypatch, run, netlist, "ss", "-40")
    with pytest.raises(BenchError, match="ss, 27 C is not a place"):
        predictbench.bench(cells)
    header(run, "ff", "85")
    bench_environment(monkeypatch, run, netlist, "ff", "85")
    with pytest.raises(BenchError, match="no cell runs at ff85"):
        predictbench.bench(cells)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(BenchError, match="SIGNOFF_TEMP is not set"):
        predictbench.bench(cells)
    assert not [path for path in run.iterdir() if path.is_dir()]


# The picture of (13)

def figure_script():
    spec = importlib.util.spec_from_file_location("predict_sensitivity", ROOT / "doc/figures/predict_sensitivity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_figure_reads_the_table_without_places():
    first, cells = figure_script().read(ROOT / "tests/cases/predict_table_without_places.txt")
    assert first.startswith("# Generated by python -m nutbias.predict check")
    assert len(cells) == 12 and cells["symmetric_if10"]["simulated"] == pytest.approx(4.7257)


def test_figure_reads_the_rows_of_tt27_from_a_table_with_places(tmp_path):
    names = [point.name for point in predict.points()]
    rows = [Row(name, place, "sens13", 5.0, 4.0) for name in names for place in ("tt27", "ss-40")]
    lines = predict.table(rows, ("tt27", "ss-40"), ["a test run"])
    lines += ["", "running points of the loop (for the picture of (13)):"]
    lines += [f"  {name}@{place}: i_f1 {3 if place == 'tt27' else 7}, alpha 2, k 1.4" for name in names
              for place in ("ss-40", "tt27")]
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    _, cells = figure_script().read(path)
    assert sorted(cells) == sorted(names)
    assert {values["if1"] for values in cells.values()} == {3.0}
    path.write_text("\n".join(line for line in lines if "simple_k2_if3 " not in line) + "\n")
    with pytest.raises(SystemExit, match="11 cells with a sensitivity at tt27, not 12"):
        figure_script().read(path)


def test_a_figure_that_fails_alone_is_a_miss_of_its_own():
    simulations = {("symmetric_if3", "ff85"): {"current": 7.2, "sens13": 22.4, "sensloop": 22.4, "line": 16.4,
                                               "slope": 21.4, "vddmin": 1.19}}
    predictions = {("symmetric_if3", "ff85"): {"current": 7.4, "sens13": 20.0, "vddmin": 1.2, "line": 16.0,
                                               "slope": 21.0, "errors": {"sensloop": "no prediction: two roots"}}}
    rows = {row.figure: row for row in predict.rows_of(predictions, simulations)}
    assert rows["sensloop"].predicted is None and rows["sensloop"].miss
    assert not rows["current"].miss and rows["current"].predicted == 7.4
    del predictions[("symmetric_if3", "ff85")]["errors"]
    with pytest.raises(PredictError, match="no predicted sensloop"):
        predict.rows_of(predictions, simulations)


def test_undecided_simulated_figure_is_a_miss_that_must_be_listed():
    # A sweep that leaves its own line (a second operating point at one supply) has no knee
    undecided = Row("a", "ff85", "vddmin", 1.2, None)
    assert undecided.miss and undecided.percent == "no simulated figure" and undecided.measured == "none"
    assert any("unlisted miss predict:a@ff85:vddmin: predicted 1.2, simulated none" in text
               for text in predict.judge([undecided], {}))
    assert predict.judge([undecided], {"predict:a@ff85:vddmin": "why"}) == []
    lines = predict.table([undecided, row(0.1, "b", place="ff85")], ("ff85",), ["run"])
    assert any(line.startswith("MISS   ff85   a") and " none " in line for line in lines)


@pytest.mark.parametrize("predicted, miss", [(10.19, False), (10.21, True), (9.81, False), (9.79, True)])
def test_landing_limit(predicted, miss):
    assert Row("a", "tt27", "landing", predicted, predict.request()).miss is miss
    assert predict.request() == pytest.approx(10.0)


def test_landing_rows_take_the_sizing_place():
    predictions = {(point.name, "tt27"): {"current": 10.1} for point in predict.points()}
    predictions["symmetric_if3", "tt27"] = {"error": "no prediction: none"}
    rows = predict.landing_rows(predictions)
    assert len(rows) == 12 and all(row.key.endswith("@tt27:landing") for row in rows)
    assert [row.miss for row in rows].count(True) == 1
