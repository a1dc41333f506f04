#!/usr/bin/env python3
"""usage: plot_settle.py WAVEFORM PNG TITLE

Draws v1 in the measured phase 2 with the 0.1% band. WAVEFORM is the settle.txt that
bench/settle.sp writes in its run folder (time, v1, v(p2)).
"""
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["time", "v1", "v(p2)"]
THRESHOLD = 0.9
BAND = 1e-3
BEFORE = 2e-9
# the phase runs on to the end of the run; show four settling times of it
SHOWN = 4
ZOOM = 7.5


def read_waveform(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if names != COLUMNS or rows.shape[1] != len(COLUMNS):
        raise SystemExit(f"{path}: columns {' '.join(COLUMNS)} expected, found {' '.join(names)}")
    if not np.all(np.isfinite(rows)):
        raise SystemExit(f"{path}: a value is not a number")
    return rows.T


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip())
    time, v1, p2 = read_waveform(sys.argv[1])

    # SAME MEASURE AS THE DECK
    # last rising crossing of p2, last point outside the band around the final value
    rising = np.nonzero((p2[:-1] < THRESHOLD) & (p2[1:] >= THRESHOLD))[0]
    if not len(rising):
        raise SystemExit(f"{sys.argv[1]}: p2 never rises")
    index = rising[-1]
    start = time[index] + (THRESHOLD - p2[index]) / (p2[index + 1] - p2[index]) * (time[index + 1] - time[index])
    final = v1[-1]
    band = BAND * abs(final)
    outside = np.nonzero(np.abs(v1 - final) > band)[0]
    settled = time[outside[-1]] - start
    print(f"phase 2 from {start * 1e9:.2f} ns, final {final:.4f} V, settled in {settled * 1e9:.2f} ns")

    window = time >= start - BEFORE
    since = 1e9 * (time[window] - start)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.67, 4.45), sharex=True)
    top.plot(since, v1[window], linewidth=1, label="v1")
    top.axhline(final, color="k", linestyle="--", linewidth=0.8, label=f"final {final:.4f} V")
    top.set_ylabel("v1 (V)")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)

    bottom.plot(since, 1e3 * (v1[window] - final), linewidth=1)
    for edge in (-band, band):
        bottom.axhline(1e3 * edge, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.axvline(1e9 * settled, color="k", linewidth=0.8)
    limit = 1e3 * band * ZOOM
    bottom.text(1e9 * settled, 0.8 * limit, f" settled {settled * 1e9:.1f} ns", fontsize=8, va="top")
    bottom.set_ylim(-limit, limit)
    bottom.set_xlim(-1e9 * BEFORE, 1e9 * SHOWN * settled)
    bottom.set_xlabel("time from the start of phase 2 (ns)")
    bottom.set_ylabel("v1 - final (mV)\n0.1% band dashed", fontsize=9)
    bottom.grid(alpha=0.3)
    figure.suptitle(sys.argv[3], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
