"""Forward sizing of the simple and symmetric cells of "A 2-nW 1.1-V Self-Biased Current Reference in
CMOS Technology" (Section V): (14.a) to (14.c), SCM2 with the full relations (7) to (9), the mirrors and
the level-shift pair, the supply estimate (12.b), and sizes as stacks of table segments."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from nutbias import acm, scm
from nutbias.acm import LEVEL_RANGE, ACMError
from nutbias.design import MAX_SEGMENT_L
from nutbias.params import ParameterError, Parameters, Table

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# ID1/ID2 in both SCMs: the level-shift device feeds the middle node too
RATIO = 2.0

# Design ranges of the inversion levels, all inside acm.LEVEL_RANGE
FORWARD_1_RANGE = (1.0, 100.0)      # SCM1, moderate inversion
FORWARD_7_RANGE = (1e-3, 2.0)       # MN7, weak up to the edge of moderate
SHIFT_RANGE = (1e-3, 1.0)           # MN3 and MN4, weak
MIRROR_RANGE = (1e-3, 3.0)          # PMOS mirrors, weak or low moderate

CURRENT_TOLERANCE = 0.02            # simple cell, current of the realised SCM1 against the target
MAX_SEGMENTS = 400

# A rounded cell whose loop runs further than this from the request is flagged
LANDING_TOLERANCE = 0.02

# MN7 may take up to this many parallel units, so that MN8's unit is finer, within this share of the
# aspect ratio asked for it. Long stacks of short segments cost headroom when cold: a 24-segment n1l2
# MN7 put the knee of symmetric_if10 at 1.77 V at ss and -40 C, where 8 segments gave 1.30 V, so MN7
# stays within MAX_TRIODE_SERIES segments in series.
MAX_SPLIT = 4
TRIODE_TOLERANCE = 0.10
MAX_TRIODE_SERIES = 10

# The rounded cell's running point is searched this factor either side of the request
LOOP_SPAN = 30.0
LOOP_POINTS = 241

# (12.b): about 100 mV of saturation voltage and 100 mV of VX above a threshold
FIRST_ORDER_HEADROOM = 0.2


class SizingError(ValueError):
    """A choice outside the range where the sizing holds, or a size that the table cannot give."""


@dataclass(frozen=True)
class Stack:
    """A device built from units x series segments of one table row (or of one read between two widths)."""
    row: Parameters
    series: int
    units: int
    width: float             # um, of one segment
    length: float            # um, of one segment
    ideal: float             # the aspect ratio asked for

    @property
    def aspect(self):
        return self.width * self.units / (self.length * self.series)

    @property
    def specific(self):
        return self.row.sheet * self.aspect

    @property
    def error(self):
        return self.aspect / self.ideal - 1.0

    @property
    def free(self):
        """True for a segment read between two width rows of the table."""
        return bool(self.row.between)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _level(name, value, bounds):
    value = _positive(name, value)
    low, high = max(bounds[0], LEVEL_RANGE[0]), min(bounds[1], LEVEL_RANGE[1])
    if not low <= value <= high:
        raise SizingError(f"{name} = {value:g} is outside its design range {low:g} to {high:g}")
    return value


def _alpha(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 1:
        raise SizingError(f"alpha must be above one, not {value!r}")
    return float(value)


# Segment stacks

def _rows(table, model, width=None, length=None):
    """The rows of model, of one width and of one length where given. A width that the table lacks is
    read between the rows that bracket it (nutbias.params.Table.at_width), at every length held there."""
    rows = [row for row in table.models(model)
            if (width is None or abs(row.w - width) < 1e-3) and (length is None or abs(row.l - length) < 1e-3)]
    if not rows and width is not None:
        lengths = sorted({row.l for row in table.models(model)} if length is None else {length})
        refused = []
        for each in lengths:
            try:
                rows.append(table.at_width(model, width, each))
            except ParameterError as error:
                refused.append((each, str(error)))
        if not rows and refused:
            raise SizingError(max(refused)[1])
    if not rows:
        widths = ", ".join(sorted({f"{row.w:g}" for row in table.models(model)}, key=float))
        asked = " and ".join(text for text in (width is not None and f"W = {width:g} um",
                                               length is not None and f"L = {length:g} um") if text)
        raise SizingError(f"{table.path}: no {model} segment of {asked} (widths held: {widths} um)")
    return rows


def _check_length(length):
    if length > MAX_SEGMENT_L + 1e-9:
        raise SizingError(f"a segment of L = {length:g} um is longer than {MAX_SEGMENT_L:g} um; the kit models "
                          "stop at L = 20.2 um")


def _counts(aspect, ratio):
    """units and series of segments of W/L = ratio nearest to aspect, on a log scale."""
    if aspect <= ratio:
        target, long = ratio / aspect, True
    else:
        target, long = aspect / ratio, False
    low = max(1, math.floor(target))
    count = min((low, low + 1), key=lambda number: abs(math.log(number / target)))
    return (1, count) if long else (count, 1)


# A stack within this of the aspect asked for is close enough, and then the one of fewest segments wins
STACK_TOLERANCE = 0.05


def stack(aspect, table, model, width, length=None):
    """The stack of table segments of one width for aspect ratio S.

    Every row of that model and width that is at most 20 um long is tried. Among the stacks within
    STACK_TOLERANCE of S the one of fewest segments wins, the longer segment on a tie, so a long
    device is built from the longest segments and not from hundreds of short ones (whose sheet
    current differs from the row that the aspect was asked with). Where none is that close, the
    closest wins.
    """
    aspect = _positive("aspect ratio", aspect)
    if length is not None:
        _check_length(length)
    rows = _rows(table, model, width, length)
    short = [row for row in rows if row.l <= MAX_SEGMENT_L + 1e-9]
    if not short:
        _check_length(min(row.l for row in rows))
    candidates = []
    for row in sorted(short, key=lambda row: -row.l):
        units, series = _counts(aspect, row.w / row.l)
        candidates.append(Stack(row, series, units, row.w, row.l, aspect))
    close = [candidate for candidate in candidates if abs(candidate.error) <= STACK_TOLERANCE]
    if close:
        best = min(close, key=lambda candidate: (candidate.series * candidate.units, -candidate.length))
    else:
        best = min(candidates, key=lambda candidate: abs(math.log1p(candidate.error)))
    if best.series * best.units > MAX_SEGMENTS:
        raise SizingError(f"S = {aspect:.4g} needs {best.series * best.units} segments of {model} "
                          f"{best.width:g}/{best.length:g} um, more than {MAX_SEGMENTS}")
    return best


def group(aspects, table, model, width):
    """Stacks of one shared segment for the aspect ratios of a matched group, so that the layout can
    give the group a common centroid. Every row of that width at most 20 um long is tried, and the
    one whose stacks all lie within STACK_TOLERANCE with the fewest segments wins, the longer segment
    on a tie. Where no row serves every aspect that closely, the one of smallest worst error wins."""
    aspects = [_positive("aspect ratio", aspect) for aspect in aspects]
    rows = _rows(table, model, width)
    short = [row for row in rows if row.l <= MAX_SEGMENT_L + 1e-9]
    if not short:
        _check_length(min(row.l for row in rows))
    best, best_key = None, None
    for row in sorted(short, key=lambda row: -row.l):
        stacks = []
        for aspect in aspects:
            units, series = _counts(aspect, row.w / row.l)
            stacks.append(Stack(row, series, units, row.w, row.l, aspect))
        worst = max(abs(math.log1p(stack.error)) for stack in stacks)
        close = all(abs(stack.error) <= STACK_TOLERANCE for stack in stacks)
        count = sum(stack.series * stack.units for stack in stacks)
        key = (0, count, -row.l) if close else (1, worst, count)
        if best_key is None or key < best_key:
            best, best_key = stacks, key
    for one in best:
        if one.series * one.units > MAX_SEGMENTS:
            raise SizingError(f"S = {one.ideal:.4g} needs {one.series * one.units} segments of {model} "
                              f"{one.width:g}/{one.length:g} um, more than {MAX_SEGMENTS}")
    return best


def whole_units(base, ratio):
    """A stack of base's segment with ratio times base's aspect ratio, rounded to whole copies of one
    unit of base: base.series segments in series, repeated in parallel, where the ratio is at least one,
    and base.units in parallel with the series count a multiple of base.series below one. The nearest
    count wins in the count itself, so 6.49 units round to 6 and 6.51 to 7."""
    ratio = _positive("ratio", ratio)
    if ratio >= 1.0:
        units = max(1, math.floor(ratio * base.units + 0.5))
        series = base.series
    else:
        units = base.units
        series = base.series * max(1, math.floor(1.0 / ratio + 0.5))
    if units * series > MAX_SEGMENTS:
        raise SizingError(f"{ratio:.4g} times {base.row.segment} x {base.series} x {base.units} needs "
                          f"{units * series} segments, more than {MAX_SEGMENTS}")
    return Stack(base.row, series, units, base.width, base.length, base.aspect * ratio)


# (14.a) to (14.c)

def simple_levels(forward_1, k, factor=1.0):
    """(14.a) and (14.b): i_f2 from ln K = factor (F(i_f1) - F(i_f2)), and alpha = i_f1/i_f2.

    factor is the source sweep's factor on phit of SCM1's segment (1 for gate-sweep rows): the
    current of an SCM device follows its source voltage as (4) with factor x phit in place of phit.
    """
    factor = _positive("phit factor", factor)
    forward_1 = _level("i_f1", forward_1, FORWARD_1_RANGE)
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 1:
        raise SizingError(f"K must be above one, not {k!r}")
    try:
        forward_2 = acm.inversion_level(acm.level_voltage(forward_1) - math.log(k) / factor)
    except ACMError as error:
        raise SizingError(f"K = {k:g} at i_f1 = {forward_1:g}: {error}") from None
    return forward_2, forward_1 / forward_2


def scm_ratio(alpha, ratio=RATIO):
    """(14.b): S2/S1 = (alpha - 1)/ratio, from (7)."""
    return (_alpha(alpha) - 1.0) / _positive("current ratio", ratio)


def scm_aspects(current, sheet, forward_1, alpha, ratio=RATIO):
    """(14.c): S2 = I/(I_SH i_f2) and S1 = ratio I/(I_SH (i_f1 - i_f2)), with i_f2 = i_f1/alpha."""
    current = _positive("current", current)
    sheet = _positive("sheet current", sheet)
    forward_2 = forward_1 / _alpha(alpha)
    return ratio * current / (sheet * (forward_1 - forward_2)), current / (sheet * forward_2)


def scm2_saturated_level(normalised, drive):
    """The saturated level i_f8 of SCM2 at VY/phit = normalised, where drive = i_f7 - i_f8 =
    ratio I / I_S7 is set by the triode device. F(i_f8 + drive) - F(i_f8) falls from infinity to zero
    as i_f8 rises, so the root is unique."""
    normalised = _positive("VY/phit", normalised)
    drive = _positive("i_f7 - i_f8", drive)
    gap = lambda log_level: (acm.level_voltage(math.exp(log_level) + drive)  # noqa: E731
                             - acm.level_voltage(math.exp(log_level)) - normalised)
    if drive >= LEVEL_RANGE[1] / 2:
        raise SizingError(f"i_f7 - i_f8 = {drive:g} is past strong inversion")
    low, high = math.log(LEVEL_RANGE[0]) + 1e-9, math.log((LEVEL_RANGE[1] - drive) * (1 - 1e-9))
    if gap(low) < 0 or gap(high) > 0:
        raise SizingError(f"no i_f8 gives VY/phit = {normalised:g} with i_f7 - i_f8 = {drive:g}")
    return math.exp(brentq(gap, low, high, xtol=1e-14, rtol=1e-14))


def scm2_from_triode_level(normalised, forward_7):
    """i_f8 at a chosen i_f7 with VY/phit = F(i_f7) - F(i_f8)."""
    forward_7 = _level("i_f7", forward_7, FORWARD_7_RANGE)
    try:
        return acm.inversion_level(acm.level_voltage(forward_7) - _positive("VY/phit", normalised))
    except ACMError as error:
        raise SizingError(f"i_f7 = {forward_7:g}: {error}") from None


def level_shift_voltage(level_4, k):
    """VX/phit of the simple cell from the full relation (4): MN3 and MN4 share the gate and carry
    equal currents, so VX/phit = F(i4) - F(i4/K). It tends to ln K, (10), in weak inversion."""
    if isinstance(k, bool) or not isinstance(k, (int, float)) or not math.isfinite(k) or k <= 1:
        raise SizingError(f"K must be above one, not {k!r}")
    level_4 = _level("MN4 level", level_4, LEVEL_RANGE)
    return acm.level_voltage(level_4) - acm.level_voltage(level_4 / k)


def saturation_voltage(level, phit):
    """VDSsat = phit (sqrt(1 + i_f) + 3) of the ACM model, about 4 phit in weak inversion."""
    return phit * (math.sqrt(1.0 + level) + 3.0)


# (12.a) and (12.b)

@dataclass(frozen=True)
class Supply:
    branches: dict            # name: VDDmin of that branch, V
    first_order: float        # (12.b), V

    @property
    def binding(self):
        return max(self.branches, key=self.branches.get)

    @property
    def value(self):
        return self.branches[self.binding]


def vdd_min(phit, pfet, mirror_level, nfet, forward_1, shift_level, voltage_x):
    """(12.a) from the two leftmost branches, each with its ACM voltages, and (12.b).

    MP1 is diode-connected over MN3, whose source is X: VSG(MP1) + VDSsat(MN3) + VX. MP3 feeds the
    diode MN2, whose gate G1 is also MN1's, with MN1's source at vss: VSDsat(MP3) + VG1, with
    VG1 = VT0N + n phit F(i_f1). pfet and nfet are the rows of the mirror and of SCM1, and
    shift_level is MN3's level. (12.b) puts |VSG| at |VT0P|, VG1 at VT0N plus VX, and every VDSsat
    and VX at 100 mV, so each branch needs its threshold plus 200 mV.
    """
    source_gate = pfet.vt0 + pfet.n * phit * acm.level_voltage(mirror_level)
    gate_1 = nfet.vt0 + nfet.n * phit * acm.level_voltage(forward_1)
    branches = {
        "MP1 and MN3": source_gate + saturation_voltage(shift_level, phit) + voltage_x,
        "MP3 and SCM1": saturation_voltage(mirror_level, phit) + gate_1,
    }
    return Supply(branches, max(abs(pfet.vt0), nfet.vt0) + FIRST_ORDER_HEADROOM)


# The two cells

@dataclass(frozen=True)
class Widths:
    """Segment widths in um of each device group."""
    mirror: float = 8.0
    shift: float = 8.0
    scm1: float = 1.0
    triode_7: float = 1.0


@dataclass
class Sizing:
    topology: str
    current: float
    gain: int
    phit: float
    devices: dict = field(default_factory=dict)     # name: Stack
    levels: dict = field(default_factory=dict)      # realised inversion levels
    choices: dict = field(default_factory=dict)     # what was asked
    voltage_x: float = 0.0                          # V
    voltage_y: float = 0.0                          # V, realised SCM2 (symmetric) or 0
    supply: Supply | None = None
    notes: list = field(default_factory=list)
    table: Table | None = None                      # the parameter table sized from


def _mirrors(sizing, table, mirror_level, width, branches):
    level = _level("mirror level", mirror_level, MIRROR_RANGE)
    unit = stack(sizing.current / (_row(table, PFET, width).sheet * level), table, PFET, width)
    for name in branches:
        sizing.devices[name] = unit
    sizing.devices["MPO"] = Stack(unit.row, unit.series, unit.units * sizing.gain, unit.width, unit.length,
                                  unit.ideal * sizing.gain)
    sizing.levels["mirror"] = sizing.current / unit.specific


def _multiple(base, factor):
    """A stack of the base segment nearest to factor times the base's aspect ratio, with the series
    count a small multiple of the base's, so a whole or half-whole K comes out exactly."""
    best = None
    for multiple in range(1, 5):
        series = base.series * multiple
        units = max(1, round(factor * base.units * multiple))
        candidate = Stack(base.row, series, units, base.width, base.length, base.aspect * factor)
        if best is None or abs(math.log1p(candidate.error)) < abs(math.log1p(best.error)) - 1e-9:
            best = candidate
    return best


