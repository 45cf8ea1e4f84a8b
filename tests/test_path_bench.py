# Path bench

import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elkin import config, paths, views
from elkin.checks import path_bench
from elkin.checks.path_bench import BenchError, Row
from elkin.checks.energy_bench import bilinear, read_library
from elkin.liberty import evaluate, parse_expression

ROOT = Path(__file__).resolve().parent.parent
PATHS = ROOT / "tests" / "cases" / "paths"
CASES = ROOT / "tests" / "cases" / "path_bench"
SLEWS = (0.01, 0.35)
LOAD_FF = 10.0
VDD = 1.8


def case_text(name):
    """A captured log of tests/cases/path_bench without its first line, which names its generator."""
    return (CASES / name).read_text().split("\n", 1)[1]


def spec_max(name):
    rows = tomllib.loads((ROOT / "signoff" / "elkin.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def row(sta, direct, sdf=None, path="path_inv_nor", slew=0.01, edge="rise", arcs=4):
    return Row(path, slew, edge, sta, sta if sdf is None else sdf, direct, arcs)


def printed(output, name):
    return float(re.search(rf"^{name} = (\S+)$", output, re.M)[1])


@pytest.fixture
def tools():
    """OpenSTA and the simulators; a missing one fails the test rather than skipping it."""
    missing = [tool for tool in path_bench.TOOLS if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found on PATH; the path bench tests need them")


@pytest.fixture(scope="module")
def library():
    path = views.library_path(config.load())
    if not path.is_file():
        pytest.fail(f"{path} does not exist; the hand checks read the written library")
    return path, read_library(path, VDD)


# Worst pick and limits

@pytest.mark.parametrize("errors", [(5.0, -3.0, 1.0), (1.0, -3.0, 5.0), (-5.0, 3.0, 1.0), (1.0, 3.0, -5.0)])
def test_the_worst_error_is_the_largest_magnitude_in_either_order(errors, capsys):
    rows = [row(100 + error, 100, edge=edge) for error, edge in zip(errors, ("rise", "fall", "rise"))]
    chosen, _ = path_bench.report(rows)
    output = capsys.readouterr().out
    print(output)
    assert chosen.error_pct == pytest.approx(errors[0] if abs(errors[0]) == 5 else errors[-1])
    assert printed(output, "worst_error_pct") == pytest.approx(5.0)


@pytest.mark.parametrize("gaps", [(0.002, 0.0005), (0.0005, 0.002)])
def test_the_worst_sdf_agreement_in_either_order(gaps, capsys):
    rows = [row(200.0, 210.0, 200.0 + gap, edge=edge) for gap, edge in zip(gaps, ("rise", "fall"))]
    _, chosen = path_bench.report(rows)
    output = capsys.readouterr().out
    print(output)
    assert chosen.sdf_ps == pytest.approx(200.002)
    assert printed(output, "sdf_worst_ratio") == pytest.approx(0.002 / 0.003, abs=1e-4)


@pytest.mark.parametrize("sta, passes", [(110.002, False), (109.998, True), (89.998, False), (90.002, True)])
def test_error_just_past_and_just_inside_the_spec(sta, passes, capsys):
    path_bench.report([row(sta, 100.0)])
    figure = printed(capsys.readouterr().out, "worst_error_pct")
    limit = spec_max("paths")
    print(f"OpenSTA {sta} ps against 100 ps direct: worst_error_pct {figure}, spec max {limit}")
    assert limit == 10
    assert (figure <= limit) is passes


@pytest.mark.parametrize("gap, passes", [(0.00301, False), (0.00299, True), (-0.00301, False)])
def test_sdf_gap_just_past_and_just_inside_the_rounding(gap, passes, capsys):
    # Four arcs at half of 1 fs each, and 1 fs of simulation precision
    path_bench.report([row(300.0, 300.0, 300.0 + gap)])
    figure = printed(capsys.readouterr().out, "sdf_worst_ratio")
    print(f"SDF {gap * 1e3:+.2f} fs off: sdf_worst_ratio {figure}, spec max {spec_max('sdf_annotation')}")
    assert (figure <= spec_max("sdf_annotation")) is passes


def test_no_row_or_no_direct_delay_fails():
    with pytest.raises(BenchError, match="no path to judge"):
        path_bench.worst([], lambda item: 0)
    with pytest.raises(BenchError, match="no relative error"):
        row(100.0, 0.0).error_pct
    with pytest.raises(BenchError, match="no SDF agreement"):
        row(100.0, 100.0, float("nan")).sdf_ratio


# OpenSTA reports

def inv_nor():
    return paths.read_path(PATHS / "path_inv_nor.v")


def test_a_captured_opensta_log_reads():
    reports, figures = path_bench.read_reports(case_text("path_inv_nor_sta.txt"), inv_nor(), SLEWS)
    print(figures)
    assert len(reports) == 8
    assert figures["path_inv_nor_slew1_rise_ps"] == pytest.approx(305.863695)
    points = reports[(1, "rise", "max")].points
    assert [point.pin for point in points] == ["din", "u1/A", "u1/Y", "u2/A", "u2/Y", "u3/A", "u3/Y", "u4/A",
                                               "u4/Y", "dout"]
    assert [point.edge for point in points][::2] == ["rise", "fall", "rise", "fall", "rise"]


def drop_section(text, marker):
    lines = text.splitlines()
    start = lines.index(marker)
    end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("elkin_report")
               or " = " in lines[index])
    return "\n".join(lines[:start] + lines[end:]) + "\n"


def test_a_missing_report_section_fails():
    text = drop_section(case_text("path_inv_nor_sta.txt"), "elkin_report path_inv_nor 1 fall min")
    with pytest.raises(BenchError, match="slew 0.35 ns, din fall, min path: the report is missing") as caught:
        path_bench.read_reports(text, inv_nor(), SLEWS)
    print(caught.value)


def test_a_missing_figure_line_fails():
    text = re.sub(r"^path_inv_nor_slew0_fall_ps = .*\n", "", case_text("path_inv_nor_sta.txt"), flags=re.M)
    with pytest.raises(BenchError, match="no path_inv_nor_slew0_fall_ps in the OpenSTA output") as caught:
        path_bench.read_reports(text, inv_nor(), SLEWS)
    print(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("0.0000 ^ input external delay", "0.0000 ^ input external dalay", "cannot read the report line"),
    ("data arrival time", "data arival time", "cannot read the report line"),
    ("path_inv_nor_slew1_rise_ps = 305.863695", "path_inv_nor_slew1_rise_ps = 305.8x", "is not a number"),
    ("path_inv_nor_slew1_rise_ps = 305.863695", "path_inv_nor_slew1_rise_ps = 306.863695", "the max report gives"),
    ("Path Type: max", "Path Type: min", "path type min"),
    ("u2/A (nand3_x1)", "u2/B (nand3_x1)", "the report runs through"),
])
def test_a_garbled_line_fails(old, new, message):
    text = case_text("path_inv_nor_sta.txt")
    assert old in text
    with pytest.raises(BenchError, match=message) as caught:
        path_bench.read_reports(text.replace(old, new, 1), inv_nor(), SLEWS)
    print(caught.value)


def test_a_line_outside_the_reports_fails():
    text = re.sub(r"^(path_inv_nor_slew0_rise_ps = .*)$", r"\1\nstray line", case_text("path_inv_nor_sta.txt"),
                  flags=re.M)
    with pytest.raises(BenchError, match="cannot read the line 'stray line'"):
        path_bench.read_reports(text, inv_nor(), SLEWS)


# Simulation logs

def nand_c():
    return paths.read_path(PATHS / "path_nand_c.v")


def test_a_clean_simulation_log_reads():
    text = case_text("vvp_clean.txt")
    path_bench.check_log(text, "path_nand_c", "vvp")
    found = path_bench.read_simulation(text, nand_c(), "path_nand_c")
    print(found)
    assert found == {"rise": 280.128, "fall": 312.026}


@pytest.mark.parametrize("name, line", [
    ("vvp_sdf_error.txt", "SDF ERROR: path_nand_c_slew0.sdf:8: Chosen value not defined."),
    ("vvp_warning.txt", "SDF WARNING: cond.sdf:42: COND not supported."),
])
def test_an_sdf_error_or_warning_in_the_vvp_log_fails(name, line):
    text = case_text(name)
    # The log reads as a clean one, with delays, so only the complaint can stop it
    path_bench.read_simulation(text, nand_c(), "path_nand_c")
    with pytest.raises(BenchError, match=re.escape(line)) as caught:
        path_bench.check_log(text, "path_nand_c", "vvp")
    print(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("rise_changes = 1", "rise_changes = 2", "changed 2 times after din rise"),
    ("fall_level = 1", "fall_level = 0", "dout ends at 0 after din fall"),
    ("start_level = 1", "start_level = x", "not a number"),
    ("rise_ps = 280.128000\n", "", "no rise_ps in the simulation output"),
])
def test_a_wrong_or_missing_simulation_figure_fails(old, new, message):
    with pytest.raises(BenchError, match=message) as caught:
        path_bench.read_simulation(case_text("vvp_clean.txt").replace(old, new), nand_c(), "path_nand_c")
    print(caught.value)


