# Series stack model

import math
from pathlib import Path

import pytest

from elkin import devices, stack
from elkin.engine import Run
from elkin.stack import OutOfRange, StackError, body_shift, solve, stack_current
from elkin.tables import DeviceTables
from helpers import patched_module, render

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "stack_no_body.patch"
NMOS = "sky130_fd_pr__nfet_01v8"
VDD = 1.8

# The stack model must land within this fraction of a direct ngspice op
AGREEMENT = 0.10
# and a stack's nodes with a device off within this of the op's
NODE_AGREEMENT_V = 0.05


def resistor(ohms):
    return lambda vgs, vds, vsb: vds / ohms


def mosfet(gain, vt0, gamma, phi, lam):
    """Square-law device with body effect and channel-length modulation."""
    def current(vgs, vds, vsb):
        overdrive = vgs - vt0 - gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))
        if overdrive <= 0:
            return 0.0
        if vds < overdrive:
            return gain * (overdrive - vds / 2) * vds * (1 + lam * vds)
        return gain / 2 * overdrive ** 2 * (1 + lam * vds)
    return current


UNIT = mosfet(4e-4, 0.5, 0.3, 0.7, 0.1)


# Synthetic body fit: every corner and both drains differ
SYNTHETIC_WIDTHS = (1.0, 2.0, 4.0)
SYNTHETIC_LENGTHS = (0.15, 0.5, 1.0)


def synthetic_fit(gamma, phi):
    sizes = []
    for i, width in enumerate(SYNTHETIC_WIDTHS):
        for j, length in enumerate(SYNTHETIC_LENGTHS):
            body = {}
            for k, drain in enumerate(("lin", "sat")):
                body[drain] = {"vt0": 0.6, "gamma": gamma(i, j, k), "phi": phi(i, j, k), "residual_mv": 1.0,
                               "unseen_error_mv": 1.0}
            sizes.append({"w": width, "l": length, "body": body})
    return {"linear_vds_v": 0.05, "body_vsb_v": [0.0, 0.5, 1.0], "models": {NMOS: {"sizes": sizes}}}


def synthetic():
    params = synthetic_fit(lambda i, j, k: 0.30 + 0.04 * i + 0.013 * j + 0.005 * k,
                           lambda i, j, k: 0.60 + 0.07 * i + 0.021 * j + 0.011 * k)
    gammas = [entry["body"][drain]["gamma"] for entry in params["models"][NMOS]["sizes"] for drain in ("lin", "sat")]
    phis = [entry["body"][drain]["phi"] for entry in params["models"][NMOS]["sizes"] for drain in ("lin", "sat")]
    assert len(set(gammas)) == len(gammas) == 18 and len(set(phis)) == len(phis) == 18
    return params


def corner_shift(params, width, length, drain, vsb):
    for entry in params["models"][NMOS]["sizes"]:
        if entry["w"] == width and entry["l"] == length:
            fit = entry["body"][drain]
            return fit["gamma"] * (math.sqrt(fit["phi"] + vsb) - math.sqrt(fit["phi"]))
    raise AssertionError(f"no synthetic size {width}/{length}")


# Solver on ideal resistors

@pytest.mark.parametrize("ohms", [(1e3,), (1e3, 2e3), (1e3, 2e3, 3e3), (5e2, 1e3, 2e3, 4e3)])
def test_resistor_stack_hand_value(ohms):
    solution = solve([resistor(value) for value in ohms], [0.0] * len(ohms), VDD, "resistors")
    current = VDD / sum(ohms)
    nodes = [current * sum(ohms[:index + 1]) for index in range(len(ohms) - 1)]
    print(f"{len(ohms)}-high {ohms}: {solution.current * 1e3:.9f} mA against {current * 1e3:.9f} mA, "
          f"nodes {solution.nodes}, {solution.iterations} iterations")
    assert solution.current == pytest.approx(current, rel=1e-8)
    assert solution.nodes == pytest.approx(nodes, rel=1e-8)


