# Team cells: topologies, stack-rule sizing and netlists

import dataclasses
import itertools
import re

from .config import ConfigError
from .devices import check_width, junctions
from .engine import ROOT

CELLS = ROOT / "cells"
RAILS = {"n": ("VGND", "VNB"), "p": ("VPWR", "VPB")}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    stack: int
    width: float = 0.0


@dataclasses.dataclass(frozen=True)
class Topology:
    """A single-stage static cell: the pull-down as a series-parallel tree, the pull-up its dual."""

    name: str
    inputs: tuple
    pulldown: tuple
    strength: int = 1

    def logic(self, values):
        return int(not conducts(self.pulldown, values))

    @property
    def function(self):
        return "!" + expression(self.pulldown, LIBERTY)

    @property
    def verilog_function(self):
        return "~" + expression(self.pulldown, VERILOG)

    def unsized(self):
        """Devices at their stack heights, and the internal nets that are shared strips."""
        placed, nodes = [], set()
        counter = (f"n{index}" for index in itertools.count(1))
        place(self.pulldown, "Y", "VGND", "n", 0, counter, placed, nodes)
        counter = (f"p{index}" for index in itertools.count(1))
        place(dual(self.pulldown), "Y", "VPWR", "p", 0, counter, placed, nodes)
        return placed, nodes


@dataclasses.dataclass(frozen=True)
class Mux:
    """Y = S ? A1 : A0 from input inverters, two transmission gates onto m and an output inverter."""

    name: str
    inputs: tuple = ("A0", "A1", "S")
    strength: int = 1

    def logic(self, values):
        return int(values["A1"] if values["S"] else values["A0"])

    @property
    def function(self):
        return "(A0&!S)|(A1&S)"

    @property
    def verilog_function(self):
        return "(A0 & ~S) | (A1 & S)"

    def unsized(self):
        placed = [
            # Input inverters
            Device("MNI0", "n", "a0b", "A0", "VGND", 2), Device("MPI0", "p", "a0b", "A0", "VPWR", 2),
            Device("MNI1", "n", "a1b", "A1", "VGND", 2), Device("MPI1", "p", "a1b", "A1", "VPWR", 2),

            # Select inverter
            Device("MNS", "n", "sb", "S", "VGND", 1), Device("MPS", "p", "sb", "S", "VPWR", 1),

            # Transmission gates, TG0 on while S = 0. Each input inverter reaches m through one
            # of them, so both sit on a two-high path and take its width.
            Device("MNT0", "n", "m", "sb", "a0b", 2), Device("MPT0", "p", "m", "S", "a0b", 2),
            Device("MNT1", "n", "m", "S", "a1b", 2), Device("MPT1", "p", "m", "sb", "a1b", 2),

            # Output inverter
            Device("MNO", "n", "Y", "m", "VGND", 1), Device("MPO", "p", "Y", "m", "VPWR", 1),
        ]
        return placed, shared_nets(placed, (*self.inputs, "Y", *RAILS["n"], *RAILS["p"]))


def shared_nets(placed, ports):
    """Internal nets where every device kind that touches them has two terminals on them."""
    terminals = {}
    for device in placed:
        for net in (device.drain, device.source):
            if net not in ports:
                terminals.setdefault(net, {}).setdefault(device.kind, 0)
                terminals[net][device.kind] += 1
    return {net for net, kinds in terminals.items() if all(count >= 2 for count in kinds.values())}


def conducts(tree, values):
    kind, *parts = tree
    if kind == "pin":
        return bool(values[parts[0]])
    results = [conducts(part, values) for part in parts]
    return all(results) if kind == "series" else any(results)


LIBERTY = {"series": "&", "parallel": "|"}
VERILOG = {"series": " & ", "parallel": " | "}


def expression(tree, joiners):
    kind, *parts = tree
    if kind == "pin":
        return parts[0]
    return "(" + joiners[kind].join(expression(part, joiners) for part in parts) + ")"


def dual(tree):
    kind, *parts = tree
    if kind == "pin":
        return tree
    return ("parallel" if kind == "series" else "series", *[dual(part) for part in parts])


def depth(tree):
    """Devices on the longest series path through the tree."""
    kind, *parts = tree
    if kind == "pin":
        return 1
    depths = [depth(part) for part in parts]
    return sum(depths) if kind == "series" else max(depths)


def place(tree, top, bottom, kind, outside, names, devices, nodes):
    """Devices of a tree between two nets; outside counts the series devices beyond the tree."""
    node, *parts = tree
    if node == "pin":
        index = sum(1 for device in devices if device.kind == kind)
        devices.append(Device(f"M{kind.upper()}{index}", kind, top, parts[0], bottom, outside + 1))
        return
    if node == "parallel":
        for part in parts:
            place(part, top, bottom, kind, outside, names, devices, nodes)
        return
    total = sum(depth(part) for part in parts)
    for number, part in enumerate(parts):
        lower = bottom if number == len(parts) - 1 else next(names)
        if lower != bottom:
            nodes.add(lower)
        place(part, top, lower, kind, outside + total - depth(part), names, devices, nodes)
        top = lower


