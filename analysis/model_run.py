"""Runs model/shimra_model.sv over an input record with the block figures of a corner and sample."""
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vshimra_run"
SENTINEL = 271828.0
OPEN = 1e30              # the model's bound where a code has no threshold
FULL_SCALE = 0.8
UNITS = 8

# sampling period, fast and low-power mode
PERIOD = {"fast": 50e-9, "lowpower": 200e-9}
OSR = {"fast": 16, "lowpower": 32}
# corner of the flicker excess's first-order noise, over the band edge
FLICKER_CORNER = 0.1
# Phase 2 loses its two non-overlap gaps and the delay of p2d to the settling time. phase_gaps
# reads each gap at 0.42 to 0.69 ns and p2d 0.47 to 0.73 ns after p2 over the corners (ci), so
# 2 ns covers all three at every corner.
GAPS = 2e-9


RESIDUAL_NOISE = 1e-3


class ModelError(RuntimeError):
    pass


def ideal():
    """Block figures of the ideal loop: every error off, nominal capacitors."""
    ota = {"dc_gain": 1e9, "loop_ugb_hz": 1e12, "slew_v_per_s": 1e15, "out_max_v": 10.0,
           "noise_v2_per_hz": 0.0, "noise_rms_v": 0.0, "flicker_excess_v2": 0.0}
    return {
        "ota1": {"fast": ota, "lowpower": ota}, "ota2": {"fast": ota, "lowpower": ota},
        "summer_weights": [1.0, 3.0, 1.0], "dither_weight": 0.025, "summer_gain": 1.0,
        "c1": 2 / 3, "c2": 1.5, "tap_scale": 1.0, "rotation_residual": 0.0,
        "threshold_error_v": [0.0] * UNITS, "comparator_error_v": [0.0] * UNITS,
        "comparator_offset_v": [0.0] * UNITS,
        "unit_cap_f": {"p": [125e-15] * UNITS, "n": [125e-15] * UNITS},
        "c_int1_f": 1.5e-12, "c_s2_f": 0.375e-12, "c_int2_f": 0.25e-12, "ktc_rms_v": 0.0,
    }


def check_comparator_errors(figures):
    """comparator_error_v must be comparator_offset_v referred to x through summer_gain."""
    latch = np.asarray(figures["comparator_offset_v"], dtype=float)
    referred = np.asarray(figures["comparator_error_v"], dtype=float)
    if latch.shape != referred.shape or not np.allclose(referred * figures["summer_gain"], latch, rtol=0.01, atol=1e-5):
        raise ModelError("comparator_error_v is not comparator_offset_v / summer_gain")


def flicker(figures, mode):
    """Pole and step of the first-order noise at x whose in-band power is the OTAs' flicker excess.

    OTA1's excess passes to x as it is: its noise reaches the output through 2 z^-1 - z^-2, one in
    band. OTA2's enters v2 as C_s2 / C_int2 v_n and the output through a2 (1 - z^-1), so referred
    to x its power is multiplied by (C_s2 / C_int2 a2 2 sin(pi / (2 OSR)))^2, taken at the band edge
    where the first integrator's gain is least: 0.087 in fast mode and 0.022 in low power for the
    built 1.5 and 1, and less where 1/f noise lies, near DC.
    """
    ratio = figures["c_s2_f"] / figures["c_int2_f"]
    second = (ratio * figures["summer_weights"][2] * 2 * np.sin(np.pi / (2 * OSR[mode]))) ** 2
    power = figures["ota1"][mode]["flicker_excess_v2"] + second * figures["ota2"][mode]["flicker_excess_v2"]
    if not power >= 0:
        raise ModelError(f"flicker excess {power!r} is not a power")
    edge = np.pi / OSR[mode]
    pole = np.exp(-FLICKER_CORNER * edge)
    in_band = 2 / np.pi * np.arctan((1 + pole) / (1 - pole) * np.tan(edge / 2))
    return pole, np.sqrt(power * (1 - pole ** 2) / in_band)


