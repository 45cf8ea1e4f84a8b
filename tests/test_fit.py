# Device fits on synthetic and swept tables

import copy
import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from elkin import config, devices, fit, stack
from elkin.fit import FitError
from elkin.tables import DeviceTable, TableError, file_digest

ROOT = Path(__file__).resolve().parent.parent
CASE = tomllib.loads((ROOT / "tests" / "cases" / "fit" / "synthetic.toml").read_text())
CASE_VSB = config.load().settings["devices"]["body_vsb_v"]

# Damage is scaled until its figure lands this close to the wanted multiple of a limit
CALIBRATION_STEPS = 8
CALIBRATION_TOLERANCE = 0.002
JUST_PAST = 1.02
JUST_UNDER = 0.98

# Recovery of the laws' own parameters from exact synthetic data
RECOVERY_RTOL = 1e-4


# Synthetic device

def sakurai_newton(vgs, vds, vdd, alpha, k, vd0, lam, vt):
    """Alpha-power drain current, written out point by point, zero at and below V_T."""
    current = np.zeros(len(vgs))
    for index, (gate, drain) in enumerate(zip(vgs, vds)):
        if gate <= vt:
            continue
        overdrive = gate - vt
        saturation_voltage = vd0 * (overdrive / (vdd - vt)) ** (alpha / 2)
        saturation_current = k * overdrive ** alpha
        if drain >= saturation_voltage:
            current[index] = saturation_current * (1 + lam * drain)
        else:
            ratio = drain / saturation_voltage
            current[index] = saturation_current * (1 + lam * saturation_voltage) * (2 - ratio) * ratio
    return current


def voltages():
    grid = CASE["grid"]
    return devices.axis(grid["low_v"], grid["high_v"], grid["step_v"])


def synthetic_table(width, vdd, scale=1.0, damage=None, alpha=None):
    """Every column of one synthetic size; damage(vgs, vds) gives a log-current offset."""
    axis = voltages()
    vgs = np.repeat(axis, len(axis))
    vds = np.tile(axis, len(axis))
    law = CASE["alpha_power"]
    current = scale * sakurai_newton(vgs, vds, vdd, alpha or law["alpha"], law["k_per_um"] * width, law["vd0_v"],
                                     law["lambda_per_v"], law["vt_v"])
    if damage is not None:
        current = current * np.exp(damage(vgs, vds))
    charge = CASE["charge"]
    table = {name: np.zeros(len(vgs)) for name in devices.COLUMNS}
    table.update(vgs=vgs, vds=vds, id=current)
    table["cgso"][:] = charge["cgso_f_per_um"] * width
    table["cgdo"][:] = charge["cgdo_f_per_um"] * width
    table["gate_charge"] = width * (charge["cg_f_per_um"] * vgs - charge["cgd_f_per_um"] * vds)
    table["drain_charge"] = width * (charge["cd_f_per_um"] * vds - charge["cgd_f_per_um"] * vgs)
    return table


def body_curve(drain, shifts=None):
    """[(V_SB, V_T)] of the synthetic body law, with shifts {V_SB: mV} added."""
    body = CASE["body"]
    curve = []
    for vsb in CASE_VSB:
        vt = body["vt0_v"][drain] + body["gamma"] * (math.sqrt(body["phi_v"] + vsb) - math.sqrt(body["phi_v"]))
        curve.append((vsb, vt + (shifts or {}).get(vsb, 0.0) * 1e-3))
    return curve


def synthetic_setup(root):
    """The tt setup with [mu] and I_dsat moved onto the synthetic sizes."""
    base = config.load(root=root)
    settings = copy.deepcopy(base.settings)
    sizes = CASE["sizes"]
    settings["mu"] = {"widths_um": sizes["widths_um"], "length_um": sizes["length_um"]}
    settings["devices"]["idsat_size_um"] = sizes["idsat_size_um"]
    return dataclasses.replace(base, settings=settings)


