"""Start-up residual check: the current that the settled start-up branch takes from vbp and puts
into vbn, at ff, 85 C and 3.6 V on the schematic.

    python -m nutbias.residual check [--out FILE]      runs the bench through signoff sim, judges it
    python -m nutbias.residual judge LOG [--out FILE]  judges what the bench printed
    python -m nutbias.residual bench                   the command bench that signoff runs
"""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from nutbias.bench import (BenchError, cell_span, greatest, instances, parse_figures as read_figures,
                           printed, run_ngspice, set_net, signoff_inputs, terminals, write_table)

CELL = "sbcs_symmetric"
PORTS = ("vdd", "vss", "iout", "vbp", "vbn")
CONFIG = "signoff/nutbias.toml"
BENCH = "residual"
CORNER, TEMP, VDD = "ff", 85.0, 3.6
SIGNOFF_SIM = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", CORNER,
               "--at", f"vdd={VDD}", "--at", f"temp={TEMP:g}"]
RUN_FOLDER = Path("build/signoff/nutbias.sim.residual/spec") / BENCH

LIMIT_PA = 50.0
TEST_CURRENT_PA = 50.0
# The implied residual comes out high by the curvature of the output against the current drawn
# from vbp, about 1 % at 50 pA. The band is symmetric on a log scale and far inside a factor of 2
# either way, and a swapped sense gives a negative ratio.
RATIO_BAND = (0.8, 1.25)
# B run twice from different node voltages must agree to 1 % of the shift from B to A,
# or the solver does not resolve the shift.
SPREAD_LIMIT = 0.01
RUN_LIMIT = 600       # s for one operating point, far over the second or so it takes

# reltol and abstol tight enough for pA through the probes and 0.1 % shifts of the output
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"

FIGURES = {
    "residual_vbp": "pA",
    "residual_vbn": "pA",
    "iout_a": "nA",
    "iout_b": "nA",
    "iout_b_repeat": "nA",
    "iout_c": "nA",
    "test_current": "pA",
    "vdd": "V",
    "temp": "C",
}
STARTUP_DEVICE = re.compile(r"^xms\d", re.I)


# Netlist editing

def _cell_span(lines):
    return cell_span(lines, CELL)


def _instances(lines):
    return instances(lines, CELL)


def ports(netlist):
    lines = netlist.splitlines()
    start, _ = _cell_span(lines)
    names = tuple(lines[start].split()[2:])
    if sorted(names) != sorted(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(names)}, expected {' '.join(PORTS)}")
    return names


def _one_device(instances, gate, channel, name):
    hits = []
    for index, fields in instances:
        nets = terminals(fields)
        if fields[0][0].lower() == "x" and len(nets) == 4 and nets[1] == gate:
            for terminal in (0, 2):
                if nets[terminal] == channel:
                    hits.append((index, terminal))
    if len(hits) != 1:
        raise BenchError(f"expected one device with gate {gate} and a channel terminal on {channel} "
                         f"({name}), found {len(hits)}")
    return hits[0]


def probe(netlist):
    """The netlist with 0 V sources vprobe_vbp (vbp into the start-up branch) and vprobe_vbn (the
    start-up branch into vbn).

    Every terminal of a start-up device (an instance named XMS...) on vbp goes to the net
    startup_vbp, and every one on vbn to startup_vbn, so that both probes carry all the current
    that the branch exchanges with the two nodes. The branch must hold MS1, the one device whose
    gate is su and one of whose channel terminals is vbp, and MS2, the one whose gate is vbn and one
    of whose channel terminals is su, and both must be named as start-up devices.
    """
    lines = netlist.splitlines()
    instances = _instances(lines)
    ms1, _ = _one_device(instances, "su", "vbp", "MS1")
    ms2, _ = _one_device(instances, "vbn", "su", "MS2")
    for index in (ms1, ms2):
        if not STARTUP_DEVICE.match(lines[index].split()[0]):
            raise BenchError(f"{lines[index].split()[0]} is not named as a start-up device (XMS...)")
    for index, fields in instances:
        if not STARTUP_DEVICE.match(fields[0]):
            continue
        nets = terminals(fields)
        for terminal, net in enumerate(nets):
            if net in ("vbp", "vbn"):
                lines[index] = set_net(lines[index], terminal, f"startup_{net}")

    _, end = _cell_span(lines)
    lines[end:end] = ["vprobe_vbp vbp startup_vbp 0", "vprobe_vbn startup_vbn vbn 0"]
    return "\n".join(lines) + "\n"


