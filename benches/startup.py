#!/usr/bin/env python3
"""Power-up of the whole microcanceller: settling, bias current, start-up branch and hv voltages."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, loop, measure  # noqa: E402

# start-up devices of the bias, known by their terminals: the sense pull-up (a PMOS from vdd to
# the sense node, gate on the core node) and every NMOS gated by the sense node (keeper and kick)
SENSE, CORE = "s", "n"
LEAD = 0.2e-6        # s before the first ramp
WINDOW = 12e-6       # s after the later ramp
HOLD = 1e-6          # s that the current must stay in its band at the end
CHUNK = 40           # node voltages a wrdata file
# reference kicks into the bias mirror gate and the servo output, released long before the end
KICK_START, KICK_END, KICK_CURRENT = 0.2e-6, 0.7e-6, 20e-6
SERVO_KICK = 5e-6
REFERENCE_STOP = 4e-6
# A kick that failed leaves the bias drawing leakage; the lowest on-state bias draws about 110 uA.
DEAD_BIAS = 10e-6
# The kicked reference must carry this share of the LNTA and bias currents of an operating point
# hinted at the on state, or more; the two agree within 0.1 % at every corner, so a bias stuck at
# half its current fails at any current. The upper side (1 / share) holds only while the
# operating point is on: with the start-up cut it may land in the off state, and the bench must
# then still report the dead bias as a figure.
FLOOR_SHARE = 0.95
# rhigh-fed nets of the switch array, read this long after the later ramp
FABRIC = bench.FABRIC
SETTLE_AT = 2e-6


def supply_top():
    """The microcanceller top with the LNTA and bias supply pins brought out as ports.

    The bench feeds vdd_lnta and vdd_bias through 0 V sources to read their currents.
    Fails if the top does not have exactly one LNTA and one bias on vdd.
    """
    text = (bench.ROOT / "spice" / "microcanceller.sp").read_text()
    lines, found = [], {"lnta": 0, "bias": 0}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if fields[1].lower() != "microcanceller":
                raise bench.BenchError(f"unexpected subcircuit {fields[1]} in the top")
            line = f"{fields[0]} microcanceller_supply {' '.join(fields[2:])} vdd_lnta vdd_bias"
        elif fields and fields[0].lower() == ".ends":
            line = ".ends microcanceller_supply"
        elif fields and fields[0].lower().startswith("x") and fields[-1].lower() in found:
            cell = fields[-1].lower()
            nodes = [field.lower() for field in fields[1:-1]]
            if nodes.count("vdd") != 1:
                raise bench.BenchError(f"{fields[0]}: want one vdd pin")
            nodes[nodes.index("vdd")] = f"vdd_{cell}"
            line = " ".join([fields[0], *nodes, fields[-1]])
            found[cell] += 1
        lines.append(line)
    if found != {"lnta": 1, "bias": 1}:
        raise bench.BenchError(f"top has {found} LNTA and bias instances, want one each")
    return "\n".join(lines) + "\n"


def top_file(where):
    path = Path(where) / "microcanceller_supply.sp"
    path.write_text(supply_top())
    return path


def cell_files(where):
    paths = [path for path in bench._paths(None) if path.name != "microcanceller.sp"]
    return paths + [top_file(where)]


def branch_devices(paths):
    """The start-up devices of the bias cell as {instance: model}, found by their terminals.

    Fails unless there is exactly one sense pull-up and exactly two NMOS gated by the sense
    node, each with its source on vss.
    """
    cells = bench.subcircuits(paths)
    if "bias" not in cells:
        raise bench.BenchError("no bias subcircuit")
    pullups, gated = {}, {}
    for card in cells["bias"][1]:
        fields = card.split()
        if len(fields) < 6 or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source, body, model = fields[1:6]
        if model == "sg13_lv_pmos" and gate == CORE and {drain, source} == {SENSE, "vdd"}:
            pullups[fields[0]] = model
        elif model == "sg13_lv_nmos" and gate == SENSE and "vss" in (drain, source) and body == "vss":
            gated[fields[0]] = model
    if len(pullups) != 1 or len(gated) != 2:
        raise bench.BenchError(f"bias has {len(pullups)} sense pull-ups ({', '.join(pullups) or 'none'}) and "
                               f"{len(gated)} NMOS gated by {SENSE} ({', '.join(gated) or 'none'}), want 1 and 2")
    return {**pullups, **gated}


def branch_probe(name, model):
    return f"@n.xdut.xbias.{name}.n{model}[ids]"


def timing():
    """Ramp and vddh offset in seconds, from signoff's at values or the defaults."""
    try:
        ramp = float(os.environ.get("SIGNOFF_RAMP_US", "1")) * 1e-6
        delay = float(os.environ.get("SIGNOFF_VDDH_DELAY_US", "5")) * 1e-6
    except ValueError as exc:
        raise bench.BenchError(f"ramp or vddh delay is not a number: {exc}") from exc
    if not ramp > 0:
        raise bench.BenchError(f"ramp of {ramp} s")
    vdd_start = LEAD + max(0.0, -delay)
    vddh_start = LEAD + max(0.0, delay)
    later = max(vdd_start, vddh_start) + ramp
    return dict(ramp=ramp, delay=delay, vdd_start=vdd_start, vddh_start=vddh_start,
                later=later, stop=later + WINDOW)


