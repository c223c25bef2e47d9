"""What a signoff command bench is handed: the corner header, the cell netlist and its run folder,
and the segment instances of that netlist."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from nutbias.bench import BenchError


@dataclass(frozen=True)
class Card:
    name: str
    nets: tuple[str, str, str, str]      # drain, gate, source, body
    model: str
    w: float                             # um
    l: float                             # um


def signoff_paths():
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR as resolved paths; each must be set and exist."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
        paths[name] = Path(os.environ[name]).resolve()
        if not paths[name].exists():
            raise BenchError(f"{name} names {paths[name]}, which does not exist")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def cards(netlist):
    """Every transistor instance (X lines with four nets and a kit model) of netlist text."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != "x":
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if len(plain) != 5 or not plain[4].startswith("sky130_fd_pr__"):
            continue
        values = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                values[key.lower()] = value
        try:
            w, l = float(values["w"]), float(values["l"])
        except KeyError as error:
            raise BenchError(f"{fields[0]} has no {error.args[0]}=") from None
        except ValueError:
            raise BenchError(f"{fields[0]}: W or L is not a plain number: {line.strip()}") from None
        found.append(Card(fields[0], tuple(plain[:4]), plain[4], w, l))
    return found


def segment(netlist_cards, model, w, l):
    """The first card of model at W = w and L = l (um); the geometry must be in the cell."""
    for card in netlist_cards:
        if card.model == model and abs(card.w - w) < 1e-6 and abs(card.l - l) < 1e-6:
            return card
    raise BenchError(f"the cell has no {model} of W = {w:g} um and L = {l:g} um")


def device(netlist_cards, name):
    """The segment cards of one device of the design (MN1 gives XMN1 or XMN1_S1 to XMN1_Sk)."""
    stem = "x" + name.lower()
    found = [card for card in netlist_cards
             if card.name.lower() == stem or card.name.lower().startswith(stem + "_")]
    if not found:
        raise BenchError(f"the cell has no device {name}")
    return found
