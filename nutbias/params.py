"""ACM parameter tables: n, VT0 and the sheet specific current of each segment geometry."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("segment", "model", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a")

# Slope factors that a MOSFET can have, and the rounding that the table's five digits allow
SLOPE_RANGE = (1.0, 4.0)
SPECIFIC_TOLERANCE = 1e-3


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


@dataclass(frozen=True)
class Table:
    path: Path
    rows: tuple[Parameters, ...]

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

    def models(self, model):
        """Every row of one model."""
        found = tuple(row for row in self.rows if row.model == model)
        if not found:
            raise ParameterError(f"{self.path}: no row of {model}")
        return found


def read(path):
    """Reads a table written by nutbias.extract: one comment line, a header, then one row a segment."""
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
    reader = csv.reader(body)
    header = tuple(next(reader))
    if header != COLUMNS:
        raise ParameterError(f"{path}: columns {','.join(header)}, expected {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise ParameterError(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError as error:
            raise ParameterError(f"{path}: row {number}: {error}") from error
        w, l, n, vt0, _, sheet = values
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path}: row {number} holds a value that is not finite")
        if w <= 0 or l <= 0 or n <= 0 or sheet <= 0:
            raise ParameterError(f"{path}: row {number}: W, L, n and I_SH must be positive")
        if not SLOPE_RANGE[0] <= n <= SLOPE_RANGE[1]:
            raise ParameterError(f"{path}: row {number}: n = {n:g} is outside {SLOPE_RANGE[0]:g} to "
                                 f"{SLOPE_RANGE[1]:g}")
        if abs(values[4] - sheet * w / l) > SPECIFIC_TOLERANCE * sheet * w / l:
            raise ParameterError(f"{path}: row {number}: I_S = {values[4]:g} A is not I_SH W/L = "
                                 f"{sheet * w / l:g} A")
        rows.append(Parameters(fields[0], fields[1], w, l, n, vt0, sheet))
    names = [row.segment for row in rows]
    if len(set(names)) != len(names):
        raise ParameterError(f"{path}: a segment name stands twice")
    if not rows:
        raise ParameterError(f"{path}: the table has no rows")
    return Table(path, tuple(rows))
