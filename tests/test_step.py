# Time-step control of the arc transients

import dataclasses

import pytest

from elkin import arcs, cells, stepstudy
from elkin.config import ConfigError, load
from elkin.engine import Engine

SLOWEST = 1.5
FASTEST = 0.01
LEAST = 0.0005


def point(cell, pin, edge, side, slew, load, timing_only=False, hidden=False):
    topology = cells.topology(cell)
    make = arcs.hidden_at if hidden else arcs.arc_at
    return stepstudy.Sample(cell, make(topology, pin, edge, side.items()), slew, load, timing_only)


def five(setup):
    """One point of each kind, each the study's worst of its figure under the configured rows: a full point at
    the fastest slew, inv_x1 behind the slowest ramp (slew), inv_x4 behind it (energy), a hidden vector of
    mux2_x1 and a pilot."""
    return [point("nor2_x2", "A", "fall", {"B": 0}, FASTEST, LEAST),
            point("inv_x1", "A", "fall", {}, SLOWEST, LEAST),
            point("inv_x4", "A", "rise", {}, SLOWEST, LEAST),
            point("mux2_x1", "A0", "rise", {"A1": 0, "S": 1}, SLOWEST, LEAST, hidden=True),
            point("inv_x1", "A", "fall", {}, SLOWEST, LEAST, timing_only=True)]


@pytest.fixture(scope="module")
def setup():
    return load()


@pytest.fixture(scope="module")
def pool():
    return Engine(jobs=2, progress=False)


@pytest.fixture(scope="module")
def reference(setup, pool):
    """Figures of the five points at the 0.25 ps reference; the pilot is judged by its full point's delay and slew."""
    points = five(setup)
    full = [sample for sample in points if not sample.timing_only]
    found, _ = stepstudy.measure(setup, pool, full, stepstudy.REFERENCE, stepstudy.REFERENCE)
    for sample in points:
        if sample.timing_only:
            twin = dataclasses.replace(sample, timing_only=False)
            found[sample] = {name: found[twin][name] for name in ("delay", "slew")}
    return found


def worst_under(setup, pool, reference, full, timing):
    found = stepstudy.measure_apart(setup, pool, list(reference), full, timing)
    worst = stepstudy.worst(found, reference)
    for figure, (ratio, where) in sorted(worst.items()):
        print(f"  {figure}: {ratio:.3f} of the bound at {where.label}")
    return worst


def test_configured_step_stays_within_a_tenth_of_the_bound(setup, pool, reference):
    full, timing = arcs.step_of(setup.settings, "full"), arcs.step_of(setup.settings, "timing")
    print(f"configured full {full.label}, timing {timing.label}")
    worst = worst_under(setup, pool, reference, full, timing)
    assert set(worst) == set(stepstudy.FIGURES)
    assert stepstudy.passes(worst)


def test_looser_truncation_control_misses_on_the_same_points(setup, pool, reference):
    # trtol 0.04 with no cap, the next looser row of the study, is past its tenth of the bound
    loose = arcs.Step(trtol=0.04)
    print(f"planted full {loose.label}")
    worst = worst_under(setup, pool, reference, loose, arcs.step_of(setup.settings, "timing"))
    assert not stepstudy.passes(worst)


# Budget in Newton iterations

def test_budget_sample_stays_within_its_iterations(setup, pool):
    budget = setup.settings["step"]["budget_iterations"]
    found = stepstudy.budget_counts(setup, pool, arcs.step_of(setup.settings, "full"),
                                    arcs.step_of(setup.settings, "timing"))
    print(f"budget sample: {found['total']['iterations']} Newton iterations against {budget} "
          f"(full {found['grid']['iterations']}, hidden {found['hidden']['iterations']}, "
          f"pilot {found['pilot']['iterations']})")
    assert found["pilot"]["points"] == len(stepstudy.budget_sample(setup)) - 9
    assert found["total"]["iterations"] <= budget


def test_three_picosecond_cap_on_full_points_breaks_the_budget(setup, pool):
    budget = setup.settings["step"]["budget_iterations"]
    capped = dataclasses.replace(arcs.step_of(setup.settings, "full"), max_step_s=3e-12)
    found = stepstudy.budget_counts(setup, pool, capped, arcs.step_of(setup.settings, "timing"))
    print(f"budget sample with a 3 ps cap on full points: {found['total']['iterations']} Newton iterations "
          f"against {budget}")
    assert found["total"]["iterations"] > budget


# Settings

@pytest.mark.parametrize("row, cause", [
    (None, "[step] has no full row"),
    ({"max_step_ps": 3}, "trtol is missing"),
    ({"trtol": 0}, "trtol must be a positive number"),
    ({"trtol": -1}, "trtol must be a positive number"),
    ({"trtol": "1"}, "trtol must be a positive number"),
    ({"trtol": True}, "trtol must be a positive number"),
    ({"trtol": 1, "cap_ps": 3}, "unknown key cap_ps"),
])
def test_garbled_step_row_is_refused(row, cause):
    settings = {"step": {} if row is None else {"full": row}}
    with pytest.raises(ConfigError) as caught:
        arcs.step_of(settings, "full")
    print(f"{row}: {caught.value}")
    assert cause in str(caught.value)


