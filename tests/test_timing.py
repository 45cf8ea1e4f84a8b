# Delay and slew of a measured point

import pytest

from elkin.arcs import Arc, Bench, step_of, timing_figures
from elkin.config import load


def record(first, last):
    """Times in ps of the edge from the operating point (first) and of the edge after the toggle (last)."""
    names = ("tin", "tout", "tlow", "thigh")
    values = {f"{name}first": value * 1e-12 for name, value in zip(names, first)}
    values.update({name: value * 1e-12 for name, value in zip(names, last)})
    return values


@pytest.mark.parametrize("first, last, delay, slew", [
    ((100, 180, 150, 210), (1100, 1170, 1140, 1190), 80, 60),
    ((100, 170, 140, 190), (1100, 1180, 1150, 1210), 80, 60),
])
def test_slower_edge_in_either_order(first, last, delay, slew):
    print(f"first edge {first}, last edge {last}: expect delay {delay} ps with its own slew {slew} ps")
    figures = timing_figures(record(first, last), 1.0)
    assert figures["delay"] == pytest.approx(delay * 1e-12)
    assert figures["slew"] == pytest.approx(slew * 1e-12)


def test_falling_output_slew_is_positive_and_derated():
    print("a falling output crosses its upper threshold first; derate 0.5 doubles the table slew")
    figures = timing_figures(record((100, 150, 170, 130), (1100, 1150, 1170, 1130)), 0.5)
    assert figures["slew"] == pytest.approx(80e-12)


def test_missing_time_fails():
    values = record((100, 150, 170, 130), (1100, 1150, 1170, 1130))
    del values["toutfirst"]
    with pytest.raises(KeyError):
        timing_figures(values, 1.0)


def settled_bench():
    bench = Bench.__new__(Bench)
    bench.vdd = 1.8
    bench.window = {"rail_fraction": 0.01, "current_fraction": 0.01, "min_ramps": 5, "max_doublings": 4}
    return bench


def settled_record(**changes):
    """A rising-output point that meets every settling condition by a margin."""
    record = {"toutfirst": 1.0e-9, "tlowfirst": 0.9e-9, "thighfirst": 1.1e-9, "tback": 2.0e-9,
              "vstart": 0.0, "vend": 1.8, "iend": 1e-9, "ipeak": 1e-4}
    record.update(changes)
    return record


@pytest.mark.parametrize("changes, expected", [
    ({}, True),
    ({"thighfirst": 2.0e-9 * 1.001}, False),
    ({"vend": 1.8 - 0.018 * 0.999}, True),
    ({"vend": 1.8 - 0.018 * 1.001}, False),
    ({"vstart": 0.018 * 1.001}, False),
    ({"iend": 1e-6 * 0.999}, True),
    ({"iend": 1e-6 * 1.001}, False),
])
def test_settling_limits(changes, expected):
    print(f"settling with {changes or 'every margin met'}: expect {expected}")
    rising = Arc("synthetic", "A", "fall", (), "rise")
    assert settled_bench().settled(rising, settled_record(**changes)) is expected


def test_settling_missing_figure_fails():
    record = settled_record()
    del record["tback"]
    with pytest.raises(KeyError):
        settled_bench().settled(Arc("synthetic", "A", "fall", (), "rise"), record)


@pytest.mark.parametrize("changes, expected", [
    ({}, True),
    ({"iend": 1e-6 * 1.001}, True),
    ({"thighfirst": 2.0e-9 * 1.001}, False),
    ({"vend": 1.8 - 0.018 * 0.999}, True),
    ({"vend": 1.8 - 0.018 * 1.001}, False),
    ({"vstart": 0.018 * 1.001}, False),
])
def test_timing_only_settling_limits(changes, expected):
    print(f"a point read for delay and slew only, with {changes or 'every margin met'}: expect {expected}")
    rising = Arc("synthetic", "A", "fall", (), "rise")
    assert settled_bench().settled(rising, settled_record(**changes), timing_only=True) is expected


def window_bench():
    bench = settled_bench()
    bench.drive_ohm = 5000.0
    bench.own_farad = 10e-15
    bench.thresholds = {edge: {"slew_lower": 0.2, "slew_upper": 0.8} for edge in ("rise", "fall")}
    bench.derate = 1.0
    settings = load().settings
    bench.steps = {kind: step_of(settings, kind) for kind in ("full", "timing")}
    return bench


@pytest.mark.parametrize("slew, load, stretch", [(1.5, 0.0005, 1), (1.5, 0.0005, 2), (0.01, 0.2, 1), (0.35, 0.05, 1),
                                                 (1.5, 0.2, 1)])
def test_timing_only_window_is_one_phase(slew, load, stretch):
    print(f"slew {slew} ns, load {load} pF, x{stretch}: the timing-only point ends one phase after its edge")
    bench = window_bench()
    full = {key: float(value) for key, value in bench.timing(slew, load, stretch, "rise").items() if key != "reads"}
    brief = {key: float(value) for key, value in bench.timing(slew, load, stretch, "rise", timing_only=True).items()
             if key != "reads"}
    ramp = slew * 1e-9 / 0.6
    tau = 5000.0 * (load * 1e-12 + 10e-15)
    first = 0.05e-9
    assert brief["tr"] == full["tr"] == pytest.approx(ramp)

    # The configured rows leave the step to trtol: a first step of a tenth of the ramp and no cap short of the run
    for found in (full, brief):
        assert found["step"] == pytest.approx(ramp / 10, rel=1e-3)
        assert found["max_step"] == pytest.approx(found["stop"], rel=1e-3)
        assert found["trtol"] == 0.03

    # Phases of one ramp, 8 or 4 tau and 0.2 ns, the second toggle after two of them
    for found, taus in ((full, 8), (brief, 4)):
        phase = (ramp + taus * tau + 0.2e-9) * stretch
        assert found["phase"] == pytest.approx(phase)
        assert found["back"] == pytest.approx(first + phase)
        assert found["edge"] == pytest.approx(first + 2 * phase)

    # The full window holds five ramps or 8 tau, the timing-only one a phase
    window = (max(5 * ramp, ramp + 8 * tau) + 0.2e-9) * stretch
    assert full["stop"] == pytest.approx(full["edge"] + window)
    assert brief["stop"] == pytest.approx(brief["edge"] + brief["phase"])
    assert brief["stop"] < full["stop"]
