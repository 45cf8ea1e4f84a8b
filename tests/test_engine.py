# ngspice engine

import fcntl
import json
import math
import os
import shutil
import subprocess
import sys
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


def test_builds_share_a_cache_folder(tmp_path):
    shared = tmp_path / "shared"
    first = Engine(jobs=1, build=tmp_path / "first", cache=shared, progress=False)
    second = Engine(jobs=1, build=tmp_path / "second", cache=shared, progress=False)
    good = divider(1.2)
    assert not first.holds([good])
    first.run_all([good], label="divider")
    assert names(shared) == [f"{good.key()}.json"]
    assert names(tmp_path / "first") == ["runs"]

    # Read the first build's session back in the second, which simulates nothing
    assert second.holds([good]) and not second.holds([good, divider(1.4)])
    found = second.run_all([good], label="divider")
    print(f"second build: {second.cached} cached, {second.simulated} simulated")
    assert found[0]["values"]["vout"] == pytest.approx(0.6)
    assert (second.simulated, second.cached) == (0, 1)
    assert not (tmp_path / "second").exists()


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

    # Find the lock file that claims each folder beside it
    folders = tmp_path / "runs"
    assert names(folders) == ["w00", "w00.lock", "w01", "w01.lock"]
    for name in ("w00", "w01"):
        assert names(folders / name) == [".spiceinit", "deck.sp", engine.LOAD_CPU_FILE, "run.log"]
    last = {(folders / name / "deck.sp").read_text() for name in ("w00", "w01")}
    assert len(last) == 2
    assert last <= {engine.timed(run.deck, run) for run in runs}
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


# Deck identity

def identity(run):
    return f"{engine.IDENTITY} {run.key()[:16]} {engine.label(run.name)}"


def test_every_deck_echoes_its_identity(tmp_path, pool):
    run = divider(0.4)
    result = pool.run_all([run])[0]
    log = (tmp_path / "runs" / "w00" / "run.log").read_text()
    print(f"{run.name}: log line '{identity(run)}'")
    assert identity(run) in log.splitlines()
    assert result["values"]["vout"] == pytest.approx(0.2)


@pytest.mark.parametrize("name, echoed", [("divider (0.4 V), error; $HOME > out", "divider_0.4_V_error_HOME_out"),
                                          ("error", "error")])
def test_odd_run_name_is_echoed_as_one_word(tmp_path, pool, name, echoed):
    run = divider(0.4)
    run.name = name
    result = pool.run_all([run])[0]
    print(f"'{run.name}' echoed as {engine.label(run.name)}")
    assert engine.label(run.name) == echoed
    assert result["values"]["vout"] == pytest.approx(0.2)
    assert not (tmp_path / "runs" / "w00" / "out").exists()


def test_log_of_another_deck_is_refused(tmp_path, pool, monkeypatch):
    own, other = divider(0.4), divider(0.8)
    original = engine.timed

    # Run the other deck in this run's folder, as a second process sharing the folder would
    monkeypatch.setattr(engine, "timed", lambda deck, run=None: original(other.deck, other))
    message = failure(pool, own)
    assert message.startswith("divider_0p4v:")
    for run in (own, other):
        assert f"{run.name} (key {run.key()[:16]})" in message
    assert names(tmp_path / "cache") == []


def test_log_without_identity_is_refused(tmp_path, pool, monkeypatch):
    original = engine.timed
    monkeypatch.setattr(engine, "timed", lambda deck, run=None: original(deck))
    message = failure(pool, divider(0.4))
    assert "printed no deck identity" in message
    assert names(tmp_path / "cache") == []


KEY = "0123456789abcdef" + "0" * 48


