"""The SCM test of the two parameter sets: the ACM side against a hand calculation, the figure
parser, the sense and run checks, the worst pick, the table reader, and the bench on square-law
stand-ins against a hand calculation."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nutbias import scmtest
from nutbias.bench import BenchError
from nutbias.scmtest import CURRENTS, ParameterSet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GATE = ParameterSet("gate", "hand", 2.0441, 0.8880, 182.32e-9, 1.0)
PHIT = 1.380649e-23 * 300.15 / 1.602176634e-19


def level_voltage(level):
    root = math.sqrt(1 + level)
    return root - 2 + math.log(root - 1)


# ACM side

def test_vx_at_the_first_sizing_against_a_hand_calculation():
    # I_S2 = 182.32 nA / 160 = 1.1395 nA, i_f2 = 5 / 1.1395 = 4.388, alpha = 1 + 2 (1/160)/(1/240) = 4
    forward_2 = 5e-9 / (182.32e-9 / 160)
    hand = PHIT * (level_voltage(4 * forward_2) - level_voltage(forward_2))
    assert hand == pytest.approx(0.07509, abs=5e-5)
    guess = scmtest.predict(GATE, 5e-9, 12, 8)
    assert guess.forward_1 == pytest.approx(17.55, abs=0.01)
    assert guess.vx == pytest.approx(hand, rel=1e-6)
    assert guess.vg == pytest.approx(0.8880 + 2.0441 * PHIT * level_voltage(4 * forward_2), rel=1e-6)


def test_phit_factor_scales_vx_and_vp():
    plain = scmtest.predict(GATE, 5e-9, 12, 8)
    lifted = scmtest.predict(ParameterSet("source", "hand", 2.0441, 0.8880, 182.32e-9, 1.4), 5e-9, 12, 8)
    assert lifted.vx == pytest.approx(1.4 * plain.vx, rel=1e-9)
    assert lifted.vg - 0.8880 == pytest.approx(1.4 * (plain.vg - 0.8880), rel=1e-9)


def test_a_sheet_current_off_by_two_moves_the_levels_by_two():
    half = scmtest.predict(ParameterSet("gate", "hand", 2.0441, 0.8880, 91.16e-9, 1.0), 5e-9, 12, 8)
    assert half.forward_1 == pytest.approx(2 * 17.55, abs=0.02)
    assert half.vx > 1.2 * scmtest.predict(GATE, 5e-9, 12, 8).vx


def test_current_at_a_voltage_inverts_the_prediction():
    guess = scmtest.predict(GATE, 5e-9, 12, 8)
    back = scmtest.predict(GATE, 5e-9, 12, 8, vx=guess.vx)
    assert back.current_at_vx == pytest.approx(5e-9, rel=1e-8)
    higher = scmtest.predict(GATE, 5e-9, 12, 8, vx=guess.vx + 0.01)
    assert higher.current_at_vx > 5e-9


# Figures and judgement

def figures(errors=(0.0, 0.0, 0.0), ratio=2.0, temp=27.0, segments=(12, 8)):
    """Figures whose VX is the gate set's prediction times 1 + error at each level."""
    values = {"temp": temp, "segments_1": segments[0], "segments_2": segments[1]}
    for index, (current, error) in enumerate(zip(CURRENTS, errors), 1):
        guess = scmtest.predict(GATE, current, 12, 8)
        values.update({f"id2_{index}": current, f"vx_{index}": guess.vx * (1 + error),
                       f"vg_{index}": guess.vg, f"ivss_{index}": ratio * current})
    return values


def text(values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items()) + "\n"


def test_consistent_figures_pass():
    lines, worst, failures = scmtest.judge(figures(), [GATE], (12, 8))
    assert failures == []
    assert worst[0][2] == pytest.approx(0.0, abs=1e-9)
    assert any("source set: pending" in line for line in lines)


@pytest.mark.parametrize("ratio, fails", [(2 * 1.0099, False), (2 * 1.0101, True), (2 * 0.9899, True),
                                          (1.0, True), (-2.0, True)])
def test_current_in_vss_must_be_twice_id2(ratio, fails):
    _, _, failures = scmtest.judge(figures(ratio=ratio), [GATE], (12, 8))
    assert bool(failures) == fails


def test_wrong_temperature_and_segment_counts_fail():
    assert scmtest.judge(figures(temp=28.0), [GATE], (12, 8))[2]
    assert scmtest.judge(figures(segments=(8, 12)), [GATE], (12, 8))[2]


def test_negative_vx_fails():
    assert scmtest.judge(figures(errors=(-2.0, 0.0, 0.0)), [GATE], (12, 8))[2]


@pytest.mark.parametrize("errors, level", [((0.1, 0.0, 0.3), 3), ((0.3, 0.0, 0.1), 1), ((-0.3, 0.0, 0.1), 1)])
def test_worst_vx_error_in_both_orders(errors, level):
    _, worst, _ = scmtest.judge(figures(errors), [GATE], (12, 8))
    values, where, error = worst[0]
    assert where == CURRENTS[level - 1]
    big = max(errors, key=abs)
    assert error == pytest.approx(100 * (1 / (1 + big) - 1), rel=1e-6)


def test_parse_round_trip():
    values = figures()
    assert scmtest.parse_figures(text(values)) == pytest.approx(values)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("vx_2 = ", "vx_2 : "),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("vg_3")),
    lambda t: t + "vx_1 = 0.1\n",
    lambda t: t.replace("temp = 27.0", "temp = nan"),
    lambda t: t.replace("temp = 27.0", "temp = 27.0.1"),
    lambda t: t + "gain = 3\n",
    lambda t: "",
])
def test_garbled_output_fails(edit):
    with pytest.raises(BenchError):
        scmtest.parse_figures(edit(text(figures())))


