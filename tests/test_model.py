import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from microcanceller import core_block, measure, model, search  # noqa: E402

FREQUENCY = 2e9
NODES = core_block.NODES
LEAK = 1e-12


def synthetic_core(branches=(), stamps=None):
    """Core parameters at 2 GHz only: tiny leaks to ground at every net, branches (a, b, siemens)
    in the base, and stamps {pin: [(a, b, siemens)]} switched in by a pin."""
    count = len(NODES)

    def matrix(pairs):
        y = np.zeros((count, count), dtype=complex)
        for a, b, siemens in pairs:
            i, j = NODES.index(a), NODES.index(b)
            y[i, i] += siemens
            y[j, j] += siemens
            y[i, j] -= siemens
            y[j, i] -= siemens
        return y

    base = matrix(branches) + LEAK * np.eye(count)
    delta = {pin: matrix((stamps or {}).get(pin, ()))[None] for pin in search.PINS}
    return dict(nodes=list(NODES), frequencies=np.array([FREQUENCY]), base=base[None], delta=delta)


def synthetic_lnta(y=None, out=(0.0, 1.0), current=0.0, voltage=0.0, correlation=0.0):
    y = np.zeros((2, 2), dtype=complex) if y is None else np.asarray(y, dtype=complex)
    return dict(admittance=dict(frequencies=np.array([FREQUENCY]), y=y[None], out=np.array([out], dtype=complex)),
                noise=dict(frequencies=np.array([FREQUENCY]), current=np.array([current]),
                           voltage=np.array([voltage]), correlation=np.array([correlation], dtype=complex)))


def lossless(coupling=1.0):
    inductance = 4e-9
    k = np.full((3, 3), coupling)
    return model.Transformer(inductance=(inductance,) * 3, resistance=(0.0, 0.0, 0.0),
                             coupling=tuple(map(tuple, k)), centre_tap=1e-9)


# transformer

def test_lossless_unit_coupling_gives_one_to_two():
    fitted = model.Model(lossless(), synthetic_core(), synthetic_lnta())
    voltages = fitted.solve([search.ZERO], FREQUENCY, [{"pri": 1 / 50}])[0, :, 0]
    primary, plus, minus, tap = (voltages[model.NODES.index(node)] for node in ("pri", "sec_p", "sec_n", "ct"))
    assert abs(primary) > 1e-3
    assert (plus - minus) / primary == pytest.approx(2.0, rel=1e-6)
    assert (plus - tap) / primary == pytest.approx(1.0, rel=1e-6)
    assert (tap - minus) / primary == pytest.approx(1.0, rel=1e-6)


def test_read_transformer_of_the_project():
    found = model.read_transformer(ROOT / "tb" / "transformer.sp")
    assert found.inductance == pytest.approx((4e-9, 4e-9, 4e-9))
    assert found.resistance == pytest.approx((6.283, 8.378, 8.378))
    assert found.coupling[0][1] == pytest.approx(0.85)
    assert found.coupling[1][2] == pytest.approx(0.9)
    assert found.centre_tap == pytest.approx(1e-9)
    # Q 8 of the primary at 2 GHz
    assert (2 * math.pi * 2e9 * 4e-9) / found.resistance[0] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Kss Lsp Lsn 0.9\n", ""),
    lambda text: text.replace("Lct ct vss 1n", "Lct ct vss one"),
    lambda text: text.replace("Kps Lp Lsp 0.85", "Kps Lp Lsn 0.85"),
    lambda text: text + ".subckt other a b\n.ends other\n" + text.split(".subckt")[1].join([".subckt", ""]),
])
def test_garbled_transformer_fails(tmp_path, edit):
    path = tmp_path / "transformer.sp"
    path.write_text(edit((ROOT / "tb" / "transformer.sp").read_text()))
    with pytest.raises(model.ModelError):
        model.read_transformer(path)


def test_missing_transformer_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_transformer(tmp_path / "transformer.sp")


# a rung alone

def test_rung_alone_into_a_known_load():
    rung, switch, load, drive, volts = 1 / 180.0, 1 / 27.0, 0.02, 1e3, 0.3
    core = synthetic_core(branches=[("rdac_in", "rung4", rung), ("sum", "inj", 1e3)],
                          stamps={"r4": [("rung4", "sum", switch)]})
    # rdac_in driven by a Norton source of 1 mohm
    core["base"][0][NODES.index("rdac_in"), NODES.index("rdac_in")] += drive
    fitted = model.Model(lossless(0.5), core, synthetic_lnta(y=[[0, 0], [0, load]]))
    voltages = fitted.solve([search.Code(1, 16, 0), search.ZERO], FREQUENCY, [{"rdac_in": volts * drive}])
    current = voltages[:, model.NODES.index("inj"), 0] * load
    expected = volts / (1 / drive + 1 / rung + 1 / switch + 1 / 1e3 + 1 / load)
    assert current[0] == pytest.approx(expected, rel=1e-6)
    assert abs(current[1]) < 1e-6 * expected


