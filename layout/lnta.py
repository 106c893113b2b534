#!/usr/bin/env python3
"""Layout of the inverter LNTA in IHP SG13G2, drawn with gdstk from the kit's PCells."""

import argparse
import hashlib
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from canceller_core import (CONT, METAL, POLY, TEXT, VIA, boxes, devices, load_pcells, microns,  # noqa: E402
                            picture)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lnta.gds"
PICTURE = ROOT / "doc" / "lnta_layout.png"
TOP = "lnta"

ACTIVE = (1, 0)
NWELL = (31, 0)
TOPVIA = (125, 0)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

ROW_FINGERS = 64        # longest finger row of the inverter
TAP = 1.0               # tap rail height
BAR = 0.7               # gate bar beyond the active, poly edge
ROW_GAP = 0.3           # poly edge to the next tap's active
THIN = 0.41             # shared gate bar beyond the active, poly edge
ROW_SPACE = 0.52        # active to active across a shared gate bar
SPINE = 1.5             # out and supply spines, Metal3
BUS = 0.8               # servo buses, Metal3
INPUT = 0.8             # inj and gn spines, Metal2
TRACK = 0.5             # servo channel tracks, Metal4
TRACK_PITCH = 1.2
RISER = 0.5             # servo risers, Metal3
MIM_GAP = 3.0           # MIM to MIM, plate edges


# netlist

def split(count, most):
    """Finger counts of the two or more rows that carry one device, each even and at most most."""
    if count % 2 or count < 4:
        raise SystemExit(f"{count} fingers do not split into two rows of even counts")
    rows = max(2, math.ceil(count / most))
    pairs = count // 2
    base, extra = divmod(pairs, rows)
    return [2 * (base + (1 if index < extra else 0)) for index in range(rows)]


def snap(value, grid=0.005):
    return round(value / grid) * grid


# drawing

class Canvas:
    def __init__(self, cell):
        import gdstk
        self.gdstk = gdstk
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=layer[0], datatype=layer[1]))

    def hwire(self, level, x0, x1, y, width):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, low, high):
        """Via stack from metal low up to metal high, one via a level, with landing pads."""
        # on the 0.01 um grid, or snapping the edges can leave a 0.185 um via
        x, y = snap(x, 0.01), snap(y, 0.01)
        for level in range(low, high + 1):
            half = 0.82 if level == 6 else (0.36 if level == 5 and high == 6 else 0.23)
            self.box(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            half = 0.21 if level == 5 else 0.095
            layer = TOPVIA if level == 5 else VIA[level]
            self.box(layer, x - half, y - half, x + half, y + half)

    def vias(self, level, x0, y0, x1, y1):
        """An array of vias from metal level to level + 1 inside a box that both metals cover."""
        pitch, size, margin = 0.48, 0.19, 0.06
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
        left = (x0 + x1) / 2 - (columns - 1) * pitch / 2 - size / 2
        bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2 - size / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(VIA[level], x, y, x + size, y + size)

    def label(self, level, name, x, y):
        self.cell.add(self.gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))

    def place(self, cell, x, y, rotation=0.0):
        self.cell.add(self.gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))


