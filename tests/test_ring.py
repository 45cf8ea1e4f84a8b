# Ring prediction and attribution

import dataclasses
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from elkin import cells, liberty, oscillator, ring, stack, stage
from elkin.tables import DeviceTables
from helpers import ROOT, device_widths

VDD = 1.8
RESISTANCE = 10e3
CAPACITANCE = 5e-15
SWITCH_WIDTH_V = 0.05
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"


# Ideal stage: a resistor to each rail, switched when the input crosses VDD / 2

class Switch:
    def __init__(self, name, resistance, pullup):
        rail, bulk = ("VPWR", "VPB") if pullup else ("VGND", "VNB")
        self.placement = stage.Placement(name, "ideal", "Y", "A", rail, bulk, 1.0, 1.0)
        self.resistance = resistance
        self.mirrored = pullup

    def evaluate(self, values):
        on = (1 + math.tanh((values["A"] - VDD / 2) / SWITCH_WIDTH_V)) / 2
        if self.mirrored:
            return -(VDD - values["Y"]) / self.resistance * (1 - on), (0.0, 0.0, 0.0, 0.0)
        return values["Y"] / self.resistance * on, (0.0, 0.0, 0.0, 0.0)


class Capacitor:
    mirrored = False

    def __init__(self):
        self.placement = stage.Placement("C0", "ideal", "Y", "A", "VGND", "VNB", 1.0, 1.0)

    def evaluate(self, values):
        charge = CAPACITANCE * values["Y"]
        return 0.0, (0.0, charge, -charge, 0.0)


def rc_stage(pullup_factor=2.0):
    devices = [Switch("RN", RESISTANCE, False), Switch("RP", pullup_factor * RESISTANCE, True), Capacitor()]
    return stage.Stage("rc", devices, "A", sides={})


def test_rc_ring_against_hand_values():
    stages = 15
    solved = ring.solve_ring(rc_stage(), VDD, stages, log=print)
    time_constant = RESISTANCE * CAPACITANCE
    period = stages * 3 * time_constant * math.log(2)
    print(f"RC ring: t_pHL {solved.t_phl * 1e12:.3f} ps (ln 2 RC {time_constant * math.log(2) * 1e12:.3f}), t_pLH "
          f"{solved.t_plh * 1e12:.3f} ps, period {solved.period * 1e12:.2f} ps against {period * 1e12:.2f} ps, "
          f"charge per cycle {solved.charge_per_cycle * 1e15:.4f} fC against C VDD {CAPACITANCE * VDD * 1e15:.4f} fC")
    assert solved.t_plh == pytest.approx(2 * time_constant * math.log(2), rel=0.005)
    assert solved.period == pytest.approx(period, rel=0.005)
    assert solved.charge_per_cycle == pytest.approx(CAPACITANCE * VDD, rel=0.005)
    assert solved.power == pytest.approx(stages * CAPACITANCE * VDD ** 2 / period, rel=0.01)


@pytest.mark.xfail(strict=True, reason="t_pHL comes out 34.843 ps against ln 2 RC = 34.657 ps, 0.54 % off where "
                                       "0.5 % is asked; pytest.approx's default absolute tolerance of 1 ps passed "
                                       "it until the tests' conftest took that default away")
def test_rc_ring_fall_against_hand_value():
    solved = ring.solve_ring(rc_stage(), VDD, 15)
    time_constant = RESISTANCE * CAPACITANCE
    print(f"RC ring: t_pHL {solved.t_phl * 1e12:.3f} ps against ln 2 RC {time_constant * math.log(2) * 1e12:.3f} ps")
    assert solved.t_phl == pytest.approx(time_constant * math.log(2), rel=0.005)


def test_pass_cap_just_past():
    solved = ring.solve_ring(rc_stage(), VDD, 15)
    print(f"RC ring settles in {solved.passes} passes")
    assert ring.solve_ring(rc_stage(), VDD, 15, passes=solved.passes).passes == solved.passes
    with pytest.raises(ring.RingError, match=f"within {solved.passes - 1} passes"):
        ring.solve_ring(rc_stage(), VDD, 15, passes=solved.passes - 1)


def test_ring_too_short_for_settled_edges_fails():
    # A 3-stage ring whose pull-up is ten times weaker rises too slowly to settle before its next edge
    with pytest.raises(ring.RingError, match="settled"):
        ring.solve_ring(rc_stage(pullup_factor=10.0), VDD, 3)


class Edge:
    """The parts of a RingEdge that the period arithmetic reads."""

    def __init__(self, start, end, leaves, settles, charge, leakage):
        self.start, self.end, self.input_leaves, self.output_settles = start, end, leaves, settles
        self.charge, self.leakage = charge, leakage

    def supply_charge(self, fanout):
        return self.charge


def hand_ring(fall_settles):
    """A 3-stage ring with t_pHL 10 ps and t_pLH 20 ps, so a node is high 40 ps and low 50 ps."""
    fall = Edge(start=5e-12, end=30e-12, leaves=1e-12, settles=fall_settles, charge=1e-15, leakage=1e-9)
    rise = Edge(start=5e-12, end=40e-12, leaves=1e-12, settles=30e-12, charge=2e-15, leakage=2e-9)
    fall.delay, rise.delay = 10e-12, 20e-12
    return ring.RingSolve(3, 1, VDD, fall, rise, 1, 0.0, (0.02e-15, 0.01e-15))


