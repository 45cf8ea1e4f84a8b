# Device table bench

import argparse
import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from elkin import config, counts, engine
from elkin.cells import read_netlist
from elkin.config import ConfigError
from elkin.devices import junctions, short
from elkin.engine import Engine, Run, SimulationError
from elkin.tables import DeviceTables, TableError, Thresholds

CELL = "inv_x1"
GATES_V = (0.325, 0.925, 1.375, 1.975)
DRAINS_V = (0.125, 0.925, 1.975)
CHARGES = ("qg", "qd", "qs", "qb", "capbd", "cgdo")
QUANTITIES = ("id", *CHARGES)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")


class BenchError(RuntimeError):
    """An input, run or measurement that a bench cannot do without."""


@dataclasses.dataclass(frozen=True)
class Signoff:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float


@dataclasses.dataclass(frozen=True)
class Comparison:
    where: str
    quantity: str
    vgs: float
    vds: float
    direct: float
    model: float
    error: float
    basis: str = "direct"
    threshold: float = 0.0


# Signoff's environment

def signoff_environment(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff "
                         f"(signoff sim signoff/elkin.toml BENCH)")
    header = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    folder = Path(environ["SIGNOFF_DIR"])
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise BenchError(f"{name} names {path}, which does not exist")
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD is {vdd:g} V")
    return Signoff(header, netlist, folder, environ["SIGNOFF_CORNER"], vdd)


def subcircuit(netlist, cell):
    """Ports and devices of one cell from the netlist signoff hands over, and every file it includes."""
    text = netlist.read_text(errors="replace")
    try:
        texts = [text] + [path.read_text(errors="replace") for path in engine.included_files(text, netlist.parent)]
    except SimulationError as error:
        raise BenchError(f"{netlist}: {error}") from None
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\s*\.ends", re.I | re.M | re.S)
    for body in texts:
        match = pattern.search(body)
        if match:
            ports = match[1].split()
            found = read_netlist(match[2])
            if not found:
                raise BenchError(f"{cell} in {netlist} holds no device lines")
            return ports, found
    raise BenchError(f"{netlist} defines no subcircuit {cell}")


def instance(cell, ports, nodes, name="xdut"):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, and the bench drives none of {' '.join(missing)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def instance_path(device, model, owner="xdut"):
    """The BSIM4 instance inside a kit subcircuit, as ngspice names it."""
    return f"{owner}.x{device.lower()}.m{model.lower()}"


def simulate(pool, runs, label):
    print(f"{label}: running {len(runs)} ngspice decks in {pool.runs}", flush=True)
    try:
        results = pool.run_all(runs, label=label)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    print(f"{label}: {pool.simulated} decks simulated", flush=True)
    return results


def point_values(result, count, names, what):
    """[{name: value}] of each point of a run; a point or a value that is missing or not finite fails."""
    found = []
    for index in range(count):
        point = result.get("points", {}).get(str(index))
        if point is None:
            raise BenchError(f"{what}: point {index} printed nothing")
        values = {}
        for name in names:
            value = point.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"{what}: point {index} has no finite measurement {name} ({value!r})")
            values[name] = float(value)
        found.append(values)
    return found


def run_value(result, name, what):
    value = result.get("values", {}).get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{what}: no finite measurement {name} ({value!r})")
    return float(value)


def load_tables(setup, model):
    folder = setup.build / "tables"
    try:
        return DeviceTables.load(folder, model)
    except TableError as error:
        raise BenchError(f"device tables: {error}") from None


def device_inputs(build):
    """signoff's environment, the setup of its corner and the device tables of both models."""
    context = signoff_environment()
    setup = config.load("sky130", context.corner, root=build)
    kit = setup.settings["kit"]
    tables = {model: load_tables(setup, model) for model in (kit["nmos"], kit["pmos"])}
    check_supply(setup.build / "tables", context.vdd)
    return context, setup, tables


