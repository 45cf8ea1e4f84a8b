# Stage solve on the device tables

import copy
import dataclasses
import math
import time

import numpy as np

from . import stack
from .tables import TableError

# Step control: a step may move no node by more than this, within these bounds
STEP_VOLTAGE_V = 0.01
MIN_STEP_S = 2e-15
MAX_STEP_S = 2e-12
FIRST_STEP_S = 1e-14

# Iteration and step caps
MAX_STEPS = 20000
NEWTON_ITERATIONS = 40
NEWTON_TOLERANCE_V = 1e-7
NEWTON_LIMIT_V = 0.2
SETTLE_STEPS = 400
SETTLE_STEP_S = 1e-11
# The settling step doubles up to this, because a stack node charged through a device below its
# threshold (nand3_x1 with C low) creeps far longer than an edge lasts
SETTLE_MAX_STEP_S = 1e-3
SETTLE_TOLERANCE_V = 1e-6
# Below the tables' lowest V_DS plus this a device is read with drain and source exchanged, blended
# with its own reverse region over this span
SWAP_BLEND_V = 0.2

# First step of a hold at a fixed input, which doubles from there
HOLD_FIRST_STEP_S = 1e-12
JACOBIAN_STEP_V = 1e-6
JACOBIAN_REFRESH = 4

# The output counts as settled within this share of VDD of its rail
SETTLED_FRACTION = 1e-4

RAILS = ("VPWR", "VPB", "VGND", "VNB")
SUPPLY = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")


class StageError(ValueError):
    """A stage that cannot be built or solved."""


# Devices

