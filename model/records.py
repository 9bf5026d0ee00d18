#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py : long records run on the fitted model
# ---------------------------------------------------------------------------
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from trim import compose, simulate                     # noqa: E402
from ennlux_meas import model as model_fit            # noqa: E402
from ennlux_meas.io import MeasurementError, read_wrdata  # noqa: E402

CONFIG  = "signoff/ennlux.toml"
OUT     = ROOT / "build" / "records"
DOC     = ROOT / "doc" / "records.rst"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# ---------------------------------------------------------------------------
# Trains
# ---------------------------------------------------------------------------
TRAIN_CORNER  = "tt"
TRAIN_PULSES  = 10000
TRAIN_RATES   = [0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6, 32e6, 64e6]
TRAIN_SEED    = 1
TRAIN_START   = 1e-6
TRAIN_REST    = (0.5e-6, 0.9e-6)
TRAIN_SETTLE  = 200e-9
BASELINE_LIMIT_MV = 5.0

# The avalanche is a triangle of the SPE source's 160 fC, 10 ps up and
# 300 ps down, since one PWL carries the whole train.
CHARGE = 160e-15
RISE   = 10e-12
FALL   = 300e-12


def fit(corner):
    """Run the model bench at a corner; returns its run folder and log."""
    out = OUT / f"fit_{corner}"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    folder = out / "spec" / "model" / corner
    if result.returncode != 0 or not (folder / "model_card.spice").is_file():
        raise MeasurementError(f"the model bench failed at {corner}: {log.strip().splitlines()[-1:]}")
    return folder, " ".join(shlex.quote(word) for word in command[:-2])


