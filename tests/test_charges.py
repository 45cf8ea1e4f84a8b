# Tabulated terminal charges against transient charge

import pytest

from elkin import devices
from elkin.engine import Run
from elkin.tables import DeviceTables
from helpers import render

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
WIDTH = 1.0
LENGTH = 0.15
NODES = {"gate": "g", "drain": "d", "source": "s", "bulk": "b"}
TIMING = {"start": "1n", "stop": "11n", "end": "12n", "step": "10p"}
END_S = 12e-9
TOLERANCE = 0.02

# Neither step carries DC current, because the gate step holds V_DS at 0 V and the drain step
# holds the gate off. Each step goes between two frame points (V_GS, V_DS) of the 50 mV grid.
STEPS = {
    "gate": ((0.2, 0.0), (1.6, 0.0)),
    "drain": ((0.0, 0.2), (0.0, 1.4)),
}
CASES = [(model, step) for model in (NMOS, PMOS) for step in STEPS]


def physical_levels(model, frame):
    """Terminal voltages with source and bulk at 0 V, where a PMOS frame point is (V_SG, V_SD)."""
    sign = -1.0 if model == PMOS else 1.0
    vgs, vds = frame
    return {"gate": sign * vgs, "drain": sign * vds, "source": 0.0, "bulk": 0.0}


def step_run(setup, model, step, width=WIDTH, length=LENGTH):
    before, after = (physical_levels(model, frame) for frame in STEPS[step])
    terminals = [{"node": node, "before": f"{before[name]:g}", "after": f"{after[name]:g}"}
                 for name, node in NODES.items()]
    deck = render("charge_step.sp", model=model, width=width, length=length, models=setup.models,
                  section=setup.corner.section, options=setup.options, temp=setup.corner.temp,
                  junctions=devices.junctions(width, setup.settings), terminals=terminals, **TIMING)
    expected = tuple(f"q{node}" for node in NODES.values()) + tuple(f"i{node}" for node in NODES.values())
    return Run(f"charge step {devices.short(model)} {width:g}/{length:g} {step}", deck, expected=expected)


@pytest.fixture(scope="module")
def transients(device_setup, device_pool):
    runs = [step_run(device_setup, model, step) for model, step in CASES]
    print(f"running {len(runs)} charge-step transients")
    results = device_pool.run_all(runs, label="charge steps")
    return {case: result["values"] for case, result in zip(CASES, results)}


def table_changes(folder, model, step, width=WIDTH, length=LENGTH):
    """Physical charge delivered into each terminal over the step, from the tables."""
    table = DeviceTables.load(folder, model).at(width, length)
    sign = -1.0 if model == PMOS else 1.0
    before, after = STEPS[step]
    return {name: sign * (table.value(f"{name}_charge", *after) - table.value(f"{name}_charge", *before))
            for name in NODES}


def misses(measured, expected):
    """Error of each terminal as a fraction of the largest tabulated change of the step."""
    largest = max(abs(value) for value in expected.values())
    return {name: (measured[name] - expected[name]) / largest for name in NODES}


def passes(measured, expected):
    return all(abs(error) <= TOLERANCE for error in misses(measured, expected).values())


def measured_charges(values):
    return {name: values[f"q{node}"] for name, node in NODES.items()}


@pytest.mark.parametrize("model, step", CASES, ids=[f"{devices.short(model)}-{step}" for model, step in CASES])
def test_step_charge_matches_tables(device_tables, transients, model, step):
    values = transients[(model, step)]
    measured = measured_charges(values)
    expected = table_changes(device_tables, model, step)
    errors = misses(measured, expected)
    largest = max(abs(value) for value in expected.values())
    for name in NODES:
        print(f"{devices.short(model)} {step} step, {name}: transient {measured[name]:.4e} C, "
              f"tables {expected[name]:.4e} C, error {100 * errors[name]:+.3f} % of {largest:.3e} C")

    # Bound the charge a leftover DC current could carry over the whole run
    leak = max(abs(values[f"i{node}"]) for node in NODES.values()) * END_S
    print(f"{devices.short(model)} {step} step: final current times run time {leak:.2e} C")
    assert leak < 1e-3 * largest

    worst = max(errors, key=lambda name: abs(errors[name]))
    assert abs(errors[worst]) <= TOLERANCE, f"{worst} misses by {100 * errors[worst]:.2f} %"


