"""Liberty header and writer tests"""

import copy
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from elkin.liberty import (
    HeaderError,
    evaluate,
    input_states,
    operating_conditions_name,
    parse_expression,
    read_header,
    threshold_fractions,
    write_library,
)

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0, "gmin": 1e-12}
NOTE = "run 2000-01-01T00:00 commit 0000000 configuration 0123abcd"
UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
NUMBER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


def kit_liberty():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit Liberty cannot be read"
    path = Path(os.path.expandvars(KIT_LIBERTY))
    assert path.is_file(), f"kit Liberty {path} not found"
    return path


def kit_header_lines():
    lines = []
    with open(kit_liberty()) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return lines
            lines.append(line)
    raise AssertionError("kit Liberty has no cell group")


def regex_value(lines, key):
    """Read one simple attribute from the raw header text."""
    found = [match.group(1) for line in lines if (match := re.match(rf'\s*{key}\s*:\s*"?([^";]*?)"?\s*;', line))]
    assert len(found) == 1, f"{key} found {len(found)} times in the kit header text"
    return found[0]


def header_variant(tmp_path, lines, name="variant.lib"):
    path = tmp_path / name
    path.write_text("".join(lines) + '    cell ("probe") {\n    }\n}\n')
    return path


def replace_line(lines, key, new):
    hits = [number for number, line in enumerate(lines) if re.match(rf"\s*{key}\b", line)]
    assert len(hits) == 1, f"{key} found {len(hits)} times"
    changed = list(lines)
    changed[hits[0]] = new + "\n"
    return changed


def synthetic_cells():
    return json.loads((CASES / "synthetic_cells.json").read_text())["cells"]


def close(a, b):
    return math.isclose(float(a), float(b), rel_tol=1e-5, abs_tol=0.0)


# Kit header

def test_header_matches_kit_text():
    path = kit_liberty()
    lines = kit_header_lines()
    header = read_header(path)
    print(f"read {len(lines)} header lines of {path.name}")

    assert set(header) == {"library_name", "capacitive_load_unit", *UNIT_KEYS, *NUMBER_KEYS}
    name = re.match(r'\s*library\s*\(\s*"?([^")]+)"?\s*\)', lines[0]).group(1)
    print(f"library_name: {header['library_name']} against {name}")
    assert header["library_name"] == name

    for key in UNIT_KEYS:
        print(f"{key}: {header[key]} against {regex_value(lines, key)}")
        assert header[key] == regex_value(lines, key)
    text = "".join(lines)
    match = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    print(f"capacitive_load_unit: {header['capacitive_load_unit']} against {match.groups()}")
    assert header["capacitive_load_unit"] == (float(match.group(1)), match.group(2))
    for key in NUMBER_KEYS:
        print(f"{key}: {header[key]} against {regex_value(lines, key)}")
        assert header[key] == float(regex_value(lines, key))


def test_threshold_fractions_follow_header():
    lines = kit_header_lines()
    fractions = threshold_fractions(read_header(kit_liberty()))
    for edge in ("rise", "fall"):
        expected = {
            "input": float(regex_value(lines, f"input_threshold_pct_{edge}")) / 100,
            "output": float(regex_value(lines, f"output_threshold_pct_{edge}")) / 100,
            "slew_lower": float(regex_value(lines, f"slew_lower_threshold_pct_{edge}")) / 100,
            "slew_upper": float(regex_value(lines, f"slew_upper_threshold_pct_{edge}")) / 100,
        }
        print(f"{edge}: {fractions[edge]} against {expected}")
        assert fractions[edge] == pytest.approx(expected, rel=1e-12)


def test_header_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    print(f"reading {path}")
    with pytest.raises(HeaderError, match=re.escape(str(path))):
        read_header(path)


