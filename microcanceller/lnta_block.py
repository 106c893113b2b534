"""LNTA block parameters for the circuit model, from ngspice runs at the corner in force."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from microcanceller import bench, measure

# ngspice names its runs by a counter that it prints in full only below a million
MAX_FREQUENCIES = 10000

# test admittances at inj for the noise fit: noiseless resistor and capacitor in parallel, behind
# the deck's 1 uF block (1e12 ohm stands for no resistor)
TEST_RESISTANCES = (50.0, 200.0, 1e12, 100.0, 25.0, 1e12)
TEST_CAPACITANCES = (0.0, 0.0, 1e-12, 2e-12, 0.5e-12, 0.0)
BLOCK_CAPACITANCE = 1e-6
FIT_RESIDUAL = 0.01
CHECK_FREQUENCY = 2e9
CHECK_RESISTANCE = 200.0

# half duplex: TX and jammer from the antenna, IM3 at 2 f_jammer - f_tx
TX_FREQUENCY = 2.00e9
JAMMER_FREQUENCY = 2.05e9
IM3_FREQUENCY = 2 * JAMMER_FREQUENCY - TX_FREQUENCY
TX_DBM = -18.0
JAMMER_DBM = (-25.0, -28.0)
K_AGREEMENT_DB = 0.5

# every tone is a multiple of 50 MHz, so whole 20 ns periods keep them apart
TONE_PERIOD = 20e-9
RF_START = 1e-9
RF_SETTLE = 20e-9
MEASURE_STEP = 5e-12
RESAMPLE_STEP = 1e-12


class BlockError(bench.BenchError):
    pass


# decks

def deck(template, name=None, **values):
    """benches/TEMPLATE.sp with the header, netlist, vdd and the LNTA current expression."""
    base = dict(HEADER=bench.header(name), NETLIST=bench.netlist(), VDD=bench.corner(name)["vdd"],
                CURRENT=bench.current_sum(bench.lnta_supply(instance="xlnta")))
    base.update(values)
    return bench.fill((bench.ROOT / "benches" / f"{template}.sp").read_text(), base)


def frequency_list(frequencies):
    frequencies = measure.checked(frequencies, "frequencies", float, BlockError)
    if np.any(frequencies <= 0):
        raise BlockError("frequencies must be positive")
    if frequencies.size > MAX_FREQUENCIES:
        raise BlockError(f"{frequencies.size} frequencies, at most {MAX_FREQUENCIES}")
    return frequencies


def spelled(values):
    return " ".join(f"{value:.12g}" for value in values)


def read_point(path, names, frequency, complex_values=True):
    """The one row of a wrdata file, which must be at frequency; values by name."""
    table = measure.read_vectors(path, names, complex_values)
    if table["scale"].size != 1 or abs(table["scale"][0] - frequency) > 1e-9 * frequency:
        raise BlockError(f"{Path(path).name} is not one point at {frequency:.12g} Hz")
    return {name: table[name][0] for name in names}


def check_current(current, reference, label):
    try:
        return bench.lnta_check(float(current), reference)
    except bench.BenchError as exc:
        raise BlockError(f"{label}: {exc}") from exc


def clear(where, *patterns):
    for pattern in patterns:
        for stale in where.glob(pattern):
            stale.unlink()


def on_state(where, name, reference):
    """The LNTA current of the on-state reference: the one given, or from its own run."""
    return bench.lnta_reference(where, name) if reference is None else reference


# admittance

def port_matrices(rf, inj):
    """Y and the gain to out from two AC runs, one for each port driven.

    Each run gives both port voltages, so the quiet port need not sit at exactly 0 V: the
    voltages of the two runs form a matrix that is inverted.
    """
    voltage = np.array([[rf["v(rf_in)"], inj["v(rf_in)"]], [rf["v(inj)"], inj["v(inj)"]]])
    # a source's current flows into its + node, so the cell takes the opposite
    current = -np.array([[rf["i(vrf)"], inj["i(vrf)"]], [rf["i(vinj)"], inj["i(vinj)"]]])
    out = np.array([rf["v(out)"], inj["v(out)"]])
    if abs(np.linalg.det(voltage)) < 1e-6 * np.max(np.abs(voltage)) ** 2:
        raise BlockError("the port voltages of the two runs are not independent")
    inverse = np.linalg.inv(voltage)
    return current @ inverse, out @ inverse


def admittance(where, frequencies, name=None, reference=None):
    """Y of the LNTA cell between rf_in (0) and inj (1), and v(out) per volt at each port."""
    where = Path(where)
    frequencies = frequency_list(frequencies)
    reference = on_state(where, name, reference)
    clear(where, "rf_*.txt", "inj_*.txt")
    bench.run(deck("lnta_admittance", name, FREQUENCIES=spelled(frequencies)), where, "lnta_admittance")

    names = ["v(rf_in)", "v(inj)", "v(out)", "i(vrf)", "i(vinj)"]
    y = np.zeros((frequencies.size, 2, 2), complex)
    out = np.zeros((frequencies.size, 2), complex)
    for index, frequency in enumerate(frequencies):
        runs = {}
        for port in ("rf", "inj"):
            runs[port] = read_point(where / f"{port}_{index}.txt", names, frequency)
            path = where / f"{port}_current_{index}.txt"
            current = read_point(path, ["lnta_current"], frequency, complex_values=False)["lnta_current"]
            check_current(current, reference, path.name)
        y[index], out[index] = port_matrices(runs["rf"], runs["inj"])
    return dict(frequencies=frequencies, y=y, out=out)


# noise

def test_admittance(resistance, capacitance, frequency):
    """Admittance at inj of a test resistor and capacitor behind the block capacitor."""
    omega = 2 * math.pi * frequency
    element = 1 / resistance + 1j * omega * capacitance
    return 1 / (1 / element + 1 / (1j * omega * BLOCK_CAPACITANCE))


def noise_fit(admittances, densities):
    """(current, voltage, correlation, residual) at one frequency from N(Y) at known admittances.

    N(Y) = current + |Y|^2 voltage + 2 Re(conj(Y) correlation) is linear in four real unknowns.
    The columns are scaled, because current and voltage lie some three decades apart, and each
    row is weighted by 1/N, so that the residual is relative.
    """
    admittances = measure.checked(admittances, "admittances", complex, BlockError)
    densities = measure.checked(densities, "noise densities", float, BlockError, admittances.size)
    if admittances.size < 5:
        raise BlockError(f"noise fit: {admittances.size} admittances, want 5 or more")
    if np.any(densities <= 0):
        raise BlockError("noise fit: a noise density is not positive")
    matrix = np.column_stack([np.ones(admittances.size), np.abs(admittances) ** 2,
                              2 * admittances.real, 2 * admittances.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise BlockError("noise fit: the admittances do not separate the four parameters")
    weighted = matrix / scale / densities[:, None]
    solution, _, rank, _ = np.linalg.lstsq(weighted, np.ones(densities.size), rcond=None)
    if rank < 4:
        raise BlockError("noise fit: the admittances do not separate the four parameters")
    current, voltage, real, imaginary = solution / scale
    residual = float(np.max(np.abs(weighted @ solution - 1)))
    if residual > FIT_RESIDUAL:
        raise BlockError(f"noise fit: residual {residual:.3%} of N")
    if current < 0 or voltage < 0:
        raise BlockError(f"noise fit: |i_n|^2 {current:.4g} A^2/Hz, |e_n|^2 {voltage:.4g} V^2/Hz")
    correlation = complex(real, imaginary)
    # a coefficient over 1 would make N negative for some admittance
    if abs(correlation) ** 2 > (1 + FIT_RESIDUAL) * current * voltage:
        raise BlockError(f"noise fit: correlation coefficient {abs(correlation) / math.sqrt(current * voltage):.3f}")
    return float(current), float(voltage), correlation, residual


def noise_density(noise_parameters, admittance_value, index=0):
    """N(Y) in A^2/Hz from fitted parameters, at their frequency number index."""
    value = complex(admittance_value)
    return float(noise_parameters["current"][index] + abs(value) ** 2 * noise_parameters["voltage"][index]
                 + 2 * (value.conjugate() * noise_parameters["correlation"][index]).real)


def check_resistor_noise(where, temp):
    """The noisy=0 resistor silent after alter, and a lone rppd at 4kT Re(Z) of the corner."""
    thermal = 4 * measure.BOLTZMANN * (temp + 273.15)
    quiet = read_point(where / "check_quiet.txt", ["onoise_spectrum", "quiet_resistance"], CHECK_FREQUENCY,
                       complex_values=False)
    if quiet["quiet_resistance"] != CHECK_RESISTANCE:
        raise BlockError(f"alter left the noisy=0 resistor at {quiet['quiet_resistance']:.6g} ohm")
    if quiet["onoise_spectrum"] ** 2 > 1e-6 * thermal * CHECK_RESISTANCE:
        raise BlockError(f"resistor with noisy=0 makes {quiet['onoise_spectrum']:.3g} V/sqrt(Hz)")
    noise_value = read_point(where / "check_lone_noise.txt", ["onoise_spectrum"], CHECK_FREQUENCY,
                             complex_values=False)["onoise_spectrum"]
    impedance = read_point(where / "check_lone_ac.txt", ["v(lone)"], CHECK_FREQUENCY)["v(lone)"]
    ratio = noise_value ** 2 / (thermal * impedance.real)
    if abs(ratio - 1) > 0.01:
        raise BlockError(f"lone rppd makes {ratio:.4f} of 4kT Re(Z) at {temp} C")
    return ratio


def noise(where, frequencies, name=None, reference=None):
    """Noise parameters of the LNTA block at inj, with a noiseless antenna on rf_in."""
    where = Path(where)
    frequencies = frequency_list(frequencies)
    reference = on_state(where, name, reference)
    clear(where, "noise_*.txt", "check_*.txt")
    bench.run(deck("lnta_noise", name, FREQUENCIES=spelled(frequencies), RESISTANCES=spelled(TEST_RESISTANCES),
                   CAPACITANCES=spelled(TEST_CAPACITANCES), CHECK_FREQUENCY=f"{CHECK_FREQUENCY:.12g}"),
              where, "lnta_noise")
    check_resistor_noise(where, bench.corner(name)["temp"])

    names = ["inoise_spectrum", "test_resistance", "test_capacitance", "lnta_current"]
    count = len(TEST_RESISTANCES)
    result = dict(frequencies=frequencies, current=np.zeros(frequencies.size),
                  voltage=np.zeros(frequencies.size), correlation=np.zeros(frequencies.size, complex))
    worst = 0.0
    for index, frequency in enumerate(frequencies):
        admittances, densities = [], []
        for test in range(count):
            path = where / f"noise_{index * count + test}.txt"
            point = read_point(path, names, frequency, complex_values=False)
            check_current(point["lnta_current"], reference, path.name)
            resistance, capacitance = point["test_resistance"], point["test_capacitance"]
            if not (math.isclose(resistance, TEST_RESISTANCES[test], rel_tol=1e-6)
                    and math.isclose(capacitance, TEST_CAPACITANCES[test], rel_tol=1e-6, abs_tol=1e-18)):
                raise BlockError(f"{path.name}: test element {resistance:.6g} ohm and {capacitance:.6g} F, "
                                 f"not test {test}")
            admittances.append(test_admittance(resistance, capacitance, frequency))
            # a current source as the input makes inoise a current
            densities.append(point["inoise_spectrum"] ** 2)
        fit = noise_fit(admittances, densities)
        result["current"][index], result["voltage"][index], result["correlation"][index] = fit[:3]
        worst = max(worst, fit[3])
    result["fit_residual"] = worst
    return result


# intermodulation

def project(time, values, frequencies, start, stop, step=RESAMPLE_STEP):
    """Phasors A (v = Re(A exp(j w t)), A the mean at 0 Hz) by Fourier projection over start..stop.

    The samples are resampled on a uniform grid by a cubic spline. The window must hold whole
    periods of every frequency, so that the other tones on the same 1/window grid fall out.
    """
    time = measure.checked(time, "time", float, BlockError)
    values = measure.checked(values, "values", float, BlockError, time.size)
    if np.any(np.diff(time) <= 0):
        raise BlockError("projection: time is not increasing")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise BlockError(f"projection: window {start:.6g} to {stop:.6g} s is not inside the record")
    length = stop - start
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2 or np.max(np.diff(np.concatenate([[start], inside, [stop]]))) > length / 100:
        raise BlockError("projection: too few samples in the window")
    points = int(round(length / step))
    grid = start + np.arange(points) * (length / points)
    keep = slice(max(np.searchsorted(time, start) - 3, 0), np.searchsorted(time, stop) + 3)
    sampled = CubicSpline(time[keep], values[keep])(grid)
    phasors = []
    for frequency in frequencies:
        periods = frequency * length
        if frequency < 0 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise BlockError(f"projection: {periods:.6g} periods of {frequency:.6g} Hz in the window")
        if frequency * step > 0.1:
            raise BlockError(f"projection: {frequency:.6g} Hz is too fast for a {step:.3g} s grid")
        share = 1 if frequency == 0 else 2
        phasors.append(complex(share * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid))))
    return phasors


def third_order(im3, tx, jammer):
    """k = IM3 / (V_j^2 conj(V_tx)): a cubic term puts 2 phi_j - phi_tx on the IM3 at 2 w_j - w_tx."""
    values = measure.checked([im3, tx, jammer], "IM3, TX and jammer phasors", complex, BlockError, 3)
    if not (abs(values[1]) > 0 and abs(values[2]) > 0):
        raise BlockError("third order: no TX or jammer tone")
    return complex(values[0] / (values[2] ** 2 * values[1].conjugate()))


def intermodulation_run(where, name, tag, jammer_dbm, reference):
    """One transient: the tones at inj, IM3 at out, k and the small-signal gain at IM3."""
    window = (RF_START + RF_SETTLE, RF_START + RF_SETTLE + TONE_PERIOD)
    clear(where, f"{tag}_*.txt")
    text = deck("lnta_intermod", name, TAG=tag,
                TX_AMPLITUDE=f"{measure.source_amplitude(TX_DBM):.9g}", TX_FREQUENCY=f"{TX_FREQUENCY:.12g}",
                JAMMER_AMPLITUDE=f"{measure.source_amplitude(jammer_dbm):.9g}",
                JAMMER_FREQUENCY=f"{JAMMER_FREQUENCY:.12g}", PRODUCT_FREQUENCY=f"{IM3_FREQUENCY:.12g}",
                START=f"{RF_START:.6g}", STEP=f"{MEASURE_STEP:.6g}", STOP=f"{window[1]:.12g}",
                TICKS=bench.ticks(window[0], window[1], MEASURE_STEP))
    bench.run(text, where, f"lnta_intermod_{tag}")

    gain = read_point(where / f"{tag}_gain.txt", ["v(inj)", "v(out)"], IM3_FREQUENCY)
    path = where / f"{tag}_gain_current.txt"
    current = read_point(path, ["lnta_current"], IM3_FREQUENCY, complex_values=False)["lnta_current"]
    check_current(current, reference, path.name)
    if abs(gain["v(inj)"]) == 0:
        raise BlockError("no small-signal voltage at inj")

    table = measure.read_vectors(where / f"{tag}_tones.txt", ["v(inj)", "v(out)", "i(vlnta)"])
    time = table["scale"]
    check_current(np.interp(RF_START, time, table["i(vlnta)"]), reference, f"{tag}, before the tones")
    # under the tones the supply current swings, so its mean is checked
    check_current(project(time, table["i(vlnta)"], (0.0,), *window)[0].real, reference, f"{tag}, under the tones")
    steps = np.diff(time[(time >= window[0]) & (time <= window[1])])
    if steps.size == 0 or steps.max() > MEASURE_STEP * (1 + 1e-6):
        raise BlockError(f"{tag}: time steps over {MEASURE_STEP:.3g} s in the measured window")
    tx, jammer = project(time, table["v(inj)"], (TX_FREQUENCY, JAMMER_FREQUENCY), *window)
    im3, = project(time, table["v(out)"], (IM3_FREQUENCY,), *window)
    return dict(tx=tx, jammer=jammer, im3=im3, k=third_order(im3, tx, jammer),
                gain=complex(gain["v(out)"] / gain["v(inj)"]))


def intermodulation(where, name=None, reference=None):
    """Third-order coefficient of the LNTA block at 2 f_j - f_tx, referred to the tones at inj.

    A second transient with the jammer 3 dB lower must give the same k within K_AGREEMENT_DB,
    or the levels are outside the weakly nonlinear range.
    """
    where = Path(where)
    reference = on_state(where, name, reference)
    runs = [intermodulation_run(where, name, f"jammer{index}", level, reference)
            for index, level in enumerate(JAMMER_DBM)]
    spread = 20 * math.log10(abs(runs[0]["k"]) / abs(runs[1]["k"]))
    if abs(spread) > K_AGREEMENT_DB:
        raise BlockError(f"k moves by {spread:.2f} dB with the jammer {JAMMER_DBM[0] - JAMMER_DBM[1]:g} dB "
                         f"lower, so the tones are not in the weakly nonlinear range")
    first = runs[0]
    return dict(k=first["k"], k_lower_jammer=runs[1]["k"], k_spread_db=spread,
                tx_frequency=TX_FREQUENCY, jammer_frequency=JAMMER_FREQUENCY, im3_frequency=IM3_FREQUENCY,
                tx_dbm=TX_DBM, jammer_dbm=JAMMER_DBM[0], jammer_lower_dbm=JAMMER_DBM[1],
                tx=first["tx"], jammer=first["jammer"], im3=first["im3"], gain=first["gain"])


# all three

def block_parameters(where, frequencies, name=None, two_tone=True):
    """Admittance, noise and, with two_tone, intermodulation at the corner, with one reference run
    for all three."""
    where = Path(where)
    reference = bench.lnta_reference(where, name)
    found = dict(corner=bench.corner(name)["corner"], reference_current=reference,
                 admittance=admittance(where, frequencies, name, reference),
                 noise=noise(where, frequencies, name, reference))
    if two_tone:
        found["intermodulation"] = intermodulation(where, name, reference)
    return found


# parameter file

# kind and shape of every entry; F is the number of frequencies of its section
SCHEMA = {
    "admittance": {"frequencies": (float, ("F",)), "y": (complex, ("F", 2, 2)), "out": (complex, ("F", 2))},
    "noise": {"frequencies": (float, ("F",)), "current": (float, ("F",)), "voltage": (float, ("F",)),
              "correlation": (complex, ("F",)), "fit_residual": (float, ())},
    "intermodulation": {"k": (complex, ()), "k_lower_jammer": (complex, ()), "k_spread_db": (float, ()),
                        "tx_frequency": (float, ()), "jammer_frequency": (float, ()),
                        "im3_frequency": (float, ()), "tx_dbm": (float, ()), "jammer_dbm": (float, ()),
                        "jammer_lower_dbm": (float, ()), "tx": (complex, ()), "jammer": (complex, ()),
                        "im3": (complex, ()), "gain": (complex, ())},
}
# a file made without the two-tone run has no intermodulation section; a section that is there is
# checked in full
OPTIONAL = ("intermodulation",)


def _numbers(value, complex_allowed):
    """True when value is a number or nested lists of numbers; a bool or a string is not one."""
    if isinstance(value, (list, tuple)):
        return all(_numbers(item, complex_allowed) for item in value)
    if isinstance(value, np.ndarray):
        return value.dtype.kind in ("iufc" if complex_allowed else "iuf")
    if isinstance(value, (bool, np.bool_)):
        return False
    kinds = (int, float, np.integer, np.floating) + ((complex, np.complexfloating) if complex_allowed else ())
    return isinstance(value, kinds)


def _array(value, kind, shape, label, lengths, stored):
    """value as a checked array of kind and shape; a stored complex value is [re, im]."""
    if not _numbers(value, not stored):
        raise BlockError(f"{label}: not numbers")
    try:
        array = np.asarray(value, dtype=float if stored else complex)
    except (TypeError, ValueError) as exc:
        raise BlockError(f"{label}: not numbers") from exc
    if stored and kind is complex:
        if array.ndim == 0 or array.shape[-1] != 2:
            raise BlockError(f"{label}: a complex value must be [re, im]")
        array = array[..., 0] + 1j * array[..., 1]
    if kind is float and np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise BlockError(f"{label}: complex, want real")
        array = array.real
    if array.ndim != len(shape):
        raise BlockError(f"{label}: shape {array.shape}, want {shape}")
    for size, want in zip(array.shape, shape):
        if isinstance(want, str):
            want = lengths.setdefault(want, size)
        if size != want:
            raise BlockError(f"{label}: shape {array.shape}, want {shape} with F = {lengths.get('F')}")
    if array.size == 0:
        raise BlockError(f"{label}: empty")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{label}: not finite")
    return array


def checked_parameters(parameters, stored=False):
    """Every entry of the schema, checked: arrays, and scalars as float or complex."""
    if not isinstance(parameters, dict):
        raise BlockError("parameters: not a mapping")
    if not isinstance(parameters.get("corner"), str) or not parameters["corner"]:
        raise BlockError("parameters: no corner name")
    if "reference_current" not in parameters:
        raise BlockError("parameters: no reference_current")
    result = dict(corner=parameters["corner"],
                  reference_current=float(_array(parameters["reference_current"], float, (),
                                                 "reference_current", {}, stored)))
    for section, keys in SCHEMA.items():
        if section in OPTIONAL and section not in parameters:
            continue
        given = parameters.get(section)
        if not isinstance(given, dict):
            raise BlockError(f"parameters: no {section}")
        lengths, result[section] = {}, {}
        for key, (kind, shape) in keys.items():
            if key not in given:
                raise BlockError(f"{section}: no {key}")
            array = _array(given[key], kind, shape, f"{section}.{key}", lengths, stored)
            result[section][key] = array if shape else (complex(array) if kind is complex else float(array))
    return result


def _stored(value):
    array = np.asarray(value)
    if np.iscomplexobj(array):
        array = np.stack([array.real, array.imag], axis=-1)
    return array.tolist()


def write(path, parameters):
    """The parameter file in JSON, complex numbers as [re, im], checked before it is written."""
    checked = checked_parameters(parameters)
    data = dict(corner=checked["corner"], reference_current=checked["reference_current"])
    for section, keys in SCHEMA.items():
        if section in checked:
            data[section] = {key: _stored(checked[section][key]) for key in keys}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read(path):
    """The parameters of a file made by write; a missing file or key, a wrong shape or type and a
    value that is not finite are errors."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise BlockError(f"{path}: not JSON") from exc
    try:
        return checked_parameters(data, stored=True)
    except BlockError as exc:
        raise BlockError(f"{path}: {exc}") from exc


def intermodulation_of(parameters):
    """The intermodulation section of read parameters; a file made without the two-tone run fails."""
    section = parameters.get("intermodulation") if isinstance(parameters, dict) else None
    if section is None:
        corner = parameters.get("corner", "?") if isinstance(parameters, dict) else "?"
        raise BlockError(f"the LNTA parameters of {corner} have no intermodulation section, "
                         f"because the two-tone run was not made")
    return section
