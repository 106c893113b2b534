#!/usr/bin/env python3
"""Python model from block runs at the corner, held against the whole circuit in ngspice."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, core_block, core_distortion, lnta_block, measure, model, search  # noqa: E402

LEAK_DBM = -18.0
CHANNEL_EDGE = 2.5e6
LEAK_DELAY = 2.8e-9
# the function bench's SI phase: its code carries the canceller's share of the IM3
IIP3_PHASE = 135
IIP3_CANCELLATION_DB = 20.0
JAMMER_VOLTS = 0.05


def parameters(where, two_tone):
    """Block runs at the corner, each written to its parameter file and read back.

    The LNTA's two-tone run is made only with two_tone, for the IIP3, and its parameter file
    lacks the intermodulation section without it.
    """
    core = core_block.run(where / "core")
    core_block.write(where / "core.npz", core)
    lnta = lnta_block.block_parameters(where / "lnta", core["frequencies"], two_tone=two_tone)
    lnta_block.write(where / "lnta.json", lnta)
    return model.Model(model.read_transformer(bench.ROOT / "tb" / "transformer.sp"),
                       core_block.read(where / "core.npz"), lnta_block.read(where / "lnta.json"))


def circuit_gains(where, codes):
    """Antenna EMF that each code cancels at 0 dBm into the primary, from the whole circuit."""
    bench.settings_run("model", where, codes)
    gains = {}
    for index, code in enumerate(codes):
        response = search.read_response(where, "setting", index)
        gains[code] = -response.tap / response.leak
    return gains


def agreement_rows(fitted, circuit):
    """Worst of the four quadrants, for each DAC, of the gain and phase errors at 31."""
    codes = model.full_code_codes()
    predicted = dict(zip(codes.values(), fitted.gain(list(codes.values()))))
    errors = {}
    print("DAC  quadrant  circuit              model                error")
    for (dac, quadrant), code in codes.items():
        gain_db, phase_deg = model.agreement(predicted[code], circuit[code])
        errors[(dac, quadrant)] = (gain_db, phase_deg)
        print(f"{dac.upper()}-DAC  Q{quadrant}   "
              f"{measure.dbm(abs(circuit[code]) ** 2 / 400):7.2f} dBm {np.angle(circuit[code], deg=True):7.1f} deg  "
              f"{measure.dbm(abs(predicted[code]) ** 2 / 400):7.2f} dBm {np.angle(predicted[code], deg=True):7.1f} deg  "
              f"{gain_db:+.3f} dB {phase_deg:+.2f} deg")
    figures = {}
    for dac, name in (("r", "rdac"), ("c", "cdac")):
        gain = {f"q{q}": abs(errors[(dac, q)][0]) for q in search.QUADRANTS}
        phase = {f"q{q}": abs(errors[(dac, q)][1]) for q in search.QUADRANTS}
        figures[f"{name}_gain_error_db"] = measure.worst_max(gain)[1]
        figures[f"{name}_phase_error_deg"] = measure.worst_max(phase)[1]
    return figures


def band_rows(fitted):
    """Cancellation at either channel edge, leak delayed, best carrier code, worst SI phase."""
    found = fitted.best_codes(search.PHASES, LEAK_DBM)
    band = {}
    print(f"leak {LEAK_DBM:.0f} dBm, {LEAK_DELAY * 1e9:.1f} ns group delay, channel edges "
          f"+-{CHANNEL_EDGE / 1e6:.1f} MHz")
    for phase, (code, carrier_db) in found.items():
        edges = fitted.band_cancellation(code, phase, LEAK_DBM, LEAK_DELAY, (-CHANNEL_EDGE, CHANNEL_EDGE))
        band[f"{phase}"] = float(np.min(edges))
        print(f"{phase:5d} deg  {str(code):13s} carrier {carrier_db:5.1f} dB, edges "
              f"{edges[0]:5.1f} and {edges[1]:5.1f} dB")
    worst = measure.worst_min(band)
    return {"band_cancellation_db": worst[1]}, found


def noise_rows(fitted):
    celsius = bench.corner()["temp"]
    codes = [search.ZERO] + [search.Code(q, 31, 31) for q in search.QUADRANTS]
    figures = fitted.noise_figure(codes, search.FREQUENCY, celsius)
    print("NF at 2 GHz: code 0 " + f"{figures[0]:.2f} dB, full code "
          + ", ".join(f"Q{code.quadrant} {value:.2f}" for code, value in zip(codes[1:], figures[1:])) + " dB")
    return {"nf_off_db": float(figures[0]), "nf_degradation_db": float(np.max(figures[1:]) - figures[0])}


def match_rows(fitted):
    """Worst S11 from 1.8 to 2.2 GHz at code 0 and at full code in each quadrant."""
    codes = [search.ZERO] + [search.Code(q, 31, 31) for q in search.QUADRANTS]
    worst = {str(code): float(np.max(fitted.antenna_port(code).s_db[:, 0, 0])) for code in codes}
    name, value = measure.worst_max(worst)
    print("S11 worst from 1.8 to 2.2 GHz: " + ", ".join(f"{code} {db:.2f} dB" for code, db in worst.items()))
    return {"s11_max_db": value}


def intermodulation_rows(fitted, where, found):
    """Effective IIP3 gained at 20 dB of cancellation, half duplex, at the code of the -18 dBm leak."""
    code = found[IIP3_PHASE][0]
    blocks = lnta_block.intermodulation_of(fitted.lnta)
    tones = model.HalfDuplex(tx=blocks["tx_frequency"], jammer=blocks["jammer_frequency"])
    cross = core_distortion.cross_modulation(where / "distortion", code, JAMMER_VOLTS)
    lnta, canceller = model.intermodulation_terms(fitted, code, tones, LEAK_DBM, blocks["k"], cross["k"][0])
    gain = float(model.iip3_gain_db(IIP3_CANCELLATION_DB, lnta, canceller))
    print(f"half duplex: TX {tones.tx / 1e9:g} GHz, jammer {tones.jammer / 1e9:g} GHz, IM3 {tones.im3 / 1e9:g} GHz; "
          f"canceller at {code} (SI phase {IIP3_PHASE} deg); IM3 of the canceller over that of the uncancelled "
          f"LNTA {20 * math.log10(canceller / lnta):.1f} dB; IIP3 gain {gain:.2f} dB at "
          f"{IIP3_CANCELLATION_DB:.0f} dB of cancellation")
    return {"iip3_gain_db": gain}, (lnta, canceller, code)


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C, {bench.models()}")
    where = bench.folder("model")
    # the IIP3 row is held at tt only, and its runs are the longest here
    typical = levels["corner"] == "tt"
    fitted = parameters(where, two_tone=typical)
    circuit = circuit_gains(where / "circuit", list(model.full_code_codes().values()))
    figures = agreement_rows(fitted, circuit)
    band, found = band_rows(fitted)
    figures.update(band)
    figures.update(noise_rows(fitted))
    figures.update(match_rows(fitted))
    if typical:
        figures.update(intermodulation_rows(fitted, where, found)[0])
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return figures


if __name__ == "__main__":
    bench.main(run)