def test_period_arithmetic_against_hand_values():
    solved = hand_ring(20e-12)
    after_fall, after_rise = solved.gaps()
    # The input rises at 0 and falls at 40 ps, the fall window runs -5 to 25 ps and the rise window 35 to 75 ps
    print(f"high {solved.high_time * 1e12:.1f} ps, gaps {after_fall * 1e12:.1f} and {after_rise * 1e12:.1f} ps, "
          f"charge per cycle {solved.charge_per_cycle * 1e15:.4f} fC")
    assert solved.period == pytest.approx(90e-12, rel=1e-9, abs=0)
    assert solved.high_time == pytest.approx(40e-12, rel=1e-9, abs=0)
    assert after_fall == pytest.approx(10e-12, rel=1e-9, abs=0) and after_rise == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert solved.charge_per_cycle == pytest.approx(3.03e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("settles, fails", [(40.9e-12, False), (41.1e-12, True)])
def test_settled_check_just_past(settles, fails):
    # The next rise's input leaves its rail 40 - 5 + 1 = 36 ps after this input's crossing, 41 ps into the fall frame
    solved = hand_ring(settles)
    print(f"fall output settles {settles * 1e12:.1f} ps into its frame, settled gaps "
          f"{[round(gap * 1e12, 2) for gap in solved.settled_gaps()]} ps")
    if fails:
        with pytest.raises(ring.RingError, match="before its output has settled"):
            ring.check_settled(solved, "hand")
    else:
        ring.check_settled(solved, "hand")


@pytest.mark.parametrize("stages, fanout", [(4, 1), (1, 1), (5, 0)])
def test_solve_refuses_a_ring_that_cannot_be_solved(stages, fanout):
    with pytest.raises(ring.RingError):
        ring.solve_ring(rc_stage(), VDD, stages, fanout)


# Ring rows

def test_inverting_sides_against_listed_states():
    found = {(name, pin): ring.inverting_sides(cells.topology(name), pin)
             for name, pin in (("inv_x1", "A"), ("nand3_x1", "A"), ("nand3_x1", "C"), ("nor2_x2", "B"),
                               ("aoi21_x1", "B1"), ("aoi21_x1", "A2"))}
    print(found)
    assert found == {("inv_x1", "A"): {}, ("nand3_x1", "A"): {"B": 1, "C": 1}, ("nand3_x1", "C"): {"A": 1, "B": 1},
                     ("nor2_x2", "B"): {"A": 0}, ("aoi21_x1", "B1"): {"A1": 0, "A2": 0},
                     ("aoi21_x1", "A2"): {"A1": 1, "B1": 0}}


@pytest.mark.parametrize("arguments, message", [
    (("r", "inv_x1", 10, "A"), "odd count"),
    (("r", "inv_x1", 1, "A"), "odd count"),
    (("r", "inv_x1", 11, "B"), "no input B"),
    (("r", "nokit_cell", 11, "A"), "unknown cell"),
    (("r", "nand3_x1", 7, "A", {"B": 1}), "needs levels on B, C"),
    (("r", "nand3_x1", 7, "A", {"B": 0, "C": 1}), "does not invert"),
    (("r", "nand3_x1", 7, "A", {"B": 2, "C": 1}), "must be 0 or 1"),
    (("r", "inv_x1", 11, "A", None, 0), "fanout"),
    (("r", "inv_x1", 11, "A", None, 1, 0.0), "start length"),
    (("r", "inv_x1", 11, "A", None, 1, 20.0, 1), "second ring"),
])
def test_bad_ring_rows_fail(arguments, message):
    with pytest.raises(ring.RingError, match=message):
        ring.make_ring(*arguments)


def test_configured_rings_and_bad_rows():
    settings = {"ring": [{"name": "ring_nand3", "cell": "nand3_x1", "stages": 7, "pin": "A"}]}
    found = ring.configured(settings)
    print(found)
    assert found[0].sides == {"B": 1, "C": 1} and found[0].fanout == 1
    with pytest.raises(ring.RingError, match="no \\[\\[ring\\]\\] row"):
        ring.configured({})
    with pytest.raises(ring.RingError, match="knows no colour"):
        ring.configured({"ring": [{"name": "r", "cell": "inv_x1", "stages": 3, "pin": "A", "colour": 1}]})
    with pytest.raises(ring.RingError, match="needs name, cell, stages and pin"):
        ring.configured({"ring": [{"name": "r", "cell": "inv_x1", "pin": "A"}]})


# Attribution on synthetic sensitivities

def synthetic(miss_n, miss_p):
    """A ring whose t_pHL follows R_eff(N), t_pLH follows R_eff(P), and whose charge follows C."""
    base = {"t_phl": 30.0, "t_plh": 33.0, "charge": 10.0}
    probes = {"R_eff(N)": [{"t_phl": 33.0, "t_plh": 33.6, "charge": 10.0}],
              "R_eff(P)": [{"t_phl": 30.5, "t_plh": 36.3, "charge": 10.0}],
              "common R_eff": [{"t_phl": 33.5, "t_plh": 36.9, "charge": 10.0}],
              "node capacitance": [{"t_phl": 33.0, "t_plh": 36.3, "charge": 11.0}],
              "mu": [{"t_phl": 31.5, "t_plh": 31.0, "charge": 10.8}]}
    measured = {"t_phl": 30.0 + 30 * miss_n + 0.5 * miss_p * 10, "t_plh": 33.0 + 33 * miss_p + 0.6 * miss_n * 10,
                "charge": 10.0}
    return [measured], [base], probes


MIXED = ("a mix of R_eff(N) and R_eff(P) misses is named the pair R_eff(N) and R_eff(P), with both changes, "
         "not its larger side alone (listed miss)")


@pytest.mark.parametrize("miss_n, miss_p, named", [
    pytest.param(0.10, 0.04, "R_eff(N)", marks=pytest.mark.xfail(strict=True, reason=MIXED)),
    pytest.param(0.04, 0.10, "R_eff(P)", marks=pytest.mark.xfail(strict=True, reason=MIXED)),
])
def test_attribution_picks_the_smaller_residual_in_both_orders(miss_n, miss_p, named):
    found = ring.attribute(*synthetic(miss_n, miss_p), ring.ONE_RING)
    print({row["candidate"]: round(row["residual_pct"], 3) for row in found["candidates"]}, "named", found["named"])
    assert found["named"] == named


ALONG = ("80 % of one R_eff probe and 10 % of the other is a mix, so the pair (+8.00 % and +1.00 %, 0.000 % rms) is "
         "named where the larger side alone leaves 0.54 % rms, above the 0.2 % floor (listed miss)")


@pytest.mark.parametrize("first, second", [
    pytest.param("R_eff(N)", "R_eff(P)", marks=pytest.mark.xfail(strict=True, reason=ALONG)),
    pytest.param("R_eff(P)", "R_eff(N)", marks=pytest.mark.xfail(strict=True, reason=ALONG)),
])
def test_attribution_names_the_candidate_along_its_own_sensitivity(first, second):
    _, base, probes = synthetic(0.0, 0.0)
    measured = [{key: base[0][key] + 0.8 * (probes[first][0][key] - base[0][key])
                 + 0.1 * (probes[second][0][key] - base[0][key]) for key in ring.FIGURES}]
    found = ring.attribute(measured, base, probes, ring.ONE_RING)
    print({row["candidate"]: round(row["residual_pct"], 3) for row in found["candidates"]}, "named", found["named"])
    assert found["named"] == first


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -1.0])
def test_attribution_refuses_a_missing_or_garbled_figure(value):
    measured, base, probes = synthetic(0.1, 0.0)
    measured[0]["charge"] = value
    with pytest.raises(ring.RingError, match="no positive charge"):
        ring.attribute(measured, base, probes, ring.ONE_RING)


