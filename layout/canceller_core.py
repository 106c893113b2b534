#!/usr/bin/env python3
"""Layout of canceller_core (R-DAC, C-DAC and switch array) in IHP SG13G2, drawn with gdstk."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "canceller_core.gds"
PICTURE = ROOT / "doc" / "canceller_core_layout.png"
TOP = "canceller_core"

# layers (number, datatype)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}
CONT = (6, 0)
POLY = (5, 0)

TRACK = 0.4             # channel track width, Metal2
TRACK_PITCH = 1.5
RISER = 0.5             # Metal3 riser width
TAP_GAP = 1.02          # hv device active to its tap, past the thick-oxide edge
RHIGH_GAP = 1.0         # gate bar to the gate resistor's implants
JOIN_ROOM = 12.0        # bottom channel joins beside the C-DAC
SUM_METAL = 5           # sum tracks, clear of the Metal2 dump track beside them


# netlists

KINDS = ("rppd", "rhigh", "cap_cmim", "cparasitic", "sg13_hv_nmos", "sg13_lv_nmos", "sg13_lv_pmos")


def devices(cell):
    """Instance lines of one leaf subcircuit: name -> (nodes, model, parameters), wire loads left out."""
    found = {}
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((i for i, word in enumerate(words) if word in KINDS), None)
        if model is None:
            raise SystemExit(f"{cell}.sp: no known model in {line!r}")
        if words[model] == "cparasitic":
            continue
        values = dict(word.split("=") for word in words[model + 1:])
        found[words[0]] = (words[1:model], words[model], values)
    return found


def microns(text):
    return float(text.rstrip("u"))


# kit devices, made by the kit's PCells under KLayout's Python

def make_pcells(requests, path):
    """Write each requested PCell variant as a named cell of one GDS, one at a time."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    sys.path.append(str(kit / "python"))
    sys.path.append(str(kit / "python" / "pycell4klayout-api" / "source" / "python"))
    import klayout.db as kdb
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    for name, (pcell, parameters) in requests.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} for {parameters}")
        cell = layout.create_cell(name)
        cell.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
        cell.flatten(True)
    layout.write(path)


def load_pcells(requests):
    import gdstk

    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcells.gds"
        spec = Path(folder) / "pcells.json"
        spec.write_text(json.dumps(requests))
        subprocess.run([python, __file__, "--pcells", str(spec), str(path)], check=True)
        library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells if cell.name in requests}