def _near_stacks(aspect, row, spread=0.3, most=4):
    """Stacks of the segment of row, with up to most units or series, within spread of aspect."""
    ratio = row.w / row.l
    found = {}
    for count in range(1, most + 1):
        for units, series in ((count, round(count * ratio / aspect)), (round(count * aspect / ratio), count)):
            for step in (-1, 0, 1):
                pair = (units, series + step) if units == count else (units + step, series)
                if min(pair) < 1 or pair in found:
                    continue
                candidate = Stack(row, pair[1], pair[0], row.w, row.l, aspect)
                if abs(candidate.error) <= spread and pair[0] * pair[1] <= MAX_SEGMENTS:
                    found[pair] = candidate
    return list(found.values())


def _row(table, model, width):
    rows = [row for row in _rows(table, model, width) if row.l <= MAX_SEGMENT_L + 1e-9]
    if not rows:
        raise SizingError(f"{table.path}: every {model} row of W = {width:g} um is longer than "
                          f"{MAX_SEGMENT_L:g} um")
    return max(rows, key=lambda row: row.l)


def _name(stack):
    return stack.row.segment


def _warning(running, current):
    return "warning: " if abs(running / current - 1) > LANDING_TOLERANCE else ""


def _common(current, gain):
    current = _positive("current", current)
    if isinstance(gain, bool) or not isinstance(gain, int) or gain < 1:
        raise SizingError(f"output gain must be a whole number of mirror units, at least 1, not {gain!r}")
    return current, gain


