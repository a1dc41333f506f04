import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import replay  # noqa: E402
from decimation import RecordError  # noqa: E402
from modulator_post import WARM_UP, MEASURED  # noqa: E402

VDD = 1.8
CYCLE = 50e-9
CYCLES = WARM_UP + MEASURED + 4


def synthetic_record(cycles=CYCLES):
    """clk_out high from 5 to 30 ns of each cycle; codes change as it rises, v1 and v2 in phase 2."""
    time = np.arange(0, (cycles + 1) * CYCLE, 0.1e-9)
    cycle = np.floor(time / CYCLE).astype(int)
    phase = time - cycle * CYCLE
    rng = np.random.default_rng(3)
    codes = rng.integers(0, 9, cycles + 2)
    v1 = rng.uniform(-0.2, 0.2, cycles + 2)
    v2 = rng.uniform(-0.2, 0.2, cycles + 2)
    record = {
        "time": time,
        "clk_out": np.where((phase > 5e-9) & (phase < 30e-9), VDD, 0.0),
        "rst_n": np.where(time > 2e-9, VDD, 0.0),
        "input": 0.4 * np.sin(2 * np.pi * time / (cycles * CYCLE)),
        # the register takes code[m] at the rising edge of cycle m
        **{f"code{bit}": np.where((codes[cycle] >> bit) & 1 & (phase > 5e-9), VDD, 0.0)
           + np.where((codes[cycle - 1] >> bit) & 1 & (phase <= 5e-9), VDD, 0.0) for bit in range(4)},
        # v1 and v2 take their value of cycle m at 32 ns, after the sampling edge at 30 ns
        "v1": np.where(phase > 32e-9, v1[cycle], v1[cycle - 1]),
        "v2": np.where(phase > 32e-9, v2[cycle], v2[cycle - 1]),
    }
    return record, codes, v1, v2


def test_states_align_code_with_its_input():
    record, codes, v1, v2 = synthetic_record()
    states = replay.states(record, VDD)
    # first edge after reset is cycle 0's at 30 ns; the decision on x[n] is read in cycle n + 1
    assert np.array_equal(states["code"][:20], codes[1:21])
    assert np.allclose(states["v1"][:20], v1[np.arange(20) - 1])
    assert np.allclose(states["v2"][:20], v2[np.arange(20) - 1])
    edges = 30e-9 + CYCLE * np.arange(20)
    assert np.allclose(states["x"][:20], 0.4 * np.sin(2 * np.pi * edges / (CYCLES * CYCLE)), atol=1e-4)


def test_truncated_record_fails():
    record, *_ = synthetic_record(WARM_UP + MEASURED - 10)
    with pytest.raises(RecordError, match="truncated"):
        replay.states(record, VDD)


def test_garbled_states_fail(tmp_path):
    record, *_ = synthetic_record()
    states = replay.states(record, VDD)
    states["v1"][40] = np.nan
    with pytest.raises(RecordError, match="not a number"):
        replay.check_states(states)
    states = replay.states(record, VDD)
    states["code"][40] = 9
    with pytest.raises(RecordError, match="outside 0 to 8"):
        replay.check_states(states)
    path = tmp_path / "states.txt"
    path.write_text("x code v1\n0 1 0\n")
    with pytest.raises(RecordError, match="columns"):
        replay.load(path)


# REPLAY OF THE TT RECORD
# tests/cases/replay_tt.* hold the states of the whole-circuit run at tt and that run's block
# figures (make replay-record); the bounds are the project rows' own.
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
ROWS = {"replay_v1": "v1_residual_mv", "replay_v2": "v2_residual_mv", "replay_outside": "outside_pct"}


def bounds():
    import tomllib
    configuration = tomllib.loads((CASES.parent.parent / "signoff" / "shimra.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    return {figure: rows[name]["max"] for name, figure in ROWS.items()}


def replayed(tmp_path, change=None):
    blocks = json.loads((CASES / "replay_tt.json").read_text())
    if change:
        change(blocks)
    return replay.figures(blocks, replay.load(CASES / "replay_tt.txt"), tmp_path)


def failing(figures):
    return sorted(name for name, bound in bounds().items() if not figures[name] <= bound)


def test_measured_parameters_pass(tmp_path):
    assert failing(replayed(tmp_path)) == []


def test_c_int1_one_unit_large_fails(tmp_path):
    # twelve units become thirteen: the transient figure would read c1 x 12/13
    def change(blocks):
        blocks["c1"] *= 12 / 13
    assert "v1_residual_mv" in failing(replayed(tmp_path, change))


def test_c_s2_one_unit_small_fails(tmp_path):
    # three units become two
    def change(blocks):
        blocks["c2"] *= 2 / 3
    assert "v2_residual_mv" in failing(replayed(tmp_path, change))


def test_a1_low_fails(tmp_path):
    def change(blocks):
        blocks["summer_weights"][1] *= 0.8
    assert "outside_pct" in failing(replayed(tmp_path, change))


def test_a2_high_fails(tmp_path):
    def change(blocks):
        blocks["summer_weights"][2] *= 1.5
    assert "outside_pct" in failing(replayed(tmp_path, change))


def test_ideal_loop_fails_where_the_agreement_row_passes(tmp_path):
    # the locked agreement row reads the ideal loop as it reads the model; the replay does not
    import model_run
    assert failing(replay.figures(model_run.ideal(), replay.load(CASES / "replay_tt.txt"), tmp_path))
