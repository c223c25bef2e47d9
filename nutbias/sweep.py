"""Per-corner extraction of the g5v0d10v5 devices: `nutbias extract`.

signoff runs the command bench `extract` once for each corner and temperature, so every deck
includes signoff's own corner header. The bench simulates each geometry alone in its own folder,
fits both methods there, globally and at each inversion level, and leaves its rows in $SIGNOFF_DIR.
`nutbias extract` starts signoff sim, shows how far it has got and merges the rows into
data/g5v0d10v5.csv, data/g5v0d10v5_levels.csv, data/g5v0d10v5_drain.csv and data/g5v0d10v5_stack.csv.
"""

from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nutbias import acm, extract, params, supply
from nutbias.bench import BenchError, greatest, run_ngspice, write_table
from nutbias.extract import ExtractError
from nutbias.params import CURRENT_COLUMNS, EXTRACTED_COLUMNS, METHODS, ParameterError, ShareCurve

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
LEVEL_TABLE = Path("data/g5v0d10v5_levels.csv")
DRAIN_TABLE = Path("data/g5v0d10v5_drain.csv")
STACK_TABLE = Path("data/g5v0d10v5_stack.csv")
CURRENT_TABLE = Path("data/g5v0d10v5_stack_current.csv")
RUNS = Path("build/extract")

# Sweeps in nfet polarity; a pfet deck takes every voltage negative. The drain sits 2 V above the
# source in both fits, so the drain effect stays out of the source slope. The source sweep starts
# 0.45 V below the body, because the tops of level 30's windows need up to 0.39 V of forward bias;
# not much further down the model's current stops following the source. Its gates start 0.2 V
# below the lowest gate that level 0.03 reads (0.40 V for the nfet, 0.50 V for the pfet), because
# level 0.003 sits one decade, about 0.1 V of gate, below it.
SATURATION = 2.0
GATE_SWEEP = (0.0, 3.5, 0.005)
SOURCE_SWEEP = (-0.45, 2.0, 0.002)
SOURCE_GATES = {NFET: (0.2, 2.0, 0.05), PFET: (0.3, 2.2, 0.05)}

# The global source fit keeps the span of its first version: these gates, with VS from -0.3 V
GLOBAL_SOURCE_GATES = {NFET: (0.5, 2.0), PFET: (0.7, 2.2)}
GLOBAL_SOURCE_START = -0.3

# Levels of the local rows. The windows of the end levels are cut where the sweeps stop serving them
# (extract.level_window): the top of level 100's lies past the model's forward bias (doc/extraction.rst).
# Level 0.003 serves MN3 of a cell with MP1 doubled (0.0091 at tt and 27 C).
LEVELS = (0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)

# Worst current error of a level fit, below level 10 and from it. With the slope held, (4) misses
# the shape of the kit's curve over a decade by up to 11 % at level 30 on the 1 um segments.
LEVEL_BOUNDS = (0.05, 0.12)

# Segments shorter than the grid (n2l0p5) get no level rows, because level 30's source window
# lies past the source sweep's start there.
LEVEL_LEAST_L = 1.0

# A window is cut where the current falls below this multiple of the current at zero gate voltage
FLOOR_MULTIPLE = 100.0

# The drain points reach 3.5 V, because MP2 of a cell at 3.6 V sees up to 2.9 V, and down to 0.3 V,
# because MN3's drain path starts at MN4's drain, which comes down to about 0.5 V at the hot corners.
# Saturation sets in near phit (sqrt(1 + i_f) + 3), about 0.1 V for the weak-inversion pair but 0.34 V
# (27 C) to 0.40 V (85 C) at level 100, so the highest levels' rows at 0.3 V are triode figures that
# no cell reads.
DRAIN_POINTS = (0.3, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5)
# The current share of a stack reaches level 100, because MN1 runs at levels up to about 40
DRAIN_LEVELS = (0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
DRAIN_STEP = 0.01
GATE_STEP = 0.002
GATE_DIGITS = 6
SERIES = (2, 3, 5, 7, 10, 20, 50)
# SCM1 is drawn from the 1 and 2 um nfet rows of 20 um, and the simple cells at i_f1 = 30 need its
# stacks past 50 segments (MN2 of simple_k2_if30 about 85), so those two geometries take longer stacks
LONG_SERIES = (100, 200)
LONG_GEOMETRIES = {(NFET, 1.0, 20.0), (NFET, 2.0, 20.0)}

# The stack table holds a coarser grid than the drain deck simulates, to keep its size down; the
# share moves by a few percent between these points. MN3 of a cell with MP1 doubled reads level 0.003.
STACK_LEVELS = (0.003, 0.01, 0.1, 1.0, 10.0)
STACK_POINTS = (0.3, 0.5, 1.5, 2.5, 3.5)

# The subset's second simulation of the stacks, against the stack rows. At level 10 every stack of
# the subset keeps at least 1.6 % more than 1/N, so the bound catches a share of 1/N there.
STACK_CHECK = {"levels": (0.1, 10.0), "vds": 1.5, "series": (2, 7)}
# The current share of a stack is tabulated at the drain voltage of the level rows, SATURATION, and the
# second simulation of the stacks checks it there too, at two of the table's levels and at two levels
# between them, where the tool reads the table's spline
CURRENT_BETWEEN = (0.5, 5.0)
CHECK_FIGURES = ("drain", "current", "between")
STACK_CHECK_BOUND = 0.01

# The default reltol and abstol leave up to 0.8 % of error in currents below 1 nA, and gmin
# across the drain junction adds 2 pA at 2 V, so both are tightened for the fits. In the drain
# deck gmin adds gmin/ID to gds/ID, a fifth of the share of twenty n1l20 at level 0.01 (7 pA)
# at 1e-15 S, so it is taken lower there.
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15"
DRAIN_OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18"
RUN_LIMIT = 600
PROGRESS_EVERY = 20.0          # s between progress lines, besides one for each corner point finished

COLUMNS = EXTRACTED_COLUMNS
LEVEL_COLUMNS = ("model", "corner", "temp_c", "method", "segment", "w_um", "l_um", "level", "n", "vt0_v", "is_a",
                 "ish_a", "phit_factor", "worst_error")
DRAIN_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "level", "vg_v", "vds_v",
                 "dibl_mv_per_v", "gds_per_id")
