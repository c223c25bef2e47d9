"""Mismatch of the output current from the kit's Pelgrom coefficients and the whole-loop sensitivities."""

from __future__ import annotations

import math
from dataclasses import dataclass

from nutbias import loop
from nutbias.loop import NFET, PFET

# A_VT in V um, sw_mm_vth0 of libs.tech/combined/continuous/models_global.spice (threshold only)
PELGROM = {NFET: 8.2e-3, PFET: 12e-3}

# Central differences with a 0.1 mV step. ln(Iout) bends on a scale of n phit (about 50 mV) in weak
# inversion and of 1/(13) (about 25 mV) in SCM1, so the truncation error is near (0.1/25)^2/6, a few
# parts per million. The root is found to about 1e-10 of the current, which gives 1e-6 /V.
STEP = 1e-4

TEMPERATURES = (-40.0, 27.0)


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    device: str
    role: str
    sigma_vt: float          # V
    sensitivity: float       # d ln(Iout) / dVT in 1/V, VT as |VT|
    contribution: float      # sigma of ln(Iout) from this device alone


@dataclass(frozen=True)
class Mismatch:
    temp_c: float
    output: float
    terms: tuple[Term, ...]
    total: float             # sigma/mean of the output current

    def largest(self, count=3):
        return largest(self.terms, count)


def sigma_vt(device):
    """Pelgrom's sigma of the threshold of a whole device, A_VT / sqrt(W L) with W = w units, L = l series.

    The kit draws one threshold per segment instance. A series stack is taken as one device of its
    whole area, which is exact when every segment carries an equal share of the gate drive and close
    otherwise.
    """
    model = device.segment.model
    if model not in PELGROM:
        raise MismatchError(f"{device.name}: no Pelgrom coefficient for {model}")
    width = device.segment.w * device.units
    length = device.segment.l * device.series
    return PELGROM[model] / math.sqrt(width * length)


def sensitivity(design, table, name, temp_c, step=STEP):
    """d ln(Iout) / dVT of device name over the whole loop, by central differences."""
    if not step > 0:
        raise MismatchError(f"step {step!r} must be positive")
    up = loop.solve(design, table, temp_c, {name: step}).output
    down = loop.solve(design, table, temp_c, {name: -step}).output
    return (math.log(up) - math.log(down)) / (2.0 * step)


def analyse(design, table, temp_c):
    """Every core device's sigma_VT, sensitivity and contribution, and their root sum of squares."""
    nominal = loop.solve(design, table, temp_c)
    terms = []
    for role, device in nominal.cell.devices.items():
        sigma = sigma_vt(device)
        slope = sensitivity(design, table, device.name, temp_c)
        terms.append(Term(device.name, role, sigma, slope, abs(slope) * sigma))
    total = math.sqrt(sum(term.contribution ** 2 for term in terms))
    return Mismatch(temp_c, nominal.output, tuple(terms), total)


def largest(terms, count=3):
    """The count terms of largest contribution, largest first."""
    return tuple(sorted(terms, key=lambda term: term.contribution, reverse=True)[:count])


def report(result):
    lines = [f"mismatch at {result.temp_c:g} C: sigma/mean {result.total:.4f} of {result.output * 1e9:.3f} nA",
             f"  {'device':8s} {'sigma_VT_mV':>11s} {'dlnI/dVT_1/V':>12s} {'contribution':>12s}"]
    for term in result.terms:
        lines.append(f"  {term.device:8s} {term.sigma_vt * 1e3:11.3f} {term.sensitivity:12.2f} "
                     f"{term.contribution:12.4f}")
    return "\n".join(lines)
