# ---------------------------------------------------------------------------
# test_trim.py : trim figures, noise sequence and drift
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ennlux_meas import trim
from ennlux_meas.io import MeasurementError

LSB    = 7.0
PERIOD = 20e-9
START  = 845.2e-9


@pytest.fixture(autouse=True)
def corner_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def outputs(offset_mv, codes=range(64)):
    """Ideal DAC: the output falls 1 LSB a code and is offset_mv at mid-scale."""
    return [(code, offset_mv - (code - 31.5) * LSB) for code in codes]


def test_figures_known_answer():
    result = trim.figures(outputs(30.0), trip_mv=3.0, searched=36)
    assert result["best_code"] == 35
    assert result["code_error_lsb"] == 1
    assert result["offset_mv"] == pytest.approx(1.5)
    assert result["residual_lsb"] == pytest.approx(4.5 / LSB)
    assert result["untrimmed_mv"] == pytest.approx(30.0)
    assert result["half_range_mv"] == pytest.approx(31.5 * LSB)
    assert result["untrimmed_fs"] == pytest.approx(30.0 / (31.5 * LSB))


def test_offset_is_the_output_not_the_distance_to_the_trip_point():
    # The comparator's own offset stays in the trimmed output.
    result = trim.figures(outputs(30.0), trip_mv=-10.0, searched=37)
    assert result["offset_mv"] == pytest.approx(8.5)
    assert result["residual_lsb"] == pytest.approx(1.5 / LSB)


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


# ---------------------------------------------------------------------------
# swept codes and trip bisection
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("searched, near", [(36, range(32, 41)), (2, range(0, 7)), (62, range(58, 64))])
def test_codes_to_read_hold_the_figures_codes_and_the_searched_ones(searched, near):
    assert trim.codes_to_read(searched) == sorted({0, 16, 31, 32, 47, 63, *near})


@pytest.mark.parametrize("searched", [-1, 64, 3.5, "x"])
def test_codes_to_read_garbled_code_fails(searched):
    with pytest.raises(MeasurementError):
        trim.codes_to_read(searched)


@pytest.mark.parametrize("order", [1, -1])
def test_code_outputs_known_answer_in_either_order(order):
    codes = np.arange(64.0)[::order] + 1e-9
    result = trim.code_outputs(codes, [mv for _, mv in outputs(30.0)][::order], range(64))
    assert sorted(result) == list(range(64))
    assert result[0] == pytest.approx(30.0 + 31.5 * LSB)
    assert result[63] == pytest.approx(30.0 - 31.5 * LSB)


@pytest.mark.parametrize("codes, mv", [
    (np.arange(63.0), np.zeros(63)),
    (np.append(np.arange(63.0), 62.0), np.zeros(64)),
    (np.append(np.arange(63.0), 63.5), np.zeros(64)),
    (np.arange(64.0), np.zeros(63)),
    (np.arange(64.0), np.append(np.zeros(63), math.nan)),
    (np.append(np.arange(64.0), 64.0), np.zeros(65)),
    ([], []),
    (["x"] * 64, np.zeros(64)),
])
def test_code_outputs_missing_or_garbled_fails(codes, mv):
    with pytest.raises(MeasurementError):
        trim.code_outputs(codes, mv, range(64))


def test_code_outputs_other_codes_than_wanted_fail():
    with pytest.raises(MeasurementError):
        trim.code_outputs([0.0, 16.0, 31.0], [1.0, 2.0, 3.0], [0, 16, 32])


@pytest.mark.parametrize("order", [1, -1])
def test_bisection_trip_between_nearest_low_and_high(order):
    values = [0.0, 5.0, 1.9, 3.1, 2.4, 2.7][::order]
    high = [value > 2.5 for value in [0.0, 5.0, 1.9, 3.1, 2.4, 2.7]][::order]
    trip, bracket = trim.bisection_trip(values, high)
    assert trip == pytest.approx(2.55)
    assert bracket == pytest.approx(0.3)


