"""Drain terms of a cell: the threshold offsets that the drain voltages give the loop at a supply, and
the output current, line regulation and slope at 2.2 V that follow (Predictions of the tool against
ngspice, section How each figure is found)."""

from __future__ import annotations

import csv
import math
from pathlib import Path

import numpy as np

from nutbias import loop, params
from nutbias.predictbench import LOAD

DRAIN = Path("data/g5v0d10v5_drain.csv")
STACK = Path("data/g5v0d10v5_stack.csv")
DRAIN_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "level", "vg_v", "vds_v",
                 "dibl_mv_per_v", "gds_per_id")
STACK_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "series", "level", "vds_v", "share")
TEXT = ("model", "corner", "segment")

LINE_POINTS = (2.2, 3.3, 3.6)    # as tb/line.spice
SLOPE_POINTS = (2.15, 2.2, 2.25)  # as tb/lowvdd.spice at 2.2 V

# Devices whose drain voltage follows the supply in the symmetric cell, with the net on the drain
DRAIN_NODES = {"MN3": "vbp", "MP2": "vbn", "MP3": "g1", "MP4": "g2", "MPO": "iout"}


class SupplyError(RuntimeError):
    """A drain table or a lookup that can't give a supply term."""


class Rows(dict):
    """Rows of one corner and temperature by segment, with what a lookup must refuse and why in refused."""

    def __init__(self, path, rows, refused, counts=()):
        super().__init__(rows)
        self.path = Path(path)
        self.refused = dict(refused)
        self.counts = tuple(counts)


def segment_rows(table, segment, what):
    """The rows of segment in table; a refused or missing segment fails."""
    refused = getattr(table, "refused", {})
    if segment in refused:
        raise SupplyError(refused[segment])
    if segment not in table:
        raise SupplyError(f"no {what} rows of {segment} in {getattr(table, 'path', what + ' table')}")
    return table[segment]


