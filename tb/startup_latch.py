#!/usr/bin/env python3
"""Latch margin of the symmetric cell's start-up branch at every corner and temperature, through
signoff sim.

    python3 tb/startup_latch.py run OUT [--schematic] [-j N]   runs the check, writes the table, judges it
    python3 tb/startup_latch.py bench                          the command bench that signoff runs

While the core runs, MS2 (gate on vbn) must sink more than MS4 gives into su at every voltage of su,
or the regenerative branch can rest with su part way up, MS1 half on and the supply current far too
high. The bench forces su, splits the drains of MS2 and of the MS4 units onto their own sources at
the same voltage, and prints both currents at each forced su. The core and MS1 stay in the loop, so
a forced su that turns MS1 on also raises vbn, as it would in the cell.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutbias import design  # noqa: E402
from nutbias.bench import (BenchError, PROCESSES, TEMPS, cell_span, check_point, compare,  # noqa: E402
                           instances, least, on_net, parse_figures, printed, run_ngspice, set_net,
                           shown, signoff_dc, signoff_inputs, signoff_sim, terminals, where,
                           write_table)
from nutbias.residual import ports  # noqa: E402

CELL = "sbcs_symmetric"
DESIGN = ROOT / "design" / f"{CELL}.toml"
BENCH = "startup_latch"
VDD = 3.6
FORCED = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8)
RUN_LIMIT = 600
OPTIONS = ".option reltol=1e-4 abstol=1e-14"

# Least ratio of MS2's current to MS4's at any forced su (First sizing of the symmetric reference,
# section Start-up branch)
MARGIN = 2.0

REFERENCES = (("ss", -40, VDD), ("ff", 85, VDD))
TOLERANCE = 0.001

LatchError = BenchError


def _label(su):
    return f"su{round(su * 1000)}"


FIGURES = tuple(f"{device}_{_label(su)}" for su in FORCED for device in ("ms2", "ms4")) + (
    "iout", "isupply", "vdd", "temp")


# Netlist

def expected_units():
    """The number of MS2 and MS4 instances whose drain is on su, from the design file."""
    devices = {device.name: device for device in design.load(DESIGN).devices}
    return {name: devices[name].units for name in ("MS2", "MS4")}


def split_su(netlist, units):
    """The netlist with su brought out as a port and the drains of MS2 and MS4 split off.

    MS2 is the nfet whose gate is on vbn and one of whose channel terminals is on su, and the MS4
    units are the pfets whose gate is on sa and one of whose channel terminals is on su; in an
    extracted netlist a net may be one of its pieces (su__...). That terminal of MS2 goes to port su2
    and that of each MS4 unit to port su4, and the subcircuit gets the ports su su2 su4 at the end.
    units gives how many of each the design holds.
    """
    lines = netlist.splitlines()
    start, _ = cell_span(lines, CELL)
    cell = instances(lines, CELL)
    if not any("su" in terminals(fields) for _, fields in cell):
        raise LatchError(f"{CELL} has no net named su to force")
    found = {"MS2": [], "MS4": []}
    for index, fields in cell:
        nets = terminals(fields)
        if fields[0][0].lower() != "x" or len(nets) != 4:
            continue
        channel = [terminal for terminal in (0, 2) if on_net(nets[terminal], "su")]
        if on_net(nets[1], "vbn") and channel:
            key, kind = "MS2", "nfet"
        elif on_net(nets[1], "sa") and channel:
            key, kind = "MS4", "pfet"
        else:
            continue
        model = [field for field in fields[1:] if "=" not in field][-1]
        if len(channel) != 1 or kind not in model:
            raise LatchError(f"{fields[0]} has gate {nets[1]} and channel {nets[0]} {nets[2]}, "
                             f"not one {kind} terminal on su")
        found[key].append((index, channel[0]))
    counts = {key: len(hits) for key, hits in found.items()}
    if counts != units:
        raise LatchError(f"expected {units['MS2']} MS2 and {units['MS4']} MS4 on su, found {counts}")
    for key, port in (("MS2", "su2"), ("MS4", "su4")):
        for index, terminal in found[key]:
            lines[index] = set_net(lines[index], terminal, port)
    lines[start] += " su su2 su4"
    return "\n".join(lines) + "\n"


# Decks

def _testbench(header, order):
    return (f".include {header}\n{OPTIONS}\n.include cell.spice\n"
            f"xdut {' '.join(order)} su su2 su4 {CELL}\n"
            "vsupply vdd 0 {vdd}\n"
            "vground vss 0 0\n"
            "vload iout 0 1.0\n"
            "btemp temp_probe 0 v=temper\n")


def forced_deck(header, order):
    lines = [f"{CELL} start-up latch margin: su forced", _testbench(header, order).rstrip()]
    lines += [f"{source} {node} 0 {FORCED[0]}"
              for source, node in (("vsu", "su"), ("vsu2", "su2"), ("vsu4", "su4"))]
    lines += [".control", "set numdgt=15"]
    for su in FORCED:
        lines += [f"alter {source} dc = {su}" for source in ("vsu", "vsu2", "vsu4")]
        label = _label(su)
        lines += ["op", f"let ms2_{label} = -i(vsu2) * 1e9", f"let ms4_{label} = i(vsu4) * 1e9",
                  f"print ms2_{label} ms4_{label}"]
    lines += ["let vdd_figure = v(vdd)", "let temp_figure = v(temp_probe)", "print vdd_figure temp_figure",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resting_deck(header, order):
    # su free, with MS2 and MS4 joined to it again through 0 V sources
    return (f"{CELL} start-up latch margin: su free\n" + _testbench(header, order)
            + """vsu2 su2 su 0
