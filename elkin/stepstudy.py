# Time-step study of the arc transients

import argparse
import copy
import dataclasses
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from . import arcs, cells, counts, energy, tables
from .config import ConfigError, load
from .engine import Engine, SimulationError

# Each figure's bound, and the share of it that a setting may move any figure from the reference
BOUND_PCT = 5.0
TIME_FLOOR_S = 2e-12
ENERGY_FLOOR_J = 0.5e-15
STATIC_PCT = 1.0
SHARE_OF_BOUND = 0.1
FIGURES = ("delay", "slew", "energy", "hidden", "capacitance", "static")

# The reference takes every step at 0.25 ps or less
REFERENCE = arcs.Step(trtol=7.0, max_step_s=0.25e-12)

# Settings tried on full points (energy window) and on points read for delay and slew only
CANDIDATES = {
    "full": [
        arcs.Step(7.0, 3e-12, None, 0.1),
        arcs.Step(1.0, 10e-12, None, 0.1),
        arcs.Step(0.1, 10e-12, None, 0.1),
        arcs.Step(0.05, None, None, 0.1),
        arcs.Step(0.02, None, None, 0.1),
        arcs.Step(0.02, 30e-12, None, 0.1),
        arcs.Step(0.01, None, None, 0.1),
        arcs.Step(0.02, None, None, None),
        arcs.Step(0.01, None, None, None),
        arcs.Step(0.03, None, None, None),
        arcs.Step(0.04, None, None, None),
        arcs.Step(0.05, None, None, None),
        arcs.Step(1.0, None, None, None),
    ],
    "timing": [
        arcs.Step(7.0, 3e-12, 0.05, 0.1),
        arcs.Step(1.0, 10e-12, 0.05, 0.1),
        arcs.Step(0.05, None, None, 0.1),
        arcs.Step(0.02, None, None, 0.1),
        arcs.Step(0.02, 3e-12, 0.05, 0.1),
        arcs.Step(0.01, None, None, 0.1),
        arcs.Step(0.02, None, None, None),
        arcs.Step(0.01, None, None, None),
        arcs.Step(0.03, None, None, None),
        arcs.Step(0.04, None, None, None),
        arcs.Step(0.05, None, None, None),
    ],
}


@dataclasses.dataclass(frozen=True)
class Sample:
    """One point of the study: a cell's arc or hidden vector at a slew and load, full or timing only."""

    cell: str
    vector: object
    slew: float
    load: float
    timing_only: bool = False

    @property
    def label(self):
        return f"{self.vector.label} at {self.slew:g} ns, {self.load * 1e3:g} fF" + (" timing" if self.timing_only else "")


