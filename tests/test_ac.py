# ---------------------------------------------------------------------------
# test_ac.py : bandwidth and gain steps
# ---------------------------------------------------------------------------
import math

import pytest

from ennlux_meas import ac
from ennlux_meas.io import MeasurementError

FREQUENCY = [10 ** (6 + step / 20) for step in range(81)]


def single_pole(corner, gain=1.0):
    return [gain / math.sqrt(1 + (f / corner) ** 2) for f in FREQUENCY]


def test_single_pole_bandwidth():
    assert ac.bandwidth(FREQUENCY, single_pole(230e6)) == pytest.approx(230e6, rel=0.01)


def test_bandwidth_relative_to_low_frequency_gain_in_db():
    magnitude = [20 * math.log10(m) for m in single_pole(230e6, gain=10)]
    assert ac.bandwidth(FREQUENCY, magnitude, db=True) == pytest.approx(230e6, rel=0.01)


def test_response_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        ac.bandwidth(FREQUENCY, single_pole(1e12))


@pytest.mark.parametrize("frequency, magnitude", [
    (FREQUENCY[::-1], single_pole(230e6)),
    (FREQUENCY, single_pole(230e6)[:-1]),
    (FREQUENCY, [-1.0] + single_pole(230e6)[1:]),
    (FREQUENCY, single_pole(230e6)[:-1] + [math.nan]),
    (FREQUENCY, ["x"] + single_pole(230e6)[1:]),
])
def test_garbled_table_fails(frequency, magnitude):
    with pytest.raises(MeasurementError):
        ac.bandwidth(frequency, magnitude)


def ramp():
    return [(0.8 + step * 0.05, -6 + 26 * step * 0.05) for step in range(21)]


def test_span_and_step():
    span, smallest = ac.gain_steps(reversed(ramp()))
    assert span == pytest.approx(26.0, abs=1e-9)
    assert smallest == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("index", [1, 20])
def test_dip_gives_negative_step_at_either_end(index):
    points = ramp()
    points[index] = (points[index][0], points[index - 1][1] - 0.5)
    span, smallest = ac.gain_steps(points)
    assert smallest == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("points", [
    ramp()[:-1],
    ramp()[1:],
    ramp() + [(1.8, 20.0)],
    ramp() + [(1.01, math.nan)],
    ramp() + [(1.0,)],
    [(0.8, 1.0)],
])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises(MeasurementError):
        ac.gain_steps(points)


def test_noise_rms_white_known_answer():
    # 10 nV/rtHz over 100 MHz is 100 uV rms
    frequency = [1e3 + index * 1e6 for index in range(101)]
    density = [10e-9] * len(frequency)
    assert ac.noise_rms(frequency, density) == pytest.approx(10e-9 * (100e6) ** 0.5, rel=1e-9)


def test_noise_rms_weights_the_wide_band():
    # the same density over a 4x wider band gives twice the rms
    narrow = ac.noise_rms([1e6, 2e6], [1e-9, 1e-9])
    wide = ac.noise_rms([1e6, 5e6], [1e-9, 1e-9])
    assert wide == pytest.approx(2 * narrow)


@pytest.mark.parametrize("frequency, density", [
    ([1e6], [1e-9]),
    ([2e6, 1e6], [1e-9, 1e-9]),
    ([1e6, 2e6], [1e-9, -1e-9]),
    ([1e6, 2e6], [1e-9, float("nan")]),
])
def test_noise_rms_garbled_fails(frequency, density):
    with pytest.raises(MeasurementError):
        ac.noise_rms(frequency, density)


# Supply rejection peak

def test_peak_gain_known_answer():
    frequency = [10 ** (5 + step / 20) for step in range(81)]
    magnitude = [0.05 / abs(1 + 2j * (f / 10e6 - 10e6 / f)) for f in frequency]
    largest, where = ac.peak_gain(frequency, magnitude, 1e5, 1e9)
    assert largest == pytest.approx(0.05, rel=1e-9)
    assert where == pytest.approx(10e6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_gain_picks_the_larger_of_two_peaks_in_either_order(order):
    frequency = [10 ** (5 + step / 20) for step in range(81)]
    low, high = [0.03, 0.08][::order]
    magnitude = [low / abs(1 + 2j * (f / 1e6 - 1e6 / f)) + high / abs(1 + 2j * (f / 100e6 - 100e6 / f))
                 for f in frequency]
    largest, where = ac.peak_gain(frequency, magnitude, 1e5, 1e9)
    assert largest == pytest.approx(0.08, rel=0.01)
    assert where == pytest.approx(1e6 if order == -1 else 100e6, rel=1e-9)


def test_peak_gain_ignores_points_outside_the_band():
    frequency = [1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10]
    magnitude = [5.0, 0.01, 0.02, 0.04, 0.02, 0.01, 5.0]
    assert ac.peak_gain(frequency, magnitude, 1e5, 1e9) == (0.04, 1e7)


@pytest.mark.parametrize("frequency, magnitude", [
    ([1e5, 1e6, 1e7], [0.01, 0.02, 0.03]),
    ([1e6, 1e7, 1e9], [0.01, 0.02, 0.03]),
    ([1e5, 1e7, 1e6, 1e9], [0.01, 0.02, 0.03, 0.04]),
    ([1e5, 1e7, 1e9], [0.01, math.nan, 0.03]),
    ([1e5, 1e7, 1e9], [0.01, -0.02, 0.03]),
    ([1e5, 1e7, 1e9], [0.01, "x", 0.03]),
    ([1e5, 1e7, 1e9], [0.01, 0.02]),
    ([], []),
])
def test_peak_gain_garbled_or_short_sweep_fails(frequency, magnitude):
    with pytest.raises(MeasurementError):
        ac.peak_gain(frequency, magnitude, 1e5, 1e9)
