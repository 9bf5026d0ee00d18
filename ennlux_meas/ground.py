# ---------------------------------------------------------------------------
# ground.py : ripple and clock edges after the search
# ---------------------------------------------------------------------------
import numpy as np

from ennlux_meas import pulse
from ennlux_meas.io import MeasurementError

# clock levels as fractions of the supply
EDGE_LOW  = 0.3
EDGE_HIGH = 0.7


def peak_to_peak(time, value, start, stop):
    """Largest less smallest value over [start, stop], the ends interpolated."""
    _, values = pulse.window_samples(*pulse.waveform(time, value), start, stop)
    return float(values.max() - values.min())


def first_rise(time, value, level):
    """First time value rises through level, interpolated; it must start below."""
    time, value = pulse.waveform(time, value)
    if value[0] >= level:
        raise MeasurementError(f"the record starts at {value[0]:g}, above {level:g}")
    above = np.nonzero(value >= level)[0]
    if above.size == 0:
        raise MeasurementError(f"the record never reaches {level:g}")
    return _crossing(time, value, level, above[0])


def first_fall(time, value, level, start):
    """First time after start that value falls through level, interpolated; it
    must be above level at start."""
    time, value = pulse.waveform(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"{start:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    if np.interp(start, time, value) <= level:
        raise MeasurementError(f"the record is not above {level:g} at {start:g} s")
    below = np.nonzero((time > start) & (value <= level))[0]
    if below.size == 0:
        raise MeasurementError(f"the record never falls to {level:g} after {start:g} s")
    return _crossing(time, value, level, below[0])


def _crossing(time, value, level, index):
    """Time at which the segment ending at index passes level."""
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def rising_edges(time, value, low, high, start, stop=None):
    """Rising edges in [start, stop]: each rise above high from below low.

    The level at start sets the state, so an edge already under way at start
    counts once it passes high. Runts that stay between the levels count
    nothing."""
    time, value = pulse.waveform(time, value)
    if not low < high:
        raise MeasurementError(f"edge levels {low:g} and {high:g} are not rising")
    stop = time[-1] if stop is None else stop
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time <= stop)
    values = np.concatenate(([np.interp(start, time, value)], value[inside]))
    edges = 0
    state = values[0] > high
    for sample in values[1:]:
        if state and sample < low:
            state = False
        elif not state and sample > high:
            state = True
            edges += 1
    return edges


def clock_levels(supply):
    """Low and high edge levels from the supply's smallest value."""
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0 or not np.all(np.isfinite(supply)) or supply.min() <= 0:
        raise MeasurementError("the supply is not positive at every point")
    return EDGE_LOW * supply.min(), EDGE_HIGH * supply.min()
