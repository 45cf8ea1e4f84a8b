# Stack and body-effect bench

import dataclasses
import math
import sys

import numpy as np

from elkin import cells, engine, stack
from elkin.devices import columns_of, junctions, short
from elkin.engine import Engine, Run
from elkin.checks.tables_bench import (BenchError, command, device_inputs, instance, point_values, relative_error_pct,
                                       simulate, subcircuit, worst)

CELL = "nand3_x1"
AOI = "aoi21_x1"
GATES_V = (0.9, 1.2, 1.8)
GATE_STEP_V = 0.001
SWEEP_VSB_STEP_V = 0.1
RAILS = {"n": ("VGND", "VNB"), "p": ("VPWR", "VPB")}


@dataclasses.dataclass(frozen=True)
class Case:
    where: str
    direct: float
    model: float
    error: float


@dataclasses.dataclass
class Series:
    """One series stack: its devices bottom first, and how the deck reaches its current and nodes."""

    name: str
    origin: str
    model: str
    mirrored: bool
    sizes: list
    title: str = ""
    output_source: str = ""
    lines: list = dataclasses.field(default_factory=list)
    current: str = ""
    nodes: list = dataclasses.field(default_factory=list)


# Threshold reading

def constant_current_threshold(gate, current, target, what="sweep"):
    """Gate voltage where the current first reaches the target, linear in log current between points."""
    gate = np.asarray(gate, float)
    current = np.asarray(current, float)
    if gate.size < 2 or gate.shape != current.shape:
        raise BenchError(f"{what}: the sweep holds {gate.size} gate points and {current.size} currents")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise BenchError(f"{what}: the sweep holds a value that is not finite")
    steps = np.diff(gate)
    if np.any(steps <= 0) or steps.max() > GATE_STEP_V + 1e-9:
        raise BenchError(f"{what}: the gate must rise in steps of {GATE_STEP_V * 1e3:g} mV or finer")
    if not target > 0:
        raise BenchError(f"{what}: the target current {target!r} A is not positive")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise BenchError(f"{what}: the current never reaches {target:.3g} A inside the sweep")
    if above[0] == 0:
        raise BenchError(f"{what}: the current is already above {target:.3g} A at the first gate point")
    high = above[0]
    low = high - 1
    if current[low] <= 0:
        raise BenchError(f"{what}: the current below the crossing is not positive ({current[low]:.3g} A)")
    fraction = (math.log(target) - math.log(current[low])) / (math.log(current[high]) - math.log(current[low]))
    return float(gate[low] + fraction * (gate[high] - gate[low]))


def sweep_thresholds(columns, mirrored, target, body, what):
    """{V_SB: V_T} of one nested sweep of the gate (inner) and V_SB (outer), in the model's own frame."""
    sign = -1.0 if mirrored else 1.0
    try:
        gate = sign * columns["v(g)"]
        bulk = -sign * columns["v(b)"]
        current = sign * columns["i(vs0)"]
    except KeyError as error:
        raise BenchError(f"{what}: the sweep has no vector {error}") from None
    found = {}
    for vsb in body:
        rows = np.abs(bulk - vsb) < 1e-6
        if rows.sum() < 2:
            raise BenchError(f"{what}: the sweep has no block at V_SB = {vsb:g} V")
        found[vsb] = constant_current_threshold(gate[rows], current[rows], target, f"{what} at V_SB = {vsb:g} V")
    return found


# Stacks

def series_path(devices, rail, output, gates, what):
    """Devices from the rail up to the output, bottom first, through those driven by the listed gates.

    Each device is (name, drain, gate, source, width, length).
    """
    path, node = [], rail
    while node != output:
        step = [device for device in devices if device[2] in gates and device[3] == node and device not in path]
        if len(step) != 1:
            raise BenchError(f"{what}: {len(step)} devices driven by {'/'.join(sorted(gates))} have their source "
                             f"on {node}, where the stack needs one")
        path.append(step[0])
        node = step[0][1]
    return path