def test_stamps_add_by_pin():
    core = synthetic_core(stamps={"c0": [("plate0", "sum", 0.01)], "rpol": [("rdac_in", "fn", 0.1)]})
    fitted = model.Model(lossless(0.5), core, synthetic_lnta())
    both, plate, polarity = fitted.core_admittance(
        [search.Code(2, 0, 1), search.Code(1, 0, 1), search.Code(2, 0, 0)], FREQUENCY)
    base = core["base"][0]
    assert np.allclose(both - base, (plate - base) + (polarity - base))
    assert not np.allclose(plate, base)


# noise

def test_noise_figure_of_a_quiet_amplifier_and_of_one_as_noisy_as_the_antenna():
    series = 0.01
    y = [[series, -series], [-series, series]]
    quiet = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta(y=y))
    assert quiet.noise_figure([search.ZERO], FREQUENCY, -273.15)[0] == pytest.approx(0.0, abs=1e-6)
    # the antenna's noise current into inj, through the noiseless series element
    antenna = 4 * measure.BOLTZMANN * measure.T0 * 50 / (50 + 1 / series) ** 2
    noisy = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta(y=y, current=antenna))
    assert noisy.noise_figure([search.ZERO], FREQUENCY, -273.15)[0] == pytest.approx(10 * math.log10(2), abs=1e-3)


# agreement and worst picks

def test_agreement_sign_and_size():
    gain_db, phase_deg = model.agreement(2.0 * np.exp(1j * math.radians(40)), np.exp(1j * math.radians(30)))
    assert gain_db == pytest.approx(6.0206, abs=1e-3)
    assert phase_deg == pytest.approx(10.0, abs=1e-9)
    gain_db, phase_deg = model.agreement(0.5, -1.0 + 0j)
    assert gain_db == pytest.approx(-6.0206, abs=1e-3)
    assert abs(phase_deg) == pytest.approx(180.0)


@pytest.mark.parametrize("bad", [0.0, float("nan"), None, "1"])
def test_agreement_refuses_bad_gains(bad):
    with pytest.raises(model.ModelError):
        model.agreement(bad, 1.0)
    with pytest.raises(model.ModelError):
        model.agreement(1.0, bad)


