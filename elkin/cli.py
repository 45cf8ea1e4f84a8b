# elkin command line

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import engine
from .counts import totals
from .config import ConfigError, load
from .engine import Engine, SimulationError
from .fit import FitError
from .memo import Memo, MemoError
from .prediction import PredictionError
from .ring import RingError
from .stage import StageError
from .tables import TableError

BUILT = ("inv_x1", "inv_x4", "nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1")


def run_note(setup):
    """Date, commit and configuration hash of this run, for every written figure."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=engine.ROOT, capture_output=True,
                                text=True).stdout.strip() or "uncommitted"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=engine.ROOT,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "unknown", ""
    return (f"{time.strftime('%Y-%m-%d', time.gmtime())}, commit {commit}{' with local changes' if dirty else ''}, "
            f"config/{setup.kit}.toml {setup.digest()}")


def kept(memo, command):
    """True, with a line saying so, when a step's outputs are those of the same inputs and code."""
    if memo.fresh():
        print(f"elkin {command}: inputs and code unchanged since {memo.shown_stamp()} was written, so its outputs stand")
        return True
    memo.forget()
    return False


def fit_inputs(setup):
    return [setup.build / "tables" / "index.json", setup.build / "tables" / "thresholds.csv"]


def prediction_inputs(setup, names):
    from .cells import CELLS
    return [setup.build / "fit" / "params.json", *fit_inputs(setup), setup.liberty_header,
            *[CELLS / f"{name}.spice" for name in names]]


def command_devices(setup, pool, arguments):
    from .devices import Sweep, devices_stage
    sweep = Sweep(setup)
    keys = " ".join(run.key() for run, _, _ in sweep.decks())
    memo = Memo(sweep.folder, "devices", setup, [], keys)
    if kept(memo, "devices"):
        return
    devices_stage(setup, pool)
    index = memo.record("index.json")
    memo.keep(fit_inputs(setup), present=[sweep.folder / size["file"] for entry in index["models"].values()
                                          for size in entry["sizes"]])


def command_fit(setup, pool, arguments):
    from .fit import fit_devices
    folder = setup.build / "fit"
    memo = Memo(folder, "fit", setup, fit_inputs(setup))
    fresh = kept(memo, "fit")
    if fresh:
        params = memo.record("params.json")
    else:
        params = fit_devices(setup, run_note(setup))
        memo.keep([folder / "params.json", folder / "report.md"])
    mu = params["mu"]
    print(f"mu = {mu['value']:.2f} (R_eff P {mu['reff_p_ohm_um']:.0f} / N {mu['reff_n_ohm_um']:.0f} ohm um "
          f"at L = {mu['length_um']:g} um)")
    for model, value in params["idsat_ma"].items():
        documented = params["documented_idsat_ma"].get(model)
        beside = f", documented {documented:.3f} mA" if documented is not None else ""
        print(f"I_dsat {model} = {value:.3f} mA{beside}")
    if not fresh:
        print(f"wrote {(setup.build / 'fit' / 'report.md').relative_to(engine.ROOT)}")
    return params


def command_cells(setup, pool, arguments):
    from .views import write_netlists
    write_netlists(setup, pool, arguments.cells)


def command_paths(setup, pool, arguments):
    from .paths import committed_ports, read_paths, write_twins
    timed = read_paths(engine.ROOT / setup.settings["paths"]["folder"])
    ports = committed_ports(sorted({name for path in timed for name in path.cells}))
    written = write_twins(timed, setup.build / "paths", ports, "elkin paths")
    for path, target in zip(timed, written):
        print(f"wrote {engine.shown(target)}: {path.name}, {len(path.instances)} cells, {path.describe()}")


def command_characterise(setup, pool, arguments):
    from .arcs import BACKGROUND, characterise_all
    from .tails import TailError, write_report
    started = time.time()
    folder = setup.build / "char"
    memos = {name: Memo(folder, f"characterise {name}", setup, prediction_inputs(setup, [name]), name,
                        stamp=f"{name}.inputs.json") for name in arguments.cells}
    memos = {name: memo for name, memo in memos.items() if not kept(memo, f"characterise {name}")}
    if memos:
        characterise_all(setup, pool, list(memos))
    for name, memo in memos.items():
        memo.keep([folder / f"{name}.json"])

    # Report every slow-tail vector of the named cells
    try:
        write_report(setup, arguments.cells, run_note(setup))
    except TailError as error:
        raise SimulationError(str(error)) from None
    sessions, transients = pool.by_priority.get(BACKGROUND, (0, 0))
    print(f"elkin characterise: {time.time() - started:.0f} s wall, {sessions} sessions ({transients} transients), "
          f"--jobs {pool.jobs}")