def check_supply(folder, vdd):
    index = Path(folder) / "index.json"
    try:
        swept = float(json.loads(index.read_text())["vdd"])
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{index} gives no supply: {error}") from None
    if abs(swept - vdd) > 1e-9:
        raise BenchError(f"the tables were swept at VDD = {swept:g} V and the corner is at {vdd:g} V")


# Error measures

def relative_error_pct(model, direct):
    if not (math.isfinite(model) and math.isfinite(direct)) or direct == 0:
        raise BenchError(f"no relative error between {model!r} and {direct!r}")
    return 100.0 * (model - direct) / abs(direct)


def span_error_pct(model, direct, span):
    if not (math.isfinite(model) and math.isfinite(direct) and math.isfinite(span)) or span <= 0:
        raise BenchError(f"no error of {model!r} against {direct!r} over a range of {span!r}")
    return 100.0 * (model - direct) / span


def column_scale(data, name, vdd):
    """(scale, basis) of one column over the grid points with V_GS and V_DS from 0 to VDD.

    The scale is the column's range there. A column that does not move at all (the NMOS cgdo
    is one constant per size) has no range, so its own largest magnitude is taken instead.
    """
    if name not in data:
        raise BenchError(f"the table has no column {name}")
    gate, drain = np.asarray(data["vgs"]), np.asarray(data["vds"])
    inside = (gate >= -1e-9) & (gate <= vdd + 1e-9) & (drain >= -1e-9) & (drain <= vdd + 1e-9)
    values = np.asarray(data[name])[inside]
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"column {name} has no finite values from 0 to {vdd:g} V")
    span = float(values.max() - values.min())
    size = float(np.abs(values).max())
    if span > 1e-9 * size:
        return span, "range"
    if size > 0:
        return size, "value"
    raise BenchError(f"column {name} is zero everywhere from 0 to {vdd:g} V")


def worst(comparisons):
    """The comparison of largest absolute error, the first of equals."""
    comparisons = list(comparisons)
    if not comparisons:
        raise BenchError("there is nothing to judge")
    for comparison in comparisons:
        if not math.isfinite(comparison.error):
            raise BenchError(f"{comparison.where}: the error is not finite")
    return max(comparisons, key=lambda comparison: abs(comparison.error))


def compare(table, quantity, vgs, vds, direct, scales, where, threshold=0.0):
    # Currents are judged on their own value, and a charge or capacitance on the range that
    # its column of this size's table spans from 0 to VDD on both axes.
    model = table.value(quantity, vgs, vds)
    if quantity == "id":
        return Comparison(where, quantity, vgs, vds, direct, model, relative_error_pct(model, direct),
                          threshold=threshold)
    scale, basis = scales[quantity]
    return Comparison(where, quantity, vgs, vds, direct, model, span_error_pct(model, direct, scale), basis)


def judged(comparison):
    """Current is held to the bound from the device's own threshold up, every other column everywhere."""
    return comparison.quantity != "id" or comparison.vgs >= comparison.threshold - 1e-9


def subthreshold(comparison):
    return comparison.quantity == "id" and comparison.vgs < comparison.threshold - 1e-9


def between(values, index):
    """The point halfway in 1/x between two neighbours of a sorted axis."""
    low, high = values[index], values[index + 1]
    return round(2 / (1 / low + 1 / high), 3)


