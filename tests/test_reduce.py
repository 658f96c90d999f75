import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from reduce import reduce, value  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "reduce.py"


def netlist(*body):
    return [".subckt top A B VDD VSS\n", *[line + "\n" for line in body], ".ends top\n"]


def test_halves_merge_into_units():
    out = reduce(netlist(
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=5u",
        "X2 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=5u m=3",
    ))
    devices = [line for line in out if line.startswith("X")]
    assert devices == ["X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=5u m=4"]


def test_source_and_drain_exchanged_with_their_areas():
    out = reduce(netlist(
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=5u",
        "X2 B G A VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=10u l=5u",
    ))
    assert [line for line in out if line.startswith("X")] == [
        "X1 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=5u m=2"]


def test_other_sizes_or_nets_stay_apart():
    out = reduce(netlist(
        "X1 A G B VSS sg13_lv_nmos w=10u l=5u",
        "X2 A G B VSS sg13_lv_nmos w=10u l=6u",
        "X3 A G VDD VSS sg13_lv_nmos w=10u l=5u",
    ))
    assert len([line for line in out if line.startswith("X")]) == 3


def test_dummies_dropped_and_mim_plates_kept_in_order():
    out = reduce(netlist(
        "X1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=5u",
        "X2 VSS VSS cap_cmim w=4u l=52u",
        "X3 B A cap_cmim w=30u l=30u",
        "X4 B A cap_cmim w=30u l=30u",
    ))
    assert [line for line in out if line.startswith("X")] == ["X3 B A cap_cmim w=30u l=30u m=2"]


def test_wiring_capacitors_summed():
    out = reduce(netlist("C1 A B 2f", "C2 B A 3e-15", "C3 A A 9f", "C4 A VSS 1.5f"))
    caps = {tuple(line.split()[1:3]): value(line.split()[3]) for line in out if line.startswith("C")}
    assert caps == {("A", "B"): pytest.approx(5e-15), ("A", "VSS"): pytest.approx(1.5e-15)}


def test_values():
    assert value("2f") == pytest.approx(2e-15)
    assert value("0.18m") == pytest.approx(1.8e-4)
    assert value("3.89507e-15") == pytest.approx(3.89507e-15)
    with pytest.raises(ValueError):
        value("two")


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        reduce(netlist("X1 A B resistor_of_some_kind r=1k"))
    with pytest.raises(ValueError):
        reduce(netlist("C1 A B"))
    with pytest.raises(ValueError):
        reduce([".subckt top A B\n", "X1 A B cap_cmim w=1u l=1u\n"])
    with pytest.raises(ValueError):
        reduce(netlist("X1 A G B VSS sg13_lv_nmos", "+ w=10u l=5u"))


def test_script_fails_on_missing_or_empty_input(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"])
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top A B\n.ends top\n")
    run = subprocess.run([sys.executable, SCRIPT, empty, tmp_path / "out.spice"])
    assert run.returncode != 0
