"""Loop gain, phase margin, settling and supply figures from ngspice results."""

import math

import numpy as np

from microcanceller.measure import checked


class LoopError(ValueError):
    pass


class NotSettled(LoopError):
    """The record ends before the values have held their band for the time asked."""


def _real(values, name, length=None):
    return checked(values, name, float, LoopError, length)


def _complex(values, name, length=None):
    return checked(values, name, complex, LoopError, length)


# double injection

def voltage_ratio(v_forward, v_return):
    """Tv from a series source at the break: v_forward on the amplifier side, v_return on the other.

    Positive at low frequency for negative feedback.
    """
    v_forward = _complex(v_forward, "v_forward")
    v_return = _complex(v_return, "v_return", v_forward.size)
    if np.any(v_forward == 0):
        raise LoopError("v_forward: zero")
    return -v_return / v_forward


def current_ratio_injected(i_source):
    """Ti from a unit current injected into the return side of the break.

    i_source is the current through the 0 V break source from the amplifier side to the return
    side; the amplifier side then takes -i_source and the return side 1 + i_source.
    """
    i_source = _complex(i_source, "i_source")
    if np.any(i_source == 0):
        raise LoopError("i_source: zero")
    return (1 + i_source) / (-i_source)


def combine(tv, ti):
    """Loop gain from the voltage and current ratios (Middlebrook's double injection)."""
    tv = _complex(tv, "tv")
    ti = _complex(ti, "ti", tv.size)
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) < 1e-12 * (np.abs(tv) + np.abs(ti) + 2)):
        raise LoopError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_margin(frequency, gain):
    """(margin in degrees, crossing in Hz): the least margin over every unity crossing of |T|.

    T is positive at low frequency for negative feedback, and its phase is unwrapped from the
    lowest frequency. Raises when |T| never crosses 1 in the sweep.
    """
    frequency = _real(frequency, "frequency")
    gain = _complex(gain, "gain", frequency.size)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency: want at least 3 increasing positive points")
    if np.any(gain == 0):
        raise LoopError("gain: zero")
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # start on the branch (-180, 180] at the lowest frequency
    phase -= 2 * math.pi * math.floor((phase[0] + math.pi) / (2 * math.pi))
    if phase[0] <= -math.pi:
        phase += 2 * math.pi
    logf = np.log(frequency)

    crossings = []
    for k in range(frequency.size - 1):
        a, b = magnitude[k], magnitude[k + 1]
        if (a >= 0 > b) or (a < 0 <= b):
            share = a / (a - b)
            at = math.exp(logf[k] + share * (logf[k + 1] - logf[k]))
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            crossings.append((math.degrees(angle) + 180.0, at))
    if not crossings:
        raise LoopError("no unity crossing of the loop gain in the sweep")
    return min(crossings)


# transients

def settle_time(time, values, start, tolerance=0.02, hold=0.0):
    """Time after start until values stay within tolerance of their last value.

    hold is the least time the record must stay inside at its end, so a record that only
    reaches the band at its last samples raises rather than reading as settled.
    """
    time = _real(time, "time")
    values = _real(values, "values", time.size)
    if np.any(np.diff(time) <= 0):
        raise LoopError("time: not increasing")
    if not 0 < tolerance < 1:
        raise LoopError("tolerance: want a fraction")
    if not time[0] <= start < time[-1]:
        raise LoopError(f"start {start} outside the record")
    final = values[-1]
    if final == 0:
        raise LoopError("final value is zero, no relative band")
    outside = np.abs(values - final) > tolerance * abs(final)
    outside &= time >= start
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    settled = time[last + 1] if last + 1 < time.size else time[-1]
    if time[-1] - settled < hold:
        raise NotSettled(f"not settled: inside the band for {time[-1] - settled:.3g} s at the end")
    return float(settled - start)


def average(time, values, start, stop):
    """Mean over start..stop by the trapezoid rule on the samples and the two interpolated ends."""
    time = _real(time, "time")
    values = _real(values, "values", time.size)
    if np.any(np.diff(time) <= 0):
        raise LoopError("time: not increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise LoopError(f"window {start}..{stop} outside the record")
    inner = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inner], [stop]])
    wave = np.interp(grid, time, values)
    return float(np.trapezoid(wave, grid) / (stop - start))


def current_ratio(final, reference):
    """Final supply current over the current of the reference operating point."""
    for name, value in (("final", final), ("reference", reference)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise LoopError(f"{name}: {value!r}")
    if reference <= 0:
        raise LoopError(f"reference current {reference} is not positive")
    return float(final) / float(reference)