@pytest.mark.parametrize("line, refusal", [
    ("elkin_deck 0123456789abcdef synthetic", None),
    ("elkin_deck 0123456789abcdee synthetic", "output of deck synthetic (key 0123456789abcdee)"),
    ("elkin_deck 0123456789abcdef synthetic2", "output of deck synthetic2 (key 0123456789abcdef)"),
    ("", "printed no deck identity"),
])
def test_identity_must_match_key_and_name(line, refusal):
    run = Run("synthetic", "print vdd", expected=("vdd",))
    log = f"{line}\nvdd = 1.8\n"
    print(f"identity '{line}': {refusal or 'accepted'}")
    if refusal is None:
        assert engine.check(run, log, 0, KEY)["values"] == {"vdd": 1.8}
        return
    with pytest.raises(SimulationError, match="synthetic: ") as caught:
        engine.check(run, log, 0, KEY)
    assert refusal in str(caught.value)
    assert "deck synthetic (key 0123456789abcdef)" in str(caught.value)


def test_deck_without_control_block_is_refused():
    run = Run("synthetic", "* no control\n.end\n")
    with pytest.raises(SimulationError, match="synthetic: the deck has no .control block"):
        engine.timed(run.deck, run)


# Unexpected measurement names

def ring(stages=5):
    nodes = [f"y{index}" for index in range(stages)]
    deck = engine.render("ring.sp", cell="inv_x1", stages=[f"x{index} {node}" for index, node in enumerate(nodes)],
                         fanout=1, includes=[], options="reltol=1e-4", vdd="1.8", loads=[], start="v(y0)=0",
                         saved="v(y0)", step="1p", stop="10n", output_level="0.9", input_level="0.9", slew_low="0.36",
                         slew_high="1.44", first=2, needed=4, nodes=nodes, probes=[], leave_low="0.018",
                         leave_high="1.782")
    return Run("inv_x1 ring", deck, expected=("rises",))


def ring_log(stages=5, extra=()):
    lines = ["rises = 6", "t_start = 1e-9", "t_end = 3e-9", "i_supply = -1e-5"]
    for index in range(stages):
        lines += [f"{kind}{index} = 2e-9" for kind in ("rise_in", "fall_in", "rise_out", "fall_out", "rise_low",
                                                      "rise_high", "fall_high", "fall_low")]
    return "\n".join(lines + list(extra)) + "\n"


def test_ring_output_of_its_own_stages_is_read():
    values = engine.check(ring(), ring_log(extra=["RISE_IN4 = 2.5e-9"]), 0)["values"]
    print(f"5-stage ring: {len(values)} figures read")
    assert len(values) == 44 and values["rise_in4"] == 2.5e-9


@pytest.mark.parametrize("extra", [["rise_in5 = 2e-9"], ["fall_out9 = 2e-9", "rise_in5 = 2e-9"]])
def test_ring_output_of_more_stages_is_refused(extra):
    with pytest.raises(SimulationError) as caught:
        engine.check(ring(), ring_log(extra=extra), 0)
    print(caught.value)
    names = sorted(line.split()[0] for line in extra)
    assert str(caught.value) == f"inv_x1 ring: the output holds measurements that its deck does not name: " \
                                f"{', '.join(names)}"


def test_unexpected_point_name_is_refused():
    run = Run("synthetic", "echo point = 0\nlet tdel = 1\nprint tdel\n", point_expected=("tdel",), points=1)
    assert engine.check(run, "point = 0\ntdel = 1\n", 0)["points"] == {"0": {"tdel": 1.0}}
    with pytest.raises(SimulationError, match="synthetic: .* does not name: tdelay$"):
        engine.check(run, "point = 0\ntdel = 1\ntdelay = 2\n", 0)


def test_unexpected_point_is_refused():
    run = Run("synthetic", "echo point = 0\nlet tdel = 1\nprint tdel\n", point_expected=("tdel",), points=1)
    with pytest.raises(SimulationError, match="synthetic: the output holds point 1, but the deck has 1 points"):
        engine.check(run, "point = 0\ntdel = 1\npoint = 1\ntdel = 1\n", 0)