def boxes(cell, layer):
    """Bounding boxes of one layer's polygons, as (x0, y0, x1, y1)."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


# drawing

class Canvas:
    def __init__(self, cell):
        import gdstk
        self.gdstk = gdstk
        self.cell = cell
        self.landings = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=layer[0], datatype=layer[1]))

    def hwire(self, level, x0, x1, y, width):
        self.box(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vwire(self, level, x, y0, y1, width):
        self.box(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, low, high):
        """Via stack from metal `low` up to metal `high`, with landing pads."""
        if low <= 2 <= high:
            self.landings.append((x, y))
        for level in range(low, high + 1):
            half = 0.82 if level == 6 else (0.36 if level == 5 and high == 6 else 0.23)
            self.box(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            half = 0.21 if level == 5 else 0.095
            self.box(VIA[level], x - half, y - half, x + half, y + half)

    def tracks(self, levels):
        """Metal2 tracks at these heights, each from its first landing to its last, no further."""
        for y in sorted(set(levels)):
            xs = [x for x, height in self.landings if abs(height - y) < 1e-6]
            if not xs:
                raise SystemExit(f"track at y = {y} has no landing")
            self.hwire(2, min(xs) - 0.5, max(xs) + 0.5, y, TRACK)

    def label(self, level, name, x, y):
        self.cell.add(self.gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))

    def place(self, cell, x, y, flip=False):
        """Reference a cell, reflected about the x axis when flip is set."""
        self.cell.add(self.gdstk.Reference(cell, (x, y), x_reflection=flip))


def transform(point, origin, flip):
    x, y = point
    return (origin[0] + x, origin[1] + (-y if flip else y))


# hv switch with its tap, gate bar and gate resistor

def switch_group(gdstk, name, device, rhigh, tap, channel="source"):
    """One steering or polarity switch as a cell, and the local points that the routing needs.

    The device sits with its active area from y = 0 up; the gate bar and the gate resistor are
    above it, the tap below. Odd diffusion strips carry the drain, even ones the source. The
    terminal named by channel, which goes to the mid channel below, is strapped at the bottom.
    """
    cell = gdstk.Cell(name)
    canvas = Canvas(cell)
    cell.add(gdstk.Reference(device))
    strips = sorted(b for b in boxes(device, METAL[1]) if b[3] - b[1] > 1.0)
    fingers = sorted(boxes(device, POLY))
    active = max(boxes(device, (1, 0)), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = active[3]
    left, right = active[0], active[2]

    # source and drain straps on Metal2
    outer = "drain" if channel == "source" else "source"
    straps = {channel: (0.5, 1.1), outer: (height - 1.1, height - 0.5)}
    for index, strip in enumerate(strips):
        role = "drain" if index % 2 else "source"
        low, high = straps[role]
        middle = (strip[0] + strip[2]) / 2
        canvas.box(METAL[1], middle - 0.145, low - 0.02, middle + 0.145, high + 0.02)
        canvas.box(VIA[1], middle - 0.095, (low + high) / 2 - 0.095, middle + 0.095, (low + high) / 2 + 0.095)
    for low, high in straps.values():
        canvas.box(METAL[2], strips[0][0] - 0.07, low, strips[-1][2] + 0.07, high)

    # gate bar
    top = fingers[0][3]
    canvas.box(POLY, fingers[0][0], top - 0.02, fingers[-1][2], top + 0.54)
    canvas.box(METAL[1], fingers[0][0], top + 0.1, fingers[-1][2], top + 0.44)
    pitch = 1.66
    count = max(1, int((fingers[-1][2] - fingers[0][0] - 0.3) / pitch) + 1)
    span = (count - 1) * pitch
    start = (fingers[0][0] + fingers[-1][2]) / 2 - span / 2
    for index in range(count):
        x = start + index * pitch
        canvas.box(CONT, x - 0.08, top + 0.19, x + 0.08, top + 0.35)

    # gate resistor, its lower head on the gate bar
    resistor_x = (left + right) / 2 - 0.25
    heads = sorted(boxes(rhigh, METAL[1]), key=lambda b: b[1])
    resistor_y = top + 0.54 + RHIGH_GAP + 0.61
    cell.add(gdstk.Reference(rhigh, (resistor_x, resistor_y)))
    low_head, high_head = heads[0], heads[-1]
    canvas.box(METAL[1], resistor_x + low_head[0], top + 0.1, resistor_x + low_head[2], resistor_y + low_head[3])

    # tap along the bottom
    tap_box = max(boxes(tap, (1, 0)), key=lambda b: b[2] - b[0])
    tap_x = (left + right) / 2 - (tap_box[2] - tap_box[0]) / 2
    tap_y = -TAP_GAP - (tap_box[3] - tap_box[1])
    cell.add(gdstk.Reference(tap, (tap_x, tap_y)))

    width = right - left
    return cell, {
        "left": left, "right": right, "height": height,
        "source": ((left + 0.25 * width) if width > 4 else left + 0.45, sum(straps["source"]) / 2),
        "drain": ((left + 0.75 * width) if width > 4 else right - 0.45, sum(straps["drain"]) / 2),
        "port": (resistor_x + (high_head[0] + high_head[2]) / 2, resistor_y + (high_head[1] + high_head[3]) / 2),
        "top": resistor_y + high_head[3],
        "tap": (tap_y + 0.5 * (tap_box[3] - tap_box[1])),
        "bottom": tap_y,
    }


def rung_order(count):
    """Interleaved unit order of a binary ladder: bit b every 2**(b+1) units, the LSB in the middle."""
    order = []
    for index in range(1, count + 1):
        zeros = (index & -index).bit_length() - 1
        order.append(zeros)
    return order


def centroid_map(rows, columns, bits):
    """Common-centroid assignment of binary units in the inner array, a ring of dummies around it.

    Point-symmetric pairs go to the bits from the LSB outwards, so every bit has its centroid in
    the middle; the LSB's single unit pairs with a dummy.
    """
    inner = [(row, column) for row in range(1, rows - 1) for column in range(1, columns - 1)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for row, column in inner:
        partner = (rows - 1 - row, columns - 1 - column)
        if (row, column) < partner:
            pairs.append(((row, column), partner))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2, pair))
    grid = {}
    queue = list(pairs)
    first, second = queue.pop(0)
    grid[first], grid[second] = 0, None
    for bit in range(1, bits):
        for _ in range(2 ** (bit - 1)):
            first, second = queue.pop(0)
            grid[first] = grid[second] = bit
    return grid


def main():
    import gdstk

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=GDS)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("--no-picture", action="store_true")
    args = parser.parse_args()

    rdac, cdac, switches = devices("rdac"), devices("cdac"), devices("switches")
    mos = {name: line for name, line in switches.items() if line[1] == "sg13_hv_nmos"}
    resistors = {name: line for name, line in switches.items() if line[1] == "rhigh"}
    mims = {name: line for name, line in switches.items() if line[1] == "cap_cmim"}
    feeds = {nodes[0]: (name, nodes[1]) for name, (nodes, _, _) in resistors.items()
             if any(nodes[0] == gate[1] for gate, _, _ in mos.values())}
    fabric = [name for name in resistors if resistors[name][0][0] not in feeds]

    # kit cells
    requests = {}

    def request(name, pcell, parameters):
        requests.setdefault(name, (pcell, parameters))
        return name

    device_cell, rhigh_cell, tap_cell = {}, {}, {}
    for name, (nodes, _, values) in mos.items():
        key = f"nmoshv_{values['w']}_{values['ng']}".replace(".", "p")
        device_cell[name] = request(key, "nmosHV", {"w": values["w"], "l": values["l"], "ng": int(values["ng"])})
    for name, (nodes, _, values) in resistors.items():
        rhigh_cell[name] = request(f"rhigh_{values['l']}".replace(".", "p"), "rhigh",
                                   {"w": values["w"], "l": values["l"], "b": 0})
    unit_r = next(iter(rdac.values()))[2]
    unit_c = next(iter(cdac.values()))[2]
    request("rppd_unit", "rppd", {"w": unit_r["w"], "l": unit_r["l"], "b": 0})
    request("cmim_unit", "cmim", {"w": unit_c["w"], "l": unit_c["l"]})
    for name, (nodes, _, values) in mims.items():
        request(f"cmim_{name}", "cmim", {"w": values["w"], "l": values["l"]})
    for name, (nodes, _, values) in mos.items():
        fingers = int(values["ng"])
        width = round(fingers * 0.83 + 0.3, 2)
        tap_cell[name] = request(f"ptap_{width}".replace(".", "p"), "ptap1", {"w": f"{width}u", "l": "0.6u"})
    kit = load_pcells(requests)

    top = gdstk.Cell(TOP)
    canvas = Canvas(top)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)

    # rows: polarity pair first, then the steering pairs from the MSB down
    rows = {
        "r": ["XMrp", "XMrn"] + [f"XMr{bit}{side}" for bit in range(4, -1, -1) for side in "sd"],
        "c": ["XMcp", "XMcn"] + [f"XMc{bit}{side}" for bit in range(4, -1, -1) for side in "sd"],
    }
    gap = 2.0
    tracks_mid = {"sum": 6.5, "dump": 4.5, "fn": 3.0, "fp": 1.5, "vss": 0.0}
    tap_height = 0.6
    base = tracks_mid["sum"] + TRACK / 2 + 1.2 + tap_height + TAP_GAP
    outer = {}
    groups = {}
    x_end = {}
    made = {}
    length = {}
    for row, names in rows.items():
        length[row] = JOIN_ROOM if row == "c" else 3.0 + 3.2 * len(fabric)
        for name in names:
            gate = mos[name][0][1]
            # steering drains (sum, dump) and polarity sources (fp, fn) face the mid channel
            channel = "source" if name in ("XMrp", "XMrn", "XMcp", "XMcn") else "drain"
            made[name] = switch_group(gdstk, f"sw_{name[1:]}", kit[device_cell[name]],
                                      kit[rhigh_cell[feeds[gate][0]]], kit[tap_cell[name]], channel)
            length[row] += made[name][1]["right"] - made[name][1]["left"] + gap
    # both rows end at the mid-channel joins, so the sum and dump tracks span the steering pairs only
    for row, names in rows.items():
        flip = row == "c"
        x = max(length.values()) - length[row]
        for name in names:
            if name == "XMc4s":
                x += JOIN_ROOM
            gate = mos[name][0][1]
            group, points = made[name]
            library.add(group)
            origin = (x - points["left"], -base if flip else base)
            canvas.place(group, origin[0], origin[1], flip=flip)
            groups[name] = (origin, points, flip)
            port = transform(points["port"], origin, flip)
            canvas.label(1, feeds[gate][1], *port)
            outer[row] = max(outer.get(row, 0.0), abs(transform((0, points["top"]), origin, flip)[1]))
            x += points["right"] - points["left"] + gap
        x_end[row] = x - gap

    # fabric level resistors after the R row
    fabric_ends = {"XRtop": ("dump", "vddh"), "XRbottom": ("vss", "dump")}
    x = x_end["r"] + 3.0
    fabric_risers = []
    for name in fabric:
        nodes = resistors[name][0]
        low, high = fabric_ends.get(name, (nodes[1], nodes[0]))
        cell = kit[rhigh_cell[name]]
        heads = sorted(boxes(cell, METAL[1]), key=lambda b: b[1])
        y = base + 2.0
        top.add(gdstk.Reference(cell, (x, y)))
        low_y = y + (heads[0][1] + heads[0][3]) / 2
        high_y = y + (heads[-1][1] + heads[-1][3]) / 2
        if low == "vss":
            canvas.vwire(1, x + 0.25, base - tap_height / 2 - TAP_GAP, low_y, 0.3)
        else:
            fabric_risers.append((x + 0.25, low_y, low))
        if high == "vddh":
            canvas.label(1, "vddh", x + 0.25, high_y)
        else:
            canvas.box(METAL[1], x + 0.02, high_y - 0.13, x + 1.6, high_y + 0.13)
            fabric_risers.append((x + 1.35, high_y, high))
        x += 3.2
    x_end["r"] = x

    # tap rails and their risers to the vss track
    x_right = max(x_end.values()) + 2.0
    rail = base - TAP_GAP - tap_height / 2
    for sign in (1, -1):
        canvas.hwire(1, -2.0, x_right, sign * rail, 0.4)
        canvas.via(-1.5, sign * rail, 1, 3)
        canvas.vwire(3, -1.5, min(0.0, sign * rail), max(0.0, sign * rail), RISER)
    canvas.via(-1.5, 0.0, 2, 3)

    # mid channel: R half above the vss track, C half mirrored below
    x_join = x_right + 2.0
    levels = [sign * y for net, y in tracks_mid.items() if net != "sum"
              for sign in ((1,) if net == "vss" else (1, -1))]
    sum_landings = {1: [x_join], -1: [x_join]}
    canvas.vwire(SUM_METAL, x_join, -tracks_mid["sum"], tracks_mid["sum"], TRACK)
    for index, net in enumerate(("dump", "fn", "fp"), 1):
        xj = x_join + 1.0 * index
        canvas.vwire(3, xj, -tracks_mid[net], tracks_mid[net], RISER)
        canvas.via(xj, tracks_mid[net], 2, 3)
        canvas.via(xj, -tracks_mid[net], 2, 3)
    canvas.label(2, "vss", -1.0, 0.0)

    # outer channels
    top_tracks = {f"rung{bit}": outer["r"] + 1.5 + 1.5 * index for index, bit in enumerate(range(5))}
    top_tracks["rdac_in"] = outer["r"] + 1.5 + 1.5 * 5
    low_start = outer["c"] + 1.5
    bottom_near = {"cdac_in": -low_start, **{f"plate{bit}": -low_start - 1.5 * (5 - bit) for bit in range(5)}}
    bottom_far = {net: y - 9.0 for net, y in bottom_near.items()}
    levels += [*top_tracks.values(), *bottom_near.values(), *bottom_far.values()]
    array_x = groups["XMc4s"][0][0] + groups["XMc4s"][1]["left"]
    for index, net in enumerate(bottom_near):
        xj = array_x - 1.5 - 1.2 * index
        canvas.vwire(3, xj, bottom_far[net], bottom_near[net], RISER)
        canvas.via(xj, bottom_near[net], 2, 3)
        canvas.via(xj, bottom_far[net], 2, 3)

    # switch risers: the net on the channel side goes to the mid channel, the other one out
    def riser(x, y_from, y_to, high=3):
        canvas.vwire(3, x, min(y_from, y_to), max(y_from, y_to), RISER)
        canvas.via(x, y_from, 2, 3)
        canvas.via(x, y_to, 2 if high == 3 else 3, high)

    for name, (origin, points, flip) in groups.items():
        nodes = mos[name][0]
        drain, source = nodes[0], nodes[2]
        sign = -1 if flip else 1
        for role, net in (("drain", drain), ("source", source)):
            x, y = transform(points[role], origin, flip)
            if net == "sum":
                riser(x, y, sign * tracks_mid[net], SUM_METAL)
                sum_landings[sign].append(x)
            elif net in tracks_mid:
                riser(x, y, sign * tracks_mid[net])
            elif flip:
                riser(x, y, bottom_near[net])
            else:
                riser(x, y, top_tracks[net])
    for x, y, net in fabric_risers:
        canvas.via(x, y, 1, 3)
        canvas.vwire(3, x, tracks_mid[net], y, RISER)
        if net == "sum":
            canvas.via(x, tracks_mid[net], 3, SUM_METAL)
            sum_landings[1].append(x)
        else:
            canvas.via(x, tracks_mid[net], 2, 3)

    # R-DAC: one row of interdigitated units with a dummy at each end
    unit = kit["rppd_unit"]
    heads = sorted(boxes(unit, METAL[1]), key=lambda b: b[1])
    pitch = 2.5
    order = [None] + [4 - bits for bits in rung_order(31)] + [None]
    x0 = groups["XMr4s"][0][0] + groups["XMr4s"][1]["left"]
    y0 = top_tracks["rdac_in"] + TRACK / 2 + 1.5 + 0.61
    for index, bit in enumerate(order):
        x = x0 + index * pitch
        top.add(gdstk.Reference(unit, (x, y0)))
        low = (heads[0][1] + heads[0][3]) / 2 + y0
        high = (heads[-1][1] + heads[-1][3]) / 2 + y0
        if bit is None:
            canvas.vwire(1, x + 0.5, low, high, 0.3)
            continue
        track = top_tracks[f"rung{bit}"]
        canvas.vwire(1, x + 0.5, track, y0 + heads[0][3], 0.3)
        canvas.via(x + 0.5, track, 1, 2)
    bar_y = y0 + (heads[-1][1] + heads[-1][3]) / 2
    # the dummies hang shorted on rdac_in, so no node of theirs floats
    canvas.hwire(1, x0 + 0.02, x0 + (len(order) - 1) * pitch + 0.98, bar_y, 0.3)
    canvas.via(x0 + pitch + 0.5, bar_y, 1, 3)
    canvas.vwire(3, x0 + pitch + 0.5, top_tracks["rdac_in"], bar_y, RISER)
    canvas.via(x0 + pitch + 0.5, top_tracks["rdac_in"], 2, 3)

    # C-DAC: 8 x 8 common-centroid array, bottom plates on cdac_in, the outer ring dummies
    unit = kit["cmim_unit"]
    side = boxes(unit, (36, 0))[0][2]
    grid = centroid_map(8, 8, 5)
    pitch_x, pitch_y = 11.0, side + 1.82
    array_top = min(bottom_far.values()) - TRACK / 2 - 2.0 - 0.6
    for column in range(8):
        cx = array_x + column * pitch_x
        nets = sorted({grid[(row, column)] for row in range(8) if grid.get((row, column)) is not None}, reverse=True)
        lane = {bit: cx + side + 3.2 + 0.8 * index for index, bit in enumerate(nets)}
        canvas.box(METAL[5], cx - 0.6, array_top - 8 * pitch_y + 1.82 - 0.6, cx + side + 0.6, array_top + 0.6 + 1.0)
        for row in range(8):
            y = array_top - side - row * pitch_y
            top.add(gdstk.Reference(unit, (cx, y)))
            middle = y + side / 2
            pad_x = cx + side + 1.7
            canvas.box(METAL[6], cx + side / 2, middle - 0.82, pad_x + 0.82, middle + 0.82)
            canvas.via(pad_x, middle, 5, 6)
            bit = grid.get((row, column))
            if bit is None:
                canvas.box(METAL[5], cx + side, middle - 0.36, pad_x, middle + 0.36)
                continue
            canvas.via(pad_x, middle, 4, 5)
            canvas.hwire(4, pad_x, lane[bit], middle, 0.3)
            canvas.via(lane[bit], middle, 3, 4)
        for bit, lane_x in lane.items():
            lowest = max(row for row in range(8) if grid.get((row, column)) == bit)
            y_low = array_top - side - lowest * pitch_y + side / 2
            canvas.vwire(3, lane_x, y_low, bottom_far[f"plate{bit}"], 0.3)
            canvas.via(lane_x, bottom_far[f"plate{bit}"], 2, 3)
    bar = array_top + 1.1
    canvas.hwire(5, array_x - 9.5, array_x + 7 * pitch_x + side + 0.6, bar, 1.0)
    canvas.vwire(5, array_x - 9.5, bar, bottom_far["cdac_in"], 1.0)
    canvas.via(array_x - 9.5, bottom_far["cdac_in"], 2, 5)

    # output and dump capacitors next to the mid channel, which keeps the sum track short, then the
    # coupling capacitors, sec_p and sec_n mirrored
    placements = {"XCout": (0, 1), "XCdump": (0, -1), "XCdcp": (1, 1), "XCdcn": (1, -1)}
    mim_x = [x_join + 6.0]
    widths = {}
    for name, (column, sign) in placements.items():
        widths.setdefault(column, 0.0)
        widths[column] = max(widths[column], microns(mims[name][2]["w"]))
    mim_x.append(mim_x[0] + widths[0] + 10.0)

    def track(net):
        return tracks_mid[net] if net in ("sum", "fp") else -tracks_mid[net]

    for name, (column, sign) in placements.items():
        plus, minus = mims[name][0][:2]
        cell = kit[f"cmim_{name}"]
        size = microns(mims[name][2]["w"])
        x = mim_x[column]
        y = 9.0 if sign > 0 else -9.0 - size
        top.add(gdstk.Reference(cell, (x, y)))
        edge = y if sign > 0 else y + size

        # the fabric net reaches its mid-channel track, the other plate is a port or vss
        if plus in tracks_mid:
            stub_x = x - 2.6
            canvas.box(METAL[6], stub_x - 0.82, edge + sign * 0.2, x + 3.0, edge + sign * 1.84)
            canvas.vwire(6, stub_x, track(plus), edge + sign * 1.84, 1.64)
            canvas.via(stub_x, track(plus), 2, 6)
        else:
            canvas.label(6, plus, x + size / 2, y + size / 2)
        if minus == "sum":
            canvas.vwire(SUM_METAL, x + 1.5, track(minus), edge + sign * 0.6, 1.0)
            sum_landings[1].append(x + 1.5)
        elif minus in tracks_mid or minus == "vss":
            level = 0.0 if minus == "vss" else track(minus)
            canvas.vwire(5, x + 1.5, level, edge + sign * 0.6, 1.0)
            canvas.via(x + 1.5, level, 2, 5)
        else:
            canvas.label(5, minus, x + size / 2, y + size / 2)

    canvas.tracks(levels)
    for sign, xs in sum_landings.items():
        canvas.hwire(SUM_METAL, min(xs) - 0.5, max(xs) + 0.5, sign * tracks_mid["sum"], TRACK)
    library.add(top)
    for cell in kit.values():
        library.add(cell)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = top.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"wrote {args.output}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {area:.0f} um2")
    if not args.no_picture:
        picture(top, args.picture, f"canceller_core, {x1 - x0:.0f} x {y1 - y0:.0f} um ({area / 1e6:.3f} mm2)")


def picture(cell, path, title):
    """Small PNG of the drawn core: poly, active, the metals and the MIMs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [((1, 0), "#2e8b57"), ((5, 0), "#d62728"), ((128, 0), "#8c564b"), (METAL[1], "#1f77b4"),
               (METAL[2], "#9467bd"), (METAL[3], "#17becf"), (METAL[4], "#bcbd22"), (METAL[5], "#7f7f7f"),
               ((36, 0), "#e377c2"), (METAL[6], "#ff7f0e")]
    flat = cell.copy(cell.name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(9, 4.8), dpi=100)
    for layer, colour in colours:
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.35))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--pcells":
        make_pcells(json.loads(Path(sys.argv[2]).read_text()), sys.argv[3])
    else:
        main()
