#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_spread.py : searched code's spread over offset draws
# ---------------------------------------------------------------------------
import argparse
import collections
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT))

from logic import RELEASE, Case, case_file                # noqa: E402
from records import commit, fit, replace_section         # noqa: E402
from trim import expand                                  # noqa: E402
from ennlux_meas import logic                            # noqa: E402
from ennlux_meas.io import MeasurementError              # noqa: E402

CORNER       = "ss_cold"
# untrimmed sigma over 12 samples at ss_cold, CI run of commit 03932e8
SIGMA        = 45.7e-3
SIGMA_RUN    = "03932e8"
DRAWS        = 1000
SEED         = 20261222
PROCESSES    = 6
WORK         = ROOT / "build" / "records" / "spread"
HEADING      = "Searched code over offset draws"
FAILURES     = ("error", "aborted", "timestep too small", "singular matrix")
CARD_LINE    = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")

# The logic samples comp 80 ns after a trial code, against the model's
# default 15 ns input filter.
FIRST_SAMPLE = 80e-9
COMP_TAU     = 15e-9
CLOSE        = 0.05


# ---------------------------------------------------------------------------
# Model at the corner
# ---------------------------------------------------------------------------
def fit_model():
    """The model bench at the corner, whose fitted card, header and kit
    cells the draws reuse."""
    folder, _ = fit(CORNER)
    parameters = {}
    for line in (folder / "model_card.spice").read_text().splitlines():
        match = CARD_LINE.match(line)
        if match:
            parameters[match[1]] = float(match[2])
    if "voff" not in parameters:
        raise MeasurementError(f"no fitted card in {folder}")
    return parameters, folder


def spice_init():
    init = WORK / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ngbehavior=hsa",
        f"osdi '{ROOT / 'build' / 'model' / 'ennlux_channel.osdi'}'",
    ]) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(init))


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------
def run_draw(job):
    """(index, searched code or None, failed checks or the reason it did not run)."""
    index, fitted, voff, model_folder, environment = job
    case = Case(f"draw_{index:04d}", "search", voff, card=fitted)
    folder = WORK / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_case.spice").write_text(case_file(case))

    title, deck = (ROOT / "benches" / "logic.sp").read_text().split("\n", 1)
    (folder / "logic.sp").write_text("\n".join([
        title,
        f".include {model_folder / 'header.spice'}",
        f".include {model_folder / 'cells.spice'}",
        expand(deck),
    ]))
    log = folder / "logic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    failed = [word for word in FAILURES if word in log.read_text().lower()]
    if result.returncode != 0 or failed:
        return index, None, [f"ngspice failed ({result.returncode}, {failed})"]

    try:
        run = logic.Run(folder / "logic.txt")
        checks = logic.Checks(case.name)
        searched = logic.check_search(checks, run, RELEASE, logic.searched_code(case.parameters),
                                      logic.best_code(case.parameters))
    except MeasurementError as error:
        return index, None, [str(error)]

    # waveforms of a finished draw are not kept
    shutil.rmtree(folder)
    return index, searched, [name for name, passed, _ in checks.results if not passed]


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def section(rows, fitted, commit, command, minutes, processes):
    finished = [row for row in rows if row["searched"] is not None]
    errors = collections.Counter(row["error"] for row in finished)
    wide = [row for row in finished if abs(row["error"]) > 1]
    logic_off = [row for row in finished if row["searched"] != row["expected"]]
    other = [row for row in finished
             if set(row["failed"]) - {"searched code", "within 1 LSB of best"}]
    crashed = [row for row in rows if row["searched"] is None]
    lsb = abs(fitted["dac_w0"]) * 1e3
    shift = fitted["dac_shift"] * 1e3
    offsets = np.array([row["voff"] for row in rows]) * 1e3

    lines = [
        HEADING,
        "-" * len(HEADING),
        "",
        f"The search logic (the SystemVerilog RTL in Icarus, through d_cosim) was run around "
        f"the Verilog-A model of the channel once for each of {len(rows)} seeded draws of the "
        f"output offset. The model card is the one that the model bench fitted at {CORNER} "
        f"(LSB {lsb:.2f} mV, search shift {shift:.2f} mV or {shift / lsb:.2f} LSB). Each draw "
        f"adds a Gaussian offset of sigma {SIGMA * 1e3:.1f} mV, the untrimmed sigma that CI "
        f"measured at {CORNER} on commit {SIGMA_RUN}, to the fitted voff of "
        f"{fitted['voff'] * 1e3:.2f} mV. The drawn offsets span {offsets.min():.1f} to "
        f"{offsets.max():.1f} mV with a sample sigma of {offsets.std(ddof=1):.1f} mV. The model "
        f"has no noise and its comparator trip is at zero, so the record shows the logic and "
        f"the search shift alone. The best code is the one whose output with done high lies "
        f"nearest the trip point, from the model's static equation. This is a record, not a gate.",
        "",
        f"Run: {command} (make records-spread), {datetime.date.today().isoformat()}, "
        f"commit {commit}, seed {SEED}, {processes} ngspice processes at a time, "
        f"{minutes:.1f} minutes.",
        "",
        "The searched code's error against the best code is counted below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Error (LSB)",
        "     - Draws",
    ]
    for error in sorted(errors):
        lines += [f"   * - {error:+d}", f"     - {errors[error]}"]
    lines += [
        "",
        "The failures are counted below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Failure",
        "     - Draws",
        "   * - error beyond 1 LSB",
        f"     - {len(wide)}",
        "   * - code other than the noiseless search predicts",
        f"     - {len(logic_off)}",
        "   * - other failed check (clocks, firings, done, comp_en)",
        f"     - {len(other)}",
        "   * - run that did not finish",
        f"     - {len(crashed)}",
        "",
    ]
    if logic_off:
        lines += [
            "The draws whose code differs from the noiseless prediction are listed below, "
            "with the smallest distance of a trial's output from the trip point along the "
            "predicted path.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Draw",
            "     - Offset (mV)",
            "     - Searched",
            "     - Predicted",
            "     - Best",
            "     - Closest trial (mV)",
        ]
        for row in logic_off:
            lines += [f"   * - {row['index']}", f"     - {row['voff'] * 1e3:.2f}",
                      f"     - {row['searched']}", f"     - {row['expected']}",
                      f"     - {row['best']}", f"     - {row['closest'] * 1e3:.3f}"]
        lines.append("")
        if max(row["closest"] for row in logic_off) < CLOSE * lsb * 1e-3:
            residual = math.exp(-FIRST_SAMPLE / fitted.get("comp_tau", COMP_TAU))
            lines += [
                f"Every draw listed had a trial within {CLOSE} LSB of the trip point. The "
                f"comparator's input filter still holds {100 * residual:.1f} % of the step "
                f"from the previous trial code at the first comparison, "
                f"{FIRST_SAMPLE * 1e9:.0f} ns after it, so a trial this close can read low. "
                f"That is the channel's settling, not a fault of the logic.",
                "",
            ]

    if errors.get(1, 0):
        lines += [
            f"A shift above half an LSB rounds up early, so a draw whose trip point lies "
            f"between {1 - shift / lsb:.2f} and 0.5 LSB above a code's output ends one code "
            f"above the best one, within the specification's 1 LSB.",
            "",
        ]
    return lines


