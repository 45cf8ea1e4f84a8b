# Device-table interpolation in V_GS, V_DS, W and L

import json
import math

import numpy as np
import pytest

from elkin import devices, tables
from elkin.tables import DeviceTables, TableError, Thresholds, read_device_csv

NMOS = "sky130_fd_pr__nfet_01v8"
VOLTAGES = [round(-0.2 + 0.2 * index, 9) for index in range(12)]
WIDTHS = [0.42, 1.0, 2.0, 4.0]
LENGTHS = [0.15, 0.25, 1.0]
BODY = [0.0, 0.1, 0.2]
DRAINS = {"lin": 0.05, "sat": 1.8}
FLOOR = tables.CURRENT_FLOOR_A_PER_SQUARE
FLOOR_PER_UM = tables.CURRENT_FLOOR_A_PER_UM
QUANTITIES = [name for name in devices.COLUMNS if name not in ("vgs", "vds")]


# Synthetic tables

def per_um(name, vgs, vds, width, length):
    """A smooth per-um value, curved in every axis, so no two corners of a cell agree."""
    size = (1 + 0.1 * math.sqrt(width)) * (1 + 0.6 / length + 0.02 / length ** 2)
    if name == "id":
        return 1e-7 / length * size * math.exp(vgs / 0.25) * math.tanh(vds / 0.4 + 0.1)
    if name == "gds":
        return 1e-7 / length * size * math.exp(vgs / 0.25) / 0.4 / math.cosh(vds / 0.4 + 0.1) ** 2
    position = QUANTITIES.index(name) + 1
    shape = 1 + 0.5 * vgs + 0.3 * vds + 0.2 * vgs * vds + 0.1 * vgs ** 2 + 0.05 * math.sin(3 * vds)
    return 1e-16 * position * size * shape


def stored(value):
    """A value as the CSV holds it, nine significant digits."""
    return float(f"{value:.9g}")


def corner(name, vgs, vds, width, length):
    return stored(width * per_um(name, vgs, vds, width, length))


def size_table(width, length):
    gate = np.repeat(VOLTAGES, len(VOLTAGES))
    drain = np.tile(VOLTAGES, len(VOLTAGES))
    table = {"vgs": gate, "vds": drain}
    for name in QUANTITIES:
        table[name] = np.array([width * per_um(name, x, y, width, length) for x, y in zip(gate, drain)])
    return table


def write_tables(folder):
    """Every synthetic size and the thresholds, with an index that records each file's SHA-256."""
    sizes = []
    for width in WIDTHS:
        for length in LENGTHS:
            name = devices.size_name(NMOS, width, length)
            devices.write_csv(folder / f"{name}.csv", size_table(width, length))
            sizes.append({"w": width, "l": length, "file": f"{name}.csv",
                          "sha256": tables.file_digest(folder / f"{name}.csv")})
    write_thresholds(folder)
    index = {"corner": "tt", "vdd": 1.8, "columns": list(devices.COLUMNS), "voltages": VOLTAGES,
             "models": {NMOS: {"mirrored": False, "sizes": sizes}},
             "thresholds": {"file": "thresholds.csv", "sha256": tables.file_digest(folder / "thresholds.csv"),
                            "drains": DRAINS, "vsb": BODY}}
    (folder / "index.json").write_text(json.dumps(index, indent=1))
    return folder


def record_digests(folder):
    """Record the SHA-256 of every file as it now stands, as a sweep that wrote it would."""
    path = folder / "index.json"
    index = json.loads(path.read_text())
    for size in index["models"][NMOS]["sizes"]:
        size["sha256"] = tables.file_digest(folder / size["file"])
    index["thresholds"]["sha256"] = tables.file_digest(folder / "thresholds.csv")
    path.write_text(json.dumps(index, indent=1))


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = write_tables(tmp_path_factory.mktemp("device_tables"))
    print(f"synthetic tables in {folder}")
    return folder


@pytest.fixture(scope="module")
def nmos(synthetic):
    return DeviceTables.load(synthetic, NMOS)


def test_corners_all_differ(nmos):
    print(f"{len(nmos.sizes)} sizes of {len(VOLTAGES)} by {len(VOLTAGES)} points")
    for (width, length), data in nmos.sizes.items():
        for name in QUANTITIES:
            values = data[name].reshape(-1)
            assert len(set(values)) == len(values), (width, length, name)
    for name in ("id", "qg", "gate_charge"):
        values = [data[name][5, 6] for data in nmos.sizes.values()]
        assert len(set(values)) == len(values), name


# Hand values

def fraction(low, high, value):
    if low == high:
        return 0.0
    return (value - low) / (high - low)


