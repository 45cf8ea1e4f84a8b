# Device fits

import json
import math

import lmfit
import numpy as np

from .devices import short
from .tables import DeviceTables, TableError, Thresholds

DRAINS = ("lin", "sat")
REPORT_WIDTH_UM = 1.0
# The report keeps the lengths at the kit's model-bin edges, so it stays one screen long
REPORT_LENGTHS_UM = (0.15, 0.18, 0.25, 0.5, 1.0)

# Fit bounds. A fit that ends on a bound has not found the law's own minimum, so it fails.
GAMMA_BOUNDS = (0.0, 3.0)
PHI_BOUNDS = (0.01, 3.0)
ALPHA_BOUNDS = (0.5, 3.0)
LAMBDA_BOUNDS = (-0.5, 3.0)

# Least V_GS steps and V_DS steps inside the alpha-power range
LEAST_AXIS_POINTS = 3

LIMIT_KEYS = ("body_residual_limit_mv", "body_unseen_limit_mv", "alpha_rms_limit_pct", "alpha_max_limit_pct")
RANGE_KEYS = ("body_fit_vsb_v", "body_check_vsb_v", "alpha_overdrive_v", "alpha_low_vds_v")


class FitError(ValueError):
    """A device fit that misses its limit, or tables and parameters it cannot use."""


def fit_options(settings):
    options = settings.get("fit")
    if not options:
        raise FitError("the kit config has no [fit] table")
    missing = [key for key in LIMIT_KEYS + RANGE_KEYS if key not in options]
    if missing:
        raise FitError(f"[fit] lacks {', '.join(missing)}")

    # Hold the fit points to the whole swept range, so no model is taken past its last point
    try:
        swept = max(float(value) for value in settings["devices"]["body_vsb_v"])
        fitted = [float(value) for value in options["body_fit_vsb_v"]]
        checked = [float(value) for value in options["body_check_vsb_v"]]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"the V_SB points of [devices] and [fit] are garbled: {error!r}") from None
    if not fitted or abs(max(fitted) - swept) > 1e-9:
        raise FitError(f"[fit] body_fit_vsb_v must end at the top swept V_SB, {swept:g} V")
    if not checked or min(checked) <= 0 or max(checked) >= swept:
        raise FitError(f"[fit] body_check_vsb_v must lie inside 0 to {swept:g} V, between the fit points")
    return options


def fit_name(kind, model, width, length, drain=None):
    name = f"{kind} {short(model)} W={width:g} L={length:g}"
    return f"{name} {drain}" if drain else name


def pinned(value, bounds):
    return any(abs(value - bound) <= 1e-6 * max(1.0, abs(bound)) for bound in bounds)


def over_limits(figures, limits):
    """Reasons a fit misses, one per figure over its limit; a missing or non-finite figure misses too."""
    reasons = []
    for key, limit in limits.items():
        value = figures.get(key)
        if value is None or not math.isfinite(value):
            reasons.append(f"{key} was not found")
        elif value > limit:
            reasons.append(f"{key} {value:.4g} is over its limit {limit:g}")
    return reasons


# Body effect

def body_law(vsb, vt0, gamma, phi):
    return vt0 + gamma * (np.sqrt(phi + vsb) - np.sqrt(phi))


def pick(curve, points, what):
    """V_T at each listed V_SB of a threshold curve, one sweep point each."""
    found = []
    for point in points:
        match = [vt for vsb, vt in curve if abs(vsb - point) < 1e-6]
        if len(match) != 1:
            raise FitError(f"{what}: the threshold sweep holds {len(match)} points at V_SB = {point:g} V, not one")
        found.append(match[0])
    return np.asarray(points, float), np.asarray(found, float)


