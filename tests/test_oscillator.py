# Direct ring oscillator

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elkin import cells, engine, oscillator
from elkin.oscillator import RingCircuit, RingRunError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "oscillator"
PATCH = ROOT / "tests" / "faults" / "nand3_pmos_long.patch"

# Start lengths, the short one holding about 12 periods of the 11-stage ring
INVERTER_START_S = 20e-9
SHORT_START_S = 9e-9
EVEN_START_S = 0.5e-9
NAND3_START_S = 20e-9
FANOUT1_START_S = 10e-9
FANOUT4_START_S = 25e-9

HAND_TOLERANCE = 0.02
PERIOD_TOLERANCE = 0.005

# The three-stage ring printed in tests/cases/oscillator
CASE_STOP_S = 8e-9
CASE_PERIOD_S = 300e-12
CASE_PHL_S = 40e-12
CASE_PLH_S = 60e-12
CASE_SLEW_RISE_S = 20e-12
CASE_SLEW_FALL_S = 15e-12

# A 7-stage nand3_x1 ring with its stack nodes, printed by node_log
NODE_PERIOD_S = 1e-9
NODE_START_S = 5e-9
NODE_STOP_S = 40e-9
NODE_SLEW_S = 20e-12
NODE_LEAD_S = 15e-12
NODE_VOLTS = {"node_rise_n1": 1.074, "node_rise_n2": 1.044, "node_fall_n1": -0.004, "node_fall_n2": -0.007}


def ports_of(cell):
    """Port order of a committed cell, from its .subckt line."""
    text = (CELLS / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, re.I | re.M)
    assert match, f"cells/{cell}.spice has no .subckt {cell} line"
    return match[1].split()


def inverter_ring(stages, fanout=1):
    return RingCircuit("inv_x1", ports_of("inv_x1"), "A", {}, stages, fanout)


def nand3_ring(stages):
    return RingCircuit("nand3_x1", ports_of("nand3_x1"), "A", {"B": 1, "C": 1}, stages)


def internal_of(cell):
    return oscillator.internal_nets(ports_of(cell), cells.read_netlist((CELLS / f"{cell}.spice").read_text()))


def run(setup, pool, circuit, start_s, netlist=None):
    netlist = netlist or CELLS / f"{circuit.cell}.spice"
    includes = oscillator.kit_includes(setup, netlist)
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    print(f"running the {circuit.describe()} on {shown} from {start_s * 1e9:g} ns")
    return oscillator.run_ring(pool, circuit, includes, setup.options, setup.corner.vdd, start_s)


def describe(label, ring):
    print(f"{label}: period {ring.period_s * 1e12:.2f} ps, frequency {ring.frequency_hz / 1e9:.4f} GHz, "
          f"power {ring.power_w * 1e6:.2f} uW, mean t_pHL {ring.mean_t_phl_s * 1e12:.2f} ps, "
          f"mean t_pLH {ring.mean_t_plh_s * 1e12:.2f} ps, {ring.rises} rises in {ring.stop_s * 1e9:g} ns "
          f"after {ring.doublings} doubling{'' if ring.doublings == 1 else 's'}, {ring.seconds:.1f} s of ngspice")


@pytest.fixture(scope="module")
def inverter11(device_setup, device_pool):
    ring = run(device_setup, device_pool, inverter_ring(11), INVERTER_START_S)
    describe("inv_x1 x 11", ring)
    return ring


# Measured rings

