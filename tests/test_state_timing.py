# Timing groups for each side state

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from elkin import cells, views
from elkin.config import ConfigError
from elkin.liberty import read_header, write_library
from elkin.verilog import specify_delays
from test_liberty import CORNER, NOTE, kit_liberty

CASES = Path(__file__).parent / "cases" / "liberty"
BOUND = {"bound_pct": 5.0, "bound_ps": 2.0}
SLEWS = [0.01, 0.5]
LOADS = [0.001, 0.05]
SELECT_HIGH = (("A0", 0), ("A1", 1))
SELECT_LOW = (("A0", 1), ("A1", 0))


def tables(base, scale):
    return (np.asarray(base) * scale).tolist()


def mux_states(high_scale, low_scale, base=((0.100, 0.120), (0.140, 0.160))):
    """S of mux2_x1 at its two side states, one positive and one negative, with delays scaled from base."""
    slew = [[0.05, 0.06], [0.07, 0.08]]
    return {
        SELECT_HIGH: {"rise": (tables(base, high_scale), slew, "rise"), "fall": (tables(base, high_scale), slew, "fall")},
        SELECT_LOW: {"rise": (tables(base, low_scale), slew, "fall"), "fall": (tables(base, low_scale), slew, "rise")},
    }


def slowest_group(by_state):
    group = {"related_pin": "S", "timing_sense": "non_unate", "index_1": SLEWS, "index_2": LOADS}
    for edge in ("rise", "fall"):
        delay, slew = views.worst_state([state[edge][0] for state in by_state.values()],
                                        [state[edge][1] for state in by_state.values()])
        group[f"cell_{edge}"] = delay.tolist()
        group[f"{edge}_transition"] = slew.tolist()
    return group


def split(by_state):
    return views.state_groups(cells.topology("mux2_x1"), slowest_group(by_state), by_state, BOUND)


# Which pins get a group per state

@pytest.mark.parametrize("high, low", [(1.0, 1.0501), (1.0501, 1.0)])
def test_states_apart_just_past_the_bound_are_split_in_either_order(high, low):
    groups = split(mux_states(high, low))
    for group in groups:
        print(f"{group['when']}: {group['timing_sense']}, sdf_cond {group['sdf_cond']}, cell_rise {group['cell_rise']}")
    assert [group["when"] for group in groups] == ["!A0&A1", "A0&!A1"]
    assert [group["timing_sense"] for group in groups] == ["positive_unate", "negative_unate"]
    assert groups[0]["sdf_cond"] == "A0 == 1'b0 && A1 == 1'b1"
    assert np.allclose(groups[0]["cell_rise"], tables(((0.100, 0.120), (0.140, 0.160)), high))
    assert np.allclose(groups[1]["cell_fall"], tables(((0.100, 0.120), (0.140, 0.160)), low))


@pytest.mark.parametrize("high, low", [(1.0, 1.0499), (1.0499, 1.0)])
def test_states_within_the_bound_keep_the_slowest_group(high, low):
    groups = split(mux_states(high, low))
    print(groups[0]["cell_rise"])
    assert len(groups) == 1 and "when" not in groups[0]
    assert groups[0]["timing_sense"] == "non_unate"
    assert np.allclose(groups[0]["cell_rise"], tables(((0.100, 0.120), (0.140, 0.160)), max(high, low)))


@pytest.mark.parametrize("excess, apart", [(0.0019, False), (0.0021, True)])
def test_the_two_picosecond_floor_just_past_its_limit(excess, apart):
    base = ((0.020, 0.021), (0.022, 0.023))
    states = mux_states(1.0, 1.0, base)
    slower = (np.asarray(base) + excess).tolist()
    states[SELECT_LOW] = {edge: (slower, delay[1], delay[2]) for edge, delay in states[SELECT_LOW].items()}
    groups = split(states)
    print(f"{excess * 1e3:.1f} ps apart: {len(groups)} groups")
    assert (len(groups) == 2) is apart


