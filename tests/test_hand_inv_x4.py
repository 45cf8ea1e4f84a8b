# inv_x4 against inv_x1 by hand

from pathlib import Path

import pytest

from elkin import cells, engine
from elkin.engine import Engine, Run
from helpers import fitted_setup

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "cells"

# Both inputs take the same linear ramp, 125 ps rail to rail (100 ps from 10 to 90 %), and each
# output drives a capacitor of 20 fF per unit of strength, so both cells see h = C_load / C_in alike
RAMP_S = 125e-12
LOAD_PER_STRENGTH_F = 20e-15
FIRST_EDGE_S = 0.1e-9
PHASE_S = 2e-9
STEP_S = 1e-12
BEFORE_S = 10e-12

PIN_CAPACITANCE_RATIO = 4.0
PIN_CAPACITANCE_TOLERANCE = 0.05
DELAY_TOLERANCE = 0.10
RAIL_FRACTION = 0.01
PAIR = ("inv_x1", "inv_x4")


@pytest.fixture(scope="module")
def setup(tmp_path_factory, fit_params):
    return fitted_setup(tmp_path_factory.mktemp("inv_x4"), fit_params)


@pytest.fixture(scope="module")
def measured(setup, fit_params):
    """Input charge of each edge and the fall delay of both cells, from one transient."""
    mu = fit_params["mu"]["value"]
    for name in PAIR:
        text = (cells.CELLS / f"{name}.spice").read_text()
        errors = cells.stack_rule_errors(cells.topology(name), text, mu, setup.settings)
        print(f"{name}: committed netlist against the stack rule at mu = {mu:.2f}: {errors or 'no errors'}")
        assert errors == [], errors

    # Render one deck holding both cells
    corner = setup.corner
    second = FIRST_EDGE_S + PHASE_S
    pair = [{"name": name, "netlist": cells.CELLS / f"{name}.spice",
             "load": f"{LOAD_PER_STRENGTH_F * cells.topology(name).strength:.6e}"} for name in PAIR]
    deck = engine.render(
        "inverter_pair.sp", folder=DECKS, cells=pair, models=setup.models, section=corner.section,
        options=setup.options, temp=corner.temp, vdd=corner.vdd, half=f"{corner.vdd / 2:.6g}",
        t1=f"{FIRST_EDGE_S:.6e}", t1_end=f"{FIRST_EDGE_S + RAMP_S:.6e}", t2=f"{second:.6e}",
        t2_end=f"{second + RAMP_S:.6e}", before_t1=f"{FIRST_EDGE_S - BEFORE_S:.6e}",
        before_t2=f"{second - BEFORE_S:.6e}", stop=f"{second + PHASE_S:.6e}", step=f"{STEP_S:.6e}")
    figures = ("qrise", "qfall", "tin", "tout", "vlow", "vhigh")
    expected = tuple(f"{figure}_{name}" for name in PAIR for figure in figures)

    # Run the deck in its own session
    pool = Engine(jobs=1, build=setup.root, progress=False)
    print(f"running inv_x1 into {LOAD_PER_STRENGTH_F * 1e15:g} fF and inv_x4 into "
          f"{4 * LOAD_PER_STRENGTH_F * 1e15:g} fF, input ramp {RAMP_S * 1e12:g} ps rail to rail")
    values = pool.run_all([Run("inv_x4 hand check", deck, expected=expected, transients=1)],
                          label="inv_x4 hand check")[0]["values"]

    # Check both outputs settle on their rails
    vdd = corner.vdd
    found = {}
    for name in PAIR:
        low, high = values[f"vlow_{name}"], values[f"vhigh_{name}"]
        print(f"{name}: output {low:.4f} V before the input falls, {high:.4f} V at the end")
        assert abs(low) <= RAIL_FRACTION * vdd and abs(high - vdd) <= RAIL_FRACTION * vdd, f"{name} never settles"

        # Turn source charge into pin capacitance, the source delivering it as negative current
        found[name] = {"rise": -values[f"qrise_{name}"] / vdd, "fall": values[f"qfall_{name}"] / vdd,
                       "fall_delay": values[f"tout_{name}"] - values[f"tin_{name}"]}
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_is_four_times(measured, edge):
    small, large = measured["inv_x1"][edge], measured["inv_x4"][edge]
    ratio = large / small
    print(f"input {edge}: inv_x1 {small * 1e15:.4f} fF, inv_x4 {large * 1e15:.4f} fF, ratio {ratio:.4f} "
          f"(wanted {PIN_CAPACITANCE_RATIO:g} within {PIN_CAPACITANCE_TOLERANCE:.0%})")
    assert small > 0 and large > 0
    assert abs(ratio / PIN_CAPACITANCE_RATIO - 1) <= PIN_CAPACITANCE_TOLERANCE


def test_fall_delay_at_equal_effort(measured):
    small, large = measured["inv_x1"]["fall_delay"], measured["inv_x4"]["fall_delay"]
    load = LOAD_PER_STRENGTH_F * 1e15
    print(f"fall delay, input 50 % to output 50 %: inv_x1 into {load:g} fF {small * 1e12:.2f} ps, inv_x4 into "
          f"{4 * load:g} fF {large * 1e12:.2f} ps, ratio {large / small:.4f} (wanted 1 within {DELAY_TOLERANCE:.0%})")
    assert small > 0 and large > 0
    assert abs(large / small - 1) <= DELAY_TOLERANCE
