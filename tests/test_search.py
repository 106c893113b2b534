import cmath
import json
import math

import numpy as np
import pytest

from microcanceller import measure, search
from microcanceller.search import Code, Response, SearchError


def rotate(degrees):
    return cmath.exp(1j * math.radians(degrees))


# Skewed and gapped constellation: the C axis sits 112 to 121 degrees from the R axis, the
# quadrants are turned a few degrees apart, and the top bits are short of binary.
R_AXIS = {1: rotate(3), 2: rotate(181), 3: rotate(178), 4: rotate(-2)}
C_AXIS = {1: rotate(115), 2: rotate(121), 3: rotate(-62), 4: rotate(-68)}
R_WEIGHT = [1.0, 2.03, 3.96, 7.9, 15.2]
C_WEIGHT = [1.0, 1.97, 4.05, 7.8, 15.6]
LEAK = 0.42 - 0.31j


SUM_LOAD = {1: (0.004 - 0.009j, 0.014 - 0.004j), 2: (0.005 - 0.008j, 0.012 - 0.005j),
            3: (0.004 - 0.009j, 0.014 - 0.004j), 4: (0.005 - 0.008j, 0.012 - 0.005j)}


def model(code, bend=0.0, loaded=True):
    """Gains of a code as the canceller makes them: a Norton current, lowered by the load that
    the steered rungs put on the summing node, into inj, which the code loads too. bend adds a
    compression that neither superposition nor that load can describe."""
    r = sum(w for bit, w in enumerate(R_WEIGHT) if code.r >> bit & 1)
    c = sum(w for bit, w in enumerate(C_WEIGHT) if code.c >> bit & 1)
    current = 0.004 * (0.02 + R_AXIS[code.quadrant] * r + 0.8 * C_AXIS[code.quadrant] * c)
    if loaded:
        load_r, load_c = SUM_LOAD[code.quadrant]
        current /= 1 + load_r * code.r + load_c * code.c
    current *= 1 - bend * 0.06 * ((r + c) / 62) ** 2 * rotate(25)
    load = 1 + (0.004 * r + 0.003j * c)
    return Response(leak=LEAK / load, tap=current * LEAK / load)


def every_code():
    return [Code(q, r, c) for q in search.QUADRANTS for r in range(32) for c in range(32)]


def sweep(emf, bend, loaded=True):
    return min(every_code(), key=lambda code: abs(model(code, bend, loaded).output(emf)))


def test_code_pins_and_quadrants():
    pins = Code(2, 0b10110, 1).pins()
    assert list(pins) == list(search.PINS)
    assert [pins[p] for p in ("r4", "r3", "r2", "r1", "r0")] == [1, 0, 1, 1, 0]
    assert [pins[p] for p in ("c4", "c3", "c2", "c1", "c0")] == [0, 0, 0, 0, 1]
    assert (pins["rpol"], pins["cpol"]) == (1, 0)
    assert (Code(4, 0, 0).pins()["rpol"], Code(4, 0, 0).pins()["cpol"]) == (0, 1)
    assert (Code(3, 0, 0).pins()["rpol"], Code(3, 0, 0).pins()["cpol"]) == (1, 1)
    with pytest.raises(SearchError):
        Code(5, 0, 0)
    with pytest.raises(SearchError):
        Code(1, 32, 0)


def test_probe_codes():
    codes = search.probe_codes()
    assert len(codes) == 44 == len(set(codes))
    assert Code(3, 16, 0) in codes and Code(4, 0, 8) in codes and Code(2, 3, 0) not in codes


def test_index_code_covers_every_code_once():
    codes = [search.index_code(i) for i in range(4096)]
    assert len(set(codes)) == 4096
    assert codes[0] == Code(1, 0, 0) and codes[-1] == Code(4, 31, 31)
    assert codes[1024 + 32 * 5 + 7] == Code(2, 5, 7)


