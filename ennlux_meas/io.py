# ---------------------------------------------------------------------------
# io.py : read ngspice wrdata tables and print figures
# ---------------------------------------------------------------------------
import math
from pathlib import Path


class MeasurementError(Exception):
    """Raised when bench output is missing, garbled or does not give a figure."""


def finite(text, what):
    """text as a finite float; what names it in the error."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text}")
    return value


def read_wrdata(path, names):
    """Return {name: list of floats} from a table written with
    `set wr_singlescale` and `set wr_vecnames`. Every name must be present."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: columns {missing} not in header {header}")

    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name, field in zip(header, row):
            columns[name].append(finite(field, f"{path}:{number}: {name}"))
    return {name: columns[name] for name in names}


def print_figure(name, value):
    """Print one figure as signoff reads it; a non-finite value is an error."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
