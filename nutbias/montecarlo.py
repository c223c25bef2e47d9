"""Mismatch of the prediction check's symmetric cells. sigma/mean of the output current from
nutbias.mismatch is held against 200 fixed-seed samples through signoff sim at tt and -40 C
("Predictions of the tool against ngspice", section Mismatch of the output current).

    python -m nutbias.montecarlo check [--jobs N] [--out FILE]
"""

from __future__ import annotations

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

from nutbias import design as designs, loop, mismatch, params, predict
from nutbias.bench import BenchError, call, parse_figures, write_table
from nutbias.montecarlobench import CELLS, CORNER, SUPPLY, TEMP, figure_names
from nutbias.predict import PredictError, Row
from nutbias.predictbench import LOAD, header_place

BUILD = predict.BUILD / "sigma"
RUNS = BUILD / "runs"
BENCH = "predict_sigma"
NAMES = ("symmetric_if3", "symmetric_if10", "symmetric_if30")
PLACE = predict.SIGMA_PLACE
FIGURE = predict.SIGMA_FIGURE
SAMPLES = 200
JOBS = 2
GENERATOR = "python -m nutbias.montecarlo check"


class SampleError(PredictError):
    """A sample that is missing, stale, run elsewhere or unreadable; the run fails with it."""


# Build and predict

def build(folder=BUILD):
    """{name: (design file, netlist)} of the three cells, sized and drawn as the prediction check does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = {point.name: point for point in predict.points() if point.name in NAMES}
    missing = [name for name in NAMES if name not in chosen]
    if missing:
        raise PredictError(f"the prediction check has no point {', '.join(missing)}")
    cells = {}
    for name in NAMES:
        design_path = predict.size_point(chosen[name], folder)
        cells[name] = design_path, predict.draw(design_path, folder)
    return cells


def level_table():
    try:
        return params.read(predict.PARAMS, CORNER, TEMP, levels=predict.LEVEL_TABLE, shares=predict.SHARE_TABLE)
    except params.ParameterError as error:
        raise PredictError(f"{CORNER}, {TEMP:g} C: {error}") from None


def prediction(design_path, table):
    """nutbias.mismatch's result for one design at tt and -40 C, or the reason that the loop gives none."""
    design = designs.load(design_path)
    try:
        return mismatch.analyse(design, table, TEMP)
    except loop.LoopError as error:
        return f"no prediction: {error}"
    except (mismatch.MismatchError, params.ParameterError) as error:
        raise PredictError(f"{design_path}: {error}") from None


# Samples

def sample_stem(index):
    return f"{CORNER}_temp_{TEMP:.1f}_vdd_{SUPPLY:g}_sample_{index}"


