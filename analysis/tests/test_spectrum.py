import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE.parent.parent / "tests" / "cases" / "spectrum"
sys.path.insert(0, str(HERE.parent))

from spectrum import (DC_BINS, LOBE, SpectrumError, band_edge, blackman_harris,  # noqa: E402
                      coherent_bin, folded_bin, harmonic_dbc, noise_power, power_spectrum,
                      read_record, sfdr_db, sndr_db, write_record)

AMPLITUDE = 0.4
SEED = 1


def tone(points, bin_, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(points) / points + phase)


def counted_bins(points, osr):
    """Band less DC's leakage bins 1 to 4 and the tone's nine."""
    return band_edge(points, osr) - 4 - 9


# WINDOW AND SCALE

def test_window_is_periodic_blackman_harris():
    window = blackman_harris(16)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[8] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[15])


def test_lobe_sums_to_tone_power():
    # a sine of amplitude A carries A^2 / 2; amplitude for power would read 0.4 or 0.16
    spectrum = power_spectrum(tone(4096, 101))
    assert spectrum[101 - LOBE:101 + LOBE + 1].sum() == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-9)
    assert spectrum[101 - LOBE:101 + LOBE + 1].sum() == pytest.approx(spectrum.sum(), rel=1e-9)


def test_white_noise_sums_to_its_variance():
    # Parseval on the windowed record; bins 0 and N / 2 are counted twice, hence rel=1e-3
    noise = np.random.default_rng(SEED).normal(0, 0.01, 2 ** 18)
    window = blackman_harris(len(noise))
    expected = np.sum((window * noise) ** 2) / np.sum(window ** 2)
    assert power_spectrum(noise).sum() == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(1e-4, rel=0.02)


def test_stated_exclusions():
    assert (LOBE, DC_BINS) == (4, 4)


def test_tone_lobe_edges_are_accepted():
    points, osr = 2 ** 14, 16
    for bin_ in (9, 508):
        record = tone(points, bin_) + tone(points, 200, AMPLITUDE * 1e-3)
        assert sndr_db(record, osr, bin_) == pytest.approx(60.0, abs=1e-6)


# TONE BIN

def test_tone_bin_is_prime_near_a_fifth_of_the_band():
    assert coherent_bin(2 ** 18, 16) == 1637
    assert coherent_bin(2 ** 18, 32) == 821
    for points, osr in [(2 ** 18, 16), (2 ** 18, 32), (2 ** 12, 16)]:
        bin_ = coherent_bin(points, osr)
        assert bin_ % 2 == 1
        assert abs(bin_ - band_edge(points, osr) / 5) < 10


def test_no_tone_bin_in_a_band_too_short():
    with pytest.raises(SpectrumError, match="no prime bin"):
        coherent_bin(64, 4)


# SNDR

@pytest.mark.parametrize("osr, points", [(16, 2 ** 18), (32, 2 ** 19)])
@pytest.mark.parametrize("snr", [56.0, 80.0])
def test_sndr_of_tone_in_white_noise(snr, osr, points):
    """Noise of variance s^2 puts s^2 x 2 / N on each counted bin; the bin count is 8179."""
    bin_ = coherent_bin(points, osr)
    in_band = AMPLITUDE ** 2 / 2 / 10 ** (snr / 10)
    sigma = np.sqrt(in_band * points / 2 / counted_bins(points, osr))
    noise = np.random.default_rng(SEED).normal(0, sigma, points)
    assert sndr_db(tone(points, bin_) + noise, osr, bin_) == pytest.approx(snr, abs=0.2)


def test_sndr_of_tone_and_one_harmonic_is_exact():
    points, osr = 2 ** 14, 16
    bin_ = coherent_bin(points, osr)
    record = tone(points, bin_) + tone(points, 3 * bin_, AMPLITUDE * 10 ** (-60 / 20))
    assert sndr_db(record, osr, bin_) == pytest.approx(60.0, abs=1e-6)


def test_sndr_ignores_dc_and_out_of_band_tones():
    points, osr = 2 ** 14, 16
    edge = band_edge(points, osr)
    bin_ = coherent_bin(points, osr)
    spur = AMPLITUDE * 1e-3
    record = tone(points, bin_) + tone(points, 2 * bin_, spur) + 0.1 + tone(points, edge + LOBE, 0.1)
    assert sndr_db(record, osr, bin_) == pytest.approx(60.0, abs=1e-6)


# IN-BAND NOISE

@pytest.mark.parametrize("sigma", [0.001, 0.002])
def test_noise_power_of_white_noise_beside_a_tone(sigma):
    # s^2 over the counted bins' share of bins 1 to N / 2; sigma 1 and 2 mV differ by 4 in power
    points, osr = 2 ** 17, 16
    bin_ = coherent_bin(points, osr)
    noise = np.random.default_rng(SEED).normal(0, sigma, points)
    expected = sigma ** 2 * counted_bins(points, osr) / (points / 2)
    assert noise_power(tone(points, bin_) + noise, osr, bin_) == pytest.approx(expected, rel=0.06)


