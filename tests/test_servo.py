import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import servo  # noqa: E402
from microcanceller.bench import BenchError  # noqa: E402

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


def test_missing_replica_fails(tmp_path):
    with pytest.raises(BenchError, match="0 devices"):
        servo.broken_lnta(write(tmp_path, LNTA.replace("XMnr", "XMq")))


def test_replica_gate_elsewhere_fails(tmp_path):
    with pytest.raises(BenchError, match="no gate on gr"):
        servo.broken_lnta(write(tmp_path, LNTA.replace("XMnr outr gr", "XMnr outr gn")))


def test_missing_lnta_fails(tmp_path):
    with pytest.raises(BenchError, match="no lnta"):
        servo.broken_lnta(write(tmp_path, LNTA.replace("lnta", "other")))


# operating point

LOG = "op_lnta = 9.505e-03\nop_replica = 0.5431\nop_reference = 0.5400\n"


def test_operating_point_read_and_accepted():
    values = servo.read_op("Note: something\n" + LOG)
    assert values == {"op_lnta": 9.505e-3, "op_replica": 0.5431, "op_reference": 0.54}
    assert servo.check_on_state(values) == pytest.approx(3.1e-3)


def test_dead_and_halfway_bias_fail():
    for current in (2e-9, 4.7e-3):
        values = servo.read_op(LOG.replace("9.505e-03", f"{current:e}"))
        with pytest.raises(BenchError, match="not the on state"):
            servo.check_on_state(values)


def test_servo_out_of_regulation_fails_either_way():
    for replica in ("0.5700", "0.5100"):
        values = servo.read_op(LOG.replace("0.5431", replica))
        with pytest.raises(BenchError, match="out of regulation"):
            servo.check_on_state(values)


def test_missing_twice_or_garbled_operating_point_fails():
    for log in (LOG.replace("op_replica", "op_other"), LOG + "op_lnta = 1e-3\n",
                LOG.replace("9.505e-03", "9.5.05")):
        with pytest.raises(BenchError):
            servo.read_op(log)
