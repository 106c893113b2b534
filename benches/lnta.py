#!/usr/bin/env python3
"""The LNTA alone with its bias: noise figure, input capacitance and MIM bottom plates, drawn against schematic."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from design.devices import cmim_bottom  # noqa: E402
from microcanceller import bench, extracted, measure  # noqa: E402
import noise  # noqa: E402

NOISE_FREQUENCY = 2e9
PORT_FREQUENCY = 2.2e9
RAMP = (0.1e-6, 1.1e-6)
STOP, EARLY = 6e-6, 5e-6
SETTLED = 2e-3
DRAWN = bench.ROOT / "build" / "extracted" / "lnta_merged.spice"
SCHEMATIC = bench.ROOT / "spice" / "lnta.sp"
NEIGHBOURS = (bench.ROOT / "spice" / "bias.sp", bench.ROOT / "tb" / "mixer.sp")


def drawn_netlist():
    """The extracted LNTA: signoff's, or the one that make extracted writes."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else DRAWN
    if not path.is_file():
        raise bench.BenchError(f"missing {path}; make extracted writes it")
    if "lnta" not in bench.subcircuits([path]):
        raise bench.BenchError(f"{path} holds no lnta subcircuit")
    return path


def read_reference(log):
    """The LNTA supply current at the end of the power-up, once it has stopped moving."""
    values = {}
    for name in ("reference_early", "reference_final"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise bench.BenchError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError as exc:
            raise bench.BenchError(f"{name} = {found[0]!r}") from exc
    final, early = values["reference_final"], values["reference_early"]
    if not final > 0:
        raise bench.BenchError(f"LNTA supply current {final!r} after power-up")
    if abs(early - final) > SETTLED * final:
        raise bench.BenchError(f"LNTA current still moving: {early * 1e3:.5g} mA at {EARLY * 1e6:g} us, "
                               f"{final * 1e3:.5g} mA at {STOP * 1e6:g} us")
    return final


def current(path, reference):
    """Check the LNTA current that a small-signal run wrote against the power-up reference."""
    table = measure.read_vectors(path, [bench.LNTA_CURRENT])
    try:
        return bench.lnta_check(float(table[bench.LNTA_CURRENT][0]), reference)
    except bench.BenchError as exc:
        raise bench.BenchError(f"{path.name}: {exc}") from exc


def point(path, names, frequency):
    table = measure.read_vectors(path, names, complex_values=True)
    if table["scale"].size != 1 or abs(table["scale"][0] - frequency) > 1:
        raise bench.BenchError(f"{path.name} is not one point at {frequency:g} Hz")
    return [table[name][0] for name in names]


def simulate(where, lnta, levels):
    """Noise figure, the pi network between rf_in and inj and the on-state current of one LNTA."""
    where.mkdir(parents=True, exist_ok=True)
    for stale in [*where.glob("*.txt")]:
        stale.unlink()
    files = [lnta, *NEIGHBOURS]
    supply = bench.lnta_supply(files, instance="xlnta")
    text = bench.fill((bench.ROOT / "benches" / "lnta.sp").read_text(), dict(
        HEADER=bench.header(), NETLIST=bench.include_lines(files), VDD=levels["vdd"],
        RAMP_START=f"{RAMP[0]:g}", RAMP_END=f"{RAMP[1]:g}", STOP=f"{STOP:g}", EARLY=f"{EARLY:g}",
        ANTENNA_DTEMP=f"{measure.T0 - 273.15 - levels['temp']:.4f}", CURRENT=bench.current_sum(supply),
        NOISE_FREQUENCY=f"{NOISE_FREQUENCY:g}", PORT_FREQUENCY=f"{PORT_FREQUENCY:g}"))
    reference = read_reference(bench.run(text, where, "lnta"))
    ratio, kelvin = noise.check_resistor_noise(where, levels["temp"])
    for name in ("noise_current.txt", "port_rf_current.txt", "port_inj_current.txt"):
        current(where / name, reference)

    table = measure.read_vectors(where / "noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    if table["scale"].size != 1 or abs(table["scale"][0] - NOISE_FREQUENCY) > 1:
        raise bench.BenchError("noise.txt is not one point at 2 GHz")
    figure = measure.noise_figure_db(table["inoise_spectrum"][0])

    # each column holds the port voltages for one unit current
    rf = point(where / "port_rf.txt", ["v(rf_in)", "v(inj)"], PORT_FREQUENCY)
    inj = point(where / "port_inj.txt", ["v(rf_in)", "v(inj)"], PORT_FREQUENCY)
    series, at_rf, at_inj = measure.pi_network([[rf[0], inj[0]], [rf[1], inj[1]]])
    omega = 2 * math.pi * PORT_FREQUENCY
    return dict(nf_db=figure, input_ff=at_inj.imag / omega * 1e15, input_ms=at_inj.real * 1e3,
                series_pf=series.imag / omega * 1e12, rf_in_ff=at_rf.imag / omega * 1e15,
                lnta_ma=reference * 1e3, rppd_noise_ratio=ratio, antenna_resistor_k=kelvin)


def bare(path, where):
    """A copy of an LNTA netlist without its parasitic capacitors: Magic's C cards, or the
    schematic's wire estimates."""
    kept, dropped = [], 0
    for card in extracted.cards(Path(path).read_text()):
        fields = card.split()
        if fields and (fields[0][0] in "cC" or (fields[0][0] in "xX" and "cparasitic" in fields)):
            dropped += 1
            continue
        kept.append(card)
    if not dropped:
        raise bench.BenchError(f"{Path(path).name} has no parasitic capacitors")
    where.mkdir(parents=True, exist_ok=True)
    copy = where / f"{Path(path).stem}_bare.sp"
    copy.write_text("\n".join(kept) + "\n")
    return copy


def plate_ratios(path):
    """Capacitance to vss on each MIM bottom-plate net over the oxide estimate of its plates."""
    found = {}
    for net, (farad, mims) in extracted.plates(Path(path).read_text(), "lnta").items():
        estimate = sum(cmim_bottom(width * 1e6, length * 1e6) for _, width, length in mims)
        if not estimate > 0:
            raise bench.BenchError(f"{net}: no MIM area")
        found[net] = (farad, estimate)
    if "rf_in" not in found:
        raise bench.BenchError(f"{Path(path).name}: no MIM bottom plate on rf_in")
    return found


def run():
    levels = bench.corner()
    print(f"corner {levels['corner']}, vdd {levels['vdd']} V, {levels['temp']} C, {bench.models()}")
    where = bench.folder("lnta")
    drawn = drawn_netlist()
    results = {}
    netlists = (("drawn", drawn), ("drawn_bare", bare(drawn, where)),
                ("schematic", SCHEMATIC), ("schematic_bare", bare(SCHEMATIC, where)))
    for label, path in netlists:
        results[label] = simulate(where / label, path, levels)
        result = results[label]
        print(f"{label:14s} LNTA {result['lnta_ma']:.3f} mA, NF {result['nf_db']:.3f} dB; "
              f"at {PORT_FREQUENCY / 1e9:g} GHz Cin {result['series_pf']:.3f} pF, rf_in shunt "
              f"{result['rf_in_ff']:.1f} fF, amplifier input {result['input_ff']:.1f} fF "
              f"+ {result['input_ms']:.2f} mS")
    plates = plate_ratios(drawn)
    for net, (farad, estimate) in sorted(plates.items()):
        print(f"bottom plates on {net}: {farad * 1e15:.1f} fF to vss extracted, "
              f"{estimate * 1e15:.1f} fF by the oxide estimate ({farad / estimate:.2f})")
    drawn_result, schematic = results["drawn"], results["schematic"]
    # the extraction writes pre_layout=0, which takes the kit's own estimate of the layout out of
    # every MOS; each netlist's wiring is therefore read against the same netlist without it
    wiring = drawn_result["input_ff"] - results["drawn_bare"]["input_ff"]
    wiring_schematic = schematic["input_ff"] - results["schematic_bare"]["input_ff"]
    print(f"input capacitance added by the wiring: {wiring:.1f} fF drawn, {wiring_schematic:.1f} fF "
          f"estimated in the schematic")
    print(f"CPU {bench.cpu_seconds():.0f} s")
    return {
        "nf_db": drawn_result["nf_db"],
        "nf_schematic_db": schematic["nf_db"],
        "nf_added_db": drawn_result["nf_db"] - schematic["nf_db"],
        "input_ff": drawn_result["input_ff"],
        "input_schematic_ff": schematic["input_ff"],
        "input_added_ff": drawn_result["input_ff"] - schematic["input_ff"],
        "wiring_ff": wiring,
        "wiring_schematic_ff": wiring_schematic,
        "wiring_added_ff": wiring - wiring_schematic,
        "rf_in_shunt_ff": drawn_result["rf_in_ff"],
        "plate_ratio": min(farad / estimate for farad, estimate in plates.values()),
        "lnta_ma": drawn_result["lnta_ma"],
        "rppd_noise_ratio": drawn_result["rppd_noise_ratio"],
        "antenna_resistor_k": drawn_result["antenna_resistor_k"],
    }


if __name__ == "__main__":
    bench.main(run)