def _body(path, columns):
    """(path, lines past the header) of a table whose header must be columns."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror or error}") from None
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != columns:
        raise SupplyError(f"{path}: not a table of {', '.join(columns)}")
    return path, lines[reader.line_num:]


def _parsed(path, number, fields, columns, text):
    """The row's fields with every column but text as a float; a short or long row, a field that does not
    parse or a temperature that is not finite fails the whole table."""
    if len(fields) != len(columns):
        raise SupplyError(f"{path}: row {number} has {len(fields)} fields, not {len(columns)}")
    try:
        row = {name: field if name in text else float(field) for name, field in zip(columns, fields)}
    except ValueError:
        raise SupplyError(f"{path}: row {number} does not parse") from None
    if not math.isfinite(row["temp_c"]):
        raise SupplyError(f"{path}: row {number}: the temperature is not a number")
    return row


def _columns(path, columns):
    """Every row of a drain or stack table (params.Columns)."""
    path, body = _body(path, columns)

    def check_rows():
        for number, fields in enumerate(csv.reader(body), 2):
            _parsed(path, number, fields, columns, TEXT)

    return params.table_columns(body, columns, TEXT, check_rows, errors=SupplyError)


def _at_place(path, columns, corner, temp):
    """(path, row numbers, {column: array}) of the rows of one corner and temperature of a table, which is
    parsed once for every place; every row of the table must parse."""
    whole = params.parsed_once(path, _columns, columns)
    whole.check()
    index = whole.rows_at(corner)
    index = index[np.abs(whole.numbers["temp_c"][index] - temp) <= 1e-9]
    found = {name: values[index] for name, values in (whole.text | whole.numbers).items()}
    return Path(path), (index + 2).tolist(), found


def drain_refusal(level, vds, dibl, gds_id):
    """Why the reader refuses a drain row, or None."""
    if not (math.isfinite(level) and level > 0):
        return "the level must be positive"
    if not all(math.isfinite(value) for value in (vds, dibl, gds_id)):
        return "VDS, DIBL and gds/ID must be numbers"
    return None


def drain_rows(corner, temp, path=DRAIN):
    """{segment: {(level, vds): (dibl mV/V, gds/ID 1/V)}} at one corner and temperature (Rows). A refused row
    refuses its segment."""
    found, numbers, place = _at_place(path, DRAIN_COLUMNS, corner, temp)
    columns = np.array([place[name] for name in ("level", "vds_v", "dibl_mv_per_v", "gds_per_id")])

    # drain_refusal runs only on the rows that it could refuse, to save its calls
    plain = np.isfinite(columns).all(axis=0) & (columns[0] > 0)
    selected = zip(numbers, place["segment"].tolist(), *columns.tolist(), plain.tolist())
    rows, refused = {}, {}
    for number, segment, level, vds, dibl, gds_id, sure in selected:
        reason = None if sure else drain_refusal(level, vds, dibl, gds_id)
        if reason:
            refused.setdefault(segment, f"{found}: row {number} ({segment} at {corner} and {temp:g} C): {reason}")
            continue
        rows.setdefault(segment, {})[(level, vds)] = (dibl, gds_id)
    if not rows and not refused:
        raise SupplyError(f"{path}: no rows at {corner} and {temp:g} C")
    return Rows(path, {segment: points for segment, points in rows.items() if segment not in refused}, refused)


def _between(points, x, what):
    """Linear interpolation in a sorted list of (x, y); a point past the ends fails."""
    if len(points) < 2 or not points[0][0] - 1e-9 <= x <= points[-1][0] + 1e-9:
        span = f"{points[0][0]:.4g} to {points[-1][0]:.4g}" if points else "nothing"
        raise SupplyError(f"{what} {x:.4g} is outside the table's {span}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 + 1e-9:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def _along_curves(curves, vds, what):
    """Each curve of [(group, [(x, y)])] read at every VDS of an array. A VDS outside any curve fails as
    _between fails at the first such point."""
    arrays = _arrays(curves)
    inside = np.ones(len(vds), dtype=bool)
    for xs, _ in arrays:
        inside &= (vds >= xs[0] - 1e-9) & (vds <= xs[-1] + 1e-9)
    if not inside.all():
        for _, curve in curves:
            _between(curve, float(vds[~inside][0]), what)
    return [np.interp(vds, xs, ys) for xs, ys in arrays]


def _arrays(curves):
    return _kept(curves, "arrays", lambda: [(np.array([x for x, _ in curve]), np.array([y for _, y in curve]))
                                            for _, curve in curves])


def _across(values, xs, x, what):
    """values (one array at each of the points xs, rising) read at x, linear between the two around it, as
    _between reads one value."""
    if len(xs) < 2 or not xs[0] - 1e-9 <= x <= xs[-1] + 1e-9:
        _between(list(zip(xs, [0.0] * len(xs))), x, what)
    for index in range(len(xs) - 1):
        if x <= xs[index + 1] + 1e-9:
            break
    x0, x1 = xs[index], xs[index + 1]
    return values[index] + (values[index + 1] - values[index]) * ((x - x0) / (x1 - x0))


def drain_value(table, segment, level, vds, column):
    """DIBL (column 0, V/V) or gds/ID (column 1, 1/V) of segment at level and vds, linear in VDS and in
    ln(level) between the tabulated levels. A level or VDS outside the table fails. vds may be an array."""
    curves = _grouped(segment_rows(table, segment, "drain"), lambda key, values: (key[0], key[1], values[column]),
                      column)
    if isinstance(vds, np.ndarray):
        values = _along_curves(curves, vds, f"{segment}: VDS of")
        value = _across(values, [math.log(tabulated) for tabulated, _ in curves], math.log(level),
                        f"{segment}: ln of the level")
        return value * 1e-3 if column == 0 else value
    by_level = [(math.log(tabulated), _between(curve, vds, f"{segment}: VDS of")) for tabulated, curve in curves]
    value = _between(by_level, math.log(level), f"{segment}: ln of the level")
    return value * 1e-3 if column == 0 else value


_GROUPS = {}


def _kept(owner, kind, build):
    """build() of owner, built once and kept with owner itself, so that a new owner never meets an old entry.
    Lookups repeat thousands of times over the same rows."""
    cached = _GROUPS.get((id(owner), kind))
    if cached is not None and cached[0] is owner:
        return cached[1]
    found = build()
    _GROUPS[(id(owner), kind)] = (owner, found)
    return found


def _grouped(rows, split, kind):
    """[(group, [(x, y) rising in x])] of one segment's rows, rising in group, where split(key, value)
    gives (group, x, y), grouped once for each rows dict."""
    def build():
        groups = {}
        for key, value in rows.items():
            group, x, y = split(key, value)
            groups.setdefault(group, []).append((x, y))
        return [(group, sorted(points)) for group, points in sorted(groups.items())]

    return _kept(rows, kind, build)


def stack_refusal(series, level, vds, share):
    """Why the reader refuses a stack row, or None."""
    if not (series == int(series) and series > 1):
        return "the series count must be a whole number above one"
    if not (math.isfinite(level) and level > 0):
        return "the level must be positive"
    if not math.isfinite(vds):
        return "VDS must be a number"
    if not (math.isfinite(share) and share > 0):
        return "the share must be positive"
    return None


def stack_rows(corner, temp, path=STACK):
    """{segment: {(series, level, vds): share}} at one corner and temperature (Rows, with the series counts
    of the corner and temperature in counts). A refused row refuses the stack of its segment and series
    count, and so does a stack that lacks a point that the other segments hold at that count, because a
    lookup would read across the hole. A row whose count is not a whole number above one refuses its
    segment."""
    found, numbers, place = _at_place(path, STACK_COLUMNS, corner, temp)
    columns = np.array([place[name] for name in ("series", "level", "vds_v", "share")])

    # stack_refusal runs only on the rows that it could refuse, to save its calls
    counts = columns[0]
    plain = np.isfinite(columns).all(axis=0) & (counts == np.floor(counts)) & (counts > 1) & (columns[1] > 0)
    plain &= columns[3] > 0
    selected = zip(numbers, place["segment"].tolist(), *columns.tolist(), plain.tolist())
    rows, refused = {}, {}
    for number, segment, series, level, vds, share, sure in selected:
        reason = None if sure else stack_refusal(series, level, vds, share)
        if reason:
            key = (segment, int(series) if series == int(series) and series > 1 else None)
            refused.setdefault(key, f"{found}: row {number} ({segment} at {corner} and {temp:g} C): {reason}")
            continue
        rows.setdefault(segment, {})[(int(series), level, vds)] = share

    # holes in the grid
    grid = {}
    for points in rows.values():
        for series, level, vds in points:
            grid.setdefault(series, set()).add((level, vds))
    for segment, points in rows.items():
        held = {}
        for count, level, vds in points:
            held.setdefault(count, set()).add((level, vds))
        for series, wanted in grid.items():
            missing = wanted - held.get(series, set())
            if missing and (segment, series) not in refused:
                level, vds = min(missing)
                refused[(segment, series)] = (f"{found}: {segment} has no row of {series} in series at level "
                                              f"{level:g} and VDS {vds:g} V at {corner} and {temp:g} C, which other "
                                              "segments hold")
    if not rows and not refused:
        raise SupplyError(f"{path}: no rows at {corner} and {temp:g} C")
    return Rows(path, rows, refused, sorted(grid))


def stack_share(table, segment, series, level, vds):
    """The share of one segment's drain sensitivity that a stack of series segments keeps, linear in
    ln(series) (one segment keeps all of it), ln(level) and VDS between the tabulated points. With no
    stack table (None) a stack keeps 1/series, which holds in weak inversion when the top segment
    carries nearly all of the drain voltage. Only the counts that bracket series are read. vds may be an
    array."""
    if series == 1:
        return 1.0
    if table is None:
        return 1.0 / series
    refused = getattr(table, "refused", {})
    if (segment, None) in refused:
        raise SupplyError(refused[(segment, None)])
    if segment not in table:
        raise SupplyError(f"no stack rows of {segment} in {getattr(table, 'path', STACK)}")
    curves = _grouped(table[segment], lambda key, share: (key[:2], key[2], share), "stack")
    counts = getattr(table, "counts", ()) or sorted({group[0] for group, _ in curves})
    if series > counts[-1]:
        raise SupplyError(f"a stack of {series} {segment} is outside the table's counts 1 to {counts[-1]} in "
                          f"{getattr(table, 'path', STACK)}")
    if series in counts:
        needed = [series]
    else:
        needed = [max([1] + [count for count in counts if count < series]),
                  min(count for count in counts if count > series)]
    by_series = []
    for count in needed:
        if count == 1:
            by_series.append((0.0, 1.0))
            continue
        if (segment, count) in refused:
            raise SupplyError(refused[(segment, count)])
        if isinstance(vds, np.ndarray):
            chosen = _counted(curves, count)
            values = _along_curves(chosen, vds, f"{segment}: VDS of")
            by_series.append((math.log(count), _across(values, [math.log(group[1]) for group, _ in chosen],
                                                       math.log(level), f"{segment}: ln of the level")))
            continue
        by_level = [(math.log(group[1]), _between(curve, vds, f"{segment}: VDS of"))
                    for group, curve in curves if group[0] == count]
        by_series.append((math.log(count), _between(by_level, math.log(level), f"{segment}: ln of the level")))
    if len(by_series) == 1:
        return by_series[0][1]
    if isinstance(vds, np.ndarray):
        return _across([value for _, value in by_series], [x for x, _ in by_series], math.log(series),
                       f"{segment}: ln of the series count")
    return _between(by_series, math.log(series), f"{segment}: ln of the series count")


def _counted(curves, count):
    """The curves of one series count, kept so that their arrays are built once."""
    return _kept(curves, ("count", count), lambda: [(group, curve) for group, curve in curves if group[0] == count])


# Drains that follow the supply, each against the device whose drain does not: the mirrors against the
# diode MP1 and MN3 against the diode MN4. MN3's drain sits on vbp, the mirrors' on these nets.
MIRROR_DRAINS = {"MP2": "vbn", "MP3": "g1", "MP4": "g2"}
DRAIN_PASSES = 3
STEP = 0.02                       # V, of the integrals along the drain voltage


def along(drains, stacks, device, level, start, stop, column):
    """The integral from start to stop of DIBL (column 0, V/V) or gds/ID (column 1, 1/V) over the drain
    voltage of device, each point times the share of one segment's value that its stack keeps."""
    count = max(1, math.ceil(abs(stop - start) / STEP))
    width = (stop - start) / count
    vds = start + np.arange(count + 1) * width
    values = drain_value(drains, device.segment.name, level, vds, column)
    values = values * stack_share(stacks, device.segment.name, device.series, level, vds)
    return float((values.sum() - 0.5 * (values[0] + values[-1])) * width)


