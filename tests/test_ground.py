# ---------------------------------------------------------------------------
# test_ground.py : spur, ground bounce and clock edges after the search
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ennlux_meas import __main__ as benches
from ennlux_meas import ground
from ennlux_meas.io import MeasurementError

ROOT   = Path(__file__).resolve().parent.parent
SUPPLY = 1.8


def printed(capsys):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in capsys.readouterr().out.splitlines()))


# ---------------------------------------------------------------------------
# peak to peak
# ---------------------------------------------------------------------------
def test_peak_to_peak_known_answer():
    time = np.arange(0, 2001) * 1e-9
    value = 0.3 + 0.5e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert ground.peak_to_peak(time, value, 0.2e-6, 1.8e-6) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_either_order(order):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 2.0, 0.5, -1.0, 0.0][::order]
    assert ground.peak_to_peak(time, value, 0.0, 4.0) == pytest.approx(3.0)


def test_peak_to_peak_reads_its_window_only():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [9.0, 1.0, 1.5, 1.2, 1.0, -9.0]
    assert ground.peak_to_peak(time, value, 1.0, 4.0) == pytest.approx(0.5)


def test_repeated_times_are_read():
    time = [0.0, 1.0, 1.0, 1.0, 2.0, 3.0, 3.0, 4.0]
    value = [0.0, 1.0, 1.2, 0.9, 0.0, 1.0, -0.5, 0.0]
    assert ground.peak_to_peak(time, value, 0.5, 3.5) == pytest.approx(1.7)
    assert ground.rising_edges(time, value, 0.3, 0.7, 0.0) == 2
    assert ground.first_rise(time, value, 0.5) == pytest.approx(0.5)


def test_peak_to_peak_interpolates_the_ends():
    assert ground.peak_to_peak([0.0, 2.0], [0.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(3.0, 1.0), (2.0, 2.0), (-1.0, 2.0), (1.0, 6.0)])
def test_peak_to_peak_bad_window_fails(start, stop):
    with pytest.raises(MeasurementError):
        ground.peak_to_peak([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 1.0, 0.0, 1.0, 0.0, 1.0], start, stop)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, "x", 0.0]),
])
def test_peak_to_peak_garbled_fails(time, value):
    with pytest.raises(MeasurementError):
        ground.peak_to_peak(time, value, 0.0, 2.0)


# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------
def square(periods, high_first=False):
    """Samples of a 0 to 1.8 V square wave, four a period."""
    levels = [SUPPLY, SUPPLY, 0.0, 0.0] if high_first else [0.0, 0.0, SUPPLY, SUPPLY]
    value = levels * periods
    return list(range(len(value))), value


def test_rising_edges_known_answer():
    time, value = square(5)
    assert ground.rising_edges(time, value, 0.54, 1.26, 0) == 5
    assert ground.rising_edges(time, value, 0.54, 1.26, 8.5) == 3
    assert ground.rising_edges(time, value, 0.54, 1.26, 0, 9.5) == 2


def test_rising_edges_are_not_falling_edges():
    # falls, rises once, falls again
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [SUPPLY, 0.0, 0.0, SUPPLY, 0.0, 0.0]
    assert ground.rising_edges(time, value, 0.54, 1.26, 0.0) == 1
    assert ground.rising_edges(time, [SUPPLY - v for v in value], 0.54, 1.26, 0.0) == 2


def test_runts_between_the_levels_count_nothing():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    value = [0.0, 1.0, 0.0, 1.2, 0.6, 1.5, 0.0]
    assert ground.rising_edges(time, value, 0.54, 1.26, 0.0) == 1


def test_a_high_start_is_not_an_edge():
    time, value = square(3, high_first=True)
    assert ground.rising_edges(time, value, 0.54, 1.26, 0) == 2


@pytest.mark.parametrize("low, high, start, stop", [
    (1.26, 0.54, 0, None),
    (0.54, 1.26, 8, 8),
    (0.54, 1.26, 9, 2),
    (0.54, 1.26, -1, None),
    (0.54, 1.26, 0, 40),
])
def test_rising_edges_bad_levels_or_window_fail(low, high, start, stop):
    time, value = square(5)
    with pytest.raises(MeasurementError):
        ground.rising_edges(time, value, low, high, start, stop)


def test_first_rise_interpolates():
    assert ground.first_rise([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8], 0.9) == pytest.approx(1.5)


@pytest.mark.parametrize("value", [[1.8, 0.0, 1.8], [0.0, 0.5, 0.8]])
def test_first_rise_without_a_rise_fails(value):
    with pytest.raises(MeasurementError):
        ground.first_rise([0.0, 1.0, 2.0], value, 0.9)


def test_clock_levels_from_the_smallest_supply():
    assert ground.clock_levels([1.8, 1.7, 1.9]) == pytest.approx((0.51, 1.19))
    with pytest.raises(MeasurementError):
        ground.clock_levels([1.8, 0.0])


# ---------------------------------------------------------------------------
# bench figures
# ---------------------------------------------------------------------------
COLUMNS = ["time", "vdiff", "avss", "dvss", "supply", "done", "clk_logic",
           "d0", "d1", "d2", "d3", "d4", "d5"]
