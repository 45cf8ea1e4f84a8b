# Logical effort and parasitic delay

import copy
import json
import math
import os
import time
from fractions import Fraction
from pathlib import Path

import pytest
from conftest import one_worker_at_a_time

from elkin import cells, cli, config, effort, engine
from elkin.effort import Drive, EffortError, FittedDevices, IdealDevices
from elkin.fit import FitError
from elkin.tables import DeviceTables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "effort"
FANOUT_CASE = json.loads((CASES / "fanout_made_up.json").read_text())
CAPACITANCE_FIT = json.loads((CASES / "capacitance_fit.json").read_text())
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
SETTINGS = config.load().settings

# Textbook g and p at mu = 2, by cell and input, the same for both edges
TEXTBOOK = {
    "inv_x1": {"A": (Fraction(1), Fraction(1))},
    "inv_x4": {"A": (Fraction(1), Fraction(1))},
    "nand3_x1": {pin: (Fraction(5, 3), Fraction(3)) for pin in "ABC"},
    "nor2_x2": {pin: (Fraction(5, 3), Fraction(2)) for pin in "AB"},
    "aoi21_x1": {"A1": (Fraction(2), Fraction(7, 3)), "A2": (Fraction(2), Fraction(7, 3)),
                 "B1": (Fraction(5, 3), Fraction(7, 3))},
}
EXACT = 1e-9
OUTPUT_NET = "Y"

# The delays bend a little at h = 1 and 2 (inv_x1 fall by 0.48 ps), so the line need only hold
# every delay within this share of the largest
LINEARITY = 0.01

# Hand figures from the device fit must agree this closely with the product
HAND_RTOL = 1e-6


def rows_by_key(rows):
    return {(row["pin"], row["edge"]): row for row in rows}


# Textbook values

@pytest.mark.parametrize("name", list(TEXTBOOK))
def test_textbook_values(name):
    rows = rows_by_key(effort.cell_effort(name, 2, SETTINGS, IdealDevices(2)))
    cell = cells.TOPOLOGIES[name]
    assert set(rows) == {(pin, edge) for pin in cell.inputs for edge in effort.EDGES}, sorted(rows)
    misses = []
    for (pin, edge), row in sorted(rows.items()):
        g, p = TEXTBOOK[name][pin]
        print(f"{name} {pin} {edge}: g = {row['g']:.12f} ({g}), p = {row['p']:.12f} ({p})")
        for figure, expected in (("g", g), ("p", p)):
            if abs(row[figure] - float(expected)) > EXACT:
                misses.append(f"{pin} {edge} {figure} = {row[figure]:.9f}, textbook {expected}")
    devices, _ = cells.devices(cell, 2, SETTINGS)
    at_output = ", ".join(f"{device.name} ({device.gate}, {device.width:g} um)" for device in devices
                          if OUTPUT_NET in (device.drain, device.source))
    assert not misses, f"{name}: " + "; ".join(misses) + f" (devices on Y: {at_output})"


def test_ideal_elmore_nand3():
    # At mu = 2 each internal node holds 6 units, 2/3 and 1/3 of the stack lies below n1 and n2,
    # so the fall adds 6 units to the output's 9 and p = 15 / 3; a rise path has no internal node
    rows = rows_by_key(effort.cell_effort("nand3_x1", 2, SETTINGS, IdealDevices(2, internal=True)))
    for (pin, edge), row in sorted(rows.items()):
        print(f"nand3_x1 {pin} {edge} with internal nodes: g = {row['g']:.12f}, p = {row['p']:.12f}, "
              f"shares {row['shares']}")
        assert row["g"] == pytest.approx(5 / 3, abs=EXACT)
        assert row["p"] == pytest.approx(5.0 if edge == "fall" else 3.0, abs=EXACT)
        if edge == "fall":
            assert row["shares"] == pytest.approx([1 / 3, 2 / 3], abs=EXACT)


def test_ideal_shares_in_both_orders():
    print(f"shares of 1 under 2: {effort.ideal_shares([1.0, 2.0])}, of 2 under 1: {effort.ideal_shares([2.0, 1.0])}")
    assert effort.ideal_shares([1.0, 2.0]) == pytest.approx((1 / 3,))
    assert effort.ideal_shares([2.0, 1.0]) == pytest.approx((2 / 3,))
    assert effort.ideal_shares([1.0]) == ()


# Paths and the weakest path

def test_paths_of_each_network():
    devices, _ = cells.devices(cells.TOPOLOGIES["aoi21_x1"], 2, SETTINGS)
    found = {kind: [[device.name for device in path] for path in effort.paths(devices, kind)] for kind in "np"}
    print(f"aoi21_x1 paths, rail first: {found}")
    assert sorted(found["n"]) == [["MN0"], ["MN2", "MN1"]]
    assert sorted(found["p"]) == [["MP1", "MP0"], ["MP2", "MP0"]]
    through = [[device.name for device in path] for path in effort.paths_through(devices, "p", "A1")]
    assert through == [["MP1", "MP0"]]
    first = effort.paths(devices, "n")[0]
    print(f"internal nodes of {[device.name for device in first]}: {effort.path_nodes(first)}")


@pytest.mark.parametrize("candidates", [[(1.0, "weak"), (2.0, "strong")], [(2.0, "strong"), (1.0, "weak")]])
def test_weakest_in_both_orders(candidates):
    print(f"candidates {candidates}: {effort.weakest(candidates)}")
    assert effort.weakest(candidates)[1] == "weak"


