# Energy and hidden-power bench

import math
import re

import pytest

from elkin import cells, config
from elkin.checks import energy_bench
from elkin.checks.energy_bench import BenchError, Comparison, Point, Table
from elkin.checks.tables_bench import Signoff, subcircuit
from elkin.engine import ROOT, Engine, SimulationError

VDD = 1.8
SLEWS = (0.01, 0.1, 0.4, 1.0)
LOADS = (0.0005, 0.002, 0.01, 0.05)
# Four corners that all differ, on uneven axes
CORNERS = ((1.0, 3.0), (7.0, 13.0))
POINT_LINE = re.compile(
    r"^(?P<cell>\S+) (?P<label>.+?)(?:, window x\d+)?: Q\(VPWR\) (?P<qsupply>\S+) C, Q\(load\) (?P<qload>\S+) C, I_before (?P<ibefore>\S+) A, "
    r"I_after (?P<iafter>\S+) A, t0 (?P<t0>\S+) s, t50 (?P<t50>\S+) s, t_end (?P<tend>\S+) s, energy (?P<energy>\S+) fJ$",
    re.M)


# Liberty texts

def header():
    return """library (energy_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
"""


def joined(values):
    return ", ".join(f"{value:g}" for value in values)


def arc_rows(offset):
    return [[offset + 0.001 * row + 0.0001 * column for column in range(len(LOADS))] for row in range(len(SLEWS))]


def hidden_values(offset):
    return [offset + 0.0002 * row for row in range(len(SLEWS))]


def when_of(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def cell_groups(name, skip=(), hidden=True):
    """Arc and hidden groups of a cell from its logic, as {(pin, when): {table: values}}."""
    cell = cells.topology(name)
    arcs, quiet = {}, {}
    for number, (pin, side) in enumerate(energy_bench.vectors(cell, arcs=True)):
        arcs[(pin, when_of(side) or None)] = {"rise_power": arc_rows(0.010 + 0.002 * number),
                                              "fall_power": arc_rows(0.004 + 0.001 * number)}
    if hidden:
        for number, (pin, side) in enumerate(energy_bench.vectors(cell, arcs=False)):
            quiet[(pin, when_of(side))] = {"rise_power": hidden_values(-0.0088 + 0.0001 * number),
                                           "fall_power": hidden_values(0.0089 - 0.0001 * number)}
    for key in skip:
        for groups in (arcs, quiet):
            if key[:2] in groups:
                if len(key) == 2:
                    del groups[key[:2]]
                else:
                    del groups[key[:2]][key[2]]
    return arcs, quiet


def table_text(kind, template, values, two_axes, garble, indent):
    lines = [f"{indent}{kind} ({template}) {{", f'{indent}  index_1 ("{joined(SLEWS)}");']
    if two_axes:
        lines.append(f'{indent}  index_2 ("{joined(LOADS)}");')
        rows = [f'"{joined(row)}"' for row in values]
        lines.append(f"{indent}  values (" + ", \\\n".join(rows) + ");")
    else:
        lines.append(f'{indent}  values ("{joined(values)}");')
    lines.append(f"{indent}}}")
    text = "\n".join(lines)
    if garble:
        assert garble[0] in text, f"{garble[0]!r} is not in the {kind} table"
        text = text.replace(garble[0], garble[1], 1)
    return [text]


def liberty_text(name, skip=(), garble=None, hidden=True):
    """A one-cell Liberty on the test axes; garble replaces text in the first table it names."""
    cell = cells.topology(name)
    arcs, quiet = cell_groups(name, skip, hidden)
    lines = [header().rstrip("\n"),
             "  power_lut_template (energy_4x4) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{joined(SLEWS)}");',
             f'    index_2 ("{joined(LOADS)}");', "  }",
             "  power_lut_template (hidden_energy_4) {", "    variable_1 : input_transition_time;",
             f'    index_1 ("{joined(SLEWS)}");', "  }",
             f"  cell ({name}) {{"]
    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      capacitance : 0.002;"]
        for (related, when), tables in quiet.items():
            if related != pin:
                continue
            lines += ["      internal_power () {", "        related_pg_pin : VPWR;", f'        when : "{when}";']
            for kind, values in tables.items():
                spoil = garble[3:] if garble and garble[:3] == (pin, when, kind) else None
                lines += table_text(kind, "hidden_energy_4", values, False, spoil, "        ")
            lines.append("      }")
        lines.append("    }")
    lines += ["    pin (Y) {", "      direction : output;", f'      function : "{cell.function}";']
    for (related, when), tables in arcs.items():
        lines += ["      internal_power () {", f"        related_pin : {related};", "        related_pg_pin : VPWR;"]
        if when:
            lines.append(f'        when : "{when}";')
        for kind, values in tables.items():
            spoil = garble[3:] if garble and garble[:3] == (related, when, kind) else None
            lines += table_text(kind, "energy_4x4", values, True, spoil, "        ")
        lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def write_case(tmp_path, name, text):
    folder = tmp_path / "cases" / "energy_bench"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    print(f"wrote {path.name} ({len(text.splitlines())} lines)")
    return path


