# Stack nodes carried from edge to edge

import dataclasses
import json
import math

import numpy as np
import pytest

from elkin import cells, config, devices, engine, ring, stage
from elkin.engine import Engine, Run, SimulationError
from elkin.tables import DeviceTables, TableError

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
VDD = 1.8
CASES = engine.ROOT / "tests" / "cases" / "carry"

# Two-edge case: the slew, load and timing of both the solve and the direct run
SLEW_S = 30e-12
LOAD_F = 5e-15
START_S = 50e-12
DIRECT_STEP_S = 0.25e-12


class Capacitor:
    """A load capacitor to ground on the stage output, in the shape of a next-stage load."""

    def __init__(self, capacitance):
        self.capacitance = capacitance

    def gate_charge(self, voltage, time):
        return self.capacitance * voltage


@pytest.fixture(scope="module")
def tables(device_tables):
    return {model: DeviceTables.load(device_tables, model) for model in (NMOS, PMOS)}


def netlist_stage(cell, pin, sides, tables, fit_params, device_setup):
    rows = cells.read_netlist((cells.CELLS / f"{cell}.spice").read_text())
    return stage.build_stage(cell, rows, pin, {side: VDD * level for side, level in sides.items()}, tables,
                             fit_params, device_setup.settings, VDD)


@pytest.fixture(scope="module")
def nand3_c(tables, fit_params, device_setup):
    return netlist_stage("nand3_x1", "C", {"A": 1, "B": 1}, tables, fit_params, device_setup)


@pytest.fixture(scope="module")
def mux2_s(tables, fit_params, device_setup):
    return netlist_stage("mux2_x1", "S", {"A0": 1, "A1": 0}, tables, fit_params, device_setup)


def ramp(rising):
    return stage.Waveform(stage.ramp(START_S, SLEW_S, 0.0, VDD, rising))


# Start state

def test_a_start_state_is_taken_as_it_is_at_time_zero(nand3_c):
    solver = stage.Solver(nand3_c, VDD, Capacitor(LOAD_F))
    start = [VDD, 1.07, 1.03]
    result = solver.run(ramp(True), True, False, start)
    first = [float(result.nodes[net][0]) for net in solver.free]
    settled = solver.settle(solver.guess(ramp(True), True), ramp(True))
    print(f"first point {first} V, the DC state {np.round(settled, 4).tolist()} V")
    assert first == start
    assert abs(settled[1] - start[1]) > 0.2


def test_a_start_state_of_the_wrong_size_fails(nand3_c):
    with pytest.raises(stage.StageError, match="start state"):
        stage.Solver(nand3_c, VDD).run(ramp(True), True, False, [VDD, 1.0])


# Hold at a fixed input

def test_hold_step_cap_just_past(nand3_c):
    solver = stage.Solver(nand3_c, VDD)
    held = solver.hold([VDD, 1.07, 1.03], 0.0, 1e-9)
    needed = solver.held_steps
    print(f"hold of 1 ns: {needed} steps, nodes {np.round(held, 4).tolist()} V")
    assert held[1] > 1.07
    again = stage.Solver(nand3_c, VDD, max_steps=needed).hold([VDD, 1.07, 1.03], 0.0, 1e-9)
    assert np.array_equal(again, held)
    with pytest.raises(stage.StageError, match=f"within {needed - 1} steps"):
        stage.Solver(nand3_c, VDD, max_steps=needed - 1).hold([VDD, 1.07, 1.03], 0.0, 1e-9)


def test_hold_of_no_time_returns_the_state(nand3_c):
    assert stage.Solver(nand3_c, VDD).hold([VDD, 1.07, 1.03], 0.0, 0.0).tolist() == [VDD, 1.07, 1.03]


@pytest.mark.parametrize("duration", [-1e-12, math.nan, "1 ns"])
def test_hold_of_a_bad_duration_fails(nand3_c, duration):
    with pytest.raises(stage.StageError, match="a hold must last"):
        stage.Solver(nand3_c, VDD).hold([VDD, 1.07, 1.03], 0.0, duration)


# Two edges against a direct transient

def direct_nodes(device_setup, phase):
    times = {"t1": START_S, "t1_end": START_S + SLEW_S / 0.6, "t2": START_S + phase,
             "t2_end": START_S + phase + SLEW_S / 0.6}
    deck = engine.render("two_edges.sp", folder=CASES, models=device_setup.models,
                         section=device_setup.corner.section, netlist=cells.CELLS / "nand3_x1.spice",
                         options=device_setup.options, temp=device_setup.corner.temp, vdd=VDD,
                         load=f"{LOAD_F:g}", step=f"{DIRECT_STEP_S:g}", stop=f"{times['t2_end'] + 0.2e-9:.6g}",
                         level=f"{stage.LEAVES_FRACTION * VDD:.6g}", **{key: f"{value:.6g}" for key, value in times.items()})
    pool = Engine(jobs=1, build=device_setup.root, progress=False)
    result = pool.run_all([Run("nand3_x1 C two edges", deck, expected=("leaves", "n1", "n2"), transients=1,
                               kind="bench")], label="two edges")[0]
    return result["values"]


