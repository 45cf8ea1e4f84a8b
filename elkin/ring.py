# Ring oscillators from their devices

import dataclasses
import itertools
import json
import math
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cells, effort, engine, liberty, stage
from .config import ConfigError
from .fit import load_params
from .prediction import PredictionError, on_resistance

# Fixed point: passes of one falling and one rising edge, until no delay or slew moves this much
MAX_PASSES = 20
PASS_TOLERANCE_S = 0.01e-12
FIRST_SLEW_S = 20e-12

# The first pass's driving ramp starts this long after the frame starts
LEAD_S = 5e-12

# Every later driving edge passes this share of its swing this long after the frame starts
ALIGN_FRACTION = 0.1
ALIGN_S = 40e-12

# A node counts as switching while it is more than this share of VDD off both its rails
ACTIVE_FRACTION = 0.01

# Attribution: each candidate is solved once at this relative change
PROBE = 0.1

# Stages of the rings on every input
SINGLE_INPUT_STAGES = 11
MULTI_INPUT_STAGES = 7


class RingError(ValueError):
    """A ring that cannot be predicted."""


# Ring rows

@dataclasses.dataclass(frozen=True)
class Ring:
    """One ring: a cell, its loop pin, the side levels that make the loop invert, and the fanout."""

    name: str
    cell: str
    stages: int
    pin: str
    sides: dict
    fanout: int = 1
    start_ns: float = 20.0
    split_fanout: int = 0
    split_start_ns: float = 0.0

    @property
    def title(self):
        sides = ", ".join(f"{pin} = {level}" for pin, level in self.sides.items())
        return (f"{self.stages} x {self.cell}, {self.pin} in the loop" + (f", {sides}" if sides else "")
                + f", fanout {self.fanout}")


