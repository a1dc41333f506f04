#!/usr/bin/env python3
"""One-step replay of a whole-circuit record through the model's integrator equations.

usage: replay.py RECORD FIGURES OUT   writes the states of RECORD (modulator.txt, tt) at the
                                     sampling instants to OUT.txt, one row a cycle (x, code, v1,
                                     v2), and the block figures FIGURES of the same corner to
                                     OUT.json

Each cycle starts from the circuit's own v1 and v2, takes its sampled input and its code, and the
model predicts v1 and v2 one cycle later. The residuals against the circuit and the share of
codes outside the model's decision interval tie the model to the transistors, where the locked
agreement row, which compares decimated outputs, passes an ideal loop as readily.
"""
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
from decimation import RecordError  # noqa: E402
from modulator_post import WARM_UP, MEASURED, read_codes, read_record, sampling_edges  # noqa: E402

COLUMNS = ("x", "code", "v1", "v2")
# v1 and v2 are held in phase 1. Read them 2 ns before clk_out falls: p1 falls ahead of clk_out, and
# at tt its switching already moves v1 by 2.6 mV 0.3 ns before the edge.
HOLD_READ_S = 2e-9


def states(record, vdd):
    """x[n], code[n] (the decision on x[n]), v1[n] and v2[n] at the sampling instants after reset."""
    time = record["time"]
    threshold = vdd / 2
    edges, _ = sampling_edges(record, threshold, WARM_UP + MEASURED + 2)
    # the code read in cycle n + 1 answers the input sampled in cycle n
    codes = read_codes(record, edges, threshold)
    return {
        "x": np.interp(edges[:-1], time, record["input"]),
        "code": codes[1:].astype(int),
        "v1": np.interp(edges[:-1] - HOLD_READ_S, time, record["v1"]),
        "v2": np.interp(edges[:-1] - HOLD_READ_S, time, record["v2"]),
    }


def check_states(states_):
    lengths = {len(np.asarray(states_.get(name, []))) for name in COLUMNS}
    if len(lengths) != 1 or lengths.pop() < WARM_UP + MEASURED + 1:
        raise RecordError(f"states need {' '.join(COLUMNS)} of equal length, at least {WARM_UP + MEASURED + 1} cycles")
    for name in COLUMNS:
        if not np.all(np.isfinite(states_[name])):
            raise RecordError(f"states: {name} holds a value that is not a number")
    codes = np.asarray(states_["code"])
    if np.any((codes < 0) | (codes > 8) | (codes != np.round(codes))):
        raise RecordError("states: a code lies outside 0 to 8")


def figures(blocks, states_, folder, mode="fast"):
    """v1_residual_mv, v2_residual_mv (rms one-step residuals) and outside_pct over the measured cycles."""
    check_states(states_)
    try:
        # from the first cycle after reset, so that the DWA pointer follows the codes from zero
        predicted = model_run.replay(blocks, states_, folder, mode=mode)
        window = slice(WARM_UP, WARM_UP + MEASURED + 1)
        return model_run.replay_figures({name: np.asarray(states_[name])[window] for name in COLUMNS},
                                        {name: values[window] for name, values in predicted.items()})
    except model_run.ModelError as error:
        raise RecordError(f"replay: {error}") from error


def write(states_, path, source=""):
    rows = np.column_stack([states_[name] for name in COLUMNS])
    note = f"# written by analysis/replay.py from {source}\n" if source else ""
    np.savetxt(path, rows, fmt=["%.9e", "%d", "%.9e", "%.9e"], header=note + " ".join(COLUMNS), comments="")


def load(path):
    try:
        with open(path) as handle:
            line = handle.readline()
            while line.startswith("#"):
                line = handle.readline()
            names = line.split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if tuple(names) != COLUMNS or rows.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: columns {' '.join(COLUMNS)} expected")
    loaded = {name: rows[:, index] for index, name in enumerate(COLUMNS)}
    loaded["code"] = loaded["code"].astype(int)
    check_states(loaded)
    return loaded


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip())
    record, figures_path, out = sys.argv[1:]
    try:
        write(states(read_record(record), 1.8), f"{out}.txt", "the modulator record at tt (make replay-record)")
        blocks = json.loads(Path(figures_path).read_text())
        blocks["written_by"] = "analysis/replay.py from the model bench's block figures at tt, nominal devices (make replay-record)"
        Path(f"{out}.json").write_text(json.dumps(blocks, indent=1) + "\n")
    except (RecordError, OSError, ValueError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
