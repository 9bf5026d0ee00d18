# ---------------------------------------------------------------------------
# __main__.py : figures of each bench from its run folder
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from ennlux_meas import ac, ground as ground_figures, pulse, search, symmetry as symmetry_figures, trim as trim_figures
from ennlux_meas.io import MeasurementError, finite, print_figure, read_wrdata

# ---------------------------------------------------------------------------
# Timing of the decks
# ---------------------------------------------------------------------------
SPE_ONSET      = 50e-9
TRAIN_FIRST    = 100e-9
TRAIN_SPACING  = 200e-9
TRAIN_PULSES   = 10
PEAK_SPAN      = 60e-9

# psrr: band of the supply sweep
PSRR_BAND      = (1e5, 1e9)

# recovery: 100-photoelectron event, then one SPE
RECOVERY_EVENT = 100e-9
RECOVERY_SPE   = 300e-9

# trim: search, trip sweep, forced codes
TRIM_START       = 0.84e-6
TRIM_DONE        = 2.07e-6
TRIM_SWEEP       = (2.12e-6, 5.06e-6)
TRIM_FIRE_EVERY  = 60e-9
TRIM_FORCED      = 5.08e-6
TRIM_SLOT        = 20e-9
DECISION_DELAY   = 10e-9

# noise is checked while the logic waits at code 32 with the comparator idle,
# and the search runs from its first trial code to its last decision
TRIM_QUIET       = (0.30e-6, 0.82e-6)
TRIM_SEARCH      = (0.84e-6, 2.04e-6)

# The comparator's kickback rings on the outputs for about 10 ns after each
# firing and its reset, so outputs are read just before a firing, where the
# comparator itself samples them.
READ_LEAD        = 0.5e-9

# channel: first search with dark pulses, train, second search without
CHANNEL_VALID     = 1.1e-6
CHANNEL_RELEASE   = 4.11e-6
CHANNEL_CODE      = 5.97e-6
CHANNEL_IDLE      = (6.0e-6, 6.1e-6)
CHANNEL_TRAIN     = 6.2e-6
CHANNEL_REFERENCE = 10.27e-6

# dark: codes held after the reference, Poisson-train and MSB-burst searches
DARK_HELD = {
    "reference": 2.20e-6,
    "poisson":   4.40e-6,
    "burst":     6.50e-6,
}
DARK_TRAIN = Path(__file__).resolve().parent.parent / "benches" / "lib" / "dark_train.spice"
DARK_BURST = [5.29e-6, 5.35e-6, 5.41e-6]
DARK_SPAN  = 15e-9

# Every pulse must reach the outputs with at least the specification's 40 mV,
# or the case has not been run.
DARK_SEEN_MV = 40.0

# ground: reset released, spur window after done
GROUND_RELEASE = 0.21e-6
GROUND_WINDOW  = (2.5e-6, 3.6e-6)
GROUND_SETTLE  = 0.4e-6

# The edge that sets done precedes it by about 0.3 ns and may still be
# rising there at a slow corner, so edges are counted from 2 ns after done.
GROUND_HOLDOFF = 2e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def spe_peak_mv(path):
    data = read_wrdata(path, ["time", "vdiff"])
    window = (SPE_ONSET - 10e-9, SPE_ONSET - 1e-9)
    return 1e3 * pulse.peak(data["time"], data["vdiff"], window, (SPE_ONSET, SPE_ONSET + PEAK_SPAN))


def spe(folder):
    print_figure("peak_mv", spe_peak_mv(folder / "spe.txt"))


def cascade(folder):
    data = read_wrdata(folder / "cascade.txt", ["frequency", "gain"])
    print_figure("bw_mhz", ac.bandwidth(data["frequency"], data["gain"]) / 1e6)
    print_figure("gain_db", 20 * math.log10(data["gain"][0]))


def gain(folder):
    data = read_wrdata(folder / "gain.txt", ["vctrl_v", "gain_db"])
    span, step = ac.gain_steps(list(zip(data["vctrl_v"], data["gain_db"])))
    print_figure("span_db", span)
    print_figure("min_step_db", step)


