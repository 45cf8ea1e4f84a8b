# ELKIN

ELKIN (Effort, Leakage and Kinetic-energy INternals) characterises the team's own sky130 cells from their transistors up. It sweeps the kit's `nfet_01v8` and `pfet_01v8_hvt` devices in ngspice into I-V and charge tables, fits their threshold, body effect, alpha-power law, R_eff, I_eff, capacitances and the P/N ratio mu, solves series stacks on the tables, sizes and writes the cell netlists, measures delay, slew, internal energy, pin capacitance and leakage for every arc, and writes Liberty that OpenSTA and Yosys read. Every figure comes from ELKIN's ngspice runs, and the sign-off command `signoff` checks the written library against direct transistor-level runs.

This release builds the device tables, the fits and the stack model, logical effort, the stage solve and the rings, the six team cells (inv_x1, inv_x4, nand3_x1, nor2_x2, aoi21_x1 and the transmission-gate mux2_x1), their characterisation with hidden power, the tt Liberty, and under `signoff` the energy and hidden-power bench, OpenSTA's power of the rings and the timed-path bench with its SDF. The parts still to come are listed in `signoff/pending`.

## What you need

| Tool | Used for |
|---|---|
| ngspice | every simulation, in batch mode |
| OpenSTA (`sta`) | reading the written Liberty, the rings' power and the paths' timing and SDF |
| Yosys | mapping a design with the written Liberty. Map with ABC's classic mapper (an `abc -script` that ends in `map`), because ABC's default `&nf` crashes on a library without a buffer cell, and this one has none |
| iverilog | the cells' Verilog models |
| sky130A PDK under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`) and the tt Liberty header of `sky130_fd_sc_hd` |
| Python 3.10 or later | ELKIN itself |
| `signoff` | sign-off of what ELKIN writes |

The project needs `signoff` on PATH but does not ship it. The Python packages that ELKIN imports (numpy, scipy, lmfit, Jinja2, liberty-parser, and pytest with pytest-xdist for the tests) are installed by `make`. pandas and matplotlib are added when the report lands. The Liberty reader is liberty-parser (imported as `liberty.parser`), which ELKIN uses to read the units and thresholds from the kit's tt Liberty header.

## Setting up

Run these from the repository root:

```sh
make        # builds the virtual environment in build/venv, then runs elkin all
make test   # runs the tests, one pytest-xdist worker for each core
```

`make test` spreads the test files over `JOBS` workers, by default one for each core, and keeps every file on one worker so that its fixtures run once. Each worker sweeps the test session's own third of the device sizes into a temporary folder and fits them, but every simulation of the session goes through the project's cache in `build/cache/`. A deck that the main job has already run is therefore read back. When the main job's device sweeps that hold the session's sizes are all in the cache, each worker takes its tables from those decks. Otherwise one worker sweeps the session's own decks while the others wait, and they then read its sweeps from the cache. Run `make` first for the shorter test run. `make test` on its own simulates whatever is not in the cache and passes in the same way.

## Commands

Each stage has its own command, and each takes `--jobs N` (the number of ngspice runs at once, by default the number of cores) and `--cache-only`, which takes every simulation from the cache and fails on the first deck that is not there. A session runs many points, so every long stage prints a line as each session ends. Run them from the repository root with the virtual environment active (`. build/venv/bin/activate`).

| Command | What it does |
|---|---|
| `elkin devices` | sweeps `nfet_01v8` and `pfet_01v8_hvt` over ten widths (0.42 to 10 um) and fifteen lengths (0.15 to 1 um), and writes I-V, charge and threshold tables to `build/sky130/tt/tables/`, with the drain junction of three strip geometries split into its area, side and gate-edge parts |
| `elkin fit` | fits the device parameters and mu = R_eff(P) / R_eff(N), and writes `build/sky130/tt/fit/params.json` and a short report |
| `elkin cells` | sizes the six cells with the fitted mu and writes `cells/CELL.spice` |
| `elkin paths` | reads the timed path netlists of `tests/cases/paths/` and writes their transistor twins to `build/sky130/tt/paths/PATH.spice`. It simulates nothing |
| `elkin effort` | predicts g and p of every input and edge of the cell topologies (mux2_x1 from the stage solve of the whole cell), measures them on inv_x1 A, nand3_x1 A and mux2_x1 A0, A1 and S with a fanout sweep, and writes `build/sky130/tt/effort/` |
| `elkin stage` | solves inv_x1 and nand3_x1 as stages on the device tables at three input slews, with the closed forms beside the solve, and writes `build/sky130/tt/stage/` |
| `elkin ring` | predicts the configured rings (11 x inv_x1, 7 x nand3_x1 with A and with C in the loop, 7 x nor2_x2 on B, 7 x aoi21_x1 on A1 and 7 x mux2_x1 on S) from the device tables and fits, each edge starting from the stack nodes the other left, runs them directly in ngspice, attributes the difference to R_eff(N), R_eff(P), a common R_eff, both R_eff fitted together, node capacitance or mu, and writes `build/sky130/tt/ring/` with each ring as a Verilog netlist of its cell (`RING.v`) for OpenSTA. `--cell`, `--stages`, `--pin`, `--side PIN=LEVEL` and `--fanout` describe any other ring, and `--every-input` predicts and runs a ring on every inverting input of every cell into `build/sky130/tt/ring/every_input/` |
| `elkin characterise` | measures delay, slew, internal energy, pin capacitance and leakage of every cell on a 10-slew by 9-load grid, with points added where the pilot arcs need them, and the hidden power of every input change that leaves the output still, per side-input state, over the ten starting slews. The cells are refined side by side. Every arc and hidden vector is also read at twice its settled window at fixed points of its grid, and the vectors whose energy moves by 0.1 fJ or more (slow tails) are printed and tabled in `build/sky130/tt/char/tails.rst` with their energy to 100 ns |
| `elkin lib` | writes `build/lib/tt/elkin_tt.lib` from the measurements, and `cells/CELL.v` with `specify` delays taken from the middle of its tables. Each pin's timing group holds its slowest side state, and a pin whose states lie further apart than the arc bound (aoi21_x1 B1 and mux2_x1 S) gets a group per state with its `when` and `sdf_cond` |
| `elkin all` | runs devices, fit, cells and paths, then characterise in the background while effort, stage and ring run, then lib. It prints ngspice's counts by kind of work, keeps them in `build/sky130/tt/counts.json`, and its last line gives the sessions, transients, Newton iterations, accepted and rejected time points, model-loading CPU and total CPU |

Two more commands serve a change to the engine rather than the build. `python -m elkin.stepstudy` runs the time-step study of the arc transients (a fixed sample of about 170 points of every cell against a 0.25 ps reference) and writes `build/sky130/tt/step_study/`. `python -m elkin.libdiff OLD.lib NEW.lib` compares every table of two written libraries and gives the worst difference of each kind of table as a share of its bound. `python -m elkin.tails report` writes the slow-tail table again from the characterisation records, and `python -m elkin.tails cause` reads a slow arc's internal node and supply current through its tail, with the node's junction charge from its own sweep (by default nor2_x2 B rising with A = 0, node p1).

A run that fails names its deck and the missing measurement, and nothing from it is cached. Every deck echoes its identity (16 digits of its cache key and its name) first, and output that lacks it, carries another deck's, or holds a measurement that its deck does not name is refused before anything is cached. Each `elkin` process claims its own run folders (`build/runs/wNN`, held by a lock file `wNN.lock` beside each until the process ends), so two commands started at once in one checkout skip each other's folders and say so. Every session prints ngspice's own counts (`rusage totiter traniter accept rejected`) before each `reset` and at the end of its control block, and the engine books each reading, less the previous one of the same circuit, to the point it belongs to. A missing or garbled count fails the session like a missing measurement. Internal energy is taken over a settled window, which ends once the output is within 1 % of its rail and the supply current is within 1 % of its peak excursion. A window that has not settled after four doublings is an error.

## Results

Every result goes under `build/`, which is never committed. The cache (`build/cache/`) is keyed by the full text of each rendered deck with the project root replaced by a fixed token, the root-relative name and content of every included file, and the ngspice version, so a copy of the project in another folder finds the same entries. It holds only the values that ngspice printed and the data files that the device decks write with `wrdata`. Energies, delays and fits are computed from those values. Each step of `elkin all` stamps its outputs (`inputs.json` beside them) with a digest of the files it reads, the configuration, the package's code and deck templates, and of each output, and a rerun whose stamp still matches keeps them. A change to the Python therefore runs the steps again without new simulations, and an output that changed after its run is written again. A cache entry that cannot be read or fails the same checks as a fresh run is moved aside to `HASH.json.bad` with a message naming it and its deck, and the deck is simulated again (with `--cache-only` it is an error). To start from an empty cache, remove `build/cache/`.

The generated cell views in `cells/`, the sample library in `doc/samples/` and the reports `doc/device_fits.md`, `doc/effort.md`, `doc/stage.md` and `doc/rings.md` are committed. After a main job, `make sample` copies the written library and the four reports there, and each names the run that made it. The device tables, fits and stack model are described in `doc/devices.rst`, logical effort and the stage solve in `doc/prediction.rst`, the rings in `doc/rings.rst`, and the characterisation of the cells in `doc/characterisation.rst`.

## Sign-off

Run sign-off from the repository root once `make` has built the library:

```sh
signoff run signoff/elkin.toml
```

Besides the checks of `signoff` itself, the benches of `signoff/elkin.toml` hold the project's own figures. The mapping bench (`elkin/checks/mapping_bench.py`) maps the designs in `tests/cases/designs/` with Yosys and ABC to the written library, using only its cells, and simulates each mapped netlist against its source with Icarus Verilog on every input vector. Its spec row `mapping_errors` must be 0. The energy benches (`elkin/checks/energy_bench.py`, one for each cell) read the internal-power tables of the written library and simulate them again between grid points with their own deck, `decks/energy_check.sp`. Their spec rows `energy_CELL` (arc energy) and `hidden_CELL` (hidden power) hold the worst error over max(5 %, 0.5 fJ), which must be at most 1. The path bench (`elkin/checks/path_bench.py`) times the four paths of `tests/cases/paths/` with OpenSTA on the written library and compares each delay with a direct ngspice transient of the path's twin, and it simulates the SDF that OpenSTA writes with Icarus Verilog. Its spec rows are `paths` (worst error at most 10 %), `sdf_annotation` (the SDF simulation against OpenSTA) and `sdf_read_back` (OpenSTA's own reading of the SDF against OpenSTA), the last two at most 1 in units of the SDF's rounding, described in `doc/characterisation.rst`. The ring benches (`elkin/checks/ring_bench.py`, one for each configured ring) hold the predicted frequency and power to 10 % of the direct ring (spec rows `RING_freq` and `RING_power`) and both stage delays to max(5 %, 2 ps) (`RING_edges`, at most 1). They also run OpenSTA's `report_power` on each ring at the direct ring's frequency (`tcl/ring_power.tcl`, spec rows `sta_power_inv`, `sta_power_nand3`, `sta_power_nand3_c`, `sta_power_nor2_b` and `sta_power_aoi21_a1`, at most 10 %), described in `doc/rings.rst`. ring_mux2_s has no `sta_power` row, because OpenSTA averages the per-state internal power of mux2_x1's S (a listed miss in `signoff/pending`). The stage benches (`elkin/checks/stage_bench.py`, one for each cell) solve every input of the cell as a chain of three at 10 ps, the FO1 slew and 300 ps, each edge after a full toggle, against a direct transient, and their spec rows `stage_error_CELL` hold the worst delay or slew error over max(5 %, 2 ps), at most 1.

A whole run takes minutes, so you may want to start it in the background. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`. The full report is written to `build/signoff/elkin/report.json`.