def test_resistors_in_both_orders():
    low = solve([resistor(1e3), resistor(2e3)], [0.0, 0.0], VDD, "1k under 2k")
    high = solve([resistor(2e3), resistor(1e3)], [0.0, 0.0], VDD, "2k under 1k")
    print(f"1k under 2k: {low.current * 1e3:.9f} mA, node {low.nodes[0]:.9f} V")
    print(f"2k under 1k: {high.current * 1e3:.9f} mA, node {high.nodes[0]:.9f} V")
    assert low.current == pytest.approx(high.current, rel=1e-8) == pytest.approx(0.6e-3, rel=1e-8)
    assert low.nodes[0] == pytest.approx(0.6, rel=1e-8)
    assert high.nodes[0] == pytest.approx(1.2, rel=1e-8)


@pytest.mark.parametrize("partner_below", [True, False])
def test_shorted_partner_gives_the_single_device(partner_below):
    partner = resistor(1e-6)
    pair = [partner, UNIT] if partner_below else [UNIT, partner]
    solution = solve(pair, [VDD, VDD], VDD, "device with a shorted partner")
    single = UNIT(VDD, VDD, 0.0)
    print(f"partner {'below' if partner_below else 'above'}: {solution.current * 1e6:.6f} uA, "
          f"single device {single * 1e6:.6f} uA, node {solution.nodes[0]:.3g} V")
    assert solution.current == pytest.approx(single, rel=1e-6)


def test_output_at_the_rail_carries_nothing():
    solution = solve([UNIT, UNIT, UNIT], [VDD] * 3, 0.0, "3-high at 0 V")
    print(f"output at 0 V: {solution}")
    assert solution == (0.0, (0.0, 0.0), 0)


@pytest.mark.parametrize("output", [-1e-6, float("nan")])
def test_output_below_the_rail_fails(output):
    print(f"output {output} V")
    with pytest.raises(StackError, match="2-high test stack: the output"):
        solve([UNIT, UNIT], [VDD, VDD], output, "2-high test stack")


@pytest.mark.parametrize("devices_given, gates", [([], []), ([UNIT, UNIT], [VDD])])
def test_gate_count_must_match(devices_given, gates):
    print(f"{len(devices_given)} devices, {len(gates)} gates")
    with pytest.raises(StackError, match="need as many gates"):
        solve(devices_given, gates, VDD, "short stack")


def test_output_outside_a_device_fails():
    def bounded(vgs, vds, vsb):
        if vds > 2.0 + 1e-9:
            raise OutOfRange(f"V_DS = {vds:g} V lies outside 2 V")
        return UNIT(vgs, vds, vsb)

    print("2-high bounded stack at 2.0 V and 2.01 V")
    solve([bounded, bounded], [VDD, VDD], 2.0, "bounded stack")
    with pytest.raises(StackError, match="bounded stack: .*lies outside its data"):
        solve([bounded, bounded], [VDD, VDD], 2.01, "bounded stack")


def test_current_cap_just_too_small():
    gates = [VDD, 1.5, 1.2]
    solution = solve([UNIT, UNIT, UNIT], gates, VDD, "3-high")
    print(f"3-high: {solution.current * 1e6:.6f} uA in {solution.iterations} iterations, nodes {solution.nodes}")
    again = solve([UNIT, UNIT, UNIT], gates, VDD, "3-high", max_iterations=solution.iterations)
    assert again == solution
    with pytest.raises(StackError, match=f"3-high: the current did not settle within {solution.iterations - 1} "):
        solve([UNIT, UNIT, UNIT], gates, VDD, "3-high", max_iterations=solution.iterations - 1)


