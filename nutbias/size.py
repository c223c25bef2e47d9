"""`nutbias size`: a design file from a target current, a topology and a parameter table."""

from __future__ import annotations

import json
import math
import re
import shlex
import tomllib
from pathlib import Path

from nutbias import landing, loop, params, supply, topology
from nutbias.design import load
from nutbias.topology import PFET, SizingError, Widths

DEFAULT_PARAMS = Path("data/g5v0d10v5.csv")
DEFAULT_LEVELS = Path("data/g5v0d10v5_levels.csv")
DEFAULT_SHARES = Path("data/g5v0d10v5_stack_current.csv")
DEFAULT_TEMPLATE = Path("design/sbcs_symmetric.toml")
STARTUP = re.compile(r"MS\d+")
PORTS = ["vdd", "vss", "iout", "vbp", "vbn"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
QUANTITY = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([fpnumk]?)A?\s*")

# name, role, drain, gate, source of each core device; bodies follow the device type
SYMMETRIC = [
    ("MP1", "core mirror, diode-connected", "vbp", "vbp", "vdd"),
    ("MP2", "core mirror into MN4", "vbn", "vbp", "vdd"),
    ("MP3", "core mirror into MN2", "g1", "vbp", "vdd"),
    ("MP4", "core mirror into MN8", "g2", "vbp", "vdd"),
    ("MPO", "output mirror, gain {gain}", "iout", "vbp", "vdd"),
    ("MN3", "level shift, source at X", "vbp", "vbn", "x"),
    ("MN4", "level shift, diode-connected, source at Y", "vbn", "vbn", "y"),
    ("MN1", "SCM1 triode device", "x", "g1", "vss"),
    ("MN2", "SCM1 saturated device, diode-connected", "g1", "g1", "x"),
    ("MN7", "SCM2 triode device", "y", "g2", "vss"),
    ("MN8", "SCM2 saturated device, diode-connected", "g2", "g2", "y"),
]
SIMPLE = [
    ("MP1", "core mirror, diode-connected", "vbp", "vbp", "vdd"),
    ("MP2", "core mirror into MN4", "vbn", "vbp", "vdd"),
    ("MP3", "core mirror into MN2", "g1", "vbp", "vdd"),
    ("MPO", "output mirror, gain {gain}", "iout", "vbp", "vdd"),
    ("MN3", "level shift, K times MN4, source at X", "vbp", "vbn", "x"),
    ("MN4", "level shift, diode-connected, source at vss", "vbn", "vbn", "vss"),
    ("MN1", "SCM1 triode device", "x", "g1", "vss"),
    ("MN2", "SCM1 saturated device, diode-connected", "g1", "g1", "x"),
]
GROUPS = {"MP1": "Core mirror and output", "MN3": "Level-shift pair", "MN1": "SCM1, moderate inversion",
          "MN7": "SCM2, weak inversion"}


def quantity(text):
    """A positive value with an optional engineering suffix and unit, such as 5n, 5nA or 5e-9."""
    match = QUANTITY.fullmatch(str(text))
    if not match:
        raise SizingError(f"{text!r} is not a number with an optional suffix (f, p, n, u, m, k)")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"{text!r} must be positive")
    return value


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to TOML")


def _segment_name(stack):
    if not stack.free:
        return stack.row.segment
    prefix = "p" if stack.row.model == PFET else "n"
    return f"{prefix}{stack.width:g}l{stack.length:g}".replace(".", "p")


def _startup(template):
    """The start-up devices of the template and their segments."""
    try:
        data = tomllib.loads(Path(template).read_text(encoding="utf-8"))
    except OSError as error:
        raise SizingError(f"{template}: cannot read the template ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{template}: TOML syntax error: {error}") from None
    devices = [entry for entry in data.get("device", []) if STARTUP.fullmatch(str(entry.get("name", "")))]
    if not devices:
        raise SizingError(f"{template}: no start-up devices (MS1, MS2, ...) to copy")
    segments = {}
    for device in devices:
        name = device.get("segment")
        if name not in data.get("segment", {}):
            raise SizingError(f"{template}: start-up device {device.get('name')} uses unknown segment {name!r}")
        segments[name] = data["segment"][name]
    return devices, segments