def fit_body(curve, options, what="body fit"):
    """Body-effect law through the fit points with V_T0 held at the measured V_T at V_SB = 0.

    A law that misses its limits stays in the figures as the explanation, and the model becomes
    the law plus its measured residual at the fit points, taken linearly between them and judged
    on the unseen points. Returns the figures and the reasons the fit failed, empty when it met
    its limits.
    """
    seen_vsb, seen_vt = pick(curve, options["body_fit_vsb_v"], what)
    unseen_vsb, unseen_vt = pick(curve, options["body_check_vsb_v"], what)
    if abs(seen_vsb[0]) > 1e-9 or len(seen_vsb) < 3 or np.any(np.diff(seen_vsb) <= 0):
        raise FitError("[fit] body_fit_vsb_v must start at 0 V, where V_T0 is measured, rise, and hold 3 points "
                       "at least")
    vt0 = float(seen_vt[0])
    figures = {"vt0": vt0, "gamma": None, "phi": None, "residual_mv": None, "unseen_error_mv": None,
               "model": None, "table_vsb": [], "table_residual_v": [], "model_unseen_error_mv": None}

    # Start gamma from the end points at a mid-range phi
    phi = 0.7
    gamma = (seen_vt[-1] - vt0) / (math.sqrt(phi + seen_vsb[-1]) - math.sqrt(phi))
    model = lmfit.Model(body_law)
    start = model.make_params(vt0=vt0, gamma=float(np.clip(gamma, 0.05, 2.0)), phi=phi)
    start["vt0"].set(vary=False)
    start["gamma"].set(min=GAMMA_BOUNDS[0], max=GAMMA_BOUNDS[1])
    start["phi"].set(min=PHI_BOUNDS[0], max=PHI_BOUNDS[1])
    try:
        result = model.fit(seen_vt, start, vsb=seen_vsb)
    except (ValueError, ArithmeticError) as error:
        return figures, [f"the fit did not run: {error}"]
    gamma, phi = result.params["gamma"].value, result.params["phi"].value
    if not (result.success and math.isfinite(gamma) and math.isfinite(phi)):
        return figures, [f"the fit did not converge: {result.message}"]

    # Judge the law on the points it saw and on those it never saw
    figures.update(gamma=float(gamma), phi=float(phi),
                   residual_mv=float(np.max(np.abs(body_law(seen_vsb, vt0, gamma, phi) - seen_vt))) * 1e3,
                   unseen_error_mv=float(np.max(np.abs(body_law(unseen_vsb, vt0, gamma, phi) - unseen_vt))) * 1e3)
    reasons = []
    if pinned(gamma, GAMMA_BOUNDS):
        reasons.append(f"gamma ended on its bound at {gamma:g}")
    if pinned(phi, PHI_BOUNDS):
        reasons.append(f"phi ended on its bound at {phi:g} V")
    limits = {"residual_mv": options["body_residual_limit_mv"], "unseen_error_mv": options["body_unseen_limit_mv"]}
    if not over_limits(figures, limits):
        figures.update(model="law", model_unseen_error_mv=figures["unseen_error_mv"])
        return figures, reasons

    # Take the measured residual between the fit points where the law misses
    residual = seen_vt - body_law(seen_vsb, vt0, gamma, phi)
    modelled = body_law(unseen_vsb, vt0, gamma, phi) + np.interp(unseen_vsb, seen_vsb, residual)
    figures.update(model="table", table_vsb=[float(value) for value in seen_vsb],
                   table_residual_v=[float(value) for value in residual],
                   model_unseen_error_mv=float(np.max(np.abs(modelled - unseen_vt))) * 1e3)
    reasons += [f"the law misses its limits, and the table's {reason}" for reason in
                over_limits(figures, {"model_unseen_error_mv": options["body_unseen_limit_mv"]})]
    return figures, reasons


# Alpha-power law

def alpha_power_current(vgs, vds, vdd, alpha, k, vd0, lam, vt):
    """Sakurai and Newton drain current, parabolic below V_DSAT and matched to saturation there."""
    overdrive = np.asarray(vgs, float) - vt
    vds = np.asarray(vds, float)
    saturation = vd0 * (overdrive / (vdd - vt)) ** (alpha / 2)
    ratio = np.minimum(vds / saturation, 1.0)
    return k * overdrive ** alpha * (1 + lam * np.maximum(vds, saturation)) * (2 - ratio) * ratio


