#!/usr/bin/env python3
"""Canceller-path compression at full code in Q2, with the leak tracking the tap as it rises."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, measure, search  # noqa: E402
from microcanceller.search import Code  # noqa: E402

CODE = Code(2, 31, 31)
# The tone needs steps of about 2 ps, so each 5 ns step costs about 40 s of CPU. Below +6 dBm the
# residual moves by a few % of itself a dB, and every 3 dB shows it there.
TAP_DBM = [0, 3, 6, 8, 10, 11, 12]
RF_START = 3e-6
PERIODS, STEP = bench.TAP_PERIODS, bench.TAP_STEP
STOP = RF_START + len(TAP_DBM) * STEP
GRID = 10e-12
CHUNK = 6

# held CW run: +6 dBm for three time constants of the rhigh gate feed (0.13 us) and more
HELD_DBM = 6
HELD = 0.4e-6
HELD_STOP = RF_START + HELD
# largest difference of canceller gain between the staircase step and the held run
HELD_TOLERANCE_DB = 0.1


def small_signal(where):
    return search.solve_ports([measure.read_vectors(Path(where) / "small_z.txt", search.PORTS,
                                                    complex_values=True)[name][0]
                               for name in search.PORTS])


def scale(where):
    """Between the AC and the transient: tap scale and the leak that nulls the canceller."""
    leak, tap, power = small_signal(where)
    if not power > 0 or leak == 0:
        raise bench.BenchError(f"small-signal run: primary power {power} W, leak gain {leak}")
    ratio = -tap / leak
    search.write_raw(Path(where) / "scale.raw", {"escale": [math.sqrt(1e-3 / power)],
                                                 "kr": [ratio.real], "ki": [ratio.imag]})


def chunks(names):
    return [names[index:index + CHUNK] for index in range(0, len(names), CHUNK)]


def run(name=None, held=False):
    levels = bench.corner(name)
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C")
    where = bench.folder("compression", name)
    for stale in [*where.glob("stress_*.txt"), where / "tones.txt", where / "scale.raw",
                  where / "small_z.txt"]:
        stale.unlink(missing_ok=True)

    # every hv device, and the switches of the fabric with their gate lines
    devices = bench.hv_devices()
    gates = bench.switch_gates()
    pins = CODE.pins()
    on = [device for device, (line, inverted) in gates.items() if bool(pins[line]) != inverted]
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})
    node_vectors = [f"v({node})" for node in nodes]
    opvars = [f"@{bench.model_instance(device, 'sg13_hv_nmos')}[{name}]"
              for device in sorted(on) for name in ("vgs", "vth")]
    saves = "\n".join("save " + " ".join(group) for group in chunks(
        ["v(out)", "v(xdut.inj)", "v(env)", *node_vectors, *opvars]))
    groups = chunks(node_vectors + opvars)
    writes = "\n".join(f"wrdata stress_{index}.txt " + " ".join(group)
                       for index, group in enumerate(groups))
    probes, names = bench.gate_probes(gates)

    reference, hints = bench.reference_run(where, name)
    text = bench.deck("compression", name, PYTHON=bench.python(), SCRIPT=Path(__file__).resolve(),
                      NODESET=bench.nodeset(hints, levels["vddh"]),
                      ENVELOPE=bench.tap_envelope([(dbm, STEP) for dbm in TAP_DBM], RF_START, STOP),
                      TICKS=bench.ticks(RF_START - 0.5e-9, STOP), GATES=probes,
                      SAVES=saves, WRITES=writes, STEP=f"{GRID:.6g}", STOP=f"{STOP:.12g}",
                      START=f"{RF_START - 1e-9:.12g}", MAXSTEP="10n")
    bench.run(text, where, "compression")
    bench.check_gates(where, "small", [CODE], gates, names, levels["vddh"], reference)

    # residual against the leak at each step
    leak_gain, tap_gain, power = small_signal(where)
    escale = math.sqrt(1e-3 / power)
    tones = measure.read_vectors(where / "tones.txt", ["v(out)", "v(xdut.inj)", "v(env)"])
    time = tones["scale"]
    if time[-1] < STOP * (1 - 1e-9):
        raise bench.BenchError(f"transient ends at {time[-1]} s")
    residual, leak, at_inj, gains = [], [], [], []
    print(" tap dBm  leak at out  residual  residual/leak  at inj  canceller gain")
    for index, dbm in enumerate(TAP_DBM):
        end = RF_START + (index + 1) * STEP
        inside = time <= end + 1e-15
        out = measure.tone(time[inside], tones["v(out)"][inside], search.FREQUENCY, PERIODS)
        inj = measure.tone(time[inside], tones["v(xdut.inj)"][inside], search.FREQUENCY, PERIODS)
        emf = escale * math.sqrt(10 ** (dbm / 10))
        residual.append(abs(out))
        leak.append(abs(tap_gain) * emf)
        at_inj.append(abs(inj))
        gains.append(measure.gain_db(measure.canceller_gain(out, tap_gain * emf)))
        print(f"{dbm:8.1f}  {leak[-1] * 1e3:8.3f} mV  {residual[-1] * 1e3:7.3f} mV  {residual[-1] / leak[-1]:10.4f}"
              f"  {at_inj[-1] * 1e3:7.3f} mV  {gains[-1]:+8.3f} dB")
    try:
        p1db = measure.compression_point(TAP_DBM, residual, leak)
        step = next(index for index, dbm in enumerate(TAP_DBM) if dbm >= p1db)
        reached = 1
        print(f"P1dB {p1db:.2f} dBm delivered into the primary, a compression point of the staircase")
    except measure.NotReached:
        p1db, step, reached = float(TAP_DBM[-1]), len(TAP_DBM) - 1, 0
        print(f"p1db_dbm is a lower bound, not a compression point: the residual stays under "
              f"{measure.COMPRESSED:.3f} of the leak (a canceller gain above -1 dB) up to the last step, "
              f"{TAP_DBM[-1]} dBm")

    # device voltages, step by step
    vectors = {}
    for index, group in enumerate(groups):
        table = measure.read_vectors(where / f"stress_{index}.txt", group)
        grid = table["scale"]
        vectors.update({name: table[name] for name in group})
    vectors["v(0)"] = np.zeros(grid.size)
    stress = {device: (f"v({d})", f"v({g})", f"v({s})") for device, (d, g, s, b) in devices.items()}

    def at_step(index):
        start = RF_START + index * STEP
        window = (grid >= start) & (grid <= start + STEP)
        if np.count_nonzero(window) < 10:
            raise bench.BenchError(f"too few points in the {TAP_DBM[index]} dBm step")
        windowed = {name: values[window] for name, values in vectors.items()}
        (vgs_device, vgs), (vds_device, vds) = measure.device_stress(windowed, stress)
        gate_drain = {device: float(np.max(np.abs(windowed[f"v({g})"] - windowed[f"v({d})"])))
                      for device, (d, g, s, b) in devices.items()}
        junction = {device: float(np.min(np.minimum(windowed[f"v({d})"], windowed[f"v({s})"])
                                         - windowed[f"v({b})"]))
                    for device, (d, g, s, b) in devices.items() if device in gates}
        overdrive = {}
        for device in on:
            instance = bench.model_instance(device, "sg13_hv_nmos")
            overdrive[device] = float(np.min(windowed[f"@{instance}[vgs]"] - windowed[f"@{instance}[vth]"]))
        return dict(vgs=(vgs_device, vgs), vds=(vds_device, vds), vgd=measure.worst_max(gate_drain),
                    fabric=measure.worst_min(junction), overdrive=measure.worst_min(overdrive))

    print(" tap dBm  max VGS  max VDS  max VGD  lowest junction  least overdrive")
    steps = [at_step(index) for index in range(len(TAP_DBM))]
    for dbm, found in zip(TAP_DBM, steps):
        print(f"{dbm:8.1f}  {found['vgs'][1]:7.3f}  {found['vds'][1]:7.3f}  {found['vgd'][1]:7.3f}"
              f"  {found['fabric'][1]:15.3f}  {found['overdrive'][1]:15.3f}")
    found = steps[step]
    (vgs_device, vgs), (vds_device, vds), (vgd_device, vgd) = found["vgs"], found["vds"], found["vgd"]
    (fabric_device, lowest), (overdrive_device, least) = found["fabric"], found["overdrive"]

    print(f"over the {TAP_DBM[step]} dBm step: largest abs(VGS) {vgs:.3f} V ({vgs_device}), "
          f"abs(VDS) {vds:.3f} V ({vds_device}), abs(VGD) {vgd:.3f} V ({vgd_device})")
    print(f"lowest fabric junction {lowest:.3f} V ({fabric_device}), least on-switch overdrive "
          f"{least:.3f} V ({overdrive_device})")
    print(f"{len(devices)} sg13_hv devices, {len(on)} switches on")
    figures = {"p1db_dbm": p1db, "p1db_reached": reached, "fabric_min_v": lowest, "overdrive_min_v": least,
               "hv_vgs_max_v": vgs, "hv_vds_max_v": vds, "hv_vgd_max_v": vgd,
               "small_signal_residual": residual[0] / leak[0],
               f"staircase_gain_{HELD_DBM}dbm_db": gains[TAP_DBM.index(HELD_DBM)]}
    if held:
        held_gain = held_run(where, name, escale, tap_gain, gates)
        difference = held_gain - gains[TAP_DBM.index(HELD_DBM)]
        print(f"canceller gain at {HELD_DBM:+d} dBm: {held_gain:+.3f} dB held for {HELD * 1e6:g} us, "
              f"{gains[TAP_DBM.index(HELD_DBM)]:+.3f} dB in the {STEP * 1e9:g} ns staircase step, "
              f"{difference:+.3f} dB apart (at most {HELD_TOLERANCE_DB} dB wanted)")
        figures.update({f"held_gain_{HELD_DBM}dbm_db": held_gain, "held_difference_db": difference})
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


def held_run(where, name, escale, tap_gain, gates):
    """Canceller gain in dB with the tap held at HELD_DBM from RF_START for HELD, from the
    tone over the last periods; its own deck in the folder held/."""
    held = Path(where) / "held"
    held.mkdir(exist_ok=True)
    for stale in [held / "tones.txt", held / "scale.raw", held / "small_z.txt"]:
        stale.unlink(missing_ok=True)
    probes, names = bench.gate_probes(gates)
    reference, hints = bench.reference_run(held, name)
    text = bench.deck("compression", name, PYTHON=bench.python(), SCRIPT=Path(__file__).resolve(),
                      NODESET=bench.nodeset(hints, bench.corner(name)["vddh"]),
                      ENVELOPE=bench.tap_envelope([(HELD_DBM, HELD)], RF_START, HELD_STOP),
                      TICKS=bench.ticks(HELD_STOP - 3e-9, HELD_STOP), GATES=probes,
                      SAVES="save v(out) v(xdut.inj) v(env)", WRITES="", STEP=f"{GRID:.6g}",
                      STOP=f"{HELD_STOP:.12g}", START=f"{HELD_STOP - 5e-9:.12g}", MAXSTEP="10n")
    bench.run(text, held, "held")
    bench.check_gates(held, "small", [CODE], gates, names, bench.corner(name)["vddh"], reference)
    tones = measure.read_vectors(held / "tones.txt", ["v(out)", "v(xdut.inj)", "v(env)"])
    if tones["scale"][-1] < HELD_STOP * (1 - 1e-9):
        raise bench.BenchError(f"held transient ends at {tones['scale'][-1]} s")
    out = measure.tone(tones["scale"], tones["v(out)"], search.FREQUENCY, PERIODS)
    return measure.gain_db(measure.canceller_gain(out, tap_gain * escale * math.sqrt(10 ** (HELD_DBM / 10))))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--scale":
        try:
            scale(sys.argv[2])
        except Exception as exc:  # the deck reads the failure from its log
            print(f"error: compression scale step failed: {exc}", file=sys.stderr)
            sys.exit(1)
    elif len(sys.argv) == 4 and sys.argv[1] == "--held" and sys.argv[2] == "--corner":
        bench.main(lambda: run(sys.argv[3], held=True))
    else:
        bench.main(run)
