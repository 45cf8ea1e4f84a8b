# Direct ring oscillator

import dataclasses
import math
import re
import time
from pathlib import Path

from . import engine
from .engine import Run
from .stage import LEAVES_FRACTION

DECK = "ring.sp"
OUTPUT = "Y"
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")

# Periods thrown away while the ring settles, then the periods measured
SKIPPED_PERIODS = 5
MEASURED_PERIODS = 20
FIRST_RISE = SKIPPED_PERIODS + 1
NEEDED_RISES = FIRST_RISE + MEASURED_PERIODS
MAX_DOUBLINGS = 3

# On the 11-stage inv_x1 ring a quarter of this step moves the frequency by 0.025 %, and a 5 ps step reads it 0.6 % low
MAX_STEP_S = 1e-12

DEFAULT_THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}

# Internal nets are read in the stage after y0, at each edge of y0, and refused past a rail by more than NODE_MARGIN VDD
PROBED_INPUT = "y0"
NODE_EDGES = {"rise_in": "rise", "fall_in": "fall"}
NODE_MARGIN = 0.5
NET_NAME = re.compile(r"^[A-Za-z_]\w*$")


class RingRunError(ValueError):
    """A ring that cannot be built, did not run long enough or printed a figure that cannot be read."""


@dataclasses.dataclass
class RingCircuit:
    cell: str
    ports: list
    pin: str
    sides: dict
    stages: int
    fanout: int = 1
    internal: tuple = ()

    @property
    def probed(self):
        """The stage whose internal nets are read, the one driven by y0."""
        return f"x{1 % self.stages}"

    def describe(self):
        return f"{self.cell} ring of {self.stages} stages at fanout {self.fanout}"


@dataclasses.dataclass
class DirectRing:
    circuit: RingCircuit
    vdd: float
    stop_s: float
    doublings: int
    rises: int
    period_s: float
    supply_current_a: float
    t_phl_s: list
    t_plh_s: list
    seconds: float
    slew_rise_s: list = dataclasses.field(default_factory=list)
    slew_fall_s: list = dataclasses.field(default_factory=list)
    nodes: dict = dataclasses.field(default_factory=dict)
    node_times_s: dict = dataclasses.field(default_factory=dict)

    @property
    def frequency_hz(self):
        return 1.0 / self.period_s

    @property
    def power_w(self):
        return self.vdd * self.supply_current_a

    @property
    def charge_per_cycle_c(self):
        return self.supply_current_a * self.period_s / self.circuit.stages

    @property
    def mean_t_phl_s(self):
        return sum(self.t_phl_s) / len(self.t_phl_s)

    @property
    def mean_t_plh_s(self):
        return sum(self.t_plh_s) / len(self.t_plh_s)

    @property
    def mean_slew_rise_s(self):
        return sum(self.slew_rise_s) / len(self.slew_rise_s)

    @property
    def mean_slew_fall_s(self):
        return sum(self.slew_fall_s) / len(self.slew_fall_s)

    @property
    def hand_frequency_hz(self):
        return 1.0 / (self.circuit.stages * (self.mean_t_phl_s + self.mean_t_plh_s))


# Inputs

