#!/usr/bin/env python3
"""Sampling cycles from the end of the supply ramp until bias and both output common modes settle.

usage: startup_post.py [RECORD]   (default: $SIGNOFF_DIR/startup.txt)

RECORD columns: time, vdd, clk_out, vcmi, common1, common2, supply current. Each is sampled at the
rising clk_out edges after the supply reaches 98% of its final value; a cycle is ready when it and
every later one lie within TOLERANCE of the last sample.
"""
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "vdd", "clk_out", "vcmi", "common1", "common2", "supply_current"]
TOLERANCE = {"vcmi": 0.005, "common1": 0.01, "common2": 0.01}
MINIMUM_AFTER = 16


def fail(message):
    print(f"startup_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if len(sys.argv) > 2:
        fail(__doc__.strip())
    path = Path(sys.argv[1]) if len(sys.argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    if len(names) != len(COLUMNS) or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        fail(f"{path}: {len(COLUMNS)} numeric columns expected ({' '.join(COLUMNS)})")
    record = {name: rows[:, index] for index, name in enumerate(COLUMNS)}
    time = record["time"]
    supply = record["vdd"]
    ramp_end = time[np.argmax(supply >= 0.98 * supply[-1])]
    threshold = supply[-1] / 2
    clock = record["clk_out"] > threshold
    edges = time[1:][~clock[:-1] & clock[1:]]
    edges = edges[edges > ramp_end]
    if len(edges) < MINIMUM_AFTER:
        fail(f"only {len(edges)} clk_out cycles after the ramp, {MINIMUM_AFTER} needed")
    late = np.zeros(len(edges), dtype=bool)
    for name, tolerance in TOLERANCE.items():
        samples = np.interp(edges, time, record[name])
        late |= np.abs(samples - samples[-1]) > tolerance
    ready = int(np.nonzero(late)[0][-1] + 1) if late.any() else 0
    if ready > len(edges) - MINIMUM_AFTER:
        fail(f"not settled {MINIMUM_AFTER} cycles before the end of the record (ready at cycle {ready} of {len(edges)})")
    print(f"ready_cycles = {ready}")
    print(f"final_vcmi_v = {np.interp(edges[-1], time, record['vcmi']):.4g}")


if __name__ == "__main__":
    main()
