# Device fits against hand figures and separate ngspice runs

import math
import re

import pytest

from elkin import devices
from elkin.engine import Run
from helpers import render, statements

# Probe size of every hand check, W and L in um
PROBE = (1.0, 0.15)
EPSILON_0 = 8.854e-12
K_OXIDE = 3.9

# The op solves the same bias as a grid point of the table sweep, and the two agreed to six digits at tt
CURRENT_WINDOW = (0.999, 1.001)

# The transient and the table charges agreed within 0.03 % at tt, and 1 % leaves room for the ramp
CHARGE_WINDOW = (0.99, 1.01)

# The fine sweep steps V_GS by 1 mV and the table sweep by 10 mV with log interpolation. The body fit
# at V_SB = 0.9 V, a point it never saw, is held to the fit's own unseen-error limit.
THRESHOLD_STEP_V = 0.001
MEASURED_VT_WINDOW_MV = 1.0
BODY_BIAS_V = 0.9

RAMP = {"start": "50p", "stop": "250p", "end": "1n", "step": "1p"}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def within(value, reference, window):
    return window[0] <= value / reference <= window[1]


def entry(params, model, width, length):
    found = [size for size in params["models"][model]["sizes"] if size["w"] == width and size["l"] == length]
    assert len(found) == 1, f"params hold {len(found)} entries of {model} {width}/{length} um"
    return found[0]


def common(setup):
    corner = setup.corner
    return dict(models=setup.models, section=corner.section, options=setup.options, temp=corner.temp, vdd=corner.vdd)


# Model card

def model_cards(setup, subcircuit):
    """Every .model card inside the kit's subcircuit, as {parameter: text}, from the corner's section."""
    library = setup.models
    lines = library.read_text().splitlines()
    section = setup.corner.section
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == f".lib {section}")
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == f".endl {section}")
    includes = [line.split()[1].strip("\"'") for line in lines[start:end] if line.lower().startswith(".include")]
    opening = re.compile(rf"^\.subckt\s+{re.escape(subcircuit)}\s", re.I)
    for name in includes:
        body = statements((library.parent / name).read_text(errors="replace"))
        first = next((index for index, line in enumerate(body) if opening.match(line)), None)
        if first is None:
            continue
        cards = []
        for line in body[first + 1:]:
            if line.lower().startswith(".ends"):
                break
            if line.lower().startswith(".model"):
                cards.append({key.lower(): value for key, value in ASSIGNMENT.findall(line)})
        return name, cards
    raise AssertionError(f"no file of the {section} section defines {subcircuit}")


def bin_card(cards, width, length):
    """The card whose W and L range holds the size, in metres as the cards give them."""
    w, l = width * 1e-6, length * 1e-6
    found = [card for card in cards
             if float(card["lmin"]) <= l * (1 + 1e-9) and l < float(card["lmax"]) * (1 - 1e-9)
             and float(card["wmin"]) <= w * (1 + 1e-9) and w < float(card["wmax"]) * (1 - 1e-9)]
    assert len(found) == 1, f"{len(found)} model bins hold W = {width} L = {length} um"
    return found[0]


# Runs

@pytest.fixture(scope="module")
def operating_points(device_setup, device_pool):
    """Drain currents in A of single devices at the fit's own biases, from one op."""
    settings, vdd = device_setup.settings, device_setup.corner.vdd
    kit = settings["kit"]
    width, length = PROBE
    size_w, size_l = settings["devices"]["idsat_size_um"]
    plan = [("ion_n", kit["nmos"], False, width, length, vdd, vdd),
            ("ihalfd_n", kit["nmos"], False, width, length, vdd, vdd / 2),
            ("ihalfg_n", kit["nmos"], False, width, length, vdd / 2, vdd),
            ("ion_p", kit["pmos"], True, width, length, vdd, vdd),
            ("idsat_n", kit["nmos"], False, size_w, size_l, vdd, vdd),
            ("idsat_p", kit["pmos_standard"], True, size_w, size_l, vdd, vdd),
            ("idsat_phvt", kit["pmos"], True, size_w, size_l, vdd, vdd)]
    probes = [{"name": name, "model": model, "mirrored": mirrored, "w": w, "l": l, "vgs": vgs, "vds": vds,
               "junctions": devices.junctions(w, settings)} for name, model, mirrored, w, l, vgs, vds in plan]
    deck = render("device_op.sp", devices=probes, **common(device_setup))
    print("running the device op deck")
    names = tuple(probe["name"] for probe in probes)
    values = device_pool.run_all([Run("device op", deck, expected=names)], label="device op")[0]["values"]
    for name in names:
        print(f"{name} = {values[name] * 1e6:.3f} uA")
        assert values[name] > 0, f"{name} flows the wrong way through its sense source"
    return values


