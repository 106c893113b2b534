import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import servo  # noqa: E402
from microcanceller.bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"

LNTA = """* two-device stand-in for the LNTA
.subckt lnta rf_in inj fb out ibias vdd vss
XMnr outr gr vss vss sg13_lv_nmos w=3u l=0.13u
XMb gr ibias tail vdd sg13_lv_pmos w=12u l=0.5u
XRb gn gr vss rppd w=0.5u l=38u b=0
.ends lnta
"""


def write(tmp_path, text):
    path = tmp_path / "lnta.sp"
    path.write_text(text)
    return [path]


# breaking the loop

def test_only_the_replica_gate_moves(tmp_path):
    text = servo.broken_lnta(write(tmp_path, LNTA))
    lines = text.splitlines()
    assert lines[0] == ".subckt lnta_servo rf_in inj fb out ibias vdd vss grs gr"
    assert "xmnr outr grs vss vss sg13_lv_nmos w=3u l=0.13u" in lines
    # the servo output and the main gate feed stay on gr
    assert "xmb gr ibias tail vdd sg13_lv_pmos w=12u l=0.5u" in lines
    assert "xrb gn gr vss rppd w=0.5u l=38u b=0" in lines
    assert lines[-1] == ".ends lnta_servo"


def test_replica_found_by_terminals_under_any_name(tmp_path):
    text = servo.broken_lnta(write(tmp_path, LNTA.replace("XMnr", "X17")))
    assert "x17 outr grs vss vss sg13_lv_nmos w=3u l=0.13u" in text.splitlines()


def test_renamed_extraction_with_drain_and_source_swapped():
    text = servo.broken_lnta([CASES / "renamed.sp"])
    lines = text.splitlines()
    assert lines[0] == ".subckt lnta_servo rf_in inj fb out ibias vdd vss grs gr"
    moved = [line for line in lines if " grs " in f" {line} " and not line.startswith(".subckt")]
    assert moved == ["x7 vss grs outr vss sg13_lv_nmos ad=1.37p pd=8.72u as=1.37p ps=8.72u w=4.02u l=0.13u"]
    # the servo output, the gate feed and the compensation stay on gr
    for name in ("x5", "x10", "x12", "x14"):
        assert any(line.startswith(name + " ") and " gr " in f" {line} " for line in lines)


@pytest.mark.parametrize("change", [
    ("XMnr outr gr vss vss", "XMnr outr gn vss vss"),      # gate elsewhere
    ("XMnr outr gr vss vss", "XMnr outr gr tail vss"),     # source elsewhere
    ("XMnr outr gr vss vss", "XMnr outr gr vss vdd"),      # body elsewhere
    ("sg13_lv_nmos w=3u", "sg13_lv_pmos w=3u"),            # not an NMOS
])
def test_no_device_with_the_replica_terminals_fails(tmp_path, change):
    with pytest.raises(BenchError, match="0 devices"):
        servo.broken_lnta(write(tmp_path, LNTA.replace(*change)))


def test_two_devices_with_the_replica_terminals_fail(tmp_path):
    text = LNTA.replace("XMb", "XMnr2 vss gr outr vss sg13_lv_nmos w=1u l=0.13u\nXMb")
    with pytest.raises(BenchError, match="2 devices"):
        servo.broken_lnta(write(tmp_path, text))


def test_missing_lnta_fails(tmp_path):
    with pytest.raises(BenchError, match="no lnta"):
        servo.broken_lnta(write(tmp_path, LNTA.replace("lnta", "other")))


# operating point

LOG = "op_lnta = 9.505e-03\nop_replica = 0.5431\nop_reference = 0.5400\n"


def test_operating_point_read_and_accepted():
    values = servo.read_op("Note: something\n" + LOG)
    assert values == {"op_lnta": 9.505e-3, "op_replica": 0.5431, "op_reference": 0.54}
    assert servo.check_on_state(values, 9.5e-3) == pytest.approx(3.1e-3)


@pytest.mark.parametrize("current, reference", [
    (4.75e-3, 9.5e-3), (19.0e-3, 9.5e-3),      # the operating point at half and at twice
    (9.5e-3, 19.0e-3), (9.5e-3, 4.75e-3),      # the reference at twice and at half
    (6.5e-3, 13.0e-3),                          # half of the ff_cold current, over a fixed 6 mA
    (2e-9, 9.5e-3),                             # a dead bias
])
def test_operating_point_off_the_reference_fails(current, reference):
    values = servo.read_op(LOG.replace("9.505e-03", f"{current:e}"))
    with pytest.raises(BenchError, match="not the on state"):
        servo.check_on_state(values, reference)


@pytest.mark.parametrize("reference", [None, float("nan"), "9.5e-3", 0.0, -9.5e-3])
def test_missing_or_garbled_reference_fails(reference):
    with pytest.raises(BenchError):
        servo.check_on_state(servo.read_op(LOG), reference)


def test_servo_out_of_regulation_fails_either_way():
    for replica in ("0.5700", "0.5100"):
        values = servo.read_op(LOG.replace("0.5431", replica))
        with pytest.raises(BenchError, match="out of regulation"):
            servo.check_on_state(values, 9.5e-3)


def test_missing_twice_or_garbled_operating_point_fails():
    for log in (LOG.replace("op_replica", "op_other"), LOG + "op_lnta = 1e-3\n",
                LOG.replace("9.505e-03", "9.5.05")):
        with pytest.raises(BenchError):
            servo.read_op(log)