def library_of(tmp_path, name, **changes):
    return energy_bench.read_library(write_case(tmp_path, f"{name}.lib", liberty_text(name, **changes)), VDD)


# Interpolation

def test_bilinear_off_the_grid_in_both_axes():
    slews, loads = (0.1, 0.5), (0.01, 0.05)
    for slew, load, expected in ((0.2, 0.02, 1.0 + 0.25 * 6.0 + 0.25 * 2.0 + 0.25 * 0.25 * 4.0),
                                 (0.4, 0.04, 1.0 + 0.75 * 6.0 + 0.75 * 2.0 + 0.75 * 0.75 * 4.0)):
        value = energy_bench.bilinear(slews, loads, CORNERS, slew, load)
        print(f"corners {CORNERS} at slew {slew}, load {load}: {value:.6f}, by hand {expected:.6f}")
        assert value == pytest.approx(expected, rel=1e-12)


def test_bilinear_in_the_last_interval_of_both_axes():
    slews, loads = (0.01, 0.1, 0.4, 1.0), (0.0005, 0.002, 0.01, 0.05)
    values = ((0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0), (0.0, 0.0, 1.0, 3.0), (0.0, 0.0, 7.0, 13.0))
    # Slew 0.55 is a quarter of 0.4 to 1.0 and load 0.04 three quarters of 0.01 to 0.05
    expected = (1.0 + 0.75 * 2.0) + 0.25 * ((7.0 + 0.75 * 6.0) - (1.0 + 0.75 * 2.0))
    value = energy_bench.bilinear(slews, loads, values, 0.55, 0.04)
    print(f"last interval at slew 0.55, load 0.04: {value:.6f}, by hand {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-12)

    # Corners are the table's own values
    for row, slew in enumerate(slews[2:], start=2):
        for column, load in enumerate(loads[2:], start=2):
            assert energy_bench.bilinear(slews, loads, values, slew, load) == pytest.approx(values[row][column])


def test_linear_off_the_grid_and_in_the_last_interval():
    slews, values = (0.01, 0.1, 0.4, 1.0), (-8.9, -8.8, -8.6, -8.2)
    for slew, expected in ((0.07, -8.9 + 0.1 * 60 / 90), (0.85, -8.6 + 0.4 * 0.75)):
        value = energy_bench.linear(slews, values, slew)
        print(f"1-D table at slew {slew}: {value:.6f}, by hand {expected:.6f}")
        assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.009, 0.02), (1.01, 0.02), (0.2, 0.0004), (0.2, 0.051)])
def test_a_point_outside_the_index_is_refused(slew, load):
    slews, loads = (0.01, 0.1, 0.4, 1.0), (0.0005, 0.002, 0.01, 0.05)
    values = tuple(tuple(float(row + column) for column in range(4)) for row in range(4))
    with pytest.raises(BenchError) as caught:
        energy_bench.bilinear(slews, loads, values, slew, load)
    print(f"slew {slew}, load {load}: {caught.value}")
    if slew in (0.009, 1.01):
        with pytest.raises(BenchError):
            energy_bench.linear(slews, values[0], slew)


# Points

def test_points_sit_in_the_middle_last_and_off_diagonal_cells():
    table = Table("inv_x1", "A", None, (), "rise_power", (0.01, 0.03, 0.08, 0.18, 0.35),
                  tuple((0.0,) * 4 for _ in range(5)), (0.0005, 0.001, 0.002, 0.004))
    found = energy_bench.table_points(table)
    print(f"arc points: {found}")
    assert found == [pytest.approx((0.13, 0.0015)), pytest.approx((0.265, 0.003)), pytest.approx((0.055, 0.0015))]

    # Off the diagonal on a larger grid
    table = Table("inv_x1", "A", None, (), "rise_power", (0.01, 0.03, 0.08, 0.18, 0.35, 0.55),
                  tuple((0.0,) * 6 for _ in range(6)), (0.0005, 0.001, 0.002, 0.004, 0.008, 0.016))
    found = energy_bench.table_points(table)
    print(f"arc points on 6 by 6: {found}")
    assert found == [pytest.approx((0.13, 0.003)), pytest.approx((0.45, 0.012)), pytest.approx((0.055, 0.006))]

    # On a 4 by 4 grid the off-diagonal cell moves to the fastest slews and the top load
    table = Table("inv_x1", "A", None, (), "rise_power", SLEWS, tuple((0.0,) * 4 for _ in range(4)), LOADS)
    found = energy_bench.table_points(table)
    print(f"arc points on 4 by 4: {found}")
    assert found == [pytest.approx((0.25, 0.006)), pytest.approx((0.7, 0.03)), pytest.approx((0.055, 0.03))]

    hidden = Table("nand3_x1", "A", "!B&!C", (("B", 0), ("C", 0)), "rise_power", (0.01, 0.03, 0.08, 0.18, 0.35),
                   (0.0,) * 5)
    found = energy_bench.table_points(hidden)
    print(f"hidden points: {found}")
    assert [slew for slew, _ in found] == [pytest.approx(0.13), pytest.approx(0.265)]


