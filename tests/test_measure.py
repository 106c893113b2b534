import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from microcanceller import measure
from microcanceller.measure import MeasureError

CASES = Path(__file__).parent / "cases"
F = 2e9


def ngspice_time(stop, seed=1):
    """Uneven time steps of 3 to 9 ps, as a transient run writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(3e-12, 9e-12, int(stop / 3e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# tone

def test_tone_known_sine_with_offset_and_second_tone():
    time = ngspice_time(7.3e-9)
    amplitude, phase = 0.0123, math.radians(-38.0)
    values = (amplitude * np.sin(2 * math.pi * F * time + phase) + 0.61
              + 0.03 * np.sin(2 * math.pi * 5e9 * time + 1.0)
              + 0.002 * np.cos(2 * math.pi * 4e9 * time))
    result = measure.tone(time, values, F, periods=4)
    assert abs(result) == pytest.approx(amplitude, rel=1e-3)
    # a sine is a cosine 90 degrees late
    assert math.degrees(np.angle(result)) == pytest.approx(-38.0 - 90.0, abs=0.05)


def test_tone_ignores_a_slow_drift():
    time = ngspice_time(6e-9, seed=3)
    values = 0.5 * np.cos(2 * math.pi * F * time + 0.7) + 0.2 + 3e6 * time
    result = measure.tone(time, values, F, periods=6)
    assert abs(result) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.7, abs=2e-3)


def test_tone_phase_of_two_tones_apart():
    time = ngspice_time(4e-9, seed=5)
    first = measure.tone(time, np.cos(2 * math.pi * F * time), F)
    later = measure.tone(time, np.cos(2 * math.pi * F * time + math.radians(135)), F)
    assert math.degrees(np.angle(later / first)) == pytest.approx(135.0, abs=0.1)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1e-12], [0.0]),
    ([0.0, 2e-12, 1e-12, 3e-12], [0.0, 0.0, 0.0, 0.0]),
    (np.linspace(0, 1e-9, 500), np.full(500, np.nan)),
    (["a", "b"], [1, 2]),
])
def test_tone_rejects_bad_records(time, values):
    with pytest.raises(MeasureError):
        measure.tone(time, values, F)


def test_tone_rejects_a_record_shorter_than_the_window():
    time = np.linspace(0, 1.5e-9, 400)
    with pytest.raises(MeasureError):
        measure.tone(time, np.cos(2 * math.pi * F * time), F, periods=4)


def test_cancellation():
    assert measure.cancellation_db(1.0, 0.1) == pytest.approx(20.0)
    assert measure.cancellation_db(0.05j, 0.5) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        measure.cancellation_db(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.cancellation_db(float("nan"), 1.0)


# power and levels

def test_source_amplitude_and_delivered_power():
    # -18 dBm available from 50 ohm is 79.6 mV peak EMF
    assert measure.source_amplitude(-18.0) == pytest.approx(0.07962, rel=1e-3)
    emf = measure.source_amplitude(0.0)
    # matched load takes the available power
    voltage, current = emf / 2, emf / 2 / 50
    assert measure.dbm(measure.delivered_power(voltage, current)) == pytest.approx(0.0, abs=1e-9)
    # current leaving the port is power coming out of it
    assert measure.delivered_power(voltage, -current) < 0
    with pytest.raises(MeasureError):
        measure.dbm(0.0)


# noise figure

def t_attenuator_noise(loss_db, source=50.0):
    """Input-referred noise of a matched T attenuator with a noiseless load, by nodal analysis."""
    k = 10 ** (loss_db / 20)
    series = source * (k - 1) / (k + 1)
    shunt = 2 * source * k / (k * k - 1)
    # nodes: 0 source side, 1 middle, 2 load
    resistors = [(0, None, source), (0, 1, series), (1, None, shunt), (1, 2, series)]
    admittance = np.zeros((3, 3))
    for a, b, r in resistors:
        admittance[a, a] += 1 / r
        if b is not None:
            admittance[b, b] += 1 / r
            admittance[a, b] -= 1 / r
            admittance[b, a] -= 1 / r
    admittance[2, 2] += 1 / source
    impedance = np.linalg.inv(admittance)
    gain = impedance[2, 0] / source
    output = 0.0
    for a, b, r in resistors:
        transfer = impedance[2, a] - (impedance[2, b] if b is not None else 0.0)
        output += transfer ** 2 * 4 * measure.BOLTZMANN * measure.T0 / r
    return math.sqrt(output) / abs(gain)


def test_noise_figure_of_a_noiseless_gain_is_zero():
    density = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 50.0)
    assert measure.noise_figure_db(density) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(10 * density) == pytest.approx(20.0, abs=1e-9)


def test_noise_figure_of_a_matched_attenuator_is_its_loss():
    assert measure.noise_figure_db(t_attenuator_noise(3.0)) == pytest.approx(3.0, abs=1e-6)
    assert measure.noise_figure_db(t_attenuator_noise(6.0)) == pytest.approx(6.0, abs=1e-6)


def test_noise_figure_takes_the_source_resistance():
    density = math.sqrt(4 * measure.BOLTZMANN * measure.T0 * 100.0)
    assert measure.noise_figure_db(density, 100.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(density, 50.0) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("density", [0.0, -1e-9, float("nan"), [], "x"])
def test_noise_figure_rejects_bad_input(density):
    with pytest.raises(MeasureError):
        measure.noise_figure_db(density)


def test_resistor_noise():
    assert measure.resistor_noise(1e3, 16.85) == pytest.approx(4.0026e-9, rel=1e-4)


# S11

def test_s11_of_a_matched_port():
    assert measure.s11_db(1.0, 1.0 / 50) == -math.inf


def test_s11_of_100_ohm():
    assert measure.s11_db(1.0, 1.0 / 100) == pytest.approx(-9.542, abs=1e-3)
    assert measure.s11_db(1.0, 1.0 / 25) == pytest.approx(-9.542, abs=1e-3)


def test_s11_catches_a_reversed_current():
    assert measure.s11_db(1.0, -1.0 / 100) == pytest.approx(9.542, abs=1e-3)


def test_s11_over_frequency():
    impedance = np.array([50.0, 100.0, 50 - 50j])
    result = measure.s11_db(impedance, np.ones(3))
    assert result[0] == -math.inf
    assert result[1] == pytest.approx(-9.542, abs=1e-3)
    assert result[2] == pytest.approx(20 * math.log10(abs(-50j / (100 - 50j))), abs=1e-9)


def test_s11_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.s11_db([], [])
    with pytest.raises(MeasureError):
        measure.s11_db([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.s11_db(0.0, 0.0)


def test_admittance():
    assert measure.admittance(2.0, 1e-3 + 2e-3j) == pytest.approx(0.5e-3 + 1e-3j)
    with pytest.raises(MeasureError):
        measure.admittance(0.0, 1.0)


def test_capacitance_of_a_capacitor_beside_a_resistor():
    omega = 2 * math.pi * 2.2e9
    voltage = 0.3 - 0.1j
    current = voltage * (1 / 1e3 + 1j * omega * 0.25e-12)
    assert measure.capacitance_pf(voltage, current, 2.2e9) == pytest.approx(0.25, rel=1e-9)
    assert measure.capacitance_pf(voltage, 2 * current, 2.2e9) == pytest.approx(0.5, rel=1e-9)
    # the same current read at half the frequency is twice the capacitance
    assert measure.capacitance_pf(voltage, current, 1.1e9) == pytest.approx(0.5, rel=1e-9)


def test_capacitance_catches_a_reversed_current_and_an_inductor():
    omega = 2 * math.pi * 2.2e9
    assert measure.capacitance_pf(1.0, -1j * omega * 0.25e-12, 2.2e9) == pytest.approx(-0.25)
    assert measure.capacitance_pf(1.0, 1 / (1j * omega * 10e-9), 2.2e9) < 0


@pytest.mark.parametrize("voltage, current, frequency", [
    (0.0, 1j, 2.2e9), (1.0, 1j, 0.0), (1.0, 1j, -2.2e9), (1.0, complex("nan"), 2.2e9),
    (1.0, 1j, float("nan")), ([1.0, 1.0], [1j, 1j], 2.2e9), ([], [], 2.2e9), ("one", 1j, 2.2e9)])
def test_capacitance_rejects_bad_input(voltage, current, frequency):
    with pytest.raises(MeasureError):
        measure.capacitance_pf(voltage, current, frequency)


# compression

def test_compression_point_known_answer():
    tap = np.arange(0.0, 13.0)
    leak = 10 ** (tap / 20)
    # cancelling current falls by (tap - 4)^2 / 25 dB above 4 dBm: 1 dB at exactly 9 dBm
    drop = np.where(tap > 4, (tap - 4) ** 2 / 25, 0.0)
    residual = leak * (1 - 10 ** (-drop / 20))
    assert measure.compression_point(tap, residual, leak) == pytest.approx(9.0, abs=1e-9)


def test_compression_point_interpolates_between_steps():
    tap = np.array([0.0, 2.0, 4.0, 6.0])
    leak = np.ones(4)
    residual = np.array([0.01, 0.02, 0.05, 0.2])
    expected = 4.0 + 2.0 * math.log10(measure.COMPRESSED / 0.05) / math.log10(0.2 / 0.05)
    assert measure.compression_point(tap, residual, leak) == pytest.approx(expected)
    # a larger leak at the last step lowers its ratio and moves the point up
    assert measure.compression_point(tap, residual, [1, 1, 1, 1.5]) > expected + 0.4


def test_compression_point_threshold_is_a_1db_drop():
    assert measure.COMPRESSED == pytest.approx(0.1087, abs=1e-4)


def test_compression_point_not_reached():
    with pytest.raises(measure.NotReached):
        measure.compression_point([0, 1, 2], [0.01, 0.02, 0.05], [1, 1, 1])


@pytest.mark.parametrize("tap, residual, leak", [
    ([0, 1, 2], [0.2, 0.3, 0.4], [1, 1, 1]),
    ([0, 2, 1], [0.0, 0.05, 0.2], [1, 1, 1]),
    ([0, 1, 2], [0.0, 0.05], [1, 1, 1]),
    ([0, 1, 2], [0.0, 0.05, 0.2], [1, 0, 1]),
    ([], [], []),
    ([0, 1, 2], [0.0, float("nan"), 0.2], [1, 1, 1]),
])
def test_compression_point_rejects_bad_input(tap, residual, leak):
    with pytest.raises(MeasureError):
        measure.compression_point(tap, residual, leak)


# worst cases

def test_worst_in_both_orders():
    assert measure.worst_max({"q1": 0.4, "q2": 0.9}) == ("q2", 0.9)
    assert measure.worst_max({"q2": 0.9, "q1": 0.4}) == ("q2", 0.9)
    assert measure.worst_min({"q1": 21.0, "q2": 19.5}) == ("q2", 19.5)
    assert measure.worst_min({"q2": 19.5, "q1": 21.0}) == ("q2", 19.5)
    assert measure.worst_max({"a": -9.0, "b": -8.5}) == ("b", -8.5)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}, {"a": "3"}])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        measure.worst_max(values)
    with pytest.raises(MeasureError):
        measure.worst_min(values)


def test_device_stress_in_both_orders():
    time = np.linspace(0, 1e-9, 11)
    vectors = {"d1": np.full(11, 3.0), "g1": np.full(11, 1.0), "s1": np.zeros(11),
               "d2": np.full(11, 1.0), "g2": -2.5 * np.sin(2e9 * time), "s2": np.full(11, 0.5)}
    devices = {"m1": ("d1", "g1", "s1"), "m2": ("d2", "g2", "s2")}
    (vgs_name, vgs), (vds_name, vds) = measure.device_stress(vectors, devices)
    assert (vgs_name, vds_name) == ("m2", "m1")
    assert vgs == pytest.approx(0.5 + 2.5 * abs(np.sin(2e9 * time)).max())
    assert vds == pytest.approx(3.0)
    swapped = {"m2": devices["m2"], "m1": devices["m1"]}
    assert measure.device_stress(vectors, swapped) == ((vgs_name, vgs), (vds_name, vds))


def test_device_stress_ground_and_missing_node():
    vectors = {"d": np.array([1.0, -3.2])}
    assert measure.device_stress(vectors, {"m": ("d", "0", "0")})[1] == ("m", 3.2)
    with pytest.raises(MeasureError):
        measure.device_stress(vectors, {"m": ("d", "g", "0")})
    with pytest.raises(MeasureError):
        measure.device_stress(vectors, {})


# wrdata files

def test_read_vectors_ac():
    table = measure.read_vectors(CASES / "wrdata_ac.txt", ["v(out)", "i(vpri)"], complex_values=True)
    assert table["scale"][0] == 2e9
    assert table["v(out)"][0] == pytest.approx(6.29272483e-03 - 7.90767124e-02j)
    assert table["i(vpri)"][0] == pytest.approx(-9.93707275e-04 - 7.90767124e-05j)


def test_read_vectors_transient():
    table = measure.read_vectors(CASES / "wrdata_tran.txt", ["v(out)", "v(inj)"])
    assert table["scale"].size == 4
    assert table["v(inj)"][-1] == pytest.approx(0.61)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_empty.txt",
                                  "wrdata_missing.txt"])
def test_read_vectors_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_vectors(CASES / name, ["v(out)", "v(inj)"])


def test_read_vectors_rejects_other_columns():
    with pytest.raises(MeasureError):
        measure.read_vectors(CASES / "wrdata_tran.txt", ["v(inj)", "v(out)"])


# hv devices of a netlist

def test_hv_devices_of_a_hierarchy():
    from microcanceller import bench
    devices = bench.hv_devices([CASES / "hierarchy.sp"], top="top", instance="xdut")
    assert devices == {
        "xdut.xs1.xm1": ("xdut.n1", "a", "0", "0"),
        "xdut.xs1.xm2": ("xdut.n1", "xdut.xs1.mid", "vddh", "vddh"),
        "xdut.xs2.xm1": ("b", "xdut.n1", "0", "0"),
        "xdut.xs2.xm2": ("b", "xdut.xs2.mid", "vddh", "vddh"),
    }


def test_hv_devices_fail_on_a_wrong_port_count():
    from microcanceller import bench
    with pytest.raises(bench.BenchError):
        bench.hv_devices([CASES / "hierarchy.sp"], top="broken", instance="xdut")
    with pytest.raises(bench.BenchError):
        bench.hv_devices([CASES / "hierarchy.sp"], top="nothing", instance="xdut")


def test_residual_gap_of_a_tone_against_its_sine_prediction():
    # 2 mV at 30 degrees of a sine source is a cosine at -60 degrees
    predicted = 2e-3 * cmath.exp(1j * math.radians(30))
    tone = 2e-3 * cmath.exp(1j * math.radians(-60))
    assert measure.residual_gap_pct(tone, predicted, 0.1) == pytest.approx(0.0, abs=1e-9)
    assert measure.residual_gap_pct(tone + 1e-3, predicted, 0.1) == pytest.approx(1.0)
    # twice the prediction, and the prediction with its sign swapped
    assert measure.residual_gap_pct(2 * tone, predicted, 0.1) == pytest.approx(2.0)
    assert measure.residual_gap_pct(-tone, predicted, 0.1j) == pytest.approx(4.0)
    # the prediction taken as a cosine phasor is off by its own size times sqrt(2)
    assert measure.residual_gap_pct(predicted, predicted, 0.1) == pytest.approx(200 * math.sqrt(2) * 1e-2)


def test_residual_gap_fails_garbled_input():
    for values in ((1e-3, 1e-3, 0.0), (math.nan, 1e-3, 0.1), (None, 1e-3, 0.1), ("x", 1e-3, 0.1)):
        with pytest.raises(measure.MeasureError):
            measure.residual_gap_pct(*values)


def test_worst_tied_names_every_tied_entry_in_either_order():
    scales = {"q1": -15.831, "q2": -14.2, "q3": -15.834, "q4": -15.1}
    for values in (scales, dict(reversed(list(scales.items())))):
        assert measure.worst_tied(values, 0.005) == (["q1", "q3"], pytest.approx(-15.834))
        assert measure.worst_tied(values, 0.001) == (["q3"], pytest.approx(-15.834))
        assert measure.worst_tied(values, 0.005, lowest=False) == (["q2"], pytest.approx(-14.2))


def test_worst_tied_fails_garbled_input():
    for values, tolerance in (({}, 0.01), ({"q1": math.nan}, 0.01), ({"q1": 1.0}, -0.1), ({"q1": 1.0}, None)):
        with pytest.raises(MeasureError):
            measure.worst_tied(values, tolerance)


def test_canceller_gain_from_the_residual_tone():
    canceller = 3e-3 * cmath.exp(1j * math.radians(70))
    for gain in (1.0, 0.891 * cmath.exp(1j * math.radians(4)), 1.05):
        # the output is canceller (gain - 1) against a sine source, read as a cosine phasor
        tone = -1j * canceller * (gain - 1)
        assert measure.canceller_gain(tone, canceller) == pytest.approx(gain)
    assert measure.gain_db(0.891) == pytest.approx(-1.003, abs=1e-3)
    assert measure.gain_db(2.0) == pytest.approx(6.0206, abs=1e-4)
    # a tone taken as a sine phasor gives another gain
    tone = canceller * (0.5 - 1)
    assert abs(measure.canceller_gain(tone, canceller) - 0.5) > 0.3


def test_canceller_gain_fails_garbled_input():
    for values in ((1e-3, 0.0), (math.nan, 1e-3), (None, 1e-3)):
        with pytest.raises(MeasureError):
            measure.canceller_gain(*values)
    with pytest.raises(MeasureError):
        measure.gain_db(0.0)


def test_hv_devices_keep_one_finger_of_an_extracted_switch():
    from microcanceller import bench
    devices = bench.hv_devices([CASES / "hierarchy.sp"], top="fingers", instance="xdut")
    assert devices == {"xdut.x0": ("a", "g", "b", "0"), "xdut.x3": ("a", "xdut.g2", "b", "0")}


# pi network

def pi_impedance(series, shunt_1, shunt_2):
    y = np.array([[shunt_1 + series, -series], [-series, shunt_2 + series]])
    return np.linalg.inv(y)


def test_pi_network_gives_back_its_elements():
    omega = 2 * math.pi * 2.2e9
    series, shunt_1, shunt_2 = 1j * omega * 20e-12, 0.02 + 1j * omega * 130e-15, 0.018 + 1j * omega * 700e-15
    found = measure.pi_network(pi_impedance(series, shunt_1, shunt_2))
    assert found[0] == pytest.approx(series, rel=1e-9)
    assert found[1] == pytest.approx(shunt_1, rel=1e-9)
    # the small shunt beside the 20 pF series element, to 0.1 fF
    assert found[2].imag / omega == pytest.approx(700e-15, abs=0.1e-15)
    assert found[2].real == pytest.approx(0.018, rel=1e-6)


def test_pi_network_keeps_the_ports_apart():
    omega = 2 * math.pi * 2.2e9
    found = measure.pi_network(pi_impedance(1j * omega * 1e-12, 1j * omega * 300e-15, 1j * omega * 50e-15))
    assert found[1].imag / omega == pytest.approx(300e-15, rel=1e-9)
    assert found[2].imag / omega == pytest.approx(50e-15, rel=1e-9)
    swapped = measure.pi_network(pi_impedance(1j * omega * 1e-12, 1j * omega * 50e-15, 1j * omega * 300e-15))
    assert swapped[1].imag / omega == pytest.approx(50e-15, rel=1e-9)


def test_pi_network_refuses_a_one_way_two_port_and_garbage():
    y = np.array([[0.02, -0.01], [-0.03, 0.05]], dtype=complex)
    with pytest.raises(MeasureError):
        measure.pi_network(np.linalg.inv(y))
    for bad in (np.zeros((2, 2)), np.ones((2, 2)), [[1, 2, 3], [4, 5, 6]], [[1, np.nan], [2, 3]]):
        with pytest.raises(MeasureError):
            measure.pi_network(bad)
