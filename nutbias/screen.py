"""Screen of candidate cells for the corner search: the predicted output of each at every corner and
temperature, and every figure only for those whose output stays within the bounds.

    python -m nutbias.screen --low 8n --high 12n [--places tt27,ss-40] design.toml ...
"""

from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from nutbias import design as designs, loop, params, predict, size, spread, supply
from nutbias.predict import PredictError
from nutbias.topology import SizingError

TABLES = (predict.PARAMS, predict.LEVEL_TABLE, predict.SHARE_TABLE, supply.DRAIN, supply.STACK)
VDD = predict.VDD

# Figures shown for an inside candidate, each as its highest over the points
SHOWN = {"vddmin": "V", "sens13": "%/mV", "sensloop": "%/mV", "line": "%/V", "slope": "%/V"}


class ScreenError(RuntimeError):
    """A screen that can't run: a table or a design file that can't be read, or a bad request."""


@dataclass
class Candidate:
    path: Path
    outputs: dict                                 # place: output in A, or why there is none
    status: str = ""                              # inside, outside or unsolved
    reason: str = ""
    figures: dict = field(default_factory=dict)   # place: predict.predict, inside candidates only


def chosen_places(text=None):
    if not text:
        return tuple(spread.PLACES)
    places = tuple(word.strip() for word in text.split(","))
    unknown = [place for place in places if place not in spread.PLACES]
    if unknown or len(set(places)) != len(places):
        raise ScreenError(f"places {text!r}: each must be one of {', '.join(spread.PLACES)}, once")
    return places


def read_places(places, tables=TABLES):
    """{place: predict.Inputs}, each table file parsed once for every place. A table that can't be read
    fails."""
    parameters, levels, shares, drain, stack = tables
    unknown = [place for place in places if place not in spread.PLACES]
    if unknown:
        raise ScreenError(f"no place {unknown[0]}")
    try:
        found = supply.places_tables({place: spread.PLACES[place] for place in places}, parameters, levels, shares,
                                     drain=drain, stack=stack)
    except (params.ParameterError, supply.SupplyError, UnicodeDecodeError, OSError) as error:
        raise ScreenError(str(error)) from None
    return {place: predict.Inputs(place, *spread.PLACES[place], *read) for place, read in found.items()}


def loaded(design_path):
    try:
        return designs.load(design_path)
    except designs.DesignError as error:
        raise ScreenError(str(error)) from None


def outputs_of(design, inputs):
    """{place: output in A at VDD, or the reason that the model gives none} of a loaded design."""
    found = {}
    for place, where in inputs.items():
        try:
            output, _ = supply.output_at(design, where.table, where.temp, where.drains, where.stacks, VDD)
            found[place] = output
        except (loop.LoopError, supply.SupplyError, params.ParameterError) as error:
            found[place] = f"no prediction: {error}"
    return found


def judge(outputs, low, high):
    """(status, reason) of one candidate. A point without an output makes it unsolved, whatever the others
    give."""
    missing = [f"{place}: {value}" for place, value in outputs.items() if isinstance(value, str)]
    if missing:
        extra = len(missing) - 1
        more = f" (and {extra} more point{'s' if extra > 1 else ''})" if extra else ""
        return "unsolved", missing[0] + more
    outside = [f"{place} {1e9 * value:.4g} nA" for place, value in outputs.items() if not low <= value <= high]
    if outside:
        return "outside", ", ".join(outside)
    return "inside", ""


def add_figures(candidate, inputs):
    """Every figure of predict.predict at each place. A figure that the model can't give makes the
    candidate unsolved."""
    for place, where in inputs.items():
        try:
            figures = predict.predict(candidate.path, where, full=True)
        except PredictError as error:
            figures = {"error": str(error)}
        candidate.figures[place] = figures
        problem = figures.get("error") or "; ".join(f"{name}: {why}" for name, why in
                                                      figures.get("errors", {}).items())
        if problem and candidate.status == "inside":
            candidate.status, candidate.reason = "unsolved", f"figures at {place}: {problem}"


