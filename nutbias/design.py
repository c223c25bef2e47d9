"""Design files: load, check and expand a cell into its segment instances."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = (
    "sky130_fd_pr__nfet_g5v0d10v5",
    "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_05v0_nvt",
)

# The kit's g5v0d10v5 bins end at L = 20.2 um. We keep every segment at or
# below 20 um, and longer devices are series stacks of segments.
MAX_SEGMENT_L = 20.0

TERMINALS = ("drain", "gate", "source", "body")
DEVICE_KEYS = {"name", "role", "segment", "series", "units", *TERMINALS}
SEGMENT_KEYS = {"model", "w", "l"}
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Device:
    name: str
    segment: Segment
    series: int
    units: int
    drain: str
    gate: str
    source: str
    body: str
    role: str = ""


@dataclass(frozen=True)
class Instance:
    name: str
    device: Device
    unit: int
    stage: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def model(self) -> str:
        return self.device.segment.model

    @property
    def w(self) -> float:
        return self.device.segment.w

    @property
    def l(self) -> float:
        return self.device.segment.l


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    ports: tuple[str, ...]
    segments: dict[str, Segment]
    devices: tuple[Device, ...]
    data: dict

    def instances(self) -> list[Instance]:
        return [one for device in self.devices for one in expand(device)]


def expand(device: Device) -> list[Instance]:
    """Segment instances of one device, unit by unit, segment 1 at the drain end."""
    instances = []
    for unit in range(1, device.units + 1):
        name = device.name + (f"_U{unit}" if device.units > 1 else "")
        stem = device.name.lower() + (f"_u{unit}" if device.units > 1 else "")
        nodes = [device.drain] + [f"{stem}_n{k}" for k in range(1, device.series)] + [device.source]
        for stage in range(1, device.series + 1):
            instances.append(Instance(
                name=name + (f"_S{stage}" if device.series > 1 else ""),
                device=device,
                unit=unit,
                stage=stage,
                drain=nodes[stage - 1],
                gate=device.gate,
                source=nodes[stage],
                body=device.body,
            ))
    return instances


def load(path: str | Path) -> Design:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise DesignError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    return loads(text, path)


def loads(text: str, path: str | Path) -> Design:
    """A design from its text; path names it in errors."""
    path = Path(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: TOML syntax error: {error}") from None
    return _check(path, data)


def _fail(path: Path, problem: str):
    raise DesignError(f"{path}: {problem}")


def _check(path: Path, data: dict) -> Design:
    cell = data.get("cell")
    if not isinstance(cell, dict):
        _fail(path, "no [cell] table")
    name = cell.get("name")
    if not isinstance(name, str) or not NET.fullmatch(name):
        _fail(path, "[cell] needs a name made of letters, digits and underscores")
    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports:
        _fail(path, "[cell] needs ports, a list of port names")
    for port in ports:
        if not isinstance(port, str) or not NET.fullmatch(port):
            _fail(path, f"[cell] port {port!r} is not a valid net name")
    if len({port.lower() for port in ports}) != len(ports):
        _fail(path, "[cell] ports name a port twice")

    segments = _segments(path, data.get("segment"))
    devices = _devices(path, data.get("device"), segments)

    design = Design(path, name, tuple(ports), segments, devices, data)
    _check_nets(path, design)
    return design


def _positive(path: Path, where: str, key: str, value, integer: bool):
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds):
        _fail(path, f"{where}: {key} must be {'an integer' if integer else 'a number'}, not {value!r}")
    if not value > 0:
        _fail(path, f"{where}: {key} must be positive, not {value}")
    return value if integer else float(value)


def _segments(path: Path, table) -> dict[str, Segment]:
    if not isinstance(table, dict) or not table:
        _fail(path, "no [segment.NAME] tables")
    segments = {}
    for name, entry in table.items():
        where = f"segment {name}"
        if not isinstance(entry, dict):
            _fail(path, f"{where} is not a table")
        if unknown := sorted(set(entry) - SEGMENT_KEYS):
            _fail(path, f"{where}: unknown key {', '.join(unknown)}")
        for key in sorted(SEGMENT_KEYS - set(entry)):
            _fail(path, f"{where}: missing {key}")
        model = entry["model"]
        if model not in MODELS:
            _fail(path, f"{where}: unknown model {model!r} (known: {', '.join(MODELS)})")
        w = _positive(path, where, "w", entry["w"], integer=False)
        l = _positive(path, where, "l", entry["l"], integer=False)
        if l > MAX_SEGMENT_L:
            _fail(path, f"{where}: l = {l:g} um is longer than {MAX_SEGMENT_L:g} um; the kit models stop at "
                        "L = 20.2 um, so split the device into a series stack")
        segments[name] = Segment(name, model, w, l)
    return segments


def _devices(path: Path, table, segments: dict[str, Segment]) -> tuple[Device, ...]:
    if not isinstance(table, list) or not table:
        _fail(path, "no [[device]] entries")
    devices, seen = [], {}
    for index, entry in enumerate(table, 1):
        if not isinstance(entry, dict):
            _fail(path, f"device {index} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not NET.fullmatch(name):
            _fail(path, f"device {index}: needs a name made of letters, digits and underscores")
        where = f"device {name}"
        if name.lower() in seen:
            _fail(path, f"{where}: duplicate device name (devices {seen[name.lower()]} and {index})")
        seen[name.lower()] = index
        if unknown := sorted(set(entry) - DEVICE_KEYS):
            _fail(path, f"{where}: unknown key {', '.join(unknown)}")
        for key in ("segment", "series", "units", *TERMINALS):
            if key not in entry:
                _fail(path, f"{where}: missing {key}")
        segment = entry["segment"]
        if segment not in segments:
            _fail(path, f"{where}: unknown segment {segment!r}")
        series = _positive(path, where, "series", entry["series"], integer=True)
        units = _positive(path, where, "units", entry["units"], integer=True)
        for key in TERMINALS:
            net = entry[key]
            if not isinstance(net, str) or not NET.fullmatch(net):
                _fail(path, f"{where}: {key} {net!r} is not a valid net name")
        role = entry.get("role", "")
        if not isinstance(role, str):
            _fail(path, f"{where}: role must be text")
        devices.append(Device(name, segments[segment], series, units,
                              entry["drain"], entry["gate"], entry["source"], entry["body"], role))
    return tuple(devices)


def _check_nets(path: Path, design: Design):
    instances = design.instances()

    names = {}
    for instance in instances:
        key = instance.name.lower()
        if key in names:
            _fail(path, f"instance name {instance.name} of device {instance.device.name} is also one of "
                        f"device {names[key]}")
        names[key] = instance.device.name

    # Stack nets are made up here, so a terminal that names one would join two devices by accident.
    terminal_nets = {getattr(device, key).lower() for device in design.devices for key in TERMINALS}
    for instance in instances:
        for net in (instance.drain, instance.source):
            owner = instance.device
            if net not in (owner.drain, owner.source) and net in terminal_nets | {p.lower() for p in design.ports}:
                _fail(path, f"device {owner.name}: its stack net {net} is also a terminal or port net")

    for port in design.ports:
        if port.lower() not in terminal_nets:
            _fail(path, f"port {port} connects to no device")
