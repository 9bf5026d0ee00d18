# ---------------------------------------------------------------------------
# test_dark.py : dark-pulse train and the dark bench's code errors
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ennlux_meas import __main__ as benches
from ennlux_meas.io import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("dark_train", ROOT / "benches" / "dark_train.py")
dark_train = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dark_train)


# ---------------------------------------------------------------------------
# Poisson train
# ---------------------------------------------------------------------------
def test_train_rate_and_window():
    times = dark_train.arrivals(5e6, 1e-6, 1e-3, seed=3)
    assert len(times) == pytest.approx(5e6 * (1e-3 - 1e-6), rel=0.03)
    assert all(1e-6 <= t < 1e-3 for t in times)
    assert times == sorted(times)


def test_train_gaps_are_exponential():
    gaps = np.diff(dark_train.arrivals(5e6, 0.0, 2e-3, seed=4))
    assert np.mean(gaps) == pytest.approx(200e-9, rel=0.03)
    assert np.std(gaps) == pytest.approx(200e-9, rel=0.05)


def test_train_repeats_with_its_seed():
    assert dark_train.arrivals(5e6, 0.0, 5e-6, seed=1) == dark_train.arrivals(5e6, 0.0, 5e-6, seed=1)
    assert dark_train.arrivals(5e6, 0.0, 5e-6, seed=1) != dark_train.arrivals(5e6, 0.0, 5e-6, seed=2)


def test_committed_train_matches_its_generator():
    written = dark_train.netlist(dark_train.arrivals(dark_train.RATE, *dark_train.WINDOW, dark_train.SEED))
    assert (ROOT / dark_train.OUTPUT).read_text() == written


@pytest.mark.parametrize("rate, start, stop", [(0.0, 0.0, 1e-6), (5e6, 1e-6, 1e-6), (-1.0, 0.0, 1e-6)])
def test_train_without_a_window_fails(rate, start, stop):
    with pytest.raises(ValueError):
        dark_train.arrivals(rate, start, stop, seed=1)


# ---------------------------------------------------------------------------
# code errors
# ---------------------------------------------------------------------------
SUPPLY  = 1.8
TRAIN   = [2.62561e-6, 3.76238e-6]
COLUMNS = ("time", "vdiff", "supply", "d0", "d1", "d2", "d3", "d4", "d5")


def write_record(folder, codes, columns=COLUMNS, pulses=TRAIN + benches.DARK_BURST, train=TRAIN):
    """Codes held from 0, 2.1, 4.3 and 6.45 us, as the three searches end, and
    a 250 mV pulse 2 to 7 ns after each onset in pulses."""
    lines = [f"x{index} cathode cell sipm_avalanche t0={onset * 1e6:.5f}u"
             for index, onset in enumerate(train)]
    (folder / "train.spice").write_text("\n".join(lines) + "\n")

    changes = [0.0, 2.1e-6, 4.3e-6, 6.45e-6]
    rows = []
    for time in np.arange(0, 6.55e-6, 0.5e-9):
        code = codes[np.searchsorted(changes, time, side="right") - 1]
        bits = [SUPPLY * ((code >> bit) & 1) for bit in range(6)]
        vdiff = -0.04 + sum(0.25 for onset in pulses if onset + 2e-9 <= time < onset + 7e-9)
        row = {"time": time, "vdiff": vdiff, "supply": SUPPLY,
               **{f"d{bit}": bits[bit] for bit in range(6)}}
        rows.append(" ".join(f"{row[name]:.9g}" for name in columns))
    (folder / "dark.txt").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("codes, poisson, burst", [
    ((32, 26, 27, 33), 1, 7),
    ((32, 26, 25, 19), 1, 7),
    ((32, 40, 40, 40), 0, 0),
])
def test_dark_code_errors(tmp_path, capsys, codes, poisson, burst):
    write_record(tmp_path, codes)
    benches.dark(tmp_path, tmp_path / "train.spice")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reference_code"]) == codes[1]
    assert float(printed["poisson_code_error_lsb"]) == poisson
    assert float(printed["burst_code_error_lsb"]) == burst
    assert float(printed["poisson_pulses"]) == len(TRAIN)
    assert float(printed["smallest_pulse_mv"]) == pytest.approx(250.0)


@pytest.mark.parametrize("missing", [TRAIN[1], benches.DARK_BURST[0]])
def test_dark_pulse_that_never_reached_the_outputs_fails(tmp_path, missing):
    pulses = [onset for onset in TRAIN + benches.DARK_BURST if onset != missing]
    write_record(tmp_path, (32, 26, 26, 33), pulses=pulses)
    with pytest.raises(MeasurementError):
        benches.dark(tmp_path, tmp_path / "train.spice")


def test_dark_train_without_pulses_fails(tmp_path):
    write_record(tmp_path, (32, 26, 26, 33), train=[])
    with pytest.raises(MeasurementError):
        benches.dark(tmp_path, tmp_path / "train.spice")


def test_committed_train_is_read():
    assert benches.dark_onsets() == pytest.approx(
        dark_train.arrivals(dark_train.RATE, *dark_train.WINDOW, dark_train.SEED), abs=1e-11)


def test_dark_missing_bit_fails(tmp_path):
    write_record(tmp_path, (32, 26, 26, 26), columns=COLUMNS[:-1])
    with pytest.raises(MeasurementError):
        benches.dark(tmp_path, tmp_path / "train.spice")


def test_dark_short_record_fails(tmp_path):
    write_record(tmp_path, (32, 26, 26, 26))
    text = (tmp_path / "dark.txt").read_text().splitlines()
    (tmp_path / "dark.txt").write_text("\n".join(text[:5000]) + "\n")
    with pytest.raises(MeasurementError):
        benches.dark(tmp_path, tmp_path / "train.spice")
