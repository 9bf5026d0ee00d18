#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py : trim bench, noise run, search, then code and drift run
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ennlux_meas import trim as trim_figures         # noqa: E402
from ennlux_meas.__main__ import (TRIM_QUIET, TRIM_SEARCH, search_temperature,  # noqa: E402
                                  trim_record)
from ennlux_meas.io import MeasurementError, print_figure, read_wrdata  # noqa: E402

FAILURES = ("error", "aborted", "timestep too small", "singular matrix")

# noise sequence: on from the start until the gate has closed
# Edges of 200 ps give the same noise at the filtered inputs as 10 ps
# (ratio 1.0036 against 1.0041 at tt) in 15 % less time, because each edge
# no longer cuts the step to a few ps.
SEQUENCE_STOP = 2.06e-6
SEQUENCE_EDGE = 200e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def expand(text):
    """Project includes written in place, and $ROOT resolved, as signoff does
    for a deck; the d_cosim model path needs the latter."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(expand((ROOT / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def compose(deck, folder, sigma, settings=()):
    """A runnable deck: the title, signoff's header and cells, the bench's
    settings, then the body."""
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".param noise_sigma = {sigma:.6e}",
        *settings,
        expand(body),
    ]
    path = folder / deck
    path.write_text("\n".join(lines))
    return path


def simulate(path):
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    failed = [word for word in FAILURES if word in text]
    if result.returncode != 0 or failed:
        raise MeasurementError(f"{path.name} failed ({result.returncode}, {failed}), see {log}")


def sample_seed():
    """The mismatch sample's seed, which also seeds the noise sequence."""
    text = environment("SIGNOFF_SEED")
    try:
        return int(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_SEED '{text}' is not a whole number") from None


def noise_sequence(seed, frequency, output_density, input_density):
    """Seeded Gaussian values, each scaled so that the predicted noise at the
    filtered inputs meets the target in the quiet and search windows."""
    hold, delay = trim_figures.NOISE_HOLD, trim_figures.NOISE_DELAY
    target, sigma = trim_figures.injection_sigma(frequency, output_density, input_density, hold)
    gain = trim_figures.noise_gain(frequency, output_density, input_density)
    response = trim_figures.minimum_phase(frequency, gain, trim_figures.PREDICT_STEP)

    values = np.random.default_rng(seed).standard_normal(math.ceil((SEQUENCE_STOP - delay) / hold))
    quiet_scale, search_scale = trim_figures.sequence_scales(
        sigma * values, hold, delay, response, trim_figures.PREDICT_STEP, target,
        TRIM_QUIET, TRIM_SEARCH)
    early = trim_figures.before_split(values.size, hold, delay, TRIM_QUIET, TRIM_SEARCH)
    return sigma, values * np.where(early, quiet_scale, search_scale), quiet_scale, search_scale


def write_sequence(path, values):
    """values as a held PWL source on nseq."""
    hold, delay = trim_figures.NOISE_HOLD, trim_figures.NOISE_DELAY
    points = [(0.0, 0.0), (delay, 0.0)]
    for index, value in enumerate(values):
        start = delay + index * hold
        points += [(start + SEQUENCE_EDGE, value), (start + hold, value)]
    points.append((points[-1][0] + SEQUENCE_EDGE, 0.0))
    lines = [
        "* " + "-" * 75,
        f"* {path.name} : seeded noise sequence of one sample",
        "* " + "-" * 75,
        "vnseq   nseq    0       pwl(",
        *(f"+ {time:.6e} {value:.6e}" for time, value in points),
        "+ )",
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    seed = sample_seed()
    temperatures = trim_figures.drift_temperatures(search_temperature())

    # noise at the comparator, then the sequence that reproduces it
    simulate(compose("trim_noise.sp", folder, 0.0))
    data = read_wrdata(folder / "trim_noise.txt", ["frequency", "output", "input"])
    sigma, values, quiet_scale, search_scale = noise_sequence(
        seed, data["frequency"], data["output"], data["input"])
    write_sequence(folder / "trim_sequence.spice", values)
    print_figure("noise_quiet_scale", quiet_scale)
    print_figure("noise_search_scale", search_scale)

    # search with that noise, then the trip point
    simulate(compose("trim.sp", folder, sigma))

    # trim codes at the search's own temperature, then the searched code at the ends of the range
    _, _, searched = trim_record(folder)
    simulate(compose("trim_drift.sp", folder, 0.0, [
        ".control",
        f"set codes = ( {' '.join(str(code) for code in trim_figures.codes_to_read(searched))} )",
        f"set searched = {searched}",
        f"set search = {temperatures[0]:g}",
        f"set temperatures = ( {' '.join(f'{t:g}' for t in temperatures)} )",
        ".endc",
    ]))

    sys.stdout.flush()
    return subprocess.run([sys.executable, "-m", "ennlux_meas", "trim"], cwd=ROOT).returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
