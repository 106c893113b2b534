"""Measurements on ngspice results: tones, noise figure, S11, compression and worst cases."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T0 = 290.0

# residual against the leak when the cancelling current has dropped by 1 dB
COMPRESSED = 1.0 - 10 ** (-1 / 20)


class MeasureError(ValueError):
    pass


class NotReached(MeasureError):
    """The sweep ended before the residual reached its threshold."""


def checked(values, name, kind, error, length=None):
    """A finite, non-empty 1-D array of kind (float, or complex, where a lone number is taken too)."""
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as exc:
        raise error(f"{name}: not numbers") from exc
    if kind is complex:
        array = np.atleast_1d(array)
    if array.ndim != 1 or array.size == 0:
        raise error(f"{name}: want a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise error(f"{name}: not finite")
    if length is not None and array.size != length:
        raise error(f"{name}: {array.size} values, want {length}")
    return array


def _real(values, name, length=None):
    return checked(values, name, float, MeasureError, length)


def _complex(values, name, length=None):
    return checked(values, name, complex, MeasureError, length)


# wrdata files

def read_vectors(path, names, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name exactly the scale and then names, in order (a complex vector takes two
    columns, real and imaginary). Returns a dict with the scale under "scale".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    width = 2 if complex_values else 1
    header = lines[0].split()
    wanted = [name.lower() for name in names for _ in range(width)]
    if [name.lower() for name in header[1:]] != wanted:
        raise MeasureError(f"{path}: columns {header}, want {names}")
    columns = 1 + width * len(names)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, want {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: not a number") from exc
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: not finite")
    result = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        start = 1 + width * index
        if complex_values:
            result[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            result[name] = table[:, start]
    return result


# powers and levels

def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts} W is not positive")
    return 10 * math.log10(watts / 1e-3)


def source_amplitude(available_dbm, resistance=50.0):
    """Peak EMF of a source of this resistance with this available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (available_dbm / 10))


def delivered_power(voltage, current):
    """Average power into a port from peak phasors, current flowing into the port."""
    voltage = _complex(voltage, "voltage")
    current = _complex(current, "current", voltage.size)
    power = 0.5 * np.real(voltage * np.conj(current))
    return power if power.size > 1 else float(power[0])


# single tone in a transient

def tone(time, values, frequency, periods=4, points=64, harmonics=3):
    """Complex amplitude A of the tone at frequency, v = Re(A exp(j w t)), over the last periods.

    The window is a whole number of periods ending at the last sample. Samples are resampled on
    a uniform grid, and an offset, a slope and the harmonics are fitted with the tone so that a
    settling supply or bias does not leak into it. The fit is weighted by a Hann window, which
    keeps a tone at another multiple of 1/window out of the slope and so out of the result.
    """
    time = _real(time, "time")
    values = _real(values, "values", time.size)
    if not frequency > 0 or periods < 1:
        raise MeasureError("tone: frequency and periods must be positive")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tone: time is not increasing")
    length = periods / frequency
    start = time[-1] - length
    if start < time[0]:
        raise MeasureError(f"tone: {periods} periods do not fit in the record")
    inside = np.count_nonzero(time >= start)
    if inside < 8 * periods:
        raise MeasureError(f"tone: {inside} samples in {periods} periods, too few")

    keep = max(np.searchsorted(time, start) - 3, 0)
    spline = CubicSpline(time[keep:], values[keep:])
    grid = start + np.arange(periods * points) * (length / (periods * points))
    sampled = spline(grid)

    omega = 2 * math.pi * frequency
    middle = grid - (start + length / 2)
    columns = [np.ones_like(grid), middle / length]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * grid), np.sin(order * omega * grid)]
    weight = np.sin(math.pi * np.arange(grid.size) / grid.size)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns) * weight[:, None], sampled * weight,
                                   rcond=None)
    return complex(solution[2], -solution[3])


