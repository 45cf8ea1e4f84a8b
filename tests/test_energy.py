# Arc energy, window rule and recomputation from cached charges

import copy
import types

import pytest

from elkin import arcs, cells, energy, liberty, views
from elkin.engine import Engine, SimulationError
from helpers import ROOT, fitted_setup, patched_module

POINTS = [(0.08, 0.00455765), (1.2, 0.0867832)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory, fit_params):
    setup = fitted_setup(tmp_path_factory.mktemp("energy"), fit_params)
    pool = Engine(jobs=2, build=setup.root, progress=False)
    print(f"inv_x1 bench with the session's device fit, mu = {fit_params['mu']['value']:.2f}")
    bench = arcs.Bench(setup, pool, cells.topology("inv_x1"))
    inverter = arcs.arcs_of(bench.cell)
    print("simulating inv_x1 at", POINTS)
    bench.ensure([(arc, slew, load) for arc in inverter for slew, load in POINTS])
    return bench


def statics(bench, arc):
    static = bench.leakage()
    return static[arc.state(0 if arc.edge == "rise" else 1)], static[arc.state(1 if arc.edge == "rise" else 0)]


def test_load_energy_is_the_load_charge(bench):
    rising = next(arc for arc in arcs.arcs_of(bench.cell) if arc.out_edge == "rise")
    falling = next(arc for arc in arcs.arcs_of(bench.cell) if arc.out_edge == "fall")
    slew, load = POINTS[1]
    record = bench.results[(rising, slew, load)]
    vdd = bench.vdd
    print(f"E_load = {energy.load_energy(record, vdd) * 1e15:.3f} fJ, C VDD^2 = {load * 1e-12 * vdd ** 2 * 1e15:.3f} fJ")
    assert energy.load_energy(record, vdd) == pytest.approx(vdd * record["qload"], rel=1e-12)
    assert energy.load_energy(record, vdd) == pytest.approx(load * 1e-12 * vdd ** 2, rel=0.01)

    # A discharged load takes nothing from the supply
    assert energy.load_energy(bench.results[(falling, slew, load)], vdd) == 0.0


def test_doubled_window_moves_energy_less_than_a_tenth_fj(bench):
    print("inv_x1 read again at twice its settled window, in the same transient")
    trial = arcs.Bench.__new__(arcs.Bench)
    trial.__dict__.update(copy.copy(bench.__dict__))
    trial.results, trial.reads = {}, {}
    points = [(arc, slew, load) for arc in arcs.arcs_of(bench.cell) for slew, load in POINTS]
    trial.read(points, arcs.DOUBLED)
    trial.ensure(points)
    for arc, slew, load in points:
        before, after = statics(bench, arc)
        record = trial.results[(arc, slew, load)]
        settled = energy.internal_energy(record, bench.vdd, before, after)
        change = energy.internal_energy(energy.reading(record, "double"), bench.vdd, before, after) - settled
        alone = energy.internal_energy(bench.results[(arc, slew, load)], bench.vdd, before, after)
        print(f"{arc.label} slew {slew} load {load}: doubling moves the energy by {change * 1e15:+.4f} fJ; the longer "
              f"transient moves the settled reading by {(settled - alone) * 1e15:+.4f} fJ")
        assert abs(change) < 0.1e-15


def test_window_doubling_count_just_past(bench, monkeypatch):
    print("a window that settles only after one doubling: one allowed passes, none allowed fails")
    falling = next(arc for arc in arcs.arcs_of(bench.cell) if arc.out_edge == "fall")
    slew, load = POINTS[1]
    original = bench.timing

    # Shorten the first window so that the output is still moving at its end
    def short(slew, load, stretch, edge, timing_only=False, reads=()):
        times = original(slew, load, stretch, edge, timing_only, reads)
        if stretch == 1:
            edge_time = float(times["edge"])
            stop = edge_time + bench.ramp(slew, edge) * 1.05
            times = {**times, "stop": f"{stop:.6e}", "end": f"{stop - 1e-13:.6e}"}
        return times

    monkeypatch.setattr(bench, "timing", short)
    for doublings, fails in ((1, False), (0, True)):
        trial = arcs.Bench.__new__(arcs.Bench)
        trial.__dict__.update(copy.copy(bench.__dict__))
        trial.results = {}
        trial.window = {**bench.window, "max_doublings": doublings}
        if fails:
            with pytest.raises(SimulationError, match="never settled"):
                trial.ensure([(falling, slew, load)])
        else:
            trial.ensure([(falling, slew, load)])
            assert trial.results[(falling, slew, load)]["stretch"] == 2


