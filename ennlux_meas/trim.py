# ---------------------------------------------------------------------------
# trim.py : searched code, noise sequence and temperature drift
# ---------------------------------------------------------------------------
import math

import numpy as np

from ennlux_meas import ac, pulse
from ennlux_meas.io import MeasurementError

CODES        = 64
CLOCK_PERIOD = 20e-9

# Codes 0 and 63 can clip stage 3, so the half-range is read from codes 16
# and 47 and scaled to the full 31.5 LSB.
RANGE_LOW    = 16
RANGE_HIGH   = 47
RANGE_SCALE  = 31.5 / 15.5
MID_LOW      = 31
MID_HIGH     = 32

# The trip bisection spans about 2.8 LSB either side of the searched code,
# so the codes within 4 of it hold the best code whenever it finds the trip.
NEAR_CODES   = 4

# Each value of the search's noise sequence is held 4 ns, short against the
# comparator's 15 ns input filter, so the noise is white where it counts. A
# hold of 2 ns gave the same noise at the filtered inputs (ratio 1.0035
# against 1.0034 at tt) in 30 % more time, as every change shortens the step.
# Values change 0.3 ns after a multiple of the hold, clear of the clock edges.
NOISE_HOLD   = 4e-9
NOISE_DELAY  = 0.3e-9

# prediction of the sequence at the comparator's filtered inputs
PREDICT_STEP   = 0.1e-9
PREDICT_POINTS = 2 ** 16

# ends of the temperature range
COLD         = -20.0
HOT          = 85.0

# The code deck's output at the searched code must repeat the search deck's
# output there, or the two decks hold different circuits. The transient
# reads it just before the first firing of the trip bisection, 0.01 to
# 0.57 mV from the operating point in two samples each at tt and ss_cold
# (forced codes read in the transient lay up to 1.13 mV from it in the 48
# samples of a CI run), while another mismatch draw moves the output by the
# untrimmed sigma (4 to 46 mV). At ff_hot, where one LSB is 2.2 mV, the
# check may not tell a neighbouring code apart.
DRIFT_CHECK_MV = 2.5


def forced_outputs(pairs):
    """{code: differential output in mV} from (code, mV) pairs."""
    outputs = {}
    try:
        items = [(code, float(mv)) for code, mv in pairs]
    except (TypeError, ValueError):
        raise MeasurementError(f"forced codes {pairs!r} are not (code, mV) pairs") from None
    for code, mv in items:
        code = _code(code, "forced code")
        if not math.isfinite(mv):
            raise MeasurementError(f"code {code}: output {mv} mV is not finite")
        if code in outputs and outputs[code] != mv:
            raise MeasurementError(f"code {code} is given twice with different outputs")
        outputs[code] = mv
    if not outputs:
        raise MeasurementError("no forced codes")
    return outputs


def codes_to_read(searched):
    """Codes that the trim figures read: both ends, the range and mid-scale
    codes, and those near the searched code, in rising order."""
    searched = _code(searched, "searched code")
    near = range(max(0, searched - NEAR_CODES), min(CODES, searched + NEAR_CODES + 1))
    return sorted({0, RANGE_LOW, MID_LOW, MID_HIGH, RANGE_HIGH, CODES - 1, *near})


def code_outputs(codes, outputs_mv, wanted):
    """{code: mV} from the code deck's table, which must hold each wanted
    code once. A code is read to the nearest whole number, within 0.01."""
    codes, outputs_mv = _values(codes, "code"), _values(outputs_mv, "code output")
    if codes.size != outputs_mv.size:
        raise MeasurementError(f"{outputs_mv.size} outputs for {codes.size} codes")
    whole = np.round(codes)
    if np.any(np.abs(codes - whole) > 0.01):
        raise MeasurementError("a code read is not a whole number")
    outputs = forced_outputs(zip(whole.astype(int).tolist(), outputs_mv.tolist()))
    if len(outputs) != codes.size or sorted(outputs) != sorted(wanted):
        raise MeasurementError(f"codes {sorted(outputs)} were read, not each of {sorted(wanted)} once")
    return outputs


