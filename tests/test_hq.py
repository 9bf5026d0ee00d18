# ---------------------------------------------------------------------------
# test_hq.py : energy linearity, settling and the hq bench's figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ennlux_meas import __main__ as bench
from ennlux_meas import hq
from ennlux_meas.io import MeasurementError

CHARGES = [8.0, 16.0, 24.0, 32.0, 48.0, 160.0, 320.0, 480.0]


# ---------------------------------------------------------------------------
# line fit
# ---------------------------------------------------------------------------
def test_line_fit_exact_line():
    peaks = [0.33 * q + 0.5 for q in CHARGES]
    slope, intercept, deviation, rise = hq.line_fit(CHARGES, peaks)
    assert slope == pytest.approx(0.33, rel=1e-9)
    assert intercept == pytest.approx(0.5, abs=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-9)
    assert rise == pytest.approx(0.33 * 8)


@pytest.mark.parametrize("index", [0, 7])
def test_line_fit_finds_one_point_off_at_either_end(index):
    peaks = [0.33 * q for q in CHARGES]
    peaks[index] *= 1.10
    _, _, deviation, _ = hq.line_fit(CHARGES, peaks)
    # the fit leans towards the odd point, most where the intercept can take it up
    assert 2.5 < deviation < 10.0


def test_line_fit_is_in_percent_of_reading():
    # the same 1 mV error is 30 % of the smallest reading and under 1 % of the largest
    peaks = [0.33 * q for q in CHARGES]
    low = list(peaks)
    low[0] += 1.0
    high = list(peaks)
    high[-1] += 1.0
    assert hq.line_fit(CHARGES, low)[2] > 10 * hq.line_fit(CHARGES, high)[2]


def test_line_fit_rise_sees_a_fall_and_a_negative_peak():
    peaks = [0.33 * q for q in CHARGES]
    peaks[3], peaks[4] = peaks[4], peaks[3]
    assert hq.line_fit(CHARGES, peaks)[3] == pytest.approx(-0.33 * 16)
    negative = [0.33 * q for q in CHARGES]
    negative[0] = -2.7
    _, _, deviation, rise = hq.line_fit(CHARGES, negative)
    assert rise == pytest.approx(-2.7)
    assert deviation > 50


@pytest.mark.parametrize("charges, peaks", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 0.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0]),
    ([1.0, 2.0, 3.0], [1.0, "x", 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
])
def test_line_fit_refuses_bad_input(charges, peaks):
    with pytest.raises(MeasurementError):
        hq.line_fit(charges, peaks)


@pytest.mark.parametrize("height", [0.004, -0.004])
def test_signed_peak_keeps_the_sign(height):
    time = np.linspace(0, 250e-9, 2501)
    value = 0.3 + event(time, 20e-9, height) + 0.001 * (time > 200e-9)
    assert hq.signed_peak(time, value, (5e-9, 18e-9), (20e-9, 250e-9)) == pytest.approx(height, rel=1e-3)


def test_hq_reads_a_falling_energy_output_as_negative(tmp_path, capsys):
    tables(tmp_path)
    path = tmp_path / "hq_50.txt"
    time, energy, anode = np.loadtxt(path, skiprows=1, unpack=True)
    write(path, ["time", "energy", "anode"], [time, 0.02 - (energy - 0.01), anode])
    bench.hq(tmp_path)
    result = figures(capsys)
    assert result["energy_50_mv"] == pytest.approx(-0.33 * 8, rel=1e-2)
    assert result["min_rise_mv"] < 0


# ---------------------------------------------------------------------------
# settling and excursion
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    time = np.linspace(0, 600e-9, 6001)
    value = 0.2 + sign * 0.05 * np.exp(-(time - 100e-9) / 100e-9) * (time >= 100e-9)
    settle = hq.settle_time(time, value, 0.2, 5e-3, 100e-9, 590e-9)
    assert settle == pytest.approx(100e-9 * math.log(10), rel=2e-3)


def test_settle_time_zero_when_it_never_leaves():
    time = np.linspace(0, 1e-6, 101)
    assert hq.settle_time(time, 0.1 + 1e-3 * np.sin(time * 1e7), 0.1, 5e-3, 0, 1e-6) == 0.0


def test_settle_time_fails_when_still_out():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        hq.settle_time(time, 0.1 + time * 1e5, 0.1, 5e-3, 0, 1e-6)


