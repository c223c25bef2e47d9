"""The shared bench helpers: the ngspice runner, the table writer, and runs through signoff sim."""

import time

import pytest

from nutbias import bench
from nutbias.bench import (BenchError, check_point, compare, dc_figures, greatest, least, on_net, read_logs,
                           run_ngspice, shown, signoff_dc, signoff_sim, write_table)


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


# Runs through signoff sim

POINTS = [("ss", -40, 3.3), ("ff", 85, 3.6)]


def write_logs(folder, points, text="x = 1\n"):
    for process, temp, vdd in points:
        run = folder / f"{process}_temp_{float(temp):.1f}_vdd_{vdd:g}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


def test_logs_of_every_point_are_read(tmp_path):
    write_logs(tmp_path, POINTS)
    logs = read_logs(tmp_path, POINTS)
    assert sorted(logs) == sorted(POINTS)
    assert (tmp_path / "ss_temp_-40.0_vdd_3.3" / "command.log").exists()


@pytest.mark.parametrize("written", [POINTS[:1], POINTS + [("tt", 27, 3.3)]], ids=["missing", "extra"])
def test_a_missing_or_extra_log_fails(tmp_path, written):
    write_logs(tmp_path, written)
    with pytest.raises(BenchError):
        read_logs(tmp_path, POINTS)


def test_a_log_older_than_the_run_fails(tmp_path):
    write_logs(tmp_path, POINTS)
    with pytest.raises(BenchError):
        read_logs(tmp_path, POINTS, started=time.time() + 60)


def test_signoff_sim_that_fails_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SIGNOFF", "false")
    with pytest.raises(BenchError):
        signoff_sim("dc", ["tt"], [27], [3.3], tmp_path)
    with pytest.raises(BenchError):
        signoff_dc(("ss", -40, 3.3), tmp_path)


def test_dc_figures_are_read_from_the_log():
    text = "Note: x\niout = 9.53897\nisupply = 28.3723\nNote: done\n"
    assert dc_figures(text) == {"iout": 9.53897, "isupply": 28.3723}


@pytest.mark.parametrize("text", ["iout = 9.5\n", "iout = 9.5\niout = 9.6\nisupply = 28\n",
                                  "iout = 9.5x\nisupply = 28\n", "iout = inf\nisupply = 28\n"])
def test_missing_or_garbled_dc_figures_fail(text):
    with pytest.raises(BenchError):
        dc_figures(text)


@pytest.mark.parametrize("factor, fails", [(1.00099, False), (0.99901, False), (1.0011, True),
                                           (0.9989, True)])
def test_comparison_edge(factor, fails):
    misses = compare({"iout": 10.0 * factor, "isupply": 30.0}, {"iout": 10.0, "isupply": 30.0}, 0.001)
    assert bool(misses) == fails


def test_comparison_with_a_zero_reference_fails():
    assert compare({"iout": 0.0}, {"iout": 0.0}, 0.001)


def test_point_check():
    check_point(("ss", -40, 3.3), {"vdd": 3.3, "temp": -40.0})
    for figures in ({"vdd": 3.6, "temp": -40.0}, {"vdd": 3.3, "temp": 27.0}):
        with pytest.raises(BenchError):
            check_point(("ss", -40, 3.3), figures)


def test_pieces_of_a_net():
    assert on_net("su", "su") and on_net("su__a_1_2t0", "su")
    assert not on_net("sum", "su") and not on_net("xsu", "su")


def test_shown_command_leaves_out_the_run_folder():
    assert shown(["signoff", "sim", "-j", "3", "--out", "build/x", "signoff/nutbias.toml", "dc"]) \
        == "signoff sim -j 3 signoff/nutbias.toml dc"
