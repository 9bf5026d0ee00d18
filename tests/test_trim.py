# ---------------------------------------------------------------------------
# test_trim.py : trim figures and search settling
# ---------------------------------------------------------------------------
import math

import pytest

from ennlux_meas import trim
from ennlux_meas.io import MeasurementError

LSB    = 7.0
PERIOD = 20e-9
START  = 845.2e-9


def outputs(offset_mv, codes=range(64)):
    """Ideal DAC: the output falls 1 LSB a code and is offset_mv at mid-scale."""
    return [(code, offset_mv - (code - 31.5) * LSB) for code in codes]


def test_figures_known_answer():
    result = trim.figures(outputs(30.0), trip_mv=3.0, searched=36)
    assert result["best_code"] == 35
    assert result["code_error_lsb"] == 1
    assert result["offset_mv"] == pytest.approx(1.5)
    assert result["untrimmed_mv"] == pytest.approx(30.0)
    assert result["half_range_mv"] == pytest.approx(31.5 * LSB)
    assert result["untrimmed_fs"] == pytest.approx(30.0 / (31.5 * LSB))


def test_offset_is_the_output_not_the_distance_to_the_trip_point():
    # The comparator's own offset stays in the trimmed output.
    result = trim.figures(outputs(30.0), trip_mv=-10.0, searched=37)
    assert result["offset_mv"] == pytest.approx(8.5)


def test_negative_offset_keeps_its_sign():
    result = trim.figures(outputs(-30.0), trip_mv=0.0, searched=27)
    assert result["untrimmed_mv"] == pytest.approx(-30.0)
    assert result["untrimmed_fs"] == pytest.approx(-30.0 / (31.5 * LSB))


@pytest.mark.parametrize("trip_mv, best", [(5.0, 35), (-1.0, 36)])
@pytest.mark.parametrize("order", [1, -1])
def test_best_code_is_nearest_from_either_side(trip_mv, best, order):
    assert trim.best_code(outputs(30.0, range(30, 40))[::order], trip_mv) == best


@pytest.mark.parametrize("pairs, trip_mv, searched", [
    (outputs(30.0, range(30, 40)), 3.0, 35),
    (outputs(30.0), 300.0, 35),
    (outputs(30.0), 3.0, 64),
    (outputs(30.0), 3.0, 35.5),
    (outputs(30.0), math.nan, 35),
    ([c for c in outputs(30.0) if c[0] != 47], 3.0, 35),
    ([c for c in outputs(30.0) if c[0] != 36], 3.0, 36),
    (outputs(30.0) + [(64, 0.0)], 3.0, 35),
    (outputs(30.0) + [(35, 0.0)], 3.0, 35),
    (outputs(30.0) + [("x", 0.0)], 3.0, 35),
    (outputs(30.0) + [(20, math.inf)], 3.0, 35),
])
def test_missing_or_garbled_input_fails(pairs, trip_mv, searched):
    with pytest.raises(MeasurementError):
        trim.figures(pairs, trip_mv, searched)


@pytest.mark.parametrize("clocks", [[9, 45, 18], [45, 18, 9]])
def test_settle_clocks_takes_the_last_change(clocks):
    times = [START - 3 * PERIOD] + [START + n * PERIOD + 0.3e-9 for n in clocks]
    assert trim.settle_clocks(times, START) == 45


@pytest.mark.parametrize("times", [[], [START - PERIOD], [START + PERIOD, math.nan], ["x"]])
def test_settle_clocks_garbled_fails(times):
    with pytest.raises(MeasurementError):
        trim.settle_clocks(times, START)