def screen(design_paths, low, high, places=tuple(spread.PLACES), tables=TABLES, inputs=None):
    """A Candidate for each design file, in the order given, with its output at every place; every figure
    only for the candidates inside [low, high] (A) at every place. inputs, from read_places, stands in for
    places and tables, so that a search can read them once for many screens. Prints the counts and the
    time."""
    if not 0 < low <= high:
        raise ScreenError(f"the bounds {low:g} to {high:g} A must be positive and in order")
    times = {}
    started = time.perf_counter()
    if inputs is None:
        inputs = read_places(places, tables)
        times["tables"] = time.perf_counter() - started

    begun = time.perf_counter()
    cells = [(Path(path), loaded(path)) for path in design_paths]
    candidates = []
    for path, design in cells:
        outputs = outputs_of(design, inputs)
        candidates.append(Candidate(path, outputs, *judge(outputs, low, high)))
    times["outputs"] = time.perf_counter() - begun

    begun = time.perf_counter()
    for candidate in candidates:
        if candidate.status == "inside":
            add_figures(candidate, inputs)
    times["figures"] = time.perf_counter() - begun

    counts = {status: sum(candidate.status == status for candidate in candidates)
              for status in ("inside", "outside", "unsolved")}
    print(f"screen: {len(candidates)} candidates at {len(inputs)} points, {1e9 * low:.4g} to {1e9 * high:.4g} nA: "
          + ", ".join(f"{count} {status}" for status, count in counts.items())
          + f"; {time.perf_counter() - started:.2f} s ("
          + ", ".join(f"{step} {seconds:.2f} s" for step, seconds in times.items()) + ")", flush=True)
    return candidates


# Report

def table(candidates):
    width = max([len(str(candidate.path)) for candidate in candidates] + [9])
    lines = [f"{'candidate':{width}} {'status':8} {'least_nA':>9} {'at':6} {'greatest_nA':>11} at"]
    for candidate in candidates:
        values = {place: value for place, value in candidate.outputs.items() if not isinstance(value, str)}
        if values:
            least, greatest = min(values, key=values.get), max(values, key=values.get)
            span = f"{1e9 * values[least]:9.4g} {least:6} {1e9 * values[greatest]:11.4g} {greatest:6}"
        else:
            span = f"{'none':>9} {'':6} {'none':>11} {'':6}"
        lines.append(f"{str(candidate.path):{width}} {candidate.status:8} {span}".rstrip())
    for candidate in candidates:
        if candidate.reason:
            lines.append(f"{candidate.path} {candidate.status}: {candidate.reason}")

    inside = [candidate for candidate in candidates if candidate.status == "inside"]
    if inside:
        lines += ["", "figures of the inside candidates, highest over the points",
                  f"{'candidate':{width}}" + "".join(f" {f'{name} ({unit})':>16}" for name, unit in SHOWN.items())]
        for candidate in inside:
            cells = []
            for name in SHOWN:
                values = [figures[name] for figures in candidate.figures.values() if name in figures]
                cells.append(f" {max(values):16.4g}" if values else f" {'none':>16}")
            lines.append(f"{str(candidate.path):{width}}" + "".join(cells))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nutbias.screen", description=__doc__.splitlines()[0])
    parser.add_argument("designs", nargs="+", help="candidate design files")
    parser.add_argument("--low", required=True, help="least output at every point, such as 8n")
    parser.add_argument("--high", required=True, help="greatest output at every point, such as 12n")
    parser.add_argument("--places", help=f"points with commas between them (default all {len(spread.PLACES)})")
    args = parser.parse_args(argv)
    try:
        low, high = size.quantity(args.low), size.quantity(args.high)
        candidates = screen(args.designs, low, high, chosen_places(args.places))
    except (ScreenError, SizingError) as error:
        print(f"screen: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(candidates)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
