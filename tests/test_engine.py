# ngspice engine

import math
import shutil
from pathlib import Path

import pytest

from elkin import engine
from elkin.engine import Engine, Run, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "engine"
NETLIST = CASES / "divider.spice"


def render(template, **context):
    return engine.render(template, folder=CASES, **context)


def divider(vin=1.0, netlist=NETLIST, options="reltol=1e-4", temp=25, step="100p"):
    deck = render("divider.sp", vin=vin, netlist=netlist, options=options, temp=temp, step=step)
    return Run(f"divider_{vin:g}v".replace(".", "p"), deck, expected=("vout",))


def step(level):
    deck = render("step.sp", netlist=NETLIST, level=level)
    return Run(f"step_{level:g}v".replace(".", "p"), deck, expected=("tcross",))


def case(name, *expected):
    return Run(name, (CASES / f"{name}.sp").read_text(), expected=expected)


def names(folder):
    return sorted(path.name for path in folder.iterdir()) if folder.is_dir() else []


def failure(pool, run):
    with pytest.raises(SimulationError) as caught:
        pool.run_all([run])
    message = str(caught.value)
    print(f"{run.name}: {message.splitlines()[0]}")
    return message


def version_only(folder):
    """A PATH folder whose ngspice gives the real version line and refuses every simulation."""
    real = shutil.which("ngspice")
    assert real, "ngspice must be on PATH for the engine tests"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then exec "{real}" --version; fi\n'
                      f'echo "Error: simulation attempted"\nexit 3\n')
    script.chmod(0o755)
    return folder


@pytest.fixture
def pool(tmp_path):
    return Engine(jobs=2, build=tmp_path, progress=False)


# Failed runs

def test_failed_measurement_names_deck_and_measurement(tmp_path, pool):
    message = failure(pool, step(0.9))
    assert message.startswith("step_0p9v:")
    assert "tcross" in message
    assert names(tmp_path / "cache") == []

    # Keep the deck and log of the failure for inspection
    kept = list((tmp_path / "failed").iterdir())
    assert len(kept) == 1
    assert names(kept[0]) == ["deck.sp", "run.log"]


def test_same_template_passes_below_the_swing(pool):
    result = pool.run_all([step(0.25)])[0]
    print(f"step_0p25v: tcross = {result['values']['tcross']:g} s")
    assert 1e-9 < result["values"]["tcross"] < 3e-9


def test_unknown_model_names_the_cause(pool):
    message = failure(pool, case("unknown_model", "vout"))
    assert message.startswith("unknown_model:")
    assert "could not find a valid modelname" in message
    assert "nosuchdiode" in message


def test_missing_node_names_the_line(pool):
    message = failure(pool, case("missing_node", "vout"))
    assert message.startswith("missing_node:")
    assert "vsense out" in message
    assert "Not enough parameters" in message


@pytest.mark.parametrize("name, missing", [
    ("missing_lib", "tests/cases/engine/nowhere/models.lib.spice"),
    ("missing_include", "tests/cases/engine/nowhere.spice"),
])
def test_missing_file_is_named(tmp_path, pool, name, missing):
    message = failure(pool, case(name, "vout"))
    assert missing in message
    assert "does not exist" in message

    # Refuse the deck before any ngspice starts
    assert names(tmp_path / "runs") == []
    assert names(tmp_path / "cache") == []


