"""ACM parameter tables: n, VT0 and the sheet specific current of each segment geometry.

Two formats are read. The first sizing's tables (data/acm_tt.csv) hold one gate-sweep row a segment
at tt and 27 C. The per-corner table of nutbias extract (data/g5v0d10v5.csv) holds a gate row and
a source row for every segment, corner and temperature, and read() takes the rows of one corner and
temperature from it.
"""

from __future__ import annotations

import bisect
import csv
import math
import os
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

COLUMNS = ("segment", "model", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a")
EXTRACTED_COLUMNS = ("model", "corner", "temp_c", "method", "segment", "w_um", "l_um", "n", "vt0_v", "is_a",
                     "ish_a", "phit_factor", "peak_gms", "worst_error")
METHODS = ("gate", "source")
LEVEL_COLUMNS = ("model", "corner", "temp_c", "method", "segment", "w_um", "l_um", "level", "n", "vt0_v", "is_a",
                 "ish_a", "phit_factor", "worst_error")
CURRENT_COLUMNS = ("model", "corner", "temp_c", "segment", "w_um", "l_um", "series", "level", "id_a", "share")

# The source slope serves the SCMs, the gate slope the mirrors, the level-shift pair and the rest
SCM_ROLES = ("MN1", "MN2", "MN7", "MN8")
ROLE_METHODS = {"scm": "source", "other": "gate"}

# A level this close outside the ladder's ends is read as the end level (rounding of the printed levels)
LEVEL_EDGE = 1e-9

# A width between two rows of one model and length is read in 1/W between them. Where a reading linear
# in W differs from that by more than this share of I_SH, the width dependence is too curved there to
# read between the rows.
WIDTH_TOLERANCE = 0.02

# Slope factors that a MOSFET can have, and the rounding that the table's five digits allow
SLOPE_RANGE = (1.0, 4.0)
SPECIFIC_TOLERANCE = 1e-3

# A table file is parsed once and kept while its size, times and inode stay the same. A file changed less
# than this long (ns) before it was read is parsed again at the next read, because a second write within
# one tick of the file system's clock can leave all of them as they were.
SETTLED = 2_000_000_000

LEVEL_TEXT = ("model", "corner", "method", "segment")
CURRENT_TEXT = ("model", "corner", "segment")


class ParameterError(ValueError):
    """A parameter table that is missing, garbled or lacks a geometry that was asked for."""


@dataclass(frozen=True)
class Parameters:
    segment: str
    model: str
    w: float          # um
    l: float          # um
    n: float
    vt0: float        # V
    sheet: float      # A, I_SH
    method: str = "gate"
    phit_factor: float = 1.0
    level: float | None = None    # the inversion level a row of the level table was read at
    between: tuple[str, ...] = ()  # the two rows that a width between them was read from


@dataclass(frozen=True)
class Table:
    path: Path
    rows: tuple[Parameters, ...]
    corner: str = "tt"
    temp_c: float = 27.0
    method: str = "gate"
    scm: Table | None = None
    extracted: bool = False        # from the per-corner table of nutbias extract
    levels: LevelTable | None = None

    def segment(self, name):
        """The row of the segment called name."""
        for row in self.rows:
            if row.segment == name:
                return row
        raise ParameterError(f"{self.path}: no segment {name}")

    def geometry(self, model, w, l):
        """The row of model at W = w and L = l (um), equal to 1 nm."""
        for row in self.rows:
            if row.model == model and abs(row.w - w) < 1e-3 and abs(row.l - l) < 1e-3:
                return row
        raise ParameterError(f"{self.path}: no {model} of W = {w:g} um and L = {l:g} um")

    def at_width(self, model, w, l, tolerance=WIDTH_TOLERANCE):
        """The row of model at W = w and L = l (um): the table's own, or one read between the two rows of
        that length whose widths bracket w. I_SH, n, VT0 and the factor on phit are taken linear in 1/W,
        which holds a fixed narrow-width offset. A width outside the rows held fails, and so does one
        where a reading linear in W differs from the 1/W reading by more than tolerance of I_SH."""
        try:
            return self.geometry(model, w, l)
        except ParameterError:
            pass
        rows = sorted((row for row in self.rows if row.model == model and abs(row.l - l) < 1e-3),
                      key=lambda row: row.w)
        below = [row for row in rows if row.w < w]
        above = [row for row in rows if row.w > w]
        if not below or not above:
            held = f"{rows[0].w:g} to {rows[-1].w:g} um" if rows else "none"
            raise ParameterError(f"{self.path}: W = {w:g} um lies outside the {model} widths of L = {l:g} um "
                                 f"(held: {held})")
        low, high = below[-1], above[0]
        share = (1 / w - 1 / high.w) / (1 / low.w - 1 / high.w)
        between = lambda a, b: b + share * (a - b)  # noqa: E731
        sheet = between(low.sheet, high.sheet)
        linear = low.sheet + (w - low.w) / (high.w - low.w) * (high.sheet - low.sheet)
        spread = abs(linear / sheet - 1)
        if spread > tolerance:
            raise ParameterError(f"{self.path}: W = {w:g} um between {low.segment} and {high.segment}: I_SH read "
                                 f"linear in 1/W and in W differs by {100 * spread:.2f} %, over "
                                 f"{100 * tolerance:g} %")
        prefix = "p" if "pfet" in model else "n"
        name = f"{prefix}{w:g}l{l:g}".replace(".", "p")
        return Parameters(name, model, float(w), low.l, between(low.n, high.n), between(low.vt0, high.vt0), sheet,
                          low.method, between(low.phit_factor, high.phit_factor), None,
                          (low.segment, high.segment))

    def models(self, model):
        """Every row of one model."""
        found = tuple(row for row in self.rows if row.model == model)
        if not found:
            raise ParameterError(f"{self.path}: no row of {model}")
        return found

    def for_role(self, role):
        """The table that a device role takes its rows from: the SCM devices the source rows where
        the table holds both methods, every other device this one."""
        return self.scm if role in SCM_ROLES and self.scm is not None else self

    def describe(self):
        """Where the rows come from, as the design file's header gives it."""
        where = f"{self.path} at {self.corner} and {self.temp_c:g} C"
        if not self.extracted:
            return where
        if self.scm is not None:
            where = f"{where}, {self.scm.method} rows for the SCMs and {self.method} rows for the other devices"
        else:
            where = f"{where}, {self.method} rows"
        if self.levels is not None:
            where += f", read at each device's level from {self.levels.path}"
        return where


@dataclass(frozen=True)
class LevelTable:
    """Rows of one corner and temperature read at a ladder of inversion levels (nutbias extract).

    A level is nominal: a device's current over the specific current of its global row in the main table.
    Between two tabulated levels ln I_SH, n, VT0 and the factor on phit are interpolated linearly in
    ln(level). A level outside the ladder fails rather than taking the end row.
    """
    path: Path
    corner: str
    temp_c: float
    ladders: dict            # (method, segment) -> tuple of Parameters, rising in level
    shares: StackCurrents | None = None
    refused: dict = field(default_factory=dict)  # segment -> why its rows are refused

    def ladder(self, method, segment):
        if segment in self.refused:
            raise ParameterError(self.refused[segment])
        try:
            return self.ladders[(method, segment)]
        except KeyError:
            raise ParameterError(f"{self.path}: no {method} rows of {segment} at {self.corner} and "
                                 f"{self.temp_c:g} C") from None

    def at(self, method, segment, level):
        """The row of segment read at level by method, interpolated between the two rows around it."""
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level) or level <= 0:
            raise ParameterError(f"level {level!r} of {segment} is not a positive number")
        rows = self.ladder(method, segment)
        low, high = rows[0].level, rows[-1].level
        if not low * (1 - LEVEL_EDGE) <= level <= high * (1 + LEVEL_EDGE):
            raise ParameterError(f"{self.path}: {segment} at level {level:.4g} is outside the {method} rows' "
                                 f"levels {low:g} to {high:g} at {self.corner} and {self.temp_c:g} C")
        tops, logs, sheets = _rungs(rows)
        index = min(bisect.bisect_left(tops, level), len(tops) - 1)
        below, above = rows[index], rows[index + 1]
        share = (math.log(level) - logs[index]) / (logs[index + 1] - logs[index])
        between = lambda a, b: a + share * (b - a)  # noqa: E731
        return Parameters(below.segment, below.model, below.w, below.l, between(below.n, above.n),
                          between(below.vt0, above.vt0), math.exp(between(sheets[index], sheets[index + 1])), method,
                          between(below.phit_factor, above.phit_factor), float(level))


