# ---------------------------------------------------------------------------
# trim.py : searched code against the comparator's trip point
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

# Each value of the search's noise sequence is held 2 ns, far shorter than
# the comparator's 15 ns input filter, so the noise is white where it counts.
NOISE_HOLD   = 2e-9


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
    hold = _finite(hold, "hold time")
    if hold <= 0:
        raise MeasurementError(f"hold time {hold:g} s is not positive")
    target = ac.noise_rms(frequency, output_density)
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
    if target == 0:
        raise MeasurementError("the channel gives no noise at the comparator")

    gain = output_density / input_density
    shaped = gain * np.abs(np.sinc(frequency * hold))
    area = ac.noise_rms(frequency, shaped) ** 2
    return target, target / math.sqrt(2 * hold * area)


def window_rms(time, value, start, stop):
    """rms about the time-weighted mean over [start, stop]."""
    try:
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the waveform is not a list of numbers") from None
    average = pulse.mean(time, value, start, stop)
    return math.sqrt(pulse.mean(time, (value - average) ** 2, start, stop))


def _code(code, name):
    if isinstance(code, bool) or not isinstance(code, (int, float)) \
            or not math.isfinite(code) or code != int(code) or not 0 <= code < CODES:
        raise MeasurementError(f"{name} {code!r} is not a code from 0 to {CODES - 1}")
    return int(code)


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value
