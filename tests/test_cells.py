# Cell netlists and the stack rule

import re

import pytest

from elkin import arcs, cells, effort, liberty, verilog, views
from elkin.config import ConfigError, load
from helpers import fitted_setup

BUILT = ("inv_x1", "inv_x4", "nand3_x1", "nor2_x2", "aoi21_x1", "mux2_x1")
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"

# Y of mux2_x1 by (A0, A1, S), written out
MUX_TABLE = {(0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
             (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1}


@pytest.fixture(scope="module")
def fit(tmp_path_factory, fit_params):
    setup = fitted_setup(tmp_path_factory.mktemp("cells"), fit_params)
    mu = fit_params["mu"]
    print(f"mu from the session's device fit: {mu['value']:.2f} (exact {mu['exact']:.4f})")
    return setup, fit_params


@pytest.mark.parametrize("name", BUILT)
def test_committed_netlist_is_regenerated_exactly(fit, name):
    setup, params = fit
    generator = views.generator_line(setup, params)
    print(f"{name}: regenerating from mu = {params['mu']['value']:.2f}, title {generator!r}")
    text = cells.netlist(cells.topology(name), params["mu"]["value"], setup.settings, generator)
    assert (cells.CELLS / f"{name}.spice").read_text() == text


@pytest.mark.parametrize("name", BUILT)
def test_committed_netlist_keeps_the_stack_rule(fit, name):
    setup, params = fit
    text = (cells.CELLS / f"{name}.spice").read_text()
    errors = cells.stack_rule_errors(cells.topology(name), text, params["mu"]["value"], setup.settings)
    print(f"{name}: committed netlist against the stack rule: {errors or 'no errors'}")
    assert errors == []


def device_line(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"X{name} ")]
    assert len(found) == 1, f"no single line of X{name}"
    return found[0]


def with_line(text, name, change):
    """The netlist with one device line passed through change."""
    line = device_line(text, name)
    changed = change(line)
    assert changed != line
    return text.replace(line, changed)


def width_of(line):
    return float(re.search(r" w=(\S+)", line)[1])


def scaled_width(line, factor):
    return re.sub(r" w=\S+", f" w={width_of(line) * factor:g}", line)


@pytest.mark.parametrize("name, device", [("inv_x4", "MP0"), ("nor2_x2", "MP1"), ("aoi21_x1", "MN2"),
                                          ("mux2_x1", "MNI1")])
def test_device_off_the_stack_rule_fails(fit, name, device):
    setup, params = fit
    text = (cells.CELLS / f"{name}.spice").read_text()
    broken = with_line(text, device, lambda line: scaled_width(line, 0.5))
    print(f"{name}: {device} at half width: {device_line(broken, device)}")
    errors = cells.stack_rule_errors(cells.topology(name), broken, params["mu"]["value"], setup.settings)
    print(errors)
    assert len(errors) == 1 and f"device {device} has w=" in errors[0]


@pytest.mark.parametrize("device, wrong", [("MNT0", PMOS), ("MPT1", NMOS)])
def test_mux_gate_device_of_the_wrong_type_fails(fit, device, wrong):
    setup, params = fit
    text = (cells.CELLS / "mux2_x1.spice").read_text()
    broken = with_line(text, device, lambda line: re.sub(r"sky130_fd_pr__\S+", wrong, line))
    print(f"mux2_x1: {device} swapped to {wrong}: {device_line(broken, device)}")
    errors = cells.stack_rule_errors(cells.topology("mux2_x1"), broken, params["mu"]["value"], setup.settings)
    print(errors)
    assert len(errors) == 1 and f"device {device} is a {wrong}" in errors[0]


def test_mux_gate_device_of_the_wrong_size_fails(fit):
    # Give a pass device the width of the single select PMOS, as if it stood alone on its path
    setup, params = fit
    text = (cells.CELLS / "mux2_x1.spice").read_text()
    single = width_of(device_line(text, "MPS"))
    broken = with_line(text, "MPT0", lambda line: re.sub(r" w=\S+", f" w={single:g}", line))
    print(f"mux2_x1: MPT0 at the select PMOS width: {device_line(broken, 'MPT0')}")
    errors = cells.stack_rule_errors(cells.topology("mux2_x1"), broken, params["mu"]["value"], setup.settings)
    print(errors)
    assert len(errors) == 1 and "device MPT0 has w=" in errors[0]


def test_mux_missing_and_rewired_devices_fail(fit):
    setup, params = fit
    mu = params["mu"]["value"]
    text = (cells.CELLS / "mux2_x1.spice").read_text()
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("XMPO "))
    rewired = with_line(text, "MNT1", lambda line: line.replace("XMNT1 m S a1b", "XMNT1 m sb a1b"))
    mux = cells.topology("mux2_x1")
    for label, netlist, wanted in (("MPO dropped", dropped, "MPO is missing"), ("MNT1 on sb", rewired, "wired")):
        errors = cells.stack_rule_errors(mux, netlist, mu, setup.settings)
        print(f"mux2_x1 with {label}: {errors}")
        assert any(wanted in error for error in errors)


