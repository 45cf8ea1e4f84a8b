# Energy and hidden-power bench

import argparse
import dataclasses
import itertools
import math
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from elkin import cells, config, counts, engine
from elkin.checks.tables_bench import BenchError, instance, signoff_environment, simulate, subcircuit
from elkin.config import ConfigError
from elkin.engine import Engine, Run, SimulationError

BOUND_FRACTION = 0.05
BOUND_J = 0.5e-15
POWER_TABLES = ("rise_power", "fall_power")
SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"

# Window rule
LEAD_S = 50e-12
BEFORE_EDGE_S = 10e-12
MIN_RAMPS = 5
RAIL_FRACTION = 0.01
CURRENT_FRACTION = 0.01
MAX_DOUBLINGS = 4
MAX_STEP_S = 3e-12
# Doubling a settled window moves an energy by less than this, slow-tail vectors aside
SLOW_TAIL_J = 0.1e-15

# First window guess, from a drive and an own output capacitance per unit of strength. It only
# sets the cost, because a window that falls short of the rule is doubled. On the library of
# the main job at commit b016b4c none of the six cells' 204 points needed a doubling.
DRIVE_OHM = 5000.0
OWN_FARAD = 10e-15
SETTLE_TAUS = 8
MARGIN_S = 0.2e-9

MEASURES = ("iafter", "ibefore", "qsupply", "qload", "tcross", "vbefore", "vend", "iend", "ihigh", "ilow", "tstart",
            "tend", "qsupply2", "qload2", "tend2")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


@dataclasses.dataclass(frozen=True)
class Table:
    """One rise_power or fall_power table of an arc (slew by load) or of a hidden vector (slew only)."""

    cell: str
    pin: str
    when: str
    side: tuple
    name: str
    slews: tuple
    values: tuple
    loads: tuple = None

    @property
    def hidden(self):
        return self.loads is None

    def describe(self):
        kind = "hidden" if self.hidden else "arc"
        return f"{self.cell} {kind} {self.pin} when {self.when or '(none)'} {self.name}"


@dataclasses.dataclass(frozen=True)
class Point:
    """One transient: an input edge at one side state, slew and load, in library units."""

    pin: str
    edge: str
    side: tuple
    slew: float
    load: float
    out_edge: str = None

    @property
    def hidden(self):
        return self.out_edge is None

    def label(self, stretch=1):
        side = ",".join(f"{pin}={level}" for pin, level in self.side)
        kind = "hidden" if self.hidden else f"Y {self.out_edge}"
        return (f"{self.pin} {self.edge}" + (f" at {side}" if side else "") + f" ({kind}), slew {self.slew:g}, "
                f"load {self.load:g}" + (f", window x{stretch}" if stretch > 1 else ""))


@dataclasses.dataclass(frozen=True)
class Library:
    path: Path
    group: object
    time: float
    capacitance: float
    voltage: float
    vdd: float
    thresholds: dict
    derate: float

    @property
    def energy(self):
        return self.capacitance * self.voltage ** 2


@dataclasses.dataclass(frozen=True)
class Comparison:
    table: Table
    slew: float
    load: float
    listed: float
    simulated: float

    @property
    def ratio(self):
        return error_ratio(self.listed, self.simulated)

    def describe(self):
        where = f"slew {self.slew:g} ns" + ("" if self.table.hidden else f", load {self.load:g} pF")
        return (f"{self.table.describe()} at {where}: table {self.listed * 1e15:.4f} fJ, ngspice "
                f"{self.simulated * 1e15:.4f} fJ, ratio {self.ratio:.4f}")


def error_ratio(listed, simulated):
    if not (math.isfinite(listed) and math.isfinite(simulated)):
        raise BenchError(f"no error between {listed!r} and {simulated!r}")
    return abs(listed - simulated) / max(BOUND_FRACTION * abs(simulated), BOUND_J)


