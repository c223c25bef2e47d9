"""Landing a planned cell on its requested output with the running-point model of `nutbias predict`."""

from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

from scipy.optimize import brentq

from nutbias import acm, loop, params, scm, supply, topology
from nutbias import design as designs
from nutbias.design import MAX_SEGMENT_L
from nutbias.topology import MAX_SEGMENTS, NFET, RATIO, SizingError, Stack

# The fine step moves the width of SCM1's shared segment, between the table's 1 and 2 um rows. The
# review of the fourth round held the model within 2 % of ngspice at 1.11 to 1.4 um, and missed by 6 to
# 9 % at 0.76 to 0.80 um, where the kit changes bin.
BAND = (1.0, 2.0)
GRID = 0.005                 # um, the manufacturing grid of a drawn width
TOLERANCE = 0.02             # predicted output against the request
ROOT_TOLERANCE = 1e-3        # of ln W
OVERSHOOT = 1.02             # a width step goes this far past its estimate, to bracket the target
MOST_PASSES = 40             # evaluations of one scale search
FULL_ROUNDS = 3              # scale searches on the loop alone, each checked with the drain terms
MOST_LANDINGS = 8            # free ratios landed at most
SHAPE_UNITS = 4              # SCM1 pairs are built from at most this many units
SHAPE_SERIES = 12            # and segments in series, before the scale
KEY_SPREAD = 0.002           # free ratios whose plan levels lie this close are one candidate
LEVEL_SPAN = 4.0             # free ratios are tried within this factor of the plan's level
VDD = 3.3

# Below these i_f1 the prediction check does not hold the model's current to ngspice: symmetric_if3,
# landed near 3, misses it by 27 to 28 % at ss and sf, -40 C, where the symmetric cells near 10 and 30
# and the simple cells hold.
# The symmetric bound lies half way between 3 and 10 on a log scale.
HELD_LEVELS = {"symmetric": 5.5, "simple": 3.0}


@dataclass
class Running:
    output: float
    solution: loop.Solution


@dataclass
class Model:
    """The running-point model at one place, as `nutbias predict` reads it, counting its passes."""
    table: params.Table
    drains: dict
    stacks: dict
    temp: float
    vdd: float
    render: object                   # sizing -> design text
    calls: int = 0
    gain: float = 1.0                # the drain terms' share of the output, from the last full pass

    @classmethod
    def read(cls, render, table_path, corner, temp, levels, shares, drain, stack, vdd=VDD):
        try:
            table, drains, stacks = supply.place_tables(corner, temp, table_path, levels, shares, drain, stack)
        except (params.ParameterError, supply.SupplyError) as error:
            raise SizingError(f"the running-point model can't read its tables: {error}") from None
        return cls(table, drains, stacks, float(temp), float(vdd), render)

    def __call__(self, sizing, full=True):
        """The output at vdd with the drain terms, or without full, the loop alone times the drain terms'
        gain of the last full pass, which moves little from one trial to the next."""
        self.calls += 1
        text = self.render(sizing)
        try:
            design = designs.loads(text, f"<{sizing.topology} trial>")
            plain = loop.solve(design, self.table, self.temp)
            if not full:
                return Running(plain.output * self.gain, plain)
            output, solution = supply.output_at(design, self.table, self.temp, self.drains, self.stacks, self.vdd,
                                                first=plain)
        except (designs.DesignError, loop.LoopError, supply.SupplyError, params.ParameterError) as error:
            raise SizingError(f"the running-point model can't solve a trial cell: {error}") from None
        self.gain = output / plain.output
        return Running(output, solution)


@dataclass
class Landing:
    sizing: topology.Sizing
    output: float
    solution: loop.Solution
    width: float
    passes: int = 0
    coarse: float = 0.0              # the plan's i_f1 of this free ratio
    step: tuple = (1, 1)             # SCM1's units and series multiples
    power: float = 1.0               # d ln(output) / d ln(W) at the landing

    @property
    def forward(self):
        return self.solution.forward["MN1"]


@dataclass
class Result:
    """The landed cell beside its request and first plan."""
    landing: Landing
    request: float
    first: float | None              # the first plan's output in the model, None where it has no running point
    passes: int
    seconds: float
    asked: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    place: tuple = ()                # corner, temperature, supply

    @property
    def running(self):
        solution = self.landing.solution
        found = {"if1": solution.forward["MN1"], "alpha": solution.forward["MN1"] / solution.reverse["MN1"]}
        if solution.topology == "symmetric":
            found.update(if7=solution.forward["MN7"], if8=solution.forward["MN8"])
        found.update(mirror=solution.forward["MP1"], MN3=solution.forward["MN3"], MN4=solution.forward["MN4"])
        return found