def baseline(folder):
    data = read_wrdata(folder / "baseline.txt", ["time", "vdiff"])
    onsets = [TRAIN_FIRST + index * TRAIN_SPACING for index in range(TRAIN_PULSES)]
    print_figure("shift_mv", 1e3 * pulse.baseline_shift(data["time"], data["vdiff"], onsets))
    print_figure("min_peak_mv", 1e3 * pulse.min_peak(data["time"], data["vdiff"], onsets))


def noise(folder):
    data = read_wrdata(folder / "noise.txt", ["frequency", "density"])
    rms = ac.noise_rms(data["frequency"], data["density"])
    peak = spe_peak_mv(folder / "spe.txt") / 1e3
    print_figure("out_rms_mv", 1e3 * rms)
    print_figure("spe_snr", peak / rms)


def psrr(folder):
    data = read_wrdata(folder / "psrr.txt", ["frequency", "gain"])
    largest, where = ac.peak_gain(data["frequency"], data["gain"], *PSRR_BAND)
    print_figure("gain_max", largest)
    print_figure("gain_max_mhz", where / 1e6)


def recovery(folder):
    data = read_wrdata(folder / "recovery.txt", ["time", "vdiff"])
    time, vdiff = data["time"], data["vdiff"]
    rest = (RECOVERY_EVENT - 20e-9, RECOVERY_EVENT - 1e-9)
    before = (RECOVERY_SPE - pulse.BASELINE_LEAD - pulse.BASELINE_SPAN, RECOVERY_SPE - pulse.BASELINE_LEAD)
    shift = pulse.level_shift(time, vdiff, rest, before)
    print_figure("shift_mv", 1e3 * abs(shift))
    print_figure("shift_signed_mv", 1e3 * shift)
    print_figure("spe_peak_mv", 1e3 * pulse.peak(time, vdiff, before, (RECOVERY_SPE, RECOVERY_SPE + PEAK_SPAN)))


def bit_names():
    return [f"d{bit}" for bit in range(search.BITS)]


def search_temperature():
    """The corner's temperature, at which the search runs."""
    text = os.environ.get("SIGNOFF_TEMP")
    if not text:
        raise MeasurementError("SIGNOFF_TEMP is not set")
    return finite(text, "SIGNOFF_TEMP")


def trim_record(folder):
    """The search deck's table, its code at every point and the searched code."""
    names = ["time", "vdiff", "vfilt", "supply", "comp"] + bit_names()
    data = read_wrdata(folder / "trim.txt", names)
    code = search.codes(data["supply"], [data[name] for name in bit_names()])
    return data, code, search.code_at(data["time"], code, TRIM_DONE)