def write_synthetic(setup, current_damage=None, threshold_shifts=None):
    """Tables of the synthetic device; damage reaches only the 1/0.15 um NMOS, at the lin drain for thresholds."""
    kit = setup.settings["kit"]
    sizes = CASE["sizes"]
    vdd = setup.corner.vdd
    folder = setup.build / "tables"
    folder.mkdir(parents=True, exist_ok=True)
    length = sizes["length_um"]
    plan = {kit["nmos"]: (False, 1.0, sizes["widths_um"]),
            kit["pmos"]: (True, CASE["pmos"]["current_ratio"], sizes["widths_um"]),
            kit["pmos_standard"]: (True, CASE["pmos"]["current_ratio"], [sizes["idsat_size_um"][0]])}
    drains = {"lin": setup.settings["devices"]["linear_vds_v"], "sat": vdd}
    index = {"corner": setup.corner.name, "vdd": vdd, "columns": list(devices.COLUMNS),
             "voltages": voltages().tolist(), "models": {}}
    rows = []
    for model, (mirrored, scale, widths) in plan.items():
        entry = index["models"].setdefault(model, {"mirrored": mirrored, "sizes": []})
        for width in widths:
            target = model == kit["nmos"] and width == 1
            name = devices.size_name(model, width, length)
            devices.write_csv(folder / f"{name}.csv",
                              synthetic_table(width, vdd, scale, current_damage if target else None))
            entry["sizes"].append({"w": width, "l": length, "file": f"{name}.csv",
                                   "sha256": file_digest(folder / f"{name}.csv")})
            for drain, vds in drains.items():
                shifts = threshold_shifts if target and drain == "lin" else None
                rows += [{"model": model, "w": width, "l": length, "drain": drain, "vds": vds, "vsb": vsb, "vt": vt}
                         for vsb, vt in body_curve(drain, shifts)]
    devices.write_rows(folder / "thresholds.csv", ("model", "w", "l", "drain", "vds", "vsb", "vt"), rows)
    index["thresholds"] = {"file": "thresholds.csv", "sha256": file_digest(folder / "thresholds.csv"),
                           "drains": drains, "vsb": CASE_VSB}
    (folder / "index.json").write_text(json.dumps(index, indent=1))
    return folder


def record_digests(folder):
    """Record the SHA-256 of every table as it now stands, as a sweep that wrote it would."""
    path = folder / "index.json"
    index = json.loads(path.read_text())
    for entry in index["models"].values():
        for size in entry["sizes"]:
            size["sha256"] = file_digest(folder / size["file"])
    index["thresholds"]["sha256"] = file_digest(folder / "thresholds.csv")
    path.write_text(json.dumps(index, indent=1))


def memory_table(setup, damage=None, alpha=None):
    """The damaged 1/0.15 um NMOS as a table in memory, for calibrating damage."""
    axis = voltages()
    data = {name: values.reshape(len(axis), len(axis))
            for name, values in synthetic_table(1.0, setup.corner.vdd, damage=damage, alpha=alpha).items()}
    return DeviceTable(setup.settings["kit"]["nmos"], 1.0, CASE["sizes"]["length_um"], axis, data, False)


def calibrate(measure, wanted, start):
    """Damage size whose measured figure is the wanted value, by proportional steps from a first guess."""
    size = start
    for _ in range(CALIBRATION_STEPS):
        value = measure(size)
        if abs(value / wanted - 1) < CALIBRATION_TOLERANCE:
            return size, value
        size *= wanted / value
    raise AssertionError(f"damage did not reach {wanted:g} in {CALIBRATION_STEPS} steps (last {value:g})")


@pytest.fixture
def setup(tmp_path):
    return synthetic_setup(tmp_path)


@pytest.fixture
def options():
    return fit.fit_options(config.load().settings)


# Synthetic recovery

