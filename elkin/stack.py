# Series stacks

import bisect
import math
from collections import namedtuple

from scipy.optimize import brentq

from .tables import TableError, size_weights

# Settling tolerances
CURRENT_RTOL = 1e-9
CURRENT_ATOL_A = 1e-21
NODE_TOLERANCE_V = 1e-12

# Iteration caps
MAX_ITERATIONS = 200
NODE_ITERATIONS = 100

Solution = namedtuple("Solution", "current nodes iterations")

# One drain's body fit: the law, and the law's residual at the fit points where the law missed
BodyFit = namedtuple("BodyFit", "gamma phi points residuals")


class StackError(ValueError):
    """A stack or a body fit that cannot be solved or looked up."""


class OutOfRange(StackError):
    """A device driven outside the voltages its data covers."""


# Body effect

def body_limits(settings):
    """The lin drain V_DS and the top swept V_SB of the device sweeps, as keywords for body_shift."""
    options = settings["devices"]
    return {"linear_vds": float(options["linear_vds_v"]), "top_vsb": float(max(options["body_vsb_v"]))}


def sweep_limit(params, name, given):
    """A sweep limit passed by the caller or else recorded at the top of params."""
    if given is not None:
        return float(given)
    if name not in params:
        raise StackError(f"the body fit records no {name}; pass it from the [devices] settings")
    value = params[name]
    try:
        value = max(float(item) for item in value) if name == "body_vsb_v" else float(value)
    except (TypeError, ValueError):
        raise StackError(f"the body fit's {name} is garbled: {params[name]!r}") from None
    if not math.isfinite(value):
        raise StackError(f"the body fit's {name} is not finite")
    return value


def correction(points, residuals, vsb):
    """The law's measured residual at V_SB, linear between the fit points and held past the ends."""
    if not points:
        return 0.0
    if vsb <= points[0]:
        return residuals[0]
    if vsb >= points[-1]:
        return residuals[-1]
    index = bisect.bisect_right(points, vsb) - 1
    fraction = (vsb - points[index]) / (points[index + 1] - points[index])
    return (1 - fraction) * residuals[index] + fraction * residuals[index + 1]


def threshold_shift(fit, vsb):
    """Threshold rise of one body fit at V_SB from 0 V up."""
    law = fit.gamma * (math.sqrt(fit.phi + vsb) - math.sqrt(fit.phi))
    return law + correction(fit.points, fit.residuals, vsb)


def read_fit(figures, what):
    """A BodyFit from one drain's fit figures, with its table where the model is the table."""
    gamma, phi = float(figures["gamma"]), float(figures["phi"])
    if not (math.isfinite(gamma) and math.isfinite(phi)) or phi <= 0:
        raise StackError(f"{what} has gamma = {gamma:g} and phi = {phi:g} V, where both must be finite and phi "
                         f"positive")
    model = figures.get("model", "law")
    if model == "law":
        return BodyFit(gamma, phi, (), ())
    if model != "table":
        raise StackError(f"{what} names the model {model!r}, not law or table")
    points = tuple(float(value) for value in figures["table_vsb"])
    residuals = tuple(float(value) for value in figures["table_residual_v"])
    if (len(points) < 2 or len(points) != len(residuals) or abs(points[0]) > 1e-9
            or any(second <= first for first, second in zip(points, points[1:]))
            or not all(math.isfinite(value) for value in points + residuals)):
        raise StackError(f"{what} holds a garbled table: V_SB {points}, residuals {residuals}")
    return BodyFit(gamma, phi, points, residuals)


def body_fits(params, model):
    """{(W, L): {"lin": BodyFit, "sat": BodyFit}} of one model."""
    try:
        sizes = params["models"][model]["sizes"]
    except (KeyError, TypeError):
        raise StackError(f"the body fit has no model {model}") from None
    found = {}
    for entry in sizes:
        try:
            key = (float(entry["w"]), float(entry["l"]))
            fits = {drain: read_fit(entry["body"][drain], f"{model} W = {float(entry['w']):g} "
                                    f"L = {float(entry['l']):g}: the {drain} body fit")
                    for drain in ("lin", "sat")}
        except StackError:
            raise
        except (KeyError, TypeError, ValueError):
            raise StackError(f"{model}: a body fit entry is garbled: {entry!r}") from None
        found[key] = fits
    if not found:
        raise StackError(f"the body fit of {model} holds no sizes")
    return found


