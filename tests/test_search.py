# ---------------------------------------------------------------------------
# test_search.py : code decoding and comparator trip point
# ---------------------------------------------------------------------------
import pytest

from ennlux_meas import search
from ennlux_meas.io import MeasurementError

SUPPLY = 1.8


def bit_waves(code_list):
    return [[SUPPLY * ((code >> bit) & 1) for code in code_list] for bit in range(6)]


def test_codes_known_answer():
    code_list = [0, 1, 32, 37, 63]
    supply = [SUPPLY] * len(code_list)
    assert list(search.codes(supply, bit_waves(code_list))) == code_list


def test_codes_threshold_follows_the_supply():
    # 0.8 V is high on a 1.2 V supply and low on 1.8 V
    bits = [[0.8, 0.8]] + [[0.0, 0.0]] * 5
    assert list(search.codes([1.2, 1.8], bits)) == [1, 0]


@pytest.mark.parametrize("supply, bits", [
    ([SUPPLY, SUPPLY], [[0, 0]] * 5),
    ([SUPPLY, SUPPLY], [[0, 0]] * 5 + [[0]]),
    ([0.0, SUPPLY], [[0, 0]] * 6),
])
def test_codes_garbled_fails(supply, bits):
    with pytest.raises(MeasurementError):
        search.codes(supply, bits)


def test_code_at_and_changes():
    time = [0.0, 1.0, 2.0, 3.0]
    code = [32, 16, 16, 24]
    assert search.code_at(time, code, 1.5) == 16
    assert search.code_at(time, code, 3.0) == 24
    assert search.change_times(time, code) == [1.0, 3.0]
    with pytest.raises(MeasurementError):
        search.code_at(time, code, 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_point_rising_or_falling_sweep(order):
    values = [-4.0, -2.0, 0.0, 2.0, 4.0][::order]
    high = [value > 1.0 for value in values]
    assert search.trip_point(values, high) == pytest.approx(1.0)


def test_trip_point_sign():
    values = [-6.0, -4.0, -2.0, 0.0]
    assert search.trip_point(values, [False, False, True, True]) == pytest.approx(-3.0)


@pytest.mark.parametrize("values, high", [
    ([1.0, 2.0, 3.0], [True, True, True]),
    ([1.0, 2.0], [True]),
    ([], []),
])
def test_trip_point_without_a_change_fails(values, high):
    with pytest.raises(MeasurementError):
        search.trip_point(values, high)


def test_decisions_read_against_half_supply():
    time = [0.0, 1.0, 2.0]
    comp = [0.0, 1.7, 0.5]
    assert search.decisions(time, comp, [SUPPLY] * 3, [0.0, 1.0, 2.0]) == [False, True, False]


def test_rises_from_each_onset():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    value = [1.0, 1.0, 4.0, 1.0, 0.0, 2.0, 0.0]
    assert search.rises(time, value, [0.5, 3.5], 2.0) == pytest.approx([3.0, 1.5])
    assert search.rises(time, value, [3.5, 0.5], 2.0) == pytest.approx([1.5, 3.0])


def test_rises_of_a_falling_value_are_zero():
    assert search.rises([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], [0.0], 2.0) == [0.0]


@pytest.mark.parametrize("time, value, onsets", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [1.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.0]),
])
def test_rises_outside_the_run_fails(time, value, onsets):
    with pytest.raises(MeasurementError):
        search.rises(time, value, onsets, 1.0)