def test_header_truncated_before_units(tmp_path):
    lines = kit_header_lines()
    cut = next(number for number, line in enumerate(lines) if re.match(r"\s*time_unit\b", line))
    path = header_variant(tmp_path, lines[:cut])
    print(f"header cut at line {cut + 1}, before time_unit")
    with pytest.raises(HeaderError, match=r"time_unit is missing") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_header_without_library_or_cell(tmp_path):
    path = tmp_path / "cell_only.lib"
    path.write_text('cell ("probe") {\n}\n')
    print("file holding only a cell group")
    with pytest.raises(HeaderError, match=re.escape(str(path))):
        read_header(path)

    path = tmp_path / "no_cell.lib"
    path.write_text("".join(kit_header_lines()) + "}\n")
    print("file holding a library with no cell group")
    with pytest.raises(HeaderError, match="no cell group"):
        read_header(path)


GARBLED = [
    ("time_unit", '    time_unit : "1 nanosecond";'),
    ("time_unit", "    time_unit : 1.5ns;"),
    ("leakage_power_unit", '    leakage_power_unit : "1nJ";'),
    ("capacitive_load_unit", '    capacitive_load_unit(1.0000000000, "parsec");'),
    ("capacitive_load_unit", "    capacitive_load_unit(1.0000000000);"),
    ("input_threshold_pct_rise", "    input_threshold_pct_rise : fifty;"),
    ("input_threshold_pct_rise", '    input_threshold_pct_rise : "50";'),
    ("output_threshold_pct_fall", "    output_threshold_pct_fall : 100;"),
    ("output_threshold_pct_fall", "    output_threshold_pct_fall : 0;"),
    ("slew_lower_threshold_pct_rise", "    slew_lower_threshold_pct_rise : 80;"),
    ("slew_derate_from_library", "    slew_derate_from_library : 1.001;"),
    ("slew_derate_from_library", "    slew_derate_from_library : 0;"),
]


@pytest.mark.parametrize("key,line", GARBLED, ids=[f"{key}={line.split(':')[-1].strip()}" for key, line in GARBLED])
def test_header_garbled_value(tmp_path, key, line):
    lines = replace_line(kit_header_lines(), key, line)
    path = header_variant(tmp_path, lines)
    print(f"garbled {key}: {line.strip()}")
    with pytest.raises(HeaderError, match=key) as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_header_duplicate_key(tmp_path):
    lines = kit_header_lines()
    at = next(number for number, line in enumerate(lines) if re.match(r"\s*time_unit\b", line))
    path = header_variant(tmp_path, lines[: at + 1] + ['    time_unit : "1ps";\n'] + lines[at + 1:])
    print("time_unit given twice")
    with pytest.raises(HeaderError, match="time_unit appears 2 times"):
        read_header(path)


# Boolean expressions

@pytest.mark.parametrize(
    "text,expected",
    [
        ("!(A&B&C)", lambda s: not (s["A"] and s["B"] and s["C"])),
        ("A B + C'", lambda s: (s["A"] and s["B"]) or not s["C"]),
        ("A^B&C", lambda s: (s["A"] != s["B"]) and s["C"]),
        ("(C&B) | (!C&A)", lambda s: s["B"] if s["C"] else s["A"]),
        ("A|1", lambda s: True),
    ],
    ids=lambda value: value if isinstance(value, str) else "",
)
def test_expression_truth_tables(text, expected):
    tree = parse_expression(text)
    print(f"truth table of {text}")
    for state in input_states(["A", "B", "C"]):
        assert evaluate(tree, state) == expected(state), state


@pytest.mark.parametrize("text", ["A&", "(A|B", "A?B:C", "A&&B", ""])
def test_expression_garbled(text):
    print(f"garbled expression {text!r}")
    with pytest.raises(ValueError):
        parse_expression(text)


@pytest.mark.parametrize(
    "corner,expected",
    [
        ({"name": "tt", "vdd": 1.8, "temp": 25.0}, "tt_025C_1v80"),
        ({"name": "ss", "vdd": 1.6, "temp": 100}, "ss_100C_1v60"),
        ({"name": "ss", "vdd": 1.6, "temp": -40}, "ss_n40C_1v60"),
    ],
)
def test_operating_conditions_name(corner, expected):
    print(f"{corner} is named {expected}")
    assert operating_conditions_name(corner) == expected


def test_operating_conditions_name_refuses_fraction():
    with pytest.raises(ValueError, match="whole number"):
        operating_conditions_name({"name": "tt", "vdd": 1.8, "temp": 25.5})


# Library writer