def drain_offsets(solution, drains, stacks, vdd, load=LOAD):
    """Threshold offsets (V, a rise of |VT|) that the drain voltages at vdd give the loop, and the output
    mirror's own gain against MP1.

    A mirror whose drain sits further from vdd than MP1's has its |VT| lowered by its DIBL along the way,
    and so has MN3 against MN4. The output mirror adds its gds/ID from MP1's VSD to its own.
    """
    devices, nodes = solution.cell.devices, solution.voltages
    offsets = {}
    for role, net in MIRROR_DRAINS.items():
        if role in devices:
            offsets[devices[role].name] = -along(drains, stacks, devices[role], solution.forward[role],
                                                 solution.vsg, vdd - nodes[net], 0)
    mn4_drain = nodes["vbn"] - solution.vy
    mn3_drain = vdd - solution.vsg - solution.vx
    offsets[devices["MN3"].name] = -along(drains, stacks, devices["MN3"], solution.forward["MN3"], mn4_drain,
                                          mn3_drain, 0)
    gain = math.exp(along(drains, stacks, devices["MPO"], solution.forward["MPO"], solution.vsg, vdd - load, 1))
    return offsets, gain


def place_tables(corner, temp, table_path, levels, shares, drain=DRAIN, stack=STACK):
    """(parameter table with its level and stack current tables, drain rows, stack rows) at one corner and
    temperature: every table that the running-point model reads at one place."""
    table = params.read(table_path, corner, temp, levels=levels, shares=shares)
    return table, drain_rows(corner, temp, drain), stack_rows(corner, temp, stack)


