# ---------------------------------------------------------------------------
# hq.py : energy linearity and recovery of the second range
# ---------------------------------------------------------------------------
import numpy as np

from ennlux_meas import pulse
from ennlux_meas.io import MeasurementError

PHOTOELECTRON_PC = 0.16


def line_fit(charges, peaks):
    """Straight line through (charge, peak) with each point weighted by its
    reading, so that the fit holds percent of reading rather than volts.

    Returns slope, intercept, the largest deviation in percent of reading and
    the smallest rise: the first peak, or the smallest step between
    neighbouring charges, whichever is lower."""
    charges, peaks = pulse.waveform(charges, peaks)
    if charges.size < 3:
        raise MeasurementError("a line fit needs three points or more, one peak a charge")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError(f"charges {charges.tolist()} are not rising")
    if np.any(peaks == 0):
        raise MeasurementError("a peak is exactly zero, so it has no reading to compare with")

    weights = 1 / np.abs(peaks)
    design = np.column_stack((charges, np.ones_like(charges))) * weights[:, None]
    (slope, intercept), *_ = np.linalg.lstsq(design, peaks * weights, rcond=None)
    deviation = np.abs(peaks - (slope * charges + intercept)) * weights
    rise = min(peaks[0], np.diff(peaks).min())
    return float(slope), float(intercept), float(100 * deviation.max()), float(rise)


def signed_peak(time, value, baseline_window, peak_window):
    """Largest departure from the baseline's mean within peak_window, with
    its sign, so that a pulse of the wrong polarity reads negative."""
    time, value = pulse.waveform(time, value)
    baseline = pulse.mean(time, value, *baseline_window)
    _, values = pulse.window_samples(time, value, *peak_window)
    deviation = values - baseline
    return float(deviation[np.argmax(np.abs(deviation))])


def settle_time(time, value, reference, tolerance, start, stop):
    """Time from start at which value is back within tolerance of reference
    for good, up to stop. Zero if it never leaves; an error if it is still
    out at stop."""
    time, value = pulse.waveform(time, value)
    times, values = pulse.window_samples(time, value, start, stop)
    outside = np.nonzero(np.abs(values - reference) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError(
            f"still {1e3 * (values[-1] - reference):.1f} mV from its baseline at {stop * 1e9:.0f} ns")

    # interpolated crossing back into the band
    before, after = values[last] - reference, values[last + 1] - reference
    edge = tolerance if before > 0 else -tolerance
    fraction = (before - edge) / (before - after)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def excursion(time, value, reference, start, stop):
    """Largest departure from reference over [start, stop], either sign, as a magnitude."""
    time, value = pulse.waveform(time, value)
    _, values = pulse.window_samples(time, value, start, stop)
    return float(np.abs(values - reference).max())