# Inputs

def test_two_slews_and_the_load_of_the_configuration():
    settings = config.load().settings
    assert path_bench.chosen_slews(settings) == (0.01, 0.35)
    assert path_bench.chosen_slews({"grid": {"slews_ns": [0.01, 0.1, 0.5, 1.0]}}) == (0.01, 0.1)
    folder, load = path_bench.path_settings(settings)
    assert folder == PATHS and load == LOAD_FF


@pytest.mark.parametrize("table, message", [
    (None, "no \\[paths\\] table"),
    ({"load_ff": 10}, "folder is None"),
    ({"folder": "tests/cases/paths", "load_ff": 0}, "load_ff is 0"),
    ({"folder": "tests/cases/paths", "load_ff": "10"}, "load_ff is '10'"),
    ({"folder": "tests/cases/paths", "load_ff": True}, "load_ff is True"),
])
def test_a_bad_paths_table_fails(table, message):
    settings = {} if table is None else {"paths": table}
    with pytest.raises(BenchError, match=message):
        path_bench.path_settings(settings)


def test_the_named_cell_comes_from_signoff_and_the_others_from_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{ROOT / "cells" / "nand3_x1.spice"}"\n')
    extra, ports = path_bench.cell_netlists(netlist, ["inv_x1", "nand3_x1", "mux2_x1"])
    print([str(item) for item in extra])
    assert extra == [ROOT / "cells" / "inv_x1.spice", ROOT / "cells" / "mux2_x1.spice"]
    assert ports["nand3_x1"] == ["A", "B", "C", "Y", "VPWR", "VGND", "VPB", "VNB"]

    netlist.write_text(f'.include "{ROOT / "cells" / "inv_x1.spice"}"\n')
    with pytest.raises(BenchError, match="defines no subcircuit nand3_x1"):
        path_bench.cell_netlists(netlist, ["inv_x1", "nand3_x1"])