def test_two_edges_carry_the_stack_nodes_of_nand3_c(nand3_c, device_setup):
    phase = stage.toggle_phase(SLEW_S)
    load = Capacitor(LOAD_F)
    first = stage.Solver(nand3_c, VDD, load).run(ramp(False), False, True)
    carried = stage.carry(nand3_c, VDD, first, 0.0, phase)
    second = stage.Solver(nand3_c, VDD, load).run(ramp(True), True, False, carried)
    from_dc = stage.Solver(nand3_c, VDD, load).run(ramp(True), True, False)
    leaves = stage.departure_time(ramp(True), VDD, True)
    solved = dict(zip(("n1", "n2"), second.state_at(leaves, ["n1", "n2"])))
    settled = dict(zip(("n1", "n2"), from_dc.state_at(leaves, ["n1", "n2"])))
    direct = direct_nodes(device_setup, phase)
    assert direct["leaves"] == pytest.approx(START_S + phase + leaves - START_S, abs=0.05e-12)
    for net in ("n1", "n2"):
        print(f"{net}: carried {solved[net]:.4f} V, DC start {settled[net]:.4f} V, direct {direct[net]:.4f} V")
        assert abs(solved[net] - direct[net]) <= 0.020
        assert abs(settled[net] - direct[net]) > 0.200


# Frames of the ring

def test_frame_offset_against_hand_values():
    previous = dataclasses.make_dataclass("Previous", ["start", "output_rising"])
    # 7 stages at 40 and 60 ps: a node is high for 4 x 40 + 3 x 60 = 340 ps of a 700 ps period
    rising = ring.frame_offset(7, 40e-12, 60e-12, previous(10e-12, True), 12e-12)
    falling = ring.frame_offset(7, 40e-12, 60e-12, previous(10e-12, False), 12e-12)
    print(f"after a rising output {rising * 1e12:.3f} ps, after a falling one {falling * 1e12:.3f} ps")
    assert rising == pytest.approx(358e-12, rel=1e-9, abs=0)
    assert falling == pytest.approx(338e-12, rel=1e-9, abs=0)


def test_departure_of_a_flat_trace_fails():
    with pytest.raises(ring.RingError, match="never left its rail"):
        ring.departure(np.array([0.0, 1e-12, 2e-12]), np.array([1.8, 1.8, 1.8]), VDD, ring.ACTIVE_FRACTION)


# Cells whose internal nets drive gates

def test_mux2_internal_nets_are_free(mux2_s):
    solver = stage.Solver(mux2_s, VDD)
    guess = dict(zip(solver.free, solver.guess(stage.Level(0.0), True)))
    settled = dict(zip(solver.free, solver.settle(list(guess.values()), stage.Level(0.0))))
    print(f"free nets {solver.free}, guess {guess}, settled {({net: round(value, 4) for net, value in settled.items()})}")
    assert sorted(solver.free) == ["Y", "a0b", "a1b", "m", "sb"]
    assert guess["sb"] == VDD and guess["m"] == 0.0
    assert settled["Y"] == pytest.approx(VDD, abs=1e-3) and settled["m"] == pytest.approx(0.0, abs=1e-3)
    assert settled["a1b"] == pytest.approx(VDD, abs=1e-3) and settled["a0b"] == pytest.approx(0.0, abs=1e-3)


def test_exchanged_device_is_continuous(mux2_s):
    gate = next(device for device in mux2_s.devices if device.placement.name == "MNT1")
    place = gate.placement
    edge = gate.lowest + stage.SWAP_BLEND_V
    for boundary in (gate.lowest, edge):
        below, above = ({place.gate: VDD, place.bulk: 0.0, place.source: 1.5, place.drain: 1.5 + boundary + offset}
                        for offset in (-1e-7, 1e-7))
        (first, first_charges), (second, second_charges) = gate.evaluate(below), gate.evaluate(above)
        print(f"V_DS {boundary:+.3f} V: {first:.6e} A against {second:.6e} A")
        assert second == pytest.approx(first, rel=1e-3, abs=1e-15)
        assert second_charges == pytest.approx(first_charges, rel=1e-3, abs=1e-20)


# Junction strips

def test_strip_parts_against_hand_values():
    width, contacted = 2.0, 0.29
    geometries = devices.strip_geometries(width, contacted)
    area, side, gate = 1.0e-15, 0.04e-15, 0.17e-15
    capacitances = [[area * ad + side * (pd - width) + gate * width] for ad, pd in geometries]
    found = devices.strip_parts(capacitances, width, geometries)
    print({part: values[0] for part, values in found.items()})
    assert found["area"][0] == pytest.approx(area, rel=1e-9, abs=0)
    assert found["side"][0] == pytest.approx(side, rel=1e-9, abs=0)
    assert found["gate"][0] == pytest.approx(gate, rel=1e-9, abs=0)