def along_drain(values, slopes, drain, vds):
    """Current between two V_DS points: cubic Hermite on gds from V_DS = 0 up, linear below."""
    v = fraction(*drain, vds)
    if drain[0] < 0:
        return (1 - v) * values[0] + v * values[1]
    step = drain[1] - drain[0]
    return ((2 * v ** 3 - 3 * v ** 2 + 1) * values[0] + (v ** 3 - 2 * v ** 2 + v) * step * slopes[0]
            + (-2 * v ** 3 + 3 * v ** 2) * values[1] + (v ** 3 - v ** 2) * step * slopes[1])


def hand_value(name, vgs, vds, gate, drain, width=1.0, length=0.15):
    """Along V_DS first at both bracketing V_GS rows, then across V_GS."""
    v = fraction(*drain, vds)
    u = fraction(*gate, vgs)
    if name == "id":
        lower, upper = (along_drain([corner("id", row, point, width, length) for point in drain],
                                    [corner("gds", row, point, width, length) for point in drain], drain, vds)
                        for row in gate)
    else:
        lower = (1 - v) * corner(name, gate[0], drain[0], width, length) + v * corner(name, gate[0], drain[1], width, length)
        upper = (1 - v) * corner(name, gate[1], drain[0], width, length) + v * corner(name, gate[1], drain[1], width, length)
    if name != "id":
        return (1 - u) * lower + u * upper
    floor = FLOOR * width / length
    return floor * math.sinh((1 - u) * math.asinh(lower / floor) + u * math.asinh(upper / floor))


POINTS = [
    # off the grid in V_GS, in V_DS, and in both
    (0.53, 0.4, (0.4, 0.6), (0.4, 0.6)),
    (1.0, 1.27, (1.0, 1.2), (1.2, 1.4)),
    (0.71, 0.13, (0.6, 0.8), (0.0, 0.2)),
    (-0.13, -0.05, (-0.2, 0.0), (-0.2, 0.0)),

    # last interval of V_GS, of V_DS, and of both
    (1.93, 0.6, (1.8, 2.0), (0.6, 0.8)),
    (0.3, 1.95, (0.2, 0.4), (1.8, 2.0)),
    (1.87, 1.99, (1.8, 2.0), (1.8, 2.0)),
]


@pytest.mark.parametrize("name", ["id", "qg", "cdd", "gate_charge", "bulk_charge"])
@pytest.mark.parametrize("vgs, vds, gate, drain", POINTS)
def test_value_off_grid(nmos, name, vgs, vds, gate, drain):
    table = nmos.at(1.0, 0.15)
    value = table.value(name, vgs, vds)
    expected = hand_value(name, vgs, vds, gate, drain)
    print(f"{name} at ({vgs}, {vds}) V: {value:.9e}, hand {expected:.9e}")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("vgs, vds", [(-0.2, -0.2), (2.0, 2.0), (0.6, 1.4), (2.0, -0.2)])
def test_value_on_grid(nmos, vgs, vds):
    table = nmos.at(1.0, 0.15)
    print(f"grid point ({vgs}, {vds}) V")
    for name in ("id", "qg", "drain_charge"):
        assert table.value(name, vgs, vds) == pytest.approx(corner(name, vgs, vds, 1.0, 0.15), rel=1e-12, abs=0)


def test_current_is_not_bilinear(nmos):
    table = nmos.at(1.0, 0.15)

    # Show that bilinear current, and asinh at each corner first, both miss the product's order
    vgs, vds, gate, drain = 0.71, 0.13, (0.6, 0.8), (0.0, 0.2)
    value = table.value("id", vgs, vds)
    u, v = fraction(*gate, vgs), fraction(*drain, vds)
    corners = [[corner("id", x, y, 1.0, 0.15) for y in drain] for x in gate]
    bilinear = ((1 - u) * ((1 - v) * corners[0][0] + v * corners[0][1])
                + u * ((1 - v) * corners[1][0] + v * corners[1][1]))
    floor = FLOOR / 0.15
    logs = [[math.asinh(item / floor) for item in row] for row in corners]
    corner_first = floor * math.sinh((1 - u) * ((1 - v) * logs[0][0] + v * logs[0][1])
                                     + u * ((1 - v) * logs[1][0] + v * logs[1][1]))
    print(f"id {value:.6e} A, bilinear {bilinear:.6e} A, asinh at the corners {corner_first:.6e} A")
    assert abs(bilinear / value - 1) > 0.02
    assert abs(corner_first / value - 1) > 1e-4


@pytest.mark.parametrize("vgs, vds", [
    (-0.2 - 1e-6, 0.4), (2.0 + 1e-6, 0.4), (0.4, -0.2 - 1e-6), (0.4, 2.0 + 1e-6),
    (math.nan, 0.4), (0.4, math.inf), (-math.inf, 0.4),
])
def test_value_outside_fails(nmos, vgs, vds):
    with pytest.raises(TableError) as caught:
        nmos.at(1.0, 0.15).value("qg", vgs, vds)
    print(caught.value)