def test_body_fit_recovers_gamma_and_phi(options):
    body = CASE["body"]
    for drain in fit.DRAINS:
        figures, reasons = fit.fit_body(body_curve(drain), options)
        print(f"{drain}: gamma {figures['gamma']:.6f} (law {body['gamma']}), phi {figures['phi']:.6f} V "
              f"(law {body['phi_v']}), residual {figures['residual_mv']:.2e} mV, unseen {figures['unseen_error_mv']:.2e} mV")
        assert reasons == []
        assert figures["vt0"] == pytest.approx(body["vt0_v"][drain], abs=1e-12)
        assert figures["gamma"] == pytest.approx(body["gamma"], rel=RECOVERY_RTOL)
        assert figures["phi"] == pytest.approx(body["phi_v"], rel=RECOVERY_RTOL)
        assert figures["residual_mv"] < 1e-3 and figures["unseen_error_mv"] < 1e-3


def test_alpha_power_fit_recovers_the_law(setup, options):
    law = CASE["alpha_power"]
    figures, reasons = fit.fit_alpha_power(memory_table(setup), CASE["body"]["vt0_v"]["lin"], setup.corner.vdd,
                                           options)
    print(f"alpha {figures['alpha']:.6f}, K {figures['k']:.6e}, V_D0 {figures['vd0']:.6f} V, lambda "
          f"{figures['lambda']:.6f}, V_T {figures['vt']:.6f} V over {figures['points']} points, "
          f"rms {figures['rms_residual_pct']:.2e} %")
    assert reasons == []
    expected = {"alpha": law["alpha"], "k": law["k_per_um"], "vd0": law["vd0_v"], "lambda": law["lambda_per_v"],
                "vt": law["vt_v"]}
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=RECOVERY_RTOL), key
    assert figures["max_residual_pct"] < 1e-3


def test_synthetic_run_recovers_every_figure(setup):
    write_synthetic(setup)
    params = fit.fit_devices(setup, note="synthetic")
    vdd = setup.corner.vdd
    law, charge = CASE["alpha_power"], CASE["charge"]
    nmos = setup.settings["kit"]["nmos"]
    entry = params["models"][nmos]["sizes"][0]
    print(f"W = {entry['w']:g} L = {entry['l']:g}: R_eff {entry['reff_ohm_um']:.2f} ohm um, I_eff "
          f"{entry['ieff_a_per_um'] * 1e6:.3f} uA/um, C_g {entry['cg_f_per_um'] * 1e15:.4f}, C_gd "
          f"{entry['cgd_f_per_um'] * 1e15:.4f}, C_d {entry['cd_f_per_um'] * 1e15:.4f} fF/um, mu {params['mu']['exact']:.6f}")
    assert params["failed"] == []

    # Compute the drive from the law itself, every bias in saturation or on the grid
    def current(vgs, vds):
        return sakurai_newton([vgs], [vds], vdd, law["alpha"], law["k_per_um"] * entry["w"], law["vd0_v"],
                              law["lambda_per_v"], law["vt_v"])[0]

    on = current(vdd, vdd)
    assert entry["ion_a"] == pytest.approx(on, rel=1e-6)
    assert entry["reff_ohm_um"] == pytest.approx(0.75 * vdd / on * entry["w"], rel=1e-6)
    effective = (current(vdd, vdd / 2) + current(vdd / 2, vdd)) / 2 / entry["w"]
    assert entry["ieff_a_per_um"] == pytest.approx(effective, rel=1e-6)
    for key in ("cg_f_per_um", "cgd_f_per_um", "cd_f_per_um", "cgso_f_per_um", "cgdo_f_per_um"):
        assert entry[key] == pytest.approx(charge[key], rel=1e-6), key
    assert params["mu"]["exact"] == pytest.approx(1 / CASE["pmos"]["current_ratio"], rel=1e-6)
    assert (setup.build / "fit" / "report.md").read_text().startswith("Generated by `elkin fit` for the run synthetic")
    assert fit.load_params(setup)["mu"] == params["mu"]


