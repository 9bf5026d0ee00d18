# ---------------------------------------------------------------------------
# test_loop.py : loop gain and phase margin from Tian probe runs
# ---------------------------------------------------------------------------
import cmath
import math
from pathlib import Path

import pytest

from ennlux_meas.io import MeasurementError
from ennlux_meas import loop

CASES = Path(__file__).parent / "cases"


def two_pole_loop(margin_deg, low_ratio):
    """Two-pole loop with an exact phase margin at 10 MHz.

    low_ratio is the crossing frequency over the low pole. The high pole
    and the DC gain then follow from the phase and magnitude conditions.
    """
    crossing = 10e6
    lag = math.radians(180 - margin_deg)
    high_ratio = math.tan(lag - math.atan(low_ratio))
    dc_gain = math.sqrt((1 + low_ratio**2) * (1 + high_ratio**2))
    low_pole = crossing / low_ratio
    high_pole = crossing / high_ratio

    def gain(frequency):
        return dc_gain / ((1 + 1j * frequency / low_pole) * (1 + 1j * frequency / high_pole))

    return gain, dc_gain, crossing


def probe_runs(gain, frequency, source_impedance, load_impedance):
    """Probe readings for a unilateral loop: a driver with gain A behind
    source_impedance returns to node a, node b sees load_impedance."""
    forward = gain * (source_impedance + load_impedance) / load_impedance
    denominator = 1 + forward + source_impedance / load_impedance
    vb_voltage = 1 / denominator
    ip_voltage = -vb_voltage / load_impedance
    vb_current = source_impedance / denominator
    ip_current = 1 - vb_current / load_impedance
    return vb_voltage, ip_voltage, vb_current, ip_current


def write_runs(stem, gain, source_impedance=2e3, load_impedance=lambda f: 1 / (1j * 2 * math.pi * f * 1e-12)):
    frequencies = [10 ** (3 + step / 20) for step in range(0, 141)]
    rows = {"v": [], "i": []}
    for frequency in frequencies:
        zb = load_impedance(frequency)
        vb1, ip1, vb2, ip2 = probe_runs(gain(frequency), frequency, source_impedance, zb)
        rows["v"].append((frequency, vb1, ip1))
        rows["i"].append((frequency, vb2, ip2))
    paths = {}
    for run, table in rows.items():
        path = CASES / f"{stem}_{run}.dat"
        lines = [" frequency      vb_re          vb_im          ip_re          ip_im"]
        for frequency, vb, ip in table:
            lines.append(f" {frequency:.8e} {vb.real:.8e} {vb.imag:.8e} {ip.real:.8e} {ip.imag:.8e}")
        path.write_text("\n".join(lines) + "\n")
        paths[run] = path
    return paths["v"], paths["i"]


# Tian formula

def test_tian_recovers_loop_gain_with_loading():
    for value in (50 + 0j, 3 - 4j, -0.2 + 0.7j):
        for za, zb in ((1e3, 5e3), (5e3, 1e3), (200 - 300j, 40 + 900j)):
            readings = probe_runs(value, 1e6, za, zb)
            assert loop.tian_loop_gain(*readings) == pytest.approx(value, rel=1e-9)


def test_tian_rejects_degenerate_readings():
    for readings in ((0, 0, 0, 0), (1, 0, 0, 0)):
        with pytest.raises(MeasurementError):
            loop.tian_loop_gain(*readings)


# Phase margin

@pytest.mark.parametrize("margin, low_ratio", [(45, 99.0), (60, 1.0), (75, 30.0)])
def test_phase_margin_of_two_pole_loop(margin, low_ratio):
    gain, _, crossing = two_pole_loop(margin, low_ratio)
    frequencies = [10 ** (3 + step / 40) for step in range(0, 281)]
    measured, found = loop.phase_margin(frequencies, [gain(f) for f in frequencies])
    assert measured == pytest.approx(margin, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.01)


def test_phase_margin_beyond_180_degrees_of_lag():
    # three equal poles cross with 225 degrees of lag, a margin of -45
    crossing = 10e6
    pole = crossing / math.tan(math.radians(75))
    dc_gain = (1 + (crossing / pole) ** 2) ** 1.5

    def gain(frequency):
        return dc_gain / (1 + 1j * frequency / pole) ** 3

    frequencies = [10 ** (3 + step / 40) for step in range(0, 281)]
    measured, _ = loop.phase_margin(frequencies, [gain(f) for f in frequencies])
    assert measured == pytest.approx(-45, abs=0.5)