def test_bisection_trip_overlap_takes_the_middle():
    trip, bracket = trim.bisection_trip([-4.0, 1.2, 1.0, 6.0], [False, False, True, True])
    assert trip == pytest.approx(1.1)
    assert bracket == pytest.approx(-0.2)


@pytest.mark.parametrize("values, high", [
    ([0.0, 1.0, 2.0], [True, True, True]),
    ([0.0, 1.0, 2.0], [False, False, False]),
    ([0.0, 1.0], [False, True, True]),
    ([0.0], [True]),
    ([0.0, math.nan, 2.0], [False, True, True]),
    ([0.0, "x", 2.0], [False, True, True]),
    ([0.0, 1.0, 2.0], [0, 1, 1]),
])
def test_bisection_trip_without_both_decisions_or_garbled_fails(values, high):
    with pytest.raises(MeasurementError):
        trim.bisection_trip(values, high)


# ---------------------------------------------------------------------------
# noise injection
# ---------------------------------------------------------------------------
FREQUENCY = np.logspace(3, 12, 1801)


def single_pole(gain, corner):
    return gain / np.sqrt(1 + (FREQUENCY / corner) ** 2)


def test_injection_sigma_gives_the_input_density_back():
    # A flat input density d reaches the filter as d |H|, and a held sequence
    # of sigma d / sqrt(2 hold) has that density where sinc is near one.
    density = 3e-12
    gain = single_pole(200.0, 13e6)
    target, sigma = trim.injection_sigma(FREQUENCY, density * gain, [density] * len(gain), 0.1e-9)
    assert target == pytest.approx(density * 200.0 * math.sqrt(math.pi / 2 * 13e6), rel=0.01)
    assert sigma == pytest.approx(density / math.sqrt(2 * 0.1e-9), rel=0.01)


def test_injection_sigma_wide_band_is_the_whole_variance():
    # With a flat gain far past 1/hold the filter sees the sequence's whole variance.
    gain = np.where(FREQUENCY < 1e12, 50.0, 0.0)
    target, sigma = trim.injection_sigma(FREQUENCY, 1e-9 * gain, [1e-9] * len(gain), 2e-9)
    assert sigma * 50.0 == pytest.approx(target, rel=0.01)


def test_injection_sigma_follows_the_input_referred_density():
    # the same noise at the filter behind half the gain needs twice the current
    output = 1e-12 * single_pole(200.0, 13e6)
    _, low = trim.injection_sigma(FREQUENCY, output, [1e-12] * len(output), 2e-9)
    _, high = trim.injection_sigma(FREQUENCY, output, [2e-12] * len(output), 2e-9)
    assert high == pytest.approx(2 * low)


@pytest.mark.parametrize("output, input_density, hold", [
    ([1e-9] * 10, [1e-12] * 10, 2e-9),
    ([1e-9] * 1801, [1e-12] * 1800, 2e-9),
    ([1e-9] * 1801, [0.0] * 1801, 2e-9),
    ([1e-9] * 1801, [math.nan] * 1801, 2e-9),
    ([1e-9] * 1801, ["x"] * 1801, 2e-9),
    ([0.0] * 1801, [1e-12] * 1801, 2e-9),
    ([1e-9] * 1801, [1e-12] * 1801, 0.0),
    ([1e-9] * 1801, [1e-12] * 1801, "2n"),
])
def test_injection_sigma_garbled_fails(output, input_density, hold):
    with pytest.raises(MeasurementError):
        trim.injection_sigma(FREQUENCY, output, input_density, hold)


