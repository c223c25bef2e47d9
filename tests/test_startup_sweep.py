"""The start-up sweep: MS1 probe, the holds of the transient deck, limits and worst picks, the
comparison with signoff's dc, the run logs, the benches on a resistor cell, and one t90 against
ngspice's own measure."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nutbias import bench
from nutbias.startup import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("startup_sweep", ROOT / "tb" / "startup_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

SCHEMATIC = """.subckt sbcs_symmetric vdd vss iout vbp vbn
XMN3_S1 vbp vbn mn3_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=1 m=1
XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1
XMS2 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
.ends
"""

EXTRACTED = """.subckt sbcs_symmetric vdd vss iout vbp vbn
X38 vss__label1xt2 su__a_35855_7018t3 vbp__label5xt0 vss__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
X39 su vbn__a_1_2t0 vss__label1xt3 vss__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Rw1 su su__a_35855_7018t3 55.5
.ends
"""


# MS1 probe

def test_probe_on_the_schematic_netlist():
    out = sweep.probe_ms1(SCHEMATIC).splitlines()
    line = "XMS1 ms1_probe su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1"
    assert line in out
    assert out[out.index(line) + 1] == "vprobe_ms1 vbp ms1_probe 0"


def test_probe_on_the_extracted_netlist_finds_vbp_on_the_third_terminal():
    out = sweep.probe_ms1(EXTRACTED)
    assert "X38 vss__label1xt2 su__a_35855_7018t3 ms1_probe vss__label1xt1" in out
    assert "vprobe_ms1 vbp__label5xt0 ms1_probe 0" in out


@pytest.mark.parametrize("netlist", [
    SCHEMATIC.replace("XMS1 vbp su", "XMS1 vbp sum"),
    SCHEMATIC.replace("XMS1 vbp su", "XMS1 vbp sx"),
    SCHEMATIC.replace(".ends", "XMS9 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1\n.ends"),
    SCHEMATIC.replace(".subckt sbcs_symmetric", ".subckt other"),
], ids=["su_prefix", "no_ms1", "two_ms1", "no_cell"])
def test_probe_refuses(netlist):
    with pytest.raises(sweep.SweepError):
        sweep.probe_ms1(netlist)


# Holds of the transient deck

def pwl(deck, source):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [source])
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times = [float(word[:-1]) * 1e-3 if word.endswith("m") else float(word) for word in words[::2]]
    return list(zip(times, map(float, words[1::2])))


def at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# Hold start, release (s) and the voltage that vbn is held at
HOLDS = [(4e-3, 5e-3, 0.0), (9e-3, 10e-3, 0.6), (14e-3, 15e-3, 0.75), (19e-3, 20e-3, 0.9)]


def test_deck_holds_vbn_at_vss_and_at_each_held_voltage():
    deck = sweep.tran_deck("header.spice", ["vdd", "vss", "iout", "vbp", "vbn"])
    lines = deck.splitlines()
    assert ".model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16" in lines
    assert "shold_p vbp vdd hold 0 hold_switch" in lines
    assert "shold_n vbn level hold 0 hold_switch" in lines
    assert "tran 2u 24m 0 10u" in lines
    control, level = pwl(deck, "vhold"), pwl(deck, "vlevel")
    assert [line.split()[:3] for line in lines if line.startswith("vlevel")] == [["vlevel", "level", "vss"]]

    for start, release, vbn in HOLDS:
        middle = (start + release) / 2
        assert at(control, middle) == pytest.approx(1.0)
        assert at(level, middle) == pytest.approx(vbn)
        assert at(control, release + 0.2e-6) == 0.0

    # Every 10 us: closed only inside a hold, and the level fixed whenever the switches are open
    for step in range(1, 2400):
        time = step * 10e-6
        inside = [vbn for start, release, vbn in HOLDS if start + 1e-6 < time < release - 1e-6]
        outside = all(not start - 1e-6 < time < release + 1e-6 for start, release, _ in HOLDS)
        if inside:
            assert at(control, time) == 1.0 and at(level, time) == pytest.approx(inside[0])
        elif outside:
            previous = [vbn for start, release, vbn in HOLDS if release < time] or [0.0]
            assert at(control, time) == 0.0 and at(level, time) == pytest.approx(previous[-1])


def test_events_leave_four_ms_after_each_release():
    releases = [time for _, _, time in sweep.EVENTS]
    assert releases == pytest.approx([0.0, 5e-3, 10e-3, 15e-3, 20e-3])
    assert sweep.STOP == pytest.approx(24e-3)
    assert [suffix for suffix, _, _ in sweep.HELD] == [suffix for _, suffix in HELD]


# Limits and worst picks

def dc_figures(iout=9.0, isupply=30.0, ims1=5.0):
    return {"iout": iout, "isupply": isupply, "ims1": ims1, "vbn": 0.8, "su": 0.5}


HELD = [(0.6, "vbn600"), (0.75, "vbn750"), (0.9, "vbn900")]


def tran_figures(t90_ramp=10.0, end_ramp=9.0, t90_release=0.2, end_release=9.0, **held):
    figures = {"t90_ramp": t90_ramp, "end_ramp": end_ramp, "t90_release": t90_release,
               "end_release": end_release}
    for _, suffix in HELD:
        figures[f"t90_{suffix}"] = 0.3
        figures[f"end_{suffix}"] = 9.0
    figures.update(held)
    return figures


REFERENCES = {("ss", -40, 3.3): {"iout": 9.0, "isupply": 30.0}}


def judged(dc=None, tran=None, references=REFERENCES):
    dc = dc or {("ss", -40, 3.3): dc_figures()}
    dc.setdefault(("ss", -40, 3.3), dc_figures())
    tran = tran or {("ss", -40, 2.2): tran_figures()}
    return sweep.judge(dc, tran, references)


def test_a_good_sweep_passes():
    lines, failures = judged()
    assert failures == []
    assert "# longest t90 after the ramp: 10.0 us at ss, -40 C, 2.2 V" in lines


@pytest.mark.parametrize("event", ["ramp", "release"])
@pytest.mark.parametrize("t90, fails", [(1000.0, False), (1000.1, True)])
def test_t90_limit(event, t90, fails):
    _, failures = judged(tran={("fs", -40, 2.2): tran_figures(**{f"t90_{event}": t90})})
    assert bool(failures) == fails
    if fails:
        assert failures == [f"t90 after the {event} 1000.1 us at fs, -40 C, 2.2 V, over the limit of 1000 us"]


@pytest.mark.parametrize("vbn, suffix", HELD)
@pytest.mark.parametrize("t90, fails", [(999.9, False), (1000.0, False), (1000.1, True)])
def test_held_vbn_t90_limit(vbn, suffix, t90, fails):
    _, failures = judged(tran={("fs", -40, 2.2): tran_figures(**{f"t90_{suffix}": t90})})
    assert bool(failures) == fails
    if fails:
        assert failures == [f"t90 after the held-vbn release ({vbn:g} V) 1000.1 us at fs, -40 C, 2.2 V, "
                            "over the limit of 1000 us"]


def test_held_vbn_limit_is_its_own(monkeypatch):
    monkeypatch.setattr(sweep, "HELD_T90_MAX_US", 500.0)
    _, failures = judged(tran={("tt", 27, 3.3): tran_figures(t90_release=900.0, t90_vbn750=900.0)})
    assert failures == ["t90 after the held-vbn release (0.75 V) 900.0 us at tt, 27 C, 3.3 V, "
                        "over the limit of 500 us"]


@pytest.mark.parametrize("suffix, event", [("ramp", "ramp"), ("release", "release")]
                         + [(suffix, f"held-vbn release ({vbn:g} V)") for vbn, suffix in HELD])
@pytest.mark.parametrize("final, fails", [(4.99, True), (5.0, False), (20.0, False), (20.01, True),
                                          (0.002, True)])
def test_final_current_limits(suffix, event, final, fails):
    _, failures = judged(tran={("sf", 85, 3.3): tran_figures(**{f"end_{suffix}": final})})
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith(f"final current after the {event} {final:.3f} nA at sf, 85 C, 3.3 V")


@pytest.mark.parametrize("ims1, fails", [(50.0, False), (50.01, True), (-50.01, True), (500.0, True)])
def test_ms1_limit(ims1, fails):
    _, failures = judged(dc={("ff", 85, 3.6): dc_figures(ims1=ims1)})
    assert bool(failures) == fails
    if fails:
        assert failures == [f"MS1 current from vbp {ims1:.2f} pA at ff, 85 C, 3.6 V, over the limit of 50 pA"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    tran = [(("tt", 27, 3.3), tran_figures(t90_ramp=12.0, end_ramp=6.1, t90_release=0.3, end_release=9.0)),
            (("ss", -40, 2.2), tran_figures(t90_ramp=18.0, end_ramp=8.0, t90_release=0.1, end_release=11.3))]
    dc = [(("sf", 85, 3.6), dc_figures(ims1=12.6)), (("ss", -40, 3.3), dc_figures(ims1=-2.0))]
    lines, failures = sweep.judge(dict(dc[::order]), dict(tran[::order]), REFERENCES)
    assert failures == []
    assert "# longest t90 after the ramp: 18.0 us at ss, -40 C, 2.2 V" in lines
    assert "# longest t90 after the release: 0.3 us at tt, 27 C, 3.3 V" in lines
    assert "# least final current: 6.100 nA after the ramp at tt, 27 C, 3.3 V" in lines
    assert "# greatest final current: 11.300 nA after the release at ss, -40 C, 2.2 V" in lines
    assert "# largest MS1 current from vbp: 12.60 pA at sf, 85 C, 3.6 V" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_longest_held_vbn_release_in_both_orders(order):
    tran = [(("tt", 27, 3.3), tran_figures(t90_vbn600=2400.0, t90_vbn750=12.0, end_vbn900=5.2)),
            (("ss", -40, 2.2), tran_figures(t90_vbn600=0.4, t90_vbn750=2500.0, t90_vbn900=2450.0)),
            (("ff", 85, 3.3), tran_figures(t90_vbn900=2499.9, end_vbn600=19.5))]
    lines, failures = sweep.judge({("ss", -40, 3.3): dc_figures()}, dict(tran[::order]), REFERENCES)
    assert "# longest t90 after a held-vbn release: 2500.0 us at ss, -40 C, 2.2 V, vbn held at 0.75 V" in lines
    assert "# least final current: 5.200 nA after the held-vbn release (0.9 V) at tt, 27 C, 3.3 V" in lines
    assert "# greatest final current: 19.500 nA after the held-vbn release (0.6 V) at ff, 85 C, 3.3 V" in lines
    assert len(failures) == 4
    assert all(failure.startswith("t90 after the held-vbn release") for failure in failures)


def test_table_has_the_held_vbn_columns():
    lines, _ = judged(tran={("sf", -40, 2.2): tran_figures(t90_vbn600=4000.0, end_vbn600=0.0047,
                                                             t90_vbn900=0.25, end_vbn900=9.125)})
    header = next(line for line in lines if line.startswith("process") and "t90_ramp" in line)
    assert header.split()[3:] == ["t90_ramp", "end_ramp", "t90_rel", "end_rel", "t90_vbn600", "end_vbn600",
                                  "t90_vbn750", "end_vbn750", "t90_vbn900", "end_vbn900"]
    row = lines[lines.index(header) + 1]
    assert row.split() == ["sf", "-40", "2.2", "10.0", "9.000", "0.2", "9.000", "4000.0", "0.005", "0.3",
                           "9.000", "0.2", "9.125"]


@pytest.mark.parametrize("name", ["t90_vbn600", "end_vbn750", "t90_vbn900"])
@pytest.mark.parametrize("value", [None, "4000", float("nan")], ids=["missing", "text", "nan"])
def test_judge_fails_on_a_missing_or_garbled_held_figure(name, value):
    figures = tran_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(sweep.SweepError, match=name):
        judged(tran={("tt", 27, 2.2): figures})


def test_largest_ms1_current_is_taken_by_magnitude():
    dc = {("sf", 85, 3.6): dc_figures(ims1=12.6), ("ss", -40, 3.3): dc_figures(ims1=-20.0)}
    lines, _ = sweep.judge(dc, {("ss", -40, 2.2): tran_figures()}, REFERENCES)
    assert "# largest MS1 current from vbp: -20.00 pA at ss, -40 C, 3.3 V" in lines


def test_an_empty_sweep_fails():
    _, failures = sweep.judge({}, {}, {})
    assert failures


# Against signoff's dc

@pytest.mark.parametrize("name", ["iout", "isupply"])
@pytest.mark.parametrize("factor, fails", [(1.00099, False), (0.99901, False), (1.0011, True), (0.9989, True),
                                           (0.997, True)])
def test_comparison_with_signoff_dc(name, factor, fails):
    figures = dc_figures()
    figures[name] *= factor
    _, failures = judged(dc={("ss", -40, 3.3): figures})
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith(f"{name} ") and failures[0].endswith("at ss, -40 C, 3.3 V")


def test_comparison_without_its_point_fails():
    _, failures = sweep.judge({("tt", 27, 3.3): dc_figures()}, {("ss", -40, 2.2): tran_figures()}, REFERENCES)
    assert failures == ["no sweep run at ss, -40 C, 3.3 V to compare with signoff's dc"]


# Run logs

DC_LOG = "iout = 9.5\nisupply = 28.4\nims1 = 2.2\nvbn = 0.8\nsu = 0.4\nvdd = 3.3\ntemp = -40\n"


TRAN_LOG = ("t90_ramp = 10\nend_ramp = 9\nt90_release = 0.1\nend_release = 9\nt90_vbn600 = 0.2\n"
            "end_vbn600 = 9\nt90_vbn750 = 0.2\nend_vbn750 = 9\nt90_vbn900 = 0.2\nend_vbn900 = 9\n"
            "vdd = 2.2\ntemp = -40\n")


def test_a_good_log_reads():
    runs = sweep.read_runs({("ss", -40, 3.3): DC_LOG}, sweep.DC_FIGURES)
    assert runs[("ss", -40, 3.3)]["ims1"] == 2.2
    runs = sweep.read_runs({("ss", -40, 2.2): TRAN_LOG}, sweep.TRAN_FIGURES)
    assert runs[("ss", -40, 2.2)]["end_vbn750"] == 9.0


@pytest.mark.parametrize("log", [
    TRAN_LOG.replace("t90_vbn600 = 0.2\n", ""),
    TRAN_LOG.replace("end_vbn900 = 9\n", ""),
    TRAN_LOG.replace("t90_vbn750 = 0.2", "t90_vbn750 = 0.2us"),
    TRAN_LOG.replace("end_vbn750 = 9", "end_vbn750 = 9 nA"),
    TRAN_LOG.replace("t90_vbn900 = 0.2", "t90_vbn900 = inf"),
    TRAN_LOG.replace("end_vbn600 = 9", "end_vbn600 ="),
], ids=["missing_t90", "missing_end", "garbled_unit", "garbled_words", "inf", "empty_value"])
def test_a_missing_or_garbled_held_figure_in_a_log_fails(log):
    with pytest.raises(sweep.SweepError):
        sweep.read_runs({("ss", -40, 2.2): log}, sweep.TRAN_FIGURES)


@pytest.mark.parametrize("log", [
    "",
    DC_LOG.replace("ims1 = 2.2\n", ""),
    DC_LOG.replace("ims1 = 2.2", "ims1 = 2.2p"),
    DC_LOG.replace("ims1 = 2.2", "ims1 = nan"),
    DC_LOG + "ims1 = 2.2\n",
    DC_LOG + "Error: no convergence\n",
    DC_LOG.replace("vdd = 3.3", "vdd = 3.6"),
    DC_LOG.replace("temp = -40", "temp = 27"),
], ids=["empty", "missing", "garbled", "nan", "twice", "stray_line", "other_supply", "other_temperature"])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(sweep.SweepError):
        sweep.read_runs({("ss", -40, 3.3): log}, sweep.DC_FIGURES)


def test_run_fails_when_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SIGNOFF", "false")
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path / "work") == 1
    assert not out.exists()


def fake_runs(monkeypatch, dc_log=None, tran_log=None):
    def signoff_sim(name, processes, temps, supplies, out, schematic, jobs):
        logs = {}
        for point in bench.points(processes, temps, supplies):
            if name.endswith("_dc"):
                text = dc_log(point) if dc_log else DC_LOG
            else:
                text = tran_log(point) if tran_log else TRAN_LOG
            logs[point] = text.replace("vdd = 3.3", "").replace("vdd = 2.2", "").replace("temp = -40", "") \
                + f"\nvdd = {point[2]}\ntemp = {point[1]}\n"
        return logs, ["signoff", "sim", "-j", str(jobs), "--out", str(out), "signoff/nutbias.toml", name]

    def signoff_dc(point, out, schematic):
        return {"iout": 9.5, "isupply": 28.4}, ["signoff", "sim", "dc"]

    monkeypatch.setattr(sweep, "signoff_sim", signoff_sim)
    monkeypatch.setattr(sweep, "signoff_dc", signoff_dc)
    monkeypatch.setattr(sweep, "LISTED_MISSES", {"extracted": set(), "schematic": set()})


def test_run_writes_and_passes_a_good_table(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path) == 0
    text = out.read_text()
    assert text.startswith(f"# Generated by tb/startup_sweep.py run {out}, on the extracted netlist")
    assert text.endswith("startup_sweep: PASS\n")


def test_run_fails_past_a_limit(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tran_log=lambda point: TRAN_LOG.replace("t90_ramp = 10", "t90_ramp = 4000")
              .replace("end_ramp = 9", "end_ramp = 0.002") if point == ("fs", -40, 2.2) else TRAN_LOG)
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path) == 1
    text = out.read_text()
    assert "FAIL: t90 after the ramp 4000.0 us at fs, -40 C, 2.2 V, over the limit of 1000 us" in text
    assert "FAIL: final current after the ramp 0.002 nA at fs, -40 C, 2.2 V" in text
    assert text.endswith("startup_sweep: FAIL\n")


def test_run_fails_on_a_held_vbn_release(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tran_log=lambda point: TRAN_LOG.replace("t90_vbn750 = 0.2", "t90_vbn750 = 4000")
              .replace("end_vbn750 = 9", "end_vbn750 = 0.0047") if point == ("sf", 85, 3.3) else TRAN_LOG)
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path) == 1
    lines = out.read_text().splitlines()
    assert [line for line in lines if line.startswith("FAIL")] == [
        "FAIL: t90 after the held-vbn release (0.75 V) 4000.0 us at sf, 85 C, 3.3 V, over the limit of 1000 us",
        "FAIL: final current after the held-vbn release (0.75 V) 0.005 nA at sf, 85 C, 3.3 V, "
        "outside 5 to 20 nA"]
    assert "# longest t90 after a held-vbn release: 4000.0 us at sf, 85 C, 3.3 V, vbn held at 0.75 V" in lines


@pytest.mark.parametrize("log", [TRAN_LOG.replace("t90_vbn900 = 0.2\n", ""),
                                 TRAN_LOG.replace("end_vbn600 = 9", "end_vbn600 = 9,0")],
                         ids=["missing", "garbled"])
def test_run_fails_on_a_missing_or_garbled_held_figure_and_writes_no_table(monkeypatch, tmp_path, log):
    fake_runs(monkeypatch, tran_log=lambda point: log if point == ("ff", -40, 3.3) else TRAN_LOG)
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path) == 1
    assert not out.exists()


def test_run_fails_on_a_garbled_log_and_writes_no_table(monkeypatch, tmp_path):
    fake_runs(monkeypatch, dc_log=lambda point: DC_LOG.replace("ims1 = 2.2", "ims1 = x")
              if point == ("sf", 85, 3.6) else DC_LOG)
    out = tmp_path / "table.txt"
    assert sweep.run(out, work=tmp_path) == 1
    assert not out.exists()


# The benches on a resistor cell, against a hand calculation

def run_bench(tmp_path, kind):
    environment = {**os.environ, "SIGNOFF_HEADER": str(CASES / "residual_header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "residual_cell.spice"), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "tb/startup_sweep.py", "bench", kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    names = sweep.DC_FIGURES if kind == "dc" else sweep.TRAN_FIGURES
    return sweep.read_runs({("ff", 85, 3.6): done.stdout}, names)[("ff", 85, 3.6)]


def test_dc_bench_on_a_resistor_cell(tmp_path):
    # vbp: 1 G from vdd, 1 G to vss and MS1's 100 G channel; vbn the same with MS2's 200 G gate
    figures = run_bench(tmp_path, "dc")
    vdd = 3.6
    below = 1 / (1 / 1e9 + 1 / 100e9)
    vbp = vdd * below / (1e9 + below)
    below = 1 / (1 / 1e9 + 1 / 200e9)
    vbn = vdd * below / (1e9 + below)
    assert figures["ims1"] == pytest.approx(vbp / 100e9 * 1e12, rel=1e-6)
    assert figures["iout"] == pytest.approx(vbp, rel=1e-6)
    assert figures["isupply"] == pytest.approx(vdd - vbp + vdd - vbn, rel=1e-6)
    assert figures["vbn"] == pytest.approx(vbn, rel=1e-6)


def test_tran_bench_on_a_resistor_cell_that_never_reaches_the_level(tmp_path):
    # The output rests at v(vbp) x 1 nS = 1.79 nA, under 90 % of 5 nA, so every window counts whole
    figures = run_bench(tmp_path, "tran")
    for suffix in ["ramp", "release"] + [suffix for _, suffix in HELD]:
        assert figures[f"t90_{suffix}"] == 4000.0
        assert figures[f"end_{suffix}"] == pytest.approx(1.791, abs=0.001)
    _, failures = sweep.judge({("ss", -40, 3.3): dc_figures()}, {("ff", 85, 3.6): figures}, REFERENCES)
    assert len(failures) == 10


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert sweep.main(["bench", "dc"]) == 1


# t90 against ngspice

def test_wave_reader(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 \n 1e-3 2.0 \n")
    assert sweep.read_wave(path) == ([0.0, 1e-3], [1.0, 2.0])


@pytest.mark.parametrize("text", [" 0.0 1.0 5.0\n", " 0.0\n", " 0.0 x\n"])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sweep.read_wave(path)


def test_t90_agrees_with_ngspice_last_rise(tmp_path):
    # Design review, case 13, as a current source: a kick to 10 nA at 50 us, a fall to 2 nA, and the
    # level of 9 nA regained near 2 ms. ngspice's own measure of the last rise through 9 nA is the
    # second computation of the same figure on the same waveform.
    deck = """t90 against ngspice