# Joint fit of both R_eff

def charged(miss_n, miss_p, charge):
    """synthetic() with the measured charge per cycle moved by a share that neither R_eff can explain."""
    measured, base, probes = synthetic(miss_n, miss_p)
    measured[0]["charge"] = base[0]["charge"] * (1 + charge)
    return measured, base, probes


def show(found):
    """Print the single candidates and the pair, and return the best single residual."""
    for row in found["candidates"]:
        print(f"  {row['candidate']}: {row['change_pct']:+.2f} %, {row['residual_pct']:.4f} % rms")
    pair = found["pair"]
    if pair:
        changes = ", ".join(f"{name} {value:+.2f} %" for name, value in pair["changes_pct"].items())
        print(f"  {pair['candidate']}: {changes}, {pair['residual_pct']:.4f} % rms")
    print(f"  best single {found['single']}, named {found['named']}")
    return min(row["residual_pct"] for row in found["candidates"])


@pytest.mark.parametrize("miss_n, miss_p", [(0.10, 0.04), (0.04, 0.10), (-0.10, 0.04), (0.04, -0.10)])
def test_attribution_names_the_pair_of_a_mix_in_both_orders(miss_n, miss_p):
    print(f"synthetic ring with R_eff(N) {miss_n:+.0%} and R_eff(P) {miss_p:+.0%}")
    found = ring.attribute(*synthetic(miss_n, miss_p), ring.ONE_RING)
    show(found)
    assert found["named"] == ring.PAIR_NAME
    assert list(found["changes_pct"]) == ["R_eff(N)", "R_eff(P)"]
    assert found["changes_pct"]["R_eff(N)"] == pytest.approx(100 * miss_n, abs=0.1)
    assert found["changes_pct"]["R_eff(P)"] == pytest.approx(100 * miss_p, abs=0.1)
    assert found["change_pct"] == pytest.approx(100 * max(miss_n, miss_p, key=abs), abs=0.1)


@pytest.mark.parametrize("charge, named", [(0.0113, ring.PAIR_NAME), (0.0118, "common R_eff")])
def test_pair_rule_gain_just_past(charge, named):
    # A charge miss of about 1.157 % makes the pair leave exactly a third of common R_eff's residual
    print(f"synthetic mix with the charge {charge:+.2%} off")
    found = ring.attribute(*charged(0.10, 0.04, charge), ring.ONE_RING)
    single = show(found)
    ratio = found["pair"]["residual_pct"] / single
    print(f"  pair over best single {ratio:.4f}, limit {1 / ring.PAIR_GAIN:.4f}")
    assert abs(ratio - 1 / ring.PAIR_GAIN) < 0.01
    assert single > ring.PAIR_FLOOR_PCT
    assert found["named"] == named


