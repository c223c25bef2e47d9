"""SCM1 alone in ngspice against (7) to (9) with the gate-sweep and the source-sweep parameters.

    python -m nutbias.scmtest check [--out FILE]      runs the bench through signoff sim, compares
    python -m nutbias.scmtest judge LOG [--out FILE]  compares what the bench printed
    python -m nutbias.scmtest bench                   the command bench that signoff runs
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from nutbias import cellnet
from nutbias.bench import BenchError, greatest, run_ngspice, write_table
from nutbias.bench import parse_figures as bench_figures

CONFIG = "signoff/nutbias.toml"
BENCH = "scm_methods"
CORNER, TEMP = "tt", 27.0
SIGNOFF_SIM = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", CORNER, "--at", f"temp={TEMP:g}"]
RUN_FOLDER = Path("build/signoff/nutbias.sim.scm_methods/spec") / BENCH
DESIGN = Path("design/sbcs_symmetric.toml")
GATE_TABLE = Path("data/acm_tt.csv")
CORNER_TABLE = Path("data/g5v0d10v5.csv")
# The studies' own source-sweep fit, used only while CORNER_TABLE is missing
STAND_IN = Path("data/source_fit_tt.csv")

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
TRIODE, SATURATED = "MN1", "MN2"
RATIO = 2.0
# ID2 that puts i_f1 at 3, 17.55 and 100 with the gate-sweep I_SH of n1l20 (182.3 nA) and alpha = 4
CURRENTS = (0.855e-9, 5.0e-9, 28.5e-9)

# Tight enough for nA through the devices and microvolts at X. ngspice's default gmin of 1e-12 S
# across every junction would take about 0.1 % of 0.855 nA away from the channels.
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15"
RUN_LIMIT = 600
# Junction leakage to vss is a few fA, so the current in vss must be 2 ID2 to 1 %.
# A source of the wrong sense or a missing one is far outside.
SENSE_TOLERANCE = 0.01


@dataclass(frozen=True)
class ParameterSet:
    method: str              # gate or source
    origin: str              # the file it was read from
    n: float
    vt0: float               # V
    sheet: float             # A, I_SH
    phit_factor: float       # the factor on phit in (4), 1 for the gate sweep


@dataclass(frozen=True)
class Prediction:
    current_2: float
    forward_1: float
    vx: float
    vg: float
    current_at_vx: float     # ID2 that (8) and (9) give at the simulated VX, when one is passed


# Bench

def deck(header, triode, saturated):
    lines = [f"SCM1 of sbcs_symmetric alone: {TRIODE} and {SATURATED} fed by two current sources",
             f".include {header}", OPTIONS]
    lines += [f"{card.name} {' '.join(card.nets)} {card.model} w={card.w:g} l={card.l:g}"
              for card in triode + saturated]
    lines += ["vground vss 0 0",
              f"isat 0 g1 {CURRENTS[0]:g}",
              f"ix 0 x {CURRENTS[0]:g}",
              "btemp temp_probe 0 v=temper",
              ".control", "set numdgt=15"]
    for index, current in enumerate(CURRENTS, 1):
        lines += [f"alter isat dc = {current:g}", f"alter ix dc = {current:g}", "op",
                  f"let id2_{index} = {current:g}",
                  f"let vx_{index} = v(x)",
                  f"let vg_{index} = v(g1)",
                  f"let ivss_{index} = i(vground)",
                  f"print id2_{index} vx_{index} vg_{index} ivss_{index}"]
    lines += ["let temp = v(temp_probe)", "print temp", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure_names():
    names = [f"{kind}_{index}" for index in range(1, len(CURRENTS) + 1) for kind in ("id2", "vx", "vg", "ivss")]
    return names + ["temp", "segments_1", "segments_2"]


def stack(cards, name):
    """The segment cards of one SCM device; every segment must be the nfet of W = 1 um, L = 20 um."""
    found = cellnet.device(cards, name)
    for card in found:
        if card.model != NFET or abs(card.w - 1.0) > 1e-6 or abs(card.l - 20.0) > 1e-6:
            raise BenchError(f"{card.name} is {card.model} of W = {card.w:g} um and L = {card.l:g} um, "
                             f"not the n1l20 segment")
    return found


def bench():
    header, netlist, folder = cellnet.signoff_paths()
    cards = cellnet.cards(netlist.read_text())
    triode, saturated = stack(cards, TRIODE), stack(cards, SATURATED)
    out = run_ngspice(deck(header, triode, saturated), folder, RUN_LIMIT)
    values = printed(out, figure_names()[:-2])
    values["segments_1"], values["segments_2"] = len(triode), len(saturated)
    for name in figure_names():
        print(f"{name} = {values[name]:.15g}")


def printed(out, names):
    """The values that ngspice's print gave for names; each must be there once and finite."""
    found = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            if match[1] in found:
                raise BenchError(f"ngspice printed {match[1]} twice")
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} = {found[name]} does not parse") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {found[name]} is not finite")
    return values


# Parameter sets

