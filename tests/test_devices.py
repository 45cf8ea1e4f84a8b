# Device sweeps and terminal charges

import math
import re

import numpy as np
import pytest

from elkin import config, devices
from elkin.config import ConfigError
from elkin.engine import SimulationError

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture
def setup(tmp_path):
    return config.load(root=tmp_path)


# Threshold crossing

def test_crossing_log_linear():
    gate = np.array([0.30, 0.35, 0.40, 0.45])
    current = np.array([2e-10, 1e-8, 1e-5, 4e-5])
    found = devices.crossing(gate, current, 1e-7, "synthetic")

    # One third of the way up in log current, from 1e-8 to 1e-5 A
    expected = 0.35 + 0.05 * math.log(10) / math.log(1000)
    print(f"crossing {found:.6f} V, hand {expected:.6f} V")
    assert found == pytest.approx(expected, abs=1e-12)

    # Show that linear current would land elsewhere
    linear = 0.35 + 0.05 * (1e-7 - 1e-8) / (1e-5 - 1e-8)
    assert abs(found - linear) > 0.01


def test_crossing_takes_the_first_of_two():
    gate = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    early = devices.crossing(gate, np.array([1e-9, 1e-6, 1e-9, 1e-9, 1e-6, 1e-5]), 1e-7, "early")
    late = devices.crossing(gate, np.array([1e-9, 1e-9, 1e-9, 1e-8, 1e-6, 1e-9]), 1e-7, "late")
    print(f"first crossing {early:.4f} V and {late:.4f} V")
    assert early == pytest.approx(0.1 * 2 / 3, abs=1e-12)
    assert late == pytest.approx(0.35, abs=1e-12)


@pytest.mark.parametrize("current, target, cause", [
    # never crosses, by a hair at the top
    ([1e-9, 1e-8, 1e-7], 1.0000001e-7, "never crosses"),

    # crosses at the first point, exactly and from above
    ([1e-7, 1e-6, 1e-5], 1e-7, "never crosses"),
    ([2e-7, 1e-6, 1e-5], 1e-7, "never crosses"),

    # no positive current below the crossing
    ([0.0, 1e-6, 1e-5], 1e-7, "not positive"),
    ([-1e-9, 1e-6, 1e-5], 1e-7, "not positive"),
])
def test_crossing_refused(current, target, cause):
    with pytest.raises(SimulationError, match=cause) as caught:
        devices.crossing(np.array([0.0, 0.1, 0.2]), np.array(current), target, "synthetic")
    print(caught.value)


def test_crossing_just_above_the_first_point():
    found = devices.crossing(np.array([0.0, 0.1, 0.2]), np.array([1e-7, 1e-6, 1e-5]), 1.0001e-7, "synthetic")
    print(f"crossing {found:.3e} V")
    assert 0 < found < 1e-4


def test_crossing_refuses_nan():
    with pytest.raises(SimulationError, match="not finite") as caught:
        found = devices.crossing(np.array([0.0, 0.1, 0.2]), np.array([1e-9, math.nan, 1e-6]), 1e-7, "synthetic")
        print(f"nan current gave {found}")
    print(caught.value)


def test_crossing_refuses_infinite():
    with pytest.raises(SimulationError, match="not finite") as caught:
        found = devices.crossing(np.array([0.0, 0.1, 0.2]), np.array([1e-9, 1e-8, math.inf]), 1e-7, "synthetic")
        print(f"infinite current gave {found}")
    print(caught.value)


@pytest.mark.parametrize("gate, current", [
    # a bad point past the crossing, which the first crossing alone would never reach
    ([0.0, 0.1, 0.2, 0.3], [1e-9, 1e-6, 1e-5, math.nan]),
    ([0.0, 0.1, 0.2, 0.3], [1e-9, 1e-6, 1e-5, -math.inf]),

    # a gate point that is not finite
    ([0.0, math.nan, 0.2, 0.3], [1e-9, 1e-8, 1e-6, 1e-5]),
    ([0.0, 0.1, 0.2, math.inf], [1e-9, 1e-8, 1e-6, 1e-5]),
])
def test_crossing_refuses_any_value_not_finite(gate, current):
    with pytest.raises(SimulationError, match="not finite") as caught:
        devices.crossing(np.array(gate), np.array(current), 1e-7, "synthetic")
    print(f"{gate}, {current}: {caught.value}")