def alpha_power_range(table, threshold, vdd, options, what):
    """Grid points of the fit range: V_GS from the threshold plus the overdrive, V_DS from the low drain, both to VDD."""
    vgs, vds, current = (table.data[name].ravel() for name in ("vgs", "vds", "id"))
    low_gate = threshold + options["alpha_overdrive_v"]
    inside = ((vgs >= low_gate - 1e-9) & (vgs <= vdd + 1e-9) & (vds >= options["alpha_low_vds_v"] - 1e-9)
              & (vds <= vdd + 1e-9))
    gate, drain, measured = vgs[inside], vds[inside], current[inside]
    if len(np.unique(gate)) < LEAST_AXIS_POINTS or len(np.unique(drain)) < LEAST_AXIS_POINTS:
        raise FitError(f"{what}: the alpha-power range V_GS {low_gate:.3f} V to VDD holds too few grid points")
    if np.any(measured <= 0):
        raise FitError(f"{what}: the table current is not positive inside the alpha-power range")
    return gate, drain, measured


def fit_alpha_power(table, threshold, vdd, options, what="alpha-power fit"):
    """Alpha-power law fitted to log current over its range, with its own threshold free.

    Returns the figures and the reasons the fit failed, empty when it met its limits.
    """
    gate, drain, measured = alpha_power_range(table, threshold, vdd, options, what)
    figures = {"alpha": None, "k": None, "vd0": None, "lambda": None, "vt": None, "rms_residual_pct": None,
               "max_residual_pct": None, "points": int(len(gate))}

    # Start from square law through I_on at the table's own threshold
    alpha, lam = 1.5, 0.1
    on = float(table.current(vdd, vdd))
    if not on > 0:
        raise FitError(f"{what}: I_on {on:g} A is not positive")
    vt_high = float(gate.min()) - 0.01
    start_vt = min(threshold, vt_high - 0.01)
    start = lmfit.Parameters()
    start.add("alpha", value=alpha, min=ALPHA_BOUNDS[0], max=ALPHA_BOUNDS[1])
    start.add("log_k", value=math.log(on / (vdd - start_vt) ** alpha / (1 + lam * vdd)))
    start.add("vd0", value=0.5 * (vdd - start_vt), min=0.01, max=2 * vdd)
    start.add("lam", value=lam, min=LAMBDA_BOUNDS[0], max=LAMBDA_BOUNDS[1])
    start.add("vt", value=start_vt, min=0.0, max=vt_high)
    target = np.log(measured)

    def residual(params):
        values = params.valuesdict()
        return np.log(alpha_power_current(gate, drain, vdd, values["alpha"], math.exp(values["log_k"]),
                                          values["vd0"], values["lam"], values["vt"])) - target

    try:
        result = lmfit.minimize(residual, start, method="least_squares")
    except (ValueError, ArithmeticError) as error:
        return figures, [f"the fit did not run: {error}"]
    values = result.params.valuesdict()
    errors = residual(result.params)
    if not (result.success and all(math.isfinite(value) for value in values.values())
            and np.all(np.isfinite(errors))):
        return figures, [f"the fit did not converge: {result.message}"]

    # Read the log residuals as percent of current
    figures.update({"alpha": float(values["alpha"]), "k": float(math.exp(values["log_k"])),
                    "vd0": float(values["vd0"]), "lambda": float(values["lam"]), "vt": float(values["vt"]),
                    "rms_residual_pct": float(np.sqrt(np.mean(errors ** 2))) * 100,
                    "max_residual_pct": float(np.max(np.abs(errors))) * 100})
    reasons = over_limits(figures, {"rms_residual_pct": options["alpha_rms_limit_pct"],
                                    "max_residual_pct": options["alpha_max_limit_pct"]})
    bounds = {"alpha": ALPHA_BOUNDS, "vd0": (0.01, 2 * vdd), "lam": LAMBDA_BOUNDS, "vt": (0.0, vt_high)}
    for key, edges in bounds.items():
        if pinned(values[key], edges):
            reasons.append(f"{key} ended on its bound at {values[key]:g}")
    return figures, reasons


