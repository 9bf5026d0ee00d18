# ---------------------------------------------------------------------------
# test_pulse.py : pulse peaks and baseline shift
# ---------------------------------------------------------------------------
import math

import pytest

from ennlux_meas import pulse
from ennlux_meas.io import MeasurementError

SPACING = 200e-9
FIRST   = 100e-9


def triangle(t, onset, height):
    """1 ns rise, 5 ns fall, apex at onset + 1 ns."""
    if onset <= t < onset + 1e-9:
        return height * (t - onset) / 1e-9
    if onset + 1e-9 <= t < onset + 6e-9:
        return height * (onset + 6e-9 - t) / 5e-9
    return 0.0


def train(levels, heights):
    """Pulses 200 ns apart, each on its own level, which steps halfway between."""
    onsets = [FIRST + n * SPACING for n in range(len(levels))]
    time = [n * 0.1e-9 for n in range(int((onsets[-1] + SPACING) / 0.1e-9))]

    def value(t):
        index = min(max(0, int((t - FIRST + SPACING / 2) // SPACING)), len(levels) - 1)
        return levels[index] + sum(triangle(t, o, h) for o, h in zip(onsets, heights))

    return time, [value(t) for t in time], onsets


def test_mean_is_time_weighted():
    time = [n * 0.1 for n in range(11)] + [2.0, 3.0, 4.0]
    assert pulse.mean(time, time, 0.0, 4.0) == pytest.approx(2.0, abs=1e-12)


def test_peak_against_baseline():
    time, value, onsets = train([0.5], [0.040])
    assert pulse.peak(time, value, (80e-9, 90e-9), (100e-9, 120e-9)) == pytest.approx(0.040, abs=1e-9)


def test_negative_pulse_is_not_a_peak():
    time, value, onsets = train([0.5], [-0.040])
    assert pulse.peak(time, value, (80e-9, 90e-9), (100e-9, 120e-9)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("levels", [[0.503, 0.500, 0.501, 0.498], [0.498, 0.501, 0.500, 0.503]])
def test_baseline_shift_either_order(levels):
    time, value, onsets = train(levels, [0.04] * 4)
    assert pulse.baselines(time, value, onsets) == pytest.approx(levels, abs=1e-9)
    assert pulse.baseline_shift(time, value, onsets) == pytest.approx(0.005, abs=1e-9)


@pytest.mark.parametrize("heights", [[0.040, 0.055, 0.060], [0.060, 0.055, 0.040]])
def test_min_peak_each_on_its_own_baseline(heights):
    time, value, onsets = train([0.50, 0.52, 0.49], heights)
    assert pulse.train_peaks(time, value, onsets) == pytest.approx(heights, abs=1e-9)
    assert pulse.min_peak(time, value, onsets) == pytest.approx(0.040, abs=1e-9)


@pytest.mark.parametrize("time, value, onsets", [
    ([0.0, 2e-9, 1e-9, 3e-9], [0.0] * 4, [2e-9]),
    ([n * 1e-9 for n in range(20)], [0.0] * 19 + [math.nan], [10e-9]),
    ([n * 1e-9 for n in range(20)], [0.0] * 19, [10e-9]),
    ([n * 1e-9 for n in range(20)], [0.0] * 20, [3e-9]),
    ([n * 1e-9 for n in range(20)], [0.0] * 20, []),
    ([n * 1e-9 for n in range(20)], [0.0] * 20, [15e-9, 10e-9]),
    ([n * 1e-9 for n in range(20)], [0.0] * 20, ["x"]),
])
def test_garbled_input_fails(time, value, onsets):
    with pytest.raises(MeasurementError):
        pulse.min_peak(time, value, onsets)


def test_repeated_time_point_is_read():
    time = [0.0, 1.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 1.0, 1.0, 1.0]
    assert pulse.mean(time, value, 0.0, 2.0) == pytest.approx(0.75)


@pytest.mark.parametrize("time", [[0.0, 1.0, 0.5, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0, 1.0]])
def test_falling_or_stalled_time_fails(time):
    with pytest.raises(MeasurementError):
        pulse.mean(time, [0.0] * 5, 0.0, 1.0)


# Level shift after a large event

def settling_record(step):
    """Flat at 0.5 V, a large pulse at 100 ns, then a level step of step volts from 150 ns."""
    time = [n * 0.1e-9 for n in range(4000)]
    value = [0.5 + (1.0 if 100e-9 <= t < 110e-9 else 0.0) + (step if t >= 150e-9 else 0.0) for t in time]
    return time, value


@pytest.mark.parametrize("step", [0.012, -0.003])
def test_level_shift_keeps_its_sign(step):
    time, value = settling_record(step)
    assert pulse.level_shift(time, value, (80e-9, 99e-9), (294e-9, 295e-9)) == pytest.approx(step, abs=1e-9)


def test_level_shift_of_a_flat_record_is_zero():
    time, value = settling_record(0.0)
    assert pulse.level_shift(time, value, (80e-9, 99e-9), (294e-9, 295e-9)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("reference, window", [
    ((294e-9, 295e-9), (80e-9, 99e-9)),
    ((80e-9, 99e-9), (294e-9, 500e-9)),
    ((80e-9, 80e-9), (294e-9, 295e-9)),
])
def test_level_shift_bad_windows_fail(reference, window):
    time, value = settling_record(0.01)
    with pytest.raises(MeasurementError):
        pulse.level_shift(time, value, reference, window)


def test_level_shift_garbled_record_fails():
    time, value = settling_record(0.01)
    value[2000] = math.nan
    with pytest.raises(MeasurementError):
        pulse.level_shift(time, value, (80e-9, 99e-9), (294e-9, 295e-9))
