# ---------------------------------------------------------------------------
# model.py : fit of the channel's Verilog-A model to block runs
# ---------------------------------------------------------------------------
import math

import numpy as np

from ennlux_meas import pulse
from ennlux_meas.io import MeasurementError, read_wrdata

BITS = 6

# Fit bands. Below 2 MHz the buffer's bias filter moves its input
# resistance by about 20 %, which no pulse sees.
BUFFER_BAND  = (2e6, 1e9)
# The buffer's roll-off is fitted over the SPE pulse's band only.
TRANSFER_TOP = 300e6
CASCADE_DROP = 0.3
GAIN_REFERENCE_V = 1.8

# codes of model_codes.txt, each read against code 32
CODE_ROWS = [33, 34, 36, 40, 48, 31, "search"]


# ---------------------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------------------
def least_squares(residual, start, steps=200):
    """Levenberg-Marquardt on a residual vector, with a numerical Jacobian.

    Returns the parameters; raises when the residual is not finite at the start.
    """
    point = np.asarray(start, dtype=float)
    error = residual(point)
    if not np.all(np.isfinite(error)):
        raise MeasurementError("the fit's residual is not finite at its start")
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((error.size, point.size))
        for index in range(point.size):
            delta = 1e-6 * max(abs(point[index]), 1e-9)
            moved = point.copy()
            moved[index] += delta
            jacobian[:, index] = (residual(moved) - error) / delta
        normal = jacobian.T @ jacobian
        try:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -jacobian.T @ error)
        except np.linalg.LinAlgError:
            break
        trial = point + step
        trial_error = residual(trial)
        trial_cost = float(trial_error @ trial_error) if np.all(np.isfinite(trial_error)) else math.inf
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
            point, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-12)
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    return point


