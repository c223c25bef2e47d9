"""The start-up latch check: the split of su on both netlists, the margin and the least picks, the
comparison with signoff's dc, the run logs, and the bench on a resistor cell against a hand
calculation."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from nutbias import bench, design, params
from nutbias.acm import thermal_voltage
from nutbias.mismatch import sigma_vt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("startup_latch", ROOT / "tb" / "startup_latch.py")
latch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch)

UNITS = {"MS2": 1, "MS4": 2}

SCHEMATIC = """** sch_path: xschem/sbcs_symmetric.sch
.subckt sbcs_symmetric vdd vss iout vbp vbn
XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS2 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMS3 sa sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS4_U1 su sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS4_U2 su sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS5 sa su sm vss sky130_fd_pr__nfet_05v0_nvt L=20 W=1 nf=1 m=1
XMN3_S1 vbp vbn x vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=1 m=1
.ends
"""

# Lines of an extracted netlist: devices renumbered, nets split into pieces joined by wiring
EXTRACTED = """.subckt sbcs_symmetric vdd vss iout vbp vbn
X8 sm__a_62137_3615t0 su sa__a_62137_13602t0 vss__label1xt1 sky130_fd_pr__nfet_05v0_nvt w=1 l=20
X14 vss__label1xt48 vbn__label6xt3 su__a_62927_13602t2 vss__label1xt47 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X23 vdd__label0xt1 sa su__a_62927_13602t0 vdd__label0xt0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X37 vss__label1xt3 su__a_62927_13602t3 vbp__label5xt0 vss__label1xt2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X47 vdd__label0xt5 sa__a_62137_13602t3 su__a_62927_13602t1 vdd__label0xt4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X53 vdd__label0xt3 sa__a_62137_13602t1 sa__a_62137_13602t2 vdd__label0xt2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Rw1900 su su__a_62927_13602n14 55.4809
.ends
"""


# Split

def test_units_come_from_the_design_file():
    assert latch.expected_units() == UNITS


def test_split_of_the_schematic():
    out = latch.split_su(SCHEMATIC, UNITS).splitlines()
    assert ".subckt sbcs_symmetric vdd vss iout vbp vbn su su2 su4" in out
    assert "XMS2 su2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1" in out
    assert "XMS4_U1 su4 sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    assert "XMS4_U2 su4 sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    # MS1, MS3 and MS5 keep their nets
    assert "XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    assert "XMS3 sa sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    assert "XMS5 sa su sm vss sky130_fd_pr__nfet_05v0_nvt L=20 W=1 nf=1 m=1" in out


def test_split_of_the_extracted_netlist_finds_the_devices_by_their_nets():
    out = latch.split_su(EXTRACTED, UNITS).splitlines()
    assert ".subckt sbcs_symmetric vdd vss iout vbp vbn su su2 su4" in out
    assert any(line.startswith("X14 vss__label1xt48 vbn__label6xt3 su2 ") for line in out)
    assert any(line.startswith("X23 vdd__label0xt1 sa su4 ") for line in out)
    assert any(line.startswith("X47 vdd__label0xt5 sa__a_62137_13602t3 su4 ") for line in out)
    # MS1 (X37) and MS3 (X53) keep their nets
    assert any(line.startswith("X37 vss__label1xt3 su__a_62927_13602t3 vbp__label5xt0 ") for line in out)
    assert any(line.startswith("X53 vdd__label0xt3 sa__a_62137_13602t1 sa__a_62137_13602t2 ") for line in out)


@pytest.mark.parametrize("netlist", [
    SCHEMATIC.replace("XMS2 su vbn", "XMS2 sx vbn"),
    SCHEMATIC.replace("XMS4_U2 su sa", "XMS4_U2 sx sa"),
    SCHEMATIC.replace(".ends", "XMS9 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1\n.ends"),
    SCHEMATIC.replace("XMS2 su vbn vss", "XMS2 su vbn su"),
    SCHEMATIC.replace("XMS4_U1 su sa vdd vdd sky130_fd_pr__pfet", "XMS4_U1 su sa vdd vdd sky130_fd_pr__nfet"),
    SCHEMATIC.replace(" su ", " sum ").replace("XMS2 su ", "XMS2 su__a1 ").replace("_U1 su ", "_U1 su__a2 ")
    .replace("_U2 su ", "_U2 su__a3 "),
    SCHEMATIC.replace(".subckt sbcs_symmetric", ".subckt other"),
    "",
], ids=["no_ms2", "one_ms4", "two_ms2", "ms2_shorted", "ms4_nfet", "no_su_net", "no_cell", "empty"])
def test_split_of_a_wrong_netlist_fails(netlist):
    with pytest.raises(latch.LatchError):
        latch.split_su(netlist, UNITS)


# Margin and least picks

def figures(ratios=None, iout=9.0, isupply=30.0):
    """A run's figures with MS4 at 100 nA and MS2 at ratio times that at each forced su."""
    ratios = ratios or {}
    values = {"iout": iout, "isupply": isupply, "vdd": 3.6, "temp": 85.0}
    for su in latch.FORCED:
        values[f"ms2_{latch._label(su)}"] = 100.0 * ratios.get(su, 10.0)
        values[f"ms4_{latch._label(su)}"] = 100.0
    return values


