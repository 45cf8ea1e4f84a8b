# R_eff of inv_x1 against one operating point

from pathlib import Path

import numpy as np
import pytest

from helpers import device_widths, render
from elkin.engine import Run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "inv_x1.spice"

# Both R_eff figures come from the same device current, so only the width interpolation separates them
AGREEMENT = (0.97, 1.03)


def swept_reff(params, model, length):
    """[(W, R_eff per um)] of the fit's swept sizes of one model at one length, narrowest first."""
    rows = sorted((entry["w"], entry["reff_ohm_um"]) for entry in params["models"][model]["sizes"]
                  if abs(entry["l"] - length) < 1e-9)
    assert rows, f"the fit holds no {model} size at L = {length:g} um"
    return rows


def reff_at(params, model, length, width):
    """R_eff per um of the fit at a width and length, linear in W between its swept widths."""
    rows = swept_reff(params, model, length)
    sizes = [size for size, _ in rows]
    assert sizes[0] <= width <= sizes[-1], f"W = {width} um lies outside the fit ({sizes[0]} to {sizes[-1]} um)"
    return float(np.interp(width, sizes, [value for _, value in rows]))


def agrees(hand, product):
    return AGREEMENT[0] <= hand / product <= AGREEMENT[1]


@pytest.fixture(scope="module")
def models(device_setup):
    kit = device_setup.settings["kit"]
    return {"n": kit["nmos"], "p": kit["pmos"]}


@pytest.fixture(scope="module")
def length(device_setup):
    return device_setup.settings["cells"]["length_um"]


@pytest.fixture(scope="module")
def widths(device_setup):
    found = device_widths(NETLIST, device_setup.settings)
    assert len(found["n"]) == 1 and len(found["p"]) == 1, f"inv_x1 should hold one device of each kind: {found}"
    return {kind: values[0] for kind, values in found.items()}


@pytest.fixture(scope="module")
def on_currents(device_setup, device_pool):
    """I_on of each pull network of the committed inv_x1 from a single op."""
    corner = device_setup.corner
    deck = render("reff_op.sp", cell="inv_x1", netlist=NETLIST, models=device_setup.models, section=corner.section,
                  options=device_setup.options, temp=corner.temp, vdd=corner.vdd)
    print("running the inv_x1 op deck")
    values = device_pool.run_all([Run("inv_x1 reff op", deck, expected=("ion_n", "ion_p"))],
                                 label="reff op")[0]["values"]
    print(f"I_on N = {values['ion_n'] * 1e6:.2f} uA, P = {values['ion_p'] * 1e6:.2f} uA")
    return values


@pytest.fixture(scope="module")
def figures(device_setup, fit_params, models, length, widths, on_currents):
    """Hand and product R_eff in ohm um for each device kind."""
    vdd = device_setup.corner.vdd
    found = {}
    for kind in ("n", "p"):
        current = on_currents[f"ion_{kind}"]
        assert current > 0, f"I_on {kind} = {current:g} A flows the wrong way through its sense source"
        hand = 0.75 * vdd / current * widths[kind]
        product = reff_at(fit_params, models[kind], length, widths[kind])
        found[kind] = (hand, product)
    return found


def test_nmos_reff_against_op(figures, widths, fit_params, models, length):
    hand, product = figures["n"]
    rows = [width for width, _ in swept_reff(fit_params, models["n"], length)]
    print(f"R_eff N at W = {widths['n']:g} um: op {hand:.1f} ohm um, fit {product:.1f} ohm um, "
          f"ratio {hand / product:.4f}")
    assert widths["n"] in rows, f"the NMOS width {widths['n']} um is not a swept width {rows}"
    assert agrees(hand, product), f"R_eff N {hand:.1f} against {product:.1f} ohm um is outside {AGREEMENT}"


def test_pmos_reff_against_op(figures, widths, fit_params, models, length):
    # The PMOS is mu W_u wide (2.29 um), between the 2 and 3 um sweep widths, where R_eff per um
    # still falls with width (by 0.48 % at tt), so the two are interpolated linearly in W.
    hand, product = figures["p"]
    rows = swept_reff(fit_params, models["p"], length)
    below = max(row for row in rows if row[0] <= widths["p"])
    above = min(row for row in rows if row[0] >= widths["p"])
    print(f"R_eff P swept at {below[0]:g} um: {below[1]:.1f}, at {above[0]:g} um: {above[1]:.1f} ohm um "
          f"({(above[1] / below[1] - 1) * 100:+.2f} %)")
    print(f"R_eff P at W = {widths['p']:g} um: op {hand:.1f} ohm um, fit (interpolated in W) {product:.1f} "
          f"ohm um, ratio {hand / product:.4f}")
    assert agrees(hand, product), f"R_eff P {hand:.1f} against {product:.1f} ohm um is outside {AGREEMENT}"


def test_factor_two_and_swap_fail(figures):
    (hand_n, product_n), (hand_p, product_p) = figures["n"], figures["p"]
    print(f"P over N: op {hand_p / hand_n:.3f}, fit {product_p / product_n:.3f}")

    # Check the window excludes a factor of 2 both ways
    assert not agrees(2.0, 1.0) and not agrees(0.5, 1.0)
    for kind, (hand, product) in figures.items():
        assert not agrees(2 * hand, product) and not agrees(hand / 2, product), kind

    # Check the two kinds are far enough apart that a swap cannot pass
    assert hand_p / hand_n > 2 and product_p / product_n > 2
    assert not agrees(hand_n, product_p) and not agrees(hand_p, product_n)
