"""Weak nonlinearity of the canceller core alone: its short-circuit current at inj against the tap
level, and the cross-modulation of a jammer on inj with the tap.

    python3 -m microcanceller.core_distortion [QUADRANT R C]
"""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from microcanceller import bench, measure, search
from microcanceller.search import Code

TAP_FREQUENCY = search.FREQUENCY
JAMMER_FREQUENCY = 2.05e9
IM3_FREQUENCY = 2 * JAMMER_FREQUENCY - TAP_FREQUENCY
INJ_VOLTS = 0.6
RF_START = 1e-9
FULL_CODE = Code(2, 31, 31)

# Every transient runs at a fixed step rather than on a tick source. The tick corners are
# breakpoints, after each of which ngspice cuts the step, and steps that vary with the beat of the
# tones made a spurious IM3 six times the real one that still grew with the jammer squared. At
# 10 ps the staircase's top steps have their steps cut by the truncation error, so it keeps 5 ps.
STEP = 5e-12
CROSS_STEP = 10e-12

# tap staircase, stepped as in the core bench
TAP_DBM = tuple(bench.TAP_DBM)
STAIRCASE_STOP = RF_START + len(TAP_DBM) * bench.TAP_STEP

# cross-modulation: one window of whole periods of every tone (50 MHz spacing). The products
# settle with the rhigh feeds of the gates and the fabric (about 40 ns): at full code in Q2, k
# rose by 3.2 % from 20 to 60 ns of settling, 1.7 % to 120 ns, 0.35 % to 160 ns and 0.1 % to 240 ns.
# 80 ns at 10 ps steps leaves k 0.7 % under 160 ns at 5 ps, in a third of the time.
WINDOW = 20e-9
SETTLE = 80e-9
WINDOW_START = RF_START + bench.TAP_RAMP + SETTLE
CROSS_STOP = WINDOW_START + WINDOW
JAMMER_STEP_DB = 3.0
K_AGREEMENT_DB = 0.5

# the scale from the AC run must give 0 dBm at the first step of the transient
POWER_TOLERANCE_DB = 0.1


# netlist and gates

def core_paths():
    """The core in force and the transformer: signoff's netlist, which must hold canceller_core
    (extracted), else the core's schematic cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if "canceller_core" not in bench.subcircuits([Path(given)]):
            raise bench.BenchError(f"{given} holds no canceller_core")
        paths = [Path(given).resolve()]
    else:
        paths = [bench.ROOT / "spice" / f"{cell}.sp" for cell in ("rdac", "cdac", "switches", "canceller_core")]
    return paths + [bench.ROOT / "tb" / "transformer.sp"]


def gate_lines(code):
    """Every g_* line to vddh or ground through 1 kohm, as the code sets it."""
    lines = []
    for pin, level in code.pins().items():
        high, low = ("vddh", "0") if level else ("0", "vddh")
        lines.append(f"Rg_{pin} g_{pin} {high} 1k")
        lines.append(f"Rg_{pin}b g_{pin}b {low} 1k")
    return "\n".join(lines)


def core_gates(paths):
    """{switch: (line, inverted)} of the core instance xcore.

    The core's gate ports carry the g_* lines directly; they are named here as lines of an
    instance xcore so that bench.switch_gates finds them.
    """
    cells = bench.subcircuits(paths)
    if "canceller_core" not in cells:
        raise bench.BenchError("no canceller_core subcircuit")
    ports = {port: ("0" if port == "vss" else f"xcore.{port}" if port.startswith("g_") else port)
             for port in cells["canceller_core"][0]}
    return bench.switch_gates(paths, canceller="xcore", top="canceller_core", instance="xcore", ports=ports)


def gate_probes(gates):
    lines, names = [], []
    for index, device in enumerate(sorted(gates)):
        lines.append(f"let vgs_{index} = @{bench.model_instance(device, 'sg13_hv_nmos')}[vgs]")
        names.append(f"vgs_{index}")
    lines.append(f"wrdata gates.txt {' '.join(names)}")
    return "\n".join(lines), names


def check_gates(where, code, gates, names, vddh):
    """Every switch on or off as the code asks, at the operating point."""
    table = measure.read_vectors(Path(where) / "gates.txt", names)
    wrong = bench.wrong_switch(table, names, gates, code.pins(), vddh)
    if wrong:
        raise bench.BenchError(f"{code}: {wrong}")


def deck(code, envelope, runs, paths, probes):
    levels = bench.corner()
    return bench.fill((bench.ROOT / "benches" / "core_distortion.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST=bench.include_lines(paths), VDDH=levels["vddh"],
        ENVELOPE=envelope, TAP_FREQUENCY=f"{TAP_FREQUENCY:g}", JAMMER_FREQUENCY=f"{JAMMER_FREQUENCY:g}",
        RF_START=f"{RF_START:g}", INJ_VOLTS=INJ_VOLTS, GATE_LINES=gate_lines(code), GATES=probes, RUNS=runs))


def block_run(where, code, envelope, runs, name):
    """One deck of the core at the corner in force: gates checked, the transients of runs done."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    for stale in [*where.glob("tones_*.txt"), where / "gates.txt"]:
        stale.unlink(missing_ok=True)
    paths = core_paths()
    gates = core_gates(paths)
    probes, names = gate_probes(gates)
    bench.run(deck(code, envelope, runs, paths, probes), where, name)
    check_gates(where, code, gates, names, bench.corner()["vddh"])