REFERENCES = {("ss", -40, 3.6): {"iout": 9.0, "isupply": 30.0}}


def judged(runs):
    runs.setdefault(("ss", -40, 3.6), figures())
    return latch.judge(runs, REFERENCES)


@pytest.mark.parametrize("ratio, fails", [(2.0, False), (2.01, False), (1.99, True), (0.46, True)])
def test_margin(ratio, fails):
    _, failures = judged({("fs", 85, 3.6): figures({0.3: ratio})})
    assert bool(failures) == fails
    if fails:
        assert failures == [f"least latch ratio {ratio:.3f} at fs, 85 C, 3.6 V, su = 0.3 V "
                            f"(MS2 {100 * ratio:.4g} nA, MS4 100 nA), under the margin of 2"]


@pytest.mark.parametrize("first, second", [(0.1, 0.8), (0.8, 0.1)])
def test_least_over_su_in_both_orders(first, second):
    lines, _ = judged({("tt", 85, 3.6): figures({first: 3.0, second: 2.5})})
    row = next(line for line in lines if line.startswith("tt "))
    assert row.split()[-1] == "2.50"
    assert f"su = {second:g} V" in next(line for line in lines if line.startswith("# least ratio"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_points_in_both_orders(order):
    runs = [(("sf", 85, 3.6), figures({0.3: 6.82})), (("fs", 85, 3.6), figures({0.3: 5.68})),
            (("ss", -40, 3.6), figures())]
    lines, failures = latch.judge(dict(runs[::order]), REFERENCES)
    assert failures == []
    assert any(line.startswith("# least ratio: 5.68 at fs, 85 C, 3.6 V, su = 0.3 V") for line in lines)


def test_no_runs_fail():
    _, failures = latch.judge({}, {})
    assert failures == ["the check has no runs"]


@pytest.mark.parametrize("name", ["iout", "isupply"])
@pytest.mark.parametrize("factor, fails", [(1.00099, False), (1.0011, True), (0.9989, True)])
def test_comparison_with_signoff_dc(name, factor, fails):
    run = figures()
    run[name] *= factor
    _, failures = judged({("ss", -40, 3.6): run})
    assert bool(failures) == fails


# Run logs

def log(point=("fs", 85, 3.6), **changes):
    values = {**figures({0.3: 5.68}), "vdd": point[2], "temp": point[1], **changes}
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_a_good_log_reads():
    runs = latch.read_runs({("fs", 85, 3.6): log()})
    assert runs[("fs", 85, 3.6)]["ms2_su300"] == 568.0


@pytest.mark.parametrize("text", [
    "",
    log().replace("ms4_su300 = 100.0\n", ""),
    log().replace("ms4_su300 = 100.0", "ms4_su300 = 1oo"),
    log() + "ms2_su300 = 1\n",
    log() + "note: something\n",
    log(ms4_su300=0.0),
    log(ms2_su800=-3.0),
    log(temp=27.0),
    log(vdd=3.3),
], ids=["empty", "missing", "garbled", "twice", "stray_line", "zero_ms4", "negative_ms2", "other_temperature",
        "other_supply"])
def test_a_missing_garbled_or_wrong_sign_log_fails(text):
    with pytest.raises(latch.LatchError):
        latch.read_runs({("fs", 85, 3.6): text})


def test_run_fails_when_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SIGNOFF", "false")
    out = tmp_path / "table.txt"
    assert latch.run(out, work=tmp_path / "work") == 1
    assert not out.exists()


def fake_runs(monkeypatch, text):
    def signoff_sim(name, processes, temps, supplies, out, schematic, jobs):
        logs = {point: text(point) for point in bench.points(processes, temps, supplies)}
        return logs, ["signoff", "sim", "-j", str(jobs), "--out", str(out), "signoff/nutbias.toml", name]

    def signoff_dc(point, out, schematic):
        return {"iout": 9.0, "isupply": 30.0}, ["signoff", "sim", "dc"]

    monkeypatch.setattr(latch, "signoff_sim", signoff_sim)
    monkeypatch.setattr(latch, "signoff_dc", signoff_dc)


def test_run_passes_and_fails_by_the_margin(monkeypatch, tmp_path):
    out = tmp_path / "table.txt"
    fake_runs(monkeypatch, lambda point: log(point))
    assert latch.run(out, work=tmp_path) == 0
    assert out.read_text().endswith("startup_latch: PASS\n")

    fake_runs(monkeypatch, lambda point: log(point, ms2_su300=46.0) if point == ("sf", 85, 3.6)
              else log(point))
    assert latch.run(out, work=tmp_path) == 1
    text = out.read_text()
    assert "FAIL: least latch ratio 0.460 at sf, 85 C, 3.6 V, su = 0.3 V" in text
    assert text.endswith("startup_latch: FAIL\n")


def test_run_fails_on_a_garbled_log_and_writes_no_table(monkeypatch, tmp_path):
    out = tmp_path / "table.txt"
    fake_runs(monkeypatch, lambda point: log(point).replace("iout = 9.0", "iout = 9.0 nA")
              if point == ("tt", 27, 3.6) else log(point))
    assert latch.run(out, work=tmp_path) == 1
    assert not out.exists()


# The bench on a resistor cell

def test_bench_on_a_resistor_cell_against_a_hand_calculation(tmp_path):
    # With su forced to V, MS2 sinks V / 1 Mohm and the two MS4 units give (3.6 V - V) / 4 Mohm.
    # At V = 0.4 V: MS2 400 nA, MS4 800 nA, ratio 0.5. With su free it rests at 0.72 V.
    environment = {**os.environ, "SIGNOFF_HEADER": str(CASES / "residual_header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "latch_cell.spice"), "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "tb/startup_latch.py", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    run = latch.read_runs({("ff", 85, 3.6): done.stdout})[("ff", 85, 3.6)]
    for su in latch.FORCED:
        assert run[f"ms2_{latch._label(su)}"] == pytest.approx(su * 1000, rel=1e-4)
        assert run[f"ms4_{latch._label(su)}"] == pytest.approx((3.6 - su) * 250, rel=1e-4)
    # vbp 1.2 V, vbn 1.8 V; the supply feeds r1, r3 and MS4 into MS2
    assert run["iout"] == pytest.approx(1.2, rel=1e-4)
    assert run["isupply"] == pytest.approx(2.4 + 1.8 + 720, rel=1e-4)

    lines, failures = latch.judge({("ff", 85, 3.6): run}, {})
    assert any(line.startswith("# least ratio: 0.11 at ff, 85 C, 3.6 V, su = 0.1 V") for line in lines)
    assert failures and failures[0].startswith("least latch ratio 0.114 at ff, 85 C, 3.6 V, su = 0.1 V")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert latch.main(["bench"]) == 1


# The margin's argument

def test_margin_holds_three_sigma_of_mismatch_at_the_weak_inversion_gm_over_id():
    # First sizing of the symmetric reference, section Start-up branch: the sigma of ln(MS2 / MS4)
    # from the kit's A_VT, with gm/ID at its ceiling 1/(n phit) at 85 C and MS3 counted against MS4
    devices = {device.name: device for device in design.load(ROOT / "design" / "sbcs_symmetric.toml").devices}
    tables = [params.read(ROOT / "data" / name) for name in ("acm_tt.csv", "acm_tt_startup.csv")]
    slope = {row.segment: row.n for table in tables for row in table.rows}
    phit = thermal_voltage(85)

    ms2 = sigma_vt(devices["MS2"]) / (slope[devices["MS2"].segment.name] * phit)
    mirror = math.hypot(sigma_vt(devices["MS4"]), sigma_vt(devices["MS3"]))
    ms4 = mirror / (slope[devices["MS4"].segment.name] * phit)
    factor = math.exp(3 * math.hypot(ms2, ms4))
    assert factor == pytest.approx(1.716, abs=0.002)
    assert factor < latch.MARGIN
    assert latch.MARGIN / factor == pytest.approx(1.17, abs=0.01)
