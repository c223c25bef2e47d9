"""Small GDS cases for the guard ring check, drawn at test time: make_cases.py OUT_DIR writes them all.

Their design file is guard_case.toml: two nfet segments (one native) and one pfet segment.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

CONTACT = 170  # nm, licon and mcon
PITCH = 500  # nm, 330 nm between contacts
RING_WIDTH = 340  # nm, tap, li1 and met1
IMPLANT_OVERLAP = 125  # nm
NWELL_OVERLAP = 830  # nm, beyond the n+ ring

# ring centre lines, um: p+ around the nmos, n+ around the pmos inside the n-well
P_RING = (0.0, 0.0, 20.0, 12.0)
N_RING = (0.0, 16.0, 20.0, 28.0)

CASES = {
    "good": {},
    "p_gap": {"p_gap": 0.005},
    "n_gap": {"n_gap": 0.005},
    "contact_gap_at_limit": {"licon_gaps": [2.0]},
    "contact_gap_past_limit": {"licon_gaps": [2.005]},
    "gaps_larger_first": {"licon_gaps": [2.005, 1.5]},
    "gaps_larger_second": {"licon_gaps": [1.5, 2.005]},
    "gaps_pass_larger_first": {"licon_gaps": [1.8, 1.2]},
    "gaps_pass_larger_second": {"licon_gaps": [1.2, 1.8]},
    "mcon_gap_at_limit": {"mcon_gaps": [2.0]},
    "mcon_gap_past_limit": {"mcon_gaps": [2.005]},
    "corner_contacts_only": {"corners_only": True},
    "no_p_ring": {"p_ring": False},
    "no_n_ring": {"n_ring": False},
    "p_ring_labelled_vdd": {"p_label": "vdd"},
    "p_ring_unlabelled": {"p_label": None},
    "p_ring_without_li1": {"omit": ("li1",)},
    "p_ring_without_met1": {"omit": ("met1",)},
    "two_top_cells": {"extra_top": True},
    "nmos_outside": {"nmos_outside": True},
    "pmos_outside": {"pmos_outside": True},
    "no_diffusion": {"clear": ("diff",)},
    "nmos_moved_outside": {"nmos": 1, "nmos_outside": True},
    "pmos_moved_outside": {"pmos": 0, "pmos_outside": True},
    "nmos_one_too_many": {"nmos": 3},
    "nmos_one_too_few": {"nmos": 1},
    "pmos_one_too_many": {"pmos": 2},
    "pmos_one_too_few": {"pmos": 0},
    "dummies_tied": {"nmos_dummy": "tied", "pmos_dummy": "tied"},
    "nmos_dummy_half_tied": {"nmos_dummy": "half"},
    "pmos_dummy_half_tied": {"pmos_dummy": "half"},
}


def nm(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def transistor(cell, layers, x, y, implant):
    diff = box(x, y, x + 4.0, y + 2.0)
    cell.shapes(layers["diff"]).insert(diff)
    cell.shapes(layers["poly"]).insert(box(x + 1.5, y - 0.5, x + 2.5, y + 2.5))
    cell.shapes(layers[implant]).insert(diff.enlarged(IMPLANT_OVERLAP, IMPLANT_OVERLAP))


def dummy(cell, layers, x, y, implant, tie):
    """A transistor with its gate tied by li1 to both diffusions, or with "half" to the left one only."""
    transistor(cell, layers, x, y, implant)
    licons = [box(x + 0.5, y + 0.9, x + 0.67, y + 1.07), box(x + 1.9, y + 2.2, x + 2.07, y + 2.37)]
    if tie != "half":
        licons.append(box(x + 3.3, y + 0.9, x + 3.47, y + 1.07))
    for licon in licons:
        cell.shapes(layers["licon"]).insert(licon)
    cell.shapes(layers["li1"]).insert(db.Region(licons).bbox().enlarged(80, 80))


def contact_centres(length, gaps=()):
    """Contact centres along one side, from its start corner up to (not including) its end corner, in nm."""
    centres = [0]
    for gap in gaps:
        centres.append(centres[-1] + CONTACT + nm(gap))
    rest = length - centres[-1]
    steps = math.ceil(rest / PITCH)
    centres += [centres[-1] + rest * k // steps for k in range(1, steps)]
    return centres


def ring(cell, layers, centre, implant, label, gap=None, licon_gaps=(), mcon_gaps=(), corners_only=False, omit=()):
    left, bottom, right, top = (nm(value) for value in centre)
    outer = db.Box(left, bottom, right, top).enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
    inner = db.Box(left, bottom, right, top).enlarged(-RING_WIDTH // 2, -RING_WIDTH // 2)
    frame = db.Region(outer) - db.Region(inner)

    # tap, cut in the middle of a bottom space when a gap is asked for
    tap = frame.dup()
    if gap is not None:
        x = left + PITCH // 2
        tap -= db.Region(db.Box(x, outer.bottom, x + nm(gap), outer.top))
    cell.shapes(layers["tap"]).insert(tap)
    cell.shapes(layers[implant]).insert(
        db.Region(outer.enlarged(IMPLANT_OVERLAP, IMPLANT_OVERLAP))
        - db.Region(inner.enlarged(-IMPLANT_OVERLAP, -IMPLANT_OVERLAP)))
    for layer in ("li1", "met1"):
        if layer not in omit:
            cell.shapes(layers[layer]).insert(frame)
    if label:
        cell.shapes(layers["met1_label"]).insert(db.Text(label, db.Trans(db.Point((left + right) // 2, bottom))))

    # contacts counter-clockwise from the lower left corner
    half = CONTACT // 2
    for layer, gaps in (("licon", licon_gaps), ("mcon", mcon_gaps)):
        for x, y in contact_points(left, bottom, right, top, gaps, corners_only):
            cell.shapes(layers[layer]).insert(db.Box(x - half, y - half, x + half, y + half))


def contact_points(left, bottom, right, top, gaps, corners_only):
    if corners_only:
        return [(left, bottom), (right, bottom), (right, top), (left, top)]
    width, height = right - left, top - bottom
    return ([(left + s, bottom) for s in contact_centres(width, gaps)]
            + [(right, bottom + s) for s in contact_centres(height)]
            + [(right - s, top) for s in contact_centres(width)]
            + [(left, top - s) for s in contact_centres(height)])


def build(path, p_ring=True, n_ring=True, p_gap=None, n_gap=None, licon_gaps=(), mcon_gaps=(),
          corners_only=False, p_label="vss", n_label="vdd", nmos=2, pmos=1, nmos_outside=False,
          pmos_outside=False, nmos_dummy=None, pmos_dummy=None, extra_top=False, omit=(), clear=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("guard_case")
    layers = {name: layout.layer(*spec) for name, spec in {
        "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
        "nsdm": (93, 44), "psdm": (94, 20)}.items()}

    # devices, three slots in each ring
    for slot in range(nmos):
        transistor(cell, layers, 2.0 + 6.0 * slot, 2.0, "nsdm")
    for slot in range(pmos):
        transistor(cell, layers, 3.0 + 6.0 * slot, 19.0, "psdm")
    if nmos_dummy:
        dummy(cell, layers, 14.0, 2.0, "nsdm", nmos_dummy)
    if pmos_dummy:
        dummy(cell, layers, 15.0, 19.0, "psdm", pmos_dummy)
    if nmos_outside:
        transistor(cell, layers, 24.0, 2.0, "nsdm")
    if pmos_outside:
        transistor(cell, layers, 22.0, 19.0, "psdm")
    nwell = db.Region(box(*N_RING).enlarged(NWELL_OVERLAP + RING_WIDTH // 2, NWELL_OVERLAP + RING_WIDTH // 2))
    if pmos_outside:
        nwell += db.Region(box(21.0, 18.0, 27.0, 22.0))
    cell.shapes(layers["nwell"]).insert(nwell)

    # rings
    if p_ring:
        ring(cell, layers, P_RING, "psdm", p_label, p_gap, licon_gaps, mcon_gaps, corners_only, omit)
    if n_ring:
        ring(cell, layers, N_RING, "nsdm", n_label, n_gap)

    for name in clear:
        layout.clear_layer(layers[name])
    if extra_top:
        layout.create_cell("stray")
    layout.write(str(path))
    return path


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name, options in CASES.items():
        print(build(out / f"{name}.gds", **options))
