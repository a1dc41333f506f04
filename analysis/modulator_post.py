#!/usr/bin/env python3
"""Figures of a whole-modulator run from the waveforms its deck wrote.

usage: modulator_post.py [RECORD]   (default: $SIGNOFF_DIR/modulator.txt)

RECORD columns: time, clk_out, rst_n, code0..code3, input (differential, at the source), v1, v2,
p2d and hin0..hin7 (the refp gates of the p-side units, low when driven).
Prints err_pct, swing1_v, swing2_v, dac_slips and cycles.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decimation import RecordError, error_pct  # noqa: E402

WARM_UP = 32
MEASURED = 256
UNITS = 8
COLUMNS = (["time", "clk_out", "rst_n", "code0", "code1", "code2", "code3", "input", "v1", "v2", "p2d"]
           + [f"hin{unit}" for unit in range(UNITS)])


def read_record(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if len(names) != len(COLUMNS) or rows.shape[1] != len(COLUMNS):
        raise RecordError(f"{path}: {len(COLUMNS)} columns expected ({' '.join(COLUMNS)}), found {len(names)}")
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: a value is not a number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(COLUMNS)}


def falling_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - threshold) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, threshold):
    return falling_edges(time, -wave, -threshold)


def read_codes(record, times, threshold):
    return sum(weight * (np.interp(times, record["time"], record[f"code{bit}"]) > threshold)
               for bit, weight in enumerate([1, 2, 4, 8]))


def dac_slips(record, threshold, released):
    """Phase-2 transfers whose count of units at refp differs from the code registered next.

    The drive is read just before p2d falls; the code that the register takes at the next rising
    clk_out edge is read at the falling edge after it, as the codes of err_pct are.
    """
    time = record["time"]
    ends = falling_edges(time, record["p2d"], threshold)
    ends = ends[ends > released]
    rises = rising_edges(time, record["clk_out"], threshold)
    falls = falling_edges(time, record["clk_out"], threshold)
    slips = 0
    checked = 0
    for end in ends:
        later_rises = rises[rises > end]
        if len(later_rises) == 0:
            break
        later_falls = falls[falls > later_rises[0]]
        if len(later_falls) == 0:
            break
        driven = sum(np.interp(end - 0.2e-9, time, record[f"hin{unit}"]) < threshold for unit in range(UNITS))
        slips += int(driven != read_codes(record, later_falls[0], threshold))
        checked += 1
    if checked == 0:
        raise RecordError("no phase 2 with a registered code after reset")
    return slips


def sampling_edges(record, threshold, needed):
    """The first needed falling clk_out edges after rst_n rises, and the release time."""
    time = record["time"]
    released = np.nonzero(record["rst_n"] > threshold)[0]
    if len(released) == 0:
        raise RecordError("rst_n never rises")
    edges = falling_edges(time, record["clk_out"], threshold)
    edges = edges[edges > time[released[0]]]
    if len(edges) < needed:
        raise RecordError(f"{len(edges)} clk_out cycles after reset, {needed} needed: the record is truncated")
    return edges[:needed], time[released[0]]


def figures(record, vdd):
    time = record["time"]
    threshold = vdd / 2
    edges, released = sampling_edges(record, threshold, WARM_UP + MEASURED + 1)
    inputs = np.interp(edges, time, record["input"])
    codes = read_codes(record, edges, threshold)
    window = (time >= edges[WARM_UP]) & (time <= edges[-1])
    return {
        "err_pct": error_pct(codes, inputs, WARM_UP, MEASURED),
        "swing1_v": float(np.max(np.abs(record["v1"][window]))),
        "swing2_v": float(np.max(np.abs(record["v2"][window]))),
        "dac_slips": dac_slips(record, threshold, released),
        "cycles": len(edges),
    }


def main():
    if len(sys.argv) > 2:
        raise SystemExit(__doc__.strip())
    path = Path(sys.argv[1]) if len(sys.argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "modulator.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(read_record(path), vdd)
    except RecordError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
