import cmath
import json
import math

import numpy as np
import pytest

from microcanceller import lnta_block
from microcanceller.lnta_block import BlockError

from test_measure import ngspice_time

CURRENT, VOLTAGE, CORRELATION = 4.3e-22, 2.2e-19, 7.5e-21 + 2.6e-21j


def densities(admittances, current=CURRENT, voltage=VOLTAGE, correlation=CORRELATION):
    admittances = np.asarray(admittances)
    return (current + np.abs(admittances) ** 2 * voltage
            + 2 * (np.conj(admittances) * correlation).real)


def deck_admittances(frequency=2e9):
    return [lnta_block.test_admittance(resistance, capacitance, frequency)
            for resistance, capacitance in zip(lnta_block.TEST_RESISTANCES, lnta_block.TEST_CAPACITANCES)]


# noise fit

def test_noise_fit_recovers_known_parameters():
    admittances = deck_admittances()
    current, voltage, correlation, residual = lnta_block.noise_fit(admittances, densities(admittances))
    assert current == pytest.approx(CURRENT, rel=1e-9)
    assert voltage == pytest.approx(VOLTAGE, rel=1e-9)
    assert abs(correlation - CORRELATION) < 1e-9 * abs(CORRELATION)
    assert residual < 1e-9


def test_noise_fit_tells_a_conjugated_correlation_and_a_doubled_voltage():
    admittances = deck_admittances()
    for wrong in (dict(correlation=CORRELATION.conjugate()), dict(correlation=-CORRELATION),
                  dict(voltage=2 * VOLTAGE)):
        _, voltage, correlation, _ = lnta_block.noise_fit(admittances, densities(admittances, **wrong))
        assert voltage == pytest.approx(wrong.get("voltage", VOLTAGE), rel=1e-9)
        assert abs(correlation - wrong.get("correlation", CORRELATION)) < 1e-9 * abs(CORRELATION)
        assert abs(voltage - VOLTAGE) > 0.5 * VOLTAGE or abs(correlation - CORRELATION) > 0.5 * abs(CORRELATION)


def test_noise_density_of_the_fitted_parameters():
    admittances = deck_admittances(1.8e9)
    fit = lnta_block.noise_fit(admittances, densities(admittances))
    parameters = dict(current=[fit[0]], voltage=[fit[1]], correlation=[fit[2]])
    for value in (0.02, 0.01 + 0.03j, -0.004j):
        assert lnta_block.noise_density(parameters, value) == pytest.approx(densities([value])[0], rel=1e-9)


def test_noise_fit_fails_a_poor_fit_or_negative_parameters():
    admittances = deck_admittances()
    scattered = densities(admittances) * (1 + 0.05 * np.array([1, -1, 1, -1, 1, -1]))
    with pytest.raises(BlockError, match="residual"):
        lnta_block.noise_fit(admittances, scattered)
    with pytest.raises(BlockError):
        lnta_block.noise_fit(admittances, densities(admittances, current=-CURRENT, correlation=0))
    with pytest.raises(BlockError):
        lnta_block.noise_fit(admittances, densities(admittances, voltage=-VOLTAGE, correlation=0,
                                                    current=1e-20))


def test_noise_fit_fails_too_few_or_alike_admittances():
    admittances = deck_admittances()
    with pytest.raises(BlockError):
        lnta_block.noise_fit(admittances[:4], densities(admittances[:4]))
    real = [0.01, 0.02, 0.03, 0.04, 0.05]
    with pytest.raises(BlockError):
        lnta_block.noise_fit(real, densities(real))
    with pytest.raises(BlockError):
        lnta_block.noise_fit(admittances, list(densities(admittances))[:-1] + [math.nan])


def test_test_admittance_behind_the_block():
    assert lnta_block.test_admittance(50.0, 0.0, 2e9) == pytest.approx(0.02, rel=1e-5)
    capacitive = lnta_block.test_admittance(1e12, 1e-12, 2e9)
    assert capacitive.imag == pytest.approx(2 * math.pi * 2e9 * 1e-12, rel=1e-5)


def write_point(path, names, frequency, values):
    header = "frequency " + " ".join(names)
    path.write_text(f"{header}\n{frequency:.8e} " + " ".join(f"{value:.8e}" for value in values) + "\n")