def test_value_array_with_one_bad_point_fails(nmos):
    table = nmos.at(1.0, 0.15)
    values = table.value("qg", np.array([0.1, 0.5]), np.array([0.3, 0.9]))
    print(f"qg at two points: {values}")
    assert values.shape == (2,)
    assert values[1] == pytest.approx(table.value("qg", 0.5, 0.9), rel=1e-15, abs=0)
    with pytest.raises(TableError) as caught:
        table.value("qg", np.array([0.1, 0.5]), np.array([0.3, 2.1]))
    print(caught.value)


@pytest.mark.parametrize("name", ["vgs", "vds", "qx", ""])
def test_unknown_quantity_fails(nmos, name):
    with pytest.raises(TableError) as caught:
        nmos.at(1.0, 0.15).value(name, 0.4, 0.4)
    print(caught.value)


# Sizes

def inverse_fraction(low, high, value):
    if low == high:
        return 0.0
    return (1 / value - 1 / low) / (1 / high - 1 / low)


def hand_size(name, vgs, vds, width, length, widths, lengths):
    """The blend of the bracketing sizes at one grid point.

    Every column is linear in 1/W. Current is blended on asinh of the current per um, linear in
    1/L, and every other column on its value per um, linear in L.
    """
    u = inverse_fraction(*widths, width)
    v = inverse_fraction(*lengths, length) if name == "id" else fraction(*lengths, length)
    total = 0.0
    for size_width, width_weight in ((widths[0], 1 - u), (widths[1], u)):
        for size_length, length_weight in ((lengths[0], 1 - v), (lengths[1], v)):
            value = corner(name, vgs, vds, size_width, size_length) / size_width
            if name == "id":
                value = math.asinh(value / FLOOR_PER_UM)
            total += width_weight * length_weight * value
    if name == "id":
        return width * FLOOR_PER_UM * math.sinh(total)
    return width * total


def hand_slope(vgs, vds, width, length, widths, lengths):
    """gds of the blended size: the V_DS derivative of the asinh blend of the bracketing sizes."""
    u = inverse_fraction(*widths, width)
    v = inverse_fraction(*lengths, length)
    total = slope = 0.0
    for size_width, width_weight in ((widths[0], 1 - u), (widths[1], u)):
        for size_length, length_weight in ((lengths[0], 1 - v), (lengths[1], v)):
            current = corner("id", vgs, vds, size_width, size_length) / size_width / FLOOR_PER_UM
            total += width_weight * length_weight * math.asinh(current)
            slope += (width_weight * length_weight * corner("gds", vgs, vds, size_width, size_length) / size_width
                      / math.sqrt(1 + current ** 2))
    return width * math.cosh(total) * slope


SIZES = [
    # off the grid in W, then in the last W interval
    (1.5, 0.25, (1.0, 2.0), (0.25, 0.25)),
    (3.1, 1.0, (2.0, 4.0), (1.0, 1.0)),

    # off the grid in L, in the short interval (last in 1/L) and the long one (last in L)
    (1.0, 0.2, (1.0, 1.0), (0.25, 0.15)),
    (2.0, 0.5, (2.0, 2.0), (1.0, 0.25)),

    # both, and both in their last intervals
    (0.7, 0.4, (0.42, 1.0), (1.0, 0.25)),
    (3.5, 0.17, (2.0, 4.0), (0.25, 0.15)),
    (3.5, 0.8, (2.0, 4.0), (1.0, 0.25)),
]


@pytest.mark.parametrize("width, length, widths, lengths", SIZES)
def test_size_off_grid(nmos, width, length, widths, lengths):
    table = nmos.at(width, length)
    for name in ("qg", "source_charge", "cgdo", "id"):
        value = table.value(name, 0.6, 1.0)
        expected = hand_size(name, 0.6, 1.0, width, length, widths, lengths)
        print(f"{name} at {width}/{length} um: {value:.9e}, hand {expected:.9e}")
        assert value == pytest.approx(expected, rel=1e-12, abs=0)


def test_size_and_voltage_off_grid(nmos):
    # Blending sizes and voltages are both linear for a charge, so either order gives the hand value
    width, length, widths, lengths = 3.5, 0.17, (2.0, 4.0), (0.25, 0.15)
    u = fraction(0.6, 0.8, 0.71)
    v = fraction(0.0, 0.2, 0.13)
    expected = sum(weight * hand_size("qg", x, y, width, length, widths, lengths)
                   for weight, x, y in (((1 - u) * (1 - v), 0.6, 0.0), ((1 - u) * v, 0.6, 0.2),
                                        (u * (1 - v), 0.8, 0.0), (u * v, 0.8, 0.2)))
    value = nmos.value("qg", width, length, 0.71, 0.13)
    print(f"qg at {width}/{length} um, (0.71, 0.13) V: {value:.9e}, hand {expected:.9e}")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("width, length, widths, lengths", [SIZES[5], SIZES[6]])
