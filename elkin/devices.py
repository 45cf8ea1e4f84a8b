# Device sweeps and tables

import csv
import json
import math

import numpy as np

from . import engine
from .config import ConfigError
from .engine import SimulationError
from .tables import BODY_CHARGES, STRIP_PARTS, file_digest

PREFIX = "sky130_fd_pr__"

# Operating-point outputs of the BSIM4 instance inside the kit's subcircuit
CHARGES = ("qg", "qd", "qs", "qb")
MATRIX = ("cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb", "cbg", "cbd", "cbs",
          "cbb")
OVERLAP = ("cgso", "cgdo", "cgbo")
JUNCTION = ("capbd", "capbs")
# Output conductance, for interpolating current along V_DS where it bends within a few kT/q of 0 V
CONDUCTANCE = ("gds",)
QUANTITIES = CHARGES + MATRIX + OVERLAP + JUNCTION + CONDUCTANCE

# Lengths swept in one session, to share the 6.5 s model load. ngspice wrote wrong charge columns
# for a 50-device deck, whose save line holds 48,405 characters, while decks of 20, 30 and 31
# devices (up to 33,038 characters) gave every column exactly as the same sizes swept one length
# a deck. A deck with a longer line is refused.
LENGTHS_PER_DECK = 3
LONGEST_LINE = 34000

# The threshold sweep's V_SB stays this far below VDD (design review D5)
TOP_VSB_BELOW_VDD_V = 0.2

# Whole terminal charges: the instance's qg, qd, qs and qb leave out the overlap charges, which
# are integrated here from cgso (along V_GS) and cgdo (along V_GD), and the drain junction charge,
# integrated from capbd along V_DS. The source junction sits at zero bias everywhere on the grid.
TERMINALS = ("gate_charge", "drain_charge", "source_charge", "bulk_charge")
COLUMNS = ("vgs", "vds", "id", *QUANTITIES, *TERMINALS)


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


# Junction strips: the drain junction of three drain geometries at one size splits it into an area,
# a side and a gate-edge part, because a shared strip keeps the whole gate edge of its device.
# The same session sweeps the intrinsic charges over V_GS and V_SB with drain and source together,
# because the grid holds V_SB = 0 only and a transmission gate sits far from it
STRIP_SIZE_UM = (2.0, 0.15)
STRIP_EXTRA_SIDE_UM = 2.0


def strip_geometries(width, contacted):
    """(ad, pd) of the contacted strip, of twice its area, and of its perimeter STRIP_EXTRA_SIDE_UM longer."""
    area, perimeter = width * contacted, 2 * (width + contacted)
    return [(area, perimeter), (2 * area, perimeter), (area, perimeter + STRIP_EXTRA_SIDE_UM)]


def strip_parts(capacitances, width, geometries):
    """Capacitance per um^2 of area, per um of side and per um of gate edge, from the three geometries.

    The kit's model counts the perimeter with its gate edge (permod 1), so a drain holds
    area x ad + side x (pd - w) + gate x w.
    """
    (area, perimeter), (double, _), (_, longer) = geometries
    first, second, third = (np.asarray(values, float) for values in capacitances)
    per_area = (second - first) / (double - area)
    per_side = (third - first) / (longer - perimeter)
    per_gate = (first - per_area * area - per_side * (perimeter - width)) / width
    return dict(zip(STRIP_PARTS, (per_area, per_side, per_gate)))


def check_width(width, settings, what="device"):
    least = settings["kit"]["min_width_um"]
    if width < least - 1e-9:
        raise ConfigError(f"{what} width {width:g} um is below {least:g} um, where the kit's models have no bin")


def size_name(model, width, length):
    return f"{short(model)}_w{width:g}_l{length:g}".replace(".", "p")


def short(model):
    return model[len(PREFIX):] if model.startswith(PREFIX) else model


def axis(low, high, step):
    count = int(round((high - low) / step)) + 1
    values = low + step * np.arange(count)
    if abs(values[-1] - high) > 1e-9 or count < 2:
        raise ConfigError(f"the sweep {low:g} to {high:g} V is not a whole number of {step:g} V steps")
    return np.round(values, 9)


