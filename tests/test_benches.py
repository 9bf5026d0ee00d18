# ---------------------------------------------------------------------------
# test_benches.py : psrr and recovery figures from run folders
# ---------------------------------------------------------------------------
import pytest

from ennlux_meas import __main__ as figures
from ennlux_meas.io import MeasurementError

def printed(capsys):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in capsys.readouterr().out.splitlines()))


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Supply rejection

def test_psrr_prints_the_peak_and_its_frequency(tmp_path, capsys):
    frequency = [10 ** (5 + step / 20) for step in range(81)]
    gain = [0.07 / abs(1 + 2j * (f / 3.1623e6 - 3.1623e6 / f)) for f in frequency]
    write_table(tmp_path / "psrr.txt", ["frequency", "gain"], zip(frequency, gain))
    figures.psrr(tmp_path)
    result = printed(capsys)
    assert result["gain_max"] == pytest.approx(0.07, rel=1e-3)
    assert result["gain_max_mhz"] == pytest.approx(3.1623, rel=1e-3)


def test_psrr_without_its_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        figures.psrr(tmp_path)


# Large-event recovery

def recovery_record(shift, spe):
    """Rest at 0.2 V, a 100-photoelectron pulse, a tail of shift volts, then an SPE."""
    rows = []
    for index in range(4500):
        t = index * 0.1e-9
        value = 0.2
        if 100e-9 <= t < 180e-9:
            value += 1.0
        if t >= 180e-9:
            value += shift
        if 300e-9 <= t < 306e-9:
            value += spe * (1 - abs(t - 303e-9) / 3e-9)
        rows.append((t, value))
    return rows


@pytest.mark.parametrize("shift", [0.050, -0.004])
def test_recovery_prints_magnitude_sign_and_spe(tmp_path, capsys, shift):
    write_table(tmp_path / "recovery.txt", ["time", "vdiff"], recovery_record(shift, 0.1))
    figures.recovery(tmp_path)
    result = printed(capsys)
    assert result["shift_mv"] == pytest.approx(abs(shift) * 1e3, rel=1e-6)
    assert result["shift_signed_mv"] == pytest.approx(shift * 1e3, rel=1e-6)
    assert result["spe_peak_mv"] == pytest.approx(100, rel=1e-3)


def test_recovery_short_record_fails(tmp_path):
    write_table(tmp_path / "recovery.txt", ["time", "vdiff"], recovery_record(0.0, 0.1)[:2500])
    with pytest.raises(MeasurementError):
        figures.recovery(tmp_path)


def test_recovery_garbled_table_fails(tmp_path):
    path = tmp_path / "recovery.txt"
    write_table(path, ["time", "vdiff"], recovery_record(0.0, 0.1))
    path.write_text(path.read_text().replace("2.000000000e-01", "nan", 1))
    with pytest.raises(MeasurementError):
        figures.recovery(tmp_path)
