"""Guard ring check: each ring is closed, encloses its devices, is contacted and sits on its net.

No gap is allowed in the tap frame under its implant, not even one grid step, and the frame must be a plain
rectangle. Along its centre line, no stretch longer than CONTACT_GAP_MAX (edge to edge) may go without a licon,
nor without an mcon. The gates inside each ring must match the design file: one per segment instance of its
nfets (p+ ring) or pfets (n+ ring), plus any dummies, which are told apart by their gate and diffusions all
sitting on one net.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

# The project's own package, also when run outside the virtual environment
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nutbias.design import DesignError, load as load_design  # noqa: E402

CONTACT_GAP_MAX = 2.0  # um

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# conductors from diffusion up to the trunks, bottom to top
STACK = ["licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3"]

GATE_KIND = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nmos",
    "sky130_fd_pr__nfet_05v0_nvt": "nmos",
    "sky130_fd_pr__pfet_g5v0d10v5": "pmos",
}

# name, implant, net, devices it guards
RINGS = [
    ("p+", "psdm", "vss", "nmos"),
    ("n+", "nsdm", "vdd", "pmos"),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path}: expected a single top cell, found {names}")
        top = tops[0]
    return layout, top


def expected_segments(path):
    """Segment instances per gate kind, from the design file."""
    try:
        design = load_design(path)
    except DesignError as error:
        raise CheckError(str(error))
    counts = {"nmos": 0, "pmos": 0}
    for instance in design.instances():
        if instance.model not in GATE_KIND:
            raise CheckError(f"{path}: no gate kind known for model {instance.model}")
        counts[GATE_KIND[instance.model]] += 1
    return design.name, counts


def shapes(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if name == "met1_label":
            regions[name] = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
        else:
            regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    gates = regions["poly"] & regions["diff"]
    regions["nmos"] = gates.interacting(regions["nsdm"])
    regions["pmos"] = gates.interacting(regions["psdm"]) & regions["nwell"]
    regions["dummy"] = dummy_gates(layout, top, gates, regions["diff"] - regions["poly"])
    return regions


def dummy_gates(layout, top, gates, diffusion):
    """Gates whose poly and every diffusion piece that they touch are on one net."""
    flat = layout.dup()
    cell = flat.cell(top.name)
    cell.flatten(-1, True)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {}
    for name in ["diff", "tap", "poly"] + STACK:
        index = flat.find_layer(*LAYERS[name])
        layers[name] = netlist.make_layer(name) if index is None else netlist.make_layer(index, name)
    source_drain = layers["diff"] - layers["poly"]
    netlist.register(source_drain, "source_drain")
    for layer in [source_drain, layers["poly"], layers["tap"]] + [layers[name] for name in STACK]:
        netlist.connect(layer)
    for layer in (source_drain, layers["poly"], layers["tap"]):
        netlist.connect(layer, layers["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()

    # poly and diffusion of each net
    circuit = netlist.netlist().circuit_by_name(top.name)
    nets = [] if circuit is None else list(circuit.each_net())
    pieces = [(netlist.shapes_of_net(net, layers["poly"], True), netlist.shapes_of_net(net, source_drain, True))
              for net in nets]

    dummies = db.Region()
    for gate in gates.each():
        region = db.Region(gate)
        sides = diffusion.interacting(region).count()
        touched = [index for index, (poly, diff) in enumerate(pieces)
                   if not poly.interacting(region).is_empty() or not diff.interacting(region).is_empty()]
        if sides >= 2 and len(touched) == 1:
            dummies.insert(gate)
    return dummies


def largest_gap(boxes, outer, hole):
    """Largest stretch of the frame centre line not covered by a box, in half database units."""
    # centre line, doubled so that it stays on integers
    left, right = outer.left + hole.left, outer.right + hole.right
    bottom, top = outer.bottom + hole.bottom, outer.top + hole.top
    width, height = right - left, top - bottom
    perimeter = 2 * (width + height)

    # each box projected onto its nearest side, counter-clockwise from the lower left corner
    spans = []
    for box in boxes:
        x0, x1, y0, y1 = 2 * box.left, 2 * box.right, 2 * box.bottom, 2 * box.top
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        distance = [abs(y - bottom), abs(x - right), abs(y - top), abs(x - left)]
        side = distance.index(min(distance))
        if side == 0:
            spans.append((x0 - left, x1 - left))
        elif side == 1:
            spans.append((width + y0 - bottom, width + y1 - bottom))
        elif side == 2:
            spans.append((width + height + right - x1, width + height + right - x0))
        else:
            spans.append((2 * width + height + top - y1, 2 * width + height + top - y0))
    if not spans:
        return None

    spans.sort()
    gap = 0
    reach = spans[0][1]
    for start, end in spans[1:]:
        gap = max(gap, start - reach)
        reach = max(reach, end)
    return max(gap, spans[0][0] + perimeter - reach)


def plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def check_ring(regions, name, implant, net, guarded, expected, dbu):
    """Return (passed, reason) for one ring."""
    unguarded = f"expected {plural(expected, guarded + ' segment')}, no ring to count them in"
    tap = regions["tap"] & regions[implant]
    if tap.is_empty():
        return False, f"missing (no tap under {implant}); {unguarded}"

    # closed frame: the tap piece with the largest hole
    frames = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not frames:
        return False, f"not closed ({name} tap has a gap, no frame with a hole); {unguarded}"
    frame = db.Region(max(frames, key=lambda polygon: db.Region(polygon).holes().area()))
    hole = frame.holes()
    if frame.count() != 1 or hole.count() != 1 or not hole.is_box() or not frame.hulls().is_box():
        return False, f"not a rectangular frame; {unguarded}"
    outer_box, hole_box = frame.bbox(), hole.bbox()

    problems = []
    size = f"{outer_box.width() * dbu:.3f} x {outer_box.height() * dbu:.3f} um"

    # wells
    if name == "n+" and frame.inside(regions["nwell"]).is_empty():
        problems.append("tap not inside n-well")
    if name == "p+" and not (frame & regions["nwell"]).is_empty():
        problems.append("tap overlaps n-well")

    # enclosure and count
    devices = regions[guarded]
    outside = devices.not_inside(hole).count()
    if outside:
        problems.append(f"{outside} of {devices.count()} {guarded} gates outside the ring")
    inside = devices.inside(hole)
    dummies = inside.overlapping(regions["dummy"]).count()
    segments = inside.count() - dummies
    counts = (f"{plural(inside.count(), guarded + ' gate')} inside ({plural(segments, 'segment')}, "
              f"expected {expected}, and {plural(dummies, 'dummy', 'dummies')})")
    if segments != expected:
        problems.append(f"segment count off: {counts}")

    # contacts
    limit = 2 * round(CONTACT_GAP_MAX / dbu)
    licon = regions["licon"].inside(frame)
    uncovered = licon.not_inside(regions["li1"]).count()
    if uncovered:
        problems.append(f"{uncovered} licon not under li1")
    li1 = regions["li1"].interacting(licon)
    mcon = regions["mcon"].inside(li1).interacting(frame)
    uncovered = mcon.not_inside(regions["met1"]).count()
    if uncovered:
        problems.append(f"{uncovered} mcon not under met1")
    gaps = []
    for layer, contacts in (("licon", licon), ("mcon", mcon)):
        gap = largest_gap([polygon.bbox() for polygon in contacts.each()], outer_box, hole_box)
        if gap is None:
            problems.append(f"no {layer} on the ring")
            continue
        gaps.append(f"largest {layer} gap {gap / 2 * dbu:.3f} um")
        if gap > limit:
            problems.append(f"{layer} gap {gap / 2 * dbu:.3f} um over {CONTACT_GAP_MAX:.3f} um")

    # net label on the ring's met1
    met1 = regions["met1"].interacting(mcon)
    labels = sorted({text.string.strip().lower() for text in regions["met1_label"].interacting(met1).each()})
    if not labels:
        problems.append(f"no met1 label, expected {net}")
    elif labels != [net]:
        problems.append(f"met1 labelled {' '.join(labels)}, expected {net}")

    if problems:
        if segments == expected:
            problems.append(counts)
        return False, "; ".join(problems)
    return True, ", ".join([size, counts] + gaps + [f"net {net}"])


def check(path, design_path, top_name=None):
    """Return (passed, report lines)."""
    design_name, expected = expected_segments(design_path)
    layout, top = load(path, top_name)
    if top.name != design_name:
        raise CheckError(f"{path}: top cell {top.name}, but {design_path} is for cell {design_name}")
    regions = shapes(layout, top)
    lines = []
    passed = True
    for name, implant, net, guarded in RINGS:
        ok, reason = check_ring(regions, name, implant, net, guarded, expected[guarded], layout.dbu)
        passed = passed and ok
        lines.append(f"{name} guard ring ({net}): {'PASS' if ok else 'FAIL'} {reason}")
    return passed, lines


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: guard_ring.py LAYOUT.gds DESIGN.toml [TOP_CELL]")
        print("guard rings: FAIL")
        return 1
    try:
        passed, lines = check(*argv[1:])
    except CheckError as error:
        passed, lines = False, [f"guard rings: {error}"]
    except Exception as error:
        passed, lines = False, [f"guard rings: check crashed ({type(error).__name__}: {error})"]
    for line in lines:
        print(line)
    print(f"guard rings: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
