# ---------------------------------------------------------------------------
# pulse.py : pulse peaks and baseline shift from transients
# ---------------------------------------------------------------------------
import numpy as np

from ennlux_meas.io import MeasurementError

BASELINE_LEAD = 5e-9
BASELINE_SPAN = 1e-9


def waveform(time, value):
    """Time and value as arrays, checked. ngspice may write one time point
    twice, which adds no area, so time may repeat but never fall."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("waveform holds a value that is not a number") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal lists of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time falls")
    if time[-1] <= time[0]:
        raise MeasurementError("time does not advance")
    return time, value


def window_samples(time, value, start, stop):
    """Samples in [start, stop], the ends interpolated."""
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return times, values


def mean(time, value, start, stop):
    """Time-weighted mean over [start, stop], since ngspice steps unevenly."""
    time, value = waveform(time, value)
    times, values = window_samples(time, value, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def peak(time, value, baseline_window, peak_window):
    """Maximum in peak_window less the mean in baseline_window (a positive pulse)."""
    time, value = waveform(time, value)
    baseline = mean(time, value, *baseline_window)
    _, values = window_samples(time, value, *peak_window)
    return float(values.max() - baseline)


def level_shift(time, value, reference_window, window):
    """Mean over window less the mean over reference_window, signed."""
    time, value = waveform(time, value)
    if reference_window[1] > window[0]:
        raise MeasurementError("the reference window must end before the shifted one starts")
    return mean(time, value, *window) - mean(time, value, *reference_window)


def baselines(time, value, onsets, lead=BASELINE_LEAD, span=BASELINE_SPAN):
    """Baseline before each pulse: the mean over span, ending lead before the onset."""
    time, value = waveform(time, value)
    onsets = _onsets(onsets)
    return [mean(time, value, onset - lead - span, onset - lead) for onset in onsets]


def baseline_shift(time, value, onsets, lead=BASELINE_LEAD, span=BASELINE_SPAN):
    """Largest move of the baseline across the train (max minus min)."""
    levels = baselines(time, value, onsets, lead, span)
    if len(levels) < 2:
        raise MeasurementError("a baseline shift needs two pulses or more")
    return max(levels) - min(levels)


def train_peaks(time, value, onsets, lead=BASELINE_LEAD, span=BASELINE_SPAN):
    """Peak of each pulse against the baseline just before it.

    A pulse's peak is searched from its onset to the start of the next
    pulse's baseline window, and the last one to the end of the record.
    """
    time, value = waveform(time, value)
    onsets = _onsets(onsets)
    ends = [onset - lead - span for onset in onsets[1:]] + [time[-1]]
    return [peak(time, value, (onset - lead - span, onset - lead), (onset, end))
            for onset, end in zip(onsets, ends)]


def min_peak(time, value, onsets, lead=BASELINE_LEAD, span=BASELINE_SPAN):
    """Smallest peak of the train."""
    return min(train_peaks(time, value, onsets, lead, span))


def _onsets(onsets):
    try:
        onsets = [float(onset) for onset in onsets]
    except (TypeError, ValueError):
        raise MeasurementError(f"pulse times {onsets!r} are not numbers") from None
    if not onsets:
        raise MeasurementError("no pulse times")
    if not all(np.isfinite(onsets)) or any(b <= a for a, b in zip(onsets, onsets[1:])):
        raise MeasurementError(f"pulse times {onsets} are not finite and rising")
    return onsets