def test_missing_ngspice(tmp_path, pool, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    message = failure(pool, divider())
    assert "ngspice is not on PATH" in message


@pytest.mark.parametrize("name, printed", [("huge", "inf"), ("nothing", "nan")])
def test_non_finite_value_names_measurement(pool, name, printed):
    message = failure(pool, case("overflow", "level", name))
    assert message.startswith("overflow:")
    assert f"measurement {name} is not finite ({printed})" in message


def test_non_finite_point_value_names_point():
    run = Run("synthetic", "", expected=("vdd",), point_expected=("tdel",), points=2)
    log = "vdd = 1.8\npoint = 0\ntdel = 2.5e-11\npoint = 1\ntdel = -inf\n"
    with pytest.raises(SimulationError, match="synthetic: measurement tdel of point 1 is not finite"):
        engine.check(run, log, 0)


def test_missing_point_is_named():
    run = Run("synthetic", "", point_expected=("tdel",), points=3)
    log = "point = 0\ntdel = 2.5e-11\npoint = 1\ntdel = 3.1e-11\n"
    with pytest.raises(SimulationError, match="synthetic: point 2 printed nothing"):
        engine.check(run, log, 0)


def test_error_line_fails_a_clean_exit():
    run = Run("synthetic", "", expected=("vdd",))
    log = "vdd = 1.8\nError: no such vector vout\n"
    with pytest.raises(SimulationError, match="synthetic: ngspice reported an error: Error: no such vector vout"):
        engine.check(run, log, 0)


# Cache

def test_cache_written_only_on_success(tmp_path, pool, monkeypatch):
    cache = tmp_path / "cache"
    failure(pool, step(0.9))
    assert names(cache) == []

    good = divider(1.2)
    first = pool.run_all([good], label="divider")
    assert first[0]["values"]["vout"] == pytest.approx(0.6)
    assert names(cache) == [f"{good.key()}.json"]
    assert (pool.simulated, pool.cached) == (1, 0)

    # Leave ngspice able to give the version line the key needs, but unable to simulate
    monkeypatch.setenv("PATH", str(version_only(tmp_path / "bin")))
    second = pool.run_all([good], label="divider")
    print(f"second run: {pool.cached} cached, {pool.simulated} simulated")
    assert second[0]["values"] == first[0]["values"]
    assert (pool.simulated, pool.cached) == (1, 1)
    assert names(cache) == [f"{good.key()}.json"]

    # Show that a deck not in the cache would have needed the refused simulation
    message = failure(pool, divider(1.4))
    assert "status 3" in message
    assert names(cache) == [f"{good.key()}.json"]


def test_key_follows_header_lines():
    base = divider().key()
    assert divider().key() == base
    assert divider(temp=26).key() != base
    assert divider(options="reltol=1e-3").key() != base
    assert divider(options="reltol=1e-4 method=gear").key() != base
    print(f"header key {base[:12]}")


def test_key_follows_included_netlist(tmp_path):
    netlist = tmp_path / "divider.spice"
    text = NETLIST.read_text()
    deck = divider(netlist=netlist).deck
    netlist.write_text(text)
    before = engine.deck_key(deck)

    # Change one character and keep the length, then put the text back
    netlist.write_text(text.replace("r2 out 0 1k", "r2 out 0 2k"))
    changed = engine.deck_key(deck)
    netlist.write_text(text)
    restored = engine.deck_key(deck)

    print(f"netlist keys {before[:12]} {changed[:12]} {restored[:12]}")
    assert changed != before
    assert restored == before


def test_key_follows_library_sections(tmp_path):
    (tmp_path / "corner.spice").write_text(".param rscale=1\n")
    (tmp_path / "models.lib.spice").write_text('.lib tt\n.include "corner.spice"\n.endl tt\n')
    deck = f'* Library section\n.lib "{tmp_path / "models.lib.spice"}" tt\nr1 a 0 {{rscale}}\n.end\n'
    found = engine.included_files(deck)
    assert [path.name for path in found] == ["models.lib.spice", "corner.spice"]

    before = engine.deck_key(deck)
    (tmp_path / "corner.spice").write_text(".param rscale=2\n")
    assert engine.deck_key(deck) != before


# Worker pool

def test_pool_keeps_order_and_own_folders(tmp_path, pool):
    # Make the first deck the slowest, so the others finish before it
    runs = [divider(vin, step="2p" if index == 0 else "100p") for index, vin in enumerate((0.4, 0.8, 1.2, 1.6))]
    results = pool.run_all(runs, label="divider")
    outputs = [result["values"]["vout"] for result in results]
    print(f"outputs {outputs}")
    assert outputs == pytest.approx([0.2, 0.4, 0.6, 0.8])

    folders = tmp_path / "runs"
    assert names(folders) == ["w00", "w01"]
    for folder in folders.iterdir():
        assert names(folder) == [".spiceinit", "deck.sp", "run.log"]
    last = {(folders / name / "deck.sp").read_text() for name in ("w00", "w01")}
    assert len(last) == 2
    assert last <= {engine.timed(run.deck) for run in runs}
    assert len(names(tmp_path / "cache")) == 4


@pytest.mark.parametrize("stage_asks_first", [False, True])
def test_waiting_stage_goes_ahead_of_background_sessions(tmp_path, monkeypatch, stage_asks_first):
    import threading
    import time
    pool = Engine(jobs=1, build=tmp_path, progress=False)
    started = []
    release = threading.Event()
    original = pool.execute

    # Hold the first session until both others wait for its worker
    def execute(run, folder):
        started.append(run.name)
        if len(started) == 1:
            assert release.wait(20), "the first session was never released"
        return original(run, folder)

    monkeypatch.setattr(pool, "execute", execute)

    def waiting(count):
        for _ in range(2000):
            if len(pool._waiting) >= count:
                return
            time.sleep(0.01)
        raise AssertionError(f"only {len(pool._waiting)} sessions wait")

    first = threading.Thread(target=pool.run_all, args=([divider(0.4)],), kwargs={"priority": 1})
    second = threading.Thread(target=pool.run_all, args=([divider(0.8)],), kwargs={"priority": 1})
    stage = threading.Thread(target=pool.run_all, args=([divider(1.2)],))
    first.start()
    waiting(0)
    while not started:
        time.sleep(0.01)
    # Count the waiting sessions before each start: a thread that is
    # quick to queue would otherwise be counted in its own target
    for count, thread in enumerate((stage, second) if stage_asks_first else (second, stage), start=1):
        thread.start()
        waiting(count)
    release.set()
    for thread in (first, second, stage):
        thread.join()
    print(f"sessions started in the order {started}")
    assert started == ["divider_0p4v", "divider_1p2v", "divider_0p8v"]


# Parsing

def test_parse_keeps_points_apart():
    log = "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "vdd = 1.8",
        "Ileak = -2.5e-12",
        "point = 0",
        "tdel                =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09",
        "tdel = 7.344776e-10",
        "point = 1",
        "tdel = 8.1e-10",
        "tdel = 1.2e-11 targ= 3e-9 trig= 2e-9",
        "qvpwr = -nan",
        "No. of Data Rows : 1020",
    ])
    values, points = engine.parse(log)
    assert values == {"vdd": 1.8, "ileak": -2.5e-12}
    assert sorted(points) == [0, 1]
    assert points[0] == {"tdel": 7.344776e-10}
    assert points[1]["tdel"] == 8.1e-10
    assert math.isnan(points[1]["qvpwr"])
    assert sorted(points[1]) == ["qvpwr", "tdel"]