# Damaged inputs

def garble(folder, setup):
    damage = CASE["damage"]
    path = folder / f"{devices.size_name(setup.settings['kit']['nmos'], 1, 0.15)}.csv"
    lines = path.read_text().splitlines()
    words = lines[damage["garbled_row"]].split(",")
    words[2] = damage["garbled_field"]
    lines[damage["garbled_row"]] = ",".join(words)
    path.write_text("\n".join(lines) + "\n")


def truncate(folder, setup):
    path = folder / f"{devices.size_name(setup.settings['kit']['pmos'], 2, 0.15)}.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-CASE["damage"]["truncated_rows"]]) + "\n")


def garble_thresholds(folder, setup):
    path = folder / "thresholds.csv"
    lines = path.read_text().splitlines()
    words = lines[5].split(",")
    words[-1] = CASE["damage"]["garbled_field"]
    lines[5] = ",".join(words)
    path.write_text("\n".join(lines) + "\n")


def drop_threshold(folder, setup):
    """Leave out the V_SB = 0.9 V point of one curve."""
    path = folder / "thresholds.csv"
    lines = path.read_text().splitlines()
    cut = [line for line in lines if not (line.startswith(setup.settings["kit"]["nmos"] + ",2,")
                                          and ",lin," in line and line.split(",")[5] == "0.9")]
    assert len(cut) == len(lines) - 1
    path.write_text("\n".join(cut) + "\n")


def drop_index(folder, setup):
    (folder / "index.json").unlink()


@pytest.mark.parametrize("damage, recorded, words", [
    (garble, True, "line 1001 is not numeric"),
    (garble, False, "SHA-256 differs"),
    (truncate, True, "holds 2015 rows"),
    (truncate, False, "SHA-256 differs"),
    (garble_thresholds, True, "line 6 is not numeric"),
    (garble_thresholds, False, "thresholds.csv is not the file its sweep wrote"),
    (drop_threshold, True, "W = 2 L = 0.15 at the lin drain does not hold one threshold at each V_SB"),
    (drop_threshold, False, "thresholds.csv is not the file its sweep wrote"),
    (drop_index, False, "index.json"),
], ids=["garble-recorded", "garble", "truncate-recorded", "truncate", "garble_thresholds-recorded",
         "garble_thresholds", "drop_threshold-recorded", "drop_threshold", "drop_index"])
def test_damaged_tables_fail(setup, damage, recorded, words):
    folder = write_synthetic(setup)
    fit.fit_devices(setup, note="before the damage")
    damage(folder, setup)

    # A recorded damage has its SHA-256 in the index, as if the sweep had written it, so the reader meets it
    if recorded:
        record_digests(folder)
    with pytest.raises(FitError, match=words) as caught:
        fit.fit_devices(setup, note="damaged")
    print(f"{damage.__name__}: {caught.value}")

    # Check the last run's outputs are gone, so nothing downstream reads them
    assert not (setup.build / "fit" / "params.json").exists()
    with pytest.raises(FitError, match="missing"):
        fit.load_params(setup)


# Limits

def body_residual_damage(size):
    return {"threshold_shifts": {0.6: size}}


def unseen_damage(order, sign):
    def damage(size):
        larger, smaller = (0.3, 0.7) if order == "larger first" else (0.7, 0.3)
        return {"threshold_shifts": {larger: sign * size, smaller: sign * size / 2}}
    return damage


def checkerboard(size):
    def offset(vgs, vds):
        return size * 1e-2 * np.where((np.round(vgs / 0.05) + np.round(vds / 0.05)) % 2 == 0, 1.0, -1.0)
    return {"current_damage": offset}


