# ---------------------------------------------------------------------------
# test_trim.py : trim figures and search settling
# ---------------------------------------------------------------------------
import math

import numpy as np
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
# whole trim record
# ---------------------------------------------------------------------------
SUPPLY    = 1.8
SEARCHED  = 36
TRIP_MV   = 1.0
QUIET_MV  = 2.0
FIRE_EVERY = 60e-9
CODE_SLOT  = 20e-9
FORCED     = 5.08e-6


def forced_mv(code):
    return 30.0 - (code - 31.5) * LSB


def write_trim_record(folder, searched=SEARCHED, dip_mv=-5.0, trip_mv=TRIP_MV):
    """A trim run as the bench times it, with the comparator's kickback
    ringing for 10 to 20 ns after every sweep firing, and each forced code
    overshooting for its first 10 ns."""
    time = np.arange(0, 6.37e-6, 0.5e-9)
    code = np.full(time.size, 32)
    code[time >= 0.84e-6 + 50 * PERIOD] = searched
    forced = time >= FORCED
    slots = np.clip(((time - FORCED) // CODE_SLOT).astype(int), 0, 63)
    code[forced] = slots[forced]

    vdiff = np.array([forced_mv(c) for c in code])
    sweep = (time >= 2.10e-6) & (time < 5.07e-6)
    vdiff[sweep] += 20.0 - 40.0 * (time[sweep] - 2.10e-6) / 2.96e-6
    edges = np.arange(2.12e-6, 5.07e-6, FIRE_EVERY)
    for edge in edges:
        vdiff[(time >= edge + 10e-9) & (time < edge + 20e-9)] += dip_mv
    for slot in range(64):
        start = FORCED + slot * CODE_SLOT
        vdiff[(time >= start) & (time < start + 10e-9)] += dip_mv

    comp = np.zeros(time.size)
    for edge in edges:
        high = np.interp(edge - 1e-9, time, vdiff) > trip_mv
        comp[(time >= edge + 1e-9) & (time < edge + FIRE_EVERY)] = SUPPLY * high

    vfilt = QUIET_MV * 1e-3 * np.sin(2 * np.pi * 25e6 * time)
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



def run_trim(folder, capsys):
    from ennlux_meas import __main__ as benches
    benches.trim(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_trim_record_reads_forced_codes_clear_of_the_kickback(tmp_path, capsys):
    write_trim_record(tmp_path)
    figures = run_trim(tmp_path, capsys)
    assert figures["searched_code"] == SEARCHED
    assert figures["best_code"] == SEARCHED
    assert figures["code_error_lsb"] == 0
    assert figures["offset_mv"] == pytest.approx(abs(forced_mv(SEARCHED)), abs=0.01)
    assert figures["trip_mv"] == pytest.approx(TRIP_MV, abs=0.5)
    assert figures["settle_clocks"] == 50
    assert figures["untrimmed_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["noise_injected_mv"] == pytest.approx(QUIET_MV / math.sqrt(2), rel=0.01)
    assert figures["noise_rms_mv"] == pytest.approx(
        3e-9 * 200.0 * math.sqrt(math.pi / 2 * 13e6), rel=0.01)
    assert figures["noise_sigma_ua"] == pytest.approx(3e-6 / math.sqrt(2 * trim.NOISE_HOLD), rel=0.04)


@pytest.mark.parametrize("searched, error", [(35, 1), (37, 1), (34, 2)])
def test_trim_record_code_error_either_side(tmp_path, capsys, searched, error):
    write_trim_record(tmp_path, searched=searched)
    assert run_trim(tmp_path, capsys)["code_error_lsb"] == error


def test_trim_record_trip_outside_the_sweep_fails(tmp_path):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path, trip_mv=80.0)
    with pytest.raises(MeasurementError, match="missed the trip point"):
        benches.trim(tmp_path)


def test_trim_record_without_noise_run_fails(tmp_path):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    (tmp_path / "trim_noise.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)


def test_trim_record_without_filter_column_fails(tmp_path):
    from ennlux_meas import __main__ as benches
    write_trim_record(tmp_path)
    lines = (tmp_path / "trim.txt").read_text().splitlines()
    (tmp_path / "trim.txt").write_text(
        "\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.trim(tmp_path)
