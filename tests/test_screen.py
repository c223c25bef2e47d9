"""Screen of candidate cells for the corner search (nutbias/screen.py)."""

from pathlib import Path

import pytest

from nutbias import predict, screen, spread
from nutbias.screen import ScreenError

ROOT = Path(__file__).resolve().parent.parent
# The drawn cell with one unit each of MN7 and MN8, kept in tests/cases for the recorded predictions;
# the bounds below are set around its outputs and those of its doubled mirrors
DRAWN = ROOT / "tests" / "cases" / "check_cells" / "sbcs_symmetric.toml"
TABLES = tuple(ROOT / path for path in screen.TABLES)
PLACES = ("tt27", "ss-40")
FIGURES = {"current": 1.0, "vddmin": 1.5, "sens13": 2.0, "sensloop": 2.0, "line": 5.0, "slope": 6.0}


@pytest.fixture(scope="module")
def inputs():
    return screen.read_places(PLACES, TABLES)


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    """The drawn cell with MP3 doubled and with MP4 doubled: 7.54 and 7.37 nA at tt27."""
    folder = tmp_path_factory.mktemp("mirrors")
    found = {}
    for role in ("MP3", "MP4"):
        name, text = predict.mirror_copy(DRAWN.read_text(), role)
        found[role] = folder / f"{name}.toml"
        found[role].write_text(text)
    return found


@pytest.fixture(scope="module")
def outputs(inputs, mirrors):
    return {role: screen.outputs_of(screen.loaded(path), inputs) for role, path in [("drawn", DRAWN), *mirrors.items()]}


@pytest.fixture
def calls(monkeypatch):
    """Every call of predict.predict, which answers at once with made-up figures."""
    found = []

    def counted(design_path, inputs, full=True):
        found.append((Path(design_path), inputs.place, full))
        return dict(FIGURES)
    monkeypatch.setattr(predict, "predict", counted)
    return found


def unsolvable(folder):
    # MN8 on MN7's narrow segment puts SCM2's alpha below SCM1's, so the loop has no running point
    head, tail = DRAWN.read_text().split('name = "MN8"\n')
    path = folder / "mn8_narrow.toml"
    path.write_text(head + 'name = "MN8"\n' + tail.replace('segment = "n6p3l20"', 'segment = "n1l20"', 1))
    return path


# Bounds

@pytest.mark.parametrize("reverse", [False, True])
def test_just_inside_and_just_outside_at_one_point_in_both_orders(inputs, mirrors, outputs, calls, reverse):
    # At tt27 MP4 doubled runs below MP3 doubled, and the low bound sits between them; at ss-40 both
    # lie above it
    inside, outside = mirrors["MP3"], mirrors["MP4"]
    low = (outputs["MP3"]["tt27"] + outputs["MP4"]["tt27"]) / 2
    assert outputs["MP3"]["ss-40"] > low and outputs["MP4"]["ss-40"] > low
    paths = [outside, inside] if reverse else [inside, outside]
    found = screen.screen(paths, low, 1e-6, inputs=inputs)
    assert [candidate.path for candidate in found] == paths
    status = {candidate.path: candidate for candidate in found}
    assert status[inside].status == "inside" and status[inside].reason == ""
    assert status[outside].status == "outside" and status[outside].reason.startswith("tt27 7.37")
    assert status[outside].outputs == outputs["MP4"] and status[outside].figures == {}
    assert sorted(calls) == [(inside, "ss-40", True), (inside, "tt27", True)]


@pytest.mark.parametrize("low_step, high_step, status", [
    (0.0, 0.0, "inside"), (-1e-9, 1e-9, "inside"), (1e-9, 0.0, "outside"), (0.0, -1e-9, "outside")])
