import math

import pytest

from microcanceller import bench

from test_measure import CASES


# LNTA current against its on-state reference

def test_lnta_check_passes_a_current_near_the_reference():
    assert bench.lnta_check(7.5e-3, 7.5e-3) == pytest.approx(1.0)
    assert bench.lnta_check(7.8e-3, 7.5e-3) == pytest.approx(1.04)
    assert bench.lnta_check(7.2e-3, 7.5e-3) == pytest.approx(0.96)


def test_lnta_check_fails_a_bias_stuck_halfway_or_doubled():
    # a halfway-stuck bias, and the two currents the other way round
    for current, reference in ((3.75e-3, 7.5e-3), (7.5e-3, 3.75e-3), (1e-9, 7.5e-3), (8.0e-3, 7.5e-3),
                               (7.0e-3, 7.5e-3)):
        with pytest.raises(bench.BenchError):
            bench.lnta_check(current, reference)


def test_lnta_check_fails_garbled_input():
    for current, reference in ((None, 7.5e-3), (7.5e-3, None), (math.nan, 7.5e-3), (7.5e-3, math.inf),
                               ("7.5e-3", 7.5e-3), (7.5e-3, 0.0), (-7.5e-3, -7.5e-3), (True, 1.0)):
        with pytest.raises(bench.BenchError):
            bench.lnta_check(current, reference)


REFERENCE_LOG = """Doing analysis at TEMP = 27.000000
lnta_early          =  7.567320e-03
lnta_supply = 7.5673235705e-03
lnta_devices = 7.5673232605e-03
"""


def test_read_reference_in_either_order():
    assert bench.read_reference(REFERENCE_LOG) == pytest.approx((7.5673235705e-03, 7.5673232605e-03, 7.56732e-03))
    lines = REFERENCE_LOG.splitlines()
    reordered = "\n".join([lines[0], lines[3], lines[2], lines[1]])
    assert bench.read_reference(reordered) == bench.read_reference(REFERENCE_LOG)


def test_read_reference_fails_a_missing_repeated_or_garbled_line():
    for log in (REFERENCE_LOG.replace("lnta_supply", "lnta_other"),
                REFERENCE_LOG + "lnta_devices = 7.5e-3\n",
                REFERENCE_LOG.replace("7.5673235705e-03", "nan"),
                REFERENCE_LOG.replace("7.5673235705e-03", "7.56x"),
                ""):
        with pytest.raises(bench.BenchError):
            bench.read_reference(log)


def test_reference_current_is_the_settled_supply():
    assert bench.reference_current(7.5e-3, 7.5e-3, 7.5e-3) == 7.5e-3
    assert bench.reference_current(7.5e-3, 7.49e-3, 7.51e-3) == 7.5e-3


def test_reference_current_fails_a_missed_device_a_drift_or_a_dead_supply():
    for values in ((7.5e-3, 7.0e-3, 7.5e-3), (7.0e-3, 7.5e-3, 7.0e-3), (7.5e-3, 7.5e-3, 7.4e-3),
                   (7.4e-3, 7.4e-3, 7.5e-3), (0.0, 0.0, 0.0), (-7.5e-3, -7.5e-3, -7.5e-3)):
        with pytest.raises(bench.BenchError):
            bench.reference_current(*values)


def test_lnta_supply_lists_the_devices_on_vdd():
    devices = bench.lnta_supply([CASES / "supply.sp"], instance="xdut.xlnta")
    assert devices == [("xdut.xlnta.xmp", "sg13_lv_pmos"), ("xdut.xlnta.xmr", "sg13_lv_nmos")]
    assert bench.current_sum(devices) == ("abs(@n.xdut.xlnta.xmp.nsg13_lv_pmos[ids]) + "
                                          "abs(@n.xdut.xlnta.xmr.nsg13_lv_nmos[ids])")


def as_lnta(tmp_path, cell):
    path = tmp_path / f"{cell}.sp"
    path.write_text((CASES / "supply.sp").read_text().replace(".subckt lnta rf_in", ".subckt lnta_plain rf_in")
                    .replace(".ends lnta\n", ".ends lnta_plain\n").replace(f"subckt {cell} ", "subckt lnta ")
                    .replace(f".ends {cell}\n", ".ends lnta\n"))
    return path