@pytest.mark.parametrize("name, pin, side, table, edge", [
    ("nand3_x1", "A", (("B", 1), ("C", 1)), "rise_power", "fall"),
    ("nand3_x1", "A", (("B", 1), ("C", 1)), "fall_power", "rise"),
    ("mux2_x1", "S", (("A0", 0), ("A1", 1)), "rise_power", "rise"),
    ("mux2_x1", "S", (("A0", 1), ("A1", 0)), "rise_power", "fall"),
    ("mux2_x1", "A0", (("A1", 0), ("S", 0)), "rise_power", "rise"),
])
def test_input_edge_of_an_arc_table_follows_the_logic(name, pin, side, table, edge):
    found = energy_bench.input_edge(cells.topology(name), Table(name, pin, "", side, table, SLEWS, (), LOADS))
    print(f"{name} {pin} at {side} {table}: input {found}")
    assert found == edge


def test_input_edge_of_a_hidden_table_is_its_own():
    cell = cells.topology("nand3_x1")
    for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        found = energy_bench.input_edge(cell, Table("nand3_x1", "A", "!B&!C", (("B", 0), ("C", 0)), table, SLEWS, ()))
        print(f"nand3_x1 hidden A at !B&!C {table}: input {found}")
        assert found == edge


# Ratio and worst pick

@pytest.mark.parametrize("listed, simulated, above", [
    (105.01e-15, 100e-15, True),
    (104.99e-15, 100e-15, False),
    (94.99e-15, 100e-15, True),
    (-21.001e-15, -20e-15, True),
    (-20.999e-15, -20e-15, False),
    (2.501e-15, 2e-15, True),
    (2.499e-15, 2e-15, False),
    (-9.201e-15, -8.7e-15, True),
    (-9.199e-15, -8.7e-15, False),
])
def test_ratio_on_either_side_of_the_bound(listed, simulated, above):
    ratio = energy_bench.error_ratio(listed, simulated)
    print(f"table {listed * 1e15:.3f} fJ against ngspice {simulated * 1e15:.3f} fJ: ratio {ratio:.4f}")
    assert (ratio > 1.0) == above
    assert ratio == pytest.approx(1.0, abs=0.003)


def comparison(pin, listed, simulated):
    table = Table("nand3_x1", pin, "B&C", (("B", 1), ("C", 1)), "rise_power", SLEWS, (), LOADS)
    return Comparison(table, 0.25, 0.006, listed, simulated)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pick_in_both_orders(order, capsys):
    found = [comparison("A", 10.3e-15, 10e-15), comparison("B", 10.7e-15, 10e-15)]
    chosen = energy_bench.report([found[index] for index in order], "worst_energy_ratio")
    output = capsys.readouterr().out
    print(output)
    assert chosen.table.pin == "B"
    assert "worst_energy_ratio = 1.400000" in output
    assert "worst energy: nand3_x1 arc B when B&C rise_power" in output


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError) as caught:
        energy_bench.worst([])
    print(caught.value)


# Liberty reading

def test_tables_are_read_from_a_small_liberty(tmp_path):
    library = library_of(tmp_path, "nand3_x1")
    energy, hidden = energy_bench.cell_tables(library, "nand3_x1")
    print(f"nand3_x1: {len(energy)} arc tables, {len(hidden)} hidden tables")
    assert len(energy) == 6 and len(hidden) == 18
    first = energy[0]
    assert (first.pin, first.when, first.side, first.name) == ("A", "B&C", (("B", 1), ("C", 1)), "rise_power")
    assert first.values[1][2] == pytest.approx(0.0112)
    quiet = next(table for table in hidden if table.pin == "A" and table.when == "!B&!C" and table.name == "rise_power")
    assert quiet.values[0] == pytest.approx(-0.0088)
    assert library.energy == pytest.approx(1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"skip": [("A", "B&C", "fall_power")]}, "fall_power"),
    ({"skip": [("B", "A&C")]}, "no arc energy for B"),
    ({"skip": [("A", "!B&C")]}, "no hidden power for A at B=0,C=1"),
    ({"hidden": False}, "no hidden power"),
    ({"garble": ("A", "B&C", "rise_power", "0.0112", "0.01x2")}, "not a number"),
    ({"garble": ("A", "B&C", "rise_power", "0.0112, ", "")}, "values for 4 slews by 4 loads"),
    ({"garble": ("A", "B&C", "rise_power", 'index_2 ("0.0005, ', 'index_2 ("')}, "by 3 loads"),
    ({"garble": ("A", "!B&!C", "rise_power", "-0.0086", "nan")}, "not a number"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, changes, message):
    library = library_of(tmp_path, "nand3_x1", **changes)
    with pytest.raises(BenchError) as caught:
        energy_bench.cell_tables(library, "nand3_x1")
    print(f"{changes}: {caught.value}")
    assert message in str(caught.value)


