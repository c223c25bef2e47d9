"""Supply terms of the symmetric cell: d ln Iout / d vdd from the drain table, and the line regulation
and slope at 2.2 V that it gives (Predictions of the tool against ngspice, section How each figure is
found)."""

from __future__ import annotations

import csv
import math
from pathlib import Path

from nutbias import mismatch
from nutbias.predictbench import LOAD

DRAIN = Path("data/g5v0d10v5_drain.csv")

LINE_POINTS = (2.2, 3.3, 3.6)    # as tb/line.spice
SLOPE_POINTS = (2.15, 2.2, 2.25)  # as tb/lowvdd.spice at 2.2 V

# Devices whose drain voltage follows the supply in the symmetric cell, with the net on the drain
DRAIN_NODES = {"MN3": "vbp", "MP2": "vbn", "MP3": "g1", "MP4": "g2", "MPO": "iout"}


class SupplyError(RuntimeError):
    """A drain table or a lookup that can't give a supply term."""


def drain_rows(corner, temp, path=DRAIN):
    """{segment: {(level, vds): (dibl mV/V, gds/ID 1/V)}} at one corner and temperature."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror or error}") from None
    reader = csv.DictReader(lines)
    rows = {}
    for number, row in enumerate(reader, 2):
        try:
            if row["corner"] != corner or abs(float(row["temp_c"]) - temp) > 1e-9:
                continue
            key = (float(row["level"]), float(row["vds_v"]))
            rows.setdefault(row["segment"], {})[key] = (float(row["dibl_mv_per_v"]), float(row["gds_per_id"]))
        except (KeyError, TypeError, ValueError):
            raise SupplyError(f"{path}: row {number} does not parse") from None
    if not rows:
        raise SupplyError(f"{path}: no rows at {corner} and {temp:g} C")
    return rows


def _between(points, x):
    """Linear interpolation in a sorted list of (x, y), held flat past its ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def drain_value(table, segment, level, vds, column):
    """DIBL (column 0, V/V) or gds/ID (column 1, 1/V) of segment at level and vds, linear in VDS and in
    ln(level) between the tabulated levels, held at the table's ends."""
    if segment not in table:
        raise SupplyError(f"no drain rows of {segment} in {DRAIN}")
    rows = table[segment]
    levels = sorted({key[0] for key in rows})
    by_level = []
    for tabulated in levels:
        curve = sorted((vds_point, values[column]) for (row_level, vds_point), values in rows.items()
                       if row_level == tabulated)
        by_level.append((math.log(tabulated), _between(curve, vds)))
    value = _between(by_level, math.log(level))
    return value * 1e-3 if column == 0 else value


def supply_terms(solution, design, table, drains, temp):
    """d ln Iout / d vdd at each supply, as a function, from the drain table.

    A threshold shift of a device moves the output by the whole loop's d ln I/dVT (nutbias.mismatch),
    and a drain voltage lowers the threshold by DIBL, so MN3, MP2, MP3 and MP4 each give -S DIBL. The
    output mirror's gds/ID moves the output itself. A stack of N series segments in weak inversion
    takes 1/N of one segment's value, with the top segment carrying nearly all of the drain voltage.
    """
    nodes = dict(solution.voltages, vbp=None, iout=LOAD)
    terms = []
    for role, node in DRAIN_NODES.items():
        device = solution.cell.devices[role]
        level = solution.forward[role]
        if role == "MN3":
            under = lambda vdd: vdd - solution.vsg - solution.vx  # noqa: E731
        else:
            fixed = nodes[node]
            under = lambda vdd, fixed=fixed: vdd - fixed  # noqa: E731
        if role == "MPO":
            weight, column = 1.0 / device.series, 1
        else:
            weight = -mismatch.sensitivity(design, table, device.name, temp) / device.series
            column = 0
        terms.append((role, device.segment.name, level, under, weight, column))

    def slope(vdd):
        return sum(weight * drain_value(drains, segment, level, under(vdd), column)
                   for _, segment, level, under, weight, column in terms)
    return slope


def integrate(slope, start, stop, step=0.01):
    count = max(1, round(abs(stop - start) / step))
    width = (stop - start) / count
    return sum(0.5 * width * (slope(start + k * width) + slope(start + (k + 1) * width)) for k in range(count))


def supply_figures(slope):
    """Line regulation and slope at 2.2 V (%/V) from d ln I/d vdd, defined as the benches define them."""
    level = {v: math.exp(integrate(slope, 2.2, v)) for v in LINE_POINTS + SLOPE_POINTS}
    line = 100 * abs(level[3.6] - level[2.2]) / (1.4 * level[3.3])
    steep = 100 * abs(level[2.25] - level[2.15]) / (0.1 * level[2.2])
    return line, steep
