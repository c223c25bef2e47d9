#!/usr/bin/env python3
"""Run time of the running-point model on the drawn cell against one ngspice operating point of the same
cell. Not a pytest file, and not a gate: it exits 0 over budget and non-zero only when a step can't run."""

import argparse
import os
import shlex
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nutbias import design as designs, loop, predict, screen, spread, supply  # noqa: E402
from nutbias.bench import BenchError, dc_figures  # noqa: E402

DESIGN = Path("design/sbcs_symmetric.toml")
PLACE = "tt27"
VDD = predict.VDD
REPEATS = 5
BUDGETS = {"current": 0.020, "figures": 0.200}    # s on one core (architecture, Budgets)
SIM_OUT = Path("build/bench_predict/sim")
SIM_COMMAND = ["signoff", "sim", "-j", "1", "--samples", "0", "--out", str(SIM_OUT), "signoff/nutbias.toml", "dc",
               "--corner", "tt", "--at", "temp=27", "--at", f"vdd={VDD:g}", "--schematic"]
SIM_LOG = SIM_OUT / "spec" / "dc" / f"tt_temp_27.0_vdd_{VDD:g}" / "run.log"
GENERATOR = "tests/bench_predict.py (make bench-predict)"


class BenchmarkError(RuntimeError):
    """A step that can't run."""


def repeated(step, prepare=lambda: None):
    """Median seconds of REPEATS calls of step(prepare()) after one warm-up; prepare is not timed."""
    step(prepare())
    times = []
    for _ in range(REPEATS):
        argument = prepare()
        started = time.perf_counter()
        step(argument)
        times.append(time.perf_counter() - started)
    return statistics.median(times)


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise BenchmarkError(f"git rev-parse: {head.stderr.strip()}")
    dirty = git("diff", "--quiet", "HEAD").returncode != 0
    return head.stdout.strip() + ("+dirty" if dirty else "")


# ngspice

def ngspice_op():
    """(wall seconds of one signoff sim call, iout in A)."""
    started = time.time()
    begun = time.perf_counter()
    done = subprocess.run(SIM_COMMAND, cwd=ROOT, capture_output=True, text=True)
    seconds = time.perf_counter() - begun
    if done.returncode != 0:
        raise BenchmarkError(f"{shlex.join(SIM_COMMAND)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    log = ROOT / SIM_LOG
    if not log.is_file() or log.stat().st_mtime < started:
        raise BenchmarkError(f"no run log {SIM_LOG} from this run")
    try:
        return seconds, dc_figures(log.read_text(), SIM_LOG)["iout"] * 1e-9
    except BenchError as error:
        raise BenchmarkError(str(error)) from None


# Model

def tables_once():
    """Seconds to read the tables of every place, in this process."""
    started = time.perf_counter()
    screen.read_places(tuple(spread.PLACES))
    return time.perf_counter() - started


def fresh_reading():
    done = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--tables-once"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchmarkError(f"reading the tables failed:\n{done.stdout}{done.stderr}")
    return float(done.stdout.split()[-1])


def table_seconds():
    # Each reading runs in a fresh process, so that a reader's cache can't serve the repeats
    seconds = [fresh_reading() for _ in range(REPEATS + 1)]
    return statistics.median(seconds[1:])


def current(design, where):
    try:
        output, _ = supply.output_at(design, where.table, where.temp, where.drains, where.stacks, VDD)
    except (loop.LoopError, supply.SupplyError) as error:
        raise BenchmarkError(f"{DESIGN} at {where.place}: {error}") from None
    return output


def every_figure(where):
    figures = predict.predict(DESIGN, where, full=True)
    problem = figures.get("error") or figures.get("errors")
    if problem:
        raise BenchmarkError(f"{DESIGN} at {where.place}: {problem}")
    return figures


def measure():
    rows = {}
    rows["ngspice"], simulated = ngspice_op()
    rows["tables"] = table_seconds()
    try:
        inputs = screen.read_places(tuple(spread.PLACES))
    except screen.ScreenError as error:
        raise BenchmarkError(str(error)) from None
    here = inputs[PLACE]

    def load(_=None):
        return designs.load(DESIGN)

    rows["current"] = repeated(lambda design: current(design, here), load)
    rows["figures"] = repeated(lambda _: every_figure(here))
    rows["every place"] = repeated(lambda design: [current(design, where) for where in inputs.values()], load)
    return rows, current(load(), here), simulated


def report(rows, predicted, simulated, machine):
    labels = {"ngspice": f"ngspice op at {PLACE}, {VDD:g} V",
              "tables": f"tables of the {len(spread.PLACES)} places",
              "current": f"current at {PLACE}, {VDD:g} V",
              "figures": f"every figure at {PLACE}",
              "every place": f"current at the {len(spread.PLACES)} places"}
    lines = [f"# Generated by {GENERATOR}: python tests/bench_predict.py data/bench_predict.txt",
             f"# Run time of the running-point model on {DESIGN} against one ngspice operating point of the same "
             "cell.",
             f"# commit {machine['commit']}, {machine['cores']} cores ({machine['allowed']} allowed to this process), "
             f"load average {machine['load']} at the start. The target pins nothing itself, so a fair run has an idle "
             "core to itself.",
             f"# Model: median of {REPEATS} repeats after one warm-up. The table reading runs in a fresh process each "
             "time; the other steps reuse the tables read once and time supply.output_at or predict.predict alone.",
             f"# ngspice: one call, no warm-up, wall clock of the whole `{shlex.join(SIM_COMMAND)}`: signoff's start "
             "and its reading of the configuration, the netlist and corner header it writes, ngspice's start and "
             "its reading of the kit's models, the op and the logs.",
             f"{'step':28} {'seconds':>8} {'/ngspice':>9} {'budget_s':>9}  verdict"]
    for name, seconds in rows.items():
        line = f"{labels[name]:28} {seconds:8.4f} {seconds / rows['ngspice']:9.3f}"
        if name in BUDGETS:
            line += f" {BUDGETS[name]:9.3f}  {'within' if seconds <= BUDGETS[name] else 'over'}"
        lines.append(line.rstrip())
    lines.append(f"output at {PLACE}, {VDD:g} V: model {1e9 * predicted:.4g} nA, ngspice {1e9 * simulated:.4g} nA")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, nargs="?", help="report file, such as data/bench_predict.txt")
    parser.add_argument("--tables-once", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    out = args.out.resolve() if args.out else None
    os.chdir(ROOT)
    try:
        if args.tables_once:
            print(f"{tables_once():.6f}")
            return 0
        if out is None:
            parser.error("the report file is required")
        machine = {"commit": commit(), "cores": os.cpu_count(), "allowed": len(os.sched_getaffinity(0)),
                   "load": " ".join(f"{value:.2f}" for value in os.getloadavg())}
        rows, predicted, simulated = measure()
    except (BenchmarkError, screen.ScreenError) as error:
        print(f"bench_predict: can't run: {error}", file=sys.stderr)
        return 1
    lines = report(rows, predicted, simulated, machine)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