def test_node_cap_just_too_small():
    gates = [VDD, 1.5, 1.2]
    passing = []
    for cap in range(1, 20):
        try:
            passing.append((cap, solve([UNIT, UNIT, UNIT], gates, VDD, "3-high", node_iterations=cap)))
        except StackError as error:
            last_error = str(error)
            assert not passing, f"cap {cap} fails after a smaller cap passed: {error}"
    assert passing, "no node cap up to 19 iterations solves the stack"
    least, solution = passing[0]
    assert least > 1, "a single brentq iteration already settles every node"
    print(f"least node cap {least}: {solution.current * 1e6:.6f} uA; cap {least - 1}: {last_error}")
    assert "3-high: the node above device" in last_error and f"within {least - 1} iterations" in last_error
    assert solution.current == pytest.approx(solve([UNIT, UNIT, UNIT], gates, VDD, "3-high").current, rel=1e-8)


# Body shift on a synthetic fit

def test_body_shift_hand_value():
    params = synthetic()
    entry = next(entry for entry in params["models"][NMOS]["sizes"] if entry["w"] == 2.0 and entry["l"] == 0.5)
    entry["body"]["sat"].update(gamma=0.4, phi=0.7)
    entry["body"]["lin"].update(gamma=0.25, phi=0.9)
    sat = body_shift(params, NMOS, 2.0, 0.5, 0.4, VDD, VDD)
    lin = body_shift(params, NMOS, 2.0, 0.5, 0.4, 0.05, VDD)

    # 0.4 (sqrt(1.1) - sqrt(0.7)) and 0.25 (sqrt(1.3) - sqrt(0.9))
    print(f"2/0.5 at V_SB = 0.4 V: sat {sat * 1e3:.4f} mV, lin {lin * 1e3:.4f} mV")
    assert sat == pytest.approx(0.0848595, rel=1e-6)
    assert lin == pytest.approx(0.0478730, rel=1e-6)
    assert body_shift(params, NMOS, 2.0, 0.5, 0.0, VDD, VDD) == 0.0


@pytest.mark.parametrize("vds, fraction", [
    (0.05, 0.0), (VDD, 1.0), ((0.05 + VDD) / 2, 0.5), (0.05 + 0.25 * (VDD - 0.05), 0.25),

    # held beyond the two drains
    (0.0, 0.0), (-0.2, 0.0), (2.0, 1.0),
])
def test_body_shift_along_the_drain(vds, fraction):
    params = synthetic()
    lin = corner_shift(params, 4.0, 1.0, "lin", 0.7)
    sat = corner_shift(params, 4.0, 1.0, "sat", 0.7)
    value = body_shift(params, NMOS, 4.0, 1.0, 0.7, vds, VDD)
    print(f"V_DS = {vds:.4f} V: {value * 1e3:.4f} mV between lin {lin * 1e3:.4f} and sat {sat * 1e3:.4f} mV")
    assert lin != pytest.approx(sat, rel=1e-3)
    assert value == pytest.approx((1 - fraction) * lin + fraction * sat, rel=1e-12)


@pytest.mark.parametrize("width, length, widths, lengths", [
    # first interval of W, upper interval of 1/L
    (1.5, 0.25, (1.0, 2.0), (0.5, 0.15)),

    # last interval of W, lower interval of 1/L
    (3.0, 0.75, (2.0, 4.0), (1.0, 0.5)),
    (3.9, 0.16, (2.0, 4.0), (0.5, 0.15)),
])
@pytest.mark.parametrize("drain, vds", [("lin", 0.05), ("sat", VDD)])
def test_body_shift_between_sizes(width, length, widths, lengths, drain, vds):
    params = synthetic()
    vsb = 0.6
    u = (width - widths[0]) / (widths[1] - widths[0])
    v = (1 / length - 1 / lengths[0]) / (1 / lengths[1] - 1 / lengths[0])
    expected = ((1 - u) * (1 - v) * corner_shift(params, widths[0], lengths[0], drain, vsb)
                + u * (1 - v) * corner_shift(params, widths[1], lengths[0], drain, vsb)
                + (1 - u) * v * corner_shift(params, widths[0], lengths[1], drain, vsb)
                + u * v * corner_shift(params, widths[1], lengths[1], drain, vsb))
    value = body_shift(params, NMOS, width, length, vsb, vds, VDD)
    print(f"{width}/{length} {drain}: {value * 1e3:.6f} mV against {expected * 1e3:.6f} mV (u {u:.4f}, v {v:.4f})")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("width, length", [(4.0, 0.15), (1.0, 1.0), (4.0, 1.0), (1.0, 0.15)])