def nand_series(ports, found, settings):
    model = settings["kit"]["nmos"]
    nmos = [(name, drain, gate, source, values["w"], values["l"])
            for name, drain, gate, source, bulk, kind, values in found if kind.lower() == model.lower()]
    inputs = [port for port in ports if port not in ("Y", "VPWR", "VGND", "VPB", "VNB")]
    path = series_path(nmos, "VGND", "Y", set(inputs), CELL)
    nodes = {port: "g" for port in inputs}
    nodes.update({"Y": "ynand", "VPWR": "sup", "VPB": "sup", "VGND": "0", "VNB": "0"})
    series = Series(f"{CELL} {len(path)}-high NMOS", f"{CELL} netlist, through the cell", model, False,
                    [(device[4], device[5]) for device in path])
    series.title = f"{series.name}: every input at V_G, Y held at VDD, VPWR at VDD so the PMOS carry nothing"
    series.output_source = "vynand ynand 0 {vdd}"
    series.lines = [instance(CELL, ports, nodes)]
    series.current = "-i(vynand)"
    series.nodes = [f"v(xdut.{device[1]})" for device in path[:-1]]
    return series


def aoi_series(kind, mu, settings):
    """The 2-high path of aoi21_x1 as kit devices, sized by the stack rule with the fitted mu."""
    sized, internal = cells.devices(cells.topology(AOI), mu, settings)
    length = settings["cells"]["length_um"]
    listed = [(device.name, device.drain, device.gate, device.source, device.width, length)
              for device in sized if device.kind == kind]
    rail, bulk = RAILS[kind]
    gates = {"A1", "A2"} if kind == "n" else {"A1", "B1"}
    path = series_path(listed, rail, "Y", gates, f"{AOI} {kind.upper()}MOS")
    model = settings["kit"]["nmos"] if kind == "n" else settings["kit"]["pmos"]
    prefix = "an" if kind == "n" else "ap"
    output = "yn" if kind == "n" else "yp"
    nodes = {"Y": output, "VGND": "0", "VNB": "0", "VPWR": "sup", "VPB": "sup"}
    gate_node = "g" if kind == "n" else "gp"
    names = "-".join(device[2] for device in reversed(path))
    series = Series(f"{AOI} {len(path)}-high {kind.upper()}MOS {names}", f"{AOI} by the stack rule, kit devices",
                    model, kind == "p", [(device[4], device[5]) for device in path])
    lines = []
    for name, drain, gate, source, width, _ in path:
        shape = junctions(width, settings, source="shared" if source in internal else "contacted",
                          drain="shared" if drain in internal else "contacted")
        drain_node = nodes.get(drain, prefix + drain)
        source_node = nodes.get(source, prefix + source)
        lines.append(f"x{prefix}{name.lower()} {drain_node} {gate_node} {source_node} {nodes[bulk]} {model} "
                     f"w={width:g} l={length:g} {shape}")
    series.lines = lines
    if kind == "n":
        series.title = f"{series.name}: gates at V_G, output held at VDD"
        series.output_source = f"vy{output} {output} 0 {{vdd}}"
        series.current = f"-i(vy{output})"
    else:
        series.title = f"{series.name}: gates at VDD - V_G, output held at 0"
        series.output_source = f"vy{output} {output} 0 0"
        series.current = f"i(vy{output})"
    series.nodes = [f"v({nodes.get(device[1], prefix + device[1])})" for device in path[:-1]]
    return series


