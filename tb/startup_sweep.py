#!/usr/bin/env python3
"""Start-up sweep of the symmetric cell at every corner and temperature, through signoff sim.

    python3 tb/startup_sweep.py run OUT [--schematic] [-j N]   runs the sweep, writes the table, judges it
    python3 tb/startup_sweep.py bench dc|tran                  the command benches that signoff runs
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nutbias.bench import (BenchError, PROCESSES, TEMPS, check_point, compare, greatest,  # noqa: E402
                           instances, least, on_net, parse_figures, printed, run_ngspice, set_net,
                           shown, signoff_dc, signoff_inputs, signoff_sim, terminals, where, write_table)
from nutbias.residual import ports  # noqa: E402
from nutbias.startup import WINDOW, StartupError, measure  # noqa: E402

CELL = "sbcs_symmetric"
BENCHES = {"dc": "startup_sweep_dc", "tran": "startup_sweep_tran"}
DC_SUPPLIES = (3.3, 3.6)
RAMP_SUPPLIES = (2.2, 3.3)
RUN_LIMIT = 600       # s for one ngspice run, far over the few seconds it takes
RELEASE = 5e-3        # s, end of the hold at vss
HOLD = 1e-3           # s, length of every hold
EDGE = 1e-7           # s, switching time of the holds
HELD_VBN = (0.6, 0.75, 0.9)   # V on vbn in the holds after the first
OPTIONS = ".option reltol=1e-4 abstol=1e-14 method=gear"


def _label(vbn):
    return f"vbn{round(vbn * 1000)}"


# Events of the transient: figure suffix, wording and release time (s)
HELD = tuple((_label(vbn), f"held-vbn release ({vbn:g} V)", RELEASE + (k + 1) * (HOLD + WINDOW))
             for k, vbn in enumerate(HELD_VBN))
EVENTS = (("ramp", "ramp", 0.0), ("release", "release", RELEASE)) + HELD
STOP = HELD[-1][2] + WINDOW

DC_FIGURES = ("iout", "isupply", "ims1", "vbn", "su", "vdd", "temp")
TRAN_FIGURES = tuple(f"{kind}_{suffix}" for suffix, _, _ in EVENTS for kind in ("t90", "end")) + ("vdd", "temp")

# Limits
T90_MAX_US = 1000.0
HELD_T90_MAX_US = 1000.0
FINAL_NA = (5.0, 20.0)
MS1_MAX_PA = 50.0

# Held-vbn releases that miss their limit in the drawn cell, by netlist, point and figure. Each is
# printed as a listed miss and does not fail the sweep; one that meets its limit fails the sweep until
# it is taken off the list. At fs, -40 C and 2.2 V the seed of the start-up branch lifts su too slowly
# once a hold follows a restart that came a few milliseconds earlier (First sizing of the symmetric
# reference, section Start-up branch).
LISTED_MISSES = {
    "extracted": {("fs", -40, 2.2, "t90_vbn750"), ("fs", -40, 2.2, "t90_vbn900")},
    "schematic": set(),
}

# Points compared with signoff's dc testbench, and how close they must come
REFERENCES = (("ss", -40, 3.3), ("ff", 85, 3.3))
TOLERANCE = 0.001

SweepError = BenchError


# Netlist

def probe_ms1(netlist):
    """The netlist with a 0 V source vprobe_ms1 between vbp and MS1's vbp terminal.

    MS1 is the one device whose gate is on su and one of whose channel terminals is on vbp (in an
    extracted netlist, on pieces named su__... and vbp__...).
    """
    lines = netlist.splitlines()
    hits = []
    for index, fields in instances(lines, CELL):
        nets = terminals(fields)
        if fields[0][0].lower() != "x" or len(nets) != 4 or not on_net(nets[1], "su"):
            continue
        hits += [(index, terminal) for terminal in (0, 2) if on_net(nets[terminal], "vbp")]
    if len(hits) != 1:
        raise SweepError(f"expected one device with gate su on vbp (MS1), found {len(hits)}")
    index, terminal = hits[0]
    node = terminals(lines[index].split())[terminal]
    lines[index] = set_net(lines[index], terminal, "ms1_probe")
    lines.insert(index + 1, f"vprobe_ms1 {node} ms1_probe 0")
    return "\n".join(lines) + "\n"


# Decks

def _testbench(header, order):
    return (f".include {header}\n{OPTIONS}\n.include cell.spice\n"
            f"xdut {' '.join(order)} {CELL}\n"
            "vground vss 0 0\n"
            "vload iout 0 1.0\n"
            "btemp temp_probe 0 v=temper\n")


def dc_deck(header, order):
    return (f"{CELL} start-up sweep: operating point\n" + _testbench(header, order)
            + """vsupply vdd 0 {vdd}