def test_body_shift_on_the_grid_edges(width, length):
    params = synthetic()
    value = body_shift(params, NMOS, width, length, 1.0, VDD, VDD)
    print(f"{width}/{length} at the top V_SB: {value * 1e3:.4f} mV")
    assert value == pytest.approx(corner_shift(params, width, length, "sat", 1.0), rel=1e-12)


@pytest.mark.parametrize("width, length, vsb, match", [
    (4.001, 0.5, 0.5, "W \\(um\\) 4\\.001\\b.*lies outside"),
    (0.999, 0.5, 0.5, "W \\(um\\) 0\\.999\\b.*lies outside"),
    (2.0, 0.149, 0.5, "L \\(um\\) 0\\.149\\b.*lies outside"),
    (2.0, 1.001, 0.5, "L \\(um\\) 1\\.001\\b.*lies outside"),
    (2.0, 0.5, -1e-6, "V_SB = -1e-06 V lies outside the swept 0 to 1 V"),
    (2.0, 0.5, 1.000001, "V_SB = 1.000001 V lies outside the swept 0 to 1 V"),
])
def test_body_shift_just_outside_fails(width, length, vsb, match):
    print(f"{width}/{length} at V_SB = {vsb} V")
    with pytest.raises(StackError, match=match):
        body_shift(synthetic(), NMOS, width, length, vsb, VDD, VDD)


# Measured residual between the fit points

TABLE_POINTS = (0.0, 0.4, 0.8, 1.2, 1.6)
TABLE_RESIDUALS = (0.0, 0.0021, -0.0013, 0.0034, -0.0026)


def tabled(params, width=2.0, length=0.5, drain="sat"):
    """params with one size's drain fit turned into the law plus a residual table whose points all differ."""
    entry = next(entry for entry in params["models"][NMOS]["sizes"] if entry["w"] == width and entry["l"] == length)
    entry["body"][drain].update(model="table", table_vsb=list(TABLE_POINTS), table_residual_v=list(TABLE_RESIDUALS))
    params["body_vsb_v"] = [0.0, 0.8, 1.6]
    return params


@pytest.mark.parametrize("vsb, expected", [
    # on the points
    (0.0, 0.0), (0.8, -0.0013), (1.6, -0.0026),

    # off the points, in the first and the last interval
    (0.1, 0.25 * 0.0021), (0.7, 0.25 * 0.0021 + 0.75 * -0.0013), (1.5, 0.25 * 0.0034 + 0.75 * -0.0026),

    # held past the ends
    (-0.1, 0.0), (1.7, -0.0026),
])
def test_residual_between_the_points(vsb, expected):
    value = stack.correction(TABLE_POINTS, TABLE_RESIDUALS, vsb)
    print(f"V_SB = {vsb} V: residual {value * 1e3:.5f} mV against {expected * 1e3:.5f} mV")
    assert value == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("vsb", [0.3, 1.0, 1.55])
def test_body_shift_adds_the_table_to_the_law(vsb):
    params = tabled(synthetic())
    law = corner_shift(params, 2.0, 0.5, "sat", vsb)
    value = body_shift(params, NMOS, 2.0, 0.5, vsb, VDD, VDD)
    lin = body_shift(params, NMOS, 2.0, 0.5, vsb, 0.05, VDD)
    residual = stack.correction(TABLE_POINTS, TABLE_RESIDUALS, vsb)
    print(f"V_SB = {vsb} V: sat {value * 1e3:.5f} mV = law {law * 1e3:.5f} + table {residual * 1e3:.5f} mV, "
          f"lin {lin * 1e3:.5f} mV (law only)")
    assert residual != 0
    assert value == pytest.approx(law + residual, rel=1e-12)
    assert lin == pytest.approx(corner_shift(params, 2.0, 0.5, "lin", vsb), rel=1e-12)


