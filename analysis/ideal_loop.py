"""Ideal second-order, nine-level loop of the plan's equations."""
import numpy as np

FULL_SCALE = 0.8
STEP = 0.2
THRESHOLDS = np.array([-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7])


def modulate(x, c1=0.8, c2=2.0, offsets=None, dither=None):
    """Return the output levels y and the integrator states v1, v2 seen by each decision."""
    a1 = 2.0 / c1
    a2 = 1.0 / (c1 * c2)
    thresholds = THRESHOLDS if offsets is None else THRESHOLDS + offsets
    dither = np.zeros(len(x)) if dither is None else dither
    y = np.empty(len(x))
    v1_seen = np.empty(len(x))
    v2_seen = np.empty(len(x))
    v1 = v2 = 0.0
    for n, sample in enumerate(x):
        level = sample + a1 * v1 + a2 * v2 + dither[n]
        y[n] = (np.count_nonzero(level > thresholds) - 4) * STEP
        v1_seen[n], v2_seen[n] = v1, v2
        v1, v2 = v1 + c1 * (sample - y[n]), v2 + c2 * v1
    return y, v1_seen, v2_seen
