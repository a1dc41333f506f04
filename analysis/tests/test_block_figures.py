import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_figures  # noqa: E402


def cycle(excess, trip, slope, decision=None):
    # latch response grows with time and with the overdrive (excess - trip)
    growth = block_figures.READ_NS / block_figures.READ_NS[-1]
    return {"latch": excess, "gate": 0.0, "response": slope * growth * (excess - trip),
            "decision": excess > trip if decision is None else decision}


@pytest.mark.parametrize("trip", [-0.0042, 0.0013])
def test_secant_finds_the_trip_from_either_side(trip):
    first = cycle(trip - 0.003, trip, 30.0)
    second = cycle(trip + 0.0005, trip, 30.0)
    found, _ = block_figures.trip_point(first, second)
    assert found == pytest.approx(trip, abs=1e-6)


def test_two_cycles_at_one_input_give_no_secant():
    assert block_figures.trip_point(cycle(-0.0025, -0.005, 30.0), cycle(-0.0025, -0.005, 30.0)) is None


def test_extrapolation_takes_the_median_slope():
    slopes = [cycle(0.001, 0.0, slope)["response"] / 0.001 for slope in (25.0, 30.0, 90.0)]
    second = cycle(-0.0025, -0.0040, 30.0)
    assert block_figures.extrapolated_trip(second, slopes) == pytest.approx(-0.0040, abs=1e-6)


def test_extrapolation_without_slopes_fails():
    with pytest.raises(block_figures.FiguresError):
        block_figures.extrapolated_trip(cycle(-0.0025, -0.004, 30.0), [])