def test_resistor_noise_checks(tmp_path):
    temp = 27.0
    thermal = 4 * lnta_block.measure.BOLTZMANN * (temp + 273.15)
    write_point(tmp_path / "check_quiet.txt", ["onoise_spectrum", "quiet_resistance"], 2e9, [0.0, 200.0])
    write_point(tmp_path / "check_lone_noise.txt", ["onoise_spectrum"], 2e9, [math.sqrt(thermal * 1300.0)])
    (tmp_path / "check_lone_ac.txt").write_text("frequency v(lone) v(lone)\n2.0e9 1300.0 -5.0\n")
    assert lnta_block.check_resistor_noise(tmp_path, temp) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(BlockError):
        lnta_block.check_resistor_noise(tmp_path, 125.0)
    write_point(tmp_path / "check_quiet.txt", ["onoise_spectrum", "quiet_resistance"], 2e9,
                [math.sqrt(thermal * 200.0), 200.0])
    with pytest.raises(BlockError, match="noisy=0"):
        lnta_block.check_resistor_noise(tmp_path, temp)
    write_point(tmp_path / "check_quiet.txt", ["onoise_spectrum", "quiet_resistance"], 2e9, [0.0, 50.0])
    with pytest.raises(BlockError, match="alter"):
        lnta_block.check_resistor_noise(tmp_path, temp)


# port matrices

def test_port_matrices_recover_y_and_gain():
    y = np.array([[0.9e-3 + 0.25j, -0.9e-3 - 0.24j], [-0.8e-3 - 0.24j, 27e-3 + 0.25j]])
    gain = np.array([0.0, -1.4 + 1.6j])
    # the quiet port is not held at exactly 0 V in either run
    voltage = np.array([[1.0, 0.01 - 0.02j], [2e-5 + 1e-6j, 0.98 + 0.01j]])
    current = y @ voltage
    runs = []
    for column in range(2):
        runs.append({"v(rf_in)": voltage[0, column], "v(inj)": voltage[1, column],
                     "i(vrf)": -current[0, column], "i(vinj)": -current[1, column],
                     "v(out)": gain @ voltage[:, column]})
    found_y, found_gain = lnta_block.port_matrices(*runs)
    assert np.allclose(found_y, y, rtol=1e-12, atol=1e-15)
    assert np.allclose(found_gain, gain, rtol=1e-12, atol=1e-15)


def test_port_matrices_fail_dependent_runs():
    run = {"v(rf_in)": 1.0, "v(inj)": 0.5, "i(vrf)": 1e-3, "i(vinj)": 1e-3, "v(out)": 1.0}
    with pytest.raises(BlockError):
        lnta_block.port_matrices(run, dict(run))


# tones and k

def tones_record(tx, jammer, im3, stop=41.1e-9, seed=1):
    time = ngspice_time(stop, seed)
    omega = 2 * math.pi * np.array([lnta_block.TX_FREQUENCY, lnta_block.JAMMER_FREQUENCY,
                                    lnta_block.IM3_FREQUENCY, 1.95e9, 4.0e9])
    inj = (0.6 + (tx * np.exp(1j * omega[0] * time)).real + (jammer * np.exp(1j * omega[1] * time)).real
           + 0.001 * np.cos(omega[4] * time))
    out = 0.52 + (im3 * np.exp(1j * omega[2] * time)).real + 3e-4 * np.cos(omega[3] * time + 0.3) \
        + 0.07 * np.cos(omega[0] * time)
    return time, inj, out


def test_projection_and_k_recover_a_known_im3():
    tx, jammer = cmath.rect(0.0345, math.radians(-88.0)), cmath.rect(0.0155, math.radians(-106.0))
    k = cmath.rect(2.46, math.radians(-49.0))
    im3 = k * jammer ** 2 * tx.conjugate()
    # the product turns by 2 phi_j - phi_tx
    assert math.degrees(cmath.phase(im3)) == pytest.approx(-49.0 + 2 * -106.0 - -88.0, abs=1e-6)
    time, inj, out = tones_record(tx, jammer, im3)
    window = (21e-9, 41e-9)
    found_tx, found_jammer = lnta_block.project(time, inj, (lnta_block.TX_FREQUENCY, lnta_block.JAMMER_FREQUENCY),
                                                *window)
    found_im3, = lnta_block.project(time, out, (lnta_block.IM3_FREQUENCY,), *window)
    assert abs(found_tx - tx) < 1e-5 * abs(tx)
    assert abs(found_jammer - jammer) < 1e-5 * abs(jammer)
    assert abs(found_im3 - im3) < 1e-3 * abs(im3)
    found_k = lnta_block.third_order(found_im3, found_tx, found_jammer)
    assert abs(found_k - k) < 2e-3 * abs(k)
    # without the conjugate the phase would be off by 2 phi_tx
    assert abs(found_im3 / (found_jammer ** 2 * found_tx) - k) > 0.5 * abs(k)