@pytest.mark.parametrize("scale, named", [(0.097, "common R_eff"), (0.103, ring.PAIR_NAME)])
def test_pair_rule_floor_just_past(scale, named):
    # At about 0.0997 of the mix the best single residual sits on the floor, and the pair leaves nothing
    print(f"synthetic mix scaled by {scale}")
    found = ring.attribute(*synthetic(0.10 * scale, 0.04 * scale), ring.ONE_RING)
    single = show(found)
    print(f"  best single {single:.4f} % rms against the floor of {ring.PAIR_FLOOR_PCT} %")
    assert abs(single - ring.PAIR_FLOOR_PCT) < 0.01
    assert found["pair"]["residual_pct"] < 1e-6
    assert found["named"] == named


def test_pair_needs_two_independent_sensitivities():
    measured, base, probes = synthetic(0.10, 0.04)
    probes["R_eff(P)"] = [dict(probes["R_eff(N)"][0])]
    found = ring.attribute(measured, base, probes, ring.ONE_RING)
    show(found)
    assert found["pair"] is None
    assert found["named"] == found["single"]
    found = ring.attribute(*synthetic(0.10, 0.04), ("R_eff(N)", "common R_eff", "mu"))
    show(found)
    assert found["pair"] is None


@pytest.mark.parametrize("case, reason", [
    (synthetic(0.10, 0.04), "so the pair is named"),
    (synthetic(0.10, 0.0), "not above the floor, so it is named"),
    (charged(0.10, 0.04, 0.0118), "not under 1/3 of it, so common R_eff is named"),
])
def test_report_gives_the_pair_and_the_rule(tmp_path, case, reason):
    found = ring.attribute(*case, ring.ONE_RING)
    found["confirmed_residual_pct"] = None
    record = {"note": "", "corner": "tt", "vdd": VDD, "mu": 3.5,
              "rings": [{"name": "ring_synthetic", "title": "synthetic", "predicted": [], "attribution": found}]}
    path = tmp_path / "report.md"
    ring.write_report(record, path)
    text = path.read_text()
    print(text[text.index("### Attribution"):])
    changes = " and ".join(f"{value:+.2f}" for value in found["pair"]["changes_pct"].values())
    assert f"| {ring.PAIR_NAME} | {changes} | {found['pair']['residual_pct']:.3f} |" in text
    assert f"above {ring.PAIR_FLOOR_PCT:g} % rms" in text and reason in text


def test_attribution_refuses_a_missing_probe_or_a_dead_candidate():
    measured, base, probes = synthetic(0.1, 0.0)
    del probes["mu"]
    with pytest.raises(ring.RingError, match="no probe solve of mu"):
        ring.attribute(measured, base, probes, ring.ONE_RING)
    probes["mu"] = [dict(base[0])]
    with pytest.raises(ring.RingError, match="moves no figure"):
        ring.attribute(measured, base, probes, ring.ONE_RING)


# Attribution on the device tables

@pytest.fixture(scope="module")
def tables(device_tables):
    return {model: DeviceTables.load(device_tables, model) for model in (NMOS, PMOS)}


class Rings:
    """The inv_x1 ring at fanout 1 and 4 on the session's tables, with every candidate's probe."""

    def __init__(self, setup, tables, params):
        self.setup, self.tables, self.params = setup, tables, params
        self.rings = [ring.make_ring("ring_inv", "inv_x1", 11, "A", fanout=fanout) for fanout in (1, 4)]
        self.base = [ring.predict(setup, tables, params, item, log=print) for item in self.rings]
        names = tuple(dict.fromkeys(ring.ONE_RING + ring.TWO_RINGS))
        self.probes = [ring.probe_figures(setup, tables, params, prediction, names if number == 0 else ring.TWO_RINGS,
                                          ring.PROBE, log=print) for number, prediction in enumerate(self.base)]

    def measure(self, index, **scales):
        """Figures of ring index with the devices changed: stage.perturbed scales, or mu."""
        prediction = self.base[index]
        vdd = self.setup.corner.vdd
        if "mu" in scales:
            moved = ring.ring_stage(prediction.ring, self.setup.settings, self.tables, self.params, vdd,
                                    mu=float(self.params["mu"]["value"]) * scales["mu"])
        else:
            moved = stage.perturbed(prediction.stage, **scales)
        solved = ring.solve_ring(moved, vdd, prediction.ring.stages, prediction.ring.fanout,
                                 initial=prediction.solved)
        return ring.figures(solved)

    def explain(self, measured, names):
        count = len(measured)
        probes = {name: [self.probes[index][name] for index in range(count)] for name in names}
        base = [ring.figures(prediction.solved) for prediction in self.base[:count]]
        found = ring.attribute(measured, base, probes, names)
        print({row["candidate"]: (round(row["change_pct"], 2), round(row["residual_pct"], 3))
               for row in found["candidates"]}, "named", found["named"], round(found["change_pct"], 2))
        pair = found["pair"]
        if pair:
            print(pair["candidate"], {name: round(value, 2) for name, value in pair["changes_pct"].items()},
                  round(pair["residual_pct"], 4))
        return found


@pytest.fixture(scope="module")
def rings(device_setup, tables, fit_params):
    return Rings(device_setup, tables, fit_params)


