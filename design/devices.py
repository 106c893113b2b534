#!/usr/bin/env python3
"""Kit device lines and geometry for the sizing scripts, and the DAC unit sizes that the canceller scripts share."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# DAC size against the nominal full scale; the DAC sweep runs it from 0.8 to 1.1
SCALE = 1.0

BITS = 5
WEIGHTS = {bit: 2 ** bit for bit in reversed(range(BITS))}
UNITS = sum(WEIGHTS.values())

# Unit elements at scale 1. A search over the DAC and switch sizes at tt and ss_hot set the first
# sizes (3600 ohm, 22 fF). The R unit is now 1.29 times smaller, so that the R-DAC reaches -17 dBm
# at ss_hot, where the rppd corner and the switches at 125 C cost it 2 dB against tt. The C unit
# is 1.2 times larger, because the bigger R-DAC loads the shared coupling node and the MIM corner
# alone costs the C-DAC 1 dB at ff_cold. Each step of either costs S11 at the slow corners at full
# code and widens the steering switches on sum.
R_UNIT = 2800.0               # ohm
C_UNIT = 26.3e-15             # F
RPPD_WIDTH = 1.0              # um

# Fabric level as a fraction of vddh, the low end of the range that keeps the switch junctions
# reverse biased at ss_cold up to the compression point. Going from 0.47 to 0.42 gains both DACs
# about 0.45 dB of reach at ss_hot through switch overdrive.
FABRIC_RATIO = 0.42

# kit figures at tt
RPPD_SHEET = 260.0            # ohm/sq
RPPD_HEAD = 35e-6             # ohm*m, each end
RPPD_WIDEN = 0.006            # um
RHIGH_SHEET = 1360.0          # ohm/sq
RHIGH_HEAD = 80e-6            # ohm*m, each end
RHIGH_NARROW = 0.04           # um
RHIGH_WIDTH = 0.5             # um
CMIM_AREA = 1.5e-15           # F/um2
CMIM_EDGE = 40e-18            # F/um
EXTENSION = 0.34              # um, outer source and drain of an hv device
SHARED = 0.38                 # um, shared diffusion between fingers
FINGER_GRID = 0.01            # um, drawing grid


def unit_resistance(scale=SCALE):
    return R_UNIT / scale


def unit_capacitance(scale=SCALE):
    return C_UNIT * scale


def rppd_length(resistance, width=RPPD_WIDTH):
    """Body length in um of a two-headed rppd."""
    heads = 2 * RPPD_HEAD / (width * 1e-6)
    return (resistance - heads) * (width + RPPD_WIDEN) / RPPD_SHEET


def rhigh_length(resistance, width=RHIGH_WIDTH):
    """Body length in um of a two-headed rhigh."""
    heads = 2 * RHIGH_HEAD / (width * 1e-6)
    return (resistance - heads) * (width - RHIGH_NARROW) / RHIGH_SHEET


def cmim_side(capacitance):
    """Side in um of a square cap_cmim."""
    side = (capacitance / CMIM_AREA) ** 0.5
    for _ in range(20):
        side = ((capacitance - 4 * side * CMIM_EDGE) / CMIM_AREA) ** 0.5
    return side


def cmim_bottom(width, length=None, feed=2.0):
    """Bottom plate to substrate in F for a cap_cmim of width x length um.

    cap_cmim has no such capacitance, so we take the oxide term of the kit's cap_rfcmim
    (32 fF for a 57.7 um square) and count it in the wire estimate of the bottom-plate net.
    """
    length = width if length is None else length
    return (0.48922 + 0.0965145 * (width + length) + 0.00610947 * width * length
            + 0.017 * feed * 5) * 1e-15


def cmim_plate(name, net, capacitance, count=1):
    """Wire-estimate line for the bottom plates of count square cap_cmim units on net."""
    side = grid(cmim_side(capacitance))
    return f"{name} {net} vss cparasitic c={count * cmim_bottom(side) * 1e15:.2f}f"


def grid(value):
    """Round a drawn dimension in um to the 10 nm grid."""
    return round(value / FINGER_GRID) * FINGER_GRID


def rppd(name, a, b, resistance, width=None):
    width = width or RPPD_WIDTH
    return f"{name} {a} {b} vss rppd w={width:g}u l={grid(rppd_length(resistance, width)):.2f}u b=0"


def rhigh(name, a, b, resistance, width=RHIGH_WIDTH):
    return f"{name} {a} {b} vss rhigh w={width:g}u l={grid(rhigh_length(resistance, width)):.2f}u b=0"


def cmim(name, plus, minus, capacitance):
    side = grid(cmim_side(capacitance))
    return f"{name} {plus} {minus} cap_cmim w={side:.2f}u l={side:.2f}u"


def fingers(width, finger):
    """Even finger count and the finger width on the kit's grid."""
    count = max(2, 2 * round(width / finger / 2))
    each = max(0.3, round(width / count / FINGER_GRID) * FINGER_GRID)
    return count, each


def junctions(each, count):
    """as, ad, ps, pd (um2, um) for an even finger count with the drains inside."""
    inner = (count - 2) / 2
    source_area = each * (2 * EXTENSION + inner * SHARED)
    drain_area = each * SHARED / 2 * count
    source_perimeter = 2 * (each * (2 + inner) + 2 * EXTENSION + inner * SHARED)
    drain_perimeter = (each + SHARED) * count
    return source_area, drain_area, source_perimeter, drain_perimeter


def mos(name, drain, gate, source, body, model, width, length, finger=5.0, count=None):
    """One multi-finger MOS line; returns the line and the width drawn."""
    if count is None:
        count, each = fingers(width, finger)
    else:
        each = max(0.3, round(width / count / FINGER_GRID) * FINGER_GRID)
    a_s, a_d, p_s, p_d = junctions(each, count)
    drawn = each * count
    line = (f"{name} {drain} {gate} {source} {body} {model} w={drawn:.2f}u l={length:g}u "
            f"ng={count} as={a_s:.4f}p ad={a_d:.4f}p ps={p_s:.3f}u pd={p_d:.3f}u")
    return line, drawn


def single(name, drain, gate, source, body, model, width, length):
    """One single-finger MOS line."""
    area = width * EXTENSION
    perimeter = 2 * (width + EXTENSION)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g}u l={length:g}u "
            f"ng=1 as={area:.4f}p ad={area:.4f}p ps={perimeter:.3f}u pd={perimeter:.3f}u")


def options(description, output):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--scale", type=float, default=SCALE, help="DAC size, 1 is nominal")
    parser.add_argument("--output", type=Path, default=output)
    return parser.parse_args()


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", file=sys.stderr)
