"""The record is N points, N a power of two, with the tone on bin k (k cycles over the record). The
band runs from bin 1 to the band edge N / (2 OSR).

- Window: 4-term Blackman-Harris, periodic (DFT-even). A coherent tone then lands on bins k - 3
  to k + 3 alone; the main lobe's nulls are at k +- 4.
- Signal: the power sum of bins k - 4 to k + 4 (nine bins).
- DC: bin 0 and its four leakage bins 1 to 4 are excluded, so the tone sits on bin 9 or above,
  and at most four bins below the band edge.
- Noise and distortion: the power sum of every other bin from 1 to the band edge. The excluded
  bins are not filled in by extrapolation.
- Power: |X|^2 scaled by 2 / (N sum(w^2)), so that a lobe sums to the tone's power (A^2 / 2) and
  white noise of variance s^2 sums to s^2 over bins 1 to N / 2. Signal and noise use the same
  scale.
- SFDR: the tone's peak bin over the largest bin of the band outside the tone's lobe and the DC
  bins. Both are coherent tones, so peak bins compare their powers.
- Harmonics: the power of the nine bins at the harmonic's bin, folded into 0 to N / 2, over the
  tone's nine, power-averaged over records of several noise seeds.

A code record file is text: a first line `points N`, then N lines of one number each. Blank
lines and '#' comments are not allowed. read_record() refuses a file with fewer lines than
stated (truncated) or more, and a line that is not one finite number (garbled). SpectrumError
carries every refusal, of files and of records alike.
"""
import math
from pathlib import Path

import numpy as np

# 4-term Blackman-Harris, -92 dB side lobes
COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4
DC_BINS = 4


class SpectrumError(ValueError):
    pass


def blackman_harris(points):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** order * weight * np.cos(order * phase)
               for order, weight in enumerate(COEFFICIENTS))


def band_edge(points, osr):
    if not isinstance(osr, (int, np.integer)) or osr < 1:
        raise SpectrumError(f"OSR {osr!r} is not a positive integer")
    if points % (2 * osr):
        raise SpectrumError(f"{points} points do not divide into 2 x OSR {osr}")
    return points // (2 * osr)


def _is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_bin(points, osr, fraction=0.2):
    """Prime bin nearest fraction x band edge whose lobe clears DC and the band edge.

    A prime bin is odd, so it shares no factor with N and every sample of the record falls on a
    different phase of the tone. On a tie the lower bin wins.
    """
    _check_length(points)
    edge = band_edge(points, osr)
    lowest = DC_BINS + LOBE + 1
    highest = edge - LOBE
    target = fraction * edge
    candidates = [bin_ for bin_ in range(lowest, highest + 1) if _is_prime(bin_)]
    if not candidates:
        raise SpectrumError(f"no prime bin between {lowest} and {highest} "
                            f"(band edge {edge} of {points} points)")
    return min(candidates, key=lambda bin_: (abs(bin_ - target), bin_))


def _check_length(points, needed=None):
    if points < 2 or points & (points - 1):
        raise SpectrumError(f"truncated record: {points} points is not a power of two")
    if needed is not None and points < needed:
        raise SpectrumError(f"truncated record: {points} points, {needed} needed")


def _as_record(sequence):
    record = np.asarray(sequence)
    if record.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, has shape {record.shape}")
    if record.dtype.kind not in "biuf":
        raise SpectrumError(f"garbled record: values of type {record.dtype} are not real numbers")
    record = record.astype(float)
    bad = np.nonzero(~np.isfinite(record))[0]
    if len(bad):
        raise SpectrumError(f"garbled record: {len(bad)} values not finite, first at index {bad[0]}")
    return record


def power_spectrum(sequence, points=None):
    """Bins 0 to N / 2 of the windowed record, scaled so that a tone's lobe sums to A^2 / 2."""
    record = _as_record(sequence)
    _check_length(len(record), points)
    if points is not None and len(record) != points:
        raise SpectrumError(f"record holds {len(record)} points, {points} expected")
    window = blackman_harris(len(record))
    transform = np.fft.rfft(record * window)
    return 2 * np.abs(transform) ** 2 / (len(record) * np.sum(window ** 2))


def _bands(sequence, osr, tone_bin, points):
    record = _as_record(sequence)
    _check_length(len(record), points)
    edge = band_edge(len(record), osr)
    if not isinstance(tone_bin, (int, np.integer)):
        raise SpectrumError(f"tone bin {tone_bin!r} is not an integer")
    if tone_bin == 0:
        raise SpectrumError("tone bin 0 is DC")
    if not DC_BINS + LOBE < tone_bin <= edge - LOBE:
        raise SpectrumError(f"tone bin {tone_bin} outside the band: its lobe must lie within "
                            f"bins {DC_BINS + 1} to {edge} (band edge of {len(record)} points, OSR {osr})")
    spectrum = power_spectrum(record, points)
    lobe = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    others = np.zeros(len(spectrum), dtype=bool)
    others[DC_BINS + 1:edge + 1] = True
    others[lobe] = False
    return spectrum, lobe, others