def check_circuit(circuit):
    name = circuit.cell
    ports = list(circuit.ports)
    if not isinstance(circuit.stages, int) or isinstance(circuit.stages, bool) or circuit.stages < 1:
        raise RingRunError(f"{name} ring: stages must be a whole number of at least 1, not {circuit.stages!r}")
    if not isinstance(circuit.fanout, int) or isinstance(circuit.fanout, bool) or circuit.fanout < 1:
        raise RingRunError(f"{name} ring: fanout must be a whole number of at least 1, not {circuit.fanout!r}")
    if len(set(ports)) != len(ports):
        raise RingRunError(f"{name} ring: the port list {' '.join(ports)} repeats a port")
    for port in (OUTPUT, *SUPPLY_PORTS, *GROUND_PORTS):
        if port not in ports:
            raise RingRunError(f"{name} ring: the cell has no port {port} (ports {' '.join(ports)})")
    if circuit.pin not in ports:
        raise RingRunError(f"{name} ring: loop pin {circuit.pin} is not a port of the cell (ports {' '.join(ports)})")
    if circuit.pin in (OUTPUT, *SUPPLY_PORTS, *GROUND_PORTS):
        raise RingRunError(f"{name} ring: loop pin {circuit.pin} is the output or a rail")
    for side, level in circuit.sides.items():
        if side not in ports:
            raise RingRunError(f"{name} ring: side pin {side} is not a port of the cell (ports {' '.join(ports)})")
        if side in (circuit.pin, OUTPUT, *SUPPLY_PORTS, *GROUND_PORTS):
            raise RingRunError(f"{name} ring: side pin {side} is the loop pin, the output or a rail")
        if isinstance(level, bool) or level not in (0, 1):
            raise RingRunError(f"{name} ring: side pin {side} is set to {level!r}, and a side level is 0 or 1")
    tied = {circuit.pin, OUTPUT, *SUPPLY_PORTS, *GROUND_PORTS, *circuit.sides}
    loose = [port for port in ports if port not in tied]
    if loose:
        raise RingRunError(f"{name} ring: input {' '.join(loose)} is neither the loop pin nor a side pin")
    known = {port.lower() for port in ports}
    seen = set()
    for net in circuit.internal:
        if not isinstance(net, str) or not NET_NAME.match(net):
            raise RingRunError(f"{name} ring: internal net {net!r} is not a net name that ngspice can probe")
        if net.lower() in known:
            raise RingRunError(f"{name} ring: internal net {net} is a port of the cell")
        if net.lower() in seen:
            raise RingRunError(f"{name} ring: internal net {net} is listed twice")
        seen.add(net.lower())


def internal_nets(ports, rows):
    """Nets of a subcircuit's device rows that are not its ports, in the order they first appear.

    rows are (name, drain, gate, source, bulk, model, parameters) as cells.read_netlist gives them.
    """
    known = {port.lower() for port in ports}
    found = []
    for row in rows:
        for net in row[1:5]:
            if net.lower() not in known and net.lower() not in {item.lower() for item in found}:
                found.append(net)
    return tuple(found)


def check_thresholds(thresholds):
    found = dict(DEFAULT_THRESHOLDS if thresholds is None else thresholds)
    for key in DEFAULT_THRESHOLDS:
        value = found.get(key)
        if not isinstance(value, (int, float)) or not 0 < value < 1:
            raise RingRunError(f"ring threshold {key} must be a fraction of VDD between 0 and 1, not {value!r}")
    if found["slew_lower"] >= found["slew_upper"]:
        raise RingRunError(f"ring slew thresholds {found['slew_lower']:g} and {found['slew_upper']:g} must rise "
                           f"from lower to upper")
    return found


def rising_levels(fractions):
    """The ring's crossing levels from a library's threshold fractions, whose rising ones it takes."""
    return {key: fractions["rise"][key] for key in DEFAULT_THRESHOLDS}


def check_vdd(vdd):
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise RingRunError(f"ring supply must be a positive voltage, not {vdd!r}")


def check_length(stop_s):
    if not isinstance(stop_s, (int, float)) or not math.isfinite(stop_s) or stop_s <= 0:
        raise RingRunError(f"ring start length must be a positive time, not {stop_s!r}")


# Deck

def kit_includes(setup, netlist):
    """Model, temperature and netlist lines of the product's own runs."""
    return [f'.lib "{setup.models}" {setup.corner.section}', f".temp {setup.corner.temp:g}",
            f'.include "{Path(netlist).resolve()}"']


def cell_line(circuit, name, source, output):
    nodes = {circuit.pin: source, OUTPUT: output}
    nodes.update({port: "vpwr" for port in SUPPLY_PORTS})
    nodes.update({port: "vgnd" for port in GROUND_PORTS})
    nodes.update({side: "vpwr" if level else "vgnd" for side, level in circuit.sides.items()})
    return f"{name} {' '.join(nodes[port] for port in circuit.ports)} {circuit.cell}"


