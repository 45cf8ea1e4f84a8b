# Batched arc sessions, side states and the portable cache

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from elkin import arcs, cells, engine
from elkin.config import ConfigError
from elkin.engine import Engine, SimulationError
from helpers import fitted_setup

ROOT = Path(__file__).resolve().parent.parent
POINT = (0.18, 0.0173)


@pytest.fixture(scope="module")
def setup(tmp_path_factory, fit_params):
    return fitted_setup(tmp_path_factory.mktemp("batch"), fit_params)


def bench_of(setup, name, build, **options):
    pool = Engine(jobs=2, build=build, progress=False, **options)
    return arcs.Bench(setup, pool, cells.topology(name))


def cache_names(build):
    folder = Path(build) / "cache"
    return sorted(path.name for path in folder.iterdir()) if folder.is_dir() else []


# Batched against separate sessions

@pytest.mark.parametrize("name", ["inv_x1", "nand3_x1"])
def test_batched_session_prints_what_separate_sessions_print(setup, tmp_path, name):
    batched = bench_of(setup, name, tmp_path / "batched")
    every = arcs.arcs_of(batched.cell)
    chosen = every[-1]
    slew, load = POINT
    wanted = [(arc, slew, load) for arc in every] + [(chosen, 0.55, 0.0503)]
    batched.ensure(wanted)
    assert batched.pool.simulated == 1
    print(f"{name}: {len(wanted)} points and the static states in one session; {batched.pool.summary()}")

    # A session that loads the kit's models reports seconds of loading, less than its whole CPU
    assert 1.0 < batched.pool.load_cpu < batched.pool.session_cpu

    alone = bench_of(setup, name, tmp_path / "alone")
    alone.leakage()
    alone.ensure([(chosen, slew, load)])
    assert alone.pool.simulated == 2
    first = batched.results[(chosen, slew, load)]
    second = alone.results[(chosen, slew, load)]
    for figure in ("delay", "slew"):
        one, other = batched.figures(chosen, slew, load)[figure], alone.figures(chosen, slew, load)[figure]
        print(f"{chosen.label} {figure}: batched {one * 1e12:.4f} ps, alone {other * 1e12:.4f} ps")
        assert one == pytest.approx(other, rel=1e-4, abs=0.01e-12)
    for figure in ("qvpwr", "qload", "qin"):
        print(f"{chosen.label} {figure}: batched {first[figure]:.6e}, alone {second[figure]:.6e}")
        assert first[figure] == pytest.approx(second[figure], rel=1e-3, abs=1e-18)
    for state, current in alone.leakage().items():
        assert batched.leakage()[state] == pytest.approx(current, rel=1e-2)


def test_failed_point_fails_the_session_and_caches_nothing(setup, tmp_path, monkeypatch):
    bench = bench_of(setup, "nand3_x1", tmp_path)
    every = arcs.arcs_of(bench.cell)
    broken = every[3]
    original = bench.timing

    # End one point's transient before its measured edge, so its output crossing is never found
    def short(slew, load, stretch, edge, timing_only=False, until=None):
        times = original(slew, load, stretch, edge, timing_only, until)
        if (slew, load) == (0.08, 0.0173) and edge == broken.edge:
            stop = float(times["edge"]) - 0.05e-9
            times = {**times, "stop": f"{stop:.6e}", "end": f"{stop - 1e-13:.6e}"}
        return times

    monkeypatch.setattr(bench, "timing", short)
    wanted = [(arc, slew, 0.0173) for arc in every for slew in (0.08, 0.35) if arc.edge != broken.edge or arc is broken]
    with pytest.raises(SimulationError) as caught:
        bench.ensure(wanted)
    message = str(caught.value)
    print(message.splitlines()[0])
    assert f"{broken.label} slew 0.08 ns load 0.0173 pF" in message
    assert cache_names(tmp_path) == []
    assert bench.results == {}


# Splitting a pass

@pytest.mark.parametrize("count, jobs, sizes", [
    (399, 2, [399]),
    (400, 2, [200, 200]),
    (401, 2, [201, 200]),
    (1599, 8, [229] * 6 + [225]),
    (1600, 8, [200] * 8),
    (5000, 2, [2500, 2500]),
    (12, 8, [12]),
])
def test_pass_split_keeps_sessions_full_and_workers_busy(count, jobs, sizes):
    chunks = arcs.split(list(range(count)), jobs)
    print(f"{count} transients on {jobs} workers: sessions of {[len(chunk) for chunk in chunks]}")
    assert [len(chunk) for chunk in chunks] == sizes
    assert [item for chunk in chunks for item in chunk] == list(range(count))


