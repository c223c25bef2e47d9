import math
from pathlib import Path

import pytest

from nutbias.params import ParameterError, StackCurrents, read, read_levels, read_stack_currents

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


# The per-corner table of nutbias extract

DATA = CASES.parent.parent / "data" / "g5v0d10v5.csv"


def test_per_corner_table_takes_one_corner_and_method():
    table = read(CASES / "params_extracted.csv", "ss", -40.0, "source")
    row = table.segment("n1l20")
    assert (row.method, row.n, row.vt0, row.sheet, row.phit_factor) == ("source", 1.41, 0.99, 1.8e-07, 1.35)
    assert (table.corner, table.temp_c, table.method) == ("ss", -40.0, "source")
    assert table.for_role("MN1") is table
    assert read(CASES / "params_extracted.csv", "tt", 27.0, "gate").segment("n1l20").sheet == 2.1262e-07


def test_per_corner_table_gives_the_scms_the_source_rows():
    table = read(CASES / "params_extracted.csv")
    assert (table.corner, table.temp_c) == ("tt", 27.0)
    for role in ("MN1", "MN2", "MN7", "MN8"):
        assert table.for_role(role).segment("n1l20").method == "source"
    for role in ("MP1", "MPO", "MN3", "MN4"):
        assert table.for_role(role).segment("n1l20").method == "gate"
    assert "source rows for the SCMs and gate rows for the other devices" in table.describe()


def test_committed_table_reads_at_every_corner_and_temperature():
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40.0, 27.0, 85.0):
            table = read(DATA, corner, temp)
            assert len(table.rows) == len(table.scm.rows) == 52
    assert read(DATA, "ff", 85.0, "gate").segment("p8l20").vt0 < read(DATA, "ss", -40.0, "gate").segment("p8l20").vt0


@pytest.mark.parametrize("where, message", [
    (("ff", 27.0, None), r"no gate rows at ff and 27 C \(held: ss -40 C, tt 27 C\)"),
    (("tt", 85.0, "source"), "no source rows at tt and 85 C"),
    (("tt", 27.0, "drain"), "method 'drain' is not one of gate, source"),
])
def test_per_corner_table_without_the_rows_asked_fails(where, message):
    with pytest.raises(ParameterError, match=message):
        read(CASES / "params_extracted.csv", *where)


@pytest.mark.parametrize("name, message", [
    ("params_extracted_twice.csv", "n1l20 at tt, 27 C, source stands twice"),
    ("params_extracted_method.csv", "method 'drain' is not one of gate, source"),
    ("params_extracted_no_peak.csv", "row 3: could not convert"),
    ("params_extracted_double_sheet.csv", "is not I_SH W/L"),
    ("params_extracted_worst.csv", "worst error within 0 to 1"),
])
def test_bad_per_corner_table_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        read(CASES / name)


def test_first_sizing_table_holds_only_tt_27_and_gate():
    assert read(CASES / "params_tt.csv", "tt", 27.0, "gate").segment("n1l20").n == 2.0441
    for where in (("ss", None, None), (None, 85.0, None), (None, None, "source")):
        with pytest.raises(ParameterError, match="tt, 27 C and gate-sweep rows only"):
            read(CASES / "params_tt.csv", *where)


# Level table

LEVEL_HEADER = ("model,corner,temp_c,method,segment,w_um,l_um,level,n,vt0_v,is_a,ish_a,phit_factor,"
                "worst_error")


def ladder_row(level, sheet, factor=1.4, n=1.43, corner="tt", method="source", segment="n1l20"):
    return (f"{NFET},{corner},27,{method},{segment},1,20,{level:g},{n},0.89,{sheet / 20:.6e},{sheet:.6e},"
            f"{factor},0.01")


def write_ladder(tmp_path, rows, header=LEVEL_HEADER):
    path = tmp_path / "levels.csv"
    path.write_text("\n".join(["# made up", header] + rows) + "\n")
    return path


def test_level_rows_read_at_and_between_levels(tmp_path):
    path = write_ladder(tmp_path, [ladder_row(1, 2e-7, 1.40), ladder_row(10, 1.5e-7, 1.30),
                                   ladder_row(100, 1e-7, 1.30)])
    ladder = read_levels(path, "tt", 27)
    assert ladder.at("source", "n1l20", 10).sheet == pytest.approx(1.5e-7)
    middle = ladder.at("source", "n1l20", 10 ** 0.5)
    # halfway in ln(level): the geometric mean of the sheet currents and the mean of the factors
    assert middle.sheet == pytest.approx((2e-7 * 1.5e-7) ** 0.5, rel=1e-9)
    assert middle.phit_factor == pytest.approx(1.35, rel=1e-9)
    assert middle.level == pytest.approx(10 ** 0.5)
    assert ladder.at("source", "n1l20", 1).sheet == pytest.approx(2e-7)
    assert ladder.at("source", "n1l20", 100).sheet == pytest.approx(1e-7)


