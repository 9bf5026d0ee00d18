#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py : datasheet plots from one sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ennlux_meas.io import MeasurementError, finite, read_wrdata  # noqa: E402

CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS       = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#ff7f0e"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# 600 by 400 pixels
FIGURE_SIZE   = (6.0, 4.0)
DPI           = 100

# the SPE source fires at 50 ns
SPE_WINDOW_NS = (40.0, 150.0)


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------


# charge of one photoelectron
PHOTOELECTRON_PC = 0.16

def spec_folder(run):
    folder = Path(run) / "spec"
    if not (folder / "values.csv").is_file():
        raise MeasurementError(f"{run}: no spec/values.csv, so this is not a signoff run or sim folder")
    return folder


def parse_where(where):
    """(corner, sample, conditions) from a values.csv place such as
    'tt sample 3' or 'tt, sigma of 12 samples'."""
    place, comma, statistic = where.partition(",")
    words = place.split()
    if not words:
        raise MeasurementError(f"place '{where}' names no corner")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        try:
            sample = int(words[-1])
        except ValueError:
            raise MeasurementError(f"place '{where}': sample '{words[-1]}' is not a whole number") from None
        words = words[:-2]
    conditions = tuple(words[1:]) + ((statistic.strip(),) if comma else ())
    return words[0], sample, conditions


def read_values(path):
    """Every printed figure of a run, as dicts with row, corner, sample, value, unit and netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: header is {rows[0] if rows else 'missing'}, expected {VALUES_HEADER}")

    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        value = finite(text, f"{path}:{number}: value of {row}")
        corner, sample, conditions = parse_where(where)
        values.append({"row": row, "corner": corner, "sample": sample, "conditions": conditions,
                       "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise MeasurementError(f"{path}: no figures")
    return values


def point_folder(run, bench, corner, sample=None):
    name = corner if sample is None else f"{corner}_sample_{sample}"
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run of bench {bench}")
    return folder


def corner_tables(run, bench, filename, columns, corners=CORNERS):
    """{corner: {column: list}} from the table that one bench wrote at each corner."""
    return {corner: read_wrdata(point_folder(run, bench, corner) / filename, columns) for corner in corners}


def read_printed(path):
    """{name: value} from the 'name = number' lines that a bench printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    printed = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition("=")
        if not equals or not name.strip() or " " in name.strip():
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: '{line}' does not end in a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name.strip()} is {text.strip()}")
        printed[name.strip()] = value
    return printed


def sample_offsets(run, values, corners=CORNERS):
    """{corner: [(sample, untrimmed mV, trimmed mV)]}, sorted by sample.

    values.csv holds the trimmed offset of each sample (a magnitude) but only
    the sigma of the untrimmed one, so the signed untrimmed offset is read
    from what the trim bench printed in that sample's folder."""
    trimmed = {corner: {} for corner in corners}
    for entry in values:
        if entry["row"] != "trim_offset" or entry["conditions"] or entry["corner"] not in trimmed:
            continue
        if entry["sample"] is None:
            raise MeasurementError(f"trim_offset at {entry['corner']} has no mismatch sample")
        if entry["sample"] in trimmed[entry["corner"]]:
            raise MeasurementError(f"trim_offset is given twice for {entry['corner']} sample {entry['sample']}")
        trimmed[entry["corner"]][entry["sample"]] = entry["value"]

    offsets = {}
    for corner, samples in trimmed.items():
        if not samples:
            raise MeasurementError(f"no trim_offset samples at {corner}")
        offsets[corner] = []
        for sample in sorted(samples):
            printed = read_printed(point_folder(run, "trim", corner, sample) / "command.log")
            if "untrimmed_mv" not in printed:
                raise MeasurementError(f"trim at {corner} sample {sample} printed no untrimmed_mv")
            offsets[corner].append((sample, printed["untrimmed_mv"], samples[sample]))
    return offsets


