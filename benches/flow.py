#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : stock OpenROAD flow for the search logic
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import environment                     # noqa: E402
from ennlux_meas import flow                     # noqa: E402
from ennlux_meas.io import MeasurementError, print_figure  # noqa: E402

WORK      = ROOT / "build" / "flow"
RESULTS   = WORK / "results" / "sky130hd" / "ennlux_sar" / "base"
LOGS      = WORK / "logs" / "sky130hd" / "ennlux_sar" / "base"
LIBERTY   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS   = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
THREADS   = 2


def run(command, log, extra):
    settings = dict(os.environ, TMPDIR="/tmp", ENNLUX_ROOT=str(ROOT), **extra)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=settings,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed ({result.returncode}), see {log}")
    return log.read_text()


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    # the whole flow from the RTL, every run
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}"],
        WORK / "flow.log", {})

    violations = flow.route_violations(LOGS / "5_2_route.json")

    # one corner loaded a session
    figures = {}
    for corner, library in CORNERS.items():
        text = run(["openroad", "-exit", "-no_init", "-threads", str(THREADS),
                    str(ROOT / "flow" / "slack.tcl")],
                   WORK / f"slack_{corner}.log",
                   {"ENNLUX_RESULTS": str(RESULTS),
                    "ENNLUX_LIB": str(Path(pdk_root) / LIBERTY.format(library))})
        figures[corner] = flow.slacks(text)

    print_figure("route_violations", violations)
    for corner in CORNERS:
        print_figure(f"setup_slack_{corner}_ns", figures[corner]["setup"])
        print_figure(f"hold_slack_{corner}_ns", figures[corner]["hold"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