def _scm1(sizing, table, width, forward_1, alpha):
    sheet = _row(table, NFET, width).sheet
    ideal_1, ideal_2 = scm_aspects(sizing.current, sheet, forward_1, alpha)
    sizing.devices["MN1"], sizing.devices["MN2"] = group((ideal_1, ideal_2), table, NFET, width)


def triode_candidates(base, table, free):
    """MN7 stacks to try beside base. With free, every segment length of base's width, with up to
    MAX_SPLIT units in parallel and the series count that comes closest to base's aspect ratio, within
    TRIODE_TOLERANCE of it. Without, MN7 was given as a stack, and only k parallel copies of k times
    that stack are tried, which keep its aspect ratio. Beside base, no stack is longer than
    MAX_TRIODE_SERIES."""
    found = [Stack(base.row, base.series * k, base.units * k, base.width, base.length, base.ideal)
             for k in range(1, MAX_SPLIT + 1)]
    if free:
        for row in _rows(table, NFET, base.width):
            if row.l > MAX_SEGMENT_L + 1e-9:
                continue
            for units in range(1, MAX_SPLIT + 1):
                series = max(1, round(units * row.w / (row.l * base.ideal)))
                candidate = Stack(row, series, units, row.w, row.l, base.ideal)
                if abs(candidate.error) <= TRIODE_TOLERANCE:
                    found.append(candidate)
    # MN7 as asked always stays a candidate, however long its stack
    return found[:1] + [stack for stack in found[1:] if stack.series <= MAX_TRIODE_SERIES]


