import cmath
import math
import shutil

import numpy as np
import pytest

from microcanceller import bench, core_distortion
from microcanceller.core_distortion import (IM3_FREQUENCY, JAMMER_FREQUENCY, TAP_FREQUENCY, WINDOW,
                                            fit_compression, im3_coefficient, k_spread_db, tones)
from microcanceller.measure import MeasureError
from microcanceller.search import Code

FREQUENCIES = [TAP_FREQUENCY, JAMMER_FREQUENCY, IM3_FREQUENCY]
START = 3e-9


def ngspice_time(stop, seed=1):
    """Uneven time steps of 2 to 7 ps, as a transient run writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 7e-12, int(stop / 2e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def wave(time, phasors, offset=0.0):
    """Re(sum A exp(j w t)) over (frequency, A) and an offset."""
    values = offset + np.zeros_like(time)
    for frequency, phasor in phasors:
        values = values + np.real(phasor * np.exp(2j * math.pi * frequency * time))
    return values


# Fourier projection

def test_tones_gives_back_amplitudes_and_phases():
    time = ngspice_time(START + WINDOW + 1e-9)
    given = [1.9e-3 * cmath.exp(1j * math.radians(169.0)), 6.0e-4 * cmath.exp(1j * math.radians(-40.0)),
             2.0e-5 * cmath.exp(1j * math.radians(65.0))]
    values = wave(time, zip(FREQUENCIES, given), offset=3e-4)
    found = tones(time, values, FREQUENCIES, START)
    for result, phasor in zip(found, given):
        assert abs(result) == pytest.approx(abs(phasor), rel=1e-4)
        assert math.degrees(cmath.phase(result / phasor)) == pytest.approx(0.0, abs=0.01)


def test_tones_reads_a_sine_as_a_cosine_90_degrees_late():
    time = ngspice_time(START + WINDOW + 1e-9, seed=2)
    values = 0.5 * np.sin(2 * math.pi * JAMMER_FREQUENCY * time + math.radians(20.0))
    found = tones(time, values, FREQUENCIES, START)
    assert abs(found[1]) == pytest.approx(0.5, rel=1e-5)
    assert math.degrees(cmath.phase(found[1])) == pytest.approx(20.0 - 90.0, abs=0.01)
    assert abs(found[0]) < 1e-6 and abs(found[2]) < 1e-6


def test_tones_keeps_neighbouring_products_out():
    # the other products of the two tones, 50 MHz apart, must not leak into the three
    time = ngspice_time(START + WINDOW + 1e-9, seed=3)
    values = wave(time, [(1.95e9, 1e-3), (2.15e9, 1e-3), (4.05e9, 1e-3), (0.05e9, 1e-3)])
    assert np.max(np.abs(tones(time, values, FREQUENCIES, START))) < 1e-8


def test_tones_fails_a_window_of_no_whole_periods_or_outside_the_record():
    time = ngspice_time(START + WINDOW + 1e-9)
    values = np.cos(2 * math.pi * TAP_FREQUENCY * time)
    with pytest.raises(MeasureError):
        tones(time, values, FREQUENCIES, START, length=19.5e-9)
    with pytest.raises(MeasureError):
        tones(time, values, FREQUENCIES, START + 2e-9)
    with pytest.raises(MeasureError):
        tones(time, values, FREQUENCIES, -1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "order", "text", "sparse", "frequency"])
def test_tones_fails_garbled_input(garble):
    time = ngspice_time(START + WINDOW + 1e-9)
    values = np.cos(2 * math.pi * TAP_FREQUENCY * time)
    frequencies = list(FREQUENCIES)
    if garble == "nan":
        values[len(values) // 2] = math.nan
    elif garble == "short":
        values = values[:-1]
    elif garble == "order":
        time = time.copy()
        time[100], time[101] = time[101], time[100]
    elif garble == "text":
        values = ["x"] * len(time)
    elif garble == "sparse":
        time, values = time[::20], values[::20]
    elif garble == "frequency":
        frequencies[0] = -TAP_FREQUENCY
    with pytest.raises(MeasureError):
        tones(time, values, frequencies, START)


# IM3 coefficient

def test_im3_coefficient_takes_out_the_tone_phases():
    k = 1.4e-6 * cmath.exp(1j * math.radians(65.0))
    emf = 0.74 * cmath.exp(1j * math.radians(30.0))
    jammer = 0.05 * cmath.exp(1j * math.radians(-50.0))
    # the product at 2 f_J - f_TX turns with 2 phi_J - phi_TX
    im3 = k * abs(emf) * abs(jammer) ** 2 * cmath.exp(1j * math.radians(2 * -50.0 - 30.0))
    found = im3_coefficient(im3, emf, jammer)
    assert abs(found) == pytest.approx(abs(k), rel=1e-12)
    assert math.degrees(cmath.phase(found)) == pytest.approx(65.0, abs=1e-9)


def test_im3_coefficient_from_a_synthetic_transient():
    k = 2.0e-6 * cmath.exp(1j * math.radians(-120.0))
    emf = 0.74 * cmath.exp(1j * math.radians(-90.0))
    jammer = 0.05 * cmath.exp(1j * math.radians(40.0))
    im3 = k * jammer ** 2 * emf.conjugate()
    time = ngspice_time(START + WINDOW + 1e-9, seed=4)
    current = wave(time, [(TAP_FREQUENCY, 1.9e-3), (JAMMER_FREQUENCY, 6e-4j), (IM3_FREQUENCY, im3)])
    measured_emf = tones(time, wave(time, [(TAP_FREQUENCY, emf)]), FREQUENCIES, START)[0]
    measured_jammer = tones(time, wave(time, [(JAMMER_FREQUENCY, jammer)], 0.6), FREQUENCIES, START)[1]
    found = im3_coefficient(tones(time, current, FREQUENCIES, START)[2], measured_emf, measured_jammer)
    # the product is 2e-6 of the TX tone, near the floor that resampling uneven steps leaves
    assert abs(found) == pytest.approx(abs(k), rel=1e-3)
    assert math.degrees(cmath.phase(found / k)) == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("phasors", [(1e-9, 0.0, 0.05), (1e-9, 0.7, 0.0), (math.nan, 0.7, 0.05), ("x", 0.7, 0.05),
                                     (1e-9, None, 0.05)])
def test_im3_coefficient_fails_garbled_input(phasors):
    with pytest.raises(MeasureError):
        im3_coefficient(*phasors)


def test_k_spread_in_either_order():
    low, high = 1.0e-6, 1.0e-6 * 10 ** (0.3 / 20) * 1j
    assert k_spread_db([low, high]) == pytest.approx(0.3)
    assert k_spread_db([high, low]) == pytest.approx(0.3)


@pytest.mark.parametrize("values", [[1e-6], [1e-6, 0.0], [1e-6, math.nan], [1e-6, 1e-6, 1e-6]])
def test_k_spread_fails_garbled_input(values):
    with pytest.raises(MeasureError):
        k_spread_db(values)


# compression fit

STAIRCASE_EMF = 0.7431 * np.sqrt(10 ** (np.arange(13) / 10))


@pytest.mark.parametrize("c3", [-2.4e-4 - 7.0e-4j, 3.0e-3 + 1.0e-3j])
@pytest.mark.parametrize("reverse", [False, True])
def test_fit_compression_gives_back_g1_and_c3(c3, reverse):
    g1 = 2.54e-3 * cmath.exp(1j * math.radians(169.0))
    amplitude = STAIRCASE_EMF[::-1] if reverse else STAIRCASE_EMF
    current = g1 * amplitude * (1 + c3 * amplitude ** 2)
    found_g1, found_c3 = fit_compression(amplitude, current)
    assert found_g1 == pytest.approx(g1, rel=1e-9)
    assert found_c3 == pytest.approx(c3, rel=1e-9)
    # an expansion keeps its sign, a compression its own
    assert math.copysign(1, found_c3.real) == math.copysign(1, c3.real)


def test_fit_compression_of_a_linear_core_is_zero():
    g1, c3 = fit_compression(STAIRCASE_EMF, 2.5e-3 * STAIRCASE_EMF)
    assert g1 == pytest.approx(2.5e-3)
    assert abs(c3) < 1e-12


@pytest.mark.parametrize("garble", ["nan", "short", "two", "zero", "text", "none"])
def test_fit_compression_fails_garbled_input(garble):
    amplitude = list(STAIRCASE_EMF)
    current = list(2.5e-3 * STAIRCASE_EMF)
    if garble == "nan":
        current[3] = math.nan
    elif garble == "short":
        current = current[:-1]
    elif garble == "two":
        amplitude, current = amplitude[:2], current[:2]
    elif garble == "zero":
        amplitude[0] = 0.0
    elif garble == "text":
        current[0] = "x"
    elif garble == "none":
        current = None
    with pytest.raises(MeasureError):
        fit_compression(amplitude, current)


# deck and gates

def test_gate_lines_follow_the_code():
    lines = core_distortion.gate_lines(Code(2, 31, 0)).splitlines()
    assert "Rg_r4 g_r4 vddh 1k" in lines and "Rg_r4b g_r4b 0 1k" in lines
    assert "Rg_c0 g_c0 0 1k" in lines and "Rg_c0b g_c0b vddh 1k" in lines
    assert "Rg_rpol g_rpol vddh 1k" in lines and "Rg_cpol g_cpol 0 1k" in lines
    assert len(lines) == 24


def test_core_gates_of_the_schematic_core(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    gates = core_distortion.core_gates(core_distortion.core_paths())
    assert len(gates) == 24
    assert gates["xcore.xswitches.xmrp"] == ("rpol", True)
    assert gates["xcore.xswitches.xmrn"] == ("rpol", False)


def test_deck_holds_inj_at_its_level_and_the_gates(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("MICROCANCELLER_CORNER", "tt")
    text = core_distortion.deck(Code(1, 31, 31), "0 0 1e-9 1", "tran 5p 1n", core_distortion.core_paths(),
                                "wrdata gates.txt vgs_0")
    assert "Bjam jam 0 v = 0.6 + v(jlevel) * v(env) * v(ujam)" in text
    assert "Vinj inj jam dc 0" in text
    assert "Rg_rpol g_rpol 0 1k" in text


def write_gates(path, values):
    names = [f"vgs_{index}" for index in range(len(values))]
    path.write_text(" frequency " + " ".join(names) + "\n 2e9 " + " ".join(f"{value:.4f}" for value in values) + "\n")
    return names


GATES = {"xcore.xswitches.xmr4d": ("r4", True), "xcore.xswitches.xmr4s": ("r4", False)}


def test_check_gates_passes_the_code_and_fails_a_wrong_state(tmp_path):
    names = write_gates(tmp_path / "gates.txt", [-1.39, 1.91])
    core_distortion.check_gates(tmp_path, Code(1, 16, 0), GATES, names, 3.3)
    with pytest.raises(bench.BenchError):
        core_distortion.check_gates(tmp_path, Code(1, 0, 0), GATES, names, 3.3)
    write_gates(tmp_path / "gates.txt", [0.5, 1.91])
    with pytest.raises(bench.BenchError):
        core_distortion.check_gates(tmp_path, Code(1, 16, 0), GATES, names, 3.3)


def test_check_gates_fails_a_missing_or_garbled_file(tmp_path):
    names = ["vgs_0", "vgs_1"]
    with pytest.raises(MeasureError):
        core_distortion.check_gates(tmp_path, Code(1, 16, 0), GATES, names, 3.3)
    (tmp_path / "gates.txt").write_text(" frequency vgs_0 vgs_1\n 2e9 -1.39\n")
    with pytest.raises(MeasureError):
        core_distortion.check_gates(tmp_path, Code(1, 16, 0), GATES, names, 3.3)


@pytest.mark.parametrize("step", [core_distortion.STEP, core_distortion.CROSS_STEP])
def test_check_steps_passes_a_fixed_step_and_fails_a_cut_one(step):
    time = 1e-9 + np.arange(int(round(10e-9 / step)) + 1) * step
    core_distortion.check_steps(time, 2e-9, 10e-9, step)
    time[int(round(5e-9 / step))] -= step / 2
    with pytest.raises(bench.BenchError):
        core_distortion.check_steps(time, 2e-9, 10e-9, step)
    with pytest.raises(bench.BenchError):
        core_distortion.check_steps(1e-9 + np.arange(2001) * step / 2, 2e-9, 10e-9, step)


def test_read_run_fails_a_short_or_garbled_record(tmp_path):
    header = " time i(vinj) v(emf) v(pri) v(inj)\n"
    rows = "".join(f" {t:.6e} 1e-3 0.5 0.4 0.6\n" for t in np.arange(0, 10e-9, 5e-12))
    (tmp_path / "tones_0.txt").write_text(header + rows)
    assert core_distortion.read_run(tmp_path, 0, 9e-9)["scale"].size == len(rows.splitlines())
    with pytest.raises(bench.BenchError):
        core_distortion.read_run(tmp_path, 0, 20e-9)
    (tmp_path / "tones_1.txt").write_text(header.replace("v(inj)", "v(out)") + rows)
    with pytest.raises(MeasureError):
        core_distortion.read_run(tmp_path, 1, 9e-9)
    with pytest.raises(MeasureError):
        core_distortion.read_run(tmp_path, 2, 9e-9)


def test_cross_modulation_fails_a_garbled_jammer(tmp_path):
    for jammer in (0.0, -0.05, 0.7, math.nan, "0.05", True):
        with pytest.raises(bench.BenchError):
            core_distortion.cross_modulation(tmp_path, Code(1, 31, 31), jammer)


# ngspice run of the schematic core, about 20 s of CPU

@pytest.mark.slow
def test_compression_of_full_code_in_q1_at_tt(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR", "MICROCANCELLER_SEED"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MICROCANCELLER_CORNER", "tt")
    found = core_distortion.compression(tmp_path, Code(1, 31, 31))
    assert found["tap_dbm"] == pytest.approx(np.arange(13), abs=0.05)
    g1, c3 = fit_compression(found["tap_emf"], found["current"])
    assert 1e-3 < abs(g1) < 5e-3
    # weakly nonlinear: less than 1 dB of compression at the top step, as the core bench finds
    assert abs(1 + c3 * found["tap_emf"][-1] ** 2) > 10 ** (-1 / 20)
    model = g1 * found["tap_emf"] * (1 + c3 * found["tap_emf"] ** 2)
    assert np.max(np.abs(model - found["current"]) / np.abs(found["current"])) < 1e-3