def test_weakest_keeps_the_first_of_a_tie_and_needs_one():
    assert effort.weakest([(1.0, "first"), (1.0, "second")])[1] == "first"
    with pytest.raises(EffortError, match="no conducting path"):
        effort.weakest([])


class Scaled(IdealDevices):
    """Ideal devices with one path of a network made weaker or stronger by a factor."""

    def __init__(self, mu, weak_device, factor):
        super().__init__(mu)
        self.weak_device = weak_device
        self.factor = factor

    def drive(self, path, pin):
        found = super().drive(path, pin)
        if any(device.name == self.weak_device for device in path):
            return Drive(found.current * self.factor, found.shares)
        return found


@pytest.mark.parametrize("weak_device, other", [("MP1", "MP2"), ("MP2", "MP1")])
def test_cell_picks_the_weaker_path_in_both_orders(weak_device, other):
    # B1's two rise paths run through MP1 (A1) and MP2 (A2); the weaker one sets g. The inverter
    # is taken from plain devices, because its own PMOS is named MP0 as well.
    inverter = effort.reference(2, SETTINGS, IdealDevices(2))
    rows = rows_by_key(effort.cell_effort("aoi21_x1", 2, SETTINGS, Scaled(2, weak_device, 0.5), inverter))
    row = rows[("B1", "rise")]
    print(f"{weak_device} at half drive: B1 rise g = {row['g']:.6f} through {row['path']}")
    assert weak_device in row["path"] and other not in row["path"]
    assert row["g"] == pytest.approx(10 / 3, abs=EXACT)


# Bad input

@pytest.mark.parametrize("name, message", [("xor9_x1", "unknown cell 'xor9_x1'"), ("mux2_x1", "mux2_x1 has no closed form")])
def test_unknown_cell_or_one_without_a_closed_form(name, message):
    print(f"cell {name}")
    with pytest.raises(EffortError, match=message):
        effort.cell_effort(name, 2, SETTINGS, IdealDevices(2))


@pytest.mark.parametrize("mu", [0.0, -2.0, float("nan"), "two"])
def test_bad_mu(mu):
    print(f"mu = {mu!r}")
    with pytest.raises(EffortError, match="mu"):
        effort.cell_effort("inv_x1", mu, SETTINGS, IdealDevices(2))


class Stub(IdealDevices):
    """Ideal devices with one figure replaced."""

    def __init__(self, current=None, gate=None):
        super().__init__(2)
        self.current = current
        self.gate_value = gate

    def gate(self, device):
        return super().gate(device) if self.gate_value is None else effort.positive(self.gate_value, "stub C_g")

    def drive(self, path, pin):
        found = super().drive(path, pin)
        return found if self.current is None else Drive(self.current, found.shares)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("inf")])
def test_non_positive_current_fails(value):
    print(f"I_eff = {value}")
    with pytest.raises(EffortError, match="I_eff"):
        effort.cell_effort("nand3_x1", 2, SETTINGS, Stub(current=value))


def test_least_positive_current_passes():
    rows = effort.cell_effort("nand3_x1", 2, SETTINGS, Stub(current=1e-30))
    print(f"I_eff = 1e-30 A everywhere: g = {[round(row['g'], 6) for row in rows]}")
    assert all(row["g"] == pytest.approx(5 / 3) for row in rows)


@pytest.mark.parametrize("value, passes", [(0.0, False), (-1e-15, False), (1e-30, True)])
def test_capacitance_limit(value, passes):
    print(f"C_g = {value}")
    if passes:
        rows = effort.cell_effort("inv_x1", 2, SETTINGS, Stub(gate=value))
        assert all(row["g"] == pytest.approx(1.0) for row in rows)
    else:
        with pytest.raises(EffortError, match="C_g"):
            effort.cell_effort("inv_x1", 2, SETTINGS, Stub(gate=value))


# Capacitance from the fit

def test_blend_on_and_between_sizes():
    grid = effort.fit_grid(CAPACITANCE_FIT, NMOS, "cg_f_per_um")
    at_size = effort.blend(grid, 2.0, 0.15, "test")
    between = effort.blend(grid, 3.0, 0.15, "test")
    # 1/3 lies two thirds of the way from 1/2 to 1/4, and L = 0.325 is halfway from 0.15 to 0.5
    hand_between = (1 / 3) * grid[(2.0, 0.15)] + (2 / 3) * grid[(4.0, 0.15)]
    hand_both = 0.5 * (grid[(1.0, 0.15)] + grid[(1.0, 0.5)])
    print(f"C_g at 2/0.15: {at_size:.6e}, at 3/0.15: {between:.6e} (hand {hand_between:.6e}), "
          f"at 1/0.325: {effort.blend(grid, 1.0, 0.325, 'test'):.6e} (hand {hand_both:.6e})")
    assert at_size == pytest.approx(grid[(2.0, 0.15)], rel=1e-12)
    assert between == pytest.approx(hand_between, rel=1e-12)
    assert effort.blend(grid, 1.0, 0.325, "test") == pytest.approx(hand_both, rel=1e-12)


@pytest.mark.parametrize("width, length, passes", [
    (4.0, 0.15, True), (4.0001, 0.15, False), (1.0, 0.15, True), (0.9999, 0.15, False),
    (2.0, 0.5, True), (2.0, 0.5001, False), (2.0, 0.1499, False)])
