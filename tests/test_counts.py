# ngspice counts

import json
import subprocess

import pytest

from elkin import counts, engine
from elkin.engine import Engine, Run, SimulationError

from test_engine import CASES, NETLIST

READING = ("elkin_counts\nTotal iterations = {0}\n\nTransient iterations = {1}\n\nAccepted timepoints = {2}\n\n"
           "Rejected timepoints = {3}\n")


def reading(*values):
    return READING.format(*values)


def deck(body, title="counts probe"):
    """A deck of the divider netlist whose control block is the body given."""
    return (f"* {title}\n.include \"{NETLIST}\"\nvin in 0 pwl(0 0 1n 0 1.1n 1)\n"
            f".control\n{body}\nquit\n.endc\n.end\n")


def printed(text, folder):
    """The counts that ngspice prints at the end of a deck run on its own, outside the engine."""
    path = folder / "alone.sp"
    path.write_text(text.replace("quit\n", f"{counts.reading_lines()}\nquit\n"))
    log = subprocess.run([engine.ngspice(), "-b", path.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL).stdout
    found = [value for kind, value in counts.readings(log) if kind == "counts"]
    assert len(found) == 1, log
    return found[0]


# Reader

def test_two_good_readings_of_one_circuit_are_booked_as_their_difference():
    log = f"point = 0\n{counts.RESET_MARKER}\n{reading(40, 30, 12, 1)}point = 1\n{reading(55, 30, 12, 1)}"
    booked = counts.book(log, points=2)
    print(f"booked {booked}")
    assert booked == {"session": [0, 0, 0, 0], "points": {"0": [55, 30, 12, 1]}}


def test_readings_either_side_of_a_reset_go_to_their_own_points():
    log = (f"point = 0\n{counts.RESET_MARKER}\n{reading(40, 30, 12, 1)}point = 1\n{counts.RESET_MARKER}\n"
           f"{reading(7, 4, 2, 0)}")
    booked = counts.book(log, points=2)
    print(f"booked {booked}")
    assert booked["points"] == {"0": [40, 30, 12, 1], "1": [7, 4, 2, 0]}


@pytest.mark.parametrize("log, cause", [
    ("vout = 1\n", "printed no 'elkin_counts' reading"),
    (reading(40, 30, 12, 1).replace("Transient iterations = 30\n", ""), "count 'Transient iterations' is missing"),
    (reading(40, 30, 12, 1) + "Rejected timepoints = 1\n", "count 'Rejected timepoints' is repeated"),
    (reading(40, 30, 12, 1) + "Total iterations = 40\n", "count 'Total iterations' is repeated"),
    (reading(40, 30, "12.5", 1), "count 'Accepted timepoints' is not a whole number"),
    (reading(40, 30, 12, -1), "count 'Rejected timepoints' is not a whole number"),
    (reading(40, 30, 12, "nan"), "count 'Rejected timepoints' is not a whole number"),
    (reading(40, 30, 12, 1) + reading(39, 30, 12, 1), "counts fell between two readings"),
    (f"point = 3\n{counts.RESET_MARKER}\n{reading(1, 0, 0, 0)}", "booked to point 3, but the deck has 2 points"),
])
def test_missing_or_garbled_counts_fail_the_session_naming_the_deck(log, cause):
    with pytest.raises(SimulationError, match="^synthetic: ") as caught:
        engine.booked(Run("synthetic", "", points=2), log)
    print(f"{cause}: {caught.value}")
    assert cause in str(caught.value)


def test_stamp_reads_before_each_reset_and_once_at_the_end():
    text = counts.stamp(".control\nop\nreset\ntran 1p 1n\nquit\n.endc\n")
    print(text)
    lines = text.splitlines()
    assert lines.count(counts.MARKER.join(["echo ", ""])) == 2
    assert lines.index("reset") == lines.index(f"echo {counts.RESET_MARKER}") + 1
    assert lines[-3:] == [counts.COMMAND, "quit", ".endc"]
    # A block with no quit reads before its .endc, and nothing outside a control block is touched
    assert counts.stamp("reset\n.control\nop\n.endc\n").splitlines()[-2:] == [counts.COMMAND, ".endc"]
    assert counts.stamp("reset\n.control\nop\n.endc\n").splitlines()[0] == "reset"


# Against ngspice on its own

def test_engine_books_what_ngspice_prints_for_the_same_deck(tmp_path):
    text = deck("tran 10p 20n\nmeas tran vout find v(out) at=20n\nprint vout")
    pool = Engine(jobs=1, build=tmp_path / "build", progress=False)
    result = pool.run_all([Run("alone", text, expected=("vout",), kind="bench")])[0]
    alone = printed(text, tmp_path)
    print(f"engine {result['counts']}, ngspice alone {alone}, engine by kind {pool.counts}")
    assert result["counts"]["session"] == alone
    assert pool.counts["bench"]["iterations"] == alone[0] > 0
    assert pool.counts["bench"]["accepted"] == alone[2] > 0


@pytest.mark.parametrize("first", ["dc vin 0 1 0.05", "op"])
def test_two_analyses_between_resets_count_once_each(tmp_path, first):
    # A reading after each analysis would book the first analysis again with the second
    second = "tran 10p 20n\nmeas tran vout find v(out) at=20n\nprint vout"
    pool = Engine(jobs=1, build=tmp_path / "build", progress=False)
    together = deck(f"echo point = 0\nreset\n{first}\n{second}", title="together")
    apart = [deck(f"{first}\nlet vout = 1\nprint vout", title="first alone"), deck(second, title="second alone")]
    runs = [Run("together", together, point_expected=("vout",), points=1),
            Run("first alone", apart[0], expected=("vout",)), Run("second alone", apart[1], expected=("vout",))]
    results = pool.run_all(runs)
    joint = results[0]["counts"]["points"]["0"]
    summed = [a + b for a, b in zip(results[1]["counts"]["session"], results[2]["counts"]["session"])]
    doubled = [a + b for a, b in zip(summed, results[1]["counts"]["session"])]
    print(f"{first} then tran: together {joint}, apart {summed}, a reading after each analysis {doubled}")
    assert joint == summed
    assert joint[0] != doubled[0]


def test_counts_are_cached_and_read_back(tmp_path):
    text = deck("tran 10p 20n\nmeas tran vout find v(out) at=20n\nprint vout")
    run = Run("cached", text, expected=("vout",))
    first = Engine(jobs=1, build=tmp_path, progress=False).run_all([run])[0]
    again = Engine(jobs=1, build=tmp_path, progress=False, cache_only=True)
    second = again.run_all([run])[0]
    print(f"fresh {first['counts']}, cached {second['counts']}")
    assert second["counts"] == first["counts"]
    # Only simulated sessions are summed
    assert again.counts == {}
    stored = json.loads(next((tmp_path / "cache").glob("*.json")).read_text())
    assert stored["counts"] == first["counts"]


def test_kinds_follow_the_points(tmp_path):
    result = {"session": [3, 0, 0, 0], "points": {"0": [10, 8, 4, 0], "1": [20, 16, 8, 1]}}
    found = counts.by_kind(result, "grid", ("leakage", "pilot"))
    print(found)
    assert found["grid"]["iterations"] == 3 and found["grid"]["points"] == 0
    assert found["leakage"]["iterations"] == 10 and found["pilot"]["rejected"] == 1
    assert counts.totals(found)["iterations"] == 33


def test_ledger_holds_the_process_counts(tmp_path, monkeypatch):
    monkeypatch.setenv(counts.PART_ENV, "tests")
    path = counts.write_ledger(tmp_path)
    entry = json.loads(path.read_text())
    print(f"ledger {path.name}: {entry}")
    assert entry["part"] == "tests" and path.name.startswith("tests-")
    assert set(entry) >= {"sessions", "counts"}

