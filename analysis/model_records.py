#!/usr/bin/env python3
"""Long model records for the datasheet: spectra, SNDR against input level, DWA against plain
thermometer selection, 2^20 points, overload and recovery, and SFDR and H3 against the unit
capacitors' mismatch.

usage: model_records.py FIGURES DOC

FIGURES is the block-figure file of a model run (figures.json). Writes the plots into DOC and
prints a table of results in reStructuredText.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import spectrum  # noqa: E402

POINTS = 2 ** 18
LONG = 2 ** 20
FULL_SCALE = 0.8
OSR = {"fast": 16, "lowpower": 32}
RATE = {"fast": 20e6, "lowpower": 5e6}
LEVELS_DB = [-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1.5, -1, -0.5, 0]
SIZE = (6, 4)
# Unit sigma from the kit's combined models (0.47%um/sqrt(area), 7.75 um unit) to its older MIM
# model (2.8%um); four seeded draws of both sides' units at each.
SIGMAS = [0.0006, 0.001, 0.0015, 0.002, 0.0025, 0.003, 0.0036]
KIT_SIGMAS = {"combined models": 0.0006, "older MIM model": 0.0036}
DRAWS = 4
HARMONIC_FRACTION = 0.1


def levels(result):
    return (result["codes"] - 4) * FULL_SCALE / 4


def tone(figures, work, mode, points=POINTS, level_db=-6.0, **options):
    bin_ = spectrum.coherent_bin(points, OSR[mode])
    amplitude = FULL_SCALE * 10 ** (level_db / 20)
    result = model_run.run(figures, model_run.sine(points, amplitude, bin_), work, mode=mode, **options)
    sequence = levels(result)
    sfdr, spur = spectrum.sfdr_db(sequence, OSR[mode], bin_)
    return {"sequence": sequence, "bin": bin_, "sndr": spectrum.sndr_db(sequence, OSR[mode], bin_),
            "sfdr": sfdr, "spur": spur, "swing1": np.max(np.abs(result["v1"][64:])),
            "swing2": np.max(np.abs(result["v2"][64:]))}


def plot_spectrum(records, path, title):
    figure, axes = plot.subplots(figsize=SIZE)
    for label, (record, mode) in records.items():
        power = spectrum.power_spectrum(record["sequence"])
        frequency = np.arange(len(power)) * RATE[mode] / len(record["sequence"])
        reference = power[record["bin"]]
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / reference + 1e-30), linewidth=0.5,
                      label=f"{label}: SNDR {record['sndr']:.1f} dB, SFDR {record['sfdr']:.1f} dB")
        axes.axvline(RATE[mode] / (2 * OSR[mode]), color="gray", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 10)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plot.close(figure)


def drawn_units(figures, sigma, draw):
    """Both sides' units drawn around the measured mean with relative sigma."""
    mean = np.mean(figures["unit_cap_f"]["p"] + figures["unit_cap_f"]["n"])
    generator = np.random.default_rng(draw)
    return {side: list(mean * (1 + sigma * generator.standard_normal(model_run.UNITS))) for side in ("p", "n")}


def mismatch_sweep(figures, work):
    """SFDR of each draw and H3 power-averaged over the draws, fast mode, DWA on and off."""
    points = POINTS
    sfdr_bin = spectrum.coherent_bin(points, OSR["fast"])
    harmonic_bin = spectrum.coherent_bin(points, OSR["fast"], fraction=HARMONIC_FRACTION)
    results = {}
    for dwa in (True, False):
        for sigma in SIGMAS:
            sfdr = []
            harmonic_records = []
            for draw in range(DRAWS):
                drawn = {**figures, "unit_cap_f": drawn_units(figures, sigma, draw)}
                codes = model_run.run(drawn, model_run.sine(points, 0.4, sfdr_bin), work, dwa=dwa, seed=draw,
                                      codes_only=True)
                sfdr.append(spectrum.sfdr_db(levels(codes), OSR["fast"], sfdr_bin)[0])
                codes = model_run.run(drawn, model_run.sine(points, 0.4, harmonic_bin), work, dwa=dwa, seed=draw,
                                      codes_only=True)
                harmonic_records.append(levels(codes))
            h3 = spectrum.harmonic_dbc(harmonic_records, OSR["fast"], harmonic_bin, 3)[0]
            results[dwa, sigma] = {"sfdr": sfdr, "h3": h3}
    return results