def test_inverter_ring_against_its_stage_delays(inverter11):
    ring = inverter11
    assert ring.rises >= oscillator.NEEDED_RISES
    assert len(ring.t_phl_s) == len(ring.t_plh_s) == 11
    for index, (fall, rise) in enumerate(zip(ring.t_phl_s, ring.t_plh_s)):
        print(f"stage {index}: t_pHL {fall * 1e12:.2f} ps, t_pLH {rise * 1e12:.2f} ps")

    # Compare the frequency with the sum of the stage delays of the same waveform
    error = ring.frequency_hz / ring.hand_frequency_hz - 1
    print(f"frequency {ring.frequency_hz / 1e9:.4f} GHz, 1 / (N (t_pHL + t_pLH)) "
          f"{ring.hand_frequency_hz / 1e9:.4f} GHz, error {100 * error:+.3f} %")
    assert abs(error) <= HAND_TOLERANCE

    # Print the supply charge beside current times period
    direct = ring.supply_current_a * ring.period_s / ring.circuit.stages
    print(f"supply current {ring.supply_current_a * 1e6:.2f} uA, charge per cycle per stage "
          f"{ring.charge_per_cycle_c * 1e15:.3f} fC, I T / N {direct * 1e15:.3f} fC")
    assert ring.charge_per_cycle_c == pytest.approx(direct, rel=1e-9)


def test_even_ring_fails_after_the_last_doubling(device_setup, device_pool):
    with pytest.raises(RingRunError) as caught:
        run(device_setup, device_pool, inverter_ring(2), EVEN_START_S)
    message = str(caught.value)
    print(message)
    assert "decks/ring.sp" in message
    assert "inv_x1 ring of 2 stages at fanout 1" in message
    assert "0 rising crossings" in message
    assert f"{EVEN_START_S * 2 ** oscillator.MAX_DOUBLINGS * 1e9:.4g} ns" in message


def test_slow_ring_is_measured_after_doubling(device_setup, device_pool, inverter11):
    ring = run(device_setup, device_pool, inverter_ring(11), SHORT_START_S)
    describe("inv_x1 x 11 from a short start", ring)
    error = ring.period_s / inverter11.period_s - 1
    print(f"period against the {INVERTER_START_S * 1e9:g} ns run: {100 * error:+.3f} %")
    assert ring.doublings >= 1
    assert abs(error) <= PERIOD_TOLERANCE


# Printed figures

def case_values(name="ring3.txt"):
    values, _ = engine.parse((CASES / name).read_text())
    return values


def case_ring():
    return inverter_ring(3)


def test_case_log_is_read():
    ring = oscillator.read_ring(case_values(), case_ring(), 1.8, CASE_STOP_S)
    print(f"case log: period {ring.period_s * 1e12:.3f} ps, t_pHL {[round(value * 1e12, 3) for value in ring.t_phl_s]} "
          f"ps, t_pLH {[round(value * 1e12, 3) for value in ring.t_plh_s]} ps")
    assert ring.period_s == pytest.approx(CASE_PERIOD_S, rel=1e-9)
    assert ring.t_phl_s == pytest.approx([CASE_PHL_S] * 3, rel=1e-6)
    assert ring.t_plh_s == pytest.approx([CASE_PLH_S] * 3, rel=1e-6)
    assert ring.hand_frequency_hz == pytest.approx(ring.frequency_hz, rel=1e-6)
    print(f"case log: slews {[round(value * 1e12, 3) for value in ring.slew_rise_s]} ps rising, "
          f"{[round(value * 1e12, 3) for value in ring.slew_fall_s]} ps falling")
    assert ring.slew_rise_s == pytest.approx([CASE_SLEW_RISE_S] * 3, rel=1e-6)
    assert ring.slew_fall_s == pytest.approx([CASE_SLEW_FALL_S] * 3, rel=1e-6)


@pytest.mark.parametrize("first, second, message", [
    ("rise_low1", "rise_high1", "takes -"),
    ("fall_high2", "fall_low2", "takes -"),
])
def test_slew_crossings_out_of_order_fail(first, second, message):
    values = case_values()
    values[first], values[second] = values[second], values[first]
    with pytest.raises(RingRunError, match=message) as caught:
        oscillator.read_ring(values, case_ring(), 1.8, CASE_STOP_S)
    print(caught.value)


def test_slew_just_past_half_a_period_fails():
    values = case_values()
    for width, kept in ((CASE_PERIOD_S / 2 * (1 - 1e-6), True), (CASE_PERIOD_S / 2 * (1 + 1e-6), False)):
        changed = dict(values, rise_high0=values["rise_low0"] + width)
        if kept:
            ring = oscillator.read_ring(changed, case_ring(), 1.8, CASE_STOP_S)
            print(f"rising slew of {width * 1e12:.4f} ps read as {ring.slew_rise_s[0] * 1e12:.4f} ps")
            continue
        with pytest.raises(RingRunError, match="not a slew within half a period") as caught:
            oscillator.read_ring(changed, case_ring(), 1.8, CASE_STOP_S)
        print(caught.value)


