# Device runs and mu

import json

from . import engine
from .config import ConfigError


def junctions(width, settings, source="contacted", drain="contacted"):
    """ad, as, pd and ps of one device from the kit's strip rule.

    A contacted strip belongs to the device alone. An uncontacted strip inside a stack is
    shared by two devices, so each gets half its area and one of its two short sides; the
    perimeter counts the gate edge, as the kit's model (permod 1) expects.
    """
    contacted = settings["kit"]["contacted_diffusion_um"]
    shared = settings["kit"]["shared_diffusion_um"]

    def strip(kind):
        if kind == "contacted":
            return width * contacted, 2 * (width + contacted)
        if kind == "shared":
            return width * shared / 2, width + shared
        raise ConfigError(f"unknown diffusion kind {kind!r}")

    drain_area, drain_perimeter = strip(drain)
    source_area, source_perimeter = strip(source)
    return (f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")


def check_width(width, settings, what="device"):
    least = settings["kit"]["min_width_um"]
    if width < least - 1e-9:
        raise ConfigError(f"{what} width {width:g} um is below {least:g} um, where the kit's models have no bin")


def on_current_run(setup):
    settings = setup.settings
    widths = settings["mu"]["widths_um"]
    length = settings["mu"]["length_um"]
    devices = []
    for kind in ("n", "p"):
        for width in widths:
            check_width(width, settings)
            devices.append({"kind": kind, "w": width, "l": length, "name": f"ion_{kind}_{width:g}".replace(".", "p"),
                            "junctions": junctions(width, settings)})
    deck = engine.render("ion.sp", models=setup.models, section=setup.corner.section, options=setup.options,
                         temp=setup.corner.temp, vdd=setup.corner.vdd, nmos=settings["kit"]["nmos"],
                         pmos=settings["kit"]["pmos"], devices=devices)
    return devices, engine.Run("ion", deck, expected=tuple(device["name"] for device in devices))


def mu(setup, pool):
    """R_eff = 0.75 VDD / I_on per um for each width, and mu = R_eff(P) / R_eff(N) from the mean over widths."""
    devices, run = on_current_run(setup)
    values = pool.run_all([run], label="on-current")[0]["values"]
    vdd = setup.corner.vdd
    rows = []
    for device in devices:
        current = values[device["name"]]
        if current <= 0:
            raise ConfigError(f"{device['name']}: on-current {current:g} A is not positive")
        rows.append({"kind": device["kind"], "w_um": device["w"], "l_um": device["l"], "ion_a": current,
                     "ion_ua_per_um": current / device["w"] * 1e6,
                     "reff_ohm_um": 0.75 * vdd / current * device["w"]})
    mean = {kind: sum(row["reff_ohm_um"] for row in rows if row["kind"] == kind) / len(setup.settings["mu"]["widths_um"])
            for kind in ("n", "p")}
    result = {"corner": setup.corner.name, "vdd": vdd, "rows": rows, "reff_n_ohm_um": mean["n"],
              "reff_p_ohm_um": mean["p"], "mu_exact": mean["p"] / mean["n"], "mu": round(mean["p"] / mean["n"], 2)}
    folder = setup.build
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mu.json").write_text(json.dumps(result, indent=1))
    return result
