"""Spread of the symmetric cells' output over every corner and temperature, predicted by the running-point
model, with one cell simulated at sf and fs, -40 C ("Predictions of the tool against ngspice", section
Spread over corners).

    python -m nutbias.spread [--out FILE]
"""

from __future__ import annotations

import argparse
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nutbias import design as designs, loop, params, predict, supply
from nutbias.bench import PROCESSES, TEMPS, BenchError, call, greatest, least, parse_figures, read_logs, write_table
from nutbias.predict import PredictError
from nutbias.predictbench import LOAD, SPREAD_CELLS, SPREAD_PLACES, SWEEP_FILE

BUILD = Path("build/spread")
RUNS = BUILD / "runs"
BENCH = "predict_spread"
NAMES = ("symmetric_if3", "symmetric_if10", "symmetric_if30")
SIMULATED = "symmetric_if30"
NOMINAL = "tt27"
VDD = predict.VDD
LOW_VDD = 2.2
JOBS = 2
GENERATOR = "python -m nutbias.spread"

# The op at 3.3 V and the sweep's point at 3.3 V are the same solution, so they must agree to the
# solver's tolerance; more apart means the sweep file is not of this run
SWEEP_AGREEMENT = 1e-3


class SpreadError(PredictError):
    """A point without a prediction or a simulation that can't be read; the run fails with it."""


def place_name(corner, temp):
    return f"{corner}{temp:g}"


PLACES = {place_name(corner, temp): (corner, float(temp)) for corner in PROCESSES for temp in TEMPS}


# Sizing and predictions

def chosen_points(names=NAMES):
    found = {point.name: point for point in predict.points()}
    missing = [name for name in names if name not in found]
    if missing:
        raise SpreadError(f"the prediction check has no point {', '.join(missing)}")
    return [found[name] for name in names]


def inputs_at(place):
    corner, temp = PLACES[place]
    try:
        table, drains, stacks = supply.place_tables(corner, temp, predict.PARAMS, predict.LEVEL_TABLE,
                                                    predict.SHARE_TABLE)
    except (params.ParameterError, supply.SupplyError) as error:
        raise SpreadError(f"{place}: {error}") from None
    return predict.Inputs(place, corner, temp, table, drains, stacks)


def wanted_supplies(name, place):
    if name == SIMULATED and place in SPREAD_PLACES:
        return (VDD, LOW_VDD)
    return (VDD,)


def predicted_at(place, design_paths):
    """{(name, place, vdd): output in nA, or the reason that there is none} at one place."""
    found = {}
    try:
        inputs = inputs_at(place)
    except SpreadError as error:
        for name in design_paths:
            for vdd in wanted_supplies(name, place):
                found[name, place, vdd] = f"no tables: {error}"
        return found
    for name, design_path in design_paths.items():
        design = designs.load(design_path)
        for vdd in wanted_supplies(name, place):
            try:
                output, _ = supply.output_at(design, inputs.table, inputs.temp, inputs.drains, inputs.stacks, vdd)
                found[name, place, vdd] = output * 1e9
            except (loop.LoopError, supply.SupplyError, params.ParameterError) as error:
                found[name, place, vdd] = f"no prediction: {error}"
    return found


def predict_all(design_paths, places=tuple(PLACES)):
    """predicted_at of every place, one worker process for each place up to the cores allowed."""
    found = {}
    with ProcessPoolExecutor(max_workers=min(len(places), predict.workers())) as pool:
        for result in pool.map(predicted_at, places, [design_paths] * len(places)):
            found.update(result)
    return found


# Lowest and highest