def ring_deck(circuit, includes, options, vdd, stop_s, thresholds=None):
    check_circuit(circuit)
    check_vdd(vdd)
    check_length(stop_s)
    fractions = check_thresholds(thresholds)
    count = circuit.stages
    nodes = [f"y{index}" for index in range(count)]

    # Stage k is driven by the node before it and drives y{k}
    stages = [cell_line(circuit, f"x{index}", nodes[index - 1], nodes[index]) for index in range(count)]
    loads = [cell_line(circuit, f"xload{index}_{copy}", nodes[index], f"open{index}_{copy}")
             for index in range(count) for copy in range(1, circuit.fanout)]
    start = " ".join(f"v({node})={0 if index % 2 == 0 else vdd:g}" for index, node in enumerate(nodes))

    # Probe the internal nets of the stage after y0
    probes = [{"net": net.lower(), "vector": f"v({circuit.probed}.{net.lower()})"} for net in circuit.internal]
    saved = [f"v({node})" for node in nodes] + [probe["vector"] for probe in probes]
    return engine.render(DECK, cell=circuit.cell, includes=list(includes), options=options, vdd=f"{vdd:g}",
                         fanout=circuit.fanout, stages=stages, loads=loads, start=start, nodes=nodes,
                         saved=" ".join(saved), probes=probes, probed_input=PROBED_INPUT,
                         leave_low=f"{LEAVES_FRACTION * vdd:.6g}", leave_high=f"{(1 - LEAVES_FRACTION) * vdd:.6g}",
                         step=f"{MAX_STEP_S:g}", stop=f"{stop_s:.12g}", input_level=f"{fractions['input'] * vdd:.6g}",
                         output_level=f"{fractions['output'] * vdd:.6g}", slew_low=f"{fractions['slew_lower'] * vdd:.6g}",
                         slew_high=f"{fractions['slew_upper'] * vdd:.6g}", first=FIRST_RISE, needed=NEEDED_RISES)


# Measurement

def figure(values, name, circuit):
    value = values.get(name)
    if value is None:
        raise RingRunError(f"{circuit.describe()}: figure {name} is missing from the ngspice output")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RingRunError(f"{circuit.describe()}: figure {name} is not a finite number ({value!r})")
    return float(value)


def read_ring(values, circuit, vdd, stop_s):
    """The measured ring, or None when the run saw too few rising crossings of y0."""
    rises = figure(values, "rises", circuit)
    if rises < 0 or rises != round(rises):
        raise RingRunError(f"{circuit.describe()}: figure rises is {rises:g}, not a count")
    rises = int(round(rises))
    if rises < NEEDED_RISES:
        return None

    # Window of whole periods
    start = figure(values, "t_start", circuit)
    end = figure(values, "t_end", circuit)
    if not 0 <= start < end <= stop_s * (1 + 1e-9):
        raise RingRunError(f"{circuit.describe()}: window {start:.6g} s to {end:.6g} s does not lie inside "
                           f"the {stop_s:.6g} s run")
    period = (end - start) / MEASURED_PERIODS

    # Supply current, which ngspice gives into the source
    current = -figure(values, "i_supply", circuit)
    if current <= 0:
        raise RingRunError(f"{circuit.describe()}: supply current {current:.6g} A does not flow out of the supply")

    # Stage delays, each wrapped into one period
    crossings = {}
    for kind in ("rise_in", "fall_in", "rise_out", "fall_out"):
        crossings[kind] = [figure(values, f"{kind}{index}", circuit) for index in range(circuit.stages)]
        early = [index for index, value in enumerate(crossings[kind]) if value < start]
        if early:
            raise RingRunError(f"{circuit.describe()}: figure {kind}{early[0]} lies before the window start")
    t_phl, t_plh = [], []
    for index in range(circuit.stages):
        t_phl.append((crossings["fall_out"][index] - crossings["rise_in"][index - 1]) % period)
        t_plh.append((crossings["rise_out"][index] - crossings["fall_in"][index - 1]) % period)

    # Read the internal nets where y0 leaves its rail
    nodes, times = read_nodes(values, circuit, vdd, start, end, period, crossings)

    # Threshold-to-threshold times of each node, each from its own edge
    slews = {}
    for kind, first, second in (("rise", "rise_low", "rise_high"), ("fall", "fall_high", "fall_low")):
        slews[kind] = []
        for index in range(circuit.stages):
            begin = figure(values, f"{first}{index}", circuit)
            end = figure(values, f"{second}{index}", circuit)
            if begin < start:
                raise RingRunError(f"{circuit.describe()}: figure {first}{index} lies before the window start")
            if not 0 < end - begin < period / 2:
                raise RingRunError(f"{circuit.describe()}: the {kind} of node y{index} takes {end - begin:.6g} s "
                                   f"from {first}{index} to {second}{index}, not a slew within half a period")
            slews[kind].append(end - begin)
    return DirectRing(circuit, vdd, stop_s, 0, rises, period, current, t_phl, t_plh, 0.0, slews["rise"], slews["fall"],
                      nodes, times)


