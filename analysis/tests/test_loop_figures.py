import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import block_figures  # noqa: E402
import loop_figures  # noqa: E402

VDD = 1.8
FiguresError = block_figures.FiguresError


# INTEGRATOR RECORD
# Phase 2 held through reset until the first phase 1; then phase 1 of cycle n from 50n + 0.5 to
# 50n + 24.5 ns after the first, phase 2 from 50n + 25.5 to 50n + 49.5 ns; v1 and v2 move in
# phase 2 only.

def record(c1=0.68, c2=1.5, offset1=0.002, offset2=-0.001, dac_sign=1.0, skip=None, cycles=None,
           select_move=15.0, input_move=-12.5):
    transfers = loop_figures.TRANSFERS
    cycles = len(transfers) if cycles is None else cycles
    start = loop_figures.FIRST_PHASE1_NS
    time_ns = np.arange(0.0, start + 50.0 * cycles + 2.0, 0.05)
    p1 = np.zeros_like(time_ns)
    p2 = np.where(time_ns < start - 0.5, VDD, 0.0)
    v1 = np.zeros_like(time_ns)
    v2 = np.zeros_like(time_ns)
    x = np.full_like(time_ns, transfers[0][0])
    hin = np.full((8, len(time_ns)), VDD)
    select = np.zeros((8, len(time_ns)))
    level1 = level2 = 0.0
    chosen = loop_figures.selections()
    for n in range(cycles):
        begin = start + 50.0 * n
        p1[(time_ns > begin + 0.5) & (time_ns < begin + 24.5)] = VDD
        if n >= len(transfers):
            continue
        value, count = transfers[n]
        x[time_ns > begin + input_move] = value
        for unit in range(8):
            select[unit, time_ns > begin + select_move] = VDD * chosen[n][unit]
        if n == skip:
            continue
        phase2 = (time_ns > begin + 25.5) & (time_ns < begin + 49.5)
        p2[phase2] = VDD
        for unit in range(8):
            if chosen[n][unit]:
                hin[unit, phase2] = 0.0
        after = time_ns > begin + 30.0
        drive = value - dac_sign * loop_figures.level(count)
        step1 = c1 * drive + offset1
        step2 = c2 * level1 + offset2
        level1 += step1
        level2 += step2
        v1[after] = level1
        v2[after] = level2
    data = {"time": time_ns * 1e-9, "v(o1p)": 0.9 + v1 / 2, "v(o1n)": 0.9 - v1 / 2,
            "v(o2p)": 0.9 + v2 / 2, "v(o2n)": 0.9 - v2 / 2, "v(inp)": 0.9 + x / 2,
            "v(inn)": 0.9 - x / 2, "v(p1)": p1, "v(p2)": p2}
    for unit in range(8):
        data[f"v(hin{unit})"] = hin[unit]
        data[f"v(select{unit})"] = select[unit]
    return data


def test_known_gains_come_back():
    readings = loop_figures.transfer_readings(record(c1=0.68, c2=1.47), VDD)
    assert list(readings["count"]) == [count for _, count in loop_figures.TRANSFERS]
    (c1, offset1, _), (c2, offset2, _) = loop_figures.integrator_gains(readings)
    assert c1 == pytest.approx(0.68, abs=1e-6)
    assert c2 == pytest.approx(1.47, abs=1e-6)
    assert offset1 == pytest.approx(0.002, abs=1e-6)
    assert offset2 == pytest.approx(-0.001, abs=1e-6)


def test_unequal_gains_in_both_orders():
    first = loop_figures.integrator_gains(loop_figures.transfer_readings(record(c1=0.6, c2=1.6), VDD))
    second = loop_figures.integrator_gains(loop_figures.transfer_readings(record(c1=1.6, c2=0.6), VDD))
    assert (first[0][0], first[1][0]) == pytest.approx((0.6, 1.6), abs=1e-6)
    assert (second[0][0], second[1][0]) == pytest.approx((1.6, 0.6), abs=1e-6)


def test_swapped_integrator_sign_fails():
    with pytest.raises(FiguresError):
        loop_figures.integrator_gains(loop_figures.transfer_readings(record(c1=-0.68), VDD))
    with pytest.raises(FiguresError):
        loop_figures.integrator_gains(loop_figures.transfer_readings(record(c2=-1.5), VDD))


def test_turned_dac_sign_fails():
    with pytest.raises(FiguresError):
        loop_figures.integrator_gains(loop_figures.transfer_readings(record(dac_sign=-1.0), VDD))


def test_missing_transfer_fails():
    with pytest.raises(FiguresError):
        loop_figures.transfer_readings(record(skip=1), VDD)


def test_transfer_without_its_step_fails():
    readings = loop_figures.transfer_readings(record(), VDD)
    readings["v1"][2:] -= readings["v1"][2] - readings["v1"][1]
    with pytest.raises(FiguresError):
        loop_figures.integrator_gains(readings)


def test_selection_that_moves_inside_phase_2_fails():
    with pytest.raises(FiguresError):
        loop_figures.transfer_readings(record(select_move=27.5), VDD)


def test_input_that_moves_late_in_phase_1_fails():
    with pytest.raises(FiguresError):
        loop_figures.transfer_readings(record(input_move=20.0), VDD)


def test_short_record_fails():
    with pytest.raises(FiguresError):
        loop_figures.transfer_readings(record(cycles=len(loop_figures.TRANSFERS) - 1), VDD)


def test_missing_waveform_fails():
    data = record()
    del data["v(o2n)"]
    with pytest.raises(FiguresError):
        loop_figures.transfer_readings(data, VDD)


@pytest.mark.parametrize("drive", [[0.3, 0.5, 0.4], [0.3, -0.3, 0.3], [0.3, -0.5]])
def test_drives_that_cannot_tell_gain_from_offset_fail(drive):
    step = 0.68 * np.array(drive)
    with pytest.raises(FiguresError):
        loop_figures.line_fit(drive, step, "c1")


def test_selection_rotates_and_counts():
    chosen = loop_figures.selections()
    assert [sum(row) for row in chosen] == [count for _, count in loop_figures.TRANSFERS]
    assert chosen[0] == [1, 1, 0, 0, 0, 0, 0, 0]
    assert chosen[2] == [0, 0, 1, 1, 1, 0, 0, 0]
