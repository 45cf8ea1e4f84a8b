"""Liberty header and library writer"""

import itertools
import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

HEADER_KEYS = (
    "library_name",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNIT_PATTERNS = {
    "time_unit": r"(1|10|100)(fs|ps|ns|us|ms|s)",
    "voltage_unit": r"(1|10|100)(uV|mV|V)",
    "current_unit": r"(1|10|100)(pA|nA|uA|mA|A)",
    "pulling_resistance_unit": r"(1|10|100)(ohm|kohm|Mohm)",
    "leakage_power_unit": r"(1|10|100)(fW|pW|nW|uW|mW|W)",
}
CAPACITANCE_UNITS = ("ff", "pf")

THRESHOLD_KEYS = HEADER_KEYS[7:15]

POWER_PINS = (
    ("VPWR", "primary_power"),
    ("VGND", "primary_ground"),
    ("VPB", "nwell"),
    ("VNB", "pwell"),
)

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class HeaderError(ValueError):
    pass


# Kit header

def _header_text(path):
    lines = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines) + "}\n"
            lines.append(line)
    raise HeaderError(f"{path}: no cell group found, so the end of the library header is unknown")


def _plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise HeaderError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"{path}: Liberty file not found")

    # Parse the text ahead of the first cell
    try:
        library = parse_liberty(_header_text(path))
    except HeaderError:
        raise
    except Exception as error:
        raise HeaderError(f"{path}: header does not parse as a library group ({error})") from error
    if library.group_name != "library" or len(library.args) != 1:
        raise HeaderError(f"{path}: top group is {library.group_name}, not one library group")

    header = {"library_name": str(_plain(library.args[0]))}

    def single(key):
        values = library.get_attributes(key)
        if not values:
            raise HeaderError(f"{path}: {key} is missing from the library header")
        if len(values) > 1:
            raise HeaderError(f"{path}: {key} appears {len(values)} times in the library header")
        return values[0]

    # Read the unit strings
    for key, pattern in UNIT_PATTERNS.items():
        value = _plain(single(key))
        if not isinstance(value, str) or not re.fullmatch(pattern, value):
            raise HeaderError(f"{path}: {key} is {value!r}, not a Liberty unit")
        header[key] = value

    value = single("capacitive_load_unit")
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(f"{path}: capacitive_load_unit is {value!r}, not (value, unit)")
    scale = _number(path, "capacitive_load_unit", value[0])
    unit = _plain(value[1])
    if scale <= 0 or unit not in CAPACITANCE_UNITS:
        raise HeaderError(f"{path}: capacitive_load_unit is {value!r}, not (value, unit)")
    header["capacitive_load_unit"] = (scale, unit)

    # Read thresholds and slew derate
    for key in THRESHOLD_KEYS:
        value = _number(path, key, single(key))
        if not 0 < value < 100:
            raise HeaderError(f"{path}: {key} is {value}, outside 0 to 100 %")
        header[key] = value
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise HeaderError(
                f"{path}: slew_lower_threshold_pct_{edge} ({lower}) is not below "
                f"slew_upper_threshold_pct_{edge} ({upper})"
            )
    derate = _number(path, "slew_derate_from_library", single("slew_derate_from_library"))
    if not 0 < derate <= 1:
        raise HeaderError(f"{path}: slew_derate_from_library is {derate}, outside 0 to 1")
    header["slew_derate_from_library"] = derate

    return header


def threshold_fractions(header):
    fractions = {}
    for edge in ("rise", "fall"):
        fractions[edge] = {
            "input": header[f"input_threshold_pct_{edge}"] / 100.0,
            "output": header[f"output_threshold_pct_{edge}"] / 100.0,
            "slew_lower": header[f"slew_lower_threshold_pct_{edge}"] / 100.0,
            "slew_upper": header[f"slew_upper_threshold_pct_{edge}"] / 100.0,
        }
    return fractions


# Liberty boolean expressions