def _complex_log_error(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate((ratio.real, ratio.imag))


def _response(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 4:
        raise MeasurementError(f"{name}: frequency and response must be equal lists of four points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequency must be positive and rise strictly")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MeasurementError(f"{name}: a response point is zero or not finite")
    return frequency, values


# ---------------------------------------------------------------------------
# Gain against Vctrl
# ---------------------------------------------------------------------------
def degeneration(vctrl, ratio_min, slope, von, soft):
    """Twice the degeneration conductance over the pair's gm, as in the model."""
    x = (np.asarray(vctrl, dtype=float) - von) / soft
    return ratio_min + slope * soft * np.logaddexp(0.0, x)


def gain_db(vctrl, max_db, ratio_min, slope, von, soft):
    ratio = degeneration(vctrl, ratio_min, slope, von, soft)
    return max_db + 60 * np.log10(ratio / (1 + ratio))


def fit_gain(vctrl, gain):
    """Gain curve parameters from (Vctrl, dB) points, and the worst error in dB."""
    vctrl = np.asarray(vctrl, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != gain.shape or vctrl.size < 6:
        raise MeasurementError("the gain curve needs six (Vctrl, dB) points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(gain))):
        raise MeasurementError("a gain point is not finite")
    order = np.argsort(vctrl)
    vctrl, gain = vctrl[order], gain[order]
    span = gain[-1] - gain[0]
    if span <= 1:
        raise MeasurementError(f"the gain moves by {span:.3g} dB over Vctrl, too little to fit a curve")

    # start: turn-on where the gain is halfway in dB, plateau from the end points
    half = gain[0] + span / 2
    von = float(np.interp(half, gain, vctrl))
    share = 10 ** (-span / 60)
    start = [gain[-1] + 3, share / (1 - share), 10.0, von, 0.05]

    def residual(p):
        if p[1] <= 0 or p[4] <= 0 or p[2] < 0:
            return np.full(vctrl.size, 1e6)
        return gain_db(vctrl, *p) - gain

    best = least_squares(residual, start, steps=500)
    worst = float(np.max(np.abs(residual(best))))
    names = ["gain_max_db", "gain_ratio_min", "gain_slope", "gain_von", "gain_soft"]
    return dict(zip(names, (float(value) for value in best))), worst


# ---------------------------------------------------------------------------
# Cascade poles
# ---------------------------------------------------------------------------
def two_poles(frequency, fp1, fp2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1 / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def fit_poles(frequency, response):
    """(low-frequency gain, fp1, fp2) of a complex cascade response, fp1 <= fp2.

    The fit covers the band until the magnitude has fallen by CASCADE_DROP,
    past the -3 dB point, where the pulse's edge is shaped.
    """
    frequency, response = _response(frequency, response, "cascade")
    low = response[0]
    if low.real <= 0:
        raise MeasurementError("the cascade's low-frequency gain is not positive")
    fallen = np.nonzero(np.abs(response) < (1 - CASCADE_DROP) * abs(low))[0]
    if fallen.size == 0:
        raise MeasurementError("the cascade response does not fall within the sweep")
    inside = slice(0, fallen[0] + 1)
    band, shape = frequency[inside], response[inside] / abs(low)
    corner = float(frequency[fallen[0]])

    def residual(p):
        if p[0] <= 0 or p[1] <= 0:
            return np.full(2 * band.size, 1e6)
        return _complex_log_error(two_poles(band, corner * p[0], corner * p[1]), shape)

    best = min((least_squares(residual, start) for start in ([1.0, 3.0], [1.8, 2.2])),
               key=lambda p: float(residual(p) @ residual(p)))
    fp1, fp2 = sorted(corner * best)
    return float(abs(low)), float(fp1), float(fp2)


# ---------------------------------------------------------------------------
# Buffer
# ---------------------------------------------------------------------------
def buffer_admittance(frequency, rin, rin_hf, lin, cin):
    """Input admittance: the common-gate device (rin_hf), the regulation
    loop's branch (R and lin in series, rin at DC with the device) and cin."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    rloop = 1 / (1 / rin - 1 / rin_hf)
    device = 1 / rin_hf + 1 / (rloop + s * lin)
    return device, device + s * cin


def fit_buffer_input(frequency, impedance):
    """rin, rin_hf, lin and cin from the buffer's input impedance."""
    frequency, impedance = _response(frequency, impedance, "buffer input")
    inside = (frequency >= BUFFER_BAND[0]) & (frequency <= BUFFER_BAND[1])
    if np.count_nonzero(inside) < 8:
        raise MeasurementError("the buffer sweep does not cover its fit band")
    band, measured = frequency[inside], impedance[inside]

    # start: resistance and inductance at the band's foot, cin from the resonance
    rin = float(measured[0].real)
    omega = 2 * math.pi * band[0]
    lin = float(measured[0].imag / omega)
    peak = int(np.argmax(measured.real))
    rin_hf = float(measured[peak].real)
    if not (rin > 0 and lin > 0 and rin_hf > rin):
        raise MeasurementError(
            f"the buffer input is not a regulated common gate (R {rin:.3g}, L {lin:.3g}, peak {rin_hf:.3g})")
    cin = 1 / ((2 * math.pi * band[peak]) ** 2 * lin)
    scale = np.array([rin, rin_hf, lin, cin])

    def residual(p):
        values = p * scale
        if np.any(values <= 0) or values[1] <= values[0]:
            return np.full(2 * band.size, 1e6)
        _, total = buffer_admittance(band, *values)
        return _complex_log_error(1 / total, measured)

    best = least_squares(residual, [1, 1, 1, 1], steps=400) * scale
    return dict(zip(["rin", "rin_hf", "lin", "cin"], (float(value) for value in best)))


def buffer_roll_off(frequency, fb, qb):
    s = 2j * math.pi * np.asarray(frequency, dtype=float) / (2 * math.pi * fb)
    return 1 / (1 + s / qb + s * s)


def fit_buffer_transfer(frequency, total, inputs, cascade_gain, fp1, fp2):
    """rt and the buffer's second-order roll-off (fb, qb) from the whole
    transfer, anode current to outputs, once the fitted input and cascade
    are divided out."""
    frequency, total = _response(frequency, total, "buffer transfer")
    inside = (frequency >= BUFFER_BAND[0]) & (frequency <= TRANSFER_TOP)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError("the buffer sweep does not cover its fit band")
    band, measured = frequency[inside], total[inside]
    device, whole = buffer_admittance(band, inputs["rin"], inputs["rin_hf"], inputs["lin"], inputs["cin"])
    known = (device / whole) * cascade_gain * two_poles(band, fp1, fp2)
    if measured[0].real <= 0:
        raise MeasurementError("the transimpedance to the outputs is not positive")
    rt = float(abs(measured[0] / known[0]))

    def residual(p):
        if p[0] <= 0 or p[1] <= 0:
            return np.full(2 * band.size, 1e6)
        return _complex_log_error(rt * known * buffer_roll_off(band, p[0] * 1e9, p[1]), measured)

    best = least_squares(residual, [0.3, 0.6])
    return {"rt": rt, "fb": float(best[0]) * 1e9, "qb": float(best[1])}


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
def fit_compression(vin, vout, gain):
    """vsat of vout = vsat tanh((gain vin + c) / vsat), c set by the first point.

    vin starts at 0 and rises. gain is the small-signal gain.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or vin.size < 4:
        raise MeasurementError("the large-signal sweep needs four points or more")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasurementError("a large-signal point is not finite")
    if vin[0] != 0 or np.any(np.diff(vin) <= 0) or np.any(np.diff(vout) <= 0):
        raise MeasurementError("the large-signal sweep must start at 0 and rise at input and output")
    if not gain > 0:
        raise MeasurementError("the small-signal gain must be positive")
    linear = gain * vin[-1]
    reached = vout[-1] - vout[0]
    if reached >= linear:
        raise MeasurementError("the output does not compress over the sweep")

    def residual(p):
        vsat = p[0] * linear
        if vsat <= abs(vout[0]):
            return np.full(vin.size, 1e6)
        start = vsat * np.arctanh(vout[0] / vsat)
        return vsat * np.tanh((gain * vin + start) / vsat) - vout

    return float(least_squares(residual, [1.5])[0] * linear)


def linear_equivalent(vout, vsat):
    """The trim that the model's tanh turns into vout."""
    if not abs(vout) < vsat:
        raise MeasurementError(f"{vout:.4g} V lies beyond the compression's {vsat:.4g} V")
    return float(vsat * math.atanh(vout / vsat))


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------
def dac_steps(vdiff_32, rows):
    """Bit weights and the search shift from outputs read against code 32.

    rows holds the outputs at codes 33, 34, 36, 40, 48 and 31, then at 32
    with done low. Bit 5 is read through code 31 so that no code leaves the
    middle of the range.
    """
    values = [vdiff_32] + list(rows)
    if len(rows) != len(CODE_ROWS):
        raise MeasurementError(f"{len(rows)} code rows given, {len(CODE_ROWS)} needed")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasurementError("a code's output is not a finite number")
    steps = {f"dac_w{bit}": rows[bit] - vdiff_32 for bit in range(BITS - 1)}
    steps["dac_w5"] = vdiff_32 - rows[5] + sum(steps.values())
    steps["dac_shift"] = rows[6] - vdiff_32
    return steps


def smallest_fall(steps):
    """Smallest fall of the output from one code to the next, over all 63
    steps. A set bit must pull the output down, so a rise is negative."""
    weights = [steps[f"dac_w{bit}"] for bit in range(BITS)]
    if not all(math.isfinite(weight) for weight in weights):
        raise MeasurementError("a DAC step is not finite")
    levels = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
              for code in range(2 ** BITS)]
    return min(low - high for low, high in zip(levels, levels[1:]))


# ---------------------------------------------------------------------------
# Pulse trains
# ---------------------------------------------------------------------------
def read_train(path):
    """time and vdiff of a long train. numpy reads it, since the table is
    too long for read_wrdata. Points closer than the table's nine digits
    (steps at the avalanche edges) are dropped."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["time"] or "vdiff" not in header:
            raise MeasurementError(f"{path}: header {header} lacks time and vdiff")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: garbled table")
    time, vdiff = table[:, 0], table[:, header.index("vdiff")]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], vdiff[keep]


def train_baselines(time, vdiff, onsets, rest, limit):
    """Mean and largest baseline before each pulse against the mean over the
    rest window, and the share of pulses that start beyond limit, all in V."""
    if rest[1] >= onsets[0]:
        raise MeasurementError("the rest window must end before the first pulse")
    level = pulse.mean(time, vdiff, *rest)
    levels = np.asarray(pulse.baselines(time, vdiff, onsets)) - level
    return {
        "shift": float(np.mean(levels)),
        "worst": float(levels[np.argmax(np.abs(levels))]),
        "piled": float(np.mean(np.abs(levels) > limit)),
    }


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def fit_folder(folder):
    """Every model parameter from the tables that model_blocks.sp writes."""
    operating = read_wrdata(folder / "model_op.txt", ["vin_dc", "vcm", "vdiff_32"])
    codes = read_wrdata(folder / "model_codes.txt", ["vdiff"])["vdiff"]
    cascade = read_wrdata(folder / "model_cascade.txt", ["frequency", "gain_re", "gain_im"])
    sweep = read_wrdata(folder / "model_gain.txt", ["vctrl_v", "gain_db"])
    large = read_wrdata(folder / "model_large.txt", ["vin_stage", "vdiff"])
    buffer = read_wrdata(folder / "model_buffer.txt",
                         ["frequency", "zin_re", "zin_im", "ztotal_re", "ztotal_im"])

    # the test source drives the stage's input negative, hence the sign
    response = -(np.asarray(cascade["gain_re"]) + 1j * np.asarray(cascade["gain_im"]))
    cascade_gain, fp1, fp2 = fit_poles(cascade["frequency"], response)
    curve, worst_db = fit_gain(sweep["vctrl_v"], sweep["gain_db"])
    inputs = fit_buffer_input(buffer["frequency"],
                              np.asarray(buffer["zin_re"]) + 1j * np.asarray(buffer["zin_im"]))
    transfer = fit_buffer_transfer(buffer["frequency"],
                                   np.asarray(buffer["ztotal_re"]) + 1j * np.asarray(buffer["ztotal_im"]),
                                   inputs, cascade_gain, fp1, fp2)

    # the curve's gain at the reference is set to the AC run's own
    reference_db = 20 * math.log10(cascade_gain)
    curve["gain_max_db"] += reference_db - float(gain_db(GAIN_REFERENCE_V, *curve.values()))

    # trim read through the compression
    vsat = fit_compression(large["vin_stage"], large["vdiff"], cascade_gain)
    voff = linear_equivalent(operating["vdiff_32"][0], vsat)
    steps = dac_steps(voff, [linear_equivalent(value, vsat) for value in codes])

    parameters = {"vin_dc": operating["vin_dc"][0], "vcm": operating["vcm"][0],
                  "voff": voff, "vsat": vsat, "fp1": fp1, "fp2": fp2,
                  "gain_ref_v": GAIN_REFERENCE_V}
    parameters.update(inputs)
    parameters.update(transfer)
    parameters.update(curve)
    parameters.update(steps)
    parameters["gain_fit_error_db"] = worst_db
    return parameters


# model parameters, in the card's order, and how each is printed
CARD = [
    ("rin",            "fit_rin_ohm",          1),
    ("rin_hf",         "fit_rin_hf_ohm",       1),
    ("lin",            "fit_lin_nh",           1e9),
    ("cin",            "fit_cin_pf",           1e12),
    ("vin_dc",         "fit_vin_dc_v",         1),
    ("rt",             "fit_rt_ohm",           1),
    ("fb",             "fit_fb_mhz",           1e-6),
    ("qb",             "fit_qb",               1),
    ("gain_max_db",    "fit_gain_max_db",      1),
    ("gain_ratio_min", "fit_gain_ratio_min",   1),
    ("gain_slope",     "fit_gain_slope_per_v", 1),
    ("gain_von",       "fit_gain_von_v",       1),
    ("gain_soft",      "fit_gain_soft_v",      1),
    ("gain_ref_v",     None,                   1),
    ("fp1",            "fit_fp1_mhz",          1e-6),
    ("fp2",            "fit_fp2_mhz",          1e-6),
    ("voff",           "fit_voff_mv",          1e3),
    ("dac_w0",         "fit_dac_w0_mv",        1e3),
    ("dac_w1",         "fit_dac_w1_mv",        1e3),
    ("dac_w2",         "fit_dac_w2_mv",        1e3),
    ("dac_w3",         "fit_dac_w3_mv",        1e3),
    ("dac_w4",         "fit_dac_w4_mv",        1e3),
    ("dac_w5",         "fit_dac_w5_mv",        1e3),
    ("dac_shift",      "fit_dac_shift_mv",     1e3),
    ("vsat",           "fit_vsat_mv",          1e3),
    ("vcm",            "fit_vcm_v",            1),
]


def figures(parameters):
    """(name, value) of every printed fit figure."""
    rows = [(label, parameters[name] * scale) for name, label, scale in CARD if label]
    rows.append(("fit_gain_error_db", parameters["gain_fit_error_db"]))
    return rows


def write_card(path, parameters, name="ennlux_fit"):
    """The .model card of the fitted parameters."""
    missing = [key for key, _, _ in CARD if key not in parameters]
    if missing:
        raise MeasurementError(f"parameters {missing} are not fitted")
    lines = [f".model {name} ennlux_channel"]
    lines += [f"+ {key:<15} = {parameters[key]:.9g}" for key, _, _ in CARD]
    path.write_text("\n".join(lines) + "\n")