# Threshold curve

def threshold_sweep(mirrored, number=0):
    """A threshold sweep of one device, exponential in V_GS, written as the deck writes it."""
    sign = -1.0 if mirrored else 1.0
    body = [0.0, 0.1, 0.2]
    gate_steps = devices.axis(0.0, 1.0, 0.01)
    gate = np.tile(gate_steps, len(body))
    bulk = np.repeat(body, len(gate_steps))
    knee = 0.45 + 0.2 * bulk
    current = 1e-7 * np.exp((gate - knee) / 0.04)
    columns = {"v(g)": sign * gate, "v(b)": -sign * bulk, f"i(vs{number})": sign * current}
    return columns, body, gate_steps


@pytest.mark.parametrize("mirrored", [False, True], ids=["nmos", "pmos"])
def test_threshold_curve_against_hand(mirrored):
    columns, body, gate_steps = threshold_sweep(mirrored)
    device = {"model": PMOS if mirrored else NMOS, "w": 2.0, "l": 0.5}

    # The target is 4e-7 A at W/L = 4, so V_T sits at the knee plus 0.04 ln 4
    curve = devices.threshold_curve(columns, 0, device, mirrored, body, gate_steps, 1e-7, "synthetic")
    for vsb, vt in curve:
        expected = 0.45 + 0.2 * vsb + 0.04 * math.log(4)
        print(f"V_SB = {vsb:.1f} V: V_T = {vt:.6f} V, hand {expected:.6f} V")
        assert vt == pytest.approx(expected, abs=1e-9)
    assert [vsb for vsb, _ in curve] == body


def test_threshold_curve_refuses_wrong_blocks():
    columns, body, gate_steps = threshold_sweep(False)
    device = {"model": NMOS, "w": 2.0, "l": 0.5}

    # Swap the last two V_SB blocks
    count = len(gate_steps)
    swapped = {key: np.concatenate((values[:count], values[2 * count:], values[count:2 * count]))
               for key, values in columns.items()}
    with pytest.raises(SimulationError, match="block 1 is not at V_SB = 0.1 V") as caught:
        devices.threshold_curve(swapped, 0, device, False, body, gate_steps, 1e-7, "synthetic")
    print(caught.value)

    # Drop one point
    short = {key: values[:-1] for key, values in columns.items()}
    with pytest.raises(SimulationError, match="holds 302 points, not 303"):
        devices.threshold_curve(short, 0, device, False, body, gate_steps, 1e-7, "synthetic")


# Voltage axis

def test_axis_whole_steps():
    voltages = devices.axis(-0.2, 2.0, 0.05)
    print(f"{len(voltages)} voltages from {voltages[0]} to {voltages[-1]} V")
    assert len(voltages) == 45
    assert voltages[4] == 0.0
    assert voltages[-1] == 2.0


@pytest.mark.parametrize("low, high, step", [
    (0.0, 1.0, 0.3),
    (-0.2, 2.0 + 1e-6, 0.05),
    (-0.2, 2.0 - 1e-6, 0.05),
    (0.0, 0.0, 0.05),
])
def test_axis_refuses_partial_step(low, high, step):
    with pytest.raises(ConfigError, match="not a whole number") as caught:
        devices.axis(low, high, step)
    print(caught.value)


# Terminal charges

AXIS = devices.axis(-0.2, 0.6, 0.1)