def test_size_just_past_the_fit(width, length, passes):
    grid = effort.fit_grid(CAPACITANCE_FIT, NMOS, "cd_f_per_um")
    print(f"W = {width} L = {length}: {'inside' if passes else 'outside'}")
    if passes:
        assert effort.blend(grid, width, length, "test") > 0
    else:
        with pytest.raises(EffortError, match="lies outside the device fit"):
            effort.blend(grid, width, length, "test")


def test_fit_entry_without_cg():
    params = copy.deepcopy(CAPACITANCE_FIT)
    del params["models"][NMOS]["sizes"][3]["cg_f_per_um"]
    print("a fit entry without cg_f_per_um")
    with pytest.raises(EffortError, match=r"W = 2 L = 0.5 um: the fit entry has no cg_f_per_um"):
        effort.fit_grid(params, NMOS, "cg_f_per_um")


@pytest.mark.parametrize("value, message", [("x", "not a number"), (0.0, "must be positive"),
                                            (None, "not a number"), (-1e-15, "must be positive")])
def test_garbled_fit_value(value, message):
    params = copy.deepcopy(CAPACITANCE_FIT)
    params["models"][NMOS]["sizes"][0]["cd_f_per_um"] = value
    print(f"cd_f_per_um = {value!r}")
    with pytest.raises(EffortError, match=message):
        effort.fit_grid(params, NMOS, "cd_f_per_um")


@pytest.mark.parametrize("params, message", [({}, "has no model"), ({"models": {NMOS: {"sizes": []}}}, "no sizes"),
                                             ({"models": {NMOS: {"sizes": [{"l": 0.15}]}}}, "no usable w and l")])
def test_missing_fit_model(params, message):
    print(f"params {params}")
    with pytest.raises(EffortError, match=message):
        effort.fit_grid(params, NMOS, "cg_f_per_um")


def test_fitted_devices_without_cg():
    params = copy.deepcopy(CAPACITANCE_FIT)
    del params["models"][NMOS]["sizes"][0]["cg_f_per_um"]
    print("fitted devices from a fit without cg_f_per_um, and without PMOS tables")
    with pytest.raises(EffortError, match="W = 1 L = 0.15 um: the fit entry has no cg_f_per_um"):
        FittedDevices(params, {NMOS: None, PMOS: None}, SETTINGS, 1.8)
    with pytest.raises(EffortError, match=f"no device tables of {PMOS}"):
        FittedDevices(CAPACITANCE_FIT, {NMOS: None}, SETTINGS, 1.8)


def test_fit_with_a_hole():
    params = copy.deepcopy(CAPACITANCE_FIT)
    params["models"][NMOS]["sizes"] = [entry for entry in params["models"][NMOS]["sizes"]
                                       if (entry["w"], entry["l"]) != (4.0, 0.5)]
    grid = effort.fit_grid(params, NMOS, "cg_f_per_um")
    print("the fit lacks 4/0.5 um")
    assert effort.blend(grid, 3.0, 0.15, "test") > 0
    with pytest.raises(EffortError, match="no entry at W = 4 L = 0.5 um"):
        effort.blend(grid, 3.0, 0.3, "test")


# Fanout fits on made-up numbers

def printed(cell):
    """Values as the engine reads them from ngspice's print lines."""
    text = "\n".join(f"{name} = {value}" for name, value in FANOUT_CASE["printed"][cell].items())
    return engine.parse(text)[0]


def made_up_fits():
    counts = FANOUT_CASE["counts"]
    fits = {}
    for cell in FANOUT_CASE["printed"]:
        delays = effort.fanout_delays(printed(cell), counts, FANOUT_CASE["vdd"], FANOUT_CASE["rail_fraction"], cell)
        fits[cell] = {edge: effort.line_fit(counts, delays[edge], f"{cell} {edge}") for edge in effort.EDGES}
    return fits


def test_line_fit_on_made_up_numbers():
    fits = made_up_fits()
    for cell, edges in FANOUT_CASE["lines_ps"].items():
        for edge, line in edges.items():
            fit = fits[cell][edge]
            residual = FANOUT_CASE["worst_residual_ps"].get(cell, {}).get(edge, 0.0)
            print(f"{cell} {edge}: slope {fit['slope'] * 1e12:.9f} ps ({line['slope']}), intercept "
                  f"{fit['intercept'] * 1e12:.9f} ps ({line['intercept']}), worst residual "
                  f"{fit['worst_residual'] * 1e12:.9f} ps ({residual})")
            assert fit["slope"] * 1e12 == pytest.approx(line["slope"], abs=1e-9)
            assert fit["intercept"] * 1e12 == pytest.approx(line["intercept"], abs=1e-9)
            assert fit["worst_residual"] * 1e12 == pytest.approx(residual, abs=1e-9)


def test_measured_effort_on_made_up_numbers():
    found = effort.measured_effort(made_up_fits())
    for cell, edges in FANOUT_CASE["expected"].items():
        for edge, figures in edges.items():
            tau = FANOUT_CASE["lines_ps"]["inv_x1"][edge]["slope"]
            print(f"{cell} {edge}: g = {found[cell][edge]['g']:.9f} ({figures['g']}), p = "
                  f"{found[cell][edge]['p']:.9f} ({figures['p']}), tau {found[cell][edge]['tau'] * 1e12:.6f} ps")
            assert found[cell][edge]["g"] == pytest.approx(figures["g"], abs=1e-9)
            assert found[cell][edge]["p"] == pytest.approx(figures["p"], abs=1e-9)
            assert found[cell][edge]["tau"] * 1e12 == pytest.approx(tau, abs=1e-9)