def design_text(sizing, name, command, template=DEFAULT_TEMPLATE, table_path=DEFAULT_PARAMS, result=None):
    """The design file of a sizing, with the start-up branch of template and, for a landed cell, the
    running point that the model gives it."""
    rows = SYMMETRIC if sizing.topology == "symmetric" else SIMPLE
    startup, startup_segments = _startup(template)

    segments, free = {}, {}
    for device, *_ in rows:
        stack = sizing.devices[device]
        segment = _segment_name(stack)
        shape = {"model": stack.row.model, "w": float(stack.width), "l": float(stack.length)}
        if segments.setdefault(segment, shape) != shape:
            raise SizingError(f"segment name {segment} stands for two geometries")
        if stack.free:
            free[segment] = list(stack.row.between)
    for segment, shape in startup_segments.items():
        if segment in segments and segments[segment] != shape:
            raise SizingError(f"start-up segment {segment} of {template} clashes with a core segment")
        segments[segment] = shape

    levels = sizing.levels
    title = "Symmetric" if sizing.topology == "symmetric" else "Simple"
    lines = [
        f"# Generated by nutbias size: {command}",
        f"# {title} self-biased current reference, sized from {_source(sizing, table_path)}",
        "",
        "[cell]",
        f"name = {_value(name)}",
        f"topology = {_value(sizing.topology)}",
        f"ports = {_value(PORTS)}",
        "",
        "[target]",
        f"core_current = {_value(sizing.current)}",
        f"output_gain = {sizing.gain}",
    ]
    if sizing.topology == "symmetric":
        lines += [f"alpha = {_value(float(sizing.choices['alpha']))}",
                  f"if1 = {_value(float(sizing.choices['if1']))}",
                  f"if7 = {round(levels['if7'], 3)!r}"]
    else:
        lines += [f"k = {_value(float(sizing.choices['k']))}", f"if1 = {_value(float(sizing.choices['if1']))}"]

    lines += [f"mirror_level = {_value(float(sizing.choices['mirror_level']))}",
              f"shift_level = {_value(float(sizing.choices['shift_level']))}"]
    if result is not None:
        lines += ["", "# The running point of the drawn sizes in the model of nutbias predict", "[landing]"]
        lines += [f"{key} = {_value(value)}" for key, value in landing_figures(result, table_path).items()]
    if free:
        lines += ["", "# Segments read in 1/W between these two rows of the table", "[landing.rows]"]
        lines += [f"{segment} = {_value(row)}" for segment, row in free.items()]

    lines += ["", "# Distinct device segments. Every device is a series stack of equal segments (series)",
              "# and, where needed, parallel copies of that stack (units). No segment is longer than",
              "# 20 um, because the kit models stop at L = 20.2 um."]
    for segment, shape in segments.items():
        lines += ["", f"[segment.{segment}]", f"model = {_value(shape['model'])}",
                  f"w = {_value(float(shape['w']))}", f"l = {_value(float(shape['l']))}"]

    for device, role, drain, gate, source in rows:
        stack = sizing.devices[device]
        if device in GROUPS:
            lines += ["", f"# {GROUPS[device]}"]
        body = "vdd" if stack.row.model == PFET else "vss"
        lines += [
            "[[device]]",
            f"# S = {stack.aspect:.5g} against {stack.ideal:.5g} asked ({100 * stack.error:+.2f} %)",
            f"name = {_value(device)}",
            f"role = {_value(role.format(gain=sizing.gain))}",
            f"segment = {_value(_segment_name(stack))}",
            f"series = {stack.series}",
            f"units = {stack.units}",
            f"drain = {_value(drain)}",
            f"gate = {_value(gate)}",
            f"source = {_value(source)}",
            f"body = {_value(body)}",
            "",
        ]

    lines += [f"# Start-up branch, copied unchanged from {template}. nutbias size does not size it."]
    keys = ("name", "role", "segment", "series", "units", "drain", "gate", "source", "body")
    for device in startup:
        lines += ["[[device]]"] + [f"{key} = {_value(device[key])}" for key in keys if key in device] + [""]
    return "\n".join(lines).rstrip() + "\n"


def _source(sizing, table_path):
    if sizing.table is None:
        return f"{table_path} at tt and 27 C"
    return sizing.table.describe().replace(str(sizing.table.path), str(table_path), 1)