# Coefficients of the share curves that are evaluated together, joined once for each set
_JOINED = {}


_RUNGS = {}


def _rungs(rows):
    """(each rung's level past the one below it with the edge allowed, ln of each level, ln of each I_SH) of a
    ladder, taken once, since the loop reads the same ladders on every pass."""
    found = _RUNGS.get(id(rows))
    if found is None or found[0] is not rows:
        found = (rows, [row.level * (1 + LEVEL_EDGE) for row in rows[1:]], [math.log(row.level) for row in rows],
                 [math.log(row.sheet) for row in rows])
        _RUNGS[id(rows)] = found
    return found[1:]


class ShareCurve:
    """A stack's current share against ln of one segment's current: a natural cubic spline through the
    tabulated points, with the end values held past them. Against gate sweeps of 10 mV steps of six stacks
    (exploratory ngspice runs, not committed) the spline through the half-decade points kept the share
    within 0.2 % and its slope within 0.005, where straight lines between them left up to 1.1 % and 0.03
    (Device parameters from the kit's models, section Current of a stack)."""

    def __init__(self, currents, shares):
        from scipy.interpolate import CubicSpline

        self.currents, self.shares = tuple(currents), tuple(shares)
        if len(self.currents) < 2 or len(self.currents) != len(self.shares):
            raise ParameterError("a share curve needs two or more points of current and share")
        if any(a >= b for a, b in zip(self.currents, self.currents[1:])):
            raise ParameterError("the currents of a share curve must rise")
        self.spline = CubicSpline(self.currents, self.shares, bc_type="natural")

    def __call__(self, log_current):
        return self.spline(np.clip(log_current, self.currents[0], self.currents[-1]))

    @staticmethod
    def evaluate(curves, currents):
        """The share of each curve (a list) at its row of ln currents (a matrix), held past its ends. The
        splines' pieces are evaluated together as scipy's PPoly evaluates one."""
        key = tuple(id(curve) for curve in curves)
        joined = _JOINED.get(key)
        if joined is None or any(a is not b for a, b in zip(joined[0], curves)):
            offsets, total = [], 0
            for curve in curves:
                offsets.append(total - 1)
                total += len(curve.spline.x) - 1
            joined = (tuple(curves), np.array([curve.currents[0] for curve in curves])[:, None],
                      np.array([curve.currents[-1] for curve in curves])[:, None], np.array(offsets)[:, None],
                      [curve.spline.x[:-1] for curve in curves],
                      np.concatenate([curve.spline.x[:-1] for curve in curves]),
                      np.concatenate([curve.spline.c for curve in curves], axis=1))
            _JOINED[key] = joined
        _, lows, highs, offsets, starts, knots, c = joined

        # the piece of each point as scipy finds it, the last piece closed at its end
        held = np.minimum(np.maximum(currents, lows), highs)
        pieces = np.empty(held.shape, dtype=np.intp)
        for row, first in enumerate(starts):
            pieces[row] = np.searchsorted(first, held[row], side="right")
        pieces += offsets
        s = held - knots.take(pieces)
        c = [row.take(pieces) for row in c]
        value = c[3] + c[2] * s
        power = s * s
        value = value + c[1] * power
        power = power * s
        return value + c[0] * power

    def steady(self):
        """True where ln share falls by less than 0.9 for each unit that ln current rises, anywhere between
        the table's currents, so that a stack's effective level rises with its level at any current. The
        bound is taken on each span of the spline from the least slope over the least share."""
        if not hasattr(self, "_steady"):
            found = True
            for index in range(self.spline.c.shape[1]):
                a, b, c, d = self.spline.c[:, index]
                width = self.spline.x[index + 1] - self.spline.x[index]
                points = [0.0, width]
                if a != 0.0:
                    points.append(-b / (3 * a))
                    turn = b * b - 3 * a * c
                    if turn >= 0.0:
                        points += [(-b + sign * math.sqrt(turn)) / (3 * a) for sign in (1.0, -1.0)]
                elif b != 0.0:
                    points.append(-c / (2 * b))
                points = np.clip(points, 0.0, width)
                least = float(np.min(((a * points + b) * points + c) * points + d))
                falling = float(np.min((3 * a * points + 2 * b) * points + c))
                if not least > 0.0 or (falling < 0.0 and falling / least <= -0.9):
                    found = False
                    break
            self._steady = found
        return self._steady

    def log_ends(self):
        """ln of the share at both ends of the table, held past them."""
        if not hasattr(self, "_log_ends"):
            ends = (self.currents[0], self.currents[-1])
            self._log_ends = tuple(float(np.log(self.spline(np.array([x])))[0]) for x in ends)
        return self._log_ends

    def covers(self, log_current):
        return self.currents[0] - 1e-9 <= log_current <= self.currents[-1] + 1e-9