def written_library(tmp_path, cells=None, **options):
    header = read_header(kit_liberty())
    path = tmp_path / "elkin_tt.lib"
    write_library(path, header, CORNER, synthetic_cells() if cells is None else cells, NOTE, **options)
    return header, path


def assert_table(group, expected_index_1, expected_index_2, expected, templates):
    template = templates[str(group.args[0])]
    index_1 = group.get_array("index_1")[0]
    index_2 = group.get_array("index_2")[0]
    values = group.get_array("values")
    assert all(close(a, b) for a, b in zip(index_1, expected_index_1)) and len(index_1) == len(expected_index_1)
    assert all(close(a, b) for a, b in zip(index_2, expected_index_2)) and len(index_2) == len(expected_index_2)
    assert list(template.get_array("index_1")[0]) == list(index_1)
    assert list(template.get_array("index_2")[0]) == list(index_2)
    assert values.shape == (len(expected_index_1), len(expected_index_2))
    for row, expected_row in zip(values, expected):
        for value, expected_value in zip(row, expected_row):
            assert close(value, expected_value), f"{group.group_name}: {value} against {expected_value}"


def test_library_round_trip(tmp_path):
    header, path = written_library(tmp_path)
    text = path.read_text()
    library = parse_liberty(text)
    cells = synthetic_cells()
    print(f"wrote {path.name}, {len(text.splitlines())} lines, and parsed it back")

    print("checking the leading comment, library name, units and thresholds")
    assert text.startswith("/*") and "elkin lib" in text.split("*/")[0] and NOTE in text.split("*/")[0]
    assert library.group_name == "library" and str(library.args[0]) == "elkin_tt"
    assert library["delay_model"] == "table_lookup"
    for key in UNIT_KEYS:
        assert library[key] == header[key], key
    scale, unit = library["capacitive_load_unit"]
    assert (float(scale), str(unit)) == header["capacitive_load_unit"]
    for key in NUMBER_KEYS:
        assert close(library[key], header[key]), key

    print("checking nominal and operating conditions, voltage maps and the gmin comment")
    assert close(library["nom_process"], 1)
    assert close(library["nom_voltage"], CORNER["vdd"])
    assert close(library["nom_temperature"], CORNER["temp"])
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1 and str(conditions[0].args[0]) == "tt_025C_1v80"
    assert close(conditions[0]["voltage"], 1.8) and close(conditions[0]["temperature"], 25)
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    maps = {str(name): float(value) for name, value in library.get_attributes("voltage_map")}
    assert maps == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}
    assert "1e-12" in str(library["comment"])

    print("checking table templates")
    delay_templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    power_templates = {str(group.args[0]): group for group in library.get_groups("power_lut_template")}
    assert len(delay_templates) == 2 and len(power_templates) == 2
    for group in delay_templates.values():
        assert group["variable_1"] == "input_net_transition"
        assert group["variable_2"] == "total_output_net_capacitance"
    for group in power_templates.values():
        assert group["variable_1"] == "input_transition_time"
        assert group["variable_2"] == "total_output_net_capacitance"

    for cell in cells:
        print(f"checking cell {cell['name']}")
        group = library.get_group("cell", cell["name"])
        assert close(group["area"], cell["area"])
        mean = sum(state["value"] for state in cell["leakage"]) / len(cell["leakage"])
        assert close(group["cell_leakage_power"], mean)
        leakage = {str(item["when"].value): item["value"] for item in group.get_groups("leakage_power")}
        assert len(leakage) == len(cell["leakage"])
        for state in cell["leakage"]:
            assert close(leakage[state["when"]], state["value"]), state["when"]

        supplies = {str(pin.args[0]): (pin["pg_type"], pin["voltage_name"]) for pin in group.get_groups("pg_pin")}
        assert supplies == {
            "VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
            "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB"),
        }

        pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
        assert list(pins) == list(cell["inputs"]) + [cell["output"]]
        for name, pin in pins.items():
            assert pin["related_power_pin"] == "VPWR" and pin["related_ground_pin"] == "VGND", name
        for name, capacitance in cell["inputs"].items():
            pin = pins[name]
            assert pin["direction"] == "input"
            assert close(pin["rise_capacitance"], capacitance["rise_capacitance"])
            assert close(pin["fall_capacitance"], capacitance["fall_capacitance"])
            average = (capacitance["rise_capacitance"] + capacitance["fall_capacitance"]) / 2
            assert close(pin["capacitance"], average)

        output = pins[cell["output"]]
        assert output["direction"] == "output"
        assert output["function"] == cell["function"]
        assert close(output["max_capacitance"], cell["max_capacitance"])
        assert close(output["max_transition"], cell["max_transition"])
        assert close(output["max_transition"], cell["timing"][0]["index_1"][-1])

        timings = output.get_groups("timing")
        assert len(timings) == len(cell["timing"])
        for timing, arc in zip(timings, cell["timing"]):
            assert timing["related_pin"] == arc["related_pin"]
            assert timing["timing_type"] == "combinational"
            assert timing["timing_sense"] == arc["timing_sense"]
            for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                assert_table(timing.get_group(table), arc["index_1"], arc["index_2"], arc[table], delay_templates)

        powers = output.get_groups("internal_power")
        assert len(powers) == len(cell["internal_power"])
        for power, entry in zip(powers, cell["internal_power"]):
            assert power["related_pin"] == entry["related_pin"]
            assert power["related_pg_pin"] == "VPWR"
            if entry["when"] is None:
                assert power.get("when") is None
            else:
                assert power["when"] == entry["when"]
            for table in ("rise_power", "fall_power"):
                assert_table(power.get_group(table), entry["index_1"], entry["index_2"], entry[table], power_templates)

    print("checking the tiny energies kept their digits")
    assert "-3.21987e-07" in text and "1.23456e-06" in text


