# ---------------------------------------------------------------------------
# search.py : codes and comparator decisions from transients
# ---------------------------------------------------------------------------
import numpy as np

from ennlux_meas.io import MeasurementError

BITS = 6


def codes(supply, bits):
    """Code at every time point from the six bit waveforms, LSB first,
    each read high above half the supply."""
    if len(bits) != BITS:
        raise MeasurementError(f"{len(bits)} bit waveforms given, {BITS} needed")
    supply = np.asarray(supply, dtype=float)
    if np.any(supply <= 0):
        raise MeasurementError("the supply is not positive at every point")
    code = np.zeros(len(supply), dtype=int)
    for weight, bit in enumerate(bits):
        bit = np.asarray(bit, dtype=float)
        if bit.shape != supply.shape:
            raise MeasurementError(f"bit {weight} has {bit.size} points, the supply {supply.size}")
        code += (bit > supply / 2).astype(int) << weight
    return code


def _inside(time, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return time


def value_at(time, value, instant):
    """Value at an instant, interpolated; the instant must lie in the run."""
    time = _inside(time, instant)
    return float(np.interp(instant, time, np.asarray(value, dtype=float)))


def code_at(time, code, instant):
    """Code held at an instant (the last point at or before it)."""
    time = _inside(time, instant)
    return int(np.asarray(code)[np.searchsorted(time, instant, side="right") - 1])


def change_times(time, code):
    """Times at which the code takes a new value."""
    code = np.asarray(code)
    return [float(np.asarray(time)[index + 1]) for index in np.nonzero(np.diff(code))[0]]


def decisions(time, comp, supply, instants):
    """Comparator output read high above half the supply at each instant."""
    return [value_at(time, comp, instant) > value_at(time, supply, instant) / 2
            for instant in instants]


def trip_point(values, decided_high):
    """Input at which the decisions change from low to high.

    values are the inputs of successive decisions, swept in one direction.
    Each change of decision gives the midpoint of its two inputs, and the trip
    point is the mean of those midpoints (one change on a clean sweep)."""
    if len(values) != len(decided_high) or len(values) < 2:
        raise MeasurementError("values and decisions must be equal lists of two or more")
    midpoints = [(values[index - 1] + values[index]) / 2
                 for index in range(1, len(values))
                 if decided_high[index] != decided_high[index - 1]]
    if not midpoints:
        raise MeasurementError("the decisions never change across the sweep")
    return float(np.mean(midpoints))


def rises(time, value, onsets, span):
    """Rise of value within span after each onset, from its value at the onset."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasurementError(f"{value.size} values for {time.size} time points")
    result = []
    for onset in onsets:
        _inside(time, onset)
        _inside(time, onset + span)
        inside = (time >= onset) & (time <= onset + span)
        start = value_at(time, value, onset)
        result.append(float(max(value[inside].max(initial=start), start) - start))
    return result