def unseen_vsb(settings):
    """The V_SB points that the body-effect fit never saw, from its own [fit] table."""
    try:
        points = tuple(float(value) for value in settings["fit"]["body_check_vsb_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"[fit] body_check_vsb_v gives no V_SB points: {error!r}") from None
    if not points or min(points) <= 0:
        raise BenchError(f"[fit] body_check_vsb_v must hold V_SB points above 0 V, not {points}")
    return points


# Decks

def threshold_run(context, setup, device, index):
    name, model, mirrored, parameters = device
    options = setup.settings["devices"]
    drains = [{"vds": options["linear_vds_v"], "file": "vt_lin.txt"}, {"vds": context.vdd, "file": "vt_sat.txt"}]
    deck = engine.render("stack_bench.sp", title=f"stack bench: {short(model)} threshold sweeps", sweep=True,
                         header=context.header, netlist=context.netlist, options=setup.options, mirrored=mirrored,
                         model=model, parameters=parameters, drains=drains, vdd=context.vdd, step=GATE_STEP_V,
                         vsb_low=0, vsb_high=max(unseen_vsb(setup.settings)), vsb_step=SWEEP_VSB_STEP_V)
    gates = int(round(context.vdd / GATE_STEP_V)) + 1
    blocks = int(round(max(unseen_vsb(setup.settings)) / SWEEP_VSB_STEP_V)) + 1
    files = {drain["file"]: gates * blocks for drain in drains}
    run = Run(f"stack thresholds {index} {short(model)}", deck, expected=("sweeps",), files=files, kind="bench")
    return run, drains


def current_run(context, setup, stacks):
    points = [{"gate": gate, "pmos_gate": round(context.vdd - gate, 9)} for gate in GATES_V]
    probes = []
    for number, series in enumerate(stacks):
        probes.append({"name": f"s{number}_id", "expression": series.current})
        probes += [{"name": f"s{number}_n{index}", "expression": node} for index, node in enumerate(series.nodes)]
    deck = engine.render("stack_bench.sp", title="stack bench: stack currents at op", sweep=False,
                         header=context.header, netlist=context.netlist, options=setup.options, stacks=stacks,
                         points=points, probes=probes)
    names = tuple(probe["name"] for probe in probes)
    return Run("stack currents", deck, point_expected=names, points=len(points), kind="bench")


def cell_devices(found, settings):
    """One entry for each model and size of the cell, with the netlist's own junction parameters."""
    kit = settings["kit"]
    seen = {}
    for name, drain, gate, source, bulk, model, values in found:
        if model.lower() not in (kit["nmos"].lower(), kit["pmos"].lower()):
            raise BenchError(f"{CELL} device X{name} is a {model}, which the bench does not sweep")
        key = (model.lower(), values["w"], values["l"])
        if key not in seen:
            parameters = " ".join(f"{parameter}={value:g}" for parameter, value in values.items())
            seen[key] = (name, model, model.lower() == kit["pmos"].lower(), parameters)
    return seen


# Bench

def load_params(setup):
    from elkin import fit
    try:
        return fit.load_params(setup)
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"device fit: {error}") from None


def threshold_cases(sweeps, runs, results, params, settings, vdd):
    per_square = settings["devices"]["threshold_current_a_per_square"]
    limits = stack.body_limits(settings)
    cases = []
    for (key, device, drains), run, result in zip(sweeps, runs, results):
        _, width, length = key
        name, model, mirrored, _ = device
        target = per_square * width / length
        for drain in drains:
            columns = columns_of(result["files"][drain["file"]], run.name)
            what = f"{short(model)} {width:g}/{length:g} um at V_DS {drain['vds']:g} V"
            measured = sweep_thresholds(columns, mirrored, target, (0.0, *unseen_vsb(settings)), what)
            for vsb in unseen_vsb(settings):
                try:
                    shift = stack.body_shift(params, model, width, length, vsb, drain["vds"], vdd, **limits)
                except stack.StackError as error:
                    raise BenchError(f"{what}: {error}") from None
                predicted = measured[0.0] + shift
                case = Case(f"{short(model)} {width:g}/{length:g} um ({CELL} X{name}), V_DS {drain['vds']:g} V, "
                            f"V_SB {vsb:g} V", measured[vsb], predicted, (predicted - measured[vsb]) * 1e3)
                cases.append(case)
                print(f"{case.where}: direct {case.direct * 1e3:.2f} mV, predicted {case.model * 1e3:.2f} mV "
                      f"(V_T0 {measured[0.0] * 1e3:.2f} mV + shift {shift * 1e3:.2f} mV), error {case.error:+.2f} mV")
    return cases


def current_cases(stacks, run, result, tables, params, settings, vdd):
    limits = stack.body_limits(settings)
    values = point_values(result, len(GATES_V), run.point_expected, run.name)
    cases = []
    for number, series in enumerate(stacks):
        for gate, measured in zip(GATES_V, values):
            direct = measured[f"s{number}_id"]
            nodes = [measured[f"s{number}_n{index}"] for index in range(len(series.nodes))]
            if series.mirrored:
                nodes = [vdd - node for node in nodes]
            try:
                solution = stack.stack_current(tables[series.model], params, series.model, series.sizes,
                                               [gate] * len(series.sizes), vdd, vdd, **limits)
            except stack.StackError as error:
                raise BenchError(f"{series.name} at V_G {gate:g} V: {error}") from None
            case = Case(f"{series.name} ({series.origin}) V_G {gate:g} V", direct, solution.current,
                        relative_error_pct(solution.current, direct))
            cases.append(case)
            print(f"{case.where}: direct {direct * 1e6:.2f} uA, model {solution.current * 1e6:.2f} uA, "
                  f"error {case.error:+.2f} %; nodes from the rail, direct "
                  f"{', '.join(f'{node:.4f}' for node in nodes)} V, model "
                  f"{', '.join(f'{node:.4f}' for node in solution.nodes)} V")
    return cases


def bench(build):
    context, setup, tables = device_inputs(build)
    params = load_params(setup)
    try:
        mu = float(params["mu"]["value"])
    except (KeyError, TypeError, ValueError):
        raise BenchError("the device fit gives no mu value") from None
    print(f"stack: read the tables and the device fit of {setup.build}, mu = {mu:.4g}", flush=True)

    # Find the devices and stacks
    ports, found = subcircuit(context.netlist, CELL)
    swept = cell_devices(found, setup.settings)
    stacks = [nand_series(ports, found, setup.settings), aoi_series("n", mu, setup.settings),
              aoi_series("p", mu, setup.settings)]
    for series in stacks:
        sizes = ", ".join(f"{width:g}/{length:g}" for width, length in series.sizes)
        print(f"{series.name}: devices of {series.origin}, {short(series.model)} {sizes} um from the rail")

    # Simulate
    runs, sweeps = [], []
    for index, (key, device) in enumerate(swept.items()):
        run, drains = threshold_run(context, setup, device, index)
        runs.append(run)
        sweeps.append((key, device, drains))
    runs.append(current_run(context, setup, stacks))
    pool = Engine(jobs=2, build=context.folder / "elkin", progress=False)
    results = simulate(pool, runs, "stack")

    # Compare
    thresholds = threshold_cases(sweeps, runs, results, params, setup.settings, context.vdd)
    currents = current_cases(stacks, runs[-1], results[-1], tables, params, setup.settings, context.vdd)
    report(thresholds, currents)


def report(thresholds, currents):
    worst_threshold = worst(thresholds)
    worst_current = worst(currents)
    print(f"worst threshold: {worst_threshold.where}, error {worst_threshold.error:+.2f} mV")
    print(f"worst current: {worst_current.where}, error {worst_current.error:+.2f} %")
    print(f"vt_error_mv = {abs(worst_threshold.error):.3f}")
    print(f"current_error_pct = {abs(worst_current.error):.3f}")


def main(argv=None):
    return command(bench, "stack", "Compare stack thresholds and currents with direct ngspice runs.", argv,
                   (stack.StackError,))


if __name__ == "__main__":
    sys.exit(main())
