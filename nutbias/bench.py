"""What the design-time benches in tb/ share: one ngspice run in its own folder,
the pick of a worst row, and a table written whole or not at all."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path


class BenchError(RuntimeError):
    """A run or a figure that can't be trusted; never a pass."""


def run_ngspice(deck, folder, limit):
    """Runs deck (text) as folder/run.spice with one thread; returns ngspice's standard output.

    The log goes to folder/run.log. A run past limit seconds, a non-zero exit or
    an 'Error' line in the output raises BenchError.
    """
    folder = Path(folder)
    (folder / "run.spice").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True,
                              text=True, timeout=limit, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{folder.name}: ngspice did not finish in {limit} s") from error
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M | re.I):
        raise BenchError(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
    return done.stdout


def greatest(rows, figure):
    """The row with the greatest figure(row); the first of equals."""
    return _pick(rows, figure, lambda a, b: a > b)


def least(rows, figure):
    """The row with the least figure(row); the first of equals."""
    return _pick(rows, figure, lambda a, b: a < b)


def _pick(rows, figure, better):
    if not rows:
        raise BenchError("no rows to pick from")
    best = rows[0]
    for row in rows[1:]:
        if better(figure(row), figure(best)):
            best = row
    return best


def write_table(path, lines):
    """Writes the lines to path through a temporary file, so that no partial table is left."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
