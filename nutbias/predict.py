"""Prediction check: the tool's sized cells against ngspice at tt and 27 C (doc/predictions.rst).

    python -m nutbias.predict check [--out FILE]   builds, simulates through signoff sim and judges
    python -m nutbias.predict build                 sizes, netlists and predicts only
"""

from __future__ import annotations

import argparse
import json
import math
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from nutbias import budget, design as designs, loop, mismatch, netlist, params, scm, schematic, size, supply
from nutbias.bench import BenchError, parse_figures, write_table
from nutbias.predictbench import CELLS, OFFSET, SWEEP_FILE
from nutbias.supply import LINE_POINTS, SLOPE_POINTS

BUILD = Path("build/predict")
PARAMS = Path("data/g5v0d10v5.csv")
TEMPLATE = Path("design/sbcs_symmetric.toml")
PENDING = Path("signoff/pending")
CORNER, TEMP = "tt", 27.0
CURRENT = "5n"
CONFIG = "signoff/nutbias.toml"
BENCH = "predict"
SIGNOFF_SIM = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", CORNER, "--at", f"temp={TEMP:g}",
               "--at", "vdd=3.3"]
RUN_FOLDER = Path("build/signoff/nutbias.sim.predict/spec") / BENCH
SIM_LIMIT = 3600

LIMIT = 0.25                     # relative error past which a point is a miss

# The sized points. The symmetric cell takes alpha = 3 and i_f7 = 1 at every level. At i_f1 = 3 the
# sizer refuses alpha = 4 with i_f7 = 1 or MN7 as one segment (MN8 between table rows), and alpha = 5
# with MN7 as one segment sizes a cell whose loop has no running point.
SIMPLE_K = (2, 4, 8)
LEVELS = (3, 10, 30)
SYMMETRIC_ALPHA = 3.0
FORWARD_7 = 1.0
MIRRORS = ("MP1", "MP2", "MP3", "MP4")

# Knee definition
KNEE_BAND = 0.10
FIT_RANGE = (2.2, 3.6)

FIGURES = {"current": "nA", "vddmin": "V", "sens13": "%/mV", "sensloop": "%/mV", "line": "%/V", "slope": "%/V"}


class PredictError(RuntimeError):
    """A check that can't run or can't decide; never a pass."""


@dataclass(frozen=True)
class Point:
    name: str
    topology: str
    arguments: tuple[str, ...]
    full: bool = True            # sweep and offset as well as the operating point


@dataclass(frozen=True)
class Row:
    cell: str
    figure: str
    predicted: float | None      # None where the loop has no running point
    simulated: float

    @property
    def key(self):
        return f"predict:{self.cell}:{self.figure}"

    @property
    def error(self):
        if self.predicted is None:
            return math.inf
        return relative_error(self.predicted, self.simulated)

    @property
    def miss(self):
        return abs(self.error) > LIMIT

    @property
    def shown(self):
        return "none" if self.predicted is None else f"{self.predicted:.4g}"

    @property
    def percent(self):
        return "no prediction" if self.predicted is None else f"{100 * self.error:+.1f} %"


def points():
    found = []
    for k in SIMPLE_K:
        for level in LEVELS:
            found.append(Point(f"simple_k{k}_if{level}", "simple",
                               ("--topology", "simple", "--k", str(k), "--if1", str(level))))
    for level in LEVELS:
        found.append(Point(f"symmetric_if{level}", "symmetric",
                           ("--topology", "symmetric", "--alpha", f"{SYMMETRIC_ALPHA:g}", "--if1", str(level),
                            "--if7", f"{FORWARD_7:g}")))
    return found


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