def extremes(outputs, nominal=NOMINAL):
    """(lowest ratio, its place, highest ratio, its place) of {place: output} against the output at
    nominal; the first of equals. Every place must hold a prediction."""
    missing = [place for place, value in outputs.items() if isinstance(value, str) or value is None]
    if missing:
        raise SpreadError(f"no prediction at {', '.join(missing)}")
    if nominal not in outputs:
        raise SpreadError(f"no output at {nominal} to hold the others against")
    if not outputs[nominal] > 0:
        raise SpreadError(f"the output at {nominal} is {outputs[nominal]:g}")
    rows = list(outputs.items())
    low = least(rows, lambda row: row[1])
    high = greatest(rows, lambda row: row[1])
    return low[1] / outputs[nominal], low[0], high[1] / outputs[nominal], high[0]


# Simulation

def sim_command(jobs=JOBS):
    temps = {temp for _, temp in SPREAD_PLACES.values()}
    if len(temps) != 1:
        raise SpreadError(f"the places {', '.join(SPREAD_PLACES)} are not at one temperature")
    temp = temps.pop()
    corners = ",".join(corner for corner, _ in SPREAD_PLACES.values())
    return ["signoff", "sim", "-j", str(jobs), "--out", str(RUNS), predict.CONFIG, BENCH, "--schematic",
            "--corner", corners, "--at", f"temp={temp:g}", "--at", f"vdd={VDD:g}"]


def simulated(log_text, folder, place, name=SIMULATED):
    """{vdd: output in nA} of the run of place: 3.3 V from the op, 2.2 V from the sweep file."""
    folder = Path(folder)
    try:
        corner, temp = predict.check_header(folder, place, SPREAD_PLACES)
    except PredictError as error:
        raise SpreadError(str(error)) from None
    try:
        printed = parse_figures(log_text, predict.expected_figures([(name, "full")]))
    except BenchError as error:
        raise SpreadError(f"the {BENCH} bench's output at {place}: {error}") from None
    if abs(printed[f"{name}__temp"] - temp) > 1e-6:
        raise SpreadError(f"{name} at {place} ran at {printed[f'{name}__temp']:g} C, not {temp:g} C")

    try:
        supplies, currents = predict.read_sweep(folder / name / SWEEP_FILE)
        found = {VDD: printed[f"{name}__iout"], LOW_VDD: predict.at(supplies, currents, LOW_VDD) * 1e9}
        swept = predict.at(supplies, currents, VDD) * 1e9
    except PredictError as error:
        raise SpreadError(f"{name} at {place}: {error}") from None
    for vdd, value in found.items():
        if not value > 0:
            raise SpreadError(f"{name} at {place} gives {value:g} nA at {vdd:g} V")
    if abs(swept / found[VDD] - 1) > SWEEP_AGREEMENT:
        raise SpreadError(f"{folder / name / SWEEP_FILE}: {swept:.6g} nA at {VDD:g} V against {found[VDD]:.6g} nA "
                          "from the op")
    return found


def simulate(command):
    """Runs the bench; returns {place: {vdd: output in nA}}."""
    try:
        started = call(command)
        wanted = [(corner, temp, VDD) for corner, temp in SPREAD_PLACES.values()]
        folder = RUNS / "spec" / BENCH
        logs = read_logs(folder, wanted, started)
    except BenchError as error:
        raise SpreadError(str(error)) from None
    return {place: simulated(logs[corner, temp, VDD], predict.run_folder(folder, corner, temp), place)
            for place, (corner, temp) in SPREAD_PLACES.items()}


# Table

def shown(value, width):
    return f"{'none':>{width}}" if isinstance(value, str) else f"{value:{width}.4g}"