@pytest.mark.parametrize("key", ["rise_h5", "low_h1", "high_h8"])
def test_fanout_with_a_missing_measurement(key):
    values = printed("nand3_x1")
    del values[key]
    print(f"without {key}")
    with pytest.raises(EffortError, match=f"measurement {key} is missing"):
        effort.fanout_delays(values, FANOUT_CASE["counts"], 1.8, 0.01, "nand3_x1")


@pytest.mark.parametrize("value, message", [("late", "not a number"), (float("nan"), "not finite"),
                                            (0.0, "must be positive"), (-1e-12, "must be positive")])
def test_fanout_with_a_garbled_delay(value, message):
    values = printed("nand3_x1")
    values["fall_h3"] = value
    print(f"fall_h3 = {value!r}")
    with pytest.raises(EffortError, match=message):
        effort.fanout_delays(values, FANOUT_CASE["counts"], 1.8, 0.01, "nand3_x1")


@pytest.mark.parametrize("key, value, passes", [
    ("low_h2", 0.0179, True), ("low_h2", 0.0181, False), ("low_h2", -0.0179, True), ("low_h2", -0.0181, False),
    ("high_h7", 1.7821, True), ("high_h7", 1.7819, False), ("high_h7", 1.8179, True), ("high_h7", 1.8181, False)])
def test_rail_check_just_past(key, value, passes):
    values = printed("inv_x1")
    values[key] = value
    print(f"{key} = {value} V: {'settled' if passes else 'not settled'}")
    if passes:
        effort.fanout_delays(values, FANOUT_CASE["counts"], 1.8, 0.01, "inv_x1")
    else:
        with pytest.raises(EffortError, match="not within"):
            effort.fanout_delays(values, FANOUT_CASE["counts"], 1.8, 0.01, "inv_x1")


def test_line_fit_needs_two_fanouts():
    print("fits on 2 fanouts and on 1")
    fit = effort.line_fit([1, 2], [3e-11, 5e-11], "two points")
    assert fit["slope"] == pytest.approx(2e-11) and fit["intercept"] == pytest.approx(1e-11)
    with pytest.raises(EffortError, match="two fanouts at least"):
        effort.line_fit([1], [3e-11], "one point")
    with pytest.raises(EffortError, match="two fanouts at least"):
        effort.line_fit([2, 2], [3e-11, 3e-11], "one fanout twice")
    with pytest.raises(EffortError, match="3 delays for 2 fanouts"):
        effort.line_fit([1, 2], [1e-11, 2e-11, 3e-11], "short")


@pytest.mark.parametrize("slope, passes", [(1e-15, True), (0.0, False), (-1e-12, False)])
def test_tau_limit(slope, passes):
    fits = made_up_fits()
    fits["inv_x1"]["fall"]["slope"] = slope
    print(f"inv_x1 fall slope {slope}")
    if passes:
        assert effort.measured_effort(fits)["inv_x1"]["fall"]["g"] == pytest.approx(1.0)
    else:
        with pytest.raises(EffortError, match="tau fall"):
            effort.measured_effort(fits)


def test_measured_effort_needs_the_inverter():
    fits = made_up_fits()
    del fits["inv_x1"]
    print("fits without inv_x1")
    with pytest.raises(EffortError, match="no inv_x1"):
        effort.measured_effort(fits)


# Deck and command

def test_fanout_deck():
    setup = config.load()
    deck = effort.fanout_deck(setup, "nand3_x1", (1, 3))
    lines = deck.splitlines()
    print(lines[0])
    assert lines[0] == "* nand3_x1 fanout sweep on pin A, B = 1, C = 1, h = 1, 3"
    loads = [line.split()[0] for line in lines if line.startswith("xload")]
    assert loads == ["xload1_0", "xload3_0", "xload3_1", "xload3_2"]
    assert "xdut3 a3 vpwr vpwr y3 vpwr vgnd vpwr vgnd nand3_x1" in lines
    assert "xload3_2 y3 vpwr vpwr z3_2 vpwr vgnd vpwr vgnd nand3_x1" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == 2
    inverter = effort.fanout_deck(setup, "inv_x1", (2,))
    assert len([line for line in inverter.splitlines() if line.startswith(".include")]) == 1
    assert set(effort.fanout_names((1, 3))) == {f"{figure}_h{count}" for figure in ("fall", "rise", "low", "high")
                                               for count in (1, 3)}


@pytest.mark.parametrize("counts, message", [((0,), "one at least"), ((1.5,), "whole number")])
def test_fanout_deck_bad_count(counts, message):
    print(f"fanouts {counts}")
    with pytest.raises(EffortError, match=message):
        effort.fanout_deck(config.load(), "inv_x1", counts)


def test_fanout_deck_without_the_pin():
    with pytest.raises(EffortError, match="nor2_x2 has no input A1"):
        effort.fanout_deck(config.load(), "nor2_x2", (1,), pin="A1")


@pytest.mark.parametrize("pin, levels, inverting", [("A0", {"A1": 0, "S": 0}, False),
                                                     ("A1", {"A0": 0, "S": 1}, False),
                                                     ("S", {"A0": 1, "A1": 0}, True)])