def test_the_ramp_is_the_full_swing_of_the_liberty_slew(library):
    _, found = library
    ramp = path_bench.ramp_s(found, 0.35, "rise")
    print(f"0.35 ns from 20 to 80 % is a ramp of {ramp * 1e9:.4f} ns")
    assert ramp == pytest.approx(0.35e-9 / 0.6)


def direct_result(path, shift=0.0):
    """Printed figures of a direct run whose every net crosses 10 ps after the one before and settles."""
    points = {}
    for index in range(len(SLEWS)):
        point = {}
        for number, net in enumerate(path.nets):
            point[f"trise{number}"] = 1e-10 + 1e-11 * number
            point[f"tfall{number}"] = 2e-9 + 1e-11 * number
            point[f"vrise{number}"] = VDD * path.high[net] + shift
            point[f"vfall{number}"] = VDD * path.low[net]
        points[str(index)] = point
    return {"values": {}, "points": points}


def test_direct_crossings_of_a_settled_run():
    found = path_bench.read_direct(inv_nor(), direct_result(inv_nor()), SLEWS, VDD)
    assert found[(1, "fall")][-1] - found[(1, "fall")][0] == pytest.approx(4e-11)


@pytest.mark.parametrize("shift, passes", [(0.017, True), (0.019, False)])
def test_a_net_off_its_rail_just_past_one_percent_fails(shift, passes):
    result = direct_result(inv_nor(), shift)
    if passes:
        path_bench.read_direct(inv_nor(), result, SLEWS, VDD)
        return
    with pytest.raises(BenchError, match="net din stands at 1.8190 V at the end of the din rise phase"):
        path_bench.read_direct(inv_nor(), result, SLEWS, VDD)


def test_a_missing_crossing_fails():
    result = direct_result(inv_nor())
    del result["points"]["1"]["tfall2"]
    with pytest.raises(BenchError, match="slew 0.35 ns: net n2 after din fall has no finite crossing"):
        path_bench.read_direct(inv_nor(), result, SLEWS, VDD)