def parse_expression(text):
    """Parse a Liberty boolean expression into a nested tuple."""
    tokens = []
    for match in re.finditer(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()])|(\S))", text):
        name, constant, operator, other = match.groups()
        if other is not None:
            raise ValueError(f"expression {text!r} has the unexpected character {other!r}")
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("const", constant == "1"))
        elif operator is not None:
            tokens.append(("op", operator))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token is not None and (token[0] != "op" or token[1] in "!(")

    def unary():
        token = peek()
        if token is None:
            raise ValueError(f"expression {text!r} ends early")
        take()
        if token == ("op", "!"):
            node = ("not", unary())
        elif token == ("op", "("):
            node = either()
            if peek() != ("op", ")"):
                raise ValueError(f"expression {text!r} has an unclosed parenthesis")
            take()
        elif token[0] in ("name", "const"):
            node = token
        else:
            raise ValueError(f"expression {text!r} has {token[1]!r} where an operand belongs")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = unary()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, unary())
        return node

    def both():
        node = exclusive()
        while True:
            if peek() in (("op", "&"), ("op", "*")):
                take()
            elif not starts_operand(peek()):
                return node
            node = ("and", node, exclusive())

    def either():
        node = both()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            node = ("or", node, both())
        return node

    tree = either()
    if position != len(tokens):
        raise ValueError(f"expression {text!r} has trailing text")
    return tree


def expression_names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(expression_names(branch) for branch in tree[1:]))


def evaluate(tree, state):
    kind = tree[0]
    if kind == "name":
        return bool(state[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def input_states(inputs):
    for values in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, values))


def _state_text(state):
    return " ".join(f"{name}={int(value)}" for name, value in state.items())


# Cell checks

def _finite(where, value):
    if isinstance(value, bool):
        raise ValueError(f"{where} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{where} is {number}, not finite")
    return number


def _positive(where, value):
    number = _finite(where, value)
    if number <= 0:
        raise ValueError(f"{where} is {number}, not positive")
    return number


def _field(where, mapping, key):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where} is {type(mapping).__name__}, not a dict")
    if key not in mapping:
        raise ValueError(f"{where} has no {key}")
    return mapping[key]


def check_index(where, values, least):
    """Return an index as floats, strictly increasing and above its least value."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{where} must be a list of at least two values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{where} has a non-finite value")
    if not np.all(np.diff(array) > 0):
        raise ValueError(f"{where} is not strictly increasing: {array.tolist()}")
    if least is not None and array[0] <= least:
        raise ValueError(f"{where} starts at {array[0]}, which is not above {least}")
    return [float(value) for value in array]


def check_table(where, values, index_1, index_2, positive=False):
    """Return a table as rows of floats, with one row per index_1 and one column per index_2 value."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where} is not a rectangular table of numbers ({error})") from None
    shape = (len(index_1), len(index_2))
    if array.shape != shape:
        raise ValueError(f"{where} has shape {array.shape}, but its indexes give {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{where} has a non-finite value")
    if positive and not np.all(array > 0):
        raise ValueError(f"{where} has a value that is not positive")
    return [[float(value) for value in row] for row in array]


def _check_disjoint(message, held, pin, condition, inputs):
    """Refuse a condition that holds in a state where an earlier one of the same pin holds; None holds always."""
    for other_pin, other_when, other_condition in held:
        if other_pin != pin:
            continue
        for state in input_states(list(inputs)):
            if (condition is None or evaluate(condition, state)) and (
                other_condition is None or evaluate(other_condition, state)
            ):
                raise ValueError(f"{message} when {other_when} (both hold at {_state_text(state)})")


def _check_when(where, text, inputs):
    if not isinstance(text, str) or not text.strip():
        raise ValueError(f"{where} when is {text!r}, not a condition")
    try:
        tree = parse_expression(text)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None
    unknown = sorted(expression_names(tree) - set(inputs))
    if unknown:
        raise ValueError(f"{where} when {text!r} names {', '.join(unknown)}, not an input of the cell")
    return tree