# The scale of SCM1

def factors(shape, most_series):
    """Coarse scales of SCM1 as (units multiple, series multiple) of shape (units and series of MN1, then
    of MN2), from the most units down to the longest stacks that the stack tables hold."""
    units_1, series_1, units_2, series_2 = shape
    found = []
    units = 1
    while units * max(units_1 * series_1, units_2 * series_2) <= MAX_SEGMENTS:
        found.append((units, 1))
        units += 1
    found.reverse()
    series = 2
    while series * max(series_1, series_2) <= most_series:
        found.append((1, series))
        series += 1
    return found


def scale(output, target, steps, start, band=BAND, grid=GRID, width=None, power=1.0):
    """The coarse step and width that put output(step, width) on target.

    steps are (units, series) multiples, largest scale first, and output rises with the scale and the
    width. From width (the band's low end unless given) each pass steps the width by the power of the
    width that the last two points show, a little past the target, until the target is bracketed; where
    that leaves the band the coarse step that brings the width back into it with the fewest segments is
    taken. The width is then a bracketed root in ln W, rounded to the grid.
    Returns (step index, width, output, the power, evaluations)."""
    cache = {}

    def value(index, each):
        key = (index, round(each, 9))
        if key not in cache:
            if len(cache) >= MOST_PASSES:
                raise SizingError(f"the scale of SCM1 did not bracket {target:.4g} A within {MOST_PASSES} passes")
            cache[key] = output(steps[index], each)
            if not (math.isfinite(cache[key]) and cache[key] > 0):
                raise SizingError(f"the model gives an output of {cache[key]!r} at SCM1 x {steps[index]} and "
                                  f"W = {each:g} um")
        return cache[key]

    def coarse(index):
        units, series = steps[index]
        return units / series

    index, seen = start, set()
    width = band[0] if width is None else min(band[1], max(band[0], width))
    level = value(index, width)
    while True:
        if level == target:
            bracket = (width, width)
            break
        rising = target > level
        estimate = width * (target / level) ** (1.0 / power) * (OVERSHOOT if rising else 1.0 / OVERSHOOT)
        edge = band[1] if rising else band[0]
        if (estimate >= edge) == rising:
            estimate = edge
        if abs(math.log(estimate / width)) < 1e-12:
            # the target lies past this step's band: change the coarse step
            seen.add(index)
            wanted = coarse(index) * width * (target / level) ** (1.0 / power)
            fitting = [other for other in range(len(steps))
                       if band[0] <= wanted / coarse(other) <= band[1] and other not in seen]
            step = -1 if rising else 1
            if fitting:
                index = min(fitting, key=lambda other: (steps[other][0] * steps[other][1], other))
            elif 0 <= index + step < len(steps) and index + step not in seen:
                index += step
            else:
                units, series = steps[index]
                if not rising:
                    raise SizingError(f"the request needs SCM1 at W = {wanted * series / units:.3g} um with "
                                      f"{series} times its stacks in series, the longest that the stack tables "
                                      f"hold, below the band of {band[0]:g} to {band[1]:g} um where the model "
                                      "has been held to ngspice")
                raise SizingError(f"the request needs SCM1 at W = {wanted / units:.3g} um with {units} times its "
                                  f"units, above the band of {band[0]:g} to {band[1]:g} um")
            width = min(band[1], max(band[0], wanted / coarse(index)))
            level = value(index, width)
            continue
        following = value(index, estimate)
        slope = math.log(following / level) / math.log(estimate / width)
        if not slope > 0:
            raise SizingError(f"the output does not rise with SCM1's width ({level:.4g} A at {width:g} um, "
                              f"{following:.4g} A at {estimate:g} um)")
        power = slope
        if (following >= target) == rising:
            bracket = tuple(sorted((width, estimate)))
            break
        width, level = estimate, following

    if bracket[0] == bracket[1]:
        root = bracket[0]
    else:
        root = math.exp(brentq(lambda x: math.log(value(index, math.exp(x)) / target), math.log(bracket[0]),
                               math.log(bracket[1]), xtol=ROOT_TOLERANCE))
    nearest = min(band[1], max(band[0], round(root / grid) * grid))
    drawn = round(nearest, 6)
    found = value(index, drawn)
    if abs(found / target - 1) > tolerance_of(grid, power):
        other = round(min(band[1], max(band[0], nearest + math.copysign(grid, root - nearest))), 6)
        if abs(math.log(value(index, other) / target)) < abs(math.log(found / target)):
            drawn, found = other, value(index, other)
    return index, drawn, found, power, len(cache)


