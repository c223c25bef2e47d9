"""Prediction check: the tool's sized cells against ngspice at four places (doc/predictions.rst).

    python -m nutbias.predict check [--places P,...] [--out FILE]   builds, simulates through signoff sim
                                                                    and judges
    python -m nutbias.predict build [--places P,...]                sizes, netlists and predicts only

The places are tt27, ss-40, sf-40 and ff85 (all unless --places names some).
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nutbias import budget, design as designs, loop, netlist, params, scm, schematic, size, supply
from nutbias.bench import BenchError, parse_figures, write_table
from nutbias.bench import read_logs
from nutbias.predictbench import CELLS, OFFSET, PLACES, SWEEP_FILE, header_place, place_of
from nutbias.supply import LINE_POINTS, SLOPE_POINTS

BUILD = Path("build/predict")
PARAMS = Path("data/g5v0d10v5.csv")
LEVEL_TABLE = Path("data/g5v0d10v5_levels.csv")
SHARE_TABLE = Path("data/g5v0d10v5_stack_current.csv")
TEMPLATE = Path("design/sbcs_symmetric.toml")
PENDING = Path("signoff/pending")
SIZED_AT = "tt27"                # every cell is sized once, at this place
CURRENT = "5n"
CONFIG = "signoff/nutbias.toml"
BENCH = "predict"
VDD = 3.3
RUNS = BUILD / "runs"             # one signoff sim folder for each temperature
SIM_LIMIT = 3600

LIMIT = 0.25                     # relative error past which a point is a miss
OFFSET_STEP = 1e-4               # V, threshold step of MN3 for the loop's sensitivity

# The sized points. The symmetric cell takes alpha = 3 and i_f7 = 1 at every level. At i_f1 = 3 the
# sizer refuses alpha = 4 with i_f7 = 1 or MN7 as one segment (MN8 between table rows), and alpha = 5
# with MN7 as one segment sizes a cell whose loop has no running point.
SIMPLE_K = (2, 4, 8)
LEVELS = (3, 10, 30)
SYMMETRIC_ALPHA = 3.0
FORWARD_7 = 1.0
MIRRORS = ("MP1", "MP2", "MP3", "MP4")

# The cells that run at every place; the others, the drawn cell and the mirror cases run at tt27 only
EVERY_PLACE = ("simple_k2_if10", "simple_k4_if30", "simple_k8_if3", "symmetric_if3", "symmetric_if10",
               "symmetric_if30")

# Knee definition
KNEE_BAND = 0.10
FIT_RANGE = (2.2, 3.6)

FIGURES = {"current": "nA", "vddmin": "V", "sens13": "%/mV", "sensloop": "%/mV", "line": "%/V", "slope": "%/V",
           "landing": "nA"}
GAIN = 2
# The landing is the predicted output at the sizing place against the request, not against simulation
LIMITS = {"landing": 0.02}

# The mismatch figure of python -m nutbias.montecarlo, at its own place, which this check never runs
SIGMA_PLACE, SIGMA_FIGURE = "tt-40", "sigma"


class PredictError(RuntimeError):
    """A check that can't run or can't decide; never a pass."""


@dataclass(frozen=True)
class Point:
    name: str
    topology: str
    arguments: tuple[str, ...]
    places: tuple[str, ...] = (SIZED_AT,)


@dataclass(frozen=True)
class Inputs:
    """What the predictions at one place read."""
    place: str
    corner: str
    temp: float
    table: params.Table
    drains: dict
    stacks: dict


@dataclass(frozen=True)
class Row:
    cell: str
    place: str
    figure: str
    predicted: float | None      # None where the loop has no running point
    simulated: float | None      # None where the simulation leaves the figure undecided

    @property
    def key(self):
        return f"predict:{self.cell}@{self.place}:{self.figure}"

    @property
    def error(self):
        if self.predicted is None or self.simulated is None:
            return math.inf
        return relative_error(self.predicted, self.simulated)

    @property
    def miss(self):
        return abs(self.error) > LIMITS.get(self.figure, LIMIT)

    @property
    def shown(self):
        return "none" if self.predicted is None else f"{self.predicted:.4g}"

    @property
    def measured(self):
        return "none" if self.simulated is None else f"{self.simulated:.4g}"

    @property
    def percent(self):
        if self.simulated is None:
            return "no simulated figure"
        return "no prediction" if self.predicted is None else f"{100 * self.error:+.1f} %"


def points():
    found = []
    for k in SIMPLE_K:
        for level in LEVELS:
            found.append((f"simple_k{k}_if{level}", "simple",
                          ("--topology", "simple", "--k", str(k), "--if1", str(level))))
    for level in LEVELS:
        found.append((f"symmetric_if{level}", "symmetric",
                      ("--topology", "symmetric", "--alpha", f"{SYMMETRIC_ALPHA:g}", "--if1", str(level),
                       "--if7", f"{FORWARD_7:g}")))
    return [Point(name, topology, arguments, tuple(PLACES) if name in EVERY_PLACE else (SIZED_AT,))
            for name, topology, arguments in found]


def chosen_places(text=None):
    """The places named in text (P,P,...), in the check's order; all of them for None."""
    if text is None:
        return tuple(PLACES)
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in PLACES]
    if unknown or not names or len(set(names)) != len(names):
        raise PredictError(f"places {text!r} are not distinct names of {', '.join(PLACES)}")
    return tuple(place for place in PLACES if place in names)