def test_superposition_reproduces_a_canceller_without_summing_load():
    probes = {code: model(code, loaded=False) for code in search.probe_codes()}
    leak, tap = search.predict(probes)
    for code in (Code(1, 31, 31), Code(2, 17, 5), Code(3, 0, 22), Code(4, 9, 0)):
        expected = model(code, loaded=False)
        assert tap[code.quadrant - 1, code.r, code.c] == pytest.approx(expected.tap, rel=1e-12)
        assert leak[code.quadrant - 1, code.r, code.c] == pytest.approx(expected.leak, rel=1e-12)


def test_fitted_load_reproduces_a_loaded_canceller():
    probes = {code: model(code) for code in search.probe_codes()}
    simulated = dict(probes)
    for q in search.QUADRANTS:
        simulated.update({code: model(code) for code in (Code(q, 31, 31), Code(q, 5, 18), Code(q, 20, 3),
                                                         Code(q, 9, 9))})
    loading = search.fit_loading(probes, simulated)
    for q in search.QUADRANTS:
        assert loading[q][0] == pytest.approx(SUM_LOAD[q][0], rel=1e-9)
        assert loading[q][1] == pytest.approx(SUM_LOAD[q][1], rel=1e-9)
    leak, tap = search.predict(probes, loading)
    plain = search.predict(probes)[1]
    for code in (Code(1, 30, 29), Code(2, 17, 5), Code(3, 0, 22), Code(4, 13, 27)):
        expected = model(code)
        assert tap[code.quadrant - 1, code.r, code.c] == pytest.approx(expected.tap, rel=1e-9)
        # the load is what plain superposition misses
        assert abs(plain[code.quadrant - 1, code.r, code.c] / expected.tap - 1) > 0.03


def test_fitted_load_falls_back_to_the_shared_fit():
    probes = {code: model(code) for code in search.probe_codes()}
    simulated = dict(probes)
    simulated.update({code: model(code) for code in (Code(1, 31, 31), Code(1, 5, 18), Code(1, 20, 3),
                                                     Code(1, 9, 9), Code(2, 7, 7))})
    loading = search.fit_loading(probes, simulated)
    assert loading[1][0] == pytest.approx(SUM_LOAD[1][0], rel=1e-9)
    assert loading[3] == loading[4]
    assert search.fit_loading(probes, probes) == {q: (0.0, 0.0) for q in search.QUADRANTS}


def test_predict_needs_every_probe():
    probes = {code: model(code) for code in search.probe_codes()[1:]}
    with pytest.raises(SearchError):
        search.predict(probes)


@pytest.mark.parametrize("target", [Code(2, 19, 7), Code(4, 31, 30), Code(1, 1, 0), Code(3, 12, 25)])
def test_known_best_code_is_found(target):
    probes = {code: model(code, loaded=False) for code in search.probe_codes()}
    response = model(target, loaded=False)
    emf = -response.tap / response.leak
    found = search.candidates(search.predict(probes), emf)
    assert found[0] == target
    code, residual = search.best({code: model(code, loaded=False) for code in found}, emf)
    assert code == target and residual < 1e-15


def test_best_code_agrees_with_a_full_sweep():
    probes = {code: model(code, loaded=False) for code in search.probe_codes()}
    prediction = search.predict(probes)
    for phase, emf in search.leak_phasors(-18.0).items():
        assert search.candidates(prediction, emf)[0] == sweep(emf, 0.0, loaded=False), phase


def run_search(bend, level):
    """The search's stages against the model: probes, predicted best, then two corrections."""
    phasors = {"level": search.leak_phasors(level)}
    probes = {code: model(code, bend) for code in search.probe_codes()}
    exact = dict(probes)
    first = search.plan_exact(search.predict(probes), phasors)
    exact.update({code: model(code, bend) for codes in first["level"].values() for code in codes})
    after_first = {phase: search.best(exact, emf)[0] for phase, emf in phasors["level"].items()}
    for _ in range(2):
        chosen = search.plan_refine(probes, exact, phasors)
        exact.update({code: model(code, bend) for codes in chosen["level"].values() for code in codes})
    return phasors["level"], after_first, search.choose(exact, phasors["level"], exact[search.ZERO])


