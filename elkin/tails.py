# Slow supply tails

import argparse
import json
import math
import sys

from . import arcs, cells, energy, engine
from .config import ConfigError
from .engine import SimulationError


class TailError(ValueError):
    """A doubling check or tail report that cannot be made from what was measured."""


# Points

def check_points(slews, loads):
    """The doubling check's five fixed points of an arc: the four corners and the middle of its grid."""
    middle = (slews[len(slews) // 2], loads[len(loads) // 2])
    corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    return list(dict.fromkeys([*corners, middle]))


def hidden_check_points(slews, load):
    """The fixed points of a hidden vector, whose table is over slew alone: both ends and the middle."""
    return list(dict.fromkeys([(slews[0], load), (slews[len(slews) // 2], load), (slews[-1], load)]))


def report_point(slews, loads):
    """Where a tail is read on to the tail's end: the middle slew and the least load."""
    return slews[len(slews) // 2], loads[0]


def settings_of(setup):
    """(doubling limit in joules, the tail's reading) from the [window] table."""
    window = setup.settings["window"]
    values = {}
    for key in ("doubling_limit_fj", "tail_ns"):
        value = window.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"[window] {key} must be a positive number, not {value!r}")
        values[key] = float(value)
    return values["doubling_limit_fj"] * 1e-15, ("tail", 0, values["tail_ns"] * 1e-9)


def mark(bench, arc_list, hidden, slews, loads):
    """Have the check points read at twice their window, and the report point also on to the tail's end.

    The points come from the starting grid, whose corners refinement keeps and whose middle stays a
    grid point, so each is read in the transient that measures it for the tables.
    """
    _, tail = settings_of(bench.setup)
    report = report_point(slews, loads)
    for vector in arc_list:
        bench.read([(vector, *point) for point in check_points(slews, loads)], arcs.DOUBLED)
        bench.read([(vector, *report)], arcs.DOUBLED, tail)
    for vector in hidden:
        bench.read([(vector, *point) for point in hidden_check_points(slews, loads[0])], arcs.DOUBLED)
        bench.read([(vector, *report)], arcs.DOUBLED, tail)


# Energies

def edge_states(vector):
    first, second = (0, 1) if vector.edge == "rise" else (1, 0)
    return vector.state(first), vector.state(second)


def energy_of(vector, record, vdd, static, tag=None):
    """Internal (or hidden) energy of a point at its settled window, or at a later reading."""
    before, after = (static[state] for state in edge_states(vector))
    measure = energy.hidden_energy if isinstance(vector, arcs.Hidden) else energy.internal_energy
    try:
        return measure(energy.reading(record, tag) if tag else record, vdd, before, after)
    except energy.ReadingError as error:
        raise TailError(f"{vector.label}: {error}") from None


def change(vector, record, vdd, static):
    """Energy at twice the settled window less that at the settled window."""
    return energy_of(vector, record, vdd, static, "double") - energy_of(vector, record, vdd, static)


def is_slow(changes, limit):
    """True where any point's change reaches the limit in either sense."""
    changes = list(changes)
    if not changes:
        raise TailError("no doubled reading to judge")
    if not all(math.isfinite(value) for value in changes):
        raise TailError(f"a change is not finite: {changes}")
    return max(abs(value) for value in changes) >= limit


def worst_check(checks):
    """The check point whose change is largest in either sense."""
    if not checks:
        raise TailError("no check point to pick from")
    return max(checks, key=lambda check: abs(check["change_j"]))


def per_decade(settled, tail, window_s, tail_s):
    """The tail's growth per decade of time after the edge, from the window's end to the tail's end."""
    if not 0 < window_s < tail_s:
        raise TailError(f"a window of {window_s * 1e9:.4g} ns does not end before the tail's "
                        f"{tail_s * 1e9:.4g} ns")
    return (tail - settled) / math.log10(tail_s / window_s)


def since_edge(record, tag=None):
    """Time of a reading after the measured edge's start, which is 10 ps after the window's start."""
    end = record[f"tend_{tag}"] if tag else record["tend"]
    return end - (record["tstart"] + arcs.BEFORE_EDGE_NS * 1e-9)


# Survey of a characterised cell

def survey(bench, arc_list, hidden, slews, loads):
    """The doubling check of every vector at its fixed points, and the report point's three energies."""
    limit, _ = settings_of(bench.setup)
    static = bench.leakage()
    report = report_point(slews, loads)
    rows = []
    for vector in [*arc_list, *hidden]:
        points = (hidden_check_points(slews, loads[0]) if isinstance(vector, arcs.Hidden)
                  else [*check_points(slews, loads), report])
        checks = []
        for slew, load in points:
            record = bench.results.get((vector, slew, load))
            if record is None:
                raise TailError(f"{vector.label}: no settled window at slew {slew} ns, load {load} pF")
            settled = energy_of(vector, record, bench.vdd, static)
            doubled = energy_of(vector, record, bench.vdd, static, "double")
            checks.append({"slew_ns": slew, "load_pf": load, "settled_j": settled, "doubled_j": doubled,
                           "change_j": doubled - settled})
        record = bench.results[(vector, *report)]
        settled = energy_of(vector, record, bench.vdd, static)
        tail = energy_of(vector, record, bench.vdd, static, "tail")
        window_s, tail_s = since_edge(record), since_edge(record, "tail")
        rows.append({
            "vector": vector.label, "kind": "hidden" if isinstance(vector, arcs.Hidden) else "arc",
            "pin": vector.pin, "edge": vector.edge, "side": dict(vector.side), "out_edge": vector.out_edge,
            "checks": checks, "worst": worst_check(checks),
            "slow": is_slow([check["change_j"] for check in checks], limit),
            "report": {"slew_ns": report[0], "load_pf": report[1], "window_s": window_s, "tail_s": tail_s,
                       "settled_j": settled, "doubled_j": energy_of(vector, record, bench.vdd, static, "double"),
                       "tail_j": tail, "per_decade_j": per_decade(settled, tail, window_s, tail_s)}})
    return rows


# Report

def describe(cell, row):
    """A vector as the guide names it: cell, pin, edge and side state."""
    edge = "rising" if row["edge"] == "rise" else "falling"
    side = row["side"]
    if not side:
        state = ""
    elif len(side) == 1:
        (pin, level), = side.items()
        state = f", {pin} = {level}"
    else:
        state = f", ({', '.join(side)}) = ({', '.join(str(level) for level in side.values())})"
    kind = " hidden" if row["kind"] == "hidden" else ""
    return f"{cell} {row['pin']} {edge}{state}{kind}"


ROW_KEYS = {"vector", "kind", "pin", "edge", "side", "checks", "worst", "slow", "report"}


def load_surveys(setup, names):
    """Each named cell's doubling check from its characterisation record."""
    found = {}
    for name in names:
        path = setup.build / "char" / f"{name}.json"
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TailError(f"{engine.shown(path)} cannot be read ({error}); run elkin characterise first") from None
        rows = record.get("tails")
        if not isinstance(rows, list) or not all(isinstance(row, dict) and ROW_KEYS <= set(row) for row in rows):
            raise TailError(f"{engine.shown(path)} holds no doubling check of this version; run elkin characterise "
                            f"again")
        found[name] = rows
    return found


def table(surveys, tail_s):
    """RST table of every slow-tail vector: its worst check point, and its energies in fJ at the report point."""
    header = ("Vector", "Worst change", "At", "Settled", "Doubled", f"To {tail_s * 1e9:g} ns", "Tail", "Window",
              "Per decade")
    rows = []
    for name, survey_rows in surveys.items():
        for row in survey_rows:
            if not row["slow"]:
                continue
            report = row["report"]
            worst = row["worst"]
            rows.append((describe(name, row), f"{worst['change_j'] * 1e15:+.3f}",
                         f"{worst['slew_ns']:g} ns, {worst['load_pf'] * 1e3:.3g} fF",
                         f"{report['settled_j'] * 1e15:.3f}", f"{report['doubled_j'] * 1e15:.3f}",
                         f"{report['tail_j'] * 1e15:.3f}", f"{(report['tail_j'] - report['settled_j']) * 1e15:+.3f}",
                         f"{report['window_s'] * 1e9:.3f} ns",
                         f"{report['per_decade_j'] * 1e15:+.3f}"))
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines), len(rows)


def summary(surveys, limit):
    """Counts and the largest change among the vectors that stay under the limit."""
    checked = sum(len(rows) for rows in surveys.values())
    slow = sum(row["slow"] for rows in surveys.values() for row in rows)
    quiet = [abs(row["worst"]["change_j"]) for rows in surveys.values() for row in rows if not row["slow"]]
    largest = max(quiet) if quiet else 0.0
    return (f"{checked} vectors checked at their fixed points, {slow} with a slow tail (a doubled window moves "
            f"the energy by {limit * 1e15:g} fJ or more); the others move by at most {largest * 1e15:.3f} fJ")


def write_report(setup, names, note, log=print):
    """Write the slow-tail table of the named cells beside their characterisation records."""
    limit, tail = settings_of(setup)
    surveys = load_surveys(setup, names)
    text, count = table(surveys, tail[2])
    line = summary(surveys, limit)
    target = setup.build / "char" / "tails.rst"
    target.write_text(f".. Written from the characterisation records beside it ({note}). "
                      f"Energies are read at the middle starting slew and the least load.\n\n{text}\n\n{line}\n")
    for name, rows in surveys.items():
        for row in rows:
            if row["slow"]:
                report = row["report"]
                log(f"{describe(name, row)}: slow tail, {report['settled_j'] * 1e15:.3f} fJ at the settled window, "
                    f"{report['doubled_j'] * 1e15:.3f} fJ at twice it, {report['tail_j'] * 1e15:.3f} fJ to "
                    f"{report['tail_s'] * 1e9:.0f} ns")
    log(f"{line}; wrote {engine.shown(target)}")
    return target


# Cause of a slow tail

WELLS = {"VPB": "vpwr", "VPWR": "vpwr", "VNB": "vgnd", "VGND": "vgnd"}
JUNCTION_STEP_V = 0.005


def node_devices(name, node):
    """Devices of a cell with a drain or source on an internal node, as the junction deck places them."""
    path = cells.CELLS / f"{name}.spice"
    if not path.is_file():
        raise TailError(f"{engine.shown(path)} is missing; run elkin cells first")
    found = []
    for device, drain, gate, source, bulk, model, values in cells.read_netlist(path.read_text()):
        terminals = [terminal for terminal, net in (("bd", drain), ("bs", source)) if net == node]
        if not terminals:
            continue
        if bulk not in WELLS:
            raise TailError(f"{name} {device}: bulk {bulk} is on no rail")
        geometry = " ".join(f"{key}={values[key]:g}" for key in ("w", "l", "ad", "as", "pd", "ps") if key in values)
        found.append({"index": len(found), "name": device, "model": model, "bulk": WELLS[bulk],
                      "geometry": geometry, "terminals": terminals})
    if not found:
        raise TailError(f"{name} has no device on a node {node}")
    if not any(device["bulk"] == "vpwr" for device in found):
        raise TailError(f"{name} node {node} has no junction to the n-well")
    return found


def well_charge(setup, pool, name, node, pairs):
    """Charge the n-well junctions of a node draw from VPWR as the node falls from high to low, per (low, high) pair."""
    for low, high in pairs:
        if not 0 <= low < high <= setup.corner.vdd:
            raise TailError(f"node voltages {low:g} to {high:g} V do not lie in order between the rails")
    deck = engine.render("junction.sp", cell=name, node=node, pairs=[(f"{low:.6g}", f"{high:.6g}") for low, high in pairs],
                         devices=node_devices(name, node), models=setup.models, section=setup.corner.section,
                         options=setup.options, temp=setup.corner.temp, vdd=f"{setup.corner.vdd:g}",
                         step=f"{JUNCTION_STEP_V:g}", top=f"{setup.corner.vdd - JUNCTION_STEP_V:g}")
    expected = tuple(f"qwell{index}" for index in range(len(pairs))) + ("cwellrail",)
    run = engine.Run(f"{name} {node} junction", deck, expected=expected, kind="bench")
    values = pool.run_all([run], label=run.name)[0]["values"]
    return [values[f"qwell{index}"] for index in range(len(pairs))], values["cwellrail"]


def decade_reads(window_s, tail_s):
    """Readings at 1 and 3 times each decade below the tail's end that lie past twice the window."""
    reads = []
    decade = 1e-9
    while decade < tail_s:
        for factor in (1, 3):
            at = factor * decade
            if 2.2 * window_s < at < 0.9 * tail_s:
                reads.append((f"ns{at * 1e9:g}".replace(".", "p"), 0, at))
        decade *= 10
    return reads


def cause(setup, pool, name, pin, edge, side, node, log=print):
    """The node's voltage and the supply current through a slow arc's tail, with the junction charge of the node.

    The arc is read at the report point, and the junction charge is the n-well's between the node's
    voltages at the settled window's end and at the tail's end.
    """
    cell = cells.topology(name)
    vector = arcs.arc_at(cell, pin, edge, side)
    bench = arcs.Bench(setup, pool, cell)
    slew, load = report_point(*arcs.initial_grid(setup, name))
    _, tail = settings_of(setup)
    times = bench.timing(slew, load, 1, edge)
    window = float(times["end"]) - float(times["edge"])
    key = (vector, slew, load)
    bench.read([key], arcs.DOUBLED, *decade_reads(window, tail[2]), tail)
    bench.nodes[key] = (node,)
    log(f"{vector.label}: reading node {node} and the supply at slew {slew} ns, load {load} pF")
    bench.ensure([key])
    record = bench.results[key]
    static = bench.leakage()

    # Readings from the settled window's end on
    readings = []
    for tag in (None, *(read["tag"] for read in bench.point(vector, slew, load, record["stretch"])["reads"])):
        suffix = f"_{tag}" if tag else ""
        readings.append({"tag": tag or "settled", "since_edge_s": since_edge(record, tag),
                         "node_v": record[f"v_{node}{suffix}"],
                         "supply_a": -(record[f"ivpwr{suffix}"] if tag else record["iendraw"]),
                         "energy_j": energy_of(vector, record, bench.vdd, static, tag)})
    first, last = readings[0], readings[-1]
    drawn = -(record["qvpwr_tail"] - record["qvpwr"])
    (junction,), rail = well_charge(setup, pool, name, node, [(last["node_v"], first["node_v"])])
    found = {"vector": vector.label, "slew_ns": slew, "load_pf": load, "node": node, "readings": readings,
             "tail_j": last["energy_j"] - first["energy_j"], "supply_charge_c": drawn, "junction_charge_c": junction,
             "junction_rail_f": rail, "ratio": drawn / junction}
    for reading in readings:
        log(f"  {reading['tag']:>8} {reading['since_edge_s'] * 1e9:8.3f} ns after the edge: {node} "
            f"{reading['node_v']:.4f} V, supply current {reading['supply_a'] * 1e9:9.4f} nA, energy "
            f"{reading['energy_j'] * 1e15:.3f} fJ")
    log(f"  tail {found['tail_j'] * 1e15:.3f} fJ; VPWR delivers {drawn * 1e15:.4f} fC, and the n-well junctions of "
        f"{node} draw {junction * 1e15:.4f} fC as it falls from {first['node_v']:.4f} to {last['node_v']:.4f} V "
        f"({found['ratio']:.3f} of it; {rail * 1e15:.3f} fF with the node at VDD)")
    return found


def main(argv=None):
    from .config import load
    from .engine import Engine
    from .cli import BUILT, run_note
    parser = argparse.ArgumentParser(prog="python -m elkin.tails",
                                     description="Write the slow-tail report, or read the cause of one slow arc.")
    parser.add_argument("what", choices=("report", "cause"))
    parser.add_argument("--cells", nargs="+", default=list(BUILT))
    parser.add_argument("--cell", default="nor2_x2")
    parser.add_argument("--pin", default="B")
    parser.add_argument("--edge", default="rise", choices=("rise", "fall"))
    parser.add_argument("--side", action="append", default=[], metavar="PIN=LEVEL", help="default A=0")
    parser.add_argument("--node", default="p1")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        setup = load()
        if arguments.what == "report":
            write_report(setup, arguments.cells, run_note(setup))
            return 0
        side = {}
        for item in arguments.side or ["A=0"]:
            pin, _, level = item.partition("=")
            if level not in ("0", "1"):
                raise ConfigError(f"--side {item}: give PIN=0 or PIN=1")
            side[pin] = int(level)
        pool = Engine(jobs=arguments.jobs, progress=False)
        cause(setup, pool, arguments.cell, arguments.pin, arguments.edge, side.items(), arguments.node)
    except (TailError, ConfigError, SimulationError) as error:
        print(f"elkin tails: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