def test_an_unreadable_or_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError) as caught:
        energy_bench.read_library(tmp_path / "absent.lib", VDD)
    print(caught.value)
    path = write_case(tmp_path, "broken.lib", liberty_text("inv_x1")[:-40])
    with pytest.raises(BenchError) as caught:
        energy_bench.read_library(path, VDD)
    print(caught.value)


def test_a_library_at_another_supply_fails(tmp_path):
    path = write_case(tmp_path, "inv_x1.lib", liberty_text("inv_x1"))
    with pytest.raises(BenchError) as caught:
        energy_bench.read_library(path, 1.6)
    print(caught.value)


@pytest.mark.parametrize("when, message", [("B", "leaves C unset"), ("B&C&A", "names A"), ("B|C", "cannot read"),
                                           (None, "has no when")])
def test_a_when_must_set_every_other_input_once(when, message):
    with pytest.raises(BenchError) as caught:
        energy_bench.parse_when(when, ["B", "C"], "case")
    print(f"{when}: {caught.value}")
    assert message in str(caught.value)


def test_inverters_have_no_hidden_tables(tmp_path):
    for name in ("inv_x1", "inv_x4"):
        energy, hidden = energy_bench.cell_tables(library_of(tmp_path, name), name)
        print(f"{name}: {len(energy)} arc tables, {len(hidden)} hidden tables")
        assert len(energy) == 2 and hidden == []


# Whole bench on stand-in records

