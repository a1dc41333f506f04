#!/usr/bin/env python3
"""Plot of a whole-modulator record: decimated output against the input, and both integrators.

usage: plot_modulator.py RECORD PNG TITLE
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decimation import RATIO, STEP, sinc2  # noqa: E402
from modulator_post import WARM_UP, MEASURED, falling_edges, read_record  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip())
    record = read_record(sys.argv[1])
    time = record["time"]
    released = time[np.nonzero(record["rst_n"] > 0.9)[0][0]]
    edges = falling_edges(time, record["clk_out"], 0.9)
    edges = edges[edges > released][:WARM_UP + MEASURED + 1]
    codes = sum(weight * (np.interp(edges, time, record[f"code{bit}"]) > 0.9)
                for bit, weight in enumerate([1, 2, 4, 8]))
    inputs = np.interp(edges, time, record["input"])
    levels = (codes[WARM_UP + 1:] - 4) * STEP
    reference = inputs[WARM_UP:WARM_UP + MEASURED]
    decimated_time = np.arange(len(sinc2(levels))) * RATIO

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=False)
    cycles = np.arange(MEASURED)
    top.step(cycles, levels, where="post", color="0.75", linewidth=0.8, label="output level")
    top.plot(cycles, reference, color="tab:blue", linewidth=1, label="input at clk_out")
    top.plot(decimated_time + RATIO - 1, sinc2(levels), "o", color="tab:red", markersize=4,
             label="sinc-squared / 16")
    top.set_xlabel("measured cycle")
    top.set_ylabel("differential (V)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)

    window = (time >= edges[WARM_UP]) & (time <= edges[-1])
    bottom.plot(1e6 * time[window], record["v1"][window], linewidth=0.5, label="v1")
    bottom.plot(1e6 * time[window], record["v2"][window], linewidth=0.5, label="v2")
    for limit in (-0.3, 0.3):
        bottom.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("integrator output (V)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle(sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