def strip_startup(netlist):
    """The netlist without the start-up devices (every instance XMS..., with their units and
    segments) and the nets of the core that remain, apart from the supplies and iout.

    A start-up device may reach a node of the core with its gate, which carries no current at an
    operating point; its drain, source or body may reach only the ports."""
    lines = netlist.splitlines()
    instances = _instances(lines)
    startup = [(index, fields) for index, fields in instances if STARTUP_DEVICE.match(fields[0])]
    core = [(index, fields) for index, fields in instances if not STARTUP_DEVICE.match(fields[0])]
    if not startup:
        raise BenchError(f"{CELL} has no start-up devices (XMS...)")
    startup_nets = {net for _, fields in startup for position, net in enumerate(terminals(fields))
                    if position != 1} - set(PORTS)
    core_nets = {net for _, fields in core for net in terminals(fields)}
    if startup_nets & core_nets:
        raise BenchError(f"start-up nets {' '.join(sorted(startup_nets & core_nets))} reach the core")
    removed = {index for index, _ in startup}
    kept = [line for index, line in enumerate(lines) if index not in removed]
    nodes = [net if net in PORTS else f"xdut.{net}" for net in core_nets - {"vdd", "vss", "iout"}]
    return "\n".join(kept) + "\n", sorted(nodes)


# Decks

def _testbench(order):
    return (f"xdut {' '.join(order)} {CELL}\n"
            "vsupply vdd 0 {vdd}\n"
            "vground vss 0 0\n"
            "vload iout 0 1.0\n")


def _control(lets, nodes):
    # print gives every digit that numdgt asks for, where echo gives six
    lines = [".control", "op", "set numdgt=15"]
    lines += [f"let {name} = {expression}" for name, expression in lets]
    lines.append("print " + " ".join(name for name, _ in lets))
    lines += [f"print v({node})" for node in nodes]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def deck_whole(header, order, nodes):
    return (f"{CELL} start-up residual: whole cell with probes (A)\n"
            f".include {header}\n{OPTIONS}\n.include cell.spice\n{_testbench(order)}"
            "btemp temp_probe 0 v=temper\n"
            + _control([("fig_residual_vbp", "i(v.xdut.vprobe_vbp) * 1e12"),
                        ("fig_residual_vbn", "i(v.xdut.vprobe_vbn) * 1e12"),
                        ("fig_iout", "i(vload) * 1e9"),
                        ("fig_vdd", "v(vdd)"),
                        ("fig_temp", "v(temp_probe)")], nodes))


def deck_core(header, order, nodes, nodeset, test_current_pa, label):
    lines = [f"{CELL} start-up residual: cell without start-up devices ({label})",
             f".include {header}", OPTIONS, ".include cell.spice", _testbench(order).rstrip()]
    if test_current_pa:
        lines.append(f"itest vbp 0 {test_current_pa}p")
    # one node to a line, to keep clear of ngspice's line length
    lines += [f".nodeset v({node})={nodeset[node]:.15g}" for node in nodes]
    return "\n".join(lines) + "\n" + _control([("fig_iout", "i(vload) * 1e9")], nodes)


def _run(deck, cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell)
    return run_ngspice(deck, folder, RUN_LIMIT)


