# ---------------------------------------------------------------------------
# logic.py : expected codes and checks of the logic bench
# ---------------------------------------------------------------------------
import math
import re

import numpy as np

from ennlux_meas import search
from ennlux_meas.io import MeasurementError, read_wrdata

BITS          = 6
CODES         = 64
CODE_RESET    = 32
CLOCK_PERIOD  = 20e-9
BIT_CLOCKS    = 10
SEARCH_CLOCKS = 60
SAMPLE_CLOCKS = (4, 7, 10)
ARM_CLOCKS    = 2

# Outputs are read this long after a rising clock edge, past the logic's
# 0.2 ns delay and the bridges' 0.1 ns edges.
SETTLE        = 2e-9

WEIGHTS       = tuple(f"dac_w{bit}" for bit in range(BITS))
STATIC_KEYS   = WEIGHTS + ("voff", "dac_shift", "vsat", "vcomp_off")
COLUMNS       = ["supply", "comp", "clk", "rst_n", "d0", "d1", "d2", "d3", "d4", "d5",
                 "done", "comp_en"]


# ---------------------------------------------------------------------------
# Static model
# ---------------------------------------------------------------------------
def _parameters(parameters):
    values = {}
    for key in STATIC_KEYS:
        if key not in parameters:
            raise MeasurementError(f"model parameter {key} is missing")
        try:
            values[key] = float(parameters[key])
        except (TypeError, ValueError):
            raise MeasurementError(f"model parameter {key} = {parameters[key]!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise MeasurementError(f"model parameter {key} is not finite")
    if values["vsat"] <= 0:
        raise MeasurementError("vsat must be positive")
    if not all(values[key] < 0 for key in WEIGHTS):
        raise MeasurementError("every DAC weight must be negative, as the model's sense needs")
    return values


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise MeasurementError(f"code {code!r} is not a 6-bit code")
    return int(code)


def static_trim(parameters, code, done):
    """The trim sum ahead of stage 3's compression, in volts."""
    values = _parameters(parameters)
    code = _code(code)
    trim = values["voff"] + values["dac_shift"] * (0 if done else 1)
    for bit in range(BITS):
        trim += values[f"dac_w{bit}"] * (((code >> bit) & 1) - ((CODE_RESET >> bit) & 1))
    return trim


def static_output(parameters, code, done):
    """V(outp) - V(outn) in volts at Vctrl = 1.8 V with no signal, from the
    model's static equation."""
    vsat = _parameters(parameters)["vsat"]
    return vsat * math.tanh(static_trim(parameters, code, done) / vsat)


def searched_code(parameters):
    """Code a noiseless search ends on: MSB first, a trial bit kept when the
    output with done low is above the comparator's trip point."""
    trip = _parameters(parameters)["vcomp_off"]
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if static_output(parameters, trial, done=False) > trip:
            code = trial
    return code


def closest_trial(parameters):
    """Smallest distance in volts of a trial's output, done low, from the trip
    point along the noiseless search's path."""
    trip = _parameters(parameters)["vcomp_off"]
    code, closest = 0, math.inf
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        output = static_output(parameters, trial, done=False)
        closest = min(closest, abs(output - trip))
        if output > trip:
            code = trial
    return closest


def best_code(parameters):
    """Code whose output with done high is nearest the trip point; the lower
    code on a tie."""
    trip = _parameters(parameters)["vcomp_off"]
    return min(range(CODES), key=lambda code: (abs(static_output(parameters, code, True) - trip), code))


def decision_offset(parameters, code, position):
    """voff that puts the output on a trial of code, done low, at the trip
    point plus position LSB (position > 0: above the trip, so kept)."""
    values = _parameters(parameters)
    lsb = abs(values["dac_w0"])
    target = values["vcomp_off"] + position * lsb
    if abs(target) >= values["vsat"]:
        raise MeasurementError(f"target {target:g} V lies outside the output swing")
    trim = values["vsat"] * math.atanh(target / values["vsat"])
    return trim - static_trim(dict(values, voff=0.0), code, done=False)


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
class Run:
    """One case's waveforms read at the clock's rising edges."""

    def __init__(self, path):
        data = read_wrdata(path, ["time"] + COLUMNS)
        self.time = np.asarray(data["time"], dtype=float)
        if self.time.size < 2 or np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{path}: time does not increase")
        self.supply = np.asarray(data["supply"], dtype=float)
        self.code = search.codes(self.supply, [data[f"d{bit}"] for bit in range(BITS)])
        self.levels = {name: np.asarray(data[name], dtype=float) > self.supply / 2
                       for name in ("comp", "clk", "rst_n", "done", "comp_en")}
        rising = np.nonzero(~self.levels["clk"][:-1] & self.levels["clk"][1:])[0] + 1
        self.edges = self.time[rising]
        if self.edges.size < 2:
            raise MeasurementError(f"{path}: fewer than two clock edges")

    def level(self, name, instant):
        return bool(self.levels[name][self._index(instant)])

    def code_at(self, instant):
        return int(self.code[self._index(instant)])

    def _index(self, instant):
        if not self.time[0] <= instant <= self.time[-1]:
            raise MeasurementError(f"{instant:g} s lies outside the run")
        return int(np.searchsorted(self.time, instant, side="right") - 1)

    def rises(self, name, start=0.0, stop=math.inf):
        """Times at which a signal goes high within [start, stop)."""
        level = self.levels[name]
        index = np.nonzero(~level[:-1] & level[1:])[0] + 1
        times = self.time[index]
        return [float(t) for t in times if start <= t < stop]

    def changes(self, start=0.0, stop=math.inf):
        """Times at which the code changes within [start, stop)."""
        return [t for t in search.change_times(self.time, self.code) if start <= t < stop]

    def edges_between(self, start, stop):
        return [float(t) for t in self.edges if start <= t < stop]


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
class Checks:
    """Named pass or fail results of one case."""

    def __init__(self, case):
        self.case = case
        self.results = []

    def check(self, name, passed, detail=""):
        self.results.append((name, bool(passed), detail))

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.results if not passed)

    def lines(self):
        return [f"{self.case:<22} {'pass' if passed else 'FAIL'}  {name}{'  ' + detail if detail else ''}"
                for name, passed, detail in self.results]


