# Netlists, Liberty and Verilog views

import json
import re
from pathlib import Path

import numpy as np

from . import cells, energy, liberty, verilog
from .arcs import Arc, Hidden, sense, timing_figures
from .config import ConfigError
from .engine import ROOT

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


def unit(text, base):
    """SI factor of a Liberty unit such as 1ns or 1nW."""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnumkM]?){base}\s*", str(text))
    if not match:
        raise ConfigError(f"cannot read the unit {text!r} (expected a multiple of {base})")
    return float(match[1]) * SCALE[match[2]]


def units(header):
    value, name = header["capacitive_load_unit"]
    farad = float(value) * SCALE[name.lower()[0]]
    volt = unit(header["voltage_unit"], "V")
    return {"time": unit(header["time_unit"], "s"), "capacitance": farad, "voltage": volt,
            "energy": farad * volt * volt, "leakage": unit(header["leakage_power_unit"], "W")}


def device_fit(setup, pool):
    """The fitted device parameters, running the device sweeps and the fit when they are missing."""
    from . import fit
    if not (setup.build / "fit" / "params.json").is_file():
        from .devices import Sweep
        Sweep(setup).run(pool)
        return fit.fit_devices(setup)
    return fit.load_params(setup)


def generator_line(setup, params):
    return (f"elkin cells from the {setup.corner.name} device fit, mu = {params['mu']['value']:.2f}, "
            f"W_u = {setup.settings['cells']['unit_width_um']:g} um")


def write_netlists(setup, pool, names):
    params = device_fit(setup, pool)
    for name in names:
        cell = cells.topology(name)
        text = cells.netlist(cell, params["mu"]["value"], setup.settings, generator_line(setup, params))
        path = cells.CELLS / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")


def worst_state(delays, slews):
    """Per grid point, the delay of the slowest side state and that state's slew."""
    delays = np.asarray(delays, float)
    slews = np.asarray(slews, float)
    if delays.ndim != 3 or delays.shape != slews.shape or delays.shape[0] == 0:
        raise ValueError("worst_state needs equal stacks of delay and slew tables, one per side state")
    choice = np.argmax(delays, axis=0)
    rows, columns = np.indices(choice.shape)
    return delays[choice, rows, columns], slews[choice, rows, columns]


def sdf_condition(side):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side)


def state_groups(cell, group, by_state, bound):
    """The pin's timing group of its slowest side state, or one group per side state where one table cannot serve.

    A state whose delay lies further below the slowest state's than the arc bound, max(bound_pct, bound_ps),
    at any grid point gets its own group with its when, because a design that ties the side inputs to that
    state would otherwise be timed at the slowest one.
    """
    if len(by_state) < 2:
        return [group]
    fraction, floor = bound["bound_pct"] / 100.0, bound["bound_ps"] * 1e-3
    apart = False
    for edges in by_state.values():
        for edge, (delay, _, _) in edges.items():
            own = np.asarray(delay, float)
            slowest = np.asarray(group[f"cell_{edge}"], float)
            apart = apart or bool(np.any(slowest - own > np.maximum(fraction * own, floor)))
    if not apart:
        return [group]
    groups = []
    for side, edges in sorted(by_state.items()):
        if set(edges) != {"rise", "fall"}:
            raise ConfigError(f"{cell.name}: pin {group['related_pin']} at {dict(side)} has arcs to "
                              f"{' and '.join(sorted(edges))} only")
        positive = edges["rise"][2] == "rise"
        state = {key: value for key, value in group.items() if not key.startswith(("cell_", "rise_", "fall_"))}
        state.update({"timing_sense": "positive_unate" if positive else "negative_unate",
                      "when": cells.when(dict(side)), "sdf_cond": sdf_condition(side)})
        for edge in ("rise", "fall"):
            delay, slew, _ = edges[edge]
            state[f"cell_{edge}"] = np.asarray(delay, float).tolist()
            state[f"{edge}_transition"] = np.asarray(slew, float).tolist()
        groups.append(state)
    return groups


