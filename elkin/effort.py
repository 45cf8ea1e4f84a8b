# Logical effort and parasitic delay

import dataclasses
import json
import math

import numpy as np

from . import cells, engine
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
NOT_PREDICTED = {"mux2_x1": "it is a three-stage cell, and g and p are predicted for single-stage gates only"}

# Fanout sweep
MEASURED = ("inv_x1", "nand3_x1")
FANOUT_PIN = "A"
FANOUTS = tuple(range(1, 9))
FIRST_EDGE_S = 0.1e-9
RAMP_S = 20e-12
# The slowest 50 % delay (nand3_x1 rise at h = 8) is 0.17 ns, so a 3 ns phase lets every edge settle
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
    names = names or [name for name in cells.TOPOLOGIES if name not in NOT_PREDICTED]
    return {name: cell_effort(name, mu, settings, law, inverter) for name in names}


# Fanout sweep

def instance_ports(cell, pin, input_net, output_net):
    nets = [input_net if name == pin else "vpwr" for name in cell.inputs]
    return " ".join([*nets, output_net, "vpwr", "vgnd", "vpwr", "vgnd"])


def fanout_deck(setup, name, counts=FANOUTS, pin=FANOUT_PIN):
    """A deck of one bench per fanout, each an inv_x1 driver, the cell and h copies on the same pin."""
    cell = topology(name)
    if pin not in cell.inputs:
        raise EffortError(f"{name} has no input {pin}")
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
        benches.append({"h": count, "dut": instance_ports(cell, pin, f"a{count}", f"y{count}"),
                        "loads": [instance_ports(cell, pin, f"y{count}", f"z{count}_{copy}") for copy in range(count)]})
    vdd = setup.corner.vdd
    second = FIRST_EDGE_S + PHASE_S
    return engine.render(
        "fanout.sp", cell=name, pin=pin, driver=REFERENCE, netlists=netlists, benches=benches,
        models=setup.models, section=setup.corner.section, options=setup.options, temp=setup.corner.temp,
        vdd=vdd, half=f"{vdd / 2:.6g}", t1=f"{FIRST_EDGE_S:.6e}", t1_end=f"{FIRST_EDGE_S + RAMP_S:.6e}",
        t2=f"{second:.6e}", t2_end=f"{second + RAMP_S:.6e}", stop=f"{second + PHASE_S:.6e}",
        step=f"{MAX_STEP_S:.6e}")


def fanout_names(counts):
    return tuple(f"{figure}_h{count}" for count in counts for figure in ("fall", "rise", "low", "high"))


def fanout_run(setup, name, counts=FANOUTS):
    return Run(f"{name} fanout", fanout_deck(setup, name, counts), expected=fanout_names(counts), transients=1,
               kind="fanout")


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
            raise EffortError(f"{name} fanout h = {count}: the output is {found['low']:.4g} V before the second "
                              f"edge, not within {margin:.3g} V of ground")
        if abs(found["high"] - vdd) > margin:
            raise EffortError(f"{name} fanout h = {count}: the output ends at {found['high']:.4g} V, not within "
                              f"{margin:.3g} V of {vdd:g} V")
        for edge in EDGES:
            delays[edge].append(positive(found[edge], f"{name} fanout h = {count} {edge} delay"))
    return delays


def line_fit(counts, delays, what):
    """Least-squares delay = slope h + intercept, with the worst residual."""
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
    return {"slope": slope, "intercept": intercept, "worst_residual": residual}


def measured_effort(fits):
    """g, p and tau of each cell and edge; tau is the inverter's slope, so its g is 1."""
    if REFERENCE not in fits:
        raise EffortError(f"the fanout sweeps hold no {REFERENCE}, which gives tau")
    found = {}
    for name, edges in fits.items():
        found[name] = {}
        for edge in EDGES:
            if edge not in edges or edge not in fits[REFERENCE]:
                raise EffortError(f"{name} fanout: no {edge} fit")
            tau = positive(fits[REFERENCE][edge]["slope"], f"tau {edge} ({REFERENCE} slope)")
            slope = positive(edges[edge]["slope"], f"{name} {edge} slope")
            intercept = edges[edge]["intercept"]
            if not math.isfinite(intercept):
                raise EffortError(f"{name} {edge} intercept is not finite")
            found[name][edge] = {"g": slope / tau, "p": intercept / tau, "tau": tau}
    return found


def fanout_sweep(setup, pool, names=MEASURED, counts=FANOUTS, mu=None):
    """Delays, line fits and measured g and p of the committed netlists."""
    if mu is not None:
        for name in dict.fromkeys((REFERENCE, *names)):
            path = cells.CELLS / f"{name}.spice"
            if not path.is_file():
                raise EffortError(f"{path.relative_to(engine.ROOT)} is missing; run elkin cells first")
            errors = cells.stack_rule_errors(topology(name), path.read_text(), mu, setup.settings)
            if errors:
                raise EffortError(f"{path.name} is not the design at mu = {mu:g}: {errors[0]}; run elkin cells")
    runs = [fanout_run(setup, name, counts) for name in names]
    results = pool.run_all(runs, label="fanout")
    rail_fraction = setup.settings["window"]["rail_fraction"]
    delays, fits = {}, {}
    for name, result in zip(names, results):
        delays[name] = fanout_delays(result["values"], counts, setup.corner.vdd, rail_fraction, name)
        fits[name] = {edge: line_fit(counts, delays[name][edge], f"{name} {edge}") for edge in EDGES}
    return {"counts": list(counts), "pin": FANOUT_PIN, "delays_s": delays, "fits": fits,
            "effort": measured_effort(fits)}