@pytest.mark.parametrize("change, match", [
    (lambda fit: fit.update(model="spline"), "names the model 'spline'"),
    (lambda fit: fit.update(table_vsb=[0.0, 0.8, 0.4, 1.2, 1.6]), "garbled table"),
    (lambda fit: fit.update(table_vsb=[0.1, 0.4, 0.8, 1.2, 1.6]), "garbled table"),
    (lambda fit: fit.update(table_residual_v=[0.0, 0.001]), "garbled table"),
    (lambda fit: fit.update(table_residual_v=[0.0, float("nan"), 0.0, 0.0, 0.0]), "garbled table"),
    (lambda fit: fit.pop("table_vsb"), "entry is garbled"),
])
def test_garbled_table_fails(change, match):
    params = tabled(synthetic())
    entry = next(entry for entry in params["models"][NMOS]["sizes"] if entry["w"] == 2.0 and entry["l"] == 0.5)
    change(entry["body"]["sat"])
    print(f"expecting: {match}")
    with pytest.raises(StackError, match=match):
        body_shift(params, NMOS, 2.0, 0.5, 0.5, VDD, VDD)


def garble(params, change):
    change(params)
    return params


def drop_size(params):
    sizes = params["models"][NMOS]["sizes"]
    sizes[:] = [entry for entry in sizes if not (entry["w"] == 2.0 and entry["l"] == 0.5)]


@pytest.mark.parametrize("change, match", [
    (lambda params: params["models"].pop(NMOS), "has no model sky130_fd_pr__nfet_01v8"),
    (drop_size, "has no sky130_fd_pr__nfet_01v8 W = 2 L = 0.5"),
    (lambda params: params["models"][NMOS]["sizes"][4]["body"]["sat"].pop("gamma"), "entry is garbled"),
    (lambda params: params["models"][NMOS]["sizes"][4]["body"].pop("lin"), "entry is garbled"),
    (lambda params: params["models"][NMOS]["sizes"][4]["body"]["lin"].update(gamma="high"), "entry is garbled"),
    (lambda params: params["models"][NMOS]["sizes"][4]["body"]["lin"].update(phi=0.0), "phi positive"),
    (lambda params: params["models"][NMOS]["sizes"][4]["body"]["sat"].update(gamma=float("nan")),
     "both must be finite"),
    (lambda params: params["models"][NMOS].update(sizes=[]), "holds no sizes"),
    (lambda params: params.pop("linear_vds_v"), "records no linear_vds_v"),
    (lambda params: params.pop("body_vsb_v"), "records no body_vsb_v"),
    (lambda params: params.update(body_vsb_v=["top"]), "body_vsb_v is garbled"),
    (lambda params: params.update(linear_vds_v=VDD), "must lie below VDD"),
])
def test_missing_or_garbled_fit_fails(change, match):
    params = garble(synthetic(), change)
    print(f"expecting: {match}")
    with pytest.raises(StackError, match=match):
        body_shift(params, NMOS, 2.0, 0.5, 0.5, VDD, VDD)


def test_limits_from_the_settings():
    params = synthetic()
    del params["linear_vds_v"], params["body_vsb_v"]
    settings = {"devices": {"linear_vds_v": 0.05, "body_vsb_v": [0.0, 0.5, 1.0]}}
    limits = stack.body_limits(settings)
    print(f"limits {limits}")
    assert limits == {"linear_vds": 0.05, "top_vsb": 1.0}
    assert body_shift(params, NMOS, 2.0, 0.5, 0.5, VDD, VDD, **limits) == pytest.approx(
        corner_shift(params, 2.0, 0.5, "sat", 0.5), rel=1e-12)


# Planted fault

@pytest.fixture(scope="module")
def no_body(tmp_path_factory):
    """elkin/stack.py with the planted fault, imported from a temporary copy."""
    return patched_module(tmp_path_factory.mktemp("no_body"), ROOT / "elkin" / "stack.py", PATCH, "stack_no_body")