def test_mux_side_levels(pin, levels, inverting):
    found = effort.side_levels(cells.topology("mux2_x1"), pin)
    print(f"mux2_x1 {pin}: {found}")
    assert found == (levels, inverting)


def test_side_levels_of_single_stage_cells():
    print("nand3_x1 A with the others at 1, nor2_x2 A with B at 1, and a pin mux2_x1 lacks")
    assert effort.side_levels(cells.topology("nand3_x1"), "A") == ({"B": 1, "C": 1}, True)
    assert effort.side_levels(cells.topology("inv_x1"), "A") == ({}, True)
    with pytest.raises(EffortError, match="the output stays at 0 whatever A does"):
        effort.side_levels(cells.topology("nor2_x2"), "A")
    with pytest.raises(EffortError, match="mux2_x1 has no input B"):
        effort.side_levels(cells.topology("mux2_x1"), "B")


def test_mux_fanout_decks():
    # A0 passes to Y, so its sweep's output rises at the first edge and each measurement follows that
    setup = config.load()
    following = effort.fanout_deck(setup, "mux2_x1", (2,), pin="A0").splitlines()
    print(following[0])
    assert following[0] == "* mux2_x1 fanout sweep on pin A0, A1 = 0, S = 0, h = 2"
    assert "xdut2 a2 vgnd vgnd y2 vpwr vgnd vpwr vgnd mux2_x1" in following
    assert "xload2_1 y2 vgnd vgnd z2_1 vpwr vgnd vpwr vgnd mux2_x1" in following
    assert "meas tran fall_h2 trig v(a2) val=0.9 fall=1 targ v(y2) val=0.9 fall=1" in following
    assert "meas tran rise_h2 trig v(a2) val=0.9 rise=1 targ v(y2) val=0.9 rise=1" in following
    assert "meas tran high_h2 find v(y2) at=3.100000e-09" in following
    assert "meas tran low_h2 find v(y2) at=6.100000e-09" in following

    inverting = effort.fanout_deck(setup, "mux2_x1", (2,), pin="S").splitlines()
    print(inverting[0])
    assert inverting[0] == "* mux2_x1 fanout sweep on pin S, A0 = 1, A1 = 0, h = 2"
    assert "xdut2 vpwr vgnd a2 y2 vpwr vgnd vpwr vgnd mux2_x1" in inverting
    assert "xload2_0 vpwr vgnd y2 z2_0 vpwr vgnd vpwr vgnd mux2_x1" in inverting
    assert "meas tran fall_h2 trig v(a2) val=0.9 rise=1 targ v(y2) val=0.9 fall=1" in inverting
    assert "meas tran low_h2 find v(y2) at=3.100000e-09" in inverting


def test_fanout_refuses_netlists_of_another_mu(tmp_path):
    # The committed netlists are sized at the fit's mu, so mu = 2 must stop before any run
    pool = engine.Engine(jobs=1, build=tmp_path, progress=False)
    print("fanout sweep of the committed netlists at mu = 2")
    with pytest.raises(EffortError, match="is not the design at mu = 2"):
        effort.fanout_sweep(config.load(), pool, mu=2)
    assert pool.simulated == 0


def test_effort_command_with_a_wrong_kit(capsys):
    assert "effort" in cli.COMMANDS
    code = cli.main(["effort", "--kit", "nokit", "--quiet"])
    error = capsys.readouterr().err
    print(f"exit {code}: {error.strip()}")
    assert code == 1 and "unknown kit 'nokit'" in error


def test_effort_without_a_fit(tmp_path):
    setup = config.load(root=tmp_path)
    print(f"write_effort on an empty build {tmp_path}")
    with pytest.raises(FitError, match="run elkin fit first"):
        effort.write_effort(setup, engine.Engine(jobs=1, build=tmp_path, progress=False), log=lambda line: None)


# Real model against hand figures

def by_hand(params, model, key, width, length):
    """A per-um figure of the fit at (W, L), linear in 1/W between the two swept widths at a swept length."""
    rows = {entry["w"]: entry[key] for entry in params["models"][model]["sizes"] if abs(entry["l"] - length) < 1e-9}
    assert rows, f"the fit holds no {model} size at L = {length} um"
    below = max(size for size in rows if size <= width)
    above = min(size for size in rows if size >= width)
    if below == above:
        return rows[below]
    share = (1 / below - 1 / width) / (1 / below - 1 / above)
    return (1 - share) * rows[below] + share * rows[above]


@pytest.fixture(scope="module")
def fitted(device_setup, device_tables, fit_params):
    kit = device_setup.settings["kit"]
    tables = {model: DeviceTables.load(device_tables, model) for model in (kit["nmos"], kit["pmos"])}
    law = FittedDevices(fit_params, tables, device_setup.settings, device_setup.corner.vdd)
    mu = fit_params["mu"]["value"]
    print(f"fitted devices at mu = {mu}")
    return {"law": law, "mu": mu, "tables": tables, "params": fit_params, "setup": device_setup,
            "models": {"n": kit["nmos"], "p": kit["pmos"]}}


def hand_widths(fitted, name):
    devices, _ = cells.devices(cells.TOPOLOGIES[name], fitted["mu"], fitted["setup"].settings)
    return devices


