#!/usr/bin/env python3
"""Phase margin of the servo that sets the LNTA current, broken at the replica gate."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from microcanceller import bench, loop, measure  # noqa: E402
from startup import kicked_reference, on_state_hints  # noqa: E402

# the replica NMOS, whose gate moves to the amplifier side of the break
MODEL, GATE, DRAIN, GROUND = "sg13_lv_nmos", "gr", "outr", "vss"
START, STOP, POINTS = 1e3, 10e9, 40
# replica drain against the reference diode, in regulation
ERROR = 0.02


def is_replica(fields):
    """True for a card of the replica NMOS: gate gr, body vss, between outr and vss.

    An extraction names every device anew and may write a MOS with drain and source swapped,
    so the device is known by its terminals alone.
    """
    if len(fields) < 6 or fields[5] != MODEL:
        return False
    drain, gate, source, body = fields[1:5]
    return gate == GATE and body == GROUND and {drain, source} == {DRAIN, GROUND}


def broken_lnta(paths):
    """The lnta subcircuit as lnta_servo, with the replica gate on a port of its own.

    The new ports are grs (replica gate, amplifier side) and gr (servo output). Fails unless
    exactly one device has the replica's terminals, and gr is an inner net.
    """
    cells = bench.subcircuits(paths)
    if "lnta" not in cells:
        raise bench.BenchError("no lnta subcircuit")
    ports, cards = cells["lnta"]
    if GATE in ports or "grs" in ports:
        raise bench.BenchError(f"lnta already has a port {GATE} or grs")
    lines = [card.split() for card in cards]
    found = [fields for fields in lines if is_replica(fields)]
    if len(found) != 1:
        names = ", ".join(fields[0] for fields in found) or "none"
        raise bench.BenchError(f"lnta has {len(found)} devices with the replica's terminals ({MODEL}, gate "
                               f"{GATE}, between {DRAIN} and {GROUND}, body {GROUND}): {names}; want 1")
    found[0][2] = "grs"
    if not any(GATE in fields[1:] for fields in lines):
        raise bench.BenchError(f"nothing is left on {GATE}")
    return "\n".join([f".subckt lnta_servo {' '.join(ports)} grs {GATE}",
                      *(" ".join(fields) for fields in lines), ".ends lnta_servo", ""])


def read_op(log):
    """LNTA current and the servo's two input voltages from the operating point."""
    values = {}
    for name in ("op_lnta", "op_replica", "op_reference"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"operating point: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as exc:
            raise bench.BenchError(f"operating point: {name} = {found[0]}") from exc
    return values


def check_on_state(values, reference, error=ERROR):
    """Fails for an operating point whose LNTA current is outside the window of the kicked
    on-state reference at the same corner, or with the servo out of regulation."""
    try:
        bench.lnta_check(values["op_lnta"], reference)
    except bench.BenchError as exc:
        raise bench.BenchError(f"operating point is not the on state: {exc}") from exc
    offset = values["op_replica"] - values["op_reference"]
    if not abs(offset) <= error:
        raise bench.BenchError(f"servo out of regulation: replica {offset * 1e3:.1f} mV from the reference")
    return offset


def paths():
    given = os.environ.get("SIGNOFF_NETLIST")
    files = [Path(given)] if given else [bench.ROOT / "spice" / f"{cell}.sp" for cell in ("lnta", "bias")]
    files.append(bench.ROOT / "tb" / "mixer.sp")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise bench.BenchError(f"missing netlist files: {', '.join(missing)}")
    return files


def run():
    levels = bench.corner()
    vdd = levels["vdd"]
    print(f"corner {levels['corner']}, vdd {vdd} V, {levels['temp']} C")
    where = bench.folder("servo")
    for stale in ("voltage.txt", "current.txt"):
        (where / stale).unlink(missing_ok=True)

    files = paths()
    nodeset = on_state_hints(vdd)
    text = bench.fill((bench.ROOT / "benches" / "servo.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST="".join(f".include {path}\n" for path in files),
        BROKEN=broken_lnta(files), VDD=vdd, NODESET=nodeset,
        POINTS=POINTS, START=f"{START:g}", STOP=f"{STOP:g}"))
    values = read_op(bench.run(text, where, "servo"))
    reference = kicked_reference("".join(f".include {path}\n" for path in files), vdd, where)
    offset = check_on_state(values, reference["op_lnta"])

    voltage = measure.read_vectors(where / "voltage.txt", ["v(grs)", "v(gr)"], complex_values=True)
    current = measure.read_vectors(where / "current.txt", ["i(vbreak)"], complex_values=True)
    frequency = voltage["scale"]
    same = current["scale"].size == frequency.size and \
        (abs(current["scale"] - frequency) <= 1e-6 * frequency).all()
    if not same:
        raise bench.BenchError("the two sweeps differ")
    gain = loop.combine(loop.voltage_ratio(voltage["v(grs)"], voltage["v(gr)"]),
                        loop.current_ratio_injected(current["i(vbreak)"]))
    margin, crossing = loop.phase_margin(frequency, gain)
    low = 20 * math.log10(abs(gain[0]))
    print(f"LNTA {values['op_lnta'] * 1e3:.3f} mA, {values['op_lnta'] / reference['op_lnta']:.4f} of the kicked "
          f"on-state reference; replica {offset * 1e3:+.2f} mV from the reference diode; "
          f"|T| {low:.1f} dB at {frequency[0]:g} Hz, crossing {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return {
        "phase_margin_deg": margin,
        "crossing_mhz": crossing / 1e6,
        "loop_gain_db": low,
        "lnta_ma": values["op_lnta"] * 1e3,
        "offset_mv": offset * 1e3,
    }


if __name__ == "__main__":
    bench.main(run)
