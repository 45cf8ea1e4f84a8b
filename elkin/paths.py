# Timed paths and their transistor twins

import dataclasses
import os
import re
from pathlib import Path

from . import cells
from .config import ConfigError
from .engine import ROOT

INPUT = "din"
OUTPUT = "dout"
ZERO = "1'b0"
ONE = "1'b1"
RAILS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CELL_OUTPUT = "Y"

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
KEYWORDS = {"module", "endmodule", "input", "output", "wire", "inout", "assign", "reg"}


class PathError(ConfigError):
    """A path netlist that ELKIN cannot turn into a twin."""


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    # (pin, net), where the net is a name, ZERO, ONE or None for an open output
    pins: tuple
    line: int

    def net(self, pin):
        return dict(self.pins)[pin]


@dataclasses.dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    source: str
    net: str


@dataclasses.dataclass(frozen=True)
class TimedPath:
    name: str
    source: Path
    instances: tuple
    wires: tuple
    # Level of every net at din = 0 and at din = 1
    low: dict
    high: dict
    stages: tuple

    @property
    def nets(self):
        """The nets of the route from din to dout, in order."""
        return (INPUT, *(stage.net for stage in self.stages))

    @property
    def cells(self):
        return sorted({instance.cell for instance in self.instances})

    def edge(self, net, din_edge):
        """The edge of a net that follows a din edge."""
        before, after = (self.low, self.high) if din_edge == "rise" else (self.high, self.low)
        if before[net] == after[net]:
            raise PathError(f"{self.name}: net {net} does not switch")
        return "rise" if after[net] > before[net] else "fall"

    def describe(self):
        return " -> ".join(f"{stage.instance} {stage.cell} {stage.pin}" for stage in self.stages)


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


# Reading

def statements(text):
    """(line, text) of each statement, comments blanked with their line breaks kept."""
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match[0]), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    position = 0
    for match in re.finditer(r";|\bendmodule\b", text):
        body = text[position:match.start()] if match[0] == ";" else text[position:match.end()]
        stripped = body.strip()
        if stripped:
            start = position + len(body) - len(body.lstrip())
            found.append((text.count("\n", 0, start) + 1, " ".join(stripped.split())))
        position = match.end()
    rest = text[position:]
    if rest.strip():
        start = position + len(rest) - len(rest.lstrip())
        found.append((text.count("\n", 0, start) + 1, " ".join(rest.split())))
    return found


def names(text):
    parts = [part.strip() for part in text.split(",")]
    if not all(re.fullmatch(NAME, part) for part in parts):
        return None
    return parts


def connections(text):
    """(pin, net) of a named connection list, or None when it is not one."""
    found = []
    if not text.strip():
        return found
    for part in text.split(","):
        match = re.fullmatch(rf"\s*\.\s*({NAME})\s*\(\s*({NAME}|\d+\s*'\s*[bBdDhH]\s*\w+)?\s*\)\s*", part)
        if not match:
            return None
        found.append((match[1], match[2] and re.sub(r"\s+", "", match[2])))
    return found


