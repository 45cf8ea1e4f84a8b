# Arc characterisation

import dataclasses
import itertools
import json
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import cells, energy, engine, liberty, tables
from .config import ConfigError
from .engine import SimulationError

# Least transients in one session when a pass is split over workers, so that loading the models
# (about 7 s) stays a small share of each session
MIN_BATCH = 200
# Characterisation sessions yield the next free worker to any other stage's
BACKGROUND = 1
FIRST_EDGE_NS = 0.05
BEFORE_EDGE_NS = 0.01
# A reading of a point past its settled window, in the same transient, as (tag, windows, seconds after the edge)
DOUBLED = ("double", 2, 0.0)
# Settling time of a phase in units of the drive guess's tau, which is 1.4 to 2.9 times the
# output's own. A point read for delay and slew only takes half as many: over 480 such points of
# nand3_x1, aoi21_x1, mux2_x1 and inv_x4 at 4 tau every output settled, and no delay or slew
# moved by more than 0.005 ps from 8 tau.
SETTLE_TAUS = 8
TIMING_TAUS = 4


@dataclasses.dataclass(frozen=True)
class Step:
    """Time-step control of one kind of transient point.

    The cap is the larger of max_step_s and rc_fraction of the drive guess's R C, and never more than
    ramp_fraction of the input ramp; a part left as None plays no part, and with none the step is
    held by ngspice's truncation-error control (trtol) alone.
    """

    trtol: float = 7.0
    max_step_s: float = None
    rc_fraction: float = None
    ramp_fraction: float = None

    def cap(self, ramp, rc):
        parts = [value for value in (self.max_step_s, self.rc_fraction and self.rc_fraction * rc) if value]
        cap = max(parts) if parts else None
        if self.ramp_fraction:
            cap = min(cap, self.ramp_fraction * ramp) if cap else self.ramp_fraction * ramp
        return cap

    @property
    def label(self):
        parts = [f"trtol {self.trtol:g}"]
        if self.max_step_s:
            parts.append(f"cap {self.max_step_s * 1e12:g} ps")
        if self.rc_fraction:
            parts.append(f"{self.rc_fraction:g} RC")
        if self.ramp_fraction:
            parts.append(f"{self.ramp_fraction:g} ramp")
        return ", ".join(parts) if len(parts) > 1 else f"{parts[0]}, no cap"


def step_of(settings, kind):
    """The [step] row of one kind of point (full or timing), refused unless every value is a positive number."""
    row = settings.get("step", {}).get(kind)
    if not isinstance(row, dict):
        raise ConfigError(f"[step] has no {kind} row")
    unknown = sorted(set(row) - {"trtol", "max_step_ps", "rc_fraction", "ramp_fraction"})
    if unknown:
        raise ConfigError(f"[step] {kind}: unknown key {unknown[0]}")
    for key, value in row.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"[step] {kind}: {key} must be a positive number, not {value!r}")
    if "trtol" not in row:
        raise ConfigError(f"[step] {kind}: trtol is missing")
    return Step(float(row["trtol"]), row.get("max_step_ps") and row["max_step_ps"] * 1e-12, row.get("rc_fraction"),
                row.get("ramp_fraction"))


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input edge of one pin at one sensitising side-input state."""

    cell: str
    pin: str
    edge: str
    side: tuple
    out_edge: str

    @property
    def label(self):
        side = ",".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.cell}:{self.pin}:{self.edge}" + (f":{side}" if side else "")

    @property
    def when(self):
        return cells.when(dict(self.side)) if self.side else None

    def state(self, level):
        return tuple(sorted({**dict(self.side), self.pin: level}.items()))


@dataclasses.dataclass(frozen=True)
class Hidden:
    """One input edge at a side-input state that leaves the output still."""

    cell: str
    pin: str
    edge: str
    side: tuple
    level: int
    out_edge = None

    @property
    def label(self):
        side = ",".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.cell}:{self.pin}:{self.edge}:{side} hidden"

    @property
    def when(self):
        return cells.when(dict(self.side))

    def state(self, level):
        return tuple(sorted({**dict(self.side), self.pin: level}.items()))


def side_state(cell, pin, edge, side):
    """The side state of one input edge as a dict, refused unless it sets every other input to 0 or 1."""
    if pin not in cell.inputs:
        raise ConfigError(f"{cell.name} has no input {pin}")
    if edge not in ("rise", "fall"):
        raise ConfigError(f"{cell.name} {pin}: edge {edge!r} is neither rise nor fall")
    vector = dict(side)
    others = [other for other in cell.inputs if other != pin]
    if sorted(vector) != sorted(others) or any(level not in (0, 1) for level in vector.values()):
        raise ConfigError(f"{cell.name} {pin}: a side state sets each of {', '.join(others) or 'no pin'} to 0 or 1, "
                          f"not {vector}")
    return vector


def hidden_at(cell, pin, edge, side):
    """The hidden-power vector of one input edge at one side state; a state that moves the output is refused."""
    vector = side_state(cell, pin, edge, side)
    low = cell.logic({**vector, pin: 0})
    if cell.logic({**vector, pin: 1}) != low:
        raise ConfigError(f"{cell.name} {pin}: the side state {cells.when(vector)} moves Y, so {pin} has an arc "
                          f"there and no hidden power")
    return Hidden(cell.name, pin, edge, tuple(sorted(vector.items())), low)


def hidden_of(cell):
    """Every (pin, edge, side state) that leaves the output still."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            vector = dict(zip(others, bits))
            if cell.logic({**vector, pin: 0}) != cell.logic({**vector, pin: 1}):
                continue
            for edge in ("rise", "fall"):
                found.append(hidden_at(cell, pin, edge, vector.items()))
    return found