def netlist_kinds(run):
    """(extracted, schematic): the project's cells that the run simulated from
    layout and from schematic, read from the netlists that signoff wrote."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    extracted, schematic = [], []
    for path in sorted(folder.glob("ennlux_*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[:-len(".schematic.spice")])
            continue
        first = path.read_text().split("\n", 1)[0].lower()
        if "extracted" not in first:
            raise MeasurementError(f"{path}: neither a schematic nor an extracted netlist ({first!r})")
        extracted.append(path.stem)
    if not extracted and not schematic:
        raise MeasurementError(f"{folder}: no netlists of the project's cells")
    return extracted, schematic


def netlist_words(run):
    """Short words for a title and a longer line for the footer."""
    extracted, schematic = netlist_kinds(run)
    if "ennlux_core" not in extracted:
        short = "schematic core"
    else:
        short = "extracted core" if schematic else "extracted channel"
    parts = [f"extracted {', '.join(extracted)}"] * bool(extracted) + [f"schematic {', '.join(schematic)}"] * bool(schematic)
    return short, "; ".join(parts)


def limit(config, row, key):
    """A row's min or max from the configuration and the files that it includes."""
    config = Path(config)
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{config}: {error}") from None
    for spec in settings.get("spec", []):
        if spec.get("name") == row and key in spec:
            return float(spec[key])
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        try:
            return limit(ROOT / name, row, key)
        except MeasurementError:
            continue
    raise MeasurementError(f"{config}: row {row} has no {key}")


def describe(run):
    """Default run label: which command wrote the folder and the commit checked out now."""
    kind = "signoff run" if (Path(run) / "report.json").is_file() else "signoff sim"
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 else "unknown commit"
    return f"{kind} of commit {commit}, {run}"


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    fig, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    return fig, axes


def finish(fig, axes, label, path):
    import matplotlib.pyplot as pyplot

    axes.tick_params(labelsize=8)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=8)
    fig.text(0.01, 0.01, label, fontsize=6, color="#555555", linespacing=1.4)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)


def plot_spe(tables, netlist, label, path):
    fig, axes = figure(f"SPE pulse, Vctrl = 1.8 V, code 32 ({netlist})")
    for corner, data in tables.items():
        time = [1e9 * t for t in data["time"]]
        inside = [index for index, t in enumerate(time) if SPE_WINDOW_NS[0] <= t <= SPE_WINDOW_NS[1]]
        axes.plot([time[i] for i in inside], [1e3 * data["vdiff"][i] for i in inside],
                  color=COLOURS.get(corner), linewidth=1, label=corner)
    axes.set_xlabel("time (ns)", fontsize=9)
    axes.set_ylabel("outp - outn (mV)", fontsize=9)
    finish(fig, axes, label, path)


def plot_cascade(tables, netlist, label, path):
    fig, axes = figure(f"Cascade and followers, Vctrl = 1.8 V ({netlist})")
    for corner, data in tables.items():
        if min(data["gain"]) <= 0:
            raise MeasurementError(f"cascade at {corner}: gain is not positive")
        axes.semilogx(data["frequency"], [20 * math.log10(g) for g in data["gain"]],
                      color=COLOURS.get(corner), linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("gain (dB)", fontsize=9)
    finish(fig, axes, label, path)


def plot_gain(tables, netlist, label, path):
    fig, axes = figure(f"Gain at 10 MHz against Vctrl ({netlist})")
    for corner, data in tables.items():
        axes.plot(data["vctrl_v"], data["gain_db"], marker=".", markersize=4,
                  color=COLOURS.get(corner), linewidth=1, label=corner)
    axes.set_xlabel("Vctrl (V)", fontsize=9)
    axes.set_ylabel("gain (dB)", fontsize=9)
    finish(fig, axes, label, path)


def plot_offset(offsets, trim_max, netlist, label, path):
    fig, axes = figure(f"Output offset over mismatch samples, Vctrl = 1.8 V ({netlist})")
    for position, samples in enumerate(offsets.values()):
        spread = [position + 0.25 * (index / max(len(samples) - 1, 1) - 0.5) for index in range(len(samples))]
        axes.plot(spread, [untrimmed for _, untrimmed, _ in samples], "o", markersize=4,
                  color="#888888", label="untrimmed" if position == 0 else None)
        axes.plot(spread, [trimmed for _, _, trimmed in samples], "x", markersize=5,
                  color="#1f77b4", label="trimmed (magnitude)" if position == 0 else None)
    for bound in (trim_max, -trim_max):
        axes.axhline(bound, color="#aa0000", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(offsets)), list(offsets), fontsize=8)
    axes.set_xlim(-0.5, len(offsets) - 0.5)
    axes.set_ylabel("outp - outn (mV)", fontsize=9)

    # headroom above the points for the legend and the note
    every = [value for samples in offsets.values() for _, *pair in samples for value in pair] + [trim_max, -trim_max]
    span = max(every) - min(every)
    axes.set_ylim(min(every) - 0.05 * span, max(every) + 0.3 * span)
    count = sum(len(samples) for samples in offsets.values())
    axes.text(0.01, 0.98, f"{count} samples, trim_offset limit {trim_max:g} mV dashed",
              transform=axes.transAxes, va="top", fontsize=7)
    finish(fig, axes, label, path)


