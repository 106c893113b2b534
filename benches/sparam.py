#!/usr/bin/env python3
"""S11 at the antenna port from 1.8 to 2.2 GHz, the net capacitance at inj at code 0 and the
canceller's own share of it."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, measure  # noqa: E402
from microcanceller.search import Code  # noqa: E402

SETTINGS = {"off": Code(1, 0, 0), "q1": Code(1, 31, 31), "q2": Code(2, 31, 31),
            "q3": Code(3, 31, 31), "q4": Code(4, 31, 31)}
BAND = (1.8e9, 2.2e9)


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C")
    where = bench.folder("sparam")
    for stale in [*where.glob("s11_*.txt"), *where.glob("inj_*.txt"), *where.glob("setting_*.txt")]:
        stale.unlink()
    bench.settings_run("sparam", where, list(SETTINGS.values()), PROBED=bench.probed_top())

    worst, figures, rest, alone = {}, {}, {}, {}
    for index, (name, code) in enumerate(SETTINGS.items()):
        table = measure.read_vectors(where / f"s11_{index}.txt", ["v(rf_in)", "i(vport)"],
                                     complex_values=True)
        frequency = table["scale"]
        if frequency.size != 41 or abs(frequency[0] - BAND[0]) > 1 or abs(frequency[-1] - BAND[1]) > 1:
            raise bench.BenchError(f"s11_{index}.txt does not span 1.8 to 2.2 GHz")
        s11 = measure.s11_db(table["v(rf_in)"], table["i(vport)"])
        at = int(np.argmax(s11))
        worst[name] = float(s11[at])
        print(f"{name:4s} {str(code):12s} S11 {worst[name]:.2f} dB at {frequency[at] / 1e9:.3f} GHz, "
              f"{s11[0]:.2f} dB at 1.8 GHz, {s11[-1]:.2f} dB at 2.2 GHz")
        figures[f"s11_{name}_db"] = worst[name]

        # everything on inj but the antenna branch: the test current less what leaves through Cin
        probe = measure.read_vectors(where / f"inj_{index}.txt", ["v(inj)", "i(vinj)", "i(vport)"],
                                     complex_values=True)
        voltage = probe["v(inj)"][0]
        rest[name] = measure.admittance(voltage, 1.0 + probe["i(vport)"][0])
        canceller = measure.admittance(voltage, probe["i(vinj)"][0])
        alone[name] = measure.capacitance_pf(voltage, probe["i(vinj)"][0], BAND[1])
        omega = 2 * math.pi * BAND[1]
        print(f"     at inj, 2.2 GHz: LNTA and canceller {rest[name].real * 1e3:.2f} mS and "
              f"{rest[name].imag / omega * 1e12:.3f} pF; canceller alone {canceller.real * 1e3:.2f} mS "
              f"and {alone[name]:.3f} pF; total with the antenna branch "
              f"{(1 / voltage).imag / omega * 1e12:.3f} pF")

    name, value = measure.worst_max(worst)
    print(f"worst setting {name}")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    result = {"s11_max_db": value}
    result.update(figures)
    result["inj_pf"] = rest["off"].imag / (2 * math.pi * BAND[1]) * 1e12
    result["inj_ms"] = rest["off"].real * 1e3
    result["canceller_pf"] = alone["off"]
    return result


if __name__ == "__main__":
    bench.main(run)