@dataclass(frozen=True)
class StackCurrents:
    """The current share of series stacks at one corner and temperature (nutbias extract): the current of a
    stack of N segments over 1/N of one segment's current at the same gate voltage, at VS = 0 and the
    level rows' drain voltage, against one segment's current."""
    path: Path
    corner: str
    temp_c: float
    curves: dict             # segment -> {series: ((ln of one segment's current), (share)), rising in current}
    refused: dict = field(default_factory=dict)  # segment -> why its rows are refused

    def function(self, segment, series):
        """The ShareCurve of a stack of series segments; None for one segment."""
        points = self.curve(segment, series)
        return None if points is None else ShareCurve(*points)

    def curve(self, segment, series):
        """(ln of one segment's current, share) of a stack of series segments, linear in ln(series)
        between the tabulated counts. One segment keeps all of its current; a count past the
        table's fails."""
        if series == 1:
            return None
        if segment in self.refused:
            raise ParameterError(self.refused[segment])
        if segment not in self.curves:
            raise ParameterError(f"{self.path}: no stack current rows of {segment} at {self.corner} and "
                                 f"{self.temp_c:g} C")
        counts = sorted(self.curves[segment])
        if not isinstance(series, int) or series < 1 or series > counts[-1]:
            raise ParameterError(f"{self.path}: a stack of {series!r} segments of {segment} is outside the "
                                 f"table's counts 1 to {counts[-1]}")
        if series in self.curves[segment]:
            return self.curves[segment][series]
        below = max([1] + [count for count in counts if count < series])
        above = min(count for count in counts if count > series)
        share = (math.log(series) - math.log(below)) / (math.log(above) - math.log(below))
        x_above, y_above = self.curves[segment][above]
        if below == 1:
            return x_above, tuple(1.0 + share * (y - 1.0) for y in y_above)
        x_below, y_below = self.curves[segment][below]
        if x_below != x_above:
            raise ParameterError(f"{self.path}: the stacks of {below} and {above} segments of {segment} are "
                                 "tabulated at different currents")
        return x_above, tuple(a + share * (b - a) for a, b in zip(y_below, y_above))


