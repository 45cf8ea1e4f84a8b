# Two-axis tables

import bisect
import hashlib
import json
import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table or a look-up that cannot be interpolated."""


def interpolate(index_1, index_2, values, x, y):
    """Bilinear value at (x, y), as OpenSTA reads a Liberty table inside its range."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table is {values.shape}, indexes are {len(index_1)} by {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2:
        raise TableError("each axis needs two points at least")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("indexes must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not (index_1[0] <= x <= index_1[-1]) or not (index_2[0] <= y <= index_2[-1]):
        raise TableError(f"({x:g}, {y:g}) lies outside the table ({index_1[0]:g}..{index_1[-1]:g}, "
                         f"{index_2[0]:g}..{index_2[-1]:g})")

    # Find the enclosing interval, the last one for a point on the top edge
    row = min(bisect.bisect_right(index_1, x) - 1, len(index_1) - 2)
    column = min(bisect.bisect_right(index_2, y) - 1, len(index_2) - 2)
    u = (x - index_1[row]) / (index_1[row + 1] - index_1[row])
    v = (y - index_2[column]) / (index_2[column + 1] - index_2[column])
    return float((1 - u) * (1 - v) * values[row, column] + u * (1 - v) * values[row + 1, column]
                 + (1 - u) * v * values[row, column + 1] + u * v * values[row + 1, column + 1])


def midpoints(index_1, index_2):
    """Every interval midpoint of a grid: along each axis at every line of the other, and each centre."""
    points = []
    for i in range(len(index_1) - 1):
        middle = (index_1[i] + index_1[i + 1]) / 2
        for j in range(len(index_2)):
            points.append(("slew", middle, index_2[j]))
    for i in range(len(index_1)):
        for j in range(len(index_2) - 1):
            points.append(("load", index_1[i], (index_2[j] + index_2[j + 1]) / 2))
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            points.append(("centre", (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2))
    return points


# Device tables

# Currents are interpolated on asinh(I / I_0), which is linear near zero and logarithmic above
# I_0, so a 50 mV step through threshold or a threshold that moves with size does not turn an
# exponential into a chord.
CURRENT_FLOOR_A_PER_SQUARE = 1e-9
CURRENT_FLOOR_A_PER_UM = 1e-9


def device_columns():
    from .devices import COLUMNS
    return COLUMNS


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_device_csv(path, voltages, digest=None):
    """One swept size as {column: n x n array over (V_GS, V_DS)}; a short, garbled or off-grid file fails."""
    columns = device_columns()
    count = len(voltages)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"device table {path.name} cannot be read: {error}") from None
    if digest is not None and hashlib.sha256(data).hexdigest() != digest:
        raise TableError(f"device table {path.name} is not the file its sweep wrote (SHA-256 differs)")
    lines = data.decode(errors="replace").splitlines()
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise TableError(f"device table {path.name} does not start with the header {','.join(columns)}")
    body = [line for line in lines[1:] if line.strip()]
    if len(body) != count * count:
        raise TableError(f"device table {path.name} holds {len(body)} rows, not {count * count}")
    values = np.empty((len(body), len(columns)))
    for number, line in enumerate(body, start=2):
        words = line.split(",")
        if len(words) != len(columns):
            raise TableError(f"device table {path.name} line {number} has {len(words)} fields, not {len(columns)}")
        try:
            values[number - 2] = [float(word) for word in words]
        except ValueError:
            raise TableError(f"device table {path.name} line {number} is not numeric") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"device table {path.name} holds a value that is not finite")
    gate = np.repeat(voltages, count)
    drain = np.tile(voltages, count)
    if np.max(np.abs(values[:, 0] - gate)) > 1e-6 or np.max(np.abs(values[:, 1] - drain)) > 1e-6:
        raise TableError(f"device table {path.name} is not on the {voltages[0]:g} to {voltages[-1]:g} V grid")
    return {name: values[:, index].reshape(count, count) for index, name in enumerate(columns)}


def bracket(axis_values, value, what):
    """Lower index and fraction of value on a rising axis; one point allows only that point."""
    if len(axis_values) == 1:
        if abs(value - axis_values[0]) > 1e-9 * max(1.0, abs(value)):
            raise TableError(f"{what} {value:g} is not the one swept value {axis_values[0]:g}")
        return 0, 0.0
    low, high = axis_values[0], axis_values[-1]
    span = 1e-9 * max(1.0, abs(high - low))
    if not (low - span <= value <= high + span):
        raise TableError(f"{what} {value:g} lies outside the swept range {low:g} to {high:g}")
    index = min(max(bisect.bisect_right(axis_values, value) - 1, 0), len(axis_values) - 2)
    return index, float(np.clip((value - axis_values[index]) / (axis_values[index + 1] - axis_values[index]), 0, 1))


