# Stage solve against a direct transient

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elkin import counts, engine, liberty, stage
from elkin.checks.tables_bench import BenchError, device_inputs, instance, simulate, subcircuit
from elkin.config import ConfigError
from elkin.engine import Engine, Run, SimulationError
from elkin.fit import FitError, load_params
from elkin.tables import TableError

CELLS = {"inv_x1": ("A", ()), "nand3_x1": ("A", ("B", "C"))}
FAST_SLEW_S = 10e-12
SLOW_SLEW_S = 300e-12
BOUND_FRACTION = 0.05
BOUND_S = 2e-12

# Direct transient timing
START_S = 50e-12
SETTLE_S = 1.5e-9
STEP_S = 0.1e-12
SETTLED_FRACTION = 0.01
MEASURES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise", "charge_fall", "charge_rise", "settled_fall",
            "settled_rise")


@dataclasses.dataclass(frozen=True)
class Case:
    cell: str
    slew: float
    label: str
    edge: str
    quantity: str
    direct: float
    solve: float

    @property
    def bound(self):
        return max(BOUND_FRACTION * abs(self.direct), BOUND_S)

    @property
    def ratio(self):
        return abs(self.solve - self.direct) / self.bound

    def describe(self):
        return (f"{self.cell} {self.label} ({self.slew * 1e12:.1f} ps) output {self.edge} {self.quantity}: direct "
                f"{self.direct * 1e12:.3f} ps, solve {self.solve * 1e12:.3f} ps, error "
                f"{(self.solve - self.direct) * 1e12:+.3f} ps, ratio {self.ratio:.3f}")


def worst(cases):
    if not cases:
        raise BenchError("no stage case was compared")
    return max(cases, key=lambda case: case.ratio)


def error_ratio(solve, direct):
    return abs(solve - direct) / max(BOUND_FRACTION * abs(direct), BOUND_S)


def log(line):
    print(line, flush=True)


# Direct runs

def timing(slew):
    full = slew / 0.6
    t1 = START_S
    t2 = t1 + full + SETTLE_S
    stop = t2 + full + SETTLE_S
    return {"t1": t1, "t1_end": t1 + full, "t2": t2, "t2_end": t2 + full, "middle": t2 - 10e-12,
            "end": stop - 10e-12, "stop": stop}


def direct_run(context, setup, cell, ports, pin, sides, slew, thresholds, vdd):
    """One transient of the chain through a rising and a falling input edge."""
    nodes_of = []
    for index in range(1, stage.CHAIN_LENGTH + 1):
        supply = "vdut" if index == 1 else "vpwr"
        nodes = {pin: "in" if index == 1 else f"y{index - 1}", "Y": f"y{index}", "VPWR": supply, "VPB": supply,
                 "VGND": "vgnd", "VNB": "vgnd"}
        nodes.update({side: "vpwr" for side in sides})
        nodes_of.append(instance(cell, ports, nodes, name=f"x{index}"))
    times = timing(slew)
    rise, fall = thresholds["rise"], thresholds["fall"]
    if rise != fall:
        raise BenchError("the kit's rise and fall thresholds differ, and the deck measures both edges with one set")
    deck = engine.render("stage_bench.sp", cell=cell, pin=pin, slew_ps=f"{slew * 1e12:.1f}",
                         header=context.header, netlist=context.netlist, options=setup.options, vdd=vdd,
                         stages=nodes_of, step=f"{STEP_S:.4g}",
                         input_level=f"{rise['input'] * vdd:.6g}", output_level=f"{rise['output'] * vdd:.6g}",
                         lower=f"{rise['slew_lower'] * vdd:.6g}", upper=f"{rise['slew_upper'] * vdd:.6g}",
                         **{key: f"{value:.6g}" for key, value in times.items()})
    return Run(f"{cell} stage at {slew * 1e12:.1f} ps", deck, expected=MEASURES, transients=1, kind="bench")


def direct_values(result, run, vdd):
    values = result.get("values", {})
    found = {}
    for name in MEASURES:
        value = values.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{run.name}: no finite measurement {name} ({value!r})")
        found[name] = float(value)
    if abs(found["settled_fall"]) > SETTLED_FRACTION * vdd or abs(found["settled_rise"] - vdd) > SETTLED_FRACTION * vdd:
        raise BenchError(f"{run.name}: the output has not settled at the end of an edge "
                         f"({found['settled_fall']:.4f} V and {found['settled_rise']:.4f} V)")
    return found