def arc_at(cell, pin, edge, side):
    """The arc of one input edge at one side state; a state that leaves the output still is refused."""
    vector = side_state(cell, pin, edge, side)
    low = cell.logic({**vector, pin: 0})
    high = cell.logic({**vector, pin: 1})
    if low == high:
        raise ConfigError(f"{cell.name} {pin}: the side state {cells.when(vector) or 'of no pins'} holds Y at {low}, "
                          f"so it sensitises no arc")
    before, after = (low, high) if edge == "rise" else (high, low)
    return Arc(cell.name, pin, edge, tuple(sorted(vector.items())), "rise" if after > before else "fall")


def arcs_of(cell):
    """Every (pin, edge, side state) that moves the output, with the output edge."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            vector = dict(zip(others, bits))
            if cell.logic({**vector, pin: 0}) == cell.logic({**vector, pin: 1}):
                continue
            for edge in ("rise", "fall"):
                found.append(arc_at(cell, pin, edge, vector.items()))
    return found


def sense(cell, pin):
    """timing_sense of a pin from the logic over every side state."""
    rising, falling = False, False
    for arc in arcs_of(cell):
        if arc.pin != pin:
            continue
        if arc.edge == arc.out_edge:
            rising = True
        else:
            falling = True
    if rising and falling:
        return "non_unate"
    return "positive_unate" if rising else "negative_unate"


def kit_max_capacitance(setup, kit_cell):
    """max_capacitance of a kit cell's output, for the top of the load axis."""
    text_start = f'cell ("{kit_cell}")'
    with open(setup.liberty_header, errors="replace") as handle:
        inside = False
        for line in handle:
            if not inside:
                inside = text_start in line
                continue
            if re.match(r"\s*cell\s*\(", line):
                break
            match = re.match(r"\s*max_capacitance\s*:\s*([-+.\deE]+)\s*;", line)
            if match:
                return float(match[1])
    raise ConfigError(f"the kit Liberty has no max_capacitance for {kit_cell}")


def initial_grid(setup, cell_name):
    grid = setup.settings["grid"]
    kit_cell = grid["max_capacitance_from"].get(cell_name)
    if not kit_cell:
        raise ConfigError(f"[grid] max_capacitance_from names no kit cell for {cell_name}")
    top = kit_max_capacitance(setup, kit_cell)
    bottom = grid["load_min_ff"] * 1e-3
    loads = np.geomspace(bottom, top, grid["load_points"])
    return [float(value) for value in grid["slews_ns"]], [float(f"{value:.6g}") for value in loads]


