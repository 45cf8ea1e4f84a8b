# Delay and slew of a measured point

import pytest

from elkin.arcs import Arc, Bench, timing_figures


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
