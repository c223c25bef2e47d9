#!/usr/bin/env python3
"""Latch margin of the symmetric cell's start-up branch.

While the core runs, MS2 (gate on vbn) must sink more than MS4 gives into su at
every voltage of su, or the regenerative branch can rest with su part way up,
MS1 half on and the supply current far too high. This design-time check forces
su with a voltage source, splits off the drains of MS2 and of the MS4 units
onto their own sources at the same voltage, and prints, for each process
corner and temperature at 3.6 V, the ratio of MS2's current to MS4's at each
forced su. The core and MS1 stay in the loop, so a forced su that turns MS1 on
also raises vbn, as it would in the cell. It is not a signoff bench.

    python tb/startup_latch.py build/netlist/sbcs_symmetric.spice OUT [--jobs N]

The netlist must be the schematic netlist, whose device names (XMS2, XMS4_U1,
...) the check edits. A failed run, a figure that can't be read or a netlist
without those devices stops the check with an error and writes no table.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutbias.bench import BenchError, least, run_ngspice, write_table  # noqa: E402

CELL = "sbcs_symmetric"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 85]
VDD = 3.6
FORCED = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8]
RUN_LIMIT = 600


LatchError = BenchError


def split_su(netlist):
    """The netlist with su brought out as a port and the drains of MS2 and MS4 split off.

    MS2's drain goes to port su2 and the drains of the MS4 units to port su4;
    the subcircuit gets the extra ports su su2 su4 at the end of its port list.
    """
    lines = netlist.splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} ")]
    if len(heads) != 1:
        raise LatchError(f"expected one .subckt {CELL}, found {len(heads)}")
    lines[heads[0]] += " su su2 su4"
    found = {"MS2": 0, "MS4": 0}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 5:
            continue
        name = fields[0]
        if name == "XMS2":
            key, port = "MS2", "su2"
        elif re.fullmatch(r"XMS4(_U\d+)?", name):
            key, port = "MS4", "su4"
        else:
            continue
        if fields[1] != "su":
            raise LatchError(f"{name} has its drain on {fields[1]}, not on su")
        fields[1] = port
        lines[index] = " ".join(fields)
        found[key] += 1
    if found["MS2"] != 1 or found["MS4"] < 1:
        raise LatchError(f"expected one XMS2 and at least one XMS4 unit, found {found}")
    return "\n".join(lines) + "\n"


def deck(process, temp, su):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LatchError("PDK_ROOT is not set")
    return f"""{CELL} start-up latch margin
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
.option reltol=1e-4 abstol=1e-14
.include cell.spice
xdut vdd 0 iout vbp vbn su su2 su4 {CELL}
vsupply vdd 0 {VDD}
vload iout 0 1.0
vsu su 0 {su}
vsu2 su2 0 {su}
vsu4 su4 0 {su}
.control
op
let ims2_na = -i(vsu2) * 1e9
let ims4_na = i(vsu4) * 1e9
echo "figures $&ims2_na $&ims4_na"
.endc
.end
"""


def parse_currents(out):
    """MS2's and MS4's currents (nA) from the one 'figures' line; both must be positive."""
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("figures ")]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise LatchError(f"expected one figures line of two numbers, found {rows}")
    try:
        ms2, ms4 = (float(value) for value in rows[0])
    except ValueError as error:
        raise LatchError(f"figures line {rows[0]} does not parse") from error
    if not (math.isfinite(ms2) and math.isfinite(ms4)) or ms2 <= 0 or ms4 <= 0:
        raise LatchError(f"currents {ms2} and {ms4} nA are not both positive")
    return ms2, ms4


def run(args):
    process, temp, su, cell, work = args
    folder = Path(tempfile.mkdtemp(prefix=f"latch_{process}_{temp}_{su}_", dir=work))
    (folder / "cell.spice").write_text(cell)
    out = run_ngspice(deck(process, temp, su), folder, RUN_LIMIT)
    try:
        ms2, ms4 = parse_currents(out)
    except LatchError as error:
        raise LatchError(f"{folder.name}: {error}") from error
    return process, temp, su, ms2, ms4


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        cell = split_su(Path(args.netlist).read_text())
    except (OSError, LatchError) as error:
        print(f"startup_latch: error: {error}", file=sys.stderr)
        return 1
    work = Path(tempfile.mkdtemp(prefix="startup_latch_"))
    jobs = [(p, t, s, cell, work) for p, t, s in itertools.product(PROCESSES, TEMPS, FORCED)]
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            rows = list(pool.map(run, jobs))
    except LatchError as error:
        print(f"startup_latch: error: {error} (run folders in {work})", file=sys.stderr)
        return 1

    ratio = lambda row: row[3] / row[4]  # noqa: E731
    lines = [f"# Generated by tb/startup_latch.py from {args.netlist}; do not edit.",
             f"# MS2 current over MS4 current with su forced, at {VDD} V.",
             f"{'process':8} {'temp':>5} " + " ".join(f"su={s:<4}" for s in FORCED) + "   least"]
    for process, temp in itertools.product(PROCESSES, TEMPS):
        mine = [row for row in rows if row[0] == process and row[1] == temp]
        lines.append(f"{process:8} {temp:5d} " + " ".join(f"{ratio(row):7.2f}" for row in mine)
                     + f" {ratio(least(mine, ratio)):7.2f}")
    worst = least(rows, ratio)
    lines.append(f"# least ratio: {ratio(worst):.2f} at {worst[0]} {worst[1]} C, su = {worst[2]} V "
                 f"(MS2 {worst[3]:.4g} nA, MS4 {worst[4]:.4g} nA)")
    write_table(args.out, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