# Errors and misses

def relative_error(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise PredictError(f"predicted {predicted!r} or simulated {simulated!r} is not finite")
    if simulated == 0:
        raise PredictError("a simulated value of zero leaves the error undecided")
    return predicted / simulated - 1.0


def is_miss(predicted, simulated, limit=LIMIT):
    return abs(relative_error(predicted, simulated)) > limit


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise PredictError("no values for a median")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def worst(rows):
    """The row of largest |error|; the first of equals."""
    if not rows:
        raise PredictError("no rows for a worst pick")
    best = rows[0]
    for row in rows[1:]:
        if abs(row.error) > abs(best.error):
            best = row
    return best


def parse_key(key):
    """(cell, place, figure) of a key predict:CELL@PLACE:FIGURE."""
    match = re.fullmatch(r"predict:(\w+)@([\w-]+):(\w+)", key)
    if not match or not (match[2] in PLACES and match[3] in FIGURES
                         or (match[2], match[3]) == (SIGMA_PLACE, SIGMA_FIGURE)):
        raise PredictError(f"{key} is not predict:CELL@PLACE:FIGURE with a place of {', '.join(PLACES)} "
                           f"and a figure of {', '.join(FIGURES)}, or {SIGMA_PLACE} and {SIGMA_FIGURE}")
    return match[1], match[2], match[3]


def listed_rows(path=PENDING):
    """{key: reason} of the predict:CELL@PLACE:FIGURE rows of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror or error}") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if fields and fields[0].startswith("predict:"):
            try:
                parse_key(fields[0])
            except PredictError as error:
                raise PredictError(f"{path}: line {number}: {error}") from None
            if fields[0] in rows:
                raise PredictError(f"{path}: line {number}: {fields[0]} stands twice")
            rows[fields[0]] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def judge(rows, listed, places=tuple(PLACES)):
    """The failures at the places that ran: an unlisted miss, and a listed row that does not miss or
    is not in the table. Listed rows of other places are left for their run."""
    failures = []
    keys = {row.key for row in rows}
    listed = {key: reason for key, reason in listed.items() if parse_key(key)[1] in places}
    for row in rows:
        if row.miss and row.key not in listed:
            failures.append(f"unlisted miss {row.key}: predicted {row.shown}, simulated "
                            f"{row.measured} ({row.percent})")
        if not row.miss and row.key in listed:
            failures.append(f"{row.key} is listed in {PENDING} but no longer misses "
                            f"({100 * row.error:+.1f} %); remove the row")
    for key in sorted(set(listed) - keys):
        failures.append(f"{key} is listed in {PENDING} but is not a point of the check")
    return failures


def table(rows, places, runs):
    """The rows of each place, misses first, and the count, misses, median and worst error of each
    figure at each place."""
    order = list(PLACES)
    ordered = sorted(rows, key=lambda row: (order.index(row.place), not row.miss, row.cell,
                                            list(FIGURES).index(row.figure)))
    shown_places = "; ".join(f"{place} = {PLACES[place][0]}, {PLACES[place][1]:g} C" for place in places)
    lines = [f"# Generated by python -m nutbias.predict check --places {','.join(places)}, which ran "
             f"{'; '.join(runs)}; do not edit.",
             f"# Places {shown_places}. Every cell is sized at {PLACES[SIZED_AT][0]}, {PLACES[SIZED_AT][1]:g} C "
             f"for a core current of 5 nA, and predicted at each place with every device read at its level from "
             f"{LEVEL_TABLE} (source rows for the core's nfets, gate rows for the mirrors), the stack current shares "
             f"of {SHARE_TABLE} and the drain terms of {supply.DRAIN} and {supply.STACK}. A miss is more than "
             f"{LIMIT:.0%} from simulation.",
             f"{'status':6} {'place':6} {'cell':24} {'figure':9} {'predicted':>11} {'simulated':>11} {'unit':5} "
             f"{'error':>8}"]
    for row in ordered:
        predicted = "none" if row.predicted is None else f"{row.predicted:.5g}"
        error = "none" if math.isinf(row.error) else f"{100 * row.error:+.1f}%"
        measured = "none" if row.simulated is None else f"{row.simulated:.5g}"
        lines.append(f"{'MISS' if row.miss else 'ok':6} {row.place:6} {row.cell:24} {row.figure:9} {predicted:>11} "
                     f"{measured:>11} {FIGURES[row.figure]:5} {error:>8}")
    lines.append("")
    lines.append(f"{'place':6} {'figure':9} {'points':>6} {'misses':>6} {'median |error|':>14} {'worst':>8}  worst at")
    for place in places:
        for figure in FIGURES:
            chosen = [row for row in rows if row.place == place and row.figure == figure]
            if not chosen:
                continue
            worst_row = worst(chosen)
            lines.append(f"{place:6} {figure:9} {len(chosen):6d} {sum(row.miss for row in chosen):6d} "
                         f"{100 * median([abs(row.error) for row in chosen]):13.1f}% "
                         f"{100 * worst_row.error:+7.1f}%  {worst_row.cell}")
    return lines


# Simulated figures

def read_sweep(path):
    """(supplies, currents in A) of a wrdata file, sorted by supply."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror or error}") from None
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PredictError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise PredictError(f"{path}: line {number} is not a supply and a current: {line.strip()!r}")
        pairs.append(values)
    if len(pairs) < 10:
        raise PredictError(f"{path}: {len(pairs)} sweep points")
    pairs.sort()
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def at(supplies, currents, wanted):
    for volts, current in zip(supplies, currents):
        if abs(volts - wanted) < 1e-6:
            return current
    raise PredictError(f"the sweep holds no point at {wanted:g} V")


