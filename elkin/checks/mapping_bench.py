# Mapping bench

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from elkin import cells, config, views
from elkin import paths as timed_paths
from elkin.checks.tables_bench import BenchError
from elkin.config import ConfigError
from elkin.engine import ROOT

DESIGNS = ROOT / "tests" / "cases" / "designs"
TOOLS = ("yosys", "iverilog", "vvp")
TIMEOUT_S = 300
MAX_INPUTS = 16
SETTLE_FLOOR_NS = 10
SHOWN_MISMATCHES = 10
COUNT = "mapping_count"

# Map with ABC's classic mapper, because its default &nf crashes on a library without a buffer cell
ABC_SCRIPT = "strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; dch -f; map\n"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
SELECT = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*(?::\s*\d+\s*)?\])?"
CONSTANT = r"\d+\s*'\s*(?:[bB][01_]+|[hH][0-9a-fA-F_]+|[dD][0-9_]+)"
TIMESCALE = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


@dataclasses.dataclass(frozen=True)
class Library:
    path: Path
    cells: tuple
    models: dict
    pins: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int


@dataclasses.dataclass(frozen=True)
class Netlist:
    instances: dict
    ties: int
    connections: int

    @property
    def count(self):
        return sum(self.instances.values())


@dataclasses.dataclass(frozen=True)
class Result:
    design: str
    cells: int
    vectors: int
    errors: int


def log(line):
    print(line, flush=True)


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


# Inputs

def find_tools(tools=TOOLS, bench="mapping"):
    found = {tool: shutil.which(tool) for tool in tools}
    missing = [tool for tool, path in found.items() if path is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH; the {bench} bench needs {', '.join(tools)}")
    return found


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"library {shown(path)} does not exist; write it first (elkin lib)")
    try:
        groups = parse_liberty(path.read_text()).get_groups("cell")
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the library {shown(path)}: {error}") from None
    names = [str(group.args[0]).strip('"') for group in groups if group.args]
    if not names:
        raise BenchError(f"library {shown(path)} holds no cell group")
    return tuple(names)


def library_pins(path):
    """Signal pins of each cell of a library, by name."""
    groups = parse_liberty(Path(path).read_text()).get_groups("cell")
    return {str(group.args[0]).strip('"'): {str(pin.args[0]).strip('"') for pin in group.get_groups("pin")}
            for group in groups if group.args}


def load_library(path, folder):
    names = library_cells(path)
    models = {name: Path(folder) / f"{name}.v" for name in names}
    missing = [str(shown(model)) for model in models.values() if not model.is_file()]
    if missing:
        raise BenchError(f"no Verilog model for a cell of {shown(path)}: {', '.join(missing)} missing")
    for name, model in models.items():
        if not re.search(rf"^\s*module\s+{re.escape(name)}\b", model.read_text(), re.M):
            raise BenchError(f"{shown(model)} does not define module {name}")
    return Library(Path(path), names, models, library_pins(path))


def find_designs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"design folder {shown(folder)} does not exist")
    designs = sorted(folder.glob("*.v"))
    if not designs:
        raise BenchError(f"design folder {shown(folder)} holds no .v design")
    for design in designs:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", design.stem):
            raise BenchError(f"design {shown(design)}: the file name must be its top module's name")
    return designs


def run_tool(command, folder, name, environment=None):
    """Run one tool with its output kept in FOLDER/NAME.log; a failure or a time-out raises."""
    log_path = Path(folder) / f"{name}.log"
    try:
        with open(log_path, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True,
                                    timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s (log {shown(log_path)})") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        lines = [line.strip() for line in text.splitlines()]
        errors = ([line for line in lines if line.startswith("ERROR:")]
                  or [line for line in lines if re.search(r"\berror\b", line, re.I)])
        detail = errors[-1] if errors else next((line for line in reversed(lines) if line), "no output")
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}: {detail} (log {shown(log_path)})")
    return text


# Transistor netlists

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


def netlist_ports(path):
    """Ports of every subcircuit of a SPICE netlist and of the files it includes."""
    try:
        return timed_paths.netlist_ports(path)
    except timed_paths.PathError as error:
        raise BenchError(str(error)) from None