def test_widened_device_breaks_the_stack_rule(fit):
    setup, params = fit
    text = (cells.CELLS / "nand3_x1.spice").read_text()
    broken = text.replace("XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1.95", "XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1.3")
    assert broken != text
    errors = cells.stack_rule_errors(cells.topology("nand3_x1"), broken, params["mu"]["value"], setup.settings)
    print(errors)
    assert len(errors) == 1 and "XMN1" not in errors[0] and "MN1" in errors[0]


def test_missing_and_rewired_devices_fail(fit):
    setup, params = fit
    mu = params["mu"]["value"]
    text = (cells.CELLS / "nand3_x1.spice").read_text()
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith("XMP2"))
    rewired = text.replace("XMN0 Y A n1", "XMN0 Y B n1")
    topology = cells.topology("nand3_x1")
    print("nand3_x1 with MP2 dropped and with MN0 on B")
    assert any("MP2 is missing" in error for error in cells.stack_rule_errors(topology, dropped, mu, setup.settings))
    assert any("wired" in error for error in cells.stack_rule_errors(topology, rewired, mu, setup.settings))


@pytest.mark.parametrize("name, widths", [
    ("inv_x1", {"MN0": 1, "MP0": "mu"}),
    ("nand3_x1", {"MN0": 3, "MN1": 3, "MN2": 3, "MP0": "mu", "MP1": "mu", "MP2": "mu"}),
    ("nor2_x2", {"MN0": 2, "MN1": 2, "MP0": "4mu", "MP1": "4mu"}),
    ("aoi21_x1", {"MN0": 1, "MN1": 2, "MN2": 2, "MP0": "2mu", "MP1": "2mu", "MP2": "2mu"}),
    ("inv_x4", {"MN0": 4, "MP0": "4mu"}),
    ("mux2_x1", {"MNI0": 2, "MPI0": "2mu", "MNI1": 2, "MPI1": "2mu", "MNS": 1, "MPS": "mu",
                 "MNT0": 2, "MPT0": "2mu", "MNT1": 2, "MPT1": "2mu", "MNO": 1, "MPO": "mu"}),
])
def test_stack_rule_by_hand(name, widths):
    settings = load().settings
    mu = 2.0
    unit = settings["cells"]["unit_width_um"]
    expected = {device: unit * (mu * (int(rule[:-2] or 1)) if isinstance(rule, str) else rule)
                for device, rule in widths.items()}
    sized = {device.name: device.width for device in cells.devices(cells.topology(name), mu, settings)[0]}
    print(name, sized)
    assert sized == pytest.approx(expected)