def current_refusal(w, l, series, level, current, share):
    """Why the reader refuses a stack current row, or None."""
    if not all(math.isfinite(value) for value in (w, l, level, current, share)):
        return "a value that is not finite"
    if not (w > 0 and l > 0 and level > 0 and current > 0 and share > 0 and series == int(series) and series > 1):
        return ("W, L, the level, the current and the share must be positive and the series count a whole number "
                "above one")
    return None


def read_stack_currents(path, corner="tt", temp_c=27.0):
    """The stack current table of one corner and temperature. A row that does not parse fails the table; a
    row of this corner and temperature with a refused value, or a stack without a curve, refuses its
    segment, which fails only when it is read."""
    whole = parsed_once(path, _current_columns)
    path = Path(path)
    temp_c = float(temp_c)
    whole.check()
    index = whole.rows_at(corner)
    index = index[~(np.abs(whole.numbers["temp_c"][index] - temp_c) > 1e-9)]
    columns = np.array([whole.numbers[name][index] for name in CURRENT_COLUMNS[4:]])

    # current_refusal runs only on the rows that it could refuse, to save its calls
    counts = columns[2]
    plain = np.isfinite(columns).all(axis=0) & (columns > 0).all(axis=0) & (counts == np.floor(counts)) & (counts > 1)
    selected = zip((index + 2).tolist(), whole.text["segment"][index].tolist(), *columns.tolist(), plain.tolist())
    points, refused = {}, {}
    for number, segment, w, l, series, level, current, share, sure in selected:
        reason = None if sure else current_refusal(w, l, series, level, current, share)
        if reason:
            refused.setdefault(segment, f"{path}: row {number} ({segment} at {corner} and {temp_c:g} C): {reason}")
            continue
        points.setdefault(segment, {}).setdefault(int(series), []).append((math.log(current), share))
    if not points and not refused:
        found = ", ".join(f"{where} {temp:g} C" for where, temp in whole.held()) or "none"
        raise ParameterError(f"{path}: no rows at {corner} and {temp_c:g} C (held: {found})")
    curves = {}
    for segment, by_series in points.items():
        curves[segment] = {}
        for series, rows in sorted(by_series.items()):
            rows.sort()
            if len(rows) < 2 or any(a[0] >= b[0] for a, b in zip(rows, rows[1:])):
                refused.setdefault(segment, f"{path}: the stack of {series} segments of {segment} needs two or more "
                                            f"rows of rising current at {corner} and {temp_c:g} C")
            curves[segment][series] = (tuple(x for x, _ in rows), tuple(y for _, y in rows))
    curves = {segment: curve for segment, curve in curves.items() if segment not in refused}
    return StackCurrents(path, corner, temp_c, curves, refused)


