import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lnta  # noqa: E402
from microcanceller.bench import BenchError  # noqa: E402

DRAWN = """* lnta, extracted by Magic
.subckt lnta rf_in inj fb out ibias vdd vss
X3 inj rf_in cap_cmim l=57.68u w=57.68u
X5 inj rf_in cap_cmim l=57.68u w=57.68u
X7 inj gn cap_cmim l=44.67u w=44.67u
X9 out vss cap_cmim l=40.77u w=40.77u
X0 out inj vdd vdd sg13_lv_pmos w=367.36u l=0.13u ng=128 pre_layout=0
C0 rf_in vss 56.7f
C1 gn vss 20f
C2 inj out 3.9f
C3 out vss 40f
.ends lnta
"""


# power-up reference

def test_reference_is_the_settled_final_current():
    log = "reference_early = 8.5120e-03\nother = 1\nreference_final = 8.5134e-03\n"
    assert lnta.read_reference(log) == pytest.approx(8.5134e-3)


def test_reference_still_moving_or_missing_or_garbled_fails():
    for log in ("reference_early = 8.0e-03\nreference_final = 8.5e-03\n",
                "reference_final = 8.5e-03\n",
                "reference_early = 8.5e-03\nreference_final = 8.5e-03\nreference_final = 8.5e-03\n",
                "reference_early = 8.5e-03\nreference_final = nonsense\n",
                "reference_early = 0\nreference_final = 0\n",
                "reference_early = -8.5e-03\nreference_final = -8.5e-03\n"):
        with pytest.raises(BenchError):
            lnta.read_reference(log)


# netlists without their parasitic capacitors

def test_bare_drops_magic_capacitors_and_wire_estimates(tmp_path):
    path = tmp_path / "drawn.spice"
    path.write_text(DRAWN)
    text = lnta.bare(path, tmp_path / "out").read_text()
    assert "C0 " not in text and "C3 " not in text
    assert "X3 inj rf_in cap_cmim" in text and "X0 out inj vdd vdd" in text
    schematic = tmp_path / "lnta.sp"
    schematic.write_text(".subckt lnta a vss\nXC1 a b cap_cmim w=5u l=5u\nXCw1 a vss cparasitic c=5f\n.ends lnta\n")
    text = lnta.bare(schematic, tmp_path / "out").read_text()
    assert "cparasitic" not in text and "XC1 a b cap_cmim" in text


def test_bare_refuses_a_netlist_without_capacitors(tmp_path):
    path = tmp_path / "plain.sp"
    path.write_text(".subckt lnta a vss\nXC1 a b cap_cmim w=5u l=5u\n.ends lnta\n")
    with pytest.raises(BenchError):
        lnta.bare(path, tmp_path / "out")


# bottom plates

def test_plate_ratios_against_the_oxide_estimate(tmp_path):
    path = tmp_path / "drawn.spice"
    path.write_text(DRAWN)
    found = lnta.plate_ratios(path)
    assert set(found) == {"rf_in", "gn"}
    farad, estimate = found["rf_in"]
    assert farad == pytest.approx(56.7e-15)
    # two 57.68 um squares at about 32 fF each
    assert estimate == pytest.approx(64.2e-15, rel=0.01)
    assert farad / estimate == pytest.approx(0.883, abs=0.005)
    farad, estimate = found["gn"]
    assert farad / estimate == pytest.approx(20 / 21.46, abs=0.01)


def test_plate_ratios_need_the_rf_in_plates(tmp_path):
    path = tmp_path / "drawn.spice"
    path.write_text(DRAWN.replace("inj rf_in cap_cmim", "inj vss cap_cmim"))
    with pytest.raises(BenchError):
        lnta.plate_ratios(path)
    path.write_text(DRAWN.replace(".subckt lnta", ".subckt other"))
    with pytest.raises(Exception):
        lnta.plate_ratios(path)
