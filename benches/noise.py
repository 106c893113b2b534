#!/usr/bin/env python3
"""Noise figure at 2 GHz with the canceller at code 0 and at full code in each quadrant."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from microcanceller import bench, measure, search  # noqa: E402
from microcanceller.search import Code  # noqa: E402

SETTINGS = {"off": Code(1, 0, 0), "q1": Code(1, 31, 31), "q2": Code(2, 31, 31),
            "q3": Code(3, 31, 31), "q4": Code(4, 31, 31)}


def check_resistor_noise(where, temp):
    """A lone rppd must give 4kT Re(Z) at the corner, and the antenna resistor 4k 290 K R."""
    noise = measure.read_vectors(where / "check_rppd_noise.txt", ["onoise_spectrum"])["onoise_spectrum"][0]
    impedance = measure.read_vectors(where / "check_rppd_ac.txt", ["v(lone)"], complex_values=True)["v(lone)"][0]
    ratio = noise ** 2 / (4 * measure.BOLTZMANN * (temp + 273.15) * impedance.real)
    cold = measure.read_vectors(where / "check_cold_noise.txt", ["onoise_spectrum"])["onoise_spectrum"][0]
    kelvin = cold ** 2 / (4 * measure.BOLTZMANN * 50.0)
    print(f"lone rppd of {impedance.real:.1f} ohm: noise {ratio:.4f} of 4kT Re(Z); "
          f"antenna resistor noise at {kelvin:.2f} K")
    if abs(ratio - 1) > 0.01:
        raise bench.BenchError(f"rppd noise is {ratio:.3f} of 4kT Re(Z)")
    if abs(kelvin - measure.T0) > 0.5:
        raise bench.BenchError(f"antenna resistor is noisy at {kelvin:.2f} K, not 290 K")
    return ratio, kelvin


def noise_run(where, levels, **values):
    """NF and canceller admittance at each setting, from one .noise run over the settings."""
    for stale in [*where.glob("noise_*.txt"), *where.glob("admittance_*.txt"), *where.glob("check_*.txt"),
                  *where.glob("setting_*.txt")]:
        stale.unlink()
    bench.settings_run("noise", where, list(SETTINGS.values()), PROBED=bench.probed_top(),
                       ANTENNA_DTEMP=f"{measure.T0 - 273.15 - levels['temp']:.4f}", **values)
    ratio, kelvin = check_resistor_noise(where, levels["temp"])
    figure, admittance = {}, {}
    for index, (name, code) in enumerate(SETTINGS.items()):
        table = measure.read_vectors(where / f"noise_{index}.txt", ["inoise_spectrum", "onoise_spectrum"])
        if table["scale"].size != 1 or abs(table["scale"][0] - search.FREQUENCY) > 1:
            raise bench.BenchError(f"noise_{index}.txt is not one point at 2 GHz")
        figure[name] = measure.noise_figure_db(table["inoise_spectrum"][0])
        probe = measure.read_vectors(where / f"admittance_{index}.txt", ["v(inj)", "i(vinj)"],
                                     complex_values=True)
        admittance[name] = measure.admittance(probe["v(inj)"][0], probe["i(vinj)"][0])
        print(f"{name:4s} {str(code):12s} NF {figure[name]:.3f} dB, canceller at inj "
              f"{admittance[name].real * 1e3:.3f} mS + j{admittance[name].imag * 1e3:.3f} mS")
    return figure, admittance, ratio, kelvin


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, vddh {levels['vddh']} V, "
          f"{levels['temp']} C")
    where = bench.folder("noise")
    figure, admittance, ratio, kelvin = noise_run(where, levels)

    # the specification holds the degradation on the schematic; extracted beside it
    paths = bench.schematic_cells(where / "schematic")
    if paths is not None:
        print("with the LNTA and the canceller core as their schematics:")
        schematic, _, _, _ = noise_run(where / "schematic", levels, NETLIST=bench.include_lines(paths),
                                       paths=paths, gates=bench.switch_gates(paths),
                                       supply=bench.lnta_supply(paths))

    full = {name: value for name, value in figure.items() if name != "off"}
    worst, worst_nf = measure.worst_max(full)
    conductance = {name: admittance[name].real * 1e3 for name in full}
    print(f"worst quadrant {worst.upper()}")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    figures = {"nf_off_db": figure["off"]}
    figures.update({f"nf_full_{name}_db": value for name, value in full.items()})
    if paths is None:
        figures["nf_degradation_db"] = worst_nf - figure["off"]
    else:
        figures["nf_degradation_extracted_db"] = worst_nf - figure["off"]
        figures["nf_degradation_db"] = (max(value for name, value in schematic.items() if name != "off")
                                        - schematic["off"])
    figures.update({f"canceller_ms_{name}": value for name, value in conductance.items()})
    figures["canceller_ms"] = measure.worst_max(conductance)[1]
    figures["rppd_noise_ratio"] = ratio
    figures["antenna_resistor_k"] = kelvin
    return figures


if __name__ == "__main__":
    bench.main(run)