def blocks():
    """The LNTA and bias instances of the top, with vss on ground and their own supply pins."""
    cards = []
    for line in supply_top().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].lower() in ("lnta", "bias"):
            nodes = ["0" if node == "vss" else node for node in fields[1:-1]]
            cards.append(" ".join([fields[0], *nodes, fields[-1]]))
    return cards


def on_state_hints(vdd):
    """.nodeset values near the on state of the bias and the servo."""
    return (f"v(xbias.n)=0.45 v(xbias.b)={vdd - 0.2:.3f} v(xbias.p)={vdd - 0.55:.3f} v(xbias.s)=0 "
            f"v(xlnta.gr)=0.7")


def reference_deck(netlist, vdd):
    """LNTA and bias alone, as the top connects them, kicked into their on state.

    The canceller reaches the LNTA only through capacitors, so it carries no DC here. An
    operating point may land in the off state (the whole circuit's did at ss_cold), and a
    broken start-up would leave it there, so a current pulse into the bias mirror gate starts
    the core and a second one into the servo output lifts the replica gate. Both then hold
    their own on state until the end of the run.
    """
    def kick(name, node, current):
        return (f"{name} {node} pwl(0 0 {KICK_START:.3e} 0 {KICK_START + 0.1e-6:.3e} {current:.3e} "
                f"{KICK_END:.3e} {current:.3e} {KICK_END + 0.1e-6:.3e} 0)")

    return "\n".join([
        "* on-state reference of the LNTA and the bias",
        bench.header(), netlist, ".options method=gear reltol=1e-4",
        f"Vvdd vdd 0 dc {vdd}", "Vlnta vdd vdd_lnta dc 0", "Vbias vdd vdd_bias dc 0",
        "Rant rf_in 0 50", *blocks(), "Xmixer out 0 mixer",
        kick("Ikick", "xbias.p 0", KICK_CURRENT), kick("Iservo", "0 xlnta.gr", SERVO_KICK),
        ".control", f"tran 10n {REFERENCE_STOP:.3e}",
        "let op_lnta = i(vlnta)[length(i(vlnta)) - 1]", "let op_bias = i(vbias)[length(i(vbias)) - 1]",
        "let op_sense = v(xbias.s)[length(v(xbias.s)) - 1]",
        "let op_servo = v(xlnta.outr)[length(time) - 1] - v(ibias)[length(time) - 1]",
        "print op_lnta op_bias op_sense op_servo", ".endc", ".end", ""])


def operating_point_deck(netlist, vdd):
    """LNTA and bias alone in an operating point, their nodes hinted at the on state."""
    return "\n".join([
        "* operating point of the LNTA and the bias",
        bench.header(), netlist, ".options method=gear reltol=1e-4",
        f"Vvdd vdd 0 dc {vdd}", "Vlnta vdd vdd_lnta dc 0", "Vbias vdd vdd_bias dc 0",
        "Rant rf_in 0 50", *blocks(), "Xmixer out 0 mixer",
        f".nodeset {on_state_hints(vdd)}",
        ".control", "op", "let op_lnta = i(vlnta)", "let op_bias = i(vbias)",
        "print op_lnta op_bias", ".endc", ".end", ""])