def test_projection_of_a_mean():
    time = ngspice_time(21.1e-9, seed=2)
    values = 9.5e-3 + 1e-3 * np.cos(2 * math.pi * 2e9 * time)
    mean, = lnta_block.project(time, values, (0.0,), 1e-9, 21e-9)
    assert mean == pytest.approx(9.5e-3, rel=1e-6)


def test_projection_fails_a_partial_period_or_a_window_outside():
    time, inj, _ = tones_record(0.03, 0.015, 1e-5)
    with pytest.raises(BlockError, match="periods"):
        lnta_block.project(time, inj, (lnta_block.TX_FREQUENCY,), 21e-9, 31.1e-9)
    with pytest.raises(BlockError):
        lnta_block.project(time, inj, (lnta_block.TX_FREQUENCY,), 25e-9, 45e-9)
    with pytest.raises(BlockError):
        lnta_block.project(time[::-1], inj, (lnta_block.TX_FREQUENCY,), 21e-9, 41e-9)


def test_third_order_fails_without_tones():
    with pytest.raises(BlockError):
        lnta_block.third_order(1e-5, 0.0, 0.01)
    with pytest.raises(BlockError):
        lnta_block.third_order(math.nan, 0.03, 0.01)


# parameter file

def parameters(count=3):
    generator = np.random.default_rng(4)

    def complex_values(*shape):
        return generator.normal(size=shape) + 1j * generator.normal(size=shape)

    frequencies = np.linspace(1.8e9, 2.2e9, count)
    return dict(
        corner="tt", reference_current=9.45e-3,
        admittance=dict(frequencies=frequencies, y=complex_values(count, 2, 2), out=complex_values(count, 2)),
        noise=dict(frequencies=frequencies, current=np.full(count, CURRENT), voltage=np.full(count, VOLTAGE),
                   correlation=np.full(count, CORRELATION), fit_residual=1e-9),
        intermodulation=dict(k=2.4 - 1.9j, k_lower_jammer=2.5 - 1.8j, k_spread_db=-0.1, tx_frequency=2e9,
                             jammer_frequency=2.05e9, im3_frequency=2.1e9, tx_dbm=-18.0, jammer_dbm=-25.0,
                             jammer_lower_dbm=-28.0, tx=0.001 - 0.034j, jammer=-0.004 - 0.015j,
                             im3=-2e-5 - 2e-6j, gain=-1.36 + 1.57j))


def test_parameter_file_round_trip(tmp_path):
    given = parameters()
    path = tmp_path / "lnta.json"
    lnta_block.write(path, given)
    found = lnta_block.read(path)
    assert found["corner"] == "tt" and found["reference_current"] == 9.45e-3
    assert found["admittance"]["y"].shape == (3, 2, 2)
    assert np.array_equal(found["admittance"]["y"], given["admittance"]["y"])
    assert np.array_equal(found["noise"]["correlation"], given["noise"]["correlation"])
    assert found["intermodulation"]["k"] == 2.4 - 1.9j
    stored = json.loads(path.read_text())
    assert stored["intermodulation"]["k"] == [2.4, -1.9]
    assert np.array(stored["admittance"]["y"]).shape == (3, 2, 2, 2)


def garble(data, change):
    section, key, value = change
    if key is None:
        del data[section]
    elif value is KeyError:
        del data[section][key]
    else:
        data[section][key] = value


@pytest.mark.parametrize("change", [
    ("noise", None, None),
    ("admittance", "out", KeyError),
    ("intermodulation", "k", KeyError),
    ("admittance", "y", [[[0.0, 1.0], [0.0, 1.0]]] * 3),
    ("admittance", "out", [[[0.0, 1.0], [0.0, 1.0]]] * 2),
    ("noise", "current", [1e-22, 1e-22]),
    ("noise", "voltage", [1e-19, "NaN", 1e-19]),
    ("noise", "current", [1e-22, True, 1e-22]),
    ("intermodulation", "k", 2.4),
    ("intermodulation", "gain", [1.0, 2.0, 3.0]),
    ("intermodulation", "tx_dbm", "-18"),
    ("intermodulation", "tx_dbm", [-18.0, 0.0]),
    ("admittance", "frequencies", []),
])
def test_read_fails_a_garbled_file(tmp_path, change):
    path = tmp_path / "lnta.json"
    lnta_block.write(path, parameters())
    data = json.loads(path.read_text())
    garble(data, change)
    text = json.dumps(data).replace('"NaN"', "NaN")
    path.write_text(text)
    with pytest.raises(BlockError):
        lnta_block.read(path)