def test_lnta_supply_counts_the_devices_on_a_tail_resistor(tmp_path):
    devices = bench.lnta_supply([as_lnta(tmp_path, "lnta_tail")], instance="xdut.xlnta")
    assert devices == [("xdut.xlnta.xmp", "sg13_lv_pmos"), ("xdut.xlnta.xma", "sg13_lv_pmos"),
                       ("xdut.xlnta.xmb", "sg13_lv_pmos")]


def test_lnta_supply_fails_a_resistor_on_vdd_or_no_lnta(tmp_path):
    leaky = tmp_path / "leaky.sp"
    leaky.write_text((CASES / "supply.sp").read_text().replace(".subckt lnta rf_in", ".subckt lnta_plain rf_in")
                     .replace(".ends lnta\n", ".ends lnta_plain\n").replace("lnta_leaky", "lnta"))
    with pytest.raises(bench.BenchError):
        bench.lnta_supply([leaky])
    with pytest.raises(bench.BenchError):
        bench.lnta_supply([CASES / "hierarchy.sp"])


def test_figures_from_a_bench_output():
    from microcanceller import record
    text = "corner tt\nSI phase 0 deg\ncancellation_db = 35.9\nfull_scale_r_dbm = -15.83\nCPU 3 s\n"
    assert record.figures_from(text) == {"cancellation_db": 35.9, "full_scale_r_dbm": -15.83}
    assert record.figures_from("") == {}


def test_figures_from_fails_a_garbled_figure():
    from microcanceller import record
    for text in ("cancellation_db = 3x.9\n", "cancellation_db = nan\n", "cancellation_db = inf\n"):
        with pytest.raises(record.RecordError):
            record.figures_from(text)


def test_run_jobs_keeps_failures(tmp_path):
    import sys
    from microcanceller import record
    jobs = [record.Job("good", [sys.executable, "-c", "print('a_db = 1.5')"]),
            record.Job("bad", [sys.executable, "-c", "import sys; print('a_db = 2'); sys.exit('error: broke')"]),
            record.Job("garbled", [sys.executable, "-c", "print('a_db = x')"])]
    record.run_jobs(jobs, 2)
    assert (jobs[0].figures, jobs[0].problem) == ({"a_db": 1.5}, "")
    assert jobs[1].problem == "exit 1: error: broke"
    assert jobs[2].problem.startswith("figure a_db")
    with pytest.raises(record.RecordError):
        record.run_jobs([], 0)


# models and seeds outside signoff

def test_header_loads_mismatch_models_only_with_a_seed(monkeypatch):
    from microcanceller import ngspice
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    nominal = ngspice.header("ss_hot")
    sample = ngspice.header("ss_hot", 7)
    assert "mos_ss\n" in nominal and "res_wcs\n" in nominal and "seed" not in nominal
    assert "mos_ss_mismatch" in sample and "cap_wcs_mismatch" in sample and ".option seed=7" in sample


def test_seed_from_the_environment(monkeypatch):
    monkeypatch.delenv("MICROCANCELLER_SEED", raising=False)
    assert bench.seed() is None
    monkeypatch.setenv("MICROCANCELLER_SEED", "12")
    assert bench.seed() == 12
    for garbled in ("0", "-3", "1.5", "seven", ""):
        monkeypatch.setenv("MICROCANCELLER_SEED", garbled)
        with pytest.raises(bench.BenchError):
            bench.seed()


# the drawn core replaced by its schematic

EXTRACTED = """* leaf cells as signoff gives them
.subckt lnta rf_in inj fb out ibias vdd vss
XMn out ibias vss vss sg13_lv_nmos w=1u l=0.13u
.ends lnta
.SUBCKT canceller_core sec_p sec_n inj vddh vss
X0 a g b vss sg13_hv_nmos w=1u l=0.45u
+ ad=1p
.ENDS canceller_core
.subckt levelshift in out outb vdd vddh vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends levelshift
"""


