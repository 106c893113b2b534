#!/usr/bin/env python3
"""Cancellation of the 2 GHz leak at each SI phase, with the code that the search picks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench  # noqa: E402


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C")
    lines, figures = bench.cancel_report(bench.cancel())
    print("\n".join(lines))
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


if __name__ == "__main__":
    bench.main(run)
