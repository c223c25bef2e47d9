"""Per-corner extraction of the g5v0d10v5 devices: `nutbias extract`.

signoff runs the command bench `extract` once for each corner and temperature, so every deck
includes signoff's own corner header. The bench simulates each geometry alone in its own folder,
fits both methods there and leaves its rows in $SIGNOFF_DIR. `nutbias extract` starts signoff sim,
shows how far it has got and merges the rows into data/g5v0d10v5.csv and data/g5v0d10v5_drain.csv.
"""

from __future__ import annotations

import argparse
import csv
import io
import os
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nutbias import acm, extract
from nutbias.bench import BenchError, run_ngspice, write_table
from nutbias.extract import ExtractError
from nutbias.params import EXTRACTED_COLUMNS, METHODS

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MODELS = {NFET: ("n", 1.0), PFET: ("p", -1.0)}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 85.0)
GRID_W = (1.0, 2.0, 4.0, 8.0, 16.0)
GRID_L = (1.0, 2.0, 5.0, 10.0, 20.0)
MAX_L = 20.2                   # the kit's bins end here

# The CI subset: both devices, two geometries, two corners, two temperatures
SUBSET_GEOMETRIES = ((8.0, 20.0), (2.0, 2.0))
SUBSET_CORNERS = ("tt", "ss")
SUBSET_TEMPERATURES = (-40.0, 85.0)

CONFIG = "signoff/nutbias.toml"
BENCHES = {False: "extract", True: "extract_subset"}
TABLE = Path("data/g5v0d10v5.csv")
DRAIN_TABLE = Path("data/g5v0d10v5_drain.csv")
RUNS = Path("build/extract")

# Sweeps in nfet polarity; a pfet deck takes every voltage negative. The drain sits 2 V above the
# source in both fits, so the drain effect stays out of the source slope. The source sweep starts
# 0.3 V below the body so that the gates near VT0 reach the window's top and VP = 0 lies among the
# gates rather than past them.
SATURATION = 2.0
GATE_SWEEP = (0.0, 2.5, 0.005)
SOURCE_SWEEP = (-0.3, 2.0, 0.002)
SOURCE_GATES = {NFET: (0.5, 2.0, 0.1), PFET: (0.7, 2.2, 0.1)}
DRAIN_SWEEP = (0.4, 2.6, 0.01)
DRAIN_POINTS = (0.5, 1.0, 1.5, 2.0, 2.5)
DRAIN_LEVELS = (0.1, 10.0)
GATE_STEP = 0.002

# The default reltol and abstol leave up to 0.8 % of error in currents below 1 nA, and gmin
# across the drain junction adds 2 pA at 2 V, so both are tightened for the fits.
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15"
RUN_LIMIT = 600
PROGRESS_EVERY = 20.0          # s between progress lines, besides one for each corner point finished

COLUMNS = EXTRACTED_COLUMNS
DRAIN_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "level", "vg_v", "vds_v",
                 "dibl_mv_per_v", "gds_per_id")


@dataclass(frozen=True)
class Geometry:
    segment: str
    model: str
    w: float
    l: float

    def label(self):
        return f"{self.model} {self.segment} (W = {self.w:g} um, L = {self.l:g} um)"


def _known(model):
    if model not in MODELS:
        raise ExtractError(f"model {model} is not one of {', '.join(MODELS)}")


def segment_name(model, w, l):
    _known(model)
    return f"{MODELS[model][0]}{w:g}l{l:g}".replace(".", "p")


def design_segments(paths):
    """(name, model, W, L) of every g5v0d10v5 segment of the design files."""
    found = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ExtractError(f"{path}: {error}") from error
        for name, segment in data.get("segment", {}).items():
            if segment.get("model") in MODELS:
                found.append((name, segment["model"], float(segment["w"]), float(segment["l"])))
    return found


def grid(design_files=None, subset=False):
    """The geometries to extract, nfet first, on the grid and then the design's own."""
    design_files = sorted(Path("design").glob("*.toml")) if design_files is None else design_files
    shapes = SUBSET_GEOMETRIES if subset else [(w, l) for w in GRID_W for l in GRID_L]
    named = {}
    for name, model, w, l in ([] if subset else design_segments(design_files)):
        key = (model, round(w, 6), round(l, 6))
        if named.setdefault(key, name) != name:
            raise ExtractError(f"{model} W = {w:g} um, L = {l:g} um is named both {named[key]} and {name} "
                               "in design/")
    geometries = []
    for model in MODELS:
        keys = [(model, round(w, 6), round(l, 6)) for w, l in shapes]
        keys += [key for key in named if key[0] == model and key not in keys]
        for key in keys:
            _, w, l = key
            if not (w > 0 and 0 < l <= MAX_L):
                raise ExtractError(f"{model} W = {w:g} um, L = {l:g} um is outside the kit's bins "
                                   f"(L up to {MAX_L:g} um)")
            geometries.append(Geometry(named.get(key, segment_name(model, w, l)), model, w, l))
    return geometries


