"""Budget of one sizing: output and supply current, mismatch, VDDmin, node charge times and area.

Usage: python -m nutbias.budget DESIGN TABLE
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass

from nutbias import loop, mismatch, params
from nutbias.acm import LEVEL_RANGE, drain_current, inversion_level, pinch_off_voltage, specific_current
from nutbias.design import DesignError, load
from nutbias.loop import NFET, PFET, LoopError
from nutbias.params import ParameterError

NATIVE = "sky130_fd_pr__nfet_05v0_nvt"

# Start-up share of the supply budget, unless [target] gives startup_current
STARTUP_CURRENT = 5e-9

STARTUP_LIMIT = 1e-3
NODE_SHARE = 0.4
COLD = -40.0
ROOM = 27.0

# Gate oxide: eps_ox / toxe, with toxe of every bin of each model in
# libs.tech/combined/continuous/models_fet.spice of the kit
EPSILON_OX = 3.45e-11
TOXE = {NFET: 1.16e-8, PFET: 1.175e-8, NATIVE: 1.16e-8}

# The present layout's bounding box, 39,402.2 um2 (Layout of the symmetric reference), over the
# 3,988 um2 of gate in design/sbcs_symmetric.toml, start-up devices included
LAYOUT_AREA = 39402.2
LAYOUT_FACTOR = 9.8802

# The node each charge time is taken on, and the device whose current charges it
CHARGERS = {"vbp": "MN3", "vbn": "MP2", "g1": "MP3", "g2": "MP4", "x": "MN1", "y": "MN7"}

# The start-up pull-down on vbp is taken with its gate at the lowest supply of the specification
LOWEST_SUPPLY = 2.2


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Stack:
    name: str
    terms: tuple             # (label, V) from vdd down to vss

    @property
    def voltage(self):
        return sum(value for _, value in self.terms)


@dataclass(frozen=True)
class Charge:
    node: str
    capacitance: float       # F
    swing: float             # V
    current: float           # A
    time: float              # s


@dataclass(frozen=True)
class Budget:
    name: str
    topology: str
    core: float
    output: float
    branches: dict
    startup: float
    startup_given: bool
    supply: float
    mismatch: dict           # temp_c -> nutbias.mismatch.Mismatch
    vdd_min: dict            # temp_c -> (volts, stacks)
    charges: dict            # node -> Charge, at COLD
    gate_area: float         # um2
    area: float              # um2


def saturation_voltage(level, phit):
    """The ACM drain saturation voltage, phit (sqrt(1 + i_f) + 3), so 4 phit in weak inversion."""
    return phit * (math.sqrt(1.0 + level) + 3.0)


def vdd_min(solution):
    """The (12.b)-style supply estimate: the highest of the stacks from vdd to vss.

    The output branch is left out, because its load sets its own headroom.
    """
    phit, forward, volts = solution.phit, solution.forward, solution.voltages
    saturation = {role: saturation_voltage(forward[role], phit) for role in forward}
    stacks = [
        Stack("MP1, MN3", (("VSG of MP1", solution.vsg), ("VDSsat of MN3", saturation["MN3"]),
                           ("VX", solution.vx))),
        Stack("MP3, MN2, MN1", (("VSDsat of MP3", saturation["MP3"]), ("VG of MN1 and MN2 (g1)", volts["g1"]))),
        Stack("MP2, MN4", (("VSDsat of MP2", saturation["MP2"]), ("VG of MN4 (vbn)", volts["vbn"]))),
    ]
    if solution.topology == "symmetric":
        stacks.append(Stack("MP4, MN8, MN7", (("VSDsat of MP4", saturation["MP4"]),
                                              ("VG of MN7 and MN8 (g2)", volts["g2"]))))
    stacks.sort(key=lambda stack: stack.voltage, reverse=True)
    return stacks[0].voltage, tuple(stacks)


def gate_capacitance(device):
    """Cox W L of a whole device, in F."""
    model = device.segment.model
    if model not in TOXE:
        raise BudgetError(f"{device.name}: no oxide thickness for {model}")
    area = device.segment.w * device.units * device.segment.l * device.series * 1e-12
    return EPSILON_OX / TOXE[model] * area


def charge_times(design, solution, table=None):
    """C dV / I of each internal node, at its running voltage and the running current of its charger.

    C counts the gate capacitance Cox W L of every gate on the node and nothing else (no junction,
    overlap or wiring capacitance), so x and y, which carry no gate, come out at zero. vbp is
    discharged by MN3 and by the start-up pull-down (startup_pull), which does the work while the
    core is still off. With one parameter table the slowest case we can compute is phit at -40 C,
    not the sf and fs corners of the budget.
    """
    swings = dict(solution.voltages, vbp=solution.vsg)
    pull = startup_pull(design, table, solution.phit) if table is not None else 0.0
    charges = {}
    for label, role in CHARGERS.items():
        if label not in solution.cell.nets:
            continue
        net = solution.cell.nets[label]
        if net == "vss":
            continue
        capacitance = sum(gate_capacitance(device) for device in design.devices if device.gate == net)
        current = solution.currents[role] + (pull if label == "vbp" else 0.0)
        swing = swings[label]
        charges[label] = Charge(label, capacitance, swing, current, capacitance * swing / current)
    return charges


def startup_pull(design, table, phit):
    """Current of the start-up devices that pull vbp down (an nfet from vbp to vss with its gate on
    su), each saturated with its gate at LOWEST_SUPPLY, from (1) to (4) and its segment's row of the
    table. Zero when the design has none. The latch that lifts su first is not modelled here, and the
    startup testbench measures the whole event.
    """
    total = 0.0
    for device in design.devices:
        if device.gate != "su" or "vbp" not in (device.drain, device.source):
            continue
        if device.segment.model != NFET or "vss" not in (device.drain, device.source):
            raise BudgetError(f"{device.name}: a start-up device on vbp is expected to be an nfet to vss")
        row = table.geometry(device.segment.model, device.segment.w, device.segment.l)
        vp = pinch_off_voltage(LOWEST_SUPPLY, row.vt0, row.n)
        specific = specific_current(row.sheet, device.segment.w * device.units,
                                    device.segment.l * device.series)
        total += drain_current(specific, inversion_level(vp / phit), LEVEL_RANGE[0])
    return total


def check_charge_times(charges, limit=NODE_SHARE * STARTUP_LIMIT):
    """Rejects a sizing whose slowest node takes longer than limit; returns that node."""
    if not charges:
        raise BudgetError("no node charge times to check")
    worst = max(charges.values(), key=lambda charge: charge.time)
    if worst.time > limit:
        raise BudgetError(f"node {worst.node} takes C dV / I = {worst.time * 1e6:.1f} us to charge, over the "
                          f"limit of {limit * 1e6:.0f} us ({NODE_SHARE:.0%} of the {STARTUP_LIMIT * 1e3:g} ms "
                          "start-up limit)")
    return worst


def startup_current(design):
    target = design.data.get("target", {})
    if "startup_current" not in target:
        return STARTUP_CURRENT, False
    value = target["startup_current"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (value >= 0 and math.isfinite(value)):
        raise BudgetError(f"{design.path}: [target] startup_current must be a current in A, not {value!r}")
    return float(value), True


def gate_area(design):
    return sum(device.segment.w * device.units * device.segment.l * device.series for device in design.devices)


def budget(design, table, check=True):
    """The budget of one sizing. Unless check is false, raises BudgetError when a node charges too slowly.

    Every figure comes from nutbias.loop with the one table given, so a temperature moves only phit.
    """
    room = loop.solve(design, table, ROOM)
    cold = loop.solve(design, table, COLD)
    charges = charge_times(design, cold, table)
    if check:
        check_charge_times(charges)

    branches = {role: room.currents[role] for role in loop.MIRRORS[room.topology]}
    startup, given = startup_current(design)
    area = gate_area(design)
    return Budget(
        name=design.name,
        topology=room.topology,
        core=room.core,
        output=room.output,
        branches=branches,
        startup=startup,
        startup_given=given,
        supply=sum(branches.values()) + startup,
        mismatch={temp: mismatch.analyse(design, table, temp) for temp in (COLD, ROOM)},
        vdd_min={ROOM: vdd_min(room), COLD: vdd_min(cold)},
        charges=charges,
        gate_area=area,
        area=area * LAYOUT_FACTOR,
    )


def report(result):
    lines = [f"budget of {result.name} ({result.topology}), one parameter table, only phit follows temperature",
             f"output current at {ROOM:g} C: {result.output * 1e9:.3f} nA (core {result.core * 1e9:.3f} nA)"]
    source = "[target] startup_current" if result.startup_given else "the default start-up allowance"
    branches = ", ".join(f"{role} {value * 1e9:.3f}" for role, value in result.branches.items())
    lines.append(f"supply current at {ROOM:g} C: {result.supply * 1e9:.3f} nA = branches {branches} nA "
                 f"+ {result.startup * 1e9:.3f} nA start-up ({source})")
    for temp in (COLD, ROOM):
        share = result.mismatch[temp]
        top = ", ".join(f"{term.device} {term.contribution:.4f}" for term in share.largest(3))
        lines.append(f"sigma/mean at {temp:g} C: {share.total:.4f} (largest: {top})")
    for temp in (COLD, ROOM):
        volts, stacks = result.vdd_min[temp]
        lines.append(f"VDDmin at {temp:g} C: {volts:.3f} V")
        for stack in stacks:
            terms = " + ".join(f"{label} {value:.3f}" for label, value in stack.terms)
            lines.append(f"  {stack.name}: {stack.voltage:.3f} V = {terms}")
    lines.append(f"node charge times at {COLD:g} C (gate capacitance only):")
    for charge in sorted(result.charges.values(), key=lambda charge: charge.time, reverse=True):
        lines.append(f"  {charge.node:4s} {charge.time * 1e6:8.1f} us  C {charge.capacitance * 1e15:8.1f} fF  "
                     f"dV {charge.swing:.3f} V  I {charge.current * 1e9:.3f} nA")
    lines.append(f"area: {result.gate_area:.0f} um2 of gate x {LAYOUT_FACTOR} = {result.area:.0f} um2")
    for temp in (COLD, ROOM):
        lines.append(mismatch.report(result.mismatch[temp]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m nutbias.budget DESIGN TABLE", file=sys.stderr)
        return 2
    # The whole budget is printed before the charge times are held, so a rejected sizing shows why.
    try:
        result = budget(load(argv[0]), params.read(argv[1]), check=False)
        sys.stdout.write(report(result))
        check_charge_times(result.charges)
    except (BudgetError, LoopError, ParameterError, DesignError, mismatch.MismatchError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
