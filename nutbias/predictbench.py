"""The command bench of the prediction check: the cells that `python -m nutbias.predict` built for
this run's place, in ngspice under signoff's corner header; with --spread, the cell that
`python -m nutbias.spread` built, at its places. It runs on the system python3, so it imports no
numpy."""

from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nutbias.bench import BenchError, cell_span, instances, printed, run_ngspice, set_net, signoff_inputs, terminals

CELLS = Path("build/predict/cells.txt")
OFFSET = 1e-3                    # V, in series with the source of MN3
SWEEP = (3.6, 0.6, -0.01)        # V, start, stop, step of the supply
SWEEP_FILE = "sweep.txt"
LOAD = 1.0                       # V on iout, as in tb/dc.spice
RUN_LIMIT = 900                  # s for one cell, against about 10 s
JOBS = 3
PORTS = ("vdd", "vss", "iout", "vbp", "vbn")

# The places of the check: corner and temperature
PLACES = {"tt27": ("tt", 27.0), "ss-40": ("ss", -40.0), "sf-40": ("sf", -40.0), "ff85": ("ff", 85.0)}

# The simulated cell of the spread over corners and its places
SPREAD_CELLS = Path("build/spread/cells.txt")
SPREAD_PLACES = {"sf-40": ("sf", -40.0), "fs-40": ("fs", -40.0)}

# reltol and abstol tight enough that two operating points 1 mV apart differ by far more than the
# solver's error
OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-9"


def read_cells(path=CELLS, places=PLACES):
    """[(name, kind, netlist, places)] of the cells list; kind is 'full' (op, offset and sweep) or 'op',
    and places the places at which the cell runs."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}; run python -m nutbias.predict build "
                         "or python -m nutbias.spread") from None
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4 or fields[1] not in ("full", "op") or not re.fullmatch(r"\w+", fields[0]):
            raise BenchError(f"{path}: line {number} is not 'NAME full|op NETLIST PLACE,...': {line!r}")
        chosen = tuple(fields[3].split(","))
        unknown = [place for place in chosen if place not in places]
        if unknown or len(set(chosen)) != len(chosen):
            raise BenchError(f"{path}: line {number}: places {fields[3]} are not distinct places of "
                             f"{', '.join(places)}")
        cells.append((fields[0], fields[1], fields[2], chosen))
    if not cells:
        raise BenchError(f"{path}: no cells")
    return cells


def place_of(corner, temp, places=PLACES):
    """The name of the place at corner and temp (C)."""
    for name, (place_corner, place_temp) in places.items():
        if corner == place_corner and abs(temp - place_temp) < 1e-9:
            return name
    raise BenchError(f"{corner}, {temp:g} C is not a place of this bench ({', '.join(places)})")


def header_place(text, source="the header"):
    """(corner, temperature) that a corner header sets: the corner of its one fet parameter file and its
    one .temp line."""
    temps = re.findall(r"(?mi)^\.temp\s+(\S+)\s*$", text)
    corners = set(re.findall(r"(?mi)^\.include\s+[\"']?\S*parameters_fet_(\w+)\.spice[\"']?\s*$", text))
    if len(temps) != 1 or len(corners) != 1:
        raise BenchError(f"{source}: .temp lines {temps or 'none'} and fet parameter files of the corners "
                         f"{sorted(corners) or 'none'}, where one of each is wanted")
    try:
        temp = float(temps[0])
    except ValueError:
        raise BenchError(f"{source}: .temp {temps[0]} does not parse") from None
    return corners.pop(), temp


def run_place(places=PLACES):
    """The place that signoff asked for, which the header must set too."""
    asked = {}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
        asked[name] = os.environ[name]
    try:
        temp = float(asked["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP={asked['SIGNOFF_TEMP']} does not parse") from None
    return place_of(asked["SIGNOFF_CORNER"], temp, places)


def subckt_name(netlist):
    """The one subcircuit with the cell's five ports."""
    names = [line.split()[1] for line in netlist.splitlines()
             if line.split()[:1] and line.split()[0].lower() == ".subckt"
             and sorted(line.split()[2:]) == sorted(PORTS)]
    if len(names) != 1:
        raise BenchError(f"expected one .subckt with ports {' '.join(PORTS)}, found {len(names)}")
    return names[0]