@pytest.mark.parametrize("step, ramp, rc, cap", [
    (arcs.Step(1.0), 100e-12, 1e-12, None),
    (arcs.Step(1.0, 3e-12), 100e-12, 1e-12, 3e-12),
    (arcs.Step(1.0, 3e-12, 0.05), 100e-12, 200e-12, 10e-12),
    (arcs.Step(1.0, 3e-12, 0.05), 100e-12, 20e-12, 3e-12),
    (arcs.Step(1.0, 3e-12, None, 0.1), 16.7e-12, 1e-12, 1.67e-12),
    (arcs.Step(1.0, None, None, 0.1), 2.5e-9, 1e-12, 250e-12),
])
def test_cap_takes_the_larger_of_floor_and_rc_below_the_ramp_share(step, ramp, rc, cap):
    found = step.cap(ramp, rc)
    print(f"{step.label}: ramp {ramp * 1e12:g} ps, R C {rc * 1e12:g} ps, cap {found}")
    assert found == (None if cap is None else pytest.approx(cap))


def test_no_cap_runs_the_whole_window_as_one_step(setup):
    stepped = stepstudy.with_step(setup, arcs.Step(0.01), arcs.Step(0.01))
    bench = arcs.Bench(stepped, None, cells.topology("inv_x1"))
    times = bench.timing(1.5, 0.0005, 1, "rise")
    print(f"no cap: step {times['step']}, largest step {times['max_step']}, stop {times['stop']}")
    assert float(times["max_step"]) == pytest.approx(float(times["stop"]), rel=1e-3)
    assert times["trtol"] == "0.01"


# Study arithmetic

def synthetic(name):
    return stepstudy.Sample("inv_x1", arcs.Arc("inv_x1", "A", "rise", (), "fall"), 0.01, float(name))


@pytest.mark.parametrize("figure, reference, moved, share", [
    ("delay", 100e-12, 100e-12 + 0.1 * 5e-12 * 0.999, True),
    ("delay", 100e-12, 100e-12 + 0.1 * 5e-12 * 1.001, False),
    ("delay", 10e-12, 10e-12 - 0.1 * 2e-12 * 1.001, False),
    ("slew", 10e-12, 10e-12 + 0.1 * 2e-12 * 0.999, True),
    ("energy", 100e-15, 100e-15 + 0.1 * 5e-15 * 1.001, False),
    ("energy", 2e-15, 2e-15 + 0.1 * 0.5e-15 * 0.999, True),
    ("hidden", 2e-15, 2e-15 - 0.1 * 0.5e-15 * 1.001, False),
    ("capacitance", 3e-15, 3e-15 * (1 + 0.001 * 0.999), True),
    ("static", 1e-12, 1e-12 * (1 - 0.001 * 1.001), False),
])
def test_tenth_of_the_bound_just_inside_and_just_past(figure, reference, moved, share):
    point = synthetic(1)
    worst = stepstudy.worst({point: {figure: moved}}, {point: {figure: reference}})
    print(f"{figure} {reference:.4g} moved to {moved:.6g}: {worst[figure][0]:.4f} of the bound")
    assert stepstudy.passes(worst) is share


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_point_is_the_larger_in_either_order(first, second):
    points = [synthetic(1), synthetic(2)]
    reference = {point: {"delay": 100e-12} for point in points}
    found = {points[0]: {"delay": 100e-12 + first * 5e-12}, points[1]: {"delay": 100e-12 + second * 5e-12}}
    ratio, where = stepstudy.worst(found, reference)["delay"]
    print(f"{first} then {second}: worst {ratio:.3f} at load {where.load:g}")
    assert ratio == pytest.approx(max(first, second))
    assert where == points[0 if first > second else 1]


@pytest.mark.parametrize("found, cause", [
    ({}, "no figures under this setting"),
    ({"delay": 1e-10}, "figure energy is missing"),
])
def test_missing_figures_under_a_setting_fail(found, cause):
    point = synthetic(1)
    with pytest.raises(stepstudy.SimulationError) as caught:
        stepstudy.worst({point: found} if found else {}, {point: {"delay": 1e-10, "energy": 1e-14}})
    print(f"{found}: {caught.value}")
    assert cause in str(caught.value)


def test_zero_reference_gives_no_bound():
    point = synthetic(1)
    with pytest.raises(stepstudy.SimulationError, match="gives no bound"):
        stepstudy.worst({point: {"capacitance": 1e-15}}, {point: {"capacitance": 0.0}})
    with pytest.raises(ValueError, match="no bound for figure"):
        stepstudy.bound("power", 1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_chosen_setting_has_the_fewest_accepted_points_in_either_order(order):
    rows = [{"kind": "full", "setting": "cheap", "passes": True, "accepted": 100, "iterations": 900},
            {"kind": "full", "setting": "dear", "passes": True, "accepted": 200, "iterations": 300},
            {"kind": "full", "setting": "cheapest but misses", "passes": False, "accepted": 50, "iterations": 100},
            {"kind": "timing", "setting": "other kind", "passes": True, "accepted": 10, "iterations": 10}]
    picked = stepstudy.choose([rows[index] for index in order] + rows[2:], "full")
    print(f"order {order}: {picked['setting']}")
    assert picked["setting"] == "cheap"


def test_equal_accepted_points_go_to_fewer_iterations():
    rows = [{"kind": "full", "setting": name, "passes": True, "accepted": 100, "iterations": iterations}
            for name, iterations in (("more", 500), ("fewer", 400))]
    assert stepstudy.choose(rows, "full")["setting"] == "fewer"
    assert stepstudy.choose(rows[::-1], "full")["setting"] == "fewer"


def test_no_passing_setting_fails():
    rows = [{"kind": "full", "setting": "misses", "passes": False, "accepted": 1, "iterations": 1}]
    with pytest.raises(stepstudy.SimulationError, match="no full setting stays within 0.1"):
        stepstudy.choose(rows, "full")
