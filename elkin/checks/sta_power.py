# OpenSTA power of a ring

import dataclasses
import json
import math
import re
from pathlib import Path

from elkin import verilog
from elkin.checks.sta_run import TCL, read_values, run_sta
from elkin.checks.tables_bench import BenchError

SCRIPT = TCL / "ring_power.tcl"
OUTPUT = "Y"
BREAK = re.compile(r"^loop_break_pin: (\S+)\s*$")
POWER_KEYS = ("internal", "switching", "leakage", "total")
EDGES = ("rise", "fall")


@dataclasses.dataclass(frozen=True)
class Study:
    """One OpenSTA run of a ring, with the slew given to the pin where the loop is broken."""

    label: str
    break_pin: str
    break_slews: dict
    power: dict
    slews: dict

    @property
    def power_w(self):
        return self.power["total"]


@dataclasses.dataclass(frozen=True)
class LoopSlew:
    pin: str
    edge: str
    sta: float
    direct: float

    @property
    def error_pct(self):
        return 100.0 * (self.sta - self.direct) / self.direct

    def describe(self):
        return (f"{self.pin} {self.edge} slew {self.sta * 1e12:.2f} ps in OpenSTA, {self.direct * 1e12:.2f} ps "
                f"direct ({self.error_pct:+.2f} %)")


# Ring netlist

def stage_names(ring):
    return [f"x{index}" for index in range(ring.stages)]


def copy_names(ring):
    return [f"xload{index}_{copy}" for index in range(ring.stages) for copy in range(1, ring.fanout)]


def loop_pins(ring):
    """The loop input of each stage; stage k is driven by node y(k-1)."""
    return [f"{name}/{ring.pin}" for name in stage_names(ring)]


def write_netlist(ring, folder, generator_line):
    path = Path(folder) / f"{ring.name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog.ring_text(ring, generator_line))
    return path


# OpenSTA output

