import math

import numpy as np
import pytest

from microcanceller import loop


def two_pole(frequency, dc=100.0, first=1e6, second=100e6):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc=100.0, first=1e6, second=100e6):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc, first, second)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


SWEEP = np.logspace(3, 11, 8 * 20 + 1)


# phase margin

def test_two_pole_margin():
    expected, crossing = two_pole_margin()
    margin, at = loop.phase_margin(SWEEP, two_pole(SWEEP))
    assert margin == pytest.approx(expected, abs=0.3)
    assert at == pytest.approx(crossing, rel=0.01)
    # near 53 degrees, so a factor of 2 either way is far outside the tolerance
    assert 50 < expected < 55


def test_two_pole_wider_margin():
    expected, _ = two_pole_margin(dc=10.0, first=1e6, second=30e6)
    margin, _ = loop.phase_margin(SWEEP, two_pole(SWEEP, 10.0, 1e6, 30e6))
    assert margin == pytest.approx(expected, abs=0.3)


def test_swapped_sign_reads_otherwise():
    expected, _ = two_pole_margin()
    margin, _ = loop.phase_margin(SWEEP, -two_pole(SWEEP))
    assert abs(margin - expected) > 90


def test_no_crossing_raises():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(SWEEP, two_pole(SWEEP, dc=0.5))


def test_crossing_beyond_sweep_raises():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(SWEEP[:20], two_pole(SWEEP[:20]))


def three_crossings(first_margin, last_margin):
    frequency = np.logspace(6, 10, 41)
    magnitude = np.interp(np.log10(frequency), [6, 7, 8, 9, 10], [10, 0.5, 2, 0.5, 0.1])
    phase = np.where(np.log10(frequency) < 7.5, first_margin - 180, last_margin - 180)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_of_several_crossings(first, last):
    frequency, gain = three_crossings(first, last)
    margin, _ = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(min(first, last), abs=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "order", "text", "zero"])
def test_garbled_loop_gain_raises(garble):
    frequency, gain = SWEEP.copy(), two_pole(SWEEP)
    if garble == "nan":
        gain[5] = np.nan
    elif garble == "short":
        gain = gain[:-1]
    elif garble == "order":
        frequency = frequency[::-1]
    elif garble == "text":
        gain = ["a"] * SWEEP.size
    elif garble == "zero":
        gain[7] = 0
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequency, gain)


# double injection

def break_model(frequency):
    """Amplifier side 1 pF, return side 200 ohm in series with 1 nH, and a two-pole loop."""
    omega = 2 * np.pi * frequency
    amplifier = 1 / (1j * omega * 1e-12)
    source = 200 + 1j * omega * 1e-9
    gain = two_pole(frequency, 20.0, 50e6, 3e9)
    # the open-circuit return voltage is -K times the amplifier side, loaded by both impedances
    k = gain * (source + amplifier) / amplifier
    return amplifier, source, k, gain


def test_combine_recovers_known_loop():
    frequency = np.logspace(6, 11, 51)
    amplifier, source, _, gain = break_model(frequency)
    ratio = source / amplifier
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(loop.combine(tv, ti), gain, rtol=1e-9)
    # either ratio alone is off by the loading, far more than the test tolerance
    assert not np.allclose(tv, gain, rtol=0.1)
    assert not np.allclose(ti, gain, rtol=0.1)


def test_injection_signs_from_circuit():
    frequency = np.logspace(6, 11, 51)
    amplifier, source, k, gain = break_model(frequency)
    # voltage source between the sides, amplifier side 1 V above the return side
    v_forward = 1 / (1 + k + source / amplifier)
    v_return = v_forward - 1
    # unit current into the return side, 0 V source: current through it towards the return side
    common = 1 / (1 / amplifier + (1 + k) / source)
    i_source = -common / amplifier
    tv = loop.voltage_ratio(v_forward, v_return)
    ti = loop.current_ratio_injected(i_source)
    assert np.allclose(loop.combine(tv, ti), gain, rtol=1e-9)
    swapped = loop.combine(loop.voltage_ratio(v_return, v_forward), ti)
    assert not np.allclose(swapped, gain, rtol=0.1)
    flipped = loop.combine(tv, loop.current_ratio_injected(-i_source))
    assert not np.allclose(flipped, gain, rtol=0.1)