def plot_psrr(tables, psrr_max, netlist, label, path):
    fig, axes = figure(f"Supply to differential output, code 32 ({netlist})")
    for corner, data in tables.items():
        if min(data["gain"]) <= 0:
            raise MeasurementError(f"psrr at {corner}: gain is not positive")
        axes.loglog(data["frequency"], data["gain"], color=COLOURS.get(corner), linewidth=1, label=corner)
    axes.axhline(psrr_max, color="#aa0000", linewidth=0.8, linestyle="--")
    axes.text(0.01, psrr_max * 1.15, f"limit {psrr_max:g}, unmet", transform=axes.get_yaxis_transform(),
              fontsize=7, color="#aa0000")
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("|outp - outn| / |vdd| (V/V)", fontsize=9)
    finish(fig, axes, label, path)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def energy_peaks(run, corners=CORNERS):
    """{corner: [(charge in pC, energy peak in mV)]} from the hq bench's post output."""
    peaks = {}
    for corner in corners:
        printed = read_printed(point_folder(run, "hq", corner) / "post.log")
        points = [(PHOTOELECTRON_PC * int(name.split("_")[1]), value) for name, value in printed.items()
                  if name.startswith("energy_") and name.endswith("_mv")]
        if len(points) < 3:
            raise MeasurementError(f"hq at {corner}: {len(points)} energy peaks printed")
        peaks[corner] = sorted(points)
    return peaks


def plot_energy(peaks, netlist, label, path):
    fig, axes = figure(f"Energy output against charge, 40 ns decay ({netlist})")
    for corner, points in peaks.items():
        axes.plot([q for q, _ in points], [v for _, v in points], marker=".", markersize=5,
                  color=COLOURS.get(corner), linewidth=1, label=corner)
    axes.set_xlabel("charge (pC)", fontsize=9)
    axes.set_ylabel("eoutp - eoutn peak (mV)", fontsize=9)
    finish(fig, axes, label, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from one signoff run or sim folder.")
    parser.add_argument("run", help="the folder that signoff run or signoff sim wrote (holds spec/values.csv)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--label", help="names the run in every plot; by default the command and the commit checked out now")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ennlux.toml"), help="configuration that holds the limits")
    args = parser.parse_args(argv)

    run = Path(args.run)
    out = Path(args.out)
    values = read_values(spec_folder(run) / "values.csv")
    netlist, cells = netlist_words(run)
    label = f"Run: {args.label or describe(args.run)}\nNetlists: {cells}"

    # read everything first, so that a missing file writes no plot
    spe = corner_tables(run, "spe", "spe.txt", ["time", "vdiff"])
    cascade = corner_tables(run, "cascade", "cascade.txt", ["frequency", "gain"])
    gain = corner_tables(run, "gain", "gain.txt", ["vctrl_v", "gain_db"])
    psrr = corner_tables(run, "psrr", "psrr.txt", ["frequency", "gain"])
    energy = energy_peaks(run)
    offsets = sample_offsets(run, values)
    trim_max = limit(args.config, "trim_offset", "max")
    psrr_max = limit(args.config, "psrr", "max")

    out.mkdir(parents=True, exist_ok=True)
    plot_spe(spe, netlist, label, out / "spe.png")
    plot_cascade(cascade, netlist, label, out / "cascade.png")
    plot_gain(gain, netlist, label, out / "gain.png")
    plot_offset(offsets, trim_max, netlist, label, out / "offset.png")
    plot_psrr(psrr, psrr_max, netlist, label, out / "psrr.png")
    plot_energy(energy, netlist, label, out / "energy.png")
    for name in ("spe", "cascade", "gain", "offset", "psrr", "energy"):
        print(f"{out / (name + '.png')}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