def test_inverter_by_hand(fitted):
    settings = fitted["setup"].settings
    length = settings["cells"]["length_um"]
    vdd = fitted["setup"].corner.vdd
    params, models = fitted["params"], fitted["models"]
    devices = {device.kind: device for device in hand_widths(fitted, "inv_x1")}

    # Sum W C_g and W C_d of the two devices
    c_in = sum(device.width * by_hand(params, models[kind], "cg_f_per_um", device.width, length)
               for kind, device in devices.items())
    c_par = sum(device.width * by_hand(params, models[kind], "cd_f_per_um", device.width, length)
                for kind, device in devices.items())

    # Take I_eff of each device from its table
    currents = {}
    for kind, device in devices.items():
        table = fitted["tables"][models[kind]].at(device.width, length)
        currents[kind] = (table.current(vdd, vdd / 2) + table.current(vdd / 2, vdd)) / 2

    inverter = effort.reference(fitted["mu"], settings, fitted["law"])
    rows = rows_by_key(effort.cell_effort("inv_x1", fitted["mu"], settings, fitted["law"], inverter))
    print(f"inv_x1 W_n = {devices['n'].width} um, W_p = {devices['p'].width} um")
    print(f"C_in hand {c_in * 1e15:.6f} fF, product {inverter['c_in'] * 1e15:.6f} fF")
    print(f"I_eff hand N {currents['n'] * 1e6:.4f} uA, P {currents['p'] * 1e6:.4f} uA; product fall "
          f"{inverter['current']['fall'] * 1e6:.4f} uA, rise {inverter['current']['rise'] * 1e6:.4f} uA")
    assert inverter["c_in"] == pytest.approx(c_in, rel=HAND_RTOL)
    assert inverter["current"]["fall"] == pytest.approx(currents["n"], rel=HAND_RTOL)
    assert inverter["current"]["rise"] == pytest.approx(currents["p"], rel=HAND_RTOL)
    for edge in effort.EDGES:
        row = rows[("A", edge)]
        print(f"inv_x1 {edge}: g = {row['g']:.9f}, p = {row['p']:.6f} (hand {c_par / c_in:.6f})")
        assert row["g"] == pytest.approx(1.0, rel=HAND_RTOL)
        assert row["p"] == pytest.approx(c_par / c_in, rel=HAND_RTOL)
        assert row["p"] != pytest.approx(2 * c_par / c_in, rel=0.1)
        assert row["p"] != pytest.approx(c_par / c_in / 2, rel=0.1)

    # Check the two networks differ enough that a swapped edge shows
    assert abs(currents["n"] / currents["p"] - 1) > 0.05


def test_nand3_rise_by_hand(fitted):
    # A rise runs through one PMOS as wide as the inverter's, so g is the C_in ratio and p counts Y alone
    settings = fitted["setup"].settings
    length = settings["cells"]["length_um"]
    params, models = fitted["params"], fitted["models"]
    devices = hand_widths(fitted, "nand3_x1")
    inverter = effort.reference(fitted["mu"], settings, fitted["law"])

    def figure(device, key):
        return device.width * by_hand(params, models[device.kind], key, device.width, length)

    c_in = sum(figure(device, "cg_f_per_um") for device in devices if device.gate == "A")
    c_par = sum(figure(device, "cd_f_per_um") for device in devices if device.drain == "Y")
    rows = rows_by_key(effort.cell_effort("nand3_x1", fitted["mu"], settings, fitted["law"], inverter))
    rise, fall = rows[("A", "rise")], rows[("A", "fall")]
    hand_g, hand_p = c_in / inverter["c_in"], c_par / inverter["c_in"]
    print(f"nand3_x1 A rise: g = {rise['g']:.6f} (hand {hand_g:.6f}), p = {rise['p']:.6f} (hand {hand_p:.6f})")
    print(f"nand3_x1 A fall: g = {fall['g']:.6f}, p = {fall['p']:.6f}, node shares {fall['shares']}")
    assert rise["g"] == pytest.approx(hand_g, rel=HAND_RTOL)
    assert rise["p"] == pytest.approx(hand_p, rel=HAND_RTOL)
    assert abs(fall["g"] / hand_g - 1) > 0.1 and abs(fall["p"] / hand_p - 1) > 0.1
    assert fall["p"] > c_par / inverter["c_in"] * inverter["current"]["fall"] / fall["i_eff"]


def test_real_path_choice_in_aoi21(fitted):
    rows = rows_by_key(effort.cell_effort("aoi21_x1", fitted["mu"], fitted["setup"].settings, fitted["law"]))
    for (pin, edge), row in sorted(rows.items()):
        print(f"aoi21_x1 {pin} {edge}: g = {row['g']:.4f}, p = {row['p']:.4f}, path {row['path']}, "
              f"I_eff {row['i_eff'] * 1e6:.2f} uA")
        assert all(0 < share < 1 for share in row["shares"])
    assert rows[("B1", "fall")]["path"] == ["MN0"]
    assert len(rows[("B1", "rise")]["path"]) == 2


# Fanout sweeps in ngspice

MUX = "mux2_x1"
MUX_PINS = ("A0", "S")
# Predicted g and p of a cell of several stages must agree with the sweep's within this share
MUX_BOUND = 0.3


@pytest.fixture(scope="module")
def sweeps(device_setup, device_pool):
    print(f"running the fanout sweeps of {', '.join(effort.sweep_label(*sweep) for sweep in effort.SWEEPS)}")
    return effort.fanout_sweep(device_setup, device_pool, log=print)


