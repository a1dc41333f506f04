#!/usr/bin/env python3
"""err_pct of the model under a shifted reset release.

usage: reset_study.py FIGURES [--shifts N] [--seeds N]

Runs the model of the fast-mode whole-circuit record (32 warm-up and 256 measured cycles, the same
-6 dBFS sine) with the sine moved by whole clock periods against the first sample, as rst_n
released one clock later moves it, and prints how err_pct spreads and how far two records one
clock apart differ.
"""
import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
from decimation import error_pct  # noqa: E402
from modulator_post import WARM_UP, MEASURED  # noqa: E402

AMPLITUDE = 0.4
CLOCKS_PER_SINE = 2 * MEASURED


def record_error(figures, shift, seed, folder):
    cycles = np.arange(WARM_UP + MEASURED + 1)
    inputs = AMPLITUDE * np.sin(2 * np.pi * (2 * cycles + shift) / CLOCKS_PER_SINE)
    codes = model_run.run(figures, inputs, folder, mode="fast", seed=seed)["codes"]
    # model codes answer their own cycle; err_pct reads the circuit's one cycle later
    return error_pct(np.concatenate([[4], codes[:-1]]), inputs, WARM_UP, MEASURED)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("figures", type=Path)
    parser.add_argument("--shifts", type=int, default=64)
    parser.add_argument("--seeds", type=int, default=4)
    arguments = parser.parse_args()
    figures = json.loads(arguments.figures.read_text())
    with tempfile.TemporaryDirectory() as folder:
        errors = np.array([[record_error(figures, shift, seed + 1, folder) for shift in range(arguments.shifts + 1)]
                           for seed in range(arguments.seeds)])
    steps = np.abs(np.diff(errors, axis=1)).ravel()
    print(f"records: {errors.size} ({arguments.seeds} noise seeds x {arguments.shifts + 1} shifts of one clock)")
    print(f"err_pct: mean {errors.mean():.4f}, sd {errors.std():.4f}, range {errors.min():.4f} to {errors.max():.4f}")
    print(f"one clock apart: median difference {np.median(steps):.4f}, mean {steps.mean():.4f}, "
          f"within 0.05: {np.mean(steps <= 0.05) * 100:.0f}%")
    same_shift = np.abs(np.diff(errors, axis=0)).ravel()
    print(f"same shift, other noise seed: median difference {np.median(same_shift):.4f}")


if __name__ == "__main__":
    main()