def read_break(text, ring, where):
    found = [match[1] for match in map(BREAK.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} loop_break_pin lines in the OpenSTA output, where one is expected")
    pin = found[0]
    outputs = [f"{name}/{OUTPUT}" for name in stage_names(ring)]
    if pin not in outputs:
        raise BenchError(f"{where}: OpenSTA breaks the loop at {pin}, which is not the output of a ring stage")
    return pin


def read_power(path, where):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{where}: OpenSTA wrote no power report {path.name}")
    try:
        total = json.loads(path.read_text())["Total"]
        power = {key: float(total[key]) for key in POWER_KEYS}
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{where}: the power report {path.name} cannot be read ({type(error).__name__} "
                         f"{error})") from None
    for key, value in power.items():
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{where}: {key} power {value!r} W in {path.name}")
    if power["total"] <= 0:
        raise BenchError(f"{where}: OpenSTA gives the ring no power")
    return power


def read_slews(text, ring, where):
    """Largest rise and fall slew at each loop pin, in seconds; OpenSTA's power reads the largest."""
    names = [f"slew_max_{edge}_{index}" for index in range(ring.stages) for edge in EDGES]
    values = read_values(text, names, where)
    return {pin: {edge: values[f"slew_max_{edge}_{index}"] * 1e-9 for edge in EDGES}
            for index, pin in enumerate(loop_pins(ring))}


# Runs

def study(ring, netlist, liberty, frequency_hz, break_slews, folder, label):
    """Run tcl/ring_power.tcl once; break_slews in seconds by edge, or None to leave OpenSTA's own."""
    folder = Path(folder)
    power_json = folder / f"{ring.name}_{label}_power.json"
    power_json.unlink(missing_ok=True)
    variables = {
        "liberty": Path(liberty).resolve(),
        "netlist": Path(netlist).resolve(),
        "top": ring.name,
        "sides": " ".join(f"{pin} {level}" for pin, level in ring.sides.items()),
        "output": OUTPUT,
        "instances": " ".join(stage_names(ring) + copy_names(ring)),
        "drivers": " ".join(f"{name}/{OUTPUT}" for name in stage_names(ring) + copy_names(ring)),
        "loop_pins": " ".join(loop_pins(ring)),
        "frequency_ghz": f"{frequency_hz / 1e9:.9g}",
        "break_slew_rise_ns": "" if break_slews is None else f"{break_slews['rise'] * 1e9:.6g}",
        "break_slew_fall_ns": "" if break_slews is None else f"{break_slews['fall'] * 1e9:.6g}",
        "power_json": power_json.resolve(),
    }
    where = f"{ring.name} OpenSTA run {label}"
    text = run_sta(SCRIPT, folder, f"{ring.name}_{label}", variables)
    return Study(label, read_break(text, ring, where), break_slews, read_power(power_json, where),
                 read_slews(text, ring, where))


def node_slews(direct, derate):
    """The direct ring's slew of each node by edge, in library terms (threshold time over the derate)."""
    if not (isinstance(derate, (int, float)) and derate > 0):
        raise BenchError(f"slew_derate_from_library {derate!r} is not positive")
    rises, falls = list(direct.slew_rise_s), list(direct.slew_fall_s)
    if len(rises) != direct.circuit.stages or len(falls) != direct.circuit.stages:
        raise BenchError(f"the direct ring gives {len(rises)} rising and {len(falls)} falling slews for "
                         f"{direct.circuit.stages} nodes")
    return [{"rise": rise / derate, "fall": fall / derate} for rise, fall in zip(rises, falls)]


def loop_slews(ring, found, nodes):
    """Every loop pin's slew against the slew of the node that drives it."""
    pins = loop_pins(ring)
    if len(nodes) != len(pins):
        raise BenchError(f"{ring.name}: {len(nodes)} direct node slews for {len(pins)} loop pins")
    return [LoopSlew(pin, edge, found.slews[pin][edge], nodes[index - 1][edge])
            for index, pin in enumerate(pins) for edge in EDGES]


def worst_loop_slew(compared, log=print):
    """The loop slew of largest error, where a pin that reads no slew counts as 100 % short and is named.

    The bench prints the error as a figure, so a ring whose figures are all measured, a planted
    fault among them, still reports every one of them.
    """
    if not compared:
        raise BenchError("no loop pin to judge")
    for item in compared:
        if not item.direct > 0:
            raise BenchError(f"{item.pin}: the direct {item.edge} slew is {item.direct!r} s")
        if not item.sta > 0:
            log(f"{item.pin} reads a {item.edge} slew of {item.sta:g} s in OpenSTA, so no slew propagates round "
                f"the loop to it")
    return max(compared, key=lambda item: abs(item.error_pct))


def sta_power(ring, direct, liberty, folder, derate, generator_line, log=print):
    """OpenSTA's ring power at the direct frequency, with the loop-break slew at its own, direct and twice direct."""
    netlist = write_netlist(ring, folder, generator_line)
    nodes = node_slews(direct, derate)
    own = study(ring, netlist, liberty, direct.frequency_hz, None, folder, "own")
    broken = int(own.break_pin.split("/")[0][1:])
    given = nodes[broken]
    log(f"{ring.name}: OpenSTA breaks the loop at {own.break_pin}, which it gives a slew of "
        f"{own.slews[loop_pins(ring)[(broken + 1) % ring.stages]]['rise'] * 1e12:.2f} ps rising of its own")

    runs = {"own": own}
    for label, scale in (("direct", 1.0), ("twice", 2.0)):
        slews = {edge: scale * given[edge] for edge in EDGES}
        runs[label] = study(ring, netlist, liberty, direct.frequency_hz, slews, folder, label)
        if runs[label].break_pin != own.break_pin:
            raise BenchError(f"{ring.name}: OpenSTA broke the loop at {runs[label].break_pin} in run {label} and at "
                             f"{own.break_pin} in run own")
        log(f"{ring.name}: break pin at {slews['rise'] * 1e12:.2f} / {slews['fall'] * 1e12:.2f} ps, "
            f"OpenSTA power {runs[label].power_w * 1e6:.3f} uW")
    worst = worst_loop_slew(loop_slews(ring, runs["direct"], nodes), log)
    log(f"{ring.name}: worst loop slew {worst.describe()}")
    return runs, worst