def synthetic_grid(capacitances, intrinsic):
    """A table in the sweep's row order, with capacitances and intrinsic charges given as functions."""
    gate = np.repeat(AXIS, len(AXIS))
    drain = np.tile(AXIS, len(AXIS))
    table = {"vgs": gate, "vds": drain}
    for name, function in {**capacitances, **intrinsic}.items():
        table[name] = np.broadcast_to(np.asarray(function(gate, drain), float), gate.shape).copy()
    return table


CONSTANT = {
    "cgso": lambda gate, drain: 2.0e-16,
    "cgdo": lambda gate, drain: 3.0e-16,
    "cgbo": lambda gate, drain: 0.7e-16,
    "capbd": lambda gate, drain: 6.0e-16,
}
ZERO = {name: (lambda gate, drain: 0.0) for name in devices.CHARGES}

# Capacitances linear in their own voltage, so the trapezoid integral is exact
LINEAR = {
    "cgso": lambda gate, drain: 2.0e-16 + 1.0e-16 * gate,
    "cgdo": lambda gate, drain: 3.0e-16 - 0.5e-16 * (gate - drain),
    "cgbo": lambda gate, drain: 0.7e-16,
    "capbd": lambda gate, drain: 6.0e-16 - 1.0e-16 * drain,
}
INTRINSIC = {
    "qg": lambda gate, drain: 1.0e-15 * gate,
    "qd": lambda gate, drain: -0.4e-15 * gate + 0.1e-15 * drain,
    "qs": lambda gate, drain: -0.5e-15 * gate - 0.1e-15 * drain,
    "qb": lambda gate, drain: -0.1e-15 * gate,
}


def hand_charges(kind, vgs, vds):
    vgd = vgs - vds
    if kind == "constant":
        source_overlap, drain_overlap = 2.0e-16 * vgs, 3.0e-16 * vgd
        junction = 6.0e-16 * vds
        intrinsic = (0.0, 0.0, 0.0, 0.0)
    else:
        source_overlap = 2.0e-16 * vgs + 0.5e-16 * vgs ** 2
        drain_overlap = 3.0e-16 * vgd - 0.25e-16 * vgd ** 2
        junction = 6.0e-16 * vds - 0.5e-16 * vds ** 2
        intrinsic = (1.0e-15 * vgs, -0.4e-15 * vgs + 0.1e-15 * vds, -0.5e-15 * vgs - 0.1e-15 * vds, -0.1e-15 * vgs)
    gate_bulk = 0.7e-16 * vgs
    return {"gate_charge": intrinsic[0] + source_overlap + drain_overlap + gate_bulk,
            "drain_charge": intrinsic[1] - drain_overlap + junction,
            "source_charge": intrinsic[2] - source_overlap,
            "bulk_charge": intrinsic[3] - gate_bulk - junction}


@pytest.mark.parametrize("kind", ["constant", "linear"])
def test_terminal_charges_against_hand(kind):
    capacitances, intrinsic = (CONSTANT, ZERO) if kind == "constant" else (LINEAR, INTRINSIC)
    table = synthetic_grid(capacitances, intrinsic)
    charges = devices.terminal_charges(table, AXIS, "synthetic")

    # Print one point where V_GD = -0.2 V and V_GS = 0.3 V
    index = np.nonzero(np.isclose(table["vgs"], 0.3) & np.isclose(table["vds"], 0.5))[0][0]
    hand = hand_charges(kind, 0.3, 0.5)
    for name in devices.TERMINALS:
        print(f"{kind} {name} at V_GS = 0.3 V, V_DS = 0.5 V: {charges[name][index]:.4e} C, "
              f"hand {hand[name]:.4e} C")
        assert charges[name][index] == pytest.approx(hand[name], rel=1e-9, abs=0)

    # Check every grid point, and that the four charges add up to zero
    expected = hand_charges(kind, table["vgs"], table["vds"])
    for name in devices.TERMINALS:
        assert np.allclose(charges[name], expected[name], rtol=1e-9, atol=1e-27), name
    total = sum(charges[name] for name in devices.TERMINALS)
    assert np.max(np.abs(total)) < 1e-27


