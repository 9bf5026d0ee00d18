# ---------------------------------------------------------------------------
# symmetry.py : capacitance of the core's differential nets
# ---------------------------------------------------------------------------
import re

from ennlux_meas.io import MeasurementError, finite

CELL   = "ennlux_core"

# positive and negative net of each pair, as the extraction names them
PAIRS = {
    "sig":  ("sigp", "sign"),
    "trim": ("trimp", "trimn"),
    "s1":   ("s1p", "s1n"),
    "s2":   ("s2p", "s2n"),
    "out":  ("outp", "outn"),
    "src1": ("xstage1_srcp", "xstage1_srcn"),
    "src2": ("xstage2_srcp", "xstage2_srcn"),
    "src3": ("xstage3_srcp", "xstage3_srcn"),
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE  = re.compile(r"^([-+0-9.eE]+)(meg|[fpnum])?f?$", re.IGNORECASE)


def capacitance(value, where):
    """A SPICE capacitor value in farads."""
    match = VALUE.match(value)
    if not match:
        raise MeasurementError(f"{where}: capacitor value '{value}' is not a number")
    scale = match.group(2)
    if scale and scale.lower() == "meg":
        raise MeasurementError(f"{where}: capacitor value '{value}' is not a capacitance")
    number = finite(match.group(1), where) * (SUFFIX[scale.lower()] if scale else 1.0)
    if number < 0:
        raise MeasurementError(f"{where}: capacitor value '{value}' is negative")
    return number


def net_capacitance(text, cell):
    """{net: total capacitance in F} of the capacitors inside .subckt cell.

    A capacitor between two nets counts on both; one to itself counts on none.
    """
    totals, inside, found = {}, False, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) != 4:
            raise MeasurementError(f"line {number}: capacitor '{line.strip()}' is not NAME A B VALUE")
        first, second = words[1], words[2]
        value = capacitance(words[3], f"line {number}")
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    if not totals:
        raise MeasurementError(f".subckt {cell} holds no capacitors")
    return totals


def pair_figures(totals, pairs=PAIRS):
    """{pair: (positive fF, negative fF)} and the largest |difference| in fF."""
    figures = {}
    for name, (positive, negative) in pairs.items():
        missing = [net for net in (positive, negative) if net not in totals]
        if missing:
            raise MeasurementError(f"pair {name}: no capacitance on {missing}")
        figures[name] = (1e15 * totals[positive], 1e15 * totals[negative])
    if not figures:
        raise MeasurementError("no pairs to compare")
    worst = max(abs(p - n) for p, n in figures.values())
    return figures, worst