@pytest.mark.parametrize("tops", [(1.5, 1.2), (1.2, 1.5)])
def test_default_max_transition_is_the_lowest_cell_top(tmp_path, tops):
    cells = synthetic_cells()
    for cell, top in zip(cells, tops):
        cell["max_transition"] = top
    text = written_library(tmp_path, cells=cells)[1].read_text()
    print(f"cell tops {tops}: " + next(line.strip() for line in text.splitlines() if "default_max_transition" in line))
    assert "default_max_transition : 1.2;" in text
    assert [float(line.split(":")[1].strip(" ;")) for line in text.splitlines()
            if line.strip().startswith("max_transition")] == list(tops)


def test_library_name_and_repeat(tmp_path):
    _, path = written_library(tmp_path, library_name="elkin_kit_tt")
    first = path.read_bytes()
    print("library written as elkin_kit_tt, twice")
    assert str(parse_liberty(first.decode()).args[0]) == "elkin_kit_tt"
    written_library(tmp_path, library_name="elkin_kit_tt")
    assert path.read_bytes() == first


def test_opensta_reads_library(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    _, path = written_library(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs \"cells [llength [get_lib_cells elkin_tt/*]]\"\n")
    print(f"sta -no_init -exit {script.name}")
    result = subprocess.run(
        ["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    complaints = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not complaints, complaints
    assert "cells 2" in output


def test_yosys_reads_library(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    _, path = written_library(tmp_path)
    print(f'yosys -p "read_liberty -lib {path.name}"')
    result = subprocess.run(
        ["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    complaints = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert not complaints, complaints
    assert "Imported 2 cell types" in output


# Malformed cells, each changing the NAND3 (index 1) or the inverter (index 0)

def _set(path, value):
    def change(cells):
        target = cells
        for step in path[:-1]:
            target = target[step]
        target[path[-1]] = value
    return change


def _swap_index(cells):
    index = cells[1]["timing"][0]["index_1"]
    index[1], index[2] = index[2], index[1]


def _repeat_index(cells):
    index = cells[1]["internal_power"][0]["index_2"]
    index[2] = index[1]


def _drop_row(cells):
    cells[1]["timing"][1]["cell_rise"].pop()


def _drop_column(cells):
    for row in cells[1]["internal_power"][2]["rise_power"]:
        row.pop()


def _duplicate_power(cells):
    cells[1]["internal_power"].append(copy.deepcopy(cells[1]["internal_power"][0]))


def _overlapping_power(cells):
    extra = copy.deepcopy(cells[1]["internal_power"][0])
    extra["when"] = None
    cells[1]["internal_power"].append(extra)


def _drop_leakage_state(cells):
    cells[1]["leakage"].pop()


def _extra_leakage_state(cells):
    cells[1]["leakage"].append({"when": "A", "value": 0.001})


def _duplicate_timing(cells):
    cells[1]["timing"].append(copy.deepcopy(cells[1]["timing"][0]))


def _duplicate_cell(cells):
    cells.append(copy.deepcopy(cells[0]))


MALFORMED = [
    ("row_missing", _drop_row, "shape"),
    ("column_missing", _drop_column, "shape"),
    ("nan_delay", _set((1, "timing", 2, "cell_fall", 3, 1), float("nan")), "non-finite"),
    ("inf_energy", _set((0, "internal_power", 0, "fall_power", 0, 0), float("inf")), "non-finite"),
    ("inf_leakage", _set((1, "leakage", 3, "value"), float("inf")), "not finite"),
    ("nan_area", _set((0, "area"), float("nan")), "not finite"),
    ("nan_index", _set((1, "timing", 0, "index_2", 3), float("nan")), "non-finite"),
    ("index_swapped", _swap_index, "not strictly increasing"),
    ("index_repeated", _repeat_index, "not strictly increasing"),
    ("slew_index_zero", _set((0, "timing", 0, "index_1", 0), 0.0), "not above 0"),
    ("load_index_negative", _set((0, "timing", 0, "index_2", 0), -1e-6), "negative load"),
    ("index_single", _set((0, "timing", 0, "index_1"), [0.1]), "at least two"),
    ("when_unknown_pin", _set((1, "internal_power", 1, "when"), "!B&D"), "D, not an input"),
    ("when_output_pin", _set((1, "leakage", 0, "when"), "!A&!B&!Y"), "Y, not an input"),
    ("when_garbled", _set((1, "internal_power", 1, "when"), "!B&"), "ends early"),
    ("power_duplicate", _duplicate_power, "duplicates"),
    ("power_overlap", _overlapping_power, "duplicates"),
    ("power_related_unknown", _set((1, "internal_power", 0, "related_pin"), "D"), "not an input"),
    ("leakage_empty", _set((1, "leakage"), []), "no leakage states"),
    ("leakage_missing_state", _drop_leakage_state, "exactly one"),
    ("leakage_overlapping_state", _extra_leakage_state, "exactly one"),
    ("leakage_negative", _set((0, "leakage", 1, "value"), -1e-9), "negative leakage"),
    ("timing_duplicate", _duplicate_timing, "second timing group"),
    ("timing_related_unknown", _set((1, "timing", 0, "related_pin"), "Y"), "not an input"),
    ("timing_sense_unknown", _set((1, "timing", 0, "timing_sense"), "unate"), "timing_sense"),
    ("transition_zero", _set((1, "timing", 0, "fall_transition", 0, 0), 0.0), "not positive"),
    ("capacitance_zero", _set((1, "inputs", "B", "fall_capacitance"), 0.0), "not positive"),
    ("max_capacitance_zero", _set((0, "max_capacitance"), 0.0), "not positive"),
    ("max_transition_zero", _set((1, "max_transition"), 0.0), "not positive"),
    ("function_unknown_pin", _set((1, "function"), "!(A&B&D)"), "D, not an input"),
    ("supply_as_signal", _set((0, "output"), "VPWR"), "supply name"),
    ("cell_twice", _duplicate_cell, "appears twice"),
]


@pytest.mark.parametrize("name,change,message", MALFORMED, ids=[case[0] for case in MALFORMED])
def test_library_refuses_malformed_cells(tmp_path, name, change, message):
    cells = synthetic_cells()
    change(cells)
    print(f"{name}: expecting ValueError with '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        written_library(tmp_path, cells=cells)
    assert not (tmp_path / "elkin_tt.lib").exists()


def test_library_refuses_bad_note(tmp_path):
    header = read_header(kit_liberty())
    print("note holding a comment end")
    with pytest.raises(ValueError, match="comment delimiters"):
        write_library(tmp_path / "x.lib", header, CORNER, synthetic_cells(), "run */ library")