@dataclasses.dataclass(frozen=True)
class Placement:
    """One transistor of a stage: its nets, size and the (area, perimeter) of each side's diffusion
    as the netlist draws it."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    drain_geometry: tuple = None
    source_geometry: tuple = None


def body_law(params, model, width, length):
    """(weight, BodyFit) of the lin and sat drains at one size, over the swept sizes around it."""
    try:
        fits, neighbours = stack.body_neighbours(params, model, width, length)
    except stack.StackError as error:
        raise StageError(f"{model} {width:g}/{length:g}: {error}") from None
    laws = {}
    for drain in ("lin", "sat"):
        laws[drain] = [(weight, fits[size][drain]) for weight, size in neighbours]
    return laws


class Transistor:
    """A placed device read from its blended table, in physical terms.

    evaluate() gives the DC current into the drain and the whole charge on each terminal.
    A PMOS is looked up in the tables' mirrored frame and its current and charges negated.
    The tables hold the junction of a contacted drain strip at V_SB = 0. That junction is taken
    out, and each side's own junction is put in at V_DB and V_SB, built from the tables' strip
    sweep (area, side and gate-edge parts) for the diffusion the netlist draws, because a shared
    strip keeps the whole gate edge while its area shrinks.
    """

    def __init__(self, placement, tables, params, vdd, top_vsb, linear_vds):
        self.placement = placement
        self.mirrored = bool(tables.mirrored)
        try:
            table = tables.at(placement.width, placement.length)
        except TableError as error:
            raise StageError(f"{placement.name}: {error}") from None
        self.voltages = table.voltages
        self.origin = float(table.voltages[0])
        self.step = float(table.voltages[1] - table.voltages[0])
        self.count = len(table.voltages)
        if np.max(np.abs(np.diff(table.voltages) - self.step)) > 1e-9:
            raise StageError(f"{placement.name}: the table's voltage axis is not evenly stepped")
        self.high = float(table.voltages[-1])
        self.floor = table.floor
        self.current = np.asarray(table.data["id"], float)
        self.charges = np.stack([np.asarray(table.data[name], float) for name in
                                 ("gate_charge", "drain_charge", "source_charge", "bulk_charge")], axis=-1)

        # Integrate the drain junction along V_DS, from 0 V, on the V_GS = 0 row
        row = int(round(-self.origin / self.step))
        self.junction = self.integrated(np.asarray(table.data["capbd"], float)[row])

        # Each side's own junction from the strip sweep's parts, as the netlist draws the diffusion
        if tables.strips is None:
            raise StageError(f"{placement.name}: the device tables hold no junction strips; sweep the devices again")
        sides = []
        for geometry in (placement.drain_geometry, placement.source_geometry):
            if geometry is None:
                raise StageError(f"{placement.name}: the placement gives no diffusion area and perimeter")
            area, perimeter = geometry
            capacitance = (area * tables.strips["area"] + (perimeter - placement.width) * tables.strips["side"]
                           + placement.width * tables.strips["gate"])
            sides.append(self.integrated(capacitance).tolist())
        self.drain_points, self.source_points = sides

        # Overlap capacitances, taken on straight below the grid's lowest V_GS
        self.overlaps = tuple(float(np.mean(np.asarray(table.data[name], float)[0]))
                              for name in ("cgso", "cgdo", "cgbo"))

        # Intrinsic charges away from V_SB = 0 and below the grid's V_GS, per unit of gate area
        body = tables.body
        if body is None:
            raise StageError(f"{placement.name}: the device tables hold no body charges; sweep the devices again")
        area = placement.width * placement.length / (body["w"] * body["l"])
        self.body_gate_origin = float(body["vgs"][0])
        self.body_gate_step = float(body["vgs"][1] - body["vgs"][0])
        self.body_gate_last = len(body["vgs"]) - 2
        self.body_source_step = float(body["vsb"][1] - body["vsb"][0])
        self.body_source_last = len(body["vsb"]) - 2
        self.body_top = float(body["vsb"][-1])
        grid = np.stack([body[charge] for charge in ("qg", "qd", "qs", "qb")], axis=-1) * area
        self.body_rows = [[tuple(point) for point in row] for row in grid.tolist()]
        if not (body["vgs"][0] <= self.origin and body["vgs"][-1] >= self.high and body["vsb"][0] == 0.0):
            raise StageError(f"{placement.name}: the body sweep does not reach past the grid's V_GS from V_SB = 0")

        # Keep plain lists, because scalar look-ups on them are several times faster than on arrays
        self.current_rows = self.current.tolist()
        if "gds" not in table.data:
            raise StageError(f"{placement.name}: the tables hold no gds; sweep the devices again")
        self.conductance_rows = np.asarray(table.data["gds"], float).tolist()
        self.forward = [voltage >= -1e-9 for voltage in table.voltages.tolist()]
        self.charge_rows = [[tuple(point) for point in row] for row in self.charges.tolist()]
        self.junction_points = self.junction.tolist()

        self.laws = body_law(params, placement.model, placement.width, placement.length)
        self.vdd = vdd
        self.top_vsb = top_vsb
        self.linear_vds = linear_vds

        # Take the look-up bounds and the body law's terms once
        self.lowest = self.origin - 1e-9
        self.highest = self.high + 1e-9
        self.drain_span = vdd - linear_vds
        self.terms = {drain: [(weight, fit.gamma, fit.phi, math.sqrt(fit.phi), weight * fit.gamma,
                               2 * math.sqrt(fit.phi), fit.points, fit.residuals) for weight, fit in self.laws[drain]]
                      for drain in ("lin", "sat")}

        # Hold the shifts at V_SB = 0, where every device on a rail sits
        self.rest_shifts = self.body_shifts(0.0)

        # Scales on the channel current, the intrinsic charges and the junctions, 1 unless perturbed
        self.current_scale = 1.0
        self.intrinsic_scale = 1.0
        self.junction_scale = 1.0

    def shift(self, vsb, vds):
        """Body shift of the fitted law and any measured residual, taken along the law's tangent below V_SB = 0.

        The fit saw no forward bias and its phi is as low as 0.18 V at L = 0.15 um, so the law
        itself would bend steeply for a stack node that dips under its rail. Above the top swept
        V_SB the law goes on with the last residual held, up to the tables' top, because a node
        over an off device is lifted there by its gate's rising edge (nand3_x1 n2 reaches 1.78 V,
        and stays above 1.6 V for 39 ps, when C rises in the ring on C), while the device above it
        is far below threshold.
        """
        if vsb > self.highest:
            raise stack.OutOfRange(f"{self.placement.name}: V_SB = {vsb:.4f} V lies above the tables' "
                                   f"{self.high:g} V, past the body fit's {self.top_vsb:g} V")
        lin, sat = self.rest_shifts if vsb == 0 else self.body_shifts(vsb)
        fraction = min(max((vds - self.linear_vds) / self.drain_span, 0.0), 1.0)
        return (1 - fraction) * lin + fraction * sat

    def body_shifts(self, vsb):
        """(lin, sat) shifts at V_SB, each blended over the neighbouring swept sizes."""
        shifts = []
        for drain in ("lin", "sat"):
            total = 0.0
            for weight, gamma, phi, root, tangent, twice_root, points, residuals in self.terms[drain]:
                if vsb >= 0:
                    total += weight * (gamma * (math.sqrt(phi + vsb) - root)
                                       + stack.correction(points, residuals, vsb))
                else:
                    total += tangent * vsb / twice_root
            shifts.append(total)
        return tuple(shifts)

    def outside(self, value, what):
        return stack.OutOfRange(f"{self.placement.name}: {what} = {value:.4f} V lies outside the tables' "
                                f"{self.origin:g} to {self.high:g} V")

    def body_charge(self, vgs, vsb):
        """Intrinsic (gate, drain, source, bulk) charges of the body sweep, bilinear in V_GS and V_SB."""
        if vsb > self.body_top + 1e-9:
            raise self.outside(vsb, "V_SB")
        position = (vgs - self.body_gate_origin) / self.body_gate_step
        column = min(max(int(position), 0), self.body_gate_last)
        v = min(max(position - column, 0.0), 1.0)
        position = vsb / self.body_source_step
        row = min(max(int(position), 0), self.body_source_last)
        u = min(max(position - row, 0.0), 1.0)
        lower, upper = self.body_rows[row], self.body_rows[row + 1]
        first, second, third, fourth = lower[column], lower[column + 1], upper[column], upper[column + 1]
        w1, w2, w3, w4 = (1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v
        return tuple(w1 * a + w2 * b + w3 * c + w4 * d for a, b, c, d in zip(first, second, third, fourth))

    def integrated(self, capacitance):
        """Running charge of a capacitance along the voltage axis, zero at 0 V."""
        steps = (capacitance[1:] + capacitance[:-1]) / 2 * self.step
        charge = np.concatenate([[0.0], np.cumsum(steps)])
        return charge - np.interp(0.0, self.voltages, charge)

    def junction_charge(self, voltage, points=None):
        """Junction charge at V_DB, of the tables' contacted strip or of the given points."""
        if not (self.lowest <= voltage <= self.highest):
            raise self.outside(voltage, "V_DB")
        position = (voltage - self.origin) / self.step
        index = int(position)
        if index < 0:
            index, fraction = 0, 0.0
        elif index > self.count - 2:
            index, fraction = self.count - 2, 1.0
        else:
            fraction = position - index
        points = self.junction_points if points is None else points
        return (1 - fraction) * points[index] + fraction * points[index + 1]

    def evaluate(self, voltages):
        """(drain current, (q_gate, q_drain, q_source, q_bulk)) at the device's node voltages.

        Where the drain sits further below the source (in the device's own frame) than the tables
        reach, the device is read with the two exchanged, because a transmission gate passes either
        way and the tables hold V_DS down to -margin_v only. Nearer 0 V the tables' own reverse
        region is read, which holds the body at the source as a device on a rail has it.
        """
        place = self.placement
        drain, gate, source, bulk = (voltages[place.drain], voltages[place.gate], voltages[place.source],
                                     voltages[place.bulk])
        sign = -1.0 if self.mirrored else 1.0
        vds = sign * (drain - source)
        if vds >= self.lowest + SWAP_BLEND_V:
            current, (q_gate, q_drain, q_source, q_bulk) = self.oriented(
                sign * (gate - source), vds, sign * (source - bulk), self.drain_points, self.source_points)
            return sign * current, (sign * q_gate, sign * q_drain, sign * q_source, sign * q_bulk)

        # Exchanged, and blended with the tables' own reverse region over SWAP_BLEND_V so the
        # Newton steps see no jump
        swapped, (q_gate, q_source, q_drain, q_bulk) = self.oriented(
            sign * (gate - drain), -vds, sign * (drain - bulk), self.source_points, self.drain_points)
        current, charges = -swapped, (q_gate, q_drain, q_source, q_bulk)
        if vds > self.lowest:
            weight = (vds - self.lowest) / SWAP_BLEND_V
            direct, own = self.oriented(sign * (gate - source), vds, sign * (source - bulk), self.drain_points,
                                        self.source_points)
            current = weight * direct + (1 - weight) * current
            charges = tuple(weight * first + (1 - weight) * second for first, second in zip(own, charges))
        return sign * current, tuple(sign * charge for charge in charges)

    def oriented(self, vgs, vds, vsb, drain_points, source_points):
        """(current, charges) in the device's own frame."""
        origin, step, lowest, highest, last = self.origin, self.step, self.lowest, self.highest, self.count - 2

        # Current at V_GS less the body shift, along V_DS as DeviceTable.along_drain takes it (cubic
        # Hermite on gds where V_DS >= 0) and on asinh across V_GS. The table look-ups are written out
        # in line, each after its range check, because they run millions of times in a solve.
        # A device driven below the tables' lowest V_GS is taken at that row, far below threshold
        shifted = max(vgs - self.shift(vsb, vds), lowest)
        if shifted > highest:
            raise self.outside(shifted, "V_GS less the body shift")
        position = (shifted - origin) / step
        row = int(position)
        if row < 0:
            row, u = 0, 0.0
        elif row > last:
            row, u = last, 1.0
        else:
            u = position - row
        if not (lowest <= vds <= highest):
            raise self.outside(vds, "V_DS")
        position = (vds - origin) / step
        column = int(position)
        if column < 0:
            column, v = 0, 0.0
        elif column > last:
            column, v = last, 1.0
        else:
            v = position - column
        lower_row, upper_row = self.current_rows[row], self.current_rows[row + 1]
        if self.forward[column]:
            squared = v * v
            cubed = squared * v
            first_weight, second_weight = 2 * cubed - 3 * squared + 1, -2 * cubed + 3 * squared
            first_gain, second_gain = (cubed - 2 * squared + v) * step, (cubed - squared) * step
            lower_slopes, upper_slopes = self.conductance_rows[row], self.conductance_rows[row + 1]
            lower = (first_weight * lower_row[column] + first_gain * lower_slopes[column]
                     + second_weight * lower_row[column + 1] + second_gain * lower_slopes[column + 1])
            upper = (first_weight * upper_row[column] + first_gain * upper_slopes[column]
                     + second_weight * upper_row[column + 1] + second_gain * upper_slopes[column + 1])
        else:
            lower = (1 - v) * lower_row[column] + v * lower_row[column + 1]
            upper = (1 - v) * upper_row[column] + v * upper_row[column + 1]
        floor = self.floor
        current = floor * math.sinh((1 - u) * math.asinh(lower / floor) + u * math.asinh(upper / floor))

        # Charges at the unshifted V_GS, held at the lowest row below the grid, where the body
        # sweep's correction below takes over
        if vgs > highest:
            raise self.outside(vgs, "V_GS")
        position = (vgs - origin) / step
        row = int(position)
        if position < 0:
            row, u = 0, 0.0
        elif row > last:
            row, u = last, 1.0
        else:
            u = position - row
        lower_row, upper_row = self.charge_rows[row], self.charge_rows[row + 1]
        first, second, third, fourth = lower_row[column], lower_row[column + 1], upper_row[column], upper_row[column + 1]
        w1, w2, w3, w4 = (1 - u) * (1 - v), (1 - u) * v, u * (1 - v), u * v
        q_gate = w1 * first[0] + w2 * second[0] + w3 * third[0] + w4 * fourth[0]
        q_drain = w1 * first[1] + w2 * second[1] + w3 * third[1] + w4 * fourth[1]
        q_source = w1 * first[2] + w2 * second[2] + w3 * third[2] + w4 * fourth[2]
        q_bulk = w1 * first[3] + w2 * second[3] + w3 * third[3] + w4 * fourth[3]

        # Junctions of the device's own diffusion at V_DB and V_SB, apart from the intrinsic charges
        table_junction = self.junction_charge(vds)
        drain_junction = self.junction_charge(vds + vsb, drain_points)
        source_junction = 0.0 if vsb == 0 else self.junction_charge(vsb, source_points)
        # Move the intrinsic charges from the grid's V_SB = 0 to the device's own V_SB, as the body
        # sweep (drain and source together) gives them, and past the grid's lowest V_GS
        if vsb > 0 or vgs < lowest:
            moved = self.body_charge(vgs, max(vsb, 0.0))
            rest = self.body_charge(max(vgs, self.origin), 0.0)
            q_gate += moved[0] - rest[0]
            q_drain += moved[1] - rest[1]
            q_source += moved[2] - rest[2]
            q_bulk += moved[3] - rest[3]
            if vgs < self.origin:
                below = vgs - self.origin
                source_overlap, drain_overlap, bulk_overlap = self.overlaps
                q_gate += (source_overlap + drain_overlap + bulk_overlap) * below
                q_source -= source_overlap * below
                q_drain -= drain_overlap * below
                q_bulk -= bulk_overlap * below

        intrinsic, junction = self.intrinsic_scale, self.junction_scale
        q_gate = intrinsic * q_gate
        q_drain = intrinsic * (q_drain - table_junction) + junction * drain_junction
        q_source = intrinsic * q_source + junction * source_junction
        q_bulk = intrinsic * (q_bulk + table_junction) - junction * (drain_junction + source_junction)
        current *= self.current_scale
        return current, (q_gate, q_drain, q_source, q_bulk)


