# Timed paths: OpenSTA and SDF against direct transients

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elkin import cells, config, counts, engine, paths, views
from elkin.checks.energy_bench import read_library
from elkin.checks import mapping_bench
from elkin.checks.mapping_bench import run_tool, shown
from elkin.checks.sta_run import TCL, VALUE, read_values, run_sta
from elkin.checks.tables_bench import BenchError, signoff_environment
from elkin.config import ConfigError
from elkin.engine import ROOT, Engine, Run, SimulationError

CELL = "nand3_x1"
DECK = "path.sp"
TOOLS = ("sta", "iverilog", "vvp")
EDGES = ("rise", "fall")
KINDS = ("max", "min")

# Transient timing
LEAD_S = 0.1e-9
SETTLE_S = 2e-9
MAX_STEP_S = 1e-12
RAIL_FRACTION = 0.01

# OpenSTA prints its reports to 0.1 ps and the SDF to 1 fs
REPORT_DIGITS = 4
SDF_DIGITS = 6

# The testbench and the model copies run at 1 fs, the SDF's last digit, so no annotated
# delay is rounded again in the simulator
SIMULATION_PRECISION_PS = 1e-3
TESTBENCH_SETTLE_NS = 10
FLOAT_SLACK_PS = 1e-9

MARKER = re.compile(r"^elkin_report (\S+) (\d+) (rise|fall) (max|min)$")
ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,4})([v^])\s+(.+?)\s*$")
PIN = re.compile(r"^(\S+) \(([^()]+)\)$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
QUIET_LINES = re.compile(r"^\s*$|^-+$|^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$|^\(Path is unconstrained\)$")
TIMESCALE = re.compile(r"^`timescale\s+(\d+\s*[munpf]?s)\s*/\s*\d+\s*[munpf]?s\s*$", re.M)
TOOL_COMPLAINT = re.compile(r"\b(error|warning)\b", re.I)
COND_SKIPPED = re.compile(r"^SDF WARNING: .*: COND not supported\.$")


@dataclasses.dataclass(frozen=True)
class Point:
    """One pin row of a path report."""

    pin: str
    cell: str
    edge: str
    cap: float
    slew: float
    delay: float
    time: float


@dataclasses.dataclass(frozen=True)
class Report:
    path: str
    index: int
    edge: str
    kind: str
    points: tuple
    arrival_ns: float


@dataclasses.dataclass(frozen=True)
class Row:
    path: str
    slew: float
    edge: str
    sta_ps: float
    sdf_ps: float
    direct_ps: float
    arcs: int
    read_back_ps: float = None

    @property
    def error_pct(self):
        if not (math.isfinite(self.sta_ps) and math.isfinite(self.direct_ps)) or self.direct_ps <= 0:
            raise BenchError(f"{self.where}: no relative error of {self.sta_ps!r} ps against {self.direct_ps!r} ps")
        return 100 * (self.sta_ps - self.direct_ps) / self.direct_ps

    @property
    def allowed_ps(self):
        """The SDF's rounding on the path: half its last digit on each arc, and the simulation's precision."""
        return self.arcs * 0.5 * 10 ** -SDF_DIGITS * 1e3 + SIMULATION_PRECISION_PS

    @property
    def sdf_ratio(self):
        if not (math.isfinite(self.sta_ps) and math.isfinite(self.sdf_ps)):
            raise BenchError(f"{self.where}: no SDF agreement of {self.sdf_ps!r} ps against {self.sta_ps!r} ps")
        return abs(self.sdf_ps - self.sta_ps) / self.allowed_ps

    @property
    def read_back_ratio(self):
        if self.read_back_ps is None or not (math.isfinite(self.sta_ps) and math.isfinite(self.read_back_ps)):
            raise BenchError(f"{self.where}: no read-back agreement of {self.read_back_ps!r} ps against "
                             f"{self.sta_ps!r} ps")
        return abs(self.read_back_ps - self.sta_ps) / self.allowed_ps

    @property
    def where(self):
        return f"{self.path}, slew {self.slew:g} ns, din {self.edge}"


def log(line):
    print(line, flush=True)


# Inputs

def find_tools():
    return mapping_bench.find_tools(TOOLS, "path")


def chosen_slews(settings):
    """The smallest slew of the grid and the middle one, in ns."""
    slews = settings["grid"]["slews_ns"]
    return slews[0], slews[(len(slews) - 1) // 2]


def path_settings(settings):
    table = settings.get("paths")
    if not isinstance(table, dict):
        raise BenchError("config/sky130.toml has no [paths] table")
    folder, load = table.get("folder"), table.get("load_ff")
    if not isinstance(folder, str):
        raise BenchError(f"[paths] folder is {folder!r}, not a folder name")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not (math.isfinite(load) and load > 0):
        raise BenchError(f"[paths] load_ff is {load!r}, not a positive capacitance")
    return ROOT / folder, float(load)


def cell_netlists(netlist, names):
    """Netlists to include beside signoff's and the ports of every cell, each cell from one file only."""
    ports = paths.netlist_ports(netlist)
    if CELL not in ports:
        raise BenchError(f"{netlist} defines no subcircuit {CELL}, the cell this bench names")
    extra = []
    for name in names:
        if name in ports:
            continue
        committed = cells.CELLS / f"{name}.spice"
        ports.update(paths.committed_ports([name]))
        extra.append(committed)
    return extra, ports


# Direct transients

def ramp_s(library, slew_ns, edge):
    fractions = library.thresholds[edge]
    return slew_ns * 1e-9 * library.derate / (fractions["upper"] - fractions["lower"])


def deck_points(library, slews):
    if any(ramp_s(library, slew, "rise") != ramp_s(library, slew, "fall") for slew in slews):
        raise BenchError("the library's rise and fall slew thresholds differ, and the deck has one ramp for both")
    points = []
    for slew in slews:
        ramps = {edge: ramp_s(library, slew, edge) for edge in EDGES}
        phase = max(ramps.values()) + SETTLE_S
        stop = LEAD_S + 2 * phase
        points.append({"slew": f"{slew:g}", "ramp": f"{ramps['rise']:.6e}", "phase": f"{phase:.6e}",
                       "first": f"{LEAD_S:.6e}", "second": f"{LEAD_S + phase:.6e}", "stop": f"{stop:.6e}",
                       "end": f"{stop - 1e-12:.6e}", "step": f"{min(min(ramps.values()) / 10, MAX_STEP_S):.4e}"})
    return points


def deck_nets(path, library, vdd):
    nets = []
    for net in path.nets:
        node = net if net in (paths.INPUT, paths.OUTPUT) else f"xpath.{net}"
        kind = "input" if net == paths.INPUT else "output"
        found = {"node": node}
        for din_edge in EDGES:
            edge = path.edge(net, din_edge)
            found[din_edge] = edge
            found[f"{din_edge}_level"] = f"{library.thresholds[edge][kind] * vdd:.6g}"
        nets.append(found)
    return nets


def direct_run(path, twin, includes, options, library, vdd, load_ff, slews):
    points = deck_points(library, slews)
    deck = engine.render(DECK, path=path.name, includes=[*includes, f'.include "{twin}"'], options=options,
                         vdd=f"{vdd:g}", lead=f"{LEAD_S:.6e}", load=f"{load_ff * 1e-15:.6e}",
                         nets=deck_nets(path, library, vdd), points=points)
    names = tuple(f"{kind}{index}" for index in range(len(path.nets)) for kind in ("trise", "tfall", "vrise", "vfall"))
    return Run(f"paths {path.name}", deck, point_expected=names, points=len(slews), transients=len(slews),
               point_names=tuple(f"slew {slew:g} ns" for slew in slews), kind="bench")


def read_direct(path, result, slews, vdd):
    """{(slew index, din edge): [crossing of each route net in s]}, with every net settled at its level."""
    found = {}
    for index, slew in enumerate(slews):
        point = result.get("points", {}).get(str(index))
        where = f"{path.name} direct, slew {slew:g} ns"
        if point is None:
            raise BenchError(f"{where}: the run printed nothing")
        for din_edge, levels, crossing, settled in (("rise", path.high, "trise", "vrise"),
                                                     ("fall", path.low, "tfall", "vfall")):
            times = []
            for number, net in enumerate(path.nets):
                values = [point.get(f"{crossing}{number}"), point.get(f"{settled}{number}")]
                if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                    raise BenchError(f"{where}: net {net} after din {din_edge} has no finite crossing and level")
                if abs(values[1] - vdd * levels[net]) > RAIL_FRACTION * vdd:
                    raise BenchError(f"{where}: net {net} stands at {values[1]:.4f} V at the end of the din "
                                     f"{din_edge} phase, not at {vdd * levels[net]:g} V")
                times.append(float(values[0]))
            found[(index, din_edge)] = times
    return found


def direct_delays(pool, timed, twins, includes, options, library, vdd, load_ff, slews):
    runs = [direct_run(path, twins[path.name], includes, options, library, vdd, load_ff, slews) for path in timed]
    log(f"paths: {len(runs)} direct sessions, {sum(run.transients for run in runs)} transients")
    try:
        results = pool.run_all(runs, label="paths")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    log(f"paths: {pool.summary()}")
    return {path.name: read_direct(path, result, slews, vdd) for path, result in zip(timed, results)}


# OpenSTA

def sta_variables(path, library_path, library, slews, load_ff, folder):
    return {"top": path.name, "liberty": library_path, "netlist": path.source.resolve(), "folder": folder,
            "slews": " ".join(f"{slew * 1e-9 / library.time:g}" for slew in slews),
            "load": f"{load_ff * 1e-15 / library.capacitance:g}", "sdf_digits": SDF_DIGITS,
            "report_digits": REPORT_DIGITS}


def parse_row(line, where):
    match = ROW.match(line)
    if not match:
        return None
    numbers = [float(word) for word in match[1].split()]
    edge = "rise" if match[2] == "^" else "fall"
    pin = PIN.match(match[3])
    if pin is None:
        if match[3] != "input external delay" or len(numbers) != 2:
            raise BenchError(f"{where}: cannot read the report line {line.strip()!r}")
        return None
    cap = numbers[0] if len(numbers) == 4 else math.nan
    if len(numbers) < 3:
        raise BenchError(f"{where}: the report line {line.strip()!r} has no slew")
    slew, delay, time = numbers[-3:]
    return Point(pin[1], pin[2], edge, cap, slew, delay, time)


def read_reports(text, path, slews):
    """Path reports and figures of one OpenSTA log; a missing, repeated or unread section fails."""
    where = f"{path.name} OpenSTA"
    sections = {}
    current = None
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            key = (int(marker[2]), marker[3], marker[4])
            if marker[1] != path.name or key in sections:
                raise BenchError(f"{where}: unexpected report {line.strip()!r}")
            current = sections[key] = []
            continue
        if VALUE.match(line.strip()):
            current = None
            continue
        if current is None:
            if line.strip():
                raise BenchError(f"{where}: cannot read the line {line.strip()!r}")
            continue
        current.append(line)

    reports = {}
    for index, slew in enumerate(slews):
        for edge in EDGES:
            for kind in KINDS:
                label = f"{where}, slew {slew:g} ns, din {edge}, {kind} path"
                if (index, edge, kind) not in sections:
                    raise BenchError(f"{label}: the report is missing")
                reports[(index, edge, kind)] = read_report(sections[(index, edge, kind)], path, index, edge, kind,
                                                           label)
    extra = sorted(set(sections) - set(reports))
    if extra:
        raise BenchError(f"{where}: reports of slews or edges the bench did not ask for: {extra}")

    names = [figure_name(path, index, edge) for index in range(len(slews)) for edge in EDGES]
    figures = read_values(text, names, where)
    # The min path may come out faster, because OpenSTA keeps the least and the largest slew of
    # every arc into a pin, those its constants or whens disable included
    rounding = 0.5 * 10 ** -REPORT_DIGITS * 1e3 + FLOAT_SLACK_PS
    for index, slew in enumerate(slews):
        for edge in EDGES:
            figure = figures[figure_name(path, index, edge)]
            longest = reports[(index, edge, "max")].arrival_ns * 1e3
            shortest = reports[(index, edge, "min")].arrival_ns * 1e3
            if abs(longest - figure) > rounding:
                raise BenchError(f"{where}, slew {slew:g} ns, din {edge}: the max report gives "
                                 f"{longest:.4f} ps and the figure {figure:.6f} ps")
            if shortest > figure + rounding:
                raise BenchError(f"{where}, slew {slew:g} ns, din {edge}: the min report gives "
                                 f"{shortest:.4f} ps, later than the max path's {figure:.6f} ps")
    return reports, figures


def figure_name(path, index, edge):
    return f"{path.name}_slew{index}_{edge}_ps"


def read_report(lines, path, index, edge, kind, where):
    headers = {}
    points = []
    arrival = None
    for line in lines:
        stripped = line.strip()
        header = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)", stripped)
        if header:
            headers[header[1]] = header[2]
            continue
        found = ARRIVAL.match(line)
        if found:
            if arrival is not None:
                raise BenchError(f"{where}: two data arrival times")
            arrival = float(found[1])
            continue
        if QUIET_LINES.match(line):
            continue
        point = parse_row(line, where)
        if point is None and not ROW.match(line):
            raise BenchError(f"{where}: cannot read the report line {stripped!r}")
        if point is not None:
            points.append(point)
    if not headers.get("Startpoint", "").startswith(f"{paths.INPUT} ") or \
            not headers.get("Endpoint", "").startswith(f"{paths.OUTPUT} "):
        raise BenchError(f"{where}: the report runs from {headers.get('Startpoint')} to {headers.get('Endpoint')}")
    if headers.get("Path Type") != kind:
        raise BenchError(f"{where}: the report is of path type {headers.get('Path Type')}")
    if arrival is None:
        raise BenchError(f"{where}: the report has no data arrival time")

    # The report must follow the route, stage by stage, with the edges of the path's logic
    expected = [(paths.INPUT, "in", edge)]
    for stage in path.stages:
        expected.append((f"{stage.instance}/{stage.pin}", stage.cell, path.edge(stage.source, edge)))
        expected.append((f"{stage.instance}/{paths.CELL_OUTPUT}", stage.cell, path.edge(stage.net, edge)))
    expected.append((paths.OUTPUT, "out", path.edge(paths.OUTPUT, edge)))
    seen = [(point.pin, point.cell, point.edge) for point in points]
    if seen != expected:
        raise BenchError(f"{where}: the report runs through {seen}, where the path's route is {expected}")
    if abs(points[-1].time - arrival) > 1e-12:
        raise BenchError(f"{where}: the last pin arrives at {points[-1].time} and the report says {arrival}")
    return Report(path.name, index, edge, kind, tuple(points), arrival)


def timing(path, library_path, library, slews, load_ff, folder):
    folder.mkdir(parents=True, exist_ok=True)
    variables = sta_variables(path, library_path, library, slews, load_ff, folder)
    text = run_sta(TCL / "paths.tcl", folder, f"{path.name}_sta", variables)
    reports, figures = read_reports(text, path, slews)
    sdf = [folder / f"{path.name}_slew{index}.sdf" for index in range(len(slews))]
    missing = [str(shown(file)) for file in sdf if not file.is_file()]
    if missing:
        raise BenchError(f"{path.name}: OpenSTA wrote no {', '.join(missing)}")
    return reports, figures, sdf


def read_back(path, library_path, library, load_ff, sdf, folder):
    """Read each SDF into a fresh OpenSTA session, which must annotate every arc without a complaint."""
    variables = {"top": path.name, "liberty": library_path, "netlist": path.source.resolve(),
                 "load": f"{load_ff * 1e-15 / library.capacitance:g}",
                 "sdf_files": " ".join(str(file) for file in sdf)}
    text = run_sta(TCL / "paths_sdf.tcl", folder, f"{path.name}_read_sdf", variables)
    annotated = {}
    for index, file in enumerate(sdf):
        where = f"{path.name} SDF {file.name}"
        section = re.search(rf"^elkin_annotation {re.escape(path.name)} {index}$(.*?)(?=^elkin_annotation|\Z)",
                            text, re.M | re.S)
        if section is None:
            raise BenchError(f"{where}: OpenSTA printed no annotation report")
        totals = [line.split() for line in section[1].splitlines() if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", line)]
        if not totals:
            raise BenchError(f"{where}: the annotation report has no total")
        total, done, left = (int(word) for word in totals[-1])
        if left or done != total:
            raise BenchError(f"{where}: {left} of {total} arcs are not annotated")
        names = [f"{path.name}_slew{index}_{edge}_annotated_ps" for edge in EDGES]
        values = read_values(section[1], names, where)
        annotated[index] = {edge: values[f"{path.name}_slew{index}_{edge}_annotated_ps"] for edge in EDGES}
    return annotated


# SDF simulation

def model_copy(name, folder):
    """A cell's Verilog model at 1 fs precision, its units, logic and paths unchanged."""
    source = cells.CELLS / f"{name}.v"
    if not source.is_file():
        raise BenchError(f"{shown(source)} does not exist; write it first (elkin lib)")
    text = source.read_text()
    lines = TIMESCALE.findall(text)
    if len(lines) != 1:
        raise BenchError(f"{shown(source)} holds {len(lines)} timescale lines where the bench reads one")
    copied = TIMESCALE.sub(lambda match: f"`timescale {match[1]}/1fs", text)
    target = folder / f"{name}.v"
    target.write_text(f"// Generated by elkin.checks.path_bench from {shown(source)}, its precision set to 1 fs\n"
                      + copied)
    return target


def testbench(path, sdf):
    lines = [
        f"// Generated by elkin.checks.path_bench for {path.name} and {sdf.name}",
        "`timescale 1ns/1fs",
        "",
        "module path_testbench;",
        "    reg din;",
        "    wire dout;",
        "    integer changes;",
        "    real start, last;",
        "",
        f"    {path.name} dut (.din(din), .dout(dout));",
        "",
        "    always @(dout) begin",
        "        changes = changes + 1;",
        "        last = $realtime;",
        "    end",
        "",
        "    initial begin",
        f"        $sdf_annotate(\"{sdf.resolve()}\", dut);",
        "        changes = 0;",
        "        din = 1'b0;",
        f"        #{TESTBENCH_SETTLE_NS};",
        "        $display(\"start_level = %b\", dout);",
    ]
    for edge, level in (("rise", "1'b1"), ("fall", "1'b0")):
        lines += [
            "        changes = 0;",
            "        start = $realtime;",
            f"        din = {level};",
            f"        #{TESTBENCH_SETTLE_NS};",
            f"        $display(\"{edge}_ps = %.6f\", (last - start) * 1000.0);",
            f"        $display(\"{edge}_changes = %0d\", changes);",
            f"        $display(\"{edge}_level = %b\", dout);",
        ]
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def check_log(text, where, name):
    """vvp exits 0 even when it annotated nothing, so every complaint in its log fails."""
    for line in text.splitlines():
        if TOOL_COMPLAINT.search(line):
            raise BenchError(f"{where}: {name} printed {line.strip()!r}")


def read_simulation(text, path, where):
    names = ["start_level", *(f"{edge}_{kind}" for edge in EDGES for kind in ("ps", "changes", "level"))]
    values = read_values(text, names, where, source="the simulation output")
    if values["start_level"] != path.low[paths.OUTPUT]:
        raise BenchError(f"{where}: dout starts at {values['start_level']:g}, where the path's logic gives "
                         f"{path.low[paths.OUTPUT]}")
    found = {}
    for edge, levels in (("rise", path.high), ("fall", path.low)):
        if values[f"{edge}_changes"] != 1:
            raise BenchError(f"{where}: dout changed {values[f'{edge}_changes']:g} times after din {edge}, not once")
        if values[f"{edge}_level"] != levels[paths.OUTPUT]:
            raise BenchError(f"{where}: dout ends at {values[f'{edge}_level']:g} after din {edge}, where the path's "
                             f"logic gives {levels[paths.OUTPUT]}")
        found[edge] = values[f"{edge}_ps"]
    return found


def skipped_conditions(text):
    """The log without the COND entries that vvp skipped, and their count.

    Icarus Verilog 13 takes no COND entry, so an arc that the library writes for one side state keeps
    its model's specify delay. The simulation still runs, and the skipped entries show as a miss of
    the SDF agreement rather than stopping the bench.
    """
    kept, skipped = [], 0
    for line in text.splitlines():
        if COND_SKIPPED.match(line.strip()):
            skipped += 1
        else:
            kept.append(line)
    return "\n".join(kept), skipped


def simulate_sdf(tools, path, sdf, folder, skips=None):
    """The din to dout delay of each edge with the cells' models annotated from each SDF, in ps."""
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models"
    models.mkdir(exist_ok=True)
    sources = [str(model_copy(name, models)) for name in path.cells]
    found = {}
    for index, file in enumerate(sdf):
        where = f"{path.name} SDF {file.name}"
        bench = folder / f"testbench_slew{index}.v"
        bench.write_text(testbench(path, file))
        image = f"slew{index}.vvp"

        # Take the max of OpenSTA's (min::max) triples and annotate its INTERCONNECT entries
        compiled = run_tool([tools["iverilog"], "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-s",
                             "path_testbench", "-o", image, bench.name, str(path.source.resolve()), *sources],
                            folder, f"iverilog_slew{index}")
        check_log(compiled, where, "iverilog")
        # Ask vvp for its SDF warnings, because it drops a COND entry or a pulse limit silently without them
        output = run_tool([tools["vvp"], "-n", image, "-sdf-warn"], folder, f"vvp_slew{index}")
        output, skipped = skipped_conditions(output)
        check_log(output, where, "vvp")
        if skips is not None:
            skips[(path.name, index)] = skipped
        found[index] = read_simulation(output, path, where)
    return found


# Bench

def worst(rows, measure):
    """The row of the largest measure, the first of equals."""
    rows = list(rows)
    if not rows:
        raise BenchError("there is no path to judge")
    return max(rows, key=measure)


def report(rows):
    log(f"{'path':<14}{'slew ns':>9}  {'din':<5}{'OpenSTA ps':>12}{'SDF sim ps':>12}{'direct ps':>12}"
        f"{'error %':>9}")
    for row in rows:
        log(f"{row.path:<14}{row.slew:>9g}  {row.edge:<5}{row.sta_ps:>12.4f}{row.sdf_ps:>12.4f}"
            f"{row.direct_ps:>12.4f}{row.error_pct:>+9.3f}")
    chosen = worst(rows, lambda row: abs(row.error_pct))
    log(f"paths: worst error {chosen.error_pct:+.3f} % at {chosen.where} (OpenSTA {chosen.sta_ps:.4f} ps, direct "
        f"{chosen.direct_ps:.4f} ps)")
    agreement = worst(rows, lambda row: row.sdf_ratio)
    log(f"paths: worst SDF agreement at {agreement.where}: simulated {agreement.sdf_ps:.6f} ps, OpenSTA "
        f"{agreement.sta_ps:.6f} ps, {abs(agreement.sdf_ps - agreement.sta_ps):.6f} ps apart where the SDF's "
        f"rounding allows {agreement.allowed_ps:.6f} ps")
    print(f"worst_error_pct = {abs(chosen.error_pct):.4f}")
    print(f"sdf_worst_ratio = {agreement.sdf_ratio:.4f}", flush=True)
    if all(row.read_back_ps is not None for row in rows):
        read_back = worst(rows, lambda row: row.read_back_ratio)
        log(f"paths: worst SDF read back by OpenSTA at {read_back.where}: {read_back.read_back_ps:.6f} ps against "
            f"{read_back.sta_ps:.6f} ps where the SDF's rounding allows {read_back.allowed_ps:.6f} ps")
        print(f"sdf_read_back_ratio = {read_back.read_back_ratio:.4f}", flush=True)
    return chosen, agreement


def stage_line(path, report_, crossings):
    """Stage delays of OpenSTA and of the direct waveform, in ps."""
    outputs = [point for point in report_.points if point.pin.endswith(f"/{paths.CELL_OUTPUT}")]
    direct = [(later - earlier) * 1e12 for earlier, later in zip(crossings, crossings[1:])]
    return ", ".join(f"{stage.instance} {point.delay * 1e3:.1f}/{delay:.1f}"
                     for stage, point, delay in zip(path.stages, outputs, direct))


def bench(library_path=None):
    context = signoff_environment()
    setup = config.load("sky130", context.corner)
    library_path = Path(library_path or views.library_path(setup)).resolve()
    library = read_library(library_path, context.vdd)
    folder, load_ff = path_settings(setup.settings)
    slews = chosen_slews(setup.settings)
    tools = find_tools()
    timed = paths.read_paths(folder)
    used = sorted({name for path in timed for name in path.cells})
    extra, ports = cell_netlists(context.netlist, used)
    log(f"paths: {len(timed)} paths from {shown(folder)}, slews {', '.join(f'{slew:g}' for slew in slews)} ns, "
        f"load {load_ff:g} fF, library {shown(library_path)}")
    log(f"paths: {CELL} from {context.netlist}, the other cells from "
        f"{', '.join(str(shown(file)) for file in extra) or 'no other file'}")
    for path in timed:
        log(f"paths: {path.name} runs {path.describe()}")

    # Write the twins
    work = context.folder
    written = paths.write_twins(timed, work / "twins", ports, "elkin.checks.path_bench")
    twins = {path.name: file for path, file in zip(timed, written)}
    includes = [f'.include "{context.header}"', f'.include "{context.netlist}"',
                *(f'.include "{file}"' for file in extra)]

    # Run the direct transients while OpenSTA and the simulator work
    pool = Engine(jobs=2, build=work / "elkin", progress=False)
    with ThreadPoolExecutor(max_workers=1) as executor:
        future = executor.submit(direct_delays, pool, timed, twins, includes, setup.options, library, context.vdd,
                                 load_ff, slews)
        sta_folder = work / "sta"
        try:
            timings, simulated, skips, read_backs = {}, {}, {}, {}
            for path in timed:
                timings[path.name] = timing(path, library_path, library, slews, load_ff, sta_folder)
                sdf = timings[path.name][2]
                annotated = read_back(path, library_path, library, load_ff, sdf, sta_folder)
                read_backs[path.name] = annotated
                simulated[path.name] = simulate_sdf(tools, path, sdf, work / "sim" / path.name, skips)
                for index, slew in enumerate(slews):
                    log(f"paths: {path.name} at {slew:g} ns, OpenSTA on its own SDF "
                        + ", ".join(f"{edge} {annotated[index][edge]:.4f} ps" for edge in EDGES))
        except BaseException:
            pool.stop()
            raise
        direct = future.result()

    # Compare each path, slew and edge
    rows = []
    for path in timed:
        reports, figures, _ = timings[path.name]
        for index, slew in enumerate(slews):
            for edge in EDGES:
                crossings = direct[path.name][(index, edge)]
                rows.append(Row(path.name, slew, edge, figures[figure_name(path, index, edge)],
                                simulated[path.name][index][edge], (crossings[-1] - crossings[0]) * 1e12,
                                len(path.stages), read_backs[path.name][index][edge]))
                log(f"paths: {path.name} {slew:g} ns din {edge}, stage delays OpenSTA/direct ps: "
                    f"{stage_line(path, reports[(index, edge, 'max')], crossings)}")
    for (name, index), skipped in skips.items():
        if skipped:
            log(f"paths: {name} at {slews[index]:g} ns, vvp took none of the {skipped} COND entries of its SDF, "
                f"so those arcs ran on the models' specify delays")
    report(rows)
    print(f"sdf_cond_skipped = {sum(skips.values())}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the committed paths with OpenSTA and its SDF against direct "
                                                 "transients of their transistor twins.")
    parser.add_argument("--liberty", type=Path, help="written library (default build/lib/CORNER/elkin_CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        bench(args.liberty)
    except (BenchError, ConfigError, SimulationError, OSError) as error:
        print(f"paths: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
