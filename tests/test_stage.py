# Stage solve

import math

import numpy as np
import pytest

from elkin import prediction, stage
from elkin.engine import Run
from elkin.tables import DeviceTables
from helpers import render

VDD = 1.8
RESISTANCE = 10e3
CAPACITANCE = 10e-15
RC_START = 10e-12
RC_RAMP = 0.1e-12
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
INVERTER = ("MN0 Y A VGND VNB", "MP0 Y A VPWR VPB")


# Ideal elements

class Switch:
    """A resistor from the output to ground whose conductance follows the input from 0 to VDD."""

    mirrored = False

    def __init__(self, resistance):
        self.placement = stage.Placement("R0", "ideal", "Y", "A", "VGND", "VNB", 1.0, 1.0)
        self.resistance = resistance

    def evaluate(self, values):
        share = min(max(values["A"] / VDD, 0.0), 1.0)
        return values["Y"] / self.resistance * share, (0.0, 0.0, 0.0, 0.0)


class Capacitor:
    mirrored = False

    def __init__(self, capacitance):
        self.placement = stage.Placement("C0", "ideal", "Y", "A", "VGND", "VNB", 1.0, 1.0)
        self.capacitance = capacitance

    def evaluate(self, values):
        charge = self.capacitance * values["Y"]
        return 0.0, (0.0, charge, -charge, 0.0)


def rc_stage():
    return stage.Stage("rc", [Switch(RESISTANCE), Capacitor(CAPACITANCE)], "A")


def rc_source():
    return stage.Waveform([(0.0, 0.0), (RC_START, 0.0), (RC_START + RC_RAMP, VDD)])


def rc_delay(result):
    start = stage.crossing([0.0, RC_START, RC_START + RC_RAMP], [0.0, 0.0, VDD], VDD / 2, True)
    return stage.crossing(result.times, result.nodes["Y"], VDD / 2, False) - start


def test_rc_step_against_hand_value():
    result = stage.Solver(rc_stage(), VDD).run(rc_source(), True, False)
    delay = rc_delay(result)
    expected = math.log(2) * RESISTANCE * CAPACITANCE
    print(f"RC step: solve {delay * 1e12:.3f} ps, ln 2 RC {expected * 1e12:.3f} ps, {result.steps} steps")
    assert delay == pytest.approx(expected, rel=0.005)


def test_rc_step_against_ngspice(device_setup, device_pool):
    deck = render("rc_step.sp", options=device_setup.options, start=f"{RC_START:g}", end=f"{RC_START + RC_RAMP:g}",
                  vdd=VDD, half=VDD / 2, resistance=f"{RESISTANCE:g}", capacitance=f"{CAPACITANCE:g}",
                  step="0.01p", stop="500p")
    result = device_pool.run_all([Run("rc step", deck, expected=("tin", "tout"), transients=1)], label="rc step")[0]
    direct = result["values"]["tout"] - result["values"]["tin"]
    solved = rc_delay(stage.Solver(rc_stage(), VDD).run(rc_source(), True, False))
    print(f"RC step: solve {solved * 1e12:.3f} ps, ngspice {direct * 1e12:.3f} ps")
    assert solved == pytest.approx(direct, rel=0.005)


# Limits

def test_step_cap_just_past():
    needed = stage.Solver(rc_stage(), VDD).run(rc_source(), True, False).steps
    print(f"RC step needs {needed} steps")
    assert stage.Solver(rc_stage(), VDD, max_steps=needed).run(rc_source(), True, False).steps == needed
    with pytest.raises(stage.StageError, match=f"after {needed - 1} steps"):
        stage.Solver(rc_stage(), VDD, max_steps=needed - 1).run(rc_source(), True, False)


def test_newton_cap():
    with pytest.raises(stage.StageError, match="within 1 Newton iterations"):
        stage.Solver(rc_stage(), VDD, newton_iterations=1).run(rc_source(), True, False)


def test_waveform_needs_two_ordered_points():
    for points in ([(0.0, 0.0)], [(1e-12, 0.0), (0.0, 1.0)], [(0.0, 0.0), (1e-12, math.nan)]):
        print(f"waveform {points}: must fail")
        with pytest.raises(stage.StageError):
            stage.Waveform(points)


