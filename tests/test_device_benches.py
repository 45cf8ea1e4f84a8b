# Stack and tables benches

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from elkin import config, engine
from elkin.cells import read_netlist
from elkin.checks import stack_bench, tables_bench
from elkin.checks.stack_bench import Case
from elkin.checks.tables_bench import BenchError, Comparison, Signoff
from elkin.engine import SimulationError
from elkin.tables import Thresholds

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("elkin.checks.stack_bench", "elkin.checks.tables_bench")
NAND_PORTS = ["A", "B", "C", "Y", "VPWR", "VGND", "VPB", "VNB"]
NMOS = "sky130_fd_pr__nfet_01v8"

# Threshold of the stand-in devices of the figure tests, between their 0.325 V and 0.925 V gate points
THRESHOLD_V = 0.6


def comparison(error, quantity="id", vgs=1.375, where="case"):
    return Comparison(where, quantity, vgs, 0.925, 1.0, 1.0, error)


class Plane:
    """A stand-in table whose every column is one fixed value."""

    def __init__(self, value):
        self.fixed = value

    def value(self, name, vgs, vds):
        return self.fixed


def context(folder):
    return Signoff(folder / "header.spice", folder / "cells.spice", folder, "tt", 1.8)


def bench_environment(folder, **changes):
    """SIGNOFF_* variables for a bench run in folder, with a header and a netlist that exist."""
    (folder / "header.spice").write_text(".temp 25\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text(f'.include "{ROOT / "cells" / "nand3_x1.spice"}"\n'
                                        f'.include "{ROOT / "cells" / "inv_x1.spice"}"\n')
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"})
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    return environment


def run_bench(module, environment, *arguments):
    print(f"running {module} {' '.join(arguments)}")
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


# Worst case

@pytest.mark.parametrize("errors, expected", [
    ([3.0, -4.0], -4.0),
    ([-4.0, 3.0], -4.0),
    ([-2.0, 5.0], 5.0),
    ([5.0, -2.0], 5.0),
    ([1.0, 2.0, 1.5], 2.0),
])
def test_worst_takes_largest_magnitude(errors, expected):
    chosen = tables_bench.worst([comparison(error, where=f"case {index}") for index, error in enumerate(errors)])
    print(f"{errors}: worst {chosen.error}")
    assert chosen.error == expected
    cases = [Case(f"case {index}", 0.5, 0.5, error) for index, error in enumerate(errors)]
    assert tables_bench.worst(cases).error == expected


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf]])
def test_worst_refuses_nothing_or_not_finite(errors):
    with pytest.raises(BenchError):
        tables_bench.worst([comparison(error) for error in errors])


# Error measures

@pytest.mark.parametrize("model, direct, expected", [
    (105.0, 100.0, 5.0),
    (95.0, 100.0, -5.0),
    (105.01, 100.0, 5.01),
    (110.01, 100.0, 10.01),
    (-110.0, -100.0, -10.0),
    (2.2e-6, 2.0e-6, 10.0),
])
def test_relative_error_hand_values(model, direct, expected):
    value = tables_bench.relative_error_pct(model, direct)
    print(f"model {model:g} against direct {direct:g}: {value:.6f} %")
    assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model, direct", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_relative_error_refuses_bad_input(model, direct):
    with pytest.raises(BenchError):
        tables_bench.relative_error_pct(model, direct)


@pytest.mark.parametrize("model, direct, span, expected", [
    (2.5, 2.0, 10.0, 5.0),
    (1.5, 2.0, 10.0, -5.0),
    (2.501, 2.0, 10.0, 5.01),
])
def test_span_error_hand_values(model, direct, span, expected):
    assert tables_bench.span_error_pct(model, direct, span) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("span", [0.0, -1.0, math.nan])
def test_span_error_refuses_no_span(span):
    with pytest.raises(BenchError):
        tables_bench.span_error_pct(2.0, 1.0, span)


def grid(column):
    voltages = np.round(np.arange(-0.2, 2.0001, 0.05), 9)
    gate, drain = np.meshgrid(voltages, voltages, indexing="ij")
    return {"vgs": gate, "vds": drain, "q": column(gate, drain)}


