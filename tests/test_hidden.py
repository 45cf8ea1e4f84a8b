# Hidden power: vectors, energy, Liberty groups and slow tails

import copy
import types
import math
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from elkin import arcs, cells, energy, liberty, tails, views
from elkin.config import ConfigError
from elkin.engine import Engine
from helpers import ROOT, fitted_setup, patched_module
from test_liberty import CORNER, NOTE, kit_liberty, synthetic_cells


def listed(cell):
    return sorted((vector.pin, vector.edge, vector.side) for vector in arcs.hidden_of(cell))


def hand(pin, sides):
    return sorted((pin, edge, tuple(sorted(side.items()))) for side in sides for edge in ("rise", "fall"))


def test_hidden_vectors_of_nand3_x1_and_aoi21_x1():
    print("hidden vectors against lists written from each cell's function")
    nand3 = (hand("A", [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}])
             + hand("B", [{"A": 0, "C": 0}, {"A": 0, "C": 1}, {"A": 1, "C": 0}])
             + hand("C", [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}]))
    assert listed(cells.topology("nand3_x1")) == sorted(nand3)

    # Y = !((A1 & A2) | B1)
    aoi21 = (hand("A1", [{"A2": 0, "B1": 0}, {"A2": 0, "B1": 1}, {"A2": 1, "B1": 1}])
             + hand("A2", [{"A1": 0, "B1": 0}, {"A1": 0, "B1": 1}, {"A1": 1, "B1": 1}])
             + hand("B1", [{"A1": 1, "A2": 1}]))
    assert listed(cells.topology("aoi21_x1")) == sorted(aoi21)
    assert listed(cells.topology("inv_x1")) == []


def test_state_that_moves_the_output_is_refused():
    cell = cells.topology("nand3_x1")
    with pytest.raises(ConfigError, match="moves Y") as caught:
        arcs.hidden_at(cell, "A", "rise", {"B": 1, "C": 1}.items())
    print(caught.value)
    with pytest.raises(ConfigError, match="sets each of B, C"):
        arcs.hidden_at(cell, "A", "rise", {"B": 0}.items())
    vector = arcs.hidden_at(cell, "A", "fall", {"B": 0, "C": 1}.items())
    assert (vector.level, vector.when, vector.state(1)) == (1, "!B&C", (("A", 1), ("B", 0), ("C", 1)))


@pytest.mark.parametrize("edge, before, after", [("rise", 2e-12, 3e-12), ("fall", 3e-12, 2e-12)])
def test_hidden_energy_arithmetic(edge, before, after):
    print(f"input {edge}: supply less load less leakage split at the input's 50 % crossing")
    record = {"qvpwr": 4.0e-15, "qload": -1e-17, "tin": 3.0e-9, "tstart": 2.99e-9, "tend": 8.0e-9}
    vdd = 1.8

    # The source delivers when its current is negative, so this vector hands 4 fC back to VPWR
    expected = -vdd * 4.0e-15 - 0.0 - vdd * (before * 0.01e-9 + after * 5.0e-9)
    found = energy.hidden_energy(record, vdd, before, after)
    print(f"{found * 1e15:.6f} fJ against {expected * 1e15:.6f} fJ")
    assert found == pytest.approx(expected, rel=1e-12)
    assert found < 0


# Liberty

def with_hidden(cell):
    cell = copy.deepcopy(cell)
    cell["hidden_power"] = [
        {"related_pin": "A", "when": "!B&!C", "index_1": [0.01, 0.5, 1.5],
         "rise_power": [-0.0089, -0.0087, -0.0086], "fall_power": [0.0089, 0.00892, 0.00893]},
        {"related_pin": "A", "when": "B&!C", "index_1": [0.01, 0.5, 1.5],
         "rise_power": [-0.0088, -0.0083, -0.0081], "fall_power": [0.0089, 0.0089, 0.0089]},
    ]
    return cell


def nand3_with_hidden():
    found = synthetic_cells()
    found[1] = with_hidden(found[1])
    assert set(found[1]["inputs"]) == {"A", "B", "C"}
    return found