def _scm2_units(candidates, normalised_y, current, devices, phit):
    """MN8 in whole units of MN7's segment, so that SCM2 can be drawn about one centroid. The rounding
    moves VY, and the loop then settles at another current. Each MN7 candidate gets the MN8 of whole
    units nearest to its own ideal, and the pair whose loop lands within LANDING_TOLERANCE with the
    shortest series stack wins, then the fewest segments; where none lands, the closest.
    Returns (MN8, MN7, running current, ideal S8, the last refusal)."""
    best, refused = None, ""
    for triode in candidates:
        drive = RATIO * current / triode.specific
        try:
            forward_8 = scm2_saturated_level(normalised_y, drive)
            _level("i_f7", forward_8 + drive, FORWARD_7_RANGE)
            ideal_8 = current / (triode.row.sheet * forward_8)
            saturated = whole_units(triode, ideal_8 / triode.aspect)
            trial = dict(devices, MN7=triode, MN8=saturated)
            running = loop_current(trial, current, phit)
        except SizingError as error:
            refused = str(error)
            continue
        move = max(abs(math.log(running / current)), math.log1p(LANDING_TOLERANCE))
        segments = triode.series * triode.units + saturated.series * saturated.units
        key = (move, max(triode.series, saturated.series), segments, abs(math.log1p(triode.error)))
        if best is None or key < best[0]:
            best = (key, saturated, triode, running, ideal_8)
    if best is None:
        return None, None, None, None, refused
    return best[1], best[2], best[3], best[4], refused


