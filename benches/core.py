#!/usr/bin/env python3
"""Compression of the canceller core alone, full code in each quadrant, into the LNTA input load."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from design import devices  # noqa: E402
from microcanceller import bench, measure, search  # noqa: E402

# polarity lines of each quadrant: Q1 both DACs on sec_p, Q2 R-DAC on sec_n, Q3 both on sec_n,
# Q4 C-DAC on sec_n
QUADRANTS = {1: ("0", "0"), 2: ("vddh", "0"), 3: ("vddh", "vddh"), 4: ("0", "vddh")}
TAP_DBM = list(bench.TAP_DBM)
RF_START = 1e-9
PERIODS, STEP = bench.TAP_PERIODS, bench.TAP_STEP
STOP = RF_START + len(TAP_DBM) * STEP

# LNTA input at 2 GHz: about 18 mS of gate conductance and 20 mS of antenna path through Cin,
# with about 0.5 pF net at inj
LOAD_SIEMENS = 0.038
LOAD_FARAD = 0.5e-12


def core_netlist():
    """The extracted core under signoff, else the schematic that LVS compares."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else bench.ROOT / "build" / "lvs" / "canceller_core.sp"
    if not path.is_file():
        raise bench.BenchError(f"missing core netlist {path}")
    return path


def deck(quadrant, sources, analysis):
    levels = bench.corner()
    rpol, cpol = QUADRANTS[quadrant]
    other = {"0": "vddh", "vddh": "0"}
    load_length = devices.grid(devices.rppd_length(1 / LOAD_SIEMENS, 10.0))
    load_side = devices.grid(devices.cmim_side(LOAD_FARAD))
    return bench.fill((bench.ROOT / "benches" / "core.sp").read_text(), dict(
        HEADER=bench.header(), CORE=core_netlist(), ROOT=bench.ROOT, VDDH=levels["vddh"],
        LOAD_L=f"{load_length:.2f}", LOAD_SIDE=f"{load_side:.2f}", SOURCES=sources, ANALYSIS=analysis,
        RPOL=rpol, RPOLB=other[rpol], CPOL=cpol, CPOLB=other[cpol]))


def tap_scale(quadrant, where):
    """EMF amplitude for 0 dBm delivered into the primary, from an AC run at 1 V."""
    bench.run(deck(quadrant, "Vtap tap 0 dc 0 ac 1", "ac lin 1 2e9 2e9\nwrdata ac.txt v(xq.pri)"),
              where, f"ac_q{quadrant}")
    voltage = measure.read_vectors(where / "ac.txt", ["v(xq.pri)"], complex_values=True)["v(xq.pri)"][0]
    power = measure.delivered_power(voltage, (1 - voltage) / 50)
    if not power > 0:
        raise bench.BenchError(f"Q{quadrant}: {power} W into the primary at 1 V")
    return math.sqrt(1e-3 / power)


def gains(quadrant, where):
    """Complex gain from the tap EMF to inj at each tap step, in a transient held at full code."""
    scale = tap_scale(quadrant, where)
    sources = "\n".join([
        f"Venv env 0 dc 0 pwl({bench.tap_envelope([(dbm, STEP) for dbm in TAP_DBM], RF_START, STOP)})",
        f"Vsin usin 0 dc 0 sin(0 1 {search.FREQUENCY:g} {RF_START:g} 0 0)",
        f"Btap tap 0 v = v(env) * {scale:.9g} * v(usin)",
        ".save v(inj)"])
    bench.run(deck(quadrant, sources, f"tran 10p {STOP:.9g} 0 10p\nwrdata tones.txt v(inj)"),
              where, f"tran_q{quadrant}")
    table = measure.read_vectors(where / "tones.txt", ["v(inj)"])
    time = table["scale"]
    if time[-1] < STOP * (1 - 1e-9):
        raise bench.BenchError(f"Q{quadrant}: tones.txt ends at {time[-1]} s")
    found = []
    for index, power in enumerate(TAP_DBM):
        end = RF_START + (index + 1) * STEP
        inside = (time >= end - STEP) & (time <= end + 1e-15)
        amplitude = scale * math.sqrt(10 ** (power / 10))
        found.append(measure.tone(time[inside], table["v(inj)"][inside], search.FREQUENCY,
                                  periods=PERIODS) / amplitude)
    return np.array(found)


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vddh {levels['vddh']} V, {levels['temp']} C, core {core_netlist().name}")
    where = bench.folder("core")
    points = {}
    for quadrant in QUADRANTS:
        gain = gains(quadrant, where)
        error = np.abs(gain - gain[0])
        name = f"q{quadrant}"
        try:
            points[name] = measure.compression_point(TAP_DBM, error, np.full(len(TAP_DBM), abs(gain[0])))
            note = "compression point"
        except measure.NotReached as reason:
            points[name] = float(TAP_DBM[-1])
            note = f"lower bound at the top step: {reason}"
        print(f"Q{quadrant}: small-signal gain {abs(gain[0]) * 1e3:.2f} mV/V, gain error at "
              f"{TAP_DBM[-1]} dBm {error[-1] / abs(gain[0]) * 100:.2f} %, P1dB {points[name]:.2f} dBm ({note})",
              flush=True)
    worst = measure.worst_min(points)
    print(f"worst quadrant {worst[0]}, CPU {bench.cpu_seconds():.0f} s")
    return {"p1db_dbm": worst[1], **{f"p1db_{name}_dbm": value for name, value in points.items()}}


if __name__ == "__main__":
    bench.main(run)
