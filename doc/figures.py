"""Writes the datasheet's figures into doc/figures/ from bench runs at tt that it makes itself."""

import argparse
import importlib.util
import json
import math
import os
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from microcanceller import bench, measure, record, search  # noqa: E402

CORNER = "tt"
OUTPUT = ROOT / "doc" / "figures"
STATE = ROOT / "build" / "figures" / "runs.json"
SIZE, DPI = (6, 4), 100
MOST_BYTES = 60_000

NOISE_BAND = (1.8e9, 2.2e9)
NOISE_POINTS = 21
NOISE_POINT = "noise v(out) vant lin 1 2e9 2e9"


class FigureError(RuntimeError):
    pass


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def folder(run):
    path = ROOT / "build" / "benches" / run / CORNER
    if not path.is_dir():
        raise FigureError(f"no run folder {path.relative_to(ROOT)}")
    return path


def setting_label(name):
    return "code 0" if name == "off" else f"full code {name.upper()}"


def setting_style(name):
    """Q3 and Q4 mirror Q1 and Q2 and lie on them, so they are dashed."""
    return "--" if name in ("q3", "q4") else "-"


# runs of our own

def noise_band():
    """The noise bench's deck swept over the band instead of its one point at 2 GHz.

    It runs in its own folder, so the noise bench's figures and run folder stay as they are.
    """
    noise = bench_module("noise")
    levels = bench.corner(CORNER)
    where = bench.folder("noise_band", CORNER)
    for stale in [*where.glob("noise_*.txt"), *where.glob("admittance_*.txt"), *where.glob("check_*.txt"),
                  *where.glob("setting_*.txt")]:
        stale.unlink()

    template = (ROOT / "benches" / "noise.sp").read_text()
    if template.count(NOISE_POINT) != 1:
        raise FigureError(f"benches/noise.sp has {template.count(NOISE_POINT)} lines '{NOISE_POINT}', want 1")
    # over more than one point the integrated noise becomes the current plot, so step back to
    # the spectra before the deck writes them
    template = template.replace(NOISE_POINT, f"noise v(out) vant lin {NOISE_POINTS} "
                                             f"{NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n  setplot previous")

    codes = list(noise.SETTINGS.values())
    reference = bench.lnta_reference(where, CORNER)
    search.write_plan(where / "settings.raw", codes)
    gates = bench.switch_gates()
    probes, names = bench.gate_probes(gates)
    values = dict(HEADER=bench.header(CORNER), NETLIST=bench.netlist(), VDD=levels["vdd"],
                  VDDH=levels["vddh"], CODES=bench.code_drivers(), GATES=probes, PROBED=bench.probed_top(),
                  ANTENNA_DTEMP=f"{measure.T0 - 273.15 - levels['temp']:.4f}")
    bench.run(bench.fill(template, values), where, "noise_band")
    bench.check_gates(where, "setting", codes, gates, names, levels["vddh"], reference)
    noise.check_resistor_noise(where, levels["temp"])

    frequency, figure = noise_figures(where)
    figures = {}
    for at in (0, NOISE_POINTS // 2, NOISE_POINTS - 1):
        degradation = max(figure[name][at] for name in figure if name != "off") - figure["off"][at]
        print(f"{frequency[at] / 1e9:.2f} GHz: NF {figure['off'][at]:.2f} dB at code 0, worst full code "
              f"{degradation:.2f} dB above it")
        tag = f"{frequency[at] / 1e6:.0f}mhz"
        figures[f"nf_off_{tag}_db"] = figure["off"][at]
        figures[f"nf_degradation_{tag}_db"] = degradation
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


def noise_figures(where):
    """Frequencies and the noise figure of each setting of the noise bench, from a noise_band run."""
    noise = bench_module("noise")
    frequency, figure = None, {}
    for index, name in enumerate(noise.SETTINGS):
        table = measure.read_vectors(where / f"noise_{index}.txt", ["inoise_spectrum", "onoise_spectrum"])
        if frequency is None:
            frequency = table["scale"]
        if (table["scale"].size != NOISE_POINTS or np.any(table["scale"] != frequency)
                or abs(frequency[0] - NOISE_BAND[0]) > 1 or abs(frequency[-1] - NOISE_BAND[1]) > 1):
            raise FigureError(f"noise_{index}.txt does not span {NOISE_BAND[0] / 1e9:g} to "
                              f"{NOISE_BAND[1] / 1e9:g} GHz in {NOISE_POINTS} points")
        figure[name] = measure.noise_figure_db(table["inoise_spectrum"])
    return frequency, figure


# figures

def s11_band():
    sparam = bench_module("sparam")
    where = folder("sparam")
    figure, axes = plt.subplots(figsize=SIZE)
    for index, name in enumerate(sparam.SETTINGS):
        table = measure.read_vectors(where / f"s11_{index}.txt", ["v(rf_in)", "i(vport)"], complex_values=True)
        axes.plot(table["scale"] / 1e9, measure.s11_db(table["v(rf_in)"], table["i(vport)"]),
                  linestyle=setting_style(name), label=setting_label(name))
    axes.axhline(-8, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_xlim(1.8, 2.2)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    return figure


def nf_band():
    noise = bench_module("noise")
    frequency, figure = noise_figures(folder("noise_band"))
    gigahertz = frequency / 1e9
    plot, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    for name in noise.SETTINGS:
        line, = upper.plot(gigahertz, figure[name], linestyle=setting_style(name), label=setting_label(name))
        if name != "off":
            lower.plot(gigahertz, figure[name] - figure["off"], color=line.get_color(),
                       linestyle=setting_style(name), label=name.upper())
    lower.plot([2.0], [1.0], marker="v", color="black", linestyle="none", label="limit at 2 GHz")
    upper.set_ylabel("NF (dB)")
    lower.set_ylabel("NF degradation (dB)")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(1.8, 2.2)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.legend(fontsize=7, ncol=3)
    lower.legend(fontsize=7, ncol=5)
    return plot


def compression_curve():
    compression = bench_module("compression")
    where = folder("compression")
    _, tap_gain, power = compression.small_signal(where)
    escale = math.sqrt(1e-3 / power)
    tones = measure.read_vectors(where / "tones.txt", ["v(out)", "v(xdut.inj)", "v(env)"])
    time = tones["scale"]
    if time[-1] < compression.STOP * (1 - 1e-9):
        raise FigureError(f"compression run ends at {time[-1]} s")
    gains, residuals = [], []
    for index, dbm in enumerate(compression.TAP_DBM):
        inside = time <= compression.RF_START + (index + 1) * compression.STEP + 1e-15
        out = measure.tone(time[inside], tones["v(out)"][inside], search.FREQUENCY, compression.PERIODS)
        leak = tap_gain * escale * math.sqrt(10 ** (dbm / 10))
        gains.append(measure.gain_db(measure.canceller_gain(out, leak)))
        residuals.append(100 * abs(out) / abs(leak))

    plot, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(compression.TAP_DBM, gains, marker="o", markersize=3, label=str(compression.CODE))
    upper.axhline(-1, color="black", linestyle="--", linewidth=0.8, label="1 dB compression")
    upper.set_ylim(-1.3, 0.3)
    upper.set_ylabel("canceller gain (dB)")
    lower.semilogy(compression.TAP_DBM, residuals, marker="o", markersize=3, label="residual")
    lower.axhline(100 * measure.COMPRESSED, color="black", linestyle="--", linewidth=0.8,
                  label=f"{100 * measure.COMPRESSED:.1f} % (1 dB)")
    lower.set_ylim(0.1, 20)
    lower.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    lower.set_ylabel("residual (% of leak)")
    lower.set_xlabel("tap power delivered into the primary (dBm)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=7, loc="center left")
    return plot


# model curves, from the model records at every corner

MODEL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def model_result(corner):
    path = ROOT / "build" / "records" / "model" / corner / "result.json"
    if not path.is_file():
        raise FigureError(f"no {path.relative_to(ROOT)}: the model records did not run at {corner}")
    return json.loads(path.read_text())


def cancellation_phase():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in MODEL_CORNERS:
        sweep = model_result(corner)["sweep"]
        # the 1 degree curves are ragged; unsmoothed lines keep the file small
        axes.plot(sweep["phases"], sweep["cancellation_db"], linewidth=0.8, antialiased=False, label=corner)
    axes.axhline(20, color="black", linestyle="--", linewidth=0.8, label="-18 dBm row")
    axes.set_xlabel("SI phase (deg)")
    axes.set_ylabel("cancellation of a -18 dBm leak (dB)")
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 45))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=5)
    return figure