def check_netlists(library, paths):
    """Match each library cell found in the transistor netlists to its Liberty pins and supplies."""
    found = {}
    for path in paths:
        found.update(netlist_ports(path))
    checked = [name for name in library.cells if name in found]
    if not checked:
        raise BenchError(f"no cell of {shown(library.path)} has a subcircuit in {', '.join(str(shown(path)) for path in paths)}")
    for name in checked:
        ports = set(found[name])
        wanted = library.pins[name] | SUPPLIES
        if ports != wanted:
            raise BenchError(f"{name}: the transistor netlist has ports {' '.join(sorted(ports))}, the library "
                             f"{' '.join(sorted(wanted))}")
    log(f"mapping: ports of {', '.join(checked)} match between the library and the transistor netlist")
    return checked


def default_netlists(library, cells_folder):
    """The netlist that signoff names, or else each library cell's committed netlist that exists."""
    named = os.environ.get("SIGNOFF_NETLIST")
    if named:
        return [Path(named)]
    return [path for path in (Path(cells_folder) / f"{name}.spice" for name in library.cells) if path.is_file()]


# Synthesis

def yosys_script(design, top, library, script):
    quoted = f'"{library}"'
    return "\n".join([
        f"read_liberty -lib {quoted}",
        f'read_verilog "{design}"',
        f"hierarchy -check -top {top}",
        "flatten -noscopeinfo",
        f"synth -top {top}",
        f'abc -script "{script}" -liberty {quoted}',
        "opt_clean",
        f"rename {top} {top}_mapped",
        f"stat -liberty {quoted}",
        "check -assert",
        "write_verilog -noattr -noexpr mapped.v",
        "write_json mapped.json",
    ]) + "\n"


def synthesise(yosys, design, library, folder):
    top = design.stem
    script = folder.resolve() / "mapping.abc"
    script.write_text(ABC_SCRIPT)
    (folder / "mapping.ys").write_text(yosys_script(design.resolve(), top, library.path.resolve(), script))

    # Give Yosys its own temporary folder, because its Liberty cache in /tmp is keyed on the path and a whole-second
    # mtime, and would hand ABC a stale copy of a library rewritten at the same path
    with tempfile.TemporaryDirectory(prefix="mapping_yosys_") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        run_tool([yosys, "-s", "mapping.ys"], folder, "yosys", environment)
    return top


def read_ports(path, module):
    try:
        design = json.loads(Path(path).read_text())
        entries = design["modules"][module]["ports"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"cannot read the ports of {module} from {shown(path)}: {error!r}") from None
    ports = [Port(name, entry.get("direction"), len(entry.get("bits", []))) for name, entry in entries.items()]
    for port in ports:
        if port.direction not in ("input", "output") or port.width < 1:
            raise BenchError(f"{module}: port {port.name} is {port.direction} of width {port.width}; the bench takes "
                             f"inputs and outputs only")
    return ports


def json_cells(path, module):
    try:
        return len(json.loads(Path(path).read_text())["modules"][module]["cells"])
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"cannot read the cells of {module} from {shown(path)}: {error!r}") from None