def test_shared_strip_keeps_the_gate_edge(nand3_c):
    # n1 of nand3_x1 is a shared strip of a 1.95 um device
    device = next(device for device in nand3_c.devices if device.placement.drain == "n1")
    shared = device.junction_charge(0.5, device.drain_points)
    contacted = device.junction_charge(0.5)
    area, _ = device.placement.drain_geometry
    share = area / (device.placement.width * 0.29)
    print(f"shared strip {shared * 1e15:.4f} fC, area share {share:.3f} of the contacted {contacted * 1e15:.4f} fC")
    assert shared > 1.3 * share * contacted


def test_tables_without_strips_fail(tables, fit_params, device_setup):
    stripped = dict(tables)
    stripped[PMOS] = DeviceTables(PMOS, tables[PMOS].voltages, tables[PMOS].files, True)
    with pytest.raises(stage.StageError, match="hold no junction strips"):
        stage.build_stage("nand3_x1", cells.read_netlist((cells.CELLS / "nand3_x1.spice").read_text()), "A",
                          {"B": VDD, "C": VDD}, stripped, fit_params, device_setup.settings, VDD)


def test_garbled_strips_fail(tmp_path, device_tables):
    index = (device_tables / "index.json").read_text()
    for path in device_tables.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    found = json.loads(index)
    found["strips"][NMOS]["gate_f"] = found["strips"][NMOS]["gate_f"][:-1]
    (tmp_path / "index.json").write_text(json.dumps(found))
    with pytest.raises(TableError, match="do not follow the voltage axis"):
        DeviceTables.load(tmp_path, NMOS)


# Supply charge between the edges

def test_between_charge_of_an_overlap_takes_the_late_part_off():
    result = stage.Result(np.array([0.0, 10e-12, 20e-12]), {"Y": np.array([0.0, 0.9, 1.8])}, 2, 3e-15, 0.0, 0.0,
                          (0.0, 0.0), np.array([0.0, 2e-15, 3e-15]))
    found = ring.between_charge(None, VDD, result, 0.0, 15e-12)
    print(f"next frame at 15 ps of a 20 ps solve: {found * 1e15:.4f} fC")
    assert found == pytest.approx(-0.5e-15, rel=1e-9, abs=0)


def test_between_charge_of_a_gap_is_the_hold_supply(nand3_c):
    result = stage.Solver(nand3_c, VDD, Capacitor(LOAD_F)).run(ramp(False), False, True)
    end = float(result.times[-1])
    found = ring.between_charge(nand3_c, VDD, result, 0.0, end + 1e-9)
    solver = stage.Solver(nand3_c, VDD)
    solver.hold(result.final(solver.free), 0.0, 1e-9)
    print(f"1 ns after the rising output: {found * 1e15:.4f} fC drawn while n1 and n2 creep")
    assert found == solver.held_supply
    assert 0 < found < 1e-15


def test_cycle_charge_does_not_hang_on_where_the_windows_end(nand3_c, monkeypatch):
    found = {}
    for fraction in (1e-3, 1e-4):
        monkeypatch.setattr(stage, "SETTLED_FRACTION", fraction)
        solved = ring.solve_ring(nand3_c, VDD, 7)
        found[fraction] = solved.charge_per_cycle
        print(f"settled within {fraction:g} of VDD: {solved.charge_per_cycle * 1e15:.4f} fC a cycle, windows "
              f"{solved.fall.end * 1e12:.0f} and {solved.rise.end * 1e12:.0f} ps")
    assert found[1e-3] == pytest.approx(found[1e-4], rel=1e-3, abs=0)


# Gate charge of a transmission-gate device away from V_SB = 0

def test_transmission_gate_pmos_gate_charge_against_ngspice(mux2_s, device_setup):
    device = next(device for device in mux2_s.devices if device.placement.name == "MPT0")
    place = device.placement
    deck = engine.render("tg_gate.sp", folder=CASES, models=device_setup.models, section=device_setup.corner.section,
                         options=device_setup.options, temp=device_setup.corner.temp, model=PMOS,
                         width=place.width, length=place.length, ends=0.0, bulk=VDD, first=0.0, last=VDD)
    pool = Engine(jobs=1, build=device_setup.root, progress=False)
    result = pool.run_all([Run("MPT0 gate charge", deck, expected=("charge",), transients=1, kind="bench")],
                          label="gate charge")[0]
    direct = -result["values"]["charge"]
    charges = []
    for gate in (0.0, VDD):
        values = {place.drain: 0.0, place.source: 0.0, place.gate: gate, place.bulk: VDD}
        charges.append(device.evaluate(values)[1][0])
    solved = charges[1] - charges[0]
    print(f"MPT0 {place.width:g}/{place.length:g} um, ends at 0 V, well at VDD, gate 0 to {VDD:g} V: stage "
          f"{solved * 1e15:.3f} fC, ngspice {direct * 1e15:.3f} fC")
    assert solved == pytest.approx(direct, rel=0.1, abs=0)