def cell_view(setup, record, header):
    """One characterised cell as the Liberty and Verilog writers take it."""
    factor = units(header)
    vdd = record["vdd"]
    cell = cells.topology(record["cell"])
    static = {tuple(sorted(item["state"].items())): item["ivpwr"] for item in record["static"]}
    slews, loads = record["slews_ns"], record["loads_pf"]
    middle = (len(slews) // 2, len(loads) // 2)
    from .fit import load_params
    mu = load_params(setup)["mu"]["value"]

    timing, power, capacitance = [], [], {}
    for pin in cell.inputs:
        by_edge = {"rise": ([], []), "fall": ([], [])}
        by_state = {}
        for entry in record["arcs"]:
            if entry["pin"] != pin:
                continue
            arc = Arc(cell.name, pin, entry["edge"], tuple(sorted(entry["side"].items())), entry["out_edge"])
            points = entry["points"]
            figures = [[timing_figures(point, header["slew_derate_from_library"]) for point in row] for row in points]
            delay = [[figure["delay"] / factor["time"] for figure in row] for row in figures]
            slew = [[figure["slew"] / factor["time"] for figure in row] for row in figures]
            by_edge[arc.out_edge][0].append(delay)
            by_edge[arc.out_edge][1].append(slew)
            by_state.setdefault(arc.side, {})[arc.out_edge] = (delay, slew, arc.edge)
            before = static[arc.state(0 if arc.edge == "rise" else 1)]
            after = static[arc.state(1 if arc.edge == "rise" else 0)]
            table = [[energy.internal_energy(point, vdd, before, after) / factor["energy"] for point in row]
                     for row in points]
            key = (pin, arc.when)
            entry_power = next((item for item in power if (item["related_pin"], item["when"]) == key), None)
            if entry_power is None:
                entry_power = {"related_pin": pin, "when": arc.when, "index_1": slews, "index_2": loads}
                power.append(entry_power)
            entry_power[f"{arc.out_edge}_power"] = table
            charge = energy.pin_capacitance(points[middle[0]][middle[1]], vdd) / factor["capacitance"]
            capacitance.setdefault(f"{arc.edge}_capacitance", {}).setdefault(pin, []).append(charge)
        group = {"related_pin": pin, "timing_sense": sense(cell, pin), "index_1": slews, "index_2": loads}
        for edge in ("rise", "fall"):
            if not by_edge[edge][0]:
                raise ConfigError(f"{cell.name}: pin {pin} has no arc with a {edge} output")
            delay, slew = worst_state(*by_edge[edge])
            group[f"cell_{edge}"] = delay.tolist()
            group[f"{edge}_transition"] = slew.tolist()
        timing += state_groups(cell, group, by_state, setup.settings["refine"])

    inputs = {pin: {name: float(np.mean(capacitance[name][pin])) for name in ("rise_capacitance", "fall_capacitance")}
              for pin in cell.inputs}

    hidden = hidden_power(cell, record, static, vdd, factor)
    leakage = []
    for state, current in sorted(static.items()):
        if current < 0:
            raise ConfigError(f"{cell.name}: static supply current {current:g} A in state {cells.when(dict(state))} "
                              f"is negative")
        leakage.append({"when": cells.when(dict(state), list(cell.inputs)), "value": current * vdd / factor["leakage"]})
    return {"name": cell.name, "area": round(cells.area(cell, mu, setup.settings), 4), "function": cell.function,
            "verilog_function": cell.verilog_function, "inputs": inputs, "output": "Y",
            "max_capacitance": loads[-1], "max_transition": slews[-1], "timing": timing, "internal_power": power,
            "hidden_power": hidden, "leakage": leakage}


def hidden_power(cell, record, static, vdd, factor):
    """Hidden-power tables of a characterised cell, one per input pin and side state, on the slew axis alone."""
    hidden = []
    for entry in record.get("hidden", []):
        vector = Hidden(cell.name, entry["pin"], entry["edge"], tuple(sorted(entry["side"].items())), entry["level"])
        before = static[vector.state(0 if vector.edge == "rise" else 1)]
        after = static[vector.state(1 if vector.edge == "rise" else 0)]
        key = (vector.pin, vector.when)
        found = next((item for item in hidden if (item["related_pin"], item["when"]) == key), None)
        if found is None:
            found = {"related_pin": vector.pin, "when": vector.when, "index_1": record["hidden_slews_ns"]}
            hidden.append(found)
        found[f"{vector.edge}_power"] = [energy.hidden_energy(point, vdd, before, after) / factor["energy"]
                                         for point in entry["points"]]
    return hidden


def library_path(setup):
    return Path(setup.root) / "lib" / setup.corner.name / f"elkin_{setup.corner.name}.lib"


def write_views(setup, pool, names, note):
    header = liberty.read_header(setup.liberty_header)
    views = []
    for name in names:
        path = setup.build / "char" / f"{name}.json"
        if not path.is_file():
            raise ConfigError(f"{path.relative_to(ROOT)} is missing; run elkin characterise first")
        views.append(cell_view(setup, json.loads(path.read_text()), header))
    corner = {"name": setup.corner.name, "process": setup.corner.section, "vdd": setup.corner.vdd,
              "temp": setup.corner.temp, "gmin": setup.gmin}
    target = library_path(setup)
    target.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(target, header, corner, views, note)
    print(f"wrote {target.relative_to(ROOT)}")
    params = device_fit(setup, pool)
    for view in views:
        path = cells.CELLS / f"{view['name']}.v"
        verilog.write_verilog(path, view, generator_line(setup, params).replace("elkin cells", "elkin lib"))
        print(f"wrote {path.relative_to(ROOT)}")
    return target
