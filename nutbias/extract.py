"""ACM parameters (n, VT0, I_S and the sheet value I_SH) from gate sweeps of saturated devices.

With source and body at ground, VG = VT0 where i_f = 3 and gm/Id = 2/(3 n phit) there. That
point gives the first guess. The kit's thick-oxide models have no constant slope factor in weak
inversion, so the values are then fitted by least squares to the ACM current over the range the
references use, from the leakage floor up to about i_f = 30.
"""

import csv
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Points below this multiple of the zero-gate current carry leakage and gmin, not channel current
FLOOR_MULTIPLE = 100.0
UPPER_LEVEL = 30.0


class ExtractError(Exception):
    pass


@dataclass
class AcmFit:
    n: float
    vt0: float
    i_s: float

    def sheet(self, w, l):
        return self.i_s * l / w


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def fit_sweep(vg, current, temp_c=27.0):
    vg = np.abs(np.asarray(vg, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    if vg.ndim != 1 or vg.shape != current.shape or len(vg) < 10:
        raise ExtractError("sweep needs two equal columns of at least 10 points")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(current))):
        raise ExtractError("sweep holds a value that is not a number")

    order = np.argsort(vg)
    vg, current = vg[order], current[order]
    if np.any(np.diff(vg) <= 0):
        raise ExtractError("gate voltages repeat")
    phit = thermal_voltage(temp_c)

    ratio = np.gradient(current, vg) / current
    valid = current > FLOOR_MULTIPLE * current[0]
    if valid.sum() < 5:
        raise ExtractError("sweep never rises above the leakage floor")
    n = 1.0 / (phit * ratio[valid].max())

    target = 2.0 / (3.0 * n * phit)
    peak = np.argmax(np.where(valid, ratio, -np.inf))
    after = np.where(valid & (np.arange(len(vg)) > peak) & (ratio < target))[0]
    if len(after) == 0:
        raise ExtractError("sweep ends before the inversion level reaches 3")
    k = after[0]
    share = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    vt0 = vg[k - 1] + share * (vg[k] - vg[k - 1])
    i_s = (current[k - 1] + share * (current[k] - current[k - 1])) / 3.0

    window = valid & (current < UPPER_LEVEL * i_s)
    if window.sum() < 5:
        raise ExtractError("too few points between the leakage floor and i_f = 30")

    def residual(values):
        slope, threshold, log_is = values
        return np.log(np.exp(log_is) * forward_level((vg[window] - threshold) / slope / phit)) \
            - np.log(current[window])

    result = least_squares(residual, [n, vt0, np.log(i_s)])
    if not result.success:
        raise ExtractError(f"ACM fit did not converge: {result.message}")
    n, vt0, log_is = result.x
    return AcmFit(n=n, vt0=vt0, i_s=float(np.exp(log_is)))


def forward_level(normalised_pinch_off):
    """Inversion level from (VP - VS) / phit, the inverse of relation (4)."""
    root = np.real(lambertw(np.exp(np.asarray(normalised_pinch_off, dtype=float) + 1.0)))
    return root * root + 2.0 * root


def pinch_off_term(level):
    """Relation (4): (VP - VS) / phit for an inversion level."""
    root = np.sqrt(1.0 + np.asarray(level, dtype=float))
    return root - 2.0 + np.log(root - 1.0)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such sweep table")
    lines = path.read_text().splitlines()
    if not lines:
        raise ExtractError(f"{path}: empty sweep table")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ExtractError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise ExtractError(f"{path}: no data rows")
    return names, np.array(rows)


INSTANCE = re.compile(r"^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)", re.I)


def deck_geometry(deck_text):
    found = {}
    for line in deck_text.splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            found[match.group(1).lower()] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


def run_deck(deck, workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractError("PDK_ROOT is not set")
    text = Path(deck).read_text()
    workdir = Path(workdir)
    local = workdir / Path(deck).name
    local.write_text(text.replace("$PDK_ROOT", pdk_root).replace("$OUTDIR", str(workdir)))
    result = subprocess.run(["ngspice", "-b", local.name], cwd=workdir, capture_output=True,
                            text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    (workdir / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise ExtractError(f"ngspice failed on {deck}; see {workdir / 'ngspice.out'}")
    return text


def extract(deck, out_csv, temp_c=27.0):
    with tempfile.TemporaryDirectory(prefix="nutbias-extract-") as workdir:
        text = run_deck(deck, workdir)
        geometry = deck_geometry(text)
        rows = []
        for table in sorted(Path(workdir).glob("*.txt")):
            names, data = read_table(table)
            for column, name in enumerate(names[1:], start=1):
                match = re.match(r"i\(v(\S+)\)", name)
                if not match or match.group(1) not in geometry:
                    raise ExtractError(f"{table.name}: column {name} names no device of the deck")
                model, w, l = geometry[match.group(1)]
                fit = fit_sweep(data[:, 0], data[:, column], temp_c)
                rows.append((match.group(1), model, w, l, fit))
    if not rows:
        raise ExtractError(f"{deck}: the deck wrote no sweep table")

    partial = Path(str(out_csv) + ".partial")
    with open(partial, "w", newline="") as handle:
        handle.write(f"# generated by nutbias.extract from {deck}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(["segment", "model", "w_um", "l_um", "n", "vt0_v", "is_a", "ish_a"])
        for name, model, w, l, fit in rows:
            writer.writerow([name, model, w, l, f"{fit.n:.4f}", f"{fit.vt0:.4f}",
                             f"{fit.i_s:.4e}", f"{fit.sheet(w, l):.4e}"])
    os.replace(partial, out_csv)
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nutbias.extract DECK OUT.csv", file=sys.stderr)
        return 2
    try:
        rows = extract(argv[0], argv[1])
    except ExtractError as error:
        print(f"nutbias.extract: {error}", file=sys.stderr)
        return 1
    for name, model, w, l, fit in rows:
        print(f"{name:10s} n={fit.n:.3f} VT0={fit.vt0:.3f} V I_S={fit.i_s:.3e} A "
              f"I_SH={fit.sheet(w, l):.3e} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
