# Stage bench

import math
from pathlib import Path

import pytest

from elkin import config, engine, stage
from elkin.checks import stage_bench
from elkin.checks.tables_bench import subcircuit
from elkin.engine import Engine
from elkin.tables import DeviceTables
from helpers import patched_module

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
CACHE = engine.BUILD / "cache"
PATCH = ROOT / "tests" / "faults" / "stage_no_load.patch"


def case(edge="fall", quantity="delay", direct=20e-12, solve=20.5e-12, point="A at 10 ps (10.0 ps)"):
    return stage_bench.Case("inv_x1", point, 10e-12, edge, quantity, direct, solve)


# Bounds and the worst case

@pytest.mark.parametrize("direct, solve, above", [
    (50e-12, 52.49e-12, False), (50e-12, 52.51e-12, True),
    (50e-12, 47.51e-12, False), (50e-12, 47.49e-12, True),
    (20e-12, 21.99e-12, False), (20e-12, 22.01e-12, True),
    (20e-12, 18.01e-12, False), (20e-12, 17.99e-12, True),
])
def test_error_ratio_just_past_the_bound(direct, solve, above):
    ratio = stage_bench.error_ratio(solve, direct)
    print(f"direct {direct * 1e12:.2f} ps, solve {solve * 1e12:.2f} ps: ratio {ratio:.4f}")
    assert (ratio > 1) is above
    assert case(direct=direct, solve=solve).ratio == pytest.approx(ratio)


