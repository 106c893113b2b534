#!/usr/bin/env python3
"""The whole circuit from power-up: 2 GHz tone at the LNTA output with code 0 and the chosen code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, measure, search  # noqa: E402

PHASE = 135
RF_START = 3e-6
# 3 ns for the tone to settle, then 4 periods measured
STOP = RF_START + 5e-9
PERIODS = 4


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C")
    where = bench.folder("function")
    for stale in where.glob("tran_*.txt"):
        stale.unlink()
    found, _ = bench.search_run(
        "function", where, leaks={"nominal": -18.0}, chosen={"leak": "nominal", "phases": [PHASE]},
        LEAK=f"{measure.source_amplitude(-18.0):.9g}", PHASE=PHASE,
        TICKS=bench.ticks(RF_START - 0.5e-9, STOP), STEP="10p", STOP=f"{STOP:.9g}",
        START=f"{RF_START - 10e-9:.9g}", MAXSTEP="10n")
    row = found["tables"]["nominal"][PHASE]
    code = row["code"]

    tones = []
    for index in range(2):
        table = measure.read_vectors(where / f"tran_{index}.txt", ["v(out)"])
        if table["scale"][-1] < STOP * (1 - 1e-9):
            raise bench.BenchError(f"tran_{index}.txt ends at {table['scale'][-1]} s")
        tones.append(measure.tone(table["scale"], table["v(out)"], search.FREQUENCY, periods=PERIODS))
    print(f"SI phase {PHASE} deg, leak -18 dBm, 0 dBm into the primary")
    print(f"code 0: {abs(tones[0]) * 1e3:.3f} mV at the LNTA output")
    print(f"{code}: {abs(tones[1]) * 1e3:.3f} mV (AC search predicted {row['cancellation_db']:.1f} dB)")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return {"cancellation_db": measure.cancellation_db(tones[0], tones[1]),
            "ac_cancellation_db": row["cancellation_db"],
            "code_quadrant": code.quadrant, "code_r": code.r, "code_c": code.c}


if __name__ == "__main__":
    bench.main(run)