def read_path(source):
    """The path of one structural netlist, every refusal naming the file and line."""
    source = Path(source)
    if not source.is_file():
        raise PathError(f"path netlist {shown(source)} does not exist")
    where = shown(source)
    found = statements(source.read_text(errors="replace"))

    def refuse(line, message):
        raise PathError(f"{where}:{line}: {message}")

    # Read the module header
    if not found:
        raise PathError(f"{where}: the file holds no module")
    line, text = found[0]
    header = re.fullmatch(rf"module ({NAME}) ?\(([^()]*)\)", text)
    if not header:
        refuse(line, f"cannot read {text[:60]!r} as a module header")
    module = header[1]
    if module != source.stem:
        refuse(line, f"module {module} is not named after its file, {source.name}")
    ports = names(header[2])
    if ports is None:
        refuse(line, f"cannot read the port list of module {module}")
    if found[-1][1] != "endmodule":
        refuse(found[-1][0], f"cannot read {found[-1][1][:60]!r}, where endmodule should close the module")

    # Read declarations and instances
    declared, inputs, outputs, wires = {}, [], [], []
    instances = []
    for line, text in found[1:-1]:
        declaration = re.fullmatch(r"(input|output|wire) (.+)", text)
        if declaration:
            listed = names(declaration[2])
            if listed is None:
                refuse(line, f"cannot read the {declaration[1]} declaration {text[:60]!r}; every net is one bit")
            for net in listed:
                if net in declared:
                    refuse(line, f"net {net} is declared twice")
                declared[net] = line
            {"input": inputs, "output": outputs, "wire": wires}[declaration[1]].extend(listed)
            continue
        instance = re.fullmatch(rf"({NAME}) ({NAME}) ?\((.*)\)", text)
        pins = connections(instance[3]) if instance else None
        if not instance or pins is None or instance[1] in KEYWORDS:
            refuse(line, f"cannot read {text[:60]!r}; an instance connects its pins by name, .PIN(net)")
        instances.append(check_instance(instance[1], instance[2], pins, line, refuse))

    # Check the ports and names
    if inputs != [INPUT] or outputs != [OUTPUT]:
        refuse(found[0][0], f"module {module} must have exactly the input {INPUT} and the output {OUTPUT}")
    if sorted(ports) != sorted([INPUT, OUTPUT]):
        refuse(found[0][0], f"module {module} lists the ports {', '.join(ports)}, not {INPUT} and {OUTPUT}")
    check_names(declared, instances, refuse)

    # Check drivers and loads
    drivers = {INPUT: 0}
    users = {OUTPUT: found[0][0]}
    for instance in instances:
        for pin, net in instance.pins:
            if net in (ZERO, ONE, None):
                continue
            if net not in declared:
                refuse(instance.line, f"{instance.name} {pin} uses net {net}, which is never declared")
            if pin == CELL_OUTPUT:
                if net == INPUT:
                    refuse(instance.line, f"{instance.name} drives the input {INPUT}")
                if net in drivers:
                    first = f"the instance on line {drivers[net]}" if drivers[net] else f"the input {INPUT}"
                    refuse(instance.line, f"net {net} is driven twice, by {instance.name} and by {first}")
                drivers[net] = instance.line
            else:
                users.setdefault(net, instance.line)
    for net, line in users.items():
        if net not in drivers:
            refuse(line, f"net {net} is used but has no driver")

    # Evaluate both levels of din and follow the route
    low = evaluate(module, instances, 0)
    high = evaluate(module, instances, 1)
    if low[OUTPUT] == high[OUTPUT]:
        raise PathError(f"path {module} ({where}): {OUTPUT} is {low[OUTPUT]} at both {INPUT} = 0 and {INPUT} = 1, "
                        f"so it never switches")
    path = TimedPath(module, source, tuple(instances), tuple(wires), low, high, route(module, instances))
    for net in path.nets:
        path.edge(net, "rise")
    return path


def check_instance(cell_name, name, pins, line, refuse):
    try:
        cell = cells.topology(cell_name)
    except ConfigError:
        refuse(line, f"unknown cell {cell_name} (known: {', '.join(cells.TOPOLOGIES)})")
    known = (*cell.inputs, CELL_OUTPUT)
    seen = set()
    for pin, net in pins:
        if pin not in known:
            refuse(line, f"{name}: {cell_name} has no pin {pin} (pins: {', '.join(known)})")
        if pin in seen:
            refuse(line, f"{name}: pin {pin} is connected twice")
        seen.add(pin)
        if net is not None and "'" in net and net not in (ZERO, ONE):
            refuse(line, f"{name} {pin}: the constant {net} is neither {ZERO} nor {ONE}")
        if pin == CELL_OUTPUT and net in (ZERO, ONE):
            refuse(line, f"{name}: output {pin} is tied to {net}")
    for pin in cell.inputs:
        if dict(pins).get(pin) is None:
            refuse(line, f"{name}: input {pin} of {cell_name} is left unconnected")
    if CELL_OUTPUT not in seen:
        refuse(line, f"{name}: output {CELL_OUTPUT} is not listed; write .{CELL_OUTPUT}() for an open output")
    return Instance(name, cell_name, tuple(pins), line)