def _current_columns(path):
    path, body = _table(path, CURRENT_COLUMNS)

    def one_geometry(found):
        segments = found["segment"].tolist()
        geometries = zip(segments, found["model"].tolist(), found["w_um"].tolist(), found["l_um"].tolist())
        return len(set(geometries)) == len(set(segments))

    return table_columns(body, CURRENT_COLUMNS, CURRENT_TEXT, lambda: _check_current_rows(path, body), one_geometry)


def _check_current_rows(path, body):
    """Raises the error of the first row of a stack current table that does not parse, or whose segment
    changes its geometry."""
    geometries = {}
    for number, fields in enumerate(csv.reader(body), 2):
        if len(fields) != len(CURRENT_COLUMNS):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields, not {len(CURRENT_COLUMNS)}")
        segment = fields[3]
        row_temp, w, l, *_ = _floats(path, number, [fields[2]] + fields[4:], ("temp_c",) + CURRENT_COLUMNS[4:])
        _known_temperature(path, number, row_temp)
        if geometries.setdefault(segment, (fields[0], w, l)) != (fields[0], w, l):
            raise ParameterError(f"{path}: row {number}: {segment} is {fields[0]} {w:g}/{l:g} here and "
                                 f"{geometries[segment][0]} {geometries[segment][1]:g}/{geometries[segment][2]:g} "
                                 "in an earlier row")


# Reading a table once

@dataclass(frozen=True)
class Columns:
    """Every row of a table, column by column: each text column an array of str and each other column an
    array of floats, with the rising row indices of each corner. garbled holds the error of the first row
    that the table's reader refuses, which check() raises where the reader would have met that row."""
    text: dict
    numbers: dict
    corners: dict
    garbled: Exception | None = None

    def check(self):
        if self.garbled is not None:
            raise self.garbled

    def rows_at(self, corner):
        if not isinstance(corner, str):
            return np.array([], dtype=int)
        return self.corners.get(corner, np.array([], dtype=int))

    def held(self):
        """The (corner, temperature) pairs of the rows, sorted."""
        return sorted(set(zip(self.text["corner"].tolist(), self.numbers["temp_c"].tolist())))


_PARSED = {}


def parsed_once(path, parse, *arguments):
    """parse(path, *arguments) of a table file, kept for later calls while the file stays unchanged. A
    result that holds a garbled row is never kept."""
    started = time.time_ns()
    try:
        status = os.stat(path)
    except OSError:
        return parse(path, *arguments)
    key = (parse, arguments, Path(path).resolve())
    stamp = (status.st_size, status.st_mtime_ns, status.st_ctime_ns, status.st_ino, status.st_dev)
    kept = _PARSED.get(key)
    if kept is not None and kept[0] == stamp:
        return kept[1]
    found = parse(path, *arguments)
    if found.garbled is None and started - max(status.st_mtime_ns, status.st_ctime_ns) > SETTLED:
        _PARSED[key] = (stamp, found)
    else:
        _PARSED.pop(key, None)
    return found


def table_columns(body, columns, text, check_rows, fits=None, errors=ParameterError):
    """Columns of the csv lines body, past the header, where text names the text columns and every other
    column holds numbers. check_rows() goes through the rows one by one and raises the error (of class
    errors) of the first row that the reader refuses. It runs only where the quick reading below fails, a
    temperature is not finite or fits(columns) does not hold, as on every garbled table, and its error is
    kept in garbled."""
    found = _quick_columns(body, columns, text)
    if found is None or not np.isfinite(found["temp_c"]).all() or (fits is not None and not fits(found)):
        try:
            check_rows()
        except errors as error:
            return Columns({}, {}, {}, error)
        rows = list(csv.reader(body))
        found = {name: np.array([row[position] for row in rows], dtype=object) if name in text else
                 np.array([float(row[position]) for row in rows], dtype=float)
                 for position, name in enumerate(columns)}
    corner = found["corner"]
    corners = {value: np.flatnonzero(corner == value) for value in dict.fromkeys(corner.tolist())}
    return Columns({name: found[name] for name in text}, {name: found[name] for name in columns if name not in text},
                   corners)


