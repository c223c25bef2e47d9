#!/usr/bin/env python3
"""Start-up sweep of the symmetric cell, the evidence for its start-up branch.

This is a design-time sweep, not a signoff bench: the startup testbench of the
specification follows in the next issue and will be judged by signoff. It runs,
for each process corner at -40, 27 and 85 C:

- an operating point at 3.3 and 3.6 V, which prints the output and supply
  current and the current that the start-up device MS1 takes from vbp (through
  a 0 V source put in series with its vbp terminal, so the figure holds the
  junction leakage and ngspice's gmin as well as the channel current);
- a transient at 2.2 and 3.3 V: the supply ramps from 0 in 10 us, at 4 ms
  switches hold vbp at vdd and vbn at vss for 1 ms, and at 5 ms they let go.
  Each phase's t90 follows nutbias.startup (the last upward crossing in a 4 ms
  window).

    python tb/startup_sweep.py NETLIST OUT [--jobs N]

NETLIST is build/netlist/sbcs_symmetric.spice (the schematic) or
build/extracted/sbcs_symmetric.spice (from `signoff extract`). Every ngspice
run has one thread and its own folder. A run that fails, or a figure that
can't be read, stops the sweep with an error and writes no table.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import itertools
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutbias.bench import BenchError, greatest, run_ngspice, write_table  # noqa: E402
from nutbias.startup import StartupError, measure  # noqa: E402

CELL = "sbcs_symmetric"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 85]
DC_SUPPLIES = [3.3, 3.6]
RAMP_SUPPLIES = [2.2, 3.3]
RUN_LIMIT = 600       # s for one ngspice run, far over the few seconds it takes
RELEASE = 5e-3        # s, end of the hold


SweepError = BenchError


def probe_ms1(netlist):
    """The netlist with a 0 V source vprobe_ms1 between vbp and MS1's vbp terminal.

    MS1 is the one device whose gate is on net su and one of whose channel
    terminals is on vbp (in an extracted netlist, on pieces named su__... and
    vbp__...).
    """
    lines = netlist.splitlines()
    hits = []
    for index, line in enumerate(lines):
        fields = line.split()
        gate = fields[2] if len(fields) > 2 else ""
        if len(fields) < 5 or fields[0][:1] not in "Xx" or not (gate == "su" or gate.startswith("su__")):
            continue
        for terminal in (1, 3):
            if fields[terminal] == "vbp" or fields[terminal].startswith("vbp__"):
                hits.append((index, terminal))
    if len(hits) != 1:
        raise SweepError(f"expected one device with gate su on vbp (MS1), found {len(hits)}")
    index, terminal = hits[0]
    fields = lines[index].split()
    node = fields[terminal]
    fields[terminal] = "ms1_probe"
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"vprobe_ms1 {node} ms1_probe 0")
    return "\n".join(lines) + "\n"


def header(process, temp):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    return (f"{CELL} start-up sweep\n"
            f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
            f".temp {temp}\n"
            ".option reltol=1e-4 abstol=1e-14 method=gear\n"
            ".include cell.spice\n"
            f"xdut vdd 0 iout vbp vbn {CELL}\n"
            "vload iout 0 1.0\n")


def dc_deck(process, temp, vdd):
    return header(process, temp) + f"""vsupply vdd 0 {vdd}
.control
op
let iout_na = i(vload) * 1e9
let isupply_na = -i(vsupply) * 1e9
let ims1_pa = i(v.xdut.vprobe_ms1) * 1e12
echo "figures $&iout_na $&isupply_na $&ims1_pa"
.endc
.end
"""


def tran_deck(process, temp, vdd):
    return header(process, temp) + f"""vsupply vdd 0 pwl(0 0 10u {vdd})
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16
shold_p vbp vdd hold 0 hold_switch
shold_n vbn 0 hold 0 hold_switch
vhold hold 0 pwl(0 0 4m 0 4.0001m 1 5m 1 5.0001m 0)
.control
tran 2u 9m 0 10u
let iout_na = i(vload) * 1e9
set numdgt=15
wrdata wave.txt iout_na
.endc
.end
"""


def parse_figures(out):
    """The three numbers of the one 'figures' line that the operating point deck echoes."""
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("figures ")]
    if len(rows) != 1 or len(rows[0]) != 3:
        raise SweepError(f"expected one figures line of three numbers, found {rows}")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise SweepError(f"figures line {rows[0]} does not parse") from error
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"figures line {rows[0]} holds a value that is not finite")
    return values


def run_dc(args):
    process, temp, vdd, cell, work = args
    folder = Path(tempfile.mkdtemp(prefix=f"dc_{process}_{temp}_{vdd}_", dir=work))
    (folder / "cell.spice").write_text(cell)
    out = run_ngspice(dc_deck(process, temp, vdd), folder, RUN_LIMIT)
    try:
        return process, temp, vdd, parse_figures(out)
    except SweepError as error:
        raise SweepError(f"{folder.name}: {error}") from error


def read_wave(path):
    """Times (s) and currents (nA) from ngspice's wrdata of one vector."""
    times, currents = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected time and current, found {line!r}")
        times.append(float(fields[0]))
        currents.append(float(fields[1]))
    return times, currents


