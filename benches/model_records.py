#!/usr/bin/env python3
"""Long records on the model at every corner, written to doc/model_records.rst: the 1 degree SI
phase sweep over all codes, each DAC's reach, the cancellation across the channel against the
leak's group delay and the effective IIP3 against cancellation."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from microcanceller import bench, model, ngspice, record, search  # noqa: E402

RECORD = record.ROOT / "doc" / "model_records.rst"
RESULTS = record.ROOT / "build" / "records" / "model"
SWEEP_PHASES = tuple(range(360))
# the plan's figure for the 1 degree sweep at tt (design review, finding 7)
SWEEP_FLOOR_DB = 28.0
DELAYS_NS = tuple(sorted({*np.round(np.arange(0.0, 6.01, 0.5), 2).tolist(), 2.8}))
CANCELLATIONS_DB = tuple(range(0, 31, 2))
# codes drawn once with a fixed seed, at which the whole circuit checks the model
CHECK_CODES, CHECK_SEED = 48, 7


# one corner, in its own worker

def corner_run():
    levels = bench.corner()
    where = bench.folder("model_records")
    fitted = model_bench.parameters(where, two_tone=levels["corner"] == "tt")
    codes = model.all_codes()

    # 1 degree sweep over every code
    found = fitted.best_codes(SWEEP_PHASES, model_bench.LEAK_DBM, codes)
    sweep = [found[phase][1] for phase in SWEEP_PHASES]
    worst = int(np.argmin(sweep))

    # reach and constellation
    gains = fitted.gain(codes)
    reach = {f"{dac}_q{quadrant}": 20 * math.log10(abs(gain)) - 10 * math.log10(8 * 50e-3)
             for (dac, quadrant), gain in zip(model.full_code_codes(), fitted.gain(list(model.full_code_codes().values())))}

    # the model against the whole circuit at drawn codes
    drawn = [codes[index] for index in np.random.default_rng(CHECK_SEED).choice(len(codes), CHECK_CODES, replace=False)]
    circuit = model_bench.circuit_gains(where / "circuit", drawn)
    errors = [model.agreement(predicted, circuit[code]) for code, predicted in zip(drawn, fitted.gain(drawn))]
    gain_worst = max(range(len(drawn)), key=lambda index: abs(errors[index][0]))
    phase_worst = max(range(len(drawn)), key=lambda index: abs(errors[index][1]))

    # channel: across it at the plan's delay, and its edges against delay
    phases = search.PHASES
    carrier = fitted.best_codes(phases, model_bench.LEAK_DBM, codes)
    frequencies = np.asarray(fitted.core["frequencies"])
    offsets = frequencies[np.abs(frequencies - model.CARRIER) <= model_bench.CHANNEL_EDGE + 1] - model.CARRIER
    across = {phase: fitted.band_cancellation(code, phase, model_bench.LEAK_DBM, model_bench.LEAK_DELAY, offsets)
              for phase, (code, _) in carrier.items()}
    edges = [min(float(np.min(fitted.band_cancellation(code, phase, model_bench.LEAK_DBM, delay * 1e-9,
                                                        (-model_bench.CHANNEL_EDGE, model_bench.CHANNEL_EDGE))))
                 for phase, (code, _) in carrier.items()) for delay in DELAYS_NS]

    # effective IIP3 against cancellation, at tt, where its row is held
    if levels["corner"] == "tt":
        _, (lnta, canceller, code) = model_bench.intermodulation_rows(fitted, where, carrier)
        iip3 = dict(cancellation_db=list(CANCELLATIONS_DB), code=str(code), lnta=lnta, canceller=canceller,
                    gain_db=model.iip3_gain_db(CANCELLATIONS_DB, lnta, canceller).tolist())
    else:
        iip3 = None

    result = dict(
        corner=levels["corner"], core=core_source(),
        sweep=dict(phases=list(SWEEP_PHASES), cancellation_db=sweep,
                   codes=[str(found[phase][0]) for phase in SWEEP_PHASES]),
        reach_dbm=reach,
        check=dict(codes=[str(code) for code in drawn], gain_db=[error[0] for error in errors],
                   phase_deg=[error[1] for error in errors]),
        constellation=dict(codes=[str(code) for code in codes],
                           gain=[[value.real, value.imag] for value in gains]),
        channel=dict(offsets_hz=offsets.tolist(), delay_s=model_bench.LEAK_DELAY,
                     cancellation_db={str(phase): values.tolist() for phase, values in across.items()},
                     codes={str(phase): str(code) for phase, (code, _) in carrier.items()}),
        delay=dict(delays_ns=list(DELAYS_NS), edge_cancellation_db=edges),
        iip3=iip3,
    )
    path = RESULTS / levels["corner"] / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    print(f"1 degree sweep: worst {sweep[worst]:.2f} dB at {SWEEP_PHASES[worst]} deg ({found[SWEEP_PHASES[worst]][0]})")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    print(f"model against the whole circuit at {len(drawn)} drawn codes: worst {errors[gain_worst][0]:+.3f} dB at "
          f"{drawn[gain_worst]}, {errors[phase_worst][1]:+.2f} deg at {drawn[phase_worst]}")
    return {"sweep_worst_db": sweep[worst], "sweep_worst_phase_deg": SWEEP_PHASES[worst],
            "check_gain_db": abs(errors[gain_worst][0]), "check_phase_deg": abs(errors[phase_worst][1]),
            **{f"reach_{name}_dbm": value for name, value in reach.items()},
            "edge_cancellation_db": edges[DELAYS_NS.index(round(model_bench.LEAK_DELAY * 1e9, 2))],
            **({"iip3_gain_db": iip3["gain_db"][CANCELLATIONS_DB.index(20)]} if iip3 else {})}


def core_source():
    given = os.environ.get("SIGNOFF_NETLIST")
    return "extracted" if given else "schematic"


# the record

def cpu(job):
    """CPU seconds that a worker printed, its simulators included."""
    found = re.findall(r"^CPU (\d+) s$", job.output, re.M)
    return found[-1] if found else "n/a"


def write(jobs, corners, command, path=RECORD):
    rows, reach_rows, delay_rows, check_rows = [], [], [], []
    results = {}
    for job in jobs:
        file = RESULTS / job.corner / "result.json"
        if not job.problem and file.is_file():
            results[job.corner] = json.loads(file.read_text())
        figures = job.figures
        floor = "" if job.corner != "tt" else (
            "met" if figures.get("sweep_worst_db", -1) >= SWEEP_FLOOR_DB else "missed")
        rows.append([job.corner, record.number(figures.get("sweep_worst_db")),
                     record.number(figures.get("sweep_worst_phase_deg"), 0), floor or "-",
                     cpu(job), job.problem or "ok"])
        reach_rows.append([job.corner, *[record.number(figures.get(f"reach_{dac}_q{q}_dbm"))
                                         for dac in "rc" for q in search.QUADRANTS]])
        check_rows.append([job.corner, record.number(figures.get("check_gain_db"), 3),
                           record.number(figures.get("check_phase_deg")), job.problem or "ok"])
    for corner, result in results.items():
        delay_rows.append([corner, *[record.number(value, 1) for value in result["delay"]["edge_cancellation_db"]]])
    lines = [
        "Model records",
        "=============",
        "",
        f"Generated by ``benches/model_records.py`` (``make model-records``); do not edit. The model took its "
        f"parameters at each corner from block runs on {record.NETLISTS}, nominal models, from ``{command}`` "
        f"on commit {record.commit()}. These are model "
        f"figures, and the whole circuit was simulated only at the drawn codes of the check below. A corner that "
        f"failed keeps its error.",
        "",
        "SI phase sweep",
        "--------------",
        "",
        f"Best of all 4096 codes at every SI phase in 1 degree steps, leak {model_bench.LEAK_DBM:.0f} dBm at 2 GHz. "
        f"The plan asks at least {SWEEP_FLOOR_DB:.0f} dB at tt.",
        "",
        record.table(["corner", "worst (dB)", "at (deg)", "tt floor", "CPU (s)", "result"], rows),
        "",
        "Model against the whole circuit",
        "-------------------------------",
        "",
        f"{CHECK_CODES} codes drawn once from all 4096 with a fixed seed ({CHECK_SEED}), each simulated as the whole "
        f"circuit in ngspice at 2 GHz. The figure is the cancelled antenna EMF at 0 dBm into the primary, and the "
        f"table gives the largest magnitude and phase error of the model over those codes.",
        "",
        record.table(["corner", "gain (dB)", "phase (deg)", "result"], check_rows),
        "",
        "Reach",
        "-----",
        "",
        "Available leak power in dBm that each DAC at 31 cancels alone (the other at 0), by quadrant.",
        "",
        record.table(["corner", *[f"{dac.upper()} Q{q}" for dac in "RC" for q in search.QUADRANTS]], reach_rows),
        "",
        "Channel against leak delay",
        "--------------------------",
        "",
        f"Worst over the SI phases in 45 degree steps of the cancellation at 2.5 MHz either side of 2 GHz, the "
        f"code held at its best for the carrier, against the leak's group delay in ns.",
        "",
        record.table(["corner", *[f"{delay:g}" for delay in DELAYS_NS]], delay_rows),
        "",
        "Effective IIP3 against cancellation",
        "-----------------------------------",
        "",
        "Half duplex at tt: TX at 2.00 GHz, jammer at 2.05 GHz, IM3 at 2.10 GHz, leak -18 dBm, the tap at 0 dBm. "
        "The LNTA's IM3 falls with the TX left at inj; the canceller's own IM3 (cross-modulation of the tap "
        "by the jammer on inj, from a transient of the core alone at the code of the -18 dBm leak at 135 degrees) "
        "stays, and the two add in magnitude. The gain is against the canceller at code 0.",
        "",
    ]
    tt = results.get("tt", {}).get("iip3")
    if tt:
        lines += [f"Canceller at {tt['code']}; its IM3 is {20 * math.log10(tt['lnta'] / tt['canceller']):.1f} dB "
                  f"below that of the uncancelled LNTA.", "",
                  record.table(["cancellation (dB)", *[f"{value:g}" for value in tt["cancellation_db"]]],
                               [["IIP3 gain (dB)", *[record.number(value) for value in tt["gain_db"]]]]), ""]
    else:
        lines += ["Not run: the tt corner did not give its result.", ""]
    Path(path).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="benches/model_records.py")
    parser.add_argument("--corners", default=",".join(name for name in ngspice.CORNERS if name not in ngspice.CROSSED))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner-run", action="store_true", help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)
    if options.corner_run:
        bench.main(corner_run)
        return 0
    corners = options.corners.split(",")
    unknown = [name for name in corners if name not in ngspice.CORNERS]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)}")
    try:
        shared = record.extracted_netlist(RESULTS)
    except record.RecordError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    jobs = []
    for name in corners:
        job = record.Job(name, [sys.executable, "benches/model_records.py", "--corner-run"],
                         {"MICROCANCELLER_CORNER": name, "SIGNOFF_NETLIST": str(shared)})
        job.corner = name
        jobs.append(job)
    record.run_jobs(jobs, options.workers)
    write(jobs, corners, " ".join(["python3 benches/model_records.py", *(arguments or sys.argv[1:])]))
    print(f"wrote {RECORD.relative_to(record.ROOT)}")
    print(f"CPU {sum(float(cpu(job)) for job in jobs if cpu(job) != 'n/a'):.0f} s")
    failed = [job for job in jobs if job.problem]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