def read_run(where, index, stop):
    """Time and waveforms of one transient; a record that ends early is an error."""
    names = ["i(vinj)", "v(emf)", "v(pri)", "v(inj)"]
    table = measure.read_vectors(Path(where) / f"tones_{index}.txt", names)
    if table["scale"][-1] < stop * (1 - 1e-9):
        raise bench.BenchError(f"transient {index} ends at {table['scale'][-1]} s, before {stop} s")
    return table


def transient(index, stop, start, step=STEP):
    # run on a little past the window, whose last step would be cut short at the stop time
    return (f"tran {step:g} {stop + 0.1e-9:.12g} {start:.12g} {step:g}\n"
            f"wrdata tones_{index}.txt i(vinj) v(emf) v(pri) v(inj)")


def check_steps(time, start, stop, step=STEP):
    """The fixed step all through the measured window."""
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    if steps.size < (stop - start) / step - 2 or np.any(np.abs(steps - step) > 1e-3 * step):
        raise bench.BenchError(f"transient steps of {steps.min() * 1e12:.3g} to {steps.max() * 1e12:.3g} ps "
                               f"while measuring, want {step * 1e12:g} ps throughout")


# measurements

def tones(time, values, frequencies, start, length=WINDOW, points=None):
    """Complex amplitudes A_k of the tones at frequencies, v = Re(sum A_k exp(j w_k t)) + ...

    The window from start holds a whole number of periods of every tone. The samples are resampled
    on a uniform grid over it and projected on each tone, so an offset and every other product on
    the grid of 1 / length leave the result alone. A slope is not fitted: the fit of one turned the
    IM3 of the core by 1 to 2 degrees, pulled by the product at f_J - f_TX.
    """
    time = measure.checked(time, "time", float, measure.MeasureError)
    values = measure.checked(values, "values", float, measure.MeasureError, time.size)
    frequencies = measure.checked(frequencies, "frequencies", float, measure.MeasureError)
    if not (math.isfinite(start) and length > 0) or np.any(frequencies <= 0):
        raise measure.MeasureError("tones: frequencies and window length must be positive")
    periods = frequencies * length
    if np.any(np.abs(periods - np.round(periods)) > 1e-6):
        raise measure.MeasureError(f"tones: {length * 1e9:g} ns is no whole number of periods of "
                                   f"{', '.join(f'{f / 1e9:g}' for f in frequencies)} GHz")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("tones: time is not increasing")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise measure.MeasureError(f"tones: window {start:.4g} to {stop:.4g} s is outside the record")
    top = float(np.max(frequencies))
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 16 * top * length or np.max(np.diff(np.concatenate([[start], inside, [stop]]))) > 1 / (8 * top):
        raise measure.MeasureError("tones: too few samples in the window")

    keep = slice(max(np.searchsorted(time, start) - 3, 0), np.searchsorted(time, stop, side="right") + 3)
    count = points or int(2 ** math.ceil(math.log2(32 * top * length)))
    grid = start + np.arange(count) * (length / count)
    sampled = CubicSpline(time[keep], values[keep])(grid)
    return np.array([2 / count * np.sum(sampled * np.exp(-2j * math.pi * frequency * grid))
                     for frequency in frequencies])


def im3_coefficient(im3, tap_emf, jammer):
    """k = I_im3 / (|E| |J|^2) with the IM3 phase 2 phi_J - phi_E taken out, from the three phasors."""
    im3, tap_emf, jammer = measure.checked([im3, tap_emf, jammer], "phasors", complex, measure.MeasureError, 3)
    if not (abs(tap_emf) > 0 and abs(jammer) > 0):
        raise measure.MeasureError("im3 coefficient: no tap or no jammer")
    return complex(im3 / (jammer ** 2 * np.conj(tap_emf)))