def _quick_columns(body, columns, text):
    """The columns as numpy reads them, or None. Every line must hold one field a column and no quote,
    so that splitting at commas is what csv.reader does. loadtxt turns a field into a float through
    PyOS_string_to_double, as float() does, but refuses a few fields that float() reads (1_000, digits of
    other scripts), which then go row by row."""
    if not body:
        return {name: np.array([], dtype=object if name in text else float) for name in columns}
    commas = len(columns) - 1
    if any(line.count(",") != commas or '"' in line for line in body) or max(map(len, body)) > csv.field_size_limit():
        return None
    words = [position for position, name in enumerate(columns) if name in text]
    numbers = [position for position, name in enumerate(columns) if name not in text]
    try:
        values = np.loadtxt(body, dtype=float, delimiter=",", comments=None, usecols=numbers, ndmin=2)
    except ValueError:
        return None
    names = np.loadtxt(body, dtype=object, delimiter=",", comments=None, usecols=words, ndmin=2)
    found = {columns[position]: names[:, index] for index, position in enumerate(words)}
    found.update({columns[position]: np.ascontiguousarray(values[:, index])
                  for index, position in enumerate(numbers)})
    return found


def _lines(path):
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise ParameterError(f"{path}: not a UTF-8 text table ({error.reason})") from error
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body:
        raise ParameterError(f"{path}: the table is empty")
    return path, body


def _table(path, columns):
    """(path, lines past the header) of a table whose header must be columns."""
    path, body = _lines(path)
    reader = csv.reader(body)
    header = tuple(next(reader))
    if header != columns:
        raise ParameterError(f"{path}: columns {','.join(header)}, expected {','.join(columns)}")
    return path, body[reader.line_num:]


def _floats(path, number, fields, names):
    """The fields as numbers; one that does not parse fails the table."""
    values = []
    for name, field in zip(names, fields):
        try:
            values.append(float(field))
        except ValueError as error:
            raise ParameterError(f"{path}: row {number}: {error}") from error
    return values


def _numbers(path, number, fields, names):
    values = _floats(path, number, fields, names)
    if not all(math.isfinite(value) for value in values):
        raise ParameterError(f"{path}: row {number} holds a value that is not finite")
    return values


def _known_temperature(path, number, temp):
    if not math.isfinite(temp):
        raise ParameterError(f"{path}: row {number}: the temperature is not a number")


def _device_refusal(w, l, n, specific, sheet):
    if w <= 0 or l <= 0 or n <= 0 or sheet <= 0:
        return "W, L, n and I_SH must be positive"
    if not SLOPE_RANGE[0] <= n <= SLOPE_RANGE[1]:
        return f"n = {n:g} is outside {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}"
    if abs(specific - sheet * w / l) > SPECIFIC_TOLERANCE * sheet * w / l:
        return f"I_S = {specific:g} A is not I_SH W/L = {sheet * w / l:g} A"
    return None


def _check_device(path, number, w, l, n, specific, sheet):
    reason = _device_refusal(w, l, n, specific, sheet)
    if reason:
        raise ParameterError(f"{path}: row {number}: {reason}")


def level_refusal(w, l, level, n, vt0, specific, sheet, factor, worst):
    """Why the reader refuses a row of the level table, or None."""
    if not all(math.isfinite(value) for value in (w, l, level, n, vt0, specific, sheet, factor, worst)):
        return "a value that is not finite"
    reason = _device_refusal(w, l, n, specific, sheet)
    if reason:
        return reason
    if not (level > 0 and factor > 0 and 0 <= worst < 1):
        return "the level and the factor on phit must be positive and the worst error within 0 to 1"
    return None