# Diffusion drawn in the netlist

def placement_row(**values):
    drawn = {"w": 1.95, "l": 0.15, "ad": 0.20475, "as": 0.5655, "pd": 2.16, "ps": 4.48}
    drawn.update(values)
    return [("MN0", "Y", "A", "n1", "VNB", NMOS, {key: value for key, value in drawn.items() if value is not None})]


@pytest.mark.parametrize("key, value, fails", [("ad", 0.0, False), ("ad", -1e-9, True), ("ps", 0.0, False),
                                               ("ps", -1e-9, True), ("pd", None, True), ("w", 0.0, True)])
def test_placement_diffusion_at_its_limits(device_setup, key, value, fails):
    rows = placement_row(**{key: value})
    print(f"{key} = {value!r}: {'refused' if fails else 'taken'}")
    if fails:
        with pytest.raises(stage.StageError, match="cannot be drawn|has no pd"):
            stage.placements(rows, device_setup.settings)
    else:
        placed = stage.placements(rows, device_setup.settings)[0]
        assert placed.drain_geometry == (rows[0][6]["ad"], rows[0][6]["pd"])


# Strip and body sweeps read from their data files

def strip_text(sweep, devices, drop=0, part_scale=1.0):
    names = ["v(d)"] + [f"@m.x{number}.m{device['model'].lower()}[capbd]" for number, device in enumerate(devices)]
    lines = [" ".join(names)]
    voltages = sweep.voltages[:len(sweep.voltages) - drop]
    for voltage in voltages:
        values = []
        for device in devices:
            ad, pd = float(device["ad"]), float(device["pd"])
            values.append(part_scale * (1e-15 * ad + 0.04e-15 * (pd - device["w"]) + 0.2e-15 * device["w"]))
        lines.append(" ".join(f"{value:.9e}" for value in [voltage, *values]))
    return "\n".join(lines) + "\n"


def body_text(sweep, garble=None):
    names = ["v(g)", "v(b)"] + [f"@m.xb{number}.m{model.lower()}[{charge}]" for number, model in enumerate(sweep.models)
                                for charge in ("qg", "qd", "qs", "qb")]
    lines = [" ".join(names)]
    for vsb in sweep.body_sources():
        for vgs in sweep.body_gates():
            values = [vgs, -vsb] + [1e-15 * (vgs + 0.1 * vsb)] * (4 * len(sweep.models))
            lines.append(" ".join(f"{value:.9e}" for value in values))
    if garble == "drop":
        lines.pop()
    elif garble == "nan":
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def sweep():
    return devices.Sweep(config.load())


def test_strip_parts_read_back_from_a_data_file(sweep):
    _, drawn = sweep.strip_run()
    found = sweep.strips({"files": {"strips.txt": strip_text(sweep, drawn)}}, drawn)
    print({model: [round(entry[f"{part}_f"][0] * 1e15, 4) for part in ("area", "side", "gate")]
           for model, entry in found.items()})
    for entry in found.values():
        assert entry["area_f"][0] == pytest.approx(1e-15, rel=1e-6, abs=0)
        assert entry["gate_f"][0] == pytest.approx(0.2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("drop, scale, message", [(1, 1.0, "does not cover"), (0, -1.0, "not positive")])
def test_strip_file_short_or_negative_fails(sweep, drop, scale, message):
    _, drawn = sweep.strip_run()
    with pytest.raises(SimulationError, match=message):
        sweep.strips({"files": {"strips.txt": strip_text(sweep, drawn, drop, scale)}}, drawn)


def test_body_charges_read_back_from_a_data_file(sweep):
    found = sweep.body_charges({"files": {"body.txt": body_text(sweep)}})
    entry = found[NMOS]
    row = entry["vsb"].index(0.5)
    column = min(range(len(entry["vgs"])), key=lambda index: abs(entry["vgs"][index] - 1.0))
    print(f"qg at V_GS 1 V, V_SB 0.5 V: {entry['qg'][row][column]:.4e} C")
    assert entry["qg"][row][column] == pytest.approx(1.05e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble, message", [("drop", "does not cover"), ("nan", "not finite")])
def test_body_file_short_or_garbled_fails(sweep, garble, message):
    with pytest.raises(SimulationError, match=message):
        sweep.body_charges({"files": {"body.txt": body_text(sweep, garble)}})
