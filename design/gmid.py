#!/usr/bin/env python3
"""gm/ID and switch tables of the SG13G2 MOS devices from ngspice DC sweeps (tt, 27 C)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from microcanceller import ngspice  # noqa: E402

TABLES = ROOT / "build" / "tables"

# characterisation width and the kit's single-finger source and drain extension
WIDTH = 10.0
EXTENSION = 0.34

DEVICES = {
    "sg13_lv_nmos": dict(sign=1, lengths=(0.13, 0.2, 0.5, 1.0), vgs_max=1.32, vds=0.6),
    "sg13_lv_pmos": dict(sign=-1, lengths=(0.13, 0.2, 0.5, 1.0), vgs_max=1.32, vds=0.6),
    "sg13_hv_nmos": dict(sign=1, lengths=(0.45, 0.6, 1.0), vgs_max=3.6, vds=1.65),
}
STEP = 0.005

GMID_COLUMNS = ("vgs", "id_w", "gm_id", "gds_id", "cgg_w", "ft", "vth")
GMID_UNITS = ("V", "A/um", "1/V", "1/V", "F/um", "Hz", "V")

# switch view of sg13_hv_nmos: VDS = 0, body at vss, source at the fabric level
SWITCH_VSB = (0.0, 1.5)
SWITCH_VGS = (-1.8, 3.6)
SWITCH_COLUMNS = ("vgs", "ronw_vsb0", "ronw_vsb1p5", "coffw_vsb0", "coffw_vsb1p5")
SWITCH_UNITS = ("V", "ohm*um", "ohm*um", "F/um", "F/um")


class TableError(RuntimeError):
    pass


def _header():
    # Tables are always tt, 27 C, even when a bench under signoff imports this module.
    saved = os.environ.pop("SIGNOFF_HEADER", None)
    try:
        return ngspice.header("tt")
    finally:
        if saved is not None:
            os.environ["SIGNOFF_HEADER"] = saved


def _instance(device, length, d, g, s, b):
    area = WIDTH * EXTENSION
    perimeter = 2 * (WIDTH + EXTENSION)
    return (f"xm {d} {g} {s} {b} {device} w={WIDTH}u l={length}u "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.4f}u pd={perimeter:.4f}u")


def _probe(device, name):
    return f"@n.xm.n{device}[{name}]"


def _name(device, length, kind="gmid"):
    return f"{device}_l{length:g}_{kind}.csv"


def _sweep_gmid(device, length):
    spec = DEVICES[device]
    sign = spec["sign"]
    names = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")
    probes = " ".join(_probe(device, n) for n in names)
    deck = f"""* gm/ID sweep of {device} l={length}u
{_header()}
Vg g 0 0
Vd d 0 {sign * spec['vds']}
{_instance(device, length, 'd', 'g', '0', '0')}
.control
save {probes}
dc Vg 0 {sign * spec['vgs_max']} {sign * STEP}
wrdata sweep.txt {probes}
.endc
.end
"""
    folder = TABLES / "runs" / _name(device, length)[:-4]
    ngspice.run(deck, folder, "sweep")
    rows = np.array(ngspice.read_table(folder / "sweep.txt", 2 * len(names)))
    vgs = np.abs(rows[:, 0])
    values = {n: rows[:, 2 * k + 1] for k, n in enumerate(names)}
    current = np.abs(values["ids"])
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
    with np.errstate(divide="ignore", invalid="ignore"):
        table = np.column_stack([
            vgs,
            current / WIDTH,
            values["gm"] / current,
            values["gds"] / current,
            cgg / WIDTH,
            values["gm"] / (2 * np.pi * cgg),
            np.abs(values["vth"]),
        ])
    return table


def _sweep_switch(length):
    device = "sg13_hv_nmos"
    names = ("gds", "cdd", "cgdol", "cjd")
    probes = " ".join(_probe(device, n) for n in names)
    columns = []
    for vsb in SWITCH_VSB:
        deck = f"""* switch sweep of {device} l={length}u vsb={vsb}
{_header()}
Vs s 0 {vsb}
Vd d s 0
Vg g s 0
{_instance(device, length, 'd', 'g', 's', '0')}
.control
save {probes}
dc Vg {SWITCH_VGS[0]} {SWITCH_VGS[1]} {STEP}
wrdata sweep.txt {probes}
.endc
.end
"""
        folder = TABLES / "runs" / f"{device}_l{length:g}_switch_vsb{vsb:g}"
        ngspice.run(deck, folder, "sweep")
        rows = np.array(ngspice.read_table(folder / "sweep.txt", 2 * len(names)))
        values = {n: rows[:, 2 * k + 1] for k, n in enumerate(names)}
        vgs = rows[:, 0]
        ronw = WIDTH / values["gds"]
        coffw = (values["cdd"] + values["cgdol"] + values["cjd"]) / WIDTH
        columns.append((vgs, ronw, coffw))
    if not np.allclose(columns[0][0], columns[1][0]):
        raise TableError(f"{device} l={length}: switch sweeps differ in VGS")
    return np.column_stack([columns[0][0], columns[0][1], columns[1][1],
                            columns[0][2], columns[1][2]])


def _write(path, names, units, table):
    if not np.all(np.isfinite(table[1:])):
        raise TableError(f"{path.name}: non-finite values")
    lines = [",".join(names), ",".join(units)]
    lines += [",".join(f"{v:.6e}" for v in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def _read(path, names):
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0].split(",") != list(names):
        raise TableError(f"{path}: unexpected header")
    try:
        data = np.array([[float(v) for v in line.split(",")] for line in lines[2:]])
    except ValueError as exc:
        raise TableError(f"{path}: not a number") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path}: ragged table")
    return {n: data[:, k] for k, n in enumerate(names)}


def _check(device, length):
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if not any(abs(length - L) < 1e-9 for L in DEVICES[device]["lengths"]):
        raise TableError(f"{device}: no table at l={length}")


def build(device, length):
    _check(device, length)
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / _name(device, length)
    table = _sweep_gmid(device, length)
    # the first point has ID near zero, keep it but drop its ratios
    table[0, 2:4] = 0.0
    table[0, 5] = 0.0
    _write(path, GMID_COLUMNS, GMID_UNITS, table)
    if device == "sg13_hv_nmos":
        _write(TABLES / _name(device, length, "switch"), SWITCH_COLUMNS, SWITCH_UNITS,
               _sweep_switch(length))


def table(device, length):
    """gm/ID table of a device at one length: dict of numpy arrays, built when missing."""
    _check(device, length)
    path = TABLES / _name(device, length)
    if not path.is_file():
        build(device, length)
    return _read(path, GMID_COLUMNS)


def switch_table(length):
    """Ron*W and Coff/W of sg13_hv_nmos at VDS = 0, body at vss, versus VGS."""
    _check("sg13_hv_nmos", length)
    path = TABLES / _name("sg13_hv_nmos", length, "switch")
    if not path.is_file():
        build("sg13_hv_nmos", length)
    return _read(path, SWITCH_COLUMNS)


def at(data, key, value, column):
    """Interpolate column of a table where key equals value (key must be monotonic there)."""
    x = np.asarray(data[key])
    y = np.asarray(data[column])
    if key == "gm_id":
        # gm/ID falls with VGS above weak inversion; use that branch only
        peak = int(np.argmax(x))
        x, y = x[peak:][::-1], y[peak:][::-1]
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= value <= x[-1]:
        raise TableError(f"{key}={value} outside {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(value, x, y))


def main():
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            build(device, length)
            print(f"{device} l={length:g}u")


if __name__ == "__main__":
    main()