def test_slew_levels_must_rise():
    with pytest.raises(RingRunError, match="must rise from lower to upper") as caught:
        oscillator.check_thresholds({"input": 0.5, "output": 0.5, "slew_lower": 0.8, "slew_upper": 0.2})
    print(caught.value)


@pytest.mark.parametrize("name", ["fall_out2", "fall_low1"])
def test_missing_stage_crossing_fails(name):
    values = case_values()
    del values[name]
    with pytest.raises(RingRunError, match=f"{name} is missing") as caught:
        oscillator.read_ring(values, case_ring(), 1.8, CASE_STOP_S)
    print(caught.value)


@pytest.mark.parametrize("name", ["t_start", "i_supply", "rise_in1"])
def test_non_finite_figure_fails(name):
    values = dict(case_values(), **{name: math.nan})
    with pytest.raises(RingRunError, match=f"{name} is not a finite number") as caught:
        oscillator.read_ring(values, case_ring(), 1.8, CASE_STOP_S)
    print(caught.value)


def test_garbled_line_fails():
    values = case_values("ring3_garbled.txt")
    print(f"parsed {len(values)} figures from the garbled log, t_end {'absent' if 't_end' not in values else 'kept'}")
    with pytest.raises(RingRunError, match="t_end is missing") as caught:
        oscillator.read_ring(values, case_ring(), 1.8, CASE_STOP_S)
    print(caught.value)


# Stack nodes of the probed stage

def test_internal_nets_are_read_from_the_subcircuit():
    found = {cell: internal_of(cell) for cell in ("inv_x1", "nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1")}
    print(found)
    assert found == {"inv_x1": (), "nand3_x1": ("n1", "n2"), "nor2_x2": ("p1",), "aoi21_x1": ("n1", "p1"),
                     "mux2_x1": ("a0b", "a1b", "sb", "m")}


def test_deck_probes_the_internal_nets_of_nand3_only():
    includes = ['.include "cells.spice"']
    nand = RingCircuit("nand3_x1", ports_of("nand3_x1"), "C", {"A": 1, "B": 1}, 7, internal=internal_of("nand3_x1"))
    deck = oscillator.ring_deck(nand, includes, "gmin=1e-15", 1.8, 40e-9)
    probes = [line.strip() for line in deck.splitlines() if "x1." in line or "leaves_" in line or "node_" in line]
    print("\n".join(probes))
    assert "save v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(x1.n1) v(x1.n2) i(vpwr)" in deck
    assert "meas tran leaves_rise when v(y0)=0.018 rise=1 td=$&t_start" in probes
    assert "meas tran leaves_fall when v(y0)=1.782 fall=1 td=$&t_start" in probes
    for net in ("n1", "n2"):
        for edge in ("rise", "fall"):
            assert f"meas tran node_{edge}_{net} find v(x1.{net}) at=$&leaves_{edge}" in probes
        assert f"print node_rise_{net} node_fall_{net}" in probes
    assert "print leaves_rise leaves_fall" in probes

    # Check the inverter ring probes nothing
    deck = oscillator.ring_deck(inverter_ring(11), includes, "gmin=1e-15", 1.8, 20e-9)
    assert not any(word in deck for word in ("x1.", "leaves_", "node_"))
    assert "save v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8) v(y9) v(y10) i(vpwr)" in deck


def node_ring():
    return RingCircuit("nand3_x1", ports_of("nand3_x1"), "C", {"A": 1, "B": 1}, 7, internal=("n1", "n2"))


