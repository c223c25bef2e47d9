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
from nutbias.params import Parameters, Table

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# ID1/ID2 in both SCMs: the level-shift device feeds the middle node too
RATIO = 2.0

# Design ranges of the inversion levels, all inside acm.LEVEL_RANGE
FORWARD_1_RANGE = (1.0, 100.0)      # SCM1, moderate inversion
FORWARD_7_RANGE = (1e-3, 2.0)       # MN7, weak up to the edge of moderate
SHIFT_RANGE = (1e-3, 1.0)           # MN3 and MN4, weak
MIRROR_RANGE = (1e-3, 3.0)          # PMOS mirrors, weak or low moderate

# A free width takes the parameters of the nearest table row only while I_SH, interpolated in 1/W
# between the rows that bracket it, stays this close to that row.
WIDTH_TOLERANCE = 0.02
WIDTH_GRID = 0.01                   # um
CURRENT_TOLERANCE = 0.02            # simple cell, current of the realised SCM1 against the target
MAX_SEGMENTS = 400

# (12.b): about 100 mV of saturation voltage and 100 mV of VX above a threshold
FIRST_ORDER_HEADROOM = 0.2


class SizingError(ValueError):
    """A choice outside the range where the sizing holds, or a size that the table cannot give."""


@dataclass(frozen=True)
class Stack:
    """A device built from units x series segments of one table row (or a free width of one)."""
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
        return abs(self.width - self.row.w) > 1e-6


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
    rows = [row for row in table.models(model)
            if (width is None or abs(row.w - width) < 1e-3) and (length is None or abs(row.l - length) < 1e-3)]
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


def sheet_at_width(table, model, width, length):
    """I_SH at a width between two table rows of one length, linear in 1/W (a fixed narrow-width
    offset), and the nearest row. A width outside the rows held fails."""
    rows = sorted(_rows(table, model, length=length), key=lambda row: row.w)
    nearest = min(rows, key=lambda row: abs(row.w - width))
    if abs(nearest.w - width) < 1e-6:
        return nearest.sheet, nearest
    below = [row for row in rows if row.w < width]
    above = [row for row in rows if row.w > width]
    if not below or not above:
        raise SizingError(f"W = {width:g} um lies outside the {model} widths of L = {length:g} um in "
                          f"{table.path} ({rows[0].w:g} to {rows[-1].w:g} um)")
    low, high = below[-1], above[0]
    share = (1 / width - 1 / high.w) / (1 / low.w - 1 / high.w)
    return high.sheet + share * (low.sheet - high.sheet), nearest


def free_width(aspect, table, model, length, grid=WIDTH_GRID):
    """One segment of length length (units of them where the widest row is exceeded) whose width
    gives aspect ratio S, rounded to grid. It takes the parameters of the nearest row of that length,
    and fails where that row's I_SH is more than WIDTH_TOLERANCE from the value interpolated at the
    width."""
    aspect = _positive("aspect ratio", aspect)
    _check_length(length)
    rows = _rows(table, model, length=length)
    widest = max(row.w for row in rows)
    units = max(1, math.ceil(aspect * length / widest - 1e-9))
    width = round(aspect * length / units / grid) * grid
    if width <= 0:
        raise SizingError(f"S = {aspect:.4g} gives a width below the {grid:g} um grid")
    interpolated, nearest = sheet_at_width(table, model, width, length)
    if abs(nearest.sheet / interpolated - 1) > WIDTH_TOLERANCE:
        raise SizingError(f"W = {width:g} um: I_SH of the nearest row {nearest.segment} ({nearest.sheet:.4g} A) "
                          f"is {100 * (nearest.sheet / interpolated - 1):+.1f} % from the value interpolated "
                          f"in 1/W, over {100 * WIDTH_TOLERANCE:g} %; the table needs a row near this width")
    return Stack(nearest, 1, units, width, length, aspect)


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
    length_8: float = 20.0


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


def _near_stacks(aspect, table, width, spread=0.3, most=4):
    """Stacks of the segment that stack() picks, with up to most units or series, within spread of
    aspect."""
    row = stack(aspect, table, NFET, width).row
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


def _common(current, gain):
    current = _positive("current", current)
    if isinstance(gain, bool) or not isinstance(gain, int) or gain < 1:
        raise SizingError(f"output gain must be a whole number of mirror units, at least 1, not {gain!r}")
    return current, gain


