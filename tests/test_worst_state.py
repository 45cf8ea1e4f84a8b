# Slowest side state per grid point

import numpy as np
import pytest

from elkin.views import worst_state

# State 0 is slower on the diagonal and state 1 off it
DELAYS = [
    [[0.30, 0.20], [0.10, 0.40]],
    [[0.25, 0.35], [0.15, 0.38]],
]

# Each chosen state has the smaller slew at some points
SLEWS = [
    [[0.05, 0.90], [0.80, 0.06]],
    [[0.70, 0.08], [0.09, 0.60]],
]

WORST_DELAY = [[0.30, 0.35], [0.15, 0.40]]
WORST_SLEW = [[0.05, 0.08], [0.09, 0.06]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_picks_greater_delay_with_its_own_slew(order):
    delays = [DELAYS[index] for index in order]
    slews = [SLEWS[index] for index in order]
    delay, slew = worst_state(delays, slews)
    print(f"order {order}: delay {delay.tolist()}, slew {slew.tolist()}")
    assert delay.tolist() == WORST_DELAY
    assert slew.tolist() == WORST_SLEW
    assert np.all(slew < np.max(slews, axis=0))


def test_single_state_passes_through():
    delay, slew = worst_state(DELAYS[:1], SLEWS[:1])
    assert delay.tolist() == DELAYS[0]
    assert slew.tolist() == SLEWS[0]


@pytest.mark.parametrize("delays, slews", [
    (DELAYS, SLEWS[:1]),
    (DELAYS, [[row[:1] for row in table] for table in SLEWS]),
    (DELAYS[0], SLEWS[0]),
])
def test_mismatched_shapes(delays, slews):
    with pytest.raises(ValueError, match="equal stacks"):
        worst_state(delays, slews)


def test_empty_stack():
    with pytest.raises(ValueError, match="equal stacks"):
        worst_state(np.empty((0, 2, 2)), np.empty((0, 2, 2)))
