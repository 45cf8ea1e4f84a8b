# Arc characterisation

import dataclasses
import json
import re

import numpy as np

from . import cells, engine, liberty, tables
from .config import ConfigError
from .engine import SimulationError

CHUNK = 45
FIRST_EDGE_NS = 0.05
BEFORE_EDGE_NS = 0.01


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


def arcs_of(cell):
    """Every (pin, edge, side state) that moves the output, with the output edge."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for vector in cells.states(cells.Topology("side", tuple(others), ("pin", others[0]))) if others else [{}]:
            low = cell.logic({**vector, pin: 0})
            high = cell.logic({**vector, pin: 1})
            if low == high:
                continue
            side = tuple(sorted(vector.items()))
            for edge in ("rise", "fall"):
                before, after = (low, high) if edge == "rise" else (high, low)
                found.append(Arc(cell.name, pin, edge, side, "rise" if after > before else "fall"))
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
        self.results = {}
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
                    ports=self.ports)

    def leakage(self):
        """Static supply current in every input state, at the gmin of the corner's options."""
        if self.static is None:
            vectors = cells.states(self.cell)
            states = [[(pin, self.vdd if level else 0.0) for pin, level in vector.items()] for vector in vectors]
            deck = engine.render("leakage.sp", inputs=self.cell.inputs, states=states, **self.common())
            run = engine.Run(f"{self.cell.name} leakage", deck, point_expected=("ivpwr", "ivgnd", "vy"),
                             points=len(states))
            result = self.pool.run_all([run], label=f"{self.cell.name} leakage")[0]
            self.static = {}
            for index, vector in enumerate(vectors):
                record = result["points"][str(index)]
                expected = self.vdd * self.cell.logic(vector)
                if abs(record["vy"] - expected) > self.window["rail_fraction"] * self.vdd:
                    raise SimulationError(f"{self.cell.name}: output is {record['vy']:.3f} V in state "
                                          f"{cells.when(vector)}, not {expected:g} V")
                self.static[tuple(sorted(vector.items()))] = record["ivpwr"]
        return self.static

    def ramp(self, slew, edge):
        """Full swing of the input ramp whose threshold-to-threshold time is the index value."""
        fractions = self.thresholds[edge]
        return slew * 1e-9 * self.derate / (fractions["slew_upper"] - fractions["slew_lower"])

    def timing(self, slew, load, stretch, edge):
        """Edge times of one point in seconds; stretch doubles with every window doubling."""
        ramp = self.ramp(slew, edge)
        tau = self.drive_ohm * (load * 1e-12 + self.own_farad)
        phase = (ramp + 8 * tau + 0.2e-9) * stretch
        window = (max(self.window["min_ramps"] * ramp, ramp + 8 * tau) + 0.2e-9) * stretch
        first = FIRST_EDGE_NS * 1e-9
        measured = first + 2 * phase
        return {"tr": f"{ramp:.6e}", "phase": f"{phase:.6e}", "load": f"{load * 1e-12:.6e}",
                "back": f"{first + phase:.6e}", "edge": f"{measured:.6e}", "before": f"{measured - 1e-12:.6e}",
                "start": f"{measured - BEFORE_EDGE_NS * 1e-9:.6e}", "stop": f"{measured + window:.6e}",
                "end": f"{measured + window - 1e-13:.6e}", "step": f"{min(ramp / 10, 10e-12):.4e}"}

    def deck(self, arc, points, stretch):
        static = self.leakage()
        v0, v1 = (0.0, self.vdd) if arc.edge == "rise" else (self.vdd, 0.0)
        levels = self.levels()
        rows = [self.timing(slew, load, stretch, arc.edge) for slew, load in points]
        side = ", ".join(f"{pin}={level}" for pin, level in arc.side)
        return engine.render(
            "arc.sp", pin=arc.pin, edge=arc.edge, out_edge=arc.out_edge, side=side,
            sides=[(pin, self.vdd if level else 0.0) for pin, level in arc.side],
            v0=v0, v1=v1, t1=f"{FIRST_EDGE_NS * 1e-9:.6e}", points=rows,
            i_after=f"{static[arc.state(1 if arc.edge == 'rise' else 0)]:.6e}",
            input_level=levels["input"][arc.edge], output_level=levels["output"][arc.out_edge],
            low_level=levels["low"][arc.out_edge], high_level=levels["high"][arc.out_edge], **self.common())

    def levels(self):
        fractions = self.thresholds
        return {name: {edge: f"{fractions[edge][key] * self.vdd:.6g}" for edge in ("rise", "fall")}
                for name, key in (("input", "input"), ("output", "output"), ("low", "slew_lower"),
                                  ("high", "slew_upper"))}

    def settled(self, arc, record):
        """The first edge done before the input turns back, and the measured edge settled."""
        fraction = self.window["rail_fraction"]
        start_rail = 0.0 if arc.out_edge == "rise" else self.vdd
        end_rail = self.vdd - start_rail
        return (max(record["toutfirst"], record["tlowfirst"], record["thighfirst"]) < record["tback"]
                and abs(record["vstart"] - start_rail) <= fraction * self.vdd
                and abs(record["vend"] - end_rail) <= fraction * self.vdd
                and record["iend"] <= self.window["current_fraction"] * record["ipeak"])

    def ensure(self, wanted, label="grid"):
        """Simulate every (arc, slew, load) not yet measured, doubling windows that do not settle."""
        missing = {}
        for arc, slew, load in wanted:
            if (arc, slew, load) not in self.results:
                missing.setdefault(arc, []).append((slew, load))
        stretch = 1
        for doubling in range(self.window["max_doublings"] + 1):
            if not missing:
                return
            batches = []
            for arc, points in missing.items():
                for start in range(0, len(points), CHUNK):
                    chunk = points[start:start + CHUNK]
                    name = f"{arc.label} x{stretch} {start // CHUNK}"
                    batches.append((arc, chunk, engine.Run(
                        name, self.deck(arc, chunk, stretch), point_expected=RAW, points=len(chunk),
                        transients=len(chunk))))
            outputs = self.pool.run_all([run for _, _, run in batches], label=f"{self.cell.name} {label}"
                                        + (f" window x{stretch}" if stretch > 1 else ""))
            missing = {}
            for (arc, chunk, _), output in zip(batches, outputs):
                for index, (slew, load) in enumerate(chunk):
                    record = output["points"][str(index)]
                    if self.settled(arc, record):
                        self.results[(arc, slew, load)] = {**record, "stretch": stretch}
                    else:
                        missing.setdefault(arc, []).append((slew, load))
            stretch *= 2
        if missing:
            arc, points = next(iter(missing.items()))
            raise SimulationError(f"{arc.label}: window never settled at slew {points[0][0]} ns, load "
                                  f"{points[0][1]} pF after {self.window['max_doublings']} doublings")

    def figures(self, arc, slew, load):
        return timing_figures(self.results[(arc, slew, load)], self.derate)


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
       "qvpwr", "qload", "qin", "ipeak", "iend", "tstart", "tend", "tback")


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
    while True:
        passes += 1
        bench.ensure([(arc, slew, load) for arc in arcs for slew in slews for load in loads])
        chosen = pilots(bench, arcs, slews, loads)
        todo = [point for point in tables.midpoints(slews, loads) if point[1:] not in checked]
        if not todo:
            break
        runs = len(todo) * len(chosen)
        if used + runs > settings["max_pilot_runs_per_cell"]:
            raise SimulationError(
                f"{bench.cell.name}: refinement would pass its cap of {settings['max_pilot_runs_per_cell']} pilot "
                f"transients ({used} used, {runs} more needed), so {len(todo)} midpoints stay unchecked")
        bench.ensure([(arc, slew, load) for arc in chosen for _, slew, load in todo], label="refinement")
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
    cell = cells.topology(name)
    bench = Bench(setup, pool, cell)
    arcs = arcs_of(cell)
    slews, loads = initial_grid(setup, name)
    log(f"{name}: {len(arcs)} arcs, starting grid {len(slews)} slews by {len(loads)} loads")
    slews, loads, used = refine(bench, arcs, slews, loads, log)
    bench.ensure([(arc, slew, load) for arc in arcs for slew in slews for load in loads])
    log(f"{name}: final grid {len(slews)} by {len(loads)}, {used} pilot transients")
    record = {
        "cell": name, "vdd": setup.corner.vdd, "corner": setup.corner.name, "slews_ns": slews, "loads_pf": loads,
        "pilot_transients": used,
        "static": [{"state": dict(state), "ivpwr": current} for state, current in bench.leakage().items()],
        "arcs": [{"pin": arc.pin, "edge": arc.edge, "side": dict(arc.side), "out_edge": arc.out_edge,
                  "points": [[bench.results[(arc, slew, load)] for load in loads] for slew in slews]}
                 for arc in arcs],
    }
    folder = setup.build / "char"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))
    return record


def characterise_all(setup, pool, names):
    for name in names:
        characterise(setup, pool, name)
