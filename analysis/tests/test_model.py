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
            "noise_v2_per_hz": 0.0, "noise_rms_v": 0.0}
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
