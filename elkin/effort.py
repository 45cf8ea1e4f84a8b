# Logical effort and parasitic delay

import dataclasses
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cells, engine, stage
from . import counts as ngcounts
from .config import ConfigError
from .engine import Run
from .fit import FitError
from .stack import StackError, stack_current
from .tables import TableError, linear_bracket, reciprocal_bracket

REFERENCE = "inv_x1"
EDGES = ("rise", "fall")
NETWORK = {"rise": "p", "fall": "n"}
RAIL = {"n": "VGND", "p": "VPWR"}
OUTPUT = "Y"
# Cells whose g and p are not predicted yet, with the reason
NOT_PREDICTED = {}

# Cells of several stages, whose g and p come from the stage solve of the whole cell
STAGE_SOLVED = ("mux2_x1",)

# Levels of the other inputs where holding them at 1 does not pass the input to the output
SIDES = {"mux2_x1": {"A0": {"A1": 0, "S": 0}, "A1": {"A0": 0, "S": 1}, "S": {"A0": 1, "A1": 0}}}
LEVEL_NET = {0: "vgnd", 1: "vpwr"}

# Fanout sweep
SWEEPS = (("inv_x1", "A"), ("nand3_x1", "A"), ("mux2_x1", "A0"), ("mux2_x1", "A1"), ("mux2_x1", "S"))
FANOUT_PIN = "A"
FANOUTS = tuple(range(1, 9))
MIN_FANOUTS = 5
FIRST_EDGE_S = 0.1e-9
RAMP_S = 20e-12
# The slowest 50 % delay (mux2_x1 S rise at h = 8) is 0.29 ns, so a 3 ns phase lets every edge settle
PHASE_S = 3e-9
MAX_STEP_S = 1e-12


class EffortError(FitError):
    """g and p that cannot be predicted from the device data or measured from a sweep."""


def positive(value, what):
    """value as a float, which must be finite and above zero."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EffortError(f"{what} is {value!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise EffortError(f"{what} is {value:g}, where it must be positive")
    return value


def topology(name):
    """The cell's Topology, by name or as given."""
    if isinstance(name, cells.Topology):
        return name
    if name in NOT_PREDICTED:
        raise EffortError(f"{name} has no g and p prediction: {NOT_PREDICTED[name]}")
    try:
        return cells.topology(name)
    except ConfigError as error:
        raise EffortError(str(error)) from None


# Paths through the pull networks

def paths(devices, kind):
    """Every simple path of one network from its rail to the output, each bottom (rail) device first."""
    rail = RAIL[kind]
    network = [device for device in devices if device.kind == kind]
    found = []

    def walk(net, used, visited):
        if net == OUTPUT:
            found.append(tuple(used))
            return
        for device in network:
            if device in used or net not in (device.drain, device.source):
                continue
            other = device.source if net == device.drain else device.drain
            if other in visited:
                continue
            walk(other, [*used, device], visited | {other})

    walk(rail, [], {rail})
    return found


def paths_through(devices, kind, pin):
    """Paths of one network that hold a device gated by pin."""
    return [path for path in paths(devices, kind) if any(device.gate == pin for device in path)]


def path_nodes(path):
    """Internal nets of a bottom-first path, the one between each neighbouring pair, bottom first."""
    nodes = []
    for lower, upper in zip(path, path[1:]):
        shared = {lower.drain, lower.source} & {upper.drain, upper.source}
        if len(shared) != 1:
            raise EffortError(f"devices {lower.name} and {upper.name} of a path do not share one net")
        nodes.append(shared.pop())
    return nodes