def constellation():
    result = model_result(CORNER)["constellation"]
    gain = np.array([complex(*pair) for pair in result["gain"]])
    quadrant = np.array([int(code.split()[0][1:]) for code in result["codes"]])
    figure, axes = plt.subplots(figsize=(5, 5))
    for number in search.QUADRANTS:
        inside = quadrant == number
        # one pixel a code keeps the file small; the legend gets a marker of its own
        dots, = axes.plot(gain[inside].real, gain[inside].imag, ",", antialiased=False)
        axes.plot([], [], "o", markersize=4, color=dots.get_color(), label=f"Q{number}")
    angle = np.linspace(0, 2 * math.pi, 361)
    for dbm, style in ((-18, ":"), (-15, "--")):
        radius = measure.source_amplitude(dbm)
        axes.plot(radius * np.cos(angle), radius * np.sin(angle), color="black", linestyle=style, linewidth=0.8,
                  label=f"{dbm} dBm leak")
    axes.set_aspect("equal")
    axes.set_xlabel("cancelled antenna EMF, real (V)")
    axes.set_ylabel("imaginary (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    return figure


def reach():
    figure, axes = plt.subplots(figsize=SIZE)
    place = np.arange(len(MODEL_CORNERS))
    for offset, dac in ((-0.2, "r"), (0.2, "c")):
        weakest = [min(model_result(corner)["reach_dbm"][f"{dac}_q{q}"] for q in search.QUADRANTS)
                   for corner in MODEL_CORNERS]
        strongest = [max(model_result(corner)["reach_dbm"][f"{dac}_q{q}"] for q in search.QUADRANTS)
                     for corner in MODEL_CORNERS]
        bars = axes.bar(place + offset, np.array(weakest) + 20, width=0.35, bottom=-20,
                        label=f"{dac.upper()}-DAC, weakest quadrant")
        axes.plot(place + offset, strongest, "_", markersize=18, color=bars.patches[0].get_facecolor(),
                  label=f"{dac.upper()}-DAC, strongest quadrant")
    axes.axhline(-17, color="black", linestyle="--", linewidth=0.8, label="plan, -17 dBm")
    axes.axhline(-18, color="0.4", linestyle=":", linewidth=0.8, label="-18 dBm leak")
    axes.set_xticks(place, MODEL_CORNERS)
    axes.set_ylim(-20, -13)
    axes.set_ylabel("reach at 31 (dBm of leak)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    return figure


def channel():
    result = model_result(CORNER)["channel"]
    offsets = np.array(result["offsets_hz"]) / 1e6
    plot, (left, right) = plt.subplots(1, 2, figsize=SIZE, width_ratios=(3, 2))
    for phase, values in result["cancellation_db"].items():
        left.plot(offsets, values, linewidth=1, antialiased=False, label=f"{phase} deg")
    left.axhline(18, color="black", linestyle="--", linewidth=0.8)
    left.set_xlabel(f"offset from 2 GHz (MHz), {result['delay_s'] * 1e9:g} ns leak delay")
    left.set_ylabel("cancellation (dB)")
    left.legend(fontsize=6, ncol=2)
    for corner in MODEL_CORNERS:
        delay = model_result(corner)["delay"]
        right.plot(delay["delays_ns"], delay["edge_cancellation_db"], linewidth=1, antialiased=False, label=corner)
    right.axhline(18, color="black", linestyle="--", linewidth=0.8, label="row at tt")
    right.set_xlabel("leak group delay (ns)")
    right.set_ylabel("worst at +-2.5 MHz (dB)")
    right.legend(fontsize=6)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    return plot


def iip3():
    result = model_result(CORNER)["iip3"]
    figure, axes = plt.subplots(figsize=SIZE)
    cancellation = np.array(result["cancellation_db"])
    axes.plot(cancellation, result["gain_db"], marker="o", markersize=3, label="model")
    axes.plot(cancellation, cancellation / 2, color="0.5", linestyle=":", label="linear canceller")
    axes.plot([20], [8], marker="^", color="black", linestyle="none", label="stretch row")
    axes.set_xlabel("TX cancellation at the LNTA input (dB)")
    axes.set_ylabel("effective IIP3 gain, half duplex (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return figure


# drawing

def save(plot, name, note):
    plot.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=5, color="0.35")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    path = OUTPUT / name
    plot.savefig(path, dpi=DPI, metadata={"Software": "doc/figures.py (make datasheet-figures)",
                                          "Description": note})
    plt.close(plot)
    size = path.stat().st_size
    if size > MOST_BYTES:
        raise FigureError(f"{path.relative_to(ROOT)} is {size} bytes, over {MOST_BYTES}")
    return size


def cpu_of(output):
    found = re.findall(r"^CPU (\d+) s$", output, re.M)
    if not found:
        raise FigureError("run printed no CPU time")
    return int(found[-1])


def run_all(workers):
    jobs = [record.Job(name, command, {"MICROCANCELLER_CORNER": CORNER}) for name, command in RUNS.items()]
    record.run_jobs(jobs, workers)
    for job in jobs:
        log = ROOT / "build" / "benches" / job.label / CORNER / "figures_run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(job.output + job.errors)
    failed = [job for job in jobs if job.problem]
    if failed:
        raise FigureError("; ".join(f"{job.label}: {job.problem}" for job in failed))
    state = dict(commit=record.commit(), command="python3 doc/figures.py",
                 runs={job.label: dict(cpu=cpu_of(job.output), figures=job.figures) for job in jobs})
    STATE.parent.mkdir(parents=True, exist_ok=True)
    STATE.write_text(json.dumps(state, indent=1))
    return state


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/figures.py", description=__doc__)
    parser.add_argument("--workers", type=int, default=2, help="runs at once, one ngspice each")
    parser.add_argument("--no-run", action="store_true",
                        help="draw again from the folders of the last run (build/figures/runs.json)")
    parser.add_argument("--noise-band", action="store_true", help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)
    if options.noise_band:
        bench.main(noise_band)
        return 0

    # the figures are of standalone schematic runs with nominal models
    foreign = sorted(name for name in os.environ if name.startswith("SIGNOFF_") or name == "MICROCANCELLER_SEED")
    if foreign:
        parser.error(f"unset {', '.join(foreign)} first")

    if options.no_run:
        if not STATE.is_file():
            raise FigureError(f"no {STATE.relative_to(ROOT)}: run without --no-run first")
        state = json.loads(STATE.read_text())
    else:
        state = run_all(options.workers)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name, (draw, run, source) in FIGURES.items():
        note = f"{source}, nominal models, {run} run of doc/figures.py, commit {state['commit']}"
        size = save(draw(), name, note)
        print(f"doc/figures/{name}: {size} bytes ({note})")
    for run, found in state["runs"].items():
        print(f"{run}: CPU {found['cpu']} s")
    print(f"CPU of the runs {sum(found['cpu'] for found in state['runs'].values())} s")
    return 0


# runs, each with one ngspice at a time; they are collected in this order, so the short ones
# go first
RUNS = {
    "sparam": [sys.executable, "benches/sparam.py"],
    "compression": [sys.executable, "benches/compression.py"],
    "noise_band": [sys.executable, "doc/figures.py", "--noise-band"],
    "model_records": [sys.executable, "benches/model_records.py"],
}

# figure: (drawing, run it reads, source)
FIGURES = {
    "s11_band.png": (s11_band, "sparam", "schematic, tt"),
    "nf_band.png": (nf_band, "noise_band", "schematic, tt"),
    "compression.png": (compression_curve, "compression", "schematic, tt"),
    "cancellation_phase.png": (cancellation_phase, "model_records", "model on the extracted core, every corner"),
    "constellation.png": (constellation, "model_records", "model on the extracted core, tt"),
    "reach.png": (reach, "model_records", "model on the extracted core, every corner"),
    "channel.png": (channel, "model_records", "model on the extracted core, tt (left), every corner (right)"),
    "iip3.png": (iip3, "model_records", "model on the extracted core, tt"),
}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FigureError, bench.BenchError, measure.MeasureError, record.RecordError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