# Stages

def placements(found, settings, prefix=""):
    """Placements of a netlist's devices (cells.read_netlist rows), nets renamed by prefix where internal."""
    kit = settings["kit"]
    models = {kit["nmos"].lower(): kit["nmos"], kit["pmos"].lower(): kit["pmos"]}
    placed = []
    for name, drain, gate, source, bulk, model, values in found:
        if model.lower() not in models:
            raise StageError(f"device {name} is a {model}, which the device tables do not hold")
        try:
            width, length = values["w"], values["l"]
            drain_area, source_area = values["ad"], values["as"]
            drain_perimeter, source_perimeter = values["pd"], values["ps"]
        except KeyError as error:
            raise StageError(f"device {name} has no {error.args[0]} parameter") from None
        if not width > 0:
            raise StageError(f"device {name}: W = {width:g} um cannot be drawn")
        for what, value in (("area", drain_area), ("area", source_area), ("perimeter", drain_perimeter),
                            ("perimeter", source_perimeter)):
            if not value >= 0:
                raise StageError(f"device {name}: diffusion {what} {value:g} cannot be drawn")
        placed.append(Placement(name, models[model.lower()], drain, gate, source, bulk, width, length,
                                (drain_area, drain_perimeter), (source_area, source_perimeter)))
    return placed