# Drive and capacitance

def drive(table, vdd, what):
    on = float(table.current(vdd, vdd))
    if not on > 0:
        raise FitError(f"{what}: I_on {on:g} A is not positive")
    half = vdd / 2
    effective = (float(table.current(vdd, half)) + float(table.current(half, vdd))) / 2
    return {"ion_a": on, "reff_ohm_um": 0.75 * vdd / on * table.w, "ieff_a_per_um": effective / table.w}


def capacitance(table, vdd, what):
    """Per-um capacitances from the whole terminal charges over full swings, in the model's own frame."""
    def gate(vgs, vds):
        return float(table.value("gate_charge", vgs, vds))

    def drain(vgs, vds):
        return float(table.value("drain_charge", vgs, vds))

    width = table.w
    found = {"cg_f_per_um": (gate(vdd, 0) - gate(0, 0)) / vdd / width}
    found["cgd_f_per_um"] = (gate(vdd, 0) - gate(0, vdd)) / vdd / width - found["cg_f_per_um"]
    found["cd_f_per_um"] = (drain(0, vdd) - drain(0, 0)) / vdd / width
    found["cgso_f_per_um"] = float(table.value("cgso", 0, 0)) / width
    found["cgdo_f_per_um"] = float(table.value("cgdo", 0, 0)) / width
    for key, value in found.items():
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"{what}: {key} = {value:g} is not positive")
    return found


# mu and I_dsat

def mu_figures(nmos_sizes, pmos_sizes, widths, length):
    """mu = R_eff(P) / R_eff(N), each the plain mean of R_eff per um over the widths at the length."""
    means = {}
    for kind, sizes in (("n", nmos_sizes), ("p", pmos_sizes)):
        values = []
        for width in widths:
            match = [entry["reff_ohm_um"] for entry in sizes
                     if abs(entry["w"] - width) < 1e-9 and abs(entry["l"] - length) < 1e-9]
            if len(match) != 1:
                raise FitError(f"mu: {len(match)} {kind.upper()} sizes at W = {width:g} L = {length:g} um, not one")
            if match[0] is None or not (math.isfinite(match[0]) and match[0] > 0):
                raise FitError(f"mu: R_eff {kind.upper()} at W = {width:g} L = {length:g} um is {match[0]!r}")
            values.append(match[0])
        if not values:
            raise FitError("mu: [mu] widths_um is empty")
        means[kind] = sum(values) / len(values)
    exact = means["p"] / means["n"]
    return {"value": round(exact, 2), "exact": exact, "reff_n_ohm_um": means["n"], "reff_p_ohm_um": means["p"],
            "widths_um": [float(width) for width in widths], "length_um": float(length)}


def swept(tables, width, length, what):
    if (float(width), float(length)) not in tables.sizes:
        raise FitError(f"{what}: {tables.model} was not swept at W = {width:g} L = {length:g} um")
    return tables.at(width, length)


# Stage