def body_neighbours(params, model, width, length):
    """The body fits of a model, and the swept sizes around (W, L) with their weights."""
    fits = body_fits(params, model)
    widths = sorted({size[0] for size in fits})
    lengths = sorted({size[1] for size in fits})
    if width <= 0 or length <= 0:
        raise StackError(f"{model}: W = {width:g} um and L = {length:g} um must be positive")
    try:
        neighbours = size_weights(widths, lengths, width, length, model)
    except TableError as error:
        raise StackError(f"the body fit does not cover the size: {error}") from None
    return fits, neighbours


def body_shift(params, model, width, length, vsb, vds, vdd, linear_vds=None, top_vsb=None):
    """Threshold rise gamma (sqrt(phi + V_SB) - sqrt(phi)), with any measured residual, of one size.

    The shift is taken at the swept sizes around (W, L), blended linearly in W and in 1/L, then
    linearly in V_DS between the lin drain and VDD and held beyond them. linear_vds and top_vsb
    default to the body fit's own linear_vds_v and body_vsb_v.
    """
    linear_vds = sweep_limit(params, "linear_vds_v", linear_vds)
    top_vsb = sweep_limit(params, "body_vsb_v", top_vsb)
    if not linear_vds < vdd:
        raise StackError(f"the lin drain {linear_vds:g} V must lie below VDD = {vdd:g} V")
    if not (-1e-9 <= vsb <= top_vsb + 1e-9):
        raise OutOfRange(f"{model} W = {width:g} L = {length:g}: V_SB = {vsb:.12g} V lies outside the swept "
                         f"0 to {top_vsb:g} V")
    vsb = min(max(vsb, 0.0), top_vsb)

    # Find the neighbouring swept sizes
    fits, neighbours = body_neighbours(params, model, width, length)

    # Blend the shift of each drain over the neighbours
    shifts = {}
    for drain in ("lin", "sat"):
        total = 0.0
        for weight, size in neighbours:
            if size not in fits:
                raise StackError(f"the body fit has no {model} W = {size[0]:g} L = {size[1]:g}")
            total += weight * threshold_shift(fits[size][drain], vsb)
        shifts[drain] = total

    # Interpolate between the drains
    fraction = min(max((vds - linear_vds) / (vdd - linear_vds), 0.0), 1.0)
    return (1 - fraction) * shifts["lin"] + fraction * shifts["sat"]


# Solver