def test_column_scale_is_range_from_zero_to_vdd():
    scale, basis = tables_bench.column_scale(grid(lambda gate, drain: gate * drain), "q", 1.8)
    print(f"range {scale:g} on {basis}")
    assert basis == "range"
    assert scale == pytest.approx(1.8 * 1.8)


def test_column_scale_of_constant_column_is_its_value():
    scale, basis = tables_bench.column_scale(grid(lambda gate, drain: 0 * gate - 3e-16), "q", 1.8)
    assert basis == "value"
    assert scale == pytest.approx(3e-16)


@pytest.mark.parametrize("column", [lambda gate, drain: 0 * gate, lambda gate, drain: gate / (gate - gate)])
def test_column_scale_refuses_zero_or_garbled_column(column):
    with np.errstate(divide="ignore", invalid="ignore"):
        data = grid(column)
    with pytest.raises(BenchError):
        tables_bench.column_scale(data, "q", 1.8)


def test_compare_uses_the_two_measures():
    current = tables_bench.compare(Plane(105.01e-6), "id", 1.375, 0.925, 100e-6, {}, "case", THRESHOLD_V)
    charge = tables_bench.compare(Plane(2.501e-15), "qg", 1.375, 0.925, 2.0e-15, {"qg": (10e-15, "range")}, "case",
                                  THRESHOLD_V)
    print(f"id {current.error:.4f} %, qg {charge.error:.4f} % of {charge.basis}")
    assert current.error == pytest.approx(5.01)
    assert charge.error == pytest.approx(5.01)
    assert charge.basis == "range"
    assert current.threshold == THRESHOLD_V


# Judging from the device's own threshold

def current_at(vgs, error, threshold=THRESHOLD_V, quantity="id"):
    return Comparison("case", quantity, vgs, 0.925, 1.0, 1.0 + error / 100, error, threshold=threshold)


@pytest.mark.parametrize("vgs, judged", [
    (THRESHOLD_V - 1e-3, False),
    (THRESHOLD_V - 2e-9, False),
    (THRESHOLD_V, True),
    (THRESHOLD_V + 1e-3, True),
])
def test_current_judged_from_the_threshold_up(vgs, judged):
    comparison = current_at(vgs, 5.0)
    print(f"V_GS {vgs:.9f} V against V_T {THRESHOLD_V} V: judged {tables_bench.judged(comparison)}, "
          f"recorded below threshold {tables_bench.subthreshold(comparison)}")
    assert tables_bench.judged(comparison) is judged
    assert tables_bench.subthreshold(comparison) is not judged


@pytest.mark.parametrize("quantity", ["qg", "capbd", "cgdo"])
def test_charge_judged_below_the_threshold_too(quantity):
    comparison = current_at(THRESHOLD_V - 0.3, 5.0, quantity=quantity)
    print(f"{quantity} at V_GS {comparison.vgs:g} V, below V_T {THRESHOLD_V} V: judged {tables_bench.judged(comparison)}")
    assert tables_bench.judged(comparison) and not tables_bench.subthreshold(comparison)


def test_each_current_judged_from_its_own_threshold():
    # One gate voltage lies above the threshold of one device and below that of another
    low, high = current_at(0.5, 3.0, threshold=0.45), current_at(0.5, 40.0, threshold=0.55)
    print(f"V_GS 0.5 V: judged {tables_bench.judged(low)} with V_T 0.45 V, {tables_bench.judged(high)} with 0.55 V")
    assert tables_bench.judged(low) and not tables_bench.judged(high)


# Printed figures