def fit_compression(amplitude, current):
    """(G1, c3) of current = G1 A (1 + c3 |A|^2), by least squares on current / A against |A|^2."""
    amplitude = measure.checked(amplitude, "amplitude", complex, measure.MeasureError)
    current = measure.checked(current, "current", complex, measure.MeasureError, amplitude.size)
    if np.any(amplitude == 0):
        raise measure.MeasureError("compression fit: zero amplitude")
    square = np.abs(amplitude) ** 2
    if np.unique(np.round(square / square.max(), 12)).size < 3:
        raise measure.MeasureError("compression fit: want at least three distinct amplitudes")
    matrix = np.column_stack([np.ones(square.size), square])
    (g1, slope), *_ = np.linalg.lstsq(matrix, current / amplitude, rcond=None)
    if g1 == 0:
        raise measure.MeasureError("compression fit: no linear gain")
    return complex(g1), complex(slope / g1)


def rotate(phasor, reference):
    """phasor with the phase of reference taken out."""
    return complex(phasor) * abs(reference) / complex(reference)


def delivered_dbm(emf, primary):
    """Power into the primary from the phasors of the tap EMF and of the primary's voltage."""
    return measure.dbm(measure.delivered_power(primary, (emf - primary) / 50))


# block runs

def compression(where, code):
    """Short-circuit current at inj at each tap step, against the phase of the tap EMF.

    Returns tap_dbm (power into the primary, read in the same transient), tap_emf (peak volts) and
    current (complex amperes, out of the core into inj held at 0.6 V).
    """
    steps = [(power, bench.TAP_STEP) for power in TAP_DBM]
    block_run(where, code, bench.tap_envelope(steps, RF_START, STAIRCASE_STOP),
              transient(0, STAIRCASE_STOP, RF_START), "compression")
    table = read_run(where, 0, STAIRCASE_STOP)
    time = table["scale"]

    powers, emfs, currents = [], [], []
    for index in range(len(TAP_DBM)):
        end = RF_START + (index + 1) * bench.TAP_STEP
        # the next ramp starts at the end of the step, a breakpoint that shortens the last step
        check_steps(time, end - bench.TAP_PERIODS / TAP_FREQUENCY, end - STEP)
        inside = (time >= end - bench.TAP_STEP) & (time <= end + 1e-15)
        found = {name: measure.tone(time[inside], table[name][inside], TAP_FREQUENCY, periods=bench.TAP_PERIODS)
                 for name in ("i(vinj)", "v(emf)", "v(pri)")}
        powers.append(delivered_dbm(found["v(emf)"], found["v(pri)"]))
        emfs.append(abs(found["v(emf)"]))
        currents.append(rotate(found["i(vinj)"], found["v(emf)"]))
    powers = np.array(powers)
    if abs(powers[0] - TAP_DBM[0]) > POWER_TOLERANCE_DB:
        raise bench.BenchError(f"{code}: {powers[0]:.3f} dBm into the primary at the {TAP_DBM[0]} dBm step")
    return dict(tap_dbm=powers, tap_emf=np.array(emfs), current=np.array(currents))


def cross_modulation(where, code, jammer_volts):
    """The tap at 0 dBm delivered and a jammer on inj, at jammer_volts and 3 dB below.

    Returns arrays over the two levels: tx_current (against the tap EMF phase) and im3_current
    (against 2 phi_J - phi_E) in the inj source, tap_emf and jammer_volts (peak volts), k and
    the power into the primary. Two values of k more than 0.5 dB apart are an error.
    """
    if isinstance(jammer_volts, bool) or not isinstance(jammer_volts, (int, float)) \
            or not 0 < jammer_volts < INJ_VOLTS:
        raise bench.BenchError(f"jammer amplitude {jammer_volts!r} V")
    levels = [jammer_volts, jammer_volts * 10 ** (-JAMMER_STEP_DB / 20)]
    # The first run has the tap alone. Its waveform, on the same time points, is taken from each
    # run with the jammer: that leaves the mixing products over a floor 30 dB lower.
    runs = "\n".join(f"alter vjlevel dc = {level:.9g}\n{transient(index, CROSS_STOP, WINDOW_START - 1e-9, CROSS_STEP)}"
                     for index, level in enumerate([0.0] + levels))
    block_run(where, code, bench.tap_envelope([(0.0, CROSS_STOP)], RF_START, CROSS_STOP), runs,
              "cross_modulation")

    frequencies = [TAP_FREQUENCY, JAMMER_FREQUENCY, IM3_FREQUENCY]
    alone = read_run(where, 0, CROSS_STOP)
    check_steps(alone["scale"], WINDOW_START, CROSS_STOP, CROSS_STEP)
    found = {key: [] for key in ("tx_current", "im3_current", "tap_emf", "jammer_volts", "k", "tap_dbm")}
    for index, level in enumerate(levels, 1):
        table = read_run(where, index, CROSS_STOP)
        time = table["scale"]
        check_steps(time, WINDOW_START, CROSS_STOP, CROSS_STEP)
        emf, primary, jammer = (tones(time, table[name], frequencies, WINDOW_START)[column]
                                for name, column in (("v(emf)", 0), ("v(pri)", 0), ("v(inj)", 1)))
        if abs(abs(jammer) - level) > 1e-3 * level:
            raise bench.BenchError(f"jammer of {abs(jammer):.5g} V on inj, {level:.5g} V asked")
        power = delivered_dbm(emf, primary)
        if abs(power) > POWER_TOLERANCE_DB:
            raise bench.BenchError(f"{code}: {power:.3f} dBm into the primary, want 0 dBm")
        tx = tones(time, table["i(vinj)"], frequencies, WINDOW_START)[0]
        mixed = table["i(vinj)"] - CubicSpline(alone["scale"], alone["i(vinj)"])(time)
        im3 = tones(time, mixed, frequencies, WINDOW_START)[2]
        found["tx_current"].append(rotate(tx, emf))
        found["im3_current"].append(rotate(im3, jammer ** 2 * np.conj(emf)))
        found["tap_emf"].append(abs(emf))
        found["jammer_volts"].append(abs(jammer))
        found["k"].append(im3_coefficient(im3, emf, jammer))
        found["tap_dbm"].append(power)
    found = {key: np.array(values) for key, values in found.items()}
    spread = k_spread_db(found["k"])
    if spread > K_AGREEMENT_DB:
        raise bench.BenchError(f"{code}: k differs by {spread:.2f} dB between jammers of "
                               f"{levels[0]:.4g} and {levels[1]:.4g} V, outside the weakly nonlinear range")
    return found