def simulate(header, netlist, folder):
    """The figures of four operating points, each in its own folder under folder.

    A is the whole cell with the probes. B is the cell without its start-up devices, held in the
    running state by a nodeset from A, and C is B with the test current drawn from vbp. B is run
    once more from C's node voltages, to show how well the solver resolves the output.
    """
    folder = Path(folder)
    order = ports(netlist)
    probed = probe(netlist)
    core, nodes = strip_startup(netlist)
    voltages = [f"v({node})" for node in nodes]

    out = _run(deck_whole(header, order, nodes), probed, folder / "a")
    whole = printed(out, ["fig_residual_vbp", "fig_residual_vbn", "fig_iout", "fig_vdd", "fig_temp"]
                    + voltages)
    from_whole = {node: whole[f"v({node})"] for node in nodes}

    out = _run(deck_core(header, order, nodes, from_whole, None, "B"), core, folder / "b")
    iout_b = printed(out, ["fig_iout"])["fig_iout"]

    out = _run(deck_core(header, order, nodes, from_whole, TEST_CURRENT_PA, "C"), core, folder / "c")
    tested = printed(out, ["fig_iout"] + voltages)
    from_tested = {node: tested[f"v({node})"] for node in nodes}

    out = _run(deck_core(header, order, nodes, from_tested, None, "B from C"), core, folder / "b_repeat")
    iout_b_repeat = printed(out, ["fig_iout"])["fig_iout"]

    return {"residual_vbp": whole["fig_residual_vbp"], "residual_vbn": whole["fig_residual_vbn"],
            "iout_a": whole["fig_iout"], "iout_b": iout_b, "iout_b_repeat": iout_b_repeat,
            "iout_c": tested["fig_iout"], "test_current": TEST_CURRENT_PA,
            "vdd": whole["fig_vdd"], "temp": whole["fig_temp"]}


def bench():
    """The command bench: reads signoff's header and netlist and prints the figures."""
    header, netlist, folder = signoff_inputs()
    figures = simulate(header, netlist.read_text(), folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.15g}")


# Judgement

def parse_figures(text):
    """The figures of the bench's output, which holds nothing else."""
    return read_figures(text, FIGURES)


def judge(figures):
    """The table rows and the failures, if any, of one set of figures."""
    failures = []
    if abs(figures["vdd"] - VDD) > 1e-6 or abs(figures["temp"] - TEMP) > 1e-6:
        failures.append(f"the bench ran at {figures['vdd']:g} V and {figures['temp']:g} C, "
                        f"not {VDD:g} V and {TEMP:g} C")

    where, worst = greatest([("from vbp", abs(figures["residual_vbp"])),
                             ("into vbn", abs(figures["residual_vbn"]))], lambda row: row[1])
    within = worst <= LIMIT_PA
    message = (f"start-up residual at {CORNER}, {TEMP:g} C, {VDD:g} V (schematic): worst {worst:.4g} pA "
               f"{where}, {'within' if within else 'over'} the limit of {LIMIT_PA:g} pA")
    if not within:
        failures.append(message)

    shift = figures["iout_a"] - figures["iout_b"]
    gain = (figures["iout_c"] - figures["iout_b"]) / figures["test_current"]
    implied = ratio = spread = math.nan
    if gain == 0 or shift == 0 or figures["residual_vbp"] == 0:
        failures.append("an output shift or the probed residual is zero, so the comparison is undecided")
    else:
        implied = shift / gain
        ratio = implied / figures["residual_vbp"]
        spread = abs(figures["iout_b_repeat"] - figures["iout_b"]) / abs(shift)
        if not RATIO_BAND[0] <= ratio <= RATIO_BAND[1]:
            failures.append(f"implied residual {implied:.4g} pA is {ratio:.3g} times the probed one, "
                            f"outside {RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}")
        if not spread <= SPREAD_LIMIT:
            failures.append(f"B from two starts differs by {spread:.3g} of the shift from B to A, "
                            f"over {SPREAD_LIMIT:g}")

    limit = f"at most {LIMIT_PA:g}"
    rows = [("residual_vbp", f"{figures['residual_vbp']:.4f}", "pA", limit, "from vbp into the start-up branch (A)"),
            ("residual_vbn", f"{figures['residual_vbn']:.4f}", "pA", limit, "from the start-up branch into vbn (A)"),
            ("iout_a", f"{figures['iout_a']:.9f}", "nA", "", "output, whole cell (A)"),
            ("iout_b", f"{figures['iout_b']:.9f}", "nA", "", "output, no start-up devices (B)"),
            ("iout_b_repeat", f"{figures['iout_b_repeat']:.9f}", "nA", "", "B again, from C's node voltages"),
            ("iout_c", f"{figures['iout_c']:.9f}", "nA", "",
             f"B with {figures['test_current']:g} pA drawn from vbp (C)"),
            ("implied", f"{implied:.4f}", "pA", "", "(A - B) / ((C - B) / test current)"),
            ("ratio", f"{ratio:.4f}", "", f"{RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}", "implied / residual_vbp"),
            ("spread", f"{spread:.2e}", "", f"at most {SPREAD_LIMIT:g}", "|B again - B| / |A - B|")]
    lines = [f"{'figure':14} {'value':>14} {'unit':4} {'limit':12} meaning"]
    lines += [f"{name:14} {value:>14} {unit:4} {bound:12} {meaning}" for name, value, unit, bound, meaning in rows]
    lines.append(message)
    return lines, failures


