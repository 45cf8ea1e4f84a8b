# Mapping bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from elkin.checks import mapping_bench
from elkin.checks.mapping_bench import BenchError, Port
from elkin.config import ConfigError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGNS = ROOT / "tests" / "cases" / "designs"
LIBRARY = CASES / "mapping_cells.lib"
CELLS = ("inv_x1", "nand2_x1", "nor2_x1", "aoi21_x1", "mux2_x1")
VECTORS = {"ripple_adder4": 512, "mux4": 64, "bus_invert8": 512}


@pytest.fixture
def tools():
    """The simulators and Yosys; a missing one fails the test rather than skipping it."""
    missing = [tool for tool in mapping_bench.TOOLS if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found on PATH; the mapping tests need them")


def figures(text):
    return {match[1]: int(match[2]) for match in re.finditer(r"^(\w+) = (\d+)$", text, re.M)}


def run(capsys, *arguments):
    code = mapping_bench.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.out, end="")
    print(f"exit {code}, stderr: {captured.err.strip()}")
    return code, captured.out, captured.err


def model_copy(folder):
    folder.mkdir()
    for name in CELLS:
        shutil.copy(CASES / f"{name}.v", folder / f"{name}.v")
        shutil.copy(CASES / f"{name}.spice", folder / f"{name}.spice")
    return folder


def adder_only(folder):
    folder.mkdir()
    shutil.copy(DESIGNS / "ripple_adder4.v", folder / "ripple_adder4.v")
    return folder


# Transistor netlist ports

def test_netlist_ports_match_the_library():
    library = mapping_bench.load_library(LIBRARY, CASES)
    checked = mapping_bench.check_netlists(library, mapping_bench.default_netlists(library, CASES))
    print(f"checked {checked}")
    assert checked == list(CELLS)


def test_netlist_named_by_signoff_is_read(monkeypatch):
    library = mapping_bench.load_library(LIBRARY, CASES)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mux2_x1.spice"))
    assert mapping_bench.check_netlists(library, mapping_bench.default_netlists(library, CASES)) == ["mux2_x1"]


@pytest.mark.parametrize("text, message", [
    (".subckt nand2_x1 A Y VPWR VGND VPB VNB\n.ends\n", "has ports A VGND VNB VPB VPWR Y"),
    (".subckt nand2_x1 A B C Y VPWR VGND VPB VNB\n.ends\n", "has ports A B C"),
    (".subckt nand2_x1 A B Y VPWR VGND\n.ends\n", "has ports A B VGND VPWR Y"),
    (".subckt nokit_cell A Y VPWR VGND VPB VNB\n.ends\n", "no cell of"),
])
def test_netlist_ports_off_the_library_fail(tmp_path, text, message):
    library = mapping_bench.load_library(LIBRARY, CASES)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError, match=message) as caught:
        mapping_bench.check_netlists(library, [netlist])
    print(caught.value)


def test_netlist_included_by_a_wrapper_is_read(tmp_path):
    library = mapping_bench.load_library(LIBRARY, CASES)
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* The cells of a bench\n.include "{CASES / "nor2_x1.spice"}"\n.inc {CASES / "inv_x1.spice"}\n')
    assert mapping_bench.check_netlists(library, [wrapper]) == ["inv_x1", "nor2_x1"]


def test_wrapper_with_a_missing_include_fails(tmp_path):
    library = mapping_bench.load_library(LIBRARY, CASES)
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'.include "{tmp_path / "nokit.spice"}"\n')
    with pytest.raises(BenchError, match="nokit.spice does not exist"):
        mapping_bench.check_netlists(library, [wrapper])


def test_missing_netlist_fails(tmp_path):
    library = mapping_bench.load_library(LIBRARY, CASES)
    with pytest.raises(BenchError, match="does not exist"):
        mapping_bench.check_netlists(library, [tmp_path / "nokit.spice"])


# Mapping with the test library

def test_designs_map_and_match_on_every_vector(tools, tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "elkin.checks.mapping_bench", "--lib", str(LIBRARY),
                             "--cells", str(CASES), "--work", str(tmp_path)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for design, vectors in VECTORS.items():
        assert found[f"{design}_vectors"] == vectors
        assert found[f"{design}_errors"] == 0
        assert found[f"{design}_cells"] > 0
        assert (tmp_path / design / "yosys.log").is_file()
    assert found["mapping_errors"] == 0
    assert result.stdout.splitlines()[-1] == "mapping_errors = 0"


@pytest.mark.parametrize("cell, correct, broken", [
    ("nand2_x1", "assign Y = ~(A & B);", "assign Y = A & B;"),
    ("inv_x1", "assign Y = ~A;", "assign Y = 1'bx;"),
])
def test_wrong_model_counts_errors(tools, tmp_path, capsys, cell, correct, broken):
    models = model_copy(tmp_path / "models")
    path = models / f"{cell}.v"
    text = path.read_text()
    assert correct in text
    path.write_text(f"// Deliberate test bug written by {Path(__file__).name}: {broken}\n"
                    + text.replace(correct, broken))
    print(f"{cell}: {correct} replaced by {broken}")

    code, out, _ = run(capsys, "--lib", LIBRARY, "--cells", models, "--designs", adder_only(tmp_path / "designs"),
                       "--work", tmp_path / "work")
    assert code == 0
    assert f"{cell} " in out
    found = figures(out)
    assert found["ripple_adder4_errors"] > 0
    assert found["mapping_errors"] == found["ripple_adder4_errors"]
    assert "mismatch: vector" in out


# Inputs that stop the bench

def test_missing_library_fails(tools, tmp_path, capsys):
    code, out, err = run(capsys, "--lib", tmp_path / "nokit.lib", "--cells", CASES, "--work", tmp_path)
    assert code == 1
    assert "nokit.lib does not exist" in err
    assert "mapping_errors" not in out


def test_garbled_library_fails(tools, tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:4000])
    code, out, err = run(capsys, "--lib", garbled, "--cells", CASES, "--work", tmp_path)
    assert code == 1
    assert "cannot read the library" in err
    assert "mapping_errors" not in out


