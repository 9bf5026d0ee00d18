# ---------------------------------------------------------------------------
# test_plots.py : reading a run for the datasheet plots
# ---------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from ennlux_meas.io import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


def write_table(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def trim_rows(corners=plots.CORNERS):
    """Two samples a corner, sample 2 first so that the reader must sort,
    and the untrimmed sigma as signoff writes it."""
    lines = []
    for index, corner in enumerate(corners):
        lines.append(f"trim_offset,{corner} sample 2,{2.0 + index},mV,schematic\n")
        lines.append(f"trim_offset,{corner} sample 1,{1.0 + index},mV,schematic\n")
        lines.append(f'untrimmed_offset,"{corner}, sigma of 2 samples",28.3,mV,schematic\n')
    return lines


def trim_logs(run, corners=plots.CORNERS):
    """What the trim bench printed: untrimmed 30 + index mV in sample 1 and
    -10 - index mV in sample 2."""
    for index, corner in enumerate(corners):
        for sample, untrimmed in ((1, 30.0 + index), (2, -10.0 - index)):
            folder = run / "spec" / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(
                f"searched_code = 33\noffset_mv = 1.5\nuntrimmed_mv = {untrimmed}\nsettle_clocks = 50\n")


def fake_run(folder, skip=None):
    """A run folder as signoff sim writes it, with small known tables."""
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        HEADER + "spe_peak,tt,204.6,mV,schematic\n" + "".join(trim_rows()))
    trim_logs(folder)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "ennlux_core.spice").write_text("* ennlux_core, extracted by Magic\n")
    (folder / "netlists" / "ennlux_rcg.schematic.spice").write_text("* ennlux_rcg\n")
    frequency = [10 ** (5 + step / 10) for step in range(41)]
    for corner in plots.CORNERS:
        tables = {
            "spe": ("spe.txt", ["time", "vdiff"],
                    [(t * 1e-9, 0.2 * math.exp(-((t - 55) / 5) ** 2)) for t in range(0, 150)]),
            "cascade": ("cascade.txt", ["frequency", "gain"],
                        [(f, 8.0 / abs(1 + 1j * f / 4e8)) for f in frequency]),
            "gain": ("gain.txt", ["frequency", "vctrl_v", "gain_db"],
                     [(1e7, 0.8 + 0.05 * step, -17.0 + 1.6 * step) for step in range(21)]),
            "psrr": ("psrr.txt", ["frequency", "gain", "anode", "sides"],
                     [(f, 4.0 / abs(1 + 1j * (f / 5e7 - 5e7 / f)), 1e-3, 1e-3) for f in frequency]),
        }
        for bench, (name, header, rows) in tables.items():
            if (bench, corner) != skip:
                write_table(folder / "spec" / bench / corner / name, header, rows)
        if ("hq", corner) != skip:
            (folder / "spec" / "hq" / corner).mkdir(parents=True, exist_ok=True)
            (folder / "spec" / "hq" / corner / "post.log").write_text(
                "".join(f"energy_{n}_mv = {0.3 * 0.16 * n:.6g}\n" for n in (50, 300, 3000))
                + "linearity_pct = 1.5\n")
    return folder


# values.csv

def test_values_known_input(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "spe_peak,ff_hot,90.4111,mV,schematic\n"
                    "trim_offset,ss_cold sample 11,4.5,mV,schematic\n")
    values = plots.read_values(path)
    assert [(v["row"], v["corner"], v["sample"], v["value"]) for v in values] == [
        ("spe_peak", "ff_hot", None, 90.4111), ("trim_offset", "ss_cold", 11, 4.5)]


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nspe_peak,tt,204.6\n",
    HEADER + "spe_peak,tt,204.6,mV\n",
    HEADER + "spe_peak,tt,lots,mV,schematic\n",
    HEADER + "spe_peak,tt,nan,mV,schematic\n",
    HEADER + "trim_offset,tt sample two,4.5,mV,schematic\n",
    HEADER,
])
def test_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        plots.read_values(path)


# trim samples

def test_statistic_place_is_a_condition():
    assert plots.parse_where("ss_cold, sigma of 12 samples") == ("ss_cold", None, ("sigma of 12 samples",))
    assert plots.parse_where("ff_hot sample 12") == ("ff_hot", 12, ())


