# Stage solve against a direct transient

import argparse
import dataclasses
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elkin import arcs, cells, config, counts, engine, liberty, ring, stage
from elkin.checks.tables_bench import (BenchError, Signoff, check_supply, device_inputs, instance, load_tables,
                                       simulate, subcircuit)
from elkin.config import ConfigError
from elkin.engine import Engine, Run, SimulationError
from elkin.fit import FitError, load_params
from elkin.tables import TableError

CELLS = ("inv_x1", "inv_x4", "nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1")

# mux2_x1's data inputs never invert, so each is run through its open transmission gate
FOLLOWING = {("mux2_x1", "A0"): {"S": 0, "A1": 0}, ("mux2_x1", "A1"): {"S": 1, "A0": 0}}

FAST_SLEW_S = 10e-12
SLOW_SLEW_S = 300e-12
BOUND_FRACTION = 0.05
BOUND_S = 2e-12
EDGES = ("fall", "rise")

# Direct transient timing
START_S = 50e-12
SETTLED_FRACTION = 0.01
# The input's leaving time is read from the direct run and must fall where the solve put it
LEAVING_TOLERANCE_S = 0.01e-12
STOP_MARGIN_S = 1e-12

# Step of the direct runs, from the stage bench's step study of 2026-12-22 (--study on all six cells,
# in the guide's section Stage bench): the setting with the fewest Newton iterations that moved no delay
# or slew by more than 0.1 of its bound from steps of 0.25 ps
STEP = arcs.Step(trtol=0.1)

# Step study: the reference takes every step at 0.25 ps or less
STUDY_SHARE = 0.1
REFERENCE = arcs.Step(trtol=7.0, max_step_s=0.25e-12)
CANDIDATES = (
    arcs.Step(7.0, 1e-12),
    arcs.Step(7.0, 3e-12),
    arcs.Step(3.0),
    arcs.Step(1.0),
    arcs.Step(0.5),
    arcs.Step(0.2),
    arcs.Step(0.1),
    arcs.Step(0.05),
)


def log(line):
    print(line, flush=True)


# Inputs and points

@dataclasses.dataclass(frozen=True)
class Input:
    """One input of a cell with its side pins held, and whether the output inverts it."""

    cell: str
    pin: str
    sides: tuple
    inverting: bool = True

    @property
    def tag(self):
        return self.pin.lower()

    @property
    def label(self):
        held = ", ".join(f"{side} {'high' if level else 'low'}" for side, level in self.sides)
        return f"{self.pin} ({held})" if held else self.pin


@dataclasses.dataclass(frozen=True)
class Point:
    input: Input
    name: str
    slew: float

    @property
    def label(self):
        return f"{self.input.label} at {self.name} ({self.slew * 1e12:.1f} ps)"


def inputs_of(cell):
    """Every input of a cell, each at its ring's side state, or through its open gate where it cannot invert."""
    topology = cells.topology(cell)
    found = []
    for pin in topology.inputs:
        if (cell, pin) in FOLLOWING:
            sides, inverting = FOLLOWING[(cell, pin)], False
        else:
            sides, inverting = ring.inverting_sides(topology, pin), True
        for level in (0, 1):
            if topology.logic({**sides, pin: level}) != (1 - level if inverting else level):
                raise BenchError(f"{cell}: with {sides} the output does not "
                                 f"{'invert' if inverting else 'follow'} {pin}")
        found.append(Input(cell, pin, tuple(sides.items()), inverting))
    return found


def internal_nets(found, ports):
    """Nets of a cell's devices that are not its ports, in netlist order."""
    nets = []
    for row in found:
        for net in (row[1], row[2], row[3]):
            if net not in ports and net not in nets:
                nets.append(net)
    return nets


# Errors and the worst case