def test_window_rms_of_a_sine_on_an_offset():
    time = np.unique(np.concatenate([np.linspace(0, 1e-6, 4001), np.linspace(0.2e-6, 0.3e-6, 777)]))
    value = 0.5 + 2e-3 * np.sin(2 * np.pi * 20e6 * time)
    assert trim.window_rms(time, value, 0.1e-6, 0.6e-6) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("value, window", [
    ([0.0, 1.0, 0.0], (0.5, 3.0)),
    ([0.0, 1.0], (0.0, 1.0)),
    ([0.0, "x", 0.0], (0.0, 1.0)),
    ([0.0, math.nan, 0.0], (0.0, 1.0)),
])
def test_window_rms_garbled_fails(value, window):
    with pytest.raises(MeasurementError):
        trim.window_rms([0.0, 1.0, 2.0], value, *window)


# ---------------------------------------------------------------------------
# seeded noise sequence
# ---------------------------------------------------------------------------
HOLD   = 2e-9
DELAY  = 0.3e-9
STEP   = 0.1e-9
QUIET  = (0.30e-6, 0.82e-6)
SEARCH = (0.84e-6, 2.04e-6)
COUNT  = 1030


def square(period_holds, quiet_amplitude, search_amplitude):
    """Held square wave, period_holds values a period, at one amplitude
    before the split between the windows and another after it."""
    phase = (np.arange(COUNT) // (period_holds // 2)) % 2
    early = DELAY + HOLD * np.arange(COUNT) < (QUIET[1] + SEARCH[0]) / 2
    return (1 - 2 * phase) * np.where(early, quiet_amplitude, search_amplitude)


def test_held_values_change_on_their_own_grid_points():
    time, value = trim.held([1.0, -2.0, 3.0], HOLD, DELAY, STEP, 10e-9)
    assert time[1] - time[0] == pytest.approx(STEP)
    assert value[time < 0.29e-9].tolist() == [0.0, 0.0, 0.0]
    assert value[3] == 1.0 and value[22] == 1.0 and value[23] == -2.0
    assert value[43] == 3.0 and value[62] == 3.0 and value[63] == 0.0


def test_minimum_phase_single_pole_gives_its_step_response():
    # a single pole is minimum phase, so its step response must come back
    tau = 2e-9
    gain = single_pole(50.0, 1 / (2 * math.pi * tau))
    response = trim.minimum_phase(FREQUENCY, gain, STEP)
    step = np.cumsum(response)[:200]
    time = STEP * np.arange(1, 201)
    assert np.abs(response[-1000:]).max() < 1e-6 * response.max()
    assert step == pytest.approx(50.0 * (1 - np.exp(-time / tau)), abs=0.5)


def test_scales_of_a_flat_gain_are_the_target_over_each_amplitude():
    # no memory, so a +-1 and +-2 square wave give rms 1 and 2 in whole periods
    response = trim.minimum_phase(FREQUENCY, np.full(FREQUENCY.size, 200.0), STEP)
    quiet, search = trim.sequence_scales(square(20, 1.0, 2.0), HOLD, DELAY, response, STEP, 1e-3,
                                         QUIET, SEARCH)
    assert quiet == pytest.approx(1e-3 / 200.0, rel=1e-3)
    assert search == pytest.approx(1e-3 / 400.0, rel=1e-3)


def test_scales_through_a_pole_follow_the_edges():
    # A square wave of half-period h through a pole of tau reaches a mean
    # square of 1 - 2 tau / h in steady state, so 0.8 at h = 10 tau.
    tau = 2e-9
    response = trim.minimum_phase(FREQUENCY, single_pole(200.0, 1 / (2 * math.pi * tau)), STEP)
    quiet, search = trim.sequence_scales(square(20, 2.0, 1.0), HOLD, DELAY, response, STEP, 1e-3,
                                         QUIET, SEARCH)
    mean_square = 1 - 4 * 0.1 * (1 - math.exp(-10)) + 2 * 0.1 * (1 - math.exp(-20))
    assert quiet == pytest.approx(1e-3 / (400.0 * math.sqrt(mean_square)), rel=0.01)
    assert search == pytest.approx(1e-3 / (200.0 * math.sqrt(mean_square)), rel=0.01)


def test_gaussian_sequence_scaled_meets_the_target_in_both_windows():
    tau = 8e-9
    response = trim.minimum_phase(FREQUENCY, single_pole(200.0, 1 / (2 * math.pi * tau)), STEP)
    values = 20e-6 * np.random.default_rng(5).standard_normal(COUNT)
    quiet, search = trim.sequence_scales(values, HOLD, DELAY, response, STEP, 1.6e-3, QUIET, SEARCH)
    early = trim.before_split(COUNT, HOLD, DELAY, QUIET, SEARCH)
    time, value = trim.held(values * np.where(early, quiet, search), HOLD, DELAY, STEP, SEARCH[1])
    output = trim.filtered(time, value, response)
    assert trim.window_rms(time, output, *QUIET) == pytest.approx(1.6e-3, rel=1e-6)
    assert trim.window_rms(time, output, *SEARCH) == pytest.approx(1.6e-3, rel=1e-6)


def test_before_split_is_halfway_between_the_windows():
    early = trim.before_split(COUNT, HOLD, DELAY, QUIET, SEARCH)
    starts = DELAY + HOLD * np.arange(COUNT)
    assert starts[early].max() < 0.83e-6 <= starts[~early].min()


@pytest.mark.parametrize("values, response, windows", [
    ([], [200.0], (QUIET, SEARCH)),
    ([[1.0, 2.0]] * COUNT, [200.0], (QUIET, SEARCH)),
    ([1.0] * COUNT, [], (QUIET, SEARCH)),
    ([1.0] * 100, [200.0], (QUIET, SEARCH)),
    ([1.0] * (COUNT - 1) + [math.nan], [200.0], (QUIET, SEARCH)),
    (["x"] * COUNT, [200.0], (QUIET, SEARCH)),
    ([1.0] * COUNT, [200.0], (SEARCH, QUIET)),
    ([1.0] * COUNT, [200.0], (QUIET, (0.84e-6,))),
    ([1.0] * COUNT, [200.0], (QUIET, (2.04e-6, 0.84e-6))),
])
def test_sequence_scales_wrong_or_empty_input_fails(values, response, windows):
    with pytest.raises(MeasurementError):
        trim.sequence_scales(values, HOLD, DELAY, response, STEP, 1e-3, *windows)


@pytest.mark.parametrize("frequency, gain, step", [
    (FREQUENCY, np.ones(FREQUENCY.size - 1), STEP),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size), STEP),
    (FREQUENCY, np.zeros(FREQUENCY.size), STEP),
    (FREQUENCY, np.ones(FREQUENCY.size), 0.0),
    ([], [], STEP),
])
def test_minimum_phase_garbled_fails(frequency, gain, step):
    with pytest.raises(MeasurementError):
        trim.minimum_phase(frequency, gain, step)