@pytest.mark.parametrize("garble", ["nan", "short", "missing"])
def test_garbled_injection_raises(garble):
    tv = np.ones(5, dtype=complex)
    ti = np.ones(5, dtype=complex)
    if garble == "nan":
        ti[2] = np.nan
    elif garble == "short":
        ti = ti[:3]
    elif garble == "missing":
        ti = []
    with pytest.raises(loop.LoopError):
        loop.combine(tv, ti)


def test_zero_forward_voltage_raises():
    with pytest.raises(loop.LoopError):
        loop.voltage_ratio([1, 0], [1, 1])


# settling

def exponential(tau=0.3e-6, start=1e-6, length=20e-6, points=20001, final=7.5e-3, initial=0.0):
    time = np.linspace(0, length, points)
    rise = np.clip(time - start, 0, None)
    return time, final + (initial - final) * np.exp(-rise / tau)


def test_settle_of_known_exponential():
    time, values = exponential()
    assert loop.settle_time(time, values, 1e-6) == pytest.approx(0.3e-6 * math.log(50), rel=0.005)


def test_settle_from_above():
    time, values = exponential(tau=1e-6, initial=15e-3)
    # 7.5 mA above the final value of 7.5 mA: in 2 % after tau ln(50)
    assert loop.settle_time(time, values, 1e-6) == pytest.approx(1e-6 * math.log(50), rel=0.005)


def test_settle_counts_from_start():
    time, values = exponential()
    assert loop.settle_time(time, values, 1.5e-6) == pytest.approx(
        0.3e-6 * math.log(50) - 0.5e-6, rel=0.01)


def test_settled_record_reads_zero():
    time = np.linspace(0, 1e-6, 11)
    assert loop.settle_time(time, np.full(11, 2.0), 0.0) == 0.0


def test_unsettled_record_raises():
    time, values = exponential(tau=5e-6, length=10e-6)
    with pytest.raises(loop.NotSettled):
        loop.settle_time(time, values, 1e-6, hold=2e-6)


@pytest.mark.parametrize("garble", ["nan", "order", "start", "zero", "short"])
def test_garbled_settle_raises(garble):
    time, values = exponential()
    start = 1e-6
    if garble == "nan":
        values[100] = np.nan
    elif garble == "order":
        time = time[::-1]
    elif garble == "start":
        start = 30e-6
    elif garble == "zero":
        values = np.zeros_like(values)
    elif garble == "short":
        values = values[:-2]
    with pytest.raises(loop.LoopError):
        loop.settle_time(time, values, start)


# averages and ratios

def test_average_of_offset_sine():
    time = np.linspace(0, 4e-6, 4001)
    values = 3e-3 + 1e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert loop.average(time, values, 1e-6, 3e-6) == pytest.approx(3e-3, rel=1e-4)
    assert loop.average(time, values, 1e-6, 1.25e-6) == pytest.approx(
        3e-3 + 1e-3 * 4 / (2 * np.pi), rel=1e-3)


@pytest.mark.parametrize("window", [(3e-6, 5e-6), (2e-6, 1e-6)])
def test_average_outside_raises(window):
    time = np.linspace(0, 4e-6, 41)
    with pytest.raises(loop.LoopError):
        loop.average(time, np.ones(41), *window)


def test_current_ratio():
    assert loop.current_ratio(6.0e-3, 7.5e-3) == pytest.approx(0.8)
    assert loop.current_ratio(7.5e-3, 6.0e-3) == pytest.approx(1.25)


@pytest.mark.parametrize("final, reference", [(1e-3, 0.0), (float("nan"), 1e-3), (1e-3, None)])
def test_current_ratio_garbled(final, reference):
    with pytest.raises(loop.LoopError):
        loop.current_ratio(final, reference)
