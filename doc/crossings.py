"""Writes doc/crossings.md from the logs of `make crossings`.

    python3 doc/crossings.py LOG_DIR OUT.md "RUN"

LOG_DIR holds one BENCH.CORNER.log (what `signoff sim` printed) and one BENCH.CORNER.rc
(its exit code) for each run. Every run is recorded, failures too: a run that exited
non-zero with every row met, or printed no row verdict, is listed as not judged, with the
last line it printed.
"""
import re
import sys
from pathlib import Path

UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the (schematic|layout|extracted layout|model): (.+?) at (\w+)(; .*)?$")


def read_run(log, rc):
    """The row verdicts of one run: [(row, verdict, figure and limit)], or a reason it was not judged."""
    if not log.exists() or not rc.exists():
        raise SystemExit(f"{log}: missing log or exit code")
    code = rc.read_text().strip()
    if not code.isdigit():
        raise SystemExit(f"{rc}: garbled exit code {code!r}")
    lines = log.read_text(errors="replace").splitlines()
    rows = []
    for line in lines:
        if line.startswith("row "):
            match = ROW.match(line)
            unmeasured = UNMEASURED.match(line)
            if match:
                rows.append(match.group(1, 2, 4))
            elif unmeasured:
                rows.append((unmeasured.group(1), "not measured", unmeasured.group(2)))
            else:
                raise SystemExit(f"{log}: row line not understood: {line!r}")
    # signoff sim exits 1 when a row is missed; any other failure leaves no verdict.
    if not rows or (code != "0" and all(verdict == "met" for _, verdict, _ in rows)):
        last = next((line for line in reversed(lines) if line.strip()), "no output")
        return None, f"not judged (exit {code}): {last.strip()}"
    return rows, None


def table(log_dir):
    logs = sorted(Path(log_dir).glob("*.log"))
    if not logs:
        raise SystemExit(f"{log_dir}: no run logs")
    lines = ["| bench | corner | row | verdict | figure (limit) |", "|---|---|---|---|---|"]
    missed = 0
    for log in logs:
        bench, corner = log.stem.split(".", 1)
        rows, reason = read_run(log, log.with_suffix(".rc"))
        if rows is None:
            lines.append(f"| {bench} | {corner} | all | {reason} | |")
            missed += 1
            continue
        for name, verdict, figure in rows:
            lines.append(f"| {bench} | {corner} | {name} | {verdict} | {figure} |")
            missed += verdict != "met"
    return "\n".join(lines), missed


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    body, missed = table(sys.argv[1])
    text = (f"# Crossings\n\nWritten by doc/crossings.py from `make crossings` ({sys.argv[3]}). "
            "Each block's shortest bench ran once on the schematic at the crossed corners of "
            "benches/sweeps/crossings.toml and was judged against the rows of signoff/sortapsense.toml. "
            f"These runs are outside CI. {missed} entr{'y' if missed == 1 else 'ies'} missed or not judged.\n\n"
            f"{body}\n")
    Path(sys.argv[2]).write_text(text)


if __name__ == "__main__":
    main()
