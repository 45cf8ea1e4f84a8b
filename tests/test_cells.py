# Cell netlists and the stack rule

import pytest

from elkin import cells, views
from elkin.config import ConfigError, load
from helpers import fitted_setup

BUILT = ("inv_x1", "nand3_x1")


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
    assert cells.stack_rule_errors(cells.topology(name), text, params["mu"]["value"], setup.settings) == []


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
    assert any("MP2 is missing" in error for error in cells.stack_rule_errors(topology, dropped, mu, setup.settings))
    assert any("wired" in error for error in cells.stack_rule_errors(topology, rewired, mu, setup.settings))


@pytest.mark.parametrize("name, widths", [
    ("inv_x1", {"MN0": 1, "MP0": "mu"}),
    ("nand3_x1", {"MN0": 3, "MN1": 3, "MN2": 3, "MP0": "mu", "MP1": "mu", "MP2": "mu"}),
    ("nor2_x2", {"MN0": 2, "MN1": 2, "MP0": "4mu", "MP1": "4mu"}),
    ("aoi21_x1", {"MN0": 1, "MN1": 2, "MN2": 2, "MP0": "2mu", "MP1": "2mu", "MP2": "2mu"}),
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


def test_narrow_device_is_refused():
    settings = load().settings
    with pytest.raises(ConfigError, match="below 0.42"):
        cells.devices(cells.topology("inv_x1"), 0.6, settings)


def test_logic_of_each_topology():
    nand3 = cells.topology("nand3_x1")
    aoi21 = cells.topology("aoi21_x1")
    assert [nand3.logic(state) for state in cells.states(nand3)] == [1] * 7 + [0]
    assert aoi21.logic({"A1": 1, "A2": 1, "B1": 0}) == 0
    assert aoi21.logic({"A1": 1, "A2": 0, "B1": 0}) == 1
    assert nand3.function == "!(A&B&C)"
    with pytest.raises(ConfigError, match="unknown cell"):
        cells.topology("nokit_cell")