def line_fit(supplies, currents, span=FIT_RANGE):
    chosen = [(v, i) for v, i in zip(supplies, currents) if span[0] - 1e-9 <= v <= span[1] + 1e-9]
    if len(chosen) < 3:
        raise PredictError(f"the sweep holds {len(chosen)} points from {span[0]:g} to {span[1]:g} V")
    count = len(chosen)
    mean_v = sum(v for v, _ in chosen) / count
    mean_i = sum(i for _, i in chosen) / count
    spread = sum((v - mean_v) ** 2 for v, _ in chosen)
    slope = sum((v - mean_v) * (i - mean_i) for v, i in chosen) / spread
    return slope, mean_i - slope * mean_v


def knee(supplies, currents, band=KNEE_BAND, span=FIT_RANGE):
    """The lowest supply from which every point up to span[1] is within band of the straight line
    fitted between span[0] and span[1]."""
    slope, offset = line_fit(supplies, currents, span)

    def inside(v, i):
        line = slope * v + offset
        return line > 0 and abs(i - line) <= band * line

    for v, i in zip(supplies, currents):
        if span[0] - 1e-9 <= v <= span[1] + 1e-9 and not inside(v, i):
            raise PredictError(f"knee search failed: at {v:.3g} V the current {i * 1e9:.4g} nA is more than "
                               f"{band:.0%} off its own line inside {span[0]:g} to {span[1]:g} V")
    lowest = None
    for v, i in sorted(zip(supplies, currents), reverse=True):
        if v > span[1] + 1e-9:
            continue
        if not inside(v, i):
            break
        lowest = v
    if lowest is None or lowest <= supplies[0] + 1e-9:
        raise PredictError(f"knee search failed: the current stays within {band:.0%} of its line down to the "
                           f"sweep's lowest supply, {supplies[0]:g} V, so the knee lies below the sweep")
    return lowest