def command_lib(setup, pool, arguments):
    from .cells import CELLS
    from .views import library_path, write_views
    target = library_path(setup)
    inputs = [*prediction_inputs(setup, arguments.cells), *[setup.build / "char" / f"{name}.json" for name in arguments.cells]]
    memo = Memo(target.parent, "lib", setup, inputs, " ".join(arguments.cells))
    if kept(memo, "lib"):
        return
    write_views(setup, pool, arguments.cells, run_note(setup))
    memo.keep([target, *[CELLS / f"{name}.v" for name in arguments.cells]])


def command_effort(setup, pool, arguments):
    from .effort import write_effort
    started = time.time()
    folder = setup.build / "effort"
    memo = Memo(folder, "effort", setup, prediction_inputs(setup, BUILT))
    if kept(memo, "effort"):
        return memo.record("effort.json")
    record = write_effort(setup, pool, run_note(setup))
    memo.keep([folder / "effort.json", folder / "report.md"])
    print(f"elkin effort: {time.time() - started:.0f} s wall, {pool.simulated} decks simulated, "
          f"{pool.cached} from the cache, --jobs {pool.jobs}")
    return record


def command_stage(setup, pool, arguments):
    from .prediction import CASES, write_stage
    started = time.time()
    folder = setup.build / "stage"
    memo = Memo(folder, "stage", setup, prediction_inputs(setup, CASES))
    if kept(memo, "stage"):
        return memo.record("stage.json")
    record = write_stage(setup, run_note(setup))
    memo.keep([folder / "stage.json", folder / "report.md"])
    for name, cell in record["cells"].items():
        print(f"{name}: FO1 slew {cell['fo1_slew_s'] * 1e12:.1f} ps, energy per cycle at FO1 "
              f"{cell['energy_per_cycle_j']['FO1'] * 1e15:.2f} fJ, {cell['seconds_per_stage']:.2f} s per stage solve")
    print(f"elkin stage: {time.time() - started:.0f} s wall")
    return record


def chosen_rings(setup, arguments):
    """The configured rings, or the one ring that --cell and --stages describe."""
    from .ring import configured, every_input, make_ring
    if arguments.every_input:
        if arguments.cell is not None or arguments.stages is not None or arguments.side or arguments.pin:
            raise ConfigError("--every-input takes its rings from the built cells, so give no --cell, --stages, "
                              "--pin or --side")
        return every_input(BUILT)
    if arguments.cell is None:
        if arguments.stages is not None or arguments.side:
            raise ConfigError("--stages and --side describe a ring of --cell, which is not given")
        return configured(setup.settings)
    from .cells import topology
    if arguments.stages is None:
        raise ConfigError("a ring of --cell needs --stages")
    sides = None
    if arguments.side:
        sides = {}
        for item in arguments.side:
            pin, _, level = item.partition("=")
            if level not in ("0", "1"):
                raise ConfigError(f"--side {item}: give PIN=0 or PIN=1")
            sides[pin] = int(level)
    pin = arguments.pin or topology(arguments.cell).inputs[0]
    name = f"ring_{arguments.cell}_{arguments.stages}"
    return [make_ring(name, arguments.cell, arguments.stages, pin, sides, arguments.fanout, arguments.start_ns,
                      arguments.split_fanout)]


def command_ring(setup, pool, arguments):
    from .ring import write_rings
    started = time.time()
    rings = chosen_rings(setup, arguments)

    # Write a ring of the command line under its own name, so it leaves the configured rings' report alone
    folder = None
    if arguments.every_input:
        folder = setup.build / "ring" / "every_input"
    elif arguments.cell is not None:
        folder = setup.build / "ring" / rings[0].name
    written = folder or setup.build / "ring"
    memo = Memo(written, "ring", setup, prediction_inputs(setup, sorted({ring.cell for ring in rings})),
                f"{rings!r} direct={not arguments.no_direct}")
    if kept(memo, "ring"):
        return memo.record("ring.json")
    record = write_rings(setup, pool, run_note(setup), rings, direct=not arguments.no_direct, folder=folder)
    memo.keep([written / "ring.json", written / "report.md", *[written / name for name in record["netlists"]]])
    for entry in record["rings"]:
        for predicted, errors in zip(entry["predicted"], entry.get("errors", [None] * len(entry["predicted"]))):
            shown = (f", direct frequency {errors['frequency_pct']:+.2f} %, power {errors['power_pct']:+.2f} %"
                     if errors else "")
            print(f"{entry['name']} fanout {predicted['ring']['fanout']}: {predicted['frequency_hz'] / 1e9:.4f} GHz, "
                  f"{predicted['power_w'] * 1e6:.2f} uW{shown}")
    print(f"elkin ring: {time.time() - started:.0f} s wall, {pool.simulated} decks simulated, {pool.cached} from the cache")
    return record