def residual_gap_pct(tone, predicted, leak):
    """How far a transient tone is from its AC prediction, in per cent of the leak.

    tone is a cosine phasor, as tone() gives it; predicted and leak are phasors against sine
    sources (ngspice's sin), as the AC search gives them, so they turn by -90 degrees first.
    """
    values = _complex([tone, predicted, leak], "tone, prediction and leak", 3)
    if not abs(values[2]) > 0:
        raise MeasureError("residual gap: no leak")
    return float(100 * abs(values[0] - (-1j) * values[1]) / abs(values[2]))


def cancellation_db(reference, residual):
    """20 log of the reference amplitude over the residual amplitude."""
    reference, residual = abs(complex(reference)), abs(complex(residual))
    if not (reference > 0 and residual > 0) or not (math.isfinite(reference) and math.isfinite(residual)):
        raise MeasureError(f"cancellation: amplitudes {reference}, {residual}")
    return 20 * math.log10(reference / residual)


# noise

def noise_figure_db(input_noise, source_resistance=50.0):
    """Noise figure from the input-referred noise density in V/sqrt(Hz).

    The density is referred to the EMF of a source whose own resistance is noisy at 290 K, as
    ngspice's inoise_spectrum is, so the source's share is 4 k T0 Rs.
    """
    noise = _real(np.atleast_1d(input_noise), "input noise")
    if np.any(noise <= 0) or not source_resistance > 0:
        raise MeasureError("noise figure: noise density and source resistance must be positive")
    figure = 10 * np.log10(noise ** 2 / (4 * BOLTZMANN * T0 * source_resistance))
    return figure if figure.size > 1 else float(figure[0])


def resistor_noise(resistance, celsius):
    """Open-circuit noise density of a resistor, V/sqrt(Hz)."""
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance}")
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)


# match

def s11_db(voltage, current, reference=50.0):
    """S11 in dB from port voltage and current phasors, current flowing into the port."""
    voltage = _complex(voltage, "voltage")
    current = _complex(current, "current", voltage.size)
    incident = voltage + reference * current
    if np.any(incident == 0):
        raise MeasureError("s11: no incident wave")
    gamma = np.abs((voltage - reference * current) / incident)
    with np.errstate(divide="ignore"):
        result = 20 * np.log10(gamma)
    return result if result.size > 1 else float(result[0])


def admittance(voltage, current):
    """Admittance of a node, from its voltage and the current into it."""
    voltage = _complex(voltage, "voltage")
    current = _complex(current, "current", voltage.size)
    if np.any(voltage == 0):
        raise MeasureError("admittance: zero voltage")
    result = current / voltage
    return result if result.size > 1 else complex(result[0])


def pi_network(impedance, tolerance=0.01):
    """Series admittance and the two shunt admittances of a two-port from its Z matrix.

    Both ports are driven by currents, so neither needs a DC path of its own. The pi model holds
    only for a reciprocal two-port, so Y12 and Y21 must agree within tolerance of their size;
    the shunt at each port takes their mean.
    """
    z = np.asarray(impedance, dtype=complex)
    if z.shape != (2, 2) or not np.all(np.isfinite(z)):
        raise MeasureError("pi network: want a finite 2 x 2 impedance matrix")
    if abs(np.linalg.det(z)) <= 1e-12 * np.max(np.abs(z)) ** 2:
        raise MeasureError("pi network: the impedance matrix is singular")
    y = np.linalg.inv(z)
    transfer = (y[0, 1] + y[1, 0]) / 2
    if abs(y[0, 1] - y[1, 0]) > tolerance * abs(transfer):
        raise MeasureError(f"pi network: Y12 {y[0, 1]:.4g} and Y21 {y[1, 0]:.4g} differ")
    return complex(-transfer), complex(y[0, 0] + transfer), complex(y[1, 1] + transfer)


def capacitance_pf(voltage, current, frequency):
    """Capacitance in pF that a node shows at one frequency, from its voltage and the current
    into it; an inductive node gives a negative value."""
    frequency = _real(np.atleast_1d(frequency), "frequency", 1)[0]
    if frequency <= 0:
        raise MeasureError(f"capacitance: frequency {frequency}")
    node = admittance(voltage, current)
    if not isinstance(node, complex):
        raise MeasureError("capacitance: want one voltage and one current")
    return node.imag / (2 * math.pi * frequency) * 1e12


