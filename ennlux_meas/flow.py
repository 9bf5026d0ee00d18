# ---------------------------------------------------------------------------
# flow.py : route violations and slack from the logic's flow
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

from ennlux_meas.io import MeasurementError, finite

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_PATTERN = re.compile(r"^(setup|hold)_slack_ns = (\S+)\s*$", re.MULTILINE)


def route_violations(path):
    """Violations left by detailed routing, from the route step's metrics."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{path}: no count under {ROUTE_KEY}")
    return value


def slacks(text):
    """{'setup': ns, 'hold': ns} from one corner's timing log. Each must be
    printed exactly once, as a finite number."""
    found = {}
    for kind, field in SLACK_PATTERN.findall(text):
        if kind in found:
            raise MeasurementError(f"{kind} slack printed twice")
        found[kind] = finite(field, f"{kind} slack")
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise MeasurementError(f"no {' or '.join(sorted(missing))} slack in the timing log")
    return found