def test_hidden_power_is_written_in_the_input_pin(tmp_path):
    print("two side states of A each get an internal_power group with its own when and 1-D tables")
    path = tmp_path / "elkin_tt.lib"
    liberty.write_library(path, liberty.read_header(kit_liberty()), CORNER, nand3_with_hidden(), NOTE)
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]): group for group in library.get_groups("power_lut_template")}
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]) == "nand3_x1")
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]) == "A")
    groups = pin.get_groups("internal_power")
    assert [str(group["when"]).strip("\"") for group in groups] == ["!B&!C", "B&!C"]
    for group, expected in zip(groups, with_hidden(synthetic_cells()[1])["hidden_power"]):
        assert str(group["related_pg_pin"]) == "VPWR"
        for table in ("rise_power", "fall_power"):
            found = group.get_groups(table)[0]
            template = templates[str(found.args[0])]
            assert str(template["variable_1"]) == "input_transition_time" and template["variable_2"] is None
            assert list(found.get_array("index_1")[0]) == pytest.approx(expected["index_1"])
            assert list(found.get_array("values")[0]) == pytest.approx(expected[table])


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.update(when="!C"), "duplicates the table when !B&!C"),
    (lambda entry: entry.update(related_pin="D"), "not an input"),
    (lambda entry: entry.update(rise_power=[-0.0088, -0.0083]), "shape"),
    (lambda entry: entry.update(fall_power=[0.0089, math.nan, 0.0089]), "non-finite"),
    (lambda entry: entry.update(index_1=[0.01, 0.5, 0.5]), "strictly increasing"),
    (lambda entry: entry.pop("rise_power"), "rise_power"),
])
def test_garbled_hidden_power_is_refused(tmp_path, change, message):
    found = nand3_with_hidden()
    change(found[1]["hidden_power"][1])
    with pytest.raises(ValueError, match=message) as caught:
        liberty.write_library(tmp_path / "bad.lib", liberty.read_header(kit_liberty()), CORNER, found, NOTE)
    print(caught.value)


def test_opensta_and_yosys_read_hidden_power(tmp_path):
    path = tmp_path / "elkin_tt.lib"
    liberty.write_library(path, liberty.read_header(kit_liberty()), CORNER, nand3_with_hidden(), NOTE)
    assert shutil.which("sta") and shutil.which("yosys")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs \"cells [llength [get_lib_cells elkin_tt/*]]\"\n")
    for command in (["sta", "-no_init", "-exit", str(script)], ["yosys", "-p", f"read_liberty -lib {path}"]):
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        print(" ".join(command[:1]), "read it:", result.returncode)
        assert result.returncode == 0
        assert not [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]


# Window doubling and slow tails, read at the middle slew of each cell's starting grid in one transient

# Found by measurement: doubling the settled window moves these by 0.1 fJ or more, because a node
# keeps charging through a device that has just turned off
SLOW = {
    "nand3_x1:A:rise:B=1,C=0 hidden",
    "nand3_x1:B:fall:A=0,C=0 hidden",
    "nor2_x2:A:fall:B=1 hidden",
    "aoi21_x1:B1:fall:A1=1,A2=1 hidden",
}
DOUBLING_LIMIT_J = 0.1e-15