def test_current_size_and_voltage_off_grid(nmos, width, length, widths, lengths):
    # The sizes are blended at the grid points first, then the voltages on asinh(I / I_0) of the blended size
    vgs, vds, gate, drain = 0.71, 1.93, (0.6, 0.8), (1.8, 2.0)
    u = fraction(*gate, vgs)
    points = [[hand_size("id", x, y, width, length, widths, lengths) for y in drain] for x in gate]
    slopes = [[hand_slope(x, y, width, length, widths, lengths) for y in drain] for x in gate]
    lower, upper = (along_drain(points[index], slopes[index], drain, vds) for index in (0, 1))
    floor = FLOOR * width / length
    expected = floor * math.sinh((1 - u) * math.asinh(lower / floor) + u * math.asinh(upper / floor))
    value = nmos.value("id", width, length, vgs, vds)
    print(f"id at {width}/{length} um, ({vgs}, {vds}) V: {value:.9e} A, hand {expected:.9e} A")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)


def test_width_blend_is_linear_in_inverse_width(nmos):
    # Linear in W puts 1.5 um halfway from 1 to 2 um, linear in 1/W puts it two thirds of the way
    for name in ("qg", "id"):
        value = nmos.at(1.5, 0.25).value(name, 0.6, 1.0)
        inverse = hand_size(name, 0.6, 1.0, 1.5, 0.25, (1.0, 2.0), (0.25, 0.25))
        per_um = [corner(name, 0.6, 1.0, width, 0.25) / width for width in (1.0, 2.0)]
        linear = 1.5 * (per_um[0] + per_um[1]) / 2
        print(f"{name} at 1.5/0.25 um: {value:.6e}, linear in 1/W {inverse:.6e}, linear in W {linear:.6e}")
        assert value == pytest.approx(inverse, rel=1e-12, abs=0)
        assert abs(linear / value - 1) > 1e-3


def test_charge_length_blend_is_linear_in_length(nmos):
    value = nmos.at(1.0, 0.2).value("qg", 0.6, 1.0)
    linear = hand_size("qg", 0.6, 1.0, 1.0, 0.2, (1.0, 1.0), (0.25, 0.15))

    # Linear in L puts 0.2 um halfway, linear in 1/L puts it 3/8 of the way from 0.25 um
    ends = [corner("qg", 0.6, 1.0, 1.0, length) for length in (0.25, 0.15)]
    inverse = ends[0] + 0.375 * (ends[1] - ends[0])
    print(f"qg at 1/0.2 um: {value:.6e} C, linear in L {linear:.6e} C, linear in 1/L {inverse:.6e} C")
    assert value == pytest.approx(linear, rel=1e-12, abs=0)
    assert value == pytest.approx(sum(ends) / 2, rel=1e-12, abs=0)
    assert abs(inverse / value - 1) > 0.02


def test_current_length_blend_is_logarithmic_in_inverse_length(nmos):
    value = nmos.at(1.0, 0.2).current(0.6, 1.0)
    expected = hand_size("id", 0.6, 1.0, 1.0, 0.2, (1.0, 1.0), (0.25, 0.15))

    # Show that a linear blend of the current, or a blend linear in L, both miss the product's rule
    ends = [corner("id", 0.6, 1.0, 1.0, length) for length in (0.25, 0.15)]
    linear_current = ends[0] + 0.375 * (ends[1] - ends[0])
    logs = [math.asinh(end / FLOOR_PER_UM) for end in ends]
    in_length = FLOOR_PER_UM * math.sinh((logs[0] + logs[1]) / 2)
    print(f"id at 1/0.2 um: {value:.6e} A, hand {expected:.6e} A, linear current {linear_current:.6e} A, "
          f"asinh linear in L {in_length:.6e} A")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)
    assert abs(linear_current / value - 1) > 0.02
    assert abs(in_length / value - 1) > 0.02


@pytest.mark.parametrize("width, length", [(1.0, 0.15), (0.42, 1.0), (4.0, 0.25), (2.0, 0.15)])
def test_size_on_grid(nmos, width, length):
    print(f"swept size {width}/{length} um")
    table = nmos.at(width, length)
    for name in ("qg", "id"):
        assert table.value(name, 0.6, 1.0) == pytest.approx(corner(name, 0.6, 1.0, width, length), rel=1e-12, abs=0)


@pytest.mark.parametrize("width, length", [
    (0.42 - 1e-6, 0.5), (4.0 + 1e-6, 0.5), (1.0, 0.15 - 1e-6), (1.0, 1.0 + 1e-6),
    (1.0, 0.0), (-1.0, 0.5), (1.0, -0.5), (math.nan, 0.5), (1.0, math.inf),
])
def test_size_outside_fails(nmos, width, length):
    with pytest.raises(TableError) as caught:
        nmos.at(width, length)
    print(caught.value)


