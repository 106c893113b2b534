import pytest

from pathlib import Path

from microcanceller import extracted
from microcanceller.extracted import ExtractedError

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for card in extracted.cards(text):
        mos = extracted.parse_mos(card)
        if mos:
            found[mos[0]] = (mos[1], {key: extracted.value(text) for key, text in mos[3].items() if key != "pre_layout"})
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(extracted.merge((CASES / "extracted_fingers.spice").read_text()))
    assert set(merged) == {"X0", "X3", "X4"}
    nodes, values = merged["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert values["w"] == pytest.approx(9e-6)
    assert values["ng"] == 3
    # the turned finger adds its drain junction to the source side, and its source to the drain side
    assert values["as"] == pytest.approx(5e-12)
    assert values["ad"] == pytest.approx(4e-12)
    assert values["ps"] == pytest.approx(20e-6)
    assert values["pd"] == pytest.approx(16e-6)


def test_other_gate_or_length_stays_apart_and_other_cards_stay():
    text = extracted.merge((CASES / "extracted_fingers.spice").read_text())
    merged = devices(text)
    assert merged["X3"][1]["w"] == pytest.approx(3e-6) and merged["X3"][1]["ng"] == 1
    assert merged["X4"][1]["l"] == pytest.approx(0.9e-6)
    assert "X5 a b vss rppd l=10u w=1u b=0" in text
    assert "C0 a vss 2.5f" in text
    assert text.rstrip().endswith(".ends core")


def test_numbers_with_suffixes():
    assert extracted.value("2.5f") == pytest.approx(2.5e-15)
    assert extracted.value("3meg") == pytest.approx(3e6)
    assert extracted.value("1e-6") == pytest.approx(1e-6)


def test_garbled_input_fails():
    text = (CASES / "extracted_fingers.spice").read_text()
    for bad in (text.replace("w=3u l=0.9u", "w=3x l=0.9u"), text.replace(".ends core\n", ""),
                text.replace("X2 a g b vss sg13_hv_nmos ad=1p", "X2 a g b vss sg13_hv_nmos ad")):
        with pytest.raises(ExtractedError):
            extracted.merge(bad)


def test_command_fails_on_a_missing_file(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_plates_sum_the_capacitance_to_ground_of_each_bottom_plate():
    found = extracted.plates((CASES / "extracted_plates.spice").read_text(), "cell")
    assert set(found) == {"a", "b"}
    assert found["a"][0] == pytest.approx(13e-15)
    assert [name for name, _, _ in found["a"][1]] == ["X0", "X1"]
    assert found["a"][1][1][1:] == pytest.approx((10e-6, 20e-6))
    assert found["b"][0] == pytest.approx(2.25e-15)


def test_plates_read_the_schematic_wire_estimates():
    text = ".subckt lnta rf_in inj vss\nXC1 inj rf_in cap_cmim w=57.68u l=57.68u\n" \
           "XCw1 rf_in vss cparasitic c=138.5f\n.ends lnta\n"
    found = extracted.plates(text, "lnta")
    assert found["rf_in"][0] == pytest.approx(138.5e-15)


def test_plates_fail_on_a_missing_cell_or_a_garbled_card():
    text = (CASES / "extracted_plates.spice").read_text()
    for bad, cell in ((text, "lnta"), (text.replace("C3 b vss 2.25f", "C3 b vss"), "cell"),
                      (text.replace("C3 b vss 2.25f", "C3 b vss 2.25x"), "cell"),
                      (text.replace("X2 top b cap_cmim l=5u w=5u", "X2 top b cap_cmim l=5u"), "cell"),
                      (text.replace("X2 top b cap_cmim", "X2 top cap_cmim"), "cell")):
        with pytest.raises(ExtractedError):
            extracted.plates(bad, cell)
