"""The hand estimate of the design faults: SCM1 against the first sizing, the loop's root and its inputs."""

import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from nutbias import acm, scm
from nutbias.design import Segment, load
from nutbias.loop import solve
from nutbias.params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("fault_estimates", ROOT / "doc" / "fault_estimates.py")
estimates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimates)

FAULT_TABLE = ROOT / "data" / "acm_tt_faults.csv"


def nominal():
    return load(estimates.DESIGN), estimates.read_tables(estimates.TABLES)


def test_scm1_at_5na_matches_the_first_sizing():
    # First sizing of the symmetric reference, section Hand calculation: 0.760 and 1.140 nA,
    # i_f2 = 4.39, i_f1 = 17.6, VX = 75.1 mV (the doc rounds phit to 25.85 mV)
    design, table = nominal()
    specific = solve(design, table).specific
    assert specific["MN1"] == pytest.approx(0.760e-9, rel=2e-3)
    assert specific["MN2"] == pytest.approx(1.140e-9, rel=2e-3)
    alpha = scm.alpha(specific["MN1"], specific["MN2"], 2.0)
    pair = scm.solve_current(5e-9, specific["MN2"], alpha)
    assert pair.forward_2 == pytest.approx(4.39, abs=0.005)
    assert pair.forward_1 == pytest.approx(17.6, abs=0.05)
    assert acm.thermal_voltage(27.0) * pair.voltage == pytest.approx(75.1e-3, abs=0.1e-3)


def test_loop_of_the_first_sizing_gives_5na():
    # The hand calculation put MN8 at one 4.75 um segment beside one segment of MN7 for a core
    # current of 5 nA; the design file has since widened SCM2 in whole units
    design, table = nominal()
    narrow = Segment("n6p3l20", "sky130_fd_pr__nfet_g5v0d10v5", 4.75, 20.0)
    first = {"MN7": {"units": 1}, "MN8": {"segment": narrow, "units": 1}}
    devices = tuple(replace(device, **first.get(device.name, {})) for device in design.devices)
    rows = tuple(replace(row, w=4.75) if row.segment == "n6p3l20" else row for row in table.rows)
    core = solve(replace(design, devices=devices), replace(table, rows=rows)).core
    assert core == pytest.approx(5e-9, rel=0.01)


def test_mirror_fault_changes_the_scm_current_ratio():
    design, table = nominal()
    solution = solve(estimates.double("MP3")(design), table)
    currents, core = solution.currents, solution.core
    assert currents["MN2"] == pytest.approx(2 * core)
    assert currents["MN1"] == pytest.approx(3 * core)
    assert currents["MN7"] == pytest.approx(2 * core)
    assert solution.output == pytest.approx(2 * core)


def test_committed_table_is_current():
    design, table = nominal()
    text = estimates.table(estimates.estimate(table, design))
    assert (ROOT / "data" / "fault_estimates.txt").read_text() == text


@pytest.mark.parametrize("table, message", [
    ("acm_garbled.csv", "could not convert"),
    ("acm_short_row.csv", "7 fields"),
    ("no_such_table.csv", "No such file"),
])
def test_bad_table_fails(table, message):
    with pytest.raises(ParameterError, match=message):
        estimates.read_tables([CASES / table, FAULT_TABLE])


def test_missing_segment_row_fails(monkeypatch, capsys):
    monkeypatch.setattr(estimates, "TABLES", (CASES / "acm_no_n1l20.csv", FAULT_TABLE))
    assert estimates.main([]) == 1
    assert "segment n1l20 of W = 1 um lies between rows n0p5l20 and n6p3l20" in capsys.readouterr().err


def test_duplicate_segment_fails():
    with pytest.raises(estimates.EstimateError, match="appears twice"):
        estimates.read_tables([FAULT_TABLE, FAULT_TABLE])


def test_unknown_device_fails():
    design, _ = nominal()
    with pytest.raises(estimates.EstimateError, match="no device MP9"):
        estimates.double("MP9")(design)