def test_liberty_energy_follows_energy_py_with_no_new_simulation(bench, monkeypatch):
    setup = bench.setup
    header = liberty.read_header(setup.liberty_header)
    inverter = arcs.arcs_of(bench.cell)
    slews = sorted({slew for slew, _ in POINTS})
    loads = sorted({load for _, load in POINTS})
    bench.ensure([(arc, slew, load) for arc in inverter for slew in slews for load in loads])
    record = {"cell": "inv_x1", "vdd": bench.vdd, "slews_ns": slews, "loads_pf": loads,
              "static": [{"state": dict(state), "ivpwr": current} for state, current in bench.leakage().items()],
              "arcs": [{"pin": arc.pin, "edge": arc.edge, "side": dict(arc.side), "out_edge": arc.out_edge,
                        "points": [[bench.results[(arc, slew, load)] for load in loads] for slew in slews]}
                       for arc in inverter]}
    simulated = bench.pool.simulated
    first = views.cell_view(setup, record, header)["internal_power"][0]["rise_power"]

    # Change the arithmetic the way a code fault would, and rebuild from the same record
    monkeypatch.setattr(energy, "load_energy", lambda record, vdd: 2 * vdd * max(record["qload"], 0.0))
    second = views.cell_view(setup, record, header)["internal_power"][0]["rise_power"]
    print("rise_power before and after the change (pJ):", first, second)
    assert bench.pool.simulated == simulated
    assert all(abs(a - b) > 1e-4 for row_a, row_b in zip(first, second) for a, b in zip(row_a, row_b))


# Planted fault: the load energy subtracted twice

LOAD_TWICE = ROOT / "tests" / "faults" / "load_energy_twice.patch"


def test_load_energy_twice_moves_every_charging_point_past_the_bound(bench, tmp_path):
    head = LOAD_TWICE.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()
    patched = patched_module(tmp_path, ROOT / "elkin" / "energy.py", LOAD_TWICE, "energy_load_twice")
    rising = next(arc for arc in arcs.arcs_of(bench.cell) if arc.out_edge == "rise")
    before, after = statics(bench, rising)
    for slew, load in POINTS:
        record = bench.results[(rising, slew, load)]
        product = energy.internal_energy(record, bench.vdd, before, after)
        faulty = patched.internal_energy(record, bench.vdd, before, after)
        bound = max(0.05 * abs(product), 0.5e-15)
        print(f"inv_x1 rising output, slew {slew} ns, load {load} pF: {product * 1e15:.3f} fJ, with the fault "
              f"{faulty * 1e15:.3f} fJ, bound {bound * 1e15:.3f} fJ")
        assert abs(faulty - product) > bound


# Planted fault: rise and fall energy of nand3_x1 input C swapped

SWAPPED = ROOT / "tests" / "faults" / "rise_fall_swapped.patch"
SAMPLE = ROOT / "doc" / "samples" / "elkin_tt.lib"


def bench_points(slews, loads):
    """The energy bench's own points on an arc energy table of this grid."""
    from elkin.checks import energy_bench
    return energy_bench.table_points(types.SimpleNamespace(slews=slews, loads=loads, hidden=False))


def test_swapped_input_rise_and_fall_differ_past_the_bound(tmp_path_factory, fit_params):
    from liberty.parser import parse_liberty
    head = SWAPPED.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()

    # Read nand3_x1's grid from the committed sample library
    library = parse_liberty(SAMPLE.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]) == "nand3_x1")
    output = next(group for group in cell.get_groups("pin") if str(group.args[0]) == "Y")
    power = next(group for group in output.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "C")
    table = power.get_groups("rise_power")[0]
    slews, loads = list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])
    points = bench_points(slews, loads)
    print(f"nand3_x1 grid {len(slews)} by {len(loads)}, points {points}")

    setup = fitted_setup(tmp_path_factory.mktemp("swapped"), fit_params)
    bench = arcs.Bench(setup, Engine(jobs=2, build=setup.root, progress=False), cells.topology("nand3_x1"))
    chosen = [arc for arc in arcs.arcs_of(bench.cell) if arc.pin == "C"]
    bench.ensure([(arc, slew, load) for arc in chosen for slew, load in points])
    for slew, load in points:
        found = {}
        for arc in chosen:
            before, after = statics(bench, arc)
            found[arc.out_edge] = energy.internal_energy(bench.results[(arc, slew, load)], bench.vdd, before, after)
        bound = max(0.05 * min(abs(value) for value in found.values()), 0.5e-15)
        print(f"nand3_x1 C at slew {slew:.4g} ns, load {load:.4g} pF: rise_power {found['rise'] * 1e15:.3f} fJ, "
              f"fall_power {found['fall'] * 1e15:.3f} fJ, bound {bound * 1e15:.3f} fJ")
        assert abs(found["rise"] - found["fall"]) > bound
