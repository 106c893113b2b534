#!/usr/bin/env python3
"""Supply power of the whole microcanceller after power-up, by rail and by block."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from microcanceller import bench, loop, measure, search  # noqa: E402
from microcanceller.search import Code  # noqa: E402
from startup import top_file  # noqa: E402

SETTINGS = {"off": Code(1, 0, 0), "full": Code(2, 31, 31)}
START, RAMP = 0.2e-6, 1e-6
# averaged after the bias has settled (within 2 us of the ramp)
WINDOW = (4e-6, 6e-6)
NAMES = ["i(vvdd)", "i(vvddh)", "i(vlnta)", "i(vbias)"]


def run():
    levels = bench.corner()
    vdd, vddh = levels["vdd"], levels["vddh"]
    print(f"corner {levels['corner']}, vdd {vdd} V, vddh {vddh} V, {levels['temp']} C")
    where = bench.folder("power")
    for stale in where.glob("power_*.txt"):
        stale.unlink()
    search.write_plan(where / "settings.raw", list(SETTINGS.values()))
    top = top_file(where)
    netlist = bench.netlist().replace(f".include {bench.ROOT / 'spice' / 'microcanceller.sp'}\n", "")
    text = bench.fill((bench.ROOT / "benches" / "power.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST=netlist, TOP=f".include {top}", VDD=vdd, VDDH=vddh,
        CODES=bench.code_drivers(), START=f"{START:.3e}", END=f"{START + RAMP:.3e}",
        STEP="20n", STOP=f"{WINDOW[1]:.3e}"))
    bench.run(text, where, "power")

    results = {}
    for index, (name, code) in enumerate(SETTINGS.items()):
        table = measure.read_vectors(where / f"power_{index}.txt", NAMES)
        time = table["scale"]
        mean = {key: loop.average(time, table[key], *WINDOW) for key in NAMES}
        power = {
            "lnta_mw": vdd * mean["i(vlnta)"] * 1e3,
            "bias_mw": vdd * mean["i(vbias)"] * 1e3,
            "vdd_mw": -vdd * mean["i(vvdd)"] * 1e3,
            "vddh_mw": -vddh * mean["i(vvddh)"] * 1e3,
        }
        power["total_mw"] = power["vdd_mw"] + power["vddh_mw"]
        results[name] = power
        print(f"{name:4s} {str(code):12s} " + ", ".join(f"{key} {value:.4f}" for key, value in power.items()))

    worst, total = measure.worst_max({name: power["total_mw"] for name, power in results.items()})
    print(f"largest total at {worst}")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    figures = dict(results[worst])
    figures["total_mw"] = total
    figures.update({f"total_{name}_mw": power["total_mw"] for name, power in results.items()})
    return figures


if __name__ == "__main__":
    bench.main(run)
