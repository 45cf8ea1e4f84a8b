# Slow supply tails: the doubling check, its report and the cause on nor2_x2 B

import math

import pytest

from elkin import arcs, cells, config, stage, tails
from elkin.engine import Engine, SimulationError
from elkin.fit import load_params
from elkin.tables import DeviceTables
from helpers import fitted_setup

VDD = 1.8
LIMIT_J = 0.1e-15
STATIC = {(("A", 0),): 0.0, (("A", 1),): 0.0}


def inverter_arc(edge="rise"):
    return arcs.arc_at(cells.topology("inv_x1"), "A", edge, ())


def record(settled_fc, doubled_fc, **changes):
    """A falling-output point of inv_x1 whose supply delivered the given charges by the two window ends."""
    found = {"qvpwr": -settled_fc * 1e-15, "qload": 0.0, "tout": 2e-9, "tstart": 1.99e-9, "tend": 6e-9,
             "qvpwr_double": -doubled_fc * 1e-15, "qload_double": 0.0, "tend_double": 10e-9}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


# Doubling check arithmetic

@pytest.mark.parametrize("move_fj, slow", [(0.1001, True), (0.0999, False), (-0.1001, True), (-0.0999, False)])
def test_slow_just_past_and_inside_the_limit_in_both_orders(move_fj, slow):
    settled = 5.0
    doubled = settled + move_fj / VDD
    change = tails.change(inverter_arc(), record(settled, doubled), VDD, STATIC)
    print(f"doubled window {'above' if move_fj > 0 else 'below'} the settled one by {change * 1e15:+.4f} fJ: "
          f"slow {tails.is_slow([change], LIMIT_J)}")
    assert change == pytest.approx(move_fj * 1e-15, rel=1e-9)
    assert tails.is_slow([change], LIMIT_J) is slow


@pytest.mark.parametrize("changes", [[0.05e-15, -0.12e-15], [-0.12e-15, 0.05e-15]])
def test_slow_takes_the_largest_change_of_any_point_in_either_order(changes):
    print(f"changes {[value * 1e15 for value in changes]} fJ")
    assert tails.is_slow(changes, LIMIT_J)
    assert not tails.is_slow([value / 2 for value in changes], LIMIT_J)


@pytest.mark.parametrize("changes, message", [
    ({"qvpwr_double": None}, "qvpwr_double"),
    ({"tend_double": None}, "tend_double"),
    ({"qvpwr_double": float("nan")}, "qvpwr_double"),
    ({"qload_double": "garbled"}, "qload_double"),
])
def test_a_missing_or_garbled_second_integral_fails(changes, message):
    with pytest.raises(tails.TailError, match=message) as caught:
        tails.change(inverter_arc(), record(5.0, 5.1, **changes), VDD, STATIC)
    print(caught.value)


def test_no_change_or_a_non_finite_one_fails():
    for changes in ([], [0.2e-15, float("nan")]):
        with pytest.raises(tails.TailError) as caught:
            tails.is_slow(changes, LIMIT_J)
        print(caught.value)


def test_growth_per_decade_by_hand():
    print("1 fJ more at 100 ns than at a 1 ns window is 0.5 fJ a decade")
    assert tails.per_decade(2e-15, 3e-15, 1e-9, 100e-9) == pytest.approx(0.5e-15)
    with pytest.raises(tails.TailError, match="does not end before"):
        tails.per_decade(2e-15, 3e-15, 100e-9, 100e-9)


# Points

def test_check_points_are_the_corners_and_the_middle():
    slews, loads = [0.01, 0.03, 0.08, 0.18, 0.35], [0.0005, 0.001, 0.01, 0.1]
    points = tails.check_points(slews, loads)
    print("check points", points)
    assert points == [(0.01, 0.0005), (0.01, 0.1), (0.35, 0.0005), (0.35, 0.1), (0.08, 0.01)]
    assert tails.hidden_check_points(slews, 0.0005) == [(0.01, 0.0005), (0.08, 0.0005), (0.35, 0.0005)]
    assert tails.report_point(slews, loads) == (0.08, 0.0005)


def test_readings_lie_past_the_window_in_time_order(tmp_path, fit_params):
    setup = fitted_setup(tmp_path, fit_params)
    bench = arcs.Bench(setup, Engine(jobs=1, build=setup.root, progress=False), cells.topology("inv_x1"))
    times = bench.timing(0.35, 0.01, 1, "rise", reads=(("tail", 0, 100e-9), arcs.DOUBLED))
    edge, end = float(times["edge"]), float(times["end"])
    reads = {read["tag"]: float(read["end"]) - edge for read in times["reads"]}
    print(f"window {(end - edge) * 1e9:.4f} ns, readings {reads}, stop {times['stop']}")
    assert [read["tag"] for read in times["reads"]] == ["double", "tail"]
    assert reads["double"] == pytest.approx(2 * (end - edge), rel=1e-4)
    assert float(times["stop"]) > float(times["reads"][-1]["end"])

    # A reading inside the window is refused
    with pytest.raises(SimulationError, match="does not lie past") as caught:
        bench.timing(0.35, 0.01, 1, "rise", reads=(("early", 0, 0.1e-9),))
    print(caught.value)