def test_noise_power_leaves_out_tone_dc_and_out_of_band():
    points, osr = 2 ** 14, 16
    bin_ = coherent_bin(points, osr)
    spur = AMPLITUDE * 1e-3
    record = tone(points, bin_) + tone(points, 2 * bin_, spur) + 0.1 + tone(points, band_edge(points, osr) + LOBE, 0.1)
    assert noise_power(record, osr, bin_) == pytest.approx(spur ** 2 / 2, rel=1e-6)


def test_noise_power_of_garbled_record_is_rejected():
    record = tone(2 ** 12, 29)
    record[7] = np.nan
    with pytest.raises(SpectrumError, match="garbled"):
        noise_power(record, 16, 29)


# SFDR

def test_third_harmonic_at_its_level_and_bin():
    points, osr = 2 ** 18, 16
    bin_ = coherent_bin(points, osr)
    noise = np.random.default_rng(SEED).normal(0, 1e-6, points)
    record = tone(points, bin_) + tone(points, 3 * bin_, AMPLITUDE * 10 ** (-75 / 20), 1.1) + noise
    sfdr, spur_bin = sfdr_db(record, osr, bin_)
    assert sfdr == pytest.approx(75.0, abs=0.2)
    assert spur_bin == 3 * bin_


@pytest.mark.parametrize("large, small", [(2, 3), (3, 2)])
def test_two_spurs_ranked_either_way(large, small):
    points, osr = 2 ** 14, 16
    bin_ = coherent_bin(points, osr)
    record = (tone(points, bin_) + tone(points, large * bin_, AMPLITUDE * 10 ** (-70 / 20))
              + tone(points, small * bin_, AMPLITUDE * 10 ** (-73 / 20)))
    sfdr, spur_bin = sfdr_db(record, osr, bin_)
    assert sfdr == pytest.approx(70.0, abs=1e-6)
    assert spur_bin == large * bin_


def test_band_edges_of_sfdr():
    """A spur on a counted bin is found at its level; one just outside is seen only by its leakage.

The band edge of 2^14 points at OSR 16 is bin 512; bins 0 to 4 are DC and its leakage.

    A coherent spur leaks into its neighbours at a1 / (2 a0) of its peak, 3.33 dB down.
    """
    points, osr, edge = 2 ** 14, 16, 512
    bin_ = coherent_bin(points, osr)
    leakage_db = 20 * np.log10(2 * 0.35875 / 0.48829)
    cases = [(edge, edge, 60.0), (edge + 1, edge, 60.0 + leakage_db),
             (5, 5, 60.0), (4, 5, 60.0 + leakage_db)]
    for spur_bin, found_bin, level in cases:
        record = tone(points, bin_) + tone(points, spur_bin, AMPLITUDE * 1e-3)
        sfdr, found = sfdr_db(record, osr, bin_)
        assert found == found_bin, spur_bin
        assert sfdr == pytest.approx(level, abs=1e-6), spur_bin


# HARMONICS

@pytest.mark.parametrize("second, third", [(-70.0, -90.0), (-90.0, -70.0)])
def test_harmonics_at_their_levels_and_bins(second, third):
    points, osr = 2 ** 14, 16
    bin_ = coherent_bin(points, osr)
    record = (tone(points, bin_) + tone(points, 2 * bin_, AMPLITUDE * 10 ** (second / 20), 1.1)
              + tone(points, 3 * bin_, AMPLITUDE * 10 ** (third / 20), 0.7))
    assert harmonic_dbc(record, osr, bin_, 2) == (pytest.approx(second, abs=0.01), 2 * bin_)
    assert harmonic_dbc(record, osr, bin_, 3) == (pytest.approx(third, abs=0.01), 3 * bin_)


def test_harmonic_above_half_the_rate_folds():
    # bin 1499 of 4096: the third harmonic at 4497 aliases to 401, the second at 2998 to 1098
    points, bin_ = 4096, 1499
    phase = 2 * np.pi * np.arange(points) / points
    record = AMPLITUDE * (np.sin(bin_ * phase) + 1e-3 * np.sin(3 * bin_ * phase) + 1e-4 * np.sin(2 * bin_ * phase))
    assert folded_bin(points, 3 * bin_) == 401
    assert harmonic_dbc(record, 1, bin_, 3) == (pytest.approx(-60.0, abs=0.01), 401)
    assert harmonic_dbc(record, 1, bin_, 2) == (pytest.approx(-80.0, abs=0.01), 1098)


