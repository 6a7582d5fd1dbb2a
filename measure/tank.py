"""Devices of a cell found by role, from its schematic or from its extracted netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError

KIT = "sky130_fd_pr__"
MOS = re.compile(rf"{KIT}[np]fet_\w+")
SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Role:
    """A kit fet by its model without the kit prefix and the nets of its drain, gate, source and body."""

    model: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    width: float


@dataclass
class Cell:
    name: str
    title: str
    ports: list
    devices: list
    wiring: int


def number(word):
    """A SPICE number such as 5, 0.15, 2.5u or 1meg; None when it is not one."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not found:
        return None
    return float(found[1]) * SCALES.get(found[2] or "", 1.0)


def _lines(text):
    """Whole lines in lower case but for comment lines, with inline comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("*"):
            lines.append(raw.strip())
            continue
        line = raw.split(";")[0].split(" $ ")[0].rstrip().lower()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _device(tokens):
    """A kit fet of an x line, or None for any other subcircuit."""
    settings = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if settings < 3:
        raise MeasureError(f"line without nodes and a model: {' '.join(tokens)}")
    model = tokens[settings - 1]
    if not MOS.fullmatch(model):
        return None
    nodes = tuple(tokens[1:settings - 1])
    if len(nodes) != 4:
        raise MeasureError(f"{tokens[0]}: a fet with {len(nodes)} nodes")
    values = {}
    for token in tokens[settings:]:
        key, _, value = token.partition("=")
        if not key or number(value) is None:
            raise MeasureError(f"{tokens[0]}: cannot read {token}")
        values[key] = number(value)
    if "w" not in values or not values["w"] > 0:
        raise MeasureError(f"{tokens[0]}: no width")
    # ngspice scales [id] and [gm] of a kit fet by m but not by mult (nfet_01v8 at tt), and Magic writes
    # neither, so a multiplied fet is refused rather than summed as one device
    if values.get("m", 1) != 1 or values.get("mult", 1) != 1:
        raise MeasureError(f"{tokens[0]}: a multiplier, which the sums over fingers do not take")
    return Device(tokens[0], model, nodes, values["w"])


def read_cell(path, name):
    """The first .subckt name in a netlist file, as ngspice takes it: title, ports, kit fets and wiring capacitors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    lines = _lines(path.read_text())
    name = name.lower()
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0] == ".subckt" and len(line.split()) > 1 and line.split()[1] == name), None)
    if start is None:
        raise MeasureError(f"{path} holds no subcircuit {name}")
    title = lines[start - 1][1:].strip() if start and lines[start - 1].startswith("*") else ""
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    devices, wiring = [], 0
    for line in lines[start + 1:]:
        tokens = line.split()
        if tokens[0] == ".ends":
            break
        if tokens[0] == ".subckt":
            raise MeasureError(f"{name} holds a subcircuit of its own, {tokens[1] if len(tokens) > 1 else ''}")
        if tokens[0].startswith(("*", ".")):
            continue
        if tokens[0][0] == "x":
            device = _device(tokens)
            if device:
                devices.append(device)
        elif tokens[0][0] == "c" and len(tokens) == 4:
            wiring += 1
    else:
        raise MeasureError(f"{name} has no .ends")
    if not devices:
        raise MeasureError(f"{name} holds no kit fet")
    return Cell(name, title, ports, devices, wiring)


def _net(node):
    # with "rc" parasitics a net's other pieces are NET__piece
    return node.split("__")[0]


def fingers(cell, role):
    """Every device of a role: its model, gate and body, and drain and source either way round.

    Magic writes each finger of a drawn fet as a device of its own and may exchange drain and source
    between fingers, so a role holds one device in the schematic and one a finger once extracted.
    """
    model = KIT + role.model.lower()
    ends = {role.drain.lower(), role.source.lower()}
    found = [device for device in cell.devices
             if device.model == model and _net(device.nodes[1]) == role.gate.lower()
             and _net(device.nodes[3]) == role.body.lower() and {_net(device.nodes[0]), _net(device.nodes[2])} == ends]
    if not found:
        raise MeasureError(f"{cell.name} holds no {role.model} with drain {role.drain}, gate {role.gate}, "
                           f"source {role.source} and body {role.body}")
    return found


def probe(instance, device):
    """The ngspice name of a kit fet's inner model card, for @...[id], [gm], [gds] and [vdsat]."""
    return f"@m.{instance}.{device.name}.m{device.model}"


def finger_sum(values, devices, instance, quantity):
    """Sum of one quantity (id, gm, gds) over a role's devices; values maps @...[quantity] names to numbers or arrays.

    ngspice's BSIM4 gives [id], [gm] and [gds] of a fet in its conducting orientation, with the same sign
    for a finger whose drain and source are exchanged, so the fingers add as they are. Two fingers of 5 um
    gave exactly the current and gm of one w=10 nf=2 device either way round (nfet_01v8 and pfet_01v8 at
    tt, with signoff's ngspice settings).
    """
    if not devices:
        raise MeasureError("no devices to sum over")
    total = 0
    for device in devices:
        name = f"{probe(instance, device)}[{quantity}]"
        if name not in values:
            raise MeasureError(f"no value of {name}")
        value = np.asarray(values[name], dtype=float)
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} is empty or holds a value that is not finite")
        total = total + value
    return total


def sum_lines(vector, terms):
    """ngspice lines that add the vectors in terms into vector, one term a line."""
    if not terms:
        raise MeasureError(f"nothing to add into {vector}")
    return [f"let {vector} = {terms[0]}"] + [f"let {vector} = {vector} + {term}" for term in terms[1:]]
