#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dark_train.py : writes the dark bench's seeded Poisson pulse train
# ---------------------------------------------------------------------------
import sys

import numpy as np

RATE    = 5e6
WINDOW  = (2.411e-6, 4.24e-6)
SEED    = 1
OUTPUT  = "benches/lib/dark_train.spice"


def arrivals(rate, start, stop, seed):
    """Arrival times of a Poisson process of the given rate in [start, stop)."""
    if not (rate > 0 and stop > start):
        raise ValueError(f"rate {rate!r} and window {start!r} to {stop!r} give no train")
    generator = np.random.default_rng(seed)
    times = []
    instant = start + generator.exponential(1 / rate)
    while instant < stop:
        times.append(float(instant))
        instant += generator.exponential(1 / rate)
    return times


def netlist(times):
    lines = [
        "* " + "-" * 75,
        "* dark_train.spice : Poisson dark pulses, written by dark_train.py",
        "* " + "-" * 75,
        f"* {RATE / 1e6:g} Mcps from {WINDOW[0] * 1e6:g} us to {WINDOW[1] * 1e6:g} us, seed {SEED}",
        "",
    ]
    for index, instant in enumerate(times):
        lines.append(f"xdark{index:<3d} cathode cell    sipm_avalanche t0={instant * 1e6:.5f}u")

    # An exponential source sets no breakpoint, so a step can jump over a
    # 0.5 ns avalanche. The corners of this idle source place one at each onset.
    corners = " ".join(f"{instant * 1e6:.5f}u 0" for instant in times)
    lines += ["", f"vdarkbp darkbp  0       pwl(0 0 {corners})", "rdarkbp darkbp  0       1k"]
    return "\n".join(lines) + "\n"


def main(path):
    with open(path, "w") as handle:
        handle.write(netlist(arrivals(RATE, *WINDOW, SEED)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else OUTPUT)