def corner_points(subset=False):
    corners = SUBSET_CORNERS if subset else CORNERS
    temperatures = SUBSET_TEMPERATURES if subset else TEMPERATURES
    return [(corner, temp) for corner in corners for temp in temperatures]


# Decks

def _number(value):
    return f"{value:.9g}"


def _range(span, sign):
    return " ".join(_number(sign * value) for value in span)


def sweep_deck(geometry, header):
    """Gate sweep at VS = 0, then the source swept at each gate voltage of SOURCE_GATES."""
    _known(geometry.model)
    sign = MODELS[geometry.model][1]
    return "\n".join([
        f"{geometry.segment} gate and source sweeps",
        f".include {header}",
        OPTIONS,
        "vgate g 0 0",
        "vsource s 0 0",
        f"vdrain d s {_number(sign * SATURATION)}",
        f"xdut d g s 0 {geometry.model} w={_number(geometry.w)} l={_number(geometry.l)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate {_range(GATE_SWEEP, sign)}",
        "wrdata gate.txt i(vdrain)",
        f"dc vsource {_range(SOURCE_SWEEP, sign)} vgate {_range(SOURCE_GATES[geometry.model], sign)}",
        "wrdata source.txt i(vdrain) v(g)",
        ".endc",
        ".end",
    ]) + "\n"


