"""The prediction check's measures and judgement (nutbias/predict.py, nutbias/predictbench.py)."""

import math
import shutil
from pathlib import Path

import pytest

from nutbias import predict, predictbench, supply
from nutbias.bench import BenchError
from nutbias.predict import PredictError, Point, Row

ROOT = Path(__file__).resolve().parent.parent


def row(error, cell="c", figure="current"):
    return Row(cell, figure, 100.0 * (1.0 + error), 100.0)


# Limit

@pytest.mark.parametrize("predicted, miss", [(124.9, False), (125.1, True), (75.1, False), (74.9, True)])
def test_limit_both_signs(predicted, miss):
    assert predict.is_miss(predicted, 100.0) is miss
    assert Row("c", "current", predicted, 100.0).miss is miss


def test_zero_or_nan_simulation_is_undecided():
    with pytest.raises(PredictError, match="undecided"):
        predict.relative_error(1.0, 0.0)
    with pytest.raises(PredictError, match="not finite"):
        predict.relative_error(1.0, math.nan)


def test_missing_prediction_is_a_miss():
    missing = Row("c", "current", None, 10.0)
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


def test_table_puts_misses_first_and_summarises():
    lines = predict.table([row(0.05, "a"), row(0.40, "b"), row(-0.10, "c", "vddmin")], "a test run")
    body = [line for line in lines if line.startswith(("MISS", "ok"))]
    assert body[0].startswith("MISS") and " b " in body[0]
    summary = [line for line in lines if line.startswith("current ")][0].split()
    assert summary[1:3] == ["2", "1"] and summary[3] == "22.5%" and summary[4] == "+40.0%"


# Listed and unlisted misses

def test_unlisted_miss_fails_and_listed_miss_passes():
    miss = row(0.30, "a")
    assert any("unlisted miss predict:a:current" in text for text in predict.judge([miss], {}))
    assert predict.judge([miss], {"predict:a:current": "why"}) == []


def test_listed_row_that_no_longer_misses_fails():
    failures = predict.judge([row(0.10, "a")], {"predict:a:current": "why"})
    assert len(failures) == 1 and "no longer misses" in failures[0]


def test_listed_row_outside_the_check_fails():
    failures = predict.judge([row(0.10, "a")], {"predict:gone:current": "why"})
    assert len(failures) == 1 and "not a point of the check" in failures[0]


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("predict:a:current   predicted 1 nA, simulated 2 nA\nmc500  later\n")
    assert predict.listed_rows(pending) == {"predict:a:current": "predicted 1 nA, simulated 2 nA"}
    pending.write_text("predict:a   no figure\n")
    with pytest.raises(PredictError, match="predict:CELL:FIGURE"):
        predict.listed_rows(pending)
    with pytest.raises(PredictError):
        predict.listed_rows(tmp_path / "none")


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


def test_predicted_line_of_a_constant_slope():
    line, slope = supply.supply_figures(lambda vdd: 0.05)
    assert line == pytest.approx(100 * (math.exp(0.07) - 1) / (1.4 * math.exp(0.055)), rel=1e-6)
    assert slope == pytest.approx(100 * (math.exp(0.0025) - math.exp(-0.0025)) / 0.1, rel=1e-6)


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


def test_bench_output_missing_or_garbled(tmp_path):
    cells = [("a", "op")]
    good = "a__iout = 10\na__temp = 27\noffset_mv = 1\n"
    assert predict.simulated(good, tmp_path, cells)["a"]["current"] == 10
    with pytest.raises(PredictError, match="no figure a__iout"):
        predict.simulated("a__temp = 27\noffset_mv = 1\n", tmp_path, cells)
    with pytest.raises(PredictError, match="not a figure"):
        predict.simulated(good + "Error: something\n", tmp_path, cells)
    with pytest.raises(PredictError, match="does not parse"):
        predict.simulated(good.replace("= 10", "= 1o"), tmp_path, cells)
    with pytest.raises(PredictError, match="not 27 C"):
        predict.simulated(good.replace("= 27", "= 85"), tmp_path, cells)
    with pytest.raises(PredictError, match="sweep.txt"):
        predict.simulated("a__iout = 10\na__temp = 27\na__iout_offset = 9\noffset_mv = 1\n", tmp_path,
                          [("a", "full")])


def test_cells_list_garbled(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("a full\n")
    with pytest.raises(BenchError, match="line 1"):
        predictbench.read_cells(path)
    with pytest.raises(BenchError):
        predictbench.read_cells(tmp_path / "none.txt")


# Sizing

def test_a_point_the_tool_cannot_size_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    point = Point("refused", "symmetric", ("--topology", "symmetric", "--alpha", "4", "--if1", "3",
                                           "--mn7-series", "1"))
    with pytest.raises(PredictError, match="the tool can't size this point"):
        predict.size_point(point, tmp_path)


def test_every_point_of_the_check_sizes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [predict.size_point(point, tmp_path).stem for point in predict.points()]
    assert len(names) == 12 and len(set(names)) == 12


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


def test_drain_value_interpolates_and_holds():
    table = {"s": {(0.1, 0.5): (2.0, 0.02), (0.1, 1.5): (1.0, 0.01), (10.0, 0.5): (4.0, 0.04),
                   (10.0, 1.5): (3.0, 0.03)}}
    assert supply.drain_value(table, "s", 0.1, 1.0, 0) == pytest.approx(1.5e-3)
    assert supply.drain_value(table, "s", 1.0, 0.5, 1) == pytest.approx(0.03)
    assert supply.drain_value(table, "s", 100.0, 9.0, 1) == pytest.approx(0.03)
    with pytest.raises(supply.SupplyError):
        supply.drain_value(table, "t", 1.0, 1.0, 0)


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
