import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from decimation import RecordError, error_pct, sinc2  # noqa: E402
from ideal_loop import modulate  # noqa: E402
import modulator_post  # noqa: E402

WARM_UP = 32
MEASURED = 256
PERIOD = 50e-9


def ideal_record():
    index = np.arange(WARM_UP + MEASURED + 1)
    inputs = 0.4 * np.sin(2 * np.pi * (index - WARM_UP) / MEASURED)
    levels, _, _ = modulate(inputs)
    codes = np.concatenate([[4], np.round(levels[:-1] / 0.2 + 4)])
    return codes, inputs


def write_waveform(path, codes, source, vdd=1.8, gain=1.0, slips=None):
    """clk_out high in the first half of each cycle; the code changes at its rising edge.

    In the second half p2d is high and the DAC drives the next cycle's code, plus slips[cycle].
    """
    slips = slips or {}
    rows = []
    cycles = len(codes) + 4
    for cycle in range(cycles):
        for step in range(8):
            time = (cycle + 1) * PERIOD + step * PERIOD / 8 + 1e-12
            code = int(codes[min(cycle, len(codes) - 1)])
            driven = int(codes[min(cycle + 1, len(codes) - 1)]) + slips.get(cycle, 0)
            clock = vdd if step < 4 else 0.0
            p2d = vdd if step in (5, 6) else 0.0
            bits = [vdd * ((code >> bit) & 1) for bit in range(4)]
            gates = [0.0 if (p2d and unit < driven) else vdd for unit in range(8)]
            rows.append([time, clock, vdd] + bits + [gain * source(time), 0.1, -0.2, p2d] + gates)
    header = " ".join(modulator_post.COLUMNS)
    np.savetxt(path, np.array(rows), header=header, comments="")


def test_filter_has_unity_gain_and_fills():
    output = sinc2(np.full(100, 0.3))
    assert np.allclose(output, 0.3)
    assert len(output) == len(range(0, 100 - 30, 16))


def test_ideal_sequence_aligned():
    codes, inputs = ideal_record()
    assert error_pct(codes, inputs, WARM_UP, MEASURED) < 0.3


@pytest.mark.parametrize("shift", [1, -1])
def test_sequence_shifted_one_cycle(shift):
    codes, inputs = ideal_record()
    shifted = np.roll(codes, shift)
    assert error_pct(shifted, inputs, WARM_UP, MEASURED) > 1.0


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_wrong_gain_or_sign(scale):
    codes, inputs = ideal_record()
    assert error_pct(codes, scale * inputs, WARM_UP, MEASURED) > 10


def test_truncated_sequence_fails():
    codes, inputs = ideal_record()
    with pytest.raises(RecordError, match="cycles"):
        error_pct(codes[:-2], inputs[:-2], WARM_UP, MEASURED)


def test_code_out_of_range_fails():
    codes, inputs = ideal_record()
    codes[100] = 9
    with pytest.raises(RecordError, match="outside"):
        error_pct(codes, inputs, WARM_UP, MEASURED)


def sine_source():
    # the waveform's cycle k ends phase 1 at (k + 1.5) PERIOD
    return lambda time: 0.4 * np.sin(2 * np.pi * (time / PERIOD - 1.5 - WARM_UP) / MEASURED)


def waveform_codes():
    index = np.arange(WARM_UP + MEASURED + 2)
    inputs = 0.4 * np.sin(2 * np.pi * (index - WARM_UP) / MEASURED)
    levels, _, _ = modulate(inputs)
    return np.concatenate([[4], np.round(levels / 0.2 + 4)])


def test_waveform_aligned(tmp_path):
    path = tmp_path / "modulator.txt"
    write_waveform(path, waveform_codes(), sine_source())
    result = modulator_post.figures(modulator_post.read_record(path), 1.8)
    assert result["err_pct"] < 0.3
    assert result["swing1_v"] == pytest.approx(0.1)
    assert result["swing2_v"] == pytest.approx(0.2)
    assert result["dac_slips"] == 0


@pytest.mark.parametrize("slips", [{100: 1}, {100: -1, 250: 1}, {5: -2, 280: 1, 281: -1}])
def test_waveform_dac_slips(tmp_path, slips):
    path = tmp_path / "modulator.txt"
    write_waveform(path, waveform_codes(), sine_source(), slips=slips)
    result = modulator_post.figures(modulator_post.read_record(path), 1.8)
    assert result["dac_slips"] == len(slips)


def test_waveform_code_one_cycle_late(tmp_path):
    path = tmp_path / "modulator.txt"
    write_waveform(path, np.concatenate([[4], waveform_codes()]), sine_source())
    result = modulator_post.figures(modulator_post.read_record(path), 1.8)
    assert result["err_pct"] > 1.0


def test_waveform_inverted_input(tmp_path):
    path = tmp_path / "modulator.txt"
    write_waveform(path, waveform_codes(), sine_source(), gain=-1.0)
    result = modulator_post.figures(modulator_post.read_record(path), 1.8)
    assert result["err_pct"] > 10


def run_post(path):
    return subprocess.run([sys.executable, str(HERE.parent / "modulator_post.py"), str(path)],
                          capture_output=True, text=True)


def test_truncated_waveform_fails(tmp_path):
    path = tmp_path / "modulator.txt"
    write_waveform(path, waveform_codes()[:200], sine_source())
    result = run_post(path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "err_pct" not in result.stdout


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "modulator.txt"
    write_waveform(path, waveform_codes(), sine_source())
    lines = path.read_text().splitlines()
    lines[500] = "1.2e-6 0.0 1.8 garbage"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(path)
    assert result.returncode != 0
    assert "modulator_post:" in result.stderr


def test_missing_waveform_fails(tmp_path):
    result = run_post(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "No such file" in result.stderr