def tolerance_of(grid, power):
    """Half a grid step of the width at W = 1 um, as a share of the output."""
    return 0.5 * grid * power


# The free ratio

@dataclass(frozen=True)
class Candidate:
    key: float                       # the plan's i_f1 at this ratio
    shape: tuple                     # units and series of MN1, then of MN2, before the scale
    devices: dict                    # SCM2 stacks that replace the plan's
    order: tuple                     # preference among equal keys


def _solve_level(normalised, alpha):
    try:
        return scm.solve_voltage(normalised, alpha).forward_1
    except acm.ACMError:
        return None


def shapes(most_units=SHAPE_UNITS, most_series=SHAPE_SERIES):
    """Every SCM1 pair of small counts as (units 1, series 1, units 2, series 2, S2/S1), the fewest segments
    for each ratio."""
    found = {}
    for units_1 in range(1, most_units + 1):
        for series_1 in range(1, most_series + 1):
            for units_2 in range(1, most_units + 1):
                for series_2 in range(1, most_series + 1):
                    if math.gcd(math.gcd(units_1, units_2), math.gcd(series_1, series_2)) != 1:
                        continue
                    ratio = units_2 * series_1 / (series_2 * units_1)
                    order = (max(series_1, series_2), units_1 * series_1 + units_2 * series_2)
                    key = round(ratio, 9)
                    if key not in found or order < found[key][0]:
                        found[key] = (order, (units_1, series_1, units_2, series_2, ratio))
    return [shape for _, shape in sorted(found.values(), key=lambda item: item[1][4])]


def symmetric_shape(alpha):
    """The SCM1 pair of fewest segments nearest to alpha = 1 + 2 S2/S1."""
    wanted = (alpha - 1.0) / RATIO
    return min(shapes(), key=lambda shape: (round(abs(math.log(shape[4] / wanted)), 6),
                                             max(shape[1], shape[3]), shape[0] * shape[1] + shape[2] * shape[3]))


def symmetric_candidates(plan):
    """MN7 and MN8 in whole units of one MN7 stack, keyed by the i_f1 at which SCM1 of the asked alpha
    gives their VY at the requested current."""
    table = plan.table.for_role("MN7")
    one, triode = plan.devices["MN1"], plan.devices["MN7"]
    shape = symmetric_shape(plan.choices["alpha"])
    alpha = 1.0 + RATIO * shape[4]
    saturated = plan.devices["MN8"].aspect / triode.aspect
    base = Stack(triode.row, triode.series, triode.units, triode.width, triode.length, triode.ideal)
    found = {}
    for candidate in topology.triode_candidates(base, table, plan.choices.get("if7") is not None):
        middle = saturated * candidate.units
        for units in range(max(1, math.floor(middle / LEVEL_SPAN)), math.ceil(middle * LEVEL_SPAN) + 1):
            eight = Stack(candidate.row, candidate.series, units, candidate.width, candidate.length,
                          candidate.aspect * units / candidate.units)
            voltage = topology.scm2_voltage(plan.current, candidate, eight, plan.phit)
            level = _solve_level(voltage / (plan.phit * one.row.phit_factor), alpha)
            if level is None or units * candidate.series > MAX_SEGMENTS:
                continue
            order = (max(candidate.series, eight.series), (units + candidate.units) * candidate.series,
                     abs(math.log1p(candidate.error)))
            _keep(found, Candidate(level, shape[:4], {"MN7": candidate, "MN8": eight}, order))
    return _sorted(found)


def simple_candidates(plan):
    """SCM1 pairs of small counts, keyed by the i_f1 at which they give the plan's VX."""
    normalised = plan.voltage_x / (plan.phit * plan.devices["MN1"].row.phit_factor)
    asked = plan.choices["if1"]
    found = {}
    for shape in shapes():
        level = _solve_level(normalised, 1.0 + RATIO * shape[4])
        if level is None or not asked / LEVEL_SPAN <= level <= asked * LEVEL_SPAN:
            continue
        order = (max(shape[1], shape[3]), shape[0] * shape[1] + shape[2] * shape[3])
        _keep(found, Candidate(level, shape[:4], {}, order))
    return _sorted(found)


