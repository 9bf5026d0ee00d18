# ---------------------------------------------------------------------------
# test_model.py : fit of the channel model to block runs
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ennlux_meas import model
from ennlux_meas.io import MeasurementError

FREQUENCY = np.logspace(5, 10, 101)
VCTRL     = np.linspace(0.8, 1.8, 21)


# Gain against Vctrl

def test_gain_curve_is_recovered():
    truth = (23.0, 0.28, 15.0, 1.46, 0.047)
    fitted, worst = model.fit_gain(VCTRL, model.gain_db(VCTRL, *truth))
    assert worst < 0.01
    assert fitted["gain_von"] == pytest.approx(1.46, abs=0.005)
    assert fitted["gain_max_db"] == pytest.approx(23.0, abs=0.2)


def test_gain_points_in_any_order_give_the_same_curve():
    truth = (20.0, 0.4, 10.0, 1.3, 0.06)
    gain = model.gain_db(VCTRL, *truth)
    forward, _ = model.fit_gain(VCTRL, gain)
    backward, _ = model.fit_gain(VCTRL[::-1], gain[::-1])
    assert forward["gain_von"] == pytest.approx(backward["gain_von"], abs=1e-6)


def test_flat_or_garbled_gain_fails():
    with pytest.raises(MeasurementError):
        model.fit_gain(VCTRL, np.full(VCTRL.size, 18.0))
    gain = model.gain_db(VCTRL, 23.0, 0.28, 15.0, 1.46, 0.047)
    gain[4] = math.nan
    with pytest.raises(MeasurementError):
        model.fit_gain(VCTRL, gain)


# Cascade poles

@pytest.mark.parametrize("fp1, fp2", [(300e6, 900e6), (900e6, 300e6), (600e6, 650e6)])
def test_two_poles_are_recovered_in_order(fp1, fp2):
    response = 8.0 * model.two_poles(FREQUENCY, fp1, fp2)
    gain, low, high = model.fit_poles(FREQUENCY, response)
    assert gain == pytest.approx(8.0, rel=1e-3)
    assert low == pytest.approx(min(fp1, fp2), rel=0.02)
    assert high == pytest.approx(max(fp1, fp2), rel=0.02)


def test_inverted_cascade_fails():
    with pytest.raises(MeasurementError):
        model.fit_poles(FREQUENCY, -8.0 * model.two_poles(FREQUENCY, 300e6, 900e6))


def test_cascade_that_never_falls_fails():
    with pytest.raises(MeasurementError):
        model.fit_poles(FREQUENCY, 8.0 * model.two_poles(FREQUENCY, 1e12, 2e12))


# Buffer

BUFFER = {"rin": 4.9, "rin_hf": 71.0, "lin": 49e-9, "cin": 6.5e-12}


def test_buffer_input_is_recovered():
    _, whole = model.buffer_admittance(FREQUENCY, **BUFFER)
    fitted = model.fit_buffer_input(FREQUENCY, 1 / whole)
    for name, value in BUFFER.items():
        assert fitted[name] == pytest.approx(value, rel=0.01)


def test_buffer_input_without_a_loop_fails():
    with pytest.raises(MeasurementError):
        model.fit_buffer_input(FREQUENCY, np.full(FREQUENCY.size, 25.0 + 0j))


def test_buffer_transfer_is_recovered():
    device, whole = model.buffer_admittance(FREQUENCY, **BUFFER)
    total = (1430.0 * device / whole * 8.0 * model.two_poles(FREQUENCY, 700e6, 700e6)
             * model.buffer_roll_off(FREQUENCY, 270e6, 0.6))
    fitted = model.fit_buffer_transfer(FREQUENCY, total, BUFFER, 8.0, 700e6, 700e6)
    assert fitted["rt"] == pytest.approx(1430.0, rel=0.01)
    assert fitted["fb"] == pytest.approx(270e6, rel=0.01)
    assert fitted["qb"] == pytest.approx(0.6, rel=0.01)


def test_inverted_buffer_transfer_fails():
    device, whole = model.buffer_admittance(FREQUENCY, **BUFFER)
    total = -1430.0 * device / whole * 8.0 * model.two_poles(FREQUENCY, 700e6, 700e6)
    with pytest.raises(MeasurementError):
        model.fit_buffer_transfer(FREQUENCY, total, BUFFER, 8.0, 700e6, 700e6)


# Compression

def test_compression_is_recovered():
    vin = np.linspace(0, 0.048, 13)
    start = 0.42 * math.atanh(-0.003 / 0.42)
    vout = 0.42 * np.tanh((8.5 * vin + start) / 0.42)
    assert model.fit_compression(vin, vout, 8.5) == pytest.approx(0.42, rel=1e-3)


def test_linear_output_or_falling_sweep_fails():
    vin = np.linspace(0, 0.048, 13)
    with pytest.raises(MeasurementError):
        model.fit_compression(vin, 8.5 * vin, 8.5)
    with pytest.raises(MeasurementError):
        model.fit_compression(vin, -8.5 * vin, 8.5)