@pytest.mark.parametrize("count, jobs, sizes", [
    (599, 2, [599]),
    (600, 2, [600]),
    (1199, 2, [1199]),
    (1200, 2, [600, 600]),
])
def test_points_weighted_a_third_fill_sessions_three_times_larger(count, jobs, sizes):
    chunks = arcs.split([(index, True) for index in range(count)], jobs, weight=lambda item: 1 / 3)
    print(f"{count} timing-only transients on {jobs} workers: sessions of {[len(chunk) for chunk in chunks]}")
    assert [len(chunk) for chunk in chunks] == sizes


# Side states

def listed(cell):
    return sorted((arc.pin, arc.edge, arc.side, arc.out_edge) for arc in arcs.arcs_of(cell))


def test_aoi21_side_states_by_hand():
    cell = cells.topology("aoi21_x1")
    hand = [("A1", "rise", (("A2", 1), ("B1", 0)), "fall"), ("A1", "fall", (("A2", 1), ("B1", 0)), "rise"),
            ("A2", "rise", (("A1", 1), ("B1", 0)), "fall"), ("A2", "fall", (("A1", 1), ("B1", 0)), "rise")]
    for a1, a2 in ((0, 0), (0, 1), (1, 0)):
        side = (("A1", a1), ("A2", a2))
        hand += [("B1", "rise", side, "fall"), ("B1", "fall", side, "rise")]
    print("aoi21_x1 arcs:", listed(cell))
    assert listed(cell) == sorted(hand)
    assert arcs.sense(cell, "B1") == "negative_unate"


def test_mux2_side_states_by_hand():
    cell = cells.topology("mux2_x1")
    hand = []
    for other in (0, 1):
        hand += [("A0", "rise", (("A1", other), ("S", 0)), "rise"), ("A0", "fall", (("A1", other), ("S", 0)), "fall"),
                 ("A1", "rise", (("A0", other), ("S", 1)), "rise"), ("A1", "fall", (("A0", other), ("S", 1)), "fall")]
    hand += [("S", "rise", (("A0", 0), ("A1", 1)), "rise"), ("S", "fall", (("A0", 0), ("A1", 1)), "fall"),
             ("S", "rise", (("A0", 1), ("A1", 0)), "fall"), ("S", "fall", (("A0", 1), ("A1", 0)), "rise")]
    print("mux2_x1 arcs:", listed(cell))
    assert listed(cell) == sorted(hand)
    assert [arcs.sense(cell, pin) for pin in ("A0", "A1", "S")] == ["positive_unate", "positive_unate", "non_unate"]


@pytest.mark.parametrize("name, pin, side", [
    ("aoi21_x1", "B1", {"A1": 1, "A2": 1}),
    ("aoi21_x1", "A1", {"A2": 0, "B1": 0}),
    ("mux2_x1", "S", {"A0": 1, "A1": 1}),
    ("mux2_x1", "A0", {"A1": 0, "S": 1}),
])
def test_state_that_does_not_sensitise_is_refused(name, pin, side):
    with pytest.raises(ConfigError, match="sensitises no arc") as caught:
        arcs.arc_at(cells.topology(name), pin, "rise", side.items())
    print(caught.value)


@pytest.mark.parametrize("side, cause", [({"A1": 1}, "side state sets"), ({"A1": 1, "A2": 2}, "side state sets"),
                                         ({"A1": 1, "A2": 0, "B1": 0}, "side state sets")])
def test_garbled_side_state_is_refused(side, cause):
    with pytest.raises(ConfigError, match=cause):
        arcs.arc_at(cells.topology("aoi21_x1"), "B1", "fall", side.items())


# Cache keys and the cache-only mode

COPIED = ("elkin", "decks", "cells", "config")

RUNNER = """
import json, sys
from elkin import arcs, cells, config
from elkin.engine import Engine
setup = config.load(root=sys.argv[1])
pool = Engine(jobs=1, build=sys.argv[2], progress=False, cache_only=sys.argv[3] == "only")
bench = arcs.Bench(setup, pool, cells.topology("inv_x1"))
bench.ensure([(arc, 0.08, 0.0173) for arc in arcs.arcs_of(bench.cell)])
print(json.dumps({"simulated": pool.simulated, "cached": pool.cached, "root": str(arcs.engine.ROOT)}))
"""


def run_in(folder, setup, build, mode):
    result = subprocess.run([sys.executable, "-c", RUNNER, str(setup.root), str(build), mode], cwd=folder,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(folder)})
    print(f"run in {folder} ({mode}): {result.stdout.strip() or result.stderr.strip().splitlines()[-1]}")
    return result


