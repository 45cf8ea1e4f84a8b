"""Verilog cell models"""

import re
from pathlib import Path

from elkin.liberty import (
    NAME,
    POWER_PINS,
    TIMING_SENSES,
    check_index,
    check_table,
    evaluate,
    expression_names,
    input_states,
    parse_expression,
)


def parse_verilog_expression(text):
    """Parse a one-bit Verilog expression (~ ! & && ^ | || ?: and 1'b0/1'b1) into a nested tuple."""
    tokens = []
    pattern = r"\s*(?:(1'[bB][01])|([A-Za-z_][A-Za-z0-9_]*)|(&&|\|\||[~!&|^?:()])|(\S))"
    for match in re.finditer(pattern, text):
        constant, name, operator, other = match.groups()
        if other is not None:
            raise ValueError(f"Verilog expression {text!r} has the unexpected character {other!r}")
        if constant is not None:
            tokens.append(("const", constant[-1] == "1"))
        elif name is not None:
            tokens.append(("name", name))
        elif operator is not None:
            tokens.append(("op", operator))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def expect(operator):
        if peek() != ("op", operator):
            raise ValueError(f"Verilog expression {text!r} is missing {operator!r}")
        take()

    def unary():
        token = peek()
        if token is None:
            raise ValueError(f"Verilog expression {text!r} ends early")
        take()
        if token in (("op", "~"), ("op", "!")):
            return ("not", unary())
        if token == ("op", "("):
            node = conditional()
            expect(")")
            return node
        if token[0] in ("name", "const"):
            return token
        raise ValueError(f"Verilog expression {text!r} has {token[1]!r} where an operand belongs")

    def binary(operator, kind, lower):
        def level():
            node = lower()
            while peek() == ("op", operator):
                take()
                node = (kind, node, lower())
            return node
        return level

    both = binary("&", "and", unary)
    exclusive = binary("^", "xor", both)
    either = binary("|", "or", exclusive)
    logical_and = binary("&&", "and", either)
    logical_or = binary("||", "or", logical_and)

    def conditional():
        node = logical_or()
        if peek() != ("op", "?"):
            return node
        take()
        high = conditional()
        expect(":")
        low = conditional()
        return ("or", ("and", node, high), ("and", ("not", node), low))

    tree = conditional()
    if position != len(tokens):
        raise ValueError(f"Verilog expression {text!r} has trailing text")
    return tree


def _check_logic(cell):
    name, inputs = cell["name"], list(cell["inputs"])
    try:
        liberty_tree = parse_expression(cell["function"])
        verilog_tree = parse_verilog_expression(cell["verilog_function"])
    except ValueError as error:
        raise ValueError(f"cell {name}: {error}") from None
    unknown = sorted(expression_names(verilog_tree) - set(inputs))
    if unknown:
        raise ValueError(f"cell {name} verilog_function names {', '.join(unknown)}, not an input of the cell")

    # Compare both functions over every input state
    for state in input_states(inputs):
        if evaluate(liberty_tree, state) != evaluate(verilog_tree, state):
            values = " ".join(f"{pin}={int(value)}" for pin, value in state.items())
            raise ValueError(
                f"cell {name}: verilog_function {cell['verilog_function']!r} and function "
                f"{cell['function']!r} differ at {values}"
            )


