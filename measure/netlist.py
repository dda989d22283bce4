"""Flattening of a SPICE deck down to the kit's transistors."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BIPOLAR = {"npn13g2": ("c", "b", "e", "bn")}
THIN_OXIDE = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
THICK_OXIDE = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b")}
PASSIVE = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "cparasitic", "ntap1", "ptap1"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    nodes: tuple


def logical_lines(text, base):
    """Lines with continuations joined, comments dropped and includes read."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = (base / name) if not Path(name).is_absolute() else Path(name)
            if not target.is_file():
                raise NetlistError(f"include {name} not found")
            lines.extend(logical_lines(target.read_text(), target.parent))
            continue
        lines.append(line)
    return lines


def parse(path):
    """Return the deck's subcircuits and its top-level instance lines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    body = path.read_text().split("\n", 1)
    lines = logical_lines(body[1] if len(body) > 1 else "", path.parent)
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif lower.startswith(".subckt"):
            fields = line.split()
            ports = [field for field in fields[2:] if "=" not in field]
            current = fields[1].lower()
            subckts[current] = (tuple(port.lower() for port in ports), [])
        elif lower.startswith(".ends"):
            current = None
        elif lower.startswith("x"):
            (subckts[current][1] if current else top).append(line)
    return subckts, top


def instance(line):
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 2:
        raise NetlistError(f"cannot read instance: {line}")
    return fields[0].lower(), tuple(field.lower() for field in fields[1:-1]), fields[-1].lower()


def flatten(path):
    """Every kit transistor of the deck with its terminals' node names as ngspice gives them."""
    subckts, top = parse(path)
    devices = []

    def walk(lines, prefix, mapping):
        for line in lines:
            name, nodes, cell = instance(line)
            nets = tuple(mapping.get(node, node if not prefix or node == "0" else f"{prefix}{node}")
                         for node in nodes)
            full = f"{prefix}{name}"
            if cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(nets):
                    raise NetlistError(f"{full}: {len(nets)} nodes for {cell} with {len(ports)} ports")
                walk(body, f"{full}.", dict(zip(ports, nets)))
            elif cell in BIPOLAR or cell in THIN_OXIDE or cell in THICK_OXIDE:
                devices.append(Device(full, cell, nets))
            elif cell not in PASSIVE:
                raise NetlistError(f"{full}: unknown cell {cell}")

    walk(top, "", {})
    return devices


def inside(devices, instance):
    """The devices of one instance of the deck, such as the IP under test."""
    found = [device for device in devices if device.path.startswith(f"{instance}.")]
    if not found:
        raise NetlistError(f"no device inside {instance}")
    return found


def stress(devices, voltages):
    """Highest npn VCE and highest voltage between two terminals of a thin-oxide MOS."""

    length = len(next(iter(voltages.values()))) if voltages else 0

    def node(name):
        if name in ("0", "gnd!"):
            return np.zeros(length)
        key = f"v({name})"
        if key not in voltages:
            raise NetlistError(f"no voltage for node {name}")
        return voltages[key]

    worst = {"vce": (None, float("-inf")), "thin": (None, float("-inf"))}
    for device in devices:
        if device.kind in BIPOLAR:
            collector, _, emitter, _ = device.nodes
            value = float((node(collector) - node(emitter)).max())
            if value > worst["vce"][1]:
                worst["vce"] = (device.path, value)
        elif device.kind in THIN_OXIDE:
            waves = [node(net) for net in device.nodes]
            value = max(float(abs(a - b).max()) for i, a in enumerate(waves) for b in waves[i + 1:])
            if value > worst["thin"][1]:
                worst["thin"] = (device.path, value)
    for key, (path, _) in worst.items():
        if path is None:
            raise NetlistError(f"no device of kind {key}")
    return worst
