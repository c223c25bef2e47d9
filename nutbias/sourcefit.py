"""Source-sweep fit of one segment: relation (4) for ID against VS at each gate voltage, with the
factor on phit free, then n = dVG/dVP and VT0 at VP = 0.

This is the studies' own minimal fit of n1l20 and p8l20 at tt and 27 C, which stands in for the
source rows of data/g5v0d10v5.csv until that table exists.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nutbias.extract import forward_level, thermal_voltage

WINDOW = (1e-9, 100e-9)
MIN_POINTS = 10
# Starts of the fit, as multiples of the current at the top of the window. Every start must end on
# one solution, to these tolerances, or the fit has more than one.
STARTS = (0.03, 0.3, 3.0)
SAME_VOLTAGE = 1e-4          # V
SAME_RATIO = 1e-3


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class GateFit:
    vg: float
    vp: float                # V, referred to the body
    specific: float          # A, I_S
    factor: float            # k of (VP - VS)/(k phit) = F(i)
    worst: float             # worst relative current error over the window


@dataclass(frozen=True)
class SourceFit:
    n: float
    vt0: float
    specific: float          # A, geometric mean of the gate voltages' I_S
    factor: float            # mean of their k
    peak: float              # peak of gms phit / ID over every window
    worst: float             # worst relative error of these values over every window
    gates: tuple[GateFit, ...]


def model(vs, vp, specific, factor, phit):
    return specific * forward_level((vp - np.asarray(vs, dtype=float)) / (factor * phit))


def _window(vs, current):
    vs = np.asarray(vs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vs.ndim != 1 or vs.shape != current.shape:
        raise FitError("a sweep needs two equal columns")
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(current))):
        raise FitError("a sweep holds a value that is not a number")
    if np.any(np.diff(vs) <= 0):
        raise FitError("source voltages must rise")
    inside = (current >= WINDOW[0]) & (current <= WINDOW[1])
    if inside.sum() < MIN_POINTS:
        raise FitError(f"only {inside.sum()} points between {WINDOW[0]:g} and {WINDOW[1]:g} A")
    return vs, current, inside


def fit_gate(vg, vs, current, temp_c=27.0):
    """(VP, I_S, k) of one sweep of VS at a fixed gate voltage, over the current window."""
    vs, current, inside = _window(vs, current)
    phit = thermal_voltage(temp_c)
    slope = -np.gradient(np.log(current), vs) * phit
    factor = 1.0 / slope[inside].max()
    if not factor > 0:
        raise FitError(f"VG = {vg:g} V: the current does not fall as the source rises")

    def residual(values):
        vp, log_specific, log_factor = values
        return np.log(model(vs[inside], vp, np.exp(log_specific), np.exp(log_factor), phit)) - np.log(current[inside])

    # the current falls with VS, so interpolate on the reversed arrays
    ends = []
    for share in STARTS:
        specific = share * WINDOW[1]
        vp = float(np.interp(np.log(3.0 * specific), np.log(current[::-1]), vs[::-1]))
        result = least_squares(residual, [vp, np.log(specific), np.log(factor)], x_scale=[0.05, 1.0, 0.1],
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if not result.success:
            raise FitError(f"VG = {vg:g} V: the fit did not converge ({result.message})")
        ends.append(result.x)
    first = ends[0]
    for other in ends[1:]:
        if (abs(other[0] - first[0]) > SAME_VOLTAGE or abs(other[1] - first[1]) > SAME_RATIO
                or abs(other[2] - first[2]) > SAME_RATIO):
            raise FitError(f"VG = {vg:g} V: the fit has more than one solution "
                           f"(VP {first[0]:.4f} and {other[0]:.4f} V)")
    vp, log_specific, log_factor = first
    error = np.abs(np.expm1(residual(first)))
    return GateFit(float(vg), float(vp), float(np.exp(log_specific)), float(np.exp(log_factor)), float(error.max()))


def fit(sweeps, temp_c=27.0):
    """One segment from its source sweeps, a list of (VG, VS array, ID array) with ID in magnitude."""
    if len(sweeps) < 2:
        raise FitError("n and VT0 need sweeps at two gate voltages or more")
    gates = tuple(fit_gate(vg, vs, current, temp_c) for vg, vs, current in sweeps)
    vg = np.array([gate.vg for gate in gates])
    vp = np.array([gate.vp for gate in gates])
    if np.any(np.diff(vg) <= 0):
        raise FitError("gate voltages must rise")
    n, vt0 = np.polyfit(vp, vg, 1)
    specific = float(np.exp(np.mean([np.log(gate.specific) for gate in gates])))
    factor = float(np.mean([gate.factor for gate in gates]))
    phit = thermal_voltage(temp_c)

    worst, peak = 0.0, 0.0
    for gate, (_, vs, current) in zip(gates, sweeps):
        vs, current, inside = _window(vs, current)
        guess = model(vs[inside], (gate.vg - vt0) / n, specific, factor, phit)
        worst = max(worst, float(np.max(np.abs(guess / current[inside] - 1.0))))
        peak = max(peak, float((-np.gradient(np.log(current), vs) * phit)[inside].max()))
    return SourceFit(float(n), float(vt0), specific, factor, peak, worst, gates)


# Table of the studies' stand-in, in the columns of data/g5v0d10v5.csv

COLUMNS = ("model", "corner", "temp_c", "method", "segment", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a",
           "phit_factor", "peak_gms", "worst_error")
SEGMENTS = {"nfet": "n1l20", "pfet": "p8l20"}


def read_sweeps(folder, kind):
    """The source sweeps that nutbias.sweeps wrote for kind into folder/kind, as fit() takes them."""
    from nutbias import sweeps
    from nutbias.bench import BenchError
    _, _, _, gates = sweeps.DEVICES[kind]
    found = []
    for index, vg in enumerate(gates, 1):
        try:
            rows = sweeps.read_sweep(Path(folder) / kind / f"source_{kind}_{index}.txt",
                                     sweeps.points(sweeps.SOURCE_SWEEP))
        except (OSError, BenchError) as error:
            raise FitError(str(error)) from None
        found.append((vg, np.array([row[0] for row in rows]), np.array([row[1] for row in rows])))
    return found


def write(folder, out, corner="tt", temp_c=27.0):
    from nutbias import sweeps
    from nutbias.bench import write_table
    lines = [f"# Generated by python -m nutbias.sourcefit {folder} {out}; do not edit. The studies' own "
             "source-sweep fit, a stand-in for the source rows of data/g5v0d10v5.csv.",
             ",".join(COLUMNS)]
    results = {}
    for kind, segment in SEGMENTS.items():
        model, w, l, _ = sweeps.DEVICES[kind]
        result = fit(read_sweeps(folder, kind), temp_c)
        results[kind] = result
        lines.append(",".join([model, corner, f"{temp_c:g}", "source", segment, f"{w:g}", f"{l:g}",
                               f"{result.n:.4f}", f"{result.vt0:.4f}", f"{result.specific:.4e}",
                               f"{result.specific * l / w:.4e}", f"{result.factor:.4f}", f"{result.peak:.3f}",
                               f"{result.worst:.4f}"]))
    write_table(out, lines)
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nutbias.sourcefit SWEEP_FOLDER OUT.csv", file=sys.stderr)
        return 2
    try:
        results = write(argv[0], argv[1])
    except FitError as error:
        print(f"nutbias.sourcefit: {error}", file=sys.stderr)
        return 1
    for kind, result in results.items():
        print(f"{SEGMENTS[kind]}: n {result.n:.4f}, VT0 {result.vt0:.4f} V, I_S {result.specific:.4e} A, "
              f"phit factor {result.factor:.4f}, peak gms phit/ID {result.peak:.3f}, worst error {result.worst:.4f}")
        for gate in result.gates:
            print(f"  VG {gate.vg:g} V: VP {gate.vp:.4f} V, I_S {gate.specific:.4e} A, factor {gate.factor:.4f}, "
                  f"worst error {gate.worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