def sample(setup, names):
    """The fixed sample: per cell, one arc per output edge at the grid's four corners and middle, every
    pin's arcs at the middle, the same points read for delay and slew only, the first rising and falling
    hidden vectors at the fastest and slowest slew, and mux2_x1's output-inverter edge behind a 180 ps ramp."""
    found = []
    for name in names:
        cell = cells.topology(name)
        slews, loads = arcs.initial_grid(setup, name)
        corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
        middle = (slews[len(slews) // 2], loads[len(loads) // 2])
        every = arcs.arcs_of(cell)
        chosen = []
        for edge in ("rise", "fall"):
            first = next(arc for arc in every if arc.out_edge == edge)
            chosen += [(first, slew, load) for slew, load in corners]
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                arc = next(arc for arc in every if arc.pin == pin and arc.edge == edge)
                chosen.append((arc, *middle))
        if name == "mux2_x1":
            chosen += [(arc, 0.18, loads[0]) for arc in every if arc.pin == "A0"]
        chosen = list(dict.fromkeys(chosen))
        found += [Sample(name, arc, slew, load) for arc, slew, load in chosen]
        found += [Sample(name, arc, slew, load, True) for arc, slew, load in chosen]
        hidden = arcs.hidden_of(cell)
        for edge in ("rise", "fall"):
            vector = next((vector for vector in hidden if vector.edge == edge), None)
            if vector is not None:
                found += [Sample(name, vector, slew, loads[0]) for slew in (slews[0], slews[-1])]
    return found


class Tally:
    """A pool that books the counts of every result it hands back, cached or simulated, by kind."""

    def __init__(self, pool):
        self.pool = pool
        self.jobs = pool.jobs
        self.counts = {}
        self.guard = threading.Lock()

    def run_all(self, runs, **options):
        results = self.pool.run_all(runs, **options)
        for run, result in zip(runs, results):
            by = counts.by_kind(result["counts"], run.kind, run.point_kinds)
            with self.guard:
                counts.merge(self.counts, by)
        return results


def with_step(setup, full, timing):
    settings = copy.deepcopy(setup.settings)
    settings["step"] = {"full": row(full), "timing": row(timing)}
    return dataclasses.replace(setup, settings=settings)


def row(step):
    found = {"trtol": step.trtol}
    if step.max_step_s:
        found["max_step_ps"] = step.max_step_s * 1e12
    if step.rc_fraction:
        found["rc_fraction"] = step.rc_fraction
    if step.ramp_fraction:
        found["ramp_fraction"] = step.ramp_fraction
    return found


def measure(setup, pool, points, full, timing):
    """Figures and counts of the sample under one pair of settings, each cell in its own bench."""
    tally = Tally(pool)
    stepped = with_step(setup, full, timing)
    figures = {}
    names = list(dict.fromkeys(point.cell for point in points))

    def one(name):
        bench = arcs.Bench(stepped, tally, cells.topology(name))
        mine = [point for point in points if point.cell == name]
        bench.ensure([(point.vector, point.slew, point.load) for point in mine if not point.timing_only],
                     label="step study",
                     timing=[(point.vector, point.slew, point.load) for point in mine if point.timing_only])
        return {point: point_figures(bench, point) for point in mine}

    with ThreadPoolExecutor(max_workers=len(names)) as executor:
        for found in executor.map(one, names):
            figures.update(found)
    return figures, tally.counts


def measure_apart(setup, pool, points, full, timing):
    """Figures of full and timing points, each kind in benches of its own as the study runs them, because a
    bench that holds a full point never simulates the same point again for delay and slew only."""
    found = {}
    for timing_only in (False, True):
        chosen = [point for point in points if point.timing_only == timing_only]
        if chosen:
            steps = (REFERENCE, timing) if timing_only else (full, REFERENCE)
            found.update(measure(setup, pool, chosen, *steps)[0])
    return found


def point_figures(bench, point):
    """Delay and slew of every point, and energy, input capacitance and static current of a full one."""
    key = (point.vector, point.slew, point.load)
    if point.timing_only:
        return arcs.timing_figures(bench.timings[key], bench.derate)
    record = bench.results[key]
    vector = point.vector
    before = bench.leakage()[vector.state(0 if vector.edge == "rise" else 1)]
    after = bench.leakage()[vector.state(1 if vector.edge == "rise" else 0)]
    found = {"capacitance": energy.pin_capacitance(record, bench.vdd), "static": after}
    if isinstance(vector, arcs.Hidden):
        found["hidden"] = energy.hidden_energy(record, bench.vdd, before, after)
    else:
        found.update(arcs.timing_figures(record, bench.derate))
        found["energy"] = energy.internal_energy(record, bench.vdd, before, after)
    return found


def bound(figure, reference):
    if figure in ("delay", "slew"):
        return max(BOUND_PCT / 100 * abs(reference), TIME_FLOOR_S)
    if figure in ("energy", "hidden"):
        return max(BOUND_PCT / 100 * abs(reference), ENERGY_FLOOR_J)
    if figure in ("capacitance", "static"):
        return STATIC_PCT / 100 * abs(reference)
    raise ValueError(f"no bound for figure {figure!r}")


def worst(found, reference):
    """The worst difference of each figure from the reference as a share of its bound, with its point.

    A point or figure that the reference has and the setting lacks is an error, never a zero.
    """
    worst_of = {}
    for point, figures in reference.items():
        if point not in found:
            raise SimulationError(f"{point.label}: no figures under this setting")
        for figure, value in figures.items():
            if figure not in found[point]:
                raise SimulationError(f"{point.label}: figure {figure} is missing under this setting")
            limit = bound(figure, value)
            if not limit > 0:
                raise SimulationError(f"{point.label}: the reference {figure} {value!r} gives no bound")
            ratio = abs(found[point][figure] - value) / limit
            if figure not in worst_of or ratio > worst_of[figure][0]:
                worst_of[figure] = (ratio, point)
    return worst_of


def passes(worst_of, share=SHARE_OF_BOUND):
    return all(ratio <= share for ratio, _ in worst_of.values())


def choose(rows, kind):
    """The passing setting of one kind with the fewest accepted time points, ties to fewer iterations."""
    passing = [row for row in rows if row["kind"] == kind and row["passes"]]
    if not passing:
        raise SimulationError(f"no {kind} setting stays within {SHARE_OF_BOUND:g} of the bound of the reference")
    return min(passing, key=lambda row: (row["accepted"], row["iterations"]))


def summed(by, kinds):
    total = {name: 0 for name in ("points", *counts.NAMES)}
    for kind in kinds:
        for name, value in by.get(kind, {}).items():
            total[name] += value
    return total


def run_study(setup, pool, names, log=print):
    points = sample(setup, names)
    full_points = [point for point in points if not point.timing_only]
    timing_points = [point for point in points if point.timing_only]
    log(f"step study: {len(full_points)} full points and {len(timing_points)} timing points over {len(names)} cells")

    # Take the reference on the full points, and judge timing points by its delay and slew
    started = time.time()
    reference, reference_by = measure(setup, pool, full_points, REFERENCE, REFERENCE)
    timing_reference = {dataclasses.replace(point, timing_only=True):
                        {name: figures[name] for name in ("delay", "slew")}
                        for point, figures in reference.items() if name_has_timing(figures)}
    log(f"step study: reference at {REFERENCE.label} in {time.time() - started:.0f} s")

    rows = []
    for kind, candidates in CANDIDATES.items():
        chosen = full_points if kind == "full" else timing_points
        target = reference if kind == "full" else timing_reference
        for step in candidates:
            began = time.time()
            cpu = pool.session_cpu
            found, by = measure(setup, pool, chosen, step if kind == "full" else REFERENCE,
                                step if kind == "timing" else REFERENCE)
            worst_of = worst({point: found[point] for point in target}, target)
            total = summed(by, ("grid", "hidden") if kind == "full" else ("pilot",))
            entry = {"kind": kind, "setting": step.label, "step": row(step), "passes": passes(worst_of),
                     "worst": {figure: {"ratio": ratio, "point": point.label} for figure, (ratio, point) in worst_of.items()},
                     "cpu_s": pool.session_cpu - cpu, "wall_s": time.time() - began, **total}
            rows.append(entry)
            shown = ", ".join(f"{figure} {ratio:.3f}" for figure, (ratio, _) in sorted(worst_of.items()))
            log(f"step study {kind} {step.label}: {total['accepted']} accepted, {total['iterations']} iterations, "
                f"worst of bound {shown}, {'passes' if entry['passes'] else 'misses'}")
    # Count the budget sample under the chosen pair, and with a 3 ps cap on its full points
    chosen = {kind: choose(rows, kind) for kind in CANDIDATES}
    steps = {kind: arcs.step_of({"step": {kind: entry["step"]}}, kind) for kind, entry in chosen.items()}
    budget = budget_counts(setup, pool, steps["full"], steps["timing"])
    capped = budget_counts(setup, pool, dataclasses.replace(steps["full"], max_step_s=3e-12), steps["timing"])
    log(f"step study: budget sample {budget['total']['iterations']} Newton iterations under the chosen pair, "
        f"{capped['total']['iterations']} with a 3 ps cap on its full points")
    return {"points": len(points), "reference": REFERENCE.label,
            "reference_counts": summed(reference_by, ("grid", "hidden")), "rows": rows,
            "chosen": {kind: entry["setting"] for kind, entry in chosen.items()},
            "budget": budget, "budget_capped": capped}


def budget_sample(setup):
    """The budget's fixed sample: inv_x1 and mux2_x1 at the slowest slew with the least and greatest load,
    one hidden vector, and the first-pass midpoints of inv_x1's pilot arc for the rising output."""
    found = []
    for name in ("inv_x1", "mux2_x1"):
        cell = cells.topology(name)
        slews, loads = arcs.initial_grid(setup, name)
        every = arcs.arcs_of(cell)
        for edge in ("rise", "fall"):
            arc = next(arc for arc in every if arc.out_edge == edge)
            found += [Sample(name, arc, slews[-1], load) for load in (loads[0], loads[-1])]
        if name == "mux2_x1":
            vector = next(vector for vector in arcs.hidden_of(cell) if vector.edge == "rise")
            found.append(Sample(name, vector, slews[-1], loads[0]))
    slews, loads = arcs.initial_grid(setup, "inv_x1")
    pilot = next(arc for arc in arcs.arcs_of(cells.topology("inv_x1")) if arc.out_edge == "rise")
    found += [Sample("inv_x1", pilot, slew, load, True) for _, slew, load in tables.midpoints(slews, loads)]
    return found


def budget_counts(setup, pool, full, timing, points=None):
    """Counts of the budget sample under a pair of settings, with the full, hidden and pilot points apart."""
    _, by = measure(setup, pool, points or budget_sample(setup), full, timing)
    return {kind: summed(by, (kind,)) for kind in ("grid", "hidden", "pilot")} | {
        "total": summed(by, ("grid", "hidden", "pilot"))}


def name_has_timing(figures):
    return "delay" in figures and "slew" in figures


def report(study):
    lines = ["| Kind | Setting | Accepted | Newton iterations | Rejected | Worst share of bound | Passes | CPU s |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in study["rows"]:
        worst_of = max(entry["worst"].items(), key=lambda item: item[1]["ratio"])
        cpu = f"{entry['cpu_s']:.0f}" if entry["cpu_s"] else "cached"
        lines.append(f"| {entry['kind']} | {entry['setting']} | {entry['accepted']} | {entry['iterations']} | "
                     f"{entry['rejected']} | {worst_of[1]['ratio']:.3f} ({worst_of[0]}) | "
                     f"{'yes' if entry['passes'] else 'no'} | {cpu} |")
    lines.append("")
    lines += [f"Chosen {kind}: {setting}" for kind, setting in study["chosen"].items()]
    lines.append(f"Budget sample: {study['budget']['total']['iterations']} Newton iterations, "
                 f"{study['budget_capped']['total']['iterations']} with a 3 ps cap on its full points")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare time-step settings of the arc transients with a 0.25 ps reference.")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--cells", nargs="+", default=["inv_x1", "inv_x4", "nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1"])
    args = parser.parse_args(argv)
    try:
        setup = load()
        pool = Engine(jobs=args.jobs, progress=False)
        study = run_study(setup, pool, args.cells)
    except (ConfigError, SimulationError) as error:
        print(f"step study: {error}", file=sys.stderr)
        return 1
    folder = setup.build / "step_study"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.json").write_text(json.dumps(study, indent=1))
    (folder / "report.md").write_text(report(study))
    print(report(study))
    return 0


if __name__ == "__main__":
    sys.exit(main())
