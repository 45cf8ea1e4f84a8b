# elkin command line

import argparse
import os
import subprocess
import sys
import time

from . import engine
from .config import ConfigError, load
from .engine import Engine, SimulationError
from .fit import FitError
from .prediction import PredictionError
from .stage import StageError
from .tables import TableError

BUILT = ("inv_x1", "nand3_x1")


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


def command_devices(setup, pool, arguments):
    from .devices import devices_stage
    devices_stage(setup, pool)


def command_fit(setup, pool, arguments):
    from .fit import fit_devices
    params = fit_devices(setup, run_note(setup))
    mu = params["mu"]
    print(f"mu = {mu['value']:.2f} (R_eff P {mu['reff_p_ohm_um']:.0f} / N {mu['reff_n_ohm_um']:.0f} ohm um "
          f"at L = {mu['length_um']:g} um)")
    for model, value in params["idsat_ma"].items():
        documented = params["documented_idsat_ma"].get(model)
        beside = f", documented {documented:.3f} mA" if documented is not None else ""
        print(f"I_dsat {model} = {value:.3f} mA{beside}")
    print(f"wrote {(setup.build / 'fit' / 'report.md').relative_to(engine.ROOT)}")
    return params


def command_cells(setup, pool, arguments):
    from .views import write_netlists
    write_netlists(setup, pool, arguments.cells)


def command_characterise(setup, pool, arguments):
    from .arcs import characterise_all
    characterise_all(setup, pool, arguments.cells)


def command_lib(setup, pool, arguments):
    from .views import write_views
    write_views(setup, pool, arguments.cells, run_note(setup))


def command_effort(setup, pool, arguments):
    from .effort import write_effort
    started = time.time()
    record = write_effort(setup, pool, run_note(setup))
    print(f"elkin effort: {time.time() - started:.0f} s wall, {pool.simulated} decks simulated, "
          f"{pool.cached} from the cache, --jobs {pool.jobs}")
    return record


def command_stage(setup, pool, arguments):
    from .prediction import write_stage
    started = time.time()
    record = write_stage(setup, run_note(setup))
    for name, cell in record["cells"].items():
        print(f"{name}: FO1 slew {cell['fo1_slew_s'] * 1e12:.1f} ps, energy per cycle at FO1 "
              f"{cell['energy_per_cycle_j']['FO1'] * 1e15:.2f} fJ, {cell['seconds_per_stage']:.2f} s per stage solve")
    print(f"elkin stage: {time.time() - started:.0f} s wall")
    return record


def command_all(setup, pool, arguments):
    started = time.time()
    command_devices(setup, pool, arguments)
    command_fit(setup, pool, arguments)
    command_cells(setup, pool, arguments)
    command_effort(setup, pool, arguments)
    command_stage(setup, pool, arguments)
    command_characterise(setup, pool, arguments)
    command_lib(setup, pool, arguments)
    print(f"elkin all: {time.time() - started:.0f} s wall, {pool.simulated} decks simulated "
          f"({pool.transients} transients), {pool.cached} from the cache, --jobs {pool.jobs}")


COMMANDS = {"devices": command_devices, "fit": command_fit, "cells": command_cells, "characterise": command_characterise, "lib": command_lib,
            "effort": command_effort, "stage": command_stage, "all": command_all}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elkin", description="Characterise the team's sky130 cells from their transistors up.")
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: cores)")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=list(BUILT))
    parser.add_argument("--quiet", action="store_true", help="no progress bars")
    arguments = parser.parse_args(argv)
    try:
        setup = load(arguments.kit, arguments.corner)
        pool = Engine(jobs=arguments.jobs, progress=not arguments.quiet)
        COMMANDS[arguments.command](setup, pool, arguments)
    except (ConfigError, SimulationError, TableError, FitError, StageError, PredictionError) as error:
        print(f"elkin {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