def parameters(figures, mode="fast", dwa=True, dither=False, rotate=True, errors=True, noise=None, seed=1,
               cycles=0, codes_only=False, replay=False, pointer=0):
    """The runner's parameter list, in the order that model/shimra_run.sv reads it.

    errors switches settling and noise together; noise, when given, switches noise alone.
    """
    if mode not in PERIOD:
        raise ModelError(f"mode must be fast or lowpower, not {mode}")
    try:
        ota1 = figures["ota1"][mode]
        ota2 = figures["ota2"][mode]
        caps = [(p + n) / 2 for p, n in zip(figures["unit_cap_f"]["p"], figures["unit_cap_f"]["n"], strict=True)]
        threshold_errors = list(figures["threshold_error_v"])
        comparator_errors = list(figures["comparator_error_v"])
        check_comparator_errors(figures)
        values = [PERIOD[mode] / 2 - GAPS]
        for ota in (ota1, ota2):
            values += [ota["dc_gain"], ota["loop_ugb_hz"], ota["slew_v_per_s"], ota["out_max_v"], ota["noise_rms_v"]]
        values += [figures["ktc_rms_v"], *flicker(figures, mode)] + caps
        values += [figures["c_int1_f"], figures["c_s2_f"], figures["c_int2_f"], figures["c1"], figures["c2"]]
        values += [figures["summer_weights"][1], figures["summer_weights"][2], figures["dither_weight"]]
        values += [figures["tap_scale"]] + threshold_errors + comparator_errors + [figures["rotation_residual"]]
        values = [float(value) for value in values]
        if not (figures["c1"] > 0 and figures["c2"] > 0 and figures["tap_scale"] > 0):
            raise ModelError("c1, c2 and tap_scale must be positive")
        # a settled move reads a few ppm either side of zero (ff_hot, run ci3)
        if not -RESIDUAL_NOISE <= figures["rotation_residual"] < 1:
            raise ModelError(f"rotation_residual {figures['rotation_residual']!r} is not a share of the move")
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise ModelError(f"block figures incomplete: {error!r}") from error
    if len(caps) != UNITS or len(threshold_errors) != UNITS or len(comparator_errors) != UNITS:
        raise ModelError("block figures need eight unit capacitors a side, eight threshold errors and "
                         "eight comparator errors")
    noise = errors if noise is None else noise
    values += [float(dwa), float(dither), float(rotate), float(errors), float(noise), float(seed), float(cycles),
               float(codes_only), float(replay), float(pointer)]
    if not all(np.isfinite(values)):
        raise ModelError("a block figure is not a number")
    return values


def read_output(path, cycles, codes_only, reals=2):
    text = path.read_text()
    if codes_only:
        codes = np.frombuffer(text.encode(), dtype=np.uint8).astype(int) - ord("0")
        if len(codes) != cycles or np.any((codes < 0) | (codes > UNITS)):
            raise ModelError(f"model wrote {len(codes)} codes, {cycles} expected, or a code outside 0 to 8")
        return {"codes": codes}
    width = 2 + 17 * reals
    raw = np.frombuffer(text.encode(), dtype=np.uint8)
    if len(raw) != width * cycles:
        raise ModelError(f"model wrote {len(raw) / width:g} lines, {cycles} expected")
    raw = raw.reshape(cycles, width)
    if np.any(raw[:, 1:width - 1:17] != ord(" ")) or np.any(raw[:, width - 1] != ord("\n")):
        raise ModelError("model output garbled")
    codes = raw[:, 0].astype(int) - ord("0")
    if np.any((codes < 0) | (codes > UNITS)):
        raise ModelError("model wrote a code outside 0 to 8")
    columns = np.concatenate([np.arange(2 + 17 * index, 18 + 17 * index) for index in range(reals)])
    values = np.frombuffer(bytes.fromhex(raw[:, columns].tobytes().decode()), dtype=">f8").astype(float)
    return {"codes": codes, "reals": values.reshape(cycles, reals)}