def plot_mismatch(results, path, corner):
    figure, (left, right) = plot.subplots(1, 2, figsize=(7, 3.2))
    percent = 100 * np.array(SIGMAS)
    for dwa, label, colour in ((True, "DWA", "tab:blue"), (False, "thermometer", "tab:red")):
        for index, sigma in enumerate(SIGMAS):
            left.plot([percent[index]] * DRAWS, results[dwa, sigma]["sfdr"], ".", color=colour, markersize=3)
        left.plot(percent, [np.median(results[dwa, sigma]["sfdr"]) for sigma in SIGMAS], color=colour, label=label)
        right.plot(percent, [results[dwa, sigma]["h3"] for sigma in SIGMAS], marker="o", markersize=3,
                   color=colour, label=label)
    for axes in (left, right):
        for name, sigma in KIT_SIGMAS.items():
            axes.axvline(100 * sigma, color="gray", linestyle="--", linewidth=0.7)
        axes.set_xlabel("unit capacitor sigma (%)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    left.set_ylabel("SFDR (dB), median and draws")
    right.set_ylabel("H3 (dBc), mean power")
    figure.suptitle(f"model, fast mode, -6 dBFS, {corner}, {DRAWS} unit draws a point, SFDR at 0.2 and H3 at "
                    f"{HARMONIC_FRACTION} of the band\ndashed: the kit's combined models and its older MIM model",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plot.close(figure)


def sweep(figures, work, mode):
    return [(level, tone(figures, work, mode, level_db=level)["sndr"]) for level in LEVELS_DB]


def overload(figures, work):
    """Input steps to 1.2 times full scale for 2000 cycles, then back to -6 dBFS; cycles until both
    integrators are back inside 0.3 V."""
    points = 8192
    bin_ = spectrum.coherent_bin(points, 16)
    inputs = model_run.sine(points, 0.4, bin_)
    inputs[2000:4000] = 0.96
    result = model_run.run(figures, inputs, work, mode="fast")
    inside = (np.abs(result["v1"]) < 0.3) & (np.abs(result["v2"]) < 0.3)
    after = inside[4000:]
    outside = np.nonzero(~after)[0]
    recovered = int(outside[-1] + 1) if len(outside) else 0
    return {"peak_v1": float(np.max(np.abs(result["v1"][2000:4000]))), "recovery_cycles": recovered,
            "stays": bool(recovered < len(after) - 1000)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip())
    figures = json.loads(Path(sys.argv[1]).read_text())
    doc = Path(sys.argv[2])
    work = Path(__file__).resolve().parent.parent / "build" / "model" / "records"
    work.mkdir(parents=True, exist_ok=True)
    corner = figures["corner"]
    rows = []

    fast = tone(figures, work, "fast")
    lowpower = tone(figures, work, "lowpower")
    plot_spectrum({"fast, 20 MHz": (fast, "fast")}, doc / "spectrum_fast.png",
                  f"model, fast mode, -6 dBFS, {corner}, 2^18 points, Blackman-Harris")
    plot_spectrum({"low power, 5 MHz": (lowpower, "lowpower")}, doc / "spectrum_lowpower.png",
                  f"model, low-power mode, -6 dBFS, {corner}, 2^18 points, Blackman-Harris")
    rows += [("SNDR, fast, -6 dBFS, 2^18", f"{fast['sndr']:.1f} dB"),
             ("SFDR, fast, -6 dBFS, 2^18", f"{fast['sfdr']:.1f} dB"),
             ("SNDR, low power, -6 dBFS, 2^18", f"{lowpower['sndr']:.1f} dB"),
             ("SFDR, low power, -6 dBFS, 2^18", f"{lowpower['sfdr']:.1f} dB")]

    thermometer = tone(figures, work, "fast", dwa=False)
    plot_spectrum({"DWA": (fast, "fast"), "thermometer": (thermometer, "fast")}, doc / "sfdr_dwa.png",
                  f"model, fast mode, DWA against plain thermometer selection, {corner}")
    rows += [("SFDR, fast, plain thermometer selection", f"{thermometer['sfdr']:.1f} dB")]

    long_fast = tone(figures, work, "fast", points=LONG)
    long_lowpower = tone(figures, work, "lowpower", points=LONG)
    rows += [("SNDR, fast, 2^20", f"{long_fast['sndr']:.1f} dB"),
             ("SFDR, fast, 2^20", f"{long_fast['sfdr']:.1f} dB"),
             ("SNDR, low power, 2^20", f"{long_lowpower['sndr']:.1f} dB")]

    curves = {mode: sweep(figures, work, mode) for mode in OSR}
    figure, axes = plot.subplots(figsize=SIZE)
    for mode, points in curves.items():
        axes.plot([level for level, _ in points], [value for _, value in points], marker="o", markersize=3, label=mode)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"model, SNDR against input level, {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(doc / "sndr_level.png", dpi=100)
    plot.close(figure)
    for mode, points in curves.items():
        best = max(points, key=lambda point: point[1])
        rows.append((f"peak SNDR, {mode}", f"{best[1]:.1f} dB at {best[0]} dBFS"))
        rows.append((f"SNDR at 0 dBFS, {mode}", f"{points[-1][1]:.1f} dB"))

    mismatch = mismatch_sweep(figures, work)
    plot_mismatch(mismatch, doc / "sfdr_sigma.png", corner)
    for sigma in (0.0006, 0.003, 0.0036):
        for dwa, name in ((True, "DWA"), (False, "thermometer")):
            result = mismatch[dwa, sigma]
            rows.append((f"unit sigma {100 * sigma:.2f}%, {name}: SFDR median, H3",
                         f"{np.median(result['sfdr']):.1f} dB, {result['h3']:.1f} dBc"))

    recovery = overload(figures, work)
    rows.append(("overload: peak v1 at 1.2 x full scale", f"{recovery['peak_v1']:.2f} V"))
    rows.append(("overload: cycles to recover within 0.3 V", f"{recovery['recovery_cycles']}"
                 + ("" if recovery["stays"] else " (not recovered within the record)")))

    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = "=" * width + " " + "=" * value_width
    print(f".. Generated by analysis/model_records.py (make records) from the block figures of the model")
    print(f"   bench at {corner} with nominal devices; model, not transistors.")
    print()
    print(rule)
    print(f"{'record':<{width}} {'result':<{value_width}}")
    print(rule)
    for name, value in rows:
        print(f"{name:<{width}} {value:<{value_width}}")
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