def run_tran(args):
    process, temp, vdd, cell, work = args
    folder = Path(tempfile.mkdtemp(prefix=f"tran_{process}_{temp}_{vdd}_", dir=work))
    (folder / "cell.spice").write_text(cell)
    run_ngspice(tran_deck(process, temp, vdd), folder, RUN_LIMIT)
    try:
        times, currents = read_wave(folder / "wave.txt")
        ramp = measure(times, currents, 0.0)
        release = measure(times, currents, RELEASE)
    except (OSError, ValueError, StartupError) as error:
        raise SweepError(f"{folder.name}: {error}") from error
    return process, temp, vdd, ramp, release


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        cell = probe_ms1(Path(args.netlist).read_text())
    except (OSError, SweepError) as error:
        print(f"startup_sweep: error: {error}", file=sys.stderr)
        return 1

    work = Path(tempfile.mkdtemp(prefix="startup_sweep_"))
    dc_jobs = [(p, t, v, cell, work) for p, t, v in itertools.product(PROCESSES, TEMPS, DC_SUPPLIES)]
    tran_jobs = [(p, t, v, cell, work) for p, t, v in itertools.product(PROCESSES, TEMPS, RAMP_SUPPLIES)]
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            dc = list(pool.map(run_dc, dc_jobs))
            tran = list(pool.map(run_tran, tran_jobs))
    except SweepError as error:
        print(f"startup_sweep: error: {error} (run folders in {work})", file=sys.stderr)
        return 1

    lines = [f"# Generated by tb/startup_sweep.py from {args.netlist}; do not edit.",
             "# Operating point: output and supply current (nA), MS1 current from vbp (pA).",
             f"{'process':8} {'temp':>5} {'vdd':>4} {'iout':>8} {'isupply':>8} {'ims1_pA':>8}"]
    for process, temp, vdd, (iout, isupply, ims1) in dc:
        lines.append(f"{process:8} {temp:5d} {vdd:4.1f} {iout:8.3f} {isupply:8.3f} {ims1:8.2f}")
    lines += ["# Transient: t90 (us) and final current (nA) of the ramp and of the release.",
              f"{'process':8} {'temp':>5} {'vdd':>4} {'t90_ramp':>9} {'end_ramp':>9} "
              f"{'t90_rel':>9} {'end_rel':>9}"]
    for process, temp, vdd, ramp, release in tran:
        lines.append(f"{process:8} {temp:5d} {vdd:4.1f} {ramp.t90_us:9.1f} {ramp.final_na:9.3f} "
                     f"{release.t90_us:9.1f} {release.final_na:9.3f}")
    worst_ms1 = greatest(dc, lambda row: row[3][2])
    worst_ramp = greatest(tran, lambda row: row[3].t90_us)
    worst_release = greatest(tran, lambda row: row[4].t90_us)
    lines += ["# Worst cases",
              f"# largest MS1 current from vbp: {worst_ms1[3][2]:.2f} pA at "
              f"{worst_ms1[0]} {worst_ms1[1]} C {worst_ms1[2]} V",
              f"# longest t90 after the ramp: {worst_ramp[3].t90_us:.1f} us at "
              f"{worst_ramp[0]} {worst_ramp[1]} C {worst_ramp[2]} V",
              f"# longest t90 after the release: {worst_release[4].t90_us:.1f} us at "
              f"{worst_release[0]} {worst_release[1]} C {worst_release[2]} V"]
    write_table(args.out, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