def with_offset(netlist, cell):
    """The netlist with a source voffset from node mn3_source (the source of every MN3 segment that
    sat on x) to x, at 0 V until the deck alters it."""
    lines = netlist.splitlines()
    moved = 0
    for index, fields in instances(lines, cell):
        if not fields[0].upper().startswith("XMN3_"):
            continue
        nets = terminals(fields)
        if nets[2] == "x":
            lines[index] = set_net(lines[index], 2, "mn3_source")
            moved += 1
        if "x" in (nets[0], nets[1], nets[3]):
            raise BenchError(f"{fields[0]} has a terminal other than its source on x")
    if not moved:
        raise BenchError(f"{cell}: no MN3 segment (XMN3_...) has its source on x")
    _, end = cell_span(lines, cell)
    lines[end:end] = ["voffset mn3_source x 0"]
    return "\n".join(lines) + "\n", moved


def deck(header, cell, ports, kind):
    order = " ".join(ports)
    lines = [f"{cell}: prediction check, output at a load of {LOAD:g} V",
             f".include {header}", OPTIONS, ".include cell.spice",
             f"xdut {order} {cell}", "vsupply vdd 0 3.3", "vground vss 0 0", f"vload iout 0 {LOAD:g}",
             "btemp temp_probe 0 v=temper",
             ".control", "set numdgt=15", "op",
             "let fig_iout = i(vload) * 1e9", "let fig_temp = v(temp_probe)", "print fig_iout fig_temp"]
    if kind == "full":
        start, stop, step = SWEEP
        lines += [f"alter @v.xdut.voffset[dc] = {OFFSET:g}", "op",
                  "let fig_iout_offset = i(vload) * 1e9", "print fig_iout_offset",
                  "alter @v.xdut.voffset[dc] = 0",
                  f"dc vsupply {start:g} {stop:g} {step:g}",
                  "set wr_singlescale", f"wrdata {SWEEP_FILE} i(vload)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(header, name, kind, netlist_path, folder):
    """The printed figures of one cell; the sweep stays in folder/sweep.txt."""
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        raise BenchError(f"{name}: {netlist_path}: {error.strerror or error}") from None
    cell = subckt_name(netlist)
    start, _ = cell_span(netlist.splitlines(), cell)
    ports = netlist.splitlines()[start].split()[2:]
    if kind == "full":
        netlist, _ = with_offset(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist)
    out = run_ngspice(deck(header, cell, ports, kind), folder, RUN_LIMIT)
    names = ["fig_iout", "fig_temp"] + (["fig_iout_offset"] if kind == "full" else [])
    return printed(out, names)


def bench(cells_path=CELLS, places=PLACES):
    header, netlist, folder = signoff_inputs()
    place = run_place(places)
    corner, temp = header_place(header.read_text(), header)
    if place_of(corner, temp, places) != place:
        raise BenchError(f"{header} sets {corner}, {temp:g} C, not the place {place}")
    # signoff fails a command bench that never opens its netlist, and the drawn cell runs at tt27 only
    subckt_name(netlist.read_text())
    cells = [(name, kind, netlist if path == "$SIGNOFF_NETLIST" else path)
             for name, kind, path, cell_places in read_cells(cells_path, places) if place in cell_places]
    if not cells:
        raise BenchError(f"{cells_path}: no cell runs at {place}")
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [(name, kind, pool.submit(simulate, header, name, kind, path, folder / name))
                   for name, kind, path in cells]
        results = [(name, kind, future.result()) for name, kind, future in futures]
    for name, kind, figures in results:
        print(f"{name}__iout = {figures['fig_iout']:.15g}")
        print(f"{name}__temp = {figures['fig_temp']:.15g}")
        if kind == "full":
            print(f"{name}__iout_offset = {figures['fig_iout_offset']:.15g}")
    print(f"offset_mv = {OFFSET * 1e3:g}")


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    if words not in ([], ["--spread"]):
        print(f"predict bench: error: arguments {' '.join(words)}, where only --spread is known", file=sys.stderr)
        return 1
    try:
        bench(*((SPREAD_CELLS, SPREAD_PLACES) if words else (CELLS, PLACES)))
    except (OSError, BenchError) as error:
        print(f"predict bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