def judge_file(path, generator, out=None):
    """Judges the figures in path and prints the table; returns the exit status."""
    try:
        figures = parse_figures(Path(path).read_text())
    except (OSError, BenchError) as error:
        print(f"startup-check: FAIL: {path}: {error}", file=sys.stderr)
        return 1
    lines, failures = judge(figures)
    table = [f"# Generated by {generator}; do not edit.",
             f"# Start-up residual on the schematic at {CORNER}, {TEMP:g} C, {VDD:g} V. A: whole cell. "
             "B: without the start-up devices, nodeset from A. C: B with a test current drawn from vbp."] + lines
    table += [f"FAIL: {failure}" for failure in failures]
    table.append(f"startup-check: {'FAIL' if failures else 'PASS'}")
    print("\n".join(table))
    if out:
        write_table(out, table)
    return 1 if failures else 0


def check(out=None):
    """Runs the bench through signoff sim at the check's corner and judges what it printed."""
    command = " ".join(SIGNOFF_SIM)
    started = time.time()
    print(f"$ {command}", flush=True)
    try:
        done = subprocess.run(SIGNOFF_SIM, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"startup-check: FAIL: {command}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        print(f"startup-check: FAIL: signoff sim exited with {done.returncode}", file=sys.stderr)
        return 1
    log = RUN_FOLDER / f"{CORNER}_temp_{TEMP:.1f}_vdd_{VDD:g}" / "command.log"
    runs = sorted(RUN_FOLDER.glob("*/command.log"))
    if runs != [log]:
        print(f"startup-check: FAIL: expected the one log {log}, found {[str(run) for run in runs]}",
              file=sys.stderr)
        return 1
    if log.stat().st_mtime < started:
        print(f"startup-check: FAIL: {log} is older than this run", file=sys.stderr)
        return 1
    return judge_file(log, f"python -m nutbias.residual check, which ran {command}", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    for name in ("check", "judge"):
        sub = commands.add_parser(name)
        if name == "judge":
            sub.add_argument("log")
        sub.add_argument("--out")
    args = parser.parse_args(argv)

    if args.command == "bench":
        try:
            bench()
        except (OSError, BenchError) as error:
            print(f"residual bench: error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "judge":
        return judge_file(args.log, f"python -m nutbias.residual judge {args.log}", args.out)
    return check(args.out)


if __name__ == "__main__":
    sys.exit(main())
