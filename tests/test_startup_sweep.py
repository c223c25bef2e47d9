"""The start-up sweep's own parts: the MS1 probe, the figure parser, the worst pick and the
waveform reader, and one t90 against ngspice's own measure on the same waveform."""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("startup_sweep", ROOT / "tb" / "startup_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

from nutbias.startup import measure  # noqa: E402

SCHEMATIC = """.subckt sbcs_symmetric vdd vss iout vbp vbn
XMN3_S1 vbp vbn mn3_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=8 nf=1 m=1
XMS1 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1
XMS2 su vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
.ends
"""

EXTRACTED = """.subckt sbcs_symmetric vdd vss iout vbp vbn
X38 vss__label1xt2 su__a_35855_7018t3 vbp__label5xt0 vss__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
X39 su vbn__a_1_2t0 vss__label1xt3 vss__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends
"""


def test_probe_on_the_schematic_netlist():
    out = sweep.probe_ms1(SCHEMATIC).splitlines()
    assert "XMS1 ms1_probe su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1" in out
    assert out[out.index("XMS1 ms1_probe su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1") + 1] \
        == "vprobe_ms1 vbp ms1_probe 0"


def test_probe_on_the_extracted_netlist_finds_vbp_on_the_third_terminal():
    out = sweep.probe_ms1(EXTRACTED)
    assert "X38 vss__label1xt2 su__a_35855_7018t3 ms1_probe vss__label1xt1" in out
    assert "vprobe_ms1 vbp__label5xt0 ms1_probe 0" in out


def test_probe_ignores_a_net_that_only_starts_with_su():
    with pytest.raises(sweep.SweepError):
        sweep.probe_ms1(SCHEMATIC.replace("XMS1 vbp su", "XMS1 vbp sum"))


def test_probe_without_ms1_fails():
    with pytest.raises(sweep.SweepError):
        sweep.probe_ms1(SCHEMATIC.replace("XMS1 vbp su", "XMS1 vbp sx"))


def test_probe_with_two_candidates_fails():
    doubled = SCHEMATIC.replace(".ends", "XMS9 vbp su vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1\n.ends")
    with pytest.raises(sweep.SweepError):
        sweep.probe_ms1(doubled)


def test_figures_line_parses():
    assert sweep.parse_figures("noise\nfigures 8.8 26.3 2.2\n") == [8.8, 26.3, 2.2]


@pytest.mark.parametrize("out", [
    "",
    "figures 8.8 26.3\n",
    "figures 8.8 26.3 nope\n",
    "figures 8.8 26.3 nan\n",
    "figures 1 2 3\nfigures 1 2 3\n",
])
def test_missing_or_garbled_figures_fail(out):
    with pytest.raises(sweep.SweepError):
        sweep.parse_figures(out)


def test_greatest_picks_the_greatest_in_both_orders():
    rows = [("a", 2.0), ("b", 9.7)]
    assert sweep.greatest(rows, lambda row: row[1])[0] == "b"
    assert sweep.greatest(rows[::-1], lambda row: row[1])[0] == "b"


def test_greatest_of_nothing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.greatest([], lambda row: row)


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
