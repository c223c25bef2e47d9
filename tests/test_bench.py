"""The shared bench helpers: the ngspice runner and the table writer."""

import pytest

from nutbias.bench import BenchError, greatest, least, run_ngspice, write_table


def test_runner_returns_the_output(tmp_path):
    deck = "runner\nv1 a 0 1.5\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    out = run_ngspice(deck, tmp_path, 120)
    assert "va = 1.5" in out
    assert (tmp_path / "run.log").exists()


def test_runner_fails_on_a_broken_deck(tmp_path):
    deck = "runner\nv1 a 0 1.5\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path, 120)


def test_picks_in_both_orders():
    rows = [("a", 1.0), ("b", 2.0)]
    for order in (rows, rows[::-1]):
        assert greatest(order, lambda row: row[1])[0] == "b"
        assert least(order, lambda row: row[1])[0] == "a"


def test_pick_of_nothing_fails():
    with pytest.raises(BenchError):
        least([], lambda row: row)


def test_table_is_written_whole(tmp_path):
    path = tmp_path / "sub" / "table.txt"
    write_table(path, ["a", "b"])
    assert path.read_text() == "a\nb\n"
    assert not (tmp_path / "sub" / "table.part").exists()


def test_runner_past_its_limit_fails(tmp_path):
    # A limit of 1 ms is past for any ngspice run, which needs longer to start
    deck = "runner\nv1 a 0 1.5\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path, 0.001)