iload 0 out pwl(0 0 50u 10n 100u 2n 1900u 2n 2000u 10n 4000u 10n)
rload out 0 1
.control
set numdgt=15
tran 1u 4000u
let iout_na = v(out) * 1e9
wrdata wave.txt iout_na
meas tran t_last when iout_na=9 rise=last
echo "t_last_us = $&t_last"
.endc
.end
"""
    (tmp_path / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    line = next(line for line in done.stdout.splitlines() if line.startswith("t_last_us = "))
    ngspice_us = float(line.split("=")[1]) * 1e6
    times, currents = sweep.read_wave(tmp_path / "wave.txt")
    ours = measure(times, currents, 0.0).t90_us
    assert ngspice_us == pytest.approx(1987.5, abs=1.0)
    assert ours == pytest.approx(ngspice_us, abs=0.5)


# Listed misses of the held-vbn releases

LISTED = {("ss", -40, 2.2, "t90_vbn900")}


@pytest.mark.parametrize("t90, fails, missed", [(1000.1, False, True), (999.9, True, False)])
def test_listed_miss_just_either_side_of_the_limit(t90, fails, missed):
    lines, failures = sweep.judge({("ss", -40, 3.3): dc_figures()},
                                  {("ss", -40, 2.2): tran_figures(t90_vbn900=t90)}, REFERENCES, LISTED)
    assert bool(failures) == fails
    assert any(line.startswith("MISS (listed): t90 after the held-vbn release (0.9 V) 1000.1 us")
               for line in lines) == missed
    if fails:
        assert "listed as a miss; take it off LISTED_MISSES" in failures[0]


def test_listed_miss_covers_only_its_own_point():
    tran = {("ss", -40, 2.2): tran_figures(t90_vbn900=2000.0, t90_vbn750=2000.0)}
    _, failures = sweep.judge({("ss", -40, 3.3): dc_figures()}, tran, REFERENCES, LISTED)
    assert failures == ["t90 after the held-vbn release (0.75 V) 2000.0 us at ss, -40 C, 2.2 V, "
                        "over the limit of 1000 us"]


@pytest.mark.parametrize("key", [("tt", 27, 2.2, "t90_vbn900"), ("ss", -40, 2.2, "t90_ramp"),
                                 ("ss", -40, 2.2, "end_vbn900")])
def test_listed_miss_that_names_nothing_fails(key):
    with pytest.raises(bench.BenchError, match="listed misses name no held-vbn t90"):
        sweep.judge({("ss", -40, 3.3): dc_figures()}, {("ss", -40, 2.2): tran_figures()}, REFERENCES, {key})


def test_the_drawn_cells_listed_misses_name_held_figures():
    for points in sweep.LISTED_MISSES.values():
        for process, temp, vdd, figure in points:
            assert process in sweep.PROCESSES and temp in sweep.TEMPS and vdd in sweep.RAMP_SUPPLIES
            assert figure in {f"t90_{suffix}" for suffix, _, _ in sweep.HELD}