def printed(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    return figures


def tables_figures(comparisons, capsys):
    tables_bench.report(comparisons, {"sky130_fd_pr__nfet_01v8": 3.5}, {"sky130_fd_pr__nfet_01v8": 3.512}, 7, 0.15, 1.8)
    text = capsys.readouterr().out
    print(text)
    return printed(text)


def test_tables_figure_just_past_five_percent(capsys):
    comparisons = [
        tables_bench.compare(Plane(104.0e-6), "id", 1.375, 0.925, 100e-6, {}, "size a,", THRESHOLD_V),
        tables_bench.compare(Plane(105.01e-6), "id", 0.925, 0.125, 100e-6, {}, "size b,", THRESHOLD_V),
        tables_bench.compare(Plane(160e-12), "id", 0.325, 0.125, 100e-12, {}, "size b,", THRESHOLD_V),
        tables_bench.compare(Plane(2.49e-15), "qg", 1.975, 1.975, 2.0e-15, {"qg": (10e-15, "range")}, "size a,",
                             THRESHOLD_V),
    ]
    figures = tables_figures(comparisons, capsys)
    assert figures["error_pct"] == pytest.approx(5.01)
    assert figures["subthreshold_error_pct"] == pytest.approx(60.0)
    assert figures["idsat_nfet_01v8_ma"] == pytest.approx(3.5)


def test_tables_figure_just_past_five_percent_on_a_charge(capsys):
    comparisons = [
        tables_bench.compare(Plane(100e-6), "id", 1.375, 0.925, 100e-6, {}, "size a,", THRESHOLD_V),
        tables_bench.compare(Plane(100e-12), "id", 0.325, 0.125, 100e-12, {}, "size a,", THRESHOLD_V),
        tables_bench.compare(Plane(1.4995e-15), "cgdo", 0.925, 0.925, 2.0e-15, {"cgdo": (10e-15, "range")}, "size a,",
                             THRESHOLD_V),
    ]
    assert tables_figures(comparisons, capsys)["error_pct"] == pytest.approx(5.005)


def test_tables_figure_leaves_subthreshold_current_unjudged(capsys):
    comparisons = [
        tables_bench.compare(Plane(104.99e-6), "id", 0.925, 0.925, 100e-6, {}, "size a,", THRESHOLD_V),
        tables_bench.compare(Plane(300e-12), "id", 0.325, 0.925, 100e-12, {}, "size a,", THRESHOLD_V),
    ]
    figures = tables_figures(comparisons, capsys)
    assert figures["error_pct"] == pytest.approx(4.99)
    assert figures["subthreshold_error_pct"] == pytest.approx(200.0)


@pytest.mark.parametrize("order", ["below first", "above first"])
def test_tables_figure_on_either_side_of_the_threshold(capsys, order):
    # A large miss just below the threshold is recorded only, and a 5.01 % miss just above it is judged
    below = tables_bench.compare(Plane(150e-9), "id", THRESHOLD_V - 1e-3, 0.925, 100e-9, {}, "size a,", THRESHOLD_V)
    above = tables_bench.compare(Plane(105.01e-9), "id", THRESHOLD_V + 1e-3, 0.925, 100e-9, {}, "size a,",
                                 THRESHOLD_V)
    comparisons = [below, above] if order == "below first" else [above, below]
    figures = tables_figures(comparisons, capsys)
    assert figures["error_pct"] == pytest.approx(5.01)
    assert figures["subthreshold_error_pct"] == pytest.approx(50.0)


def test_tables_figure_needs_a_current_below_the_threshold(capsys):
    comparisons = [tables_bench.compare(Plane(100e-6), "id", 1.375, 0.925, 100e-6, {}, "size a,", THRESHOLD_V)]
    with pytest.raises(BenchError, match="nothing to judge") as caught:
        tables_figures(comparisons, capsys)
    print(caught.value)


# Kit devices off the sweep grid

def grid_settings(widths, lengths):
    return {"devices": {"widths_um": widths, "lengths_um": lengths}}


def interval_of(values, value):
    """Index of the interval of a sorted axis that holds value strictly inside it, or None."""
    for index in range(len(values) - 1):
        if values[index] < value < values[index + 1]:
            return index
    return None


@pytest.mark.parametrize("grid", ["kit config", "test session"])
def test_kit_sizes_lie_inside_the_middle_and_last_intervals(grid, device_setup):
    settings = config.load().settings if grid == "kit config" else device_setup.settings
    widths = sorted(float(value) for value in settings["devices"]["widths_um"])
    lengths = sorted(float(value) for value in settings["devices"]["lengths_um"])
    middle, last = tables_bench.kit_sizes(settings)
    print(f"{grid}: kit sizes {middle} and {last} um")
    for axis, values in ((0, widths), (1, lengths)):
        inner, outer = interval_of(values, middle[axis]), interval_of(values, last[axis])
        centre = (len(values) - 2) / 2
        assert inner is not None and abs(inner - centre) <= 0.5, (axis, middle[axis], inner)
        assert outer == len(values) - 2, (axis, last[axis], outer)

        # Check each lies halfway in 1/x between its neighbours, to the rounding of 1 nm
        for value, index in ((middle[axis], inner), (last[axis], outer)):
            assert value == pytest.approx(2 / (1 / values[index] + 1 / values[index + 1]), abs=5e-4)


def test_kit_sizes_of_the_kit_config():
    middle, last = tables_bench.kit_sizes(config.load().settings)
    print(f"kit sizes {middle} and {last} um")
    assert middle == (2.4, 0.273) and last == (8.235, 0.919)


@pytest.mark.parametrize("widths, lengths", [([0.42, 1.0], [0.15, 0.5, 1.0]), ([0.42, 1.0, 2.0], [0.15])])
def test_kit_sizes_need_three_points_on_each_axis(widths, lengths):
    with pytest.raises(BenchError, match="three widths and three lengths") as caught:
        tables_bench.kit_sizes(grid_settings(widths, lengths))
    print(caught.value)


def test_kit_sizes_of_a_short_grid():
    middle, last = tables_bench.kit_sizes(grid_settings([4.0, 1.0, 2.0], [1.0, 0.15, 0.5]))
    print(f"widths 1, 2, 4 and lengths 0.15, 0.5, 1 um: {middle} and {last}")
    assert middle == (1.333, 0.231) and last == (2.667, 0.667)


def threshold_rows(offsets):
    """Thresholds of a 2 by 2 grid of sizes, every corner and drain different, at V_SB = 0 and 0.1 V."""
    rows = []
    for drain, offset in offsets.items():
        for width in (1.0, 2.0):
            for length in (0.15, 0.5):
                for vsb in (0.0, 0.1):
                    vt = 0.45 + offset + 0.02 / width + 0.01 / length + 0.1 * vsb
                    rows.append({"model": NMOS, "w": width, "l": length, "drain": drain, "vds": 0.05, "vsb": vsb,
                                 "vt": vt})
    return Thresholds(rows)


@pytest.mark.parametrize("offsets, higher", [({"lin": 0.05, "sat": 0.0}, "lin"), ({"lin": 0.0, "sat": 0.05}, "sat")])
def test_device_threshold_takes_the_higher_drain(offsets, higher):
    found = threshold_rows(offsets)
    value = tables_bench.device_threshold(found, NMOS, 1.5, 0.3)
    lin, sat = (found.at(NMOS, drain, 1.5, 0.3, 0.0) for drain in ("lin", "sat"))
    print(f"1.5/0.3 um: lin {lin:.6f} V, sat {sat:.6f} V, device threshold {value:.6f} V")
    assert value == max(lin, sat) == (lin if higher == "lin" else sat)
    assert abs(lin - sat) > 0.04


@pytest.mark.parametrize("model, width, length", [(NMOS, 2.5, 0.3), (NMOS, 1.5, 0.1), ("sky130_fd_pr__pfet_01v8", 1.5, 0.3)])
def test_device_threshold_outside_the_sweep_fails(model, width, length):
    with pytest.raises(BenchError, match="thresholds") as caught:
        tables_bench.device_threshold(threshold_rows({"lin": 0.0, "sat": 0.05}), model, width, length)
    print(caught.value)


def test_device_threshold_without_a_drain_fails():
    with pytest.raises(BenchError, match="no threshold sweep") as caught:
        tables_bench.device_threshold(threshold_rows({"lin": 0.0}), NMOS, 1.5, 0.3)
    print(caught.value)


def stack_figures(thresholds, currents, capsys):
    stack_bench.report(thresholds, currents)
    text = capsys.readouterr().out
    print(text)
    return printed(text)


def test_stack_figures_just_past_bounds(capsys):
    thresholds = [Case("device a V_SB 0.1 V", 0.70, 0.71, (0.71 - 0.70) * 1e3),
                  Case("device b V_SB 0.9 V", 0.80, 0.77999, (0.77999 - 0.80) * 1e3)]
    currents = [Case("stack a V_G 0.9 V", 100e-6, 95e-6, tables_bench.relative_error_pct(95e-6, 100e-6)),
                Case("stack b V_G 1.8 V", 100e-6, 110.01e-6, tables_bench.relative_error_pct(110.01e-6, 100e-6))]
    figures = stack_figures(thresholds, currents, capsys)
    assert figures["vt_error_mv"] == pytest.approx(20.01, abs=1e-3)
    assert figures["current_error_pct"] == pytest.approx(10.01, abs=1e-3)


def test_stack_figures_just_inside_bounds(capsys):
    thresholds = [Case("device a V_SB 0.5 V", 0.70, 0.71999, (0.71999 - 0.70) * 1e3)]
    currents = [Case("stack a V_G 1.2 V", 100e-6, 90.01e-6, tables_bench.relative_error_pct(90.01e-6, 100e-6))]
    figures = stack_figures(thresholds, currents, capsys)
    assert figures["vt_error_mv"] == pytest.approx(19.99, abs=1e-3)
    assert figures["current_error_pct"] == pytest.approx(9.99, abs=1e-3)


# Threshold reading

def exponential(gate, threshold, target, slope=0.09):
    return target * 10 ** ((gate - threshold) / slope)


def test_threshold_of_exponential_sweep():
    gate = np.round(np.arange(0, 1.8005, 0.001), 9)
    value = stack_bench.constant_current_threshold(gate, exponential(gate, 0.45678, 1.3e-6), 1.3e-6)
    print(f"threshold {value * 1e3:.4f} mV")
    assert value == pytest.approx(0.45678, abs=1e-9)


def test_thresholds_of_nested_mirrored_sweep():
    gate = np.round(np.arange(0, 1.8005, 0.001), 9)
    levels = {0.0: 0.78, 0.1: 0.80, 0.3: 0.84}
    columns = {"v(g)": [], "v(b)": [], "i(vs0)": []}
    for vsb, threshold in levels.items():
        columns["v(g)"].append(-gate)
        columns["v(b)"].append(np.full_like(gate, vsb))
        columns["i(vs0)"].append(-exponential(gate, threshold, 2e-6))
    columns = {name: np.concatenate(parts) for name, parts in columns.items()}
    found = stack_bench.sweep_thresholds(columns, True, 2e-6, tuple(levels), "synthetic PMOS")
    print(found)
    for vsb, threshold in levels.items():
        assert found[vsb] == pytest.approx(threshold, abs=1e-9)
    with pytest.raises(BenchError):
        stack_bench.sweep_thresholds(columns, True, 2e-6, (0.5,), "synthetic PMOS")


@pytest.mark.parametrize("step, threshold, spoil", [
    (0.002, 0.45, None),
    (0.001, 2.5, None),
    (0.001, -0.5, None),
    (0.001, 0.45, "nan"),
    (0.001, 0.45, "negative"),
])
def test_threshold_reading_refuses_bad_sweep(step, threshold, spoil):
    gate = np.round(np.arange(0, 1.8 + step / 2, step), 9)
    current = exponential(gate, threshold, 1e-6)
    if spoil == "nan":
        current[100] = math.nan
    if spoil == "negative":
        current[: np.searchsorted(gate, threshold)] = -1e-12
    with pytest.raises(BenchError) as caught:
        stack_bench.constant_current_threshold(gate, current, 1e-6)
    print(caught.value)


# Stacks

def test_stacks_bottom_first():
    setup = config.load()
    found = read_netlist((ROOT / "cells" / "nand3_x1.spice").read_text())
    nand = stack_bench.nand_series(NAND_PORTS, found, setup.settings)
    print(nand.name, nand.sizes, nand.nodes)
    assert nand.sizes == [(1.95, 0.15)] * 3
    assert nand.nodes == ["v(xdut.n2)", "v(xdut.n1)"]
    pull_up = stack_bench.aoi_series("p", 3.53, setup.settings)
    print(pull_up.name, pull_up.sizes, pull_up.lines)
    assert pull_up.name.endswith("B1-A1")
    assert [line.split()[0] for line in pull_up.lines] == ["xapmp1", "xapmp0"]
    assert pull_up.sizes == [(4.59, 0.15)] * 2
    pull_down = stack_bench.aoi_series("n", 3.53, setup.settings)
    assert pull_down.sizes == [(1.3, 0.15)] * 2


# Missing inputs

@pytest.mark.parametrize("module", BENCHES)
def test_missing_header_fails(module, tmp_path):
    result = run_bench(module, bench_environment(tmp_path, SIGNOFF_HEADER=None))
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


@pytest.mark.parametrize("module", BENCHES)
def test_header_file_missing_fails(module, tmp_path):
    result = run_bench(module, bench_environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "absent.spice")))
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


