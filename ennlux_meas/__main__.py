# ---------------------------------------------------------------------------
# __main__.py : figures of each bench from its run folder
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from ennlux_meas import ac, ground as ground_figures, hq as hq_figures, pulse, search, symmetry as symmetry_figures, trim as trim_figures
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

# hq: events of their own runs, then the largest with an SPE either side
HQ_EVENT          = 20e-9
HQ_PHOTOELECTRONS = (50, 100, 150, 200, 300, 1000, 2000)
HQ_LAST           = 3000
HQ_LAST_EVENT     = 100e-9
HQ_REFERENCE      = 20e-9
HQ_SPE            = 600e-9
HQ_SETTLE_MV      = 5.0
HQ_IDLE           = (2e-9, 15e-9)
HQ_BEFORE         = (HQ_EVENT - 15e-9, HQ_EVENT - 2e-9)
HQ_LAST_BEFORE    = (HQ_LAST_EVENT - 15e-9, HQ_LAST_EVENT - 2e-9)
HQ_REST           = (HQ_REFERENCE - 15e-9, HQ_REFERENCE - 2e-9)

# trim: search, then bisection of the trip point
TRIM_START       = 0.84e-6
TRIM_DONE        = 2.07e-6
TRIM_BISECTION   = 2.12e-6
TRIM_FIRINGS     = 8
TRIM_FIRE_EVERY  = 60e-9
DECISION_DELAY   = 10e-9

# noise is checked while the logic waits at code 32 with the comparator idle,
# and the search runs from its first trial code to its last decision
TRIM_QUIET       = (0.30e-6, 0.82e-6)
TRIM_SEARCH      = (0.84e-6, 2.04e-6)

# The comparator's kickback rings on the outputs for about 10 ns after each
# firing and its reset, so inputs are read just before a firing, where the
# comparator itself samples them. The bisection reads the comparator's
# filtered inputs, because a step can still lag there by 6 % (0.8 mV at
# ss_cold) when the next firing samples. Settled, they lie within 0.03 mV
# of the outputs, kickback memory included.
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

# ground: reset released, loaded code, spur windows with load high and low
GROUND_RELEASE     = 50e-9
GROUND_CODE        = 33
GROUND_LOAD_WINDOW = (0.45e-6, 1.55e-6)
GROUND_WINDOW      = (1.7e-6, 2.8e-6)
GROUND_SETTLE      = 0.3e-6
GROUND_LOAD_SETTLE = 0.1e-6

# load falls halfway through a high clock phase, and an edge under way there
# may still be rising at a slow corner, so edges are counted from 2 ns after.
GROUND_HOLDOFF     = 2e-9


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