def _keep(found, candidate):
    bucket = round(math.log(candidate.key) / KEY_SPREAD)
    if bucket not in found or candidate.order < found[bucket].order:
        found[bucket] = candidate


def _sorted(found):
    chosen = sorted(found.values(), key=lambda candidate: candidate.key)
    if not chosen:
        raise SizingError("no free ratio near the plan's gives SCM1 a running point")
    return chosen


# The whole landing

def _with(plan, devices):
    sizing = topology.Sizing(plan.topology, plan.current, plan.gain, plan.phit, dict(plan.devices),
                             dict(plan.levels), dict(plan.choices), plan.voltage_x, plan.voltage_y, plan.supply,
                             [], plan.table)
    sizing.devices.update(devices)
    return sizing


def scm1_length(table):
    """The longest SCM1 segment that the table holds at the band's low end, at most 20 um."""
    lengths = [row.l for row in table.models(NFET) if abs(row.w - BAND[0]) < 1e-3 and row.l <= MAX_SEGMENT_L + 1e-9]
    if not lengths:
        raise SizingError(f"{table.path}: no {NFET} row of W = {BAND[0]:g} um for SCM1")
    return max(lengths)


def _scm1(table, shape, step, width, length):
    """SCM1 of shape scaled by step, on a segment of width and length."""
    units, series = step
    try:
        row = topology._rows(table, NFET, width, length)[0]
    except SizingError as error:
        raise SizingError(f"SCM1 at W = {width:g} um: {error}") from None
    units_1, series_1, units_2, series_2 = shape
    found = {}
    for name, count, stages in (("MN1", units_1 * units, series_1 * series), ("MN2", units_2 * units,
                                                                             series_2 * series)):
        aspect = row.w * count / (row.l * stages)
        found[name] = Stack(row, stages, count, row.w, row.l, aspect)
    return found


def most_series(table, segment):
    """The longest stack of segment that the stack current table holds."""
    shares = table.levels.shares if table.levels is not None else None
    if shares is None or segment not in shares.curves:
        raise SizingError(f"no stack current rows of {segment} to bound SCM1's stacks")
    return max(shares.curves[segment])


def land_candidate(plan, model, candidate, target, guess=None):
    """The candidate's cell with SCM1 scaled onto target, starting from guess, a landing of another
    candidate, or else from the plan's MN1."""
    base = _with(plan, candidate.devices)
    table = plan.table.for_role("MN1")
    length = scm1_length(table)
    rows = [topology._rows(table, NFET, width, length)[0].segment for width in BAND]
    longest = min(most_series(model.table, segment) for segment in rows)
    steps = factors(candidate.shape, longest)
    def output(step, width):
        return model(_with(base, _scm1(table, candidate.shape, step, width, length)), full=False).output

    if guess is not None and guess.step in steps:
        start, width, power = steps.index(guess.step), guess.width, guess.power
    else:
        # the step that holds the plan's MN1 aspect ratio with the fewest segments
        units_1, series_1 = candidate.shape[:2]
        wanted = plan.devices["MN1"].aspect * length * series_1 / units_1
        fitting = [k for k, (units, series) in enumerate(steps) if BAND[0] <= wanted * series / units <= BAND[1]]
        start = min(fitting, key=lambda k: steps[k][0] * steps[k][1]) if fitting else len(steps) - 1
        width, power = min(BAND[1], max(BAND[0], wanted * steps[start][1] / steps[start][0])), 1.0
    passes = 0
    for _ in range(FULL_ROUNDS):
        index, width, _, power, count = scale(output, target, steps, start, width=width, power=power)
        sizing = _with(base, _scm1(table, candidate.shape, steps[index], width, length))
        running = model(sizing)
        passes += count + 1
        if abs(running.output / target - 1) <= TOLERANCE / 4:
            break
        start = index
    return Landing(sizing, running.output, running.solution, width, passes, candidate.key, steps[index], power)