def test_copy_of_the_project_hits_the_cache_only(setup, tmp_path):
    build = tmp_path / "build"
    first = run_in(ROOT, setup, build, "simulate")
    assert first.returncode == 0, first.stderr
    assert json.loads(first.stdout)["simulated"] == 1

    copy = tmp_path / "copy"
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    second = run_in(copy, setup, build, "only")
    assert second.returncode == 0, second.stderr
    found = json.loads(second.stdout)
    assert found["root"] == str(copy)
    assert (found["simulated"], found["cached"]) == (0, 1)


def test_cache_only_fails_on_a_miss_naming_the_deck(setup, tmp_path):
    bench = bench_of(setup, "inv_x1", tmp_path, cache_only=True)
    with pytest.raises(SimulationError, match="inv_x1 grid 1/1: not in the cache") as caught:
        bench.ensure([(arc, 0.08, 0.0173) for arc in arcs.arcs_of(bench.cell)])
    print(caught.value)
    assert bench.pool.simulated == 0 and cache_names(tmp_path) == []


def test_key_holds_no_project_root(monkeypatch, tmp_path):
    netlist = ROOT / "cells" / "inv_x1.spice"
    deck = f'* key probe\n.include "{netlist}"\n.end\n'
    before = engine.deck_key(deck)
    copy = tmp_path / "elsewhere"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(netlist, copy / "cells" / "inv_x1.spice")
    monkeypatch.setattr(engine, "ROOT", copy)
    moved = deck.replace(str(ROOT), str(copy))
    print(f"key at {ROOT}: {before[:16]}, at {copy}: {engine.deck_key(moved)[:16]}")
    assert engine.deck_key(moved) == before

    # The included file is still hashed by content
    (copy / "cells" / "inv_x1.spice").write_text(netlist.read_text().replace("w=0.65", "w=0.66"))
    assert engine.deck_key(moved) != before


def test_model_load_cpu_is_read_from_each_session():
    text = engine.timed("* title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert text.splitlines()[3] == f"shell sh {engine.LOAD_CPU_FILE}"
    assert engine.timed("* no control\n.end\n") == "* no control\n.end\n"
    run = engine.Run("synthetic", "")
    # 684 user and 12 system ticks at 100 a second
    assert engine.load_cpu(run, "x\nelkin_load_cpu ngspice 684 12 100\ny\n") == pytest.approx(6.96)
    assert engine.load_cpu(run, "elkin_load_cpu ngspice 12 684 1000\n") == pytest.approx(0.696)


@pytest.mark.parametrize("log, cause", [
    ("vdd = 1.8\n", "printed 0 'elkin_load_cpu' lines"),
    ("elkin_load_cpu ngspice 684 100\n", "garbled 'elkin_load_cpu' line: elkin_load_cpu ngspice 684 100"),
    ("elkin_load_cpu ngspice 6.84 0 100\n", "garbled 'elkin_load_cpu' line: elkin_load_cpu ngspice 6.84 0 100"),
    ("elkin_load_cpu ngspice 1 2 100\nelkin_load_cpu ngspice 1 2 100\n", "printed 2"),
    ("elkin_load_cpu python3 684 12 100\n", "not of ngspice"),
    ("elkin_load_cpu ngspice 684 12 0\n", "0 clock ticks"),
])
def test_missing_or_garbled_load_cpu_fails(log, cause):
    with pytest.raises(SimulationError, match="synthetic: ") as caught:
        engine.load_cpu(engine.Run("synthetic", ""), log)
    print(f"{log.strip()!r}: {caught.value}")
    assert cause in str(caught.value)


def test_load_cpu_against_the_session_rusage(tmp_path):
    # A second measurement of the same figure: a session that only loads the kit's models and solves one
    # operating point spends nearly all its CPU on loading, which the parent reads from the kernel's rusage.
    # ngspice's own "Netlist loading time" is wall time, which a busy machine makes larger than the CPU.
    deck = ("* load only\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            "v1 a 0 1.8\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            ".control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    # The session shares its core with a busy process, as on a loaded machine, where the wall time is
    # about twice the CPU
    pool = Engine(jobs=1, build=tmp_path, progress=False)
    kept = os.sched_getaffinity(0)
    core = min(kept)
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    try:
        os.sched_setaffinity(busy.pid, {core})
        os.sched_setaffinity(0, {core})
        started = time.time()
        pool.run_all([engine.Run("load_only", deck, expected=("va",))])
        wall = time.time() - started
    finally:
        os.sched_setaffinity(0, kept)
        busy.kill()
        busy.wait()
    print(f"model loading {pool.load_cpu:.2f} s of {pool.session_cpu:.2f} s session CPU, {wall:.1f} s wall")
    assert 1.0 < pool.load_cpu <= pool.session_cpu
    assert pool.load_cpu > 0.9 * pool.session_cpu