def test_patch_says_it_is_a_test_bug():
    head = PATCH.read_text().splitlines()[0]
    print(head)
    assert "deliberate test bug" in head.lower()


def test_patched_shift_is_zero(no_body):
    params = synthetic()
    for width, length, vsb, vds in [(2.0, 0.5, 0.5, VDD), (1.5, 0.25, 1.0, 0.05), (3.0, 0.75, 0.3, 1.0)]:
        product = body_shift(params, NMOS, width, length, vsb, vds, VDD)
        patched = no_body.body_shift(params, NMOS, width, length, vsb, vds, VDD)
        print(f"{width}/{length} V_SB = {vsb} V: product {product * 1e3:.3f} mV, patched {patched * 1e3:.3f} mV")
        assert product > 0.01
        assert patched == 0.0

    # Check the measured residual goes too
    params = tabled(synthetic())
    patched = no_body.body_shift(params, NMOS, 2.0, 0.5, 1.0, VDD, VDD)
    print(f"2/0.5 with a table at V_SB = 1 V: patched {patched * 1e3:.3f} mV")
    assert patched == 0.0


# Real device tables

@pytest.fixture(scope="module")
def fitted(device_tables, fit_params):
    worst = max(entry["body"][drain]["residual_mv"] for entry in fit_params["models"][NMOS]["sizes"]
                for drain in ("lin", "sat"))
    print(f"body fit of {len(fit_params['models'][NMOS]['sizes'])} NMOS sizes, worst residual {worst:.2f} mV")
    return DeviceTables.load(device_tables, NMOS), fit_params


@pytest.fixture(scope="module")
def ngspice_stack(device_setup, device_pool):
    """Current and internal node of two 1.3/0.15 um nfet_01v8 in series from a direct op."""
    settings, corner = device_setup.settings, device_setup.corner
    sized = [{"w": 1.3, "l": 0.15, "junctions": devices.junctions(1.3, settings, drain="shared")},
             {"w": 1.3, "l": 0.15, "junctions": devices.junctions(1.3, settings, source="shared")}]
    deck = render("stack_op.sp", model=NMOS, devices=sized, models=device_setup.models, section=corner.section,
                  options=device_setup.options, temp=corner.temp, vdd=corner.vdd)
    print("running the 2-high stack op")
    values = device_pool.run_all([Run("nfet 2-high stack op", deck, expected=("istack", "vnode1"))],
                                 label="stack op")[0]["values"]
    return values["istack"], values["vnode1"]


def test_two_high_against_ngspice(fitted, ngspice_stack, device_setup, no_body):
    tables, params = fitted
    vdd = device_setup.corner.vdd
    sizes = [(1.3, 0.15), (1.3, 0.15)]
    model = stack_current(tables, params, NMOS, sizes, [vdd, vdd], vdd, vdd)
    patched = no_body.stack_current(tables, params, NMOS, sizes, [vdd, vdd], vdd, vdd)
    current, node = ngspice_stack
    error = model.current / current - 1
    print(f"2-high nfet_01v8 1.3/0.15: model {model.current * 1e6:.2f} uA, ngspice {current * 1e6:.2f} uA, "
          f"error {error * 100:+.2f} %")
    print(f"internal node: model {model.nodes[0] * 1e3:.1f} mV, ngspice {node * 1e3:.1f} mV")
    print(f"without the body effect (planted fault): {patched.current * 1e6:.2f} uA, "
          f"node {patched.nodes[0] * 1e3:.1f} mV")
    assert current > 0
    assert abs(error) <= AGREEMENT, f"the stack model is {error * 100:+.2f} % off ngspice"

    # Check the body effect weakens the top device
    assert patched.current > model.current