def two_points(order):
    points = [(1.0, 0.5), (1.6, 1.4)]
    if order == "larger last":
        points.reverse()

    def damage(size):
        def offset(vgs, vds):
            found = np.zeros(len(vgs))
            for (gate, drain), share in zip(points, (1.0, 0.5)):
                found[(np.abs(vgs - gate) < 1e-9) & (np.abs(vds - drain) < 1e-9)] = size * 1e-2 * share
            return found
        return {"current_damage": offset}
    return damage


LIMITS = {
    "body unseen, larger first": ("body", "model_unseen_error_mv", "body_unseen_limit_mv",
                                  unseen_damage("larger first", 1.0), 2.0),
    "body unseen, larger last, falling": ("body", "model_unseen_error_mv", "body_unseen_limit_mv",
                                          unseen_damage("larger last", -1.0), 2.0),
    "alpha-power rms": ("alpha_power", "rms_residual_pct", "alpha_rms_limit_pct", checkerboard, 5.0),
    "alpha-power max, larger first": ("alpha_power", "max_residual_pct", "alpha_max_limit_pct",
                                      two_points("larger first"), 30.0),
    "alpha-power max, larger last": ("alpha_power", "max_residual_pct", "alpha_max_limit_pct",
                                     two_points("larger last"), 30.0),
}


def measured(kind, key, damage, setup, options):
    """The figure of the damaged 1/0.15 um NMOS fit, in memory."""
    if kind == "body":
        figures, _ = fit.fit_body(body_curve("lin", damage["threshold_shifts"]), options)
    else:
        figures, _ = fit.fit_alpha_power(memory_table(setup, damage["current_damage"]),
                                         CASE["body"]["vt0_v"]["lin"], setup.corner.vdd, options)
    return figures[key]


@pytest.mark.parametrize("case", LIMITS)
@pytest.mark.parametrize("factor", [JUST_PAST, JUST_UNDER])
def test_limit_edges(setup, options, case, factor):
    kind, key, limit_key, damage, start = LIMITS[case]
    limit = options[limit_key]
    size, value = calibrate(lambda size: measured(kind, key, damage(size), setup, options), factor * limit, start)
    print(f"{case}: damage {size:.4g} gives {key} {value:.4f} against the limit {limit:g}")

    write_synthetic(setup, **damage(size))
    name = fit.fit_name(kind, setup.settings["kit"]["nmos"], 1, 0.15, "lin" if kind == "body" else None)
    if factor < 1:
        params = fit.fit_devices(setup, note=case)
        assert params["failed"] == []
        assert "Every fit met its limits." in (setup.build / "fit" / "report.md").read_text()
        return
    with pytest.raises(FitError, match=name) as caught:
        fit.fit_devices(setup, note=case)
    print(f"raised: {caught.value}")

    # Check the written params and report both carry the miss
    params = json.loads((setup.build / "fit" / "params.json").read_text())
    assert params["failed"] == [name]
    assert key in params["failure_reasons"][name][0]
    report = (setup.build / "fit" / "report.md").read_text()
    assert any(line.startswith(f"- {name}: ") and key in line for line in report.splitlines())
    assert "| nfet_01v8 | 0.15 |" in report and report.count("| failed |") == 1
    with pytest.raises(FitError, match="missed their limits"):
        fit.load_params(setup)


