from pathlib import Path

import pytest

from nutbias.params import ParameterError, read

CASES = Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def test_good_table_reads():
    table = read(CASES / "params_tt.csv")
    assert [row.segment for row in table.rows] == ["n8l20", "n1l20", "n6p3l20", "p8l20", "p2l2", "n2l2",
                                                   "n2l0p5"]
    row = table.segment("n1l20")
    assert (row.model, row.w, row.l) == (NFET, 1.0, 20.0)
    assert (row.n, row.vt0, row.sheet) == (2.0441, 0.8880, 1.8232e-07)


def test_lookups():
    table = read(CASES / "params_tt.csv")
    assert table.geometry(PFET, 8.0, 20.0).segment == "p8l20"
    assert table.geometry(NFET, 2.0, 0.5).segment == "n2l0p5"
    assert [row.segment for row in table.models(PFET)] == ["p8l20", "p2l2"]


def test_missing_lookups_fail():
    table = read(CASES / "params_tt.csv")
    with pytest.raises(ParameterError, match="no segment n4l20"):
        table.segment("n4l20")
    with pytest.raises(ParameterError):
        table.geometry(NFET, 8.0, 10.0)
    with pytest.raises(ParameterError):
        table.geometry(PFET, 1.0, 20.0)
    with pytest.raises(ParameterError):
        table.models("sky130_fd_pr__nfet_05v0_nvt")


@pytest.mark.parametrize("name, message", [
    ("params_missing.csv", "No such file"),
    ("params_empty.csv", "empty"),
    ("params_no_rows.csv", "no rows"),
    ("params_wrong_header.csv", "expected segment,model"),
    ("params_short_row.csv", "row 3 has 7 fields"),
    ("params_not_numeric.csv", "row 3: could not convert"),
    ("params_nan_n.csv", "row 3 holds a value that is not finite"),
    ("params_zero_n.csv", "row 3: W, L, n and I_SH must be positive"),
    ("params_negative_n.csv", "row 3: W, L, n and I_SH must be positive"),
    ("params_duplicate_segment.csv", "stands twice"),
    ("params_latin1.csv", "not a UTF-8 text table"),
])
def test_bad_table_fails(name, message):
    assert (CASES / name).exists() == (name != "params_missing.csv")
    with pytest.raises(ParameterError) as error:
        read(CASES / name)
    assert name in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("params_n_high.csv", "n = 4.01 is outside 1 to 4"),
    ("params_specific_off.csv", "is not I_SH W/L"),
])
def test_table_just_past_its_checks_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        read(CASES / name)


def test_table_just_inside_its_checks_reads():
    row = read(CASES / "params_just_inside.csv").segment("n1l20")
    assert row.n == 3.99