@dataclasses.dataclass
class Stage:
    """One cell instance: its devices on local nets, the pin driven by the input and the side pins."""

    name: str
    devices: list
    input: str
    output: str = "Y"
    sides: dict = dataclasses.field(default_factory=dict)

    def internal(self):
        """Free nets other than the output: stack nodes, then nets inside the cell that drive a gate.

        A gate on an internal net (mux2_x1's sb, m, a0b and a1b) puts its charge on that net, which
        must also be driven by some device's drain or source.
        """
        known = {self.input, self.output, *self.sides, *RAILS}
        nets = []
        for device in self.devices:
            for net in (device.placement.drain, device.placement.source):
                if net not in known and net not in nets:
                    nets.append(net)
        for device in self.devices:
            gate = device.placement.gate
            if gate not in {self.input, *self.sides} and gate not in nets and gate != self.output:
                raise StageError(f"{self.name}: {device.placement.name} has its gate on {gate}, which is neither "
                                 f"the input, a side pin nor a net that a device of the cell drives")
        return nets


def perturbed(cell_stage, nmos_current=1.0, pmos_current=1.0, intrinsic=1.0, junction=1.0):
    """A copy of a stage whose devices carry scales on their current, intrinsic charges and junctions.

    The intrinsic charges are the gate's and their mirror on drain, source and bulk (C_g), and the
    junctions are the drain and source diodes (C_d), so every device still holds no net charge.
    """
    devices = []
    for device in cell_stage.devices:
        twin = copy.copy(device)
        twin.current_scale = device.current_scale * (pmos_current if device.mirrored else nmos_current)
        twin.intrinsic_scale = device.intrinsic_scale * intrinsic
        twin.junction_scale = device.junction_scale * junction
        devices.append(twin)
    return dataclasses.replace(cell_stage, devices=devices)


def build_stage(name, found, pin, sides, tables, params, settings, vdd):
    """A Stage from netlist rows, with its transistors looked up from the tables of each model."""
    limits = stack.body_limits(settings)
    devices = []
    for placement in placements(found, settings):
        if placement.model not in tables:
            raise StageError(f"{name}: no tables of {placement.model}")
        devices.append(Transistor(placement, tables[placement.model], params, vdd, limits["top_vsb"],
                                  limits["linear_vds"]))
    stage = Stage(name, devices, pin, "Y", dict(sides))
    stage.internal()
    return stage


# Waveforms

def ramp(start, slew, low, high, rising=True, lower=0.2, upper=0.8):
    """Breakpoints of a straight ramp whose lower-to-upper time is slew, so the full swing takes slew / 0.6."""
    if not slew > 0:
        raise StageError(f"the input slew {slew!r} s must be positive")
    full = slew / (upper - lower)
    first, last = (low, high) if rising else (high, low)
    return [(0.0, first), (start, first), (start + full, last)]


class Waveform:
    """Piecewise-linear voltage against time, held at its last value."""

    def __init__(self, points):
        times = np.asarray([point[0] for point in points], float)
        values = np.asarray([point[1] for point in points], float)
        if len(times) < 2 or np.any(np.diff(times) < 0) or not np.all(np.isfinite(values)):
            raise StageError("a waveform needs two points or more, in time order and finite")
        self.times = times
        self.values = values

    def __call__(self, time):
        return float(np.interp(time, self.times, self.values))

    @property
    def end(self):
        return float(self.times[-1])


def settled_end(source, tolerance):
    """Time after which a source stays within tolerance of its last value; its end where it holds no samples."""
    times = getattr(source, "times", None)
    if times is None:
        return source.end
    values = np.asarray(source.values, float)
    off = np.nonzero(np.abs(values - values[-1]) > tolerance)[0]
    if not len(off):
        return float(np.asarray(times)[0])
    return float(np.asarray(times)[min(off[-1] + 1, len(values) - 1)])


# Solve

@dataclasses.dataclass
class Result:
    """Waveforms of one solved stage and the charges it drew.

    supply_charge is the charge out of VPWR and VPB, the channel currents of the devices on them
    plus the change of their terminal charges, so a pull-up's source and bulk are booked, and
    ground_charge is the charge into VGND and VNB, booked the same way. The
    short-circuit charge is the opposing network's channel current at the output, counted
    where it runs from the supply towards ground.
    """

    times: np.ndarray
    nodes: dict
    steps: int
    supply_charge: float
    ground_charge: float
    short_circuit_charge: float
    output_charge: tuple
    supplied: np.ndarray = None

    def supply_until(self, time):
        """Supply charge booked from the start of the solve to a time within it, linear between steps."""
        if self.supplied is None or not (self.times[0] <= time <= self.times[-1]):
            raise StageError(f"no supply charge is booked at {time * 1e12:.3f} ps")
        return float(np.interp(time, self.times, self.supplied))

    def state_at(self, time, nets):
        """The named nets at a time within the solve, linear between steps."""
        if not (self.times[0] <= time <= self.times[-1]):
            raise StageError(f"{time * 1e12:.3f} ps lies outside the solve's {self.times[0] * 1e12:.3f} to "
                             f"{self.times[-1] * 1e12:.3f} ps")
        return np.array([float(np.interp(time, self.times, self.nodes[net])) for net in nets])

    def final(self, nets):
        return np.array([float(self.nodes[net][-1]) for net in nets])


