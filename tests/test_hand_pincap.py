# Pin capacitance of inv_x1 against gate capacitance per um

from pathlib import Path

import pytest

from elkin import arcs, cells, devices, energy, fit
from helpers import device_widths, fitted_setup, render
from elkin.engine import Engine, Run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "inv_x1.spice"

# Gate probes, 1 um wide at the cell length, ramped over 200 ps and settled by 1 ns
PROBE_WIDTH_UM = 1.0
RAMP = {"start": "50p", "stop": "250p", "end": "1n", "step": "1p"}

# The hand value holds drain and source at their rails, so it leaves out the Miller charge that the
# cell's swinging output adds, and the product lies above it. Measured at tt on the middle grid point
# (0.55 ns, 9.52 fF): hand 3.114 fF, product 3.422 fF on both edges, a ratio of 1.099. Doubled or
# halved, that ratio becomes 2.20 or 0.55, both outside the window.
WINDOW = (0.8, 1.6)


@pytest.fixture(scope="module")
def setup(tmp_path_factory, fit_params):
    return fitted_setup(tmp_path_factory.mktemp("pincap"), fit_params)


@pytest.fixture(scope="module")
def pool(setup):
    return Engine(jobs=2, build=setup.root, progress=False)


@pytest.fixture(scope="module")
def gate_capacitance(setup, pool):
    """C_g per um of each device kind in F/um, from the gate charge over a full swing."""
    settings, corner = setup.settings, setup.corner
    deck = render("gate_charge.sp", models=setup.models, section=corner.section, options=setup.options,
                  temp=corner.temp, vdd=corner.vdd, nmos=settings["kit"]["nmos"], pmos=settings["kit"]["pmos"],
                  width=PROBE_WIDTH_UM, length=settings["cells"]["length_um"],
                  junctions=devices.junctions(PROBE_WIDTH_UM, settings), **RAMP)
    print("running the gate charge deck")
    values = pool.run_all([Run("gate charge", deck, expected=("qgaten", "qgatep"))], label="gate charge")[0]["values"]

    # Turn source current into gate charge, which rises on the NMOS and falls on the PMOS
    found = {"n": -values["qgaten"] / corner.vdd / PROBE_WIDTH_UM,
             "p": values["qgatep"] / corner.vdd / PROBE_WIDTH_UM}
    print(f"C_g N = {found['n'] * 1e15:.4f} fF/um, P = {found['p'] * 1e15:.4f} fF/um")
    return found


@pytest.fixture(scope="module")
def hand(setup, gate_capacitance):
    widths = device_widths(NETLIST, setup.settings)
    assert len(widths["n"]) == 1 and len(widths["p"]) == 1, f"inv_x1 should hold one device of each kind: {widths}"
    value = widths["n"][0] * gate_capacitance["n"] + widths["p"][0] * gate_capacitance["p"]
    print(f"hand: {widths['n'][0]:g} um x C_gn + {widths['p'][0]:g} um x C_gp = {value * 1e15:.4f} fF")
    return value


@pytest.fixture(scope="module")
def product(setup, pool):
    """Pin capacitance of inv_x1 by input edge, at the middle point of its initial grid."""
    cell = cells.topology("inv_x1")
    print(f"inv_x1 bench with the session's device fit, mu = {fit.load_params(setup)['mu']['value']:.2f}")
    bench = arcs.Bench(setup, pool, cell)
    slews, loads = arcs.initial_grid(setup, cell.name)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    found = {}
    for arc in arcs.arcs_of(cell):
        print(f"running {arc.label} at {slew:g} ns, {load:g} pF")
        bench.ensure([(arc, slew, load)])
        found[arc.edge] = energy.pin_capacitance(bench.results[(arc, slew, load)], setup.corner.vdd)
    assert sorted(found) == ["fall", "rise"], f"inv_x1 arcs give the edges {sorted(found)}"
    return found


def test_gate_capacitance_positive(gate_capacitance):
    assert gate_capacitance["n"] > 0 and gate_capacitance["p"] > 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_against_hand(edge, hand, product):
    ratio = product[edge] / hand
    print(f"input {edge}: product {product[edge] * 1e15:.4f} fF, hand {hand * 1e15:.4f} fF, ratio {ratio:.3f}")
    assert WINDOW[0] <= ratio <= WINDOW[1], f"ratio {ratio:.3f} is outside {WINDOW}"


def test_window_catches_factor_two(hand, product):
    for edge, value in product.items():
        for wrong in (2 * value, value / 2):
            assert not WINDOW[0] <= wrong / hand <= WINDOW[1], f"{edge}: {wrong / hand:.3f} would pass"