@dataclasses.dataclass(frozen=True)
class Case:
    cell: str
    point: str
    slew: float
    edge: str
    quantity: str
    direct: float
    solve: float

    @property
    def bound(self):
        return max(BOUND_FRACTION * abs(self.direct), BOUND_S)

    @property
    def ratio(self):
        return abs(self.solve - self.direct) / self.bound

    def describe(self):
        return (f"{self.cell} {self.point} output {self.edge} {self.quantity}: direct {self.direct * 1e12:.3f} ps, "
                f"solve {self.solve * 1e12:.3f} ps, error {(self.solve - self.direct) * 1e12:+.3f} ps, "
                f"ratio {self.ratio:.3f}")


@dataclasses.dataclass(frozen=True)
class Node:
    cell: str
    point: str
    edge: str
    net: str
    direct: float
    solve: float

    @property
    def error_mv(self):
        return 1e3 * (self.solve - self.direct)

    def describe(self):
        return (f"{self.cell} {self.point} output {self.edge}, {self.net} where the input leaves its rail: direct "
                f"{self.direct:.4f} V, solve {self.solve:.4f} V, error {self.error_mv:+.1f} mV")


def worst(cases):
    if not cases:
        raise BenchError("no stage case was compared")
    return max(cases, key=lambda case: case.ratio)


def error_ratio(solve, direct):
    return abs(solve - direct) / max(BOUND_FRACTION * abs(direct), BOUND_S)


# Direct runs

def phase_of(slew, thresholds):
    fractions = thresholds["rise"]
    return stage.toggle_phase(slew, fractions["slew_lower"], fractions["slew_upper"])


def measured_edges(point, thresholds, vdd):
    """Template values of the 3rd and 4th input edges of a point, each with its frame in the direct run."""
    fractions = thresholds["rise"]
    lower, upper = fractions["slew_lower"] * vdd, fractions["slew_upper"] * vdd
    phase = phase_of(point.slew, thresholds)
    found = []
    for number, input_rising in ((2, True), (3, False)):
        output_rising = stage.output_rises(input_rising, point.input.inverting)
        leave = stage.LEAVES_FRACTION * vdd
        found.append({"name": "rise" if output_rising else "fall", "number": number,
                      "input": "rise" if input_rising else "fall", "output": "rise" if output_rising else "fall",
                      "at": f"{START_S + number * phase:.6e}", "begin": f"{number * phase:.6e}",
                      "end": f"{(number + 1) * phase:.6e}",
                      "first": f"{lower if output_rising else upper:.6g}",
                      "second": f"{upper if output_rising else lower:.6g}",
                      "leave": f"{leave if input_rising else vdd - leave:.6g}"})
    return found


def point_names(nets):
    """Figures that every point prints."""
    names = []
    for edge in EDGES:
        names += [f"{name}_{edge}" for name in ("delay", "slew", "charge", "settled", "tleave")]
        names += [f"v_{net.lower()}_{edge}" for net in nets]
    return tuple(names)


def direct_run(context, options, cell, ports, nets, inputs, points, thresholds, vdd, step):
    """One ngspice session of a cell: a chain of three for each input, one transient for each point."""
    rise, fall = thresholds["rise"], thresholds["fall"]
    if rise != fall:
        raise BenchError("the kit's rise and fall thresholds differ, and the deck measures both edges with one set")

    # Wire a chain of three for each input
    chains = []
    for item in inputs:
        tag = item.tag
        stages = []
        for index in range(1, stage.CHAIN_LENGTH + 1):
            supply = f"dut_{tag}" if index == 1 else "vpwr"
            nodes = {item.pin: f"in_{tag}" if index == 1 else f"y{index - 1}_{tag}", "Y": f"y{index}_{tag}",
                     "VPWR": supply, "VPB": supply, "VGND": "vgnd", "VNB": "vgnd"}
            nodes.update({side: "vpwr" if level else "vgnd" for side, level in item.sides})
            stages.append(instance(cell, ports, nodes, name=f"x{index}_{tag}"))
        chains.append({"tag": tag, "stages": stages})

    # Time each point and give it the step setting
    values = []
    for point in points:
        if point.input not in inputs:
            raise BenchError(f"{point.label}: the deck holds no chain for input {point.input.pin}")
        full = point.slew / (rise["slew_upper"] - rise["slew_lower"])
        phase = phase_of(point.slew, thresholds)
        stop = 4 * phase + STOP_MARGIN_S
        cap = step.max_step_s
        values.append({"label": point.label, "tag": point.input.tag, "tr": f"{full:.6e}", "phase": f"{phase:.6e}",
                       "stop": f"{stop:.6e}", "step": f"{min(cap or full / 10, full / 10):.4e}",
                       "max_step": f"{cap or stop:.4e}", "trtol": f"{step.trtol:g}",
                       "edges": measured_edges(point, thresholds, vdd)})
    deck = engine.render("stage_bench.sp", cell=cell, header=context.header, netlist=context.netlist, options=options,
                         vdd=vdd, start=f"{START_S:.6e}", chains=chains, points=values,
                         nets=[net.lower() for net in nets], input_level=f"{rise['input'] * vdd:.6g}",
                         output_level=f"{rise['output'] * vdd:.6g}")
    return Run(f"{cell} stage bench, {step.label}", deck, point_expected=point_names(nets), points=len(points),
               transients=len(points), point_names=tuple(point.label for point in points), kind="bench")