@pytest.fixture(scope="module")
def fine_thresholds(device_setup, device_pool):
    """V_T in V of the 1/0.15 um NMOS at each drain and V_SB = 0 and 0.9 V, from a 1 mV gate sweep."""
    settings, vdd = device_setup.settings, device_setup.corner.vdd
    options = settings["devices"]
    width, length = PROBE
    drains = {"lin": options["linear_vds_v"], "sat": vdd}
    probes = [{"name": f"vt_{drain}_{round(vsb * 10)}", "drain": drain, "vds": vds, "vsb": vsb}
              for drain, vds in drains.items() for vsb in (0.0, BODY_BIAS_V)]
    deck = render("device_threshold.sp", model=settings["kit"]["nmos"], w=width, l=length,
                  junctions=devices.junctions(width, settings), probes=probes, step=THRESHOLD_STEP_V,
                  target=options["threshold_current_a_per_square"] * width / length, **common(device_setup))
    print("running the fine threshold deck")
    names = tuple(probe["name"] for probe in probes)
    values = device_pool.run_all([Run("fine threshold", deck, expected=names)], label="threshold")[0]["values"]
    return {(probe["drain"], probe["vsb"]): values[probe["name"]] for probe in probes}


@pytest.fixture(scope="module")
def transient_charges(device_setup, device_pool):
    """C_g, C_gd and C_d in F/um of the 1/0.15 um probes from integrated source currents, in each model's frame."""
    settings, vdd = device_setup.settings, device_setup.corner.vdd
    width, length = PROBE
    deck = render("device_charge.sp", nmos=settings["kit"]["nmos"], pmos=settings["kit"]["pmos"], width=width,
                  length=length, junctions=devices.junctions(width, settings), **RAMP, **common(device_setup))
    print("running the device charge deck")
    names = ("qgaten", "qholdn", "qdrainn", "qgatep", "qholdp", "qdrainp")
    values = device_pool.run_all([Run("device charge", deck, expected=names)], label="device charge")[0]["values"]

    # Turn source current into terminal charge, negated again for the mirrored PMOS frame
    found = {}
    for kind, frame in (("n", 1.0), ("p", -1.0)):
        def charge(source):
            return -frame * values[f"q{source}{kind}"] / vdd / width
        found[kind] = {"cg_f_per_um": charge("gate"), "cgd_f_per_um": -charge("hold"),
                       "cd_f_per_um": charge("drain")}
    return found


# Drive

def test_reff_against_op(fit_params, operating_points, device_setup):
    vdd = device_setup.corner.vdd
    kit = device_setup.settings["kit"]
    width, length = PROBE
    for kind, model in (("n", kit["nmos"]), ("p", kit["pmos"])):
        hand = 0.75 * vdd / operating_points[f"ion_{kind}"] * width
        product = entry(fit_params, model, width, length)["reff_ohm_um"]
        print(f"R_eff {kind.upper()} {width:g}/{length:g} um: op {hand:.2f}, fit {product:.2f} ohm um, "
              f"ratio {product / hand:.6f}")
        assert within(product, hand, CURRENT_WINDOW)
        assert not within(2 * product, hand, CURRENT_WINDOW) and not within(product / 2, hand, CURRENT_WINDOW)


def test_ieff_against_op(fit_params, operating_points, device_setup):
    width, length = PROBE
    hand = (operating_points["ihalfd_n"] + operating_points["ihalfg_n"]) / 2 / width
    product = entry(fit_params, device_setup.settings["kit"]["nmos"], width, length)["ieff_a_per_um"]
    print(f"I_eff N: op {hand * 1e6:.3f}, fit {product * 1e6:.3f} uA/um, ratio {product / hand:.6f}")
    assert within(product, hand, CURRENT_WINDOW)

    # Check the two half-bias currents differ enough that I_on in their place would fail
    on = operating_points["ion_n"] / width
    assert not within(product, on, CURRENT_WINDOW)


def test_idsat_against_op(fit_params, operating_points, device_setup):
    kit = device_setup.settings["kit"]
    for name, model in (("idsat_n", kit["nmos"]), ("idsat_p", kit["pmos_standard"]), ("idsat_phvt", kit["pmos"])):
        hand = operating_points[name] * 1e3
        product = fit_params["idsat_ma"][model]
        print(f"I_dsat {model}: op {hand:.4f}, fit {product:.4f} mA, documented "
              f"{fit_params['documented_idsat_ma'][model]:.3f} mA")
        assert within(product, hand, CURRENT_WINDOW)
        assert not within(2 * product, hand, CURRENT_WINDOW) and not within(product / 2, hand, CURRENT_WINDOW)