# Damaged files

def damage(path, kind):
    lines = path.read_text().splitlines(keepends=True)
    if kind == "truncated":
        del lines[-1]
    elif kind == "cut mid-line":
        lines[-1] = lines[-1][:len(lines[-1]) // 2]
    elif kind == "garbled number":
        words = lines[20].split(",")
        words[5] = words[5].replace("e", "ee", 1)
        lines[20] = ",".join(words)
    elif kind == "not finite":
        words = lines[20].split(",")
        words[5] = "nan"
        lines[20] = ",".join(words)
    elif kind == "wrong header":
        lines[0] = lines[0].replace("qd,qs", "qs,qd")
    elif kind == "V_GS off the grid":
        words = lines[30].split(",")
        words[0] = f"{float(words[0]) + 2e-6:.9g}"
        lines[30] = ",".join(words)
    elif kind == "V_DS off the grid":
        words = lines[30].split(",")
        words[1] = f"{float(words[1]) - 2e-6:.9g}"
        lines[30] = ",".join(words)
    elif kind == "empty":
        lines = []
    path.write_text("".join(lines))


@pytest.mark.parametrize("kind, cause", [
    ("truncated", "holds 143 rows, not 144"),
    ("cut mid-line", f"fields, not {len(devices.COLUMNS)}"),
    ("garbled number", "line 21 is not numeric"),
    ("not finite", "not finite"),
    ("wrong header", "does not start with the header"),
    ("V_GS off the grid", "is not on the -0.2 to 2 V grid"),
    ("V_DS off the grid", "is not on the -0.2 to 2 V grid"),
    ("empty", "does not start with the header"),
])
def test_damaged_csv_fails(synthetic, tmp_path, kind, cause):
    name = f"{devices.size_name(NMOS, 1.0, 0.15)}.csv"
    path = tmp_path / name
    path.write_text((synthetic / name).read_text())
    damage(path, kind)
    with pytest.raises(TableError, match=cause) as caught:
        read_device_csv(path, np.array(VOLTAGES))
    print(f"{kind}: {caught.value}")


def test_grid_tolerance_just_inside(synthetic, tmp_path):
    name = f"{devices.size_name(NMOS, 1.0, 0.15)}.csv"
    path = tmp_path / name
    lines = (synthetic / name).read_text().splitlines(keepends=True)
    words = lines[30].split(",")
    words[0] = f"{float(words[0]) + 5e-7:.9g}"
    lines[30] = ",".join(words)
    path.write_text("".join(lines))
    print(f"V_GS 5e-7 V off the grid on line 31: {words[0]}")
    assert read_device_csv(path, np.array(VOLTAGES))["qg"].shape == (12, 12)


def copy_tables(source, folder):
    for path in source.iterdir():
        (folder / path.name).write_bytes(path.read_bytes())
    return folder


def index_digest(folder, width, length):
    index = json.loads((folder / "index.json").read_text())
    return next(size["sha256"] for size in index["models"][NMOS]["sizes"] if (size["w"], size["l"]) == (width, length))


def test_recorded_digest_reads(synthetic):
    name = f"{devices.size_name(NMOS, 1.0, 0.15)}.csv"
    digest = index_digest(synthetic, 1.0, 0.15)
    print(f"{name}: SHA-256 {digest}")
    assert digest == tables.file_digest(synthetic / name)
    assert read_device_csv(synthetic / name, np.array(VOLTAGES), digest)["qg"].shape == (12, 12)


@pytest.mark.parametrize("kind", ["last digit", "garbled number", "truncated"])
def test_csv_unlike_its_digest_fails(synthetic, tmp_path, kind):
    name = f"{devices.size_name(NMOS, 1.0, 0.15)}.csv"
    path = tmp_path / name
    path.write_bytes((synthetic / name).read_bytes())
    if kind == "last digit":
        # Change one digit of one number, so the file still reads but is not the file the sweep wrote
        lines = path.read_text().splitlines(keepends=True)
        words = lines[40].split(",")
        words[3] = words[3][:-1] + ("1" if words[3][-1] != "1" else "2")
        lines[40] = ",".join(words)
        path.write_text("".join(lines))
        assert read_device_csv(path, np.array(VOLTAGES))["qg"].shape == (12, 12)
    else:
        damage(path, kind)
    with pytest.raises(TableError, match="SHA-256 differs") as caught:
        read_device_csv(path, np.array(VOLTAGES), index_digest(synthetic, 1.0, 0.15))
    print(f"{kind}: {caught.value}")


def test_missing_csv_fails(synthetic, tmp_path):
    folder = copy_tables(synthetic, tmp_path)
    (folder / f"{devices.size_name(NMOS, 2.0, 0.25)}.csv").unlink()
    with pytest.raises(TableError, match="named in index.json is missing") as caught:
        DeviceTables.load(folder, NMOS)
    print(caught.value)


@pytest.mark.parametrize("recorded, cause", [(False, "SHA-256 differs"), (True, "line 21 is not numeric")],
                         ids=["digest of the sweep", "digest of the damaged file"])
def test_damaged_csv_fails_when_read(synthetic, tmp_path, recorded, cause):
    folder = copy_tables(synthetic, tmp_path)
    damage(folder / f"{devices.size_name(NMOS, 4.0, 1.0)}.csv", "garbled number")
    if recorded:
        record_digests(folder)

    # Sizes are read only when a blend needs them, so the damage shows on the first use of 4/1 um
    model = DeviceTables.load(folder, NMOS)
    print(f"2/1 um away from the damage: qg {model.at(2.0, 1.0).value('qg', 0.6, 1.0):.4e} C")
    for use in (lambda: model.at(3.0, 0.8), lambda: model.at(4.0, 1.0), lambda: model.sizes):
        with pytest.raises(TableError, match=cause) as caught:
            use()
        print(caught.value)


def edit_index(folder, change):
    path = folder / "index.json"
    index = json.loads(path.read_text())
    change(index)
    path.write_text(json.dumps(index))


def test_missing_index_fails(synthetic, tmp_path):
    folder = copy_tables(synthetic, tmp_path)
    (folder / "index.json").unlink()
    with pytest.raises(TableError, match="index.json is missing") as caught:
        DeviceTables.load(folder, NMOS)
    print(caught.value)


def test_garbled_index_fails(synthetic, tmp_path):
    folder = copy_tables(synthetic, tmp_path)
    (folder / "index.json").write_text((synthetic / "index.json").read_text()[:-40])
    with pytest.raises(TableError) as caught:
        DeviceTables.load(folder, NMOS)
    print(caught.value)


def test_index_without_model_fails(synthetic, tmp_path):
    folder = copy_tables(synthetic, tmp_path)
    with pytest.raises(TableError, match="no usable entry") as caught:
        DeviceTables.load(folder, "sky130_fd_pr__pfet_01v8_hvt")
    print(caught.value)


def test_index_with_a_size_missing_fails(synthetic, tmp_path):
    folder = copy_tables(synthetic, tmp_path)
    edit_index(folder, lambda index: index["models"][NMOS]["sizes"].pop(4))
    with pytest.raises(TableError, match="not a full W by L grid") as caught:
        DeviceTables.load(folder, NMOS)
    print(caught.value)


@pytest.mark.parametrize("change", [
    lambda index: index["models"][NMOS]["sizes"][3].pop("file"),
    lambda index: index["models"][NMOS]["sizes"][3].pop("sha256"),
    lambda index: index["models"][NMOS].pop("mirrored"),
    lambda index: index["models"][NMOS]["sizes"][3].pop("w"),
    lambda index: index["models"][NMOS]["sizes"][3].update(l="long"),
    lambda index: index["models"][NMOS]["sizes"][3].update(w=None),
], ids=["no file", "no sha256", "no mirrored", "no width", "length not a number", "width null"])
def test_index_size_entry_garbled_fails(synthetic, tmp_path, change):
    folder = copy_tables(synthetic, tmp_path)
    edit_index(folder, change)
    with pytest.raises(TableError, match="no usable entry") as caught:
        DeviceTables.load(folder, NMOS)
    print(caught.value)


# Thresholds

def threshold(width, length, vsb, drain):
    offset = 0.0 if drain == "lin" else -0.05
    return 0.4 + offset + 0.03 / math.sqrt(width) + 0.01 / length ** 1.5 + 0.15 * math.sqrt(vsb + 0.7)


def write_thresholds(folder):
    rows = []
    for drain, vds in DRAINS.items():
        for width in WIDTHS:
            for length in LENGTHS:
                for vsb in BODY:
                    rows.append({"model": NMOS, "w": width, "l": length, "drain": drain, "vds": vds, "vsb": vsb,
                                 "vt": threshold(width, length, vsb, drain)})
    devices.write_rows(folder / "thresholds.csv", Thresholds.COLUMNS, rows)
    return folder / "thresholds.csv"


@pytest.fixture
def thresholds_path(synthetic, tmp_path):
    return copy_tables(synthetic, tmp_path) / "thresholds.csv"


def hand_threshold(width, length, vsb, drain, widths, lengths):
    u = fraction(*widths, width)
    v = fraction(1 / lengths[0], 1 / lengths[1], 1 / length)
    return sum(width_weight * length_weight * threshold(size_width, size_length, vsb, drain)
               for size_width, width_weight in ((widths[0], 1 - u), (widths[1], u))
               for size_length, length_weight in ((lengths[0], 1 - v), (lengths[1], v)))


@pytest.mark.parametrize("drain", ["lin", "sat"])
@pytest.mark.parametrize("width, length, widths, lengths", SIZES)
def test_threshold_off_grid(thresholds_path, drain, width, length, widths, lengths):
    found = Thresholds.load(thresholds_path.parent)
    for vsb in BODY:
        value = found.at(NMOS, drain, width, length, vsb)
        expected = hand_threshold(width, length, vsb, drain, widths, lengths)
        print(f"V_T {drain} at {width}/{length} um, V_SB = {vsb} V: {value:.9f} V, hand {expected:.9f} V")
        assert value == pytest.approx(expected, rel=1e-12, abs=0)


def test_threshold_length_blend_is_linear_in_inverse_length(thresholds_path):
    value = Thresholds.load(thresholds_path.parent).at(NMOS, "lin", 1.0, 0.2, 0.0)
    linear = (threshold(1.0, 0.25, 0.0, "lin") + threshold(1.0, 0.15, 0.0, "lin")) / 2
    print(f"V_T at 1/0.2 um: {value:.6f} V, linear in L {linear:.6f} V")
    assert abs(value - linear) > 1e-3


@pytest.mark.parametrize("width, length, vsb", [
    (0.42 - 1e-6, 0.5, 0.0), (4.0 + 1e-6, 0.5, 0.0), (1.0, 0.15 - 1e-6, 0.0), (1.0, 1.0 + 1e-6, 0.0),
    (1.0, 0.5, 0.15), (1.0, 0.5, 0.3),
])
def test_threshold_outside_fails(thresholds_path, width, length, vsb):
    with pytest.raises(TableError) as caught:
        Thresholds.load(thresholds_path.parent).at(NMOS, "lin", width, length, vsb)
    print(caught.value)


def test_threshold_unknown_drain_fails(thresholds_path):
    with pytest.raises(TableError, match="no threshold sweep") as caught:
        Thresholds.load(thresholds_path.parent).at(NMOS, "mid", 1.0, 0.5, 0.0)
    print(caught.value)


def test_threshold_missing_point_fails_at_load(thresholds_path):
    lines = thresholds_path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{NMOS},2.0,0.25,lin,0.05,0.2,")]
    assert len(kept) == len(lines) - 1
    thresholds_path.write_text("".join(kept))
    record_digests(thresholds_path.parent)
    with pytest.raises(TableError, match="W = 2 L = 0.25 at the lin drain does not hold one threshold") as caught:
        Thresholds.load(thresholds_path.parent)
    print(caught.value)


@pytest.mark.parametrize("kind, cause", [
    ("garbled", "line 8 is not numeric"),
    ("not finite", "line 8 holds a value that is not finite"),
    ("cut mid-line", "fields, not 7"),
    ("cut after a line", "does not hold one threshold at each V_SB"),
    ("header only", "does not hold one threshold at each V_SB"),
    ("wrong header", "does not start with the header"),
    ("missing", "is missing"),
])
def test_damaged_thresholds_fail(thresholds_path, kind, cause):
    # Each damage is recorded in the index as a sweep that wrote it would, so the reader meets it
    lines = thresholds_path.read_text().splitlines(keepends=True)
    if kind == "garbled":
        lines[7] = lines[7].rstrip().rsplit(",", 1)[0] + ",0.4x\r\n"
    elif kind == "not finite":
        lines[7] = lines[7].rstrip().rsplit(",", 1)[0] + ",inf\r\n"
    elif kind == "cut mid-line":
        lines = lines[:-1] + [lines[-1][:len(lines[-1]) // 2]]
    elif kind == "cut after a line":
        lines = lines[:59]
    elif kind == "header only":
        lines = lines[:1]
    elif kind == "wrong header":
        lines[0] = lines[0].replace("vsb,vt", "vt,vsb")
    thresholds_path.write_text("".join(lines))
    record_digests(thresholds_path.parent)
    if kind == "missing":
        thresholds_path.unlink()
    with pytest.raises(TableError, match=cause) as caught:
        Thresholds.load(thresholds_path.parent)
    print(f"{kind}: {caught.value}")


@pytest.mark.parametrize("kind", ["cut after a line", "cut in the last number", "one digit changed"])
def test_thresholds_unlike_their_digest_fail(thresholds_path, kind):
    lines = thresholds_path.read_bytes().splitlines(keepends=True)
    if kind == "cut after a line":
        data = b"".join(lines[:59])
    elif kind == "cut in the last number":
        # Every line keeps its seven fields and reads as numbers, so only the digest shows the cut
        cut = lines[-1].rstrip(b"\r\n")[:-4]
        assert len(cut.split(b",")) == 7 and math.isfinite(float(cut.rsplit(b",", 1)[1]))
        data = b"".join(lines[:-1]) + cut
    else:
        words = lines[30].rstrip(b"\r\n").split(b",")
        words[-1] = words[-1][:-1] + (b"1" if words[-1][-1:] != b"1" else b"2")
        data = b"".join(lines[:30]) + b",".join(words) + b"\r\n" + b"".join(lines[31:])
    assert len(data.splitlines()) == (59 if kind == "cut after a line" else len(lines))
    thresholds_path.write_bytes(data)
    with pytest.raises(TableError, match="SHA-256 differs") as caught:
        Thresholds.load(thresholds_path.parent)
    print(f"{kind}: {caught.value}")


@pytest.mark.parametrize("change", [
    lambda index: index.pop("thresholds"),
    lambda index: index["thresholds"].pop("sha256"),
    lambda index: index["thresholds"].pop("drains"),
    lambda index: index["thresholds"].update(vsb=None),
], ids=["no thresholds entry", "no sha256", "no drains", "vsb null"])
def test_thresholds_index_garbled_fails(thresholds_path, change):
    edit_index(thresholds_path.parent, change)
    with pytest.raises(TableError, match="no usable thresholds entry") as caught:
        Thresholds.load(thresholds_path.parent)
    print(caught.value)


# Swept tables

def test_real_current_on_and_between_grid_points(device_tables):
    table = DeviceTables.load(device_tables, NMOS).at(0.65, 0.15)
    grid = read_device_csv(device_tables / f"{devices.size_name(NMOS, 0.65, 0.15)}.csv", table.voltages)
    voltages = list(np.round(table.voltages, 9))
    row, column = voltages.index(0.8), voltages.index(1.2)

    # On the grid the table comes back unchanged
    on_grid = table.value("id", 0.8, 1.2)
    print(f"nfet_01v8 0.65/0.15 um at (0.8, 1.2) V: {on_grid:.6e} A, table {grid['id'][row, column]:.6e} A")
    assert on_grid == pytest.approx(grid["id"][row, column], rel=1e-12, abs=0)

    # Midway points lie between their neighbours
    for name in ("id", "gate_charge", "drain_charge"):
        values = grid[name]
        cases = [((0.825, 1.2), [values[row, column], values[row + 1, column]]),
                 ((0.8, 1.225), [values[row, column], values[row, column + 1]]),
                 ((0.825, 1.225), [values[row, column], values[row + 1, column], values[row, column + 1],
                                   values[row + 1, column + 1]])]
        for (vgs, vds), neighbours in cases:
            value = table.value(name, vgs, vds)
            print(f"{name} at ({vgs}, {vds}) V: {value:.6e}, neighbours {min(neighbours):.6e} to {max(neighbours):.6e}")
            assert min(neighbours) < value < max(neighbours)


def test_real_size_between_swept_sizes(device_tables):
    model = DeviceTables.load(device_tables, NMOS)
    values = [model.at(width, 0.15).value("id", 1.8, 1.8) for width in (0.65, 0.8, 1.0)]
    print(f"nfet_01v8 I_D at 1.8 V for W = 0.65, 0.8, 1 um, L = 0.15 um: {values}")
    assert values[0] < values[1] < values[2]


# Low drain voltage near threshold

LOW_DRAIN_CASES = [
    # model, mirrored, W, L, V_GS, V_DS
    ("sky130_fd_pr__nfet_01v8", False, 2.0, 0.15, 0.725, 0.0125),
    ("sky130_fd_pr__nfet_01v8", False, 2.0, 0.15, 0.725, 0.025),
    ("sky130_fd_pr__pfet_01v8_hvt", True, 2.0, 0.15, 0.975, 0.025),
]


def test_low_drain_current_near_threshold(device_setup, device_pool, device_tables):
    from elkin import devices
    from elkin.engine import Run
    from helpers import render
    corner = device_setup.corner
    probes = [{"name": f"low{index}", "model": model, "mirrored": mirrored, "w": width, "l": length, "vgs": vgs,
               "vds": vds, "junctions": devices.junctions(width, device_setup.settings)}
              for index, (model, mirrored, width, length, vgs, vds) in enumerate(LOW_DRAIN_CASES)]
    deck = render("device_op.sp", devices=probes, models=device_setup.models, section=corner.section,
                  options=device_setup.options, temp=corner.temp, vdd=corner.vdd)
    print("running the low-drain op deck")
    values = device_pool.run_all([Run("low drain op", deck, expected=tuple(probe["name"] for probe in probes))],
                                 label="low drain")[0]["values"]
    errors = []
    for probe in probes:
        table = DeviceTables.load(device_tables, probe["model"]).at(probe["w"], probe["l"])
        model = table.current(probe["vgs"], probe["vds"])
        error = 100 * (model / values[probe["name"]] - 1)
        print(f"{probe['model']} {probe['w']:g}/{probe['l']:g} V_GS {probe['vgs']} V_DS {probe['vds']}: direct "
              f"{values[probe['name']] * 1e6:.4g} uA, table {model * 1e6:.4g} uA, error {error:+.1f} %")
        errors.append(abs(error))
    assert max(errors) <= 5.0
