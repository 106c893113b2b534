#!/usr/bin/env python3
"""Sizes the inverter LNTA from the gm/ID tables and writes spice/lnta.sp."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import gmid  # noqa: E402
from design.devices import cmim_bottom  # noqa: E402

OUTPUT = ROOT / "spice" / "lnta.sp"

# kit figures at tt
RPPD_SHEET = 260.0            # ohm/sq
RPPD_HEAD = 35e-6             # ohm*m, each end
RPPD_WIDEN = 0.006            # um
CMIM_AREA = 1.5e-15           # F/um2
CMIM_EDGE = 40e-18            # F/um
EXTENSION = 0.34              # um, outer source and drain
SHARED = 0.38                 # um, shared diffusion between fingers


@dataclass(frozen=True)
class Sizing:
    current: float = 8.5e-3       # A, inverter, sets the widths
    length: float = 0.13          # um, both devices
    gmid_n: float = 8.0           # 1/V
    gmid_p: float = 7.0
    finger: float = 2.5           # um
    fingers_n: int = 64
    fingers_p: int = 128
    replica: int = 64             # inverter over its replica
    reference: int = 64           # inverter over the reference diode
    rf: float = 111.0             # ohm
    cin: float = 20e-12           # F, in 5 pF units
    couple: float = 3.0e-12       # F, gate coupling to the NMOS
    feed: float = 20e3            # ohm, bias feed to the NMOS gate
    cout: float = 2.5e-12         # F, output pole
    pair: tuple = (12.0, 0.5, 4)  # um, um, fingers: servo input pair, each side
    load: tuple = (1.0, 2.0, 2)   # servo mirror load, each side
    tail: float = 12e3            # ohm, servo tail resistor
    compensation: float = 2e-12   # F, servo output to vss


# wire estimates by net, before the MIM bottom plates
WIRE = {"rf_in": 10e-15, "inj": 15e-15, "out": 20e-15, "gn": 5e-15, "gr": 5e-15,
        "ibias": 5e-15, "fb": 5e-15, "outr": 5e-15, "tail": 2e-15, "x": 2e-15}


def rppd_length(resistance, width):
    """Body length in um for a two-headed rppd of the given width in um."""
    heads = 2 * RPPD_HEAD / (width * 1e-6)
    return (resistance - heads) * (width + RPPD_WIDEN) / RPPD_SHEET


def cmim_side(capacitance):
    """Side in um of a square cap_cmim."""
    side = (capacitance / CMIM_AREA) ** 0.5
    for _ in range(20):
        side = ((capacitance - 4 * side * CMIM_EDGE) / CMIM_AREA) ** 0.5
    return side


def fingers(width, finger):
    count = max(2, 2 * round(width / finger / 2))
    return count, width / count


def junctions(width, count):
    """as, ad, ps, pd for one finger, or an even count with the drains inside (um, um2)."""
    if count == 1:
        area = width * EXTENSION
        return area, area, 2 * (width + EXTENSION), 2 * (width + EXTENSION)
    each = width / count
    inner = (count - 2) / 2
    source_area = each * (2 * EXTENSION + inner * SHARED)
    drain_area = each * SHARED / 2 * count
    source_perimeter = 2 * (each * (2 + inner) + 2 * EXTENSION + inner * SHARED)
    drain_perimeter = (each + SHARED) * count
    return source_area, drain_area, source_perimeter, drain_perimeter


def mos(name, drain, gate, source, body, model, width, length, count):
    a_s, a_d, p_s, p_d = junctions(width, count)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:.3f}u l={length:g}u "
            f"ng={count} as={a_s:.4f}p ad={a_d:.4f}p ps={p_s:.3f}u pd={p_d:.3f}u")


def widths(sizing):
    nmos = gmid.table("sg13_lv_nmos", sizing.length)
    pmos = gmid.table("sg13_lv_pmos", sizing.length)
    wn = sizing.current / gmid.at(nmos, "gm_id", sizing.gmid_n, "id_w")
    wp = sizing.current / gmid.at(pmos, "gm_id", sizing.gmid_p, "id_w")
    return wn, wp


def bottom(side):
    return cmim_bottom(side, side)


def wire(loads):
    """Wire estimate of each net with the MIM bottom plates on it."""
    lines = []
    for index, (net, capacitance) in enumerate(loads.items()):
        lines.append(f"XCw{index + 1} {net} vss cparasitic c={capacitance * 1e15:.1f}f")
    return lines


def netlist(sizing=Sizing()):
    p = sizing
    wn, wp = widths(p)
    fn = round(wn / p.fingers_n, 2)
    fp = round(wp / p.fingers_p, 2)
    nn, np_ = p.fingers_n, p.fingers_p
    replica_n, replica_p = nn // p.replica, np_ // p.replica
    reference_p = np_ // p.reference
    if replica_n * p.replica != nn or replica_p * p.replica != np_ or reference_p * p.reference != np_:
        raise ValueError("finger counts do not divide by the replica and reference ratios")

    rf_width = 10.0
    rf_length = rppd_length(p.rf, rf_width)
    feed_width = 0.5
    feed_length = rppd_length(p.feed, feed_width)
    tail_width = 0.5
    tail_length = rppd_length(p.tail, tail_width)
    cin_units = max(1, round(p.cin / 5e-12))
    cin_side = cmim_side(p.cin / cin_units)
    couple_side = cmim_side(p.couple)
    cout_side = cmim_side(p.cout) if p.cout > 0 else 0
    compensation_side = cmim_side(p.compensation)

    loads = dict(WIRE)
    loads["rf_in"] += cin_units * bottom(cin_side)
    loads["gn"] += bottom(couple_side)

    lines = [
        "* generated by design/lnta.py from the gm/ID tables; edit the script, not this file",
        "* inverter LNTA with resistive feedback; a replica servo sets its current from ibias",
        ".subckt lnta rf_in inj fb out ibias vdd vss",
        "",
        f"* series input capacitor, {p.cin * 1e12:g} pF: its reactance and its bottom plates cost S11",
        "* about equally here; the plates sit on rf_in, off the canceller's sum node",
    ] + [
        f"XCin{k + 1} inj rf_in cap_cmim w={cin_side:.2f}u l={cin_side:.2f}u" for k in range(cin_units)
    ] + [
        "",
        "* inverter",
        f"* PMOS self-biased through Rf, gm/ID {p.gmid_p:g} at {p.current * 1e3:g} mA",
        mos("XMp", "out", "inj", "vdd", "vdd", "sg13_lv_pmos", np_ * fp, p.length, np_),
        f"* NMOS gate from the servo, gm/ID {p.gmid_n:g} at {p.current * 1e3:g} mA",
        mos("XMn", "out", "gn", "vss", "vss", "sg13_lv_nmos", nn * fn, p.length, nn),
        f"* feedback, {p.rf:g} ohm sets the input match",
        f"XRf out fb vss rppd w={rf_width:g}u l={rf_length:.3f}u b=0",
    ] + ([
        "* output pole below the band: the feedback then looks inductive at inj and absorbs",
        "* part of the gate capacitance",
        f"XCout out vss cap_cmim w={cout_side:.2f}u l={cout_side:.2f}u",
    ] if p.cout > 0 else []) + [
        "",
        "* NMOS gate tied to inj at RF; bottom plate on gn, away from the input",
        f"XCc inj gn cap_cmim w={couple_side:.2f}u l={couple_side:.2f}u",
        f"* feed from the servo, {p.feed / 1e3:g} kohm keeps its noise and load at inj small",
        f"XRb gn gr vss rppd w={feed_width:g}u l={feed_length:.3f}u b=0",
        "",
        f"* servo: a 1:{p.replica} replica of the inverter at the same VDS, held so that its",
        f"* PMOS diode sits at the voltage of a 1:{p.reference} diode carrying the bias current",
        mos("XMpr", "outr", "outr", "vdd", "vdd", "sg13_lv_pmos", replica_p * fp, p.length, replica_p),
        mos("XMnr", "outr", "gr", "vss", "vss", "sg13_lv_nmos", replica_n * fn, p.length, replica_n),
        mos("XMpd", "ibias", "ibias", "vdd", "vdd", "sg13_lv_pmos", reference_p * fp, p.length, reference_p),
        "* PMOS pair for the low common mode (0.3 to 0.7 V)",
        mos("XMa", "x", "outr", "tail", "vdd", "sg13_lv_pmos", p.pair[0], p.pair[1], p.pair[2]),
        mos("XMb", "gr", "ibias", "tail", "vdd", "sg13_lv_pmos", p.pair[0], p.pair[1], p.pair[2]),
        "* long mirror load: its diode sits near the output level, which keeps the offset to a few mV",
        mos("XMla", "x", "x", "vss", "vss", "sg13_lv_nmos", p.load[0], p.load[1], p.load[2]),
        mos("XMlb", "gr", "x", "vss", "vss", "sg13_lv_nmos", p.load[0], p.load[1], p.load[2]),
        "* tail resistor: the servo runs whenever vdd is up and needs no bias of its own",
        f"XRt vdd tail vss rppd w={tail_width:g}u l={tail_length:.3f}u b=0",
        "* dominant pole of the servo",
        f"XCs gr vss cap_cmim w={compensation_side:.2f}u l={compensation_side:.2f}u",
        "",
        "* wire and MIM bottom plates",
        *wire(loads),
        ".ends lnta",
    ]
    return "\n".join(lines) + "\n"


def main():
    OUTPUT.write_text(netlist())
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
