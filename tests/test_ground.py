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
# falls
# ---------------------------------------------------------------------------
def test_first_fall_interpolates_after_its_start():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [0.0, 1.8, 1.8, 0.0, 1.8, 0.0]
    assert ground.first_fall(time, value, 0.9, 1.5) == pytest.approx(2.5)
    assert ground.first_fall(time, value, 0.9, 3.8) == pytest.approx(4.5)


@pytest.mark.parametrize("start", [0.0, 2.9, -1.0, 5.0])
def test_first_fall_from_low_or_outside_fails(start):
    with pytest.raises(MeasurementError):
        ground.first_fall([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 1.8, 1.8, 0.0, 0.0, 0.0], 0.9, start)


def test_first_fall_without_a_fall_fails():
    with pytest.raises(MeasurementError):
        ground.first_fall([0.0, 1.0, 2.0], [1.8, 1.8, 1.0], 0.9, 0.0)


# ---------------------------------------------------------------------------
# bench figures
# ---------------------------------------------------------------------------
COLUMNS   = ["time", "vdiff", "avss", "dvss", "supply", "done", "load", "clk_logic",
             "d0", "d1", "d2", "d3", "d4", "d5"]
DONE      = 0.1005e-6
LOAD_FALL = 1.565e-6


def ground_record(spur=0.4e-3, spur_load=1.6e-3, avss=(2.4e-3, 5e-3), dvss=(10e-3, 30e-3),
                  late_edges=0, last_change=DONE, code_in=33, load_fall=LOAD_FALL, stop=2.85e-6):
    """A ground run sampled every 1 ns: code 32 from reset, the loaded code and
    done, then sines at 50 MHz of the given peak-to-peak values, with load low
    (spur, first of each pair) and high (spur_load, second), and late_edges
    clock edges after load falls."""
    time = np.arange(0, round(stop / 1e-9) + 1) * 1e-9
    ripple = np.sin(2 * np.pi * 50e6 * time)
    loaded = time < load_fall

    def wave(low, high):
        return np.where(loaded, high, low) / 2 * ripple

    code = np.where(time >= last_change, code_in, 32)
    vdiff = -2.5e-3 + 1e-3 * (code - 32) * (time < last_change + 0.1e-6) + wave(spur, spur_load)
    avss_wave = wave(*avss) + 20e-3 * (time < 0.2e-6)
    dvss_wave = wave(*dvss) + 50e-3 * (time < 0.2e-6)

    phase = np.mod(np.round((time - 20e-9) / 1e-9), 20)
    clocked = (time >= 20e-9) & (time < load_fall + 5e-9 + late_edges * 20e-9)
    clock = np.where(clocked & (phase < 10), SUPPLY, 0.0)
    done = np.where(time >= DONE, SUPPLY, 0.0)
    load = np.where(loaded, SUPPLY, 0.0)

    columns = [time, vdiff, avss_wave, dvss_wave, np.full(time.size, SUPPLY), done, load, clock]
    columns += [SUPPLY * ((code >> bit) & 1) for bit in range(6)]
    return np.column_stack(columns)


def write_record(path, rows, header=COLUMNS):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(tmp_path, capsys, rows):
    write_record(tmp_path / "ground.txt", rows)
    benches.ground(tmp_path)
    return printed(capsys)


@pytest.mark.parametrize("window", [benches.GROUND_LOAD_WINDOW, benches.GROUND_WINDOW])
def test_windows_are_one_microsecond_or_more(window):
    start, stop = window
    assert stop - start >= 1e-6


def test_windows_lie_either_side_of_the_fall_of_load():
    assert benches.GROUND_LOAD_WINDOW[1] < LOAD_FALL < benches.GROUND_WINDOW[0] - benches.GROUND_LOAD_SETTLE