.control
op
set numdgt=15
let fig_iout = i(vload) * 1e9
let fig_isupply = -i(vsupply) * 1e9
let fig_ims1 = i(v.xdut.vprobe_ms1) * 1e12
let fig_vbn = v(vbn)
let fig_su = v(xdut.su) * 1e3
let fig_vdd = v(vdd)
let fig_temp = v(temp_probe)
print fig_iout fig_isupply fig_ims1 fig_vbn fig_su fig_vdd fig_temp
.endc
.end
""")


def _pwl(points):
    return "pwl(" + " ".join(f"{time * 1e3:.7g}m {value:g}" if time else f"0 {value:g}"
                             for time, value in points) + ")"


def tran_deck(header, order):
    # The supply ramps from 0 in 10 us. Each hold closes both switches for 1 ms before its release,
    # tying vbp to vdd and vbn to vlevel. vlevel is 0 V in the first hold and steps to the next held
    # vbn as each hold begins, never while the switches are open.
    control, level = [(0.0, 0)], [(0.0, 0)]
    for (_, _, release), vbn in zip(EVENTS[1:], (0.0,) + HELD_VBN):
        start = release - HOLD
        control += [(start, 0), (start + EDGE, 1), (release, 1), (release + EDGE, 0)]
        level += [(start, level[-1][1]), (start + EDGE, vbn)]
    return (f"{CELL} start-up sweep: ramp and releases\n" + _testbench(header, order)
            + "vsupply vdd 0 pwl(0 0 10u {vdd})\n"
            ".model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16\n"
            "shold_p vbp vdd hold 0 hold_switch\n"
            "shold_n vbn level hold 0 hold_switch\n"
            f"vhold hold 0 {_pwl(control)}\n"
            f"vlevel level vss {_pwl(level)}\n"
            + f""".control