def model_run(deck, fit_folder, work, extra=None):
    """Compose a model deck in work with the fit run's header and card, and run it."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "model_card.spice").write_text((fit_folder / "model_card.spice").read_text())
    if extra:
        for name, text in extra.items():
            (work / name).write_text(text)
    init = work / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(f"osdi '{ROOT / 'build' / 'model' / 'ennlux_channel.osdi'}'\n")
    os.environ["SIGNOFF_HEADER"] = str(fit_folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(fit_folder / "cells.spice")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    simulate(compose(deck, work, 0.0))


def poisson_onsets(rate, seed=TRAIN_SEED, count=TRAIN_PULSES):
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    gaps[0] = 0
    return TRAIN_START + np.cumsum(gaps)


def train_source(onsets):
    """One PWL of every avalanche. Pulses closer than a triangle's width add,
    so the corners of all triangles are summed at every corner."""
    peak = 2 * CHARGE / (RISE + FALL)
    corners = np.unique(np.concatenate((onsets, onsets + RISE, onsets + RISE + FALL)))
    current = np.zeros(corners.size)
    for onset in onsets:
        low, high = np.searchsorted(corners, [onset, onset + RISE + FALL])
        t = corners[low:high + 1] - onset
        current[low:high + 1] += peak * np.where(t < RISE, t / RISE, np.clip((RISE + FALL - t) / FALL, 0, 1))
    stop = onsets[-1] + TRAIN_SETTLE
    lines = ["* seeded Poisson train, written by records.py",
             f".csparam train_stop = {stop:.12e}",
             "itrain  cathode cell    pwl(",
             "+ 0 0"]
    lines += [f"+ {time:.12e} {value:.6e}" for time, value in zip(corners, current)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def train_figures(folder, onsets):
    time, vdiff = model_fit.read_train(folder / "model_train.txt")
    figures = model_fit.train_baselines(time, vdiff, onsets, TRAIN_REST, BASELINE_LIMIT_MV / 1e3)
    return {"shift_mv": 1e3 * figures["shift"], "median_mv": 1e3 * figures["median"],
            "worst_mv": 1e3 * figures["worst"],
            "piled_pct": 100 * figures["piled"]}


def trains():
    fit_folder, command = fit(TRAIN_CORNER)
    rows = []
    for rate in TRAIN_RATES:
        onsets = poisson_onsets(rate)
        work = OUT / "trains" / f"{rate / 1e6:g}mcps"
        try:
            model_run("model_train.sp", fit_folder, work, {"model_train.spice": train_source(onsets)})
            figures = train_figures(work, onsets)
        except MeasurementError as error:
            rows.append((rate, None, str(error)))
            break
        rows.append((rate, figures, None))
        if abs(figures["median_mv"]) > BASELINE_LIMIT_MV:
            break
    return rows, command


def trains_section(rows, command):
    lines = [
        "Pulse trains",
        "------------",
        "",
        f"Trains of {TRAIN_PULSES} SPE pulses at Poisson times (numpy default_rng, seed "
        f"{TRAIN_SEED}) were run through the model, with the parameters fitted at {TRAIN_CORNER} "
        f"by ``{command}``. Each avalanche is a triangle of 160 fC. The baseline is the mean over "
        "1 ns ending 5 ns before each pulse, against the mean before the train. Pulses that land "
        "on the tail of an earlier one pull the mean up, so the rate rises until the median "
        f"baseline, on which most pulses sit, moves by more than {BASELINE_LIMIT_MV:g} mV. The "
        f"pile-up column gives the share of pulses that start more than {BASELINE_LIMIT_MV:g} mV "
        "from rest.",
        "",
        "The figures of each rate are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Rate (Mcps)",
        "     - Median baseline shift (mV)",
        "     - Mean baseline shift (mV)",
        "     - Farthest baseline (mV)",
        "     - Pile-up (%)",
        "     - Outcome",
    ]
    for rate, figures, failure in rows:
        if figures is None:
            lines += [f"   * - {rate / 1e6:g}"] + ["     - "] * 4 + [f"     - run failed: {failure}"]
            continue
        outcome = "within the limit" if abs(figures["median_mv"]) <= BASELINE_LIMIT_MV else "limit missed"
        lines += [f"   * - {rate / 1e6:g}", f"     - {figures['median_mv']:.3g}",
                  f"     - {figures['shift_mv']:.3g}",
                  f"     - {figures['worst_mv']:.3g}", f"     - {figures['piled_pct']:.3g}",
                  f"     - {outcome}"]
    return lines


# ---------------------------------------------------------------------------
# Gain against Vctrl
# ---------------------------------------------------------------------------
def card_value(folder, name):
    match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", (folder / "model_card.spice").read_text(), re.M)
    if not match:
        raise MeasurementError(f"{name} is not on the card")
    return float(match.group(1))


def gain():
    results = {}
    for corner in CORNERS:
        try:
            fit_folder, _ = fit(corner)
            work = OUT / "gain" / corner
            model_run("model_gain.sp", fit_folder, work)
            model = read_wrdata(work / "model_gain_model.txt", ["vctrl_v", "transfer"])
            transistor = read_wrdata(fit_folder / "model_gain.txt", ["vctrl_v", "gain_db"])
            rt = card_value(fit_folder, "rt")
            model_db = [20 * np.log10(value / rt) for value in model["transfer"]]
            if not np.allclose(model["vctrl_v"], transistor["vctrl_v"]):
                raise MeasurementError("the model and transistor sweeps differ in Vctrl")
            results[corner] = (transistor["vctrl_v"], transistor["gain_db"], model_db, None)
        except MeasurementError as error:
            results[corner] = (None, None, None, str(error))
    return results


def gain_section(results):
    lines = [
        "Gain against Vctrl",
        "------------------",
        "",
        "At each corner the model bench fitted the model's parameters "
        f"(``signoff sim {CONFIG} model --corner CORNER``), and the model was then run at that corner from Vctrl 0.8 V to "
        "1.8 V. The transistor column is the cascade's gain at 10 MHz from the same bench run. The "
        "model column is its transfer from the anode current to the outputs at 100 kHz over the "
        "fitted rt. Both are in dB.",
        "",
    ]
    failed = [f"At {corner} the run failed: {entry[3]}" for corner, entry in results.items() if entry[3]]
    lines += failed + ([""] if failed else [])
    good = [corner for corner in CORNERS if results[corner][3] is None]
    if not good:
        return lines
    lines += ["The span, the largest difference and the curve at each corner are listed below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Span, transistors (dB)", "     - Span, model (dB)",
              "     - Largest difference (dB)"]
    for corner in good:
        _, transistor, model, _ = results[corner]
        difference = max(abs(a - b) for a, b in zip(transistor, model))
        lines += [f"   * - {corner}", f"     - {transistor[-1] - transistor[0]:.2f}",
                  f"     - {model[-1] - model[0]:.2f}", f"     - {difference:.2f}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Vctrl (V)"]
    for corner in good:
        lines += [f"     - {corner}, transistors", f"     - {corner}, model"]
    vctrl = results[good[0]][0]
    for index, level in enumerate(vctrl):
        lines.append(f"   * - {level:.2f}")
        for corner in good:
            lines += [f"     - {results[corner][1][index]:.2f}", f"     - {results[corner][2][index]:.2f}"]
    return lines


# ---------------------------------------------------------------------------
# Record file
# ---------------------------------------------------------------------------
SECTIONS = ["trains", "gain", "search"]

HEAD = """.. Sections between the begin and end comments are generated: trains and gain by
.. model/records.py, search by benches/logic_spread.py.

Model records
=============

The records below come from the Verilog-A model of the channel, not from
the transistors. Its parameters are fitted by the model bench at the
corner that each section names. They are records, not gates.
"""

SEARCH = """Searched code over offset draws
-------------------------------

make records-spread writes this record.
"""


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def replace_section(name, body):
    """Write body between the begin and end comments of a section, starting
    the records from their head when the file is not there yet."""
    if DOC.is_file():
        text = DOC.read_text()
    else:
        text = HEAD + "".join(f"\n.. begin {section}\n\n.. end {section}\n" for section in SECTIONS)
        text = text.replace(".. begin search\n\n", ".. begin search\n\n" + SEARCH + "\n")
    begin, end = f".. begin {name}\n", f".. end {name}\n"
    if begin not in text or end not in text:
        raise MeasurementError(f"{DOC} has no {name} section")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    DOC.write_text(head + begin + "\n" + body + "\n" + end + tail)


def write_section(name, lines, target):
    replace_section(name, "\n".join(lines + ["", f"Run: make {target}, commit {commit()}.", ""]))


def main(argv):
    if argv == ["trains"]:
        write_section("trains", trains_section(*trains()), "records-trains")
    elif argv == ["gain"]:
        write_section("gain", gain_section(gain()), "records-gain")
    else:
        print("usage: model/records.py {trains,gain}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