def test_terminal_charges_catch_swapped_overlaps():
    table = synthetic_grid(CONSTANT, ZERO)
    swapped = dict(table, cgso=table["cgdo"], cgdo=table["cgso"])
    charges = devices.terminal_charges(swapped, AXIS, "synthetic")
    index = np.nonzero(np.isclose(table["vgs"], 0.3) & np.isclose(table["vds"], 0.5))[0][0]
    hand = hand_charges("constant", 0.3, 0.5)
    print(f"swapped overlaps: source {charges['source_charge'][index]:.4e} C against {hand['source_charge']:.4e} C")
    assert abs(charges["source_charge"][index] - hand["source_charge"]) > 0.1 * abs(hand["source_charge"])


@pytest.mark.parametrize("voltages, what", [
    (AXIS + 1e-6, "offset"),
    (np.array([-0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.61]), "unequal"),
])
def test_terminal_charges_refuse_bad_axis(voltages, what):
    table = synthetic_grid(CONSTANT, ZERO)
    with pytest.raises(SimulationError, match="must pass through 0 V in equal steps") as caught:
        devices.terminal_charges(table, voltages, f"{what} axis")
    print(caught.value)


# Grid table

def sweep_columns(model, mirrored, number=1):
    """Two devices' grid vectors as the deck writes them, V_DS inner, in the deck's own polarity."""
    sign = -1.0 if mirrored else 1.0
    gate = np.repeat(AXIS, len(AXIS))
    drain = np.tile(AXIS, len(AXIS))
    instance = f"@m.x{number}.m{model.lower()}"
    columns = {"v(g)": sign * gate, "v(d)": sign * drain, f"i(vs{number})": sign * 1e-4 * gate * drain}
    for position, quantity in enumerate(devices.QUANTITIES):
        columns[f"{instance}[{quantity}]"] = 1e-16 * (position + 1) * (1 + gate)
    for quantity in ("cgso", "cgdo", "cgbo", "capbd", "capbs"):
        columns[f"{instance}[{quantity}]"] = np.full(gate.shape, 1e-16)
    return columns


@pytest.mark.parametrize("mirrored", [False, True], ids=["nmos", "pmos"])
def test_grid_table_frame(mirrored):
    model = PMOS if mirrored else NMOS
    columns = sweep_columns(model, mirrored)

    # Shuffle the rows, which the table must put back in V_GS, V_DS order
    order = np.random.default_rng(7).permutation(len(AXIS) ** 2)
    shuffled = {key: values[order] for key, values in columns.items()}
    table = devices.grid_table(shuffled, 1, {"model": model, "w": 1.0}, mirrored, AXIS, "synthetic")
    assert np.array_equal(table["vgs"], np.repeat(AXIS, len(AXIS)))
    assert np.array_equal(table["vds"], np.tile(AXIS, len(AXIS)))

    # Currents and voltages turn to the n-type frame, charges keep their sign
    index = np.nonzero(np.isclose(table["vgs"], 0.4) & np.isclose(table["vds"], 0.2))[0][0]
    print(f"{model}: id {table['id'][index]:.3e} A, qg {table['qg'][index]:.3e} C at frame V_GS 0.4 V, V_DS 0.2 V")
    assert table["id"][index] == pytest.approx(1e-4 * 0.4 * 0.2, rel=1e-9, abs=0)
    assert table["qg"][index] == pytest.approx(1e-16 * 1 * 1.4, rel=1e-9, abs=0)
    assert set(devices.COLUMNS) <= set(table)