def test_ramp_needs_positive_slew():
    with pytest.raises(stage.StageError, match="must be positive"):
        stage.ramp(0.0, 0.0, 0.0, VDD)


# Table stages

@pytest.fixture(scope="module")
def tables(device_tables):
    return {model: DeviceTables.load(device_tables, model) for model in (NMOS, PMOS)}


def inverter_rows(nmos_width=0.65, pmos_width=2.29):
    rows = []
    for line, model, width in zip(INVERTER, (NMOS, PMOS), (nmos_width, pmos_width)):
        name, drain, gate, source, bulk = line.split()
        area, perimeter = round(width * 0.29, 6), round(2 * (width + 0.29), 6)
        rows.append((name, drain, gate, source, bulk, model, {"w": width, "l": 0.15, "ad": area, "as": area,
                                                              "pd": perimeter, "ps": perimeter}))
    return rows


@pytest.fixture(scope="module")
def inverter(tables, fit_params, device_setup):
    return stage.build_stage("inv_x1", inverter_rows(), "A", {}, tables, fit_params, device_setup.settings, VDD)


def test_pmos_is_read_in_its_mirrored_frame(inverter, tables):
    pmos = inverter.devices[1]
    table = tables[PMOS].at(2.29, 0.15)
    values = {"Y": 0.4, "A": 0.3, "VPWR": VDD, "VPB": VDD}
    current, charges = pmos.evaluate(values)
    print(f"PMOS at V_SG 1.5 V, V_SD 1.4 V: {current:.4e} A into the drain")
    assert current == pytest.approx(-table.current(1.5, 1.4), rel=1e-9)
    assert current < 0
    for index, name in enumerate(("gate_charge", "drain_charge", "source_charge", "bulk_charge")):
        assert charges[index] == pytest.approx(-table.value(name, 1.5, 1.4), rel=1e-9, abs=1e-22)


def test_charge_returns_over_a_rise_and_fall(inverter):
    pulse = stage.Waveform([(0.0, 0.0), (20e-12, 0.0), (40e-12, VDD), (400e-12, VDD), (420e-12, 0.0)])
    solver = stage.Solver(inverter, VDD)
    result = solver.run(pulse, True, True)
    first, _ = result.output_charge

    # Settle the end state fully, so the check is of the charges and not of the stop rule
    end = solver.settle([result.nodes["Y"][-1]], pulse, result.times[-1])
    last, _, _, _ = solver.balance(end, result.times[-1], pulse)
    low, _, _, _ = solver.balance(np.array([0.0]), 400e-12, pulse)
    swing = abs(first - low[0])
    print(f"output charge: start {first * 1e15:.5f} fC, end {last[0] * 1e15:.5f} fC, swing {swing * 1e15:.4f} fC")
    assert abs(last[0] - first) <= 1e-3 * swing

    # Whatever the supply gave over the cycle has reached ground
    print(f"over the cycle: supply {result.supply_charge * 1e15:.4f} fC, ground {result.ground_charge * 1e15:.4f} fC")
    assert result.supply_charge > 0
    assert abs(result.supply_charge - result.ground_charge) <= 1e-3 * result.supply_charge


def test_input_outside_the_tables_fails(inverter):
    source = stage.Waveform(stage.ramp(20e-12, 10e-12, 0.0, 2.5))
    with pytest.raises(stage.StageError, match="outside the tables"):
        stage.Solver(inverter, VDD).run(source, True, False)


def test_chain_pass_cap(inverter):
    source = stage.Waveform(stage.ramp(20e-12, 30e-12, 0.0, VDD))
    with pytest.raises(stage.StageError, match="within 1 passes"):
        stage.solve_chain(inverter, VDD, source, True, passes=1)


def test_gate_on_an_unknown_net_fails(tables, fit_params, device_setup):
    rows = inverter_rows()
    rows[1] = rows[1][:2] + ("Z",) + rows[1][3:]
    with pytest.raises(stage.StageError, match="neither the input, a side pin nor a net"):
        stage.build_stage("inv_x1", rows, "A", {}, tables, fit_params, device_setup.settings, VDD)