def reciprocal_bracket(axis_values, value, what):
    """Neighbours and weights of value on an axis taken in 1/x."""
    ordered = sorted(axis_values, reverse=True)
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise TableError(f"{what} {value!r} must be a positive number")
    index, fraction = bracket([1 / item for item in ordered], 1 / value,
                              f"{what} {value:g} (1/x = {1 / value:g}), swept {ordered[-1]:g} to {ordered[0]:g},")
    if len(ordered) == 1:
        return [(ordered[0], 1.0)]
    return [(ordered[index], 1 - fraction), (ordered[index + 1], fraction)]


def linear_bracket(axis_values, value, what):
    ordered = sorted(axis_values)
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise TableError(f"{what} {value!r} must be a positive number")
    index, fraction = bracket(ordered, value, f"{what} {value:g}, swept {ordered[0]:g} to {ordered[-1]:g},")
    if len(ordered) == 1:
        return [(ordered[0], 1.0)]
    return [(ordered[index], 1 - fraction), (ordered[index + 1], fraction)]


def size_weights(widths, lengths, width, length, what):
    """Neighbouring swept sizes and their weights, linear in W and in 1/L."""
    across = linear_bracket(widths, width, f"{what}: W (um)")
    along = reciprocal_bracket(lengths, length, f"{what}: L (um)")
    return [(a * b, (size_width, size_length)) for size_width, a in across for size_length, b in along if a * b > 0]


def hermite(first, second, first_slope, second_slope, step, fraction):
    """Cubic Hermite value between two points a step apart, from their values and slopes."""
    squared = fraction * fraction
    cubed = squared * fraction
    return ((2 * cubed - 3 * squared + 1) * first + (cubed - 2 * squared + fraction) * step * first_slope
            + (-2 * cubed + 3 * squared) * second + (cubed - squared) * step * second_slope)


class DeviceTable:
    """One size of one model on the (V_GS, V_DS) grid, in the model's own frame."""

    def __init__(self, model, width, length, voltages, data, mirrored):
        self.model = model
        self.w = width
        self.l = length
        self.voltages = np.asarray(voltages, float)
        self.data = data
        self.mirrored = mirrored
        self.floor = CURRENT_FLOOR_A_PER_SQUARE * width / length

    def locate(self, values, what):
        values = np.asarray(values, float)
        low, high = self.voltages[0], self.voltages[-1]
        outside = (values < low - 1e-9) | (values > high + 1e-9) | ~np.isfinite(values)
        if np.any(outside):
            bad = values[outside].flat[0]
            raise TableError(f"{self.model} W = {self.w:g} L = {self.l:g}: {what} = {bad:g} V lies outside the "
                             f"table's {low:g} to {high:g} V")
        index = np.clip(np.searchsorted(self.voltages, values, side="right") - 1, 0, len(self.voltages) - 2)
        fraction = (values - self.voltages[index]) / (self.voltages[index + 1] - self.voltages[index])
        return index, np.clip(fraction, 0.0, 1.0)

    def value(self, name, vgs, vds):
        """A column at (V_GS, V_DS), element by element for arrays."""
        if name not in self.data or name in ("vgs", "vds"):
            raise TableError(f"device tables have no quantity {name!r}")
        table = self.data[name]
        row, u = self.locate(vgs, "V_GS")
        column, v = self.locate(vds, "V_DS")

        # Interpolate each bracketing V_GS row along V_DS, then across V_GS
        if name != "id":
            lower = (1 - v) * table[row, column] + v * table[row, column + 1]
            upper = (1 - v) * table[row + 1, column] + v * table[row + 1, column + 1]
            result = (1 - u) * lower + u * upper
        else:
            lower = self.along_drain(row, column, v)
            upper = self.along_drain(row + 1, column, v)
            result = self.floor * np.sinh((1 - u) * np.arcsinh(lower / self.floor) + u * np.arcsinh(upper / self.floor))
        return float(result) if np.ndim(result) == 0 else result

    def along_drain(self, row, column, fraction):
        """Current of one V_GS row between two V_DS points, cubic Hermite on gds where V_DS >= 0.

        Below V_DS = 0 the device runs reversed and ngspice's gds is taken in the swapped frame,
        so those intervals stay linear.
        """
        current = self.data["id"]
        first, second = current[row, column], current[row, column + 1]
        linear = (1 - fraction) * first + fraction * second
        if "gds" not in self.data:
            return linear
        step = self.voltages[column + 1] - self.voltages[column]
        slope = self.data["gds"]
        curve = hermite(first, second, slope[row, column], slope[row, column + 1], step, fraction)
        return np.where(self.voltages[column] >= -1e-9, curve, linear)

    def current(self, vgs, vds):
        return self.value("id", vgs, vds)


