"""The mismatch check (nutbias/montecarlo.py, nutbias/montecarlobench.py): the prediction against a hand
sum, the statistic, the sample checks, the limit, the judgement, the key and the bench's deck."""

import math
import os
import re
import time
from pathlib import Path

import pytest

from nutbias import montecarlo, montecarlobench, params, predict
from nutbias.bench import BenchError
from nutbias.mismatch import Mismatch, Term
from nutbias.montecarlo import SampleError
from nutbias.predict import PredictError, Row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
HEADER = (FIXTURES / "sigma_sample_header.spice").read_text()
NAMES = list(montecarlo.NAMES)
PLACE = "tt-40"


# Prediction

def test_predicted_sigma_against_a_hand_sum():
    result = montecarlo.prediction(CASES / "loop_simple.toml", params.read(CASES / "params_tt.csv"))
    # A_VT / sqrt(W L) in mV: 12 mV um over sqrt(8 x 40) and sqrt(16 x 40) um2 for the pfets, 8.2 mV um
    # over sqrt(64 x 20), sqrt(8 x 20) and sqrt(1 x 240) um2 for the nfets
    typed = {"MP1": 0.67082, "MP2": 0.67082, "MP3": 0.67082, "MPO": 0.47434,
             "MN3": 0.22920, "MN4": 0.64826, "MN1": 0.52931, "MN2": 0.64826}
    terms = {term.device: term for term in result.terms}
    assert sorted(terms) == sorted(typed)
    for name, sigma in typed.items():
        assert terms[name].sigma_vt * 1e3 == pytest.approx(sigma, rel=2e-5)
    hand = math.sqrt(sum((typed[name] * 1e-3 * terms[name].sensitivity) ** 2 for name in typed))
    assert result.total == pytest.approx(hand, rel=1e-4)
    assert 0.05 < result.total < 0.1


def test_no_running_point_is_no_prediction(monkeypatch):
    def refuse(*_):
        raise montecarlo.loop.LoopError("no root")
    monkeypatch.setattr(montecarlo.mismatch, "analyse", refuse)
    assert montecarlo.prediction(CASES / "loop_simple.toml", None) == "no prediction: no root"


# Statistic

@pytest.mark.parametrize("values", [[9.0, 10.0, 11.0], [11.0, 9.0, 10.0]])
def test_statistic_by_hand(values):
    mean, ratio = montecarlo.statistic(values)
    assert mean == pytest.approx(10.0, rel=1e-12)
    assert ratio == pytest.approx(0.1, rel=1e-12)


def test_statistic_needs_two_values_and_a_positive_mean():
    with pytest.raises(PredictError):
        montecarlo.statistic([10.0])
    with pytest.raises(PredictError):
        montecarlo.statistic([-1.0, 1.0])


# Samples

def current(name, index):
    return 10.0 + NAMES.index(name) + (0.5 if index % 2 else -0.5)


def log(index, temp=-40.0):
    return "".join(f"{name}__iout = {current(name, index)!r}\n" for name in NAMES) + f"temp = {temp!r}\n"


def header(index):
    return re.sub(r"(?m)^\.option seed=1\s*$", f".option seed={index}", HEADER)


def write_run(folder, count=montecarlo.SAMPLES):
    for index in range(1, count + 1):
        path = folder / montecarlo.sample_stem(index)
        path.mkdir(parents=True)
        (path / "header.spice").write_text(header(index))
        (path / "command.log").write_text(log(index))
    return folder


def sample(folder, index):
    return folder / montecarlo.sample_stem(index)


@pytest.fixture
def run(tmp_path):
    started = time.time() - 5
    return write_run(tmp_path / "run"), started


def test_a_whole_run_gives_each_cells_statistic(run):
    folder, started = run
    currents = montecarlo.collect(folder, NAMES, started)
    assert {name: len(values) for name, values in currents.items()} == {name: 200 for name in NAMES}
    # 100 samples at m + 0.5 and 100 at m - 0.5: sigma = 0.5 sqrt(200 / 199)
    for name in NAMES:
        mean, ratio = montecarlo.statistic(currents[name])
        assert mean == pytest.approx(10.0 + NAMES.index(name))
        assert ratio == pytest.approx(0.5 * math.sqrt(200 / 199) / mean, rel=1e-12)