def places_tables(places, table_path, levels, shares, drain=DRAIN, stack=STACK):
    """place_tables of every place of {name: (corner, temp)}, by name. Each file is parsed once for all
    of them, and the first place that can't be read fails with its name before the error."""
    found = {}
    for name, (corner, temp) in places.items():
        try:
            found[name] = place_tables(corner, temp, table_path, levels, shares, drain, stack)
        except (params.ParameterError, SupplyError) as error:
            raise type(error)(f"{name}: {error}") from None
    return found


def output_at(design, table, temp, drains, stacks, vdd, passes=DRAIN_PASSES, offsets=None, first=None):
    """The output current at vdd with the drain offsets, which move the node voltages they are taken
    at, so the loop is solved again with them a fixed number of times. offsets (V by device name) add
    to the drain offsets. first, the loop already solved without offsets, saves solving it again."""
    offsets = offsets or {}
    solution = first if first is not None and not offsets else loop.solve(design, table, temp, offsets)
    gain = 1.0
    for _ in range(passes):
        drain, gain = drain_offsets(solution, drains, stacks, vdd)
        for name, value in offsets.items():
            drain[name] = drain.get(name, 0.0) + value
        solution = loop.solve(design, table, temp, drain)
    return solution.output * gain, solution


def supply_figures(current):
    """Line regulation and slope at 2.2 V (%/V) from the output current at each supply, defined as the
    benches define them."""
    level = {}
    for vdd in LINE_POINTS + SLOPE_POINTS:
        if vdd not in level:
            level[vdd] = current(vdd)
    line = 100 * abs(level[3.6] - level[2.2]) / (1.4 * level[3.3])
    steep = 100 * abs(level[2.25] - level[2.15]) / (0.1 * level[2.2])
    return line, steep
