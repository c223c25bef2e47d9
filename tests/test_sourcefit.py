"""The studies' source-sweep fit: synthetic ACM curves fitted back, the committed table against one
ngspice point, the sweep reader and bad inputs."""

import csv
from pathlib import Path

import numpy as np
import pytest

from nutbias import cellnet, sourcefit, sweeps
from nutbias.bench import BenchError
from nutbias.extract import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
PHIT = thermal_voltage(27.0)
GATES = (1.0, 1.25, 1.5, 1.75, 2.0)
VS = np.arange(0.0, 1.5 + 1e-9, 0.002)


def synthetic(n=1.34, vt0=0.904, specific=9.5e-9, factor=1.4, scale=1.0):
    return [(vg, VS.copy(), scale * sourcefit.model(VS, (vg - vt0) / n, specific, factor, PHIT)) for vg in GATES]


@pytest.mark.parametrize("n, vt0, specific, factor", [(1.34, 0.904, 9.5e-9, 1.4), (1.9, 1.1, 30e-9, 1.0),
                                                      (1.2, 0.85, 3e-9, 1.6)])
def test_synthetic_curve_is_fitted_back(n, vt0, specific, factor):
    result = sourcefit.fit(synthetic(n, vt0, specific, factor))
    assert result.n == pytest.approx(n, rel=0.01)
    assert result.vt0 == pytest.approx(vt0, abs=0.001)
    assert result.specific == pytest.approx(specific, rel=0.01)
    assert result.factor == pytest.approx(factor, rel=0.01)
    assert result.worst < 0.01
    # gms phit / ID = 2 / (k (1 + sqrt(1 + i))), largest at the bottom of the window, i = 1 nA / I_S
    assert result.peak == pytest.approx(2 / (factor * (1 + np.sqrt(1 + 1e-9 / specific))), rel=0.01)


def test_a_current_twice_as_large_doubles_the_specific_current():
    result = sourcefit.fit(synthetic(scale=2.0))
    assert result.specific == pytest.approx(2 * 9.5e-9, rel=0.01)
    assert result.n == pytest.approx(1.34, rel=0.01)


def test_swapped_source_and_drain_sense_fails():
    # a current that rises with the source voltage is what a swapped sweep would give
    flipped = [(vg, VS, current[::-1]) for vg, _, current in synthetic()]
    with pytest.raises(sourcefit.FitError, match="does not fall"):
        sourcefit.fit(flipped)


@pytest.mark.parametrize("sweeps_in, message", [
    (lambda s: s[:1], "two gate voltages"),
    (lambda s: [(vg, vs, np.full_like(vs, 1e-12)) for vg, vs, _ in s], "only 0 points"),
    (lambda s: [(vg, vs, np.where(vs > 0.5, np.nan, c)) for vg, vs, c in s], "not a number"),
    (lambda s: [(vg, vs[::-1], c[::-1]) for vg, vs, c in s], "must rise"),
    (lambda s: [(vg, vs[:-1], c) for vg, vs, c in s], "equal columns"),
    (lambda s: s[::-1], "gate voltages must rise"),
])
def test_bad_sweeps_fail(sweeps_in, message):
    with pytest.raises(sourcefit.FitError, match=message):
        sourcefit.fit(sweeps_in(synthetic()))


def test_committed_stand_in_reproduces_one_ngspice_point():
    # ngspice, sweeps bench at tt and 27 C: n1l20 at VG = 1.25 V, VS = 0.308 V, VDS = 2 V gives 9.831 nA
    rows = list(csv.DictReader(line for line in (ROOT / "data" / "source_fit_tt.csv").read_text().splitlines()
                               if not line.startswith("#")))
    row = next(row for row in rows if row["segment"] == "n1l20")
    current = sourcefit.model(0.308, (1.25 - float(row["vt0_v"])) / float(row["n"]), float(row["is_a"]),
                              float(row["phit_factor"]), PHIT)
    assert current == pytest.approx(9.831e-9, rel=0.05)
    assert float(row["ish_a"]) == pytest.approx(float(row["is_a"]) * 20, rel=1e-3)


# Sweep tables and netlist cards

def test_read_sweep(tmp_path):
    path = tmp_path / "gate_nfet.txt"
    path.write_text(" v-sweep  abs(i(vd))\n 0.0 1e-12\n -0.5 2e-9\n")
    assert sweeps.read_sweep(path, 2) == [(0.0, 1e-12), (0.5, 2e-9)]


@pytest.mark.parametrize("body", ["", " v-sweep abs(i(vd))\n 0.0 1e-12\n", " v-sweep abs(i(vd))\n 0.0\n 1 2\n",
                                  " v-sweep abs(i(vd))\n 0.0 nan\n 1 2\n", " v-sweep abs(i(vd))\n 0.0 x\n 1 2\n"])
def test_garbled_sweep_fails(tmp_path, body):
    path = tmp_path / "gate_nfet.txt"
    path.write_text(body)
    with pytest.raises(BenchError):
        sweeps.read_sweep(path, 2)


def test_cards_and_devices():
    cards = cellnet.cards((ROOT / "tests" / "cases" / "scm_cell.spice").read_text())
    assert len(cellnet.device(cards, "MN1")) == 12
    assert [card.name for card in cellnet.device(cards, "MN10")] == ["XMN10"]
    assert cellnet.segment(cards, sweeps.PFET, 8, 20).name == "XMP1_S1"
    with pytest.raises(BenchError):
        cellnet.segment(cards, sweeps.PFET, 2, 2)
    with pytest.raises(BenchError):
        cellnet.device(cards, "MN7")
    with pytest.raises(BenchError):
        cellnet.cards("XMN1 a b c d sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1u\n")
    with pytest.raises(BenchError):
        cellnet.cards("XMN1 a b c d sky130_fd_pr__nfet_g5v0d10v5 l=20\n")


def test_starts_that_end_apart_are_two_solutions(monkeypatch):
    ends = iter([[0.30, np.log(9.5e-9), np.log(1.4)], [0.30, np.log(9.5e-9), np.log(1.4)],
                 [0.30 + 2 * sourcefit.SAME_VOLTAGE, np.log(9.5e-9), np.log(1.4)]])

    class Result:
        success = True
        message = ""

        def __init__(self, x):
            self.x = np.array(x)

    monkeypatch.setattr(sourcefit, "least_squares", lambda *args, **kwargs: Result(next(ends)))
    vg, vs, current = synthetic()[1]
    with pytest.raises(sourcefit.FitError, match="more than one solution"):
        sourcefit.fit_gate(vg, vs, current)


def test_starts_that_end_together_are_one_solution(monkeypatch):
    ends = iter([[0.30, np.log(9.5e-9), np.log(1.4)]] * 2
                + [[0.30 + 0.5 * sourcefit.SAME_VOLTAGE, np.log(9.5e-9) + 0.5 * sourcefit.SAME_RATIO, np.log(1.4)]])

    class Result:
        success = True
        message = ""

        def __init__(self, x):
            self.x = np.array(x)

    monkeypatch.setattr(sourcefit, "least_squares", lambda *args, **kwargs: Result(next(ends)))
    vg, vs, current = synthetic()[1]
    assert sourcefit.fit_gate(vg, vs, current).vp == pytest.approx(0.30)
