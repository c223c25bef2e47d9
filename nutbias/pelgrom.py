"""Monte Carlo of matched pairs of the cell's 8 um by 20 um segments against the Pelgrom
coefficients of nutbias.mismatch.

    python -m nutbias.pelgrom check [--out FILE]                  nominal and 100 samples through signoff sim
    python -m nutbias.pelgrom judge NOMINAL SAMPLES [--out FILE]  judges the run folders of a finished run
    python -m nutbias.pelgrom bench                           the command bench that signoff runs
"""

from __future__ import annotations

import argparse
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from nutbias import cellnet
from nutbias.bench import BenchError, printed, run_ngspice, write_table
from nutbias.bench import parse_figures as bench_figures

CONFIG = "signoff/nutbias.toml"
BENCH = "pelgrom"
CORNER, TEMP = "tt", 27.0
SAMPLES = 100
# signoff sim runs either the nominal point or the samples, and empties its folder first
NOMINAL_OUT = Path("build/signoff/pelgrom_nominal")
SAMPLES_OUT = Path("build/signoff/pelgrom_samples")
_COMMON = [CONFIG, BENCH, "--schematic", "--corner", CORNER, "--at", f"temp={TEMP:g}"]
NOMINAL_SIM = ["signoff", "sim", "--out", str(NOMINAL_OUT)] + _COMMON
SAMPLES_SIM = ["signoff", "sim", "-j", "3", "--out", str(SAMPLES_OUT)] + _COMMON + ["--samples", str(SAMPLES)]

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SUPPLY = 3.3
CURRENT = 5e-9
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"
RUN_LIMIT = 600

# Pairs: a label, the model, W and L of one segment (um) and the number of segments in series.
# The single segments are those of MN3 and MP1; the two-segment stacks are MN3, MN4 and MP1 to MPO.
PAIRS = (("n1", NFET, 8.0, 20.0, 1), ("n2", NFET, 8.0, 20.0, 2),
         ("p1", PFET, 8.0, 20.0, 1), ("p2", PFET, 8.0, 20.0, 2))

# Two-sided 99 % band of s/sigma for 100 samples (99 degrees of freedom): sqrt(chi2(0.005, 99)/99)
# and sqrt(chi2(0.995, 99)/99). A coefficient off by sqrt(2) falls outside it either way.
RATIO_BAND = (0.8197, 1.1849)
# Without mismatch the two sides of a pair are the same circuit
NOMINAL_LIMIT = 1e-6


# Bench

def _device(label, side, model, w, l, series):
    """Cards of one diode-connected device; an nfet from the gate node to vss, a pfet from vdd."""
    gate = f"g{label}{side}"
    rail = "0" if model == NFET else "vdd"
    nodes = [gate] + [f"{label}{side}_n{stage}" for stage in range(1, series)] + [rail]
    lines = [f"x{label}{side}_s{stage + 1} {nodes[stage]} {gate} {nodes[stage + 1]} {rail} {model} w={w:g} l={l:g}"
             for stage in range(series)]
    if model == NFET:
        lines.append(f"i{label}{side} 0 {gate} {CURRENT:g}")
    else:
        lines.append(f"i{label}{side} {gate} 0 {CURRENT:g}")
    return lines


def deck(header):
    lines = [f"Matched pairs of diode-connected segments at {CURRENT * 1e9:g} nA", f".include {header}",
             OPTIONS, f"vsupply vdd 0 {SUPPLY:g}", "btemp temp_probe 0 v=temper"]
    lets = []
    for label, model, w, l, series in PAIRS:
        lines += _device(label, "a", model, w, l, series) + _device(label, "b", model, w, l, series)
        if model == NFET:
            lets += [(f"vg_{label}", f"v(g{label}a)"), (f"dvg_{label}", f"v(g{label}a) - v(g{label}b)")]
        else:
            lets += [(f"vg_{label}", f"v(vdd) - v(g{label}a)"), (f"dvg_{label}", f"v(g{label}b) - v(g{label}a)")]
    lets.append(("temp", "v(temp_probe)"))
    control = [".control", "set numdgt=15", "op"] + [f"let {name} = {value}" for name, value in lets]
    control.append("print " + " ".join(name for name, _ in lets))
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def figure_names():
    return [f"{kind}_{pair[0]}" for pair in PAIRS for kind in ("vg", "dvg")] + ["temp"]


def bench():
    header, netlist, folder = cellnet.signoff_paths()
    cards = cellnet.cards(netlist.read_text())
    for _, model, w, l, _ in PAIRS:
        cellnet.segment(cards, model, w, l)
    out = run_ngspice(deck(header), folder, RUN_LIMIT)
    values = printed(out, figure_names())
    for name in figure_names():
        print(f"{name} = {values[name]:.15g}")


def parse_figures(text):
    return bench_figures(text, figure_names())


def predicted(model, w, l, series):
    """sigma of the gate-voltage difference of a pair, sqrt(2) times nutbias.mismatch.sigma_vt."""
    from nutbias import design, mismatch
    segment = design.Segment("pair", model, w, l)
    device = design.Device("pair", segment, series, 1, "d", "g", "s", "b")
    return math.sqrt(2.0) * mismatch.sigma_vt(device)


@dataclass(frozen=True)
class PairResult:
    label: str
    model: str
    w: float
    l: float
    series: int
    vg: float                # V, nominal
    mean: float              # V
    sigma: float             # V, about the mean
    predicted: float         # V

    @property
    def ratio(self):
        return self.sigma / self.predicted