def test_a_bound_just_past_each_limit(inputs, outputs, calls, low_step, high_step, status):
    values = outputs["drawn"]
    least, greatest = min(values.values()), max(values.values())
    assert least < greatest
    found, = screen.screen([DRAWN], least * (1 + low_step), greatest * (1 + high_step), inputs=inputs)
    assert found.status == status
    assert len(calls) == (len(PLACES) if status == "inside" else 0)


def test_bounds_out_of_order_or_not_positive(inputs):
    for low, high in [(10e-9, 9e-9), (0.0, 10e-9), (-1e-9, 10e-9)]:
        with pytest.raises(ScreenError, match="must be positive and in order"):
            screen.screen([DRAWN], low, high, inputs=inputs)


# Unsolved candidates

def test_a_candidate_without_a_running_point_is_unsolved(inputs, mirrors, calls, tmp_path, capsys):
    broken = unsolvable(tmp_path)
    found = screen.screen([broken, mirrors["MP3"]], 1e-9, 20e-9, inputs=inputs)
    assert [candidate.status for candidate in found] == ["unsolved", "inside"]
    assert all(value.startswith("no prediction: ") and "the loop has no running point" in value
               for value in found[0].outputs.values())
    assert found[0].reason.startswith("tt27: no prediction: ") and found[0].reason.endswith("(and 1 more point)")
    assert {path for path, _, _ in calls} == {mirrors["MP3"]}
    assert "2 candidates at 2 points, 1 to 20 nA: 1 inside, 0 outside, 1 unsolved" in capsys.readouterr().out


@pytest.mark.parametrize("figures, reason", [
    ({"error": "no prediction: no root"}, "figures at ss-40: no prediction: no root"),
    ({**FIGURES, "errors": {"line": "no prediction: 0 roots"}}, "figures at ss-40: line: no prediction: 0 roots")])
def test_a_figure_without_a_running_point_makes_the_candidate_unsolved(inputs, monkeypatch, figures, reason):
    def predicted(design_path, inputs, full=True):
        return figures if inputs.place == "ss-40" else dict(FIGURES)
    monkeypatch.setattr(predict, "predict", predicted)
    found, = screen.screen([DRAWN], 1e-9, 20e-9, inputs=inputs)
    assert (found.status, found.reason) == ("unsolved", reason)


def test_a_design_file_that_cant_be_read_fails_before_any_output(inputs, tmp_path, monkeypatch):
    monkeypatch.setattr(screen, "outputs_of", None)
    with pytest.raises(ScreenError, match="no such design file"):
        screen.screen([DRAWN, tmp_path / "missing.toml"], 1e-9, 20e-9, inputs=inputs)


# Figures

def test_every_figure_only_for_the_inside_candidates(inputs, mirrors, outputs, calls, tmp_path):
    low = (outputs["MP3"]["tt27"] + outputs["MP4"]["tt27"]) / 2
    paths = [mirrors["MP4"], mirrors["MP3"], unsolvable(tmp_path), DRAWN]
    found = screen.screen(paths, low, 9.2e-9, inputs=inputs)
    assert [candidate.status for candidate in found] == ["outside", "inside", "unsolved", "outside"]
    assert calls == [(mirrors["MP3"], place, True) for place in PLACES]
    assert found[1].figures == {place: FIGURES for place in PLACES}


def test_figures_of_an_inside_candidate_at_one_place(inputs):
    one = {"tt27": inputs["tt27"]}
    found, = screen.screen([DRAWN], 9e-9, 9.5e-9, inputs=one)
    figures = found.figures["tt27"]
    assert found.status == "inside" and "errors" not in figures
    assert figures["current"] == pytest.approx(1e9 * found.outputs["tt27"], rel=1e-12)
    assert all(figures[name] > 0 for name in ("vddmin", "sens13", "sensloop", "line", "slope"))


def test_the_drawn_cell_at_every_place(calls):
    found, = screen.screen([DRAWN], 5e-9, 20e-9, tables=TABLES)
    assert list(found.outputs) == list(spread.PLACES)
    assert all(5e-9 < value < 20e-9 for value in found.outputs.values())
    assert found.status == "inside" and len(calls) == 15