def read(path, corner=None, temp_c=None, method=None, levels=None, shares=None):
    """Reads a parameter table. The per-corner format takes the rows of corner and temp_c (tt and
    27 C unless given) and of method; with no method, the SCM devices take the source rows and the
    others the gate rows (Table.for_role). The first sizing's format holds tt, 27 C and gate only.
    With levels, the level table of nutbias extract at the same corner and temperature goes with it, and
    with shares too the stack current table."""
    rows = parsed_once(path, _parameter_rows)
    path = Path(path)
    if rows.header == COLUMNS:
        table = _read_first(path, rows, corner, temp_c, method)
    else:
        table = _read_extracted(path, rows, corner, temp_c, method)
    if levels is None:
        if shares is not None:
            raise ParameterError(f"{shares}: a stack current table goes with a level table, and none was given")
        return table
    ladder = read_levels(levels, table.corner, table.temp_c)
    if shares is not None:
        ladder = replace(ladder, shares=read_stack_currents(shares, table.corner, table.temp_c))
    if table.scm is not None:
        table = replace(table, scm=replace(table.scm, levels=ladder))
    return replace(table, levels=ladder)


def read_levels(path, corner="tt", temp_c=27.0):
    """The level table of one corner and temperature. A row that does not parse fails the table; a row of
    this corner and temperature with a refused value, or a ladder that is not a ladder, refuses its
    segment, which fails only when it is read."""
    whole = parsed_once(path, _level_columns)
    path = Path(path)
    temp_c = float(temp_c)
    whole.check()
    index = whole.rows_at(corner)
    index = index[~(np.abs(whole.numbers["temp_c"][index] - temp_c) > 1e-9)]
    selected = zip((index + 2).tolist(), *(whole.text[name][index].tolist() for name in ("model", "method", "segment")),
                   *(whole.numbers[name][index].tolist() for name in LEVEL_COLUMNS[5:]))
    ladders, refused = {}, {}
    for number, model, method, segment, w, l, level, n, vt0, specific, sheet, factor, worst in selected:
        reason = level_refusal(w, l, level, n, vt0, specific, sheet, factor, worst)
        if reason:
            refused.setdefault(segment, f"{path}: row {number} ({segment} at {corner} and {temp_c:g} C): {reason}")
            continue
        ladders.setdefault((method, segment), []).append(
            Parameters(segment, model, w, l, n, vt0, sheet, method, factor, level))
    if not ladders and not refused:
        points = ", ".join(f"{where} {temp:g} C" for where, temp in whole.held()) or "none"
        raise ParameterError(f"{path}: no rows at {corner} and {temp_c:g} C (held: {points})")
    for (method, segment), rows in ladders.items():
        rows.sort(key=lambda row: row.level)
        if len(rows) < 2:
            reason = f"{segment} has one {method} level"
        elif any(a.level == b.level for a, b in zip(rows, rows[1:])):
            reason = f"a level of {segment} ({method}) stands twice"
        elif len({(row.model, row.w, row.l) for row in rows}) != 1:
            reason = f"the {method} rows of {segment} differ in model or geometry"
        else:
            continue
        refused.setdefault(segment, f"{path}: {reason} at {corner} and {temp_c:g} C")
    kept = {key: tuple(rows) for key, rows in ladders.items() if key[1] not in refused}
    return LevelTable(path, corner, temp_c, kept, refused=refused)


def _level_columns(path):
    path, body = _table(path, LEVEL_COLUMNS)

    def known_methods(found):
        return set(found["method"].tolist()) <= set(METHODS)

    return table_columns(body, LEVEL_COLUMNS, LEVEL_TEXT, lambda: _check_level_rows(path, body), known_methods)


def _check_level_rows(path, body):
    """Raises the error of the first row of a level table that does not parse."""
    for number, fields in enumerate(csv.reader(body), 2):
        if len(fields) != len(LEVEL_COLUMNS):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields, not {len(LEVEL_COLUMNS)}")
        method = fields[3]
        if method not in METHODS:
            raise ParameterError(f"{path}: row {number}: method {method!r} is not one of {', '.join(METHODS)}")
        row_temp, *_ = _floats(path, number, [fields[2]] + fields[5:], ("temp_c",) + LEVEL_COLUMNS[5:])
        _known_temperature(path, number, row_temp)


@dataclass(frozen=True)
class _Rows:
    """Every row of a parameter table in one of the two formats."""
    header: tuple
    rows: tuple = ()
    held: tuple = ()          # (corner, temperature) of the per-corner format's rows, sorted
    garbled: Exception | None = None

    def check(self):
        if self.garbled is not None:
            raise self.garbled


