import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from microcanceller import record  # noqa: E402

CELL = ".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"


def cells(tmp_path, **text):
    paths = {}
    for name in ("lnta", "canceller_core", "bias", "levelshift"):
        path = tmp_path / f"{name}.spice"
        path.write_text(text.get(name, CELL.format(name=name)))
        paths[name] = path
    extracted = {name: paths[name] for name in ("lnta", "canceller_core")}
    schematic = {name: paths[name] for name in ("bias", "levelshift")}
    return extracted, schematic


# leaf-cell netlist

def test_extracted_netlist_holds_every_leaf_cell_once(tmp_path):
    from microcanceller import bench
    extracted, schematic = cells(tmp_path)
    path = record.extracted_netlist(tmp_path / "out", extracted, schematic)
    found = bench.subcircuits([path])
    assert sorted(found) == ["bias", "canceller_core", "levelshift", "lnta"]
    text = path.read_text()
    assert "* lnta, extracted" in text and "* bias, schematic" in text


def test_extracted_netlist_fails_without_the_extraction(tmp_path):
    extracted, schematic = cells(tmp_path)
    extracted["lnta"].unlink()
    with pytest.raises(record.RecordError, match="make extracted"):
        record.extracted_netlist(tmp_path / "out", extracted, schematic)
    assert not (tmp_path / "out" / "netlist.sp").exists()


@pytest.mark.parametrize("text", ["", CELL.format(name="other"), ".subckt canceller_core a b\nR1 a b 1k\n"])
def test_extracted_netlist_fails_an_empty_or_wrong_extraction(tmp_path, text):
    extracted, schematic = cells(tmp_path, canceller_core=text)
    with pytest.raises(record.RecordError):
        record.extracted_netlist(tmp_path / "out", extracted, schematic)


def test_records_use_the_project_extraction_paths():
    assert record.EXTRACTED["canceller_core"] == ROOT / "build" / "extracted" / "canceller_core_merged.spice"
    assert record.EXTRACTED["lnta"] == ROOT / "build" / "extracted" / "lnta_merged.spice"
    assert set(record.SCHEMATIC) == {"bias", "levelshift"}


# the records hand the netlist to every job

def fake_run(jobs, workers):
    for job in jobs:
        job.figures = {"cancellation_db": 30.0, "s11_max_db": -9.0}
    return jobs


@pytest.fixture
def records(tmp_path, monkeypatch):
    extracted, schematic = cells(tmp_path)
    monkeypatch.setattr(record, "EXTRACTED", extracted)
    monkeypatch.setattr(record, "SCHEMATIC", schematic)
    monkeypatch.setattr(record, "commit", lambda: "abc1234")
    started = []
    monkeypatch.setattr(record, "run_jobs", lambda jobs, workers: started.extend(jobs) or fake_run(jobs, workers))
    return tmp_path, started


def test_mismatch_runs_every_corner_on_the_extracted_netlist(records, monkeypatch):
    import mismatch
    where, started = records
    monkeypatch.setattr(mismatch, "RESULTS", where / "mismatch")
    monkeypatch.setattr(mismatch, "RECORD", where / "mismatch.rst")
    assert mismatch.main(["--seeds", "2"]) == 0
    assert sorted({job.corner for job in started}) == ["ff_cold", "ss_hot", "tt"]
    assert len(started) == 6
    netlist = where / "mismatch" / "netlist.sp"
    assert all(job.environment["SIGNOFF_NETLIST"] == str(netlist) for job in started)
    text = (where / "mismatch.rst").read_text()
    assert "extracted canceller core and LNTA" in text and "abc1234" in text
    assert "schematic netlists" not in text


def test_crossed_runs_the_benches_asked_on_the_extracted_netlist(records, monkeypatch):
    import crossed
    where, started = records
    monkeypatch.setattr(crossed, "RESULTS", where / "crossed")
    monkeypatch.setattr(crossed, "RECORD", where / "crossed.rst")
    assert crossed.main(["--corners", "ff_hot_low", "--benches", "sparam,stability"]) == 0
    assert [job.bench for job in started] == ["sparam", "stability"]
    assert all(job.environment == {"MICROCANCELLER_CORNER": "ff_hot_low",
                                   "SIGNOFF_NETLIST": str(where / "crossed" / "netlist.sp")} for job in started)
    text = (where / "crossed.rst").read_text()
    assert "extracted canceller core and LNTA" in text
    # a bench left out is said to be left out, not shown empty
    assert text.count("Not run") == 4


@pytest.mark.parametrize("name, arguments", [("mismatch", ["--seeds", "1"]), ("crossed", [])])
def test_records_fail_without_the_extraction(records, monkeypatch, name, arguments):
    module = __import__(name)
    where, started = records
    record.EXTRACTED["canceller_core"].unlink()
    monkeypatch.setattr(module, "RESULTS", where / name)
    monkeypatch.setattr(module, "RECORD", where / f"{name}.rst")
    assert module.main(arguments) == 1
    assert started == []
    assert not (where / f"{name}.rst").exists()


def test_crossed_refuses_an_unknown_bench(records):
    import crossed
    with pytest.raises(SystemExit):
        crossed.main(["--benches", "sparam,nokit"])
