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


# INTEGRATOR AND SUMMER FIGURES
# From reset with ideal OTAs: x = 0.05 decides code 4, so v1 takes c1 x (four units up, four down),
# and v2 takes c2 v1 a cycle later.

def test_c1_and_c2_come_from_the_figures(tmp_path):
    figures = model_run.ideal()
    figures["c1"], figures["c2"] = 0.7, 1.8
    result = model_run.run(figures, np.full(2, 0.05), tmp_path, errors=False)
    assert result["codes"][0] == 4
    assert result["v1"][0] == pytest.approx(0.7 * 0.05, rel=1e-12)
    assert result["v2"][1] == pytest.approx(1.8 * 0.7 * 0.05, rel=1e-12)


def test_units_share_the_measured_c1(tmp_path):
    # units 0 to 3 high from the pointer at reset: v1 = c1 (x - 0.8 (sum of 0 to 3 - sum of 4 to 7) / sum)
    figures = model_run.ideal()
    spread = np.array([1.02, 0.99, 1.01, 1.0, 0.98, 1.0, 1.03, 0.97])
    figures["unit_cap_f"] = {"p": list(125e-15 * spread), "n": list(125e-15 * spread)}
    result = model_run.run(figures, np.full(1, 0.05), tmp_path, errors=False)
    dac = 0.8 * (spread[:4].sum() - spread[4:].sum()) / spread.sum()
    assert result["v1"][0] == pytest.approx(2 / 3 * (0.05 - dac), rel=1e-12)


# THRESHOLD ERRORS
# A bow of 40 mV across the thresholds (an even error, as a common-mode scaling of the taps gives)
# stays with the thresholds and makes H2; carried by the comparators, the rotation shapes it.

def bow():
    return list(0.04 * (((np.arange(8) - 3.5) / 3.5) ** 2 - 0.5))


def second_harmonic(figures, folder):
    points = 2 ** 16
    tone = spectrum.coherent_bin(points, 16)
    result = model_run.run(figures, model_run.sine(points, 0.4, tone), folder, errors=False, codes_only=True)
    return spectrum.harmonic_dbc(levels(result), 16, tone, 2)[0]


def test_threshold_errors_stay_with_their_thresholds(tmp_path):
    held = model_run.ideal()
    held["threshold_error_v"] = bow()
    rotated = model_run.ideal()
    rotated["comparator_error_v"] = rotated["comparator_offset_v"] = bow()
    assert second_harmonic(held, tmp_path) > -85
    assert second_harmonic(rotated, tmp_path) < -92


def test_rotation_residual_raises_the_swings(tmp_path):
    # a move of up to seven steps leaves 5% of 1.4 V, 70 mV, at the next strobe
    points = 2 ** 16
    tone = spectrum.coherent_bin(points, 16)
    swings = []
    for residual in (0.0, 0.05):
        figures = model_run.ideal()
        figures["rotation_residual"] = residual
        result = model_run.run(figures, model_run.sine(points, 0.4, tone), tmp_path, errors=False, dither=True)
        swings.append(np.max(np.abs(result["v2"][64:])))
    assert swings[1] > 1.3 * swings[0]


def test_comparator_errors_must_match_the_offsets(tmp_path):
    figures = model_run.ideal()
    figures["comparator_offset_v"] = [0.002] * 8
    figures["summer_gain"] = 0.125
    figures["comparator_error_v"] = [0.002] * 8
    with pytest.raises(model_run.ModelError, match="summer_gain"):
        model_run.run(figures, np.zeros(16), tmp_path)
    figures["comparator_error_v"] = [0.016] * 8
    model_run.run(figures, np.zeros(16), tmp_path)


@pytest.mark.parametrize("key", ["c1", "c2", "tap_scale", "rotation_residual", "comparator_error_v",
                                 "threshold_error_v", "summer_weights"])
def test_missing_figure_fails(tmp_path, key):
    figures = model_run.ideal()
    del figures[key]
    with pytest.raises(model_run.ModelError):
        model_run.run(figures, np.zeros(16), tmp_path)


@pytest.mark.parametrize("key, value", [("rotation_residual", 1.0), ("rotation_residual", -0.01), ("c1", 0.0),
                                        ("c2", "1.5"), ("tap_scale", -1.0)])
def test_figure_out_of_range_fails(tmp_path, key, value):
    figures = model_run.ideal()
    figures[key] = value
    with pytest.raises(model_run.ModelError):
        model_run.run(figures, np.zeros(16), tmp_path)