def drain_deck(geometry, header, gates):
    """The drain swept at each of gates and GATE_STEP either side, source and body at ground."""
    _known(geometry.model)
    sign = MODELS[geometry.model][1]
    lines = [f"{geometry.segment} drain sweeps", f".include {header}", OPTIONS,
             "vgate g 0 0", f"vdrain d 0 {_number(sign * SATURATION)}",
             f"xdut d g 0 0 {geometry.model} w={_number(geometry.w)} l={_number(geometry.l)}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, gate in enumerate(gates):
        # the stop sits half a step past the third gate voltage so that rounding keeps exactly three
        span = (gate - GATE_STEP, gate + 1.5 * GATE_STEP, GATE_STEP)
        lines += [f"dc vdrain {_range(DRAIN_SWEEP, sign)} vgate {_range(span, sign)}",
                  f"wrdata drain{index}.txt i(vdrain) v(g)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _count(span):
    return int(round((span[1] - span[0]) / span[2])) + 1


def read_sweep(path, names):
    """The columns of a wrdata table with the header names, as a numpy array."""
    found, data = extract.read_table(path)
    if found != list(names):
        raise ExtractError(f"{path}: columns {' '.join(found)}, expected {' '.join(names)}")
    return data


def split_blocks(data, count, outer, what):
    """The rows of a nested sweep, cut into one block for each value of the outer source."""
    rows = len(data)
    if rows == 0 or rows % count:
        raise ExtractError(f"{what}: {rows} rows, not a whole number of sweeps of {count} points")
    blocks = [data[start:start + count] for start in range(0, rows, count)]
    if len(blocks) != outer:
        raise ExtractError(f"{what}: {len(blocks)} sweeps, expected {outer}")
    for block in blocks:
        if abs(block[:, -1].max() - block[:, -1].min()) > 1e-9:
            raise ExtractError(f"{what}: the gate voltage moves inside one sweep")
    return blocks


def polarity(data, sign):
    """Columns of (voltage, current through vdrain, other voltages) in nfet polarity: the drain
    current of an nfet flows out of vdrain's positive node, that of a pfet into it."""
    data = data.copy()
    data[:, 0] *= sign
    data[:, 1] *= -sign
    data[:, 2:] *= sign
    return data


# One geometry at one corner

@dataclass
class Point:
    corner: str
    temp: float
    header: Path


def _where(geometry, point):
    return f"{geometry.label()} at {point.corner}, {point.temp:g} C"


def _run(deck, folder, geometry, point):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_ngspice(deck, folder, RUN_LIMIT)
    except BenchError as error:
        raise ExtractError(f"{_where(geometry, point)}: {error}") from None


def characterise(geometry, point, folder):
    """Table rows (gate, source) and drain rows of one geometry; fails past any bound."""
    folder = Path(folder)
    where = _where(geometry, point)
    _known(geometry.model)
    sign = MODELS[geometry.model][1]
    span = extract.window(geometry.w, geometry.l)
    _run(sweep_deck(geometry, point.header), folder / "sweep", geometry, point)
    try:
        gate_data = polarity(read_sweep(folder / "sweep" / "gate.txt", ["v-sweep", "i(vdrain)"]), sign)
        if len(gate_data) != _count(GATE_SWEEP):
            raise ExtractError(f"gate.txt: {len(gate_data)} points, expected {_count(GATE_SWEEP)}")
        gate = extract.fit_gate(gate_data[:, 0], gate_data[:, 1], span, point.temp, "gate sweep")

        source_data = polarity(read_sweep(folder / "sweep" / "source.txt", ["v-sweep", "i(vdrain)", "v(g)"]),
                               sign)
        blocks = split_blocks(source_data, _count(SOURCE_SWEEP), _count(SOURCE_GATES[geometry.model]),
                              "source.txt")
        source = extract.fit_source([block[0, 2] for block in blocks], blocks[0][:, 0],
                                    [block[:, 1] for block in blocks], span, point.temp, "source sweep")
    except ExtractError as error:
        raise ExtractError(f"{where}: {error}") from None

    check_bounds(where, gate, source)

    phit = acm.thermal_voltage(point.temp)
    gates = [gate.vt0 + gate.n * phit * acm.level_voltage(level) for level in DRAIN_LEVELS]
    _run(drain_deck(geometry, point.header, gates), folder / "drain", geometry, point)
    drain = []
    try:
        for index, (level, vg) in enumerate(zip(DRAIN_LEVELS, gates)):
            data = polarity(read_sweep(folder / "drain" / f"drain{index}.txt", ["v-sweep", "i(vdrain)", "v(g)"]),
                            sign)
            below, middle, above = split_blocks(data, _count(DRAIN_SWEEP), 3, f"drain{index}.txt")
            figures = extract.drain_figures(middle[:, 0], below[:, 1], middle[:, 1], above[:, 1], GATE_STEP,
                                            DRAIN_POINTS, f"drain sweep at i_f = {level:g}")
            drain += [drain_row(geometry, point, level, vg, figure) for figure in figures]
    except ExtractError as error:
        raise ExtractError(f"{where}: {error}") from None
    return [table_row(geometry, point, "gate", gate), table_row(geometry, point, "source", source)], drain


def check_bounds(where, gate, source):
    """Stops on a fit whose worst current error, or a VG(VP) whose worst residual, is past its bound."""
    for method, worst in (("gate", gate.worst_error), ("source", source.worst_error)):
        if worst > extract.FIT_BOUND:
            raise ExtractError(f"{where}: the {method} fit is off by up to {100 * worst:.2f} % of the current, "
                               f"over the bound of {100 * extract.FIT_BOUND:g} %")
    if source.line_error > extract.LINE_BOUND:
        raise ExtractError(f"{where}: VG against VP departs from its cubic by {1e3 * source.line_error:.2f} mV, "
                           f"over the bound of {1e3 * extract.LINE_BOUND:g} mV")


def table_row(geometry, point, method, fit):
    common = [geometry.model, point.corner, f"{point.temp:g}", method, geometry.segment, f"{geometry.w:g}",
              f"{geometry.l:g}", f"{fit.n:.4f}", f"{fit.vt0:.4f}", f"{fit.i_s:.4e}",
              f"{fit.i_s * geometry.l / geometry.w:.4e}"]
    if method == "gate":
        return common + ["1.0000", "", f"{fit.worst_error:.4f}"]
    return common + [f"{fit.factor:.4f}", f"{fit.peak:.4f}", f"{fit.worst_error:.4f}"]


def drain_row(geometry, point, level, vg, figure):
    return [geometry.model, point.corner, f"{point.temp:g}", geometry.segment, f"{geometry.w:g}",
            f"{geometry.l:g}", f"{level:g}", f"{vg:.4f}", f"{figure.vds:g}", f"{figure.dibl:.4g}",
            f"{figure.gds_id:.4g}"]


def _csv(rows, columns):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return handle.getvalue()


# The command bench

def bench(subset=False):
    """One corner and temperature under signoff sim: every geometry, then rows.csv and drain.csv."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise ExtractError(f"{name} is not set; the bench runs under signoff sim")
        values[name] = os.environ[name]
    header = Path(values["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise ExtractError(f"no header {header}")
    # The decks simulate single devices, not the cell, but signoff asks every command bench to
    # read its netlist, so it is read and checked for a subcircuit.
    if ".subckt" not in Path(values["SIGNOFF_NETLIST"]).read_text().lower():
        raise ExtractError(f"{values['SIGNOFF_NETLIST']} holds no subcircuit")
    point = Point(values["SIGNOFF_CORNER"], float(values["SIGNOFF_TEMP"]), header)
    if f".temp {point.temp:.1f}" not in header.read_text():
        raise ExtractError(f"{header} does not set .temp {point.temp:.1f}")

    folder = Path(values["SIGNOFF_DIR"])
    rows, drain = [], []
    for geometry in grid(subset=subset):
        table, sensitivity = characterise(geometry, point, folder / geometry.segment)
        rows += table
        drain += sensitivity
    write_table(folder / "rows.csv", _csv(rows, COLUMNS).splitlines())
    write_table(folder / "drain.csv", _csv(drain, DRAIN_COLUMNS).splitlines())
    print(f"geometries = {len(rows) // 2}")
    print(f"worst_error = {max(float(row[-1]) for row in rows):.4f}")


# Running all corners through signoff sim

def _progress(folder, total, started):
    done = len(list(folder.glob("*/*/drain/run.log")))
    finished = len(list(folder.glob("*/rows.csv")))
    return f"extract: {done}/{total} geometry runs, {finished} corner points finished, {time.time() - started:.0f} s"


def simulate(subset, jobs, out):
    """Runs the bench at every corner point through signoff sim; returns the run folders by point."""
    bench_name = BENCHES[subset]
    points = corner_points(subset)
    geometries = grid(subset=subset)
    corners = sorted({corner for corner, _ in points}, key=CORNERS.index)
    temperatures = sorted({temp for _, temp in points})
    command = ["signoff", "sim", CONFIG, bench_name, "--schematic", "--corner", ",".join(corners),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temperatures), "-j", str(jobs),
               "--out", str(out)]
    print("$ " + shlex.join(command), flush=True)
    # The bench's python3 must see numpy and scipy, so this interpreter's folder goes first on PATH.
    env = {**os.environ, "OMP_NUM_THREADS": "1",
           "PATH": str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")}
    started = time.time()
    runs = Path(out) / "spec" / bench_name
    total = len(points) * len(geometries)
    log = Path(out).with_name(Path(out).name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise ExtractError(f"{command[0]}: {error}") from None
        shown = (None, 0.0)
        while process.poll() is None:
            time.sleep(1.0)
            line = _progress(runs, total, started)
            finished = line.split(", ")[1]
            if finished != shown[0] or time.time() - shown[1] >= PROGRESS_EVERY:
                print(line, flush=True)
                shown = (finished, time.time())
    print(_progress(runs, total, started), flush=True)

    found = {}
    errors = []
    for folder in sorted(runs.glob("*")):
        if not folder.is_dir():
            continue
        if (folder / "rows.csv").is_file():
            found[folder] = folder
        text = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        errors += [line for line in text.splitlines() if line.startswith("extract bench: error")]
    if process.returncode != 0 or errors:
        detail = "\n".join(errors) or log.read_text()[-2000:]
        raise ExtractError(f"signoff sim exited with {process.returncode}; see {log}\n{detail}")
    return list(found), time.time() - started


def collect(folders, subset):
    """The rows of every run folder, checked against the expected corner points and geometries."""
    rows, drain = [], []
    for folder in folders:
        rows += _read_rows(folder / "rows.csv", COLUMNS)
        drain += _read_rows(folder / "drain.csv", DRAIN_COLUMNS)
    geometries = grid(subset=subset)
    expected = {(geometry.model, corner, f"{temp:g}", method, geometry.segment)
                for corner, temp in corner_points(subset) for geometry in geometries for method in METHODS}
    keys = [tuple(row[:5]) for row in rows]
    if len(set(keys)) != len(keys):
        raise ExtractError("a row stands twice in the bench output")
    if set(keys) != expected:
        missing = sorted(expected - set(keys))[:5]
        extra = sorted(set(keys) - expected)[:5]
        raise ExtractError(f"the bench output lacks rows {missing} or holds unexpected rows {extra}")
    if len(drain) != len(corner_points(subset)) * len(geometries) * len(DRAIN_LEVELS) * len(DRAIN_POINTS):
        raise ExtractError(f"the bench output holds {len(drain)} drain rows, not one for each geometry, level "
                           "and drain voltage")
    return sort_rows(rows, geometries), sort_drain(drain, geometries)


def _read_rows(path, columns):
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != columns:
        raise ExtractError(f"{path}: not a table of {', '.join(columns)}")
    rows = [row for row in reader]
    if any(len(row) != len(columns) for row in rows):
        raise ExtractError(f"{path}: a row of the wrong length")
    return rows


def _order(positions):
    """Sort key of a table or drain row: model, corner, temperature, then the grid's order."""
    def key(row):
        segment = row[4] if len(row) == len(COLUMNS) else row[3]
        return (list(MODELS).index(row[0]), CORNERS.index(row[1]), float(row[2]),
                positions.get((row[0], segment), len(positions)))
    return key


def sort_rows(rows, geometries=None):
    key = _order({(g.model, g.segment): index for index, g in enumerate(geometries or grid())})
    return sorted(rows, key=lambda row: key(row) + (METHODS.index(row[3]),))


def sort_drain(rows, geometries=None):
    key = _order({(g.model, g.segment): index for index, g in enumerate(geometries or grid())})
    return sorted(rows, key=lambda row: key(row) + (float(row[6]), float(row[8])))


def generated_line(command):
    return (f"# generated by {command} (nutbias.sweep, signoff's corner headers through signoff sim); "
            "do not edit")


def write(rows, drain, command, table=TABLE, drain_table=DRAIN_TABLE):
    write_table(table, [generated_line(command)] + _csv(rows, COLUMNS).splitlines())
    write_table(drain_table, [generated_line(command)] + _csv(drain, DRAIN_COLUMNS).splitlines())


def compare(rows, drain, table=TABLE, drain_table=DRAIN_TABLE):
    """Differences between fresh rows and the committed tables, field by field as printed."""
    problems = []
    for fresh, path, columns, keys in ((rows, table, COLUMNS, (0, 1, 2, 3, 4)),
                                       (drain, drain_table, DRAIN_COLUMNS, (0, 1, 2, 3, 6, 8))):
        committed = {tuple(row[index] for index in keys): row for row in _read_rows(Path(path), columns)}
        for row in fresh:
            key = tuple(row[index] for index in keys)
            if key not in committed:
                problems.append(f"{path}: no row {', '.join(key)}")
                continue
            for name, new, old in zip(columns, row, committed[key]):
                if new != old:
                    problems.append(f"{path}: {', '.join(key)}: {name} is {new}, the table has {old}")
    return problems


def run(args, argv):
    """`nutbias extract`: the whole grid into the tables, or the CI subset against them."""
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        raise ExtractError(f"--jobs {args.jobs} is outside 1 to {os.cpu_count()}")
    out = RUNS / ("check" if args.check else "full")
    folders, elapsed = simulate(args.check, args.jobs, out)
    rows, drain = collect(folders, args.check)
    if args.check:
        problems = compare(rows, drain, args.table, args.drain)
        for problem in problems:
            print(f"extract-check: {problem}")
        print(f"extract-check: {len(rows)} rows and {len(drain)} drain rows in {elapsed:.0f} s, "
              f"{'FAIL' if problems else 'PASS'}")
        return 1 if problems else 0
    write(rows, drain, "nutbias " + shlex.join(argv), args.table, args.drain)
    print(f"extract: wrote {args.table} ({len(rows)} rows) and {args.drain} ({len(drain)} rows) in {elapsed:.0f} s")
    return 0


def add_arguments(parser):
    parser.add_argument("--jobs", "-j", type=int, default=3, help="corner points simulated at once (default 3)")
    parser.add_argument("--table", default=str(TABLE), help=f"parameter table (default {TABLE})")
    parser.add_argument("--drain", default=str(DRAIN_TABLE), help=f"drain table (default {DRAIN_TABLE})")
    parser.add_argument("--check", action="store_true",
                        help="run the CI subset and compare it with the tables instead of writing them")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the command bench of nutbias extract")
    parser.add_argument("command", choices=("bench",))
    parser.add_argument("--subset", action="store_true")
    args = parser.parse_args(argv)
    try:
        bench(args.subset)
    except (OSError, ExtractError) as error:
        print(f"extract bench: error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