def read_tables(setup, models):
    """The sweep's thresholds and device tables, checked against the setup's corner."""
    folder = setup.build / "tables"
    try:
        index = json.loads((folder / "index.json").read_text())
        corner, vdd = index["corner"], float(index["vdd"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"the fit cannot read {folder / 'index.json'}: {error}") from None
    if corner != setup.corner.name or abs(vdd - setup.corner.vdd) > 1e-9:
        raise FitError(f"{folder} holds the {corner} sweep at {vdd:g} V, not {setup.corner.name} at "
                       f"{setup.corner.vdd:g} V")
    try:
        thresholds = Thresholds.load(folder)
        tables = {model: DeviceTables.load(folder, model) for model in models}

        # Read every size now, because the fit uses them all and a damaged one must fail here
        for table in tables.values():
            table.sizes
    except TableError as error:
        raise FitError(f"the fit cannot use the device tables: {error}") from error
    return thresholds, tables


def fit_size(tables, thresholds, width, length, vdd, options, failures):
    model = tables.model
    what = f"{short(model)} W = {width:g} L = {length:g} um"
    table = tables.at(width, length)
    try:
        curves = {drain: thresholds.curve(model, drain, width, length) for drain in DRAINS}
    except TableError as error:
        raise FitError(f"the fit cannot use the thresholds: {error}") from error
    entry = {"w": float(width), "l": float(length), "vt": {}, "body": {}}

    # Read the thresholds and fit the body effect at each drain
    for drain in DRAINS:
        entry["vt"][drain] = float(pick(curves[drain], [0.0], what)[1][0])
        figures, reasons = fit_body(curves[drain], options, f"{what} at the {drain} drain")
        entry["body"][drain] = figures
        if reasons:
            failures[fit_name("body", model, width, length, drain)] = reasons

    # Fit the alpha-power law above the lin-drain threshold
    figures, reasons = fit_alpha_power(table, entry["vt"]["lin"], vdd, options, what)
    entry["alpha_power"] = figures
    if reasons:
        failures[fit_name("alpha_power", model, width, length)] = reasons

    entry.update(drive(table, vdd, what))
    entry.update(capacitance(table, vdd, what))
    return entry


def fit_devices(setup, note=""):
    """Fit every swept size, write params.json and report.md under build/fit, and return the params."""
    settings = setup.settings
    options = fit_options(settings)
    vdd = setup.corner.vdd
    kit = settings["kit"]
    team = (kit["nmos"], kit["pmos"])
    folder = setup.build / "fit"

    # Remove the last run's outputs, so a run that stops early leaves nothing to be read
    for name in ("params.json", "report.md"):
        (folder / name).unlink(missing_ok=True)

    thresholds, tables = read_tables(setup, (*team, kit["pmos_standard"]))
    failures = {}
    models = {}
    for model in team:
        sizes = sorted(tables[model].sizes)
        if not sizes:
            raise FitError(f"the sweep holds no sizes of {model}")
        print(f"fitting {len(sizes)} sizes of {short(model)}", flush=True)
        models[model] = {"sizes": [fit_size(tables[model], thresholds, width, length, vdd, options, failures)
                                   for width, length in sizes]}

    # Take mu at the [mu] widths and length only
    mu_settings = settings["mu"]
    mu = mu_figures(models[kit["nmos"]]["sizes"], models[kit["pmos"]]["sizes"], mu_settings["widths_um"],
                    mu_settings["length_um"])

    # Read I_dsat of every model at one size
    width, length = settings["devices"]["idsat_size_um"]
    idsat = {}
    for model in (kit["nmos"], kit["pmos_standard"], kit["pmos"]):
        table = swept(tables[model], width, length, "I_dsat")
        idsat[model] = drive(table, vdd, f"I_dsat {short(model)}")["ion_a"] * 1e3

    params = {"corner": setup.corner.name, "vdd": vdd, "note": note, "failed": sorted(failures),
              "failure_reasons": {name: failures[name] for name in sorted(failures)},
              "limits": {key: options[key] for key in LIMIT_KEYS},
              "linear_vds_v": settings["devices"]["linear_vds_v"], "body_vsb_v": settings["devices"]["body_vsb_v"],
              "models": models, "mu": mu, "idsat_size_um": [width, length], "idsat_ma": idsat,
              "documented_idsat_ma": dict(settings["devices"].get("documented_idsat_ma", {}))}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    write_report(params, folder / "report.md")
    if failures:
        raise FitError(f"{len(failures)} device fits missed their limits: {', '.join(sorted(failures))} "
                       f"(see {folder / 'report.md'})")
    return params


def load_params(setup):
    """The params of the last fit, which must be whole, of this corner and free of failed fits."""
    path = setup.build / "fit" / "params.json"
    if not path.is_file():
        raise FitError(f"{path} is missing; run elkin fit first")
    try:
        params = json.loads(path.read_text())
        corner, vdd, failed = params["corner"], float(params["vdd"]), list(params["failed"])
        mu = params["mu"]
        values = [float(mu[key]) for key in ("value", "exact", "reff_n_ohm_um", "reff_p_ohm_um")]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"mu holds {values}")
        for model, entry in params["models"].items():
            if not entry["sizes"]:
                raise ValueError(f"{model} holds no sizes")
        if not isinstance(params["idsat_ma"], dict):
            raise ValueError("idsat_ma is not a table")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise FitError(f"{path} is garbled: {error!r}") from None
    if corner != setup.corner.name or abs(vdd - setup.corner.vdd) > 1e-9:
        raise FitError(f"{path} was fitted at {corner} {vdd:g} V, not {setup.corner.name} {setup.corner.vdd:g} V")
    if failed:
        raise FitError(f"{path} records fits that missed their limits: {', '.join(failed)}")
    return params