def trim(folder):
    spectrum = read_wrdata(folder / "trim_noise.txt", ["frequency", "output", "input"])
    target, sigma = trim_figures.injection_sigma(
        spectrum["frequency"], spectrum["output"], spectrum["input"], trim_figures.NOISE_HOLD)

    data, code, searched = trim_record(folder)
    time, supply = data["time"], data["supply"]
    injected = trim_figures.window_rms(time, data["vfilt"], *TRIM_QUIET)

    # forced codes, each read just before the next is applied
    outputs = {}
    for slot in range(trim_figures.CODES):
        instant = TRIM_FORCED + (slot + 1) * TRIM_SLOT - READ_LEAD
        held = search.code_at(time, code, instant)
        if held != slot:
            raise MeasurementError(f"code {held} is held where {slot} was forced")
        outputs[slot] = 1e3 * search.value_at(time, data["vdiff"], instant)

    # trip point from the sweep around the searched code
    edges = [TRIM_SWEEP[0] + index * TRIM_FIRE_EVERY
             for index in range(round((TRIM_SWEEP[1] - TRIM_SWEEP[0]) / TRIM_FIRE_EVERY) + 1)]
    values = [1e3 * search.value_at(time, data["vdiff"], edge - READ_LEAD) for edge in edges]
    high = search.decisions(time, data["comp"], supply, [edge + DECISION_DELAY for edge in edges])
    try:
        trip_mv = search.trip_point(values, high)
    except MeasurementError as error:
        raise MeasurementError(
            f"{error}; the sweep spans {min(values):.1f} to {max(values):.1f} mV around searched "
            f"code {searched}, so the search missed the trip point by more than that") from None

    # searched code at the ends of the temperature range
    table = read_wrdata(folder / "trim_drift.txt", ["temperature", "vdiff"])
    readings = [(temperature, 1e3 * vdiff)
                for temperature, vdiff in zip(table["temperature"], table["vdiff"])]
    own = search_temperature()
    drift = trim_figures.drift(readings, own, outputs[searched])

    result = trim_figures.figures(outputs, trip_mv, searched)
    changes = search.change_times(time, code)
    print_figure("searched_code", searched)
    print_figure("best_code", result["best_code"])
    print_figure("trip_mv", trip_mv)
    print_figure("code_error_lsb", result["code_error_lsb"])
    print_figure("offset_mv", result["offset_mv"])
    # distance of the searched code's output from the trip point, at most 0.5 LSB when it rounds
    print_figure("residual_lsb", result["residual_lsb"])
    print_figure("untrimmed_mv", result["untrimmed_mv"])
    print_figure("half_range_mv", result["half_range_mv"])
    # against half_range_mv, shows how far the end codes clip
    print_figure("end_half_range_mv", abs(outputs[0] - outputs[63]) / 2)
    print_figure("untrimmed_fs", result["untrimmed_fs"])
    print_figure("settle_clocks", trim_figures.settle_clocks(
        [change for change in changes if change < TRIM_DONE], TRIM_START))

    # .noise estimate at the filtered inputs and what the injection gave there
    print_figure("noise_rms_mv", 1e3 * target)
    print_figure("noise_injected_mv", 1e3 * injected)
    print_figure("noise_ratio", injected / target)
    print_figure("noise_sigma_ua", 1e6 * sigma)

    # drift deck's output at each temperature, the search's own first
    print_figure("drift_offset_mv", drift["drift_offset_mv"])
    print_figure("drift_check_mv", drift["check_mv"])
    names = {trim_figures.COLD: "drift_cold_mv", trim_figures.HOT: "drift_hot_mv", own: "drift_search_mv"}
    for temperature in trim_figures.drift_temperatures(own):
        print_figure(names[temperature], drift["offsets"][temperature])


def channel(folder):
    names = ["time", "vdiff", "supply", "power", "in"] + bit_names()
    data = read_wrdata(folder / "channel.txt", names)

    # codes are read once the supply is valid
    first = next((index for index, t in enumerate(data["time"]) if t >= CHANNEL_VALID), None)
    if first is None:
        raise MeasurementError("the run ends before the supply is valid")
    data = {name: values[first:] for name, values in data.items()}
    time = data["time"]
    code = search.codes(data["supply"], [data[name] for name in bit_names()])
    searched = search.code_at(time, code, CHANNEL_CODE)
    reference = search.code_at(time, code, CHANNEL_REFERENCE)

    onsets = [CHANNEL_TRAIN + index * TRAIN_SPACING for index in range(TRAIN_PULSES)]
    idle_mw = 1e3 * pulse.mean(time, data["power"], *CHANNEL_IDLE)
    anode_mv = 1e3 * abs(search.value_at(time, data["in"], CHANNEL_RELEASE)
                         - search.value_at(time, data["in"], CHANNEL_REFERENCE))

    print_figure("min_peak_mv", 1e3 * pulse.min_peak(time, data["vdiff"], onsets))
    print_figure("power_mw", idle_mw)
    print_figure("searched_code", searched)
    print_figure("reference_code", reference)
    print_figure("dark_code_error_lsb", abs(searched - reference))
    print_figure("anode_drift_mv", anode_mv)
    print_figure("trimmed_mv", 1e3 * search.value_at(time, data["vdiff"], CHANNEL_CODE))


