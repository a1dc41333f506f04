#!/usr/bin/env python3
"""Whole modulator on transistors, then the model on the same input samples.

usage: modulator_bench.py DECK

Runs DECK (bench/modulator.sp) in ngspice with the corner's header and cells, prints the figures
of analysis/modulator_post.py and idd_ma, then simulates the block figures at the same corner and
sample, runs the model on the input as sampled at the recorded clk_out edges and prints agree_pct:
the worst difference of the sinc-squared, decimate-by-16 outputs, in % of full scale, over the
measured cycles. Last, the model replays the circuit's own states one cycle at a time
(analysis/replay.py): v1_residual_mv, v2_residual_mv and outside_pct.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_figures  # noqa: E402
import model_run  # noqa: E402
import replay  # noqa: E402
from decimation import RecordError, sinc2, STEP, FULL_SCALE  # noqa: E402
from modulator_post import WARM_UP, MEASURED, figures, read_codes, read_record, sampling_edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot open|failed to load",
                      re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.inc(lude)?\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def expand(path):
    """The lines of a project file with its includes in place and $ROOT filled in, as signoff
    writes a deck bench's run.sp; d_cosim finds its library only by that path."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = ROOT / match.group(2)
            if not included.is_file():
                raise BenchError(f"{path}: included file {match.group(2)} is missing")
            lines += expand(included)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def simulate(deck, folder, header, netlist):
    """ngspice on the deck's own lines, after the header and the cells that signoff wrote."""
    lines = expand(deck)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    run = folder / "run.sp"
    run.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [".end", ""]))
    # ngspice reads .spiceinit from its working folder; the deck's includes are relative to the root
    (folder / ".spiceinit").write_text("\n".join(block_figures.SPICEINIT + [f"setcs sourcepath = ( $sourcepath {ROOT} )", ""]))
    result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        found = failure.group(0) if failure else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {deck} ({found}); see {folder / 'run.log'}")
    current = re.findall(r"^idd_ma\s*=\s*(\S+)", log, re.MULTILINE)
    if len(current) != 1:
        raise BenchError(f"{folder / 'run.log'}: one idd_ma expected, found {len(current)}")
    return float(current[0])


def agreement(record, vdd, model_codes):
    """agree_pct: model codes (model_codes[k] answers inputs[k]) against the circuit's (codes[k + 1])."""
    levels_circuit = (record["codes"][WARM_UP + 1:WARM_UP + MEASURED + 1] - 4) * STEP
    levels_model = (model_codes[WARM_UP:WARM_UP + MEASURED] - 4) * STEP
    if len(levels_circuit) != MEASURED or len(levels_model) != MEASURED:
        raise RecordError("the records are shorter than the measured cycles")
    return 100 * float(np.max(np.abs(sinc2(levels_model) - sinc2(levels_circuit)))) / FULL_SCALE


def sampled(record, vdd):
    """Codes and inputs at the clk_out falling edges after reset, as err_pct reads them."""
    threshold = vdd / 2
    edges, _ = sampling_edges(record, threshold, WARM_UP + MEASURED + 1)
    return {"inputs": np.interp(edges, record["time"], record["input"]), "codes": read_codes(record, edges, threshold)}


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.strip())
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        idd_ma = simulate(ROOT / sys.argv[1], folder, header, netlist)
        record = read_record(folder / "modulator.txt")
        result = figures(record, vdd)
        result["idd_ma"] = idd_ma
        samples = sampled(record, vdd)
        blocks = block_figures.measure(folder / "blocks", header, netlist)
        (folder / "figures.json").write_text(json.dumps(blocks, indent=1))
        model = model_run.run(blocks, samples["inputs"], folder, mode="fast", seed=seed)
        result["agree_pct"] = agreement(samples, vdd, model["codes"])
        states = replay.states(record, vdd)
        replay.write(states, folder / "replay.txt", "this run")
        result.update(replay.figures(blocks, states, folder))
    except KeyError as error:
        print(f"modulator_bench: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, RecordError, model_run.ModelError, OSError, RuntimeError, ValueError) as error:
        print(f"modulator_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