# Bench

def bench(build, cell):
    if cell not in CELLS:
        raise BenchError(f"the stage bench knows {', '.join(CELLS)}, not {cell}")
    pin, sides = CELLS[cell]
    context, setup, tables = device_inputs(build)
    params = load_params(setup)
    vdd = context.vdd
    thresholds = liberty.threshold_fractions(liberty.read_header(setup.liberty_header))
    ports, found = subcircuit(context.netlist, cell)
    try:
        cell_stage = stage.build_stage(cell, found, pin, {side: vdd for side in sides}, tables, params,
                                       setup.settings, vdd)
    except stage.StageError as error:
        raise BenchError(str(error)) from None
    print(f"stage: {cell} input {pin}{', ' + ', '.join(sides) + ' at VPWR' if sides else ''}, "
          f"{len(cell_stage.devices)} devices, chain of {stage.CHAIN_LENGTH}", flush=True)

    # Solve the fast edge and find the FO1 slew
    solved = {}
    seconds = []
    solved["10 ps"], per_stage = stage.solve_edges(cell_stage, FAST_SLEW_S, vdd, thresholds, START_S, log)
    seconds.append(per_stage)
    fo1, solved["FO1"] = stage.fo1_slew(cell_stage, vdd, solved["10 ps"], thresholds, log)
    print(f"{cell}: FO1 slew {fo1 * 1e12:.1f} ps", flush=True)
    slews = {"10 ps": FAST_SLEW_S, "FO1": fo1, "300 ps": SLOW_SLEW_S}

    # Run the direct transients while the slow edge is solved
    runs = [direct_run(context, setup, cell, ports, pin, sides, slew, thresholds, vdd) for slew in slews.values()]
    pool = Engine(jobs=2, build=context.folder / "elkin", progress=False)
    with ThreadPoolExecutor(max_workers=1) as executor:
        future = executor.submit(simulate, pool, runs, f"stage {cell}")
        solved["300 ps"], per_stage = stage.solve_edges(cell_stage, SLOW_SLEW_S, vdd, thresholds, START_S, log)
        seconds.append(per_stage)
        results = future.result()

    # Compare
    cases, supply = [], []
    for (label, slew), run, result in zip(slews.items(), runs, results):
        direct = direct_values(result, run, vdd)
        for edge in ("fall", "rise"):
            found = solved[label][edge]
            for quantity, value in (("delay", found.delay), ("slew", found.slew)):
                case = Case(cell, slew, label, edge, quantity, direct[f"{quantity}_{edge}"], value)
                cases.append(case)
                print(case.describe())

        # Supply charge per cycle, out of the supply (ngspice's source current runs into it)
        measured = -(direct["charge_fall"] + direct["charge_rise"])
        predicted = solved[label]["fall"].supply_charge + solved[label]["rise"].supply_charge
        error = 100 * (predicted - measured) / measured
        supply.append((label, slew, measured, predicted, error))
        print(f"{cell} {label}: supply charge per cycle direct {measured * 1e15:.3f} fC, solve "
              f"{predicted * 1e15:.3f} fC, error {error:+.2f} %")
    report(cell, cases, supply, fo1, max(seconds))


def report(cell, cases, supply, fo1, seconds):
    chosen = worst(cases)
    worst_supply = max(supply, key=lambda item: abs(item[4]))
    print(f"worst case: {chosen.describe()}")
    print(f"worst supply charge: {worst_supply[0]} ({worst_supply[1] * 1e12:.1f} ps), error {worst_supply[4]:+.2f} %")
    print(f"worst_error_ratio = {chosen.ratio:.4f}")
    print(f"supply_error_pct = {abs(worst_supply[4]):.3f}")
    print(f"fo1_slew_ps = {fo1 * 1e12:.2f}")
    print(f"solve_seconds = {seconds:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the stage solve with a direct transient of a chain.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--build", type=Path, default=engine.BUILD,
                        help="build folder holding KIT/CORNER/tables and fit (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        bench(args.build, args.cell)
    except (BenchError, ConfigError, TableError, SimulationError, FitError, stage.StageError, liberty.HeaderError,
            OSError) as error:
        print(f"stage: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