@pytest.mark.parametrize("level", [0.99, 101.0])
def test_level_just_outside_the_ladder_fails(tmp_path, level):
    ladder = read_levels(write_ladder(tmp_path, [ladder_row(1, 2e-7), ladder_row(100, 1e-7)]))
    with pytest.raises(ParameterError, match=r"n1l20 at level .* is outside the source rows' levels 1 to 100"):
        ladder.at("source", "n1l20", level)


def test_level_lookup_of_a_missing_segment_or_method_fails(tmp_path):
    ladder = read_levels(write_ladder(tmp_path, [ladder_row(1, 2e-7), ladder_row(100, 1e-7)]))
    with pytest.raises(ParameterError, match="no gate rows of n1l20"):
        ladder.at("gate", "n1l20", 3.0)
    with pytest.raises(ParameterError, match="no source rows of n8l20"):
        ladder.at("source", "n8l20", 3.0)
    with pytest.raises(ParameterError, match="not a positive number"):
        ladder.at("source", "n1l20", float("nan"))


@pytest.mark.parametrize("rows, header, message", [
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7)], LEVEL_HEADER.replace(",phit_factor", ""), "expected model"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7).replace(",100,", ",1oo,")], LEVEL_HEADER, "could not convert"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7).rsplit(",", 1)[0]], LEVEL_HEADER, "has 13 fields"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7, corner="ss").replace(",27,", ",nan,", 1)], LEVEL_HEADER,
     "row 3: the temperature is not a number"),
    ([ladder_row(1, 2e-7, corner="ss"), ladder_row(100, 1e-7, corner="ss")], LEVEL_HEADER, "no rows at tt"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7, method="drain")], LEVEL_HEADER, "method 'drain'"),
])
def test_bad_level_tables_fail(tmp_path, rows, header, message):
    with pytest.raises(ParameterError, match=message):
        read_levels(write_ladder(tmp_path, rows, header), "tt", 27)


# n8l20 reads well; the rows of n1l20 follow it from row 4 on
@pytest.mark.parametrize("rows, message", [
    ([ladder_row(1, 2e-7)], "n1l20 has one source level at tt and 27 C"),
    ([ladder_row(1, 2e-7), ladder_row(1, 1e-7)], r"a level of n1l20 \(source\) stands twice"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7, factor=0)],
     r"row 5 \(n1l20 at tt and 27 C\): the level and the factor on phit must be positive"),
    ([ladder_row(1, 2e-7, n=4.01), ladder_row(100, 1e-7)], r"row 4 \(n1l20 at tt and 27 C\): n = 4.01 is outside"),
    ([ladder_row(1, 2e-7), ladder_row(100, 1e-7).replace(",0.89,", ",nan,")], "row 5 .*not finite"),
], ids=["one level", "level twice", "zero factor", "n past four", "not finite"])
def test_refused_level_rows_refuse_their_segment_when_it_is_read(tmp_path, rows, message):
    good = [ladder_row(1, 2e-7, segment="n8l20"), ladder_row(100, 1e-7, segment="n8l20")]
    ladder = read_levels(write_ladder(tmp_path, good + rows), "tt", 27)
    assert ladder.at("source", "n8l20", 10).sheet == pytest.approx((2e-7 * 1e-7) ** 0.5)
    for method in ("source", "gate"):
        with pytest.raises(ParameterError, match="levels.csv: " + message):
            ladder.at(method, "n1l20", 10)


def test_refused_level_row_at_another_corner_leaves_this_one_alone(tmp_path):
    rows = [ladder_row(1, 2e-7), ladder_row(100, 1e-7), ladder_row(1, 2e-7, corner="ss"),
            ladder_row(100, 1e-7, factor=0, corner="ss")]
    path = write_ladder(tmp_path, rows)
    assert read_levels(path, "tt", 27).at("source", "n1l20", 10).level == 10
    with pytest.raises(ParameterError, match=r"row 5 \(n1l20 at ss and 27 C\)"):
        read_levels(path, "ss", 27).at("source", "n1l20", 10)