class Solver:
    """Transient of one stage's free nets (output and stack nodes), on variable-step BDF2.

    Each free net balances the time derivative of the charge on every terminal that touches
    it against the DC current into those terminals. The input, side pins and rails are given,
    and so are the nets of the next stage, whose gate charge loads the output.
    """

    def __init__(self, stage, vdd, load=None, max_steps=MAX_STEPS, newton_iterations=NEWTON_ITERATIONS):
        self.stage = stage
        self.vdd = vdd
        self.load = load
        self.free = [stage.output, *stage.internal()]
        self.max_steps = max_steps
        self.newton_iterations = newton_iterations
        self.fixed = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
        for pin, value in stage.sides.items():
            self.fixed[pin] = value
        self.index = {net: number for number, net in enumerate(self.free)}

        # Free-net slots of each device's terminal charges and channel current
        self.slots = []
        for device in stage.devices:
            place = device.placement
            charges = [(terminal, self.index[net]) for terminal, net in
                       enumerate((place.gate, place.drain, place.source, place.bulk)) if net in self.index]
            currents = [(self.index[net], negated) for net, negated in ((place.drain, False), (place.source, True))
                        if net in self.index]
            self.slots.append((charges, currents))

        # Devices with a terminal on each free net, the only ones a Jacobian column moves
        self.touching = []
        for net in self.free:
            self.touching.append([number for number, device in enumerate(stage.devices) if net in
                                  (device.placement.gate, device.placement.drain, device.placement.source,
                                   device.placement.bulk)])

    def voltages(self, state, time, source, driven=None):
        values = dict(self.fixed)
        values[self.stage.input] = source(time) if driven is None else driven
        for net, value in zip(self.free, np.asarray(state, float).tolist()):
            values[net] = value
        return values

    def load_charge(self, values, time):
        """Gate charge of the next stage at the output's voltage, None without a next stage."""
        if self.load is None:
            return None
        return self.load.gate_charge(values[self.stage.output], time)

    def sums(self, results, load):
        """Lists of the charge on each free net and the DC current out of it, from each device's evaluation."""
        charge = [0.0] * len(self.free)
        current = [0.0] * len(self.free)
        for (drain_current, charges), (charge_slots, current_slots) in zip(results, self.slots):
            for terminal, number in charge_slots:
                charge[number] += charges[terminal]
            for number, negated in current_slots:
                current[number] += -drain_current if negated else drain_current
        if load is not None:
            charge[0] += load
        return charge, current

    def balance(self, state, time, source):
        """(charge on each free net, DC current out of each free net, supply current, ground current).

        It also leaves the pull-up's channel current into the output and the pull-down's out of it
        in pullup and pulldown, and the charge on the terminals on VPWR and VPB in supply_held.
        """
        supply = ground = 0.0
        self.pullup = self.pulldown = 0.0
        self.supply_held = 0.0
        values = self.voltages(state, time, source)
        output = self.stage.output
        results = [device.evaluate(values) for device in self.stage.devices]
        for device, (drain_current, charges) in zip(self.stage.devices, results):
            place = device.placement
            for net, terminal_charge in zip((place.gate, place.drain, place.source, place.bulk), charges):
                if net in SUPPLY:
                    self.supply_held += terminal_charge

            # Channel currents at the output, for the short-circuit charge
            for net, terminal_current in ((place.drain, drain_current), (place.source, -drain_current)):
                if net == output:
                    if device.mirrored:
                        self.pullup -= terminal_current
                    else:
                        self.pulldown += terminal_current
            for net, terminal_current in ((place.drain, drain_current), (place.source, -drain_current)):
                if net in self.index:
                    continue
                if net in SUPPLY:
                    supply += terminal_current
                elif net in GROUND:
                    ground -= terminal_current
        charge, current = self.sums(results, self.load_charge(values, time))
        return np.array(charge), np.array(current), supply, ground

    def rail_charge(self, state, time, source, rails):
        """Charge held on the terminals that sit on the given rails."""
        values = self.voltages(state, time, source)
        total = 0.0
        for device in self.stage.devices:
            place = device.placement
            _, charges = device.evaluate(values)
            for net, terminal_charge in zip((place.gate, place.drain, place.source, place.bulk), charges):
                if net in rails:
                    total += terminal_charge
        return total

    def newton(self, guess, time, source, target, factor):
        """State where factor * charge + current = target, by Newton on a numerical Jacobian.

        The residual and the Jacobian are formed on plain floats, element by element in the order
        the array expressions took them, because arrays of one to three nodes cost more to set up
        than to compute.
        """
        state = np.array(guess, float)
        goal = np.asarray(target, float).tolist()
        devices = self.stage.devices
        driven = source(time)
        last = math.inf
        for iteration in range(self.newton_iterations):
            values = self.voltages(state, time, source, driven)
            results = [device.evaluate(values) for device in devices]
            load = self.load_charge(values, time)
            charge, current = self.sums(results, load)
            residual = [factor * q + i - t for q, i, t in zip(charge, current, goal)]
            norm = max(map(abs, residual))

            # Refresh the Jacobian now and then, a chord step in between. The charge tables bend at
            # V_DS = 0, so a chord taken on one side can overshoot the root on the other for ever;
            # a step that does not halve the residual refreshes it.
            if iteration % JACOBIAN_REFRESH == 0 or norm > last / 2:
                jacobian = self.jacobian(values, results, load, time, goal, factor, residual)
            try:
                change = np.linalg.solve(jacobian, np.array([-r for r in residual]))
            except np.linalg.LinAlgError:
                raise StageError(f"{self.stage.name}: the node equations are singular at {time * 1e12:.3f} ps") from None
            last = norm
            largest = float(np.max(np.abs(change)))
            if largest > NEWTON_LIMIT_V:
                change *= NEWTON_LIMIT_V / largest
            state += change
            if largest < NEWTON_TOLERANCE_V:
                return state
        raise StageError(f"{self.stage.name}: the nodes did not settle within {self.newton_iterations} Newton "
                         f"iterations at {time * 1e12:.3f} ps")

    def jacobian(self, values, results, load, time, goal, factor, residual):
        """Numerical Jacobian of the residual, each free net moved by JACOBIAN_STEP_V in turn.

        Only the devices on the moved net, and the next stage's gate on the output, are evaluated
        again. The sums still run over every device in balance's order, so each column equals that
        of a full evaluation.
        """
        size = len(self.free)
        jacobian = np.empty((size, size))
        for column, net in enumerate(self.free):
            moved = dict(values)
            moved[net] = values[net] + JACOBIAN_STEP_V
            found = list(results)
            for number in self.touching[column]:
                found[number] = self.stage.devices[number].evaluate(moved)
            charge, current = self.sums(found, self.load_charge(moved, time) if net == self.stage.output else load)
            jacobian[:, column] = [(factor * q + i - t - r) / JACOBIAN_STEP_V for q, i, t, r in
                                   zip(charge, current, goal, residual)]
        return jacobian

    def settle(self, guess, source, time=0.0):
        """DC state with the input held at its value at time, by backward Euler at a growing step."""
        state = np.array(guess, float)
        try:
            charge, _, _, _ = self.balance(state, time, source)
            step = SETTLE_STEP_S
            for _ in range(SETTLE_STEPS):
                factor = 1 / step
                longest = step >= SETTLE_MAX_STEP_S
                step = min(2 * step, SETTLE_MAX_STEP_S)
                new = self.newton(state, time, source, factor * charge, factor)
                moved = float(np.max(np.abs(new - state)))
                state = new
                charge, _, _, _ = self.balance(state, time, source)

                # Only a step at the longest counts, because a node between two off devices moves
                # by less than the tolerance in a short step long before it has settled
                if longest and moved < SETTLE_TOLERANCE_V:
                    return state
        except stack.OutOfRange as error:
            raise StageError(f"{self.stage.name}: the DC state leaves the tables: {error}") from None
        raise StageError(f"{self.stage.name}: the DC state did not settle within {SETTLE_STEPS} steps")

    def guess(self, source, output_high):
        """The output at its rail, each stack node at the rail of the devices it joins, and each net that
        drives a gate at the rail that its on devices reach, found switch by switch."""
        state = []
        for net in self.free:
            if net == self.stage.output:
                state.append(self.vdd if output_high else 0.0)
                continue
            kinds = {device.mirrored for device in self.stage.devices
                     if net in (device.placement.drain, device.placement.source)}
            state.append(self.vdd if kinds == {True} else 0.0)
        gates = {device.placement.gate for device in self.stage.devices} & set(self.free[1:])
        if not gates:
            return state

        # Settle the gate-driving nets at switch level, a pass per net at most
        levels = self.voltages(state, 0.0, source)
        for _ in range(len(self.free)):
            reached = self.switch_levels(levels)
            moved = False
            for net in gates:
                if net in reached and reached[net] != levels[net]:
                    levels[net] = reached[net]
                    moved = True
            if not moved:
                break
        return [levels[net] if net in gates else value for net, value in zip(self.free, state)]

    def switch_levels(self, levels):
        """{net: rail voltage} of the nets that on devices join to exactly one rail, at the given gate levels."""
        half = self.vdd / 2
        neighbours = {}
        for device in self.stage.devices:
            place = device.placement
            on = levels[place.gate] < half if device.mirrored else levels[place.gate] > half
            if on:
                neighbours.setdefault(place.drain, set()).add(place.source)
                neighbours.setdefault(place.source, set()).add(place.drain)
        found = {}
        for rail, value in (("VPWR", self.vdd), ("VGND", 0.0)):
            seen, todo = {rail}, [rail]
            while todo:
                net = todo.pop()
                for other in neighbours.get(net, ()):
                    if other not in seen and other not in RAILS:
                        seen.add(other)
                        todo.append(other)
            for net in seen - {rail}:
                found[net] = None if net in found else value
        return {net: value for net, value in found.items() if value is not None}

    def hold(self, state, level, duration):
        """The free nets after the input has been held at level for duration, from state, by backward Euler.

        The step starts at HOLD_FIRST_STEP_S and doubles while no net moves by half of STEP_VOLTAGE_V,
        and the last step ends exactly at duration, so a stack node creeping below threshold is
        followed for the time it really has. The charge drawn from VPWR and VPB over the hold is
        left in held_supply, booked as run books it.
        """
        if not (isinstance(duration, (int, float)) and math.isfinite(duration) and duration >= 0):
            raise StageError(f"{self.stage.name}: a hold must last zero seconds or more, not {duration!r}")
        source = Level(level)
        state = np.array(state, float)
        if len(state) != len(self.free):
            raise StageError(f"{self.stage.name}: a state of {len(state)} nets for {len(self.free)} free nets")
        try:
            charge = self.balance(state, 0.0, source)[0]
        except stack.OutOfRange as error:
            raise StageError(f"{self.stage.name}: the held state leaves the tables: {error}") from None
        held_start = self.supply_held
        supplied = 0.0
        elapsed = 0.0
        step = HOLD_FIRST_STEP_S
        steps = 0
        while elapsed < duration * (1 - 1e-12):
            if steps == self.max_steps:
                raise StageError(f"{self.stage.name}: the hold did not end within {self.max_steps} steps "
                                 f"({elapsed * 1e12:.2f} of {duration * 1e12:.2f} ps)")
            step = min(step, duration - elapsed)
            try:
                new = self.newton(state, elapsed + step, source, charge / step, 1 / step)
                moved = float(np.max(np.abs(new - state)))
            except (StageError, stack.OutOfRange) as error:
                if step <= MIN_STEP_S:
                    raise StageError(f"{self.stage.name}: {error}") from None
                moved = math.inf
            if moved > STEP_VOLTAGE_V and step > MIN_STEP_S:
                step = max(step / 2, MIN_STEP_S)
                continue
            steps += 1
            elapsed += step
            state = new
            charge, _, supply_current, _ = self.balance(state, elapsed, source)
            supplied += supply_current * step
            if moved < STEP_VOLTAGE_V / 2:
                step *= 2
        self.held_steps = steps
        self.held_supply = supplied + self.supply_held - held_start
        return state

    def run(self, source, start_high, end_high, start_state=None):
        """Solve until the input has ended and the output has settled.

        A given start state is taken as it is at time zero. Without one the start is the DC state
        with the input at its first value.
        """
        if start_state is not None:
            state = np.array(start_state, float)
            if len(state) != len(self.free) or not np.all(np.isfinite(state)):
                raise StageError(f"{self.stage.name}: a start state needs a finite voltage on each of "
                                 f"{', '.join(self.free)}")
        else:
            state = self.settle(self.guess(source, start_high), source)
        times, states = [0.0], [state.copy()]
        charge, current, supply_current, ground_current = self.balance(state, 0.0, source)
        opposing = self.pulldown if end_high else self.pullup
        first_charge = charge[0]
        supply_start = self.supply_held
        supplied = [0.0]
        ground_start = self.rail_charge(state, 0.0, source, GROUND)
        supply = ground = short = 0.0
        final = self.vdd if end_high else 0.0
        previous_charge = None
        last_step = step = FIRST_STEP_S
        time = 0.0
        steps = 0
        input_end = settled_end(source, SETTLED_FRACTION * self.vdd)
        while time < input_end or abs(state[0] - final) > SETTLED_FRACTION * self.vdd:
            if steps == self.max_steps:
                raise StageError(f"{self.stage.name}: the output is still {state[0]:.4f} V after {self.max_steps} "
                                 f"steps ({time * 1e12:.2f} ps)")
            steps += 1
            if time < input_end:
                step = min(step, max(input_end - time, MIN_STEP_S))
            while True:
                new_time = time + step
                if previous_charge is None:
                    factor = 1 / step
                    target = factor * charge
                    predicted = state
                else:
                    ratio = step / last_step
                    factor = (1 + 2 * ratio) / (1 + ratio) / step
                    target = ((1 + ratio) * charge - ratio ** 2 / (1 + ratio) * previous_charge) / step
                    predicted = state + (state - states[-2]) * ratio
                try:
                    new = self.newton(predicted, new_time, source, target, factor)
                    moved = float(np.max(np.abs(new - state)))
                except (StageError, stack.OutOfRange) as error:
                    if step <= MIN_STEP_S:
                        raise StageError(f"{self.stage.name}: {error}") from None
                    moved = math.inf
                if moved <= STEP_VOLTAGE_V or step <= MIN_STEP_S:
                    break
                step = max(step / 2, MIN_STEP_S)

            # Book the rail currents by the trapezoid rule
            new_charge, _, new_supply, new_ground = self.balance(new, new_time, source)
            supply += (supply_current + new_supply) / 2 * step
            ground += (ground_current + new_ground) / 2 * step
            new_opposing = self.pulldown if end_high else self.pullup
            short += (max(opposing, 0.0) + max(new_opposing, 0.0)) / 2 * step
            opposing = new_opposing
            previous_charge, charge = charge, new_charge
            supply_current, ground_current = new_supply, new_ground
            last_step = step
            time = new_time
            state = new
            times.append(time)
            states.append(state.copy())
            supplied.append(supply + self.supply_held - supply_start)
            if moved < STEP_VOLTAGE_V / 2:
                step = min(step * 1.5, MAX_STEP_S)

        supply = supplied[-1]
        ground -= self.rail_charge(state, time, source, GROUND) - ground_start
        nodes = {net: np.array([item[number] for item in states]) for number, net in enumerate(self.free)}
        return Result(np.array(times), nodes, steps, supply, ground, short, (first_charge, charge[0]),
                      np.array(supplied))


