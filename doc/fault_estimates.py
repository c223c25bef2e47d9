#!/usr/bin/env python3
"""Hand estimate of the output current of the symmetric reference under the design faults, tt, 27 C."""

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sbcs_symmetric.toml"
TABLES = (ROOT / "data" / "acm_tt.csv", ROOT / "data" / "acm_tt_faults.csv")
COMMAND = ".venv/bin/python doc/fault_estimates.py data/fault_estimates.txt"

PHIT = 1.380649e-23 * (27.0 + 273.15) / 1.602176634e-19
HEADER = ["segment", "model", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a"]

# Core currents searched for the loop's root, a decade either side of anything sensible
BRACKET = (1e-12, 1e-5)
GRID_POINTS = 701


class EstimateError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    w: float
    l: float
    n: float
    vt0: float
    ish: float


# ACM relation (4) and its inverse

def pinch_off_term(level):
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


def inversion_level(term):
    root = float(np.real(lambertw(math.exp(term + 1.0))))
    return root * root + 2.0 * root


# Inputs

def read_segments(paths):
    segments = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise EstimateError(f"{path}: no such parameter table")
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        rows = list(csv.reader(lines))
        if not rows or rows[0] != HEADER:
            raise EstimateError(f"{path}: header is not {','.join(HEADER)}")
        if len(rows) < 2:
            raise EstimateError(f"{path}: no data rows")
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != len(HEADER):
                raise EstimateError(f"{path}: row {number} has {len(row)} fields, not {len(HEADER)}")
            name = row[0]
            try:
                w, l, n, vt0, i_s, ish = (float(field) for field in row[2:])
            except ValueError:
                raise EstimateError(f"{path}: row {number} ({name}) holds a value that is not a number") from None
            if not all(math.isfinite(value) for value in (w, l, n, vt0, i_s, ish)):
                raise EstimateError(f"{path}: row {number} ({name}) is not finite")
            if min(w, l, i_s, ish) <= 0 or not 1.0 < n < 4.0:
                raise EstimateError(f"{path}: row {number} ({name}) is out of range")
            if abs(i_s - ish * w / l) > 1e-3 * i_s:
                raise EstimateError(f"{path}: row {number} ({name}): is_a is not ish_a W/L")
            if name in segments:
                raise EstimateError(f"{path}: segment {name} appears twice")
            segments[name] = Segment(w, l, n, vt0, ish)
    return segments


def read_design(path=DESIGN):
    with open(path, "rb") as handle:
        design = tomllib.load(handle)
    shapes = {name: (entry["w"], entry["l"]) for name, entry in design["segment"].items()}
    devices = {entry["name"]: {key: entry[key] for key in ("segment", "series", "units")}
               for entry in design["device"]}
    return shapes, devices


# Fault cases, each an edit of the design file's devices

def nominal(devices):
    pass


def double(name):
    def edit(devices):
        devices[name]["units"] *= 2
    return edit


def swap_segment(name, segment):
    def edit(devices):
        devices[name]["segment"] = segment
    return edit


CASES = [
    ("nominal", nominal, {}),
    ("half_scm_width", swap_segment("MN1", "n0p5l20"), {"n0p5l20": (0.5, 20.0)}),
    ("double_pmos_mirror", double("MP1"), {}),
    ("double_mp2", double("MP2"), {}),
    ("double_mp3", double("MP3"), {}),
    ("double_mp4", double("MP4"), {}),
    ("half_mp3", swap_segment("MP3", "p4l20"), {"p4l20": (4.0, 20.0)}),
    ("half_mp4", swap_segment("MP4", "p4l20"), {"p4l20": (4.0, 20.0)}),
]


# The cell

class Cell:
    def __init__(self, shapes, devices, segments):
        self.shapes = shapes
        self.devices = devices
        self.segments = segments

    def aspect(self, name):
        device = self.devices[name]
        if device["segment"] not in self.shapes:
            raise EstimateError(f"{name}: segment {device['segment']} has no shape")
        w, l = self.shapes[device["segment"]]
        return w * device["units"] / (l * device["series"])

    def specific_current(self, name):
        segment_name = self.devices[name]["segment"]
        if segment_name not in self.segments:
            raise EstimateError(f"{name}: no ACM parameters for segment {segment_name}")
        segment = self.segments[segment_name]
        if (segment.w, segment.l) != tuple(self.shapes[segment_name]):
            raise EstimateError(f"{name}: segment {segment_name} differs from its parameter row")
        return segment.ish * self.aspect(name)

    def ratio(self, name):
        return self.aspect(name) / self.aspect("MP1")

    def branches(self, core):
        """Currents of the NMOS devices for a current `core` in the diode MP1."""
        mn3 = core
        mn4 = self.ratio("MP2") * core
        mn2 = self.ratio("MP3") * core
        mn8 = self.ratio("MP4") * core
        return {"MN3": mn3, "MN4": mn4, "MN2": mn2, "MN1": mn3 + mn2, "MN8": mn8, "MN7": mn4 + mn8}

    def scm(self, currents, triode, saturated):
        """Relations (7) to (9): the triode device's reverse level is the saturated one's forward level."""
        forward_saturated = currents[saturated] / self.specific_current(saturated)
        forward_triode = forward_saturated + currents[triode] / self.specific_current(triode)
        voltage = PHIT * (pinch_off_term(forward_triode) - pinch_off_term(forward_saturated))
        return voltage, forward_triode, forward_saturated

    def residual(self, core):
        """VX - VY from the two SCMs, less VX - VY that MN3 and MN4 need at their currents."""
        currents = self.branches(core)
        vx = self.scm(currents, "MN1", "MN2")[0]
        vy = self.scm(currents, "MN7", "MN8")[0]
        level3 = currents["MN3"] / self.specific_current("MN3")
        level4 = currents["MN4"] / self.specific_current("MN4")
        return vx - vy - PHIT * (pinch_off_term(level4) - pinch_off_term(level3))

    def solve(self):
        return single_root(self.residual, *BRACKET)

    def output(self, core):
        return self.ratio("MPO") * core


def single_root(function, low, high, points=GRID_POINTS):
    """The one sign change of `function` on a log grid from low to high, refined with brentq."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.array([function(x) for x in grid])
    if not np.all(np.isfinite(values)):
        raise EstimateError("loop equation is not finite inside the bracket")
    roots = [(k, k) for k in np.flatnonzero(values == 0)]
    roots += [(k, k + 1) for k in np.flatnonzero(values[:-1] * values[1:] < 0)]
    if len(roots) != 1:
        raise EstimateError(f"loop equation has {len(roots)} roots between {low:g} and {high:g} A, not one")
    left, right = roots[0]
    if left == right:
        return float(grid[left])
    return brentq(function, grid[left], grid[right], xtol=1e-18, rtol=1e-12)


def estimate(segments, shapes, devices):
    rows = []
    for name, edit, extra_shapes in CASES:
        case_devices = {key: dict(value) for key, value in devices.items()}
        edit(case_devices)
        cell = Cell({**shapes, **extra_shapes}, case_devices, segments)
        core = cell.solve()
        currents = cell.branches(core)
        vx, forward1, forward2 = cell.scm(currents, "MN1", "MN2")
        _, forward7, forward8 = cell.scm(currents, "MN7", "MN8")
        rows.append({"case": name, "core": core, "output": cell.output(core), "vx": vx,
                     "if1": forward1, "if2": forward2, "if7": forward7, "if8": forward8})
    for row in rows:
        row["ratio"] = row["output"] / rows[0]["output"]
    return rows


def table(rows):
    lines = [f"# generated by {COMMAND}; do not edit",
             "# hand estimate at tt, 27 C: ACM relations (4) and (7) to (9), parameters from "
             "data/acm_tt.csv and data/acm_tt_faults.csv",
             f"{'case':20s} {'I_MP1_nA':>9s} {'iout_nA':>8s} {'ratio':>6s} {'if1':>6s} {'if2':>6s} "
             f"{'if7':>6s} {'if8':>6s} {'VX_mV':>6s}"]
    for row in rows:
        lines.append(f"{row['case']:20s} {row['core'] * 1e9:9.3f} {row['output'] * 1e9:8.3f} "
                     f"{row['ratio']:6.3f} {row['if1']:6.2f} {row['if2']:6.2f} {row['if7']:6.3f} "
                     f"{row['if8']:6.3f} {row['vx'] * 1e3:6.1f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: doc/fault_estimates.py [OUT.txt]", file=sys.stderr)
        return 2
    try:
        shapes, devices = read_design()
        text = table(estimate(read_segments(TABLES), shapes, devices))
    except (EstimateError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"fault_estimates: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if argv:
        Path(argv[0]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