def test_linear_equivalent_undoes_the_tanh():
    assert model.linear_equivalent(0.42 * math.tanh(0.1 / 0.42), 0.42) == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        model.linear_equivalent(0.5, 0.42)


# Trim

def code_rows(weights, shift, offset):
    return [offset + weights[bit] for bit in range(5)] + [offset - weights[5] + sum(weights[:5]),
                                                          offset + shift]


def test_dac_steps_keep_their_sign():
    weights = [-6.4e-3 * 2 ** bit for bit in range(6)]
    steps = model.dac_steps(-3e-3, code_rows(weights, 4.4e-3, -3e-3))
    for bit in range(6):
        assert steps[f"dac_w{bit}"] == pytest.approx(weights[bit], abs=1e-9)
    assert steps["dac_shift"] == pytest.approx(4.4e-3, abs=1e-9)


def test_flipped_group_shows_as_a_positive_weight():
    weights = [-6.4e-3, -12.8e-3, -25.6e-3, -51.2e-3, 102.4e-3, -204.8e-3]
    steps = model.dac_steps(0.0, code_rows(weights, 4.4e-3, 0.0))
    assert steps["dac_w4"] == pytest.approx(102.4e-3, abs=1e-9)
    assert steps["dac_w5"] == pytest.approx(-204.8e-3, abs=1e-9)


def test_short_or_garbled_code_rows_fail():
    rows = code_rows([-6.4e-3 * 2 ** bit for bit in range(6)], 4.4e-3, 0.0)
    with pytest.raises(MeasurementError):
        model.dac_steps(0.0, rows[:-1])
    rows[2] = math.nan
    with pytest.raises(MeasurementError):
        model.dac_steps(0.0, rows)


@pytest.mark.parametrize("flipped", [None, 0, 4, 5])
def test_smallest_fall_finds_a_flipped_group(flipped):
    weights = [-6.4e-3 * 2 ** bit for bit in range(6)]
    if flipped is not None:
        weights[flipped] = -weights[flipped]
    steps = {f"dac_w{bit}": weights[bit] for bit in range(6)}
    fall = model.smallest_fall(steps)
    if flipped is None:
        assert fall == pytest.approx(6.4e-3)
    else:
        assert fall < -6e-3


def test_uneven_steps_give_the_worst_fall_in_either_order():
    weights = [-6.0e-3, -13.0e-3, -25.0e-3, -52.0e-3, -100.0e-3, -203.0e-3]
    steps = {f"dac_w{bit}": weights[bit] for bit in range(6)}
    # code 15 to 16: -100 + 96 mV; code 31 to 32: -203 + 196 mV
    assert model.smallest_fall(steps) == pytest.approx(4.0e-3)
    weights[4], weights[5] = -104.0e-3, -196.0e-3
    steps = {f"dac_w{bit}": weights[bit] for bit in range(6)}
    assert model.smallest_fall(steps) == pytest.approx(-4.0e-3)


# Pulse trains

def write_train(path, onsets, tail):
    """Rest at 0.1 V, each pulse a 1 ns step of 0.2 V then tail volts for 50 ns."""
    time = np.arange(0, onsets[-1] + 100e-9, 0.5e-9)
    vdiff = np.full(time.size, 0.1)
    for onset in onsets:
        vdiff[(time >= onset) & (time < onset + 1e-9)] += 0.2
        vdiff[(time >= onset + 1e-9) & (time < onset + 51e-9)] += tail
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, vdiff))
    path.write_text("time vdiff\n" + rows + "\n")


@pytest.mark.parametrize("tail", [0.008, -0.008])
def test_train_baselines_see_a_pulse_on_a_tail(tmp_path, tail):
    onsets = [1e-6, 1.02e-6, 1.5e-6, 2e-6]
    write_train(tmp_path / "train.txt", onsets, tail)
    time, vdiff = model.read_train(tmp_path / "train.txt")
    figures = model.train_baselines(time, vdiff, onsets, (0.5e-6, 0.9e-6), 0.005)
    assert figures["shift"] == pytest.approx(tail / 4, abs=1e-6)
    assert figures["worst"] == pytest.approx(tail, abs=1e-6)
    assert figures["piled"] == pytest.approx(0.25)


def test_garbled_train_fails(tmp_path):
    write_train(tmp_path / "train.txt", [1e-6, 2e-6], 0.0)
    path = tmp_path / "train.txt"
    path.write_text(path.read_text().replace("1.000000000e-01", "nan", 1))
    with pytest.raises(MeasurementError):
        model.read_train(path)
    with pytest.raises(MeasurementError):
        model.read_train(tmp_path / "missing.txt")


# Card and run folder

def test_card_lists_every_parameter(tmp_path):
    parameters = {name: 1.0 for name, _, _ in model.CARD}
    model.write_card(tmp_path / "card.spice", parameters)
    text = (tmp_path / "card.spice").read_text()
    assert text.startswith(".model ennlux_fit ennlux_channel")
    assert all(f"+ {name} " in text for name, _, _ in model.CARD)
    del parameters["rt"]
    with pytest.raises(MeasurementError):
        model.write_card(tmp_path / "card.spice", parameters)


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.fit_folder(tmp_path)
