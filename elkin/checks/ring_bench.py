# Ring prediction against a direct ring

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elkin import counts, engine, liberty, oscillator, ring, stage
from elkin.checks import sta_power
from elkin.checks.tables_bench import BenchError, device_inputs, subcircuit
from elkin.config import ConfigError
from elkin.engine import Engine, SimulationError
from elkin.fit import FitError, load_params
from elkin.prediction import PredictionError
from elkin.tables import TableError


# An edge delay may miss its direct value by this share of it, or by the floor where that is larger
EDGE_SHARE = 0.05
EDGE_FLOOR_S = 2e-12

INPUT_EDGES = {"rise_in": "rising", "fall_in": "falling"}


def log(line):
    print(line, flush=True)


def find_ring(settings, name):
    rings = {item.name: item for item in ring.configured(settings)}
    if name not in rings:
        raise BenchError(f"the configuration holds no ring {name} (rings: {', '.join(rings)})")
    return rings[name]


def error_pct(predicted, direct):
    if not (direct > 0 and predicted > 0):
        raise BenchError(f"no relative error between {predicted!r} and {direct!r}")
    return 100 * (predicted - direct) / direct


def edge_ratio(predicted, direct):
    """Miss of one edge delay over its allowance, max(EDGE_SHARE of the direct delay, EDGE_FLOOR_S)."""
    for value in (predicted, direct):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"no edge error between {predicted!r} and {direct!r} s")
    return abs(predicted - direct) / max(EDGE_SHARE * direct, EDGE_FLOOR_S)


def edge_error_ratio(edges):
    """(ratio, name) of the worse edge of {name: (predicted, direct)}."""
    if not edges:
        raise BenchError("no edge to judge")
    ratios = {name: edge_ratio(*pair) for name, pair in edges.items()}
    worst = max(ratios, key=ratios.get)
    return ratios[worst], worst


def node_differences(predicted, direct):
    """(edge, net, predicted, direct) of every internal net, where both sides must hold the same nets."""
    rows = []
    for key, edge in INPUT_EDGES.items():
        found, measured = predicted.get(key, {}), direct.get(key, {})
        if sorted(found) != sorted(measured):
            raise BenchError(f"with the input {edge}, the prediction holds the nets {', '.join(found) or 'none'} "
                             f"and the direct run {', '.join(measured) or 'none'}")
        rows += [(key, net, found[net], measured[net]) for net in found]
    return rows


def worst_node(rows):
    """Largest difference of any net, predicted against direct, in V and in either sense."""
    if not rows:
        raise BenchError("no internal net was compared")
    return max(abs(value - measured) for _, _, value, measured in rows)


def default_library(corner):
    return engine.ROOT / "build" / "lib" / corner / f"elkin_{corner}.lib"


def bench(build, name, library_path=None):
    context, setup, tables = device_inputs(build)
    library_path = Path(library_path or default_library(context.corner))
    if not library_path.is_file():
        raise BenchError(f"{library_path} does not exist; write the library first (elkin lib)")
    params = load_params(setup)
    vdd = context.vdd
    chosen = find_ring(setup.settings, name)
    thresholds = liberty.threshold_fractions(liberty.read_header(setup.liberty_header))
    ports, rows = subcircuit(context.netlist, chosen.cell)
    circuit = oscillator.RingCircuit(chosen.cell, ports, chosen.pin, dict(chosen.sides), chosen.stages, chosen.fanout,
                                     oscillator.internal_nets(ports, rows))
    includes = [f'.include "{context.header}"', f'.include "{context.netlist}"']
    levels = oscillator.rising_levels(thresholds)
    log(f"{name}: {chosen.title}, direct run from {chosen.start_ns:g} ns")

    # Run the direct ring while the prediction is solved
    pool = Engine(jobs=1, build=context.folder / "elkin", progress=False)
    with ThreadPoolExecutor(max_workers=1) as executor:
        future = executor.submit(oscillator.run_ring, pool, circuit, includes, setup.options, vdd,
                                 chosen.start_ns * 1e-9, levels, log)
        predicted = ring.predict(setup, tables, params, chosen, thresholds, log)
        direct = future.result()
    report(name, predicted.solved, direct)
    report_edges(name, predicted.solved, direct)
    report_nodes(name, ring.stack_nodes(predicted.stage, predicted.solved), direct)

    # Run OpenSTA on the ring at the direct frequency
    derate = liberty.read_header(library_path)["slew_derate_from_library"]
    runs, worst = sta_power.sta_power(chosen, direct, library_path, context.folder / "sta", derate,
                                      f"elkin.checks.ring_bench from [[ring]] {name} of config/sky130.toml", log)
    report_sta(name, runs, worst, direct)


