# Liberty table comparison

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .tables import TableError, interpolate

KINDS = ("delay", "slew", "energy", "hidden", "capacitance", "leakage")
TABLE_FRACTION = 0.05
SCALAR_FRACTION = 0.01
TIME_FLOOR_NS = 0.002
ENERGY_FLOOR_PJ = 0.0005
TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
POWER_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# Index points match when they agree to this many significant figures
DIGITS = 6
# Least common points of a table with two indices and with one
LEAST_POINTS = {2: 4, 1: 2}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


class DiffError(ValueError):
    """A library that cannot be read or a table that cannot be compared."""


@dataclasses.dataclass
class Table:
    """One table or single value, in ns, pF, pJ and nW."""

    kind: str
    key: tuple
    values: np.ndarray
    index_1: np.ndarray = None
    index_2: np.ndarray = None

    @property
    def group(self):
        return self.key[:6]

    @property
    def label(self):
        cell, pin, _, related, when, _, name = self.key
        return "/".join(part or "-" for part in (cell, pin, related, when, name))

    @property
    def axes(self):
        return self.values.ndim


@dataclasses.dataclass
class Library:
    path: Path
    tables: dict
    cells: list
    pins: set


@dataclasses.dataclass
class Worst:
    ratio: float = None
    label: str = None
    slew: float = None
    load: float = None

    def offer(self, ratio, label, slew=None, load=None):
        if self.ratio is None or ratio > self.ratio:
            self.ratio, self.label, self.slew, self.load = ratio, label, slew, load

    def place(self):
        if self.slew is None:
            return ""
        if self.load is None:
            return f" (slew {self.slew:g} ns)"
        return f" (slew {self.slew:g} ns, load {self.load:g} pF)"


@dataclasses.dataclass
class Figure:
    """Worst ratio of one kind at the common grid points and at the new grid points."""

    kind: str
    tables: int = 0
    common: Worst = dataclasses.field(default_factory=Worst)
    common_points: int = 0
    interpolated: Worst = dataclasses.field(default_factory=Worst)
    interpolated_points: int = 0

    def line(self):
        if not self.tables:
            return f"{self.kind}: no tables in either library"
        return (f"{self.kind}: worst ratio {self.common.ratio:.4g} at {self.common.label}{self.common.place()}, "
                f"{self.common_points} points at common grid points; worst {self.interpolated.ratio:.4g} at new "
                f"grid points by interpolation ({self.interpolated_points} points)")

    def figure(self):
        value = "none" if not self.tables else f"{self.common.ratio:.4g}"
        return f"worst_ratio_{self.kind} = {value}"


@dataclasses.dataclass
class Report:
    figures: dict
    missing: list
    problems: list


# Liberty reading

def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def single(group, key, where, required=True):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise DiffError(f"{where} holds {key} {len(found)} times")
    if not found:
        if required:
            raise DiffError(f"{where} has no {key}")
        return None
    return found[0]


def number(value, where):
    if isinstance(value, bool):
        raise DiffError(f"{where}: {value!r} is not a number")
    if isinstance(value, (int, float)):
        found = float(value)
    else:
        word = text(value).strip()
        if not NUMBER.match(word):
            raise DiffError(f"{where}: {word!r} is not a number")
        found = float(word)
    if not math.isfinite(found):
        raise DiffError(f"{where}: {value!r} is not finite")
    return found