def listed_rows(path=PENDING):
    """{key: reason} of the predict:CELL:FIGURE rows of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror or error}") from None
    rows = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith("predict:"):
            if fields[0].count(":") != 2:
                raise PredictError(f"{path}: {fields[0]} is not predict:CELL:FIGURE")
            rows[fields[0]] = fields[1].strip() if len(fields) > 1 else ""
    return rows


def judge(rows, listed):
    """The failures: an unlisted miss, and a listed row that does not miss or is not in the table."""
    failures = []
    keys = {row.key for row in rows}
    for row in rows:
        if row.miss and row.key not in listed:
            failures.append(f"unlisted miss {row.key}: predicted {row.shown}, simulated "
                            f"{row.simulated:.4g} ({row.percent})")
        if not row.miss and row.key in listed:
            failures.append(f"{row.key} is listed in {PENDING} but no longer misses "
                            f"({100 * row.error:+.1f} %); remove the row")
    for key in sorted(set(listed) - keys):
        failures.append(f"{key} is listed in {PENDING} but is not a point of the check")
    return failures


def table(rows, run):
    """The whole table, misses first, and the median and worst error of each figure."""
    ordered = sorted(rows, key=lambda row: (not row.miss, row.cell, list(FIGURES).index(row.figure)))
    lines = [f"# Generated by python -m nutbias.predict check, which ran {run}; do not edit.",
             f"# tt, 27 C, {PARAMS} (source rows for the SCMs, gate rows for the rest), core current 5 nA. "
             f"A miss is more than {LIMIT:.0%} from simulation.",
             f"{'status':6} {'cell':24} {'figure':9} {'predicted':>11} {'simulated':>11} {'unit':5} {'error':>8}"]
    for row in ordered:
        predicted = "none" if row.predicted is None else f"{row.predicted:.5g}"
        lines.append(f"{'MISS' if row.miss else 'ok':6} {row.cell:24} {row.figure:9} {predicted:>11} "
                     f"{row.simulated:11.5g} {FIGURES[row.figure]:5} {'none' if row.predicted is None else f'{100 * row.error:+.1f}%':>8}")
    lines.append("")
    lines.append(f"{'figure':9} {'points':>6} {'misses':>6} {'median |error|':>14} {'worst':>8}  worst at")
    for figure in FIGURES:
        chosen = [row for row in rows if row.figure == figure]
        if not chosen:
            continue
        worst_row = worst(chosen)
        lines.append(f"{figure:9} {len(chosen):6d} {sum(row.miss for row in chosen):6d} "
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

def predict(design_path, table, drains, full=True):
    """The predicted figures of one design file."""
    design = designs.load(design_path)
    try:
        solution = loop.solve(design, table, TEMP)
    except loop.LoopError as error:
        return {"error": f"no prediction: {error}"}
    figures = {"current": solution.output * 1e9}
    if not full:
        return figures
    figures["vddmin"] = budget.vdd_min(solution)[0]
    mn1 = solution.cell.devices["MN1"]
    factor = table.for_role("MN1").segment(mn1.segment.name).phit_factor
    forward, reverse = solution.forward["MN1"], solution.reverse["MN1"]
    figures["sens13"] = 0.1 * scm.sensitivity(forward, forward / reverse, solution.phit) / factor
    # A 1 mV source at MN3's source is a threshold shift of n3 mV in the loop, whose offsets move VP
    # by dVT/n
    mn3 = solution.cell.devices["MN3"]
    n3 = table.segment(mn3.segment.name).n
    figures["sensloop"] = -0.1 * n3 * mismatch.sensitivity(design, table, mn3.name, TEMP)
    figures["if1"] = forward
    figures["alpha"] = forward / reverse
    figures["k"] = factor
    if solution.topology == "symmetric":
        figures["line"], figures["slope"] = supply.supply_figures(supply.supply_terms(solution, design, table, drains, TEMP))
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
    argv = ["size", *point.arguments, "--current", CURRENT, "--params", str(PARAMS), "--name", point.name,
            "--out", str(path), "--force"]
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


def build(folder=BUILD):
    """Sizes and netlists every point and the mirror cases; writes the cells list and predictions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        table = params.read(PARAMS, CORNER, TEMP)
    except params.ParameterError as error:
        raise PredictError(str(error)) from None
    drains = supply.drain_rows(CORNER, TEMP)
    cells, predictions = [], {}
    for point in points():
        design_path = size_point(point, folder)
        spice = draw(design_path, folder)
        predictions[point.name] = predict(design_path, table, drains)
        cells.append(f"{point.name} full {spice}")
        print(f"sized {point.name}: {_current(predictions[point.name])}", flush=True)
    template = TEMPLATE.read_text()
    predictions["sbcs_symmetric"] = predict(TEMPLATE, table, drains, full=False)
    # The drawn cell is the netlist that signoff hands the bench
    cells.append("sbcs_symmetric op $SIGNOFF_NETLIST")
    for role in MIRRORS:
        name, text = mirror_copy(template, role)
        design_path = folder / f"{name}.toml"
        design_path.write_text(text)
        spice = draw(design_path, folder)
        predictions[name] = predict(design_path, table, drains, full=False)
        cells.append(f"{name} op {spice}")
    write_table(CELLS, ["# Generated by python -m nutbias.predict build; cells of the predict bench"] + cells)
    (folder / "predictions.json").write_text(json.dumps(predictions, indent=1, sort_keys=True) + "\n")
    return predictions


# The run