def test_the_case_header_passes():
    montecarlo.check_header(header(7), 7, "case")


def test_a_missing_sample_fails(run):
    folder, started = run
    for path in sample(folder, 37).iterdir():
        path.unlink()
    sample(folder, 37).rmdir()
    with pytest.raises(SampleError, match="1 of samples 1 to 200 missing"):
        montecarlo.collect(folder, NAMES, started)


@pytest.mark.parametrize("file", ["command.log", "header.spice"])
def test_a_sample_without_its_file_fails(run, file):
    folder, started = run
    (sample(folder, 200) / file).unlink()
    with pytest.raises(SampleError, match=file):
        montecarlo.collect(folder, NAMES, started)


@pytest.mark.parametrize("count", [199, 201])
def test_a_run_of_another_count_fails(tmp_path, count):
    folder = write_run(tmp_path / "run", count)
    with pytest.raises(SampleError, match="samples 1 to 200"):
        montecarlo.collect(folder, NAMES, time.time() - 5)


def test_a_stray_folder_fails(run):
    folder, started = run
    (folder / "tt_temp_-40.0_vdd_3.3").mkdir()
    with pytest.raises(SampleError, match="1 other entries"):
        montecarlo.collect(folder, NAMES, started)


@pytest.mark.parametrize("file", ["command.log", "header.spice"])
def test_a_stale_sample_fails(run, file):
    folder, started = run
    os.utime(sample(folder, 12) / file, (started - 60, started - 60))
    with pytest.raises(SampleError, match="older than this run"):
        montecarlo.collect(folder, NAMES, started)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("symmetric_if10__iout = ", "symmetric_if10__iout: "),
    lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith("symmetric_if30")),
    lambda text: re.sub(r"symmetric_if3__iout = \S+", "symmetric_if3__iout = nan", text),
    lambda text: re.sub(r"symmetric_if3__iout = \S+", "symmetric_if3__iout = 0.0", text),
    lambda text: re.sub(r"symmetric_if3__iout = \S+", "symmetric_if3__iout = -1e-3", text),
    lambda text: text + "symmetric_if3__iout = 10.0\n",
    lambda text: text.replace("temp = -40.0", "temp = 27.0"),
    lambda text: "mismatch bench: error: ngspice failed\n",
])
def test_a_garbled_or_missing_figure_fails(run, edit):
    folder, started = run
    path = sample(folder, 150) / "command.log"
    path.write_text(edit(path.read_text()))
    with pytest.raises(SampleError, match="sample_150"):
        montecarlo.collect(folder, NAMES, started)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(".temp -40.0", ".temp 27.0"), "27 C"),
    (lambda text: text.replace("parameters_fet_tt", "parameters_fet_ss"), "ss"),
    (lambda text: text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), "mismatch switch"),
    (lambda text: text.replace(".param MC_MM_SWITCH=1\n", ""), "mismatch switch"),
    (lambda text: re.sub(r"seed=\d+", "seed=3", text), "seed"),
    (lambda text: re.sub(r"(?m)^\.option seed.*\n", "", text), "seed"),
])
def test_a_sample_run_elsewhere_fails(run, edit, words):
    folder, started = run
    path = sample(folder, 5) / "header.spice"
    path.write_text(edit(path.read_text()))
    with pytest.raises(SampleError, match=words):
        montecarlo.collect(folder, NAMES, started)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SampleError):
        montecarlo.collect(tmp_path / "none", NAMES, 0.0)


# Limit and judgement

def result(total, output=8e-9):
    terms = (Term("MP1", "MP1", 7e-4, 100.0, 0.07), Term("MN7", "MN7", 2e-3, 30.0, 0.06),
             Term("MN8", "MN8", 1e-3, -20.0, 0.02), Term("MN1", "MN1", 1e-3, -40.0, 0.04))
    return Mismatch(-40.0, output, terms, total)