# Parts of a drain junction in the tables' strip sweep: per um^2 of area, per um of side and of gate edge
STRIP_PARTS = ("area", "side", "gate")

# Intrinsic charges of the body sweep, over V_SB by V_GS with drain and source together
BODY_CHARGES = ("qg", "qd", "qs", "qb")


class DeviceTables:
    """Every swept size of one model, blended between sizes on per-um values.

    Both kinds of column are blended linearly in 1/W, because the kit's threshold and
    effective width move with 1/W. Current is blended on asinh of the current per um and
    linearly in 1/L, the way drive and threshold roll off with length. Charges and
    capacitances are blended linearly in L, because the gate area grows with L.
    A size's table is read only when a blend needs it.
    """

    def __init__(self, model, voltages, files, mirrored, strips=None, body=None):
        self.model = model
        self.strips = strips
        self.body = body
        self.voltages = np.asarray(voltages, float)
        self.files = files
        self.mirrored = mirrored
        self.widths = sorted({width for width, _ in files})
        self.lengths = sorted({length for _, length in files})
        missing = [(width, length) for width in self.widths for length in self.lengths if (width, length) not in files]
        if missing:
            raise TableError(f"{model}: the swept sizes are not a full W by L grid (missing {missing[:3]})")
        self._read = {}
        self._blended = {}

    @classmethod
    def load(cls, folder, model):
        folder = Path(folder)
        index_path = folder / "index.json"
        if not index_path.is_file():
            raise TableError(f"{index_path} is missing; run elkin devices first")
        try:
            index = json.loads(index_path.read_text())
            entry = index["models"][model]
            voltages = np.asarray(index["voltages"], float)
            files = {(float(size["w"]), float(size["l"])): (folder / size["file"], str(size["sha256"]))
                     for size in entry["sizes"]}
            mirrored = bool(entry["mirrored"])
            strips = index.get("strips", {}).get(model)
            if strips is not None:
                strips = {part: np.asarray(strips[f"{part}_f"], float) for part in STRIP_PARTS}
            body = index.get("body", {}).get(model)
            if body is not None:
                body = {"w": float(body["w"]), "l": float(body["l"]), "vgs": np.asarray(body["vgs"], float),
                        "vsb": np.asarray(body["vsb"], float),
                        **{charge: np.asarray(body[charge], float) for charge in BODY_CHARGES}}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise TableError(f"{index_path} has no usable entry for {model}: {error!r}") from None
        if strips is not None and any(values.shape != voltages.shape or not np.all(np.isfinite(values))
                                      for values in strips.values()):
            raise TableError(f"{index_path}: the junction strips of {model} do not follow the voltage axis")
        if voltages.ndim != 1 or len(voltages) < 2 or not np.all(np.diff(voltages) > 0):
            raise TableError(f"{index_path}: the voltage axis must rise")
        for path, _ in files.values():
            if not path.is_file():
                raise TableError(f"device table {path.name} named in {index_path.name} is missing")
        if body is not None:
            shape = (len(body["vsb"]), len(body["vgs"]))
            if any(body[charge].shape != shape or not np.all(np.isfinite(body[charge])) for charge in BODY_CHARGES):
                raise TableError(f"{index_path}: the body charges of {model} are not a V_SB by V_GS grid")
            for key in ("vgs", "vsb"):
                steps = np.diff(body[key])
                if len(steps) < 1 or np.max(np.abs(steps - steps[0])) > 1e-9 or steps[0] <= 0:
                    raise TableError(f"{index_path}: the body sweep's {key} axis is not evenly stepped")
        return cls(model, voltages, files, mirrored, strips, body)

    @property
    def sizes(self):
        return {size: self.size(size) for size in self.files}

    def size(self, key):
        if key not in self._read:
            path, digest = self.files[key]
            self._read[key] = read_device_csv(path, self.voltages, digest)
        return self._read[key]

    def weights(self, width, length, in_length):
        across = reciprocal_bracket(self.widths, width, f"{self.model}: W (um)")
        if in_length:
            along = linear_bracket(self.lengths, length, f"{self.model}: L (um)")
        else:
            along = reciprocal_bracket(self.lengths, length, f"{self.model}: L (um)")
        return [(a * b, (size_w, size_l)) for size_w, a in across for size_l, b in along if a * b > 0]

    def at(self, width, length):
        """The table of one size, blended from its neighbours."""
        key = (round(float(width), 9), round(float(length), 9))
        if key in self._blended:
            return self._blended[key]
        for_current = self.weights(width, length, in_length=False)
        for_charge = self.weights(width, length, in_length=True)
        data = {}
        first = self.size(for_current[0][1])
        data["vgs"], data["vds"] = first["vgs"], first["vds"]
        floor = CURRENT_FLOOR_A_PER_UM
        blend = sum(weight * np.arcsinh(self.size(size)["id"] / size[0] / floor) for weight, size in for_current)
        data["id"] = width * floor * np.sinh(blend)

        # Take gds as the derivative of the blended current, so the Hermite step stays consistent
        if "gds" in first:
            data["gds"] = width * np.cosh(blend) * sum(
                weight * self.size(size)["gds"] / size[0] / np.sqrt(1 + (self.size(size)["id"] / size[0] / floor) ** 2)
                for weight, size in for_current)
        for name in device_columns():
            if name in ("vgs", "vds", "id", "gds"):
                continue
            data[name] = width * sum(weight * self.size(size)[name] / size[0] for weight, size in for_charge)
        table = DeviceTable(self.model, width, length, self.voltages, data, self.mirrored)
        self._blended[key] = table
        return table

    def value(self, name, width, length, vgs, vds):
        return self.at(width, length).value(name, vgs, vds)


