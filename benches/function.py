#!/usr/bin/env python3
"""The whole circuit from power-up: 2 GHz tone at the LNTA output with code 0 and the chosen code,
at SI phase 135 degrees and at the phase that the AC search cancels least."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, measure, search  # noqa: E402

PHASE = 135
LEAK_DBM = -18.0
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
        "function", where, leaks={"nominal": LEAK_DBM}, chosen={"leak": "nominal", "phases": [PHASE, "worst"]},
        LEAK=f"{measure.source_amplitude(LEAK_DBM):.9g}", PHASE=PHASE,
        TICKS=bench.ticks(RF_START - 0.5e-9, STOP), STEP="10p", STOP=f"{STOP:.9g}",
        START=f"{RF_START - 10e-9:.9g}", MAXSTEP="10n")
    table = found["tables"]["nominal"]
    plan = json.loads((where / "chosen.json").read_text())
    codes = search.codes_from(plan["codes"])
    phases = plan["phases"]
    worst = plan["resolved"][-1]
    if plan["resolved"][0] != PHASE or worst != search.worst_phase(table) or len(codes) != 2 * len(plan["resolved"]):
        raise bench.BenchError(f"chosen runs {plan} are not code 0 and the chosen code at {PHASE} degrees "
                               f"and at the worst phase")
    emf = search.leak_phasors(LEAK_DBM, plan["resolved"])

    tones = []
    for index in range(len(codes)):
        record = measure.read_vectors(where / f"tran_{index}.txt", ["v(out)"])
        if record["scale"][-1] < STOP * (1 - 1e-9):
            raise bench.BenchError(f"tran_{index}.txt ends at {record['scale'][-1]} s")
        tones.append(measure.tone(record["scale"], record["v(out)"], search.FREQUENCY, periods=PERIODS))

    print(f"leak {LEAK_DBM:g} dBm, 0 dBm into the primary; tones at the LNTA output, transient against AC")
    print("SI phase  code            transient    AC prediction   gap (% of the leak)")
    cancellation, gaps, reference_gaps = {}, {}, {}
    for index in range(0, len(codes), 2):
        phase = phases[index]
        zero, code = codes[index], codes[index + 1]
        if zero != search.ZERO or phases[index + 1] != phase or code != table[phase]["code"]:
            raise bench.BenchError(f"run {index}: not code 0 and the chosen code at {phase} degrees")
        leak = found["exact"][zero].output(emf[phase])
        for run_index, run_code in ((index, zero), (index + 1, code)):
            predicted = found["exact"][run_code].output(emf[phase])
            gap = measure.residual_gap_pct(tones[run_index], predicted, leak)
            (reference_gaps if run_code == zero else gaps)[phase] = gap
            print(f"{phase:8d}  {str(run_code):14s}  {abs(tones[run_index]) * 1e3:8.4f} mV  "
                  f"{abs(predicted) * 1e3:8.4f} mV     {gap:8.3f}")
        cancellation[phase] = measure.cancellation_db(tones[index], tones[index + 1])
        print(f"{phase:8d}  cancellation {cancellation[phase]:.1f} dB in the transient, "
              f"{table[phase]['cancellation_db']:.1f} dB from the AC search")
    print(f"worst SI phase of the AC search {worst} deg (a tie goes to the lowest phase)")
    print(f"CPU {bench.cpu_seconds():.0f} s")

    code = table[PHASE]["code"]
    figures = {"cancellation_db": cancellation[PHASE],
               "ac_cancellation_db": table[PHASE]["cancellation_db"],
               "worst_phase_cancellation_db": cancellation[worst],
               "ac_worst_phase_cancellation_db": table[worst]["cancellation_db"],
               "worst_phase_deg": worst,
               "residual_gap_pct": max(gaps.values()),
               "reference_gap_pct": max(reference_gaps.values())}
    figures.update({f"residual_gap_{phase}_pct": gap for phase, gap in gaps.items()})
    figures.update({"code_quadrant": code.quadrant, "code_r": code.r, "code_c": code.c})
    worst_code = table[worst]["code"]
    figures.update({"worst_code_quadrant": worst_code.quadrant, "worst_code_r": worst_code.r,
                    "worst_code_c": worst_code.c})
    return figures


if __name__ == "__main__":
    bench.main(run)
