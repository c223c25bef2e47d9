"""Gate and source sweeps of one nfet and one pfet segment of the cell, as a signoff command bench.

The drain stays 2 V above the source in both sweeps and the body is at ground. A pfet is swept with
every voltage negated, so its tables hold magnitudes like the nfet's. Each sweep goes to its own
table in $SIGNOFF_DIR/KIND (gate_nfet.txt, source_nfet_1.txt, ..., drain_nfet.txt), which
doc/figures/devices.py reads.

    python3 -m nutbias.sweeps bench
"""

from __future__ import annotations

import math
import re
import sys

from nutbias import cellnet
from nutbias.bench import BenchError, run_ngspice

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# kind: model, W and L of the segment (um), gate voltages of the source sweep (V)
DEVICES = {
    "nfet": (NFET, 1.0, 20.0, (1.0, 1.25, 1.5, 1.75, 2.0)),
    "pfet": (PFET, 8.0, 20.0, (1.25, 1.5, 1.75, 2.0)),
}
DRAIN = 2.0
GATE_SWEEP = (0.0, 2.0, 0.005)
SOURCE_SWEEP = (0.0, 1.5, 0.002)
# The nfet's drain is also swept with the source at ground and the gate near that of SCM1 at 5 nA,
# to show the triode side of MN1 (drain_nfet.txt).
TRIODE_GATE = 1.1
DRAIN_SWEEP = (0.0, 2.0, 0.002)
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"
RUN_LIMIT = 600


def points(sweep):
    start, stop, step = sweep
    return int(round((stop - start) / step)) + 1


def deck(header, kind):
    model, w, l, gates = DEVICES[kind]
    sign = 1.0 if model == NFET else -1.0
    lines = [f"Gate and source sweeps of the {kind} segment of W = {w:g} um, L = {l:g} um",
             f".include {header}", OPTIONS,
             "vg g 0 0", "vs s 0 0", f"vd d s {sign * DRAIN:g}",
             f"x{kind} d g s 0 {model} w={w:g} l={l:g}",
             "btemp temp_probe 0 v=temper",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    start, stop, step = GATE_SWEEP
    lines += [f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g}",
              "let temp = v(temp_probe)[0]",
              "print temp",
              f"wrdata gate_{kind}.txt abs(i(vd))"]
    start, stop, step = SOURCE_SWEEP
    for index, gate in enumerate(gates, 1):
        lines += [f"alter vg dc = {sign * gate:g}",
                  f"dc vs {sign * start:g} {sign * stop:g} {sign * step:g}",
                  f"wrdata source_{kind}_{index}.txt abs(i(vd))"]
    if model == NFET:
        start, stop, step = DRAIN_SWEEP
        lines += ["alter vs dc = 0", f"alter vg dc = {TRIODE_GATE:g}", f"dc vd {start:g} {stop:g} {step:g}",
                  f"wrdata drain_{kind}.txt abs(i(vd))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, expected):
    """The two columns of a wrdata table (sweep voltage, drain current magnitude)."""
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != 2:
        raise BenchError(f"{path.name}: no header of two columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            voltage, current = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not two numbers: {line.strip()!r}") from None
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise BenchError(f"{path.name}:{number}: a value is not finite")
        rows.append((abs(voltage), current))
    if len(rows) != expected:
        raise BenchError(f"{path.name}: {len(rows)} rows, not {expected}")
    return rows


def bench():
    header, netlist, folder = cellnet.signoff_paths()
    cards = cellnet.cards(netlist.read_text())
    for kind, (model, w, l, gates) in DEVICES.items():
        cellnet.segment(cards, model, w, l)
        (folder / kind).mkdir(exist_ok=True)
        out = run_ngspice(deck(header, kind), folder / kind, RUN_LIMIT)
        match = re.search(r"^temp = (\S+)$", out, re.M)
        if not match:
            raise BenchError(f"{kind}: ngspice printed no temp")
        rows = read_sweep(folder / kind / f"gate_{kind}.txt", points(GATE_SWEEP))
        print(f"gate_peak_{kind} = {max(current for _, current in rows):.6g}")
        for index in range(1, len(gates) + 1):
            rows = read_sweep(folder / kind / f"source_{kind}_{index}.txt", points(SOURCE_SWEEP))
            print(f"source_peak_{kind}_{index} = {max(current for _, current in rows):.6g}")
        if model == NFET:
            rows = read_sweep(folder / kind / f"drain_{kind}.txt", points(DRAIN_SWEEP))
            print(f"drain_peak_{kind} = {max(current for _, current in rows):.6g}")
        print(f"temp_{kind} = {float(match[1]):.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m nutbias.sweeps bench", file=sys.stderr)
        return 2
    try:
        bench()
    except (OSError, BenchError) as error:
        print(f"sweeps bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