def worst(comparisons):
    comparisons = list(comparisons)
    if not comparisons:
        raise BenchError("there is no comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.ratio)


# Liberty reading

def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def single(group, key, where, required=True):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise BenchError(f"{where} holds {key} {len(found)} times")
    if not found:
        if required:
            raise BenchError(f"{where} has no {key}")
        return None
    return found[0]


def numbers(value, where):
    """The numbers of an index or values attribute, each one checked."""
    parts = value if isinstance(value, list) else [value]
    found = []
    for part in parts:
        for word in re.split(r"[,\s]+", text(part).strip()):
            if not NUMBER.match(word):
                raise BenchError(f"{where}: {word!r} is not a number")
            number = float(word)
            if not math.isfinite(number):
                raise BenchError(f"{where}: {word!r} is not finite")
            found.append(number)
    return found


def unit(value, base, where):
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", text(value))
    if not match:
        raise BenchError(f"{where}: cannot read the unit {text(value)!r}")
    return float(match[1]) * SCALE[match[2]]


def read_library(path, vdd):
    """The library group of a written Liberty with its units, thresholds and supply checked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist; write the library first")
    # Refuse any parser failure, because the parser raises more than its own error type
    try:
        group = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise BenchError(f"{path} cannot be read: {type(error).__name__} {str(error).strip()[:300]}") from None
    where = str(path)

    # Read units
    time = unit(single(group, "time_unit", where), "s", f"{where} time_unit")
    voltage = unit(single(group, "voltage_unit", where), "V", f"{where} voltage_unit")
    load_unit = single(group, "capacitive_load_unit", where)
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and str(load_unit[1]).lower() in ("ff", "pf")):
        raise BenchError(f"{where}: cannot read capacitive_load_unit {load_unit!r}")
    capacitance = float(load_unit[0]) * SCALE[str(load_unit[1]).lower()[0]]

    # Read thresholds
    thresholds = {}
    for edge in ("rise", "fall"):
        thresholds[edge] = {}
        for name, key in (("input", "input_threshold_pct"), ("output", "output_threshold_pct"),
                          ("lower", "slew_lower_threshold_pct"), ("upper", "slew_upper_threshold_pct")):
            value = single(group, f"{key}_{edge}", where)
            thresholds[edge][name] = float(value) / 100
        if not 0 <= thresholds[edge]["lower"] < thresholds[edge]["upper"] <= 1:
            raise BenchError(f"{where}: slew thresholds of {edge} are not ordered")
    derate = float(single(group, "slew_derate_from_library", where))

    # Check the supply against the corner's
    maps = {str(entry[0]): float(entry[1]) for entry in group.get_attributes("voltage_map")}
    if "VPWR" not in maps:
        raise BenchError(f"{where}: no voltage_map for VPWR")
    if abs(maps["VPWR"] * voltage - vdd) > 1e-6:
        raise BenchError(f"{where}: VPWR is mapped to {maps['VPWR']:g} V, and the corner is at {vdd:g} V")
    return Library(path, group, time, capacitance, voltage, vdd, thresholds, derate)


def parse_when(when, others, where):
    """Side levels of a when that sets each other input once, as sorted (pin, level) pairs."""
    if when is None:
        if others:
            raise BenchError(f"{where} has no when, so the levels of {', '.join(others)} are unknown")
        return ()
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", term)
        if not match:
            raise BenchError(f"{where}: cannot read when {when!r} as a product of inputs")
        pin = match[2]
        if pin not in others or pin in levels:
            raise BenchError(f"{where}: when {when!r} names {pin} where it needs each of "
                             f"{', '.join(others) or 'no pin'} once")
        levels[pin] = 0 if match[1] else 1
    missing = [pin for pin in others if pin not in levels]
    if missing:
        raise BenchError(f"{where}: when {when!r} leaves {', '.join(missing)} unset")
    return tuple(sorted(levels.items()))


def axis(group, template, key, where):
    found = single(group, key, where, required=False)
    if found is None and template is not None:
        found = single(template, key, where, required=False)
    if found is None:
        raise BenchError(f"{where} has no {key}")
    values = numbers(found, f"{where} {key}")
    if len(values) < 3:
        raise BenchError(f"{where} {key} holds {len(values)} values, and the off-grid points need 3")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise BenchError(f"{where} {key} does not rise")
    return tuple(values)


def template_of(library, group, two_axes, where):
    name = group.args[0] if group.args else None
    if name is None:
        raise BenchError(f"{where} names no template")
    templates = library.group.get_groups("power_lut_template", str(name))
    if len(templates) != 1:
        raise BenchError(f"{where}: template {name} is defined {len(templates)} times")
    template = templates[0]
    variables = (text(single(template, "variable_1", f"template {name}")),
                 text(single(template, "variable_2", f"template {name}", required=two_axes) or ""))
    wanted = (SLEW_VARIABLE, LOAD_VARIABLE if two_axes else "")
    if variables != wanted:
        raise BenchError(f"{where}: template {name} has the variables {variables}, where the bench reads {wanted}")
    return template


def read_table(library, cell, pin, when, side, group, name, two_axes, where):
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise BenchError(f"{where} holds {len(tables)} {name} tables")
    table = tables[0]
    where = f"{where} {name}"
    template = template_of(library, table, two_axes, where)
    slews = axis(table, template, "index_1", where)
    raw = single(table, "values", where)
    flat = numbers(raw, f"{where} values")
    if two_axes:
        loads = axis(table, template, "index_2", where)
        if len(flat) != len(slews) * len(loads):
            raise BenchError(f"{where} holds {len(flat)} values for {len(slews)} slews by {len(loads)} loads")
        rows = tuple(tuple(flat[row * len(loads):(row + 1) * len(loads)]) for row in range(len(slews)))
        return Table(cell, pin, when, side, name, slews, rows, loads)
    if len(flat) != len(slews):
        raise BenchError(f"{where} holds {len(flat)} values for {len(slews)} slews")
    return Table(cell, pin, when, side, name, slews, tuple(flat))


def power_groups(pin_group, where):
    for group in pin_group.get_groups("internal_power"):
        pg_pin = single(group, "related_pg_pin", where, required=False)
        if pg_pin is None or text(pg_pin) != "VPWR":
            raise BenchError(f"{where} internal_power has related_pg_pin {pg_pin}, not VPWR")
        when = single(group, "when", where, required=False)
        yield group, None if when is None else text(when)


def cell_tables(library, name):
    """Arc and hidden energy tables of one cell, each checked against the cell's logic."""
    cell = cells.topology(name)
    groups = library.group.get_groups("cell", name)
    if len(groups) != 1:
        raise BenchError(f"{library.path} holds {len(groups)} cells named {name}")
    group = groups[0]
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
    if "Y" not in pins:
        raise BenchError(f"{name} has no pin Y")

    # Read arc tables from the output pin
    energy, seen = [], set()
    for power, when in power_groups(pins["Y"], f"{name} pin Y"):
        related = single(power, "related_pin", f"{name} pin Y internal_power")
        pin = text(related)
        where = f"{name} pin Y internal_power of {pin} when {when}"
        if pin not in cell.inputs:
            raise BenchError(f"{where}: {pin} is not an input of {name}")
        side = parse_when(when, [other for other in cell.inputs if other != pin], where)
        if (pin, side) in seen:
            raise BenchError(f"{where} appears twice")
        seen.add((pin, side))
        if stays(cell, pin, side):
            raise BenchError(f"{where}: the output does not move, so this state has no arc")
        energy += [read_table(library, name, pin, when, side, power, table, True, where) for table in POWER_TABLES]
    missing = sorted(set(vectors(cell, arcs=True)) - seen)
    if missing:
        raise BenchError(f"{name} has no arc energy for {describe_vectors(missing)}")

    # Read hidden tables from the input pins
    hidden, seen = [], set()
    for pin in cell.inputs:
        if pin not in pins:
            raise BenchError(f"{name} has no pin {pin}")
        for power, when in power_groups(pins[pin], f"{name} pin {pin}"):
            where = f"{name} pin {pin} internal_power when {when}"
            related = single(power, "related_pin", where, required=False)
            if related is not None and text(related) != pin:
                raise BenchError(f"{where} is related to {text(related)}")
            side = parse_when(when, [other for other in cell.inputs if other != pin], where)
            if (pin, side) in seen:
                raise BenchError(f"{where} appears twice")
            seen.add((pin, side))
            if not stays(cell, pin, side):
                raise BenchError(f"{where}: the output moves, so this state has no hidden power")
            hidden += [read_table(library, name, pin, when, side, power, table, False, where)
                       for table in POWER_TABLES]
    missing = sorted(set(vectors(cell, arcs=False)) - seen)
    if missing:
        raise BenchError(f"{name} has no hidden power for {describe_vectors(missing)}")
    return energy, hidden


def describe_vectors(found):
    return ", ".join(f"{pin} at " + (",".join(f"{other}={level}" for other, level in side) or "no side")
                     for pin, side in found)


def stays(cell, pin, side):
    levels = dict(side)
    return cell.logic({**levels, pin: 0}) == cell.logic({**levels, pin: 1})


def vectors(cell, arcs):
    """(pin, side) of every arc, or of every hidden vector, of a cell's logic."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(sorted(zip(others, bits)))
            if stays(cell, pin, side) != arcs:
                found.append((pin, side))
    return found


# Interpolation

def interval(values, value, where):
    if not values[0] <= value <= values[-1]:
        raise BenchError(f"{where}: {value:g} lies outside the index from {values[0]:g} to {values[-1]:g}")
    for index in range(len(values) - 1):
        if value <= values[index + 1]:
            return index
    return len(values) - 2


def linear(slews, values, slew, where="table"):
    index = interval(slews, slew, f"{where} index_1")
    share = (slew - slews[index]) / (slews[index + 1] - slews[index])
    return values[index] + share * (values[index + 1] - values[index])


def bilinear(slews, loads, values, slew, load, where="table"):
    row = interval(slews, slew, f"{where} index_1")
    column = interval(loads, load, f"{where} index_2")
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] + down * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return low + across * (high - low)


def listed(table, slew, load=None):
    """The table's value at a point, in library units."""
    if table.hidden:
        return linear(table.slews, table.values, slew, table.describe())
    return bilinear(table.slews, table.loads, table.values, slew, load, table.describe())


# Points

def centre(values, index):
    return (values[index] + values[index + 1]) / 2


def middle_interval(values):
    return (len(values) - 1) // 2


def table_points(table):
    """(slew, load) of the off-grid points of a table, load None on a hidden one."""
    slews = table.slews
    if table.hidden:
        found = [centre(slews, middle_interval(slews)), centre(slews, len(slews) - 2)]
        return list(dict.fromkeys((slew, None) for slew in found))
    loads = table.loads
    chosen = [(middle_interval(slews), middle_interval(loads)), (len(slews) - 2, len(loads) - 2)]

    # Take the off-diagonal cell from the fast side, moved to the top load on a grid too small to keep it apart
    aside = (1, len(loads) - 3)
    if aside in chosen:
        aside = (0, len(loads) - 2)
    chosen.append(aside)
    return [(centre(slews, row), centre(loads, column)) for row, column in dict.fromkeys(chosen)]


def input_edge(cell, table):
    """The input edge a table measures: rise_power is the output rising on an arc and the input rising when hidden."""
    edge = table.name.removesuffix("_power")
    if table.hidden:
        return edge
    positive = cell.logic({**dict(table.side), table.pin: 1}) == 1
    return edge if positive else ("fall" if edge == "rise" else "rise")


def point_of(cell, table, slew, load, least_load):
    edge = input_edge(cell, table)
    if table.hidden:
        return Point(table.pin, edge, table.side, slew, least_load)
    return Point(table.pin, edge, table.side, slew, load, table.name.removesuffix("_power"))


# Simulation

def levels(cell, point, vdd):
    """(pin, first, second) in volts: the measured pin goes first to second, the side pins hold."""
    first, second = (0, 1) if point.edge == "rise" else (1, 0)
    side = dict(point.side)
    found = []
    for pin in cell.inputs:
        if pin == point.pin:
            found.append((pin, f"{first * vdd:g}", f"{second * vdd:g}"))
        else:
            found.append((pin, f"{side[pin] * vdd:g}", f"{side[pin] * vdd:g}"))
    return found


def ramp_seconds(library, slew, edge):
    fractions = library.thresholds[edge]
    return slew * library.time * library.derate / (fractions["upper"] - fractions["lower"])


def timing(library, cell, point, stretch):
    """Edge and window times of a point in seconds; stretch doubles the hold and the window together.

    The transient runs on to end2, twice the window after the edge, for the slow-tail reading.
    """
    ramp = ramp_seconds(library, point.slew, point.edge)
    load = point.load * library.capacitance
    tau = DRIVE_OHM / cell.strength * (load + OWN_FARAD * cell.strength)
    settle = ramp + SETTLE_TAUS * tau
    hold = (settle + MARGIN_S) * stretch
    window = (max(MIN_RAMPS * ramp, settle) + MARGIN_S) * stretch
    edge_time = LEAD_S + 2 * hold
    end = edge_time + window
    end2 = edge_time + 2 * (end - edge_time)
    return {"ramp": ramp, "hold": hold, "load": load, "edge_time": edge_time, "start": edge_time - BEFORE_EDGE_S,
            "end": end, "end2": end2, "stop": end2 + 1e-12, "step": min(ramp / 10, MAX_STEP_S)}


def deck_point(library, cell, point, stretch):
    times = timing(library, cell, point, stretch)
    vdd = library.vdd
    moved = levels(cell, point, vdd)
    if point.hidden:
        probe, cross = f"in_{point.pin}", point.edge
        level = library.thresholds[point.edge]["input"] * vdd
    else:
        probe, cross = "y", point.out_edge
        level = library.thresholds[point.out_edge]["output"] * vdd
    return {"label": point.label(stretch), "after": [(pin, second) for pin, _, second in moved], "levels": moved,
            "probe": probe, "cross": cross, "level": f"{level:.6g}",
            **{key: f"{value:.6e}" for key, value in times.items()}}


def session(context, options, library, cell, ports, points, stretch):
    nodes = {pin: f"in_{pin}" for pin in cell.inputs}
    nodes.update({"Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"})
    rows = [deck_point(library, cell, point, stretch) for point in points]
    deck = engine.render("energy_check.sp", cell=cell.name, header=context.header, netlist=context.netlist,
                         options=options, vdd=f"{library.vdd:g}", lead=f"{LEAD_S:.6e}", inputs=cell.inputs,
                         instance=instance(cell.name, ports, nodes), points=rows)
    return Run(f"energy {cell.name}" + (f" window x{stretch}" if stretch > 1 else ""), deck, point_expected=MEASURES,
               points=len(rows), transients=len(rows), point_names=tuple(row["label"] for row in rows),
               kind="bench")


def record_of(result, index, name):
    point = result.get("points", {}).get(str(index))
    if point is None:
        raise BenchError(f"{name} printed nothing")
    found = {}
    for key in MEASURES:
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name}: no finite measurement {key} ({value!r})")
        found[key] = float(value)
    return found