def test_rotation_residual_read_just_under_zero_runs(tmp_path):
    # -3.8e-6, as the block figures read a settled move at tt sample 2 (run ci3)
    figures = model_run.ideal()
    figures["rotation_residual"] = -3.8e-6
    assert len(model_run.run(figures, np.zeros(16), tmp_path)["codes"]) == 16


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
    measured = in_band_noise(noisy_figures(mode, flicker1=power), mode, tmp_path)
    assert measured == pytest.approx(power, rel=NOISE_TOLERANCE)


@pytest.mark.parametrize("mode, referred", [("fast", 0.0866), ("lowpower", 0.0217)])
def test_ota2_flicker_excess_referred_at_the_band_edge(tmp_path, mode, referred):
    power = 1e-5
    measured = in_band_noise(noisy_figures(mode, flicker2=power), mode, tmp_path)
    assert measured == pytest.approx(referred * power, rel=NOISE_TOLERANCE)


def test_negative_flicker_excess_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(noisy_figures("fast", flicker1=-1e-6), np.zeros(16), tmp_path)


# MODEL BENCH

def test_bench_reads_dwa_on_the_harmonics(tmp_path):
    # 0.3% unit spread: plain thermometer selection leaves H2 and H3 near -70 dBc, DWA near the floor
    import model_bench
    figures = model_run.ideal()
    spread = 1 + 0.003 * np.random.default_rng(3).standard_normal(8)
    figures["unit_cap_f"] = {"p": list(125e-15 * spread), "n": list(125e-15 * spread)}
    result = model_bench.figures_of_model(figures, tmp_path, 2 ** 16, 1)
    assert result["h2_thermometer_dbc"] > -80 and result["h3_thermometer_dbc"] > -80
    assert result["h2_fast_dbc"] < -90 and result["h3_fast_dbc"] < -90


# REPLAY
# A record the model wrote itself, with settling on and every static error planted, replays with
# no residual and no decision outside; C_int1 one unit large (13 in place of 12, c1 12/13 as the
# transient figure reads it) leaves a residual of several mV in v1.

REPLAY_POINTS = 4096


def planted_figures():
    figures = model_run.ideal()
    spread = 1 + 0.003 * np.random.default_rng(5).standard_normal(8)
    figures["unit_cap_f"] = {"p": list(125e-15 * spread), "n": list(125e-15 * spread[::-1])}
    ota = {"dc_gain": 1800.0, "loop_ugb_hz": 80e6, "slew_v_per_s": 1.4e8, "out_max_v": 0.9,
           "noise_v2_per_hz": 0.0, "noise_rms_v": 1e-3, "flicker_excess_v2": 1e-7}
    figures["ota1"] = figures["ota2"] = {"fast": ota, "lowpower": ota}
    figures["ktc_rms_v"] = 1e-3
    figures["comparator_offset_v"] = [0.002, -0.001, 0.0005, -0.003, 0.001, 0.0, -0.002, 0.0025]
    figures["summer_gain"] = 0.125
    figures["comparator_error_v"] = [offset / 0.125 for offset in figures["comparator_offset_v"]]
    figures["threshold_error_v"] = [0.004, -0.006, 0.002, 0.0, 0.003, -0.002, 0.005, -0.004]
    figures["tap_scale"] = 1.03
    figures["rotation_residual"] = 0.05
    return figures


def model_record(figures, folder):
    inputs = model_run.sine(REPLAY_POINTS, 0.4, 7, 4096)
    result = model_run.run(figures, inputs, folder, noise=False)
    return {"x": inputs, "code": result["codes"], "v1": np.concatenate([[0.0], result["v1"][:-1]]),
            "v2": np.concatenate([[0.0], result["v2"][:-1]])}


def test_model_record_replays_exactly(tmp_path):
    figures = planted_figures()
    record = model_record(figures, tmp_path)
    prediction = model_run.replay(figures, record, tmp_path)
    assert np.array_equal(prediction["v1_next"][:-1], record["v1"][1:])
    assert np.array_equal(prediction["v2_next"][:-1], record["v2"][1:])
    assert prediction["level"] == pytest.approx(record["x"] + 3 * record["v1"] + record["v2"], abs=1e-15)
    result = model_run.replay_figures(record, prediction)
    assert result == {"v1_residual_mv": 0.0, "v2_residual_mv": 0.0, "outside_pct": 0.0}
    assert set(record["code"]) >= {2, 3, 4, 5, 6}