def test_unexpected_name_is_not_cached(tmp_path, pool, monkeypatch):
    original = engine.parse

    # Add a figure to what ngspice printed
    def parse(text):
        values, points = original(text)
        return {**values, "rise_in5": 2e-9}, points

    monkeypatch.setattr(engine, "parse", parse)
    message = failure(pool, divider(0.4))
    assert "does not name: rise_in5" in message
    assert names(tmp_path / "cache") == []


# Unusable cache entries

def entry(pool, run, text):
    pool.cache.mkdir(parents=True, exist_ok=True)
    path = pool.cache / f"{run.key()}.json"
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


COUNTS = {"session": [5, 0, 0, 0], "points": {}}
GOOD = {"name": "divider_1p2v", "values": {"vout": 0.6}, "points": {}, "counts": COUNTS}


@pytest.mark.parametrize("text, cause", [
    (json.dumps(GOOD)[:30], "it is not JSON"),
    ("", "it is not JSON"),
    ("[0.6]", "it is not a JSON object"),
    ({"values": {"vout": 0.6}}, "it holds no points"),
    ({"points": {}}, "it holds no values"),
    ({"values": {}, "points": {}}, "measurement vout is missing"),
    ({"values": {"vout": math.nan}, "points": {}}, "measurement vout is not finite"),
    ({"values": {"vout": "0.6"}, "points": {}}, "its figure vout is not a number"),
    ({"values": {"vout": 0.6, "rise_in5": 1e-9}, "points": {}}, "its deck does not name: rise_in5"),
    ({"values": {"vout": 0.6}, "points": {"0": {"vout": 0.6}}}, "holds point 0, but the deck has 0 points"),
    ({"values": {"vout": 0.6}, "points": {}}, "its counts are missing or garbled"),
    ({**GOOD, "counts": {"session": [5, 0, 0], "points": {}}}, "its counts of session are garbled"),
    ({**GOOD, "counts": {"session": [5, 0, -1, 0], "points": {}}}, "its counts of session are garbled"),
    ({**GOOD, "counts": {"session": [5, 0, 0.5, 0], "points": {}}}, "its counts of session are garbled"),
    ({**GOOD, "counts": {"session": [5, 0, 0, 0], "points": {"0": [1, 0, 0, 0]}}}, "name point '0'"),
    ({**GOOD, "files": {"divider.txt": engine.pack("v(in)\n1\n")}}, "data files that its deck does not write"),
])
def test_bad_entry_fails_a_cache_only_run(tmp_path, text, cause):
    pool = Engine(jobs=1, build=tmp_path, progress=False, cache_only=True)
    run = divider(1.2)
    path = entry(pool, run, text)
    message = failure(pool, run)
    assert message.startswith(f"divider_1p2v: cache entry {path} cannot be used (")
    assert cause in message
    assert path.is_file() and not (tmp_path / "runs").exists()


def test_good_entry_is_read_without_run_folders(tmp_path):
    pool = Engine(jobs=1, build=tmp_path, progress=False, cache_only=True)
    run = divider(1.2)
    entry(pool, run, GOOD)
    result = pool.run_all([run])[0]
    print(f"cached {run.name}: {result}")
    assert result == {"values": {"vout": 0.6}, "points": {}, "counts": COUNTS}
    assert not (tmp_path / "runs").exists()


def rows(count):
    return "v(in) v(out)\n" + "".join(f"{index / 10:.1f} {index / 20:.2f}\n" for index in range(count))