@pytest.mark.parametrize("module", BENCHES)
def test_missing_tables_fail(module, tmp_path):
    (tmp_path / "build").mkdir()
    result = run_bench(module, bench_environment(tmp_path), "--build", str(tmp_path / "build"))
    assert result.returncode != 0
    assert "index.json is missing" in result.stderr


def test_missing_params_fail(tmp_path):
    setup = config.load(root=tmp_path)
    with pytest.raises(BenchError) as caught:
        stack_bench.load_params(setup)
    print(caught.value)
    assert "params.json" in str(caught.value)


# Garbled measurements

def current_run(tmp_path):
    setup = config.load()
    found = read_netlist((ROOT / "cells" / "nand3_x1.spice").read_text())
    stacks = [stack_bench.nand_series(NAND_PORTS, found, setup.settings), stack_bench.aoi_series("n", 3.53, setup.settings),
              stack_bench.aoi_series("p", 3.53, setup.settings)]
    return stack_bench.current_run(context(tmp_path), setup, stacks)


def current_log(run, spoil=None):
    lines = []
    for index in range(run.points):
        lines.append(f"point = {index}")
        lines += [f"{name} = {1e-5 * (index + 1):.9e}" for name in run.point_expected]
    if spoil:
        lines[lines.index(f"{spoil[0]} = {1e-5 * 2:.9e}")] = spoil[1]
    return "\n".join(lines) + "\n"


