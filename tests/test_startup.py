import importlib.util
from pathlib import Path

import numpy as np
import pytest

from microcanceller.bench import BenchError

SPEC = importlib.util.spec_from_file_location(
    "startup", Path(__file__).resolve().parent.parent / "benches" / "startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)

TIME = np.linspace(0, 10e-6, 2001)


def charging(final, tau, start=0.0):
    return final + (start - final) * np.exp(-TIME / tau)


def test_settle_error_of_an_exponential():
    # 1 V short at t = 0 with a 0.5 us time constant is exp(-4) V short at 2 us
    name, error = startup.settle_error(TIME, {"dump": charging(1.5, 0.5e-6, 0.5)}, 2e-6)
    assert name == "dump"
    assert error == pytest.approx(np.exp(-4), rel=1e-3)


def test_settle_error_counts_a_net_above_its_final_value():
    name, error = startup.settle_error(TIME, {"gate": charging(1.0, 1e-6, 3.0)}, 2e-6)
    assert error == pytest.approx(2 * np.exp(-2), rel=1e-3)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_settle_error_takes_the_worst_net_in_both_orders(order):
    waves = {"slow": charging(1.0, 1e-6), "fast": charging(1.0, 0.2e-6)}
    name, error = startup.settle_error(TIME, {key: waves[key] for key in order}, 2e-6)
    assert name == "slow"
    assert error == pytest.approx(np.exp(-2), rel=1e-3)


@pytest.mark.parametrize("waves, at", [
    ({}, 2e-6),
    ({"dump": charging(1.0, 1e-6)}, 12e-6),
    ({"dump": charging(1.0, 1e-6)}, -1e-6),
    ({"dump": charging(1.0, 1e-6)[:-5]}, 2e-6),
    ({"dump": np.where(TIME > 5e-6, np.nan, 1.0)}, 2e-6),
])
def test_settle_error_rejects_bad_input(waves, at):
    with pytest.raises(BenchError):
        startup.settle_error(TIME, waves, at)


def test_fabric_nodes_pick_the_switch_array_nets():
    prefix = "xdut.xcanceller.xcore.xswitches."
    nodes = [prefix + net for net in ("dump", "fp", "fn", "sum", "grp", "gr4s", "rung4")]
    nodes += ["xdut.xcanceller.xls_r4.mid", "xdut.inj"]
    chosen = startup.fabric_nodes(nodes)
    assert sorted(chosen) == sorted(prefix + net for net in ("dump", "fp", "fn", "sum", "grp", "gr4s"))


def test_fabric_nodes_fail_without_a_fabric_net():
    prefix = "xdut.xcanceller.xcore.xswitches."
    with pytest.raises(BenchError):
        startup.fabric_nodes([prefix + net for net in ("dump", "fp", "sum", "grp")])


def test_fabric_nodes_of_an_extracted_core():
    prefix = "xdut.xcanceller.xcore."
    nodes = [prefix + "xswitches_" + net for net in ("dump", "fp", "fn", "sum", "grp", "gc4s")]
    nodes += [prefix + "plate4", "xdut.xcanceller.g_r4", prefix + "xswitches_rung"]
    chosen = startup.fabric_nodes(nodes)
    assert sorted(chosen) == sorted(nodes[:6])


# start-up devices by their terminals

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_branch_devices_of_the_schematic():
    assert startup.branch_devices([ROOT / "spice" / "bias.sp"]) == {
        "xms1": "sg13_lv_pmos", "xmk": "sg13_lv_nmos", "xms3": "sg13_lv_nmos"}


def test_branch_devices_of_a_renamed_extraction():
    assert startup.branch_devices([CASES / "renamed.sp"]) == {
        "x9": "sg13_lv_pmos", "x11": "sg13_lv_nmos", "x12": "sg13_lv_nmos"}


def bias_case(tmp_path, old, new):
    text = (CASES / "renamed.sp").read_text()
    assert old in text
    path = tmp_path / "bias.sp"
    path.write_text(text.replace(old, new))
    return [path]


def test_a_cut_kick_is_still_found(tmp_path):
    # the kick drain on a stray net, as in the planted start-up fault, must still be probed
    found = startup.branch_devices(bias_case(tmp_path, "X12 vss s p vss", "X12 vss s pk vss"))
    assert found["x12"] == "sg13_lv_nmos"


@pytest.mark.parametrize("old, new", [
    ("X9 vdd n s vdd sg13_lv_pmos", "X9 vdd n s2 vdd sg13_lv_pmos"),     # no sense pull-up
    ("X11 b s vss vss", "X11 b s2 vss vss"),                             # one NMOS gated by s
    ("X13 b vss cap_cmim", "X14 b s vss vss sg13_lv_nmos w=1u l=1u\nX13 b vss cap_cmim"),  # three
    ("X9 vdd n s vdd sg13_lv_pmos", "X9 vdd n s vdd sg13_lv_pmos\nX15 s n vdd vdd sg13_lv_pmos w=1u l=1u"),
])
def test_branch_devices_other_than_one_pullup_and_two_gated_fail(tmp_path, old, new):
    with pytest.raises(BenchError, match="want 1 and 2"):
        startup.branch_devices(bias_case(tmp_path, old, new))


def test_branch_devices_without_a_bias_fail(tmp_path):
    with pytest.raises(BenchError, match="no bias"):
        startup.branch_devices(bias_case(tmp_path, ".subckt bias", ".subckt other"))


# kicked reference against the operating point

ON = {"op_lnta": 12.94e-3, "op_bias": 148e-6}


def test_reference_equal_to_the_operating_point_passes():
    assert startup.check_reference(dict(ON), dict(ON)) == {"op_lnta": 1.0, "op_bias": 1.0}


@pytest.mark.parametrize("name", ["op_lnta", "op_bias"])
@pytest.mark.parametrize("scale", [0.5, 2.0, 0.94])
def test_reference_off_the_operating_point_fails(name, scale):
    kicked = dict(ON, **{name: ON[name] * scale})
    with pytest.raises(BenchError, match="not in the on state"):
        startup.check_reference(kicked, dict(ON))


@pytest.mark.parametrize("name", ["op_lnta", "op_bias"])
def test_operating_point_at_half_or_twice_the_reference_fails(name):
    for scale in (0.5, 2.0):
        with pytest.raises(BenchError, match="not in the on state"):
            startup.check_reference(dict(ON), dict(ON, **{name: ON[name] * scale}))


def test_half_of_the_ff_cold_current_fails_over_a_fixed_floor():
    # 6.5 mA would pass the fixed 6 mA floor that this check replaces
    with pytest.raises(BenchError, match="op_lnta"):
        startup.check_reference({"op_lnta": 6.47e-3, "op_bias": 148e-6}, dict(ON))


def test_an_operating_point_in_the_off_state_leaves_the_reference_to_the_figures():
    # with the start-up cut the operating point may land off; the bench then reports the ratio
    off = {"op_lnta": 3.7e-6, "op_bias": 0.2e-6}
    ratios = startup.check_reference(dict(ON), off)
    assert ratios["op_lnta"] == pytest.approx(12.94e-3 / 3.7e-6)


@pytest.mark.parametrize("kicked, operating", [
    ({"op_lnta": 12.94e-3}, dict(ON)),
    (dict(ON), {"op_lnta": float("nan"), "op_bias": 148e-6}),
    (dict(ON, op_bias="148e-6"), dict(ON)),
    (dict(ON), None),
])
def test_missing_or_garbled_currents_fail(kicked, operating):
    with pytest.raises(BenchError):
        startup.check_reference(kicked, operating)


def test_operating_point_log_read_and_garbled_values_fail():
    log = "op_lnta = 1.294e-02\nop_bias = 1.48e-04\n"
    assert startup.read_op(log, ("op_lnta", "op_bias")) == {"op_lnta": 1.294e-2, "op_bias": 1.48e-4}
    for bad in (log.replace("1.294e-02", "1.2.94"), log.replace("1.294e-02", "nan"), log + log,
                log.replace("op_bias", "op_other")):
        with pytest.raises(BenchError):
            startup.read_op(bad, ("op_lnta", "op_bias"))
