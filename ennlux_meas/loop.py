# ---------------------------------------------------------------------------
# loop.py : regulation loop gain and phase margin, Tian probe
# ---------------------------------------------------------------------------
import cmath
import math
import os
import sys
from pathlib import Path

from ennlux_meas.io import MeasurementError, print_figure, read_wrdata

COLUMNS = ["frequency", "vb_re", "vb_im", "ip_re", "ip_im"]


def tian_loop_gain(vb_voltage, ip_voltage, vb_current, ip_current):
    """Loop gain from the two Tian runs at one frequency.

    The probe is a zero-volt source from the forward node b (its positive
    end) to the return node a, and a current source into b. Arguments are
    V(b) and the probe current with a unit voltage injected (first run),
    then with a unit current injected (second run).
    """
    denominator = 2 * (ip_voltage * vb_current - vb_voltage * ip_current) + vb_voltage + ip_current
    if denominator == 0 or denominator == 1:
        raise MeasurementError("Tian probe data give no finite loop gain")
    return -1 / (1 - 1 / denominator)


def read_run(path):
    table = read_wrdata(path, COLUMNS)
    vb = [complex(re, im) for re, im in zip(table["vb_re"], table["vb_im"])]
    ip = [complex(re, im) for re, im in zip(table["ip_re"], table["ip_im"])]
    return table["frequency"], vb, ip


def loop_gain(voltage_path, current_path):
    """Return (frequencies, complex loop gain) from the two run files."""
    frequency, vb_voltage, ip_voltage = read_run(voltage_path)
    frequency_current, vb_current, ip_current = read_run(current_path)
    if len(frequency) != len(frequency_current) or any(
        not math.isclose(f1, f2, rel_tol=1e-6) for f1, f2 in zip(frequency, frequency_current)
    ):
        raise MeasurementError(f"{voltage_path} and {current_path} differ in frequency points")
    gain = [tian_loop_gain(*values) for values in zip(vb_voltage, ip_voltage, vb_current, ip_current)]
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |T| going down.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has T near a positive real number.
    """
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise MeasurementError("loop gain needs at least two points")
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")

    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)

    for index in range(1, len(gain)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            # interpolate in log magnitude against log frequency
            upper = math.log(magnitude[index - 1])
            lower = math.log(magnitude[index])
            share = upper / (upper - lower)
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossing = math.exp(
                math.log(frequency[index - 1])
                + share * (math.log(frequency[index]) - math.log(frequency[index - 1]))
            )
            return 180 + crossing_phase, crossing
    raise MeasurementError("loop gain never falls through unity")


def input_resistance(path, at_frequency=1e6):
    """Magnitude of the input impedance at at_frequency, interpolated."""
    table = read_wrdata(path, ["frequency", "zin_re", "zin_im"])
    frequency = table["frequency"]
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= at_frequency <= frequency[index]:
            share = (at_frequency - frequency[index - 1]) / (frequency[index] - frequency[index - 1])
            lower = abs(complex(table["zin_re"][index - 1], table["zin_im"][index - 1]))
            upper = abs(complex(table["zin_re"][index], table["zin_im"][index]))
            return lower + share * (upper - lower)
    raise MeasurementError(f"{path}: {at_frequency:g} Hz is outside the sweep")


def print_loop(folder, stem, suffix):
    """Margin, crossing and DC gain of one probe's pair of files."""
    frequency, gain = loop_gain(folder / f"{stem}_v.dat", folder / f"{stem}_i.dat")
    margin, crossing = phase_margin(frequency, gain)
    print_figure(f"pm{suffix}_deg", margin)
    print_figure(f"unity{suffix}_mhz", crossing / 1e6)
    print_figure(f"dc_gain{suffix}", abs(gain[0]))


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv == ["hq"]:
            print_loop(folder, "hq_loop", "")
            return 0
        if argv:
            raise MeasurementError(f"unknown loop {' '.join(argv)}")
        for side in ("signal", "dummy"):
            print_loop(folder, f"loop_{side}", f"_{side}")
        print_figure("rin_ohm", input_resistance(folder / "loop_input.dat"))
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
