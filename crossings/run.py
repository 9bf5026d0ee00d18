#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py : shortest block benches at the range crossings
# ---------------------------------------------------------------------------
import csv
import datetime
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT    = Path("build/crossings")
DOC    = Path("doc/crossings.rst")

CROSSINGS = [
    ("ff_low_hot_rclow",    "ff, 1.71 V, 85 C, resistors and capacitors low"),
    ("ff_low_hot_rchigh",   "ff, 1.71 V, 85 C, resistors and capacitors high"),
    ("ss_high_cold_rclow",  "ss, 1.89 V, -20 C, resistors and capacitors low"),
    ("ff_high_cold_rchigh", "ff, 1.89 V, -20 C, resistors and capacitors high"),
]

# shortest bench of each block
BENCHES = [
    ("spe",      "bias, followers, whole signal path"),
    ("loop",     "current buffer, regulation loops"),
    ("psrr",     "current buffer, supply rejection"),
    ("recovery", "current buffer, large events"),
    ("cascade",  "core, bandwidth"),
    ("gain",     "core, gain against Vctrl"),
    ("trim",     "trim DAC, comparator and search, two mismatch samples"),
    ("hq",       "overflow sink and energy path, scintillation events"),
    ("hq_rest",  "overflow sink at rest, two mismatch samples"),
]


def run_crossing(name):
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, *[bench for bench, _ in BENCHES],
               "--corner", name, "--samples", "2", "-j", "8", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    return result


def read_rows(name):
    """Rows judged at one crossing as (row, value, unit, netlist)."""
    values = OUT / name / "spec" / "values.csv"
    if not values.is_file():
        return []
    with values.open() as handle:
        return [(entry["row"], entry["value"], entry["unit"], entry["netlist"])
                for entry in csv.DictReader(handle)]


def read_log(name):
    """Status of each row ('row NAME, STATUS: ...') and the bench lines
    ('BENCH CORNER: figure=value, ...') that sim printed."""
    status, lines = {}, []
    for line in (OUT / name / "sim.log").read_text().splitlines():
        if line.startswith("row ") and ", " in line and ":" in line:
            row, rest = line[4:].split(", ", 1)
            status[row] = rest.split(":", 1)[0]
        elif line.split(" ")[0] in dict(BENCHES) and f" {name}:" in line:
            lines.append(line)
    return status, lines


def outcome(code, rows, status):
    """One line on a crossing's run. signoff sim exits 1 when a row is
    missed, so a non-zero exit is a failed run only when no row says so."""
    missed = [row for row, *_ in rows if status.get(row, "").startswith("missed")]
    unjudged = [row for row, *_ in rows if row not in status]
    if not rows or unjudged or (code != 0 and not missed):
        return f"run failed (signoff sim exit {code}, {len(rows)} rows read, {len(unjudged)} without a status)"
    if missed:
        return f"{len(missed)} of {len(rows)} rows missed: {', '.join(missed)}"
    return f"all {len(rows)} rows met"


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.date.today().isoformat()
    run_name = f"make crossings, {stamp}, commit {commit}{' with local changes' if dirty else ''}"

    sections = []
    failures = 0
    for name, description in CROSSINGS:
        print(f"crossing {name}", flush=True)
        result = run_crossing(name)
        rows = read_rows(name)
        status, lines = read_log(name)
        summary = outcome(result.returncode, rows, status)
        sections.append((name, description, summary, rows, status, lines))
        print(f"  {summary}", flush=True)
        if summary.startswith("run failed"):
            failures += 1

    write_doc(run_name, sections)
    print(f"wrote {DOC}")
    return 1 if failures else 0


def write_doc(run_name, sections):
    text = [
        ".. Written by crossings/run.py (make crossings). Do not edit by hand.",
        "",
        "Range crossings",
        "===============",
        "",
        "The shortest bench of each block was run once at each crossing of the",
        "process, supply, temperature and passive ranges that the locked corners",
        "do not visit. The trim rows hold two fixed-seed mismatch samples and the",
        "other rows nominal devices. The netlists are those that",
        "signoff/ennlux.toml names, so the core is the extracted layout.",
        "This is a record, not a gate.",
        "",
        f"Run: {run_name}.",
        "",
        "The benches stand for the blocks below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Block",
    ]
    for bench, block in BENCHES:
        text += [f"   * - {bench}", f"     - {block}"]

    for number, (name, description, summary, rows, status, lines) in enumerate(sections, start=1):
        title = f"{number} {name}"
        text += ["", title, "-" * len(title), "", f"Crossing: {description}.", ""]
        text += [f"Outcome: {summary}.", ""]
        if rows:
            text += ["The rows judged at this crossing follow.", "",
                     ".. list-table::", "   :header-rows: 1", "",
                     "   * - Row", "     - Figure", "     - Unit", "     - Netlist", "     - Status"]
            for row, value, unit, netlist in rows:
                verdict = status.get(row, "no status printed")
                text += [f"   * - {row}", f"     - {value}", f"     - {unit}",
                         f"     - {netlist}", f"     - {verdict}"]
            text.append("")
        if lines:
            text += ["The benches printed these figures.", "", "::", ""]
            text += [f"   {line}" for line in lines]
            text.append("")

    DOC.write_text("\n".join(text).rstrip() + "\n")


if __name__ == "__main__":
    sys.exit(main())
