"""The committed leaf schematics are what xschem/draw.py makes of their device lists,
and draw.py refuses a device list that it can't read or that gives a size no reason."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAW = ROOT / "xschem" / "draw.py"
CELLS = sorted((ROOT / "xschem" / "src").glob("*.cell"))
LEAVES = ["ota", "lna_fb", "bias", "bpf", "diff", "mult", "sub", "idac", "comp"]


def test_every_leaf_has_a_device_list():
    assert sorted(cell.stem for cell in CELLS) == sorted(LEAVES)


@pytest.mark.parametrize("cell", CELLS, ids=lambda path: path.stem)
def test_schematic_is_drawn_from_its_list(tmp_path, cell):
    out = tmp_path / f"{cell.stem}.sch"
    subprocess.run([sys.executable, str(DRAW), str(cell), str(out)], check=True)
    assert out.read_text() == (ROOT / "xschem" / f"{cell.stem}.sch").read_text(), f"run `make sch` for {cell.stem}"


@pytest.mark.parametrize("body", [
    "** bad: no reason\n.ports A:i\nM1 A A A A sg13_lv_nmos w=1u l=1u ng=1 m=1\n",
    "** bad: unknown model\n.ports A:i\nM1 A A A A nokit_nmos w=1u l=1u ng=1 m=1 ; size\n",
    "** bad: port without direction\n.ports A\nM1 A A A A sg13_lv_nmos w=1u l=1u ng=1 m=1 ; size\n",
])
def test_draw_refuses_bad_lists(tmp_path, body):
    cell = tmp_path / "bad.cell"
    cell.write_text(body)
    done = subprocess.run([sys.executable, str(DRAW), str(cell), str(tmp_path / "bad.sch")], capture_output=True, text=True)
    assert done.returncode != 0 and "draw.py" in done.stderr
