#!/usr/bin/env python3
"""Write the cycles of one comparator from a block-figures run as a test record.

usage: write_record.py FOLDER VDD COMPARATOR STATE LABEL OUT [--old]

FOLDER holds quantizer.txt and quantizer.log of a run of analysis/block_figures.py. --old reads a
run of the deck before rotation state 1 (18 cycles, comparator k in cycles 2 + k and 10 + k).
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "analysis"))
import block_figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("vdd", type=float)
    parser.add_argument("comparator", type=int)
    parser.add_argument("state", type=int)
    parser.add_argument("label", help="the run, for the record's reader")
    parser.add_argument("out", type=Path)
    parser.add_argument("--old", action="store_true")
    arguments = parser.parse_args()
    data = block_figures.load_wrdata(str(arguments.folder / "quantizer.txt"))
    if arguments.old:
        schedule = [(7, 0), (0, 0)] + [(k, 0) for k in range(8)] * 2
    else:
        schedule = block_figures.run_schedule((arguments.folder / "quantizer.log").read_text())
    rows = block_figures.cycle_readings(data, schedule, arguments.vdd)
    chosen = [row for row in rows[2 if arguments.old else block_figures.WARM_UP:]
              if row["comparator"] == arguments.comparator and row["state"] == arguments.state]
    record = {"run": arguments.label, "comparator": arguments.comparator,
              "state": arguments.state, "read_ns": [round(float(t), 4) for t in block_figures.READ_NS],
              "cycles": [{"cycle": row["cycle"], "latch": row["latch"], "gate": row["gate"],
                          "decision": bool(row["decision"]),
                          "response": [float(f"{v:.6g}") for v in row["response"]]} for row in chosen]}
    arguments.out.write_text(json.dumps(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