def test_worst_case_in_both_orders():
    small = case("fall", "delay", 20e-12, 20.5e-12)
    large = case("rise", "slew", 20e-12, 18.5e-12)
    print(f"ratios {small.ratio:.3f} and {large.ratio:.3f}")
    assert stage_bench.worst([small, large]) is large
    assert stage_bench.worst([large, small]) is large
    with pytest.raises(stage_bench.BenchError):
        stage_bench.worst([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_report_picks_the_worst_supply_and_net_in_both_orders(capsys, order):
    supply = [("A at 10 ps (10.0 ps)", 10e-12, 11e-15, 10.9e-15, -0.91),
              ("A at FO1 (21.0 ps)", 21e-12, 10.7e-15, 10.9e-15, 1.87)]
    nodes = [stage_bench.Node("nand3_x1", "C at 10 ps", "fall", "n1", 1.10, 1.085),
             stage_bench.Node("nand3_x1", "C at 10 ps", "fall", "n2", 1.10, 1.121)]
    stage_bench.report("nand3_x1", [case()], [supply[index] for index in order], [nodes[index] for index in order],
                       0.4)
    out = capsys.readouterr().out
    print(out)
    assert "supply_error_pct = 1.870" in out
    assert "worst supply charge: A at FO1" in out
    assert "node_error_mv = 21.00" in out
    assert "worst internal net: nand3_x1 C at 10 ps output fall, n2" in out


def test_report_of_a_cell_without_internal_nets_prints_no_node_error(capsys):
    stage_bench.report("inv_x1", [case()], [("A at 10 ps", 10e-12, 11e-15, 10.9e-15, -0.91)], [], 0.4)
    out = capsys.readouterr().out
    print(out)
    assert "node_error_mv" not in out
    assert "worst_error_ratio = 0.2500" in out


# Direct measurements

NETS = ("n1", "n2")


def printed():
    values = {name: 1e-12 for name in stage_bench.point_names(NETS)}
    values.update(settled_fall=0.001, settled_rise=VDD - 0.001, v_n1_fall=1.1, v_n2_fall=1.05)
    return values


def test_direct_values_are_read():
    found = stage_bench.direct_values(printed(), "nand3_x1 C", NETS, VDD)
    print(found)
    assert found["delay_fall"] == 1e-12 and found["v_n2_fall"] == 1.05


@pytest.mark.parametrize("value", ["missing", math.nan, math.inf, -math.inf, "1.2e-12", None, True])
@pytest.mark.parametrize("name", ["slew_rise", "charge_fall", "v_n2_rise", "tleave_fall"])
def test_direct_values_missing_non_finite_or_garbled_fail(name, value):
    values = printed()
    if value == "missing":
        del values[name]
    else:
        values[name] = value
    print(f"{name}: {value!r}")
    with pytest.raises(stage_bench.BenchError, match=name):
        stage_bench.direct_values(values, "nand3_x1 C", NETS, VDD)


@pytest.mark.parametrize("name, inside, outside", [
    ("settled_rise", VDD - 0.017, VDD - 0.019), ("settled_rise", VDD + 0.017, VDD + 0.019),
    ("settled_fall", 0.017, 0.019), ("settled_fall", -0.017, -0.019),
])
def test_unsettled_output_fails(name, inside, outside):
    print(f"{name}: {inside:.3f} V passes, {outside:.3f} V fails")
    stage_bench.direct_values(dict(printed(), **{name: inside}), "nand3_x1 C", NETS, VDD)
    with pytest.raises(stage_bench.BenchError, match="has not settled"):
        stage_bench.direct_values(dict(printed(), **{name: outside}), "nand3_x1 C", NETS, VDD)


def test_missing_point_fails():
    point = stage_bench.Point(stage_bench.inputs_of("inv_x1")[0], "10 ps", 10e-12)
    with pytest.raises(stage_bench.BenchError, match="printed nothing"):
        stage_bench.point_result({"points": {}}, 0, point)


# Inputs and the deck

def test_every_input_of_every_cell():
    found = {cell: stage_bench.inputs_of(cell) for cell in stage_bench.CELLS}
    for cell, inputs in found.items():
        print(f"{cell}: {'; '.join(item.label + ('' if item.inverting else ', follows') for item in inputs)}")
    assert sum(len(inputs) for inputs in found.values()) == 13
    mux = {item.pin: item for item in found["mux2_x1"]}
    assert dict(mux["S"].sides) == {"A0": 1, "A1": 0} and mux["S"].inverting
    assert dict(mux["A0"].sides) == {"S": 0, "A1": 0} and not mux["A0"].inverting
    assert dict(mux["A1"].sides) == {"S": 1, "A0": 0} and not mux["A1"].inverting
    assert all(item.inverting for cell, inputs in found.items() if cell != "mux2_x1" for item in inputs)


def deck_of(cell, points_of):
    context = stage_bench.kit_context(config.load())
    ports, found = subcircuit(context.netlist, cell)
    inputs = stage_bench.inputs_of(cell)
    points = points_of(inputs)
    thresholds = stage.DEFAULT_THRESHOLDS
    return stage_bench.direct_run(context, "gmin=1e-15", cell, ports, stage_bench.internal_nets(found, ports),
                                  inputs, points, thresholds, VDD, stage_bench.STEP)


def test_deck_holds_a_chain_for_each_input_and_a_transient_for_each_point():
    run = deck_of("mux2_x1", lambda inputs: [stage_bench.Point(item, name, slew) for item in inputs
                                             for name, slew in (("10 ps", 10e-12), ("300 ps", 300e-12))])
    lines = [line.strip() for line in run.deck.splitlines()]
    print(run.name, run.points, run.point_names)
    assert run.points == 6 and run.kind == "bench"
    assert sum(line.startswith("tran ") for line in lines) == 6 and lines.count("reset") == 6
    assert [line for line in lines if line.startswith("echo point")] == [f"echo point = {index}" for index in range(6)]
    assert "x1_a0 in_a0 vgnd vgnd y1_a0 dut_a0 vgnd dut_a0 vgnd mux2_x1" in lines
    assert "x2_s vpwr vgnd y1_s y2_s vpwr vgnd vpwr vgnd mux2_x1" in lines
    for net in ("sb", "m", "a0b", "a1b"):
        assert f"v_{net}_fall" in run.expected_at(0)
        assert f"meas tran v_{net}_rise find v(x1_a1.{net}) at=$&tleave_rise" in lines

    # A0 follows its input, so its output rises on the third input edge
    first = lines.index("echo point = 0")
    middle = next(line for line in lines[first:] if line.startswith("meas tran tmid_rise"))
    assert "v(y1_a0)=0.9 rise=1" in middle


def test_deck_refuses_a_point_of_another_input():
    other = stage_bench.inputs_of("nand3_x1")[0]
    with pytest.raises(stage_bench.BenchError, match="no chain for input A"):
        deck_of("inv_x4", lambda inputs: [stage_bench.Point(other, "10 ps", 10e-12)])


# Step study arithmetic

def test_study_takes_the_worst_share_and_refuses_a_missing_figure():
    reference = {("A at 10 ps", "fall", "delay"): 20e-12, ("A at 10 ps", "rise", "slew"): 100e-12,
                 ("A at 10 ps", "fall", "charge"): -10e-15, ("A at 10 ps", "fall", "n1"): 1.0}
    found = {("A at 10 ps", "fall", "delay"): 20.1e-12, ("A at 10 ps", "rise", "slew"): 100.3e-12,
             ("A at 10 ps", "fall", "charge"): -10.1e-15, ("A at 10 ps", "fall", "n1"): 1.002}
    ratio, where, charge, node = stage_bench.shifts(found, reference)
    print(f"worst {ratio:.3f} at {where}, supply {charge:.2f} %, nets {node:.2f} mV")
    assert ratio == pytest.approx(0.06) and where == "A at 10 ps output rise slew"
    assert charge == pytest.approx(1.0) and node == pytest.approx(2.0)
    del found[("A at 10 ps", "rise", "slew")]
    with pytest.raises(stage_bench.BenchError, match="no slew under this setting"):
        stage_bench.shifts(found, reference)


# Planted fault

@pytest.fixture(scope="module")
def tables(device_tables):
    return {model: DeviceTables.load(device_tables, model) for model in (NMOS, PMOS)}


@pytest.fixture(scope="module")
def no_load(tmp_path_factory):
    """elkin/stage.py with the planted fault, imported from a temporary copy."""
    return patched_module(tmp_path_factory.mktemp("no_load"), ROOT / "elkin" / "stage.py", PATCH, "stage_no_load")


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()


def test_unloaded_stage_is_far_too_fast(no_load, tables, fit_params, device_setup):
    _, found = subcircuit(ROOT / "cells" / "inv_x1.spice", "inv_x1")
    source = ((0.0, 0.0), (20e-12, 0.0), (20e-12 + 10e-12 / 0.6, VDD))
    delays = {}
    for label, module in (("product", stage), ("patched", no_load)):
        built = module.build_stage("inv_x1", found, "A", {}, tables, fit_params, device_setup.settings, VDD)
        delays[label] = module.solve_chain(built, VDD, module.Waveform(list(source)), True).delay
        print(f"{label}: inv_x1 output fall at 10 ps, delay {delays[label] * 1e12:.3f} ps")
    assert stage_bench.error_ratio(delays["patched"], delays["product"]) > 2


# Bench command line

@pytest.mark.parametrize("arguments, message", [
    (["inv_x1"], "SIGNOFF_HEADER"),
    (["nokit_x1"], "invalid choice: 'nokit_x1'"),
    (["--study", "nokit_x1"], "invalid choice: 'nokit_x1'"),
    ([], "one of the arguments cell --study is required"),
    (["inv_x1", "--study", "inv_x1"], "not allowed with argument"),
])
def test_bench_refuses_a_missing_input(tmp_path, arguments, message):
    from test_device_benches import bench_environment, run_bench
    environment = bench_environment(tmp_path, SIGNOFF_HEADER=None)
    result = run_bench("elkin.checks.stage_bench", environment, *arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_bench_refuses_a_netlist_without_the_cell(tmp_path, device_setup, fit_params):
    from test_device_benches import bench_environment, run_bench
    environment = bench_environment(tmp_path)
    (tmp_path / "cells.spice").write_text(f'.include "{ROOT / "cells" / "inv_x1.spice"}"\n')
    result = run_bench("elkin.checks.stage_bench", environment, "nand3_x1", "--build", str(device_setup.root))
    assert result.returncode == 1
    assert "defines no subcircuit nand3_x1" in result.stderr


# Start state of a measured edge

def test_stack_nodes_start_from_the_toggle(tmp_path, tables, fit_params, device_setup):
    context = stage_bench.kit_context(config.load())
    cell_bench = stage_bench.CellBench(context, device_setup, tables, "nand3_x1", fit_params)
    item = next(item for item in cell_bench.inputs if item.pin == "C")
    point = stage_bench.Point(item, "10 ps", 10e-12)

    # Solve the toggled chain and run the bench deck of the point alone
    edges = cell_bench.solve(item, point.name, point.slew)
    run = cell_bench.run(stage_bench.STEP, [point])
    pool = Engine(jobs=1, build=tmp_path, cache=CACHE, progress=False)
    print(f"running {run.name}, {run.points} point, cache {CACHE}")
    result = pool.run_all([run], label="stage bench start state")[0]
    _, _, nodes = cell_bench.compare(result, [point])
    direct = {node.net: node.direct for node in nodes if node.edge == "fall"}
    toggled = {node.net: node.solve for node in nodes if node.edge == "fall"}

    # Solve the same edge from the DC state
    fractions = cell_bench.thresholds["rise"]
    source = stage.Waveform(stage.ramp(stage_bench.START_S, point.slew, 0.0, VDD, True, fractions["slew_lower"],
                                       fractions["slew_upper"]))
    from_dc = stage.solve_chain(cell_bench.stages["C"], VDD, source, True, thresholds=cell_bench.thresholds,
                                starts=None).nodes_at_leaving(["n1", "n2"])
    assert edges["fall"].input_rising
    for net in ("n1", "n2"):
        print(f"{net} where C leaves its rail: direct {direct[net]:.4f} V, toggled solve {toggled[net]:.4f} V, "
              f"solve from the DC state {from_dc[net]:.4f} V")
        assert abs(toggled[net] - direct[net]) <= 0.020
        assert abs(from_dc[net] - direct[net]) > 0.200
