"""Runs a behavioural ngspice deck for the tests of the benches' own scripts."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def ngspice(tmp_path, text):
    """Run a deck; return {name: value} of its 'name = number' lines. Fails on any error."""
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path,
                          env={**os.environ, "ROOT": str(ROOT)})
    out = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|no such vector|not available|Warning from checkvalid", out):
        raise RuntimeError(out[-2000:])
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.e]+)\s*$", out)}