def read_op(log, names=("op_lnta", "op_bias", "op_sense", "op_servo")):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"operating point: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as exc:
            raise bench.BenchError(f"operating point: {name} = {found[0]}") from exc
        if not math.isfinite(values[name]):
            raise bench.BenchError(f"operating point: {name} = {found[0]}")
    return values


def kicked_reference(netlist, vdd, where):
    """The kicked on-state reference: LNTA and bias currents, sense node and servo inputs."""
    values = read_op(bench.run(reference_deck(netlist, vdd), where, "reference"))
    if values["op_bias"] < DEAD_BIAS:
        raise bench.BenchError(f"the kicked reference is not in the on state: bias {values['op_bias']:.3g} A")
    return values


def check_reference(kicked, operating, share=FLOOR_SHARE):
    """Fails unless the kicked reference's LNTA and bias currents are at least share of the
    operating point's, and, while the operating point is on, at most 1 / share of them.
    Returns the two ratios."""
    for label, values in (("kicked reference", kicked), ("operating point", operating)):
        for name in ("op_lnta", "op_bias"):
            value = values.get(name) if isinstance(values, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise bench.BenchError(f"{label}: {name} is {value!r}")
    on = operating["op_bias"] >= DEAD_BIAS
    ratios = {}
    for name in ("op_lnta", "op_bias"):
        low = share * max(operating[name], 0.0)
        high = operating[name] / share if on else math.inf
        if not low <= kicked[name] <= high:
            raise bench.BenchError(f"the kicked reference is not in the on state: {name} {kicked[name]:.4g} A "
                                   f"against {operating[name]:.4g} A in the operating point")
        ratios[name] = kicked[name] / operating[name] if operating[name] > 0 else math.inf
    return ratios


def fabric_nodes(nodes):
    """The fabric nets and the switch gates, each fed through an rhigh in the switch array.

    A schematic core names them x...xswitches.dump, an extracted one x...xcore.xswitches_dump.
    """
    local = {node: bench.switch_array_net(node) for node in nodes}
    local = {node: name for node, name in local.items() if name is not None}
    chosen = [node for node, name in local.items() if name in FABRIC]
    chosen += [node for node, name in local.items() if name.startswith("g")]
    missing = set(FABRIC) - {local[node] for node in chosen}
    if missing or len(chosen) < len(FABRIC) + 1:
        raise bench.BenchError(f"switch array nets not found: {sorted(missing) or 'gates'}")
    return chosen


def settle_error(time, waves, at):
    """Worst abs(v(at) - v(end)) over the waves, and the net that gave it.

    The end of the record stands for the operating point, so the record must run well past at.
    """
    time = measure.checked(time, "time", float, bench.BenchError)
    if not time[0] < at < time[-1] or not (time[1:] > time[:-1]).all():
        raise bench.BenchError(f"settling read at {at:.3g} s outside a record of {time[0]:.3g} to {time[-1]:.3g} s")
    if not waves:
        raise bench.BenchError("no nets to read settling on")
    errors = {}
    for name, wave in waves.items():
        wave = measure.checked(wave, name, float, bench.BenchError, time.size)
        errors[name] = abs(float(np.interp(at, time, wave)) - float(wave[-1]))
    return measure.worst_max(errors)


def chunks(names):
    return [names[k:k + CHUNK] for k in range(0, len(names), CHUNK)]


def run():
    levels = bench.corner()
    times = timing()
    where = bench.folder("startup")
    for stale in [*where.glob("*.txt")]:
        stale.unlink()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, {levels['temp']} C; "
          f"ramp {times['ramp'] * 1e6:g} us, vddh {times['delay'] * 1e6:+g} us after vdd")

    paths = cell_files(where)
    branch_cells = branch_devices(paths)
    devices = bench.hv_devices(paths=paths, top="microcanceller_supply")
    nodes = sorted({node for terminals in devices.values() for node in terminals[:3]} - {"0"})
    print(f"{len(devices)} sg13_hv devices, {len(nodes)} nodes")
    branch = [branch_probe(name, model) for name, model in branch_cells.items()]
    groups = chunks([f"v({node})" for node in nodes])

    vdd = levels["vdd"]
    text = bench.fill((bench.ROOT / "benches" / "startup.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST=bench.netlist().replace(
            f".include {bench.ROOT / 'spice' / 'microcanceller.sp'}\n", ""),
        TOP=f".include {paths[-1]}", VDD=vdd, VDDH=levels["vddh"], CODES=bench.code_drivers(),
        VDD_START=f"{times['vdd_start']:.6e}", VDD_END=f"{times['vdd_start'] + times['ramp']:.6e}",
        VDDH_START=f"{times['vddh_start']:.6e}", VDDH_END=f"{times['vddh_start'] + times['ramp']:.6e}",
        BRANCH_SAVES=" ".join(branch),
        NODE_SAVES=" ".join(name for group in groups for name in group),
        NODE_WRITES="\n".join(f"wrdata nodes_{k}.txt {' '.join(group)}" for k, group in enumerate(groups)),
        STEP=f"{min(times['ramp'] / 50, 0.5e-6):.3e}", STOP=f"{times['stop']:.6e}"))
    bench.run(text, where, "startup")

    # reference: the bias kicked into its on state, no less than an operating point
    reference = kicked_reference(bench.netlist(), vdd, where)
    operating = read_op(bench.run(operating_point_deck(bench.netlist(), vdd), where, "operating"),
                        ("op_lnta", "op_bias"))
    shares = check_reference(reference, operating)
    print(f"kicked reference over the operating point: LNTA {shares['op_lnta']:.4f}, bias {shares['op_bias']:.4f}")

    supplies = measure.read_vectors(where / "supplies.txt", ["i(vlnta)", "i(vbias)", "i(vvdd)", "i(vvddh)"])
    time = supplies["scale"]
    lnta = supplies["i(vlnta)"]
    if abs(time[-1] - times["stop"]) > 1e-3 * times["stop"]:
        raise bench.BenchError(f"transient ended at {time[-1]:.4g} s, want {times['stop']:.4g} s")
    try:
        settle = loop.settle_time(time, lnta, times["later"], tolerance=0.02, hold=HOLD)
    except loop.NotSettled as exc:
        # the figure is then a lower bound, the whole record after the later ramp
        settle = times["stop"] - times["later"]
        print(f"LNTA supply current {exc}; settle_us is the record length")
    ratio = loop.current_ratio(float(lnta[-1]), reference["op_lnta"])

    probes = measure.read_vectors(where / "branch.txt", branch)
    branch_current = sum(abs(float(probes[name][-1])) for name in branch)
    for name, model in branch_cells.items():
        print(f"start-up {name} at the end: {abs(float(probes[branch_probe(name, model)][-1])) * 1e9:.3f} nA")

    waves = {}
    for k, group in enumerate(groups):
        table = measure.read_vectors(where / f"nodes_{k}.txt", group)
        if table["scale"].size != time.size or not (table["scale"] == time).all():
            raise bench.BenchError(f"nodes_{k}.txt has another time axis")
        waves.update({name[2:-1]: table[name] for name in group})
    (vgs_device, vgs), (vds_device, vds) = measure.device_stress(
        waves, {name: terminals[:3] for name, terminals in devices.items()})

    fabric = fabric_nodes(nodes)
    fabric_net, fabric_error = settle_error(time, {node: waves[node] for node in fabric},
                                            times["later"] + SETTLE_AT)
    print(f"{len(fabric)} rhigh-fed nets of the switch array; {SETTLE_AT * 1e6:g} us after the later ramp "
          f"the farthest from its final value is {fabric_net}, {fabric_error * 1e3:.2f} mV")

    print(f"LNTA supply {lnta[-1] * 1e3:.4f} mA at the end, {reference['op_lnta'] * 1e3:.4f} mA "
          f"in the kicked on-state reference (start-up sense {reference['op_sense']:.3g} V, servo inputs "
          f"{reference['op_servo'] * 1e3:.1f} mV apart); "
          f"bias supply {supplies['i(vbias)'][-1] * 1e6:.2f} uA")
    print(f"largest hv VGS in {vgs_device}, VDS in {vds_device}")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return {
        "settle_us": settle * 1e6,
        "current_ratio": ratio,
        "branch_ua": branch_current * 1e6,
        "hv_vgs_max_v": vgs,
        "hv_vds_max_v": vds,
        "lnta_ma": float(lnta[-1]) * 1e3,
        "lnta_op_ma": reference["op_lnta"] * 1e3,
        "bias_ua": float(supplies["i(vbias)"][-1]) * 1e6,
        "fabric_settle_mv": fabric_error * 1e3,
    }


if __name__ == "__main__":
    bench.main(run)