def node_log(**changes):
    """The printed figures of a 7-stage nand3_x1 ring with its stack nodes, each change a figure's new text or None."""
    end = NODE_START_S + oscillator.MEASURED_PERIODS * NODE_PERIOD_S
    figures = {"rises": 33.0, "t_start": NODE_START_S, "t_end": end, "i_supply": -2e-4}
    step = NODE_PERIOD_S / 14
    for index in range(7):
        # Node k rises k steps after y0 when k is even, and falls k steps after y0 rises when k is odd
        rise = (index if index % 2 == 0 else index + 7) * step
        fall = (rise + 7 * step) % NODE_PERIOD_S
        for kind, moment in (("rise", rise), ("fall", fall)):
            figures[f"{kind}_in{index}"] = figures[f"{kind}_out{index}"] = NODE_START_S + moment
            first = NODE_START_S + (moment - NODE_SLEW_S / 2) % NODE_PERIOD_S
            names = ("rise_low", "rise_high") if kind == "rise" else ("fall_high", "fall_low")
            figures[f"{names[0]}{index}"], figures[f"{names[1]}{index}"] = first, first + NODE_SLEW_S
    figures["leaves_rise"] = NODE_START_S + (-NODE_LEAD_S) % NODE_PERIOD_S
    figures["leaves_fall"] = NODE_START_S + 7 * step - NODE_LEAD_S
    figures.update(NODE_VOLTS)
    lines = [f"{name} = {value:.6e}" for name, value in figures.items()]
    for name, text in changes.items():
        lines = [line for line in lines if not line.startswith(f"{name} =")]
        if text is not None:
            lines.append(f"{name} = {text}")
    return engine.parse("\n".join(lines))[0]


def test_node_log_is_read():
    ring = oscillator.read_ring(node_log(), node_ring(), 1.8, NODE_STOP_S)
    print(f"period {ring.period_s * 1e12:.2f} ps, t_pHL {ring.mean_t_phl_s * 1e12:.2f} ps, t_pLH "
          f"{ring.mean_t_plh_s * 1e12:.2f} ps, nodes {ring.nodes}, instants {ring.node_times_s}")
    assert ring.period_s == pytest.approx(NODE_PERIOD_S, rel=1e-6)
    assert ring.mean_t_phl_s == pytest.approx(NODE_PERIOD_S / 14, rel=1e-5)
    assert ring.nodes == {"rise_in": {"n1": 1.074, "n2": 1.044}, "fall_in": {"n1": -0.004, "n2": -0.007}}
    assert ring.node_times_s["rise_in"] == pytest.approx(NODE_START_S + NODE_PERIOD_S - NODE_LEAD_S, rel=1e-9)


@pytest.mark.parametrize("name, text, message", [
    ("rise_in3", None, "rise_in3 is missing"),
    ("rise_in3", "nan", "rise_in3 is not a finite number"),
    ("rise_in3", "5.2x-09", "rise_in3 is missing"),
    ("fall_out5", "-inf", "fall_out5 is not a finite number"),
])
def test_missing_or_garbled_edge_line_fails(name, text, message):
    with pytest.raises(RingRunError, match=message) as caught:
        oscillator.read_ring(node_log(**{name: text}), node_ring(), 1.8, NODE_STOP_S)
    print(f"{name} = {text}: {caught.value}")


@pytest.mark.parametrize("name, text, message", [
    ("node_rise_n1", None, "node_rise_n1 is missing"),
    ("node_fall_n2", "nan", "node_fall_n2 is not a finite number"),
    ("node_rise_n2", "1.04.4", "node_rise_n2 is missing"),
    ("node_fall_n1", "2.8", "node_fall_n1 is 2.8 V, more than 0.5 VDD outside the rails"),
    ("leaves_fall", None, "leaves_fall is missing"),
    ("leaves_rise", "inf", "leaves_rise is not a finite number"),
    ("leaves_rise", f"{NODE_START_S - 1e-12:.6e}", "lies outside the window"),
    # y0 falls half a period into the window, so this instant comes 0.6 of a period before the next fall
    ("leaves_fall", f"{NODE_START_S + 0.9 * NODE_PERIOD_S:.6e}", "not within half a period"),
])
def test_missing_or_garbled_node_line_fails(name, text, message):
    with pytest.raises(RingRunError, match=message) as caught:
        oscillator.read_ring(node_log(**{name: text}), node_ring(), 1.8, NODE_STOP_S)
    print(f"{name} = {text}: {caught.value}")


