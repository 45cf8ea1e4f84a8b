# Table interpolation and midpoints

import math

import pytest

from elkin.tables import TableError, interpolate, midpoints

SLEWS = [0.0, 1.0, 3.0, 7.0]
LOADS = [0.0, 2.0, 5.0]


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x + y * y


def chord(low, high, point):
    """Straight line through a square at the two ends of an interval."""
    return (low + high) * point - low * high


def bilinear(x, y, slews, loads):
    """The bilinear part is exact, and each square term becomes its chord across the interval."""
    return 1 + 2 * x + 3 * y + 5 * x * y + chord(*slews, x) + chord(*loads, y)


TABLE = [[surface(x, y) for y in LOADS] for x in SLEWS]


def test_corners_all_differ():
    corners = [value for row in TABLE for value in row]
    assert len(set(corners)) == len(corners) == 12


@pytest.mark.parametrize("x, y, slews, loads", [
    # inner intervals
    (2.0, 1.0, (1.0, 3.0), (0.0, 2.0)),
    (0.25, 3.5, (0.0, 1.0), (2.0, 5.0)),

    # last interval of both axes
    (5.5, 4.0, (3.0, 7.0), (2.0, 5.0)),
    (6.9, 4.9, (3.0, 7.0), (2.0, 5.0)),

    # top and bottom edges
    (7.0, 3.5, (3.0, 7.0), (2.0, 5.0)),
    (2.5, 5.0, (1.0, 3.0), (2.0, 5.0)),
    (0.0, 0.5, (0.0, 1.0), (0.0, 2.0)),
])
def test_between_grid_lines(x, y, slews, loads):
    value = interpolate(SLEWS, LOADS, TABLE, x, y)
    expected = bilinear(x, y, slews, loads)
    print(f"({x}, {y}): {value:.6f} against {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.0, 0.0), (3.0, 2.0), (7.0, 5.0), (7.0, 0.0), (0.0, 5.0)])
def test_on_grid(x, y):
    assert interpolate(SLEWS, LOADS, TABLE, x, y) == pytest.approx(surface(x, y), rel=1e-12)


@pytest.mark.parametrize("x, y", [
    (-1e-9, 1.0),
    (7.0 + 1e-9, 1.0),
    (2.0, -1e-9),
    (2.0, 5.0 + 1e-9),
])
def test_outside_range(x, y):
    with pytest.raises(TableError, match="outside the table"):
        interpolate(SLEWS, LOADS, TABLE, x, y)


def test_shape_mismatch():
    transposed = [list(column) for column in zip(*TABLE)]
    with pytest.raises(TableError, match="indexes are 4 by 3"):
        interpolate(SLEWS, LOADS, transposed, 2.0, 1.0)
    with pytest.raises(TableError):
        interpolate(SLEWS, LOADS, TABLE[:3], 2.0, 1.0)


@pytest.mark.parametrize("slews, loads", [
    ([0.0, 1.0, 1.0, 7.0], LOADS),
    ([0.0, 3.0, 1.0, 7.0], LOADS),
    (SLEWS, [0.0, 5.0, 2.0]),
    (SLEWS, [5.0, 2.0, 0.0]),
])
def test_index_must_rise(slews, loads):
    with pytest.raises(TableError, match="rise strictly"):
        interpolate(slews, loads, TABLE, 2.0, 1.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_value_not_finite(bad):
    table = [list(row) for row in TABLE]
    table[2][1] = bad
    with pytest.raises(TableError, match="not finite"):
        interpolate(SLEWS, LOADS, table, 0.5, 0.5)


def test_midpoints_of_three_by_two():
    points = midpoints([0.5, 1.5, 3.5], [1.0, 4.0])
    assert points == [
        ("slew", 1.0, 1.0), ("slew", 1.0, 4.0), ("slew", 2.5, 1.0), ("slew", 2.5, 4.0),
        ("load", 0.5, 2.5), ("load", 1.5, 2.5), ("load", 3.5, 2.5),
        ("centre", 1.0, 2.5), ("centre", 2.5, 2.5),
    ]
    assert len(points) == 2 * 2 + 3 * 1 + 2 * 1


# Device current along V_DS

def drain_curve(vds):
    return 1.0 + 0.5 * vds + 3.0 * vds * vds - 2.0 * vds ** 3


def drain_slope(vds):
    return 0.5 + 6.0 * vds - 6.0 * vds * vds


def gate_scale(vgs):
    return 1e-6 * (1.0 + vgs + 0.3 * vgs * vgs)


def device_table():
    """A device table whose current is a cubic in V_DS, so the Hermite step is exact along a row."""
    import numpy as np
    from elkin.tables import DeviceTable

    voltages = np.array([-0.1, 0.0, 0.1, 0.2, 0.3])
    gate, drain = np.meshgrid(voltages, voltages, indexing="ij")
    data = {"vgs": gate, "vds": drain, "id": gate_scale(gate) * drain_curve(drain),
            "gds": gate_scale(gate) * drain_slope(drain)}
    return DeviceTable("nokit_nfet", 1.0, 1.0, voltages, data, False)


def test_device_current_corners_all_differ():
    table = device_table()
    corners = table.data["id"].ravel()
    assert len(set(corners.round(15))) == len(corners)


@pytest.mark.parametrize("vgs, vds", [
    (0.0, 0.037),      # on a V_GS row, inside V_DS
    (0.1, 0.2715),     # on a row, last V_DS interval
    (0.043, 0.137),    # off the grid on both axes
    (0.261, 0.283),    # last interval of both axes
])
def test_device_current_hermite_along_drain(vgs, vds):
    table = device_table()
    floor = table.floor
    voltages = list(table.voltages)
    row = max(index for index, voltage in enumerate(voltages[:-1]) if voltage <= vgs + 1e-12)
    share = (vgs - voltages[row]) / (voltages[row + 1] - voltages[row])
    lower, upper = (gate_scale(voltages[index]) * drain_curve(vds) for index in (row, row + 1))
    expected = floor * math.sinh((1 - share) * math.asinh(lower / floor) + share * math.asinh(upper / floor))
    value = table.current(vgs, vds)
    print(f"I_D at ({vgs}, {vds}) V: {value:.9e} A, hand value {expected:.9e} A")
    assert value == pytest.approx(expected, rel=1e-9)


def test_device_current_linear_below_zero_drain():
    table = device_table()
    low, high = drain_curve(-0.1), drain_curve(0.0)
    expected = gate_scale(0.1) * (0.5 * low + 0.5 * high)
    value = table.current(0.1, -0.05)
    print(f"I_D at V_DS = -0.05 V: {value:.9e} A, chord {expected:.9e} A, cubic {gate_scale(0.1) * drain_curve(-0.05):.9e} A")
    assert value == pytest.approx(expected, rel=1e-9)