def test_device_of_another_model_fails(tables, fit_params, device_setup):
    rows = inverter_rows()
    rows[0] = rows[0][:5] + ("nokit_nfet",) + rows[0][6:]
    with pytest.raises(stage.StageError, match="nokit_nfet"):
        stage.build_stage("inv_x1", rows, "A", {}, tables, fit_params, device_setup.settings, VDD)


# Measurement

def test_measure_reads_thresholds_of_each_edge():
    times = [0.0, 10e-12, 20e-12]
    thresholds = stage.DEFAULT_THRESHOLDS["rise"]
    middle, slew = stage.measure(times, [0.0, VDD, VDD], VDD, True, thresholds)
    print(f"rising ramp: 50 % at {middle * 1e12:.2f} ps, slew {slew * 1e12:.2f} ps")
    assert middle == pytest.approx(5e-12) and slew == pytest.approx(6e-12)
    middle, slew = stage.measure(times, [VDD, VDD, 0.0], VDD, False, thresholds)
    assert middle == pytest.approx(15e-12) and slew == pytest.approx(6e-12)
    with pytest.raises(stage.StageError, match="never falls"):
        stage.measure(times, [0.0, VDD, VDD], VDD, False, thresholds)


# Closed forms

def test_closed_forms_against_hand_values():
    case = stage.Edge(True, 20e-12, 15e-12, 0.0, 0.0, 100, 3, None)
    row = {"vdd": 1.8, "i_eff": 100e-6, "g": 1.5, "p": 1.25}
    forms = prediction.closed_forms(case, "fall", 5e-15, 4000.0, row, 8e-12)
    print(f"closed forms {forms}")
    assert forms["rc"]["ps"] == pytest.approx(20.0)
    assert forms["rc"]["factor"] == pytest.approx(1.0)
    assert forms["ieff"]["ps"] == pytest.approx(5e-15 * 1.8 / 200e-6 * 1e12)
    assert forms["effort"]["ps"] == pytest.approx((1.5 + 1.25) * 8)
    assert forms["effort"]["factor"] == pytest.approx(22 / 20)


def test_on_resistance_of_the_inverter_against_hand_values(tables, fit_params, device_setup):
    from elkin import effort
    law = effort.FittedDevices(fit_params, tables, device_setup.settings, VDD)
    mu = fit_params["mu"]["value"]
    width = round(mu * 0.65 / 0.01) * 0.01
    for edge, model, size in (("fall", NMOS, 0.65), ("rise", PMOS, width)):
        found = prediction.on_resistance(law, device_setup, fit_params, "inv_x1", "A", edge, VDD)
        hand = 0.75 * VDD / tables[model].at(size, 0.15).current(VDD, VDD)
        print(f"inv_x1 {edge}: R_eff {found:.1f} ohm, hand value {hand:.1f} ohm")
        assert found == pytest.approx(hand, rel=1e-9)


# Further limits

def test_settle_cap_just_past(monkeypatch):
    # The switch is already closed at the start, so the DC state is reached from VDD in backward Euler steps
    closed = stage.Waveform([(0.0, VDD), (1e-12, VDD)])
    solver = stage.Solver(rc_stage(), VDD)
    counted = []
    original = solver.newton

    def counting(*arguments):
        counted.append(1)
        return original(*arguments)

    monkeypatch.setattr(solver, "newton", counting)
    solver.settle([VDD], closed)
    needed = len(counted)
    print(f"settling from VDD takes {needed} steps")
    monkeypatch.setattr(stage, "SETTLE_STEPS", needed)
    assert abs(stage.Solver(rc_stage(), VDD).settle([VDD], closed)[0]) < 1e-4
    monkeypatch.setattr(stage, "SETTLE_STEPS", needed - 1)
    with pytest.raises(stage.StageError, match=f"within {needed - 1} steps"):
        stage.Solver(rc_stage(), VDD).settle([VDD], closed)