class Row:
    """One MOS PCell with its dummy ties and Metal2 straps, and a gate bar on top if asked.

    gates holds the gate net of each finger; ties maps a dummy finger to the strip whose net it
    takes, tied at the bottom end. straps maps a net to one or more Metal2 straps, (y0, y1) from
    the active's bottom edge; a strap below the active gets its strips' Metal1 drawn down to it.
    """

    def __init__(self, canvas, cell, x, y, gates, strips, straps, bar=True, ties=None, trim=False):
        self.canvas = canvas
        ties = ties or {}
        self.cell = cell
        if trim:
            spans = {net: [value] if isinstance(value[0], float) else value for net, value in straps.items()}
            self.cell = trimmed(cell, {index: [(snap(low - 0.1), snap(high + 0.1)) for low, high in spans[net]]
                                       for index, net in enumerate(strips)})
        canvas.place(self.cell, x, y)
        active = max(boxes(cell, ACTIVE), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = active[3] - active[1]
        self.left, self.right = x + active[0], x + active[2]
        self.bottom, self.top = y, y + self.width
        fingers = sorted({(round(b[0], 3), round(b[2], 3)) for b in boxes(cell, POLY)
                          if b[3] - b[1] > self.width})
        strips_x = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(cell, METAL[1])
                           if b[3] - b[1] >= self.width - 1e-6})
        if len(fingers) != len(gates) or len(strips_x) != len(strips):
            raise SystemExit(f"{cell.name}: {len(fingers)} fingers and {len(strips_x)} strips drawn, "
                             f"{len(gates)} and {len(strips)} asked")
        self.fingers = [(x + a, x + b) for a, b in fingers]
        self.strips = [x + value for value in strips_x]
        self.nets = list(strips)
        self.bars = {}
        self.straps = {}

        # a gate bar over each run of fingers on one net
        runs, start = [], 0
        for index in range(1, len(gates) + 1):
            if index == len(gates) or gates[index] != gates[start] or index in ties or start in ties:
                if start not in ties:
                    runs.append((gates[start], start, index - 1))
                start = index
        self.runs = runs
        if bar:
            for net, first, last in runs:
                self.bars[net] = self.bar(first, last)
        for finger, strip in ties.items():
            self.tie(finger, strip)

        for net, spans in straps.items():
            for low, high in ([spans] if isinstance(spans[0], float) else spans):
                self.strap(net, self.bottom + low, self.bottom + high)

    def bar(self, first, last):
        """Poly bar across the top finger ends, a contact on each finger, Metal1 over it."""
        canvas = self.canvas
        length = self.fingers[first][1] - self.fingers[first][0]
        extra = snap(max(0.0, 0.15 - length / 2))
        x0, x1 = self.fingers[first][0] - extra, self.fingers[last][1] + extra
        edge = self.top
        canvas.box(POLY, x0, edge + 0.16, x1, edge + BAR)
        canvas.box(METAL[1], x0, edge + 0.26, x1, edge + 0.60)
        for a, b in self.fingers[first:last + 1]:
            middle = (a + b) / 2
            canvas.box(CONT, middle - 0.08, edge + 0.35, middle + 0.08, edge + 0.51)
        return x0, x1, edge + 0.43

    def tie(self, finger, strip):
        """Dummy gate tied to a neighbouring strip below the active."""
        canvas = self.canvas
        a, b = self.fingers[finger]
        middle, edge = (a + b) / 2, self.bottom
        canvas.box(POLY, middle - 0.15, edge - BAR, middle + 0.15, edge - 0.16)
        canvas.box(CONT, middle - 0.08, edge - 0.51, middle + 0.08, edge - 0.35)
        x = self.strips[strip]
        canvas.box(METAL[1], min(x - 0.08, middle - 0.08), edge - 0.60, max(x + 0.08, middle + 0.08), edge - 0.26)
        canvas.box(METAL[1], x - 0.08, edge - 0.60, x + 0.08, edge)

    def strap(self, net, y0, y1):
        canvas = self.canvas
        xs = [x for x, name in zip(self.strips, self.nets) if name == net]
        if not xs:
            raise SystemExit(f"no strip on {net}")
        for x in xs:
            if y0 < self.bottom:
                canvas.box(METAL[1], x - 0.08, y0, x + 0.08, self.bottom)
            canvas.box(METAL[1], x - 0.145, y0, x + 0.145, y1)
            canvas.vias(1, x - 0.145, y0, x + 0.145, y1)
        x0, x1 = min(xs) - 0.25, max(xs) + 0.25
        canvas.box(METAL[2], x0, y0, x1, y1)
        self.straps.setdefault(net, []).append((x0, x1, y0, y1))

    def strip_points(self, net):
        return [x for x, name in zip(self.strips, self.nets) if name == net]


TRIMMED = {}


def trimmed(cell, keep):
    """A copy of a MOS PCell whose strips keep their contacts and Metal1 only where keep says.

    keep maps a strip index to its (y0, y1) spans above the active's bottom edge. The strips of
    the inverter are cut this way under their straps: their Metal1 faces the gate fingers along
    its whole length, and at the drains that coupling is multiplied by the gain at inj.
    """
    import gdstk

    strips = sorted({round((b[0] + b[2]) / 2, 3) for b in boxes(cell, METAL[1])})
    spans = {strips[index]: tuple(spans) for index, spans in keep.items()}
    name = f"{cell.name}_cut_{hashlib.sha1(repr(sorted(spans.items())).encode()).hexdigest()[:8]}"
    if name in TRIMMED:
        return TRIMMED[name]
    copy = gdstk.Cell(name)
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        strip = next((x for x in spans if abs((x0 + x1) / 2 - x) < 0.01), None)
        layer = (polygon.layer, polygon.datatype)
        if strip is not None and layer in (METAL[1], (8, 2)):
            continue
        # the strip is no wider than its contacts, so both ends need the 0.05 um endcap
        if strip is not None and layer == CONT and not any(
                y0 >= low + 0.05 - 1e-6 and y1 <= high - 0.05 + 1e-6 for low, high in spans[strip]):
            continue
        copy.add(polygon.copy())
    for label in cell.labels:
        copy.add(label.copy())
    for x, kept in spans.items():
        for low, high in kept:
            copy.add(gdstk.rectangle((x - 0.08, low), (x + 0.08, high), layer=METAL[1][0], datatype=METAL[1][1]))
    TRIMMED[name] = copy
    return copy


def thin_bar(canvas, fingers, edge, sign):
    """Gate bar between two finger rows, or beyond the last one: 0.3 um of poly starting 0.11 um
    from the active edge, a contact on each finger and Metal1 no wider than the contacts, which
    keeps 0.18 um from the strip ends on both sides."""
    x0, x1 = fingers[0][0] - 0.085, fingers[-1][1] + 0.085
    canvas.box(POLY, x0, edge + sign * 0.11, x1, edge + sign * 0.41)
    canvas.box(METAL[1], x0, edge + sign * 0.18, x1, edge + sign * 0.34)
    for a, b in fingers:
        middle = (a + b) / 2
        canvas.box(CONT, middle - 0.08, edge + sign * 0.18, middle + 0.08, edge + sign * 0.34)
    return x0, x1, edge + sign * 0.26