def sigma_row(predicted, simulated=0.1, name="c"):
    return montecarlo.rows_of({name: result(predicted)}, {name: (10.0, simulated)})[0]


@pytest.mark.parametrize("predicted, miss", [(0.1249, False), (0.1251, True), (0.0751, False), (0.0749, True)])
def test_limit_both_signs(predicted, miss):
    row = sigma_row(predicted)
    assert row.key == "predict:c@tt-40:sigma"
    assert row.miss is miss


def test_no_prediction_is_a_miss():
    row = montecarlo.rows_of({"c": "no prediction: no root"}, {"c": (10.0, 0.1)})[0]
    assert row.predicted is None and row.miss


def test_unlisted_miss_fails_and_listed_miss_passes():
    rows = [sigma_row(0.2, name="a"), sigma_row(0.1, name="b")]
    failures = predict.judge(rows, {}, (PLACE,))
    assert len(failures) == 1 and "unlisted miss predict:a@tt-40:sigma" in failures[0]
    assert predict.judge(rows, {"predict:a@tt-40:sigma": "why"}, (PLACE,)) == []


def test_listed_row_that_no_longer_misses_fails():
    failures = predict.judge([sigma_row(0.11, name="a")], {"predict:a@tt-40:sigma": "why"}, (PLACE,))
    assert len(failures) == 1 and "no longer misses" in failures[0]


def test_the_two_checks_leave_each_others_rows():
    listed = {"predict:a@tt-40:sigma": "why", "predict:a@tt27:current": "why"}
    main = Row("a", "tt27", "current", 20.0, 10.0)
    assert predict.judge([main], listed, tuple(predict.PLACES)) == []
    assert predict.judge([sigma_row(0.2, name="a")], listed, (PLACE,)) == []


def test_key_of_the_sigma_figure():
    assert predict.parse_key("predict:x@tt-40:sigma") == ("x", "tt-40", "sigma")


@pytest.mark.parametrize("key", ["predict:x@tt-40:current", "predict:x@tt27:sigma", "predict:x@tt40:sigma",
                                 "predict:x@tt-40:sigma:y", "predict:x@tt-40", "predict:x@tt-40:Sigma",
                                 "predict:@tt-40:sigma"])
def test_garbled_sigma_keys_fail(key):
    with pytest.raises(PredictError, match="predict:CELL@PLACE:FIGURE"):
        predict.parse_key(key)


