# ---------------------------------------------------------------------------
# test_flow.py : route violations and slack of the logic's flow
# ---------------------------------------------------------------------------
import json

import pytest

from ennlux_meas import flow
from ennlux_meas.io import MeasurementError

LOG = """OpenROAD 26Q2
Warning: There is 1 input port missing set_input_delay.
           18.573   slack (MET)
setup_slack_ns = 10.0526
hold_slack_ns = -0.1102
"""


def write_metrics(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


@pytest.mark.parametrize("count", [0, 7])
def test_route_violations_known_answer(tmp_path, count):
    path = write_metrics(tmp_path, {"detailedroute__route__drc_errors__iter:0": 96,
                                    "detailedroute__route__drc_errors": count})
    assert flow.route_violations(path) == count


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    [0],
])
def test_route_violations_garbled_fails(tmp_path, metrics):
    with pytest.raises(MeasurementError):
        flow.route_violations(write_metrics(tmp_path, metrics))


def test_route_violations_missing_or_not_json_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.route_violations(tmp_path / "none.json")
    path = tmp_path / "cut.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasurementError):
        flow.route_violations(path)


def test_slacks_known_answer():
    assert flow.slacks(LOG) == {"setup": 10.0526, "hold": -0.1102}


def test_slacks_keep_their_kind_in_either_order():
    text = "hold_slack_ns = 0.25\nsetup_slack_ns = 3.5\n"
    assert flow.slacks(text) == {"setup": 3.5, "hold": 0.25}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 1.0\n",
    "hold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = INF\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nsetup_slack_ns = 0.9\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0..2\n",
])
def test_slacks_garbled_or_missing_fails(text):
    with pytest.raises(MeasurementError):
        flow.slacks(text)