def check_header(text, index, source):
    """Fails unless a sample's header sets tt, -40 C, the kit's mismatch switch and the seed index."""
    try:
        corner, temp = header_place(text, source)
    except BenchError as error:
        raise SampleError(str(error)) from None
    if corner != CORNER or abs(temp - TEMP) > 1e-9:
        raise SampleError(f"{source} sets {corner}, {temp:g} C, not {CORNER}, {TEMP:g} C")
    switches = re.findall(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", text)
    if switches != ["1"]:
        raise SampleError(f"{source}: mismatch switch lines {switches or 'none'}, where one MC_MM_SWITCH=1 is wanted")
    seeds = re.findall(r"(?mi)^\.option\s+seed\s*=\s*(\S+)\s*$", text)
    if seeds != [str(index)]:
        raise SampleError(f"{source}: seed lines {seeds or 'none'}, where one seed={index} is wanted")


def read_sample(folder, index, names, started):
    """{name: current in nA} of sample index, whose files must be newer than started."""
    texts = {}
    for file in ("header.spice", "command.log"):
        path = Path(folder) / file
        try:
            if path.stat().st_mtime < started:
                raise SampleError(f"{path} is older than this run")
            texts[file] = path.read_text()
        except OSError as error:
            raise SampleError(f"{path}: {error.strerror or error}") from None
    check_header(texts["header.spice"], index, Path(folder) / "header.spice")
    try:
        figures = parse_figures(texts["command.log"], figure_names(names))
    except BenchError as error:
        raise SampleError(f"{Path(folder) / 'command.log'}: {error}") from None
    if abs(figures["temp"] - TEMP) > 1e-6:
        raise SampleError(f"{folder} ran at {figures['temp']:g} C, not {TEMP:g} C")
    currents = {name: figures[f"{name}__iout"] for name in names}
    for name, current in currents.items():
        if not current > 0:
            raise SampleError(f"{folder}: {name} gives {current:g} nA")
    return currents


def collect(folder, names, started, samples=SAMPLES):
    """{name: [current of each sample]} of the run folder, which must hold exactly samples 1 to samples."""
    folder = Path(folder)
    try:
        found = {path.name for path in folder.iterdir()}
    except OSError as error:
        raise SampleError(f"{folder}: {error.strerror or error}") from None
    expected = [sample_stem(index) for index in range(1, samples + 1)]
    missing = [name for name in expected if name not in found]
    extra = sorted(found - set(expected))
    if missing or extra:
        raise SampleError(f"{folder}: {len(missing)} of samples 1 to {samples} missing ({', '.join(missing[:3])}"
                          f"{' ...' if len(missing) > 3 else ''}), {len(extra)} other entries "
                          f"({', '.join(extra[:3])}{' ...' if len(extra) > 3 else ''})")
    currents = {name: [] for name in names}
    for index, stem in enumerate(expected, 1):
        for name, current in read_sample(folder / stem, index, names, started).items():
            currents[name].append(current)
    return currents


def statistic(values):
    """(mean, sigma over the mean) with n - 1, as signoff prints it."""
    if len(values) < 2:
        raise PredictError(f"{len(values)} values for a sigma")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise PredictError(f"a mean of {mean:g} leaves sigma/mean undecided")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma / mean


# Run, rows and table

def sim_command(jobs=JOBS, samples=SAMPLES):
    return ["signoff", "sim", "-j", str(jobs), "--out", str(RUNS), predict.CONFIG, BENCH, "--schematic",
            "--corner", CORNER, "--at", f"temp={TEMP:g}", "--at", f"vdd={SUPPLY:g}", "--samples", str(samples)]


def simulate(command):
    """Runs signoff sim; returns its start time."""
    try:
        return call(command)
    except BenchError as error:
        raise PredictError(str(error)) from None


def rows_of(predictions, simulated):
    """A sigma row of each cell; a cell without a prediction gives None, a miss."""
    rows = []
    for name, result in predictions.items():
        predicted = result.total if isinstance(result, mismatch.Mismatch) else None
        rows.append(Row(name, PLACE, FIGURE, predicted, simulated[name][1]))
    return rows


def table(rows, predictions, simulated, command, generator=GENERATOR, samples=SAMPLES):
    sized = predict.PLACES[predict.SIZED_AT]
    lines = [f"# Generated by {generator}, which ran {command}; do not edit.",
             f"# The symmetric cells of the prediction check, sized as there at {sized[0]}, {sized[1]:g} C for a core "
             f"current of 5 nA. Predicted by nutbias.mismatch at {CORNER}, {TEMP:g} C from {predict.PARAMS} read "
             f"with {predict.LEVEL_TABLE} and "
             f"{predict.SHARE_TABLE}. Simulated: sigma (n - 1) over the mean of {samples} samples, signoff's seeds "
             f"1 to {samples}, on the schematic at {SUPPLY:g} V with the output at {LOAD:g} V. A miss is more than "
             f"{predict.LIMIT:.0%} from simulation.",
             f"{'status':6} {'cell':16} {'predicted':>9} {'simulated':>9} {'error':>8} {'loop_nA':>8} {'mean_nA':>8} "
             f"{'samples':>7}  largest terms (sigma of ln I)"]
    for row in rows:
        result = predictions[row.cell]
        mean = simulated[row.cell][0]
        if isinstance(result, mismatch.Mismatch):
            terms = ", ".join(f"{term.device} {term.contribution:.4f}" for term in result.largest(3))
            loop_current = f"{result.output * 1e9:8.3f}"
        else:
            terms, loop_current = result, "none"
        error = "none" if row.predicted is None else f"{100 * row.error:+.1f}%"
        predicted = "none" if row.predicted is None else f"{row.predicted:.4f}"
        lines.append(f"{'MISS' if row.miss else 'ok':6} {row.cell:16} {predicted:>9} {row.simulated:9.4f} {error:>8} "
                     f"{loop_current:>8} {mean:8.3f} {samples:7d}  {terms}")
    return lines


def check(jobs=JOBS, out=None, generator=GENERATOR):
    listed = predict.listed_rows()
    cells = build()
    table_at = level_table()
    predictions = {name: prediction(design_path, table_at) for name, (design_path, _) in cells.items()}
    for name, result in predictions.items():
        shown = f"{result.total:.4f}" if isinstance(result, mismatch.Mismatch) else result
        print(f"sized {name}: predicted sigma/mean {shown}", flush=True)
    write_table(CELLS, [f"# Generated by python -m nutbias.montecarlo check; cells of the {BENCH} bench"]
                + [f"{name} {spice}" for name, (_, spice) in cells.items()])

    command = sim_command(jobs)
    started = simulate(command)
    currents = collect(RUNS / "spec" / BENCH, list(NAMES), started)
    simulated = {name: statistic(values) for name, values in currents.items()}

    rows = rows_of(predictions, simulated)
    lines = table(rows, predictions, simulated, shlex.join(command), generator)
    failures = predict.judge(rows, listed, (PLACE,))
    misses = [row for row in rows if row.miss]
    summary = (f"predict-sigma: {'FAIL' if failures else 'PASS'} ({len(rows)} cells, {len(misses)} misses, "
               f"{sum(row.key in listed for row in misses)} of them listed)")
    return predict.close(lines, failures, summary, BUILD / "table.txt", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--jobs", type=int, choices=(1, 2, 3), default=JOBS,
                          help=f"signoff sim's cores (default {JOBS})")
    checking.add_argument("--out")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    try:
        return check(args.jobs, args.out, f"python -m nutbias.montecarlo {shlex.join(words)}")
    except (PredictError, BenchError, OSError) as error:
        print(f"predict-sigma: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