def test_offsets_sorted_by_sample_with_sign(tmp_path):
    run = fake_run(tmp_path / "run")
    offsets = plots.sample_offsets(run, plots.read_values(run / "spec" / "values.csv"))
    assert list(offsets) == list(plots.CORNERS)
    assert offsets["tt"] == [(1, 30.0, 1.0), (2, -10.0, 2.0)]
    assert offsets["ff_hot"] == [(1, 33.0, 4.0), (2, -13.0, 5.0)]


@pytest.mark.parametrize("lines", [
    trim_rows(("tt", "ss_cold", "ss_hot")),
    trim_rows() + ["trim_offset,tt sample 1,1.5,mV,schematic\n"],
    trim_rows() + ["trim_offset,tt,1.5,mV,schematic\n"],
    trim_rows() + ["trim_offset,tt sample 3,1.5,mV,schematic\n"],
])
def test_offsets_incomplete_fails(tmp_path, lines):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text(HEADER + "".join(lines))
    with pytest.raises(MeasurementError):
        plots.sample_offsets(run, plots.read_values(run / "spec" / "values.csv"))


@pytest.mark.parametrize("log", [None, "searched_code = 33\n", "untrimmed_mv = lots\n", "untrimmed_mv = nan\n"])
def test_offsets_with_bad_trim_log_fail(tmp_path, log):
    run = fake_run(tmp_path / "run")
    path = run / "spec" / "trim" / "ss_hot_sample_2" / "command.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    with pytest.raises(MeasurementError):
        plots.sample_offsets(run, plots.read_values(run / "spec" / "values.csv"))


# run folders

def test_corner_tables_read_every_corner(tmp_path):
    run = fake_run(tmp_path / "run")
    tables = plots.corner_tables(run, "gain", "gain.txt", ["vctrl_v", "gain_db"])
    assert list(tables) == list(plots.CORNERS)
    assert tables["ss_hot"]["gain_db"][20] == pytest.approx(15.0)


def test_corner_table_missing_fails(tmp_path):
    run = fake_run(tmp_path / "run", skip=("spe", "ss_hot"))
    with pytest.raises(MeasurementError):
        plots.corner_tables(run, "spe", "spe.txt", ["time", "vdiff"])


def test_netlists_told_apart(tmp_path):
    run = fake_run(tmp_path / "run")
    assert plots.netlist_kinds(run) == (["ennlux_core"], ["ennlux_rcg"])
    assert plots.netlist_words(run)[0] == "extracted core"
    (run / "netlists" / "ennlux_rcg.schematic.spice").unlink()
    (run / "netlists" / "ennlux_rcg.spice").write_text("* ennlux_rcg, extracted by Magic\n")
    assert plots.netlist_words(run)[0] == "extracted channel"


def test_netlist_of_unknown_kind_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    (run / "netlists" / "ennlux_core.spice").write_text("* ennlux_core\n")
    with pytest.raises(MeasurementError):
        plots.netlist_kinds(run)


def test_limits_from_the_configuration():
    config = ROOT / "signoff" / "ennlux.toml"
    assert plots.limit(config, "trim_offset", "max") == 20
    assert plots.limit(config, "psrr", "max") == 0.1
    with pytest.raises(MeasurementError):
        plots.limit(config, "trim_offset", "min")


# whole script

def test_plots_written(tmp_path):
    run = fake_run(tmp_path / "run")
    assert plots.main([str(run), "--out", str(tmp_path / "png"), "--label", "test run"]) == 0
    for name in ("spe", "cascade", "gain", "offset", "psrr"):
        size = (tmp_path / "png" / f"{name}.png").stat().st_size
        assert 5_000 < size < 150_000


def test_missing_table_writes_nothing(tmp_path):
    run = fake_run(tmp_path / "run", skip=("psrr", "ff_hot"))
    with pytest.raises(MeasurementError):
        plots.main([str(run), "--out", str(tmp_path / "png"), "--label", "test run"])
    assert not (tmp_path / "png").exists()


def test_energy_peaks_against_charge(tmp_path):
    run = fake_run(tmp_path)
    peaks = plots.energy_peaks(run)
    assert list(peaks) == list(plots.CORNERS)
    assert peaks["tt"] == [(pytest.approx(8.0), pytest.approx(2.4)), (pytest.approx(48.0), pytest.approx(14.4)),
                           (pytest.approx(480.0), pytest.approx(144.0))]


def test_energy_peaks_missing_corner_fails(tmp_path):
    run = fake_run(tmp_path, skip=("hq", "ss_hot"))
    with pytest.raises(MeasurementError):
        plots.energy_peaks(run)
