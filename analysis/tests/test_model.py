import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model_run  # noqa: E402
import spectrum  # noqa: E402

POINTS = 2 ** 18


def levels(result):
    return (result["codes"] - 4) * 0.2


def test_ideal_loop_reaches_its_ceiling(tmp_path):
    # the plan's ideal fast-mode loop: 61.2 dB at -6 dBFS, tone near a fifth of the band
    tone = spectrum.coherent_bin(POINTS, 16)
    result = model_run.run(model_run.ideal(), model_run.sine(POINTS, 0.4, tone), tmp_path, errors=False)
    assert spectrum.sndr_db(levels(result), 16, tone) == pytest.approx(61.2, abs=0.5)
    assert np.max(np.abs(result["v1"][64:])) < 0.2


def test_codes_answer_a_dc_input(tmp_path):
    result = model_run.run(model_run.ideal(), np.full(4096, 0.13), tmp_path, errors=False)
    assert np.mean(levels(result)[64:]) == pytest.approx(0.13, abs=0.002)


def test_negative_input_gives_negative_codes(tmp_path):
    result = model_run.run(model_run.ideal(), np.full(4096, -0.31), tmp_path, errors=False)
    assert np.mean(levels(result)[64:]) == pytest.approx(-0.31, abs=0.002)


def test_dwa_shapes_unit_mismatch(tmp_path):
    # 1% unit mismatch: thermometer selection leaves harmonics, DWA moves them out of band
    figures = model_run.ideal()
    spread = 1 + 0.01 * np.array([1.0, -1.3, 0.4, 0.9, -0.2, -1.1, 0.7, -0.4])
    figures["unit_cap_f"] = {"p": list(125e-15 * spread), "n": list(125e-15 * spread)}
    tone = spectrum.coherent_bin(POINTS, 16)
    record = model_run.sine(POINTS, 0.4, tone)
    dwa = model_run.run(figures, record, tmp_path, errors=False)
    thermometer = model_run.run(figures, record, tmp_path, errors=False, dwa=False)
    sfdr_dwa, _ = spectrum.sfdr_db(levels(dwa), 16, tone)
    sfdr_thermometer, _ = spectrum.sfdr_db(levels(thermometer), 16, tone)
    assert sfdr_dwa > sfdr_thermometer + 10


@pytest.mark.parametrize("gain, ugb, slew, ceiling", [(100.0, 10e6, 1e15, 59.5), (1e9, 1e12, 2e6, 50.0)])
def test_slow_integrator_loses_resolution(tmp_path, gain, ugb, slew, ceiling):
    figures = model_run.ideal()
    slow = {"dc_gain": gain, "loop_ugb_hz": ugb, "slew_v_per_s": slew, "out_max_v": 0.5,
            "noise_v2_per_hz": 0.0, "noise_rms_v": 0.0, "flicker_excess_v2": 0.0}
    figures["ota1"] = {"fast": slow, "lowpower": slow}
    tone = spectrum.coherent_bin(POINTS, 16)
    result = model_run.run(figures, model_run.sine(POINTS, 0.4, tone), tmp_path)
    assert spectrum.sndr_db(levels(result), 16, tone) < ceiling


def test_incomplete_figures_fail(tmp_path):
    figures = model_run.ideal()
    del figures["ota2"]
    with pytest.raises(model_run.ModelError):
        model_run.run(figures, np.zeros(16), tmp_path)


def test_missing_unit_fails(tmp_path):
    figures = model_run.ideal()
    figures["unit_cap_f"]["n"] = figures["unit_cap_f"]["n"][:7]
    with pytest.raises(model_run.ModelError):
        model_run.run(figures, np.zeros(16), tmp_path)


def test_garbled_input_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(model_run.ideal(), np.array([0.1, np.nan]), tmp_path)


# NOISE
# White noise of variance s^2 a sample at x puts s^2 / OSR in band, and the loop's STF is one. The
# tolerance of 15% in power catches a factor of two in amplitude or power, and the momentary
# phase-2 referral v_n (1 + C_s / C_int1), which reads 6.25 times OTA1's power.

NOISE_POINTS = 2 ** 17
NOISE_TOLERANCE = 0.15