tran 2u {STOP * 1e3:g}m 0 10u
set numdgt=15
let iout_na = i(vload) * 1e9
wrdata wave.txt iout_na
let fig_vdd = v(vdd)[length(v(vdd)) - 1]
let fig_temp = v(temp_probe)[0]
print fig_vdd fig_temp
.endc
.end
""")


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


def bench(kind):
    """One command bench run: the figures of one corner, temperature and supply on standard output."""
    header, netlist, folder = signoff_inputs()
    text = netlist.read_text()
    order = ports(text)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(probe_ms1(text))
    if kind == "dc":
        out = run_ngspice(dc_deck(header, order), folder, RUN_LIMIT)
        values = printed(out, [f"fig_{name}" for name in DC_FIGURES])
        figures = {name: values[f"fig_{name}"] for name in DC_FIGURES}
    else:
        out = run_ngspice(tran_deck(header, order), folder, RUN_LIMIT)
        values = printed(out, ["fig_vdd", "fig_temp"])
        try:
            times, currents = read_wave(folder / "wave.txt")
            figures = {}
            for suffix, _, time in EVENTS:
                startup = measure(times, currents, time)
                figures[f"t90_{suffix}"] = startup.t90_us
                figures[f"end_{suffix}"] = startup.final_na
        except (OSError, ValueError, StartupError) as error:
            raise SweepError(f"{folder}: {error}") from error
        figures.update(vdd=values["fig_vdd"], temp=values["fig_temp"])
    for name, value in figures.items():
        print(f"{name} = {value:.15g}")


# Judgement

def read_runs(logs, names):
    """{point: figures} from each run's command.log; a log that does not parse, or a run at another
    supply or temperature, raises SweepError."""
    runs = {}
    for point, text in logs.items():
        try:
            runs[point] = parse_figures(text, names)
            check_point(point, runs[point])
        except BenchError as error:
            raise SweepError(f"{where(point)}: {error}") from error
    return runs


def _figure(point, figures, name):
    """One figure of a run as a finite float; a missing or garbled one raises SweepError."""
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{where(point)}: figure {name} is {value!r}, not a number")
    return float(value)


def judge(dc, tran, references, listed=frozenset()):
    """The table's lines and the failures of the sweep. dc and tran map (process, temp, vdd) to the
    figures of a run, and references map a point to signoff's dc figures there. listed holds the
    (process, temp, vdd, figure) of held-vbn t90 figures that are listed misses. A missing or garbled
    figure raises SweepError."""
    dc = {point: {name: _figure(point, figures, name) for name in ("iout", "isupply", "ims1", "vbn", "su")}
          for point, figures in dc.items()}
    tran = {point: {f"{kind}_{suffix}": _figure(point, figures, f"{kind}_{suffix}")
                    for suffix, _, _ in EVENTS for kind in ("t90", "end")}
            for point, figures in tran.items()}

    failures, listed_misses = [], []
    held = {suffix for suffix, _, _ in HELD}
    unknown = {key for key in listed if key[:3] not in tran or key[3] not in {f"t90_{suffix}" for suffix in held}}
    if unknown:
        raise SweepError("listed misses name no held-vbn t90 of the sweep: "
                         + ", ".join(" ".join(str(part) for part in key) for key in sorted(unknown)))
    for point, figures in tran.items():
        for suffix, event, _ in EVENTS:
            t90, final = figures[f"t90_{suffix}"], figures[f"end_{suffix}"]
            limit = HELD_T90_MAX_US if suffix in held else T90_MAX_US
            is_listed = (*point, f"t90_{suffix}") in listed
            if not t90 <= limit:
                text = f"t90 after the {event} {t90:.1f} us at {where(point)}, over the limit of {limit:g} us"
                (listed_misses if is_listed else failures).append(text)
            elif is_listed:
                failures.append(f"t90 after the {event} {t90:.1f} us at {where(point)} meets the limit of "
                                f"{limit:g} us but is listed as a miss; take it off LISTED_MISSES")
            if not FINAL_NA[0] <= final <= FINAL_NA[1]:
                failures.append(f"final current after the {event} {final:.3f} nA at {where(point)}, "
                                f"outside {FINAL_NA[0]:g} to {FINAL_NA[1]:g} nA")
    for point, figures in dc.items():
        if not abs(figures["ims1"]) <= MS1_MAX_PA:
            failures.append(f"MS1 current from vbp {figures['ims1']:.2f} pA at {where(point)}, "
                            f"over the limit of {MS1_MAX_PA:g} pA")

    lines = ["# Operating point: output and supply current (nA), MS1 current from vbp (pA), vbn (V) "
             "and su (mV).",
             f"{'process':8} {'temp':>5} {'vdd':>4} {'iout':>8} {'isupply':>8} {'ims1_pA':>8} {'vbn':>6} "
             f"{'su_mV':>6}"]
    for (process, temp, vdd), figures in dc.items():
        lines.append(f"{process:8} {temp:5d} {vdd:4.1f} {figures['iout']:8.3f} {figures['isupply']:8.3f} "
                     f"{figures['ims1']:8.2f} {figures['vbn']:6.3f} {figures['su']:6.2f}")
    held_columns = "".join(f" {'t90_' + suffix:>10} {'end_' + suffix:>10}" for suffix, _, _ in HELD)
    lines += ["# Transient: t90 (us) and final current (nA) after the ramp, the release from vbn at vss and "
              "the releases from vbn held at " + ", ".join(f"{vbn:g} V ({suffix})"
                                                       for vbn, (suffix, _, _) in zip(HELD_VBN, HELD)) + ".",
              f"{'process':8} {'temp':>5} {'vdd':>4} {'t90_ramp':>9} {'end_ramp':>9} "
              f"{'t90_rel':>9} {'end_rel':>9}" + held_columns]
    for (process, temp, vdd), figures in tran.items():
        lines.append(f"{process:8} {temp:5d} {vdd:4.1f} {figures['t90_ramp']:9.1f} "
                     f"{figures['end_ramp']:9.3f} {figures['t90_release']:9.1f} {figures['end_release']:9.3f}"
                     + "".join(f" {figures['t90_' + suffix]:10.1f} {figures['end_' + suffix]:10.3f}"
                               for suffix, _, _ in HELD))

    lines.append(f"# Against signoff's dc testbench (within {TOLERANCE:.1%}):")
    for point, theirs in references.items():
        if point not in dc:
            failures.append(f"no sweep run at {where(point)} to compare with signoff's dc")
            continue
        ours = dc[point]
        misses = compare(ours, theirs, TOLERANCE)
        failures += [f"{miss} at {where(point)}" for miss in misses]
        lines.append(f"# {where(point)}: " + ", ".join(
            f"{name} {ours[name]:.5f} nA here, {theirs[name]:.5f} nA from dc "
            f"({(ours[name] - theirs[name]) / theirs[name]:+.3%})" for name in theirs))

    lines.append("# Worst cases")
    rows = list(tran.items())
    ends = [(point, event, figures[f"end_{suffix}"])
            for point, figures in rows for suffix, event, _ in EVENTS]
    if rows:
        for event in ("ramp", "release"):
            point, figures = greatest(rows, lambda row: row[1][f"t90_{event}"])
            lines.append(f"# longest t90 after the {event}: {figures[f't90_{event}']:.1f} us "
                         f"at {where(point)}")
        releases = [(point, vbn, figures[f"t90_{suffix}"])
                    for point, figures in rows for (suffix, _, _), vbn in zip(HELD, HELD_VBN)]
        point, vbn, value = greatest(releases, lambda row: row[2])
        lines.append(f"# longest t90 after a held-vbn release: {value:.1f} us at {where(point)}, "
                     f"vbn held at {vbn:g} V")
        point, event, value = least(ends, lambda row: row[2])
        lines.append(f"# least final current: {value:.3f} nA after the {event} at {where(point)}")
        point, event, value = greatest(ends, lambda row: row[2])
        lines.append(f"# greatest final current: {value:.3f} nA after the {event} at {where(point)}")
    if dc:
        point, figures = greatest(list(dc.items()), lambda row: abs(row[1]["ims1"]))
        lines.append(f"# largest MS1 current from vbp: {figures['ims1']:.2f} pA at {where(point)}")
    if not rows or not dc:
        failures.append("the sweep has no transient or no operating point")
    lines += [f"MISS (listed): {miss}" for miss in listed_misses]
    return lines, failures


def run(out, schematic=False, jobs=3, work=None):
    netlist = "schematic" if schematic else "extracted"
    work = Path(work or ROOT / "build" / "signoff" / "startup_sweep" / netlist)
    try:
        logs, dc_command = signoff_sim(BENCHES["dc"], PROCESSES, TEMPS, DC_SUPPLIES, work / "dc",
                                       schematic, jobs)
        dc = read_runs(logs, DC_FIGURES)
        logs, tran_command = signoff_sim(BENCHES["tran"], PROCESSES, TEMPS, RAMP_SUPPLIES, work / "tran",
                                         schematic, jobs)
        tran = read_runs(logs, TRAN_FIGURES)
        references, reference_commands = {}, []
        for point in REFERENCES:
            references[point], command = signoff_dc(point, work / f"dc_{point[0]}", schematic)
            reference_commands.append(shown(command))
    except BenchError as error:
        print(f"startup_sweep: error: {error}", file=sys.stderr)
        return 1

    try:
        lines, failures = judge(dc, tran, references, LISTED_MISSES[netlist])
    except BenchError as error:
        print(f"startup_sweep: error: {error}", file=sys.stderr)
        return 1
    commands = [shown(dc_command), shown(tran_command)] + reference_commands
    option = " --schematic" if schematic else ""
    table = [f"# Generated by tb/startup_sweep.py run {out}{option}, on the {netlist} netlist; do not edit.",
             *[f"# It ran {command}" for command in commands]] + lines
    table += [f"FAIL: {failure}" for failure in failures]
    table.append(f"startup_sweep: {'FAIL' if failures else 'PASS'}")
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
    sub = commands.add_parser("bench")
    sub.add_argument("kind", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    if args.command == "bench":
        try:
            bench(args.kind)
        except (OSError, BenchError) as error:
            print(f"startup_sweep bench: error: {error}", file=sys.stderr)
            return 1
        return 0
    return run(args.out, args.schematic, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
