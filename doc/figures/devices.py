"""Drain current and gm/ID of the n1l20 and p8l20 segments at tt and 27 C, from ngspice and from the
fitted ACM values, against the gate voltage and against the source voltage. Also writes the triode
table of n1l20 (the drain sweep at VG = 1.1 V against (1) and (4) with each set).

    python doc/figures/devices.py SWEEP_FOLDER FIGURE_FOLDER TRIODE_TABLE

SWEEP_FOLDER is the run folder of the sweeps bench (make figures gives it). The fitted values come
from data/g5v0d10v5.csv where it exists, else from data/acm_tt.csv (gate) and the studies' own
data/source_fit_tt.csv (source).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nutbias import sweeps  # noqa: E402
from nutbias.bench import BenchError, write_table  # noqa: E402
from nutbias.extract import forward_level, thermal_voltage  # noqa: E402

CORNER_TABLE = Path("data/g5v0d10v5.csv")
GATE_TABLE = Path("data/acm_tt.csv")
STAND_IN = Path("data/source_fit_tt.csv")
SEGMENTS = {"nfet": "n1l20", "pfet": "p8l20"}
TEMP = 27.0
WINDOW = (1e-9, 100e-9)
FLOOR = 1e-12
# gm/ID is drawn only above the leakage floor of a few pA
SLOPE_FLOOR = 2e-11
TRIODE_POINTS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5)


def _rows(path):
    lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines()
             if line.strip() and not line.startswith("#")]
    return list(csv.DictReader(lines))


def parameters(kind):
    """{method: (n, VT0, I_S, phit factor, origin)} of the segment of kind at tt and 27 C."""
    segment = SEGMENTS[kind]
    model, w, l, _ = sweeps.DEVICES[kind]
    found = {}
    sources = [(CORNER_TABLE, ("gate", "source"))] if CORNER_TABLE.exists() else \
        [(GATE_TABLE, ("gate",)), (STAND_IN, ("source",))]
    for path, methods in sources:
        for row in _rows(path):
            method = row.get("method", "gate")
            if row["model"] != model or method not in methods:
                continue
            if abs(float(row["w_um"]) - w) > 1e-6 or abs(float(row["l_um"]) - l) > 1e-6:
                continue
            if "corner" in row and (row["corner"] != "tt" or float(row["temp_c"]) != TEMP):
                continue
            if method in found:
                raise BenchError(f"{path}: two {method} rows of {segment}")
            found[method] = (float(row["n"]), float(row["vt0_v"]), float(row["is_a"]),
                             float(row.get("phit_factor", 1.0)), str(path))
    if sorted(found) != ["gate", "source"]:
        raise BenchError(f"no gate and source rows of {segment} at tt, {TEMP:g} C in {[str(p) for p, _ in sources]}")
    return found


def acm_current(vp_minus_vs, specific, factor, phit):
    return specific * forward_level(np.asarray(vp_minus_vs) / (factor * phit))


def load(folder, kind):
    _, _, _, gates = sweeps.DEVICES[kind]
    rows = sweeps.read_sweep(Path(folder) / kind / f"gate_{kind}.txt", sweeps.points(sweeps.GATE_SWEEP))
    gate = np.array(rows).T
    source = []
    for index, vg in enumerate(gates, 1):
        rows = sweeps.read_sweep(Path(folder) / kind / f"source_{kind}_{index}.txt", sweeps.points(sweeps.SOURCE_SWEEP))
        source.append((vg, np.array(rows).T))
    return gate, source


def slope(voltage, current):
    return np.abs(np.gradient(np.log(current), voltage))


def plot(folder, kind, out):
    model, w, l, _ = sweeps.DEVICES[kind]
    sets = parameters(kind)
    phit = thermal_voltage(TEMP)
    gate, source = load(folder, kind)
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex="col")
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)

    # gate sweep
    n, vt0, specific, factor, origin = sets["gate"]
    vg, current = gate
    shown = current > FLOOR
    fit = acm_current((vg - vt0) / n, specific, factor, phit)
    axes[0, 0].semilogy(vg[shown], current[shown], "k-", linewidth=1.2, label="ngspice")
    axes[0, 0].semilogy(vg[shown], fit[shown], "r--", linewidth=1, label=f"fit ({origin})")
    axes[0, 0].set_ylabel("ID (A)", fontsize=8)
    axes[0, 0].set_title(f"gate sweep: VS = 0, VDS = {sweeps.DRAIN:g} V", fontsize=8)
    axes[0, 0].legend(fontsize=7, loc="lower right")
    steep = current > SLOPE_FLOOR
    axes[1, 0].plot(vg[steep], slope(vg, current)[steep], "k-", linewidth=1.2, label="ngspice gm/ID")
    axes[1, 0].plot(vg[steep], slope(vg, fit)[steep], "r--", linewidth=1, label="fit")
    axes[1, 0].axhline(1.0 / (n * factor * phit), color="r", linestyle=":", linewidth=0.8,
                       label=f"1/(n phit), n = {n:.3f}")
    axes[1, 0].set_xlabel("|VG| (V)", fontsize=8)
    axes[1, 0].set_ylabel("gm/ID (1/V)", fontsize=8)
    axes[1, 0].legend(fontsize=7, loc="upper right")

    # source sweeps
    n, vt0, specific, factor, origin = sets["source"]
    colours = plt.cm.viridis(np.linspace(0.0, 0.85, len(source)))
    for (vg, (vs, current)), colour in zip(source, colours):
        shown = current > FLOOR
        fit = acm_current((vg - vt0) / n - vs, specific, factor, phit)
        axes[0, 1].semilogy(vs[shown], current[shown], "-", color=colour, linewidth=1.2, label=f"VG {vg:g} V")
        axes[0, 1].semilogy(vs[shown], fit[shown], "--", color="r", linewidth=0.8)
        steep = current > SLOPE_FLOOR
        axes[1, 1].plot(vs[steep], slope(vs, current)[steep], "-", color=colour, linewidth=1.2)
        axes[1, 1].plot(vs[steep], slope(vs, fit)[steep], "--", color="r", linewidth=0.8)
    axes[0, 1].axhspan(*WINDOW, color="0.9", zorder=0)
    axes[0, 1].set_title(f"source sweep: VDS = {sweeps.DRAIN:g} V; dashed: fit ({origin})", fontsize=8)
    axes[0, 1].legend(fontsize=6, loc="upper right", ncol=2)
    axes[1, 1].axhline(1.0 / phit, color="k", linestyle=":", linewidth=0.8, label="1/phit")
    axes[1, 1].axhline(1.0 / (factor * phit), color="r", linestyle=":", linewidth=0.8,
                       label=f"1/(k phit), k = {factor:.3f}")
    axes[1, 1].set_xlabel("|VS| (V)", fontsize=8)
    axes[1, 1].set_ylabel("gms/ID (1/V)", fontsize=8)
    axes[1, 1].legend(fontsize=7, loc="lower right")
    for axis in axes[0]:
        axis.set_ylim(FLOOR, 1e-5)
    for axis in axes[1]:
        axis.set_ylim(0, 45)

    label = "nfet" if kind == "nfet" else "pfet (magnitudes)"
    figure.suptitle(f"{model}, W = {w:g} um, L = {l:g} um, tt, {TEMP:g} C, {label}. Grey band: the source "
                    "fit's window", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def triode(folder, out, generator):
    """The nfet's current at small VDS over its value at VDS = 2 V, ngspice against (1) and (4)."""
    sets = parameters("nfet")
    phit = thermal_voltage(TEMP)
    rows = sweeps.read_sweep(Path(folder) / "nfet" / "drain_nfet.txt", sweeps.points(sweeps.DRAIN_SWEEP))
    vd, current = np.array(rows).T
    saturated = current[-1]
    lines = [f"# Generated by {generator}; do not edit.",
             f"# n1l20 at tt, {TEMP:g} C, VG = {sweeps.TRIODE_GATE:g} V, VS = 0: ID(VDS) / ID(2 V) from ngspice and "
             "from I_S (i_f - i_r) of (1) and (4) with each set",
             f"# gate set from {sets['gate'][4]}, source set from {sets['source'][4]}",
             f"{'vds_V':>6} {'ngspice':>8} {'gate_set':>8} {'source_set':>10}"]
    ratios = {}
    for method in ("gate", "source"):
        n, vt0, _, factor, _ = sets[method]
        vp = (sweeps.TRIODE_GATE - vt0) / n
        forward = forward_level(vp / (factor * phit))
        ratios[method] = lambda vds, vp=vp, factor=factor, forward=forward: \
            1.0 - forward_level((vp - vds) / (factor * phit)) / forward
    for vds in TRIODE_POINTS:
        index = int(np.argmin(np.abs(vd - vds)))
        if abs(vd[index] - vds) > 1e-6:
            raise BenchError(f"the drain sweep has no point at {vds:g} V")
        lines.append(f"{vds:6.2f} {current[index] / saturated:8.4f} {ratios['gate'](vds):8.4f} "
                     f"{ratios['source'](vds):10.4f}")
    write_table(out, lines)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder, figures, table = argv
    try:
        for kind, segment in SEGMENTS.items():
            out = Path(figures) / f"{kind}_{segment}_tt27.png"
            plot(folder, kind, out)
            print(f"wrote {out}")
        generator = f"python doc/figures/devices.py {' '.join(argv)}"
        print("\n".join(triode(folder, table, generator)))
    except (OSError, ValueError, BenchError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
