#!/usr/bin/env python3
"""Cancellation of the 2 GHz leak at each SI phase, with the code that the search picks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench  # noqa: E402


def run(name=None):
    levels = bench.corner(name)
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C, {bench.models()}")
    lines, figures = bench.cancel_report(bench.cancel(name))
    print("\n".join(lines))
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--corner":
        bench.main(lambda: run(sys.argv[2]))
    else:
        bench.main(run)
