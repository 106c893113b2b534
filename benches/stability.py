#!/usr/bin/env python3
"""Phase margin of the LNTA feedback loop, antenna open, canceller at code 0 and at full code."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, loop, measure  # noqa: E402
from microcanceller.search import Code  # noqa: E402

SETTINGS = {"off": Code(1, 0, 0), "q1": Code(1, 31, 31), "q2": Code(2, 31, 31),
            "q3": Code(3, 31, 31), "q4": Code(4, 31, 31)}
START, STOP, POINTS = 1e6, 100e9, 40


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, {levels['temp']} C")
    where = bench.folder("stability")
    for stale in [*where.glob("voltage_*.txt"), *where.glob("current_*.txt")]:
        stale.unlink()
    # the deck places the blocks itself, the canceller as xcanceller and the LNTA as xlnta
    gates = bench.switch_gates(top="canceller", instance="xcanceller", canceller="xcanceller")
    supply = bench.lnta_supply(instance="xlnta")
    bench.settings_run("stability", where, list(SETTINGS.values()), gates=gates, supply=supply,
                       prefix="",
                       POINTS=POINTS, START=f"{START:g}", STOP=f"{STOP:g}")

    margins = {}
    figures = {}
    for index, (name, code) in enumerate(SETTINGS.items()):
        voltage = measure.read_vectors(where / f"voltage_{index}.txt", ["v(inj)", "v(fb)"],
                                       complex_values=True)
        current = measure.read_vectors(where / f"current_{index}.txt", ["i(vbreak)"], complex_values=True)
        frequency = voltage["scale"]
        same = current["scale"].size == frequency.size and \
            (abs(current["scale"] - frequency) <= 1e-6 * frequency).all()
        if not same:
            raise bench.BenchError(f"setting {name}: the two sweeps differ")
        tv = loop.voltage_ratio(voltage["v(inj)"], voltage["v(fb)"])
        ti = loop.current_ratio_injected(current["i(vbreak)"])
        gain = loop.combine(tv, ti)
        margin, crossing = loop.phase_margin(frequency, gain)
        margins[name] = margin
        print(f"{name:4s} {str(code):12s} |T| {20 * math.log10(abs(gain[0])):.1f} dB at "
              f"{frequency[0] / 1e6:g} MHz, crossing {crossing / 1e9:.3f} GHz, margin {margin:.1f} deg")
        figures[f"phase_margin_{name}_deg"] = margin
        figures[f"crossing_{name}_ghz"] = crossing / 1e9

    worst, value = measure.worst_min(margins)
    print(f"worst setting {worst}")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return {"phase_margin_deg": value, **figures}


if __name__ == "__main__":
    bench.main(run)