def _scm1(sizing, table, width, forward_1, alpha):
    sheet = _row(table, NFET, width).sheet
    ideal_1, ideal_2 = scm_aspects(sizing.current, sheet, forward_1, alpha)
    sizing.devices["MN1"] = stack(ideal_1, table, NFET, width)
    sizing.devices["MN2"] = stack(ideal_2, table, NFET, width)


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
    sizing.devices["MN7"] = triode
    drive = RATIO * current / triode.specific
    forward_8 = scm2_saturated_level(normalised_y, drive)
    _level("i_f7", forward_8 + drive, FORWARD_7_RANGE)
    saturated = _saturated(scm_table, current, forward_8, widths.length_8)
    sizing.devices["MN8"] = saturated
    forward_8 = current / saturated.specific
    forward_7 = forward_8 + drive
    sizing.levels.update(if7=forward_7, if8=forward_8, alpha7=forward_7 / forward_8,
                         alpha7_aspect=1 + RATIO * saturated.aspect / triode.aspect)
    sizing.voltage_y = phit * triode.row.phit_factor * (acm.level_voltage(forward_7) - acm.level_voltage(forward_8))
    interpolated, nearest = sheet_at_width(scm_table, NFET, saturated.width, saturated.length)
    if saturated.free:
        sizing.notes.append(f"MN8 at W = {saturated.width:g} um takes I_SH, n and VT0 of {nearest.segment}; "
                            f"I_SH interpolated in 1/W is {interpolated * 1e9:.1f} nA against "
                            f"{nearest.sheet * 1e9:.1f} nA")

    sizing.supply = vdd_min(phit, sizing.devices["MP1"].row, sizing.levels["mirror"],
                            sizing.devices["MN1"].row, sizing.levels["if1"], sizing.levels["MN3"],
                            sizing.voltage_x)
    return sizing


def _saturated(table, current, forward_8, length):
    """MN8 at a free width. The width picks the nearest row and the row's I_SH the width, so the
    pair is iterated from the widest row until the row stays."""
    row = max(_rows(table, NFET, length=length), key=lambda row: row.w)
    for _ in range(5):
        device = free_width(current / (row.sheet * forward_8), table, NFET, length)
        if device.row == row:
            return device
        row = device.row
    raise SizingError(f"MN8 at i_f8 = {forward_8:.4g} moves between table rows; choose another i_f7")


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
    for triode in _near_stacks(ideal_1, scm_table, widths.scm1):
        for saturated in _near_stacks(ideal_2, scm_table, widths.scm1):
            realised_alpha = scm.alpha(triode.aspect, saturated.aspect, RATIO)
            try:
                solved = scm.solve_voltage(math.log(realised_k) / triode.row.phit_factor, realised_alpha)
            except ACMError:
                continue
            predicted = solved.forward_2 * saturated.specific
            key = (max(abs(math.log(predicted / current)), CURRENT_TOLERANCE),
                   triode.series * triode.units + saturated.series * saturated.units)
            if best is None or key < best[0]:
                best = (key, triode, saturated, solved, predicted)
    if best is None:
        raise SizingError(f"no stacks of SCM1 near S1 = {ideal_1:.4g} and S2 = {ideal_2:.4g} solve at "
                          f"K = {realised_k:.4g}")
    _, triode, saturated, solved, predicted = best
    sizing.devices["MN1"], sizing.devices["MN2"] = triode, saturated
    sizing.levels.update(if1=solved.forward_1, if2=solved.forward_2, alpha=solved.alpha, current=predicted)
    full = phit * level_shift_voltage(sizing.levels["MN4"], realised_k)
    sizing.notes.append(f"MN3 and MN4 at i = {sizing.levels['MN3']:.3g} and {sizing.levels['MN4']:.3g} give "
                        f"VX = {1e3 * full:.2f} mV with the full relation (4), against phit ln K = "
                        f"{1e3 * sizing.voltage_x:.2f} mV")

    sizing.supply = vdd_min(phit, sizing.devices["MP1"].row, sizing.levels["mirror"],
                            sizing.devices["MN1"].row, sizing.levels["if1"], sizing.levels["MN3"],
                            sizing.voltage_x)
    return sizing