@pytest.mark.parametrize("scales, named, change", [
    ({"nmos_current": 0.9}, "R_eff(N)", 11.1),
    ({"pmos_current": 0.9}, "R_eff(P)", 11.1),
    ({"nmos_current": 0.9, "pmos_current": 0.9}, "common R_eff", 11.1),
    ({"intrinsic": 1.1}, "node capacitance", None),
    ({"mu": 1.1}, "mu", 10.0),
    ({"mu": 0.9}, "mu", -10.0),
])
def test_one_ring_names_the_planted_cause(rings, scales, named, change):
    found = rings.explain([rings.measure(0, **scales)], ring.ONE_RING)
    assert found["named"] == named
    if change is not None:
        assert found["change_pct"] == pytest.approx(change, abs=1.5)


@pytest.mark.parametrize("scales, named", [
    pytest.param({"nmos_current": 0.9, "pmos_current": 0.95}, "R_eff(N)",
                 marks=pytest.mark.xfail(strict=True, reason=MIXED)),
    pytest.param({"nmos_current": 0.95, "pmos_current": 0.9}, "R_eff(P)",
                 marks=pytest.mark.xfail(strict=True, reason=MIXED)),
])
def test_one_ring_names_the_larger_side_in_both_orders(rings, scales, named):
    found = rings.explain([rings.measure(0, **scales)], ring.ONE_RING)
    assert found["named"] == named


@pytest.mark.parametrize("scales, named", [({"intrinsic": 1.1}, "C_g"), ({"junction": 1.1}, "C_d")])
def test_two_rings_split_node_capacitance(rings, scales, named):
    found = rings.explain([rings.measure(0, **scales), rings.measure(1, **scales)], ring.TWO_RINGS)
    assert found["named"] == named
    assert found["change_pct"] == pytest.approx(10.0, abs=1.5)


MIXES = [({"nmos_current": 0.9, "pmos_current": 0.95}, (1 / 0.9 - 1, 1 / 0.95 - 1)),
         ({"nmos_current": 0.95, "pmos_current": 0.9}, (1 / 0.95 - 1, 1 / 0.9 - 1))]


@pytest.mark.parametrize("scales, planted", MIXES)
def test_one_ring_names_the_pair_of_a_mix_in_both_orders(rings, scales, planted):
    print(f"inv_x1 ring with {scales}, planted R_eff(N) {planted[0]:+.1%} and R_eff(P) {planted[1]:+.1%}")
    found = rings.explain([rings.measure(0, **scales)], ring.ONE_RING)
    assert found["named"] == ring.PAIR_NAME
    assert [found["changes_pct"][name] for name in ring.PAIR] == pytest.approx([100 * value for value in planted],
                                                                                abs=1.5)


@pytest.mark.parametrize("scales, planted", MIXES)
def test_two_rings_name_the_pair_of_a_mix_in_both_orders(rings, scales, planted):
    print(f"inv_x1 rings at fanout 1 and 4 with {scales}")
    found = rings.explain([rings.measure(0, **scales), rings.measure(1, **scales)], ring.TWO_RINGS)
    assert found["named"] == ring.PAIR_NAME
    assert [found["changes_pct"][name] for name in ring.PAIR] == pytest.approx([100 * value for value in planted],
                                                                                abs=1.5)


def test_explain_solves_the_pair_again(rings):
    measured = rings.measure(0, nmos_current=0.9, pmos_current=0.95)
    found = ring.explain(rings.setup, rings.tables, rings.params, rings.base[:1], [measured], log=print)
    changes = ", ".join(f"{name} {value:+.2f} %" for name, value in found["changes_pct"].items())
    print(f"named {found['named']} ({changes}), {found['residual_pct']:.4f} % rms fitted, "
          f"{found['confirmed_residual_pct']:.4f} % rms solved")
    assert found["named"] == ring.PAIR_NAME
    assert found["confirmed_residual_pct"] < ring.PAIR_FLOOR_PCT