def line_regulation(supplies, currents):
    low, mid, high = (at(supplies, currents, v) for v in LINE_POINTS)
    return 100 * abs(high - low) / (1.4 * mid)


def slope_2v2(supplies, currents):
    low, mid, high = (at(supplies, currents, v) for v in SLOPE_POINTS)
    return 100 * abs(high - low) / ((SLOPE_POINTS[2] - SLOPE_POINTS[0]) * mid)


def offset_sensitivity(current, current_offset, offset=OFFSET):
    """d ln I / dVX in %/mV. The source lifts MN3's source above X, so X, the SCM's voltage, falls by
    the offset."""
    if not (current > 0 and current_offset > 0):
        raise PredictError(f"currents {current!r} and {current_offset!r} nA must be positive")
    return -0.1 * math.log(current_offset / current) / offset


# Predictions

def place_inputs(place):
    """Everything that the predictions at place read: the parameter rows and the drain rows of its
    corner and temperature."""
    corner, temp = PLACES[place]
    try:
        table, drains, stacks = supply.place_tables(corner, temp, PARAMS, LEVEL_TABLE, SHARE_TABLE)
    except (params.ParameterError, supply.SupplyError) as error:
        raise PredictError(f"{place}: {error}") from None
    return Inputs(place, corner, temp, table, drains, stacks)


def places_inputs(places):
    """place_inputs of each place, by place, with each table file parsed once for all of them."""
    try:
        found = supply.places_tables({place: PLACES[place] for place in places}, PARAMS, LEVEL_TABLE, SHARE_TABLE)
    except (params.ParameterError, supply.SupplyError) as error:
        raise PredictError(str(error)) from None
    return {place: Inputs(place, *PLACES[place], *tables) for place, tables in found.items()}


def predict(design_path, inputs, full=True):
    """The predicted figures of one design file at the place of inputs."""
    design = designs.load(design_path)
    table, temp = inputs.table, inputs.temp

    plain = []

    # The loop without drain offsets is the same at every supply, so it is solved once
    def output(vdd, offsets=None):
        if not plain:
            plain.append(loop.solve(design, table, temp))
        return supply.output_at(design, table, temp, inputs.drains, inputs.stacks, vdd, offsets=offsets,
                                first=plain[0])

    try:
        current, solution = output(VDD)
    except loop.LoopError as error:
        return {"error": f"no prediction: {error}"}
    except supply.SupplyError as error:
        raise PredictError(f"{design_path} at {inputs.place}: {error}") from None
    figures = {"current": current * 1e9}
    if not full:
        return figures
    figures["vddmin"] = budget.vdd_min(solution)[0]
    factor = solution.factors["MN1"]
    forward, reverse = solution.forward["MN1"], solution.reverse["MN1"]
    figures["sens13"] = 0.1 * scm.sensitivity(forward, forward / reverse, solution.phit) / factor
    figures["if1"] = forward
    figures["alpha"] = forward / reverse
    figures["k"] = factor

    # A loop that has its running point at 3.3 V can still lose it at another supply or with MN3 stepped,
    # so those figures fail alone
    def step():
        # A 1 mV source at MN3's source is a threshold shift of n3 mV in the loop, whose offsets move VP
        # by dVT/n; the drain offsets at 3.3 V are held while MN3's own is stepped
        mn3 = solution.cell.devices["MN3"].name
        up, down = (output(VDD, {mn3: sign * OFFSET_STEP})[0] for sign in (1.0, -1.0))
        return {"sensloop": -0.1 * solution.slopes["MN3"] * math.log(up / down) / (2 * OFFSET_STEP)}

    def supplies():
        line, slope = supply.supply_figures(lambda vdd: current if vdd == VDD else output(vdd)[0])
        return {"line": line, "slope": slope}

    parts = [(("sensloop",), step)]
    if solution.topology == "symmetric":
        parts.append((("line", "slope"), supplies))
    for names, part in parts:
        try:
            figures.update(part())
        except loop.LoopError as error:
            for name in names:
                figures.setdefault("errors", {})[name] = f"no prediction: {error}"
        except supply.SupplyError as error:
            raise PredictError(f"{design_path} at {inputs.place}: {error}") from None
    return figures