def hq(folder):
    def rest_spe(time, vdiff):
        return pulse.peak(time, vdiff, HQ_REST, (HQ_REFERENCE, HQ_REFERENCE + PEAK_SPAN))

    charges, peaks, anodes = [], [], []
    for photoelectrons in HQ_PHOTOELECTRONS:
        data = read_wrdata(folder / f"hq_{photoelectrons}.txt", ["time", "energy", "anode"])
        time = data["time"]
        peaks.append(1e3 * hq_figures.signed_peak(time, data["energy"], HQ_BEFORE, (HQ_EVENT, time[-1])))
        anodes.append(1e3 * hq_figures.excursion(
            time, data["anode"], pulse.mean(time, data["anode"], *HQ_BEFORE), HQ_EVENT, time[-1]))
        charges.append(photoelectrons * hq_figures.PHOTOELECTRON_PC)

    # largest event, its SPEs and the power with the energy path on
    names = ["time", "vdiff", "energy", "anode", "power"]
    data = read_wrdata(folder / f"hq_{HQ_LAST}.txt", names)
    time, vdiff = data["time"], data["vdiff"]
    peaks.append(1e3 * hq_figures.signed_peak(time, data["energy"], HQ_LAST_BEFORE, (HQ_LAST_EVENT, HQ_SPE)))
    charges.append(HQ_LAST * hq_figures.PHOTOELECTRON_PC)
    anode_rest = pulse.mean(time, data["anode"], *HQ_REST)
    anode_mv = 1e3 * hq_figures.excursion(time, data["anode"], anode_rest, HQ_LAST_EVENT, HQ_SPE)
    anodes.append(anode_mv)

    baseline = pulse.mean(time, vdiff, *HQ_REST)
    reference = rest_spe(time, vdiff)
    spe_before = (HQ_SPE - pulse.BASELINE_LEAD - pulse.BASELINE_SPAN, HQ_SPE - pulse.BASELINE_LEAD)
    spe = pulse.peak(time, vdiff, spe_before, (HQ_SPE, HQ_SPE + PEAK_SPAN))
    shift = pulse.mean(time, vdiff, *spe_before) - baseline
    settle = hq_figures.settle_time(time, vdiff, baseline, HQ_SETTLE_MV / 1e3, HQ_LAST_EVENT, spe_before[0])

    # an SPE at rest with the energy path on and off
    on = read_wrdata(folder / "hq_on.txt", ["time", "vdiff"])
    spe_on = rest_spe(on["time"], on["vdiff"])
    off = read_wrdata(folder / "hq_off.txt", ["time", "vdiff", "power"])
    spe_off = rest_spe(off["time"], off["vdiff"])

    slope, intercept, deviation, rise = hq_figures.line_fit(charges, peaks)
    for photoelectrons, peak in zip(HQ_PHOTOELECTRONS + (HQ_LAST,), peaks):
        print_figure(f"energy_{photoelectrons}_mv", peak)
    print_figure("gain_mv_pc", slope)
    print_figure("intercept_mv", intercept)
    print_figure("linearity_pct", deviation)
    print_figure("min_rise_mv", rise)
    print_figure("anode_mv", anode_mv)
    print_figure("anode_max_mv", max(anodes))
    print_figure("reference_spe_mv", 1e3 * reference)
    print_figure("recovery_spe_mv", 1e3 * spe)
    print_figure("recovery_peak_pct", 100 * abs(spe / reference - 1))
    print_figure("recovery_shift_mv", 1e3 * abs(shift))
    print_figure("settle_ns", 1e9 * settle)
    print_figure("power_mw", 1e3 * pulse.mean(time, data["power"], *HQ_IDLE))
    print_figure("power_off_mw", 1e3 * pulse.mean(off["time"], off["power"], *HQ_IDLE))
    print_figure("spe_on_mv", 1e3 * spe_on)
    print_figure("spe_off_mv", 1e3 * spe_off)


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

    # trim codes as operating points, at the search's own temperature
    table = read_wrdata(folder / "trim_codes.txt", ["code", "vdiff"])
    outputs = trim_figures.code_outputs(table["code"], [1e3 * vdiff for vdiff in table["vdiff"]],
                                        trim_figures.codes_to_read(searched))

    # trip point from the bisection around the searched code, the first firing at the code itself
    edges = [TRIM_BISECTION + index * TRIM_FIRE_EVERY for index in range(TRIM_FIRINGS)]
    for edge in edges:
        held = search.code_at(time, code, edge)
        if held != searched:
            raise MeasurementError(f"code {held} is held at the firing at {edge:g} s, not {searched}")
    values = [1e3 * search.value_at(time, data["vfilt"], edge - READ_LEAD) for edge in edges]
    high = search.decisions(time, data["comp"], supply, [edge + DECISION_DELAY for edge in edges])
    try:
        trip_mv, bracket_mv = trim_figures.bisection_trip(values, high)
    except MeasurementError as error:
        raise MeasurementError(
            f"{error}; the bisection spans {min(values):.1f} to {max(values):.1f} mV around searched "
            f"code {searched}, so the search missed the trip point by more than that") from None

    # searched code at the ends of the temperature range, checked against the transient
    table = read_wrdata(folder / "trim_drift.txt", ["temperature", "vdiff"])
    readings = [(temperature, 1e3 * vdiff)
                for temperature, vdiff in zip(table["temperature"], table["vdiff"])]
    own = search_temperature()
    transient_mv = 1e3 * search.value_at(time, data["vdiff"], edges[0] - READ_LEAD)
    drift = trim_figures.drift(readings, own, transient_mv)

    # searched code with hq_en low, against the drift row at the search's temperature
    table = read_wrdata(folder / "trim_hq.txt", ["hq", "vdiff"])
    if table["hq"] != [0.0]:
        raise MeasurementError(f"trim_hq.txt holds hq_en levels {table['hq']}, not one row at 0")
    hq_off_mv = 1e3 * table["vdiff"][0]
    hq_on_mv = dict(readings)[own]

    result = trim_figures.figures(outputs, trip_mv, searched)
    changes = search.change_times(time, code)
    print_figure("searched_code", searched)
    print_figure("best_code", result["best_code"])
    print_figure("trip_mv", trip_mv)
    print_figure("trip_bracket_mv", bracket_mv)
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

    # trimmed offset with hq_en low after the search, and its move
    print_figure("hq_low_offset_mv", abs(hq_off_mv))
    print_figure("hq_toggle_mv", abs(hq_off_mv - hq_on_mv))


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
    """Spurs, bounces and clock edges with load high and then low, from one
    ground run."""
    names = ["time", "vdiff", "avss", "dvss", "supply", "done", "load", "clk_logic"] + bit_names()
    data = read_wrdata(path, names)
    first = next((index for index, t in enumerate(data["time"]) if t >= GROUND_RELEASE), None)
    if first is None:
        raise MeasurementError(f"{path}: the run ends before rst_n is released")
    data = {name: values[first:] for name, values in data.items()}
    time = data["time"]
    load_start, load_stop = GROUND_LOAD_WINDOW
    start, stop = GROUND_WINDOW
    half = min(data["supply"]) / 2

    # code taken and settled ahead of the first window
    done = ground_figures.first_rise(time, data["done"], half)
    code = search.codes(data["supply"], [data[name] for name in bit_names()])
    changes = search.change_times(time, code)
    last = max([done] + [t for t in changes if t < load_start])
    if last > load_start - GROUND_SETTLE:
        raise MeasurementError(
            f"the code last changes at {last * 1e6:.3f} us, less than "
            f"{GROUND_SETTLE * 1e6:.2f} us ahead of the window at {load_start * 1e6:.2f} us")
    if any(t >= load_start for t in changes):
        raise MeasurementError(f"the code changes after {load_start * 1e6:.2f} us")
    loaded = search.code_at(time, code, load_start)
    if loaded != GROUND_CODE:
        raise MeasurementError(f"the logic holds code {loaded}, not the loaded {GROUND_CODE}")

    # load high through the first window, then low and settled ahead of the second
    load_fall = ground_figures.first_fall(time, data["load"], half, load_start)
    if load_fall < load_stop or load_fall > start - GROUND_LOAD_SETTLE:
        raise MeasurementError(
            f"load falls at {load_fall * 1e6:.3f} us, not between {load_stop * 1e6:.2f} and "
            f"{(start - GROUND_LOAD_SETTLE) * 1e6:.2f} us")
    if ground_figures.rising_edges(time, data["load"], 0.6 * half, 1.4 * half, load_fall) > 0:
        raise MeasurementError(f"load rises again after {load_fall * 1e6:.3f} us")

    low, high = ground_figures.clock_levels(data["supply"])
    if ground_figures.rising_edges(time, data["clk_logic"], low, high, time[0], done) == 0:
        raise MeasurementError("clk_logic has no rising edge before done")

    def ripple(name, window):
        return 1e3 * ground_figures.peak_to_peak(time, data[name], *window)

    return {
        "spur_mv":             ripple("vdiff", GROUND_WINDOW),
        "spur_load_mv":        ripple("vdiff", GROUND_LOAD_WINDOW),
        "clock_edges":         ground_figures.rising_edges(
            time, data["clk_logic"], low, high, load_fall + GROUND_HOLDOFF),
        "clock_edges_load":    ground_figures.rising_edges(
            time, data["clk_logic"], low, high, load_start, load_stop),
        "avss_bounce_mv":      ripple("avss", GROUND_WINDOW),
        "dvss_bounce_mv":      ripple("dvss", GROUND_WINDOW),
        "avss_bounce_load_mv": ripple("avss", GROUND_LOAD_WINDOW),
        "dvss_bounce_load_mv": ripple("dvss", GROUND_LOAD_WINDOW),
        "loaded_code":         loaded,
        "done_us":             1e6 * done,
        "load_fall_us":        1e6 * load_fall,
    }


def ground(folder):
    for name, value in ground_run(folder / "ground.txt").items():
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
    "hq":           hq,
    "ground":       ground,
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