def search_window(run, release):
    """First trial code, from the first rise of comp_en after release, which
    comes two clocks after it."""
    armed = run.rises("comp_en", start=release)
    if not armed:
        raise MeasurementError("comp_en never rises after the release")
    return armed[0] - ARM_CLOCKS * CLOCK_PERIOD


def check_search(checks, run, release, expected, best, stop=math.inf):
    """A search released at release must end on expected within 1 LSB of
    best, in at most 64 clocks, with 18 firings and the comparator then off."""
    try:
        first = search_window(run, release)
    except MeasurementError as error:
        checks.check("search starts", False, str(error))
        return None

    done_rises = run.rises("done", start=release, stop=stop)
    checks.check("done rises once", len(done_rises) == 1, f"{len(done_rises)} rises")
    end = done_rises[0] if done_rises else min(stop, run.time[-1])

    final = run.code_at(min(stop, run.time[-1]) - SETTLE)
    checks.check("searched code", final == expected, f"code {final}, expected {expected}")
    checks.check("within 1 LSB of best", abs(final - best) <= 1, f"code {final}, best {best}")

    last = max(run.changes(start=first, stop=stop) + done_rises, default=first)
    clocks = round((last - first) / CLOCK_PERIOD)
    checks.check("search clocks", clocks <= 64, f"{clocks} clocks")

    firings = run.rises("comp_en", start=first, stop=end)
    checks.check("firings", len(firings) == 3 * BITS, f"{len(firings)} comp_en rises")
    late = [t for t in run.edges_between(end, stop) if run.level("comp_en", t + SETTLE)]
    checks.check("comp_en low with done high", not late, f"{len(late)} edges with comp_en high")
    held = [t for t in run.edges_between(end, stop) if not run.level("done", t + SETTLE)]
    checks.check("done held", not held, f"{len(held)} edges with done low")

    # reset values from the release to the first trial code
    waiting = [t for t in run.edges_between(release, first)
               if run.code_at(t + SETTLE) != CODE_RESET or run.level("done", t + SETTLE)
               or run.level("comp_en", t + SETTLE)]
    checks.check("waits at reset values", not waiting, f"{len(waiting)} edges off")
    return final


def sample_instants(first, bit):
    """Clock edges at which the logic samples comp for a bit (5 is the MSB)."""
    start = first + (BITS - 1 - bit) * BIT_CLOCKS * CLOCK_PERIOD
    return [start + clocks * CLOCK_PERIOD for clocks in SAMPLE_CLOCKS]


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
SUMMARY = re.compile(r"^(\S+)\s+(pass|FAIL)\s", re.MULTILINE)


def count_failures(text, cases):
    """Failed checks in a bench summary, which must hold lines for every case."""
    seen = {}
    for case, verdict in SUMMARY.findall(text):
        seen.setdefault(case, []).append(verdict)
    missing = [case for case in cases if case not in seen]
    if missing:
        raise MeasurementError(f"no checks for cases {missing}")
    return sum(verdicts.count("FAIL") for verdicts in seen.values())


RESET_LINE = re.compile(r"^(reset_samples|unknown_outputs) = (\d+)\s*$", re.MULTILINE)


def reset_counts(text, minimum_samples):
    """(samples, unknown output bits) from the Icarus reset test's output."""
    found = {}
    for name, value in RESET_LINE.findall(text):
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = int(value)
    for name in ("reset_samples", "unknown_outputs"):
        if name not in found:
            raise MeasurementError(f"the reset test printed no {name}")
    if found["reset_samples"] < minimum_samples:
        raise MeasurementError(
            f"the reset test took {found['reset_samples']} samples, {minimum_samples} expected")
    return found["reset_samples"], found["unknown_outputs"]