def mirror_copy(template_text, role):
    """The design text with device role doubled (twice its parallel units) and the cell renamed."""
    name = f"sbcs_symmetric_{role.lower()}x2"
    blocks = re.split(r"(?m)^(?=\[\[device\]\])", template_text)
    hits = [index for index, block in enumerate(blocks) if re.search(rf'(?m)^name = "{role}"$', block)]
    if len(hits) != 1:
        raise PredictError(f"{TEMPLATE}: expected one device {role}, found {len(hits)}")
    block = blocks[hits[0]]
    units = re.search(r"(?m)^units = (\d+)$", block)
    if not units:
        raise PredictError(f"{TEMPLATE}: {role} has no units line")
    blocks[hits[0]] = block[:units.start()] + f"units = {2 * int(units[1])}" + block[units.end():]
    text = "".join(blocks)
    text, count = re.subn(r'(?m)^name = "sbcs_symmetric"$', f'name = "{name}"', text)
    if count != 1:
        raise PredictError(f"{TEMPLATE}: no [cell] name sbcs_symmetric")
    return name, f"# {role} doubled by python -m nutbias.predict from {TEMPLATE}\n" + text


def size_point(point, folder):
    path = folder / f"{point.name}.toml"
    corner, temp = PLACES[SIZED_AT]
    argv = ["size", *point.arguments, "--current", CURRENT, "--gain", str(GAIN), "--params", str(PARAMS),
            "--levels", str(LEVEL_TABLE), "--shares", str(SHARE_TABLE), "--corner", corner,
            "--temp", f"{temp:g}", "--name", point.name, "--out", str(path), "--force"]
    parser = argparse.ArgumentParser(prog="nutbias")
    size.add_arguments(parser)
    args = parser.parse_args(argv[1:])
    try:
        size.run(args, argv)
    except (size.SizingError, params.ParameterError, designs.DesignError) as error:
        raise PredictError(f"{point.name}: the tool can't size this point "
                           f"(nutbias {shlex.join(argv)}): {error}") from None
    return path


def draw(design_path, folder):
    try:
        sheet = [path for path in schematic.write(design_path, folder / "xschem") if path.suffix == ".sch"][0]
        out = folder / f"{sheet.stem}.spice"
        netlist.build(sheet, out, design_path)
    except (netlist.NetlistError, designs.DesignError) as error:
        raise PredictError(f"{design_path}: no netlist: {error}") from None
    return out