def test_harmonic_averages_records_in_power():
    # -60 and -70 dBc average to 10 log10((1e-6 + 1e-7) / 2) = -62.6 dBc, not to -65
    points, osr = 2 ** 14, 16
    bin_ = coherent_bin(points, osr)
    records = [tone(points, bin_) + tone(points, 3 * bin_, AMPLITUDE * 10 ** (level / 20)) for level in (-60, -70)]
    assert harmonic_dbc(records, osr, bin_, 3)[0] == pytest.approx(10 * np.log10(0.55e-6), abs=0.01)


def test_garbled_harmonic_input_is_rejected():
    points, osr = 2 ** 12, 16
    bin_ = coherent_bin(points, osr)
    record = tone(points, bin_)
    garbled = record.copy()
    garbled[3] = np.inf
    with pytest.raises(SpectrumError, match="garbled"):
        harmonic_dbc([record, garbled], osr, bin_, 3)
    with pytest.raises(SpectrumError, match="unequal"):
        harmonic_dbc([record, record[:2048]], osr, bin_, 3)
    with pytest.raises(SpectrumError, match="no record"):
        harmonic_dbc([], osr, bin_, 3)
    for order in (1, 2.5):
        with pytest.raises(SpectrumError, match="order"):
            harmonic_dbc(record, osr, bin_, order)


@pytest.mark.parametrize("bin_, order", [(1365, 2), (1024, 4), (1023, 2)])
def test_harmonic_on_dc_nyquist_or_the_tone_is_rejected(bin_, order):
    # 2 x 1365 folds to 1366, beside the tone; 4 x 1024 to DC; 2 x 1023 beside N / 2
    record = tone(4096, bin_)
    with pytest.raises(SpectrumError, match="folds"):
        harmonic_dbc(record, 1, bin_, order)


# REJECTED RECORDS

def test_truncated_record_is_rejected():
    record = tone(2 ** 14, 53)
    with pytest.raises(SpectrumError, match="truncated"):
        sndr_db(record[:-100], 16, 53)
    with pytest.raises(SpectrumError, match="truncated"):
        sndr_db(record[:2 ** 13], 16, 53, points=2 ** 14)
    with pytest.raises(SpectrumError, match="truncated"):
        sfdr_db(record[:-1], 16, 53)


def test_garbled_record_is_rejected():
    record = tone(2 ** 14, 53)
    record[77] = np.nan
    with pytest.raises(SpectrumError, match="garbled"):
        sndr_db(record, 16, 53)
    record[77] = np.inf
    with pytest.raises(SpectrumError, match="garbled"):
        sfdr_db(record, 16, 53)
    with pytest.raises(SpectrumError, match="garbled"):
        sndr_db(["4"] * 2 ** 14, 16, 53)
    with pytest.raises(SpectrumError, match="garbled"):
        sndr_db([4] * (2 ** 14 - 1) + [None], 16, 53)


def test_record_must_be_one_dimensional():
    with pytest.raises(SpectrumError, match="one-dimensional"):
        sndr_db(tone(2 ** 14, 53).reshape(2, -1), 16, 53)


@pytest.mark.parametrize("tone_bin, message", [
    (0, "DC"), (8, "outside the band"), (509, "outside the band"),
    (600, "outside the band"), (-53, "outside the band"), (53.0, "not an integer")])
def test_tone_bin_outside_the_band_is_rejected(tone_bin, message):
    with pytest.raises(SpectrumError, match=message):
        sndr_db(tone(2 ** 14, 53), 16, tone_bin)


# RECORD FILES

def test_record_file_round_trip(tmp_path):
    codes = np.random.default_rng(SEED).integers(0, 9, 64).astype(float)
    write_record(tmp_path / "codes.txt", codes)
    assert np.array_equal(read_record(tmp_path / "codes.txt", points=64), codes)


@pytest.mark.parametrize("case, found", [("truncated.txt", 40), ("truncated_by_one.txt", 63)])
def test_truncated_file_is_rejected(case, found):
    with pytest.raises(SpectrumError, match=f"truncated record: {found} values, 64 stated"):
        read_record(CASES / case)


def test_file_shorter_than_expected_is_rejected():
    with pytest.raises(SpectrumError, match="truncated record: 64 values, 128 expected"):
        read_record(CASES / "codes_64.txt", points=128)


@pytest.mark.parametrize("case, line", [("garbled.txt", 30), ("garbled_nan.txt", 12)])
def test_garbled_file_is_rejected(case, line):
    with pytest.raises(SpectrumError, match=f"garbled line {line}"):
        read_record(CASES / case)


def test_file_without_header_is_rejected():
    with pytest.raises(SpectrumError, match="points N"):
        read_record(CASES / "no_header.txt")