def landing_figures(result, table_path):
    solution = result.landing.solution
    running = result.running
    figures = {"place": f"{result.place[0]}, {result.place[1]:g} C, {result.place[2]:g} V",
               "parameters": str(table_path), "request": float(f"{result.request:.6g}"),
               "predicted_output": float(f"{result.landing.output:.6g}"),
               "first_plan_output": "none" if result.first is None else float(f"{result.first:.6g}"),
               "passes": result.passes,
               "scm1_width": result.landing.width, "phit": round(solution.phit, 6),
               "vx_mv": round(1e3 * solution.vx, 3)}
    if solution.topology == "symmetric":
        figures["vy_mv"] = round(1e3 * solution.vy, 3)
    figures.update({("mn3_level" if key == "MN3" else "mn4_level" if key == "MN4" else
                     "mirror_level" if key == "mirror" else key): round(value, 4) for key, value in running.items()})
    return figures


def plan(args):
    """The first plan of a cell, from one parameter row per geometry."""
    table = params.read(args.params, args.corner, args.temp, args.method)
    widths = Widths(mirror=args.width_mirror, shift=args.width_shift, scm1=args.width_scm,
                    triode_7=args.width_mn7)
    current = quantity(args.current)
    if args.topology == "symmetric":
        if args.alpha is None:
            raise SizingError("the symmetric topology needs --alpha")
        if args.k is not None:
            raise SizingError("--k belongs to the simple topology")
        return topology.symmetric(table, current, args.gain, args.alpha, args.if1, forward_7=args.if7,
                                  triode_7_series=args.mn7_series, mirror_level=args.mirror_level,
                                  shift_level=args.shift_level, widths=widths)
    if args.k is None:
        raise SizingError("the simple topology needs --k")
    if args.alpha is not None or args.if7 is not None or args.mn7_series is not None:
        raise SizingError("--alpha, --if7 and --mn7-series belong to the symmetric topology")
    return topology.simple(table, current, args.gain, args.k, args.if1, mirror_level=args.mirror_level,
                           shift_level=args.shift_level, widths=widths)


def size(args, name="trial", command="nutbias size"):
    """The plan landed on its request with the running-point model at the sizing place."""
    first = plan(args)
    render = lambda sizing: design_text(sizing, name, command, args.template, args.params)  # noqa: E731
    corner = first.table.corner
    temp = first.table.temp_c
    model = landing.Model.read(render, args.params, corner, temp, args.levels, args.shares, args.drain,
                               args.stack, args.vdd)
    result = landing.land(first, model, args.if1)
    result.place = (corner, temp, args.vdd)
    result.asked = {"if1": args.if1, "alpha": first.choices.get("alpha", first.levels["alpha"]),
                    "mirror": args.mirror_level}
    if args.topology == "symmetric":
        result.asked.update(if7=args.if7, MN3=args.shift_level, MN4=args.shift_level)
    else:
        result.asked.update(MN3=args.shift_level / args.k, MN4=args.shift_level)
    landing.check(result)
    warning = landing.held_warning(args.topology, result.running["if1"])
    if warning:
        result.notes.append(warning)
    return result