@pytest.mark.parametrize("factor", [JUST_PAST, JUST_UNDER])
def test_law_past_its_limit_hands_over_to_the_table(setup, options, factor):
    limit = options["body_residual_limit_mv"]
    size, value = calibrate(lambda size: measured("body", "residual_mv", body_residual_damage(size), setup, options),
                            factor * limit, 2.0)
    print(f"threshold at V_SB = 0.6 V moved by {size:.4g} mV gives a law residual of {value:.4f} mV against "
          f"{limit:g} mV")
    write_synthetic(setup, **body_residual_damage(size))
    params = fit.fit_devices(setup, note="body residual")
    assert params["failed"] == []
    entry = next(entry for entry in params["models"][setup.settings["kit"]["nmos"]]["sizes"]
                 if entry["w"] == 1 and entry["l"] == 0.15)
    found = entry["body"]["lin"]
    print(f"lin drain: model {found['model']}, law residual {found['residual_mv']:.4f} mV, model unseen "
          f"{found['model_unseen_error_mv']:.4f} mV")
    assert entry["body"]["sat"]["model"] == "law"
    if factor < 1:
        assert found["model"] == "law" and found["table_vsb"] == []
        return

    # Check the table returns the measured shift at a fit point and the law's residual is kept
    assert found["model"] == "table"
    assert found["residual_mv"] == pytest.approx(value)
    curve = dict(body_curve("lin", body_residual_damage(size)["threshold_shifts"]))
    shift = stack.threshold_shift(stack.read_fit(found, "lin"), 0.6)
    print(f"table shift at 0.6 V {shift * 1e3:.4f} mV against the swept {(curve[0.6] - curve[0.0]) * 1e3:.4f} mV")
    assert shift == pytest.approx(curve[0.6] - curve[0.0], abs=1e-9)
    report = (setup.build / "fit" / "report.md").read_text()
    assert "table" in report


def test_fit_ending_on_a_bound_fails(setup, options):
    flat = [(vsb, CASE["body"]["vt0_v"]["lin"]) for vsb in CASE_VSB]
    figures, reasons = fit.fit_body(flat, options)
    print(f"flat threshold curve: gamma {figures['gamma']:.3g}, {reasons}")
    assert any("gamma ended on its bound" in reason for reason in reasons)

    # Build a law steeper than the fit's alpha bound allows
    steep = fit.ALPHA_BOUNDS[1] + 1
    figures, reasons = fit.fit_alpha_power(memory_table(setup, alpha=steep), CASE["body"]["vt0_v"]["lin"],
                                           setup.corner.vdd, options)
    print(f"alpha-power law of exponent {steep:g}: alpha {figures['alpha']:.4g}, {reasons}")
    assert any("alpha ended on its bound" in reason for reason in reasons)


@pytest.mark.parametrize("change, words", [
    ({"alpha_overdrive_v": 1.2}, "too few grid points"),
    ({"damage": lambda vgs, vds: np.where(vgs > 1.5, -np.inf, 0.0)}, "not positive"),
], ids=["range above VDD", "zero current"])
def test_alpha_power_range_without_usable_points_fails(setup, options, change, words):
    change = dict(change)
    damage = change.pop("damage", None)
    with pytest.raises(FitError, match=words) as caught:
        fit.fit_alpha_power(memory_table(setup, damage), CASE["body"]["vt0_v"]["lin"], setup.corner.vdd,
                            {**options, **change})
    print(caught.value)


def test_limit_at_exactly_its_value_passes():
    print("a figure at its limit passes, a hair above it, missing or not finite fails")
    assert fit.over_limits({"residual_mv": 3.0}, {"residual_mv": 3.0}) == []
    assert fit.over_limits({"residual_mv": 3.0 + 1e-9}, {"residual_mv": 3.0}) != []
    assert fit.over_limits({"residual_mv": None}, {"residual_mv": 3.0}) == ["residual_mv was not found"]
    assert fit.over_limits({"residual_mv": float("nan")}, {"residual_mv": 3.0}) == ["residual_mv was not found"]
    assert fit.over_limits({}, {"residual_mv": 3.0}) == ["residual_mv was not found"]


def test_missing_fit_table_fails(setup):
    write_synthetic(setup)
    del setup.settings["fit"]
    with pytest.raises(FitError, match=r"\[fit\]") as caught:
        fit.fit_devices(setup)
    print(caught.value)


# mu

def rows(values, length=0.15):
    return [{"w": width, "l": length, "reff_ohm_um": value} for width, value in values.items()]


