# ---------------------------------------------------------------------------
# test_logic.py : expected codes and checks of the logic bench
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ennlux_meas import logic
from ennlux_meas.io import MeasurementError

SUPPLY = 1.8
STEP   = 0.5e-9
EDGE0  = 0.1e-6

# binary weights of 1 mV an LSB and hardly any compression
IDEAL = {f"dac_w{bit}": -1e-3 * 2 ** bit for bit in range(6)}
IDEAL.update(voff=0.0, dac_shift=0.5e-3, vsat=10.0, vcomp_off=0.0)


def ideal(**changes):
    return dict(IDEAL, **changes)


# ---------------------------------------------------------------------------
# Static model
# ---------------------------------------------------------------------------
def test_static_output_known_answer():
    parameters = ideal(voff=3e-3)
    assert logic.static_output(parameters, 32, True) == pytest.approx(3e-3, rel=1e-6)
    assert logic.static_output(parameters, 32, False) == pytest.approx(3.5e-3, rel=1e-6)
    # a higher code lowers the output
    assert logic.static_output(parameters, 35, True) == pytest.approx(0.0, abs=1e-9)
    assert logic.static_output(parameters, 0, True) == pytest.approx(35e-3, rel=1e-4)


def test_static_output_compresses():
    parameters = ideal(voff=0.2, vsat=0.4)
    assert logic.static_output(parameters, 32, True) == pytest.approx(0.4 * math.tanh(0.5))


@pytest.mark.parametrize("voff_mv, searched, best", [
    (5.2, 37, 37),
    (5.7, 38, 38),
    (-5.2, 27, 27),
    (-5.7, 26, 26),
    (40.0, 63, 63),
    (-40.0, 0, 0),
])
def test_searched_and_best_code_half_lsb_shift(voff_mv, searched, best):
    parameters = ideal(voff=voff_mv * 1e-3)
    assert logic.searched_code(parameters) == searched
    assert logic.best_code(parameters) == best


def test_searched_code_with_a_larger_shift_rounds_up_early():
    parameters = ideal(voff=5.4e-3, dac_shift=0.7e-3)
    assert logic.searched_code(parameters) == 38
    assert logic.best_code(parameters) == 37


def test_trip_point_moves_the_code():
    assert logic.searched_code(ideal(voff=5.2e-3, vcomp_off=2e-3)) == 35
    assert logic.searched_code(ideal(voff=5.2e-3, vcomp_off=-2e-3)) == 39


def test_closest_trial_known_answer():
    # trials 32, 48, 40, 36, 38, 37 give 5.7, -10.3, -2.3, 1.7, -0.3, 0.7 mV
    assert logic.closest_trial(ideal(voff=5.2e-3)) == pytest.approx(0.3e-3, rel=1e-6)
    assert logic.closest_trial(ideal(voff=5.2e-3, vcomp_off=1.6e-3)) == pytest.approx(0.1e-3, rel=1e-5)


def test_best_code_takes_the_lower_on_a_tie():
    assert logic.best_code(ideal(voff=5.5e-3)) == 37


@pytest.mark.parametrize("code, position", [(32, 0.25), (32, -0.25), (17, 0.4), (63, -0.3)])
def test_decision_offset_known_answer(code, position):
    parameters = ideal(vsat=0.4, vcomp_off=1e-3)
    voff = logic.decision_offset(parameters, code, position)
    output = logic.static_output(dict(parameters, voff=voff), code, False)
    assert output == pytest.approx(1e-3 + position * 1e-3, abs=1e-12)


@pytest.mark.parametrize("parameters, code", [
    ({key: value for key, value in IDEAL.items() if key != "dac_shift"}, 32),
    (ideal(voff=float("nan")), 32),
    (ideal(voff="a"), 32),
    (ideal(dac_w3=1e-3), 32),
    (ideal(vsat=0.0), 32),
    (IDEAL, 64),
    (IDEAL, -1),
    (IDEAL, 3.0),
])
def test_static_output_garbled_fails(parameters, code):
    with pytest.raises(MeasurementError):
        logic.static_output(parameters, code, True)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def trajectory(final, release=0.21e-6, stop=2.3e-6, late_comp_en=False, done_at=None):
    """Ideal logic waveforms of a search that ends on final."""
    time = np.arange(0.0, stop, STEP)
    clock_index = np.floor((time - EDGE0) / 10e-9).astype(int)
    clk = np.where((time >= EDGE0) & (clock_index % 2 == 0), SUPPLY, 0.0)
    first = 0.84e-6
    code = np.full(time.size, 32)
    comp_en = np.zeros(time.size)
    done = np.zeros(time.size)
    value = 0
    for position, bit in enumerate(reversed(range(6))):
        start = first + position * 200e-9
        trial = value | (1 << bit)
        code[time >= start] = trial
        for arm in (2, 5, 8):
            window = (time >= start + arm * 20e-9 + 1e-9) & (time < start + (arm + 1) * 20e-9 + 1e-9)
            comp_en[window] = SUPPLY
        value = trial if (final >> bit) & 1 else value
    end = first + 1.2e-6 if done_at is None else done_at
    code[time >= first + 1.2e-6 + 1e-9] = final
    done[time >= end + 1e-9] = SUPPLY
    if late_comp_en:
        comp_en[(time > end + 50e-9) & (time < end + 70e-9)] = SUPPLY
    rst_n = np.where(time >= release, SUPPLY, 0.0)
    columns = {"supply": np.full(time.size, SUPPLY), "comp": np.zeros(time.size), "clk": clk,
               "rst_n": rst_n, "done": done, "comp_en": comp_en}
    for bit in range(6):
        columns[f"d{bit}"] = np.where((code >> bit) & 1, SUPPLY, 0.0)
    return time, columns