def numbers(value, where):
    """The numbers of one index string or values row."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return [number(value, where)]
    words = [word for word in re.split(r"[,\s]+", text(value).strip()) if word]
    return [number(word, where) for word in words]


def unit_scale(value, base, where):
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", text(value))
    if not match:
        raise DiffError(f"{where}: cannot read the unit {text(value)!r}")
    return float(match[1]) * SCALE[match[2]]


def read_units(library, where):
    """Factors from library units to ns, pF, pJ and nW."""
    time = unit_scale(single(library, "time_unit", where), "s", f"{where} time_unit") / 1e-9
    voltage = unit_scale(single(library, "voltage_unit", where), "V", f"{where} voltage_unit")
    leakage = unit_scale(single(library, "leakage_power_unit", where), "W", f"{where} leakage_power_unit") / 1e-9
    load = single(library, "capacitive_load_unit", where)
    if not (isinstance(load, list) and len(load) == 2 and text(load[1]).lower() in ("ff", "pf")):
        raise DiffError(f"{where}: cannot read capacitive_load_unit {load!r}")
    capacitance = number(load[0], f"{where} capacitive_load_unit") * SCALE[text(load[1]).lower()[0]] / 1e-12

    # An energy table holds capacitance times voltage squared
    return {"time": time, "capacitance": capacitance, "energy": capacitance * voltage ** 2, "leakage": leakage}


def read_axis(group, template, key, factor, where):
    found = single(group, key, where, required=False)
    if found is None and template is not None:
        found = single(template, key, where, required=False)
    if found is None:
        return None
    parts = found if isinstance(found, list) else [found]
    values = [item for part in parts for item in numbers(part, f"{where} {key}")]
    if not values:
        raise DiffError(f"{where}: {key} is empty")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise DiffError(f"{where}: {key} does not rise")
    values = np.asarray(values) * factor
    if len({grid_key(value) for value in values}) != len(values):
        raise DiffError(f"{where}: two points of {key} agree to {DIGITS} significant figures, so they cannot "
                        f"be matched")
    return values


def read_table(group, templates, kind, axes, units, where):
    """Indices and values of one table, the table's own indices ahead of its template's."""
    template = None
    if group.args:
        name = text(group.args[0])
        if name not in templates:
            raise DiffError(f"{where} names the template {name}, which the library does not define")
        template = templates[name]
        variables = [single(template, f"variable_{axis}", f"template {name}", required=False) for axis in (1, 2)]
        if text(variables[0]) not in SLEW_VARIABLES or (
                variables[1] is not None and text(variables[1]) not in LOAD_VARIABLES):
            raise DiffError(f"{where}: template {name} has the variables {text(variables[0])} and "
                            f"{text(variables[1])}, not the input transition and the output load")

    index_1 = read_axis(group, template, "index_1", units["time"], where)
    index_2 = read_axis(group, template, "index_2", units["capacitance"], where)
    found = sum(index is not None for index in (index_1, index_2))
    if index_1 is None or found != axes:
        raise DiffError(f"{where} has {found} indices where a {kind} table needs {axes}")

    # Check the shape row by row
    rows = single(group, "values", where)
    rows = rows if isinstance(rows, list) else [rows]
    rows = [numbers(row, f"{where} values") for row in rows]
    if axes == 1:
        flat = [value for row in rows for value in row]
        if len(flat) != len(index_1):
            raise DiffError(f"{where}: values hold {len(flat)} numbers, and index_1 has {len(index_1)}")
        return np.asarray(flat) * units["energy"], index_1, None
    if len(rows) != len(index_1):
        raise DiffError(f"{where}: values hold {len(rows)} rows, and index_1 has {len(index_1)} points")
    for count, row in enumerate(rows, start=1):
        if len(row) != len(index_2):
            raise DiffError(f"{where}: values row {count} holds {len(row)} numbers, and index_2 has "
                            f"{len(index_2)} points")
    factor = units["time"] if kind in ("delay", "slew") else units["energy"]
    return np.asarray(rows) * factor, index_1, index_2


def read_library(path, progress=print):
    path = Path(path)
    if not path.exists():
        raise DiffError(f"{path} does not exist")
    if not path.is_file():
        raise DiffError(f"{path} is not a file")
    progress(f"reading {path}")
    try:
        source = path.read_text(errors="replace")
    except OSError as error:
        raise DiffError(f"{path} cannot be read: {error}") from None

    # Refuse any parser failure, because the parser raises more than its own error type
    try:
        library = parse_liberty(source)
    except Exception as error:
        message = " ".join(str(error).split())[:300]
        raise DiffError(f"{path} cannot be read by liberty-parser: {type(error).__name__} {message}") from None
    if library.group_name != "library":
        raise DiffError(f"{path}: the top group is {library.group_name}, not library")
    units = read_units(library, f"{path} library header")

    templates = {}
    for group in library.get_groups("lu_table_template") + library.get_groups("power_lut_template"):
        name = text(group.args[0]) if group.args else ""
        if name in templates:
            raise DiffError(f"{path}: template {name} is defined twice")
        templates[name] = group

    found = Library(path, {}, [], set())

    def add(kind, key, where, values, index_1=None, index_2=None):
        if key in found.tables:
            raise DiffError(f"{where} appears twice, so it cannot be matched")
        found.tables[key] = Table(kind, key, np.asarray(values, float), index_1, index_2)

    def scalar(group, key, where, factor):
        return number(single(group, key, where), f"{where} {key}") * factor

    for cell_group in library.get_groups("cell"):
        if len(cell_group.args) != 1:
            raise DiffError(f"{path}: a cell group has the arguments {cell_group.args!r}")
        cell = text(cell_group.args[0])
        if cell in found.cells:
            raise DiffError(f"{path}: cell {cell} appears twice")
        found.cells.append(cell)
        where = f"{path}: cell {cell}"

        # Leakage
        if cell_group.get_attributes("cell_leakage_power"):
            add("leakage", (cell, "", "cell", "", "", "", "cell_leakage_power"), f"{where} cell_leakage_power",
                scalar(cell_group, "cell_leakage_power", where, units["leakage"]))
        for group in cell_group.get_groups("leakage_power"):
            when = text(single(group, "when", f"{where} leakage_power", required=False) or "")
            supply = text(single(group, "related_pg_pin", f"{where} leakage_power", required=False) or "")
            place = f"{where} leakage_power (when {when or 'none'})"
            add("leakage", (cell, "", "leakage_power", "", when, supply, "leakage_power"), place,
                scalar(group, "value", place, units["leakage"]))

        for pin_group in cell_group.get_groups("pin"):
            if len(pin_group.args) != 1:
                raise DiffError(f"{where}: a pin group has the arguments {pin_group.args!r}")
            pin = text(pin_group.args[0])
            if (cell, pin) in found.pins:
                raise DiffError(f"{where}: pin {pin} appears twice")
            found.pins.add((cell, pin))
            place = f"{where} pin {pin}"
            direction = text(single(pin_group, "direction", place, required=False) or "")

            # Capacitance
            for name in CAPACITANCES:
                if pin_group.get_attributes(name):
                    add("capacitance", (cell, pin, "pin", "", "", "", name), f"{place} {name}",
                        scalar(pin_group, name, place, units["capacitance"]))

            # Timing arcs
            for group in pin_group.get_groups("timing"):
                related = text(single(group, "related_pin", f"{place} timing", required=False) or "")
                sense = text(single(group, "timing_sense", f"{place} timing", required=False) or "")
                when = text(single(group, "when", f"{place} timing", required=False) or "")
                arc = f"{place} timing (related_pin {related or 'none'}, {sense or 'no sense'}, when {when or 'none'})"
                for table in group.groups:
                    name = table.group_name
                    if name not in TIMING_TABLES:
                        raise DiffError(f"{arc} holds a {name} table, which libdiff does not compare")
                    kind = TIMING_TABLES[name]
                    values, index_1, index_2 = read_table(table, templates, kind, 2, units, f"{arc} {name}")
                    add(kind, (cell, pin, "timing", related, when, sense, name), f"{arc} {name}", values, index_1,
                        index_2)

            # Internal power, hidden on an input pin
            for group in pin_group.get_groups("internal_power"):
                related = text(single(group, "related_pin", f"{place} internal_power", required=False) or "")
                supply = text(single(group, "related_pg_pin", f"{place} internal_power", required=False) or "")
                when = text(single(group, "when", f"{place} internal_power", required=False) or "")
                arc = f"{place} internal_power (related_pin {related or 'none'}, when {when or 'none'})"
                if direction not in ("input", "output"):
                    raise DiffError(f"{arc}: the pin's direction is {direction or 'missing'}, so its power "
                                    f"tables are neither energy nor hidden power")
                kind, axes = ("hidden", 1) if direction == "input" else ("energy", 2)
                for table in group.groups:
                    name = table.group_name
                    if name not in POWER_TABLES:
                        raise DiffError(f"{arc} holds a {name} table, which libdiff does not compare")
                    values, index_1, index_2 = read_table(table, templates, kind, axes, units, f"{arc} {name}")
                    add(kind, (cell, pin, "internal_power", related, when, supply, name), f"{arc} {name}", values,
                        index_1, index_2)

    counts = {kind: sum(table.kind == kind for table in found.tables.values()) for kind in KINDS}
    progress(f"{path}: {len(found.cells)} cells, " + ", ".join(f"{counts[kind]} {kind}" for kind in KINDS))
    return found


# Comparison

def bound(kind, old):
    magnitude = abs(old)
    if kind in ("delay", "slew"):
        return max(TABLE_FRACTION * magnitude, TIME_FLOOR_NS)
    if kind in ("energy", "hidden"):
        return max(TABLE_FRACTION * magnitude, ENERGY_FLOOR_PJ)
    return SCALAR_FRACTION * magnitude


def ratio(kind, old, new):
    limit = bound(kind, old)
    difference = abs(float(new) - float(old))
    if limit == 0:
        return 0.0 if difference == 0 else math.inf
    return difference / limit


def grid_key(value):
    return float(f"{value:.{DIGITS}g}")


def common_points(old_index, new_index):
    """Pairs (old position, new position) of the index values both grids hold."""
    position = {grid_key(value): count for count, value in enumerate(old_index)}
    return [(position[grid_key(value)], count) for count, value in enumerate(new_index)
            if grid_key(value) in position]


def inside(index, value):
    """The value clamped into the index, or None where it lies outside."""
    key = grid_key(value)
    if key < grid_key(index[0]) or key > grid_key(index[-1]):
        return None
    return min(max(value, index[0]), index[-1])


def compare_table(old, new, figure):
    """Add one matched pair to its kind's figure, and return why it cannot be compared if it cannot."""
    kind, label = old.kind, old.label
    if old.axes != new.axes:
        return f"{label}: the old table has {old.axes} indices and the new one {new.axes}"

    # Single values
    if old.axes == 0:
        found = ratio(kind, old.values, new.values)
        figure.common.offer(found, label)
        figure.interpolated.offer(found, label)
        figure.common_points += 1
        figure.interpolated_points += 1
        return None

    # Common grid points
    rows = common_points(old.index_1, new.index_1)
    if old.axes == 1:
        if len(rows) < LEAST_POINTS[1]:
            return f"{label}: {len(rows)} common index points, and a one-index table needs {LEAST_POINTS[1]}"
        for old_row, new_row in rows:
            figure.common.offer(ratio(kind, old.values[old_row], new.values[new_row]), label, old.index_1[old_row])
        figure.common_points += len(rows)
    else:
        columns = common_points(old.index_2, new.index_2)
        if len(rows) * len(columns) < LEAST_POINTS[2]:
            return (f"{label}: {len(rows)} by {len(columns)} common index points, and a table needs "
                    f"{LEAST_POINTS[2]} points")
        for old_row, new_row in rows:
            for old_column, new_column in columns:
                figure.common.offer(ratio(kind, old.values[old_row, old_column], new.values[new_row, new_column]),
                                    label, old.index_1[old_row], old.index_2[old_column])
        figure.common_points += len(rows) * len(columns)

    # New grid against the old table, interpolated inside the old grid only
    if old.axes == 1:
        index_2 = [0.0, 1.0]
        values = np.column_stack([old.values, old.values])
        points = [(row, None) for row in range(len(new.index_1))]
    else:
        index_2 = old.index_2
        values = old.values
        points = [(row, column) for row in range(len(new.index_1)) for column in range(len(new.index_2))]
    for row, column in points:
        slew = inside(old.index_1, new.index_1[row])
        load = 0.0 if column is None else inside(old.index_2, new.index_2[column])
        if slew is None or load is None:
            continue
        try:
            expected = interpolate(old.index_1, index_2, values, slew, load)
        except TableError as error:
            return f"{label}: the old table cannot be interpolated ({error})"
        found = new.values[row] if column is None else new.values[row, column]
        figure.interpolated.offer(ratio(kind, expected, found), label, new.index_1[row],
                                  None if column is None else new.index_2[column])
        figure.interpolated_points += 1
    return None


