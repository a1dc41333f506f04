#!/usr/bin/env python3
"""Model figures at the run's corner and sample.

usage: model_bench.py [--figures FILE] [--cycles N]

The block figures come from analysis/block_figures.py at the corner and mismatch sample of the run
(or from FILE). The model then runs a -6 dBFS tone near a fifth of the band in both modes, with DWA
and with plain thermometer selection, with dither on, and once more as the ideal loop. H2 and H3
in fast mode, with DWA and without, come from a -6 dBFS tone near a tenth of the band,
power-averaged over four noise seeds.
"""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import spectrum  # noqa: E402

CYCLES = 2 ** 18
AMPLITUDE = 0.4          # -6 dBFS of 0.8 V
OSR = model_run.OSR
SETTLED = 64             # cycles left out of the swing figures
NOISE_SEEDS = 4          # records a harmonic is averaged over
SEED_STRIDE = 1000       # between a sample's noise seeds, so that samples share none
# Harmonics are read on a tone at a tenth of the band: H3 then lies at 0.3 of the band, where the
# shaped noise in its lobe is about -101 dBc at 2^18 points, against -92 dBc at 0.6 of the band.
HARMONIC_FRACTION = 0.1


def tone_bin(cycles, osr, fraction=0.2):
    return spectrum.coherent_bin(cycles, osr, fraction=fraction)


def record(figures, folder, mode, cycles, seed, swings=False, fraction=0.2, **options):
    osr = OSR[mode]
    bin_ = tone_bin(cycles, osr, fraction)
    result = model_run.run(figures, model_run.sine(cycles, AMPLITUDE, bin_), folder, mode=mode, seed=seed,
                           codes_only=not swings, **options)
    levels = (result["codes"] - 4) * model_run.FULL_SCALE / 4
    sfdr, _ = spectrum.sfdr_db(levels, osr, bin_)
    figures_of_record = {"levels": levels, "sndr": spectrum.sndr_db(levels, osr, bin_), "sfdr": sfdr}
    if swings:
        figures_of_record["swing1"] = float(np.max(np.abs(result["v1"][SETTLED:])))
        figures_of_record["swing2"] = float(np.max(np.abs(result["v2"][SETTLED:])))
    return figures_of_record


def harmonics(figures, folder, cycles, seed, **options):
    """H2 and H3 in fast mode (dBc), power-averaged over NOISE_SEEDS noise seeds."""
    records = [record(figures, folder, "fast", cycles, seed + SEED_STRIDE * index, fraction=HARMONIC_FRACTION,
                      **options)["levels"] for index in range(NOISE_SEEDS)]
    bin_ = tone_bin(cycles, OSR["fast"], HARMONIC_FRACTION)
    return [spectrum.harmonic_dbc(records, OSR["fast"], bin_, order)[0] for order in (2, 3)]


def figures_of_model(figures, folder, cycles, seed):
    fast = record(figures, folder, "fast", cycles, seed, swings=True)
    thermometer = record(figures, folder, "fast", cycles, seed, dwa=False)
    lowpower = record(figures, folder, "lowpower", cycles, seed)
    dither = record(figures, folder, "fast", cycles, seed, swings=True, dither=True)
    h2_fast, h3_fast = harmonics(figures, folder, cycles, seed)
    h2_thermometer, h3_thermometer = harmonics(figures, folder, cycles, seed, dwa=False)
    ideal = model_run.ideal()
    ideal_fast = record(ideal, folder, "fast", cycles, seed, swings=True, errors=False)
    ideal_lowpower = record(ideal, folder, "lowpower", cycles, seed, errors=False)
    return {
        "sndr_fast_db": fast["sndr"],
        "sfdr_fast_db": fast["sfdr"],
        "sndr_lp_db": lowpower["sndr"],
        "dwa_gain_db": fast["sfdr"] - thermometer["sfdr"],
        "sfdr_thermometer_db": thermometer["sfdr"],
        "sfdr_lp_db": lowpower["sfdr"],
        "h2_fast_dbc": h2_fast,
        "h3_fast_dbc": h3_fast,
        "h2_thermometer_dbc": h2_thermometer,
        "h3_thermometer_dbc": h3_thermometer,
        "swing1_v": fast["swing1"],
        "swing2_v": fast["swing2"],
        "swing1_dither_v": dither["swing1"],
        "swing2_dither_v": dither["swing2"],
        "sndr_dither_db": dither["sndr"],
        "comparator_offset_rms_mv": 1000 * float(np.sqrt(np.mean(np.square(figures["comparator_offset_v"])))),
        "comparator_offset_max_mv": 1000 * float(np.max(np.abs(figures["comparator_offset_v"]))),
        "ideal_sndr_fast_db": ideal_fast["sndr"],
        "ideal_sfdr_fast_db": ideal_fast["sfdr"],
        "ideal_sndr_lp_db": ideal_lowpower["sndr"],
        "ideal_swing1_v": ideal_fast["swing1"],
        "ideal_swing2_v": ideal_fast["swing2"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--figures", type=Path, help="block figures (JSON) in place of a simulation")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        if arguments.figures:
            figures = json.loads(arguments.figures.read_text())
        else:
            import block_figures
            figures = block_figures.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            (folder / "figures.json").write_text(json.dumps(figures, indent=1))
        result = figures_of_model(figures, folder, arguments.cycles, seed)
    except (model_run.ModelError, spectrum.SpectrumError, OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