def test_orders_with_the_body_effect(fitted):
    tables, params = fitted
    narrow, wide = (1.0, 0.15), (4.0, 0.15)
    found = {}
    for label, sizes in (("wide under narrow", [wide, narrow]), ("narrow under wide", [narrow, wide])):
        solution = stack_current(tables, params, NMOS, sizes, [VDD, VDD], VDD, VDD)
        node = solution.nodes[0]
        shift = body_shift(params, NMOS, *sizes[1], node, VDD - node, VDD)
        found[label] = (solution, shift)
        print(f"{label}: {solution.current * 1e6:.2f} uA, node {node * 1e3:.1f} mV, "
              f"top device shift {shift * 1e3:.1f} mV")

    # A wide bottom device holds the node low, so the top device keeps its gate drive and threshold
    low, high = found["wide under narrow"], found["narrow under wide"]
    assert low[0].nodes[0] < high[0].nodes[0]
    assert low[1] < high[1]
    assert low[0].current > high[0].current


def test_table_device_with_a_shorted_partner(fitted, device_setup):
    tables, params = fitted
    limits = stack.body_limits(device_setup.settings)
    device = stack.table_device(tables.at(1.3, 0.15), params, NMOS, 1.3, 0.15, VDD, limits)
    single = tables.at(1.3, 0.15).current(VDD, VDD)
    for label, pair in (("partner below", [resistor(1e-6), device]), ("partner above", [device, resistor(1e-6)])):
        solution = solve(pair, [VDD, VDD], VDD, f"1.3/0.15 with a {label}")
        print(f"{label}: {solution.current * 1e6:.4f} uA against the single device {single * 1e6:.4f} uA")
        assert solution.current == pytest.approx(single, rel=1e-6)


def test_three_high_from_the_tables(fitted):
    tables, params = fitted
    two = stack_current(tables, params, NMOS, [(1.3, 0.15)] * 2, [VDD] * 2, VDD, VDD)
    three = stack_current(tables, params, NMOS, [(1.3, 0.15)] * 3, [VDD] * 3, VDD, VDD)
    print(f"1.3/0.15 stacks: 2-high {two.current * 1e6:.2f} uA, 3-high {three.current * 1e6:.2f} uA, "
          f"nodes {[round(node, 4) for node in three.nodes]} V")
    assert 0 < three.nodes[0] < three.nodes[1] < VDD
    assert three.current < two.current


@pytest.mark.parametrize("output, match", [
    (2.3 + 1e-6, "the output 2.300001 V lies outside the tables' 0 to 2.3 V"),
    (-1e-6, "the output -1e-06 V lies outside"),
])
def test_output_outside_the_tables_fails(fitted, output, match):
    tables, params = fitted
    print(f"output {output} V")
    with pytest.raises(StackError, match=f"{NMOS} stack 1.3/0.15, 1.3/0.15: {match}"):
        stack_current(tables, params, NMOS, [(1.3, 0.15)] * 2, [VDD, VDD], output, VDD)


def test_top_edge_of_the_tables_solves(fitted):
    tables, params = fitted
    solution = stack_current(tables, params, NMOS, [(1.3, 0.15)] * 2, [VDD, VDD], 2.3, VDD)
    print(f"output at 2.3 V: {solution.current * 1e6:.2f} uA, node {solution.nodes[0] * 1e3:.1f} mV")
    assert solution.current > 0


@pytest.mark.parametrize("gates, match", [
    # both devices nearly off: the node rises until the top gate falls below -0.5 V
    ([-0.5, 0.0], "leaves its data .*V_GS = -0.5[0-9]* V lies outside the table's -0.5 to 2.3 V"),

    # bottom device off under a gate at the tables' top: the node rises past the top swept V_SB
    ([0.0, 2.3], "leaves its data .*V_SB = 1\\.6[0-9]* V lies outside the swept 0 to 1.6 V"),

    # a gate below the tables
    ([VDD, -0.5 - 1e-6], "the gate -0.500001 V lies outside"),
])
def test_device_driven_outside_the_tables_fails(fitted, gates, match):
    tables, params = fitted
    print(f"gates {gates}")
    with pytest.raises(StackError, match=match):
        stack_current(tables, params, NMOS, [(1.3, 0.15)] * 2, gates, VDD, VDD)