@pytest.fixture(scope="module")
def hidden_benches(tmp_path_factory, fit_params):
    setup = fitted_setup(tmp_path_factory.mktemp("hidden"), fit_params)
    pool = Engine(jobs=2, build=setup.root, progress=False)
    _, tail = tails.settings_of(setup)
    found = {}
    for name in ("nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1"):
        bench = arcs.Bench(setup, pool, cells.topology(name))
        slews, loads = arcs.initial_grid(setup, name)
        slew, load = slews[len(slews) // 2], loads[0]
        vectors = arcs.hidden_of(bench.cell)
        print(f"{name}: {len(vectors)} hidden vectors at slew {slew} ns, load {load} pF, read at twice the window "
              f"and at {tail[2] * 1e9:g} ns")
        points = [(vector, slew, load) for vector in vectors]
        bench.read(points, arcs.DOUBLED, tail)
        bench.ensure(points)
        found[name] = (bench, vectors, slew, load)
    return found


def test_doubled_window_moves_hidden_energy_under_a_tenth_fj_but_on_slow_vectors(hidden_benches):
    slow = set()
    for name, (bench, vectors, slew, load) in hidden_benches.items():
        for vector in vectors:
            change = tails.change(vector, bench.results[(vector, slew, load)], bench.vdd, bench.leakage())
            print(f"{vector.label}: doubling moves the energy by {change * 1e15:+.4f} fJ")
            if abs(change) >= DOUBLING_LIMIT_J:
                slow.add(vector.label)
    assert slow == SLOW


def test_slow_tails_to_100_ns(hidden_benches):
    print("tails of the slow vectors from the settled window's end to 100 ns after the edge")
    for name, (bench, vectors, slew, load) in hidden_benches.items():
        for vector in vectors:
            if vector.label not in SLOW:
                continue
            record = bench.results[(vector, slew, load)]
            tail = (tails.energy_of(vector, record, bench.vdd, bench.leakage(), "tail")
                    - tails.energy_of(vector, record, bench.vdd, bench.leakage()))
            print(f"{vector.label} at slew {slew} ns: tail to 100 ns {tail * 1e15:+.4f} fJ")
            assert abs(tail) >= DOUBLING_LIMIT_J


# Planted fault: two side states of mux2_x1 S trade hidden tables

WRONG_STATE = ROOT / "tests" / "faults" / "hidden_wrong_state.patch"
STARTING_SLEWS = [0.01, 0.03, 0.08, 0.18, 0.35, 0.55, 0.75, 0.95, 1.2, 1.5]


def checked_slews(axis):
    """The energy bench's own points on a hidden table of this slew axis."""
    from elkin.checks import energy_bench
    return [slew for slew, _ in energy_bench.table_points(types.SimpleNamespace(slews=axis, loads=None, hidden=True))]


def test_swapped_mux2_x1_s_states_differ_past_the_bound(tmp_path_factory, fit_params):
    setup = fitted_setup(tmp_path_factory.mktemp("wrong_state"), fit_params)
    assert arcs.initial_grid(setup, "mux2_x1")[0] == STARTING_SLEWS
    bench = arcs.Bench(setup, Engine(jobs=2, build=setup.root, progress=False), cells.topology("mux2_x1"))
    load = arcs.initial_grid(setup, "mux2_x1")[1][0]
    pair = {level: arcs.hidden_at(bench.cell, "S", "fall", {"A0": level, "A1": level}.items()) for level in (0, 1)}
    slews = checked_slews(STARTING_SLEWS)
    bench.ensure([(vector, slew, load) for vector in pair.values() for slew in slews])
    for slew in slews:
        found = {}
        for level, vector in pair.items():
            before = bench.leakage()[vector.state(1)]
            after = bench.leakage()[vector.state(0)]
            found[level] = energy.hidden_energy(bench.results[(vector, slew, load)], bench.vdd, before, after)
        bound = max(0.05 * min(abs(value) for value in found.values()), 0.5e-15)
        print(f"mux2_x1 S falling at slew {slew:g} ns: (A0, A1) = (0, 0) {found[0] * 1e15:.3f} fJ, (1, 1) "
              f"{found[1] * 1e15:.3f} fJ, bound {bound * 1e15:.3f} fJ")
        assert abs(found[0] - found[1]) > bound


def test_wrong_state_patch_keeps_one_table_per_when(tmp_path):
    head = WRONG_STATE.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()
    patched = patched_module(tmp_path, ROOT / "elkin" / "views.py", WRONG_STATE, "views_wrong_state")
    cell = cells.topology("mux2_x1")
    vectors = arcs.hidden_of(cell)
    static = {state: 1e-12 for state in (tuple(sorted(vector.items())) for vector in cells.states(cell))}

    # Give every vector its own energy, so a table shows which vector it came from
    record = {"hidden_slews_ns": [0.01, 1.5],
              "hidden": [{"pin": vector.pin, "edge": vector.edge, "side": dict(vector.side), "level": vector.level,
                          "points": [{"qvpwr": -(index + 1) * 1e-15 / 1.8, "qload": 0.0, "tin": 1e-9, "tstart": 1e-9,
                                      "tend": 1e-9}] * 2} for index, vector in enumerate(vectors)]}
    factor = {"energy": 1e-12}
    product = views.hidden_power(cell, record, static, 1.8, factor)
    faulty = patched.hidden_power(cell, record, static, 1.8, factor)
    keys = sorted((entry["related_pin"], entry["when"]) for entry in product)
    assert sorted((entry["related_pin"], entry["when"]) for entry in faulty) == keys
    moved = [entry["when"] for entry, other in zip(faulty, product) if entry != other]
    print("tables that moved:", moved)
    swapped = {entry["when"]: entry for entry in faulty if entry["related_pin"] == "S"}
    original = {entry["when"]: entry for entry in product if entry["related_pin"] == "S"}
    assert swapped["!A0&!A1"]["fall_power"] == original["A0&A1"]["fall_power"] != original["!A0&!A1"]["fall_power"]
    assert all(entry in product for entry in faulty if entry["related_pin"] != "S")
