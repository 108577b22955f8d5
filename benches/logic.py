#!/usr/bin/env python3
"""Logic bench: rx_ctrl in Icarus under cocotb around the lane model."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

from harness import HarnessError, run_cases  # noqa: E402
from lane import BenchError, Run, link_from_blocks, measure_blocks  # noqa: E402


def main():
    try:
        run = Run()
        measure_blocks(run, timing=False)
        with run.timed("cases", children=True):
            figures, lines = run_cases(link_from_blocks, os.path.join(run.work, "logic"))
        run.save_usage()
    except (BenchError, HarnessError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    if any(value is None for value in figures.values()):
        print("logic bench error: a figure was not produced", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
