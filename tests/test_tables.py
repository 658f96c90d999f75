"""Tests of the documents' table generator (doc/tables.py) on a made-up run folder."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec_loader = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(tables)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest detected tap after trim | at least 0.55, at most 0.85 | 1.0125 | mV | ff_hot | 0.7123 | 1.0125 | missed on the schematic |
"""


def run_folder(tmp_path, codes, stop_ff=False):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("Some words\n\n" + TABLE)
    for corner, code in zip(tables.CORNERS, codes):
        log = spec / "mintap" / corner / "run.log"
        log.parent.mkdir(parents=True)
        stopped = "doAnalyses: TRAN:  Timestep too small; time = 0.07\n" if stop_ff and corner == "ff_hot" else ""
        log.write_text(f"{stopped}code = {code}\nmin_tap_mv = 0.7{code}\nuntrimmed_mv = 0.9\ntap_peak_mv = 1.0\n")
    return spec


def test_mintap_table_known_answer(tmp_path):
    text = tables.mintap_table(run_folder(tmp_path, [4, 10, 0]))
    assert "| code found by the search | 4 | 10 | 0 |" in text
    assert "| smallest tap after trim (mV) | 0.74 | 0.71 | 0.7 |" in text


def test_stopped_run_is_void(tmp_path):
    text = tables.mintap_table(run_folder(tmp_path, [4, 10, 0], stop_ff=True))
    assert "| code found by the search | 4 | 10 | void (run stopped) |" in text


def test_replace_between_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("head\n<!-- results: written by doc/tables.py -->\nold\n<!-- end of results -->\ntail\n")
    tables.replace(doc, "results", "run X", "new table")
    assert doc.read_text() == "head\n<!-- results: written by doc/tables.py -->\nFrom run X.\n\nnew table\n<!-- end of results -->\ntail\n"


def test_missing_table_fails(tmp_path):
    spec = run_folder(tmp_path, [4, 10, 0])
    (spec / "table.md").write_text("no table here\n")
    with pytest.raises(SystemExit):
        tables.spec_table(spec)


def test_missing_markers_fail(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers\n")
    with pytest.raises(SystemExit):
        tables.replace(doc, "results", "run X", "new table")