def simulate():
    """Runs the bench through signoff sim; returns the command log's text and the run folder."""
    command = " ".join(SIGNOFF_SIM)
    print(f"$ {command}", flush=True)
    started = time.time()
    try:
        done = subprocess.run(SIGNOFF_SIM, capture_output=True, text=True, timeout=SIM_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PredictError(f"{command}: {error}") from None
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise PredictError(f"signoff sim exited with {done.returncode}")
    logs = sorted(RUN_FOLDER.glob("*/command.log"))
    if len(logs) != 1:
        raise PredictError(f"expected one run log under {RUN_FOLDER}, found {[str(log) for log in logs]}")
    if logs[0].stat().st_mtime < started:
        raise PredictError(f"{logs[0]} is older than this run")
    return logs[0].read_text(), logs[0].parent, command


def expected_figures(cells):
    names = ["offset_mv"]
    for name, kind in cells:
        names += [f"{name}__iout", f"{name}__temp"] + ([f"{name}__iout_offset"] if kind == "full" else [])
    return names


def simulated(log_text, run_folder, cells):
    """{cell: {figure: value}} of the simulated figures."""
    try:
        printed = parse_figures(log_text, expected_figures(cells))
    except BenchError as error:
        raise PredictError(f"the predict bench's output: {error}") from None
    if abs(printed["offset_mv"] - OFFSET * 1e3) > 1e-9:
        raise PredictError(f"the bench ran with a {printed['offset_mv']:g} mV offset, not {OFFSET * 1e3:g} mV")
    found = {}
    for name, kind in cells:
        if abs(printed[f"{name}__temp"] - TEMP) > 1e-6:
            raise PredictError(f"{name} ran at {printed[f'{name}__temp']:g} C, not {TEMP:g} C")
        figures = {"current": printed[f"{name}__iout"]}
        if kind == "full":
            supplies, currents = read_sweep(Path(run_folder) / name / SWEEP_FILE)
            try:
                figures["vddmin"] = knee(supplies, currents)
            except PredictError as error:
                raise PredictError(f"{name}: {error}") from None
            sensitivity = offset_sensitivity(printed[f"{name}__iout"], printed[f"{name}__iout_offset"])
            figures["sens13"] = figures["sensloop"] = sensitivity
            figures["line"] = line_regulation(supplies, currents)
            figures["slope"] = slope_2v2(supplies, currents)
        found[name] = figures
    return found


def rows_of(predictions, simulations):
    """A row for every figure simulated of a cell; a figure that the loop could not predict is None."""
    rows = []
    for cell, simulated_figures in simulations.items():
        if cell == "sbcs_symmetric":
            continue
        if cell not in predictions:
            raise PredictError(f"{cell}: simulated but not predicted")
        predicted = predictions[cell]
        for figure in FIGURES:
            wanted = figure in simulated_figures and (figure not in ("line", "slope") or cell.startswith("symmetric"))
            if not wanted:
                continue
            if figure not in predicted and "error" not in predicted:
                raise PredictError(f"{cell}: no predicted {figure}")
            rows.append(Row(cell, figure, predicted.get(figure), simulated_figures[figure]))
    return rows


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
        return [(name, kind) for name, kind, _ in read_cells(path)]
    except BenchError as error:
        raise PredictError(str(error)) from None


def check(out=None):
    predictions = build()
    log_text, run_folder, command = simulate()
    simulations = simulated(log_text, run_folder, cells_list())
    rows = rows_of(predictions, simulations)
    listed = listed_rows()
    lines = table(rows, command)
    nominal_s = simulations["sbcs_symmetric"]["current"]
    lines.append("")
    lines.append(f"mirror cases against the present design/sbcs_symmetric.toml, as drawn "
                 f"{_current(predictions['sbcs_symmetric'])}, simulated {nominal_s:.4g} nA (not judged):")
    for role in MIRRORS:
        name = f"sbcs_symmetric_{role.lower()}x2"
        lines.append(f"  {role} doubled: {_current(predictions[name], predictions['sbcs_symmetric'])}, simulated "
                     f"{simulations[name]['current']:.4g} nA ({simulations[name]['current'] / nominal_s:.3f} "
                     "of nominal)")
    lines += [f"  {cell}: {values['error']}" for cell, values in predictions.items() if "error" in values]
    sensitivities = [f"  {cell}: i_f1 {values['if1']:.4g}, alpha {values['alpha']:.4g}, k {values['k']:.4g}"
                     for cell, values in predictions.items() if "if1" in values]
    lines += ["", "running points of the loop (for the picture of (13)):"] + sensitivities
    failures = judge(rows, listed)
    lines += [f"FAIL: {failure}" for failure in failures]
    misses = sum(row.miss for row in rows)
    lines.append(f"predict-check: {'FAIL' if failures else 'PASS'} ({len(rows)} points, {misses} misses, "
                 f"{misses - sum(1 for row in rows if row.miss and row.key not in listed)} of them listed)")
    print("\n".join(lines))
    write_table(BUILD / "table.txt", lines)
    if out:
        write_table(out, lines)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check")
    checking.add_argument("--out")
    commands.add_parser("build")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build()
            return 0
        return check(args.out)
    except (PredictError, BenchError, supply.SupplyError, OSError) as error:
        print(f"predict-check: FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
