"""Cuts the n1l20 sweeps of one extract bench run at tt and 27 C down to the cases of
tests/test_levels_extract.py: the whole gate sweep, and the source curves that bracket levels 0.3
and 30 of data/g5v0d10v5.csv's source row, up to VS = 0.5 V.

    python tests/cases/levels_cut.py build/extract/full/spec/extract/tt_temp_27.0/n1l20/sweep tests/cases
"""

import sys
from pathlib import Path

import numpy as np

LEVELS = (0.3, 30.0)
TOP = 0.5


def main(folder, out):
    folder, out = Path(folder), Path(out)
    specific = None
    for line in Path("data/g5v0d10v5.csv").read_text().splitlines():
        fields = line.split(",")
        if fields[1:5] == ["tt", "27", "source", "n1l20"]:
            specific = float(fields[9])
    if specific is None:
        raise SystemExit("no n1l20 source row at tt and 27 C in data/g5v0d10v5.csv")

    (out / "levels_n1l20_tt27_gate.txt").write_text((folder / "gate.txt").read_text())
    lines = (folder / "source.txt").read_text().splitlines()
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    gates = np.unique(np.round(rows[:, 2], 6))
    at_zero = []
    for gate in gates:
        curve = rows[np.abs(rows[:, 2] - gate) < 1e-6]
        at_zero.append(np.interp(0.0, curve[:, 0], np.log(-curve[:, 1])))
    keep = set()
    for level in LEVELS:
        below = max(index for index, value in enumerate(at_zero) if value <= np.log(level * specific))
        keep |= {gates[below], gates[below + 1]}
    chosen = [line for line, row in zip(lines[1:], rows)
              if row[0] <= TOP + 1e-9 and any(abs(row[2] - gate) < 1e-6 for gate in keep)]
    (out / "levels_n1l20_tt27_source.txt").write_text("\n".join([lines[0]] + chosen) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python tests/cases/levels_cut.py SWEEP_FOLDER OUT_FOLDER")
    main(*sys.argv[1:])
