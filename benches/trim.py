#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py : trim bench, noise run then the search
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ennlux_meas import trim as trim_figures         # noqa: E402
from ennlux_meas.io import MeasurementError, read_wrdata  # noqa: E402

FAILURES = ("error", "aborted", "timestep too small", "singular matrix")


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


def compose(deck, folder, sigma):
    """A runnable deck: the title, signoff's header and cells, then the body."""
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".param noise_sigma = {sigma:.6e} noise_hold = {trim_figures.NOISE_HOLD:.6e}",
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


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # noise at the comparator, then the sigma that reproduces it
    simulate(compose("trim_noise.sp", folder, 0.0))
    data = read_wrdata(folder / "trim_noise.txt", ["frequency", "output", "input"])
    _, sigma = trim_figures.injection_sigma(
        data["frequency"], data["output"], data["input"], trim_figures.NOISE_HOLD)

    # search with that noise, trip sweep and forced codes
    simulate(compose("trim.sp", folder, sigma))
    return subprocess.run([sys.executable, "-m", "ennlux_meas", "trim"], cwd=ROOT).returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
