# Stage predictions and their closed forms

import json

from . import cells, effort, engine, liberty, stage
from .fit import load_params
from .stack import StackError, stack_current
from .tables import TableError

CASES = {"inv_x1": ("A", ()), "nand3_x1": ("A", ("B", "C"))}
FAST_SLEW_S = 10e-12
SLOW_SLEW_S = 300e-12
LOAD_FANOUT = 1
EDGES = ("fall", "rise")


class PredictionError(ValueError):
    """A stage that cannot be predicted or reported."""


def netlist_stage(setup, tables, params, name, vdd):
    """The stage of a committed netlist, with its side pins at VPWR."""
    pin, sides = CASES[name]
    path = cells.CELLS / f"{name}.spice"
    if not path.is_file():
        raise PredictionError(f"{path} is missing; run elkin cells first")
    found = cells.read_netlist(path.read_text())
    return stage.build_stage(name, found, pin, {side: vdd for side in sides}, tables, params, setup.settings, vdd)


def on_resistance(law, setup, params, name, pin, edge, vdd):
    """R_eff = 0.75 VDD / I_on of the weakest conducting path through pin, every gate at VDD."""
    mu = float(params["mu"]["value"])
    devices, _ = cells.devices(cells.topology(name), mu, setup.settings)
    kind = effort.NETWORK[edge]
    length = setup.settings["cells"]["length_um"]
    currents = []
    for path in effort.paths_through(devices, kind, pin):
        model = law.models[kind]
        try:
            solution = stack_current(law.tables[kind], params, model, [(device.width, length) for device in path],
                                     [vdd] * len(path), vdd, vdd)
        except (StackError, TableError) as error:
            raise PredictionError(f"{name} {pin} {edge}: {error}") from None
        currents.append(solution.current)
    if not currents or min(currents) <= 0:
        raise PredictionError(f"{name} {pin} {edge}: no conducting path carries current")
    return 0.75 * vdd / min(currents)


def closed_forms(case, edge, load, resistance, row, tau):
    """The three estimates of one solved edge, each with its factor against the solve."""
    delay = case.delay
    estimates = {"rc": resistance * load, "ieff": load * row["vdd"] / (2 * row["i_eff"]),
                 "effort": (row["g"] * LOAD_FANOUT + row["p"]) * tau}
    return {key: {"ps": value * 1e12, "factor": value / delay} for key, value in estimates.items()}


def predict_cell(setup, tables, params, law, rows, inverter, name, vdd, thresholds, log):
    cell_stage = netlist_stage(setup, tables, params, name, vdd)
    pin = CASES[name][0]
    log(f"{name}: solving input {pin} at 10 ps, the FO1 slew and 300 ps")
    solved, seconds = {}, []
    solved["10 ps"], per_stage = stage.solve_edges(cell_stage, FAST_SLEW_S, vdd, thresholds, log=log)
    seconds.append(per_stage)
    fo1, solved["FO1"] = stage.fo1_slew(cell_stage, vdd, solved["10 ps"], thresholds, log)
    solved["300 ps"], per_stage = stage.solve_edges(cell_stage, SLOW_SLEW_S, vdd, thresholds, log=log)
    seconds.append(per_stage)
    slews = {"10 ps": FAST_SLEW_S, "FO1": fo1, "300 ps": SLOW_SLEW_S}

    # Estimates beside each solved edge
    resistances = {edge: on_resistance(law, setup, params, name, pin, edge, vdd) for edge in EDGES}
    found = {(row["pin"], row["edge"]): row for row in rows}
    cases = []
    for label, slew in slews.items():
        for edge in EDGES:
            case = solved[label][edge]
            first, last = case.result.output_charge
            load = abs(last - first) / vdd
            row = dict(found[(pin, edge)], vdd=vdd)
            tau = inverter["c_in"] * vdd / (2 * inverter["current"][edge])
            cases.append({"slew_label": label, "slew_s": slew, "edge": edge, "delay_s": case.delay,
                          "output_slew_s": case.slew, "load_f": load, "supply_charge_c": case.supply_charge,
                          "short_circuit_charge_c": case.short_circuit_charge, "passes": case.passes,
                          "steps": case.steps, "r_eff_ohm": resistances[edge], "i_eff_a": row["i_eff"],
                          "g": row["g"], "p": row["p"], "tau_s": tau,
                          "closed_forms": closed_forms(case, edge, load, resistances[edge], row, tau)})
    energy = {label: vdd * (solved[label]["fall"].supply_charge + solved[label]["rise"].supply_charge)
              for label in slews}
    return {"pin": pin, "sides": list(CASES[name][1]), "fo1_slew_s": fo1, "seconds_per_stage": max(seconds),
            "energy_per_cycle_j": energy, "cases": cases}