@pytest.mark.parametrize("level", [-18.0, -15.0])
@pytest.mark.parametrize("bend", [0.0, 1.0])
def test_refinement_finds_the_best_code_of_a_loaded_canceller(level, bend):
    phasors, after_first, table = run_search(bend, level)
    truth = {phase: sweep(emf, bend) for phase, emf in phasors.items()}
    # the prediction alone misses at some phases, so the case tests the refinement
    assert any(after_first[phase] != truth[phase] for phase in phasors)
    for phase in phasors:
        assert table[phase]["code"] == truth[phase], phase


def test_near_equal_codes_in_both_orders():
    emf = 0.05 + 0.0j
    near = Response(leak=1.0, tap=-0.05 + 1.000e-6j)
    far = Response(leak=1.0, tap=-0.05 + 1.001e-6j)
    assert search.best({Code(2, 5, 6): near, Code(3, 5, 6): far}, emf)[0] == Code(2, 5, 6)
    assert search.best({Code(2, 5, 6): far, Code(3, 5, 6): near}, emf)[0] == Code(3, 5, 6)
    assert search.best({Code(3, 5, 6): near, Code(2, 5, 6): far}, emf)[0] == Code(3, 5, 6)


def test_best_fails_on_nothing_or_nan():
    with pytest.raises(SearchError):
        search.best({}, 0.1)
    with pytest.raises(SearchError):
        search.best({Code(1, 1, 1): Response(leak=float("nan"), tap=0.0)}, 0.1)


def test_cancellation_is_against_code_zero():
    target = Code(2, 19, 7)
    emf = -model(target).tap / model(target).leak
    near = Response(leak=model(target).leak, tap=model(target).tap * 0.99)
    table = search.choose({search.ZERO: model(search.ZERO), target: near}, {90: emf},
                          model(search.ZERO))
    reference = abs(model(search.ZERO).output(emf))
    assert table[90]["code"] == target
    assert table[90]["cancellation_db"] == pytest.approx(
        20 * math.log10(reference / abs(0.01 * model(target).tap)), abs=1e-9)


def test_full_scale_level():
    # a code that cancels exactly the -15 dBm EMF has a full scale of -15 dBm
    emf = measure.source_amplitude(-15.0)
    assert search.full_scale_dbm(Response(leak=0.3, tap=-0.3 * emf)) == pytest.approx(-15.0)
    assert search.full_scale_dbm(Response(leak=0.6, tap=-0.3 * emf)) == pytest.approx(-21.0206, abs=1e-3)


def test_leak_phasors():
    phasors = search.leak_phasors(-18.0)
    assert sorted(phasors) == [0, 45, 90, 135, 180, 225, 270, 315]
    assert abs(phasors[135]) == pytest.approx(measure.source_amplitude(-18.0))
    assert math.degrees(cmath.phase(phasors[135])) == pytest.approx(135.0)
    assert math.degrees(cmath.phase(phasors[270])) == pytest.approx(-90.0)


# files as the deck writes them

def write_ports(path, impedance):
    names = search.PORTS
    header = " frequency      " + "".join(f" {name.upper():<15} {name.upper():<15}" for name in names)
    values = np.asarray(impedance, dtype=complex).ravel()
    row = " 2.00000000e+09 " + "".join(f" {v.real:.15e} {v.imag:.15e}" for v in values)
    path.write_text(header + "\n" + row + "\n")


def model_ports(response):
    """Port impedances of a decoupled 3-port with this response: each source sees 50 ohm, so it
    delivers 2.5 mW per volt squared, and 0 dBm needs an EMF of 1/sqrt(2.5)."""
    emf = math.sqrt(1 / 2.5)
    return [[50, 0, 0], [0, 50, 0], [100 * response.leak, 100 * response.tap / emf, 50]]


def write_run(folder, stage, index, response):
    write_ports(folder / f"{stage}_z_{index}.txt", model_ports(response))


def simulate_stage(folder, stage, bend):
    codes = search.codes_from(json.loads((folder / f"{stage}.json").read_text())["codes"])
    for index, code in enumerate(codes):
        write_run(folder, stage, index, model(code, bend))
    return codes