def direct_values(values, what, nets, vdd):
    """A point's printed figures, each finite, and its output settled at the end of both measured edges."""
    found = {}
    for name in point_names(nets):
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{what}: no finite measurement {name} ({value!r})")
        found[name] = float(value)
    for edge in EDGES:
        rail = vdd if edge == "rise" else 0.0
        settled = found[f"settled_{edge}"]
        if abs(settled - rail) > SETTLED_FRACTION * vdd:
            raise BenchError(f"{what}: the output has not settled at the end of its {edge} edge ({settled:.4f} V, "
                             f"{rail:g} V expected)")
    return found


def point_result(result, index, point):
    found = result.get("points", {}).get(str(index))
    if not isinstance(found, dict):
        raise BenchError(f"{point.label}: the direct run printed nothing")
    return found


# Kit context outside signoff

def kit_context(setup, folder=None):
    """A header and a netlist of every team cell from the project's own kit settings, for runs outside signoff.

    Both are written in place, so an unchanged run keeps its cache key.
    """
    folder = Path(folder or setup.build / "stage_study")
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"header.spice": f'* {setup.corner.name}\n.lib "{setup.models}" {setup.corner.section}\n'
                             f".temp {setup.corner.temp:g}\n",
             "cells.spice": "".join(f'.include "{cells.CELLS / name}.spice"\n' for name in CELLS)}
    for name, text in texts.items():
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            temporary = path.with_suffix(f".{os.getpid()}.tmp")
            temporary.write_text(text)
            temporary.replace(path)
    return Signoff(folder / "header.spice", folder / "cells.spice", folder, setup.corner.name, setup.corner.vdd)


# One cell