def plain_value(text):
    """Whether an assigned value is only nets and constants, with no operator."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        parts = [part.strip() for part in text[1:-1].split(",")]
    else:
        parts = [text]
    return all(re.fullmatch(SELECT, part) or re.fullmatch(CONSTANT, part) for part in parts)


def read_netlist(text, module, allowed):
    """Count the instances of a mapped netlist, failing on any cell that is not in ALLOWED or any logic in assigns."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if [name for name, _, _ in modules] != [module]:
        raise BenchError(f"the mapped netlist holds modules {[name for name, _, _ in modules]}, not {module} alone")
    body = modules[0][2]

    instances, ties, connections, foreign = {}, 0, 0, {}
    for statement in (part.strip() for part in body.split(";")):
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
        if assign:
            if re.search(r"'\s*[bhdBHD][0-9a-fA-F_]*[xXzZ?]", assign[2]):
                raise BenchError(f"the mapped netlist drives an undefined constant: assign {assign[1]} = {assign[2]}")
            if not (re.fullmatch(SELECT, assign[1]) or assign[1].startswith("{")) or not plain_value(assign[2]):
                raise BenchError(f"the mapped netlist computes logic outside the library: assign {assign[1]} = "
                                 f"{assign[2]}")
            if re.search(CONSTANT, assign[2]):
                ties += 1
            else:
                connections += 1
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+(?:#\s*\(.*?\)\s*)?({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not instance:
            raise BenchError(f"cannot read the mapped netlist statement {' '.join(statement.split())[:80]!r}")
        kind = instance[1].lstrip("\\")
        if kind in allowed:
            instances[kind] = instances.get(kind, 0) + 1
        else:
            foreign[kind] = foreign.get(kind, 0) + 1
    if foreign:
        listed = ", ".join(f"{kind} ({count})" for kind, count in sorted(foreign.items()))
        raise BenchError(f"the mapped netlist uses cells that are not in the library: {listed}")
    return Netlist(instances, ties, connections)


# Simulation

def specify_delay_ns(model):
    """The longest specify path delay of a cell model, in ns."""
    text = Path(model).read_text()
    factor = 1.0
    timescale = re.search(r"`timescale\s+(\d+)\s*([munpf]?s)\s*/", text)
    if timescale:
        factor = int(timescale[1]) * TIMESCALE[timescale[2]]
    delays = [0.0]
    for match in re.finditer(r"\(\s*[^()]*?(?:=>|\*>)[^()]*?\)\s*=\s*([^;]*);", text):
        for value in match[1].strip().strip("()").split(","):
            try:
                delays.append(float(value.split(":")[-1]) * factor)
            except ValueError:
                raise BenchError(f"{shown(model)}: cannot read the path delay {match[0]!r}") from None
    return max(delays)


def settle_ns(library, netlist):
    """Wait per vector: the floor, or every instance in series at the slowest path delay of the cells used."""
    slowest = max((specify_delay_ns(library.models[kind]) for kind in netlist.instances), default=0.0)
    return max(SETTLE_FLOOR_NS, math.ceil(netlist.count * slowest))


def testbench(top, ports, settle):
    inputs = [port for port in ports if port.direction == "input"]
    outputs = [port for port in ports if port.direction == "output"]
    width = sum(port.width for port in inputs)
    if width > MAX_INPUTS:
        raise BenchError(f"{top} has {width} input bits; the bench applies every vector, up to {MAX_INPUTS} bits")
    if not inputs or not outputs:
        raise BenchError(f"{top} needs at least one input and one output")

    # Slice the vector across the inputs in port order
    slices, low = {}, 0
    for port in inputs:
        high = low + port.width - 1
        slices[port.name] = f"vector[{high}:{low}]" if port.width > 1 else f"vector[{low}]"
        low = high + 1

    def connections(prefix):
        pins = [f".{port.name}({slices[port.name]})" for port in inputs]
        pins += [f".{port.name}({prefix}_{port.name})" for port in outputs]
        return ",\n        ".join(pins)

    lines = ["`timescale 1ns/1ps", "", "module mapping_testbench;", f"    reg [{width - 1}:0] vector;",
             "    integer index, bit_index, errors;"]
    for port in outputs:
        lines.append(f"    wire [{port.width - 1}:0] source_{port.name}, mapped_{port.name};")
    lines += ["", f"    {top} source (", f"        {connections('source')}", "    );", "",
              f"    {top}_mapped mapped (", f"        {connections('mapped')}", "    );", ""]
    lines += ["    initial begin", "        errors = 0;", f"        for (index = 0; index < {2 ** width}; "
              f"index = index + 1) begin", "            vector = index;", f"            #{settle};"]
    for port in outputs:
        source, mapped = f"source_{port.name}[bit_index]", f"mapped_{port.name}[bit_index]"
        lines += [
            f"            for (bit_index = 0; bit_index < {port.width}; bit_index = bit_index + 1)",
            f"                if ({mapped} !== {source} || ({source} !== 1'b0 && {source} !== 1'b1)) begin",
            "                    errors = errors + 1;",
            f"                    if (errors <= {SHOWN_MISMATCHES})",
            f"                        $display(\"mismatch: vector %0d {port.name}[%0d] source %b mapped %b\", index, "
            f"bit_index, {source}, {mapped});",
            "                end",
        ]
    lines += ["        end", f"        $display(\"{COUNT} vectors=%0d errors=%0d\", index, errors);",
              "        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n", 2 ** width


def read_count(text, vectors):
    """The error count of a simulation log; a missing, repeated or garbled count line raises."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(COUNT)]
    if not lines:
        raise BenchError(f"the simulation printed no {COUNT} line")
    if len(lines) > 1:
        raise BenchError(f"the simulation printed {len(lines)} {COUNT} lines")
    match = re.fullmatch(rf"{COUNT} vectors=(\d+) errors=(\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled count line {lines[0]!r}")
    if int(match[1]) != vectors:
        raise BenchError(f"the simulation applied {match[1]} vectors, not {vectors}")
    return int(match[2])


def simulate(tools, design, top, ports, library, netlist, folder):
    settle = settle_ns(library, netlist)
    text, vectors = testbench(top, ports, settle)
    (folder / "testbench.v").write_text(text)
    log(f"{top}: {vectors} vectors, {settle} ns each")

    # Compile with -gspecify, because Icarus drops the models' path delays without it
    sources = ["testbench.v", str(design.resolve()), "mapped.v", *(str(model.resolve())
                                                                  for model in library.models.values())]
    run_tool([tools["iverilog"], "-g2012", "-gspecify", "-s", "mapping_testbench", "-o", "mapping.vvp", *sources],
             folder, "iverilog")
    output = run_tool([tools["vvp"], "-n", "mapping.vvp"], folder, "vvp")
    for line in output.splitlines():
        if line.startswith("mismatch:"):
            log(f"{top}: {line}")
    return vectors, read_count(output, vectors)


# Bench

def map_design(tools, design, library, work):
    folder = Path(work) / design.stem
    folder.mkdir(parents=True, exist_ok=True)
    log(f"{design.stem}: mapping {shown(design)} in {shown(folder)}")
    top = synthesise(tools["yosys"], design, library, folder)
    module = f"{top}_mapped"

    # Check the netlist against the library and against Yosys's own cell count
    netlist = read_netlist((folder / "mapped.v").read_text(), module, set(library.cells))
    reported = json_cells(folder / "mapped.json", module)
    if reported != netlist.count:
        raise BenchError(f"{top}: the mapped netlist reads as {netlist.count} instances, Yosys reports {reported}")
    used = ", ".join(f"{kind} {count}" for kind, count in sorted(netlist.instances.items()))
    log(f"{top}: {netlist.count} cells ({used or 'none'}), {netlist.ties} constant ties, "
        f"{netlist.connections} plain assigns")

    ports = read_ports(folder / "mapped.json", module)
    vectors, errors = simulate(tools, design, top, ports, library, netlist, folder)
    log(f"{top}: {errors} mismatched output bits over {vectors} vectors")
    print(f"{top}_cells = {netlist.count}")
    print(f"{top}_vectors = {vectors}")
    print(f"{top}_errors = {errors}", flush=True)
    return Result(top, netlist.count, vectors, errors)


def bench(library_path, designs_folder, cells_folder, work, netlists=None):
    tools = find_tools()
    library = load_library(library_path, cells_folder)
    designs = find_designs(designs_folder)
    checked = check_netlists(library, netlists if netlists is not None else default_netlists(library, cells_folder))
    print(f"mapping_netlist_cells = {len(checked)}")
    log(f"mapping: library {shown(library.path)} with {len(library.cells)} cells ({', '.join(library.cells)}), "
        f"models from {shown(cells_folder)}")
    log(f"mapping: {len(designs)} designs, work in {shown(work)}")
    results = [map_design(tools, design, library, work) for design in designs]
    total = sum(result.errors for result in results)
    print(f"mapping_errors = {total}", flush=True)
    return results


def default_library(corner):
    return views.library_path(config.load(corner=corner))


def default_work(corner):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "mapping" / corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map small designs with the written library and simulate them "
                                                 "against their source.")
    parser.add_argument("--lib", type=Path,
                        help="Liberty library (default: the written library of $SIGNOFF_CORNER, else tt)")
    parser.add_argument("--designs", type=Path, default=DESIGNS,
                        help="folder of designs, one top module per NAME.v (default %(default)s)")
    parser.add_argument("--cells", type=Path, default=cells.CELLS,
                        help="folder of the cells' Verilog models NAME.v (default %(default)s)")
    parser.add_argument("--netlist", type=Path, action="append",
                        help="transistor netlist whose cells' ports must match the library (default "
                             "$SIGNOFF_NETLIST, else cells/CELL.spice of each library cell)")
    parser.add_argument("--work", type=Path,
                        help="folder for scripts, netlists and logs (default $SIGNOFF_DIR, else build/mapping/CORNER)")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER") or "tt"
    try:
        library = args.lib or default_library(corner)
        work = args.work or default_work(corner)
        Path(work).mkdir(parents=True, exist_ok=True)
        bench(library, args.designs, args.cells, work, args.netlist)
    except (BenchError, ConfigError, OSError) as error:
        print(f"mapping: FAIL, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