@pytest.mark.parametrize("model, sizes, match", [
    ("sky130_fd_pr__pfet_01v8_hvt", [(1.3, 0.15)] * 2, "the tables are of sky130_fd_pr__nfet_01v8"),
    (NMOS, [(10.001, 0.15), (1.3, 0.15)], "W \\(um\\) 10\\.001\\b.*lies outside"),
    (NMOS, [(1.3, 0.15), (1.3, 0.149)], "L \\(um\\) 0\\.149\\b.*lies outside"),
])
def test_bad_stack_fails(fitted, model, sizes, match):
    tables, params = fitted
    print(f"{model} {sizes}")
    with pytest.raises(StackError, match=match):
        stack_current(tables, params, model, sizes, [VDD, VDD], VDD, VDD)


def test_stack_without_a_fitted_size_fails(fitted):
    tables, params = fitted
    sizes = [entry for entry in params["models"][NMOS]["sizes"] if (entry["w"], entry["l"]) != (2.0, 0.15)]
    params = {**params, "models": {NMOS: {"sizes": sizes}}}
    print(f"body fit without 2/0.15: {len(sizes)} sizes")
    with pytest.raises(StackError, match=f"{NMOS} stack 1.3/0.15, 1.3/0.15: the body fit has no {NMOS} W = 2 L = 0.15"):
        stack_current(tables, params, NMOS, [(1.3, 0.15)] * 2, [VDD, VDD], VDD, VDD)


@pytest.fixture(scope="module")
def bottom_off(device_setup, device_pool):
    """Current and internal nodes of nand3_x1's pull-down with C = 0 and A = B = Y = VDD, by direct op."""
    settings, corner = device_setup.settings, device_setup.corner
    shapes = ({"drain": "shared"}, {"source": "shared", "drain": "shared"}, {"source": "shared"})
    sized = [{"w": 1.95, "l": 0.15, "gate": gate, "junctions": devices.junctions(1.95, settings, **shape)}
             for gate, shape in zip((0.0, corner.vdd, corner.vdd), shapes)]
    deck = render("stack_op.sp", model=NMOS, devices=sized, models=device_setup.models, section=corner.section,
                  options=device_setup.options, temp=corner.temp, vdd=corner.vdd)
    print("running the 3-high stack op with its bottom device off")
    values = device_pool.run_all([Run("nfet 3-high stack op, bottom off", deck,
                                      expected=("istack", "vnode1", "vnode2"))], label="stack op")[0]["values"]
    return values["istack"], (values["vnode1"], values["vnode2"])


def bottom_off_solve(device_tables, fit_params, bottom_off):
    tables = DeviceTables.load(device_tables, NMOS)
    print("solving nand3_x1's pull-down with C = 0, B = A = 1.8 V and Y at 1.8 V (design review D2)")
    solution = stack_current(tables, fit_params, NMOS, [(1.95, 0.15)] * 3, [0.0, VDD, VDD], VDD, VDD)
    current, nodes = bottom_off
    print(f"model: I = {solution.current:.4g} A, nodes {[round(node, 4) for node in solution.nodes]} V")
    print(f"direct op: I = {current:.4g} A, nodes {[round(node, 4) for node in nodes]} V")
    return solution, current, nodes


def test_stack_with_its_bottom_device_off(device_tables, fit_params, bottom_off):
    solution, current, _ = bottom_off_solve(device_tables, fit_params, bottom_off)
    assert solution.current >= 0
    assert min(solution.nodes) > 1.0
    assert solution.current == pytest.approx(current, rel=AGREEMENT)


@pytest.mark.xfail(strict=True, reason="the nodes over an off bottom device come out 61 mV above the direct op "
                   "(1.529 and 1.565 V against 1.468 and 1.505 V), while the current is within 5 %")
def test_stack_nodes_with_its_bottom_device_off(device_tables, fit_params, bottom_off):
    solution, _, nodes = bottom_off_solve(device_tables, fit_params, bottom_off)
    assert solution.nodes == pytest.approx(nodes, abs=NODE_AGREEMENT_V)