vsu4 su4 su 0
.control
set numdgt=15
op
let iout = i(vload) * 1e9
let isupply = -i(vsupply) * 1e9
print iout isupply
.endc
.end
""")


def bench():
    header, netlist, folder = signoff_inputs()
    text = netlist.read_text()
    order = ports(text)
    cell = split_su(text, expected_units())
    figures = {}
    for name, deck in (("forced", forced_deck), ("resting", resting_deck)):
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "cell.spice").write_text(cell)
        out = run_ngspice(deck(header, order), folder / name, RUN_LIMIT)
        if name == "forced":
            values = printed(out, [figure for figure in FIGURES if figure[:3] in ("ms2", "ms4")]
                             + ["vdd_figure", "temp_figure"])
            values["vdd"], values["temp"] = values.pop("vdd_figure"), values.pop("temp_figure")
        else:
            values = printed(out, ["iout", "isupply"])
        figures.update(values)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.15g}")


# Judgement

def read_runs(logs):
    """{point: figures} from each run's command.log. A log that does not parse, a run at another
    supply or temperature, or a current that is not positive raises LatchError."""
    runs = {}
    for point, text in logs.items():
        try:
            figures = parse_figures(text, FIGURES)
            check_point(point, figures)
        except BenchError as error:
            raise LatchError(f"{where(point)}: {error}") from error
        for su in FORCED:
            ms2, ms4 = figures[f"ms2_{_label(su)}"], figures[f"ms4_{_label(su)}"]
            if ms2 <= 0 or ms4 <= 0:
                raise LatchError(f"{where(point)}, su = {su} V: MS2 {ms2:g} nA and MS4 {ms4:g} nA "
                                 "are not both positive")
        runs[point] = figures
    return runs


def ratios(figures):
    """(su, MS2 current, MS4 current, ratio) at each forced su."""
    rows = []
    for su in FORCED:
        ms2, ms4 = figures[f"ms2_{_label(su)}"], figures[f"ms4_{_label(su)}"]
        rows.append((su, ms2, ms4, ms2 / ms4))
    return rows


def judge(runs, references):
    """The table's lines and the failures. runs maps (process, temp, vdd) to a run's figures, and
    references map a point to signoff's dc figures there."""
    failures = []
    lines = [f"# MS2 current over MS4 current with su forced (V), at {VDD:g} V.",
             f"{'process':8} {'temp':>5} " + " ".join(f"su={su:<4}" for su in FORCED) + "   least"]
    everywhere = []
    for point, figures in runs.items():
        rows = ratios(figures)
        worst = least(rows, lambda row: row[3])
        everywhere.append((point, worst))
        lines.append(f"{point[0]:8} {point[1]:5d} " + " ".join(f"{row[3]:7.2f}" for row in rows)
                     + f" {worst[3]:7.2f}")
        if not worst[3] >= MARGIN:
            failures.append(f"least latch ratio {worst[3]:.3f} at {where(point)}, su = {worst[0]:g} V "
                            f"(MS2 {worst[1]:.4g} nA, MS4 {worst[2]:.4g} nA), under the margin of {MARGIN:g}")
    if not everywhere:
        failures.append("the check has no runs")
    else:
        point, worst = least(everywhere, lambda row: row[1][3])
        lines.append(f"# least ratio: {worst[3]:.2f} at {where(point)}, su = {worst[0]:g} V "
                     f"(MS2 {worst[1]:.4g} nA, MS4 {worst[2]:.4g} nA); the margin is {MARGIN:g}")

    lines.append(f"# With su free, against signoff's dc testbench (within {TOLERANCE:.1%}):")
    for point, theirs in references.items():
        if point not in runs:
            failures.append(f"no run at {where(point)} to compare with signoff's dc")
            continue
        ours = runs[point]
        failures += [f"{miss} at {where(point)}" for miss in compare(ours, theirs, TOLERANCE)]
        lines.append(f"# {where(point)}: " + ", ".join(
            f"{name} {ours[name]:.5f} nA here, {theirs[name]:.5f} nA from dc "
            f"({(ours[name] - theirs[name]) / theirs[name]:+.3%})" for name in theirs))
    return lines, failures


def run(out, schematic=False, jobs=3, work=None):
    netlist = "schematic" if schematic else "extracted"
    work = Path(work or ROOT / "build" / "signoff" / "startup_latch" / netlist)
    try:
        logs, command = signoff_sim(BENCH, PROCESSES, TEMPS, (VDD,), work / "latch", schematic, jobs)
        runs = read_runs(logs)
        references, commands = {}, [shown(command)]
        for point in REFERENCES:
            references[point], reference = signoff_dc(point, work / f"dc_{point[0]}", schematic)
            commands.append(shown(reference))
    except BenchError as error:
        print(f"startup_latch: error: {error}", file=sys.stderr)
        return 1

    lines, failures = judge(runs, references)
    option = " --schematic" if schematic else ""
    table = [f"# Generated by tb/startup_latch.py run {out}{option}, on the {netlist} netlist; do not edit.",
             *[f"# It ran {command}" for command in commands]] + lines
    table += [f"FAIL: {failure}" for failure in failures]
    table.append(f"startup_latch: {'FAIL' if failures else 'PASS'}")
    write_table(out, table)
    print("\n".join(table))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("run")
    sub.add_argument("out")
    sub.add_argument("--schematic", action="store_true")
    sub.add_argument("-j", "--jobs", type=int, default=3)
    commands.add_parser("bench")
    args = parser.parse_args(argv)

    if args.command == "bench":
        try:
            bench()
        except (OSError, BenchError, design.DesignError) as error:
            print(f"startup_latch bench: error: {error}", file=sys.stderr)
            return 1
        return 0
    return run(args.out, args.schematic, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