def write_stage(setup, note="", names=None, log=print):
    """Solve the stages of inv_x1 and nand3_x1 and write stage.json and report.md."""
    folder = setup.build / "stage"
    for name in ("stage.json", "report.md"):
        (folder / name).unlink(missing_ok=True)
    names = names or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise PredictionError(f"the stage solve knows {', '.join(CASES)}, not {', '.join(unknown)}")

    params = load_params(setup)
    vdd = setup.corner.vdd
    tables = effort.load_tables(setup)
    thresholds = liberty.threshold_fractions(liberty.read_header(setup.liberty_header))
    mu = float(params["mu"]["value"])
    law = effort.FittedDevices(params, tables, setup.settings, vdd)
    inverter = effort.reference(mu, setup.settings, law)
    record = {"corner": setup.corner.name, "vdd": vdd, "note": note, "mu": mu, "chain": stage.CHAIN_LENGTH,
              "inverter": inverter, "cells": {}}
    for name in names:
        rows = effort.cell_effort(name, mu, setup.settings, law, inverter)
        record["cells"][name] = predict_cell(setup, tables, params, law, rows, inverter, name, vdd, thresholds, log)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.json").write_text(json.dumps(record, indent=1))
    write_report(record, folder / "report.md")
    shown = folder / "report.md"
    log(f"wrote {shown.relative_to(engine.ROOT) if shown.is_relative_to(engine.ROOT) else shown}")
    return record


def write_report(record, path):
    note = record["note"] or "without a note"
    lines = [f"Generated by `elkin stage` for the run {note}, corner {record['corner']} at VDD = {record['vdd']:g} V.",
             "", "# Stage delay and its closed forms", "",
             f"Each stage drives an identical stage, which drives a third (a chain of {record['chain']}), and the "
             f"solve on the device tables gives the first stage's delay. The closed forms beside it are the RC "
             f"estimate R_eff C_L, the effective-current estimate C_L VDD / (2 I_eff) and d = g h + p with h = 1, "
             f"times tau. C_L is the output node's charge swing over VDD in the solve, R_eff is 0.75 VDD / I_on of "
             f"the conducting path, and tau is C_inv VDD / (2 I_eff) of inv_x1 at the same output edge. Each factor "
             f"is the estimate over the solved delay.", ""]
    for name, cell in record["cells"].items():
        lines += [f"## {name}, input {cell['pin']}" + (f" ({', '.join(cell['sides'])} at VPWR)" if cell["sides"] else ""),
                  "", f"FO1 slew {cell['fo1_slew_s'] * 1e12:.1f} ps, solve time {cell['seconds_per_stage']:.2f} s "
                  f"per stage.", "",
                  "| Input slew | Output | Delay (ps) | Slew (ps) | C_L (fF) | R_eff C_L (ps) | factor | "
                  "C_L VDD / 2 I_eff (ps) | factor | (g + p) tau (ps) | factor |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for case in cell["cases"]:
            forms = case["closed_forms"]
            lines.append(f"| {case['slew_label']} ({case['slew_s'] * 1e12:.1f} ps) | {case['edge']} | "
                         f"{case['delay_s'] * 1e12:.2f} | {case['output_slew_s'] * 1e12:.2f} | "
                         f"{case['load_f'] * 1e15:.2f} | {forms['rc']['ps']:.2f} | {forms['rc']['factor']:.3f} | "
                         f"{forms['ieff']['ps']:.2f} | {forms['ieff']['factor']:.3f} | {forms['effort']['ps']:.2f} | "
                         f"{forms['effort']['factor']:.3f} |")
        lines += ["", "| Input slew | Supply charge per cycle (fC) | Energy per cycle (fJ) | "
                  "Short circuit, fall / rise (fC) |", "|---|---|---|---|"]
        for label, energy in cell["energy_per_cycle_j"].items():
            chosen = [case for case in cell["cases"] if case["slew_label"] == label]
            charge = sum(case["supply_charge_c"] for case in chosen)
            short = " / ".join(f"{case['short_circuit_charge_c'] * 1e15:.3f}" for case in chosen)
            lines.append(f"| {label} | {charge * 1e15:.3f} | {energy * 1e15:.3f} | {short} |")
        lines.append("")
    path.write_text("\n".join(lines))
