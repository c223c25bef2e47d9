"""Running point of a sized reference, from the ACM relation (4) and the SCM relations (7) to (9) of
"A 2-nW 1.1-V Self-Biased Current Reference in CMOS Technology"."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from nutbias import acm, scm
from nutbias.acm import level_voltage, inversion_level
from nutbias.params import ParameterError, Parameters, ShareCurve

try:
    # np.interp checks its arguments on every call, which costs twice the lookup itself; the loop's
    # lookups run thousands of times on arrays that it built, so they call the compiled routine
    from numpy._core.multiarray import interp as _interp
except ImportError:
    _interp = np.interp

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TOPOLOGIES = ("symmetric", "simple")
MIRRORS = {"symmetric": ("MP1", "MP2", "MP3", "MP4", "MPO"), "simple": ("MP1", "MP2", "MP3", "MPO")}
NMOS = {"symmetric": ("MN1", "MN2", "MN3", "MN4", "MN7", "MN8"), "simple": ("MN1", "MN2", "MN3", "MN4")}
STARTUP_PREFIX = "MS"

# Core currents searched for the loop's root, a decade either side of anything sensible
BRACKET = (1e-12, 1e-5)
GRID_POINTS = 701

# The search stops below 10 uA where a device would pass this level, far into strong inversion,
# because (4) is not used up there and the level range of nutbias.acm ends at 1e5.
HIGHEST_LEVEL = 1e4


# A width between two rows is read only where they lie within this factor of each other, as the table's
# grid rows do
WIDTH_SPAN = 2.0

# With a level table, every device is read at its own level and the loop solved again until no level
# moves by more than LEVEL_SETTLE (relative) from one pass to the next, within LEVEL_PASSES passes.
LEVEL_SETTLE = 1e-5
LEVEL_PASSES = 40

# A pass searches first within this factor of the last pass's root, on this many points
NEAR_SPAN = 1.5
NEAR_POINTS = 41
SETTLED_SPAN = 10.0

# Rows that each device is read from at its level: the source rows serve every nfet of the core, whose
# currents follow their sources, and the gate rows the mirrors
LEVEL_METHODS = {"MP": "gate", "MN": "source"}


# Matched groups of the core: each is drawn about one centroid, so its devices share one segment
GROUPS = {"mirror": ("MP1", "MP2", "MP3", "MP4", "MPO"), "level-shift pair": ("MN3", "MN4"),
          "SCM1": ("MN1", "MN2"), "SCM2": ("MN7", "MN8")}


class LoopError(ValueError):
    """A design that is not a cell of the two topologies, or a loop without exactly one running point."""


@dataclass(frozen=True)
class Cell:
    """The core devices of a design by their role, found from their nets."""
    topology: str
    devices: dict            # role -> nutbias.design.Device
    nets: dict               # label (vbp, vbn, g1, g2, x, y) -> net of the design
    startup: tuple[str, ...]

    def role(self, name):
        for role, device in self.devices.items():
            if device.name == name:
                return role
        if name in self.startup:
            raise LoopError(f"{name} is a start-up device, outside the loop")
        raise LoopError(f"no core device {name}")


@dataclass(frozen=True)
class Solution:
    """The running point. Node voltages are referred to vss, except vsg, which MP1 has below vdd."""
    topology: str
    temp_c: float
    phit: float
    core: float
    output: float
    currents: dict
    forward: dict
    reverse: dict
    specific: dict
    vx: float
    vy: float
    vsg: float
    voltages: dict
    cell: Cell = field(repr=False)
    offsets: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)     # nominal level each device was read at, with a level table
    factors: dict = field(default_factory=dict)    # factor on phit of each device as solved
    slopes: dict = field(default_factory=dict)     # slope factor n of each device as solved

    def name(self, role):
        return self.cell.devices[role].name


def aspect(device):
    """W/L of a whole device: a stack of series segments in parallel units."""
    return device.segment.w * device.units / (device.segment.l * device.series)


def unlike_groups(cell):
    """The matched groups of cell whose devices are not all built from one segment, as
    {group: {device name: segment name}}."""
    found = {}
    for group, roles in GROUPS.items():
        members = {cell.devices[role].name: cell.devices[role].segment.name for role in roles if role in cell.devices}
        if len(set(members.values())) > 1:
            found[group] = members
    return found


def identify(design):
    """The core devices of a symmetric or simple cell, found by their nets."""
    where = f"{design.path}"
    cell = design.data.get("cell", {})
    topology = cell.get("topology")
    if topology not in TOPOLOGIES:
        raise LoopError(f"{where}: [cell] topology is {topology!r}, not one of {', '.join(TOPOLOGIES)}")

    startup = tuple(device.name for device in design.devices if device.name.upper().startswith(STARTUP_PREFIX))
    core = [device for device in design.devices if device.name not in startup]
    found = {}

    def one(role, what, test):
        matches = [device for device in core if test(device)]
        if not matches:
            raise LoopError(f"{where}: no {role} ({what}) in the {topology} cell")
        if len(matches) > 1:
            names = ", ".join(device.name for device in matches)
            raise LoopError(f"{where}: {names} all fit {role} ({what}); the cell needs exactly one")
        found[role] = matches[0]
        return matches[0]

    def diode(device, net):
        return device.drain == net and device.gate == net

    one("MP1", "pfet diode on vbp, source at vdd", lambda d: diode(d, "vbp") and d.source == "vdd")
    x = one("MN3", "nfet from vbp, gate on vbn", lambda d: d.drain == "vbp" and d.gate == "vbn").source
    y = one("MN4", "nfet diode on vbn", lambda d: diode(d, "vbn")).source
    g1 = one("MN1", f"nfet from {x} to vss", lambda d: d.drain == x and d.source == "vss").gate
    one("MN2", f"nfet diode on {g1}, source at {x}", lambda d: diode(d, g1) and d.source == x)
    mirror = lambda net: lambda d: d.gate == "vbp" and d.source == "vdd" and d.drain == net  # noqa: E731
    one("MP2", "pfet mirror into vbn", mirror("vbn"))
    one("MP3", f"pfet mirror into {g1}", mirror(g1))
    one("MPO", "pfet mirror into iout", mirror("iout"))
    nets = {"vbp": "vbp", "vbn": "vbn", "g1": g1, "x": x, "y": y}

    if topology == "symmetric":
        if y == "vss":
            raise LoopError(f"{where}: the symmetric cell has MN4's source at vss; it needs SCM2 at Y")
        g2 = one("MN7", f"nfet from {y} to vss", lambda d: d.drain == y and d.source == "vss").gate
        one("MN8", f"nfet diode on {g2}, source at {y}", lambda d: diode(d, g2) and d.source == y)
        one("MP4", f"pfet mirror into {g2}", mirror(g2))
        nets["g2"] = g2
        mn3, mn4 = found["MN3"], found["MN4"]
        if (mn3.segment, mn3.series, mn3.units) != (mn4.segment, mn4.series, mn4.units):
            raise LoopError(f"{where}: the symmetric cell needs MN3 and MN4 of one size, but {mn3.name} and "
                            f"{mn4.name} differ")
    elif y != "vss":
        raise LoopError(f"{where}: the simple cell needs MN4's source at vss, not at {y}")

    internal = [nets[label] for label in ("x", "g1", "g2", "y") if label in nets and nets[label] != "vss"]
    if len(set(internal)) != len(internal) or set(internal) & {"vdd", "vss", "vbp", "vbn", "iout"}:
        raise LoopError(f"{where}: the core nets {', '.join(f'{k}={v}' for k, v in nets.items())} "
                        "must be distinct internal nets")

    for device in core:
        if device not in found.values():
            raise LoopError(f"{where}: {device.name} is not a core device of the {topology} cell and not a "
                            f"start-up device ({STARTUP_PREFIX}*)")
    for role, device in found.items():
        model, body = (PFET, "vdd") if role.startswith("MP") else (NFET, "vss")
        if device.segment.model != model:
            raise LoopError(f"{where}: {device.name} ({role}) is a {device.segment.model}, not a {model}")
        if device.body != body:
            raise LoopError(f"{where}: {device.name} ({role}) has its body on {device.body}, not on {body}")

    if topology == "simple":
        ratio = aspect(found["MN3"]) / aspect(found["MN4"])
        if not ratio > 1.0:
            raise LoopError(f"{where}: the simple cell needs K = S3/S4 above one, but K = {ratio:.4g}")
    return Cell(topology, found, nets, startup)


# Given the current I of the diode MP1, the mirrors set every branch, SCM1 gives VX and SCM2 gives VY
# (VY = 0 in the simple cell). MN3 and MN4 share their gate, so the loop closes where VX - VY equals
# phit (F(i4) - F(i3)) plus their offsets over n. The zero-current solution is left to the start-up
# branch. The start-up devices (MS*) are not part of the loop, so any current they still take from
# vbp or put into vbn is left out here (nutbias.residual checks it on the schematic).
#
# The two devices of an SCM, of the level-shift pair and of the mirror share one pinch-off voltage, as
# in (7) to (10), so a VT0 or n that differs between their segments is left out. A threshold offset
# moves only its own device's VP, by -dVT/n. The mirrors are all taken at MP1's n and sheet current and
# differ from it in aspect ratio and offset only, so among the pfets only MP1's segment needs a row.
# Every device but MN1 and MN7 is taken as saturated, with a reverse level of zero, and no device has
# an Early effect.

@dataclass(frozen=True)
class _Device:
    specific: float
    aspect: float
    n: float
    vt0: float
    offset: float
    factor: float = 1.0      # the source sweep's factor on phit; 1 for gate-sweep rows
    channel: object = None   # _Channel of a device read at its level, else (VP - VS)/phit = factor F(i)

    def head(self, level):
        """(VP - VS)/phit at level (a float or an array)."""
        if self.channel is None:
            return self.factor * _voltage(level)
        return self.channel.head(level)

    def level(self, head):
        """The level at (VP - VS)/phit = head, the inverse of head()."""
        if self.channel is None:
            return _inversion(head / self.factor)
        return self.channel.level(head)

    def quick_head(self, level):
        """head() of a channel without its range check."""
        return self.channel.quick_head(level)

    def quick_level(self, head):
        """level() of a channel without its range check."""
        return self.channel.quick_level(head)


_voltage = acm.level_voltage_of
_inversion = acm.inversion_level_of


_NAN = float("nan")

# Ladders, share curves and the rows between two widths are the same for every pass of the loop, so each
# is built once for its table; a key holds the table object itself, so a new table never meets an old entry
_BUILT = {}


def _built(owner, key, build):
    entry = _BUILT.get((id(owner), key))
    if entry is not None and entry[0] is owner:
        return entry[1]
    value = build()
    _BUILT[(id(owner), key)] = (owner, value)
    return value


def _ladder_arrays(rows):
    """(ln of the nominal levels, factors on phit) of a ladder of level rows."""
    return _built(rows, "arrays", lambda: (np.log([row.level for row in rows]),
                                            np.array([row.phit_factor for row in rows])))


class _Channel:
    """(VP - VS)/phit of a channel whose factor on phit follows its level: the integral of f(i) dF(i)
    from i = 3, where VP = VS, with f read from the source rows at each level. With one f this is
    f F(i). A factor taken at one level for a whole span gives the right voltage across it but not its
    change with the current, which the sensitivities need.

    The loop reads a channel within about a decade and a half of the level that it was read at, so the
    integral is first taken on a window of the grid around that level, and on the whole grid only when a
    lookup leaves the window. Both give the same heads to rounding."""

    GRID = np.linspace(math.log(1e-8), math.log(1e5), 1400)
    SLOPE = 0.5 * (1.0 + np.sqrt(1.0 + np.exp(GRID)))     # i dF/di
    STEPS = np.diff(GRID)
    SPAN = 240                                            # grid points of the window each side
    ENDS = (float(GRID[0]), float(GRID[-1]), float(GRID[1] - GRID[0]))

    def __init__(self, rows, ratio, share=None, one_segment=None, anchor=None):
        """rows: the source rows of the segment, rising in level; ratio: the device's specific current
        over its main-table row's, which turns its levels into the rows' nominal ones. Past the rows'
        ends the end factor is kept, which only the tails of the integral reach. anchor, (local level,
        factor on phit) of the row that the device was read at, ties the integral to that row's
        (VP - VS)/phit = factor F(level) there; without it the integral is tied at i = 3, where VP = VS.

        A stack takes share, the nutbias.params.ShareCurve of its segment and series count (or its
        points, (ln of one segment's current, share)), with one_segment the current of one segment at a
        local level of one. Its levels are then effective ones, the share times the level, so that its
        current is its specific current times the difference of its forward and reverse levels, as for
        one segment. Past the table's ends the end share is kept, which only the tails reach;
        nutbias.loop checks that each running point lies inside."""
        self._setup(rows, ratio, share, one_segment, anchor)
        window = self._window()
        self._build(*(window or (0, len(self.GRID))))

    def _setup(self, rows, ratio, share, one_segment, anchor):
        self.rows, self.ratio, self.anchor = rows, ratio, anchor
        self.share, self.one_segment = None, one_segment
        if share is not None:
            self.share = share if isinstance(share, ShareCurve) else ShareCurve(*share)

        # the whole grid's ends, which a lookup must lie within
        first, last = float(self.GRID[0]), float(self.GRID[-1])
        if self.share is not None:
            first, last = (x + self._log_share(x) for x in (first, last))
        self.span = (first, last)

    def _window(self):
        """(first, last + 1) grid points of the window, or None where the whole grid is needed: a level read
        outside the grid, or a share that the whole grid must be checked for."""
        first, last, step = self.ENDS
        centre = math.log(3.0 if self.anchor is None else self.anchor[0])
        if 2 * self.SPAN + 1 >= len(self.GRID) or not first <= centre <= last:
            return None
        if self.share is not None and not self.share.steady():
            return None
        low = min(max(int(round((centre - first) / step)) - self.SPAN, 0), len(self.GRID) - 2 * self.SPAN - 1)
        return low, low + 2 * self.SPAN + 1

    @classmethod
    def many(cls, specs):
        """A channel for each (rows, ratio, share, one_segment, anchor), the windows of all taken at once."""
        channels, windows, wholes = [], [], []
        for spec in specs:
            channel = cls.__new__(cls)
            channel._setup(*spec)
            channels.append(channel)
            window = channel._window()
            if window is None:
                wholes.append((channel, (0, len(cls.GRID))))
            else:
                windows.append((channel, window))
        if windows:
            cls._fill(windows)
        for whole in wholes:
            cls._fill([whole])
        return channels

    @classmethod
    def _fill(cls, batch):
        """heads and effective levels of each (channel, (first, last + 1) grid points), all of one length. A
        stack on the whole grid is checked for an effective level that rises at every point."""
        index = np.array([low for _, (low, _) in batch])[:, None] + np.arange(batch[0][1][1] - batch[0][1][0])

        # the integral along each channel, tied to the row it was read at
        grid = cls.GRID[index]
        factors = np.empty(grid.shape)
        for row, (channel, _) in enumerate(batch):
            nominal, tabulated = _ladder_arrays(channel.rows)
            factors[row] = _interp(grid[row] + math.log(channel.ratio), nominal, tabulated)
        weighted = factors * cls.SLOPE[index]
        steps = 0.5 * (weighted[:, 1:] + weighted[:, :-1]) * cls.STEPS[index[:, :-1]]
        heads = np.empty(grid.shape)
        heads[:, 0] = 0.0
        np.cumsum(steps, axis=1, out=heads[:, 1:])
        ties = np.empty(len(batch))
        for row, (channel, _) in enumerate(batch):
            if channel.anchor is None:
                ties[row] = _interp(math.log(3.0), grid[row], heads[row])
            else:
                local, factor = channel.anchor
                ties[row] = _interp(math.log(local), grid[row], heads[row]) - factor * level_voltage(local)
        heads -= ties[:, None]

        # the stacks' effective levels, ln e = ln i + ln share(one segment's current at i)
        effective = grid
        stacks = [row for row, (channel, _) in enumerate(batch) if channel.share is not None]
        if stacks:
            effective = grid.copy()
            shares = [batch[row][0].share for row in stacks]
            currents = grid[stacks] + np.array([[math.log(batch[row][0].one_segment)] for row in stacks])
            effective[stacks] += np.log(ShareCurve.evaluate(shares, currents))

        ends = np.stack((effective[:, 0], effective[:, -1], heads[:, 0], heads[:, -1]), axis=1).tolist()
        for row, (channel, (low, high)) in enumerate(batch):
            whole = low == 0 and high == len(cls.GRID)
            if whole and channel.share is not None and np.any(np.diff(effective[row]) <= 0):
                raise LoopError("a stack's current share falls faster than its level rises, so its effective level "
                                "does not rise with the current")
            channel.grid, channel.heads, channel.effective = grid[row], heads[row], effective[row]
            channel.whole, channel.bounds = whole, tuple(ends[row])

    def _log_share(self, x):
        """ln of the stack's share at grid point x."""
        share, current = self.share, x + math.log(self.one_segment)
        low, high = share.log_ends()
        if current <= share.currents[0]:
            return low
        if current >= share.currents[-1]:
            return high
        return float(np.log(share.spline(np.array([current])))[0])

    def _build(self, low, high):
        """heads and effective levels on the grid points low to high."""
        self._fill([(self, (low, high))])

    def _widen(self):
        """The whole grid, once a lookup has left the window."""
        if not self.whole:
            self._build(0, len(self.GRID))

    def quick_head(self, level):
        """head() without its range check: NaN past the window."""
        if isinstance(level, np.ndarray):
            return _interp(np.log(level), self.effective, self.heads, _NAN, _NAN)
        return float(_interp(math.log(level), self.effective, self.heads, _NAN, _NAN))

    def quick_level(self, head):
        """level() without its range check: NaN past the window."""
        if isinstance(head, np.ndarray):
            return np.exp(_interp(head, self.heads, self.effective, _NAN, _NAN))
        return math.exp(_interp(head, self.heads, self.effective, _NAN, _NAN))

    def plain(self, level):
        """The level of one segment's rows under an effective level."""
        if self.share is None:
            return level
        x = math.log(level)
        if not self.bounds[0] <= x <= self.bounds[1]:
            self._widen()
        return math.exp(float(_interp(x, self.effective, self.grid)))

    def inside(self, level):
        """True where one segment's current at the effective level lies inside the stack current table."""
        if self.share is None:
            return True
        return self.share.covers(math.log(self.plain(level) * self.one_segment))

    def head(self, level):
        low, high = self.span
        if isinstance(level, np.ndarray):
            x = np.log(level)
            if not (x.min() >= low and x.max() <= high):
                outside = ~((x >= low) & (x <= high))
                raise LoopError(f"level {float(level[outside].flat[0]):.4g} is outside the channel's grid")
            if not (x.min() >= self.bounds[0] and x.max() <= self.bounds[1]):
                self._widen()
            return _interp(x, self.effective, self.heads)
        x = math.log(level)
        if not low <= x <= high:
            raise LoopError(f"level {level:.4g} is outside the channel's grid")
        if not self.bounds[0] <= x <= self.bounds[1]:
            self._widen()
        return float(_interp(x, self.effective, self.heads))

    def level(self, head):
        if isinstance(head, np.ndarray):
            if not (head.min() >= self.bounds[2] and head.max() <= self.bounds[3]):
                self._widen()
            low, high = self.bounds[2:]
            if not (head.min() >= low and head.max() <= high):
                outside = ~((head >= low) & (head <= high))
                raise LoopError(f"(VP - VS)/phit = {float(head[outside].flat[0]):.4g} is outside the channel's grid")
            return np.exp(_interp(head, self.heads, self.effective))
        if not self.bounds[2] <= head <= self.bounds[3]:
            self._widen()
        low, high = self.bounds[2:]
        if not low <= head <= high:
            raise LoopError(f"(VP - VS)/phit = {head:.4g} is outside the channel's grid")
        return math.exp(float(_interp(head, self.heads, self.effective)))


class _Loop:
    def __init__(self, cell, table, phit, offsets, reads=None, channels=None):
        """reads maps roles to rows read at their levels; the other roles take the table's own rows.
        channels maps roles to their _Channel."""
        self.cell = cell
        self.phit = phit
        self.mirrors = MIRRORS[cell.topology]
        self.nmos = NMOS[cell.topology]
        reads = reads or {}
        self.thresholds = bool(reads)
        diode = cell.devices["MP1"]
        reference = reads.get("MP1") or self._row(table, diode)
        self.parts = {}
        for role, device in cell.devices.items():
            if role.startswith("MP"):
                row = reference
            else:
                row = reads.get(role) or self._row(table.for_role(role), device)
            ratio = aspect(device)
            self.parts[role] = _Device(acm.specific_current(row.sheet, ratio, 1.0), ratio, row.n, row.vt0,
                                       offsets.get(role, 0.0), row.phit_factor, (channels or {}).get(role))
        self.channelled = all(self.parts[role].channel is not None for role in self.nmos)
        diode = self.parts["MP1"]
        self.mirror_terms = [(role, self.parts[role].aspect / diode.aspect,
                              (diode.offset - self.parts[role].offset) / (diode.n * phit)) for role in self.mirrors[1:]]

    @staticmethod
    def _row(table, device):
        segment = device.segment
        try:
            row = table.segment(segment.name)
        except ParameterError:
            # A width that nutbias size chose between two rows of the table is read in 1/W between them.
            # The sizer refuses a width where that reading and one linear in W differ by more than
            # params.WIDTH_TOLERANCE at its own place; every other place takes the 1/W reading.
            try:
                row = table.at_width(segment.model, segment.w, segment.l, tolerance=math.inf)
            except ParameterError as error:
                raise LoopError(f"{device.name}: segment {segment.name}: {error}") from None
            if not row.between:
                return row
            low, high = (table.segment(name) for name in row.between)
            if high.w > WIDTH_SPAN * low.w * (1 + 1e-9):
                raise LoopError(f"{device.name}: segment {segment.name} of W = {segment.w:g} um lies between rows "
                                f"{low.segment} and {high.segment} of {table.path}, more than {WIDTH_SPAN:g} times "
                                "apart in width")
            return row
        if row.model != segment.model or abs(row.w - segment.w) > 1e-6 or abs(row.l - segment.l) > 1e-6:
            raise LoopError(f"{device.name}: segment {segment.name} is {segment.model} {segment.w:g}/{segment.l:g} "
                            f"in the design but {row.model} {row.w:g}/{row.l:g} in {table.path}")
        return row

    def currents(self, core):
        diode = self.parts["MP1"]
        currents = {"MP1": core}
        shifted = []
        for role, ratio, shift in self.mirror_terms:
            if shift == 0.0:
                currents[role] = ratio * core
            else:
                shifted.append((role, ratio, shift))

        # every shifted mirror moves off the diode's own level, read once
        if shifted:
            head = _voltage(core / diode.specific)
            if isinstance(head, np.ndarray):
                levels = _inversion(head + np.array([[shift] for _, _, shift in shifted]))
            else:
                levels = [_inversion(head + shift) for _, _, shift in shifted]
            for (role, ratio, _), level in zip(shifted, levels):
                currents[role] = ratio * diode.specific * level
        currents["MN3"] = core
        currents["MN4"] = currents["MP2"]
        currents["MN2"] = currents["MP3"]
        currents["MN1"] = currents["MN3"] + currents["MN2"]
        if self.cell.topology == "symmetric":
            currents["MN8"] = currents["MP4"]
            currents["MN7"] = currents["MN4"] + currents["MN8"]
        return currents

    def scm(self, currents, triode, saturated, quick=False):
        """(7) to (9), with MN1's reverse level moved off i_f2 by the two devices' offsets. quick, with every
        nfet on a channel, reads the channels without their range checks."""
        one, two = self.parts[triode], self.parts[saturated]
        forward_2 = currents[saturated] / two.specific
        if self.thresholds:
            return self._scm_apart(currents[triode], one, two, forward_2, quick)
        # Both devices follow their sources as (4) with the triode device's factor on phit,
        # VP - VS = factor phit F(i). The fitted factors of the segments differ by a few percent, about
        # the spread of the fits, and such a difference alone would move VY of SCM2 by millivolts, so
        # one factor per SCM is taken, as nutbias.topology sizes it.
        factor = one.factor
        shift = (two.offset / two.n - one.offset / one.n) / (factor * self.phit)
        reverse_1 = forward_2 if shift == 0.0 else _inversion(_voltage(forward_2) + shift)
        forward_1 = reverse_1 + currents[triode] / one.specific
        voltage = self.phit * scm.voltage_from_levels(forward_1, reverse_1, factor)
        return voltage, forward_1, reverse_1, forward_2

    def _scm_apart(self, current_1, one, two, forward_2, quick=False):
        """(7) to (9) with each device at its own pinch-off voltage. At the shared gate VP1 - VP2 follows
        the segments' VT0 and n (and the offsets), and each device follows its source with its own
        factor on phit. VP1 - VP2 depends on VP2 = VX + f2 phit F(i_f2) only through n2/n1 - 1, a few
        parts in a thousand, so three passes settle it. quick reads the channels without their range
        checks; MN1's head at its reverse level is then the head that the level was read from."""
        phit = self.phit
        head, level = (_Device.quick_head, _Device.quick_level) if quick else (_Device.head, _Device.level)
        head_2 = phit * head(two, forward_2)
        base = (two.vt0 + two.offset - one.vt0 - one.offset) / one.n
        step = current_1 / one.specific
        voltage = 0.0
        for _ in range(3):
            inner = (head_2 + (base + (voltage + head_2) * (two.n / one.n - 1.0))) / phit
            reverse_1 = level(one, inner)
            forward_1 = reverse_1 + step
            if one.channel is None:
                voltage = phit * scm.voltage_from_levels(forward_1, reverse_1, one.factor)
            else:
                voltage = phit * (head(one, forward_1) - inner)
        return voltage, forward_1, reverse_1, forward_2

    def pair(self, currents, quick=False):
        """VX - VY that MN3 and MN4 ask for at their currents."""
        three, four = self.parts["MN3"], self.parts["MN4"]
        head = _Device.quick_head if quick else _Device.head
        level_3 = currents["MN3"] / three.specific
        level_4 = currents["MN4"] / four.specific
        offset = four.offset / four.n - three.offset / three.n
        drop = head(four, level_4) - head(three, level_3)
        return self.phit * drop + offset, level_3, level_4

    def sides(self, core, quick=False):
        currents = self.currents(core)
        vx = self.scm(currents, "MN1", "MN2", quick)[0]
        vy = self.scm(currents, "MN7", "MN8", quick)[0] if self.cell.topology == "symmetric" else 0.0
        return vx, vy, self.pair(currents, quick)[0]

    def residual(self, core, quick=False):
        vx, vy, asked = self.sides(core, quick)
        return vx - vy - asked

    def quick(self, core):
        """residual() for the root search. With every nfet read at its level it runs without the range
        checks, where a lookup past a channel's window gives NaN, and then residual() runs again to raise
        what it raises."""
        if not self.channelled:
            return self.residual(core)
        values = self.residual(core, quick=True)
        finite = np.isfinite(values).all() if isinstance(values, np.ndarray) else math.isfinite(values)
        return values if finite else self.residual(core)

    def top(self):
        """The highest core current searched, where the fullest device reaches HIGHEST_LEVEL."""
        low = BRACKET[0]
        currents = self.currents(low)
        fullest = max(currents[role] / self.parts[role].specific for role in self.mirrors + self.nmos)
        return min(BRACKET[1], HIGHEST_LEVEL * low / fullest)


def single_root(function, low, high, points=GRID_POINTS, vector=False):
    """The one sign change of function on a log grid from low to high, refined with brentq. With vector,
    function takes the whole grid at once."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.asarray(function(grid), dtype=float) if vector else np.array([function(x) for x in grid])
    if not np.all(np.isfinite(values)):
        raise LoopError("loop equation is not finite inside the bracket")
    roots = [(k, k) for k in np.flatnonzero(values == 0)]
    roots += [(k, k + 1) for k in np.flatnonzero(values[:-1] * values[1:] < 0)]
    if len(roots) != 1:
        raise LoopError(f"loop equation has {len(roots)} roots between {low:g} and {high:g} A, not one")
    left, right = roots[0]
    if left == right:
        return float(grid[left])

    # brentq asks for both ends first, which the grid already holds
    ends = {float(grid[left]): float(values[left]), float(grid[right]): float(values[right])}

    def known(x):
        value = ends.get(x)
        return function(x) if value is None else value

    return brentq(known, float(grid[left]), float(grid[right]), xtol=1e-18, rtol=1e-12)


def solve(design, table, temp_c=27.0, offsets=None):
    """The running point of design with the parameters of table (a nutbias.params.Table) at temp_c.

    Only phit follows temp_c. n, VT0 and I_SH are those of the table, which nutbias.params.read takes
    at one corner and temperature, and the SCM devices take theirs from table.for_role. offsets maps
    device names to threshold shifts in V, each a rise of |VT| (so a positive shift weakens an nfet
    and a pfet alike).
    """
    cell = identify(design)
    phit = acm.thermal_voltage(temp_c)
    shifts = {}
    for name, value in (offsets or {}).items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LoopError(f"offset of {name} must be a finite number of volts, not {value!r}")
        shifts[cell.role(name)] = float(value)
    loop = _Loop(cell, table, phit, shifts)
    core = _root(design, cell, loop)
    if table.levels is None:
        return _solution(cell, loop, temp_c, core, shifts)

    globals_ = _global_rows(cell, table)
    levels = _design_levels(design, cell, loop, core, globals_)
    history, halved = [], False
    for _ in range(LEVEL_PASSES):
        reads = _read(design, table, globals_, levels)
        loop = _Loop(cell, table, phit, shifts, reads, _channels(cell, table, globals_, reads))
        core = _root(design, cell, loop, core)
        moved = _design_levels(design, cell, loop, core, globals_)
        change = max(abs(math.log(moved[role] / levels[role])) for role in levels)
        # A stack's current share can turn full steps into a cycle; once a pass fails to halve the move,
        # the rest take half steps in ln(level)
        halved = halved or (bool(history) and change > 0.5 * history[-1])
        history.append(change)
        if change <= LEVEL_SETTLE:
            # The passes searched near the last root, so the settled loop is searched again over three
            # decades either side. The zero-current end of the whole bracket is not: with every row held at
            # its running level, the weak-inversion limits there say nothing about the cell.
            low, high = max(BRACKET[0], core / SETTLED_SPAN), min(loop.top(), core * SETTLED_SPAN)
            try:
                again = single_root(loop.quick, low, high, vector=True)
            except acm.ACMError as error:
                raise LoopError(f"{design.path}: {error}") from error
            if abs(math.log(again / core)) > LEVEL_SETTLE:
                raise LoopError(f"{design.path}: the settled loop has its running point at {again:.4g} A, away "
                                f"from the last pass's {core:.4g} A")
            return _solution(cell, loop, temp_c, core, shifts, levels)
        levels = {role: math.sqrt(levels[role] * moved[role]) for role in levels} if halved else moved
    trail = ", ".join(f"{value:.2g}" for value in history[-4:])
    raise LoopError(f"{design.path}: the device levels did not settle within {LEVEL_PASSES} passes "
                    f"(largest relative move of the last passes {trail}, against {LEVEL_SETTLE:g})")


def _root(design, cell, loop, near=None):
    """The one running point, searched over the whole bracket, or first near a previous one."""
    if near is not None:
        try:
            return single_root(loop.quick, near / NEAR_SPAN, near * NEAR_SPAN, NEAR_POINTS, vector=True)
        except (LoopError, acm.ACMError):
            pass
        try:
            return single_root(loop.quick, max(BRACKET[0], near / SETTLED_SPAN), min(loop.top(), near * SETTLED_SPAN),
                               vector=True)
        except (LoopError, acm.ACMError) as error:
            raise LoopError(f"{design.path}: with every device read at its level, {error}") from error
    try:
        low, high = BRACKET[0], loop.top()
        if not high > 10 * low:
            raise LoopError(f"{design.path}: a device reaches level {HIGHEST_LEVEL:g} below {10 * low:g} A")
        start = loop.sides(low)
        if start[0] - start[1] >= start[2]:
            raise LoopError(_no_start(design, cell, loop, low, start))
        return single_root(loop.quick, low, high, vector=True)
    except acm.ACMError as error:
        raise LoopError(f"{design.path}: {error}") from error


def _design_levels(design, cell, loop, core, globals_):
    try:
        return _levels(cell, loop, core, globals_)
    except LoopError as error:
        raise LoopError(f"{design.path}: {error}") from None


def _method(role):
    return LEVEL_METHODS[role[:2]]


def _global_rows(cell, table):
    """The main table's row of each device, whose specific current makes a level nominal."""
    if table.scm is None or table.method != "gate" or table.scm.method != "source":
        raise LoopError(f"{table.path}: reading devices at their levels needs both the gate and the source rows "
                        "of the main table")
    return {role: _Loop._row(table if _method(role) == "gate" else table.scm, device)
            for role, device in cell.devices.items()}


def _levels(cell, loop, core, globals_):
    """Nominal level each device is read at: a level over the specific current of the device's
    main-table row. The mirrors sit at VS = 0 and take MP1's level. Each nfet of the core shares its gate
    with a partner whose source sits elsewhere (MN1 and MN2, MN7 and MN8, MN3 and MN4), so the channel
    under that gate spans the levels between the two sources, and each is read at the geometric middle of
    that span, where the row's window covers both ends."""
    parts, phit = loop.parts, loop.phit
    currents = loop.currents(core)
    found = {}

    def nominal(role, local, *running):
        """local as a nominal level; a stack's running levels (the ends that carry its current) must lie
        inside the stack current table, whose end shares are held only for the tails of the grid."""
        channel = parts[role].channel
        if channel is not None:
            for level in running:
                if not channel.inside(level):
                    raise LoopError(f"{cell.devices[role].name}: its level {level:.4g} lies outside the stack "
                                    "current table")
            local = channel.plain(local)
        return local * parts[role].specific / acm.specific_current(globals_[role].sheet, parts[role].aspect, 1.0)

    def moved(role, level, rise):
        """The level of role's channel with its source voltage risen by rise."""
        return parts[role].level(parts[role].head(level) - rise / phit)

    found["MP1"] = nominal("MP1", core / parts["MP1"].specific)
    vx, forward_1, reverse_1, forward_2 = loop.scm(currents, "MN1", "MN2")
    found["MN1"] = nominal("MN1", math.sqrt(forward_1 * reverse_1), forward_1, reverse_1)
    found["MN2"] = nominal("MN2", math.sqrt(forward_2 * moved("MN2", forward_2, -vx)), forward_2)
    vy = 0.0
    if cell.topology == "symmetric":
        vy, forward_7, reverse_7, forward_8 = loop.scm(currents, "MN7", "MN8")
        found["MN7"] = nominal("MN7", math.sqrt(forward_7 * reverse_7), forward_7, reverse_7)
        found["MN8"] = nominal("MN8", math.sqrt(forward_8 * moved("MN8", forward_8, -vy)), forward_8)
    level_3 = currents["MN3"] / parts["MN3"].specific
    level_4 = currents["MN4"] / parts["MN4"].specific
    found["MN3"] = nominal("MN3", math.sqrt(level_3 * moved("MN3", level_3, vy - vx)), level_3)
    found["MN4"] = nominal("MN4", math.sqrt(level_4 * moved("MN4", level_4, vx - vy)), level_4)
    return found


def _channels(cell, table, globals_, reads):
    """A _Channel for each nfet of the core from its segment's source rows, and for a stack its current
    share, where the level table has a stack current table."""
    found = {}
    shares = table.levels.shares
    for role, row in reads.items():
        if _method(role) == "source":
            device = cell.devices[role]
            share = None
            try:
                ladder = _ladder(table, "source", globals_[role])
                if shares is not None:
                    share = _share(table, globals_[role], device.series)
            except ParameterError as error:
                raise LoopError(f"{device.name}: {error}") from None
            one = row.sheet * device.segment.w / device.segment.l
            ratio = row.sheet / globals_[role].sheet
            found[role] = (ladder, ratio, share, one, (row.level / ratio, row.phit_factor))
    return dict(zip(found, _Channel.many(list(found.values()))))


# A segment between two width rows of the table. Each side is read at the same inversion level, which
# is the same state of the channel, and I_SH, n, VT0, the factor on phit and the stack current share are
# taken linear in 1/W between the two, as nutbias.params.Table.at_width takes the main rows.

def _sides(table, method, row):
    main = table if method == "gate" else table.scm
    low, high = (main.segment(name) for name in row.between)
    return low, high, (1 / row.w - 1 / high.w) / (1 / low.w - 1 / high.w)


def _level_row(table, method, row, level):
    """The row of segment row (of the main table) read at level by method."""
    if not row.between:
        return table.levels.at(method, row.segment, level)
    low, high, weight = _sides(table, method, row)
    below, above = (table.levels.at(method, side.segment, level) for side in (low, high))
    between = lambda a, b: b + weight * (a - b)  # noqa: E731
    return Parameters(row.segment, row.model, row.w, row.l, between(below.n, above.n),
                      between(below.vt0, above.vt0), between(below.sheet, above.sheet), method,
                      between(below.phit_factor, above.phit_factor), float(level), row.between)


def _ladder(table, method, row):
    """The rows of segment row at the levels of the level table, rising."""
    return _built(table.levels, ("ladder", method, row), lambda: _new_ladder(table, method, row))


def _new_ladder(table, method, row):
    if not row.between:
        return table.levels.ladder(method, row.segment)
    found = []
    for rung in table.levels.ladder(method, row.between[0]):
        try:
            found.append(_level_row(table, method, row, rung.level))
        except ParameterError:
            continue
    if len(found) < 2:
        raise ParameterError(f"{row.segment}: the level rows of {' and '.join(row.between)} share fewer than two "
                             "levels")
    return tuple(found)


def _share(table, row, series):
    """The ShareCurve of a stack of series segments of row, None for one segment."""
    return _built(table.levels, ("share", row, series), lambda: _new_share(table, row, series))


def _new_share(table, row, series):
    shares = table.levels.shares
    if not row.between:
        return shares.function(row.segment, series)
    low, high, weight = _sides(table, "source", row)
    curves = [shares.function(side.segment, series) for side in (low, high)]
    if curves[0] is None:
        return None

    # one segment's current at one level on each side, against this width's
    shift = [math.log(side.sheet * side.w / (row.sheet * row.w)) for side in (low, high)]
    currents = [x - shift[0] for x in curves[0].currents]
    values = [high_share + weight * (low_share - high_share) for low_share, high_share in
              zip(curves[0].shares, curves[1](np.array(currents) + shift[1]))]
    return ShareCurve(currents, [float(value) for value in values])


def _read(design, table, globals_, levels):
    reads = {}
    for role, level in levels.items():
        try:
            reads[role] = _level_row(table, _method(role), globals_[role], level)
        except ParameterError as error:
            raise LoopError(f"{design.path}: {role}: {error}") from None
    return reads


def _no_start(design, cell, loop, low, sides):
    vx, vy, asked = sides
    currents = loop.currents(low)
    _, forward_1, reverse_1, _ = loop.scm(currents, "MN1", "MN2")
    text = (f"{design.path}: at {low:g} A SCM1 already gives VX - VY = {(vx - vy) * 1e3:.4g} mV, at or above the "
            f"{asked * 1e3:.4g} mV that MN3 and MN4 ask for, so the loop has no running point. In weak inversion "
            f"SCM1 gives phit ln(alpha1) with alpha1 = {forward_1 / reverse_1:.4g}, ")
    if cell.topology == "symmetric":
        _, forward_7, reverse_7, _ = loop.scm(currents, "MN7", "MN8")
        return text + f"which must stay below SCM2's alpha2 = {forward_7 / reverse_7:.4g}"
    three, four = loop.parts["MN3"], loop.parts["MN4"]
    ratio = (three.specific / four.specific) * (currents["MN4"] / currents["MN3"])
    return text + f"which must stay below K = {ratio:.4g}"


def _solution(cell, loop, temp_c, core, shifts, levels=None):
    phit, parts = loop.phit, loop.parts
    currents = loop.currents(core)
    vx, forward_1, reverse_1, forward_2 = loop.scm(currents, "MN1", "MN2")
    _, level_3, level_4 = loop.pair(currents)
    forward = {"MN1": forward_1, "MN2": forward_2, "MN3": level_3, "MN4": level_4}
    reverse = {"MN1": reverse_1, "MN2": 0.0, "MN3": 0.0, "MN4": 0.0}

    def gate(role, source, level):
        part = parts[role]
        return part.vt0 + part.offset + part.n * (source + phit * part.head(level))

    vy = 0.0
    voltages = {"x": vx, "g1": gate("MN1", 0.0, forward_1)}
    if cell.topology == "symmetric":
        vy, forward_7, reverse_7, forward_8 = loop.scm(currents, "MN7", "MN8")
        forward.update(MN7=forward_7, MN8=forward_8)
        reverse.update(MN7=reverse_7, MN8=0.0)
        voltages.update(y=vy, g2=gate("MN7", 0.0, forward_7))
    voltages["vbn"] = gate("MN4", vy, level_4)

    diode = parts["MP1"]
    for role in loop.mirrors:
        forward[role] = currents[role] / parts[role].specific
        reverse[role] = 0.0
    vsg = diode.vt0 + diode.offset + diode.n * phit * level_voltage(forward["MP1"])
    specific = {role: part.specific for role, part in parts.items()}
    factors = {role: part.factor for role, part in parts.items()}
    slopes = {role: part.n for role, part in parts.items()}
    return Solution(cell.topology, temp_c, phit, core, currents["MPO"], currents, forward, reverse, specific,
                    vx, vy, vsg, voltages, cell, dict(shifts), dict(levels or {}), factors, slopes)