def statistics(nominal, samples):
    """One result a pair, from the nominal figures and the figures of each sample."""
    results = []
    for label, model, w, l, series in PAIRS:
        values = [sample[f"dvg_{label}"] for sample in samples]
        count = len(values)
        mean = sum(values) / count
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
        results.append(PairResult(label, model, w, l, series, nominal[f"vg_{label}"], mean, sigma,
                                  predicted(model, w, l, series)))
    return results


def judge(nominal, samples):
    failures = []
    if len(samples) != SAMPLES:
        failures.append(f"{len(samples)} samples, not {SAMPLES}")
    for figures in [nominal] + samples:
        if abs(figures["temp"] - TEMP) > 1e-6:
            failures.append(f"a run was at {figures['temp']:g} C, not {TEMP:g} C")
            break
    for label, *_ in PAIRS:
        if abs(nominal[f"dvg_{label}"]) > NOMINAL_LIMIT:
            failures.append(f"pair {label} differs by {nominal[f'dvg_{label}']:g} V without mismatch")
    if len(samples) < 2:
        return [], [], failures + ["too few samples for a sigma"]
    results = statistics(nominal, samples)
    lines = [f"{'pair':4} {'device':5} {'segment':>9} {'series':>6} {'vg_V':>6} {'mean_mV':>8} "
             f"{'sigma_mV':>8} {'pelgrom_mV':>10} {'ratio':>6}"]
    for result in results:
        kind = "nfet" if result.model == NFET else "pfet"
        lines.append(f"{result.label:4} {kind:5} {result.w:g} x {result.l:g} {result.series:6d} {result.vg:6.3f} "
                     f"{result.mean * 1e3:8.3f} {result.sigma * 1e3:8.3f} {result.predicted * 1e3:10.3f} "
                     f"{result.ratio:6.3f}")
        if not RATIO_BAND[0] <= result.ratio <= RATIO_BAND[1]:
            failures.append(f"pair {result.label}: sigma {result.sigma * 1e3:.3f} mV is {result.ratio:.3f} times "
                            f"the Pelgrom value, outside {RATIO_BAND[0]:g} to {RATIO_BAND[1]:g}")
    return lines, results, failures


def collect(nominal_folder, samples_folder, samples=SAMPLES):
    """The nominal figures and those of samples 1 to samples, from the bench folders of signoff sim."""
    stem = f"{CORNER}_temp_{TEMP:.1f}"
    nominal = parse_figures((Path(nominal_folder) / stem / "command.log").read_text())
    found = set(Path(samples_folder).glob(f"{stem}_sample_*"))
    expected = [Path(samples_folder) / f"{stem}_sample_{index}" for index in range(1, samples + 1)]
    if found != set(expected):
        raise BenchError(f"{samples_folder}: expected samples 1 to {samples}, found {len(found)} folders")
    return nominal, [parse_figures((path / "command.log").read_text()) for path in expected]


def bench_folder(out):
    return Path(out) / "spec" / BENCH


def judge_folders(nominal_folder, samples_folder, generator, out=None, started=None):
    try:
        nominal, samples = collect(nominal_folder, samples_folder)
        if started is not None:
            logs = list(Path(nominal_folder).glob("*/command.log")) + list(Path(samples_folder).glob("*/command.log"))
            stale = [path for path in logs if path.stat().st_mtime < started]
            if stale:
                raise BenchError(f"{len(stale)} logs are older than this run")
        lines, _, failures = judge(nominal, samples)
    except (OSError, BenchError) as error:
        print(f"pelgrom: FAIL: {error}", file=sys.stderr)
        return 1
    table = [f"# Generated by {generator}; do not edit.",
             f"# Pairs of diode-connected devices at {CURRENT * 1e9:g} nA, {CORNER}, {TEMP:g} C, {len(samples)} "
             f"samples (signoff's seeds 1 to {len(samples)}). sigma of VG(a) - VG(b) against "
             "sqrt(2) A_VT / sqrt(W L series)."]
    table += lines + [f"FAIL: {failure}" for failure in failures]
    table.append(f"pelgrom: {'FAIL' if failures else 'PASS'}")
    print("\n".join(table))
    if out and not failures:
        write_table(out, table)
    return 1 if failures else 0


def _signoff(command):
    text = " ".join(command)
    print(f"$ {text}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{text}: {error}") from None
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        raise BenchError(f"{text} exited with {done.returncode}")


def check(out=None):
    started = time.time()
    try:
        _signoff(NOMINAL_SIM)
        _signoff(SAMPLES_SIM)
    except BenchError as error:
        print(f"pelgrom: FAIL: {error}", file=sys.stderr)
        return 1
    generator = f"python -m nutbias.pelgrom check, which ran {' '.join(NOMINAL_SIM)} and {' '.join(SAMPLES_SIM)}"
    return judge_folders(bench_folder(NOMINAL_OUT), bench_folder(SAMPLES_OUT), generator, out, started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    for name in ("check", "judge"):
        sub = commands.add_parser(name)
        if name == "judge":
            sub.add_argument("nominal")
            sub.add_argument("samples")
        sub.add_argument("--out")
    args = parser.parse_args(argv)

    if args.command == "bench":
        try:
            bench()
        except (OSError, BenchError) as error:
            print(f"pelgrom bench: error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "judge":
        return judge_folders(args.nominal, args.samples,
                             f"python -m nutbias.pelgrom judge {args.nominal} {args.samples}", args.out)
    return check(args.out)


if __name__ == "__main__":
    sys.exit(main())