class CellBench:
    """The solve and the direct deck of every input of one cell."""

    def __init__(self, context, setup, tables, cell, params=None):
        if cell not in CELLS:
            raise BenchError(f"the stage bench knows {', '.join(CELLS)}, not {cell}")
        self.context = context
        self.setup = setup
        self.cell = cell
        self.vdd = context.vdd
        self.thresholds = liberty.threshold_fractions(liberty.read_header(setup.liberty_header))
        params = params if params is not None else load_params(setup)
        self.ports, found = subcircuit(context.netlist, cell)
        self.nets = internal_nets(found, self.ports)
        self.inputs = inputs_of(cell)
        self.stages = {}
        for item in self.inputs:
            try:
                self.stages[item.pin] = stage.build_stage(cell, found, item.pin,
                                                          {side: level * self.vdd for side, level in item.sides},
                                                          tables, params, setup.settings, self.vdd)
            except stage.StageError as error:
                raise BenchError(str(error)) from None
        self.free = stage.Solver(self.stages[self.inputs[0].pin], self.vdd).free
        if set(self.free[1:]) != set(self.nets):
            raise BenchError(f"{cell}: the solve's free nets {', '.join(self.free[1:])} are not the netlist's "
                             f"internal nets {', '.join(self.nets)}")
        self.solved = {}
        self.slews = {}
        self.seconds = []
        log(f"stage: {cell}, inputs {'; '.join(item.label for item in self.inputs)}, {len(found)} devices, "
            f"chain of {stage.CHAIN_LENGTH}, internal nets {', '.join(self.nets) or 'none'}")

    def solve(self, item, name, slew):
        edges, per_stage = stage.solve_edges(self.stages[item.pin], slew, self.vdd, self.thresholds, START_S, log,
                                             inverting=item.inverting)
        self.solved[(item.pin, name)] = edges
        self.seconds.append(per_stage)
        return edges

    def solve_fast(self):
        """Solve 10 ps and find the FO1 slew of every input."""
        for item in self.inputs:
            fast = self.solve(item, "10 ps", FAST_SLEW_S)
            fo1, self.solved[(item.pin, "FO1")] = stage.fo1_slew(self.stages[item.pin], self.vdd, fast,
                                                                 self.thresholds, log, inverting=item.inverting)
            self.slews[item.pin] = {"10 ps": FAST_SLEW_S, "FO1": fo1, "300 ps": SLOW_SLEW_S}
            log(f"{self.cell} {item.label}: FO1 slew {fo1 * 1e12:.1f} ps")

    def solve_slow(self):
        for item in self.inputs:
            self.solve(item, "300 ps", SLOW_SLEW_S)

    def points(self):
        return [Point(item, name, slew) for item in self.inputs for name, slew in self.slews[item.pin].items()]

    def run(self, step, points=None):
        return direct_run(self.context, self.setup.options, self.cell, self.ports, self.nets, self.inputs,
                          points or self.points(), self.thresholds, self.vdd, step)

    def compare(self, result, points=None):
        """(delay and slew cases, supply charge per cycle, internal nets where the input leaves its rail)."""
        cases, supply, nodes = [], [], []
        for index, point in enumerate(points or self.points()):
            direct = direct_values(point_result(result, index, point), point.label, self.nets, self.vdd)
            solved = self.solved[(point.input.pin, point.name)]
            phase = phase_of(point.slew, self.thresholds)
            for edge in measured_edges(point, self.thresholds, self.vdd):
                name = edge["name"]
                found = solved[name]
                for quantity, value in (("delay", found.delay), ("slew", found.slew)):
                    case = Case(self.cell, point.label, point.slew, name, quantity, direct[f"{quantity}_{name}"],
                                value)
                    cases.append(case)
                    log(case.describe())

                # Hold the leaving time to the solve's before reading the nets there
                expected = found.leaves + edge["number"] * phase
                if abs(direct[f"tleave_{name}"] - expected) > LEAVING_TOLERANCE_S:
                    raise BenchError(f"{point.label}: the input leaves its rail at "
                                     f"{direct[f'tleave_{name}'] * 1e12:.3f} ps in the direct run and at "
                                     f"{expected * 1e12:.3f} ps in the solve")
                at_leaving = found.nodes_at_leaving(self.free[1:])
                for net in self.free[1:]:
                    node = Node(self.cell, point.label, name, net, direct[f"v_{net.lower()}_{name}"],
                                float(at_leaving[net]))
                    nodes.append(node)
                    log(node.describe())

            # Book the supply charge per cycle out of the supply (ngspice's source current runs into it)
            measured = -(direct["charge_fall"] + direct["charge_rise"])
            predicted = solved["fall"].supply_charge + solved["rise"].supply_charge
            if not measured > 0:
                raise BenchError(f"{point.label}: the direct run drew {measured * 1e15:.3f} fC over a cycle")
            error = 100 * (predicted - measured) / measured
            supply.append((point.label, point.slew, measured, predicted, error))
            log(f"{self.cell} {point.label}: supply charge per cycle direct {measured * 1e15:.3f} fC, solve "
                f"{predicted * 1e15:.3f} fC, error {error:+.2f} %")
        return cases, supply, nodes


