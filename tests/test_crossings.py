# ---------------------------------------------------------------------------
# test_crossings.py : reading the crossing runs' logs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import run as crossings  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    return tmp_path


def place_log(out, name, text):
    (out / name).mkdir(parents=True)
    (out / name / "sim.log").write_text(text)


def test_status_and_lines(out):
    place_log(out, "ff_low_hot_rclow", (CASES / "crossings_sim.log").read_text())
    status, lines = crossings.read_log("ff_low_hot_rclow")
    assert status == {"spe_peak": "met on the schematic",
                      "cascade_bw": "missed on the schematic"}
    assert [line.split(" ")[0] for line in lines] == ["spe", "cascade"]


def test_other_corner_lines_left_out(out):
    place_log(out, "ss_high_cold_rclow", (CASES / "crossings_sim.log").read_text())
    status, lines = crossings.read_log("ss_high_cold_rclow")
    assert lines == []
    assert len(status) == 2


def test_missing_log_fails(out):
    with pytest.raises(FileNotFoundError):
        crossings.read_log("ff_low_hot_rclow")


def test_missing_values_reads_no_rows(out):
    assert crossings.read_rows("ff_low_hot_rclow") == []


def test_values_read(out):
    spec = out / "ff_low_hot_rclow" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "spe_peak,ff_low_hot_rclow,134.426,mV,schematic\n")
    assert crossings.read_rows("ff_low_hot_rclow") == [("spe_peak", "134.426", "mV", "schematic")]


ROWS = [("spe_peak", "134.4", "mV", "schematic"), ("cascade_bw", "157.9", "MHz", "schematic")]


def test_outcome_all_met():
    status = {"spe_peak": "met on the schematic", "cascade_bw": "met on the schematic"}
    assert crossings.outcome(0, ROWS, status) == "all 2 rows met"


def test_outcome_missed_row_is_no_failed_run():
    status = {"spe_peak": "met on the schematic", "cascade_bw": "missed on the schematic"}
    assert crossings.outcome(1, ROWS, status) == "1 of 2 rows missed: cascade_bw"


def test_outcome_exit_without_miss_fails():
    status = {"spe_peak": "met on the schematic", "cascade_bw": "met on the schematic"}
    assert crossings.outcome(1, ROWS, status).startswith("run failed")


def test_outcome_row_without_status_fails():
    assert crossings.outcome(0, ROWS, {"spe_peak": "met on the schematic"}).startswith("run failed")


def test_outcome_no_rows_fails():
    assert crossings.outcome(0, [], {}).startswith("run failed")