def scm2_voltage(current, triode, saturated, phit):
    """VY of SCM2 at core current I: MN7 carries 2I and MN8 I, both of one segment."""
    drive = RATIO * current / triode.specific
    forward_8 = current / saturated.specific
    return phit * triode.row.phit_factor * (acm.level_voltage(forward_8 + drive) - acm.level_voltage(forward_8))


def loop_current(devices, near, phit, span=LOOP_SPAN, points=LOOP_POINTS):
    """The core current at which SCM1 gives the VX that SCM2 gives as VY, with MN3 and MN4 equal and
    the mirrors ideal, searched on a log grid within span of near. One crossing is wanted."""
    one, two = devices["MN1"], devices["MN2"]
    alpha_1 = scm.alpha(one.aspect, two.aspect, RATIO)

    def gap(log_current):
        current = math.exp(log_current)
        voltage_x = phit * one.row.phit_factor * scm.solve_current(current, two.specific, alpha_1).voltage
        return voltage_x - scm2_voltage(current, devices["MN7"], devices["MN8"], phit)

    grid = [math.log(near / span) + 2 * math.log(span) * k / (points - 1) for k in range(points)]
    try:
        values = [gap(x) for x in grid]
    except ACMError as error:
        raise SizingError(f"the loop of the sized cell can't be solved near {near:.4g} A: {error}") from None
    crossings = [k for k in range(points - 1) if values[k] == 0 or values[k] * values[k + 1] < 0]
    if len(crossings) != 1:
        raise SizingError(f"the loop of the sized cell has {len(crossings)} running points between "
                          f"{near / span:.3g} and {near * span:.3g} A, not one")
    k = crossings[0]
    if values[k] == 0:
        return math.exp(grid[k])
    return math.exp(brentq(gap, grid[k], grid[k + 1], xtol=1e-14, rtol=1e-13))


