#!/usr/bin/env python3
"""Canceller-path compression of the model, from the core's tap staircase at the corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, core_distortion, model, search  # noqa: E402

CODE = search.Code(2, 31, 31)
POWERS_DBM = (6, 12)


def compression_rows(found, code=CODE):
    """Canceller gain at each of POWERS_DBM over its small-signal gain, from the cubic of a staircase."""
    _, cubic = core_distortion.fit_compression(found["tap_emf"], found["current"])
    unit = found["tap_emf"][0] / math.sqrt(10 ** (found["tap_dbm"][0] / 10))
    figures = {f"canceller_gain_{dbm}dbm_db": model.gain_change_db(cubic, unit * math.sqrt(10 ** (dbm / 10)))
               for dbm in POWERS_DBM}
    point = model.compression_point_dbm(cubic, unit)
    print(f"canceller at {code}: c3 {cubic.real:.3g}{cubic.imag:+.3g}j /V^2, gain change "
          + " and ".join(f"{figures[f'canceller_gain_{dbm}dbm_db']:+.4f} dB at +{dbm} dBm" for dbm in POWERS_DBM)
          + "; the cubic alone takes 1 dB off at " + (f"{point:.1f} dBm" if point is not None else "no power"))
    return figures


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C, {bench.models()}")
    where = bench.folder("model_compression")
    figures = compression_rows(core_distortion.compression(where / "compression", CODE))
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


if __name__ == "__main__":
    bench.main(run)