# Load of the next stage

class GateLoad:
    """The gate charge that a following stage puts on a net, with that stage's own nets as waveforms."""

    def __init__(self, stage, vdd, nets):
        self.stage = stage
        self.vdd = vdd
        self.nets = nets
        self.fixed = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, **stage.sides}
        self.devices = [device for device in stage.devices if device.placement.gate == stage.input]

    def gate_charge(self, voltage, time):
        values = dict(self.fixed)
        values[self.stage.input] = voltage
        for net, waveform in self.nets.items():
            values[net] = waveform(time)
        total = 0.0
        for device in self.devices:
            _, charges = device.evaluate(values)
            total += charges[0]
        return total


class Trace:
    """A solved net as a waveform, held at its first and last values."""

    def __init__(self, times, values):
        self.times = np.asarray(times, float)
        self.values = np.asarray(values, float)

    def __call__(self, time):
        return float(np.interp(time, self.times, self.values))

    @property
    def end(self):
        return float(self.times[-1])


# Measurement

def crossing(times, values, level, rising, after=0.0):
    """First time after a given time that a waveform crosses a level in one sense, linear between steps."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return float(times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1]))
    raise StageError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")


# Chains of identical stages

MAX_PASSES = 20
PASS_TOLERANCE_S = 0.01e-12
CHAIN_LENGTH = 3

# A toggled chain's input moves rising, falling, rising and falling, one edge a phase, and the last
# two are measured, each after a full toggle of the same input as in the arc decks
TOGGLES = (True, False, True, False)
MEASURED_TOGGLES = 2
TOGGLE_SETTLE_S = 1.5e-9

# Stack nodes are compared where the input has left its rail by this share of VDD, because gate
# coupling moves them by about 180 mV over the input ramp
LEAVES_FRACTION = 0.01


@dataclasses.dataclass
class Edge:
    """Delay and output slew of the first stage of a chain, and what the solve took."""

    input_rising: bool
    delay: float
    slew: float
    supply_charge: float
    short_circuit_charge: float
    steps: int
    passes: int
    result: Result
    results: list = None
    leaves: float = None

    def nodes_at_leaving(self, nets):
        """The first stage's named nets where its input has left its rail by LEAVES_FRACTION of VDD."""
        if self.leaves is None:
            raise StageError("the edge holds no time at which its input leaves its rail")
        return dict(zip(nets, self.result.state_at(self.leaves, nets)))


