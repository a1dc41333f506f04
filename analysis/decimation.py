"""Sinc-squared decimation and the error figure of the whole-circuit runs."""
import numpy as np

FULL_SCALE = 0.8
STEP = 0.2
RATIO = 16


class RecordError(ValueError):
    pass


def sinc2(sequence, ratio=RATIO):
    """Sinc-squared filter with unity DC gain, decimated by ratio; drops outputs before it fills."""
    taps = np.convolve(np.ones(ratio), np.ones(ratio))
    taps /= taps.sum()
    filtered = np.convolve(sequence, taps, mode="valid")
    return filtered[::ratio]


def error_pct(codes, inputs, warm_up, measured):
    """Worst decimated error in % of full scale.

    codes[k] is the code read in cycle k and inputs[k] the input sampled at the end of phase 1 of
    cycle k. The output register delays the code by one cycle, so codes[k + 1] answers inputs[k].
    """
    codes = np.asarray(codes, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape or codes.ndim != 1:
        raise RecordError("codes and inputs must be one-dimensional and of equal length")
    if len(codes) < warm_up + measured + 1:
        raise RecordError(f"record holds {len(codes)} cycles, {warm_up + measured + 1} needed")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(inputs))):
        raise RecordError("record holds a value that is not a number")
    if np.any((codes < 0) | (codes > 8) | (codes != np.round(codes))):
        raise RecordError("a code lies outside 0 to 8")
    levels = (codes[warm_up + 1:warm_up + measured + 1] - 4) * STEP
    reference = inputs[warm_up:warm_up + measured]
    difference = sinc2(levels) - sinc2(reference)
    return 100 * np.max(np.abs(difference)) / FULL_SCALE