def test_pending_row_of_the_sigma_figure(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("predict:a@tt-40:sigma   predicted 0.2, simulated 0.1 (+100.0 %)\n")
    assert predict.listed_rows(pending) == {"predict:a@tt-40:sigma": "predicted 0.2, simulated 0.1 (+100.0 %)"}


# Table and the whole check

def test_table_names_the_run_and_the_largest_terms():
    rows = [sigma_row(0.2, name="a")]
    lines = montecarlo.table(rows, {"a": result(0.2)}, {"a": (9.5, 0.1)}, "signoff sim x")
    assert lines[0] == "# Generated by python -m nutbias.montecarlo check, which ran signoff sim x; do not edit."
    fields = lines[-1].split()
    assert fields[:6] == ["MISS", "a", "0.2000", "0.1000", "+100.0%", "8.000"]
    assert fields[6:8] == ["9.500", "200"]
    assert lines[-1].endswith("MP1 0.0700, MN7 0.0600, MN1 0.0400")


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """The check with its sizing, prediction and signoff sim replaced; the run writes tmp_path/run."""
    monkeypatch.setattr(montecarlo, "BUILD", tmp_path / "build")
    monkeypatch.setattr(montecarlo, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(montecarlo, "CELLS", tmp_path / "build" / "cells.txt")
    monkeypatch.setattr(montecarlo, "build", lambda: {name: (Path(f"{name}.toml"), Path(f"{name}.spice"))
                                                      for name in NAMES})
    monkeypatch.setattr(montecarlo, "level_table", lambda: None)
    # the stand-in samples have sigma/mean 0.0501, 0.0456 and 0.0418
    totals = {"symmetric_if3": 0.05, "symmetric_if10": 0.0455, "symmetric_if30": 0.1}
    monkeypatch.setattr(montecarlo, "prediction", lambda path, _: result(totals[Path(path).stem]))

    def simulate(command):
        assert command[-2:] == ["--samples", "200"] and "--schematic" in command
        started = time.time() - 5
        write_run(tmp_path / "runs" / "spec" / montecarlo.BENCH)
        return started

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    return tmp_path


def test_check_fails_on_an_unlisted_miss(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(predict, "listed_rows", lambda: {})
    assert montecarlo.check(out=stubbed / "data.txt") == 1
    text = (stubbed / "data.txt").read_text()
    assert "FAIL: unlisted miss predict:symmetric_if30@tt-40:sigma" in text
    assert text.splitlines()[-1] == "predict-sigma: FAIL (3 cells, 1 misses, 0 of them listed)"
    assert (stubbed / "build" / "table.txt").read_text() == text
    cells = (stubbed / "build" / "cells.txt").read_text().splitlines()
    assert cells[1:] == [f"{name} {name}.spice" for name in NAMES]


def test_check_passes_with_the_miss_listed(stubbed, monkeypatch):
    monkeypatch.setattr(predict, "listed_rows", lambda: {"predict:symmetric_if30@tt-40:sigma": "why"})
    assert montecarlo.check() == 0
    assert (stubbed / "build" / "table.txt").read_text().endswith("PASS (3 cells, 1 misses, 1 of them listed)\n")


def test_the_table_names_the_command_that_wrote_it(stubbed, monkeypatch):
    monkeypatch.setattr(predict, "listed_rows", lambda: {"predict:symmetric_if30@tt-40:sigma": "why"})
    out = stubbed / "data.txt"
    assert montecarlo.main(["check", "--jobs", "3", "--out", str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith(f"# Generated by python -m nutbias.montecarlo check --jobs 3 --out {out}, which ran "
                            "signoff sim -j 3 ")


def test_a_short_run_fails_the_target_and_writes_no_table(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(predict, "listed_rows", lambda: {"predict:symmetric_if30@tt-40:sigma": "why"})

    def simulate(command):
        started = time.time() - 5
        write_run(stubbed / "runs" / "spec" / montecarlo.BENCH, 199)
        return started

    monkeypatch.setattr(montecarlo, "simulate", simulate)
    assert montecarlo.main(["check", "--out", str(stubbed / "data.txt")]) == 1
    assert "predict-sigma: FAIL" in capsys.readouterr().err
    assert not (stubbed / "data.txt").exists() and not (stubbed / "build" / "table.txt").exists()


# Bench

def test_cells_list(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# a comment\na a.spice\nb b.spice\n")
    assert montecarlobench.read_cells(path) == [("a", "a.spice"), ("b", "b.spice")]
    for text in ("a a.spice\na b.spice\n", "a\n", "a a.spice extra\n", "# only a comment\n"):
        path.write_text(text)
        with pytest.raises(BenchError):
            montecarlobench.read_cells(path)
    with pytest.raises(BenchError):
        montecarlobench.read_cells(tmp_path / "none")


def test_deck_gives_each_cell_its_own_nets_and_load():
    ports = ["vdd", "vss", "iout", "vbp", "vbn"]
    text = montecarlobench.deck("header.spice", [(name, f"{name}.spice", ports) for name in NAMES])
    lines = text.splitlines()
    assert lines[1] == ".include header.spice" and text.count("\nop\n") == 1
    for index, name in enumerate(NAMES):
        assert f"x{name} vdd vss {name}_iout {name}_vbp {name}_vbn {name}" in lines
        assert f"vload_{name} {name}_iout 0 1" in lines
        assert f"let iout_{index} = i(vload_{name}) * 1e9" in lines


@pytest.mark.parametrize("corner, temp, fails", [("tt", "-40.0", False), ("tt", "-40", False), ("tt", "27", True),
                                                ("ss", "-40", True), ("tt", "", True)])
def test_bench_runs_at_tt_and_minus_40_only(monkeypatch, corner, temp, fails):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    if fails:
        with pytest.raises(BenchError):
            montecarlobench.check_place()
    else:
        montecarlobench.check_place()