def test_schematic_cells_drop_the_drawn_lnta_and_core(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    given.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    paths = bench.schematic_cells(tmp_path / "run")
    assert set(bench.subcircuits(paths[:1])) == {"levelshift"}
    assert [path.name for path in paths[1:5]] == ["lnta.sp", "rdac.sp", "cdac.sp", "switches.sp"]
    assert bench.ROOT / "spice" / "canceller_core.sp" in paths
    assert set(bench.subcircuits(paths)) >= {"lnta", "canceller_core", "rdac", "cdac", "switches", "levelshift"}


def test_schematic_cells_keep_a_cell_that_is_its_own_schematic(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    lnta = (bench.ROOT / "spice" / "lnta.sp").read_text()
    given.write_text(lnta + EXTRACTED.split(".ends lnta\n")[1])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    paths = bench.schematic_cells(tmp_path / "run")
    assert set(bench.subcircuits(paths[:1])) == {"lnta", "levelshift"}
    assert [path.name for path in paths[1:4]] == ["rdac.sp", "cdac.sp", "switches.sp"]
    assert bench.ROOT / "spice" / "lnta.sp" not in paths


def test_schematic_cells_are_none_without_a_drawn_cell(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.schematic_cells(tmp_path) is None
    given = tmp_path / "cells.spice"
    lnta = (bench.ROOT / "spice" / "lnta.sp").read_text()
    given.write_text(lnta + EXTRACTED.split(".ends lnta\n")[1].replace("canceller_core", "other_core"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    assert bench.schematic_cells(tmp_path) is None


def test_schematic_cells_fail_an_unended_cell(tmp_path, monkeypatch):
    given = tmp_path / "cells.spice"
    given.write_text(EXTRACTED.split(".ENDS canceller_core")[0])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    with pytest.raises(bench.BenchError):
        bench.schematic_cells(tmp_path / "run")


# tap staircase

def test_tap_envelope_steps_to_each_power():
    text = bench.tap_envelope([(0, 5e-9), (6, 5e-9)], 1e-9, 11e-9)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times == pytest.approx([0, 1e-9, 1.5e-9, 6e-9, 6.5e-9, 12e-9])
    assert levels == pytest.approx([0, 0, 1, 1, 10 ** 0.3, 10 ** 0.3])


def test_wrong_switch_names_the_first_switch_off_its_code():
    from microcanceller import search
    gates = {"xa": ("r4", False), "xb": ("r4", True)}
    pins = search.Code(1, 16, 0).pins()
    names = ["vgs_0", "vgs_1"]
    assert bench.wrong_switch({"vgs_0": [1.9], "vgs_1": [0.0]}, names, gates, pins, 3.3) == ""
    assert "xa" in bench.wrong_switch({"vgs_0": [0.5], "vgs_1": [0.0]}, names, gates, pins, 3.3)
    assert "want it off" in bench.wrong_switch({"vgs_0": [1.9], "vgs_1": [0.5]}, names, gates, pins, 3.3)


# operating-point hints

HINTS = CASES / "hints.sp"
EXTRACTED_CORE = """.subckt canceller_core sec_p sec_n inj g vddh vss
X0 xswitches_fp sec_p cap_cmim w=10u l=10u
X1 xswitches_fn sec_n cap_cmim w=10u l=10u
X2 inj xswitches_sum cap_cmim w=10u l=10u
X3 vddh xswitches_dump vss rhigh w=0.5u l=10u b=0
X4 xswitches_dump xswitches_sum vss rhigh w=0.5u l=10u b=0
X5 xswitches_dump xswitches_fp vss rhigh w=0.5u l=10u b=0
X6 xswitches_dump xswitches_fn vss rhigh w=0.5u l=10u b=0
X7 xswitches_sum g xswitches_fp vss sg13_hv_nmos w=1u l=0.45u
.ends canceller_core
"""
HINT_LOG = """lnta_supply = 7.5e-03
hint_0 = 3.4e-01
hint_1 =  3.5e-01
hint_2 = 1.0e+00
hint_3 = 5.4e-01
"""
HINTED = ["ibias", "inj", "xbias.b", "xbias.n", "xbias.o", "xbias.p", "xlnta.gn", "xlnta.gr", "xlnta.outr"]


def extracted_hints(tmp_path):
    """The hints case with its core replaced by a flat core as Magic names it."""
    text = HINTS.read_text()
    start = text.index(".subckt canceller_core")
    end = text.index(".ends canceller_core") + len(".ends canceller_core\n")
    path = tmp_path / "hints_extracted.sp"
    path.write_text(text[:start] + EXTRACTED_CORE + text[end:])
    return path


def nodeset_values(card):
    fields = card.split()
    assert fields[0] == ".nodeset"
    values = {}
    for field in fields[1:]:
        node, volts = field.split("=")
        assert node.startswith("v(") and node.endswith(")")
        values[node[2:-1]] = float(volts)
    return values


def test_hinted_nets_are_the_inner_nets_of_the_lnta_and_bias():
    assert bench.hinted_nets([HINTS]) == HINTED


def test_hinted_nets_fail_without_an_lnta_or_a_top(tmp_path):
    no_lnta = tmp_path / "no_lnta.sp"
    no_lnta.write_text(HINTS.read_text().replace("Xlnta rf_in inj inj out ibias vdd vss lnta\n", ""))
    for paths in ([no_lnta], [CASES / "hierarchy.sp"]):
        with pytest.raises(bench.BenchError):
            bench.hinted_nets(paths)


def test_read_hints_in_either_order():
    nets = ["ibias", "inj", "xbias.b", "xbias.n"]
    hints = bench.read_hints(HINT_LOG, nets)
    assert hints == {"ibias": 0.34, "inj": 0.35, "xbias.b": 1.0, "xbias.n": 0.54}
    reordered = "\n".join(reversed(HINT_LOG.splitlines()))
    assert bench.read_hints(reordered, nets) == hints


def test_read_hints_fails_a_missing_repeated_or_garbled_net():
    nets = ["ibias", "inj", "xbias.b", "xbias.n"]
    for log in (HINT_LOG.replace("hint_2", "hint_7"), HINT_LOG + "hint_0 = 0.9\n",
                HINT_LOG.replace("5.4e-01", "nan"), HINT_LOG.replace("5.4e-01", "0.5x"), ""):
        with pytest.raises(bench.BenchError):
            bench.read_hints(log, nets)


def test_switch_array_net_in_either_form():
    assert bench.switch_array_net("xdut.xcanceller.xcore.xswitches.dump") == "dump"
    assert bench.switch_array_net("xdut.xcanceller.xcore.xswitches_sum") == "sum"
    assert bench.switch_array_net("xswitches.fp") == "fp"
    assert bench.switch_array_net("xdut.xcanceller.xls_r4.mid") is None
    assert bench.switch_array_net("xdut.xbias.n") is None


def test_nodeset_on_the_schematic_core():
    values = nodeset_values(bench.nodeset({"xbias.b": 0.88, "inj": 0.34}, 3.0, [HINTS]))
    assert values["xdut.xbias.b"] == pytest.approx(0.88)
    assert values["xdut.inj"] == pytest.approx(0.34)
    for net in ("dump", "fp", "fn", "sum"):
        assert values[f"xdut.xcanceller.xcore.xswitches.{net}"] == pytest.approx(0.42 * 3.0)
    assert values["xdut.xcanceller.xls_rpol.mid"] == pytest.approx(1.5)
    assert len(values) == 2 + 4 + 12


def test_nodeset_on_the_extracted_core_follows_vddh(tmp_path):
    values = nodeset_values(bench.nodeset({"xlnta.gr": 0.76}, 3.6, [extracted_hints(tmp_path)]))
    assert values["xdut.xcanceller.xcore.xswitches_sum"] == pytest.approx(0.42 * 3.6)
    assert values["xdut.xcanceller.xls_c0.mid"] == pytest.approx(1.8)
    assert values["xdut.xlnta.gr"] == pytest.approx(0.76)


def test_nodeset_with_the_blocks_at_the_top_of_the_deck():
    values = nodeset_values(bench.nodeset({"xbias.n": 0.45, "ibias": 0.34}, 3.3, [HINTS], prefix=""))
    assert values["xbias.n"] == pytest.approx(0.45)
    assert values["ibias"] == pytest.approx(0.34)
    assert values["xcanceller.xcore.xswitches.dump"] == pytest.approx(0.42 * 3.3)
    assert values["xcanceller.xls_r0.mid"] == pytest.approx(1.65)


def test_nodeset_fails_without_hints_a_fabric_net_or_a_shifter(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.nodeset({}, 3.0, [HINTS])
    no_feed = tmp_path / "no_feed.sp"
    no_feed.write_text(HINTS.read_text().replace(" fn ", " fx "))
    no_shifter = tmp_path / "no_shifter.sp"
    no_shifter.write_text(HINTS.read_text().replace("Xls_cpol cpol g_cpol g_cpolb vdd vddh vss levelshift\n", ""))
    for path in (no_feed, no_shifter):
        with pytest.raises(bench.BenchError):
            bench.nodeset({"xbias.n": 0.45}, 3.0, [path])
