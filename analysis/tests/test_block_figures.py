import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_figures  # noqa: E402

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "quantizer"


def cycle(excess, trip, slope, decision=None, comparator=0, state=0):
    # latch response grows with time and with the overdrive (excess - trip)
    growth = block_figures.READ_NS / block_figures.READ_NS[-1]
    return {"latch": excess, "gate": 0.0, "response": slope * growth * (excess - trip),
            "decision": excess > trip if decision is None else decision,
            "comparator": comparator, "state": state}


def recorded(name):
    record = json.loads((CASES / name).read_text())
    if record["read_ns"] != [round(float(t), 4) for t in block_figures.READ_NS]:
        raise ValueError(f"{name}: read times differ from READ_NS")
    return [dict(row, response=np.array(row["response"])) for row in record["cycles"]]


# TRIP POINT

@pytest.mark.parametrize("trip", [-0.0042, 0.0013])
def test_bracketing_cycles_give_the_trip_in_either_order(trip):
    below = cycle(trip - 0.003, trip, 30.0)
    above = cycle(trip + 0.0005, trip, 30.0)
    for first, second in ((below, above), (above, below)):
        found, _, bounded = block_figures.trip_point(first, second)
        assert found == pytest.approx(trip, abs=1e-6)
        assert not bounded


def test_cycles_that_decide_alike_fail():
    with pytest.raises(block_figures.FiguresError, match="alike"):
        block_figures.trip_point(cycle(-0.0025, -0.005, 30.0), cycle(-0.002, -0.005, 30.0))


def test_recorded_cycles_that_decide_alike_fail():
    # ss_hot sample 6, comparator 1, the deck before reset and bracketing: both cycles high,
    # 0.46 mV apart, where the old fallback read -19.25 mV
    first, second = recorded("alike_ss_hot_6.json")
    assert first["decision"] == second["decision"]
    with pytest.raises(block_figures.FiguresError, match="alike"):
        block_figures.trip_point(first, second)


def test_recorded_bracket_gives_its_trip():
    # the same comparator after reset and six settled cycles: 4.5 mV below its tap decides low,
    # on its tap high, and the secant reads -3.79 mV
    rows = recorded("bracket_ss_hot_6.json")
    low, high = block_figures.bracket(rows)
    trip, _, bounded = block_figures.trip_point(low, high)
    assert low["latch"] - low["gate"] < trip < high["latch"] - high["gate"]
    assert not bounded
    assert trip == pytest.approx(-0.00379, abs=2e-5)


def test_secant_extrapolated_beyond_twice_its_span_fails():
    # decisions apart, but both responses low and nearly equal: the root lies far above
    below = cycle(-0.0010, 0.0, 30.0)
    above = dict(cycle(-0.0009, 0.0, 30.0), decision=True)
    above["response"] = below["response"] * 0.9
    with pytest.raises(block_figures.FiguresError, match="extrapolated"):
        block_figures.trip_point(below, above)


def test_secant_just_outside_its_bracket_takes_the_nearer_end():
    below = cycle(-0.0010, -0.0005, 30.0)
    above = dict(cycle(-0.0008, -0.0005, 30.0), decision=True)
    trip, _, bounded = block_figures.trip_point(below, above)
    assert bounded
    assert trip == pytest.approx(-0.0008)
    # figures.json takes the count of such trips
    assert json.dumps({"offsets_bounded": 0 + bounded}) == '{"offsets_bounded": 1}'


def test_cycle_without_decision_fails():
    broken = cycle(-0.001, 0.0, 30.0)
    del broken["decision"]
    with pytest.raises(block_figures.FiguresError):
        block_figures.trip_point(broken, cycle(0.001, 0.0, 30.0))


def test_bracket_takes_the_tightest_pair_in_any_order():
    rows = [cycle(e, 0.0002, 30.0) for e in (-0.004, -0.0001, 0.003, 0.0009)]
    for ordered in (rows, rows[::-1]):
        low, high = block_figures.bracket(ordered)
        assert low["latch"] == -0.0001
        assert high["latch"] == 0.0009


def test_threshold_position_between_the_bracket_inputs():
    # latch = 0.127 x + 0.002 near x = -0.3, gate -38.4 mV, trip -1 mV: x = -0.3254
    low = {"x": -0.33, "latch": 0.127 * -0.33 + 0.002, "gate": -0.0384}
    high = {"x": -0.32, "latch": 0.127 * -0.32 + 0.002, "gate": -0.0384}
    x = block_figures.threshold_position(low, high, -0.001, -0.0384)
    assert x == pytest.approx((-0.0384 - 0.001 - 0.002) / 0.127)
    moved = block_figures.threshold_position(low, high, -0.001, -0.0384 + 0.000127)
    assert moved == pytest.approx(x + 0.001)