def test_fanout_sweep_in_ngspice(sweeps):
    for label, sweep in sweeps["sweeps"].items():
        assert len(sweep["delays_s"]["rise"]) == len(effort.FANOUTS) >= effort.MIN_FANOUTS
        for edge, fit in sweep["fits"].items():
            found = sweep["effort"][edge]
            print(f"{label} {edge}: slope {fit['slope'] * 1e12:.3f} ps, intercept {fit['intercept'] * 1e12:.3f} ps, "
                  f"worst residual {fit['worst_residual'] * 1e12:.3f} ps, g = {found['g']:.3f}, p = {found['p']:.3f}")
            assert fit["worst_residual"] < LINEARITY * max(sweep["delays_s"][edge])
            assert math.isfinite(found["p"]) and found["p"] > 0
        print(f"{label}: {sweep['ngspice']['iterations']} Newton iterations, {sweep['ngspice']['accepted']} accepted "
              f"time points")
        assert sweep["ngspice"]["iterations"] > 0 and sweep["ngspice"]["accepted"] > 0
    found = {label: sweep["effort"] for label, sweep in sweeps["sweeps"].items()}
    for edge in effort.EDGES:
        assert found["inv_x1 A"][edge]["g"] == 1.0
        assert found["nand3_x1 A"][edge]["g"] > 1.0
        assert found["nand3_x1 A"][edge]["p"] > found["inv_x1 A"][edge]["p"]
        for pin in ("A0", "A1", "S"):
            assert found[f"{MUX} {pin}"][edge]["p"] > found["nand3_x1 A"][edge]["p"]


@pytest.fixture(scope="module")
def mux_values(device_setup, device_pool):
    """Printed values of the mux2_x1 S sweep, as the engine reads them."""
    return device_pool.run_all([effort.fanout_run(device_setup, MUX, pin="S")], label="fanout")[0]["values"]


@pytest.mark.parametrize("key, value, message", [
    ("fall_h5", None, "measurement fall_h5 is missing"), ("rise_h2", "late", "is 'late', not a number"),
    ("fall_h8", float("nan"), "fall_h8 is not finite"), ("rise_h1", -1e-12, "must be positive"),
    ("low_h3", 0.9, "where it should be low"), ("high_h6", 0.9, "where it should be high")])
def test_mux_sweep_with_a_missing_or_garbled_value(mux_values, key, value, message):
    values = dict(mux_values)
    if value is None:
        del values[key]
    else:
        values[key] = value
    print(f"mux2_x1 S sweep with {key} = {value!r}")
    effort.fanout_delays(mux_values, effort.FANOUTS, 1.8, 0.01, "mux2_x1 S")
    with pytest.raises(EffortError, match=message):
        effort.fanout_delays(values, effort.FANOUTS, 1.8, 0.01, "mux2_x1 S")


@pytest.mark.parametrize("number", [3, 4, 5, 8])
def test_measured_mux_needs_five_fanouts(sweeps, number):
    counts = sweeps["counts"][:number]
    fits = {}
    for label in ("inv_x1 A", f"{MUX} S"):
        delays = sweeps["sweeps"][label]["delays_s"]
        fits[label] = {edge: effort.line_fit(counts, delays[edge][:number], f"{label} {edge}") for edge in effort.EDGES}
    print(f"mux2_x1 S on h = {counts}")
    if number < effort.MIN_FANOUTS:
        with pytest.raises(EffortError, match=f"the line holds {number} fanouts"):
            effort.measured_effort(fits, "inv_x1 A")
        return
    found = effort.measured_effort(fits, "inv_x1 A")[f"{MUX} S"]
    print(f"g = {found['fall']['g']:.3f} and {found['rise']['g']:.3f}")
    if number == len(sweeps["counts"]):
        assert found == sweeps["sweeps"][f"{MUX} S"]["effort"]


# Stage solve of mux2_x1

@pytest.fixture(scope="module")
def mux_solve(tmp_path_factory, fitted):
    """Predicted rows of A0 and S and tau, solved by one xdist worker and read back by the others."""
    shared = None
    if os.environ.get("PYTEST_XDIST_WORKER"):
        shared = tmp_path_factory.getbasetemp().parent / "mux2_x1_stage_solve.json"
    with one_worker_at_a_time(tmp_path_factory, "mux2_x1_stage_solve"):
        if shared and shared.is_file():
            print(f"reading the stage solve of mux2_x1 from {shared}")
            return json.loads(shared.read_text())
        print("solving the fanout bench of mux2_x1 A0 and S, and of inv_x1 for tau, on the device tables")
        started = time.perf_counter()
        setup = fitted["setup"]
        rows, tau = effort.solved_effort(MUX, fitted["mu"], setup.settings, fitted["tables"], fitted["params"],
                                         setup.corner.vdd, fitted["law"], pins=MUX_PINS, log=print)
        found = {"rows": rows, "tau": tau, "seconds": time.perf_counter() - started}
        print(f"solved in {found['seconds']:.0f} s")
        if shared:
            shared.write_text(json.dumps(found))
        return found


def within(predicted, measured, bound=MUX_BOUND):
    return abs(predicted / measured - 1) <= bound