def test_read_response_scales_the_tap_to_0_dbm(tmp_path):
    write_run(tmp_path, "probe", 0, Response(leak=0.4 - 0.1j, tap=1e-3 + 2e-3j))
    response = search.read_response(tmp_path, "probe", 0)
    assert response.leak == pytest.approx(0.4 - 0.1j)
    assert response.tap == pytest.approx(1e-3 + 2e-3j)
    assert search.tap_emf(tmp_path, "probe", 0) == pytest.approx(math.sqrt(1 / 2.5))


def test_solve_ports_against_nodal_analysis():
    # a coupled 3-port, solved again from its admittance matrix with Norton sources
    z = np.array([[60 + 20j, 8 - 3j, 1 + 1j], [7 - 2j, 35 + 40j, 2 - 1j], [120 - 80j, -45 + 30j, 90 + 5j]])
    leak, tap, power = search.solve_ports(z)
    y = np.linalg.inv(z)
    results = []
    for source in (0, 1):
        admittance = y + np.diag([1 / 50, 1 / 50, 0])
        current = np.zeros(3, dtype=complex)
        current[source] = 1 / 50
        results.append(np.linalg.solve(admittance, current))
    assert leak == pytest.approx(results[0][2], rel=1e-12)
    assert tap == pytest.approx(results[1][2], rel=1e-12)
    primary = results[1][1]
    assert power == pytest.approx(0.5 * (primary * np.conj((1 - primary) / 50)).real, rel=1e-12)


def test_search_through_files(tmp_path):
    settings = {"leaks": {"nominal": -18.0, "full": -15.0}, "extra": [[2, 31, 0]],
                "chosen": {"leak": "nominal", "phases": [135]}}
    (tmp_path / "search.json").write_text(json.dumps(settings))
    for index, code in enumerate(search.probe_codes()):
        write_run(tmp_path, "probe", index, model(code, 1.0))
    assert search.main(["after", "probe", str(tmp_path)]) == 0
    exact_codes = simulate_stage(tmp_path, "exact", 1.0)
    assert Code(2, 31, 0) in exact_codes
    assert (tmp_path / "exact.raw").read_text().count("\n") == 8 + 13 + 13 * len(exact_codes)
    assert search.main(["after", "exact", str(tmp_path)]) == 0
    refine_codes = simulate_stage(tmp_path, "refine", 1.0)
    assert not set(refine_codes) & set(exact_codes)
    assert search.main(["after", "refine", str(tmp_path)]) == 0
    polish_codes = simulate_stage(tmp_path, "polish", 1.0)
    assert not set(polish_codes) & (set(exact_codes) | set(refine_codes))
    assert search.main(["after", "polish", str(tmp_path)]) == 0

    found = search.result(tmp_path)
    for name, level in (("nominal", -18.0), ("full", -15.0)):
        for phase, emf in search.leak_phasors(level).items():
            assert found["tables"][name][phase]["code"] == sweep(emf, 1.0), (name, phase)
    chosen = json.loads((tmp_path / "chosen.json").read_text())
    assert chosen["codes"] == search.code_list([search.ZERO, found["tables"]["nominal"][135]["code"]])
    assert chosen["tap"] == pytest.approx([math.sqrt(1 / 2.5)] * 2)
    assert "No. Points: 2" in (tmp_path / "chosen.raw").read_text()

    # the same search asked for the phase that it cancels least as well
    settings["chosen"]["phases"] = [135, "worst"]
    (tmp_path / "search.json").write_text(json.dumps(settings))
    assert search.main(["after", "polish", str(tmp_path)]) == 0
    chosen = json.loads((tmp_path / "chosen.json").read_text())
    table = found["tables"]["nominal"]
    worst = min(table, key=lambda phase: table[phase]["cancellation_db"])
    assert worst != 135 and chosen["resolved"] == [135, worst]
    assert chosen["phases"] == [135, 135, worst, worst]
    assert chosen["codes"] == search.code_list([search.ZERO, table[135]["code"], search.ZERO, table[worst]["code"]])
    assert "No. Points: 4" in (tmp_path / "chosen.raw").read_text()