## The pending list

`signoff/pending` is the one list of what is not met yet. Each row is a key, two or more spaces and a reason. A `brief:NAME` row stands for a part of the specification that is not built yet, and `signoff` ignores it. Rows of the form `elkin:CHECK` or `elkin:CHECK:ITEM` are open items that `signoff` reads. When you build a part, remove its `brief:` row and add its bench, spec rows and planted faults to `signoff/elkin.toml` in the same change. Read the part's `brief:` row before you start, because it may carry a rule the part must follow.

An accuracy row can never stand on the list. These are `elkin:arcs`, `elkin:reference`, and any `elkin:spec` row of the rings, stage, stack, energy, hidden, sta_power, paths, tables or kit_power benches (a key with `*` that could cover one counts too). A cell, arc or corner that misses its bound is left out of the written library and listed by name with its measured error. A `tool:` reason does not exempt an accuracy row, with one exception: `signoff` compares a pin's rise plus fall energy only within a factor and from the DC operating point, so a named item `elkin:arcs:CELL/CORNER/energy/PIN` whose reason starts with `tool:` may stand where that start cannot serve the design's energy after a full toggle. Its timing items and any key with `*` remain accuracy rows. The rule is checked by

```sh
python -m elkin.checks.pending signoff/pending
```

which prints every row and fails on an accuracy row, a missing file or a garbled line.

## CI

`.ci/run` checks that ngspice, `sta`, `yosys`, `iverilog` with `vvp`, `signoff` and the PDK are present, builds the virtual environment and runs the main job on every cell built so far from an empty cache. It fails if the regenerated `cells/` differ from the committed ones. It then runs `make test` on every core, which reads the main job's simulations from the cache as described under Setting up, runs `signoff run signoff/elkin.toml` whole and fails unless it ends in `SIGNOFF PASS` or `SIGNOFF OPEN`, and prints the pending list through the rule above. Every process that simulates in those three steps leaves its ngspice counts in `build/counts/`, and `python -m elkin.checks.projection` projects the run's minutes on two cores from them, with the constants of `[budget]` in `config/sky130.toml`. A missing or garbled ledger, or a projection past 55 minutes, fails the run. Each step prints its start time in seconds from the start of the run. The whole run must end within 60 minutes on two cores.