class Sweep:
    """The devices stage of one kit and corner: its decks, and the tables they give."""

    def __init__(self, setup):
        self.setup = setup
        self.settings = setup.settings
        options = self.settings.get("devices")
        if not options:
            raise ConfigError(f"{setup.path.name} has no [devices] table")
        self.options = options
        self.vdd = setup.corner.vdd
        margin = options["margin_v"]
        self.voltages = axis(-margin, self.vdd + margin, options["step_v"])
        low, high = (float(value) for value in options["threshold_gate_v"])
        if not 0.0 <= low < high:
            raise ConfigError(f"[devices] threshold_gate_v {low:g} to {high:g} V must rise from 0 V or above")
        self.gate_steps = axis(low, high, options["threshold_step_v"])
        self.body = [float(value) for value in options["body_vsb_v"]]
        steps = np.diff(self.body)
        if self.body[0] != 0 or len(self.body) < 3 or np.any(np.abs(steps - steps[0]) > 1e-9) or steps[0] <= 0:
            raise ConfigError("[devices] body_vsb_v must start at 0 V and rise in equal steps")
        if self.body[-1] > self.vdd - TOP_VSB_BELOW_VDD_V + 1e-9:
            raise ConfigError(f"[devices] body_vsb_v reaches {self.body[-1]:g} V, above VDD - "
                              f"{TOP_VSB_BELOW_VDD_V:g} V = {self.vdd - TOP_VSB_BELOW_VDD_V:g} V")
        self.drains = {"lin": options["linear_vds_v"], "sat": self.vdd}
        for width in options["widths_um"]:
            check_width(width, self.settings)
        kit = self.settings["kit"]
        self.models = {kit["nmos"]: False, kit["pmos"]: True}
        self.reference = kit["pmos_standard"]

    @property
    def folder(self):
        return self.setup.build / "tables"

    def decks(self):
        """One deck per model and group of lengths, every size of the group in one netlist and one sweep."""
        idsat_width, idsat_length = self.options["idsat_size_um"]
        lengths = list(self.options["lengths_um"])
        found = []
        for model, mirrored in self.models.items():
            for start in range(0, len(lengths), LENGTHS_PER_DECK):
                group = lengths[start:start + LENGTHS_PER_DECK]
                devices = [{"model": model, "w": width, "l": length, "junctions": junctions(width, self.settings)}
                           for length in group for width in self.options["widths_um"]]
                if mirrored and any(abs(length - idsat_length) < 1e-9 for length in group):
                    devices.append({"model": self.reference, "w": idsat_width, "l": idsat_length,
                                    "junctions": junctions(idsat_width, self.settings)})
                label = f"{short(model)} L = {group[0]:g}" + (f" to {group[-1]:g}" if len(group) > 1 else "") + " um"
                drains = [{"vds": value, "file": f"vt_{name}.txt"} for name, value in self.drains.items()]
                deck = engine.render(
                    "devices.sp", label=label, models=self.setup.models, section=self.setup.corner.section,
                    options=self.setup.options, temp=self.setup.corner.temp, vdd=self.vdd, mirrored=mirrored,
                    devices=devices, quantities=QUANTITIES, low=self.voltages[0], high=self.voltages[-1],
                    step=self.options["step_v"], drains=drains, gate_low=self.gate_steps[0], gate_top=self.gate_steps[-1],
                    threshold_step=self.options["threshold_step_v"],
                    vsb_top=self.body[-1], vsb_step=self.body[1] - self.body[0])
                files = {"grid.txt": len(self.voltages) ** 2}
                files.update({drain["file"]: len(self.gate_steps) * len(self.body) for drain in drains})
                longest = max(len(line) for line in deck.splitlines())
                if longest > LONGEST_LINE:
                    raise ConfigError(f"devices {label}: {len(devices)} devices give a deck line of {longest} "
                                      f"characters, past the {LONGEST_LINE} that ngspice reads correctly; sweep "
                                      f"fewer widths or lengths a deck")
                run = engine.Run(f"devices {label}", deck, expected=("sweeps",), files=files, kind="device")
                found.append((run, devices, mirrored))
        return found

    def strip_run(self):
        """One session of the drain junction of each model at three strip geometries."""
        width, length = STRIP_SIZE_UM
        devices = []
        for model, mirrored in self.models.items():
            for area, perimeter in strip_geometries(width, self.settings["kit"]["contacted_diffusion_um"]):
                devices.append({"model": model, "mirrored": mirrored, "w": width, "l": length,
                                "ad": f"{area:.6g}", "pd": f"{perimeter:.6g}"})
        body = [{"model": model, "mirrored": mirrored, "w": width, "l": length} for model, mirrored in self.models.items()]
        deck = engine.render("strips.sp", models=list(self.models), models_path=self.setup.models,
                             section=self.setup.corner.section, options=self.setup.options,
                             temp=self.setup.corner.temp, devices=devices, body=body, charges=BODY_CHARGES,
                             low=self.voltages[0], high=self.voltages[-1], gate_low=-self.voltages[-1],
                             step=self.options["step_v"])
        files = {"strips.txt": len(self.voltages), "body.txt": len(self.body_gates()) * len(self.body_sources())}
        return engine.Run("device strips", deck, expected=("sweeps",), files=files, kind="device"), devices

    def body_gates(self):
        """V_GS of the body sweep: the grid's axis mirrored below 0 V, so a transmission gate's far side is held."""
        return axis(-self.voltages[-1], self.voltages[-1], self.options["step_v"])

    def body_sources(self):
        return axis(0.0, self.voltages[-1], self.options["step_v"])

    def body_charges(self, result):
        """{model: {charge: rows by V_SB of values by V_GS}} of a strip run's body sweep, in each model's frame."""
        name = "device strips"
        columns = columns_of(result["files"]["body.txt"], name)
        gates, sources = self.body_gates(), self.body_sources()
        # The bulk source sits from ground to the bulk, so v(b) is -V_SB
        gate, vsb = vector(columns, "v(g)", name), -vector(columns, "v(b)", name)
        order = np.lexsort((gate, vsb))
        found = {}
        for number, model in enumerate(self.models):
            entry = {"w": STRIP_SIZE_UM[0], "l": STRIP_SIZE_UM[1], "vgs": gates.tolist(), "vsb": sources.tolist()}
            expected_gate = np.tile(gates, len(sources))
            expected_source = np.repeat(sources, len(gates))
            if (len(gate) != len(expected_gate) or np.max(np.abs(gate[order] - expected_gate)) > 1e-6
                    or np.max(np.abs(vsb[order] - expected_source)) > 1e-6):
                raise SimulationError(f"{name}: the body sweep does not cover V_GS by V_SB")
            for charge in BODY_CHARGES:
                values = vector(columns, f"@m.xb{number}.m{model.lower()}[{charge}]", name)[order]
                if not np.all(np.isfinite(values)):
                    raise SimulationError(f"{name}: {charge} of {model} is not finite across the body sweep")
                entry[charge] = values.reshape(len(sources), len(gates)).tolist()
            found[model] = entry
        return found

    def strips(self, result, devices):
        """{model: {part: capacitance along the voltage axis}} of a strip run's data file."""
        name = "device strips"
        columns = columns_of(result["files"]["strips.txt"], name)
        drain = vector(columns, "v(d)", name)
        if len(drain) != len(self.voltages) or np.max(np.abs(drain - self.voltages)) > 1e-6:
            raise SimulationError(f"{name}: the sweep does not cover the voltage axis")
        width = STRIP_SIZE_UM[0]
        geometries = strip_geometries(width, self.settings["kit"]["contacted_diffusion_um"])
        found = {}
        for model in self.models:
            numbers = [number for number, device in enumerate(devices) if device["model"] == model]
            curves = [vector(columns, f"@m.x{number}.m{model.lower()}[capbd]", name) for number in numbers]
            parts = strip_parts(curves, width, geometries)
            for part, values in parts.items():
                if not np.all(np.isfinite(values)) or np.any(values <= 0):
                    raise SimulationError(f"{name}: the {part} part of the {model} junction is not positive "
                                          f"everywhere on the axis")
            found[model] = {"w": width, "l": STRIP_SIZE_UM[1],
                            **{f"{part}_f": values.tolist() for part, values in parts.items()}}
        return found

    def sizes(self):
        """Model, width and length of every device this sweep's own decks hold."""
        return {(device["model"], device["w"], device["l"]) for _, devices, _ in self.decks() for device in devices}

    def run(self, pool, decks=None):
        """Simulate the decks and write the tables.

        The decks of a wider sweep of the same kit and corner may be given in place of this sweep's
        own, so a sweep of fewer sizes can read a main job's sessions from the cache. The tables then
        hold this sweep's sizes only.
        """
        wanted = self.sizes()
        decks = self.decks() if decks is None else decks
        missing = wanted - {(device["model"], device["w"], device["l"]) for _, devices, _ in decks
                            for device in devices}
        if missing:
            model, width, length = sorted(missing)[0]
            raise ConfigError(f"the given device decks hold no {model} W = {width:g} L = {length:g} um")
        strip_run, strip_devices = self.strip_run()
        results = pool.run_all([run for run, _, _ in decks] + [strip_run], label="device sweeps")
        strip_result = results.pop()
        strips, body = self.strips(strip_result, strip_devices), self.body_charges(strip_result)
        self.folder.mkdir(parents=True, exist_ok=True)
        index = {"corner": self.setup.corner.name, "vdd": self.vdd, "columns": list(COLUMNS),
                 "voltages": self.voltages.tolist(), "models": {}, "strips": strips, "body": body}
        thresholds = []
        for (run, devices, mirrored), result in zip(decks, results):
            numbered = [(number, device) for number, device in enumerate(devices)
                        if (device["model"], device["w"], device["l"]) in wanted]
            grid = columns_of(result["files"]["grid.txt"], run.name)
            for number, device in numbered:
                name = size_name(device["model"], device["w"], device["l"])
                table = grid_table(grid, number, device, mirrored, self.voltages, run.name)
                write_csv(self.folder / f"{name}.csv", table)
                entry = index["models"].setdefault(device["model"], {"mirrored": mirrored, "sizes": []})
                entry["sizes"].append({"w": device["w"], "l": device["l"], "file": f"{name}.csv",
                                       "sha256": file_digest(self.folder / f"{name}.csv")})
            for drain, vds in self.drains.items():
                sweep = columns_of(result["files"][f"vt_{drain}.txt"], run.name)
                for number, device in numbered:
                    for vsb, vt in threshold_curve(sweep, number, device, mirrored, self.body, self.gate_steps,
                                                   self.options["threshold_current_a_per_square"], run.name):
                        thresholds.append({"model": device["model"], "w": device["w"], "l": device["l"],
                                           "drain": drain, "vds": vds, "vsb": vsb, "vt": vt})
        write_rows(self.folder / "thresholds.csv", ("model", "w", "l", "drain", "vds", "vsb", "vt"), thresholds)
        index["thresholds"] = {"file": "thresholds.csv", "sha256": file_digest(self.folder / "thresholds.csv"),
                               "drains": self.drains, "vsb": self.body}
        (self.folder / "index.json").write_text(json.dumps(index, indent=1))
        return self.folder


