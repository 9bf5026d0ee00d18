# ---------------------------------------------------------------------------
# merge.py : joins the parallel fingers of an extracted block
# ---------------------------------------------------------------------------
"""Usage: merge.py [--dummies-only] EXTRACTED OUTPUT

Magic extracts every finger as a transistor of its own. Fingers with the
same model, length, gate, bulk and pair of source and drain nets are one
device, written once with the sum of their widths, areas and perimeters
and nf set to their count, which the kit's models bin by the finger's
width, in parts of at most 1000 um. A transistor whose four terminals are one net carries no current
and is left out. With --dummies-only only those are left out, for a block
whose parallel transistors are separate devices (the DAC's unit sources).
Resistors, capacitors, ports and net names stay as extracted.
"""
import collections
import sys
from pathlib import Path

# The kit's models find no bin for a transistor wider than about 1010 um
# whatever its nf, so a longer run of fingers is written in parts.
MAX_WIDTH = 1000.0


class NetlistError(Exception):
    pass


def transistor(line, number):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS card,
    or None for any other card."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"line {number}: {word} is not a parameter")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {word} is not a number") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number}: the transistor has no {key}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"line {number}: a multiplier cannot be merged")
    return (words[0], *words[1:6], parameters)


def merge(text, join=True):
    """The netlist with parallel fingers joined (unless join is False) and
    shorted dummies left out; returns (text, counts)."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} .subckt lines, one expected")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")

    groups, order, out, dropped = collections.OrderedDict(), [], [], 0
    for number, line in enumerate(lines, 1):
        card = transistor(line, number)
        if card is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = card
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source))) if join else number
        while key in groups and groups[key]["w"] + parameters["w"] > MAX_WIDTH:
            key = (key, "part")
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                           "model": model, "gate": gate, "bulk": bulk,
                           "area": collections.Counter(), "perimeter": collections.Counter(),
                           "w": 0.0, "l": parameters["l"]}
            out.append(key)
        group = groups[key]
        group["nf"] += int(parameters.get("nf", 1))
        group["w"] += parameters["w"]
        group["area"][drain] += parameters.get("ad", 0.0)
        group["area"][source] += parameters.get("as", 0.0)
        group["perimeter"][drain] += parameters.get("pd", 0.0)
        group["perimeter"][source] += parameters.get("ps", 0.0)

    written = []
    for item in out:
        if item not in groups:
            written.append(item)
            continue
        group = groups[item]
        model, gate, bulk = group["model"], group["gate"], group["bulk"]
        drain, source = group["drain"], group["source"]
        if drain == source:
            area = group["area"][drain] / 2
            areas, perimeters = (area, area), (group["perimeter"][drain] / 2,) * 2
        else:
            areas = (group["area"][drain], group["area"][source])
            perimeters = (group["perimeter"][drain], group["perimeter"][source])
        written.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"ad={areas[0]:.6g} pd={perimeters[0]:.6g} as={areas[1]:.6g} ps={perimeters[1]:.6g} "
            f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")
    fingers = sum(group["nf"] for group in groups.values())
    return "\n".join(written) + "\n", {"fingers": fingers, "devices": len(groups), "dropped": dropped}


def main(argv):
    join = "--dummies-only" not in argv
    argv = [arg for arg in argv if arg != "--dummies-only"]
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, output = Path(argv[0]), Path(argv[1])
    try:
        text, counts = merge(source.read_text(), join)
    except (OSError, NetlistError) as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* Generated by layout/merge.py from {source}\n" + text)
    print(f"{output}: {counts['fingers']} fingers in {counts['devices']} transistors, "
          f"{counts['dropped']} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