def table(predictions, simulations, command, generator=GENERATOR, names=NAMES, places=tuple(PLACES)):
    """The lines of the table and the failures: every point without a prediction, and every simulated
    point whose prediction is missing."""
    sized = predict.PLACES[predict.SIZED_AT]
    request = predict.request()
    lines = [f"# Generated by {generator}, which ran {command}; do not edit.",
             f"# The symmetric cells of the prediction check, sized as there at {sized[0]}, {sized[1]:g} C for an "
             f"output of {request:g} nA. Output in nA at {VDD:g} V with the load at {LOAD:g} V, predicted by the "
             f"running-point model from the rows of {predict.PARAMS}, {predict.LEVEL_TABLE}, {predict.SHARE_TABLE}, "
             f"{supply.DRAIN} and {supply.STACK} at each place; lowest and highest against {NOMINAL}.",
             f"{'cell':16} {'landing':>8}" + "".join(f" {place:>7}" for place in places)
             + f" {'low/' + NOMINAL:>9} {'at':6} {'high/' + NOMINAL:>9} {'at':6}"]
    failures = []
    for name in names:
        outputs = {place: predictions[name, place, VDD] for place in places}
        failures += [f"{name} at {place}: {value}" for place, value in outputs.items() if isinstance(value, str)]
        nominal = outputs.get(NOMINAL)
        landed = "none" if isinstance(nominal, str) else f"{100 * (nominal / request - 1):+.2f}%"
        try:
            low, low_at, high, high_at = extremes(outputs)
            ratios = f" {low:9.3f} {low_at:6} {high:9.3f} {high_at:6}"
        except SpreadError:
            ratios = f" {'none':>9} {'':6} {'none':>9} {'':6}"
        lines.append(f"{name:16} {landed:>8}" + "".join(f" {shown(value, 7)}" for value in outputs.values()) + ratios)

    lines += ["", f"{SIMULATED} through signoff sim, nA: {VDD:g} V from the op, {LOW_VDD:g} V from the supply sweep",
              f"{'place':6} {'vdd_V':>5} {'predicted':>9} {'simulated':>9} {'error':>7}"]
    for place, found in simulations.items():
        for vdd, value in found.items():
            prediction = predictions.get((SIMULATED, place, vdd), "not predicted")
            if isinstance(prediction, str):
                failures.append(f"{SIMULATED} at {place}, {vdd:g} V: simulated {value:.4g} nA, {prediction}")
                error = "none"
            else:
                error = f"{100 * predict.relative_error(prediction, value):+.1f}%"
            lines.append(f"{place:6} {vdd:5g} {shown(prediction, 9)} {value:9.4g} {error:>7}")
    return lines, failures


def summary(failures, names=NAMES, places=tuple(PLACES)):
    return (f"predict-spread: {'FAIL' if failures else 'PASS'} ({len(names)} cells at {len(places)} places, "
            f"{SIMULATED} simulated at {', '.join(SPREAD_PLACES)}, {len(failures)} failures)")


# The run

def run(out=None, generator=GENERATOR):
    times = {}
    started = time.monotonic()
    sized = predict.size_points(chosen_points(), BUILD)
    design_paths = {path.stem: path for path, _ in sized}
    spice = predict.draw(design_paths[SIMULATED], BUILD)
    write_table(SPREAD_CELLS, [f"# Generated by {generator}; the cell of the {BENCH} bench and its places",
                               f"{SIMULATED} full {spice} {','.join(SPREAD_PLACES)}"])
    times["sizing"] = time.monotonic() - started

    started = time.monotonic()
    predictions = predict_all(design_paths)
    times["predictions"] = time.monotonic() - started
    for name in NAMES:
        print(f"predicted {name}: " + ", ".join(f"{place} {shown(predictions[name, place, VDD], 1).strip()}"
                                                for place in PLACES), flush=True)

    started = time.monotonic()
    command = sim_command()
    simulations = simulate(command)
    times["simulation"] = time.monotonic() - started

    lines, failures = table(predictions, simulations, shlex.join(command), generator)
    status = predict.close(lines, failures, summary(failures), BUILD / "table.txt", out)
    print("wall time: " + ", ".join(f"{step} {seconds:.1f} s" for step, seconds in times.items()), flush=True)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="a copy of the table (build/spread/table.txt)")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    try:
        return run(args.out, shlex.join([*GENERATOR.split(), *words]))
    except (PredictError, BenchError, supply.SupplyError, OSError) as error:
        print(f"predict-spread: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
