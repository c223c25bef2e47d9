"""The hand estimate of the design faults: relation (4), SCM1 against the first sizing, the loop's root and its inputs."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("fault_estimates", ROOT / "doc" / "fault_estimates.py")
estimates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(estimates)

FAULT_TABLE = ROOT / "data" / "acm_tt_faults.csv"


def nominal_cell():
    shapes, devices = estimates.read_design()
    return estimates.Cell(shapes, devices, estimates.read_segments(estimates.TABLES))


def test_pinch_off_term_by_hand():
    # i = 8: sqrt(9) - 2 + ln(3 - 1) = 1 + ln 2
    assert estimates.pinch_off_term(8.0) == pytest.approx(1.0 + math.log(2.0), rel=1e-12)
    assert estimates.pinch_off_term(3.0) == pytest.approx(0.0, abs=1e-12)
    for level in (1e-4, 0.08, 4.39, 17.6, 300.0):
        assert estimates.inversion_level(estimates.pinch_off_term(level)) == pytest.approx(level, rel=1e-9)


def test_scm1_at_5na_matches_the_first_sizing():
    # First sizing of the symmetric reference, section Hand calculation: 0.760 and 1.140 nA,
    # i_f2 = 4.39, i_f1 = 17.6, VX = 75.1 mV (the doc rounds phit to 25.85 mV)
    cell = nominal_cell()
    assert cell.specific_current("MN1") == pytest.approx(0.760e-9, rel=2e-3)
    assert cell.specific_current("MN2") == pytest.approx(1.140e-9, rel=2e-3)
    vx, forward1, forward2 = cell.scm({"MN1": 10e-9, "MN2": 5e-9}, "MN1", "MN2")
    assert forward2 == pytest.approx(4.39, abs=0.005)
    assert forward1 == pytest.approx(17.6, abs=0.05)
    assert vx == pytest.approx(75.1e-3, abs=0.1e-3)


def test_loop_of_the_first_sizing_gives_5na():
    # The hand calculation put MN8 at 4.75 um for a core current of 5 nA
    shapes, devices = estimates.read_design()
    segments = estimates.read_segments(estimates.TABLES)
    sheet = segments["n6p3l20"]
    segments["n6p3l20"] = estimates.Segment(4.75, 20.0, sheet.n, sheet.vt0, sheet.ish)
    cell = estimates.Cell({**shapes, "n6p3l20": (4.75, 20.0)}, devices, segments)
    assert cell.solve() == pytest.approx(5e-9, rel=0.01)


def test_mirror_fault_changes_the_scm_current_ratio():
    shapes, devices = estimates.read_design()
    devices = {name: dict(entry) for name, entry in devices.items()}
    estimates.double("MP3")(devices)
    cell = estimates.Cell(shapes, devices, estimates.read_segments(estimates.TABLES))
    currents = cell.branches(1e-9)
    assert currents["MN2"] == pytest.approx(2e-9)
    assert currents["MN1"] == pytest.approx(3e-9)
    assert currents["MN7"] == pytest.approx(2e-9)
    assert cell.output(1e-9) == pytest.approx(2e-9)


def test_committed_table_is_current():
    shapes, devices = estimates.read_design()
    text = estimates.table(estimates.estimate(estimates.read_segments(estimates.TABLES), shapes, devices))
    assert (ROOT / "data" / "fault_estimates.txt").read_text() == text


def test_root_just_inside_the_bracket_is_found():
    low, high = estimates.BRACKET
    root = high / 1.02
    assert estimates.single_root(lambda x: math.log(x / root), low, high) == pytest.approx(root, rel=1e-9)


def test_root_just_past_the_bracket_fails():
    low, high = estimates.BRACKET
    with pytest.raises(estimates.EstimateError, match="0 roots"):
        estimates.single_root(lambda x: math.log(x / (high * 1.02)), low, high)


@pytest.mark.parametrize("first, second", [(-10.0, -7.0), (-9.95, -7.05)])
def test_two_roots_fail(first, second):
    # on grid points and between them
    with pytest.raises(estimates.EstimateError, match="2 roots"):
        estimates.single_root(lambda x: (math.log10(x) - first) * (math.log10(x) - second), 1e-12, 1e-5)


@pytest.mark.parametrize("table, message", [
    ("acm_garbled.csv", "not a number"),
    ("acm_short_row.csv", "7 fields"),
    ("no_such_table.csv", "no such parameter table"),
])
def test_bad_table_fails(table, message):
    with pytest.raises(estimates.EstimateError, match=message):
        estimates.read_segments([CASES / table, FAULT_TABLE])


def test_missing_segment_row_fails(monkeypatch, capsys):
    monkeypatch.setattr(estimates, "TABLES", (CASES / "acm_no_n1l20.csv", FAULT_TABLE))
    assert estimates.main([]) == 1
    assert "no ACM parameters for segment n1l20" in capsys.readouterr().err


def test_duplicate_segment_fails():
    with pytest.raises(estimates.EstimateError, match="appears twice"):
        estimates.read_segments([FAULT_TABLE, FAULT_TABLE])