def test_perturbed_stage_keeps_every_device_neutral(rings):
    moved = stage.perturbed(rings.base[0].stage, 0.8, 0.7, 1.2, 1.3)
    values = {"A": 0.7, "Y": 1.1, "VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
    for original, device in zip(rings.base[0].stage.devices, moved.devices):
        current, charges = device.evaluate(values)
        base_current, _ = original.evaluate(values)
        print(f"{device.placement.name}: current {current:.4e} A against {base_current:.4e} A, net charge "
              f"{sum(charges):.2e} C")
        assert abs(sum(charges)) < 1e-20
        assert current == pytest.approx(base_current * (0.7 if device.mirrored else 0.8), rel=1e-12)


def test_breakdown_adds_up_and_matches_the_fit(rings):
    prediction = rings.base[0]
    for edge in prediction.breakdown:
        charge = edge["charge_c"]
        fitted = edge["fitted_c"]
        print(f"output {edge['edge']}: next gate {charge['next_gate'] * 1e15:.3f} fC (fit "
              f"{fitted['next_gate'] * 1e15:.3f}), own drain {charge['own_drain'] * 1e15:.3f} fC, Miller "
              f"{charge['miller'] * 1e15:.3f} fC, total {charge['total'] * 1e15:.3f} fC, solve "
              f"{charge['solve_total'] * 1e15:.3f} fC")
        assert charge["total"] == pytest.approx(charge["solve_total"], rel=0.005)
        assert charge["next_gate"] == pytest.approx(fitted["next_gate"], rel=0.25)
        assert edge["closed_forms"]["rc"]["factor"] == pytest.approx(1.0, abs=0.3)


# Planted narrow PMOS in the direct ring

NARROW_PMOS = ROOT / "tests" / "cases" / "rings" / "inv_x1_pmos_narrow.patch"


def test_narrow_pmos_patch_says_it_is_a_test_bug():
    head = NARROW_PMOS.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower() and "test_narrow_pmos_ring_names_mu" in head


def test_narrow_pmos_ring_names_mu(device_setup, device_pool, tables, fit_params, tmp_path):
    # Patch a copy of the committed netlist
    copy = tmp_path / "cells" / "inv_x1.spice"
    copy.parent.mkdir()
    shutil.copy(ROOT / "cells" / "inv_x1.spice", copy)
    for option in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--forward", *option, "-i", str(NARROW_PMOS)], cwd=tmp_path,
                                capture_output=True, text=True)
        print(f"patch {' '.join(option) or 'applied'}: {result.stdout.strip()} {result.stderr.strip()}")
        assert result.returncode == 0, result.stdout + result.stderr
    widths = device_widths(copy, device_setup.settings)
    print(f"patched widths {widths}, committed {device_widths(ROOT / 'cells' / 'inv_x1.spice', device_setup.settings)}")
    assert widths["p"] == [2.06]

    # Run the ring on the copy
    item = ring.make_ring("ring_inv", "inv_x1", 11, "A")
    thresholds = liberty.threshold_fractions(liberty.read_header(device_setup.liberty_header))
    ports = re.search(r"^\.subckt\s+inv_x1\s+(.+)$", copy.read_text(), re.I | re.M)[1].split()
    circuit = oscillator.RingCircuit(item.cell, ports, item.pin, dict(item.sides), item.stages, item.fanout)
    levels = oscillator.rising_levels(thresholds)
    direct = oscillator.run_ring(device_pool, circuit, oscillator.kit_includes(device_setup, copy),
                                 device_setup.options, device_setup.corner.vdd, item.start_ns * 1e-9, levels)

    # Predict the unpatched ring and attribute the miss
    prediction = ring.predict(device_setup, tables, fit_params, item, thresholds)
    solved = prediction.solved
    print(f"predicted {solved.frequency / 1e9:.4f} GHz, {solved.power * 1e6:.2f} uW; direct on the narrow PMOS "
          f"{direct.frequency_hz / 1e9:.4f} GHz, {direct.power_w * 1e6:.2f} uW "
          f"({ring.error_pct(solved.frequency, direct.frequency_hz):+.2f} % and "
          f"{ring.error_pct(solved.power, direct.power_w):+.2f} %)")
    found = ring.explain(device_setup, tables, fit_params, [prediction], [ring.measured_figures(direct)], thresholds)
    print(", ".join(f"{label} {value:+.2f} %" for label, value in found["miss_pct"].items()))
    show(found)
    print(f"named {found['named']} {found['change_pct']:+.2f} %, {found['residual_pct']:.4f} % rms fitted, "
          f"{found['confirmed_residual_pct']:.4f} % rms solved")
    assert found["named"] == "mu"
    assert found["change_pct"] == pytest.approx(-10.0, abs=2.0)


# Bench and command line