def test_grid_table_refuses_missing_rows_and_vectors():
    columns = sweep_columns(NMOS, False)
    device = {"model": NMOS, "w": 1.0}
    short = {key: values[:-1] for key, values in columns.items()}
    with pytest.raises(SimulationError, match="does not cover the grid") as caught:
        devices.grid_table(short, 1, device, False, AXIS, "synthetic")
    print(caught.value)
    missing = {key: values for key, values in columns.items() if not key.endswith("[capbd]")}
    with pytest.raises(SimulationError, match=r"no vector @m.x1.msky130_fd_pr__nfet_01v8\[capbd\]") as caught:
        devices.grid_table(missing, 1, device, False, AXIS, "synthetic")
    print(caught.value)


# Sweep decks

def deck_devices(deck):
    """Model, width and length of every device line of a device deck."""
    found = []
    for line in deck.splitlines():
        match = re.match(r"^x\d+\s+\S+\s+g\s+0\s+b\s+(\S+)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            found.append((match[1], float(match[2]), float(match[3])))
    return found


def test_sweep_decks_hold_every_width(setup):
    sweep = devices.Sweep(setup)
    options = setup.settings["devices"]
    decks = sweep.decks()
    lengths = options["lengths_um"]
    groups = -(-len(lengths) // devices.LENGTHS_PER_DECK)
    print(f"{len(decks)} device decks for {len(lengths)} lengths, {devices.LENGTHS_PER_DECK} a deck")
    assert len(decks) == 2 * groups

    reference = []
    swept = {False: [], True: []}
    for run, listed, mirrored in decks:
        found = deck_devices(run.deck)
        model = PMOS if mirrored else NMOS
        own = [(width, length) for name, width, length in found if name == model]
        extra = [(name, width, length) for name, width, length in found if name != model]
        group = sorted({length for _, length in own})
        print(f"{run.name}: lengths {group}, {len(own)} sizes, others {extra}")
        assert len(group) <= devices.LENGTHS_PER_DECK
        assert own == [(width, length) for length in group for width in options["widths_um"]]
        assert len(found) == len(listed)
        assert run.deck.count("\ndc vds ") == 1
        points = round((setup.corner.vdd + 2 * options["margin_v"]) / options["step_v"]) + 1
        assert run.files["grid.txt"] == points * points
        swept[mirrored].extend(group)
        reference.extend((mirrored, *item) for item in extra)

    # Every length once per model, and the standard PMOS once, at 7/0.15 um in a PMOS deck
    assert swept[False] == lengths and swept[True] == lengths
    assert reference == [(True, "sky130_fd_pr__pfet_01v8", 7.0, 0.15)]


def test_sweep_of_fewer_sizes_takes_the_wider_decks(setup):
    fewer = config.load(root=setup.root)
    fewer.settings["devices"]["lengths_um"] = [0.15, 0.5]
    wider = devices.Sweep(setup).sizes()
    sizes = devices.Sweep(fewer).sizes()
    print(f"{len(sizes)} sizes inside the {len(wider)} of the configured sweep")
    assert sizes < wider
    assert {length for _, _, length in sizes} == {0.15, 0.5}

    # Refuse decks that lack one of the sizes, before anything is simulated
    fewer.settings["devices"]["lengths_um"] = [0.15, 0.2]
    with pytest.raises(ConfigError, match="hold no sky130_fd_pr__nfet_01v8 W = 0.42 L = 0.2 um") as caught:
        devices.Sweep(fewer).run(None, decks=devices.Sweep(setup).decks())
    print(caught.value)


@pytest.mark.parametrize("extra, refused", [(0, False), (1, True)])
def test_sweep_refuses_a_deck_line_past_the_checked_length(setup, monkeypatch, extra, refused):
    longest = max(len(line) for run, _, _ in devices.Sweep(setup).decks() for line in run.deck.splitlines())
    monkeypatch.setattr(devices, "LONGEST_LINE", longest - extra)
    print(f"longest deck line {longest} characters against a limit of {longest - extra}")
    if refused:
        with pytest.raises(ConfigError, match=f"deck line of {longest} characters") as caught:
            devices.Sweep(setup).decks()
        print(caught.value)
    else:
        assert devices.Sweep(setup).decks()
    assert longest <= 34000


@pytest.mark.parametrize("width", [0.4199, 0.0])
def test_sweep_refuses_narrow_width(setup, width):
    setup.settings["devices"]["widths_um"] = [width] + setup.settings["devices"]["widths_um"][1:]
    with pytest.raises(ConfigError, match="below 0.42 um") as caught:
        devices.Sweep(setup)
    print(caught.value)


def test_sweep_takes_minimum_width(setup):
    setup.settings["devices"]["widths_um"] = [0.42, 1.0]
    lengths = setup.settings["devices"]["lengths_um"]
    print(f"widths 0.42 and 1 um at {len(lengths)} lengths")
    decks = devices.Sweep(setup).decks()
    assert len(decks) == 2 * -(-len(lengths) // devices.LENGTHS_PER_DECK)
    assert {width for run, _, mirrored in decks for name, width, _ in deck_devices(run.deck)
            if name == (PMOS if mirrored else NMOS)} == {0.42, 1.0}


def test_sweep_grid_holds_the_bin_edges(setup):
    options = setup.settings["devices"]
    print(f"widths {options['widths_um']} um, lengths {options['lengths_um']} um")
    assert {0.55, 1, 3, 5, 7} <= set(options["widths_um"])
    assert {0.18, 0.25, 0.5, 1} <= set(options["lengths_um"])
    assert set(setup.settings["mu"]["widths_um"]) <= set(options["widths_um"])
    assert setup.settings["cells"]["unit_width_um"] in options["widths_um"]
    assert options["widths_um"] == sorted(options["widths_um"])
    assert options["lengths_um"] == sorted(options["lengths_um"])


@pytest.mark.parametrize("body", [[0.1, 0.2, 0.3], [0.0, 0.1, 0.3], [0.0, 0.1], [0.0, -0.1, -0.2]])
def test_sweep_refuses_uneven_body_steps(setup, body):
    setup.settings["devices"]["body_vsb_v"] = body
    with pytest.raises(ConfigError, match="body_vsb_v") as caught:
        devices.Sweep(setup)
    print(f"{body}: {caught.value}")


@pytest.mark.parametrize("top, refused", [(1.6, False), (1.7, True)])
def test_sweep_keeps_body_below_vdd(setup, top, refused):
    setup.settings["devices"]["body_vsb_v"] = [round(0.1 * step, 9) for step in range(int(round(top / 0.1)) + 1)]
    print(f"V_SB up to {top} V at VDD = {setup.corner.vdd} V")
    if not refused:
        devices.Sweep(setup)
        return
    with pytest.raises(ConfigError, match="reaches 1.7 V, above VDD - 0.2 V = 1.6 V") as caught:
        devices.Sweep(setup)
    print(caught.value)


def test_unknown_kit():
    with pytest.raises(ConfigError, match="unknown kit 'nokit'") as caught:
        config.load("nokit")
    print(caught.value)


@pytest.mark.parametrize("span, refused", [([0.2, 1.8], False), ([0.0, 2.5], False), ([-0.005, 1.8], True),
                                           ([1.0, 1.0], True), ([1.8, 0.2], True), ([0.2, 1.8025], True)])
def test_sweep_threshold_gate_span(setup, span, refused):
    setup.settings["devices"]["threshold_gate_v"] = span
    print(f"threshold sweep gate span {span} V")
    if not refused:
        sweep = devices.Sweep(setup)
        assert sweep.gate_steps[0] == pytest.approx(span[0]) and sweep.gate_steps[-1] == pytest.approx(span[1])
        swept = re.findall(r"^dc vgs (\S+) (\S+) (\S+) vsb", sweep.decks()[0][0].deck, re.M)
        step = setup.settings["devices"]["threshold_step_v"]
        assert swept and all([float(value) for value in line] == pytest.approx([*span, step]) for line in swept)
        return
    with pytest.raises(ConfigError) as caught:
        devices.Sweep(setup)
    print(caught.value)
