"""What the design-time benches share: one ngspice run in its own folder, netlist reading, the
figures that a bench prints, runs through signoff sim, the pick of a worst row, and a table written
whole or not at all."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/nutbias.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
SIGNOFF = "signoff"
SIM_LIMIT = 7200      # s for one signoff sim call; signoff holds each run to 30 minutes itself
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "g": 4, "e": 4, "m": 4}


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


# Netlists

def cell_span(lines, cell):
    """Indices of the .subckt line of cell and of its .ends."""
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise BenchError(f"expected one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return start, end
    raise BenchError(f".subckt {cell} has no .ends")


def terminals(fields):
    """The nets of one instance line, in order."""
    kind = fields[0][0].lower()
    if kind == "x":
        plain = [field for field in fields[1:] if "=" not in field]
        return plain[:-1]
    if kind in NODE_COUNT:
        return fields[1:1 + NODE_COUNT[kind]]
    raise BenchError(f"can't read the nets of {fields[0]}")


def instances(lines, cell):
    """(index, fields) of every instance line of cell."""
    start, end = cell_span(lines, cell)
    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise BenchError(f"continuation line in {cell}: {lines[index]!r}")
        if fields[0].startswith("."):
            raise BenchError(f"unexpected directive in {cell}: {lines[index]!r}")
        found.append((index, fields))
    return found


def set_net(line, position, net):
    """The line with its position-th net (from 0) replaced."""
    fields = line.split()
    seen = -1
    for index in range(1, len(fields)):
        if "=" not in fields[index]:
            seen += 1
            if seen == position:
                fields[index] = net
                return " ".join(fields)
    raise BenchError(f"{fields[0]} has no net {position}")


def on_net(net, name):
    """True for the net name itself and, in an extracted netlist, for its pieces (name__...)."""
    return net == name or net.startswith(f"{name}__")


# Figures

def printed(out, names):
    """The values that ngspice's print gave for names, as floats; each must be there and finite."""
    found = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"ngspice printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError as error:
            raise BenchError(f"{name} = {found[name]} does not parse") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {found[name]} is not finite")
    return values


def parse_figures(text, names):
    """The figures of a command bench's output, which holds nothing else; each of names once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"line {number} is not a figure: {line.strip()!r}")
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"line {number}: unknown figure {name}")
        if name in figures:
            raise BenchError(f"line {number}: {name} is printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise BenchError(f"line {number}: {name} = {value} does not parse") from error
        if not math.isfinite(figures[name]):
            raise BenchError(f"line {number}: {name} = {value} is not finite")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return figures


def where(point):
    """'ss, -40 C, 2.2 V' for the point ('ss', -40, 2.2)."""
    process, temp, vdd = point
    return f"{process}, {temp:g} C, {vdd:g} V"


def check_point(point, figures):
    """Fails unless the supply and temperature that a run printed are those of its point."""
    _, temp, vdd = point
    if abs(figures["vdd"] - vdd) > 1e-6 or abs(figures["temp"] - temp) > 1e-6:
        raise BenchError(f"the run of {where(point)} ran at {figures['vdd']:g} V and {figures['temp']:g} C")


# Command benches

def signoff_inputs():
    """The header, the netlist and the run folder that signoff gives a command bench."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
        paths[name] = Path(os.environ[name]).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name}: no file {paths[name]}")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def points(processes, temps, supplies):
    return [(process, temp, vdd) for process in processes for temp in temps for vdd in supplies]


def signoff_sim(bench, processes, temps, supplies, out, schematic=False, jobs=3):
    """Runs bench through signoff sim at every process, temperature and supply; returns
    {(process, temp, vdd): the run's command.log} and the command."""
    command = [SIGNOFF, "sim", "-j", str(jobs), "--out", str(out), CONFIG, bench,
               "--corner", ",".join(processes),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in supplies)]
    if schematic:
        command.append("--schematic")
    started = call(command)
    return read_logs(Path(out) / "spec" / bench, points(processes, temps, supplies), started), command


def read_logs(folder, wanted, started=0.0):
    """{point: text} of folder/POINT/command.log for exactly the points wanted, each written after
    started (s since the epoch)."""
    folder = Path(folder)
    expected = {point: folder / f"{point[0]}_temp_{float(point[1]):.1f}_vdd_{point[2]:g}" / "command.log"
                for point in wanted}
    found = set(folder.glob("*/command.log"))
    if found != set(expected.values()):
        missing = sorted(str(path) for path in set(expected.values()) - found)
        extra = sorted(str(path) for path in found - set(expected.values()))
        raise BenchError(f"{folder}: run logs missing {missing[:3]}{' ...' if len(missing) > 3 else ''}"
                         f"{', unexpected ' + str(extra[:3]) if extra else ''}")
    logs = {}
    for point, path in expected.items():
        if path.stat().st_mtime < started:
            raise BenchError(f"{path} is older than this run")
        logs[point] = path.read_text()
    return logs


def signoff_dc(point, out, schematic=False):
    """iout and isupply (nA) that signoff's dc testbench gives at one point, and the command; the
    mismatch samples are left out."""
    process, temp, vdd = point
    command = [SIGNOFF, "sim", "--samples", "0", "--out", str(out), CONFIG, "dc", "--corner", process,
               "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]
    if schematic:
        command.append("--schematic")
    started = call(command)
    log = Path(out) / "spec" / "dc" / f"{process}_temp_{float(temp):.1f}_vdd_{vdd:g}" / "run.log"
    if not log.is_file() or log.stat().st_mtime < started:
        raise BenchError(f"no run log {log} from this run")
    return dc_figures(log.read_text(), log), command


def dc_figures(text, source="the dc log"):
    """iout and isupply from the lines 'iout = ...' and 'isupply = ...' of a dc run's log."""
    values = {}
    for name in ("iout", "isupply"):
        lines = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"{source}: expected one line {name} = ..., found {len(lines)}")
        try:
            values[name] = float(lines[0])
        except ValueError as error:
            raise BenchError(f"{source}: {name} = {lines[0]} does not parse") from error
        if not math.isfinite(values[name]):
            raise BenchError(f"{source}: {name} = {lines[0]} is not finite")
    return values


def shown(command):
    """The command as text, without its --out folder."""
    words = list(command)
    if "--out" in words:
        index = words.index("--out")
        del words[index:index + 2]
    return " ".join(words)


def call(command):
    """Runs a command with its output passed through; returns its start time. A failure raises."""
    print("$ " + " ".join(command), file=sys.stderr, flush=True)
    started = time.time()
    try:
        done = subprocess.run(command, timeout=SIM_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{' '.join(command)}: {error}") from error
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}")
    return started


def compare(ours, theirs, tolerance):
    """Failures for the figures of ours that differ from signoff's (theirs) by more than tolerance,
    relative."""
    failures = []
    for name, reference in theirs.items():
        if reference == 0 or not abs(ours[name] - reference) <= tolerance * abs(reference):
            failures.append(f"{name} {ours[name]:.6g} nA against {reference:.6g} nA from signoff's dc, "
                            f"more than {tolerance:.1%} apart")
    return failures