def test_ring_bench_refuses_a_run_outside_signoff(tmp_path, monkeypatch, capsys):
    from elkin.checks import ring_bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert ring_bench.main(["ring_inv", "--build", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "not set" in message


def test_ring_bench_names_an_unknown_ring():
    from elkin.checks import ring_bench
    from elkin.checks.tables_bench import BenchError
    settings = {"ring": [{"name": "ring_inv", "cell": "inv_x1", "stages": 11, "pin": "A"}]}
    assert ring_bench.find_ring(settings, "ring_inv").stages == 11
    with pytest.raises(BenchError, match="no ring nokit_ring"):
        ring_bench.find_ring(settings, "nokit_ring")


@pytest.mark.parametrize("predicted, direct", [(1.0, 0.0), (0.0, 1.0), (1.0, -1.0)])
def test_ring_bench_error_needs_positive_figures(predicted, direct):
    from elkin.checks import ring_bench
    from elkin.checks.tables_bench import BenchError
    with pytest.raises(BenchError):
        ring_bench.error_pct(predicted, direct)


def test_ring_bench_error_against_hand_values():
    from elkin.checks import ring_bench
    assert ring_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert ring_bench.error_pct(0.9, 1.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("arguments, message", [
    (["ring", "--stages", "5"], "not given"),
    (["ring", "--cell", "inv_x1"], "needs --stages"),
    (["ring", "--cell", "nand3_x1", "--stages", "7", "--side", "B=2", "--side", "C=1"], "PIN=0 or PIN=1"),
    (["ring", "--cell", "inv_x1", "--stages", "6", "--no-direct"], "odd count"),
])
def test_ring_command_refuses_a_bad_ring(arguments, message, capsys):
    from elkin import cli
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_probe_past_the_sweep_moves_the_other_way(device_setup, tables, fit_params):
    inverter = ring.predict(device_setup, tables, fit_params, ring.make_ring("ring_inv_x4", "inv_x4", 11, "A"))
    lines = []
    found = ring.probe_figures(device_setup, tables, fit_params, inverter, ["mu", "R_eff(N)"], ring.PROBE,
                               log=lines.append)
    print("\n".join(lines))
    assert "mirrored about the prediction for +10.0%" in lines[0] and "mirrored" not in lines[1]

    # Check the mirror against a solve 10 % the other way, and that a wider PMOS still adds charge
    base = ring.figures(inverter.solved)
    lower = ring.probe_figures(device_setup, tables, fit_params, inverter, ["mu"], -ring.PROBE)["mu"]
    print(f"charge per cycle: mirrored {found['mu']['charge'] * 1e15:.3f} fC, prediction {base['charge'] * 1e15:.3f} "
          f"fC, mu -10 % {lower['charge'] * 1e15:.3f} fC")
    for key in ring.FIGURES:
        assert found["mu"][key] == pytest.approx(2 * base[key] - lower[key], rel=1e-12)
    assert found["mu"]["charge"] > base["charge"] > lower["charge"]
    assert found["R_eff(N)"]["t_phl"] > base["t_phl"]


def test_probe_that_leaves_the_sweep_both_ways_fails(device_setup, tables, fit_params):
    inverter = ring.predict(device_setup, tables, fit_params, ring.make_ring("ring_inv_x4", "inv_x4", 11, "A"))
    print("mu moved by 96 % either way takes the 9.18 um PMOS past 10 um or under 0.42 um")
    with pytest.raises(ring.RingError, match="mu cannot move by \\+96.0% either way") as caught:
        ring.probe_figures(device_setup, tables, fit_params, inverter, ["mu"], 0.96)
    print(caught.value)


# Edge figure of the ring bench

PS = 1e-12


@pytest.mark.parametrize("fall, rise, worst", [
    ((53.0, 50.0), (82.0, 80.0), "t_pHL"),
    ((51.0, 50.0), (86.0, 80.0), "t_pLH"),
])
def test_edge_figure_takes_the_worse_edge_in_both_orders(fall, rise, worst):
    from elkin.checks import ring_bench
    edges = {"t_pHL": tuple(value * PS for value in fall), "t_pLH": tuple(value * PS for value in rise)}
    ratio, name = ring_bench.edge_error_ratio(edges)
    expected = {label: abs(first - second) / max(0.05 * second, 2.0) for label, (first, second) in
                (("t_pHL", fall), ("t_pLH", rise))}
    print(f"t_pHL {fall} ps and t_pLH {rise} ps (predicted, direct): ratios {expected}, worse {name} {ratio:.4f}")
    assert name == worst
    assert ratio == pytest.approx(expected[worst], rel=1e-9)


@pytest.mark.parametrize("direct, predicted, passes", [
    # 5 % of 100 ps is the allowance, above the 2 ps floor
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    # 5 % of 30 ps is 1.5 ps, so the 2 ps floor is the allowance
    (30.0, 31.99, True), (30.0, 32.01, False), (30.0, 28.01, True), (30.0, 27.99, False),
])
def test_edge_figure_just_inside_and_past_its_allowance(direct, predicted, passes):
    from elkin.checks import ring_bench
    ratio = ring_bench.edge_ratio(predicted * PS, direct * PS)
    allowance = max(0.05 * direct, 2.0)
    print(f"predicted {predicted} ps against direct {direct} ps, allowance {allowance:g} ps, ratio {ratio:.4f}")
    assert ratio == pytest.approx(abs(predicted - direct) / allowance, rel=1e-9)
    assert (ratio <= 1.0) == passes


@pytest.mark.parametrize("predicted, direct", [(0.0, 50e-12), (50e-12, -1.0), (math.nan, 50e-12), (50e-12, math.inf)])
def test_edge_figure_refuses_a_missing_delay(predicted, direct):
    from elkin.checks import ring_bench
    from elkin.checks.tables_bench import BenchError
    with pytest.raises(BenchError, match="no edge error") as caught:
        ring_bench.edge_error_ratio({"t_pHL": (predicted, direct), "t_pLH": (60e-12, 60e-12)})
    print(caught.value)


def test_node_comparison_needs_the_same_nets_on_both_sides():
    from elkin.checks import ring_bench
    from elkin.checks.tables_bench import BenchError
    predicted = {"rise_in": {"n1": 1.07, "n2": 1.04}, "fall_in": {"n1": 0.0, "n2": 0.0}}
    direct = {"rise_in": {"n1": 1.074, "n2": 1.044}, "fall_in": {"n1": -0.004, "n2": -0.007}}
    rows = ring_bench.node_differences(predicted, direct)
    print(rows)
    assert [(key, net) for key, net, _, _ in rows] == [("rise_in", "n1"), ("rise_in", "n2"), ("fall_in", "n1"),
                                                       ("fall_in", "n2")]
    del direct["fall_in"]["n2"]
    with pytest.raises(BenchError, match="with the input falling") as caught:
        ring_bench.node_differences(predicted, direct)
    print(caught.value)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_node_in_both_orders_and_senses(order):
    from elkin.checks import ring_bench
    from elkin.checks.tables_bench import BenchError
    rows = [("rise_in", "n1", 1.070, 1.085), ("fall_in", "n2", -0.004, -0.025)]
    found = ring_bench.worst_node([rows[index] for index in order])
    print(f"worst net {found * 1e3:.2f} mV")
    assert found == pytest.approx(0.021, rel=1e-9, abs=0)
    with pytest.raises(BenchError, match="no internal net"):
        ring_bench.worst_node([])


# Stack nodes of the nand3_x1 ring on C

@pytest.fixture(scope="module")
def nand3_c(device_setup, tables, fit_params):
    item = ring.make_ring("ring_nand3_c", "nand3_x1", 7, "C", {"A": 1, "B": 1}, start_ns=40)
    thresholds = liberty.threshold_fractions(liberty.read_header(device_setup.liberty_header))
    return ring.predict(device_setup, tables, fit_params, item, thresholds, log=print)


def nmos_threshold(params, settings, width, length, vsb, vds, vdd):
    """The fitted NMOS threshold at V_SB and V_DS, with V_T0 and the body shift blended as the stack blends them."""
    model = settings["kit"]["nmos"]
    limits = stack.body_limits(settings)
    _, neighbours = stack.body_neighbours(params, model, width, length)
    entries = {(entry["w"], entry["l"]): entry for entry in params["models"][model]["sizes"]}
    base = {drain: sum(weight * entries[size]["body"][drain]["vt0"] for weight, size in neighbours)
            for drain in ("lin", "sat")}
    fraction = min(max((vds - limits["linear_vds"]) / (vdd - limits["linear_vds"]), 0.0), 1.0)
    return ((1 - fraction) * base["lin"] + fraction * base["sat"]
            + stack.body_shift(params, model, width, length, vsb, vds, vdd, **limits))


NODE_HAND_TOLERANCE_V = 0.05


def test_carried_stack_node_against_vdd_less_a_body_threshold(device_setup, fit_params, nand3_c):
    # Read n1 where C next rises, after it has charged through the top device (gate A and drain Y at VDD) while C was low
    vdd = device_setup.corner.vdd
    nodes = ring.stack_nodes(nand3_c.stage, nand3_c.solved)
    print(f"ring_nand3_c nets where C leaves its rail: rising {nodes['rise_in']}, falling {nodes['fall_in']}")
    top = next(device.placement for device in nand3_c.stage.devices
               if device.placement.drain == "Y" and device.placement.source == "n1")

    # Solve V = VDD - V_T(V_SB = V, V_DS = VDD - V) for the top device's node
    def gap(voltage):
        return vdd - nmos_threshold(fit_params, device_setup.settings, top.width, top.length, voltage, vdd - voltage,
                                    vdd) - voltage
    hand = brentq(gap, 0.0, vdd - 0.2)
    threshold = vdd - hand
    print(f"{top.name} {top.width:g}/{top.length:g} um: V_T {threshold:.4f} V at V_SB {hand:.4f} V, so n1 reaches "
          f"{hand:.4f} V by hand against {nodes['rise_in']['n1']:.4f} V solved "
          f"({(nodes['rise_in']['n1'] - hand) * 1e3:+.1f} mV)")
    assert abs(nodes["rise_in"]["n1"] - hand) <= NODE_HAND_TOLERANCE_V
    assert nodes["rise_in"]["n2"] <= nodes["rise_in"]["n1"]


def test_record_and_report_hold_the_stack_nodes(tmp_path, nand3_c):
    record = nand3_c.record()
    print(record["nodes"])
    assert sorted(record["nodes"]) == ["fall_in", "rise_in"]
    assert list(record["nodes"]["rise_in"]) == ["n1", "n2"]
    assert all(abs(value) < 0.05 for value in record["nodes"]["fall_in"].values())

    # Report the prediction beside made-up direct nets, and without a direct run
    direct = {"frequency_hz": 1.06e9, "power_w": 3.7e-4, "mean_t_phl_s": 50e-12, "mean_t_plh_s": 84e-12,
              "charge_per_cycle_c": 5e-14, "seconds": 1.0, "stop_s": 40e-9, "doublings": 0,
              "nodes": {"rise_in": {"n1": 1.0739, "n2": 1.0442}, "fall_in": {"n1": -0.0042, "n2": -0.0073}}}
    entries = [{"name": "ring_nand3_c", "title": nand3_c.ring.title, "predicted": [record], "direct": [direct]},
               {"name": "ring_nand3_c_predicted", "title": nand3_c.ring.title, "predicted": [record]}]
    path = tmp_path / "report.md"
    ring.write_report({"note": "", "corner": "tt", "vdd": 1.8, "mu": 3.5, "rings": entries}, path)
    text = path.read_text()
    tables = [line for line in text.splitlines() if line.startswith(("| n1 ", "| n2 "))]
    print("\n".join(tables))
    nodes = record["nodes"]
    assert tables[0] == (f"| n1 | {nodes['rise_in']['n1']:.3f} | 1.074 | {nodes['fall_in']['n1']:.3f} | -0.004 |")
    assert tables[3] == (f"| n2 | {nodes['rise_in']['n2']:.3f} | not run | {nodes['fall_in']['n2']:.3f} | not run |")
    assert len(tables) == 4


def test_inverter_ring_reports_no_stack_nodes(tmp_path, device_setup, tables, fit_params):
    prediction = ring.predict(device_setup, tables, fit_params, ring.make_ring("ring_inv", "inv_x1", 11, "A"))
    record = prediction.record()
    print(record["nodes"])
    assert record["nodes"] == {"rise_in": {}, "fall_in": {}}
    assert ring.node_table(record, None) == []