@pytest.mark.parametrize("files, cause", [
    ({"divider.txt": engine.pack(rows(11))}, None),
    ({"divider.txt": engine.pack(rows(10))}, "data file divider.txt holds 10 rows, not 11"),
    ({"divider.txt": engine.pack(rows(12))}, "data file divider.txt holds 12 rows, not 11"),
    ({"divider.txt": "H4sIAAAA"}, "its data file divider.txt does not unpack"),
    ({"divider.txt": "not base64!"}, "its data file divider.txt does not unpack"),
    ({"divider.txt": 11}, "its data file divider.txt does not unpack"),
    ({}, "it holds no data file divider.txt"),
    ("divider.txt", "its data files are garbled"),
])
def test_cached_data_file_is_checked(tmp_path, files, cause):
    pool = Engine(jobs=1, build=tmp_path, progress=False, cache_only=True)
    run = data_run(file="divider.txt", step=0.1)
    entry(pool, run, {"values": {"swept": 1}, "points": {}, "files": files, "counts": COUNTS})
    print(f"data file entry: {cause or 'accepted'}")
    if cause is None:
        assert pool.run_all([run])[0]["files"] == {"divider.txt": rows(11)}
        return
    assert cause in failure(pool, run)


@pytest.mark.parametrize("text, cause", [
    (json.dumps(GOOD)[:30], "it is not JSON"),
    ({"values": {"vout": 0.6, "rise_in5": 1e-9}, "points": {}}, "its deck does not name: rise_in5"),
])
def test_bad_entry_is_set_aside_and_simulated_again(tmp_path, text, cause):
    lines = []
    pool = Engine(jobs=1, build=tmp_path, progress=False, log=lines.append)
    run = divider(1.2)
    path = entry(pool, run, text)
    path.with_name(f"{path.name}.bad").write_text("older")

    result = pool.run_all([run])[0]
    print("\n".join(lines))
    assert result["values"]["vout"] == pytest.approx(0.6)
    assert (pool.simulated, pool.cached) == (1, 0)
    assert len(lines) == 1
    assert lines[0].startswith(f"divider_1p2v: cache entry {path} cannot be used (")
    assert cause in lines[0] and lines[0].endswith("simulating the deck again")

    # Replace the older set-aside entry, and cache the new result
    assert path.with_name(f"{path.name}.bad").read_text() == (text if isinstance(text, str) else json.dumps(text))
    assert engine.cached(run, path.read_text())["values"]["vout"] == pytest.approx(0.6)


# Run folder claims

def child(code, *arguments):
    """A Python process on the worktree's elkin that prints one line and waits for its stdin to close."""
    return subprocess.Popen([sys.executable, "-c", code, *map(str, arguments)], cwd=ROOT, text=True,
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE)


def answer(process):
    line = process.stdout.readline()
    assert line, f"child {process.pid} printed nothing (status {process.poll()})"
    return line


def finish(process):
    process.stdin.close()
    assert process.wait(timeout=120) == 0


HOLDER = """
import os, sys
from elkin.engine import Engine
pool = Engine(jobs=1, build=sys.argv[1], progress=False)
pool.release(pool.acquire(0))
print(" ".join(folder.name for folder in pool.folders), flush=True)
sys.stdin.read()
"""

RUNNER = """
import json, sys, time
from pathlib import Path
from elkin.engine import Engine, Run
lines = []
pool = Engine(jobs=2, build=sys.argv[1], progress=False, log=lines.append)
run = Run(sys.argv[2], Path(sys.argv[3]).read_text(), expected=("vout",))
began = time.time()
result = pool.run_all([run])[0]
folders = [folder.name for folder in pool.folders]
print(json.dumps({"vout": result["values"]["vout"], "folders": folders, "log": lines, "began": began,
                  "ended": time.time()}), flush=True)
sys.stdin.read()
"""


def claimed(pool):
    pool.release(pool.acquire(0))
    return [folder.name for folder in pool.folders]