def test_the_model_copy_changes_only_its_precision(tmp_path):
    copy = path_bench.model_copy("mux2_x1", tmp_path)
    original = (ROOT / "cells" / "mux2_x1.v").read_text()
    text = copy.read_text()
    print(text.splitlines()[0])
    assert text.split("\n", 1)[1] == original.replace("`timescale 1ns/1ps", "`timescale 1ns/1fs")


# Hand checks

def tied_levels(path, name):
    """The side levels of one instance of a path, from its ties."""
    instance = next(item for item in path.instances if item.name == name)
    return {pin: 1 if net == paths.ONE else 0 for pin, net in instance.pins if net in (paths.ZERO, paths.ONE)}


def table_delay(group, templates, cell, pin, edge, slew, load, levels):
    """The cell_rise or cell_fall of a cell's arc at one slew and load, bilinear in its own index.

    A pin with a timing group per side state takes the group whose when holds at the instance's ties.
    """
    output = group.get_groups("cell", cell)[0].get_groups("pin", "Y")[0]
    timings = [item for item in output.get_groups("timing") if str(item["related_pin"]).strip('"') == pin]
    if len(timings) > 1:
        timings = [item for item in timings
                   if evaluate(parse_expression(str(item["when"]).strip('"')), {**levels, pin: False})]
    assert len(timings) == 1, f"{cell} has {len(timings)} timing groups of {pin} at {levels}"
    table = timings[0].get_groups(f"cell_{edge}")[0]
    template = templates[str(table.args[0])]
    axes = [np.array([float(value) for value in str((table.get(key) or template[key])[0]).strip('"').split(",")])
            for key in ("index_1", "index_2")]
    values = table.get_array("values")
    return bilinear(list(axes[0]), list(axes[1]), values, slew, load, f"{cell} {pin} cell_{edge}")


@pytest.mark.parametrize("name", ["path_fanout", "path_inv_nor", "path_nand_b", "path_nand_c"])
def test_opensta_against_the_sum_of_the_library_tables(name, tmp_path, tools, library):
    library_path, found = library
    group = parse_liberty(library_path.read_text())
    templates = {str(item.args[0]): item for item in group.get_groups("lu_table_template")}
    path = paths.read_path(PATHS / f"{name}.v")
    reports, figures, _ = path_bench.timing(path, library_path, found, SLEWS, LOAD_FF, tmp_path)
    for index, slew in enumerate(SLEWS):
        for edge in ("rise", "fall"):
            points = reports[(index, edge, "max")].points
            total = 0.0
            for before, after in zip(points, points[1:]):
                if after.pin.endswith("/Y"):
                    pin = before.pin.split("/")[1]
                    levels = tied_levels(path, after.pin.split("/")[0])
                    total += table_delay(group, templates, after.cell, pin, after.edge, before.slew, after.cap,
                                         levels)
            figure = figures[path_bench.figure_name(path, index, edge)]
            print(f"{name} slew {slew} ns din {edge}: OpenSTA {figure:.4f} ps, sum of table delays "
                  f"{total * 1e3:.4f} ps")
            assert abs(total * 1e3 - figure) <= 1.0


NO_COND = ("Icarus Verilog 13 takes no COND entry of an SDF, so the arcs that the library writes for the side "
           "states of aoi21_x1 B1 and mux2_x1 S keep their models' specify delays on path_fanout (510.166 against "
           "168.262 ps at 0.01 ns, din rising)")


@pytest.mark.parametrize("name", [
    pytest.param("path_fanout", marks=pytest.mark.xfail(strict=True, reason=NO_COND)),
    "path_inv_nor", "path_nand_b", "path_nand_c",
])
def test_the_sdf_simulation_matches_opensta(name, tmp_path, tools, library):
    library_path, found = library
    path = paths.read_path(PATHS / f"{name}.v")
    _, figures, sdf = path_bench.timing(path, library_path, found, SLEWS, LOAD_FF, tmp_path / "sta")
    path_bench.read_back(path, library_path, found, LOAD_FF, sdf, tmp_path / "sta")
    simulated = path_bench.simulate_sdf(path_bench.find_tools(), path, sdf, tmp_path / "sim")
    for index, slew in enumerate(SLEWS):
        for edge in ("rise", "fall"):
            compared = row(figures[path_bench.figure_name(path, index, edge)], 1.0, simulated[index][edge], name,
                           slew, edge, len(path.stages))
            print(f"{name} slew {slew} ns din {edge}: OpenSTA {compared.sta_ps:.6f} ps, SDF simulation "
                  f"{compared.sdf_ps:.6f} ps, ratio {compared.sdf_ratio:.3f}")
            assert compared.sdf_ratio <= 1.0