@pytest.mark.parametrize("folder, message", [("absent", "does not exist"), ("empty", "holds no .v design")])
def test_missing_design_fails(tools, tmp_path, capsys, folder, message):
    (tmp_path / "empty").mkdir()
    code, out, err = run(capsys, "--lib", LIBRARY, "--cells", CASES, "--designs", tmp_path / folder,
                         "--work", tmp_path / "work")
    assert code == 1
    assert message in err
    assert "mapping_errors" not in out


def test_design_named_apart_from_its_module_fails(tools, tmp_path, capsys):
    designs = tmp_path / "designs"
    designs.mkdir()
    shutil.copy(DESIGNS / "mux4.v", designs / "mux4_copy.v")
    code, out, err = run(capsys, "--lib", LIBRARY, "--cells", CASES, "--designs", designs, "--work", tmp_path / "work")
    assert code == 1
    assert "yosys exited with" in err
    assert (tmp_path / "work" / "mux4_copy" / "yosys.log").is_file()
    assert "mapping_errors" not in out


def test_missing_model_fails(tools, tmp_path, capsys):
    models = model_copy(tmp_path / "models")
    (models / "aoi21_x1.v").unlink()
    code, out, err = run(capsys, "--lib", LIBRARY, "--cells", models, "--work", tmp_path / "work")
    assert code == 1
    assert "aoi21_x1.v missing" in err
    assert "mapping_errors" not in out


def test_default_library_follows_the_corner(tmp_path, capsys, monkeypatch):
    path = mapping_bench.default_library("tt")
    print(f"tt: {path}")
    assert path == ROOT / "build" / "lib" / "tt" / "elkin_tt.lib"
    with pytest.raises(ConfigError, match="nokit"):
        mapping_bench.default_library("nokit")

    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    code, out, err = run(capsys, "--work", tmp_path)
    assert code == 1
    assert "no corner 'nokit'" in err
    assert "mapping_errors" not in out


def test_missing_tool_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = run(capsys, "--lib", LIBRARY, "--cells", CASES, "--work", tmp_path / "work")
    assert code == 1
    assert "yosys, iverilog, vvp not found on PATH" in err
    assert "mapping_errors" not in out


# Count line

def test_count_line_is_read():
    errors = mapping_bench.read_count((CASES / "vvp_good.txt").read_text(), 512)
    print(f"vvp_good.txt: {errors} errors")
    assert errors == 2


@pytest.mark.parametrize("case, message", [
    ("vvp_garbled.txt", "garbled count line"),
    ("vvp_missing.txt", "no mapping_count line"),
    ("vvp_short.txt", "applied 256 vectors, not 512"),
])
def test_bad_count_line_fails(case, message):
    with pytest.raises(BenchError, match=message) as raised:
        mapping_bench.read_count((CASES / case).read_text(), 512)
    print(f"{case}: {raised.value}")


# Mapped netlist

def test_netlist_with_ties_is_accepted():
    netlist = mapping_bench.read_netlist((CASES / "mapped_ties.v").read_text(), "sample_mapped", set(CELLS))
    print(f"mapped_ties.v: {netlist}")
    assert netlist.instances == {"nand2_x1": 1, "inv_x1": 1}
    assert (netlist.ties, netlist.connections) == (1, 1)


@pytest.mark.parametrize("case, message", [
    ("mapped_foreign.v", r"not in the library: \$_NOT_ \(1\), nokit_and2 \(1\)"),
    ("mapped_logic.v", "computes logic outside the library"),
    ("mapped_undefined.v", "undefined constant"),
])
def test_netlist_outside_the_library_fails(case, message):
    with pytest.raises(BenchError, match=message) as raised:
        mapping_bench.read_netlist((CASES / case).read_text(), "sample_mapped", set(CELLS))
    print(f"{case}: {raised.value}")


def test_netlist_of_another_module_fails():
    with pytest.raises(BenchError, match="not other_mapped alone"):
        mapping_bench.read_netlist((CASES / "mapped_ties.v").read_text(), "other_mapped", set(CELLS))


# Vectors and settling

def test_input_bits_up_to_the_limit():
    ports = [Port("a", "input", mapping_bench.MAX_INPUTS), Port("y", "output", 1)]
    _, vectors = mapping_bench.testbench("wide", ports, 10)
    print(f"{mapping_bench.MAX_INPUTS} input bits: {vectors} vectors")
    assert vectors == 2 ** mapping_bench.MAX_INPUTS

    ports[0] = Port("a", "input", mapping_bench.MAX_INPUTS + 1)
    with pytest.raises(BenchError, match=f"{mapping_bench.MAX_INPUTS + 1} input bits"):
        mapping_bench.testbench("wide", ports, 10)


def test_specify_delays_are_read():
    delays = {name: mapping_bench.specify_delay_ns(CASES / f"{name}.v") for name in ("mux2_x1", "inv_x1")}
    delays["nand3_x1"] = mapping_bench.specify_delay_ns(ROOT / "cells" / "nand3_x1.v")
    print(f"longest path delays: {delays} ns")
    assert delays == {"mux2_x1": 0.150, "inv_x1": 0.070, "nand3_x1": 0.230}
