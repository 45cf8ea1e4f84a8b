# Delay and slew of a measured point

import pytest

from elkin.arcs import timing_figures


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