def test_clean_current_log_is_read(tmp_path):
    run = current_run(tmp_path)
    result = engine.check(run, current_log(run), 0)
    values = tables_bench.point_values(result, run.points, run.point_expected, run.name)
    assert len(values) == 3 and values[1]["s1_id"] == pytest.approx(2e-5)


@pytest.mark.parametrize("garbled", ["s1_id = 2.0.0e-05", "s1_id = nan", "s1_id =", "s1_id = 2e-05 A"])
def test_garbled_current_fails(tmp_path, garbled):
    run = current_run(tmp_path)
    with pytest.raises(SimulationError) as caught:
        engine.check(run, current_log(run, ("s1_id", garbled)), 0)
    print(caught.value)


def test_garbled_point_value_fails():
    result = {"points": {"0": {"s0_id": 1e-5, "s0_n0": math.nan}}}
    with pytest.raises(BenchError):
        tables_bench.point_values(result, 1, ("s0_id", "s0_n0"), "stack currents")
    with pytest.raises(BenchError):
        tables_bench.point_values({"points": {}}, 1, ("s0_id",), "stack currents")


def test_garbled_threshold_sweep_fails(tmp_path):
    setup = config.load()
    device = ("MN0", setup.settings["kit"]["nmos"], False, "w=1.95 l=0.15")
    run, drains = stack_bench.threshold_run(context(tmp_path), setup, device, 0)
    rows = run.files[drains[0]["file"]]
    for drain in drains:
        body = [f"{index * 1e-3:.6e} 0.000000e+00 {index * 1e-9:.6e}" for index in range(rows)]
        if drain is drains[1]:
            body[1234] = "1.234000e+00 0.000000e+00 garbled"
        (tmp_path / drain["file"]).write_text("v(g) v(b) i(vs0)\n" + "\n".join(body) + "\n")
    with pytest.raises(SimulationError) as caught:
        engine.read_data(run, tmp_path)
    print(caught.value)
    assert drains[1]["file"] in str(caught.value)


def test_garbled_table_point_fails(tmp_path):
    setup = config.load()
    kit = setup.settings["kit"]
    device = ("MN0", "Y", "A", "VGND", "VNB", kit["nmos"], {"w": 0.65, "l": 0.15})
    ports = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    run, probes = tables_bench.model_run(context(tmp_path), setup, kit["nmos"], False, "inv_x1", ports, device)
    print(f"{run.name}: {len(probes)} probes, {run.points} points")
    lines = []
    for index in range(run.points):
        lines.append(f"point = {index}")
        lines += [f"{name} = 1.0e-15" for name in run.point_expected]
    engine.check(run, "\n".join(lines), 0)
    lines[5] = lines[5].replace("1.0e-15", "1.0e-1.5")
    with pytest.raises(SimulationError):
        engine.check(run, "\n".join(lines), 0)
