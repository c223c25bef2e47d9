"""The start-up latch check's own parts: the netlist split, the current parser and the least pick,
and one forced operating point compared with a hand calculation."""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("startup_latch", ROOT / "tb" / "startup_latch.py")
latch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch)

NETLIST = """** sch_path: xschem/sbcs_symmetric.sch
.subckt sbcs_symmetric vdd vss iout vbp vbn
XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS2 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 m=1
XMS4_U1 su sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS4_U2 su sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMS5 sa su sm vss sky130_fd_pr__nfet_05v0_nvt L=20 W=1 nf=1 m=1
.ends
"""


def test_split_brings_out_su_and_splits_the_drains():
    out = latch.split_su(NETLIST).splitlines()
    assert ".subckt sbcs_symmetric vdd vss iout vbp vbn su su2 su4" in out
    assert "XMS2 su2 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=1 m=1" in out
    assert "XMS4_U1 su4 sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    assert "XMS4_U2 su4 sa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    # MS1 and MS5 keep su
    assert "XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1" in out
    assert "XMS5 sa su sm vss sky130_fd_pr__nfet_05v0_nvt L=20 W=1 nf=1 m=1" in out


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("XMS2 su", "XMS9 su"),
    NETLIST.replace("XMS4_U1 su", "XMQ_U1 su").replace("XMS4_U2 su", "XMQ_U2 su"),
    NETLIST.replace("XMS2 su vbn", "XMS2 sx vbn"),
    NETLIST.replace(".subckt sbcs_symmetric", ".subckt other"),
    "",
])
def test_split_of_a_wrong_netlist_fails(netlist):
    with pytest.raises(latch.LatchError):
        latch.split_su(netlist)


def test_currents_parse():
    assert latch.parse_currents("x\nfigures 1731.0 608.2\n") == (1731.0, 608.2)


@pytest.mark.parametrize("out", [
    "",
    "figures 1.0\n",
    "figures 1.0 x\n",
    "figures 1.0 0\n",
    "figures -1.0 2.0\n",
    "figures 1.0 nan\n",
    "figures 1 2\nfigures 1 2\n",
])
def test_missing_garbled_or_wrong_sign_currents_fail(out):
    with pytest.raises(latch.LatchError):
        latch.parse_currents(out)


def test_least_picks_the_smallest_in_both_orders():
    rows = [("a", 2.85), ("b", 5.33)]
    assert latch.least(rows, lambda row: row[1])[0] == "a"
    assert latch.least(rows[::-1], lambda row: row[1])[0] == "a"


def test_least_of_nothing_fails():
    with pytest.raises(latch.LatchError):
        latch.least([], lambda row: row)


def test_forced_currents_against_a_hand_calculation(tmp_path):
    # A made-up cell on the same ports, of resistors only: with su forced to V, the source su2
    # takes V / 1 Mohm out through the 'MS2' resistor and the source su4 takes (3.6 V - V) / 4 Mohm
    # in through the 'MS4' resistor. At V = 0.4 V: MS2 400 nA, MS4 800 nA, ratio 0.5.
    cell = """.subckt sbcs_symmetric vdd vss iout vbp vbn su su2 su4
rms2 su2 vss 1meg
rms4 vdd su4 4meg
rout vdd iout 1g
rbp vdd vbp 1g
rbn vbn vss 1g
.ends
"""
    (tmp_path / "cell.spice").write_text(cell)
    (tmp_path / "run.spice").write_text(latch.deck("tt", 27, 0.4))
    done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    ms2, ms4 = latch.parse_currents(done.stdout)
    assert ms2 == pytest.approx(400, rel=1e-3)
    assert ms4 == pytest.approx(800, rel=1e-3)