@pytest.mark.parametrize("model, step", CASES, ids=[f"{devices.short(model)}-{step}" for model, step in CASES])
def test_tolerance_catches_scale_and_sign(device_tables, transients, model, step):
    measured = measured_charges(transients[(model, step)])
    expected = table_changes(device_tables, model, step)
    assert passes(measured, expected)

    # Double the tables, then negate them as a PMOS read in the wrong frame would be
    doubled = {name: 2 * value for name, value in expected.items()}
    negated = {name: -value for name, value in expected.items()}
    for label, wrong in (("factor of 2", doubled), ("swapped sign", negated)):
        worst = max(abs(error) for error in misses(measured, wrong).values())
        print(f"{devices.short(model)} {step} step with a {label}: worst error {100 * worst:.1f} %")
        assert not passes(measured, wrong), label


def test_tolerance_catches_swapped_drain_and_source(device_tables, transients):
    for model in (NMOS, PMOS):
        measured = measured_charges(transients[(model, "drain")])
        expected = table_changes(device_tables, model, "drain")
        swapped = dict(expected, drain=expected["source"], source=expected["drain"])
        worst = max(abs(error) for error in misses(measured, swapped).values())
        print(f"{devices.short(model)} drain step with drain and source swapped: worst error {100 * worst:.1f} %")
        assert not passes(measured, swapped)


EXPECTED = {"gate": 1.0, "drain": -0.5, "source": -0.5, "bulk": 0.0}


@pytest.mark.parametrize("measured, result", [
    # just inside and just past 2 % of the largest change, on either side and terminal
    ({"gate": 1.0199, "drain": -0.5, "source": -0.5, "bulk": 0.0}, True),
    ({"gate": 1.0201, "drain": -0.5, "source": -0.5, "bulk": 0.0}, False),
    ({"gate": 1.0, "drain": -0.5, "source": -0.5, "bulk": -0.0199}, True),
    ({"gate": 1.0, "drain": -0.5, "source": -0.5201, "bulk": 0.0}, False),
    ({"gate": 1.0, "drain": -0.4799, "source": -0.5, "bulk": 0.0}, False),
])
def test_tolerance_limits(measured, result):
    errors = misses(measured, EXPECTED)
    print(f"errors {errors}: {'pass' if result else 'fail'} expected")
    assert passes(measured, EXPECTED) is result

    # Scale both sides, so the limit is relative to the step and not to one terminal
    scaled = {name: 1e-15 * value for name, value in measured.items()}
    assert passes(scaled, {name: 1e-15 * value for name, value in EXPECTED.items()}) is result


# Sizes between swept ones: the cell widths 1.95 and 2.29 um, and a length between 0.18 and 0.25 um
BETWEEN = [(NMOS, 1.95, 0.15), (PMOS, 2.29, 0.15), (NMOS, 1.0, 0.2), (PMOS, 1.0, 0.2)]
BETWEEN_CASES = [(model, width, length, step) for model, width, length in BETWEEN for step in STEPS]


@pytest.fixture(scope="module")
def between_transients(device_setup, device_pool):
    runs = [step_run(device_setup, model, step, width, length) for model, width, length, step in BETWEEN_CASES]
    print(f"running {len(runs)} charge-step transients between swept sizes")
    results = device_pool.run_all(runs, label="charge steps between sizes")
    return {case: result["values"] for case, result in zip(BETWEEN_CASES, results)}


@pytest.mark.parametrize("model, width, length, step", BETWEEN_CASES,
                         ids=[f"{devices.short(model)}-{width:g}-{length:g}-{step}" for model, width, length, step in BETWEEN_CASES])
def test_step_charge_between_swept_sizes(device_tables, between_transients, model, width, length, step):
    measured = measured_charges(between_transients[(model, width, length, step)])
    expected = table_changes(device_tables, model, step, width, length)
    errors = misses(measured, expected)
    largest = max(abs(value) for value in expected.values())
    for name in NODES:
        print(f"{devices.short(model)} {width:g}/{length:g} um {step} step, {name}: transient {measured[name]:.4e} C, "
              f"tables {expected[name]:.4e} C, error {100 * errors[name]:+.3f} % of {largest:.3e} C")
    worst = max(errors, key=lambda name: abs(errors[name]))
    assert abs(errors[worst]) <= TOLERANCE, f"{worst} misses by {100 * errors[worst]:.2f} %"