def slew_map(monkeypatch):
    """A stand-in for the chain solve whose output slew is 15 ps plus a quarter of the input slew."""
    seen = []

    def edges(cell_stage, slew, vdd, thresholds=None, start=50e-12, log=None, inverting=True):
        seen.append(slew)
        found = stage.Edge(True, 20e-12, 15e-12 + 0.25 * slew, 0.0, 0.0, 1, 1, None)
        return {"rise": found, "fall": found}, 0.0

    monkeypatch.setattr(stage, "solve_edges", edges)
    return seen


def test_fo1_cap_just_past(monkeypatch):
    first = {edge: stage.Edge(True, 20e-12, 60e-12, 0.0, 0.0, 1, 1, None) for edge in ("rise", "fall")}
    seen = slew_map(monkeypatch)
    slew, _ = stage.fo1_slew(rc_stage(), VDD, first)
    needed = len(seen)
    print(f"FO1 slew {slew * 1e12:.2f} ps after {needed} solves: {[round(item * 1e12, 2) for item in seen]} ps")
    assert slew == pytest.approx(20e-12, abs=0.2e-12)
    monkeypatch.setattr(stage, "FO1_ITERATIONS", needed)
    assert stage.fo1_slew(rc_stage(), VDD, first)[0] == slew
    monkeypatch.setattr(stage, "FO1_ITERATIONS", needed - 1)
    with pytest.raises(stage.StageError, match=f"within {needed - 1} solves"):
        stage.fo1_slew(rc_stage(), VDD, first)


# Stack nodes over an off device

def nand3_on(pin, tables, fit_params, device_setup):
    from elkin import cells
    text = cells.netlist(cells.topology("nand3_x1"), float(fit_params["mu"]["value"]), device_setup.settings, "test")
    sides = {name: VDD for name in ("A", "B", "C") if name != pin}
    return stage.build_stage("nand3_x1", cells.read_netlist(text), pin, sides, tables, fit_params,
                             device_setup.settings, VDD)


def test_settled_stack_nodes_match_the_stack_model(tables, fit_params, device_setup):
    from elkin import stack
    cell = nand3_on("C", tables, fit_params, device_setup)
    solver = stage.Solver(cell, VDD)
    low = stage.Level(0.0)
    state = dict(zip(solver.free, solver.settle(solver.guess(low, True), low)))
    width = cell.devices[0].placement.width
    solution = stack.stack_current(tables[NMOS], fit_params, NMOS, [(width, 0.15)] * 3, [0.0, VDD, VDD], VDD, VDD)
    print(f"C low: settled {state}, stack model nodes {solution.nodes} V")
    assert min(state["n1"], state["n2"]) > 1.0
    assert state["n2"] == pytest.approx(solution.nodes[0], abs=1e-4)
    assert state["n1"] == pytest.approx(solution.nodes[1], abs=1e-4)


def test_guess_puts_pmos_stack_nodes_at_vdd(tables, fit_params, device_setup):
    from elkin import cells
    text = cells.netlist(cells.topology("nor2_x2"), float(fit_params["mu"]["value"]), device_setup.settings, "test")
    cell = stage.build_stage("nor2_x2", cells.read_netlist(text), "A", {"B": 0.0}, tables, fit_params,
                             device_setup.settings, VDD)
    solver = stage.Solver(cell, VDD)
    for high in (True, False):
        guess = dict(zip(solver.free, solver.guess(stage.Level(0.0), high)))
        print(f"output {'high' if high else 'low'}: {guess}")
        assert guess == {cell.output: VDD if high else 0.0, "p1": VDD}
    nand = stage.Solver(nand3_on("A", tables, fit_params, device_setup), VDD)
    assert dict(zip(nand.free, nand.guess(stage.Level(0.0), True)))["n1"] == 0.0


def test_shift_past_the_sweep_follows_the_law(tables, fit_params, device_setup):
    from elkin import stack
    device = nand3_on("C", tables, fit_params, device_setup).devices[1]
    top, high = device.top_vsb, device.high
    inside = device.shift(top, VDD)
    past = device.shift(top + 0.2, VDD)
    law = 0.0
    for weight, fit in device.laws["sat"]:
        law += weight * stack.threshold_shift(fit, top + 0.2)
    print(f"{device.placement.name}: shift {inside * 1e3:.2f} mV at {top:g} V, {past * 1e3:.2f} mV at "
          f"{top + 0.2:g} V (law and last residual {law * 1e3:.2f} mV)")
    assert past == pytest.approx(law, rel=1e-12) and past > inside
    device.shift(high, VDD)
    with pytest.raises(stage.stack.OutOfRange, match=f"V_SB = {high + 1e-6:.4f} V lies above the tables' {high:g} V"):
        device.shift(high + 1e-6, VDD)


