"""Relation (13) over the factor k against i_f1 for three values of alpha, with the predicted and the
simulated sensitivity of each cell of the prediction check, in the manner of Fig. 4 of "A 2-nW 1.1-V
Self-Biased Current Reference in CMOS Technology".

    python doc/figures/predict_sensitivity.py TABLE FIGURE

TABLE is the prediction check's table (python -m nutbias.predict check --out FILE). The figure takes
its tt27 rows; a table without a place column, as the check wrote before it had places, holds tt27
alone.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nutbias import acm, scm  # noqa: E402
from nutbias.predictbench import PLACES  # noqa: E402

ALPHAS = (1.2, 2.0, 3.0)
FACTOR = 1.39                    # the source rows' k of n1l20 at tt and 27 C, 1.387 to 1.401
PLACE = "tt27"
CELLS = 12                       # cells of the check at tt27
NAMES = "|".join(re.escape(name) for name in PLACES)
ROW = re.compile(rf"(MISS|ok)\s+(?:({NAMES})\s+)?(\w+)\s+sens13\s+(\S+)\s+(\S+)\s+%/mV")
POINT = re.compile(rf"\s+(\w+)(?:@({NAMES}))?: i_f1 (\S+), alpha (\S+), k (\S+)")


def read(path):
    text = Path(path).read_text()
    first = text.splitlines()[0]
    cells = {}
    for line in text.splitlines():
        match = POINT.fullmatch(line)
        if match and (match[2] or PLACE) == PLACE:
            cells[match[1]] = {"if1": float(match[3]), "alpha": float(match[4])}
    for line in text.splitlines():
        match = ROW.match(line)
        if match and (match[2] or PLACE) == PLACE:
            if match[3] not in cells or match[4] == "none":
                sys.exit(f"{path}: no running point or prediction for {match[3]} at {PLACE}")
            cells[match[3]].update(predicted=float(match[4]), simulated=float(match[5]))
    chosen = {cell: values for cell, values in cells.items() if "simulated" in values}
    if len(chosen) != CELLS:
        sys.exit(f"{path}: {len(chosen)} cells with a sensitivity at {PLACE}, not {CELLS}")
    return first, chosen


def main(table, out):
    first, cells = read(table)
    phit = acm.thermal_voltage(27.0)
    levels = np.logspace(0, 2, 200)
    figure, axis = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    for alpha, style in zip(ALPHAS, ("-", "--", ":")):
        values = [0.1 * scm.sensitivity(level, alpha, phit) / FACTOR for level in levels]
        axis.plot(levels, values, "k" + style, linewidth=1, label=f"(13) / k, alpha = {alpha:g}")
    for topology, colour, marker in (("simple", "tab:blue", "o"), ("symmetric", "tab:red", "s")):
        chosen = [values for cell, values in cells.items() if cell.startswith(topology)]
        x = [values["if1"] for values in chosen]
        axis.scatter(x, [values["predicted"] for values in chosen], facecolors="none", edgecolors=colour,
                     marker=marker, label=f"{topology}, (13) / k at its own alpha")
        axis.scatter(x, [values["simulated"] for values in chosen], color=colour, marker=marker,
                     label=f"{topology}, ngspice, 1 mV at MN3's source")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("i_f1 of the loop's running point")
    axis.set_ylabel("(1/I) dI/dVX (%/mV)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5)
    axis.set_title(f"tt, 27 C, from {table}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out} from {table} ({first.lstrip('# ')[:60]}...)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