def test_mux_junctions_by_hand():
    # At mu = 2 the pass devices are 1.3 um (N) and 2.6 um (P) wide. A shared strip gives each
    # side W x 0.21 / 2 and W + 0.21, a contacted one W x 0.29 and 2 (W + 0.29).
    settings = load().settings
    text = cells.netlist(cells.topology("mux2_x1"), 2.0, settings, "hand check")
    expected = {
        "MPT0": "XMPT0 m S a0b VPB sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 ad=0.273 as=0.273 pd=2.81 ps=2.81",
        "MNI0": "XMNI0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.1365 as=0.377 pd=1.51 ps=3.18",
        "MNS": "XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
    }
    for name, line in expected.items():
        print(f"{name}: {device_line(text, name)}")
        assert device_line(text, name) == line


def test_mux_area_by_hand():
    # Each device is W (L + its two strips), 0.29 um contacted or 0.105 um as half a shared strip.
    # NMOS at mu = 2: 2 x 1.3 x 0.545 (input inverters) + 2 x 0.65 x 0.73 (select and output)
    # + 2 x 1.3 x 0.36 (pass devices) = 3.302 um^2, and the PMOS are twice as wide.
    settings = load().settings
    area = cells.area(cells.topology("mux2_x1"), 2.0, settings)
    print(f"mux2_x1 active area at mu = 2: {area:.4f} um^2, by hand 9.906 um^2")
    assert area == pytest.approx(9.906, abs=1e-9)


def test_narrow_device_is_refused():
    settings = load().settings
    print("inv_x1 at mu = 0.6, so its PMOS would be 0.39 um")
    with pytest.raises(ConfigError, match="below 0.42"):
        cells.devices(cells.topology("inv_x1"), 0.6, settings)


def test_logic_of_each_topology():
    nand3 = cells.topology("nand3_x1")
    aoi21 = cells.topology("aoi21_x1")
    print(f"nand3_x1 {nand3.function}, aoi21_x1 {aoi21.function}")
    assert [nand3.logic(state) for state in cells.states(nand3)] == [1] * 7 + [0]
    assert aoi21.logic({"A1": 1, "A2": 1, "B1": 0}) == 0
    assert aoi21.logic({"A1": 1, "A2": 0, "B1": 0}) == 1
    assert nand3.function == "!(A&B&C)"
    with pytest.raises(ConfigError, match="unknown cell"):
        cells.topology("nokit_cell")


def test_mux_logic_against_the_table():
    mux = cells.topology("mux2_x1")
    assert mux.inputs == ("A0", "A1", "S") and mux.strength == 1
    for state in cells.states(mux):
        key = (state["A0"], state["A1"], state["S"])
        print(f"A0={key[0]} A1={key[1]} S={key[2]}: Y = {mux.logic(state)}, table {MUX_TABLE[key]}")
        assert mux.logic(state) == MUX_TABLE[key]
    assert len(cells.states(mux)) == len(MUX_TABLE)


def test_mux_functions_agree_with_logic():
    mux = cells.topology("mux2_x1")
    trees = {"function": liberty.parse_expression(mux.function),
             "verilog_function": verilog.parse_verilog_expression(mux.verilog_function)}
    print(f"function {mux.function!r}, verilog_function {mux.verilog_function!r}")
    for state in cells.states(mux):
        for label, tree in trees.items():
            assert int(liberty.evaluate(tree, state)) == mux.logic(state), f"{label} at {state}"


def test_mux_pin_senses():
    mux = cells.topology("mux2_x1")
    found = {pin: arcs.sense(mux, pin) for pin in mux.inputs}
    print(f"mux2_x1 senses: {found}")
    assert found == {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}


def test_mux_is_left_out_of_the_effort_prediction():
    predicted = effort.predict(2, load().settings, effort.IdealDevices(2))
    print(f"predicted cells: {sorted(predicted)}, left out: {effort.NOT_PREDICTED}")
    assert "mux2_x1" not in predicted and sorted(predicted) == sorted(set(BUILT) - {"mux2_x1"})
