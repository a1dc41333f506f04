#!/usr/bin/env python3
"""Ideal loop of the plan's equations with comparator offsets and dither.

usage: loop_study.py [--points N] [--seeds N] [--offset-mv SIGMA] [--gain G] [--c1 C1] [--dither]
"""
import argparse

import numpy as np

from ideal_loop import FULL_SCALE, STEP, modulate


def blackman_harris(count):
    n = np.arange(count)
    a = [0.35875, 0.48829, 0.14128, 0.01168]
    return (a[0] - a[1] * np.cos(2 * np.pi * n / count) + a[2] * np.cos(4 * np.pi * n / count)
            - a[3] * np.cos(6 * np.pi * n / count))


def run(points, c1, offsets, dither, seed, osr=16, amplitude_dbfs=-6.0):
    band_bins = points // (2 * osr)
    tone_bin = int(band_bins / 5) | 1
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    x = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(points, 2))
    dither_levels = (2 * bits[:, 0] + bits[:, 1] - 1.5) / 1.5 * STEP / 8 if dither else None
    y, v1, v2 = modulate(x, c1=c1, offsets=offsets, dither=dither_levels)
    swing1 = np.max(np.abs(v1))
    swing2 = np.max(np.abs(v2))
    window = blackman_harris(points)
    spectrum = np.abs(np.fft.rfft(y * window)) ** 2
    signal = spectrum[tone_bin - 3:tone_bin + 4].sum()
    band = spectrum[4:band_bins + 1].copy()
    noise = band.sum() - signal
    band[tone_bin - 3 - 4:tone_bin + 4 - 4] = 0
    spur = band.max()
    return 10 * np.log10(signal / noise), 10 * np.log10(spectrum[tone_bin] / spur), swing1, swing2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--points", type=int, default=2 ** 18)
    parser.add_argument("--seeds", type=int, default=8)
    parser.add_argument("--offset-mv", type=float, default=0.0, help="comparator offset sigma at the latch")
    parser.add_argument("--gain", type=float, default=0.21, help="summer gain to the latch")
    parser.add_argument("--c1", type=float, default=0.8)
    parser.add_argument("--dither", action="store_true")
    parser.add_argument("--osr", type=int, default=16)
    arguments = parser.parse_args()
    for seed in range(arguments.seeds):
        rng = np.random.default_rng(1000 + seed)
        offsets = rng.normal(0, arguments.offset_mv * 1e-3 / arguments.gain, size=8)
        sndr, sfdr, swing1, swing2 = run(arguments.points, arguments.c1, offsets, arguments.dither, seed,
                                         osr=arguments.osr)
        print(f"seed {seed}: sndr = {sndr:.1f} dB, sfdr = {sfdr:.1f} dB, swing1 = {swing1:.3f} V, "
              f"swing2 = {swing2:.3f} V, worst offset = {np.abs(offsets).max() * arguments.gain * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