def test_mu_takes_p_over_n_in_both_orders():
    low, high = {1: 2000.0, 2: 2200.0}, {1: 8000.0, 2: 8800.0}
    forward = fit.mu_figures(rows(low), rows(high), [1, 2], 0.15)
    backward = fit.mu_figures(rows(high), rows(low), [1, 2], 0.15)
    print(f"N low: mu {forward['exact']:.4f}; N high: mu {backward['exact']:.4f}")
    assert forward["exact"] == pytest.approx(4.0) and forward["value"] == 4.0
    assert backward["exact"] == pytest.approx(0.25) and backward["value"] == 0.25


def test_mu_leaves_out_widths_outside_its_list():
    nmos = rows({1: 2000.0, 2: 2200.0, 10: 1.0})
    pmos = rows({1: 8000.0, 2: 8800.0, 10: 1e9}) + rows({1: 1.0, 2: 1.0}, length=0.5)
    found = fit.mu_figures(nmos, pmos, [1, 2], 0.15)
    print(f"mu with a 10 um row and an L = 0.5 um row beside the list: {found['exact']:.4f}")
    assert found["exact"] == pytest.approx(4.0)
    assert found["reff_n_ohm_um"] == pytest.approx(2100.0) and found["reff_p_ohm_um"] == pytest.approx(8400.0)


@pytest.mark.parametrize("nmos, pmos", [
    ({1: 2000.0}, {1: 8000.0, 2: 8800.0}),
    ({1: 2000.0, 2: None}, {1: 8000.0, 2: 8800.0}),
    ({1: 2000.0, 2: 2200.0}, {1: 8000.0, 2: -8800.0}),
], ids=["width missing", "R_eff missing", "R_eff negative"])
def test_mu_without_every_width_fails(nmos, pmos):
    with pytest.raises(FitError, match="mu") as caught:
        fit.mu_figures(rows(nmos), rows(pmos), [1, 2], 0.15)
    print(caught.value)


# Stored params