def kit_sizes(settings):
    """Kit devices off the sweep grid: in the middle interval and in the last interval of W and of L."""
    widths = sorted(float(value) for value in settings["devices"]["widths_um"])
    lengths = sorted(float(value) for value in settings["devices"]["lengths_um"])
    if len(widths) < 3 or len(lengths) < 3:
        raise BenchError("the sweep needs three widths and three lengths at least for an inner and a last interval")
    return ((between(widths, len(widths) // 2 - 1), between(lengths, len(lengths) // 2 - 1)),
            (between(widths, len(widths) - 2), between(lengths, len(lengths) - 2)))


def device_threshold(thresholds, model, width, length):
    """The higher of the device's lin- and sat-drain thresholds at V_SB = 0, interpolated between sizes."""
    try:
        return max(thresholds.at(model, drain, width, length, 0.0) for drain in ("lin", "sat"))
    except TableError as error:
        raise BenchError(f"thresholds: {error}") from None


def describe(comparison):
    if comparison.quantity == "id":
        scale, unit = 1e6, "uA"
    else:
        scale, unit = 1e15, "fC" if comparison.quantity.startswith("q") else "fF"
    return (f"{comparison.where} V_GS {comparison.vgs:g} V, V_DS {comparison.vds:g} V: {comparison.quantity} "
            f"direct {comparison.direct * scale:.5g} {unit}, table {comparison.model * scale:.5g} {unit}, "
            f"error {comparison.error:+.3f} % of {comparison.basis}")


# Decks

def points():
    return [{"vgs": gate, "vds": drain} for gate in GATES_V for drain in DRAINS_V]


def model_run(context, setup, model, mirrored, cell, ports, device):
    """The cell's device of one model and the kit sizes, at every point."""
    name, _, _, _, _, _, _ = device
    if mirrored:
        nodes = {"VPWR": "0", "VPB": "0", "VGND": "y", "VNB": "y"}
    else:
        nodes = {"VPWR": "y", "VPB": "y", "VGND": "0", "VNB": "0"}
    for port in ports:
        if port not in nodes:
            nodes[port] = "y" if port == "Y" else "g"
    probes = [{"name": "cell", "sense": "vscell", "path": instance_path(name, model)}]
    kit = []
    for number, (width, length) in enumerate(kit_sizes(setup.settings)):
        kit.append({"model": model, "w": width, "l": length, "junctions": junctions(width, setup.settings)})
        probes.append({"name": f"kit{number}", "sense": f"vs{number}", "path": f"x{number}.m{model.lower()}"})
    deck = engine.render("tables_bench.sp", title=f"tables bench: {short(model)} against direct op points",
                         header=context.header, netlist=context.netlist, options=setup.options, idsat=False,
                         mirrored=mirrored, cell_line=instance(cell, ports, nodes), devices=kit, probes=probes,
                         points=points(), quantities=CHARGES)
    names = tuple(f"{probe['name']}_{quantity}" for probe in probes for quantity in QUANTITIES)
    run = Run(f"tables {short(model)}", deck, point_expected=names, points=len(points()), kind="bench")
    return run, probes


def idsat_run(context, setup, models):
    width, length = setup.settings["devices"]["idsat_size_um"]
    listed = [{"model": model, "name": short(model), "mirrored": mirrored, "w": width, "l": length,
               "junctions": junctions(width, setup.settings)} for model, mirrored in models]
    deck = engine.render("tables_bench.sp", title="tables bench: I_dsat at VDD", header=context.header,
                         netlist=context.netlist, options=setup.options, idsat=True, devices=listed)
    run = Run("tables idsat", deck, expected=tuple(f"idsat_{device['name']}" for device in listed), kind="bench")
    return run, listed


# Bench

def cell_devices(found, settings):
    kit = settings["kit"]
    chosen = {}
    for model, mirrored in ((kit["nmos"], False), (kit["pmos"], True)):
        matches = [device for device in found if device[5].lower() == model.lower()]
        if len(matches) != 1:
            raise BenchError(f"{CELL} holds {len(matches)} devices of {model}, where the bench measures one")
        chosen[model] = (mirrored, matches[0])
    return chosen


def measure(context, setup, pool, tables, thresholds):
    ports, found = subcircuit(context.netlist, CELL)
    chosen = cell_devices(found, setup.settings)
    runs, layouts = [], []
    for model, (mirrored, device) in chosen.items():
        run, probes = model_run(context, setup, model, mirrored, CELL, ports, device)
        runs.append(run)
        layouts.append((model, mirrored, device, probes))
    kit = setup.settings["kit"]
    documented = setup.settings["devices"]["documented_idsat_ma"]
    pmos = {kit["pmos"], kit["pmos_standard"]}
    run, listed = idsat_run(context, setup, [(model, model in pmos) for model in documented])
    runs.append(run)
    results = simulate(pool, runs, "tables")

    comparisons = []
    for (model, mirrored, device, probes), run, result in zip(layouts, runs, results):
        values = point_values(result, len(points()), run.point_expected, run.name)
        sign = -1.0 if mirrored else 1.0
        for probe in probes:
            if probe["name"] == "cell":
                width, length = device[6]["w"], device[6]["l"]
                where = f"{short(model)} {CELL} X{device[0]} {width:g}/{length:g} um,"
            else:
                width, length = kit_sizes(setup.settings)[int(probe["name"][3:])]
                where = f"{short(model)} kit device {width:g}/{length:g} um,"
            threshold = device_threshold(thresholds, model, width, length)
            try:
                table = tables[model].at(width, length)
            except TableError as error:
                raise BenchError(f"device tables: {error}") from None
            scales = {quantity: column_scale(table.data, quantity, context.vdd) for quantity in CHARGES}
            for point, measured in zip(points(), values):
                for quantity in QUANTITIES:
                    direct = measured[f"{probe['name']}_{quantity}"]
                    # A PMOS sense source carries the drain current, the opposite of source to drain
                    if quantity == "id":
                        direct *= sign
                    comparisons.append(compare(table, quantity, point["vgs"], point["vds"], direct, scales, where,
                                               threshold))

    idsat = {}
    for device in listed:
        current = run_value(results[-1], f"idsat_{device['name']}", run.name)
        idsat[device["model"]] = (-current if device["mirrored"] else current) * 1e3
    return comparisons, idsat


def report(comparisons, idsat, documented, width, length, vdd):
    for model, value in idsat.items():
        print(f"{short(model)} {width:g}/{length:g} um at |V_GS| and |V_DS| of {vdd:g} V: I_dsat {value:.4g} mA, "
              f"documented {documented[model]:g} mA (compared only)")

    groups = {}
    for comparison in comparisons:
        groups.setdefault((comparison.where, comparison.quantity), []).append(comparison)
    print("worst point of each size and quantity:")
    for (where, quantity), members in groups.items():
        chosen = [member for member in members if judged(member)]
        if chosen:
            print("  " + describe(worst(chosen)))

    low = [comparison for comparison in comparisons if subthreshold(comparison)]
    worst_low = worst(low)
    print(f"worst current below the device's threshold (recorded, no bound): {describe(worst_low)}")
    worst_all = worst(comparison for comparison in comparisons if judged(comparison))
    print(f"worst judged point: {describe(worst_all)}")

    print(f"error_pct = {abs(worst_all.error):.4f}")
    print(f"subthreshold_error_pct = {abs(worst_low.error):.4f}")
    for model, value in idsat.items():
        print(f"idsat_{short(model)}_ma = {value:.5f}")


def bench(build):
    context = signoff_environment()
    setup = config.load("sky130", context.corner, root=build)
    kit = setup.settings["kit"]
    tables = {}
    for model in (kit["nmos"], kit["pmos"]):
        tables[model] = load_tables(setup, model)
        print(f"tables: {len(tables[model].files)} swept sizes of {short(model)}", flush=True)
    try:
        thresholds = Thresholds.load(setup.build / "tables")
    except TableError as error:
        raise BenchError(f"thresholds: {error}") from None
    check_supply(setup.build / "tables", context.vdd)
    pool = Engine(jobs=2, build=context.folder / "elkin", progress=False)
    comparisons, idsat = measure(context, setup, pool, tables, thresholds)
    width, length = setup.settings["devices"]["idsat_size_um"]
    report(comparisons, idsat, setup.settings["devices"]["documented_idsat_ma"], width, length, context.vdd)


def command(run, label, description, argv=None, errors=()):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--build", type=Path, default=engine.BUILD,
                        help="build folder holding KIT/CORNER/tables and fit (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        run(args.build)
    except (BenchError, ConfigError, TableError, SimulationError, OSError, *errors) as error:
        print(f"{label}: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


def main(argv=None):
    return command(bench, "tables", "Compare interpolated device tables with direct ngspice op points.", argv)


if __name__ == "__main__":
    sys.exit(main())