def test_bracket_with_one_side_only_fails():
    with pytest.raises(block_figures.FiguresError):
        block_figures.bracket([cycle(e, 0.01, 30.0) for e in (-0.002, 0.001)])


# COMPARATOR AND THRESHOLD PARTS

def positions_of(comparator, thresholds):
    return {(state, k): thresholds[(k + state) % 8] + comparator[k] for state in (0, 1) for k in range(8)}


def test_parts_of_known_errors():
    nominal = np.array([block_figures.ideal_threshold(j) for j in range(8)])
    comparator = np.array([0.01, -0.02, 0.005, 0.0, 0.03, -0.01, -0.025, 0.02])
    comparator -= comparator.mean()
    residue = np.array([0.002, -0.001, 0.0, 0.003, -0.002, 0.001, 0.0, -0.001])
    residue -= (residue @ nominal) / (nominal @ nominal) * nominal
    residue += 0.004
    parts = block_figures.split_thresholds(positions_of(comparator, 1.03 * nominal + residue))
    assert parts["tap_scale"] == pytest.approx(1.03, abs=1e-9)
    assert parts["comparator_error_v"] == pytest.approx(list(comparator), abs=1e-9)
    assert parts["threshold_error_v"] == pytest.approx(list(residue), abs=1e-9)
    assert parts["closure_v"] == pytest.approx(0.0, abs=1e-9)


def test_common_shift_goes_to_the_thresholds():
    nominal = np.array([block_figures.ideal_threshold(j) for j in range(8)])
    parts = block_figures.split_thresholds(positions_of(np.full(8, 0.007), nominal))
    assert parts["comparator_error_v"] == pytest.approx([0.0] * 8, abs=1e-12)
    assert parts["threshold_error_v"] == pytest.approx([0.007] * 8, abs=1e-12)


def test_readings_of_one_state_leave_the_parts_open():
    positions = {(0, k): block_figures.ideal_threshold(k) for k in range(8)}
    with pytest.raises(block_figures.FiguresError):
        block_figures.split_thresholds(positions)


# ROTATION RESIDUAL AND SUMMER

def test_rotation_residual_of_a_known_move():
    before = np.array([-89.0, -64.0, -38.0, -13.0, 13.0, 38.0, 64.0, 89.0]) * 1e-3
    settled = np.roll(before, -1)
    moved = settled + 0.05 * (before - settled)
    assert block_figures.rotation_residual(before, moved, settled) == pytest.approx(0.05)


def test_rotation_residual_without_a_move_fails():
    gates = np.linspace(-0.09, 0.09, 8)
    with pytest.raises(block_figures.FiguresError):
        block_figures.rotation_residual(gates, gates, gates)


def summer_rows(gain, weights, dither, intercept):
    inputs = [(-0.7, 0, 0, 0), (0.4, 0.1, 0, 1), (0.1, -0.1, 0.2, 0), (0.2, 0, -0.2, 1),
              (-0.5, 0, 0, 0), (0.3, 0, 0, 0)]
    return [{"x": x, "v1": v1, "v2": v2, "dither": d,
             "latch": gain * (x + weights[0] * v1 + weights[1] * v2 + dither * d) + intercept}
            for x, v1, v2, d in inputs]


def test_summer_fit_of_known_weights():
    fit = block_figures.summer_fit(summer_rows(0.127, (3.08, 0.96), 0.0248, 1e-4))
    assert fit["gain"] == pytest.approx(0.127)
    assert fit["weights"] == pytest.approx([1.0, 3.08, 0.96])
    assert fit["dither"] == pytest.approx(0.0248)
    assert fit["intercept"] == pytest.approx(1e-4)


def test_summer_fit_without_v2_moved_fails():
    rows = [dict(row, v2=0.0) for row in summer_rows(0.127, (3.0, 1.0), 0.025, 0.0)]
    with pytest.raises(block_figures.FiguresError, match="v2"):
        block_figures.summer_fit(rows)


# RUN SCHEDULE

def test_schedule_of_the_run():
    text = "\n".join(f"cycle {m} {m % 8} {int(m >= 22)}" for m in range(block_figures.STATIC_CYCLES))
    schedule = block_figures.run_schedule("place 3 comparator 1 target 0.1\n" + text)
    assert schedule[21] == (5, 0) and schedule[22] == (6, 1)


@pytest.mark.parametrize("text", ["", "cycle 0 0 0\ncycle 2 0 0", "cycle 0 zero 0"])
def test_missing_or_garbled_schedule_fails(text):
    with pytest.raises(block_figures.FiguresError):
        block_figures.run_schedule(text)
