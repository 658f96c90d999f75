"""benches/neo_core_agree.sh on stand-in runs: a fake ngspice prints the psi of each netlist."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "neo_core_agree.sh"


def agree(tmp_path, schematic, layout):
    # the fake simulator answers by the netlist that its deck includes
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"""#!/bin/sh
deck="$2"
if grep -q "build/netlist/neo_core.spice" "$deck"; then value="{schematic}"; else value="{layout}"; fi
[ -n "$value" ] && echo "psi_tap_na = $value"
exit 0
""")
    fake.chmod(0o755)
    header = tmp_path / "header.sp"
    header.write_text("* title\n.temp 27\n")
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* extracted\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(run_dir)}
    return subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_agree_known_answer(tmp_path):
    done = agree(tmp_path, "26.16", "23.54")
    assert done.returncode == 0
    assert "psi_layout_pct = 89.98" in done.stdout


def test_agree_layout_above_schematic(tmp_path):
    done = agree(tmp_path, "20", "21")
    assert "psi_layout_pct = 105.00" in done.stdout


@pytest.mark.parametrize("schematic, layout", [("", "23.54"), ("26.16", "")])
def test_agree_missing_run_fails(tmp_path, schematic, layout):
    done = agree(tmp_path, schematic, layout)
    assert done.returncode != 0 and "psi_layout_pct" not in done.stdout