@pytest.mark.parametrize("edge", effort.EDGES)
@pytest.mark.parametrize("pin", MUX_PINS)
def test_mux_predicted_against_measured(mux_solve, sweeps, pin, edge):
    row = rows_by_key(mux_solve["rows"])[(pin, edge)]
    found = sweeps["sweeps"][f"{MUX} {pin}"]["effort"][edge]
    print(f"{MUX} {pin} {edge}: predicted g = {row['g']:.3f}, p = {row['p']:.3f} (tau {row['tau'] * 1e12:.2f} ps); "
          f"measured g = {found['g']:.3f}, p = {found['p']:.3f} (tau {found['tau'] * 1e12:.2f} ps)")
    print(f"loads {row['loads']}, solved delays {[round(delay * 1e12, 2) for delay in row['delays_s']]} ps")
    assert row["loads"] == list(effort.STAGE_LOADS) and len(row["loads"]) >= effort.MIN_FANOUTS
    assert within(row["g"], found["g"]), f"g is off by {row['g'] / found['g'] - 1:+.1%}"
    assert within(row["p"], found["p"]), f"p is off by {row['p'] / found['p'] - 1:+.1%}"


def test_mux_tau_of_the_solve_is_the_inverter_slope(mux_solve, sweeps):
    for edge in effort.EDGES:
        solved = mux_solve["tau"][edge]
        measured = sweeps["sweeps"]["inv_x1 A"]["effort"][edge]["tau"]
        print(f"tau {edge}: solved {solved['slope'] * 1e12:.3f} ps, measured {measured * 1e12:.3f} ps")
        assert solved["loads"] == list(effort.STAGE_LOADS)
        assert all(row["tau"] == solved["slope"] for row in mux_solve["rows"] if row["edge"] == edge)
        assert within(solved["slope"], measured)


def test_mux_against_other_definitions_misses(mux_solve, sweeps, fitted):
    # A smaller C_in counts each copy as more than one unit of h. p is the delay at zero load on any
    # scale of h, so only g moves.
    devices, _ = cells.devices(cells.topology(MUX), fitted["mu"], fitted["setup"].settings)

    def gate(chosen):
        return sum(fitted["law"].gate(device) for device in devices if chosen(device))

    output = gate(lambda device: device.gate == "m")
    first = {"A0": gate(lambda device: device.name in ("MNI0", "MPI0")),
             "S": gate(lambda device: device.name in ("MNS", "MPS"))}
    for pin in MUX_PINS:
        whole = gate(lambda device: device.gate == pin)
        others = {"the output inverter's effort": whole / output}
        if abs(first[pin] / whole - 1) > 1e-9:
            others["C_in of the input inverter alone"] = whole / first[pin]
        else:
            print(f"{pin}: the input inverter holds every gate on the pin, so its C_in is the whole one")
        for edge in effort.EDGES:
            row = rows_by_key(mux_solve["rows"])[(pin, edge)]
            found = sweeps["sweeps"][f"{MUX} {pin}"]["effort"][edge]
            assert within(row["g"], found["g"])
            for label, ratio in others.items():
                other = found["g"] / ratio
                print(f"{MUX} {pin} {edge}: measured g on {label} {other:.3f} (C ratio {ratio:.3f}) against "
                      f"predicted {row['g']:.3f}, off by {row['g'] / other:.2f} times")
                assert round(ratio) in (2, 3)
                assert not within(row["g"], other)


def test_mux_stage_line_needs_five_loads(fitted):
    setup = fitted["setup"]
    arguments = (fitted["mu"], setup.settings, fitted["tables"], fitted["params"], setup.corner.vdd)
    driver, _ = effort.bench_stage("inv_x1", "A", *arguments)
    cell_stage, inverting = effort.bench_stage(MUX, "S", *arguments)
    print(f"{MUX} S stage free nets: {', '.join(cell_stage.internal())}")
    assert set(cell_stage.internal()) == {"sb", "m", "a0b", "a1b"} and inverting
    with pytest.raises(EffortError, match="4 loads, where a line needs 5"):
        effort.stage_line(driver, cell_stage, inverting, setup.corner.vdd, "fall", (1, 2, 3, 4))


def test_report_with_the_mux_rows(mux_solve, sweeps, fitted, tmp_path):
    setup = fitted["setup"]
    predicted = effort.predict(fitted["mu"], setup.settings, fitted["law"])
    assert MUX not in predicted and not effort.NOT_PREDICTED
    predicted[MUX] = mux_solve["rows"]
    record = {"corner": "tt", "vdd": setup.corner.vdd, "note": "test session", "mu": fitted["mu"],
              "reference": "inv_x1", "unit_width_um": 0.65, "length_um": 0.15, "not_predicted": {},
              "cells": predicted, "measured": sweeps,
              "stage_solve": {"cells": [MUX], "loads": list(effort.STAGE_LOADS), "ramp_s": effort.RAMP_S,
                              "slew_s": effort.BENCH_SLEW_S, "tolerance_s": effort.BENCH_TOLERANCE_S,
                              "tau": mux_solve["tau"]}}
    effort.write_report(record, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    lines = text.splitlines()
    for row in mux_solve["rows"]:
        found = sweeps["sweeps"][f"{MUX} {row['pin']}"]["effort"][row["edge"]]
        line = (f"| {MUX} | {row['pin']} | {row['edge']} | {row['g']:.3f} | {row['p']:.3f} | {found['g']:.3f} | "
                f"{found['p']:.3f} | {found['tau'] * 1e12:.2f} |")
        print(line)
        assert line in lines
    assert "g is the slope of the whole cell's delay against its own electrical effort h = C_L / C_in" in text
    assert "| mux2_x1 | S | A0 = 1, A1 = 0 | MNS, MPS, MPT0, MNT1 | 8.83 |" in text
    assert "has no g and p prediction" not in text
