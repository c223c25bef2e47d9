"""The run-time benchmark's report and its ngspice step (tests/bench_predict.py)."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bench_predict", ROOT / "tests" / "bench_predict.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

MACHINE = {"commit": "abc1234", "cores": 8, "allowed": 1, "load": "0.10 0.10 0.10"}


def rows(current, figures):
    return {"ngspice": 1.25, "tables": 0.5, "current": current, "figures": figures, "every place": 0.75}


@pytest.mark.parametrize("current, figures, verdicts", [(0.0199, 0.2001, ["within", "over"]),
                                                        (0.0201, 0.1999, ["over", "within"])])
def test_budgets_just_either_side(current, figures, verdicts):
    lines = bench.report(rows(current, figures), 9e-9, 9.4e-9, MACHINE)
    found = {line[:28].strip(): line.split()[-1] for line in lines if not line.startswith("#")}
    assert [found["current at tt27, 3.3 V"], found["every figure at tt27"]] == verdicts
    assert found["current at the 15 places"] == "0.600"


def test_ratios_to_ngspice_by_hand():
    lines = bench.report(rows(0.025, 0.25), 9e-9, 9.4e-9, MACHINE)
    table = {line[:28].strip(): line[28:].split() for line in lines if not line.startswith("#")}
    # 0.5 s of tables over 1.25 s of ngspice, and 0.025 s of current over it
    assert table["tables of the 15 places"][1] == "0.400"
    assert table["current at tt27, 3.3 V"][1] == "0.020"
    assert table["ngspice op at tt27, 3.3 V"][1] == "1.000"
    assert lines[-1] == "output at tt27, 3.3 V: model 9 nA, ngspice 9.4 nA"


def sim(monkeypatch, tmp_path, returncode=0, log=None):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    if log is not None:
        path = tmp_path / bench.SIM_LOG
        path.parent.mkdir(parents=True)

        def run(command, **_):
            path.write_text(log)
            return subprocess.CompletedProcess(command, returncode, "", "")
    else:
        def run(command, **_):
            return subprocess.CompletedProcess(command, returncode, "", "")
    monkeypatch.setattr(bench.subprocess, "run", run)


def test_ngspice_step_reads_iout(monkeypatch, tmp_path):
    sim(monkeypatch, tmp_path, log="iout = 9.448\nisupply = 30.1\n")
    seconds, iout = bench.ngspice_op()
    assert seconds >= 0 and iout == pytest.approx(9.448e-9)


@pytest.mark.parametrize("returncode, log, message", [
    (1, "iout = 9.448\nisupply = 30.1\n", "exited with 1"),
    (0, None, "no run log"),
    (0, "iout = nine\nisupply = 30.1\n", "does not parse"),
    (0, "isupply = 30.1\n", "expected one line iout"),
])
def test_ngspice_step_that_cant_run_fails(monkeypatch, tmp_path, returncode, log, message):
    sim(monkeypatch, tmp_path, returncode, log)
    with pytest.raises(bench.BenchmarkError, match=message):
        bench.ngspice_op()