def test_alpha_power_law_at_the_on_point(fit_params, operating_points, device_setup):
    # At V_GS = V_DS = VDD the law is in saturation when V_D0 < VDD, so I = K (VDD - V_T)^alpha (1 + lambda VDD)
    vdd = device_setup.corner.vdd
    width, length = PROBE
    law = entry(fit_params, device_setup.settings["kit"]["nmos"], width, length)["alpha_power"]
    assert law["vd0"] < vdd
    hand = law["k"] * (vdd - law["vt"]) ** law["alpha"] * (1 + law["lambda"] * vdd)
    error = abs(math.log(hand / operating_points["ion_n"])) * 100
    print(f"alpha-power I_on {hand * 1e6:.2f} uA against op {operating_points['ion_n'] * 1e6:.2f} uA, "
          f"{error:.2f} % against the fit's worst {law['max_residual_pct']:.2f} %")
    assert error <= law["max_residual_pct"]
    assert abs(math.log(2)) * 100 > law["max_residual_pct"]


# Capacitance

def test_gate_capacitance_against_oxide(fit_params, device_setup):
    width, length = PROBE
    model = device_setup.settings["kit"]["nmos"]
    source, cards = model_cards(device_setup, model)
    card = bin_card(cards, width, length)
    toxe = float(card["toxe"])
    oxide = K_OXIDE * EPSILON_0 / toxe * length * 1e-6 * 1e-6
    figures = entry(fit_params, model, width, length)

    # The swing adds the overlap charge (cgso + cgdo) to C_ox L and loses the intrinsic charge below
    # threshold, which on this device is close to the overlap, so C_g must lie within one overlap share
    # of C_ox L either way. The share must stay under one half for the window to reject a factor of 2.
    overlap = figures["cgso_f_per_um"] + figures["cgdo_f_per_um"]
    share = overlap / oxide
    window = (1 - share, 1 + share)
    product = figures["cg_f_per_um"]
    print(f"{source}: toxe {toxe:.4g} m, C_ox {K_OXIDE * EPSILON_0 / toxe * 1e3:.3f} fF/um^2, C_ox L "
          f"{oxide * 1e15:.4f} fF/um, overlap {overlap * 1e15:.4f} fF/um (share {share:.3f}), C_g "
          f"{product * 1e15:.4f} fF/um, ratio {product / oxide:.4f} in {window[0]:.3f} to {window[1]:.3f}")
    assert share < 0.5
    assert within(product, oxide, window)
    assert not within(2 * product, oxide, window) and not within(product / 2, oxide, window)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_capacitance_against_transient(fit_params, transient_charges, device_setup, kind):
    width, length = PROBE
    model = device_setup.settings["kit"]["nmos" if kind == "n" else "pmos"]
    figures = entry(fit_params, model, width, length)
    for key, hand in transient_charges[kind].items():
        product = figures[key]
        print(f"{key} {kind.upper()}: transient {hand * 1e15:.4f}, fit {product * 1e15:.4f} fF/um, "
              f"ratio {product / hand:.5f}")
        assert within(product, hand, CHARGE_WINDOW), key
        assert not within(2 * product, hand, CHARGE_WINDOW) and not within(-product, hand, CHARGE_WINDOW)


# Threshold and body effect

def test_threshold_against_fine_sweep(fit_params, fine_thresholds, device_setup):
    width, length = PROBE
    window_mv = fit_params["limits"]["body_unseen_limit_mv"]
    figures = entry(fit_params, device_setup.settings["kit"]["nmos"], width, length)
    for drain in ("lin", "sat"):
        body = figures["body"][drain]
        measured = figures["vt"][drain]
        fitted = body["vt0"] + body["gamma"] * (math.sqrt(body["phi"] + BODY_BIAS_V) - math.sqrt(body["phi"]))
        hand_zero, hand_bias = fine_thresholds[(drain, 0.0)], fine_thresholds[(drain, BODY_BIAS_V)]
        print(f"{drain}: V_T at 0 V sweep {hand_zero:.5f}, table {measured:.5f} V; at {BODY_BIAS_V} V sweep "
              f"{hand_bias:.5f}, body fit {fitted:.5f} V ({(fitted - hand_bias) * 1e3:+.2f} mV)")
        assert abs(measured - hand_zero) * 1e3 <= MEASURED_VT_WINDOW_MV
        assert abs(fitted - hand_bias) * 1e3 <= window_mv

        # Check a doubled or reversed body shift falls outside the window
        shift = fitted - body["vt0"]
        assert abs(body["vt0"] + 2 * shift - hand_bias) * 1e3 > window_mv
        assert abs(body["vt0"] - shift - hand_bias) * 1e3 > window_mv