def workers():
    """The cores that this process may run on."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def _sized(point, folder, places):
    """A point sized and predicted at places, in a worker process of its own."""
    design_path = size_point(point, folder)
    return design_path, {place: predict(design_path, place_inputs(place)) for place in places}


def size_points(points, folder, places_of=lambda point: ()):
    """(design file, predictions by place) of each point, sized in parallel worker processes."""
    if not points:
        return []
    with ProcessPoolExecutor(max_workers=min(len(points), workers())) as pool:
        jobs = [pool.submit(_sized, point, folder, tuple(places_of(point))) for point in points]
        return [job.result() for job in jobs]


def build(places=tuple(PLACES), folder=BUILD):
    """Sizes and netlists the points of the places and, with tt27, the mirror cases; writes the cells
    list and the predictions, which it returns by (cell, place)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = places_inputs(places)
    cells, predictions = [], {}
    chosen = [point for point in points() if any(place in places for place in point.places)]
    at = lambda point: [place for place in point.places if place in places]  # noqa: E731
    for point, (design_path, predicted) in zip(chosen, size_points(chosen, folder, at)):
        spice = draw(design_path, folder)
        for place in at(point):
            predictions[point.name, place] = predicted[place]
        cells.append(f"{point.name} full {spice} {','.join(at(point))}")
        print(f"sized {point.name}: " + ", ".join(f"{place} {_current(predictions[point.name, place])}"
                                                  for place in at(point)), flush=True)
    if SIZED_AT in places:
        nominal = inputs[SIZED_AT]
        template = TEMPLATE.read_text()
        predictions["sbcs_symmetric", SIZED_AT] = predict(TEMPLATE, nominal, full=False)
        # The drawn cell is the netlist that signoff hands the bench
        cells.append(f"sbcs_symmetric op $SIGNOFF_NETLIST {SIZED_AT}")
        for role in MIRRORS:
            name, text = mirror_copy(template, role)
            design_path = folder / f"{name}.toml"
            design_path.write_text(text)
            spice = draw(design_path, folder)
            predictions[name, SIZED_AT] = predict(design_path, nominal, full=False)
            cells.append(f"{name} op {spice} {SIZED_AT}")
    write_table(CELLS, [f"# Generated by python -m nutbias.predict build --places {','.join(places)}; cells of "
                        "the predict bench and the places at which they run"] + cells)
    shown = {f"{cell}@{place}": values for (cell, place), values in predictions.items()}
    (folder / "predictions.json").write_text(json.dumps(shown, indent=1, sort_keys=True) + "\n")
    return predictions


# The run

def sim_calls(places):
    """(command, run folder, {place: (corner, temp)}) of one signoff sim call for each temperature,
    over the corners of the places at that temperature."""
    by_temp = {}
    for place in places:
        corner, temp = PLACES[place]
        by_temp.setdefault(temp, {})[place] = (corner, temp)
    calls = []
    for temp, chosen in by_temp.items():
        out = RUNS / f"temp_{temp:g}"
        corners = ",".join(corner for corner, _ in chosen.values())
        command = ["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, BENCH, "--schematic",
                   "--corner", corners, "--at", f"temp={temp:g}", "--at", f"vdd={VDD:g}"]
        calls.append((command, out / "spec" / BENCH, chosen))
    return calls


def run_folder(folder, corner, temp):
    """signoff's folder of one run, as nutbias.bench.read_logs names it."""
    return Path(folder) / f"{corner}_temp_{float(temp):.1f}_vdd_{VDD:g}"


def simulate(places):
    """Runs the bench through signoff sim at the places; returns {place: (command log text, run
    folder)} and the commands."""
    runs, shown = {}, []
    for command, folder, chosen in sim_calls(places):
        text = shlex.join(command)
        print(f"$ {text}", flush=True)
        started = time.time()
        try:
            done = subprocess.run(command, timeout=SIM_LIMIT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise PredictError(f"{text}: {error}") from None
        if done.returncode != 0:
            raise PredictError(f"{text} exited with {done.returncode}")
        wanted = [(corner, temp, VDD) for corner, temp in chosen.values()]
        try:
            logs = read_logs(folder, wanted, started)
        except BenchError as error:
            raise PredictError(str(error)) from None
        for place, (corner, temp) in chosen.items():
            runs[place] = logs[corner, temp, VDD], run_folder(folder, corner, temp)
        shown.append(text)
    return runs, shown


def expected_figures(cells):
    names = ["offset_mv"]
    for name, kind in cells:
        names += [f"{name}__iout", f"{name}__temp"] + ([f"{name}__iout_offset"] if kind == "full" else [])
    return names


def check_header(folder, place, places=PLACES):
    """Fails unless the header of the run folder sets the corner and temperature of place, one of places;
    returns (corner, temperature)."""
    path = Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror or error}") from None
    try:
        corner, temp = header_place(text, path)
        ran = place_of(corner, temp, places)
    except BenchError as error:
        raise PredictError(f"the run of {place}: {error}") from None
    if ran != place:
        raise PredictError(f"the run of {place} ran at {ran} ({corner}, {temp:g} C)")
    return corner, temp


