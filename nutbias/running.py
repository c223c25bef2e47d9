"""The running point of a design file at one corner and temperature, each device read at its own level:
`nutbias predict`."""

from __future__ import annotations

from pathlib import Path

from nutbias import design as designs, supply
from nutbias.loop import MIRRORS, NMOS

PARAMS = Path("data/g5v0d10v5.csv")
LEVEL_TABLE = Path("data/g5v0d10v5_levels.csv")
SHARE_TABLE = Path("data/g5v0d10v5_stack_current.csv")


def report(design_path, corner="tt", temp=27.0, vdd=3.3, table_path=PARAMS, levels=LEVEL_TABLE,
           drain=supply.DRAIN, stack=supply.STACK, shares=SHARE_TABLE):
    """Lines that give each core device's level and the row it was read at, the SCM voltages, and the
    output at vdd with the drain offsets; the symmetric cell adds line regulation and the slope at 2.2 V."""
    design = designs.load(design_path)
    table, drains, stacks = supply.place_tables(corner, temp, table_path, levels, shares, drain, stack)
    output, solution = supply.output_at(design, table, temp, drains, stacks, vdd)
    lines = [f"{design.name} at {corner}, {temp:g} C, {vdd:g} V, rows of {table.describe()}",
             f"{'device':8} {'role':5} {'current_nA':>10} {'level':>8} {'read_at':>8} {'n':>7} {'factor':>7} "
             f"{'offset_mV':>9}"]
    topology = solution.topology
    for role in MIRRORS[topology] + NMOS[topology]:
        device = solution.cell.devices[role]
        read_at = solution.levels.get(role, solution.levels.get("MP1") if role.startswith("MP") else None)
        lines.append(f"{device.name:8} {role:5} {solution.currents[role] * 1e9:10.4g} "
                     f"{solution.forward[role]:8.4g} {read_at:8.4g} {solution.slopes[role]:7.4f} "
                     f"{solution.factors[role]:7.4f} {1e3 * solution.offsets.get(device.name, 0.0):9.3f}")
    lines.append(f"VX = {solution.vx * 1e3:.2f} mV, VY = {solution.vy * 1e3:.2f} mV, VSG(MP1) = {solution.vsg:.4f} V")
    lines.append(f"output = {output * 1e9:.4g} nA at {vdd:g} V")
    if topology == "symmetric":
        line, slope = supply.supply_figures(
            lambda supply_voltage: supply.output_at(design, table, temp, drains, stacks, supply_voltage)[0])
        lines.append(f"line regulation = {line:.3g} %/V, slope at 2.2 V = {slope:.3g} %/V")
    return lines


def add_arguments(parser):
    parser.add_argument("design", help="design file, design/CELL.toml")
    parser.add_argument("--corner", default="tt", help="corner (default tt)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default 27)")
    parser.add_argument("--vdd", type=float, default=3.3, help="supply in V (default 3.3)")
    parser.add_argument("--params", default=str(PARAMS), help=f"parameter table (default {PARAMS})")
    parser.add_argument("--levels", default=str(LEVEL_TABLE), help=f"level table (default {LEVEL_TABLE})")
    parser.add_argument("--shares", default=str(SHARE_TABLE), help=f"stack current table (default {SHARE_TABLE})")
