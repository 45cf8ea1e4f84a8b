# Pilot-arc grid refinement

import math

import pytest

from elkin import arcs
from elkin.engine import SimulationError


class Cell:
    name = "synthetic"


class Setup:
    def __init__(self, runs=1500, axis=16):
        self.settings = {"refine": {"fraction_of_bound": 0.5, "bound_pct": 5.0, "bound_ps": 2.0,
                                    "max_points_per_axis": axis, "max_pilot_runs_per_cell": runs}}


class Bench:
    """Figures from closed forms in place of ngspice, counting every point asked for."""

    def __init__(self, setup, delay):
        self.setup = setup
        self.cell = Cell()
        self.delay = delay
        self.asked = set()
        self.full = set()
        self.brief = set()

    def ensure(self, wanted=(), label="grid", timing=()):
        self.asked.update(wanted)
        self.asked.update(timing)
        self.full.update(wanted)
        self.brief.update(timing)

    def figures(self, arc, slew, load):
        assert (arc, slew, load) in self.asked, "figure read before it was simulated"
        value = self.delay(slew, load) * arc[1]
        return {"delay": value, "slew": value}


RISE = ("rise", 1.0)
FALL = ("fall", 0.8)


class Pilot(tuple):
    @property
    def out_edge(self):
        return self[0]


ARCS = [Pilot(RISE), Pilot(FALL)]
SLEWS = [0.01, 0.2, 0.6, 1.5]
LOADS = [0.001, 0.01, 0.05, 0.1]


def bent_in_slew(slew, load):
    """Delay in seconds, linear in load and curved in slew."""
    return (100 + 400 * math.sqrt(slew) + 2000 * load) * 1e-12


def straight(slew, load):
    return (20 + 50 * slew + 3000 * load + 100 * slew * load) * 1e-12


def quiet(message):
    print(message)


def test_bilinear_table_needs_no_point():
    print("a bilinear delay needs no refinement")
    bench = Bench(Setup(), straight)
    slews, loads, used = arcs.refine(bench, ARCS, SLEWS, LOADS, quiet)
    assert (slews, loads) == (SLEWS, LOADS)
    assert used == 2 * len(arcs.tables.midpoints(SLEWS, LOADS))


def test_curved_slew_axis_gains_slews_only():
    print("a delay curved in slew gains slews, and centres pick the slew axis")
    bench = Bench(Setup(), bent_in_slew)
    slews, loads, used = arcs.refine(bench, ARCS, SLEWS, LOADS, quiet)
    assert loads == LOADS
    assert len(slews) > len(SLEWS)
    assert 0.105 in slews


def test_pilot_cap_just_past():
    print("the pilot-run cap: exactly enough passes, one fewer fails")
    needed = arcs.refine(Bench(Setup(), bent_in_slew), ARCS, SLEWS, LOADS, quiet)[2]
    arcs.refine(Bench(Setup(runs=needed), bent_in_slew), ARCS, SLEWS, LOADS, quiet)
    with pytest.raises(SimulationError, match="cap of .* pilot transients"):
        arcs.refine(Bench(Setup(runs=needed - 1), bent_in_slew), ARCS, SLEWS, LOADS, quiet)


def test_axis_cap_just_past():
    print("the axis cap: the grown slew axis fits exactly, one point less fails")
    slews = arcs.refine(Bench(Setup(), bent_in_slew), ARCS, SLEWS, LOADS, quiet)[0]
    arcs.refine(Bench(Setup(axis=len(slews)), bent_in_slew), ARCS, SLEWS, LOADS, quiet)
    with pytest.raises(SimulationError, match="slew axis would need"):
        arcs.refine(Bench(Setup(axis=len(slews) - 1), bent_in_slew), ARCS, SLEWS, LOADS, quiet)


def test_refined_table_meets_half_bound_at_new_midpoints():
    print("after refinement every midpoint of the pilot meets half the bound")
    bench = Bench(Setup(), bent_in_slew)
    slews, loads, _ = arcs.refine(bench, ARCS, SLEWS, LOADS, quiet)
    grid = [[bent_in_slew(slew, load) for load in loads] for slew in slews]
    for _, slew, load in arcs.tables.midpoints(slews, loads):
        value = bent_in_slew(slew, load)
        reference = arcs.tables.interpolate(slews, loads, grid, slew, load)
        assert not arcs.misses(value, reference, bench.setup.settings["refine"])


@pytest.mark.parametrize("order", [ARCS, ARCS[::-1]])
def test_pilot_is_the_slowest_arc_in_either_order(order):
    print("the pilot of each output edge is its slowest arc, in either order")
    slow, fast = Pilot(("rise", 1.5)), Pilot(("rise", 1.0))
    bench = Bench(Setup(), straight)
    candidates = [slow, fast] if order is ARCS else [fast, slow]
    bench.ensure([(arc, SLEWS[2], LOADS[2]) for arc in candidates])
    assert arcs.pilots(bench, candidates, SLEWS, LOADS) == [slow]


def test_miss_threshold_just_past_half_bound():
    print("a midpoint just past half of max(5 %, 2 ps) counts as a miss")
    settings = Setup().settings["refine"]
    assert not arcs.misses(100e-12, 100e-12 + 2.5e-12 * 0.999, settings)
    assert arcs.misses(100e-12, 100e-12 + 2.5e-12 * 1.001, settings)
    assert not arcs.misses(10e-12, 10e-12 + 1e-12 * 0.999, settings)
    assert arcs.misses(10e-12, 10e-12 + 1e-12 * 1.001, settings)


def test_midpoints_are_timing_only_and_new_grid_lines_full():
    print("pilot midpoints take the timing-only window, and every point of the final grid the full one")
    bench = Bench(Setup(), bent_in_slew)
    slews, loads, _ = arcs.refine(bench, ARCS, SLEWS, LOADS, quiet)
    grid = {(arc, slew, load) for arc in ARCS for slew in slews for load in loads}
    inserted = [slew for slew in slews if slew not in SLEWS]
    assert inserted
    assert grid <= bench.full
    assert all(any(math.isclose(slew, point[1], rel_tol=1e-9) for point in bench.brief) for slew in inserted)
    assert bench.brief - grid
    assert not (bench.full - grid)