def measure(times, values, vdd, rising, thresholds):
    """(50 % time, 20 to 80 % time) of one output edge, at the given threshold fractions."""
    middle = crossing(times, values, thresholds["output"] * vdd, rising)
    first, second = (thresholds["slew_lower"], thresholds["slew_upper"]) if rising else \
        (thresholds["slew_upper"], thresholds["slew_lower"])
    start = crossing(times, values, first * vdd, rising)
    end = crossing(times, values, second * vdd, rising, after=start)
    return middle, end - start


DEFAULT_THRESHOLDS = {edge: {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
                      for edge in ("rise", "fall")}


def output_rises(input_rising, inverting):
    return input_rising != inverting


def solve_chain(stage, vdd, source, input_rising, length=CHAIN_LENGTH, passes=MAX_PASSES,
                thresholds=None, progress=None, starts=None, inverting=True):
    """Edge of the first of a chain of identical stages, each loading the one before.

    The chain is solved stage by stage, each with the one before as its input and the one
    after as its load, and passes are repeated until the first stage's delay and slew move by
    less than PASS_TOLERANCE_S. The last stage drives nothing but its own drains. starts holds
    each stage's free nets at time zero, or None for the DC state.
    """
    thresholds = thresholds or DEFAULT_THRESHOLDS
    if length < 1:
        raise StageError(f"a chain needs one stage at least, not {length}")
    if starts is not None and len(starts) != length:
        raise StageError(f"{len(starts)} start states for a chain of {length}")
    output_rising = output_rises(input_rising, inverting)
    output_edge = "rise" if output_rising else "fall"
    input_edge = "rise" if input_rising else "fall"
    start = crossing(source.times, source.values, thresholds[input_edge]["input"] * vdd, input_rising)
    leaves = departure_time(source, vdd, input_rising)
    free = Solver(stage, vdd).free
    traces = [None] * length
    results = [None] * length
    previous = None
    for number in range(1, passes + 1):
        driver = source
        for index in range(length):
            rising_here = input_rising if (not inverting or index % 2 == 0) else not input_rising
            start_high = not output_rises(rising_here, inverting)
            load = None
            if index + 1 < length:
                nets = traces[index + 1]
                if nets is None:
                    if starts is not None:
                        nets = {net: Level(value) for net, value in zip(free, starts[index + 1])}
                    else:
                        after_high = start_high if not inverting else not start_high
                        nets = {net: Level(vdd if (net == stage.output and after_high) else 0.0) for net in free}
                load = GateLoad(stage, vdd, nets)
            results[index] = Solver(stage, vdd, load).run(driver, start_high, not start_high,
                                                          None if starts is None else starts[index])
            traces[index] = {net: Trace(results[index].times, values)
                             for net, values in results[index].nodes.items()}
            driver = traces[index][stage.output]
        first = results[0]
        middle, slew = measure(first.times, first.nodes[stage.output], vdd, output_rising, thresholds[output_edge])
        figures = (middle - start, slew)
        if progress:
            progress(f"pass {number}: delay {figures[0] * 1e12:.3f} ps, slew {figures[1] * 1e12:.3f} ps, "
                     f"{first.steps} steps")
        if previous is not None and max(abs(a - b) for a, b in zip(figures, previous)) < PASS_TOLERANCE_S:
            return Edge(input_rising, figures[0], figures[1], first.supply_charge, first.short_circuit_charge,
                        first.steps, number, first, list(results), leaves)
        previous = figures
    raise StageError(f"{stage.name}: the chain did not settle within {passes} passes")


def departure_time(source, vdd, rising, fraction=LEAVES_FRACTION):
    """First time an input waveform is more than a share of VDD off the rail it starts from."""
    level = fraction * vdd if rising else vdd - fraction * vdd
    return crossing(source.times, source.values, level, rising)


def toggle_phase(slew, lower=0.2, upper=0.8):
    """Time from one input edge of a toggled chain to the next: the full ramp and TOGGLE_SETTLE_S."""
    return slew / (upper - lower) + TOGGLE_SETTLE_S


def carry(cell_stage, vdd, result, level, phase):
    """A stage's free nets at the next edge's frame start, a phase after this one's, its input held at level.

    Where the solve ran past the phase the nets are read back from it.
    """
    solver = Solver(cell_stage, vdd)
    end = float(result.times[-1])
    if phase <= end:
        return result.state_at(max(phase, 0.0), solver.free)
    return solver.hold(result.final(solver.free), level, phase - end)


def solve_toggled(cell_stage, vdd, slew, thresholds=None, start=50e-12, inverting=True, length=CHAIN_LENGTH,
                  log=None):
    """{output edge: Edge} of a chain's first stage, each edge measured after a full toggle of its input.

    The input rises, falls, rises and falls, one edge every toggle_phase(slew). The chain starts
    from its DC state before the first edge, and each stage starts every later edge from the nets
    that its edge before left, held over the rest of the phase.
    """
    thresholds = thresholds or DEFAULT_THRESHOLDS
    lower, upper = thresholds["rise"]["slew_lower"], thresholds["rise"]["slew_upper"]
    phase = toggle_phase(slew, lower, upper)
    starts = None
    edges = {}
    solves = 0
    for number, rising in enumerate(TOGGLES):
        source = Waveform(ramp(start, slew, 0.0, vdd, rising, lower, upper))
        found = solve_chain(cell_stage, vdd, source, rising, length, thresholds=thresholds, starts=starts,
                            inverting=inverting)
        solves += found.passes * length
        starts = []
        for index, result in enumerate(found.results):
            rising_here = rising if (not inverting or index % 2 == 0) else not rising
            starts.append(carry(cell_stage, vdd, result, vdd if rising_here else 0.0, phase))
        if number >= len(TOGGLES) - MEASURED_TOGGLES:
            edges["rise" if output_rises(rising, inverting) else "fall"] = found
    return edges, solves


class Level:
    """A net held at one voltage."""

    def __init__(self, value):
        self.value = float(value)

    def __call__(self, time):
        return self.value

    end = 0.0


# Slews of the bench and the ring

FO1_ITERATIONS = 8
FO1_TOLERANCE_S = 0.1e-12


def solve_edges(cell_stage, slew, vdd, thresholds=None, start=50e-12, log=None, inverting=True):
    """{output edge: Edge} of a toggled chain's first stage for one input slew, and the seconds per stage solve."""
    thresholds = thresholds or DEFAULT_THRESHOLDS
    started = time.perf_counter()
    edges, solves = solve_toggled(cell_stage, vdd, slew, thresholds, start, inverting)
    for edge, found in edges.items():
        if log:
            log(f"{cell_stage.name} at {slew * 1e12:.1f} ps, output {edge}: delay {found.delay * 1e12:.3f} ps, slew "
                f"{found.slew * 1e12:.3f} ps, supply {found.supply_charge * 1e15:.3f} fC, short circuit "
                f"{found.short_circuit_charge * 1e15:.3f} fC, {found.passes} passes")
    return edges, (time.perf_counter() - started) / solves


def fo1_slew(cell_stage, vdd, first, thresholds=None, log=None, inverting=True):
    """Input slew that the chain returns as its first stage's mean output slew, and its edges.

    first holds the edges of a first guess; the slew is rounded to 0.1 ps at each solve.
    """
    slew = (first["rise"].slew + first["fall"].slew) / 2
    for _ in range(FO1_ITERATIONS):
        slew = round(slew * 1e13) / 1e13
        edges, _ = solve_edges(cell_stage, slew, vdd, thresholds, log=log, inverting=inverting)
        found = (edges["rise"].slew + edges["fall"].slew) / 2
        if abs(found - slew) < FO1_TOLERANCE_S:
            return slew, edges
        slew = found
    raise StageError(f"{cell_stage.name}: the FO1 slew did not settle within {FO1_ITERATIONS} solves")