def test_a_state_with_one_output_edge_is_refused():
    states = mux_states(1.0, 2.0)
    group = slowest_group(states)
    del states[SELECT_LOW]["fall"]
    with pytest.raises(ConfigError, match="has arcs to rise only") as caught:
        views.state_groups(cells.topology("mux2_x1"), group, states, BOUND)
    print(caught.value)


def test_one_state_keeps_its_group():
    states = mux_states(1.0, 2.0)
    del states[SELECT_LOW]
    assert split(states) == [slowest_group(states)]


# Liberty and Verilog

def synthetic_cells():
    return json.loads((CASES / "synthetic_cells.json").read_text())["cells"]


def nand3_by_state(*changes):
    """The synthetic nand3_x1 with its A arc written once for B high and once for B low."""
    found = synthetic_cells()
    nand3 = found[1]
    arc = nand3["timing"][0]
    high, low = copy.deepcopy(arc), copy.deepcopy(arc)
    high.update(when="B", sdf_cond="B == 1'b1")
    low.update(when="!B", sdf_cond="B == 1'b0")
    low["cell_rise"] = tables(arc["cell_rise"], 2.0)
    nand3["timing"][0:1] = [high, low]
    for change in changes:
        change(nand3["timing"])
    return found


def write(tmp_path, found):
    path = tmp_path / "elkin_tt.lib"
    write_library(path, read_header(kit_liberty()), CORNER, found, NOTE)
    return path


def test_groups_of_each_state_are_written_with_their_conditions(tmp_path):
    path = write(tmp_path, nand3_by_state())
    cell = parse_liberty(path.read_text()).get_groups("cell", "nand3_x1")[0]
    groups = [group for group in cell.get_groups("pin", "Y")[0].get_groups("timing")
              if str(group["related_pin"]).strip('"') == "A"]
    found = [(str(group["when"]).strip('"'), str(group["sdf_cond"]).strip('"')) for group in groups]
    print(found)
    assert found == [("B", "B == 1'b1"), ("!B", "B == 1'b0")]
    assert groups[1].get_groups("cell_rise")[0].get_array("values")[0][0] == pytest.approx(
        2 * groups[0].get_groups("cell_rise")[0].get_array("values")[0][0])

    # Read it with OpenSTA, which must not complain
    assert shutil.which("sta"), "sta is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)


def _overlap(timing):
    timing[1]["when"] = "B&C"


def _no_when(timing):
    del timing[1]["when"]


def _own_pin(timing):
    timing[1]["when"] = "!B&!A"


def _no_sdf_cond(timing):
    del timing[1]["sdf_cond"]


def _quoted_sdf_cond(timing):
    timing[1]["sdf_cond"] = 'B == "0"'


@pytest.mark.parametrize("change, message", [
    (_overlap, "overlaps the group"),
    (_no_when, "each needs a when"),
    (_own_pin, "names its own related_pin"),
    (_no_sdf_cond, "has no sdf_cond"),
    (_quoted_sdf_cond, "is not an SDF condition"),
])
def test_state_groups_that_clash_or_lack_a_condition_are_refused(tmp_path, change, message):
    with pytest.raises(ValueError, match=message) as caught:
        write(tmp_path, nand3_by_state(change))
    print(caught.value)
    assert not (tmp_path / "elkin_tt.lib").exists()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_verilog_path_takes_the_slowest_state_in_either_order(order):
    found = nand3_by_state()[1]
    found["timing"][0:2] = [found["timing"][index] for index in order]
    delays = {pin: (rise, fall) for pin, rise, fall in specify_delays(found)}
    middle = found["timing"][order.index(1)]["cell_rise"]
    print(delays["A"])
    assert list(delays) == ["A", "B", "C"]
    assert delays["A"][0] == pytest.approx(middle[len(middle) // 2][len(middle[0]) // 2])
