"""Start-up bench with the extracted wiring moved to the kit's RC corners.

signoff's rc corners swap only the kit's resistor and capacitor model files, and the
extracted wiring R and C stay at their nominal values. This bench stands in for them:
it scales every wiring resistor and capacitor of $SIGNOFF_NETLIST by the spread of the
kit's OpenRCX rule files and runs the body of tb/startup.spice on the copy.

    python3 -m nutbias.wiring        (as a signoff command bench)
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nutbias.bench import BenchError, run_ngspice

DECK = Path("tb/startup.spice")
FIGURES = ("t90_ramp", "t90_release", "iout_end")
LIMIT = 1800           # s, signoff's own limit for one run

# The rule files calibrated against Magic, which extracts our netlist
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{corner}.magic"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)


@dataclass(frozen=True)
class Factors:
    capacitance: float
    resistance: float


def side(corner):
    """'high' or 'low' for a corner whose name ends in rc_high or rc_low."""
    if corner.endswith("rc_high"):
        return "high"
    if corner.endswith("rc_low"):
        return "low"
    raise BenchError(f"corner {corner!r} ends in neither rc_high nor rc_low, so it has no wiring factor")


def spice_number(text):
    """The value of a SPICE number such as 54.9, 3e-15 or 1.2f."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# OpenRCX rule files