# Report

def number(value, form=".3g"):
    return "failed" if value is None else format(value, form)


def report_row(model, entry, failed):
    body = {drain: entry["body"][drain] for drain in DRAINS}
    alpha = entry["alpha_power"]
    names = [fit_name("body", model, entry["w"], entry["l"], drain) for drain in DRAINS]
    names.append(fit_name("alpha_power", model, entry["w"], entry["l"]))
    status = "failed" if any(name in failed for name in names) else "met"
    cells = [short(model), f"{entry['l']:g}", f"{entry['vt']['lin']:.3f} / {entry['vt']['sat']:.3f}"]
    for drain in DRAINS:
        fit = body[drain]
        cells.append(f"{number(fit['gamma'])} / {number(fit['phi'])} / {number(fit['residual_mv'], '.2f')} / "
                     f"{number(fit['unseen_error_mv'], '.2f')}"
                     + (f", table {number(fit['model_unseen_error_mv'], '.2f')}" if fit.get("model") == "table" else ""))
    cells += [number(alpha["alpha"]), number(alpha["k"]), number(alpha["vd0"]), number(alpha["lambda"]),
              number(alpha["vt"]), f"{number(alpha['rms_residual_pct'], '.1f')} / "
              f"{number(alpha['max_residual_pct'], '.1f')}",
              f"{entry['ion_a'] * 1e6:.1f}", f"{entry['reff_ohm_um']:.0f}", f"{entry['ieff_a_per_um'] * 1e6:.1f}",
              f"{entry['cg_f_per_um'] * 1e15:.3f} / {entry['cgd_f_per_um'] * 1e15:.3f} / "
              f"{entry['cd_f_per_um'] * 1e15:.3f}", status]
    return "| " + " | ".join(cells) + " |"