def symmetric(table, current, gain, alpha, forward_1, *, forward_7=None, triode_7_series=None,
              mirror_level=0.33, shift_level=0.10, widths=Widths(), phit=None):
    """The symmetric cell. SCM1 at i_f1 and alpha gives VX with the full relations, and SCM2 is solved
    for VY = VX at a chosen i_f7 or at a chosen MN7 stack of triode_7_series segments."""
    if not isinstance(table, Table):
        raise SizingError("a parameter table is needed (nutbias.params.read)")
    current, gain = _common(current, gain)
    alpha = _alpha(alpha)
    forward_1 = _level("i_f1", forward_1, FORWARD_1_RANGE)
    if (forward_7 is None) == (triode_7_series is None):
        raise SizingError("choose either i_f7 or the MN7 stack, not both and not neither")
    phit = acm.thermal_voltage(table.temp_c) if phit is None else phit
    scm_table = table.for_role("MN1")
    sizing = Sizing("symmetric", current, gain, phit, table=table)
    sizing.choices = {"alpha": alpha, "if1": forward_1, "if7": forward_7, "mn7_series": triode_7_series,
                      "mirror_level": mirror_level, "shift_level": shift_level}

    _mirrors(sizing, table, mirror_level, widths.mirror, ("MP1", "MP2", "MP3", "MP4"))

    level = _level("MN3 and MN4 level", shift_level, SHIFT_RANGE)
    pair = stack(current / (_row(table, NFET, widths.shift).sheet * level), table, NFET, widths.shift)
    sizing.devices["MN3"] = sizing.devices["MN4"] = pair
    sizing.levels["MN3"] = sizing.levels["MN4"] = current / pair.specific

    # SCM1 from the realised stacks
    _scm1(sizing, scm_table, widths.scm1, forward_1, alpha)
    first = scm.solve_current(current, sizing.devices["MN2"].specific,
                              scm.alpha(sizing.devices["MN1"].aspect, sizing.devices["MN2"].aspect, RATIO))
    sizing.levels.update(if1=first.forward_1, if2=first.forward_2, alpha=first.alpha)
    sizing.voltage_x = first.voltage * phit * sizing.devices["MN1"].row.phit_factor

    # SCM2 against the realised VX, in units of its own factor on phit
    triode_row = _row(scm_table, NFET, widths.triode_7)
    normalised_y = sizing.voltage_x / (phit * triode_row.phit_factor)
    if forward_7 is not None:
        forward_8 = scm2_from_triode_level(normalised_y, forward_7)
        ideal_7 = RATIO * current / (triode_row.sheet * (forward_7 - forward_8))
        triode = stack(ideal_7, scm_table, NFET, widths.triode_7)
    else:
        if isinstance(triode_7_series, bool) or not isinstance(triode_7_series, int) or triode_7_series < 1:
            raise SizingError(f"MN7 needs a whole number of series segments, not {triode_7_series!r}")
        _check_length(triode_row.l)
        aspect = triode_row.w / (triode_row.l * triode_7_series)
        triode = Stack(triode_row, triode_7_series, 1, triode_row.w, triode_row.l, aspect)
    candidates = triode_candidates(triode, scm_table, forward_7 is not None)
    saturated, triode, running, ideal_8, refused = _scm2_units(candidates, normalised_y, current, sizing.devices,
                                                               phit)
    if saturated is None:
        raise SizingError(f"SCM2 in whole units gives no loop near {1e9 * current:.4g} nA: {refused}")
    sizing.devices["MN7"], sizing.devices["MN8"] = triode, saturated
    drive = RATIO * current / triode.specific
    forward_8 = current / saturated.specific
    forward_7 = forward_8 + drive
    sizing.levels.update(if7=forward_7, if8=forward_8, alpha7=forward_7 / forward_8,
                         alpha7_aspect=1 + RATIO * saturated.aspect / triode.aspect)
    sizing.voltage_y = scm2_voltage(current, triode, saturated, phit)
    sizing.levels["current"] = running
    sizing.notes.append(f"{_warning(running, current)}SCM2 in whole units: S8/S7 = {ideal_8 / triode.aspect:.4g} asked, "
                        f"{saturated.aspect / triode.aspect:.4g} drawn (MN7 {triode.units} and MN8 {saturated.units} in "
                        f"parallel of {triode.series} {_name(triode)} in series), which moves VY by "
                        f"{1e3 * (sizing.voltage_y - sizing.voltage_x):+.3f} mV at {1e9 * current:.4g} nA; the loop "
                        f"then runs at {1e9 * running:.4g} nA, {100 * (running / current - 1):+.2f} % from the "
                        f"unrounded point")
    for name in ("MN1", "MN7"):
        if sizing.devices[name].free:
            row = sizing.devices[name].row
            sizing.notes.append(f"{name} and its partner use {row.segment}, read in 1/W between "
                                f"{' and '.join(row.between)}")

    sizing.supply = vdd_min(phit, sizing.devices["MP1"].row, sizing.levels["mirror"],
                            sizing.devices["MN1"].row, sizing.levels["if1"], sizing.levels["MN3"],
                            sizing.voltage_x)
    return sizing