# compression

def compression_point(tap_dbm, residual, leak, threshold=COMPRESSED):
    """Tap power at which residual over leak first reaches threshold, interpolated in dB.

    Raises NotReached when the last step stays below it, and MeasureError when the first step
    is already above it.
    """
    tap_dbm = _real(tap_dbm, "tap power")
    residual = _real(residual, "residual", tap_dbm.size)
    leak = _real(leak, "leak", tap_dbm.size)
    if np.any(np.diff(tap_dbm) <= 0):
        raise MeasureError("compression: tap power is not rising")
    if np.any(leak <= 0) or np.any(residual < 0):
        raise MeasureError("compression: leak must be positive, residual not negative")
    ratio = residual / leak
    above = np.nonzero(ratio >= threshold)[0]
    if above.size == 0:
        raise NotReached(f"compression: residual {ratio.max():.3f} of the leak at most, "
                         f"up to {tap_dbm[-1]:g} dBm")
    first = above[0]
    if first == 0:
        raise MeasureError(f"compression: residual {ratio[0]:.3f} of the leak already at "
                           f"{tap_dbm[0]:g} dBm")
    low, high = math.log10(max(ratio[first - 1], 1e-12)), math.log10(ratio[first])
    share = (math.log10(threshold) - low) / (high - low)
    return float(tap_dbm[first - 1] + share * (tap_dbm[first] - tap_dbm[first - 1]))


def canceller_gain(tone, canceller):
    """Large-signal over small-signal gain of the canceller path, from a tone at the output.

    The leak is set to null the canceller at small signal, so the output is canceller times
    (gain - 1). canceller is the small-signal canceller output against a sine source (as the
    AC runs give it) and tone the measured cosine phasor, which turns it by -90 degrees.
    """
    values = _complex([tone, canceller], "tone and canceller", 2)
    if not abs(values[1]) > 0:
        raise MeasureError("canceller gain: no small-signal canceller output")
    return complex(1 + 1j * values[0] / values[1])


def gain_db(gain):
    value = abs(_complex(gain, "gain", 1)[0])
    if not value > 0:
        raise MeasureError("gain: zero")
    return 20 * math.log10(value)


# worst cases

def _named(values):
    if not values:
        raise MeasureError("worst: no values")
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise MeasureError(f"worst: {name} = {value!r}")
    return values


def worst_max(values):
    """(name, value) of the largest value in a dict."""
    name = max(_named(values), key=lambda key: values[key])
    return name, float(values[name])


def worst_min(values):
    """(name, value) of the smallest value in a dict."""
    name = min(_named(values), key=lambda key: values[key])
    return name, float(values[name])


def worst_tied(values, tolerance, lowest=True):
    """(names, value): every name whose value is within tolerance of the worst, in sorted order,
    and the worst value. A tie at the printed resolution then names every tied entry."""
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance >= 0):
        raise MeasureError(f"worst: tolerance {tolerance!r}")
    name, value = (worst_min if lowest else worst_max)(values)
    tied = sorted(key for key in values if abs(values[key] - value) <= tolerance)
    return tied, value


# device voltages in a transient

def device_stress(vectors, devices):
    """Largest abs(VGS) and abs(VDS) over time of each device and over all devices.

    vectors maps a node name to its waveform, "0" being ground; devices maps a device name to
    its (drain, gate, source) nodes. Returns ((device, vgs), (device, vds)).
    """
    if not devices:
        raise MeasureError("stress: no devices")

    def wave(node):
        if node == "0":
            return 0.0
        if node not in vectors:
            raise MeasureError(f"stress: no waveform of {node}")
        return _real(vectors[node], node)

    vgs, vds = {}, {}
    for name, (drain, gate, source) in devices.items():
        vgs[name] = float(np.max(np.abs(np.asarray(wave(gate)) - wave(source))))
        vds[name] = float(np.max(np.abs(np.asarray(wave(drain)) - wave(source))))
    return worst_max(vgs), worst_max(vds)