def _parameter_rows(path):
    """_Rows of a parameter table. A first sizing table gives Parameters; a per-corner table gives
    (corner, temperature, method, Parameters) of each row."""
    path, body = _lines(path)
    reader = csv.reader(body)
    header = tuple(next(reader))
    if header not in (COLUMNS, EXTRACTED_COLUMNS):
        raise ParameterError(f"{path}: columns {','.join(header)}, expected {','.join(COLUMNS)} "
                             f"or {','.join(EXTRACTED_COLUMNS)}")
    try:
        if header == COLUMNS:
            return _Rows(header, _first_rows(path, reader))
        return _Rows(header, *_extracted_rows(path, reader))
    except ParameterError as error:
        return _Rows(header, garbled=error)


def _read_first(path, rows, corner, temp_c, method):
    if corner not in (None, "tt") or (temp_c is not None and temp_c != 27.0) or method not in (None, "gate"):
        raise ParameterError(f"{path}: the table holds tt, 27 C and gate-sweep rows only")
    rows.check()
    return Table(path, rows.rows)


def _first_rows(path, reader):
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        w, l, n, vt0, specific, sheet = _numbers(path, number, fields[2:], COLUMNS[2:])
        _check_device(path, number, w, l, n, specific, sheet)
        rows.append(Parameters(fields[0], fields[1], w, l, n, vt0, sheet))
    names = [row.segment for row in rows]
    if len(set(names)) != len(names):
        raise ParameterError(f"{path}: a segment name stands twice")
    if not rows:
        raise ParameterError(f"{path}: the table has no rows")
    return tuple(rows)


def _read_extracted(path, rows, corner, temp_c, method):
    corner = "tt" if corner is None else corner
    temp_c = 27.0 if temp_c is None else float(temp_c)
    if method not in (None,) + METHODS:
        raise ParameterError(f"method {method!r} is not one of {', '.join(METHODS)}")
    rows.check()
    chosen = {name: [] for name in METHODS}
    for row_corner, row_temp, row_method, row in rows.rows:
        if row_corner == corner and abs(row_temp - temp_c) < 1e-9:
            chosen[row_method].append(row)

    for name in (METHODS if method is None else (method,)):
        if not chosen[name]:
            points = ", ".join(f"{where} {temp:g} C" for where, temp in rows.held) or "none"
            raise ParameterError(f"{path}: no {name} rows at {corner} and {temp_c:g} C (held: {points})")
    if method is not None:
        return Table(path, tuple(chosen[method]), corner, temp_c, method, extracted=True)
    scm = Table(path, tuple(chosen[ROLE_METHODS["scm"]]), corner, temp_c, ROLE_METHODS["scm"], extracted=True)
    return Table(path, tuple(chosen[ROLE_METHODS["other"]]), corner, temp_c, ROLE_METHODS["other"], scm, True)


def _extracted_rows(path, reader):
    """(rows, held) of a per-corner table."""
    every, rows = set(), []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(EXTRACTED_COLUMNS):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields, not {len(EXTRACTED_COLUMNS)}")
        model, row_corner, _, row_method, segment = fields[:5]
        if row_method not in METHODS:
            raise ParameterError(f"{path}: row {number}: method {row_method!r} is not one of {', '.join(METHODS)}")
        numbers = _numbers(path, number, [fields[2]] + fields[5:12] + [fields[13]],
                           ("temp_c",) + EXTRACTED_COLUMNS[5:12] + ("worst_error",))
        row_temp, w, l, n, vt0, specific, sheet, factor, worst = numbers
        if row_method == "source" or fields[12]:
            _numbers(path, number, [fields[12]], ("peak_gms",))
        _check_device(path, number, w, l, n, specific, sheet)
        if not (factor > 0 and 0 <= worst < 1):
            raise ParameterError(f"{path}: row {number}: the factor on phit must be positive and the worst "
                                 "error within 0 to 1")
        key = (model, row_corner, row_temp, row_method, segment)
        if key in every:
            raise ParameterError(f"{path}: row {number}: {segment} at {row_corner}, {row_temp:g} C, "
                                 f"{row_method} stands twice")
        every.add(key)
        rows.append((row_corner, row_temp, row_method,
                     Parameters(segment, model, w, l, n, vt0, sheet, row_method, factor)))
    return tuple(rows), tuple(sorted({(key[1], key[2]) for key in every}))