def solve(devices, gates, output, name="stack", max_iterations=MAX_ITERATIONS, node_iterations=NODE_ITERATIONS):
    """Current and internal node voltages of a series stack, bottom device first.

    Each device is a callable giving its current from (V_GS, V_DS, V_SB). Gates and the output
    are voltages above the rail. The stack current is bisected, and at each trial current the
    internal nodes are found from the bottom up, each by brentq along its device's V_DS.
    """
    count = len(devices)
    if count == 0 or len(gates) != count:
        raise StackError(f"{name}: {count} devices need as many gates, not {len(gates)}")
    if not math.isfinite(output) or output < 0:
        raise StackError(f"{name}: the output {output:g} V lies below the rail")
    if output == 0:
        return Solution(0.0, (0.0,) * (count - 1), 0)

    def climb(current):
        """Internal nodes carrying a trial current, and the top device's spare current (None when short)."""
        nodes = []
        source = 0.0
        for index in range(count - 1):
            device, gate = devices[index], gates[index]
            headroom = output - source

            def spare(vds):
                return device(gate - source, vds, source) - current

            # Check the device can carry the current below the output
            if spare(headroom) < 0:
                return nodes, None
            if spare(0.0) >= 0:
                drop = 0.0
            else:
                try:
                    drop = brentq(spare, 0.0, headroom, xtol=NODE_TOLERANCE_V, maxiter=node_iterations)
                except RuntimeError:
                    raise StackError(f"{name}: the node above device {index} did not settle within "
                                     f"{node_iterations} iterations at {current:.6g} A") from None
            source = min(source + drop, output)
            nodes.append(source)
        top = devices[-1](gates[-1] - source, output - source, source)
        return nodes, top - current

    # Bound the current by the bottom device across the whole output
    try:
        upper = devices[0](gates[0], output, 0.0)
    except OutOfRange as error:
        raise StackError(f"{name}: the bottom device across the output lies outside its data: {error}") from None
    if not upper > 0:
        raise StackError(f"{name}: the bottom device carries {upper:g} A across the output, so the stack has no "
                         f"defined internal nodes")

    # Bisect on the current
    low, high = 0.0, upper
    low_nodes, high_error = None, None
    iterations = 0
    while high - low > CURRENT_RTOL * high + CURRENT_ATOL_A:
        if iterations == max_iterations:
            raise StackError(f"{name}: the current did not settle within {max_iterations} iterations "
                             f"({low:.6g} to {high:.6g} A)")
        iterations += 1
        middle = (low + high) / 2

        # A device leaving its data is taken as a trial current that is too high, because every
        # internal node rises with the current and only a rising source drives a device out
        try:
            nodes, spare = climb(middle)
        except OutOfRange as error:
            high, high_error = middle, error
            continue
        if spare is None or spare < 0:
            high, high_error = middle, None
        else:
            low, low_nodes = middle, nodes

    if high_error is not None:
        raise StackError(f"{name}: a device leaves its data before the currents balance, near {high:.6g} A: "
                         f"{high_error}")
    if low_nodes is None:
        try:
            low_nodes, _ = climb(low)
        except OutOfRange as error:
            raise StackError(f"{name}: no current balances inside the data: {error}") from None
    return Solution(low, tuple(low_nodes), iterations)


# Table devices

def table_device(table, params, model, width, length, vdd, limits):
    """A device callable: the table current at V_GS less the body shift, and its own V_DS."""
    def current(vgs, vds, vsb):
        shift = body_shift(params, model, width, length, vsb, vds, vdd, **limits)
        try:
            return table.current(vgs - shift, vds)
        except TableError as error:
            raise OutOfRange(f"{error}, where V_GS is {vgs:.6f} V less a body shift of {shift * 1e3:.2f} mV") from None
    return current


def stack_current(tables, params, model, sizes, gates, output, vdd, linear_vds=None, top_vsb=None,
                  max_iterations=MAX_ITERATIONS, node_iterations=NODE_ITERATIONS):
    """Solution of a stack of one model's devices from its swept tables and body fit.

    sizes are (W, L) in um and gates are volts above the rail, both bottom first. A PMOS stack
    is solved in the tables' mirrored frame, every voltage measured down from VDD.
    """
    name = f"{model} stack " + ", ".join(f"{width:g}/{length:g}" for width, length in sizes)
    if tables.model != model:
        raise StackError(f"{name}: the tables are of {tables.model}")
    if len(sizes) != len(gates):
        raise StackError(f"{name}: {len(sizes)} devices need as many gates, not {len(gates)}")
    low, high = float(tables.voltages[0]), float(tables.voltages[-1])
    if not (0 <= output <= high):
        raise StackError(f"{name}: the output {output:.9g} V lies outside the tables' 0 to {high:g} V")

    # Look up every size before solving
    limits = {"linear_vds": sweep_limit(params, "linear_vds_v", linear_vds),
              "top_vsb": sweep_limit(params, "body_vsb_v", top_vsb)}
    devices = []
    for width, length in sizes:
        try:
            table = tables.at(width, length)
        except TableError as error:
            raise StackError(f"{name}: {error}") from None
        try:
            body_shift(params, model, width, length, 0.0, vdd, vdd, **limits)
        except StackError as error:
            raise StackError(f"{name}: {error}") from None
        devices.append(table_device(table, params, model, width, length, vdd, limits))
    for gate in gates:
        if not (low <= gate <= high):
            raise StackError(f"{name}: the gate {gate:.9g} V lies outside the tables' {low:g} to {high:g} V")
    return solve(devices, gates, output, name, max_iterations, node_iterations)
