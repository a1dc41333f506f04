#!/usr/bin/env python3
"""Logic-only run of the DWA logic through the bridges, d_cosim and buffers of the transistor runs.

usage: cosim_bench.py [--cycles N] [--seed S] [--folder DIR]

Thermometer bits change 0.01 to 0.15 ns apart, in both directions and in random order, as the
comparators fall after each strobe. The selection and the code are read late in each cycle and
compared with the RTL's rule, and the rotation lines must be one-hot. Prints slips (cycles that
disagree) and cycles.
"""
import argparse
import os
import random
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "spice" / "dwa_logic.spice"
VDD = 1.8
CLOCK = 25e-9        # fast mode: two clocks a sampling cycle
RESET_CLOCKS = 4
EDGE = 10e-12


class BenchError(RuntimeError):
    pass


# RTL RULE

def expected(codes, dwa_enabled=True):
    """Selection and registered code of each cycle after the first rising clk_out edge.

    From reset to that edge the logic drives four units from unit 0 and registers them there, so
    cycle 0 starts with the pointer at 4 and reads code 4. codes[k] is the thermometer count
    decided in cycle k.
    """
    pointer = 4 if dwa_enabled else 0
    registered = 4
    selections = []
    registers = []
    for count in codes:
        selections.append(sum(1 << ((pointer + unit) % 8) for unit in range(count)))
        registers.append(registered)
        pointer = (pointer + count) % 8 if dwa_enabled else 0
        registered = count
    return selections, registers


# SEQUENCE

def sequence(cycles, seed):
    """Thermometer count of every cycle, with large jumps more often than a loop would make."""
    generator = random.Random(seed)
    codes = [generator.randrange(9)]
    while len(codes) < cycles:
        if generator.random() < 0.5:
            codes.append(generator.randrange(9))
        else:
            codes.append(min(8, max(0, codes[-1] + generator.choice([-4, -3, 3, 4]))))
    return codes


def thermometer_events(codes, seed, release):
    """Time of every bit change: after each strobe the changed bits move 0.01 to 0.15 ns apart."""
    generator = random.Random(seed + 1)
    events = {bit: [] for bit in range(8)}
    state = 0
    for cycle, count in enumerate(codes):
        decision = release + cycle * 2 * CLOCK + 0.5 * CLOCK + 1e-9
        target = (1 << count) - 1
        changed = [bit for bit in range(8) if (state ^ target) >> bit & 1]
        generator.shuffle(changed)
        time = decision
        for bit in changed:
            events[bit].append((time, (target >> bit) & 1))
            time += generator.uniform(0.01e-9, 0.15e-9)
        state = target
    return events


def pwl(changes, start_level):
    points = [(0.0, start_level)]
    level = start_level
    for time, value in changes:
        points.append((time, level))
        points.append((time + EDGE, value * VDD))
        level = value * VDD
    return " ".join(f"{time:.5e} {value:g}" for time, value in points)


# DECK

def deck(codes, seed, logic_text):
    release = (RESET_CLOCKS + 0.3) * CLOCK
    stop = release + (len(codes) + 1) * 2 * CLOCK
    lines = ["* DWA logic alone through d_cosim", f".param vdd={VDD}", logic_text, ""]
    lines.append(f"vclock clk 0 pulse(0 {VDD} 0 {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})")
    lines.append(f"vreset rst_n 0 pwl(0 0 {release:.5e} 0 {release + EDGE:.5e} {VDD})")
    lines.append(f"vdwa dwa_en 0 {VDD}")
    lines.append("vdither dither_en 0 0")
    # clk_out rises with phase 1: the first rising clk after release, then every second one
    first = (np.floor(release / CLOCK) + 1) * CLOCK
    lines.append(f"vclock_out clk_out 0 pulse(0 {VDD} {first:.5e} {EDGE} {EDGE} {CLOCK - EDGE} {2 * CLOCK})")
    # strobe in the middle of phase 1 until its end, from reset on
    strobe = first - 1.5 * CLOCK
    lines.append(f"vstrobe strobe 0 pulse(0 {VDD} {strobe:.5e} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {2 * CLOCK})")
    for bit, changes in thermometer_events(codes, seed, first).items():
        lines.append(f"vlevel{bit} level{bit} 0 pwl({pwl(changes, 0.0)})")
    outputs = ([f"select{unit}" for unit in range(8)] + [f"code{bit}" for bit in range(4)]
               + [f"rotation{state}" for state in range(8)])
    lines.append("xlogic strobe dither_en dwa_en rst_n clk_out " + " ".join(f"level{bit}" for bit in range(8)) + " "
                 + " ".join(outputs[:12]) + " ditherhi0 ditherhi1 ditherlo0 ditherlo1 " + " ".join(outputs[12:])
                 + " dwa_logic")
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop:.5e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata cosim.txt v(clk_out) " + " ".join(f"v({name})" for name in outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n", first


def read_outputs(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if rows.shape[1] != len(names) or len(names) != 22:
        raise BenchError(f"{path}: 22 columns expected, found {len(names)}")
    return rows


def count_slips(rows, codes, first):
    """Read each cycle 4 ns before the next clk_out edge, after the 4 ns of logic delay."""
    time = rows[:, 0]
    selections, registers = expected(codes)
    slips = 0
    for cycle in range(len(codes)):
        sample = first + (cycle + 1) * 2 * CLOCK - 4e-9
        if sample > time[-1]:
            raise BenchError(f"record ends at {time[-1]:.3e} s, before cycle {cycle}")
        index = np.searchsorted(time, sample)
        bits = rows[index, 2:] > VDD / 2
        selection = sum(int(bits[unit]) << unit for unit in range(8))
        code = sum(int(bits[8 + bit]) << bit for bit in range(4))
        one_hot = int(np.sum(bits[12:20])) == 1
        slips += int(selection != selections[cycle] or code != registers[cycle] or not one_hot)
    return slips


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20261220)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/cosim_bench"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        library = ROOT / "build" / "cosim" / "dwa_cosim.so"
        if not library.exists():
            raise BenchError(f"{library} is missing: run make cosim")
        logic_text = LOGIC.read_text().replace("$ROOT", str(ROOT))
        codes = sequence(arguments.cycles, arguments.seed)
        text, first = deck(codes, arguments.seed, logic_text)
        (folder / "cosim.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "cosim.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "rror" in run.stdout + run.stderr:
            raise BenchError(f"ngspice failed; see {folder / 'cosim.log'}")
        slips = count_slips(read_outputs(folder / "cosim.txt"), codes, first)
    except BenchError as error:
        print(f"cosim_bench: {error}", file=sys.stderr)
        return 1
    print(f"slips = {slips}")
    print(f"cycles = {len(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