class Bench:
    """Measurements of one cell, point by point, simulated only where missing."""

    def __init__(self, setup, pool, cell):
        self.setup = setup
        self.pool = pool
        self.cell = cell
        self.netlist = cells.CELLS / f"{cell.name}.spice"
        if not self.netlist.is_file():
            raise ConfigError(f"{self.netlist.relative_to(engine.ROOT)} is missing; run elkin cells first")
        self.vdd = setup.corner.vdd
        self.window = setup.settings["window"]
        self.steps = {"full": step_of(setup.settings, "full"), "timing": step_of(setup.settings, "timing")}
        self.results = {}
        # Readings past the settled window and internal nodes to read, by (vector, slew, load)
        self.reads = {}
        self.nodes = {}
        # Pilot points read for delay and slew only, simulated with a window that need not settle the supply
        self.timings = {}
        self.static = None
        from .fit import load_params
        mu = load_params(setup)["mu"]
        unit = setup.settings["cells"]["unit_width_um"]
        # Drive of either network by the stack rule, for a first window guess only
        self.drive_ohm = max(mu["reff_n_ohm_um"] / unit, mu["reff_p_ohm_um"] / (mu["value"] * unit)) / cell.strength
        self.own_farad = 10e-15 * cell.strength
        header = liberty.read_header(setup.liberty_header)
        self.thresholds = liberty.threshold_fractions(header)
        self.derate = header["slew_derate_from_library"]

    @property
    def ports(self):
        return " ".join([*self.cell.inputs, "y", "vpwr", "vgnd", "vpwr", "vgnd"])

    def common(self):
        return dict(models=self.setup.models, section=self.setup.corner.section, options=self.setup.options,
                    temp=self.setup.corner.temp, vdd=self.vdd, cell=self.cell.name, netlist=self.netlist,
                    ports=self.ports, inputs=self.cell.inputs, t1=f"{FIRST_EDGE_NS * 1e-9:.6e}")

    def level(self, bit):
        return f"{self.vdd if bit else 0.0:g}"

    def leakage(self):
        """Static supply current in every input state, at the gmin of the corner's options."""
        if self.static is None:
            run = self.batch(f"{self.cell.name} leakage", [], states=True)
            self.read_states(self.pool.run_all([run], label=f"{self.cell.name} leakage")[0])
        return self.static

    def read_states(self, result):
        """Static currents from the first points of a deck, checking the output in each state."""
        static = {}
        for index, vector in enumerate(cells.states(self.cell)):
            record = result["points"][str(index)]
            expected = self.vdd * self.cell.logic(vector)
            if abs(record["vy"] - expected) > self.window["rail_fraction"] * self.vdd:
                raise SimulationError(f"{self.cell.name}: output is {record['vy']:.3f} V in state "
                                      f"{cells.when(vector)}, not {expected:g} V")
            static[tuple(sorted(vector.items()))] = record["ivpwr"]
        self.static = static

    def ramp(self, slew, edge):
        """Full swing of the input ramp whose threshold-to-threshold time is the index value."""
        fractions = self.thresholds[edge]
        return slew * 1e-9 * self.derate / (fractions["slew_upper"] - fractions["slew_lower"])

    def timing(self, slew, load, stretch, edge, timing_only=False, reads=()):
        """Edge times of one point in seconds; stretch doubles with every window doubling.

        A point read for delay and slew only takes shorter phases and ends one phase after its
        measured edge, the time its first edge had to finish in, because the energy window's five
        ramps are not needed. A point with later readings runs on to the last of them, with the
        step cap of its settled window.
        """
        ramp = self.ramp(slew, edge)
        tau = self.drive_ohm * (load * 1e-12 + self.own_farad)
        phase = (ramp + (TIMING_TAUS if timing_only else SETTLE_TAUS) * tau + 0.2e-9) * stretch
        window = phase if timing_only else (max(self.window["min_ramps"] * ramp, ramp + SETTLE_TAUS * tau) + 0.2e-9) * stretch
        first = FIRST_EDGE_NS * 1e-9
        measured = first + 2 * phase
        step = self.steps["timing" if timing_only else "full"]
        cap = step.cap(ramp, self.drive_ohm * load * 1e-12)

        # Place the later readings in time order, each past the settled window
        later, last = [], measured + window
        for tag, at in sorted(((tag, measured + windows * window + seconds) for tag, windows, seconds in reads),
                              key=lambda read: read[1]):
            if at <= last:
                raise SimulationError(f"the {tag} reading at {(at - measured) * 1e9:.4g} ns after the edge does not "
                                      f"lie past the settled window or the reading before it, which ends "
                                      f"{(last - measured) * 1e9:.4g} ns after it")
            later.append({"tag": tag, "end": f"{at - 1e-13:.6e}"})
            last = at
        return {"tr": f"{ramp:.6e}", "phase": f"{phase:.6e}", "load": f"{load * 1e-12:.6e}",
                "back": f"{first + phase:.6e}", "edge": f"{measured:.6e}", "before": f"{measured - 1e-12:.6e}",
                "start": f"{measured - BEFORE_EDGE_NS * 1e-9:.6e}", "stop": f"{last:.6e}",
                "end": f"{measured + window - 1e-13:.6e}", "step": f"{min(cap or ramp / 10, ramp / 10):.4e}",
                "max_step": f"{cap or measured + window:.4e}", "trtol": f"{step.trtol:g}", "reads": later}

    def point(self, arc, slew, load, stretch, timing_only=False):
        """Template values of one transient: the measured pin's edge, side levels, edge times and later readings."""
        levels = self.levels()
        reads = () if timing_only else self.reads.get((arc, slew, load), ())
        times = self.timing(slew, load, stretch, arc.edge, timing_only, reads)
        times["nodes"] = [] if timing_only else list(self.nodes.get((arc, slew, load), ()))
        first, second = (0, 1) if arc.edge == "rise" else (1, 0)
        side = dict(arc.side)
        pins = [(pin, self.level(first), self.level(second)) if pin == arc.pin
                else (pin, self.level(side[pin]), self.level(side[pin])) for pin in self.cell.inputs]
        if isinstance(arc, Hidden):
            return {**times, "edge_time": times["edge"], "pin": arc.pin, "edge": arc.edge, "hidden": True,
                    "timing_only": timing_only,
                    "levels": pins, "label": f"{arc.label} slew {slew:g} ns load {load:g} pF x{stretch}",
                    "input_level": levels["input"][arc.edge]}
        return {**times, "edge_time": times["edge"], "pin": arc.pin, "edge": arc.edge, "out_edge": arc.out_edge,
                "hidden": False, "timing_only": timing_only, "levels": pins, "label": f"{arc.label} slew {slew:g} ns load {load:g} pF x{stretch}" + (" timing" if timing_only else ""),
                "input_level": levels["input"][arc.edge], "output_level": levels["output"][arc.out_edge],
                "low_level": levels["low"][arc.out_edge], "high_level": levels["high"][arc.out_edge]}

    def batch(self, name, points, states=False, kind=None):
        """One session over many (arc, slew, load, stretch[, timing_only]) points, with the static states first if asked.

        Each point's counts are booked as leakage, hidden vector, pilot or grid, or all as the kind given.
        """
        vectors = cells.states(self.cell) if states else []
        rows = [self.point(*point) for point in points]
        levels = [[(pin, self.level(vector[pin])) for pin in self.cell.inputs] for vector in vectors]
        probes = sorted({node for row in rows for node in row["nodes"]})
        deck = engine.render("arc.sp", points=rows, states=levels, probes=probes, **self.common())
        expected = [STATIC] * len(vectors) + [(HIDDEN_RAW if row.get("hidden") else RAW) + later(row) for row in rows]
        names = [f"state {cells.when(vector)}" for vector in vectors] + [row["label"] for row in rows]
        kinds = ["leakage"] * len(vectors) + [kind or ("hidden" if row["hidden"] else "pilot" if row["timing_only"]
                                                       else "grid") for row in rows]
        return engine.Run(name, deck, point_expected=expected, points=len(expected), transients=len(rows),
                          point_names=tuple(names), kind="leakage" if vectors else kind or "grid",
                          point_kinds=tuple(kinds))

    def measured(self, arc, raw):
        """A point's printed figures with the supply current's excursion from its settled static level."""
        after = self.leakage()[arc.state(1 if arc.edge == "rise" else 0)]
        peak = max(raw["imax"] + after, -(raw["imin"] + after))
        return {**raw, "ipeak": peak, "iend": abs(raw["iendraw"] + after)}

    def levels(self):
        fractions = self.thresholds
        return {name: {edge: f"{fractions[edge][key] * self.vdd:.6g}" for edge in ("rise", "fall")}
                for name, key in (("input", "input"), ("output", "output"), ("low", "slew_lower"),
                                  ("high", "slew_upper"))}

    def settled(self, arc, record, timing_only=False):
        """The first edge done before the input turns back, and the measured edge settled.

        A point read for delay and slew only needs its output at the rail, not its supply current settled.
        """
        fraction = self.window["rail_fraction"]
        if isinstance(arc, Hidden):
            rail = self.vdd * arc.level
            return (all(abs(record[name] - rail) <= fraction * self.vdd for name in ("vstart", "vend"))
                    and record["iend"] <= self.window["current_fraction"] * record["ipeak"])
        start_rail = 0.0 if arc.out_edge == "rise" else self.vdd
        end_rail = self.vdd - start_rail
        done = (max(record["toutfirst"], record["tlowfirst"], record["thighfirst"]) < record["tback"]
                and abs(record["vstart"] - start_rail) <= fraction * self.vdd
                and abs(record["vend"] - end_rail) <= fraction * self.vdd)
        return done and (timing_only or record["iend"] <= self.window["current_fraction"] * record["ipeak"])

    def ensure(self, wanted=(), label="grid", timing=()):
        """Simulate every (arc, slew, load) not yet measured, doubling windows that do not settle.

        Points in timing are read for delay and slew only, and take the shorter window. The
        missing points of a pass are split into sessions of at least MIN_BATCH transients, as
        many as there are workers, and the first session of a cell also takes its static states.
        """
        full = [(point, False) for point in wanted if point not in self.results]
        asked = {point for point, _ in full}
        brief = [(point, True) for point in timing
                 if point not in self.results and point not in self.timings and point not in asked]
        missing = list(dict.fromkeys(full + brief))
        stretch = 1
        for doubling in range(self.window["max_doublings"] + 1):
            if not missing:
                return
            pass_label = f"{self.cell.name} {label}" + (f" window x{stretch}" if stretch > 1 else "")
            chunks = split(missing, self.pool.jobs)
            states = self.static is None
            runs = [self.batch(f"{pass_label} {number + 1}/{len(chunks)}",
                               [(*point, stretch, timing_only) for point, timing_only in chunk],
                               states=states and number == 0)
                    for number, chunk in enumerate(chunks)]
            outputs = self.pool.run_all(runs, label=pass_label, priority=BACKGROUND)
            if states:
                self.read_states(outputs[0])
            missing = []
            for run, chunk, output in zip(runs, chunks, outputs):
                offset = run.points - len(chunk)
                for index, (point, timing_only) in enumerate(chunk):
                    record = self.measured(point[0], output["points"][str(offset + index)])
                    if self.settled(point[0], record, timing_only):
                        store = self.timings if timing_only else self.results
                        store[point] = {**record, "stretch": stretch}
                    else:
                        missing.append((point, timing_only))
            stretch *= 2
        if missing:
            (arc, slew, load), _ = missing[0]
            raise SimulationError(f"{arc.label}: window never settled at slew {slew} ns, load "
                                  f"{load} pF after {self.window['max_doublings']} doublings")

    def read(self, points, *reads):
        """Have each (vector, slew, load) also read at the given later times, in the same transient."""
        for point in points:
            known = self.reads.get(point, ())
            self.reads[point] = tuple(dict.fromkeys((*known, *reads)))

    def figures(self, arc, slew, load):
        point = (arc, slew, load)
        return timing_figures(self.results[point] if point in self.results else self.timings[point], self.derate)