class Thresholds:
    """Constant-current thresholds of every swept size, by drain level and V_SB."""

    COLUMNS = ("model", "w", "l", "drain", "vds", "vsb", "vt")

    def __init__(self, rows):
        self.rows = rows
        self.curves = {}
        for row in rows:
            self.curves.setdefault((row["model"], row["drain"]), {}).setdefault(
                (row["w"], row["l"]), []).append((row["vsb"], row["vt"]))
        for curves in self.curves.values():
            for curve in curves.values():
                curve.sort()

    @classmethod
    def load(cls, folder):
        folder = Path(folder)
        path = folder / "thresholds.csv"
        index_path = folder / "index.json"
        if not path.is_file():
            raise TableError(f"{path} is missing; run elkin devices first")
        if not index_path.is_file():
            raise TableError(f"{index_path} is missing; run elkin devices first")
        try:
            index = json.loads(index_path.read_text())
            expected = index["thresholds"]
            digest, drains, body = str(expected["sha256"]), dict(expected["drains"]), list(expected["vsb"])
            sizes = {model: [(float(size["w"]), float(size["l"])) for size in entry["sizes"]]
                     for model, entry in index["models"].items()}
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{index_path} has no usable thresholds entry: {error!r}") from None
        if file_digest(path) != digest:
            raise TableError(f"{path.name} is not the file its sweep wrote (SHA-256 differs)")
        lines = path.read_text().splitlines()
        if not lines or tuple(lines[0].split(",")) != cls.COLUMNS:
            raise TableError(f"{path.name} does not start with the header {','.join(cls.COLUMNS)}")
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            words = line.split(",")
            if len(words) != len(cls.COLUMNS):
                raise TableError(f"{path.name} line {number} has {len(words)} fields, not {len(cls.COLUMNS)}")
            try:
                row = {"model": words[0], "drain": words[3]}
                row.update({name: float(words[index]) for index, name in enumerate(cls.COLUMNS) if name in
                            ("w", "l", "vds", "vsb", "vt")})
            except ValueError:
                raise TableError(f"{path.name} line {number} is not numeric") from None
            if not all(math.isfinite(row[name]) for name in ("w", "l", "vds", "vsb", "vt")):
                raise TableError(f"{path.name} line {number} holds a value that is not finite")
            rows.append(row)
        found = cls(rows)

        # Check every swept size has a whole curve at every drain
        for model, model_sizes in sizes.items():
            for drain in drains:
                for size in model_sizes:
                    curve = found.curves.get((model, drain), {}).get(size, [])
                    if [round(vsb, 9) for vsb, _ in curve] != [round(float(vsb), 9) for vsb in body]:
                        raise TableError(f"{path.name}: {model} W = {size[0]:g} L = {size[1]:g} at the {drain} drain "
                                         f"does not hold one threshold at each V_SB of the sweep")
        return found

    def curve(self, model, drain, width, length):
        """[(V_SB, V_T)] of one swept size."""
        try:
            return self.curves[(model, drain)][(width, length)]
        except KeyError:
            raise TableError(f"no threshold sweep of {model} W = {width:g} L = {length:g} at the {drain} drain") from None

    def sizes(self, model, drain):
        return sorted(self.curves.get((model, drain), {}))

    def at(self, model, drain, width, length, vsb):
        """V_T at any size inside the swept range, linear in W and 1/L, at a swept V_SB."""
        sizes = self.sizes(model, drain)
        if not sizes:
            raise TableError(f"no threshold sweep of {model} at the {drain} drain")
        total = 0.0
        for weight, size in size_weights(sorted({size[0] for size in sizes}), sorted({size[1] for size in sizes}),
                                         width, length, model):
            curve = dict(self.curve(model, drain, *size))
            match = [value for key, value in curve.items() if abs(key - vsb) < 1e-9]
            if not match:
                raise TableError(f"{model}: V_SB = {vsb:g} V was not swept")
            total += weight * match[0]
        return total