@pytest.mark.parametrize("call", [
    lambda: trim.held([], HOLD, DELAY, STEP, 1e-6),
    lambda: trim.held([1.0], 0.0, DELAY, STEP, 1e-6),
    lambda: trim.filtered([0.0, 1.0, 2.0], [1.0, 2.0], [1.0]),
    lambda: trim.before_split(0, HOLD, DELAY, QUIET, SEARCH),
])
def test_sequence_helpers_wrong_lengths_fail(call):
    with pytest.raises(MeasurementError):
        call()


# ---------------------------------------------------------------------------
# drift of the searched code
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("search, temperatures", [
    (27, [27.0, -20.0, 85.0]),
    (-20, [-20.0, 85.0]),
    (85, [85.0, -20.0]),
])
def test_drift_temperatures_take_the_other_ends(search, temperatures):
    assert trim.drift_temperatures(search) == temperatures


def test_drift_known_answer_keeps_signs():
    result = trim.drift([(27, 2.6), (-20, -7.5), (85, 4.0)], 27, 2.4)
    assert result["offsets"] == {27.0: 2.6, -20.0: -7.5, 85.0: 4.0}
    assert result["check_mv"] == pytest.approx(0.2)
    assert result["drift_offset_mv"] == pytest.approx(7.5)


@pytest.mark.parametrize("cold, hot, worst", [(-7.5, 4.0, 7.5), (4.0, -7.5, 7.5), (3.0, 9.0, 9.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_drift_worst_of_either_end_in_either_order(cold, hot, worst, order):
    readings = [(27, 2.5), (-20, cold), (85, hot)][::order]
    assert trim.drift(readings, 27, 2.5)["drift_offset_mv"] == pytest.approx(worst)


def test_drift_ignores_the_search_temperature_for_the_worst():
    # an offset at the search's own temperature is the search's, not drift
    result = trim.drift([(-20, 12.0), (85, -3.0)], -20, 12.0)
    assert result["drift_offset_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("readings, forced", [
    ([(27, -2.6), (-20, -7.5), (85, 4.0)], 2.6),
    ([(27, 2.6), (-20, -7.5), (85, 4.0)], 5.2),
    ([(27, 2.6), (-20, -7.5)], 2.6),
    ([(-20, -7.5), (85, 4.0)], 2.6),
    ([(27, 2.6), (-20, -7.5), (85, 4.0), (85, 4.5)], 2.6),
    ([(27, 2.6), (-20, -7.5), (85, 4.0), (0, 1.0)], 2.6),
    ([(27, 2.6), (-20, math.nan), (85, 4.0)], 2.6),
    ([(27, 2.6), (-20, "x"), (85, 4.0)], 2.6),
    ([(27, 2.6), (-20,), (85, 4.0)], 2.6),
    ([], 2.6),
    (None, 2.6),
])
def test_drift_check_missing_or_garbled_fails(readings, forced):
    with pytest.raises(MeasurementError):
        trim.drift(readings, 27, forced)


# ---------------------------------------------------------------------------
# whole trim record
# ---------------------------------------------------------------------------
SUPPLY     = 1.8
SEARCHED   = 36
TRIP_MV    = 1.0
QUIET_MV   = 2.0
FIRE_EVERY = 60e-9
BISECTION  = 2.12e-6
FIRINGS    = 8

# code deck: 0.3 mV above the transient at every code, and the drift rows
# 0.2 mV above the transient at 27 C, then each end of the range
OP_MV    = 0.3
DRIFT_MV = {-20.0: -8.0, 85.0: 6.0}


def forced_mv(code):
    return 30.0 - (code - 31.5) * LSB


def write_drift_table(folder, rows):
    lines = ["avdd_s temperature vdiff"] + [f"1.8 {t:.9e} {mv * 1e-3:.9e}" for t, mv in rows]
    (folder / "trim_drift.txt").write_text("\n".join(lines) + "\n")


# hq_en low moves the searched code's output down by this much
HQ_MV = 0.4


def write_hq_table(folder, rows):
    lines = ["hq vdiff"] + [f"{level:.9e} {mv * 1e-3:.9e}" for level, mv in rows]
    (folder / "trim_hq.txt").write_text("\n".join(lines) + "\n")


def write_code_table(folder, codes):
    lines = ["v-sweep code vdiff"] + [f"{c:.9e} {c:.9e} {(forced_mv(c) + OP_MV) * 1e-3:.9e}"
                                      for c in codes]
    (folder / "trim_codes.txt").write_text("\n".join(lines) + "\n")


def write_trim_record(folder, searched=SEARCHED, dip_mv=-5.0, trip_mv=TRIP_MV, lag=30e-9):
    """A trim run as the bench times it: the search, then a bisection of the
    input around the searched code, 6 mV first and 1.8 times less each
    firing, with the comparator's kickback ringing on the outputs for 10 to
    20 ns after every firing. The filtered inputs carry noise in the quiet
    window and follow the outputs through a first-order lag after the
    search (30 ns leaves 19 % of a step at the next firing), and the
    comparator decides on them. Then the code deck's table and drift table."""
    step = 0.5e-9
    time = np.arange(0, 2.56e-6, step)
    code = np.full(time.size, 32)
    code[time >= 0.84e-6 + 50 * PERIOD] = searched
    settled = np.array([forced_mv(c) for c in code])

    # each decision is taken on the filtered inputs and steps the outputs 5 ns later
    edges = [BISECTION + index * FIRE_EVERY for index in range(FIRINGS)]
    vdiff, filtered, comp = settled.copy(), settled.copy(), np.zeros(time.size)
    shift, done = 0.0, 0
    for point in range(1, time.size):
        if done < FIRINGS and time[point] >= edges[done] + 5e-9:
            high = filtered[np.searchsorted(time, edges[done]) - 1] > trip_mv
            comp[(time >= edges[done] + 1e-9) & (time < edges[done] + FIRE_EVERY)] = SUPPLY * high
            shift += (-1 if high else 1) * 6.0 / 1.8 ** done
            done += 1
        vdiff[point] = settled[point] + shift
        filtered[point] = filtered[point - 1] + (vdiff[point] - filtered[point - 1]) * step / lag
    for edge in edges:
        vdiff[(time >= edge + 10e-9) & (time < edge + 20e-9)] += dip_mv

    noise = QUIET_MV * 1e-3 * np.sin(2 * np.pi * 25e6 * time)
    vfilt = np.where(time < 2.07e-6, noise, filtered * 1e-3)
    columns = {"time": time, "vdiff": vdiff * 1e-3, "vfilt": vfilt,
               "supply": np.full(time.size, SUPPLY), "comp": comp}
    for bit in range(6):
        columns[f"d{bit}"] = SUPPLY * ((code >> bit) & 1)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "trim.txt", table, fmt="%.9g", header=" ".join(columns), comments="")

    density = 3e-12
    output = density * single_pole(200.0, 13e6)
    spectrum = np.column_stack([FREQUENCY, output, np.full(FREQUENCY.size, density)])
    np.savetxt(folder / "trim_noise.txt", spectrum, fmt="%.9g", header="frequency output input",
               comments="")
    write_code_table(folder, trim.codes_to_read(searched))
    write_drift_table(folder, [(27.0, forced_mv(searched) + 0.2), *DRIFT_MV.items()])
    write_hq_table(folder, [(0, forced_mv(searched) + 0.2 - HQ_MV)])


def run_trim(folder, capsys):
    from ennlux_meas import __main__ as benches
    benches.trim(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_trim_record_reads_the_bisection_clear_of_the_kickback(tmp_path, capsys):
    write_trim_record(tmp_path)
    figures = run_trim(tmp_path, capsys)
    assert figures["searched_code"] == SEARCHED
    assert figures["best_code"] == SEARCHED
    assert figures["code_error_lsb"] == 0
    assert figures["offset_mv"] == pytest.approx(abs(forced_mv(SEARCHED) + OP_MV), abs=1e-6)
    assert figures["trip_mv"] == pytest.approx(TRIP_MV, abs=0.1)
    assert 0 < figures["trip_bracket_mv"] < 0.3
    assert figures["residual_lsb"] == pytest.approx(
        abs(forced_mv(SEARCHED) + OP_MV - figures["trip_mv"]) / LSB, rel=1e-5)
    assert figures["end_half_range_mv"] == pytest.approx(31.5 * LSB, rel=1e-6)
    assert figures["settle_clocks"] == 50
    assert figures["untrimmed_mv"] == pytest.approx(30.0 + OP_MV, abs=1e-6)
    assert figures["noise_injected_mv"] == pytest.approx(QUIET_MV / math.sqrt(2), rel=0.01)
    assert figures["noise_rms_mv"] == pytest.approx(
        3e-9 * 200.0 * math.sqrt(math.pi / 2 * 13e6), rel=0.01)
    # the held sequence's sinc shaping takes part of the noise area
    pole = 1 / (1 + (FREQUENCY / 13e6) ** 2)
    kept = np.trapezoid(pole * np.sinc(FREQUENCY * trim.NOISE_HOLD) ** 2, FREQUENCY) / np.trapezoid(pole, FREQUENCY)
    assert figures["noise_sigma_ua"] == pytest.approx(
        3e-6 / math.sqrt(2 * trim.NOISE_HOLD * kept), rel=0.01)
    assert figures["noise_ratio"] == pytest.approx(
        figures["noise_injected_mv"] / figures["noise_rms_mv"], rel=1e-5)
    assert figures["drift_offset_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["hq_toggle_mv"] == pytest.approx(HQ_MV, abs=1e-6)
    assert figures["hq_low_offset_mv"] == pytest.approx(abs(forced_mv(SEARCHED) + 0.2 - HQ_MV), abs=1e-6)
    assert figures["drift_check_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["drift_search_mv"] == pytest.approx(forced_mv(SEARCHED) + 0.2, abs=1e-6)
    assert figures["drift_cold_mv"] == pytest.approx(-8.0, abs=1e-6)
    assert figures["drift_hot_mv"] == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("temperature, other, name", [
    ("-20", 85.0, "drift_hot_mv"),
    ("85", -20.0, "drift_cold_mv"),
])
def test_trim_record_drift_at_the_other_end(tmp_path, capsys, monkeypatch, temperature, other, name):
    write_trim_record(tmp_path)
    write_drift_table(tmp_path, [(float(temperature), forced_mv(SEARCHED)), (other, DRIFT_MV[other])])
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    figures = run_trim(tmp_path, capsys)
    assert figures["drift_search_mv"] == pytest.approx(forced_mv(SEARCHED), abs=1e-6)
    assert figures[name] == pytest.approx(DRIFT_MV[other], abs=1e-6)
    assert figures["drift_offset_mv"] == pytest.approx(abs(DRIFT_MV[other]), abs=1e-6)
    assert len([figure for figure in figures if figure.startswith("drift_")]) == 4


def test_trim_record_without_temperature_fails(tmp_path, monkeypatch):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        benches.trim(tmp_path)


@pytest.mark.parametrize("rows", [
    [(27.0, -forced_mv(SEARCHED)), (-20.0, -8.0), (85.0, 6.0)],
    [(27.0, forced_mv(SEARCHED)), (-20.0, -8.0)],
    [],
])
def test_trim_record_drift_check_or_missing_row_fails(tmp_path, rows):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    write_drift_table(tmp_path, rows)
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)


@pytest.mark.parametrize("searched, error", [(35, 1), (37, 1), (34, 2)])
def test_trim_record_code_error_either_side(tmp_path, capsys, searched, error):
    write_trim_record(tmp_path, searched=searched)
    assert run_trim(tmp_path, capsys)["code_error_lsb"] == error


@pytest.mark.parametrize("trip_mv", [-3.0, 4.0])
def test_trim_record_bisection_reads_the_filtered_inputs(tmp_path, capsys, trip_mv):
    # A 60 ns lag leaves 37 % of each step at the next firing, so outputs
    # read there would put the trip point a millivolt or more away.
    write_trim_record(tmp_path, trip_mv=trip_mv, lag=60e-9)
    figures = run_trim(tmp_path, capsys)
    assert 0 < figures["trip_bracket_mv"] < 2.0
    assert figures["trip_mv"] == pytest.approx(trip_mv, abs=figures["trip_bracket_mv"] / 2 + 1e-3)


@pytest.mark.parametrize("trip_mv", [80.0, -80.0])
def test_trim_record_trip_outside_the_bisection_fails(tmp_path, trip_mv):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path, trip_mv=trip_mv)
    with pytest.raises(MeasurementError, match="missed the trip point"):
        benches.trim(tmp_path)


@pytest.mark.parametrize("codes", [
    [code for code in range(64) if code != 47],
    trim.codes_to_read(SEARCHED)[:-1],
    [*trim.codes_to_read(SEARCHED), 36],
    range(64),
])
def test_trim_record_codes_other_than_the_figures_codes_fail(tmp_path, codes):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    write_code_table(tmp_path, codes)
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)


def test_trim_record_code_lost_during_the_bisection_fails(tmp_path):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    path = tmp_path / "trim.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) >= BISECTION + 4 * FIRE_EVERY - 5e-9:
            row[header.index("d0")] = f"{SUPPLY - float(row[header.index('d0')]):g}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="is held at the firing"):
        benches.trim(tmp_path)


def test_trim_record_without_filter_column_fails(tmp_path):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    lines = (tmp_path / "trim.txt").read_text().splitlines()
    (tmp_path / "trim.txt").write_text(
        "\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)


# ---------------------------------------------------------------------------
# the bench's sequence
# ---------------------------------------------------------------------------
spec = importlib.util.spec_from_file_location(
    "trim_bench", Path(__file__).resolve().parent.parent / "benches" / "trim.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_bench_sequence_is_seeded_and_meets_the_target():
    density = 3e-12
    output = density * single_pole(200.0, 13e6)
    spectrum = (FREQUENCY, output, np.full(FREQUENCY.size, density))
    target, _ = trim.injection_sigma(*spectrum, trim.NOISE_HOLD)
    sigma, values, _, _ = bench.noise_sequence(4, *spectrum)
    assert np.array_equal(values, bench.noise_sequence(4, *spectrum)[1])
    assert not np.allclose(values, bench.noise_sequence(5, *spectrum)[1])

    response = trim.minimum_phase(FREQUENCY, output / density, trim.PREDICT_STEP)
    time, value = trim.held(sigma * values, trim.NOISE_HOLD, trim.NOISE_DELAY, trim.PREDICT_STEP,
                            SEARCH[1])
    predicted = trim.filtered(time, value, response)
    assert trim.window_rms(time, predicted, *QUIET) == pytest.approx(target, rel=1e-6)
    assert trim.window_rms(time, predicted, *SEARCH) == pytest.approx(target, rel=1e-6)


def test_bench_sequence_file_holds_each_value(tmp_path):
    bench.write_sequence(tmp_path / "sequence.spice", [0.5, -1.25, 2.0])
    numbers = [float(word) for line in (tmp_path / "sequence.spice").read_text().splitlines()
               if line.startswith("+ ") and line != "+ )" for word in line.split()[1:]]
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    hold, delay = trim.NOISE_HOLD, trim.NOISE_DELAY
    middle = delay + hold * (np.arange(3) + 0.5)
    assert np.all(np.diff(time) > 0)
    assert np.interp(middle, time, value).tolist() == [0.5, -1.25, 2.0]
    assert value[0] == value[-1] == 0.0 and time[-1] == pytest.approx(delay + 3 * hold + bench.SEQUENCE_EDGE)


@pytest.mark.parametrize("seed", [None, "", "1.5", "x"])
def test_bench_seed_missing_or_garbled_fails(monkeypatch, seed):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(MeasurementError):
        bench.sample_seed()


@pytest.mark.parametrize("rows", [
    [(1, 1.0)],
    [(0, 1.0), (0, 1.2)],
    [(1, 1.0), (0, 1.2)],
])
def test_trim_refuses_hq_levels_other_than_one_low_row(tmp_path, capsys, rows):
    write_trim_record(tmp_path)
    write_hq_table(tmp_path, rows)
    with pytest.raises(MeasurementError):
        run_trim(tmp_path, capsys)


@pytest.mark.parametrize("name", ["trim_codes.txt", "trim_noise.txt", "trim_hq.txt", "trim_drift.txt"])
def test_trim_record_without_one_of_its_files_fails(tmp_path, name):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)