def _middle(table):
    return table[len(table) // 2][len(table[0]) // 2]


def specify_delays(cell):
    """Return (related_pin, rise, fall) per input, in ns, from the middle entry of each delay table.

    A pin with a timing group per side state takes the slowest state's entry, because one module path
    stands for every state.
    """
    paths = {}
    for arc in cell["timing"]:
        related = arc["related_pin"]
        where = f"cell {cell['name']} timing from {related}"
        if related not in cell["inputs"]:
            raise ValueError(f"{where}: related_pin {related!r} is not an input of the cell")
        if arc["timing_sense"] not in TIMING_SENSES:
            raise ValueError(f"{where}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(TIMING_SENSES)}")
        index_1 = check_index(f"{where} index_1", arc["index_1"], 0.0)
        index_2 = check_index(f"{where} index_2", arc["index_2"], None)
        delays = []
        for table in ("cell_rise", "cell_fall"):
            value = _middle(check_table(f"{where} {table}", arc[table], index_1, index_2))
            if round(value, 3) < 0:
                raise ValueError(f"{where} {table} middle entry is {value} ns, a negative path delay")
            delays.append(value)
        rise, fall = paths.get(related, (delays[0], delays[1]))
        paths[related] = (max(rise, delays[0]), max(fall, delays[1]))
    return [(related, rise, fall) for related, (rise, fall) in paths.items()]


def _delay_text(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def verilog_text(cell, generator_line):
    for key in ("name", "inputs", "output", "function", "verilog_function", "timing"):
        if key not in cell:
            raise ValueError(f"cell {cell.get('name', '?')} has no {key}")
    if not isinstance(generator_line, str) or not generator_line.strip() or "\n" in generator_line:
        raise ValueError(f"generator line {generator_line!r} must be one non-empty line")
    name, output = cell["name"], cell["output"]
    inputs = list(cell["inputs"])
    supplies = [pin for pin, _ in POWER_PINS]
    for pin in [name, output] + inputs:
        if not isinstance(pin, str) or not NAME.match(pin):
            raise ValueError(f"cell {name}: {pin!r} is not a Verilog identifier")
    if output in inputs or set(supplies) & set(inputs + [output]):
        raise ValueError(f"cell {name}: signal pins {inputs + [output]} clash with each other or a supply")
    if not cell["timing"]:
        raise ValueError(f"cell {name} has no timing arcs")
    _check_logic(cell)
    paths = specify_delays(cell)

    lines = [
        f"// Generated by {generator_line.strip()}",
        "`timescale 1ns/1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {name} (",
    ]

    # Declare ports, with supplies only under USE_POWER_PINS
    lines += [f"    {pin}," for pin in inputs]
    lines.append(f"    {output}")
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    , {pin}" for pin in supplies]
    lines.append("`endif")
    lines.append(");")
    lines += [f"    input  {pin};" for pin in inputs]
    lines.append(f"    output {output};")
    lines.append("")
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    input  {pin};" for pin in supplies]
    lines.append("`else")
    for pin, kind in POWER_PINS:
        net = "supply1" if kind in ("primary_power", "nwell") else "supply0"
        lines.append(f"    {net} {pin};")
    lines.append("`endif")
    lines.append("")

    # Add the function and its path delays
    lines.append(f"    assign {output} = {cell['verilog_function'].strip()};")
    lines.append("")
    lines.append("    specify")
    for related, rise, fall in paths:
        lines.append(f"        ({related} => {output}) = ({_delay_text(rise)}, {_delay_text(fall)});")
    lines.append("    endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    lines.append("")
    lines.append("`default_nettype wire")
    return "\n".join(lines) + "\n"


def write_verilog(path, cell, generator_line):
    text = verilog_text(cell, generator_line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii", newline="\n")
    return path


def ring_text(ring, generator_line, output="Y"):
    """A ring as a structural netlist of its cell, with its side inputs as ports.

    The side inputs are ports, not 1'b0/1'b1 ties, so that OpenSTA holds them by case analysis
    and keeps the slews flowing round the loop (design review R23).
    """
    if not isinstance(generator_line, str) or not generator_line.strip() or "\n" in generator_line:
        raise ValueError(f"generator line {generator_line!r} must be one non-empty line")
    for word in (ring.name, ring.cell, ring.pin, output, *ring.sides):
        if not isinstance(word, str) or not NAME.match(word):
            raise ValueError(f"ring {ring.name}: {word!r} is not a Verilog identifier")
    nodes = [f"y{index}" for index in range(ring.stages)]
    sides = list(ring.sides)
    lines = [f"// Generated by {generator_line.strip()}", "",
             f"module {ring.name} ({', '.join(sides)});"]
    lines += [f"  input {side};" for side in sides]
    lines.append(f"  wire {', '.join(nodes)};")
    opened = [f"open{index}_{copy}" for index in range(ring.stages) for copy in range(1, ring.fanout)]
    if opened:
        lines.append(f"  wire {', '.join(opened)};")
    lines.append("")

    # Stage k is driven by the node before it and drives y{k}, as in the direct deck
    def connection(source, target):
        pins = [f".{ring.pin}({source})"] + [f".{side}({side})" for side in sides] + [f".{output}({target})"]
        return ", ".join(pins)

    for index in range(ring.stages):
        lines.append(f"  {ring.cell} x{index} ({connection(nodes[index - 1], nodes[index])});")
    for index in range(ring.stages):
        for copy in range(1, ring.fanout):
            lines.append(f"  {ring.cell} xload{index}_{copy} ({connection(nodes[index], f'open{index}_{copy}')});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