# Jacobian columns and devices at V_SB = 0

def test_jacobian_equals_a_full_evaluation_of_every_column(tables, fit_params, device_setup):
    cell = nand3_on("A", tables, fit_params, device_setup)
    after = {"Y": stage.Level(VDD), "n1": stage.Level(0.3), "n2": stage.Level(0.1)}
    solver = stage.Solver(cell, VDD, stage.GateLoad(cell, VDD, after))
    source, time, factor = stage.Level(0.9), 30e-12, 1 / 1e-13
    levels = {"Y": 1.1, "n1": 0.55, "n2": 0.2}
    state = np.array([levels[net] for net in solver.free])
    target = factor * solver.balance(np.array(solver.guess(source, True)), time, source)[0]

    # Move each net in turn and evaluate every device and the next stage again
    charge, current, _, _ = solver.balance(state, time, source)
    residual = factor * charge + current - target
    full = np.empty((len(state), len(state)))
    for column in range(len(state)):
        probe = state.copy()
        probe[column] += stage.JACOBIAN_STEP_V
        moved_charge, moved_current, _, _ = solver.balance(probe, time, source)
        full[:, column] = (factor * moved_charge + moved_current - target - residual) / stage.JACOBIAN_STEP_V

    # Take the Jacobian as the Newton solve does, from one evaluation at the state
    values = solver.voltages(state, time, source)
    results = [device.evaluate(values) for device in cell.devices]
    load = solver.load_charge(values, time)
    partial = solver.jacobian(values, results, load, time, target.tolist(), factor, residual.tolist())
    for column, net in enumerate(solver.free):
        print(f"column {net}: {len(solver.touching[column])} of {len(cell.devices)} devices evaluated again, "
              f"{partial[:, column]}")
    assert load is not None and solver.free[0] == cell.output
    assert [len(devices) for devices in solver.touching] == [4, 2, 2]
    assert np.array_equal(partial, full)


def test_rest_values_equal_the_general_path_at_zero(tables, fit_params, device_setup):
    cell = nand3_on("A", tables, fit_params, device_setup)
    for device in cell.devices:
        print(f"{device.placement.name}: shifts {device.rest_shifts} V at V_SB = 0")
        for zero in (0.0, -0.0):
            assert device.body_shifts(zero) == device.rest_shifts
            assert device.junction_charge(zero, device.source_points) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("vsb, general", [(0.0, False), (-0.0, False), (1e-12, True), (-1e-12, True)])
def test_only_zero_vsb_takes_the_rest_values(tables, fit_params, device_setup, monkeypatch, vsb, general):
    device = nand3_on("A", tables, fit_params, device_setup).devices[1]
    calls = {"body_shifts": 0, "junction_charge": 0}
    for name in calls:
        def counted(*arguments, name=name, original=getattr(device, name)):
            calls[name] += 1
            return original(*arguments)
        monkeypatch.setattr(device, name, counted)

    # The middle NMOS has its source on n2 and its bulk on VNB, so n2 sets V_SB
    values = {"n1": 0.6, "B": 1.2, "n2": vsb, "VNB": 0.0}
    current, charges = device.evaluate(values)
    print(f"V_SB = {vsb!r} V: {current:.6e} A, body_shifts called {calls['body_shifts']} times, "
          f"junction_charge {calls['junction_charge']} times")
    assert calls == ({"body_shifts": 1, "junction_charge": 3} if general else {"body_shifts": 0, "junction_charge": 2})
    rest_current, rest_charges = device.evaluate(dict(values, n2=0.0))
    assert current == pytest.approx(rest_current, rel=1e-6)
    assert charges == pytest.approx(rest_charges, rel=1e-6, abs=1e-21)