class StubModel:
    def __init__(self, errors):
        self.errors = errors

    def gain(self, codes):
        return [self.errors.get((("r" if code.r else "c"), code.quadrant), 1.0) for code in codes]


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_agreement_rows_take_the_worst_quadrant_in_either_order(first, second):
    import model as model_bench
    circuit = {code: 1.0 + 0j for code in model.full_code_codes().values()}
    stub = StubModel({("r", first): 10 ** (0.2 / 20), ("r", second): 10 ** (-0.4 / 20),
                      ("c", first): np.exp(1j * math.radians(-2.0)), ("c", second): np.exp(1j * math.radians(1.0))})
    figures = model_bench.agreement_rows(stub, circuit)
    assert figures["rdac_gain_error_db"] == pytest.approx(0.4, abs=1e-9)
    assert figures["cdac_phase_error_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["rdac_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cdac_gain_error_db"] == pytest.approx(0.0, abs=1e-9)


# parameter files

def core_file(tmp_path):
    path = tmp_path / "core.npz"
    core_block.write(path, synthetic_core())
    return path


def test_core_parameters_round_trip(tmp_path):
    found = core_block.read(core_file(tmp_path))
    assert found["nodes"] == list(NODES)
    assert found["base"].shape == (1, len(NODES), len(NODES))


def test_missing_core_parameters_fail(tmp_path):
    with pytest.raises(core_block.CoreError):
        core_block.read(tmp_path / "core.npz")


def test_garbled_core_parameters_fail(tmp_path):
    path = core_file(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(core_block.CoreError):
        core_block.read(path)


@pytest.mark.parametrize("change", ["drop", "shape", "nan", "nodes"])
def test_wrong_core_entries_fail(tmp_path, change):
    parameters = synthetic_core()
    stored = {"nodes": np.array(parameters["nodes"]), "frequencies": parameters["frequencies"],
              "base": parameters["base"], **{f"delta_{pin}": parameters["delta"][pin] for pin in search.PINS}}
    if change == "drop":
        del stored["delta_c0"]
    elif change == "shape":
        stored["base"] = stored["base"][:, :-1, :]
    elif change == "nan":
        stored["delta_r1"] = stored["delta_r1"] * np.nan
    else:
        stored["nodes"] = stored["nodes"][::-1]
    path = tmp_path / "core.npz"
    np.savez(path, **stored)
    with pytest.raises(core_block.CoreError):
        core_block.read(path)


def test_model_refuses_a_frequency_it_has_no_point_at():
    fitted = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta())
    with pytest.raises(model.ModelError):
        fitted.gain([search.ZERO], 2.1e9)


# effective IIP3

def test_iip3_gain_is_half_the_cancellation_with_a_linear_canceller():
    assert model.iip3_gain_db(20.0, 1e-3, 0.0) == pytest.approx(10.0, abs=1e-9)
    assert model.iip3_gain_db(0.0, 1e-3, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_iip3_gain_is_held_back_by_the_canceller_distortion():
    # at 20 dB the LNTA's IM3 falls to a tenth, and the canceller adds another tenth
    assert model.iip3_gain_db(20.0, 1.0, 0.1) == pytest.approx(10 * math.log10(5), abs=1e-9)
    gains = model.iip3_gain_db([0.0, 10.0, 30.0, 60.0], 1.0, 0.01)
    assert np.all(np.diff(gains) > 0)
    assert gains[-1] < 20.0


@pytest.mark.parametrize("lnta, canceller", [(0.0, 0.1), (1.0, -0.1), (float("nan"), 0.1), (1.0, float("inf"))])
def test_iip3_gain_refuses_bad_terms(lnta, canceller):
    with pytest.raises(model.ModelError):
        model.iip3_gain_db(20.0, lnta, canceller)


def test_half_duplex_product_falls_in_the_receive_channel():
    assert model.HalfDuplex(tx=2.0e9, jammer=2.05e9).im3 == pytest.approx(2.1e9)


# compression

def test_gain_change_of_a_known_cubic():
    assert model.gain_change_db(-0.1, 1.0) == pytest.approx(20 * math.log10(0.9))
    assert model.gain_change_db(0.1, 1.0) == pytest.approx(20 * math.log10(1.1))


def test_compression_point_of_a_real_cubic():
    # 1 - x c = 10^(-1/20) at x = (1 - 0.8913) / c, in dBm against a unit of 0.5 V at 0 dBm
    cubic, unit = -0.01, 0.5
    x = (1 - 10 ** (-1 / 20)) / 0.01
    assert model.compression_point_dbm(cubic, unit) == pytest.approx(10 * math.log10(x / unit ** 2), abs=1e-9)
    assert model.compression_point_dbm(0.01, unit) is None
    assert model.compression_point_dbm(0.0, unit) is None


class StubBand:
    def __init__(self, edges):
        self.edges = edges

    def best_codes(self, phases, leak_dbm):
        return {phase: (search.ZERO, 30.0) for phase in phases}

    def band_cancellation(self, code, phase, leak_dbm, delay, offsets):
        return np.array(self.edges.get(phase, (30.0, 30.0)))


@pytest.mark.parametrize("first, second", [(45, 270), (270, 45)])
def test_band_row_takes_the_worst_phase_and_edge_in_either_order(first, second):
    import model as model_bench
    figures, _ = model_bench.band_rows(StubBand({first: (19.0, 25.0), second: (24.0, 21.0)}))
    assert figures["band_cancellation_db"] == pytest.approx(19.0)


class StubNoise:
    def __init__(self, values):
        self.values = values

    def noise_figure(self, codes, frequency, celsius):
        return np.array(self.values)


@pytest.mark.parametrize("values", [[4.0, 4.9, 4.5, 4.6, 4.5], [4.0, 4.5, 4.6, 4.5, 4.9]])
def test_noise_row_takes_the_worst_quadrant_in_either_order(values):
    import model as model_bench
    figures = model_bench.noise_rows(StubNoise(values))
    assert figures["nf_off_db"] == pytest.approx(4.0)
    assert figures["nf_degradation_db"] == pytest.approx(0.9)


# match

def test_antenna_port_of_a_known_resistor():
    # 100 ohm from rf_in to ground: S11 = (100 - 50) / (100 + 50), -9.54 dB
    fitted = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta(y=[[0.01, 0], [0, 1e-3]]))
    port = fitted.antenna_port(search.ZERO)
    assert port.s_db[0, 0, 0] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert port.s[0, 0, 0].real > 0
    low = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta(y=[[0.04, 0], [0, 1e-3]]))
    assert low.antenna_port(search.ZERO).s[0, 0, 0].real == pytest.approx(-1 / 3, abs=1e-6)


def test_antenna_port_needs_points_in_the_band():
    fitted = model.Model(lossless(0.5), synthetic_core(), synthetic_lnta())
    with pytest.raises(model.ModelError):
        fitted.antenna_port(search.ZERO, low=3e9, high=4e9)


# the split between the model benches