def weakest(candidates):
    """The (current, ...) candidate of least current; the first one wins a tie."""
    if not candidates:
        raise EffortError("no conducting path to choose from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] < chosen[0]:
            chosen = candidate
    return chosen


# Device laws

@dataclasses.dataclass(frozen=True)
class Drive:
    """I_eff of a conducting path and the share of its resistance below each internal node, bottom first."""

    current: float
    shares: tuple


def ideal_shares(resistances):
    total = sum(resistances)
    return tuple(sum(resistances[:index + 1]) / total for index in range(len(resistances) - 1))


class IdealDevices:
    """Textbook devices at a given mu.

    C_g and C_d are one unit per um of either kind. A device of width W has a resistance of
    1 / W (NMOS) or mu / W (PMOS) units, and series devices add, so k devices of width k W
    equal one of width W. Internal stack nodes are not counted unless internal is set, and
    then each is weighted by the share of the series resistance between it and the rail.
    """

    def __init__(self, mu, internal=False):
        self.mu = positive(mu, "mu")
        self.internal = internal

    def gate(self, device):
        return positive(device.width, f"{device.name} width")

    def diffusion(self, device, side, shared):
        return positive(device.width, f"{device.name} width")

    def drive(self, path, pin):
        resistances = [(self.mu if device.kind == "p" else 1.0) / positive(device.width, f"{device.name} width")
                       for device in path]
        return Drive(1 / sum(resistances), ideal_shares(resistances))


def fit_grid(params, model, key):
    """{(W, L): value} of one per-um figure over the device fit's sizes of one model."""
    try:
        sizes = params["models"][model]["sizes"]
    except (KeyError, TypeError):
        raise EffortError(f"the device fit has no model {model}") from None
    if not sizes:
        raise EffortError(f"the device fit holds no sizes of {model}")
    grid = {}
    for entry in sizes:
        try:
            size = (float(entry["w"]), float(entry["l"]))
        except (KeyError, TypeError, ValueError):
            raise EffortError(f"{model}: a fit entry has no usable w and l: {str(entry)[:80]}") from None
        if key not in entry:
            raise EffortError(f"{model} W = {size[0]:g} L = {size[1]:g} um: the fit entry has no {key}; "
                              f"run elkin fit again")
        grid[size] = positive(entry[key], f"{model} W = {size[0]:g} L = {size[1]:g} um {key}")
    return grid


def blend(grid, width, length, what):
    """A per-um figure at (W, L), linear in 1/W and in L between the fit's sizes, as the tables blend charges."""
    widths = sorted({size[0] for size in grid})
    lengths = sorted({size[1] for size in grid})
    try:
        across = reciprocal_bracket(widths, width, f"{what}: W (um)")
        along = linear_bracket(lengths, length, f"{what}: L (um)")
    except TableError as error:
        raise EffortError(f"{what} lies outside the device fit: {error}") from None
    total = 0.0
    for size_width, a in across:
        for size_length, b in along:
            if a * b == 0:
                continue
            if (size_width, size_length) not in grid:
                raise EffortError(f"{what}: the device fit has no entry at W = {size_width:g} L = {size_length:g} um")
            total += a * b * grid[(size_width, size_length)]
    return total


class FittedDevices:
    """Devices of the device fit and the swept tables.

    C_g and C_d per um are the fit's cg_f_per_um and cd_f_per_um blended to the designed size.
    A terminal on a contacted strip (a rail or a port) takes the whole C_d. A terminal on a
    strip shared inside a stack keeps its overlap (cgdo or cgso) and takes the rest of C_d by
    the area share of its half strip, as the netlists draw it. The drive of a path is I_eff of
    its stack, solved on the tables with the body effect, and each internal node's share is
    its voltage over the output's, averaged over the two I_eff points.
    """

    internal = True

    def __init__(self, params, tables, settings, vdd):
        kit = settings["kit"]
        self.models = {"n": kit["nmos"], "p": kit["pmos"]}
        self.length = positive(settings["cells"]["length_um"], "[cells] length_um")
        self.strip = (positive(kit["shared_diffusion_um"], "[kit] shared_diffusion_um") / 2
                      / positive(kit["contacted_diffusion_um"], "[kit] contacted_diffusion_um"))
        self.params = params
        self.vdd = positive(vdd, "VDD")
        self.tables = {}
        for kind, model in self.models.items():
            if model not in tables:
                raise EffortError(f"no device tables of {model}")
            self.tables[kind] = tables[model]
        self.grids = {(kind, key): fit_grid(params, model, key) for kind, model in self.models.items()
                      for key in ("cg_f_per_um", "cd_f_per_um", "cgdo_f_per_um", "cgso_f_per_um")}

    def per_um(self, device, key):
        what = f"{device.name} {self.models[device.kind]} {device.width:g}/{self.length:g} um"
        return blend(self.grids[(device.kind, key)], device.width, self.length, what)

    def gate(self, device):
        return positive(device.width * self.per_um(device, "cg_f_per_um"), f"C_g of {device.name}")

    def diffusion(self, device, side, shared):
        whole = self.per_um(device, "cd_f_per_um")
        if not shared:
            return positive(device.width * whole, f"C_d of {device.name}")
        overlap = self.per_um(device, "cgdo_f_per_um" if side == "drain" else "cgso_f_per_um")
        if whole < overlap:
            raise EffortError(f"{device.name}: C_d {whole:g} F/um is below its overlap {overlap:g} F/um, so the "
                              f"fit holds no junction to scale")
        return positive(device.width * (overlap + (whole - overlap) * self.strip), f"C_d of {device.name}")

    def drive(self, path, pin):
        kind = path[0].kind
        model = self.models[kind]
        sizes = [(device.width, self.length) for device in path]
        half = self.vdd / 2
        points = (([self.vdd] * len(path), half),
                  ([half if device.gate == pin else self.vdd for device in path], self.vdd))
        currents, shares = [], []
        for gates, output in points:
            try:
                solution = stack_current(self.tables[kind], self.params, model, sizes, gates, output, self.vdd)
            except (StackError, TableError) as error:
                raise EffortError(f"the {pin} path {', '.join(device.name for device in path)}: {error}") from None
            currents.append(positive(solution.current, f"the current of the {pin} path "
                                     f"{', '.join(device.name for device in path)} at the output {output:g} V"))
            shares.append([node / output for node in solution.nodes])
        return Drive(sum(currents) / 2, tuple(sum(pair) / 2 for pair in zip(*shares)))


# Prediction

def capacitances(devices, internal_nodes, law):
    """C_in of each pin, the output net's C_d and each internal net's C_d."""
    gates, nets = {}, {}
    for device in devices:
        gates[device.gate] = gates.get(device.gate, 0.0) + law.gate(device)
        for side, net in (("drain", device.drain), ("source", device.source)):
            if net == OUTPUT or net in internal_nodes:
                nets[net] = nets.get(net, 0.0) + law.diffusion(device, side, net in internal_nodes)
    return gates, nets


def reference(mu, settings, law):
    """C_in and the I_eff of each edge of the reference inverter, inv_x1 at its designed sizes."""
    devices, internal_nodes = cells.devices(topology(REFERENCE), mu, settings)
    gates, _ = capacitances(devices, internal_nodes, law)
    drives = {}
    for edge in EDGES:
        found = paths_through(devices, NETWORK[edge], "A")
        if len(found) != 1 or len(found[0]) != 1:
            raise EffortError(f"{REFERENCE} should hold one device in each network")
        drives[edge] = law.drive(found[0], "A").current
    return {"c_in": positive(gates["A"], f"{REFERENCE} C_in"),
            "current": {edge: positive(value, f"{REFERENCE} I_eff {edge}") for edge, value in drives.items()}}


def cell_effort(name, mu, settings, law, inverter=None):
    """g and p of every input and output edge of one cell.

    The drive of an edge is I_eff of the weakest path of the network that conducts (PMOS for a
    rising output) that holds the input, with its other devices on, and R is taken as 1 / I_eff.
    g = (C_in / C_inv) (I_inv / I_cell) and p = (C_par / C_inv) (I_inv / I_cell) at the same
    edge, where C_par is the output net's C_d plus, when the law counts them, the C_d of each
    internal node of the path times its share of the path resistance below it (Elmore).
    """
    cell = topology(name)
    name = cell.name
    if name in STAGE_SOLVED:
        raise EffortError(f"{name} has no closed form, because it holds several stages; its g and p come from "
                          f"the stage solve of the whole cell (solved_effort)")
    mu = positive(mu, "mu")
    inverter = inverter or reference(mu, settings, law)
    devices, internal_nodes = cells.devices(cell, mu, settings)
    gates, nets = capacitances(devices, internal_nodes, law)
    output = nets.get(OUTPUT, 0.0)
    rows = []
    for pin in cell.inputs:
        for edge in EDGES:
            kind = NETWORK[edge]
            found = paths_through(devices, kind, pin)
            if not found:
                raise EffortError(f"{name}: no {kind.upper()} path holds {pin}")
            candidates = [(law.drive(path, pin), path) for path in found]
            drive, path = weakest([(drive.current, drive, path) for drive, path in candidates])[1:]
            current = positive(drive.current, f"{name} {pin} {edge} I_eff")
            parasitic = output
            nodes = path_nodes(path)
            if law.internal:
                if len(drive.shares) != len(nodes):
                    raise EffortError(f"{name} {pin} {edge}: {len(drive.shares)} node shares for {len(nodes)} nodes")
                parasitic += sum(share * nets[node] for share, node in zip(drive.shares, nodes))
            parasitic = positive(parasitic, f"{name} C_par")
            strength = inverter["current"][edge] / current
            c_in = positive(gates.get(pin, 0.0), f"{name} C_in of {pin}")
            rows.append({"pin": pin, "edge": edge, "g": c_in / inverter["c_in"] * strength,
                         "p": parasitic / inverter["c_in"] * strength, "c_in": c_in, "c_par": parasitic,
                         "i_eff": current, "path": [device.name for device in reversed(path)],
                         "shares": list(drive.shares) if law.internal else []})
    return rows


def predict(mu, settings, law, names=None):
    """{cell: rows} for every single-stage topology, or the named ones, against one reference inverter."""
    inverter = reference(mu, settings, law)
    names = names or [name for name in cells.TOPOLOGIES if name not in NOT_PREDICTED and name not in STAGE_SOLVED]
    return {name: cell_effort(name, mu, settings, law, inverter) for name in names}


# Side levels

def side_levels(cell, pin):
    """({input: 0 or 1} of every other input, True where the output inverts pin) of a sweep or solve on pin."""
    if pin not in cell.inputs:
        raise EffortError(f"{cell.name} has no input {pin}")
    others = [name for name in cell.inputs if name != pin]
    levels = SIDES.get(cell.name, {}).get(pin, {name: 1 for name in others})
    if sorted(levels) != sorted(others) or any(level not in LEVEL_NET for level in levels.values()):
        raise EffortError(f"{cell.name} {pin}: side levels {levels} do not give 0 or 1 to each of "
                          f"{', '.join(others) or 'no other input'}")
    low, high = cell.logic({**levels, pin: 0}), cell.logic({**levels, pin: 1})
    if low == high:
        raise EffortError(f"{cell.name}: with {levels} the output stays at {low} whatever {pin} does")
    return {name: levels[name] for name in others}, low == 1


def shown_levels(levels):
    return ", ".join(f"{name} = {level}" for name, level in levels.items()) or "none"


# Stage solve of a cell of several stages

# The sweep's driver input, a ramp over RAMP_S, as its 20 to 80 % time
BENCH_SLEW_S = 0.6 * RAMP_S
BENCH_START_S = 50e-12
BENCH_PASSES = stage.MAX_PASSES
BENCH_TOLERANCE_S = stage.PASS_TOLERANCE_S
STAGE_LOADS = FANOUTS


def bench_stage(name, pin, mu, settings, tables, params, vdd):
    """(the cell as one stage on pin, sized by the stack rule at mu, True where its output inverts pin)."""
    cell = topology(name)
    levels, inverting = side_levels(cell, pin)
    found = cells.read_netlist(cells.netlist(cell, mu, settings, "elkin effort"))
    try:
        built = stage.build_stage(cell.name, found, pin, {side: vdd * level for side, level in levels.items()},
                                  tables, params, settings, vdd)
    except stage.StageError as error:
        raise EffortError(f"{cell.name} {pin}: {error}") from None
    return built, inverting


class Copies:
    """Gate charge of count copies of a stage's input, each with the same nets."""

    def __init__(self, cell_stage, vdd, nets, count):
        self.load = stage.GateLoad(cell_stage, vdd, nets)
        self.count = count

    def gate_charge(self, voltage, time):
        return self.count * self.load.gate_charge(voltage, time)


def dc_nets(cell_stage, vdd, level, output_high):
    """{net: Level} of a stage's free nets at its DC state, the input held at level."""
    solver = stage.Solver(cell_stage, vdd)
    source = stage.Level(level)
    state = solver.settle(solver.guess(source, output_high), source)
    return {net: stage.Level(value) for net, value in zip(solver.free, state)}


def traces(result):
    return {net: stage.Trace(result.times, values) for net, values in result.nodes.items()}


def switching_order(result, vdd):
    """Free nets that cross VDD / 2 in a solve, in the order they cross."""
    half = vdd / 2
    found = []
    for net, values in result.nodes.items():
        if (values[0] - half) * (values[-1] - half) < 0:
            found.append((stage.crossing(result.times, values, half, values[-1] > half), net))
    return [net for _, net in sorted(found)]


@dataclasses.dataclass
class BenchEdge:
    """One output edge of a cell in the solved fanout bench."""

    delay: float
    passes: int
    steps: int
    order: list


def solve_bench(driver, cell_stage, inverting, count, vdd, output_rising):
    """One output edge of a cell in the fanout sweep's bench, solved on the device tables.

    The bench is the sweep's: an inv_x1 driver behind a ramp over RAMP_S, the cell, and count copies of the
    cell on its output, which drive nothing. The driver is loaded by the cell's input devices with the cell's
    nets of the last pass, and the cell by the copies with theirs, and passes are repeated until the delay
    moves by less than BENCH_TOLERANCE_S. Each solve starts from its DC state, as every edge of the sweep
    follows a settled phase.
    """
    input_rising = output_rising != inverting
    copy_high = output_rising == inverting
    what = f"{cell_stage.name} {cell_stage.input} h = {count} {'rise' if output_rising else 'fall'}"
    half = vdd / 2
    try:
        cell_nets = dc_nets(cell_stage, vdd, 0.0 if input_rising else vdd, not output_rising)
        copy_nets = dc_nets(cell_stage, vdd, 0.0 if output_rising else vdd, copy_high)
    except (stage.StageError, StackError) as error:
        raise EffortError(f"{what}: {error}") from None
    ramp = stage.ramp(BENCH_START_S, BENCH_SLEW_S, 0.0, vdd, not input_rising)
    window = ramp[-1][0]
    previous = None
    steps = 0
    for number in range(1, BENCH_PASSES + 1):
        # Hold the driver's input to the end of the cell's first solve, so the driver follows the cell's
        # pull on its output through the whole edge and not only until its own output settles
        source = stage.Waveform([*ramp, (window, ramp[-1][1])])
        try:
            first = stage.Solver(driver, vdd, stage.GateLoad(cell_stage, vdd, cell_nets)).run(
                source, not input_rising, input_rising)
            second = stage.Solver(cell_stage, vdd, Copies(cell_stage, vdd, copy_nets, count)).run(
                stage.Trace(first.times, first.nodes[driver.output]), not output_rising, output_rising)
            third = stage.Solver(cell_stage, vdd).run(
                stage.Trace(second.times, second.nodes[cell_stage.output]), copy_high, not copy_high)
            delay = (stage.crossing(second.times, second.nodes[cell_stage.output], half, output_rising)
                     - stage.crossing(first.times, first.nodes[driver.output], half, input_rising))
        except (stage.StageError, StackError) as error:
            raise EffortError(f"{what}, pass {number}: {error}") from None
        steps += first.steps + second.steps + third.steps
        cell_nets, copy_nets = traces(second), traces(third)
        if number == 1:
            window = max(window, float(second.times[-1]))
        if previous is not None and abs(delay - previous) < BENCH_TOLERANCE_S:
            return BenchEdge(delay, number, steps, switching_order(second, vdd))
        previous = delay
    raise EffortError(f"{what}: the delay still moved by {abs(delay - previous) * 1e12:.3f} ps after "
                      f"{BENCH_PASSES} passes")


def stage_line(driver, cell_stage, inverting, vdd, edge, loads):
    """(BenchEdge at each load, the line of delay against load) of one output edge."""
    if len(loads) < MIN_FANOUTS:
        raise EffortError(f"{cell_stage.name} {cell_stage.input} {edge}: {len(loads)} loads, where a line needs "
                          f"{MIN_FANOUTS} at least")
    solved = [solve_bench(driver, cell_stage, inverting, count, vdd, edge == "rise") for count in loads]
    fit = line_fit(loads, [found.delay for found in solved], f"{cell_stage.name} {cell_stage.input} {edge} stage solve")
    return solved, fit


def stage_tau(mu, settings, tables, params, vdd, loads=STAGE_LOADS, log=print):
    """{edge: the line of inv_x1 in the solved bench}, whose slope is tau of the stage solve."""
    started = time.perf_counter()
    driver, inverting = bench_stage(REFERENCE, "A", mu, settings, tables, params, vdd)
    lines = {}
    for edge in EDGES:
        solved, fit = stage_line(driver, driver, inverting, vdd, edge, loads)
        positive(fit["slope"], f"tau {edge} of the stage solve ({REFERENCE} slope)")
        lines[edge] = {"loads": list(loads), "delays_s": [found.delay for found in solved], **fit,
                       "passes": [found.passes for found in solved]}
        log(f"{REFERENCE} A {edge} in the solved bench: tau = {fit['slope'] * 1e12:.3f} ps, intercept "
            f"{fit['intercept'] * 1e12:.3f} ps")
    lines["seconds"] = time.perf_counter() - started
    return lines


def solved_effort(name, mu, settings, tables, params, vdd, law, loads=STAGE_LOADS, tau=None, pins=None, log=print):
    """Rows of g and p of each input (every one unless named) and output edge of a cell of several stages.

    g is the slope of the whole cell's delay against its own electrical effort h = C_L / C_in, and p its delay
    at h = 0, both over tau, the slope of inv_x1 in the same bench. C_in is the whole gate width on the input
    times C_g, and the load is h copies of the cell on the same input, so h counts the copies.
    """
    cell = topology(name)
    mu = positive(mu, "mu")
    driver, _ = bench_stage(REFERENCE, "A", mu, settings, tables, params, vdd)
    tau = tau or stage_tau(mu, settings, tables, params, vdd, loads, log)
    devices, _ = cells.devices(cell, mu, settings)
    rows = []
    for pin in pins or cell.inputs:
        cell_stage, inverting = bench_stage(cell.name, pin, mu, settings, tables, params, vdd)
        levels, _ = side_levels(cell, pin)
        on_pin = [device for device in devices if device.gate == pin]
        c_in = positive(sum(law.gate(device) for device in on_pin), f"{cell.name} C_in of {pin}")
        for edge in EDGES:
            started = time.perf_counter()
            solved, fit = stage_line(driver, cell_stage, inverting, vdd, edge, loads)
            unit = positive(tau[edge]["slope"], f"tau {edge} of the stage solve ({REFERENCE} slope)")
            positive(fit["slope"], f"{cell.name} {pin} {edge} slope of the stage solve")
            row = {"pin": pin, "edge": edge, "g": fit["slope"] / unit, "p": fit["intercept"] / unit, "c_in": c_in,
                   "c_in_um": round(sum(device.width for device in on_pin), 6),
                   "devices": [device.name for device in on_pin], "sides": levels, "inverting": inverting,
                   "method": "stage solve", "path": [pin, *solved[0].order], "shares": [], "loads": list(loads),
                   "delays_s": [found.delay for found in solved], **fit, "tau": unit,
                   "passes": [found.passes for found in solved], "steps": [found.steps for found in solved],
                   "seconds": time.perf_counter() - started}
            rows.append(row)
            log(f"{cell.name} {pin} {edge} in the solved bench ({shown_levels(levels)}): g = {row['g']:.3f}, "
                f"p = {row['p']:.3f}, delays {', '.join(f'{delay * 1e12:.1f}' for delay in row['delays_s'])} ps, "
                f"{row['seconds']:.0f} s")
    return rows, tau


# Fanout sweep

def sweep_label(name, pin):
    return f"{name} {pin}"


def instance_ports(cell, pin, levels, input_net, output_net):
    nets = [input_net if name == pin else LEVEL_NET[levels[name]] for name in cell.inputs]
    return " ".join([*nets, output_net, "vpwr", "vgnd", "vpwr", "vgnd"])


def fanout_deck(setup, name, counts=FANOUTS, pin=FANOUT_PIN):
    """A deck of one bench per fanout, each an inv_x1 driver, the cell and h copies on the same pin."""
    cell = topology(name)
    levels, inverting = side_levels(cell, pin)
    netlists = []
    for needed in (REFERENCE, name):
        path = cells.CELLS / f"{needed}.spice"
        if not path.is_file():
            raise EffortError(f"{path.relative_to(engine.ROOT)} is missing; run elkin cells first")
        if path not in netlists:
            netlists.append(path)
    benches = []
    for count in counts:
        if not (isinstance(count, int) and count >= 1):
            raise EffortError(f"fanout {count!r} must be a whole number of copies, one at least")
        benches.append({"h": count, "dut": instance_ports(cell, pin, levels, f"a{count}", f"y{count}"),
                        "loads": [instance_ports(cell, pin, levels, f"y{count}", f"z{count}_{copy}")
                                  for copy in range(count)]})
    vdd = setup.corner.vdd
    second = FIRST_EDGE_S + PHASE_S
    stop = second + PHASE_S

    # Read the settled levels where the output is low and high, which swap where it follows its input
    low_at, high_at = (second, stop) if inverting else (stop, second)
    return engine.render(
        "fanout.sp", cell=name, pin=pin, sides=[f"{side} = {level}" for side, level in levels.items()],
        inverting=inverting, fall_input="rise" if inverting else "fall", rise_input="fall" if inverting else "rise",
        driver=REFERENCE, netlists=netlists, benches=benches, models=setup.models, section=setup.corner.section,
        options=setup.options, temp=setup.corner.temp, vdd=vdd, half=f"{vdd / 2:.6g}", t1=f"{FIRST_EDGE_S:.6e}",
        t1_end=f"{FIRST_EDGE_S + RAMP_S:.6e}", t2=f"{second:.6e}", t2_end=f"{second + RAMP_S:.6e}",
        stop=f"{stop:.6e}", low_at=f"{low_at:.6e}", high_at=f"{high_at:.6e}", step=f"{MAX_STEP_S:.6e}")


def fanout_names(counts):
    return tuple(f"{figure}_h{count}" for count in counts for figure in ("fall", "rise", "low", "high"))


def fanout_run(setup, name, counts=FANOUTS, pin=FANOUT_PIN):
    return Run(f"{sweep_label(name, pin)} fanout", fanout_deck(setup, name, counts, pin),
               expected=fanout_names(counts), transients=1, kind="fanout")


def fanout_delays(values, counts, vdd, rail_fraction, name):
    """{edge: [delay in s per fanout]} of one sweep's printed values, each edge checked to have settled."""
    delays = {edge: [] for edge in EDGES}
    margin = rail_fraction * vdd
    for count in counts:
        found = {}
        for figure in ("fall", "rise", "low", "high"):
            key = f"{figure}_h{count}"
            if key not in values:
                raise EffortError(f"{name} fanout: measurement {key} is missing")
            try:
                found[figure] = float(values[key])
            except (TypeError, ValueError):
                raise EffortError(f"{name} fanout: measurement {key} is {values[key]!r}, not a number") from None
            if not math.isfinite(found[figure]):
                raise EffortError(f"{name} fanout: measurement {key} is not finite")
        if abs(found["low"]) > margin:
            raise EffortError(f"{name} fanout h = {count}: the output settles at {found['low']:.4g} V where it "
                              f"should be low, not within {margin:.3g} V of ground")
        if abs(found["high"] - vdd) > margin:
            raise EffortError(f"{name} fanout h = {count}: the output settles at {found['high']:.4g} V where it "
                              f"should be high, not within {margin:.3g} V of {vdd:g} V")
        for edge in EDGES:
            delays[edge].append(positive(found[edge], f"{name} fanout h = {count} {edge} delay"))
    return delays


def line_fit(counts, delays, what):
    """Least-squares delay = slope h + intercept, with the worst residual and the number of points."""
    counts = [float(count) for count in counts]
    if len(counts) != len(delays):
        raise EffortError(f"{what}: {len(delays)} delays for {len(counts)} fanouts")
    if len(set(counts)) < 2:
        raise EffortError(f"{what}: a line needs two fanouts at least, not {len(set(counts))}")
    for count, delay in zip(counts, delays):
        positive(delay, f"{what}: the delay at h = {count:g}")
    h = np.asarray(counts)
    delay = np.asarray(delays, float)
    slope = float(np.sum((h - h.mean()) * (delay - delay.mean())) / np.sum((h - h.mean()) ** 2))
    intercept = float(delay.mean() - slope * h.mean())
    residual = float(np.max(np.abs(delay - (slope * h + intercept))))
    return {"slope": slope, "intercept": intercept, "worst_residual": residual, "points": len(set(counts))}


def measured_effort(fits, reference=REFERENCE, minimum=MIN_FANOUTS):
    """g, p and tau of each sweep and edge; tau is the reference inverter's slope, so its g is 1.

    Every line must hold minimum fanouts at least.
    """
    if reference not in fits:
        raise EffortError(f"the fanout sweeps hold no {reference}, which gives tau")
    found = {}
    for name, edges in fits.items():
        found[name] = {}
        for edge in EDGES:
            if edge not in edges or edge not in fits[reference]:
                raise EffortError(f"{name} fanout: no {edge} fit")
            for label, fit in ((reference, fits[reference][edge]), (name, edges[edge])):
                points = fit.get("points")
                if not (isinstance(points, int) and points >= minimum):
                    raise EffortError(f"{label} {edge}: the line holds {points} fanouts, where g and p need "
                                      f"{minimum} at least")
            tau = positive(fits[reference][edge]["slope"], f"tau {edge} ({reference} slope)")
            slope = positive(edges[edge]["slope"], f"{name} {edge} slope")
            intercept = edges[edge]["intercept"]
            if not math.isfinite(intercept):
                raise EffortError(f"{name} {edge} intercept is not finite")
            found[name][edge] = {"g": slope / tau, "p": intercept / tau, "tau": tau}
    return found


def fanout_sweep(setup, pool, sweeps=SWEEPS, counts=FANOUTS, mu=None, log=None):
    """Delays, line fits and measured g and p of each (cell, input) sweep of the committed netlists."""
    if mu is not None:
        for name in dict.fromkeys((REFERENCE, *(name for name, _ in sweeps))):
            path = cells.CELLS / f"{name}.spice"
            if not path.is_file():
                raise EffortError(f"{path.relative_to(engine.ROOT)} is missing; run elkin cells first")
            errors = cells.stack_rule_errors(topology(name), path.read_text(), mu, setup.settings)
            if errors:
                raise EffortError(f"{path.name} is not the design at mu = {mu:g}: {errors[0]}; run elkin cells")
    runs = [fanout_run(setup, name, counts, pin) for name, pin in sweeps]
    fresh = sum(not pool.holds([run]) for run in runs)
    started = time.perf_counter()
    results = pool.run_all(runs, label="fanout")
    seconds = time.perf_counter() - started
    rail_fraction = setup.settings["window"]["rail_fraction"]
    found = {}
    for (name, pin), result in zip(sweeps, results):
        label = sweep_label(name, pin)
        levels, inverting = side_levels(topology(name), pin)
        delays = fanout_delays(result["values"], counts, setup.corner.vdd, rail_fraction, label)
        found[label] = {"cell": name, "pin": pin, "sides": levels, "inverting": inverting, "delays_s": delays,
                        "fits": {edge: line_fit(counts, delays[edge], f"{label} {edge}") for edge in EDGES},
                        "ngspice": dict(zip(ngcounts.NAMES, result["counts"]["session"]))}
    measured = measured_effort({label: sweep["fits"] for label, sweep in found.items()}, sweep_label(REFERENCE, "A"))
    for label, sweep in found.items():
        sweep["effort"] = measured[label]
    totals = {key: sum(sweep["ngspice"][key] for sweep in found.values()) for key in ngcounts.NAMES}
    if log:
        log(f"fanout sweeps: {len(runs)} decks ({fresh} simulated, {len(runs) - fresh} from the cache), "
            f"{totals['iterations']} Newton iterations, {totals['accepted']} accepted time points, {seconds:.1f} s")
    return {"counts": list(counts), "sweeps": found, "ngspice": totals, "simulated": fresh, "seconds": seconds}


# Tables and report

def load_tables(setup):
    from .tables import DeviceTables
    kit = setup.settings["kit"]
    return {model: DeviceTables.load(setup.build / "tables", model) for model in (kit["nmos"], kit["pmos"])}


def write_effort(setup, pool, note="", log=print):
    """Predict and measure g and p, and write effort.json and report.md.

    Single-stage cells take the closed form and cells of several stages the stage solve, and the fanout
    sweeps run in ngspice meanwhile.
    """
    from .fit import load_params
    folder = setup.build / "effort"

    # Remove the last run's outputs, so a run that stops early leaves nothing to be read
    for name in ("effort.json", "report.md"):
        (folder / name).unlink(missing_ok=True)

    params = load_params(setup)
    mu = positive(params["mu"]["value"], "the fit's mu")
    vdd = setup.corner.vdd
    tables = load_tables(setup)
    law = FittedDevices(params, tables, setup.settings, vdd)
    predicted = predict(mu, setup.settings, law)
    for name, reason in NOT_PREDICTED.items():
        log(f"{name}: no g and p prediction, because {reason}")
    log(f"predicted g and p of {len(predicted)} cells at mu = {mu:.2f} in closed form")

    # Sweep in ngspice while the stage solve runs
    with ThreadPoolExecutor(max_workers=1) as background:
        sweeping = background.submit(fanout_sweep, setup, pool, mu=mu, log=log)
        tau = None
        for name in STAGE_SOLVED:
            log(f"{name}: solving the fanout bench of each input at h = {', '.join(map(str, STAGE_LOADS))}")
            predicted[name], tau = solved_effort(name, mu, setup.settings, tables, params, vdd, law, tau=tau, log=log)
        measured = sweeping.result()

    record = {"corner": setup.corner.name, "vdd": vdd, "note": note, "mu": mu,
              "reference": REFERENCE, "unit_width_um": setup.settings["cells"]["unit_width_um"],
              "length_um": setup.settings["cells"]["length_um"], "not_predicted": dict(NOT_PREDICTED),
              "units": {"c_in": "F", "c_par": "F", "i_eff": "A", "delays_s": "s", "slope": "s", "intercept": "s",
                        "worst_residual": "s", "tau": "s"},
              "cells": predicted,
              "stage_solve": {"cells": list(STAGE_SOLVED), "loads": list(STAGE_LOADS), "ramp_s": RAMP_S,
                              "slew_s": BENCH_SLEW_S, "tolerance_s": BENCH_TOLERANCE_S, "tau": tau},
              "measured": measured}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "effort.json").write_text(json.dumps(record, indent=1))
    write_report(record, folder / "report.md")
    for line in summary(record):
        log(line)
    log(f"wrote {(folder / 'report.md').relative_to(engine.ROOT) if folder.is_relative_to(engine.ROOT) else folder}")
    return record