def write_report(params, path):
    """A short Markdown summary: W = 1 um rows, mu, I_dsat and the limits."""
    failed = set(params["failed"])
    limits = params["limits"]
    note = params["note"] or "without a note"
    lines = [f"Generated by `elkin fit` for the run {note}, corner {params['corner']} at VDD = {params['vdd']:g} V.",
             "", "# Device fits", "",
             f"Each row is one model at W = {REPORT_WIDTH_UM:g} um and one of the lengths at the kit's model-bin "
             "edges. Body-effect columns give gamma "
             "(V^0.5), phi (V), the law's worst error on the fitted V_SB points and on the unseen ones (mV), and, "
             "where the law misses a limit, the unseen error of the table that then serves as the model (mV). "
             "The alpha-power law serves explanation only, and drive figures are read from the tables.", "",
             "| Model | L (um) | V_T lin / sat (V) | Body lin | Body sat | alpha | K (A/V^alpha) | V_D0 (V) | "
             "lambda (1/V) | V_T alpha (V) | rms / max (%) | I_on (uA) | R_eff (ohm um) | I_eff (uA/um) | "
             "C_g / C_gd / C_d (fF/um) | Limits |",
             "|" + "---|" * 16]
    rows = 0
    for model, entry in params["models"].items():
        for size in entry["sizes"]:
            if abs(size["w"] - REPORT_WIDTH_UM) < 1e-9 and any(abs(size["l"] - length) < 1e-9
                                                                 for length in REPORT_LENGTHS_UM):
                lines.append(report_row(model, size, failed))
                rows += 1
    if not rows:
        lines.append(f"| no size at W = {REPORT_WIDTH_UM:g} um |" + " |" * 15)

    # Add the worst residual of each fit over every swept size
    lines += ["", "## Worst over every swept size", "",
              "| Model | Sizes | Body law fitted (mV) | Body law unseen (mV) | Tables | Body model unseen (mV) | "
              "Alpha rms (%) | Alpha max (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for model, entry in params["models"].items():
        sizes = entry["sizes"]

        def largest(figure):
            size = max(sizes, key=figure)
            return f"{figure(size):.2f} at {size['w']:g}/{size['l']:g}"
        lines.append(f"| {short(model)} | {len(sizes)} | "
                     f"{largest(lambda size: max(size['body'][drain]['residual_mv'] for drain in size['body']))} | "
                     f"{largest(lambda size: max(size['body'][drain]['unseen_error_mv'] for drain in size['body']))} | "
                     f"{sum(size['body'][drain].get('model') == 'table' for size in sizes for drain in size['body'])} "
                     f"of {2 * len(sizes)} | "
                     f"{largest(lambda size: max(size['body'][drain]['model_unseen_error_mv'] for drain in size['body']))} | "
                     f"{largest(lambda size: size['alpha_power']['rms_residual_pct'])} | "
                     f"{largest(lambda size: size['alpha_power']['max_residual_pct'])} |")

    # Add mu and I_dsat
    mu = params["mu"]
    widths = ", ".join(f"{width:g}" for width in mu["widths_um"])
    lines += ["", "## mu", "",
              "| mu | Exact | R_eff N (ohm um) | R_eff P (ohm um) | Widths (um) | L (um) |", "|---|---|---|---|---|---|",
              f"| {mu['value']:.2f} | {mu['exact']:.4f} | {mu['reff_n_ohm_um']:.0f} | {mu['reff_p_ohm_um']:.0f} | "
              f"{widths} | {mu['length_um']:g} |"]
    width, length = params["idsat_size_um"]
    lines += ["", f"## I_dsat at {width:g}/{length:g} um", "",
              "The documented figures are printed for comparison and never used.", "",
              "| Model | Swept (mA) | Documented (mA) | Swept / documented |", "|---|---|---|---|"]
    for model, value in params["idsat_ma"].items():
        documented = params["documented_idsat_ma"].get(model)
        if documented:
            lines.append(f"| {short(model)} | {value:.3f} | {documented:.3f} | {value / documented:.3f} |")
        else:
            lines.append(f"| {short(model)} | {value:.3f} | none | |")

    # State the limits and list the misses
    lines += ["", "## Limits", "",
              f"A body-effect law serves as the model where it stays within {limits['body_residual_limit_mv']:g} mV "
              f"on the fitted V_SB points and {limits['body_unseen_limit_mv']:g} mV on the unseen ones. Elsewhere the "
              f"model is the law plus its residual at the fitted points, linear between them, and it must stay within "
              f"{limits['body_unseen_limit_mv']:g} mV on the unseen points. Alpha-power fits must stay within "
              f"{limits['alpha_rms_limit_pct']:g} % rms and {limits['alpha_max_limit_pct']:g} % at the worst point.",
              ""]
    if failed:
        lines.append(f"{len(failed)} fits missed their limits:")
        lines.append("")
        for name in params["failed"]:
            lines.append(f"- {name}: {'; '.join(params['failure_reasons'].get(name, []))}")
    else:
        lines.append("Every fit met its limits.")
    path.write_text("\n".join(lines) + "\n")