def simulated(log_text, folder, cells, place):
    """{cell: {figure: value}} of the simulated figures of the cells [(name, kind)] in the run of place."""
    check_header(folder, place)
    try:
        printed = parse_figures(log_text, expected_figures(cells))
    except BenchError as error:
        raise PredictError(f"the predict bench's output at {place}: {error}") from None
    if abs(printed["offset_mv"] - OFFSET * 1e3) > 1e-9:
        raise PredictError(f"the bench ran with a {printed['offset_mv']:g} mV offset, not {OFFSET * 1e3:g} mV")
    temp = PLACES[place][1]
    found = {}
    for name, kind in cells:
        if abs(printed[f"{name}__temp"] - temp) > 1e-6:
            raise PredictError(f"{name} at {place} ran at {printed[f'{name}__temp']:g} C, not {temp:g} C")
        figures = {"current": printed[f"{name}__iout"]}
        if kind == "full":
            supplies, currents = read_sweep(Path(folder) / name / SWEEP_FILE)
            # A sweep that leaves its own line has no knee, and the figure counts as a miss with its reason
            try:
                figures["vddmin"] = knee(supplies, currents)
            except PredictError as error:
                figures["vddmin"] = None
                figures["undecided"] = {"vddmin": str(error)}
            sensitivity = offset_sensitivity(printed[f"{name}__iout"], printed[f"{name}__iout_offset"])
            figures["sens13"] = figures["sensloop"] = sensitivity
            figures["line"] = line_regulation(supplies, currents)
            figures["slope"] = slope_2v2(supplies, currents)
        found[name] = figures
    return found


def rows_of(predictions, simulations):
    """A row for every figure simulated of a cell at a place, both keyed by (cell, place); a figure that
    the loop could not predict is None."""
    rows = []
    for (cell, place), simulated_figures in simulations.items():
        if cell == "sbcs_symmetric":
            continue
        if (cell, place) not in predictions:
            raise PredictError(f"{cell} at {place}: simulated but not predicted")
        predicted = predictions[cell, place]
        for figure in FIGURES:
            wanted = figure in simulated_figures and (figure not in ("line", "slope") or cell.startswith("symmetric"))
            if not wanted:
                continue
            if figure not in predicted and "error" not in predicted and figure not in predicted.get("errors", {}):
                raise PredictError(f"{cell} at {place}: no predicted {figure}")
            rows.append(Row(cell, place, figure, predicted.get(figure), simulated_figures[figure]))
    return rows


def request():
    """The output that every sized cell asks for, nA."""
    return GAIN * size.quantity(CURRENT) * 1e9


def landing_rows(predictions):
    """The predicted output of each sized cell at the sizing place against its request."""
    return [Row(point.name, SIZED_AT, "landing", predictions[point.name, SIZED_AT].get("current"), request())
            for point in points()]


def landing_lines(predictions, simulations):
    lines = ["", f"landing at {SIZED_AT}: output asked, predicted by the model and simulated, nA",
             f"{'cell':24} {'asked':>8} {'predicted':>10} {'simulated':>10} {'landing':>8} {'simulated':>10}"]
    for point in points():
        predicted = predictions[point.name, SIZED_AT].get("current")
        simulated_value = simulations[point.name, SIZED_AT]["current"]
        shown = "none" if predicted is None else f"{predicted:10.4g}"
        landed = "none" if predicted is None else f"{100 * (predicted / request() - 1):+7.2f}%"
        lines.append(f"{point.name:24} {request():8.4g} {shown:>10} {simulated_value:10.4g} {landed:>8} "
                     f"{100 * (simulated_value / request() - 1):+9.2f}%")
    return lines