# Report

def measured_row(record, name, pin, edge):
    sweep = record["measured"]["sweeps"].get(sweep_label(name, pin))
    return None if sweep is None else sweep["effort"][edge]


def summary(record):
    lines = []
    for name, rows in record["cells"].items():
        for row in rows:
            line = f"{name} {row['pin']} {row['edge']}: g = {row['g']:.3f}, p = {row['p']:.3f}"
            if row.get("method") == "stage solve":
                line += f" (stage solve, tau = {row['tau'] * 1e12:.2f} ps)"
            found = measured_row(record, name, row["pin"], row["edge"])
            if found:
                line += (f", measured g = {found['g']:.3f}, p = {found['p']:.3f}, "
                         f"tau = {found['tau'] * 1e12:.2f} ps")
            lines.append(line)
    return lines


def delay_row(cells_text, delays, fit):
    shown = " | ".join(f"{value * 1e12:.2f}" for value in delays)
    return (f"| {cells_text} | {shown} | {fit['slope'] * 1e12:.2f} | {fit['intercept'] * 1e12:.2f} | "
            f"{fit['worst_residual'] * 1e12:.2f} |")


def write_report(record, path):
    note = record["note"] or "without a note"
    measured = record["measured"]
    counts = measured["counts"]
    solve = record["stage_solve"]
    lines = [f"Generated by `elkin effort` for the run {note}, corner {record['corner']} at VDD = {record['vdd']:g} V.",
             "", "# Logical effort and parasitic delay", "",
             f"The predicted g and p of each input and output edge of a single-stage cell come from the device fit "
             f"and the stack model at mu = {record['mu']:.2f}, W_u = {record['unit_width_um']:g} um and "
             f"L = {record['length_um']:g} um, against {record['reference']} at its designed sizes. The drive of an "
             "edge is I_eff of the weakest conducting path through the input, and p counts each internal node of "
             "that path by its share of the path resistance. A cell of several stages is solved whole instead, as "
             "the next section describes. The measured figures come from a fanout sweep of each input in the "
             f"last table, h = {counts[0]} to {counts[-1]}, where tau is the slope of {record['reference']} for the "
             "same edge.", "",
             "| Cell | Input | Output edge | g | p | Measured g | Measured p | tau (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, rows in record["cells"].items():
        for row in rows:
            found = measured_row(record, name, row["pin"], row["edge"])
            extra = (f"{found['g']:.3f} | {found['p']:.3f} | {found['tau'] * 1e12:.2f}" if found else " | | ")
            lines.append(f"| {name} | {row['pin']} | {row['edge']} | {row['g']:.3f} | {row['p']:.3f} | {extra} |")
    for name, reason in record["not_predicted"].items():
        lines += ["", f"{name} has no g and p prediction, because {reason}."]

    # Add the stage solve of each cell of several stages
    tau = solve["tau"]
    loads = solve["loads"]
    lines += ["", "## Cells of several stages", "",
              f"The g and p of {', '.join(solve['cells'])} have no closed form, because the input passes through "
              "more than one stage. For each input, g is the slope of the whole cell's delay against its own "
              "electrical effort h = C_L / C_in, and p is its delay at h = 0, both in units of tau. C_in is the "
              "whole gate width on the input times C_g, and the load is h copies of the cell on the same input, so "
              "h is the number of copies. The same definition gives the measured figures.", "",
              "The predicted figures come from the stage solve of the whole cell, with every net inside it free, "
              f"in the bench of the fanout sweep: an {record['reference']} driver behind a "
              f"{solve['ramp_s'] * 1e12:g} ps ramp, the cell, and h copies that drive nothing. The driver, the cell "
              "and the copies are solved in turn, each loaded by the next with its nets of the last pass, until "
              f"the delay moves by less than {solve['tolerance_s'] * 1e12:g} ps. tau is the slope of "
              f"{record['reference']} in the same solved bench, {tau['rise']['slope'] * 1e12:.2f} ps for a rising "
              f"output and {tau['fall']['slope'] * 1e12:.2f} ps for a falling one.", "",
              "| Cell | Input | Other inputs | Gates on the input | C_in (um) | Nets in switching order |",
              "|---|---|---|---|---|---|"]
    for name in solve["cells"]:
        rows = {(row["pin"], row["edge"]): row for row in record["cells"][name]}
        for pin in dict.fromkeys(row["pin"] for row in record["cells"][name]):
            rise, fall = rows[(pin, "rise")], rows[(pin, "fall")]
            order = ", ".join(rise["path"])
            if fall["path"] != rise["path"]:
                order = f"{order} (rise), {', '.join(fall['path'])} (fall)"
            lines.append(f"| {name} | {pin} | {shown_levels(rise['sides'])} | {', '.join(rise['devices'])} | "
                         f"{rise['c_in_um']:g} | {order} |")
    lines += ["", "| Cell | Input | Output edge | " + " | ".join(f"h = {count} (ps)" for count in loads)
              + " | Slope (ps) | Intercept (ps) | Worst residual (ps) |", "|" + "---|" * (len(loads) + 6)]
    for edge in EDGES:
        lines.append(delay_row(f"{record['reference']} | A | {edge}", tau[edge]["delays_s"], tau[edge]))
    for name in solve["cells"]:
        for row in record["cells"][name]:
            lines.append(delay_row(f"{name} | {row['pin']} | {row['edge']}", row["delays_s"], row))

    # Add the line fits of the sweep
    lines += ["", "## Fanout sweep", "",
              f"Each input edge comes from an {record['reference']} driver, the same for every h, and the delay is "
              "taken between the 50 % points of the cell's input and output. The other inputs are tied to the "
              "levels given.", "",
              "| Cell | Input | Other inputs | Output edge | " + " | ".join(f"h = {count} (ps)" for count in counts)
              + " | Slope (ps) | Intercept (ps) | Worst residual (ps) |", "|" + "---|" * (len(counts) + 7)]
    for sweep in measured["sweeps"].values():
        for edge, fit in sweep["fits"].items():
            lines.append(delay_row(f"{sweep['cell']} | {sweep['pin']} | {shown_levels(sweep['sides'])} | {edge}",
                                   sweep["delays_s"][edge], fit))
    path.write_text("\n".join(lines) + "\n")