@pytest.mark.parametrize("first, second", [(0.08, -0.03), (-0.03, 0.08)])
def test_excursion_picks_the_larger_either_sign(first, second):
    time = np.linspace(0, 100e-9, 1001)
    value = 0.55 + first * (np.abs(time - 30e-9) < 1e-9) + second * (np.abs(time - 60e-9) < 1e-9)
    assert hq.excursion(time, value, 0.55, 10e-9, 90e-9) == pytest.approx(0.08, abs=1e-9)


# ---------------------------------------------------------------------------
# the bench's figures from written tables
# ---------------------------------------------------------------------------
def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def event(time, onset, height, tau=80e-9):
    """A pulse of the given peak, a fast rise and a slow fall."""
    shape = np.where(time >= onset, (1 - np.exp(-(time - onset) / 5e-9)) * np.exp(-(time - onset) / tau), 0)
    return height * shape / shape.max()


def spe(time, onset, height):
    return event(time, onset, height, tau=10e-9)


def tables(folder, gain=0.33, spe_after=0.090, shift=0.0):
    time = np.linspace(0, 250e-9, 2501)
    for photoelectrons in bench.HQ_PHOTOELECTRONS:
        energy = 0.010 + event(time, bench.HQ_EVENT, 1e-3 * gain * 0.16 * photoelectrons)
        anode = 0.55 + event(time, bench.HQ_EVENT, 1e-3 * photoelectrons / 100, tau=10e-9)
        write(folder / f"hq_{photoelectrons}.txt", ["time", "energy", "anode"], [time, energy, anode])

    time = np.linspace(0, 700e-9, 14001)
    energy = 0.010 + event(time, bench.HQ_LAST_EVENT, 1e-3 * gain * 0.16 * 3000)
    anode = 0.55 + event(time, bench.HQ_LAST_EVENT, 0.040, tau=10e-9)
    vdiff = (0.002 + spe(time, bench.HQ_REFERENCE, 0.090)
             + event(time, bench.HQ_LAST_EVENT, 0.5, tau=30e-9)
             + shift * (time > 450e-9) + spe(time, bench.HQ_SPE, spe_after))
    power = np.full_like(time, 14.0e-3)
    write(folder / "hq_3000.txt", ["time", "vdiff", "energy", "anode", "power"],
          [time, vdiff, energy, anode, power])

    time = np.linspace(0, 100e-9, 1001)
    write(folder / "hq_on.txt", ["time", "vdiff"], [time, 0.002 + spe(time, bench.HQ_REFERENCE, 0.088)])
    write(folder / "hq_off.txt", ["time", "vdiff", "power"],
          [time, 0.002 + spe(time, bench.HQ_REFERENCE, 0.085), np.full_like(time, 12.5e-3)])


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in capsys.readouterr().out.splitlines()}


def test_hq_figures_of_known_tables(tmp_path, capsys):
    tables(tmp_path, spe_after=0.081, shift=0.003)
    bench.hq(tmp_path)
    result = figures(capsys)
    assert result["gain_mv_pc"] == pytest.approx(0.33, rel=1e-3)
    assert result["energy_3000_mv"] == pytest.approx(0.33 * 480, rel=1e-3)
    assert result["linearity_pct"] == pytest.approx(0, abs=0.1)
    assert result["anode_mv"] == pytest.approx(40, rel=1e-2)
    assert result["recovery_peak_pct"] == pytest.approx(10, abs=0.5)
    assert result["recovery_shift_mv"] == pytest.approx(3, abs=0.2)
    assert result["power_mw"] == pytest.approx(14.0)
    assert result["power_off_mw"] == pytest.approx(12.5)
    assert result["spe_on_mv"] == pytest.approx(88, rel=1e-2)
    assert result["spe_off_mv"] == pytest.approx(85, rel=1e-2)
    # the event's 500 mV peak falls with 30 ns, so it is within 5 mV after 152.5 ns
    time = np.linspace(0, 1e-6, 200001)
    shape = (1 - np.exp(-time / 5e-9)) * np.exp(-time / 30e-9)
    assert result["settle_ns"] == pytest.approx(30 * math.log(100 / shape.max()), abs=1)


def test_hq_fails_on_a_missing_event(tmp_path, capsys):
    tables(tmp_path)
    (tmp_path / "hq_150.txt").unlink()
    with pytest.raises(MeasurementError):
        bench.hq(tmp_path)


def test_hq_fails_on_a_garbled_table(tmp_path, capsys):
    tables(tmp_path)
    path = tmp_path / "hq_3000.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError):
        bench.hq(tmp_path)