def test_iip3_row_fails_without_the_two_tone_section_before_any_run(tmp_path, monkeypatch):
    import model as model_bench
    from microcanceller import lnta_block

    def no_run(*arguments):
        raise AssertionError("cross-modulation run started")

    monkeypatch.setattr(model_bench.core_distortion, "cross_modulation", no_run)
    fitted = model.Model(lossless(0.5), synthetic_core(), dict(synthetic_lnta(), corner="tt"))
    found = {model_bench.IIP3_PHASE: (search.Code(2, 12, 20), 30.0)}
    with pytest.raises(lnta_block.BlockError, match="two-tone"):
        model_bench.intermodulation_rows(fitted, tmp_path, found)


@pytest.mark.parametrize("corner, two_tone", [("tt", True), ("ss_hot", False)])
def test_model_bench_makes_the_iip3_runs_at_tt_only(tmp_path, monkeypatch, corner, two_tone):
    import model as model_bench
    asked = []
    monkeypatch.setattr(model_bench.bench, "corner", lambda name=None: dict(corner=corner, vdd=1.2, vddh=3.3, temp=27))
    monkeypatch.setattr(model_bench.bench, "folder", lambda name: tmp_path)
    monkeypatch.setattr(model_bench, "parameters", lambda where, two_tone: asked.append(two_tone) or "fitted")
    monkeypatch.setattr(model_bench, "circuit_gains", lambda where, codes: {})
    monkeypatch.setattr(model_bench, "agreement_rows", lambda fitted, circuit: {"rdac_gain_error_db": 0.1})
    monkeypatch.setattr(model_bench, "band_rows", lambda fitted: ({"band_cancellation_db": 25.0}, {}))
    monkeypatch.setattr(model_bench, "noise_rows", lambda fitted: {})
    monkeypatch.setattr(model_bench, "match_rows", lambda fitted: {})
    monkeypatch.setattr(model_bench, "intermodulation_rows",
                        lambda fitted, where, found: ({"iip3_gain_db": 9.9}, None))
    figures = model_bench.run()
    assert asked == [two_tone]
    assert ("iip3_gain_db" in figures) is two_tone
    assert not any(name.startswith("canceller_gain") for name in figures)


# compression of the model

def staircase(cubic, unit=0.7431, g1=2.54e-3 - 0.4e-3j, reverse=False):
    powers = np.arange(13.0)
    emf = unit * np.sqrt(10 ** (powers / 10))
    current = g1 * emf * (1 + cubic * emf ** 2)
    order = slice(None, None, -1) if reverse else slice(None)
    return dict(tap_dbm=powers[order], tap_emf=emf[order], current=current[order])


@pytest.mark.parametrize("cubic", [-0.004, 0.003 + 0.002j])
def test_compression_rows_of_a_known_cubic(cubic):
    import model_compression
    figures = model_compression.compression_rows(staircase(cubic))
    for dbm in (6, 12):
        amplitude = 0.7431 * math.sqrt(10 ** (dbm / 10))
        want = 20 * math.log10(abs(1 + cubic * amplitude ** 2))
        assert figures[f"canceller_gain_{dbm}dbm_db"] == pytest.approx(want, rel=1e-6)
    # -0.004 /V^2 takes 0.077 dB off at +6 dBm, so a factor of 2 or a swapped sign shows
    if cubic == -0.004:
        assert -0.09 < figures["canceller_gain_6dbm_db"] < -0.065
    else:
        assert figures["canceller_gain_6dbm_db"] > 0


def test_compression_rows_read_the_scale_from_the_first_step():
    import model_compression
    # a staircase that starts 3 dB up gives the same gain change at the same power
    shifted = staircase(-0.004)
    shifted["tap_dbm"] = shifted["tap_dbm"] + 3.0
    shifted["tap_emf"] = shifted["tap_emf"] * math.sqrt(10 ** 0.3)
    shifted["current"] = (2.54e-3 - 0.4e-3j) * shifted["tap_emf"] * (1 - 0.004 * shifted["tap_emf"] ** 2)
    plain = model_compression.compression_rows(staircase(-0.004))
    assert model_compression.compression_rows(shifted)["canceller_gain_6dbm_db"] == pytest.approx(
        plain["canceller_gain_6dbm_db"], rel=1e-9)


@pytest.mark.parametrize("garble", ["missing", "nan", "short"])
def test_compression_rows_fail_a_missing_or_garbled_staircase(garble):
    import model_compression
    found = staircase(-0.004)
    if garble == "missing":
        del found["current"]
    elif garble == "nan":
        found["current"][4] = complex(math.nan, 0)
    else:
        found["tap_emf"] = found["tap_emf"][:-1]
    with pytest.raises((KeyError, measure.MeasureError)):
        model_compression.compression_rows(found)