def bench_environment(monkeypatch, folder):
    (folder / "header.spice").write_text(".temp 25\n")
    (folder / "cells.spice").write_text("".join(f'.include "{ROOT / "cells" / name}.spice"\n'
                                                for name in ("inv_x1", "nand3_x1")))
    for key, value in (("SIGNOFF_HEADER", folder / "header.spice"), ("SIGNOFF_NETLIST", folder / "cells.spice"),
                       ("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(key, str(value))


def stand_in(energies, tails=lambda point: 0.0):
    """A measure that returns records of the given energies, the doubled window adding tails(point)."""

    def measure(pool, context, options, library, cell, ports, points, log=print):
        records = {}
        for point in points:
            energy = energies(point)
            records[point] = {"iafter": 0.0, "ibefore": 0.0, "qsupply": -energy / VDD, "qload": 0.0,
                              "tcross": 2e-9, "tstart": 1e-9, "tend": 3e-9, "stretch": 1,
                              "qsupply2": -(energy + tails(point)) / VDD, "qload2": 0.0, "tend2": 5e-9}
        return records

    return measure


def slow_tail_lines(output):
    return [line for line in output.splitlines() if " slow tail: " in line]


def run_main(capsys, *arguments):
    code = energy_bench.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    print(f"exit {code}")
    return code, captured.out, captured.err


def test_bench_prints_no_hidden_figure_for_the_inverter(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    path = write_case(tmp_path, "inv_x1.lib", liberty_text("inv_x1"))
    library = energy_bench.read_library(path, VDD)
    energy, _ = energy_bench.cell_tables(library, "inv_x1")
    rise = energy[0]
    monkeypatch.setattr(energy_bench, "measure", stand_in(
        lambda point: energy_bench.listed(rise, point.slew, point.load) * 1e-12 * 1.02))
    code, output, _ = run_main(capsys, "inv_x1", "--liberty", path)
    assert code == 0
    assert "worst_energy_ratio = " in output
    assert "worst_hidden_ratio" not in output


def test_bench_figures_of_a_cell_with_hidden_power(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    path = write_case(tmp_path, "nand3_x1.lib", liberty_text("nand3_x1"))
    library = energy_bench.read_library(path, VDD)
    energy, hidden = energy_bench.cell_tables(library, "nand3_x1")
    cell = cells.topology("nand3_x1")
    values = {}
    for table in energy + hidden:
        for slew, load in energy_bench.table_points(table):
            point = energy_bench.point_of(cell, table, slew, load, LOADS[0])
            values[point] = energy_bench.listed(table, slew, load) * 1e-12

    # Hidden A rising at B = 0, C = 0 is 7 % off and everything else exact
    def energies(point):
        off = point.hidden and point.pin == "A" and point.edge == "rise" and point.side == (("B", 0), ("C", 0))
        return values[point] / (1.07 if off else 1.0)

    # Give hidden C falling at A = 1, B = 0 and the arc of B at A = 1, C = 1 a slow tail of either sign
    def tails(point):
        if point.hidden and point.pin == "C" and point.edge == "fall" and point.side == (("A", 1), ("B", 0)):
            return -0.4e-15
        if not point.hidden and point.pin == "B" and point.side == (("A", 1), ("C", 1)):
            return 0.3e-15
        return 0.05e-15

    monkeypatch.setattr(energy_bench, "measure", stand_in(energies, tails))
    code, output, _ = run_main(capsys, "nand3_x1", "--liberty", path)
    assert code == 0
    assert "worst_energy_ratio = 0.000000" in output
    # The table holds -8.5 fJ at 0.25 ns, and 8.5 - 8.5 / 1.07 fJ is past the 0.5 fJ floor
    assert f"worst_hidden_ratio = {(8.5 - 8.5 / 1.07) / 0.5:.6f}" in output
    assert "worst hidden: nand3_x1 hidden A when !B&!C rise_power at slew 0.25 ns" in output
    assert "needs 54 transients" in output

    # Slow tails follow the comparisons, two of C falling and six of the arc of B
    lines = slow_tail_lines(output)
    print(f"{len(lines)} slow-tail lines")
    assert len(lines) == 8
    assert output.index(lines[0]) > output.index("worst hidden:")
    assert sum("C fall at A=1,B=0 (hidden)" in line and line.endswith("(-0.400 fJ)") for line in lines) == 2
    assert sum(line.startswith("nand3_x1 slow tail: B ") and line.endswith("(+0.300 fJ)") for line in lines) == 6
    assert "nand3_x1: 8 of 54 transients have a slow tail" in output


@pytest.mark.parametrize("tail, slow", [(0.101e-15, True), (0.099e-15, False), (-0.101e-15, True),
                                        (-0.099e-15, False)])
def test_bench_prints_a_slow_tail_past_the_limit_only(tmp_path, monkeypatch, capsys, tail, slow):
    bench_environment(monkeypatch, tmp_path)
    path = write_case(tmp_path, "inv_x1.lib", liberty_text("inv_x1"))
    library = energy_bench.read_library(path, VDD)
    energy, _ = energy_bench.cell_tables(library, "inv_x1")
    cell = cells.topology("inv_x1")
    values = {energy_bench.point_of(cell, table, slew, load, LOADS[0]): energy_bench.listed(table, slew, load) * 1e-12
              for table in energy for slew, load in energy_bench.table_points(table)}

    # Take the rising output at the largest slew and load
    chosen = max((point for point in values if point.out_edge == "rise"), key=lambda point: point.slew)
    assert (chosen.slew, chosen.load) == (pytest.approx(0.7), pytest.approx(0.03))
    print(f"inv_x1 {chosen.label()} doubled window {tail * 1e15:+.3f} fJ off, every other point exact")
    monkeypatch.setattr(energy_bench, "measure", stand_in(values.get, lambda point: tail if point == chosen else 0.0))
    code, output, _ = run_main(capsys, "inv_x1", "--liberty", path)
    assert code == 0
    assert "worst_energy_ratio = 0.000000" in output
    lines = slow_tail_lines(output)
    if slow:
        settled = values[chosen] * 1e15
        assert lines == [f"inv_x1 slow tail: {chosen.label()}: {settled:.3f} fJ at the settled window, "
                         f"{settled + tail * 1e15:.3f} fJ at twice it ({tail * 1e15:+.3f} fJ)"]
        assert "inv_x1: 1 of 6 transients have a slow tail" in output
    else:
        assert lines == []
        assert "inv_x1: none of 6 transients has a slow tail" in output

    # Only the bench's figures are name = value lines
    figures = [line for line in output.splitlines() if re.match(r"^\s*\w+\s*=\s*\S+\s*$", line)]
    print(f"figure lines: {figures}")
    assert [line.split()[0] for line in figures if line.startswith("worst_")] == ["worst_energy_ratio"]
    assert not any("slow tail" in line for line in figures)


@pytest.mark.parametrize("changes", [{"hidden": False}, {"skip": [("C", "A&!B")]}])
def test_bench_fails_without_every_hidden_state(tmp_path, monkeypatch, capsys, changes):
    bench_environment(monkeypatch, tmp_path)
    path = write_case(tmp_path, "nand3_x1.lib", liberty_text("nand3_x1", **changes))
    code, output, error = run_main(capsys, "nand3_x1", "--liberty", path)
    assert code != 0
    assert "no hidden power" in error
    assert "worst_hidden_ratio" not in output and "worst_energy_ratio" not in output


def test_bench_fails_without_a_liberty(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    code, output, error = run_main(capsys, "inv_x1", "--liberty", tmp_path / "absent.lib")
    assert code != 0 and "does not exist" in error
    assert "worst_energy_ratio" not in output


# Measurements

def test_a_missing_or_garbled_measurement_fails():
    values = {name: 1e-12 for name in energy_bench.MEASURES}
    assert energy_bench.record_of({"points": {"0": values}}, 0, "case")["qload"] == 1e-12
    for spoil in ({"qload": None}, {"qsupply": math.nan}, {"tcross": math.inf}, {"iend": "1e-12"}):
        broken = {**values, **spoil}
        broken = {name: value for name, value in broken.items() if value is not None}
        with pytest.raises(BenchError) as caught:
            energy_bench.record_of({"points": {"0": broken}}, 0, "case")
        print(f"{spoil}: {caught.value}")
    with pytest.raises(BenchError):
        energy_bench.record_of({"points": {}}, 0, "case")


@pytest.mark.parametrize("spoil", [{"qsupply2": None}, {"qsupply2": math.nan}, {"qsupply2": -math.inf},
                                   {"qload2": None}, {"tend2": "5e-9"}])
def test_a_missing_or_garbled_doubled_reading_fails(spoil):
    values = {name: 1e-12 for name in energy_bench.MEASURES}
    broken = {name: value for name, value in {**values, **spoil}.items() if value is not None}
    with pytest.raises(BenchError) as caught:
        energy_bench.record_of({"points": {"0": broken}}, 0, "case")
    print(f"{spoil}: {caught.value}")
    assert next(iter(spoil)) in str(caught.value)


def test_a_garbled_ngspice_line_fails(tmp_path):
    library = library_of(tmp_path, "inv_x1")
    cell = cells.topology("inv_x1")
    context = Signoff(tmp_path / "header.spice", ROOT / "cells" / "inv_x1.spice", tmp_path, "tt", VDD)
    ports, _ = subcircuit(context.netlist, "inv_x1")
    point = Point("A", "fall", (), 0.35, 0.05, "rise")
    run = energy_bench.session(context, config.load().options, library, cell, ports, [point], 1)
    lines = ["point = 0"] + [f"{name} = 1.0e-12" for name in energy_bench.MEASURES]
    from elkin import engine
    engine.check(run, "\n".join(lines), 0)
    lines[3] = lines[3].replace("1.0e-12", "1.0e-1.2")
    with pytest.raises(SimulationError) as caught:
        engine.check(run, "\n".join(lines), 0)
    print(caught.value)


# Window rule

def settling_results(settle_at):
    """A stand-in simulate whose windows settle from stretch settle_at on."""
    calls = []

    def simulate(pool, runs, label):
        match = re.search(r"window x(\d+)", runs[0].name)
        stretch = int(match[1]) if match else 1
        calls.append(stretch)
        points = {}
        for index in range(runs[0].points):
            still = settle_at is not None and stretch >= settle_at
            points[str(index)] = {"iafter": -1e-12, "ibefore": -1e-12, "qsupply": -1e-14, "qload": 1e-14,
                                  "tcross": 2e-9, "vbefore": 0.0, "vend": VDD if still else 0.9 * VDD,
                                  "iend": -1e-12, "ihigh": 0.0, "ilow": -1e-4, "tstart": 1e-9, "tend": 3e-9,
                                  "qsupply2": -1e-14, "qload2": 1e-14, "tend2": 5e-9}
        return [{"values": {}, "points": points}]

    return simulate, calls


@pytest.mark.parametrize("settle_at, fails", [(2, False), (16, False), (32, True), (None, True)])
def test_window_doubles_at_most_four_times(tmp_path, monkeypatch, settle_at, fails):
    library = library_of(tmp_path, "inv_x1")
    cell = cells.topology("inv_x1")
    context = Signoff(tmp_path / "header.spice", ROOT / "cells" / "inv_x1.spice", tmp_path, "tt", VDD)
    ports, _ = subcircuit(context.netlist, "inv_x1")
    simulate, calls = settling_results(settle_at)
    monkeypatch.setattr(energy_bench, "simulate", simulate)
    point = Point("A", "fall", (), 0.35, 0.05, "rise")
    if fails:
        with pytest.raises(BenchError) as caught:
            energy_bench.measure(None, context, "", library, cell, ports, [point])
        print(f"settling at x{settle_at}: {caught.value}")
        assert "never settled" in str(caught.value) and "A fall" in str(caught.value)
    else:
        records = energy_bench.measure(None, context, "", library, cell, ports, [point])
        print(f"settling at x{settle_at}: settled at x{records[point]['stretch']}")
        assert records[point]["stretch"] == settle_at
    print(f"sessions at stretch {calls}")
    assert calls == [1, 2, 4, 8, 16][:len(calls)] and len(calls) <= 5


def test_window_lasts_five_ramps_at_least():
    library = energy_bench.Library(None, None, 1e-9, 1e-12, 1.0, VDD,
                                   {edge: {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8}
                                    for edge in ("rise", "fall")}, 1.0)
    cell = cells.topology("inv_x1")
    for slew in (0.01, 0.35, 1.5):
        times = energy_bench.timing(library, cell, Point("A", "rise", (), slew, 0.0005, "fall"), 1)
        print(f"slew {slew} ns: ramp {times['ramp'] * 1e9:.4f} ns, window from the edge "
              f"{(times['end'] - times['edge_time']) * 1e9:.4f} ns")
        assert times["ramp"] == pytest.approx(slew * 1e-9 / 0.6)
        assert times["end"] - times["edge_time"] >= 5 * times["ramp"]
        assert times["edge_time"] - times["start"] == pytest.approx(10e-12)


def test_transient_runs_on_to_twice_the_window():
    library = energy_bench.Library(None, None, 1e-9, 1e-12, 1.0, VDD,
                                   {edge: {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8}
                                    for edge in ("rise", "fall")}, 1.0)
    cell = cells.topology("nand3_x1")
    for slew, load, stretch in ((0.01, 0.0005, 1), (0.7, 0.03, 1), (0.35, 0.05, 4)):
        times = energy_bench.timing(library, cell, Point("A", "rise", (("B", 1), ("C", 1)), slew, load, "fall"),
                                    stretch)
        window = times["end"] - times["edge_time"]
        print(f"slew {slew} ns, load {load} pF, x{stretch}: window from the edge {window * 1e9:.4f} ns, doubled "
              f"{(times['end2'] - times['edge_time']) * 1e9:.4f} ns, stop {times['stop'] * 1e9:.4f} ns")
        assert times["end2"] - times["edge_time"] == pytest.approx(2 * window, rel=1e-12)
        assert times["stop"] > times["end2"] > times["end"]


# Slow tails

def tail_record(energy, doubled, iafter=0.0):
    """A record of the given settled and doubled energies, its static current after the edge drawn to tend2."""
    record = {"ibefore": 0.0, "iafter": iafter, "qload": 0.0, "qload2": 0.0, "tstart": 1e-9, "tcross": 1.2e-9,
              "tend": 3e-9, "tend2": 5e-9}
    record["qsupply"] = -energy / VDD + iafter * (record["tend"] - record["tcross"])
    record["qsupply2"] = -doubled / VDD + iafter * (record["tend2"] - record["tcross"])
    return record


@pytest.mark.parametrize("iafter", [0.0, -2e-6])
def test_doubled_energy_draws_its_leakage_to_the_doubled_end(iafter):
    record = tail_record(5e-15, 5.3e-15, iafter)
    energy, doubled = energy_bench.internal_energy(record, VDD), energy_bench.doubled_energy(record, VDD)
    print(f"static {abs(iafter) * 1e6:g} uA after the edge: settled {energy * 1e15:.4f} fJ, doubled "
          f"{doubled * 1e15:.4f} fJ")
    assert energy == pytest.approx(5e-15, abs=1e-21)
    assert doubled == pytest.approx(5.3e-15, abs=1e-21)

    # A load charge is taken off, a negative one is not
    charged = {**record, "qload2": 1e-16}
    assert energy_bench.doubled_energy(charged, VDD) == pytest.approx(doubled - VDD * 1e-16, abs=1e-21)
    drained = {**record, "qload2": -1e-16}
    assert energy_bench.doubled_energy(drained, VDD) == pytest.approx(doubled, abs=1e-21)


@pytest.mark.parametrize("tail, slow", [(0.101e-15, True), (0.099e-15, False), (-0.101e-15, True),
                                        (-0.099e-15, False)])
def test_slow_tail_on_either_side_of_the_limit(tail, slow):
    point = Point("B", "rise", (("A", 0),), 0.055, 0.0005)
    for iafter in (0.0, -2e-6):
        found = energy_bench.slow_tails({point: tail_record(5e-15, 5e-15 + tail, iafter)}, VDD)
        print(f"doubled window {tail * 1e15:+.3f} fJ off, static {abs(iafter) * 1e6:g} uA: {found}")
        assert [entry[0] for entry in found] == ([point] if slow else [])


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_slow_tails_keep_the_order_of_the_records(order):
    tails = (0.101e-15, -0.099e-15, -0.101e-15, 0.099e-15)
    points = [Point("A", "rise", (("B", 0),), 0.05 + 0.1 * index, 0.0005) for index in range(4)]
    records = {points[index]: tail_record(3e-15 + 1e-15 * index, 3e-15 + 1e-15 * index + tails[index])
               for index in order}
    found = energy_bench.slow_tails(records, VDD)
    for point, energy, doubled in found:
        print(f"{point.label()}: settled {energy * 1e15:.4f} fJ, doubled {doubled * 1e15:.4f} fJ")
    assert [point for point, _, _ in found] == [points[index] for index in order if index in (0, 2)]
    for point, energy, doubled in found:
        index = points.index(point)
        assert energy == pytest.approx(3e-15 + 1e-15 * index, abs=1e-21)
        assert doubled - energy == pytest.approx(tails[index], abs=1e-21)


# Hand checks against ngspice

def kit_max_capacitance(cell):
    """max_capacitance of a kit cell, the top of the matching team cell's load axis."""
    text = config.load().liberty_header.read_text(errors="replace")
    start = text.index(f'cell ("{cell}")')
    return float(re.search(r"max_capacitance\s*:\s*([-+.\deE]+)\s*;", text[start:])[1])


@pytest.fixture
def simulation(tmp_path):
    setup = config.load()
    (tmp_path / "header.spice").write_text(f'* tt\n.lib "{setup.models}" {setup.corner.section}\n'
                                           f".temp {setup.corner.temp:g}\n")
    (tmp_path / "cells.spice").write_text("".join(f'.include "{ROOT / "cells" / name}.spice"\n'
                                                  for name in ("inv_x1", "nand3_x1")))
    context = Signoff(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", VDD)
    pool = Engine(jobs=1, build=tmp_path / "build", progress=False)
    return setup, context, pool


def printed_points(text):
    found = {}
    for match in POINT_LINE.finditer(text):
        found[match["label"]] = {key: float(match[key]) for key in ("qsupply", "qload", "ibefore", "iafter", "t0",
                                                                     "t50", "tend", "energy")}
    return found


def test_hand_energy_of_the_inverter_rising_at_its_largest_load(tmp_path, simulation, capsys):
    setup, context, pool = simulation
    library = library_of(tmp_path, "inv_x1")
    cell = cells.topology("inv_x1")
    ports, _ = subcircuit(context.netlist, "inv_x1")
    load = kit_max_capacitance(setup.settings["grid"]["max_capacitance_from"]["inv_x1"])
    rising = Point("A", "fall", (), 0.35, load, "rise")
    falling = Point("A", "rise", (), 0.35, load, "fall")
    print(f"inv_x1 at slew 0.35 ns and the top load {load:g} pF, both edges")
    records = energy_bench.measure(pool, context, setup.options, library, cell, ports, [rising, falling])
    output = capsys.readouterr().out
    print(output)
    found = printed_points(output)
    up, down = found[rising.label()], found[falling.label()]

    # Supply energy is the load's C V^2 plus the internal energy
    supply = VDD * up["qsupply"]
    stored = load * 1e-12 * VDD ** 2
    internal = up["energy"] * 1e-15
    leakage = VDD * (up["ibefore"] * (up["t50"] - up["t0"]) + up["iafter"] * (up["tend"] - up["t50"]))
    print(f"rising: VDD Q(VPWR) {supply * 1e15:.3f} fJ, C V^2 {stored * 1e15:.3f} fJ, internal "
          f"{internal * 1e15:.3f} fJ, leakage {leakage * 1e15:.6f} fJ, left over "
          f"{(supply - stored - internal - leakage) * 1e15:.4f} fJ")
    assert abs(supply - stored - internal - leakage) <= 0.01 * stored
    assert 0 < internal < 0.2 * stored

    # The falling output draws almost nothing and stores nothing
    print(f"falling: VDD Q(VPWR) {VDD * down['qsupply'] * 1e15:.3f} fJ, Q(load) {down['qload'] * 1e15:.3f} fC, "
          f"energy {down['energy']:.3f} fJ")
    assert abs(VDD * down["qsupply"]) < 0.05 * stored
    assert down["qload"] < 0 and abs(down["energy"]) < 0.05 * stored * 1e15

    # The same transient read over twice the window moves neither energy by 0.1 fJ
    for point in (rising, falling):
        record = records[point]
        energy = energy_bench.internal_energy(record, VDD)
        doubled = energy_bench.doubled_energy(record, VDD)
        edge = record["tstart"] + 10e-12
        print(f"{point.label()}: window to {record['tend'] * 1e9:.4f} ns {energy * 1e15:.5f} fJ, to "
              f"{record['tend2'] * 1e9:.4f} ns {doubled * 1e15:.5f} fJ, {(doubled - energy) * 1e15:+.5f} fJ")
        assert record["tend2"] - edge == pytest.approx(2 * (record["tend"] - edge), rel=1e-5)
        assert abs(doubled - energy) < energy_bench.SLOW_TAIL_J
    assert energy_bench.slow_tails(records, VDD) == []


def test_hand_hidden_energy_of_nand3_a_rising_with_b_and_c_low(tmp_path, simulation, capsys):
    setup, context, pool = simulation
    library = library_of(tmp_path, "nand3_x1")
    cell = cells.topology("nand3_x1")
    ports, _ = subcircuit(context.netlist, "nand3_x1")
    side = (("B", 0), ("C", 0))
    rising = Point("A", "rise", side, 0.35, LOADS[0])
    falling = Point("A", "fall", side, 0.35, LOADS[0])
    print(f"nand3_x1 A at B = 0, C = 0, slew 0.35 ns, load {LOADS[0]:g} pF, both edges")
    energy_bench.measure(pool, context, setup.options, library, cell, ports, [rising, falling])
    output = capsys.readouterr().out
    print(output)
    found = printed_points(output)
    for point, sign in ((rising, -1), (falling, +1)):
        record = found[point.label()]
        supply = VDD * record["qsupply"]
        load = VDD * max(record["qload"], 0.0)
        leakage = VDD * (record["ibefore"] * (record["t50"] - record["t0"])
                         + record["iafter"] * (record["tend"] - record["t50"]))
        hand = supply - load - leakage

        # t50 is the input's own crossing, half a ramp into the edge
        ramp = 0.35e-9 / 0.6
        crossing = record["t50"] - record["t0"] - 10e-12
        print(f"A {point.edge}: VDD Q(VPWR) {supply * 1e15:.4f} fJ, load {load * 1e15:.6f} fJ, leakage "
              f"{leakage * 1e15:.6f} fJ, by hand {hand * 1e15:.4f} fJ, printed {record['energy']:.4f} fJ, "
              f"input crossing {crossing * 1e12:.2f} ps after the edge")
        assert hand * 1e15 == pytest.approx(record["energy"], abs=1e-3)
        assert crossing == pytest.approx(ramp / 2, abs=1e-12)
        assert sign * hand > 5e-15