def bisection_trip(values, decided_high):
    """Trip point from firings taken in any order: halfway between the
    highest input read low and the lowest read high.

    Returns (trip point, bracket), the bracket being the lowest high less the
    highest low. A bracket below zero means readings that overlap, whose
    middle is still taken.
    """
    values = _values(values, "firing inputs")
    if len(decided_high) != values.size or values.size < 2:
        raise MeasurementError("values and decisions must be equal lists of two or more")
    if not all(isinstance(high, (bool, np.bool_)) for high in decided_high):
        raise MeasurementError(f"decisions {decided_high!r} are not all true or false")
    high = np.asarray(decided_high, dtype=bool)
    if high.all() or not high.any():
        raise MeasurementError("the decisions never change across the bisection")
    low_top, high_bottom = values[~high].max(), values[high].min()
    return float((low_top + high_bottom) / 2), float(high_bottom - low_top)


def best_code(outputs, trip_mv):
    """Code whose output is nearest the trip point; the codes must bracket it."""
    outputs = forced_outputs(outputs.items() if hasattr(outputs, "items") else outputs)
    trip_mv = _finite(trip_mv, "trip point")
    if not (min(outputs.values()) <= trip_mv <= max(outputs.values())):
        raise MeasurementError(
            f"forced codes {sorted(outputs)} do not bracket the trip point {trip_mv:g} mV")
    return min(outputs, key=lambda code: (abs(outputs[code] - trip_mv), code))


def figures(outputs, trip_mv, searched):
    """Trim figures from the forced codes, the trip point and the searched code."""
    outputs = forced_outputs(outputs.items() if hasattr(outputs, "items") else outputs)
    trip_mv = _finite(trip_mv, "trip point")
    searched = _code(searched, "searched code")
    for needed in (searched, MID_LOW, MID_HIGH, RANGE_LOW, RANGE_HIGH):
        if needed not in outputs:
            raise MeasurementError(f"code {needed} was not forced")

    best = best_code(outputs, trip_mv)
    half_range = abs(outputs[RANGE_LOW] - outputs[RANGE_HIGH]) / 2 * RANGE_SCALE
    if half_range == 0:
        raise MeasurementError(f"codes {RANGE_LOW} and {RANGE_HIGH} give the same output")
    untrimmed = (outputs[MID_LOW] + outputs[MID_HIGH]) / 2
    return {
        "best_code":      best,
        "code_error_lsb": abs(searched - best),
        "offset_mv":      abs(outputs[searched]),
        "residual_lsb":   abs(outputs[searched] - trip_mv) / (half_range / 31.5),
        "untrimmed_mv":   untrimmed,
        "half_range_mv":  half_range,
        "untrimmed_fs":   untrimmed / half_range,
    }


def settle_clocks(change_times, start, period=CLOCK_PERIOD):
    """Whole clocks from the first trial code (start) to the last code change.

    Changes before start are ignored. Times are rounded to whole clocks, so
    they must be taken within half a period of their clock edges.
    """
    start = _finite(start, "search start")
    period = _finite(period, "clock period")
    if period <= 0:
        raise MeasurementError(f"clock period {period:g} s is not positive")
    try:
        times = [float(t) for t in change_times]
    except (TypeError, ValueError):
        raise MeasurementError(f"code change times {change_times!r} are not numbers") from None
    if not all(math.isfinite(t) for t in times):
        raise MeasurementError("a code change time is not finite")
    late = [t for t in times if t >= start]
    if not late:
        raise MeasurementError("the code never changes after the search starts")
    return round((max(late) - start) / period)


def injection_sigma(frequency, output_density, input_density, hold):
    """Noise target and the sigma of the held current sequence that meets it.

    output_density is the channel's noise at the comparator's filtered inputs
    (V/rtHz) and input_density the same referred to the injected current
    (A/rtHz), so their ratio is the gain from that current. A Gaussian
    sequence of sigma s, each value held for hold, has a one-sided density of
    2 s^2 hold sinc^2(f hold). Returns (target rms in V, s in A).
    """
    hold = _positive(hold, "hold time")
    target = ac.noise_rms(frequency, output_density)
    if target == 0:
        raise MeasurementError("the channel gives no noise at the comparator")

    gain = noise_gain(frequency, output_density, input_density)
    shaped = gain * np.abs(np.sinc(np.asarray(frequency, dtype=float) * hold))
    area = ac.noise_rms(frequency, shaped) ** 2
    return target, target / math.sqrt(2 * hold * area)