def gate_set(path=GATE_TABLE):
    """The gate-sweep values of n1l20 from a table of nutbias.extract (one method, one corner)."""
    from nutbias import params
    try:
        row = params.read(path).segment("n1l20")
    except params.ParameterError as error:
        raise BenchError(str(error)) from None
    return ParameterSet("gate", str(path), row.n, row.vt0, row.sheet, 1.0)


CORNER_COLUMNS = ("model", "corner", "temp_c", "method", "segment", "w_um", "l_um", "n", "vt0_v", "is_a",
                  "ish_a", "phit_factor")


def corner_sets(path=CORNER_TABLE, methods=("gate", "source")):
    """The rows of n1l20 at tt and 27 C of each method from a table in the columns of
    data/g5v0d10v5.csv, in the order of methods. Each method must stand exactly once."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text(encoding="utf-8").splitlines()
                 if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    if not lines:
        raise BenchError(f"{path}: the table is empty")
    reader = csv.DictReader(lines)
    missing = [name for name in CORNER_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    found = {}
    for number, row in enumerate(reader, 2):
        try:
            if (row["model"] != NFET or row["corner"] != CORNER or float(row["temp_c"]) != TEMP
                    or abs(float(row["w_um"]) - 1.0) > 1e-6 or abs(float(row["l_um"]) - 20.0) > 1e-6):
                continue
            values = ParameterSet(row["method"], str(path), float(row["n"]), float(row["vt0_v"]),
                                  float(row["ish_a"]), float(row["phit_factor"]))
        except (TypeError, ValueError):
            raise BenchError(f"{path}: row {number} does not parse") from None
        if not all(math.isfinite(value) for value in (values.n, values.vt0, values.sheet, values.phit_factor)):
            raise BenchError(f"{path}: row {number} holds a value that is not finite")
        if values.method in found:
            raise BenchError(f"{path}: two {values.method} rows of n1l20 at {CORNER}, {TEMP:g} C")
        found[values.method] = values
    if sorted(found) != sorted(methods):
        raise BenchError(f"{path}: the n1l20 rows at {CORNER}, {TEMP:g} C are {', '.join(sorted(found))}, "
                         f"not one row of each of {', '.join(methods)}")
    return [found[method] for method in methods]


# ACM side

def predict(values, current_2, series_1, series_2, vx=None, temp_c=TEMP):
    """VX and VG of the SCM at ID2 from (7) to (9), with the source-referred phit of the set, and
    the ID2 that they give at the voltage vx if one is passed (nan at or below phit ln(alpha), where
    no current gives it).

    Both devices are stacks of one segment of W/L = 1/20, so S1 = 1/(20 series_1). The source sweep
    fits (VP - VS)/(k phit) = F(i), so k phit stands for phit in (8) and (9), and VP = (VG - VT0)/n.
    """
    from nutbias import acm, scm
    phit = values.phit_factor * acm.thermal_voltage(temp_c)
    s1, s2 = 1.0 / (20.0 * series_1), 1.0 / (20.0 * series_2)
    specific_2 = acm.specific_current(values.sheet, 1.0, 20.0 * series_2)
    alpha = scm.alpha(s1, s2, RATIO)
    pair = scm.solve_current(current_2, specific_2, alpha)
    vp = phit * acm.level_voltage(pair.forward_1)
    current_at_vx = math.nan
    if vx is not None and vx / phit > scm.weak_inversion_voltage(alpha):
        current_at_vx = specific_2 * scm.solve_voltage(vx / phit, alpha).forward_2
    return Prediction(current_2, pair.forward_1, phit * pair.voltage, acm.gate_voltage(vp, values.vt0, values.n),
                      current_at_vx)


# Judgement

def parse_figures(text):
    """The figures of the bench's output, which holds nothing else."""
    return bench_figures(text, figure_names())


def design_series():
    from nutbias import design
    devices = {device.name: device for device in design.load(DESIGN).devices}
    return devices[TRIODE].series, devices[SATURATED].series