def mos_plan(count, source, drain, gate):
    """Strip nets and finger gates of a device that starts and ends on its source where it can."""
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return [gate] * count, strips


def with_dummies(parts, body):
    """Fingers and strips of devices in one active, a dummy at each end and between devices.

    A dummy next to a source takes the body net on its gate and outer strip, so that all its
    terminals are shorted; next to a drain, it shorts its drain and outer strip to that drain.
    """
    gates, strips, ties = [], [], {}
    for index, (count, source, drain, gate) in enumerate(parts):
        device_gates, device_strips = mos_plan(count, source, drain, gate)
        if index == 0:
            strips.append(body)
            ties[len(gates)] = 0
            gates.append(body)
        else:
            ties[len(gates)] = len(strips) - 1
            gates.append(body)
        strips.extend(device_strips)
        gates.extend(device_gates)
    last = strips[-1]
    ties[len(gates)] = len(strips) - 1
    gates.append(last)
    strips.append(last)
    return gates, strips, ties


def pcell_length(count, length):
    """Active length in um of a kit MOS PCell: a 0.3 um contact strip each side of every finger."""
    return count * (microns(length) + 0.38) + 0.3


def turned(cell):
    """Metal1 heads of a resistor cell turned by -90 degrees: (west, east) boxes, and its y span."""
    heads = sorted(boxes(cell, METAL[1]), key=lambda b: b[1])
    turn = [(b[1], -b[2], b[3], -b[0]) for b in (heads[0], heads[-1])]
    (x0, y0), (x1, y1) = cell.bounding_box()
    return turn, (-x1, -x0)