def test_load_params_fails_on_missing_garbled_and_foreign(setup):
    with pytest.raises(FitError, match="missing"):
        fit.load_params(setup)
    print("missing params fail")
    write_synthetic(setup)
    fit.fit_devices(setup, note="synthetic")
    path = setup.build / "fit" / "params.json"
    text = path.read_text()

    path.write_text(text[: len(text) // 2])
    with pytest.raises(FitError, match="garbled"):
        fit.load_params(setup)

    params = json.loads(text)
    del params["mu"]["reff_n_ohm_um"]
    path.write_text(json.dumps(params))
    with pytest.raises(FitError, match="garbled"):
        fit.load_params(setup)

    params = json.loads(text)
    params["corner"] = "nokit"
    path.write_text(json.dumps(params))
    with pytest.raises(FitError, match="nokit") as caught:
        fit.load_params(setup)
    print(f"cut, stripped and foreign params fail: {caught.value}")


# Swept tables

def test_swept_tables_give_mu(fit_params, device_setup):
    mu = fit_params["mu"]
    settings = device_setup.settings
    print(f"mu = {mu['value']:.2f} (exact {mu['exact']:.4f}), R_eff N {mu['reff_n_ohm_um']:.0f}, "
          f"P {mu['reff_p_ohm_um']:.0f} ohm um over W = {mu['widths_um']} um at L = {mu['length_um']:g} um")
    for model, value in fit_params["idsat_ma"].items():
        print(f"I_dsat {model}: {value:.3f} mA, documented {fit_params['documented_idsat_ma'][model]:.3f} mA")
    assert fit_params["failed"] == []
    assert mu["widths_um"] == [float(width) for width in settings["mu"]["widths_um"]]
    assert max(settings["devices"]["widths_um"]) not in mu["widths_um"]
    assert mu["value"] == round(mu["exact"], 2) and mu["exact"] > 1
    assert set(fit_params["idsat_ma"]) == {settings["kit"][key] for key in ("nmos", "pmos", "pmos_standard")}

    # Check mu is the plain mean over the listed widths and nothing else
    rows_of = {kind: fit_params["models"][settings["kit"][model]]["sizes"] for kind, model in (("n", "nmos"),
                                                                                                ("p", "pmos"))}
    for kind in ("n", "p"):
        values = [entry["reff_ohm_um"] for entry in rows_of[kind]
                  if entry["w"] in mu["widths_um"] and entry["l"] == mu["length_um"]]
        assert len(values) == len(mu["widths_um"])
        assert mu[f"reff_{kind}_ohm_um"] == pytest.approx(sum(values) / len(values), rel=1e-12)


def test_swept_fits_serve_the_stack_model(fit_params, device_setup):
    settings = device_setup.settings
    for model in (settings["kit"]["nmos"], settings["kit"]["pmos"]):
        fits = stack.body_fits(fit_params, model)
        sizes = {(float(w), float(l)) for w in settings["devices"]["widths_um"] for l in settings["devices"]["lengths_um"]}
        assert set(fits) == sizes
        shift = stack.body_shift(fit_params, model, 1.0, 0.15, 0.5, device_setup.corner.vdd, device_setup.corner.vdd)
        print(f"{model}: {len(fits)} sizes, V_T rise at V_SB = 0.5 V of 1/0.15 um at VDD {shift * 1e3:.1f} mV")
        assert 0 < shift < 0.5
    report = (device_setup.build / "fit" / "report.md").read_text()
    assert report.startswith("Generated by `elkin fit` for the run test session")

    # Check the device table holds one row of each model at W = 1 um and each swept length
    sections = {}
    for part in ("\n" + report).split("\n#")[1:]:
        heading, _, body = part.partition("\n")
        sections[heading.lstrip("# ")] = [line for line in body.splitlines() if line.startswith("| ")
                                          and "_01v8" in line]
    print(f"report sections and rows: {[(heading, len(rows)) for heading, rows in sections.items()]}")
    rows = sections["Device fits"]
    found = sorted((row.split("|")[1].strip(), float(row.split("|")[2])) for row in rows)
    expected = sorted((devices.short(model), float(length)) for model in (settings["kit"]["nmos"], settings["kit"]["pmos"])
                      for length in settings["devices"]["lengths_um"])
    assert found == expected
    idsat = [heading for heading in sections if heading.startswith("I_dsat")]
    assert len(idsat) == 1 and len(sections[idsat[0]]) == 3


@pytest.mark.parametrize("change, words", [
    ({"body_fit_vsb_v": [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]}, "must end at the top swept V_SB, 1.6 V"),
    ({"body_check_vsb_v": [0.1, 0.3, 1.6]}, "must lie inside 0 to 1.6 V"),
    ({"body_check_vsb_v": [0.0, 0.3]}, "must lie inside 0 to 1.6 V"),
    ({"body_fit_vsb_v": ["top"]}, "garbled"),
])
def test_fit_points_must_span_the_sweep(change, words):
    settings = copy.deepcopy(config.load().settings)
    settings["fit"].update(change)
    print(f"{change}: expecting {words}")
    with pytest.raises(FitError, match=words):
        fit.fit_options(settings)


def test_table_model_passes_just_under_and_fails_just_past_the_unseen_limit(options):
    # Move one unseen point off a law that the even tenths follow, so the table sees none of it
    limit = options["body_unseen_limit_mv"]
    for factor, fails in ((JUST_UNDER, False), (JUST_PAST, True)):
        shifts = {0.6: 4.0, 0.5: factor * limit + 2.0}
        figures, reasons = fit.fit_body(body_curve("lin", shifts), options)
        print(f"unseen 0.5 V moved {shifts[0.5]:.3f} mV: model {figures['model']}, law residual "
              f"{figures['residual_mv']:.3f} mV, table unseen {figures['model_unseen_error_mv']:.3f} mV, {reasons}")
        assert figures["model"] == "table"
        assert bool(reasons) == fails