# Bench

def bench(build, cell):
    context, setup, tables = device_inputs(build)
    cell_bench = CellBench(context, setup, tables, cell)
    cell_bench.solve_fast()

    # Run the direct deck while the slow edges are solved
    run = cell_bench.run(STEP)
    pool = Engine(jobs=1, build=context.folder / "elkin", progress=False)
    with ThreadPoolExecutor(max_workers=1) as executor:
        future = executor.submit(simulate, pool, [run], f"stage {cell}")
        cell_bench.solve_slow()
        result = future.result()[0]
    cases, supply, nodes = cell_bench.compare(result)
    report(cell, cases, supply, nodes, max(cell_bench.seconds))


def report(cell, cases, supply, nodes, seconds):
    chosen = worst(cases)
    if not supply:
        raise BenchError("no supply charge was compared")
    worst_supply = max(supply, key=lambda item: abs(item[4]))
    print(f"worst case: {chosen.describe()}")
    print(f"worst supply charge: {worst_supply[0]}, error {worst_supply[4]:+.2f} %")
    print(f"worst_error_ratio = {chosen.ratio:.4f}")
    print(f"supply_error_pct = {abs(worst_supply[4]):.3f}")
    if nodes:
        worst_node = max(nodes, key=lambda node: abs(node.error_mv))
        print(f"worst internal net: {worst_node.describe()}")
        print(f"node_error_mv = {abs(worst_node.error_mv):.2f}")
    else:
        print(f"{cell} has no internal nets, so it prints no node error")
    print(f"solve_seconds = {seconds:.3f}")


# Step study

def study_figures(cell_bench, result):
    """{(point, edge, quantity): seconds} of delay and slew, with the supply and nets beside them."""
    found = {}
    for index, point in enumerate(cell_bench.points()):
        direct = direct_values(point_result(result, index, point), point.label, cell_bench.nets, cell_bench.vdd)
        for edge in EDGES:
            where = f"{cell_bench.cell} {point.label}"
            for quantity in ("delay", "slew", "charge"):
                found[(where, edge, quantity)] = direct[f"{quantity}_{edge}"]
            for net in cell_bench.nets:
                found[(where, edge, net)] = direct[f"v_{net.lower()}_{edge}"]
    return found


def shifts(found, reference):
    """Worst share of the bound of delay and slew, worst supply charge shift in % and net shift in mV."""
    ratio, where, charge, node = 0.0, None, 0.0, 0.0
    for key, value in reference.items():
        if key not in found:
            raise BenchError(f"{key[0]} output {key[1]}: no {key[2]} under this setting")
        moved = found[key] - value
        if key[2] in ("delay", "slew"):
            share = error_ratio(found[key], value)
            if share > ratio:
                ratio, where = share, f"{key[0]} output {key[1]} {key[2]}"
        elif key[2] == "charge":
            charge = max(charge, abs(100 * moved / value))
        else:
            node = max(node, abs(1e3 * moved))
    return ratio, where, charge, node


def run_counts(run, result):
    return counts.totals(counts.by_kind(result["counts"], run.kind, run.point_kinds))


