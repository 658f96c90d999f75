"""Tests of the crossings recorder (doc/crossings.py) on made-up run logs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
loader = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossings)


def write(folder, bench, corner, text, rc="0"):
    (folder / f"{bench}.{corner}.log").write_text(text)
    (folder / f"{bench}.{corner}.rc").write_text(rc + "\n")


def test_known_answer(tmp_path):
    write(tmp_path, "ota_stb", "ss_hot_low", "ota_stb ss_hot_low: pm_deg=93.8\n"
          "row ota_pm, met on the schematic: 93.80334 deg (at least 55) at ss_hot_low\nNot a sign-off.\n")
    write(tmp_path, "neo_noise", "tt_wcs", "row neo_noise, missed on the schematic: 1.464954 mV (at most 1.2) at tt_wcs\n", rc="1")
    write(tmp_path, "bpf_ac", "ff_hot_low", "row bpf_lp, met on the schematic: 1129.569 Hz (at least 1050, at most 1950) "
          "at ff_hot_low; 2 values from 1129.6 to 1129.6\n")
    body, missed = crossings.table(tmp_path)
    assert "| ota_stb | ss_hot_low | ota_pm | met | 93.80334 deg (at least 55) |" in body
    assert "| bpf_ac | ff_hot_low | bpf_lp | met | 1129.569 Hz (at least 1050, at most 1950) |" in body
    assert "| neo_noise | tt_wcs | neo_noise | missed | 1.464954 mV (at most 1.2) |" in body
    assert missed == 1


def test_unmeasured_row_is_a_miss(tmp_path):
    write(tmp_path, "lna_ac", "ss_hot_low", "row band_low, not measured: 1 of 1 runs gave no value: at ss_hot_low, "
          "f_low_hz has no value\n", rc="1")
    body, missed = crossings.table(tmp_path)
    assert "| lna_ac | ss_hot_low | band_low | not measured | 1 of 1 runs gave no value" in body and missed == 1


def test_failed_run_is_recorded_not_passed(tmp_path):
    write(tmp_path, "comp_tran", "ff_hot_low", "doAnalyses: TRAN: Timestep too small\nsignoff: the run failed\n", rc="1")
    body, missed = crossings.table(tmp_path)
    assert "| comp_tran | ff_hot_low | all | not judged (exit 1): signoff: the run failed | |" in body
    assert missed == 1


def test_failure_with_every_row_met_is_not_judged(tmp_path):
    write(tmp_path, "ota_stb", "tt_bcs", "row ota_pm, met on the schematic: 93.8 deg (at least 55) at tt_bcs\nTraceback\n", rc="2")
    body, missed = crossings.table(tmp_path)
    assert "| ota_stb | tt_bcs | all | not judged (exit 2): Traceback | |" in body and missed == 1


def test_run_without_rows_is_not_judged(tmp_path):
    write(tmp_path, "idac_dc", "tt_bcs", "idac_dc tt_bcs: lsb_na=0.3\n")
    body, missed = crossings.table(tmp_path)
    assert "not judged (exit 0)" in body and missed == 1


def test_garbled_row_line_fails(tmp_path):
    write(tmp_path, "ota_stb", "tt_bcs", "row ota_pm met 93.8\n")
    with pytest.raises(SystemExit):
        crossings.table(tmp_path)


@pytest.mark.parametrize("rc", [None, "x1"])
def test_missing_or_garbled_exit_code_fails(tmp_path, rc):
    (tmp_path / "ota_stb.tt_bcs.log").write_text("row ota_pm, met on the schematic: 93.8 deg (at least 55) at tt_bcs\n")
    if rc is not None:
        (tmp_path / "ota_stb.tt_bcs.rc").write_text(rc)
    with pytest.raises(SystemExit):
        crossings.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.table(tmp_path)