def inverting_sides(topology, pin):
    """The first side state, in input order, under which the output is the inverse of pin."""
    others = [name for name in topology.inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        found = dict(zip(others, levels))
        if topology.logic({**found, pin: 0}) == 1 and topology.logic({**found, pin: 1}) == 0:
            return found
    raise RingError(f"{topology.name}: no side state makes {pin} invert")


def make_ring(name, cell, stages, pin, sides=None, fanout=1, start_ns=20.0, split_fanout=0, split_start_ns=0.0):
    """A checked Ring; sides default to the first state under which the loop inverts."""
    try:
        topology = cells.topology(cell)
    except ConfigError as error:
        raise RingError(f"{name}: {error}") from None
    if pin not in topology.inputs:
        raise RingError(f"{name}: {cell} has no input {pin} (inputs {', '.join(topology.inputs)})")
    if not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise RingError(f"{name}: a ring of inverting stages needs an odd count of 3 or more, not {stages!r}")
    if not isinstance(fanout, int) or fanout < 1:
        raise RingError(f"{name}: the fanout must be a whole number of next-stage inputs, 1 or more, not {fanout!r}")
    if split_fanout and (not isinstance(split_fanout, int) or split_fanout < 1 or split_fanout == fanout):
        raise RingError(f"{name}: the second ring's fanout must differ from {fanout}, not {split_fanout!r}")
    for value in (start_ns, split_start_ns or start_ns):
        if not (isinstance(value, (int, float)) and value > 0):
            raise RingError(f"{name}: the direct run's start length must be positive, not {value!r} ns")
    if sides is None:
        sides = inverting_sides(topology, pin)
    sides = dict(sides)
    expected = [other for other in topology.inputs if other != pin]
    if sorted(sides) != sorted(expected):
        raise RingError(f"{name}: {cell} needs levels on {', '.join(expected) or 'no side pin'}, "
                        f"not {', '.join(sides) or 'none'}")
    for side, level in sides.items():
        if level not in (0, 1):
            raise RingError(f"{name}: side {side} must be 0 or 1, not {level!r}")
    if not (topology.logic({**sides, pin: 0}) == 1 and topology.logic({**sides, pin: 1}) == 0):
        raise RingError(f"{name}: with {sides} the output of {cell} does not invert {pin}")
    return Ring(name, cell, stages, pin, sides, fanout, float(start_ns), split_fanout, float(split_start_ns))


def configured(settings):
    """The rings of the configuration's [[ring]] rows."""
    rows = settings.get("ring")
    if not rows:
        raise RingError("the configuration holds no [[ring]] row")
    rings = []
    known = {"name", "cell", "stages", "pin", "sides", "fanout", "start_ns", "split_fanout", "split_start_ns"}
    for row in rows:
        unknown = set(row) - known
        if unknown or "name" not in row or "cell" not in row or "stages" not in row or "pin" not in row:
            raise RingError(f"[[ring]] row {row.get('name', '?')}: needs name, cell, stages and pin"
                            + (f", and knows no {', '.join(sorted(unknown))}" if unknown else ""))
        rings.append(make_ring(row["name"], row["cell"], row["stages"], row["pin"], row.get("sides"),
                               row.get("fanout", 1), row.get("start_ns", 20.0), row.get("split_fanout", 0),
                               row.get("split_start_ns", 0.0)))
    return rings


def every_input(names):
    """A ring of each named cell on each of its inputs that inverts, under the first side state that makes it invert.

    A mux2_x1 passes A0 and A1 through, so only its S takes a ring, and a cell none of whose inputs
    inverts takes none. A cell of one input runs SINGLE_INPUT_STAGES stages, and the others
    MULTI_INPUT_STAGES, as the specification's two rings do.
    """
    rings = []
    for cell in names:
        topology = cells.topology(cell)
        sides = {}
        for pin in topology.inputs:
            try:
                sides[pin] = inverting_sides(topology, pin)
            except RingError:
                continue
        stages = SINGLE_INPUT_STAGES if len(topology.inputs) == 1 else MULTI_INPUT_STAGES
        rings += [make_ring(f"ring_{cell}_{pin.lower()}", cell, stages, pin, found) for pin, found in sides.items()]
    if not rings:
        raise RingError(f"no input of {', '.join(names)} inverts")
    return rings


# Stage of the sizing rule

def ring_stage(ring, settings, tables, params, vdd, mu=None):
    """The ring's cell as a stage, sized by the stack rule at the fitted mu, never read from its netlist."""
    mu = float(params["mu"]["value"]) if mu is None else mu
    text = cells.netlist(cells.topology(ring.cell), mu, settings, "elkin ring")
    found = cells.read_netlist(text)
    sides = {pin: vdd * level for pin, level in ring.sides.items()}
    return stage.build_stage(ring.cell, found, ring.pin, sides, tables, params, settings, vdd)


# Waveforms in an edge's own frame

class Shifted:
    """A waveform moved later in time by offset."""

    def __init__(self, waveform, offset):
        self.waveform = waveform
        self.offset = offset

    def __call__(self, time):
        return self.waveform(time - self.offset)

    @property
    def times(self):
        return self.waveform.times + self.offset

    @property
    def values(self):
        return self.waveform.values

    @property
    def end(self):
        return self.waveform.end + self.offset


class Loads:
    """Gate charge of several next-stage inputs on one net, each with a count."""

    def __init__(self, parts):
        self.parts = parts

    def gate_charge(self, voltage, time):
        return sum(count * load.gate_charge(voltage, time) for count, load in self.parts)


def departure(times, values, vdd, fraction):
    """First time a waveform leaves its starting value by a share of VDD, linear between points."""
    times = np.asarray(times, float)
    distance = np.abs(np.asarray(values, float) - values[0])
    moved = np.nonzero(distance > fraction * vdd)[0]
    if not len(moved):
        raise RingError("a stage output never left its rail, so the ring does not switch")
    index = moved[0]
    if index == 0:
        return float(times[0])
    share = (fraction * vdd - distance[index - 1]) / (distance[index] - distance[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def arrival(times, values, vdd, fraction=ACTIVE_FRACTION):
    """First time after which a waveform stays within a share of VDD of its last value."""
    values = np.asarray(values)
    off = np.nonzero(np.abs(values - values[-1]) > fraction * vdd)[0]
    if not len(off):
        return float(times[0])
    index = min(off[-1] + 1, len(values) - 1)
    return float(np.asarray(times)[index])


@dataclasses.dataclass
class RingEdge:
    """One output edge of a ring stage, in a frame where its input crosses its threshold at start."""

    output_rising: bool
    start: float
    delay: float
    slew: float
    result: stage.Result
    copy: object
    traces: dict
    copy_traces: dict
    leakage: float
    load: object
    input_leaves: float
    output_settles: float
    leaves_rail: float = None

    @property
    def end(self):
        ends = [float(self.result.times[-1])]
        if self.copy is not None:
            ends.append(float(self.copy.times[-1]))
        return max(ends)

    def supply_charge(self, fanout):
        total = self.result.supply_charge
        if self.copy is not None:
            total += (fanout - 1) * self.copy.supply_charge
        return total

    def short_circuit_charge(self, fanout):
        total = self.result.short_circuit_charge
        if self.copy is not None:
            total += (fanout - 1) * self.copy.short_circuit_charge
        return total


def settled_supply(cell_stage, vdd, result, level):
    """Supply current of the DC state that an edge ends in, its input held at level (the leakage of that state)."""
    solver = stage.Solver(cell_stage, vdd)
    held = stage.Level(level)
    state = solver.settle(result.final(solver.free), held)
    return solver.balance(state, 0.0, held)[2]


def between_charge(cell_stage, vdd, result, level, offset):
    """Supply charge from the end of an edge's solve to the next edge's frame start, its input held at level.

    Where the next frame starts before the solve ends, it is minus the charge the solve booked
    after that start, which the next edge's solve books again.
    """
    end = float(result.times[-1])
    if offset < end:
        return result.supply_until(max(offset, 0.0)) - result.supply_charge
    solver = stage.Solver(cell_stage, vdd)
    solver.hold(result.final(solver.free), level, offset - end)
    return solver.held_supply


def between_charges(cell_stage, vdd, solved):
    """(after the falling edge, after the rising edge) supply charge to the next edge, copies included."""
    found = []
    for edge, following in ((solved.fall, solved.rise), (solved.rise, solved.fall)):
        offset = frame_offset(solved.stages, solved.t_phl, solved.t_plh, edge, following.start)
        level = 0.0 if edge.output_rising else vdd
        charge = between_charge(cell_stage, vdd, edge.result, level, offset)
        if edge.copy is not None:
            charge += (solved.fanout - 1) * between_charge(cell_stage, vdd, edge.copy, level, offset)
        found.append(charge)
    return tuple(found)


def frame_offset(stages, t_phl, t_plh, previous, start):
    """Start of the next edge's frame in the previous (opposite) edge's frame.

    The input of a stage is high for high_time and low for the rest of the period, and start is
    the next frame's input crossing.
    """
    half = (stages + 1) // 2
    high = half * t_phl + (half - 1) * t_plh
    period = stages * (t_phl + t_plh)
    between = (period - high) if previous.output_rising else high
    return previous.start + between - start


def solve_edge(cell_stage, vdd, fanout, driver, input_rising, next_edge, expected_delay, thresholds,
               previous=None, timing=None):
    """One output edge, loaded by the next stage (and fanout - 1 copies) as the other edge left them.

    With a previous edge (the opposite one) and timing (stages, t_pHL, t_pLH) as last solved, the stage
    and each copy start from the nets that edge left, carried over the time between; without one
    they start from the DC state.
    """
    output_rising = not input_rising
    input_edge = "rise" if input_rising else "fall"
    output_edge = "rise" if output_rising else "fall"
    start = stage.crossing(driver.times, driver.values, thresholds[input_edge]["input"] * vdd, input_rising)

    # Next stage and its copies, moved so their input edge lands where this output is expected
    parts = []
    solver = stage.Solver(cell_stage, vdd)
    if next_edge is None:
        levels = solver.guess(driver, not input_rising)
        nets = {net: stage.Level(level) for net, level in zip(solver.free, levels)}
        parts.append((fanout, stage.GateLoad(cell_stage, vdd, nets)))
    else:
        shift = start + expected_delay - next_edge.start
        parts.append((1, stage.GateLoad(cell_stage, vdd, {net: Shifted(trace, shift)
                                                           for net, trace in next_edge.traces.items()})))
        if fanout > 1:
            parts.append((fanout - 1, stage.GateLoad(cell_stage, vdd, {net: Shifted(trace, shift) for net, trace
                                                                        in next_edge.copy_traces.items()})))
    load = Loads(parts)

    # Start from the nets the opposite edge left, its input held low before a rising one and high before a falling one
    input_leaves = departure(driver.times, driver.values, vdd, ACTIVE_FRACTION)
    start_state = copy_state = None
    overlap = 0.0
    if previous is not None:
        offset = frame_offset(*timing, previous, start)
        overlap = previous.output_settles - (offset + input_leaves)
        held = 0.0 if input_rising else vdd
        start_state = stage.carry(cell_stage, vdd, previous.result, held, offset)
        if fanout > 1:
            copy_state = stage.carry(cell_stage, vdd, previous.copy, held, offset)

    # Name the overlap where an edge that starts before the other has settled cannot be solved
    try:
        result = stage.Solver(cell_stage, vdd, load).run(driver, not output_rising, output_rising, start_state)
        copy = (stage.Solver(cell_stage, vdd).run(driver, not output_rising, output_rising, copy_state)
                if fanout > 1 else None)
        middle, slew = stage.measure(result.times, result.nodes[cell_stage.output], vdd, output_rising,
                                     thresholds[output_edge])
    except stage.StageError as error:
        if overlap <= 0:
            raise
        raise RingError(f"{cell_stage.name}: in a ring of {timing[0]} a stage's input leaves its rail "
                        f"{overlap * 1e12:.1f} ps before its output has settled within {ACTIVE_FRACTION:.0%} of "
                        f"VDD, so its edges overlap and the stage solve cannot take them apart ({error})") from None
    after = vdd if input_rising else 0.0
    leakage = settled_supply(cell_stage, vdd, result, after)
    if copy is not None:
        leakage += (fanout - 1) * settled_supply(cell_stage, vdd, copy, after)
    traces = {net: stage.Trace(result.times, values) for net, values in result.nodes.items()}
    copy_traces = {net: stage.Trace(copy.times, values) for net, values in copy.nodes.items()} if copy else {}
    active = (input_leaves, arrival(result.times, result.nodes[cell_stage.output], vdd))
    # Read stack nodes where the input crosses 1 % of VDD off its rail, as the direct ring does
    leaves_rail = stage.departure_time(driver, vdd, input_rising, ACTIVE_FRACTION)
    return RingEdge(output_rising, start, middle - start, slew, result, copy, traces, copy_traces, leakage, load,
                    *active, leaves_rail)


def follow(edge, vdd, output):
    """The output of an edge as the next stage's input, a tenth of the way through its swing ALIGN_S into the frame.

    A level well into the swing places the frame, because a trace's first departure from its
    rail is its Miller dip, which begins as soon as its own input moves. Placed by that, each
    frame began earlier than the last, pass after pass.
    """
    trace = edge.traces[output]
    rising = edge.output_rising
    level = ALIGN_FRACTION * vdd if rising else (1 - ALIGN_FRACTION) * vdd
    try:
        placed = stage.crossing(trace.times, trace.values, level, rising)
    except stage.StageError as error:
        raise RingError(f"a stage output never left its rail, so the ring does not switch ({error})") from None
    return Shifted(trace, ALIGN_S - placed)


@dataclasses.dataclass
class RingSolve:
    """The periodic fixed point of one ring stage, and what follows from it."""

    stages: int
    fanout: int
    vdd: float
    fall: RingEdge
    rise: RingEdge
    passes: int
    seconds: float
    between: tuple = None

    @property
    def t_phl(self):
        return self.fall.delay

    @property
    def t_plh(self):
        return self.rise.delay

    @property
    def period(self):
        return self.stages * (self.t_phl + self.t_plh)

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def high_time(self):
        """Time a node spends high: the edge passes (N + 1) / 2 falling and (N - 1) / 2 rising stages."""
        half = (self.stages + 1) // 2
        return half * self.t_phl + (half - 1) * self.t_plh

    def gaps(self, ends=None):
        """Time from the end of the falling and of the rising edge to the start of the next, in one period.

        With no ends given they are the solve windows, whose supply charge is booked. The
        windows of a short ring may overlap, where both solves see the node settled, so a
        negative gap takes the leakage of the overlap off again.
        """
        if ends is None:
            ends = ((self.fall.end, 0.0), (self.rise.end, 0.0))
        (fall_end, fall_begin), (rise_end, rise_begin) = ends
        after_fall = (self.high_time - self.rise.start + rise_begin) - (-self.fall.start + fall_end)
        after_rise = (self.period - self.fall.start + fall_begin) - (self.high_time - self.rise.start + rise_end)
        return after_fall, after_rise

    def settled_gaps(self):
        """Time from the output's arrival within 1 % of its rail to the input's next departure by 1 %."""
        return self.gaps(((self.fall.output_settles, self.fall.input_leaves),
                          (self.rise.output_settles, self.rise.input_leaves)))

    @property
    def between_charge(self):
        """Supply charge outside the solve windows: each edge's nets held to the next edge, less any overlap."""
        if self.between is None:
            raise RingError("the ring holds no supply charge between its edges")
        return sum(self.between)

    @property
    def charge_per_cycle(self):
        """Supply charge of one stage (and its copies) per period, the time between the edges included."""
        return self.fall.supply_charge(self.fanout) + self.rise.supply_charge(self.fanout) + self.between_charge

    @property
    def energy_per_cycle(self):
        return self.vdd * self.charge_per_cycle

    @property
    def power(self):
        return self.stages * self.energy_per_cycle / self.period


def check_settled(solved, name):
    """Refuse a ring whose stage input leaves its rail again before the stage output has settled."""
    overlap = min(solved.settled_gaps())
    if overlap < 0:
        raise RingError(f"{name}: in a ring of {solved.stages} a stage's input leaves its rail "
                        f"{-overlap * 1e12:.1f} ps before its output has settled within "
                        f"{ACTIVE_FRACTION:.0%} of VDD, so its edges overlap and the stage solve cannot take them apart")


def solve_ring(cell_stage, vdd, stages, fanout=1, thresholds=None, passes=MAX_PASSES, first_slew=FIRST_SLEW_S,
               log=None, initial=None):
    """The ring's periodic edges: each stage driven by the stage before it and loaded by the one after.

    A pass solves the falling output from the last rising one and then the rising output from
    that falling one, each loaded by the next stage as the other edge of the pass before left it.
    Passes repeat until no delay or slew moves by PASS_TOLERANCE_S.
    """
    thresholds = thresholds or stage.DEFAULT_THRESHOLDS
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"{cell_stage.name}: a ring needs an odd count of 3 or more stages, not {stages}")
    if fanout < 1:
        raise RingError(f"{cell_stage.name}: the fanout must be 1 or more, not {fanout}")
    started = time.perf_counter()
    fall = rise = None
    if initial is not None:
        fall, rise = initial.fall, initial.rise
    previous = None
    for number in range(1, passes + 1):
        try:
            if rise is None:
                driver = stage.Waveform(stage.ramp(LEAD_S, first_slew, 0.0, vdd, True,
                                                   thresholds["rise"]["slew_lower"], thresholds["rise"]["slew_upper"]))
            else:
                driver = follow(rise, vdd, cell_stage.output)
            # Each edge starts from the nets the other left, over the period of the last delays solved
            last_rise = rise.delay if rise is not None else None
            fall = solve_edge(cell_stage, vdd, fanout, driver, True, rise,
                              fall.delay if fall is not None else 0.0, thresholds, rise,
                              (stages, fall.delay, last_rise) if rise is not None else None)
            rise = solve_edge(cell_stage, vdd, fanout, follow(fall, vdd, cell_stage.output), False, fall,
                              last_rise if last_rise is not None else fall.delay, thresholds, fall,
                              (stages, fall.delay, last_rise if last_rise is not None else fall.delay))
        except stage.StageError as error:
            raise RingError(f"{cell_stage.name} ring, pass {number}: {error}") from None
        except RingError:
            # Name the overlap where an edge began before the one it follows had settled
            if fall is not None and rise is not None:
                check_settled(RingSolve(stages, fanout, vdd, fall, rise, number, 0.0), cell_stage.name)
            raise
        figures = (fall.delay, fall.slew, rise.delay, rise.slew)
        if log:
            log(f"{cell_stage.name} ring pass {number}: t_pHL {fall.delay * 1e12:.3f} ps, t_pLH "
                f"{rise.delay * 1e12:.3f} ps, slews {fall.slew * 1e12:.3f} / {rise.slew * 1e12:.3f} ps")
        if previous is not None and max(abs(a - b) for a, b in zip(figures, previous)) < PASS_TOLERANCE_S:
            solved = RingSolve(stages, fanout, vdd, fall, rise, number, 0.0)
            check_settled(solved, cell_stage.name)
            try:
                solved.between = between_charges(cell_stage, vdd, solved)
            except stage.StageError as error:
                raise RingError(f"{cell_stage.name} ring: {error}") from None
            solved.seconds = time.perf_counter() - started
            return solved
        previous = figures
    raise RingError(f"{cell_stage.name}: the ring did not reach its fixed point within {passes} passes")


# Breakdown

def output_charge(cell_stage, vdd, nodes, gate):
    """Charge on the stage's own terminals at its output, with the loop pin at gate."""
    solver = stage.Solver(cell_stage, vdd)
    values = dict(solver.fixed)
    values[cell_stage.input] = gate
    values.update(nodes)
    total = 0.0
    for device in cell_stage.devices:
        place = device.placement
        _, charges = device.evaluate(values)
        for net, charge in zip((place.gate, place.drain, place.source, place.bulk), charges):
            if net == cell_stage.output:
                total += charge
    return total


def node_split(cell_stage, vdd, edge):
    """Charge moved onto the output over an edge (C): next gate, copies, own drain and Miller.

    The loop pin's share of the own-terminal charge is taken as the mean of its two orders
    (gate first, then output, and the reverse), and is reported as the Miller charge.
    """
    result = edge.result
    first = {net: float(values[0]) for net, values in result.nodes.items()}
    last = {net: float(values[-1]) for net, values in result.nodes.items()}
    gate_first, gate_last = (0.0, vdd) if not edge.output_rising else (vdd, 0.0)
    whole = output_charge(cell_stage, vdd, last, gate_last) - output_charge(cell_stage, vdd, first, gate_first)
    miller = ((output_charge(cell_stage, vdd, first, gate_last) - output_charge(cell_stage, vdd, first, gate_first))
              + (output_charge(cell_stage, vdd, last, gate_last) - output_charge(cell_stage, vdd, last, gate_first))) / 2
    output = cell_stage.output
    end = float(result.times[-1])
    loads = []
    for count, load in edge.load.parts:
        loads.append(count * (load.gate_charge(last[output], end) - load.gate_charge(first[output], 0.0)))
    split = {"next_gate": loads[0], "copies": sum(loads[1:]), "own_drain": whole - miller, "miller": miller}
    split["total"] = sum(split.values())
    split["solve_total"] = result.output_charge[1] - result.output_charge[0]
    return split


def fitted_charges(ring, settings, params, tables, vdd):
    """Next-gate and own-drain charge over a full swing from the fit's C_g and C_d per um."""
    mu = float(params["mu"]["value"])
    law = effort.FittedDevices(params, tables, settings, vdd)
    devices, internal = cells.devices(cells.topology(ring.cell), mu, settings)
    gates, nets = effort.capacitances(devices, internal, law)
    return {"next_gate": ring.fanout * gates[ring.pin] * vdd, "own_drain": nets[effort.OUTPUT] * vdd}


def breakdown(ring, solved, cell_stage, setup, params, tables, vdd):
    """Per output edge: delay, the node's charge by part, the drive and the closed forms."""
    settings = setup.settings
    mu = float(params["mu"]["value"])
    law = effort.FittedDevices(params, tables, settings, vdd)
    inverter = effort.reference(mu, settings, law)

    # Leave out the closed forms of a cell of several stages (mux2_x1), which has none
    rows = None
    if ring.cell not in effort.STAGE_SOLVED:
        rows = {(row["pin"], row["edge"]): row for row in effort.cell_effort(ring.cell, mu, settings, law, inverter)}
    fitted = fitted_charges(ring, settings, params, tables, vdd)
    found = []
    for edge, between in zip((solved.fall, solved.rise), solved.between):
        name = "rise" if edge.output_rising else "fall"
        split = {key: abs(value) for key, value in node_split(cell_stage, vdd, edge).items()}
        load = split["total"] / vdd
        i_eff = r_eff = None
        estimates = {}
        if rows is not None:
            i_eff = rows[(ring.pin, name)]["i_eff"]
            try:
                r_eff = on_resistance(law, setup, params, ring.cell, ring.pin, name, vdd)
            except PredictionError as error:
                raise RingError(f"{ring.name}: {error}") from None
            estimates = {"rc": r_eff * load, "ieff": load * vdd / (2 * i_eff)}
        found.append({"edge": name, "delay_s": edge.delay, "slew_s": edge.slew, "charge_c": split,
                      "load_f": load, "fitted_c": fitted, "i_eff_a": i_eff, "r_eff_ohm": r_eff,
                      "supply_charge_c": edge.supply_charge(ring.fanout),
                      "short_circuit_charge_c": edge.short_circuit_charge(ring.fanout),
                      "leakage_a": edge.leakage, "between_charge_c": between, "steps": edge.result.steps,
                      "closed_forms": {key: {"s": value, "factor": value / edge.delay}
                                       for key, value in estimates.items()}})
    return found


# Attribution

CANDIDATES = {
    "R_eff(N)": {"nmos_current": -1},
    "R_eff(P)": {"pmos_current": -1},
    "common R_eff": {"nmos_current": -1, "pmos_current": -1},
    "node capacitance": {"intrinsic": 1, "junction": 1},
    "C_g": {"intrinsic": 1},
    "C_d": {"junction": 1},
    "mu": {"mu": 1},
}
ONE_RING = ("R_eff(N)", "R_eff(P)", "common R_eff", "node capacitance", "mu")
TWO_RINGS = ("R_eff(N)", "R_eff(P)", "common R_eff", "C_g", "C_d", "mu")
FIGURES = ("t_phl", "t_plh", "charge")

# Joint fit of both R_eff, beside the single candidates
PAIR = ("R_eff(N)", "R_eff(P)")
PAIR_NAME = "R_eff(N) and R_eff(P)"

# A second free parameter never leaves more, so the pair must cut the best single residual to under a third
PAIR_GAIN = 3.0

# Name the single candidate while it leaves no more than this, because a single cause planted 10 % off
# leaves up to 0.18 % rms (mu 10 % low)
PAIR_FLOOR_PCT = 0.2


def candidate_stage(name, change, ring, settings, tables, params, vdd, base=None):
    """The ring's stage with one candidate's parameter changed by a relative amount."""
    scales = CANDIDATES[name]
    if "mu" in scales:
        mu = float(params["mu"]["value"]) * (1 + change)
        return ring_stage(ring, settings, tables, params, vdd, mu=mu)
    base = base or ring_stage(ring, settings, tables, params, vdd)
    arguments = {}
    for key, sense in scales.items():
        arguments[key] = 1 / (1 + change) if sense < 0 else 1 + change
    return stage.perturbed(base, **arguments)


def figures(solved):
    return {"t_phl": solved.t_phl, "t_plh": solved.t_plh, "charge": solved.charge_per_cycle}


def attribute(measured, predicted, probes, names, probe=PROBE):
    """Each candidate's change that best explains the measured figures, and what is left.

    measured and predicted hold one {figure: value} per ring; probes holds, for each candidate,
    one such dict per ring solved with the parameter moved by probe. Misses and sensitivities are
    taken relative to the measured value, the change is a least-squares fit along the
    candidate's sensitivity, and the residual is the rms of what it leaves, in %. R_eff(N) and
    R_eff(P) are also fitted together, and that pair is named in place of the best single
    candidate when it leaves less than 1 / PAIR_GAIN of its residual and that residual is above
    PAIR_FLOOR_PCT.
    """
    if len(measured) != len(predicted) or not measured:
        raise RingError("the attribution needs one measured and one predicted ring each")
    miss, labels = [], []
    for number, (found, solved) in enumerate(zip(measured, predicted), start=1):
        for key in FIGURES:
            value = found.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise RingError(f"the measured ring gives no positive {key} ({value!r})")
            miss.append((value - solved[key]) / value)
            labels.append(key if len(measured) == 1 else f"{key} of ring {number}")
    miss = np.array(miss)
    rows, slopes = [], {}
    for name in names:
        if name not in probes or len(probes[name]) != len(measured):
            raise RingError(f"no probe solve of {name} for every ring")
        slope = np.array([(moved[key] - solved[key]) / found[key] / probe
                          for found, solved, moved in zip(measured, predicted, probes[name]) for key in FIGURES])
        weight = float(slope @ slope)
        if not weight > 0:
            raise RingError(f"{name} moves no figure of the ring, so it cannot explain a miss")
        change = float(slope @ miss) / weight
        left = miss - slope * change
        slopes[name] = slope
        rows.append({"candidate": name, "change_pct": 100 * change,
                     "residual_pct": 100 * float(np.sqrt(np.mean(left ** 2)))})
    best = min(rows, key=lambda row: row["residual_pct"])

    # Fit both R_eff at once, unless their sensitivities lie along one line
    pair = None
    if all(name in slopes for name in PAIR):
        matrix = np.column_stack([slopes[name] for name in PAIR])
        changes, _, rank, _ = np.linalg.lstsq(matrix, miss, rcond=None)
        if rank == len(PAIR):
            left = miss - matrix @ changes
            pair = {"candidate": PAIR_NAME,
                    "changes_pct": {name: 100 * float(value) for name, value in zip(PAIR, changes)},
                    "residual_pct": 100 * float(np.sqrt(np.mean(left ** 2)))}
            pair["change_pct"] = max(pair["changes_pct"].values(), key=abs)

    # Name the pair only where it leaves well under the best single and that single leaves more than noise
    chosen = best
    if pair and best["residual_pct"] > PAIR_FLOOR_PCT and pair["residual_pct"] < best["residual_pct"] / PAIR_GAIN:
        chosen = pair
    return {"miss_pct": {label: 100 * float(value) for label, value in zip(labels, miss)},
            "unexplained_pct": 100 * float(np.sqrt(np.mean(miss ** 2))), "candidates": rows, "pair": pair,
            "single": best["candidate"], "named": chosen["candidate"], "change_pct": chosen["change_pct"],
            "changes_pct": chosen.get("changes_pct", {chosen["candidate"]: chosen["change_pct"]}),
            "residual_pct": chosen["residual_pct"]}


# Prediction

NODE_EDGES = {"rise_in": "fall", "fall_in": "rise"}


def stack_nodes(cell_stage, solved):
    """The stage's internal nets where its input leaves its rail, by input edge (rise_in, fall_in), in V.

    The input rises into the falling output edge and falls into the rising one, and each is read
    where that edge's input crosses 1 % of VDD off its rail, after the nets the opposite edge left
    have been carried over. The input's own Miller dip beyond the rail comes before that crossing.
    """
    nets = cell_stage.internal()
    found = {}
    for key, output in NODE_EDGES.items():
        edge = solved.fall if output == "fall" else solved.rise
        try:
            values = edge.result.state_at(edge.leaves_rail, nets)
        except stage.StageError as error:
            raise RingError(f"{cell_stage.name}: the {output} edge's nets where its input leaves its rail: "
                            f"{error}") from None
        found[key] = {net: float(value) for net, value in zip(nets, values)}
    return found


@dataclasses.dataclass
class Prediction:
    ring: Ring
    stage: stage.Stage
    solved: RingSolve
    breakdown: list

    def record(self):
        solved = self.solved
        return {"ring": dataclasses.asdict(self.ring), "t_phl_s": solved.t_phl, "t_plh_s": solved.t_plh,
                "period_s": solved.period, "frequency_hz": solved.frequency,
                "charge_per_cycle_c": solved.charge_per_cycle, "between_charge_c": solved.between_charge,
                "energy_per_cycle_j": solved.energy_per_cycle, "power_w": solved.power, "passes": solved.passes,
                "seconds": solved.seconds, "edges": self.breakdown, "nodes": stack_nodes(self.stage, solved)}


def predict(setup, tables, params, ring, thresholds=None, log=None):
    """The ring's fixed point on the device tables and fits, with its breakdown."""
    vdd = setup.corner.vdd
    try:
        cell_stage = ring_stage(ring, setup.settings, tables, params, vdd)
    except stage.StageError as error:
        raise RingError(f"{ring.name}: {error}") from None
    solved = solve_ring(cell_stage, vdd, ring.stages, ring.fanout, thresholds, log=log)
    return Prediction(ring, cell_stage, solved, breakdown(ring, solved, cell_stage, setup, params, tables, vdd))


def probe_figures(setup, tables, params, prediction, names, change, thresholds=None, log=None):
    """Figures of the ring solved again with each named candidate moved by change."""
    vdd = setup.corner.vdd
    found = {}
    for name in names:
        # Move the other way where the change takes a device past the swept sizes, and mirror the
        # figures about the prediction, so the sensitivity keeps its sense (inv_x4's PMOS is 9.18 um
        # and mu +10 % would make it 10.1 um, past the 10 um sweep)
        sense = 1
        try:
            moved = candidate_stage(name, change, prediction.ring, setup.settings, tables, params, vdd,
                                    base=prediction.stage)
        except stage.StageError as error:
            if "lies outside the swept range" not in str(error):
                raise RingError(f"{prediction.ring.name}: {name} {change:+.1%}: {error}") from None
            sense = -1
            try:
                moved = candidate_stage(name, -change, prediction.ring, setup.settings, tables, params, vdd,
                                        base=prediction.stage)
            except (stage.StageError, ConfigError) as again:
                raise RingError(f"{prediction.ring.name}: {name} cannot move by {change:+.1%} either way: "
                                f"{error}; {again}") from None
        solved = solve_ring(moved, vdd, prediction.ring.stages, prediction.ring.fanout, thresholds,
                            initial=prediction.solved)
        found[name] = figures(solved)
        if sense < 0:
            base = figures(prediction.solved)
            found[name] = {key: 2 * base[key] - value for key, value in found[name].items()}
        if log:
            log(f"{prediction.ring.name}: {name} {sense * change:+.1%} gives t_pHL {solved.t_phl * 1e12:.3f} ps, "
                f"t_pLH {solved.t_plh * 1e12:.3f} ps, {solved.charge_per_cycle * 1e15:.3f} fC per cycle"
                + (f", mirrored about the prediction for {change:+.1%}" if sense < 0 else ""))
    return found


def explain(setup, tables, params, predictions, measured, thresholds=None, log=None):
    """The attribution of a miss over one ring, or over two rings of one cell at two fanouts.

    The named candidate, or the pair, is then solved at the changes found, and its residual given as solved.
    """
    names = ONE_RING if len(predictions) == 1 else TWO_RINGS
    probes = {name: [] for name in names}
    for prediction in predictions:
        for name, found in probe_figures(setup, tables, params, prediction, names, PROBE, thresholds, log).items():
            probes[name].append(found)
    base = [figures(prediction.solved) for prediction in predictions]
    result = attribute(measured, base, probes, names)
    changes = {name: value / 100 for name, value in result["changes_pct"].items()}
    if min(changes.values()) <= -0.5:
        result["confirmed_residual_pct"] = None
        return result

    # Solve the named result again at the changes found
    if result["named"] == PAIR_NAME:
        confirmed = []
        for prediction in predictions:
            moved = stage.perturbed(prediction.stage, nmos_current=1 / (1 + changes["R_eff(N)"]),
                                    pmos_current=1 / (1 + changes["R_eff(P)"]))
            solved = solve_ring(moved, setup.corner.vdd, prediction.ring.stages, prediction.ring.fanout, thresholds,
                                initial=prediction.solved)
            confirmed.append(figures(solved))
            if log:
                log(f"{prediction.ring.name}: R_eff(N) {changes['R_eff(N)']:+.1%} and R_eff(P) "
                    f"{changes['R_eff(P)']:+.1%} give t_pHL {solved.t_phl * 1e12:.3f} ps, t_pLH "
                    f"{solved.t_plh * 1e12:.3f} ps, {solved.charge_per_cycle * 1e15:.3f} fC per cycle")
    else:
        change = result["change_pct"] / 100
        confirmed = [probe_figures(setup, tables, params, prediction, [result["named"]], change, thresholds,
                                   log)[result["named"]] for prediction in predictions]
    left = [(found[key] - solved[key]) / found[key] for found, solved in zip(measured, confirmed) for key in FIGURES]
    result["confirmed_residual_pct"] = 100 * float(np.sqrt(np.mean(np.square(left))))
    return result


def measured_figures(direct):
    return {"t_phl": direct.mean_t_phl_s, "t_plh": direct.mean_t_plh_s, "charge": direct.charge_per_cycle_c}


def direct_record(direct):
    return {"period_s": direct.period_s, "frequency_hz": direct.frequency_hz, "power_w": direct.power_w,
            "supply_current_a": direct.supply_current_a, "charge_per_cycle_c": direct.charge_per_cycle_c,
            "t_phl_s": direct.t_phl_s, "t_plh_s": direct.t_plh_s, "mean_t_phl_s": direct.mean_t_phl_s,
            "mean_t_plh_s": direct.mean_t_plh_s, "stop_s": direct.stop_s, "doublings": direct.doublings,
            "rises": direct.rises, "seconds": direct.seconds, "nodes": direct.nodes,
            "node_times_s": direct.node_times_s}


def cell_ports(cell):
    path = cells.CELLS / f"{cell}.spice"
    if not path.is_file():
        raise RingError(f"{path} is missing; run elkin cells first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return path, words[2:]
    raise RingError(f"{path} defines no subcircuit {cell}")


def cell_internal(path, ports):
    """Nets of a committed cell netlist other than its ports."""
    from . import oscillator
    return oscillator.internal_nets(ports, cells.read_netlist(path.read_text()))


def run_direct(setup, pool, ring, thresholds, log):
    """The direct transient of the ring on its committed netlist."""
    from . import oscillator
    path, ports = cell_ports(ring.cell)
    includes = oscillator.kit_includes(setup, path)
    circuit = oscillator.RingCircuit(ring.cell, ports, ring.pin, dict(ring.sides), ring.stages, ring.fanout,
                                     cell_internal(path, ports))
    levels = oscillator.rising_levels(thresholds)
    try:
        return oscillator.run_ring(pool, circuit, includes, setup.options, setup.corner.vdd, ring.start_ns * 1e-9,
                                   levels, log=log)
    except oscillator.RingRunError as error:
        raise RingError(f"{ring.name}: {error}") from None


def error_pct(predicted, direct):
    return 100 * (predicted - direct) / direct


def ring_entry(setup, tables, params, ring, group, futures, thresholds, log):
    """Prediction of one ring (and of its second fanout), with the direct runs and the attribution."""
    predictions = []
    for item in group:
        log(f"{item.name}: predicting {item.title}")
        predictions.append(predict(setup, tables, params, item, thresholds, log))
        solved = predictions[-1].solved
        log(f"{item.name} fanout {item.fanout}: predicted {solved.frequency / 1e9:.4f} GHz, "
            f"{solved.power * 1e6:.2f} uW, {solved.passes} passes, {solved.seconds:.1f} s")
    entry = {"name": ring.name, "title": ring.title, "predicted": [item.record() for item in predictions]}
    if futures is None:
        return entry
    runs = [future.result() for future in futures]
    entry["direct"] = [direct_record(run) for run in runs]
    entry["errors"] = [{"frequency_pct": error_pct(item.solved.frequency, run.frequency_hz),
                        "power_pct": error_pct(item.solved.power, run.power_w)} for item, run in zip(predictions, runs)]
    for item, errors in zip(predictions, entry["errors"]):
        log(f"{item.ring.name} fanout {item.ring.fanout}: frequency error {errors['frequency_pct']:+.2f} %, "
            f"power error {errors['power_pct']:+.2f} %")
    entry["attribution"] = explain(setup, tables, params, predictions, [measured_figures(run) for run in runs],
                                   thresholds, log)
    found = entry["attribution"]
    changes = " and ".join(f"{name} {value:+.2f} %" for name, value in found["changes_pct"].items())
    log(f"{ring.name}: the miss is best explained by {changes}, leaving {found['residual_pct']:.3f} % rms of "
        f"{found['unexplained_pct']:.3f} %")
    return entry


def netlist_rings(variants):
    """Each ring to write as a netlist, a second fanout under its own name."""
    found = []
    for group in variants:
        found.append(group[0])
        found += [dataclasses.replace(item, name=f"{item.name}_fanout{item.fanout}") for item in group[1:]]
    return found


def write_netlists(variants, folder):
    """Each ring as a structural Verilog netlist of its cell, with the direct deck's stages and fanout copies."""
    from .verilog import ring_text
    written = []
    for item in netlist_rings(variants):
        path = folder / f"{item.name}.v"
        path.write_text(ring_text(item, f"elkin ring, {item.title}"))
        written.append(path.name)
    return written


def write_rings(setup, pool, note="", rings=None, direct=True, log=print, folder=None):
    """Predict every ring, run it directly, attribute the difference and write ring.json and report.md."""
    folder = folder or setup.build / "ring"
    for name in ("ring.json", "report.md"):
        (folder / name).unlink(missing_ok=True)
    for path in folder.glob("*.v"):
        path.unlink()
    rings = rings or configured(setup.settings)
    params = load_params(setup)
    tables = effort.load_tables(setup)
    thresholds = liberty.threshold_fractions(liberty.read_header(setup.liberty_header))
    vdd = setup.corner.vdd
    record = {"corner": setup.corner.name, "vdd": vdd, "note": note, "mu": float(params["mu"]["value"]),
              "rings": []}
    variants = [[ring] + ([dataclasses.replace(ring, fanout=ring.split_fanout, start_ns=ring.split_start_ns or
                                               ring.start_ns)] if ring.split_fanout else []) for ring in rings]

    # Run the direct rings one after another in the background while the predictions are solved
    with ThreadPoolExecutor(max_workers=1) as executor:
        pending = [[executor.submit(run_direct, setup, pool, item, thresholds, log) for item in group]
                   if direct else None for group in variants]
        try:
            for ring, group, futures in zip(rings, variants, pending):
                record["rings"].append(ring_entry(setup, tables, params, ring, group, futures, thresholds, log))
        finally:
            for futures in pending:
                for future in futures or []:
                    future.cancel()

    folder.mkdir(parents=True, exist_ok=True)
    record["netlists"] = write_netlists(variants, folder)
    (folder / "ring.json").write_text(json.dumps(record, indent=1))
    write_report(record, folder / "report.md")
    shown = folder / "report.md"
    log(f"wrote {shown.relative_to(engine.ROOT) if shown.is_relative_to(engine.ROOT) else shown}")
    return record


# Report

def node_table(predicted, direct):
    """Report lines of the internal nets, predicted and direct, by input edge; none for a cell without any."""
    nodes = predicted.get("nodes") or {}
    nets = list(nodes.get("rise_in", {}))
    if not nets:
        return []
    measured = (direct or {}).get("nodes") or {}

    def shown(found, key, net):
        value = found.get(key, {}).get(net)
        return f"{value:.3f}" if value is not None else "not run"

    share = f"{ACTIVE_FRACTION * 100:g} %"
    lines = [f"Internal nets at fanout {predicted['ring']['fanout']}, in V. The prediction reads them where the "
             f"stage's input has moved {share} of VDD from its extreme before the edge, and the direct run reads "
             f"stage x1 where its input y0 has left its rail by {share} of VDD, at the first such instant in the "
             f"measured window.", "",
             "| Net | Input rising, predicted | Input rising, direct | Input falling, predicted | "
             "Input falling, direct |", "|---|---|---|---|---|"]
    for net in nets:
        lines.append(f"| {net} | {shown(nodes, 'rise_in', net)} | {shown(measured, 'rise_in', net)} | "
                     f"{shown(nodes, 'fall_in', net)} | {shown(measured, 'fall_in', net)} |")
    return lines + [""]


def write_report(record, path):
    note = record["note"] or "without a note"
    lines = [f"Generated by `elkin ring` for the run {note}, corner {record['corner']} at VDD = {record['vdd']:g} V, "
             f"mu = {record['mu']:.2f}.", "", "# Rings predicted from their devices", "",
             "Each ring is the periodic fixed point of one stage solved on the device tables, with its devices sized "
             "by the stack rule at the fitted mu. The direct run is an ngspice transient of the committed netlists "
             "over twenty whole periods after five discarded ones.", ""]
    for entry in record["rings"]:
        lines += [f"## {entry['name']}: {entry['title']}", ""]
        lines += ["| Fanout | Figure | Predicted | Direct | Error |", "|---|---|---|---|---|"]
        for number, predicted in enumerate(entry["predicted"]):
            fanout = predicted["ring"]["fanout"]
            direct = entry.get("direct", [None] * len(entry["predicted"]))[number]
            errors = entry.get("errors", [None] * len(entry["predicted"]))[number]
            rows = (("frequency (GHz)", predicted["frequency_hz"] / 1e9, direct and direct["frequency_hz"] / 1e9,
                     errors and errors["frequency_pct"]),
                    ("average power (uW)", predicted["power_w"] * 1e6, direct and direct["power_w"] * 1e6,
                     errors and errors["power_pct"]),
                    ("t_pHL (ps)", predicted["t_phl_s"] * 1e12, direct and direct["mean_t_phl_s"] * 1e12, None),
                    ("t_pLH (ps)", predicted["t_plh_s"] * 1e12, direct and direct["mean_t_plh_s"] * 1e12, None),
                    ("supply charge per cycle and stage (fC)", predicted["charge_per_cycle_c"] * 1e15,
                     direct and direct["charge_per_cycle_c"] * 1e15, None))
            for label, value, measured, error in rows:
                shown = f"{measured:.4g}" if measured is not None else "not run"
                miss = f"{error:+.2f} %" if error is not None else (
                    f"{error_pct(value, measured):+.2f} %" if measured else "")
                lines.append(f"| {fanout} | {label} | {value:.4g} | {shown} | {miss} |")
        lines.append("")
        for number, predicted in enumerate(entry["predicted"]):
            direct = entry.get("direct", [None] * len(entry["predicted"]))[number]
            timing = f"The prediction took {predicted['seconds']:.1f} s in {predicted['passes']} passes"
            if direct and direct["seconds"] > 0:
                timing += (f", and the direct run {direct['seconds']:.1f} s of ngspice over "
                           f"{direct['stop_s'] * 1e9:.0f} ns ({direct['doublings']} doublings).")
            elif direct:
                timing += (f". The direct run over {direct['stop_s'] * 1e9:.0f} ns ({direct['doublings']} doublings) "
                           f"was read from the cache, so its time is not known here.")
            else:
                timing += ", and no direct run was made."
            lines += [f"### Breakdown at fanout {predicted['ring']['fanout']}", "", timing, "",
                      "| Output | Delay (ps) | Slew (ps) | Next gate (fC) | Copies (fC) | Own drain (fC) | Miller (fC) | "
                      "C_L (fF) | Drive I_eff (uA) | R_eff (kohm) | R_eff C_L (ps) | factor | C_L VDD / 2 I_eff (ps) | "
                      "factor |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
            for edge in predicted["edges"]:
                charge, forms = edge["charge_c"], edge["closed_forms"]
                if forms:
                    drive = (f"{edge['i_eff_a'] * 1e6:.1f} | {edge['r_eff_ohm'] / 1e3:.2f} | "
                             f"{forms['rc']['s'] * 1e12:.2f} | {forms['rc']['factor']:.3f} | "
                             f"{forms['ieff']['s'] * 1e12:.2f} | {forms['ieff']['factor']:.3f}")
                else:
                    drive = " | ".join(["none"] * 6)
                lines.append(f"| {edge['edge']} | {edge['delay_s'] * 1e12:.2f} | {edge['slew_s'] * 1e12:.2f} | "
                             f"{charge['next_gate'] * 1e15:.3f} | {charge['copies'] * 1e15:.3f} | "
                             f"{charge['own_drain'] * 1e15:.3f} | {charge['miller'] * 1e15:.3f} | "
                             f"{edge['load_f'] * 1e15:.3f} | {drive} |")
            fitted = predicted["edges"][0]["fitted_c"]
            lines += ["", "| Output | Supply charge (fC) | To the next edge (fC) | Short circuit (fC) | "
                      "Leakage of the state it ends in (pA) |", "|---|---|---|---|---|"]
            for edge in predicted["edges"]:
                lines.append(f"| {edge['edge']} | {edge['supply_charge_c'] * 1e15:.3f} | "
                             f"{edge['between_charge_c'] * 1e15:.3f} | {edge['short_circuit_charge_c'] * 1e15:.3f} | "
                             f"{edge['leakage_a'] * 1e12:.2f} |")
            lines += ["", f"From the fit over a full swing, the next gates hold {fitted['next_gate'] * 1e15:.3f} fC "
                      f"(C_g per um times the widths on {predicted['ring']['pin']}) and the own drains "
                      f"{fitted['own_drain'] * 1e15:.3f} fC (C_d per um). The charges in the table come from the "
                      f"charge tables along the solved waveforms, I_eff and R_eff from the I-V tables through the "
                      f"stack model, and the delays from the solve."
                      + ("" if predicted["edges"][0]["closed_forms"] else
                         f" {predicted['ring']['cell']} holds several stages, so it has no I_eff, R_eff or closed "
                         f"form."), ""]
            lines += node_table(predicted, direct)
        found = entry.get("attribution")
        if found:
            lines += ["### Attribution", "", "| Candidate | Change (%) | Residual (% rms) |", "|---|---|---|"]
            for row in found["candidates"]:
                lines.append(f"| {row['candidate']} | {row['change_pct']:+.2f} | {row['residual_pct']:.3f} |")
            pair = found.get("pair")
            if pair:
                shown = " and ".join(f"{value:+.2f}" for value in pair["changes_pct"].values())
                lines.append(f"| {pair['candidate']} | {shown} | {pair['residual_pct']:.3f} |")
            misses = ", ".join(f"{label} {value:+.2f} %" for label, value in found["miss_pct"].items())
            changes = " and ".join(f"{name} {value:+.2f} %" for name, value in found["changes_pct"].items())
            confirmed = found["confirmed_residual_pct"]
            lines += ["", f"Direct against predicted: {misses} ({found['unexplained_pct']:.3f} % rms). The miss is "
                      f"best explained by {changes}, which leaves {found['residual_pct']:.3f} % rms"
                      + (f" ({confirmed:.3f} % when solved as found)." if confirmed is not None else ".")]

            # State the rule that chose between the pair and the best single candidate
            single = next(row for row in found["candidates"] if row["candidate"] == found["single"])
            rule = (f"The pair {PAIR_NAME} is named in place of the best single candidate only when it leaves less "
                    f"than 1/{PAIR_GAIN:g} of that candidate's residual and that residual is above "
                    f"{PAIR_FLOOR_PCT:g} % rms.")
            if not pair:
                outcome = "No pair was fitted, so the best single candidate is named."
            elif found["named"] == PAIR_NAME:
                outcome = (f"The pair leaves {pair['residual_pct']:.3f} % against {single['residual_pct']:.3f} % "
                           f"for {single['candidate']}, so the pair is named.")
            elif single["residual_pct"] <= PAIR_FLOOR_PCT:
                outcome = (f"{single['candidate']} leaves {single['residual_pct']:.3f} %, not above the floor, "
                           f"so it is named.")
            else:
                outcome = (f"The pair leaves {pair['residual_pct']:.3f} % against {single['residual_pct']:.3f} % "
                           f"for {single['candidate']}, not under 1/{PAIR_GAIN:g} of it, so {single['candidate']} "
                           f"is named.")
            lines += ["", f"{rule} {outcome}", ""]
    path.write_text("\n".join(lines))