def noise_gain(frequency, output_density, input_density):
    """Gain from the injected current to the filtered inputs (V/A), the
    ratio of the two densities of one .noise run."""
    # frequency and output density checked as for the rms
    ac.noise_rms(frequency, output_density)
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    try:
        input_density = np.asarray(input_density, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the input density is not a list of numbers") from None
    if input_density.shape != frequency.shape:
        raise MeasurementError(
            f"{input_density.size} input densities for {frequency.size} frequencies")
    if not np.all(np.isfinite(input_density)) or np.any(input_density <= 0):
        raise MeasurementError("the input density must be finite and positive")
    return output_density / input_density


def window_rms(time, value, start, stop):
    """rms about the time-weighted mean over [start, stop]."""
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the waveform is not a list of numbers") from None
    average = pulse.mean(time, value, start, stop)
    return math.sqrt(pulse.mean(time, (value - average) ** 2, start, stop))


# ---------------------------------------------------------------------------
# seeded noise sequence
# ---------------------------------------------------------------------------
def held(values, hold, delay, step, stop):
    """(time, value) on a grid of step from 0 to stop: each value held for
    hold in turn from delay, zero before and after them."""
    values = _values(values, "noise sequence")
    hold = _positive(hold, "hold time")
    step = _positive(step, "grid step")
    delay = _finite(delay, "sequence delay")
    time = np.arange(round(_positive(stop, "stop time") / step) + 1) * step
    index = np.floor((time - delay) / hold + 1e-9).astype(int)
    inside = (index >= 0) & (index < values.size)
    value = np.zeros(time.size)
    value[inside] = values[index[inside]]
    return time, value


def minimum_phase(frequency, gain, step, points=PREDICT_POINTS):
    """Impulse response, one point a step, of the minimum-phase filter whose
    magnitude is gain (from the real cepstrum).

    The gain is interpolated on log scales and held flat beyond the table.
    A signal on the same grid is filtered by plain convolution with it.
    """
    frequency = _values(frequency, "frequency")
    gain = _values(gain, "gain")
    step = _positive(step, "grid step")
    if frequency.size != gain.size or frequency.size < 2:
        raise MeasurementError(f"{gain.size} gains for {frequency.size} frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if np.any(gain <= 0):
        raise MeasurementError("the gain must be positive")
    if not isinstance(points, int) or points < 4 or points % 2:
        raise MeasurementError(f"{points!r} points: an even number of 4 or more is needed")

    grid = np.arange(points // 2 + 1) / (points * step)
    grid = np.clip(grid, frequency[0], frequency[-1])
    log_gain = np.interp(np.log(grid), np.log(frequency), np.log(gain))
    cepstrum = np.fft.irfft(log_gain, points)
    folded = np.zeros(points)
    folded[0] = cepstrum[0]
    folded[1:points // 2] = 2 * cepstrum[1:points // 2]
    folded[points // 2] = cepstrum[points // 2]
    return np.fft.irfft(np.exp(np.fft.rfft(folded)), points)


def filtered(time, value, response):
    """value on its even grid through the impulse response, same grid."""
    value = _values(value, "input")
    response = _values(response, "impulse response")
    if len(time) != value.size:
        raise MeasurementError(f"{value.size} values for {len(time)} time points")
    size = 1 << int(np.ceil(np.log2(value.size + response.size)))
    output = np.fft.irfft(np.fft.rfft(value, size) * np.fft.rfft(response, size), size)
    return output[:value.size]


def before_split(count, hold, delay, quiet, search):
    """True for each value of a sequence that starts before the split,
    halfway between the quiet and search windows."""
    quiet = _window(quiet, "quiet window")
    search = _window(search, "search window")
    if quiet[1] > search[0]:
        raise MeasurementError(f"the quiet window {quiet} overlaps the search window {search}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasurementError(f"{count!r} values: a positive count is needed")
    starts = _finite(delay, "sequence delay") + _positive(hold, "hold time") * np.arange(count)
    return starts < (quiet[1] + search[0]) / 2


def sequence_scales(values, hold, delay, response, step, target, quiet, search):
    """Scales of the sequence that give target rms in each window.

    The values before the split are scaled to give target over the quiet
    window, then those after it to give target over the search window with
    the first part's tail. Returns (quiet scale, search scale).
    """
    values = _values(values, "noise sequence")
    target = _positive(target, "noise target")
    early = before_split(values.size, hold, delay, quiet, search)
    before = np.where(early, values, 0.0)
    after = values - before
    if not np.any(before) or not np.any(after):
        raise MeasurementError("the sequence does not reach both windows")

    time, first = held(before, hold, delay, step, search[1])
    _, second = held(after, hold, delay, step, search[1])
    first = filtered(time, first, response)
    second = filtered(time, second, response)

    # rms about the mean: power of each part and their cross term
    def power(one, other, window):
        one = one - pulse.mean(time, one, *window)
        other = other - pulse.mean(time, other, *window)
        return pulse.mean(time, one * other, *window)

    quiet_power = power(first, first, quiet)
    if quiet_power <= 0:
        raise MeasurementError("the sequence gives no noise over the quiet window")
    quiet_scale = target / math.sqrt(quiet_power)

    tail = quiet_scale ** 2 * power(first, first, search)
    cross = quiet_scale * power(first, second, search)
    own = power(second, second, search)
    if own <= 0 or tail >= target ** 2:
        raise MeasurementError("the search window cannot be brought to the target")
    search_scale = (-cross + math.sqrt(cross ** 2 + own * (target ** 2 - tail))) / own
    return quiet_scale, search_scale


# ---------------------------------------------------------------------------
# drift of the searched code over temperature
# ---------------------------------------------------------------------------
def drift_temperatures(search):
    """The search's own temperature, then each end of the range but that one."""
    search = _finite(search, "search temperature")
    return [search] + [end for end in (COLD, HOT) if end != search]


def drift(readings, search, forced_mv, tolerance=DRIFT_CHECK_MV):
    """Output offsets of the searched code at each temperature read.

    readings are (temperature, mV) pairs from the drift deck, one for each of
    drift_temperatures(search), and forced_mv is the search deck's transient
    output at the searched code. Returns the signed offsets by temperature,
    the check against forced_mv and the largest magnitude away from the search.
    """
    wanted = drift_temperatures(search)
    forced_mv = _finite(forced_mv, "search deck's output")
    tolerance = _positive(tolerance, "check tolerance")
    offsets = {}
    try:
        pairs = [(_finite(temperature, "temperature"), _finite(mv, "drift output"))
                 for temperature, mv in readings]
    except (TypeError, ValueError):
        raise MeasurementError(f"drift readings {readings!r} are not (temperature, mV) pairs") from None
    for temperature, mv in pairs:
        match = [end for end in wanted if abs(end - temperature) < 1e-6]
        if not match:
            raise MeasurementError(f"{temperature:g} C was read but not asked for")
        if match[0] in offsets:
            raise MeasurementError(f"{temperature:g} C is read twice")
        offsets[match[0]] = mv
    missing = [temperature for temperature in wanted if temperature not in offsets]
    if missing:
        raise MeasurementError(f"no drift output at {', '.join(f'{t:g} C' for t in missing)}")

    check = offsets[wanted[0]] - forced_mv
    if abs(check) > tolerance:
        raise MeasurementError(
            f"the drift deck gives {offsets[wanted[0]]:.3f} mV at {wanted[0]:g} C where the search "
            f"deck read {forced_mv:.3f} mV, {check:+.3f} mV apart (at most {tolerance:g})")
    return {
        "offsets":         offsets,
        "check_mv":        check,
        "drift_offset_mv": max(abs(offsets[temperature]) for temperature in wanted[1:]),
    }


def _code(code, name):
    if isinstance(code, bool) or not isinstance(code, (int, float)) \
            or not math.isfinite(code) or code != int(code) or not 0 <= code < CODES:
        raise MeasurementError(f"{name} {code!r} is not a code from 0 to {CODES - 1}")
    return int(code)


def _values(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} is empty or not a list")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def _window(window, name):
    try:
        start, stop = (_finite(edge, name) for edge in window)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {window!r} is not a (start, stop) pair") from None
    if not start < stop:
        raise MeasurementError(f"{name} {start:g} to {stop:g} s is empty")
    return start, stop


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise MeasurementError(f"{name} {value:g} is not positive")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value