def add_arguments(parser):
    parser.add_argument("--topology", required=True, choices=("symmetric", "simple"))
    parser.add_argument("--current", required=True, help="core current I, such as 5n; the output is gain x I")
    parser.add_argument("--gain", type=int, default=2, help="output mirror gain in mirror units (default 2)")
    parser.add_argument("--alpha", type=float, help="symmetric: alpha = i_f1/i_f2 of SCM1")
    parser.add_argument("--k", type=float, help="simple: K = S3/S4")
    parser.add_argument("--if1", type=float, required=True, help="forward level of MN1")
    parser.add_argument("--if7", type=float, help="symmetric: forward level of MN7")
    parser.add_argument("--mn7-series", type=int, help="symmetric: MN7 as this many series segments")
    parser.add_argument("--mirror-level", type=float, default=0.33, help="level of MP1 to MP4 (default 0.33)")
    parser.add_argument("--shift-level", type=float, default=0.10,
                        help="level of MN3 and MN4 (symmetric) or MN4 (simple) (default 0.1)")
    parser.add_argument("--width-mirror", type=float, default=8.0, help="PMOS segment width, um (default 8)")
    parser.add_argument("--width-shift", type=float, default=8.0, help="MN3 and MN4 segment width, um (default 8)")
    parser.add_argument("--width-scm", type=float, default=1.0,
                        help="MN1 and MN2 segment width of the first plan, um (default 1)")
    parser.add_argument("--width-mn7", type=float, default=1.0,
                        help="segment width of MN7 and MN8, um (default 1)")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS), help=f"parameter table (default {DEFAULT_PARAMS})")
    parser.add_argument("--corner", help="sizing corner (default tt)")
    parser.add_argument("--temp", type=float, help="sizing temperature in C (default 27)")
    parser.add_argument("--vdd", type=float, default=landing.VDD, help=f"sizing supply in V (default {landing.VDD:g})")
    parser.add_argument("--method", choices=params.METHODS,
                        help="plan every device from these rows of the table (default: the SCMs from the "
                             "source rows, the other devices from the gate rows)")
    parser.add_argument("--levels", default=str(DEFAULT_LEVELS), help=f"level table (default {DEFAULT_LEVELS})")
    parser.add_argument("--shares", default=str(DEFAULT_SHARES),
                        help=f"stack current table (default {DEFAULT_SHARES})")
    parser.add_argument("--drain", default=str(supply.DRAIN), help=f"drain table (default {supply.DRAIN})")
    parser.add_argument("--stack", default=str(supply.STACK), help=f"stack share table (default {supply.STACK})")
    parser.add_argument("--template", default=str(DEFAULT_TEMPLATE),
                        help=f"design file whose start-up devices are copied (default {DEFAULT_TEMPLATE})")
    parser.add_argument("--name", help="cell name (default sbcs_TOPOLOGY)")
    parser.add_argument("--out", help="design file to write (default design/NAME.toml)")
    parser.add_argument("--force", action="store_true", help="overwrite an existing design file")


LEVEL_NAMES = {"if1": "i_f1", "alpha": "alpha of SCM1", "if7": "i_f7", "if8": "i_f8", "mirror": "MP1 to MP4",
               "MN3": "MN3", "MN4": "MN4"}


def summary(result):
    sizing = result.landing.sizing
    lines = [f"{'device':7s} {'segment':10s} {'series':>6s} {'units':>5s} {'S':>10s}"]
    for device, stack in sizing.devices.items():
        lines.append(f"{device:7s} {_segment_name(stack):10s} {stack.series:6d} {stack.units:5d} {stack.aspect:10.5g}")
    lines.append(f"{'level':14s} {'asked':>9s} {'running':>9s}")
    for key, value in result.running.items():
        asked = result.asked.get(key)
        shown = "" if asked is None else f"{asked:9.4g}"
        lines.append(f"{LEVEL_NAMES[key]:14s} {shown:>9s} {value:9.4g}")
    solution = result.landing.solution
    lines.append(f"VX = {1e3 * solution.vx:.3f} mV" +
                 (f", VY = {1e3 * solution.vy:.3f} mV" if sizing.topology == "symmetric" else ""))
    corner, temp, vdd = result.place
    lines.append(f"predicted output {1e9 * result.landing.output:.4g} nA against {1e9 * result.request:.4g} nA asked "
                 f"({100 * (result.landing.output / result.request - 1):+.2f} %) at {corner}, {temp:g} C, {vdd:g} V, "
                 f"with SCM1's segment at W = {result.landing.width:g} um; the first plan gave "
                 f"{'no running point' if result.first is None else f'{1e9 * result.first:.4g} nA'}; "
                 f"{result.passes} passes of the model in {result.seconds:.1f} s")
    lines += result.notes
    return "\n".join(lines)


def run(args, argv):
    """`nutbias size`: plans, lands, writes the design file and checks that it loads."""
    name = args.name or f"sbcs_{args.topology}"
    out = Path(args.out or f"design/{name}.toml")
    if out.exists() and not args.force:
        raise SizingError(f"{out} exists; give --force to overwrite it")
    command = "nutbias " + shlex.join(argv)
    result = size(args, name, command)
    text = design_text(result.landing.sizing, name, command, args.template, args.params, result)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(text, encoding="utf-8")
    try:
        unlike = loop.unlike_groups(loop.identify(load(partial)))
        if unlike:
            shown = "; ".join(f"{group}: " + ", ".join(f"{name} {segment}" for name, segment in members.items())
                              for group, members in unlike.items())
            raise SizingError(f"matched groups drawn from unlike segments ({shown})")
    except Exception:
        partial.unlink()
        raise
    partial.replace(out)
    return result, out
