import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_figures  # noqa: E402

FiguresError = block_figures.FiguresError


# FLICKER EXCESS

def spectrum(white, flicker, exponent=1.0, start=10.0):
    frequency = np.logspace(math.log10(start), 7, int(round(20 * (7 - math.log10(start)))) + 1)
    return frequency, white + flicker / frequency ** exponent


@pytest.mark.parametrize("mode", ["fast", "lowpower"])
def test_flicker_excess_of_one_over_f(mode):
    rate, osr = block_figures.MODES[mode]["rate_hz"], block_figures.MODES[mode]["osr"]
    low, high = rate / 2 ** 18, rate / (2 * osr)
    frequency, density = spectrum(2e-16, 1.5e-11)
    excess = block_figures.flicker_excess(frequency, density, 2e-16, mode)
    assert excess == pytest.approx(1.5e-11 * math.log(high / low), rel=0.01)


def test_band_power_of_a_power_law_is_exact():
    frequency, density = spectrum(0.0, 3e-12, exponent=0.85)
    expected = 3e-12 / 0.15 * (625e3 ** 0.15 - 76.3 ** 0.15)
    assert block_figures.band_power(frequency, density, 76.3, 625e3) == pytest.approx(expected, rel=1e-9)


def test_white_alone_has_no_excess():
    frequency, density = spectrum(2e-16, 0.0)
    assert block_figures.flicker_excess(frequency, density, 2e-16, "fast") == pytest.approx(0.0, abs=1e-16)


def test_density_above_the_white_point_only():
    frequency, density = spectrum(2e-16, 1.5e-11)
    white = block_figures.density_at(frequency, density, 1e6)
    assert white == pytest.approx(2e-16 + 1.5e-11 / 1e6, rel=1e-9)


def test_spectrum_that_starts_above_the_lowest_bin_fails():
    frequency, density = spectrum(2e-16, 1.5e-11, start=100.0)
    for mode in ("fast", "lowpower"):
        with pytest.raises(FiguresError):
            block_figures.flicker_excess(frequency, density, 2e-16, mode)


def test_band_under_the_white_density_fails():
    frequency, density = spectrum(1e-16, 0.0)
    with pytest.raises(FiguresError):
        block_figures.flicker_excess(frequency, density, 2e-16, "fast")


def test_garbled_spectrum_fails():
    frequency, density = spectrum(2e-16, 1.5e-11)
    density[30] = float("nan")
    with pytest.raises(FiguresError):
        block_figures.flicker_excess(frequency, density, 2e-16, "fast")
    frequency, density = spectrum(2e-16, 1.5e-11)
    with pytest.raises(FiguresError):
        block_figures.flicker_excess(frequency[::-1], density[::-1], 2e-16, "fast")


# RESISTOR NOISE

def test_resistor_noise_at_4ktr_passes():
    thermal = 4 * block_figures.BOLTZMANN * 300.15 * 5657.0
    assert block_figures.check_resistor_noise(thermal, 5657.0, 27.0) == pytest.approx(1.0)


@pytest.mark.parametrize("share", [0.0, 0.5, 2.0])
def test_noiseless_or_doubled_resistors_fail(share):
    thermal = 4 * block_figures.BOLTZMANN * 300.15 * 5657.0
    with pytest.raises(FiguresError):
        block_figures.check_resistor_noise(share * thermal, 5657.0, 27.0)


# OUTPUT RANGE

def bisection(gain_of, zero_gain, low=0.6, high=1.3, steps=5):
    points = []
    for _ in range(steps):
        middle = (low + high) / 2
        gain = gain_of(middle)
        points.append((middle, gain))
        if gain > zero_gain / 2:
            low = middle
        else:
            high = middle
    return points


def test_output_range_where_the_gain_halves():
    # gain 1000 at zero output, falling as 1 - v^2: half at 0.7071 V
    points = bisection(lambda v: 1000 * (1 - v * v), 1000.0)
    assert block_figures.out_max(points, 1000.0) == pytest.approx(math.sqrt(0.5), abs=2e-3)
    assert block_figures.out_max(points[::-1], 1000.0) == pytest.approx(math.sqrt(0.5), abs=2e-3)


def test_output_range_that_never_halves_fails():
    points = bisection(lambda v: 1000.0, 1000.0)
    with pytest.raises(FiguresError):
        block_figures.out_max(points, 1000.0)


def test_output_range_already_halved_fails():
    points = bisection(lambda v: 100.0, 1000.0)
    with pytest.raises(FiguresError):
        block_figures.out_max(points, 1000.0)


def test_output_range_without_gain_or_points_fails():
    points = bisection(lambda v: 1000 * (1 - v * v), 1000.0)
    with pytest.raises(FiguresError):
        block_figures.out_max(points, 0.0)
    with pytest.raises(FiguresError):
        block_figures.out_max(points[:1], 1000.0)
    with pytest.raises(FiguresError):
        block_figures.out_max(points[:-1] + [(0.9, float("nan"))], 1000.0)


def test_range_lines_are_read_by_ota_and_mode():
    text = "range ota1 fast 0.95 738.9\nrange ota3 fast 0.95 737.4\nrange ota1 lowpower 0.95 1277.8\n"
    points = block_figures.range_points(text)
    assert points[("ota1", "fast")] == [(0.95, 738.9)]
    assert points[("ota3", "fast")] == [(0.95, 737.4)]
    with pytest.raises((FiguresError, ValueError)):
        block_figures.range_points("range ota1 fast 0.95 nan\n")
