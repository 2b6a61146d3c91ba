"""Fits and equations of the Verilog-A model of nipox (model/nipox_osc.va)."""

import math

import numpy as np
from scipy.optimize import curve_fit

from . import trim

BITS = 5
CODES = 2 ** BITS
VTUNE_REF_V = 0.9
VDDC_REF_V = 1.2
LOAD_OHM = 50.0

# the model's defaults where a bench fits nothing
FIXED = {
    "r_tank_ohm": 200.0,
    "limit_gain": 6.0,
    "vtune_ref_v": VTUNE_REF_V,
    "vddc_ref_v": VDDC_REF_V,
    "r_load_ohm": LOAD_OHM,
}

# largest rms misfit that a fit may leave, against the spread of what it fits
BANK_MISFIT_HZ = 2e6
VARACTOR_MISFIT_HZ = 0.5e6
CORE_MISFIT = 0.02


class FitError(ValueError):
    """A fit that has no sound answer, or data that it cannot use."""


def _arrays(*columns, least=2):
    try:
        arrays = [np.asarray(column, dtype=float) for column in columns]
    except (TypeError, ValueError):
        raise FitError("the data hold a value that is not a number") from None
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise FitError("the columns need one equal length")
    if len(arrays[0]) < least:
        raise FitError(f"{len(arrays[0])} points, the fit needs {least} or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("the data hold a value that is not finite")
    return arrays


def bits(code):
    if int(code) != code or not 0 <= code < CODES:
        raise FitError(f"code {code!r} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def capacitance_f(frequency_hz, inductance_h):
    """Capacitance that resonates with the inductance at the frequency."""
    return 1 / (inductance_h * (2 * np.pi * np.asarray(frequency_hz, dtype=float)) ** 2)


def resonance_hz(inductance_h, capacitance):
    return 1 / (2 * np.pi * np.sqrt(inductance_h * np.asarray(capacitance, dtype=float)))


def tank_from_ac(frequency_hz, slope_s_per_hz):
    """(L, C) of a parallel tank from its resonance and the slope dB/df of its susceptance there.

    Near resonance B = wC - 1/(wL), so dB/dw is 2C at the resonance.
    """
    if not (math.isfinite(frequency_hz) and math.isfinite(slope_s_per_hz) and frequency_hz > 0 and slope_s_per_hz > 0):
        raise FitError(f"resonance {frequency_hz!r} Hz with susceptance slope {slope_s_per_hz!r} S/Hz is not a tank")
    capacitance = slope_s_per_hz / (4 * math.pi)
    return float(capacitance_f(frequency_hz, capacitance)), capacitance


def fit_bank(codes, frequencies_hz, inductance_h):
    """Code-0 capacitance and one capacitance a bit, in fF, from the resonance at each code.

    The capacitance of each code is taken as the fixed part plus the bits that are set, each
    with its own value, and fitted by least squares on 1/(L w^2).
    """
    codes, frequencies = _arrays(codes, frequencies_hz, least=BITS + 2)
    if not inductance_h > 0:
        raise FitError(f"inductance {inductance_h!r} H is not positive")
    if np.any(frequencies <= 0):
        raise FitError("a resonance is not positive")
    design = np.array([[1.0] + bits(code) for code in codes])
    if np.linalg.matrix_rank(design) < BITS + 1:
        raise FitError("the codes do not set and clear every bit")
    target = capacitance_f(frequencies, inductance_h) * 1e15
    values, *_ = np.linalg.lstsq(design, target, rcond=None)
    if values[0] <= 0 or np.any(values[1:] <= 0):
        raise FitError("the bank fit gives a capacitance that is not positive: " + ", ".join(f"{v:.4g}" for v in values))
    misfit = resonance_hz(inductance_h, design @ values * 1e-15) - frequencies
    rms = float(np.sqrt(np.mean(misfit ** 2)))
    if rms > BANK_MISFIT_HZ:
        raise FitError(f"the bank fit leaves {rms / 1e6:.3f} MHz rms, more than {BANK_MISFIT_HZ / 1e6:g}")
    result = {"c_tank_ff": float(values[0])}
    result.update({f"c_bit{bit}_ff": float(values[1 + bit]) for bit in range(BITS)})
    return result, rms


def varactor_ff(vtune, c_var_ff, v_var_v, w_var_v, vtune_ref_v=VTUNE_REF_V):
    """Varactor capacitance against its value at the reference VTUNE."""
    return c_var_ff * (np.tanh((np.asarray(vtune, dtype=float) - v_var_v) / w_var_v) - np.tanh((vtune_ref_v - v_var_v) / w_var_v))


def fit_varactor(vtunes, frequencies_hz, inductance_h):
    """Tanh step of the varactor capacitance against VTUNE, in fF, from the resonances.

    Returns the parameters and the fitted capacitance at the reference, in fF.
    """
    vtunes, frequencies = _arrays(vtunes, frequencies_hz, least=5)
    if len(set(vtunes.tolist())) != len(vtunes):
        raise FitError("a VTUNE is given twice")
    if np.any(frequencies <= 0):
        raise FitError("a resonance is not positive")
    target = capacitance_f(frequencies, inductance_h) * 1e15

    def curve(vtune, reference, size, centre, width):
        return reference + varactor_ff(vtune, size, centre, width)

    order = np.argsort(vtunes)
    start = [float(np.interp(VTUNE_REF_V, vtunes[order], target[order])), float(np.ptp(target)) / 2 or 1.0,
             float(np.mean(vtunes)), float(np.ptp(vtunes)) / 6]
    try:
        values, _ = curve_fit(curve, vtunes, target, p0=start, maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the varactor fit does not converge: {error}") from None
    reference, size, centre, width = (float(value) for value in values)
    if width < 0:
        size, width = -size, -width
    if not width > 0:
        raise FitError("the varactor fit gives no width")
    misfit = resonance_hz(inductance_h, curve(vtunes, reference, size, centre, width) * 1e-15) - frequencies
    rms = float(np.sqrt(np.mean(misfit ** 2)))
    if rms > VARACTOR_MISFIT_HZ:
        raise FitError(f"the varactor fit leaves {rms / 1e6:.3f} MHz rms, more than {VARACTOR_MISFIT_HZ / 1e6:g}")
    return {"c_var_ff": size, "v_var_v": centre, "w_var_v": width}, reference


def _line(x, y, what):
    slope, intercept = np.polyfit(x - VDDC_REF_V, y, 1)
    fitted = intercept + slope * (x - VDDC_REF_V)
    spread = max(float(np.ptp(y)), abs(float(np.mean(y))))
    if float(np.sqrt(np.mean((fitted - y) ** 2))) > CORE_MISFIT * spread:
        raise FitError(f"the {what} does not follow VDDC on a line")
    return float(intercept), float(slope)


def fit_core(vddcs, frequencies_hz, powers_w, inductance_h, c_off_ff):
    """Running core capacitance and limited amplitude against VDDC, from core runs at one code.

    c_off_ff is the core-off tank capacitance at that code. The amplitude is that of a sine
    which carries the measured power into the load.
    """
    vddcs, frequencies, powers = _arrays(vddcs, frequencies_hz, powers_w, least=3)
    if len(set(vddcs.tolist())) != len(vddcs):
        raise FitError("a VDDC is given twice")
    if np.any(frequencies <= 0) or np.any(powers <= 0):
        raise FitError("a core run gives no frequency or no power")
    core = capacitance_f(frequencies, inductance_h) * 1e15 - c_off_ff
    if np.any(core <= 0):
        raise FitError("the running core adds no capacitance to the tank")
    c_core, c_slope = _line(vddcs, core, "core capacitance")
    amplitude, amplitude_slope = _line(vddcs, amplitude_from_power(powers), "amplitude")
    if amplitude <= 0:
        raise FitError(f"the fitted amplitude {amplitude:.4g} V is not positive")
    return {
        "c_core_ff": c_core,
        "c_core_slope_ff_per_v": c_slope,
        "amp_v": amplitude,
        "amp_slope": amplitude_slope,
    }


def amplitude_from_power(power_w):
    return np.sqrt(2 * LOAD_OHM * np.asarray(power_w, dtype=float))


def capacitance_ff(parameters, code, vtune=VTUNE_REF_V, vddc=VDDC_REF_V, running=True):
    """Tank capacitance of the model, as model/nipox_osc.va sums it."""
    p = parameters
    bank = sum(value * p[f"c_bit{bit}_ff"] for bit, value in enumerate(bits(code)))
    varactor = float(varactor_ff(vtune, p["c_var_ff"], p["v_var_v"], p["w_var_v"], p["vtune_ref_v"]))
    core = p["c_core_ff"] + p["c_core_slope_ff_per_v"] * (vddc - p["vddc_ref_v"]) if running else 0.0
    return p["c_tank_ff"] + bank + varactor + core


def frequency_hz(parameters, code, vtune=VTUNE_REF_V, vddc=VDDC_REF_V, running=True):
    return float(resonance_hz(parameters["l_nh"] * 1e-9, capacitance_ff(parameters, code, vtune, vddc, running) * 1e-15))


def amplitude_v(parameters, vddc=VDDC_REF_V):
    return max(parameters["amp_v"] + parameters["amp_slope"] * (vddc - parameters["vddc_ref_v"]), 0.0)


def power_w(parameters, vddc=VDDC_REF_V):
    return amplitude_v(parameters, vddc) ** 2 / (2 * LOAD_OHM)


def card(parameters, name="nipox_card"):
    """An ngspice .model card of the compiled model."""
    words = [f"{key}={value:.9g}" for key, value in sorted(parameters.items())]
    return f".model {name} nipox_osc_model\n" + "\n".join(f"+ {word}" for word in words) + "\n"


def read_rows(text, label, width):
    """Rows of numbers from lines 'label v1 v2 ...' of a log, width numbers each."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != width + 1:
            raise FitError(f"cannot read the line {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"cannot read the line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"the line {line.strip()!r} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise FitError(f"no '{label}' line")
    return rows


def part_curve(shape_hz, end_hz, step_factors=None):
    """Frequency at every code of one part.

    The model's running curve (shape_hz) is mapped on log f so that its end codes land on
    end_hz (code 0, code 31), then each step between neighbouring codes is scaled by its own
    factor.
    """
    (shape,) = _arrays(shape_hz, least=2)
    first, last = (float(value) for value in end_hz)
    if not (first > 0 and last > 0 and np.all(shape > 0)) or shape[0] == shape[-1]:
        raise FitError("a part needs positive frequencies and two different end codes")
    share = (np.log(shape) - np.log(shape[0])) / (np.log(shape[-1]) - np.log(shape[0]))
    curve = np.exp(math.log(first) + share * (math.log(last) - math.log(first)))
    if step_factors is None:
        return curve
    (factors,) = _arrays(step_factors, least=1)
    if len(factors) != len(curve) - 1:
        raise FitError(f"{len(factors)} step factors for {len(curve) - 1} steps")
    return curve[0] + np.concatenate(([0.0], np.cumsum(np.diff(curve) * factors)))


def population(shape_hz, corners, step_sigma, count, seed):
    """count parts, taking the corners' end frequencies in turn, each with its own step mismatch."""
    (sigma,) = _arrays(step_sigma, least=1)
    corners = list(corners)
    if not corners or count < 1:
        raise FitError("a population needs one corner and one part or more")
    generator = np.random.default_rng(seed)
    return np.array([part_curve(shape_hz, corners[index % len(corners)], 1 + sigma * generator.standard_normal(len(sigma)))
                     for index in range(count)])


def within(errors_hz, limit_hz):
    """Share of parts whose error is within the limit, and the worst error by size."""
    (errors,) = _arrays(errors_hz, least=1)
    return float(np.mean(np.abs(errors) <= limit_hz)), float(errors[np.argmax(np.abs(errors))])


def step_spread(curves_hz):
    """Relative standard deviation of each step between neighbouring codes over mismatch samples."""
    curves = np.asarray(curves_hz, dtype=float)
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] < 2 or not np.all(np.isfinite(curves)):
        raise FitError("the spread needs two samples or more of the same codes")
    steps = np.diff(curves, axis=1)
    return np.std(steps, axis=0, ddof=1) / np.abs(np.mean(steps, axis=0))


def trim_outcomes(curves_hz, idle_vpk=0.20, burst_vpk=0.45):
    """(code, error in Hz, flags) of each part through the production trim procedure."""
    outcomes = []
    for curve in curves_hz:
        result = trim.trim(lambda code, curve=curve: (float(curve[code]), burst_vpk), idle_vpk)
        outcomes.append((result.code, result.frequency_hz - trim.TARGET_HZ, result.flags))
    return outcomes