def write_section(lines):
    """Replace the search section of the records, between its comments."""
    wrapped = []
    for line in lines:
        plain = line and not line.startswith((" ", ".", "-")) and line != HEADING
        wrapped.append(textwrap.fill(line, 78) if plain else line)
    replace_section("search", "\n".join(wrapped))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--processes", type=int, default=PROCESSES, choices=range(1, PROCESSES + 1))
    arguments = parser.parse_args()

    started = time.monotonic()
    fitted, model_folder = fit_model()
    environment = spice_init()
    rng = np.random.default_rng(SEED)
    offsets = fitted["voff"] + SIGMA * rng.standard_normal(arguments.draws)

    jobs = [(index, fitted, float(offset), model_folder, environment)
            for index, offset in enumerate(offsets)]
    with ThreadPoolExecutor(arguments.processes) as pool:
        results = list(pool.map(run_draw, jobs))

    rows = []
    for (index, searched, failed), job in zip(results, jobs):
        parameters = dict(fitted, voff=job[2], vcomp_off=0.0)
        best = logic.best_code(parameters)
        rows.append({"index": index, "voff": job[2], "searched": searched, "failed": failed,
                     "expected": logic.searched_code(parameters), "best": best,
                     "closest": logic.closest_trial(parameters),
                     "error": None if searched is None else searched - best})

    with open(WORK / "draws.csv", "w") as handle:
        handle.write("index,voff_mv,searched,expected,best,failed\n")
        for row in rows:
            handle.write(f"{row['index']},{row['voff'] * 1e3:.4f},{row['searched']},"
                         f"{row['expected']},{row['best']},{'; '.join(row['failed'])}\n")

    minutes = (time.monotonic() - started) / 60
    command = " ".join(["python3", "benches/logic_spread.py"] + sys.argv[1:])
    write_section(section(rows, fitted, commit(), command, minutes, arguments.processes))
    errors = collections.Counter(row["error"] for row in rows)
    print(f"draws = {len(rows)}  minutes = {minutes:.1f}  errors = {dict(sorted(errors.items(), key=str))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"spread record failed: {error}", file=sys.stderr)
        sys.exit(1)
