#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : model bench, block runs, fit, model against transistors
# ---------------------------------------------------------------------------
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim import compose, environment, simulate      # noqa: E402
from ennlux_meas import model as model_fit            # noqa: E402
from ennlux_meas.__main__ import spe_peak_mv          # noqa: E402
from ennlux_meas.io import MeasurementError, print_figure  # noqa: E402

# two ngspice processes at a time, one thread each
PROCESSES = 2


def run_transistors(folder):
    # no noise is injected in these decks
    decks = [compose(name, folder, 0.0) for name in ("model_blocks.sp", "spe.sp")]
    # a failed run raises here
    with ThreadPoolExecutor(PROCESSES) as pool:
        list(pool.map(simulate, decks))


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # transistor blocks and the SPE pulse
    run_transistors(folder)
    parameters = model_fit.fit_folder(folder)
    transistor_mv = spe_peak_mv(folder / "spe.txt")

    # model with the fitted parameters, same sensor and SPE source
    model_fit.write_card(folder / "model_card.spice", parameters)
    simulate(compose("model_spe.sp", folder, 0.0))
    model_mv = spe_peak_mv(folder / "model_spe.txt")

    print("# model_peak_mv comes from the Verilog-A model with the parameters fitted below")
    print_figure("model_peak_mv", model_mv)
    print_figure("transistor_peak_mv", transistor_mv)
    print_figure("spe_error_pct", 100 * abs(model_mv - transistor_mv) / transistor_mv)
    for name, value in model_fit.figures(parameters):
        print_figure(name, value)

    # trim monotonic from the fitted steps
    print_figure("trim_min_fall_mv", 1e3 * model_fit.smallest_fall(parameters))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
