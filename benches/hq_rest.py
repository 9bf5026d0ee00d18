#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hq_rest.py : overflow sink's current at rest, hq_en high and low
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import compose, environment, simulate      # noqa: E402
from ennlux_meas.io import MeasurementError, finite, print_figure  # noqa: E402

CELL    = "ennlux_overflow"
ANODE   = "in"
CASCODE = "kx"
FIGURES = ("sink_ua", "offset_on_mv", "sink_off_ua", "toggle_mv")


def cards(text, cell):
    """Device cards of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and lines:
            lines[-1] += " " + " ".join(words[1:])
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.strip())
    return lines


def sink_probe(text):
    """Sum of the drain currents that leave the anode through the sink's
    cascode, whose fingers are every transistor between the anode and kx.
    An extracted netlist names them anew and lists drain and source in
    either order, so each is found by its nets. ngspice gives a finger's
    drain current in the direction it conducts, whichever net comes first,
    so the fingers' currents add."""
    terms = []
    for card in cards(text, CELL):
        words = card.split()
        model = next((word for word in words[5:] if word.startswith("sky130_fd_pr__")), None)
        if not words[0].lower().startswith("x") or model is None or "fet" not in model:
            continue
        drain, source = words[1], words[3]
        if {drain, source} != {ANODE, CASCODE}:
            continue
        terms.append(f"@m.xdut.xov.{words[0].lower()}.m{model}[id]")
    if not terms:
        raise MeasurementError(f"no transistor between {ANODE} and {CASCODE} in {CELL}")
    return " + ".join(terms)


def figures(log):
    """The deck's echoed figures, each exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        if name in FIGURES:
            if name in found:
                raise MeasurementError(f"{name} is printed twice")
            found[name] = finite(value, name)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    return found


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    probe = sink_probe(Path(environment("SIGNOFF_NETLIST")).read_text())
    deck = compose("hq_rest.sp", folder, 0.0, [".control", f"set sink = ( {probe} )", ".endc"])
    simulate(deck)
    for name, value in figures(deck.with_suffix(".log").read_text()).items():
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"hq_rest bench failed: {error}", file=sys.stderr)
        sys.exit(1)