def read_nodes(values, circuit, vdd, start, end, period, crossings):
    """Internal nets of the probed stage where y0 leaves its rail, by input edge, with the two instants.

    Each instant must lie in the window and lead y0's own crossing of the same edge by less than
    half a period, so a ripple across the 1 % level long before the edge is refused.
    """
    if not circuit.internal:
        return {}, {}
    nodes, times = {}, {}
    for key, edge in NODE_EDGES.items():
        instant = figure(values, f"leaves_{edge}", circuit)
        if not start <= instant <= end:
            raise RingRunError(f"{circuit.describe()}: figure leaves_{edge} at {instant:.6g} s lies outside the "
                               f"window {start:.6g} s to {end:.6g} s")
        lead = (crossings[key][0] - instant) % period
        if not lead < period / 2:
            raise RingRunError(f"{circuit.describe()}: {PROBED_INPUT} leaves its rail at {instant:.6g} s (figure "
                               f"leaves_{edge}), {lead:.6g} s before its {edge} crossing {key}0, not within half "
                               f"a period")
        times[key] = instant
        nodes[key] = {}
        for net in circuit.internal:
            name = f"node_{edge}_{net.lower()}"
            value = figure(values, name, circuit)
            if not -NODE_MARGIN * vdd <= value <= (1 + NODE_MARGIN) * vdd:
                raise RingRunError(f"{circuit.describe()}: figure {name} is {value:.6g} V, more than "
                                   f"{NODE_MARGIN:g} VDD outside the rails")
            nodes[key][net] = value
    return nodes, times


def run_ring(pool, circuit, includes, options, vdd, start_s, thresholds=None, log=print, max_doublings=MAX_DOUBLINGS):
    """Run the ring, doubling the length until it shows enough periods."""
    check_circuit(circuit)
    check_vdd(vdd)
    check_length(start_s)
    check_thresholds(thresholds)
    if not isinstance(max_doublings, int) or max_doublings < 0:
        raise RingRunError(f"ring doublings must be a whole number of at least 0, not {max_doublings!r}")
    stop = float(start_s)
    seconds = 0.0
    for doubling in range(max_doublings + 1):
        if doubling:
            stop *= 2
        deck = ring_deck(circuit, includes, options, vdd, stop, thresholds)
        run = Run(f"{circuit.describe()}, {stop * 1e9:.4g} ns", deck, expected=("rises",), transients=1, kind="ring")

        # Time only the runs that were simulated, not those read from the cache
        simulated = pool.simulated
        began = time.perf_counter()
        result = pool.run_all([run], label=f"ring {circuit.cell}")[0]
        if pool.simulated > simulated:
            seconds += time.perf_counter() - began

        found = read_ring(result["values"], circuit, vdd, stop)
        rises = int(round(result["values"]["rises"]))
        if found is None:
            log(f"{circuit.describe()}: {stop * 1e9:.4g} ns run, {rises} rising crossings of y0, "
                f"{NEEDED_RISES} needed")
            continue
        log(f"{circuit.describe()}: {stop * 1e9:.4g} ns run, {rises} rising crossings of y0, "
            f"period {found.period_s * 1e12:.2f} ps")
        return dataclasses.replace(found, doublings=doubling, seconds=seconds)
    raise RingRunError(f"decks/{DECK}: {circuit.describe()} saw {rises} rising crossings of y0 "
                       f"({max(rises - 1, 0)} periods, {NEEDED_RISES - 1} needed) in its last run of "
                       f"{stop * 1e9:.4g} ns, after {max_doublings} doublings")