def sndr_db(sequence, osr, tone_bin, points=None):
    """SNDR in dB; points, when given, is the record length the caller expects."""
    spectrum, lobe, others = _bands(sequence, osr, tone_bin, points)
    noise = spectrum[others].sum()
    if noise <= 0:
        raise SpectrumError("no noise or distortion in the band")
    return 10 * np.log10(spectrum[lobe].sum() / noise)


def sfdr_db(sequence, osr, tone_bin, points=None):
    """SFDR in dB and the bin of the largest spur."""
    spectrum, lobe, others = _bands(sequence, osr, tone_bin, points)
    candidates = np.nonzero(others)[0]
    spur_bin = int(candidates[np.argmax(spectrum[candidates])])
    if spectrum[spur_bin] <= 0:
        raise SpectrumError("no spur or noise in the band")
    return 10 * np.log10(spectrum[lobe].max() / spectrum[spur_bin]), spur_bin


def noise_power(sequence, osr, tone_bin, points=None):
    """In-band power outside the tone's lobe and the DC bins, on the scale of power_spectrum()."""
    spectrum, _, others = _bands(sequence, osr, tone_bin, points)
    return float(spectrum[others].sum())


# HARMONICS

def folded_bin(points, bin_):
    """Bin that a tone of bin_ cycles over the record lands on once sampling folds it into 0 to N / 2."""
    folded = bin_ % points
    return min(folded, points - folded)


def harmonic_dbc(records, osr, tone_bin, order, points=None):
    """Level in dBc and bin of the tone's harmonic of the given order.

    records is one record or a list of records of one length (noise seeds). The harmonic's power is
    the nine bins of its lobe at the folded bin, the tone's the nine of its own; each is averaged
    over the records before the ratio is taken, so noise seeds average in power. Noise in the
    harmonic's lobe counts with it.
    """
    if isinstance(records, np.ndarray) and records.ndim == 1:
        records = [records]
    records = list(records)
    if not records:
        raise SpectrumError("no record to measure harmonics on")
    if not isinstance(order, (int, np.integer)) or order < 2:
        raise SpectrumError(f"harmonic order {order!r} is not an integer of 2 or more")
    lengths = {len(_as_record(record)) for record in records}
    if len(lengths) != 1:
        raise SpectrumError(f"records of unequal length {sorted(lengths)}")
    length = lengths.pop()
    harmonic = folded_bin(length, order * tone_bin)
    if harmonic - LOBE <= DC_BINS or harmonic + LOBE > length // 2 or abs(harmonic - tone_bin) <= 2 * LOBE:
        raise SpectrumError(f"harmonic {order} of bin {tone_bin} folds to bin {harmonic}, where its lobe "
                            f"meets DC, the Nyquist bin or the tone's lobe")
    tone_power = 0.0
    harmonic_power = 0.0
    for record in records:
        spectrum, lobe, _ = _bands(record, osr, tone_bin, points)
        tone_power += spectrum[lobe].sum()
        harmonic_power += spectrum[harmonic - LOBE:harmonic + LOBE + 1].sum()
    if harmonic_power <= 0 or tone_power <= 0:
        raise SpectrumError("no power at the tone or its harmonic")
    return 10 * np.log10(harmonic_power / tone_power), harmonic


# CODE RECORD FILES

def write_record(path, sequence):
    record = _as_record(sequence)
    lines = [f"points {len(record)}"] + [repr(float(value)) for value in record]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, points=None):
    """Values of a code record file; points, when given, is the length the caller expects."""
    try:
        lines = Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: {error}") from error
    if lines and lines[-1] == "":
        lines.pop()
    header = lines[0].split() if lines else []
    if len(header) != 2 or header[0] != "points" or not header[1].isdigit():
        raise SpectrumError(f"{path}: line 1 must be 'points N', found {lines[0] if lines else 'an empty file'!r}")
    stated = int(header[1])
    body = lines[1:]
    if len(body) < stated:
        raise SpectrumError(f"{path}: truncated record: {len(body)} values, {stated} stated")
    if len(body) > stated:
        raise SpectrumError(f"{path}: {len(body)} values, {stated} stated")
    if points is not None and stated != points:
        raise SpectrumError(f"{path}: truncated record: {stated} values, {points} expected"
                            if stated < points else f"{path}: {stated} values, {points} expected")
    values = np.empty(stated)
    for number, line in enumerate(body, start=2):
        try:
            values[number - 2] = float(line)
        except ValueError:
            raise SpectrumError(f"{path}: garbled line {number}: {line!r}") from None
        if not math.isfinite(values[number - 2]):
            raise SpectrumError(f"{path}: garbled line {number}: {line!r} is not finite")
    return values