def simple(table, current, gain, k, forward_1, *, mirror_level=0.33, shift_level=0.10, widths=Widths(),
           phit=None):
    """The simple cell: Y at vss, MN3 = K MN4 in weak inversion, so VX = phit ln K, (10) with unity
    mirrors. MN4 sits at shift_level, MN3 at shift_level/K."""
    if not isinstance(table, Table):
        raise SizingError("a parameter table is needed (nutbias.params.read)")
    current, gain = _common(current, gain)
    forward_2, alpha = simple_levels(forward_1, k)
    phit = acm.thermal_voltage(table.temp_c) if phit is None else phit
    scm_table = table.for_role("MN1")
    sizing = Sizing("simple", current, gain, phit, table=table)
    sizing.choices = {"k": k, "if1": forward_1, "mirror_level": mirror_level, "shift_level": shift_level}

    _mirrors(sizing, table, mirror_level, widths.mirror, ("MP1", "MP2", "MP3"))

    level = _level("MN4 level", shift_level, SHIFT_RANGE)
    diode = stack(current / (_row(table, NFET, widths.shift).sheet * level), table, NFET, widths.shift)
    shifted = _multiple(diode, k)
    sizing.devices["MN3"], sizing.devices["MN4"] = shifted, diode
    realised_k = shifted.aspect / diode.aspect
    sizing.levels.update(MN4=current / diode.specific, MN3=current / shifted.specific, k=realised_k)
    sizing.voltage_x = phit * math.log(realised_k)

    # SCM1 sized by (14.a) at the realised K. Rounding MN1 and MN2 on their own moves the current by
    # the full (13), so we take the pair of stacks near the ideal that keeps the current closest, and
    # the fewest segments among pairs within CURRENT_TOLERANCE.
    factor = _row(scm_table, NFET, widths.scm1).phit_factor
    forward_2, alpha = simple_levels(forward_1, realised_k, factor)
    ideal_1, ideal_2 = scm_aspects(current, _row(scm_table, NFET, widths.scm1).sheet, forward_1, alpha)
    best = None
    for shared in _rows(scm_table, NFET, widths.scm1):
        if shared.l > MAX_SEGMENT_L + 1e-9:
            continue
        for triode in _near_stacks(ideal_1, shared):
            for saturated in _near_stacks(ideal_2, shared):
                realised_alpha = scm.alpha(triode.aspect, saturated.aspect, RATIO)
                try:
                    solved = scm.solve_voltage(math.log(realised_k) / triode.row.phit_factor, realised_alpha)
                except ACMError:
                    continue
                predicted = solved.forward_2 * saturated.specific
                key = (max(abs(math.log(predicted / current)), CURRENT_TOLERANCE),
                       max(triode.series, saturated.series),
                       triode.series * triode.units + saturated.series * saturated.units)
                if best is None or key < best[0]:
                    best = (key, triode, saturated, solved, predicted)
    if best is None:
        raise SizingError(f"no stacks of SCM1 near S1 = {ideal_1:.4g} and S2 = {ideal_2:.4g} solve at "
                          f"K = {realised_k:.4g}")
    _, triode, saturated, solved, predicted = best
    sizing.devices["MN1"], sizing.devices["MN2"] = triode, saturated
    sizing.levels.update(if1=solved.forward_1, if2=solved.forward_2, alpha=solved.alpha, current=predicted)
    sizing.notes.append(f"{_warning(predicted, current)}SCM1 in whole units of {_name(triode)}: S2/S1 = {ideal_2 / ideal_1:.4g} asked, "
                        f"{saturated.aspect / triode.aspect:.4g} drawn; the loop then runs at {1e9 * predicted:.4g} nA, "
                        f"{100 * (predicted / current - 1):+.2f} % from the unrounded point")
    if triode.free:
        sizing.notes.append(f"MN1 and MN2 use {triode.row.segment}, read in 1/W between "
                            f"{' and '.join(triode.row.between)}")
    full = phit * level_shift_voltage(sizing.levels["MN4"], realised_k)
    sizing.notes.append(f"MN3 and MN4 at i = {sizing.levels['MN3']:.3g} and {sizing.levels['MN4']:.3g} give "
                        f"VX = {1e3 * full:.2f} mV with the full relation (4), against phit ln K = "
                        f"{1e3 * sizing.voltage_x:.2f} mV")

    sizing.supply = vdd_min(phit, sizing.devices["MP1"].row, sizing.levels["mirror"],
                            sizing.devices["MN1"].row, sizing.levels["if1"], sizing.levels["MN3"],
                            sizing.voltage_x)
    return sizing