def report(name, solved, direct):
    frequency = error_pct(solved.frequency, direct.frequency_hz)
    power = error_pct(solved.power, direct.power_w)
    hand = error_pct(direct.hand_frequency_hz, direct.frequency_hz)
    log(f"{name}: frequency predicted {solved.frequency / 1e9:.4f} GHz, direct {direct.frequency_hz / 1e9:.4f} GHz, "
        f"error {frequency:+.2f} %")
    log(f"{name}: power predicted {solved.power * 1e6:.2f} uW, direct {direct.power_w * 1e6:.2f} uW, "
        f"error {power:+.2f} %")
    log(f"{name}: t_pHL predicted {solved.t_phl * 1e12:.3f} ps, direct {direct.mean_t_phl_s * 1e12:.3f} ps; t_pLH "
        f"predicted {solved.t_plh * 1e12:.3f} ps, direct {direct.mean_t_plh_s * 1e12:.3f} ps")
    log(f"{name}: direct frequency against 1 / (N (t_pHL + t_pLH)) of its own stage delays {hand:+.3f} %")
    log(f"{name}: prediction {solved.seconds:.1f} s in {solved.passes} passes, direct run {direct.seconds:.1f} s over "
        f"{direct.stop_s * 1e9:.0f} ns after {direct.doublings} doublings")
    print(f"freq_error_pct = {abs(frequency):.4f}")
    print(f"power_error_pct = {abs(power):.4f}")
    print(f"predicted_ghz = {solved.frequency / 1e9:.5f}")
    print(f"direct_ghz = {direct.frequency_hz / 1e9:.5f}")
    print(f"predicted_uw = {solved.power * 1e6:.4f}")
    print(f"direct_uw = {direct.power_w * 1e6:.4f}")
    print(f"hand_check_pct = {abs(hand):.4f}")
    print(f"prediction_seconds = {solved.seconds:.3f}")
    print(f"direct_seconds = {direct.seconds:.3f}")


def report_edges(name, solved, direct):
    edges = {"t_pHL": (solved.t_phl, direct.mean_t_phl_s), "t_pLH": (solved.t_plh, direct.mean_t_plh_s)}
    for label, (predicted, measured) in edges.items():
        log(f"{name}: {label} error {(predicted - measured) * 1e12:+.3f} ps ({error_pct(predicted, measured):+.2f} %), "
            f"{edge_ratio(predicted, measured):.3f} of max({EDGE_SHARE * 100:g} %, {EDGE_FLOOR_S * 1e12:g} ps)")
    ratio, worst = edge_error_ratio(edges)
    log(f"{name}: worse edge {worst}")
    print(f"edge_error_ratio = {ratio:.4f}")


def report_nodes(name, predicted, direct):
    rows = node_differences(predicted, direct.nodes)
    if not rows:
        log(f"{name}: the cell has no internal nets to compare")
        return
    for key, net, value, measured in rows:
        log(f"{name}: {net} with the input {INPUT_EDGES[key]}, predicted {value:.4f} V, direct {measured:.4f} V, "
            f"difference {(value - measured) * 1e3:+.1f} mV")
    print(f"node_error_mv = {worst_node(rows) * 1e3:.2f}")


def report_sta(name, runs, worst, direct):
    power = {label: run.power_w for label, run in runs.items()}
    error = error_pct(power["direct"], direct.power_w)
    shift = error_pct(power["twice"], power["direct"])
    parts = runs["direct"].power
    log(f"{name}: OpenSTA power {power['direct'] * 1e6:.3f} uW (internal {parts['internal'] * 1e6:.3f}, switching "
        f"{parts['switching'] * 1e6:.3f}, leakage {parts['leakage'] * 1e6:.6f}), direct {direct.power_w * 1e6:.3f} uW, "
        f"error {error:+.2f} %")
    log(f"{name}: break pin at twice the direct slew moves OpenSTA's power by {shift:+.3f} %, and at OpenSTA's own "
        f"slew by {error_pct(power['own'], power['direct']):+.3f} %")
    print(f"sta_power_error_pct = {abs(error):.4f}")
    print(f"sta_power_uw = {power['direct'] * 1e6:.4f}")
    print(f"sta_power_twice_uw = {power['twice'] * 1e6:.4f}")
    print(f"sta_power_own_uw = {power['own'] * 1e6:.4f}")
    print(f"sta_break_shift_pct = {abs(shift):.4f}")
    print(f"sta_power_slew_error_pct = {abs(worst.error_pct):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a ring predicted from its devices with a direct ring.")
    parser.add_argument("ring", help="a [[ring]] row of the configuration (ring_inv, ring_nand3, ring_nor2_b, ...)")
    parser.add_argument("--build", type=Path, default=engine.BUILD,
                        help="build folder holding KIT/CORNER/tables and fit (default %(default)s)")
    parser.add_argument("--liberty", type=Path, help="written library (default build/lib/CORNER/elkin_CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        bench(args.build, args.ring, args.liberty)
    except (BenchError, ConfigError, TableError, SimulationError, FitError, stage.StageError, liberty.HeaderError,
            ring.RingError, oscillator.RingRunError, PredictionError, OSError) as error:
        print(f"ring: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(counts.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