def group_label(key):
    cell, pin, group, related, when, qualifier, _ = key
    name = "/".join(part or "-" for part in (cell, pin, related, when))
    return f"{group} group {name}" + (f" ({qualifier})" if qualifier else "")


def missing_names(one, other):
    """Cells, pins, groups and tables of one library that the other lacks, each named once."""
    groups = {table.group for table in other.tables.values()}
    names = []
    for key, table in one.tables.items():
        if key in other.tables:
            continue
        cell, pin, group = key[:3]
        if cell not in other.cells:
            found = f"cell {cell}"
        elif pin and (cell, pin) not in other.pins:
            found = f"pin {cell}/{pin}"
        elif group in ("timing", "internal_power", "leakage_power") and table.group not in groups:
            found = group_label(key)
        else:
            found = f"table {table.label}"
        if found not in names:
            names.append(found)

    # Cells and pins without tables
    for cell in one.cells:
        if cell not in other.cells and f"cell {cell}" not in names:
            names.append(f"cell {cell}")
    for cell, pin in sorted(one.pins):
        if cell in other.cells and (cell, pin) not in other.pins and f"pin {cell}/{pin}" not in names:
            names.append(f"pin {cell}/{pin}")
    return names


def compare(old_path, new_path, progress=print):
    old = read_library(old_path, progress)
    new = read_library(new_path, progress)

    # Match by identity
    missing = [f"only in {old.path}: {name}" for name in missing_names(old, new)]
    missing += [f"only in {new.path}: {name}" for name in missing_names(new, old)]
    matched = [(table, new.tables[key]) for key, table in old.tables.items() if key in new.tables]
    progress(f"comparing {len(matched)} tables and values, {len(missing)} names in one library only")

    figures = {kind: Figure(kind) for kind in KINDS}
    problems = []
    for old_table, new_table in matched:
        figure = figures[old_table.kind]
        figure.tables += 1
        problem = compare_table(old_table, new_table, figure)
        if problem:
            problems.append(problem)
    return Report(figures, missing, problems)


def count(number, noun):
    return f"{number} {noun}" + (" is" if number == 1 else "s are")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkin.libdiff",
                                     description="Compare every table of two Liberty files written by elkin.")
    parser.add_argument("old", help="library of the earlier commit")
    parser.add_argument("new", help="library to compare with it")
    parser.add_argument("--allow-missing", action="store_true",
                        help="list cells, pins, groups and tables found in one library only, and compare the rest")
    options = parser.parse_args(argv)

    try:
        report = compare(options.old, options.new)
    except DiffError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1

    # List what only one library holds
    for name in report.missing:
        print(name)
    failures = []
    if report.missing and not options.allow_missing:
        failures.append(f"{count(len(report.missing), 'name')} found in one library only (--allow-missing "
                        f"compares the rest)")
    for problem in report.problems:
        print(f"cannot compare {problem}")
    if report.problems:
        failures.append(f"{count(len(report.problems), 'table')} cannot be compared")
    if failures:
        print(f"libdiff: no figures written, because {' and '.join(failures)}", file=sys.stderr)
        return 1

    for kind in KINDS:
        print(report.figures[kind].line())
    for kind in KINDS:
        print(report.figures[kind].figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
