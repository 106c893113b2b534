import importlib.util
import sys
from pathlib import Path

import pytest

# the layout script shares its module name with the bench, so it is loaded under its own name
LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("lnta_layout", LAYOUT / "lnta.py")
lnta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lnta)


def test_split_keeps_two_even_rows_at_least():
    assert lnta.split(128, 64) == [64, 64]
    assert lnta.split(64, 64) == [32, 32]
    assert lnta.split(160, 64) == [54, 54, 52]
    assert lnta.split(4, 64) == [2, 2]
    for count in (3, 2, 66 + 1):
        with pytest.raises(SystemExit):
            lnta.split(count, 64)


def test_device_starts_and_ends_on_its_source():
    gates, strips = lnta.mos_plan(4, "vdd", "out", "inj")
    assert gates == ["inj"] * 4
    assert strips == ["vdd", "out", "vdd", "out", "vdd"]


def test_dummies_short_every_terminal_of_their_own():
    gates, strips, ties = lnta.with_dummies([(2, "vdd", "outr", "outr"), (2, "vdd", "ibias", "ibias")], "vdd")
    assert gates == ["vdd", "outr", "outr", "vdd", "ibias", "ibias", "vdd"]
    assert strips == ["vdd", "vdd", "outr", "vdd", "vdd", "ibias", "vdd", "vdd"]
    for finger, strip in ties.items():
        left, right = strips[finger], strips[finger + 1]
        assert left == right == gates[finger] == strips[strip]


def test_dummy_beside_a_drain_shorts_to_that_drain():
    gates, strips, ties = lnta.with_dummies([(1, "vss", "outr", "gr")], "vss")
    assert gates == ["vss", "gr", "outr"]
    assert strips == ["vss", "vss", "outr", "outr"]
    assert strips[ties[2]] == "outr"