def check_names(declared, instances, refuse):
    """Refuse names that SPICE would merge, because its node and instance names ignore case."""
    seen = {}
    for instance in instances:
        if instance.name.lower() in seen:
            refuse(instance.line, f"instance {instance.name} clashes with instance {seen[instance.name.lower()]}, "
                                  f"and SPICE ignores case")
        seen[instance.name.lower()] = instance.name
    nodes = {rail.lower(): f"rail {rail}" for rail in RAILS.values()}
    for net in declared:
        if net.lower() in nodes:
            refuse(declared[net], f"net {net} clashes with {nodes[net.lower()]}, and SPICE ignores case")
        nodes[net.lower()] = f"net {net}"
    for instance in instances:
        if instance.net(CELL_OUTPUT) is None:
            node = f"{instance.name}_open"
            if node.lower() in nodes:
                refuse(instance.line, f"the open output of {instance.name} would be node {node}, which clashes "
                                      f"with {nodes[node.lower()]}")
            nodes[node.lower()] = f"the open output of {instance.name}"


def evaluate(module, instances, level):
    """Level of every net at one din level, each cell evaluated once its inputs are known."""
    known = {INPUT: level}
    waiting = list(instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in (ZERO, ONE) or net in known for pin, net in instance.pins if pin != CELL_OUTPUT)]
        if not ready:
            raise PathError(f"path {module}: {', '.join(instance.name for instance in waiting)} form a loop")
        for instance in ready:
            cell = cells.topology(instance.cell)
            values = {pin: 0 if net == ZERO else 1 if net == ONE else known[net]
                      for pin, net in instance.pins if pin != CELL_OUTPUT}
            output = instance.net(CELL_OUTPUT)
            if output is not None:
                known[output] = cell.logic(values)
            waiting.remove(instance)
    return known


def route(module, instances):
    """The stages from din to dout; a path has exactly one route."""
    found = []

    def follow(net, stages):
        if net == OUTPUT:
            found.append(tuple(stages))
            return
        for instance in instances:
            output = instance.net(CELL_OUTPUT)
            for pin, source in instance.pins:
                if pin != CELL_OUTPUT and source == net and output is not None:
                    follow(output, [*stages, Stage(instance.name, instance.cell, pin, net, output)])

    follow(INPUT, [])
    if len(found) != 1:
        raise PathError(f"path {module}: {len(found)} routes lead from {INPUT} to {OUTPUT}, where a timed path has one")
    return found[0]


def read_paths(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PathError(f"path folder {shown(folder)} does not exist")
    sources = sorted(folder.glob("*.v"))
    if not sources:
        raise PathError(f"path folder {shown(folder)} holds no .v netlist")
    return [read_path(source) for source in sources]


# Twins

def netlist_ports(path, seen=None):
    """Ports of every subcircuit of a SPICE netlist and of the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"cell netlist {shown(path)} does not exist")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
        elif len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            included = Path(os.path.expandvars(words[1].strip("\"'")))
            found.update(netlist_ports(included if included.is_absolute() else path.parent / included, seen))
    return found


def committed_ports(names, folder=cells.CELLS):
    """Ports of each named cell, from its committed netlist."""
    found = {}
    for name in names:
        ports = netlist_ports(Path(folder) / f"{name}.spice")
        if name not in ports:
            raise PathError(f"{shown(Path(folder) / f'{name}.spice')} defines no subcircuit {name}")
        found[name] = ports[name]
    return found


def twin(path, ports, generator):
    """The SPICE subcircuit of a path, each cell instantiated in its netlist's port order."""
    lines = [f"* {path.name}: generated by {generator} from {shown(path.source)}",
             f".subckt {path.name} {INPUT} {OUTPUT} VPWR VGND"]
    for instance in path.instances:
        if instance.cell not in ports:
            raise PathError(f"{path.name}: no netlist gives the ports of {instance.cell}")
        order = ports[instance.cell]
        nodes = dict(RAILS)
        for pin, net in instance.pins:
            nodes[pin] = {ZERO: "VGND", ONE: "VPWR", None: f"{instance.name}_open"}.get(net, net)
        missing = [port for port in order if port not in nodes]
        unknown = [pin for pin, _ in instance.pins if pin not in order]
        if missing or unknown:
            raise PathError(f"{path.name} {instance.name}: the {instance.cell} subcircuit has the ports "
                            f"{' '.join(order)}, and the instance connects {' '.join(pin for pin, _ in instance.pins)}")
        lines.append(f"x{instance.name} {' '.join(nodes[port] for port in order)} {instance.cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_twins(paths, folder, ports, generator):
    """Write each path's twin to FOLDER/PATH.spice and give the files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path in paths:
        target = folder / f"{path.name}.spice"
        target.write_text(twin(path, ports, generator))
        written.append(target)
    return written