def test_read_fails_a_missing_or_broken_file(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        lnta_block.read(tmp_path / "none.json")
    path = tmp_path / "lnta.json"
    lnta_block.write(path, parameters())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(BlockError, match="JSON"):
        lnta_block.read(path)
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(BlockError):
        lnta_block.read(path)


def test_write_fails_bad_parameters(tmp_path):
    given = parameters()
    given["admittance"]["y"][1, 0, 1] = math.inf
    with pytest.raises(BlockError):
        lnta_block.write(tmp_path / "lnta.json", given)
    given = parameters()
    given["noise"]["frequencies"] = given["noise"]["frequencies"][:2]
    with pytest.raises(BlockError):
        lnta_block.write(tmp_path / "lnta.json", given)
    assert not (tmp_path / "lnta.json").exists()



def test_file_without_two_tone_reads_and_fails_where_needed(tmp_path):
    given = parameters()
    del given["intermodulation"]
    path = tmp_path / "lnta.json"
    lnta_block.write(path, given)
    assert "intermodulation" not in json.loads(path.read_text())
    found = lnta_block.read(path)
    assert "intermodulation" not in found
    assert np.array_equal(found["admittance"]["y"], given["admittance"]["y"])
    with pytest.raises(BlockError, match="two-tone"):
        lnta_block.intermodulation_of(found)
    lnta_block.write(path, parameters())
    assert lnta_block.intermodulation_of(lnta_block.read(path))["k"] == 2.4 - 1.9j


@pytest.mark.parametrize("section", [None, {}, [], "none"])
def test_an_intermodulation_section_that_is_there_is_checked(tmp_path, section):
    path = tmp_path / "lnta.json"
    lnta_block.write(path, parameters())
    data = json.loads(path.read_text())
    data["intermodulation"] = section
    path.write_text(json.dumps(data))
    with pytest.raises(BlockError):
        lnta_block.read(path)


@pytest.mark.parametrize("two_tone", [False, True])
def test_block_parameters_make_the_two_tone_run_only_when_asked(tmp_path, monkeypatch, two_tone):
    made = []
    monkeypatch.setattr(lnta_block.bench, "lnta_reference", lambda where, name=None: 9.45e-3)
    monkeypatch.setattr(lnta_block.bench, "corner", lambda name=None: {"corner": "ss_hot"})
    monkeypatch.setattr(lnta_block, "admittance", lambda *arguments: made.append("admittance") or {})
    monkeypatch.setattr(lnta_block, "noise", lambda *arguments: made.append("noise") or {})
    monkeypatch.setattr(lnta_block, "intermodulation", lambda *arguments: made.append("two-tone") or {})
    found = lnta_block.block_parameters(tmp_path, [2e9], two_tone=two_tone)
    assert made == ["admittance", "noise"] + (["two-tone"] if two_tone else [])
    assert ("intermodulation" in found) is two_tone


# the block in ngspice

@pytest.mark.slow
def test_block_admittance_at_tt(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "MICROCANCELLER_SEED"):
        monkeypatch.delenv(variable, raising=False)
    found = lnta_block.admittance(tmp_path, [2.0e9, 2.2e9], name="tt")
    y = found["y"]
    # the sparam bench gives about 25 mS for the LNTA and canceller at inj, 2.2 GHz, code 0
    assert 10e-3 < y[1, 1, 1].real < 60e-3
    # Cin joins the ports, so Y is reciprocal and its susceptance about that of 20 pF
    assert abs(y[1, 0, 1] - y[1, 1, 0]) < 1e-3 * abs(y[1, 0, 1])
    assert -y[1, 0, 1].imag / (2 * math.pi * 2.2e9) == pytest.approx(20e-12, rel=0.1)
    # out sees rf_in only through inj
    assert np.all(np.abs(found["out"][:, 0]) < 1e-6 * np.abs(found["out"][:, 1]))
    assert 1 < abs(found["out"][1, 1]) < 10