# Report

def check(change, slew=0.01):
    return {"slew_ns": slew, "load_pf": 0.0005, "settled_j": 1e-15, "doubled_j": 1e-15 + change, "change_j": change}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_is_the_largest_change_in_either_order(order):
    checks = [check(0.12e-15, 0.01), check(-0.2e-15, 1.5), check(0.05e-15, 0.55)][::order]
    worst = tails.worst_check(checks)
    print(f"order {order}: worst {worst['change_j'] * 1e15:+.3f} fJ at {worst['slew_ns']} ns")
    assert worst["slew_ns"] == 1.5
    with pytest.raises(tails.TailError):
        tails.worst_check([])


def test_table_lists_only_the_slow_vectors():
    def row(pin, slow, change):
        checks = [check(change)]
        return {"vector": pin, "kind": "arc", "pin": pin, "edge": "rise", "side": {"A": 0}, "out_edge": "fall",
                "checks": checks, "worst": tails.worst_check(checks), "slow": slow,
                "report": {"slew_ns": 0.55, "load_pf": 0.0005, "window_s": 4.783e-9, "tail_s": 100e-9,
                           "settled_j": 2.788e-15, "doubled_j": 3.057e-15, "tail_j": 3.708e-15,
                           "per_decade_j": 0.697e-15}}
    surveys = {"nor2_x2": [row("B", True, 0.351e-15), row("A", False, 0.007e-15)]}
    text, count = tails.table(surveys, 100e-9)
    print(text)
    assert count == 1
    assert "nor2_x2 B rising, A = 0" in text and "nor2_x2 A rising" not in text
    assert "+0.351" in text and "3.708" in text and "To 100 ns" in text and "+0.920" in text
    line = tails.summary(surveys, LIMIT_J)
    print(line)
    assert "2 vectors checked" in line and "1 with a slow tail" in line and "at most 0.007 fJ" in line

    # The largest quiet change, with the two quiet vectors in either order
    for order in (1, -1):
        quiet = [row("C", False, -0.004e-15), row("A", False, 0.007e-15)][::order]
        line = tails.summary({"nor2_x2": [surveys["nor2_x2"][0], *quiet]}, LIMIT_J)
        print(line)
        assert "at most 0.007 fJ" in line


def test_report_fails_without_a_doubling_check(tmp_path):
    setup = config.load(root=tmp_path)
    folder = setup.build / "char"
    folder.mkdir(parents=True)
    (folder / "inv_x1.json").write_text('{"cell": "inv_x1"}')
    (folder / "inv_x4.json").write_text('{"cell": "inv_x4", "tails": [{"vector": "inv_x4:A:rise", "slow": false}]}')
    (folder / "mux2_x1.json").write_text('{"cell": "mux2_x1", "tails": ')
    for names in (["inv_x1"], ["inv_x4"], ["mux2_x1"], ["nor2_x2"]):
        with pytest.raises(tails.TailError) as caught:
            tails.load_surveys(setup, names)
        print(caught.value)


@pytest.mark.parametrize("key, value", [("doubling_limit_fj", 0), ("tail_ns", "100"), ("tail_ns", None)])
def test_window_settings_are_refused_unless_positive(key, value):
    setup = config.load()
    if value is None:
        del setup.settings["window"][key]
    else:
        setup.settings["window"][key] = value
    with pytest.raises(config.ConfigError, match=key) as caught:
        tails.settings_of(setup)
    print(caught.value)


# The doubling check on simulated cells

@pytest.fixture(scope="module")
def checked(tmp_path_factory, fit_params):
    """nor2_x2 B with A = 0 and every inv_x1 arc, read at their fixed points."""
    setup = fitted_setup(tmp_path_factory.mktemp("tails"), fit_params)
    pool = Engine(jobs=2, build=setup.root, progress=False)
    found = {}
    for name, chosen in (("nor2_x2", lambda arc: arc.pin == "B" and dict(arc.side) == {"A": 0}),
                         ("inv_x1", lambda arc: True)):
        bench = arcs.Bench(setup, pool, cells.topology(name))
        slews, loads = arcs.initial_grid(setup, name)
        vectors = [arc for arc in arcs.arcs_of(bench.cell) if chosen(arc)]
        tails.mark(bench, vectors, [], slews, loads)
        points = [(vector, *point) for vector in vectors
                  for point in [*tails.check_points(slews, loads), tails.report_point(slews, loads)]]
        print(f"{name}: {len(vectors)} arcs at {len(points)} points")
        bench.ensure(points)
        found[name] = {row["vector"]: row for row in tails.survey(bench, vectors, [], slews, loads)}
    return found