# Tables and report

def load_tables(setup):
    from .tables import DeviceTables
    kit = setup.settings["kit"]
    return {model: DeviceTables.load(setup.build / "tables", model) for model in (kit["nmos"], kit["pmos"])}


def write_effort(setup, pool, note="", log=print):
    """Predict g and p of every topology, measure inv_x1 and nand3_x1, and write effort.json and report.md."""
    from .fit import load_params
    folder = setup.build / "effort"

    # Remove the last run's outputs, so a run that stops early leaves nothing to be read
    for name in ("effort.json", "report.md"):
        (folder / name).unlink(missing_ok=True)

    params = load_params(setup)
    mu = positive(params["mu"]["value"], "the fit's mu")
    law = FittedDevices(params, load_tables(setup), setup.settings, setup.corner.vdd)
    predicted = predict(mu, setup.settings, law)
    for name, reason in NOT_PREDICTED.items():
        log(f"{name}: no g and p prediction, because {reason}")
    log(f"predicted g and p of {len(predicted)} cells at mu = {mu:.2f}")
    measured = fanout_sweep(setup, pool, mu=mu)

    record = {"corner": setup.corner.name, "vdd": setup.corner.vdd, "note": note, "mu": mu,
              "reference": REFERENCE, "unit_width_um": setup.settings["cells"]["unit_width_um"],
              "length_um": setup.settings["cells"]["length_um"], "not_predicted": dict(NOT_PREDICTED),
              "units": {"c_in": "F", "c_par": "F", "i_eff": "A", "delays_s": "s", "slope": "s", "intercept": "s",
                        "worst_residual": "s", "tau": "s"},
              "cells": predicted, "measured": measured}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "effort.json").write_text(json.dumps(record, indent=1))
    write_report(record, folder / "report.md")
    for line in summary(record):
        log(line)
    log(f"wrote {(folder / 'report.md').relative_to(engine.ROOT) if folder.is_relative_to(engine.ROOT) else folder}")
    return record


# Report

def measured_row(record, name, pin, edge):
    measured = record["measured"]
    if pin != measured["pin"] or name not in measured["effort"]:
        return None
    return measured["effort"][name][edge]


def summary(record):
    lines = []
    for name, rows in record["cells"].items():
        for row in rows:
            line = f"{name} {row['pin']} {row['edge']}: g = {row['g']:.3f}, p = {row['p']:.3f}"
            found = measured_row(record, name, row["pin"], row["edge"])
            if found:
                line += (f", measured g = {found['g']:.3f}, p = {found['p']:.3f}, "
                         f"tau = {found['tau'] * 1e12:.2f} ps")
            lines.append(line)
    return lines


def write_report(record, path):
    note = record["note"] or "without a note"
    measured = record["measured"]
    counts = measured["counts"]
    lines = [f"Generated by `elkin effort` for the run {note}, corner {record['corner']} at VDD = {record['vdd']:g} V.",
             "", "# Logical effort and parasitic delay", "",
             f"The predicted g and p of each input and output edge come from the device fit and the stack model "
             f"at mu = {record['mu']:.2f}, W_u = {record['unit_width_um']:g} um and L = {record['length_um']:g} um, "
             f"against {record['reference']} at its designed sizes. The drive of an edge is I_eff of the weakest "
             "conducting path through the input, and p counts each internal node of that path by its share of "
             "the path resistance. The measured figures come from a fanout sweep of input "
             f"{measured['pin']}, h = {counts[0]} to {counts[-1]}, where tau is the slope of "
             f"{record['reference']} for the same edge.", "",
             "| Cell | Input | Output edge | g | p | Measured g | Measured p | tau (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, rows in record["cells"].items():
        for row in rows:
            found = measured_row(record, name, row["pin"], row["edge"])
            extra = (f"{found['g']:.3f} | {found['p']:.3f} | {found['tau'] * 1e12:.2f}" if found else " | | ")
            lines.append(f"| {name} | {row['pin']} | {row['edge']} | {row['g']:.3f} | {row['p']:.3f} | {extra} |")
    for name, reason in record["not_predicted"].items():
        lines += ["", f"{name} has no g and p prediction, because {reason}."]

    # Add the line fits of the sweep
    lines += ["", "## Fanout sweep", "",
              "Each input edge comes from an inv_x1 driver, the same for every h, and the delay is taken between "
              "the 50 % points of the cell's input and output.", "",
              "| Cell | Output edge | " + " | ".join(f"h = {count} (ps)" for count in counts)
              + " | Slope (ps) | Intercept (ps) | Worst residual (ps) |",
              "|" + "---|" * (len(counts) + 5)]
    for name, edges in measured["fits"].items():
        for edge, fit in edges.items():
            delays = " | ".join(f"{value * 1e12:.2f}" for value in measured["delays_s"][name][edge])
            lines.append(f"| {name} | {edge} | {delays} | {fit['slope'] * 1e12:.2f} | "
                         f"{fit['intercept'] * 1e12:.2f} | {fit['worst_residual'] * 1e12:.2f} |")
    path.write_text("\n".join(lines) + "\n")
