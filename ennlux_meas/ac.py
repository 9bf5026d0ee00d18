# ---------------------------------------------------------------------------
# ac.py : bandwidth and gain steps from AC runs
# ---------------------------------------------------------------------------
import math

import numpy as np

from ennlux_meas.io import MeasurementError

HALF_POWER_DB = 10 * math.log10(0.5)
VCTRL_LOW     = 0.8
VCTRL_HIGH    = 1.8
VCTRL_MATCH   = 1e-6


def _sweep(frequency, magnitude):
    """Both columns of a sweep as floats, checked for length and order."""
    frequency = _numbers(frequency, "frequency")
    magnitude = _numbers(magnitude, "magnitude")
    if len(frequency) != len(magnitude) or len(frequency) < 2:
        raise MeasurementError("frequency and magnitude must be equal lists of two points or more")
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError("frequency must be positive and rise strictly")
    return frequency, magnitude


def bandwidth(frequency, magnitude, db=False):
    """-3 dB frequency relative to the first (lowest) point.

    magnitude is linear unless db is set. The crossing is interpolated in
    dB against log frequency.
    """
    frequency, magnitude = _sweep(frequency, magnitude)
    if not db:
        if min(magnitude) <= 0:
            raise MeasurementError("a linear magnitude must be positive")
        magnitude = [20 * math.log10(m) for m in magnitude]

    target = magnitude[0] + HALF_POWER_DB
    for index in range(1, len(frequency)):
        if magnitude[index] <= target:
            f0, f1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
            g0, g1 = magnitude[index - 1], magnitude[index]
            return 10 ** (f0 + (target - g0) / (g1 - g0) * (f1 - f0))
    raise MeasurementError(f"the response never falls 3 dB up to {frequency[-1]:g} Hz")


def gain_steps(points):
    """(span, smallest step) in dB from (vctrl, gain_db) pairs.

    span is the gain at 1.8 V less the gain at 0.8 V. The smallest step is
    taken between neighbours in vctrl and is negative where gain falls.
    """
    try:
        pairs = sorted((float(v), float(g)) for v, g in points)
    except (TypeError, ValueError):
        raise MeasurementError(f"gain points {points!r} are not (vctrl, gain_db) pairs") from None
    if len(pairs) < 2:
        raise MeasurementError("gain steps need two points or more")
    if not all(math.isfinite(v) and math.isfinite(g) for v, g in pairs):
        raise MeasurementError("a gain point is not finite")
    if any(b[0] - a[0] < VCTRL_MATCH for a, b in zip(pairs, pairs[1:])):
        raise MeasurementError("two gain points share a vctrl")

    def gain_at(vctrl):
        for v, g in pairs:
            if abs(v - vctrl) < VCTRL_MATCH:
                return g
        raise MeasurementError(f"no gain point at vctrl = {vctrl} V")

    span = gain_at(VCTRL_HIGH) - gain_at(VCTRL_LOW)
    smallest = min(b[1] - a[1] for a, b in zip(pairs, pairs[1:]))
    return span, smallest


def peak_gain(frequency, magnitude, low, high):
    """(largest magnitude, its frequency) over [low, high].

    The table must reach both ends of the band, so a sweep cut short fails
    rather than missing a peak.
    """
    frequency, magnitude = _sweep(frequency, magnitude)
    if min(magnitude) < 0:
        raise MeasurementError("a magnitude cannot be negative")
    if not 0 < low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    band_match = 1e-6
    if frequency[0] > low * (1 + band_match) or frequency[-1] < high * (1 - band_match):
        raise MeasurementError(
            f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    inside = [(m, f) for f, m in zip(frequency, magnitude)
              if low * (1 - band_match) <= f <= high * (1 + band_match)]
    largest, where = max(inside)
    return largest, where


def _numbers(values, name):
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} holds a value that is not a number") from None
    if not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def noise_rms(frequency, density):
    """rms from a noise density in V/rtHz, integrated over the whole table."""
    frequency = np.asarray(_numbers(frequency, "frequency"))
    density = np.asarray(_numbers(density, "density"))
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasurementError("frequency and density must be equal lists of two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))