def test_judge_of_a_garbled_log_exits_non_zero(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("scm_methods bench: error: ngspice failed\n")
    assert scmtest.judge_file(log, "test", [GATE], tmp_path / "out.txt") == 1
    assert not (tmp_path / "out.txt").exists()
    assert scmtest.judge_file(tmp_path / "missing.log", "test", [GATE]) == 1


# Parameter tables

HEADER = "model,corner,temp_c,method,segment,w_um,l_um,n,vt0_v,is_a,ish_a,phit_factor,peak_gms,worst_error"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
ROWS = [f"{NFET},tt,27,gate,n1l20,1,20,2.0441,0.8880,9.116e-09,1.8232e-07,1,0.8,0.01",
        f"{NFET},tt,27,source,n1l20,1,20,1.34,0.904,9.5e-09,1.9e-07,1.3956,0.66,0.03",
        f"{NFET},ss,27,source,n1l20,1,20,1.30,0.95,8e-09,1.6e-07,1.41,0.66,0.03",
        f"{NFET},tt,85,source,n1l20,1,20,1.30,0.85,8e-09,1.6e-07,1.41,0.66,0.03",
        f"{NFET},tt,27,source,n8l20,8,20,1.30,0.90,8e-08,2.0e-07,1.2,0.85,0.03"]


def table(tmp_path, lines):
    path = tmp_path / "g5v0d10v5.csv"
    path.write_text("# generated\n" + "\n".join(lines) + "\n")
    return path


def test_corner_table_gives_the_n1l20_rows_at_tt_27(tmp_path):
    gate, source = scmtest.corner_sets(table(tmp_path, [HEADER] + ROWS))
    assert (gate.method, gate.sheet, gate.phit_factor) == ("gate", 1.8232e-07, 1.0)
    assert (source.method, source.sheet, source.phit_factor, source.n) == ("source", 1.9e-07, 1.3956, 1.34)


@pytest.mark.parametrize("lines", [
    [HEADER] + ROWS[:1],
    [HEADER] + ROWS + ROWS[1:2],
    [HEADER.replace("phit_factor", "factor")] + ROWS,
    [HEADER] + [ROWS[0], ROWS[1].replace("1.3956", "x")],
    [HEADER] + [ROWS[0], ROWS[1].replace("1.3956", "nan")],
    [],
])
def test_bad_corner_tables_fail(tmp_path, lines):
    with pytest.raises(BenchError):
        scmtest.corner_sets(table(tmp_path, lines))


def test_stand_in_is_used_only_without_the_corner_table(tmp_path):
    stand_in = tmp_path / "stand_in.csv"
    stand_in.write_text(HEADER + "\n" + ROWS[1] + "\n")
    sets = scmtest.load_sets(tmp_path / "none.csv", stand_in)
    assert [values.method for values in sets] == ["gate", "source"]
    assert sets[1].origin == str(stand_in)
    sets = scmtest.load_sets(table(tmp_path, [HEADER] + ROWS), stand_in)
    assert [values.origin for values in sets[1:]] == [str(tmp_path / "g5v0d10v5.csv")] * 2


# Bench

def run_bench(tmp_path, netlist):
    environment = {**os.environ, "SIGNOFF_HEADER": str(CASES / "square_law_header.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, "-m", "nutbias.scmtest", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_bench_on_square_law_devices_against_a_hand_calculation(tmp_path):
    done = run_bench(tmp_path, CASES / "scm_cell.spice")
    assert done.returncode == 0, done.stderr
    values = scmtest.parse_figures(done.stdout)
    assert (values["segments_1"], values["segments_2"]) == (12, 8)
    assert values["temp"] == 27.0
    # K = kp W/L = 5 uA/V2 per segment. MN2 (K/8) saturated: ID2 = K/16 (Vov - VX)^2. MN1 (K/12) in
    # triode: ID1 = K/24 (Vov^2 - (Vov - VX)^2) = 2 ID2, so Vov = 2 (Vov - VX) and VX = sqrt(16 ID2/K).
    for index, current in enumerate(CURRENTS, 1):
        vx = math.sqrt(16 * current / 5e-6)
        assert values[f"vx_{index}"] == pytest.approx(vx, rel=1e-4)
        assert values[f"vg_{index}"] == pytest.approx(0.8 + 2 * vx, rel=1e-4)
        assert values[f"ivss_{index}"] == pytest.approx(2 * current, rel=1e-4)


def test_bench_without_the_scm_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join(line for line in (CASES / "scm_cell.spice").read_text().splitlines()
                                 if not line.startswith("XMN2")) + "\n")
    done = run_bench(tmp_path, netlist)
    assert done.returncode == 1
    assert "no device MN2" in done.stderr


def test_bench_with_a_wrong_segment_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text((CASES / "scm_cell.spice").read_text().replace("XMN1_S3 mn1_n2 g1 mn1_n3 vss "
                                                                      "sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1",
                                                                      "XMN1_S3 mn1_n2 g1 mn1_n3 vss "
                                                                      "sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.5"))
    done = run_bench(tmp_path, netlist)
    assert done.returncode == 1
    assert "not the n1l20 segment" in done.stderr


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert scmtest.main(["bench"]) == 1