def settled(record, vdd):
    """The output at its rails at both ends of the window and the supply current back at its static level."""
    excursion = max(record["ihigh"] - record["iafter"], record["iafter"] - record["ilow"])
    return (abs(record["vbefore"] - record["rail_before"]) <= RAIL_FRACTION * vdd
            and abs(record["vend"] - record["rail_after"]) <= RAIL_FRACTION * vdd
            and abs(record["iend"] - record["iafter"]) <= CURRENT_FRACTION * excursion
            and record["tstart"] < record["tcross"] < record["tend"])


def rails(cell, point, vdd):
    first, second = (0, 1) if point.edge == "rise" else (1, 0)
    side = dict(point.side)
    return (vdd * cell.logic({**side, point.pin: first}), vdd * cell.logic({**side, point.pin: second}))


def measure(pool, context, options, library, cell, ports, points, log=print):
    """Records of every point, each window doubled until it settles."""
    records = {}
    missing = list(dict.fromkeys(points))
    stretch = 1
    for _ in range(MAX_DOUBLINGS + 1):
        if not missing:
            break
        run = session(context, options, library, cell, ports, missing, stretch)
        result = simulate(pool, [run], run.name)[0]
        unsettled = []
        for index, point in enumerate(missing):
            record = record_of(result, index, f"{run.name} {run.point_name(index)}")
            record["rail_before"], record["rail_after"] = rails(cell, point, library.vdd)
            record["stretch"] = stretch
            if settled(record, library.vdd):
                records[point] = record
                log(describe_record(cell.name, point, record, library.vdd))
            else:
                unsettled.append(point)
        if unsettled:
            log(f"{cell.name}: {len(unsettled)} of {len(missing)} windows have not settled at x{stretch}, doubling")
        missing = unsettled
        stretch *= 2
    if missing:
        raise BenchError(f"{cell.name} {missing[0].label()}: the window never settled after {MAX_DOUBLINGS} doublings")
    return records


