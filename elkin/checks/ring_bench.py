# Ring prediction against a direct ring

import argparse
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
    ports, _ = subcircuit(context.netlist, chosen.cell)
    circuit = oscillator.RingCircuit(chosen.cell, ports, chosen.pin, dict(chosen.sides), chosen.stages, chosen.fanout)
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
    parser.add_argument("ring", help="a [[ring]] row of the configuration (ring_inv, ring_nand3, ring_nand3_c)")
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