def k_spread_db(values):
    values = measure.checked(values, "k", complex, measure.MeasureError, 2)
    if not np.all(np.abs(values) > 0):
        raise measure.MeasureError("k: zero")
    return abs(20 * math.log10(abs(values[0]) / abs(values[1])))


# command

def parse_code(arguments):
    if not arguments:
        return FULL_CODE
    if len(arguments) != 3 or not all(argument.isdigit() for argument in arguments):
        raise bench.BenchError(f"want QUADRANT R C, got {' '.join(arguments)}")
    return Code(*(int(argument) for argument in arguments))


def run(arguments=()):
    code = parse_code(list(arguments))
    levels = bench.corner()
    given = os.environ.get("SIGNOFF_NETLIST")
    print(f"corner {levels['corner']}, vddh {levels['vddh']} V, {levels['temp']} C, {code}, "
          f"core {'extracted, ' + given if given else 'schematic'}", flush=True)
    where = bench.folder("core_distortion")

    start = bench.cpu_seconds()
    found = compression(where / "compression", code)
    g1, c3 = fit_compression(found["tap_emf"], found["current"])
    compression_cpu = bench.cpu_seconds() - start
    print(" tap dBm  EMF (V)  |I| (mA)  phase (deg)")
    for power, emf, current in zip(found["tap_dbm"], found["tap_emf"], found["current"]):
        print(f"{power:8.3f}  {emf:7.4f}  {abs(current) * 1e3:8.4f}  {math.degrees(cmath.phase(current)):11.3f}")
    print(f"G1 {abs(g1) * 1e3:.4f} mS at {math.degrees(cmath.phase(g1)):.3f} deg, c3 {c3.real:+.5g} "
          f"{c3.imag:+.5g}j per V^2, CPU {compression_cpu:.0f} s", flush=True)

    start = bench.cpu_seconds()
    cross = cross_modulation(where / "cross_modulation", code, 0.05)
    cross_cpu = bench.cpu_seconds() - start
    for index in range(2):
        k = cross["k"][index]
        print(f"jammer {cross['jammer_volts'][index] * 1e3:.2f} mV, EMF {cross['tap_emf'][index]:.4f} V, "
              f"{cross['tap_dbm'][index]:+.3f} dBm: TX {abs(cross['tx_current'][index]) * 1e3:.4f} mA, "
              f"IM3 {abs(cross['im3_current'][index]) * 1e9:.4f} nA, k {abs(k) * 1e6:.4f} uA/V^3 at "
              f"{math.degrees(cmath.phase(k)):.2f} deg")
    print(f"k spread {k_spread_db(cross['k']):.3f} dB, CPU {cross_cpu:.0f} s")
    k = cross["k"][0]
    return {"g1_ms": abs(g1) * 1e3, "g1_phase_deg": math.degrees(cmath.phase(g1)), "c3_real": c3.real,
            "c3_imag": c3.imag, "k_ua_per_v3": abs(k) * 1e6, "k_phase_deg": math.degrees(cmath.phase(k)),
            "k_spread_db": k_spread_db(cross["k"]), "compression_cpu_s": compression_cpu,
            "cross_modulation_cpu_s": cross_cpu}


if __name__ == "__main__":
    bench.main(lambda: run(sys.argv[1:]))