def study(build, names):
    setup = config.load(root=build)
    context = kit_context(setup)
    kit = setup.settings["kit"]
    tables = {model: load_tables(setup, model) for model in (kit["nmos"], kit["pmos"])}
    check_supply(setup.build / "tables", context.vdd)
    params = load_params(setup)
    pool = Engine(jobs=2, build=build, progress=False)
    settings = (REFERENCE, *CANDIDATES)
    log(f"stage study: {len(CANDIDATES)} settings against {REFERENCE.label} on {', '.join(names)}")

    # Solve each cell's FO1 slews, and run its decks while the next cell is solved
    started = time.time()
    pending = []
    with ThreadPoolExecutor(max_workers=1) as executor:
        for cell in names:
            cell_bench = CellBench(context, setup, tables, cell, params)
            cell_bench.solve_fast()
            runs = [cell_bench.run(step) for step in settings]
            pending.append((cell_bench, runs, executor.submit(simulate, pool, runs, f"stage study {cell}")))
        finished = [(cell_bench, runs, future.result()) for cell_bench, runs, future in pending]

    # Hold each setting to the reference over every cell
    rows = []
    for number, step in enumerate(settings):
        row = {"setting": step.label, "trtol": step.trtol, "max_step_ps": step.max_step_s and step.max_step_s * 1e12,
               "ratio": 0.0, "where": None, "supply_pct": 0.0, "node_mv": 0.0, "points": 0,
               **{name: 0 for name in counts.NAMES}}
        for cell_bench, runs, results in finished:
            reference = study_figures(cell_bench, results[0])
            found = study_figures(cell_bench, results[number])
            ratio, where, charge, node = shifts(found, reference)
            if ratio >= row["ratio"]:
                row["ratio"], row["where"] = ratio, where or row["where"]
            row["supply_pct"] = max(row["supply_pct"], charge)
            row["node_mv"] = max(row["node_mv"], node)
            row["points"] += runs[number].points
            for name, value in run_counts(runs[number], results[number]).items():
                if name in counts.NAMES:
                    row[name] += value
        row["passes"] = number > 0 and row["ratio"] <= STUDY_SHARE
        rows.append(row)
        log(f"stage study {step.label}: {row['iterations']} iterations, {row['accepted']} accepted, worst "
            f"{row['ratio']:.3f} of the bound ({row['where']}), supply {row['supply_pct']:.3f} %, nets "
            f"{row['node_mv']:.2f} mV, {'passes' if row['passes'] else 'misses' if number else 'reference'}")
    passing = [row for row in rows if row["passes"]]
    if not passing:
        raise BenchError(f"no candidate stays within {STUDY_SHARE:g} of the bound of the reference")
    chosen = min(passing, key=lambda row: (row["iterations"], row["accepted"]))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=engine.ROOT, capture_output=True,
                            text=True).stdout.strip()
    return {"cells": list(names), "reference": REFERENCE.label, "rows": rows, "chosen": chosen["setting"],
            "commit": commit, "date": time.strftime("%Y-%m-%d"), "seconds": time.time() - started}


def study_report(found):
    lines = ["| Setting | Worst share of bound | Newton iterations | Accepted points | Supply shift (%) | "
             "Net shift (mV) | Passes |", "|---|---|---|---|---|---|---|"]
    for number, row in enumerate(found["rows"]):
        verdict = "reference" if number == 0 else "yes" if row["passes"] else "no"
        lines.append(f"| {row['setting']} | {row['ratio']:.3f} | {row['iterations']} | {row['accepted']} | "
                     f"{row['supply_pct']:.3f} | {row['node_mv']:.2f} | {verdict} |")
    lines += ["", f"Chosen: {found['chosen']}", f"Cells: {', '.join(found['cells'])}",
              f"Commit {found['commit']}, {found['date']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the stage solve with a direct transient of a chain.")
    chosen = parser.add_mutually_exclusive_group(required=True)
    chosen.add_argument("cell", nargs="?", choices=CELLS)
    chosen.add_argument("--study", nargs="+", choices=CELLS, metavar="CELL",
                        help="compare step settings of the direct deck with a 0.25 ps reference")
    parser.add_argument("--build", type=Path, default=engine.BUILD,
                        help="build folder holding KIT/CORNER/tables and fit (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        if args.study:
            found = study(args.build, list(dict.fromkeys(args.study)))
            folder = config.load(root=args.build).build / "stage_study"
            (folder / "study.json").write_text(json.dumps(found, indent=1))
            (folder / "report.md").write_text(study_report(found))
            print(study_report(found))
        else:
            bench(args.build, args.cell)
    except (BenchError, ConfigError, TableError, SimulationError, FitError, stage.StageError, ring.RingError,
            liberty.HeaderError, OSError) as error:
        print(f"stage: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