def test_doubling_check_finds_nor2_b_falling_and_not_the_inverter(checked):
    for name, rows in checked.items():
        for label, row in rows.items():
            changes = ", ".join(f"{check['change_j'] * 1e15:+.4f}" for check in row["checks"])
            print(f"{label}: changes {changes} fJ, slow {row['slow']}")
    assert checked["nor2_x2"]["nor2_x2:B:rise:A=0"]["slow"]
    assert checked["nor2_x2"]["nor2_x2:B:rise:A=0"]["out_edge"] == "fall"
    assert not checked["nor2_x2"]["nor2_x2:B:fall:A=0"]["slow"]
    assert not any(row["slow"] for row in checked["inv_x1"].values())
    assert all(abs(check["change_j"]) < LIMIT_J for row in checked["inv_x1"].values() for check in row["checks"])


# Cause on nor2_x2 B: the node between the series PMOS devices

@pytest.fixture(scope="module")
def reading(tmp_path_factory, fit_params):
    setup = fitted_setup(tmp_path_factory.mktemp("cause"), fit_params)
    pool = Engine(jobs=2, build=setup.root, progress=False)
    return setup, tails.cause(setup, pool, "nor2_x2", "B", "rise", {"A": 0}.items(), "p1")


def test_node_devices_of_nor2_p1():
    found = tails.node_devices("nor2_x2", "p1")
    print([(device["name"], device["terminals"], device["geometry"]) for device in found])
    assert [(device["name"], device["terminals"], device["bulk"]) for device in found] == [
        ("MP0", ["bs"], "vpwr"), ("MP1", ["bd"], "vpwr")]
    for name, node, message in (("nor2_x2", "nowhere", "no device"), ("nand3_x1", "n1", "no junction to the n-well")):
        with pytest.raises(tails.TailError, match=message) as caught:
            tails.node_devices(name, node)
        print(caught.value)


def test_junction_charge_refuses_voltages_out_of_order(reading):
    setup, _ = reading
    for pair in ((0.8, 0.6), (-0.1, 0.6), (0.6, 1.9)):
        with pytest.raises(tails.TailError, match="in order") as caught:
            tails.well_charge(setup, None, "nor2_x2", "p1", [pair])
        print(caught.value)


def test_tail_to_100_ns_is_the_junction_charge_of_p1_within_20_pct(reading):
    _, found = reading
    first, last = found["readings"][0], found["readings"][-1]
    print(f"p1 falls from {first['node_v']:.4f} V at the window's end to {last['node_v']:.4f} V at "
          f"{last['since_edge_s'] * 1e9:.0f} ns; VPWR gives {found['supply_charge_c'] * 1e15:.4f} fC, the junctions "
          f"draw {found['junction_charge_c'] * 1e15:.4f} fC, ratio {found['ratio']:.3f}")
    assert last["since_edge_s"] == pytest.approx(100e-9, rel=1e-3)
    assert first["node_v"] > last["node_v"]
    assert all(reading["supply_a"] > 0 for reading in found["readings"])
    assert found["tail_j"] == pytest.approx(VDD * found["supply_charge_c"], rel=0.01)
    assert abs(found["ratio"] - 1) <= 0.2


def test_the_supply_current_falls_through_the_tail(reading):
    _, found = reading
    currents = [reading["supply_a"] for reading in found["readings"]]
    print("supply current (nA):", [round(current * 1e9, 4) for current in currents])
    assert currents == sorted(currents, reverse=True)


# The stage solve's junction of a shared strip

def test_stage_junction_of_p1_matches_its_own_sweep(reading, device_tables):
    setup, found = reading
    kit = setup.settings["kit"]
    tables = {model: DeviceTables.load(device_tables, model) for model in (kit["nmos"], kit["pmos"])}
    netlist = cells.read_netlist((cells.CELLS / "nor2_x2.spice").read_text())
    solved = stage.build_stage("nor2_x2", netlist, "B", {"A": 0.0}, tables, load_params(setup), setup.settings, VDD)
    high, low = found["readings"][0]["node_v"], found["readings"][-1]["node_v"]

    def charge(voltage):
        total = 0.0
        for device in solved.devices:
            place = device.placement
            if place.drain == "p1":
                total += device.junction_charge(VDD - voltage, device.drain_points)
            if place.source == "p1":
                total += device.junction_charge(VDD - voltage, device.source_points)
        return total

    drawn = charge(high) - charge(low)
    print(f"stage solve: {abs(drawn) * 1e15:.4f} fC against the sweep's {found['junction_charge_c'] * 1e15:.4f} fC, "
          f"ratio {abs(drawn) / found['junction_charge_c']:.3f}")
    assert math.isclose(abs(drawn), found["junction_charge_c"], rel_tol=0.1)