def test_parse_ignores_meas_trig_targ_line():
    values, points = engine.parse("tdel = 1.2e-11 targ= 3e-9 trig= 2e-9\n")
    assert values == {} and points == {}


# Data files

def data_run(template="data_divider.sp", rows=11, **context):
    deck = render(template, netlist=NETLIST, **context)
    return Run(template.removesuffix(".sp"), deck, expected=("swept",), files={"divider.txt": rows})


def test_missing_data_file_is_named(tmp_path, pool):
    message = failure(pool, data_run(file="elsewhere.txt", step=0.1))
    assert message.startswith("data_divider:")
    assert "data file divider.txt was not written" in message
    assert names(tmp_path / "cache") == []


@pytest.mark.parametrize("rows", [10, 12])
def test_wrong_row_count_fails(tmp_path, pool, rows):
    message = failure(pool, data_run(rows=rows, file="divider.txt", step=0.1))
    assert f"data file divider.txt holds 11 rows, not {rows}" in message
    assert names(tmp_path / "cache") == []


@pytest.mark.parametrize("template, rows, cause", [
    ("data_overflow.sp", 11, "line 3 is short or not finite"),
    ("data_garbled.sp", 2, "line 3 is not numeric"),
])
def test_bad_data_value_fails(tmp_path, pool, template, rows, cause):
    message = failure(pool, data_run(template, rows=rows))
    assert f"data file divider.txt {cause}" in message
    assert names(tmp_path / "cache") == []


def test_good_data_file_is_cached_unchanged(tmp_path, pool, monkeypatch):
    good = data_run(file="divider.txt", step=0.1)
    first = pool.run_all([good], label="divider data")[0]
    text = first["files"]["divider.txt"]
    assert text == (tmp_path / "runs" / "w00" / "divider.txt").read_text()

    # Check the divider ratio in every written row
    rows = [[float(word) for word in line.split()] for line in text.splitlines()[1:]]
    print(f"divider.txt: {len(rows)} rows, last {rows[-1]}")
    assert len(rows) == 11
    for sweep, vin, vout in rows:
        assert vin == pytest.approx(sweep, abs=1e-12)
        assert vout == pytest.approx(vin / 2, rel=1e-6, abs=1e-12)
    assert names(tmp_path / "cache") == [f"{good.key()}.json"]

    # Read it back with ngspice unable to simulate
    monkeypatch.setenv("PATH", str(version_only(tmp_path / "bin")))
    second = pool.run_all([good], label="divider data")[0]
    print(f"second run: {pool.cached} cached, {pool.simulated} simulated")
    assert (pool.simulated, pool.cached) == (1, 1)
    assert second["files"] == first["files"]
    assert second["values"] == first["values"]