def test_missing_level_table_fails(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        read_levels(tmp_path / "none.csv")


def test_level_table_goes_with_the_main_table(tmp_path):
    path = write_ladder(tmp_path, [ladder_row(1, 2e-7), ladder_row(100, 1e-7)])
    table = read(CASES / "params_extracted.csv", levels=path)
    assert table.levels is table.scm.levels is not None
    assert "read at each device's level" in table.describe()
    with pytest.raises(ParameterError, match="no rows at ss"):
        read(CASES / "params_extracted.csv", "ss", -40.0, levels=path)


# Stack current table

CURRENT_HEADER = "model,corner,temp_c,segment,w_um,l_um,series,level,id_a,share"


def stack_row(series, level, current, share, segment="n1l20", w=1, corner="tt"):
    return f"{NFET},{corner},27,{segment},{w:g},20,{series},{level:g},{current:g},{share:g}"


# n1l20 at 2 and 8 in series, n8l20 at 4 only; the rows of two in series stand in falling order
STACK_ROWS = [stack_row(2, 1, 1e-8, 1.05), stack_row(2, 0.1, 1e-9, 1.1),
              stack_row(8, 0.1, 1e-9, 1.3), stack_row(8, 1, 1e-8, 1.25),
              stack_row(4, 0.1, 8e-9, 1.2, "n8l20", 8), stack_row(4, 1, 8e-8, 1.4, "n8l20", 8)]


def write_stack(tmp_path, rows=STACK_ROWS, header=CURRENT_HEADER):
    path = tmp_path / "stack_current.csv"
    path.write_text("\n".join(["# made up", header] + rows) + "\n")
    return path


def test_stack_current_table_reads(tmp_path):
    shares = read_stack_currents(write_stack(tmp_path), "tt", 27)
    assert isinstance(shares, StackCurrents)
    assert (shares.corner, shares.temp_c) == ("tt", 27.0)
    assert set(shares.curves) == {"n1l20", "n8l20"}
    assert set(shares.curves["n1l20"]) == {2, 8}


def test_stack_curve_at_a_tabulated_count_gives_its_rows(tmp_path):
    shares = read_stack_currents(write_stack(tmp_path))
    currents, values = shares.curve("n1l20", 2)
    assert currents == pytest.approx((math.log(1e-9), math.log(1e-8)), rel=1e-12)
    assert values == (1.1, 1.05)
    assert shares.curve("n1l20", 8)[1] == (1.3, 1.25)


def test_stack_curve_between_two_counts_is_linear_in_ln_series(tmp_path):
    shares = read_stack_currents(write_stack(tmp_path))
    # 4 lies halfway from 2 to 8 in ln(series); 3 lies ln(1.5)/ln(4) = 0.2925 of the way
    currents, values = shares.curve("n1l20", 4)
    assert currents == shares.curve("n1l20", 8)[0]
    assert values == pytest.approx((1.2, 1.15), rel=1e-12)
    assert shares.curve("n1l20", 3)[1] == pytest.approx((1.158496, 1.108496), rel=1e-6)


def test_stack_curve_below_the_first_count_starts_from_one_segment(tmp_path):
    shares = read_stack_currents(write_stack(tmp_path))
    assert shares.curve("n1l20", 1) is None
    assert shares.curve("n8l20", 1) is None
    # 2 lies halfway from 1 to 4 in ln(series), and one segment keeps a share of 1
    currents, values = shares.curve("n8l20", 2)
    assert currents == shares.curve("n8l20", 4)[0]
    assert values == pytest.approx((1.1, 1.2), rel=1e-12)


@pytest.mark.parametrize("segment, series, message", [
    ("n1l20", 9, "a stack of 9 segments of n1l20 is outside the table's counts 1 to 8"),
    ("n8l20", 5, "a stack of 5 segments of n8l20 is outside the table's counts 1 to 4"),
    ("n1l20", 0, "a stack of 0 segments"),
    ("n1l20", 4.0, "a stack of 4.0 segments"),
    ("n6p3l20", 2, "no stack current rows of n6p3l20 at tt and 27 C"),
])
def test_stack_curve_past_the_table_fails(tmp_path, segment, series, message):
    shares = read_stack_currents(write_stack(tmp_path))
    with pytest.raises(ParameterError, match=message):
        shares.curve(segment, series)


def test_stack_curve_between_counts_at_different_currents_fails(tmp_path):
    rows = [stack_row(2, 0.1, 1e-9, 1.1), stack_row(2, 1, 1e-8, 1.05),
            stack_row(8, 0.1, 1e-9, 1.3), stack_row(8, 2, 2e-8, 1.25)]
    shares = read_stack_currents(write_stack(tmp_path, rows))
    assert shares.curve("n1l20", 8)[1] == (1.3, 1.25)
    with pytest.raises(ParameterError, match="stacks of 2 and 8 segments of n1l20 are tabulated at different"):
        shares.curve("n1l20", 4)


GOOD_PAIR = [stack_row(2, 0.1, 1e-9, 1.1), stack_row(2, 1, 1e-8, 1.05)]


@pytest.mark.parametrize("rows, header, message", [
    (GOOD_PAIR, CURRENT_HEADER.replace(",share", ""), "expected model,corner,temp_c,segment"),
    ([GOOD_PAIR[0], GOOD_PAIR[1].rsplit(",", 1)[0]], CURRENT_HEADER, "row 3 has 9 fields, not 10"),
    ([GOOD_PAIR[0], GOOD_PAIR[1] + ",1"], CURRENT_HEADER, "row 3 has 11 fields, not 10"),
    ([GOOD_PAIR[0], GOOD_PAIR[1].replace(",1.05", ",1.o5")], CURRENT_HEADER, "row 3: could not convert"),
    ([GOOD_PAIR[0], GOOD_PAIR[1].replace(",27,", ",inf,")], CURRENT_HEADER, "row 3: the temperature is not a number"),
    ([GOOD_PAIR[0], stack_row(2, 1, 1e-8, 1.05, w=2)], CURRENT_HEADER, "row 3: n1l20 is .* 2/20 here"),
    ([stack_row(2, 0.1, 1e-9, 1.1, corner="ss"), stack_row(2, 1, 1e-8, 1.05, corner="ss")], CURRENT_HEADER,
     r"no rows at tt and 27 C \(held: ss 27 C\)"),
    ([], CURRENT_HEADER, r"no rows at tt and 27 C \(held: none\)"),
], ids=["header", "short row", "long row", "not a number", "temperature", "geometry", "other corner", "no rows"])
def test_bad_stack_current_tables_fail(tmp_path, rows, header, message):
    with pytest.raises(ParameterError, match=message):
        read_stack_currents(write_stack(tmp_path, rows, header), "tt", 27)


# n8l20 reads well; the rows of n1l20 are rows 4 and 5
@pytest.mark.parametrize("rows, message", [
    ([GOOD_PAIR[0], GOOD_PAIR[1].replace(",1.05", ",nan")], r"row 5 \(n1l20 at tt and 27 C\): a value that is not "
                                                             "finite"),
    ([stack_row(2, 0.1, 1e-9, 1.1, w=0), stack_row(2, 1, 1e-8, 1.05, w=0)], "row 4 .*: W, L, the level"),
    ([GOOD_PAIR[0], stack_row(2, 0, 1e-8, 1.05)], "row 5 .*: W, L, the level"),
    ([GOOD_PAIR[0], stack_row(2, 1, 0, 1.05)], "row 5 .*: W, L, the level"),
    ([GOOD_PAIR[0], stack_row(2, 1, -1e-8, 1.05)], "row 5 .*: W, L, the level"),
    ([GOOD_PAIR[0], stack_row(2, 1, 1e-8, 0)], "row 5 .*: W, L, the level"),
    ([GOOD_PAIR[0], stack_row(2.5, 1, 1e-8, 1.05)], "row 5 .*whole number above one"),
    ([stack_row(1, 0.1, 1e-9, 1.0), stack_row(1, 1, 1e-8, 1.0)], "row 4 .*whole number above one"),
    ([GOOD_PAIR[0]], "the stack of 2 segments of n1l20 needs two or more rows of rising current"),
    ([GOOD_PAIR[0], stack_row(2, 0.2, 1e-9, 1.0)], "needs two or more rows of rising current"),
    ([GOOD_PAIR[1], stack_row(4, 0.1, 1e-9, 1.1), stack_row(4, 1, 1e-8, 1.05)],
     "the stack of 2 segments of n1l20 needs two or more"),
], ids=["not finite", "zero w", "zero level", "zero current", "negative current", "zero share",
        "half series", "one in series", "one row", "equal currents", "one row of one count"])
def test_refused_stack_current_rows_refuse_their_segment_when_it_is_read(tmp_path, rows, message):
    good = [stack_row(2, 0.1, 1e-9, 1.1, "n8l20", 8), stack_row(2, 1, 1e-8, 1.05, "n8l20", 8)]
    shares = read_stack_currents(write_stack(tmp_path, good + rows), "tt", 27)
    assert shares.curve("n8l20", 2)[1] == (1.1, 1.05)
    with pytest.raises(ParameterError, match="stack_current.csv: .*" + message):
        shares.curve("n1l20", 2)


def test_missing_or_empty_stack_current_table_fails(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        read_stack_currents(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("# made up\n")
    with pytest.raises(ParameterError, match="the table is empty"):
        read_stack_currents(tmp_path / "empty.csv")


def test_stack_current_table_goes_with_the_level_table(tmp_path):
    levels = write_ladder(tmp_path, [ladder_row(1, 2e-7), ladder_row(100, 1e-7)])
    table = read(CASES / "params_extracted.csv", levels=levels, shares=write_stack(tmp_path))
    assert isinstance(table.levels.shares, StackCurrents)
    assert table.scm.levels.shares is table.levels.shares
    assert table.levels.shares.curve("n1l20", 8)[1] == (1.3, 1.25)
    assert read(CASES / "params_extracted.csv", levels=levels).levels.shares is None


def test_stack_current_table_without_the_corner_fails_with_the_main_table(tmp_path):
    levels = write_ladder(tmp_path, [ladder_row(1, 2e-7), ladder_row(100, 1e-7)])
    shares = write_stack(tmp_path, [stack_row(2, 0.1, 1e-9, 1.1, corner="ss"),
                                    stack_row(2, 1, 1e-8, 1.05, corner="ss")])
    with pytest.raises(ParameterError, match="no rows at tt and 27 C"):
        read(CASES / "params_extracted.csv", levels=levels, shares=shares)



def test_share_curve_is_a_natural_spline_that_holds_its_ends():
    from nutbias.params import ShareCurve
    import numpy as np
    # through points of a straight line the natural spline is that line
    curve = ShareCurve((0.0, 1.0, 2.0, 3.0), (1.0, 0.9, 0.8, 0.7))
    assert float(curve(1.5)) == pytest.approx(0.85, abs=1e-12)
    # past the ends the end shares are held, and covers() says where the points end
    assert list(curve(np.array([-1.0, 4.0]))) == pytest.approx([1.0, 0.7])
    assert curve.covers(3.0) and not curve.covers(3.0 + 1e-6) and not curve.covers(-1e-6)
    # a bend: the spline takes the middle point and stays between its neighbours' values
    bent = ShareCurve((0.0, 1.0, 2.0), (1.0, 0.8, 1.0))
    assert float(bent(1.0)) == pytest.approx(0.8) and 0.8 < float(bent(0.5)) < 1.0


@pytest.mark.parametrize("currents, shares, message", [
    ((0.0,), (1.0,), "two or more points"),
    ((0.0, 1.0), (1.0,), "two or more points"),
    ((0.0, 0.0), (1.0, 0.9), "must rise"),
    ((1.0, 0.0), (1.0, 0.9), "must rise"),
])
def test_bad_share_curve_fails(currents, shares, message):
    from nutbias.params import ShareCurve
    with pytest.raises(ParameterError, match=message):
        ShareCurve(currents, shares)


# Widths between the rows of the table

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DATA = Path(__file__).resolve().parents[1] / "data" / "g5v0d10v5.csv"


def width_table(high_sheet, reverse=False):
    """Rows of W = 1 and 4 um at L = 20 um, I_SH 100 nA and high_sheet, in either order."""
    from nutbias.params import Parameters, Table
    rows = [Parameters("n1l20", NFET, 1.0, 20.0, 2.0, 0.90, 100e-9, "source", 1.40),
            Parameters("n4l20", NFET, 4.0, 20.0, 2.2, 0.94, high_sheet, "source", 1.50)]
    return Table(Path("made-up"), tuple(reversed(rows) if reverse else rows))


@pytest.mark.parametrize("reverse", [False, True])
def test_width_between_rows_by_hand(reverse):
    # At 2 um, 1/W lies a third of the way from 1/4 to 1/1: I_SH = 106 - 6/3 = 104 nA, n = 2.2 - 0.2/3
    row = width_table(106e-9, reverse).at_width(NFET, 2.0, 20.0)
    assert (row.segment, row.w, row.l, row.between) == ("n2l20", 2.0, 20.0, ("n1l20", "n4l20"))
    assert row.sheet == pytest.approx(104e-9, rel=1e-12)
    assert row.n == pytest.approx(2.2 - 0.2 / 3, rel=1e-12)
    assert row.vt0 == pytest.approx(0.94 - 0.04 / 3, rel=1e-12)
    assert row.phit_factor == pytest.approx(1.5 - 0.1 / 3, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_width_spread_just_inside_and_just_past(reverse):
    # At 2 um the reading linear in W sits (1/3) d/(1 + 2 d/3) above the 1/W reading for a step d from
    # the 1 um row to the 4 um row: 2 % at d = 0.0625
    inside = width_table(100e-9 * (1 + 0.0625 * 0.99), reverse)
    assert inside.at_width(NFET, 2.0, 20.0).between == ("n1l20", "n4l20")
    past = width_table(100e-9 * (1 + 0.0625 * 1.01), reverse)
    with pytest.raises(ParameterError, match=r"W = 2 um between n1l20 and n4l20: I_SH read linear in 1/W and in W "
                                             r"differs by 2.02 %, over 2 %"):
        past.at_width(NFET, 2.0, 20.0)


@pytest.mark.parametrize("width, length", [(0.5, 20.0), (4.5, 20.0), (2.0, 10.0)])
def test_width_outside_the_rows_fails(width, length):
    with pytest.raises(ParameterError, match=f"W = {width:g} um lies outside"):
        width_table(104e-9).at_width(NFET, width, length)


def test_width_on_a_row_is_that_row():
    table = width_table(104e-9)
    assert table.at_width(NFET, 4.0, 20.0) is table.rows[1]


def test_width_between_rows_against_the_kit():
    # The table holds one width between grid rows, 6.3 um at L = 20 um, simulated like every row. Read
    # from the 4 and 8 um rows it is within 2 % in I_SH, 0.3 % in n, 1.1 mV in VT0 and 0.2 % in the
    # factor on phit at every corner and temperature and by both methods (worst -1.92 % in I_SH, fs,
    # -40 C, gate rows)
    from dataclasses import replace
    worst = 0.0
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        for temp in (-40.0, 27.0, 85.0):
            table = read(DATA, corner, temp)
            for rows in (table, table.scm):
                kit = rows.geometry(NFET, 6.3, 20.0)
                without = replace(rows, rows=tuple(row for row in rows.rows if row is not kit))
                read_between = without.at_width(NFET, 6.3, 20.0)
                assert read_between.between == ("n4l20", "n8l20")
                assert read_between.sheet == pytest.approx(kit.sheet, rel=0.02)
                assert read_between.n == pytest.approx(kit.n, rel=0.003)
                assert read_between.vt0 == pytest.approx(kit.vt0, abs=1.1e-3)
                assert read_between.phit_factor == pytest.approx(kit.phit_factor, rel=0.002)
                worst = max(worst, abs(read_between.sheet / kit.sheet - 1))
    assert worst == pytest.approx(0.0192, abs=0.0002)


@pytest.mark.parametrize("level", [1.0, 10.0 * (1 - 1e-12), 10.0, 10.0 * (1 + 5e-10), 10.0 * (1 + 2e-9), 31.6, 100.0,
                                   100.0 * (1 + 5e-10)])
def test_level_read_at_the_rung_that_a_plain_scan_finds(tmp_path, level):
    # the reading picks its two rungs by bisection on each rung's level with the edge allowed, which must be
    # the pair that a scan from the lowest rung finds, also just either side of a rung and past the top one
    path = write_ladder(tmp_path, [ladder_row(1, 2e-7, 1.40), ladder_row(10, 1.5e-7, 1.30),
                                   ladder_row(100, 1e-7, 1.25)])
    ladder = read_levels(path, "tt", 27)
    rows = ladder.ladder("source", "n1l20")
    for below, above in zip(rows, rows[1:]):
        if level <= above.level * (1 + 1e-9):
            break
    share = (math.log(level) - math.log(below.level)) / (math.log(above.level) - math.log(below.level))
    found = ladder.at("source", "n1l20", level)
    assert found.phit_factor == pytest.approx(below.phit_factor + share * (above.phit_factor - below.phit_factor),
                                              rel=1e-12)
    assert found.sheet == pytest.approx(math.exp(math.log(below.sheet) + share * (math.log(above.sheet)
                                                                                 - math.log(below.sheet))), rel=1e-12)
