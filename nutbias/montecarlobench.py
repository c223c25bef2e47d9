"""The command bench of the mismatch check: the symmetric cells that `python -m nutbias.montecarlo`
built, all in one ngspice deck under signoff's corner header, so that each sample reads the kit once.
It runs on the system python3, so it imports no numpy."""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from nutbias.bench import BenchError, cell_span, printed, run_ngspice, signoff_inputs
from nutbias.predictbench import LOAD, OPTIONS, PORTS, header_place, subckt_name

CELLS = Path("build/predict/sigma/cells.txt")
CORNER, TEMP = "tt", -40.0
SUPPLY = 3.3
RUN_LIMIT = 900                  # s for the deck, against about 5 s


def read_cells(path=CELLS):
    """[(name, netlist)] of the cells list."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}; run python -m nutbias.montecarlo check") from None
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not re.fullmatch(r"\w+", fields[0]):
            raise BenchError(f"{path}: line {number} is not 'NAME NETLIST': {line!r}")
        cells.append((fields[0], fields[1]))
    names = [name for name, _ in cells]
    if not cells or len(set(names)) != len(names):
        raise BenchError(f"{path}: no cells, or a cell named twice")
    return cells


def figure_names(names):
    return [f"{name}__iout" for name in names] + ["temp"]


def instance(name, ports):
    """The instance of cell name on the shared supply, with its own output and bias nets."""
    nets = {"vdd": "vdd", "vss": "vss"}
    return f"x{name} " + " ".join(nets.get(port, f"{name}_{port}") for port in ports) + f" {name}"


def deck(header, cells):
    """One deck of every cell [(name, netlist path, ports)], each with its own load at LOAD."""
    lines = [f"Mismatch check: {len(cells)} cells, outputs at a load of {LOAD:g} V", f".include {header}", OPTIONS]
    lines += [f".include {path}" for _, path, _ in cells]
    lines += [f"vsupply vdd 0 {SUPPLY:g}", "vground vss 0 0", "btemp temp_probe 0 v=temper"]
    for name, _, ports in cells:
        lines += [instance(name, ports), f"vload_{name} {name}_iout 0 {LOAD:g}"]
    lines += [".control", "set numdgt=15", "op"]
    lets = [(f"iout_{index}", f"i(vload_{name}) * 1e9") for index, (name, _, _) in enumerate(cells)]
    lets.append(("fig_temp", "v(temp_probe)"))
    lines += [f"let {name} = {value}" for name, value in lets]
    lines.append("print " + " ".join(name for name, _ in lets))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_place():
    """Fails unless signoff asked for tt and -40 C."""
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not corner or not temp:
        raise BenchError("SIGNOFF_CORNER or SIGNOFF_TEMP is not set; the bench runs under signoff")
    try:
        asked = float(temp)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP={temp} does not parse") from None
    if corner != CORNER or abs(asked - TEMP) > 1e-9:
        raise BenchError(f"the bench runs at {CORNER}, {TEMP:g} C only, not {corner}, {asked:g} C")


def bench(cells_path=CELLS):
    header, netlist, folder = signoff_inputs()
    check_place()
    corner, temp = header_place(header.read_text(), header)
    if corner != CORNER or abs(temp - TEMP) > 1e-9:
        raise BenchError(f"{header} sets {corner}, {temp:g} C, not {CORNER}, {TEMP:g} C")

    # signoff fails a command bench that never opens its netlist
    subckt_name(netlist.read_text())

    cells = []
    for name, path in read_cells(cells_path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"{name}: {path}: {error.strerror or error}") from None
        if subckt_name(text) != name:
            raise BenchError(f"{path}: the cell with ports {' '.join(PORTS)} is not {name}")
        start, _ = cell_span(text.splitlines(), name)
        cells.append((name, Path(path).resolve(), text.splitlines()[start].split()[2:]))

    out = run_ngspice(deck(header, cells), folder, RUN_LIMIT)
    values = printed(out, [f"iout_{index}" for index in range(len(cells))] + ["fig_temp"])
    for index, (name, _, _) in enumerate(cells):
        print(f"{name}__iout = {values[f'iout_{index}']:.15g}")
    print(f"temp = {values['fig_temp']:.15g}")


def main(argv=None):
    try:
        bench()
    except (OSError, BenchError) as error:
        print(f"mismatch bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