SEARCH  = [(0.0, 32), (1.04e-6, 48), (1.24e-6, 40), (1.44e-6, 36),
           (1.64e-6, 34), (1.84e-6, 33), (2.04e-6, 32)]
DONE    = 2.0405e-6


def ground_record(spur=0.4e-3, avss=2.4e-3, dvss=10e-3, late_edges=0, last_change=2.04e-6,
                  stop=3.65e-6):
    """A ground run sampled every 1 ns: the search, done, then sines of the given
    peak-to-peak values at 50 MHz, and late_edges clock edges after done."""
    time = np.arange(0, round(stop / 1e-9) + 1) * 1e-9
    ripple = np.sin(2 * np.pi * 50e6 * time)

    # large steps at the search's codes, all ahead of the window
    changes = [(t, c) for t, c in SEARCH[:-1]] + [(last_change, SEARCH[-1][1])]
    code = np.zeros(time.size, dtype=int)
    for t, value in changes:
        code[time >= t] = value
    vdiff = -2.5e-3 + 1e-3 * (code - 32) * (time < last_change + 0.1e-6) + spur / 2 * ripple
    avss_wave = avss / 2 * ripple + 20e-3 * (time < 2.2e-6)
    dvss_wave = dvss / 2 * ripple + 50e-3 * (time < 2.2e-6)

    phase = np.mod(np.round((time - 0.1e-6) / 1e-9), 20)
    clocked = (time >= 0.1e-6) & (time < DONE + late_edges * 20e-9)
    clock = np.where(clocked & (phase < 10), SUPPLY, 0.0)
    done = np.where(time >= DONE, SUPPLY, 0.0)

    columns = [time, vdiff, avss_wave, dvss_wave, np.full(time.size, SUPPLY), done, clock]
    columns += [SUPPLY * ((code >> bit) & 1) for bit in range(6)]
    return np.column_stack(columns)


def write_record(path, rows, header=COLUMNS):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_window_is_one_microsecond_or_more():
    start, stop = benches.GROUND_WINDOW
    assert stop - start >= 1e-6


@pytest.mark.parametrize("spur, avss, dvss", [(0.4e-3, 2.4e-3, 10e-3), (1.6e-3, 7e-3, 0.8e-3)])
def test_ground_known_answer(tmp_path, capsys, spur, avss, dvss):
    write_record(tmp_path / "ground.txt", ground_record(spur, avss, dvss))
    benches.ground(tmp_path)
    result = printed(capsys)
    assert result["spur_mv"] == pytest.approx(spur * 1e3, rel=1e-4)
    assert result["avss_bounce_mv"] == pytest.approx(avss * 1e3, rel=1e-4)
    assert result["dvss_bounce_mv"] == pytest.approx(dvss * 1e3, rel=1e-4)
    assert result["clock_edges"] == 0
    assert result["searched_code"] == 32
    assert result["done_us"] == pytest.approx(DONE * 1e6, abs=1e-3)


@pytest.mark.parametrize("late_edges", [1, 7])
def test_ground_counts_edges_after_done(tmp_path, capsys, late_edges):
    write_record(tmp_path / "ground.txt", ground_record(late_edges=late_edges))
    benches.ground(tmp_path)
    assert printed(capsys)["clock_edges"] == late_edges


def test_ground_board_prints_its_own_spur(tmp_path, capsys):
    write_record(tmp_path / "ground_board.txt", ground_record(spur=12e-3))
    benches.ground_board(tmp_path)
    result = printed(capsys)
    assert result["spur_board_mv"] == pytest.approx(12.0, rel=1e-4)
    assert "spur_mv" not in result


def test_ground_code_change_near_the_window_fails(tmp_path):
    write_record(tmp_path / "ground.txt", ground_record(last_change=2.3e-6))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


@pytest.mark.parametrize("column", ["clk_logic", "done"])
def test_ground_with_a_signal_held_low_fails(tmp_path, column):
    rows = ground_record()
    rows[:, COLUMNS.index(column)] = 0.0
    write_record(tmp_path / "ground.txt", rows)
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


def test_ground_short_run_fails(tmp_path):
    write_record(tmp_path / "ground.txt", ground_record(stop=3.5e-6))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


def test_ground_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)

    rows = ground_record()
    write_record(tmp_path / "ground.txt", rows, header=COLUMNS[:3] + ["vss"] + COLUMNS[4:])
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)

    write_record(tmp_path / "ground.txt", rows)
    path = tmp_path / "ground.txt"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def deck_lines(name):
    """Element, option and control lines of a deck, its title left out."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return [line.replace("ground_board.txt", "ground.txt") for line in lines
            if line.strip() and not line.startswith("*")]


def test_board_deck_differs_in_the_sensor_return_only():
    chip, board = deck_lines("ground.sp"), deck_lines("ground_board.sp")
    assert len(chip) == len(board)
    differing = [(a.split(), b.split()) for a, b in zip(chip, board) if a != b]
    assert differing == [(["xsup", "cathode", "avss", "sipm_supply"],
                          ["xsup", "cathode", "0", "sipm_supply"])]