TOPOLOGIES = {
    "inv_x1": Topology("inv_x1", ("A",), ("pin", "A")),
    "inv_x4": Topology("inv_x4", ("A",), ("pin", "A"), strength=4),
    "nand3_x1": Topology("nand3_x1", ("A", "B", "C"), ("series", ("pin", "A"), ("pin", "B"), ("pin", "C"))),
    "nor2_x2": Topology("nor2_x2", ("A", "B"), ("parallel", ("pin", "A"), ("pin", "B")), strength=2),
    # B1 comes first, so its dual puts B1's single PMOS on Y and the A1/A2 pair at VPWR
    "aoi21_x1": Topology("aoi21_x1", ("A1", "A2", "B1"),
                         ("parallel", ("pin", "B1"), ("series", ("pin", "A1"), ("pin", "A2")))),
    "mux2_x1": Mux("mux2_x1"),
}


def topology(name):
    if name not in TOPOLOGIES:
        raise ConfigError(f"unknown cell {name!r} (known: {', '.join(TOPOLOGIES)})")
    return TOPOLOGIES[name]


def devices(cell, mu, settings):
    """Sized devices of a cell: width k W_u (NMOS) or k mu W_u (PMOS) on a k-high path, times the strength."""
    unit = settings["cells"]["unit_width_um"]
    step = settings["cells"]["width_step_um"]
    placed, nodes = cell.unsized()
    sized = []
    for device in placed:
        ratio = 1.0 if device.kind == "n" else mu
        width = round(device.stack * ratio * unit * cell.strength / step) * step
        check_width(width, settings, f"{cell.name} {device.name}")
        sized.append(dataclasses.replace(device, width=round(width, 6)))
    return sized, nodes


def netlist(cell, mu, settings, generator):
    sized, internal = devices(cell, mu, settings)
    kit = settings["kit"]
    length = settings["cells"]["length_um"]
    ports = [*cell.inputs, "Y", "VPWR", "VGND", "VPB", "VNB"]
    lines = [f"* {cell.name}: generated by {generator}", f".subckt {cell.name} {' '.join(ports)}"]
    for device in sized:
        rail, bulk = RAILS[device.kind]
        model = kit["nmos"] if device.kind == "n" else kit["pmos"]
        shape = junctions(device.width, settings,
                          source="shared" if device.source in internal else "contacted",
                          drain="shared" if device.drain in internal else "contacted")
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {bulk} {model} "
                     f"w={device.width:g} l={length:g} {shape}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def area(cell, mu, settings):
    """Active area in um^2: each device's width times its gate length and its two strips."""
    sized, internal = devices(cell, mu, settings)
    kit = settings["kit"]
    length = settings["cells"]["length_um"]
    total = 0.0
    for device in sized:
        strips = sum(kit["shared_diffusion_um"] / 2 if net in internal else kit["contacted_diffusion_um"]
                     for net in (device.source, device.drain))
        total += device.width * (length + strips)
    return total


DEVICE_LINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def read_netlist(text):
    """Devices of a committed netlist as (name, drain, gate, source, bulk, model, {parameter: value})."""
    found = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        parameters = dict(item.split("=", 1) for item in match[7].split())
        found.append((match[1], match[2], match[3], match[4], match[5], match[6],
                      {name.lower(): float(value) for name, value in parameters.items()}))
    return found


def stack_rule_errors(cell, text, mu, settings):
    """Devices of a netlist whose model, wiring or width differ from the stack-rule design, and missing ones."""
    expected = {device.name: device for device in devices(cell, mu, settings)[0]}
    errors = []
    seen = set()
    kit = settings["kit"]
    for name, drain, gate, source, bulk, model, parameters in read_netlist(text):
        device = expected.get(name)
        if device is None:
            errors.append(f"{cell.name}: device {name} is not in the topology")
            continue
        seen.add(name)
        wanted = (kit["nmos"] if device.kind == "n" else kit["pmos"], RAILS[device.kind][1])
        if (model.lower(), bulk) != (wanted[0].lower(), wanted[1]):
            errors.append(f"{cell.name}: device {name} is a {model} on {bulk}, not a {wanted[0]} on {wanted[1]}")
        if (drain, gate, source) != (device.drain, device.gate, device.source):
            errors.append(f"{cell.name}: device {name} is wired {drain} {gate} {source}, not {device.drain} {device.gate} {device.source}")
        if abs(parameters.get("w", -1) - device.width) > 1e-6:
            errors.append(f"{cell.name}: device {name} has w={parameters.get('w')} where the stack rule gives {device.width:g}")
    for name in expected:
        if name not in seen:
            errors.append(f"{cell.name}: device {name} is missing")
    return errors


def states(cell):
    """Every input vector as a {pin: 0 or 1} dict."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(vector, pins=None):
    pins = pins or list(vector)
    return "&".join(pin if vector[pin] else f"!{pin}" for pin in pins)