def columns_of(text, name):
    """A wrdata file as {vector name: array}."""
    lines = text.splitlines()
    header = lines[0].split()
    try:
        values = np.loadtxt(lines[1:], dtype=float, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{name}: data file cannot be read: {error}") from None
    if values.shape[1] != len(header):
        raise SimulationError(f"{name}: data file has {values.shape} values under {len(header)} names")
    return {word.lower(): values[:, index] for index, word in enumerate(header)}


def vector(columns, key, name):
    if key not in columns:
        raise SimulationError(f"{name}: data file has no vector {key}")
    return columns[key]


def grid_table(columns, number, device, mirrored, voltages, name):
    """One device's grid in its own frame.

    A PMOS is written as V_SG, V_SD and the source-to-drain current. Its charges need no sign
    change, because ngspice already reports a PMOS instance's charges in the n-type frame.
    """
    sign = -1.0 if mirrored else 1.0
    instance = f"@m.x{number}.m{device['model'].lower()}"
    table = {"vgs": sign * vector(columns, "v(g)", name), "vds": sign * vector(columns, "v(d)", name),
             "id": sign * vector(columns, f"i(vs{number})", name)}
    for quantity in QUANTITIES:
        table[quantity] = vector(columns, f"{instance}[{quantity}]", name)
    count = len(voltages)
    order = np.lexsort((table["vds"], table["vgs"]))
    table = {key: values[order] for key, values in table.items()}
    expected_gate = np.repeat(voltages, count)
    expected_drain = np.tile(voltages, count)
    if (len(table["vgs"]) != count * count or np.max(np.abs(table["vgs"] - expected_gate)) > 1e-6
            or np.max(np.abs(table["vds"] - expected_drain)) > 1e-6):
        raise SimulationError(f"{name}: the sweep of {device['model']} W = {device['w']} does not cover the grid")
    table["vgs"], table["vds"] = expected_gate, expected_drain
    table.update(terminal_charges(table, voltages, name))
    return table


def integral(capacitance, step, zero):
    """Running trapezoid integral of a capacitance along an axis of equal steps, zero at index zero."""
    running = np.concatenate(([0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * step)))
    return running - running[zero]


def terminal_charges(table, voltages, name):
    count = len(voltages)
    step = float(voltages[1] - voltages[0])
    zero = int(np.argmin(np.abs(voltages)))
    if abs(voltages[zero]) > 1e-9 or np.max(np.abs(np.diff(voltages) - step)) > 1e-9:
        raise SimulationError(f"{name}: the voltage axis must pass through 0 V in equal steps")
    grid = {key: values.reshape(count, count) for key, values in table.items()}
    gate_index, drain_index = np.indices((count, count))

    # Source overlap charge depends on V_GS alone
    source_overlap = integral(grid["cgso"][:, zero], step, zero)[gate_index]

    # Drain overlap charge depends on V_GD, which runs over twice the axis in the same steps
    lattice = np.concatenate((grid["cgdo"][0, :0:-1], grid["cgdo"][:, 0]))
    drain_overlap = integral(lattice, step, count - 1)[gate_index - drain_index + count - 1]
    gate_bulk = grid["cgbo"] * grid["vgs"]

    # Drain junction charge along V_DS, from 0 V on every row
    junction = np.stack([integral(row, step, zero) for row in grid["capbd"]])

    charges = {"gate_charge": grid["qg"] + source_overlap + drain_overlap + gate_bulk,
               "drain_charge": grid["qd"] - drain_overlap + junction,
               "source_charge": grid["qs"] - source_overlap,
               "bulk_charge": grid["qb"] - gate_bulk - junction}
    return {key: values.reshape(-1) for key, values in charges.items()}


def threshold_curve(columns, number, device, mirrored, body, gate_steps, per_square, name):
    """Constant-current threshold at each V_SB: I_D = per_square x W/L, read on log current."""
    sign = -1.0 if mirrored else 1.0
    gate = sign * vector(columns, "v(g)", name)
    bulk = -sign * vector(columns, "v(b)", name)
    current = sign * vector(columns, f"i(vs{number})", name)
    target = per_square * device["w"] / device["l"]
    count = len(gate_steps)
    if len(gate) != count * len(body):
        raise SimulationError(f"{name}: threshold sweep holds {len(gate)} points, not {count * len(body)}")
    curve = []
    for index, vsb in enumerate(body):
        rows = slice(index * count, (index + 1) * count)
        if np.max(np.abs(bulk[rows] - vsb)) > 1e-6:
            raise SimulationError(f"{name}: threshold sweep block {index} is not at V_SB = {vsb:g} V")
        curve.append((vsb, crossing(gate[rows], current[rows], target,
                                    f"{name}: {device['model']} W = {device['w']} at V_SB = {vsb:g} V")))
    return curve


def crossing(gate, current, target, what):
    """First V_GS where the current reaches the target, linear in log current between sweep points."""
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gate))):
        raise SimulationError(f"{what}: the sweep holds a value that is not finite")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise SimulationError(f"{what}: the current never crosses {target:.3g} A inside the sweep")
    high = above[0]
    low = high - 1
    if current[low] <= 0:
        raise SimulationError(f"{what}: the current below the threshold is not positive")
    fraction = (math.log(target) - math.log(current[low])) / (math.log(current[high]) - math.log(current[low]))
    return float(gate[low] + fraction * (gate[high] - gate[low]))


def write_csv(path, table):
    values = np.column_stack([table[column] for column in COLUMNS])
    np.savetxt(path, values, fmt="%.9g", delimiter=",", header=",".join(COLUMNS), comments="")


def write_rows(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def devices_stage(setup, pool):
    folder = Sweep(setup).run(pool)
    print(f"wrote {folder.relative_to(engine.ROOT) if folder.is_relative_to(engine.ROOT) else folder}")
    return folder