def check_cell(cell):
    """Check one cell dict and return a normalised copy with floats and lists."""
    name = _field("cell", cell, "name")
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"cell name {name!r} is not a Liberty identifier")
    where = f"cell {name}"
    reserved = {pin for pin, _ in POWER_PINS}

    # Check pins
    inputs = _field(where, cell, "inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ValueError(f"{where} has no inputs")
    output = _field(where, cell, "output")
    for pin in list(inputs) + [output]:
        if not isinstance(pin, str) or not NAME.match(pin):
            raise ValueError(f"{where} pin {pin!r} is not a Liberty identifier")
        if pin in reserved:
            raise ValueError(f"{where} uses the supply name {pin} as a signal pin")
    if output in inputs:
        raise ValueError(f"{where} output {output} is also an input")
    pins = {}
    for pin, capacitance in inputs.items():
        pins[pin] = {
            key: _positive(f"{where} pin {pin} {key}", _field(f"{where} pin {pin}", capacitance, key))
            for key in ("rise_capacitance", "fall_capacitance")
        }

    function = _field(where, cell, "function")
    if not isinstance(function, str):
        raise ValueError(f"{where} function is {function!r}, not a string")
    try:
        tree = parse_expression(function)
    except ValueError as error:
        raise ValueError(f"{where} function: {error}") from None
    unknown = sorted(expression_names(tree) - set(inputs))
    if unknown:
        raise ValueError(f"{where} function {function!r} names {', '.join(unknown)}, not an input of the cell")

    checked = {
        "name": name,
        "area": _positive(f"{where} area", _field(where, cell, "area")),
        "function": function,
        "inputs": pins,
        "output": output,
        "max_capacitance": _positive(f"{where} max_capacitance", _field(where, cell, "max_capacitance")),
        "max_transition": _positive(f"{where} max_transition", _field(where, cell, "max_transition")),
    }

    # Check timing arcs
    arcs = _field(where, cell, "timing")
    if not isinstance(arcs, list) or not arcs:
        raise ValueError(f"{where} has no timing arcs")
    checked["timing"] = []
    timed = []
    for arc in arcs:
        related = _field(f"{where} timing", arc, "related_pin")
        arc_where = f"{where} timing from {related}"
        if related not in inputs:
            raise ValueError(f"{arc_where}: related_pin {related!r} is not an input of the cell")

        # Check that groups of one pin are told apart by disjoint whens
        when = arc.get("when")
        same = [done for done in checked["timing"] if done["related_pin"] == related]
        if same and (when is None or any(done.get("when") is None for done in same)):
            raise ValueError(f"{arc_where}: a second timing group for the same related_pin, where each needs a when")
        condition = None
        if when is not None:
            arc_where = f"{arc_where} when {when}"
            condition = _check_when(arc_where, when, inputs)
            if related in expression_names(condition):
                raise ValueError(f"{arc_where}: the when names its own related_pin")
            _check_disjoint(f"{arc_where} overlaps the group", timed, related, condition, inputs)
            timed.append((related, when, condition))
        sense = _field(arc_where, arc, "timing_sense")
        if sense not in TIMING_SENSES:
            raise ValueError(f"{arc_where}: timing_sense {sense!r} is not one of {', '.join(TIMING_SENSES)}")
        index_1 = check_index(f"{arc_where} index_1", _field(arc_where, arc, "index_1"), 0.0)
        index_2 = check_index(f"{arc_where} index_2", _field(arc_where, arc, "index_2"), None)
        if index_2[0] < 0:
            raise ValueError(f"{arc_where} index_2 starts at {index_2[0]}, a negative load")
        entry = {"related_pin": related, "timing_sense": sense, "index_1": index_1, "index_2": index_2}
        if when is not None:
            entry["when"] = when
            sdf_cond = _field(arc_where, arc, "sdf_cond")
            if not isinstance(sdf_cond, str) or not sdf_cond.strip() or '"' in sdf_cond:
                raise ValueError(f"{arc_where}: sdf_cond {sdf_cond!r} is not an SDF condition")
            entry["sdf_cond"] = sdf_cond
        for table in TIMING_TABLES:
            entry[table] = check_table(
                f"{arc_where} {table}", _field(arc_where, arc, table), index_1, index_2,
                positive=table.endswith("transition"),
            )
        checked["timing"].append(entry)

    # Check internal power, one entry per related pin and disjoint states
    entries = _field(where, cell, "internal_power")
    if not isinstance(entries, list):
        raise ValueError(f"{where} internal_power is not a list")
    checked["internal_power"] = []
    held = []
    for entry in entries:
        related = _field(f"{where} internal_power", entry, "related_pin")
        when = entry.get("when") if isinstance(entry, dict) else None
        entry_where = f"{where} internal_power from {related}" + (f" when {when}" if when is not None else "")
        if related not in inputs:
            raise ValueError(f"{entry_where}: related_pin {related!r} is not an input of the cell")
        condition = None if when is None else _check_when(entry_where, when, inputs)
        _check_disjoint(f"{entry_where}: duplicates the entry from {related}", held, related, condition, inputs)
        held.append((related, when, condition))
        index_1 = check_index(f"{entry_where} index_1", _field(entry_where, entry, "index_1"), 0.0)
        index_2 = check_index(f"{entry_where} index_2", _field(entry_where, entry, "index_2"), None)
        if index_2[0] < 0:
            raise ValueError(f"{entry_where} index_2 starts at {index_2[0]}, a negative load")
        normal = {"related_pin": related, "when": when, "index_1": index_1, "index_2": index_2}
        for table in POWER_TABLES:
            normal[table] = check_table(f"{entry_where} {table}", _field(entry_where, entry, table), index_1, index_2)
        checked["internal_power"].append(normal)

    # Check hidden power, one table pair per input pin and side state, each state held by one when
    hidden = cell.get("hidden_power", [])
    if not isinstance(hidden, list):
        raise ValueError(f"{where} hidden_power is not a list")
    checked["hidden_power"] = []
    held = []
    for entry in hidden:
        pin = _field(f"{where} hidden_power", entry, "related_pin")
        when = _field(f"{where} hidden_power", entry, "when")
        entry_where = f"{where} hidden power of {pin} when {when}"
        if pin not in inputs:
            raise ValueError(f"{entry_where}: {pin!r} is not an input of the cell")
        condition = _check_when(entry_where, when, inputs)
        _check_disjoint(f"{entry_where}: duplicates the table", held, pin, condition, inputs)
        held.append((pin, when, condition))
        index_1 = check_index(f"{entry_where} index_1", _field(entry_where, entry, "index_1"), 0.0)
        normal = {"related_pin": pin, "when": when, "index_1": index_1}
        for table in POWER_TABLES:
            normal[table] = check_table(f"{entry_where} {table}", [_field(entry_where, entry, table)], [0.0],
                                        index_1)[0]
        checked["hidden_power"].append(normal)

    # Check leakage covers every input state exactly once
    states = _field(where, cell, "leakage")
    if not isinstance(states, list) or not states:
        raise ValueError(f"{where} has no leakage states")
    checked["leakage"] = []
    conditions = []
    for state in states:
        when = _field(f"{where} leakage", state, "when")
        state_where = f"{where} leakage when {when}"
        conditions.append((when, _check_when(state_where, when, inputs)))
        value = _finite(f"{state_where} value", _field(state_where, state, "value"))
        if value < 0:
            raise ValueError(f"{state_where} value is {value}, a negative leakage")
        checked["leakage"].append({"when": when, "value": value})
    for state in input_states(list(inputs)):
        holding = [when for when, condition in conditions if evaluate(condition, state)]
        if len(holding) != 1:
            found = ", ".join(holding) if holding else "none"
            raise ValueError(
                f"{where} leakage: input state {_state_text(state)} must match exactly one when, matches {found}"
            )

    return checked


# Number and text formatting

def format_number(value):
    """Format a value with eight significant figures, so femtojoule energies in pJ keep their digits."""
    text = f"{float(value):.8g}"
    return "0" if text == "-0" else text


def _index_text(values):
    return ", ".join(format_number(value) for value in values)


def operating_conditions_name(corner):
    temperature = _finite("corner temp", corner["temp"])
    vdd = _positive("corner vdd", corner["vdd"])
    if temperature != round(temperature):
        raise ValueError(f"corner temp {temperature} is not a whole number of degrees")
    degrees = int(round(temperature))
    volts = f"{vdd:.2f}".replace(".", "v")

    # Follow the kit file names (tt_025C_1v80, ss_n40C_1v60)
    degrees_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{corner['name']}_{degrees_text}C_{volts}"


def _check_header(header):
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise ValueError(f"header has no {', '.join(missing)}")
    for key in UNIT_PATTERNS:
        if not isinstance(header[key], str) or not re.fullmatch(UNIT_PATTERNS[key], header[key]):
            raise ValueError(f"header {key} is {header[key]!r}, not a Liberty unit")
    scale, unit = header["capacitive_load_unit"]
    if unit not in CAPACITANCE_UNITS:
        raise ValueError(f"header capacitive_load_unit unit is {unit!r}")
    _positive("header capacitive_load_unit", scale)
    for key in THRESHOLD_KEYS + ("slew_derate_from_library",):
        _finite(f"header {key}", header[key])


def _check_corner(corner):
    for key in ("name", "vdd", "temp", "gmin"):
        _field("corner", corner, key)
    if not isinstance(corner["name"], str) or not NAME.match(corner["name"]):
        raise ValueError(f"corner name {corner['name']!r} is not an identifier")
    _positive("corner gmin", corner["gmin"])
    operating_conditions_name(corner)


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def vector(self, kind, template, index_1, values):
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{_index_text(index_1)}");')
        self.line(f'values ("{_index_text(values)}");')
        self.close()

    def table(self, kind, template, index_1, index_2, values):
        self.open(f"{kind} ({template})")
        self.line(f'index_1 ("{_index_text(index_1)}");')
        self.line(f'index_2 ("{_index_text(index_2)}");')
        rows = [f'"{_index_text(row)}"' for row in values]
        pad = " " * len("values (")
        self.line("values (" + (", \\\n" + "  " * self.depth + pad).join(rows) + ");")
        self.close()


def _templates(cells, group, prefix):
    names = {}
    for cell in cells:
        for entry in cell[group]:
            key = (_index_text(entry["index_1"]), _index_text(entry["index_2"]))
            if key not in names:
                rows, columns = len(entry["index_1"]), len(entry["index_2"])
                names[key] = f"{prefix}_{rows}x{columns}_{len(names) + 1}"
    return names


def library_text(header, corner, cells, note, library_name=None):
    _check_header(header)
    _check_corner(corner)
    if not isinstance(note, str) or "*/" in note or "/*" in note:
        raise ValueError(f"note {note!r} must be a string without comment delimiters")
    name = library_name if library_name is not None else f"elkin_{corner['name']}"
    if not isinstance(name, str) or not NAME.match(name):
        raise ValueError(f"library name {name!r} is not a Liberty identifier")
    if not cells:
        raise ValueError("no cells to write")
    checked = [check_cell(cell) for cell in cells]
    seen = set()
    for cell in checked:
        if cell["name"] in seen:
            raise ValueError(f"cell {cell['name']} appears twice")
        seen.add(cell["name"])

    vdd = float(corner["vdd"])
    conditions = operating_conditions_name(corner)
    delay_templates = _templates(checked, "timing", "delay")
    power_templates = _templates(checked, "internal_power", "energy")
    hidden_templates = {}
    for cell in checked:
        for entry in cell["hidden_power"]:
            key = _index_text(entry["index_1"])
            if key not in hidden_templates:
                hidden_templates[key] = f"hidden_energy_{len(entry['index_1'])}_{len(hidden_templates) + 1}"
    out = _Writer()

    # Write the library attributes
    note_lines = [line.rstrip() for line in note.splitlines()] or [""]
    out.line("/* Generated by elkin lib.")
    for text in note_lines:
        out.line(f"   {text}".rstrip())
    out.line("*/")
    out.open(f"library ({name})")
    out.line(f'comment : "Leakage power is measured at gmin = {format_number(corner["gmin"])} S";')
    out.line("delay_model : table_lookup;")
    for key in UNIT_PATTERNS:
        out.line(f'{key} : "{header[key]}";')
    scale, unit = header["capacitive_load_unit"]
    out.line(f"capacitive_load_unit ({format_number(scale)}, {unit});")
    for key in THRESHOLD_KEYS + ("slew_derate_from_library",):
        out.line(f"{key} : {format_number(header[key])};")
    # Place-and-route repairs against this, so it is the lowest top of any cell's slew axis
    out.line(f"default_max_transition : {format_number(min(cell['max_transition'] for cell in checked))};")
    out.line("nom_process : 1;")
    out.line(f"nom_voltage : {format_number(vdd)};")
    out.line(f"nom_temperature : {format_number(corner['temp'])};")
    out.open(f"operating_conditions ({conditions})")
    out.line("process : 1;")
    out.line(f"voltage : {format_number(vdd)};")
    out.line(f"temperature : {format_number(corner['temp'])};")
    out.close()
    out.line(f"default_operating_conditions : {conditions};")
    for pin, kind in POWER_PINS:
        level = vdd if kind in ("primary_power", "nwell") else 0.0
        out.line(f"voltage_map ({pin}, {format_number(level)});")

    # Write table templates
    for (index_1, index_2), template in delay_templates.items():
        out.open(f"lu_table_template ({template})")
        out.line("variable_1 : input_net_transition;")
        out.line("variable_2 : total_output_net_capacitance;")
        out.line(f'index_1 ("{index_1}");')
        out.line(f'index_2 ("{index_2}");')
        out.close()
    for (index_1, index_2), template in power_templates.items():
        out.open(f"power_lut_template ({template})")
        out.line("variable_1 : input_transition_time;")
        out.line("variable_2 : total_output_net_capacitance;")
        out.line(f'index_1 ("{index_1}");')
        out.line(f'index_2 ("{index_2}");')
        out.close()
    for index_1, template in hidden_templates.items():
        out.open(f"power_lut_template ({template})")
        out.line("variable_1 : input_transition_time;")
        out.line(f'index_1 ("{index_1}");')
        out.close()

    for cell in checked:
        out.open(f"cell ({cell['name']})")
        out.line(f"area : {format_number(cell['area'])};")

        # Write leakage per state
        mean = sum(state["value"] for state in cell["leakage"]) / len(cell["leakage"])
        out.line(f"cell_leakage_power : {format_number(mean)};")
        for state in cell["leakage"]:
            out.open("leakage_power ()")
            out.line(f'when : "{state["when"]}";')
            out.line(f"value : {format_number(state['value'])};")
            out.close()

        # Write supply pins
        for pin, kind in POWER_PINS:
            out.open(f"pg_pin ({pin})")
            out.line(f"voltage_name : {pin};")
            out.line(f"pg_type : {kind};")
            out.close()

        # Write input pins
        for pin, capacitance in cell["inputs"].items():
            rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
            out.open(f"pin ({pin})")
            out.line("direction : input;")
            out.line("related_power_pin : VPWR;")
            out.line("related_ground_pin : VGND;")
            out.line(f"capacitance : {format_number((rise + fall) / 2)};")
            out.line(f"rise_capacitance : {format_number(rise)};")
            out.line(f"fall_capacitance : {format_number(fall)};")
            for entry in cell["hidden_power"]:
                if entry["related_pin"] != pin:
                    continue
                template = hidden_templates[_index_text(entry["index_1"])]
                out.open("internal_power ()")
                out.line("related_pg_pin : VPWR;")
                out.line(f'when : "{entry["when"]}";')
                for table in POWER_TABLES:
                    out.vector(table, template, entry["index_1"], entry[table])
                out.close()
            out.close()

        # Write the output pin with its arcs
        out.open(f"pin ({cell['output']})")
        out.line("direction : output;")
        out.line("related_power_pin : VPWR;")
        out.line("related_ground_pin : VGND;")
        out.line(f'function : "{cell["function"]}";')
        out.line(f"max_capacitance : {format_number(cell['max_capacitance'])};")
        out.line(f"max_transition : {format_number(cell['max_transition'])};")
        for arc in cell["timing"]:
            template = delay_templates[(_index_text(arc["index_1"]), _index_text(arc["index_2"]))]
            out.open("timing ()")
            out.line(f"related_pin : {arc['related_pin']};")
            out.line("timing_type : combinational;")
            out.line(f"timing_sense : {arc['timing_sense']};")
            if "when" in arc:
                out.line(f'when : "{arc["when"]}";')
                out.line(f'sdf_cond : "{arc["sdf_cond"]}";')
            for table in TIMING_TABLES:
                out.table(table, template, arc["index_1"], arc["index_2"], arc[table])
            out.close()
        for entry in cell["internal_power"]:
            template = power_templates[(_index_text(entry["index_1"]), _index_text(entry["index_2"]))]
            out.open("internal_power ()")
            out.line(f"related_pin : {entry['related_pin']};")
            out.line("related_pg_pin : VPWR;")
            if entry["when"] is not None:
                out.line(f'when : "{entry["when"]}";')
            for table in POWER_TABLES:
                out.table(table, template, entry["index_1"], entry["index_2"], entry[table])
            out.close()
        out.close()

        out.close()
    out.close()
    return "\n".join(out.lines) + "\n"


def write_library(path, header, corner, cells, note, library_name=None):
    text = library_text(header, corner, cells, note, library_name=library_name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii", newline="\n")
    return path