# Energy

def internal_energy(record, vdd):
    """Internal energy in joules over the settled window."""
    return window_energy(record, vdd, record["qsupply"], record["qload"], record["tend"])


def doubled_energy(record, vdd):
    """Internal energy in joules over twice the settled window, read from the same transient."""
    return window_energy(record, vdd, record["qsupply2"], record["qload2"], record["tend2"])


def window_energy(record, vdd, qsupply, qload, tend):
    """Internal energy in joules from the charges of a window ending at tend and the static currents.

    ngspice gives a source's current flowing into its positive node, so the supply delivers
    charge and static current with a negative sign.
    """
    supply = -vdd * qsupply
    load = vdd * max(qload, 0.0)
    before, after = -record["ibefore"], -record["iafter"]
    leakage = vdd * (before * (record["tcross"] - record["tstart"]) + after * (tend - record["tcross"]))
    return supply - load - leakage


def slow_tails(records, vdd):
    """(point, settled energy, doubled energy) of every record whose energy moves by SLOW_TAIL_J or more."""
    found = []
    for point, record in records.items():
        energy, doubled = internal_energy(record, vdd), doubled_energy(record, vdd)
        if abs(doubled - energy) >= SLOW_TAIL_J:
            found.append((point, energy, doubled))
    return found


def describe_record(name, point, record, vdd):
    return (f"{name} {point.label(record['stretch'])}: Q(VPWR) {-record['qsupply']:.6e} C, Q(load) "
            f"{record['qload']:.6e} C, I_before {-record['ibefore']:.6e} A, I_after {-record['iafter']:.6e} A, "
            f"t0 {record['tstart']:.6e} s, t50 {record['tcross']:.6e} s, t_end {record['tend']:.6e} s, "
            f"energy {internal_energy(record, vdd) * 1e15:.5f} fJ")