def _current(figures, nominal=None):
    if "current" not in figures:
        return "no prediction"
    text = f"predicted {figures['current']:.4g} nA"
    if nominal is not None and "current" in nominal:
        text += f" ({figures['current'] / nominal['current']:.3f} of nominal)"
    return text


def cells_list(path=CELLS):
    from nutbias.predictbench import read_cells
    try:
        return [(name, kind, places) for name, kind, _, places in read_cells(path)]
    except BenchError as error:
        raise PredictError(str(error)) from None


def check(places=tuple(PLACES), out=None):
    listed = listed_rows()
    predictions = build(places)
    runs, commands = simulate(places)
    cells = cells_list()
    simulations = {}
    for place in places:
        log_text, folder = runs[place]
        at_place = [(name, kind) for name, kind, cell_places in cells if place in cell_places]
        for name, figures in simulated(log_text, folder, at_place, place).items():
            simulations[name, place] = figures
    rows = rows_of(predictions, simulations)
    if SIZED_AT in places:
        rows += landing_rows(predictions)
    lines = table(rows, places, commands)
    if SIZED_AT in places:
        lines += landing_lines(predictions, simulations)
    if SIZED_AT in places:
        nominal = predictions["sbcs_symmetric", SIZED_AT]
        nominal_s = simulations["sbcs_symmetric", SIZED_AT]["current"]
        lines.append("")
        lines.append(f"mirror cases at {SIZED_AT} against the present design/sbcs_symmetric.toml, as drawn "
                     f"{_current(nominal)}, simulated {nominal_s:.4g} nA (not judged):")
        for role in MIRRORS:
            name = f"sbcs_symmetric_{role.lower()}x2"
            current = simulations[name, SIZED_AT]["current"]
            lines.append(f"  {role} doubled: {_current(predictions[name, SIZED_AT], nominal)}, simulated "
                         f"{current:.4g} nA ({current / nominal_s:.3f} of nominal)")
    lines += [f"  {cell}@{place}: {values['error']}" for (cell, place), values in predictions.items()
              if "error" in values]
    lines += [f"  {cell}@{place} {figure}: {text}" for (cell, place), values in predictions.items()
              for figure, text in values.get("errors", {}).items()]
    lines += [f"  {cell}@{place} {figure}: no simulated figure: {text}" for (cell, place), values in
              simulations.items() for figure, text in values.get("undecided", {}).items()]
    sensitivities = [f"  {cell}@{place}: i_f1 {values['if1']:.4g}, alpha {values['alpha']:.4g}, k {values['k']:.4g}"
                     for (cell, place), values in predictions.items() if "if1" in values]
    lines += ["", "running points of the loop (for the picture of (13)):"] + sensitivities
    failures = judge(rows, listed, places)
    misses = sum(row.miss for row in rows)
    summary = (f"predict-check: {'FAIL' if failures else 'PASS'} ({','.join(places)}: {len(rows)} points, "
               f"{misses} misses, {sum(1 for row in rows if row.miss and row.key in listed)} of them listed)")
    return close(lines, failures, summary, BUILD / "table.txt", out)


def close(lines, failures, summary, table_path, out=None):
    """Prints the table with its failures and summary line, writes it to table_path and out, and gives
    the exit status."""
    lines = lines + [f"FAIL: {failure}" for failure in failures] + [summary]
    print("\n".join(lines))
    write_table(table_path, lines)
    if out:
        write_table(out, lines)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--places", help=f"places with commas between them (default {','.join(PLACES)})")
    checking.add_argument("--out")
    building = commands.add_parser("build")
    building.add_argument("--places", help=f"places with commas between them (default {','.join(PLACES)})")
    args = parser.parse_args(argv)
    try:
        places = chosen_places(args.places)
        if args.command == "build":
            build(places)
            return 0
        return check(places, args.out)
    except (PredictError, BenchError, supply.SupplyError, OSError) as error:
        print(f"predict-check: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