def simulate(values, inputs, folder, reals):
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is missing: run make model")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        work = Path(work)
        (work / "parameters.txt").write_text("".join(f"{value:.17g}\n" for value in values + [SENTINEL]))
        (work / "input.bin").write_bytes(np.ascontiguousarray(inputs, dtype=">f8").tobytes())
        command = [str(BINARY), f"+params={work / 'parameters.txt'}", f"+input={work / 'input.bin'}",
                   f"+output={work / 'output.txt'}"]
        result = subprocess.run(command, capture_output=True, text=True, cwd=work,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
        if result.returncode != 0:
            raise ModelError(f"model failed: {result.stdout[-500:]} {result.stderr[-500:]}")
        return read_output(work / "output.txt", len(inputs), reals == 0, reals)


def run(figures, inputs, folder, codes_only=False, **options):
    """Codes (y[n], the decision on inputs[n]), and unless codes_only v1 and v2 after cycle n."""
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the input record must be a non-empty sequence of numbers")
    values = parameters(figures, cycles=len(inputs), codes_only=codes_only, **options)
    output = simulate(values, inputs, folder, 0 if codes_only else 2)
    if codes_only:
        return output
    return {"codes": output["codes"], "v1": output["reals"][:, 0], "v2": output["reals"][:, 1]}


def replay(figures, record, folder, mode="fast", dwa=True, pointer=0):
    """The model's one-step prediction of a record of the circuit, by the model's own equations.

    record holds equal-length arrays: x[n], the input sampled at the end of phase 1, code[n], the
    decision on it, and v1[n] and v2[n], the integrator outputs then. Each cycle starts from the
    record's v1[n] and v2[n] and takes its x[n] and code[n], with settling on, noise and dither
    off, and the DWA pointer advanced by the record's codes from pointer (0 after the logic's
    reset). Returns v1_next[n] and v2_next[n], the prediction of v1[n + 1] and v2[n + 1];
    level[n] = x[n] + a1 v1[n] + a2 v2[n]; and low[n] and high[n], the interval in which the
    model's quantizer puts level[n] for code[n] (-inf below code 0, inf above code 8).
    """
    try:
        columns = [np.asarray(record[name], dtype=float) for name in ("x", "code", "v1", "v2")]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"replay record incomplete: {error!r}") from error
    lengths = {len(column) for column in columns}
    if any(column.ndim != 1 for column in columns) or len(lengths) != 1 or 0 in lengths:
        raise ModelError("replay record needs x, code, v1 and v2 of one, equal, non-zero length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError("replay record holds a value that is not a number")
    codes = columns[1]
    if np.any((codes != np.round(codes)) | (codes < 0) | (codes > UNITS)):
        raise ModelError("replay record holds a code that is not a whole number from 0 to 8")
    if pointer not in range(UNITS):
        raise ModelError(f"DWA pointer {pointer!r} is not 0 to 7")
    cycles = len(codes)
    values = parameters(figures, mode=mode, dwa=dwa, dither=False, errors=True, noise=False, cycles=cycles,
                        replay=True, pointer=pointer)
    output = simulate(values, np.column_stack(columns), folder, 5)
    if np.any(output["codes"] != codes):
        raise ModelError("model did not take the record's codes")
    reals = output["reals"]
    low = np.where(reals[:, 3] <= -OPEN, -np.inf, reals[:, 3])
    high = np.where(reals[:, 4] >= OPEN, np.inf, reals[:, 4])
    return {"v1_next": reals[:, 0], "v2_next": reals[:, 1], "level": reals[:, 2], "low": low, "high": high}


def replay_figures(record, prediction):
    """Residuals of the one-step prediction (rms, mV) and the share of decisions outside the model's interval (%)."""
    v1 = np.asarray(record["v1"], dtype=float)
    v2 = np.asarray(record["v2"], dtype=float)
    if len(v1) < 2 or len(v1) != len(prediction["v1_next"]) or len(v2) != len(v1):
        raise ModelError("record and prediction differ in length, or hold fewer than two cycles")
    outside = (prediction["level"] < prediction["low"]) | (prediction["level"] > prediction["high"])
    return {
        "v1_residual_mv": 1000 * float(np.sqrt(np.mean((prediction["v1_next"][:-1] - v1[1:]) ** 2))),
        "v2_residual_mv": 1000 * float(np.sqrt(np.mean((prediction["v2_next"][:-1] - v2[1:]) ** 2))),
        "outside_pct": 100 * float(np.mean(outside)),
    }


def sine(cycles, amplitude, tone_bin, record=None):
    """A coherent sine of tone_bin periods over record cycles (default: cycles)."""
    record = record or cycles
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / record)