def judge(figures, sets, series):
    """The table lines, the worst VX error of each set, and the failures."""
    failures = []
    if abs(figures["temp"] - TEMP) > 1e-6:
        failures.append(f"the bench ran at {figures['temp']:g} C, not {TEMP:g} C")
    if (figures["segments_1"], figures["segments_2"]) != tuple(float(count) for count in series):
        failures.append(f"the cell has {figures['segments_1']:g} and {figures['segments_2']:g} segments in "
                        f"{TRIODE} and {SATURATED}, the design file {series[0]} and {series[1]}")
    simulated = []
    for index, current in enumerate(CURRENTS, 1):
        id2, vx, vg, ivss = (figures[f"{kind}_{index}"] for kind in ("id2", "vx", "vg", "ivss"))
        if abs(id2 - current) > 1e-6 * current:
            failures.append(f"level {index}: the bench set ID2 = {id2:g} A, not {current:g} A")
        if abs(ivss - RATIO * id2) > SENSE_TOLERANCE * RATIO * id2:
            failures.append(f"level {index}: {ivss:g} A leaves by vss, not {RATIO:g} ID2 = {RATIO * id2:g} A")
        if not 0 < vx < vg:
            failures.append(f"level {index}: VX = {vx:g} V and VG = {vg:g} V are not 0 < VX < VG")
        simulated.append((id2, vx, vg))

    header = (f"{'id2_nA':>7} {'vx_sim_mV':>9} {'vg_sim_V':>8}  {'set':6} {'ish_nA':>7} {'n':>6} {'vt0_V':>6} "
              f"{'phit_k':>6} {'i_f1':>7} {'vx_acm_mV':>9} {'vx_err_%':>8} {'vg_acm_V':>8} {'vg_err_mV':>9} "
              f"{'id2_at_vx_nA':>12} {'id2_err_%':>9}  origin")
    lines = [header]
    worst = []
    for values in sets:
        errors = []
        for id2, vx, vg in simulated:
            guess = predict(values, id2, *series, vx=vx)
            error = 100.0 * (guess.vx - vx) / vx
            errors.append((id2, error))
            lines.append(f"{id2 * 1e9:7.3f} {vx * 1e3:9.2f} {vg:8.4f}  {values.method:6} {values.sheet * 1e9:7.2f} "
                         f"{values.n:6.3f} {values.vt0:6.3f} {values.phit_factor:6.3f} {guess.forward_1:7.2f} "
                         f"{guess.vx * 1e3:9.2f} {error:8.1f} {guess.vg:8.4f} {(guess.vg - vg) * 1e3:9.1f} "
                         f"{guess.current_at_vx * 1e9:12.3f} {100.0 * (guess.current_at_vx - id2) / id2:9.1f}  "
                         f"{values.origin}")
        where, error = greatest(errors, lambda row: abs(row[1]))
        worst.append((values, where, error))
    for values, where, error in worst:
        lines.append(f"{values.method} set ({values.origin}): worst VX error {error:+.1f} % at ID2 = "
                     f"{where * 1e9:g} nA")
    if not any(values.method == "source" for values in sets):
        lines.append(f"source set: pending, {CORNER_TABLE} has no source rows yet")
    elif any(values.origin == str(STAND_IN) for values in sets):
        lines.append(f"source set: the studies' own fit ({STAND_IN}), as {CORNER_TABLE} does not exist yet")
    return lines, worst, failures


def _first_line(path):
    """The first line of a parameter table, which names the command that wrote it."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.readline().strip()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None


def judge_file(path, generator, sets, out=None):
    try:
        figures = parse_figures(Path(path).read_text())
        lines, _, failures = judge(figures, sets, design_series())
        origins = [f"# {origin}: {_first_line(origin)}" for origin in dict.fromkeys(values.origin for values in sets)]
    except (OSError, BenchError) as error:
        print(f"scm-methods: FAIL: {path}: {error}", file=sys.stderr)
        return 1
    table = [f"# Generated by {generator}; do not edit.",
             f"# SCM1 of sbcs_symmetric alone ({TRIODE} and {SATURATED} as drawn) at {CORNER}, {TEMP:g} C, "
             f"ID1 = {RATIO:g} ID2. ACM: (7) to (9) with each set's I_SH and phit factor, VG = VT0 + n VP."]
    table += origins
    table += lines + [f"FAIL: {failure}" for failure in failures]
    table.append(f"scm-methods: {'FAIL' if failures else 'PASS'}")
    print("\n".join(table))
    if out and not failures:
        write_table(out, table)
    return 1 if failures else 0


def load_sets(corner_table=CORNER_TABLE, stand_in=STAND_IN):
    """The gate set of data/acm_tt.csv, then both sets of the per-corner table, or the stand-in's
    source set while that table is missing."""
    if Path(corner_table).exists():
        return [gate_set()] + corner_sets(corner_table)
    if Path(stand_in).exists():
        return [gate_set()] + corner_sets(stand_in, ("source",))
    return [gate_set()]


def check(out=None):
    command = " ".join(SIGNOFF_SIM)
    try:
        sets = load_sets()
    except BenchError as error:
        print(f"scm-methods: FAIL: {error}", file=sys.stderr)
        return 1
    started = time.time()
    print(f"$ {command}", flush=True)
    try:
        done = subprocess.run(SIGNOFF_SIM, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"scm-methods: FAIL: {command}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        print(f"scm-methods: FAIL: signoff sim exited with {done.returncode}", file=sys.stderr)
        return 1
    log = RUN_FOLDER / f"{CORNER}_temp_{TEMP:.1f}" / "command.log"
    runs = sorted(RUN_FOLDER.glob("*/command.log"))
    if runs != [log] or log.stat().st_mtime < started:
        print(f"scm-methods: FAIL: expected one fresh log {log}, found {[str(run) for run in runs]}",
              file=sys.stderr)
        return 1
    return judge_file(log, f"python -m nutbias.scmtest check, which ran {command}", sets, out)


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
            print(f"scm_methods bench: error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "judge":
        try:
            sets = load_sets()
        except BenchError as error:
            print(f"scm-methods: FAIL: {error}", file=sys.stderr)
            return 1
        return judge_file(args.log, f"python -m nutbias.scmtest judge {args.log}", sets, args.out)
    return check(args.out)


if __name__ == "__main__":
    sys.exit(main())