def command_all(setup, pool, arguments):
    command_devices(setup, pool, arguments)
    command_fit(setup, pool, arguments)
    command_cells(setup, pool, arguments)
    command_paths(setup, pool, arguments)

    # Characterise in the background, so its sessions fill the workers while the predictions solve
    with ThreadPoolExecutor(max_workers=1) as executor:
        characterised = executor.submit(command_characterise, setup, pool, arguments)
        try:
            command_effort(setup, pool, arguments)
            command_stage(setup, pool, arguments)
            command_ring(setup, pool, arguments)
        except BaseException:
            pool.stop()
            raise
        characterised.result()
    command_lib(setup, pool, arguments)
    write_counts(setup, pool)
    print(f"elkin all: {pool.summary()}")


def write_counts(setup, pool):
    """Print the simulated sessions' counts by kind of work, and keep them beside the build."""
    rows = sorted(pool.counts.items())
    if rows:
        print(f"{'kind':10} {'points':>8} {'iterations':>12} {'tran iter':>12} {'accepted':>10} {'rejected':>9}")
    for kind, values in rows:
        print(f"{kind:10} {values['points']:8d} {values['iterations']:12d} {values['transient_iterations']:12d} "
              f"{values['accepted']:10d} {values['rejected']:9d}")
    record = {"sessions": pool.simulated, "transients": pool.transients, "cached": pool.cached,
              "load_cpu_s": pool.load_cpu, "session_cpu_s": pool.session_cpu, "wall_s": time.time() - pool.started,
              "jobs": pool.jobs, "by_kind": pool.counts, "totals": totals(pool.counts)}
    setup.build.mkdir(parents=True, exist_ok=True)
    (setup.build / "counts.json").write_text(json.dumps(record, indent=1))


COMMANDS = {"devices": command_devices, "fit": command_fit, "cells": command_cells, "paths": command_paths,
            "characterise": command_characterise, "lib": command_lib,
            "effort": command_effort, "stage": command_stage, "ring": command_ring, "all": command_all}


def parser():
    parser = argparse.ArgumentParser(prog="elkin", description="Characterise the team's sky130 cells from their transistors up.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: cores)")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=list(BUILT))
    parser.add_argument("--quiet", action="store_true", help="no progress lines")
    parser.add_argument("--cache-only", action="store_true",
                        help="take every simulation from the cache, and fail naming the first deck that is not there")
    rings = parser.add_argument_group("ring", "one ring for elkin ring, in place of the configured ones")
    rings.add_argument("--cell", help="cell of the ring")
    rings.add_argument("--stages", type=int, help="odd number of stages")
    rings.add_argument("--pin", help="input in the loop (default: the cell's first)")
    rings.add_argument("--side", action="append", default=[], metavar="PIN=LEVEL",
                       help="side input tied to 0 or 1 (default: the first state that makes the loop invert)")
    rings.add_argument("--fanout", type=int, default=1, help="next-stage inputs on each node (default 1)")
    rings.add_argument("--split-fanout", type=int, default=0,
                       help="predict and run a second ring at this fanout, to split C_g from C_d")
    rings.add_argument("--start-ns", type=float, default=20.0, help="first length of the direct run (default 20)")
    rings.add_argument("--no-direct", action="store_true", help="predict only, with no direct run or attribution")
    rings.add_argument("--every-input", action="store_true",
                       help="a ring of every inverting cell on each input, written under ring/every_input")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        setup = load(arguments.kit, arguments.corner)
        pool = Engine(jobs=arguments.jobs, progress=not arguments.quiet, cache_only=arguments.cache_only)
        COMMANDS[arguments.command](setup, pool, arguments)
    except (ConfigError, SimulationError, TableError, FitError, StageError, PredictionError, RingError,
            MemoError) as error:
        print(f"elkin {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