def main():
    import gdstk

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--no-picture", action="store_true")
    args = parser.parse_args()

    netlist = devices("lnta")
    mos = {name: line for name, line in netlist.items() if line[1] in MOS_MODELS}
    resistors = {name: line for name, line in netlist.items() if line[1] == "rppd"}
    mims = {name: line for name, line in netlist.items() if line[1] == "cap_cmim"}

    def by_nodes(model, drain=None, gate=None, source=None):
        found = [name for name, (nodes, kind, _) in mos.items() if kind == model
                 and drain in (None, nodes[0]) and gate in (None, nodes[1]) and source in (None, nodes[2])]
        if len(found) != 1:
            raise SystemExit(f"{len(found)} {model} devices with drain {drain}, gate {gate}, source {source}")
        return found[0]

    def resistor(first, second):
        found = [name for name, (nodes, _, _) in resistors.items() if {nodes[0], nodes[1]} == {first, second}]
        if len(found) != 1:
            raise SystemExit(f"{len(found)} resistors between {first} and {second}")
        return found[0]

    def mim(top, bottom):
        return sorted(name for name, (nodes, _, _) in mims.items() if nodes[:2] == [top, bottom])

    amp_p = by_nodes("sg13_lv_pmos", "out", "inj", "vdd")
    amp_n = by_nodes("sg13_lv_nmos", "out", "gn", "vss")
    replica_p = by_nodes("sg13_lv_pmos", "outr", "outr", "vdd")
    replica_n = by_nodes("sg13_lv_nmos", "outr", "gr", "vss")
    diode = by_nodes("sg13_lv_pmos", "ibias", "ibias", "vdd")
    pair_a = by_nodes("sg13_lv_pmos", "x", "outr", "tail")
    pair_b = by_nodes("sg13_lv_pmos", "gr", "ibias", "tail")
    load_a = by_nodes("sg13_lv_nmos", "x", "x", "vss")
    load_b = by_nodes("sg13_lv_nmos", "gr", "x", "vss")
    feedback, feed, tail_resistor = resistor("out", "fb"), resistor("gn", "gr"), resistor("vdd", "tail")
    inputs = mim("inj", "rf_in")
    if not inputs:
        raise SystemExit("no input capacitor from inj to rf_in")
    (couple,), (output,), (compensation,) = mim("inj", "gn"), mim("out", "vss"), mim("gr", "vss")
    drawn = {amp_p, amp_n, replica_p, replica_n, diode, pair_a, pair_b, load_a, load_b, feedback, feed,
             tail_resistor, couple, output, compensation, *inputs}
    if drawn != set(netlist):
        raise SystemExit(f"not drawn: {sorted(set(netlist) - drawn)}")

    def fingers(name):
        values = mos[name][2]
        count = int(values["ng"])
        return count, round(microns(values["w"]) / count, 3), values["l"]

    # kit cells
    requests, cells = {}, {}

    def request(key, pcell, parameters):
        name = f"{pcell}_" + "_".join(str(value) for value in parameters.values())
        name = name.replace(".", "p")
        requests.setdefault(name, (pcell, parameters))
        cells[key] = name

    def mos_request(key, model, count, width, length):
        pcell = "pmos" if model == "sg13_lv_pmos" else "nmos"
        request(key, pcell, {"w": f"{count * width:.3f}u", "l": length, "ng": count})

    def tap_request(key, kind, length):
        request(key, kind, {"w": f"{snap(length, 0.01):.2f}u", "l": "1u"})

    count_p, width_p, length_p = fingers(amp_p)
    count_n, width_n, length_n = fingers(amp_n)
    for name, reference in ((replica_p, amp_p), (diode, amp_p), (replica_n, amp_n)):
        if fingers(name)[1:] != fingers(reference)[1:]:
            raise SystemExit(f"{name} fingers differ from those of {reference}")
    # two rows at least, so that each row shares one of its gate bars
    rows_p, rows_n = split(count_p, ROW_FINGERS), split(count_n, ROW_FINGERS)
    for index, count in enumerate(rows_p):
        mos_request(f"p{index}", "sg13_lv_pmos", count, width_p, length_p)
    for index, count in enumerate(rows_n):
        mos_request(f"n{index}", "sg13_lv_nmos", count, width_n, length_n)
    replica_plan_p = with_dummies([(fingers(replica_p)[0], "vdd", "outr", "outr"),
                                   (fingers(diode)[0], "vdd", "ibias", "ibias")], "vdd")
    replica_plan_n = with_dummies([(fingers(replica_n)[0], "vss", "outr", "gr")], "vss")
    mos_request("rp", "sg13_lv_pmos", len(replica_plan_p[0]), width_p, length_p)
    mos_request("rn", "sg13_lv_nmos", len(replica_plan_n[0]), width_n, length_n)
    servo_length = {}
    for name in (pair_a, pair_b, load_a, load_b):
        count, width, length = fingers(name)
        mos_request(name, mos[name][1], count, width, length)
        servo_length[name] = pcell_length(count, length)
    for name in (feedback, feed, tail_resistor):
        values = resistors[name][2]
        # drawn on the 5 nm grid; LVS does not compare resistor bodies
        request(name, "rppd", {"w": values["w"], "l": f"{snap(microns(values['l'])):.3f}u", "b": 0})
    for name in [*inputs, couple, output, compensation]:
        values = mims[name][2]
        request(name, "cmim", {"w": values["w"], "l": values["l"]})
    row_length = max(pcell_length(count, length_p) for count in rows_p)
    row_length = max([row_length] + [pcell_length(count, length_n) for count in rows_n])
    tap_request("ntap", "ntap1", row_length + 1.2)
    tap_request("ptap", "ptap1", row_length + 1.2)
    pair_length = servo_length[pair_a] + 1.0 + servo_length[pair_b]
    load_length = servo_length[load_a] + 1.0 + servo_length[load_b]
    tap_request("pair_tap", "ntap1", pair_length + 1.2)
    tap_request("load_tap", "ptap1", load_length + 1.2)
    kit = load_pcells(requests)

    def kit_cell(key):
        return kit[cells[key]]

    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    canvas = Canvas(top)

    # x = 0 is the west edge of the finger rows; the spines and buses stand east of them
    east = row_length + 1.2
    spine_x = {"out": east + 0.75, "vdd": east + 2.75, "vss": east + 4.75}
    bus_x = {"outr": east + 6.6, "ibias": east + 7.9, "gr": east + 9.2}
    input_x = -1.8
    reach = {net: [] for net in (*spine_x, *bus_x, "inj", "gn")}

    def rail(key, net, top_edge, x=-0.6):
        canvas.place(kit_cell(key), x, top_edge - TAP)
        y = top_edge - TAP / 2
        cell_x1 = x + max(b[2] for b in boxes(kit_cell(key), METAL[1]))
        to = spine_x[net]
        canvas.box(METAL[1], cell_x1 - 0.5, y - 0.3, to + 0.3, y + 0.3)
        canvas.box(METAL[2], to - 0.3, y - 0.3, to + 0.3, y + 0.3)
        canvas.vias(1, to - 0.3, y - 0.3, to + 0.3, y + 0.3)
        canvas.box(METAL[3], to - SPINE / 2, y - 0.3, to + SPINE / 2, y + 0.3)
        canvas.vias(2, to - 0.3, y - 0.3, to + 0.3, y + 0.3)
        reach[net].append(y)
        return top_edge - TAP

    def to_spine(row, net, x, width=SPINE):
        """Each strap of a net run east on Metal2 to a vertical Metal3 line, with vias there."""
        for x0, x1, y0, y1 in row.straps[net]:
            canvas.box(METAL[2], x1, y0, x + width / 2, y1)
            canvas.box(METAL[3], x - width / 2, y0, x + width / 2, y1)
            canvas.vias(2, x - width / 2, y0, x + width / 2, y1)
            reach[net].append((y0 + y1) / 2)

    def main_straps(width):
        """Source straps along both gate bars, the drain strap in the middle, away from them."""
        drain = min(0.8, width - 2 * 0.7 - 2 * 0.25)
        if drain < 0.4:
            raise SystemExit(f"fingers of {width} um are too short for three straps over the active")
        middle = width / 2
        return [(0.2, 0.7), (width - 0.7, width - 0.2)], (snap(middle - drain / 2), snap(middle + drain / 2))

    def replica_straps(width):
        """Source strap low and drain strap high, both over the active."""
        room = min(1.0, (width - 0.4 - 0.3) / 2)
        if room < 0.4:
            raise SystemExit(f"fingers of {width} um are too short for two straps over the active")
        return (0.2, 0.2 + room), (width - 0.2 - room, width - 0.2)

    def stack(prefix, counts, width, top_edge, source, gate):
        """Finger rows 0.52 um apart, each gate bar shared by the rows on either side of it."""
        rows, bars = [], []
        sources, drain = main_straps(width)
        y = top_edge
        for index, count in enumerate(counts):
            gates, strips = mos_plan(count, source, "out", gate)
            row = Row(canvas, kit_cell(f"{prefix}{index}"), 0.0, y - width, gates, strips,
                      {source: sources, "out": drain}, bar=False, trim=True)
            rows.append(row)
            y -= width + ROW_SPACE
        for index in range(len(rows) + 1):
            near = [rows[i] for i in (index - 1, index) if 0 <= i < len(rows)]
            fingers = max((row.fingers for row in near), key=len)
            if index < len(rows):
                bars.append(thin_bar(canvas, fingers, rows[index].top, 1))
            else:
                bars.append(thin_bar(canvas, fingers, rows[-1].bottom, -1))
        return rows, bars

    # feedback resistor at the top: fb head north, out head south over the out spine
    rf_cell = kit_cell(feedback)
    rf_heads = sorted(boxes(rf_cell, METAL[1]), key=lambda b: b[1])
    rf_x, rf_y = spine_x["out"] - 9.0, snap(-rf_heads[-1][3])
    canvas.place(rf_cell, rf_x, rf_y)
    fb_y = rf_y + (rf_heads[-1][1] + rf_heads[-1][3]) / 2
    out_head = rf_y + (rf_heads[0][1] + rf_heads[0][3]) / 2
    rf_bottom = rf_y + rf_cell.bounding_box()[0][1]

    # PMOS rows between two taps, then the replica and the reference diode below them
    nwell_top = rf_bottom - 1.5
    cursor = rail("ntap", "vdd", nwell_top - 0.5)
    rows_p_drawn, bars_p = stack("p", rows_p, width_p, cursor - ROW_GAP - THIN, "vdd", "inj")
    cursor = rail("ntap", "vdd", rows_p_drawn[-1].bottom - THIN - ROW_GAP)
    gates, strips, ties = replica_plan_p
    length = pcell_length(len(gates), length_p)
    low, high = replica_straps(width_p)
    y = cursor - ROW_GAP - BAR - width_p
    replica_row_p = Row(canvas, kit_cell("rp"), snap(row_length / 2 - length / 2, 0.01), y, gates, strips,
                        {"vdd": low, "outr": high, "ibias": high}, ties=ties)
    nwell_bottom = y - BAR - 0.3
    canvas.box(NWELL, -1.0, nwell_bottom, east - 0.1, nwell_top)

    # NMOS replica above the NMOS rows
    cursor = rail("ptap", "vss", nwell_bottom - 0.6)
    gates, strips, ties = replica_plan_n
    length = pcell_length(len(gates), length_n)
    low, high = replica_straps(width_n)
    y = cursor - ROW_GAP - BAR - width_n
    replica_row_n = Row(canvas, kit_cell("rn"), snap(row_length / 2 - length / 2, 0.01), y, gates, strips,
                        {"vss": low, "outr": high}, ties=ties)
    cursor = rail("ptap", "vss", y - BAR - ROW_GAP)
    rows_n_drawn, bars_n = stack("n", rows_n, width_n, cursor - ROW_GAP - THIN, "vss", "gn")
    cursor = rail("ptap", "vss", rows_n_drawn[-1].bottom - THIN - ROW_GAP)

    # drains to the out spine and sources to the supplies on the east; gate bars to the west
    for row in rows_p_drawn + rows_n_drawn:
        for net in ("out", "vdd", "vss"):
            if net in row.straps:
                to_spine(row, net, spine_x[net])
    for gate, bars in (("inj", bars_p), ("gn", bars_n)):
        for x0, x1, y in bars:
            canvas.box(METAL[1], input_x, y - 0.08, x0 + 0.2, y + 0.08)
            canvas.box(METAL[1], input_x - 0.23, y - 0.23, input_x + 0.23, y + 0.23)
            canvas.via(input_x, y, 1, 2)
            reach[gate].append(y)
    canvas.box(METAL[1], spine_x["out"] - 0.5, out_head - 0.15, spine_x["out"] + 0.5, out_head + 0.15)
    canvas.via(spine_x["out"], out_head, 1, 3)
    reach["out"].append(out_head)

    # replicas: sources to the supplies, diodes closed, drains joined, the rest to the buses
    to_spine(replica_row_p, "vdd", spine_x["vdd"])
    to_spine(replica_row_n, "vss", spine_x["vss"])
    for net in ("outr", "ibias"):
        x0, x1, y_bar = replica_row_p.bars[net]
        strip = replica_row_p.strip_points(net)[0]
        y0 = replica_row_p.straps[net][0][2]
        canvas.box(METAL[2], strip - 0.25, y0, strip + 0.25, y_bar + 0.23)
        canvas.via(strip, y_bar, 1, 2)
    link_x = replica_row_p.strip_points("outr")[0]
    (x0, x1, y0, y1), = replica_row_n.straps["outr"]
    canvas.box(METAL[2], min(x0, link_x - 0.3), y0, max(x1, link_x + 0.3), y1)
    for row in (replica_row_p, replica_row_n):
        y0, y1 = row.straps["outr"][0][2:]
        canvas.box(METAL[3], link_x - 0.3, y0, link_x + 0.3, y1)
        canvas.vias(2, link_x - 0.3, y0, link_x + 0.3, y1)
    canvas.vwire(3, link_x, replica_row_n.straps["outr"][0][2], replica_row_p.straps["outr"][0][3], 0.6)
    to_spine(replica_row_n, "outr", bus_x["outr"], BUS)
    to_spine(replica_row_p, "ibias", bus_x["ibias"], BUS)
    x0, x1, y_bar = replica_row_n.bars["gr"]
    gate_x = bus_x["gr"]
    canvas.via(x1 - 0.3, y_bar, 1, 2)
    canvas.box(METAL[2], x1 - 0.53, y_bar - 0.25, gate_x + BUS / 2, y_bar + 0.25)
    canvas.box(METAL[3], gate_x - BUS / 2, y_bar - 0.25, gate_x + BUS / 2, y_bar + 0.25)
    canvas.vias(2, gate_x - BUS / 2, y_bar - 0.25, gate_x + BUS / 2, y_bar + 0.25)
    reach["gr"].append(y_bar)

    # servo: tail resistor, then the channel, then the pair and its loads
    block_bottom = cursor
    rt_cell = kit_cell(tail_resistor)
    (rt_west, rt_east), (rt_low, rt_high) = turned(rt_cell)
    rt_y = block_bottom - 1.0 - rt_high
    rt_x = spine_x["vdd"] - (rt_east[0] + rt_east[2]) / 2
    canvas.place(rt_cell, rt_x, rt_y, rotation=-math.pi / 2)
    head_y = rt_y + (rt_east[1] + rt_east[3]) / 2
    canvas.via(spine_x["vdd"], head_y, 1, 3)
    reach["vdd"].append(head_y)
    tail_head = (rt_x + (rt_west[0] + rt_west[2]) / 2, head_y)
    canvas.via(*tail_head, 1, 3)

    nets = ("tail", "outr", "ibias", "x", "gr")
    first_track = rt_y + rt_low - 1.0
    track_y = {net: first_track - index * TRACK_PITCH for index, net in enumerate(nets)}
    landings = {net: [] for net in nets}

    def riser(net, x, y):
        """Metal3 from a Metal2 landing at (x, y) to the net's track."""
        canvas.via(x, y, 2, 3)
        canvas.vwire(3, x, min(y, track_y[net]), max(y, track_y[net]), RISER)
        canvas.via(x, track_y[net], 3, 4)
        landings[net].append(x)

    canvas.vwire(3, tail_head[0], track_y["tail"], tail_head[1], RISER)
    canvas.via(tail_head[0], track_y["tail"], 3, 4)
    landings["tail"].append(tail_head[0])
    for net in ("outr", "ibias", "gr"):
        canvas.via(bus_x[net], track_y[net], 3, 4)
        landings[net].append(bus_x[net])
        reach[net].append(track_y[net])

    band_top = track_y[nets[-1]] - TRACK / 2 - 1.0
    x = 1.0
    pair_rail = band_top - 0.5
    canvas.place(kit_cell("pair_tap"), x - 0.6, pair_rail - TAP)
    rail_y = pair_rail - TAP / 2
    canvas.box(METAL[1], x + pair_length, rail_y - 0.3, spine_x["vdd"] + 0.3, rail_y + 0.3)
    canvas.via(spine_x["vdd"], rail_y, 1, 3)
    reach["vdd"].append(rail_y)
    active_top = pair_rail - TAP - ROW_GAP - BAR
    servo_rows = []
    for name in (pair_a, pair_b):
        drain, gate, source, _ = mos[name][0]
        count, width, _ = fingers(name)
        gates, strips = mos_plan(count, source, drain, gate)
        low, high = replica_straps(width)
        servo_rows.append(Row(canvas, kit_cell(name), x, active_top - width, gates, strips,
                              {source: low, drain: high}))
        x += servo_length[name] + 1.0
    pair_bottom = min(row.bottom for row in servo_rows)
    canvas.box(NWELL, 0.0, pair_bottom - 0.6, x, pair_rail + 0.5)

    x += 1.5
    load_top = active_top
    load_width = max(fingers(name)[1] for name in (load_a, load_b))
    load_rail = load_top - load_width - 2.0
    canvas.place(kit_cell("load_tap"), x - 0.6, load_rail - TAP)
    rail_y = load_rail - TAP / 2
    canvas.box(METAL[1], x + load_length, rail_y - 0.3, spine_x["vss"] + 0.3, rail_y + 0.3)
    canvas.via(spine_x["vss"], rail_y, 1, 3)
    reach["vss"].append(rail_y)
    for name in (load_a, load_b):
        drain, gate, source, _ = mos[name][0]
        count, width, _ = fingers(name)
        gates, strips = mos_plan(count, source, drain, gate)
        row = Row(canvas, kit_cell(name), x, load_top - width, gates, strips, {drain: (-1.25, -0.75)})
        for strip in row.strip_points(source):
            canvas.box(METAL[1], strip - 0.08, load_rail - 0.1, strip + 0.08, row.bottom)
        servo_rows.append(row)
        x += servo_length[name] + 1.0
    if x > east:
        raise SystemExit(f"the servo needs {x:.1f} um, {east:.1f} um stand west of the spines")

    # risers: straps at their strips, bars where no strap riser stands
    for row in servo_rows:
        taken = []
        for net, ((x0, x1, y0, y1),) in row.straps.items():
            if net not in track_y:
                continue
            points = row.strip_points(net)
            best = max(points, key=lambda point: min([abs(point - other) for other in taken] + [99]))
            riser(net, best, (y0 + y1) / 2)
            taken.append(best)
        for net, bar in row.bars.items():
            x0, x1, y = bar
            candidates = [x0 + 0.3 + 0.05 * step for step in range(int((x1 - x0 - 0.6) / 0.05) + 1)]
            best = max(candidates, key=lambda point: (min([abs(point - other) for other in taken] + [99]) > 0.9,
                                                      -abs(point - (x0 + x1) / 2)))
            if min([abs(best - other) for other in taken] + [99]) <= 0.9:
                raise SystemExit(f"no room for the {net} riser on {row.left:.2f}")
            canvas.via(best, y, 1, 2)
            riser(net, best, y)
            taken.append(best)
    for net in nets:
        xs = landings[net]
        canvas.hwire(4, min(xs) - 0.4, max(xs) + 0.4, track_y[net], TRACK)

    # feed resistor under the servo: gn head on the west spine, gr head run east to its bus
    band_bottom = min(pair_bottom - 0.6, load_rail - TAP) - 1.0
    rb_cell = kit_cell(feed)
    (rb_west, rb_east), (rb_low, rb_high) = turned(rb_cell)
    rb_y = band_bottom - rb_high
    rb_x = input_x - (rb_west[0] + rb_west[2]) / 2
    canvas.place(rb_cell, rb_x, rb_y, rotation=-math.pi / 2)
    head_y = rb_y + (rb_west[1] + rb_west[3]) / 2
    canvas.via(input_x, head_y, 1, 2)
    reach["gn"].append(head_y)
    east_head = rb_x + (rb_east[0] + rb_east[2]) / 2
    canvas.via(east_head, head_y, 1, 2)
    canvas.box(METAL[2], min(east_head, bus_x["gr"]) - 0.25, head_y - 0.25,
               max(east_head, bus_x["gr"]) + 0.25, head_y + 0.25)
    canvas.via(bus_x["gr"], head_y, 2, 3)
    reach["gr"].append(head_y)

    # MIMs: Cc under the servo, Cin to the west, Cout and Cs east of the buses
    def mim_size(name):
        values = mims[name][2]
        return microns(values["w"]), microns(values["l"])

    def place_mim(name, x, y):
        """A MIM with its lower left corner at (x, y); returns (x0, y0, x1, y1) of the MIM."""
        width, height = mim_size(name)
        canvas.place(kit_cell(name), x, y)
        return x, y, x + width, y + height

    couple_height = mim_size(couple)[1]
    cc_top = rb_y + rb_low - 2.0
    cc = place_mim(couple, input_x + 1.2, cc_top - couple_height)
    tab_y = cc[3] - 1.5
    canvas.box(METAL[5], input_x - 0.36, tab_y - 0.5, cc[0] - 0.3, tab_y + 0.5)
    canvas.via(input_x, tab_y, 2, 5)
    reach["gn"].append(tab_y)

    side_width, side_height = mim_size(inputs[0])
    columns = 1 if len(inputs) == 1 else 2
    cin_east = input_x - 2.6 - 0.6
    cin_top = fb_y + 1.5
    cin = []
    for index, name in enumerate(inputs):
        row, column = divmod(index, columns)
        x = cin_east - (columns - column) * side_width - (columns - 1 - column) * MIM_GAP
        y = cin_top - (row + 1) * side_height - row * MIM_GAP
        cin.append(place_mim(name, x, y))
    for first in cin:
        for second in cin:
            if second[0] > first[2] and abs(second[1] - first[1]) < 1e-6:
                middle = (first[1] + first[3]) / 2
                canvas.box(METAL[6], first[2] - 1.0, middle - 5.0, second[0] + 1.0, middle + 5.0)
                canvas.box(METAL[5], first[2], middle - 5.0, second[0], middle + 5.0)
            if second[3] < first[1] and abs(second[0] - first[0]) < 1e-6:
                middle = (first[0] + first[2]) / 2
                canvas.box(METAL[6], middle - 5.0, second[3] - 1.0, middle + 5.0, first[1] + 1.0)
                canvas.box(METAL[5], middle - 5.0, second[3], middle + 5.0, first[1])
    west = min(box[0] for box in cin)
    canvas.label(5, "rf_in", west - 0.3, (cin[0][1] + cin[0][3]) / 2)

    # inj: the top plates, a TopMetal1 strip along the top to the pins, a stack down to the PMOS gates
    nearest = max(cin, key=lambda box: (box[2], -box[1]))
    fb_x = rf_x + 1.2
    strip_end = fb_x - 0.82 - 2.2
    canvas.box(METAL[6], nearest[2] - 1.0, fb_y - 1.0, strip_end, fb_y + 1.0)
    canvas.via(input_x, fb_y, 2, 6)
    reach["inj"].append(fb_y)
    canvas.label(6, "inj", strip_end - 0.9, fb_y)
    canvas.box(METAL[1], fb_x - 0.4, fb_y - 0.15, fb_x + 0.4, fb_y + 0.15)
    canvas.via(fb_x, fb_y, 1, 6)
    canvas.label(6, "fb", fb_x, fb_y)
    beside = [box for box in cin if box[2] >= nearest[2] - 1e-6 and box[3] > cc[1] + 4 and box[1] < cc[3] - 4]
    if not beside:
        raise SystemExit("Cc lies beside no input capacitor")
    low_y, high_y = max(cc[1], beside[0][1]), min(cc[3], beside[0][3])
    middle = (low_y + high_y) / 2
    canvas.box(METAL[6], beside[0][2] - 1.0, middle - 4.0, cc[0] + 1.0, middle + 4.0)

    # Cs on gr at the top of the column and Cout on out below it. Cs keeps its size when Cc and
    # Cout grow, so the top of Cout stays clear of Cc for its line.
    column_x = max(bus_x["gr"] + BUS / 2 + 4.2, cc[2] + 0.6 + MIM_GAP + 0.6)
    stack_x = column_x - 2.2
    cs = place_mim(compensation, column_x, cin_top - mim_size(compensation)[1])
    cout = place_mim(output, column_x, cs[1] - MIM_GAP - mim_size(output)[1])
    band = (min(track_y.values()) - 1.5, max(track_y.values()) + 1.5)

    def free(y0, y1, avoid):
        """A height between y0 and y1 at least 3 um from the channel and from each of avoid."""
        for step in range(int((y1 - y0) / 0.5) + 1):
            for y in ((y0 + y1) / 2 + 0.5 * step, (y0 + y1) / 2 - 0.5 * step):
                if y0 <= y <= y1 and not band[0] - 1.5 <= y <= band[1] + 1.5 and all(abs(y - a) >= 3 for a in avoid):
                    return y
        raise SystemExit(f"no free height for a MIM connection between {y0:.1f} and {y1:.1f} um")

    def line(level, y, x0, x1, net):
        """Metal4 from a spine or bus at x0 to the stack at x1, and on up to the MIM's plate."""
        canvas.via(x0, y, 3, 4)
        canvas.hwire(4, x0, x1, y, 0.6)
        reach[net].append(y)
        if level == 5:
            canvas.via(x1, y, 4, 5)
            canvas.box(METAL[5], x1 - 0.36, y - 0.5, column_x - 0.3, y + 0.5)
        else:
            canvas.via(x1, y, 4, 6)
            canvas.box(METAL[6], x1 - 1.0, y - 1.0, column_x + 2.0, y + 1.0)

    y_vss = free(cs[1] + 1.5, cs[3] - 1.5, [])
    line(5, y_vss, spine_x["vss"], stack_x, "vss")
    line(6, free(cs[1] + 1.5, cs[3] - 1.5, [y_vss]), bus_x["gr"], stack_x, "gr")

    # Cout's line runs above Cc, off its gn plate, so the out spine is carried down past the
    # servo; its bottom plate takes vss from the Cs plate across the gap
    line(6, free(max(cout[1], cc[3] + 1.0) + 1.5, cout[3] - 1.5, []), spine_x["out"], stack_x, "out")
    middle = (column_x + min(cs[2], cout[2])) / 2
    canvas.box(METAL[5], middle - 5.0, cout[3], middle + 5.0, cs[1])
    canvas.label(6, "out", (cout[0] + cout[2]) / 2, (cout[1] + cout[3]) / 2)

    # spines and buses
    for net, x in spine_x.items():
        canvas.vwire(3, x, min(reach[net]), max(reach[net]), SPINE)
    for net, x in bus_x.items():
        canvas.vwire(3, x, min(reach[net]), max(reach[net]), BUS)
    for net in ("inj", "gn"):
        canvas.vwire(2, input_x, min(reach[net]), max(reach[net]), INPUT)

    # ports on their metal, and the inner nets that the benches probe
    for net in ("vdd", "vss"):
        canvas.label(3, net, spine_x[net], min(reach[net]) + 0.3)
    for net in ("ibias", "outr", "gr"):
        canvas.label(3, net, bus_x[net], min(reach[net]) + 0.3)
    canvas.label(2, "gn", input_x, min(reach["gn"]) + 1.0)
    for net in ("x", "tail"):
        canvas.label(4, net, min(landings[net]), track_y[net])

    library.add(top)
    for cell in [*kit.values(), *TRIMMED.values()]:
        library.add(cell)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"wrote {args.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {area:.0f} um2")
    if not args.no_picture:
        picture(top, args.picture, f"lnta, {x1 - x0:.0f} x {y1 - y0:.0f} um ({area / 1e6:.4f} mm2)")


if __name__ == "__main__":
    main()
