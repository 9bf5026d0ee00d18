#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : self-checking logic bench and reset test
# ---------------------------------------------------------------------------
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from trim import compose, environment, simulate       # noqa: E402
from ennlux_meas import logic                          # noqa: E402
from ennlux_meas.io import MeasurementError, print_figure  # noqa: E402

PROCESSES = 2

# Model card fitted by the model bench at tt (signoff sim signoff/ennlux.toml
# model --corner tt) at commit 5ce1480, before the trim moved to the buffer's
# taps, which made the weights 19 % smaller at tt. The cases set voff and
# vcomp_off on top of it and are placed by these weights.
TYPICAL = {
    "rin":            4.87166339,
    "rin_hf":         71.1646687,
    "lin":            4.94776987e-08,
    "cin":            6.50940841e-12,
    "vin_dc":         0.562207331,
    "rt":             1430.67385,
    "fb":             268517885,
    "qb":             0.596454164,
    "gain_max_db":    23.0207137,
    "gain_ratio_min": 0.275481662,
    "gain_slope":     15.076248,
    "gain_von":       1.4635646,
    "gain_soft":      0.0467275669,
    "gain_ref_v":     1.8,
    "fp1":            693798559,
    "fp2":            693798608,
    "voff":           -0.00305606616,
    "dac_w0":         -0.00642254051,
    "dac_w1":         -0.0128323617,
    "dac_w2":         -0.0256843083,
    "dac_w3":         -0.0513422639,
    "dac_w4":         -0.103016667,
    "dac_w5":         -0.205410282,
    "dac_shift":      0.00440626817,
    "vsat":           0.419351802,
    "vcm":            0.696106765,
    "vcomp_off":      0.0,
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
# Rising clock edges at 0.1 us + k 20 ns. A release at 0.21 us gives the
# first trial code at 0.84 us and done at 2.04 us.
RELEASE      = 0.21e-6
FIRST_TRIAL  = 0.84e-6
SEARCH_STOP  = 2.30e-6

# In the model a dark pulse peaks near 80 mV at the comparator's filtered
# input about 12 ns after its onset, so it is started 10 ns ahead of a
# comparison.
DARK_LEAD    = 10e-9

# reset during the fourth bit's trial
RESET_FALL   = 1.305e-6
RESET_RISE   = 1.507e-6
RESET_STOP   = 3.45e-6

LOAD_CODE    = 45
RESET_TEST_SAMPLES = 6000


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    kind: str
    voff: float
    vcomp_off: float = 0.0
    dark: list = field(default_factory=list)
    stop: float = SEARCH_STOP
    load: bool = False
    reset: tuple = ()
    card: dict = field(default_factory=lambda: TYPICAL)

    @property
    def parameters(self):
        return dict(self.card, voff=self.voff, vcomp_off=self.vcomp_off)


def dark_onsets(bit, comparisons):
    """Onsets that put a pulse's peak on chosen comparisons (0 to 2) of a bit."""
    instants = logic.sample_instants(FIRST_TRIAL, bit)
    return [instants[index] - DARK_LEAD for index in comparisons]


def cases():
    found = []

    # offsets of both signs across the trim range and beyond it
    for millivolts in (-230, -190, -120, -60, -20, -3.056, 15, 50, 100, 170, 230):
        found.append(Case(f"offset_{millivolts:+g}mV", "search", millivolts * 1e-3))

    # comparator trip away from zero
    for trip_mv, millivolts in ((2.5, -40), (-2.5, 75)):
        found.append(Case(f"trip_{trip_mv:+g}mV", "search", millivolts * 1e-3, trip_mv * 1e-3))

    # a quarter LSB either side of the decision on a trial code
    for code in (1, 16, 32, 48, 63):
        for position in (-0.25, 0.25):
            voff = logic.decision_offset(TYPICAL, code, position)
            found.append(Case(f"edge_{code}_{position:+g}lsb", "search", voff))

    # One dark pulse on the second MSB comparison and one on the last LSB
    # comparison, both of bits that must be dropped.
    found.append(Case("dark_msb", "dark", -40e-3, dark=[(5, 1)]))
    lsb_voff = logic.decision_offset(TYPICAL, 25, -0.5)
    found.append(Case("dark_lsb", "dark", lsb_voff, dark=[(0, 2)]))

    # three pulses on the three MSB comparisons keep a wrong MSB
    found.append(Case("dark_burst", "burst", -40e-3, dark=[(5, 0), (5, 1), (5, 2)]))

    found.append(Case("load_override", "load", TYPICAL["voff"], load=True))
    found.append(Case("reset_in_search", "reset", -60e-3, reset=(RESET_FALL, RESET_RISE),
                      stop=RESET_STOP))
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def card(parameters):
    lines = [".model ennlux_logic ennlux_channel"]
    lines += [f"+ {name:<15} = {value:.9g}" for name, value in parameters.items()]
    return lines


def case_file(case):
    rst = [(0, 0), (RELEASE, 0), (RELEASE + 1e-12, "{vdd}")]
    if case.reset:
        fall, rise = case.reset
        rst += [(fall, "{vdd}"), (fall + 1e-12, 0), (rise, 0), (rise + 1e-12, "{vdd}")]
    points = " ".join(f"{time:.12g} {level}" for time, level in rst)
    load = "{vdd}" if case.load else "0"
    lines = card(case.parameters) + [
        f".csparam tstop = {case.stop:.6g}",
        f"vrst    rst_s   0       pwl({points})",
        "rrst    rst_s   rst_n   1k",
        f"vload   load_s  0       {load}",
        "rload   load_s  load    1k",
    ]
    for bit in range(logic.BITS):
        level = "{vdd}" if case.load and (LOAD_CODE >> bit) & 1 else "0"
        lines.append(f"vci{bit}    ci{bit}     0       {level}")
    for index, (bit, comparison) in enumerate(case.dark):
        onset = dark_onsets(bit, [comparison])[0]
        lines.append(f"xdark{index}  cathode cell    sipm_avalanche t0={onset:.6g}")
    return "\n".join(lines) + "\n"


def run_case(case):
    folder = Path(environment("SIGNOFF_DIR")) / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic_case.spice").write_text(case_file(case))
    simulate(compose("logic.sp", folder, 0.0))
    return logic.Run(folder / "logic.txt")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def judge(case, run):
    checks = logic.Checks(case.name)
    parameters = case.parameters
    expected = logic.searched_code(parameters)
    best = logic.best_code(parameters)

    if case.kind in ("search", "dark"):
        logic.check_search(checks, run, RELEASE, expected, best)

    if case.kind in ("dark", "burst"):
        for bit, comparison in case.dark:
            instant = logic.sample_instants(FIRST_TRIAL, bit)[comparison]
            checks.check(f"pulse reads high, bit {bit} comparison {comparison + 1}",
                         run.level("comp", instant - logic.SETTLE / 4))

    if case.kind == "burst":
        final = run.code_at(case.stop - logic.SETTLE)
        checks.check("burst keeps a wrong MSB", final != expected and (final >> 5) & 1,
                     f"code {final}, expected without pulses {expected}")

    if case.kind == "load":
        taken = RELEASE + 4 * logic.CLOCK_PERIOD
        edges = run.edges_between(taken, case.stop)
        wrong = [t for t in edges if run.code_at(t + logic.SETTLE) != LOAD_CODE]
        checks.check("code equals code_in", edges and not wrong, f"{len(wrong)} of {len(edges)} edges")
        low = [t for t in edges if not run.level("done", t + logic.SETTLE)]
        checks.check("done high", not low, f"{len(low)} edges with done low")
        fired = run.rises("comp_en")
        checks.check("no search", not fired, f"{len(fired)} comp_en rises")
        codes = {run.code_at(t + logic.SETTLE) for t in run.edges}
        checks.check("no other code", codes <= {logic.CODE_RESET, LOAD_CODE}, f"codes {sorted(codes)}")

    if case.kind == "reset":
        fall, rise = case.reset
        started = run.rises("comp_en", start=FIRST_TRIAL, stop=fall)
        checks.check("reset comes mid-search", started and not run.level("done", fall),
                     f"{len(started)} firings before it")
        instants = [fall + logic.SETTLE, (fall + rise) / 2, rise - logic.SETTLE]
        off = [t for t in instants if run.code_at(t) != logic.CODE_RESET
               or run.level("done", t) or run.level("comp_en", t)]
        checks.check("reset values while held", not off, f"{len(off)} of {len(instants)} reads off")
        logic.check_search(checks, run, rise, expected, best)
    return checks


# ---------------------------------------------------------------------------
# Reset test in Icarus
# ---------------------------------------------------------------------------
def reset_test(folder):
    binary = folder / "logic_reset_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary),
         str(ROOT / "benches" / "logic_reset_tb.sv"), str(ROOT / "rtl" / "ennlux_sar.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"the reset test does not compile: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "logic_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the reset test failed ({result.returncode}): {result.stdout.strip()}")
    return logic.reset_counts(result.stdout, RESET_TEST_SAMPLES)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    samples, unknown = reset_test(folder)

    chosen = cases()
    with ThreadPoolExecutor(PROCESSES) as pool:
        runs = list(pool.map(run_case, chosen))

    lines = []
    for case, run in zip(chosen, runs):
        lines += judge(case, run).lines()
    summary = "\n".join(lines) + "\n"
    (folder / "logic_checks.txt").write_text(summary)
    for line in lines:
        print(f"# {line}")
    failures = logic.count_failures(summary, [case.name for case in chosen])

    print_figure("failures", failures)
    print_figure("checks", len(lines))
    print_figure("reset_samples", samples)
    print_figure("unknown_outputs", unknown)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