def test_the_present_design_file_at_every_place(calls):
    # The design file as drawn now (SCM2 in whole units), not the copy above: 9.35 to 14.0 nA
    found, = screen.screen([ROOT / "design" / "sbcs_symmetric.toml"], 5e-9, 20e-9, tables=TABLES)
    assert list(found.outputs) == list(spread.PLACES)
    assert all(9e-9 < value < 14.5e-9 for value in found.outputs.values())
    assert found.status == "inside" and len(calls) == 15


# Tables

@pytest.mark.parametrize("index", range(5))
def test_a_missing_table_fails_the_screen(tmp_path, index):
    tables = list(TABLES)
    tables[index] = tmp_path / TABLES[index].name
    with pytest.raises(ScreenError, match=f"tt27: .*{TABLES[index].name}"):
        screen.screen([DRAWN], 1e-9, 20e-9, places=("tt27",), tables=tuple(tables))


@pytest.mark.parametrize("index", [0, 3])
def test_a_garbled_table_fails_the_screen(tmp_path, index):
    # One number of a tt27 row of the parameter or the drain table no longer parses
    lines = TABLES[index].read_text().splitlines(keepends=True)
    number = next(number for number, line in enumerate(lines) if ",tt,27," in line)
    fields = lines[number].split(",")
    fields[5] = "1.0.0"
    lines[number] = ",".join(fields)
    tables = list(TABLES)
    tables[index] = tmp_path / TABLES[index].name
    tables[index].write_text("".join(lines))
    row = sum(1 for line in lines[:number + 1] if line.strip() and not line.startswith("#"))
    with pytest.raises(ScreenError, match=f"tt27: .*{TABLES[index].name}: row {row}\\b"):
        screen.screen([DRAWN], 1e-9, 20e-9, places=("tt27",), tables=tuple(tables))


def test_unknown_or_repeated_places():
    assert screen.chosen_places(None) == tuple(spread.PLACES)
    assert screen.chosen_places("tt27,ss-40") == PLACES
    for text in ("tt27,tt28", "tt27,tt27"):
        with pytest.raises(ScreenError, match="each must be one of"):
            screen.chosen_places(text)


# Command line

def test_command_line_prints_the_table(mirrors, calls, capsys):
    assert screen.main(["--low", "7.45n", "--high", "12nA", "--places", "tt27",
                        str(mirrors["MP4"]), str(mirrors["MP3"])]) == 0
    out = capsys.readouterr().out
    assert "2 candidates at 1 points, 7.45 to 12 nA: 1 inside, 1 outside, 0 unsolved" in out
    assert f"{mirrors['MP4']} outside: tt27 7.371 nA" in out
    assert "figures of the inside candidates" in out and len(calls) == 1


@pytest.mark.parametrize("words, message", [
    (["--low", "8x", "--high", "12n"], "'8x' is not a number"),
    (["--low", "12n", "--high", "8n"], "must be positive and in order"),
    (["--low", "8n", "--high", "12n", "--places", "tt28"], "each must be one of"),
    (["--low", "8n", "--high", "12n", "--places", "tt27", "missing.toml"], "no such design file")])
def test_command_line_that_cant_run_exits_non_zero(capsys, words, message):
    if words[-1] != "missing.toml":
        words = words + [str(DRAWN)]
    assert screen.main(words) == 1
    assert message in capsys.readouterr().err


# The table's least and greatest

@pytest.mark.parametrize("order", [("tt27", "ss-40"), ("ss-40", "tt27")])
def test_table_names_the_least_and_greatest_point_in_both_orders(order):
    values = {"tt27": 9e-9, "ss-40": 11e-9}
    candidate = screen.Candidate(Path("made_up.toml"), {place: values[place] for place in order}, "inside")
    row = screen.table([candidate])[1].split()
    assert row[2:6] == ["9", "tt27", "11", "ss-40"]