def test_second_engine_skips_held_folder(tmp_path):
    lines = []
    first = Engine(jobs=1, build=tmp_path, progress=False)
    second = Engine(jobs=1, build=tmp_path, progress=False, log=lines.append)
    third = Engine(jobs=2, build=tmp_path, progress=False, log=lines.append)
    assert claimed(first) == ["w00"]
    assert claimed(second) == ["w01"]
    assert claimed(third) == ["w02", "w03"]
    print("\n".join(lines))
    assert lines[0] == f"{tmp_path / 'runs'}: w00 (pid {os.getpid()}, this process) held by running processes, " \
                       f"so this run uses w01"
    assert "w00 (pid" in lines[1] and "w01 (pid" in lines[1] and lines[1].endswith("uses w02, w03")
    assert (tmp_path / "runs" / "w00.lock").read_text() == f"{os.getpid()}\n"


def test_gap_in_held_folders_is_used_first(tmp_path):
    (tmp_path / "runs").mkdir()
    with open(tmp_path / "runs" / "w01.lock", "a+") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        pool = Engine(jobs=2, build=tmp_path, progress=False, log=print)
        assert claimed(pool) == ["w00", "w02"]


def test_folder_of_another_process_is_skipped_until_it_ends(tmp_path):
    holder = child(HOLDER, tmp_path)
    assert answer(holder).split() == ["w00"]
    lines = []
    second = Engine(jobs=1, build=tmp_path, progress=False, log=lines.append)
    assert claimed(second) == ["w01"]
    print("\n".join(lines))
    assert lines == [f"{tmp_path / 'runs'}: w00 (pid {holder.pid}) held by running processes, so this run uses w01"]

    # Reuse w00 once its holder has exited
    finish(holder)
    lines.clear()
    third = Engine(jobs=1, build=tmp_path, progress=False, log=lines.append)
    assert claimed(third) == ["w00"] and lines == []


def test_ngspice_holds_its_folder_lock(tmp_path, pool, monkeypatch):
    real = shutil.which("ngspice")
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then exec "{real}" --version; fi\n'
                      f"sed -n 's/^echo \\(elkin_deck .*\\)/\\1/p' deck.sp\n"
                      f'for fd in /proc/$$/fd/*; do readlink "$fd"; done\n'
                      f'echo "elkin_load_cpu ngspice 1 0 100"\n'
                      f'echo "vout = 0.5"\n'
                      f'printf "elkin_counts\\nTotal iterations = 3\\nTransient iterations = 0\\n'
                      f'Accepted timepoints = 0\\nRejected timepoints = 0\\n"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    # List the files the session holds open
    assert pool.run_all([divider()])[0]["values"]["vout"] == 0.5
    held = (tmp_path / "runs" / "w00" / "run.log").read_text().splitlines()
    print(f"session holds {[line for line in held if line.endswith('.lock')]}")
    assert str(tmp_path / "runs" / "w00.lock") in held


def test_concurrent_processes_keep_own_folders_and_results(tmp_path):
    runs = [divider(0.4, step="1p"), divider(1.6, step="1p")]
    processes = []
    for index, run in enumerate(runs):
        deck = tmp_path / f"deck{index}.sp"
        deck.write_text(run.deck)
        processes.append(child(RUNNER, tmp_path / "build", run.name, deck))
    found = [json.loads(answer(process)) for process in processes]
    for process in processes:
        finish(process)
    overlap = min(item["ended"] for item in found) - max(item["began"] for item in found)
    for item in found:
        print(f"vout {item['vout']:g} V in {', '.join(item['folders'])} {item['log']}")
    print(f"sessions overlapped by {overlap:.2f} s")

    # Each process read its own output from its own folders
    assert [item["vout"] for item in found] == pytest.approx([0.2, 0.8])
    assert not set(found[0]["folders"]) & set(found[1]["folders"])
    for run, item in zip(runs, found):
        assert len(item["folders"]) == 2
        log = (tmp_path / "build" / "runs" / item["folders"][0] / "run.log").read_text()
        assert identity(run) in log.splitlines()
        cache = tmp_path / "build" / "cache" / f"{run.key()}.json"
        assert json.loads(cache.read_text())["values"]["vout"] == pytest.approx(item["vout"])