@pytest.mark.parametrize("spur, spur_load, avss, dvss", [
    (0.4e-3, 1.6e-3, (2.4e-3, 5e-3), (10e-3, 30e-3)),
    (1.6e-3, 0.4e-3, (5e-3, 2.4e-3), (30e-3, 10e-3)),
])
def test_ground_known_answer(tmp_path, capsys, spur, spur_load, avss, dvss):
    result = figures(tmp_path, capsys, ground_record(spur, spur_load, avss, dvss))
    assert result["spur_mv"] == pytest.approx(spur * 1e3, rel=1e-4)
    assert result["spur_load_mv"] == pytest.approx(spur_load * 1e3, rel=1e-4)
    assert result["avss_bounce_mv"] == pytest.approx(avss[0] * 1e3, rel=1e-4)
    assert result["avss_bounce_load_mv"] == pytest.approx(avss[1] * 1e3, rel=1e-4)
    assert result["dvss_bounce_mv"] == pytest.approx(dvss[0] * 1e3, rel=1e-4)
    assert result["dvss_bounce_load_mv"] == pytest.approx(dvss[1] * 1e3, rel=1e-4)
    assert result["clock_edges"] == 0
    assert result["clock_edges_load"] == 55
    assert result["loaded_code"] == 33
    assert result["done_us"] == pytest.approx(DONE * 1e6, abs=1e-3)
    assert result["load_fall_us"] == pytest.approx(LOAD_FALL * 1e6, abs=1e-3)


@pytest.mark.parametrize("late_edges", [1, 7])
def test_ground_counts_edges_after_load_falls(tmp_path, capsys, late_edges):
    result = figures(tmp_path, capsys, ground_record(late_edges=late_edges))
    assert result["clock_edges"] == late_edges
    assert result["clock_edges_load"] == 55


def test_ground_code_change_near_the_window_fails(tmp_path):
    write_record(tmp_path / "ground.txt", ground_record(last_change=0.2e-6))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


@pytest.mark.parametrize("last_change", [0.8e-6, 2.5e-6])
def test_ground_code_change_inside_a_window_fails(tmp_path, last_change):
    write_record(tmp_path / "ground.txt", ground_record(last_change=last_change))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


@pytest.mark.parametrize("code_in", [32, 34])
def test_ground_code_other_than_the_loaded_fails(tmp_path, code_in):
    write_record(tmp_path / "ground.txt", ground_record(code_in=code_in))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


@pytest.mark.parametrize("load_fall", [1.2e-6, 1.65e-6, 4e-6, 0.0])
def test_ground_load_falling_out_of_place_fails(tmp_path, load_fall):
    write_record(tmp_path / "ground.txt", ground_record(load_fall=load_fall))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


def test_ground_load_rising_again_fails(tmp_path):
    rows = ground_record()
    rows[2600:2700, COLUMNS.index("load")] = SUPPLY
    write_record(tmp_path / "ground.txt", rows)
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
    write_record(tmp_path / "ground.txt", ground_record(stop=2.75e-6))
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


def test_ground_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)

    rows = ground_record()
    write_record(tmp_path / "ground.txt", rows, header=COLUMNS[:6] + ["lod"] + COLUMNS[7:])
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)

    write_record(tmp_path / "ground.txt", rows)
    path = tmp_path / "ground.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        benches.ground(tmp_path)


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def circuit_elements():
    """Element lines of the ground deck by name, continuations joined."""
    text = (ROOT / "benches" / "ground.sp").read_text()
    body = text.split(".control")[0].splitlines()[1:]
    elements = []
    for line in body:
        if line.startswith("+") and elements:
            elements[-1] += line[1:].split()
        elif line.strip() and not line.startswith(("*", ".")):
            elements.append(line.split())
    return {words[0].lower(): words for words in elements}


@pytest.mark.parametrize("board, die", [
    ("avdd_b", "avdd"), ("0", "avss"), ("dvdd_b", "dvdd"), ("0", "dvss"), ("anode", "in"),
])
def test_deck_has_a_package_pin_on(board, die):
    elements = circuit_elements()
    inductors = [words for name, words in elements.items() if name.startswith("l")]
    resistors = [words for name, words in elements.items() if name.startswith("r")]
    pad = next(words[2] for words in inductors if words[1] == board and words[2].startswith(die))
    assert [words[3] for words in inductors if words[1] == board and words[2] == pad] == ["1n"]
    assert [words[3] for words in resistors if words[1:3] == [pad, die]] == ["0.1"]


def test_deck_returns_the_sensor_ahead_of_the_avss_pin():
    assert circuit_elements()["xsup"][1:] == ["cathode", "0", "sipm_supply"]


def test_deck_gives_the_die_no_decoupling():
    die = {"avdd", "avss", "dvdd", "dvss", "in"}
    capacitors = [words for name, words in circuit_elements().items() if name.startswith("c")]
    assert capacitors
    assert not [words for words in capacitors if die & set(words[1:3])]


def test_deck_places_the_channel_on_one_line():
    lines = (ROOT / "benches" / "ground.sp").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("xdut"))
    assert lines[index].split()[-1] == "ennlux_channel"
    assert not lines[index + 1].startswith("+")