# Bench

def compare(library, cell, tables, records, least_load):
    found = []
    for table in tables:
        for slew, load in table_points(table):
            point = point_of(cell, table, slew, load, least_load)
            if point not in records:
                raise BenchError(f"{table.describe()}: no simulation at {point.label()}")
            value = listed(table, slew, load) * library.energy
            found.append(Comparison(table, slew, load, value, internal_energy(records[point], library.vdd)))
    return found


def report(comparisons, figure, log=print):
    tables = {}
    for comparison in comparisons:
        tables.setdefault(comparison.table, []).append(comparison)
    for table, members in tables.items():
        log(f"  {worst(members).describe()}")
    chosen = worst(comparisons)
    log(f"worst {figure.removeprefix('worst_').removesuffix('_ratio')}: {chosen.describe()}")
    print(f"{figure} = {chosen.ratio:.6f}", flush=True)
    return chosen


def bench(name, library_path=None):
    context = signoff_environment()
    setup = config.load("sky130", context.corner)
    cell = cells.topology(name)
    path = library_path or engine.ROOT / "build" / "lib" / context.corner / f"elkin_{context.corner}.lib"
    library = read_library(path, context.vdd)
    energy, hidden = cell_tables(library, name)
    ports, _ = subcircuit(context.netlist, name)
    least_load = min(table.loads[0] for table in energy)
    has_hidden = bool(vectors(cell, arcs=False))
    print(f"energy: {name} from {path}, {len(energy)} arc tables and {len(hidden)} hidden tables, hidden power at "
          f"{least_load:g} pF", flush=True)

    # Pick the points
    points = []
    for table in energy + hidden:
        points += [point_of(cell, table, slew, load, least_load) for slew, load in table_points(table)]
    points = list(dict.fromkeys(points))
    print(f"energy: {name} needs {len(points)} transients", flush=True)

    # Simulate and compare
    pool = Engine(jobs=1, build=context.folder / "elkin", progress=False)
    records = measure(pool, context, setup.options, library, cell, ports, points,
                      log=lambda line: print(line, flush=True))
    print(f"energy: {pool.summary()}", flush=True)
    print(f"{name} arc energy, worst point of each table:", flush=True)
    report(compare(library, cell, energy, records, least_load), "worst_energy_ratio")
    if has_hidden:
        print(f"{name} hidden power, worst point of each table:", flush=True)
        report(compare(library, cell, hidden, records, least_load), "worst_hidden_ratio")

    # List the slow tails as log lines, because signoff takes every name = value line for a figure
    tails = slow_tails(records, library.vdd)
    for point, energy, doubled in tails:
        print(f"{name} slow tail: {point.label(records[point]['stretch'])}: {energy * 1e15:.3f} fJ at the settled "
              f"window, {doubled * 1e15:.3f} fJ at twice it ({(doubled - energy) * 1e15:+.3f} fJ)", flush=True)
    limit = f"{SLOW_TAIL_J * 1e15:g} fJ"
    if tails:
        print(f"{name}: {len(tails)} of {len(records)} transients have a slow tail, an energy that moves by {limit} "
              f"or more over twice the settled window", flush=True)
    else:
        print(f"{name}: none of {len(records)} transients has a slow tail, every energy moves by less than {limit} "
              f"over twice the settled window", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the written Liberty's energy tables with ngspice off the grid.")
    parser.add_argument("cell", choices=sorted(cells.TOPOLOGIES))
    parser.add_argument("--liberty", type=Path, help="written library (default build/lib/CORNER/elkin_CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        bench(args.cell, args.liberty)
    except (BenchError, ConfigError, SimulationError, OSError) as error:
        print(f"energy: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