def test_worst_phase_in_either_order_and_on_a_tie():
    rows = {0: 31.0, 45: 24.5, 90: 28.0, 135: 24.6}
    table = {phase: {"cancellation_db": value} for phase, value in rows.items()}
    assert search.worst_phase(table) == 45
    assert search.worst_phase(dict(reversed(list(table.items())))) == 45
    # a tie goes to the lowest phase, whatever the order
    table[135]["cancellation_db"] = 24.5
    assert search.worst_phase(table) == 45
    assert search.worst_phase(dict(reversed(list(table.items())))) == 45


def test_worst_phase_fails_an_empty_or_garbled_table():
    with pytest.raises(SearchError):
        search.worst_phase({})
    with pytest.raises(SearchError):
        search.worst_phase({0: {"cancellation_db": math.nan}, 45: {"cancellation_db": 20.0}})
    with pytest.raises((SearchError, KeyError)):
        search.worst_phase({0: {"code": None}})


def test_step_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "search.json").write_text(json.dumps({"leaks": {"nominal": -18.0}}))
    for index, code in enumerate(search.probe_codes()):
        write_run(tmp_path, "probe", index, model(code))
    path = tmp_path / "probe_z_17.txt"
    path.write_text(path.read_text().replace("e+0", "e+O", 1))
    assert search.main(["after", "probe", str(tmp_path)]) == 1
    assert not (tmp_path / "exact.raw").exists()
    with pytest.raises(measure.MeasureError):
        search.read_response(tmp_path, "probe", 17)


def test_step_fails_on_a_missing_file(tmp_path):
    (tmp_path / "search.json").write_text(json.dumps({"leaks": {"nominal": -18.0}}))
    for index, code in enumerate(search.probe_codes()[:-1]):
        write_run(tmp_path, "probe", index, model(code))
    with pytest.raises(measure.MeasureError):
        search.after_probe(tmp_path)
    assert search.main(["after", "probe", str(tmp_path)]) == 1
    assert search.main(["after", "exact", str(tmp_path)]) == 1


def test_read_response_fails_on_a_short_file(tmp_path):
    write_run(tmp_path, "probe", 0, Response(leak=0.4, tap=1e-3))
    path = tmp_path / "probe_z_0.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(measure.MeasureError):
        search.read_response(tmp_path, "probe", 0)


def test_read_response_fails_on_a_missing_column(tmp_path):
    write_run(tmp_path, "probe", 0, Response(leak=0.4, tap=1e-3))
    path = tmp_path / "probe_z_0.txt"
    lines = path.read_text().splitlines()
    path.write_text(lines[0].rsplit(" Z_3_3", 1)[0] + "\n" + " ".join(lines[1].split()[:-2]) + "\n")
    with pytest.raises(measure.MeasureError):
        search.read_response(tmp_path, "probe", 0)


def test_read_response_fails_off_frequency(tmp_path):
    write_run(tmp_path, "probe", 0, Response(leak=0.4, tap=1e-3))
    path = tmp_path / "probe_z_0.txt"
    path.write_text(path.read_text().replace("2.00000000e+09", "2.20000000e+09"))
    with pytest.raises(SearchError):
        search.read_response(tmp_path, "probe", 0)


def test_read_response_fails_when_the_primary_gives_power_back(tmp_path):
    write_ports(tmp_path / "probe_z_0.txt", [[50, 0, 0], [0, -80, 0], [40, 1, 50]])
    with pytest.raises(SearchError):
        search.read_response(tmp_path, "probe", 0)


def test_plan_file(tmp_path):
    codes = [Code(1, 0, 0), Code(3, 21, 10)]
    search.write_plan(tmp_path / "plan.raw", codes, {"tap": [1.5, 1.25]})
    lines = (tmp_path / "plan.raw").read_text().splitlines()
    assert "No. Variables: 14" in lines and "No. Points: 2" in lines
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:]]
    # second point: index, r4..r0, c4..c0, rpol, cpol, tap
    assert values[14:] == [1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 1.25]
    with pytest.raises(SearchError):
        search.write_plan(tmp_path / "bad.raw", codes, {"tap": [1.0]})
    with pytest.raises(SearchError):
        search.write_plan(tmp_path / "empty.raw", [])
