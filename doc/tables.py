"""Writes the results tables of README.md and doc/datasheet.md from one completed run.

    python3 doc/tables.py SPEC_DIR "RUN"

SPEC_DIR is a run's spec folder (build/signoff/sortapsense/spec); RUN names that run in
the words the documents print above the tables. Each table stands between the marker
lines below; everything else in the two files is hand-written.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
MINTAP = [("code", "code found by the search"), ("min_tap_mv", "smallest tap after trim (mV)"),
          ("untrimmed_mv", "smallest tap at the nominal code 13, before trim (mV)"), ("tap_peak_mv", "PAD's peak of the 1 mV taps (mV)")]


def printed(log):
    """The 'name = number' lines that a run printed, and whether ngspice stopped in it."""
    text = log.read_text(errors="replace")
    values = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.e]+)\s*$", text)}
    return values, "Timestep too small" in text


def spec_table(spec):
    text = (spec / "table.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row | Limit |"):
        raise SystemExit(f"{spec / 'table.md'}: no results table in it")
    return "\n".join(rows)


def mintap_table(spec):
    runs = {c: printed(spec / "mintap" / c / "run.log") for c in CORNERS}
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, label in MINTAP:
        cells = []
        for corner in CORNERS:
            values, stopped = runs[corner]
            cells.append("void (run stopped)" if stopped else (f"{values[name]:.4g}" if name in values else "not printed"))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    samples = sorted(spec.joinpath("mintap").glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if samples:
        runs = [printed(p / "run.log") for p in samples]
        codes = [int(v["code"]) for v, s in runs if "code" in v and not s]
        taps = [v["min_tap_mv"] for v, s in runs if "min_tap_mv" in v and not s]
        stopped = sum(s for _, s in runs)
        lines += ["", f"Over the {len(samples)} mismatch samples at tt: codes found {min(codes)} to {max(codes)}, "
                  f"smallest tap after trim {min(taps):.4g} to {max(taps):.4g} mV; "
                  f"{stopped} run{'s' if stopped != 1 else ''} stopped."]
    return "\n".join(lines)


def replace(path, name, run, body):
    text = path.read_text()
    begin, end = f"<!-- {name}: written by doc/tables.py -->", f"<!-- end of {name} -->"
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: no markers for {name}")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    path.write_text(f"{head}{begin}\nFrom {run}.\n\n{body}\n{end}{tail}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    spec, run = Path(sys.argv[1]), sys.argv[2]
    table = spec_table(spec)
    trim = mintap_table(spec)
    replace(ROOT / "README.md", "results", run, table)
    replace(ROOT / "doc" / "datasheet.md", "results", run, table)
    replace(ROOT / "doc" / "datasheet.md", "trim", run, trim)


if __name__ == "__main__":
    main()