def noisy_figures(mode, ktc=0.0, noise1=0.0, noise2=0.0, flicker1=0.0, flicker2=0.0):
    figures = model_run.ideal()
    figures["ktc_rms_v"] = ktc
    figures["ota1"] = {**figures["ota1"], mode: {**figures["ota1"][mode], "noise_rms_v": noise1,
                                                 "flicker_excess_v2": flicker1}}
    figures["ota2"] = {**figures["ota2"], mode: {**figures["ota2"][mode], "noise_rms_v": noise2,
                                                 "flicker_excess_v2": flicker2}}
    return figures


def in_band_noise(figures, mode, folder):
    """In-band noise of the codes less the quantization noise of the same record without noise."""
    osr = model_run.OSR[mode]
    tone = spectrum.coherent_bin(NOISE_POINTS, osr)
    inputs = model_run.sine(NOISE_POINTS, 0.4, tone)
    noisy = model_run.run(figures, inputs, folder, mode=mode, errors=False, noise=True, codes_only=True)
    quiet = model_run.run(figures, inputs, folder, mode=mode, errors=False, codes_only=True)
    return spectrum.noise_power(levels(noisy), osr, tone) - spectrum.noise_power(levels(quiet), osr, tone)


def white_in_band(variance, mode):
    """s^2 / OSR, less the share of the band that noise_power leaves out (DC bins and the tone's lobe)."""
    edge = spectrum.band_edge(NOISE_POINTS, model_run.OSR[mode])
    return variance / model_run.OSR[mode] * (edge - spectrum.DC_BINS - 2 * spectrum.LOBE - 1) / edge


@pytest.mark.parametrize("mode", ["fast", "lowpower"])
@pytest.mark.parametrize("ktc, noise1", [(2e-3, 2e-3), (0.0, 3e-3), (3e-3, 0.0)])
def test_sampling_and_ota1_noise_in_band(tmp_path, mode, ktc, noise1):
    figures = noisy_figures(mode, ktc=ktc, noise1=noise1)
    estimate = white_in_band(ktc ** 2 + noise1 ** 2, mode)
    assert in_band_noise(figures, mode, tmp_path) == pytest.approx(estimate, rel=NOISE_TOLERANCE)


@pytest.mark.parametrize("mode", ["fast", "lowpower"])
def test_ota2_noise_is_shaped_by_the_first_integrator(tmp_path, mode):
    # v2 takes 1.5 v_n and the output a2 (1 - z^-1) of it: the band's mean of 4 sin^2(w / 2) is
    # 2 - 2 sin(wB) / wB, 2.25 times that is 0.029 in fast mode and 0.0072 in low power
    noise2 = 10e-3
    band = np.pi / model_run.OSR[mode]
    gain = 1.5 ** 2 * (2 - 2 * np.sin(band) / band)
    estimate = white_in_band(gain * noise2 ** 2, mode)
    measured = in_band_noise(noisy_figures(mode, noise2=noise2), mode, tmp_path)
    assert measured == pytest.approx(estimate, rel=2 * NOISE_TOLERANCE)
    assert measured < 0.05 * white_in_band(noise2 ** 2, mode)


@pytest.mark.parametrize("mode", ["fast", "lowpower"])
def test_flicker_excess_enters_in_band(tmp_path, mode):
    # OTA1's excess at x as it is; a little of it falls in the DC bins and the tone's lobe
    power = 1e-6
    assert in_band_noise(noisy_figures(mode, flicker1=power), mode, tmp_path) == pytest.approx(power, rel=NOISE_TOLERANCE)


@pytest.mark.parametrize("mode, referred", [("fast", 0.0866), ("lowpower", 0.0217)])
def test_ota2_flicker_excess_referred_at_the_band_edge(tmp_path, mode, referred):
    power = 1e-5
    measured = in_band_noise(noisy_figures(mode, flicker2=power), mode, tmp_path)
    assert measured == pytest.approx(referred * power, rel=NOISE_TOLERANCE)


def test_negative_flicker_excess_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(noisy_figures("fast", flicker1=-1e-6), np.zeros(16), tmp_path)