STACK_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "series", "level", "vds_v", "share")
STACK_CHECK_COLUMNS = ("model", "corner", "temp_c", "segment", "series", "level", "vds_v", "figure", "share",
                       "second_share")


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


def _device(name, drain, source, geometry):
    return f"x{name} {drain} g {source} 0 {geometry.model} w={_number(geometry.w)} l={_number(geometry.l)}"


def series_of(geometry):
    """The stack counts that the drain deck of geometry simulates."""
    if (geometry.model, float(geometry.w), float(geometry.l)) in LONG_GEOMETRIES:
        return SERIES + LONG_SERIES
    return SERIES


def drain_deck(geometry, header, gates):
    """One segment and a stack of each count of series_of(geometry) on one gate, source and body at ground, each
    drain fed from vdrain through its own sense source. The drain is swept DRAIN_STEP either side of
    each point of DRAIN_POINTS at each of gates and GATE_STEP either side."""
    _known(geometry.model)
    sign = MODELS[geometry.model][1]
    lines = [f"{geometry.segment} drain and stack sweeps", f".include {header}", DRAIN_OPTIONS,
             "vgate g 0 0", f"vdrain d 0 {_number(sign * SATURATION)}",
             "vsense1 d one 0", _device("one", "one", "0", geometry)]
    for series in series_of(geometry):
        nodes = [f"top{series}"] + [f"s{series}_{k}" for k in range(1, series)] + ["0"]
        lines.append(f"vsense{series} d top{series} 0")
        lines += [_device(f"s{series}_{k}", nodes[k], nodes[k + 1], geometry) for k in range(series)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    senses = " ".join(f"i(vsense{series})" for series in (1,) + series_of(geometry))
    for level_index, gate in enumerate(gates):
        # each stop sits half a step past the third value so that rounding keeps exactly three
        span = (gate - GATE_STEP, gate + 1.5 * GATE_STEP, GATE_STEP)
        for point_index, point in enumerate(DRAIN_POINTS):
            drain = (point - DRAIN_STEP, point + 1.5 * DRAIN_STEP, DRAIN_STEP)
            lines += [f"dc vdrain {_range(drain, sign)} vgate {_range(span, sign)}",
                      f"wrdata drain{level_index}_{point_index}.txt {senses} v(g)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def stack_check_deck(geometry, header, gate, vds, counts):
    """A second simulation of the stacks of counts: one segment and each stack as a chain of one
    subcircuit, at two operating points, VDS - DRAIN_STEP and VDS + DRAIN_STEP."""
    _known(geometry.model)
    sign = MODELS[geometry.model][1]
    lines = [f"{geometry.segment} stack check", f".include {header}", DRAIN_OPTIONS,
             ".subckt segment drain gate source",
             f"xm drain gate source 0 {geometry.model} w={_number(geometry.w)} l={_number(geometry.l)}",
             ".ends",
             f"vgate g 0 {_number(sign * gate)}", f"vdrain d 0 {_number(sign * (vds - DRAIN_STEP))}",
             "vchain1 d c1_0 0", "xc1_0 c1_0 g 0 segment"]
    for count in counts:
        lines.append(f"vchain{count} d c{count}_0 0")
        for k in range(count):
            below = "0" if k == count - 1 else f"c{count}_{k + 1}"
            lines.append(f"xc{count}_{k} c{count}_{k} g {below} segment")
    names = " ".join(f"i(vchain{count})" for count in (1,) + tuple(counts))
    lines += [".control", "set numdgt=15", "op", f"print {names}",
              f"alter vdrain dc = {_number(sign * (vds + DRAIN_STEP))}", "op", f"print {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^i\(vchain(\d+)\)\s*=\s*(\S+)\s*$", re.M)


def chain_currents(output, counts, sign, what="stack check"):
    """{count: [current at VDS - DRAIN_STEP, current at VDS + DRAIN_STEP]} of one segment and of counts from
    the printed currents of stack_check_deck; each must be two positive numbers."""
    found = {}
    for name, value in PRINTED.findall(output):
        try:
            found.setdefault(int(name), []).append(sign * float(value))
        except ValueError:
            raise ExtractError(f"{what}: i(vchain{name}) = {value} is not a number") from None
    for count in (1,) + tuple(counts):
        values = found.get(count, [])
        if len(values) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
            raise ExtractError(f"{what}: expected two positive currents of i(vchain{count}), found {values}")
    return found


def read_stack_check(output, counts, sign, what="stack check"):
    """The shares of counts from the printed currents of stack_check_deck, in order of counts."""
    found = chain_currents(output, counts, sign, what)
    shares = []
    one = math.log(found[1][1] / found[1][0])
    if not one > 0:
        raise ExtractError(f"{what}: the current of one segment does not rise with VDS")
    for count in counts:
        shares.append(math.log(found[count][1] / found[count][0]) / one)
    return shares


def read_current_check(output, counts, sign, what="stack check", with_current=False):
    """The current shares of counts (count times the stack's current over one segment's) from the printed
    currents of stack_check_deck, each at the middle of its two operating points (the geometric mean)."""
    found = chain_currents(output, counts, sign, what)
    one = math.sqrt(found[1][0] * found[1][1])
    shares = [count * math.sqrt(found[count][0] * found[count][1]) / one for count in counts]
    return (one, shares) if with_current else shares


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


def global_source_span(gates, vs, currents, model):
    """The gates and source voltages of the source sweep that the global source fit takes."""
    low, high = GLOBAL_SOURCE_GATES[model]
    keep_gates = [index for index, gate in enumerate(gates) if low - 1e-6 <= gate <= high + 1e-6]
    keep_source = vs >= GLOBAL_SOURCE_START - 1e-6
    return ([gates[index] for index in keep_gates], vs[keep_source],
            [currents[index][keep_source] for index in keep_gates])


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


@dataclass
class Tables:
    """The rows of one or more geometries, as the bench writes them."""
    rows: list = field(default_factory=list)
    levels: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    stack: list = field(default_factory=list)
    current: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    left: list = field(default_factory=list)

    def extend(self, other):
        for name in ("rows", "levels", "drain", "stack", "current", "checks", "left"):
            getattr(self, name).extend(getattr(other, name))


def characterise(geometry, point, folder, check=False):
    """Every row of one geometry (Tables); fails past any bound. With check, also the second
    simulation of the stacks of STACK_CHECK."""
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
        gates, vs, currents = [block[0, 2] for block in blocks], blocks[0][:, 0], [block[:, 1] for block in blocks]
        source = extract.fit_source(*global_source_span(gates, vs, currents, geometry.model), span, point.temp,
                                    "source sweep")
    except ExtractError as error:
        raise ExtractError(f"{where}: {error}") from None

    check_bounds(where, gate, source)
    tables = Tables([table_row(geometry, point, "gate", gate), table_row(geometry, point, "source", source)])
    least = FLOOR_MULTIPLE * gate_data[0, 1]
    try:
        for level in LEVELS if has_levels(geometry) else ():
            fit = edge_fit(tables, geometry, point, "gate", level, gate.i_s, least, lambda: extract.fit_gate_level(
                gate_data[:, 0], gate_data[:, 1], level, gate, point.temp, f"gate sweep at level {level:g}", least))
            if fit:
                tables.levels.append(level_row(geometry, point, "gate", level, fit.n, fit.vt0, fit.i_s, 1.0,
                                               fit.worst_error))
        rising = rising_gates(gates, vs, currents)
        for level in LEVELS if has_levels(geometry) else ():
            fit = edge_fit(tables, geometry, point, "source", level, source.i_s, least,
                           lambda: extract.read_source_level(rising[0], vs, rising[1], level, source, point.temp,
                                                             "source sweep", least))
            if fit:
                tables.levels.append(level_row(geometry, point, "source", level, source.n,
                                               fit.vg - source.n * fit.vp, fit.i_s, fit.factor, fit.worst_error))
    except ExtractError as error:
        raise ExtractError(f"{where}: {error}") from None
    tables.levels, left = judge_levels(where, tables.levels)
    tables.left += left

    phit = acm.thermal_voltage(point.temp)
    drain_gates = [level_gate(gate, phit, level) for level in DRAIN_LEVELS]
    _run(drain_deck(geometry, point.header, drain_gates), folder / "drain", geometry, point)
    names = ["v-sweep"] + [f"i(vsense{series})" for series in (1,) + series_of(geometry)] + ["v(g)"]
    try:
        for level_index, (level, vg) in enumerate(zip(DRAIN_LEVELS, drain_gates)):
            for point_index, vds in enumerate(DRAIN_POINTS):
                name = f"drain{level_index}_{point_index}.txt"
                data = sign * read_sweep(folder / "drain" / name, names)
                below, middle, above = split_blocks(data, 3, 3, name)
                what = f"drain sweep at level {level:g}, VDS = {vds:g} V"
                figure, = extract.drain_figures(middle[:, 0], below[:, 1], middle[:, 1], above[:, 1], GATE_STEP,
                                                (vds,), what)
                row = drain_row(geometry, point, level, vg, figure)
                refuse(supply.drain_refusal(*map(float, (row[6], row[8], row[9], row[10]))), what)
                tables.drain.append(row)
                for column, series in enumerate(series_of(geometry), start=2):
                    share = extract.stack_share(middle[:, 0], middle[:, 1], middle[:, column], vds,
                                                f"{what}, {series} in series")
                    if level in STACK_LEVELS and vds in STACK_POINTS or level in STACK_CHECK["levels"]:
                        row = stack_row(geometry, point, series, level, vds, share)
                        reason = supply.stack_refusal(series, level, vds, float(row[9]))
                        if reason:
                            tables.left.append(left_row("stack", row, f"{reason} (printed {row[9]})"))
                        else:
                            tables.stack.append(row)
                    if abs(vds - SATURATION) < 1e-9:
                        one, current = extract.current_share(middle[:, 0], middle[:, 1], middle[:, column], vds,
                                                             series, f"{what}, {series} in series")
                        row = current_row(geometry, point, series, level, one, current)
                        refuse(params.current_refusal(geometry.w, geometry.l, series, level, float(row[8]),
                                                      float(row[9])), f"{what}, {series} in series")
                        tables.current.append(row)
    except ExtractError as error:
        raise ExtractError(f"{where}: {error}") from None

    if check:
        tables.checks += stack_checks(geometry, point, folder, gate, tables)
    return tables


def table_share(rows, count, one, what="stack check"):
    """The current share of count segments in series that the stack current rows of one geometry give, on
    the spline that the tool reads, at one segment's current one (A). A current outside the rows fails."""
    points = sorted((math.log(float(row[8])), float(row[9])) for row in rows if row[6] == str(count))
    try:
        curve = ShareCurve([x for x, _ in points], [y for _, y in points])
    except ParameterError as error:
        raise ExtractError(f"{what}: the stack current rows of {count} in series: {error}") from None
    if not curve.covers(math.log(one)):
        raise ExtractError(f"{what}: one segment carries {one:.4g} A, outside the stack current rows of {count} "
                           "in series")
    return float(curve(math.log(one)))


def level_gate(gate, phit, level):
    """The gate voltage of level by the gate fit, to GATE_DIGITS decimals. The fits repeat only to about
    1e-11 V from one process to another, so a gate printed to nine digits can move by 1 nV between the
    full run and the CI subset, which moves the drain share of long stacks at low levels in its fourth
    digit."""
    return round(gate.vt0 + gate.n * phit * acm.level_voltage(level), GATE_DIGITS)


def check_points():
    """(figure, level, VDS) of the second simulation of the stacks."""
    return ([("drain", level, STACK_CHECK["vds"]) for level in STACK_CHECK["levels"]]
            + [("current", level, SATURATION) for level in STACK_CHECK["levels"]]
            + [("between", level, SATURATION) for level in CURRENT_BETWEEN])


def stack_checks(geometry, point, folder, gate, tables):
    """Rows of the second simulation of the stacks of STACK_CHECK["series"], each against the table: the
    drain share at a tabulated point, the current share at a tabulated level, and the current share
    between the table's levels against its spline at the simulated current of one segment."""
    where = _where(geometry, point)
    sign = MODELS[geometry.model][1]
    phit = acm.thermal_voltage(point.temp)
    printed = {(row[6], row[7], row[8]): row[9] for row in tables.stack}
    printed_current = {(row[6], row[7]): row[9] for row in tables.current}
    counts = STACK_CHECK["series"]
    rows = []
    for index, (figure, level, vds) in enumerate(check_points()):
        voltage = level_gate(gate, phit, level)
        deck = stack_check_deck(geometry, point.header, voltage, vds, counts)
        folder_check = folder / f"stack_check{index}"
        folder_check.mkdir(parents=True, exist_ok=True)
        try:
            output = run_ngspice(deck, folder_check, RUN_LIMIT)
            if figure == "drain":
                shares = read_stack_check(output, counts, sign)
            else:
                one, shares = read_current_check(output, counts, sign, with_current=True)
        except (BenchError, ExtractError) as error:
            raise ExtractError(f"{where}: stack check of the {figure} share at level {level:g}: {error}") from None
        for count, share in zip(counts, shares):
            if figure == "drain":
                table_value = printed.get((str(count), f"{level:g}", f"{vds:g}"))
                if table_value is None:
                    raise ExtractError(f"{where}: the stack row of {count} at level {level:g} was left out, so the "
                                       "stack check has nothing to compare")
            elif figure == "current":
                table_value = printed_current[(str(count), f"{level:g}")]
            else:
                table_value = f"{table_share(tables.current, count, one, f'{where}, level {level:g}'):.4g}"
            rows.append([geometry.model, point.corner, f"{point.temp:g}", geometry.segment, str(count),
                         f"{level:g}", f"{vds:g}", figure, table_value, f"{share:.4g}"])
    return rows


def has_levels(geometry):
    return geometry.l >= LEVEL_LEAST_L - 1e-9


# Rows that the readers would refuse. A stack share of zero or below is left out. It comes from
# fifty to two hundred segments at levels 0.003 and 0.01, whose current moves by a few parts per
# million over the 20 mV of drain, near the simulator's reltol. The stack reader refuses a stack that lacks a point of
# the grid, so the hole is never read across. A level row is left out only at the lowest level, where
# it shortens the ladder instead of leaving a hole in it. A drain or stack current row that the reader
# would refuse stops the run.

LEFT_COLUMNS = ("table", "model", "corner", "temp_c", "method", "segment", "series", "level", "vds_v", "reason")
LEFT_FILE = "left_out.csv"


def left_row(name, row, reason):
    """The LEFT_COLUMNS row of a levels or stack row that is left out."""
    if name == "levels":
        return [name, row[0], row[1], row[2], row[3], row[4], "", row[7], "", reason]
    return [name, row[0], row[1], row[2], "", row[3], row[6], row[7], row[8], reason]


def left_key(row):
    """The key (as KEYS gives it) of the row that a LEFT_COLUMNS row stands for."""
    if row[0] == "levels":
        return tuple(row[1:6]) + (row[7],)
    return tuple(row[1:4]) + tuple(row[5:9])


def describe_left(row):
    table, _, corner, temp, method, segment, series, level, vds, reason = row
    if table == "levels":
        what = f"the {method} row of {segment} at level {level}"
    else:
        what = f"the stack row of {series} {segment} at level {level} and VDS = {vds} V"
    return f"{what} at {corner}, {temp} C: {reason}"


def refuse(reason, what):
    if reason:
        raise ExtractError(f"{what}: the reader would refuse the row: {reason}")


def rising_gates(gates, vs, currents):
    """The gates and currents of the source sweep from the last gate at which the current at VS = 0 does not
    rise. At -40 C the pfet's lowest gates leave that current on the leakage floor, where it wanders."""
    if any(np.any(np.asarray(current) <= 0) for current in currents):
        return gates, currents
    at_zero = [np.interp(0.0, vs, np.log(current)) for current in currents]
    start = max([0] + [index for index in range(1, len(at_zero)) if at_zero[index] <= at_zero[index - 1]])
    return gates[start:], currents[start:]


def edge_fit(tables, geometry, point, method, level, specific, least, fit):
    """fit() at level; None, with the row left out, where level is the lowest and the leakage floor lies
    above its window's centre or the fit fails."""
    if level == LEVELS[0] and level * specific < least:
        reason = (f"the window's centre, {level * specific:.3g} A, lies below {FLOOR_MULTIPLE:g} times the current "
                  f"at zero gate voltage, {least:.3g} A")
    else:
        try:
            return fit()
        except ExtractError as error:
            if level != LEVELS[0]:
                raise
            reason = str(error)
    tables.left.append(["levels", geometry.model, point.corner, f"{point.temp:g}", method, geometry.segment, "",
                        f"{level:g}", "", reason])
    return None


def judge_levels(where, rows):
    """(kept rows, left rows) of one geometry's level rows. A row of the lowest level that misses its bound
    or that the reader refuses is left out; at any other level either stops the run."""
    check_level_bound(where, [row for row in rows if float(row[7]) != LEVELS[0]])
    kept, left = [], []
    for row in rows:
        level = float(row[7])
        reason = params.level_refusal(*map(float, row[5:]))
        if not reason and level == LEVELS[0] and float(row[-1]) > level_bound(level):
            reason = (f"off by up to {100 * float(row[-1]):.2f} % of the current, over the bound of "
                      f"{100 * level_bound(level):g} %")
        if reason and level == LEVELS[0]:
            left.append(left_row("levels", row, reason))
        elif reason:
            raise ExtractError(f"{where}: the {row[3]} row at level {row[7]}: the reader would refuse it: {reason}")
        else:
            kept.append(row)
    return kept, left


def check_bounds(where, gate, source):
    """Stops on a fit whose worst current error, or a VG(VP) whose worst residual, is past its bound."""
    for method, worst in (("gate", gate.worst_error), ("source", source.worst_error)):
        if worst > extract.FIT_BOUND:
            raise ExtractError(f"{where}: the {method} fit is off by up to {100 * worst:.2f} % of the current, "
                               f"over the bound of {100 * extract.FIT_BOUND:g} %")
    if source.line_error > extract.LINE_BOUND:
        raise ExtractError(f"{where}: VG against VP departs from its cubic by {1e3 * source.line_error:.2f} mV, "
                           f"over the bound of {1e3 * extract.LINE_BOUND:g} mV")


def level_bound(level):
    return LEVEL_BOUNDS[extract.holds_slope(level)]


def check_level_bound(where, rows):
    """Stops on the level row whose worst current error is furthest past its bound, if any is."""
    if not rows:
        return
    worst = greatest(rows, lambda row: float(row[-1]) - level_bound(float(row[7])))
    if float(worst[-1]) > level_bound(float(worst[7])):
        raise ExtractError(f"{where}: the {worst[3]} fit at level {worst[7]} is off by up to "
                           f"{100 * float(worst[-1]):.2f} % of the current, over the bound of "
                           f"{100 * level_bound(float(worst[7])):g} %")


def table_row(geometry, point, method, fit):
    common = [geometry.model, point.corner, f"{point.temp:g}", method, geometry.segment, f"{geometry.w:g}",
              f"{geometry.l:g}", f"{fit.n:.4f}", f"{fit.vt0:.4f}", f"{fit.i_s:.4e}",
              f"{fit.i_s * geometry.l / geometry.w:.4e}"]
    if method == "gate":
        return common + ["1.0000", "", f"{fit.worst_error:.4f}"]
    return common + [f"{fit.factor:.4f}", f"{fit.peak:.4f}", f"{fit.worst_error:.4f}"]


def level_row(geometry, point, method, level, n, vt0, specific, factor, worst):
    return [geometry.model, point.corner, f"{point.temp:g}", method, geometry.segment, f"{geometry.w:g}",
            f"{geometry.l:g}", f"{level:g}", f"{n:.4f}", f"{vt0:.4f}", f"{specific:.4e}",
            f"{specific * geometry.l / geometry.w:.4e}", f"{factor:.4f}", f"{worst:.4f}"]


def drain_row(geometry, point, level, vg, figure):
    return [geometry.model, point.corner, f"{point.temp:g}", geometry.segment, f"{geometry.w:g}",
            f"{geometry.l:g}", f"{level:g}", f"{vg:.4f}", f"{figure.vds:g}", f"{figure.dibl:.4g}",
            f"{figure.gds_id:.4g}"]


def stack_row(geometry, point, series, level, vds, share):
    return [geometry.model, point.corner, f"{point.temp:g}", geometry.segment, f"{geometry.w:g}",
            f"{geometry.l:g}", str(series), f"{level:g}", f"{vds:g}", f"{share:.4g}"]


def current_row(geometry, point, series, level, one, share):
    return [geometry.model, point.corner, f"{point.temp:g}", geometry.segment, f"{geometry.w:g}",
            f"{geometry.l:g}", str(series), f"{level:g}", f"{one:.4e}", f"{share:.4g}"]


def _csv(rows, columns):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return handle.getvalue()


# The command bench

OUTPUTS = {"rows": ("rows.csv", COLUMNS), "levels": ("levels.csv", LEVEL_COLUMNS),
           "drain": ("drain.csv", DRAIN_COLUMNS), "stack": ("stack.csv", STACK_COLUMNS),
           "current": ("current.csv", CURRENT_COLUMNS), "checks": ("stack_check.csv", STACK_CHECK_COLUMNS)}


def bench(subset=False):
    """One corner and temperature under signoff sim: every geometry, then one file of rows for each
    table, and in the subset the second simulation of the stacks."""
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
    tables = Tables()
    for geometry in grid(subset=subset):
        tables.extend(characterise(geometry, point, folder / geometry.segment, check=subset))
    for name, (file_name, columns) in OUTPUTS.items():
        if name != "checks" or subset:
            write_table(folder / file_name, _csv(getattr(tables, name), columns).splitlines())
    write_table(folder / LEFT_FILE, _csv(tables.left, LEFT_COLUMNS).splitlines())
    print(f"geometries = {len(tables.rows) // 2}")
    print(f"worst_error = {max(float(row[-1]) for row in tables.rows):.4f}")
    print(f"worst_level_error = {max(float(row[-1]) for row in tables.levels):.4f}")
    print(f"left_out = {len(tables.left)}")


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


def expected_keys(subset):
    """The key of every row that the bench must give, by table."""
    geometries = grid(subset=subset)
    points = [(corner, f"{temp:g}") for corner, temp in corner_points(subset)]
    keys = {name: set() for name in OUTPUTS}
    for corner, temp in points:
        for geometry in geometries:
            common = (geometry.model, corner, temp)
            for method in METHODS:
                keys["rows"].add(common + (method, geometry.segment))
                if has_levels(geometry):
                    keys["levels"] |= {common + (method, geometry.segment, f"{level:g}") for level in LEVELS}
            for level in DRAIN_LEVELS:
                keys["current"] |= {common + (geometry.segment, str(series), f"{level:g}")
                                    for series in series_of(geometry)}
                for vds in DRAIN_POINTS:
                    keys["drain"].add(common + (geometry.segment, f"{level:g}", f"{vds:g}"))
                    if level in STACK_LEVELS and vds in STACK_POINTS or level in STACK_CHECK["levels"]:
                        keys["stack"] |= {common + (geometry.segment, str(series), f"{level:g}", f"{vds:g}")
                                          for series in series_of(geometry)}
            if subset:
                keys["checks"] |= {common + (geometry.segment, str(count), f"{level:g}", f"{vds:g}", figure)
                                   for count in STACK_CHECK["series"] for figure, level, vds in check_points()}
    return keys


# Positions of the key fields of each table's rows
KEYS = {"rows": (0, 1, 2, 3, 4), "levels": (0, 1, 2, 3, 4, 7), "drain": (0, 1, 2, 3, 6, 8),
        "stack": (0, 1, 2, 3, 6, 7, 8), "current": (0, 1, 2, 3, 6, 7), "checks": (0, 1, 2, 3, 4, 5, 6, 7)}

# Columns that hold text; every other field must be a finite number, peak_gms may be empty
TEXT_COLUMNS = ("model", "corner", "method", "segment", "figure")


def collect(folders, subset):
    """The rows of every run folder by table, checked against the expected corner points,
    geometries, levels, drain voltages and series counts, where a row left out counts as given; the
    rows left out are under "left"."""
    names = [name for name in OUTPUTS if name != "checks" or subset]
    tables = {name: [] for name in names}
    left = []
    for folder in folders:
        for name in names:
            file_name, columns = OUTPUTS[name]
            tables[name] += _read_rows(folder / file_name, columns)
        left += read_left(folder / LEFT_FILE)
    expected = expected_keys(subset)
    for name in names:
        keys = [tuple(row[index] for index in KEYS[name]) for row in tables[name]]
        keys += [left_key(row) for row in left if row[0] == name]
        if len(set(keys)) != len(keys):
            raise ExtractError(f"a row of {OUTPUTS[name][0]} stands twice in the bench output")
        if set(keys) != expected[name]:
            missing = sorted(expected[name] - set(keys))[:5]
            extra = sorted(set(keys) - expected[name])[:5]
            raise ExtractError(f"the bench output of {OUTPUTS[name][0]} lacks rows {missing} or holds unexpected "
                               f"rows {extra}")
    geometries = grid(subset=subset)
    found = {name: sort_table(name, rows, geometries) for name, rows in tables.items()}
    orders = {name: row_order(name, geometries) for name in ("levels", "stack")}
    found["left"] = sorted(left, key=lambda row: (row[0], orders[row[0]](stand_in(row))))
    return found


def read_left(path):
    """The LEFT_COLUMNS rows of a bench's file of rows left out."""
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    rows = list(csv.reader(line for line in path.read_text().splitlines() if line and not line.startswith("#")))
    if not rows or tuple(rows[0]) != LEFT_COLUMNS:
        raise ExtractError(f"{path}: not a table of {', '.join(LEFT_COLUMNS)}")
    for row in rows[1:]:
        if len(row) != len(LEFT_COLUMNS) or row[0] not in ("levels", "stack") or not row[-1]:
            raise ExtractError(f"{path}: a row that is not a levels or stack row left out with its reason")
    return rows[1:]


def stand_in(row):
    """A row of the table that a LEFT_COLUMNS row stands for, with its key fields alone filled in."""
    fields = [""] * len(OUTPUTS[row[0]][1])
    for index, value in zip(KEYS[row[0]], left_key(row)):
        fields[index] = value
    return fields


def _read_rows(path, columns):
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != columns:
        raise ExtractError(f"{path}: not a table of {', '.join(columns)}")
    rows = [row for row in reader]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise ExtractError(f"{path}: a row of the wrong length")
        for name, value in zip(columns, row):
            if name in TEXT_COLUMNS or (name == "peak_gms" and value == ""):
                continue
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not math.isfinite(number_value):
                raise ExtractError(f"{path}: row {number}: {name} = {value!r} is not a number")
    return rows


SEGMENT_COLUMN = {"rows": 4, "levels": 4, "drain": 3, "stack": 3, "current": 3, "checks": 3}


def row_order(name, geometries=None):
    """The sort key of a table's rows: model, corner, temperature, the grid's order and then the table's
    own keys."""
    positions = {(g.model, g.segment): index for index, g in enumerate(geometries or grid())}
    segment = SEGMENT_COLUMN[name]
    rest = [index for index in KEYS[name] if index > 2 and index != segment]

    def key(row):
        tail = tuple(METHODS.index(row[index]) if index == 3 and name in ("rows", "levels")
                     else CHECK_FIGURES.index(row[index]) if name == "checks" and index == 7
                     else float(row[index]) for index in rest)
        return (list(MODELS).index(row[0]), CORNERS.index(row[1]), float(row[2]),
                positions.get((row[0], row[segment]), len(positions))) + tail
    return key


def sort_table(name, rows, geometries=None):
    return sorted(rows, key=row_order(name, geometries))


def sort_rows(rows, geometries=None):
    return sort_table("rows", rows, geometries)


def sort_drain(rows, geometries=None):
    return sort_table("drain", rows, geometries)


def generated_line(command):
    return (f"# generated by {command} (nutbias.sweep, signoff's corner headers through signoff sim); "
            "do not edit")


def write(tables, command, paths):
    """Writes the tables (rows, levels, drain, stack, current) to paths, a dict of the same keys, each with a
    comment line for every row left out of it."""
    for name, path in paths.items():
        left = [f"# left out: {describe_left(row)}" for row in tables.get("left", []) if row[0] == name]
        write_table(path, [generated_line(command)] + left + _csv(tables[name], OUTPUTS[name][1]).splitlines())


def compare(tables, paths):
    """Differences between fresh rows and the committed tables, field by field as printed, and the rows
    left out here that the tables hold."""
    problems = []
    for name, path in paths.items():
        columns = OUTPUTS[name][1]
        committed = {tuple(row[index] for index in KEYS[name]): row for row in _read_rows(Path(path), columns)}
        for row in tables.get("left", []):
            if row[0] == name and left_key(row) in committed:
                problems.append(f"{path}: {describe_left(row)}; left out here, the table holds it")
        for row in tables[name]:
            key = tuple(row[index] for index in KEYS[name])
            if key not in committed:
                problems.append(f"{path}: no row {', '.join(key)}")
                continue
            for column, new, old in zip(columns, row, committed[key]):
                if new != old:
                    problems.append(f"{path}: {', '.join(key)}: {column} is {new}, the table has {old}")
    return problems


def judge_stack_checks(rows):
    """The stack shares of the second simulation that differ from the table's by more than
    STACK_CHECK_BOUND, as problems."""
    if not rows:
        return ["the bench gave no second simulation of the stacks"]
    problems = []
    for row in rows:
        share, second = float(row[8]), float(row[9])
        if not (share > 0 and abs(second / share - 1.0) <= STACK_CHECK_BOUND):
            problems.append(f"{' '.join(row[:4])} x {row[4]} at level {row[5]}, VDS = {row[6]} V: {row[7]} share "
                            f"{row[8]} in the table, {row[9]} in a second simulation, more than "
                            f"{100 * STACK_CHECK_BOUND:g} % apart")
    return problems


TABLE_NAMES = {"rows": "parameter", "levels": "level", "drain": "drain", "stack": "stack", "current": "stack current"}


def table_paths(args):
    return {"rows": Path(args.table), "levels": Path(args.levels), "drain": Path(args.drain),
            "stack": Path(args.stack), "current": Path(args.current)}


def run(args, argv):
    """`nutbias extract`: the whole grid into the tables, or the CI subset against them."""
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        raise ExtractError(f"--jobs {args.jobs} is outside 1 to {os.cpu_count()}")
    out = RUNS / ("check" if args.check else "full")
    folders, elapsed = simulate(args.check, args.jobs, out)
    tables = collect(folders, args.check)
    paths = table_paths(args)
    counts = ", ".join(f"{len(tables[name])} {TABLE_NAMES[name]} rows" for name in paths)
    for row in tables["left"]:
        print(f"extract: left out {describe_left(row)}")
    counts += f", {len(tables['left'])} left out"
    if args.check:
        problems = compare(tables, paths) + judge_stack_checks(tables["checks"])
        for problem in problems:
            print(f"extract-check: {problem}")
        print(f"extract-check: {counts} and {len(tables['checks'])} stack checks in {elapsed:.0f} s, "
              f"{'FAIL' if problems else 'PASS'}")
        return 1 if problems else 0
    write(tables, "nutbias " + shlex.join(argv), paths)
    print(f"extract: wrote {', '.join(str(path) for path in paths.values())} ({counts}) in {elapsed:.0f} s")
    return 0


def add_arguments(parser):
    parser.add_argument("--jobs", "-j", type=int, default=3, help="corner points simulated at once (default 3)")
    parser.add_argument("--table", default=str(TABLE), help=f"parameter table (default {TABLE})")
    parser.add_argument("--levels", default=str(LEVEL_TABLE), help=f"table by inversion level (default {LEVEL_TABLE})")
    parser.add_argument("--drain", default=str(DRAIN_TABLE), help=f"drain table (default {DRAIN_TABLE})")
    parser.add_argument("--stack", default=str(STACK_TABLE), help=f"stack share table (default {STACK_TABLE})")
    parser.add_argument("--current", default=str(CURRENT_TABLE),
                        help=f"stack current share table (default {CURRENT_TABLE})")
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