def test_integrating_capacitor_one_unit_large_fails_replay(tmp_path):
    figures = planted_figures()
    record = model_record(figures, tmp_path)
    figures["c_int1_f"] *= 13 / 12
    figures["c1"] *= 12 / 13
    result = model_run.replay_figures(record, model_run.replay(figures, record, tmp_path))
    assert result["v1_residual_mv"] > 3
    assert result["v2_residual_mv"] < 1e-6


def test_decision_interval_of_each_code(tmp_path):
    # threshold j at tap_scale (j - 3.5) 0.2 + threshold_error[j], widened by the largest
    # comparator error and by the residual of the largest move to j
    figures = planted_figures()
    codes = np.arange(9)
    record = {"x": np.zeros(9), "code": codes, "v1": np.zeros(9), "v2": np.zeros(9)}
    prediction = model_run.replay(figures, record, tmp_path)
    taps = 1.03 * (np.arange(8) - 3.5) * 0.2 + np.array(figures["threshold_error_v"])
    margins = 0.024 + 0.05 * np.max(np.abs(taps[:, None] - taps[None, :]), axis=1)
    assert prediction["low"][0] == -np.inf and prediction["high"][8] == np.inf
    assert prediction["low"][1:] == pytest.approx(taps - margins, abs=1e-12)
    assert prediction["high"][:8] == pytest.approx(taps + margins, abs=1e-12)


def test_decision_outside_its_interval_is_counted(tmp_path):
    figures = model_run.ideal()
    record = {"x": np.array([0.05, 0.05, 0.25, -0.5]), "code": np.array([4, 5, 5, 4]),
              "v1": np.zeros(4), "v2": np.zeros(4)}
    result = model_run.replay_figures(record, model_run.replay(figures, record, tmp_path))
    assert result["outside_pct"] == 50.0


def test_replay_follows_the_records_dwa_pointer(tmp_path):
    # from pointer 3, code 2 drives units 3 and 4; then the pointer sits at 5
    figures = model_run.ideal()
    spread = np.array([1.0, 1.0, 1.0, 1.2, 1.1, 0.9, 1.0, 0.8])
    figures["unit_cap_f"] = {"p": list(125e-15 * spread), "n": list(125e-15 * spread)}
    record = {"x": np.zeros(2), "code": np.array([2, 1]), "v1": np.zeros(2), "v2": np.zeros(2)}
    prediction = model_run.replay(figures, record, tmp_path, pointer=3)
    first = 2 / 3 * -0.8 * (spread[3] + spread[4] - spread[[0, 1, 2, 5, 6, 7]].sum()) / spread.sum()
    second = 2 / 3 * -0.8 * (spread[5] - spread[[0, 1, 2, 3, 4, 6, 7]].sum()) / spread.sum()
    assert prediction["v1_next"] == pytest.approx([first, second], rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "short", "nan", "code", "fraction"])
def test_garbled_replay_record_fails(tmp_path, change):
    record = {"x": np.zeros(4), "code": np.array([4, 4, 5, 3]), "v1": np.zeros(4), "v2": np.zeros(4)}
    if change == "missing":
        del record["v2"]
    elif change == "short":
        record["v1"] = np.zeros(3)
    elif change == "nan":
        record["x"][2] = np.nan
    elif change == "code":
        record["code"][1] = 9
    else:
        record["code"] = np.array([4, 4.5, 5, 3])
    with pytest.raises(model_run.ModelError):
        model_run.replay(model_run.ideal(), record, tmp_path)


# MODEL RECORDS

def test_units_drawn_around_the_measured_mean():
    import model_records
    figures = model_run.ideal()
    figures["unit_cap_f"] = {"p": [127e-15] * 8, "n": [128e-15] * 8}
    draws = [model_records.drawn_units(figures, 0.003, draw) for draw in range(200)]
    units = np.array([draw[side] for draw in draws for side in ("p", "n")])
    assert np.mean(units) == pytest.approx(127.5e-15, rel=1e-4)
    assert np.std(units / 127.5e-15) == pytest.approx(0.003, rel=0.05)
    assert model_records.drawn_units(figures, 0.003, 7) == draws[7]
    assert draws[7]["p"] != draws[7]["n"]