def write_run(path, time, columns):
    names = ["time"] + logic.COLUMNS
    rows = [" ".join(names)]
    for index in range(time.size):
        rows.append(" ".join(f"{time[index]:.6e}" if name == "time" else f"{columns[name][index]:.4g}"
                             for name in names))
    path.write_text("\n".join(rows) + "\n")
    return path


def judged(tmp_path, expected, best, **changes):
    run = logic.Run(write_run(tmp_path / "logic.txt", *trajectory(**changes)))
    checks = logic.Checks("case")
    logic.check_search(checks, run, 0.21e-6, expected, best)
    return {name: passed for name, passed, _ in checks.results}


def test_run_reads_edges_and_codes(tmp_path):
    run = logic.Run(write_run(tmp_path / "logic.txt", *trajectory(final=37)))
    assert run.edges[0] == pytest.approx(EDGE0, abs=STEP)
    assert np.diff(run.edges).mean() == pytest.approx(20e-9, rel=1e-3)
    assert run.code_at(0.5e-6) == 32
    assert run.code_at(2.2e-6) == 37


def test_check_search_passes_a_good_search(tmp_path):
    results = judged(tmp_path, 37, 37, final=37)
    assert all(results.values()), results


def test_check_search_catches_a_wrong_code(tmp_path):
    results = judged(tmp_path, 37, 37, final=39)
    assert not results["searched code"]
    assert not results["within 1 LSB of best"]
    assert results["firings"]


def test_check_search_catches_a_late_end_and_a_firing_after_done(tmp_path):
    results = judged(tmp_path, 37, 37, final=37, done_at=0.84e-6 + 66 * 20e-9, late_comp_en=True)
    assert not results["search clocks"]
    assert not results["comp_en low with done high"]


def test_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.Run(tmp_path / "missing.txt")

    time, columns = trajectory(final=37)
    path = write_run(tmp_path / "logic.txt", time, columns)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("comp_en", "comp_on")] + lines[1:]))
    with pytest.raises(MeasurementError):
        logic.Run(path)

    path.write_text("time " + " ".join(logic.COLUMNS) + "\n0 " + " ".join(["1.8"] * 12) + "\n")
    with pytest.raises(MeasurementError):
        logic.Run(path)


def test_sample_instants_known_answer():
    assert logic.sample_instants(0.84e-6, 5) == pytest.approx([0.92e-6, 0.98e-6, 1.04e-6])
    assert logic.sample_instants(0.84e-6, 0) == pytest.approx([1.92e-6, 1.98e-6, 2.04e-6])


# ---------------------------------------------------------------------------
# Summaries
# ---------------------------------------------------------------------------
SUMMARY = """offset_a               pass  searched code  code 3, expected 3
offset_a               FAIL  search clocks  66 clocks
offset_b               FAIL  searched code  code 4, expected 3
offset_b               pass  firings  18 comp_en rises
"""


def test_count_failures_known_answer():
    assert logic.count_failures(SUMMARY, ["offset_a", "offset_b"]) == 2
    assert logic.count_failures(SUMMARY.replace("FAIL", "pass"), ["offset_b", "offset_a"]) == 0


def test_count_failures_missing_case_fails():
    with pytest.raises(MeasurementError):
        logic.count_failures(SUMMARY, ["offset_a", "offset_c"])
    with pytest.raises(MeasurementError):
        logic.count_failures("", ["offset_a"])


def test_reset_counts_known_answer():
    text = "reset_samples = 6719\nunknown_outputs = 8\nfinished\n"
    assert logic.reset_counts(text, 6000) == (6719, 8)


@pytest.mark.parametrize("text", [
    "",
    "reset_samples = 6719\n",
    "unknown_outputs = 0\n",
    "reset_samples = 12\nunknown_outputs = 0\n",
    "reset_samples = 6719\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "reset_samples = 6719\nunknown_outputs = x\n",
])
def test_reset_counts_garbled_fails(text):
    with pytest.raises(MeasurementError):
        logic.reset_counts(text, 6000)