def test_rise_count_just_past_the_limit():
    values = case_values()
    for rises, measured in ((oscillator.NEEDED_RISES - 1, False), (oscillator.NEEDED_RISES, True)):
        ring = oscillator.read_ring(dict(values, rises=float(rises)), case_ring(), 1.8, CASE_STOP_S)
        print(f"{rises} rises: {'measured' if ring else 'too few'}")
        assert (ring is not None) == measured


# Input checks

@pytest.mark.parametrize("change, message", [
    ({"fanout": 0}, "fanout must be"),
    ({"stages": 0}, "stages must be"),
    ({"sides": {"D": 1}}, "side pin D is not a port"),
    ({"sides": {"B": 2}}, "side level is 0 or 1"),
    ({"pin": "Z"}, "loop pin Z is not a port"),
    ({"start_s": 0.0}, "start length must be a positive time"),
    ({"start_s": -1e-9}, "start length must be a positive time"),
    ({"internal": ("Y",)}, "internal net Y is a port"),
    ({"internal": ("n1", "N1")}, "internal net N1 is listed twice"),
    ({"internal": ("x1.n1",)}, "not a net name"),
])
def test_bad_input_fails(device_setup, change, message):
    fields = {"cell": "nand3_x1", "ports": ports_of("nand3_x1"), "pin": "A", "sides": {"B": 1, "C": 1},
              "stages": 7, "fanout": 1}
    start = change.get("start_s", 1e-9)
    fields.update({key: value for key, value in change.items() if key != "start_s"})
    includes = oscillator.kit_includes(device_setup, CELLS / "nand3_x1.spice")

    # Pass no pool, because the checks come before any run
    with pytest.raises(RingRunError, match=message) as caught:
        oscillator.run_ring(None, RingCircuit(**fields), includes, device_setup.options, 1.8, start)
    print(f"{change}: {caught.value}")


# Planted fault

def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()


@pytest.fixture(scope="module")
def long_pmos_netlist(tmp_path_factory):
    """cells/nand3_x1.spice with the planted fault, in a temporary copy of the cells folder."""
    folder = tmp_path_factory.mktemp("nand3_pmos_long")
    copy = folder / "cells" / "nand3_x1.spice"
    copy.parent.mkdir()
    shutil.copy(CELLS / "nand3_x1.spice", copy)
    for option in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *option, "-i", str(PATCH)], cwd=folder,
                                capture_output=True, text=True)
        print(f"patch {' '.join(option) or 'applied'}: {result.stdout.strip()} {result.stderr.strip()}")
        assert result.returncode == 0, result.stdout + result.stderr
    assert copy.read_text() != (CELLS / "nand3_x1.spice").read_text()
    return copy


def test_long_pmos_ring_is_measured_slower(device_setup, device_pool, long_pmos_netlist):
    clean = run(device_setup, device_pool, nand3_ring(7), NAND3_START_S)
    describe("nand3_x1 x 7", clean)
    patched = run(device_setup, device_pool, nand3_ring(7), NAND3_START_S, long_pmos_netlist)
    describe("nand3_x1 x 7 with the long PMOS", patched)
    ratio = patched.period_s / clean.period_s
    print(f"period ratio {ratio:.3f}")
    assert clean.doublings == 0
    assert patched.doublings >= 1
    assert ratio >= 1.5


# Fanout

def test_fanout_slows_the_ring(device_setup, device_pool):
    single = run(device_setup, device_pool, inverter_ring(5, fanout=1), FANOUT1_START_S)
    describe("inv_x1 x 5 at fanout 1", single)
    loaded = run(device_setup, device_pool, inverter_ring(5, fanout=4), FANOUT4_START_S)
    describe("inv_x1 x 5 at fanout 4", loaded)
    print(f"period at fanout 1 {single.period_s * 1e12:.2f} ps, at fanout 4 {loaded.period_s * 1e12:.2f} ps")
    assert loaded.period_s > single.period_s