def test_phase_margin_needs_a_crossing():
    gain, _, _ = two_pole_loop(45, 99.0)
    frequencies = [10 ** (3 + step / 40) for step in range(0, 281)]
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequencies, [0.5 * gain(f) / gain(1e3) for f in frequencies])
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequencies[:100], [gain(f) for f in frequencies[:100]])


# Files

def test_loop_gain_from_files():
    gain, dc_gain, _ = two_pole_loop(45, 99.0)
    voltage, current = write_runs("loop_two_pole", gain)
    frequencies, measured = loop.loop_gain(voltage, current)
    assert abs(measured[0]) == pytest.approx(dc_gain, rel=1e-3)
    margin, _ = loop.phase_margin(frequencies, measured)
    assert margin == pytest.approx(45, abs=0.5)


def test_swapped_runs_do_not_give_the_margin():
    gain, _, _ = two_pole_loop(45, 99.0)
    voltage, current = write_runs("loop_two_pole", gain)
    try:
        frequencies, measured = loop.loop_gain(current, voltage)
        margin, _ = loop.phase_margin(frequencies, measured)
    except MeasurementError:
        return
    assert abs(margin - 45) > 5


def test_missing_run_file():
    with pytest.raises(MeasurementError):
        loop.loop_gain(CASES / "loop_absent_v.dat", CASES / "loop_absent_i.dat")


def test_garbled_run_file():
    gain, _, _ = two_pole_loop(45, 99.0)
    voltage, _ = write_runs("loop_two_pole", gain)
    garbled = CASES / "loop_garbled_i.dat"
    lines = voltage.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        loop.loop_gain(voltage, garbled)


def test_run_files_on_different_grids():
    gain, _, _ = two_pole_loop(45, 99.0)
    voltage, _ = write_runs("loop_two_pole", gain)
    short = CASES / "loop_short_i.dat"
    short.write_text("\n".join(voltage.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(MeasurementError):
        loop.loop_gain(voltage, short)


# Input resistance

def write_input(path, resistance):
    lines = [" frequency      zin_re         zin_im"]
    for step in range(0, 41):
        frequency = 10 ** (5 + step / 20)
        lines.append(f" {frequency:.8e} {resistance:.8e} {-resistance * frequency / 1e8:.8e}")
    path.write_text("\n".join(lines) + "\n")


def test_input_resistance_at_one_megahertz():
    path = CASES / "loop_input_case.dat"
    write_input(path, 20.0)
    assert loop.input_resistance(path) == pytest.approx(20.0 * math.hypot(1, 0.01), rel=1e-6)
    with pytest.raises(MeasurementError):
        loop.input_resistance(path, at_frequency=1e9)


# Post script

def test_main_prints_both_margins(monkeypatch, capsys):
    folder = CASES / "loop_run"
    folder.mkdir(exist_ok=True)
    signal, _, _ = two_pole_loop(60, 1.0)
    dummy, _, _ = two_pole_loop(45, 99.0)
    for side, gain in (("signal", signal), ("dummy", dummy)):
        voltage, current = write_runs(f"loop_run/loop_{side}", gain)
    write_input(folder / "loop_input.dat", 5.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert loop.main([]) == 0
    figures = dict(
        (name.strip(), float(value)) for name, value in
        (line.split("=") for line in capsys.readouterr().out.splitlines())
    )
    assert figures["pm_signal_deg"] == pytest.approx(60, abs=0.5)
    assert figures["pm_dummy_deg"] == pytest.approx(45, abs=0.5)
    assert figures["rin_ohm"] == pytest.approx(5.0, rel=1e-3)


def test_main_fails_without_files(monkeypatch):
    folder = CASES / "loop_empty"
    folder.mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert loop.main([]) == 1
    assert loop.main(["hq"]) == 1


def test_main_prints_the_overflow_margin(monkeypatch, capsys):
    folder = CASES / "hq_loop_run"
    folder.mkdir(exist_ok=True)
    gain, _, _ = two_pole_loop(62, 3.0)
    write_runs("hq_loop_run/hq_loop", gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert loop.main(["hq"]) == 0
    figures = dict(
        (name.strip(), float(value)) for name, value in
        (line.split("=") for line in capsys.readouterr().out.splitlines())
    )
    assert figures["pm_deg"] == pytest.approx(62, abs=0.5)
    assert "pm_signal_deg" not in figures


def test_main_refuses_an_unknown_loop(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert loop.main(["sink"]) == 1