def split(points, jobs, least=None, weight=None):
    """Consecutive chunks of a pass: one per worker while each keeps at least `least` points' worth of work.

    A point counts as its weight, 1 unless given, so sessions of cheaper points hold more of them.
    """
    least = least or MIN_BATCH
    total = sum(weight(point) for point in points) if weight else len(points)
    count = max(1, min(jobs, int(round(total, 6) // least)))
    size = math.ceil(len(points) / count)
    return [points[start:start + size] for start in range(0, len(points), size)]


def timing_figures(record, derate):
    """Delay and slew of the slower of the two measured edges.

    The first edge starts from the operating point, where the internal nodes of a stack sit at
    their static levels, and the last follows a toggle that leaves them lower; the slower one is
    the one a timing table must hold.
    """
    edges = [(record[f"tout{tag}"] - record[f"tin{tag}"], abs(record[f"thigh{tag}"] - record[f"tlow{tag}"]) / derate)
             for tag in ("first", "")]
    delay, slew = max(edges, key=lambda edge: edge[0])
    return {"delay": delay, "slew": slew}


RAW = ("tinfirst", "toutfirst", "tlowfirst", "thighfirst", "tin", "tout", "tlow", "thigh", "vstart", "vend",
       "qvpwr", "qload", "qin", "imax", "imin", "iendraw", "tstart", "tend", "tback")
STATIC = ("ivpwr", "ivgnd", "vy")
HIDDEN_RAW = ("tinfirst", "tin", "vstart", "vend", "vlow", "vhigh", "qvpwr", "qload", "qin", "imax", "imin",
              "iendraw", "tstart", "tend", "tback")


def later(row):
    """Names a point prints for its later readings and internal nodes."""
    names = [f"v_{node}" for node in row["nodes"]]
    for read in row["reads"]:
        names += [f"{name}_{read['tag']}" for name in ("qvpwr", "qload", "ivpwr", "tend")]
        names += [f"v_{node}_{read['tag']}" for node in row["nodes"]]
    return tuple(names)


def table(bench, arc, slews, loads, figure):
    return np.array([[bench.figures(arc, slew, load)[figure] for load in loads] for slew in slews])


def pilots(bench, arcs, slews, loads):
    """The slowest arc of each output edge, judged at the middle of the grid."""
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    chosen = {}
    for arc in arcs:
        delay = bench.figures(arc, *middle)["delay"]
        best = chosen.get(arc.out_edge)
        if best is None or delay > best[1]:
            chosen[arc.out_edge] = (arc, delay)
    return [chosen[edge][0] for edge in sorted(chosen)]


def misses(value, reference, settings):
    """True where a simulated value misses the interpolated one by more than the refinement share of the bound."""
    bound = max(settings["bound_pct"] / 100 * abs(value), settings["bound_ps"] * 1e-12)
    return abs(value - reference) > settings["fraction_of_bound"] * bound


def refine(bench, arcs, slews, loads, log=print):
    """Insert slews and loads wherever a pilot arc's midpoint misses the interpolated table."""
    settings = bench.setup.settings["refine"]
    checked = set()
    used = 0
    passes = 0
    chosen = []
    while True:
        passes += 1
        todo = [point for point in tables.midpoints(slews, loads) if point[1:] not in checked]
        cap_check(bench, settings, used, len(todo) * len(chosen), len(todo))

        # Simulate the last pilots' new midpoints with the new grid lines, to save a session a pass
        grid = [(arc, slew, load) for arc in arcs for slew in slews for load in loads]
        bench.ensure(grid, timing=[(arc, slew, load) for arc in chosen for _, slew, load in todo])
        chosen = pilots(bench, arcs, slews, loads)
        if not todo:
            break
        runs = len(todo) * len(chosen)
        cap_check(bench, settings, used, runs, len(todo))
        bench.ensure(label="refinement", timing=[(arc, slew, load) for arc in chosen for _, slew, load in todo])
        used += runs
        new_slews, new_loads = set(), set()
        for arc in chosen:
            grids = {name: table(bench, arc, slews, loads, name) for name in ("delay", "slew")}
            for axis, slew, load in todo:
                figures = bench.figures(arc, slew, load)
                missed = [name for name in ("delay", "slew")
                          if misses(figures[name], tables.interpolate(slews, loads, grids[name], slew, load), settings)]
                if not missed:
                    continue
                if axis == "centre":
                    axis = centre_axis(bench, arc, slews, loads, slew, load, figures, missed)
                if axis == "slew":
                    new_slews.add(round_value(slew))
                else:
                    new_loads.add(round_value(load))
        checked.update(point[1:] for point in todo)
        log(f"{bench.cell.name}: refinement pass {passes}, {len(todo)} midpoints on {len(chosen)} pilot arcs, "
            f"{len(new_slews)} slews and {len(new_loads)} loads inserted")
        if not new_slews and not new_loads:
            break
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
        for axis, values in (("slew", slews), ("load", loads)):
            if len(values) > settings["max_points_per_axis"]:
                raise SimulationError(f"{bench.cell.name}: the {axis} axis would need {len(values)} points, past "
                                      f"the cap of {settings['max_points_per_axis']}")
    return slews, loads, used


def cap_check(bench, settings, used, runs, midpoints):
    if used + runs > settings["max_pilot_runs_per_cell"]:
        raise SimulationError(
            f"{bench.cell.name}: refinement would pass its cap of {settings['max_pilot_runs_per_cell']} pilot "
            f"transients ({used} used, {runs} more needed), so {midpoints} midpoints stay unchecked")


def centre_axis(bench, arc, slews, loads, slew, load, figures, missed):
    """The axis whose insertion best explains a missed cell centre.

    Both splits can be judged from midpoints already simulated in the same pass: a new slew
    puts the centre between the two slew midpoints at the neighbouring loads, and a new load
    between the two load midpoints at the neighbouring slews.
    """
    row = max(index for index, value in enumerate(slews) if value < slew)
    column = max(index for index, value in enumerate(loads) if value < load)
    error = {"slew": 0.0, "load": 0.0}
    for name in missed:
        below = bench.figures(arc, slew, loads[column])[name]
        above = bench.figures(arc, slew, loads[column + 1])[name]
        share = (load - loads[column]) / (loads[column + 1] - loads[column])
        error["slew"] += abs(below + share * (above - below) - figures[name])
        below = bench.figures(arc, slews[row], load)[name]
        above = bench.figures(arc, slews[row + 1], load)[name]
        share = (slew - slews[row]) / (slews[row + 1] - slews[row])
        error["load"] += abs(below + share * (above - below) - figures[name])
    return "slew" if error["slew"] <= error["load"] else "load"


def round_value(value):
    return float(f"{value:.6g}")


def characterise(setup, pool, name, log=print):
    from . import tails
    cell = cells.topology(name)
    bench = Bench(setup, pool, cell)
    arcs = arcs_of(cell)
    hidden = hidden_of(cell)
    slews, loads = initial_grid(setup, name)
    log(f"{name}: {len(arcs)} arcs, starting grid {len(slews)} slews by {len(loads)} loads")
    start_slews, start_loads = list(slews), list(loads)
    tails.mark(bench, arcs, hidden, start_slews, start_loads)
    slews, loads, used = refine(bench, arcs, slews, loads, log)

    # Simulate the hidden vectors over the starting slews at the least load, beside the last grid points.
    # The slews that refinement inserts serve the delay tables, and hidden energy bends little with slew.
    quiet = [(vector, slew, loads[0]) for vector in hidden for slew in start_slews]
    bench.ensure([(arc, slew, load) for arc in arcs for slew in slews for load in loads] + quiet)
    log(f"{name}: final grid {len(slews)} by {len(loads)}, {used} pilot transients, {len(hidden)} hidden vectors "
        f"over {len(start_slews)} slews")
    try:
        doubling = tails.survey(bench, arcs, hidden, start_slews, start_loads)
    except tails.TailError as error:
        raise SimulationError(f"{name}: {error}") from None
    slow = [row["vector"] for row in doubling if row["slow"]]
    log(f"{name}: doubling check of {len(doubling)} vectors, {len(slow)} with a slow tail" +
        (f" ({', '.join(slow)})" if slow else ""))
    record = {
        "cell": name, "vdd": setup.corner.vdd, "corner": setup.corner.name, "slews_ns": slews, "loads_pf": loads,
        "pilot_transients": used,
        "static": [{"state": dict(state), "ivpwr": current} for state, current in bench.leakage().items()],
        "arcs": [{"pin": arc.pin, "edge": arc.edge, "side": dict(arc.side), "out_edge": arc.out_edge,
                  "points": [[bench.results[(arc, slew, load)] for load in loads] for slew in slews]}
                 for arc in arcs],
        "hidden_slews_ns": start_slews,
        "hidden": [{"pin": vector.pin, "edge": vector.edge, "side": dict(vector.side), "level": vector.level,
                    "load_pf": loads[0], "points": [bench.results[(vector, slew, loads[0])] for slew in start_slews]}
                   for vector in hidden],
        "tails": doubling,
    }
    folder = setup.build / "char"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))
    return record


def characterise_all(setup, pool, names, log=print):
    """Every named cell, refined side by side so that each pass of each cell keeps the workers busy."""
    guard = threading.Lock()

    def tell(line):
        with guard:
            log(line)

    with ThreadPoolExecutor(max_workers=max(1, len(names))) as executor:
        futures = {name: executor.submit(characterise, setup, pool, name, tell) for name in names}
    failures = [(name, future.exception()) for name, future in futures.items() if future.exception()]
    if failures:
        name, error = failures[0]
        raise error
    return {name: future.result() for name, future in futures.items()}