# The bench on one path, against its own waveform

def with_waveforms(original):
    """The bench's direct run with every probed node written out after each transient."""
    def run(path, *arguments):
        found = original(path, *arguments)
        nodes = re.search(r"^save (.*)$", found.deck, re.M)[1]
        counter = iter(range(len(SLEWS)))
        deck = re.sub(r"^(tran .*)$", lambda match: f"{match[1]}\nwrdata wave{next(counter)}.txt {nodes}",
                      found.deck, flags=re.M)
        return path_bench.Run(found.name, deck, point_expected=found.point_expected, points=found.points,
                              transients=found.transients, point_names=found.point_names)
    return run


def crossings(data, column, level, after):
    """Times and edges of the first crossing of a level after a time, linear between the written points."""
    time, value = data[:, 2 * column], data[:, 2 * column + 1]
    for index in range(len(time) - 1):
        if time[index + 1] <= after:
            continue
        low, high = value[index] - level, value[index + 1] - level
        if low == 0 or low * high < 0:
            share = low / (low - high)
            return time[index] + share * (time[index + 1] - time[index]), "rise" if high > low else "fall"
    raise AssertionError(f"column {column} never crosses {level} V after {after} s")


def test_the_bench_on_one_path_against_its_own_waveform(tmp_path, monkeypatch, capsys, tools, library):
    setup = config.load()
    folder = tmp_path / "paths"
    folder.mkdir()
    shutil.copy(PATHS / "path_inv_nor.v", folder)
    work = tmp_path / "signoff"
    work.mkdir()
    (tmp_path / "header.spice").write_text(f'* tt\n.lib "{setup.models}" {setup.corner.section}\n'
                                           f".temp {setup.corner.temp:g}\n")
    (tmp_path / "cells.spice").write_text(f'.include "{ROOT / "cells" / "nand3_x1.spice"}"\n')
    for key, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                       ("SIGNOFF_DIR", work), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", VDD)):
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(path_bench, "path_settings", lambda settings: (folder, LOAD_FF))
    monkeypatch.setattr(path_bench, "direct_run", with_waveforms(path_bench.direct_run))
    print("running the path bench on path_inv_nor, one ngspice session")
    code = path_bench.main([])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0, captured.err

    # The table's rows
    table = {}
    for match in re.finditer(r"^path_inv_nor\s+(\S+)\s+(rise|fall)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", captured.out,
                             re.M):
        table[(float(match[1]), match[2])] = [float(value) for value in match.group(3, 4, 5, 6)]
    assert sorted(table) == sorted((slew, edge) for slew in SLEWS for edge in ("rise", "fall"))
    worst = max(abs(values[3]) for values in table.values())
    assert printed(captured.out, "worst_error_pct") == pytest.approx(worst, abs=1e-3)

    # Each stage from the written waveform, and the path as their sum
    path = inv_nor()
    waves = sorted((work / "elkin" / "runs").glob("w*/wave*.txt"))
    assert [item.name for item in waves] == ["wave0.txt", "wave1.txt"]
    for index, (slew, wave) in enumerate(zip(SLEWS, waves)):
        data = np.loadtxt(wave)
        for edge, start in (("rise", path_bench.LEAD_S), ("fall", None)):
            if start is None:
                ramp = path_bench.ramp_s(library[1], slew, "rise")
                start = path_bench.LEAD_S + ramp + path_bench.SETTLE_S
            times = []
            for column, net in enumerate(path.nets):
                time, found = crossings(data, column, VDD / 2, start)
                assert found == path.edge(net, edge), f"{net} {found}s after din {edge}"
                times.append(time)
            stages = [(later - earlier) * 1e12 for earlier, later in zip(times, times[1:])]
            direct = table[(slew, edge)][2]
            print(f"slew {slew} ns din {edge}: stages {', '.join(f'{stage:.3f}' for stage in stages)} ps, sum "
                  f"{sum(stages):.4f} ps, bench {direct:.4f} ps")
            assert all(stage > 0 for stage in stages)
            assert sum(stages) == pytest.approx(direct, abs=0.01)


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert path_bench.main([]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("paths: FAIL, SIGNOFF_HEADER")
