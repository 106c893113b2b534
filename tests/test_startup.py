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