def dark_onsets(path=DARK_TRAIN):
    """Onsets of the committed Poisson train."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: no such file")
    onsets = [float(value) * 1e-6 for value in re.findall(r"\bt0=([0-9.]+)u\b", Path(path).read_text())]
    if not onsets:
        raise MeasurementError(f"{path}: no pulses")
    return onsets


def dark(folder, train=DARK_TRAIN):
    names = ["time", "vdiff", "supply"] + bit_names()
    data = read_wrdata(folder / "dark.txt", names)
    time = data["time"]
    code = search.codes(data["supply"], [data[name] for name in bit_names()])
    held = {name: search.code_at(time, code, instant) for name, instant in DARK_HELD.items()}

    onsets = dark_onsets(train) + DARK_BURST
    rises = search.rises(time, data["vdiff"], onsets, DARK_SPAN)
    for onset, rise in zip(onsets, rises):
        if 1e3 * rise < DARK_SEEN_MV:
            raise MeasurementError(f"the dark pulse at {onset * 1e6:.5f} us gives {1e3 * rise:.1f} mV")

    print_figure("reference_code", held["reference"])
    print_figure("poisson_code", held["poisson"])
    print_figure("poisson_code_error_lsb", abs(held["poisson"] - held["reference"]))
    print_figure("burst_code", held["burst"])
    print_figure("burst_code_error_lsb", abs(held["burst"] - held["reference"]))
    print_figure("poisson_pulses", len(onsets) - len(DARK_BURST))
    print_figure("smallest_pulse_mv", 1e3 * min(rises))


def symmetry(folder):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasurementError("SIGNOFF_NETLIST is not set")
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    totals = symmetry_figures.net_capacitance(path.read_text(), symmetry_figures.CELL)
    pairs, worst = symmetry_figures.pair_figures(totals)
    for name, (positive, negative) in pairs.items():
        print_figure(f"{name}_p_ff", positive)
        print_figure(f"{name}_n_ff", negative)
    print_figure("cap_diff_ff", worst)


def ground_run(path):
    """Spur, bounces and clock edges after done from one ground run."""
    names = ["time", "vdiff", "avss", "dvss", "supply", "done", "clk_logic"] + bit_names()
    data = read_wrdata(path, names)
    first = next((index for index, t in enumerate(data["time"]) if t >= GROUND_RELEASE), None)
    if first is None:
        raise MeasurementError(f"{path}: the run ends before rst_n is released")
    data = {name: values[first:] for name, values in data.items()}
    time = data["time"]
    start, stop = GROUND_WINDOW

    # search finished and settled ahead of the window
    done = ground_figures.first_rise(time, data["done"], min(data["supply"]) / 2)
    code = search.codes(data["supply"], [data[name] for name in bit_names()])
    last = max([done] + search.change_times(time, code))
    if last > start - GROUND_SETTLE:
        raise MeasurementError(
            f"the code last changes at {last * 1e6:.3f} us, less than "
            f"{GROUND_SETTLE * 1e6:.1f} us ahead of the window at {start * 1e6:.2f} us")

    low, high = ground_figures.clock_levels(data["supply"])
    if ground_figures.rising_edges(time, data["clk_logic"], low, high, time[0], done) == 0:
        raise MeasurementError("clk_logic has no rising edge during the search")

    return {
        "spur_mv":        1e3 * ground_figures.peak_to_peak(time, data["vdiff"], start, stop),
        "clock_edges":    ground_figures.rising_edges(
            time, data["clk_logic"], low, high, done + GROUND_HOLDOFF),
        "avss_bounce_mv": 1e3 * ground_figures.peak_to_peak(time, data["avss"], start, stop),
        "dvss_bounce_mv": 1e3 * ground_figures.peak_to_peak(time, data["dvss"], start, stop),
        "searched_code":  search.code_at(time, code, start),
        "done_us":        1e6 * done,
    }


def ground(folder):
    for name, value in ground_run(folder / "ground.txt").items():
        print_figure(name, value)


def ground_board(folder):
    result = ground_run(folder / "ground_board.txt")
    result["spur_board_mv"] = result.pop("spur_mv")
    for name, value in result.items():
        print_figure(name, value)


BENCHES = {
    "spe":          spe,
    "cascade":      cascade,
    "gain":         gain,
    "baseline":     baseline,
    "noise":        noise,
    "psrr":         psrr,
    "recovery":     recovery,
    "trim":         trim,
    "channel":      channel,
    "dark":         dark,
    "symmetry":     symmetry,
    "ground":       ground,
    "ground_board": ground_board,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ennlux_meas {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