def read_rules(path):
    """The tables of one OpenRCX rule file, as {'Metal 1 OVER 0': [(dist, cc, fringe, res), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such rule file")

    tables = {}
    layers = None
    title = None
    rows = None
    expected = 0
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "Extraction Rules for OpenRCX":
        raise BenchError(f"{path}: not an OpenRCX rule file")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        if rows is not None:
            if words == ["END", "DIST"]:
                if len(rows) != expected:
                    raise BenchError(f"{where}: {len(rows)} rows where DIST count says {expected}")
                rows = None
                continue
            if len(words) != 4:
                raise BenchError(f"{where}: a row of {len(words)} fields, not 4: {line!r}")
            try:
                rows.append(tuple(float(word) for word in words))
            except ValueError:
                raise BenchError(f"{where}: not a row of numbers: {line!r}") from None
        elif words[0] == "LayerCount" and len(words) == 2 and words[1].isdigit():
            layers = int(words[1])
        elif words[0] == "Metal" and len(words) >= 3 and words[1].isdigit():
            title = " ".join(words)
        elif words[0] == "DIST" and title and len(words) >= 3 and words[1] == "count" and words[2].isdigit():
            if title in tables:
                raise BenchError(f"{where}: a second table {title!r}")
            rows = tables[title] = []
            expected = int(words[2])
        elif words[0] == "WIDTH" and title:
            continue
        elif words[0] in ("DIAGMODEL", "DensityRate", "DensityModel") and title is None:
            continue
        elif words[:2] == ["END", "DensityModel"]:
            continue
        else:
            raise BenchError(f"{where}: unread line {line!r}")
    if rows is not None:
        raise BenchError(f"{path}: ends inside table {title!r}")
    if not layers:
        raise BenchError(f"{path}: no LayerCount")
    return layers, tables


def layer_figures(layers, tables, path="rules"):
    """{layer: (capacitance, resistance)} per unit length of a lone minimum-width wire.

    The capacitance is coupling plus fringe in the last row (widest spacing) of the
    layer's OVER 0 table, the wire over the substrate with no neighbour. The resistance
    is the last row of its RESOVER 0 table.
    """
    figures = {}
    for layer in range(1, layers + 1):
        over = tables.get(f"Metal {layer} OVER 0")
        resover = tables.get(f"Metal {layer} RESOVER 0")
        if not over or not resover:
            raise BenchError(f"{path}: layer {layer} lacks a filled OVER 0 or RESOVER 0 table")
        _, coupling, fringe, _ = over[-1]
        capacitance = coupling + fringe
        resistance = resover[-1][3]
        if capacitance <= 0 or resistance <= 0:
            raise BenchError(f"{path}: layer {layer} has capacitance {capacitance:g} "
                             f"and resistance {resistance:g}, not both positive")
        figures[layer] = (capacitance, resistance)
    return figures


def corner_factors(pdk_root):
    """{'high': Factors, 'low': Factors} from the kit's min, nom and max rule files.

    High takes the greatest max/nom ratio over the layers, low the least min/nom
    ratio, for capacitance and resistance each.
    """
    figures = {}
    for corner in ("min", "nom", "max"):
        path = Path(pdk_root) / RULES.format(corner=corner)
        figures[corner] = layer_figures(*read_rules(path), path=path)
    if not figures["min"].keys() == figures["nom"].keys() == figures["max"].keys():
        raise BenchError("the min, nom and max rule files hold different layers")

    def ratios(corner, column):
        return [figures[corner][layer][column] / figures["nom"][layer][column]
                for layer in figures["nom"]]

    return {"high": Factors(max(ratios("max", 0)), max(ratios("max", 1))),
            "low": Factors(min(ratios("min", 0)), min(ratios("min", 1)))}


# Netlist

def scale_netlist(text, factors):
    """The netlist with every R and C element's value scaled; returns (text, resistors, capacitors).

    Only the form NAME NODE NODE VALUE is read. Any other R or C line, or a
    continuation of one, is an error, because its value could be left unscaled.
    """
    lines = []
    counts = {"r": 0, "c": 0}
    previous = ""
    for number, line in enumerate(text.splitlines(), 1):
        kind = line[:1].lower()
        if kind == "+" and previous in counts:
            raise BenchError(f"netlist line {number}: continues an R or C line: {line!r}")
        if kind in counts:
            words = line.split()
            if len(words) != 4:
                raise BenchError(f"netlist line {number}: an R or C line not of the form "
                                 f"NAME NODE NODE VALUE: {line!r}")
            try:
                value = spice_number(words[3])
            except BenchError as error:
                raise BenchError(f"netlist line {number}: {error}") from None
            factor = factors.capacitance if kind == "c" else factors.resistance
            line = f"{words[0]} {words[1]} {words[2]} {value * factor:.9g}"
            counts[kind] += 1
        if kind != "+":
            previous = kind
        lines.append(line)
    return "\n".join(lines) + "\n", counts["r"], counts["c"]


def assemble(deck, header, netlist):
    """The deck with its .include and .lib lines replaced by the header and the netlist.

    A .param after that point that sets a name of the header would undo the
    header's value (ngspice keeps the last one), so it is an error.
    """
    header_names = set(re.findall(r"^\.param\s+(\w+)\s*=", Path(header).read_text(), re.M | re.I))
    lines = deck.splitlines()
    body = [lines[0]]
    placed = False
    for line in lines[1:]:
        first = line.split()[0].lower() if line.split() else ""
        if first in (".include", ".lib"):
            if not placed:
                body += [f".include {header}", f".include {netlist}"]
                placed = True
            continue
        if placed and first == ".param":
            name = re.match(r"\.param\s+(\w+)", line, re.I)
            if name and name.group(1) in header_names:
                raise BenchError(f"the deck sets {name.group(1)} after the header: {line!r}")
        body.append(line)
    if not placed:
        raise BenchError("the deck has no .include or .lib line to put the header in place of")
    return "\n".join(body) + "\n"


def figures(output):
    """The figure lines of ngspice's output; each name of FIGURES must be there."""
    found = re.findall(rf"^\s*((?:{'|'.join(FIGURES)}) = \S+)\s*$", output, re.M)
    for name in FIGURES:
        if not any(line.startswith(f"{name} = ") for line in found):
            raise BenchError(f"ngspice printed no {name}")
    for line in found:
        spice_number(line.split(" = ")[1])
    return found


def main():
    try:
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {' '.join(missing)}")
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])

        # Factors for this corner
        factors = corner_factors(os.environ["PDK_ROOT"])[side(corner)]

        # Scaled copy of the extracted netlist
        source = Path(os.environ["SIGNOFF_NETLIST"])
        scaled, resistors, capacitors = scale_netlist(source.read_text(), factors)
        if not resistors or not capacitors:
            raise BenchError(f"{source}: {resistors} resistors and {capacitors} capacitors, "
                             "but wiring needs both")
        netlist = folder / "wiring.spice"
        netlist.write_text(f"* Written by nutbias.wiring from {source}, capacitors times "
                           f"{factors.capacitance:.4f}, resistors times {factors.resistance:.4f}\n"
                           + scaled)
        print(f"startup_wiring: {corner}, {capacitors} capacitors times {factors.capacitance:.4f}, "
              f"{resistors} resistors times {factors.resistance:.4f}", file=sys.stderr)

        # Start-up transient
        deck = assemble(DECK.read_text(), os.environ["SIGNOFF_HEADER"], netlist)
        output = run_ngspice(deck, folder, LIMIT)
        for line in figures(output):
            print(line)
    except (BenchError, OSError) as error:
        print(f"startup_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