def land(plan, model, asked_level):
    """The plan landed on gain x its core current: the free ratio whose landed i_f1 lies nearest to
    asked_level, with SCM1 scaled onto the request."""
    started, first_calls = time.perf_counter(), model.calls
    target = plan.gain * plan.current
    try:
        first = model(plan).output
    except SizingError:
        first = None
    candidates = symmetric_candidates(plan) if plan.topology == "symmetric" else simple_candidates(plan)
    index = min(range(len(candidates)), key=lambda k: abs(math.log(candidates[k].key / asked_level)))
    tried, refused = {}, []
    for _ in range(MOST_LANDINGS):
        try:
            tried[index] = land_candidate(plan, model, candidates[index], target, _last(tried))
        except SizingError as error:
            refused.append(f"{candidates[index].shape}: {error}")
            tried[index] = None
        index = following(candidates, tried, asked_level)
        if index is None:
            break
    done = {index: value for index, value in tried.items() if value is not None}
    if not done:
        raise SizingError(f"no free ratio lands on {1e9 * target:.4g} nA: {refused[-1] if refused else 'none tried'}")
    best = min(done.values(), key=lambda value: abs(math.log(value.forward / asked_level)))
    result = Result(best, target, first, model.calls - first_calls, time.perf_counter() - started)
    result.notes.append(f"{len(done)} free ratios landed and {len(refused)} refused of {len(candidates)} candidates")
    return result


def following(candidates, tried, asked_level):
    """The next candidate to land: the untried one whose plan level lies nearest to where the landed ones
    put the asked i_f1, in ln(plan level) against ln(running level) through the two landed nearest to
    it, and between the two that bracket it where there are such. A refused candidate beyond the landed
    ones bounds the search, and a wish past that bound goes half way to it on a log scale. None once
    nothing is left there."""
    done = {index: value for index, value in tried.items() if value is not None}
    untried = [index for index in range(len(candidates)) if index not in tried]
    if not untried:
        return None
    if not done:
        return min(untried, key=lambda k: abs(math.log(candidates[k].key / asked_level)))
    key = lambda k: math.log(candidates[k].key)  # noqa: E731
    below = [k for k in done if done[k].forward <= asked_level]
    above = [k for k in done if done[k].forward > asked_level]
    if below and above:
        low = max(below, key=lambda k: done[k].forward)
        high = min(above, key=lambda k: done[k].forward)
        points = [low, high]
        bounds = sorted((key(low), key(high)))
    else:
        points = sorted(done, key=lambda k: abs(math.log(done[k].forward / asked_level)))[:2]
        bounds = [-math.inf, math.inf]
    landed = [key(k) for k in done]
    for k, value in tried.items():
        if value is None and key(k) < min(landed):
            bounds[0] = max(bounds[0], key(k))
        elif value is None and key(k) > max(landed):
            bounds[1] = min(bounds[1], key(k))
    untried = [k for k in untried if bounds[0] < key(k) < bounds[1]]
    if not untried:
        return None
    if len(points) == 2 and abs(math.log(done[points[0]].forward / done[points[1]].forward)) > 1e-9:
        (x0, y0), (x1, y1) = ((key(k), math.log(done[k].forward)) for k in points)
        wanted = x0 + (math.log(asked_level) - y0) * (x1 - x0) / (y1 - y0)
    else:
        wanted = math.log(asked_level * candidates[points[0]].key / done[points[0]].forward)
    if wanted <= bounds[0]:
        wanted = 0.5 * (bounds[0] + min(landed))
    elif wanted >= bounds[1]:
        wanted = 0.5 * (bounds[1] + max(landed))
    return min(untried, key=lambda k: abs(key(k) - wanted))


def check(result):
    """Fails a landing whose predicted output lies more than TOLERANCE from the request."""
    error = result.landing.output / result.request - 1
    if not abs(error) <= TOLERANCE:
        raise SizingError(f"the landing missed: the model gives {1e9 * result.landing.output:.4g} nA against "
                          f"{1e9 * result.request:.4g} nA ({100 * error:+.2f} %)")


def held_warning(topology, level):
    """The warning for a landing at a running i_f1 below the range that the prediction check holds."""
    held = HELD_LEVELS[topology]
    if level < held:
        return (f"warning: the landing puts MN1 at i_f1 = {level:.3g}, below {held:g}, outside the range where "
                "the prediction check holds the model's current to ngspice (symmetric_if3, landed near "
                "i_f1 = 3, misses it by 27 to 28 % at ss and sf, -40 C)")
    return None


def _last(landed):
    done = [value for value in landed.values() if value is not None]
    return done[-1] if done else None


